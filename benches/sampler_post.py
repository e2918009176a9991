import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import measure

FS = 200e6
FIN = 95e6
AMPLITUDE = 0.3
MIDDLE = 0.6
WARMUP = 4
SAMPLES = 40
STEPS = 4
STEP = 0.6
HOLD_DELAY = 0.25e-9
PORTS = {"vdd": "vdd", "vss": "0", "clk": "clk", "en": "en", "vin": "vin", "vout": "vout"}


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
    # sample just after the switch opens and before the dac moves the top plate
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
        fall = measure.crossing_time(time, record["clk"], half, "fall", after=rise)
        if abs(error[np.searchsorted(time, rise)]) < 0.5 * STEP:
            raise ValueError(f"no full-scale step at the track edge at {rise:.3e} s")
        taus.append(measure.decay_time_constant(time, error, rise, 0.1 * STEP, 0.01 * STEP))

        # a side's error counts twice in the differential input, so 0.1 LSB is 0.05 LSB a side
        settles.append(measure.settling_time(time, record["vout"], record["drive"], rise, fall, 0.05 * measure.LSB))
    return max(taus), max(settles)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    table = devices("circuits/sampler.sp")
    nodes = sorted({node for terminals in table.values() for node in terminals} - {"0"} | {"drive"})
    sine = measure.read_wrdata(os.path.join(folder, "sine.txt"), nodes)
    step = measure.read_wrdata(os.path.join(folder, "step.txt"), nodes)

    held = held_values(sine, half)
    amplitude, _, offset, _ = measure.sine_fit(held, FS, FIN)
    print(f"sfdr_db = {measure.sfdr(held, FS, FIN):.2f}")
    print(f"gain = {amplitude / AMPLITUDE:.5f}")
    print(f"pedestal_mv = {(offset - MIDDLE) * 1e3:.3f}")

    tau, settle = step_figures(step, half)
    print(f"tau_ps = {tau * 1e12:.1f}")
    print(f"settle_ns = {settle * 1e9:.3f}")

    for label in ("vgs", "vgd", "vds"):
        worst = None
        for name, record in (("sine", sine), ("step", step)):
            voltages = dict(record, **{"0": np.zeros_like(record["time"])})
            value, device, index = measure.terminal_stress(voltages, table)[label]
            if worst is None or value > worst[0]:
                worst = (value, device, name, record["time"][index])
        print(f"{label}_max_v = {worst[0]:.3f}")
        print(f"  largest {label} on {worst[1]} in the {worst[2]} record at {worst[3] * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
