import numpy as np

import counts
import limits
import population
import report_checks
from population import CONDITIONS, TESTER
from report_format import condition, ppm, ratio_text, share, table

SCREENS = {"corner": "corner (count_lo, count_hi)", "q": "Q (ratio_lo, ratio_hi)", "both": "both"}


# SECTIONS

def limits_section(s):
    chosen, shift = s["chosen"], s["tester"]
    count_lo, count_hi = chosen["count"]
    ratio_lo, ratio_hi = chosen["ratio"]
    rows = [
        ["count_lo, from 1.30 MHz", count_lo, f"{chosen['count_medians'][0]:.5f}",
         f"{100 * chosen['count_margins'][0]:.3f} %", f"{100 * shift['count'][0]:.3f} %"],
        ["count_hi, from 0.75 MHz", count_hi, f"{chosen['count_medians'][1]:.5f}",
         f"{100 * chosen['count_margins'][1]:.3f} %", f"{100 * shift['count'][1]:.3f} %"],
        [f"ratio_lo, from Q = {counts.Q_WINDOW[1]:.4f}", ratio_text(ratio_lo), f"{chosen['ratio_medians'][0]:.5f}",
         f"{100 * chosen['ratio_margins'][0]:.3f} %", f"{100 * shift['ratio'][0]:.4f} %"],
        [f"ratio_hi, from Q = {counts.Q_WINDOW[0]:.4f}", ratio_text(ratio_hi), f"{chosen['ratio_medians'][1]:.5f}",
         f"{100 * chosen['ratio_margins'][1]:.3f} %", f"{100 * shift['ratio'][1]:.4f} %"],
    ]
    untested = s["untested"]
    return [
        "## Limits",
        "",
        table(["Limit", "Value", "Median of the part's ratio", f"Guard band ({chosen['guard']} sigma)",
                "Tester's shift"], rows),
        "",
        "count_lo maps the window's upper end through the median of fosc1 over the part's highest "
        "-3 dB corner (over temperature and supply), and count_hi maps its lower end through the "
        "median of fosc1 over its lowest. ratio_lo maps the Q window's upper end through the ideal "
        "ratio 1/sqrt(1 - 1/(4 Q^2)) and the median of the part's count ratio over the ideal ratio "
        "at its highest Q, and ratio_hi the window's lower end likewise at the lowest Q. Each limit "
        "moves inwards by its guard band, three times the relative sigma of its ratio, and by its "
        "worst shift over the tester's own condition, then rounds inwards. The ratio limits are in "
        "units of 2^-12 and inclusive: a part passes when count1 ratio_lo <= 4096 count2 <= "
        "count1 ratio_hi.",
        "",
        f"Without the tester's shift the same rule gives {untested['count'][0]} to {untested['count'][1]} "
        f"and {untested['ratio'][0]} to {untested['ratio'][1]}.",
        "",
    ]


def tester_section(s):
    rows = [[f"{temp:g} C", f"{vdd:.3f} V", f"{100 * count:.3f}", f"{100 * ratio:.4f}"]
            for temp, vdd, count, ratio in s["tester"]["rows"]]
    temp, temp_tolerance = limits.TESTER_CELSIUS
    vdd, vdd_tolerance = limits.TESTER_SUPPLY
    return [
        "## Tester's condition",
        "",
        f"The tester counts each part at {temp:g} +- {temp_tolerance:g} C and {vdd:g} V +- "
        f"{100 * vdd_tolerance / vdd:g} %, what a production handler holds. Nine parts (process "
        "and passives each at -3, 0 and +3 sigma) are counted at the four corners of that "
        "condition, with the model bench's fits interpolated between 27 C and the ends of the "
        "range and R(T) of the unit along its parabola. The largest move of the count of setting 1 "
        "and of the count ratio over those parts is:",
        "",
        table(["Temperature", "Supply", "count1, largest move (%)", "ratio, largest move (%)"], rows),
        "",
        "Each limit moves inwards by the largest move toward it. The harmonic shift is taken at "
        "27 C at every corner of the condition.",
        "",
    ]


def plain_section(s):
    verdict, plain = s["verdict"], s["plain"]
    rows = []
    for screen, label in SCREENS.items():
        good, passed = verdict[screen]
        rows.append([label, f"{int(good.sum()):,}", f"{int(passed.sum()):,}", int((passed & ~good).sum()),
                     int((good & ~passed).sum())])
    lines = [
        "## The plain population",
        "",
        f"Of {s['parts']:,} parts drawn with seed {s['seed']}, judged with the limits above:",
        "",
        table(["Screen", "Good", "Passed", "Escapes", "Losses"], rows),
        "",
        "![Counts and count ratios of the population with the limits](count_histogram.png)",
        "",
    ]
    good, passed = verdict["both"]
    missed = np.nonzero(good != passed)[0]
    if missed.size == 0:
        return lines + ["No part of the plain population is misclassified.", ""]
    names = list(CONDITIONS)
    f3db, quality, draws = plain["f3db"], plain["q"], plain["draws"]
    header = ["part", "kind", "lowest f3db (MHz)", "at", "highest f3db (MHz)", "at", "Q range", "count1",
              "count2", "x_res", "x_cap", "x_fet"]
    misclassified = []
    for index in missed:
        low, high = int(np.argmin(f3db[index])), int(np.argmax(f3db[index]))
        misclassified.append([
            index, "escape" if passed[index] else "loss", f"{f3db[index, low] / 1e6:.5f}", condition(names[low]),
            f"{f3db[index, high] / 1e6:.5f}", condition(names[high]),
            f"{quality[index].min():.4f} to {quality[index].max():.4f}", verdict["count1"][index],
            verdict["count2"][index], f"{draws['x_res'][index]:+.3f}", f"{draws['x_cap'][index]:+.3f}",
            f"{draws['x_fet'][index]:+.3f}",
        ])
    return lines + [
        "Every misclassified part of the plain population, by both screens:",
        "",
        table(header, misclassified),
        "",
        "Every part's draws reproduce it: `population.draw` with the same seed and part index.",
        "",
    ]


def outcome_section(s):
    rows = []
    for guard in limits.GUARDS:
        limit_set = s["limit_sets"][guard]
        for screen, label in SCREENS.items():
            result = s["outcomes"][guard][screen]
            rows.append([guard, label, f"{limit_set['count'][0]}..{limit_set['count'][1]}" if screen != "q" else "",
                         f"{limit_set['ratio'][0]}..{limit_set['ratio'][1]}" if screen != "corner" else "",
                         ppm(*result["escape_passed"]),
                         share(*result["escape_bad"]) if result["bad_parts"] else "no bad part drawn",
                         ppm(*result["loss"]),
                         f"{result['escapes']} / {result['losses']} / {result['bad_parts']}"])
    chosen = s["outcomes"][limits.GUARD_SIGMAS]["both"]
    escape_bound, loss = chosen["escape_passed"][1], chosen["loss"][0]
    meets = escape_bound < 10e-6 and chosen["loss"][1] < 100e-6
    meeting = [guard for guard in limits.GUARDS if s["outcomes"][guard]["both"]["escape_passed"][1] < 10e-6
               and s["outcomes"][guard]["both"]["loss"][1] < 100e-6]
    where = (f"Both bounds meet it with a guard band of {' or '.join(str(guard) for guard in meeting)} sigma."
             if meeting else "No guard band tried meets both bounds.")
    return [
        "## Escape and yield loss",
        "",
        "The table gives the figures over the strata for each guard band (in sigmas of the ratio "
        "behind each limit), each with the tester's shift. Escape per passed part and yield loss "
        "per good part are in ppm and escape per bad part in %, each with its 95 % upper bound. "
        "The last column counts the drawn parts, plain and tails together.",
        "",
        table(["Guard", "Screen", "Counts", "Ratios", "Escape per passed part (ppm)", "Escape per bad part",
                "Yield loss (ppm)", "Escapes / losses / bad, drawn"], rows),
        "",
        f"The project's goal is an escape bound below 10 ppm at a yield loss below 100 ppm. With "
        f"both screens at {limits.GUARD_SIGMAS} sigma the escape per passed part is at most "
        f"{1e6 * escape_bound:.2f} ppm and the yield loss {1e6 * loss:.1f} ppm (at most "
        f"{1e6 * chosen['loss'][1]:.1f} ppm), so the goal is {'met' if meets else 'not met'} there. {where}",
        "",
    ] + q_tail_lines(s)


def q_tail_lines(s):
    tester_q = s["plain"]["q"][:, list(CONDITIONS).index(TESTER)]
    rows = []
    for guard in limits.GUARDS:
        for figures, (value, bound, hits, trials) in zip(s["q_figures"], s["q_outcomes"][guard]):
            rows.append([guard, figures["side"], f"{figures['distance']:.1f}", f"1e{figures['log10_mass']:.0f}",
                         trials, hits, share(value, bound) if trials else "no bad part drawn"])
    gradient = ", ".join(f"{name} {value:+.5f}" for name, value in s["gradient"].items() if abs(value) > 1e-6)
    return [
        "Q moves with the mismatch alone: every R and every C of the network are ratios of like "
        "units, and the process moves them together. Its spread over the plain population is "
        f"{100 * np.std(tester_q) / np.mean(tester_q):.3f} % "
        "at the tester's condition, so no box holds a part outside the Q window, and the Q "
        "screen's escape per passed part is bounded by the boxes alone. Parts outside the Q window "
        "lie tens of sigmas out along Q's gradient in the mismatch terms (ln Q per sigma: "
        f"{gradient}). They are drawn there: the coordinate along the gradient from its normal "
        "tail beyond the typical part's distance to each end of the window, every other term from "
        "its own distribution. The escape per bad part among them follows, for the most likely "
        "way to a bad Q. The element table below gives the others.",
        "",
        table(["Guard", "Side", "Distance (sigma)", "Mass", "Bad parts drawn", "Passed", "Escape per bad part"], rows),
        "",
    ]


def _bare(text):
    """A generated file's text without its own first-line comment."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("<!--")).strip()


def _network_text(network):
    sizes = [(name, network[name], size) for name, size in population.UNIT_SIZES.items()]
    drawn = (f"units of W = {network['unit_width_um']:g} um, L = {network['unit_length_um']:g} um and RX segments "
             f"of W = {network['segment_width_um']:g} um, L = {network['segment_length_um']:g} um")
    if all(abs(value / size - 1) < 1e-6 for _, value, size in sizes):
        return f"The model bench runs simulated the network with the study's {drawn}."
    return (f"The model bench runs simulated a network with {drawn}, not the study's units, so the "
            "network's values in those runs, and the fits' GBW times RC, belong to the other units. "
            "The resistor map, the sheet corners and the mismatch are the study's units. The inputs "
            "must be made again with `make study_inputs` once the network holds the study's units.")


def write_report(path, s):
    data = s["data"]
    errors = [100 * (values["f3db_model_mhz"] / values["f3db_transistor_mhz"] - 1) for values in data["runs"].values()]
    corner_errors = (min(errors), max(errors))
    lines = [
        f"<!-- written by {s['generator']} from the files in study/inputs; edit those, not this -->",
        "",
        "# Count and ratio limits of the oscillation test",
        "",
        f"We draw {s['parts']:,} parts of the Verilog-A model (seed {s['seed']}), and more in the "
        "tails, and evaluate each from the model's own equations. The tester counts each part in "
        "both test settings at 27 C and 1.8 V: CLK at 50 MHz over 64 periods of the oscillation, "
        "floored after a uniform random start phase. Each setting's frequency is the one at which "
        "its limiter holds a pair of poles on the imaginary axis (the first at VG1, the second at "
        "VG2 behind RL, each behind its fitted lag), moved by the shift of the limiter's "
        "harmonics, taken from time integrations of the model's equations. R1 is open in both "
        "settings.",
        "",
        "A part is good when its -3 dB corner lies within 0.75 to 1.30 MHz and its Q within "
        f"{counts.Q_WINDOW[0]:.4f} to {counts.Q_WINDOW[1]:.4f} (0.707 +- 10 %, from the filter-mode "
        "poles) at -40, 27 and 125 C, each at 1.62, 1.8 and 1.98 V. The corner screen judges "
        "count1 against count_lo and count_hi and the Q screen count2 over count1 against ratio_lo "
        "and ratio_hi. Test escape is the share of passed parts that are bad, and yield loss the "
        "share of good parts that fail.",
        "",
    ]
    for section in (limits_section, tester_section, plain_section, outcome_section, report_checks.tails_section,
                    report_checks.element_section, report_checks.map_section, report_checks.agreement_section,
                    report_checks.conditions_section, report_checks.population_section):
        lines += section(s)
    lines += [
        "## Tests of the study",
        "",
        "tests/test_study.py and tests/test_study_rules.py hold known answers of the limit rules, "
        "the mismatch bound, the harmonic shift, the transistors' map, the corner check and the "
        "tails, and refuse an input file whose command names another run. `make study_mutations` "
        "runs them against each mutation of the study's code on a scratch copy:",
        "",
    ] + ([_bare(s["mutations"])] if s["mutations"] else ["The mutations have not been run on this code."]) + [
        "",
        "## Inputs",
        "",
        _network_text(data["network"]),
        "",
        _bare(data["runs_text"]),
        "",
        "## Limits of the study",
        "",
        "- The transistors' process spread is one draw at 27 C and 1.8 V, and the drift over "
        "temperature and supply is taken at tt and applied to every part.",
        "- Q is the model's and is not mapped to the transistors. The model's corner differs from "
        f"the transistors' by {corner_errors[0]:+.2f} to {corner_errors[1]:+.2f} % over the runs, which "
        "the corner's map carries.",
        "- The count holds the one-count quantisation of each start phase and no comparator noise "
        "or jitter.",
        "- The transistors' mismatch enters as one extra term on RQ, sized from 16 samples of "
        "setting 1 and the filter.",
        "- The boxes take every figure as monotonic in u and linear in each mismatch term.",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
