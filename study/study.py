import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import counts  # noqa: E402
import population  # noqa: E402
import twin  # noqa: E402
from population import CONDITIONS, PROCESS, TESTER, StudyError  # noqa: E402

GENERATOR = "study/study.py (make study)"
PARTS = 100_000
SEED = 1
TEST_CELSIUS = 27.0
GUARD_SIGMAS = 3

# Figures of each model bench run beside the fitted parameters
FIGURES = ("f3db_model_mhz", "f3db_transistor_mhz", "fosc_model_mhz", "fosc_transistor_mhz")

# Parts on which the interpolated harmonic shift is checked against a full integration
CHECKED_PARTS = 8
GRID = np.array([-4.5, -3.0, -1.5, 0.0, 1.5, 3.0, 4.5])


# INPUTS

def read_runs(folder):
    runs = {run: population.read_parameters(os.path.join(folder, run + ".txt")) for run in population.RUNS}
    population.check_parameters(runs, twin.PARAMETERS + FIGURES)
    return runs


def read_unit_map(path):
    rows = population.read_unit_record(path)
    temperatures = tuple(sorted({temp for temp, _ in CONDITIONS.values()}))
    return population.resistor_map(rows, "tt", temperatures), population.map_spread(rows, temperatures), rows


def read_mismatch(path):
    """Per-sample -3 dB corner and oscillation frequency of the osc bench's mismatch run, in MHz."""
    if not os.path.isfile(path):
        raise StudyError(f"missing mismatch record {path}")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    try:
        table = np.genfromtxt(lines, delimiter=",", names=True, dtype=None, encoding="utf-8")
    except ValueError as error:
        raise StudyError(f"{path}: unreadable: {error}") from error
    names = table.dtype.names or ()
    for column in ("sample", "f3db_mhz", "osc_mhz"):
        if column not in names:
            raise StudyError(f"{path}: no column {column}")
    f3db = np.atleast_1d(table["f3db_mhz"]).astype(float)
    fosc = np.atleast_1d(table["osc_mhz"]).astype(float)
    if f3db.size < 4 or not (np.all(np.isfinite(f3db)) and np.all(np.isfinite(fosc))):
        raise StudyError(f"{path}: expected at least four samples with finite values")
    if np.any(f3db <= 0) or np.any(fosc <= 0):
        raise StudyError(f"{path}: frequencies must be positive")
    return f3db, fosc


# MODEL TO TRANSISTORS
# Each model bench run gives the model's and the transistors' -3 dB corner and oscillation
# frequency. A part's figure from the model's equations is scaled by their ratio, drawn over the
# process like a transistor parameter and moved with the condition, so that the good or bad call
# and the count stand on the transistors' figures and the model only interpolates between runs.

def transistor_ratio(values, figure):
    return values[f"{figure}_transistor_mhz"] / values[f"{figure}_model_mhz"]


def to_transistors(runs, figure, x_fet, condition=TESTER):
    process = population.toward_corner(np.asarray(x_fet, dtype=float),
                                       *(transistor_ratio(runs[name], figure) for name in PROCESS))
    return process * transistor_ratio(runs[condition], figure) / transistor_ratio(runs[TESTER], figure)


def corners_over_conditions(runs, unit_map, params, x_fet):
    """-3 dB corner of every part at every condition, parts along the first axis."""
    columns = []
    for name, (temp, _) in CONDITIONS.items():
        moved = population.at_condition(params, runs[TESTER], runs[name], unit_map[temp])
        columns.append(twin.f3db(moved) * to_transistors(runs, "f3db", x_fet, name))
    return np.stack(columns, axis=-1)


# HARMONIC SHIFT OF THE OSCILLATION

def shift_grid(runs):
    """fosc from a time integration over fosc from the linear equations, on a grid of the
    resistors' and transistors' global spread. The capacitors only scale time, so they are left
    at typical."""
    shift = np.empty((GRID.size, GRID.size))
    for i, x_res in enumerate(GRID):
        for j, x_fet in enumerate(GRID):
            params = part_at(runs, x_res, x_fet)
            linear, _ = twin.fosc(params)
            timed, _ = twin.fosc_transient(params, celsius=TEST_CELSIUS)
            shift[i, j] = timed / linear
    return shift


def part_at(runs, x_res, x_fet, x_cap=0.0):
    """A part without mismatch at given global draws, through the same path as the population."""
    draws = {"x_res": np.array([x_res]), "x_cap": np.array([x_cap]), "x_fet": np.array([x_fet])}
    params, _ = population.draw(runs, 1, 0, twin.PARAMETERS, fixed=draws, mismatch=False)
    return {name: float(value[0]) for name, value in params.items()}


def interpolate_shift(shift, x_res, x_fet):
    from scipy.interpolate import RegularGridInterpolator

    lookup = RegularGridInterpolator((GRID, GRID), shift, method="cubic")
    points = np.column_stack([np.clip(x_res, GRID[0], GRID[-1]), np.clip(x_fet, GRID[0], GRID[-1])])
    return lookup(points)


# STUDY

def evaluate(runs, unit_map, parts, seed, extra_sigmas=None):
    params, draws = population.draw(runs, parts, seed, twin.PARAMETERS, extra_sigmas=extra_sigmas)
    f3db = corners_over_conditions(runs, unit_map, params, draws["x_fet"])
    linear, conductance = twin.fosc(params)
    if np.any(conductance <= 0):
        raise StudyError("a part needs a negative limiter conductance to oscillate")
    shift = shift_grid(runs)
    model_fosc = linear * interpolate_shift(shift, draws["x_res"], draws["x_fet"])
    fosc = model_fosc * to_transistors(runs, "fosc", draws["x_fet"])
    phase = np.random.default_rng(seed + 1).random(parts)
    return params, draws, f3db, fosc, model_fosc, phase, shift


def check_shift(params, model_fosc, seed):
    """Full integrations of a few parts against the population's interpolated shift."""
    chosen = np.random.default_rng(seed + 2).choice(model_fosc.size, CHECKED_PARTS, replace=False)
    errors = []
    for index in chosen:
        part = {name: float(np.asarray(value)[index]) for name, value in params.items()}
        timed, _ = twin.fosc_transient(part, celsius=TEST_CELSIUS)
        errors.append(model_fosc[index] / timed - 1)
    return chosen, np.array(errors)


def check_corners(runs, unit_map):
    """The signoff corners rebuilt from the process at 27 C and the drift at tt, against the
    transistors' and the fitted model's corner in the runs at those corners."""
    rows = []
    for name, (condition, x_passive, x_fet) in population.CHECKS.items():
        part = part_at(runs, x_passive, x_fet, x_cap=x_passive)
        moved = population.at_condition(part, runs[TESTER], runs[condition], unit_map[CONDITIONS[condition][0]])
        model = float(twin.f3db(moved))
        rows.append({
            "corner": name,
            "rebuilt_model_mhz": model / 1e6,
            "fitted_model_mhz": float(twin.f3db(runs[name])) / 1e6,
            "rebuilt_mhz": model * float(to_transistors(runs, "f3db", x_fet, condition)) / 1e6,
            "transistor_mhz": runs[name]["f3db_transistor_mhz"],
        })
    return rows


def transistor_mismatch(runs, sample_f3db, sample_fosc, seed, parts=20_000):
    """Extra mismatch of the damping branch that brings the model's spread of fosc / f3db up to
    the osc bench's, at the upper 95 % bound of its sample sigma.

    The network's own mismatch is already drawn from the kit's coefficients. What the transistors
    add to the spread of the ratio comes mostly from the OTAs' excess phase, which moves Q, and a
    change of Q moves the -3 dB corner and not the oscillation.
    """
    from scipy.stats import chi2

    samples = sample_f3db.size
    ratio = sample_fosc / sample_f3db
    measured = np.std(ratio, ddof=1) / np.mean(ratio)
    bound = measured * np.sqrt((samples - 1) / chi2.ppf(0.05, samples - 1))

    fixed = {name: np.zeros(parts) for name in ("x_res", "x_cap", "x_fet")}
    params, _ = population.draw(runs, parts, seed + 3, twin.PARAMETERS, fixed=fixed)
    linear, _ = twin.fosc(params)
    network = np.std(linear / twin.f3db(params)) / np.mean(linear / twin.f3db(params))

    typical = part_at(runs, 0.0, 0.0)
    moved = dict(typical, rq=typical["rq"] * 1.001)
    sensitivity = abs(np.log(twin.f3db(moved) / twin.f3db(typical))) / np.log(1.001)
    residual = np.sqrt(max(bound ** 2 - network ** 2, 0.0))
    summary = {
        "samples": samples,
        "mean_ratio": float(np.mean(ratio)),
        "measured": float(measured),
        "bound": float(bound),
        "network": float(network),
        "sensitivity": float(sensitivity),
        "rq_sigma": float(residual / sensitivity),
    }
    return {"rq": summary["rq_sigma"]} if residual > 0 else {}, summary


def limits_of(fosc, f3db):
    """Count limits from the medians of fosc over the highest and the lowest corner, each moved in
    by GUARD_SIGMAS of that ratio's relative sigma."""
    to_highest, to_lowest = counts.window_ratios(fosc, f3db)
    margins = [GUARD_SIGMAS * float(np.std(ratio) / np.mean(ratio)) for ratio in (to_highest, to_lowest)]
    ratios = [float(np.median(to_highest)), float(np.median(to_lowest))]
    return counts.set_limits(*ratios, *margins), ratios, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description="count limits of the oscillation test")
    parser.add_argument("--inputs", default=os.path.join(HERE, "inputs"))
    parser.add_argument("--out", default=HERE)
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        runs = read_runs(args.inputs)
        unit_map, unit_spread, unit_rows = read_unit_map(os.path.join(args.inputs, "resistor_unit.csv"))
        sample_f3db, sample_fosc = read_mismatch(os.path.join(args.inputs, "osc_mismatch.csv"))
        network = population.read_parameters(os.path.join(args.inputs, "network.txt"))
        missing = [name for name in population.UNIT_SIZES if name not in network]
        if missing:
            raise StudyError(f"network.txt: missing {', '.join(missing)}")
        with open(os.path.join(args.inputs, "runs.md")) as handle:
            inputs_text = handle.read().strip()
    except (StudyError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    import report

    extra_sigmas, spread = transistor_mismatch(runs, sample_f3db, sample_fosc, args.seed)
    params, draws, f3db, fosc, model_fosc, phase, shift = evaluate(runs, unit_map, args.parts, args.seed,
                                                                   extra_sigmas)
    (count_lo, count_hi), ratios, margins = limits_of(fosc, f3db)
    readings = counts.count(fosc, phase)
    good = counts.is_good(f3db)
    passed = counts.passes(readings, count_lo, count_hi)
    result = counts.outcome(good, passed)

    # The same rule with the window at 27 C and 1.8 V alone, judged against the whole range
    tester = list(CONDITIONS).index(TESTER)
    alone, _, _ = limits_of(fosc, f3db[:, tester:tester + 1])
    alone_result = counts.outcome(good, counts.passes(readings, *alone))

    checked, errors = check_shift(params, model_fosc, args.seed)
    median_ratio = float(np.median(fosc / f3db[:, tester]))
    typical = {name: np.array([value]) for name, value in part_at(runs, 0.0, 0.0).items()}
    typical_corners = corners_over_conditions(runs, unit_map, typical, np.zeros(1))[0]

    os.makedirs(args.out, exist_ok=True)
    report.write_limits(os.path.join(args.out, "limits.txt"), count_lo, count_hi, GENERATOR)
    report.histogram(os.path.join(args.out, "count_histogram.png"), readings, good, count_lo, count_hi,
                     GENERATOR)
    report.write_report(os.path.join(args.out, "report.md"), {
        "generator": GENERATOR, "seed": args.seed, "result": result, "ratios": ratios,
        "guard": GUARD_SIGMAS, "margins": margins, "count_lo": count_lo, "count_hi": count_hi, "good": good,
        "passed": passed, "params": params, "draws": draws, "f3db": f3db, "fosc": fosc,
        "readings": readings, "extra_sigmas": extra_sigmas, "spread": spread, "median_ratio": median_ratio,
        "inputs_text": inputs_text, "grid": GRID, "shift": shift, "checked": checked, "errors": errors,
        "runs": runs, "unit_map": unit_map, "unit_spread": unit_spread, "unit_rows": unit_rows,
        "alone": alone, "alone_result": alone_result, "checks": check_corners(runs, unit_map),
        "typical_corners": typical_corners, "network": network,
    })
    print(f"count_lo = {count_lo}, count_hi = {count_hi}, escapes {result['escapes']}, "
          f"losses {result['losses']} of {result['parts']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
