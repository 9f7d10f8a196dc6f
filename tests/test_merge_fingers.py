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
    assert (drain, gate, source) == ("Y", "A", "VSS")
    assert values["nf"] == 3
    assert values["w"] == pytest.approx(12)
    assert "X1" not in merged and "X2" not in merged


def test_swapped_finger_keeps_its_junctions_on_their_nets():
    # X1 has its drain on VSS, so its smaller source junction (as=0.29, ps=2.58) lies on Y
    values = devices(merge_fingers.merge(NETLIST))["X0"][5]
    assert values["ad"] == pytest.approx(0.58 + 0.29 + 0.58)
    assert values["pd"] == pytest.approx(4.29 + 2.58 + 4.29)
    assert values["as"] == pytest.approx(3 * 0.58)
    assert values["ps"] == pytest.approx(3 * 4.29)


@pytest.mark.parametrize("first, second", [("X0", "X1"), ("X1", "X0")])
def test_junctions_follow_the_nets_in_either_order(first, second):
    # Whichever finger comes first names the group's drain, and the junction on each net is the same
    lines = {line.split()[0]: line for line in NETLIST.splitlines() if line.startswith(("X0 ", "X1 "))}
    text = f".subckt cell VDD VSS A B Y\n{lines[first]}\n{lines[second]}\n.ends\n"
    drain, _, source, _, _, values = devices(merge_fingers.merge(text))[first]
    on_net = {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])}
    assert on_net["Y"] == pytest.approx((0.87, 6.87))
    assert on_net["VSS"] == pytest.approx((1.16, 8.58))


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


def test_junctions_by_net_known_answer():
    totals = merge_fingers.junctions(merge_fingers.logical_lines(NETLIST))
    assert totals["A"] == [0.0, 0.0]
    assert totals["VDD"] == pytest.approx([1.16, 8.58])
    assert totals["Y"] == pytest.approx([0.58 * 3 + 0.29 + 0.58 * 3, 4.29 * 3 + 2.58 + 4.29 * 3])


def test_junctions_moved_between_nets_fail():
    before = merge_fingers.logical_lines(NETLIST)
    after = [line.replace("as=0.29 ps=2.58", "as=0.58 ps=4.29") if line.startswith("X1 ") else line
             for line in before]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.check_junctions(before, after)
    merge_fingers.check_junctions(before, list(reversed(before)))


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
