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


def build(case, segments):
    """Time, differential output, OSC and the segment table of a shortened qscreen record."""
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
    osc = clocked(time, wave, case["clock_on"], end)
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


def write(folder, time, wave, osc, table, with_osc=True):
    supply = np.full_like(time, SUPPLY)
    columns = [time, wave, time, osc, time, supply] if with_osc else [time, wave, time, supply]
    np.savetxt(os.path.join(folder, "qscreen_wave.txt"), np.column_stack(columns))
    with open(os.path.join(folder, "segments.txt"), "w") as handle:
        for start, setting, name in table:
            handle.write(f"start {start:.6e} {setting} {name}\n")


def figures(folder, deck):
    if deck == "start":
        lines = qscreen.measure_start(folder)
    else:
        lines = qscreen.measure_moves(folder, deck)
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def record(deck, segments=None):
    case = known()
    return build(case, case[deck]["segments"] if segments is None else segments)


def run(folder, deck, *parts, with_osc=None):
    write(folder, *parts, with_osc=(deck == "start") if with_osc is None else with_osc)
    return qscreen.main(["qscreen.py", deck, str(folder)])


# KNOWN ANSWERS

def test_setting_2_from_rest_at_osc(tmp_path):
    write(tmp_path, *record("start"))
    values = figures(tmp_path, "start")
    case = known()
    assert values["q_out_mhz"] == pytest.approx(0.672, rel=3e-3)
    assert values["setting2_mhz"] == pytest.approx(0.672, rel=3e-4)
    assert values["q_edge_error"] == 0
    assert values["vppd_nominal"] == pytest.approx(1.06, rel=2e-3)
    # from 0.01 V to 0.53 V with tau 1 us, read from whole periods
    expected = case["tau"] * math.log((0.53 - 0.01) / (0.01 * 0.53))
    assert abs(values["q_start_us"] * 1e-6 - expected) <= 1 / 0.672e6


@pytest.mark.parametrize("deck", ["raised", "lowered"])
def test_ratios_and_moves(tmp_path, deck):
    write(tmp_path, *record(deck), with_osc=False)
    values = figures(tmp_path, deck)
    frequency = {(setting, name): f for setting, name, f, _ in known()[deck]["segments"]}
    nominal = frequency["s1", "nominal"] / frequency["s2", "nominal"]
    assert values["ratio_nominal"] == pytest.approx(nominal, rel=3e-4)
    assert values["setting1_mhz"] == pytest.approx(0.970, rel=3e-4)
    for name, reference in qscreen.RATIOS[deck].items():
        ratio = frequency[reference] / frequency["s2", name]
        assert values[f"ratio_{name}"] == pytest.approx(ratio, rel=3e-4), name
        assert values[f"move_{name}_pct"] == pytest.approx(100 * (ratio / nominal - 1), abs=0.05), name


def test_signs_of_the_moves(tmp_path):
    # a higher Q reads a lower ratio: the signs of the records' own moves
    write(tmp_path, *record("raised"), with_osc=False)
    raised = figures(tmp_path, "raised")
    write(tmp_path, *record("lowered"), with_osc=False)
    lowered = figures(tmp_path, "lowered")
    assert max(raised[f"move_{name}_pct"] for name in qscreen.RATIOS["raised"]) < 0
    assert min(lowered[f"move_{name}_pct"] for name in qscreen.RATIOS["lowered"]) > 0
    assert raised["ratio_rq_high"] == pytest.approx(0.970 / 0.703, rel=3e-4)
    assert lowered["ratio_c1_low"] == pytest.approx(1.078 / 0.665, rel=3e-4)


def test_start_again_from_rest(tmp_path):
    write(tmp_path, *record("lowered"), with_osc=False)
    values = figures(tmp_path, "lowered")
    case = known()
    assert values["vppd_c1_low"] == pytest.approx(0.74, rel=2e-3)
    assert values["vppd_c2_low"] == pytest.approx(0.80, rel=2e-3)
    # from rest again after the filter segment, from 0.01 V to 0.40 V
    restart = case["tau"] * math.log((0.40 - 0.01) / (0.01 * 0.40))
    assert abs(values["q_c2_low_start_us"] * 1e-6 - restart) <= 1 / 0.600e6


def test_counted_window_is_eight_periods(tmp_path):
    write(tmp_path, *record("start"))
    values = figures(tmp_path, "start")
    window = values["q_window_end_us"] - values["q_window_start_us"]
    assert window == pytest.approx(8 / 0.672, rel=2e-3)
    assert abs(values["q_cycles"] - 8 / 0.672e6 / 20e-9) <= 1


def test_extra_osc_edge_is_counted(tmp_path):
    time, wave, osc, table = record("start")
    osc = osc.copy()
    falls = np.nonzero((osc[:-1] > 0) & (osc[1:] == 0))[0]
    osc[falls[4] - 20:falls[4] - 19] = 0.0
    write(tmp_path, time, wave, osc, table)
    assert figures(tmp_path, "start")["q_edge_error"] == 1


def test_slowest_segment_sets_the_settling_figure(tmp_path):
    # the same slow segment placed early or last must read the same settling
    case = known()
    base = case["raised"]["segments"]
    for slow in (2, len(base) - 1):
        segments = [list(segment) for segment in base]
        segments[slow][3] = 0.9
        write(tmp_path, *build(case, segments), with_osc=False)
        values = figures(tmp_path, "raised")
        previous = segments[slow - 1][3]
        expected = case["tau"] * math.log((0.9 - previous) / (0.01 * 0.9))
        assert abs(values["settle_max_us"] * 1e-6 - expected) <= 1 / segments[slow][2]


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("deck, dropped", [("raised", "r3_low"), ("lowered", "c2_low"), ("lowered", "rq_low")])
def test_missing_segment_fails(tmp_path, deck, dropped):
    time, wave, osc, table = record(deck)
    assert run(tmp_path, deck, time, wave, osc, [row for row in table if row[2] != dropped]) == 1


def test_other_decks_segments_fail(tmp_path):
    assert run(tmp_path, "lowered", *record("raised")) == 1


def test_garbled_segments_fail(tmp_path):
    write(tmp_path, *record("raised"), with_osc=False)
    (tmp_path / "segments.txt").write_text("start 2e-6 s2 nominal\nbegin 50e-6 s1 nominal\nstart 80e-6 end end\n")
    assert qscreen.main(["qscreen.py", "raised", str(tmp_path)]) == 1


def test_segments_out_of_order_fail(tmp_path):
    time, wave, osc, table = record("raised")
    swapped = list(table)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert run(tmp_path, "raised", time, wave, osc, swapped) == 1


def test_first_segment_not_nominal_setting_2_fails(tmp_path):
    time, wave, osc, table = record("raised")
    assert run(tmp_path, "raised", time, wave, osc, table[1:]) == 1


def test_record_shorter_than_the_segments_fails(tmp_path):
    time, wave, osc, table = record("lowered")
    keep = time < table[-2][0]
    assert run(tmp_path, "lowered", time[keep], wave[keep], osc[keep], table) == 1


def test_start_record_with_more_segments_fails(tmp_path):
    assert run(tmp_path, "start", *record("raised"), with_osc=True) == 1


def test_start_record_without_osc_fails(tmp_path):
    assert run(tmp_path, "start", *record("start"), with_osc=False) == 1


def test_missing_record_fails(tmp_path):
    assert qscreen.main(["qscreen.py", "start", str(tmp_path)]) == 1
    assert qscreen.main(["qscreen.py", "raised", str(tmp_path)]) == 1


def test_unknown_or_missing_deck_fails(tmp_path):
    write(tmp_path, *record("raised"), with_osc=False)
    assert qscreen.main(["qscreen.py", "nominal", str(tmp_path)]) == 2
    assert qscreen.main(["qscreen.py"]) == 2
