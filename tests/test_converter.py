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


# wake figures

def wake_case():
    captures = [10.0 + 5 * index for index in range(14)]
    levels = [-26.5, 18.5, -11.5, 5.5, 30.5, -19.5, -2.5, 12.5] * 2
    codes = [32 + int(np.floor(level)) for level in levels[:14]]
    return captures, codes, levels[:14]


def test_wake_counts_from_release_to_first_good_valid_code():
    from spenra.converter import wake_figures
    captures, codes, levels = wake_case()
    valid = [False] * 4 + [True] * 10
    codes[4] += 3
    wake, worst, errors = wake_figures(2.0, captures, codes, levels, valid)
    assert wake == pytest.approx(captures[5] - 2.0)
    assert worst == 3
    assert errors[4] == 3 and errors[5] == 0


def test_wake_worst_error_keeps_its_sign_out_of_the_order():
    from spenra.converter import wake_figures
    captures, codes, levels = wake_case()
    valid = [False] * 2 + [True] * 12
    codes[3] -= 2
    codes[6] += 1
    _, worst, errors = wake_figures(0.0, captures, codes, levels, valid)
    assert worst == 2 and errors[3] == -2
    codes[3] += 2
    codes[6] -= 4
    _, worst, _ = wake_figures(0.0, captures, codes, levels, valid)
    assert worst == 3


def test_wake_fails_without_enough_valid_codes_or_when_valid_falls():
    from spenra.converter import wake_figures
    captures, codes, levels = wake_case()
    with pytest.raises(ValueError, match="only"):
        wake_figures(0.0, captures, codes, levels, [False] * 10 + [True] * 4)
    with pytest.raises(ValueError, match="falls again"):
        wake_figures(0.0, captures, codes, levels, [False] * 2 + [True] * 5 + [False] + [True] * 6)
    with pytest.raises(ValueError, match="differ"):
        wake_figures(0.0, captures[:-1], codes, levels, [True] * 14)


def test_ideal_codes_floor_and_clip():
    from spenra.converter import ideal_codes
    assert ideal_codes([-0.01, 0.0, 0.99, 40.0, -40.0]) == [31, 32, 32, 63, 0]


def test_stair_sets_each_level_during_its_track_phase():
    from spenra import deck
    positive, negative = deck.stair([0.0, 2.0, -4.0], 0.01)
    points = [float(word) for word in positive.split()]
    times, values = points[0::2], points[1::2]
    assert times == pytest.approx([0.0, 7.55e-9, 7.58e-9, 12.55e-9, 12.58e-9])
    assert values == pytest.approx([0.7, 0.7, 0.71, 0.71, 0.68])
    assert [float(word) for word in negative.split()][1::2] == pytest.approx([0.7, 0.7, 0.69, 0.69, 0.72])
    assert deck.sample_time(1) == pytest.approx(9.0e-9)
    assert deck.capture_time(1) == pytest.approx(12.5e-9)
