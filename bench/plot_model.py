import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 10:
        sys.exit(f"plot_model: {path} holds too few draws")
    untrimmed = np.array([float(row["untrimmed_na"]) for row in rows])
    calibrated = np.array([float(row["calibrated_na"]) for row in rows])
    return untrimmed, calibrated


def main(png, paths):
    figure, axes = plt.subplots(1, len(paths), figsize=(3.2 * len(paths), 2.8), dpi=100, squeeze=False)
    for axis, path in zip(axes[0], paths):
        untrimmed, calibrated = read(path)
        bins = np.linspace(min(untrimmed.min(), calibrated.min()), max(untrimmed.max(), calibrated.max()), 60)
        axis.hist(untrimmed, bins=bins, alpha=0.6, label="untrimmed, code 16")
        axis.hist(calibrated, bins=bins, alpha=0.8, label="calibrated")
        axis.set_title(path.rsplit("_", 1)[-1].removesuffix(".csv"), fontsize=9)
        axis.set_xlabel("I_OUT (nA)")
    axes[0][0].set_ylabel("draws")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_model.py OUT.png DRAWS.csv ...")
    main(sys.argv[1], sys.argv[2:])
