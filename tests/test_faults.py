import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "study"))

import campaign  # noqa: E402
import fault_list  # noqa: E402
import fault_report  # noqa: E402
import screen  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LIMITS = {"count_lo": 2593, "count_hi": 4067, "ratio_lo": 5816, "ratio_hi": 6062}
SWEEP = np.logspace(3, 8, 1001)


def hertz(count):
    return screen.PERIODS * screen.CLOCK_HZ / count


def lowpass(freq, f0, q, gain=1.0):
    x = 1j * np.asarray(freq) / f0
    return gain / (1 + x / q + x * x)


# Q EXTRACTION
@pytest.mark.parametrize("quality", [0.5, 0.707, 1.5])
def test_quality_factor_recovered(quality):
    pole, found = screen.quality_factor(SWEEP, lowpass(SWEEP, 1.1e6, quality))
    assert pole == pytest.approx(1.1e6, rel=1e-3)
    assert found == pytest.approx(quality, rel=1e-3)


def test_quality_factor_of_an_inverting_filter_with_gain():
    pole, found = screen.quality_factor(SWEEP, lowpass(SWEEP, 0.9e6, 0.8, gain=-2.5))
    assert pole == pytest.approx(0.9e6, rel=1e-3)
    assert found == pytest.approx(0.8, rel=1e-3)


def test_one_pole_has_no_quality_factor():
    with pytest.raises(screen.ScreenError):
        screen.quality_factor(SWEEP, 1 / (1 + 1j * SWEEP / 1e6))


def test_garbled_response_fails():
    gain = lowpass(SWEEP, 1e6, 0.7)
    gain[300] = np.nan
    with pytest.raises(screen.ScreenError):
        screen.quality_factor(SWEEP, gain)
    with pytest.raises(screen.ScreenError):
        screen.quality_factor(SWEEP[::-1], lowpass(SWEEP[::-1], 1e6, 0.7))
    with pytest.raises(screen.ScreenError):
        screen.quality_factor(SWEEP[:-1], lowpass(SWEEP, 1e6, 0.7))


# CLASSIFICATION
def test_count_of_a_frequency():
    # 64 periods of 1 MHz hold 3200 cycles of 50 MHz
    assert screen.count(1e6) == 3200
    assert screen.count(0.5e6) == 6400
    with pytest.raises(screen.ScreenError):
        screen.count(0.0)


def test_count_limits_are_inclusive():
    second = 1.45
    for first, expected in ((2593, screen.MISSED), (2592, screen.CAUGHT_1),
                            (4067, screen.MISSED), (4068, screen.CAUGHT_1)):
        assert screen.judge_test(hertz(first), hertz(round(first * second)), LIMITS) == expected


def test_ratio_limits_are_inclusive():
    # 3200 * 5816 / 4096 = 4543.75 and 3200 * 6062 / 4096 = 4735.9
    first = 3200
    assert screen.judge_test(hertz(first), hertz(4544), LIMITS) == screen.MISSED
    assert screen.judge_test(hertz(first), hertz(4543), LIMITS) == screen.CAUGHT_2
    assert screen.judge_test(hertz(first), hertz(4735), LIMITS) == screen.MISSED
    assert screen.judge_test(hertz(first), hertz(4736), LIMITS) == screen.CAUGHT_2


def test_setting_1_decides_first():
    assert screen.judge_test(hertz(2000), None, LIMITS) == screen.CAUGHT_1
    assert screen.judge_test(None, hertz(4700), LIMITS) == screen.CAUGHT_1
    assert screen.judge_test(hertz(3200), None, LIMITS) == screen.CAUGHT_2
    # a swapped ratio (count2 below count1) fails
    assert screen.judge_test(hertz(3200), hertz(2207), LIMITS) == screen.CAUGHT_2


def test_runaway_is_outside_the_model():
    good_1, good_2 = hertz(3200), hertz(4640)
    assert screen.judge_test(good_1, good_2, LIMITS, runaway=1) == screen.OUTSIDE
    assert screen.judge_test(good_1, good_2, LIMITS, runaway=2) == screen.OUTSIDE
    # setting 1 still judges a part whose setting 2 runs away
    assert screen.judge_test(hertz(2000), None, LIMITS, runaway=2) == screen.CAUGHT_1


def test_runaway_stops_the_model_deck():
    deck = "* x\n.control\nsave v(outp) v(outn)\ntran 1n 96e-06 0 5n\n.endc\n"
    stopped = campaign.stopped(deck)
    assert "stop when v(outp) > 2.7\nstop when v(outn) < -0.9\nstop when v(outn) > 2.7\ntran 1n" in stopped
    assert stopped.count("stop when") == 4
    with pytest.raises(campaign.MeasurementError):
        campaign.stopped(deck.replace("\ntran ", "\nac "))


def test_filter_windows():
    assert screen.judge_filter(0.99e6, 0.72, 0.0) == []
    assert screen.judge_filter(0.74e6, 0.72, 0.0) == ["-3 dB"]
    assert screen.judge_filter(1.31e6, 0.80, 0.0) == ["-3 dB", "Q"]
    assert screen.judge_filter(0.99e6, 0.63, 0.0) == ["Q"]
    assert screen.judge_filter(0.99e6, 0.72, -40.0) == ["passband"]
    assert screen.judge_filter(None, None, None) == ["passband"]
    assert screen.judge_filter(None, 0.72, 0.0) == ["-3 dB"]


# LIMITS
def test_ratio_limits_from_the_fallback(tmp_path):
    primary = tmp_path / "limits.txt"
    primary.write_text("# written by study/study.py\ncount_lo = 2593\ncount_hi = 4067\n")
    limits, sources = screen.test_limits(str(primary), os.path.join(CASES, "ratio_limits.txt"))
    assert limits == LIMITS
    assert sources["count_lo"] == str(primary) and sources["ratio_hi"].endswith("ratio_limits.txt")


def test_ratio_limits_of_the_study_come_first(tmp_path):
    primary = tmp_path / "limits.txt"
    primary.write_text("count_lo = 2593\ncount_hi = 4067\nratio_lo = 5800\nratio_hi = 6100\n")
    limits, sources = screen.test_limits(str(primary), os.path.join(CASES, "ratio_limits.txt"))
    assert (limits["ratio_lo"], limits["ratio_hi"]) == (5800, 6100)
    assert set(sources.values()) == {str(primary)}


@pytest.mark.parametrize("text", ["count_lo = 2593\n", "count_lo = 2593\ncount_hi = 40x7\n",
                                  "count_lo = 4067\ncount_hi = 2593\n", "count_lo 2593\ncount_hi = 4067\n",
                                  "count_lo = 2593\ncount_lo = 2594\ncount_hi = 4067\n"])
def test_garbled_limits_fail(tmp_path, text):
    primary = tmp_path / "limits.txt"
    primary.write_text(text)
    with pytest.raises(screen.ScreenError):
        screen.test_limits(str(primary), os.path.join(CASES, "ratio_limits.txt"))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(screen.ScreenError):
        screen.test_limits(str(tmp_path / "none.txt"), os.path.join(CASES, "ratio_limits.txt"))
    primary = tmp_path / "limits.txt"
    primary.write_text("count_lo = 2593\ncount_hi = 4067\n")
    with pytest.raises(screen.ScreenError):
        screen.test_limits(str(primary), str(tmp_path / "none.txt"))


# FAULTS AND THEIR INJECTION
def model_text():
    with open(campaign.SOURCE) as handle:
        return handle.read()


def test_every_fault_applies_to_the_model():
    source = model_text()
    parameters = campaign.model_parameters(source, {name: 1.0 for name in ("r1", "r2", "r3", "rq", "ry", "rx", "rx2",
                                                                           "rl", "c1", "c2", "a0_1", "a0_2",
                                                                           "gbw_1", "gbw_2")})
    entries = fault_list.faults()
    assert len({entry["name"] for entry in entries}) == len(entries) == 80
    for entry in entries:
        text, values = fault_list.inject(source, parameters, entry)
        assert (text != source) == bool(entry["edits"])
        assert (values != parameters) == bool(entry["scale"])


def test_value_fault_moves_its_parameter_alone():
    entry = next(entry for entry in fault_list.faults() if entry["name"] == "rq_120")
    text, values = fault_list.inject(model_text(), {"rq": 14e3, "ry": 28e3}, entry)
    assert values == {"rq": pytest.approx(16.8e3), "ry": 28e3}


def test_open_string_on_one_side():
    entry = next(entry for entry in fault_list.faults() if entry["name"] == "r2_open")
    text, _ = fault_list.inject(model_text(), {}, entry)
    assert "I(outn, vg1p) <+ V(outn, vg1p) / (1e12 + rsw);" in text
    assert "I(outp, vg1n) <+ V(outp, vg1n) / (r2 + rsw);" in text


def test_edit_that_does_not_match_fails():
    entry = fault_list.fault("bad", "R2", "open", edits=[("I(nowhere) <+ 0;", "")])
    with pytest.raises(fault_list.FaultError):
        fault_list.inject(model_text(), {}, entry)
    entry = fault_list.fault("bad", "R2", "+10 %", {"r9": 1.1})
    with pytest.raises(fault_list.FaultError):
        fault_list.inject(model_text(), {"r2": 20e3}, entry)


def test_test_only_elements():
    test_only = {entry["element"] for entry in fault_list.faults() if entry["test_only"]}
    assert test_only == {"RY", "RX", "RX2", "RL", "SY", "SX", "SX2", "limiter 1", "limiter 2"}


# REPORT
def test_results_without_the_nominal_run_fail(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("# written\n" + ",".join(campaign.COLUMNS) + "\nrq_open,RQ,open,False,1e6,0.7,,,,1e6,1e6,0.7,0,\n")
    with pytest.raises(screen.ScreenError, match="nominal"):
        fault_report.read_results(str(path))
    with pytest.raises(screen.ScreenError):
        fault_report.read_results(str(tmp_path / "none.csv"))


# THE MODEL ITSELF
def test_campaign_on_the_model(tmp_path):
    if not os.path.isfile(campaign.OSDI):
        pytest.fail(f"missing {campaign.OSDI}: run make model first")
    rows = campaign.campaign(str(tmp_path), os.path.join(CASES, "model_run.log"), ["rq_120", "sy_open", "s1_open"])
    rows = {row["name"]: row for row in rows}
    nominal, high = rows["nominal"], rows["rq_120"]
    assert screen.judge_test(nominal["hertz_1"], nominal["hertz_2"], LIMITS) == screen.MISSED
    assert screen.judge_filter(nominal["corner_hz"], nominal["quality"], nominal["gain_db"]) == []
    assert 0.70 < nominal["quality"] < 0.75
    # RQ x 1.2 raises Q by 20 % and lowers the ratio by about a quarter.
    assert high["quality"] / nominal["quality"] == pytest.approx(1.2, rel=0.02)
    assert screen.judge_test(high["hertz_1"], high["hertz_2"], LIMITS) == screen.CAUGHT_2
    assert screen.judge_filter(high["corner_hz"], high["quality"], high["gain_db"]) == ["Q"]
    # Without RY setting 2 has no net damping to start from and does not oscillate.
    assert rows["sy_open"]["hertz_2"] is None
    assert rows["s1_open"]["gain_db"] is None and rows["s1_open"]["hertz_1"] == nominal["hertz_1"]


# TRANSISTOR RERUNS
import transistor_faults  # noqa: E402


def test_alterations_of_one_unit_and_of_both_sides():
    with open(os.path.join(CASES, "network.spice")) as handle:
        network = handle.read()
    one = transistor_faults.alterations(network, ("xr1p_",), 1e8, 1)
    assert one == ["let value = @r.x1.xnetwork.xr1p_1.rbody[resistance] * 1e+08",
                   "alter @r.x1.xnetwork.xr1p_1.rbody[resistance] = value",
                   "let value = @r.x1.xnetwork.xr1p_1.rhead[resistance] * 1e+08",
                   "alter @r.x1.xnetwork.xr1p_1.rhead[resistance] = value"]
    both = transistor_faults.alterations(network, ("xr1p_", "xrxp_"), 0.8, None)
    assert len(both) == 12 and both[-1] == "alter @r.x1.xnetwork.xrxp_1.rhead[resistance] = value"
    capacitor = "xc1p_1 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1\n"
    capacitors = transistor_faults.alterations(capacitor, ("xc1p_",), 1.2, None)
    assert capacitors == ["let value = @c.x1.xnetwork.xc1p_1.c1[capacitance] * 1.2",
                          "alter @c.x1.xnetwork.xc1p_1.c1[capacitance] = value"]
    with pytest.raises(campaign.MeasurementError):
        transistor_faults.alterations(network, ("xr9p_",), 0.8, None)


def test_alterations_go_into_the_control_section():
    deck = "* title\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1n 1u\n.endc\n.end\n"
    altered = transistor_faults.with_alterations(deck, ["alter r1 = 2k"])
    assert "set num_threads=1\nalter r1 = 2k\ntran 1n 1u" in altered
    with pytest.raises(campaign.MeasurementError):
        transistor_faults.with_alterations(deck.replace("set num_threads=1\n", ""), ["alter r1 = 2k"])


def test_report_of_a_small_campaign(tmp_path):
    # The nominal part, a fault that setting 1 catches, one that only setting 2 catches, a harmful miss
    # and a harmless test-only miss.
    good_1, good_2 = hertz(3267), hertz(4759)
    rows = [("nominal", "none", "none", False, good_1, good_2, 0.99e6, 0.727, 0.0),
            ("r2_open", "R2", "open, one side", False, hertz(2400), good_2, 1.4e6, 0.9, -6.0),
            ("rq_120", "RQ", "+20 %", False, good_1, hertz(4100), 1.03e6, 0.87, 0.0),
            ("s1_open", "S1", "stuck open", False, good_1, good_2, None, None, None),
            ("rx_110", "RX", "+10 %", True, good_1, good_2, 0.99e6, 0.727, 0.0)]
    text = ["# written by a test", ",".join(campaign.COLUMNS)]
    for name, element, kind, test_only, first, second, corner, quality, gain in rows:
        values = [name, element, f'"{kind}"', str(test_only), f"{first:.6g}", "0.7", f"{second:.6g}", "1.0", "",
                  "" if corner is None else f"{corner:.6g}", "1e6", "" if quality is None else str(quality),
                  "" if gain is None else str(gain), ""]
        text.append(",".join(values))
    results = tmp_path / "results.csv"
    results.write_text("\n".join(text) + "\n")
    limits = tmp_path / "limits.txt"
    limits.write_text("count_lo = 2593\ncount_hi = 4067\n")
    assert fault_report.main([str(results), "--out", str(tmp_path), "--limits", str(limits),
                              "--ratio-limits", os.path.join(CASES, "ratio_limits.txt")]) == 0
    report = (tmp_path / "faults.md").read_text()
    assert report.startswith("<!-- written by study/fault_report.py")
    assert "| filter elements, breaking a window | 3 | 1 | 1 | 1 | 0 |" in report
    assert "setting 1 alone catches 1 of 3 (33 %) and both settings catch 2 of 3 (67 %)" in report
    assert "- s1_open (S1, stuck open): the filter passes no signal." in report
    assert "- rx_110 (RX, +10 %): harmless, both windows held." in report
    assert (tmp_path / "faults.png").stat().st_size > 1000


def test_report_stops_when_the_nominal_part_fails(tmp_path, capsys):
    text = ["# written by a test", ",".join(campaign.COLUMNS),
            f"nominal,none,none,False,{hertz(2000):.6g},0.7,{hertz(2900):.6g},1.0,,0.99e6,1e6,0.727,0.0,"]
    results = tmp_path / "results.csv"
    results.write_text("\n".join(text) + "\n")
    assert fault_report.main([str(results), "--out", str(tmp_path)]) == 1
    assert "nominal part fails" in capsys.readouterr().err
    assert not (tmp_path / "faults.md").exists()
