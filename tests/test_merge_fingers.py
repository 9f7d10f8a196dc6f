import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NETLIST = open(os.path.join(os.path.dirname(__file__), "cases", "merge_fingers.spice")).read()


def devices(text):
    found = {}
    for line in text.splitlines():
        if merge_fingers.is_mos(line):
            name, drain, gate, source, body, model, values = merge_fingers.parse_mos(line)
            found[name] = (drain, gate, source, body, model, values)
    return found


# KNOWN ANSWERS

def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    drain, gate, source, body, model, values = merged["X0"]
    # X0, X1 (source and drain swapped) and X2 (continued line) share every net
    assert {drain, source} == {"Y", "VSS"} and gate == "A"
    assert values["nf"] == 3
    assert values["w"] == pytest.approx(12)
    assert values["ad"] == pytest.approx(1.74)
    assert values["as"] == pytest.approx(1.45)
    assert values["ps"] == pytest.approx(11.16)
    assert "X1" not in merged and "X2" not in merged


def test_other_gate_length_or_finger_width_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert merged["X3"][5]["nf"] == 1
    assert merged["X4"][5]["l"] == pytest.approx(1)
    # 2 um and 3 um fingers would fall in different model bins
    assert merged["X5"][5]["w"] == pytest.approx(2)
    assert merged["X6"][5]["w"] == pytest.approx(3)


def test_passives_and_wiring_pass_through():
    text = merge_fingers.merge(NETLIST)
    assert "X7 A Y sky130_fd_pr__cap_mim_m3_1 l=16 w=16" in text
    assert "Cw0 Y VSS 1.5e-15" in text
    assert text.splitlines()[0] == ".subckt cell VDD VSS A B Y"


def test_merging_twice_changes_nothing():
    once = merge_fingers.merge(NETLIST)
    assert merge_fingers.merge(once) == once


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_garbled_transistor_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt cell A Y\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=abc\n.ends\n")
    assert merge_fingers.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1


def test_transistor_without_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt cell A Y\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.5\n.ends\n")


def test_text_without_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5\n")
