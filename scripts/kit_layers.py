"""Adds two kit layers that Magic's IHP technology does not write.

EXTBlock (111/0) goes over every rppd: without it neither the kit's decks nor
the extraction see a poly resistor. It follows the kit's rppd PCell, across the
body the salicide block and along it the poly plus 0.2 um, which covers the
contact heads (Rppd.d asks 0.18 um around the poly).

DigiSub (60/0) goes over every shape of Magic's digisub, which Magic writes as
DigiBnd (16/0). Magic reads 16/0 back as its own separate substrate, while the
kit's decks take only 60/0 as a separate substrate, so both are kept.
"""
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLY = (5, 0)
EXTBLOCK = (111, 0)
DIGIBND = (16, 0)
DIGISUB = (60, 0)
HEAD_UM = 0.2


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    counts = add_extblock(layout), add_digisub(layout)
    layout.write(path)
    return counts


def add_digisub(layout):
    source = layout.find_layer(*DIGIBND)
    if source is None:
        return 0
    target = layout.layer(*DIGISUB)
    count = 0
    for cell in layout.each_cell():
        cell.shapes(target).clear()
        for shape in cell.shapes(source).each():
            cell.shapes(target).insert(shape)
            count += 1
    return count


def add_extblock(layout):
    salblock = layout.layer(*SALBLOCK)
    poly = layout.layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    head = int(round(HEAD_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(salblock)).bbox()
        ends = db.Region(cell.shapes(poly)).bbox()
        if body.empty() or ends.empty():
            raise SystemExit(f"rppd cell {cell.name} has no salicide block or poly")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(db.Box(body.left, ends.bottom - head, body.right, ends.top + head))
        count += 1
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: kit_layers.py FILE.gds")
    resistors, regions = add_layers(sys.argv[1])
    print(f"{sys.argv[1]}: EXTBlock on {resistors} rppd cells, DigiSub on {regions} digisub shapes")
