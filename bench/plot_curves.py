"""Plots the datasheet's curves from the core benches of a signoff run."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = [("typ", "tt", "1.2 V", "27 C"), ("slow", "ss", "1.08 V", "0 C"), ("fast", "ff", "1.32 V", "70 C")]
SWEPT = {"temp": (1, 2), "vdd": (1, 3), "code": (1, 2, 3)}


def read_columns(path, columns):
    if not os.path.isfile(path):
        sys.exit(f"plot_curves: missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if names != columns or rows.shape[1] != len(columns) or rows.shape[0] < 2:
        sys.exit(f"plot_curves: {path} is not a table of {' '.join(columns)}")
    return rows


def read_target(path):
    with open(path) as handle:
        lines = handle.read().split()
    if len(lines) != 2 or lines[0] != "target":
        sys.exit(f"plot_curves: {path} holds no target")
    return float(lines[1])


def corner_plot(spec, bench, table, columns, xlabel, png, scale_x=1.0, target=False):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for entry in CORNERS:
        corner = entry[0]
        label = corner + ": " + ", ".join(entry[i] for i in SWEPT[columns[0]])
        folder = os.path.join(spec, bench, corner)
        rows = read_columns(os.path.join(folder, table), columns)
        line, = axes.plot(rows[:, 0] * scale_x, rows[:, 1] * 1e9, marker=".", linewidth=0.8, label=label)
        if target:
            axes.axhline(read_target(os.path.join(folder, "target.txt")) * 1e9,
                         color=line.get_color(), linewidth=0.6, linestyle="--")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("I_OUT (nA)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/pienar/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    corner_plot(args.spec, "drift", "drift.txt", ["temp", "i(vout)"], "temperature (C)",
                os.path.join(args.out, "iout_temp.png"))
    corner_plot(args.spec, "line", "line.txt", ["vdd", "i(vout)"], "VDD (V)",
                os.path.join(args.out, "iout_supply.png"))
    corner_plot(args.spec, "trim", "trim.txt", ["code", "i(vout)"], "code (half leg on)",
                os.path.join(args.out, "iout_code.png"), target=True)


if __name__ == "__main__":
    main()
