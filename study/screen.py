import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import population  # noqa: E402

CLOCK_HZ = 50e6
PERIODS = 64
RATIO_ONE = 4096  # ratio limits are in units of 2^-12
LIMIT_NAMES = ("count_lo", "count_hi", "ratio_lo", "ratio_hi")
CORNER_WINDOW_HZ = (0.75e6, 1.30e6)
Q_WINDOW = (0.707 * 0.9, 0.707 * 1.1)
DEAD_GAIN_DB = -20.0

CAUGHT_1 = "caught by setting 1"
CAUGHT_2 = "caught only by setting 2"
MISSED = "missed"
OUTSIDE = "outside the model"


class ScreenError(Exception):
    pass


# LIMITS
def read_limits(path, names=LIMIT_NAMES):
    """Whole-number limits of a `name = N` file; only the given names are taken."""
    try:
        values = population.read_parameters(path)
    except population.StudyError as error:
        raise ScreenError(str(error)) from None
    found = {name: value for name, value in values.items() if name in names}
    for name, value in found.items():
        if value != int(value):
            raise ScreenError(f"{path}: {name} is not a whole number: {value:g}")
    return {name: int(value) for name, value in found.items()}


def test_limits(primary, fallback):
    """Count limits from primary, ratio limits from primary if it has them and from fallback if not.

    Returns the four limits and, for each, the file that gave it.
    """
    limits = read_limits(primary)
    sources = {name: primary for name in limits}
    missing = [name for name in LIMIT_NAMES if name not in limits]
    if any(name.startswith("count") for name in missing):
        raise ScreenError(f"{primary}: no {' or '.join(missing)}")
    if missing:
        extra = read_limits(fallback, missing)
        absent = [name for name in missing if name not in extra]
        if absent:
            raise ScreenError(f"{fallback}: no {' or '.join(absent)}")
        limits.update(extra)
        sources.update({name: fallback for name in missing})
    if not (0 < limits["count_lo"] <= limits["count_hi"] and 0 < limits["ratio_lo"] <= limits["ratio_hi"]):
        raise ScreenError(f"limits out of order: {limits}")
    return limits, sources


# TEST
def count(hertz):
    """CLK cycles over PERIODS periods of the oscillation, as the counter reads them."""
    if not hertz > 0:
        raise ScreenError(f"no count for a frequency of {hertz}")
    return int(round(PERIODS * CLOCK_HZ / hertz))


def judge_test(hertz_1, hertz_2, limits, runaway=None):
    """Class of a part from its two settings' frequencies; None stands for no oscillation.

    runaway is the setting (1 or 2) in which the model's output ran past the rails, where the model
    cannot tell what the part would count.
    """
    if runaway == 1:
        return OUTSIDE
    if hertz_1 is None:
        return CAUGHT_1
    count_1 = count(hertz_1)
    if not limits["count_lo"] <= count_1 <= limits["count_hi"]:
        return CAUGHT_1
    if runaway == 2:
        return OUTSIDE
    if hertz_2 is None:
        return CAUGHT_2
    scaled = count(hertz_2) * RATIO_ONE
    if not count_1 * limits["ratio_lo"] <= scaled <= count_1 * limits["ratio_hi"]:
        return CAUGHT_2
    return MISSED


# FILTER MODE
def quality_factor(freq, gain):
    """Pole frequency and Q of a second-order low-pass from its response.

    The phase falls 90 deg from its passband value at the pole frequency, where the magnitude is Q
    times the passband's. The passband is the sweep's first point.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 20:
        raise ScreenError("response: expected matching frequency and gain vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise ScreenError("response: gain not finite or zero")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ScreenError("response: frequency not rising")
    # The passband gain is real at DC, so its sign is taken from the first point and not its phase,
    # which a pole a few decades up has already moved. The real part of the gain over it falls
    # through zero where the phase has fallen by 90 deg, linearly, so it is interpolated there.
    passband = np.sign(gain[0].real) * abs(gain[0])
    lag = -np.unwrap(np.angle(gain / passband))
    inphase = (gain / passband).real
    past = np.nonzero((lag > 0) & (inphase <= 0))[0]
    if len(past) == 0 or past[0] == 0 or lag[past[0]] >= math.pi:
        raise ScreenError("response: the phase never falls by 90 deg")
    k = past[0]
    share = inphase[k - 1] / (inphase[k - 1] - inphase[k])
    pole = math.exp(math.log(freq[k - 1]) + share * math.log(freq[k] / freq[k - 1]))
    if pole < 10 * freq[0]:
        raise ScreenError(f"response: pole at {pole:g} Hz, less than a decade above the sweep's start")
    magnitude = np.exp(np.interp(math.log(pole), np.log(freq), np.log(np.abs(gain))))
    return pole, float(magnitude / abs(passband))


def judge_filter(corner_hz, quality, gain_db):
    """Windows that the filter breaks: the -3 dB corner, Q, or its whole passband."""
    broken = []
    if gain_db is None or gain_db < DEAD_GAIN_DB:
        return ["passband"]
    if corner_hz is None or not CORNER_WINDOW_HZ[0] <= corner_hz <= CORNER_WINDOW_HZ[1]:
        broken.append("-3 dB")
    if quality is None or not Q_WINDOW[0] <= quality <= Q_WINDOW[1]:
        broken.append("Q")
    return broken
