# Model bench tests

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")
LSB = 0.3 / 256


def ramp(points=4096):
    return [0.3 * index / (points - 1) for index in range(points)]


def codes_from_levels(inputs, levels):
    return [min(255, sum(1 for level in levels if level <= vin)) for vin in inputs]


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


# transition levels and IEEE 1241 figures

def test_ideal_quantiser_has_no_error():
    inputs = ramp()
    levels = [k * LSB for k in range(1, 256)]
    figures = model.static_figures(*model.transition_levels(inputs, codes_from_levels(inputs, levels)))
    step = 0.3 / 4095 / LSB
    assert abs(figures["offset_lsb"]) < step
    assert abs(figures["gain_error_pct"]) < 0.1
    assert figures["dnl_lsb"] < 1.5 * step
    assert figures["missing_codes"] == 0


def test_gain_error_has_its_sign():
    # 2 % more codes per volt: every transition level 2 % lower
    inputs = ramp()
    levels = [k * LSB / 1.02 for k in range(1, 256)]
    figures = model.static_figures(*model.transition_levels(inputs, codes_from_levels(inputs, levels)))
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.1)


def test_offset_has_its_sign():
    # the transfer moved half an LSB to the right reads +0.5
    inputs = ramp()
    levels = [(k + 0.5) * LSB for k in range(1, 256)]
    figures = model.static_figures(*model.transition_levels(inputs, codes_from_levels(inputs, levels)))
    assert figures["offset_lsb"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("code, width", [(100, 1.5), (180, 0.4)])
def test_dnl_and_inl_find_one_odd_code(code, width):
    inputs = ramp(8192)
    levels = [k * LSB for k in range(1, 256)]
    shift = (width - 1) * LSB
    levels = [level + (shift if k > code else 0) for k, level in enumerate(levels, start=1)]
    figures = model.static_figures(*model.transition_levels(inputs, codes_from_levels(inputs, levels)))
    assert figures["dnl_lsb"] == pytest.approx(abs(width - 1), abs=0.05)
    assert 0.2 * abs(width - 1) < figures["inl_1241_lsb"] < 0.8 * abs(width - 1)


def test_missing_code_is_counted():
    inputs = ramp()
    levels = [k * LSB for k in range(1, 256)]
    levels[99] = levels[100]
    figures = model.static_figures(*model.transition_levels(inputs, codes_from_levels(inputs, levels)))
    assert figures["missing_codes"] == 1


def test_transition_levels_need_the_whole_range():
    # a transfer moved right never reaches 255
    inputs = ramp()
    levels = [(k + 2) * LSB for k in range(1, 256)]
    with pytest.raises(MeasureError):
        model.transition_levels(inputs, codes_from_levels(inputs, levels))
    with pytest.raises(MeasureError):
        model.transition_levels(inputs[:100], list(range(100)))


def test_ramp_that_starts_above_code_0():
    # moved left by 1.5 LSB: code 1 at 0 V, so levels start at T[2]
    inputs = ramp()
    levels = [(k - 1.5) * LSB for k in range(1, 256)]
    ks, found = model.transition_levels(inputs, codes_from_levels(inputs, levels))
    assert ks[0] == 2
    figures = model.static_figures(ks, found)
    assert figures["offset_lsb"] == pytest.approx(-1.5, abs=0.05)
    assert figures["first_code"] == 1


def test_transition_levels_need_a_uniform_ramp():
    inputs = ramp()
    inputs[10] += 1e-5
    with pytest.raises(MeasureError):
        model.transition_levels(inputs, codes_from_levels(inputs, [k * LSB for k in range(1, 256)]))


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
    parameters = model.model_parameters(transfer, 16.6e-6, comparator, -0.3e-3, integrator)
    assert parameters["REFERENCE_OFFSET"] == pytest.approx(1e-3)
    assert parameters["MIRROR_ERROR"] == pytest.approx(-2e-3)
    assert parameters["INPUT_OFFSET"] == pytest.approx(-5e-4)
    assert parameters["INPUT_ZERO_CURRENT"] == pytest.approx(3e-9)
    assert parameters["CAPACITANCE"] == pytest.approx(20.5e-12)
    assert parameters["CHARGE_PER_CHANGE"] == pytest.approx(-0.3e-15)
    assert parameters["COMPARATOR_DELAY"] == pytest.approx(2.5)
    assert parameters["COMPARATOR_OFFSET"] == pytest.approx(-3e-4)
    assert parameters["COMPARATOR_KICK"] == pytest.approx(3e-3)

    # the larger kick either way round
    comparator = {"decision_ns": 2.5, "kick_inp_mv": 3.0, "kick_inn_mv": 1.0}
    assert model.model_parameters(transfer, 16.6e-6, comparator, 0.0, integrator)["COMPARATOR_KICK"] == pytest.approx(3e-3)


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
