#!/usr/bin/env python3
import argparse
import glob
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class OutsideTable(MeasureError):
    pass


CLOCK_HZ = 32768.0


# TABLES

class Table:
    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.rows = rows

    def column(self, name):
        matches = [k for k, n in enumerate(self.names) if n.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"{self.path}: no column '{name}' (have {' '.join(self.names)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.path}: column '{name}' appears more than once")
        return self.rows[:, matches[0]]

    def others(self, *names):
        skip = {n.lower() for n in names}
        return [n for n in self.names if n.lower() not in skip]


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [(k + 1, line.split()) for k, line in enumerate(handle)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0][1]
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {' '.join(fields)}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return Table(path, names, np.array(rows, dtype=float))


def current_column(table, scale):
    names = table.others(scale)
    if len(names) != 1:
        raise MeasureError(f"{table.path}: expected '{scale}' and one current column, have {' '.join(table.names)}")
    return one_sign(table.column(names[0]), f"{table.path}: {names[0]}")


# HELPERS

def one_sign(values, label):
    if not (np.all(values > 0) or np.all(values < 0)):
        raise MeasureError(f"{label}: zero or changes sign")
    return np.abs(values)


def check_time(time, label):
    if len(time) < 2:
        raise MeasureError(f"{label}: {len(time)} points, need 2")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{label}: time goes backwards")


def crossing(x, y, k, level):
    if y[k + 1] == y[k]:
        return x[k]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def time_average(time, values, start):
    # trapezoids from start to the end
    end = time[-1]
    keep = time > start
    t = np.concatenate(([start], time[keep]))
    y = np.concatenate(([np.interp(start, time, values)], values[keep]))
    area = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))
    return area / (end - start)


# FIGURES

def last_exit(time, magnitude, low, high, start=0):
    # time of the last exit from [low, high] at or after sample start, or None
    outside = np.flatnonzero((magnitude[start:] < low) | (magnitude[start:] > high))
    if outside.size == 0:
        return None
    k = start + outside[-1]
    edge = high if magnitude[k] > high else low
    return crossing(time, magnitude, k, edge)


def settle_time(time, vdd, current, running):
    check_time(time, "startup")
    magnitude = np.abs(current)
    level = abs(running)
    low, high = 0.99 * level, 1.01 * level
    final = int(np.argmax(np.abs(vdd - vdd[-1]) <= 1e-3 * abs(vdd[-1])))
    if not low <= magnitude[-1] <= high:
        # not settled within the trace: score all of it after the supply is
        # final, a lower bound that fails any limit shorter than the run
        print(f"note: last sample {magnitude[-1]:.4g} A is outside the band of {level:.4g} A;"
              " settle_us is the whole trace after the supply is final", file=sys.stderr)
        return time[-1] - time[final]
    exit_time = last_exit(time, magnitude, low, high, final)
    return 0.0 if exit_time is None else exit_time - time[final]


def ready_time(time, vdd, ready):
    # the last rising crossing of half the supply, never below the 0.45 V
    # that the SAR's input bridge reads as high; an earlier pulse that falls
    # again only resets the SAR, so the search starts from the last rise
    margin = ready - np.maximum(0.5 * vdd, 0.45)
    if margin[-1] < 0:
        raise MeasureError("ready is low at the end of the trace")
    rising = np.flatnonzero((margin[:-1] < 0) & (margin[1:] >= 0))
    if rising.size == 0:
        raise MeasureError("ready never rises")
    return crossing(time, margin, rising[-1], 0.0)


def settled_reference(vdd, supplies, levels, tolerance=1e-3):
    # settled current at the supply of each sample, nan outside the table
    order = np.argsort(supplies)
    supplies, levels = supplies[order], levels[order]
    if np.any(np.diff(supplies) <= 0):
        raise MeasureError("the settled table repeats a supply")
    reference = np.interp(vdd, supplies, levels)
    covered = (vdd >= supplies[0] - tolerance) & (vdd <= supplies[-1] + tolerance)
    return np.where(covered, reference, np.nan)


def deviation(current, reference):
    # signed, so a settled level of the other sign or zero lies outside any band
    with np.errstate(divide="ignore", invalid="ignore"):
        return current / reference - 1


def accuracy_floor(time, error, band):
    # time of the last exit from the band, or the end of a trace that ends
    # outside it; a sample with no settled level counts as outside
    inside = np.abs(error) <= band
    if not inside[-1]:
        print(f"note: the last sample is {error[-1]:.3g} from its settled level, outside the {band:.1%} band;"
              " the floor is the end of the trace", file=sys.stderr)
        return time[-1]
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return time[0]
    k = outside[-1]
    if np.isnan(error[k]):
        return time[k + 1]
    return crossing(time, error, k, band if error[k] > band else -band)


def ready_figures(time, vdd, ready, currents, supplies, settled, window):
    # settled holds each current's levels at the table's supplies
    check_time(time, "startup")
    t_ready = ready_time(time, vdd, ready)
    t_window = t_ready + window
    if t_window > time[-1]:
        raise MeasureError(f"the first window at {t_window * 1e6:.4g} us is past the trace")
    v_window = float(np.interp(t_window, time, vdd))

    floors, errors = [], []
    for current, levels in zip(currents, settled):
        floors.append(accuracy_floor(time, deviation(current, settled_reference(vdd, supplies, levels)), 0.002))
        level = settled_reference(np.array([v_window]), supplies, levels)[0]
        if np.isnan(level):
            raise OutsideTable(f"the supply at the first window, {v_window:.4g} V, is outside the settled table")
        errors.append(abs(deviation(np.interp(t_window, time, current), level)) * 100)

    ready_v = float(np.interp(t_ready, time, vdd))
    floor_v = float(np.interp(max(floors), time, vdd))
    return {
        "ready_v": ready_v,
        "floor_v": floor_v,
        "ready_margin_mv": (ready_v - floor_v) * 1e3,
        "window_err_pct": max(errors),
    }


def check_sample_settled(time, vdd, currents, levels):
    # a sample reads its running state at the end of its own trace, which is
    # void unless the trace has stopped moving there
    final = int(np.argmax(np.abs(vdd - vdd[-1]) <= 1e-3 * abs(vdd[-1])))
    if time[-1] - time[final] < SAMPLE_HOLD:
        raise MeasureError(f"sample trace ends {(time[-1] - time[final]) * 1e6:.3g} us after the supply is final,"
                           f" need {SAMPLE_HOLD * 1e6:g} us")
    for name, current, level in zip(currents, currents.values(), levels):
        earlier = np.interp(time[-1] - SAMPLE_HOLD, time, current)
        drift = abs(abs(earlier) - abs(level)) / abs(level)
        if drift > SAMPLE_DRIFT:
            raise MeasureError(f"{name} moved {drift:.2%} over the sample's last {SAMPLE_HOLD * 1e6:g} us,"
                               f" so its running state is not settled")


def check_running(running, nominal):
    for value, expected in zip(running, nominal):
        if not expected / 2 <= abs(value) <= expected * 2:
            raise MeasureError(f"running current {abs(value):.4g} A is not within a factor of 2 of {expected:.4g} A")


SLOW_RAMP = 100e-6  # the deck gives a longer ramp its staircase, in corner runs only
PD_READ = 100e-6
PD_MARGIN = 1e-6  # the ramp under test ends this long before PD rises
SAMPLE_HOLD = 50e-6
SAMPLE_DRIFT = 1e-3
SET_LEAD = 1e-6


def logic_margin(signal, vdd):
    # above zero where the SAR would read the signal as high, as for ready
    return signal - np.maximum(0.5 * vdd, 0.45)


def edges(time, margin):
    # times of the rising and of the falling zero crossings
    rising = np.flatnonzero((margin[:-1] < 0) & (margin[1:] >= 0))
    falling = np.flatnonzero((margin[:-1] >= 0) & (margin[1:] < 0))
    return ([crossing(time, margin, k, 0.0) for k in rising],
            [crossing(time, margin, k, 0.0) for k in falling])


def window_mean(time, values, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"no trace from {start * 1e6:.4g} to {end * 1e6:.4g} us")
    grid = np.linspace(start, end, 201)
    return float(np.mean(np.interp(grid, time, values)))


def standing_current(time, current):
    # the block's own supply current over the last 10 us of the ramp under test
    return window_mean(time, current, time[-1] - 10e-6, time[-1])


def headroom_margin(time, vdd, ready, headroom_fail):
    # supply at ready less the supply at which the headroom condition last
    # became met; its output is high while the condition fails
    t_ready = ready_time(time, vdd, ready)
    margin = logic_margin(headroom_fail, vdd)
    if margin[-1] >= 0:
        raise MeasureError("the headroom condition fails at the end of the trace")
    _, falls = edges(time, margin)
    if not falls:
        raise MeasureError("the headroom condition never reads as met after failing")
    return (np.interp(t_ready, time, vdd) - np.interp(falls[-1], time, vdd)) * 1e3


def power_down_times(time, pd, final):
    # PD rises, falls, rises again; the second fall comes with the collapse
    rises, falls = edges(time, pd - 0.5 * final)
    if len(rises) < 2 or not falls or not rises[0] < falls[0] < rises[1]:
        raise MeasureError("power-down sequence: need PD to rise, fall and rise again")
    if falls[0] - rises[0] <= PD_READ:
        raise MeasureError(f"PD falls {(falls[0] - rises[0]) * 1e6:.4g} us after it rises, before the reading")
    return rises[0], falls[0], rises[1]


def power_down_figures(time, vdd, pd, ready, porn, block, core):
    # block is the start-up block's supply current, core the core's supplies
    final = vdd[-1]
    t_pd, t_wake, t_pd2 = power_down_times(time, pd, final)
    pd_current = np.interp(t_pd + PD_READ, time, block + sum(core))

    awake = (time >= t_wake) & (time <= t_pd2)
    try:
        t_ready = ready_time(time[awake], vdd[awake], ready[awake])
    except MeasureError as error:
        raise MeasureError(f"after PD falls: {error}") from None

    return {
        "pd_blocks_na": pd_current * 1e9,
        "wake_us": (t_ready - t_wake) * 1e6,
        "por_reset": float(por_reset(time, vdd, ready, porn, t_pd, t_pd2)),
    }


def por_reset(time, vdd, ready, porn, t_pd, t_pd2):
    # low until the first ready, high from PD until the supply collapses, low
    # from the collapse until ready rises again, and set again at the end
    final = vdd[-1]
    high = logic_margin(porn, vdd) >= 0
    ready_rises, _ = edges(time, logic_margin(ready, vdd))
    collapse = np.flatnonzero((time > t_pd2) & (vdd <= 0.05 * final))
    if collapse.size == 0:
        raise MeasureError("no supply collapse after PD rises again")
    t_zero = time[collapse[-1]]
    t_drop = time[np.flatnonzero((time > t_pd2) & (vdd < 0.95 * final))[0]]

    # ready sets the latch on its way up, so por_n may cross up to SET_LEAD
    # before ready itself does
    first = [t for t in ready_rises if t < t_pd]
    again = [t for t in ready_rises if t > t_zero]
    first_set = first[0] - SET_LEAD if first else t_pd
    again_set = again[0] - SET_LEAD if again else time[-1]
    checks = {
        "low until the first ready": bool(first) and not np.any(high[time < first_set]),
        "high from PD until the collapse": bool(np.all(high[(time >= t_pd) & (time < t_drop)])),
        "low after the collapse until ready": bool(again) and not np.any(high[(time > t_zero) & (time < again_set)]),
        "high at the end": bool(high[-1]),
    }
    for name, good in checks.items():
        if not good:
            print(f"note: por_n is not {name}", file=sys.stderr)
    return all(checks.values())


def loop_margin(frequency, rr):
    if len(frequency) < 2:
        raise MeasureError("fewer than 2 frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = np.abs(rr)
    if np.any(magnitude == 0):
        raise MeasureError("|RR| is zero")
    peak_db = 20 * math.log10(magnitude.max())

    if magnitude.max() < 1:
        return 180.0, peak_db
    if rr[0].real < 0:
        return 0.0, peak_db
    if rr[0].real == 0:
        raise MeasureError("RR at the lowest frequency has no sign")

    down = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if down.size == 0:
        raise MeasureError("|RR| never falls through 1")
    k = down[0]
    log_f = np.log10(frequency)
    gain_db = 20 * np.log10(magnitude)
    log_fc = crossing(log_f, gain_db, k, 0.0)
    phase = np.degrees(np.unwrap(np.angle(rr)))
    return 180.0 + float(np.interp(log_fc, log_f[k:k + 2], phase[k:k + 2])), peak_db


def loop_transfer(forced, returned):
    # equilibria where the returned current crosses the forced one, and the
    # large-signal loop gain d ln(returned) / d ln(forced) at the first
    if len(forced) < 5:
        raise MeasureError(f"{len(forced)} points, need 5")
    if np.all(np.diff(forced) < 0):
        forced, returned = forced[::-1], returned[::-1]
    if np.any(forced <= 0) or np.any(np.diff(forced) <= 0):
        raise MeasureError("forced currents must be positive and monotonic")
    if np.any(returned <= 0):
        raise MeasureError("returned current is zero or negative")
    log_forced = np.log(forced)
    excess = np.log(returned) - log_forced
    sign = np.sign(excess)
    if np.any(sign == 0):
        raise MeasureError("a point lies exactly on the equilibrium; shift the sweep")
    flips = np.flatnonzero(sign[:-1] != sign[1:])
    if flips.size == 0:
        return {"crossings": 0.0}
    k = flips[0]
    low, high = max(k - 2, 0), min(k + 3, len(forced) - 1)
    slope = (np.log(returned[high]) - np.log(returned[low])) / (log_forced[high] - log_forced[low])
    if slope <= 0:
        raise MeasureError(f"returned current falls with the forced one near the crossing (slope {slope:.3g})")
    return {
        "crossings": float(flips.size),
        "crossing_na": math.exp(crossing(log_forced, excess, k, 0.0)) * 1e9,
        "gain_db": 20 * math.log10(slope),
    }


def operating_error(settled, operating, required, settle_band, band):
    # largest deviation of the AC operating point from the end of a settled
    # transient, as a fraction; fails on a transient still moving or a point
    # outside the band
    names = [n.lower() for n in settled.names]
    if sorted(names) != sorted(n.lower() for n in operating.names):
        raise MeasureError(f"{operating.path}: names {' '.join(operating.names)} differ from {' '.join(settled.names)}")
    missing = [n for n in required if n.lower() not in names]
    if missing:
        raise MeasureError(f"{settled.path}: no column for {' '.join(missing)}")
    if len(settled.rows) != 2:
        raise MeasureError(f"{settled.path}: need two rows, an earlier and a final one")
    if len(operating.rows) != 1:
        raise MeasureError(f"{operating.path}: need exactly one row")

    worst = 0.0
    for name in settled.names:
        early, final = settled.column(name)
        point = operating.column(name)[0]
        if final == 0:
            raise MeasureError(f"{settled.path}: {name} is zero at the end of the transient")
        drift = abs(final - early) / abs(final)
        if drift > settle_band:
            raise MeasureError(f"{settled.path}: {name} still moves by {drift:.3%}, more than {settle_band:.3%}")
        error = abs(point - final) / abs(final)
        if error > band:
            raise MeasureError(f"{operating.path}: {name} is {point:.6g} against {final:.6g} after the transient,"
                               f" {error:.3%} off, more than {band:.3%}")
        worst = max(worst, error)
    return worst


def box_drift(temp, current):
    if len(np.unique(temp)) < 3:
        raise MeasureError("fewer than 3 temperatures")
    span = temp.max() - temp.min()
    if span < 60:
        raise MeasureError(f"temperatures span {span:g} C, need 60")
    return (current.max() - current.min()) / (current.mean() * span) * 1e6


def line_regulation(vdd, current):
    span = vdd.max() - vdd.min()
    if len(vdd) < 2 or span <= 0:
        raise MeasureError("need at least 2 supplies")
    return (current.max() - current.min()) / (current.mean() * span) * 100


def untrimmed(code, current):
    # a sample's table holds code 16 alone
    if not np.array_equal(code, [16]):
        raise MeasureError(f"a sample reads code 16 alone, not codes {' '.join(str(c) for c in code)}")
    return current[0] * 1e9


def trim_figures(code, current, target):
    expected = np.arange(32)
    if not np.array_equal(np.sort(code), expected):
        missing = sorted(set(expected) - set(code))
        raise MeasureError(f"codes must be 0 to 31, each once (missing {missing}, {len(code)} rows)")
    by_code = current[np.argsort(code)]
    return {
        "untrimmed_na": by_code[16] * 1e9,
        "reach_low_pct": (target / by_code[0] - 1) * 100,
        "reach_high_pct": (1 - target / by_code[31]) * 100,
        "step_max_na": np.max(np.abs(np.diff(by_code))) * 1e9,
        "target_na": target * 1e9,
    }


def calib_figures(time, vdd, done, iout, isupply, target):
    check_time(time, "calib")
    reached = np.flatnonzero(vdd >= 1.08)
    if reached.size == 0:
        raise MeasureError("supply never reaches 1.08 V")
    t_supply = time[reached[0]]

    half = vdd[-1] / 2
    rising = np.flatnonzero((done[:-1] < half) & (done[1:] >= half))
    if rising.size == 0:
        raise MeasureError("done never rises")
    t_done = crossing(time, done, rising[0], half)

    start = t_done + 20e-6
    if time[-1] - start < 10e-6:
        raise MeasureError(f"{(time[-1] - start) * 1e6:.3g} us after done + 20 us, need 10 us")
    i_out = time_average(time, np.abs(iout), start)
    i_supply = time_average(time, np.abs(isupply), start)
    return {
        "done_us": (t_done - t_supply) * 1e6,
        "error_pct": (i_out - target) / target * 100,
        "power_uw": i_supply * vdd[-1] * 1e6,
        "i_out_na": i_out * 1e9,
    }


def supply_time(time, vdd):
    reached = np.flatnonzero(vdd >= 1.08)
    if reached.size == 0:
        raise MeasureError("supply never reaches 1.08 V")
    return time[reached[0]]


def ready_delay(time, vdd, ready):
    # negative where ready comes before the supply reaches 1.08 V
    return ready_time(time, vdd, ready) - supply_time(time, vdd)


def worst_phase_time(time, vdd, ready, periods):
    # ready after 1.08 V plus the SAR's worst-phase periods from ready to done
    check_time(time, "calib")
    if not 8 <= periods <= 11:
        raise MeasureError(f"{periods:g} periods from ready to done, expected 8 to 11")
    return (ready_delay(time, vdd, ready) + periods / CLOCK_HZ) * 1e6


def ladder_fit(temp, vsr):
    if len(temp) < 3 or len(np.unique(temp)) < 3:
        raise MeasureError("fewer than 3 temperatures")
    kelvin = temp + 273.15
    gamma, beta = np.polyfit(kelvin, vsr, 1)
    residual = vsr - (gamma * kelvin + beta)
    return {
        "gamma_uv_per_k": gamma * 1e6,
        "beta_mv": beta * 1e3,
        "fit_rms_uv": math.sqrt(np.mean(residual ** 2)) * 1e6,
    }


# COMMANDS

def read_target(folder):
    table = read_table(os.path.join(folder, "target.txt"))
    target = table.column("target")
    if len(target) != 1 or target[0] <= 0:
        raise MeasureError(f"{table.path}: need one positive target")
    return float(target[0])


def parse_nominal(text, count):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise MeasureError(f"--nominal {text}: not a list of numbers") from None
    if len(values) != count:
        raise MeasureError(f"--nominal has {len(values)} values for {count} currents")
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasureError("--nominal values must be positive")
    return values


def read_settled(folder, names, final, running):
    # the staircase starts from the running state, so its top row must be it
    table = read_table(os.path.join(folder, "settled.txt"))
    if sorted(n.lower() for n in table.others("v(vdd)")) != sorted(n.lower() for n in names):
        raise MeasureError(f"{table.path}: names {' '.join(table.names)} differ from v(vdd) {' '.join(names)}")
    supplies = table.column("v(vdd)")
    top = int(np.argmax(supplies))
    if abs(supplies[top] - final) > 1e-3:
        raise MeasureError(f"{table.path}: highest supply {supplies[top]:.4g} V is not the final {final:.4g} V")
    settled = [table.column(name) for name in names]
    for name, levels, level in zip(names, settled, running):
        if not abs(levels[top] / level - 1) <= 0.01:
            raise MeasureError(f"{table.path}: {name} is {levels[top]:.4g} A at the top, running {level:.4g} A")
    return supplies, settled


def command_startup(folder, options):
    trace = read_table(os.path.join(folder, "startup.txt"))
    running = read_table(os.path.join(folder, "running.txt"))
    sample = read_sample(folder)
    time = trace.column("time")
    vdd = trace.column("v(vdd)")
    ready_name = options.ready
    core_names = options.core.split(",") if options.core else []
    signals = [name for name in (ready_name, options.pd, options.porn, options.block, options.headroom) if name]
    names = trace.others("time", "v(vdd)", *signals)
    if not names:
        raise MeasureError(f"{trace.path}: no current column")
    if sorted(n.lower() for n in running.others()) != sorted(n.lower() for n in names):
        raise MeasureError(f"{running.path}: names {' '.join(running.names)} differ from {' '.join(names)}")
    if len(running.rows) != 1:
        raise MeasureError(f"{running.path}: need exactly one row")
    if options.pd and not (ready_name and options.porn and options.block and core_names):
        raise MeasureError("--pd needs --ready, --porn, --block and --core")

    # the ramp under test ends 1 us before PD first rises, in a corner run
    columns = {name: trace.column(name) for name in names + signals}
    end = time.size
    if options.pd and not sample:
        t_pd, _, _ = power_down_times(time, columns[options.pd], vdd[-1])
        end = int(np.searchsorted(time, t_pd - PD_MARGIN, side="right"))
    ramp = {name: values[:end] for name, values in columns.items()}
    ramp_time, ramp_vdd = time[:end], vdd[:end]

    levels = [float(running.column(name)[0]) for name in names]
    check_running(levels, parse_nominal(options.nominal, len(names)))
    if sample:
        check_sample_settled(time, vdd, {name: columns[name] for name in names}, levels)
    settle = [settle_time(ramp_time, ramp_vdd, ramp[name], level) for name, level in zip(names, levels)]

    lines = [("settle_us", max(settle) * 1e6)]
    for name, level in zip(names, levels):
        lines.append((f"# current = {name}", None))
        lines.append(("i_run_na", abs(level) * 1e9))
    if ready_name:
        final = int(np.argmax(np.abs(ramp_vdd - ramp_vdd[-1]) <= 1e-3 * abs(ramp_vdd[-1])))
        if not 0.2 <= options.window_periods <= 3:
            raise MeasureError(f"--window-periods {options.window_periods:g}: expected 0.2 to 3")
        lines.append(("ready_delay_us", ready_delay(ramp_time, ramp_vdd, ramp[ready_name]) * 1e6))
        if sample and ramp_time[final] > SLOW_RAMP:
            print("note: a sample on a slow ramp has no staircase, so it gives no ready figures", file=sys.stderr)
        else:
            supplies, settled = read_settled(folder, names, ramp_vdd[-1], levels)
            window = options.window_periods / CLOCK_HZ
            currents = [ramp[name] for name in names]
            try:
                figures = ready_figures(ramp_time, ramp_vdd, ramp[ready_name], currents, supplies, settled, window)
                lines += list(figures.items())
            except OutsideTable as error:
                # no settled level there, so the ready figures are not printed
                # and their rows fail as not measured
                print(f"note: {error}; no ready figures", file=sys.stderr)
        if options.headroom and ramp_time[final] > SLOW_RAMP and not sample:
            lines.append(("ready_headroom_mv", headroom_margin(ramp_time, ramp_vdd, ramp[ready_name], ramp[options.headroom])))
        elif options.headroom and not sample:
            print("note: on a fast ramp the headroom condition is met before the SAR can read it; no ready_headroom_mv",
                  file=sys.stderr)
    if options.block:
        lines.append(("standing_na", standing_current(ramp_time, ramp[options.block]) * 1e9))
    if options.pd and not sample:
        core = [trace.column(name) for name in core_names]
        figures = power_down_figures(time, vdd, columns[options.pd], columns[ready_name], columns[options.porn],
                                     columns[options.block], core)
        lines += list(figures.items())
    return lines


OPERATING_NODES = ("v(vb)", "v(vbp)", "v(vbc)", "v(vbpi)", "isupply")


def command_stability(folder, options):
    settled = read_table(os.path.join(folder, "settled.txt"))
    operating = read_table(os.path.join(folder, "operating.txt"))
    error = operating_error(settled, operating, OPERATING_NODES, options.settle_pct / 100, options.op_pct / 100)
    paths = sorted(glob.glob(os.path.join(folder, "loop_*.txt")))
    if not paths:
        raise MeasureError(f"{folder}: no loop_*.txt")
    lines = [("op_error_pct", error * 100)]
    for path in paths:
        table = read_table(path)
        rr = table.column(options.re) + 1j * table.column(options.im)
        try:
            pm, peak = loop_margin(table.column("frequency"), rr)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        name = os.path.basename(path)[len("loop_"):-len(".txt")]
        lines += [(f"# loop = {name}", None), ("pm_deg", pm), ("peak_gain_db", peak)]
    return lines


def command_loop(folder, options):
    table = read_table(os.path.join(folder, "loop.txt"))
    figures = loop_transfer(table.column("forced"), table.column("returned"))
    return list(figures.items())


def command_drift(folder, options):
    table = read_table(os.path.join(folder, "drift.txt"))
    temp = table.column("temp")
    current = current_column(table, "temp")
    lines = [("tc_ppm", box_drift(temp, current)), ("i_mean_na", current.mean() * 1e9)]
    ladder = read_table(os.path.join(folder, "ladder.txt"))
    figures = ladder_fit(ladder.column("temp"), ladder.column("v(vsr)"))
    return lines + [("ladder_" + name, value) for name, value in figures.items()]


def command_line(folder, options):
    table = read_table(os.path.join(folder, "line.txt"))
    vdd = table.column("vdd")
    current = current_column(table, "vdd")
    return [("reg_pct_per_v", line_regulation(vdd, current)), ("i_mean_na", current.mean() * 1e9)]


def read_sample(folder):
    table = read_table(os.path.join(folder, "mismatch.txt"))
    sample = table.column("sample")
    if len(sample) != 1 or sample[0] not in (0, 1):
        raise MeasureError(f"{table.path}: need one flag, 0 for a corner run or 1 for a sample")
    return bool(sample[0])


def command_trim(folder, options):
    table = read_table(os.path.join(folder, "trim.txt"))
    code = table.column("code")
    if np.any(code != np.round(code)):
        raise MeasureError(f"{table.path}: code is not an integer")
    current = current_column(table, "code")
    if read_sample(folder):
        return [("untrimmed_na", untrimmed(code.astype(int), current))]
    figures = trim_figures(code.astype(int), current, read_target(folder))
    return list(figures.items())


def command_calib(folder, options):
    table = read_table(os.path.join(folder, "calib.txt"))
    columns = [table.column(name) for name in ("time", "v(vdd)", "v(done)", "i(vout)", "i(vdd)")]
    figures = calib_figures(*columns, read_target(folder))
    if options.ready:
        periods = 8 + options.high_fraction + options.idle_periods
        figures["worst_us"] = worst_phase_time(columns[0], columns[1], table.column(options.ready), periods)
    return list(figures.items())


COMMANDS = {
    "startup": command_startup,
    "stability": command_stability,
    "loop": command_loop,
    "drift": command_drift,
    "line": command_line,
    "trim": command_trim,
    "calib": command_calib,
}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    top = argparse.ArgumentParser(prog="measure.py")
    commands = top.add_subparsers(dest="command", required=True)
    for name in COMMANDS:
        sub = commands.add_parser(name, parents=[common])
        if name == "startup":
            sub.add_argument("--nominal", required=True, help="expected running currents in A, comma separated")
            sub.add_argument("--ready", help="column of the ready signal, for the ready figures")
            sub.add_argument("--window-periods", type=float, default=1.0,
                             help="earliest opening of the first window after ready, in periods")
            sub.add_argument("--pd", help="column of the PD pin, for the power-down figures of a corner run")
            sub.add_argument("--porn", help="column of por_n")
            sub.add_argument("--block", help="column of the start-up block's own supply current")
            sub.add_argument("--core", help="columns of the core's supply currents, comma separated")
            sub.add_argument("--headroom", help="column of the headroom condition, high while it fails")
        if name == "calib":
            sub.add_argument("--ready", help="column of the ready signal, for the worst-phase time")
            sub.add_argument("--high-fraction", type=float, default=0.6,
                             help="largest high fraction of the clock")
            sub.add_argument("--idle-periods", type=int, default=0,
                             help="periods that the SAR idles after ready")
        if name == "stability":
            sub.add_argument("--re", default="re", help="column of Re(RR)")
            sub.add_argument("--im", default="im", help="column of Im(RR)")
            sub.add_argument("--op-pct", type=float, default=1.0,
                             help="largest deviation of the operating point from the settled transient, in %%")
            sub.add_argument("--settle-pct", type=float, default=0.1,
                             help="largest move of the transient over its last 40 us, in %%")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        lines = COMMANDS[options.command](folder, options)
        for name, value in lines:
            if value is not None and not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError) as error:
        print(f"measure {options.command}: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(name if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
