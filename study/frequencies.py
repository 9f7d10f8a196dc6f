from concurrent.futures import ProcessPoolExecutor

import numpy as np

import population
import twin
from population import TESTER

TEST_CELSIUS = 27.0
GRID = np.array([-4.5, -3.0, -1.5, 0.0, 1.5, 3.0, 4.5])
# Damping of setting 2 against typical, as RQ over its typical value, for the shift's Q term
DAMPING = np.array([0.9, 0.95, 1.0, 1.05, 1.1])
WORKERS = 2


# HARMONIC SHIFT
# fosc from a time integration over fosc from the linear equations, on a grid of the resistors'
# and transistors' global spread. The capacitors only scale time, so they are left at typical.
# Setting 2 also takes a term over its damping, because a part far from Q = 0.707 (the Q screen's
# tails and its element table) loads its limiter differently.

def part_at(runs, x_res, x_fet, x_cap=0.0):
    """A part without mismatch at given global draws, through the same path as the population."""
    draws = {"x_res": np.array([x_res]), "x_cap": np.array([x_cap]), "x_fet": np.array([x_fet])}
    params, _ = population.draw(runs, 1, 0, twin.PARAMETERS, fixed=draws, mismatch=False)
    return {name: float(value[0]) for name, value in params.items()}


def shift_of(part, setting, celsius=TEST_CELSIUS):
    linear, _ = twin.fosc(part, setting)
    timed, _ = twin.fosc_transient(part, celsius=celsius, setting=setting)
    return float(timed / linear)


def _shift_job(job):
    part, setting = job
    return shift_of(part, setting)


def run_jobs(jobs, workers=WORKERS):
    if workers <= 1:
        return [_shift_job(job) for job in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(_shift_job, jobs))


def shift_tables(runs, workers=WORKERS):
    """Shift over (x_res, x_fet) for both settings, and setting 2's term over RQ."""
    parts = [part_at(runs, x_res, x_fet) for x_res in GRID for x_fet in GRID]
    typical = part_at(runs, 0.0, 0.0)
    damped = [dict(typical, rq=typical["rq"] * factor) for factor in DAMPING]
    jobs = [(part, 1) for part in parts] + [(part, 2) for part in parts] + [(part, 2) for part in damped]
    values = run_jobs(jobs, workers)
    size = GRID.size ** 2
    first = np.array(values[:size]).reshape(GRID.size, GRID.size)
    second = np.array(values[size:2 * size]).reshape(GRID.size, GRID.size)
    damping = np.array(values[2 * size:])
    linear = [twin.fosc(part, 1)[0] / twin.fosc(part, 2)[0] for part in damped]
    return {"first": first, "second": second, "damping": damping, "damping_ratio": np.array(linear)}


def interpolate(table, x_res, x_fet):
    from scipy.interpolate import RegularGridInterpolator

    lookup = RegularGridInterpolator((GRID, GRID), table, method="cubic")
    points = np.column_stack([np.clip(np.ravel(x_res), GRID[0], GRID[-1]),
                              np.clip(np.ravel(x_fet), GRID[0], GRID[-1])])
    return lookup(points).reshape(np.shape(x_res))


def damping_term(tables, linear_ratio):
    """Setting 2's shift over its value at typical damping, along the linear count ratio."""
    order = np.argsort(tables["damping_ratio"])
    ratio = tables["damping_ratio"][order]
    term = tables["damping"][order] / tables["damping"][list(DAMPING).index(1.0)]
    return np.interp(linear_ratio, ratio, term)


def apply_shift(linear, shift):
    """The oscillation is the linear equations' frequency moved by the limiter's harmonics."""
    return linear * shift


def model_oscillation(params, draws, tables):
    """fosc of both settings from the model's equations with the harmonic shift, at the tester."""
    linear1, conductance1 = twin.fosc(params, 1)
    linear2, conductance2 = twin.fosc(params, 2)
    if np.any(conductance1 <= 0) or np.any(conductance2 <= 0) or np.any(np.isnan(linear1)):
        raise population.StudyError("a part needs a negative limiter conductance to oscillate")
    shift1 = interpolate(tables["first"], draws["x_res"], draws["x_fet"])
    shift2 = (interpolate(tables["second"], draws["x_res"], draws["x_fet"])
              * damping_term(tables, linear1 / linear2))
    return apply_shift(linear1, shift1), apply_shift(linear2, shift2)


# CONDITIONS BETWEEN THE RUNS
# The tester's own temperature and supply lie between the runs, so the fits are interpolated
# linearly in temperature (from 27 C toward -40 or 125 C) and supply (toward 1.62 or 1.98 V), and
# R(T) of the unit along the parabola through its three temperatures.

def _toward(temp, vdd):
    ends = {}
    t_side = "cold" if temp < 27 else "hot"
    v_side = "low_supply" if vdd < 1.8 else "high_supply"
    ends["temp"] = (f"tt_{t_side}", abs(temp - 27.0) / (67.0 if temp < 27 else 98.0))
    ends["vdd"] = (f"tt_{v_side}", abs(vdd - 1.8) / 0.18)
    return ends


def between(runs, temp, vdd):
    """A fitted run at tt at a temperature and supply between the runs."""
    typical = runs[TESTER]
    values = dict(typical)
    for name, share in _toward(temp, vdd).values():
        for key, value in runs[name].items():
            values[key] = values[key] + share * (value - typical[key])
    return values


def resistor_ratio(unit_map, temp):
    temps = np.array(sorted(unit_map))
    return float(np.polyval(np.polyfit(temps, [unit_map[t] for t in temps], 2), temp))
