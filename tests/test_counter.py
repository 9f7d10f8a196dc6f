import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cosim  # noqa: E402
import counter  # noqa: E402
from postrun import MeasurementError  # noqa: E402

SUPPLY = 1.62
CYCLE = counter.CLOCK_PERIOD
STEP = 2e-9
HOLDOFF = cosim.HOLDOFF_CYCLES * CYCLE


def levels(done=True, passed=True, failed=False, busy=False):
    values = {"busy": busy, "done": done, "pass": passed, "fail": failed, "qt": False, "count_pass": passed,
              "ratio_pass": passed}
    values.update({f"first{k}": False for k in range(16)})
    values.update({f"second{k}": False for k in range(16)})
    return values


def record(frequency=0.784e6, frequency2=0.784e6 / 1.45, delay=12e-9, stop=None):
    """A settled oscillation in each setting, OSC as a comparator sampling it on CLK gives it (after a
    retiming delay), qt a few cycles after setting 1's 64th OSC edge from its arming edge, and done a
    few cycles after setting 2's."""
    # Setting 2's frequency from a few periods after setting 1's count, with the phase kept.
    switch = counter.START + HOLDOFF + 70 / frequency
    end = stop or switch + HOLDOFF + 75 / frequency2
    time = np.arange(0.0, end, STEP)
    phase = 2 * math.pi * np.where(time < switch, frequency * time,
                                   frequency * switch + frequency2 * (time - switch))
    differential = 0.35 * np.sin(phase)
    clock = np.arange(5e-9, end, CYCLE)
    decision = np.interp(clock, time, differential) > 0
    osc = np.zeros_like(time)
    for edge, high in zip(clock, decision):
        osc[time >= edge + delay] = SUPPLY if high else 0.0
    edges = counter.threshold_edges(time, osc, SUPPLY / 2)
    arming = int(np.nonzero(edges > counter.START + HOLDOFF + CYCLE)[0][0])
    qt_rise = edges[arming + cosim.PERIODS] + 3 * CYCLE
    arming2 = int(np.nonzero(edges > qt_rise + HOLDOFF + CYCLE)[0][0])
    last = min(arming2 + cosim.PERIODS, len(edges) - 1)
    done = np.where(time >= edges[last] + 3 * CYCLE, SUPPLY, 0.0)
    qt = np.where((time >= qt_rise) & (time < edges[last] + 3 * CYCLE), SUPPLY, 0.0)
    counts = (round((edges[arming + cosim.PERIODS] - edges[arming]) / CYCLE),
              round((edges[last] - edges[arming2]) / CYCLE))
    return time, differential, osc, done, qt, counts


def figures(lines):
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_counts_agree_with_output_periods():
    time, differential, osc, done, qt, counts = record()
    values = figures(counter.agreement(time, differential, osc, done, qt, levels(), counts, SUPPLY))
    # 64 periods of 1.2755 us are 4081.6 cycles of 20 ns, and 64 periods of 1.8495 us 5918.4 cycles
    assert values["output_cycles"] == pytest.approx(64 / 0.784e6 / CYCLE, abs=0.05)
    assert values["output_cycles2"] == pytest.approx(64 * 1.45 / 0.784e6 / CYCLE, abs=0.05)
    assert values["count_error"] <= 1 and values["count2_error"] <= 1
    assert values["ratio"] == pytest.approx(1.45, abs=0.001)
    assert values["pass"] == 1 and values["count_pass"] == 1 and values["ratio_pass"] == 1
    assert (values["count"], values["count2"]) == counts


@pytest.mark.parametrize("index, name", [(0, "count_error"), (1, "count2_error")])
def test_count_two_off_is_an_error_of_two(index, name):
    time, differential, osc, done, qt, counts = record()
    changed = list(counts)
    changed[index] += 2
    values = figures(counter.agreement(time, differential, osc, done, qt, levels(), tuple(changed), SUPPLY))
    assert values[name] == pytest.approx(2.0, abs=1.0) and values[name] > 1
    assert values["count_error" if index else "count2_error"] <= 1


def test_63_periods_are_far_off():
    time, differential, osc, done, qt, counts = record()
    short = counts[1] - round(1.45 / 0.784e6 / CYCLE)
    values = figures(counter.agreement(time, differential, osc, done, qt, levels(), (counts[0], short), SUPPLY))
    assert values["count2_error"] > 90


def test_fail_or_pass_with_fail_is_not_a_pass():
    time, differential, osc, done, qt, counts = record()
    for state in (levels(passed=False, failed=True), levels(failed=True), levels(busy=True)):
        assert figures(counter.agreement(time, differential, osc, done, qt, state, counts, SUPPLY))["pass"] == 0


def test_no_done_fails():
    time, differential, osc, _, qt, counts = record()
    with pytest.raises(MeasurementError):
        counter.agreement(time, differential, osc, np.zeros_like(time), qt, levels(done=False), counts, SUPPLY)


def test_no_qt_fails():
    time, differential, osc, done, _, counts = record()
    with pytest.raises(MeasurementError):
        counter.agreement(time, differential, osc, done, np.zeros_like(time), levels(), counts, SUPPLY)


def test_too_few_periods_fail():
    # The record ends before 64 periods of setting 2 have passed since its arming edge
    time, differential, osc, done, qt, counts = record()
    cut = time < time[-1] - 40e-6
    done = np.where(time[cut] >= time[cut][-1] - 1e-6, SUPPLY, 0.0)
    with pytest.raises(MeasurementError):
        counter.agreement(time[cut], differential[cut], osc[cut], done, qt[cut], levels(), counts, SUPPLY)


def test_osc_far_from_the_output_fails():
    # OSC delayed by five cycles no longer follows the output's crossings
    time, differential, osc, done, qt, counts = record(delay=5 * CYCLE + 12e-9)
    with pytest.raises(MeasurementError):
        counter.agreement(time, differential, osc, done, qt, levels(), counts, SUPPLY)


def test_pairing_picks_the_edge_just_before():
    output = np.array([1.0e-6, 2.0e-6, 3.0e-6])
    assert counter.paired_output_edge(output, 2.0e-6 + 30e-9) == 1
    with pytest.raises(MeasurementError):
        counter.paired_output_edge(output, 0.5e-6)


def test_wave_file_garbled_or_missing_fails(tmp_path):
    (tmp_path / "counter_wave.txt").write_text("0 1 0 x 0 1\n")
    with pytest.raises(MeasurementError):
        counter.read_wave(str(tmp_path / "counter_wave.txt"))
    with pytest.raises(MeasurementError):
        counter.read_wave(str(tmp_path / "none.txt"))


def test_deck_carries_the_limits_qt_and_the_stop():
    limits = cosim.Limits(3010, 3620, 5816, 6062)
    text = counter.deck(limits, "/root", "header.spice", "cells.spice", SUPPLY)
    assert "stop when v(done_late) > 0.81" in text
    bits = "".join(f"{value:016b}" for value in limits)
    nodes = " ".join("vdd" if bit == "1" else "0" for bit in bits)
    assert f"alimits [{nodes}]" in text
    assert "x1 vdd 0 inp inn outp outn pd test qt_pin clk osc jb_biquad" in text and "rqt qt qt_pin 100" in text
    assert "aports [clk rst_n start osc]" in text
    # Both holdoffs and time-outs, and 1.25 times the longest passing counts: 2 us + 19,480 cycles
    stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(2e-6 + (7000 + 1.25 * 3620 * (1 + 6062 / 4096)) * CYCLE, rel=1e-4)


def test_limits_without_ratios_fail(tmp_path, monkeypatch):
    (tmp_path / "limits.txt").write_text("count_lo = 3010\ncount_hi = 3620\n")
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / cosim.COSIM_VVP).write_text("")
    with pytest.raises(MeasurementError):
        counter.measure(str(tmp_path), root=str(tmp_path), limits_path="limits.txt")
