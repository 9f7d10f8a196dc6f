import os
import sys
import tomllib

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import runts  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 1.86e-6, 0.05e-9)
SIDE = 0.2e-9
CASES = os.path.join(os.path.dirname(__file__), "cases", "runts.toml")


def known_cases():
    with open(CASES, "rb") as handle:
        return tomllib.load(handle)["case"]


def ramp():
    return np.interp(TIME, [0, 0.1e-6, 0.9e-6, 1.0e-6, 1.8e-6], [-20e-6, -20e-6, 20e-6, 20e-6, -20e-6])


def clock(supply=VDD):
    return np.where((TIME - 5e-9) % 20e-9 < 10e-9, supply, 0.0)


def toggles(edges_ns, supply=VDD):
    """OSC from low, toggling between the rails at each edge."""
    osc = np.zeros_like(TIME)
    for k, edge in enumerate(edges_ns):
        step = np.clip((TIME - edge * 1e-9) / SIDE, 0, 1)
        osc += supply * step if k % 2 == 0 else -supply * step
    return osc


def add_bumps(osc, bumps, supply=VDD):
    osc = osc.copy()
    for start, end, level in bumps:
        rail = osc[np.searchsorted(TIME, start * 1e-9)]
        shape = np.clip((TIME - start * 1e-9) / SIDE, 0, 1) - np.clip((TIME - end * 1e-9) / SIDE, 0, 1)
        osc += shape * (level * supply - rail)
    return osc


def clean(supply=VDD):
    return toggles([505.35, 1405.35], supply)


def write(folder, osc, vdiff=None, supply=VDD, time=TIME, clk=None):
    vdiff = ramp() if vdiff is None else vdiff
    clk = clock(supply) if clk is None else clk
    table = np.column_stack([time, osc, np.full_like(time, supply), vdiff, clk])
    np.savetxt(os.path.join(folder, "comparator_wave.txt"), table)


def figures(folder):
    return {key: float(value) for key, value in (line.split(" = ") for line in runts.measure(folder))}


# KNOWN ANSWERS

@pytest.mark.parametrize("case", known_cases(), ids=lambda case: case["name"])
def test_known_records(tmp_path, case):
    write(tmp_path, add_bumps(toggles(case["edges"]), case["bumps"]))
    values = figures(tmp_path)
    for name in ("osc_runts", "osc_runts_rising", "osc_runts_falling", "osc_transitions"):
        assert values[name] == case[name], name
    assert values["osc_band_rising_uv"] == pytest.approx(case["osc_band_rising_uv"], abs=0.01)
    assert values["osc_band_falling_uv"] == pytest.approx(case["osc_band_falling_uv"], abs=0.01)
    worst = max(case["osc_band_rising_uv"], case["osc_band_falling_uv"])
    assert values["osc_band_uv"] == pytest.approx(worst, abs=0.01)


def test_wobble_about_half_counts_once(tmp_path):
    # a rising edge that stalls about VDD/2 and crosses it three times before it settles high
    times = [0, 0.5e-6, 0.5002e-6, 0.5010e-6, 0.5012e-6, 0.5020e-6, 0.5022e-6, 0.5030e-6, 0.5032e-6]
    levels = [0, 0, 1.0, 1.0, 0.8, 0.8, 1.0, 1.0, VDD]
    osc = np.where(TIME < 1.0e-6, np.interp(TIME, times, levels), clean())
    write(tmp_path, osc)
    values = figures(tmp_path)
    assert values["osc_runts_rising"] == 1
    assert values["osc_transitions"] == 2


def test_small_kickback_ripple_is_not_a_runt(tmp_path):
    ripple = 0.05 * np.sin(2 * np.pi * 50e6 * TIME)
    write(tmp_path, np.clip(clean() + ripple, -0.05, VDD + 0.05))
    values = figures(tmp_path)
    assert values["osc_runts"] == 0
    assert values["osc_band_uv"] == 0


def test_bands_follow_the_supply(tmp_path):
    # a dip to 1.35 V is below the high band at 1.8 V and within it at 1.62 V
    write(tmp_path, add_bumps(clean(), [[1365.0, 1366.0, 1.35 / VDD]]))
    assert figures(tmp_path)["osc_runts_falling"] == 1
    write(tmp_path, add_bumps(clean(1.62), [[1365.0, 1366.0, 1.35 / 1.62]], 1.62), supply=1.62)
    assert figures(tmp_path)["osc_runts_falling"] == 0


def test_short_pulse_is_judged_against_the_clock_in_the_record(tmp_path):
    # the same 15 ns pulse is whole at 80 MHz and short at 50 MHz
    osc = toggles([485.35, 500.35, 525.35, 1405.35])
    write(tmp_path, osc)
    assert figures(tmp_path)["osc_runts"] == 1
    write(tmp_path, osc, clk=np.where(TIME % 12.5e-9 < 6.25e-9, VDD, 0.0))
    assert figures(tmp_path)["osc_runts"] == 0


# SWAPPED OR MISSING EDGES

def test_swapped_polarity_fails(tmp_path):
    write(tmp_path, VDD - clean())
    with pytest.raises(runts.MeasurementError):
        runts.measure(tmp_path)


def test_missing_rising_edge_fails(tmp_path):
    write(tmp_path, np.zeros_like(TIME))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_osc_stuck_high_after_the_ramps_fails(tmp_path):
    write(tmp_path, toggles([505.35]))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_osc_ending_between_the_bands_fails(tmp_path):
    write(tmp_path, add_bumps(toggles([505.35]), [[1405.0, 2000.0, 0.5]]))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_input_that_never_falls_fails(tmp_path):
    write(tmp_path, clean(), vdiff=np.interp(TIME, [0, 0.1e-6, 0.9e-6], [-20e-6, -20e-6, 20e-6]))
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_clock_that_never_runs_fails(tmp_path):
    write(tmp_path, clean(), clk=np.zeros_like(TIME))
    assert runts.main(["runts", str(tmp_path)]) == 1


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "comparator_wave.txt").write_text("0 0 1.8 0 0\nnan x 1.8 0 0\n")
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_record_without_the_clock_fails(tmp_path):
    table = np.column_stack([TIME, clean(), np.full_like(TIME, VDD), ramp()])
    np.savetxt(tmp_path / "comparator_wave.txt", table)
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_time_running_backwards_fails(tmp_path):
    time = TIME.copy()
    time[500] = time[498]
    write(tmp_path, clean(), time=time)
    assert runts.main(["runts", str(tmp_path)]) == 1


def test_supply_below_a_volt_fails(tmp_path):
    write(tmp_path, clean(0.9), supply=0.9)
    assert runts.main(["runts", str(tmp_path)]) == 1
