import numpy as np

import population
from population import CONDITIONS, PROCESS, TESTER

# Figures that the model bench gives for the model and for the transistors, and the run's name
# for each: the -3 dB corner and the oscillation of each setting.
FIGURES = {"f3db": "f3db", "fosc1": "fosc", "fosc2": "fosc2"}


# MODEL TO TRANSISTORS
# Each model bench run gives the model's and the transistors' -3 dB corner and oscillation
# frequencies. A part's figure from the model's equations is multiplied by their ratio, drawn over
# the process like a transistor parameter, over the passives along their mean draw, and moved with
# the condition, so that the good or bad call and the counts stand on the transistors' figures and
# the model only interpolates between runs.

def transistor_ratio(values, figure):
    name = FIGURES[figure]
    return values[f"{name}_transistor_mhz"] / values[f"{name}_model_mhz"]


def process_term(runs, figure, x_fet):
    return population.toward_corner(np.asarray(x_fet, dtype=float),
                                    *(transistor_ratio(runs[name], figure) for name in PROCESS))


def condition_term(runs, figure, condition):
    return transistor_ratio(runs[condition], figure) / transistor_ratio(runs[TESTER], figure)


def passive_term(runs, passives, figure, x_res, x_cap, condition=TESTER):
    """The passives' share of the map, from tt runs with both passives high and low.

    The runs move resistors and capacitors together, so the map follows their mean draw, and a
    part with resistors high and capacitors low sits at its middle. The runs at the condition's
    temperature are taken, at its supply where there are some, else at the nearest temperature.
    """
    x = (np.asarray(x_res, dtype=float) + np.asarray(x_cap, dtype=float)) / 2
    if not passives:
        return np.ones_like(x)
    temp, vdd = CONDITIONS[condition]
    keys = sorted({(t, v) for t, v, _ in passives}, key=lambda key: (abs(key[0] - temp), abs(key[1] - vdd)))
    for t, v in keys:
        if (t, v, "high") in passives and (t, v, "low") in passives:
            break
    else:
        raise population.StudyError("passive runs come without their other direction")
    reference = next((name for name, (ct, cv) in CONDITIONS.items() if ct == t and cv == v), None)
    if reference is None:
        raise population.StudyError(f"no tt run at {t:g} C, {v:g} V for the passive runs there")
    typical = transistor_ratio(runs[reference], figure)
    high = transistor_ratio(runs[passives[(t, v, "high")]], figure) / typical
    low = transistor_ratio(runs[passives[(t, v, "low")]], figure) / typical
    return population.toward_corner(x, 1.0, low, high)


def to_transistors(runs, figure, x_fet, condition=TESTER, x_res=0.0, x_cap=0.0, passives=None):
    x_fet = np.asarray(x_fet, dtype=float)
    return (process_term(runs, figure, x_fet) * condition_term(runs, figure, condition)
            * passive_term(runs, passives, figure, x_res + 0 * x_fet, x_cap + 0 * x_fet, condition))
