import numpy as np

import counts
import frequencies
import population
import transistors
import twin
from population import CONDITIONS, TESTER

GUARD_SIGMAS = 3
GUARDS = (0, 1, 2, 3)

# The tester's own condition: a production handler holds the junction at 27 +- 3 C and the supply
# at 1.8 V +- 1 %.
TESTER_CELSIUS = (27.0, 3.0)
TESTER_SUPPLY = (1.8, 0.018)


# LIMIT RULE

def medians_and_margins(figure, guard):
    """Median of each ratio and its guard band, guard times its relative sigma."""
    medians = [float(np.median(value)) for value in figure]
    margins = [guard * float(np.std(value) / np.mean(value)) for value in figure]
    return medians, margins


def count_rule(fosc, f3db, guard=GUARD_SIGMAS, tester=(0.0, 0.0)):
    """Count limits from the medians of fosc over the highest and the lowest corner, each moved in
    by `guard` sigmas of that ratio and by the tester's worst count shift toward it."""
    medians, margins = medians_and_margins(counts.window_ratios(fosc, f3db), guard)
    limits = counts.set_limits(*medians, margins[0] + tester[0], margins[1] + tester[1])
    return limits, medians, margins


def ratio_rule(fosc1, fosc2, quality, guard=GUARD_SIGMAS, tester=(0.0, 0.0)):
    """Ratio limits from the medians of the count ratio over the ideal ratio at the highest and at
    the lowest Q, each moved in likewise."""
    ratio = np.asarray(fosc1) / np.asarray(fosc2)
    figure = (ratio / counts.ideal_ratio(quality.max(axis=-1)), ratio / counts.ideal_ratio(quality.min(axis=-1)))
    medians, margins = medians_and_margins(figure, guard)
    limits = counts.set_ratio_limits(*medians, margins[0] + tester[0], margins[1] + tester[1])
    return limits, medians, margins


def all_limits(figures, guard, tester):
    counted, count_medians, count_margins = count_rule(figures["fosc1"], figures["f3db"], guard, tester["count"])
    ratio, ratio_medians, ratio_margins = ratio_rule(figures["fosc1"], figures["fosc2"], figures["q"], guard,
                                                     tester["ratio"])
    return {"count": counted, "ratio": ratio, "count_medians": count_medians, "count_margins": count_margins,
            "ratio_medians": ratio_medians, "ratio_margins": ratio_margins, "guard": guard}


# TESTER'S OWN CONDITION

def tester_corners():
    temp, temp_tolerance = TESTER_CELSIUS
    vdd, vdd_tolerance = TESTER_SUPPLY
    return [(temp + a * temp_tolerance, vdd + b * vdd_tolerance) for a in (-1, 1) for b in (-1, 1)]


def fosc_at(runs, unit_map, part, draws, tables, temp, vdd, passives=None):
    """fosc of both settings of parts at a temperature and supply between the runs (transistors).

    The harmonic shift is the one at 27 C, because the limiter's shape moves little over a few
    kelvin."""
    moved_run = frequencies.between(runs, temp, vdd)
    moved = population.at_condition(part, runs[TESTER], moved_run, frequencies.resistor_ratio(unit_map, temp))
    model1, model2 = frequencies.model_oscillation(moved, draws, tables)
    result = []
    for model, figure in ((model1, "fosc1"), (model2, "fosc2")):
        term = transistors.transistor_ratio(moved_run, figure) / transistors.transistor_ratio(runs[TESTER], figure)
        scale = transistors.to_transistors(runs, figure, draws["x_fet"], TESTER, draws["x_res"], draws["x_cap"],
                                           passives)
        result.append(model * scale * term)
    return result


def tester_shift(runs, unit_map, tables, passives=None):
    """Worst share by which a count and the ratio move over the tester's condition, on parts at
    the process and passive corners and typical. Each limit moves inwards by the shift toward it."""
    grid = [(x_pass, x_fet) for x_pass in (-3.0, 0.0, 3.0) for x_fet in (-3.0, 0.0, 3.0)]
    fixed = {"x_res": np.array([g[0] for g in grid]), "x_cap": np.array([g[0] for g in grid]),
             "x_fet": np.array([g[1] for g in grid])}
    part, draws = population.draw(runs, len(grid), 0, twin.PARAMETERS, fixed=fixed, mismatch=False)
    nominal1, nominal2 = fosc_at(runs, unit_map, part, draws, tables, TESTER_CELSIUS[0], TESTER_SUPPLY[0], passives)
    count_shift, ratio_shift, rows = [], [], []
    for temp, vdd in tester_corners():
        fosc1, fosc2 = fosc_at(runs, unit_map, part, draws, tables, temp, vdd, passives)
        count_shift.append(nominal1 / fosc1 - 1)
        ratio_shift.append((fosc1 / fosc2) / (nominal1 / nominal2) - 1)
        rows.append((temp, vdd, float(np.max(np.abs(nominal1 / fosc1 - 1))),
                     float(np.max(np.abs((fosc1 / fosc2) / (nominal1 / nominal2) - 1)))))
    count_shift, ratio_shift = np.array(count_shift), np.array(ratio_shift)
    return {
        # A count that rises at the tester lets a part below count_lo pass, so count_lo moves up.
        "count": (max(float(count_shift.max()), 0.0), max(float(-count_shift.min()), 0.0)),
        "ratio": (max(float(ratio_shift.max()), 0.0), max(float(-ratio_shift.min()), 0.0)),
        "rows": rows,
    }


def no_tester_shift():
    return {"count": (0.0, 0.0), "ratio": (0.0, 0.0), "rows": []}


def tester_condition():
    return CONDITIONS[TESTER]
