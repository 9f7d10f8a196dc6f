import os
import sys

import numpy as np

import postrun
from postrun import MeasurementError

PERIODS = 16
CLOCK_PERIOD = 20e-9
HYSTERESIS_V = 0.025
SETTLED = 0.01  # of the last period's peak to peak


def read_wave(path, columns):
    """Time and the value columns of a wrdata file, which prints the scale before each value."""
    table = postrun.load_table(path)
    name = os.path.basename(path)
    if table.shape[1] != 2 * columns or table.shape[0] < 100:
        raise MeasurementError(f"{name}: expected {2 * columns} columns and many rows, got {table.shape}")
    # wrdata prints seven digits, so two time points less than 10 ps apart near 30 us print as one
    # time. The later of them is dropped; time that falls is refused.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{name}: time does not rise")
    table = table[np.concatenate(([True], step > 0))]
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


def read_record(folder):
    """Time, differential output, OSC and VDD from osc_wave.txt, and the -3 dB corner from corner.txt."""
    time, (differential, osc, supply) = read_wave(os.path.join(folder, "osc_wave.txt"), 3)
    corner = postrun.load_table(os.path.join(folder, "corner.txt"))
    if corner.shape != (1, 1) or not corner[0, 0] > 0:
        raise MeasurementError("corner.txt: expected one positive frequency in MHz")
    return time, differential, osc, supply, float(corner[0, 0])


def crossing_time(time, wave, index, level):
    """Interpolated time at which wave passes level between samples index and index + 1."""
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


# A rising edge counts only once the wave has been below -band since the last one, and it is
# timed at its last upward pass through the centre before it leaves the band at +band. A
# kickback bump near the centre can cross it several times, but it never leaves the band.
def rising_edges(time, wave, centre, band):
    edges = []
    armed = False
    last_pass = None
    for k in range(len(wave) - 1):
        if wave[k] <= centre - band:
            armed = True
        if wave[k] < centre <= wave[k + 1]:
            last_pass = crossing_time(time, wave, k, centre)
        if armed and wave[k + 1] >= centre + band and last_pass is not None:
            edges.append(last_pass)
            armed = False
            last_pass = None
    return np.array(edges)


# OSC is counted as a counter reads it: every upward pass through VDD/2 is an edge.
def threshold_edges(time, wave, level):
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return np.array([crossing_time(time, wave, k, level) for k in index])


def settled_periods(time, wave, start, end, periods, name="segment"):
    """Settling time after start and the frequency of `periods` periods after it, within start to end.

    Each period runs from one rising edge to the next. The wave counts as settled from the first
    period after which every peak to peak lies within SETTLED of the segment's last whole period.
    """
    edges = rising_edges(time, wave, 0.0, HYSTERESIS_V)
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) < 3:
        raise MeasurementError(f"{name}: only {len(edges)} rising edges between {start * 1e6:.1f} and "
                               f"{end * 1e6:.1f} us")
    index = np.searchsorted(time, edges)
    swing = np.array([np.ptp(wave[index[k]:index[k + 1] + 1]) for k in range(len(edges) - 1)])
    final = swing[-1]
    outside = np.nonzero(np.abs(swing - final) > SETTLED * final)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first + periods >= len(edges):
        raise MeasurementError(f"{name}: settled at {(edges[first] - start) * 1e6:.2f} us, leaving "
                               f"{len(edges) - 1 - first} periods where {periods} are needed")
    frequency = periods / (edges[first + periods] - edges[first])
    return edges[first] - start, frequency, float(final)


def counted_at_osc(time, differential, osc, half, after=0.0, periods=PERIODS):
    """Frequency counted at OSC as the counter does, and OSC's edges against the output's periods.

    The first OSC edge after `after` arms the count and the next one starts it. Returns the CLK
    cycles over `periods` periods, OSC's frequency from them, the output's frequency over the same
    window, the window's ends and the edge error.
    """
    clocked = threshold_edges(time, osc, half)
    clocked = clocked[clocked > after]
    if len(clocked) < periods + 2:
        raise MeasurementError(f"only {len(clocked)} rising edges at OSC, {periods + 2} needed")
    cycles = round((clocked[periods + 1] - clocked[1]) / CLOCK_PERIOD)
    osc_hz = periods / (cycles * CLOCK_PERIOD)

    # FREQUENCY AT THE OUTPUT, SAME WINDOW
    output = rising_edges(time, differential, 0.0, HYSTERESIS_V)
    output = output[output > clocked[0]]
    if len(output) < periods + 1:
        raise MeasurementError(f"only {len(output)} rising edges at the output, {periods + 1} needed")
    start, end = output[0], output[periods]
    output_hz = periods / (end - start)

    # OSC's edges follow the output's by up to a clock cycle, so their window is shifted half a period.
    shift = (end - start) / periods / 2
    in_window = clocked[(clocked > start + shift) & (clocked <= end + shift)]
    edge_error = abs(len(in_window) - periods)
    return cycles, osc_hz, output_hz, start, end, edge_error


def measure(folder):
    time, differential, osc, supply, corner_mhz = read_record(folder)
    half = supply[-1] / 2
    cycles, osc_hz, output_hz, start, end, edge_error = counted_at_osc(time, differential, osc, half)
    osc_out_mhz = osc_hz / 1e6
    osc_mhz = output_hz / 1e6

    inside = (time >= start) & (time <= end)
    vppd = differential[inside].max() - differential[inside].min()

    return [
        f"osc_mhz = {osc_mhz:.5f}",
        f"osc_error_pct = {100 * (osc_mhz - corner_mhz) / corner_mhz:.3f}",
        f"osc_out_mhz = {osc_out_mhz:.5f}",
        f"osc_cycles = {cycles}",
        f"osc_edge_error = {edge_error}",
        f"osc_vppd = {vppd:.4f}",
    ]


def main(argv):
    return postrun.main(measure, argv, "oscillation")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
