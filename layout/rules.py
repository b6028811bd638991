#!/usr/bin/env python3
#==============================================================================
# rules.py  Latch-up tie reach and wide-metal spacing on a GDS
#==============================================================================
"""Measures kit rules LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the SG13G2 layout rules.

Rule values and wording are from libs.doc/doc/SG13G2_os_layout_rules.pdf (sections 5.16,
5.17, 5.25 and 7.2.2); layer numbers are from libs.tech/klayout/tech/sg13g2.lyp.
"""
import argparse
import math
import os
import sys

import klayout.db as db

#------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
#------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Without these the tie rule cannot be measured at all. Upper metals are
# optional: a block that draws no Metal4 has no Metal4 spacing to judge.
REQUIRED = ["Activ", "pSD", "Cont", "Metal1"]

#------------------------------------------------------------------------------
# Rules (um)
#------------------------------------------------------------------------------
LU_B_REACH = 20.0

#        rule      layers                                       wider  run   space
SPACING = [
    ("M1.e",   ["Metal1"],                                   0.30,  1.0,  0.22),
    ("M1.f",   ["Metal1"],                                  10.0,  10.0,  0.60),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"],     0.39,  1.0,  0.24),
    ("Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"],    10.0,  10.0,  0.60),
    ("TM2.bR", ["TopMetal2"],                                5.0,  50.0,  5.00),
]

# The reach is the Minkowski sum of the ties with a polygon inscribed in the
# 20 um circle, so a part up to 6 nm inside the circle may still be reported.
CIRCLE_POINTS = 128


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)} in {top.name}")
    return layout, regions


#------------------------------------------------------------------------------
# LU.b: N+ active outside any well within 20 um of a substrate tie
#------------------------------------------------------------------------------
def circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius_dbu):
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(db.Region(polygon).minkowski_sum(circle(radius_dbu)))
    return grown.merged()


def substrate_ties(regions):
    wells = regions["NWell"] + regions["nBuLay"]
    pplus = (regions["Activ"] & regions["pSD"]) - wells
    tied = regions["Cont"] & regions["Metal1"]
    return pplus.interacting(tied)


def lu_b(layout, regions):
    dbu = layout.dbu
    wells = regions["NWell"] + regions["nBuLay"]
    nplus = (regions["Activ"] - regions["pSD"]) - wells
    if nplus.is_empty():
        return True, "no N+ active outside a well"
    ties = substrate_ties(regions)
    limit = round(LU_B_REACH / dbu)
    if ties.is_empty():
        return False, f"{nplus.count()} N+ areas and no substrate tie on Metal1"
    outside = nplus - reach(ties, limit)
    if not outside.is_empty():
        box = outside.bbox()
        return False, (f"{outside.area() * dbu * dbu:.3f} um2 of N+ active beyond {LU_B_REACH:g} um "
                       f"of a substrate tie, first near ({box.center().x * dbu:.3f}, "
                       f"{box.center().y * dbu:.3f})")

    # farthest part, by bisection on the reach
    low, high = 0, limit
    while high - low > 10:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return True, (f"farthest N+ part {high * dbu:.2f} um from a substrate tie "
                  f"(limit {LU_B_REACH:g} um, {ties.count()} ties)")


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
def wide_spacing(metal, dbu, wider, run, space):
    """Edge pairs closer than space beside a part wider than wider, run above run."""
    # Work at half a database unit, so that "wider than" and "more than" are
    # exact: an opening by (w + 1 dbu) / 2 keeps only parts at least w + 1 dbu wide.
    doubled = metal.transformed(db.ICplxTrans(2.0))
    width = round(wider / dbu)
    wide = doubled.sized(-(width + 1)).sized(width + 1) & doubled
    if wide.is_empty():
        return db.EdgePairs()
    return doubled.separation_check(wide, 2 * round(space / dbu), False, db.Region.Euclidian,
                                    None, 2 * round(run / dbu) + 1, None)


def spacing_rule(layout, regions, names, wider, run, space):
    dbu = layout.dbu
    counts = []
    failures = []
    for name in names:
        metal = regions[name]
        if metal.is_empty():
            counts.append(f"{name} not drawn")
            continue
        pairs = wide_spacing(metal, dbu, wider, run, space)
        counts.append(f"{name} {pairs.count()}")
        for pair in pairs.each():
            centre = pair.bbox().center()
            failures.append(f"{name} {pair.distance() * dbu / 2:.3f} um at "
                            f"({centre.x * dbu / 2:.3f}, {centre.y * dbu / 2:.3f})")
    text = (f"space under {space:g} um beside a line wider than {wider:g} um over a run above "
            f"{run:g} um: {', '.join(counts)}")
    if failures:
        text += f"; first: {failures[0]}"
    return not failures, text


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------
def check(path):
    layout, regions = load(path)
    results = [("LU.b",) + lu_b(layout, regions)]
    for rule, names, wider, run, space in SPACING:
        results.append((rule,) + spacing_rule(layout, regions, names, wider, run, space))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="tie reach and wide-metal spacing of a GDS")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            results = check(path)
        except RuleError as error:
            print(f"ERROR   {error}")
            status = 1
            continue
        for rule, passed, text in results:
            print(f"{'pass' if passed else 'FAIL':6s}  {rule:7s} {os.path.basename(path)}: {text}")
            if not passed:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
