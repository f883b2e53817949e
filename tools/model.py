#!/usr/bin/env python3
# Model bench

import math
import os
import re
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
FINE_RAMP = 4506
FINE_TOP = 0.33
SOURCES = ["tb/model_tb.sv", "rtl/adc_model.sv", "rtl/decimator.sv"]
SIMULATION_ERRORS = re.compile(r"timestep too small|simulation\(s\) aborted|^error|fatal", re.IGNORECASE | re.MULTILINE)

# where the comparator's offset sweep crosses vth
SWEEP_FIRST_EDGE = 5
SWEEP_LEAD = 2e-9
SWEEP_SPREAD = 4


# decks

def compose_deck(deck, header, netlist, overrides=None):
    """A block bench as a deck of its own: the corner's header and cells, the
    project's own includes inlined, parameters overridden, one thread."""
    overrides = dict(overrides or {})
    with open(deck) as handle:
        lines = handle.read().splitlines()

    # Probe the extracted core by its flat net names, as signoff does
    with open(netlist) as handle:
        flat = not re.search(r"^\.subckt\s+vi_conv\s", handle.read(), re.IGNORECASE | re.MULTILINE)
    if flat:
        lines = [re.sub(r"\bxcore\.(x\w+)\.(\w+)", r"xcore.\1_\2", line) for line in lines]
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{deck}: no title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        parameter = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if include:
            path = os.path.normpath(os.path.join(os.path.dirname(deck), include.group(1)))
            with open(path) as handle:
                out += [text for text in handle.read().splitlines()
                        if not re.match(r"\s*\.include\s", text, re.IGNORECASE)]
        elif parameter and parameter.group(1) in overrides:
            name = parameter.group(1)
            out.append(f".param {name}={overrides.pop(name)}")
        else:
            out.append(line.replace("$ROOT", ROOT))
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    if overrides:
        raise MeasureError(f"{deck}: no .param for {', '.join(sorted(overrides))}")
    return "\n".join(out) + "\n"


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
    names = ["done"] + [f"c{weight}" for weight in range(8)] + ["idd"]
    data = measure.read_columns(os.path.join(folder, "conversion.txt"), names)
    threshold = max(data["done"]) / 2
    if threshold < 0.3:
        raise MeasureError("done never rises")
    found = measure.codes(data["x"], data["done"], [data[f"c{weight}"] for weight in range(8)],
                          threshold, measure.CLOCK_PERIOD)
    if len(found) != 1:
        raise MeasureError(f"expected one conversion, found {len(found)}")
    return found[0][1]


# model runs

def model_parameters(transfer, reference_slope, comparator, offset, integrator):
    """The model's parameters from the block benches' figures, in SI units (delay in ns)."""
    return {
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


def run_model(program, low, high, points):
    """Inputs and codes of the model over a ramp, each conversion after its own reset."""
    print(f"model: running the model at {points} inputs", flush=True)
    result = subprocess.run(["vvp", "-n", program, f"+low={low:.9g}", f"+high={high:.9g}", f"+points={points}"],
                            capture_output=True, text=True)
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("conversion ")]
    if result.returncode != 0 or len(found) != points:
        raise MeasureError(f"the model gave {len(found)} of {points} codes: {result.stdout[-300:]}")
    return [float(vin) for vin, _ in found], [int(code) for _, code in found]


# linearity

def best_fit_inl(inputs, codes):
    """Largest distance of a code from the least-squares line through all codes, in LSB."""
    slope, intercept = measure.line_fit(inputs, codes)
    return max(abs(code - (slope * vin + intercept)) for vin, code in zip(inputs, codes))


def transition_levels(inputs, codes):
    """Code transition levels from a uniform ramp by the histogram method:
    T[k] lies past every ramp point that reads below k. Levels below the
    ramp's first code lie outside it and are left out."""
    if len(inputs) < 2 * CODES or len(inputs) != len(codes):
        raise MeasureError(f"a ramp of {len(inputs)} points is too short for transition levels")
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if step <= 0 or any(abs(b - a - step) > 1e-3 * step for a, b in zip(inputs, inputs[1:])):
        raise MeasureError("the ramp is not uniform")
    first = min(codes)
    if codes[0] != first or codes[-1] != CODES - 1 or first > CODES // 8:
        raise MeasureError(f"the ramp reads {codes[0]} to {codes[-1]}, not the whole range")
    ks = list(range(first + 1, CODES))
    return ks, [inputs[0] + step * (sum(1 for code in codes if code < k) - 0.5) for k in ks]


def static_figures(ks, levels):
    """Offset, gain error, DNL and INL from transition levels, by the
    independently based line of IEEE Std 1241 (least squares on T[k])."""
    width, start = measure.line_fit(ks, levels)
    if width <= 0:
        raise MeasureError("the transition levels do not rise")
    inl = [(level - (start + width * k)) / width for k, level in zip(ks, levels)]
    dnl = [(b - a) / width - 1 for a, b in zip(levels, levels[1:])]
    return {
        "offset_lsb": start / LSB,
        "gain_error_pct": 100 * (LSB / width - 1),
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_1241_lsb": max(abs(value) for value in inl),
        "missing_codes": sum(1 for value in dnl if value <= -0.999),
        "first_code": ks[0] - 1,
    }


# bench

def run(folder, header, netlist, vin):
    transfer_dir = simulate("transfer", "benches/transfer.sp", header, netlist, folder)
    transfer = measure.report_transfer(transfer_dir)
    data = measure.read_columns(os.path.join(transfer_dir, "transfer.txt"), ["iin", "iref", "irev", "gate_a", "gate_b"])
    span = [index for index, x in enumerate(data["x"]) if 0.01 - 1e-9 <= x <= 0.29 + 1e-9]
    reference_slope, _ = measure.line_fit([data["x"][i] for i in span], [data["iref"][i] for i in span])

    comparator = measure.report_comparator(simulate("comparator", "benches/comparator.sp", header, netlist, folder))
    if "decision_ns" not in comparator:
        raise MeasureError("the comparator bench gave no decision time")
    sweep_dir = simulate("comparator_offset", "benches/comparator.sp", header, netlist, folder,
                         {"sweep": 1, "overdrive": 0})
    sweep = measure.read_columns(os.path.join(sweep_dir, "comparator.txt"), ["clk", "inp", "inn", "q", "qb"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = comparator_offset(sweep["x"], sweep["clk"], sweep["inp"], sweep["inn"], sweep["q"], vdd / 2)

    integrator = measure.report_integrator(simulate("integrator", "benches/integrator.sp", header, netlist, folder))

    conversion_dir = simulate("conversion", "benches/conversion.sp", header, netlist, folder,
                              {"vin": vin, "vlow": vin, "single": 1})
    transistor_code = first_code(conversion_dir)

    parameters = model_parameters(transfer, reference_slope, comparator, offset, integrator)
    program = compile_model(folder, parameters)
    _, (model_code,) = run_model(program, vin, vin, 1)
    short_inputs, short_codes = run_model(program, 0.0, FULL_SCALE * (SHORT_RAMP - 1) / SHORT_RAMP, SHORT_RAMP)
    fine_inputs, fine_codes = run_model(program, 0.0, FINE_TOP, FINE_RAMP)

    # Keep both ramps for the datasheet's plots
    for name, inputs, codes in (("model_short.txt", short_inputs, short_codes),
                                ("model_ramp.txt", fine_inputs, fine_codes)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.writelines(f"{vin:.12g} {code}\n" for vin, code in zip(inputs, codes))

    figures = {
        "code_difference": model_code - transistor_code,
        "model_code": model_code,
        "transistor_code": transistor_code,
        "inl_lsb": best_fit_inl(short_inputs, short_codes),
    }
    figures.update(static_figures(*transition_levels(fine_inputs, fine_codes)))
    figures.update({
        "slope_ratio": parameters["SLOPE_RATIO"],
        "reference_slope_ua_per_v": 1e6 * reference_slope,
        "comparator_offset_mv": 1e3 * offset,
        "comparator_delay_ns": parameters["COMPARATOR_DELAY"],
        "comparator_kick_mv": 1e3 * parameters["COMPARATOR_KICK"],
        "charge_per_change_fc": integrator["charge_per_change_fc"],
        "c_int_pf": integrator["c_int_pf"],
    })
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    vin = float(os.environ.get("SIGNOFF_VIN", DEFAULT_INPUT))
    try:
        figures = run(folder, header, netlist, vin)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
