import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra.converter import captured_codes, conversions
from spenra.measure import LSB, read_wrdata
from spenra.search import Brackets

TRANSITIONS = (15, 16, 31, 32, 47, 48)
HALF_WIDTH = 1.5
RESOLUTION = 0.02
MAXIMUM_RUNS = 12
VCM = 0.7
TRIM_CODE = 32

BITS = [f"v(d{index})" for index in range(5, -1, -1)]
FAILURES = ("timestep too small", "simulation(s) aborted", "interrupted due to error",
            "unable to find definition", "no such command", "cannot open")


def input_waves(levels):
    # one conversion a period, the dummy first; each input is set 50 ps after the rising
    # clk edge, in track, and held through its falling edge
    points = [(0.0, 0.0)]
    for slot, level in enumerate([0.0] + list(levels)):
        start = 2.55e-9 + 5e-9 * slot
        points += [(start, points[-1][1]), (start + 30e-12, level * LSB)]
    positive = " ".join(f"{time:.5g} {VCM + vd / 2:.9f}" for time, vd in points)
    negative = " ".join(f"{time:.5g} {VCM - vd / 2:.9f}" for time, vd in points)
    return positive, negative


def stop_time(count):
    return 8.2e-9 + 5e-9 * count


def deck(levels, header, netlist, root, record):
    positive, negative = input_waves(levels)
    trims = " ".join(("hi" if TRIM_CODE >> bit & 1 else "lo") for _ in range(6) for bit in range(6))
    vectors = "v(clk) v(inps) v(inns) " + " ".join(BITS)
    return f"""codewidth search, adc_core with every trim at code {TRIM_CODE}
.include {header}
.include {netlist}
.include {root}/benches/fixture.sp
.include {root}/circuits/slice.sp
.include {root}/circuits/adc_core.sp
.param vcm={VCM}

vdd vdd 0 pwl(0 0 2n {{vdd}})
vbench vbench 0 pwl(0 0 2n {{vdd}})
xref vrefp vcm bench_references
xbias vbench ibias bench_bias
xclk vbench clk bench_clock
xtie vbench lo hi bench_tie

vsp inps 0 pwl({positive})
vsn inns 0 pwl({negative})
rsp inps vinp 50
rsn inns vinn 50

xadc vdd 0 vrefp vcm ibias vinp vinn clk lo lo lo
+ {trims}
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p {stop_time(len(levels)):.4g} uic
.control
save {vectors}
run
set wr_singlescale
set wr_vecnames
wrdata {record} {vectors}
.endc
.end
"""


def read_codes(path, levels, vdd):
    data = read_wrdata(path, ["v(clk)", "v(inps)", "v(inns)"] + BITS)
    time = data["time"]
    pairs = conversions(time, data["v(clk)"], vdd)[1:]
    if len(pairs) != len(levels):
        raise ValueError(f"{path}: {len(pairs)} conversions after the dummy, {len(levels)} expected")

    falls = np.array([fall for fall, _ in pairs])
    rises = np.array([rise for _, rise in pairs])
    sampled = np.interp(falls, time, data["v(inps)"] - data["v(inns)"]) / LSB
    if np.max(np.abs(sampled - np.asarray(levels))) > 1e-4:
        raise ValueError(f"{path}: the inputs at the falling edges are not the levels asked for")
    return [int(code) for code in captured_codes(time, [data[bit] for bit in BITS], rises + 0.6e-9, vdd)]


def failures(log):
    return [line.strip() for line in log.splitlines()
            if line.lstrip().lower().startswith("error") or any(text in line.lower() for text in FAILURES)]


def simulate(levels, run, directory, vdd):
    name = f"codewidth_{run}"
    with open(os.path.join(directory, f"{name}.sp"), "w") as handle:
        handle.write(deck(levels, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          os.getcwd(), f"{name}.txt"))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or failures(log):
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}: {failures(log)[:3]}")
    return read_codes(os.path.join(directory, f"{name}.txt"), levels, vdd)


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


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    directory = os.environ["SIGNOFF_DIR"]
    print(f"trims: every comparator at code {TRIM_CODE}; the trim search on the slices is not run in this bench")

    def convert(levels, run):
        codes = simulate(levels, run, directory, vdd)
        for level, code in zip(levels, codes):
            print(f"run {run}: {level:+.4f} LSB gives code {code}")
        return codes

    try:
        transitions, widths, runs = search(convert)
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"codewidth: {error}")

    for k in TRANSITIONS:
        print(f"transition {k}: {transitions[k]:+.4f} LSB, ideal {k - 32:+d}, bracket {widths[k]:.4f} LSB")
    for name, value in figures(transitions).items():
        print(f"{name} = {value:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{runs} ngspice runs, {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main()
