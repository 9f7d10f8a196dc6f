import os
import re
import sys

import postrun
from oscillation import PERIODS, counted_at_osc, read_wave, settled_periods
from postrun import MeasurementError

MOVE_PERIODS = 8
COUNTED_PERIODS = 8  # at OSC, in each of the qscreen and qscreen_later runs

# Each altered setting 2 segment is read against the setting 1 segment with the same network. RQ
# sits in setting 2 alone, so its cases are read against nominal setting 1.
RATIOS = {
    "raised": {
        "rq_high": ("s1", "nominal"),
        "r3_low": ("s1", "r3_low"),
        "c1_high": ("s1", "c1_high"),
        "r2_low": ("s1", "r2_low"),
    },
    "lowered": {
        "rq_low": ("s1", "nominal"),
        "c1_low": ("s1", "c1_low"),
        "c2_high": ("s1", "c2_high"),
    },
}

# Setting 2 started from rest after a filter segment, read for its settling alone.
FROM_REST = {"raised": [], "lowered": ["c2_low"]}

USAGE = "usage: qscreen.py start|raised|lowered [FOLDER]"


def read_segments(path):
    """Segments as (start, setting, case) from lines 'start T s1|s2|filter CASE', ending with 'start T end end'."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    segments = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"start (\S+) (s1|s2|filter|end) (\w+)", line.strip())
            if not match:
                raise MeasurementError(f"{path}: unexpected line '{line.strip()}'")
            try:
                start = float(match.group(1))
            except ValueError as error:
                raise MeasurementError(f"{path}: {line.strip()}") from error
            segments.append((start, match.group(2), match.group(3)))
    if len(segments) < 2 or segments[-1][1] != "end" or segments[0][1:] != ("s2", "nominal"):
        raise MeasurementError(f"{path}: expected setting 2 nominal first and an end line last")
    starts = [start for start, _, _ in segments]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasurementError(f"{path}: segment starts do not rise")
    names = [(setting, case) for _, setting, case in segments[:-1]]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a segment is given twice")
    return segments


def read_run(folder, columns):
    """The record and its segments, refusing a record that ends before the last segment."""
    time, values = read_wave(os.path.join(folder, "qscreen_wave.txt"), columns)
    segments = read_segments(os.path.join(folder, "segments.txt"))
    if time[-1] < segments[-1][0] * 0.999:
        raise MeasurementError(f"the record ends at {time[-1] * 1e6:.1f} us, before the last segment")
    return time, values, segments


def measure_segments(time, differential, segments, nominal_periods=PERIODS):
    """Settling, frequency and peak to peak of each oscillating segment, keyed by (setting, case)."""
    frequency, swing, settle = {}, {}, {}
    for (start, setting, case), (end, _, _) in zip(segments, segments[1:]):
        if setting == "filter":
            continue
        periods = nominal_periods if case == "nominal" else MOVE_PERIODS
        name = f"{setting} {case}"
        settle[setting, case], frequency[setting, case], swing[setting, case] = settled_periods(
            time, differential, start, end, periods, name)
    return frequency, swing, settle


def measure_start(folder):
    """Setting 2 from rest: its settling at the output, and its periods counted at OSC while CLK runs."""
    time, (differential, osc, supply), segments = read_run(folder, 3)
    if len(segments) != 2:
        raise MeasurementError("expected setting 2 nominal alone")
    frequency, swing, settle = measure_segments(time, differential, segments, COUNTED_PERIODS)
    cycles, osc_hz, _, first, last, edge_error = counted_at_osc(
        time, differential, osc, supply[-1] / 2, after=segments[0][0], periods=COUNTED_PERIODS)
    return [
        f"q_start_us = {settle['s2', 'nominal'] * 1e6:.3f}",
        f"q_out_mhz = {osc_hz / 1e6:.5f}",
        f"q_cycles = {cycles}",
        f"q_edge_error = {edge_error}",
        f"q_window_start_us = {first * 1e6:.3f}",
        f"q_window_end_us = {last * 1e6:.3f}",
        f"setting2_mhz = {frequency['s2', 'nominal'] / 1e6:.5f}",
        f"vppd_nominal = {swing['s2', 'nominal']:.4f}",
    ]


def measure_moves(folder, deck):
    """The count ratio of each altered network and its move from the run's own nominal ratio."""
    time, (differential, _), segments = read_run(folder, 2)
    frequency, swing, settle = measure_segments(time, differential, segments)
    ratios, from_rest = RATIOS[deck], FROM_REST[deck]
    needed = [("s1", "nominal")] + [("s2", case) for case in list(ratios) + from_rest] + list(ratios.values())
    for setting, case in needed:
        if (setting, case) not in frequency:
            raise MeasurementError(f"no segment {setting} {case}")

    nominal = frequency["s1", "nominal"] / frequency["s2", "nominal"]
    lines = [
        f"ratio_nominal = {nominal:.5f}",
        f"setting1_mhz = {frequency['s1', 'nominal'] / 1e6:.5f}",
        f"setting2_mhz = {frequency['s2', 'nominal'] / 1e6:.5f}",
    ]
    for case, reference in ratios.items():
        ratio = frequency[reference] / frequency["s2", case]
        lines += [f"ratio_{case} = {ratio:.5f}", f"move_{case}_pct = {100 * (ratio / nominal - 1):.3f}"]
    for case in ratios:
        lines.append(f"vppd_{case} = {swing['s2', case]:.4f}")
    for case in from_rest:
        lines += [f"q_{case}_start_us = {settle['s2', case] * 1e6:.3f}", f"vppd_{case} = {swing['s2', case]:.4f}"]
    lines.append(f"settle_max_us = {max(settle.values()) * 1e6:.3f}")
    return lines


def main(argv):
    if len(argv) < 2 or argv[1] not in ["start"] + list(RATIOS):
        print(USAGE, file=sys.stderr)
        return 2
    deck = argv[1]
    if deck == "start":
        return postrun.main(measure_start, argv[1:], "qscreen")
    return postrun.main(lambda folder: measure_moves(folder, deck), argv[1:], f"qscreen_{deck}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
