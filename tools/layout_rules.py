#!/usr/bin/env python3
"""Layout rule measurements: the kit's LU.b and the specification's wide-metal spacing.

Usage: layout_rules.py GDS TOPCELL [--netlist EXTRACTED.spice]
With --netlist, the extracted netlist that is signed off must hold a .subckt
of the same top cell, so that the figures belong to the circuit simulated.
"""

import math
import os
import sys

import klayout.db as db

# kit layers (layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# wide-line spacing rules: layer name, layer, space, width, run (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("Metal1", (8, 0), 0.6, 10.0, 10.0),
    ("Metal2", (10, 0), 0.24, 0.39, 1.0),
    ("Metal2", (10, 0), 0.6, 10.0, 10.0),
    ("Metal3", (30, 0), 0.24, 0.39, 1.0),
    ("Metal3", (30, 0), 0.6, 10.0, 10.0),
    ("Metal4", (50, 0), 0.24, 0.39, 1.0),
    ("Metal4", (50, 0), 0.6, 10.0, 10.0),
    ("Metal5", (67, 0), 0.24, 0.39, 1.0),
    ("Metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

# N+ to tie search step and circle error (um)
SEARCH_STEP_UM = 0.01
ARC_ERROR_UM = 0.005

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    if start != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path}: no cell {top_name}")
    return layout, top


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius, arc_error):
    # inscribe the polygon one unit inside the circle, so the figure never reads low
    radius -= 1
    sides = 16
    if radius > arc_error:
        sides = max(sides, math.ceil(math.pi / math.acos(1 - arc_error / radius)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def farthest_from_ties(nplus, ties, step, arc_error):
    """Smallest radius of tie growth that covers every N+ point, with the spot left last."""
    if (nplus - ties).is_empty():
        return 0, None
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    spot = None
    while high - low > step:
        middle = (low + high) // 2
        uncovered = nplus - ties.minkowski_sum(disk(middle, arc_error))
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
            # one of the last uncovered pieces (the bbox of several could lie between them)
            spot = next(uncovered.each()).bbox().center()
    return high, spot


def wide_spacing(metal, space, width, run):
    """Space pairs below the rule where a wide part of a line runs longer than the run."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(space, False, db.Region.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        # the run counts only where an edge of the pair lies on the wide part
        if any((db.Edges([edge]) & wide_edges).length() > run for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def measure(path, top_name):
    layout, top = read_top(path, top_name)
    dbu = layout.dbu
    print(f"reading {path}, top cell {top_name}, database unit {dbu} um")

    def units(um):
        return round(um / dbu)

    # derive wells, N+ and ties as the kit deck does
    activ = layer_region(layout, top, ACTIV)
    psd = layer_region(layout, top, PSD)
    nwell = layer_region(layout, top, NWELL)
    chip = db.Region(top.bbox())
    pwell = chip - layer_region(layout, top, PWELL_BLOCK) - nwell
    nactiv = activ - (psd + layer_region(layout, top, NSD_BLOCK))
    pactiv = activ & psd
    nplus = (nactiv & pwell).merged()
    ties = (pactiv & pwell).merged()

    metals = {name: layer_region(layout, top, layer) for name, layer, *_ in WIDE_RULES}
    if activ.is_empty() and all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"{path}: cell {top_name} has no Activ and no metal")

    # measure LU.b
    print(f"LU.b: N+ polygons outside a well: {nplus.count()}, substrate tie polygons: {ties.count()}")
    if nplus.is_empty():
        print("LU.b: no N+ outside a well, distance reads 0")
        distance = 0.0
    elif ties.is_empty():
        raise RuleError(f"{path}: N+ outside a well but no substrate tie")
    else:
        step = max(1, units(SEARCH_STEP_UM))
        arc_error = max(1, units(ARC_ERROR_UM))
        reach, spot = farthest_from_ties(nplus, ties, step, arc_error)
        distance = reach * dbu
        if spot is not None:
            print(f"LU.b: farthest N+ near ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) um")
        resolution = (step + arc_error + 1) * dbu
        print(f"LU.b: resolution {resolution:.3f} um, the distance never reads below the true one")

    # count wide-line spacing violations
    total = 0
    for name, layer, space, width, run in WIDE_RULES:
        found = wide_spacing(metals[name], units(space), units(width), units(run))
        for pair in found:
            center = pair.bbox().center()
            print(f"  {name} wide {space:g} at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um, "
                  f"space {pair.distance() * dbu:.3f} um")
        print(f"{name} wide {space:g}: {len(found)}")
        total += len(found)

    print(f"nplus_tie_um = {distance:.3f}")
    print(f"wide_spacing_violations = {total}")


def check_netlist(path, top_name):
    """The extracted netlist must be the drawn cell's: its .subckt is the top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    devices = 0
    found = False
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top_name:
                found = True
            elif found and words and words[0][0].upper() in "XMRCD":
                devices += 1
    if not found:
        raise RuleError(f"{path}: no .subckt {top_name}")
    print(f"netlist {path}: .subckt {top_name} with {devices} devices")


def main(argv):
    args = argv[1:]
    netlist = None
    if len(args) == 4 and args[2] == "--netlist":
        netlist = args[3]
        args = args[:2]
    if len(args) != 2:
        print("usage: layout_rules.py GDS TOPCELL [--netlist EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        if netlist is not None:
            check_netlist(netlist, args[1])
        measure(args[0], args[1])
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
