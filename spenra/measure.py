import math
import os

import numpy as np

LSB = 0.01875


def read_columns(path, names, rows=2):
    # a table of named columns with a header line, as wrdata with wr_vecnames writes it
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    if len(lines) < rows + 1:
        raise ValueError(f"{path}: {len(lines) - 1} rows, at least {rows} needed")

    header = [name.lower() for name in lines[0]]
    table = np.empty((len(lines) - 1, len(header)))
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            table[number - 2] = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    result = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no vector {name!r}")
        result[name] = table[:, header.index(name.lower())]
    return result


def read_wrdata(path, names):
    if os.path.isfile(path):
        with open(path) as handle:
            first = handle.readline().split()
        if first and first[0].lower() != "time":
            raise ValueError(f"{path}: first column is {first[0]!r}, not time")
    return {"time": read_columns(path, ["time"])["time"], **read_columns(path, names)}


def _record(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError("time and wave must be equal 1-d arrays of at least 2 points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, wave


def sample_levels(time, wave, at, threshold):
    time, wave = _record(time, wave)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError("sampling time outside the record")
    return (np.interp(at, time, wave) > threshold).astype(int)


def codes_from_bits(bits):
    if len(bits) != 6:
        raise ValueError(f"{len(bits)} bits, 6 needed")
    bits = [np.atleast_1d(np.asarray(bit)) for bit in bits]
    if len({len(bit) for bit in bits}) != 1:
        raise ValueError("bit streams differ in length")
    if any(np.any((bit != 0) & (bit != 1)) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    codes = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        codes = 2 * codes + bit.astype(int)
    return codes


def ideal_code(vd, lsb=LSB):
    vd = np.asarray(vd, dtype=float)
    return np.clip(32 + np.floor(vd / lsb), 0, 63).astype(int)


def code_errors(codes, vds, lsb=LSB):
    codes = np.asarray(codes, dtype=int)
    vds = np.asarray(vds, dtype=float)
    if codes.shape != vds.shape:
        raise ValueError("codes and inputs differ in length")
    return codes - ideal_code(vds, lsb)


def sine_fit(codes, fs, fin):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 4:
        raise ValueError("at least 4 samples needed for a sine fit")
    if not np.all(np.isfinite(codes)):
        raise ValueError("non-finite sample")
    phase_step = 2 * math.pi * fin / fs
    angle = phase_step * np.arange(len(codes))
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(len(codes))])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("fin/fs gives a degenerate sine fit")
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residuals = codes - basis @ np.array([sine, cosine, offset])
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset, residuals


def sine_fit_error(codes, fs, fin):
    # fit mid-step values, since the converter floors (the offset term would take the half step too)
    *_, residuals = sine_fit(np.asarray(codes, dtype=float) + 0.5, fs, fin)
    return float(np.max(np.abs(residuals)))


def crossing_time(time, wave, level, edge, after=None):
    time, wave = _record(time, wave)
    if edge == "rise":
        hits = (wave[:-1] < level) & (wave[1:] >= level)
    elif edge == "fall":
        hits = (wave[:-1] > level) & (wave[1:] <= level)
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    for i in np.flatnonzero(hits):
        fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
        crossing = time[i] + fraction * (time[i + 1] - time[i])
        if after is None or crossing > after:
            return float(crossing)
    raise ValueError(f"no {edge} crossing of {level} after {after}")


def transition_from_ramp(levels, decisions, allow_noise=False):
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or len(levels) < 2:
        raise ValueError("levels and decisions must be equal 1-d arrays of at least 2 points")
    if np.any((decisions != 0) & (decisions != 1)):
        raise ValueError("decisions must be 0 or 1")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("levels are not strictly monotonic")

    order = np.argsort(levels)
    levels = levels[order]
    decisions = decisions[order].astype(int)
    if decisions[0] == decisions[-1]:
        raise ValueError("the levels do not bracket the transition")
    if decisions[0] == 1:
        raise ValueError("the decision falls from 1 to 0 with rising input")

    changes = np.count_nonzero(np.diff(decisions))
    if changes == 1:
        first_one = np.argmax(decisions)
        return float((levels[first_one - 1] + levels[first_one]) / 2)
    if not allow_noise:
        raise ValueError(f"the decision changes {changes} times")

    # each level stands for the span halfway to its neighbours, and the zeros'
    # spans add up to the 50 % point, or to the midpoint on a clean step
    edges = np.concatenate([[1.5 * levels[0] - 0.5 * levels[1]],
                            (levels[:-1] + levels[1:]) / 2,
                            [1.5 * levels[-1] - 0.5 * levels[-2]]])
    return float(edges[0] + np.sum((1 - decisions) * np.diff(edges)))


def bisect_window(lo, hi, decide, resolution):
    if not resolution > 0:
        raise ValueError("resolution must be positive")
    low_decision = decide(lo)
    if low_decision == decide(hi):
        raise ValueError(f"the window {lo} to {hi} does not bracket a change")
    while abs(hi - lo) > resolution:
        middle = (lo + hi) / 2
        if decide(middle) == low_decision:
            lo = middle
        else:
            hi = middle
    return (lo + hi) / 2


def code_widths(transitions, lsb=LSB):
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or len(transitions) < 2:
        raise ValueError("at least 2 transitions needed")
    if not np.all(np.isfinite(transitions)):
        raise ValueError("non-finite transition")
    return np.diff(transitions) / lsb


def worst(values, key=abs):
    values = list(values)
    if not values:
        raise ValueError("no values")
    index = max(range(len(values)), key=lambda i: key(values[i]))
    return values[index], index


def wake_time(time, pd, valid, clk, vdd):
    time, pd = _record(time, pd)
    _, valid = _record(time, valid)
    _, clk = _record(time, clk)
    half = vdd / 2

    release = crossing_time(time, pd, half, "fall")
    after = time > release
    if valid[-1] <= half:
        raise ValueError("valid is low at the end of the record")
    low = np.flatnonzero(after & (valid <= half))
    if len(low) == 0:
        raise ValueError("valid never low after pd falls")
    i = low[-1]
    valid_rise = time[i] + (half - valid[i]) / (valid[i + 1] - valid[i]) * (time[i + 1] - time[i])
    return crossing_time(time, clk, half, "rise", after=valid_rise) - release


def sfdr(samples, fs, fin):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 8:
        raise ValueError("at least 8 samples needed")
    cycles = fin * count / fs
    if abs(cycles - round(cycles)) > 1e-6 or math.gcd(round(cycles), count) != 1:
        raise ValueError("the record is not coherent with one pass over every phase")

    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    signal = round(cycles) % count
    signal = min(signal, count - signal)
    spurs = np.delete(spectrum[1:], signal - 1)
    if spectrum[signal] == 0:
        raise ValueError("no signal at the input frequency")
    return float(20 * np.log10(spectrum[signal] / max(np.max(spurs), 1e-300)))


def settling_time(time, wave, reference, start, stop, tolerance):
    time, wave = _record(time, wave)
    _, reference = _record(time, reference)
    window = (time >= start) & (time <= stop)
    if not np.any(window) or stop > time[-1]:
        raise ValueError("settling window outside the record")
    outside = np.flatnonzero(window & (np.abs(wave - reference) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= stop or last + 1 >= len(time):
        raise ValueError(f"not settled within {tolerance} by {stop}")
    before, after = np.abs(wave - reference)[last:last + 2]
    fraction = (before - tolerance) / (before - after)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def decay_time_constant(time, error, after, high, low):
    if not 0 < low < high:
        raise ValueError("levels must satisfy 0 < low < high")
    magnitude = np.abs(np.asarray(error, dtype=float))
    first = crossing_time(time, magnitude, high, "fall", after=after)
    second = crossing_time(time, magnitude, low, "fall", after=first)
    return (second - first) / math.log(high / low)


def terminal_stress(voltages, devices):
    stress = {}
    for name, (drain, gate, source) in devices.items():
        missing = {drain, gate, source} - set(voltages)
        if missing:
            raise ValueError(f"{name}: no voltage for {sorted(missing)}")
        for label, (a, b) in {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source)}.items():
            difference = np.abs(np.asarray(voltages[a]) - np.asarray(voltages[b]))
            index = int(np.argmax(difference))
            if label not in stress or difference[index] > stress[label][0]:
                stress[label] = (float(difference[index]), name, index)
    if not stress:
        raise ValueError("no devices")
    return stress
