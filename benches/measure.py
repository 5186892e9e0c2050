#!/usr/bin/env python3
"""Testbench measurements

Loop probe
----------
Loop gain is measured with the probe of M. Tian, V. Visvanathan, J. Hantgan and
K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
Magazine, 2001. The loop is broken at one wire. Node ``a`` is the driving side
and node ``b`` the loaded side, where the signal enters the rest of the loop.
The deck places the probe and runs two AC analyses, exactly as follows::

    vloop a b dc 0 ac 1
    iloop 0 b dc 0 ac 0

    .control
    set wr_singlescale
    set wr_vecnames
    ac dec 20 1 100g
    wrdata loop_v.txt v(a) v(b)
    alter vloop acmag=0
    alter iloop acmag=1
    ac dec 20 1 100g
    wrdata loop_i.txt i(vloop)
    .endc

Run 1 drives 1 V in series with the wire (v(a) - v(b) = 1, which is checked).
Run 2 pushes 1 A into ``b``, and i(vloop) is the current from ``a`` to ``b``
through the probe. The node names are free, but the two vectors of
``loop_v.txt`` must come in this order, driving side first. With
va = v(a), vb = v(b) from run 1 and i = i(vloop) from run 2, the return ratio is

    T = (i (va - vb) - vb) / ((i + 2) vb - (1 + i) va)

which is Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -va / vb and
Ti = -i / (1 + i). T is positive and large at low frequency for a
negative-feedback loop.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np


class MeasureError(Exception):
    pass


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


# Simulator output reader

@dataclass
class Table:
    path: str
    scale_name: str
    scale: np.ndarray
    columns: dict = field(default_factory=dict)

    def column(self, name):
        key = name.lower()
        if key in self.columns:
            return self.columns[key]

        # Accept both spellings of a branch current
        match = re.fullmatch(r"i\((.+)\)", key)
        alias = f"{match.group(1)}#branch" if match else None
        if alias in self.columns:
            return self.columns[alias]

        found = " ".join(self.columns) or "none"
        raise MeasureError(f"{self.path}:1: no column '{name}' (found: {found})")

    def names(self):
        return list(self.columns)


def read_table(path, scale_name):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}:1: empty file or no header line")

    # Parse the header
    header = [name.lower() for name in lines[0].split()]
    if header[0] != scale_name:
        raise MeasureError(
            f"{path}:1: first column is '{header[0]}', expected '{scale_name}' "
            "(write with wr_vecnames set)")
    groups = []
    for position, name in enumerate(header[1:], start=1):
        if name == scale_name:
            raise MeasureError(
                f"{path}:1: '{scale_name}' repeated in the header (set wr_singlescale)")
        if groups and groups[-1][0] == name:
            if len(groups[-1][1]) == 2:
                raise MeasureError(f"{path}:1: '{name}' appears more than twice")
            groups[-1][1].append(position)
        elif any(name == existing for existing, _ in groups):
            raise MeasureError(f"{path}:1: column '{name}' appears twice")
        else:
            groups.append((name, [position]))

    # Parse the rows
    width = len(header)
    rows = []
    line_numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, the header has {width}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            bad = next(text for text in fields if not _is_number(text))
            raise MeasureError(f"{path}:{number}: not a number: '{bad}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
        line_numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}:2: no data rows")
    data = np.array(rows)

    # Check the scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}:{line_numbers[index]}: {scale_name} does not increase "
            f"({data[index - 1, 0]:g} then {data[index, 0]:g})")

    table = Table(path, scale_name, data[:, 0])
    for name, positions in groups:
        if len(positions) == 2:
            table.columns[name] = data[:, positions[0]] + 1j * data[:, positions[1]]
        else:
            table.columns[name] = data[:, positions[0]]
    progress(f"read {path}: {len(rows)} points, {scale_name} "
             f"{data[0, 0]:.4g} to {data[-1, 0]:.4g}")
    return table


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


# Interpolation and averaging

def interpolate_log(frequency, values, at):
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def window_mean(time, values, start, stop, what="window"):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(
            f"{what} {start:.4g} s to {stop:.4g} s lies outside the data "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    if stop <= start:
        raise MeasureError(f"{what} is empty ({start:.4g} s to {stop:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def magnitude_db(values, path):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{path}: magnitude is zero at some frequency")
    return 20 * np.log10(magnitude)


# Transimpedance, bandwidth and ripple

REFERENCE_HZ = 2e6
RIPPLE_START_HZ = 1e5
LOW_START_HZ = 100
BROKEN_DB = 6


def span_levels(frequency, level, start, stop):
    inside = (frequency > start) & (frequency < stop)
    ends = [interpolate_log(frequency, level, start), interpolate_log(frequency, level, stop)]
    return np.concatenate((level[inside], ends))


def measure_ac(frequency, zt, path="ac data"):
    level = magnitude_db(zt, path)
    if frequency[0] > LOW_START_HZ * (1 + 1e-9):
        raise MeasureError(f"{path}: data start at {frequency[0]:.4g} Hz, above 100 Hz")
    if frequency[-1] <= REFERENCE_HZ:
        raise MeasureError(f"{path}: data end at {frequency[-1]:.4g} Hz, not above 2 MHz")

    # Interpolate the 2 MHz level
    reference = interpolate_log(frequency, level, REFERENCE_HZ)
    limit = reference - 3

    # Find the first fall below the limit
    below = (frequency > REFERENCE_HZ) & (level < limit)
    if not np.any(below):
        raise MeasureError(
            f"{path}: |Z_T| never falls 3 dB below its 2 MHz value "
            f"(data end at {frequency[-1]:.4g} Hz)")
    index = int(np.argmax(below))
    if frequency[index - 1] < REFERENCE_HZ:
        low_frequency, low_level = REFERENCE_HZ, reference
    else:
        low_frequency, low_level = frequency[index - 1], level[index - 1]
    fraction = (low_level - limit) / (low_level - level[index])
    log_f3 = math.log10(low_frequency) + fraction * (
        math.log10(frequency[index]) - math.log10(low_frequency))
    f3 = 10 ** log_f3

    # Find the band's extremes and the peak below it
    highest = float(np.max(span_levels(frequency, level, RIPPLE_START_HZ, f3)))
    lowest = float(np.min(span_levels(frequency, level, RIPPLE_START_HZ, f3 / 4)))
    below_band = span_levels(frequency, level, LOW_START_HZ, RIPPLE_START_HZ)
    return {
        "zt_dbohm": reference,
        "bw_mhz": f3 / 1e6,
        "ripple_db": highest - lowest,
        "peak_db": highest - reference,
        "lf_peak_db": float(np.max(below_band)) - reference,
    }


# Input-referred noise

NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 40e6


def measure_noise(frequency, density, path="noise data"):
    # Note that ngspice stops a noise sweep on the last grid point below its stop
    # frequency, so the deck must sweep past 40 MHz (dec 20 1meg 50meg).
    if frequency[0] > NOISE_START_HZ * (1 + 1e-9) or frequency[-1] < NOISE_STOP_HZ * (1 - 1e-9):
        raise MeasureError(
            f"{path}: data cover {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            "not 1 to 40 MHz (sweep past 40 MHz)")
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency > NOISE_START_HZ) & (frequency < NOISE_STOP_HZ)
    points = np.concatenate(([NOISE_START_HZ], frequency[inside], [NOISE_STOP_HZ]))
    samples = np.interp(points, frequency, power)
    integral = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    average = math.sqrt(integral / (NOISE_STOP_HZ - NOISE_START_HZ))
    return {"inoise_pa": average * 1e12}


# Step response

def measure_step(time, voltage, t0):
    baseline = window_mean(time, voltage, t0 - 10e-9, t0, "baseline window")
    final = window_mean(time, voltage, t0 + 50e-9, t0 + 60e-9, "final-value window")
    height = final - baseline
    if abs(height) < 1e-3:
        raise MeasureError(f"step of {height * 1e3:.3g} mV is smaller than 1 mV")
    direction = 1.0 if height > 0 else -1.0
    progress(f"step: baseline {baseline:.6g} V, final {final:.6g} V")

    after = time >= t0
    times = time[after]
    deviation = voltage[after] - final

    # Measure overshoot in the step direction
    excursion = float(np.max(direction * deviation))
    overshoot = max(0.0, excursion) / abs(height) * 100

    # Find the last exit from the 1 % band
    tolerance = 0.01 * abs(height)
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == times.size - 1:
        progress("step: the output never settles within 1 % in the data")
        settle = times[-1] - t0
    else:
        last = outside[-1]
        edge = math.copysign(tolerance, deviation[last])
        fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
        settle = times[last] + fraction * (times[last + 1] - times[last]) - t0
    return {"overshoot_pct": overshoot, "settle_ns": settle * 1e9}


# Linearity from a fitted sine

FULL_SCALE_V = 0.3
AMPLITUDE_TOLERANCE = 0.2


def fitted_window(time, frequency, periods):
    if frequency <= 0 or periods <= 0:
        raise MeasureError("sine frequency and period count must be positive")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasureError(
            f"data span {time[-1] - time[0]:.4g} s, shorter than {periods:g} periods")
    return start, float(time[-1])


def measure_sine(time, voltage, frequency, periods=20):
    start, _ = fitted_window(time, frequency, periods)

    # Weight each point by its share of the time axis so that dense steps do not bias the fit
    window = time >= start
    times = time[window]
    weights = np.zeros(times.size)
    weights[1:] += np.diff(times) / 2
    weights[:-1] += np.diff(times) / 2
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack((np.ones(times.size), np.sin(phase), np.cos(phase)))
    root = np.sqrt(weights)[:, None]
    coefficients, *_ = np.linalg.lstsq(basis * root, voltage[window] * root[:, 0], rcond=None)
    offset, sine, cosine = coefficients
    residual = float(np.max(np.abs(voltage[window] - basis @ coefficients)))
    peak_to_peak = 2 * math.hypot(sine, cosine)

    # Judge linearity only at the full-scale output it is defined for
    if abs(peak_to_peak / FULL_SCALE_V - 1) > AMPLITUDE_TOLERANCE:
        raise MeasureError(
            f"fitted output is {peak_to_peak:.4g} Vpp, not within "
            f"{AMPLITUDE_TOLERANCE:.0%} of the {FULL_SCALE_V:g} Vpp the figure is defined at")
    return {
        "error_pct": residual / FULL_SCALE_V * 100,
        "vpp": peak_to_peak,
    }


# Node levels over the fitted window

def short_node_names(nodes):
    names = {}
    for node in nodes:
        short = sanitise(node.rsplit(".", 1)[-1])
        if short in names:
            raise MeasureError(f"nodes '{names[short]}' and '{node}' both print as '{short}'")
        names[short] = node
    return names


def measure_swings(time, nodes, start, stop):
    if not nodes:
        raise MeasureError("no node voltages to measure")
    figures = {}
    for short, node in short_node_names(nodes).items():
        voltage = nodes[node]
        mean = window_mean(time, voltage, start, stop, f"window of {node}")
        inside = (time > start) & (time < stop)
        samples = np.concatenate((np.interp([start, stop], time, voltage), voltage[inside]))
        lowest, highest = float(np.min(samples)), float(np.max(samples))
        progress(f"swing: {short:<6} mean {mean:8.4f} V, {lowest:8.4f} to {highest:8.4f} V "
                 f"({(highest - lowest) * 1e3:.1f} mVpp)")
        figures[f"{short}_mean_v"] = mean
        figures[f"{short}_min_v"] = lowest
        figures[f"{short}_max_v"] = highest
    return figures


# Pulse transimpedance

HIGH_GAIN_OHM = 100e3
LOW_GAIN_OHM = 10e3


def find_pulses(time, current):
    baseline = float(np.median(current))
    deviation = np.abs(current - baseline)
    largest = float(np.max(deviation))
    if largest == 0:
        raise MeasureError("isig has no pulses")

    # Split into regions away from the baseline
    active = deviation > 1e-3 * largest
    edges = np.diff(active.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    stops = list(np.flatnonzero(edges == -1) + 1)
    if active[0]:
        raise MeasureError("isig starts inside a pulse")
    if active[-1]:
        stops.append(active.size)

    pulses = []
    for first, stop in zip(starts, stops):
        region = slice(first, stop)
        half = deviation[region].max() / 2
        above = np.flatnonzero(deviation[region] > half) + first
        begin, end = above[0], above[-1]
        rise = _crossing(time, deviation, begin - 1, begin, half)
        fall = _crossing(time, deviation, end, end + 1, half) if end + 1 < time.size else time[end]
        pulses.append((time[first - 1], rise, fall))
    return pulses


def _crossing(time, values, left, right, level):
    fraction = (level - values[left]) / (values[right] - values[left])
    return time[left] + fraction * (time[right] - time[left])


def pulse_transimpedance(time, voltage, current, quiet_end, rise, fall):
    length = 0.3 * (fall - rise)
    late_v = window_mean(time, voltage, fall - length, fall, "pulse window")
    late_i = window_mean(time, current, fall - length, fall, "pulse window")
    early_v = window_mean(time, voltage, quiet_end - length, quiet_end, "pre-pulse window")
    early_i = window_mean(time, current, quiet_end - length, quiet_end, "pre-pulse window")
    return (late_v - early_v) / (late_i - early_i)


def expected_transimpedance(time, high_gain, moment, vdd):
    high = float(np.interp(moment, time, high_gain)) > vdd / 2
    return high, HIGH_GAIN_OHM if high else LOW_GAIN_OHM


def error_db(transimpedance, expected):
    # Floor the level so that a dead output gives a large finite error
    return 20 * math.log10(max(abs(transimpedance), 1e-12 * expected) / expected)


def measure_pulse(time, voltage, current, high_gain, vdd):
    results = []
    for quiet_end, rise, fall in find_pulses(time, current):
        transimpedance = pulse_transimpedance(time, voltage, current, quiet_end, rise, fall)
        high, expected = expected_transimpedance(time, high_gain, (rise + fall) / 2, vdd)
        error = error_db(transimpedance, expected)
        progress(f"pulse at {rise * 1e6:.4g} us: {transimpedance:.6g} Ohm, "
                 f"{error:+.3f} dB against {expected:.0f} Ohm")
        results.append((high, transimpedance, error))

    # Reject mixed output polarity
    signs = {transimpedance > 0 for _, transimpedance, _ in results}
    if len(signs) > 1:
        raise MeasureError("pulses of both output polarities")

    figures = {"error_db": max(abs(error) for _, _, error in results)}
    for high, name in ((False, "zt10k_dbohm"), (True, "zt100k_dbohm")):
        levels = [20 * math.log10(abs(z)) for is_high, z, _ in results if is_high == high]
        if not levels:
            raise MeasureError(f"no pulse in the {'100' if high else '10'} kOhm range")
        figures[name] = float(np.mean(levels))
    return figures


# Recovery after a disturbance

RECOVERY_DB = 1.0
INPUT_MARGIN_V = 0.3
QUIET_S = 1e-6
HOLD_S = 10e-6


def find_disturbances(time, current):
    spread = float(np.max(current) - np.min(current))
    if spread == 0:
        raise MeasureError("idist never changes, so there is no disturbance")

    # Mark the steps in which the disturbance current moves
    moving = np.abs(np.diff(current)) > 1e-9 * spread
    edges = np.diff(np.concatenate(([0], moving.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)

    # Join moves that are closer than QUIET_S, such as the edges of one pulse or
    # the parts of a ramp between very short solver steps
    events = []
    for first, stop in zip(starts, stops):
        if events and time[first] - events[-1][1] < QUIET_S:
            events[-1][1] = float(time[stop])
        else:
            events.append([float(time[first]), float(time[stop])])
    return [tuple(event) for event in events]


def recovery_time(end, probes):
    # Count from the disturbance's end to the first probe of the last run of good ones.
    # That run must last HOLD_S, because a few good probes between bad ones prove nothing.
    bad = [index for index, (_, good) in enumerate(probes) if not good]
    first = bad[-1] + 1 if bad else 0
    if first == len(probes) or probes[-1][0] - probes[first][0] < HOLD_S:
        return probes[-1][0] - end, False
    return probes[first][0] - end, True


def measure_recover(time, voltage, probe, disturbance, high_gain, vdd):
    pulses = find_pulses(time, probe)
    events = find_disturbances(time, disturbance)
    for start, stop in events:
        inside = disturbance[(time >= start) & (time <= stop)]
        progress(f"recover: disturbance from {start * 1e6:.4g} to {stop * 1e6:.4g} us, "
                 f"{inside[0] * 1e9:.1f} nA to {inside[-1] * 1e9:.1f} nA, "
                 f"extremes {inside.min() * 1e9:.1f} and {inside.max() * 1e9:.1f} nA")

    # Measure every probe, and place it before, between or after the disturbances
    reference, windows = [], [[] for _ in events]
    for quiet_end, rise, fall in pulses:
        transimpedance = pulse_transimpedance(time, voltage, probe, quiet_end, rise, fall)
        _, expected = expected_transimpedance(time, high_gain, (rise + fall) / 2, vdd)
        entry = (rise, transimpedance, error_db(transimpedance, expected))
        if fall < events[0][0]:
            reference.append(entry)
            continue
        for index, (start, stop) in enumerate(events):
            following = events[index + 1][0] if index + 1 < len(events) else math.inf
            if stop < quiet_end and fall < following:
                windows[index].append(entry)

    # Check the settled amplifier before the first disturbance
    if not reference:
        raise MeasureError("no probe pulse before the first disturbance")
    for rise, transimpedance, error in reference:
        if abs(error) > RECOVERY_DB:
            raise MeasureError(
                f"probe at {rise * 1e6:.4g} us, before any disturbance, reads {error:+.2f} dB, "
                f"outside the {RECOVERY_DB:g} dB that recovery is judged by")
    polarity = {transimpedance > 0 for _, transimpedance, _ in reference}
    if len(polarity) > 1:
        raise MeasureError("probes before the first disturbance have both output polarities")
    positive = polarity.pop()

    # Find each recovery, the worst of them and the settled errors
    figures, settled = {}, [abs(error) for _, _, error in reference]
    worst = 0.0
    for number, ((start, stop), window) in enumerate(zip(events, windows), start=1):
        if len(window) < 2:
            raise MeasureError(
                f"{len(window)} probe(s) after the disturbance ending at {stop * 1e6:.4g} us; "
                "at least two are needed")
        probes = [(rise, (transimpedance > 0) == positive and abs(error) <= RECOVERY_DB)
                  for rise, transimpedance, error in window]
        delay, recovered = recovery_time(stop, probes)
        if recovered:
            progress(f"recover: back within {RECOVERY_DB:g} dB {delay * 1e6:.4g} us "
                     f"after {stop * 1e6:.4g} us")
        else:
            progress(f"recover: not back within {RECOVERY_DB:g} dB for {HOLD_S * 1e6:g} us "
                     f"by the last probe, {delay * 1e6:.4g} us after {stop * 1e6:.4g} us")
        figures[f"recover{number}_us"] = delay * 1e6
        worst = max(worst, delay)
        settled.append(abs(window[-1][2]))
    figures["recover_us"] = worst * 1e6
    figures["error_db"] = max(settled)
    return figures


def measure_input(time, voltage, vdd):
    lowest, highest = float(np.min(voltage)), float(np.max(voltage))
    progress(f"input: {lowest:.4g} to {highest:.4g} V with VDD {vdd:g} V")
    return {
        "in_min_v": lowest,
        "in_max_v": highest,
        "in_headroom_v": vdd + INPUT_MARGIN_V - highest,
    }


# Loop gain

def loop_gain(driving, loaded, current, path="loop data"):
    # Allow for the printed precision of large node voltages
    injected = driving - loaded
    tolerance = 1e-4 + 1e-7 * np.maximum(np.abs(driving), np.abs(loaded))
    if np.any(np.abs(injected - 1) > tolerance):
        raise MeasureError(
            f"{path}: v(a) - v(b) is not the probe's 1 V "
            "(check the column order and vloop's ac value)")
    numerator = current * injected - loaded
    denominator = (current + 2) * loaded - (1 + current) * driving
    if np.any(denominator == 0):
        raise MeasureError(f"{path}: loop gain is infinite at some frequency")
    return numerator / denominator


def measure_loop(frequency, gain, path="loop data"):
    level = magnitude_db(gain, path)

    # Unwrap from the principal value at the lowest frequency
    angle = np.angle(gain)
    if angle[0] <= -math.pi:
        angle[0] = math.pi
    phase = np.degrees(np.unwrap(angle))
    progress(f"loop: |T| {level[0]:.4g} dB, phase {phase[0]:.4g} deg "
             f"at {frequency[0]:.4g} Hz")

    # Measure the margin at each unity crossing
    crossings = []
    above = level >= 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[index] / (level[index] - level[index + 1])
        log_f = math.log10(frequency[index]) + fraction * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        angle_at = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((180 + angle_at, 10 ** log_f))
        progress(f"loop: unity at {10 ** log_f:.4g} Hz, margin {180 + angle_at:.4g} deg")
    if not crossings:
        raise MeasureError(f"{path}: |T| never crosses 1 in the data")
    margin, crossover = min(crossings)
    # Refuse a margin that no loop can have, rather than pass it
    if not -180 < margin <= 180:
        raise MeasureError(
            f"{path}: margin {margin:.4g} deg lies outside -180 to 180 deg; "
            "the phase at the lowest frequency is not that of a working loop")
    return {"phase_margin_deg": margin, "crossover_hz": crossover, "gain_db": float(level[0])}


# Start-up levels and power

SETTLE_V = 1e-3
DRIFT_SHARE = 0.2

def measure_dc(time, current, nodes, vdd, ramp_end, window=None):
    if not ramp_end < time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before the ramp ends")
    if "out" not in nodes:
        raise MeasureError("no v(out) column")
    if window:
        watched, reference, tolerance = window
        for name in (watched, reference):
            if name not in nodes:
                raise MeasureError(f"no v({name}) column for the operating window")
    tail_start = time[-1] - 0.1 * (time[-1] - time[0])

    # Average supply power and output
    supply = window_mean(time, current, tail_start, time[-1], "last 10 %")
    figures = {
        "power_mw": vdd * abs(supply) * 1e3,
        "out_v": window_mean(time, nodes["out"], tail_start, time[-1], "last 10 %"),
    }

    # Find the last node to settle
    settle = 0.0
    slowest = None
    after = time >= ramp_end
    tail = time >= time[-1] - DRIFT_SHARE * (time[-1] - ramp_end)
    if np.count_nonzero(tail) < 3:
        raise MeasureError("too few points at the end of the run to judge its drift")
    for node, voltage in nodes.items():
        final = voltage[-1]
        deviation = voltage[after] - final
        times = time[after]

        # A node that would move another 1 mV over a run of the same length has not settled,
        # so its last sample is no final level
        slope = np.polyfit(time[tail] - time[-1], voltage[tail], 1)[0]
        if abs(slope) * (time[-1] - ramp_end) > SETTLE_V:
            progress(f"dc: {node} still drifts at {slope * 1e-3:.3g} mV/us at the end of the run")
            moment = time[-1] - ramp_end
        else:
            outside = np.flatnonzero(np.abs(deviation) > SETTLE_V)
            if outside.size == 0:
                continue
            last = outside[-1]
            edge = math.copysign(SETTLE_V, deviation[last])
            fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
            moment = times[last] + fraction * (times[last + 1] - times[last]) - ramp_end
        if moment > settle:
            settle, slowest = moment, node
    if slowest:
        progress(f"dc: last node to settle is {slowest}")

    # Count a run that ends off its operating point as never started
    if window:
        offset = nodes[watched][-1] - nodes[reference][-1]
        if abs(offset) > tolerance:
            progress(f"dc: {watched} ends {offset * 1e3:+.1f} mV from {reference}, "
                     "so the amplifier has not started")
            settle = time[-1] - ramp_end
    figures["settle_us"] = settle * 1e6

    # Report every other node's final level
    for node, voltage in nodes.items():
        if node != "out":
            figures[f"{sanitise(node)}_v"] = float(voltage[-1])
    return figures


# Servo hold in track mode

HOLD_RUN_S = 1e-3
HOLD_MIN_POINTS = 1000
HOLD_MAX_GAP_S = 1e-6
TRACK_BAND = 0.1


def low_time(time, values, level):
    # Split each segment that crosses the level at its interpolated crossing
    left, right = values[:-1] - level, values[1:] - level
    span = np.diff(time)
    both = (left < 0) & (right < 0)
    crossing = (left < 0) != (right < 0)
    share = np.zeros(span.size)
    share[both] = 1.0
    share[crossing] = np.where(left[crossing] < 0, left[crossing], right[crossing]) / (
        left[crossing] - right[crossing])
    return float(np.sum(np.abs(share) * span))


def count_falls(values, level, band):
    # Count a fall when the signal drops below the level. The signal must climb above the
    # level plus the band before another fall counts, which keeps noise at the level to one.
    armed = values[0] > level
    falls = 0
    for value in values[1:]:
        if armed and value < level:
            falls += 1
            armed = False
        elif not armed and value > level + band:
            armed = True
    return falls


def measure_hold(time, vd, bias_vd, track, out, vdd, start):
    # Refuse a run that does not cover the window
    if not time[0] <= start < time[-1]:
        raise MeasureError(
            f"window start {start:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if time[-1] < (start + HOLD_RUN_S) * (1 - 1e-9):
        raise MeasureError(
            f"run ends at {time[-1] * 1e3:.4g} ms, before the window start plus "
            f"{HOLD_RUN_S * 1e3:g} ms ({(start + HOLD_RUN_S) * 1e3:.4g} ms)")

    # Cut the window, with its first point interpolated at the start
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    if times.size < HOLD_MIN_POINTS:
        raise MeasureError(
            f"{times.size} points in the window, fewer than {HOLD_MIN_POINTS}")
    gap = float(np.max(np.diff(times)))
    if gap > HOLD_MAX_GAP_S:
        raise MeasureError(
            f"a step of {gap * 1e6:.3g} us in the window, longer than "
            f"{HOLD_MAX_GAP_S * 1e6:g} us, could hide a mode change")
    window = {name: np.concatenate(([np.interp(start, time, values)], values[inside]))
              for name, values in (("vd", vd), ("bias_vd", bias_vd), ("track", track), ("out", out))}

    # Find the largest offset of vd on either side
    offset = window["vd"] - window["bias_vd"]
    lowest, highest = float(np.min(offset)), float(np.max(offset))
    progress(f"hold: vd - bias_vd from {lowest * 1e3:+.2f} to {highest * 1e3:+.2f} mV "
             f"over {times[0] * 1e3:.4g} to {times[-1] * 1e3:.4g} ms")

    # Count the exits from track mode and time acquire mode
    exits = count_falls(window["track"], vdd / 2, TRACK_BAND * vdd)
    acquire = low_time(times, window["track"], vdd / 2)
    progress(f"hold: {exits} exits from track mode, {acquire * 1e6:.4g} us in acquire mode")

    # Measure the wander of the output
    wander = float(np.max(window["out"]) - np.min(window["out"]))
    progress(f"hold: out from {np.min(window['out']):.5f} to {np.max(window['out']):.5f} V")
    return {
        "vd_offset_mv": max(-lowest, highest) * 1e3,
        "track_exits": exits,
        "acquire_us": acquire * 1e6,
        "out_wander_mv": wander * 1e3,
    }


def sanitise(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def node_columns(table):
    nodes = {}
    taken = {}
    for name in table.names():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match:
            continue
        node = match.group(1)
        clean = sanitise(node)
        if clean in taken:
            raise MeasureError(f"{table.path}:1: nodes '{taken[clean]}' and '{node}' "
                               f"both become '{clean}'")
        taken[clean] = node
        nodes[node] = table.column(name)
    return nodes


# Command-line kinds

def kind_ac(directory, options):
    table = read_table(os.path.join(directory, "ac.txt"), "frequency")
    figures = measure_ac(table.scale, table.column("v(out)"), table.path)

    # Leave out the low-frequency peak of a broken amplifier, whose low mid-band would pass it
    nominal = require(options, "nominal")
    if abs(figures["zt_dbohm"] - nominal) > BROKEN_DB:
        progress(f"ac: mid-band {figures['zt_dbohm']:.4g} dBOhm is more than {BROKEN_DB:g} dB "
                 f"from {nominal:g} dBOhm, so lf_peak_db is not printed")
        del figures["lf_peak_db"]
    return figures


def kind_noise(directory, options):
    table = read_table(os.path.join(directory, "noise.txt"), "frequency")
    return measure_noise(table.scale, table.column("inoise_spectrum"), table.path)


def kind_step(directory, options):
    table = read_table(os.path.join(directory, "step.txt"), "time")
    return measure_step(table.scale, table.column("v(out)"), require(options, "t0"))


def kind_sine(directory, options):
    table = read_table(os.path.join(directory, "sine.txt"), "time")
    frequency = require(options, "freq")

    # Print the node swings first, so that they are seen even when the fit is refused
    swings = {}
    if options.nodes:
        start, stop = fitted_window(table.scale, frequency, options.periods)
        levels = read_table(os.path.join(directory, options.nodes), "time")
        swings = measure_swings(levels.scale, node_columns(levels), start, stop)
    return measure_sine(table.scale, table.column("v(out)"), frequency, options.periods) | swings


def kind_pulse(directory, options):
    table = read_table(os.path.join(directory, "pulse.txt"), "time")
    return measure_pulse(table.scale, table.column("v(out)"), table.column("isig"),
                         table.column("v(high_gain)"), require(options, "vdd"))


def kind_recover(directory, options):
    table = read_table(os.path.join(directory, "recover.txt"), "time")
    vdd = require(options, "vdd")
    figures = measure_recover(table.scale, table.column("v(out)"), table.column("isig"),
                              table.column("idist"), table.column("v(high_gain)"), vdd)
    return figures | measure_input(table.scale, table.column("v(in)"), vdd)


def kind_loop(directory, options):
    voltages = read_table(os.path.join(directory, "loop_v.txt"), "frequency")
    currents = read_table(os.path.join(directory, "loop_i.txt"), "frequency")
    names = voltages.names()
    if len(names) != 2:
        raise MeasureError(f"{voltages.path}:1: expected two vectors, v(a) and v(b)")
    if len(currents.names()) != 1:
        raise MeasureError(f"{currents.path}:1: expected one vector, i(vloop)")
    if voltages.scale.size != currents.scale.size or np.any(
            np.abs(voltages.scale / currents.scale - 1) > 1e-9):
        raise MeasureError(f"{currents.path}: frequencies differ from {voltages.path}")
    driving, loaded = (voltages.column(name) + 0j for name in names)
    current = currents.column(currents.names()[0]) + 0j
    gain = loop_gain(driving, loaded, current, voltages.path)
    return measure_loop(voltages.scale, gain, voltages.path)


def kind_dc(directory, options):
    window = None
    if options.window:
        node, reference, tolerance = (options.window.split(":") + ["", "", ""])[:3]
        try:
            window = (node, reference, float(tolerance))
        except ValueError:
            raise MeasureError(f"--window takes NODE:REFERENCE:VOLTS, not '{options.window}'") from None
        if not node or not reference:
            raise MeasureError(f"--window takes NODE:REFERENCE:VOLTS, not '{options.window}'")
    figures = {}
    slowest, slowest_name = 0.0, None
    for entry in ["dc.txt="] + (options.also or []):
        name, separator, prefix = entry.partition("=")
        if not separator or not name:
            raise MeasureError(f"--also takes FILE=PREFIX, not '{entry}'")
        table = read_table(os.path.join(directory, name), "time")
        run = measure_dc(table.scale, table.column("i(vdd)"), node_columns(table),
                         require(options, "vdd"), require(options, "t_ramp"), window)
        figures.update({prefix + key: value for key, value in run.items()})
        if slowest_name is None or run["settle_us"] > slowest:
            slowest, slowest_name = run["settle_us"], name

    # Take the start-up time from the slowest run
    progress(f"dc: slowest start-up is in {slowest_name}")
    figures["startup_us"] = slowest
    return figures


def kind_hold(directory, options):
    table = read_table(os.path.join(directory, "hold.txt"), "time")
    columns = [table.column(name) for name in
               ("v(xdut.vd)", "v(xdut.bias_vd)", "v(xdut.xcore.xservo.track)", "v(out)")]
    return measure_hold(table.scale, *columns, require(options, "vdd"), require(options, "t_start"))


KINDS = {
    "ac": kind_ac,
    "noise": kind_noise,
    "step": kind_step,
    "sine": kind_sine,
    "pulse": kind_pulse,
    "recover": kind_recover,
    "loop": kind_loop,
    "dc": kind_dc,
    "hold": kind_hold,
}


def require(options, name):
    value = getattr(options, name)
    if value is None:
        raise MeasureError(f"option --{name.replace('_', '-')} is required")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a testbench run.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--t0", type=float, help="step start (s)")
    parser.add_argument("--nominal", type=float, help="ac: nominal transimpedance (dBOhm)")
    parser.add_argument("--freq", type=float, help="sine frequency (Hz)")
    parser.add_argument("--periods", type=float, default=20, help="periods fitted")
    parser.add_argument("--nodes", metavar="FILE",
                        help="sine: node voltages over the fitted window, in the run folder")
    parser.add_argument("--vdd", type=float, help="supply voltage (V, default: $SIGNOFF_VDD)")
    parser.add_argument("--t-ramp", type=float, help="end of the supply ramp (s)")
    parser.add_argument("--window", metavar="NODE:REFERENCE:VOLTS",
                        help="dc: NODE must end within VOLTS of REFERENCE for the run to count as started")
    parser.add_argument("--also", action="append", metavar="FILE=PREFIX",
                        help="dc: another run in the same folder, its figures prefixed")
    parser.add_argument("--t-start", type=float, help="hold: start of the window (s)")
    options = parser.parse_args(argv)

    directory = options.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")

        # Take the corner's supply from the sign-off tool unless given
        if options.vdd is None and os.environ.get("SIGNOFF_VDD"):
            try:
                options.vdd = float(os.environ["SIGNOFF_VDD"])
            except ValueError:
                raise MeasureError(
                    f"SIGNOFF_VDD is not a number: '{os.environ['SIGNOFF_VDD']}'") from None
        progress(f"{options.kind} in {directory}")
        figures = KINDS[options.kind](directory, options)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
