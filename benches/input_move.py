import os
import sys

import numpy as np

from oscillation import HYSTERESIS_V, SETTLED, read_wave, rising_edges, threshold_edges
import postrun
from postrun import MeasurementError

SETTLE_1 = 12e-6  # after TEST, the slowest setting 1 settles in about 11 us
SETTLE_2 = 8e-6   # after QT
RECOVER = 2e-6    # after each input step
STEP_LEVEL = 0.05  # V of differential input, halfway through the step
MINIMUM_PERIODS = 8


def window_frequency(time, wave, start, end, name):
    """Frequency over the whole periods between start and end, refused where the amplitude still moves."""
    edges = rising_edges(time, wave, 0.0, HYSTERESIS_V)
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) < MINIMUM_PERIODS + 1:
        raise MeasurementError(f"{name}: {max(len(edges) - 1, 0)} periods between {start * 1e6:.1f} and "
                               f"{end * 1e6:.1f} us, {MINIMUM_PERIODS} needed")
    index = np.searchsorted(time, edges)
    swing = np.array([np.ptp(wave[index[k]:index[k + 1] + 1]) for k in range(len(edges) - 1)])
    if np.any(np.abs(swing - swing[-1]) > SETTLED * swing[-1]):
        raise MeasurementError(f"{name}: the amplitude moves by more than {SETTLED:.0%} within its window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def one_edge(time, wave, level, name):
    edges = threshold_edges(time, wave, level)
    if len(edges) != 1:
        raise MeasurementError(f"{name} must pass {level:g} upwards once, it does {len(edges)} times")
    return edges[0]


def measure(folder):
    time, (differential, supply, test, qt, step) = read_wave(os.path.join(folder, "input_move_wave.txt"), 5)
    half = supply[-1] / 2
    test_on = one_edge(time, test, half, "TEST")
    qt_on = one_edge(time, qt, half, "QT")
    step_on = one_edge(time, step, STEP_LEVEL, "the input step")
    step_off = one_edge(time, -step, -STEP_LEVEL, "the input's return")
    if not test_on < step_on < qt_on < step_off:
        raise MeasurementError("expected TEST, the input step, QT and the input's return in that order")

    # SETTING 1, THEN SETTING 2, EACH WITH THE INPUT AT NOMINAL AND STEPPED
    nominal_1 = window_frequency(time, differential, test_on + SETTLE_1, step_on, "setting 1, nominal")
    stepped_1 = window_frequency(time, differential, step_on + RECOVER, qt_on, "setting 1, stepped")
    stepped_2 = window_frequency(time, differential, qt_on + SETTLE_2, step_off, "setting 2, stepped")
    nominal_2 = window_frequency(time, differential, step_off + RECOVER, time[-1], "setting 2, nominal")
    ratio_nominal = nominal_1 / nominal_2
    ratio_stepped = stepped_1 / stepped_2
    return [
        f"osc_input_move_pct = {100 * (stepped_1 / nominal_1 - 1):.4f}",
        f"q_input_move_pct = {100 * (ratio_stepped / ratio_nominal - 1):.4f}",
        f"setting1_nominal_mhz = {nominal_1 / 1e6:.5f}",
        f"setting1_stepped_mhz = {stepped_1 / 1e6:.5f}",
        f"setting2_stepped_mhz = {stepped_2 / 1e6:.5f}",
        f"setting2_nominal_mhz = {nominal_2 / 1e6:.5f}",
        f"ratio_nominal = {ratio_nominal:.5f}",
        f"ratio_stepped = {ratio_stepped:.5f}",
    ]


def main(argv):
    return postrun.main(measure, argv, "input_move")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
