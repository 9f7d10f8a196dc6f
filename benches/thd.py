import os
import sys

import numpy as np

import postrun
from postrun import MeasurementError

FUNDAMENTAL_HZ = 100e3
HARMONICS = 7


def read_wave(path):
    """Time and one voltage, as ngspice's wrdata writes them after linearize."""
    table = postrun.load_table(path)
    if table.shape[1] != 2 or table.shape[0] < 64:
        raise MeasurementError(f"{path}: expected two columns and many rows, got {table.shape}")
    time, wave = table[:, 0], table[:, 1]
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError(f"{path}: time is not evenly spaced")
    return time, wave


def harmonics(time, wave, fundamental=FUNDAMENTAL_HZ, count=HARMONICS):
    """Amplitude of each harmonic by DFT over the whole periods in the record."""
    step = time[1] - time[0]
    period_points = 1.0 / (fundamental * step)
    periods = int(np.floor(len(time) / period_points + 1e-6))
    if periods < 1 or abs(period_points - round(period_points)) > 1e-6:
        raise MeasurementError("the record does not hold a whole period on the sampling grid")
    points = int(round(periods * period_points))
    t = time[:points]
    x = wave[:points]
    amplitudes = []
    for k in range(1, count + 1):
        phasor = 2.0 * np.mean(x * np.exp(-2j * np.pi * k * fundamental * t))
        amplitudes.append(abs(phasor))
    return np.array(amplitudes)


def measure(folder):
    time, wave = read_wave(os.path.join(folder, "thd_wave.txt"))
    amplitudes = harmonics(time, wave)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]
    thd_dbc = 20.0 * np.log10(max(distortion, 1e-12))
    return [f"thd_dbc = {thd_dbc:.2f}", f"output_vppd = {2.0 * amplitudes[0]:.4f}"]


def main(argv):
    return postrun.main(measure, argv, "thd")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
