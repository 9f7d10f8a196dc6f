import os
import re
import subprocess
from dataclasses import dataclass

from cosim import RATIO_UNIT
from postrun import MeasurementError

RESET_VVP = "build/logic/reset_bench.vvp"
EXACT_VVP = "build/logic/exact_count_bench.vvp"

# CLK cycles from the last counted OSC edge to qt's rise or done's
DONE_DELAY_CYCLES = (1, 6)


@dataclass
class ExactCase:
    name: str
    verdict: str                      # pass, fail
    count1: int                       # CLK cycles over the 64 counted periods of each setting
    count2: int


def exact_case(name, verdict, settings, limits):
    """An exact case from its settings: count1 at or beside a count limit (the middle of the window
    by default), and count2 the smallest that passes ratio_lo, the largest that passes ratio_hi, or
    beside either (the middle ratio by default)."""
    count1 = (limits.count_lo + limits.count_hi) // 2
    if "count" in settings:
        match = settings["count"]
        count1 = getattr(limits, match.group(1)) + int(match.group(2) or 0)
    count2 = round(count1 * (limits.ratio_lo + limits.ratio_hi) / (2 * RATIO_UNIT))
    if "count2" in settings:
        match = settings["count2"]
        if match.group(1) == "ratio_lo":
            count2 = -(-count1 * limits.ratio_lo // RATIO_UNIT)
        else:
            count2 = count1 * limits.ratio_hi // RATIO_UNIT
        count2 += int(match.group(2) or 0)
    return ExactCase(name, verdict, count1, count2)


def screens(count1, count2, limits):
    """Whether each screen passes two counts, in the counter's own integer arithmetic."""
    count = limits.count_lo <= count1 <= limits.count_hi
    ratio = count1 * limits.ratio_lo <= count2 * RATIO_UNIT <= count1 * limits.ratio_hi
    return count, ratio


# EXACT COUNTS
FIELDS = ("count1", "count2", "done", "busy", "qt", "pass", "fail", "count_pass", "ratio_pass", "done_rises",
          "qt_rises", "unknowns", "qt_delay_cycles", "done_delay_cycles")


def read_exact(text):
    """The exact-count bench's results from its output, refusing any other line."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+: \$finish called at \d+ \(\w+\)", line):
            continue
        match = re.fullmatch(r"(\w+) = (-?\d+)", line)
        if not match or match.group(1) not in FIELDS or match.group(1) in values:
            raise MeasurementError(f"exact-count bench: unexpected line '{line}'")
        values[match.group(1)] = int(match.group(2))
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise MeasurementError(f"exact-count bench: no value for {', '.join(missing)}")
    return values


def run_exact(case, limits, root):
    path = os.path.join(root, EXACT_VVP)
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}; run make logic")
    plusargs = [f"+{name}={value}" for name, value in limits._asdict().items()]
    plusargs += [f"+count1={case.count1}", f"+count2={case.count2}"]
    result = subprocess.run(["vvp", "-n", path] + plusargs, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"case {case.name}: exact-count bench failed:\n{result.stdout}{result.stderr}")
    return read_exact(result.stdout)


def judge_exact(case, values, limits):
    """Failed checks of one exact case: both counts, qt and done once each, and every verdict."""
    failures = []
    count, ratio = screens(case.count1, case.count2, limits)
    if (count and ratio) != (case.verdict == "pass"):
        failures.append(f"counts {case.count1} and {case.count2} do not give {case.verdict} with limits {tuple(limits)}")
    if values["unknowns"]:
        failures.append(f"{values['unknowns']} cycles with an unknown output")
    for name in ("done", "busy", "qt", "pass", "fail", "count_pass", "ratio_pass"):
        if values[name] not in (0, 1):
            failures.append(f"{name} reads {values[name]}")
    if values["done_rises"] != 1 or values["done"] != 1:
        failures.append(f"done rose {values['done_rises']} times and ends at {values['done']}")
        return failures
    if values["qt_rises"] != 1:
        failures.append(f"qt rose {values['qt_rises']} times")
    for name in ("busy", "qt"):
        if values[name]:
            failures.append(f"{name} still high after done")
    for name, driven in (("count1", case.count1), ("count2", case.count2)):
        if values[name] != driven:
            failures.append(f"{name} {values[name]} where {driven} cycles were driven")
    if values["pass"] == values["fail"]:
        failures.append(f"pass {values['pass']} and fail {values['fail']}")
    elif ("pass" if values["pass"] else "fail") != case.verdict:
        failures.append(f"{'pass' if values['pass'] else 'fail'} where {case.verdict} is expected")
    for name, expected in (("count_pass", count), ("ratio_pass", ratio)):
        if values[name] != expected:
            failures.append(f"{name} {values[name]} where {int(expected)} is expected")
    for name in ("qt_delay_cycles", "done_delay_cycles"):
        if not DONE_DELAY_CYCLES[0] <= values[name] <= DONE_DELAY_CYCLES[1]:
            failures.append(f"{name.split('_')[0]} {values[name]} cycles after the last counted OSC edge")
    return failures


# RESET TEST
def reset_test(root):
    path = os.path.join(root, RESET_VVP)
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}; run make logic")
    result = subprocess.run(["vvp", "-n", path], capture_output=True, text=True)
    match = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"reset test failed:\n{result.stdout}{result.stderr}")
    return int(match.group(1)), result.stdout
