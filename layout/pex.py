#!/usr/bin/env python3
"""The extraction of vi_core that the benches simulate, from Magic's.

Magic writes each finger of a MOS as a device of its own and every dummy as a
device. Here, with the capacitors left as they are:
- a dummy whose four terminals are one net is dropped, as LVS drops it;
- fingers with the same gate, bulk, length and source-drain pair become one
  device of the summed width with ng fingers, as the schematic writes it,
  their junction areas and perimeters summed (those of a finger drawn the
  other way round exchanged);
- a junction area that passes what the device's own stripes could hold (its
  width times 2 um) is set to 0, which the kit's MOS wrapper replaces with
  its own value from w, l and ng. Magic gives a node's whole p-type
  diffusion, the substrate ties included, to the first PMOS terminal on it,
  which in vi_core is the leak device Mlk at vss.
Every change is counted and printed.
Usage: pex.py MAGIC.spice OUT.spice
"""

import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
STRIPE = 2e-6


class PexError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise PexError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(line):
    """Name, terminals, model and parameters of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise PexError(f"{fields[0]}: unreadable field {field}")
        key, text = field.split("=", 1)
        params[key] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise PexError(f"{fields[0]}: no {key}")
    numbers = {key: value(params[key]) for key in ("w", "l", "as", "ad", "ps", "pd")}
    numbers["ng"] = int(value(params.get("ng", "1")))
    extra = {key: text for key, text in params.items() if key not in numbers}
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "numbers": numbers, "extra": extra}


def write_mos(device):
    n = device["numbers"]
    text = (f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']}"
            f" w={n['w']:.6g} l={n['l']:.6g} ng={n['ng']} as={n['as']:.6g} ad={n['ad']:.6g}"
            f" ps={n['ps']:.6g} pd={n['pd']:.6g}")
    for key, extra in device["extra"].items():
        text += f" {key}={extra}"
    return text + "\n"


def transform(lines):
    """The simulated netlist's lines and the list of what was changed."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise PexError("no .subckt")
    out, merged, notes = [], {}, []
    dropped = fingers = 0
    for line in lines:
        if line.startswith("+"):
            raise PexError("continuation lines are not read")
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        fingers += 1
        if device["d"] == device["g"] == device["s"] == device["b"]:
            dropped += 1
            continue
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["numbers"]["l"])
        if key not in merged:
            merged[key] = device
            out.append(key)
            continue
        first = merged[key]["numbers"]
        n = device["numbers"]
        same = device["d"] == merged[key]["d"]
        first["w"] += n["w"]
        first["ng"] += n["ng"]
        first["as"] += n["as"] if same else n["ad"]
        first["ad"] += n["ad"] if same else n["as"]
        first["ps"] += n["ps"] if same else n["pd"]
        first["pd"] += n["pd"] if same else n["ps"]
    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        device = merged[item]
        n = device["numbers"]
        for area, perimeter in (("as", "ps"), ("ad", "pd")):
            if n[area] > n["w"] * STRIPE:
                notes.append(f"{device['name']}: {area}={n[area]:.4g} {perimeter}={n[perimeter]:.4g} set to 0")
                n[area] = n[perimeter] = 0.0
        result.append(write_mos(device))
    notes.insert(0, f"{fingers} MOS fingers, {dropped} of them shorted dummies dropped, "
                    f"the rest merged into {len(merged)} devices")
    return result, notes


def main(argv):
    if len(argv) != 3:
        print("usage: pex.py MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        result, notes = transform(lines)
    except (OSError, PexError) as error:
        print(f"pex: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with its MOS fingers merged by layout/pex.py\n")
        handle.writelines(result)
    for note in notes:
        print(f"pex: {note}")
    print(f"pex: {argv[2]} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
