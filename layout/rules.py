"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on drawn blocks.

    python3 layout/rules.py build/layout/ea.gds build/layout/svsa.gds ...

prints, for each block, `BLOCK_lu_b = N` and `BLOCK_wide_metal = N`, the number of violations.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# WIDE-METAL RULES
# (layer, width above, run above, least space), all in um. The run condition is applied to
# Metal1 as well, as the specification's sentence reads.
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat_region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return int(round(value / layout.dbu))


def disc(radius):
    # a 64-gon inside the circle, so a point it covers is truly within the radius
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / 64)),
                       int(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return db.Polygon(points)


def lu_b_violations(layout, top):
    """N+ active outside a well with some part farther than 20 um from a contacted p+ tie."""
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    cont = flat_region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = ties.minkowski_sum(disc(um(layout, LU_B_UM)))
    uncovered = nplus - reach
    return uncovered.count()


def wide_metal_violations(layout, top):
    """Edge pairs closer than the least space beside a wide line, per the table above."""
    count = 0
    for name, width, run, space in WIDE_RULES:
        metal = flat_region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = um(layout, width) // 2 + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                                  um(layout, run) + 1, None)
        for pair in pairs.each():
            beside_wide = any(not (db.Edges([edge]) & wide_edges).is_empty()
                              for edge in (pair.first, pair.second))
            if beside_wide:
                count += 1
    return count


def block_name(path):
    return os.path.splitext(os.path.basename(path))[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.gds:
            layout, top = read_layout(path)
            block = block_name(path)
            print(f"{block}_lu_b = {lu_b_violations(layout, top)}")
            print(f"{block}_wide_metal = {wide_metal_violations(layout, top)}")
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
