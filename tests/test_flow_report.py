import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import report  # noqa: E402


def write(folder, setup=(9.9, 9.4, 14.8), hold=(0.59, 0.47, 0.11), drc=0, antenna=0, finish_setup=None,
          finish_hold=None):
    """The flow's two metrics files and the corner session's log, corners in the order slow, slow_cold, fast."""
    finish = {
        "finish__timing__setup__ws": min(setup) if finish_setup is None else finish_setup,
        "finish__timing__hold__ws": min(hold) if finish_hold is None else finish_hold,
        "finish__design__die__area": 8325.65,
        "finish__design__instance__area": 3635.99,
    }
    route = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}
    (folder / "6_report.json").write_text(json.dumps(finish))
    (folder / "5_2_route.json").write_text(json.dumps(route))
    lines = ["OpenROAD banner"]
    for corner, setup_slack, hold_slack in zip(report.CORNERS, setup, hold):
        lines += [f"setup {corner} {setup_slack}", f"hold {corner} {hold_slack}"]
    (folder / "corners.log").write_text("\n".join(lines) + "\n")
    return str(folder), str(folder / "corners.log")


def figures(folder, corners):
    return {key: float(value) for key, value in (line.split(" = ") for line in report.measure(folder, corners))}


def test_known_answer(tmp_path):
    values = figures(*write(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(9.4)
    assert values["hold_slack_ns"] == pytest.approx(0.11)
    assert values["setup_slack_slow_ns"] == pytest.approx(9.9)
    assert values["setup_slack_slow_cold_ns"] == pytest.approx(9.4)
    assert values["setup_slack_fast_ns"] == pytest.approx(14.8)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.59)
    assert values["hold_slack_slow_cold_ns"] == pytest.approx(0.47)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.11)
    assert values["route_violations"] == 0
    assert values["area_um2"] == pytest.approx(8325.6, abs=0.1)


@pytest.mark.parametrize("worst", range(3))
def test_worst_corner_in_any_place(tmp_path, worst):
    setup = [12.0, 13.0, 14.0]
    hold = [0.5, 0.6, 0.7]
    setup[worst], hold[worst] = 9.9, 0.11
    values = figures(*write(tmp_path, setup=setup, hold=hold))
    assert values["setup_slack_ns"] == pytest.approx(9.9)
    assert values["hold_slack_ns"] == pytest.approx(0.11)
    assert values[f"setup_slack_{report.CORNERS[worst]}_ns"] == pytest.approx(9.9)


def test_corners_are_the_flows():
    # The report's corners must be the ones that flow/config.mk gives the stock flow
    path = os.path.join(os.path.dirname(__file__), "..", "flow", "config.mk")
    line = next(line for line in open(path) if line.startswith("export CORNERS"))
    assert tuple(line.split("=", 1)[1].split()) == report.CORNERS
    text = open(path).read()
    for corner in report.CORNERS:
        assert f"export {corner.upper()}_LIB_FILES = " in text
    assert "sky130_fd_sc_hd__ss_n40C_1v60.lib" in text and "sky130_fd_sc_hd__ss_100C_1v60.lib" in text


def test_negative_slack_is_kept(tmp_path):
    values = figures(*write(tmp_path, setup=(2.0, -0.3, 2.5), hold=(0.2, 0.3, -0.05)))
    assert values["setup_slack_ns"] == pytest.approx(-0.3)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)


def test_route_violations_add(tmp_path):
    values = figures(*write(tmp_path, drc=3, antenna=2))
    assert values["route_violations"] == 5


def test_disagreement_with_the_flow_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.measure(*write(tmp_path, finish_hold=0.30))


@pytest.mark.parametrize("line", ["hold fast 0.11", "setup slow_cold 9.4", "hold slow 0.59"])
def test_missing_corner_fails(tmp_path, line):
    folder, corners = write(tmp_path)
    text = open(corners).read().replace(line + "\n", "")
    open(corners, "w").write(text)
    with pytest.raises(report.ReportError):
        report.measure(folder, corners)


@pytest.mark.parametrize("line", ["setup slow nan-ish", "setup fast nan", "hold slow 0.2", "hold slow_cold 0.3"])
def test_garbled_or_repeated_slack_fails(tmp_path, line):
    folder, corners = write(tmp_path)
    open(corners, "a").write(line + "\n")
    with pytest.raises(report.ReportError):
        report.measure(folder, corners)


def test_missing_metric_fails(tmp_path):
    folder, corners = write(tmp_path)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(report.ReportError):
        report.measure(folder, corners)


def test_garbled_and_missing_reports_fail(tmp_path):
    folder, corners = write(tmp_path)
    (tmp_path / "6_report.json").write_text("{not json")
    with pytest.raises(report.ReportError):
        report.measure(folder, corners)
    os.remove(tmp_path / "6_report.json")
    with pytest.raises(report.ReportError):
        report.measure(folder, corners)
    with pytest.raises(report.ReportError):
        report.measure(folder, str(tmp_path / "none.log"))
