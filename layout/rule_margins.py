#!/usr/bin/env python3
"""Margins of two IHP SG13G2 rules on a GDS: LU.b and the wide-metal spaces.

Layers are those of the kit's KLayout layer properties (Activ, nSD, pSD, NWell,
PWell, Metal1 to Metal5, TopMetal2, IND). N+ area, well and substrate tie follow
the kit's KLayout DRC deck, section "COMMON DERIVATIONS": nactiv is Activ not
(pSD or nSD block), pactiv is Activ and pSD, pwell is the extent not PWell block
not NWell, and the rule layers are nactiv and pwell (N+ outside a well) and
pactiv and pwell (ptap, the substrate tie). Limits and the wide-line classes are
those of its sections "7.2 Latch-up" (LU.b), "5.16 Metal1" (M1.e, M1.f),
"5.17 Metaln" (Mn.e, Mn.f) and "5.25 TopMetal2" (TM2.bR, with IND excluded).
"""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_LIMIT_UM = 20.0

# name suffix, space, width above, run above (um)
WIDE_RULES = {
    "metal1": [("wide", 0.22, 0.3, 1.0), ("wide10", 0.6, 10.0, 10.0)],
    "topmetal2": [("wide", 5.0, 5.0, 50.0)],
}
for _name in ("metal2", "metal3", "metal4", "metal5"):
    WIDE_RULES[_name] = [("wide", 0.24, 0.39, 1.0), ("wide10", 0.6, 10.0, 10.0)]

# Spaces are looked for out to this many times the rule: a wide line with no
# neighbour that close is reported as none, with the range in its note.
SEARCH_FACTOR = 10.0

# The disk of the LU.b distance is a regular polygon inscribed in the circle,
# with a vertex on each axis: exact along the axes and at most 1/cos(pi/256)
# (75 ppm) high in between, so the distance errs on the safe side.
DISK_SIDES = 256


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"GDS file not found: {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"GDS file is empty: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise RuleError(f"cannot read {path} as GDS: {str(exc).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell named {top_name}")
    elif len(tops) == 1:
        cell = tops[0]
    elif not tops:
        raise RuleError(f"{path} holds no cell")
    else:
        names = ", ".join(sorted(c.name for c in tops))
        raise RuleError(f"{path} has {len(tops)} top cells ({names}): name one with --top")
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def lu_b(layout, cell):
    """Largest distance (um) from N+ outside a well to a ptap; None without N+, inf without a tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = (db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK)) - region(layout, cell, NWELL)
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # bisection on the radius that covers every N+ point, in database units
    box = cell.bbox()
    low, high = 0, box.width() + box.height() + 2
    while high - low > 1:
        mid = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(mid))).is_empty():
            high = mid
        else:
            low = mid
    return high * layout.dbu


def wide_space(layout, cell, layer, space, width, run):
    """Smallest space (um) beside a line wider than width over a run above run.

    Returns (space or None, note): None where there is no wide line or no
    neighbour within the search range."""
    metal = region(layout, cell, layer)
    if layer == METALS["topmetal2"]:
        metal -= region(layout, cell, IND)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, "no wide line"
    reach = round(SEARCH_FACTOR * space / layout.dbu)
    # Shielding is off: with it, the wide part's edges are hidden behind the
    # coincident edges of their own line and no space is found. The kit's deck
    # keeps it on and passed two wide Metal2 lines 0.22 um apart when run here.
    pairs = metal.separation_check(wide, reach, min_projection=round(run / layout.dbu) + 1,
                                   shielded=False)
    if pairs.is_empty():
        return None, f"wide lines, no neighbour within {SEARCH_FACTOR * space:g} um"
    return min(pair.distance() for pair in pairs) * layout.dbu, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space margins of a GDS")
    parser.add_argument("gds", nargs="?", default="build/gds/array.gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
    except RuleError as exc:
        print(f"rule_margins: error: {exc}", file=sys.stderr)
        return 2

    broken = []
    print(f"# {args.gds}, cell {cell.name}")
    distance = lu_b(layout, cell)
    if distance is None:
        print("# LU.b: no N+ area outside a well")
        print("lu_b_distance_um = none")
        print("lu_b_margin_um = none")
    else:
        print(f"lu_b_distance_um = {distance:.3f}")
        print(f"lu_b_margin_um = {LU_B_LIMIT_UM - distance:.3f}")
        if distance > LU_B_LIMIT_UM:
            broken.append("LU.b")

    for name, layer in METALS.items():
        for suffix, space, width, run in WIDE_RULES[name]:
            key = f"{name}_{suffix}"
            found, note = wide_space(layout, cell, layer, space, width, run)
            if found is None:
                print(f"# {key} (space {space:g} um beside width above {width:g} um, run above {run:g} um): {note}")
                print(f"{key}_space_um = none")
                print(f"{key}_margin_um = none")
                continue
            print(f"{key}_space_um = {found:.3f}")
            print(f"{key}_margin_um = {found - space:.3f}")
            if found < space - 1e-9:
                broken.append(key)

    if broken:
        print("rule_margins: broken: " + ", ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
