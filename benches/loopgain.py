import math
import os
import sys

import numpy as np

import postrun
from postrun import MeasurementError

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
    return lines


def main(argv):
    return postrun.main(measure, argv, "loopgain")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
