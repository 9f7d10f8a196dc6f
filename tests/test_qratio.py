import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import oscillation  # noqa: E402
import qratio  # noqa: E402

SUPPLY = 1.8
STEP = 2e-9
TEST_ON = 2e-6
END = 84e-6
CASES = os.path.join(os.path.dirname(__file__), "cases", "qratio.toml")


def known_records():
    import tomllib

    with open(CASES, "rb") as handle:
        return tomllib.load(handle)["record"]


def record(f1, f2, start1, amplitude1, amplitude2, tau1, tau2, qt_on, end=END):
    """Rest, then setting 1 from TEST_ON and setting 2 from qt_on, each settling exponentially."""
    time = np.arange(0.0, end, STEP)
    phase = np.where(time < qt_on, 2 * math.pi * f1 * (time - TEST_ON),
                     2 * math.pi * (f1 * (qt_on - TEST_ON) + f2 * (time - qt_on)))
    envelope = np.where(time < qt_on,
                        amplitude1 + (start1 - amplitude1) * np.exp(-(time - TEST_ON) / tau1),
                        amplitude2 + (amplitude1 - amplitude2) * np.exp(-(time - qt_on) / tau2))
    wave = np.where(time < TEST_ON, 0.0, envelope * np.sin(phase))
    return time, wave


def write(folder, time, wave, test_on=TEST_ON, qt_on=42e-6, test=None, qt=None):
    supply = np.full_like(time, SUPPLY)
    test = np.where(time >= test_on, SUPPLY, 0.0) if test is None else test
    qt = np.where(time >= qt_on, SUPPLY, 0.0) if qt is None else qt
    np.savetxt(os.path.join(folder, "qratio_wave.txt"),
               np.column_stack([time, wave, time, supply, time, test, time, qt]))


def figures(folder):
    return {key: float(value) for key, value in (line.split(" = ") for line in qratio.measure(folder))}


def settling(start, final, tau):
    """Time for an exponential move from start to final to come within the settled share of final."""
    return tau * math.log(abs(start - final) / (oscillation.SETTLED * final))


# KNOWN ANSWERS

@pytest.mark.parametrize("case", known_records(), ids=lambda case: case["name"])
def test_ratio_settling_and_swing(tmp_path, case):
    parameters = {key: case[key] for key in ("f1", "f2", "start1", "amplitude1", "amplitude2", "tau1", "tau2",
                                             "qt_on")}
    time, wave = record(**parameters)
    write(tmp_path, time, wave, qt_on=case["qt_on"])
    values = figures(tmp_path)
    assert values["q_ratio"] == pytest.approx(case["f1"] / case["f2"], rel=2e-4)
    assert values["setting1_mhz"] == pytest.approx(case["f1"] / 1e6, rel=2e-4)
    assert values["setting2_mhz"] == pytest.approx(case["f2"] / 1e6, rel=2e-4)
    assert values["q_vppd"] == pytest.approx(2 * case["amplitude2"], rel=2e-3)
    assert values["setting1_vppd"] == pytest.approx(2 * case["amplitude1"], rel=2e-3)
    # read from whole periods, so within a period of the exact time
    expected1 = settling(case["start1"], case["amplitude1"], case["tau1"])
    expected2 = settling(case["amplitude1"], case["amplitude2"], case["tau2"])
    assert abs(values["setting1_settle_us"] * 1e-6 - expected1) <= 1 / case["f1"]
    assert abs(values["q_settle_us"] * 1e-6 - expected2) <= 1 / case["f2"]


def test_ratio_is_setting_1_over_setting_2(tmp_path):
    # the same two frequencies in both orders read inverse ratios
    time, wave = record(0.9e6, 0.6e6, 0.01, 0.4, 0.5, 1e-6, 1e-6, 42e-6)
    write(tmp_path, time, wave)
    high = figures(tmp_path)["q_ratio"]
    time, wave = record(0.6e6, 0.9e6, 0.01, 0.4, 0.5, 1e-6, 1e-6, 42e-6)
    write(tmp_path, time, wave)
    low = figures(tmp_path)["q_ratio"]
    assert high == pytest.approx(1.5, rel=2e-4)
    assert low == pytest.approx(1 / 1.5, rel=2e-4)


# MISSING AND GARBLED INPUT

def test_setting_2_that_does_not_settle_fails(tmp_path):
    time, wave = record(0.97e6, 0.67e6, 0.01, 0.36, 0.53, 2e-6, 30e-6, 42e-6)
    write(tmp_path, time, wave)
    assert qratio.main(["qratio", str(tmp_path)]) == 1


def test_qt_before_test_fails(tmp_path):
    time, wave = record(0.97e6, 0.67e6, 0.01, 0.36, 0.53, 2e-6, 1e-6, 42e-6)
    write(tmp_path, time, wave, test_on=50e-6, qt_on=42e-6)
    assert qratio.main(["qratio", str(tmp_path)]) == 1


def test_qt_that_never_rises_fails(tmp_path):
    time, wave = record(0.97e6, 0.67e6, 0.01, 0.36, 0.53, 2e-6, 1e-6, 42e-6)
    write(tmp_path, time, wave, qt=np.zeros_like(time))
    assert qratio.main(["qratio", str(tmp_path)]) == 1


def test_dead_oscillator_fails(tmp_path):
    time = np.arange(0.0, END, STEP)
    write(tmp_path, time, 1e-3 * np.sin(2 * math.pi * 1e6 * time))
    assert qratio.main(["qratio", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    assert qratio.main(["qratio", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "qratio_wave.txt").write_text("0 0.1 0 1.8 0 0 0 0\nx y z\n")
    assert qratio.main(["qratio", str(tmp_path)]) == 1
