#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import CLOCK_HZ, MeasureError, check_time, crossing, read_table, read_target  # noqa: E402

PERIOD = 1 / CLOCK_HZ


# EDGES

def edges(time, signal, level, rising):
    if rising:
        found = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    else:
        found = np.flatnonzero((signal[:-1] >= level) & (signal[1:] < level))
    return [crossing(time, signal, k, level) for k in found]


def first_after(times, start, label):
    later = [t for t in times if t > start]
    if not later:
        raise MeasureError(f"{label}: no edge after {start * 1e6:.4g} us")
    return later[0]


def mean_between(time, values, start, end, label):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"{label}: window {start * 1e6:.4g} to {end * 1e6:.4g} us lies outside the trace")
    keep = (time > start) & (time < end)
    t = np.concatenate(([start], time[keep], [end]))
    y = np.concatenate(([np.interp(start, time, values)], values[keep], [np.interp(end, time, values)]))
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (end - start)


def worst(values):
    # the signed value of the largest magnitude
    return max(values, key=abs)


# FIGURES

def wake_figures(time, vdd, pd, done, iout, isupply, ianalog, target):
    # Two power-downs: the first wake keeps the held code, the second runs a
    # search. PD and DONE are read against half the final supply. isupply is
    # the whole macro's supply, ianalog that of its analog blocks alone.
    check_time(time, "wake")
    half = vdd[-1] / 2
    pd_rise = edges(time, pd, half, True)
    pd_fall = edges(time, pd, half, False)
    if len(pd_rise) != 2 or len(pd_fall) != 2:
        raise MeasureError(f"PD: {len(pd_rise)} rising and {len(pd_fall)} falling edges, need 2 of each")
    if not pd_rise[0] < pd_fall[0] < pd_rise[1] < pd_fall[1]:
        raise MeasureError("PD edges are out of order")
    done_rise = edges(time, done, half, True)
    done_fall = edges(time, done, half, False)
    iout = np.abs(iout)
    isupply = np.abs(isupply)
    ianalog = np.abs(ianalog)

    # calibrated, before the first power-down
    t_cal = first_after(done_rise, time[0], "DONE at power-up")
    if t_cal > pd_rise[0] - 30e-6:
        raise MeasureError(f"DONE rises at {t_cal * 1e6:.4g} us, too close to PD at {pd_rise[0] * 1e6:.4g} us")
    i_before = mean_between(time, iout, pd_rise[0] - 25e-6, pd_rise[0] - 5e-6, "I_OUT before PD")

    # power-down
    t_off = first_after(done_fall, pd_rise[0], "DONE after PD")
    if t_off > pd_rise[0] + PERIOD:
        raise MeasureError(f"DONE falls {(t_off - pd_rise[0]) * 1e6:.4g} us after PD, more than one period")
    t_read = pd_rise[0] + 100e-6
    if t_read > pd_fall[0]:
        raise MeasureError("PD is high for less than 100 us")
    i_pd = mean_between(time, ianalog, t_read - PERIOD, t_read, "analog supply in PD")
    i_pd_total = mean_between(time, isupply, t_read - PERIOD, t_read, "supply in PD")

    # wake with the held code
    t_wake = first_after(done_rise, pd_fall[0], "DONE after the first wake")
    if t_wake > pd_rise[1]:
        raise MeasureError("DONE does not rise before the second power-down")
    errors = []
    for start in (t_wake, t_wake + PERIOD):
        i_wake = mean_between(time, iout, start + 1e-6, start + 3e-6, "I_OUT after the wake")
        errors.append((i_wake - i_before) / i_before * 100)

    # wake with RECAL
    t_recal = first_after(done_rise, pd_fall[1], "DONE after the RECAL wake")
    start = t_recal + 20e-6
    if time[-1] - start < 10e-6:
        raise MeasureError(f"{(time[-1] - start) * 1e6:.3g} us after DONE + 20 us, need 10 us")
    i_recal = mean_between(time, iout, start, time[-1], "I_OUT after the RECAL wake")

    return {
        "pd_current_na": i_pd * 1e9,
        "pd_total_na": i_pd_total * 1e9,
        "wake_us": (t_wake - pd_fall[0]) * 1e6,
        "wake_error_pct": worst(errors),
        "recal_us": (t_recal - pd_fall[1]) * 1e6,
        "recal_error_pct": (i_recal - target) / target * 100,
        "i_before_na": i_before * 1e9,
    }


def code_figures(time, pd, code, half):
    # code held before the first power-down, after the first wake and at the end
    check_time(time, "wake code")
    if np.any(code != np.round(code)) or np.any((code < 0) | (code > 31)):
        raise MeasureError("code is not an integer from 0 to 31")
    pd_rise = edges(time, pd, half, True)
    if len(pd_rise) != 2:
        raise MeasureError(f"PD: {len(pd_rise)} rising edges, need 2")
    before = code[np.searchsorted(time, pd_rise[0]) - 1]
    woken = code[np.searchsorted(time, pd_rise[1]) - 1]
    return {"code_before": before, "code_woken": woken, "code_end": code[-1]}


def main(argv=None):
    top = argparse.ArgumentParser(prog="wake.py")
    top.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    options = top.parse_args(argv)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        table = read_table(os.path.join(folder, "wake.txt"))
        time = table.column("time")
        vdd = table.column("v(vdd)")
        pd = table.column("v(pd)")
        figures = wake_figures(time, vdd, pd, table.column("v(done)"), table.column("i(vout)"),
                               table.column("i(vdd)"), table.column("i(vdda)"), read_target(folder))
        figures.update(code_figures(time, pd, table.column("code"), vdd[-1] / 2))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
