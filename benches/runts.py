import os
import sys

import numpy as np

import postrun
from postrun import MeasurementError

LOW_BAND = 0.2   # of VDD, a logic input sees anything above as a rising excursion
HIGH_BAND = 0.8  # of VDD, and anything below as a falling one


def read_wave(path):
    """Time, OSC, VDD and the differential input, as the comparator bench writes them."""
    table = postrun.load_table(path)
    if table.shape[1] != 4 or table.shape[0] < 100:
        raise MeasurementError(f"{path}: expected four columns and many rows, got {table.shape}")
    time, osc, supply, vdiff = table.T
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if np.any(supply < 1.0):
        raise MeasurementError(f"{path}: supply below 1 V")
    return time, osc, supply, vdiff


def top_of_ramp(time, vdiff):
    """Middle of the plateau between the rising and the falling ramp."""
    span = np.ptp(vdiff)
    if span <= 0:
        raise MeasurementError("the input does not ramp")
    plateau = np.flatnonzero(vdiff >= vdiff.max() - 1e-3 * span)
    start, end = plateau[0], plateau[-1]
    if start == 0 or end == len(vdiff) - 1:
        raise MeasurementError("the input does not rise and fall again")
    return 0.5 * (time[start] + time[end])


def band(level, supply):
    if level < LOW_BAND * supply:
        return "low"
    if level > HIGH_BAND * supply:
        return "high"
    return "middle"


def transitions(osc, supply):
    """OSC transitions in one stretch: the larger of its excursions out of a rail band and its
    crossings of VDD/2, so that a runt that never reaches VDD/2 and a wobble about VDD/2 that never
    reaches a rail band both count."""
    state = band(osc[0], supply[0])
    excursions = 0
    for level, rail in zip(osc[1:], supply[1:]):
        now = band(level, rail)
        if now != state:
            if state != "middle":
                excursions += 1
            state = now
    above = osc > supply / 2
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    return max(excursions, crossings)


def count(time, osc, supply, vdiff):
    """Extra OSC transitions on the rising ramp and on the falling ramp, where exactly one rising
    and exactly one falling edge are expected."""
    split = np.searchsorted(time, top_of_ramp(time, vdiff))
    runts = {}
    for name, part, first, last in [("rising", slice(0, split), "low", "high"),
                                    ("falling", slice(split, None), "high", "low")]:
        stretch_osc, stretch_supply = osc[part], supply[part]
        start = band(stretch_osc[0], stretch_supply[0])
        end = band(stretch_osc[-1], stretch_supply[-1])
        if start != first or end != last:
            raise MeasurementError(f"OSC goes from {start} to {end} on the {name} ramp, "
                                   f"where it must go from {first} to {last}")
        runts[name] = transitions(stretch_osc, stretch_supply) - 1
    return runts


def measure(folder):
    runts = count(*read_wave(os.path.join(folder, "comparator_wave.txt")))
    return [f"osc_runts = {runts['rising'] + runts['falling']}",
            f"osc_runts_rising = {runts['rising']}",
            f"osc_runts_falling = {runts['falling']}"]


def main(argv):
    return postrun.main(measure, argv, "runts")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
