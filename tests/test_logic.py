import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cosim  # noqa: E402
import exact_count  # noqa: E402
import logic  # noqa: E402
from postrun import MeasurementError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
CYCLE = logic.CLOCK_PERIOD
HOLDOFF = logic.HOLDOFF_CYCLES * CYCLE
HIGH = logic.SUPPLY
LIMITS = cosim.Limits(2500, 4400, 5816, 6062)
STEP = 2e-9
PERIOD = 1.03e-6
PERIOD2 = 1.45 * PERIOD


def square(time, period, first_edge, stop=None):
    """A square wave of the given period that rises at first_edge and every period after, until stop."""
    phase = (time - first_edge) / period
    wave = np.where((phase >= 0) & (phase % 1 < 0.5), HIGH, 0.0)
    if stop is not None:
        wave[time >= stop] = 0.0
    return wave


def step(time, at, until=None):
    wave = np.where(time >= at, HIGH, 0.0)
    if until is not None:
        wave[time >= until] = 0.0
    return wave


def levels(done=True, busy=False, passed=True, failed=False, qt=False, count=True, ratio=True):
    values = {"busy": busy, "done": done, "pass": passed, "fail": failed, "qt": qt, "count_pass": count,
              "ratio_pass": ratio}
    values.update({f"first{k}": False for k in range(16)})
    values.update({f"second{k}": False for k in range(16)})
    return values


def arming_edge(first_edge, period, holdoff_end):
    return first_edge + math.ceil((holdoff_end + CYCLE - first_edge) / period) * period


def record(period=PERIOD, period2=PERIOD2, start=25e-6, edges1=logic.PERIODS, edges2=logic.PERIODS, qt_delay=3,
           done_delay=3, setting_2=True):
    """OSC, done and qt for a part with the given period in each setting: qt rises a few cycles after
    the chosen edge counted from setting 1's arming edge, and done a few cycles after the chosen edge
    of setting 2. Without setting_2, OSC stays low once qt has risen."""
    arming = arming_edge(1.2e-6, period, start + HOLDOFF)
    qt_rise = arming + edges1 * period + qt_delay * CYCLE
    first_edge2 = qt_rise + 0.3 * period2
    if setting_2:
        arming2 = arming_edge(first_edge2, period2, qt_rise + HOLDOFF)
        finish = arming2 + edges2 * period2 + done_delay * CYCLE
    else:
        finish = qt_rise + HOLDOFF + (logic.TIMEOUT_CYCLES + 3) * CYCLE
    time = np.arange(0.0, finish + 5e-6, STEP)
    osc = square(time, period, 1.2e-6, stop=qt_rise)
    if setting_2:
        osc += square(time, period2, first_edge2)
    return time, osc, step(time, finish), step(time, qt_rise, finish)


GOOD_COUNTS = (round(64 * PERIOD / CYCLE), round(64 * PERIOD2 / CYCLE))


# CASE FILE

def test_model_cases_known_answer():
    model, _ = logic.read_cases(os.path.join(CASES, "logic_cases.txt"), LIMITS)
    found = {case.name: case for case in model}
    assert list(found) == ["inside", "below", "above", "stuck_high", "stuck_low", "chatter", "growing", "dies",
                           "q_high_from_rq", "q_low_from_rq", "q_high_from_c1", "q_low_from_c1", "q_below_from_c1",
                           "setting_2_dead", "qt_drop", "restart"]
    assert found["below"].c_scale * logic.NOMINAL_COUNT == pytest.approx(0.85 * 2500)
    assert found["above"].c_scale * logic.NOMINAL_COUNT == pytest.approx(1.15 * 4400)
    assert found["inside"].c_scale == 1.0 and found["inside"].verdict == "pass"
    assert (found["stuck_high"].osc, found["stuck_high"].timeout) == ("high", "arm")
    assert (found["stuck_low"].osc, found["stuck_low"].verdict) == ("low", "fail")
    assert found["chatter"].chatter and not found["inside"].chatter
    assert found["growing"].start == pytest.approx(1.5e-6)
    assert found["dies"].test_off == pytest.approx(100e-6) and found["dies"].timeout == "count"
    assert found["q_high_from_rq"].part == ("rq", 1.1) and found["q_low_from_c1"].part == ("c1", 0.81)
    assert found["q_high_from_c1"].screen == "ratio" and found["below"].screen == "count"
    assert found["q_low_from_c1"].listed and not found["q_below_from_c1"].listed
    assert found["q_below_from_c1"].part == ("c1", 0.77)
    assert found["setting_2_dead"].timeout == "arm2"
    assert found["qt_drop"].qt_off == pytest.approx(200e-6)
    assert found["restart"].restart == pytest.approx(200e-6) and found["restart"].verdict == "pass"


def test_exact_cases_sit_on_and_beside_the_limits():
    _, exact = logic.read_cases(os.path.join(CASES, "logic_cases.txt"), LIMITS)
    # The middle count is 3450, the middle ratio 1.44995, and 3450 * 5816 / 4096 = 4898.7, 3450 * 6062 / 4096 = 5105.9
    assert [(case.name, case.verdict, case.count1, case.count2) for case in exact] == [
        ("below_low", "fail", 2499, 3623), ("at_low", "pass", 2500, 3625),
        ("at_high", "pass", 4400, 6380), ("above_high", "fail", 4401, 6381),
        ("below_ratio_low", "fail", 3450, 4898), ("at_ratio_low", "pass", 3450, 4899),
        ("at_ratio_high", "pass", 3450, 5105), ("above_ratio_high", "fail", 3450, 5106)]


def test_exact_counts_follow_the_limits(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("inside model pass\nlow exact pass count=count_lo count2=ratio_lo\n"
                    "high exact fail count=count_hi+12 count2=ratio_hi-3\n")
    _, exact = logic.read_cases(str(path), cosim.Limits(3072, 4000, 5816, 6062))
    assert [(case.count1, case.count2) for case in exact] == [(3072, 4362), (4012, 5934)]


@pytest.mark.parametrize("line", [
    "at_low exact pass",
    "at_low exact pass count=3000",
    "at_low exact pass count=0.9*count_lo",
    "at_low exact pass count2=count_lo",
    "at_low exact pass count2=ratio_mid",
    "at_low exact maybe count=count_lo",
    "at_low model pass count=count_lo-1",
    "at_low model pass osc=sideways",
    "at_low model pass start=1.5",
    "at_low model pass timeout=arm timeout=count",
    "at_low model pass timeout=arm3",
    "at_low model pass part=r1*1.1",
    "at_low model pass part=rq*",
    "at_low model pass part=rq*1.1 part=c1*0.9",
    "at_low model pass screen=both",
    "at_low model pass restart=10u",
    "at_low model pass colour=red",
    "at_low analog pass",
    "inside model pass",
    "Inside model pass",
    "at_low",
])
def test_garbled_case_fails(tmp_path, line):
    path = tmp_path / "cases.txt"
    path.write_text(f"inside model pass\nbelow_low exact fail count=count_lo-1\n{line}\n")
    with pytest.raises(MeasurementError):
        logic.read_cases(str(path), LIMITS)


@pytest.mark.parametrize("text", ["", "# nothing\n", "inside model pass\n", "at_low exact pass count=count_lo\n"])
def test_case_file_without_both_benches_fails(tmp_path, text):
    path = tmp_path / "cases.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        logic.read_cases(str(path), LIMITS)


def test_case_file_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.read_cases(str(tmp_path / "cases.txt"), LIMITS)


# MODEL AND DECK

def test_model_defaults_known_answer():
    defaults = logic.model_defaults(os.path.join(ROOT, logic.MODEL))
    assert defaults["rq"] == 14e3 and defaults["c1"] == 8e-12 and defaults["rx2"] == 20e3
    assert defaults["lim_vl"] == -0.15


def test_model_defaults_missing_or_empty_fail(tmp_path):
    with pytest.raises(MeasurementError):
        logic.model_defaults(str(tmp_path / "none.va"))
    (tmp_path / "empty.va").write_text("module nothing; endmodule\n")
    with pytest.raises(MeasurementError):
        logic.model_defaults(str(tmp_path / "empty.va"))


def test_part_scales_one_parameter_on_top_of_the_count():
    defaults = {"c1": 8e-12, "c2": 8e-12, "rq": 14e3}
    case = logic.Case("q", "fail", c_scale=1.1, part=("c1", 0.81))
    assert logic.model_parameters(case, defaults) == pytest.approx({"c1": 8e-12 * 1.1 * 0.81, "c2": 8.8e-12})
    case = logic.Case("q", "fail", part=("rq", 0.9))
    assert logic.model_parameters(case, defaults)["rq"] == pytest.approx(12.6e3)


def test_deck_drives_qt_from_the_counter():
    text = logic.deck(logic.Case("inside", "pass"), LIMITS, ROOT)
    assert "bqt qt_drive 0 v = v(qt)" in text
    assert "nbiquad inp inn outp outn test qt_pin osc_model vdd 0 biquad" in text
    assert "c1=8.0000e-12 c2=8.0000e-12" in text
    assert "stop when v(done_late) > 0.9" in text
    assert "d_osc" in text and "vclk" not in text


def test_deck_pulls_qt_low_and_starts_twice():
    case = logic.Case("both", "fail", qt_off=200e-6, restart=150e-6, part=("rq", 1.1))
    text = logic.deck(case, LIMITS, ROOT)
    assert "bqt qt_drive 0 v = time < 0.0002 ? v(qt) : 0" in text
    start = next(line for line in text.splitlines() if line.startswith("vstart"))
    assert start.count(" 1.8 ") == 4 and "0.00015 0" in start
    assert "rq=1.5400e+04" in text


# JUDGEMENT

def test_expected_verdict_on_both_sides():
    assert logic.expected_verdict(3300, LIMITS) == "pass"
    assert logic.expected_verdict(2400, LIMITS) == "fail"
    assert logic.expected_verdict(4500, LIMITS) == "fail"
    assert logic.expected_verdict(2500.5, LIMITS) is None
    assert logic.expected_verdict(4399.5, LIMITS) is None


def test_expected_ratio_verdict_on_both_sides():
    assert logic.expected_ratio_verdict(3296, 4779, LIMITS) == "pass"
    assert logic.expected_ratio_verdict(3296, 1.3 * 3296, LIMITS) == "fail"
    assert logic.expected_ratio_verdict(3296, 1.6 * 3296, LIMITS) == "fail"
    # Exactly on ratio_lo and ratio_hi
    assert logic.expected_ratio_verdict(3072, 4362, LIMITS) is None
    assert logic.expected_ratio_verdict(2048, 3031, LIMITS) is None
    # Swapped counts read a ratio below 1
    assert logic.expected_ratio_verdict(4779, 3296, LIMITS) == "fail"


def test_good_part_passes_every_check():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    problems, found = logic.judge(case, time, osc, done, qt, levels(), GOOD_COUNTS, LIMITS)
    assert problems == []
    # 64 periods of 1.03 us and of 1.4935 us are 3296 and 4779.2 cycles of 20 ns
    assert found == pytest.approx((3296, 4779.2), abs=0.05)


def test_count2_two_off_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    problems, _ = logic.judge(case, time, osc, done, qt, levels(), (GOOD_COUNTS[0], GOOD_COUNTS[1] + 2), LIMITS)
    assert len(problems) == 1 and "setting 2 count" in problems[0]


def test_63_periods_in_setting_2_fail():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record(edges2=logic.PERIODS - 1)
    counts = (GOOD_COUNTS[0], round(63 * PERIOD2 / CYCLE))
    problems, _ = logic.judge(case, time, osc, done, qt, levels(), counts, LIMITS)
    assert any("setting 2 counted from" in problem for problem in problems)
    assert not any("setting 1" in problem for problem in problems)


def test_63_periods_in_setting_1_fail():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record(edges1=logic.PERIODS - 1)
    counts = (round(63 * PERIOD / CYCLE), GOOD_COUNTS[1])
    problems, _ = logic.judge(case, time, osc, done, qt, levels(), counts, LIMITS)
    assert any("setting 1 counted from" in problem for problem in problems)


def test_late_qt_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record(qt_delay=20)
    problems, _ = logic.judge(case, time, osc, done, qt, levels(), GOOD_COUNTS, LIMITS)
    assert any("setting 1 ends" in problem and "after the last OSC edge" in problem for problem in problems)


def test_wrong_screen_level_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    problems, _ = logic.judge(case, time, osc, done, qt, levels(ratio=False), GOOD_COUNTS, LIMITS)
    assert problems == ["ratio_pass 0 where the part's counts give pass"]
    problems, _ = logic.judge(case, time, osc, done, qt, levels(count=False), GOOD_COUNTS, LIMITS)
    assert problems == ["count_pass 0 where the part's counts give pass"]


def test_ratio_case_fails_on_the_ratio_alone():
    time, osc, done, qt = record(period2=1.3 * PERIOD)
    counts = (GOOD_COUNTS[0], round(64 * 1.3 * PERIOD / CYCLE))
    failed = levels(passed=False, failed=True, ratio=False)
    assert logic.judge(logic.Case("q", "fail", screen="ratio"), time, osc, done, qt, failed, counts, LIMITS)[0] == []
    problems, _ = logic.judge(logic.Case("q", "fail", screen="count"), time, osc, done, qt, failed, counts, LIMITS)
    assert any("do not fail the count screen alone" in problem for problem in problems)


def test_case_that_misses_its_purpose_fails():
    # A part meant to fail its ratio that passes it tests nothing
    case = logic.Case("q", "fail", screen="ratio")
    time, osc, done, qt = record()
    problems, _ = logic.judge(case, time, osc, done, qt, levels(passed=False, failed=True), GOOD_COUNTS, LIMITS)
    assert any("do not give fail" in problem for problem in problems)


def test_pass_and_fail_together_fail():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    problems, _ = logic.judge(case, time, osc, done, qt, levels(failed=True), GOOD_COUNTS, LIMITS)
    assert any("pass 1 and fail 1" in problem for problem in problems)


@pytest.mark.parametrize("name", ["qt", "busy"])
def test_output_high_after_done_fails(name):
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    problems, _ = logic.judge(case, time, osc, done, qt, levels(**{name: True}), GOOD_COUNTS, LIMITS)
    assert f"{name} still high after done" in problems


def test_qt_twice_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    twice = np.where((time > 100e-6) & (time < 101e-6), HIGH, qt)
    problems, found = logic.judge(case, time, osc, done, twice, levels(), GOOD_COUNTS, LIMITS)
    assert "qt rose 2 times before done" in problems and found == (None, None)


def test_no_done_or_done_twice_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, qt = record()
    problems, found = logic.judge(case, time, osc, np.zeros_like(time), qt, levels(done=False), GOOD_COUNTS, LIMITS)
    assert problems and found == (None, None)
    twice = np.where((time > 10e-6) & (time < 11e-6), HIGH, done)
    problems, _ = logic.judge(case, time, osc, twice, qt, levels(), GOOD_COUNTS, LIMITS)
    assert any("rose 2 times" in problem for problem in problems)


def test_restart_counts_from_the_second_start():
    case = logic.Case("restart", "pass", restart=60e-6)
    time, osc, done, qt = record(start=60e-6)
    earlier = np.where((time > 40e-6) & (time < 60.05e-6), HIGH, qt)
    assert logic.judge(case, time, osc, done, earlier, levels(), GOOD_COUNTS, LIMITS)[0] == []
    stuck = np.where((time > 40e-6) & (time < 61e-6), HIGH, qt)
    problems, _ = logic.judge(case, time, osc, done, stuck, levels(), GOOD_COUNTS, LIMITS)
    assert "qt high just after start" in problems


def test_time_out_before_arming():
    case = logic.Case("stuck_high", "fail", osc="high", timeout="arm")
    time = np.arange(0.0, 120e-6, STEP)
    deadline = case.start + HOLDOFF + (logic.TIMEOUT_CYCLES + 3) * CYCLE
    osc = np.full_like(time, HIGH)
    qt = np.zeros_like(time)
    failed = levels(passed=False, failed=True, count=False, ratio=False)
    assert logic.judge(case, time, osc, step(time, deadline), qt, failed, (0, 0), LIMITS) == ([], (0, None))
    problems, _ = logic.judge(case, time, osc, step(time, deadline + 10e-6), qt, failed, (0, 0), LIMITS)
    assert any("time-out expected" in problem for problem in problems)
    problems, _ = logic.judge(case, time, osc, step(time, deadline), qt, failed, (12, 0), LIMITS)
    assert any("count 12" in problem for problem in problems)
    problems, _ = logic.judge(case, time, osc, step(time, deadline), qt, levels(passed=False, failed=True), (0, 0),
                              LIMITS)
    assert any("a screen passed" in problem for problem in problems)


def test_time_out_while_counting():
    case = logic.Case("dies", "fail", test_off=100e-6, timeout="count")
    time = np.arange(0.0, 180e-6, STEP)
    osc = square(time, PERIOD, 1.2e-6, stop=100e-6)
    edges = logic.threshold_edges(time, osc, HIGH / 2)
    arming = edges[edges > case.start + HOLDOFF + CYCLE][0]
    finish = edges[-1] + (logic.TIMEOUT_CYCLES + 3) * CYCLE
    expected = (edges[-1] - arming) / CYCLE + logic.TIMEOUT_CYCLES
    failed = levels(passed=False, failed=True, count=False, ratio=False)
    qt = np.zeros_like(time)
    problems, found = logic.judge(case, time, osc, step(time, finish), qt, failed, (round(expected), 0), LIMITS)
    assert problems == []
    assert found[0] == pytest.approx(expected)
    problems, _ = logic.judge(case, time, osc, step(time, finish), qt, failed, (round(expected) - 52, 0), LIMITS)
    assert any("to the time-out" in problem for problem in problems)
    problems, _ = logic.judge(case, time, osc, step(time, finish), step(time, 90e-6), failed, (round(expected), 0),
                              LIMITS)
    assert any("qt rose after a time-out" in problem for problem in problems)


def test_time_out_before_arming_in_setting_2():
    case = logic.Case("setting_2_dead", "fail", timeout="arm2")
    time, osc, done, qt = record(setting_2=False)
    failed = levels(passed=False, failed=True, ratio=False)
    problems, found = logic.judge(case, time, osc, done, qt, failed, (GOOD_COUNTS[0], 0), LIMITS)
    assert problems == [] and found == pytest.approx((3296, 0), abs=0.05)
    problems, _ = logic.judge(case, time, osc, done, qt, levels(passed=False, failed=True), (GOOD_COUNTS[0], 0), LIMITS)
    assert problems == ["ratio_pass 1 where the part's counts give fail"]
    early = step(time, time[-1] - 5e-6 - 10e-6)
    problems, _ = logic.judge(case, time, osc, early, qt, failed, (GOOD_COUNTS[0], 0), LIMITS)
    assert any("setting 2 ends" in problem and "time-out expected" in problem for problem in problems)


# EXACT COUNTS IN ICARUS

def exact_record(case, **changes):
    count, ratio = exact_count.screens(case.count1, case.count2, LIMITS)
    values = {"count1": case.count1, "count2": case.count2, "done": 1, "busy": 0, "qt": 0,
              "pass": int(count and ratio), "fail": int(not (count and ratio)), "count_pass": int(count),
              "ratio_pass": int(ratio), "done_rises": 1, "qt_rises": 1, "unknowns": 0, "qt_delay_cycles": 2,
              "done_delay_cycles": 2}
    values.update(changes)
    return values


def exact_cases(limits=LIMITS):
    return logic.read_cases(os.path.join(CASES, "logic_cases.txt"), limits)[1]


def test_screens_are_inclusive():
    assert exact_count.screens(2500, 3625, LIMITS) == (True, True)
    assert exact_count.screens(2499, 3625, LIMITS) == (False, True)
    assert exact_count.screens(3072, 4362, LIMITS) == (True, True)
    assert exact_count.screens(3072, 4361, LIMITS) == (True, False)
    assert exact_count.screens(2048, 3031, LIMITS) == (False, True)
    assert exact_count.screens(2048, 3032, LIMITS) == (False, False)


@pytest.mark.parametrize("index", range(8))
def test_exact_right_verdict_passes(index):
    case = exact_cases()[index]
    assert exact_count.judge_exact(case, exact_record(case), LIMITS) == []


@pytest.mark.parametrize("index", range(8))
def test_exact_wrong_verdict_fails(index):
    # Exclusive limits fail the cases on a limit, and a verdict one count early the cases beside one
    case = exact_cases()[index]
    wrong = "pass" if case.verdict == "fail" else "fail"
    problems = exact_count.judge_exact(case, exact_record(case, **{"pass": int(wrong == "pass"),
                                                                    "fail": int(wrong == "fail")}), LIMITS)
    assert problems == [f"{wrong} where {case.verdict} is expected"]


@pytest.mark.parametrize("index", [5, 6])
def test_exact_ratio_screen_flipped_fails(index):
    case = exact_cases()[index]
    problems = exact_count.judge_exact(case, exact_record(case, ratio_pass=0), LIMITS)
    assert problems == ["ratio_pass 0 where 1 is expected"]


@pytest.mark.parametrize("name, offset", [("count1", -1), ("count1", 1), ("count2", -1), ("count2", 1)])
def test_exact_count_one_off_fails(name, offset):
    case = exact_cases()[1]
    values = exact_record(case)
    values[name] += offset
    problems = exact_count.judge_exact(case, values, LIMITS)
    assert len(problems) == 1 and name in problems[0]


@pytest.mark.parametrize("changes, words", [
    ({"pass": 1, "fail": 1}, "pass 1 and fail 1"),
    ({"pass": 0, "fail": 0}, "pass 0 and fail 0"),
    ({"done_rises": 2}, "rose 2 times"),
    ({"done": 0, "done_rises": 0}, "rose 0 times"),
    ({"qt_rises": 0}, "qt rose 0 times"),
    ({"qt": 1}, "qt still high"),
    ({"unknowns": 3}, "unknown"),
    ({"busy": 1}, "busy"),
    ({"count_pass": 2}, "count_pass reads 2"),
    ({"qt_delay_cycles": 9}, "qt 9 cycles after"),
    ({"done_delay_cycles": 9}, "done 9 cycles after"),
    ({"done_delay_cycles": -37}, "cycles after"),
])
def test_exact_broken_outputs_fail(changes, words):
    case = exact_cases()[2]
    problems = exact_count.judge_exact(case, exact_record(case, **changes), LIMITS)
    assert any(words in problem for problem in problems)


def test_exact_case_beside_its_limit_fails():
    # A case meant to sit on ratio_lo that lies one count below it tests nothing
    case = exact_count.ExactCase("at_ratio_low", "pass", 3072, 4361)
    problems = exact_count.judge_exact(case, exact_record(case, **{"pass": 1, "fail": 0}), LIMITS)
    assert any("do not give pass" in problem for problem in problems)


EXACT_OUTPUT = open(os.path.join(CASES, "exact_count_output.txt")).read()


def test_read_exact_known_answer():
    values = exact_count.read_exact(EXACT_OUTPUT)
    assert (values["count1"], values["count2"]) == (3264, 4736)
    assert values["pass"] == 1 and values["fail"] == 0 and values["ratio_pass"] == 1
    assert values["qt_rises"] == 1 and values["qt_delay_cycles"] == 2 and values["done_delay_cycles"] == 2


@pytest.mark.parametrize("text", [
    EXACT_OUTPUT.replace("count2 = 4736\n", ""),
    EXACT_OUTPUT.replace("ratio_pass = 1", "ratio_pass = x"),
    EXACT_OUTPUT + "count1 = 3265\n",
    EXACT_OUTPUT + "VCD info: dumpfile\n",
    "",
])
def test_read_exact_garbled_fails(text):
    with pytest.raises(MeasurementError):
        exact_count.read_exact(text)


def test_exact_bench_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        exact_count.run_exact(exact_cases()[0], LIMITS, str(tmp_path))


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    target = folder / exact_count.EXACT_VVP
    target.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(target), os.path.join(ROOT, "rtl", "obt_counter.sv"),
                    os.path.join(ROOT, "logic", "exact_count_bench.sv")], check=True)
    return str(folder)


@pytest.mark.parametrize("count1, count2, ratio_hi, verdict", [
    (3264, 4736, 6062, "pass"),
    # 3072 * 5816 and 2048 * 6062 are 4362 and 3031 times 4096, exactly on the ratio limits
    (3072, 4362, 6062, "pass"), (3072, 4361, 6062, "fail"), (2048, 3031, 6062, "pass"), (2048, 3032, 6062, "fail"),
    (1999, 2900, 6062, "fail"),
    # The slowest part near count_hi with a ratio of 2.02, against a ratio limit of 2.05
    (4100, 8300, 8400, "pass"),
    # OSC chattering at 12.5 MHz in both settings
    (256, 256, 6062, "fail"),
])
def test_exact_bench_in_icarus(icarus, count1, count2, ratio_hi, verdict):
    limits = cosim.Limits(2000, 4400, 5816, ratio_hi)
    case = exact_count.ExactCase("exact", verdict, count1, count2)
    values = exact_count.run_exact(case, limits, icarus)
    assert (values["count1"], values["count2"]) == (count1, count2)
    assert exact_count.judge_exact(case, values, limits) == []
