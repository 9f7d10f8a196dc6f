import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

import exact_count
from cosim import (ARMING_SLACK_CYCLES, CLOCK_PERIOD, COSIM_VVP, HOLDOFF_CYCLES, LIMITS, PERIODS, RATIO_UNIT, SUPPLY,
                   TIMEOUT_CYCLES, arming_candidates, counter_block, final_lines, limits_file, main_with_limits,
                   read_final, read_limits, read_wave)
from oscillation import threshold_edges
from postrun import MeasurementError

DONE_DELAY_CYCLES = exact_count.DONE_DELAY_CYCLES
NOMINAL_COUNT = 3300  # 64 periods at the design's 0.97 MHz
RATIO_CEILING = 2.1   # above the count ratio of every case, for the run's length

MODEL = "model/jb_biquad.va"
OSDI = "build/model/jb_biquad.osdi"
CASES = "tests/cases/logic_cases.txt"


@dataclass
class Case:
    name: str
    verdict: str                      # pass, fail
    start: float = 25e-6
    restart: float = None             # a second start while the counter counts
    test_on: float = 1e-6
    test_off: float = None            # TEST falls while the counter counts
    qt_off: float = None              # the macro's QT pin pulled low while the counter counts
    osc: str = "model"                # model, high, low
    chatter: bool = False
    c_scale: float = 1.0              # C1 and C2 together
    part: tuple = None                # a model parameter and its factor
    timeout: str = None               # arm, count in setting 1; arm2, count2 in setting 2
    screen: str = None                # count, ratio: the one screen that the part fails
    listed: bool = False              # a listed miss: reported, kept out of bench_failures


# CASES
MICROSECONDS = r"(\d+(?:\.\d+)?)u"
MODEL_SETTINGS = {
    "count": r"(\d+(?:\.\d+)?)\*(count_lo|count_hi)",
    "osc": r"(high|low)",
    "timeout": r"(arm|count|arm2|count2)",
    "chatter": r"(yes)",
    "start": MICROSECONDS,
    "restart": MICROSECONDS,
    "test_off": MICROSECONDS,
    "qt_off": MICROSECONDS,
    "part": r"(rq|c1|c2|rx2)\*(\d+(?:\.\d+)?(?:e\d+)?)",
    "screen": r"(count|ratio)",
    "listed": r"(miss)",
}
EXACT_SETTINGS = {"count": r"(count_lo|count_hi)([+-]\d+)?", "count2": r"(ratio_lo|ratio_hi)([+-]\d+)?"}


def model_case(name, verdict, settings, limits):
    case = Case(name, verdict)
    for key, match in settings.items():
        if key == "count":
            limit = limits.count_lo if match.group(2) == "count_lo" else limits.count_hi
            case.c_scale = float(match.group(1)) * limit / NOMINAL_COUNT
        elif key in ("start", "restart", "test_off", "qt_off"):
            setattr(case, key, float(match.group(1) + "e-6"))
        elif key == "chatter":
            case.chatter = True
        elif key == "listed":
            case.listed = True
        elif key == "part":
            case.part = (match.group(1), float(match.group(2)))
        else:
            setattr(case, key, match.group(1))
    if case.restart is not None and case.restart <= case.start:
        raise MeasurementError(f"case {name}: the restart comes before the start")
    return case


def read_cases(path, limits):
    """The model cases and the exact cases of a case file, with counts taken from the limits."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing case file {path}")
    model, exact, names = [], [], set()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            where = f"{path}:{number}"
            if len(words) < 3 or words[1] not in ("model", "exact") or words[2] not in ("pass", "fail"):
                raise MeasurementError(f"{where}: expected a name, model or exact, pass or fail: '{line.strip()}'")
            name, bench, verdict = words[:3]
            if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in names:
                raise MeasurementError(f"{where}: bad or repeated case name '{name}'")
            names.add(name)
            allowed = MODEL_SETTINGS if bench == "model" else EXACT_SETTINGS
            settings = {}
            for word in words[3:]:
                key, _, value = word.partition("=")
                match = re.fullmatch(allowed[key], value) if key in allowed else None
                if not match or key in settings:
                    raise MeasurementError(f"{where}: bad or repeated setting '{word}' for a {bench} case")
                settings[key] = match
            if bench == "model":
                model.append(model_case(name, verdict, settings, limits))
            elif not settings:
                raise MeasurementError(f"{where}: an exact case needs a count or a count2")
            else:
                exact.append(exact_count.exact_case(name, verdict, settings, limits))
    if not model or not exact:
        raise MeasurementError(f"{path}: both model and exact cases are needed")
    return model, exact


def model_defaults(path):
    """Every real parameter of the Verilog-A model with its default."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing model {path}")
    with open(path) as handle:
        found = re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", handle.read())
    if not found:
        raise MeasurementError(f"{path}: no parameters")
    return {name: float(value) for name, value in found}


# DECK
def model_parameters(case, defaults):
    values = {name: defaults[name] * case.c_scale for name in ("c1", "c2")}
    if case.part:
        name, factor = case.part
        values[name] = values.get(name, defaults[name]) * factor
    return values


def pulse(start, width, level=SUPPLY):
    return f"{start} 0 {start + 0.2e-9} {level} {start + width} {level} {start + width + 0.2e-9} 0"


def deck(case, limits, root):
    defaults = model_defaults(os.path.join(root, MODEL))
    parameters = model_parameters(case, defaults)

    # The run stops shortly after done, so its length is only a bound.
    first = case.restart if case.restart is not None else case.start
    count1 = NOMINAL_COUNT * math.sqrt(parameters["c1"] * parameters["c2"] / (defaults["c1"] * defaults["c2"]))
    span = 2 * (HOLDOFF_CYCLES + TIMEOUT_CYCLES) + 1.3 * count1 * (1 + RATIO_CEILING)
    stop = first + span * CLOCK_PERIOD

    start_wave = "0 0 " + pulse(case.start, 200e-9)
    if case.restart is not None:
        start_wave += " " + pulse(case.restart, 200e-9)
    test_wave = f"0 0 {case.test_on} 0 {case.test_on + 0.2e-9} {SUPPLY}"
    if case.test_off is not None:
        test_wave += f" {case.test_off} {SUPPLY} {case.test_off + 0.2e-9} 0"
    model_line = " ".join(f"{name}={value:.4e}" for name, value in parameters.items())
    lines = [
        f"* obt_counter around the jasper-biquad model, case {case.name}",
        "",
        "* SUPPLY",
        f"vdd vdd 0 {SUPPLY}",
        "",
        "* RESET, START AND TEST, REAL EDGES BEHIND 100 OHM",
        f"vrst rst_drive 0 pwl(0 0 0.3u 0 0.3002u {SUPPLY})",
        "rrst rst_drive rst_n 100",
        "crst rst_n 0 5f",
        f"vstart start_drive 0 pwl({start_wave})",
        "rstart start_drive start 100",
        "cstart start 0 5f",
        f"vtest test_drive 0 pwl({test_wave})",
        "rtest test_drive test 100",
        "ctest test 0 10f",
        "",
        "* INPUT AT VDD/2 WITH 10 MV DIFFERENTIAL HELD, THE STATE THAT TEST STARTS FROM",
        f"vinp inp_drive 0 {SUPPLY / 2 + 5e-3}",
        f"vinn inn_drive 0 {SUPPLY / 2 - 5e-3}",
        "rinp inp_drive inp 200",
        "rinn inn_drive inn 200",
        "",
        "* QT FROM THE COUNTER",
    ]
    if case.qt_off is not None:
        lines.append(f"bqt qt_drive 0 v = time < {case.qt_off} ? v(qt) : 0")
    else:
        lines.append("bqt qt_drive 0 v = v(qt)")
    lines += [
        "rqt qt_drive qt_pin 100",
        "cqt qt_pin 0 10f",
        "",
        "* MODEL AND LOADS",
        f".model biquad jb_biquad_model {model_line}",
        "nbiquad inp inn outp outn test qt_pin osc_model vdd 0 biquad",
        "cload_p outp 0 2p",
        "cload_n outn 0 2p",
        "cosc_model osc_model 0 5f",
    ]
    if case.osc == "model":
        lines.append("rosc osc_model osc 1")
    else:
        level = SUPPLY if case.osc == "high" else 0
        lines += [f"vosc osc_drive 0 {level}", "rosc osc_drive osc 100"]
    lines += ["cosc osc 0 5f", "", "* COUNTER"]
    # CLK is digital, because the model has no CLK pin and an analog clock's corners slow the run.
    lines += counter_block(limits, root, chatter=case.start if case.chatter else None, digital_clock=True)
    lines += [
        "",
        "* The run stops about 35 cycles after done.",
        "rdone_late done done_late 100k",
        "cdone_late done_late 0 10p",
        "",
        ".control",
        "set num_threads=1",
        f"stop when v(done_late) > {SUPPLY / 2}",
        f"tran 1n {stop:.4e} 0 5n",
    ]
    lines += final_lines()
    lines += [
        "wrdata wave.txt v(osc) v(done) v(qt)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_case(case, limits, root, folder):
    work = os.path.join(folder, case.name)
    os.makedirs(work, exist_ok=True)
    for name in ("final.txt", "wave.txt"):
        if os.path.exists(os.path.join(work, name)):
            os.remove(os.path.join(work, name))
    with open(os.path.join(work, "deck.sp"), "w") as handle:
        handle.write(deck(case, limits, root))
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {os.path.join(root, OSDI)}\n")
    with open(os.path.join(work, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"case {case.name}: ngspice failed, see {work}/run.log")
    return work


# JUDGEMENT
def expected_verdict(count, limits):
    """pass or fail for a count, or None within one count of a limit."""
    if limits.count_lo + 1 <= count <= limits.count_hi - 1:
        return "pass"
    if count < limits.count_lo - 1 or count > limits.count_hi + 1:
        return "fail"
    return None


def expected_ratio_verdict(count1, count2, limits):
    """pass or fail for the ratio of two counts, or None where a count one off changes it."""
    low = (count1 + 1) * limits.ratio_lo, (count1 - 1) * limits.ratio_lo
    high = (count1 - 1) * limits.ratio_hi, (count1 + 1) * limits.ratio_hi
    if (count2 - 1) * RATIO_UNIT >= low[0] and (count2 + 1) * RATIO_UNIT <= high[0]:
        return "pass"
    if (count2 + 1) * RATIO_UNIT < low[1] or (count2 - 1) * RATIO_UNIT > high[1]:
        return "fail"
    return None


def setting_count(edges, holdoff_end, end, timeout, count, setting):
    """Failed checks of one setting's count, which ends at end (qt's rise or done), and the count
    that the model's own OSC edges give."""
    failures = []

    # TIME-OUT WITHOUT AN ARMING EDGE
    if timeout == "arm":
        deadline = holdoff_end + TIMEOUT_CYCLES * CLOCK_PERIOD
        if abs(end - deadline) > ARMING_SLACK_CYCLES * CLOCK_PERIOD:
            failures.append(f"{setting} ends at {end * 1e6:.3f} us, time-out expected at {deadline * 1e6:.3f} us")
        if count != 0:
            failures.append(f"{setting} count {count} after a time-out before arming")
        return failures, 0

    # TIME-OUT WHILE COUNTING
    before = np.nonzero(edges < end)[0]
    if len(before) == 0:
        failures.append(f"no OSC edge before the end of {setting}")
        return failures, None
    last = int(before[-1])
    candidates = arming_candidates(edges, holdoff_end)
    if timeout == "count":
        delay = (end - edges[last]) / CLOCK_PERIOD - TIMEOUT_CYCLES
        if not DONE_DELAY_CYCLES[0] - 1 <= delay <= DONE_DELAY_CYCLES[1]:
            failures.append(f"{setting} ends {delay:.1f} cycles after the time-out from the last OSC edge")
        options = [(edges[last] - edges[k]) / CLOCK_PERIOD + TIMEOUT_CYCLES for k in candidates if k < last]
        if not options:
            failures.append(f"no OSC edge counted in {setting} before the time-out")
            return failures, None
        expected = min(options, key=lambda value: abs(value - count))
        if abs(count - expected) > 1:
            failures.append(f"{setting} count {count} against {expected:.1f} to the time-out")
        return failures, expected

    # 64 PERIODS FROM THE ARMING EDGE
    delay = (end - edges[last]) / CLOCK_PERIOD
    if not DONE_DELAY_CYCLES[0] <= delay <= DONE_DELAY_CYCLES[1]:
        failures.append(f"{setting} ends {delay:.1f} cycles after the last OSC edge")
    first = last - PERIODS
    if first < 0 or first not in candidates:
        failures.append(f"{setting} counted from OSC edge {first}, armed on edge {sorted(candidates)} after the holdoff")
    if first < 0:
        return failures, None
    expected = (edges[last] - edges[first]) / CLOCK_PERIOD
    if abs(count - expected) > 1:
        failures.append(f"{setting} count {count} against {expected:.1f} from the model's periods")
    return failures, expected


def judge(case, time, osc, done, qt, levels, counts, limits):
    """Failed checks of one case, and the counts that the model's own OSC edges give in each setting."""
    failures = []
    start = case.restart if case.restart is not None else case.start
    timeout = case.timeout or ""

    # DONE, ONCE, AND A VERDICT
    done_edges = threshold_edges(time, done, SUPPLY / 2)
    if not levels["done"] or len(done_edges) != 1:
        failures.append(f"done rose {len(done_edges)} times and ends {'high' if levels['done'] else 'low'}")
        return failures, (None, None)
    finish = done_edges[0]
    for name in ("busy", "qt"):
        if levels[name]:
            failures.append(f"{name} still high after done")
    if levels["pass"] == levels["fail"]:
        failures.append(f"pass {levels['pass']:d} and fail {levels['fail']:d}")
    verdict = "pass" if levels["pass"] and not levels["fail"] else "fail"
    if verdict != case.verdict:
        failures.append(f"{verdict} where {case.verdict} is expected")

    # SETTING 1, ENDING WHERE QT RISES
    edges = threshold_edges(time, osc, SUPPLY / 2)
    rises = threshold_edges(time, qt, SUPPLY / 2)
    rises = rises[(rises > start) & (rises < finish)]
    if np.interp(start + 10 * CLOCK_PERIOD, time, qt) > SUPPLY / 2:
        failures.append("qt high just after start")
    holdoff_end = start + HOLDOFF_CYCLES * CLOCK_PERIOD
    if timeout in ("arm", "count"):
        if len(rises):
            failures.append("qt rose after a time-out in setting 1")
        problems, expected = setting_count(edges, holdoff_end, finish, timeout, counts[0], "setting 1")
        if counts[1] != 0 or levels["count_pass"] or levels["ratio_pass"]:
            problems.append("setting 2 counted or a screen passed after a time-out in setting 1")
        return failures + problems, (expected, None)
    if len(rises) != 1:
        failures.append(f"qt rose {len(rises)} times before done")
        return failures, (None, None)
    problems, expected1 = setting_count(edges, holdoff_end, rises[0], None, counts[0], "setting 1")
    failures += problems

    # SETTING 2, FROM QT'S RISE TO DONE
    holdoff_end = rises[0] + HOLDOFF_CYCLES * CLOCK_PERIOD
    problems, expected2 = setting_count(edges, holdoff_end, finish, timeout[:-1] or None, counts[1], "setting 2")
    failures += problems
    if expected1 is None or expected2 is None:
        return failures, (expected1, expected2)

    # EACH SCREEN AND THE CASE'S PURPOSE
    screens = {"count": expected_verdict(expected1, limits)}
    screens["ratio"] = "fail" if timeout else expected_ratio_verdict(expected1, expected2, limits)
    for screen, value in screens.items():
        if value is not None and levels[f"{screen}_pass"] != (value == "pass"):
            failures.append(f"{screen}_pass {levels[f'{screen}_pass']:d} where the part's counts give {value}")
    if None in screens.values():
        part = None
    else:
        part = "pass" if all(value == "pass" for value in screens.values()) else "fail"
    if part != case.verdict:
        failures.append(f"the part's counts {expected1:.1f} and {expected2:.1f} do not give {case.verdict} "
                        f"with limits {tuple(limits)}")
    elif case.screen and any((value == "fail") != (screen == case.screen) for screen, value in screens.items()):
        failures.append(f"the part's counts {expected1:.1f} and {expected2:.1f} do not fail the {case.screen} "
                        "screen alone")
    return failures, (expected1, expected2)


# BENCH
def measure(folder, root=".", limits_path=LIMITS):
    root = os.path.abspath(root)
    for name in (COSIM_VVP, exact_count.EXACT_VVP, OSDI):
        if not os.path.isfile(os.path.join(root, name)):
            raise MeasurementError(f"missing {name}; run make logic model")

    unknowns, log = exact_count.reset_test(root)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(log)

    path = limits_file(root, limits_path)
    limits = read_limits(path)
    runs, exact_runs = read_cases(os.path.join(root, CASES), limits)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        works = list(pool.map(lambda case: run_case(case, limits, root, folder), runs))

    lines = [f"reset_unknowns = {unknowns}"]
    failures = 0
    listed = 0
    for case, work in zip(runs, works):
        time, osc, done, qt = read_wave(os.path.join(work, "wave.txt"), vectors=3)
        levels, counts = read_final(os.path.join(work, "final.txt"))
        problems, expected = judge(case, time, osc, done, qt, levels, counts, limits)
        for problem in problems:
            print(f"logic: case {case.name}{' (listed miss)' if case.listed else ''}: {problem}", file=sys.stderr)
        if case.listed:
            listed += len(problems)
        else:
            failures += len(problems)
        lines += [f"count_{case.name} = {counts[0]}", f"count2_{case.name} = {counts[1]}"]
        for key, value in zip(("count", "count2"), expected):
            if value is not None:
                lines.append(f"expected_{key}_{case.name} = {value:.1f}")
    for case in exact_runs:
        values = exact_count.run_exact(case, limits, root)
        problems = exact_count.judge_exact(case, values, limits)
        for problem in problems:
            print(f"logic: case {case.name}: {problem}", file=sys.stderr)
        failures += len(problems)
        lines += [f"count_{case.name} = {values['count1']}", f"count2_{case.name} = {values['count2']}"]
    lines.append(f"listed_misses = {listed}")
    lines.append(f"bench_failures = {failures}")
    print(f"logic: limits {', '.join(map(str, limits))} from {os.path.relpath(path, root)}", file=sys.stderr)
    return lines


def main(argv):
    return main_with_limits(measure, argv, "logic")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
