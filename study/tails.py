import math

import numpy as np
from scipy.stats import beta, norm

import counts
import population

# Strata of the passives' coordinate u, which moves the RC product and with it f0: the body
# |u| < LEVELS[0] and shells between the levels on each side. A stratum whose box holds (every part
# in it good and passing) is bounded by the box; every other one gets draws of its own.
LEVELS = (2.0, 2.25, 2.5, 2.75, 3.0, 3.25, 3.5, 4.0, 4.5)
# Draws of a stratum: TAIL_PARTS for a mass of MASS_UNIT, at least half and at most four times
# that, so that the heavy strata near the body do not set the bound alone.
TAIL_PARTS = 10_000
MASS_UNIT = 1e-3
# Every other draw of a part in the box lies within this many sigmas.
BOX_SIGMAS = 6.0
BOX_V = np.linspace(-6.0, 6.0, 7)
BOX_FET = np.array([-6.0, -3.0, 0.0, 3.0, 6.0])
# The Q tails begin at this share of the typical part's distance to the Q window's end.
Q_TAIL_START = 1.0
Q_TAIL_PARTS = 5_000
CONFIDENCE = 0.95
FAR = 8.0


# PASSIVES' COORDINATES
# u runs along the RC product (both passives low: f0 high), v across it. Both are standard normal
# because they are a rotation of x_res and x_cap.

def axes():
    resistor = (population.RES_HIGH + population.RES_LOW) / 6
    capacitor = (population.CAP_HIGH + population.CAP_LOW) / 6
    norm_ = math.hypot(resistor, capacitor)
    return resistor / norm_, capacitor / norm_


def to_uv(x_res, x_cap):
    a, b = axes()
    return a * x_res + b * x_cap, -b * x_res + a * x_cap


def from_uv(u, v):
    a, b = axes()
    return a * u - b * v, b * u + a * v


def probability(low, high):
    """Standard normal mass between low and high, from the nearer tail for precision."""
    if low >= 0:
        return float(norm.sf(low) - norm.sf(high))
    return float(norm.cdf(high) - norm.cdf(low))


def truncated(low, high, size, rng):
    """Standard normal draws between low and high, by the inverse of the tail's distribution.

    Far out the tail's mass underflows, so beyond FAR the draw is low plus an exponential overshoot
    of rate low, kept with probability exp(-x^2/2): the exact tail, by rejection."""
    if low >= FAR and math.isinf(high):
        drawn = np.empty(0)
        while drawn.size < size:
            overshoot = rng.exponential(1 / low, size)
            drawn = np.concatenate([drawn, overshoot[rng.random(size) < np.exp(-overshoot ** 2 / 2)]])
        return low + drawn[:size]
    if low >= 0:
        return norm.isf(norm.sf(low) - rng.random(size) * (norm.sf(low) - norm.sf(high)))
    return -truncated(-high, -low, size, rng)


def strata():
    """Strata of u from the far low tail to the far high tail, the body among them."""
    edges = [-math.inf] + [-level for level in LEVELS[::-1]] + list(LEVELS) + [math.inf]
    return tuple(zip(edges[:-1], edges[1:]))


def stratum_of(u, bounds):
    index = np.full(np.shape(u), -1)
    for k, (low, high) in enumerate(bounds):
        index[(u > low) & (u <= high)] = k
    return index


def draws_for(mass, parts=None):
    parts = TAIL_PARTS if parts is None else parts
    return int(parts * min(max(mass / MASS_UNIT, 0.5), 4.0))


def tail_draws(strata, stratum, size, seed):
    rng = np.random.default_rng(seed)
    low, high = strata[stratum]
    u = truncated(low, high, size, rng)
    v = rng.standard_normal(size)
    x_res, x_cap = from_uv(u, v)
    return {"x_res": x_res, "x_cap": x_cap}


# BOX OF THE BODY
# Inside the box every part's figures are bounded by the box's points and the mismatch's
# sensitivity there, taken as linear; outside it lies a share of at most box_outside().

def box_outside(mismatch_terms):
    return (2 + mismatch_terms) * 2 * float(norm.sf(BOX_SIGMAS))


def box_draws(mismatch_names, u):
    """Points of the box at one value of u, each with a part at zero mismatch and one part for each
    mismatch term at +1 sigma. Returns the fixed draws, the number of points and the parts at each."""
    points = [(v, fet) for v in BOX_V for fet in BOX_FET]
    rows = []
    for v, fet in points:
        for term in [None] + list(mismatch_names):
            rows.append((v, fet, term))
    x_res, x_cap = from_uv(np.full(len(rows), float(u)), np.array([row[0] for row in rows]))
    fixed = {"x_res": x_res, "x_cap": x_cap, "x_fet": np.array([row[1] for row in rows])}
    for name in mismatch_names:
        fixed["m_" + name] = np.array([1.0 if row[2] == name else 0.0 for row in rows])
    return fixed, len(points), len(mismatch_names) + 1


def box_range(value, points, width):
    """Lowest and highest value over the box for each point's nominal and linear sensitivities."""
    value = np.asarray(value, dtype=float).reshape(points, width, *np.shape(value)[1:])
    nominal = value[:, 0]
    spread = BOX_SIGMAS * np.abs(value[:, 1:] - nominal[:, None]).sum(axis=1)
    return (nominal - spread).min(axis=0), (nominal + spread).max(axis=0)


# ESTIMATES WITH BOUNDS

def upper(failures, trials, confidence):
    if trials <= 0:
        return 1.0
    if failures >= trials:
        return 1.0
    return float(beta.ppf(confidence, failures + 1, trials - failures))


def lower(failures, trials, confidence):
    if trials <= 0 or failures <= 0:
        return 0.0
    return float(beta.ppf(1 - confidence, failures, trials - failures + 1))


def stratified(event, stratum, weights, held, outside, confidence):
    """Share of an event over the strata: estimate, lower and upper bound.

    held[k] is True where the box shows that no part of stratum k within it has the event, so the
    stratum adds at most its share outside the box, and None where the stratum is sampled. The
    confidence is split over the sampled strata.
    """
    event = np.asarray(event, dtype=bool)
    sampled = [k for k in range(len(weights)) if held[k] is None]
    each = 1 - (1 - confidence) / max(len(sampled), 1)
    estimate = low = high = 0.0
    for k, mass in enumerate(weights):
        if held[k] is not None:
            high += mass * outside
            continue
        chosen = stratum == k
        trials, hits = int(chosen.sum()), int(event[chosen].sum())
        if trials == 0:
            raise ValueError(f"stratum {k} has no draws")
        estimate += mass * hits / trials
        low += mass * lower(hits, trials, each)
        high += mass * upper(hits, trials, each)
    return estimate, low, min(high, 1.0)


def strata_weights(bounds):
    return [probability(low, high) for low, high in bounds]


def screen_outcome(good, passed, stratum, bounds, held_good, held_pass, outside):
    """Escape per passed part and per bad part, and yield loss per good part, with 95 % bounds.

    held_good and held_pass say for each stratum whether its box holds every part good, or every
    part passing, and None where it is sampled. Each ratio takes its numerator's upper bound and
    its denominator's lower bound, each at 97.5 %.
    """
    weights = strata_weights(bounds)
    half = 1 - (1 - CONFIDENCE) / 2
    escape = stratified(passed & ~good, stratum, weights, held_good, outside, half)
    loss = stratified(good & ~passed, stratum, weights, held_pass, outside, half)
    bad = stratified(~good, stratum, weights, held_good, outside, half)
    failed = stratified(~passed, stratum, weights, held_pass, outside, half)
    shipped = (1 - failed[0], 1 - failed[2], 1 - failed[1])
    kept = (1 - bad[0], 1 - bad[2], 1 - bad[1])

    def ratio(numerator, denominator):
        value = numerator[0] / denominator[0] if denominator[0] > 0 else math.nan
        bound = min(numerator[2] / denominator[1], 1.0) if denominator[1] > 0 else 1.0
        return value, bound

    return {
        "escape_passed": ratio(escape, shipped), "escape_bad": ratio(escape, bad), "loss": ratio(loss, kept),
        "escape": escape, "bad": bad, "escapes": int((passed & ~good).sum()),
        "losses": int((good & ~passed).sum()), "bad_parts": int((~good).sum()),
    }


# Q TAILS
# Q moves with the mismatch alone, so its tails lie tens of sigmas out along Q's gradient in the
# mismatch terms. Draws there take the coordinate along the gradient from its normal tail beyond
# a start just short of the window's end, and every other term from its own distribution. The
# tail's mass falls so fast that its draws sit within a few hundredths of a sigma of the start.

def q_tail_draws(gradient, start, size, seed, names):
    rng = np.random.default_rng(seed)
    direction = np.asarray(gradient, dtype=float) / np.linalg.norm(gradient)
    along = truncated(start, math.inf, size, rng)
    others = rng.standard_normal((size, direction.size))
    others -= np.outer(others @ direction, direction)
    values = others + np.outer(along, direction)
    return {"m_" + name: values[:, k] for k, name in enumerate(names)}, float(norm.logsf(start) / math.log(10))


def conditional(event, given, confidence=CONFIDENCE):
    """Share of `given` parts with the event, with its upper bound."""
    trials, hits = int(given.sum()), int((event & given).sum())
    return (hits / trials if trials else math.nan), upper(hits, trials, confidence), hits, trials


def passes_quantised(true1, true2, limits):
    """Pass of the counter for every start phase, from the true counts: each count reads its floor
    or one more."""
    count_lo, count_hi = limits["count"]
    ratio_lo, ratio_hi = limits["ratio"]
    count_sure = (np.floor(true1) >= count_lo) & (np.floor(true1) + 1 <= count_hi)
    low_ratio = (np.floor(true2)) / (np.floor(true1) + 1)
    high_ratio = (np.floor(true2) + 1) / np.floor(true1)
    ratio_sure = (low_ratio * counts.RATIO_UNIT >= ratio_lo) & (high_ratio * counts.RATIO_UNIT <= ratio_hi)
    return count_sure, ratio_sure
