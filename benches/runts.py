import os
import sys

import numpy as np

import postrun
from postrun import MeasurementError

LOW_BAND = 0.2   # of VDD, a logic input sees anything above as a rising excursion
HIGH_BAND = 0.8  # of VDD, and anything below as a falling one

# OSC changes only after a CLK falling edge, so a clean pulse lasts whole CLK periods. Its rising
# and falling delays differ by about 0.05 ns, so a pulse counts as short only when it falls more
# than 0.5 ns short of a period.
EDGE_SKEW = 0.5e-9


def read_wave(path):
    """Time, OSC, VDD, the differential input and CLK_CMP, as the comparator bench writes them."""
    table = postrun.load_table(path)
    if table.shape[1] != 5 or table.shape[0] < 100:
        raise MeasurementError(f"{path}: expected five columns and many rows, got {table.shape}")
    time, osc, supply, vdiff, clock = table.T
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if np.any(supply < 1.0):
        raise MeasurementError(f"{path}: supply below 1 V")
    return time, osc, supply, vdiff, clock


def crossing_times(time, wave, level):
    """Interpolated times at which wave passes level, either way."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (level[index] - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_period(time, clock, supply):
    half = supply / 2
    rising = np.flatnonzero((clock[1:] > half[1:]) & (clock[:-1] <= half[:-1]))
    if len(rising) < 10:
        raise MeasurementError(f"CLK_CMP rises {len(rising)} times, too few to give its period")
    return float(np.median(np.diff(time[rising])))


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


def excursions(time, osc, supply):
    """Every stay outside the rail bands, from leaving one to reaching one: its start time, the bands
    that it leaves and reaches, and its VDD/2 crossing times."""
    found = []
    state = band(osc[0], supply[0])
    origin = start = None
    for k in range(1, len(osc)):
        now = band(osc[k], supply[k])
        if now == state:
            continue
        if now == "middle":
            origin, start = state, k - 1
        else:
            if state != "middle":
                origin, start = state, k - 1
            if origin is not None:
                stretch = slice(start, k + 1)
                crossings = crossing_times(time[stretch], osc[stretch], supply[stretch] / 2)
                found.append((time[start], origin, now, crossings))
        state = now
    return found


def count(time, osc, supply, vdiff, clock):
    """Runts, full transitions and the span of input over which OSC transitions, on each ramp."""
    period = clock_period(time, clock, supply)
    split = top_of_ramp(time, vdiff)
    ramps = {"rising": (time < split, "low", "high"), "falling": (time >= split, "high", "low")}
    for name, (part, first, last) in ramps.items():
        start = band(osc[part][0], supply[part][0])
        end = band(osc[part][-1], supply[part][-1])
        if start != first or end != last:
            raise MeasurementError(f"OSC goes from {start} to {end} on the {name} ramp, "
                                   f"where it must go from {first} to {last}")

    # EXCURSIONS AND WOBBLES
    runts = {"rising": 0, "falling": 0}
    edges = {"rising": [], "falling": []}
    for begin, origin, target, crossings in excursions(time, osc, supply):
        ramp = "rising" if begin < split else "falling"
        if origin == target:
            runts[ramp] += max(1, len(crossings) // 2)
            continue
        if len(crossings) == 0:
            raise MeasurementError(f"OSC moves from {origin} to {target} at {begin:.4e} s without "
                                   "crossing VDD/2")
        runts[ramp] += (len(crossings) - 1) // 2
        edges[ramp].append(crossings[-1])

    # PULSES SHORTER THAN A CLK PERIOD
    times = sorted(edges["rising"] + edges["falling"])
    for earlier, later in zip(times[:-1], times[1:]):
        if later - earlier < period - EDGE_SKEW:
            runts["rising" if earlier < split else "falling"] += 1

    # NON-MONOTONIC BAND
    spans = {}
    for ramp, crossings in edges.items():
        levels = np.interp(crossings, time, vdiff)
        spans[ramp] = float(levels.max() - levels.min()) if len(levels) > 1 else 0.0
    transitions = len(edges["rising"]) + len(edges["falling"])
    return runts, transitions, spans


def measure(folder):
    runts, transitions, spans = count(*read_wave(os.path.join(folder, "comparator_wave.txt")))
    return [f"osc_runts = {runts['rising'] + runts['falling']}",
            f"osc_runts_rising = {runts['rising']}",
            f"osc_runts_falling = {runts['falling']}",
            f"osc_transitions = {transitions}",
            f"osc_band_uv = {max(spans.values()) * 1e6:.3f}",
            f"osc_band_rising_uv = {spans['rising'] * 1e6:.3f}",
            f"osc_band_falling_uv = {spans['falling'] * 1e6:.3f}"]


def main(argv):
    return postrun.main(measure, argv, "runts")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
