import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import model
from spenra.bench import environment
from spenra.blocks import parameters


def plot(results, path):
    # doc/plots/model.png is written here by make model-plot, never by hand
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    worst = np.abs(results.dnl).max(axis=1).argmax()
    lowest = results.sndr_db.argmin()
    codes = results.codes[lowest]
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.2))
    left.step(np.arange(1, 63), results.dnl[worst], where="mid")
    left.set(xlabel="code", ylabel="DNL (LSB)", title=f"largest |DNL| of {len(results.dnl)} converters")
    left.grid(alpha=0.3)
    right.plot(np.arange(len(power)) / len(codes) * model.FS / 1e6, 10 * np.log10(power / power.max() + 1e-30), lw=0.6)
    right.set(xlabel="frequency (MHz)", ylabel="dB against the signal", ylim=(-90, 5),
              title=f"lowest SNDR of {len(results.sndr_db)}, {results.sndr_db[lowest]:.1f} dB")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd, directory, header, netlist = environment()
    try:
        corner, lines = parameters(vdd, directory, header, netlist, os.environ.get("SIGNOFF_CORNER", ""), os.getcwd())
    except ValueError as error:
        raise SystemExit(f"model: {error}")
    print("block runs at this corner")
    for line in lines:
        print("  " + line)

    results = model.run(corner)
    residuals = results.residuals
    print(f"model of {len(residuals)} converters, seed {model.SEED}")
    print(f"  residual offsets: rms {np.sqrt(np.mean(residuals ** 2)):.3f} LSB, largest {np.abs(residuals).max():.3f} LSB")
    print(f"  SNDR of {len(results.sndr_db)} converters: {results.sndr_db.min():.2f} to {results.sndr_db.max():.2f} dB")
    print(f"  wake: {results.wake_cycles.min()} to {results.wake_cycles.max()} cycles, "
          f"{np.percentile(results.wake_cycles, 99):.0f} at the 99th percentile")
    print("  nominal widths of codes 15, 31 and 47: "
          + " ".join(f"{results.nominal_widths[code]:.3f}" for code in (15, 31, 47)) + " LSB")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in the block runs")
    if os.environ.get("MODEL_PLOT"):
        plot(results, os.path.join(os.getcwd(), os.environ["MODEL_PLOT"]))
    print(f"dnl_max_lsb = {results.dnl_max:.4f}")
    print(f"missing_codes = {results.missing_codes}")
    print(f"sndr_db = {results.sndr_db.min():.3f}")


if __name__ == "__main__":
    main()
