import os
import subprocess
import sys

import numpy as np

import logic
import postrun
from oscillation import HYSTERESIS_V, rising_edges, threshold_edges
from postrun import MeasurementError

CLOCK_PERIOD = logic.CLOCK_PERIOD
TEST_ON = 1e-6
START = 2e-6

# OSC follows the output's rising crossing by the sampling wait, at most one cycle, and the
# retiming on the falling edge, so an OSC edge is paired with the output edge at most this far before.
PAIRING_CYCLES = 3


def deck(limits, root, header, netlist, supply):
    low, high = limits
    stop = START + (logic.HOLDOFF_CYCLES + logic.TIMEOUT_CYCLES + 1.25 * high) * CLOCK_PERIOD
    start_end = START + 200e-9
    lines = [
        "* jasper-biquad in test mode, read by obt_counter in d_cosim from start to done",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'spice/jb_network.spice')}",
        f".include {os.path.join(root, 'spice/jb_biquad.spice')}",
        "",
        "* The trapezoidal rule rings on the comparator's latch nodes, as in the oscillation bench.",
        ".options method=gear",
        "",
        "* SUPPLY",
        "vdd vdd 0 {vdd}",
        "",
        "* CONTROLS, REAL EDGES BEHIND 100 OHM",
        "vpd pd_drive 0 0",
        "rpd pd_drive pd 100",
        f"vtest test_drive 0 pwl(0 0 {TEST_ON} 0 {TEST_ON + 0.2e-9} {{vdd}})",
        "rtest test_drive test 100",
        "vclk clk_drive 0 pulse(0 {vdd} 5n 0.15n 0.15n 9.85n 20n)",
        "rclk clk_drive clk 100",
        "cclk clk 0 5f",
        "vrst rst_drive 0 pwl(0 0 0.3u 0 0.3002u {vdd})",
        "rrst rst_drive rst_n 100",
        "crst rst_n 0 5f",
        f"vstart start_drive 0 pwl(0 0 {START} 0 {START + 0.2e-9} {{vdd}} {start_end} {{vdd}} {start_end + 0.2e-9} 0)",
        "rstart start_drive start 100",
        "cstart start 0 5f",
        "",
        "* INPUT AT VDD/2 WITH 10 MV DIFFERENTIAL HELD, THE STATE THAT TEST STARTS FROM",
        "vinp inp_drive 0 {vdd/2+5m}",
        "vinn inn_drive 0 {vdd/2-5m}",
        "rinp inp_drive inp 200",
        "rinn inn_drive inn 200",
        "",
        "* MACRO AND LOADS",
        "x1 vdd 0 inp inn outp outn pd test 0 clk osc jb_biquad",
        "cload_p outp 0 2p",
        "cload_n outn 0 2p",
        "cosc osc 0 5f",
        "",
        "* COUNTER",
    ]
    lines += logic.counter_block(limits, root, supply=supply)
    lines += [
        "",
        "* The run stops 10 ns after done, once every output has settled.",
        "rdone_late done done_late 1k",
        "cdone_late done_late 0 10p",
        "",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(osc) v(done) v(done_late) " + " ".join(f"v({name})" for name in logic.OUTPUTS),
        f"stop when v(done_late) > {supply / 2}",
        f"tran 1n {stop:.4e} 0 5n",
    ]
    lines += logic.final_lines()
    lines += [
        "let differential = v(outp) - v(outn)",
        "wrdata counter_wave.txt differential v(osc) v(done)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return logic.read_wave(path, vectors=3)


def paired_output_edge(output, osc_edge):
    """Index of the output's rising edge that an OSC edge follows."""
    before = np.nonzero(output <= osc_edge)[0]
    if len(before) == 0 or osc_edge - output[before[-1]] > PAIRING_CYCLES * CLOCK_PERIOD:
        raise MeasurementError(f"no output edge within {PAIRING_CYCLES} cycles before the OSC edge at {osc_edge * 1e6:.3f} us")
    return int(before[-1])


def agreement(time, differential, osc, done, levels, count, supply, start=START):
    """The counter's count against CLK cycles over the same 64 periods at the output, and its verdict."""
    done_edges = threshold_edges(time, done, supply / 2)
    if not levels["done"] or len(done_edges) != 1:
        raise MeasurementError(f"done rose {len(done_edges)} times and ends {'high' if levels['done'] else 'low'}")

    # 64 OUTPUT PERIODS FROM THE ARMING EDGE
    clocked = threshold_edges(time, osc, supply / 2)
    output = rising_edges(time, differential, 0.0, HYSTERESIS_V)
    holdoff_end = start + logic.HOLDOFF_CYCLES * CLOCK_PERIOD
    candidates = sorted(logic.arming_candidates(clocked, holdoff_end))
    if not candidates:
        raise MeasurementError("no OSC edge after the holdoff")
    windows = []
    for arming in candidates:
        first = paired_output_edge(output, clocked[arming])
        if first + logic.PERIODS >= len(output):
            raise MeasurementError(f"only {len(output) - first - 1} output periods after the arming edge")
        windows.append((output[first + logic.PERIODS] - output[first]) / CLOCK_PERIOD)
    cycles = min(windows, key=lambda value: abs(value - count))

    verdict = levels["pass"] and not levels["fail"] and not levels["busy"]
    return [
        f"count = {count}",
        f"output_cycles = {cycles:.2f}",
        f"count_error = {abs(count - cycles):.2f}",
        f"pass = {1 if verdict else 0}",
        f"done_us = {done_edges[0] * 1e6:.3f}",
    ]


def measure(folder, root="."):
    root = os.path.abspath(root)
    for name in (logic.COSIM_VVP,):
        if not os.path.isfile(os.path.join(root, name)):
            raise MeasurementError(f"missing {name}; run make logic")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    supply = float(os.environ["SIGNOFF_VDD"])
    limits = logic.read_limits(logic.limits_file(root))

    for name in ("final.txt", "counter_wave.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "counter.sp"), "w") as handle:
        handle.write(deck(limits, root, header, netlist, supply))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
                     f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    with open(os.path.join(folder, "counter.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "counter.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed, see {folder}/counter.log")

    time, differential, osc, done = read_wave(os.path.join(folder, "counter_wave.txt"))
    levels, count = logic.read_final(os.path.join(folder, "final.txt"), supply)
    return agreement(time, differential, osc, done, levels, count, supply)


def main(argv):
    return postrun.main(measure, argv, "counter")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
