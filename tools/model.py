#!/usr/bin/env python3
# Model bench

import argparse
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 256
FULL_SCALE = 0.3
LSB = FULL_SCALE / CODES
DEFAULT_INPUT = 0.15
SHORT_RAMP = 64
SOURCES = ["tb/model_tb.sv", "rtl/adc_model.sv", "rtl/decimator.sv"]
SIMULATION_ERRORS = re.compile(r"timestep too small|simulation\(s\) aborted|^error|fatal", re.IGNORECASE | re.MULTILINE)

# converter bow: the transfer bench's fit span and a quartic about mid-range
FIT_LOW = 0.01
FIT_HIGH = 0.29
BOW_CENTRE = 0.15
BOW_DEGREE = 4

# The bisection starts from a grid 4 LSB apart, the short ramp continued
# past full scale to 0.328 V so that the top code is bracketed even with
# a few percent of gain error. Sixteen halvings leave brackets of 6e-5 LSB.
GRID_POINTS = 71
BISECTION_STEPS = 16

# The 9- and 10-bit modes find only the levels around the short ramp's
# points. Each point is bracketed by inputs 2 LSB below and 3 LSB above it,
# in that mode's LSB, and ten halvings of those 2 to 3 LSB brackets leave
# under 3e-3 LSB, far below the DNL and INL they measure.
FINE_BITS = (9, 10)
WINDOW_BELOW = 2
WINDOW_ABOVE = 3

# The ramp's point at 0 V sits at the bottom of the input range, where the
# input converter's leakage floor (up to 8 nA at ff_hot, 1.7 LSB at 10 bits)
# leaves the transfer flat, so its first level above may lie further than
# 2 LSB. Nothing lies below 0 V, so that point looks up to 12 LSB above,
# through inputs 1 LSB apart so that its brackets are as narrow as the rest.
BOTTOM_WINDOW_ABOVE = 12
FINE_BISECTION_STEPS = 10

# channel changes of the range run
RANGE_INPUTS = [0.01, 0.07, 0.125, 0.21, 0.29]

# where the comparator's offset sweep crosses vth
SWEEP_FIRST_EDGE = 5
SWEEP_LEAD = 2e-9
SWEEP_SPREAD = 4


# decks

def compose_deck(deck, header, netlist, overrides=None):
    """A block bench as a deck of its own: the corner's header and cells, the
    project's own includes inlined without the cells that the netlist already
    holds, parameters overridden, one thread."""
    overrides = dict(overrides or {})
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{deck}: no title line")
    with open(netlist) as handle:
        cells_text = handle.read()
    listed = set(name.lower() for name in SUBCKT.findall(cells_text))

    # Inline the includes, dropping copies of listed cells as signoff does
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            path = include.group(1).replace("$ROOT", ROOT)
            path = os.path.normpath(os.path.join(os.path.dirname(deck), path))
            with open(path) as handle:
                text = handle.read()
            cells_text += text
            body += without_cells([line for line in text.splitlines()
                                   if not re.match(r"\s*\.include\s", line, re.IGNORECASE)], listed)
        else:
            body.append(line)

    # Probe an extracted core by its flat net names, as signoff does
    flat = not re.search(r"^\.subckt\s+vi_conv\s", cells_text, re.IGNORECASE | re.MULTILINE)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in body:
        parameter = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if flat:
            line = re.sub(r"\bxcore\.(x\w+)\.(\w+)", r"xcore.\1_\2", line)
        if parameter and parameter.group(1) in overrides:
            name = parameter.group(1)
            out.append(f".param {name}={overrides.pop(name)}")
        else:
            out.append(line.replace("$ROOT", ROOT))
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    if overrides:
        raise MeasureError(f"{deck}: no .param for {', '.join(sorted(overrides))}")
    return "\n".join(out) + "\n"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def without_cells(lines, names):
    """Lines with the .subckt blocks of the named cells left out."""
    kept = []
    skipping = False
    for line in lines:
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start and start.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            skipping = False
    return kept


def simulate(name, deck, header, netlist, folder, overrides=None):
    """Run one deck in a folder of its own and return that folder."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(compose_deck(os.path.join(ROOT, deck), header, netlist, overrides))
    print(f"model: simulating {name}", flush=True)
    with open(os.path.join(work, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(work, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or SIMULATION_ERRORS.search(text):
        raise MeasureError(f"{name}: ngspice failed, see {work}/run.log")
    return work


# comparator offset

def comparator_offset(times, clock, positive, negative, decision, threshold):
    """Input difference at which a rising sweep turns the decision high: the
    mean of the differences before the last low and the first high decision.
    Near the trip point the last decision's kick can flip a few decisions back."""
    edges = measure.edges(times, clock, threshold)[SWEEP_FIRST_EDGE:]
    if len(edges) < 3:
        raise MeasureError("the offset sweep holds too few clock edges")
    differences, highs = [], []
    for edge, following in zip(edges, edges[1:]):
        before = edge - SWEEP_LEAD
        differences.append(measure.value_at(times, positive, before) - measure.value_at(times, negative, before))
        highs.append(measure.value_at(times, decision, following - SWEEP_LEAD) > threshold)
    if differences[-1] <= differences[0]:
        raise MeasureError("the offset sweep does not rise")
    if highs[0] or not highs[-1]:
        raise MeasureError("the offset sweep does not cross the trip point")
    first_high = highs.index(True)
    last_low = len(highs) - 1 - highs[::-1].index(False)
    if abs(last_low - first_high) > SWEEP_SPREAD:
        raise MeasureError(f"the decisions flip over {abs(last_low - first_high) + 1} edges of the sweep")
    return (differences[first_high] + differences[last_low]) / 2


# conversion

def first_code(folder):
    """Code of the first conversion of a single-conversion run."""
    names = ["done"] + [f"c{weight}" for weight in range(measure.CODE_BITS)] + ["idd", "en"]
    data = measure.read_columns(os.path.join(folder, "conversion.txt"), names)
    threshold = max(data["done"]) / 2
    if threshold < 0.3:
        raise MeasureError("done never rises")
    found = measure.codes(data["x"], data["done"], [data[f"c{weight}"] for weight in range(measure.CODE_BITS)],
                          threshold, measure.CLOCK_PERIOD)
    if len(found) != 1:
        raise MeasureError(f"expected one conversion, found {len(found)}")
    return found[0][1]


# converter bow

def polynomial_fit(xs, ys, degree):
    """Least-squares polynomial, coefficients from the constant term up. The
    normal equations are solved on x scaled to [-1, 1], where they stay well
    conditioned up to the degrees used here."""
    if len(xs) != len(ys) or len(set(xs)) <= degree:
        raise MeasureError(f"a polynomial of degree {degree} needs more than {degree + 1} distinct points")
    scale = max(abs(x) for x in xs)
    scaled = [x / scale for x in xs]
    size = degree + 1
    rows = [[sum(u ** (i + j) for u in scaled) for j in range(size)] + [sum(y * u ** i for u, y in zip(scaled, ys))]
            for i in range(size)]

    # Eliminate with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]

    # Substitute back and undo the scaling
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][j] * solution[j] for j in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return [value / scale ** power for power, value in enumerate(solution)]


def polynomial(coefficients, x):
    return sum(coefficient * x ** power for power, coefficient in enumerate(coefficients))


def converter_bow(inputs, currents):
    """A converter's current less its best-fit line over 0.01 to 0.29 V, as a
    polynomial in (v - 0.15 V): the coefficients in A/V^n from n = 0, and the
    fit's largest error in percent of the line's full-scale current."""
    span = [index for index, x in enumerate(inputs) if FIT_LOW - 1e-9 <= x <= FIT_HIGH + 1e-9]
    if len(span) < 2 * (BOW_DEGREE + 1):
        raise MeasureError(f"the transfer sweep holds {len(span)} points from {FIT_LOW} to {FIT_HIGH} V, too few for the bow")
    xs = [inputs[index] for index in span]
    slope, intercept = measure.line_fit(xs, [currents[index] for index in span])
    if slope <= 0:
        raise MeasureError("a converter current does not rise with its input")
    residuals = [currents[index] - (slope * inputs[index] + intercept) for index in span]
    offsets = [x - BOW_CENTRE for x in xs]
    coefficients = polynomial_fit(offsets, residuals, BOW_DEGREE)
    error = max(abs(residual - polynomial(coefficients, x)) for x, residual in zip(offsets, residuals))
    return coefficients, 100 * error / (slope * FULL_SCALE)


# model runs

def model_parameters(transfer, reference_slope, comparator, offset, integrator, input_bow, reference_bow):
    """The model's parameters from the block benches' figures, in SI units (delay in ns)."""
    if len(input_bow) != BOW_DEGREE + 1 or len(reference_bow) != BOW_DEGREE + 1:
        raise MeasureError(f"a bow needs {BOW_DEGREE + 1} coefficients")
    parameters = {
        "REFERENCE_SLOPE": reference_slope,
        "REFERENCE_OFFSET": 1e-3 * transfer["offset_reference_mv"],
        "MIRROR_ERROR": 1e-2 * transfer["mirror_error_pct"],
        "SLOPE_RATIO": transfer["slope_ratio"],
        "INPUT_OFFSET": 1e-3 * transfer["offset_mv"],
        "INPUT_ZERO_CURRENT": 1e-9 * transfer["iin_zero_na"],
        "CAPACITANCE": 1e-12 * integrator["c_int_pf"],
        "CHARGE_PER_CHANGE": 1e-15 * integrator["charge_per_change_fc"],
        "COMPARATOR_DELAY": comparator["decision_ns"],
        "COMPARATOR_OFFSET": offset,
        "COMPARATOR_KICK": 1e-3 * max(comparator["kick_inp_mv"], comparator["kick_inn_mv"]),
    }
    for power in range(BOW_DEGREE + 1):
        parameters[f"INPUT_BOW_{power}"] = input_bow[power]
        parameters[f"REFERENCE_BOW_{power}"] = reference_bow[power]
    return parameters


PARAMETER_NAMES = (
    ["REFERENCE_SLOPE", "REFERENCE_OFFSET", "MIRROR_ERROR", "SLOPE_RATIO", "INPUT_OFFSET", "INPUT_ZERO_CURRENT",
     "CAPACITANCE", "CHARGE_PER_CHANGE", "COMPARATOR_DELAY", "COMPARATOR_OFFSET", "COMPARATOR_KICK"]
    + [f"INPUT_BOW_{power}" for power in range(BOW_DEGREE + 1)]
    + [f"REFERENCE_BOW_{power}" for power in range(BOW_DEGREE + 1)])


def read_parameters(path):
    """The model's parameters from a file of NAME VALUE lines, in the units
    of model_parameters; # starts a comment. Each name must be there once."""
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in PARAMETER_NAMES or words[0] in parameters:
                raise MeasureError(f"{path}:{number}: not a NAME VALUE line of a new model parameter: {line.strip()}")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {words[1]}")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not finite: {words[1]}")
            parameters[words[0]] = value
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return parameters


def compile_model(folder, parameters):
    """Build the model's testbench with these parameters."""
    program = os.path.join(folder, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-o", program]
    command += [f"-Pmodel_tb.{name}={value:.12g}" for name, value in parameters.items()]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(program):
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def read_conversions(text, inputs, codes=CODES):
    """Codes from the testbench's lines "conversion VIN CODE", one for each
    input in order, each below codes."""
    found = []
    for line in text.splitlines():
        if not line.startswith("conversion "):
            continue
        try:
            vin, code = line.split()[1:]
            found.append((float(vin), int(code)))
        except ValueError:
            raise MeasureError(f"the model printed a garbled line: {line.strip()}")
    if len(found) != len(inputs):
        raise MeasureError(f"the model gave {len(found)} of {len(inputs)} codes: {text[-300:]}")
    for (converted, code), vin in zip(found, inputs):
        if abs(converted - vin) > 1e-11:
            raise MeasureError(f"the model converted {converted} V where {vin} V was asked for")
        if not 0 <= code < codes:
            raise MeasureError(f"the model gave code {code} at {vin} V")
    return [code for _, code in found]


def run_model(program, folder, inputs, bits=8):
    """The model's first code after reset at each input, all in one run, at 8, 9 or 10 bits."""
    path = os.path.join(folder, "model_inputs.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{vin:.17g}\n" for vin in inputs)
    print(f"model: converting {len(inputs)} inputs in the model at {bits} bits", flush=True)
    result = subprocess.run(["vvp", "-n", program, f"+inputs={path}", f"+bits={bits}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed: {(result.stdout + result.stderr)[-300:]}")
    return read_conversions(result.stdout, inputs, 2 ** bits)


# transition levels

def check_monotonic(codes):
    """Fail where a higher input of {input: code} reads a lower code."""
    points = sorted(codes.items())
    for (low, low_code), (high, high_code) in zip(points, points[1:]):
        if high_code < low_code:
            raise MeasureError(f"the model is not monotonic: code {low_code} at {low:.9g} V, "
                               f"{high_code} at {high:.9g} V")


def bisect_levels(convert, grid, grid_codes, steps=BISECTION_STEPS):
    """Transition levels T[k] (the lowest input that reads k or more) of every
    code above the grid's first, by bisection. Each step converts the
    midpoints of all brackets in one call of convert(inputs), which returns
    their codes. Every input converted so far must read in order, or else a
    bracket may hold a level of the wrong code, so the bisection fails. A
    code that falls back over a span narrower than the converted points
    passes unseen."""
    if len(grid) != len(grid_codes) or len(grid) < 2:
        raise MeasureError("the bisection grid and its codes differ in length")
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise MeasureError("the bisection grid does not rise")
    seen = dict(zip(grid, grid_codes))
    check_monotonic(seen)
    if grid_codes[-1] != CODES - 1 or grid_codes[0] > CODES // 8:
        raise MeasureError(f"the grid reads {grid_codes[0]} to {grid_codes[-1]}, not the whole range")

    # Bracket each level between neighbouring grid points
    brackets = {}
    for k in range(grid_codes[0] + 1, CODES):
        upper = next(index for index, code in enumerate(grid_codes) if code >= k)
        brackets[k] = (grid[upper - 1], grid[upper])

    levels = halve_brackets(convert, brackets, seen, steps)
    ks = sorted(levels)
    return ks, [levels[k] for k in ks]


def halve_brackets(convert, brackets, seen, steps, label=""):
    """Halve every bracket {k: (low, high)} of T[k] steps times and return
    {k: T[k]}, the middle of each last bracket. Each step converts every
    distinct midpoint once, adds it to seen and checks that seen reads in order."""
    brackets = dict(brackets)
    for step in range(steps):
        print(f"model: {label}bisection step {step + 1} of {steps}", flush=True)
        midpoints = sorted({(low + high) / 2 for low, high in brackets.values()})
        codes = convert(midpoints)
        if len(codes) != len(midpoints):
            raise MeasureError(f"{len(codes)} codes for {len(midpoints)} midpoints")
        seen.update(zip(midpoints, codes))
        check_monotonic(seen)
        for k, (low, high) in brackets.items():
            middle = (low + high) / 2
            brackets[k] = (low, middle) if seen[middle] >= k else (middle, high)
    return {k: (low + high) / 2 for k, (low, high) in brackets.items()}


def seen_bracket(seen, k):
    """The closest converted inputs either side of T[k]: the highest that
    reads below k and the lowest that reads k or more, or None if either is missing."""
    below = [vin for vin, code in seen.items() if code < k]
    above = [vin for vin, code in seen.items() if code >= k]
    if not below or not above:
        return None
    return max(below), min(above)


def nearest_levels(points, ks, levels):
    """The transition level nearest each point, each level once, in order of k."""
    if not ks or len(ks) != len(levels):
        raise MeasureError("no transition levels to choose from")
    chosen = sorted({min(range(len(ks)), key=lambda index: abs(levels[index] - point)) for point in points})
    return [ks[index] for index in chosen], [levels[index] for index in chosen]


# linearity

def best_fit_inl(inputs, codes):
    """Largest distance of a code from the least-squares line through all codes, in LSB."""
    slope, intercept = measure.line_fit(inputs, codes)
    return max(abs(code - (slope * vin + intercept)) for vin, code in zip(inputs, codes))


def level_inl(ks, levels):
    """INL of each level from the least-squares line of T[k] on k, in its own LSB."""
    width, start = measure.line_fit(ks, levels)
    if width <= 0:
        raise MeasureError("the transition levels do not rise")
    return [(level - (start + width * k)) / width for k, level in zip(ks, levels)]


def level_dnl(ks, levels):
    """DNL of each code between consecutive levels, against the mean code width."""
    if len(ks) < 2 or len(ks) != len(levels) or any(b != a + 1 for a, b in zip(ks, ks[1:])):
        raise MeasureError("DNL needs the levels of consecutive codes")
    mean_width = (levels[-1] - levels[0]) / (ks[-1] - ks[0])
    if mean_width <= 0:
        raise MeasureError("the transition levels do not rise")
    return [(b - a) / mean_width - 1 for a, b in zip(levels, levels[1:])]


def static_figures(ks, levels):
    """Offset, gain error, DNL and INL from transition levels, by the
    independently based line of IEEE Std 1241 (least squares on T[k])."""
    width, start = measure.line_fit(ks, levels)
    inl = level_inl(ks, levels)
    dnl = level_dnl(ks, levels)
    return {
        "offset_lsb": start / LSB,
        "gain_error_pct": 100 * (LSB / width - 1),
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_1241_lsb": max(abs(value) for value in inl),
        "missing_codes": sum(1 for value in dnl if value <= -0.999),
        "first_code": ks[0] - 1,
    }


def write_levels(path, ks, levels):
    """k, T[k] in V, INL and DNL in LSB. The top code has no upper level,
    so its DNL is written as nan."""
    inl = level_inl(ks, levels)
    dnl = level_dnl(ks, levels) + [math.nan]
    with open(path, "w") as handle:
        handle.writelines(f"{k} {level:.12g} {a:.6g} {b:.6g}\n" for k, level, a, b in zip(ks, levels, inl, dnl))


def linearity(convert, folder):
    """Raw-code INL over the short ramp, INL by the levels nearest the ramp's
    points, and the IEEE Std 1241 figures over every level."""
    grid = [FULL_SCALE * index / SHORT_RAMP for index in range(GRID_POINTS)]
    grid_codes = convert(grid)
    short_inputs, short_codes = grid[:SHORT_RAMP], grid_codes[:SHORT_RAMP]
    ks, levels = bisect_levels(convert, grid, grid_codes)

    # Keep the ramp and the levels for the datasheet's plots
    with open(os.path.join(folder, "model_short.txt"), "w") as handle:
        handle.writelines(f"{vin:.12g} {code}\n" for vin, code in zip(short_inputs, short_codes))
    write_levels(os.path.join(folder, "model_levels.txt"), ks, levels)

    figures = {
        "inl_lsb": max(abs(value) for value in level_inl(*nearest_levels(short_inputs, ks, levels))),
        "raw_inl_lsb": best_fit_inl(short_inputs, short_codes),
    }
    figures.update(static_figures(ks, levels))
    return figures


def window_bracket(seen, k, low, high):
    """The bracket of T[k] from the converted inputs, or None unless it lies within low to high."""
    bracket = seen_bracket(seen, k)
    if bracket is None or bracket[0] < low or bracket[1] > high:
        return None
    return bracket


def fine_linearity(convert, bits):
    """INL and DNL at 9 or 10 bits from the levels nearest the short ramp's
    points, found by bisection in each point's window. convert(inputs)
    converts at that resolution. A point with code c takes the nearer of
    T[c] and T[c + 1], and the level of the next code gives its DNL. Both
    figures are in the LSB of the least-squares line through every level found."""
    codes = 2 ** bits
    lsb = FULL_SCALE / codes
    label = f"{bits}-bit "

    def converted(inputs):
        found = convert(inputs)
        if len(found) != len(inputs):
            raise MeasureError(f"{len(found)} codes for {len(inputs)} inputs at {bits} bits")
        return found

    # Convert the ramp and the edges of each point's window
    points = [FULL_SCALE * index / SHORT_RAMP for index in range(SHORT_RAMP)]
    point_codes = converted(points)
    windows = [(vin - WINDOW_BELOW * lsb, vin + (BOTTOM_WINDOW_ABOVE if vin == 0 else WINDOW_ABOVE) * lsb)
               for vin in points]
    edges = [edge for window in windows for edge in window]
    edges += [step * lsb for step in range(1, BOTTOM_WINDOW_ABOVE)]
    seen = dict(zip(points, point_codes))
    seen.update(zip(edges, converted(edges)))
    check_monotonic(seen)

    # Find the levels either side of each point
    brackets = {}
    for code, (low, high) in zip(point_codes, windows):
        if code + 2 >= codes:
            raise MeasureError(f"the short ramp reaches code {code} of {codes}")
        for k in (code, code + 1):
            bracket = window_bracket(seen, k, low, high) if k >= 1 else None
            if bracket:
                brackets[k] = bracket
    levels = halve_brackets(convert, brackets, seen, FINE_BISECTION_STEPS, label)

    # Take the nearer level. One outside the window is over 2 LSB away,
    # so a level found further than that may not be the nearest; at 0 V,
    # with nothing below, the first level in its window is.
    chosen = []
    for vin, code, (low, high) in zip(points, point_codes, windows):
        around = [k for k in (code, code + 1) if k in levels]
        nearest = min(around, key=lambda k: abs(levels[k] - vin)) if around else None
        reach = (high - vin) if vin == 0 else WINDOW_BELOW * lsb
        if nearest is None or abs(levels[nearest] - vin) > reach:
            raise MeasureError(f"no level within {reach / lsb:g} LSB of {vin:.9g} V at {bits} bits")
        chosen.append(nearest)

    # Find the level above each chosen one
    brackets = {}
    for k, (low, high) in zip(chosen, windows):
        if k + 1 in levels:
            continue
        bracket = window_bracket(seen, k + 1, low, high)
        if bracket is None:
            raise MeasureError(f"T[{k + 1}] lies outside the window {low:.9g} to {high:.9g} V at {bits} bits")
        brackets[k + 1] = bracket
    if brackets:
        levels.update(halve_brackets(convert, brackets, seen, FINE_BISECTION_STEPS, label))
    return fine_figures(bits, chosen, levels)


def fine_figures(bits, chosen, levels):
    """inl_Nbit_lsb over every level of {k: T[k]}, and dnl_Nbit_lsb of each
    chosen code, both the largest magnitude against the least-squares line
    through the levels."""
    if not chosen or any(k not in levels or k + 1 not in levels for k in chosen):
        raise MeasureError(f"the {bits}-bit DNL needs the level of each chosen code and the next")
    ks = sorted(levels)
    width, _ = measure.line_fit(ks, [levels[k] for k in ks])
    inl = level_inl(ks, [levels[k] for k in ks])
    dnl = [(levels[k + 1] - levels[k]) / width - 1 for k in chosen]
    return {
        f"inl_{bits}bit_lsb": max(abs(value) for value in inl),
        f"dnl_{bits}bit_lsb": max(abs(value) for value in dnl),
    }


def cpu_seconds():
    """User and system time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_figures(program, folder, vin):
    """The model's code at vin and its linearity at 8 bits, then its INL
    and DNL at 9 and 10 bits and its 10-bit code at vin. Each mode's CPU time is printed."""
    def convert(inputs, bits=8):
        return run_model(program, folder, inputs, bits)

    started = cpu_seconds()
    (model_code,) = convert([vin])
    figures = {"model_code": model_code}
    figures.update(linearity(convert, folder))
    print(f"model: 8 bits took {cpu_seconds() - started:.1f} s of CPU", flush=True)

    for bits in FINE_BITS:
        started = cpu_seconds()
        figures.update(fine_linearity(lambda inputs: convert(inputs, bits), bits))
        if bits == 10:
            (figures["model_code_10bit"],) = convert([vin], 10)
        print(f"model: {bits} bits took {cpu_seconds() - started:.1f} s of CPU", flush=True)
    return figures


# range

def largest_magnitude(values):
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def input_label(vin):
    """An input as a figure's suffix: 0.21 V reads 0p21."""
    return f"{vin:g}".replace(".", "p").replace("-", "m")


def range_figures(inputs, transistor_codes, model_codes):
    """Model code less transistor code, and transistor code less 256 vin / vref,
    each the one of largest magnitude, and every input's codes."""
    if not inputs or not len(inputs) == len(transistor_codes) == len(model_codes):
        raise MeasureError("the range run needs one transistor and one model code for each input")
    errors = [code - CODES * vin / FULL_SCALE for vin, code in zip(inputs, transistor_codes)]
    figures = {
        "range_code_difference": largest_magnitude([model - transistor for model, transistor
                                                    in zip(model_codes, transistor_codes)]),
        "range_code_error": largest_magnitude(errors),
    }
    for vin, transistor, model, error in zip(inputs, transistor_codes, model_codes, errors):
        label = input_label(vin)
        figures[f"transistor_code_{label}"] = transistor
        figures[f"model_code_{label}"] = model
        figures[f"code_error_{label}"] = error
    return figures


def range_setting(text):
    """The bench's range parameter, 0 or 1."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"range must be 0 or 1, not {text!r}")
    if value not in (0, 1):
        raise MeasureError(f"range must be 0 or 1, not {text!r}")
    return int(value)


# bench

def run(folder, header, netlist, vin, range_run):
    transfer_dir = simulate("transfer", "benches/transfer.sp", header, netlist, folder)
    transfer = measure.report_transfer(transfer_dir)
    data = measure.read_columns(os.path.join(transfer_dir, "transfer.txt"), ["iin", "iref", "irev", "gate_a", "gate_b"])
    span = [index for index, x in enumerate(data["x"]) if FIT_LOW - 1e-9 <= x <= FIT_HIGH + 1e-9]
    reference_slope, _ = measure.line_fit([data["x"][i] for i in span], [data["iref"][i] for i in span])
    input_bow, input_fit_error = converter_bow(data["x"], data["iin"])
    reference_bow, reference_fit_error = converter_bow(data["x"], data["iref"])

    comparator = measure.report_comparator(simulate("comparator", "benches/comparator.sp", header, netlist, folder))
    if "decision_ns" not in comparator:
        raise MeasureError("the comparator bench gave no decision time")
    sweep_dir = simulate("comparator_offset", "benches/comparator.sp", header, netlist, folder,
                         {"sweep": 1, "overdrive": 0})
    sweep = measure.read_columns(os.path.join(sweep_dir, "comparator.txt"), ["clk", "inp", "inn", "q", "qb"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = comparator_offset(sweep["x"], sweep["clk"], sweep["inp"], sweep["inn"], sweep["q"], vdd / 2)

    integrator = measure.report_integrator(simulate("integrator", "benches/integrator.sp", header, netlist, folder))

    # Transistor conversions, one after another
    if range_run:
        transistor_codes = [first_code(simulate(f"conversion_{input_label(point)}", "benches/conversion.sp",
                                                header, netlist, folder, {"vin": point, "change": 1, "wake": 0}))
                            for point in RANGE_INPUTS]
    else:
        transistor_code = first_code(simulate("conversion", "benches/conversion.sp", header, netlist, folder,
                                              {"vin": vin, "wake": 0}))

    parameters = model_parameters(transfer, reference_slope, comparator, offset, integrator, input_bow, reference_bow)
    program = compile_model(folder, parameters)

    if range_run:
        figures = range_figures(RANGE_INPUTS, transistor_codes, run_model(program, folder, RANGE_INPUTS))
    else:
        modelled = model_figures(program, folder, vin)
        figures = {
            "code_difference": modelled["model_code"] - transistor_code,
            "model_code": modelled["model_code"],
            "transistor_code": transistor_code,
        }
        figures.update(modelled)
    figures.update({
        "slope_ratio": parameters["SLOPE_RATIO"],
        "reference_slope_ua_per_v": 1e6 * reference_slope,
        "bow_fit_error_pct": max(input_fit_error, reference_fit_error),
        "comparator_offset_mv": 1e3 * offset,
        "comparator_delay_ns": parameters["COMPARATOR_DELAY"],
        "comparator_kick_mv": 1e3 * parameters["COMPARATOR_KICK"],
        "charge_per_change_fc": integrator["charge_per_change_fc"],
        "c_int_pf": integrator["c_int_pf"],
    })
    return figures


def model_alone(path, folder, vin):
    """The model's figures with the parameters of a file, without the block benches."""
    parameters = read_parameters(path)
    os.makedirs(folder, exist_ok=True)
    return model_figures(compile_model(folder, parameters), folder, vin)


def main():
    parser = argparse.ArgumentParser(description="Model bench, run through signoff at one corner.")
    parser.add_argument("--parameters", metavar="FILE",
                        help="convert in the model alone with the parameters of FILE (NAME VALUE a line)")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"),
                        help="where the model alone is built and run")
    parser.add_argument("--vin", type=float, default=DEFAULT_INPUT, help="input of the model's code, V")
    arguments = parser.parse_args()

    if arguments.parameters:
        try:
            figures = model_alone(arguments.parameters, arguments.folder, arguments.vin)
        except (MeasureError, OSError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    else:
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
            return 2
        try:
            vin = float(os.environ.get("SIGNOFF_VIN", DEFAULT_INPUT))
            range_run = range_setting(os.environ.get("SIGNOFF_RANGE", "0"))
            figures = run(folder, header, netlist, vin, range_run)
        except (MeasureError, OSError, KeyError, ValueError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
