import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402
from postrun import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CYCLE = logic.CLOCK_PERIOD
HIGH = logic.SUPPLY
LIMITS = (2500, 4400)
STEP = 2e-9


def square(time, period, first_edge, stop=None):
    """A square wave of the given period that rises at first_edge and every period after, until stop."""
    phase = (time - first_edge) / period
    wave = np.where((phase >= 0) & (phase % 1 < 0.5), HIGH, 0.0)
    if stop is not None:
        wave[time >= stop] = 0.0
    return wave


def step(time, at):
    return np.where(time >= at, HIGH, 0.0)


def levels(done=True, busy=False, passed=True, failed=False):
    values = {"busy": busy, "done": done, "pass": passed, "fail": failed}
    values.update({f"c{k}": False for k in range(16)})
    return values


def record(period=1.03e-6, start=25e-6, first_edge=1.2e-6, done_edge=logic.PERIODS, done_delay=3, stop=None):
    """OSC and done for a part of the given period, with done a few cycles after the chosen edge
    counted from the arming edge."""
    time = np.arange(0.0, 180e-6, STEP)
    osc = square(time, period, first_edge, stop)
    holdoff_end = start + logic.HOLDOFF_CYCLES * CYCLE
    arming = first_edge + np.ceil((holdoff_end + CYCLE - first_edge) / period) * period
    finish = arming + done_edge * period + done_delay * CYCLE
    return time, osc, step(time, finish), arming


# LIMITS FILE

def test_limits_known_answer(tmp_path):
    path = tmp_path / "limits.txt"
    path.write_text("# written by study/limits.py\ncount_lo = 3010\ncount_hi = 3620\n")
    assert logic.read_limits(str(path)) == (3010, 3620)


def test_limits_in_either_order_of_lines(tmp_path):
    path = tmp_path / "limits.txt"
    path.write_text("count_hi = 3620\ncount_lo = 3010\n")
    assert logic.read_limits(str(path)) == (3010, 3620)


@pytest.mark.parametrize("text", [
    "count_lo = 3010\n",
    "count_lo = 3010\ncount_hi = many\n",
    "count_lo = 3620\ncount_hi = 3010\n",
    "count_lo = 3010\ncount_lo = 3011\ncount_hi = 3620\n",
    "count_lo = 3010\ncount_hi = 70000\n",
    "",
])
def test_limits_garbled_fail(tmp_path, text):
    path = tmp_path / "limits.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        logic.read_limits(str(path))


def test_limits_missing_fail(tmp_path):
    with pytest.raises(MeasurementError):
        logic.read_limits(str(tmp_path / "limits.txt"))


def test_study_limits_are_readable():
    root = os.path.join(os.path.dirname(__file__), "..")
    low, high = logic.read_limits(logic.limits_file(root))
    assert 0 < low < 3200 < high


def test_limits_file_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.limits_file(str(tmp_path))


# CASE FILE

def test_model_cases_known_answer():
    model, _ = logic.read_cases(os.path.join(CASES, "logic_cases.txt"), LIMITS)
    found = {case.name: case for case in model}
    assert list(found) == ["inside", "below", "above", "stuck_high", "stuck_low", "chatter", "growing", "dies"]
    assert found["below"].c_scale * logic.NOMINAL_COUNT == pytest.approx(0.85 * 2500)
    assert found["above"].c_scale * logic.NOMINAL_COUNT == pytest.approx(1.15 * 4400)
    assert found["inside"].c_scale == 1.0 and found["inside"].verdict == "pass"
    assert (found["stuck_high"].osc, found["stuck_high"].timeout) == ("high", "arm")
    assert (found["stuck_low"].osc, found["stuck_low"].verdict) == ("low", "fail")
    assert found["chatter"].chatter and not found["inside"].chatter
    assert found["growing"].start == pytest.approx(1.5e-6)
    assert found["dies"].test_off == pytest.approx(100e-6) and found["dies"].timeout == "count"


def test_exact_counts_follow_the_limits(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("inside model pass\nlow exact pass count=count_lo\nhigh exact fail count=count_hi+12\n")
    _, exact = logic.read_cases(str(path), (3010, 3620))
    assert [(case.name, case.verdict, case.count) for case in exact] == [("low", "pass", 3010), ("high", "fail", 3632)]


@pytest.mark.parametrize("line", [
    "at_low exact pass",
    "at_low exact pass count=3000",
    "at_low exact pass count=0.9*count_lo",
    "at_low exact maybe count=count_lo",
    "at_low model pass count=count_lo-1",
    "at_low model pass osc=sideways",
    "at_low model pass start=1.5",
    "at_low model pass timeout=arm timeout=count",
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


# FINAL OUTPUTS

def write_final(folder, count, extra=None):
    values = {"busy": 0.0, "done": HIGH, "pass": HIGH, "fail": 0.0}
    values.update({f"c{k}": HIGH if count >> k & 1 else 0.0 for k in range(16)})
    values.update(extra or {})
    path = folder / "final.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return str(path)


def test_final_count_known_answer(tmp_path):
    found, count = logic.read_final(write_final(tmp_path, 3296))
    assert count == 3296
    assert found["done"] and found["pass"] and not found["fail"] and not found["busy"]


@pytest.mark.parametrize("count", [1, 0x8000, 0x00FF])
def test_final_bits_are_not_swapped(tmp_path, count):
    assert logic.read_final(write_final(tmp_path, count))[1] == count


def test_final_half_level_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.read_final(write_final(tmp_path, 3296, {"done": 0.9}))


def test_final_missing_bit_fails(tmp_path):
    path = write_final(tmp_path, 3296)
    lines = open(path).read().splitlines()
    (tmp_path / "final.txt").write_text("\n".join(line for line in lines if not line.startswith("c7 ")) + "\n")
    with pytest.raises(MeasurementError):
        logic.read_final(path)


def test_final_garbled_and_missing_fail(tmp_path):
    (tmp_path / "final.txt").write_text("done = high\n")
    with pytest.raises(MeasurementError):
        logic.read_final(str(tmp_path / "final.txt"))
    with pytest.raises(MeasurementError):
        logic.read_final(str(tmp_path / "none.txt"))


# VERDICT OF A COUNT

def test_expected_verdict_on_both_sides():
    assert logic.expected_verdict(3300, LIMITS) == "pass"
    assert logic.expected_verdict(2400, LIMITS) == "fail"
    assert logic.expected_verdict(4500, LIMITS) == "fail"
    assert logic.expected_verdict(2500.5, LIMITS) is None
    assert logic.expected_verdict(4399.5, LIMITS) is None


# CHECKS OF ONE CASE

def test_good_count_passes_every_check():
    case = logic.Case("inside", "pass")
    time, osc, done, arming = record()
    expected = logic.PERIODS * 1.03e-6 / CYCLE
    problems, found = logic.judge(case, time, osc, done, levels(), round(expected), LIMITS)
    assert problems == []
    assert found == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(3296, abs=0.05)


def test_count_two_off_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record()
    problems, _ = logic.judge(case, time, osc, done, levels(), 3298, LIMITS)
    assert len(problems) == 1 and "count" in problems[0]


def test_63_periods_fail():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record(done_edge=logic.PERIODS - 1)
    problems, _ = logic.judge(case, time, osc, done, levels(), round(63 * 1.03e-6 / CYCLE), LIMITS)
    assert any("armed" in problem for problem in problems)
    assert any("count" in problem for problem in problems)


def test_65_periods_fail():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record(done_edge=logic.PERIODS + 1)
    problems, _ = logic.judge(case, time, osc, done, levels(), round(65 * 1.03e-6 / CYCLE), LIMITS)
    assert any("armed" in problem for problem in problems)


def test_wrong_verdict_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record()
    problems, _ = logic.judge(case, time, osc, done, levels(passed=False, failed=True), 3296, LIMITS)
    assert any("where pass is expected" in problem for problem in problems)


def test_pass_and_fail_together_fail():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record()
    problems, _ = logic.judge(case, time, osc, done, levels(failed=True), 3296, LIMITS)
    assert any("pass 1 and fail 1" in problem for problem in problems)


def test_case_that_misses_its_purpose_fails():
    # A part meant to read below the limits that lands inside them tests nothing
    case = logic.Case("below", "fail")
    time, osc, done, _ = record()
    problems, _ = logic.judge(case, time, osc, done, levels(passed=False, failed=True), 3296, LIMITS)
    assert any("does not give fail" in problem for problem in problems)


def test_late_done_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record(done_delay=20)
    problems, _ = logic.judge(case, time, osc, done, levels(), 3296, LIMITS)
    assert any("after the last OSC edge" in problem for problem in problems)


def test_no_done_fails():
    case = logic.Case("inside", "pass")
    time, osc, _, _ = record()
    problems, found = logic.judge(case, time, osc, np.zeros_like(time), levels(done=False), 0, LIMITS)
    assert problems and found is None


def test_done_twice_fails():
    case = logic.Case("inside", "pass")
    time, osc, done, _ = record()
    twice = np.where((time > 10e-6) & (time < 11e-6), HIGH, done)
    problems, _ = logic.judge(case, time, osc, twice, levels(), 3296, LIMITS)
    assert any("rose 2 times" in problem for problem in problems)


def test_time_out_before_arming():
    case = logic.Case("stuck_high", "fail", osc="high", timeout="arm")
    time = np.arange(0.0, 120e-6, STEP)
    deadline = case.start + (logic.HOLDOFF_CYCLES + logic.TIMEOUT_CYCLES + 3) * CYCLE
    osc = np.full_like(time, HIGH)
    failed = levels(passed=False, failed=True)
    assert logic.judge(case, time, osc, step(time, deadline), failed, 0, LIMITS) == ([], 0)
    problems, _ = logic.judge(case, time, osc, step(time, deadline + 10e-6), failed, 0, LIMITS)
    assert any("time-out expected" in problem for problem in problems)
    problems, _ = logic.judge(case, time, osc, step(time, deadline), failed, 12, LIMITS)
    assert any("count 12" in problem for problem in problems)


def test_time_out_while_counting():
    case = logic.Case("dies", "fail", test_off=100e-6, timeout="count")
    period = 1.03e-6
    time = np.arange(0.0, 180e-6, STEP)
    osc = square(time, period, 1.2e-6, stop=100e-6)
    edges = logic.threshold_edges(time, osc, HIGH / 2)
    holdoff_end = case.start + logic.HOLDOFF_CYCLES * CYCLE
    arming = edges[edges > holdoff_end + CYCLE][0]
    last = edges[-1]
    finish = last + (logic.TIMEOUT_CYCLES + 3) * CYCLE
    expected = (last - arming) / CYCLE + logic.TIMEOUT_CYCLES
    failed = levels(passed=False, failed=True)
    problems, found = logic.judge(case, time, osc, step(time, finish), failed, round(expected), LIMITS)
    assert problems == []
    assert found == pytest.approx(expected)
    problems, _ = logic.judge(case, time, osc, step(time, finish), failed, round(expected) - 52, LIMITS)
    assert any("to the time-out" in problem for problem in problems)


# EXACT COUNTS IN ICARUS

def exact_record(count, verdict, **changes):
    values = {"count": count, "done": 1, "busy": 0, "pass": int(verdict == "pass"), "fail": int(verdict == "fail"),
              "done_rises": 1, "unknowns": 0, "done_delay_cycles": 2}
    values.update(changes)
    return values


def exact_cases(limits=LIMITS):
    return logic.read_cases(os.path.join(CASES, "logic_cases.txt"), limits)[1]


def test_exact_cases_sit_on_and_beside_the_limits():
    found = [(case.name, case.verdict, case.count) for case in exact_cases()]
    assert found == [("below_low", "fail", 2499), ("at_low", "pass", 2500),
                     ("at_high", "pass", 4400), ("above_high", "fail", 4401)]


@pytest.mark.parametrize("index", range(4))
def test_exact_right_verdict_passes(index):
    case = exact_cases()[index]
    assert logic.judge_exact(case, exact_record(case.count, case.verdict), LIMITS) == []


@pytest.mark.parametrize("index", range(4))
def test_exact_wrong_verdict_fails(index):
    # Exclusive limits fail at_low and at_high, and a verdict one count early fails at_low or above_high
    case = exact_cases()[index]
    wrong = "pass" if case.verdict == "fail" else "fail"
    problems = logic.judge_exact(case, exact_record(case.count, wrong), LIMITS)
    assert problems == [f"{wrong} where {case.verdict} is expected"]


@pytest.mark.parametrize("offset", [-1, 1])
def test_exact_count_one_off_fails(offset):
    case = exact_cases()[1]
    problems = logic.judge_exact(case, exact_record(case.count + offset, "pass"), LIMITS)
    assert len(problems) == 1 and "count" in problems[0]


@pytest.mark.parametrize("changes, words", [
    ({"pass": 1, "fail": 1}, "pass 1 and fail 1"),
    ({"pass": 0, "fail": 0}, "pass 0 and fail 0"),
    ({"done_rises": 2}, "rose 2 times"),
    ({"done": 0, "done_rises": 0}, "rose 0 times"),
    ({"unknowns": 3}, "unknown"),
    ({"busy": 1}, "busy"),
    ({"done_delay_cycles": 9}, "cycles after"),
    ({"done_delay_cycles": -37}, "cycles after"),
])
def test_exact_broken_outputs_fail(changes, words):
    case = exact_cases()[2]
    problems = logic.judge_exact(case, exact_record(case.count, "pass", **changes), LIMITS)
    assert any(words in problem for problem in problems)


def test_exact_case_beside_its_limit_fails():
    # A case meant to sit on the lower limit that lies one count below it tests nothing
    case = logic.ExactCase("at_low", "pass", 2499)
    problems = logic.judge_exact(case, exact_record(2499, "pass"), LIMITS)
    assert any("does not give pass" in problem for problem in problems)


EXACT_OUTPUT = open(os.path.join(CASES, "exact_count_output.txt")).read()


def test_read_exact_known_answer():
    values = logic.read_exact(EXACT_OUTPUT)
    assert values["count"] == 3264 and values["pass"] == 1 and values["fail"] == 0
    assert values["done_delay_cycles"] == 2


@pytest.mark.parametrize("text", [
    EXACT_OUTPUT.replace("count = 3264\n", ""),
    EXACT_OUTPUT.replace("pass = 1", "pass = x"),
    EXACT_OUTPUT + "count = 3265\n",
    EXACT_OUTPUT + "VCD info: dumpfile\n",
    "",
])
def test_read_exact_garbled_fails(text):
    with pytest.raises(MeasurementError):
        logic.read_exact(text)


def test_exact_bench_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.run_exact(exact_cases()[0], LIMITS, str(tmp_path))


@pytest.mark.parametrize("limits, verdict", [((3264, 3264), "pass"), ((3265, 4000), "fail"), ((3000, 3263), "fail")])
def test_exact_bench_in_icarus(tmp_path, limits, verdict):
    # 64 periods of 51 cycles
    root = os.path.join(os.path.dirname(__file__), "..")
    target = tmp_path / logic.EXACT_VVP
    target.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(target), os.path.join(root, "rtl", "obt_counter.sv"),
                    os.path.join(root, "logic", "exact_count_bench.sv")], check=True)
    case = logic.ExactCase("periods_of_51", verdict, 3264)
    values = logic.run_exact(case, limits, str(tmp_path))
    assert values["count"] == 3264
    assert logic.judge_exact(case, values, limits) == []
