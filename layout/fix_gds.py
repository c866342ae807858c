# ----------------------------------------------------------------------------
# fix_gds.py    resistor layers that Magic leaves out of IHP GDS
# ----------------------------------------------------------------------------
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# nSD (7/0). Both are drawn here over each resistor cell's poly and body, grown by
# 0.18 um as the kit's own cells have them.

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18
MERGE_UM = 0.155


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    dbu = layout.dbu
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd_") or name.startswith("rhigh_")):
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        region += db.Region(cell.begin_shapes_rec(polyres))
        region.merge()
        grown = region.sized(round(GROW_UM / dbu))
        grown = grown.sized(round(MERGE_UM / dbu)).sized(-round(MERGE_UM / dbu))
        if cell.shapes(extblock).is_empty():
            cell.shapes(extblock).insert(grown)
        if name.startswith("rhigh_") and cell.shapes(nsd).is_empty():
            cell.shapes(nsd).insert(grown)
        count += 1
    if count == 0:
        print("fix_gds: no resistor cell found", file=sys.stderr)
    layout.write(target)
    print(f"fix_gds: {count} resistor cells mended, {target} written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py SOURCE TARGET")
    fix(sys.argv[1], sys.argv[2])
