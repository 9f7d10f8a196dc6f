import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import checks  # noqa: E402
import counts  # noqa: E402
import elements  # noqa: E402
import outputs  # noqa: E402
import limits  # noqa: E402
import frequencies  # noqa: E402
import parts  # noqa: E402
import population  # noqa: E402
import records  # noqa: E402
import tails  # noqa: E402
import twin  # noqa: E402
from population import StudyError  # noqa: E402

GENERATOR = "study/study.py (make study)"
PARTS = 100_000
SEED = 1


# INPUTS

def read_inputs(folder, root=records.ROOT):
    runs = records.read_runs(folder, twin.PARAMETERS + records.FIGURES)
    corners = records.corner_definitions(root)
    unknown = [name for name in runs if name not in corners]
    if unknown:
        raise StudyError(f"no corner definition for the runs {', '.join(unknown)}")
    with open(os.path.join(folder, "runs.md")) as handle:
        runs_text = handle.read().strip()
    unit_map, unit_spread, unit_rows = records.read_unit_map(os.path.join(folder, "resistor_unit.csv"))
    sample_f3db, sample_fosc = records.read_mismatch(os.path.join(folder, "osc_mismatch.csv"), runs_text)
    return {
        "runs": runs, "corners": corners, "passives": records.passive_runs(runs, corners),
        "crossings": records.crossing_runs(runs), "unit_map": unit_map, "unit_spread": unit_spread,
        "unit_rows": unit_rows, "sample_f3db": sample_f3db, "sample_fosc": sample_fosc,
        "network": records.read_network(os.path.join(folder, "network.txt")), "runs_text": runs_text,
    }


# TRANSISTORS' MISMATCH

def transistor_mismatch(runs, sample_f3db, sample_fosc, seed, size=20_000):
    """Extra mismatch of RQ that brings the model's spread of fosc / f3db up to the osc bench's, at
    the upper 95 % bound of its sample sigma.

    The network's own mismatch is drawn from the kit's coefficients. What the transistors add to
    the spread of that ratio comes mostly from the OTAs' excess phase, which moves Q, and a change
    of Q moves the -3 dB corner and not the oscillation of setting 1.
    """
    ratio = sample_fosc / sample_f3db
    measured = np.std(ratio, ddof=1) / np.mean(ratio)
    bound = records.mismatch_bound(measured, ratio.size)

    fixed = {name: np.zeros(size) for name in ("x_res", "x_cap", "x_fet")}
    params, _ = population.draw(runs, size, seed + 3, twin.PARAMETERS, fixed=fixed)
    linear, _ = twin.fosc(params, 1)
    network = np.std(linear / twin.f3db(params)) / np.mean(linear / twin.f3db(params))

    typical = frequencies.part_at(runs, 0.0, 0.0)
    moved = dict(typical, rq=typical["rq"] * 1.001)
    sensitivity = abs(np.log(twin.f3db(moved) / twin.f3db(typical))) / np.log(1.001)
    residual = np.sqrt(max(bound ** 2 - network ** 2, 0.0))
    summary = {"samples": ratio.size, "mean_ratio": float(np.mean(ratio)), "measured": float(measured),
               "bound": float(bound), "network": float(network), "sensitivity": float(sensitivity),
               "rq_sigma": float(residual / sensitivity)}
    extra = {"rq": summary["rq_sigma"]} if residual > 0 else {}

    # Spread of the count ratio from the mismatch alone, with and without the extra term
    for name, sigmas in (("count_ratio_network", {}), ("count_ratio_mismatch", extra)):
        params, _ = population.draw(runs, size, seed + 4, twin.PARAMETERS, extra_sigmas=sigmas, fixed=fixed)
        counted = twin.fosc(params, 1)[0] / twin.fosc(params, 2)[0]
        summary[name] = float(np.std(counted) / np.mean(counted))
    return extra, summary


# TAILS AND BOX

def judged(figures, limit_set, phase_seed):
    """Good and pass of every part for each screen, with the counts read at random start phases."""
    rng = np.random.default_rng(phase_seed)
    size = figures["fosc1"].size
    count1 = counts.count(figures["fosc1"], rng.random(size))
    count2 = counts.count(figures["fosc2"], rng.random(size))
    good_corner = counts.is_good(figures["f3db"])
    good_q = counts.is_good(figures["q"], counts.Q_WINDOW)
    pass_count = counts.passes(count1, *limit_set["count"])
    pass_ratio = counts.ratio_passes(count1, count2, *limit_set["ratio"])
    return {"corner": (good_corner, pass_count), "q": (good_q, pass_ratio),
            "both": (good_corner & good_q, pass_count & pass_ratio), "count1": count1, "count2": count2}


def box_at(runs, unit_map, tables, extra_sigmas, passives, limit_sets, u):
    """Range of every figure over the box at one value of u, and whether every part in it is good
    and passes, for each screen and guard band."""
    names = list(population.total_sigmas(extra_sigmas))
    fixed, points, width = tails.box_draws(names, u)
    params, draws = population.draw(runs, len(fixed["x_res"]), 0, twin.PARAMETERS, extra_sigmas, fixed=fixed)
    figures = parts.evaluate(runs, unit_map, params, draws, tables, passives)
    f3db = tails.box_range(figures["f3db"], points, width)
    quality = tails.box_range(figures["q"], points, width)
    true1 = tails.box_range(counts.true_count(figures["fosc1"]), points, width)
    ratio = tails.box_range(figures["fosc1"] / figures["fosc2"], points, width)
    good_corner = bool(f3db[0].min() >= counts.WINDOW_HZ[0] and f3db[1].max() <= counts.WINDOW_HZ[1])
    good_q = bool(quality[0].min() >= counts.Q_WINDOW[0] and quality[1].max() <= counts.Q_WINDOW[1])
    passing = {}
    for guard, limit_set in limit_sets.items():
        count_lo, count_hi = limit_set["count"]
        ratio_lo, ratio_hi = limit_set["ratio"]
        # Each count reads its true count floored, or one more.
        count_pass = bool(true1[0] - 1 >= count_lo and true1[1] + 1 <= count_hi)
        slack = 2 / (true1[0] - 1)
        ratio_pass = bool(ratio[0] * (1 - slack) * counts.RATIO_UNIT >= ratio_lo
                          and ratio[1] * (1 + slack) * counts.RATIO_UNIT <= ratio_hi)
        passing[guard] = {"corner": count_pass, "q": ratio_pass, "both": count_pass and ratio_pass}
    return {"u": u, "good": {"corner": good_corner, "q": good_q, "both": good_corner and good_q},
            "pass": passing, "f3db": f3db, "q": quality, "count": true1, "ratio": ratio}


def boxes(runs, unit_map, tables, extra_sigmas, passives, limit_sets):
    found = {}
    for level in tails.LEVELS:
        for u in (-level, level):
            found[u] = box_at(runs, unit_map, tables, extra_sigmas, passives, limit_sets, u)
    return found


def held(found, bounds, screen, guard, kind):
    """For each stratum, True where the boxes at both its ends hold every part good (or passing),
    else None. Every figure moves monotonically with u, so the ends stand for the stratum."""
    result = []
    for low, high in bounds:
        if np.isinf(low) or np.isinf(high):
            result.append(None)
            continue
        ends = [found[low], found[high]]
        ok = all(end["good"][screen] if kind == "good" else end["pass"][guard][screen] for end in ends)
        result.append(True if ok else None)
    return result


def sampled_strata(found, bounds, guards):
    every = [held(found, bounds, screen, guard, kind) for screen in ("corner", "q", "both") for guard in guards
             for kind in ("good", "pass")]
    return [k for k in range(len(bounds)) if any(status[k] is None for status in every)]


def tail_population(runs, unit_map, tables, extra_sigmas, passives, seed, bounds, chosen):
    results = []
    masses = tails.strata_weights(bounds)
    for stratum in chosen:
        size = tails.draws_for(masses[stratum])
        fixed = tails.tail_draws(bounds, stratum, size, seed + 10 + stratum)
        figures = parts.draw_and_evaluate(runs, unit_map, size, seed + 30 + stratum, tables, extra_sigmas, fixed,
                                          passives)
        figures["stratum"] = np.full(size, stratum)
        results.append(figures)
    return results


def q_distance(typical, sigmas, names, direction, target, celsius_scale):
    """Distance in sigmas along a direction of the mismatch at which the typical part's Q, scaled
    to its extreme over the conditions, reaches a target."""
    unit = np.asarray(direction) / np.linalg.norm(direction)

    def quality_at(distance):
        part = dict(typical)
        for name, step in zip(names, unit):
            part[name] = typical[name] * (1 + sigmas[name] * distance * step)
        return float(twin.quality(part)[0]) * celsius_scale

    low, high = 0.0, 200.0
    rising = quality_at(1.0) > quality_at(0.0)
    for _ in range(50):
        middle = (low + high) / 2
        if (quality_at(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def q_tails(runs, unit_map, tables, extra_sigmas, passives, seed, typical_q):
    """Draws in the mismatch's tails beyond Q's window, on each side."""
    sigmas = population.total_sigmas(extra_sigmas)
    names = list(sigmas)
    typical = {name: np.array([value]) for name, value in frequencies.part_at(runs, 0.0, 0.0).items()}
    tester_q = float(twin.quality(typical)[0])
    base = np.log(tester_q)
    gradient = []
    for name in names:
        step = dict(typical, **{name: typical[name] * (1 + sigmas[name])})
        gradient.append(float(np.log(twin.quality(step)[0])) - base)
    gradient = np.array(gradient)
    results = []
    for side, edge, extreme in (("high", counts.Q_WINDOW[1], typical_q[1]), ("low", counts.Q_WINDOW[0], typical_q[0])):
        direction = gradient if side == "high" else -gradient
        distance = q_distance(typical, sigmas, names, direction, edge, extreme / tester_q)
        start = tails.Q_TAIL_START * distance
        fixed, mass = tails.q_tail_draws(direction, start, tails.Q_TAIL_PARTS, seed + 60 + len(results), names)
        figures = parts.draw_and_evaluate(runs, unit_map, tails.Q_TAIL_PARTS, seed + 70 + len(results), tables,
                                          extra_sigmas, fixed, passives)
        figures.update(side=side, start=start, distance=distance, log10_mass=mass)
        results.append(figures)
    return results, dict(zip(names, gradient))


def merge(figures_list, keys=("f3db", "q", "fosc1", "fosc2")):
    return {key: np.concatenate([figures[key] for figures in figures_list]) for key in keys}


# STUDY

def main(argv=None):
    parser = argparse.ArgumentParser(description="count and ratio limits of the oscillation test")
    parser.add_argument("--inputs", default=os.path.join(HERE, "inputs"))
    parser.add_argument("--out", default=HERE)
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        data = read_inputs(args.inputs)
    except (StudyError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    import report

    runs, unit_map, passives = data["runs"], data["unit_map"], data["passives"]
    extra_sigmas, spread = transistor_mismatch(runs, data["sample_f3db"], data["sample_fosc"], args.seed)
    tables = frequencies.shift_tables(runs)

    # PLAIN POPULATION AND LIMITS
    plain = parts.draw_and_evaluate(runs, unit_map, args.parts, args.seed, tables, extra_sigmas, passives=passives)
    shift = limits.tester_shift(runs, unit_map, tables, passives)
    limit_sets = {guard: limits.all_limits(plain, guard, shift) for guard in limits.GUARDS}
    chosen = limit_sets[limits.GUARD_SIGMAS]
    verdict = judged(plain, chosen, args.seed + 1)
    untested = limits.all_limits(plain, limits.GUARD_SIGMAS, limits.no_tester_shift())

    # TAILS, BOXES AND OUTCOMES
    found = boxes(runs, unit_map, tables, extra_sigmas, passives, limit_sets)
    bounds = tails.strata()
    chosen_strata = sampled_strata(found, bounds, limits.GUARDS)
    tail_figures = tail_population(runs, unit_map, tables, extra_sigmas, passives, args.seed, bounds, chosen_strata)
    every = merge([plain] + tail_figures)
    u, _ = tails.to_uv(plain["draws"]["x_res"], plain["draws"]["x_cap"])
    stratum = np.concatenate([tails.stratum_of(u, bounds)] + [figures["stratum"] for figures in tail_figures])
    outside = tails.box_outside(len(population.total_sigmas(extra_sigmas)))
    typical = {name: np.array([value]) for name, value in frequencies.part_at(runs, 0.0, 0.0).items()}
    typical_draws = {name: np.zeros(1) for name in ("x_res", "x_cap", "x_fet")}
    typical_f3db, typical_q = parts.corners_over_conditions(runs, unit_map, typical, typical_draws, passives)
    q_figures, gradient = q_tails(runs, unit_map, tables, extra_sigmas, passives, args.seed,
                                  (typical_q[0].min(), typical_q[0].max()))
    outcomes, q_outcomes = {}, {}
    for guard, limit_set in limit_sets.items():
        result = judged(every, limit_set, args.seed + 5)
        outcomes[guard] = {}
        for screen in ("corner", "q", "both"):
            held_good = held(found, bounds, screen, guard, "good")
            held_pass = held(found, bounds, screen, guard, "pass")
            outcomes[guard][screen] = tails.screen_outcome(*result[screen], stratum, bounds, held_good,
                                                           held_pass, outside)
        q_outcomes[guard] = []
        for figures in q_figures:
            q_result = judged(figures, limit_set, args.seed + 6)
            good, passed = q_result["q"]
            q_outcomes[guard].append(tails.conditional(passed, ~good))

    # CHECKS
    typical_part = frequencies.part_at(runs, 0.0, 0.0)
    ratio_base, element_rows = elements.element_table(runs, typical_part, tables, chosen["ratio"])
    model_ratio, qscreen_rows = elements.qscreen_check(typical_part)
    checked, errors1, errors2 = checks.check_shift(plain["params"], plain["model1"], plain["model2"], args.seed)
    corner_rows = checks.check_corners(runs, unit_map, tables, data["corners"],
                                       list(population.CHECKS) + data["crossings"], passives)
    printed_rows = checks.against_printed(runs, data["corners"])

    record = os.path.join(HERE, "mutations.md")
    mutations_text = open(record).read().strip() if os.path.isfile(record) else None

    os.makedirs(args.out, exist_ok=True)
    outputs.write_limits(os.path.join(args.out, "limits.txt"), chosen, GENERATOR)
    outputs.histogram(os.path.join(args.out, "count_histogram.png"), verdict, chosen, GENERATOR)
    report.write_report(os.path.join(args.out, "report.md"), {
        "generator": GENERATOR, "seed": args.seed, "parts": args.parts, "data": data, "plain": plain,
        "verdict": verdict, "limit_sets": limit_sets, "chosen": chosen, "untested": untested,
        "tester": shift, "extra_sigmas": extra_sigmas, "spread": spread, "tables": tables, "boxes": found,
        "outside": outside,
        "chosen_strata": chosen_strata,
        "outcomes": outcomes, "q_outcomes": q_outcomes, "q_figures": q_figures, "gradient": gradient,
        "stratum": stratum, "bounds": bounds, "typical_f3db": typical_f3db[0], "typical_q": typical_q[0],
        "ratio_base": ratio_base, "element_rows": element_rows, "model_ratio": model_ratio,
        "qscreen_rows": qscreen_rows, "checked": checked, "errors1": errors1, "errors2": errors2,
        "corner_rows": corner_rows, "printed_rows": printed_rows, "mutations": mutations_text,
    })
    count_lo, count_hi = chosen["count"]
    ratio_lo, ratio_hi = chosen["ratio"]
    print(f"count_lo = {count_lo}, count_hi = {count_hi}, ratio_lo = {ratio_lo}, ratio_hi = {ratio_hi}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
