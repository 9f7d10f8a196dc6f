import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import mim_overlap  # noqa: E402
from merge_fingers import NetlistError, logical_lines  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = open(os.path.join(CASES, "mim_overlap.spice")).read()
TECH = os.path.join(CASES, "mim_overlap.tech")
COEFFICIENT = 84.03  # aF/um2, metal4 over metal3 in the kit's nominal extract style


def capacitors(text):
    return {fields[0]: mim_overlap.capacitance(fields[3]) for fields in map(str.split, text.splitlines())
            if fields and fields[0].startswith("Cw")}


# KNOWN ANSWERS

def test_plate_overlap_leaves_the_fringe():
    text, _ = mim_overlap.remove_overlap(NETLIST, COEFFICIENT)
    found = capacitors(text)
    assert found["Cw0"] == pytest.approx(87.379e-15 - 32 * 32 * 84.03e-18, rel=1e-5)
    assert found["Cw0"] == pytest.approx(1.332e-15, abs=1e-18)
    assert found["Cw1"] == pytest.approx(22.778e-15 - 16 * 16 * 84.03e-18, rel=1e-5)
    assert found["Cw2"] == pytest.approx(95.6137e-15 - 30 * 30 * 84.03e-18, rel=1e-5)


def test_nothing_else_changes():
    text, found = mim_overlap.remove_overlap(NETLIST, COEFFICIENT)
    assert sorted(name for name, _, _ in found.values()) == ["Cw0", "Cw1", "Cw2"]
    kept = [line for line in logical_lines(NETLIST) if not line.startswith(("Cw0 ", "Cw1 ", "Cw2 "))]
    assert [line for line in text.splitlines() if not line.startswith(("Cw0 ", "Cw1 ", "Cw2 "))] == kept


def test_removed_total_is_the_plate_area_times_the_coefficient():
    text, _ = mim_overlap.remove_overlap(NETLIST, COEFFICIENT)
    removed = sum(capacitors(NETLIST).values()) - sum(capacitors(text).values())
    assert removed == pytest.approx((32 * 32 + 16 * 16 + 30 * 30) * 84.03e-18, rel=1e-5)


def test_coefficient_from_the_nominal_rule():
    assert mim_overlap.read_coefficient(TECH) == pytest.approx(COEFFICIENT)


def test_kit_rule_is_the_one_used():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech")
    assert mim_overlap.read_coefficient(path) == pytest.approx(COEFFICIENT)


@pytest.mark.parametrize("text, value", [("8.7379e-14", 87.379e-15), ("22.778f", 22.778e-15), ("0.11964p", 119.64e-15)])
def test_capacitance_units(text, value):
    assert mim_overlap.capacitance(text) == pytest.approx(value)


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("old, new", [
    ("Cw1 OUTP SENSE 22.778f\n", ""),
    ("Cw0 OUTN zn 8.7379e-14", "Cw0 OUTN zn 8.0e-14"),
    ("Cw4 zn VSS", "Cw4 zn OUTN"),
    ("Cw2 SENSE VSS 9.56137e-14", "Cw2 SENSE VSS many"),
    ("l=32 w=32", "l=32"),
    ("l=16 w=16", "l=16 w=16 m=2"),
])
def test_broken_netlist_fails(old, new):
    assert old in NETLIST
    with pytest.raises(NetlistError):
        mim_overlap.remove_overlap(NETLIST.replace(old, new), COEFFICIENT)


def test_netlist_without_mim_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if "cap_mim" not in line and not line.startswith("+"))
    with pytest.raises(NetlistError):
        mim_overlap.remove_overlap(text, COEFFICIENT)


def test_tech_without_rule_fails(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text(open(TECH).read().replace("allm3 metal3 84.03", "allm2 metal2 84.03").replace("metal3 57.6", "metal2 57.6"))
    with pytest.raises(NetlistError):
        mim_overlap.read_coefficient(str(path))
    with pytest.raises(NetlistError):
        mim_overlap.read_coefficient(str(tmp_path / "none.tech"))


def test_missing_netlist_fails(tmp_path):
    assert mim_overlap.main(["mim_overlap", TECH, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
