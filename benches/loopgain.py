import math
import os
import sys

import numpy as np

import postrun
from postrun import MeasurementError

KICK_TIME = 300e-9          # the deck's common-mode kick
SMALLEST_KICK_V = 0.5e-3

LOOPS = (
    ("ota_pm_deg", "ota1_dm"),
    ("ota_pm_deg", "ota2_dm"),
    ("cmfb_pm_deg", "ota1_cm"),
    ("cmfb_pm_deg", "ota2_cm"),
)


def read_complex(path, count):
    """Columns as ngspice's wrdata writes them: frequency, real, imaginary for each vector."""
    table = postrun.load_table(path)
    if table.shape[0] < 2 or table.shape[1] != 3 * count:
        raise MeasurementError(f"{path}: expected {3 * count} columns and several rows, got {table.shape}")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


# At each break the bench puts a voltage source from the driver side A to the load side B and a
# current source into B, and drives each alone with a unit injection. Tian's combination of the
# two ratios gives the loop gain whatever the impedances on either side of the break.
def loop_gain(v_driver, v_load, current):
    tv = -v_driver / v_load
    ti = -current / (current + 1.0)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin; the loop must start above unity and cross it going down."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1.0:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below unity")
    k = below[0]
    # interpolate in log frequency and log magnitude
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # The margin is the lag still to add before the crossing reaches -180 deg. A loop through both
    # integrators starts at -180 deg and is stable, so the low-frequency phase decides nothing; a
    # crossing above the real axis (positive feedback, or more than 180 deg of lag) reads negative.
    lag = (-phase_at) % 360.0
    return crossing, 180.0 - lag


# A phase margin read at the crossing can't tell a stable loop with an open-loop right-half-plane
# pole from a latched one. The kick tests the closed loop itself: from a stable operating point the
# output common mode returns, and from a latched one it runs to a rail.
def kick_residual(time, cm):
    """Common-mode excursion left at the end of the run, as a share of the largest after the kick,
    and that largest excursion in volts."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasurementError("kick record: time does not rise over several points")
    before = time < KICK_TIME
    if np.count_nonzero(before) < 3 or time[-1] < 3 * KICK_TIME:
        raise MeasurementError("kick record: too little time before or after the kick")
    excursion = cm - np.mean(cm[before])
    peak = np.max(np.abs(excursion[~before]))
    if peak < SMALLEST_KICK_V:
        raise MeasurementError(f"kick record: the common mode moved only {peak * 1e3:.3f} mV")
    return abs(excursion[-1]) / peak, peak


def measure_kick(path):
    table = postrun.load_table(path)
    if table.shape[1] != 4 or not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasurementError(f"{path}: expected time and the two common modes, got {table.shape}")
    lines = []
    for number, column in ((1, 1), (2, 3)):
        residual, peak = kick_residual(table[:, 0], table[:, column])
        lines.append(f"cm_kick_residual = {residual:.4f}")
        lines.append(f"ota{number}_cm_kick_mv = {peak * 1e3:.2f}")
    return lines


def measure(folder):
    lines = []
    for figure, name in LOOPS:
        frequency_v, (v_driver, v_load) = read_complex(os.path.join(folder, f"loop_{name}_v.txt"), 2)
        frequency_i, (current,) = read_complex(os.path.join(folder, f"loop_{name}_i.txt"), 1)
        if frequency_v.shape != frequency_i.shape or not np.allclose(frequency_v, frequency_i):
            raise MeasurementError(f"{name}: the two runs have different frequencies")
        crossing, margin = phase_margin(frequency_v, loop_gain(v_driver, v_load, current))
        lines.append(f"{figure} = {margin:.2f}")
        lines.append(f"{name}_unity_mhz = {crossing / 1e6:.3f}")
    return lines + measure_kick(os.path.join(folder, "cm_kick.txt"))


def main(argv):
    return postrun.main(measure, argv, "loopgain")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
