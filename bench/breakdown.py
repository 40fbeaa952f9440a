#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pienar_refloop", "pienar_startup", "pienar_ladder", "pienar_isrc"]
MOS = re.compile(r"^(X\S+)\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE)


class BreakdownError(Exception):
    pass


# DEVICE GROUPS
# Each device falls in the first group whose cell and name pattern match it.
# A cell's devices that no named group takes go to that cell's catch-all.
GROUPS = [
    ("ladder", "pienar_ladder", r"X.*"),
    ("m1_m2", "pienar_isrc", r"XM[12]\w*"),
    ("mr", "pienar_isrc", r"XMR\d+"),
    ("isrc_pmos", "pienar_isrc", r"XU\w+"),
    ("isrc_cascodes_switches", "pienar_isrc", r"X.*"),
    ("refloop_pair", "pienar_refloop", r"XN[12]\w?"),
    ("refloop_triode", "pienar_refloop", r"XR\d+"),
    ("refloop_vb", "pienar_refloop", r"X[BD]\d+"),
    ("refloop_mirror", "pienar_refloop", r"XP[A-C]C?"),
    ("refloop_other", "pienar_refloop", r"X.*"),
    ("startup", "pienar_startup", r"X.*"),
    ("load", "bench", r"X.*"),
]
NAMES = [name for name, _, _ in GROUPS]


def group_of(cell, instance):
    for name, group_cell, pattern in GROUPS:
        if group_cell == cell and re.fullmatch(pattern, instance, re.IGNORECASE):
            return name
    raise BreakdownError(f"{cell}: {instance} is in no group")


def patch(text, cell, keep):
    """Turns mismatch off (mm_ok=0) on every MOS outside the groups in keep."""
    lines = []
    for line in text.splitlines():
        match = MOS.match(line)
        if match and group_of(cell, match.group(1)) not in keep:
            if "mm_ok" in line:
                raise BreakdownError(f"{cell}: {match.group(1)} already sets mm_ok")
            line = line.split("$")[0].rstrip() + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(group, folder):
    keep = set(NAMES) if group == "all" else {group}
    for sub in ("spice", "bench"):
        os.makedirs(os.path.join(folder, sub), exist_ok=True)
    for cell in CELLS:
        with open(os.path.join(ROOT, "spice", f"{cell}.spice")) as handle:
            text = patch(handle.read(), cell, keep)
        with open(os.path.join(folder, "spice", f"{cell}.spice"), "w") as handle:
            handle.write(text)
    shutil.copy(os.path.join(ROOT, "spice", "pienar_core.spice"), os.path.join(folder, "spice"))
    with open(os.path.join(ROOT, "bench", "core.inc")) as handle:
        text = patch(handle.read(), "bench", keep)
    with open(os.path.join(folder, "bench", "core.inc"), "w") as handle:
        handle.write(text)
    shutil.copy(os.path.join(ROOT, "bench", "trim.sp"), os.path.join(folder, "bench"))


# RESULTS

def read_sigma(path):
    if not os.path.isfile(path):
        raise BreakdownError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "group_sigma"]
    if len(rows) != 1:
        raise BreakdownError(f"{path}: expected one group_sigma row, found {len(rows)}")
    where = rows[0].get("where", "")
    found = re.search(r"of (\d+) samples", where)
    if not found:
        raise BreakdownError(f"{path}: no sample count in '{where}'")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise BreakdownError(f"{path}: not a number: {rows[0].get('value')}") from None
    if not math.isfinite(value) or value < 0:
        raise BreakdownError(f"{path}: bad sigma/mean {value}")
    return value, int(found.group(1))


def table(results):
    """Rows of (group, sigma/mean, share of the summed variance), largest first."""
    groups = {name: value for name, value in results.items() if name != "all"}
    if not groups:
        raise BreakdownError("no group results")
    total = sum(value ** 2 for value in groups.values())
    if total <= 0:
        raise BreakdownError("every group gives zero spread")
    rows = [(name, value, value ** 2 / total) for name, value in groups.items()]
    rows.sort(key=lambda row: row[1], reverse=True)
    return rows, math.sqrt(total)


def format_table(rows, root_sum, total, samples):
    lines = [f"Untrimmed sigma/mean of I_OUT at code 16, slow, {samples} samples",
             "", f"{'group':<24} {'sigma/mean':>10} {'share':>7}"]
    for name, value, share in rows:
        lines.append(f"{name:<24} {value:10.4f} {share * 100:6.1f}%")
    lines.append(f"{'root sum of squares':<24} {root_sum:10.4f}")
    if total is not None:
        lines.append(f"{'all devices':<24} {total:10.4f}")
    lines += ["", "A device with mm_ok = 0 takes no draw, so each group sees other draws than",
              "the full run: the groups are independent estimates, not paired samples."]
    return "\n".join(lines)


def main(argv=None):
    options = argparse.ArgumentParser(description="mismatch breakdown by device group")
    options.add_argument("groups", nargs="*", default=["all"] + NAMES)
    options.add_argument("--jobs", default="2")
    options.add_argument("--samples", default="30")
    options.add_argument("--build", default="build/breakdown")
    options.add_argument("--report", action="store_true", help="tabulate finished runs only")
    args = options.parse_args(argv)

    try:
        for group in args.groups:
            if group != "all" and group not in NAMES:
                raise BreakdownError(f"unknown group {group} (have all {' '.join(NAMES)})")

        # Every group's netlists are written before the first run, so that edits
        # to spice/ during a long breakdown cannot reach the later groups.
        if not args.report:
            for group in args.groups:
                prepare(group, os.path.join(ROOT, args.build, group))
            for group in args.groups:
                out = os.path.join(ROOT, args.build, group, "out")
                command = ["signoff", "sim", "bench/breakdown.toml", "breakdown", "-D", f"group={group}",
                           "--corner", "slow", "--samples", args.samples, "-j", args.jobs, "--out", out]
                print(" ".join(command), flush=True)
                subprocess.run(command, cwd=ROOT, check=False)

        results, counts = {}, set()
        for group in args.groups:
            out = os.path.join(ROOT, args.build, group, "out")
            results[group], count = read_sigma(os.path.join(out, "spec", "values.csv"))
            counts.add(count)
        if len(counts) != 1:
            raise BreakdownError(f"groups ran different sample counts: {sorted(counts)}")
        rows, root_sum = table(results)
        text = format_table(rows, root_sum, results.get("all"), counts.pop())
    except BreakdownError as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    print(text)
    with open(os.path.join(ROOT, args.build, "table.txt"), "w") as handle:
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
