"""Measurement module tests"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


def write_table(path, scale_name, scale, columns):
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in np.column_stack(data):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def decades(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def level_db(response):
    return 20 * np.log10(np.abs(response))


# Reader

def test_reader_pairs_complex_columns(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    response = np.array([1 + 2j, 3 - 4j, -5 + 6j])
    write_table(tmp_path / "ac.txt", "frequency", frequency,
                {"v(out)": response, "i(vdd)": -response, "v(in)": frequency.real})
    table = measure.read_table(str(tmp_path / "ac.txt"), "frequency")
    assert np.allclose(table.column("v(out)"), response)
    assert np.allclose(table.column("i(vdd)"), -response)
    assert np.allclose(table.column("v(in)"), frequency)
    assert np.allclose(table.scale, frequency)


@pytest.mark.parametrize("case, name, scale, message", [
    ("garbled", "ac.txt", "frequency", r"ac.txt:3: not a number"),
    ("short_row", "ac.txt", "frequency", r"ac.txt:3: 2 fields"),
    ("nan", "noise.txt", "frequency", r"noise.txt:3: NaN"),
    ("decreasing", "step.txt", "time", r"step.txt:4: time does not increase"),
    ("empty", "ac.txt", "frequency", r"ac.txt:1: empty"),
    ("missing", "ac.txt", "frequency", r"no such file"),
])
def test_reader_rejects_bad_files(case, name, scale, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(str(CASES / case / name), scale)


def test_reader_names_missing_column():
    table = measure.read_table(str(CASES / "no_column" / "ac.txt"), "frequency")
    with pytest.raises(measure.MeasureError, match=r"ac.txt:1: no column 'v\(out\)'"):
        table.column("v(out)")


# AC

def test_ac_one_pole():
    frequency = decades(100, 2e9, 20)
    zt = 1e4 / (1 + 1j * frequency / 200e6)
    figures = measure.measure_ac(frequency, zt)
    f3 = 200e6 * math.sqrt(10 ** 0.3 - 1)
    assert figures["zt_dbohm"] == pytest.approx(80, abs=0.001)
    assert figures["bw_mhz"] == pytest.approx(200, rel=0.01)
    assert figures["bw_mhz"] == pytest.approx(f3 / 1e6, rel=0.002)

    # Roll-off down to f-3dB/4 counts as ripple
    droop = 10 * math.log10(1 + (f3 / 4 / 200e6) ** 2)
    assert figures["ripple_db"] == pytest.approx(droop, abs=0.005)
    assert figures["peak_db"] == pytest.approx(0, abs=0.001)


def test_ac_peaking():
    frequency = decades(100, 2e9, 200)
    natural = 300e6
    quality = 1.0
    s = 1j * frequency / natural
    zt = 1e5 / (1 + s / quality + s ** 2)
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    figures = measure.measure_ac(frequency, zt)
    assert figures["zt_dbohm"] == pytest.approx(100, abs=0.001)
    assert figures["ripple_db"] == pytest.approx(peak, abs=0.005)
    assert figures["peak_db"] == pytest.approx(peak, abs=0.005)


def test_ac_droop():
    frequency = decades(100, 2e9, 20)
    s = 1j * frequency
    zt = 1e4 * (s / 50e3) / (1 + s / 50e3) / (1 + s / 200e6)
    droop = 20 * math.log10(math.sqrt(5) / 2)
    figures = measure.measure_ac(frequency, zt)
    assert figures["ripple_db"] == pytest.approx(droop, abs=0.005)


def test_ac_never_falls():
    frequency = decades(100, 2e9, 20)
    with pytest.raises(measure.MeasureError, match="never falls 3 dB"):
        measure.measure_ac(frequency, np.full(frequency.size, 1e4 + 0j))


def test_ac_needs_100hz():
    frequency = decades(1e3, 2e9, 20)
    with pytest.raises(measure.MeasureError, match="above 100 Hz"):
        measure.measure_ac(frequency, 1e4 / (1 + 1j * frequency / 200e6))


def high_pass(frequency, corner, quality):
    s = 1j * frequency / corner
    return s ** 2 / (s ** 2 + s / quality + 1)


def band_pass(frequency, centre, quality):
    s = 1j * frequency / centre
    return (s / quality) / (s ** 2 + s / quality + 1)


def test_ac_low_frequency_peak():
    frequency = decades(100, 2e9, 200)
    quality = 2.0
    zt = 1e4 * high_pass(frequency, 4e3, quality) / (1 + 1j * frequency / 200e6)
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    reference = 20 * math.log10(abs(1e4 * high_pass(2e6, 4e3, quality) / (1 + 2j / 200)))
    figures = measure.measure_ac(frequency, zt)
    assert figures["lf_peak_db"] == pytest.approx(peak + 80 - reference, abs=0.01)
    assert figures["lf_peak_db"] == pytest.approx(6.30, abs=0.02)


def test_ac_low_frequency_droop_is_negative():
    frequency = decades(100, 2e9, 20)
    s = 1j * frequency / 50e3
    zt = 1e4 * s / (1 + s) / (1 + 1j * frequency / 200e6)
    expected = 20 * math.log10(abs(2j / (1 + 2j)) / abs(40j / (1 + 40j)))
    figures = measure.measure_ac(frequency, zt)
    assert figures["lf_peak_db"] == pytest.approx(expected, abs=0.001)
    assert figures["lf_peak_db"] < -0.9


@pytest.mark.parametrize("low, high", [(1.0, 0.5), (0.5, 1.0)])
def test_ac_low_frequency_worst_bump(low, high):
    frequency = decades(100, 2e9, 400)
    zt = 1e4 * (1 + low * band_pass(frequency, 300, 10) + high * band_pass(frequency, 30e3, 10))
    zt = zt / (1 + 1j * frequency / 200e6)
    figures = measure.measure_ac(frequency, zt)
    assert figures["lf_peak_db"] == pytest.approx(20 * math.log10(1 + max(low, high)), abs=0.05)


def test_ac_peak_above_100khz_is_left_out():
    frequency = decades(100, 2e9, 200)
    bump = lambda f: 1 + band_pass(f, 300e3, 10)
    zt = 1e4 * bump(frequency) / (1 + 1j * frequency / 200e6)
    expected = 20 * math.log10(abs(bump(1e5)) / abs(bump(2e6) / (1 + 2j / 200)))
    figures = measure.measure_ac(frequency, zt)
    assert figures["lf_peak_db"] == pytest.approx(expected, abs=0.01)
    assert figures["peak_db"] == pytest.approx(6.02, abs=0.05)


# Noise

def test_noise_flat():
    frequency = decades(1e5, 1e8, 20)
    figures = measure.measure_noise(frequency, np.full(frequency.size, 2e-12))
    assert figures["inoise_pa"] == pytest.approx(2.0, rel=1e-9)


def test_noise_rising():
    frequency = decades(0.9e6, 47e6, 100)
    slope = 1e-12 / 1e6
    expected = slope * math.sqrt((40e6 ** 3 - 1e6 ** 3) / 3 / 39e6)
    figures = measure.measure_noise(frequency, slope * frequency)
    assert figures["inoise_pa"] == pytest.approx(expected * 1e12, rel=1e-3)


def test_noise_short_sweep():
    frequency = decades(1e6, 40e6, 20)[:-1]
    with pytest.raises(measure.MeasureError, match="sweep past 40 MHz"):
        measure.measure_noise(frequency, np.full(frequency.size, 2e-12))


# Step

def step_time():
    return np.concatenate((np.arange(0, 20e-9, 0.2e-9), np.arange(20e-9, 90e-9, 0.013e-9)))


def second_order(time, t0, damping, natural):
    elapsed = np.clip(time - t0, 0, None) * 2 * math.pi * natural
    damped = math.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * elapsed) / damped * np.sin(damped * elapsed + math.acos(damping))


@pytest.mark.parametrize("height", [0.2, -0.15])
def test_step_first_order(height):
    time = step_time()
    tau = 2e-9
    voltage = 0.6 + height * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / tau))
    figures = measure.measure_step(time, voltage, 20e-9)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(100) * 1e9, abs=0.01)


@pytest.mark.parametrize("height", [0.2, -0.15])
def test_step_second_order(height):
    time = step_time()
    damping, natural = 0.5, 100e6
    voltage = 0.6 + height * second_order(time, 20e-9, damping, natural)

    # Find the last exit from the 1 % band on a fine grid
    fine = np.arange(20e-9, 50e-9, 1e-13)
    outside = np.abs(second_order(fine, 20e-9, damping, natural) - 1) > 0.01
    settle = (fine[np.flatnonzero(outside)[-1]] - 20e-9) * 1e9
    overshoot = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))

    figures = measure.measure_step(time, voltage, 20e-9)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(settle, abs=0.02)


def test_step_wrong_start_is_seen():
    time = step_time()
    voltage = 0.6 + 0.2 * second_order(time, 20e-9, 0.5, 100e6)
    right = measure.measure_step(time, voltage, 20e-9)
    wrong = measure.measure_step(time, voltage, 25e-9)
    assert abs(wrong["settle_ns"] - right["settle_ns"]) > 4


def test_step_too_small():
    time = step_time()
    voltage = 0.6 + 0.5e-3 * (time > 20e-9)
    with pytest.raises(measure.MeasureError, match="smaller than 1 mV"):
        measure.measure_step(time, voltage, 20e-9)


# Sine

def sine_time(frequency, periods):
    generator = np.random.default_rng(1)
    steps = generator.uniform(0.3, 1.0, int(periods * 150)) / (100 * frequency)
    return np.cumsum(steps)


def test_sine_pure():
    frequency = 37.5e6
    time = sine_time(frequency, 30)
    voltage = 0.6 + 0.15 * np.sin(2 * math.pi * frequency * time + 0.4)
    figures = measure.measure_sine(time, voltage, frequency, 20)
    assert figures["error_pct"] < 0.01
    assert figures["vpp"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("harmonic", [3e-3, -1.5e-3])
def test_sine_third_harmonic(harmonic):
    frequency = 10e6
    time = sine_time(frequency, 30)
    phase = 2 * math.pi * frequency * time
    voltage = 0.5 + 0.15 * np.sin(phase) + harmonic * np.sin(3 * phase)
    figures = measure.measure_sine(time, voltage, frequency, 20)
    assert figures["error_pct"] == pytest.approx(abs(harmonic) / 0.3 * 100, abs=0.01)
    assert figures["vpp"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("amplitude", [0.05, 0.25])
def test_sine_wrong_amplitude(amplitude):
    frequency = 10e6
    time = sine_time(frequency, 30)
    voltage = 0.5 + amplitude * np.sin(2 * math.pi * frequency * time)
    with pytest.raises(measure.MeasureError, match="Vpp"):
        measure.measure_sine(time, voltage, frequency, 20)


def test_sine_short_run():
    frequency = 10e6
    time = sine_time(frequency, 10)
    with pytest.raises(measure.MeasureError, match="shorter than 20 periods"):
        measure.measure_sine(time, np.sin(2 * math.pi * frequency * time), frequency, 20)


def swing_run(tmp_path, nodes):
    frequency = 10e6
    time = sine_time(frequency, 30)
    phase = 2 * math.pi * frequency * time
    write_table(tmp_path / "sine.txt", "time", time, {"v(out)": 0.7 + 0.15 * np.sin(phase)})
    write_table(tmp_path / "nodes.txt", "time", time,
                {name: shape(time, phase) for name, shape in nodes.items()})
    return time[-1] - 20 / frequency


SWING_NODES = {
    "v(in)": lambda time, phase: 0.5 + 0.004 * np.sin(phase),
    "v(xdut.xfollower.vg)": lambda time, phase: 0.2 + 0.15 * np.cos(phase),
    "v(xdut.xcore.xamp.x)": lambda time, phase: 0.27 + 0.01 * (time > 0.5e-6),
}


def test_sine_node_swings(tmp_path):
    start = swing_run(tmp_path, SWING_NODES)

    # A spike before the fitted window must not count
    table = measure.read_table(str(tmp_path / "nodes.txt"), "time")
    spiked = dict((name, table.column(name).copy()) for name in table.names())
    spiked["v(xdut.xfollower.vg)"][5] = 1.5
    write_table(tmp_path / "nodes.txt", "time", table.scale, spiked)
    assert table.scale[5] < start

    result = run_cli("sine", "--dir", str(tmp_path), "--freq", "10e6", "--nodes", "nodes.txt")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["in_mean_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["in_max_v"] == pytest.approx(0.504, abs=1e-5)
    assert figures["in_min_v"] == pytest.approx(0.496, abs=1e-5)
    assert figures["vg_mean_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["vg_max_v"] == pytest.approx(0.35, abs=1e-4)
    assert figures["vg_min_v"] == pytest.approx(0.05, abs=1e-4)
    assert figures["x_min_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["x_max_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["vpp"] == pytest.approx(0.3, rel=1e-3)


def test_sine_node_names_collide(tmp_path):
    nodes = dict(SWING_NODES)
    nodes["v(xdut.vg)"] = SWING_NODES["v(xdut.xfollower.vg)"]
    swing_run(tmp_path, nodes)
    result = run_cli("sine", "--dir", str(tmp_path), "--freq", "10e6", "--nodes", "nodes.txt")
    assert result.returncode != 0
    assert "both print as 'vg'" in result.stderr


def test_sine_node_file_missing(tmp_path):
    swing_run(tmp_path, SWING_NODES)
    (tmp_path / "nodes.txt").unlink()
    result = run_cli("sine", "--dir", str(tmp_path), "--freq", "10e6", "--nodes", "nodes.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_sine_node_file_too_short(tmp_path):
    frequency = 10e6
    swing_run(tmp_path, SWING_NODES)
    time = sine_time(frequency, 5)
    write_table(tmp_path / "nodes.txt", "time", time, {"v(in)": np.full(time.size, 0.5)})
    result = run_cli("sine", "--dir", str(tmp_path), "--freq", "10e6", "--nodes", "nodes.txt")
    assert result.returncode != 0
    assert "outside the data" in result.stderr


def test_sine_nodes_seen_when_fit_refused(tmp_path):
    swing_run(tmp_path, SWING_NODES)
    time = measure.read_table(str(tmp_path / "sine.txt"), "time").scale
    write_table(tmp_path / "sine.txt", "time", time,
                {"v(out)": 0.7 + 0.01 * np.sin(2 * math.pi * 10e6 * time)})
    result = run_cli("sine", "--dir", str(tmp_path), "--freq", "10e6", "--nodes", "nodes.txt")
    assert result.returncode != 0
    assert "Vpp" in result.stderr
    assert "swing: vg" in result.stderr
    assert " = " not in result.stdout


# Pulse

def pulse_run(errors_low, errors_high, polarity=1):
    step = 0.2e-9
    time = np.arange(0, 6e-6, step)
    dark = 20e-9
    current = np.full(time.size, dark)
    voltage = np.where(time < 2.5e-6, 0.6, 0.55)
    high_gain = np.interp(time, [0, 2.5e-6, 2.501e-6, 1], [0, 0, 1.2, 1.2])

    # Add each pulse with its own transimpedance and a 5 ns lag
    starts = [0.5e-6, 1.5e-6, 3.5e-6, 4.5e-6]
    nominal = [1e4, 1e4, 1e5, 1e5]
    heights = [10e-6, 10e-6, 1e-6, 1e-6]
    for start, expected, height, error in zip(starts, nominal, heights,
                                              list(errors_low) + list(errors_high)):
        shape = np.interp(time, [start, start + 1e-9, start + 301e-9, start + 302e-9],
                          [0, height, height, 0], left=0, right=0)
        lagged = np.empty_like(shape)
        state = 0.0
        for index, value in enumerate(shape):
            state += step / 5e-9 * (value - state)
            lagged[index] = state
        current += shape
        voltage = voltage + polarity * expected * 10 ** (error / 20) * lagged
    return time, voltage, current, high_gain


@pytest.mark.parametrize("errors_low, errors_high, worst", [
    ((0.3, -0.8), (0.1, -0.2), 0.8),
    ((-0.8, 0.3), (-0.2, 0.1), 0.8),
    ((0.1, -0.2), (0.3, -0.6), 0.6),
    ((-0.2, 0.1), (-0.6, 0.3), 0.6),
])
def test_pulse_worst_error(errors_low, errors_high, worst):
    figures = measure.measure_pulse(*pulse_run(errors_low, errors_high), vdd=1.2)
    assert figures["error_db"] == pytest.approx(worst, abs=0.02)
    assert figures["zt10k_dbohm"] == pytest.approx(80 + np.mean(errors_low), abs=0.02)
    assert figures["zt100k_dbohm"] == pytest.approx(100 + np.mean(errors_high), abs=0.02)


def test_pulse_inverting_output():
    figures = measure.measure_pulse(*pulse_run((0.5, 0), (0, -0.1), polarity=-1), vdd=1.2)
    assert figures["error_db"] == pytest.approx(0.5, abs=0.02)


def test_pulse_needs_both_ranges():
    time, voltage, current, high_gain = pulse_run((0, 0), (0, 0))
    with pytest.raises(measure.MeasureError, match="no pulse in the 100 kOhm range"):
        measure.measure_pulse(time, voltage, current, np.zeros(time.size), vdd=1.2)


# Recovery

PROBE_EDGE = 1e-9
PROBE_WIDTH = 30e-9
PROBE_GAP = 200e-9


def doublet_starts(first, period, stop):
    starts = []
    for start in np.arange(first, stop, period):
        starts += [(start, 1), (start + PROBE_WIDTH + PROBE_GAP, -1)]
    return starts


def probe_rise(start):
    return start + PROBE_EDGE / 2


def recover_run(disturbance, changes, stop=120e-6, first=2e-6, period=2e-6, extra=()):
    """Doublet probes every period, a PWL disturbance current, and output gain changes.

    changes lists (moment, error_db, sign): from that moment on, the probes see
    10 kOhm with that error and output sign.
    """
    starts = doublet_starts(first, period, stop - 1e-6)
    corners = []
    for start, _ in starts:
        corners += [start, start + PROBE_EDGE, start + PROBE_EDGE + PROBE_WIDTH,
                    start + 2 * PROBE_EDGE + PROBE_WIDTH]
    moments = [moment for moment, _, _ in changes]
    time = np.unique(np.concatenate((np.arange(0, stop, 20e-9), corners,
                                     [point for point, _ in disturbance], moments)))
    # Drop points that the printed precision would merge
    time = np.sort(np.concatenate((time[np.concatenate(([True], np.diff(time) > 1e-13))], extra)))

    # Build the probe and disturbance currents
    probe = np.zeros(time.size)
    for start, sign in starts:
        shape = [start, start + PROBE_EDGE, start + PROBE_EDGE + PROBE_WIDTH,
                 start + 2 * PROBE_EDGE + PROBE_WIDTH]
        probe += sign * np.interp(time, shape, [0, 0.2e-6, 0.2e-6, 0], left=0, right=0)
    idist = np.interp(time, [point for point, _ in disturbance], [level for _, level in disturbance])

    # Apply the gain error and sign that hold at each moment
    error = np.full(time.size, 0.2)
    sign = np.ones(time.size)
    for moment, change_db, change_sign in changes:
        error[time >= moment] = change_db
        sign[time >= moment] = change_sign
    voltage = 0.6 + 0.05 * idist / 1e-6 + sign * 1e4 * 10 ** (error / 20) * probe
    return time, voltage, probe, idist, np.zeros(time.size), starts


def first_probe_after(starts, moment):
    return min(probe_rise(start) for start, _ in starts if start > moment)


RAMP_AND_STEP = [(0, 0), (9e-6, 0), (19e-6, 1e-6), (60e-6, 1e-6), (61e-6, 0.5e-6)]


@pytest.mark.parametrize("first_delay, second_delay", [(12e-6, 24e-6), (24e-6, 12e-6)])
def test_recover_ramp_and_step(first_delay, second_delay):
    changes = [(9e-6, -6, 1), (19e-6 + first_delay, 0.3, 1),
               (60e-6, -3, 1), (61e-6 + second_delay, 0, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes)
    figures = measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)
    first = (first_probe_after(starts, 19e-6 + first_delay) - 19e-6) * 1e6
    second = (first_probe_after(starts, 61e-6 + second_delay) - 61e-6) * 1e6
    assert figures["recover1_us"] == pytest.approx(first, abs=1e-3)
    assert figures["recover2_us"] == pytest.approx(second, abs=1e-3)
    assert figures["recover_us"] == pytest.approx(25.0005e-3 * 1e3, abs=1e-3)
    assert figures["error_db"] == pytest.approx(0.3, abs=1e-3)
    assert "recover3_us" not in figures


def test_recover_counts_a_wrong_sign_as_bad():
    changes = [(9e-6, 0, -1), (35e-6, 0, 1), (61e-6, 0, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes)
    figures = measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)
    assert figures["recover1_us"] == pytest.approx((first_probe_after(starts, 35e-6) - 19e-6) * 1e6, abs=1e-3)
    assert figures["recover2_us"] == pytest.approx((first_probe_after(starts, 61e-6) - 61e-6) * 1e6, abs=1e-3)


def test_recover_inverting_amplifier():
    changes = [(0, 0.2, -1), (9e-6, -6, -1), (31e-6, 0, -1), (61e-6, 0, -1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes)
    figures = measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)
    assert figures["recover1_us"] == pytest.approx(13.0005, abs=1e-3)


def test_recover_never_back():
    changes = [(9e-6, -6, 1), (31e-6, 0, 1), (60e-6, -2, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes)
    figures = measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)
    last = max(probe_rise(start) for start, _ in starts)
    assert figures["recover2_us"] == pytest.approx((last - 61e-6) * 1e6, abs=1e-3)
    assert figures["recover_us"] == figures["recover2_us"]
    assert figures["error_db"] == pytest.approx(2, abs=1e-3)


def test_recover_needs_a_lasting_return():
    # Good again only for the last 6 us of the run
    changes = [(9e-6, -6, 1), (31e-6, 0, 1), (60e-6, -2, 1), (113e-6, 0, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes)
    figures = measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)
    last = max(probe_rise(start) for start, _ in starts)
    assert figures["recover2_us"] == pytest.approx((last - 61e-6) * 1e6, abs=1e-3)


def test_recover_overload_pulse_is_one_disturbance():
    pulse = [(0, 0), (21.5e-6, 0), (21.501e-6, 300e-6), (21.511e-6, 300e-6), (21.512e-6, 0)]
    changes = [(21.5e-6, -20, 1), (39e-6, 0, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(pulse, changes, stop=80e-6)
    figures = measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)
    assert set(figures) == {"recover1_us", "recover_us", "error_db"}
    assert figures["recover_us"] == pytest.approx((first_probe_after(starts, 39e-6) - 21.512e-6) * 1e6, abs=1e-3)


def test_recover_ramp_with_tiny_steps_is_one_disturbance():
    tiny = 13e-6 + np.arange(1, 20) * 1e-17
    changes = [(9e-6, -6, 1), (31e-6, 0, 1), (61e-6, 0, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes, extra=tiny)
    assert np.any(np.diff(time) < 1e-16)
    assert measure.find_disturbances(time, idist) == [
        pytest.approx((9e-6, 19e-6), abs=1e-12), pytest.approx((60e-6, 61e-6), abs=1e-12)]


def test_recover_dead_amplifier():
    time, voltage, probe, idist, high_gain, _ = recover_run(RAMP_AND_STEP, [])
    with pytest.raises(measure.MeasureError, match="before any disturbance, reads -240"):
        measure.measure_recover(time, np.full(time.size, 0.6), probe, idist, high_gain, 1.2)


def test_recover_needs_a_reference_probe():
    time, voltage, probe, idist, high_gain, _ = recover_run(RAMP_AND_STEP, [], first=20e-6)
    with pytest.raises(measure.MeasureError, match="before the first disturbance"):
        measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)


def test_recover_needs_a_disturbance():
    time, voltage, probe, idist, high_gain, _ = recover_run([(0, 1e-7), (1, 1e-7)], [])
    with pytest.raises(measure.MeasureError, match="no disturbance"):
        measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)


def test_recover_needs_probes_after_each_disturbance():
    late = [(0, 0), (9e-6, 0), (19e-6, 1e-6), (117.5e-6, 1e-6), (118e-6, 0)]
    time, voltage, probe, idist, high_gain, _ = recover_run(late, [])
    with pytest.raises(measure.MeasureError, match="at least two are needed"):
        measure.measure_recover(time, voltage, probe, idist, high_gain, 1.2)


def test_recover_cli_and_input_levels(tmp_path, monkeypatch):
    changes = [(9e-6, -6, 1), (31e-6, 0, 1), (60e-6, -3, 1), (73e-6, 0, 1)]
    time, voltage, probe, idist, high_gain, starts = recover_run(RAMP_AND_STEP, changes)
    level = 0.5 + np.interp(time, [0, 20e-6, 20.5e-6, 21e-6, 70e-6, 70.5e-6, 71e-6, 1],
                            [0, 0, 1.1, 0, 0, -0.72, 0, 0])
    write_table(tmp_path / "recover.txt", "time", time,
                {"isig": probe, "idist": idist, "v(out)": voltage,
                 "v(high_gain)": high_gain, "v(in)": level})
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    result = run_cli("recover", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["recover_us"] == pytest.approx(13.0005, abs=1e-3)
    assert figures["in_max_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["in_min_v"] == pytest.approx(-0.22, abs=1e-6)
    assert figures["in_headroom_v"] == pytest.approx(1.14 + 0.3 - 1.6, abs=1e-6)


@pytest.mark.parametrize("folder, message", [
    ("recover_no_idist", "no column 'idist'"),
    ("recover_garbled", "not a number"),
    ("missing", "no such file"),
])
def test_recover_cli_bad_input(folder, message):
    result = run_cli("recover", "--dir", str(CASES / folder), "--vdd", "1.2")
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


# Loop

def crossing_margins(low, high):
    frequency = decades(1e2, 1e9, 50)
    x = np.log10(frequency)
    level = -(x - 3) * (x - 5) * (x - 7)
    phase = low + (high - low) * (x - 3) / 4
    return frequency, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def test_loop_one_pole():
    frequency = decades(1, 1e10, 50)
    gain = 100 / (1 + 1j * frequency / 1e6)
    figures = measure.measure_loop(frequency, gain)
    assert figures["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(9999))), abs=0.05)
    assert figures["crossover_hz"] == pytest.approx(1e6 * math.sqrt(9999), rel=0.005)
    assert figures["gain_db"] == pytest.approx(40, abs=0.001)


def test_loop_three_poles():
    frequency = decades(1, 1e10, 50)
    gain = 1000 / (1 + 1j * frequency / 1e6) ** 3
    x = math.sqrt(1000 ** (2 / 3) - 1)
    figures = measure.measure_loop(frequency, gain)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert figures["phase_margin_deg"] < 0


def test_loop_integrators():
    frequency = decades(1, 1e10, 50)
    integrator = 1e6 / (1j * frequency)
    figures = measure.measure_loop(frequency, integrator)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.01)
    assert figures["crossover_hz"] == pytest.approx(1e6, rel=0.001)

    # Double integrator with a lead zero, as in a DC servo
    servo = (1e4 / (1j * frequency)) ** 2 * (1 + 1j * frequency / 3e3)
    figures = measure.measure_loop(frequency, servo)
    crossover = figures["crossover_hz"]
    assert abs(servo[0]) > 1e6
    assert figures["phase_margin_deg"] == pytest.approx(
        math.degrees(math.atan(crossover / 3e3)), abs=0.2)
    assert 20e3 < crossover < 60e3


@pytest.mark.parametrize("low, high, worst, where", [
    (-150, -120, 30, 1e3),
    (-120, -150, 30, 1e7),
])
def test_loop_worst_crossing(low, high, worst, where):
    frequency, gain = crossing_margins(low, high)
    figures = measure.measure_loop(frequency, gain)
    assert figures["phase_margin_deg"] == pytest.approx(worst, abs=0.05)
    assert figures["crossover_hz"] == pytest.approx(where, rel=0.01)


def test_loop_impossible_margin():
    # A loop that starts beyond -180 deg and wraps gives a margin above 180 deg
    frequency = decades(1, 1e10, 50)
    gain = -100 / (1 + 1j * frequency / 1e6) * np.exp(-1j * 0.3)
    with pytest.raises(measure.MeasureError, match="outside -180 to 180"):
        measure.measure_loop(frequency, gain)


def test_loop_no_crossing():
    frequency = decades(1, 1e10, 20)
    with pytest.raises(measure.MeasureError, match="never crosses 1"):
        measure.measure_loop(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_loop_formula_and_probe_check():
    # Check the combination on a loaded loop where neither injection alone is exact
    response = 50 / (1 + 1j * decades(1, 1e9, 10) / 1e5)
    ratio = 9.0
    loaded = -1 / (1 + response + 1 / ratio)
    driving = loaded + 1
    current = -(response + 1) * ratio / (1 + (response + 1) * ratio)
    expected = response * ratio / (1 + ratio)
    assert np.allclose(measure.loop_gain(driving, loaded, current), expected, rtol=1e-9)
    with pytest.raises(measure.MeasureError, match="column order"):
        measure.loop_gain(loaded, driving, current)


LOOP_DECK = """* ideal loop for the probe check
{stages}
ebuffer e 0 n{count} 0 1
rout e a 100
rload b 0 900
vloop a b dc 0 ac 1
iloop 0 b dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
wrdata loop_v.txt v(a) v(b)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1k 10g
wrdata loop_i.txt i(vloop)
.endc
.end
"""


def run_loop_deck(folder, count, stage_gain):
    # Invert in each stage so that an odd count closes a negative-feedback loop
    lines = []
    for index in range(1, count + 1):
        source = "b" if index == 1 else f"n{index - 1}"
        lines += [f"g{index} n{index} 0 {source} 0 {stage_gain / 1e3}",
                  f"r{index} n{index} 0 1k",
                  f"c{index} n{index} 0 100p"]
    deck = LOOP_DECK.format(stages="\n".join(lines), count=count)
    (folder / "loop.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    pole = 1 / (2 * math.pi * 1e3 * 100e-12)
    return pole, stage_gain ** count * 0.9


def test_loop_ngspice_one_pole(tmp_path):
    pole, dc_gain = run_loop_deck(tmp_path, 1, 100 / 0.9)
    voltages = measure.read_table(str(tmp_path / "loop_v.txt"), "frequency")
    currents = measure.read_table(str(tmp_path / "loop_i.txt"), "frequency")
    frequency = voltages.scale
    gain = measure.loop_gain(voltages.column("v(a)"), voltages.column("v(b)"),
                             currents.column("i(vloop)"))
    assert np.allclose(gain, dc_gain / (1 + 1j * frequency / pole), rtol=1e-5)

    result = run_cli("loop", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    crossing = math.sqrt(dc_gain ** 2 - 1)
    assert figures["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(crossing)), abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=1)
    assert figures["crossover_hz"] == pytest.approx(pole * crossing, rel=0.005)
    assert figures["gain_db"] == pytest.approx(40, abs=0.01)


def test_loop_ngspice_three_poles(tmp_path):
    pole, dc_gain = run_loop_deck(tmp_path, 3, 5)
    voltages = measure.read_table(str(tmp_path / "loop_v.txt"), "frequency")
    currents = measure.read_table(str(tmp_path / "loop_i.txt"), "frequency")
    gain = measure.loop_gain(voltages.column("v(a)"), voltages.column("v(b)"),
                             currents.column("i(vloop)"))
    assert np.allclose(gain, dc_gain / (1 + 1j * voltages.scale / pole) ** 3, rtol=1e-5)

    figures = measure.kind_loop(str(tmp_path), None)
    crossing = math.sqrt(dc_gain ** (2 / 3) - 1)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=0.2)
    assert figures["phase_margin_deg"] < -45
    assert figures["crossover_hz"] == pytest.approx(pole * crossing, rel=0.005)


# DC

def dc_run(order):
    time = np.arange(0, 20e-6 + 1e-12, 10e-9)
    after = np.clip(time - 1e-6, 0, None)
    ramp = np.clip(time / 1e-6, 0, 1)
    current = -2e-3 * ramp * (1 + 0.05 * np.sin(2 * math.pi * time / 1e-6))
    nodes = {
        "v(out)": ramp * (0.7 + 0.02 * np.exp(-after / 0.5e-6)),
        "v(xdut.vd)": ramp * (0.6 + 0.05 * np.exp(-after / 1e-6)),
        "v(xdut.xcore.n1)": ramp * (0.3 - 0.1 * np.exp(-after / 0.4e-6)),
    }
    columns = {"i(vdd)": current}
    for name in order:
        columns[name] = nodes[name]
    return time, columns


@pytest.mark.parametrize("order", [
    ["v(out)", "v(xdut.vd)", "v(xdut.xcore.n1)"],
    ["v(xdut.xcore.n1)", "v(xdut.vd)", "v(out)"],
])
def test_dc_power_and_settling(tmp_path, order, monkeypatch):
    time, columns = dc_run(order)
    write_table(tmp_path / "dc.txt", "time", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-4)
    assert figures["out_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(math.log(50), abs=0.005)
    assert figures["xdut_vd_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["xdut_xcore_n1_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["startup_us"] == figures["settle_us"]
    assert "out_v" in figures and len(figures) == 6


def test_dc_second_run_prefixed(tmp_path, monkeypatch):
    time, columns = dc_run(["v(out)", "v(xdut.vd)"])
    write_table(tmp_path / "dc.txt", "time", time, columns)
    columns["v(xdut.vd)"] = columns["v(xdut.vd)"] - 0.1
    columns["i(vdd)"] = 2 * columns["i(vdd)"]
    write_table(tmp_path / "dcmax.txt", "time", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6", "--also", "dcmax.txt=max_")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-4)
    assert figures["max_power_mw"] == pytest.approx(4.8, rel=1e-4)
    assert figures["xdut_vd_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["max_xdut_vd_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("also, message", [
    ("dcmax.txt", "FILE=PREFIX"),
    ("missing.txt=max_", "no such file"),
])
def test_dc_second_run_bad(tmp_path, monkeypatch, also, message):
    time, columns = dc_run(["v(out)"])
    write_table(tmp_path / "dc.txt", "time", time, columns)
    write_table(tmp_path / "dcmax.txt", "time", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6", "--also", also)
    assert result.returncode != 0
    assert message in result.stderr


def test_dc_needs_supply(tmp_path, monkeypatch):
    time, columns = dc_run(["v(out)"])
    write_table(tmp_path / "dc.txt", "time", time, columns)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6")
    assert result.returncode != 0
    assert "--vdd" in result.stderr


def settling_run(tau):
    time = np.arange(0, 40e-6 + 1e-12, 10e-9)
    after = np.clip(time - 1e-6, 0, None)
    ramp = np.clip(time / 1e-6, 0, 1)
    return time, {
        "i(vdd)": -2e-3 * ramp,
        "v(out)": ramp * 0.7,
        "v(xdut.vd)": ramp * (0.6 + 0.05 * np.exp(-after / tau)),
    }


@pytest.mark.parametrize("taus", [(1e-6, 3e-6, 2e-6), (3e-6, 1e-6, 2e-6), (2e-6, 1e-6, 3e-6)])
def test_dc_startup_is_slowest_run(tmp_path, monkeypatch, taus):
    for name, tau in zip(["dc.txt", "dczero.txt", "dcmax.txt"], taus):
        time, columns = settling_run(tau)
        write_table(tmp_path / name, "time", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6",
                     "--also", "dczero.txt=zero_", "--also", "dcmax.txt=max_")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = [tau * math.log(50) * 1e6 for tau in taus]
    assert figures["settle_us"] == pytest.approx(expected[0], abs=0.01)
    assert figures["zero_settle_us"] == pytest.approx(expected[1], abs=0.01)
    assert figures["max_settle_us"] == pytest.approx(expected[2], abs=0.01)
    assert figures["startup_us"] == pytest.approx(max(expected), abs=0.01)


@pytest.mark.parametrize("creep, unsettled", [(0.5e-3, True), (0.05e-3, False)])
def test_dc_late_drift_is_not_settled(creep, unsettled):
    # The node stays within 1 mV of its last sample, but creeps from 33 us to the end
    time, columns = settling_run(1e-6)
    nodes = {"out": columns["v(out)"], "xdut.vd": columns["v(xdut.vd)"],
             "xdut.vsb": 0.2 + creep * np.clip((time - 33e-6) / 7e-6, 0, None)}
    figures = measure.measure_dc(time, columns["i(vdd)"], nodes, 1.2, 1e-6)
    if unsettled:
        assert figures["settle_us"] == pytest.approx(39, abs=1e-6)
    else:
        assert figures["settle_us"] == pytest.approx(math.log(50), abs=0.01)


def window_run(tmp_path, offset):
    time, columns = settling_run(1e-6)
    columns["v(xdut.bias_vd)"] = np.clip(time / 1e-6, 0, 1) * 0.6 - offset
    write_table(tmp_path / "dc.txt", "time", time, columns)


@pytest.mark.parametrize("offset, started", [(0.05, True), (-0.08, True), (0.12, False), (-0.3, False)])
def test_dc_window_marks_a_dead_start(tmp_path, monkeypatch, offset, started):
    window_run(tmp_path, offset)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6",
                     "--window", "xdut.vd:xdut.bias_vd:0.1")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = math.log(50) if started else 39
    assert figures["startup_us"] == pytest.approx(expected, abs=0.01)
    assert ("has not started" in result.stderr) != started


@pytest.mark.parametrize("window, message", [
    ("xdut.vd:xdut.missing:0.1", "no v(xdut.missing) column"),
    ("xdut.vd:xdut.bias_vd", "NODE:REFERENCE:VOLTS"),
    ("xdut.vd:xdut.bias_vd:wide", "NODE:REFERENCE:VOLTS"),
])
def test_dc_window_bad(tmp_path, monkeypatch, window, message):
    window_run(tmp_path, 0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6", "--window", window)
    assert result.returncode != 0
    assert message in result.stderr


def test_dc_startup_needs_every_run(tmp_path, monkeypatch):
    time, columns = settling_run(1e-6)
    write_table(tmp_path / "dc.txt", "time", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = run_cli("dc", "--dir", str(tmp_path), "--t-ramp", "1e-6",
                     "--also", "dczero.txt=zero_")
    assert result.returncode != 0
    assert "dczero.txt: no such file" in result.stderr


# Command line

def test_cli_prints_figures(tmp_path):
    frequency = decades(100, 2e9, 20)
    write_table(tmp_path / "ac.txt", "frequency", frequency,
                {"v(out)": 1e4 / (1 + 1j * frequency / 200e6)})
    result = run_cli("ac", "--dir", str(tmp_path), "--nominal", "80")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"zt_dbohm", "bw_mhz", "ripple_db", "peak_db", "lf_peak_db"}
    assert figures["zt_dbohm"] == pytest.approx(80, abs=0.001)


@pytest.mark.parametrize("nominal, printed", [(80, True), (100, False), (74.5, True), (73.5, False)])
def test_cli_ac_leaves_out_peak_of_broken_amplifier(tmp_path, nominal, printed):
    frequency = decades(100, 2e9, 20)
    write_table(tmp_path / "ac.txt", "frequency", frequency,
                {"v(out)": 1e4 / (1 + 1j * frequency / 200e6)})
    result = run_cli("ac", "--dir", str(tmp_path), "--nominal", str(nominal))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert ("lf_peak_db" in figures) == printed
    assert figures["zt_dbohm"] == pytest.approx(80, abs=0.001)


def test_cli_ac_needs_nominal(tmp_path):
    frequency = decades(100, 2e9, 20)
    write_table(tmp_path / "ac.txt", "frequency", frequency,
                {"v(out)": 1e4 / (1 + 1j * frequency / 200e6)})
    result = run_cli("ac", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "--nominal" in result.stderr


@pytest.mark.parametrize("kind, folder, message", [
    ("ac", "missing", "no such file"),
    ("ac", "garbled", "not a number"),
    ("ac", "short_row", "fields"),
    ("ac", "no_column", "no column 'v(out)'"),
    ("ac", "empty", "empty"),
    ("noise", "nan", "NaN"),
    ("step", "decreasing", "does not increase"),
])
def test_cli_fails_on_bad_input(kind, folder, message):
    result = run_cli(kind, "--dir", str(CASES / folder), "--t0", "1e-9")
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_cli_needs_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = run_cli("ac")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Servo hold

HOLD_VDD = 1.26
HOLD_START = 0.5e-3


def hold_time(stop=1.5e-3, step=100e-9):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def low_pulses(time, pulses, vdd=HOLD_VDD, edge=1e-6):
    # Drop to zero over one edge at each start and climb back over one edge at each end
    track = np.full(time.size, vdd)
    for start, stop in pulses:
        track = np.minimum(track, np.interp(
            time, [start - edge / 2, start + edge / 2, stop - edge / 2, stop + edge / 2],
            [vdd, 0, 0, vdd], left=vdd, right=vdd))
    return track


def bump(time, centre, width, height):
    return height * np.exp(-((time - centre) / width) ** 2)


def hold_run(sign=1, stop=1.5e-3):
    time = hold_time(stop)
    bias_vd = np.full(time.size, 0.65)
    vd = (bias_vd + bump(time, 0.2e-3, 5e-6, -0.3)
          + sign * bump(time, 0.7e-3, 5e-6, -0.07) + sign * bump(time, 1.1e-3, 5e-6, 0.04))
    pulses = [(0.3e-3, 0.32e-3), (0.6e-3, 0.61e-3), (0.9e-3, 0.93e-3), (1.2e-3, 1.25e-3)]
    track = low_pulses(time, pulses)
    out = 0.65 + 0.004 * np.sin(2 * math.pi * time / 77e-6) + bump(time, 0.1e-3, 5e-6, 0.2)
    return time, vd, bias_vd, track, out


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_known_answer(sign):
    figures = measure.measure_hold(*hold_run(sign), HOLD_VDD, HOLD_START)
    assert figures["vd_offset_mv"] == pytest.approx(70, abs=0.05)
    assert figures["track_exits"] == 3
    assert figures["acquire_us"] == pytest.approx(10 + 30 + 50, abs=1e-3)
    assert figures["out_wander_mv"] == pytest.approx(8, abs=0.01)


def test_hold_offset_against_bias_vd():
    # Fold every excursion upward, then shift bias_vd so the positive side wins
    time, vd, bias_vd, track, out = hold_run()
    upward = measure.measure_hold(time, bias_vd + np.abs(vd - bias_vd) * (time > 0.5e-3),
                                  bias_vd, track, out, HOLD_VDD, HOLD_START)
    assert upward["vd_offset_mv"] == pytest.approx(70, abs=0.05)
    time, vd, bias_vd, track, out = hold_run()
    shifted = measure.measure_hold(time, vd, bias_vd - 0.02, track, out, HOLD_VDD, HOLD_START)
    assert shifted["vd_offset_mv"] == pytest.approx(60, abs=0.05)


def test_hold_track_threshold_at_mid_supply():
    # A dip to 0.45 VDD is an exit, one to 0.55 VDD is not
    time, vd, bias_vd, _, out = hold_run()
    track = low_pulses(time, [(0.7e-3, 0.72e-3)])
    deep = HOLD_VDD - 0.55 * (HOLD_VDD - track)
    shallow = HOLD_VDD - 0.45 * (HOLD_VDD - track)
    assert measure.measure_hold(time, vd, bias_vd, deep, out, HOLD_VDD, HOLD_START)["track_exits"] == 1
    assert measure.measure_hold(time, vd, bias_vd, shallow, out, HOLD_VDD, HOLD_START)["track_exits"] == 0

    # The same dip to 0.6 V is an exit at 1.26 V and not at 1.14 V
    dip = HOLD_VDD - (HOLD_VDD - 0.6) / HOLD_VDD * (HOLD_VDD - track)
    assert measure.measure_hold(time, vd, bias_vd, dip, out, 1.26, HOLD_START)["track_exits"] == 1
    assert measure.measure_hold(time, vd, bias_vd, dip, out, 1.14, HOLD_START)["track_exits"] == 0


def test_hold_noisy_edge_counts_once():
    time, vd, bias_vd, _, out = hold_run()
    track = np.interp(time, [0, 0.8e-3, 0.9e-3, 1.5e-3], [HOLD_VDD, HOLD_VDD, 0, 0])
    noisy = track + 0.05 * np.sin(2 * math.pi * time / 1.3e-6)
    level = HOLD_VDD / 2
    crossings = np.count_nonzero(np.diff((noisy < level).astype(int)) == 1)
    assert crossings > 5
    figures = measure.measure_hold(time, vd, bias_vd, noisy, out, HOLD_VDD, HOLD_START)
    assert figures["track_exits"] == 1
    assert figures["acquire_us"] == pytest.approx(650, abs=1)


def test_hold_low_all_along():
    time, vd, bias_vd, _, out = hold_run()
    figures = measure.measure_hold(time, vd, bias_vd, np.zeros(time.size), out, HOLD_VDD, HOLD_START)
    assert figures["track_exits"] == 0
    assert figures["acquire_us"] == pytest.approx(1000, abs=1e-6)


def test_hold_low_at_window_start():
    # Track mode starts late in the window and never leaves it
    time, vd, bias_vd, _, out = hold_run()
    track = low_pulses(time, [(0.4e-3, 0.8e-3)])
    figures = measure.measure_hold(time, vd, bias_vd, track, out, HOLD_VDD, HOLD_START)
    assert figures["track_exits"] == 0
    assert figures["acquire_us"] == pytest.approx(300, abs=1e-3)


def test_hold_run_too_short():
    with pytest.raises(measure.MeasureError, match="before the window start plus 1 ms"):
        measure.measure_hold(*hold_run(stop=1.45e-3), HOLD_VDD, HOLD_START)


def test_hold_too_few_points():
    time = np.linspace(0, 1.5e-3, 1201)
    flat = np.full(time.size, 0.65)
    with pytest.raises(measure.MeasureError, match="fewer than 1000"):
        measure.measure_hold(time, flat, flat, np.full(time.size, HOLD_VDD), flat, HOLD_VDD, HOLD_START)


def test_hold_gap_in_window():
    time = hold_time()
    time = time[(time < 0.9e-3) | (time > 0.905e-3)]
    flat = np.full(time.size, 0.65)
    with pytest.raises(measure.MeasureError, match="could hide a mode change"):
        measure.measure_hold(time, flat, flat, np.full(time.size, HOLD_VDD), flat, HOLD_VDD, HOLD_START)


HOLD_COLUMNS = ["v(xdut.vd)", "v(xdut.bias_vd)", "v(xdut.xcore.xservo.track)", "v(out)"]


def test_hold_cli(tmp_path, monkeypatch):
    time, *waves = hold_run(-1)
    write_table(tmp_path / "hold.txt", "time", time, dict(zip(HOLD_COLUMNS, waves)))
    monkeypatch.setenv("SIGNOFF_VDD", str(HOLD_VDD))
    result = run_cli("hold", "--dir", str(tmp_path), "--t-start", "0.5e-3")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"vd_offset_mv", "track_exits", "acquire_us", "out_wander_mv"}
    assert figures["vd_offset_mv"] == pytest.approx(70, abs=0.05)
    assert figures["track_exits"] == 3
    assert figures["acquire_us"] == pytest.approx(90, abs=1e-3)
    assert figures["out_wander_mv"] == pytest.approx(8, abs=0.01)

    # An earlier window takes in the first fall
    result = run_cli("hold", "--dir", str(tmp_path), "--t-start", "0.25e-3", "--vdd", "1.26")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["track_exits"] == 4
    assert figures["acquire_us"] == pytest.approx(110, abs=1e-3)


def test_hold_cli_needs_start(tmp_path):
    time, *waves = hold_run()
    write_table(tmp_path / "hold.txt", "time", time, dict(zip(HOLD_COLUMNS, waves)))
    result = run_cli("hold", "--dir", str(tmp_path), "--vdd", "1.26")
    assert result.returncode != 0
    assert "--t-start" in result.stderr


@pytest.mark.parametrize("folder, message", [
    ("hold_no_track", "no column 'v(xdut.xcore.xservo.track)'"),
    ("hold_garbled", "hold.txt:4: not a number"),
    ("hold_short", "before the window start plus 1 ms"),
    ("missing", "no such file"),
])
def test_hold_cli_bad_input(folder, message):
    result = run_cli("hold", "--dir", str(CASES / folder), "--vdd", "1.2", "--t-start", "0.5e-3")
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
