import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
NETWORK = os.path.join(os.path.dirname(HERE), "spice", "jb_network.spice")

import population  # noqa: E402
from population import StudyError  # noqa: E402

GENERATOR = "study/collect.py (make study_inputs)"

# Model bench runs beside the study's own (population.RUNS): tt with the passives at both ends at
# 27 C and at both ends of the temperature range, all at 1.8 V, and the five crossings, on which the
# study checks its map from model to transistors.
PASSIVES = ("res_high_nominal", "res_low_nominal", "res_high_hot", "res_low_hot", "res_high_cold", "res_low_cold")
CROSSINGS = ("slow_hot", "fast_hot_low_supply", "fast_cold", "slow_passives_low", "fast_passives_high")
MODEL_RUNS = tuple(dict.fromkeys(population.RUNS + PASSIVES + CROSSINGS))
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
UNIT_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[0-9.]+)$")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(?P<sample>[0-9]+)$")
SIZE = re.compile(r"\bW=([0-9.]+)\s+L=([0-9.]+)")


# RUN FOLDERS

def command_of(run, bench, corner):
    """The run's command, which must run bench at corner (one of its comma-separated corners)."""
    path = os.path.join(run, "command.txt")
    if not os.path.isfile(path):
        raise StudyError(f"missing {path}: the make target writes the command of each run there")
    with open(path) as handle:
        command = handle.read().strip()
    words = command.split()
    if words[:2] != ["signoff", "sim"] or len(words) < 4 or words[3] != bench:
        raise StudyError(f"{path}: expected a signoff sim command of the {bench} bench, got {command!r}")
    corners = [words[k + 1].split(",") for k, word in enumerate(words[:-1]) if word == "--corner"]
    if len(corners) != 1 or corner not in corners[0]:
        raise StudyError(f"{path}: the command does not run the corner {corner}: {command!r}")
    return command


def printed(path, names=None):
    """The `name = value` lines of a log, as printed. With names, each must appear exactly once."""
    if not os.path.isfile(path):
        raise StudyError(f"missing log {path}")
    found = []
    with open(path) as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match and (names is None or match.group(1) in names):
                try:
                    float(match.group(2))
                except ValueError:
                    raise StudyError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
                found.append((match.group(1), match.group(2)))
    if names is not None:
        seen = [name for name, _ in found]
        for name in names:
            if seen.count(name) != 1:
                raise StudyError(f"{path}: {name} printed {seen.count(name)} times, expected once")
        found = sorted(found, key=lambda pair: names.index(pair[0]))
    elif not found:
        raise StudyError(f"{path}: no figures")
    return found


def subfolders(folder, pattern):
    if not os.path.isdir(folder):
        raise StudyError(f"missing run folder {folder}")
    chosen = [(name, pattern.match(name)) for name in sorted(os.listdir(folder))]
    chosen = [(name, match) for name, match in chosen if match]
    if not chosen:
        raise StudyError(f"{folder}: no runs")
    return chosen


# INPUT FILES

def model_input(runs, corner):
    run = os.path.join(runs, f"study.model.{corner}")
    lines = printed(os.path.join(run, "spec", "model", corner, "command.log"))
    text = [f"# model bench at {corner}: {command_of(run, 'model', corner)}",
            f"# copied as printed by {GENERATOR}"]
    return "\n".join(text + [f"{name} = {value}" for name, value in lines]) + "\n"


def unit_input(runs):
    run = os.path.join(runs, "study.resistor_unit")
    names = list(population.UNIT_COLUMNS[2:])
    rows = []
    for name, match in subfolders(os.path.join(run, "spec", "resistor_unit"), UNIT_FOLDER):
        values = [value for _, value in printed(os.path.join(run, "spec", "resistor_unit", name, "run.log"), names)]
        rows.append((match.group("corner"), float(match.group("temp")), values))
    rows.sort(key=lambda row: (row[0], row[1]))
    text = [f"# resistor_unit bench: {command_of(run, 'resistor_unit', 'tt')}",
            f"# copied as printed by {GENERATOR}",
            ",".join(population.UNIT_COLUMNS)]
    text += [",".join([corner, f"{temp:g}"] + values) for corner, temp, values in rows]
    return "\n".join(text) + "\n"


def mismatch_input(runs):
    run = os.path.join(runs, "study.osc_mismatch")
    folder = os.path.join(run, "spec", "osc")
    rows = []
    for name, match in subfolders(folder, SAMPLE_FOLDER):
        corner = printed(os.path.join(folder, name, "run.log"), ["f3db_mhz"])
        post = printed(os.path.join(folder, name, "post.log"), ["osc_mhz", "osc_error_pct"])
        rows.append((int(match.group("sample")), [value for _, value in corner + post]))
    rows.sort()
    if len(rows) < 4 or [sample for sample, _ in rows] != list(range(1, len(rows) + 1)):
        raise StudyError(f"{folder}: expected samples 1 to N, found {[sample for sample, _ in rows]}")
    command = command_of(run, "osc", "tt")
    text = [f"# osc bench, mismatch samples at tt: {command}", "sample,f3db_mhz,osc_mhz,osc_error_pct"]
    text += [",".join([str(sample)] + values) for sample, values in rows]
    return "\n".join(text) + "\n", command


def network_input(path):
    """Sizes of the first R1 unit and RX segment of the network that the runs simulated."""
    if not os.path.isfile(path):
        raise StudyError(f"missing network {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = [f"# units of {os.path.basename(path)} when the inputs were collected, by {GENERATOR}"]
    for prefix, name in (("xr1p_", "unit"), ("xrxp_", "segment")):
        found = [SIZE.search(line) for line in lines if line.lower().startswith(prefix)]
        if not found or not found[0]:
            raise StudyError(f"{path}: no {prefix}* instance with W= and L=")
        text += [f"{name}_width_um = {found[0].group(1)}", f"{name}_length_um = {found[0].group(2)}"]
    return "\n".join(text) + "\n"


def runs_text(runs, corners, mismatch_command):
    lines = [
        f"<!-- written by {GENERATOR} -->",
        "",
        "Each CORNER.txt holds the figures that the model bench printed at that corner, copied as "
        "printed, with its command in the first line. The process runs (tt, ss_nominal, "
        "ff_nominal) are at 27 C and 1.8 V with typical passives, the tt_* runs are tt at the ends "
        "of the temperature and supply range, and ss_cold and ff_hot are the signoff corners, "
        "which the study rebuilds as a check. The res_* runs are tt at 1.8 V with resistors and "
        "capacitors both high or both low, at 27 C (nominal), 125 C (hot) and -40 C (cold), and "
        "the last five are the crossings of sweeps/crossings.toml.",
        "",
        "| Run | model_fosc (%) | model_fosc2 (%) | model_ratio (%) | model_f3db (%) | f3db, transistors (MHz) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        values = dict(printed(os.path.join(runs, f"study.model.{corner}", "spec", "model", corner, "command.log")))
        lines.append(f"| {corner} | {values['fosc_error_pct']} | {values['fosc2_error_pct']} | "
                     f"{values['ratio_error_pct']} | {values['f3db_error_pct']} | {values['f3db_transistor_mhz']} |")
    lines += [
        "",
        "resistor_unit.csv holds the resistance of one network unit and one RX segment that the "
        "resistor_unit bench printed at each corner and temperature, with its command in the "
        "first line.",
        "",
        "osc_mismatch.csv holds f3db_mhz from the ac part and osc_mhz and osc_error_pct from the "
        f"post script of each sample of `{mismatch_command}`, with that command in its first line.",
    ]
    return "\n".join(lines) + "\n"


def collect(runs, inputs, network=NETWORK):
    outputs = {f"{corner}.txt": model_input(runs, corner) for corner in MODEL_RUNS}
    outputs["network.txt"] = network_input(network)
    outputs["resistor_unit.csv"] = unit_input(runs)
    outputs["osc_mismatch.csv"], mismatch_command = mismatch_input(runs)
    outputs["runs.md"] = runs_text(runs, MODEL_RUNS, mismatch_command)

    # Every file is read before any is written, so a failed collection leaves the inputs whole.
    os.makedirs(inputs, exist_ok=True)
    for name, text in outputs.items():
        with open(os.path.join(inputs, name), "w") as handle:
            handle.write(text)
    return sorted(outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the study's inputs from signoff's run folders")
    parser.add_argument("runs", help="folder that holds the study.* run folders")
    parser.add_argument("inputs", help="folder of the study's inputs")
    args = parser.parse_args(argv)
    try:
        written = collect(args.runs, args.inputs)
    except StudyError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    print(f"wrote {', '.join(written)} in {args.inputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
