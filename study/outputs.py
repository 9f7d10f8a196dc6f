import numpy as np

import counts


def write_limits(path, chosen, generator):
    count_lo, count_hi = chosen["count"]
    ratio_lo, ratio_hi = chosen["ratio"]
    with open(path, "w") as handle:
        handle.write(f"# written by {generator}\n")
        handle.write(f"count_lo = {count_lo}\n")
        handle.write(f"count_hi = {count_hi}\n")
        handle.write(f"ratio_lo = {ratio_lo}\n")
        handle.write(f"ratio_hi = {ratio_hi}\n")


def _mark(axes, limits):
    """The lower and the upper limit as lines, labelled inside the window."""
    for (name, value, label), side in zip(limits, ("left", "right")):
        axes.axvline(value, color="black", linewidth=1)
        text = f" {name}\n {label}" if side == "left" else f"{name} \n{label} "
        axes.text(value, axes.get_ylim()[1], text, va="top", ha=side, fontsize=8)


def histogram(path, verdict, chosen, generator):
    """Counts of setting 1 and count ratios of the plain population, with the limits."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count_lo, count_hi = chosen["count"]
    ratio_lo, ratio_hi = (limit / counts.RATIO_UNIT for limit in chosen["ratio"])
    good_corner, _ = verdict["corner"]
    good_q, _ = verdict["q"]
    count1, count2 = verdict["count1"], verdict["count2"]
    alive = (count1 > 0) & (count2 > 0)
    ratio = np.where(alive, count2 / np.maximum(count1, 1), np.nan)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100)
    low, high = min(count1.min(), count_lo) - 150, max(count1.max(), count_hi) + 150
    edges = np.arange(low, high + 20, 20)
    left.hist([count1[good_corner], count1[~good_corner]], bins=edges, stacked=True, log=True,
              color=["tab:blue", "tab:red"], label=["good part", "corner outside 0.75 to 1.30 MHz"])
    _mark(left, (("count_lo", count_lo, f"{count_lo}"), ("count_hi", count_hi, f"{count_hi}")))
    left.set_xlabel("count of setting 1, CLK cycles in 64 OSC periods")
    left.set_ylabel("parts")
    left.legend(fontsize=7, loc="lower center")

    shown = ratio[np.isfinite(ratio)]
    edges = np.linspace(min(shown.min(), ratio_lo) - 0.02, max(shown.max(), ratio_hi) + 0.02, 120)
    right.hist([shown[good_q[alive]], shown[~good_q[alive]]], bins=edges, stacked=True, log=True,
               color=["tab:blue", "tab:red"], label=["good Q", "Q outside 0.707 +- 10 %"])
    _mark(right, (("ratio_lo", ratio_lo, f"{ratio_lo:.4f}"), ("ratio_hi", ratio_hi, f"{ratio_hi:.4f}")))
    right.set_xlabel("count of setting 2 over count of setting 1")
    right.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": generator})
    plt.close(figure)
