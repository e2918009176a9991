import math

import numpy as np
import pytest

from spenra import model

BINARY = np.array([16.0, 8, 4, 2, 1])
ZERO = np.zeros(6)


def corner(**changes):
    values = dict(down=BINARY, up=BINARY, trim=0.06 - 0.0019 * np.arange(64), settling=None, offset_sigma=0.004,
                  noise_sigma=0.0, gain=1.0, harmonics={}, reference_amplitude=32.0)
    values.update(changes)
    return model.Corner(**values)


# conversion

def test_ideal_conversion_floors_the_input():
    levels = np.array([-31.5, -0.5, -0.01, 0.01, 0.5, 15.2, 31.9])
    codes = model.convert(levels, ZERO, BINARY, BINARY)[0]
    assert list(codes) == [0, 31, 31, 32, 32, 47, 63]


def test_ideal_widths_have_no_dnl():
    widths = model.code_widths(ZERO, BINARY, BINARY)
    assert np.allclose(widths[0, 1:63], 1.0, atol=0.004)
    assert np.abs(model.dnl(widths)).max() < 0.005
    assert model.missing_codes(widths)[0] == 0


@pytest.mark.parametrize("step, width, missing", [(17.0, 2.0, 0), (15.0, 0.0, 1)])
def test_bit_one_step_moves_the_mid_code(step, width, missing):
    down = BINARY.copy()
    down[0] = step
    widths = model.code_widths(ZERO, down, BINARY)[0]
    assert widths[32] == pytest.approx(width, abs=0.004)
    assert model.missing_codes(widths)[0] == missing


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_threshold_offset_moves_the_mid_transition(shift):
    thresholds = ZERO.copy()
    thresholds[0] = shift
    widths = model.code_widths(thresholds, BINARY, BINARY)[0]
    assert widths[31] == pytest.approx(1 + shift, abs=0.004)
    assert widths[32] == pytest.approx(1 - shift, abs=0.004)


def test_dnl_takes_the_worst_of_either_sign():
    widths = np.ones((2, 64))
    widths[0, 10], widths[0, 11] = 1.4, 0.6
    widths[1, 10], widths[1, 11] = 0.6, 1.4
    for row in model.dnl(widths):
        assert np.abs(row).max() == pytest.approx(0.4)
        assert row[9] == pytest.approx(-row[10])


def test_dnl_refuses_an_empty_converter():
    with pytest.raises(ValueError):
        model.dnl(np.zeros((1, 64)))


# trim search

def test_noiseless_search_ends_within_a_step():
    offsets = np.array([[0.0, 0.003, -0.003, 0.01, -0.01, 0.025]])
    trim = 0.06 - 0.0019 * np.arange(64)
    codes, cycles = model.search(offsets, trim, 0.0, np.random.default_rng(0))
    residual = offsets + trim[codes]
    assert np.all(residual > 0)
    assert np.all(residual <= 0.0019 + 1e-12)
    assert cycles[0] == 48


def test_search_against_a_reversed_trim_ends_far_off():
    offsets = np.array([[0.004] * 6])
    trim = -0.06 + 0.0019 * np.arange(64)
    codes, _ = model.search(offsets, trim, 0.0, np.random.default_rng(0))
    assert np.abs(offsets + trim[codes]).min() > 0.05


def test_noisy_search_lengthens_the_wake():
    offsets = np.zeros((200, 6))
    trim = 0.0005 - 0.0019 * np.arange(64) / 8
    _, quiet = model.search(offsets, trim, 0.0, np.random.default_rng(0))
    _, noisy = model.search(offsets, trim, 0.001, np.random.default_rng(0))
    assert quiet.max() == 48
    assert noisy.max() > 48
    assert noisy.max() <= model.WAKE_CYCLES + 6 * (1 + model.CODES_PER_STEP)


class Draws:
    # stands in for the generator: every call returns the same decisions, 1 where a lane's
    # pattern has a 1, at zero input against a threshold of 0
    def __init__(self, patterns):
        self.patterns = np.array(patterns, dtype=float)

    def normal(self, loc, scale, shape):
        return np.broadcast_to(np.where(self.patterns > 0, 1.0, -1.0), shape)


def test_tie_clears_and_the_slowest_lane_sets_the_step():
    # lane 0 reads five 1s at once, lane 1 ties 4:4 after eight codes
    patterns = [[1] * 8, [1, 0] * 4] + [[0] * 8] * 4
    trim = np.zeros(64)
    codes, cycles = model.search(np.zeros((1, 6)), trim, 1.0, Draws(patterns))
    assert list(codes[0]) == [0, 0, 63, 63, 63, 63]
    assert cycles[0] == model.WAKE_CYCLES + 6 * (1 + 8)


def test_capacitor_errors_follow_the_area_law():
    rng = np.random.default_rng(3)
    down, up = model.dac_steps(corner(), rng, 40000)
    for index, units in enumerate((16, 8, 4, 2, 1)):
        expected = model.MIM_MATCHING / math.sqrt(units * model.UNIT_AREA) / math.sqrt(2)
        assert np.std(down[:, index] / BINARY[index] - 1) == pytest.approx(expected, rel=0.03)
        assert np.std(up[:, index] / BINARY[index] - 1) == pytest.approx(expected, rel=0.03)
    assert abs(np.corrcoef(down[:, 0], up[:, 0])[0, 1]) < 0.03


def test_jitter_limits_the_sine():
    count, cycles = model.SNDR_SAMPLES, model.SNDR_CYCLES
    clean = model.sampled_sine(corner(), 30.0, count, cycles, np.random.default_rng(0), jitter=0.0)
    for jitter in (0.5e-12, 1e-12):
        held = model.sampled_sine(corner(), 30.0, count, cycles, np.random.default_rng(0), jitter=jitter)
        snr = 10 * math.log10(np.mean(clean ** 2) / np.mean((held - clean) ** 2))
        frequency = cycles * model.FS / count
        assert snr == pytest.approx(-20 * math.log10(2 * math.pi * frequency * jitter), abs=0.5)


def test_third_harmonic_survives_a_round_trip():
    count, cycles = 64, 31
    for angle in (0.4, -1.1):
        held = model.sampled_sine(corner(harmonics={3: (0.01, angle)}), 32.0, count, cycles,
                                  np.random.default_rng(0), jitter=0.0)
        gain, harmonics = model.sampler_harmonics(held, model.FS, cycles * model.FS / count, 32.0)
        assert gain == pytest.approx(1.0, rel=1e-9)
        assert harmonics[3][0] == pytest.approx(0.01, rel=1e-6)
        assert harmonics[3][1] == pytest.approx(angle, abs=1e-6)


# sampler and spectrum

def test_ideal_quantizer_sndr():
    count, cycles = model.SNDR_SAMPLES, model.SNDR_CYCLES
    amplitude = 32 * 10 ** (-0.5 / 20)
    held = amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count)
    codes = model.convert(held, ZERO, BINARY, BINARY)[0]
    assert model.sndr(codes, cycles) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.4)


def test_sndr_falls_with_a_halved_resolution():
    count, cycles = model.SNDR_SAMPLES, model.SNDR_CYCLES
    held = 30 * np.sin(2 * math.pi * cycles * np.arange(count) / count)
    fine = model.sndr(np.floor(held), cycles)
    coarse = model.sndr(2 * np.floor(held / 2), cycles)
    assert fine - coarse == pytest.approx(6.0, abs=0.6)


def test_sndr_refuses_a_bin_outside_the_spectrum():
    with pytest.raises(ValueError):
        model.sndr(np.arange(64) % 7, 40)


def test_harmonic_fit_recovers_gain_and_third():
    index = np.arange(40)
    angle = 2 * math.pi * 95e6 / 200e6 * index
    held = 0.7 + 0.97 * 0.3 * np.sin(angle + 0.2) + 0.003 * np.sin(3 * (angle + 0.2) + 0.5)
    gain, harmonics = model.sampler_harmonics(held, 200e6, 95e6, 0.3)
    assert gain == pytest.approx(0.97, rel=1e-6)
    assert harmonics[3][0] == pytest.approx(0.003 / (0.97 * 0.3), rel=1e-6)
    assert harmonics[3][1] == pytest.approx(0.5, abs=1e-6)
    assert harmonics[2][0] < 1e-9


def test_harmonic_fit_refuses_a_short_record():
    with pytest.raises(ValueError):
        model.sampler_harmonics(np.ones(8), 200e6, 95e6, 0.3)


def test_odd_harmonics_scale_with_amplitude_and_even_ones_cancel():
    rng = np.random.default_rng(0)
    third = corner(harmonics={3: (0.01, 0.0)})
    second = corner(harmonics={2: (0.01, 0.0)})
    plain = model.sampled_sine(corner(), 16.0, 64, 31, np.random.default_rng(0), jitter=0.0)
    for amplitude, expected in ((32.0, 0.01), (16.0, 0.0025)):
        held = model.sampled_sine(third, amplitude, 64, 31, rng, jitter=0.0)
        spectrum = np.abs(np.fft.rfft(held))
        # the third harmonic of bin 31 folds to bin 29 of 64
        assert spectrum[29] / spectrum[31] == pytest.approx(expected, rel=1e-6)
    assert np.allclose(model.sampled_sine(second, 16.0, 64, 31, np.random.default_rng(0), jitter=0.0), plain)


# weights file

def write_weights(path, rows, header="polarity bit before after"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_weights_are_read_in_lsb(tmp_path):
    rows = []
    for polarity, sign in ((1, -1), (0, 1)):
        level = 0.0
        for bit, size in enumerate((16.1, 8.0, 4.0, 2.0, 0.9), start=1):
            after = level + sign * size * model.LSB * (1 if polarity else 1.01)
            rows.append((polarity, bit, level, after))
            level = after
    write_weights(tmp_path / "weights.txt", rows)
    down, up = model.read_weights(tmp_path / "weights.txt")
    assert down == pytest.approx([16.1, 8.0, 4.0, 2.0, 0.9])
    assert up == pytest.approx(np.array([16.1, 8.0, 4.0, 2.0, 0.9]) * 1.01)


def test_weights_keep_the_sign_of_a_reversed_bit(tmp_path):
    # bit 3 moves the plates against its decision
    rows = []
    for polarity, sign in ((1, -1), (0, 1)):
        rows += [(polarity, bit, 0.0, (-sign if bit == 3 else sign) * 0.1) for bit in range(1, 6)]
    write_weights(tmp_path / "weights.txt", rows)
    down, up = model.read_weights(tmp_path / "weights.txt")
    assert down[2] < 0 < down[0]
    assert up[2] < 0 < up[0]


def test_weights_refuse_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(ValueError):
        model.read_weights(tmp_path / "none.txt")
    write_weights(tmp_path / "garbled.txt", [(1, 1, "x", 0.3)])
    with pytest.raises(ValueError):
        model.read_weights(tmp_path / "garbled.txt")
    write_weights(tmp_path / "short.txt", [(1, bit, 0.0, 0.1) for bit in range(1, 6)])
    with pytest.raises(ValueError):
        model.read_weights(tmp_path / "short.txt")


# whole model

def test_run_with_a_settling_trim():
    results = model.run(corner(settling=np.full(8, 0.9), noise_sigma=0.0005), converters=50, sndr_converters=2)
    assert results.residuals.shape == (50, 6)
    assert results.wake_cycles.shape == (50,)


def test_run_of_an_ideal_corner():
    results = model.run(corner(), converters=50, sndr_converters=3)
    assert results.missing_codes == 0
    assert results.dnl_max < 0.4
    assert np.abs(results.residuals).max() <= 0.0019 / model.LSB + 1e-9
    assert results.sndr_db.min() > 36.5
    assert results.nominal_widths[[15, 31, 47]] == pytest.approx([1.0, 1.0, 1.0], abs=0.15)


# trim settling

def write_settling(path, ratios, change=20.25e-9, period=5e-9, rows=None):
    time = np.arange(0, 70e-9, 10e-12)
    clock = np.where((time - 2.5e-9) % period < 1.5e-9, 1.2, 0.0)
    current = np.full(time.shape, -8e-6)
    falls = 4e-9 + period * np.arange(14)
    later = falls[falls > change]
    for fall, ratio in zip(later, ratios):
        window = (time > fall) & (time < fall + 1e-9)
        current[window] = -8e-6 * ratio
    lines = ["time v(clk) i(vunit)"] + [f"{t:.6e} {c:.4f} {i:.6e}" for t, c, i in zip(time, clock, current)]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settling_reads_the_ratio_of_each_vote(tmp_path):
    ratios = [0.5, 0.7, 0.8, 0.9, 0.95, 1.0, 1.0, 1.0]
    path = write_settling(tmp_path / "settling.txt", ratios)
    assert model.read_settling(path, 20.25e-9) == pytest.approx(ratios, abs=1e-6)


def test_settling_refuses_missing_garbled_and_short_records(tmp_path):
    with pytest.raises(ValueError):
        model.read_settling(tmp_path / "none.txt", 20.25e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk) i(vunit)\n0 1.2 x\n1e-9 0 1e-6\n")
    with pytest.raises(ValueError):
        model.read_settling(garbled, 20.25e-9)
    short = write_settling(tmp_path / "short.txt", [1.0] * 8, rows=4000)
    with pytest.raises(ValueError):
        model.read_settling(short, 20.25e-9)


def test_switched_units_count_the_bit_moving_back():
    cleared = np.array([0, 1])
    assert list(model.switched_units(5, cleared)) == [32, 32]
    assert list(model.switched_units(4, cleared)) == [16, 16]
    assert list(model.switched_units(3, cleared)) == [8, 24]
    assert list(model.switched_units(1, cleared)) == [2, 6]


def test_a_drooping_trim_clears_bits_it_should_keep():
    # at bit 4 every lane moves a segment, the trial's shift is a third of its settled
    # value through the first five votes, and code 16 reads 1 where it should read 0
    trim = 0.06 - 0.0019 * np.arange(64)
    offsets = np.full((1, 6), -0.02)
    settled, _ = model.search(offsets, trim, 0.0, None)
    drooping, _ = model.search(offsets, trim, 0.0, None, settling=np.array([1 / 3] * 5 + [1.0] * 3))
    assert np.abs(offsets + trim[settled]).max() <= 0.0019
    assert np.abs(offsets + trim[drooping]).max() > 0.0019
