import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import deck
from spenra.bench import Converter, cosim_session, environment, logic_level
from spenra.converter import conversions, decision_time
from spenra.measure import crossing_time, read_wrdata
from spenra.search import Readout
from spenra.session import SimulationError

SLOTS = 110
WINDOW = 0.3
RESOLUTION = 0.02
REACH = 1.5
TRIMS = [f"v(trim{index})" for index in range(36)]
OUTPUTS = [f"v(xadc.{side}{k})" for k in range(1, 7) for side in ("dp", "dn")]
VECTORS = ["v(clk)", "v(cal)", "v(inps)", "v(inns)"] + [f"v({bit})" for bit in deck.CODE_BITS] + OUTPUTS + TRIMS
STEP = os.environ.get("OFFSET_STEP", "20p")
XTRTOL = os.environ.get("OFFSET_XTRTOL", "7")


def sixth_decisions(time, data, vdd, pairs):
    found = []
    for fall, rise in pairs:
        decided = decision_time(time, data["v(xadc.dp6)"], data["v(xadc.dn6)"], vdd, fall, rise)
        found.append(None if decided is None else decided - fall)
    return found


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd, directory, header, netlist = environment()
    # hold is tied high, so the dac rests through the search and the readout, and every
    # comparator decides on the input itself
    readout = Readout(6, WINDOW, RESOLUTION, REACH)
    try:
        with cosim_session(directory, header, netlist, "offset",
                           "residual offset after the trim search, read through the input with the dac held",
                           SLOTS, STEP, XTRTOL, hold="hi", saves=VECTORS) as session:
            converter = Converter(session, vdd)
            calibrating = False
            while True:
                converter.wait(1)
                cal = logic_level("cal", session.value("v(cal)"), vdd)
                if cal:
                    calibrating = True
                elif calibrating:
                    break
                if converter.slot > 80:
                    raise SimulationError(f"the search had not ended after {converter.slot} slots")
            handover = converter.slot
            # one slot for the samplers to take over
            converter.wait(1)
            while (level := readout.next_level()) is not None:
                if converter.slot >= SLOTS - 2:
                    raise SimulationError(f"the readout had not ended after {SLOTS} slots")
                code = converter.convert(level)
                readout.add(level, [code >> (5 - k) & 1 for k in range(6)])
            session.write("offset.txt", VECTORS)
        thresholds = readout.thresholds()
    except (SimulationError, ValueError) as error:
        raise SystemExit(f"offset: {error}")

    data = read_wrdata(os.path.join(directory, "offset.txt"), VECTORS)
    time = data["time"]
    cal_fall = crossing_time(time, data["v(cal)"], vdd / 2, "fall")
    pairs = conversions(time, data["v(clk)"], vdd)
    last_step = [pair for pair in pairs if pair[1] < cal_fall][-6:]
    readout_pairs = [pairs[slot] for slot, _, _ in converter.log]
    found = [int(np.interp(time[-1], time, data[trim]) > vdd / 2) for trim in TRIMS]
    trims = [sum(found[6 * lane + bit] << bit for bit in range(6)) for lane in range(6)]

    def show(values):
        return " ".join("--" if value is None else f"{value * 1e9:.3f}" for value in values)

    print("trim codes after the search: " + " ".join(str(code) for code in trims))
    print(f"search ended in slot {handover}, readout took {len(converter.log)} conversions")
    for k, value in enumerate(thresholds, start=1):
        print(f"comparator {k}: threshold {value:+.4f} LSB")
    last = sixth_decisions(time, data, vdd, last_step)
    read = sixth_decisions(time, data, vdd, readout_pairs)
    print(f"last search step, sixth decision after the falling edge: {show(last)} ns")
    print(f"readout, sixth decision after the falling edge: {show(read)} ns")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{converter.slot} slots simulated, {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    for name, values in (("last_step_decision_ns", last), ("readout_decision_ns", read)):
        if any(value is None for value in values):
            print(f"{name}: comparator 6 did not decide in every conversion")
        else:
            print(f"{name} = {max(values) * 1e9:.4f}")
    print(f"residual_lsb = {max(abs(value) for value in thresholds):.4f}")


if __name__ == "__main__":
    main()
