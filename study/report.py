import numpy as np

import counts
import population


def write_limits(path, count_lo, count_hi, generator):
    with open(path, "w") as handle:
        handle.write(f"# written by {generator}\n")
        handle.write(f"count_lo = {count_lo}\n")
        handle.write(f"count_hi = {count_hi}\n")


def histogram(path, readings, good, count_lo, count_hi, generator):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    low = min(readings.min(), count_lo) - 150
    high = max(readings.max(), count_hi) + 150
    edges = np.arange(low, high + 20, 20)
    axes.hist([readings[good], readings[~good]], bins=edges, stacked=True, log=True,
              color=["tab:blue", "tab:red"], label=["good part", "corner outside 0.75 to 1.30 MHz at a temperature or supply"])
    axes.set_xlim(low, high)
    top = axes.get_ylim()[1]
    axes.axvline(count_lo, color="black", linewidth=1)
    axes.text(count_lo, top, f" count_lo\n {count_lo}", va="top", ha="left", fontsize=8)
    axes.axvline(count_hi, color="black", linewidth=1)
    axes.text(count_hi, top, f"count_hi \n{count_hi} ", va="top", ha="right", fontsize=8)
    axes.set_xlabel("count, CLK cycles in 64 OSC periods")
    axes.set_ylabel("parts")
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": generator})
    plt.close(figure)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _ppm(value, bound):
    return f"{value:.1f} ppm (at most {bound:.1f} ppm)"


def _condition(name):
    temp, vdd = population.CONDITIONS[name]
    return f"{temp:g} C, {vdd:g} V"


def write_report(path, s):
    result, alone = s["result"], s["alone_result"]
    names = list(population.CONDITIONS)
    tester = names.index(population.TESTER)
    runs, unit_map = s["runs"], s["unit_map"]
    sigmas = population.mismatch_sigmas()
    sigmas.update(s["extra_sigmas"])
    f3db = s["f3db"]
    typical = s["typical_corners"]
    window_high = counts.WINDOW_HZ[1] / 1e6 * typical[tester] / typical.max()
    window_low = counts.WINDOW_HZ[0] / 1e6 * typical[tester] / typical.min()
    lines = [
        f"<!-- written by {s['generator']} from the files in study/inputs; edit those, not this -->",
        "",
        "# Count limits of the oscillation test",
        "",
        f"We draw {result['parts']:,} parts of the Verilog-A model (seed {s['seed']}) and evaluate each "
        "from the model's own equations. The tester counts each part at 27 C and 1.8 V. Each part's "
        "count is CLK at "
        f"{counts.CLOCK_HZ / 1e6:.0f} MHz over {counts.PERIODS} periods of its oscillation at that "
        "condition, floored after a uniform random start phase. The oscillation frequency is the "
        "one at which the limiter's conductance holds a pair of poles on the imaginary axis, "
        "multiplied by the shift that the limiter's harmonics cause, taken from time integrations "
        "of the test mode.",
        "",
        "A part is good when its -3 dB corner lies within 0.75 to 1.30 MHz at every temperature "
        "and supply. We judge it at -40, 27 and 125 C, each at 1.62, 1.8 and 1.98 V, from the "
        "filter-mode transfer function. Test escape is the share of passed parts that are bad, "
        "and yield loss is the share of good parts that fail. Bounds are one-sided 95 % "
        "Clopper-Pearson bounds.",
        "",
        "## Limits",
        "",
        _table(["Figure", "Value"], [
            ["median fosc at 27 C, 1.8 V over the highest f3db", f"{s['ratios'][0]:.5f}"],
            ["median fosc at 27 C, 1.8 V over the lowest f3db", f"{s['ratios'][1]:.5f}"],
            ["guard band at count_lo", f"{100 * s['margins'][0]:.3f} % ({s['guard']} sigma of its ratio)"],
            ["guard band at count_hi", f"{100 * s['margins'][1]:.3f} % ({s['guard']} sigma of its ratio)"],
            ["count_lo, from 1.30 MHz", s["count_lo"]],
            ["count_hi, from 0.75 MHz", s["count_hi"]],
            ["window at 27 C, 1.8 V of the typical part",
             f"{window_low:.4f} to {window_high:.4f} MHz"],
        ]),
        "",
        "A part whose highest corner over temperature and supply is 1.30 MHz counts 64 x 50 MHz "
        "over 1.30 MHz times its fosc / highest f3db, so count_lo maps the window's upper end "
        "through the median of that ratio and count_hi maps its lower end through the median of "
        "fosc / lowest f3db. Each is moved inwards by a guard band of three times its ratio's "
        "relative sigma, then rounded inwards. The temperature drift of the network's resistors "
        "is deterministic, so it narrows the window that one count at 27 C must hold, and costs "
        "yield, not escapes.",
        "",
        "## Result",
        "",
        _table(["Figure", "Value"], [
            ["parts", f"{result['parts']:,}"],
            ["good parts", f"{result['good']:,}"],
            ["passed parts", f"{result['passed']:,}"],
            ["test escapes", result["escapes"]],
            ["yield losses", result["losses"]],
            ["test escape", _ppm(result["escape_ppm"], result["escape_bound_ppm"])],
            ["yield loss", _ppm(result["loss_ppm"], result["loss_bound_ppm"])],
        ]),
        "",
        f"With the same rule applied to the window at 27 C and 1.8 V alone, the limits would be "
        f"{s['alone'][0]} to {s['alone'][1]}, and {alone['escapes']} passed parts would be bad at "
        f"another temperature or supply (test escape {_ppm(alone['escape_ppm'], alone['escape_bound_ppm'])}).",
        "",
        "![Counts of the population with the limits](count_histogram.png)",
        "",
        "## Misclassified parts",
        "",
    ]
    missed = np.nonzero(s["good"] != s["passed"])[0]
    if missed.size == 0:
        lines += ["No part is misclassified.", ""]
    else:
        draws = s["draws"]
        header = ["part", "kind", "f3db at 27 C, 1.8 V (MHz)", "lowest f3db (MHz)", "at", "highest f3db (MHz)",
                  "at", "fosc (MHz)", "count", "x_res", "x_cap", "x_fet"]
        rows = []
        for index in missed:
            low, high = int(np.argmin(f3db[index])), int(np.argmax(f3db[index]))
            rows.append([
                index, "escape" if s["passed"][index] else "loss", f"{f3db[index, tester] / 1e6:.5f}",
                f"{f3db[index, low] / 1e6:.5f}", _condition(names[low]),
                f"{f3db[index, high] / 1e6:.5f}", _condition(names[high]),
                f"{s['fosc'][index] / 1e6:.5f}", s["readings"][index],
                f"{draws['x_res'][index]:+.3f}", f"{draws['x_cap'][index]:+.3f}", f"{draws['x_fet'][index]:+.3f}",
            ])
        lines += [_table(header, rows), "",
                  "Every part's draws reproduce it: `population.draw` with the same seed and part index.", ""]

    lines += [
        "## Temperature and supply",
        "",
        "The network's resistors follow R(T) of one unit "
        f"(res_high_po, W = {population.UNIT_WIDTH} um, L = {population.UNIT_LENGTH} um) from the "
        "resistor_unit bench, the capacitors and every transistor parameter of the model follow "
        "the model bench's fits at tt from 27 C and 1.8 V to each condition, and the OTAs' GBW "
        "follows the fits' GBW times RC over each part's own RC. The table gives the typical part.",
        "",
        _table(["Condition", "R(T) / R(27 C)", "f3db (MHz)", "f3db / f3db at 27 C, 1.8 V",
                "model_f3db of the run (%)"],
               [[_condition(name), f"{unit_map[population.CONDITIONS[name][0]]:.5f}",
                 f"{typical[k] / 1e6:.5f}", f"{typical[k] / typical[tester]:.5f}",
                 f"{100 * (runs[name]['f3db_model_mhz'] / runs[name]['f3db_transistor_mhz'] - 1):+.3f}"]
                for k, name in enumerate(names)]),
        "",
        f"The unit's R(T) / R(27 C) is {unit_map[-40.0]:.4f} at -40 C and {unit_map[125.0]:.4f} at "
        f"125 C, against {1 + 0.514e-3 * (-67):.4f} and {1 + 0.514e-3 * 98:.4f} from the body's tc1 "
        "alone. In the kit's continuous models, which signoff simulates, the body also has "
        "tc2 = 1.22e-6/K^2 (tnom 30 C) and the heads have no temperature coefficient, so the heads "
        "dilute the body's drift by their share of the unit. The map differs by at most "
        f"{s['unit_spread']:.1e} between the runs at typical, high and low sheet resistance, so "
        "one map serves every part.",
        "",
        "The model bench's fits at the two signoff corners check that process, passives, "
        "temperature and supply can be combined this way. Each corner is rebuilt from the process "
        "runs at 27 C (x_fet = -3 for ss, +3 for ff), the passives at 3 sigma, and the drift at tt:",
        "",
        _table(["Corner", "rebuilt, model (MHz)", "fitted model at the corner (MHz)",
                "rebuilt, transistors (MHz)", "transistors at the corner (MHz)"],
               [[row["corner"], f"{row['rebuilt_model_mhz']:.5f}", f"{row['fitted_model_mhz']:.5f}",
                 f"{row['rebuilt_mhz']:.5f}", f"{row['transistor_mhz']:.5f}"] for row in s["checks"]]),
        "",
        "## Population",
        "",
        "The global spread puts the kit's corners at 3 sigma. The kit's own Monte Carlo sheet "
        "resistance sigma is 3.5 %, which would put its corners near 4 sigma, so this population "
        "is wider than the kit's. Resistors and capacitors are drawn apart, and every transistor "
        "parameter of the model moves with one draw x_fet toward its value in the ss run "
        "(x_fet = -3) or the ff run (x_fet = +3), both at 27 C and 1.8 V with typical passives. "
        "The OTAs' GBW follows 1/RC from the beta multiplier, so GBW times RC is spread and each "
        "part's GBW is that over its own RC. The output common mode vcm is VDD/2 and moves with the "
        "supply alone.",
        "",
        _table(["Spread", "Sigma"], [
            ["res_high_po, global", f"+{100 * population.RES_HIGH / 3:.2f} % / -{100 * population.RES_LOW / 3:.2f} %"],
            ["cap_mim_m3_1, global", f"+{100 * population.CAP_HIGH / 3:.2f} % / -{100 * population.CAP_LOW / 3:.2f} %"],
            ["transistor parameters, global", "ss_nominal and ff_nominal at -3 and +3 sigma"],
        ] + [[f"{name}, mismatch", f"{100 * sigma:.4f} %"] for name, sigma in sigmas.items()]),
        "",
        "Mismatch of the network comes from the kit's coefficients for each unit (body, head and "
        f"MIM area) and the number of units in each element: ten units of W = {population.UNIT_WIDTH} um, "
        f"L = {population.UNIT_LENGTH} um in R1, R2 and R3, seven in RQ, seven segments of "
        f"W = {population.SEGMENT_WIDTH} um, L = {population.SEGMENT_LENGTH} um in RX and four MIM "
        "units in C1 and C2. The differential half circuit sees the mean of the two sides.",
        "",
        _mismatch_text(s["spread"], s["extra_sigmas"], s["median_ratio"]),
        "",
        "## Model and transistors",
        "",
        "Each model bench run gives the fitted model's and the transistors' -3 dB corner and "
        "oscillation frequency. A part's corner and oscillation from the model's equations are "
        "multiplied by the transistors' figure over the model's, drawn over the process with "
        "x_fet like a transistor parameter and, for the corner, moved to each condition. The good "
        "or bad call and the count then rest on the transistors' figures, and the model carries "
        "the spread between the runs. The rows model_fosc (3 %) and model_f3db (1 %) hold the model "
        "itself.",
        "",
        _table(["Run", "transistors / model, f3db", "transistors / model, fosc"],
               [[name, f"{runs[name]['f3db_transistor_mhz'] / runs[name]['f3db_model_mhz']:.5f}",
                 f"{runs[name]['fosc_transistor_mhz'] / runs[name]['fosc_model_mhz']:.5f}"]
                for name in population.RUNS]),
        "",
        "## Inputs",
        "",
        _network_text(s["network"]),
        "",
        s["inputs_text"],
        "",
        "## Agreement of the equations",
        "",
        f"The harmonic shift over the grid of x_res and x_fet from {s['grid'][0]} to {s['grid'][-1]} "
        f"lies between {100 * (s['shift'].min() - 1):+.3f} % and {100 * (s['shift'].max() - 1):+.3f} %. "
        f"On {len(s['checked'])} parts drawn at random, with their capacitors and mismatch, the "
        "interpolated frequency differs from a full integration by at most "
        f"{100 * np.abs(s['errors']).max():.4f} %.",
        "",
        "The equations are checked against the compiled model in ngspice by tests/test_study_model.py.",
        "",
        "## Limits of the study",
        "",
        "- The transistors' process spread is one draw at 27 C and 1.8 V, and the drift over "
        "temperature and supply is taken at tt and applied to every part. The rebuilt signoff "
        "corners above show how well the two combine.",
        "- Temperature and supply are judged at their ends and at 27 C and 1.8 V. R(T) of the "
        "unit rises monotonically over the range, so the corner's extremes lie at the ends.",
        "- The count holds the one-count quantisation of the start phase and no comparator noise "
        "or jitter.",
        "- The transistors' mismatch enters as one extra term on rq, sized from 16 samples.",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def _mismatch_text(spread, extra_sigmas, median_ratio):
    shift_pct = 100 * (median_ratio / spread["mean_ratio"] - 1)
    return (
        f"The transistors' mismatch is taken from the osc bench's fixed-seed run of "
        f"{spread['samples']} samples at tt, whose fosc / f3db has a relative sigma of "
        f"{100 * spread['measured']:.3f} % ({100 * spread['bound']:.3f} % at the upper 95 % bound). "
        f"The network's mismatch alone gives {100 * spread['network']:.3f} % in the model. "
        + (f"The rest is drawn as an extra sigma of {100 * spread['rq_sigma']:.3f} % on rq, "
           f"which moves the corner {spread['sensitivity']:.2f} times as much and leaves the "
           "oscillation in place, as the OTAs' excess phase does."
           if extra_sigmas else "Nothing is left for the transistors, so no extra term is drawn.")
        + f" The same run's mean fosc / f3db is {spread['mean_ratio']:.5f}, {-shift_pct:+.3f} % from the "
        "population's median at 27 C and 1.8 V."
    )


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
