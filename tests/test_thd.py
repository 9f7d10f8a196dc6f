import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import thd  # noqa: E402

TIME = 50e-6 + np.arange(2001) * 10e-9


def write(folder, wave, time=TIME):
    np.savetxt(os.path.join(folder, "thd_wave.txt"), np.column_stack([time, wave]))


def figures(lines):
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def tone(amplitude, harmonic=1, phase=0.0):
    return amplitude * np.sin(2 * math.pi * harmonic * 100e3 * TIME + phase)


# KNOWN ANSWERS

def test_third_harmonic_at_minus_40_dbc(tmp_path):
    write(tmp_path, 0.9 + tone(0.5) + tone(0.005, 3, 0.7))
    values = figures(thd.measure(tmp_path))
    assert values["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["output_vppd"] == pytest.approx(1.0, abs=1e-3)


def test_second_and_fifth_add_in_power(tmp_path):
    # -50 dBc and -56 dBc give -49.03 dBc together
    write(tmp_path, tone(0.5) + tone(0.5 * 10 ** (-50 / 20), 2) + tone(0.5 * 10 ** (-56 / 20), 5, 1.1))
    values = figures(thd.measure(tmp_path))
    expected = 10 * math.log10(10 ** (-5.0) + 10 ** (-5.6))
    assert values["thd_dbc"] == pytest.approx(expected, abs=0.05)


def test_louder_harmonic_reads_higher(tmp_path):
    write(tmp_path, tone(0.5) + tone(0.01, 3))
    louder = figures(thd.measure(tmp_path))["thd_dbc"]
    write(tmp_path, tone(0.5) + tone(0.005, 3))
    quieter = figures(thd.measure(tmp_path))["thd_dbc"]
    assert louder - quieter == pytest.approx(20 * math.log10(2), abs=0.05)


def test_pure_tone_reads_far_below_the_limit(tmp_path):
    write(tmp_path, tone(0.5))
    assert figures(thd.measure(tmp_path))["thd_dbc"] < -150


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    assert thd.main(["thd", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("5e-5 0.1\nnan x\n")
    assert thd.main(["thd", str(tmp_path)]) == 1


def test_uneven_time_fails(tmp_path):
    time = TIME.copy()
    time[100] += 3e-9
    write(tmp_path, tone(0.5), time)
    assert thd.main(["thd", str(tmp_path)]) == 1


def test_record_shorter_than_a_period_fails(tmp_path):
    write(tmp_path, tone(0.5)[:500], TIME[:500])
    assert thd.main(["thd", str(tmp_path)]) == 1
