from concurrent.futures import ProcessPoolExecutor

import numpy as np

import frequencies
import population
import transistors
import twin
from population import CONDITIONS, TESTER

CHUNK = 10_000


# ONE BATCH OF PARTS

def corners_over_conditions(runs, unit_map, params, draws, passives=None):
    """-3 dB corner (transistors) and Q (model) of every part at every condition, parts along the
    first axis."""
    corners, quality = [], []
    for name, (temp, _) in CONDITIONS.items():
        moved = population.at_condition(params, runs[TESTER], runs[name], unit_map[temp])
        scale = transistors.to_transistors(runs, "f3db", draws["x_fet"], name, draws["x_res"], draws["x_cap"],
                                           passives)
        corners.append(twin.f3db(moved) * scale)
        quality.append(twin.quality(moved))
    return np.stack(corners, axis=-1), np.stack(quality, axis=-1)


def oscillations(runs, params, draws, tables, passives=None):
    """fosc of both settings at the tester's condition (transistors) and the model's own."""
    model1, model2 = frequencies.model_oscillation(params, draws, tables)
    fosc1 = model1 * transistors.to_transistors(runs, "fosc1", draws["x_fet"], TESTER, draws["x_res"],
                                                draws["x_cap"], passives)
    fosc2 = model2 * transistors.to_transistors(runs, "fosc2", draws["x_fet"], TESTER, draws["x_res"],
                                                draws["x_cap"], passives)
    return fosc1, fosc2, model1, model2


def evaluate_batch(job):
    runs, unit_map, params, draws, tables, passives = job
    f3db, quality = corners_over_conditions(runs, unit_map, params, draws, passives)
    fosc1, fosc2, model1, model2 = oscillations(runs, params, draws, tables, passives)
    return {"f3db": f3db, "q": quality, "fosc1": fosc1, "fosc2": fosc2, "model1": model1, "model2": model2}


# MANY PARTS ON TWO CORES

def _slice(values, start, stop):
    return {name: np.asarray(value)[start:stop] if np.ndim(value) else value for name, value in values.items()}


def evaluate(runs, unit_map, params, draws, tables, passives=None, workers=frequencies.WORKERS):
    size = len(draws["x_res"])
    jobs = [(runs, unit_map, _slice(params, start, start + CHUNK), _slice(draws, start, start + CHUNK), tables,
             passives) for start in range(0, size, CHUNK)]
    if workers <= 1 or len(jobs) == 1:
        results = [evaluate_batch(job) for job in jobs]
    else:
        with ProcessPoolExecutor(workers) as pool:
            results = list(pool.map(evaluate_batch, jobs))
    return {name: np.concatenate([result[name] for result in results]) for name in results[0]}


def draw_and_evaluate(runs, unit_map, parts, seed, tables, extra_sigmas=None, fixed=None, passives=None):
    params, draws = population.draw(runs, parts, seed, twin.PARAMETERS, extra_sigmas=extra_sigmas, fixed=fixed)
    figures = evaluate(runs, unit_map, params, draws, tables, passives)
    figures["draws"] = draws
    figures["params"] = params
    return figures
