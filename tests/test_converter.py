import numpy as np
import pytest

from spenra.converter import captured_codes, conversions, decision_time, edges


def square(time, period, high, delay, vdd=1.2):
    phase = (time - delay) % period
    return np.where((time >= delay) & (phase < high), vdd, 0.0)


def test_edges_interpolate_and_keep_direction():
    time = np.linspace(0, 4, 401)
    wave = np.interp(time, [0, 1, 2, 3, 4], [0, 1.2, 1.2, 0, 0])
    assert edges(time, wave, 0.6, "rise") == pytest.approx([0.5], abs=1e-9)
    assert edges(time, wave, 0.6, "fall") == pytest.approx([2.5], abs=1e-9)


def test_edges_rejects_unknown_edge():
    with pytest.raises(ValueError):
        edges([0, 1], [0, 1], 0.5, "up")


def test_conversions_pair_each_fall_with_next_rise():
    time = np.linspace(0, 20e-9, 20001)
    clk = square(time, 5e-9, 1.5e-9, 2.5e-9)
    pairs = conversions(time, clk, 1.2)
    assert len(pairs) == 3
    fall, rise = pairs[0]
    assert fall == pytest.approx(4.0e-9, abs=2e-12)
    assert rise - fall == pytest.approx(3.5e-9, abs=2e-12)


def test_conversions_fail_without_capture():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(ValueError):
        conversions(time, np.full_like(time, 1.2), 1.2)


def test_decision_time_takes_either_output():
    time = np.linspace(0, 4, 4001)
    late = np.interp(time, [0, 3, 3.1, 4], [0, 0, 1.2, 1.2])
    early = np.interp(time, [0, 1, 1.1, 4], [0, 0, 1.2, 1.2])
    assert decision_time(time, late, early, 1.2, 0.5, 3.9) == pytest.approx(1.05, abs=1e-6)
    assert decision_time(time, early, late, 1.2, 0.5, 3.9) == pytest.approx(1.05, abs=1e-6)
    assert decision_time(time, late, late, 1.2, 0.5, 2.0) is None


def test_captured_codes_msb_first():
    time = np.linspace(0, 1, 11)
    high = np.full_like(time, 1.2)
    low = np.zeros_like(time)
    bits = [high, low, low, low, low, high]
    assert captured_codes(time, bits, [0.5], 1.2).tolist() == [33]
    with pytest.raises(ValueError):
        captured_codes(time, bits[:5], [0.5], 1.2)
