import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import qscreen  # noqa: E402

SUPPLY = 1.8
STEP = 2e-9
CASES = os.path.join(os.path.dirname(__file__), "cases", "qscreen.toml")


def known():
    import tomllib

    with open(CASES, "rb") as handle:
        return tomllib.load(handle)


def build(case, segments=None):
    """Time, differential output, OSC and the segment table of a shortened qscreen run."""
    segments = case["segments"] if segments is None else segments
    length, first, tau = case["length"], case["first_start"], case["tau"]
    starts = [first + k * length for k in range(len(segments))]
    end = starts[-1] + length
    time = np.arange(0.0, end, STEP)
    wave = np.zeros_like(time)
    phase, amplitude = 0.0, 0.01
    for start, (setting, _, frequency, final) in zip(starts, segments):
        if setting == "filter":
            amplitude = 0.01
            continue
        inside = (time >= start) & (time < start + length)
        local = time[inside] - start
        envelope = final + (amplitude - final) * np.exp(-local / tau)
        wave[inside] = envelope * np.sin(phase + 2 * math.pi * frequency * local)
        phase += 2 * math.pi * frequency * length
        amplitude = final
    osc = clocked(time, wave, case["clock_on"], starts[1])
    table = [(start, setting, name) for start, (setting, name, _, _) in zip(starts, segments)]
    return time, wave, osc, table + [(end, "end", "end")]


def clocked(time, wave, clock_on, clock_off, delay=0.3e-9):
    """OSC as the comparator gives it: the sign of the output at each CLK rising edge while CLK runs."""
    osc = np.zeros_like(time)
    level, edge, k = 0.0, clock_on, 0
    while edge < clock_off:
        while k < len(time) and time[k] < edge + delay:
            osc[k] = level
            k += 1
        level = SUPPLY if np.interp(edge, time, wave) > 0 else 0.0
        edge += 20e-9
    osc[k:] = level
    return osc


def write(folder, time, wave, osc, table):
    supply = np.full_like(time, SUPPLY)
    np.savetxt(os.path.join(folder, "qscreen_wave.txt"), np.column_stack([time, wave, time, osc, time, supply]))
    with open(os.path.join(folder, "segments.txt"), "w") as handle:
        for start, setting, name in table:
            handle.write(f"start {start:.6e} {setting} {name}\n")


def figures(folder):
    return {key: float(value) for key, value in (line.split(" = ") for line in qscreen.measure(folder))}


@pytest.fixture(scope="module")
def record():
    return build(known())


# KNOWN ANSWERS

def test_ratios_and_moves(tmp_path, record):
    write(tmp_path, *record)
    values = figures(tmp_path)
    case = known()
    frequency = {(setting, name): f for setting, name, f, _ in case["segments"]}
    nominal = frequency["s1", "nominal"] / frequency["s2", "nominal"]
    assert values["ratio_nominal"] == pytest.approx(nominal, rel=3e-4)
    for name, reference in qscreen.RATIOS.items():
        ratio = frequency[reference] / frequency["s2", name]
        assert values[f"ratio_{name}"] == pytest.approx(ratio, rel=3e-4), name
        assert values[f"move_{name}_pct"] == pytest.approx(100 * (ratio / nominal - 1), abs=0.05), name
    # a higher Q reads a lower ratio: the signs of the record's own moves
    assert values["move_rq_high_pct"] < 0 < values["move_rq_low_pct"]
    assert values["move_c1_low_pct"] > 0 > values["move_c1_high_pct"]


def test_setting_2_from_rest_at_osc(tmp_path, record):
    write(tmp_path, *record)
    values = figures(tmp_path)
    case = known()
    assert values["q_out_mhz"] == pytest.approx(0.672, rel=3e-3)
    assert values["q_edge_error"] == 0
    # from 0.01 V to 0.53 V with tau 1 us, read from whole periods
    expected = case["tau"] * math.log((0.53 - 0.01) / (0.01 * 0.53))
    assert abs(values["q_start_us"] * 1e-6 - expected) <= 1 / 0.672e6
    assert values["vppd_c1_low"] == pytest.approx(0.74, rel=2e-3)
    # from rest again after the filter segment, from 0.01 V to 0.40 V
    restart = case["tau"] * math.log((0.40 - 0.01) / (0.01 * 0.40))
    assert abs(values["q_low_start_us"] * 1e-6 - restart) <= 1 / 0.600e6


def test_extra_osc_edge_is_counted(tmp_path, record):
    time, wave, osc, table = record
    osc = osc.copy()
    falls = np.nonzero((osc[:-1] > 0) & (osc[1:] == 0))[0]
    osc[falls[4] - 20:falls[4] - 19] = 0.0
    write(tmp_path, time, wave, osc, table)
    assert figures(tmp_path)["q_edge_error"] == 1


def test_slowest_segment_sets_the_settling_figure(tmp_path):
    # the same slow segment placed first or last must read the same settling
    case = known()
    for slow in (2, len(case["segments"]) - 3):
        segments = [list(segment) for segment in case["segments"]]
        segments[slow][3] = 0.9
        case_slow = dict(case, tau=case["tau"])
        time, wave, osc, table = build(case_slow, segments)
        write(tmp_path, time, wave, osc, table)
        values = figures(tmp_path)
        previous = segments[slow - 1][3]
        expected = case["tau"] * math.log((0.9 - previous) / (0.01 * 0.9))
        assert abs(values["settle_max_us"] * 1e-6 - expected) <= 1 / segments[slow][2]


# MISSING AND GARBLED INPUT

def test_missing_segment_fails(tmp_path, record):
    time, wave, osc, table = record
    write(tmp_path, time, wave, osc, [row for row in table if row[2] != "r3_low"])
    assert qscreen.main(["qscreen", str(tmp_path)]) == 1


def test_garbled_segments_fail(tmp_path, record):
    time, wave, osc, table = record
    write(tmp_path, time, wave, osc, table)
    (tmp_path / "segments.txt").write_text("start 2e-6 s2 nominal\nbegin 50e-6 s1 nominal\nstart 80e-6 end end\n")
    assert qscreen.main(["qscreen", str(tmp_path)]) == 1


def test_segments_out_of_order_fail(tmp_path, record):
    time, wave, osc, table = record
    swapped = list(table)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    write(tmp_path, time, wave, osc, swapped)
    assert qscreen.main(["qscreen", str(tmp_path)]) == 1


def test_record_shorter_than_the_segments_fails(tmp_path, record):
    time, wave, osc, table = record
    keep = time < table[-2][0]
    write(tmp_path, time[keep], wave[keep], osc[keep], table)
    assert qscreen.main(["qscreen", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    assert qscreen.main(["qscreen", str(tmp_path)]) == 1
