import argparse
import os
import sys

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
GENERATOR = "doc/plot.py (make curves)"


class PlotError(Exception):
    pass


def load(path, columns):
    if not os.path.isfile(path):
        raise PlotError(f"missing run record {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"unreadable run record {path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: expected {columns} finite columns, got {table.shape}")
    return table


def response_path(runs, corner):
    return os.path.join(runs, f"curves.ac.{corner}", "spec", "ac", corner, "ac_response.txt")


def wave_path(runs):
    return os.path.join(runs, "curves.osc.tt", "spec", "osc", "tt", "osc_wave.txt")


def setting_2_path(runs):
    return os.path.join(runs, "curves.qscreen.tt", "spec", "qscreen", "tt", "qscreen_wave.txt")


def corner_3db(frequency, gain):
    """First frequency at which the gain is 3 dB below its value at the lowest frequency."""
    drop = gain - gain[0] + 3
    below = np.nonzero(drop < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise PlotError("the response does not fall by 3 dB")
    k = below[0]
    share = drop[k - 1] / (drop[k - 1] - drop[k])
    return np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1]))


def plot_response(runs, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.6, 3.2), dpi=100)
    for corner in CORNERS:
        table = load(response_path(runs, corner), 2)
        frequency, gain = table[:, 0], table[:, 1]
        corner_hz = corner_3db(frequency, gain)
        axes.semilogx(frequency, gain, label=f"{corner}, f3db {corner_hz / 1e6:.3f} MHz")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR})
    plt.close(figure)


def plot_oscillation(runs, path, record=None, end=None, window=(36, 40)):
    """The whole run up to end (us) and a window of the output with OSC, for either setting."""
    import matplotlib.pyplot as plt

    table = load(record or wave_path(runs), 6)
    if end is not None:
        table = table[table[:, 0] * 1e6 <= end]
    time, differential, osc = table[:, 0] * 1e6, table[:, 1], table[:, 3]
    if time[-1] < window[1]:
        raise PlotError(f"the record ends at {time[-1]:.1f} us, before the window's end at {window[1]} us")
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(5.6, 4.2), dpi=100)
    step = max(1, time.size // 4000)
    whole.plot(time[::step], differential[::step], linewidth=0.6)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("OUTP - OUTN (V)")
    whole.grid(True, linewidth=0.3)

    window = (time >= window[0]) & (time <= window[1])
    detail.plot(time[window], differential[window], label="OUTP - OUTN", linewidth=0.8)
    other = detail.twinx()
    other.plot(time[window], osc[window], color="tab:orange", label="OSC", linewidth=0.8)
    detail.set_xlabel("time (us)")
    detail.set_ylabel("OUTP - OUTN (V)")
    other.set_ylabel("OSC (V)")
    detail.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from signoff runs")
    parser.add_argument("runs", help="folder that holds the curves.* run folders")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    try:
        plot_response(args.runs, os.path.join(args.out, "frequency_response.png"))
        plot_oscillation(args.runs, os.path.join(args.out, "oscillation.png"))
        # Setting 2 from rest is the qscreen run, with CLK running from 22 us; it stops at 34 us or later.
        plot_oscillation(args.runs, os.path.join(args.out, "oscillation_setting_2.png"), setting_2_path(args.runs),
                         window=(28, 34))
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
