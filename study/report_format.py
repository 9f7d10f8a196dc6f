import math

import counts
from population import CONDITIONS


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ppm(value, bound=None):
    text = "n/a" if value is None or math.isnan(value) else f"{1e6 * value:.2f}"
    return text if bound is None else f"{text} (at most {1e6 * bound:.2f})"


def share(value, bound):
    text = "n/a" if math.isnan(value) else f"{100 * value:.3f} %"
    return f"{text} (at most {100 * bound:.3f} %)"


def condition(name):
    temp, vdd = CONDITIONS[name]
    return f"{temp:g} C, {vdd:g} V"


def ratio_text(limit):
    return f"{limit} ({limit / counts.RATIO_UNIT:.4f})"
