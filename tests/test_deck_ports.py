import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuits(paths):
    ports = {}
    for path in paths:
        with open(path) as handle:
            for line in logical_lines(handle.read()):
                words = line.split()
                if words[0].lower() == ".subckt":
                    ports[words[1]] = len([word for word in words[2:] if "=" not in word])
    return ports


def instances(text, names):
    """(name, subcircuit, port count) of every X line that calls one of names."""
    found = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if words[0][:1].lower() == "x" and words[-1] in names:
            found.append((words[0], words[-1], len(words) - 2))
    return found


def our_subcircuits():
    netlists = glob.glob(os.path.join(ROOT, "build", "xschem", "*.spice"))
    if not netlists:
        pytest.fail("no leaf netlists in build/xschem: run make netlists first")
    return subcircuits(netlists + glob.glob(os.path.join(ROOT, "spice", "*.spice")))


def test_every_deck_instance_has_its_ports():
    ports = our_subcircuits()
    assert {"jb_network", "jb_testsw", "jb_biquad", "jb_ota"} <= set(ports)
    checked = 0
    for path in glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "spice", "*.spice")):
        with open(path) as handle:
            for name, cell, count in instances(handle.read(), ports):
                assert count == ports[cell], f"{os.path.basename(path)}: {name} gives {cell} {count} ports, " \
                                             f"it has {ports[cell]}"
                checked += 1
    assert checked > 20


def test_a_short_instance_is_found(tmp_path):
    library = tmp_path / "cell.spice"
    library.write_text(".subckt cell a b\n+ c w=1\n.ends\n")
    ports = subcircuits([str(library)])
    assert ports == {"cell": 3}
    text = "* deck\nx1 a b\n+ c cell\nx2 a b cell\n"
    assert instances(text, ports) == [("x1", "cell", 3), ("x2", "cell", 2)]
