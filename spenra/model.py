import math
from dataclasses import dataclass

import numpy as np

LSB = 0.01875
HALF_RANGE = 32.0
STEPS = 5
UNITS = np.array([16, 8, 4, 2, 1])
UNIT_AREA = 2.27 * 2.27
# the kit's cmim mismatch: dC/C has a sigma of 1 % over the root of the area in um2
MIM_MATCHING = 0.01

TRIM_CODES = 64
TRIM_BITS = 6
# the settling run moves one 16-unit segment in each of the six lanes at once
SETTLING_UNITS = 6 * 16
VOTES = 5
CODES_PER_STEP = 8
# pd synchroniser and bias wait, then the hand-over and the first code
WAKE_CYCLES = 10 + 2

FS = 200e6
JITTER = 0.5e-12
AMPLITUDE_DBFS = -0.5
# 1949 cycles in 4096 samples, the coherent frequency next to 95 MHz with a prime count
SNDR_SAMPLES = 4096
SNDR_CYCLES = 1949
SEED = 1


@dataclass(frozen=True)
class Corner:
    down: np.ndarray
    up: np.ndarray
    trim: np.ndarray
    settling: np.ndarray
    offset_sigma: float
    noise_sigma: float
    gain: float
    harmonics: dict
    reference_amplitude: float


@dataclass(frozen=True)
class Results:
    dnl_max: float
    missing_codes: int
    dnl: np.ndarray
    sndr_db: np.ndarray
    codes: np.ndarray
    residuals: np.ndarray
    nominal_widths: np.ndarray
    wake_cycles: np.ndarray


# block runs

def read_weights(path):
    # residue steps of bits 1 to 5 in LSB, on a decision of 1 and of 0
    steps = {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != ["polarity", "bit", "before", "after"]:
        raise ValueError(f"{path}: no header line 'polarity bit before after'")
    for number, fields in enumerate(lines[1:], start=2):
        try:
            polarity, bit = int(fields[0]), int(fields[1])
            before, after = float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: garbled line") from None
        if (polarity, bit) in steps:
            raise ValueError(f"{path}:{number}: bit {bit} at polarity {polarity} twice")
        # a 1 must take the top-plate difference down and a 0 up, so a bit that moves the
        # wrong way comes out negative
        steps[polarity, bit] = (before - after if polarity else after - before) / LSB
    expected = {(polarity, bit) for polarity in (0, 1) for bit in range(1, STEPS + 1)}
    if set(steps) != expected:
        raise ValueError(f"{path}: steps for {sorted(steps)}, every bit at both polarities expected")
    return (np.array([steps[1, bit] for bit in range(1, STEPS + 1)]),
            np.array([steps[0, bit] for bit in range(1, STEPS + 1)]))


def read_settling(path, change, votes=CODES_PER_STEP, lead=3):
    # the unit current at the start of each integration, against its mean over the last
    # lead integrations before the trims change, for the first votes after the change
    names = ["v(clk)", "i(vunit)"]
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or [name.lower() for name in lines[0][:1]] != ["time"]:
        raise ValueError(f"{path}: no header line starting with time")
    header = [name.lower() for name in lines[0]]
    if any(name not in header for name in names):
        raise ValueError(f"{path}: no {names} in the header")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise ValueError(f"{path}: garbled table")
    time, clock, current = table[:, 0], table[:, header.index("v(clk)")], table[:, header.index("i(vunit)")]

    high = clock > (clock.max() + clock.min()) / 2
    falls = time[1:][high[:-1] & ~high[1:]]
    samples = np.interp(falls + 0.1e-9, time, np.abs(current))
    before, after = samples[falls < change][-lead:], samples[falls > change][:votes]
    if len(before) < lead or len(after) < votes:
        raise ValueError(f"{path}: {len(before)} integrations before the change and {len(after)} after, "
                         f"{lead} and {votes} needed")
    return after / before.mean()


# conversion

def convert(levels, thresholds, down, up, noise=0.0, rng=None):
    # levels (converters, samples) in LSB at the top plates; thresholds (converters, 6),
    # down and up (converters, 5): the residue steps of bits 1 to 5 on a decision of 1 and 0
    residue = np.array(levels, dtype=float, ndmin=2)
    thresholds, down, up = (np.array(value, dtype=float, ndmin=2) for value in (thresholds, down, up))
    codes = np.zeros(residue.shape, dtype=int)
    for k in range(STEPS + 1):
        threshold = thresholds[:, k:k + 1]
        if noise:
            threshold = threshold + rng.normal(0.0, noise, residue.shape)
        bit = residue > threshold
        codes = 2 * codes + bit
        if k < STEPS:
            residue = residue - np.where(bit, down[:, k:k + 1], -up[:, k:k + 1])
    return codes


def code_widths(thresholds, down, up, resolution=1 / 512):
    # widths in LSB of codes 0 to 63, from a uniform grid of inputs a little beyond the range
    grid = np.arange(-HALF_RANGE - 2, HALF_RANGE + 2, resolution) + resolution / 2
    codes = convert(grid[None, :].repeat(len(np.atleast_2d(thresholds)), 0), thresholds, down, up)
    return np.stack([np.bincount(row, minlength=TRIM_CODES)[:TRIM_CODES] for row in codes]) * resolution


def dnl(widths):
    # against the converter's own average step, codes 1 to 62; the end codes have no width
    inner = np.atleast_2d(widths)[:, 1:TRIM_CODES - 1]
    average = inner.sum(axis=1, keepdims=True) / inner.shape[1]
    if np.any(average <= 0):
        raise ValueError("a converter has no inner codes")
    return inner / average - 1


def missing_codes(widths):
    return (np.atleast_2d(widths) == 0).sum(axis=1)


# mismatch

def dac_steps(corner, rng, count):
    # each half of a bit moves one top plate; the residue step is their sum, each
    # scaled by its own capacitor error
    sigma = MIM_MATCHING / np.sqrt(UNITS * UNIT_AREA)
    errors = rng.normal(0.0, 1.0, (count, 4, STEPS)) * sigma
    down = corner.down * (1 + (errors[:, 0] + errors[:, 1]) / 2)
    up = corner.up * (1 + (errors[:, 2] + errors[:, 3]) / 2)
    return down, up


# trim search

def switched_units(bit, cleared):
    # unit gates in a lane that charge from nbias as the step for this bit begins: its
    # own units, and the last bit's when that one was cleared and moves back; bit 5
    # starts from code 0 with two segments, and bit 4 always moves one segment
    if bit == 5:
        return np.full(cleared.shape, 32)
    if bit == 4:
        return np.full(cleared.shape, 16)
    return (1 << bit) + cleared * (16 if bit == 3 else 1 << (bit + 1))


def search(offsets, trim, noise, rng, settling=None):
    # the sequencer's search at zero input: a step sets its bit, and keeps it when five of
    # at most eight decisions give the decision of code 0 (0); a 4:4 tie clears it. every
    # lane steps together, so a step lasts until the slowest lane has five votes. while
    # nbias recovers from a step, the trial's shift from the balance point shrinks with
    # the unit current, in proportion to the gates that the six lanes switched
    offsets = np.atleast_2d(offsets)
    codes = np.zeros(offsets.shape, dtype=int)
    cycles = np.full(offsets.shape[0], WAKE_CYCLES)
    cleared = np.zeros(offsets.shape, dtype=int)
    balance = (trim[31] + trim[32]) / 2
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = codes | (1 << bit)
        shift = trim[trial] - balance
        if settling is None:
            scale = np.ones((offsets.shape[0], CODES_PER_STEP))
        else:
            share = switched_units(bit, cleared).sum(axis=-1, keepdims=True) / SETTLING_UNITS
            scale = 1 - (1 - np.asarray(settling)) * share
        threshold = offsets[..., None] + balance + shift[..., None] * scale[:, None, :]
        draws = np.zeros(offsets.shape + (CODES_PER_STEP,))
        if noise:
            draws = rng.normal(0.0, noise, draws.shape)
        ones = np.cumsum(draws > threshold, axis=-1)
        zeros = np.arange(1, CODES_PER_STEP + 1) - ones
        ended = (ones >= VOTES) | (zeros >= VOTES)
        length = np.where(ended.any(axis=-1), ended.argmax(axis=-1) + 1, CODES_PER_STEP)
        keep = zeros[..., -1] >= VOTES
        cleared = (~keep).astype(int)
        codes = np.where(keep, trial, codes)
        cycles = cycles + 1 + length.max(axis=-1)
    return codes, cycles


# sampler

def sampled_sine(corner, amplitude, count, cycles, rng, jitter=JITTER):
    # the held differential sine: the measured gain, the odd harmonics of the single-sided
    # sampler (the even ones cancel between the two sides), each scaled with the amplitude
    # to its order less one, and the clock's jitter on the sampling instant
    index = np.arange(count)
    frequency = cycles * FS / count
    phase = 2 * math.pi * (cycles * index / count + frequency * rng.normal(0.0, jitter, count))
    held = np.sin(phase)
    scale = amplitude / corner.reference_amplitude
    for order, (ratio, angle) in corner.harmonics.items():
        if order % 2:
            held = held + ratio * scale ** (order - 1) * np.sin(order * phase + angle)
    return corner.gain * amplitude * held


def sampler_harmonics(held, fs, fin, amplitude, orders=5):
    # fits the held values of a sine of known amplitude with its first harmonics; returns
    # the gain and, for each harmonic, its amplitude against the fundamental and its phase
    # against the fundamental's own
    held = np.asarray(held, dtype=float)
    angle = 2 * math.pi * fin / fs * np.arange(len(held))
    columns = [np.ones(len(held))]
    for order in range(1, orders + 1):
        columns += [np.sin(order * angle), np.cos(order * angle)]
    basis = np.column_stack(columns)
    if len(held) <= basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the record cannot separate the harmonics")
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    sines, cosines = coefficients[1::2], coefficients[2::2]
    magnitudes, phases = np.hypot(sines, cosines), np.arctan2(cosines, sines)
    if magnitudes[0] <= 0:
        raise ValueError("no fundamental in the record")
    harmonics = {order: (magnitudes[order - 1] / magnitudes[0],
                         math.remainder(phases[order - 1] - order * phases[0], 2 * math.pi))
                 for order in range(2, orders + 1)}
    return magnitudes[0] / amplitude, harmonics


def sndr(codes, cycles):
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if not 0 < cycles < len(spectrum) - 1:
        raise ValueError(f"cycle count {cycles} outside the spectrum")
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no error in the spectrum")
    return 10 * math.log10(signal / rest)


# the whole model

def run(corner, converters=200, sndr_converters=20, seed=SEED):
    rng = np.random.default_rng(seed)
    lanes = STEPS + 1
    offsets = rng.normal(0.0, corner.offset_sigma, (converters, lanes))
    trims, cycles = search(offsets, corner.trim, corner.noise_sigma, rng, corner.settling)
    residuals = (offsets + corner.trim[trims]) / LSB
    down, up = dac_steps(corner, rng, converters)

    widths = code_widths(residuals, down, up)
    amplitude = HALF_RANGE * 10 ** (AMPLITUDE_DBFS / 20)
    records = []
    for j in range(sndr_converters):
        held = sampled_sine(corner, amplitude, SNDR_SAMPLES, SNDR_CYCLES, rng)
        records.append(convert(held, residuals[j], down[j], up[j], corner.noise_sigma / LSB, rng)[0])

    nonlinearity = dnl(widths)
    return Results(dnl_max=float(np.abs(nonlinearity).max()), missing_codes=int(missing_codes(widths).max()),
                   dnl=nonlinearity, sndr_db=np.array([sndr(codes, SNDR_CYCLES) for codes in records]),
                   codes=np.array(records), residuals=residuals, nominal_widths=nominal_widths(corner),
                   wake_cycles=cycles)


def nominal_widths(corner):
    # no mismatch and a noiseless search, as the schematic converts
    trims, _ = search(np.zeros((1, STEPS + 1)), corner.trim, 0.0, None, corner.settling)
    return code_widths(corner.trim[trims] / LSB, corner.down, corner.up)[0]
