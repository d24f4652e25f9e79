# ------------------------------------------------------------------------------
# extblock.py    EXTBlock over rppd bodies in a GDS from Magic
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(poly)).bbox()
        if body.empty():
            raise SystemExit(f"{path}: {cell.name} has no poly")
        cell.shapes(block).insert(body.enlarged(margin, margin))
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(f"{name}: EXTBlock on {add_extblock(name)} rppd cells")
