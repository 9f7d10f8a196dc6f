import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import compare  # noqa: E402
import screen  # noqa: E402
from blocks import network_strings  # noqa: E402
from simulate import MeasurementError, finish, read_response, read_waveform, simulate, start  # noqa: E402

NETWORK = os.path.join(ROOT, "spice", "jb_network.spice")
INSTANCE = "x1.xnetwork"
# Faults of the model's campaign rerun on the transistors: (prefixes of the units, scale, units taken)
FAULTS = {
    "nominal": ((), 1.0, None),
    "rq_open": (("xrqp_",), 1e8, 1),  # one unit of the P string, 2 kOhm to 200 GOhm
    "r3_80": (("xr3p_", "xr3n_"), 0.8, None),
    "c1_120": (("xc1p_", "xc1n_"), 1.2, None),
}


def alterations(network, prefixes, scale, taken):
    """ngspice alter lines that scale the network's own units, body and head of each resistor."""
    lines = []
    for prefix in prefixes:
        units, _ = network_strings(network, prefix)
        for line in units[:taken]:
            unit = line.split()[0].lower()
            fields = ("c1[capacitance]",) if unit.startswith("xc") else ("rbody[resistance]", "rhead[resistance]")
            for field in fields:
                kind = field[0]
                vector = f"@{kind}.{INSTANCE}.{unit}.{field}"
                lines += [f"let value = {vector} * {scale:g}", f"alter {vector} = value"]
    return lines


def with_alterations(deck, lines):
    anchor = "set num_threads=1\n"
    if deck.count(anchor) != 1:
        raise MeasurementError("deck without exactly one control section")
    return deck.replace(anchor, anchor + "".join(line + "\n" for line in lines))


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not environment.get(name)]
    if missing:
        print(f"transistor_faults: signoff's environment lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    # The same settings as signoff's own runs, as in the model bench.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    with open(NETWORK) as handle:
        network = handle.read()

    lines = []
    try:
        pairs = list(FAULTS.items())
        # Two transient runs at a time, each fault's ac run after its own transient
        for first in range(0, len(pairs), 2):
            running = []
            for name, (prefixes, scale, taken) in pairs[first:first + 2]:
                alters = alterations(network, prefixes, scale, taken)
                running.append((name, alters, start(folder, f"{name}_tran",
                                                    with_alterations(compare.transistor_deck(environment, vdd),
                                                                     alters).replace("transistors.txt",
                                                                                     f"{name}_tran.txt"))))
            for name, alters, process in running:
                finish(folder, f"{name}_tran", *process)
                deck = compare.transistor_response_deck(environment, vdd).replace("transistors_ac.txt", f"{name}_ac.txt")
                simulate(folder, f"{name}_ac", with_alterations(deck, alters))
                hertz_1, vppd_1, hertz_2, vppd_2 = compare.both_settings(*read_waveform(folder, f"{name}_tran.txt"))
                freq, gain = read_response(folder, f"{name}_ac.txt")
                _, quality = screen.quality_factor(freq, gain)
                lines += [f"{name}_fosc_mhz = {hertz_1 / 1e6:.5f}", f"{name}_fosc2_mhz = {hertz_2 / 1e6:.5f}",
                          f"{name}_vppd = {vppd_1:.4f}", f"{name}_vppd2 = {vppd_2:.4f}",
                          f"{name}_ratio = {hertz_1 / hertz_2:.5f}",
                          f"{name}_f3db_mhz = {compare.corner_frequency(freq, gain) / 1e6:.5f}",
                          f"{name}_q = {quality:.4f}"]
    except (MeasurementError, screen.ScreenError) as error:
        print(f"transistor_faults: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
