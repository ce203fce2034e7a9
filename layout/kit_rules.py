#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rules.py: latch-up and wide-metal spacing checks
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers and rules
# ============================================================================

# GDS layer and datatype of the SG13G2 layer table. N+ active is Activ outside
# pSD and outside nSD:block, and a substrate tie is Activ inside pSD. Both only
# count outside NWell.
ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
METALS    = {"Metal1":    (8, 0),
             "Metal2":    (10, 0),
             "Metal3":    (30, 0),
             "Metal4":    (50, 0),
             "Metal5":    (67, 0),
             "TopMetal2": (134, 0)}

TIE_REACH     = 20.0
CIRCLE_POINTS = 64

# figure, rule, layers, space, width above, run above (um)
SPACING_RULES = [
    ("m1_wide_space_violations",   "M1.e",   ["Metal1"],                               0.22, 0.30, 1.0),
    ("mx_wide_space_violations",   "Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("mx_wide10_space_violations", "Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"], 0.60, 10.0, 10.0),
    ("tm2_wide_space_violations",  "TM2.bR", ["TopMetal2"],                            5.0,  5.0,  50.0),
]


class RuleError(Exception):
    pass


# ============================================================================
# Layout access
# ============================================================================

def load(path, top_name=None):
    if not Path(path).is_file():
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"no cell named {top_name} in {path}")
        return layout, top
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"several top cells in {path} ({names}), name one with --top")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ============================================================================
# Checks
# ============================================================================

def tie_reach_violations(layout, top):
    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ shapes under the top cell")
    nwell = flat(layout, top, NWELL)
    psd = flat(layout, top, PSD)

    n_active = activ - psd - flat(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    # The circle is inscribed, so the reach falls short of 20 um by at most
    # 25 nm between its vertices and never passes a point that is too far.
    radius = round(TIE_REACH / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle).merged()
    return list((n_active - reach).merged().each())


def wide_space_violations(layout, top, layer, space, width, run):
    metal = flat(layout, top, layer)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide lines repeat the edges of the metal
    # and would hide every pair. Each close pair is found from both lines, so
    # the markers are merged to count it once.
    pairs = metal.separation_check(wide, round(space / layout.dbu),
                                   metrics=db.Metrics.Projection,
                                   min_projection=round(run / layout.dbu) + 1,
                                   shielded=False)
    return list(pairs.polygons().merged().each())


# ============================================================================
# Report
# ============================================================================

def report(figure, layer, rule, places, dbu):
    for place in places:
        box = place.bbox().to_dtype(dbu)
        print(f"{figure}: {layer} {rule} at ({box.left:.3f}, {box.bottom:.3f}) "
              f"to ({box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell, needed when the file holds several")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        figures = {}

        places = tie_reach_violations(layout, top)
        report("lub_violations", "Activ", "LU.b", places, layout.dbu)
        figures["lub_violations"] = len(places)

        for figure, rule, layers, space, width, run in SPACING_RULES:
            figures[figure] = 0
            for layer in layers:
                places = wide_space_violations(layout, top, METALS[layer], space, width, run)
                report(figure, layer, rule, places, layout.dbu)
                figures[figure] += len(places)
    except RuleError as error:
        sys.exit(f"kit_rules: {error}")

    for figure, count in figures.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    main()
