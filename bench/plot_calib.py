"""Plots V_INT and the trim code of a calib run against time."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(trace, png):
    with open(trace) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 10 or len(names) != rows.shape[1]:
        sys.exit(f"plot_calib: {trace} holds no usable trace")
    time = rows[:, names.index("time")] * 1e6
    vint = rows[:, names.index("v(xdut.iout_cal)")]
    code = rows[:, names.index("code")]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(time, vint, linewidth=0.8)
    top.axhline(0.5, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("V_INT (V)")
    bottom.step(time, code, where="post", linewidth=0.8)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_calib.py TRACE PNG")
    main(sys.argv[1], sys.argv[2])
