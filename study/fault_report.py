import argparse
import csv
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import screen  # noqa: E402

GENERATOR = "study/fault_report.py (make faults)"
LIMITS = os.path.join(HERE, "limits.txt")
RATIO_LIMITS = os.path.join(ROOT, "tests", "cases", "ratio_limits.txt")
CLASSES = (screen.CAUGHT_1, screen.CAUGHT_2, screen.MISSED, screen.OUTSIDE)
NUMBERS = ("hertz_1", "vppd_1", "hertz_2", "vppd_2", "runaway", "corner_hz", "pole_hz", "quality", "gain_db")


# RESULTS
def read_results(path):
    """Rows of the campaign's results, with empty figures as None."""
    if not os.path.isfile(path):
        raise screen.ScreenError(f"missing results {path}")
    with open(path, newline="") as handle:
        lines = handle.readlines()
    source = lines[0].rsplit(" from ", 1)[-1].strip() if lines and lines[0].startswith("#") else ""
    if not source:
        raise screen.ScreenError(f"{path}: the first line must name the fitted parameters it ran from")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or "name" not in rows[0] or any(name not in rows[0] for name in NUMBERS):
        raise screen.ScreenError(f"{path}: expected the campaign's columns")
    for row in rows:
        row["test_only"] = row["test_only"] == "True"
        for name in NUMBERS:
            try:
                row[name] = float(row[name]) if row[name] != "" else None
            except ValueError:
                raise screen.ScreenError(f"{path}: {row['name']}: {name} is not a number: {row[name]!r}") from None
    if rows[0]["name"] != "nominal":
        raise screen.ScreenError(f"{path}: the first run must be the nominal part")
    return rows, source


def classify(rows, limits):
    for row in rows:
        runaway = None if row["runaway"] is None else int(row["runaway"])
        row["test"] = screen.judge_test(row["hertz_1"], row["hertz_2"], limits, runaway)
        row["broken"] = screen.judge_filter(row["corner_hz"], row["quality"], row["gain_db"])
    nominal = rows[0]
    if nominal["test"] != screen.MISSED or nominal["broken"]:
        raise screen.ScreenError(f"the nominal part fails: {nominal['test']}, breaks {nominal['broken']}")
    return rows[1:]


def tally(rows):
    return {label: sum(1 for row in rows if row["test"] == label) for label in CLASSES}


# REPORT
def fraction(part, whole):
    return f"{part} of {whole} ({100 * part / whole:.0f} %)" if whole else "none"


def figure(value, scale, digits):
    return "" if value is None else f"{value * scale:.{digits}f}"


def counts(row):
    if row["hertz_1"] is None:
        return "", "", ""
    first = screen.count(row["hertz_1"])
    if row["hertz_2"] is None:
        return str(first), "", ""
    second = screen.count(row["hertz_2"])
    return str(first), str(second), f"{second / first:.4f}"


def report(rows, limits, sources, results, nominal, parameters, transistors=None):
    product = [row for row in rows if not row["test_only"]]
    test_only = [row for row in rows if row["test_only"]]
    breaking = [row for row in product if row["broken"]]
    harmless = [row for row in product if not row["broken"]]
    caught_1 = sum(1 for row in breaking if row["test"] == screen.CAUGHT_1)
    caught = sum(1 for row in breaking if row["test"] != screen.MISSED)
    lost = [row for row in test_only if row["test"] != screen.MISSED and not row["broken"]]
    first, second, ratio = counts(nominal)
    where = {name: os.path.relpath(path, ROOT) for name, path in sources.items()}

    lines = [f"<!-- written by {GENERATOR} from {os.path.relpath(results, ROOT)} -->", "",
             "# Fault campaign on the model", "",
             "Each fault is injected into a copy of the Verilog-A model fitted at tt, 27 C and 1.8 V "
             f"({parameters}), either as parameter values or as a rewritten copy of "
             "model/jb_biquad.va compiled by OpenVAF under build/faults. Each copy runs both test "
             "settings in one transient as the model bench does (TEST at 2 us, QT at 48 us), and "
             "filter mode as an ac sweep. Value faults move both sides of a string or an array, open "
             "and short faults hit the P side alone, and a stuck switch holds both sides, as a stuck "
             "control would.", "",
             "A part passes the test when setting 1's count over 64 periods of a 50 MHz CLK lies "
             f"within count_lo = {limits['count_lo']} and count_hi = {limits['count_hi']} "
             f"({where['count_lo']}) and count1 * {limits['ratio_lo']} <= count2 * 4096 <= "
             f"count1 * {limits['ratio_hi']} ({where['ratio_lo']}), both inclusive. A setting "
             "that shows no oscillation over its window fails, as the counter's time-out would. The "
             "filter breaks a window when its -3 dB corner leaves 0.75 to 1.30 MHz or its Q leaves "
             "0.707 +- 10 % (0.636 to 0.778), or when its passband gain falls below -20 dB. Q is read "
             "where the phase has fallen by 90 deg, as the gain there over the passband's.", "",
             f"The nominal part counts {first} and {second} (ratio {ratio}), its corner is "
             f"{figure(nominal['corner_hz'], 1e-6, 4)} MHz and its Q {figure(nominal['quality'], 1, 3)}.", "",
             "## Coverage", "",
             "| Faults | Number | Caught by setting 1 | Caught only by setting 2 | Missed | Outside the model |",
             "|---|---|---|---|---|---|"]
    for label, group in (("filter elements, breaking a window", breaking),
                         ("filter elements, in both windows", harmless),
                         ("test-only elements, breaking a window", [row for row in test_only if row["broken"]]),
                         ("test-only elements, in both windows", [row for row in test_only if not row["broken"]])):
        numbers = tally(group)
        lines.append(f"| {label} | {len(group)} | " + " | ".join(str(numbers[name]) for name in CLASSES) + " |")
    lines += ["",
              f"Of the faults in filter elements that break a window, setting 1 alone catches "
              f"{fraction(caught_1, len(breaking))} and both settings catch {fraction(caught, len(breaking))}.",
              "",
              "## Misses", ""]
    misses = [row for row in rows if row["test"] == screen.MISSED]
    for row in misses:
        verdict = f"breaks the {' and '.join(row['broken'])} window" if row["broken"] else "harmless, both windows held"
        if row["broken"] == ["passband"]:
            verdict = "the filter passes no signal"
        lines.append(f"- {row['name']} ({row['element']}, {row['kind']}): {verdict}.")
    lines += ["", "## Yield lost to test circuitry", "",
              f"Test-only elements (RY, RX, RX2, RL, both limiters, SY, SX, SX2) hold {len(test_only)} of the "
              f"faults. {fraction(len(lost), len(test_only))} fail the test while the filter keeps both "
              "windows, a good filter lost to its test circuitry:", ""]
    lines += [f"- {row['name']} ({row['element']}, {row['kind']}), {row['test']}." for row in lost] or ["- none"]
    outside = [row for row in rows if row["test"] == screen.OUTSIDE]
    if outside:
        lines += ["", "## Outside the model", "",
                  "The model has no rails, so where its output runs past them in a test setting that decides "
                  "the verdict the campaign gives none:", ""]
        lines += [f"- {row['name']} ({row['element']}, {row['kind']}): {row['note']}; breaks "
                  f"{', '.join(row['broken']) or 'no window'}." for row in outside]
    lines += ["", "## Every fault", "",
              "| Fault | Element | Kind | Count 1 | Count 2 | Ratio | -3 dB (MHz) | Q | Gain (dB) | Test | "
              "Breaks | Note |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        first, second, ratio = counts(row)
        lines.append(f"| {row['name']} | {row['element']} | {row['kind']} | {first} | {second} | {ratio} | "
                     f"{figure(row['corner_hz'], 1e-6, 4)} | {figure(row['quality'], 1, 3)} | "
                     f"{figure(row['gain_db'], 1, 1)} | {row['test']} | {', '.join(row['broken'])} | {row['note']} |")
    if transistors is None:
        lines += ["", "No fault of this campaign was run on the transistors with it (make fault_transistors)."]
    else:
        lines += transistor_text(rows, nominal, dict(transistors, limits=limits), transistors["command"])
    return "\n".join(lines) + "\n"


# TRANSISTORS
TRANSISTOR_FIGURES = ("fosc_mhz", "fosc2_mhz", "ratio", "f3db_mhz", "q")


def read_transistors(run):
    """Figures of the transistor reruns as printed, by fault, and the run's command."""
    log = os.path.join(run, "spec", "transistor_faults", "tt", "command.log")
    command_path = os.path.join(run, "command.txt")
    if not (os.path.isfile(log) and os.path.isfile(command_path)):
        raise screen.ScreenError(f"missing {log} or {command_path}")
    values = {}
    with open(log) as handle:
        for line in handle:
            name, equals, value = (part.strip() for part in line.partition("="))
            if equals and name.isidentifier():
                try:
                    values[name] = float(value)
                except ValueError:
                    raise screen.ScreenError(f"{log}: {name} is not a number: {value!r}") from None
    faults = {}
    for name in values:
        for figure_name in TRANSISTOR_FIGURES:
            if name.endswith(f"_{figure_name}"):
                faults.setdefault(name[:-len(figure_name) - 1], {})
    for fault_name, found in faults.items():
        for figure_name in TRANSISTOR_FIGURES:
            if f"{fault_name}_{figure_name}" not in values:
                raise screen.ScreenError(f"{log}: no {fault_name}_{figure_name}")
            found[figure_name] = values[f"{fault_name}_{figure_name}"]
    if "nominal" not in faults or len(faults) < 2:
        raise screen.ScreenError(f"{log}: expected the nominal part and at least one fault")
    with open(command_path) as handle:
        return faults, handle.read().strip()


def transistor_text(rows, nominal, transistors, command):
    by_name = {row["name"]: row for row in [nominal] + rows}
    lines = ["", "## On the transistors", "",
             f"Three faults were run again on the transistors at tt (`{command}`), with the network's units "
             "altered as the qscreen bench does and the model bench's transistor decks (TEST at 2 us, QT "
             "at 48 us, filter mode as the ac bench). Each cell gives the model, then the transistors.", "",
             "| Fault | Setting 1 (MHz) | Setting 2 (MHz) | Ratio | -3 dB (MHz) | Q | Test, model | "
             "Test, transistors |",
             "|---|---|---|---|---|---|---|---|"]
    limits = transistors["limits"]
    for name, found in transistors["faults"].items():
        if name not in by_name:
            raise screen.ScreenError(f"the transistor run has {name}, which the campaign did not run")
        row = by_name[name]
        model_ratio = "" if row["hertz_2"] is None or row["hertz_1"] is None else f"{row['hertz_1'] / row['hertz_2']:.4f}"
        verdict = screen.judge_test(found["fosc_mhz"] * 1e6, found["fosc2_mhz"] * 1e6, limits)
        lines.append(f"| {name} | {figure(row['hertz_1'], 1e-6, 4)}, {found['fosc_mhz']:.4f} | "
                     f"{figure(row['hertz_2'], 1e-6, 4)}, {found['fosc2_mhz']:.4f} | "
                     f"{model_ratio}, {found['ratio']:.4f} | {figure(row['corner_hz'], 1e-6, 4)}, "
                     f"{found['f3db_mhz']:.4f} | {figure(row['quality'], 1, 3)}, {found['q']:.3f} | "
                     f"{screen.judge_test(row['hertz_1'], row['hertz_2'], limits)} | {verdict} |")
    return lines


def chart(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    elements = list(dict.fromkeys(row["element"] for row in rows))
    colours = {screen.CAUGHT_1: "#4c72b0", screen.CAUGHT_2: "#55a868", screen.MISSED: "#c44e52", screen.OUTSIDE: "#999999"}
    figure_, axes = plt.subplots(figsize=(8, 3), dpi=100)
    bottom = [0] * len(elements)
    for label in CLASSES:
        heights = [sum(1 for row in rows if row["element"] == element and row["test"] == label) for element in elements]
        axes.bar(elements, heights, bottom=bottom, color=colours[label], label=label)
        bottom = [low + high for low, high in zip(bottom, heights)]
    broken_misses = [sum(1 for row in rows if row["element"] == element and row["test"] == screen.MISSED
                         and row["broken"]) for element in elements]
    for k, number in enumerate(broken_misses):
        if number:
            axes.annotate(f"{number} break a window", (k, bottom[k]), ha="center", va="bottom", fontsize=6)
    axes.set_ylabel("faults")
    axes.set_title("Fault campaign on the model, by element", fontsize=9)
    axes.tick_params(axis="x", labelsize=7, rotation=45)
    axes.legend(fontsize=7, frameon=False)
    figure_.tight_layout()
    figure_.savefig(path, metadata={"Software": GENERATOR})
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(description="classify the fault campaign's runs and write its report")
    parser.add_argument("results", help="results.csv of study/campaign.py")
    parser.add_argument("--out", default=HERE, help="folder of faults.md and faults.png")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--ratio-limits", default=RATIO_LIMITS, help="ratio limits where --limits has none")
    parser.add_argument("--transistors", help="run folder of the transistor reruns (make fault_transistors)")
    args = parser.parse_args(argv)
    try:
        limits, sources = screen.test_limits(args.limits, args.ratio_limits)
        rows, parameters = read_results(args.results)
        nominal = rows[0]
        faults = classify(rows, limits)
        transistors = None
        if args.transistors:
            found, command = read_transistors(args.transistors)
            transistors = {"faults": found, "command": command}
        text = report(faults, limits, sources, args.results, nominal, parameters, transistors)
    except screen.ScreenError as error:
        print(f"fault_report: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "faults.md"), "w") as handle:
        handle.write(text)
    chart(faults, os.path.join(args.out, "faults.png"))
    print(f"wrote faults.md and faults.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
