#!/usr/bin/env python3
"""One conversion at the typical corner"""

import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_columns  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/iglootelemetry.toml"
BENCH = "conversion"
OUT = "build/signoff/convert"
VREF = 0.3
CODES = 256
FIGURES = ("code", "code_error", "idd_ua")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
USAGE = "usage: convert.py [--check] [--from FOLDER] VIN"


class InputError(Exception):
    pass


class ConvertError(Exception):
    pass


# check the input

def parse_vin(text):
    """The input in volts, or InputError with the reason."""
    word = text.strip()
    if not word:
        raise InputError(f"VIN is empty. Give the input in volts from 0 to {VREF:g}, for example make convert VIN=0.2")
    if not NUMBER.fullmatch(word):
        raise InputError(f"VIN '{word}' is not a number. Give the input in volts from 0 to {VREF:g}, for example make convert VIN=0.2")
    value = float(word) + 0.0
    if not 0 <= value <= VREF:
        raise InputError(f"VIN {word} V is outside the input range, 0 to {VREF:g} V")
    return value


# read a finished run

def read_figures(path):
    """The figures that the bench's post script printed, as name = number lines."""
    if not os.path.isfile(path):
        raise ConvertError(f"{path}: no such file, so the post script never ran")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = FIGURE_LINE.fullmatch(line)
            try:
                value = float(match[2]) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ConvertError(f"{path}:{number}: not a figure: {line.strip()}")
            figures[match[1]] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise ConvertError(f"{path}: no {', '.join(missing)}")
    code = figures["code"]
    if code != int(code) or not 0 <= code < CODES:
        raise ConvertError(f"{path}: code {code:g} is not a code from 0 to {CODES - 1}")
    return figures


def find_run(out, vin):
    """The folder of the run at vin without the supply step, as told by the inputs that the deck wrote."""
    runs = os.path.join(out, "spec", BENCH)
    if not os.path.isdir(runs):
        raise ConvertError(f"{runs}: no such folder, so no conversion was simulated")
    found = []
    for name in sorted(os.listdir(runs)):
        path = os.path.join(runs, name, "conversion_inputs.txt")
        if not os.path.isfile(path):
            continue
        try:
            inputs = read_columns(path, ["vin", "vref", "supply_step", "wake", "en_time", "resolution"])
        except MeasureError as error:
            raise ConvertError(str(error))
        if inputs["supply_step"][0] == 0 and inputs["wake"][0] == 0 and inputs["resolution"][0] == 0 \
                and math.isclose(inputs["vin"][0], vin, rel_tol=1e-5, abs_tol=1e-9):
            found.append(os.path.join(runs, name))
    if len(found) != 1:
        raise ConvertError(f"{runs}: {len(found)} finished runs at {vin:g} V without the supply step or wake-up, expected one (see each run.log)")
    return found[0]


def read_conversion(out, vin):
    """The figures of the conversion at vin under signoff's output folder."""
    folder = find_run(out, vin)
    return folder, read_figures(os.path.join(folder, "post.log"))


# run the bench

def simulate(vin, out, log):
    """Run the conversion bench through signoff sim, its output into log, and return its exit status."""
    # Hold supply_step and wake at 0 so that the supply-step and wake-up rows
    # run the same point, which keeps this to one run of one conversion.
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0",
               "--at", f"vin={vin!r}", "--at", "supply_step=0", "--at", "wake=0", "--out", out]
    print("convert: " + " ".join(command), flush=True)
    print(f"convert: simulating, which takes minutes. signoff's output goes to {log}", flush=True)
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as stream:
        try:
            return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        except OSError as error:
            raise ConvertError(f"signoff did not start: {error}")


def tail(path, count=12):
    try:
        with open(path, errors="replace") as handle:
            return handle.readlines()[-count:]
    except OSError:
        return []


def minutes_and_seconds(seconds):
    whole = round(seconds)
    return f"{whole // 60} min {whole % 60} s"


def main(arguments):
    check_only, out, words = False, None, list(arguments)
    if words[:1] == ["--check"]:
        check_only, words = True, words[1:]
    if words[:1] == ["--from"] and len(words) > 1:
        out, words = words[1], words[2:]
    if len(words) != 1:
        print(USAGE, file=sys.stderr)
        return 2

    # check the input before anything is built
    try:
        vin = parse_vin(words[0])
    except InputError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    if check_only:
        return 0

    # simulate, unless reading an earlier run
    status, seconds, log = None, 0, None
    try:
        if out is None:
            os.chdir(ROOT)
            out, log = OUT, OUT + ".log"
            # Remove the last run first, so that a signoff that stops before
            # emptying its folder leaves nothing to be taken for this run.
            shutil.rmtree(out, ignore_errors=True)
            start = time.monotonic()
            status = simulate(vin, out, log)
            seconds = time.monotonic() - start

        # read the run's figures
        folder, figures = read_conversion(out, vin)
    except ConvertError as error:
        print(f"convert: {error}", file=sys.stderr)
        if log and status is not None:
            print(f"convert: signoff exited with {status} after {minutes_and_seconds(seconds)}, and {log} ends with", file=sys.stderr)
            sys.stderr.writelines("    " + line for line in tail(log))
        return 1

    # print the conversion
    code = int(figures["code"])
    ideal = code - figures["code_error"]
    print(f"convert: {folder}")
    print(f"code {code} at {vin:g} V (256 vin/vref {ideal:.2f}, error {figures['code_error']:+.2f})")
    print(f"supply current {figures['idd_ua']:.1f} uA")
    if log:
        print(f"convert: simulated in {minutes_and_seconds(seconds)}. signoff exited with {status}, from its own rows at this input (see {log})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
