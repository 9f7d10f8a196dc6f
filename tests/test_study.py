import csv
import importlib.util
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study"))
import counts  # noqa: E402
import parts  # noqa: E402
import population  # noqa: E402
import records  # noqa: E402
import study  # noqa: E402
import transistors  # noqa: E402
import twin  # noqa: E402
from population import StudyError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# The flow has a module of the same name, so the study's report is loaded from its path.
_spec = importlib.util.spec_from_file_location(
    "study_report", os.path.join(os.path.dirname(CASES), "..", "study", "report.py"))
report = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(report)

R = 20e3
C = 8e-12
F0 = 1 / (2 * math.pi * R * C)


def ideal(q=1 / math.sqrt(2)):
    """The biquad with near-ideal OTAs, no switches and no virtual-ground capacitance."""
    values = {
        "r1": R, "r2": R, "r3": R, "rq": q * R, "rx": 10 * q * R, "ry": 2 * q * R, "rx2": R, "rl": R / 2,
        "c1": C, "c2": C, "cvg": 0.0, "cvg_2": 0.0, "rsw": 0.0, "rsw_q": 0.0, "rsw_x": 0.0, "rsw_y": 0.0,
        "rsw_x2": 0.0, "a0_1": 1e9, "gbw_1": 1e15, "fp2_1": 1e15, "a0_2": 1e9, "gbw_2": 1e15, "fp2_2": 1e15,
        "vcm": 0.9, "lim_ip": 2e-6, "lim_vh": 0.15, "lim_np": 1.3, "lim_in": 2e-6, "lim_vl": -0.15,
        "lim_nn": 1.3, "lim_tau": 0.0,
    }
    values.update({name.replace("lim_", "lim2_"): value for name, value in values.items() if name.startswith("lim_")})
    return values


def lowpass_corner(q):
    """-3 dB frequency over f0 of a second-order low-pass: |H|^2 = 1 / ((1 - x^2)^2 + (x/q)^2)."""
    target = 10 ** 0.3
    b = 2 - 1 / q ** 2
    x2 = (b + math.sqrt(b * b + 4 * (target - 1))) / 2
    return math.sqrt(x2)


# TWIN, KNOWN ANSWERS

def test_butterworth_corner_of_ideal_otas():
    corner = twin.f3db(ideal())
    assert twin.nominal_f0(ideal()) == pytest.approx(F0, rel=1e-12)
    assert corner == pytest.approx(F0 * (10 ** 0.3 - 1) ** 0.25, rel=5e-3)
    assert corner == pytest.approx(F0 * lowpass_corner(1 / math.sqrt(2)), rel=1e-6)


def test_corner_follows_q():
    assert twin.f3db(ideal(1.0)) == pytest.approx(F0 * lowpass_corner(1.0), rel=1e-5)
    assert twin.f3db(ideal(0.5)) == pytest.approx(F0 * lowpass_corner(0.5), rel=1e-5)


def test_passband_gain_is_plus_one():
    gain = twin.response(ideal(), np.array([1e3]))[0]
    assert abs(gain) == pytest.approx(1.0, abs=1e-6)
    assert abs(np.angle(gain)) < 0.01


def test_ideal_oscillation_at_f0_held_by_one_over_rx():
    frequency, conductance = twin.fosc(ideal())
    assert frequency == pytest.approx(F0, rel=1e-6)
    assert conductance == pytest.approx(1 / ideal()["rx"], rel=1e-6)


def test_finite_gbw_lowers_oscillation_more_than_corner():
    params = dict(ideal(0.70), a0_1=3000.0, a0_2=3000.0, gbw_1=90e6, gbw_2=90e6)
    frequency, _ = twin.fosc(params)
    assert frequency < F0
    assert frequency / twin.f3db(params) == pytest.approx(0.995, abs=0.002)


def test_input_resistor_is_open_in_both_test_settings():
    params = dict(ideal(0.70), a0_1=3000.0, a0_2=3000.0, gbw_1=90e6, gbw_2=90e6)
    doubled = dict(params, r1=2 * R)
    for setting in (twin.SETTING_1, twin.SETTING_2):
        assert twin.fosc(doubled, setting)[0] == twin.fosc(params, setting)[0]
    assert twin.f3db(doubled) != pytest.approx(twin.f3db(params), rel=1e-6)


def test_twin_takes_arrays_of_parts():
    params = ideal()
    for name in population.RESISTORS:
        params[name] = np.array([1.0, 2.0]) * params[name]
    corner = twin.f3db(params)
    assert corner[1] / corner[0] == pytest.approx(0.5, rel=1e-6)
    frequency, _ = twin.fosc(params)
    assert frequency[1] / frequency[0] == pytest.approx(0.5, rel=1e-6)
    second, _ = twin.fosc(params, twin.SETTING_2)
    assert second[1] / second[0] == pytest.approx(0.5, rel=1e-6)


def test_time_integration_settles_near_the_linear_frequency():
    params = ideal()
    params.update(a0_1=3162.0, a0_2=3162.0, gbw_1=90e6, gbw_2=90e6, fp2_1=156e6, fp2_2=156e6)
    linear, _ = twin.fosc(params)
    timed, swing = twin.fosc_transient(params, periods=30)
    assert timed == pytest.approx(linear, rel=3e-3)
    assert timed < linear
    assert 0.3 < swing < 1.5


def test_limiter_lag_acts_as_negative_capacitance_across_c1():
    # g / (1 + s tau) is g - s g tau to first order: -g tau in parallel with C1, with g = 1/RX.
    params = dict(ideal(), lim_tau=10e-9)
    frequency, _ = twin.fosc(params)
    expected = F0 / math.sqrt(1 - params["lim_tau"] / params["rx"] / C)
    assert frequency == pytest.approx(expected, rel=2e-4)
    assert frequency > F0


def test_time_integration_with_limiter_lag_settles_near_the_linear_frequency():
    params = ideal()
    params.update(a0_1=3162.0, a0_2=3162.0, gbw_1=90e6, gbw_2=90e6, fp2_1=156e6, fp2_2=156e6, lim_tau=8e-9)
    linear, _ = twin.fosc(params)
    timed, swing = twin.fosc_transient(params, periods=30)
    assert timed == pytest.approx(linear, rel=3e-3)
    assert 0.3 < swing < 1.5


# COUNTS AND LIMITS

def test_count_of_a_known_frequency():
    assert counts.true_count(1e6) == pytest.approx(3200.0)
    assert list(counts.count([1e6, 1e6], [0.0, 0.999])) == [3200, 3200]
    # 64 x 50 / 0.98 = 3265.31 counts
    assert list(counts.count([0.98e6, 0.98e6], [0.5, 0.8])) == [3265, 3266]


def test_count_quantisation_averages_to_the_true_count():
    phase = np.random.default_rng(5).random(200_000)
    readings = counts.count(np.full(phase.size, 0.98e6), phase)
    assert set(np.unique(readings)) == {3265, 3266}
    assert readings.mean() == pytest.approx(3265.306, abs=0.01)


def test_phase_outside_a_cycle_is_refused():
    with pytest.raises(ValueError):
        counts.count([1e6], [1.0])


def test_limits_by_the_rule():
    assert counts.set_limits(1.0, 1.0) == (2462, 4266)
    assert counts.set_limits(0.98, 0.98) == (2512, 4353)
    # a 1 % guard band: 2511.77 x 1.01 and 4353.74 x 0.99
    assert counts.set_limits(0.98, 0.98, 0.01, 0.01) == (2537, 4310)
    with pytest.raises(ValueError):
        counts.set_limits(0.0, 1.0)


def test_limits_take_each_end_from_its_own_ratio():
    # 3.2e9 / (1.30e6 x 0.95) = 2591.09 and 3.2e9 / (0.75e6 x 1.04) = 4102.56
    assert counts.set_limits(0.95, 1.04) == (2592, 4102)
    # swapped: 3.2e9 / (1.30e6 x 1.04) = 2366.86 and 3.2e9 / (0.75e6 x 0.95) = 4491.23
    assert counts.set_limits(1.04, 0.95) == (2367, 4491)
    # each guard band moves its own limit: 2591.09 x 1.02 and 4102.56 x 0.995
    assert counts.set_limits(0.95, 1.04, 0.02, 0.005) == (2643, 4082)
    assert counts.set_limits(0.95, 1.04, 0.005, 0.02) == (2605, 4020)


def test_pass_includes_both_limits():
    assert list(counts.passes([2511, 2512, 4353, 4354], 2512, 4353)) == [False, True, True, False]


def test_good_window_includes_both_ends():
    corners = np.array([[0.7499e6], [0.75e6], [1.30e6], [1.3001e6]])
    assert list(counts.is_good(corners)) == [False, True, True, False]


# GOOD PART OVER TEMPERATURE AND SUPPLY

def good_part_cases():
    with open(os.path.join(CASES, "good_parts.csv")) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    corners = np.array([[float(row[name]) * 1e6 for name in population.CONDITIONS] for row in rows])
    expected = np.array([row["expected"] == "good" for row in rows])
    return [row["part"] for row in rows], corners, expected


def test_good_part_at_every_temperature_and_supply():
    parts, corners, expected = good_part_cases()
    assert list(counts.is_good(corners)) == list(expected)
    assert "good_at_27_bad_at_125" in parts and "bad_only_at_minus_40" in parts and "bad_only_at_1v62" in parts
    tester = list(population.CONDITIONS).index(population.TESTER)
    # Each bad case is good at the tester's condition alone.
    assert counts.is_good(corners[:, tester:tester + 1])[parts.index("good_at_27_bad_at_125")]
    assert counts.is_good(corners[:, tester:tester + 1])[parts.index("bad_only_at_minus_40")]


def test_good_part_rule_in_any_order_of_conditions():
    _, corners, expected = good_part_cases()
    assert list(counts.is_good(corners[:, ::-1])) == list(expected)
    assert list(counts.is_good(corners[::-1])) == list(expected[::-1])


def test_each_bad_part_has_one_bad_condition():
    parts, corners, _ = good_part_cases()
    names = list(population.CONDITIONS)
    outside = ~counts.is_good(corners[..., None])
    assert [names[k] for k in np.nonzero(outside[parts.index("bad_only_at_minus_40")])[0]] == ["tt_cold"]
    assert [names[k] for k in np.nonzero(outside[parts.index("bad_only_at_1v62")])[0]] == ["tt_low_supply"]
    assert [names[k] for k in np.nonzero(outside[parts.index("good_at_27_bad_at_125")])[0]] == \
        ["tt_hot_low_supply", "tt_hot", "tt_hot_high_supply"]


def test_window_ratios_pick_the_highest_and_lowest_corner():
    parts, corners, _ = good_part_cases()
    fosc = np.full(len(parts), 0.77e6)
    to_highest, to_lowest = counts.window_ratios(fosc, corners)
    hot = parts.index("good_at_27_bad_at_125")
    assert to_highest[hot] == pytest.approx(0.77 / 0.803)
    assert to_lowest[hot] == pytest.approx(0.77 / 0.7372)
    cold = parts.index("low_at_cold_high_at_hot")
    assert to_highest[cold] == pytest.approx(0.77 / 0.842)
    assert to_lowest[cold] == pytest.approx(0.77 / 0.760)
    reversed_highest, reversed_lowest = counts.window_ratios(fosc, corners[:, ::-1])
    assert np.array_equal(reversed_highest, to_highest) and np.array_equal(reversed_lowest, to_lowest)


def test_corners_that_do_not_fit_the_parts_fail():
    _, corners, _ = good_part_cases()
    with pytest.raises(ValueError):
        counts.window_ratios(np.ones(2), corners)
    with pytest.raises(ValueError):
        counts.is_good(np.array([[0.9e6, np.nan]]))


# ESCAPE AND LOSS

GOOD = np.array([True, True, True, False, False, False])
PASSED = np.array([True, False, True, True, True, False])


def test_escape_and_loss_of_a_small_population():
    result = counts.outcome(GOOD, PASSED)
    assert (result["escapes"], result["losses"]) == (2, 1)
    assert result["escape_ppm"] == pytest.approx(0.5e6)
    assert result["loss_ppm"] == pytest.approx(1e6 / 3)


def test_escape_and_loss_in_the_other_order():
    result = counts.outcome(GOOD[::-1], PASSED[::-1])
    assert (result["escapes"], result["losses"]) == (2, 1)
    swapped = counts.outcome(PASSED, GOOD)
    assert (swapped["escapes"], swapped["losses"]) == (1, 2)


def test_upper_bound_of_no_failures():
    assert counts.upper_bound(0, 10_000) == pytest.approx(1 - 0.05 ** (1 / 10_000), rel=1e-9)
    assert counts.upper_bound(0, 10_000) == pytest.approx(3.0e-4, rel=0.01)
    assert counts.upper_bound(3, 10_000) > counts.upper_bound(1, 10_000) > counts.upper_bound(0, 10_000)


def test_outcome_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        counts.outcome(GOOD, PASSED[:-1])


# POPULATION

FIGURES = {"f3db_model_mhz": 1.0, "f3db_transistor_mhz": 1.0, "fosc_model_mhz": 1.0, "fosc_transistor_mhz": 1.0,
           "fosc2_model_mhz": 1.0, "fosc2_transistor_mhz": 1.0, "ratio_model": 1.0, "ratio_transistor": 1.0}


def runs():
    """Model bench runs of a made-up biquad: ss and ff at 27 C, and tt over temperature and supply."""
    typical = dict(ideal(0.70), a0_1=3000.0, a0_2=3000.0, gbw_1=90e6, gbw_2=90e6, fp2_1=150e6, fp2_2=150e6,
                   **FIGURES)
    slow = dict(typical, a0_1=2000.0, gbw_1=50e6, gbw_2=50e6, r3=1.01 * R, c2=0.99 * C, rsw=40.0)
    fast = dict(typical, a0_1=4000.0, gbw_1=150e6, gbw_2=150e6, r3=0.99 * R, c2=1.01 * C, rsw=10.0)
    values = {"tt": typical, "ss_nominal": slow, "ff_nominal": fast}
    for name, (temp, vdd) in population.CONDITIONS.items():
        if name != "tt":
            values[name] = dict(typical, vcm=vdd / 2, gbw_1=90e6 * (1 - 1e-3 * (temp - 27)), rsw=20.0)
    for name in population.CHECKS:
        values[name] = dict(typical)
    return values


def test_kit_unit_and_corners():
    # W = 2.85 um, L = 16.32 um: body 325 x 16.567 / 2.849, head 345.83 / 3.0048
    assert population.unit_resistance() == pytest.approx(2005.0, rel=1e-3)
    assert 4 * population.unit_capacitance() == pytest.approx(8.01e-12, rel=1e-3)
    # The resistor_unit bench read 2277.74 and 1709.00 at the sheet corners against 2002.08.
    assert population.RES_HIGH == pytest.approx(2277.74 / 2002.08 - 1, abs=5e-4)
    assert population.RES_LOW == pytest.approx(1 - 1709.00 / 2002.08, abs=5e-4)
    assert population.CAP_HIGH == pytest.approx(0.1217, abs=5e-4)
    assert population.CAP_LOW == pytest.approx(0.1153, abs=5e-4)


def test_mismatch_of_ten_units():
    # body 0.302 % and head 3.73 % of a 2.85 um x 16.32 um unit, over ten units and two sides
    assert population.mismatch_sigmas()["r1"] == pytest.approx(0.000797, rel=0.01)
    # seven 1.41 um x 85.65 um segments
    assert population.mismatch_sigmas()["rx"] == pytest.approx(0.000520, rel=0.01)


def test_corners_sit_at_three_sigma():
    draws = {"x_res": np.array([3.0, -3.0]), "x_cap": np.array([-3.0, 3.0]), "x_fet": np.array([3.0, -3.0])}
    params, _ = population.draw(runs(), 2, 0, twin.PARAMETERS, fixed=draws, mismatch=False)
    assert params["r1"] == pytest.approx([R * (1 + population.RES_HIGH), R * (1 - population.RES_LOW)])
    # R3 and C2 also move with the process runs, as the kit's poly width does
    r3 = np.array([0.99 * R * (1 + population.RES_HIGH), 1.01 * R * (1 - population.RES_LOW)])
    c2 = np.array([1.01 * C * (1 - population.CAP_LOW), 0.99 * C * (1 + population.CAP_HIGH)])
    assert params["r3"] == pytest.approx(r3)
    assert params["c2"] == pytest.approx(c2)
    assert params["a0_1"] == pytest.approx([4000.0, 2000.0])
    assert params["rsw"] == pytest.approx([10.0, 40.0])
    # GBW: the process run's GBW times its R3 C2, over this part's R3 C2
    fast_gbw = 150e6 * 0.99 * 1.01
    slow_gbw = 50e6 * 1.01 * 0.99
    assert params["gbw_1"] == pytest.approx(np.array([fast_gbw, slow_gbw]) * R * C / (r3 * c2))
    assert params["vcm"] == pytest.approx([0.9, 0.9])


def test_population_repeats_with_its_seed():
    first, _ = population.draw(runs(), 50, 7, twin.PARAMETERS)
    second, _ = population.draw(runs(), 50, 7, twin.PARAMETERS)
    other, _ = population.draw(runs(), 50, 8, twin.PARAMETERS)
    assert np.array_equal(first["rq"], second["rq"])
    assert not np.array_equal(first["rq"], other["rq"])


# TEMPERATURE AND SUPPLY

def test_unit_map_from_the_record():
    rows = population.read_unit_record(os.path.join(CASES, "resistor_unit.csv"))
    assert population.resistor_map(rows) == pytest.approx({-40.0: 0.973, 27.0: 1.0, 125.0: 1.058})
    assert population.resistor_map(rows, "res_high_nominal") == pytest.approx({-40.0: 0.9725, 27.0: 1.0, 125.0: 1.058})
    assert population.map_spread(rows) == pytest.approx(0.0005)


def test_unit_map_is_not_the_tc1_map():
    # The body's tc1 alone would give 0.966 and 1.050; the record's unit does not.
    rows = population.read_unit_record(os.path.join(CASES, "resistor_unit.csv"))
    unit_map = population.resistor_map(rows)
    assert abs(unit_map[-40.0] - (1 - 0.514e-3 * 67)) > 0.005
    assert abs(unit_map[125.0] - (1 + 0.514e-3 * 98)) > 0.005


def record(tmp_path, text):
    path = tmp_path / "resistor_unit.csv"
    path.write_text(text)
    return str(path)


HEADER = "corner,temp,unit_ohm,segment_ohm,unit_width_um,unit_length_um,segment_width_um,segment_length_um\n"


@pytest.mark.parametrize("body, reason", [
    ("tt,-40,1946,19440,2.85,16.32,1.41,85.65\ntt,27,2000,20000,2.85,16.32,1.41,85.65\n", "125 C"),
    ("tt,-40,1946,19440,2.85,16.32,1.41,85.65\ntt,27,2000,20000,2,11.1,1.41,85.65\n"
     "tt,125,2116,21200,2.85,16.32,1.41,85.65\n", "unit_width_um"),
    ("tt,-40,1946,19440,2.85,16.32,1.41,85.65\ntt,-40,1946,19440,2.85,16.32,1.41,85.65\n"
     "tt,27,2000,20000,2.85,16.32,1.41,85.65\ntt,125,2116,21200,2.85,16.32,1.41,85.65\n", "twice"),
])
def test_incomplete_unit_record_fails(tmp_path, body, reason):
    with pytest.raises(StudyError, match=reason):
        population.resistor_map(population.read_unit_record(record(tmp_path, HEADER + body)))


@pytest.mark.parametrize("text", [
    "",
    "corner,temp,unit_ohm\ntt,27,2000\n",
    HEADER + "tt,27,2k,20000,2.85,16.32,1.41,85.65\n",
    HEADER + "tt,27,2000,20000,2.85,16.32,1.41\n",
    HEADER + "tt,27,-2000,20000,2.85,16.32,1.41,85.65\n",
])
def test_garbled_unit_record_fails(tmp_path, text):
    with pytest.raises(StudyError):
        population.read_unit_record(record(tmp_path, text))


def test_missing_unit_record_fails(tmp_path):
    with pytest.raises(StudyError):
        population.read_unit_record(str(tmp_path / "none.csv"))


def test_part_moved_to_another_condition():
    values = runs()
    typical = values["tt"]
    hot = dict(typical, c1=1.01 * C, gbw_1=80e6, r3=1.05 * R, rsw=25.0, lim_vl=-0.10, vcm=0.99)
    part = {name: np.array([value]) for name, value in typical.items() if name in twin.PARAMETERS}
    moved = population.at_condition(part, typical, hot, 1.058)
    assert moved["r1"] == pytest.approx([1.058 * R])
    assert moved["rx"] == pytest.approx([1.058 * 7 * R])
    assert moved["c1"] == pytest.approx([1.01 * C])
    assert moved["rsw"] == pytest.approx([25.0])
    assert moved["lim_vl"] == pytest.approx([-0.10])
    assert moved["vcm"] == pytest.approx([0.99])
    # GBW times RC of the hot run (80 MHz x 1.05 R C) over the part's own RC at 125 C (1.058 R C)
    assert moved["gbw_1"] == pytest.approx([80e6 * 1.05 / 1.058])
    assert moved["gbw_2"] == pytest.approx([90e6 * 1.05 / 1.058])


def test_corner_of_ideal_parts_follows_the_unit():
    values = runs()
    unit_map = {-40.0: 0.973, 27.0: 1.0, 125.0: 1.058}
    part = {name: np.array([value, value]) for name, value in ideal().items()}
    for name in population.CONDITIONS:
        values[name] = dict(ideal(), **FIGURES)
    for name in population.PROCESS:
        values[name] = dict(ideal(), **FIGURES)
    draws = {name: np.zeros(2) for name in ("x_res", "x_cap", "x_fet")}
    corners, quality = parts.corners_over_conditions(values, unit_map, part, draws)
    assert quality == pytest.approx(np.full(quality.shape, 1 / math.sqrt(2)), rel=1e-4)
    tester = list(population.CONDITIONS).index("tt")
    for k, (temp, _) in enumerate(population.CONDITIONS.values()):
        assert corners[0, k] == pytest.approx(corners[0, tester] / unit_map[temp], rel=1e-5)


def test_model_figures_scaled_to_the_transistors():
    values = runs()
    values["ss_nominal"] = dict(values["ss_nominal"], f3db_transistor_mhz=1.004)
    values["ff_nominal"] = dict(values["ff_nominal"], f3db_transistor_mhz=1.001)
    values["tt_hot"] = dict(values["tt_hot"], f3db_transistor_mhz=1.003)
    assert transistors.to_transistors(values, "f3db", np.array([0.0, -3.0, 3.0])) == pytest.approx([1.0, 1.004, 1.001])
    assert transistors.to_transistors(values, "f3db", np.array([-3.0]), "tt_hot") == pytest.approx([1.004 * 1.003])
    assert transistors.to_transistors(values, "fosc1", np.array([-3.0]), "tt_hot") == pytest.approx([1.0])


# INPUTS THAT MUST FAIL

def test_parameter_file_is_read(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# fitted\nr1 = 20e3\ngbw_1 = 9.1e7  # MHz would be wrong\n")
    assert population.read_parameters(path) == {"r1": 20e3, "gbw_1": 9.1e7}


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(StudyError):
        population.read_parameters(tmp_path / "tt.txt")


@pytest.mark.parametrize("text", ["r1 20e3\n", "r1 = twenty\n", "r1 = nan\n", "r1 = 1\nr1 = 2\n", "= 3\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "tt.txt"
    path.write_text(text)
    with pytest.raises(StudyError):
        population.read_parameters(path)


def test_missing_parameter_fails():
    values = runs()
    del values["ss_nominal"]["gbw_2"]
    with pytest.raises(StudyError, match="gbw_2"):
        population.check_parameters(values, twin.PARAMETERS)


def test_missing_run_fails():
    values = runs()
    del values["tt_hot_low_supply"]
    with pytest.raises(StudyError, match="tt_hot_low_supply"):
        population.check_parameters(values, twin.PARAMETERS)


RUNS_TEXT = "osc_mismatch.csv holds ... `signoff sim signoff/biquad.toml osc --corner tt --samples 16 -j 2`."


def test_mismatch_record_needs_its_columns(tmp_path):
    path = tmp_path / "osc_mismatch.csv"
    path.write_text("sample,f3db_mhz\n1,0.98\n2,0.99\n3,0.97\n4,0.98\n")
    with pytest.raises(StudyError, match="osc_mhz"):
        records.read_mismatch(path, RUNS_TEXT)
    with pytest.raises(StudyError):
        records.read_mismatch(tmp_path / "none.csv", RUNS_TEXT)


def test_study_stops_on_a_garbled_input(tmp_path, capsys):
    for run in population.RUNS:
        (tmp_path / f"{run}.txt").write_text("r1 = 20e3\nrq 14e3\n")
    assert study.main(["--inputs", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "expected `name = value`" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_report_names_a_network_of_other_units():
    same = {"unit_width_um": 2.85, "unit_length_um": 16.32, "segment_width_um": 1.41, "segment_length_um": 85.65}
    assert "must be made again" not in report._network_text(same)
    other = dict(same, unit_width_um=2.0, unit_length_um=11.1)
    assert "must be made again" in report._network_text(other)
    assert "W = 2 um, L = 11.1 um" in report._network_text(other)
