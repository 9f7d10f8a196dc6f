import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import oscillation  # noqa: E402

SUPPLY = 1.8
STEP = 1e-9
CLOCK_START = 22e-6


def clocked(time, differential, delay=0.3e-9):
    """OSC as the comparator gives it: the sign of the output at each CLK rising edge, from CLK_START."""
    osc = np.zeros_like(time)
    level = 0.0
    edge = CLOCK_START
    k = 0
    while edge < time[-1]:
        while k < len(time) and time[k] < edge + delay:
            osc[k] = level
            k += 1
        level = SUPPLY if np.interp(edge, time, differential) > 0 else 0.0
        edge += 20e-9
    osc[k:] = level
    return osc


def write(folder, time, differential, osc, corner_mhz=1.0):
    supply = np.full_like(time, SUPPLY)
    np.savetxt(os.path.join(folder, "osc_wave.txt"),
               np.column_stack([time, differential, time, osc, time, supply]))
    (folder / "corner.txt").write_text(f"{corner_mhz}\n")


def figures(folder):
    return {key: float(value) for key, value in (line.split(" = ") for line in oscillation.measure(folder))}


def record(frequency, amplitude=0.4, end=47e-6):
    time = np.arange(0.0, end, STEP)
    differential = amplitude * np.sin(2 * math.pi * frequency * time + 0.3)
    return time, differential


# KNOWN ANSWERS

def test_frequency_amplitude_and_error(tmp_path):
    time, differential = record(0.96e6)
    write(tmp_path, time, differential, clocked(time, differential), corner_mhz=1.0)
    values = figures(tmp_path)
    assert values["osc_mhz"] == pytest.approx(0.96, rel=1e-4)
    assert values["osc_error_pct"] == pytest.approx(-4.0, abs=0.02)
    assert values["osc_vppd"] == pytest.approx(0.8, rel=1e-3)
    assert values["osc_edge_error"] == 0
    # 16 periods of 1.0417 us are 833.3 cycles of 20 ns
    assert values["osc_cycles"] in (833, 834)
    assert values["osc_out_mhz"] == pytest.approx(0.96, rel=2e-3)


def test_error_sign_follows_the_corner(tmp_path):
    time, differential = record(1.05e6)
    write(tmp_path, time, differential, clocked(time, differential), corner_mhz=1.0)
    assert figures(tmp_path)["osc_error_pct"] == pytest.approx(5.0, abs=0.02)


def test_kickback_bump_at_the_level_is_not_a_period(tmp_path):
    # A 0.5 mV bump, 2 ns wide, on every falling slope at +50 mV and at the centre
    time, differential = record(1e6)
    slope_down = np.gradient(differential) < 0
    for level in (0.05, 0.0):
        near = slope_down & (np.abs(differential - level) < 1e-3)
        differential = differential + np.where(near, 1.5e-3, 0.0)
    write(tmp_path, time, differential, clocked(time, differential))
    values = figures(tmp_path)
    assert values["osc_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert values["osc_edge_error"] == 0


def test_runt_on_osc_is_an_edge_error(tmp_path):
    time, differential = record(1e6)
    osc = clocked(time, differential)
    # a 1 ns dip and return, one cycle before a true falling edge, makes an extra rising edge
    falls = np.nonzero((osc[:-1] > 0) & (osc[1:] == 0))[0]
    k = falls[3] - 20
    osc[k:k + 1] = 0.0
    write(tmp_path, time, differential, osc)
    assert figures(tmp_path)["osc_edge_error"] == 1


def test_missing_osc_edge_is_an_edge_error(tmp_path):
    time, differential = record(1e6)
    osc = clocked(time, differential)
    rises = np.nonzero((osc[:-1] == 0) & (osc[1:] > 0))[0]
    falls = np.nonzero((osc[:-1] > 0) & (osc[1:] == 0))[0]
    osc[rises[5] + 1:falls[falls > rises[5]][0] + 1] = 0.0
    write(tmp_path, time, differential, osc)
    assert figures(tmp_path)["osc_edge_error"] == 1


def test_half_frequency_at_osc_reads_half(tmp_path):
    time, differential = record(1e6, end=70e-6)
    slow = 0.4 * np.sin(2 * math.pi * 0.5e6 * time)
    write(tmp_path, time, differential, clocked(time, slow))
    values = figures(tmp_path)
    assert values["osc_out_mhz"] == pytest.approx(0.5, rel=2e-3)
    assert values["osc_edge_error"] == 8


def test_rising_edges_are_timed_on_the_rising_pass():
    time = np.arange(0.0, 4e-6, STEP)
    wave = 0.4 * np.sin(2 * math.pi * 1e6 * time)
    edges = oscillation.rising_edges(time, wave, 0.0, 0.025)
    # rising passes at 1, 2 and 3 us; the first at t = 0 starts inside the band and is not armed
    assert edges == pytest.approx([1e-6, 2e-6, 3e-6], abs=2e-10)
    falling = oscillation.rising_edges(time, -wave, 0.0, 0.025)
    assert falling == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], abs=2e-10)


def test_repeated_time_points_are_dropped(tmp_path):
    time, differential = record(1e6)
    osc = clocked(time, differential)
    keep = np.arange(len(time))
    repeated = np.sort(np.concatenate((keep, keep[::500])))
    write(tmp_path, time[repeated], differential[repeated], osc[repeated])
    values = figures(tmp_path)
    assert values["osc_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert values["osc_edge_error"] == 0


# MISSING AND GARBLED INPUT


def test_falling_time_fails(tmp_path):
    time, differential = record(1e6)
    time = time.copy()
    time[1000] = time[998]
    write(tmp_path, time, differential, clocked(time, differential))
    assert oscillation.main(["oscillation", str(tmp_path)]) == 1

def test_missing_record_fails(tmp_path):
    (tmp_path / "corner.txt").write_text("1.0\n")
    assert oscillation.main(["oscillation", str(tmp_path)]) == 1


def test_missing_corner_fails(tmp_path):
    time, differential = record(1e6)
    write(tmp_path, time, differential, clocked(time, differential))
    os.remove(tmp_path / "corner.txt")
    assert oscillation.main(["oscillation", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "osc_wave.txt").write_text("0 0.1 0 0 0 1.8\nx y z\n")
    (tmp_path / "corner.txt").write_text("1.0\n")
    assert oscillation.main(["oscillation", str(tmp_path)]) == 1


def test_dead_oscillator_fails(tmp_path):
    time = np.arange(0.0, 47e-6, STEP)
    write(tmp_path, time, 1e-3 * np.sin(2 * math.pi * 1e6 * time), np.zeros_like(time))
    assert oscillation.main(["oscillation", str(tmp_path)]) == 1
