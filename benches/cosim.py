import os
import re
import sys
from typing import NamedTuple

import numpy as np

import oscillation
import postrun
from postrun import MeasurementError

CLOCK_PERIOD = 20e-9
HOLDOFF_CYCLES = 2500
TIMEOUT_CYCLES = 1000
PERIODS = 64
RATIO_UNIT = 4096  # ratio limits are in units of 2^-12
SUPPLY = 1.8

# An OSC edge reaches the counter's state two or three cycles after it happens, and so do start
# and the end of a holdoff, so the first edge that can arm the counter lies within a few cycles
# of the holdoff's end.
ARMING_SLACK_CYCLES = 4

COSIM_VVP = "build/logic/obt_counter_cosim.vvp"
LIMITS = "study/limits.txt"  # written by the count-limit study


class Limits(NamedTuple):
    count_lo: int
    count_hi: int
    ratio_lo: int
    ratio_hi: int


# LIMITS FILE
def read_limits(path):
    """The four test limits from a file of lines 'count_lo = N', with # comments."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing limits file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*(\d+)", line)
            if not match or match.group(1) not in Limits._fields or match.group(1) in values:
                raise MeasurementError(f"{path}: unexpected line '{line}'")
            values[match.group(1)] = int(match.group(2))
    missing = [name for name in Limits._fields if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    limits = Limits(**values)
    for low, high in ((limits.count_lo, limits.count_hi), (limits.ratio_lo, limits.ratio_hi)):
        if not 0 < low < high < 2**16:
            raise MeasurementError(f"{path}: limits {low} and {high} out of order or range")
    return limits


def limits_file(root, path=LIMITS):
    path = os.path.join(root, path)
    if not os.path.isfile(path):
        raise MeasurementError(f"missing limits file {path}")
    return path


def main_with_limits(measure, argv, name):
    """postrun.main for a bench run as 'NAME.py [--limits FILE] [FOLDER]', FILE relative to the
    project's root and study/limits.txt by default."""
    arguments = list(argv[1:])
    path = LIMITS
    if arguments[:1] == ["--limits"]:
        if len(arguments) < 2:
            print(f"{name}: --limits needs a file", file=sys.stderr)
            return 1
        path = arguments[1]
        arguments = arguments[2:]
    return postrun.main(lambda folder: measure(folder, limits_path=path), [argv[0]] + arguments, name)


# COUNTER IN D_COSIM
STATUS = ["qt", "busy", "done", "pass", "fail", "count_pass", "ratio_pass"]
OUTPUTS = STATUS + [f"first{k}" for k in range(16)] + [f"second{k}" for k in range(16)]


def limit_bits(value, name):
    return [f"{name}{15 - k}_d" for k in range(16)], ["vdd" if bit == "1" else "0" for bit in f"{value:016b}"]


def counter_block(limits, root, supply=SUPPLY, chatter=None, digital_clock=False):
    """Bridges, limits and the counter in d_cosim, reading the analog nets clk, rst_n, start and osc
    and driving qt, busy, done, pass, fail, count_pass, ratio_pass and the count bits first15 to
    first0 and second15 to second0. With digital_clock, CLK is a 50 MHz digital source in place of
    the net clk. With chatter, pulses are added to OSC for 4.6 us from that time."""
    limit_digital, limit_nodes = [], []
    for value, name in zip(limits, ("lo", "hi", "rlo", "rhi")):
        digital, nodes = limit_bits(value, name)
        limit_digital += digital
        limit_nodes += nodes
    limit_digital = " ".join(limit_digital)
    count_nodes = [f"first{15 - k}" for k in range(16)] + [f"second{15 - k}" for k in range(16)]
    lines = [f".model bridge adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=10p fall_delay=10p"]
    if digital_clock:
        lines += [
            "vclock_control clock_control 0 0",
            "aclock clock_control clk_d clock",
            ".model clock d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=90",
            "aports [rst_n start osc] [rst_d start_d osc_pin_d] bridge",
        ]
    else:
        lines.append("aports [clk rst_n start osc] [clk_d rst_d start_d osc_pin_d] bridge")
    lines.append(f"alimits [{' '.join(limit_nodes)}] [{limit_digital}] bridge")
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
        f"acounter [clk_d rst_d start_d osc_d {limit_digital}] "
        f"[{' '.join(f'{name}_d' for name in STATUS + count_nodes)}] counter",
        f'.model counter d_cosim simulation="ivlng" sim_args=["{os.path.join(root, COSIM_VVP)}"]',
        "",
        "* The count bits reach the analog side only with done high, because bits that toggle every",
        "* cycle force time points on the analog solution and slow the run tenfold.",
    ]
    lines += [f"ashown_{name} [{name}_d done_d] {name}_shown shown" for name in count_nodes]
    lines += [
        ".model shown d_and rise_delay=10p fall_delay=10p",
        f"aoutputs [{' '.join([f'{name}_d' for name in STATUS] + [f'{name}_shown' for name in count_nodes])}] "
        f"[{' '.join(STATUS + count_nodes)}] driver",
        f".model driver dac_bridge out_low=0 out_high={supply} t_rise=0.2n t_fall=0.2n",
    ]
    return lines


def final_lines():
    """Control lines that write the counter's outputs at the end of the run to final.txt."""
    lines = ["let last = length(time) - 1"]
    for name in OUTPUTS:
        lines += [f"let final_{name} = v({name})[last]", f'echo "{name} = $&final_{name}" >> final.txt']
    return lines


# RECORDS
def read_final(path, supply=SUPPLY):
    """The counter's outputs at the end of the run, as levels and the two counts."""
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
    missing = [name for name in OUTPUTS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    for name in OUTPUTS:
        if 0.1 * supply < values[name] < 0.9 * supply:
            raise MeasurementError(f"{path}: {name} at {values[name]} V is neither low nor high")
    levels = {name: values[name] > supply / 2 for name in OUTPUTS}
    counts = tuple(sum(1 << k for k in range(16) if levels[f"{name}{k}"]) for name in ("first", "second"))
    return levels, counts


def read_wave(path, vectors):
    """Time and each vector of a wrdata file, with repeated time points dropped, as one tuple."""
    time, columns = oscillation.read_wave(path, vectors)
    return (time,) + tuple(columns)


def arming_candidates(edges, holdoff_end):
    """Indices of the OSC edges that may arm the counter: the first after the holdoff, give or take the synchronisers."""
    slack = ARMING_SLACK_CYCLES * CLOCK_PERIOD
    early = np.nonzero(edges > holdoff_end - slack)[0]
    late = np.nonzero(edges > holdoff_end + slack)[0]
    return {int(index[0]) for index in (early, late) if len(index)}
