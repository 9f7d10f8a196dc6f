import os
import sys

from oscillation import PERIODS, read_wave, settled_periods, threshold_edges
import postrun
from postrun import MeasurementError


def measure(folder):
    time, (differential, supply, test, qt) = read_wave(os.path.join(folder, "qratio_wave.txt"), 4)
    half = supply[-1] / 2
    test_on = threshold_edges(time, test, half)
    qt_on = threshold_edges(time, qt, half)
    if len(test_on) != 1 or len(qt_on) != 1 or not qt_on[0] > test_on[0]:
        raise MeasurementError(f"TEST and then QT must each rise once; they rise {len(test_on)} and "
                               f"{len(qt_on)} times")

    # SETTING 1 FROM REST, THEN SETTING 2 AFTER QT, OVER THE SAME NUMBER OF PERIODS
    settle1, setting1_hz, vppd1 = settled_periods(time, differential, test_on[0], qt_on[0], PERIODS, "setting 1")
    settle2, setting2_hz, vppd2 = settled_periods(time, differential, qt_on[0], time[-1], PERIODS, "setting 2")
    return [
        f"q_ratio = {setting1_hz / setting2_hz:.5f}",
        f"q_settle_us = {settle2 * 1e6:.3f}",
        f"q_vppd = {vppd2:.4f}",
        f"setting1_mhz = {setting1_hz / 1e6:.5f}",
        f"setting2_mhz = {setting2_hz / 1e6:.5f}",
        f"setting1_settle_us = {settle1 * 1e6:.3f}",
        f"setting1_vppd = {vppd1:.4f}",
    ]


def main(argv):
    return postrun.main(measure, argv, "qratio")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
