#!/usr/bin/env python3
"""IHP SG13G2 latch-up tie distance (LU.b) and wide-line spacing, measured on a GDS.

Layers read (GDS layer/datatype): Activ 1/0, pSD 14/0, nSD.block 7/21, NWell 31/0,
PWell.block 46/21, DigiSub 60/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0,
Metal5 67/0, TopMetal2 134/0.

usage: layout_rules.py GDS TOPCELL
"""
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
TIE_REACH_UM = 20.0

# name, layer, line wider than, run above, least space (um)
SPACINGS = [
    ("metal1_wide", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("metal1_10um", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("metal2_wide", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("metal2_10um", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("metal3_wide", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("metal3_10um", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("metal4_wide", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("metal4_10um", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("metal5_wide", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("metal5_10um", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("topmetal2_wide", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# The disk is inscribed, so a measured distance is at most 0.008% above the true one.
DISK_POINTS = 256


class InputError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    cell = layout.cell(top_name)
    if cell is None:
        raise InputError(f"no cell {top_name} in {path}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def convex_pieces(region):
    # Minkowski sums of a tie ring with its hole took 10 times longer than of its convex pieces.
    pieces = region.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def uncovered(nplus, tie_pieces, reach):
    return nplus - tie_pieces.minkowski_sum(disk(reach)).merged()


def worst_tie_distance(nplus, tie_pieces):
    box = nplus.bbox() + tie_pieces.bbox()
    low, high = 0, box.width() + box.height()
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, tie_pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lub(layout, cell):
    """Every part of N+ Activ in PWell within 20 um of a pSD tie in PWell, derived as the kit's deck does."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    no_pwell = (region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
                + (digisub - digisub.sized(-1)))
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell

    if nplus.is_empty():
        print("lub_worst_distance_um = none: no N+ Activ outside NWell")
        print("lub_violations = 0")
        return None
    areas = nplus.count()
    print(f"lub_nplus_areas = {areas}")
    print(f"lub_ties = {ties.count()}")
    if ties.is_empty():
        print("lub_worst_distance_um = none: no substrate tie (P+ Activ outside NWell)")
        print(f"lub_violations = {areas}")
        return areas

    tie_pieces = convex_pieces(ties)
    far = uncovered(nplus, tie_pieces, round(TIE_REACH_UM / dbu))
    violations = nplus.overlapping(far).count()
    print(f"lub_worst_distance_um = {worst_tie_distance(nplus, tie_pieces) * dbu:.3f}")
    print(f"lub_violations = {violations}")
    return violations


def check_spacing(layout, cell, name, layer_name, layer, wider, run, space):
    """Smallest space beside a line wider than `wider` over a parallel run above `run`."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        print(f"{name}_space_worst_um = none: {layer_name} is empty")
        print(f"{name}_space_violations = 0")
        return None

    # Opening by half the width keeps what is strictly wider, as the kit's deck derives it.
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{name}_space_worst_um = none: no {layer_name} line wider than {wider:g} um")
        print(f"{name}_space_violations = 0")
        return None

    # We look out to twice the rule, so a near miss shows as a figure.
    # Checking the metal against its own wide part, as the kit's deck does, finds no gap
    # between two wide lines: each wide line shields itself. So we run the plain space
    # check and keep the gaps that face a wide line over more than the run.
    window = round(2 * space / dbu)
    run_dbu = round(run / dbu)
    wide_edges = wide.edges()
    pairs = db.EdgePairs()
    for pair in metal.space_check(window, False, db.Region.Projection, None, run_dbu + 1, None).each():
        if max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second)) > run_dbu:
            pairs.insert(pair)

    distances = [pair.distance() for pair in pairs.each()]
    if distances:
        print(f"{name}_space_worst_um = {min(distances) * dbu:.3f}")
    else:
        print(f"{name}_space_worst_um = none below {2 * space:g}")

    # A gap beside a jogged line comes as several pairs, so count merged markers.
    too_close = pairs.with_distance(0, round(space / dbu), False)
    violations = too_close.polygons(1).merged().count()
    print(f"{name}_space_violations = {violations}")
    return violations


def main(argv):
    if len(argv) != 3:
        print("usage: layout_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2])
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = {"lub": check_lub(layout, cell)}
    for name, layer_name, layer, wider, run, space in SPACINGS:
        results[name] = check_spacing(layout, cell, name, layer_name, layer, wider, run, space)

    failed = [name for name, count in results.items() if count]
    idle = [name for name, count in results.items() if count is None]
    if failed:
        print(f"layout rules: FAIL, violated {', '.join(failed)}")
        return 1
    print(f"layout rules: PASS, every rule held ({len(idle)} of {len(results)} had nothing to measure)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
