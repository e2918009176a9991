import math

import numpy as np
import pytest

from spenra import measure

LSB = 0.01875


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def digital(time, edges, vdd, start=0, slew=30e-12):
    level, points, values = start, [time[0]], [start * vdd]
    for edge in edges:
        points += [edge - slew / 2, edge + slew / 2]
        values += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    points.append(time[-1])
    values.append(level * vdd)
    return np.interp(time, points, values)


# read_wrdata

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(a)", "v(xs.top)"], [[0, 0.6, 1.0], [1e-9, 0.7, 2.0], [2e-9, 0.8, 3.0]])
    data = measure.read_wrdata(str(path), ["v(xs.top)", "v(a)"])
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["v(a)"], [0.6, 0.7, 0.8])
    assert np.allclose(data["v(xs.top)"], [1.0, 2.0, 3.0])


def test_read_wrdata_ngspice_layout(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time            v(a)            i(v1)          \n"
                    " 0.00000000e+00  6.00000000e-01  0.00000000e+00 \n"
                    " 1.00000000e-13  6.00017907e-01 -3.57426709e-07 \n")
    data = measure.read_wrdata(str(path), ["i(v1)"])
    assert data["i(v1)"][1] == pytest.approx(-3.57426709e-07)


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1 zz\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n",
    "time v(a)\n",
    "",
    "v(a) time\n0 1\n1 2\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path), ["v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(a)"], [[0, 1], [1, 2]])
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path), ["v(b)"])


# sample_levels

def test_sample_levels_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 0.0])
    levels = measure.sample_levels(time, wave, [0.4, 0.6, 1.4, 1.6], 0.5)
    assert list(levels) == [0, 1, 1, 0]
    assert levels.dtype.kind == "i"


def test_sample_levels_outside_record():
    with pytest.raises(ValueError):
        measure.sample_levels([0.0, 1.0], [0.0, 1.0], [1.5], 0.5)
    with pytest.raises(ValueError):
        measure.sample_levels([0.0, 1.0], [0.0, 1.0], [-0.1], 0.5)


# codes

def test_codes_from_bits_msb_first():
    bits = [[1, 0, 1], [0, 0, 1], [0, 0, 1], [0, 0, 1], [0, 0, 1], [0, 1, 0]]
    assert list(measure.codes_from_bits(bits)) == [32, 1, 62]


@pytest.mark.parametrize("bits", [
    [[1]] * 5,
    [[1]] * 5 + [[2]],
    [[1]] * 5 + [[1, 0]],
])
def test_codes_from_bits_bad(bits):
    with pytest.raises(ValueError):
        measure.codes_from_bits(bits)


def test_ideal_code():
    vd = np.array([0.0, -0.5, 1.5, -1.0, 40, -40]) * LSB
    assert list(measure.ideal_code(vd)) == [32, 31, 33, 31, 63, 0]
    assert measure.ideal_code(3.5 * LSB, lsb=2 * LSB) == 33


def test_code_errors_sign():
    vds = np.array([0.5, 10.5, -10.5]) * LSB
    codes = [32, 44, 20]
    assert list(measure.code_errors(codes, vds)) == [0, 2, -1]
    with pytest.raises(ValueError):
        measure.code_errors([32, 33], [0.0])


# sine fit

def test_sine_fit_recovers():
    fs, fin, n = 200e6, 95e6, 40
    angle = 2 * math.pi * fin / fs * np.arange(n)
    amplitude, phase, offset, residuals = measure.sine_fit(20 * np.sin(angle + 0.3) + 31.5, fs, fin)
    assert amplitude == pytest.approx(20, abs=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(31.5, abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9


def test_sine_fit_error_ideal_quantizer():
    fs, fin = 200e6, 95e6
    for n in (40, 4000):
        amplitude = 0.6 * 10 ** (-0.5 / 20)
        vd = amplitude * np.sin(2 * math.pi * fin / fs * np.arange(n) + 0.1)
        codes = measure.ideal_code(vd)
        assert 0.4 < measure.sine_fit_error(codes, fs, fin) < 0.55

        codes[7] += 2
        assert 1.8 < measure.sine_fit_error(codes, fs, fin) < 2.6


def test_sine_fit_bad():
    with pytest.raises(ValueError):
        measure.sine_fit([1, 2, 3], 200e6, 95e6)
    with pytest.raises(ValueError):
        measure.sine_fit([1, 2, np.nan, 3, 4], 200e6, 95e6)
    with pytest.raises(ValueError):
        measure.sine_fit(np.ones(10), 200e6, 200e6)


# crossings

def test_crossing_time_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing_time(time, wave, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing_time(time, wave, 0.25, "fall") == pytest.approx(1.75)
    assert measure.crossing_time(time, wave, 0.25, "rise", after=0.5) == pytest.approx(2.25)
    assert measure.crossing_time(time, wave, 0.8, "fall", after=0.5) == pytest.approx(1.2)


def test_crossing_time_missing():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 0.0])
    with pytest.raises(ValueError):
        measure.crossing_time(time, wave, 1.5, "rise")
    with pytest.raises(ValueError):
        measure.crossing_time(time, wave, 0.5, "rise", after=1.0)
    with pytest.raises(ValueError):
        measure.crossing_time(time, wave, 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossing_time(time, wave[:2], 0.5, "rise")


# transitions

def test_transition_from_ramp_midpoint():
    levels = np.arange(8) * 0.1
    decisions = [0, 0, 0, 0, 0, 1, 1, 1]
    assert measure.transition_from_ramp(levels, decisions) == pytest.approx(0.45)
    assert measure.transition_from_ramp(levels[::-1], decisions[::-1]) == pytest.approx(0.45)


def test_transition_from_ramp_noise():
    levels = np.arange(8.0)
    decisions = [0, 0, 0, 1, 0, 1, 1, 1]
    with pytest.raises(ValueError):
        measure.transition_from_ramp(levels, decisions)
    assert measure.transition_from_ramp(levels, decisions, allow_noise=True) == pytest.approx(3.5)
    assert measure.transition_from_ramp(levels, [0, 0, 0, 0, 1, 1, 1, 1], allow_noise=True) == pytest.approx(3.5)
    assert measure.transition_from_ramp(levels, [0, 0, 0, 0, 0, 0, 1, 1], allow_noise=True) == pytest.approx(5.5)


@pytest.mark.parametrize("levels, decisions", [
    ([0, 1, 2, 3], [0, 0, 0, 0]),
    ([0, 1, 2, 3], [1, 1, 1, 1]),
    ([0, 1, 2, 3], [1, 1, 0, 0]),
    ([0, 2, 1, 3], [0, 0, 1, 1]),
    ([0, 1, 2, 3], [0, 2, 1, 1]),
    ([0, 1, 2], [0, 1]),
])
def test_transition_from_ramp_bad(levels, decisions):
    with pytest.raises(ValueError):
        measure.transition_from_ramp(levels, decisions, allow_noise=True)


def test_bisect_window():
    calls = []

    def decide(v):
        calls.append(v)
        return int(v > 0.3)

    assert measure.bisect_window(-1.0, 1.0, decide, 1e-4) == pytest.approx(0.3, abs=1e-4)
    assert len(calls) < 20
    assert measure.bisect_window(1.0, -1.0, decide, 1e-4) == pytest.approx(0.3, abs=1e-4)
    assert measure.bisect_window(-1.0, 1.0, lambda v: int(v < -0.2), 1e-4) == pytest.approx(-0.2, abs=1e-4)
    with pytest.raises(ValueError):
        measure.bisect_window(0.5, 1.0, decide, 1e-4)
    with pytest.raises(ValueError):
        measure.bisect_window(-1.0, 1.0, decide, 0)


def test_code_widths():
    transitions = np.array([0.0, 1.0, 3.0, 2.5]) * LSB
    assert np.allclose(measure.code_widths(transitions), [1.0, 2.0, -0.5])
    assert np.allclose(measure.code_widths([0.0, 0.02], lsb=0.01), [2.0])
    with pytest.raises(ValueError):
        measure.code_widths([0.1])
    with pytest.raises(ValueError):
        measure.code_widths([0.1, np.nan])


def test_worst_both_orders():
    assert measure.worst([2.0, -3.0]) == (-3.0, 1)
    assert measure.worst([-3.0, 2.0]) == (-3.0, 0)
    assert measure.worst([2.0, -3.0], key=lambda v: v) == (2.0, 0)
    assert measure.worst([-3.0, 2.0], key=lambda v: v) == (2.0, 1)
    with pytest.raises(ValueError):
        measure.worst([])


# wake

def wake_record(pd_edges, valid_edges, vdd=1.2):
    time = np.arange(0, 600e-9, 5e-12)
    clk = digital(time, np.arange(5e-9, 600e-9, 2.5e-9), vdd)
    return time, digital(time, pd_edges, vdd, start=1), digital(time, valid_edges, vdd), clk


def test_wake_time():
    time, pd, valid, clk = wake_record([100e-9], [340.1e-9])
    assert measure.wake_time(time, pd, valid, clk, 1.2) == pytest.approx(245e-9, abs=1e-12)


def test_wake_time_glitch():
    time, pd, valid, clk = wake_record([100e-9], [200.1e-9, 201e-9, 400.1e-9])
    assert measure.wake_time(time, pd, valid, clk, 1.2) == pytest.approx(305e-9, abs=1e-12)


@pytest.mark.parametrize("pd_edges, valid_edges", [
    ([], [340.1e-9]),
    ([100e-9], []),
    ([100e-9], [340.1e-9, 500.1e-9]),
    ([100e-9], [599.0e-9]),
])
def test_wake_time_missing(pd_edges, valid_edges):
    time, pd, valid, clk = wake_record(pd_edges, valid_edges)
    with pytest.raises(ValueError):
        measure.wake_time(time, pd, valid, clk, 1.2)


# sampler figures

def test_sfdr_known_spur():
    n = 40
    angle = 2 * math.pi * 19 / n * np.arange(n)
    samples = 0.3 * np.sin(angle) + 0.003 * np.sin(2 * angle) + 0.6
    assert measure.sfdr(samples, 200e6, 95e6) == pytest.approx(40.0, abs=0.01)
    samples = 0.3 * np.sin(angle) + 0.0003 * np.sin(3 * angle)
    assert measure.sfdr(samples, 200e6, 95e6) == pytest.approx(60.0, abs=0.01)


def test_sfdr_bad_record():
    with pytest.raises(ValueError):
        measure.sfdr(np.ones(40), 200e6, 100e6)
    with pytest.raises(ValueError):
        measure.sfdr(np.ones(41), 200e6, 95e6)
    with pytest.raises(ValueError):
        measure.sfdr(np.zeros(40), 200e6, 95e6)


def step_response(tau, start=1e-9, stop=4e-9):
    time = np.arange(0, stop, 1e-12)
    reference = np.full_like(time, 0.9)
    wave = np.where(time < start, 0.3, 0.9 - 0.6 * np.exp(-(time - start) / tau))
    return time, wave, reference


def test_decay_time_constant():
    time, wave, reference = step_response(100e-12)
    tau = measure.decay_time_constant(time, wave - reference, 1e-9, 0.06, 0.006)
    assert tau == pytest.approx(100e-12, rel=0.01)
    with pytest.raises(ValueError):
        measure.decay_time_constant(time, wave - reference, 1e-9, 0.006, 0.06)


def test_settling_time():
    time, wave, reference = step_response(100e-12)
    expected = 100e-12 * math.log(0.6 / 0.9375e-3)
    assert measure.settling_time(time, wave, reference, 1e-9, 4e-9, 0.9375e-3) == pytest.approx(expected, rel=0.01)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, reference, 1e-9, 1.3e-9, 0.9375e-3)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, reference, 1e-9, 5e-9, 0.9375e-3)


def test_terminal_stress_picks_device_and_pair():
    voltages = {"d": np.array([0.0, 1.0]), "g": np.array([2.0, 2.1]), "s": np.array([0.5, 0.5]),
                "0": np.zeros(2)}
    stress = measure.terminal_stress(voltages, {"xa": ("d", "g", "s"), "xb": ("s", "0", "d")})
    assert stress["vgs"][:2] == (pytest.approx(1.6), "xa")
    assert stress["vgd"][:2] == (pytest.approx(2.0), "xa")
    assert stress["vds"][:2] == (pytest.approx(0.5), "xa")
    stress = measure.terminal_stress(voltages, {"xb": ("s", "0", "d"), "xa": ("d", "g", "s")})
    assert stress["vgd"][:2] == (pytest.approx(2.0), "xa")
    with pytest.raises(ValueError):
        measure.terminal_stress(voltages, {"xc": ("d", "missing", "s")})
    with pytest.raises(ValueError):
        measure.terminal_stress(voltages, {})
