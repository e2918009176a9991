import os
from dataclasses import dataclass

import numpy as np

from spenra.search import decision, read_search_records
from spenra.tables import TableError, bisection_threshold

CODES = (0, 8, 16, 31, 32, 33, 34, 36, 40, 48, 63)
MIDDLE = 32
BITS = (33, 34, 36, 40)
CHECK = 31
RECORDS = "trim_codes.txt"
WINDOW = "150m"
STEP = "10p"
STOP = "4.5n"
READ = "4.45n"


@dataclass(frozen=True)
class Trim:
    middle: float
    bits: tuple
    segments: tuple
    ends: tuple
    superposition_error: float


# deck

def ties(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} outside 0 to 63")
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(6))


def instance(k):
    return [
        f"* code {k}",
        f"vsourcep{k} sourcep{k} 0 pwl(0 {{vcm + 25m - 2*lsb}} 1.1n {{vcm + 25m - 2*lsb}} "
        f"1.15n {{vcm + 25m + level{k}/2}})",
        f"vsourcen{k} sourcen{k} 0 pwl(0 {{vcm + 25m + 2*lsb}} 1.1n {{vcm + 25m + 2*lsb}} "
        f"1.15n {{vcm + 25m - level{k}/2}})",
        f"rsourcep{k} sourcep{k} drivep{k} 50",
        f"rsourcen{k} sourcen{k} driven{k} 50",
        f"xsamplep{k} inp{k} sample drivep{k} 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u",
        f"xsamplen{k} inn{k} sample driven{k} 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u",
        f"rholdp{k} drivep{k} inp{k} 100meg",
        f"rholdn{k} driven{k} inn{k} 100meg",
        f"xplatep{k} inp{k} 0 cap_cmim w=17.84u l=17.84u",
        f"xplaten{k} inn{k} 0 cap_cmim w=17.84u l=17.84u",
        f"xclock{k} ck{k} clock_bar vdd 0 sg13g2_inv_4",
        f"xcomparator{k} vdd 0 ck{k} inp{k} inn{k} dp{k} dn{k} dpb{k} dnb{k} xp{k} xn{k} comparator",
        f"xreference{k} vdd ibias{k} bench_bias",
        f"xbias{k} vdd 0 ibias{k} lo nbias{k} bias",
        f"xtrim{k} vdd 0 nbias{k} ck{k} {ties(k)} xp{k} xn{k} trim_dac",
        f"xloadp{k} dp{k} 0 cap_cmim w=3.11u l=3.11u",
        f"xloadn{k} dn{k} 0 cap_cmim w=3.11u l=3.11u",
        f"xloadpb{k} dpb{k} 0 cap_cmim w=2.25u l=2.25u",
        f"xloadnb{k} dnb{k} 0 cap_cmim w=2.25u l=2.25u",
    ]


def bisection(codes, halvings):
    lines = [
        ".control",
        "save " + " ".join(f"dp{code} dn{code}" for code in codes),
        f"echo code run level dp dn > {RECORDS}",
        "",
        "* bisection",
        f"* {halvings} halvings of each code's window, all codes in one transient a step",
        "* the windows are +-150 mV, since code 0 lies above 100 mV at ss, -40 C and 1.32 V",
        "* the last halvings land within a fraction of a millivolt of a threshold, so each decision",
        "* is read almost 2 ns after the clock (at slow_cold, 0.95 ns left one undecided)",
        f"let low = vector({len(codes)})",
        f"let high = vector({len(codes)})",
    ]
    for index in range(len(codes)):
        lines += [f"let low[{index}] = -{WINDOW}", f"let high[{index}] = {WINDOW}"]
    lines += ["let run = 0", f"while run < {halvings}", "  let middle = (low + high) / 2"]
    for index, code in enumerate(codes):
        lines += [f"  let value = middle[{index}]", f"  alterparam level{code} = $&value"]
    lines += ["  reset", f"  tran {STEP} {STOP}"]
    for index, code in enumerate(codes):
        lines += [
            f"  meas tran high{code} find v(dp{code}) at={READ}",
            f"  meas tran low{code} find v(dn{code}) at={READ}",
            f"  let value = middle[{index}]",
            f"  echo {code} $&run $&value $&high{code} $&low{code} >> {RECORDS}",
            f"  if high{code} > low{code}",
            f"    let high[{index}] = middle[{index}]",
            "  else",
            f"    let low[{index}] = middle[{index}]",
            "  end",
        ]
    lines += ["  destroy all", "  let run = run + 1", "end", ".endc"]
    return lines


def deck(header, netlist, root, codes=CODES, halvings=11):
    codes = tuple(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes}: a list of distinct codes expected")
    for code in codes:
        ties(code)
    if halvings < 1:
        raise ValueError(f"{halvings} halvings, at least 1 expected")

    lines = [
        "trim characteristic, one comparator with its trim dac at codes " + ", ".join(map(str, codes)),
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'benches', 'fixture.sp')}",
        ".param vcm=0.7 lsb=18.75m",
        ".param " + " ".join(f"level{code}=0" for code in codes),
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "xtie vdd lo hi bench_tie",
        "",
        "* clock",
        "* a first decision at -4 lsb from 0.2 ns, 1.5 ns of reset from 1.0 ns, and the measured",
        "* decision from 2.5 ns, so that every level is decided after the same history",
        "vclock clock_bar 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 1.0n 0 1.03n {vdd} 2.5n {vdd} 2.53n 0)",
        "",
        "* sampling",
        "* a bench switch whose gate is lifted to vcm + vdd samples each level from 1.1 ns and",
        "* falls slowly until 0.1 ns before ck, so that its channel charge returns to the source;",
        "* the sources sit 25 mV above vcm, which the switch's turn-off takes back",
        "vsample sample 0 pwl(0 0 1.05n 0 1.08n {vcm + vdd} 2.15n {vcm + vdd} 2.4n 0)",
        "",
    ]
    for code in codes:
        lines += instance(code) + [""]
    lines += ["* loads", "* 480 fF top plates, 15 fF on dp and dn and 8 fF on dpb and dnb, wire included", ""]
    lines += bisection(codes, halvings)
    lines += [".end", ""]
    return "\n".join(lines)


# thresholds

def thresholds(path, vdd, codes=CODES):
    records = read_search_records(path)

    runs = {}
    for code, run, level, dp, dn in records:
        try:
            runs.setdefault(code, {}).setdefault(run, []).append((level, decision(dp, dn, vdd)))
        except ValueError as error:
            raise ValueError(f"{path}: code {code}, run {run}: {error}") from None
    if sorted(runs) != sorted(codes):
        raise ValueError(f"{path}: codes {sorted(runs)}, {sorted(codes)} expected")

    found = {}
    halvings = len(runs[codes[0]])
    for code, by_run in sorted(runs.items()):
        if sorted(by_run) != list(range(halvings)) or any(len(rows) != 1 for rows in by_run.values()):
            raise ValueError(f"{path}: code {code} has runs {sorted(by_run)}, one each of 0 to {halvings - 1} expected")
        levels = [by_run[run][0][0] for run in range(halvings)]
        decisions = [by_run[run][0][1] for run in range(halvings)]
        try:
            found[code] = bisection_threshold(levels, decisions)
        except TableError as error:
            raise ValueError(f"{path}: code {code}: {error}") from None
    return found


# characteristic

def characteristic(thresholds, resolution=0.15e-3):
    # bits and segments against code 32, where both sides hold units, and codes 0 and 63
    # as measured; code 31 must agree with the sum within a bit-0 step
    missing = sorted(set(CODES) - set(thresholds))
    if missing:
        raise ValueError(f"no threshold for codes {missing}")

    middle = float(thresholds[MIDDLE])
    bits = tuple(float(thresholds[code]) - middle for code in BITS)
    # the decoder turns on segment 1 with c4 or c5, segment 2 with c5 and segment 3 with
    # both; no segment is code 8 less its bit 3
    segments = (float(thresholds[8]) - middle - bits[3], float(thresholds[16]) - middle, 0.0,
                float(thresholds[48]) - middle)
    ends = (float(thresholds[0]), float(thresholds[63]))
    predicted = shift(Trim(middle, bits, segments, ends, 0.0), CHECK)
    error = float(thresholds[CHECK]) - predicted
    if abs(error) > abs(bits[0]) + resolution:
        raise ValueError(f"code {CHECK} lies {error * 1e3:+.3f} mV off the sum of the bits, more than a bit-0 step")
    return Trim(middle, bits, segments, ends, error)


def shift(trim, code):
    codes = np.asarray(code)
    if codes.dtype.kind not in "iu":
        raise ValueError(f"trim codes must be integers, not {codes.dtype}")
    if np.any((codes < 0) | (codes > 63)):
        raise ValueError("trim codes must lie in 0 to 63")

    bits = (codes[..., None] >> np.arange(4) & 1) @ np.asarray(trim.bits, dtype=float)
    segments = np.asarray(trim.segments, dtype=float)[codes >> 4]
    value = np.where(codes == 0, trim.ends[0], np.where(codes == 63, trim.ends[1], trim.middle + bits + segments))
    return float(value) if np.ndim(value) == 0 else value
