import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import input_move  # noqa: E402

SUPPLY = 1.8
STEP = 2e-9
TEST_ON = 2e-6
STEP_ON = 32e-6
QT_ON = 52e-6
STEP_OFF = 84e-6
END = 110e-6


def record(nominal_1, stepped_1, stepped_2, nominal_2, amplitude=0.4, tau=1e-6):
    """Four segments of constant frequency, the phase running on at each change, the amplitude
    settling from 10 mV after TEST."""
    time = np.arange(0.0, END, STEP)
    frequency = np.select([time < STEP_ON, time < QT_ON, time < STEP_OFF], [nominal_1, stepped_1, stepped_2],
                          nominal_2)
    frequency = np.where(time < TEST_ON, 0.0, frequency)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * STEP)))
    envelope = amplitude + (0.01 - amplitude) * np.exp(-np.maximum(time - TEST_ON, 0) / tau)
    return time, np.where(time < TEST_ON, 0.0, envelope * np.sin(phase))


def write(folder, time, wave, qt_on=QT_ON, step=None):
    supply = np.full_like(time, SUPPLY)
    test = np.where(time >= TEST_ON, SUPPLY, 0.0)
    qt = np.where(time >= qt_on, SUPPLY, 0.0)
    if step is None:
        step = np.where((time >= STEP_ON) & (time < STEP_OFF), 0.1, 0.01)
    np.savetxt(os.path.join(folder, "input_move_wave.txt"),
               np.column_stack([time, wave, time, supply, time, test, time, qt, time, step]))


def figures(folder):
    return {key: float(value) for key, value in (line.split(" = ") for line in input_move.measure(folder))}


# KNOWN ANSWERS

def test_no_move_reads_zero(tmp_path):
    write(tmp_path, *record(0.97e6, 0.97e6, 0.67e6, 0.67e6))
    values = figures(tmp_path)
    assert values["osc_input_move_pct"] == pytest.approx(0.0, abs=2e-3)
    assert values["q_input_move_pct"] == pytest.approx(0.0, abs=2e-3)
    assert values["ratio_nominal"] == pytest.approx(0.97 / 0.67, rel=2e-5)


def test_setting_1_moves_up_and_down(tmp_path):
    # +0.5 % and -0.3 %, unequal, so a swapped sign or a factor of 2 fails
    write(tmp_path, *record(1.0e6, 1.005e6, 0.7e6, 0.7e6))
    up = figures(tmp_path)
    write(tmp_path, *record(1.0e6, 0.997e6, 0.7e6, 0.7e6))
    down = figures(tmp_path)
    assert up["osc_input_move_pct"] == pytest.approx(0.5, abs=2e-3)
    assert down["osc_input_move_pct"] == pytest.approx(-0.3, abs=2e-3)
    assert up["q_input_move_pct"] == pytest.approx(0.5, abs=2e-3)
    assert down["q_input_move_pct"] == pytest.approx(-0.3, abs=2e-3)


def test_ratio_move_from_setting_2(tmp_path):
    # setting 2 stepped 0.4 % high lowers the stepped ratio by 1/1.004
    write(tmp_path, *record(1.0e6, 1.0e6, 0.7028e6, 0.7e6))
    values = figures(tmp_path)
    assert values["osc_input_move_pct"] == pytest.approx(0.0, abs=2e-3)
    assert values["q_input_move_pct"] == pytest.approx(100 * (1 / 1.004 - 1), abs=2e-3)
    assert values["setting2_stepped_mhz"] == pytest.approx(0.7028, rel=2e-5)
    assert values["setting2_nominal_mhz"] == pytest.approx(0.7, rel=2e-5)


# MISSING AND GARBLED INPUT

def test_unsettled_setting_1_fails(tmp_path):
    write(tmp_path, *record(0.97e6, 0.97e6, 0.67e6, 0.67e6, tau=8e-6))
    assert input_move.main(["input_move", str(tmp_path)]) == 1


def test_step_that_never_returns_fails(tmp_path):
    time, wave = record(0.97e6, 0.97e6, 0.67e6, 0.67e6)
    write(tmp_path, time, wave, step=np.where(time >= STEP_ON, 0.1, 0.01))
    assert input_move.main(["input_move", str(tmp_path)]) == 1


def test_qt_before_the_step_fails(tmp_path):
    write(tmp_path, *record(0.97e6, 0.97e6, 0.67e6, 0.67e6), qt_on=20e-6)
    assert input_move.main(["input_move", str(tmp_path)]) == 1


def test_dead_oscillator_fails(tmp_path):
    time = np.arange(0.0, END, STEP)
    write(tmp_path, time, 1e-3 * np.sin(2 * math.pi * 1e6 * time))
    assert input_move.main(["input_move", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    assert input_move.main(["input_move", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "input_move_wave.txt").write_text("0 0.1 0 1.8 0 0 0 0 0 0\nx y z\n")
    assert input_move.main(["input_move", str(tmp_path)]) == 1
