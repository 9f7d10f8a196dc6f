import math
import os
import re
import tomllib

import numpy as np

import population
from population import CONDITIONS, StudyError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Figures of each model bench run beside the fitted parameters
FIGURES = ("f3db_model_mhz", "f3db_transistor_mhz", "fosc_model_mhz", "fosc_transistor_mhz",
           "fosc2_model_mhz", "fosc2_transistor_mhz", "ratio_model", "ratio_transistor")

# Configurations whose corners the study's runs name
CORNER_FILES = ("signoff/biquad.limits.toml", "sweeps/study.toml", "sweeps/crossings.toml")
CROSSINGS = ("slow_hot", "fast_hot_low_supply", "fast_cold", "slow_passives_low", "fast_passives_high")
NOT_RUNS = ("network",)

CORNER_WORD = re.compile(r"--corner[ =]([^\s`]+)")


# CORNERS

def corner_definitions(root=ROOT, files=CORNER_FILES):
    """Process, supply, temperature and passives of every corner the configurations define."""
    corners = {}
    for name in files:
        path = os.path.join(root, name)
        if not os.path.isfile(path):
            raise StudyError(f"missing configuration {path}")
        with open(path, "rb") as handle:
            try:
                table = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise StudyError(f"{path}: {error}") from error
        for corner in table.get("corner", []):
            corners[corner["name"]] = {
                "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical"),
            }
    return corners


def draws_of(definition):
    """Global draws that put a part at a corner: the kit's corners sit at 3 sigma."""
    step = {"typical": 0.0, "high": 3.0, "low": -3.0}
    process = {"tt": 0.0, "ss": -3.0, "ff": 3.0}
    if definition["process"] not in process or definition["res"] not in step or definition["cap"] not in step:
        raise StudyError(f"corner {definition} has a process or passive corner the study does not know")
    return step[definition["res"]], step[definition["cap"]], process[definition["process"]]


def condition_of(definition):
    """The study's condition at a corner's temperature and supply."""
    for name, (temp, vdd) in CONDITIONS.items():
        if math.isclose(temp, definition["temp"]) and math.isclose(vdd, definition["vdd"]):
            return name
    raise StudyError(f"no condition of the study at {definition['temp']:g} C, {definition['vdd']:g} V")


# MODEL BENCH RUNS

def recorded_corner(path):
    """The corner (or corners, comma-separated) that the first line of an input file names in its
    command."""
    with open(path) as handle:
        first = handle.readline()
    found = CORNER_WORD.findall(first)
    if not first.startswith("#") or len(found) != 1:
        raise StudyError(f"{path}: the first line must hold the run's command with one --corner")
    return found[0]


def read_run(folder, name, required):
    path = os.path.join(folder, name + ".txt")
    values = population.read_parameters(path)
    corner = recorded_corner(path)
    if name not in corner.split(","):
        raise StudyError(f"{path}: holds the run at {corner}, not at {name}")
    missing = [key for key in required if key not in values]
    if missing:
        raise StudyError(f"{path}: missing {', '.join(missing)}")
    return values


def read_runs(folder, required):
    """The study's runs, and every further model bench run in the folder (passives, crossings)."""
    runs = {run: read_run(folder, run, required) for run in population.RUNS}
    population.check_parameters(runs, required)
    extra = sorted(name[:-4] for name in os.listdir(folder)
                   if name.endswith(".txt") and name[:-4] not in runs and name[:-4] not in NOT_RUNS)
    for name in extra:
        runs[name] = read_run(folder, name, required)
    return runs


def passive_runs(runs, corners):
    """tt runs with both passives at one corner, by (temperature, supply) and direction."""
    found = {}
    for name in runs:
        definition = corners.get(name)
        if not definition or definition["process"] != "tt" or definition["res"] == "typical":
            continue
        if definition["res"] != definition["cap"]:
            raise StudyError(f"{name}: resistors and capacitors at different corners, which the map does not take")
        found[(definition["temp"], definition["vdd"], definition["res"])] = name
    return found


def crossing_runs(runs):
    return [name for name in CROSSINGS if name in runs]


# RESISTOR UNIT AND MISMATCH RECORDS

def read_unit_map(path):
    rows = population.read_unit_record(path)
    with open(path) as handle:
        first = handle.readline()
    named = CORNER_WORD.findall(first)
    corners = set(named[0].split(",")) if len(named) == 1 else set()
    strays = sorted({row["corner"] for row in rows} - corners)
    if strays:
        raise StudyError(f"{path}: rows at {', '.join(strays)}, which its command does not name")
    temperatures = tuple(sorted({temp for temp, _ in CONDITIONS.values()}))
    return population.resistor_map(rows, "tt", temperatures), population.map_spread(rows, temperatures), rows


def read_mismatch(path, runs_text):
    """Per-sample -3 dB corner and oscillation frequency of the osc bench's mismatch run, in MHz.

    The run's command, in the record's first line or else where runs.md names the record, must
    name the run at tt.
    """
    if not os.path.isfile(path):
        raise StudyError(f"missing mismatch record {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    commands = [line for line in lines if line.startswith("#")]
    commands = commands or [line for line in runs_text.splitlines() if "osc_mismatch.csv" in line]
    if not commands or CORNER_WORD.findall(commands[0]) != ["tt"]:
        raise StudyError(f"{path}: its command does not name the run at --corner tt")
    try:
        rows = [line for line in lines if not line.startswith("#")]
        table = np.genfromtxt(rows, delimiter=",", names=True, dtype=None, encoding="utf-8")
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


def mismatch_bound(sigma, samples, confidence=0.95):
    """Upper bound of a normal sigma from a sample sigma of `samples` values."""
    from scipy.stats import chi2

    if samples < 2:
        raise ValueError("a sigma needs two samples")
    return sigma * math.sqrt((samples - 1) / chi2.ppf(1 - confidence, samples - 1))


def read_network(path):
    network = population.read_parameters(path)
    missing = [name for name in population.UNIT_SIZES if name not in network]
    if missing:
        raise StudyError(f"network.txt: missing {', '.join(missing)}")
    return network
