# Measurement tests

import cmath
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_columns(path, rows):
    with open(path, "w") as handle:
        for x, values in rows:
            handle.write(" ".join(f"{x:.8e} {value:.8e}" for value in values) + "\n")


# line fit

def test_line_fit_known_line():
    xs = [0.01 * k for k in range(1, 30)]
    slope, intercept = measure.line_fit(xs, [2.0 * x + 3.0 for x in xs])
    assert slope == pytest.approx(2.0, rel=1e-9)
    assert intercept == pytest.approx(3.0, rel=1e-9)


def test_x_intercept_sign():
    # current = 16.7 uA/V * (vin - 1 mV): the line crosses zero at +1 mV
    xs = [0.01 * k for k in range(1, 30)]
    slope, intercept = measure.line_fit(xs, [16.7e-6 * (x - 0.001) for x in xs])
    assert measure.x_intercept(slope, intercept) == pytest.approx(0.001, rel=1e-6)


def test_line_fit_rejects_short_or_flat_input():
    with pytest.raises(MeasureError):
        measure.line_fit([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.line_fit([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.line_fit([1.0, 2.0, 3.0], [1.0, 2.0])


# linearity

@pytest.mark.parametrize("sign", [1, -1])
def test_inl_finds_the_worst_point_either_sign(sign):
    # one point off by 10 nA on a 5 uA full scale: 0.2 % less the fit's share
    xs = [0.01 * k for k in range(1, 30)]
    ys = [x / 60e3 for x in xs]
    ys[14] += sign * 10e-9
    inl = measure.inl_percent(xs, ys, 0.3)
    residual = 10e-9 * (1 - 1 / 29)
    assert inl == pytest.approx(100 * residual / 5e-6, rel=0.02)


def test_inl_of_a_straight_line_is_zero():
    xs = [0.01 * k for k in range(1, 30)]
    assert measure.inl_percent(xs, [x / 60e3 for x in xs], 0.3) == pytest.approx(0, abs=1e-9)


# phase margin

def loop(frequencies, function):
    values = [function(2j * math.pi * f) for f in frequencies]
    return [v.real for v in values], [v.imag for v in values]


FREQUENCIES = [10 ** (k / 40) for k in range(80, 360)]


def test_phase_margin_two_poles():
    # 1000 / ((1 + s/w1)(1 + s/w2)) with poles at 1 kHz and 1 MHz: 51.9 degrees
    w1, w2 = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    re, im = loop(FREQUENCIES, lambda s: 1000 / ((1 + s / w1) * (1 + s / w2)))
    assert measure.phase_margin(FREQUENCIES, re, im) == pytest.approx(51.9, abs=0.3)


def test_phase_margin_single_pole():
    w1 = 2 * math.pi * 1e3
    re, im = loop(FREQUENCIES, lambda s: 1000 / (1 + s / w1))
    assert measure.phase_margin(FREQUENCIES, re, im) == pytest.approx(90.0, abs=0.2)


def test_phase_margin_past_180_degrees():
    # three poles give an unstable loop whose margin is negative
    w = 2 * math.pi * 1e4
    re, im = loop(FREQUENCIES, lambda s: 1000 / (1 + s / w) ** 3)
    assert measure.phase_margin(FREQUENCIES, re, im) < 0


def test_phase_margin_needs_a_crossing():
    w1 = 2 * math.pi * 1e3
    re, im = loop(FREQUENCIES, lambda s: 0.5 / (1 + s / w1))
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQUENCIES, re, im)


def test_crossover_two_poles():
    # |T| = 1 where f^2 (1 + f^2 / 1e12) = 1e12: f = 1 MHz * sqrt(0.618) = 786 kHz
    w1, w2 = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    re, im = loop(FREQUENCIES, lambda s: 1000 / ((1 + s / w1) * (1 + s / w2)))
    assert measure.crossover_frequency(FREQUENCIES, re, im) == pytest.approx(786.2e3, rel=0.005)


def test_crossover_single_pole():
    w1 = 2 * math.pi * 1e3
    re, im = loop(FREQUENCIES, lambda s: 1000 / (1 + s / w1))
    assert measure.crossover_frequency(FREQUENCIES, re, im) == pytest.approx(1e6, rel=0.005)


def test_crossover_needs_a_crossing():
    w1 = 2 * math.pi * 1e3
    re, im = loop(FREQUENCIES, lambda s: 0.5 / (1 + s / w1))
    with pytest.raises(MeasureError):
        measure.crossover_frequency(FREQUENCIES, re, im)
    re, im = loop(FREQUENCIES, lambda s: 1e9 / (1 + s / w1))
    with pytest.raises(MeasureError):
        measure.crossover_frequency(FREQUENCIES, re, im)


@pytest.mark.parametrize("dc,margin", [(4, 6.02), (16, -6.02)])
def test_gain_margin_three_poles(dc, margin):
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| = dc / 8
    w = 2 * math.pi * 1e4
    re, im = loop(FREQUENCIES, lambda s: dc / (1 + s / w) ** 3)
    assert measure.gain_margin(FREQUENCIES, re, im) == pytest.approx(margin, abs=0.05)


def test_gain_margin_needs_a_phase_crossing():
    w1 = 2 * math.pi * 1e3
    re, im = loop(FREQUENCIES, lambda s: 1000 / (1 + s / w1))
    with pytest.raises(MeasureError):
        measure.gain_margin(FREQUENCIES, re, im)


# Tian probe

def probe_readings(gain, loading):
    """Probe readings of a loop of voltage gain -gain, loaded by Zout * Yin = loading."""
    determinant = 1 + gain + loading
    return ((loading + gain) / determinant, -1 / determinant, loading / determinant)


@pytest.mark.parametrize("gain,loading,expected", [(10, 1, 5), (10, 0.25, 8), (10j, 0.5, 10j / 1.5)])
def test_tian_loop_gain_with_loading(gain, loading, expected):
    # the return ratio is gain / (1 + loading); voltage injection alone reads gain + loading
    v_return, v_forward, i_forward = probe_readings(gain, loading)
    found = measure.tian_loop_gain([v_return], [v_forward], [i_forward])[0]
    assert found == pytest.approx(expected, rel=1e-9)
    assert -v_return / v_forward == pytest.approx(gain + loading, rel=1e-9)


def test_tian_loop_gain_rejects_swapped_sides():
    v_return, v_forward, i_forward = probe_readings(10, 1)
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([v_forward], [v_return], [i_forward])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1 + 0j], [0j], [i_forward])


def write_tian(folder, gain, loading, closed=None):
    rows = []
    for f in FREQUENCIES:
        s = 2j * math.pi * f
        v_return, v_forward, i_forward = probe_readings(gain(s), loading)
        estimate = closed(s) if closed else gain(s) / (1 + loading)
        rows.append((f, [v_return.real, v_return.imag, v_forward.real, v_forward.imag,
                         i_forward.real, i_forward.imag, estimate.real, estimate.imag]))
    write_columns(os.path.join(folder, "tian.txt"), rows)


def two_poles(s):
    return 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))


def test_tian_report_agrees_with_its_estimate(tmp_path):
    write_tian(tmp_path, lambda s: 2 * two_poles(s), 1.0)
    figures = measure.report_tian(str(tmp_path))
    assert figures["pm_tian_deg"] == pytest.approx(51.9, abs=0.3)
    assert figures["crossover_tian_mhz"] == pytest.approx(0.7862, rel=0.005)
    assert figures["pm_difference_deg"] == pytest.approx(0, abs=1e-6)
    assert figures["crossover_ratio"] == pytest.approx(1, abs=1e-6)


def test_tian_report_difference_sign(tmp_path):
    # an estimate that misses the loading crosses over later, with less margin
    write_tian(tmp_path, two_poles, 1.0, closed=two_poles)
    figures = measure.report_tian(str(tmp_path))
    assert figures["pm_difference_deg"] > 5
    assert figures["crossover_ratio"] < 0.8


def test_tian_report_needs_its_columns(tmp_path):
    with pytest.raises(MeasureError):
        measure.report_tian(str(tmp_path))
    write_columns(tmp_path / "tian.txt", [(1e3, [1.0, 0.0, 0.0, 0.0, 0.1, 0.0])])
    with pytest.raises(MeasureError):
        measure.report_tian(str(tmp_path))


def test_tian_report_gain_margins(tmp_path):
    # gain 8 with loading 1 is a return ratio of 4 / (1 + s/w)^3, which is 1/2 at -180 degrees;
    # the estimate, 2 / (1 + s/w)^3, is 1/4 there
    w = 2 * math.pi * 1e4
    write_tian(tmp_path, lambda s: 8 / (1 + s / w) ** 3, 1.0, closed=lambda s: 2 / (1 + s / w) ** 3)
    figures = measure.report_tian(str(tmp_path))
    assert figures["gain_margin_tian_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["gain_margin_closed_db"] == pytest.approx(12.04, abs=0.05)


def test_stability_report_needs_its_columns(tmp_path):
    with pytest.raises(MeasureError):
        measure.report_stability(str(tmp_path))
    write_columns(tmp_path / "stability.txt", [(1e3, [1.0, 0.0, 1.0])])
    with pytest.raises(MeasureError):
        measure.report_stability(str(tmp_path))


def test_stability_report_names_each_loop(tmp_path):
    w1 = 2 * math.pi * 1e3
    single = [1000 / (1 + 2j * math.pi * f / w1) for f in FREQUENCIES]
    double = [two_poles(2j * math.pi * f) for f in FREQUENCIES]
    for first, second in [(single, double), (double, single)]:
        write_columns(tmp_path / "stability.txt",
                      [(f, [a.real, a.imag, b.real, b.imag]) for f, a, b in zip(FREQUENCIES, first, second)])
        figures = measure.report_stability(str(tmp_path))
        margins = {id(single): 90.0, id(double): 51.9}
        crossovers = {id(single): 1.0, id(double): 0.7862}
        assert figures["pm_input_deg"] == pytest.approx(margins[id(first)], abs=0.3)
        assert figures["pm_reference_deg"] == pytest.approx(margins[id(second)], abs=0.3)
        assert figures["crossover_input_mhz"] == pytest.approx(crossovers[id(first)], rel=0.005)
        assert figures["crossover_reference_mhz"] == pytest.approx(crossovers[id(second)], rel=0.005)
        assert not any(name.startswith("gain_margin") for name in figures)


# conversion records

def clocked_record(words, period=100e-9, high=1.2):
    """done pulses one period wide, each followed by its word on eight bit lines."""
    times, done, bits = [], [], [[] for _ in range(8)]
    step = period / 10
    for index, word in enumerate(words):
        start = (index + 1) * 3 * period
        for t, level, value in [(start - step, 0, None), (start, high, word), (start + period, high, word),
                                (start + period + step, 0, word)]:
            times.append(t)
            done.append(level)
            for weight in range(8):
                bits[weight].append(high if value is not None and value >> weight & 1 else 0)
    return times, done, bits


def test_codes_read_each_word_lsb_first():
    times, done, bits = clocked_record([64, 128, 255, 1])
    found = [word for _, word in measure.codes(times, done, bits, 0.6, 100e-9)]
    assert found == [64, 128, 255, 1]


def test_mean_of_a_square_wave():
    times = [0, 1e-6, 1e-6, 2e-6, 2e-6, 3e-6, 3e-6, 4e-6]
    values = [10e-6, 10e-6, 30e-6, 30e-6, 10e-6, 10e-6, 30e-6, 30e-6]
    assert measure.mean(times, values, 0, 4e-6) == pytest.approx(20e-6, rel=1e-9)
    assert measure.mean(times, values, 1.2e-6, 1.8e-6) == pytest.approx(30e-6, rel=1e-9)


def test_mean_outside_the_record_fails():
    with pytest.raises(MeasureError):
        measure.mean([0, 1e-6], [1, 1], 0, 2e-6)


# files

@pytest.mark.parametrize("name", ["garbled_columns.txt", "short_row.txt", "not_finite.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_columns(os.path.join(CASES, name), ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(str(tmp_path / "absent.txt"), ["a"])


# transfer report

def transfer_rows(gate_a_low=0.30, gate_b_low=0.33, gate_a_high=0.80, gate_b_high=0.78):
    rows = []
    for k in range(31):
        vin = 0.01 * k
        iin = max(0.0, (vin - 0.001) / 60e3)
        iref = vin / 60e3
        irev = 1.002 * iref
        gate_a = gate_a_low if k == 1 else gate_a_high if k == 29 else 0.5
        gate_b = gate_b_low if k == 1 else gate_b_high if k == 29 else 0.5
        rows.append((vin, [iin, iref, irev, gate_a, gate_b]))
    return rows


def test_transfer_report_known_answer(tmp_path):
    write_columns(tmp_path / "transfer.txt", transfer_rows())
    figures = measure.report_transfer(str(tmp_path))
    assert figures["slope_ratio"] == pytest.approx(1 / 1.002, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(1.0, rel=1e-4)
    assert figures["mirror_error_pct"] == pytest.approx(0.2, rel=1e-3)
    assert figures["inl_input_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["iin_zero_na"] == pytest.approx(0, abs=1e-9)
    # 256 (0.289 / 60k) / (1.002 * 0.3 / 60k) - 256 * 0.29 / 0.3 = -1.35 codes
    assert figures["fullscale_error_code"] == pytest.approx(256 * (0.289 / (1.002 * 0.3) - 0.29 / 0.3), abs=1e-6)
    assert figures["fullscale_error_code"] == pytest.approx(-1.3456, abs=1e-3)


@pytest.mark.parametrize("ratio", [0.998, 1.002])
def test_fullscale_error_sign_follows_the_mirror(ratio):
    # a reversal mirror that gives more than it takes lowers the code
    error = measure.fullscale_error(0.29 / 60e3, ratio * 0.3 / 60e3, 0.29)
    assert error == pytest.approx(256 * 0.29 / 0.3 * (1 / ratio - 1), rel=1e-6)
    assert (error < 0) == (ratio > 1)


def test_fullscale_error_needs_a_reversed_current():
    with pytest.raises(MeasureError):
        measure.fullscale_error(1e-6, 0.0, 0.29)


@pytest.mark.parametrize("a_low,b_low", [(0.30, 0.33), (0.33, 0.30)])
def test_transfer_report_takes_the_worst_gate(tmp_path, a_low, b_low):
    write_columns(tmp_path / "transfer.txt", transfer_rows(a_low, b_low, 0.80, 0.78))
    figures = measure.report_transfer(str(tmp_path))
    assert figures["gate_low_v"] == pytest.approx(0.30)
    write_columns(tmp_path / "transfer.txt", transfer_rows(a_low, b_low, 0.78, 0.80))
    assert measure.report_transfer(str(tmp_path))["gate_high_v"] == pytest.approx(0.80)


def test_transfer_report_needs_the_whole_sweep(tmp_path):
    write_columns(tmp_path / "transfer.txt", transfer_rows()[5:])
    with pytest.raises(MeasureError):
        measure.report_transfer(str(tmp_path))


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["transfer"]) == 1
    assert measure.main(["nothing"]) == 2


# conversion report

def conversion_rows(words, idd=(40e-6, 60e-6), clocks=256, en_rise=None, standby=None):
    """A done pulse at the end of each conversion; supply current steps after
    the first. With en_rise, en is low and the current standby before it."""
    period = 100e-9
    first = 5e-6 + clocks * period if en_rise is None else en_rise + 25e-6
    ends = [first + index * clocks * period for index in range(len(words))]

    def row(t, done, word, current):
        bits = [1.2 if word >> weight & 1 else 0 for weight in range(10)]
        en = 1.2 if en_rise is None or t >= en_rise else 0
        if en_rise is not None and t <= en_rise:
            current = standby
        return (t, [done] + bits + [-current, en])

    rows = [row(0.0, 0, 0, idd[0])]
    if en_rise is not None:
        rows += [row(en_rise - 1e-9, 0, 0, idd[0]), row(en_rise, 0, 0, idd[0]), row(en_rise + 1e-9, 0, 0, idd[0])]
    for index, (end, word) in enumerate(zip(ends, words)):
        current = idd[0] if index == 0 else idd[1]
        rows += [row(end - 1e-9, 0, word, current), row(end, 1.2, word, idd[1]),
                 row(end + period, 1.2, word, idd[1]), row(end + period + 1e-9, 0, word, idd[1])]
    rows.append(row(ends[-1] + 2e-6, 0, words[-1], idd[1]))
    return rows


def write_conversion(folder, words, vin=0.15, vref=0.3, supply_step=0, wake=0, resolution=0,
                     en_time=4e-6, standby=0.4e-6):
    clocks = 256 << resolution
    rows = conversion_rows(words, clocks=clocks, en_rise=en_time if wake else None, standby=standby)
    write_columns(os.path.join(folder, "conversion.txt"), rows)
    write_columns(os.path.join(folder, "conversion_inputs.txt"),
                  [(vin, [vin, vref, supply_step, wake, en_time, resolution])])


def test_conversion_report_known_answer(tmp_path):
    write_conversion(tmp_path, [128])
    figures = measure.report_conversion(str(tmp_path))
    assert figures["code"] == 128
    assert figures["code_error"] == pytest.approx(0, abs=1e-9)
    assert "step_change_code" not in figures
    assert "standby_ua" not in figures
    # the conversion draws 40 uA throughout, the time after it 60 uA
    assert figures["idd_ua"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("code,vin,error", [(108, 0.125, 1.3333), (105, 0.125, -1.6667), (248, 0.29, 0.5333)])
def test_conversion_code_error_sign(tmp_path, code, vin, error):
    write_conversion(tmp_path, [code], vin=vin)
    assert measure.report_conversion(str(tmp_path))["code_error"] == pytest.approx(error, abs=1e-4)


def test_conversion_code_error_scales_with_vref(tmp_path):
    # 128 codes at 0.15 V against a 0.6 V reference is 64 codes high
    write_conversion(tmp_path, [128], vin=0.15, vref=0.6)
    assert measure.report_conversion(str(tmp_path))["code_error"] == pytest.approx(64)


@pytest.mark.parametrize("resolution,code,error", [(1, 257, 1.0), (2, 510, -2.0)])
def test_conversion_code_error_at_more_bits(tmp_path, resolution, code, error):
    # 512 and 1024 clocks at 0.15 V are ideally 256 and 512
    write_conversion(tmp_path, [code], resolution=resolution)
    figures = measure.report_conversion(str(tmp_path))
    assert figures["code"] == code
    assert figures["code_error"] == pytest.approx(error, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(40, rel=1e-3)


def test_conversion_code_must_fit_its_resolution(tmp_path):
    write_conversion(tmp_path, [300], resolution=0)
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))


@pytest.mark.parametrize("second,change", [(126, -2), (131, 3)])
def test_conversion_supply_step_change(tmp_path, second, change):
    write_conversion(tmp_path, [128, second], supply_step=1)
    figures = measure.report_conversion(str(tmp_path))
    assert figures["step_change_code"] == change
    assert figures["code"] == 128
    assert figures["idd_ua"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("wake_code,difference", [(130, 2), (127, -1)])
def test_conversion_wake_up(tmp_path, wake_code, difference):
    # en rises at 4 us, the first code is done 25 us later; the code rows
    # read the second code
    write_conversion(tmp_path, [wake_code, 128], wake=1, en_time=4e-6, standby=0.4e-6)
    figures = measure.report_conversion(str(tmp_path))
    assert figures["code"] == 128
    assert figures["wake_code"] == wake_code
    assert figures["wake_code_difference"] == difference
    assert figures["wake_time_us"] == pytest.approx(25, abs=1e-3)
    assert figures["standby_ua"] == pytest.approx(0.4, rel=1e-3)
    # the second conversion draws 60 uA
    assert figures["idd_ua"] == pytest.approx(60, rel=1e-3)


def test_conversion_wake_up_needs_en(tmp_path):
    write_conversion(tmp_path, [128, 128], wake=1, en_time=4e-6)
    rows = conversion_rows([128, 128], en_rise=4e-6, standby=0.4e-6)
    # en never rises
    write_columns(tmp_path / "conversion.txt", [(t, values[:-1] + [0]) for t, values in rows])
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    # en rises too early for a standby window
    write_conversion(tmp_path, [128, 128], wake=1, en_time=1e-6)
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    # a wake-up run holds two conversions
    write_conversion(tmp_path, [128], wake=1)
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))


def test_conversion_report_needs_every_conversion(tmp_path):
    write_conversion(tmp_path, [128])
    rows = conversion_rows([128])
    write_columns(tmp_path / "conversion.txt", rows[:2])
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    # a supply step run must hold a second conversion
    write_conversion(tmp_path, [128], supply_step=1)
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    # and a plain run only one
    write_conversion(tmp_path, [128, 128])
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))


def test_conversion_report_needs_its_inputs(tmp_path):
    write_columns(tmp_path / "conversion.txt", conversion_rows([64, 128]))
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    write_columns(tmp_path / "conversion_inputs.txt", [(0.15, [0.15, 0.3, 0.5, 0, 4e-6, 0])])
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    write_columns(tmp_path / "conversion_inputs.txt", [(0.15, [0.15, 0.3, 0, 0, 4e-6, 3])])
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))
    # the old three-column record
    write_columns(tmp_path / "conversion_inputs.txt", [(0.15, [0.15, 0.3, 0])])
    with pytest.raises(MeasureError):
        measure.report_conversion(str(tmp_path))


# start-up

def write_startup(folder, running, kelvin, core, branch):
    write_columns(os.path.join(folder, "startup_op.txt"), [(1.0, [running, kelvin])])
    times = [1e-6 * step for step in range(61)]
    write_columns(os.path.join(folder, "startup.txt"), [(t, [core, branch]) for t in times])


def test_designed_bias_follows_temperature():
    assert measure.designed_bias(300.15) == pytest.approx(1.1e-6)
    assert measure.designed_bias(378.15) == pytest.approx(1.1e-6 * 1.414, rel=1e-3)


def test_startup_known_answer(tmp_path):
    write_startup(tmp_path, 1.1e-6, 300.15, 0.55e-6, 5.5e-9)
    figures = measure.report_startup(str(tmp_path))
    assert figures["bias_ratio"] == pytest.approx(0.5)
    assert figures["startup_share_pct"] == pytest.approx(1.0)
    assert figures["startup_na"] == pytest.approx(5.5)
    assert figures["bias_ua"] == pytest.approx(1.1)


def test_startup_cold_corner_inside_window(tmp_path):
    write_startup(tmp_path, 0.72e-6, 233.15, 0.72e-6, 1e-15)
    assert measure.report_startup(str(tmp_path))["bias_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("running", [1e-12, 0.5e-6, 2e-6])
def test_startup_reference_off_design_prints_no_ratio(tmp_path, running):
    write_startup(tmp_path, running, 300.15, running, 0.0)
    assert "bias_ratio" not in measure.report_startup(str(tmp_path))


def test_startup_core_off_still_prints_ratio(tmp_path):
    write_startup(tmp_path, 1.1e-6, 300.15, 6e-11, 3e-13)
    figures = measure.report_startup(str(tmp_path))
    assert figures["bias_ratio"] == pytest.approx(6e-11 / 1.1e-6)


def test_startup_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.report_startup(str(tmp_path))
    write_startup(tmp_path, 1.1e-6, 300.15, 1e-6, 0.0)
    with open(os.path.join(tmp_path, "startup.txt"), "a") as handle:
        handle.write("6.1e-05 1e-06 garbage\n")
    with pytest.raises(MeasureError):
        measure.report_startup(str(tmp_path))


def test_startup_temperature_in_celsius_fails(tmp_path):
    write_startup(tmp_path, 1.1e-6, 27.0, 1.1e-6, 0.0)
    with pytest.raises(MeasureError):
        measure.report_startup(str(tmp_path))



# comparator

STEP = 1e-10


def ramp(index, start):
    """0 before start, 1 one step after it."""
    return min(max(index - start, 0), 1)


def dip(index, start, depth):
    """Falls by depth over 0.3 ns from start and recovers over the next 9.7 ns."""
    if start <= index < start + 3:
        return -depth * (index - start) / 3
    if start + 3 <= index < start + 100:
        return -depth * (start + 100 - index) / 97
    return 0.0


def comparator_record(signs, delay_q=15, delay_qb=25, kicks_inp=None, kicks_inn=None, overdrive=1e-3, vdd=1.2):
    """Rising clock edges every 100 ns from 50 ns, in steps of 0.1 ns. The overdrive before edge k has the
    sign signs[k] and is set 15 ns after edge k - 1. An output rises delay steps after an edge that changes
    the decision, and the other one falls 2 ns later."""
    count = len(signs)
    kicks_inp = kicks_inp or [0.5e-3] * count
    kicks_inn = kicks_inn or [3e-3] * count
    edges = [500 + 1000 * k for k in range(count)]
    changes = [(edges[k], signs[k]) for k in range(1, count) if signs[k] != signs[k - 1]]
    rows = []
    for index in range(edges[-1] + 1000):
        clock = sum(ramp(index, edge) - ramp(index, edge + 500) for edge in edges)
        sign = signs[0]
        for k in range(1, count):
            if index >= edges[k - 1] + 150:
                sign = signs[k]
        inp = 0.6 + sign * overdrive + sum(dip(index, edge, kick) for edge, kick in zip(edges, kicks_inp))
        inn = 0.6 + sum(dip(index, edge, kick) for edge, kick in zip(edges, kicks_inn))

        q = 1.0 if signs[0] > 0 else 0.0
        for edge, decision in changes:
            if decision > 0:
                q += ramp(index, edge + delay_q)
            else:
                q -= ramp(index, edge + delay_qb + 20)
        qb = 1.0 if signs[0] < 0 else 0.0
        for edge, decision in changes:
            if decision < 0:
                qb += ramp(index, edge + delay_qb)
            else:
                qb -= ramp(index, edge + delay_q + 20)
        rows.append((index * STEP, [vdd * clock, inp, inn, vdd * q, vdd * qb]))
    return rows


SIGNS = [1, 1, 1, 1, -1, -1, -1, 1, -1, 1, -1]


def write_comparator(folder, rows, vdd=1.2, overdrive=1e-3):
    write_columns(os.path.join(folder, "comparator.txt"), rows)
    write_columns(os.path.join(folder, "comparator_inputs.txt"), [(0.0, [vdd, overdrive])])


def test_comparator_known_answer(tmp_path):
    write_comparator(tmp_path, comparator_record(SIGNS))
    figures = measure.report_comparator(str(tmp_path))
    assert figures["decision_ns"] == pytest.approx(2.5, abs=1e-6)
    assert figures["kick_inp_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["kick_inn_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["wrong_decisions"] == 0


@pytest.mark.parametrize("delay_q,delay_qb", [(15, 40), (40, 15)])
def test_comparator_takes_the_slower_polarity(tmp_path, delay_q, delay_qb):
    write_comparator(tmp_path, comparator_record(SIGNS, delay_q, delay_qb))
    assert measure.report_comparator(str(tmp_path))["decision_ns"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("worst", [2, 5])
def test_comparator_takes_the_largest_kick(tmp_path, worst):
    # a 7 mV dip on inn and a 2 mV dip on inp, each at one edge of a steady period, once with each sign
    kicks_inn = [3e-3] * len(SIGNS)
    kicks_inp = [0.5e-3] * len(SIGNS)
    kicks_inn[worst] = 7e-3
    kicks_inp[7 - worst] = 2e-3
    write_comparator(tmp_path, comparator_record(SIGNS, kicks_inp=kicks_inp, kicks_inn=kicks_inn))
    figures = measure.report_comparator(str(tmp_path))
    assert figures["kick_inn_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["kick_inp_mv"] == pytest.approx(2.0, abs=1e-6)


def test_comparator_swapped_outputs_give_no_decision_time(tmp_path):
    rows = [(t, [clock, inp, inn, qb, q]) for t, (clock, inp, inn, q, qb) in comparator_record(SIGNS)]
    write_comparator(tmp_path, rows)
    figures = measure.report_comparator(str(tmp_path))
    assert "decision_ns" not in figures
    assert figures["wrong_decisions"] == len(SIGNS) - 3


def test_comparator_overdrive_must_match_its_setting(tmp_path):
    write_comparator(tmp_path, comparator_record(SIGNS, overdrive=2e-3))
    with pytest.raises(MeasureError):
        measure.report_comparator(str(tmp_path))


def test_comparator_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.report_comparator(str(tmp_path))
    write_comparator(tmp_path, comparator_record(SIGNS), vdd=0.0)
    with pytest.raises(MeasureError):
        measure.report_comparator(str(tmp_path))
    write_comparator(tmp_path, comparator_record(SIGNS))
    with open(os.path.join(tmp_path, "comparator.txt"), "a") as handle:
        handle.write("2e-06 1.2 0.6 0.6 garbage\n")
    with pytest.raises(MeasureError):
        measure.report_comparator(str(tmp_path))


def test_comparator_needs_steady_periods_and_edges(tmp_path):
    write_comparator(tmp_path, comparator_record([1, 1, 1, -1, 1, -1, 1]))
    with pytest.raises(MeasureError):
        measure.report_comparator(str(tmp_path))
    write_comparator(tmp_path, comparator_record([1, 1, 1, 1]))
    with pytest.raises(MeasureError):
        measure.report_comparator(str(tmp_path))


# integrator report

PERIOD = 100e-9
SPAN_A = [1, 1, 0, 0, 0, 0, 1, 1] * 8 + [0]
SPAN_B = [1, 0] * 16 + [0, 1] * 16 + [0]
DECISIONS = [1, 0] + SPAN_A + SPAN_B + [1, 0] + [1, 0]
SAMPLES = [2 + len(SPAN_A) * k for k in (0, 1)] + [2 + 2 * len(SPAN_A) + 2 * k for k in range(3)]


def integrator_rows(per_change=2e-15, capacitance=20e-12, probe=0.25e-12, spikes=(0.05, 0.05), decisions=DECISIONS):
    """int, irev and q of a bench whose every change adds per_change to int, with the probe in the last period."""
    iref = 5e-6
    iin = iref * 32 / 65
    rows, level, previous = [], 0.6, 0
    for index, decision in enumerate(decisions):
        changed = decision != previous
        if changed:
            level += per_change / capacitance
        spike = spikes[0] if index < SAMPLES[1] else spikes[1]
        slope = (iin - iref * decision) / capacitance
        for offset in [0, 1e-9, 3e-9, 50e-9, 51e-9, PERIOD - 1e-9]:
            step = probe / capacitance if index == len(decisions) - 1 and offset > 50e-9 else 0.0
            irev = 0.57 + (spike if changed and offset == 1e-9 else 0.0)
            q = 1.2 * (decision if offset > 0 else previous)
            rows.append((index * PERIOD + offset, [level + slope * offset + step, irev, q]))
        level += slope * PERIOD
        previous = decision
    rows.append((len(decisions) * PERIOD, [level + probe / capacitance, 0.57, 1.2 * previous]))
    return rows


def write_integrator(folder, rows, samples=None, charge=0.25e-12):
    if samples is None:
        samples = [index * PERIOD - 10e-9 for index in SAMPLES]
    write_columns(os.path.join(folder, "integrator.txt"), rows)
    write_columns(os.path.join(folder, "integrator_inputs.txt"), [(samples[0], samples + [charge])])


@pytest.mark.parametrize("per_change", [2e-15, -0.7e-15])
def test_integrator_known_charge_and_sign(tmp_path, per_change):
    write_integrator(tmp_path, integrator_rows(per_change=per_change))
    figures = measure.report_integrator(str(tmp_path))
    assert figures["changes_a"] == 18 and figures["changes_b"] == 64
    assert figures["charge_per_change_fc"] == pytest.approx(1e15 * per_change, rel=1e-3)
    assert figures["c_int_pf"] == pytest.approx(20, rel=1e-6)


def test_integrator_capacitance_comes_from_the_probe(tmp_path):
    # the same steps read against twice the probe charge are twice the capacitance and charge
    write_integrator(tmp_path, integrator_rows(per_change=1e-15), charge=0.5e-12)
    figures = measure.report_integrator(str(tmp_path))
    assert figures["c_int_pf"] == pytest.approx(40, rel=1e-6)
    assert figures["charge_per_change_fc"] == pytest.approx(2.0, rel=1e-3)


def test_integrator_charge_on_a_smaller_capacitor(tmp_path):
    write_integrator(tmp_path, integrator_rows(per_change=1e-15, capacitance=10e-12))
    figures = measure.report_integrator(str(tmp_path))
    assert figures["c_int_pf"] == pytest.approx(10, rel=1e-6)
    assert figures["charge_per_change_fc"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("spikes", [(0.03, 0.08), (0.08, 0.03)])
def test_integrator_takes_the_largest_swing(tmp_path, spikes):
    write_integrator(tmp_path, integrator_rows(spikes=spikes))
    assert measure.report_integrator(str(tmp_path))["irev_swing_mv"] == pytest.approx(80, rel=1e-6)


def test_integrator_needs_equal_high_time(tmp_path):
    span_b = [1, 0] * 15 + [1, 1, 1, 0] + [0, 1] * 15 + [0]
    write_integrator(tmp_path, integrator_rows(decisions=[1, 0] + SPAN_A + span_b + [1, 0] + [1, 0]))
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))


def test_integrator_needs_different_changes(tmp_path):
    write_integrator(tmp_path, integrator_rows(decisions=[1, 0] + SPAN_A + SPAN_A + [1, 0] + [1, 0]))
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))


def test_integrator_needs_matching_probe_spans(tmp_path):
    write_integrator(tmp_path, integrator_rows(decisions=[1, 0] + SPAN_A + SPAN_B + [1, 0] + [0, 1]))
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))


def test_integrator_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))
    rows = integrator_rows()
    write_integrator(tmp_path, rows, charge=20.0)
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))
    write_integrator(tmp_path, rows, charge=-0.25e-12)
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))
    samples = [index * PERIOD - 10e-9 for index in SAMPLES]
    write_integrator(tmp_path, rows, samples=[samples[1], samples[0]] + samples[2:])
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))
    write_integrator(tmp_path, integrator_rows(probe=0.0))
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))
    write_integrator(tmp_path, rows)
    with open(os.path.join(tmp_path, "integrator.txt"), "a") as handle:
        handle.write("1.6e-05 0.6 1.6e-05 0.57 1.6e-05\n")
    with pytest.raises(MeasureError):
        measure.report_integrator(str(tmp_path))


# noise

NOISE_CASES = os.path.join(CASES, "noise")
SWEEP = [10 ** (k / 20) for k in range(161)]
CONVERSION_TIME = 25.6e-6


def write_noise(folder, input_density, reference_density, vin=0.15, vref=0.3, irev=5e-6, resistance=60e3,
                kelvin=300.15, devices="devices.txt"):
    """Operating point, both densities over 1 Hz to 100 MHz, and a device listing from the cases."""
    write_columns(os.path.join(folder, "noise_op.txt"),
                  [(1.2, [vin, vref, vin / resistance, irev, resistance, kelvin])])
    write_columns(os.path.join(folder, "noise.txt"),
                  [(f, [input_density(f), reference_density(f)]) for f in SWEEP])
    with open(os.path.join(NOISE_CASES, devices)) as source:
        text = source.read()
    with open(os.path.join(folder, "noise_devices.txt"), "w") as handle:
        handle.write(text)


def white(level):
    return lambda f: level


def test_sinc_weight_known_points():
    # compare ratios, since approx's absolute tolerance would pass any value near T^2
    def weight(cycles):
        return measure.sinc_weight(cycles / CONVERSION_TIME, CONVERSION_TIME) / CONVERSION_TIME ** 2

    assert weight(0) == pytest.approx(1, rel=1e-9)
    assert weight(1) == pytest.approx(0, abs=1e-12)
    assert weight(0.5) == pytest.approx((2 / math.pi) ** 2, rel=1e-9)


@pytest.mark.parametrize("level", [1e-24, 3.7e-22])
def test_white_noise_charge_is_sqrt_of_s_t_over_2(level):
    # one-sided white density S over T: sigma_Q^2 = S T / 2, so 1 % catches a factor of 2 in the variance
    variance = measure.charge_variance(SWEEP, [level] * len(SWEEP), CONVERSION_TIME)
    assert math.sqrt(variance / (level * CONVERSION_TIME / 2)) == pytest.approx(1, rel=0.01)


def test_charge_variance_of_slow_noise_is_t_squared():
    # a density that falls off far below 1/T integrates with the weight T^2
    density = [1e-20 / (1 + (f / 100) ** 4) for f in SWEEP]
    band = sum(measure.power_law_area(f0, f1, s0, s1)
               for f0, f1, s0, s1 in zip(SWEEP, SWEEP[1:], density, density[1:]))
    variance = measure.charge_variance(SWEEP, density, CONVERSION_TIME)
    assert variance / (band * CONVERSION_TIME ** 2) == pytest.approx(1, rel=0.01)


def test_charge_variance_rejects_bad_densities():
    with pytest.raises(MeasureError):
        measure.charge_variance(SWEEP, [1e-24] * (len(SWEEP) - 1), CONVERSION_TIME)
    with pytest.raises(MeasureError):
        measure.charge_variance(SWEEP, [1e-24] * 80 + [0.0] + [1e-24] * 80, CONVERSION_TIME)
    with pytest.raises(MeasureError):
        measure.charge_variance(SWEEP[::-1], [1e-24] * len(SWEEP), CONVERSION_TIME)


def test_noise_report_known_answer(tmp_path):
    write_noise(tmp_path, white(4e-24), white(6e-24))
    figures = measure.report_noise(str(tmp_path))
    step = 5e-6 * 100e-9
    expected = math.sqrt((4e-24 + 0.5 * 6e-24) * CONVERSION_TIME / 2) / step
    assert figures["code_noise_lsb"] == pytest.approx(expected, rel=0.01)
    assert figures["code_noise_input_lsb"] == pytest.approx(math.sqrt(4e-24 * CONVERSION_TIME / 2) / step, rel=0.01)
    assert figures["input_white_pa"] == pytest.approx(2.0, rel=1e-6)
    assert figures["reference_white_pa"] == pytest.approx(math.sqrt(6), rel=1e-6)
    thermal = 4 * 1.380649e-23 * 300.15 / 60e3
    assert figures["resistor_thermal_pa"] == pytest.approx(1e12 * math.sqrt(thermal), rel=1e-6)
    assert figures["resistor_share"] == pytest.approx(thermal / 4e-24, rel=1e-6)
    # eight core resistors of 2.5e-26 against 2e-24; the bias cell's resistor and the generators are left out
    assert figures["resistor_device_share"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("vin", [0.075, 0.15, 0.3])
def test_noise_report_weights_the_reference_by_its_duty(tmp_path, vin):
    write_noise(tmp_path, white(1e-24), white(8e-24), vin=vin)
    figures = measure.report_noise(str(tmp_path))
    step = 5e-6 * 100e-9
    duty = vin / 0.3
    assert figures["duty"] == pytest.approx(duty)
    assert figures["code_noise_reference_lsb"] == pytest.approx(
        math.sqrt(duty * 8e-24 * CONVERSION_TIME / 2) / step, rel=0.01)
    assert figures["code_noise_lsb"] ** 2 == pytest.approx(
        figures["code_noise_input_lsb"] ** 2 + figures["code_noise_reference_lsb"] ** 2, rel=1e-9)


def test_noise_report_scales_with_the_reversed_current(tmp_path):
    write_noise(tmp_path, white(4e-24), white(6e-24), irev=5e-6)
    first = measure.report_noise(str(tmp_path))["code_noise_lsb"]
    write_noise(tmp_path, white(4e-24), white(6e-24), irev=10e-6)
    assert measure.report_noise(str(tmp_path))["code_noise_lsb"] == pytest.approx(first / 2, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_op.txt", "noise.txt", "noise_devices.txt"])
def test_noise_report_missing_file_fails(tmp_path, name):
    write_noise(tmp_path, white(4e-24), white(6e-24))
    os.remove(os.path.join(tmp_path, name))
    with pytest.raises(MeasureError):
        measure.report_noise(str(tmp_path))


def test_noise_report_garbled_spectrum_fails(tmp_path):
    write_noise(tmp_path, white(4e-24), white(6e-24))
    with open(os.path.join(NOISE_CASES, "garbled_noise.txt")) as source:
        text = source.read()
    with open(os.path.join(tmp_path, "noise.txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(MeasureError):
        measure.report_noise(str(tmp_path))


@pytest.mark.parametrize("devices", ["devices_garbled.txt", "devices_without_resistors.txt"])
def test_noise_report_garbled_device_listing_fails(tmp_path, devices):
    write_noise(tmp_path, white(4e-24), white(6e-24), devices=devices)
    with pytest.raises(MeasureError):
        measure.report_noise(str(tmp_path))


@pytest.mark.parametrize("settings", [{"kelvin": 27.0}, {"vin": 0.4}, {"irev": 0.0}, {"resistance": -60e3}])
def test_noise_report_rejects_a_wrong_operating_point(tmp_path, settings):
    write_noise(tmp_path, white(4e-24), white(6e-24), **settings)
    with pytest.raises(MeasureError):
        measure.report_noise(str(tmp_path))


def test_noise_report_needs_the_conversion_band(tmp_path):
    write_noise(tmp_path, white(4e-24), white(6e-24))
    rows = [(f, [4e-24, 6e-24]) for f in SWEEP if 1e3 <= f <= 1e6]
    write_columns(tmp_path / "noise.txt", rows)
    with pytest.raises(MeasureError):
        measure.report_noise(str(tmp_path))


def test_noise_report_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 1
