import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import postrun  # noqa: E402
from postrun import MeasurementError  # noqa: E402

# A run whose operating point came from the transient fallback fails, because that point is not unique.
FAILURES = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|.*transient op)",
                      re.IGNORECASE)


# RUNS
def start(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, name, process, log):
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        bad = [line.strip() for line in handle if FAILURES.match(line)]
    if code != 0 or bad:
        raise MeasurementError(f"{name}.sp failed (exit {code}): {'; '.join(bad[:3])}")


def simulate(folder, name, text):
    finish(folder, name, *start(folder, name, text))


# OUTPUT FILES
def load(folder, name, columns, rows=None):
    """Value columns of a wrdata file, which prints the scale before each value."""
    table = postrun.load_table(os.path.join(folder, name))
    if table.shape[1] != 2 * columns or (rows is not None and table.shape[0] != rows):
        raise MeasurementError(f"{name}: expected {columns} vectors, got shape {table.shape}")
    return table[:, 0], table[:, 1::2]


def read_waveform(folder, name):
    time, values = load(folder, name, 1)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], values[keep, 0]


def read_response(folder, name):
    freq, values = load(folder, name, 2)
    return freq, values[:, 0] + 1j * values[:, 1]
