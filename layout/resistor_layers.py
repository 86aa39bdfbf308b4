"""Add the resistor marker layers that Magic leaves out of an IHP GDS.

    python3 layout/resistor_layers.py build/layout/svsa/svsa.gds

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the
kit's extraction finds no resistor. Every placed resistor gets them over its poly, grown by
0.18 um as Magic's own output rules would draw EXTBlock, painted in the top cell.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18
# EXTB.b asks for 0.31 um between EXTBlock shapes, so the marks of neighbouring
# segments of a folded resistor are joined into one
JOIN_UM = 0.31


def mark(path):
    """Paint the markers in the top cell; returns the number of resistor cells found."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    poly = layout.layer(*GATPOLY)
    grow = int(round(GROW_UM / layout.dbu))
    join = int(round(JOIN_UM / layout.dbu)) // 2 + 1

    marks = {"rppd": db.Region(), "rhigh": db.Region()}
    found = 0
    for cell in layout.each_cell():
        if cell.name.startswith(tuple(marks)):
            found += 1
            if cell.bbox_per_layer(poly).empty():
                raise ValueError(f"{path}: resistor cell {cell.name} has no poly")

    # every placement of a resistor cell, array members and nested cells included
    placement = top.begin_instances_rec()
    while not placement.at_end():
        cell = placement.inst_cell()
        kind = next((name for name in marks if cell.name.startswith(name)), None)
        if kind is not None:
            box = db.Polygon(cell.bbox_per_layer(poly).enlarged(grow, grow))
            marks[kind].insert(box.transformed(placement.trans() * placement.inst_trans()))
        placement.next()

    extblock = (marks["rppd"] + marks["rhigh"]).sized(join).sized(-join)
    nsd = marks["rhigh"].sized(join).sized(-join)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    top.shapes(layout.layer(*NSD)).insert(nsd)
    layout.write(path)
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: resistor_layers.py GDS", file=sys.stderr)
        return 2
    try:
        found = mark(argv[0])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        return 1
    print(f"resistor_layers: {found} resistor cells marked in {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
