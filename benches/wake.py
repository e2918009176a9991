import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import deck
from spenra.bench import Converter, cosim_session, environment, logic_level
from spenra.converter import ideal_codes, wake_figures
from spenra.measure import LSB, crossing_time, read_wrdata
from spenra.session import SimulationError

# eight levels placed mid-code, in turn, one a slot
LEVELS = [-26.5, 18.5, -11.5, 5.5, 30.5, -19.5, -2.5, 12.5]
SLOTS = 100
CODES = 8
RELEASE = 10e-9
TRIMS = [f"v(trim{index})" for index in range(36)]
VECTORS = ["v(clk)", "v(pd)", "v(valid)", "v(cal)", "v(xadc.nbias)"] + [f"v({bit})" for bit in deck.CODE_BITS] + TRIMS
STEP = os.environ.get("WAKE_STEP", "20p")
XTRTOL = os.environ.get("WAKE_XTRTOL", "7")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd, directory, header, netlist = environment()
    levels = [LEVELS[slot % len(LEVELS)] for slot in range(SLOTS)]
    captures, codes, flags = [], [], []
    try:
        with cosim_session(directory, header, netlist, "wake",
                           "wake from power-down, adc_core with the sequencer co-simulated", SLOTS, STEP, XTRTOL,
                           hold="sequencer", inputs=deck.stair(levels, LSB), saves=VECTORS) as session:
            converter = Converter(session, vdd)
            while sum(flags) < CODES:
                if converter.slot >= SLOTS - 2:
                    raise SimulationError(f"fewer than {CODES} valid codes in {SLOTS} slots")
                converter.wait(1)
                captures.append(deck.capture_time(converter.slot))
                codes.append(converter.code())
                flags.append(logic_level("valid", session.value("v(valid)"), vdd))
            session.write("wake.txt", VECTORS)
    except SimulationError as error:
        raise SystemExit(f"wake: {error}")

    # slot k converts the level set in its own track phase
    slot_levels = [levels[slot] for slot in range(1, len(captures) + 1)]
    data = read_wrdata(os.path.join(directory, "wake.txt"), VECTORS)
    time = data["time"]

    # the trims and first codes are printed ahead of the figures, so that a failed wake
    # shows them too
    found = [int(np.interp(captures[-1], time, data[trim]) > vdd / 2) for trim in TRIMS]
    trims = [sum(found[6 * lane + bit] << bit for bit in range(6)) for lane in range(6)]
    ideals = ideal_codes(slot_levels)
    valid = [index for index, flag in enumerate(flags) if flag][:CODES]
    print("trim codes after the search: " + " ".join(str(code) for code in trims))
    print("first valid codes (error): " + " ".join(f"{codes[index]} ({codes[index] - ideals[index]:+d})"
                                                   for index in valid))
    try:
        release = crossing_time(time, data["v(pd)"], vdd / 2, "fall")
        wake, worst, _ = wake_figures(release, captures, codes, slot_levels, flags)
        bias_end = crossing_time(time, data["v(cal)"], vdd / 2, "rise")
    except ValueError as error:
        raise SystemExit(f"wake: {error}")

    final = np.mean(data["v(xadc.nbias)"][time > time[-1] - 10e-9])
    at_end = np.interp(bias_end, time, data["v(xadc.nbias)"])
    print(f"nbias {at_end:.4f} V at the end of the bias wait ({(bias_end - release) * 1e9:.1f} ns after "
          f"the release), {final:.4f} V at the end of the run")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{converter.slot} slots simulated, {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    print(f"nbias_error_pct = {abs(at_end - final) / final * 100:.3f}")
    print(f"wake_cycles = {wake / deck.PERIOD:.2f}")
    print(f"wake_ns = {wake * 1e9:.3f}")
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    main()
