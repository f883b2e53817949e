#!/usr/bin/env python3
"""CDL netlist of the macro from its schematic netlists"""

import os
import re
import sys

# nominal values written beside each passive; the kit's LVS reads only the
# device and its w and l
SHEET_RESISTANCE = {"rppd": 260.0}   # Ohm per square
CAPACITANCE_DENSITY = {"cap_cmim": 1.5e-3}  # F per m^2

PIN_DIRECTIONS = {
    "vdd": "B", "vss": "B", "vin": "I", "vref": "I", "clk": "I", "en": "I",
    "rstb": "I", "q": "O", "clk_out": "O",
}

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class CdlError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise CdlError(f"not a number: {text}")
    return float(match[1]) * scales.get(match[2] or "", 1.0)


def read_lines(path, seen):
    """The lines of a netlist with its includes inlined once each."""
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise CdlError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle.read().replace("\n+", " ").splitlines():
            match = INCLUDE.match(line.strip())
            if match:
                lines += read_lines(os.path.join(os.path.dirname(path), match[1]), seen)
            else:
                lines.append(line)
    return lines


def device_line(line):
    """One instance line in CDL."""
    words = line.split()
    name = words[0]
    parameters = {}
    nodes = []
    for word in words[1:]:
        match = PARAMETER.match(word)
        if match:
            parameters[match[1].lower()] = match[2]
        else:
            nodes.append(word)
    model = nodes.pop()
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    if model.startswith("sg13_lv_"):
        if len(nodes) != 4:
            raise CdlError(f"a MOS needs four nodes: {line}")
        return f"M{name[1:]} {' '.join(nodes)} {model} {settings}"
    if model in SHEET_RESISTANCE:
        if len(nodes) != 3:
            raise CdlError(f"a poly resistor needs two nodes and its body: {line}")
        value = SHEET_RESISTANCE[model] * number(parameters["l"]) / number(parameters["w"])
        return f"R{name[1:]} {nodes[0]} {nodes[1]} {value:.6g} $SUB={nodes[2]} $[{model}] {settings}"
    if model in CAPACITANCE_DENSITY:
        if len(nodes) != 2:
            raise CdlError(f"a MIM capacitor needs two nodes: {line}")
        value = CAPACITANCE_DENSITY[model] * number(parameters["w"]) * number(parameters["l"])
        return f"C{name[1:]} {nodes[0]} {nodes[1]} {value:.6g} $[{model}] {settings}"
    return f"X{name[1:]} {' '.join(nodes)} {model}".rstrip() + (f" {settings}" if settings else "")


def convert(lines, top):
    """Subcircuits in CDL, the top one with its pin directions."""
    out = []
    found_top = False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*") or line.lower() in (".end",):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            out.append("")
            out.append(f".SUBCKT {' '.join(words[1:])}")
            if words[1] == top:
                found_top = True
                missing = [pin for pin in words[2:] if pin not in PIN_DIRECTIONS]
                if missing:
                    raise CdlError(f"no direction for the pins {', '.join(missing)} of {top}")
                out.append("*.PININFO " + " ".join(f"{pin}:{PIN_DIRECTIONS[pin]}" for pin in words[2:]))
        elif lower.startswith(".ends"):
            out.append(".ENDS")
        elif lower.startswith("."):
            raise CdlError(f"a control line in a netlist: {line}")
        elif line[0].lower() == "x":
            out.append(device_line(line))
        else:
            raise CdlError(f"an element that is not a subcircuit instance: {line}")
    if not found_top:
        raise CdlError(f"no subcircuit {top}")
    return out


def main(arguments):
    if len(arguments) != 3:
        print("usage: cdl.py NETLIST TOP OUTPUT", file=sys.stderr)
        return 2
    netlist, top, output = arguments
    try:
        lines = convert(read_lines(netlist, set()), top)
    except (CdlError, KeyError) as error:
        print(f"cdl.py: {error}", file=sys.stderr)
        return 1
    header = [f"* {top}: CDL netlist, written by layout/cdl.py from {netlist}",
              "* Kit cells (sg13g2_*) are defined in the kit's sg13g2_stdcell.cdl.",
              "* Resistor and capacitor values are nominal; the kit's LVS compares w and l."]
    with open(output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"cdl.py: {output} written, {sum(1 for line in lines if line.startswith('.SUBCKT'))} subcircuits")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
