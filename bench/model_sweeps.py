#!/usr/bin/env python3
import argparse
import csv
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import model  # noqa: E402
from measure import MeasureError, read_target  # noqa: E402

CORNERS = ("typ", "slow", "fast")
BOX_TEMPS = np.arange(0.0, 71.0, 10.0)
BOX_SUPPLIES = np.round(np.arange(1.08, 1.3201, 0.04), 3)

# Untrimmed sigma/mean of make trim-300 (300 slow samples) and the
# comparator's sigma from the cmp_offset row (4.59 mV at 3 sigma)
UNTRIMMED_SIGMA = 0.0497
OFFSET_SIGMA = 1.53e-3


# STATISTICS

def summary(errors, limit=5.0):
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("need at least two finite errors")
    return {
        "mean_pct": float(np.mean(errors)),
        "sigma_pct": float(np.std(errors, ddof=1)),
        "worst_pct": model.worst_of(errors),
        "beyond": int(np.count_nonzero(np.abs(errors) > limit)),
    }


def draw_parameters(parameters, count, seed, current_sigma=UNTRIMMED_SIGMA, offset_sigma=OFFSET_SIGMA):
    # One gain draw scales every leg alike, since the spread is set by the
    # branch that all legs mirror; the comparator adds its own offset.
    generator = np.random.default_rng(seed)
    gains = 1 + current_sigma * generator.standard_normal(count)
    offsets = offset_sigma * generator.standard_normal(count)
    draws = []
    for gain, offset in zip(gains, offsets):
        draw = dict(parameters)
        for name in ("i_base", "i_unit", "i_half"):
            draw[name] = parameters[name] * gain
        draw["v_offset"] = parameters["v_offset"] + offset
        draws.append(draw)
    return draws


def untrimmed(parameters, code=16):
    return parameters["i_base"] + code * parameters["i_unit"] + parameters["i_half"]


def corner_folder(run, corner):
    folder = os.path.join(run, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: missing, run the model bench at {corner} first")
    return folder


# BOX

def box(folder, run=model.run_model):
    # Calibrate at every point of the box, and hold each code across the box.
    parameters = model.read_parameters(os.path.join(folder, "parameters.txt"))
    target = read_target(folder)
    rows = []
    for temp in BOX_TEMPS:
        for vdd in BOX_SUPPLIES:
            figures = run(parameters, temp, vdd)
            hold = figures["hold"]
            rows.append({
                "temp": temp,
                "vdd": vdd,
                "code": int(figures["code"]),
                "calibrated_pct": (figures["i_out_na"] * 1e-9 - target) / target * 100,
                "held_low_pct": (hold[:, 2].min() * 1e-9 - target) / target * 100,
                "held_high_pct": (hold[:, 2].max() * 1e-9 - target) / target * 100,
            })
    return rows


def box_summary(rows):
    calibrated = [row["calibrated_pct"] for row in rows]
    held = [row["held_low_pct"] for row in rows] + [row["held_high_pct"] for row in rows]
    return {
        "calibrated_worst_pct": model.worst_of(calibrated),
        "held_worst_pct": model.worst_of(held),
        "codes": sorted({row["code"] for row in rows}),
    }


# DRAWS

def draws(folder, count, seed, run=model.run_model):
    parameters = model.read_parameters(os.path.join(folder, "parameters.txt"))
    target = read_target(folder)
    temp, vdd = parameters["t_ref"], parameters["v_ref_supply"]
    rows = []
    for index, draw in enumerate(draw_parameters(parameters, count, seed)):
        figures = run(draw, temp, vdd)
        rows.append({
            "draw": index,
            "untrimmed_na": untrimmed(draw) * 1e9,
            "offset_mv": draw["v_offset"] * 1e3,
            "code": int(figures["code"]),
            "calibrated_na": figures["i_out_na"],
            "error_pct": (figures["i_out_na"] * 1e-9 - target) / target * 100,
        })
    return rows


def write_csv(path, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# COMMANDS

def command_box(options):
    worst = []
    for corner in options.corners:
        rows = box(corner_folder(options.run, corner))
        write_csv(os.path.join(options.out, f"model_box_{corner}.csv"), rows)
        figures = box_summary(rows)
        worst += [figures["calibrated_worst_pct"], figures["held_worst_pct"]]
        print(f"# corner = {corner}")
        print(f"calibrated_worst_pct = {figures['calibrated_worst_pct']:.4g}")
        print(f"held_worst_pct = {figures['held_worst_pct']:.4g}")
        print(f"codes = {' '.join(str(code) for code in figures['codes'])}")
    return 0 if max(abs(value) for value in worst) <= options.limit else 1


def command_draws(options):
    failed = False
    for corner in options.corners:
        folder = corner_folder(options.run, corner)
        rows = draws(folder, options.count, options.seed)
        write_csv(os.path.join(options.out, f"model_{options.count}_{corner}.csv"), rows)
        calibrated = summary([row["error_pct"] for row in rows], options.limit)
        spread = [row["untrimmed_na"] for row in rows]
        target = read_target(folder) * 1e9
        untrimmed_errors = [(value - target) / target * 100 for value in spread]
        print(f"# corner = {corner}")
        print(f"untrimmed_mean_na = {np.mean(spread):.4g}")
        print(f"untrimmed_sigma_over_mean = {np.std(spread, ddof=1) / np.mean(spread):.4g}")
        print(f"untrimmed_beyond = {summary(untrimmed_errors, options.limit)['beyond']}")
        for name, value in calibrated.items():
            print(f"{name} = {value:.4g}")
        failed = failed or calibrated["beyond"] > 0
    return 1 if failed else 0


def main(argv=None):
    top = argparse.ArgumentParser(prog="model_sweeps.py")
    top.add_argument("command", choices=("box", "draws"))
    top.add_argument("run", help="out folder of a signoff sim of the model bench")
    top.add_argument("--corners", default=",".join(CORNERS))
    top.add_argument("--out", default="build/sweeps")
    top.add_argument("--count", type=int, default=1000)
    top.add_argument("--seed", type=int, default=1)
    top.add_argument("--limit", type=float, default=5.0, help="calibration error limit, in %%")
    options = top.parse_args(argv)
    options.corners = options.corners.split(",")
    try:
        return command_box(options) if options.command == "box" else command_draws(options)
    except (MeasureError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
