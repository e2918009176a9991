import math
import os
import subprocess

import numpy as np

from spenra import model, noise, trimcode
from spenra.measure import read_wrdata
from spenra.sampler import AMPLITUDE, FIN, FS, held_values
from spenra.session import failures
from spenra.tables import TableError, offset_sigma


# the moment that benches/model/settling.sp moves the trims, 1 ns after a rising clock edge
SETTLING_CHANGE = 203.5e-9


def compose(path, header, netlist, root, extra=()):
    # a plain bench deck with the corner's models, the cells and the bench sources
    with open(os.path.join(root, path)) as handle:
        title, *body = handle.read().splitlines()
    includes = [header, netlist, os.path.join(root, "benches", "fixture.sp"), *extra]
    return "\n".join([title] + [f".include {name}" for name in includes] + body) + "\n"


def simulate(text, directory, name):
    # each block run in its own folder, under the start-up file that signoff provides
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(directory, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(os.path.join(directory, f"{name}.log")) as log:
        found = failures(log.readlines())
    if result.returncode or found:
        raise ValueError(f"{name} run failed (exit {result.returncode}): {found[:3]}")
    return directory


def parameters(vdd, directory, header, netlist, corner, root, run=True):
    # the model's parameters from block runs at this corner, and the lines that report them
    slice_cell = os.path.join(root, "circuits", "slice.sp")
    sampler, weights, trims, comparator, settling = (os.path.join(directory, name)
                                                     for name in ("sampler", "weights", "trim", "noise", "settling"))
    try:
        if run:
            simulate(compose("benches/sampler.sp", header, netlist, root), sampler, "sampler")
            simulate(compose("benches/model/weights.sp", header, netlist, root, [slice_cell]), weights, "weights")
            simulate(trimcode.deck(header, netlist, root), trims, "trim")
            simulate(noise.deck(header, netlist, root), comparator, "noise")
            simulate(compose("benches/model/settling.sp", header, netlist, root), settling, "settling")

        held = held_values(read_wrdata(os.path.join(sampler, "sine.txt"), ["clk", "vout"]), vdd / 2)
        gain, harmonics = model.sampler_harmonics(held, FS, FIN, AMPLITUDE)
        down, up = model.read_weights(os.path.join(weights, "weights.txt"))
        characteristic = trimcode.characteristic(trimcode.thresholds(os.path.join(trims, "trim_codes.txt"), vdd))
        estimate = noise.estimate(comparator, vdd)
        recovery = model.read_settling(os.path.join(settling, "settling.txt"), SETTLING_CHANGE)
        with open(os.path.join(root, "circuits", "comparator.sp")) as handle:
            sigma = offset_sigma(handle.read(), corner)
    except TableError as error:
        raise ValueError(str(error)) from None

    # the pair carries only a fraction f of its bias gm through the window, so the pair's
    # own noise grows as 1/sqrt(f) once referred to the input and the trim dac's as 1/f;
    # .noise does not split them here, so the model takes the upper bound
    pair_only = estimate.sigma / math.sqrt(estimate.gm_fraction)
    noise_sigma = estimate.sigma / estimate.gm_fraction
    result = model.Corner(down=down, up=up, trim=trimcode.shift(characteristic, np.arange(model.TRIM_CODES)),
                          settling=recovery,
                          offset_sigma=sigma, noise_sigma=noise_sigma, gain=gain, harmonics=harmonics,
                          reference_amplitude=2 * AMPLITUDE / model.LSB)
    lines = [
        "residue steps on a 1 (LSB): " + " ".join(f"{value:.4f}" for value in down),
        "residue steps on a 0 (LSB): " + " ".join(f"{value:.4f}" for value in up),
        f"trim threshold at code 32: {characteristic.middle * 1e3:+.3f} mV; bits 0 to 3 move it by "
        + " ".join(f"{value * 1e3:+.3f}" for value in characteristic.bits) + " mV, and none to three segments by "
        + " ".join(f"{value * 1e3:+.3f}" for value in characteristic.segments)
        + f" mV; code 31 lies {characteristic.superposition_error * 1e3:+.3f} mV off their sum; codes 0 and 63 give "
        + " ".join(f"{value * 1e3:+.3f}" for value in characteristic.ends) + " mV",
        "unit current at the eight votes after a step of 96 unit gates, against its settled value: "
        + " ".join(f"{value:.3f}" for value in recovery),
        f"offset sigma of pair and latch: {sigma * 1e3:.2f} mV",
        f"comparator noise, an estimate from .noise: {noise_sigma * 1e3:.3f} mV rms taken, between "
        f"{pair_only * 1e3:.3f} mV (all of it the pair's) and that, from {estimate.density * 1e9:.2f} nV/rtHz "
        f"over a {estimate.window * 1e12:.0f} ps window ({estimate.sigma * 1e3:.3f} mV) with the pair at "
        f"{estimate.gm_fraction:.3f} of its bias gm",
        f"sampler gain {gain:.4f}, third and fifth harmonics of one side "
        f"{20 * np.log10(harmonics[3][0]):.1f} and {20 * np.log10(harmonics[5][0]):.1f} dBc",
    ]
    return result, lines
