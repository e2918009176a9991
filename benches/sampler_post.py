import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import measure
from spenra.sampler import AMPLITUDE, FIN, FS, MIDDLE, devices, held_values, step_figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    table = devices("circuits/sampler.sp")
    nodes = sorted({node for terminals in table.values() for node in terminals} - {"0"} | {"drive", "clk"})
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
