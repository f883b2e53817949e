#!/usr/bin/env python3
# Datasheet plots

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.4, 3.6)
DPI = 100


def run_folder(spec, bench, run):
    folder = os.path.join(spec, bench, run)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such run; run signoff first")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path}", flush=True)


def converter_plot(spec, path):
    """Converter currents at tt and each converter's distance from its line at every corner."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        data = measure.read_columns(os.path.join(run_folder(spec, "transfer", corner), "transfer.txt"),
                                    ["iin", "iref", "irev", "gate_a", "gate_b"])
        span = [i for i, x in enumerate(data["x"]) if 0.01 - 1e-9 <= x <= 0.29 + 1e-9]
        xs = [data["x"][i] for i in span]
        if corner == "tt":
            left.plot(data["x"], [1e6 * value for value in data["iin"]], label="input, Iin")
            left.plot(data["x"], [1e6 * value for value in data["irev"]], "--", label="reversed reference, Irev")
        for name, style in (("iin", "-"), ("iref", ":")):
            ys = [data[name][i] for i in span]
            slope, intercept = measure.line_fit(xs, ys)
            residual = [100 * (y - (slope * x + intercept)) / (slope * 0.3) for x, y in zip(xs, ys)]
            right.plot(xs, residual, style, label=f"{'input' if name == 'iin' else 'reference'}, {corner}")
    left.set_xlabel("converter input (V)")
    left.set_ylabel("current (uA)")
    left.set_title("Transfer, tt")
    left.legend(fontsize=7)
    right.set_xlabel("converter input (V)")
    right.set_ylabel("from best-fit line (% FS)")
    right.set_title("Linearity")
    right.legend(fontsize=6, ncol=2)
    save(figure, path)


def read_levels(path):
    """Transition levels of the model bench: code, level in V, INL and DNL in LSB."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 4:
                raise MeasureError(f"{path}: garbled line {line.strip()}")
            rows.append((int(words[0]), float(words[1]), float(words[2]), float(words[3])))
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few levels")
    return rows


def model_plot(spec, path):
    """The model's first code against vin at tt, and INL and DNL from its transition levels at every corner."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        rows = read_levels(os.path.join(run_folder(spec, "model", corner), "model_levels.txt"))
        codes = [row[0] for row in rows]
        if corner == "tt":
            left.step([row[1] for row in rows], codes, where="post", linewidth=0.8, label="model, tt")
            right.plot(codes, [row[3] for row in rows], linewidth=0.5, color="0.6", label="DNL, tt")
        right.plot(codes, [row[2] for row in rows], linewidth=0.8, label=f"INL, {corner}")
    left.plot([0, 0.3], [0, 256], ":", label="256 vin / vref")
    left.set_xlabel("vin (V)")
    left.set_ylabel("code")
    left.set_title("First code after reset")
    left.legend(fontsize=7)
    right.set_xlabel("code")
    right.set_ylabel("LSB")
    right.set_title("INL and DNL (IEEE 1241)")
    right.legend(fontsize=7)
    save(figure, path)


def loop_plot(spec, path):
    """The input converter's loop gain and phase at both ends of the range, every corner."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    for corner in CORNERS:
        for vin in ("0.01", "0.29"):
            data = measure.read_columns(os.path.join(run_folder(spec, "stability", f"{corner}_vin_{vin}"), "stability.txt"),
                                        ["re_a", "im_a", "re_b", "im_b"])
            magnitude = [20 * math.log10(value) for value in measure.loop_magnitudes(data["x"], data["re_a"], data["im_a"])]
            phase = measure.unwrapped_phases(data["re_a"], data["im_a"])
            top.semilogx(data["x"], magnitude, linewidth=0.8, label=f"{corner}, {vin} V")
            bottom.semilogx(data["x"], phase, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-40, 100)
    top.set_title("Input converter loop")
    top.legend(fontsize=6, ncol=3)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(figure, path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: datasheet.py SIGNOFF_SPEC_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = arguments
    try:
        converter_plot(spec, os.path.join(out, "converters.png"))
        model_plot(spec, os.path.join(out, "model_codes.png"))
        loop_plot(spec, os.path.join(out, "loop_gain.png"))
    except (MeasureError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
