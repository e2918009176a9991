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


def first_rise(time, wave, vdd, start, stop):
    crossings = edges(time, wave, vdd / 2, "rise")
    inside = crossings[(crossings > start) & (crossings < stop)]
    return float(inside[0]) if len(inside) else None


def stages(time, waves, vdd, fall, rise, lsb):
    # one conversion: comparator k fires at ck_k and decides when dp_k or dn_k rises;
    # the dac step of bit k is judged by the top-plate difference at ck_k+1 against its
    # value at decision k+1, just before step k+1 moves the plates
    clocks, decisions, readies, settling, common = [], [], [], [], []
    difference = np.asarray(waves["topp"]) - np.asarray(waves["topn"])
    middle = (np.asarray(waves["topp"]) + np.asarray(waves["topn"])) / 2
    for k in range(1, 7):
        start = clocks[-1] if clocks else fall
        clock = first_rise(time, waves[f"ck{k}"], vdd, start if k > 1 else fall, rise)
        if clock is None:
            break
        if k > 1 and decisions[-1] is not None:
            readies.append(clock - decisions[-1])
        clocks.append(clock)
        common.append(float(np.interp(clock, time, middle)))
        decided = decision_time(time, waves[f"dp{k}"], waves[f"dn{k}"], vdd, clock, rise)
        decisions.append(decided)
        if decided is None:
            break
    for k in range(1, len(clocks)):
        if decisions[k] is not None and k < 6:
            at_clock, settled = np.interp([clocks[k], decisions[k]], time, difference)
            settling.append(float(abs(at_clock - settled) / lsb))
    return {
        "start": clocks[0] - fall if clocks else None,
        "clocks": clocks,
        "decisions": [None if decided is None else decided - clock for decided, clock in zip(decisions, clocks)],
        "readies": readies,
        "settling_lsb": settling,
        "common_v": common,
        "last": decisions[-1] if len(decisions) == 6 else None,
    }


def wake_figures(release, captures, codes, levels, valid, count=8, lsb=1.0):
    # the wake ends at the capture of the first code that is flagged valid and lies within
    # 1 LSB of its input; the code error is the worst of the first count valid codes
    if not len(captures) == len(codes) == len(levels) == len(valid):
        raise ValueError("captures, codes, levels and valid flags differ in length")
    if any(later <= earlier for earlier, later in zip(captures, captures[1:])):
        raise ValueError("captures must rise")
    errors = [code - int(ideal) for code, ideal in zip(codes, ideal_codes(levels, lsb))]
    flagged = [index for index, flag in enumerate(valid) if flag]
    if not flagged:
        raise ValueError("no code is flagged valid")
    if any(not flag for flag in valid[flagged[0]:]):
        raise ValueError("valid falls again after it rose")
    first = flagged[:count]
    if len(first) < count:
        raise ValueError(f"only {len(first)} valid codes, {count} needed")
    good = [index for index in flagged if abs(errors[index]) <= 1]
    if not good:
        raise ValueError("no valid code lies within 1 LSB of its input")
    if captures[good[0]] <= release:
        raise ValueError("the first good code comes before the release")
    return captures[good[0]] - release, max(abs(errors[index]) for index in first), errors


def ideal_codes(levels, lsb=1.0):
    return [min(63, max(0, 32 + int(np.floor(level / lsb)))) for level in levels]
