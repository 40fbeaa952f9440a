#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from measure import (CLOCK_HZ, MeasureError, calib_figures, check_time, crossing, one_sign, read_table,  # noqa: E402
                     read_target, ready_time)

DECKS = os.path.join(HERE, "model")
MODEL_RUN = os.path.join(ROOT, "build", "model", "pienar_model_run")
VREF = 0.5
CODES = 32

PARAMETERS = ("i_base", "i_unit", "i_half", "tc1", "tc2", "line", "t_ref", "v_ref_supply", "c_int", "v_offset",
              "t_ready", "t_wake")


# FITS

def fit_codes(code, current):
    # least squares I = i_base + code*i_unit over every code
    code = np.asarray(code, dtype=float)
    expected = np.arange(CODES)
    if len(code) != CODES or not np.array_equal(np.sort(code), expected):
        raise MeasureError(f"codes must be 0 to {CODES - 1}, each once ({len(code)} rows)")
    current = one_sign(np.asarray(current, dtype=float), "code current")
    matrix = np.column_stack([np.ones_like(code), code])
    (base, unit), *_ = np.linalg.lstsq(matrix, current, rcond=None)
    if unit <= 0 or base <= 0:
        raise MeasureError(f"code fit gives i_base {base:.4g} A and i_unit {unit:.4g} A, both must be positive")
    residual = current - (base + unit * code)
    return {"i_base": float(base), "i_unit": float(unit), "worst": float(np.max(np.abs(residual) / current))}


def fit_half(code_low, low, code_high, high):
    # the half leg is the mean of done high minus done low over the codes
    low = one_sign(np.asarray(low, dtype=float), "done-low current")
    high = one_sign(np.asarray(high, dtype=float), "done-high current")
    if len(low) != CODES or len(high) != CODES:
        raise MeasureError(f"need {CODES} codes with done low and high, have {len(low)} and {len(high)}")
    low = low[np.argsort(code_low)]
    high = high[np.argsort(code_high)]
    if not (np.array_equal(np.sort(code_low), np.arange(CODES))
            and np.array_equal(np.sort(code_high), np.arange(CODES))):
        raise MeasureError("done-low and done-high runs must hold codes 0 to 31 each once")
    difference = high - low
    half = float(np.mean(difference))
    if half <= 0:
        raise MeasureError(f"half leg {half:.4g} A is not positive")
    return {"i_half": half, "worst": float(np.max(np.abs(difference - half) / high))}


def fit_temperature(temp, current, t_ref):
    # I = I_0 (1 + tc1 dT + tc2 dT^2) about t_ref
    temp = np.asarray(temp, dtype=float)
    current = one_sign(np.asarray(current, dtype=float), "temperature current")
    if len(np.unique(temp)) < 3:
        raise MeasureError("fewer than 3 temperatures")
    if temp.max() - temp.min() < 60:
        raise MeasureError(f"temperatures span {temp.max() - temp.min():g} C, need 60")
    delta = temp - t_ref
    tc2, tc1, level = np.polyfit(delta, current, 2)
    residual = current - (level + tc1 * delta + tc2 * delta ** 2)
    return {"tc1": float(tc1 / level), "tc2": float(tc2 / level), "i_ref": float(level),
            "worst": float(np.max(np.abs(residual) / current))}


def fit_line(vdd, current, v_ref):
    # I = I_0 (1 + line dV) about v_ref
    vdd = np.asarray(vdd, dtype=float)
    current = one_sign(np.asarray(current, dtype=float), "supply current")
    if len(np.unique(vdd)) < 2:
        raise MeasureError("fewer than 2 supplies")
    delta = vdd - v_ref
    slope, level = np.polyfit(delta, current, 1)
    residual = current - (level + slope * delta)
    return {"line": float(slope / level), "i_ref": float(level),
            "worst": float(np.max(np.abs(residual) / current))}


def capacitance(table, low=1e-12, high=20e-12):
    values = table.column("capacitance")
    if len(values) != 1 or not low < values[0] < high:
        raise MeasureError(f"{table.path}: need one capacitance between {low:.3g} and {high:.3g} F")
    return float(values[0])


def trip_point(level, decision, vref=VREF):
    # comparator trip against VREF from a rising staircase: one flip from low
    # to high decisions, midway between the last step below and the first above
    level = np.asarray(level, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if len(level) < 3 or len(level) != len(decision):
        raise MeasureError(f"need at least 3 steps with a decision each, have {len(level)} and {len(decision)}")
    if not np.all(np.isin(decision, (0.0, 1.0))):
        raise MeasureError("decisions must be 0 or 1")
    if np.any(np.diff(level) <= 0):
        raise MeasureError("the staircase must rise")
    flips = np.flatnonzero(decision[1:] != decision[:-1])
    if len(flips) != 1 or decision[0] != 0:
        raise MeasureError(f"no single low-to-high trip in the staircase ({len(flips)} flips)")
    k = flips[0]
    return float((level[k] + level[k + 1]) / 2 - vref)


def ready_delays(time, vdd, ready, pd):
    # t_ready from the supply's final value to ready, t_wake from PD's fall to
    # ready, on a trace with one PD pulse in which ready must fall
    time, vdd, ready, pd = (np.asarray(values, dtype=float) for values in (time, vdd, ready, pd))
    check_time(time, "ready")
    if not len(time) == len(vdd) == len(ready) == len(pd):
        raise MeasureError("ready trace: columns of unequal length")
    above = pd > 0.5 * vdd[-1]
    edges = np.flatnonzero(above[1:] != above[:-1])
    if above[0] or len(edges) != 2:
        raise MeasureError(f"ready trace: need one PD pulse from low, have {len(edges)} edges")
    level = 0.5 * vdd[-1]
    pd_rise = crossing(time, pd, edges[0], level)
    pd_fall = crossing(time, pd, edges[1], level)
    final = time[int(np.argmax(np.abs(vdd - vdd[-1]) <= 1e-3 * abs(vdd[-1])))]
    before = time < pd_rise
    first = ready_time(time[before], vdd[before], ready[before])
    asleep = (time > pd_rise) & (time < min(pd_fall, pd_rise + 1 / CLOCK_HZ))
    if not np.any(ready[asleep] < np.maximum(0.5 * vdd[asleep], 0.45)):
        raise MeasureError("ready stays high for a clock period after PD rises")
    if np.interp(pd_fall, time, ready) >= level:
        raise MeasureError("ready is high as PD falls")
    after = time > pd_fall
    wake = ready_time(time[after], vdd[after], ready[after])
    if first <= final:
        raise MeasureError(f"ready at {first:.4g} s, before the supply is final at {final:.4g} s")
    return {"t_ready": float(first - final), "t_wake": float(wake - pd_fall)}


def search_code(i_base, i_unit, target):
    # the SAR keeps the largest code whose current stays below the target
    code = math.floor((target - i_base) / i_unit)
    return min(max(code, 0), CODES - 1)


def error_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0 or model <= 0:
        raise MeasureError(f"currents must be positive: model {model:.4g}, transistors {transistor:.4g}")
    return (model - transistor) / transistor * 100


def worst_of(values):
    # the value of largest magnitude, with its sign
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values[np.argmax(np.abs(values))])


# MODEL RUNS

def model_arguments(parameters, temp, vdd):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {' '.join(missing)}")
    arguments = [f"+{name}={parameters[name]:.9g}" for name in PARAMETERS]
    return arguments + [f"+temp={temp:.9g}", f"+vdd={vdd:.9g}"]


def parse_model(text):
    figures, hold = {}, []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = float(fields[2])
        elif len(fields) == 4 and fields[0] == "hold":
            hold.append([float(field) for field in fields[1:]])
    for name in ("code", "i_out_na", "target_na", "wake_done_us", "wake_code", "recal_done_us", "recal_code"):
        if name not in figures:
            raise MeasureError(f"model run printed no {name}")
    if not hold:
        raise MeasureError("model run printed no held-code points")
    figures["hold"] = np.array(hold)
    return figures


def run_model(parameters, temp, vdd, binary=MODEL_RUN):
    if not os.access(binary, os.X_OK):
        raise MeasureError(f"{binary}: missing, run make model")
    result = subprocess.run([binary, *model_arguments(parameters, temp, vdd)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise MeasureError(f"model run failed ({result.returncode}): {result.stdout[-400:]} {result.stderr[-400:]}")
    return parse_model(result.stdout)


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2:
                parameters[fields[0]] = float(fields[1])
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: parameters missing: {' '.join(missing)}")
    return parameters


# SIMULATIONS

FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|run simulation\(s\) aborted|"
                      r"doanalyses|meas .* failed|no such vector|redefinition of \.subckt", re.IGNORECASE | re.MULTILINE)


def spice_init(folder, header):
    # the kit's compact models come as OSDI files beside its model libraries
    with open(header) as handle:
        libraries = re.findall(r"^\.lib\s+(\S+)", handle.read(), re.MULTILINE)
    if not libraries:
        raise MeasureError(f"{header}: no .lib line")
    osdi = sorted(glob.glob(os.path.join(os.path.dirname(os.path.dirname(libraries[0])), "osdi", "*.osdi")))
    if not osdi:
        raise MeasureError(f"no OSDI files beside {libraries[0]}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(folder, name, includes, parameters=(), after=()):
    with open(os.path.join(DECKS, name)) as handle:
        lines = handle.read().splitlines()
    inserted = [f".include {path}" for path in includes] + [f".param {key}={value}" for key, value in parameters]
    appended = [f".include {path}" for path in after]
    if lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:1] + inserted + lines[1:] + appended + [".end"]) + "\n")
    return path


def simulate(folder, deck):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise MeasureError(f"{log}: simulation failed ({reason})")


def cell_names(netlist):
    with open(netlist) as handle:
        return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))


def calib_copy(folder, netlist):
    # The calib bench's own include chain, with the cells that this run's
    # netlist holds dropped as signoff drops them from a plain deck, the
    # bench-local includes copied in their place, and the SAR's d_cosim path
    # made absolute.
    cells = cell_names(netlist)
    lines = []
    with open(os.path.join(ROOT, "bench", "calib.inc")) as handle:
        for line in handle.read().splitlines():
            local = re.match(r"\.include\s+(\w+\.inc)\s*$", line)
            if local:
                with open(os.path.join(ROOT, "bench", local.group(1))) as included:
                    lines.extend(included.read().splitlines())
            else:
                lines.append(line)
    lines = [copied_cell(line, cells, folder) for line in lines]
    lines = [line for line in lines if line is not None]
    if not any(line.startswith(".control") for line in lines):
        raise MeasureError("bench/calib.inc has no control section")
    path = os.path.abspath(os.path.join(folder, "calib.inc"))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def copied_cell(line, cells, folder):
    # .include ../spice/NAME.spice becomes a copy in the run folder, or goes
    # where this run's netlist holds the cell
    match = re.match(r"\.include\s+\.\./spice/(\S+)\.spice\s*$", line)
    if not match:
        return line
    name = match.group(1)
    if name in cells:
        return None
    with open(os.path.join(ROOT, "spice", f"{name}.spice")) as source:
        text = source.read().replace("$ROOT", ROOT)
    copy = os.path.abspath(os.path.join(folder, f"{name}.spice"))
    with open(copy, "w") as target:
        target.write(text)
    return f".include {copy}"


def code_levels(code):
    # the bits are active low
    return [(f"level{bit}", 0 if code >> bit & 1 else 1) for bit in range(5)]


def current_table(path, scale):
    table = read_table(path)
    return table.column(scale), one_sign(table.column("current"), f"{path}: current")


def transistor_code(path):
    table = read_table(path)
    code = table.column("code")
    final = code[-1]
    if final != round(final) or not 0 <= final < CODES:
        raise MeasureError(f"{path}: final code {final:g} is not a code")
    return int(final)


# COMMAND

def characterise(folder, header, netlist, temp, vdd):
    blocks = [header, netlist]
    results = {}

    simulate(folder, write_deck(folder, "cap.sp", blocks))
    results["c_front"] = capacitance(read_table(os.path.join(folder, "cap.txt")))

    simulate(folder, write_deck(folder, "trip.sp", blocks))
    trip = read_table(os.path.join(folder, "trip.txt"))
    results["v_offset"] = trip_point(trip.column("int"), trip.column("decision"))

    simulate(folder, write_deck(folder, "codes.sp", blocks))
    code_low, low = current_table(os.path.join(folder, "codes_cal.txt"), "code")
    code_high, high = current_table(os.path.join(folder, "codes_out.txt"), "code")
    results["c_core"] = capacitance(read_table(os.path.join(folder, "codes_cap.txt")), 0.0, 1e-12)
    results["c_int"] = results["c_front"] + results["c_core"]
    codes = fit_codes(code_low, low)
    half = fit_half(code_low, low, code_high, high)
    target = results["c_int"] * (VREF + results["v_offset"]) * CLOCK_HZ
    chosen = search_code(codes["i_base"], codes["i_unit"], target)

    simulate(folder, write_deck(folder, "drift.sp", blocks, code_levels(chosen)))
    temperature = fit_temperature(*current_table(os.path.join(folder, "drift.txt"), "temp"), temp)

    simulate(folder, write_deck(folder, "line.sp", blocks, code_levels(chosen)))
    line = fit_line(*current_table(os.path.join(folder, "line.txt"), "vdd"), vdd)

    simulate(folder, write_deck(folder, "ready.sp", blocks))
    trace = read_table(os.path.join(folder, "ready.txt"))
    delays = ready_delays(*(trace.column(name) for name in ("time", "v(vdd)", "v(ready)", "v(pdpin)")))

    parameters = {
        "i_base": codes["i_base"], "i_unit": codes["i_unit"], "i_half": half["i_half"],
        "tc1": temperature["tc1"], "tc2": temperature["tc2"], "line": line["line"],
        "t_ref": temp, "v_ref_supply": vdd, "c_int": results["c_int"], "v_offset": results["v_offset"],
        "t_ready": delays["t_ready"], "t_wake": delays["t_wake"],
    }
    extra = {"c_front_pf": results["c_front"] * 1e12, "c_core_ff": results["c_core"] * 1e15}
    extra.update({"code_fit_worst_pct": codes["worst"] * 100, "half_fit_worst_pct": half["worst"] * 100,
                 "temp_fit_worst_pct": temperature["worst"] * 100, "line_fit_worst_pct": line["worst"] * 100})
    return parameters, extra, chosen


def whole_macro(folder, header, netlist):
    simulate(folder, write_deck(folder, "macro.sp", [header, netlist], after=[calib_copy(folder, netlist)]))
    table = read_table(os.path.join(folder, "calib.txt"))
    columns = [table.column(name) for name in ("time", "v(vdd)", "v(done)", "i(vout)", "i(vdd)")]
    figures = calib_figures(*columns, read_target(folder))
    return figures["i_out_na"] * 1e-9, transistor_code(os.path.join(folder, "calib_code.txt"))


def command(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    spice_init(folder, header)

    parameters, extra, chosen = characterise(folder, header, netlist, temp, vdd)
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {parameters[name]:.9g}\n")
    model = run_model(parameters, temp, vdd)
    i_transistor, code_transistor = whole_macro(folder, header, netlist)

    i_model = model["i_out_na"] * 1e-9
    lines = [
        ("error_pct", error_pct(i_model, i_transistor)),
        ("model_code", model["code"]),
        ("transistor_code", code_transistor),
        ("i_model_na", i_model * 1e9),
        ("i_transistor_na", i_transistor * 1e9),
        ("fit_code", chosen),
        ("i_base_na", parameters["i_base"] * 1e9),
        ("i_unit_na", parameters["i_unit"] * 1e9),
        ("i_half_na", parameters["i_half"] * 1e9),
        ("tc1_ppm_per_k", parameters["tc1"] * 1e6),
        ("tc2_ppm_per_k2", parameters["tc2"] * 1e6),
        ("line_pct_per_v", parameters["line"] * 100),
        ("c_int_pf", parameters["c_int"] * 1e12),
        ("v_offset_mv", parameters["v_offset"] * 1e3),
        ("t_ready_us", parameters["t_ready"] * 1e6),
        ("t_wake_us", parameters["t_wake"] * 1e6),
        ("model_wake_done_us", model["wake_done_us"]),
        ("model_wake_code", model["wake_code"]),
        ("model_recal_done_us", model["recal_done_us"]),
        ("model_recal_code", model["recal_code"]),
    ]
    lines += list(extra.items())
    lines.append(("fit_worst_pct", max(abs(value) for name, value in extra.items() if name.endswith("_fit_worst_pct"))))
    return lines


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="model.py")
    arguments.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    options = arguments.parse_args(argv)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder or not os.path.isdir(folder):
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        lines = command(folder)
        for name, value in lines:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
