import math
import os

import numpy as np

NETWORK = ("r1", "r2", "r3", "rq", "rx", "ry", "rx2", "rl", "c1", "c2")
RESISTORS = ("r1", "r2", "r3", "rq", "rx", "ry", "rx2", "rl")
CAPACITORS = ("c1", "c2")

# Model bench runs: the transistors' process at the tester's condition, 27 C and 1.8 V with
# typical passives, and tt at the ends of the temperature and supply range.
PROCESS = ("tt", "ss_nominal", "ff_nominal")
CONDITIONS = {
    "tt_cold_low_supply": (-40.0, 1.62),
    "tt_cold": (-40.0, 1.8),
    "tt_cold_high_supply": (-40.0, 1.98),
    "tt_low_supply": (27.0, 1.62),
    "tt": (27.0, 1.8),
    "tt_high_supply": (27.0, 1.98),
    "tt_hot_low_supply": (125.0, 1.62),
    "tt_hot": (125.0, 1.8),
    "tt_hot_high_supply": (125.0, 1.98),
}
TESTER = "tt"
# The signoff corners, which carry process, passives, temperature and supply together
CHECKS = {"ss_cold": ("tt_cold_low_supply", +3.0, -3.0), "ff_hot": ("tt_hot_high_supply", -3.0, +3.0)}
RUNS = tuple(dict.fromkeys(PROCESS + tuple(CONDITIONS) + tuple(CHECKS)))

# Output common mode, VDD/2, which moves with the supply and not with the process
SUPPLY_SET = ("vcm",)


class StudyError(Exception):
    pass


# PARAMETER FILES

def read_parameters(path):
    """Fitted parameters as the model bench prints them, one `name = value` a line in SI units."""
    if not os.path.isfile(path):
        raise StudyError(f"missing parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = text.partition("=")
            name = name.strip()
            if not equals or not name.isidentifier():
                raise StudyError(f"{path}:{number}: expected `name = value`, got {line.strip()!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise StudyError(f"{path}:{number}: {name} is not a number: {value.strip()!r}") from None
            if not math.isfinite(number_value):
                raise StudyError(f"{path}:{number}: {name} is not finite")
            if name in values:
                raise StudyError(f"{path}:{number}: {name} given twice")
            values[name] = number_value
    return values


def check_parameters(runs, required, names=RUNS):
    """Every run must give every parameter that the twin needs, with positive network values."""
    for run in names:
        if run not in runs:
            raise StudyError(f"no parameters for {run}")
        missing = [name for name in required if name not in runs[run]]
        if missing:
            raise StudyError(f"{run}: missing parameters {', '.join(missing)}")
        for name in NETWORK:
            if runs[run][name] <= 0:
                raise StudyError(f"{run}: {name} must be positive")


# KIT SPREAD OF THE PASSIVES
# From the kit's continuous models: res_high_po sheet resistance 325 ohm/sq with corners +45 and
# -48, head 345.83 ohm x (1 +- 0.125), body 0.001 um narrower than drawn; MIM capacitance
# 2.0 fF/um2 with corners +0.23 and -0.22 fF/um2, edge growth 0.15 +- 0.095 um.

UNIT_WIDTH = 2.85  # R1, R2, R3 and RQ units, about 2 kOhm
UNIT_LENGTH = 16.32
SEGMENT_WIDTH = 1.41  # RX segments, about 20 kOhm
SEGMENT_LENGTH = 85.65
MIM_SIDE = 31.5


def unit_resistance(sheet=325.0, head=1.0, width=UNIT_WIDTH, length=UNIT_LENGTH):
    body_width = width - 0.001
    return sheet * (length + 0.247) / body_width + 345.8312 * head / (body_width + 0.1558)


def unit_capacitance(area=2.0e-15, edge=0.15, side=MIM_SIDE):
    return area * (side + edge) ** 2


RES_HIGH = unit_resistance(370.0, 1.125) / unit_resistance() - 1
RES_LOW = 1 - unit_resistance(277.0, 0.875) / unit_resistance()
CAP_HIGH = unit_capacitance(2.23e-15, 0.245) / unit_capacitance() - 1
CAP_LOW = 1 - unit_capacitance(1.78e-15, 0.055) / unit_capacitance()


# Mismatch of one unit from the kit's coefficients: body 2.06e-2/sqrt(W L), head 6.3e-2/sqrt(W),
# MIM 4.7e-3/sqrt(area).
def unit_resistor_sigma(width=UNIT_WIDTH, length=UNIT_LENGTH):
    body_width = width - 0.001
    body = 325.0 * (length + 0.247) / body_width
    head = 345.8312 / (body_width + 0.1558)
    spread = math.hypot(body * 2.06e-2 / math.sqrt(width * length), head * 6.3e-2 / math.sqrt(width))
    return spread / (body + head)


def unit_capacitor_sigma(side=MIM_SIDE):
    return 4.7e-3 / (side + 0.15)


# Units per side: R1, R2, R3 and RX2 ten units, RQ seven, RY fourteen, RL five, RX seven segments, C1
# and C2 four.
def mismatch_sigmas():
    """Relative sigma of each network element as the differential half circuit sees it.

    The half circuit sees the mean of the two sides, which halves the variance of one side.
    """
    side = {
        "r1": unit_resistor_sigma() / math.sqrt(10),
        "r2": unit_resistor_sigma() / math.sqrt(10),
        "r3": unit_resistor_sigma() / math.sqrt(10),
        "rq": unit_resistor_sigma() / math.sqrt(7),
        "rx": unit_resistor_sigma(SEGMENT_WIDTH, SEGMENT_LENGTH) / math.sqrt(7),
        "ry": unit_resistor_sigma() / math.sqrt(14),
        "rx2": unit_resistor_sigma() / math.sqrt(10),
        "rl": unit_resistor_sigma() / math.sqrt(5),
        "c1": unit_capacitor_sigma() / math.sqrt(4),
        "c2": unit_capacitor_sigma() / math.sqrt(4),
    }
    return {name: sigma / math.sqrt(2) for name, sigma in side.items()}


# RESISTOR UNIT OVER TEMPERATURE

UNIT_COLUMNS = ("corner", "temp", "unit_ohm", "segment_ohm", "unit_width_um", "unit_length_um",
                "segment_width_um", "segment_length_um")
UNIT_SIZES = {"unit_width_um": UNIT_WIDTH, "unit_length_um": UNIT_LENGTH,
              "segment_width_um": SEGMENT_WIDTH, "segment_length_um": SEGMENT_LENGTH}


def read_unit_record(path):
    """Rows of the resistor_unit bench, one a run: corner, temperature, resistances and sizes."""
    if not os.path.isfile(path):
        raise StudyError(f"missing resistor record {path}")
    rows = []
    with open(path) as handle:
        lines = [(number, line.split("#", 1)[0].strip()) for number, line in enumerate(handle, 1)]
    lines = [(number, text) for number, text in lines if text]
    if not lines or tuple(word.strip() for word in lines[0][1].split(",")) != UNIT_COLUMNS:
        raise StudyError(f"{path}: expected the columns {','.join(UNIT_COLUMNS)}")
    for number, text in lines[1:]:
        words = [word.strip() for word in text.split(",")]
        if len(words) != len(UNIT_COLUMNS):
            raise StudyError(f"{path}:{number}: expected {len(UNIT_COLUMNS)} values, got {len(words)}")
        row = {"corner": words[0]}
        for name, word in zip(UNIT_COLUMNS[1:], words[1:]):
            try:
                row[name] = float(word)
            except ValueError:
                raise StudyError(f"{path}:{number}: {name} is not a number: {word!r}") from None
            if not math.isfinite(row[name]) or (name != "temp" and row[name] <= 0):
                raise StudyError(f"{path}:{number}: {name} must be a positive number")
        rows.append(row)
    return rows


def resistor_map(rows, corner="tt", temperatures=(-40.0, 27.0, 125.0), reference=27.0):
    """R(T)/R(reference) of the network's unit at each temperature, from the runs at one corner.

    The record must hold the sizes that this study assumes, so that the map and the mismatch
    belong to the same unit.
    """
    for row in rows:
        for name, size in UNIT_SIZES.items():
            if not math.isclose(row[name], size, rel_tol=1e-6):
                raise StudyError(f"resistor record at {row['corner']}, {row['temp']:g} C: {name} = "
                                 f"{row[name]:g}, the study assumes {size:g}")
    at = {}
    for row in rows:
        if row["corner"] == corner:
            if row["temp"] in at:
                raise StudyError(f"resistor record: {corner} at {row['temp']:g} C given twice")
            at[row["temp"]] = row["unit_ohm"]
    missing = [t for t in set(temperatures) | {reference} if t not in at]
    if missing:
        raise StudyError(f"resistor record: no {corner} run at {', '.join(f'{t:g} C' for t in sorted(missing))}")
    return {t: at[t] / at[reference] for t in temperatures}


def map_spread(rows, temperatures=(-40.0, 125.0), reference=27.0):
    """Largest difference of R(T)/R(reference) between the corners of the record."""
    corners = sorted({row["corner"] for row in rows})
    maps = [resistor_map(rows, corner, temperatures, reference) for corner in corners]
    return max(abs(one[t] - other[t]) for one in maps for other in maps for t in temperatures)


# POPULATION

def total_sigmas(extra_sigmas=None):
    sigmas = dict(mismatch_sigmas())
    for name, extra in (extra_sigmas or {}).items():
        sigmas[name] = math.hypot(sigmas.get(name, 0.0), extra)
    return sigmas


def split_normal(x, high, low):
    """Factor 1 + x high/3 above the median and 1 + x low/3 below, so a corner sits at 3 sigma."""
    return 1 + np.where(x > 0, x * high / 3, x * low / 3)


def toward_corner(x, typical, slow, fast):
    """A transistor parameter moved from typical toward ss (x < 0) or ff (x > 0), 3 sigma there."""
    corner = np.where(x > 0, fast, slow)
    share = np.abs(x) / 3
    if typical > 0 and slow > 0 and fast > 0:
        return typical * (corner / typical) ** share
    return typical + (corner - typical) * share


def gbw_rc(values, name):
    """GBW times the R3 C2 product of the same run, which the beta multiplier holds constant."""
    return values[name] * values["r3"] * values["c2"]


def draw(runs, parts, seed, names, extra_sigmas=None, fixed=None, mismatch=True):
    """A population of parts at 27 C and 1.8 V: global spread of passives and transistors, and
    local mismatch.

    names are the parameters to draw. fixed replaces some of the normal draws (x_res, x_cap, x_fet,
    m_NAME). extra_sigmas add to an element's own mismatch in quadrature. Returns the parameters of
    every part and the draws behind them.
    """
    rng = np.random.default_rng(seed)
    typical, slow, fast = (runs[name] for name in PROCESS)
    sigmas = total_sigmas(extra_sigmas)
    draw_names = ["x_res", "x_cap", "x_fet"] + ["m_" + name for name in sigmas]
    draws = {name: rng.standard_normal(parts) for name in draw_names}
    draws.update(fixed or {})

    resistor = split_normal(draws["x_res"], RES_HIGH, RES_LOW)
    capacitor = split_normal(draws["x_cap"], CAP_HIGH, CAP_LOW)
    params = {}
    for name in names:
        value = typical[name]
        if name in RESISTORS:
            # The kit draws the poly's width with the transistors' corner, so the resistors also
            # move with x_fet, by their change between the process runs.
            params[name] = toward_corner(draws["x_fet"], value, slow[name], fast[name]) * resistor
        elif name in CAPACITORS:
            params[name] = toward_corner(draws["x_fet"], value, slow[name], fast[name]) * capacitor
        elif name in SUPPLY_SET:
            params[name] = np.full(parts, value)
        elif name.startswith("gbw"):
            # The bias is a beta multiplier with a poly resistor and the Miller capacitors are MIM,
            # so the OTAs' GBW follows 1/RC.
            spread = toward_corner(draws["x_fet"], gbw_rc(typical, name), gbw_rc(slow, name), gbw_rc(fast, name))
            params[name] = spread
        else:
            params[name] = toward_corner(draws["x_fet"], value, slow[name], fast[name])

    for name in [key for key in params if key.startswith("gbw")]:
        params[name] = params[name] / (params["r3"] * params["c2"])

    if mismatch:
        for name, sigma in sigmas.items():
            params[name] = params[name] * (1 + sigma * draws["m_" + name])
    return params, draws


def at_condition(params, typical, moved, resistor_ratio):
    """Parts moved from the tester's condition to another temperature and supply.

    typical and moved are the model bench's fits at tt at both conditions. The resistors follow
    the unit's R(T), the capacitors and every transistor parameter follow the fits' ratio (or their
    difference where a parameter is signed), and GBW follows the fits' GBW times RC over each
    part's own RC.
    """
    shifted = {}
    for name, value in params.items():
        if name in RESISTORS:
            shifted[name] = value * resistor_ratio
        elif name in CAPACITORS:
            shifted[name] = value * moved[name] / typical[name]
        elif name in SUPPLY_SET:
            shifted[name] = value + moved[name] - typical[name]
        elif name.startswith("gbw"):
            continue
        elif typical[name] > 0 and moved[name] > 0:
            shifted[name] = value * moved[name] / typical[name]
        else:
            shifted[name] = value + moved[name] - typical[name]
    for name in [key for key in params if key.startswith("gbw")]:
        rc = params["r3"] * params["c2"] / (shifted["r3"] * shifted["c2"])
        shifted[name] = params[name] * gbw_rc(moved, name) / gbw_rc(typical, name) * rc
    return shifted
