import math
import os
import sys

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study"))
import checks  # noqa: E402
import counts  # noqa: E402
import limits  # noqa: E402
import frequencies  # noqa: E402
import population  # noqa: E402
import records  # noqa: E402
import study  # noqa: E402
import tails  # noqa: E402
import transistors  # noqa: E402
import twin  # noqa: E402
from population import StudyError  # noqa: E402
from test_study import FIGURES, ideal, lowpass_corner, runs  # noqa: E402

R = 20e3
C = 8e-12
F0 = 1 / (2 * math.pi * R * C)
SPREAD = math.sqrt(2 / 3)  # relative sigma of (1 - d, 1, 1 + d) over d


# COUNT LIMITS
# Three parts whose fosc over the highest corner is 0.96 (1 -+ 0.01) and over the lowest 1.04
# (1 -+ 0.02): medians 0.96 and 1.04, relative sigmas 0.01 and 0.02 times sqrt(2/3).

def population_of_corners():
    fosc = np.full(3, 1e6)
    to_highest = 0.96 * np.array([0.99, 1.00, 1.01])
    to_lowest = 1.04 * np.array([1.02, 1.00, 0.98])
    return fosc, np.column_stack([fosc / to_highest, fosc / to_lowest])


def test_count_rule_of_a_known_population():
    fosc, f3db = population_of_corners()
    found, medians, margins = limits.count_rule(fosc, f3db)
    assert medians == pytest.approx([0.96, 1.04])
    assert margins == pytest.approx([3 * 0.01 * SPREAD, 3 * 0.02 * SPREAD])
    # 3.2e9 / (1.30e6 x 0.96) x 1.024495 = 2626.91 and 3.2e9 / (0.75e6 x 1.04) x 0.951010 = 3901.58
    assert found == (2627, 3901)


def test_count_rule_in_the_other_order_of_conditions():
    fosc, f3db = population_of_corners()
    assert limits.count_rule(fosc, f3db[:, ::-1])[0] == (2627, 3901)
    assert limits.count_rule(fosc[::-1], f3db[::-1])[0] == (2627, 3901)


def test_count_rule_of_each_guard_band():
    fosc, f3db = population_of_corners()
    assert limits.count_rule(fosc, f3db, guard=0)[0] == (2565, 4102)
    assert limits.count_rule(fosc, f3db, guard=6)[0] == (2690, 3700)


def test_count_rule_takes_the_tester_shift_inwards():
    fosc, f3db = population_of_corners()
    # 2564.10 x (1.024495 + 0.002) = 2632.04 and 4102.56 x (0.951010 - 0.001) = 3897.48
    assert limits.count_rule(fosc, f3db, tester=(0.002, 0.001))[0] == (2633, 3897)


# RATIO LIMITS
# Three parts with the count ratio at 1.05 (1 -+ 0.01) times the ideal ratio of their highest Q
# and 1.02 (1 -+ 0.005) times that of their lowest Q.

def ideal_q(ratio):
    return 1 / (2 * np.sqrt(1 - 1 / ratio ** 2))


def population_of_ratios():
    ratio = np.full(3, 1.45)
    to_highest = 1.05 * np.array([0.99, 1.00, 1.01])
    to_lowest = 1.02 * np.array([1.005, 1.00, 0.995])
    quality = np.column_stack([ideal_q(ratio / to_lowest), ideal_q(ratio / to_highest)])
    fosc1 = np.full(3, 1e6)
    return fosc1, fosc1 / ratio, quality


def test_ideal_ratio():
    assert counts.ideal_ratio(1 / math.sqrt(2)) == pytest.approx(math.sqrt(2))
    assert counts.ideal_ratio(counts.Q_WINDOW[1]) == pytest.approx(1.3054598, rel=1e-7)
    assert counts.ideal_ratio(counts.Q_WINDOW[0]) == pytest.approx(1.6164477, rel=1e-7)


def test_ratio_rule_of_a_known_population():
    fosc1, fosc2, quality = population_of_ratios()
    found, medians, margins = limits.ratio_rule(fosc1, fosc2, quality)
    assert medians == pytest.approx([1.05, 1.02])
    assert margins == pytest.approx([3 * 0.01 * SPREAD, 3 * 0.005 * SPREAD])
    # 4096 x 1.30546 x 1.05 x 1.024495 = 5752.05 and 4096 x 1.61645 x 1.02 x 0.987753 = 6670.68
    assert found == (5753, 6670)
    assert limits.ratio_rule(fosc1, fosc2, quality[:, ::-1])[0] == (5753, 6670)
    assert limits.ratio_rule(fosc1, fosc2, quality, guard=0)[0] == (5615, 6753)


def test_ratio_limits_are_fixed_point():
    assert counts.RATIO_UNIT == 4096
    # 1.42 in units of 2^-12
    assert math.floor(1.42 * counts.RATIO_UNIT) == 5816


def test_counter_ratio_judgement_is_inclusive():
    count1 = np.array([3000, 3000, 3000, 3000])
    # 3000 x 5816 / 4096 = 4259.77 and 3000 x 6062 / 4096 = 4439.94
    count2 = np.array([4259, 4260, 4439, 4440])
    assert list(counts.ratio_passes(count1, count2, 5816, 6062)) == [False, True, True, False]
    exact = np.array([4096])
    assert list(counts.ratio_passes(exact, np.array([5816]), 5816, 5816)) == [True]


def test_dead_oscillation_reads_no_count_and_fails():
    readings = counts.count([np.nan, 1e6], [0.5, 0.5])
    assert list(readings) == [counts.NO_COUNT, 3200]
    assert not counts.passes(readings, 1, 10_000)[0]
    assert not counts.ratio_passes(np.array([3200]), readings[:1], 0, 10_000)[0]


# MISMATCH BOUND

def test_mismatch_bound_of_sixteen_samples():
    assert records.mismatch_bound(1.0, 16) == pytest.approx(1.437, abs=5e-4)
    assert records.mismatch_bound(0.002, 16) == pytest.approx(0.002874, abs=2e-6)


def test_extra_mismatch_from_the_bound():
    values = runs()
    f3db = np.array([1.0, 1.0] * 8)
    fosc = 0.98 * (1 + 0.004 * np.array([1, -1] * 8))
    extra, summary = study.transistor_mismatch(values, f3db, fosc, 1, size=400)
    measured = np.std(fosc, ddof=1) / np.mean(fosc)
    assert summary["measured"] == pytest.approx(measured)
    assert summary["bound"] == pytest.approx(1.437 * measured, rel=5e-4)
    expected = math.sqrt(summary["bound"] ** 2 - summary["network"] ** 2) / summary["sensitivity"]
    assert extra == {"rq": pytest.approx(expected)}
    assert expected > 0.004


def test_extra_mismatch_adds_to_the_element_in_quadrature():
    own = population.mismatch_sigmas()["rq"]
    assert population.total_sigmas({"rq": 0.003})["rq"] == pytest.approx(math.hypot(own, 0.003))
    params, _ = population.draw(runs(), 40_000, 3, twin.PARAMETERS, extra_sigmas={"rq": 0.003},
                                fixed={name: np.zeros(40_000) for name in ("x_res", "x_cap", "x_fet")})
    assert np.std(params["rq"]) / np.mean(params["rq"]) == pytest.approx(math.hypot(own, 0.003), rel=0.03)


# HARMONIC SHIFT

def flat_tables(first, second):
    size = frequencies.GRID.size
    return {"first": np.full((size, size), first), "second": np.full((size, size), second),
            "damping": np.ones(frequencies.DAMPING.size),
            "damping_ratio": 1.4 + 0.1 * np.arange(frequencies.DAMPING.size)}


def test_shift_multiplies_the_linear_frequency():
    params = {name: np.array([value]) for name, value in ideal().items()}
    draws = {name: np.zeros(1) for name in ("x_res", "x_cap", "x_fet")}
    linear1, _ = twin.fosc(params, twin.SETTING_1)
    linear2, _ = twin.fosc(params, twin.SETTING_2)
    model1, model2 = frequencies.model_oscillation(params, draws, flat_tables(0.99, 1.02))
    assert model1 == pytest.approx(0.99 * linear1, rel=1e-9)
    assert model2 == pytest.approx(1.02 * linear2, rel=1e-9)


def test_shift_map_interpolates_the_grid():
    grid = frequencies.GRID
    table = 1 + 1e-3 * grid[:, None] - 2e-3 * grid[None, :]
    points = frequencies.interpolate(table, np.array([0.75, -2.0, 9.0]), np.array([-1.0, 2.2, 0.0]))
    # clipped to the grid's end at x_res = 9
    assert points == pytest.approx([1 + 0.75e-3 + 2e-3, 1 - 2e-3 - 4.4e-3, 1 + 4.5e-3], abs=1e-12)


def test_damping_term_follows_the_linear_ratio():
    tables = flat_tables(1.0, 1.0)
    tables["damping"] = np.array([1.02, 1.01, 1.00, 0.995, 0.99])
    tables["damping_ratio"] = np.array([2.0, 1.7, 1.45, 1.35, 1.25])
    assert frequencies.damping_term(tables, np.array([1.45, 1.7, 1.575])) == pytest.approx([1.0, 1.01, 1.005])


# SETTING 2 OF THE IDEAL BIQUAD

def test_setting_two_of_ideal_otas_runs_at_the_damped_frequency():
    # Damping 1/RQ - 1/RY = 1/(2 RQ) at VG1, so Qd = 2 Q and w2 = w0 sqrt(1 - 1/Qd^2) with RL
    # and the limiter's lag left out.
    params = dict(ideal(), rl=0.0)
    frequency, _ = twin.fosc(params, twin.SETTING_2)
    q_damped = 2 / math.sqrt(2)
    assert frequency == pytest.approx(F0 * math.sqrt(1 - 1 / q_damped ** 2), rel=1e-6)


def test_damping_switch_carries_rq_and_ry():
    at_vg1, from_out1 = twin.damping(dict(ideal(), rsw_q=0.0), twin.SETTING_2)
    rq = ideal()["rq"]
    assert at_vg1 == pytest.approx(1 / rq + 1 / (2 * rq))
    assert from_out1 == pytest.approx(1 / rq - 1 / (2 * rq))
    # A switch of RQ / 2 in the shared leg: conductances scale by 1 / (1 + rsw (1/RQ + 1/RY))
    at_vg1, from_out1 = twin.damping(dict(ideal(), rsw_q=rq / 2), twin.SETTING_2)
    assert from_out1 == pytest.approx((0.5 / rq) / 1.75)
    filter_vg1, filter_out1 = twin.damping(dict(ideal(), rsw_q=100.0), twin.FILTER)
    assert filter_vg1 == filter_out1 == pytest.approx(1 / (rq + 100.0))


def test_setting_two_lowers_with_q_and_reads_q():
    low = twin.fosc(ideal(0.9 / math.sqrt(2)), twin.SETTING_2)[0]
    high = twin.fosc(ideal(1.1 / math.sqrt(2)), twin.SETTING_2)[0]
    nominal = twin.fosc(ideal(), twin.SETTING_2)[0]
    assert low < nominal < high


def test_quality_of_ideal_parts():
    for q in (0.6, 1 / math.sqrt(2), 0.8):
        assert twin.quality(ideal(q)) == pytest.approx(q, rel=1e-6)


# TRANSISTORS' MAP

def test_transistor_ratio_is_transistors_over_model():
    values = {"f3db_model_mhz": 1.0, "f3db_transistor_mhz": 1.02, "fosc2_model_mhz": 0.5, "fosc2_transistor_mhz": 0.49}
    assert transistors.transistor_ratio(values, "f3db") == pytest.approx(1.02)
    assert transistors.transistor_ratio(values, "fosc2") == pytest.approx(0.98)


def test_map_defaults_to_the_tester():
    values = runs()
    values["tt_cold"] = dict(values["tt_cold"], fosc_transistor_mhz=1.01)
    assert transistors.to_transistors(values, "fosc1", np.zeros(1)) == pytest.approx([1.0])
    assert transistors.to_transistors(values, "fosc1", np.zeros(1), "tt_cold") == pytest.approx([1.01])


def test_map_over_the_passives():
    values = runs()
    values["tt_passives_high"] = dict(values["tt"], f3db_transistor_mhz=1.006)
    values["tt_passives_low"] = dict(values["tt"], f3db_transistor_mhz=0.998)
    passives = {(27.0, 1.8, "high"): "tt_passives_high", (27.0, 1.8, "low"): "tt_passives_low"}
    found = transistors.to_transistors(values, "f3db", np.zeros(4), "tt", np.array([3.0, 0.0, -3.0, 3.0]),
                                       np.array([3.0, 0.0, -3.0, -3.0]), passives)
    assert found == pytest.approx([1.006, 1.0, 0.998, 1.0])
    # half way toward the high run along the mean draw
    half = transistors.to_transistors(values, "f3db", np.zeros(1), "tt", np.array([3.0]), np.zeros(1), passives)
    assert half == pytest.approx([1.006 ** 0.5])


def test_passive_runs_are_found_by_their_corner():
    corners = {"tt_passives_high": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "high", "cap": "high"},
               "tt_passives_low": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "low", "cap": "low"},
               "slow_hot": {"process": "ss", "vdd": 1.62, "temp": 125.0, "res": "high", "cap": "high"}}
    values = {name: {} for name in corners}
    assert records.passive_runs(values, corners) == {(27.0, 1.8, "high"): "tt_passives_high",
                                                      (27.0, 1.8, "low"): "tt_passives_low"}
    corners["tt_passives_low"]["cap"] = "high"
    with pytest.raises(StudyError):
        records.passive_runs(values, corners)


# CORNER CHECK

def test_corner_rebuilt_from_the_population_path():
    values = runs()
    for name in values:
        values[name] = dict(ideal(), **FIGURES)
    unit_map = {-40.0: 0.973, 27.0: 1.0, 125.0: 1.058}
    tables = flat_tables(1.0, 1.0)
    corners = records.corner_definitions()
    built = checks.rebuilt(values, unit_map, tables, corners["ss_cold"])
    scale = (1 + population.RES_HIGH) * (1 + population.CAP_HIGH) * 0.973
    assert built["f3db"] == pytest.approx(F0 * lowpass_corner(1 / math.sqrt(2)) / scale / 1e6, rel=1e-6)
    assert built["fosc1"] == pytest.approx(F0 / scale / 1e6, rel=1e-6)
    hot = checks.rebuilt(values, unit_map, tables, corners["ff_hot"])
    scale = (1 - population.RES_LOW) * (1 - population.CAP_LOW) * 1.058
    assert hot["f3db"] == pytest.approx(F0 * lowpass_corner(1 / math.sqrt(2)) / scale / 1e6, rel=1e-6)


def test_corner_check_errors_against_the_transistors():
    values = runs()
    for name in values:
        values[name] = dict(ideal(), **FIGURES)
    unit_map = {-40.0: 0.973, 27.0: 1.0, 125.0: 1.058}
    corners = records.corner_definitions()
    built = checks.rebuilt(values, unit_map, flat_tables(1.0, 1.0), corners["ss_cold"])
    values["ss_cold"].update(f3db_transistor_mhz=built["f3db"] * 1.01, fosc_transistor_mhz=built["fosc1"] / 1.02,
                             fosc2_transistor_mhz=built["fosc2"], ratio_transistor=built["fosc1"] / built["fosc2"])
    row, = checks.check_corners(values, unit_map, flat_tables(1.0, 1.0), corners, ["ss_cold"])
    assert row["errors"]["f3db"] == pytest.approx(100 * (1 / 1.01 - 1))
    assert row["errors"]["fosc1"] == pytest.approx(2.0)
    assert row["errors"]["fosc2"] == pytest.approx(0.0, abs=1e-9)


def test_corner_draws_and_condition():
    corners = records.corner_definitions()
    assert records.draws_of(corners["ss_cold"]) == (3.0, 3.0, -3.0)
    assert records.draws_of(corners["ff_hot"]) == (-3.0, -3.0, 3.0)
    assert records.condition_of(corners["ss_cold"]) == "tt_cold_low_supply"
    assert records.draws_of(corners["fast_passives_high"]) == (3.0, 3.0, 3.0)
    assert records.condition_of(corners["slow_passives_low"]) == "tt_cold_low_supply"


# TESTER'S CONDITION

def test_tester_is_at_27_c_and_1v8():
    assert population.CONDITIONS[population.TESTER] == (27.0, 1.8)
    assert frequencies.TEST_CELSIUS == 27.0
    assert limits.TESTER_CELSIUS[0] == 27.0 and limits.TESTER_SUPPLY[0] == 1.8
    assert sorted(limits.tester_corners()) == [(24.0, 1.782), (24.0, 1.818), (30.0, 1.782), (30.0, 1.818)]


def test_condition_between_the_runs():
    values = runs()
    values["tt_hot"] = dict(values["tt"], gbw_1=80e6)
    values["tt_cold"] = dict(values["tt"], gbw_1=100e6)
    values["tt_high_supply"] = dict(values["tt"], vcm=0.99)
    values["tt_low_supply"] = dict(values["tt"], vcm=0.81)
    between = frequencies.between(values, 125.0 - 49.0, 1.89)
    assert between["gbw_1"] == pytest.approx(90e6 - 0.5 * 10e6)
    assert between["vcm"] == pytest.approx(0.9 + 0.5 * 0.09)
    cold = frequencies.between(values, 27.0 - 33.5, 1.71)
    assert cold["gbw_1"] == pytest.approx(95e6)
    assert cold["vcm"] == pytest.approx(0.855)
    unit_map = {-40.0: 0.97, 27.0: 1.0, 125.0: 1.06}
    assert frequencies.resistor_ratio(unit_map, 125.0) == pytest.approx(1.06)
    assert frequencies.resistor_ratio(unit_map, 27.0) == pytest.approx(1.0)


# TAILS

def test_passive_axes_are_a_rotation():
    u, v = tails.to_uv(np.array([1.0, 0.0]), np.array([0.0, 1.0]))
    assert u[0] ** 2 + u[1] ** 2 == pytest.approx(1.0)
    x_res, x_cap = tails.from_uv(u, v)
    assert x_res == pytest.approx([1.0, 0.0]) and x_cap == pytest.approx([0.0, 1.0])
    # both passives high move u up
    assert u[0] > 0 and u[1] > 0


def test_strata_cover_the_line_with_their_mass():
    bounds = tails.strata()
    assert bounds[0][0] == -math.inf and bounds[-1][1] == math.inf
    assert all(a[1] == b[0] for a, b in zip(bounds[:-1], bounds[1:]))
    assert sum(tails.strata_weights(bounds)) == pytest.approx(1.0, abs=1e-12)
    assert tails.probability(4.0, math.inf) == pytest.approx(norm.sf(4.0), rel=1e-12)
    assert tails.probability(-math.inf, -4.0) == pytest.approx(norm.sf(4.0), rel=1e-12)


def test_tail_draws_follow_the_truncated_normal():
    rng = np.random.default_rng(4)
    draws = tails.truncated(4.0, 4.5, 20_000, rng)
    assert draws.min() > 4.0 and draws.max() <= 4.5
    expected = (norm.pdf(4.0) - norm.pdf(4.5)) / (norm.sf(4.0) - norm.sf(4.5))
    assert draws.mean() == pytest.approx(expected, abs=2e-3)
    lower_side = tails.truncated(-math.inf, -4.5, 20_000, rng)
    assert lower_side.max() <= -4.5
    # beyond the normal's range of doubles the overshoot is exponential with rate t
    far = tails.truncated(40.0, math.inf, 20_000, rng)
    assert (far - 40.0).mean() == pytest.approx(1 / 40.0 * (1 - 1 / 40.0 ** 2), rel=0.03)


def test_stratified_estimate_and_bounds():
    stratum = np.array([0] * 100 + [1] * 100)
    event = np.zeros(200, dtype=bool)
    event[:10] = True
    estimate, low, high = tails.stratified(event, stratum, [0.01, 0.99], [None, None], 0.0, 0.95)
    assert estimate == pytest.approx(0.001)
    assert low < 0.001 < high
    # the second stratum held by its box adds only its share outside the box
    estimate, low, high = tails.stratified(event, stratum, [0.01, 0.99], [None, True], 1e-8, 0.95)
    assert estimate == pytest.approx(0.001)
    assert high == pytest.approx(0.01 * tails.upper(10, 100, 0.95) + 0.99e-8)


def test_screen_outcome_counts_escapes_and_losses():
    stratum = np.array([0] * 4 + [1] * 4)
    good = np.array([True, False, False, True, True, True, True, True])
    passed = np.array([True, True, False, False, True, True, True, True])
    result = tails.screen_outcome(good, passed, stratum, ((-math.inf, 0.0), (0.0, math.inf)),
                                  [None, None], [None, None], 0.0)
    assert (result["escapes"], result["losses"], result["bad_parts"]) == (1, 1, 2)
    assert result["escape_bad"][0] == pytest.approx(0.5)
    # a quarter of each half escapes, and three quarters of a half pass
    assert result["escape_passed"][0] == pytest.approx(0.125 / (1 - 0.25))


def test_box_range_of_linear_sensitivities():
    # two points, two terms: nominal, then each term at +1 sigma
    value = np.array([1.0, 1.1, 0.98, 2.0, 2.0, 2.05])
    low, high = tails.box_range(value, 2, 3)
    assert low == pytest.approx(1.0 - tails.BOX_SIGMAS * 0.12)
    assert high == pytest.approx(2.0 + tails.BOX_SIGMAS * 0.05)


def test_box_outside_share():
    assert tails.box_outside(10) == pytest.approx(12 * 2 * norm.sf(6.0))


# INPUT FILES

def test_input_file_must_hold_its_own_run(tmp_path):
    text = open(os.path.join(os.path.dirname(__file__), "..", "study", "inputs", "tt_hot.txt")).read()
    (tmp_path / "tt_cold.txt").write_text(text)
    with pytest.raises(StudyError, match="tt_hot, not at tt_cold"):
        records.read_run(str(tmp_path), "tt_cold", ())
    (tmp_path / "tt_hot.txt").write_text(text)
    assert records.read_run(str(tmp_path), "tt_hot", ())["r1"] > 0


def test_input_file_without_its_command_fails(tmp_path):
    (tmp_path / "tt.txt").write_text("r1 = 20e3\n")
    with pytest.raises(StudyError, match="command"):
        records.read_run(str(tmp_path), "tt", ())


def test_study_inputs_hold_their_own_runs():
    folder = os.path.join(os.path.dirname(__file__), "..", "study", "inputs")
    found = records.read_runs(folder, twin.PARAMETERS + records.FIGURES)
    assert set(population.RUNS) <= set(found)


def test_unit_record_must_name_its_corners(tmp_path):
    source = os.path.join(os.path.dirname(__file__), "..", "study", "inputs", "resistor_unit.csv")
    lines = open(source).read().splitlines()
    (tmp_path / "resistor_unit.csv").write_text("\n".join([lines[0].replace(",res_low_nominal", "")] + lines[1:]))
    with pytest.raises(StudyError, match="res_low_nominal"):
        records.read_unit_map(str(tmp_path / "resistor_unit.csv"))


def mismatch_rows():
    source = os.path.join(os.path.dirname(__file__), "..", "study", "inputs", "osc_mismatch.csv")
    return "".join(line for line in open(source) if not line.startswith("#"))


def test_mismatch_record_must_be_the_run_at_tt(tmp_path):
    path = tmp_path / "osc_mismatch.csv"
    path.write_text(mismatch_rows())
    with pytest.raises(StudyError, match="tt"):
        records.read_mismatch(str(path), "osc_mismatch.csv holds ... `signoff sim x osc --corner ff_hot --samples 16`")
    assert records.read_mismatch(str(path), "osc_mismatch.csv holds ... `signoff sim x osc --corner tt`")[0].size == 16


# MUTATIONS OF THE STUDY

def test_every_mutation_finds_its_place_once():
    import mutations

    root = os.path.join(os.path.dirname(__file__), "..")
    for name, path, old, new in mutations.MUTATIONS:
        if old is None:
            assert os.path.isfile(os.path.join(root, path)) and os.path.isfile(os.path.join(root, new)), name
            continue
        with open(os.path.join(root, path)) as handle:
            assert handle.read().count(old) == 1, name


def test_mutation_record_names_a_miss(tmp_path):
    import mutations

    mutations.write(tmp_path / "mutations.md", [("a", ["test_one", "test_two"]), ("b", [])])
    lines = (tmp_path / "mutations.md").read_text().splitlines()
    assert lines[0].startswith("<!-- written by study/mutations.py")
    assert "| a | test_one, test_two |" in lines and "| b | none: a listed miss |" in lines


def test_mismatch_record_with_its_command_first(tmp_path):
    body = mismatch_rows()
    path = tmp_path / "osc_mismatch.csv"
    command = "signoff sim signoff/biquad.toml osc --corner tt --samples 16"
    path.write_text(f"# osc bench, mismatch samples at tt: {command}\n" + body)
    f3db, fosc = records.read_mismatch(str(path), "")
    assert f3db.size == 16 and np.all(fosc > 0.9)
    path.write_text("# osc bench: signoff sim signoff/biquad.toml osc --corner ff_hot --samples 16\n" + body)
    with pytest.raises(StudyError, match="tt"):
        records.read_mismatch(str(path), "")
