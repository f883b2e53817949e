#!/usr/bin/env python3
"""Bench measurements"""

import bisect
import math
import os
import re
import sys


class MeasureError(Exception):
    pass


# reading ngspice wrdata files

def read_columns(path, names):
    """Read a wrdata file (x, y pairs per vector) into named columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    columns = {"x": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    return columns


# straight line and linearity

def line_fit(xs, ys):
    """Least-squares line; returns (slope, intercept)."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError("a line fit needs at least three points and equal lengths")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("a line fit needs more than one x value")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def x_intercept(slope, intercept):
    """Input at which the fitted line crosses zero."""
    if slope == 0:
        raise MeasureError("zero slope has no intercept")
    return -intercept / slope


def inl_percent(xs, ys, full_scale):
    """Largest distance from the best-fit line, in percent of slope times full scale."""
    slope, intercept = line_fit(xs, ys)
    if slope == 0:
        raise MeasureError("zero slope")
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(xs, ys))
    return 100.0 * worst / abs(slope * full_scale)


# loop gain

def loop_magnitudes(frequencies, gain_real, gain_imag):
    """Magnitudes of a loop gain that starts above one, after checking its columns."""
    if not (len(frequencies) == len(gain_real) == len(gain_imag)) or len(frequencies) < 2:
        raise MeasureError("loop gain needs matching frequency, real and imaginary columns")
    magnitudes = [math.hypot(re, im) for re, im in zip(gain_real, gain_imag)]
    if magnitudes[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    return magnitudes


def unwrapped_phases(gain_real, gain_imag):
    """Loop-gain phase in degrees, unwrapped point by point."""
    phases = [math.degrees(math.atan2(gain_imag[0], gain_real[0]))]
    for re, im in zip(gain_real[1:], gain_imag[1:]):
        phase = math.degrees(math.atan2(im, re))
        while phase - phases[-1] > 180:
            phase -= 360
        while phase - phases[-1] < -180:
            phase += 360
        phases.append(phase)
    return phases


def phase_margin(frequencies, gain_real, gain_imag):
    """Phase margin in degrees at the first unity crossing of the loop gain."""
    magnitudes = loop_magnitudes(frequencies, gain_real, gain_imag)
    phases = unwrapped_phases(gain_real, gain_imag)

    for index in range(1, len(frequencies)):
        low, high = magnitudes[index - 1], magnitudes[index]
        if high <= 1 < low:
            share = math.log(low) / (math.log(low) - math.log(high)) if high > 0 else 1.0
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180.0 + phase
    raise MeasureError("loop gain never crosses one")


def crossover_frequency(frequencies, gain_real, gain_imag):
    """Frequency of the first unity crossing of the loop gain, interpolated on log scales."""
    magnitudes = loop_magnitudes(frequencies, gain_real, gain_imag)
    for index in range(1, len(frequencies)):
        low, high = magnitudes[index - 1], magnitudes[index]
        if high <= 1 < low:
            if high <= 0 or frequencies[index - 1] <= 0:
                return frequencies[index]
            share = math.log(low) / (math.log(low) - math.log(high))
            span = math.log(frequencies[index] / frequencies[index - 1])
            return frequencies[index - 1] * math.exp(share * span)
    raise MeasureError("loop gain never crosses one")


def gain_margin(frequencies, gain_real, gain_imag):
    """Gain margin in dB where the unwrapped phase first falls through -180 degrees."""
    if not (len(frequencies) == len(gain_real) == len(gain_imag)) or len(frequencies) < 2:
        raise MeasureError("loop gain needs matching frequency, real and imaginary columns")
    phases = unwrapped_phases(gain_real, gain_imag)
    for index in range(1, len(frequencies)):
        before, after = phases[index - 1], phases[index]
        if before > -180 >= after:
            share = (before + 180) / (before - after)
            low = math.hypot(gain_real[index - 1], gain_imag[index - 1])
            high = math.hypot(gain_real[index], gain_imag[index])
            if low <= 0 or high <= 0:
                raise MeasureError("loop gain is zero at the phase crossing")
            magnitude = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            return -20 * math.log10(magnitude)
    raise MeasureError("loop phase never reaches -180 degrees")


def tian_loop_gain(return_voltage, forward_voltage, forward_current):
    """Loop gain from a Tian probe, after Middlebrook's double injection.

    return_voltage and forward_voltage are the complex voltages on the two sides
    of the series probe under voltage injection (they differ by the injected
    1 V); forward_current is the current through the probe towards the forward
    side under a 1 A shunt injection at the return side.
    """
    gains = []
    for v_return, v_forward, i_forward in zip(return_voltage, forward_voltage, forward_current):
        if abs(v_return - v_forward - 1) > 1e-3:
            raise MeasureError("the probe sides must differ by the injected 1 V")
        if v_forward == 0 or i_forward == 0:
            raise MeasureError("the probe reads zero on its forward side")
        voltage_gain = -v_return / v_forward
        current_gain = (1 - i_forward) / i_forward
        denominator = voltage_gain + current_gain + 2
        if denominator == 0:
            raise MeasureError("the probe readings give no finite loop gain")
        gains.append((voltage_gain * current_gain - 1) / denominator)
    return gains


# conversion records

def edges(times, values, threshold, rising=True):
    """Times at which a waveform crosses the threshold in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def codes(times, done, bits, threshold, clock_period):
    """Codes read half a clock after each rising edge of done; bits are listed LSB first."""
    found = []
    for edge in edges(times, done, threshold):
        when = edge + clock_period / 2
        if when > times[-1]:
            break
        word = 0
        for weight, bit in enumerate(bits):
            if value_at(times, bit, when) > threshold:
                word |= 1 << weight
        found.append((edge, word))
    return found


def mean(times, values, start, stop):
    """Time average of a waveform over a window (trapezoids)."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# bench reports

FULL_SCALE = 0.3
CONVERSION_CLOCKS = 256


def fullscale_error(input_current, reversed_current, vin):
    """Static code error at vin: 256 Iin(vin) / Irev(vref), less the ideal 256 vin / vref."""
    if reversed_current <= 0:
        raise MeasureError("the reversed reference current is not positive")
    return CONVERSION_CLOCKS * (input_current / reversed_current - vin / FULL_SCALE)


def report_transfer(folder):
    """Figures of the transfer bench: fits from 0.01 to 0.29 V, current at 0 V."""
    data = read_columns(os.path.join(folder, "transfer.txt"), ["iin", "iref", "irev", "gate_a", "gate_b"])
    inputs = [round(x, 6) for x in data["x"]]
    if any(point not in inputs for point in (0.0, 0.01, 0.29, FULL_SCALE)):
        raise MeasureError("transfer.txt must hold the sweep from 0 to 0.3 V")
    span = [index for index, x in enumerate(inputs) if 0.01 - 1e-9 <= x <= 0.29 + 1e-9]
    xs = [data["x"][index] for index in span]

    def fit(name):
        return line_fit(xs, [data[name][index] for index in span])

    slope_in, intercept_in = fit("iin")
    slope_ref, intercept_ref = fit("iref")
    slope_rev, _ = fit("irev")
    if slope_in <= 0 or slope_ref <= 0 or slope_rev <= 0:
        raise MeasureError("a converter current does not rise with its input")
    zero = inputs.index(0.0)
    low, high = inputs.index(0.01), inputs.index(0.29)
    top = inputs.index(FULL_SCALE)
    figures = {
        "slope_ratio": slope_in / slope_rev,
        "offset_mv": 1000 * x_intercept(slope_in, intercept_in),
        "inl_input_pct": inl_percent(xs, [data["iin"][index] for index in span], FULL_SCALE),
        "inl_reference_pct": inl_percent(xs, [data["iref"][index] for index in span], FULL_SCALE),
        "offset_reference_mv": 1000 * x_intercept(slope_ref, intercept_ref),
        "mirror_error_pct": 100 * (slope_rev / slope_ref - 1),
        "iin_zero_na": 1e9 * abs(data["iin"][zero]),
        "gate_low_v": min(data["gate_a"][low], data["gate_b"][low]),
        "gate_high_v": max(data["gate_a"][high], data["gate_b"][high]),
        "fullscale_error_code": fullscale_error(data["iin"][high], data["irev"][top], data["x"][high]),
    }
    return figures


def loop_figures(frequencies, gain_real, gain_imag, suffix):
    """Phase margin and crossover of one loop, named with a suffix."""
    return {
        f"pm_{suffix}_deg": phase_margin(frequencies, gain_real, gain_imag),
        f"crossover_{suffix}_mhz": 1e-6 * crossover_frequency(frequencies, gain_real, gain_imag),
    }


def report_stability(folder):
    """Phase margins and crossovers of both converter loops.

    The closed-loop estimate takes the OTA as a pure difference amplifier. Its
    gain margin reads 1 to 5 dB low against a Tian probe, so gain margins
    come from the tian bench alone.
    """
    data = read_columns(os.path.join(folder, "stability.txt"), ["re_a", "im_a", "re_b", "im_b"])
    figures = loop_figures(data["x"], data["re_a"], data["im_a"], "input")
    figures.update(loop_figures(data["x"], data["re_b"], data["im_b"], "reference"))
    return figures


def report_tian(folder):
    """Input converter loop by the Tian probe, beside the closed-loop estimate at the same point."""
    names = ["vx_re", "vx_im", "vy_re", "vy_im", "i_re", "i_im", "cl_re", "cl_im"]
    data = read_columns(os.path.join(folder, "tian.txt"), names)
    gains = tian_loop_gain([complex(re, im) for re, im in zip(data["vx_re"], data["vx_im"])],
                           [complex(re, im) for re, im in zip(data["vy_re"], data["vy_im"])],
                           [complex(re, im) for re, im in zip(data["i_re"], data["i_im"])])
    loops = {"tian": ([g.real for g in gains], [g.imag for g in gains]),
             "closed": (data["cl_re"], data["cl_im"])}
    figures = {}
    for suffix, (real, imag) in loops.items():
        figures.update(loop_figures(data["x"], real, imag, suffix))
    figures["pm_difference_deg"] = figures["pm_tian_deg"] - figures["pm_closed_deg"]
    figures["crossover_ratio"] = figures["crossover_tian_mhz"] / figures["crossover_closed_mhz"]

    # gain margins, where the phase reaches -180 degrees within the sweep
    for suffix, (real, imag) in loops.items():
        try:
            figures[f"gain_margin_{suffix}_db"] = gain_margin(data["x"], real, imag)
        except MeasureError as error:
            print(f"{suffix} loop: {error}, so no gain margin")
    return figures


CLOCK_PERIOD = 100e-9
CODE_BITS = 10

# standby current: the mean over the last 2 us before en rises, 2 us after
# the run starts powered down
STANDBY_SPAN = 2e-6
STANDBY_START = 2e-6


def report_conversion(folder):
    """The first code after reset, its error from 2^bits vin/vref and the
    supply current over it; with a supply step, the second code less the
    first. A wake-up run starts powered down: its first code follows en's
    rise, and the code of the conversion after the channel-change reset is
    the one that the code rows read."""
    names = ["vin", "vref", "supply_step", "wake", "en_time", "resolution"]
    inputs = read_columns(os.path.join(folder, "conversion_inputs.txt"), names)
    vin, vref, supply_step, wake, en_time, resolution = (inputs[name][0] for name in names)
    if vref <= 0 or supply_step not in (0, 1) or wake not in (0, 1) or resolution not in (0, 1, 2):
        raise MeasureError(f"conversion_inputs.txt: vref {vref:g}, supply_step {supply_step:g}, "
                           f"wake {wake:g}, resolution {resolution:g}")
    if wake and supply_step:
        raise MeasureError("conversion_inputs.txt: a wake-up run holds no supply step")
    clocks = CONVERSION_CLOCKS << int(resolution)
    names = ["done"] + [f"c{weight}" for weight in range(CODE_BITS)] + ["idd", "en"]
    data = read_columns(os.path.join(folder, "conversion.txt"), names)
    times = data["x"]
    threshold = max(data["done"]) / 2
    if threshold < 0.3:
        raise MeasureError("done never rises")
    found = codes(times, data["done"], [data[f"c{weight}"] for weight in range(CODE_BITS)], threshold, CLOCK_PERIOD)
    expected = 1 + int(supply_step) + int(wake)
    if len(found) != expected:
        raise MeasureError(f"expected {expected} conversions, found {len(found)}")
    end, code = found[-1] if wake else found[0]
    if code >= clocks:
        raise MeasureError(f"code {code} of a {clocks}-clock conversion")
    start = end - clocks * CLOCK_PERIOD
    figures = {
        "code": code,
        "code_error": code - clocks * vin / vref,
        "idd_ua": -1e6 * mean(times, data["idd"], start, end),
    }
    if supply_step:
        figures["step_change_code"] = found[1][1] - code
    if wake:
        rises = edges(times, data["en"], threshold)
        if len(rises) != 1 or abs(rises[0] - en_time) > CLOCK_PERIOD:
            raise MeasureError(f"en rises {len(rises)} times, expected once at {en_time:g} s")
        if en_time < STANDBY_START + STANDBY_SPAN:
            raise MeasureError(f"en rises at {en_time:g} s, before the standby window ends")
        wake_end, wake_code = found[0]
        figures.update({
            "standby_ua": -1e6 * mean(times, data["idd"], en_time - STANDBY_SPAN, en_time),
            "wake_code": wake_code,
            "wake_code_difference": wake_code - code,
            "wake_time_us": 1e6 * (wake_end - rises[0]),
        })
    return figures


DESIGNED_BIAS = 1.1e-6
DESIGN_KELVIN = 300.15
BIAS_WINDOW = 0.25
STARTUP_SAMPLE = 30e-6


def designed_bias(kelvin):
    """Designed bias current: the beta multiplier follows T^1.5 over the corners."""
    return DESIGNED_BIAS * (kelvin / DESIGN_KELVIN) ** 1.5


def report_startup(folder):
    """Bias current after the ramp over its reference operating point, and the start-up branch."""
    point = read_columns(os.path.join(folder, "startup_op.txt"), ["bias", "kelvin"])
    running, kelvin = point["bias"][0], point["kelvin"][0]
    if not 200 < kelvin < 450:
        raise MeasureError(f"temperature of {kelvin:g} K is not a corner's")
    data = read_columns(os.path.join(folder, "startup.txt"), ["bias", "branch"])
    core = value_at(data["x"], data["bias"], STARTUP_SAMPLE)
    branch = abs(value_at(data["x"], data["branch"], STARTUP_SAMPLE))
    figures = {"bias_ua": 1e6 * running, "startup_na": 1e9 * branch}
    if core > 0:
        figures["startup_share_pct"] = 100 * branch / core

    # A reference point far from the designed current is the zero-current state.
    deviation = running / designed_bias(kelvin) - 1
    if abs(deviation) <= BIAS_WINDOW:
        figures["bias_ratio"] = core / running
    else:
        print(f"reference point is {100 * deviation:+.0f} % from the designed current: no bias_ratio")
    return figures


def excursion(times, values, start, stop):
    """Largest distance of a waveform from its value at start, up to stop."""
    reference = value_at(times, values, start)
    inside = [value for t, value in zip(times, values) if start < t < stop]
    inside.append(value_at(times, values, stop))
    return max(abs(value - reference) for value in inside)


COMPARATOR_LEAD = 2e-9
COMPARATOR_SETTLE_EDGES = 2
OVERDRIVE_TOLERANCE = 0.3


def report_comparator(folder):
    """Decision time at the set overdrive, worse polarity, and the kick on each input with a steady decision."""
    inputs = read_columns(os.path.join(folder, "comparator_inputs.txt"), ["vdd", "overdrive"])
    vdd, overdrive = inputs["vdd"][0], inputs["overdrive"][0]
    if not 1.0 < vdd < 1.4 or not 0 < overdrive < 0.01:
        raise MeasureError(f"comparator_inputs.txt: vdd {vdd:g}, overdrive {overdrive:g}")
    data = read_columns(os.path.join(folder, "comparator.txt"), ["clk", "inp", "inn", "q", "qb"])
    times = data["x"]
    threshold = vdd / 2
    clock = edges(times, data["clk"], threshold)[COMPARATOR_SETTLE_EDGES:]
    if len(clock) < 3:
        raise MeasureError(f"{len(clock)} clock edges after settling, expected at least 3")

    # overdrive just before each edge
    signs = []
    for edge in clock:
        before = edge - COMPARATOR_LEAD
        difference = value_at(times, data["inp"], before) - value_at(times, data["inn"], before)
        if abs(abs(difference) - overdrive) > OVERDRIVE_TOLERANCE * overdrive:
            raise MeasureError(f"inputs differ by {1e3 * difference:.3f} mV before the edge at {edge:g} s")
        signs.append(1 if difference > 0 else -1)

    rises = {"q": edges(times, data["q"], threshold), "qb": edges(times, data["qb"], threshold)}
    decisions = {"q": [], "qb": []}
    kicks = {"inp": [], "inn": []}
    wrong = 0
    for index, (edge, following) in enumerate(zip(clock, clock[1:])):
        high, low = ("q", "qb") if signs[index] > 0 else ("qb", "q")
        end = following - COMPARATOR_LEAD

        # kick with the input steady over the period
        if signs[index + 1] == signs[index]:
            for name in kicks:
                kicks[name].append(excursion(times, data[name], edge - COMPARATOR_LEAD, end))

        # decision held to the end of the period
        if value_at(times, data[high], end) < threshold or value_at(times, data[low], end) > threshold:
            wrong += 1
            continue
        changed = [t for t in rises[high] if edge < t < end]
        if changed:
            decisions[high].append(changed[0] - edge)

    if not kicks["inp"]:
        raise MeasureError("no period with a steady input")
    figures = {
        "kick_inp_mv": 1e3 * max(kicks["inp"]),
        "kick_inn_mv": 1e3 * max(kicks["inn"]),
        "wrong_decisions": wrong,
    }
    if wrong == 0 and decisions["q"] and decisions["qb"]:
        figures["decision_ns"] = 1e9 * max(decisions["q"] + decisions["qb"])
    else:
        print(f"{wrong} wrong decisions, {len(decisions['q'])} of q and {len(decisions['qb'])} of qb: no decision_ns")
    return figures


SWING_BEFORE = 10e-9
SWING_AFTER = 80e-9


def high_periods(times, q, threshold, start, stop, period):
    """Whole clock periods that q spends high between two times."""
    high = [1.0 if value > threshold else 0.0 for value in q]
    return round(mean(times, high, start, stop) * (stop - start) / period)


def steering_changes(times, q, threshold, start, stop):
    """Times at which q crosses its threshold either way between two times."""
    both = edges(times, q, threshold) + edges(times, q, threshold, rising=False)
    return sorted(when for when in both if start < when < stop)


def largest_swing(times, values, moments, before, after):
    """Largest peak-to-peak excursion within a window around each moment."""
    if not moments:
        raise MeasureError("no moments to look around")
    worst = 0.0
    for moment in moments:
        window = [value_at(times, values, moment - before), value_at(times, values, moment + after)]
        window += [v for t, v in zip(times, values) if moment - before < t < moment + after]
        worst = max(worst, max(window) - min(window))
    return worst


def report_integrator(folder):
    """Charge each steering change puts into int, from two spans of equal high time, and the irev swing."""
    names = ["first", "middle", "last", "reference", "probe", "charge"]
    inputs = read_columns(os.path.join(folder, "integrator_inputs.txt"), names)
    samples = [inputs[name][0] for name in names[:5]]
    charge = inputs["charge"][0]
    if any(later <= earlier for earlier, later in zip(samples, samples[1:])):
        raise MeasureError("integrator_inputs.txt: sample times out of order")
    if not 1e-14 < charge < 1e-11:
        raise MeasureError(f"integrator_inputs.txt: probe charge {charge:g} C")
    data = read_columns(os.path.join(folder, "integrator.txt"), ["int", "irev", "q"])
    times = data["x"]
    threshold = max(data["q"]) / 2
    if threshold < 0.3:
        raise MeasureError("q never rises")

    # count high periods and changes in each span
    spans = list(zip(samples, samples[1:]))
    highs = [high_periods(times, data["q"], threshold, start, stop, CLOCK_PERIOD) for start, stop in spans]
    changes = [steering_changes(times, data["q"], threshold, start, stop) for start, stop in spans]
    counts = [len(found) for found in changes]
    if highs[0] != highs[1] or highs[0] == 0:
        raise MeasureError(f"spans A and B hold {highs[0]} and {highs[1]} high periods")
    if counts[0] == counts[1]:
        raise MeasureError(f"spans A and B both make {counts[0]} changes")
    if highs[2] != highs[3] or counts[2] != counts[3]:
        raise MeasureError("the reference and probe spans differ in their decisions")
    steps = [value_at(times, data["int"], stop) - value_at(times, data["int"], start) for start, stop in spans]

    # capacitance at int from the probe charge
    if steps[3] - steps[2] <= 0:
        raise MeasureError("the probe charge did not raise int")
    capacitance = charge / (steps[3] - steps[2])
    if not 1e-12 < capacitance < 1e-10:
        raise MeasureError(f"capacitance at int {capacitance:g} F")

    per_change = capacitance * (steps[1] - steps[0]) / (counts[1] - counts[0])
    swing = largest_swing(times, data["irev"], changes[0] + changes[1], SWING_BEFORE, SWING_AFTER)
    return {
        "charge_per_change_fc": 1e15 * per_change,
        "irev_swing_mv": 1e3 * swing,
        "changes_a": counts[0],
        "changes_b": counts[1],
        "c_int_pf": 1e12 * capacitance,
    }


BOLTZMANN = 1.380649e-23
CONVERSION_TIME = CONVERSION_CLOCKS * CLOCK_PERIOD
NOISE_FREQUENCY = 100e3
SINC_LOBES = 64
POINTS_PER_LOBE = 32


def log_interpolate(frequencies, values, frequency):
    """Value at one frequency, interpolated on log scales between positive points."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    index = bisect.bisect_left(frequencies, frequency)
    if frequencies[index] == frequency:
        return values[index]
    low, high = index - 1, index
    share = math.log(frequency / frequencies[low]) / math.log(frequencies[high] / frequencies[low])
    return values[low] * (values[high] / values[low]) ** share


def power_law_area(f0, f1, y0, y1):
    """Area under a straight line on log scales between two positive points."""
    exponent = math.log(y1 / y0) / math.log(f1 / f0)
    if abs(exponent + 1) < 1e-9:
        return y0 * f0 * math.log(f1 / f0)
    return y0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)


def sinc_weight(frequency, period):
    """|T sinc(f T)|^2, the power gain from a current to the charge it leaves over T."""
    if frequency == 0:
        return period ** 2
    return (math.sin(math.pi * frequency * period) / (math.pi * frequency)) ** 2


def charge_variance(frequencies, density, period):
    """Variance of the charge that a current of one-sided density leaves over one period.

    The integral starts at the sweep's first frequency, because flicker noise
    slower than that drifts the offset between conversions rather than
    scattering one conversion's code. Up to SINC_LOBES lobes
    the weight is sampled POINTS_PER_LOBE times a lobe; beyond, the lobes are
    too many to sample and are replaced by their mean, 1 / (2 pi^2 f^2).
    """
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("a noise density needs matching frequency and density columns")
    if frequencies[0] <= 0 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError("noise frequencies must be positive and rising")
    if any(value <= 0 for value in density):
        raise MeasureError("a noise density is not positive")
    split = min(SINC_LOBES / period, frequencies[-1])

    # sampled lobes
    step = 1 / (POINTS_PER_LOBE * period)
    grid = [f for f in frequencies if f < split]
    grid += [k * step for k in range(1, int(split / step) + 1) if frequencies[0] < k * step < split]
    grid = sorted(set(grid + [split]))
    values = [log_interpolate(frequencies, density, f) for f in grid]
    weights = [sinc_weight(f, period) for f in grid]
    variance = sum(power_law_area(f0, f1, s0, s1) * (w0 + w1) / 2
                   for f0, f1, s0, s1, w0, w1 in zip(grid, grid[1:], values, values[1:], weights, weights[1:]))

    # mean of the lobes above the split
    tail = [split] + [f for f in frequencies if f > split]
    averaged = [log_interpolate(frequencies, density, f) / (2 * (math.pi * f) ** 2) for f in tail]
    variance += sum(power_law_area(f0, f1, y0, y1)
                    for f0, f1, y0, y1 in zip(tail, tail[1:], averaged, averaged[1:]))
    return variance


def resistor_contributions(path):
    """Output noise at one frequency and the converter core's rppd devices' share of it, from print all."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.rpartition(" = ")
            if not equals:
                continue
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: not a number: {line.strip()}")
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    resistors = [value for name, value in values.items() if re.fullmatch(r"onoise_n\.xcore\.\S*\.nr1", name)]
    if not resistors:
        raise MeasureError(f"{path}: no rppd devices in the converter core")
    total = values["onoise_spectrum"]
    if not total > 0 or any(not math.isfinite(value) or value < 0 for value in resistors):
        raise MeasureError(f"{path}: output noise {total:g} or a resistor's contribution is not usable")
    return values["frequency"], total, sum(resistors)


def report_noise(folder):
    """Code noise of one conversion from the converters' current noise, and the resistors' share."""
    names = ["vin", "vref", "iin", "irev", "resistance", "kelvin"]
    point = {name: column[0] for name, column in read_columns(os.path.join(folder, "noise_op.txt"), names).items()}
    if not 200 < point["kelvin"] < 450:
        raise MeasureError(f"temperature of {point['kelvin']:g} K is not a corner's")
    if not 0 <= point["vin"] <= point["vref"] or point["vref"] <= 0:
        raise MeasureError(f"noise_op.txt: vin {point['vin']:g}, vref {point['vref']:g}")
    if not 1e-7 < point["irev"] < 1e-4 or not 1e3 < point["resistance"] < 1e6:
        raise MeasureError(f"noise_op.txt: irev {point['irev']:g} A, resistance {point['resistance']:g} Ohm")
    data = read_columns(os.path.join(folder, "noise.txt"), ["input", "reference"])
    frequencies = data["x"]
    if frequencies[0] > 0.01 / CONVERSION_TIME or frequencies[-1] < 100 / CONVERSION_TIME:
        raise MeasureError(f"the sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz misses the conversion's band")

    # The reference current reaches int only while q is high, so its density is
    # weighted by the duty vin/vref. That is exact for white noise and overstates
    # noise slower than a conversion, whose variance goes nearer the duty squared.
    duty = point["vin"] / point["vref"]
    step = point["irev"] * CLOCK_PERIOD
    input_variance = charge_variance(frequencies, data["input"], CONVERSION_TIME)
    reference_variance = duty * charge_variance(frequencies, data["reference"], CONVERSION_TIME)

    # resistor thermal noise against the input converter's density
    input_density = log_interpolate(frequencies, data["input"], NOISE_FREQUENCY)
    thermal = 4 * BOLTZMANN * point["kelvin"] / point["resistance"]
    frequency, total, resistors = resistor_contributions(os.path.join(folder, "noise_devices.txt"))
    if abs(frequency / NOISE_FREQUENCY - 1) > 1e-6:
        raise MeasureError(f"noise_devices.txt is at {frequency:g} Hz, not {NOISE_FREQUENCY:g} Hz")
    if resistors <= 0:
        raise MeasureError("the rppd resistors make no noise in .noise, so the estimate leaves out their thermal noise")
    return {
        "code_noise_lsb": math.sqrt(input_variance + reference_variance) / step,
        "code_noise_input_lsb": math.sqrt(input_variance) / step,
        "code_noise_reference_lsb": math.sqrt(reference_variance) / step,
        "input_white_pa": 1e12 * math.sqrt(input_density),
        "reference_white_pa": 1e12 * math.sqrt(log_interpolate(frequencies, data["reference"], NOISE_FREQUENCY)),
        "resistor_thermal_pa": 1e12 * math.sqrt(thermal),
        "resistor_share": thermal / input_density,
        "resistor_device_share": resistors / total,
        "duty": duty,
    }


REPORTS = {
    "transfer": report_transfer,
    "stability": report_stability,
    "tian": report_tian,
    "conversion": report_conversion,
    "startup": report_startup,
    "comparator": report_comparator,
    "integrator": report_integrator,
    "noise": report_noise,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in REPORTS:
        print(f"usage: measure.py {'|'.join(REPORTS)}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = REPORTS[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
