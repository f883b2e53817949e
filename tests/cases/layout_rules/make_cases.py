#!/usr/bin/env python3
"""Layout rule test cases"""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def pair(self, layer, width, length, space, neighbour_width, run, x=0.0, y=0.0):
        """A wide line and a neighbour to its right, starting at the same y."""
        self.box(layer, x, y, x + width, y + length)
        self.box(layer, x + width + space, y, x + width + space + neighbour_width, y + run)

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        print(f"wrote {path}")


def cases():
    made = []

    # clean: N+ 10 um from its tie, far end 12 um; wide lines at exactly their rules
    case = Case("clean")
    case.tie(0, 0, 2, 2)
    case.nplus(12, 0, 14, 2)
    # well with a PMOS and an N tap, both out of reach of the tie
    case.box(NWELL, 40, 0, 60, 20)
    case.tie(45, 5, 47, 7)
    case.nplus(50, 5, 52, 7)
    case.pair(METAL1, 0.5, 2, 0.22, 0.2, 2, y=100)
    case.pair(METAL1, 12, 12, 0.6, 0.2, 12, x=20, y=100)
    case.pair(METAL2, 0.5, 2, 0.24, 0.2, 2, y=200)
    case.pair(METAL2, 12, 12, 0.6, 0.2, 12, x=20, y=200)
    case.pair(METAL3, 0.5, 2, 0.24, 0.2, 2, y=300)
    case.pair(METAL4, 0.5, 2, 0.24, 0.2, 2, y=400)
    case.pair(METAL5, 0.5, 2, 0.24, 0.2, 2, y=500)
    case.pair(TOPMETAL2, 6, 60, 5, 2, 60, y=600)
    made.append(case)

    # LU.b broken: near edge 16 um, far end 26 um
    case = Case("lub_far")
    case.tie(0, 0, 2, 2)
    case.nplus(18, 0, 28, 2)
    made.append(case)

    # half the distance of lub_far: far end 13 um
    case = Case("lub_half")
    case.tie(0, 0, 2, 2)
    case.nplus(9, 0, 15, 2)
    made.append(case)

    # far corner 15 um right and 20 um up of the tie's corner: 25 um
    case = Case("lub_diagonal")
    case.tie(-2, -2, 0, 0)
    case.nplus(14, 19, 15, 20)
    made.append(case)

    # 40 um of N+ between two ties: its middle is 20 um from each
    case = Case("lub_two_ties")
    case.tie(0, 0, 2, 2)
    case.nplus(2, 0, 42, 2)
    case.tie(42, 0, 44, 2)
    made.append(case)

    # two N+ areas, far ends 8 and 18 um, in both orders
    case = Case("worst_far_right")
    case.nplus(-8, 0, -6, 2)
    case.tie(0, 0, 2, 2)
    case.nplus(14, 0, 20, 2)
    made.append(case)
    case = Case("worst_far_left")
    case.nplus(8, 0, 10, 2)
    case.tie(0, 0, 2, 2)
    case.nplus(-18, 0, -12, 2)
    made.append(case)

    # Metal1: 0.18 um on both sides of a 0.5 um line drawn as two halves, over 2 um
    case = Case("metal1_space")
    case.box(METAL1, 0, 0, 0.25, 2)
    case.box(METAL1, 0.25, 0, 0.5, 2)
    case.box(METAL1, 0.68, 0, 0.88, 2)
    case.box(METAL1, -0.38, 0, -0.18, 2)
    made.append(case)
    case = Case("metal1_short_run")
    case.pair(METAL1, 0.5, 2, 0.18, 0.2, 0.9)
    made.append(case)
    case = Case("metal1_narrow")
    case.pair(METAL1, 0.29, 2, 0.18, 0.2, 2)
    made.append(case)

    # Metal3: 0.20 um beside a 0.5 um line, and the same notch inside one shape
    case = Case("metal3_space")
    case.pair(METAL3, 0.5, 2, 0.2, 0.2, 2)
    case.box(METAL3, 0, 10, 0.5, 13)
    case.box(METAL3, 0.7, 10, 1.2, 13)
    case.box(METAL3, 0, 10, 1.2, 10.5)
    made.append(case)
    case = Case("metal3_short_run")
    case.pair(METAL3, 0.5, 2, 0.2, 0.2, 0.9)
    made.append(case)

    # Metal2: 0.4 um beside a 12 um line over 12 um
    case = Case("metal2_space")
    case.pair(METAL2, 12, 12, 0.4, 0.2, 12)
    made.append(case)
    case = Case("metal2_short_run")
    case.pair(METAL2, 12, 12, 0.4, 0.2, 9.9)
    made.append(case)
    case = Case("metal2_narrow")
    case.pair(METAL2, 9.9, 12, 0.4, 0.2, 12)
    made.append(case)

    # TopMetal2: 4 um beside a 6 um line over 60 um
    case = Case("topmetal2_space")
    case.pair(TOPMETAL2, 6, 60, 4, 2, 60)
    made.append(case)
    case = Case("topmetal2_short_run")
    case.pair(TOPMETAL2, 6, 60, 4, 2, 49.9)
    made.append(case)
    case = Case("topmetal2_narrow")
    case.pair(TOPMETAL2, 4.9, 60, 4, 2, 60)
    made.append(case)

    # errors: N+ without a tie, and a cell with none of the layers
    case = Case("no_tie")
    case.nplus(0, 0, 2, 2)
    case.box(METAL1, 0, 0, 2, 2)
    made.append(case)
    case = Case("no_layers")
    case.box(GATPOLY, 0, 0, 2, 2)
    made.append(case)

    return made


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for case in cases():
        case.write(folder)

    # text bytes under a GDS name
    path = os.path.join(folder, "garbled.gds")
    with open(path, "w") as handle:
        handle.write("this is not a GDS stream\n" * 20)
    print(f"wrote {path}")

    # a GDS stream cut short
    with open(os.path.join(folder, "clean.gds"), "rb") as handle:
        stream = handle.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as handle:
        handle.write(stream[:len(stream) // 2])
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
