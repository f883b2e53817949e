# Model bench tests

import bisect
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")
LSB = 0.3 / 256


# best-fit INL over the short ramp

@pytest.mark.parametrize("sign", [1, -1])
def test_best_fit_inl_finds_the_worst_code_either_sign(sign):
    inputs = [0.3 * index / 64 for index in range(64)]
    codes = [256 * vin / 0.3 for vin in inputs]
    codes[20] += sign * 0.8
    codes[40] -= sign * 0.4
    inl = model.best_fit_inl(inputs, codes)
    assert 0.7 < inl < 0.85


def test_best_fit_inl_of_a_straight_line_is_zero():
    inputs = [0.3 * index / 64 for index in range(64)]
    assert model.best_fit_inl(inputs, [3 + 200 * vin for vin in inputs]) == pytest.approx(0, abs=1e-9)


# converter bow

def test_polynomial_fit_recovers_a_quartic():
    xs = [0.01 * index - 0.14 for index in range(29)]
    known = [2e-9, -3e-8, 4e-7, -5e-6, 6e-5]
    found = model.polynomial_fit(xs, [model.polynomial(known, x) for x in xs], 4)
    for value, expected in zip(found, known):
        assert value == pytest.approx(expected, rel=1e-6)


def test_polynomial_fit_needs_enough_points():
    with pytest.raises(MeasureError):
        model.polynomial_fit([0.0, 0.1, 0.2, 0.3], [1.0, 2.0, 3.0, 4.0], 4)
    with pytest.raises(MeasureError):
        model.polynomial_fit([0.1] * 10, [1.0] * 10, 4)


def sweep_currents(bow):
    inputs = [0.01 * index for index in range(31)]
    return inputs, [16.6e-6 * (vin + 2e-4) + bow(vin - 0.15) for vin in inputs]


@pytest.mark.parametrize("sign", [1, -1])
def test_converter_bow_restores_the_current(sign):
    # line plus bow gives the current back, also at 0.3 V outside the fit
    def bow(x):
        return sign * (4e-6 * x ** 2 - 3e-5 * x ** 3 + 2e-4 * x ** 4)
    inputs, currents = sweep_currents(bow)
    coefficients, error = model.converter_bow(inputs, currents)
    span = [index for index, vin in enumerate(inputs) if 0.01 - 1e-9 <= vin <= 0.29 + 1e-9]
    slope, intercept = measure.line_fit([inputs[i] for i in span], [currents[i] for i in span])
    for vin, current in zip(inputs, currents):
        assert slope * vin + intercept + model.polynomial(coefficients, vin - 0.15) == pytest.approx(current, abs=1e-14)
    assert coefficients[2] == pytest.approx(sign * 4e-6, rel=1e-6)
    assert error < 1e-6


def test_converter_bow_reports_what_a_quartic_misses():
    # a step of 16.6 nA at 0.20 V, 0.33 % of full scale, cannot be followed
    inputs, currents = sweep_currents(lambda x: 16.6e-9 if x > 0.05 else 0.0)
    _, error = model.converter_bow(inputs, currents)
    assert 0.02 < error < 0.33


def test_converter_bow_needs_the_sweep():
    inputs, currents = sweep_currents(lambda x: 0.0)
    with pytest.raises(MeasureError):
        model.converter_bow(inputs[:8], currents[:8])
    with pytest.raises(MeasureError):
        model.converter_bow(inputs, [-current for current in currents])


# model runs

def test_read_conversions_in_order():
    text = "conversion 0.150000000000 128\nnoise\nconversion 0.010000000000 9\n"
    assert model.read_conversions(text, [0.15, 0.01]) == [128, 9]


@pytest.mark.parametrize("name", ["conversions_missing.txt", "conversions_garbled.txt", "conversions_other_input.txt"])
def test_read_conversions_rejects_bad_output(name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        model.read_conversions(text, [0.15, 0.01])


def ideal_parameters(**changes):
    parameters = {"REFERENCE_SLOPE": 1 / 60e3}
    parameters.update(changes)
    return parameters


GREF = 1 / 60e3
STEP = 0.3 / 255.5


@pytest.mark.parametrize("changes, vin, code", [
    ({}, 0.15, 128),
    ({}, 0.25, 213),
    # 1.2 steps more input current everywhere
    ({"INPUT_BOW_0": 1.2 * GREF * STEP}, 0.15, 129),
    # 1.2 steps at 0.25 V from the square term alone, none at 0.15 V
    ({"INPUT_BOW_2": 1.2 * GREF * STEP / 0.01}, 0.25, 215),
    ({"INPUT_BOW_2": 1.2 * GREF * STEP / 0.01}, 0.15, 128),
    # 1 % more reversed current
    ({"REFERENCE_BOW_0": 0.01 * GREF * 0.3}, 0.15, 127),
    ({"REFERENCE_BOW_4": 0.01 * GREF * 0.3 / 0.15 ** 4}, 0.15, 127),
])
def test_model_bow_moves_the_code(tmp_path, changes, vin, code):
    # the ideal model reads ceil(255.5 vin / vref)
    program = model.compile_model(str(tmp_path), ideal_parameters(**changes))
    assert model.run_model(program, str(tmp_path), [vin]) == [code]


@pytest.mark.parametrize("bits, vin, code", [
    # ceil((2^bits - 0.5) vin / vref), as at 8 bits
    (9, 0.15, 256),
    (9, 0.25, 427),
    (10, 0.15, 512),
    (10, 0.25, 853),
])
def test_model_converts_at_each_resolution(tmp_path, bits, vin, code):
    program = model.compile_model(str(tmp_path), ideal_parameters())
    assert model.run_model(program, str(tmp_path), [vin], bits) == [code]


def test_model_testbench_defaults_to_8_bits_and_rejects_other_resolutions(tmp_path):
    program = model.compile_model(str(tmp_path), ideal_parameters())
    result = subprocess.run(["vvp", "-n", program, "+low=0.25", "+high=0.25", "+points=1"],
                            capture_output=True, text=True)
    assert model.read_conversions(result.stdout, [0.25]) == [213]
    for bits in ["7", "11", "nine"]:
        result = subprocess.run(["vvp", "-n", program, "+low=0.15", "+high=0.15", "+points=1", f"+bits={bits}"],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "conversion" not in result.stdout


def test_read_conversions_holds_each_mode_to_its_codes():
    text = "conversion 0.150000000000 512\n"
    assert model.read_conversions(text, [0.15], 1024) == [512]
    with pytest.raises(MeasureError):
        model.read_conversions(text, [0.15])
    with pytest.raises(MeasureError):
        model.read_conversions(text, [0.15], 512)


def test_model_testbench_rejects_a_garbled_input_file(tmp_path):
    program = model.compile_model(str(tmp_path), ideal_parameters())
    result = subprocess.run(["vvp", "-n", program, f"+inputs={os.path.join(CASES, 'garbled_inputs.txt')}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(MeasureError):
        model.read_conversions(result.stdout, [0.15, 0.2, 0.25])


# transition levels by bisection

def quantiser(levels):
    """Stand-in for the model: the code is the number of levels at or below the input."""
    calls = []

    def convert(inputs):
        calls.append(len(inputs))
        return [min(255, bisect.bisect_right(levels, vin)) for vin in inputs]
    return convert, calls


def grid():
    return [0.3 * index / 64 for index in range(model.GRID_POINTS)]


def test_bisection_finds_the_levels_of_an_ideal_quantiser():
    # ceil(255.5 vin / vref), as the ideal model reads: T[k] = (k - 1) vref / 255.5
    calls = []

    def convert(inputs):
        calls.append(len(inputs))
        return [min(255, math.ceil(vin / STEP)) for vin in inputs]
    ks, found = model.bisect_levels(convert, grid(), convert(grid()))
    assert ks == list(range(1, 256))
    for k, level in zip(ks, found):
        assert level == pytest.approx((k - 1) * STEP, abs=1e-4 * LSB)
    assert len(calls) == 1 + model.BISECTION_STEPS
    assert max(calls[1:]) <= 255


def test_bisection_starts_above_the_first_code():
    # code 2 at 0 V: no levels below T[3]
    levels = [(k - 2.5) * LSB for k in range(1, 256)]
    convert, _ = quantiser(levels)
    ks, found = model.bisect_levels(convert, grid(), convert(grid()))
    assert ks[0] == 3
    assert found[0] == pytest.approx(0.5 * LSB, abs=1e-4 * LSB)


def test_bisection_fails_where_the_model_is_not_monotonic():
    # a spike two LSB above 0.1 V reads above the bracket's upper code
    levels = [(k - 0.5) * LSB for k in range(1, 256)]
    convert, _ = quantiser(levels)
    upper = grid()[int(0.1 / (4 * LSB)) + 1]

    def spiked(inputs):
        return [code + 9 if upper - 2.5 * LSB < vin < upper - 1.5 * LSB else code
                for vin, code in zip(inputs, convert(inputs))]
    with pytest.raises(MeasureError, match="not monotonic"):
        model.bisect_levels(spiked, grid(), convert(grid()))


def test_bisection_needs_a_rising_grid_that_spans_the_codes():
    levels = [(k - 0.5) * LSB for k in range(1, 256)]
    convert, _ = quantiser(levels)
    codes = convert(grid())
    codes[30], codes[31] = codes[31], codes[30]
    with pytest.raises(MeasureError, match="not monotonic"):
        model.bisect_levels(convert, grid(), codes)
    with pytest.raises(MeasureError):
        model.bisect_levels(convert, grid()[:60], convert(grid()[:60]))
    with pytest.raises(MeasureError):
        model.bisect_levels(convert, grid(), convert(grid())[:-1])


@pytest.mark.parametrize("point, k", [(0.0119, 10), (0.0112, 9)])
def test_nearest_levels_pick_the_closer_side(point, k):
    # levels at 0.0110 and 0.0121 V
    assert model.nearest_levels([point], [9, 10], [0.0110, 0.0121]) == ([k], [0.0110 if k == 9 else 0.0121])


def test_nearest_levels_take_each_level_once():
    assert model.nearest_levels([0.0111, 0.0112], [9, 10], [0.0110, 0.0121]) == ([9], [0.0110])


# linearity from transition levels

@pytest.mark.parametrize("amplitude", [0.5, -0.7])
def test_known_bow_gives_known_inl(tmp_path, amplitude):
    # a parabola of the given height over the ramp's levels sits 1 - 65/189
    # of that height from its best line at both ends
    levels = [(k - 0.25) * LSB + amplitude * LSB * ((k - 126.5) / 125.5) ** 2 for k in range(1, 256)]
    convert, _ = quantiser(levels)
    figures = model.linearity(convert, str(tmp_path))
    assert figures["inl_lsb"] == pytest.approx(abs(amplitude) * (1 - 65 / 189), rel=0.03)
    assert figures["missing_codes"] == 0
    assert figures["first_code"] == 0


def test_linearity_writes_ramp_and_levels(tmp_path):
    levels = [(k - 0.5) * LSB for k in range(1, 256)]
    convert, _ = quantiser(levels)
    model.linearity(convert, str(tmp_path))
    short = (tmp_path / "model_short.txt").read_text().splitlines()
    rows = [line.split() for line in (tmp_path / "model_levels.txt").read_text().splitlines()]
    assert len(short) == 64
    assert short[1].split() == ["0.0046875", "4"]
    assert len(rows) == 255 and all(len(row) == 4 for row in rows)
    assert int(rows[99][0]) == 100
    assert float(rows[99][1]) == pytest.approx(99.5 * LSB, abs=1e-4 * LSB)
    assert abs(float(rows[99][2])) < 1e-3 and abs(float(rows[99][3])) < 1e-3
    assert rows[-1][3] == "nan"


def test_ideal_levels_have_no_error():
    figures = model.static_figures(list(range(1, 256)), [k * LSB for k in range(1, 256)])
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_1241_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["missing_codes"] == 0


def test_gain_error_has_its_sign():
    # 2 % more codes per volt: every transition level 2 % lower
    figures = model.static_figures(list(range(1, 256)), [k * LSB / 1.02 for k in range(1, 256)])
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=1e-9)


def test_offset_has_its_sign():
    # the transfer moved half an LSB to the right reads +0.5
    figures = model.static_figures(list(range(1, 256)), [(k + 0.5) * LSB for k in range(1, 256)])
    assert figures["offset_lsb"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("code, width", [(100, 1.5), (180, 0.4)])
def test_dnl_of_one_odd_code_against_the_mean_width(code, width):
    # 254 widths, one of them odd, so the mean width is (253 + width) / 254
    ks = list(range(1, 256))
    levels = [k * LSB + (width - 1) * LSB * (k > code) for k in ks]
    figures = model.static_figures(ks, levels)
    assert figures["dnl_lsb"] == pytest.approx(abs(254 * width / (253 + width) - 1), rel=1e-9)
    assert 0.2 * abs(width - 1) < figures["inl_1241_lsb"] < 0.8 * abs(width - 1)


def test_missing_code_is_counted():
    ks = list(range(1, 256))
    levels = [k * LSB for k in ks]
    levels[99] = levels[100]
    figures = model.static_figures(ks, levels)
    assert figures["missing_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


def test_dnl_needs_consecutive_codes():
    with pytest.raises(MeasureError):
        model.level_dnl([1, 2, 4], [LSB, 2 * LSB, 4 * LSB])
    with pytest.raises(MeasureError):
        model.level_dnl([1, 2, 3], [3 * LSB, 2 * LSB, LSB])


# 9- and 10-bit linearity

def fine_quantiser(bits, offset, widths=None):
    """Stand-in for the model at 9 or 10 bits: T[k] = (k - offset) LSB, and
    each code of {code: width} that wide in LSB, moving the levels above it."""
    lsb = 0.3 / 2 ** bits
    levels, shift = [], 0.0
    for k in range(1, 2 ** bits):
        shift += (widths or {}).get(k - 1, 1.0) - 1.0
        levels.append((k - offset + shift) * lsb)
    calls = []

    def convert(inputs):
        calls.append(len(inputs))
        return [min(2 ** bits - 1, bisect.bisect_right(levels, vin)) for vin in inputs]
    return convert, calls


@pytest.mark.parametrize("bits", [9, 10])
def test_fine_linearity_of_an_ideal_quantiser(bits):
    convert, calls = fine_quantiser(bits, 0.3)
    figures = model.fine_linearity(convert, bits)
    assert set(figures) == {f"inl_{bits}bit_lsb", f"dnl_{bits}bit_lsb"}
    assert figures[f"inl_{bits}bit_lsb"] < 3e-3
    assert figures[f"dnl_{bits}bit_lsb"] < 3e-3

    # the ramp, the window edges and two rounds of bisection at most
    assert sum(calls) <= 3 * 64 + model.FINE_BISECTION_STEPS * 3 * 64
    assert len(calls) <= 2 + 2 * model.FINE_BISECTION_STEPS


@pytest.mark.parametrize("bits, offset, widths, dnl", [
    # the ramp's points sit on codes 8 i (9 bits) and 16 i (10 bits), each
    # nearer T[c] throughout
    (9, 0.3, {160: 1.25, 400: 0.9}, 0.25),
    (9, 0.3, {160: 0.9, 400: 1.25}, 0.25),
    (10, 0.15, {320: 0.75, 800: 1.1}, 0.25),
    (10, 0.15, {320: 1.1, 800: 0.75}, 0.25),
])
def test_fine_dnl_takes_the_worst_code_either_order(bits, offset, widths, dnl):
    convert, _ = fine_quantiser(bits, offset, widths)
    figures = model.fine_linearity(convert, bits)
    assert figures[f"dnl_{bits}bit_lsb"] == pytest.approx(dnl, abs=0.01)


@pytest.mark.parametrize("offset, odd, dnl", [
    # T[c] 0.3 LSB below the point is nearer, so code c counts
    (0.3, 160, 0.3),
    (0.3, 161, 0.0),
    # T[c + 1] 0.3 LSB above it is nearer, so code c + 1 counts
    (0.7, 161, 0.3),
    (0.7, 160, 0.0),
])
def test_fine_linearity_takes_the_nearer_level(offset, odd, dnl):
    convert, _ = fine_quantiser(9, offset, {odd: 1.3})
    figures = model.fine_linearity(convert, 9)
    assert figures["dnl_9bit_lsb"] == pytest.approx(dnl, abs=0.01)


@pytest.mark.parametrize("bits, offset, amplitude", [(9, 0.3, 0.25), (10, 0.1, -0.3)])
def test_fine_inl_of_a_known_bow(bits, offset, amplitude):
    # a parabola over the 64 pairs of levels found, centred on them, sits
    # 1 - 65/189 of its height from its best line at both ends. T[c] stays
    # the nearer level of every point, so no third level joins the fit.
    convert, _ = fine_quantiser(bits, offset)
    lsb = 0.3 / 2 ** bits
    middle = 2 ** bits * 63 / 128

    def bowed(inputs):
        # T[k] moved by amplitude ((k - middle) / middle)^2 LSB, near enough
        return convert([vin - amplitude * lsb * ((vin / lsb - middle) / middle) ** 2 for vin in inputs])
    figures = model.fine_linearity(bowed, bits)
    assert figures[f"inl_{bits}bit_lsb"] == pytest.approx(abs(amplitude) * (1 - 65 / 189), rel=0.03)
    assert figures[f"dnl_{bits}bit_lsb"] < 0.01 * abs(amplitude) + 3e-3


def test_fine_linearity_fails_on_a_short_answer():
    convert, _ = fine_quantiser(9, 0.3)
    with pytest.raises(MeasureError):
        model.fine_linearity(lambda inputs: convert(inputs)[:-1], 9)


def test_fine_linearity_fails_where_the_model_is_not_monotonic():
    convert, _ = fine_quantiser(10, 0.3)
    lsb = 0.3 / 1024

    def spiked(inputs):
        return [code + 3 if 0.15 + 0.4 * lsb < vin < 0.15 + 0.6 * lsb else code
                for vin, code in zip(inputs, convert(inputs))]
    with pytest.raises(MeasureError, match="not monotonic"):
        model.fine_linearity(spiked, 10)


def test_fine_linearity_fails_without_a_level_near_a_point():
    # code 254 at 9 bits 5 LSB wide, from 2.3 LSB below the point at 0.15 V
    # to 2.7 LSB above it
    convert, _ = fine_quantiser(9, 0.3, {254: 5.0})
    with pytest.raises(MeasureError):
        model.fine_linearity(convert, 9)


def test_fine_figures_need_the_next_level():
    lsb = 0.3 / 512
    levels = {k: k * lsb for k in (8, 9, 16, 17, 24)}
    assert model.fine_figures(9, [8, 16], levels)["dnl_9bit_lsb"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.fine_figures(9, [8, 24], levels)
    with pytest.raises(MeasureError):
        model.fine_figures(9, [], levels)


def test_model_figures_in_every_mode(tmp_path, monkeypatch):
    # each mode's stand-in reads 0.15 V as ceil((2^bits - 0.5) vin / vref)
    def stand_in(program, folder, inputs, bits=8):
        codes = 2 ** bits
        return [min(codes - 1, max(0, math.ceil((codes - 0.5) * vin / 0.3))) for vin in inputs]
    monkeypatch.setattr(model, "run_model", stand_in)
    figures = model.model_figures("model_tb.vvp", str(tmp_path), 0.15)
    assert figures["model_code"] == 128
    assert figures["model_code_10bit"] == 512
    for name in ["inl_lsb", "raw_inl_lsb", "dnl_lsb", "inl_1241_lsb", "offset_lsb", "gain_error_pct",
                 "inl_9bit_lsb", "dnl_9bit_lsb", "inl_10bit_lsb", "dnl_10bit_lsb"]:
        assert name in figures
    assert figures["dnl_10bit_lsb"] < 3e-3


# parameter files

def test_read_parameters_of_a_past_run():
    parameters = model.read_parameters(os.path.join(CASES, "parameters_tt.txt"))
    assert sorted(parameters) == sorted(model.PARAMETER_NAMES)
    assert parameters["REFERENCE_SLOPE"] == pytest.approx(16.63e-6)
    assert parameters["COMPARATOR_OFFSET"] == pytest.approx(-0.2e-3)
    assert parameters["CHARGE_PER_CHANGE"] == pytest.approx(-0.11e-15)


def test_parameter_names_are_those_of_the_block_benches():
    transfer = {"offset_reference_mv": 0, "mirror_error_pct": 0, "slope_ratio": 1, "offset_mv": 0, "iin_zero_na": 0}
    comparator = {"decision_ns": 1, "kick_inp_mv": 0, "kick_inn_mv": 0}
    integrator = {"c_int_pf": 20, "charge_per_change_fc": 0}
    parameters = model.model_parameters(transfer, 16.6e-6, comparator, 0, integrator, [0] * 5, [0] * 5)
    assert sorted(parameters) == sorted(model.PARAMETER_NAMES)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("CAPACITANCE")],
    lambda lines: lines + ["CAPACITANCE 21e-12"],
    lambda lines: lines + ["CAPACITANCES 21e-12"],
    lambda lines: [line.replace("20.2e-12", "20.2p") for line in lines],
    lambda lines: [line.replace("20.2e-12", "nan") for line in lines],
    lambda lines: [line.replace("20.2e-12", "20.2e-12 F") for line in lines],
])
def test_read_parameters_rejects_a_missing_or_garbled_value(tmp_path, change):
    with open(os.path.join(CASES, "parameters_tt.txt")) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(MeasureError):
        model.read_parameters(str(path))


# range run

@pytest.mark.parametrize("values, worst", [([3, -5], -5), ([-5, 3], -5), ([-3, 5], 5), ([5, -3], 5)])
def test_largest_magnitude_keeps_its_sign(values, worst):
    assert model.largest_magnitude(values) == worst


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(MeasureError):
        model.largest_magnitude([])


@pytest.mark.parametrize("order", [1, -1])
def test_range_figures_known_codes(order):
    # 0.01 V is 8.533 ideal and 0.29 V is 247.467
    inputs, transistor, modelled = [0.01, 0.29][::order], [9, 246][::order], [10, 244][::order]
    figures = model.range_figures(inputs, transistor, modelled)
    assert figures["range_code_difference"] == -2
    assert figures["range_code_error"] == pytest.approx(246 - 256 * 0.29 / 0.3)
    assert figures["transistor_code_0p01"] == 9
    assert figures["model_code_0p29"] == 244
    assert figures["code_error_0p01"] == pytest.approx(9 - 256 * 0.01 / 0.3)


def test_range_figures_need_every_code():
    with pytest.raises(MeasureError):
        model.range_figures([0.01, 0.29], [9], [10, 244])
    with pytest.raises(MeasureError):
        model.range_figures([], [], [])


def test_input_labels():
    assert [model.input_label(vin) for vin in model.RANGE_INPUTS] == ["0p01", "0p07", "0p125", "0p21", "0p29"]


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("1.0", 1)])
def test_range_setting(text, value):
    assert model.range_setting(text) == value


@pytest.mark.parametrize("text", ["2", "yes", ""])
def test_range_setting_rejects_other_values(text):
    with pytest.raises(MeasureError):
        model.range_setting(text)


# comparator offset

def sweep(crossing, flips=()):
    """Clock, inputs and decision of a sweep 0.1 mV an edge from -2 mV."""
    times, clock, positive, negative, decision = [], [], [], [], []
    for step in range(900):
        t = step * 5e-9
        edge = int((t - 50e-9) // 100e-9) if t >= 50e-9 else -1
        times.append(t)
        clock.append(1.2 if (t - 50e-9) % 100e-9 < 50e-9 and t >= 50e-9 else 0.0)
        difference = -2e-3 + 1e-4 * max(0, (t - 450e-9) / 100e-9)
        positive.append(0.6 + difference)
        negative.append(0.6)
        at_edge = -2e-3 + 1e-4 * max(0, edge - 4)
        high = at_edge > crossing
        if edge in flips:
            high = not high
        decision.append(1.2 if high and edge >= 0 else 0.0)
    return times, clock, positive, negative, decision


@pytest.mark.parametrize("crossing", [-0.35e-3, 0.45e-3])
def test_comparator_offset_known_crossing(crossing):
    offset = model.comparator_offset(*sweep(crossing), 0.6)
    assert offset == pytest.approx(crossing, abs=0.12e-3)


def test_comparator_offset_with_a_flip_back():
    # a low decision just after the first high one, either order of flips
    clean = model.comparator_offset(*sweep(0.0), 0.6)
    flipped = model.comparator_offset(*sweep(0.0, flips=(25,)), 0.6)
    assert abs(flipped - clean) < 0.15e-3


def test_comparator_offset_fails_without_a_crossing():
    with pytest.raises(MeasureError):
        model.comparator_offset(*sweep(5e-3), 0.6)
    with pytest.raises(MeasureError):
        model.comparator_offset(*sweep(0.0, flips=(10, 30)), 0.6)


# parameters

def test_model_parameters_units():
    transfer = {"offset_reference_mv": 1.0, "mirror_error_pct": -0.2, "slope_ratio": 1.001,
                "offset_mv": -0.5, "iin_zero_na": 3.0}
    comparator = {"decision_ns": 2.5, "kick_inp_mv": 1.0, "kick_inn_mv": 3.0}
    integrator = {"c_int_pf": 20.5, "charge_per_change_fc": -0.3}
    bow = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    parameters = model.model_parameters(transfer, 16.6e-6, comparator, -0.3e-3, integrator, bow, bow[::-1])
    assert parameters["REFERENCE_OFFSET"] == pytest.approx(1e-3)
    assert parameters["MIRROR_ERROR"] == pytest.approx(-2e-3)
    assert parameters["INPUT_OFFSET"] == pytest.approx(-5e-4)
    assert parameters["INPUT_ZERO_CURRENT"] == pytest.approx(3e-9)
    assert parameters["CAPACITANCE"] == pytest.approx(20.5e-12)
    assert parameters["CHARGE_PER_CHANGE"] == pytest.approx(-0.3e-15)
    assert parameters["COMPARATOR_DELAY"] == pytest.approx(2.5)
    assert parameters["COMPARATOR_OFFSET"] == pytest.approx(-3e-4)
    assert parameters["COMPARATOR_KICK"] == pytest.approx(3e-3)
    assert parameters["INPUT_BOW_1"] == 2e-9
    assert parameters["REFERENCE_BOW_1"] == 4e-9

    # the larger kick either way round
    comparator = {"decision_ns": 2.5, "kick_inp_mv": 3.0, "kick_inn_mv": 1.0}
    parameters = model.model_parameters(transfer, 16.6e-6, comparator, 0.0, integrator, bow, bow)
    assert parameters["COMPARATOR_KICK"] == pytest.approx(3e-3)

    # a bow of the wrong degree
    with pytest.raises(MeasureError):
        model.model_parameters(transfer, 16.6e-6, comparator, 0.0, integrator, bow[:4], bow)


# decks

def test_compose_deck_overrides_and_inlines(tmp_path):
    text = model.compose_deck(os.path.join(CASES, "deck.sp"), "header.spice",
                              os.path.join(CASES, "flat_cells.spice"), {"vin": 0.07})
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert ".param vin=0.07" in lines
    assert ".param vlow=0.075" in lines
    assert ".subckt part a b" in lines
    assert not any("inner.spice" in line for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "v(xcore.xa_gate)" in text


def test_compose_deck_keeps_hierarchy_of_a_schematic(tmp_path):
    text = model.compose_deck(os.path.join(CASES, "deck.sp"), "header.spice",
                              os.path.join(CASES, "schematic_cells.spice"))
    assert "v(xcore.xa.gate)" in text


def test_compose_deck_rejects_an_unknown_parameter():
    with pytest.raises(MeasureError):
        model.compose_deck(os.path.join(CASES, "deck.sp"), "header.spice",
                           os.path.join(CASES, "flat_cells.spice"), {"tstop": 1})


def test_first_code_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        model.first_code(str(tmp_path))
    (tmp_path / "conversion.txt").write_text("0 1 2\nnot numbers here\n")
    with pytest.raises(MeasureError):
        model.first_code(str(tmp_path))


def test_compose_deck_drops_included_copies_of_listed_cells():
    text = model.compose_deck(os.path.join(CASES, "deck_cells.sp"), "header.spice",
                              os.path.join(CASES, "flat_cells.spice"))
    lines = text.splitlines()
    assert ".subckt other a b" in lines
    assert "R2 a b 2k" in lines
    assert "R9 vin iin 9k" not in lines
    assert not any(line.startswith(".subckt vi_core") for line in lines)


def test_compose_deck_keeps_every_cell_that_the_netlist_lacks():
    text = model.compose_deck(os.path.join(CASES, "deck_cells.sp"), "header.spice",
                              os.path.join(CASES, "schematic_cells.spice"))
    assert "R2 a b 2k" in text.splitlines()


def test_without_cells_drops_only_the_named_cells():
    lines = [".subckt a x", "R1 x 0 1", ".ends", ".subckt b y", "R2 y 0 2", ".ends", "V1 x 0 1"]
    assert model.without_cells(lines, {"a"}) == [".subckt b y", "R2 y 0 2", ".ends", "V1 x 0 1"]
    assert model.without_cells(lines, {"b"}) == [".subckt a x", "R1 x 0 1", ".ends", "V1 x 0 1"]
    assert model.without_cells(lines, set()) == lines


@pytest.mark.parametrize("bits, offset", [(10, -4.5), (9, -1.8)])
def test_fine_linearity_reaches_above_a_flat_bottom(bits, offset):
    # the first level lies 5.5 (10 bits) or 2.8 (9 bits) LSB above 0 V,
    # past the 2 LSB that other points allow
    convert, _ = fine_quantiser(bits, offset)
    figures = model.fine_linearity(convert, bits)
    assert figures[f"inl_{bits}bit_lsb"] < 3e-3
    assert figures[f"dnl_{bits}bit_lsb"] < 3e-3


def test_fine_linearity_fails_on_a_bottom_flatter_than_its_window():
    # the first level 14.5 LSB above 0 V, past the 12 that 0 V looks up
    convert, _ = fine_quantiser(10, -13.5)
    with pytest.raises(MeasureError, match="no level within 12 LSB of 0 V"):
        model.fine_linearity(convert, 10)


def test_fine_linearity_fails_on_a_wide_code_inside_the_range():
    # code 493, six LSB wide from 492.7 to 498.7 LSB, holds the point at
    # 496 LSB (0.1453 V) with no level within 2 LSB; only 0 V looks further
    convert, _ = fine_quantiser(10, 0.3, {493: 6.0})
    with pytest.raises(MeasureError, match="no level within 2 LSB"):
        model.fine_linearity(convert, 10)
