"""Writes the PNG plots in doc/ from the run folders of signoff sim (line and loop benches)."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent.parent


def tuning(folders, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for folder in folders:
        table = np.loadtxt(Path(folder) / "line_bands.txt", skiprows=1)
        corner = Path(folder).name.split("_")[0]
        # columns 1 and 2 are estimates from the supply current where columns 5 and 6 show no transient run
        lines = axis.plot(table[:, 0], table[:, 1], linewidth=0.6, label="%s fine 0, estimate" % corner)
        color = lines[0].get_color()
        axis.plot(table[:, 0], table[:, 2], linewidth=0.6, linestyle="--", color=color,
                  label="%s fine 255, estimate" % corner)
        for column, flag, marker in ((1, 5, "o"), (2, 6, "^")):
            measured = table[:, flag] > 0
            axis.plot(table[measured, 0], table[measured, column], marker, markersize=3, color=color)
    axis.axhspan(400, 800, color="0.9", zorder=0)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("line tuning, loaded schematic, line bench without mismatch (markers: transient runs)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(trace, output, label):
    with open(trace) as handle:
        rows = list(csv.DictReader(handle))
    cycle = np.array([int(row["cycle"]) for row in rows])
    fine = np.array([int(row["fine"]) for row in rows])
    integ = np.array([int(row["integ"]) for row in rows]) / 256.0
    skew = np.array([float(row["skew_ps"]) for row in rows])
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    axes[0].step(cycle, fine, where="post", label="fine code")
    axes[0].plot(cycle, integ, label="integrator / 256")
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    axes[0].grid(True, alpha=0.3)
    axes[1].plot(cycle, skew, marker=".")
    axes[1].set_ylabel("skew at mux inputs (ps)")
    axes[1].set_xlabel("reference cycle")
    axes[1].grid(True, alpha=0.3)
    axes[0].set_title(label)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--line", nargs="*", default=[], help="line bench run folders, one a corner")
    parser.add_argument("--trace", help="settling trace of the loop bench")
    parser.add_argument("--label", default="settling run")
    args = parser.parse_args()
    if args.line:
        tuning(args.line, DOC / "line_tuning.png")
    if args.trace:
        lock(args.trace, DOC / "loop_lock.png", args.label)


if __name__ == "__main__":
    main()
