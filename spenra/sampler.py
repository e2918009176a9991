import re

import numpy as np

from spenra import measure

FS = 200e6
FIN = 95e6
AMPLITUDE = 0.3
MIDDLE = 0.7
WARMUP = 4
SAMPLES = 40
STEPS = 4
STEP = 0.6
HOLD_DELAY = 0.4e-9
PORTS = {"vdd": "vdd", "vss": "0", "hold": "hold", "vin": "vin", "vout": "vout", "open": "open"}


def devices(path):
    found = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "sampler"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and len(words) > 5 and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
                found[words[0].lower()] = tuple(PORTS.get(node, "xs." + node) for node in words[1:4])
    if not found:
        raise ValueError(f"{path}: no MOS devices in subckt sampler")
    return found


def held_values(record, half):
    # sample once the switch is open at the slowest corner and before the dac moves the top plate
    time, times, after = record["time"], [], None
    for _ in range(WARMUP + SAMPLES):
        after = measure.crossing_time(time, record["clk"], half, "fall", after=after)
        times.append(after + HOLD_DELAY)
    if times[-1] > time[-1]:
        raise ValueError("the sine record ends before the last sample")
    return np.interp(times[WARMUP:], time, record["vout"])


def step_figures(record, half):
    time, error = record["time"], record["vout"] - record["drive"]
    taus, settles = [], []
    rise = measure.crossing_time(time, record["clk"], half, "rise")
    for _ in range(STEPS):
        rise = measure.crossing_time(time, record["clk"], half, "rise", after=rise)

        # the hold drive kicks the switch gate before the clock crosses half, so the window
        # closes where the clock leaves the rail
        stop = measure.crossing_time(time, record["clk"], 1.8 * half, "fall", after=rise)
        if abs(error[np.searchsorted(time, rise)]) < 0.5 * STEP:
            raise ValueError(f"no full-scale step at the track edge at {rise:.3e} s")
        taus.append(measure.decay_time_constant(time, error, rise, 0.1 * STEP, 0.01 * STEP))

        # a side's error counts twice in the differential input, so 0.1 LSB is 0.05 LSB a side
        settles.append(measure.settling_time(time, record["vout"], record["drive"], rise, stop, 0.05 * measure.LSB))
    return max(taus), max(settles)
