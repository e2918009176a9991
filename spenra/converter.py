import numpy as np

from spenra.measure import codes_from_bits, sample_levels


def edges(time, wave, level, edge):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and wave must be equal 1-d arrays of at least 2 points")
    if edge == "rise":
        hits = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((wave[:-1] > level) & (wave[1:] <= level))
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - wave[hits]) / (wave[hits + 1] - wave[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def conversions(time, clk, vdd):
    # each falling clk edge (the sampling instant) with the rising edge that captures it
    falls = edges(time, clk, vdd / 2, "fall")
    rises = edges(time, clk, vdd / 2, "rise")
    pairs = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            pairs.append((float(fall), float(later[0])))
    if not pairs:
        raise ValueError("no complete conversion in the record")
    return pairs


def decision_time(time, dp, dn, vdd, start, stop):
    # first time either comparator output passes vdd/2 inside the window, or None
    either = np.maximum(np.asarray(dp, dtype=float), np.asarray(dn, dtype=float))
    crossings = edges(time, either, vdd / 2, "rise")
    inside = crossings[(crossings > start) & (crossings < stop)]
    return float(inside[0]) if len(inside) else None


def captured_codes(time, bits, at, vdd):
    # bits are dout5 (msb) first, read at the given times after each capture edge
    if len(bits) != 6:
        raise ValueError(f"{len(bits)} bit waves, 6 needed")
    levels = [sample_levels(time, bit, at, vdd / 2) for bit in bits]
    return codes_from_bits(levels)
