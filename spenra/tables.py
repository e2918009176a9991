import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "tables"
BUILD = ROOT / "build" / "tables"
CHART = ROOT / "doc" / "plots" / "gmid.png"
COMPARATOR = ROOT / "circuits" / "comparator.sp"
TRIM_DAC = ROOT / "circuits" / "trim_dac.sp"
BIAS = ROOT / "circuits" / "bias.sp"
READY = ROOT / "circuits" / "ready.sp"

DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM = 1.0
MOS_CORNERS = {
    "typical": ("mos_tt", 27.0),
    "slow_cold": ("mos_ss", -40.0),
    "fast_hot": ("mos_ff", 125.0),
}
COMPARATOR_CORNERS = {
    "typical": ("mos_tt", 1.2, 27.0),
    "slow_hot": ("mos_ss", 1.08, 125.0),
    "slow_cold": ("mos_ss", 1.08, -40.0),
    "fast_cold": ("mos_ff", 1.32, -40.0),
    "fast_hot": ("mos_ff", 1.32, 125.0),
}
LSB = 18.75e-3
INPUTS_LSB = (0.1, 0.5, 1.0, 4.0)
LATCH_LENGTHS = (0.13, 0.2, 0.3)
LATCH_INPUTS_LSB = (0.1,)
LATCH_PREFIX = "xlatch"
FIT_LIMIT_LSB = 1.0
SUMMARY_GM_ID = (10.0, 15.0)
WORKERS = 2

GMID_COLUMNS = ("length_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gain", "ft_hz", "vth_v")
DELAY_COLUMNS = ("corner", "input_lsb", "delay_positive_s", "delay_negative_s")
TAU_COLUMNS = ("corner", "tau_s", "intercept_s")
LATCH_COLUMNS = ("corner", "device", "length_um", "input_lsb", "delay_positive_s", "delay_negative_s")
QUANTITIES = ("current", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")

# operating-point gm must match dID/dVGS this closely above 1 nA
GM_TOLERANCE = 0.04
GM_CHECK_CURRENT = 1e-9


class TableError(Exception):
    pass


class SimulationError(Exception):
    pass


# deck editing

def configure(text, settings):
    for pattern, line in settings.items():
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"deck has {count} lines matching {pattern!r}, expected 1")
    return text


def corner_settings(library, temperature, supply=None, input_lsb=None):
    settings = {
        r"^\.lib cornerMOSlv\.lib mos_\w+[ \t]*$": f".lib cornerMOSlv.lib {library}",
        r"^\.temp .*$": f".temp {temperature:g}",
    }
    if supply is not None:
        settings[r"^\.param supply=.*$"] = f".param supply={supply:g}"
    if input_lsb is not None:
        settings[r"^\.param input=.*$"] = f".param input={input_lsb:g}"
    return settings


# simulation

def run_deck(text, directory, output):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")

    directory = Path(directory)
    if directory.exists():
        shutil.rmtree(directory)
    directory.mkdir(parents=True)
    (directory / "deck.sp").write_text(text)
    shutil.copy(BENCHES / ".spiceinit", directory / ".spiceinit")

    log = directory / "ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory,
                                stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    messages = log.read_text(errors="replace")
    failures = [line for line in messages.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                or "aborted" in line or "too small" in line]
    if result.returncode != 0 or failures:
        detail = "\n".join(failures[:5]) or messages[-2000:]
        raise SimulationError(f"ngspice failed in {directory} (exit {result.returncode})\n{detail}")
    if not (directory / output).exists():
        raise SimulationError(f"ngspice wrote no {output} in {directory}")
    return directory / output


def read_wrdata(path, count):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise TableError(f"{path} has shape {data.shape}, expected {2 * count} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise TableError(f"{path} holds values that are not finite")
    scale = data[:, 0]
    if not numpy.allclose(data[:, 0::2], scale[:, None], rtol=0, atol=1e-15):
        raise TableError(f"{path} has vectors on different scales")
    return scale, data[:, 1::2]


# gm/ID tables

def numeric_gm_over_id(vgs, current):
    vgs = numpy.asarray(vgs, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise TableError("gate voltage and current must be equal arrays of at least 3 points")
    if numpy.any(numpy.diff(vgs) <= 0):
        raise TableError("gate voltage must rise monotonically")
    if numpy.any(current <= 0):
        raise TableError("current must be positive")
    return numpy.gradient(current, vgs, edge_order=2) / current


def gmid_rows(vgs, quantities, length_um):
    current = numpy.abs(quantities["current"])
    gm = quantities["gm"]
    numeric = numeric_gm_over_id(vgs, current)
    check = (current > GM_CHECK_CURRENT * WIDTH_UM)
    check[[0, -1]] = False
    error = numpy.abs(numeric[check] * current[check] / gm[check] - 1)
    if error.size == 0 or error.max() > GM_TOLERANCE:
        worst = error.max() if error.size else float("nan")
        raise TableError(f"operating-point gm differs from dID/dVGS by {worst:.1%} at L = {length_um} um")

    gate_capacitance = quantities["cgg"] + quantities["cgsol"] + quantities["cgdol"]
    return {
        "length_um": numpy.full(vgs.shape, length_um),
        "vgs_v": vgs,
        "id_per_um_a": current / WIDTH_UM,
        "gm_id_per_v": gm / current,
        "gain": gm / quantities["gds"],
        "ft_hz": gm / (2 * math.pi * gate_capacitance),
        "vth_v": numpy.abs(quantities["vth"]),
    }


def sweep_device(device, corner, directory):
    library, temperature = MOS_CORNERS[corner]
    deck = BENCHES / f"gmid_{device}.sp"
    text = configure(deck.read_text(), corner_settings(library, temperature))
    output = run_deck(text, Path(directory) / "run" / f"gmid_{device}_{corner}", "gmid.dat")

    scale, values = read_wrdata(output, len(LENGTHS) * len(QUANTITIES))
    vgs = numpy.abs(scale)
    table = {column: [] for column in GMID_COLUMNS}
    for index, length in enumerate(LENGTHS):
        block = values[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
        rows = gmid_rows(vgs, dict(zip(QUANTITIES, block.T)), length)
        for column in GMID_COLUMNS:
            table[column].append(rows[column])
    return {column: numpy.concatenate(parts) for column, parts in table.items()}


def write_table(path, columns, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in zip(*(table[column] for column in columns)):
            writer.writerow([value if isinstance(value, str) else f"{value:.6e}" for value in row])


def read_table(path, columns=GMID_COLUMNS, text_columns=()):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not rows or tuple(rows[0]) != tuple(columns):
        raise TableError(f"{path} does not start with the header {','.join(columns)}")
    if len(rows) < 2:
        raise TableError(f"{path} has no data")

    table = {column: [] for column in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise TableError(f"{path} line {number} has {len(row)} fields, expected {len(columns)}")
        for column, field in zip(columns, row):
            if column in text_columns:
                table[column].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path} line {number} has {field!r} in {column}") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number} has {field!r} in {column}")
            table[column].append(value)
    return {column: (values if column in text_columns else numpy.array(values))
            for column, values in table.items()}


def table_path(device, corner, directory=BUILD):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {DEVICES}")
    if corner not in MOS_CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {tuple(MOS_CORNERS)}")
    return Path(directory) / f"gmid_{device}_{corner}.csv"


def select_length(table, length_um):
    chosen = numpy.isclose(table["length_um"], length_um, rtol=0, atol=1e-6)
    if not numpy.any(chosen):
        available = sorted(set(table["length_um"].tolist()))
        raise ValueError(f"L = {length_um} um is not in the table, which has {available}")
    order = numpy.argsort(table["vgs_v"][chosen])
    return {column: values[chosen][order] for column, values in table.items()}


def interpolate(sweep, gm_id):
    # only the branch above the gm/ID peak is used, because leakage bends gm/ID down again near VGS = 0
    ratio = sweep["gm_id_per_v"]
    peak = int(numpy.argmax(ratio))
    branch = slice(peak, None)
    falling = ratio[branch]
    if falling.size < 2 or numpy.any(numpy.diff(falling) >= 0):
        raise TableError("gm/ID does not fall monotonically above its peak")
    if not falling[-1] <= gm_id <= falling[0]:
        raise ValueError(f"gm/ID of {gm_id} is outside the table's {falling[-1]:.3g} to {falling[0]:.3g}")

    def at(values):
        return float(numpy.interp(gm_id, falling[::-1], values[branch][::-1]))

    return {
        "vgs_v": at(sweep["vgs_v"]),
        "id_per_um_a": math.exp(at(numpy.log(sweep["id_per_um_a"]))),
        "ft_hz": at(sweep["ft_hz"]),
        "gain": at(sweep["gain"]),
    }


def lookup(device, length_um, corner, gm_id, directory=BUILD):
    table = read_table(table_path(device, corner, directory))
    return interpolate(select_length(table, length_um), gm_id)


def build_gmid(directory=BUILD):
    jobs = [(device, corner) for corner in MOS_CORNERS for device in DEVICES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(sweep_device, *job, directory) for job in jobs}
        tables = {job: future.result() for job, future in futures.items()}
    for (device, corner), table in tables.items():
        write_table(table_path(device, corner, directory), GMID_COLUMNS, table)
    return tables


# chart

def draw_chart(directory=BUILD, path=CHART, lengths=(0.13, 0.3, 1.0)):
    # doc/plots/gmid.png is generated here by make tables, so it is never edited by hand
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(10, 8), constrained_layout=True)
    for row, device in enumerate(DEVICES):
        table = read_table(table_path(device, "typical", directory))
        for length in lengths:
            sweep = select_length(table, length)
            useful = sweep["id_per_um_a"] > 1e-10
            label = f"L = {length:g} um"
            axes[row, 0].semilogx(sweep["id_per_um_a"][useful] * 1e6, sweep["gm_id_per_v"][useful], label=label)
            axes[row, 1].plot(sweep["gm_id_per_v"][useful], sweep["ft_hz"][useful] / 1e9, label=label)
        axes[row, 0].set_xlabel("ID/W (uA/um)")
        axes[row, 0].set_ylabel("gm/ID (1/V)")
        axes[row, 1].set_xlabel("gm/ID (1/V)")
        axes[row, 1].set_ylabel("fT (GHz)")
        axes[row, 1].set_yscale("log")
        for axis in axes[row]:
            axis.set_title(f"sg13_lv_{device}, typical, |VDS| = 0.6 V")
            axis.grid(True, which="both", alpha=0.3)
            axis.legend()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None,
                                            "Description": "generated by spenra/tables.py (make tables)"})
    pyplot.close(figure)
    return path


# comparator delay

def crossing_time(time, signal, level, rising=True, after=None):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise TableError("time and signal must be equal arrays of at least 2 points")
    before = signal[:-1] - level
    later = signal[1:] - level
    edges = (before < 0) & (later >= 0) if rising else (before > 0) & (later <= 0)
    if after is not None:
        edges &= time[1:] > after
    found = numpy.flatnonzero(edges)
    if found.size == 0:
        return None
    i = found[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def decision(time, clock, positive, negative, supply, allow_both=False):
    # the deck clocks a first decision on the opposite input and then the measured one,
    # so the delay runs from the last rising clock edge
    half = supply / 2
    time = numpy.asarray(time, dtype=float)
    clock = numpy.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2:
        raise SimulationError("time and ck must be equal arrays of at least 2 points")
    rising = numpy.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    if rising.size == 0:
        raise SimulationError("ck never rises through vdd/2")
    start = crossing_time(time, clock, half, rising=True, after=time[rising[-1]])
    for name, output in (("dp", positive), ("dn", negative)):
        if numpy.interp(start, time, output) >= half:
            raise SimulationError(f"{name} is not low when ck rises")
    times = {"dp": crossing_time(time, positive, half, after=start),
             "dn": crossing_time(time, negative, half, after=start)}
    fired = {name: moment for name, moment in times.items() if moment is not None}
    if not fired:
        raise SimulationError("neither dp nor dn rises after ck")
    if len(fired) == 2 and not allow_both:
        raise SimulationError("both dp and dn rise after ck")
    winner = min(fired, key=fired.get)
    return winner, fired[winner] - start


def slowest(delays):
    if not delays:
        raise TableError("no delays to compare")
    return max(delays, key=lambda item: item[1])


def regeneration_fit(inputs_v, delays_s):
    inputs_v = numpy.asarray(inputs_v, dtype=float)
    delays_s = numpy.asarray(delays_s, dtype=float)
    if inputs_v.shape != delays_s.shape or inputs_v.size < 2:
        raise TableError("the fit needs at least two inputs with one delay each")
    if numpy.any(inputs_v <= 0) or numpy.unique(inputs_v).size != inputs_v.size:
        raise TableError("fit inputs must be positive and distinct")
    tau, intercept = numpy.polyfit(numpy.log(1 / inputs_v), delays_s, 1)
    return float(tau), float(intercept)


def latch_variant(text, device, length_um):
    # the latch devices are the comparator's lines named xlatch*, one pair of each type
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[device]
    lines, changed = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(LATCH_PREFIX) and model in fields:
            line, count = re.subn(r"(?<=\s)l=[0-9.]+(?:e-?[0-9]+)?u?(?=\s|$)", f"l={length_um:g}u", line)
            changed += count
        lines.append(line)
    if changed != 2:
        raise TableError(f"found {changed} latch {device} lengths, expected 2")
    return "\n".join(lines) + "\n"


def latch_length(text, device):
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[device]
    lengths = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(LATCH_PREFIX) and model in fields:
            found = re.search(r"(?<=\s)l=([0-9.]+)u(?=\s|$)", line)
            if found:
                lengths.add(float(found.group(1)))
    if len(lengths) != 1:
        raise TableError(f"the latch {device} devices have lengths {sorted(lengths)}, expected one")
    return lengths.pop()


def comparator_run(corner, inputs_lsb, directory, name, comparator_text, allow_both=False):
    # one deck a corner and latch variant decides every input in turn
    library, supply, temperature = COMPARATOR_CORNERS[corner]
    variant = Path(directory) / "run" / f"{name}.sp"
    variant.parent.mkdir(parents=True, exist_ok=True)
    variant.write_text(comparator_text)
    settings = corner_settings(library, temperature, supply)
    settings[r"^\.include \S*comparator\.sp[ \t]*$"] = f".include {variant.resolve()}"
    merged = Path(directory) / "run" / f"{name}_trim.sp"
    merged.write_text(merged_units(TRIM_DAC.read_text()))
    settings[r"^\.include \S*trim_dac\.sp[ \t]*$"] = f".include {merged.resolve()}"
    settings[r"^\.include \S*bias\.sp[ \t]*$"] = f".include {BIAS}"
    settings[r"^\.include \S*ready\.sp[ \t]*$"] = f".include {READY}"
    settings[r"^foreach value .*$"] = "foreach value " + " ".join(f"{value:g}" for value in inputs_lsb)
    text = configure((BENCHES / "comparator_delay.sp").read_text(), settings)
    folder = Path(directory) / "run" / name
    run_deck(text, folder, f"delay_{inputs_lsb[-1]:g}")

    # a wrong decision stays in the table with the time of the output that fired, and is
    # listed as a miss
    delays, misses = {}, []
    for value in inputs_lsb:
        time, values = read_wrdata(folder / f"delay_{value:g}", 3)
        try:
            winner, delay = decision(time, *values.T, supply, allow_both)
        except SimulationError as error:
            raise SimulationError(f"{name}, input {value:+g} LSB: {error}") from None
        expected = "dp" if value > 0 else "dn"
        if winner != expected:
            misses.append(f"{name}: {winner} fired for an input of {value:+g} LSB")
        delays[value] = delay
    return delays, misses


def merged_units(text):
    # the trim dac draws every unit as its own device for the mismatch runs; a nominal run
    # gets the same circuit faster with each block's units as one device with m
    groups, order, kept = {}, [], []
    for line in text.splitlines():
        found = re.match(r"(x\w+?)_(\d+)(\s.*)$", line)
        if found and " m=" not in line:
            key = (found.group(1), found.group(3))
            if key not in groups:
                groups[key] = 0
                order.append(key)
                kept.append(key)
            groups[key] += 1
        else:
            kept.append(line)
    lines = [f"{key[0]}{key[1]} m={groups[key]}" if isinstance(key, tuple) else key for key in kept]
    return "\n".join(lines) + "\n"


def signed(sizes):
    return [sign * size for size in sizes for sign in (1, -1)]


def latch_jobs(text):
    # the design point, then each latch type over the swept lengths with the other at its design length
    jobs = {("design", 0.0): text}
    for device in ("nmos", "pmos"):
        design = latch_length(text, device)
        for length in LATCH_LENGTHS:
            if not math.isclose(length, design):
                jobs[(device, length)] = latch_variant(text, device, length)
    return jobs


def latch_choice(table, device, input_lsb):
    # the length whose worst delay over every corner and both input signs is shortest;
    # a tie goes to the shorter length
    worst = {}
    for i, name in enumerate(table["device"]):
        if name == device and math.isclose(table["input_lsb"][i], input_lsb):
            delay = max(table["delay_positive_s"][i], table["delay_negative_s"][i])
            length = float(table["length_um"][i])
            worst[length] = max(worst.get(length, 0.0), delay)
    if not worst:
        raise TableError(f"no latch {device} rows at {input_lsb:g} LSB")
    return min(worst.items(), key=lambda item: (item[1], item[0]))


def build_comparator(directory=BUILD, comparator=COMPARATOR):
    if not Path(comparator).exists():
        raise SimulationError(f"{comparator} does not exist, so the comparator delay table was not run")
    for name in ("comparator_delay.csv", "comparator_tau.csv", "comparator_latch.csv", "comparator_misses.txt"):
        (Path(directory) / name).unlink(missing_ok=True)
    text = Path(comparator).read_text()
    variants = latch_jobs(text)

    jobs = {}
    for corner in COMPARATOR_CORNERS:
        for (device, length), variant in variants.items():
            sizes = INPUTS_LSB if device == "design" else LATCH_INPUTS_LSB
            name = f"comparator_{corner}_{device}{'' if device == 'design' else f'_{length:g}'}"
            # a swept length may lift both outputs; its delay is still the first output's
            jobs[(corner, device, length)] = (corner, signed(sizes), directory, name, variant, device != "design")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(comparator_run, *job) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}
    delays = {key: result[0] for key, result in results.items()}
    misses = [miss for key in jobs for miss in results[key][1]]
    (Path(directory) / "comparator_misses.txt").write_text("".join(f"{miss}\n" for miss in misses))

    delay_table = {column: [] for column in DELAY_COLUMNS}
    tau_table = {column: [] for column in TAU_COLUMNS}
    latch_table = {column: [] for column in LATCH_COLUMNS}
    for corner in COMPARATOR_CORNERS:
        design = delays[(corner, "design", 0.0)]
        worst = []
        for size in INPUTS_LSB:
            delay_table["corner"].append(corner)
            delay_table["input_lsb"].append(size)
            delay_table["delay_positive_s"].append(design[size])
            delay_table["delay_negative_s"].append(design[-size])
            worst.append(slowest([("positive", design[size]), ("negative", design[-size])])[1])

        # fit the small inputs only, because at 4 LSB the input pair leaves its linear range
        small = [i for i, size in enumerate(INPUTS_LSB) if size <= FIT_LIMIT_LSB]
        tau, intercept = regeneration_fit([INPUTS_LSB[i] * LSB for i in small], [worst[i] for i in small])
        tau_table["corner"].append(corner)
        tau_table["tau_s"].append(tau)
        tau_table["intercept_s"].append(intercept)

        for device in ("nmos", "pmos"):
            design_length = latch_length(text, device)
            for length in LATCH_LENGTHS + ((design_length,) if design_length not in LATCH_LENGTHS else ()):
                key = (corner, "design", 0.0) if math.isclose(length, design_length) else (corner, device, length)
                for size in LATCH_INPUTS_LSB:
                    latch_table["corner"].append(corner)
                    latch_table["device"].append(device)
                    latch_table["length_um"].append(length)
                    latch_table["input_lsb"].append(size)
                    latch_table["delay_positive_s"].append(delays[key][size])
                    latch_table["delay_negative_s"].append(delays[key][-size])

    write_table(Path(directory) / "comparator_delay.csv", DELAY_COLUMNS, delay_table)
    write_table(Path(directory) / "comparator_tau.csv", TAU_COLUMNS, tau_table)
    write_table(Path(directory) / "comparator_latch.csv", LATCH_COLUMNS, latch_table)
    return delay_table, tau_table, latch_table


# comparator offset

MISMATCH_V_M = {"sg13_lv_nmos": 3.9e-9, "sg13_lv_pmos": 2.2e-9}

# input-referred volts for one volt of threshold shift in one latch device, measured on the
# schematic by a 10 mV source in series with the gate of xlatchnp and then xlatchpp and a
# bisection of the comparator's threshold with the trim dac removed, first decision at -4 LSB
LATCH_REFERRAL = {
    "typical": {"sg13_lv_nmos": 0.337, "sg13_lv_pmos": 0.115},
    "slow_hot": {"sg13_lv_nmos": 0.482, "sg13_lv_pmos": 0.151},
    "slow_cold": {"sg13_lv_nmos": 0.311, "sg13_lv_pmos": 0.050},
    "fast_cold": {"sg13_lv_nmos": 0.258, "sg13_lv_pmos": 0.113},
    "fast_hot": {"sg13_lv_nmos": 0.380, "sg13_lv_pmos": 0.240},
}


def device_area(line):
    size = {}
    for key in ("w", "l"):
        found = re.search(rf"(?<=\s){key}=([0-9.]+(?:e[+-]?[0-9]+)?)(u|n)?(?=\s|$)", line, re.IGNORECASE)
        if found is None:
            raise TableError(f"{line.split()[0]}: no {key}")
        size[key] = float(found.group(1)) * {"u": 1e-6, "n": 1e-9, None: 1.0}[found.group(2) and found.group(2).lower()]
    multiplier = re.search(r"(?<=\s)m=([0-9]+)(?=\s|$)", line)
    area = size["w"] * size["l"] * (int(multiplier.group(1)) if multiplier else 1)
    if not area > 0:
        raise TableError(f"{line.split()[0]}: zero gate area")
    return area


def offset_sigma(netlist, corner):
    # input-referred offset sigma of the input pair and the latch together: each device's
    # threshold sigma is its coefficient over the root of its gate area, and a latch device
    # counts through its referral factor
    if corner not in LATCH_REFERRAL:
        raise TableError(f"no latch referral for corner {corner!r}")
    variance, found = 0.0, {"input": 0, "sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5]
        if model not in MISMATCH_V_M:
            continue
        sigma = MISMATCH_V_M[model] / math.sqrt(device_area(line))
        if fields[2] in ("inp", "inn"):
            variance += sigma ** 2
            found["input"] += 1
        elif fields[0].lower().startswith(LATCH_PREFIX):
            variance += (LATCH_REFERRAL[corner][model] * sigma) ** 2
            found[model] += 1
    if found != {"input": 2, "sg13_lv_nmos": 2, "sg13_lv_pmos": 2}:
        raise TableError(f"found {found['input']} input, {found['sg13_lv_nmos']} latch nmos and "
                         f"{found['sg13_lv_pmos']} latch pmos devices, expected two of each")
    return math.sqrt(variance)


def bisection_threshold(levels, decisions):
    # levels tried by a bisection, with 1 where dp fired; the threshold is halfway between
    # the highest level decided 0 and the lowest decided 1, which must lie above it
    levels = [float(level) for level in levels]
    if len(levels) != len(decisions) or len(levels) < 2:
        raise TableError("a bisection needs at least two levels with one decision each")
    if any(decision not in (0, 1) for decision in decisions):
        raise TableError("decisions must be 0 or 1")
    low = [level for level, decision in zip(levels, decisions) if decision == 0]
    high = [level for level, decision in zip(levels, decisions) if decision == 1]
    if not low or not high:
        raise TableError("the bisection never brackets its threshold")
    if max(low) >= min(high):
        raise TableError(f"level {max(low):+.6g} decided 0 above level {min(high):+.6g} decided 1")
    return (max(low) + min(high)) / 2


# summary

def summary_lines(directory=BUILD):
    lines = ["gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, schematic, W = 1 um, |VDS| = 0.6 V, VSB = 0",
             "",
             "At L = 0.13 um:",
             "",
             f"{'corner':<11}{'device':<8}{'gm/ID':>7}{'ID/W uA/um':>12}{'VGS V':>8}{'fT GHz':>9}{'gm/gds':>8}"]
    for corner in MOS_CORNERS:
        for device in DEVICES:
            path = table_path(device, corner, directory)
            if not path.exists():
                lines.append(f"{corner:<11}{device:<8}  not run")
                continue
            sweep = select_length(read_table(path), 0.13)
            for gm_id in SUMMARY_GM_ID:
                point = interpolate(sweep, gm_id)
                lines.append(f"{corner:<11}{device:<8}{gm_id:>7g}{point['id_per_um_a'] * 1e6:>12.3f}"
                             f"{point['vgs_v']:>8.3f}{point['ft_hz'] / 1e9:>9.1f}{point['gain']:>8.1f}")

    lines += ["", "VTH in V from the model at |VDS| = 0.6 V:", "",
              f"{'corner':<11}{'device':<8}" + "".join(f"{f'L={length:g}':>8}" for length in LENGTHS)]
    for corner in MOS_CORNERS:
        for device in DEVICES:
            path = table_path(device, corner, directory)
            if not path.exists():
                lines.append(f"{corner:<11}{device:<8}  not run")
                continue
            table = read_table(path)
            cells = "".join(f"{numpy.median(select_length(table, length)['vth_v']):>8.3f}" for length in LENGTHS)
            lines.append(f"{corner:<11}{device:<8}{cells}")

    lines += ["", "Comparator delay in ps from ck rising to dp or dn at vdd/2, slower of both input signs,",
              "schematic, with the trim dac at code 32, the ready cell, dac bit 1's first stages, a capture",
              "gate and 5 fF of wire on the outputs, ck from a kit inv_8, 480 fF top plates sampled at 0.7 V,",
              "and a first decision on the opposite input 1.5 ns before:", ""]
    delay_path = Path(directory) / "comparator_delay.csv"
    tau_path = Path(directory) / "comparator_tau.csv"
    if not (delay_path.exists() and tau_path.exists()):
        lines.append("not run")
        return lines

    delays = read_table(delay_path, DELAY_COLUMNS, text_columns=("corner",))
    taus = read_table(tau_path, TAU_COLUMNS, text_columns=("corner",))
    header = "".join(f"{size:>8g}" for size in INPUTS_LSB)
    lines.append(f"{'input LSB':<11}{header}{'tau':>8}")
    for corner, tau in zip(taus["corner"], taus["tau_s"]):
        cells = ""
        for size in INPUTS_LSB:
            row = [i for i, name in enumerate(delays["corner"])
                   if name == corner and math.isclose(delays["input_lsb"][i], size)]
            if len(row) != 1:
                raise TableError(f"{delay_path} has {len(row)} rows for {corner} at {size} LSB")
            worst = max(delays["delay_positive_s"][row[0]], delays["delay_negative_s"][row[0]])
            cells += f"{worst * 1e12:>8.1f}"
        lines.append(f"{corner:<11}{cells}{tau * 1e12:>8.1f}")
    lines.append("")
    lines.append(f"tau in ps is fitted from delay against ln(1/Vin) over inputs up to {FIT_LIMIT_LSB:g} LSB.")

    latch_path = Path(directory) / "comparator_latch.csv"
    if not latch_path.exists():
        return lines
    latch = read_table(latch_path, LATCH_COLUMNS, text_columns=("corner", "device"))
    lines += ["", "Comparator delay in ps against the length of one latch pair, the other at its design length,",
              "slower of both input signs:", ""]
    corners = list(dict.fromkeys(latch["corner"]))
    lines.append(f"{'pair':<6}{'L um':>6}{'LSB':>6}" + "".join(f"{corner:>11}" for corner in corners))
    keys = sorted({(device, float(length), float(size)) for device, length, size
                   in zip(latch["device"], latch["length_um"], latch["input_lsb"])})
    for device, length, size in keys:
        cells = ""
        for corner in corners:
            row = [i for i, name in enumerate(latch["corner"]) if name == corner and latch["device"][i] == device
                   and math.isclose(latch["length_um"][i], length) and math.isclose(latch["input_lsb"][i], size)]
            if len(row) != 1:
                raise TableError(f"{latch_path} has {len(row)} rows for {corner} {device} {length} um {size} LSB")
            cells += f"{max(latch['delay_positive_s'][row[0]], latch['delay_negative_s'][row[0]]) * 1e12:>11.1f}"
        lines.append(f"{device:<6}{length:>6g}{size:>6g}{cells}")
    lines.append("")
    for device in ("nmos", "pmos"):
        for size in LATCH_INPUTS_LSB:
            length, delay = latch_choice(latch, device, size)
            lines.append(f"shortest worst delay at {size:g} LSB with the {device} latch pair: "
                         f"L = {length:g} um, {delay * 1e12:.1f} ps")
    return lines + miss_lines(directory)


def miss_lines(directory=BUILD):
    path = Path(directory) / "comparator_misses.txt"
    misses = [line for line in path.read_text().splitlines() if line.strip()] if path.exists() else []
    if not misses:
        return []
    return ["", "Wrong decisions, kept above with the time of the output that fired:"] + misses


def write_summary(directory=BUILD):
    path = Path(directory) / "summary.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(summary_lines(directory)) + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID and comparator delay tables")
    parser.add_argument("part", nargs="?", choices=("gmid", "comparator", "all"), default="all")
    parser.add_argument("--directory", type=Path, default=BUILD)
    parser.add_argument("--chart", type=Path, default=CHART)
    parser.add_argument("--comparator", type=Path, default=COMPARATOR)
    options = parser.parse_args(arguments)

    try:
        if options.part in ("gmid", "all"):
            build_gmid(options.directory)
            draw_chart(options.directory, options.chart)
            write_summary(options.directory)
        if options.part in ("comparator", "all"):
            build_comparator(options.directory, options.comparator)
            write_summary(options.directory)
    except (SimulationError, TableError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    print((Path(options.directory) / "summary.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
