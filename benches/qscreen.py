import os
import re
import sys

import postrun
from oscillation import PERIODS, counted_at_osc, read_wave, settled_periods
from postrun import MeasurementError

MOVE_PERIODS = 8

# Each altered setting 2 segment is read against the setting 1 segment with the same network.
RATIOS = {
    "rq_high": ("s1", "nominal"),
    "c1_low": ("s1", "c1_low"),
    "r3_low": ("s1", "r3_low"),
    "c1_high": ("s1", "c1_high"),
    "r2_low": ("s1", "r2_low"),
    "c2_high": ("s1", "c2_high"),
    "rq_low": ("s1", "nominal"),
}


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
    if len(segments) < 2 or segments[-1][1] != "end" or segments[0][1] != "s2":
        raise MeasurementError(f"{path}: expected setting 2 first and an end line last")
    starts = [start for start, _, _ in segments]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasurementError(f"{path}: segment starts do not rise")
    names = [(setting, case) for _, setting, case in segments[:-1]]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a segment is given twice")
    return segments


def measure(folder):
    time, (differential, osc, supply) = read_wave(os.path.join(folder, "qscreen_wave.txt"), 3)
    segments = read_segments(os.path.join(folder, "segments.txt"))
    if time[-1] < segments[-1][0] * 0.999:
        raise MeasurementError(f"the record ends at {time[-1] * 1e6:.1f} us, before the last segment")

    frequency, swing, settle = {}, {}, {}
    for (start, setting, case), (end, _, _) in zip(segments, segments[1:]):
        if setting == "filter":
            continue
        periods = PERIODS if case == "nominal" else MOVE_PERIODS
        name = f"{setting} {case}"
        settle[setting, case], frequency[setting, case], swing[setting, case] = settled_periods(
            time, differential, start, end, periods, name)
    for needed in [("s2", "nominal"), ("s1", "nominal"), ("s2", "c2_low")] + [("s2", case) for case in RATIOS] \
            + [RATIOS[case] for case in RATIOS]:
        if needed not in frequency:
            raise MeasurementError(f"no segment {needed[0]} {needed[1]}")

    # SETTING 2 FROM REST, READ AT OSC
    first_start, first_end = segments[0][0], segments[1][0]
    inside = time < first_end
    cycles, osc_hz, output_hz, _, _, edge_error = counted_at_osc(
        time[inside], differential[inside], osc[inside], supply[-1] / 2, after=first_start)

    nominal = frequency["s1", "nominal"] / frequency["s2", "nominal"]
    lines = [
        f"q_start_us = {settle['s2', 'nominal'] * 1e6:.3f}",
        f"q_out_mhz = {osc_hz / 1e6:.5f}",
        f"q_cycles = {cycles}",
        f"q_edge_error = {edge_error}",
        f"ratio_nominal = {nominal:.5f}",
        f"setting1_mhz = {frequency['s1', 'nominal'] / 1e6:.5f}",
        f"setting2_mhz = {frequency['s2', 'nominal'] / 1e6:.5f}",
    ]
    for case, reference in RATIOS.items():
        ratio = frequency[reference] / frequency["s2", case]
        lines += [f"ratio_{case} = {ratio:.5f}", f"move_{case}_pct = {100 * (ratio / nominal - 1):.3f}"]
    lines += [f"vppd_{case} = {swing['s2', case]:.4f}" for case in ["nominal"] + list(RATIOS)]
    lines.append(f"q_low_start_us = {settle['s2', 'c2_low'] * 1e6:.3f}")
    lines.append(f"vppd_c2_low = {swing['s2', 'c2_low']:.4f}")
    lines.append(f"settle_max_us = {max(settle.values()) * 1e6:.3f}")
    return lines


def main(argv):
    return postrun.main(measure, argv, "qscreen")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
