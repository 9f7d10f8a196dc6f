import numpy as np

import limits
import population
import tails
from population import CONDITIONS, TESTER
from report_format import condition, ratio_text, table


def tails_section(s):
    bounds, stratum, found = s["bounds"], s["stratum"], s["boxes"]
    masses = tails.strata_weights(bounds)
    rows = []
    for k, (low, high) in enumerate(bounds):
        drawn = int((stratum == k).sum())
        kind = "drawn" if k in s["chosen_strata"] else "box"
        rows.append([f"{low:g} to {high:g}", f"{masses[k]:.3e}", kind, drawn if kind == "drawn" else ""])
    box_rows = []
    for u in sorted(found):
        box = found[u]
        box_rows.append([f"{u:+g}", f"{box['f3db'][0].min() / 1e6:.4f} to {box['f3db'][1].max() / 1e6:.4f}",
                         f"{box['q'][0].min():.4f} to {box['q'][1].max():.4f}",
                         f"{box['count'][0]:.0f} to {box['count'][1]:.0f}",
                         f"{box['ratio'][0]:.4f} to {box['ratio'][1]:.4f}",
                         "yes" if box["good"]["both"] else "no",
                         "yes" if box["pass"][limits.GUARD_SIGMAS]["both"] else "no"])
    return [
        "## Tails",
        "",
        "Bad parts are rare, so the escape figure of the plain population is its own size, not the "
        "test's. The tails near both ends of the -3 dB window are therefore drawn on purpose and "
        "weighted back to the true distribution, as statistical blockade biases its draws toward "
        "the tails (\"Analog and Mixed-Signal Test\", section 5, Probabilistic Test Metrics "
        "Estimation).",
        "",
        "The corner moves with the RC product, so the passives' draws are turned into u, along "
        "the RC product (u > 0 with both passives high, a low f0), and v across it, both standard "
        "normal. The line of u is cut into strata. A stratum's mass is exact, and its parts are "
        "drawn from u's normal distribution within it and every other draw from its own "
        "distribution, so each stratum is a plain sample of itself. The plain population's parts "
        "join the stratum they fall in.",
        "",
        f"Where the box of a stratum holds, no draws are needed. The box takes both ends of the "
        f"stratum in u, v from -6 to +6 in seven steps, x_fet at -6, -3, 0, 3 and 6, and every "
        f"mismatch term within {tails.BOX_SIGMAS:g} sigma, from each point's own figures and its "
        "sensitivity to each term, taken as linear. When every figure over the box stays in its "
        "window and passes every guard band's limits, the stratum adds at most its mass times the "
        f"share of parts outside the box, {s['outside']:.2e}. The box of every level of u:",
        "",
        table(["u", "f3db (MHz)", "Q", "count1, true", "ratio", "good", "passes (3 sigma)"], box_rows),
        "",
        table(["Stratum of u", "Mass", "Bounded by", "Parts"], rows),
        "",
        "Each figure's bound splits its confidence evenly over the drawn strata. Escape per passed "
        "part and per bad part and yield loss per good part each take the upper bound of their "
        "numerator and the lower bound of their denominator, at 97.5 % each.",
        "",
    ]


def element_section(s):
    rows = []
    for row in s["element_rows"]:
        q_error = "none" if row["element"] == "ry" else f"{100 * row['q_error']:+.2f}"
        rows.append([row["element"].upper(), f"{row['factor']:.4f}", ratio_text(row["limit"]), q_error])
    check = []
    for row in s["qscreen_rows"]:
        unit = "%" if row["kind"] == "move" else ""
        pattern = "{:+.1f}" if row["kind"] == "move" else "{:.3f}"
        check.append([row["row"], f"{row['element'].upper()} x {row['factor']:g}", f"{100 * row['q_error']:+.1f}",
                      pattern.format(row["model"]) + unit,
                      ", ".join(pattern.format(value) for value in row["transistors"]) + unit])
    return [
        "## Q screen per element",
        "",
        "Each element of the typical part moved alone until the count ratio reaches a limit, in "
        "the study's own equations (model, 27 C, 1.8 V), with the Q error that the move causes "
        "(from the filter-mode poles). RY sets no Q, so its move is given alone.",
        "",
        table(["Element", "Factor", "Limit reached", "Q error (%)"], rows),
        "",
        "RQ reads about twice as strongly as R2, R3, C1 and C2, because RQ and RY take their "
        "difference in setting 2, so no pair of ratio limits is Q +- 10 % for every element. "
        "Beside the transistors, the same moves as CI's qscreen bench at da50506 (README, \"Q "
        "screen\" table, rows q_sign_* and q_high_reads, q_low_reads, transistors at tt, ss_cold "
        "and ff_hot), timed in full in the model's equations at tt:",
        "",
        table(["Row", "Move", "Q error (%)", "Model, tt", "Transistors, tt, ss_cold, ff_hot"], check),
        "",
        f"The typical part's ratio reads {s['ratio_base']:.4f} through the study's shift and map, and "
        f"{s['model_ratio']:.4f} timed in full in the model's equations.",
        "",
    ]


def map_section(s):
    data = s["data"]
    passives = data["passives"]
    rows = []
    for row in s["corner_rows"]:
        errors = row["errors"]
        rows.append([row["corner"], f"{row['built']['f3db']:.4f}", f"{row['transistors']['f3db']:.4f}",
                     f"{errors['f3db']:+.3f}", f"{errors['fosc1']:+.3f}", f"{errors['fosc2']:+.3f}",
                     f"{errors['ratio']:+.3f}"])
    missing = [name for name in ("slow_hot", "fast_hot_low_supply", "fast_cold", "slow_passives_low",
                                 "fast_passives_high") if name not in data["crossings"]]
    lines = [
        "## Model and transistors",
        "",
        "Each model bench run gives the fitted model's and the transistors' -3 dB corner and "
        "frequency of each setting. A part's figure from the model's equations is multiplied by "
        "the transistors' figure over the model's, drawn over the process with x_fet like a "
        "transistor parameter, moved to each condition and, where the inputs hold runs with both "
        "passives high and low, drawn over the passives along (x_res + x_cap) / 2.",
        "",
    ]
    if passives:
        lines += [f"The map over the passives comes from {', '.join(sorted(passives.values()))}.", ""]
    else:
        lines += ["The inputs hold no run with the passives high or low, so the map follows x_fet and the "
                  "condition alone and the passives are left at typical in it.", ""]
    lines += [
        "Each check corner is rebuilt through the population's own path (process and passives at "
        "3 sigma, moved to the corner's temperature and supply) and set against the transistors "
        "in the model bench's run there. Errors in %:",
        "",
        table(["Corner", "f3db rebuilt (MHz)", "f3db, transistors (MHz)", "f3db", "fosc1", "fosc2", "ratio"], rows),
        "",
    ]
    if missing:
        lines += [f"The inputs hold no model bench run at {', '.join(missing)}, so the map is not checked there.", ""]
    return lines


def agreement_section(s):
    rows = [[row["run"], f"{row['errors']['f3db']:+.3f}", f"{row['errors']['fosc1']:+.3f}",
             f"{row['errors']['fosc2']:+.3f}", f"{row['errors']['ratio']:+.3f}"] for row in s["printed_rows"]]
    tables = s["tables"]
    stale = all(row["errors"]["fosc1"] > 0.3 for row in s["printed_rows"])
    note = ["The equations read setting 1 higher than the printed figures in every run. R1 is open in "
            "test mode in the equations and in the model today, and was closed in the model when these "
            "inputs were made, so the inputs must be made again (`make study_inputs`) before the limits "
            "stand.", ""] if stale else []
    return [
        "## Agreement of the equations",
        "",
        "tests/test_study_model.py holds the study's equations to the compiled model in ngspice "
        "within 0.02 % in the corner and in each setting's frequency, with the inputs' fitted "
        "parameters (setting 1 at tt, ss_nominal, ff_nominal, ss_cold and ff_hot, setting 2 at tt "
        "and ss_cold).",
        "",
        "The study's equations with each run's fitted parameters, the corner from the filter-mode "
        "response and each setting's frequency timed in full, against what the model bench printed "
        "for the compiled model in the same run (%):",
        "",
        table(["Run", "f3db", "fosc1", "fosc2", "ratio"], rows),
        "",
    ] + note + [
        f"The harmonic shift over the grid of x_res and x_fet lies between "
        f"{100 * (tables['first'].min() - 1):+.3f} and {100 * (tables['first'].max() - 1):+.3f} % in "
        f"setting 1 and between {100 * (tables['second'].min() - 1):+.3f} and "
        f"{100 * (tables['second'].max() - 1):+.3f} % in setting 2, and setting 2's own term over RQ "
        f"from x 0.9 to x 1.1 between {100 * (tables['damping'].min() / tables['damping'][2] - 1):+.3f} and "
        f"{100 * (tables['damping'].max() / tables['damping'][2] - 1):+.3f} %. On {len(s['checked'])} parts "
        "drawn at random, with their capacitors and mismatch, the interpolated frequency differs "
        f"from a full integration by at most {100 * np.abs(s['errors1']).max():.4f} % in setting 1 and "
        f"{100 * np.abs(s['errors2']).max():.4f} % in setting 2.",
        "",
    ]


def population_section(s):
    sigmas = population.total_sigmas(s["extra_sigmas"])
    spread = s["spread"]
    ratio = s["plain"]["fosc1"] / s["plain"]["fosc2"]
    # 0.31 % over 16 samples has an upper 95 % bound of 1.437 times that
    verdict = ("so the extra term widens the ratio's guard bands beyond what the transistors show"
               if spread["count_ratio_mismatch"] > 0.0031 * 1.437 else "within that sample's 95 % bound")
    rows = [
        ["res_high_po, global", f"+{100 * population.RES_HIGH / 3:.2f} % / -{100 * population.RES_LOW / 3:.2f} %"],
        ["cap_mim_m3_1, global", f"+{100 * population.CAP_HIGH / 3:.2f} % / -{100 * population.CAP_LOW / 3:.2f} %"],
        ["transistor parameters, global", "ss_nominal and ff_nominal at -3 and +3 sigma"],
    ] + [[f"{name}, mismatch", f"{100 * sigma:.4f} %"] for name, sigma in sigmas.items()]
    return [
        "## Population",
        "",
        "The global spread puts the kit's corners at 3 sigma, which makes this population wider "
        "than the kit's own Monte Carlo (sheet resistance sigma 3.5 %). Resistors and capacitors "
        "are drawn apart, and every transistor parameter of the model moves with one draw x_fet "
        "toward its value in the ss run (x_fet = -3) or the ff run (x_fet = +3), both at 27 C and "
        "1.8 V with typical passives. The OTAs' GBW follows 1/RC from the beta multiplier.",
        "",
        table(["Spread", "Sigma"], rows),
        "",
        "Mismatch of the network comes from the kit's coefficients for each unit and the number "
        "of units in each element (ten in R1, R2, R3 and RX2, seven in RQ, fourteen in RY, five "
        "in RL, seven RX segments, four MIM units in C1 and C2), halved in variance for the "
        "differential half circuit. The osc bench's fixed-seed run of "
        f"{spread['samples']} samples at tt has fosc / f3db with a relative sigma of "
        f"{100 * spread['measured']:.3f} % ({100 * spread['bound']:.3f} % at the upper 95 % bound, "
        f"sqrt({spread['samples'] - 1} / chi2) = {spread['bound'] / spread['measured']:.3f} times). The network "
        f"alone gives {100 * spread['network']:.3f} %, and the rest is drawn as an extra sigma of "
        f"{100 * spread['rq_sigma']:.3f} % on RQ, added to its own in quadrature, which moves the "
        "corner as the OTAs' excess phase does. In setting 2 it moves the ratio as an RQ error "
        "would. At tt the count ratio's relative sigma from the mismatch is then "
        f"{100 * spread['count_ratio_mismatch']:.3f} % ({100 * spread['count_ratio_network']:.3f} % from "
        "the network alone), against 0.31 % over the qratio bench's 16 mismatch samples at tt "
        f"(README, \"Q screen\" table, row q_ratio_mismatch, transistors), {verdict}. Over every "
        f"spread the population's count ratio has a relative sigma of {100 * np.std(ratio) / np.mean(ratio):.3f} %.",
        "",
    ]


def conditions_section(s):
    names = list(CONDITIONS)
    typical_f3db, typical_q = s["typical_f3db"], s["typical_q"]
    tester = names.index(TESTER)
    unit_map = s["data"]["unit_map"]
    rows = [[condition(name), f"{unit_map[CONDITIONS[name][0]]:.5f}", f"{typical_f3db[k] / 1e6:.5f}",
             f"{typical_f3db[k] / typical_f3db[tester]:.5f}", f"{typical_q[k]:.4f}"] for k, name in enumerate(names)]
    return [
        "## Temperature and supply",
        "",
        "The network's resistors follow R(T) of one unit from the resistor_unit bench, the "
        "capacitors and every transistor parameter follow the model bench's fits at tt from 27 C "
        "and 1.8 V to each condition, and GBW follows the fits' GBW times RC over each part's own "
        f"RC. The unit's map differs by at most {s['data']['unit_spread']:.1e} between its sheet "
        "corners. The typical part:",
        "",
        table(["Condition", "R(T) / R(27 C)", "f3db (MHz)", "over 27 C, 1.8 V", "Q"], rows),
        "",
    ]
