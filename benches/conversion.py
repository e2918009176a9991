import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import deck, search
from spenra.bench import Converter, environment
from spenra.converter import conversions, stages
from spenra.measure import LSB, ideal_code, read_wrdata
from spenra.session import Session, SimulationError

# first search window, half width in LSB, wider where the dac steps are larger
TRANSITIONS = {32: 0.3, 48: 0.6, 40: 0.4, 36: 0.3, 34: 0.3, 33: 0.3}
RESOLUTION = 0.04
DISTANCE = 0.1
ENDS = (-31.5, 31.5)
SEARCH_STEP = "50p"
# slots with the clock held low while the bias boost ends, about 22 ns at typical and
# up to 28 ns at the slow corners
IDLE = 6
STEP = os.environ.get("CONVERSION_STEP", "10p")

PROBES = ["topp", "topn"] + [f"{name}{k}" for k in range(1, 7) for name in ("ck", "dp", "dn")]
VECTORS = ["v(clk)", "v(inps)", "v(inns)"] + [f"v({bit})" for bit in deck.CODE_BITS] + \
          [f"v(xadc.{probe})" for probe in PROBES]
CODE = [f"v({bit})" for bit in deck.CODE_BITS]


def session(directory, name, title, header, netlist, slots, step, saves):
    text = deck.converter(title, header, netlist, os.getcwd(), deck.capture_time(IDLE + slots), step=step,
                          saves=saves, idle=IDLE)
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return Session(path, directory, log=f"{name}.log")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd, directory, header, netlist = environment()

    # the thresholds are searched at a coarse step, which decides codes alike, and the
    # conversions that are timed run again in a second run at the fine step
    # a transition whose threshold is not found is timed about its ideal place, so that
    # the stage table still shows where the chain fails, and the run then fails
    thresholds, finals, misses = {}, [], []
    try:
        with session(directory, "search", "conversion threshold search, adc_core with trims at code 32",
                     header, netlist, 80, SEARCH_STEP, CODE) as run:
            converter = Converter(run, vdd, IDLE)
            for k, half_width in TRANSITIONS.items():
                try:
                    thresholds[k] = search.bracket_threshold(converter.convert, k, k - 32, half_width,
                                                             RESOLUTION, DISTANCE)
                except ValueError as error:
                    misses.append(str(error))
                    thresholds[k] = float(k - 32)
                finals += [(k, -DISTANCE), (k, DISTANCE)]
            searched = converter.slot - IDLE
        finals += [(None, level) for level in ENDS]
        with session(directory, "conversion", "conversion time, adc_core with trims at code 32",
                     header, netlist, len(finals) + 2, STEP, VECTORS) as run:
            converter = Converter(run, vdd, IDLE)
            for k, offset in finals:
                code = converter.convert(offset if k is None else thresholds[k] + offset)
                if k is not None and (code >= k) != (offset > 0):
                    misses.append(f"transition {k}: code {code} at {offset:+.2f} LSB from the threshold "
                                  f"found at the search step")
            run.write("conversion.txt", VECTORS)
    except SimulationError as error:
        raise SystemExit(f"conversion: {error}")

    data = read_wrdata(os.path.join(directory, "conversion.txt"), VECTORS)
    time = data["time"]
    waves = {probe: data[f"v(xadc.{probe})"] for probe in PROBES}
    pairs = {round((fall - deck.sample_time(0)) / deck.PERIOD): (fall, rise)
             for fall, rise in conversions(time, data["v(clk)"], vdd)}
    spares, errors = [], []
    print("slot transition  offset  code  start  decisions (ps)                 readies (ps)            "
          "settling (LSB)            common mode at each clock (V)       spare")
    for (slot, level, code), (k, offset) in zip(converter.log, finals):
        fall, rise = pairs[slot]
        table = stages(time, waves, vdd, fall, rise, LSB)
        if table["last"] is None:
            # a conversion that never reached its sixth decision is charged 0.5 ns short, a
            # bound, since the window ended before any decision time could be read
            spare = -0.5e-9
        else:
            spare = rise - table["last"]
        spares.append(spare)
        sampled = np.interp(fall, time, data["v(inps)"] - data["v(inns)"])
        errors.append(code - int(ideal_code(sampled)))
        decisions = " ".join("  -- " if value is None else f"{value * 1e12:4.0f}" for value in table["decisions"])
        readies = " ".join(f"{value * 1e12:4.0f}" for value in table["readies"])
        settling = " ".join(f"{value:.3f}" for value in table["settling_lsb"])
        common = " ".join(f"{value:.3f}" for value in table["common_v"])
        label = "end" if k is None else str(k)
        start = "--" if table["start"] is None else f"{table['start'] * 1e12:4.0f}"
        print(f"{slot:4d} {label:>10} {offset:+7.3f} {code:5d} {start:>6}  {decisions:30} "
              f"{readies:23} {settling:25} {common:35} {spare * 1e9:6.3f}")

    for k, value in thresholds.items():
        print(f"transition {k}: {value:+.4f} LSB, ideal {k - 32:+d}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{searched} search conversions at {SEARCH_STEP} and {len(finals)} timed ones at {STEP}, "
          f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    if misses:
        raise SystemExit("conversion: " + "; ".join(misses))
    print(f"spare_ns = {min(spares) * 1e9:.4f}")
    print(f"undecided = {sum(spare < -0.4e-9 for spare in spares)}")
    print(f"code_error_lsb = {max(abs(error) for error in errors)}")


if __name__ == "__main__":
    main()
