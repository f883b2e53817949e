#!/usr/bin/env python3
"""Add the EXTBlock marker (111/0) that Magic leaves out of rppd resistors.

Magic writes its rppd cells with poly, pSD and SalBlock but without EXTBlock,
so neither the kit's decks nor Magic reading the GDS back see a resistor.
Each cell whose name starts with rppd gets EXTBlock over its SalBlock
(28/0), the resistor body, and the file is written back in place. A layout
with no SalBlock at all has no resistor and is left as it is; SalBlock in no
rppd cell is an error.
Usage: extblock.py GDS
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    salblock = layout.find_layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if salblock is None or cell.shapes(salblock).is_empty():
            print(f"extblock: {cell.name} has no SalBlock", file=sys.stderr)
            return 1
        cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)).merged())
        marked += 1
    if marked == 0:
        if salblock is not None and any(not cell.shapes(salblock).is_empty() for cell in layout.each_cell()):
            print(f"extblock: {argv[1]} has SalBlock but no rppd cell", file=sys.stderr)
            return 1
        print(f"extblock: {argv[1]} has no resistor")
        return 0
    layout.write(argv[1])
    print(f"extblock: marked {marked} rppd cells in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
