import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def main(measure, argv, name):
    """Prints the figures that measure() reads from the run folder, or fails with the reason."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = measure(folder)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def load_table(path):
    """A numeric table as ngspice's wrdata writes it, refusing a missing, garbled or non-finite file."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable file {path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not finite")
    return table
