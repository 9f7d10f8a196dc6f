import math

import numpy as np
from scipy.stats import beta

CLOCK_HZ = 50e6
PERIODS = 64
WINDOW_HZ = (0.75e6, 1.30e6)

# Q screen: the project's Q window, and the counter's ratio limits in units of 2^-12
Q_NOMINAL = 1 / math.sqrt(2)
Q_WINDOW = (0.9 * Q_NOMINAL, 1.1 * Q_NOMINAL)
RATIO_UNIT = 4096


def true_count(fosc):
    """CLK cycles in PERIODS oscillation periods, before quantisation."""
    return PERIODS * CLOCK_HZ / np.asarray(fosc, dtype=float)


NO_COUNT = -1


def count(fosc, phase):
    """What the counter reads: the true count floored after a random start phase in [0, 1).

    A part that does not oscillate (fosc NaN) times out and reads NO_COUNT, which every limit
    fails."""
    phase = np.asarray(phase, dtype=float)
    if np.any((phase < 0) | (phase >= 1)):
        raise ValueError("the start phase must lie in [0, 1)")
    true = true_count(fosc)
    dead = ~np.isfinite(true)
    return np.where(dead, NO_COUNT, np.floor(np.where(dead, 0.0, true) + phase)).astype(np.int64)


def window_ratios(fosc, f3db):
    """fosc at the tester's condition over the highest and over the lowest -3 dB corner of each
    part, with the conditions along the last axis of f3db."""
    fosc = np.asarray(fosc, dtype=float)
    f3db = np.asarray(f3db, dtype=float)
    if f3db.ndim != 2 or fosc.shape != f3db.shape[:1] or f3db.shape[1] == 0:
        raise ValueError("one row of corners is needed for each part")
    return fosc / f3db.max(axis=-1), fosc / f3db.min(axis=-1)


def set_limits(ratio_high, ratio_low, margin_high=0.0, margin_low=0.0, window=WINDOW_HZ):
    """Count limits of the window's ends mapped through fosc over the highest and the lowest -3 dB
    corner, each moved in by a share margin.

    A high corner frequency gives a low count, so count_lo belongs to the window's upper end and
    the highest corner over temperature and supply. Every count from count_lo to count_hi lies
    inside the mapped window.
    """
    if not (ratio_high > 0 and ratio_low > 0):
        raise ValueError("the ratios of fosc to f3db must be positive")
    if not (0 <= margin_high < 0.2 and 0 <= margin_low < 0.2):
        raise ValueError("the guard band must lie in [0, 0.2)")
    count_lo = math.ceil(true_count(window[1] * ratio_high) * (1 + margin_high))
    count_hi = math.floor(true_count(window[0] * ratio_low) * (1 - margin_low))
    if count_lo > count_hi:
        raise ValueError("the guard band closes the count window")
    return count_lo, count_hi


def ideal_ratio(q):
    """count2 / count1 of the ideal biquad: w1 = w0 and w2 = w0 sqrt(1 - 1/(4 Q^2))."""
    q = np.asarray(q, dtype=float)
    return 1 / np.sqrt(1 - 1 / (4 * q * q))


def set_ratio_limits(to_highest, to_lowest, margin_high=0.0, margin_low=0.0, window=Q_WINDOW):
    """Ratio limits in units of 2^-12 from the Q window's ends, each mapped through the ideal
    ratio and the part's ratio over it, then moved in by a share margin and rounded inwards.

    A high Q gives a low ratio, so ratio_lo belongs to the window's upper end and the highest Q
    over temperature and supply.
    """
    if not (to_highest > 0 and to_lowest > 0):
        raise ValueError("the ratios over the ideal ratio must be positive")
    if not (0 <= margin_high < 0.2 and 0 <= margin_low < 0.2):
        raise ValueError("the guard band must lie in [0, 0.2)")
    ratio_lo = math.ceil(RATIO_UNIT * float(ideal_ratio(window[1])) * to_highest * (1 + margin_high))
    ratio_hi = math.floor(RATIO_UNIT * float(ideal_ratio(window[0])) * to_lowest * (1 - margin_low))
    if ratio_lo > ratio_hi:
        raise ValueError("the guard band closes the ratio window")
    return ratio_lo, ratio_hi


def ratio_passes(count1, count2, ratio_lo, ratio_hi):
    """The counter's judgement, in integers: count1 ratio_lo <= count2 4096 <= count1 ratio_hi."""
    count1 = np.asarray(count1, dtype=np.int64)
    scaled = np.asarray(count2, dtype=np.int64) * RATIO_UNIT
    return (count1 * ratio_lo <= scaled) & (scaled <= count1 * ratio_hi)


def is_good(f3db, window=WINDOW_HZ):
    """A part is good when its -3 dB corner (or its Q, with the Q window) lies in the window at
    every condition, along the last axis."""
    f3db = np.asarray(f3db, dtype=float)
    if f3db.size == 0 or not np.all(np.isfinite(f3db)):
        raise ValueError("every corner frequency must be a finite number")
    inside = (f3db >= window[0]) & (f3db <= window[1])
    return inside.all(axis=-1)


def passes(counts, count_lo, count_hi):
    counts = np.asarray(counts)
    return (counts >= count_lo) & (counts <= count_hi)


def upper_bound(failures, trials, confidence=0.95):
    """One-sided Clopper-Pearson upper bound of a proportion."""
    if trials <= 0:
        raise ValueError("no trials")
    if failures >= trials:
        return 1.0
    return float(beta.ppf(confidence, failures + 1, trials - failures))


def outcome(good, passed, confidence=0.95):
    """Test escape per passed part and yield loss per good part, with their upper bounds."""
    good = np.asarray(good, dtype=bool)
    passed = np.asarray(passed, dtype=bool)
    if good.shape != passed.shape:
        raise ValueError("good and passed differ in length")
    escapes = int(np.sum(passed & ~good))
    losses = int(np.sum(good & ~passed))
    shipped = int(np.sum(passed))
    kept = int(np.sum(good))
    return {
        "parts": int(good.size),
        "good": kept,
        "passed": shipped,
        "escapes": escapes,
        "losses": losses,
        "escape_ppm": 1e6 * escapes / shipped if shipped else math.nan,
        "escape_bound_ppm": 1e6 * upper_bound(escapes, shipped, confidence) if shipped else math.nan,
        "loss_ppm": 1e6 * losses / kept if kept else math.nan,
        "loss_bound_ppm": 1e6 * upper_bound(losses, kept, confidence) if kept else math.nan,
    }
