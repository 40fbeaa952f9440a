#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db


class RuleError(Exception):
    pass


# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# name, layer, wider than (um), parallel run above (um), least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64


def figure_name(rule):
    return rule.lower().replace(".", "_") + "_violations"


# LAYOUT

def read_top(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.B
# The tie's reach is its Minkowski sum with a polygon inscribed in a 20 um
# circle, which never reaches further than the rule allows.

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_violations(layout, cell):
    everything = db.Region(cell.bbox().enlarged(1, 1))
    pwell = everything - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = db.Region()
    disk = circle(TIE_REACH_UM / layout.dbu)
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disk, False))
    return list((n_active - reach.merged()).each())


# WIDE-METAL SPACING
# Widths are integers in database units, so "wider than w" is an opening by
# w + 1 units at twice the scale.

def spacing_violations(metal, dbu, wider, run, space):
    double = metal.transformed(db.ICplxTrans(2.0))
    half = round(wider / dbu) + 1
    wide = double.sized(-half).sized(half) & double
    if wide.is_empty():
        return []
    pairs = double.separation_check(wide, 2 * round(space / dbu), False, db.Metrics.Euclidian,
                                    None, 2 * round(run / dbu) + 1, None)
    return list(pairs.each())


# REPORT

def check(path, cell_name):
    layout, cell = read_top(path, cell_name)
    dbu = layout.dbu
    found = []
    for polygon in tie_violations(layout, cell):
        box = polygon.bbox()
        found.append(("LU.b", f"N+ area {box.left * dbu:.3f},{box.bottom * dbu:.3f} to "
                              f"{box.right * dbu:.3f},{box.top * dbu:.3f} um beyond 20 um of a tie"))
    counts = {"LU.b": len(found)}
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    for rule, layer, wider, run, space in SPACING:
        pairs = spacing_violations(metals[layer], dbu, wider, run, space)
        counts[rule] = len(pairs)
        for pair in pairs:
            first, second = pair.first, pair.second
            found.append((rule, f"{layer} {first.p1.x * dbu / 2:.3f},{first.p1.y * dbu / 2:.3f} "
                                f"space {pair.distance() * dbu / 2:.3f} um, least {space} um"))
    return found, counts


def main(argv=None):
    options = argparse.ArgumentParser(prog="check_rules.py",
                                      description="LU.b and wide-metal spacing; exit 1 on a violation, 2 on an unreadable layout")
    options.add_argument("layout")
    options.add_argument("--cell")
    args = options.parse_args(argv)
    try:
        found, counts = check(args.layout, args.cell)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    for rule, text in found:
        print(f"# {rule}: {text}")
    for rule, count in counts.items():
        print(f"{figure_name(rule)} = {count}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
