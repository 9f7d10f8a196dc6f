import numpy as np

import frequencies
import population
import records
import transistors
import twin
from population import CONDITIONS


# CORNERS REBUILT FROM THE POPULATION'S PATH

def rebuilt(runs, unit_map, tables, definition, passives=None):
    """-3 dB corner and both oscillations (transistors, MHz) of the part that the study puts at a
    corner: process and passives at 3 sigma, moved to the corner's condition."""
    x_res, x_cap, x_fet = records.draws_of(definition)
    condition = records.condition_of(definition)
    part = frequencies.part_at(runs, x_res, x_fet, x_cap)
    arrays = {name: np.array([value]) for name, value in part.items()}
    draws = {"x_res": np.array([x_res]), "x_cap": np.array([x_cap]), "x_fet": np.array([x_fet])}
    moved = population.at_condition(arrays, runs[population.TESTER], runs[condition],
                                     unit_map[CONDITIONS[condition][0]])
    model1, model2 = frequencies.model_oscillation(moved, draws, tables)

    def mapped(figure):
        return transistors.to_transistors(runs, figure, draws["x_fet"], condition, draws["x_res"], draws["x_cap"],
                                          passives)[0]

    return {
        "f3db": float(twin.f3db(moved)[0] * mapped("f3db")) / 1e6,
        "fosc1": float(model1[0] * mapped("fosc1")) / 1e6,
        "fosc2": float(model2[0] * mapped("fosc2")) / 1e6,
    }


def check_corners(runs, unit_map, tables, corners, names, passives=None):
    """Each corner rebuilt against the transistors' figures of the model bench run there."""
    rows = []
    for name in names:
        built = rebuilt(runs, unit_map, tables, corners[name], passives)
        values = runs[name]
        measured = {"f3db": values["f3db_transistor_mhz"], "fosc1": values["fosc_transistor_mhz"],
                    "fosc2": values["fosc2_transistor_mhz"]}
        row = {"corner": name, "built": built, "transistors": measured}
        row["errors"] = {key: 100 * (built[key] / measured[key] - 1) for key in measured}
        ratio = built["fosc1"] / built["fosc2"]
        row["errors"]["ratio"] = 100 * (ratio / values["ratio_transistor"] - 1)
        rows.append(row)
    return rows


# EQUATIONS AGAINST THE MODEL'S OWN FIGURES

def _printed_job(job):
    name, values, celsius = job
    fosc1, _ = twin.fosc_transient(values, celsius, 1)
    fosc2, _ = twin.fosc_transient(values, celsius, 2)
    return {"run": name, "f3db": float(twin.f3db(values)) / 1e6, "fosc1": fosc1 / 1e6, "fosc2": fosc2 / 1e6}


def against_printed(runs, corners, workers=frequencies.WORKERS):
    """The study's equations with each run's fitted parameters against the figures that the model
    bench printed for the compiled model in the same run."""
    from concurrent.futures import ProcessPoolExecutor

    jobs = [(name, runs[name], corners[name]["temp"]) for name in runs if name in corners]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(_printed_job, jobs))
    for row in results:
        values = runs[row["run"]]
        row["errors"] = {
            "f3db": 100 * (row["f3db"] / values["f3db_model_mhz"] - 1),
            "fosc1": 100 * (row["fosc1"] / values["fosc_model_mhz"] - 1),
            "fosc2": 100 * (row["fosc2"] / values["fosc2_model_mhz"] - 1),
            "ratio": 100 * ((row["fosc1"] / row["fosc2"]) / values["ratio_model"] - 1),
        }
    return results


# INTERPOLATED SHIFT AGAINST FULL INTEGRATIONS

def _full_job(job):
    part, setting = job
    timed, _ = twin.fosc_transient(part, celsius=frequencies.TEST_CELSIUS, setting=setting)
    return timed


def check_shift(params, model1, model2, seed, size=6, workers=frequencies.WORKERS):
    from concurrent.futures import ProcessPoolExecutor

    chosen = np.random.default_rng(seed + 2).choice(model1.size, size, replace=False)
    parts = [{name: float(np.asarray(value)[index]) for name, value in params.items()} for index in chosen]
    jobs = [(part, 1) for part in parts] + [(part, 2) for part in parts]
    with ProcessPoolExecutor(workers) as pool:
        timed = np.array(list(pool.map(_full_job, jobs)))
    return chosen, model1[chosen] / timed[:size] - 1, model2[chosen] / timed[size:] - 1
