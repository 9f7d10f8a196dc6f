import numpy as np

import counts
import frequencies
import transistors
import twin

ELEMENTS = ("r2", "r3", "rq", "c1", "c2", "ry")

# The transistors' figures of CI's qscreen bench at da50506 (README, "Q screen" table), at tt,
# ss_cold and ff_hot: the ratio's move in % for one element moved, and the ratio read at Q +-10 %.
QSCREEN_ROWS = (
    ("q_sign_rq", "rq", 0.9, "move", (39.8, 39.4, 39.4)),
    ("q_sign_r2", "r2", 0.8, "move", (-9.6, -9.6, -9.4)),
    ("q_sign_r3", "r3", 0.8, "move", (-9.5, -9.5, -9.3)),
    ("q_sign_c1", "c1", 1.2, "move", (-6.1, -6.0, -6.2)),
    ("q_sign_c2", "c2", 1.2, "move", (9.9, 9.8, 10.3)),
    ("q_high_reads", "rq", 1.1, "ratio", (1.256, 1.260, 1.251)),
    ("q_low_reads", "c1", 0.81, "ratio", (1.612, 1.614, 1.611)),
)


def moved(part, element, factor):
    return dict(part, **{element: part[element] * factor})


def ratio_of(runs, part, tables):
    """Count ratio of one part at the tester, through the same shift and map as the population."""
    draws = {"x_res": np.zeros(1), "x_fet": np.zeros(1), "x_cap": np.zeros(1)}
    arrays = {name: np.array([value]) for name, value in part.items()}
    model1, model2 = frequencies.model_oscillation(arrays, draws, tables)
    scale = (transistors.to_transistors(runs, "fosc1", np.zeros(1))
             / transistors.to_transistors(runs, "fosc2", np.zeros(1)))
    return float((model1 / model2 * scale)[0])


def quality_error(part, typical):
    arrays = {name: np.array([value]) for name, value in part.items()}
    reference = {name: np.array([value]) for name, value in typical.items()}
    return float(twin.quality(arrays)[0] / twin.quality(reference)[0] - 1)


def leaving(runs, typical, tables, element, limit, upward, iterations=40):
    """The element's factor at which the ratio reaches a limit, moving the element one way."""
    low, high = (1.0, 1.4) if upward else (0.75, 1.0)
    target = limit / counts.RATIO_UNIT

    # A part that does not oscillate in setting 2 reads no count and fails high.
    def beyond(factor):
        ratio = ratio_of(runs, moved(typical, element, factor), tables)
        return ratio - target if np.isfinite(ratio) else np.inf

    start, end = beyond(low), beyond(high)
    if np.sign(start) == np.sign(end):
        return None
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        value = beyond(middle)
        if np.sign(value) == np.sign(start):
            low, start = middle, value
        else:
            high = middle
    return float(np.sqrt(low * high))


def element_table(runs, typical, tables, ratio_limits):
    """For each element, the moves at which the ratio leaves its limits and the Q error there."""
    rows = []
    base = ratio_of(runs, typical, tables)
    for element in ELEMENTS:
        for upward in (False, True):
            for limit in ratio_limits:
                factor = leaving(runs, typical, tables, element, limit, upward)
                if factor is None:
                    continue
                rows.append({"element": element, "factor": factor, "limit": limit,
                             "q_error": quality_error(moved(typical, element, factor), typical)})
    return base, rows


def _timed(job):
    part, setting = job
    return twin.fosc_transient(part, frequencies.TEST_CELSIUS, setting)[0]


def qscreen_check(typical, workers=frequencies.WORKERS):
    """The qscreen bench's element moves in the model's equations, timed in full (model, tt)."""
    from concurrent.futures import ProcessPoolExecutor

    partset = [typical] + [moved(typical, element, factor) for _, element, factor, _, _ in QSCREEN_ROWS]
    jobs = [(part, setting) for part in partset for setting in (1, 2)]
    with ProcessPoolExecutor(workers) as pool:
        timed = list(pool.map(_timed, jobs))
    ratios = [timed[2 * k] / timed[2 * k + 1] for k in range(len(partset))]
    rows = []
    for (name, element, factor, kind, transistor), ratio, part in zip(QSCREEN_ROWS, ratios[1:], partset[1:]):
        model = 100 * (ratio / ratios[0] - 1) if kind == "move" else ratio
        rows.append({"row": name, "element": element, "factor": factor, "kind": kind, "model": float(model),
                     "transistors": transistor, "q_error": quality_error(part, typical)})
    return float(ratios[0]), rows
