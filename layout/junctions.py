#!/usr/bin/env python3
"""Junction areas of the extracted vi_core, where Magic overstates them.

Magic gives a node's whole p-type diffusion, the substrate ties included, to
the first PMOS terminal on that node. In vi_core the only PMOS with a terminal
at vss is the leak device Mlk, so one finger of converter A's Mlk got some
800 um2 of source at iin. A MOS whose source or drain area passes what its
own stripes could hold (the finger width times 2 um) has that area and its
perimeter set to 0 here, from which the kit's MOS wrapper computes them from
w, l and ng, as it does for the schematic. Every change is printed.
Usage: junctions.py MAGIC.spice OUT.spice
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
STRIPE_UM = 2.0


class JunctionError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise JunctionError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def fix_line(line):
    """The line with overstated junctions set to 0, and what was changed."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X") or not any(
            f in ("sg13_lv_nmos", "sg13_lv_pmos") for f in fields):
        return line, []
    params = {}
    for field in fields:
        if "=" in field:
            key, text = field.split("=", 1)
            params[key] = text
    for key in ("w", "as", "ad", "ps", "pd"):
        if key not in params:
            raise JunctionError(f"{fields[0]}: no {key}")
    bound = value(params["w"]) * STRIPE_UM * 1e-6
    changes = []
    for area, perimeter in (("as", "ps"), ("ad", "pd")):
        if value(params[area]) > bound:
            changes.append(f"{fields[0]}: {area}={params[area]} {perimeter}={params[perimeter]} set to 0")
            params[area] = "0"
            params[perimeter] = "0"
    if not changes:
        return line, []
    out = [f if "=" not in f else f"{f.split('=', 1)[0]}={params[f.split('=', 1)[0]]}" for f in fields]
    return " ".join(out) + "\n", changes


def main(argv):
    if len(argv) != 3:
        print("usage: junctions.py MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise JunctionError(f"{argv[1]}: no .subckt")
        out, changes = [], []
        for line in lines:
            fixed, changed = fix_line(line)
            out.append(fixed)
            changes += changed
    except (OSError, JunctionError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with overstated junction areas set to 0 by layout/junctions.py\n")
        handle.writelines(out)
    for change in changes:
        print(f"junctions: {change}")
    print(f"junctions: {len(changes)} junctions set to 0, {argv[2]} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
