import os
import resource
import sys

sys.path.insert(0, os.getcwd())
from spenra import deck, model
from spenra.bench import Converter, cosim_session, environment, logic_level
from spenra.blocks import parameters
from spenra.session import SimulationError
from spenra.search import Brackets

TRANSITIONS = (15, 16, 31, 32, 47, 48)
HALF_WIDTH = 1.0
RESOLUTION = 0.04
MAXIMUM_RUNS = 12
SLOTS = 150
TRIMS = [f"v(trim{index})" for index in range(36)]
VECTORS = ["v(clk)", "v(valid)"] + [f"v({bit})" for bit in deck.CODE_BITS] + TRIMS
STEP = os.environ.get("CODEWIDTH_STEP", "20p")
XTRTOL = os.environ.get("CODEWIDTH_XTRTOL", "7")


def search(convert, transitions=TRANSITIONS, half_width=HALF_WIDTH, resolution=RESOLUTION):
    # the first run converts both ends of every window; every later run converts the middle
    # of each bracket still wider than the resolution, once where two brackets share it,
    # and every code narrows every bracket
    brackets = Brackets(transitions, half_width)
    levels = brackets.ends()
    results = list(zip(levels, convert(levels, 0)))
    brackets.check_ends(results)
    for level, code in results:
        brackets.add(level, code)

    run = 1
    while True:
        middles = brackets.next_levels(resolution)
        if not middles:
            break
        if run >= MAXIMUM_RUNS:
            raise RuntimeError(f"brackets still wider than {resolution} LSB after {run} runs")
        levels = sorted(set(middles.values()))
        for level, code in zip(levels, convert(levels, run)):
            brackets.add(level, code)
        run += 1
    return {k: brackets.transition(k) for k in transitions}, {k: brackets.width(k) for k in transitions}, run


def figures(transitions):
    return {
        "width_low_lsb": transitions[16] - transitions[15],
        "width_mid_lsb": transitions[32] - transitions[31],
        "width_high_lsb": transitions[48] - transitions[47],
        "gain": (transitions[48] - transitions[16]) / 32,
    }


def agreement(transistors, modelled):
    # codes 15, 31 and 47 are the widths of the low, mid and high rows
    pairs = {15: "width_low_lsb", 31: "width_mid_lsb", 47: "width_high_lsb"}
    return max(abs(modelled[code] - transistors[name]) for code, name in pairs.items())


def wake(session, converter, vdd):
    # the sequencer searches the trims after the release of pd; the transitions are
    # measured once valid has risen, with the trims it found
    while not logic_level("valid", session.value("v(valid)"), vdd):
        if converter.slot >= 80:
            raise SimulationError(f"valid had not risen after {converter.slot} slots")
        converter.wait(1)
    levels = session.values(TRIMS)
    found = [logic_level(name, levels[name], vdd) for name in TRIMS]
    return [sum(found[6 * lane + bit] << bit for bit in range(6)) for lane in range(6)]


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd, directory, header, netlist = environment()
    try:
        with cosim_session(directory, header, netlist, "codewidth",
                           "code widths after the trim search, adc_core with the sequencer co-simulated",
                           SLOTS, STEP, XTRTOL, hold="sequencer", saves=VECTORS) as session:
            converter = Converter(session, vdd)
            trims = wake(session, converter, vdd)
            print("trim codes after the search: " + " ".join(str(code) for code in trims))
            searched = converter.slot

            def convert(levels, run):
                if converter.slot + len(levels) >= SLOTS - 2:
                    raise SimulationError(f"more than {SLOTS} slots")
                return [converter.convert(level) for level in levels]

            transitions, widths, runs = search(convert)
    except (SimulationError, ValueError, RuntimeError) as error:
        raise SystemExit(f"codewidth: {error}")

    for k in TRANSITIONS:
        print(f"transition {k}: {transitions[k]:+.4f} LSB, ideal {k - 32:+d}, bracket {widths[k]:.4f} LSB")
    measured = figures(transitions)
    for name, value in measured.items():
        print(f"{name} = {value:.4f}")

    # the model's widths from block runs at this corner
    try:
        corner, lines = parameters(vdd, os.path.join(directory, "model"), header, netlist,
                                   os.environ.get("SIGNOFF_CORNER", ""), os.getcwd())
    except ValueError as error:
        raise SystemExit(f"codewidth: model: {error}")
    modelled = model.nominal_widths(corner)
    print("model, " + "; ".join(lines))
    print("model widths of codes 15, 31 and 47: " + " ".join(f"{modelled[code]:.4f}" for code in (15, 31, 47)) + " LSB")
    print(f"model_agreement_lsb = {agreement(measured, modelled):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wake took {searched} slots and the transitions {converter.slot - searched} conversions in "
          f"{runs} rounds, {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main()
