import json
import math
import os
import re
import sys

CORNERS = ("slow", "slow_cold", "fast")
AGREEMENT_NS = 0.005


class ReportError(Exception):
    pass


def read_metrics(path, keys):
    """The named numbers from one of the flow's metrics files."""
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except ValueError as error:
        raise ReportError(f"unreadable report {path}: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no number for {key}")
        values[key] = float(value)
    return values


def read_corners(path):
    """Worst setup and hold slack at each corner, from the lines 'setup slow 9.91' of corners.tcl."""
    corner_names = "|".join(CORNERS)
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    slack = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(rf"(setup|hold) ({corner_names}) (\S+)", line.strip())
            if match:
                try:
                    value = float(match.group(3))
                except ValueError as error:
                    raise ReportError(f"{path}: {line.strip()}") from error
                if not math.isfinite(value):
                    raise ReportError(f"{path}: {line.strip()}")
                if (match.group(1), match.group(2)) in slack:
                    raise ReportError(f"{path}: {match.group(1)} at {match.group(2)} given twice")
                slack[match.group(1), match.group(2)] = value
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return slack


def measure(log_folder, corners_log):
    finish = read_metrics(os.path.join(log_folder, "6_report.json"), [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__design__die__area", "finish__design__instance__area"])
    route = read_metrics(os.path.join(log_folder, "5_2_route.json"), [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    slack = read_corners(corners_log)

    # WORST OF THE CORNERS, CHECKED AGAINST THE FLOW'S OWN FIGURE
    lines = []
    for check in ("setup", "hold"):
        worst = min(slack[check, corner] for corner in CORNERS)
        flow_worst = finish[f"finish__timing__{check}__ws"]
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise ReportError(f"{check} slack {worst:.3f} ns at the corners against {flow_worst:.3f} ns in the flow's report")
        lines.append(f"{check}_slack_ns = {worst:.3f}")
        lines += [f"{check}_slack_{corner}_ns = {slack[check, corner]:.3f}" for corner in CORNERS]

    drc = route["detailedroute__route__drc_errors"]
    antenna = route["detailedroute__antenna__violating__nets"]
    lines += [
        f"route_violations = {drc + antenna:.0f}",
        f"route_drc_errors = {drc:.0f}",
        f"antenna_violations = {antenna:.0f}",
        f"area_um2 = {finish['finish__design__die__area']:.1f}",
        f"cell_area_um2 = {finish['finish__design__instance__area']:.1f}",
    ]
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: report.py LOG_FOLDER CORNERS_LOG", file=sys.stderr)
        return 2
    try:
        lines = measure(argv[1], argv[2])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
