import os
import subprocess
import sys

import numpy as np

import cosim
from oscillation import HYSTERESIS_V, rising_edges, threshold_edges
from postrun import MeasurementError

CLOCK_PERIOD = cosim.CLOCK_PERIOD
TEST_ON = 1e-6
START = 2e-6

# OSC follows the output's rising crossing by the sampling wait, at most one cycle, and the
# retiming on the falling edge, so an OSC edge is paired with the output edge at most this far before.
PAIRING_CYCLES = 3


def deck(limits, root, header, netlist, supply):
    longest = 1.25 * limits.count_hi * (1 + limits.ratio_hi / cosim.RATIO_UNIT)
    stop = START + (2 * (cosim.HOLDOFF_CYCLES + cosim.TIMEOUT_CYCLES) + longest) * CLOCK_PERIOD
    start_end = START + 200e-9
    lines = [
        "* jasper-biquad in test mode, read by obt_counter in d_cosim from start to done through both settings",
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
        "x1 vdd 0 inp inn outp outn pd test qt_pin clk osc jb_biquad",
        "rqt qt qt_pin 100",
        "cload_p outp 0 2p",
        "cload_n outn 0 2p",
        "cosc osc 0 5f",
        "",
        "* COUNTER",
    ]
    lines += cosim.counter_block(limits, root, supply=supply)
    lines += [
        "",
        "* The run stops 10 ns after done, once every output has settled.",
        "rdone_late done done_late 1k",
        "cdone_late done_late 0 10p",
        "",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(osc) v(done) v(done_late) " + " ".join(f"v({name})" for name in cosim.OUTPUTS),
        f"stop when v(done_late) > {supply / 2}",
        f"tran 1n {stop:.4e} 0 5n",
    ]
    lines += cosim.final_lines()
    lines += [
        "let differential = v(outp) - v(outn)",
        "wrdata counter_wave.txt differential v(osc) v(done) v(qt)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return cosim.read_wave(path, vectors=4)


def paired_output_edge(output, osc_edge):
    """Index of the output's rising edge that an OSC edge follows."""
    before = np.nonzero(output <= osc_edge)[0]
    if len(before) == 0 or osc_edge - output[before[-1]] > PAIRING_CYCLES * CLOCK_PERIOD:
        raise MeasurementError(f"no output edge within {PAIRING_CYCLES} cycles before the OSC edge at {osc_edge * 1e6:.3f} us")
    return int(before[-1])


def output_cycles(clocked, output, holdoff_end, count):
    """CLK cycles over 64 output periods from the output edge that the arming OSC edge follows."""
    candidates = sorted(cosim.arming_candidates(clocked, holdoff_end))
    if not candidates:
        raise MeasurementError(f"no OSC edge after the holdoff that ends at {holdoff_end * 1e6:.3f} us")
    windows = []
    for arming in candidates:
        first = paired_output_edge(output, clocked[arming])
        if first + cosim.PERIODS >= len(output):
            raise MeasurementError(f"only {len(output) - first - 1} output periods after the arming edge")
        windows.append((output[first + cosim.PERIODS] - output[first]) / CLOCK_PERIOD)
    return min(windows, key=lambda value: abs(value - count))


def agreement(time, differential, osc, done, qt, levels, counts, supply, start=START):
    """Each setting's count against CLK cycles over the same 64 periods at the output, and the verdicts."""
    done_edges = threshold_edges(time, done, supply / 2)
    if not levels["done"] or len(done_edges) != 1:
        raise MeasurementError(f"done rose {len(done_edges)} times and ends {'high' if levels['done'] else 'low'}")
    rises = threshold_edges(time, qt, supply / 2)
    rises = rises[(rises > start) & (rises < done_edges[0])]
    if len(rises) != 1:
        raise MeasurementError(f"qt rose {len(rises)} times before done")

    # 64 OUTPUT PERIODS FROM EACH ARMING EDGE
    clocked = threshold_edges(time, osc, supply / 2)
    output = rising_edges(time, differential, 0.0, HYSTERESIS_V)
    holdoff = cosim.HOLDOFF_CYCLES * CLOCK_PERIOD
    if counts[0] == 0:
        raise MeasurementError("setting 1 counted nothing")
    cycles1 = output_cycles(clocked[clocked < rises[0]], output, start + holdoff, counts[0])
    cycles2 = output_cycles(clocked, output, rises[0] + holdoff, counts[1])

    verdict = levels["pass"] and not levels["fail"] and not levels["busy"]
    return [
        f"count = {counts[0]}",
        f"output_cycles = {cycles1:.2f}",
        f"count_error = {abs(counts[0] - cycles1):.2f}",
        f"count2 = {counts[1]}",
        f"output_cycles2 = {cycles2:.2f}",
        f"count2_error = {abs(counts[1] - cycles2):.2f}",
        f"ratio = {counts[1] / counts[0]:.4f}",
        f"count_pass = {int(levels['count_pass'])}",
        f"ratio_pass = {int(levels['ratio_pass'])}",
        f"pass = {1 if verdict else 0}",
        f"qt_us = {rises[0] * 1e6:.3f}",
        f"done_us = {done_edges[0] * 1e6:.3f}",
    ]


def measure(folder, root=".", limits_path=cosim.LIMITS):
    root = os.path.abspath(root)
    for name in (cosim.COSIM_VVP,):
        if not os.path.isfile(os.path.join(root, name)):
            raise MeasurementError(f"missing {name}; run make logic")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    supply = float(os.environ["SIGNOFF_VDD"])
    limits = cosim.read_limits(cosim.limits_file(root, limits_path))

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

    time, differential, osc, done, qt = read_wave(os.path.join(folder, "counter_wave.txt"))
    levels, counts = cosim.read_final(os.path.join(folder, "final.txt"), supply)
    return agreement(time, differential, osc, done, qt, levels, counts, supply)


def main(argv):
    return cosim.main_with_limits(measure, argv, "counter")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
