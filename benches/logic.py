import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

import postrun
from oscillation import threshold_edges
from postrun import MeasurementError

CLOCK_PERIOD = 20e-9
HOLDOFF_CYCLES = 2500
TIMEOUT_CYCLES = 1000
PERIODS = 64
SUPPLY = 1.8

# An OSC edge reaches the counter's state two or three cycles after it happens, and so does start,
# so the first edge that can arm the counter lies within a few cycles of the holdoff's end.
ARMING_SLACK_CYCLES = 4
DONE_DELAY_CYCLES = (1, 6)

NOMINAL_C = 8e-12
NOMINAL_COUNT = 3300  # 64 periods at the design's 0.97 MHz

RESET_VVP = "build/logic/reset_bench.vvp"
COSIM_VVP = "build/logic/obt_counter_cosim.vvp"
EXACT_VVP = "build/logic/exact_count_bench.vvp"
OSDI = "build/model/jb_biquad.osdi"
LIMITS = "study/limits.txt"  # written by the count-limit study
CASES = "tests/cases/logic_cases.txt"


@dataclass
class Case:
    name: str
    verdict: str                      # pass, fail
    start: float = 25e-6
    test_on: float = 1e-6
    test_off: float = None            # TEST falls while the counter counts
    osc: str = "model"                # model, high, low
    chatter: bool = False
    c_scale: float = 1.0
    timeout: str = None               # arm, count


@dataclass
class ExactCase:
    name: str
    verdict: str                      # pass, fail
    count: int                        # CLK cycles over the 64 counted periods


# CASES
MODEL_SETTINGS = {
    "count": r"(\d+(?:\.\d+)?)\*(count_lo|count_hi)",
    "osc": r"(high|low)",
    "timeout": r"(arm|count)",
    "chatter": r"(yes)",
    "start": r"(\d+(?:\.\d+)?)u",
    "test_off": r"(\d+(?:\.\d+)?)u",
}
EXACT_SETTINGS = {"count": r"(count_lo|count_hi)([+-]\d+)?"}


def model_case(name, verdict, settings, limits):
    case = Case(name, verdict)
    for key, match in settings.items():
        if key == "count":
            limit = limits[0] if match.group(2) == "count_lo" else limits[1]
            case.c_scale = float(match.group(1)) * limit / NOMINAL_COUNT
        elif key in ("start", "test_off"):
            setattr(case, key, float(match.group(1) + "e-6"))
        elif key == "chatter":
            case.chatter = True
        else:
            setattr(case, key, match.group(1))
    return case


def exact_case(name, verdict, settings, limits):
    match = settings["count"]
    limit = limits[0] if match.group(1) == "count_lo" else limits[1]
    return ExactCase(name, verdict, limit + int(match.group(2) or 0))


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
            elif "count" not in settings:
                raise MeasurementError(f"{where}: an exact case needs a count")
            else:
                exact.append(exact_case(name, verdict, settings, limits))
    if not model or not exact:
        raise MeasurementError(f"{path}: both model and exact cases are needed")
    return model, exact


def read_limits(path):
    """count_lo and count_hi from a limits file of lines 'count_lo = N', with # comments."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing limits file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r"(count_lo|count_hi)\s*=\s*(\d+)", line)
            if not match or match.group(1) in values:
                raise MeasurementError(f"{path}: unexpected line '{line}'")
            values[match.group(1)] = int(match.group(2))
    if set(values) != {"count_lo", "count_hi"}:
        raise MeasurementError(f"{path}: count_lo and count_hi are both needed")
    low, high = values["count_lo"], values["count_hi"]
    if not 0 < low < high < 2**16:
        raise MeasurementError(f"{path}: limits {low} and {high} out of order or range")
    return low, high


def limits_file(root):
    path = os.path.join(root, LIMITS)
    if not os.path.isfile(path):
        raise MeasurementError(f"missing limits file {path}")
    return path


OUTPUTS = ["busy", "done", "pass", "fail"] + [f"c{k}" for k in range(16)]


def counter_block(limits, root, supply=SUPPLY, chatter=None):
    """Bridges, limits and the counter in d_cosim, reading the analog nets clk, rst_n, start and osc
    and driving busy, done, pass, fail and the count bits c15 to c0. With chatter, pulses are
    added to OSC for 4.6 us from that time."""
    low, high = limits
    bits = f"{low:016b}{high:016b}"
    limit_nodes = " ".join("vdd" if bit == "1" else "0" for bit in bits)
    limit_digital = " ".join([f"lo{15 - k}_d" for k in range(16)] + [f"hi{15 - k}_d" for k in range(16)])
    count_digital = " ".join(f"c{15 - k}_d" for k in range(16))
    count_nodes = " ".join(f"c{15 - k}" for k in range(16))
    lines = [
        f".model bridge adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=10p fall_delay=10p",
        "aports [clk rst_n start osc] [clk_d rst_d start_d osc_pin_d] bridge",
        f"alimits [{limit_nodes}] [{limit_digital}] bridge",
    ]
    if chatter is not None:
        # Pulses of 13 ns every 37 ns, so that many of them are sampled.
        lines += [
            f"vchatter chatter 0 pulse(0 {supply} {chatter} 0.2n 0.2n 13n 37n 125)",
            "achatter [chatter] [chatter_d] bridge",
            "axor [osc_pin_d chatter_d] osc_d chatter_gate",
            ".model chatter_gate d_xor rise_delay=10p fall_delay=10p",
        ]
    else:
        lines += [
            "abuffer osc_pin_d osc_d wire",
            ".model wire d_buffer rise_delay=10p fall_delay=10p",
        ]
    lines += [
        f"acounter [clk_d rst_d start_d osc_d {limit_digital}] [busy_d done_d pass_d fail_d {count_digital}] counter",
        f'.model counter d_cosim simulation="ivlng" sim_args=["{os.path.join(root, COSIM_VVP)}"]',
        f"aoutputs [busy_d done_d pass_d fail_d {count_digital}] [busy done pass fail {count_nodes}] driver",
        f".model driver dac_bridge out_low=0 out_high={supply} t_rise=0.2n t_fall=0.2n",
    ]
    return lines


def final_lines():
    """Control lines that write the counter's outputs at the end of the run to final.txt."""
    lines = ["let last = length(time) - 1"]
    for name in OUTPUTS:
        lines += [f"let final_{name} = v({name})[last]", f'echo "{name} = $&final_{name}" >> final.txt']
    return lines


# DECK
def deck(case, limits, root):
    start_end = case.start + 200e-9
    if case.timeout == "arm":
        stop = case.start + (HOLDOFF_CYCLES + TIMEOUT_CYCLES + 200) * CLOCK_PERIOD
    else:
        span = 1.3 * max(NOMINAL_COUNT, NOMINAL_COUNT * case.c_scale)
        stop = case.start + (HOLDOFF_CYCLES + TIMEOUT_CYCLES + span) * CLOCK_PERIOD

    test_wave = f"0 0 {case.test_on} 0 {case.test_on + 0.2e-9} {SUPPLY}"
    if case.test_off is not None:
        test_wave += f" {case.test_off} {SUPPLY} {case.test_off + 0.2e-9} 0"
    c = NOMINAL_C * case.c_scale
    lines = [
        f"* obt_counter around the jasper-biquad model, case {case.name}",
        "",
        "* SUPPLY",
        f"vdd vdd 0 {SUPPLY}",
        "",
        "* CLK, RESET, START AND TEST, REAL EDGES BEHIND 100 OHM",
        f"vclk clk_drive 0 pulse(0 {SUPPLY} 5n 0.15n 0.15n 9.85n 20n)",
        "rclk clk_drive clk 100",
        "cclk clk 0 5f",
        f"vrst rst_drive 0 pwl(0 0 0.3u 0 0.3002u {SUPPLY})",
        "rrst rst_drive rst_n 100",
        "crst rst_n 0 5f",
        f"vstart start_drive 0 pwl(0 0 {case.start} 0 {case.start + 0.2e-9} {SUPPLY} "
        f"{start_end} {SUPPLY} {start_end + 0.2e-9} 0)",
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
        "* MODEL AND LOADS",
        f".model biquad jb_biquad_model c1={c:.4e} c2={c:.4e}",
        "nbiquad inp inn outp outn test 0 osc_model vdd 0 biquad",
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
    lines += counter_block(limits, root, chatter=case.start if case.chatter else None)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.4e} 0 5n",
    ]
    lines += final_lines()
    lines += [
        "wrdata wave.txt v(osc) v(done)",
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


# RECORDS
def read_final(path, supply=SUPPLY):
    """The counter's outputs at the end of the run, as levels and the count."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match:
                raise MeasurementError(f"{path}: unexpected line '{line.strip()}'")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}: {line.strip()}") from error
    names = OUTPUTS
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    for name in names:
        if 0.1 * supply < values[name] < 0.9 * supply:
            raise MeasurementError(f"{path}: {name} at {values[name]} V is neither low nor high")
    levels = {name: values[name] > supply / 2 for name in names}
    count = sum(1 << k for k in range(16) if levels[f"c{k}"])
    return levels, count


def read_wave(path, vectors=2):
    """Time and each vector of a wrdata file, with repeated time points dropped."""
    table = postrun.load_table(path)
    if table.shape[1] != 2 * vectors or table.shape[0] < 100:
        raise MeasurementError(f"{path}: expected {2 * vectors} columns and many rows, got {table.shape}")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time does not rise")
    table = table[np.concatenate(([True], step > 0))]
    return (table[:, 0],) + tuple(table[:, 2 * k + 1] for k in range(vectors))


# JUDGEMENT
def expected_verdict(expected_count, limits):
    """pass or fail for a count, or None within one count of a limit."""
    low, high = limits
    if low + 1 <= expected_count <= high - 1:
        return "pass"
    if expected_count < low - 1 or expected_count > high + 1:
        return "fail"
    return None


def arming_candidates(edges, holdoff_end):
    """Indices of the OSC edges that may arm the counter: the first after the holdoff, give or take the synchronisers."""
    slack = ARMING_SLACK_CYCLES * CLOCK_PERIOD
    early = np.nonzero(edges > holdoff_end - slack)[0]
    late = np.nonzero(edges > holdoff_end + slack)[0]
    return {int(index[0]) for index in (early, late) if len(index)}


def judge(case, time, osc, done, levels, count, limits):
    """Failed checks of one case, and the count that the model's own OSC edges give."""
    failures = []
    holdoff_end = case.start + HOLDOFF_CYCLES * CLOCK_PERIOD

    # DONE, ONCE, AND A VERDICT
    done_edges = threshold_edges(time, done, SUPPLY / 2)
    if not levels["done"] or len(done_edges) != 1:
        failures.append(f"done rose {len(done_edges)} times and ends {'high' if levels['done'] else 'low'}")
        return failures, None
    finish = done_edges[0]
    if levels["busy"]:
        failures.append("busy still high after done")
    if levels["pass"] == levels["fail"]:
        failures.append(f"pass {levels['pass']:d} and fail {levels['fail']:d}")
    verdict = "pass" if levels["pass"] and not levels["fail"] else "fail"
    if verdict != case.verdict:
        failures.append(f"{verdict} where {case.verdict} is expected")

    # TIME-OUT WITHOUT AN ARMING EDGE
    edges = threshold_edges(time, osc, SUPPLY / 2)
    if case.timeout == "arm":
        expected = 0
        deadline = holdoff_end + TIMEOUT_CYCLES * CLOCK_PERIOD
        if abs(finish - deadline) > ARMING_SLACK_CYCLES * CLOCK_PERIOD:
            failures.append(f"done at {finish * 1e6:.3f} us, time-out expected at {deadline * 1e6:.3f} us")
        if count != expected:
            failures.append(f"count {count} after a time-out before arming")
        return failures, expected

    # TIME-OUT WHILE COUNTING
    before = np.nonzero(edges < finish)[0]
    if len(before) == 0:
        failures.append("no OSC edge before done")
        return failures, None
    last = int(before[-1])
    candidates = arming_candidates(edges, holdoff_end)
    if case.timeout == "count":
        delay = (finish - edges[last]) / CLOCK_PERIOD - TIMEOUT_CYCLES
        if not DONE_DELAY_CYCLES[0] - 1 <= delay <= DONE_DELAY_CYCLES[1]:
            failures.append(f"done {delay:.1f} cycles after the time-out from the last OSC edge")
        options = [(edges[last] - edges[k]) / CLOCK_PERIOD + TIMEOUT_CYCLES for k in candidates if k < last]
        if not options:
            failures.append("no OSC edge counted before the time-out")
            return failures, None
        expected = min(options, key=lambda value: abs(value - count))
        if abs(count - expected) > 1:
            failures.append(f"count {count} against {expected:.1f} to the time-out")
        return failures, expected

    # 64 PERIODS FROM THE ARMING EDGE
    delay = (finish - edges[last]) / CLOCK_PERIOD
    if not DONE_DELAY_CYCLES[0] <= delay <= DONE_DELAY_CYCLES[1]:
        failures.append(f"done {delay:.1f} cycles after the last OSC edge")
    first = last - PERIODS
    if first < 0 or first not in candidates:
        failures.append(f"counted from OSC edge {first}, armed on edge {sorted(candidates)} after the holdoff")
    if first < 0:
        return failures, None
    expected = (edges[last] - edges[first]) / CLOCK_PERIOD
    if abs(count - expected) > 1:
        failures.append(f"count {count} against {expected:.1f} from the model's periods")
    if expected_verdict(expected, limits) != case.verdict:
        failures.append(f"the part's count {expected:.1f} does not give {case.verdict} with limits {limits}")
    return failures, expected


# EXACT COUNTS
EXACT_FIELDS = ("count", "done", "busy", "pass", "fail", "done_rises", "unknowns", "done_delay_cycles")


def read_exact(text):
    """The exact-count bench's results from its output, refusing any other line."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+: \$finish called at \d+ \(\w+\)", line):
            continue
        match = re.fullmatch(r"(\w+) = (-?\d+)", line)
        if not match or match.group(1) not in EXACT_FIELDS or match.group(1) in values:
            raise MeasurementError(f"exact-count bench: unexpected line '{line}'")
        values[match.group(1)] = int(match.group(2))
    missing = [name for name in EXACT_FIELDS if name not in values]
    if missing:
        raise MeasurementError(f"exact-count bench: no value for {', '.join(missing)}")
    return values


def run_exact(case, limits, root):
    path = os.path.join(root, EXACT_VVP)
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}; run make logic")
    low, high = limits
    result = subprocess.run(["vvp", "-n", path, f"+count_lo={low}", f"+count_hi={high}", f"+count={case.count}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"case {case.name}: exact-count bench failed:\n{result.stdout}{result.stderr}")
    return read_exact(result.stdout)


def judge_exact(case, values, limits):
    """Failed checks of one exact count: the count itself, one done, and the case's verdict."""
    failures = []
    low, high = limits
    if (low <= case.count <= high) != (case.verdict == "pass"):
        failures.append(f"count {case.count} does not give {case.verdict} with limits {limits}")
    if values["unknowns"]:
        failures.append(f"{values['unknowns']} cycles with an unknown output")
    for name in ("done", "busy", "pass", "fail"):
        if values[name] not in (0, 1):
            failures.append(f"{name} reads {values[name]}")
    if values["done_rises"] != 1 or values["done"] != 1:
        failures.append(f"done rose {values['done_rises']} times and ends at {values['done']}")
        return failures
    if values["busy"]:
        failures.append("busy still high after done")
    if values["count"] != case.count:
        failures.append(f"count {values['count']} where {case.count} cycles were driven")
    if values["pass"] == values["fail"]:
        failures.append(f"pass {values['pass']} and fail {values['fail']}")
    elif ("pass" if values["pass"] else "fail") != case.verdict:
        failures.append(f"{'pass' if values['pass'] else 'fail'} where {case.verdict} is expected")
    delay = values["done_delay_cycles"]
    if not DONE_DELAY_CYCLES[0] <= delay <= DONE_DELAY_CYCLES[1]:
        failures.append(f"done {delay} cycles after the last counted OSC edge")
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


def measure(folder, root="."):
    root = os.path.abspath(root)
    for name in (COSIM_VVP, EXACT_VVP, OSDI):
        if not os.path.isfile(os.path.join(root, name)):
            raise MeasurementError(f"missing {name}; run make logic model")

    unknowns, log = reset_test(root)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(log)

    path = limits_file(root)
    limits = read_limits(path)
    runs, exact_runs = read_cases(os.path.join(root, CASES), limits)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        works = list(pool.map(lambda case: run_case(case, limits, root, folder), runs))

    lines = [f"reset_unknowns = {unknowns}"]
    failures = 0
    for case, work in zip(runs, works):
        time, osc, done = read_wave(os.path.join(work, "wave.txt"))
        levels, count = read_final(os.path.join(work, "final.txt"))
        problems, expected = judge(case, time, osc, done, levels, count, limits)
        for problem in problems:
            print(f"logic: case {case.name}: {problem}", file=sys.stderr)
        failures += len(problems)
        lines.append(f"count_{case.name} = {count}")
        if expected is not None:
            lines.append(f"expected_count_{case.name} = {expected:.1f}")
    for case in exact_runs:
        values = run_exact(case, limits, root)
        problems = judge_exact(case, values, limits)
        for problem in problems:
            print(f"logic: case {case.name}: {problem}", file=sys.stderr)
        failures += len(problems)
        lines.append(f"count_{case.name} = {values['count']}")
    lines.append(f"bench_failures = {failures}")
    print(f"logic: limits {limits[0]} and {limits[1]} from {os.path.relpath(path, root)}", file=sys.stderr)
    return lines


def main(argv):
    return postrun.main(measure, argv, "logic")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
