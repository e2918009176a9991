import os
import resource
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra import deck, gates, netlist
from spenra.bench import environment
from spenra.converter import captured_codes, conversions
from spenra.flow import results, run_flow
from spenra.measure import read_wrdata, sine_fit, sine_fit_error
from spenra.session import Session, SimulationError

FIN = 95e6
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)
SAMPLES = 40
# periods of the sequencer run, each with the next code of the sine run on dout
LOGIC_PERIODS = 8
BITS = [f"v(d{index})" for index in range(5, -1, -1)]
# 19 cycles in 40 samples at 200 MS/s
WAVES = (f"sin({{vcm}} {AMPLITUDE / 2:.6g} {FIN:.6g} 0 0 0)", f"sin({{vcm}} {-AMPLITUDE / 2:.6g} {FIN:.6g} 0 0 0)")
# clock held low for six periods after the supply ramp, while the switched supply, the
# register's power-on reset and the bias boost settle, so that the 40 periods measured
# are steady conversion
IDLE = 6
START, STOP = 7.5e-9 + IDLE * deck.PERIOD, 207.5e-9 + IDLE * deck.PERIOD


def core_run(directory, header, cells, vdd):
    # adc_core alone, trims at code 32; its supply power over the 40 converting periods
    text = deck.converter("sine conversion and supply power, adc_core with trims at code 32", header, cells,
                          os.getcwd(), STOP + 1e-9, step="50p", waves=WAVES, idle=IDLE,
                          saves=["v(clk)"] + BITS + ["v(vdd)", "v(vrefp)", "i(vdd)", "i(vib)", "i(v.xref.vref)"])
    path = os.path.join(directory, "sine.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with Session(path, directory, log="sine.log") as session:
        session.advance(STOP + 1e-9)
        session.command("\n".join([
            f"meas tran supply avg v(vdd) from={START:.4e} to={STOP:.4e}",
            f"meas tran reference avg v(vrefp) from={START:.4e} to={STOP:.4e}",
            f"meas tran ivdd avg i(vdd) from={START:.4e} to={STOP:.4e}",
            f"meas tran ivref avg i(v.xref.vref) from={START:.4e} to={STOP:.4e}",
            f"meas tran iibias avg i(vib) from={START:.4e} to={STOP:.4e}"]))
        found = session.scalars(["supply", "reference", "ivdd", "ivref", "iibias"])
        session.write("sine.txt", ["v(clk)"] + BITS)
    power = -found["ivdd"] * found["supply"] - found["ivref"] * found["reference"] + found["iibias"] * found["supply"]

    data = read_wrdata(os.path.join(directory, "sine.txt"), ["v(clk)"] + BITS)
    time = data["time"]
    # the first conversion follows the supply ramp and only sets the register
    pairs = conversions(time, data["v(clk)"], vdd)[1:]
    if len(pairs) != SAMPLES:
        raise SimulationError(f"{len(pairs)} conversions in the record, {SAMPLES} expected")
    rises = np.array([rise for _, rise in pairs])
    codes = captured_codes(time, [data[bit] for bit in BITS], rises + 0.6e-9, vdd)
    return power, codes


def build_sequencer(directory, cells):
    # the routed sequencer as the flow builds it, with its extracted wire capacitance,
    # and the state that a wake leaves in it, from a gate-level run
    work = os.path.join(directory, "flow")
    run_flow(work, cores=1)
    routed = os.path.join(results(work), "6_final.v")
    with open(routed) as handle:
        design = netlist.read_verilog(handle.read())
    with open(os.path.join(results(work), "6_final.spef")) as handle:
        caps = netlist.read_spef_caps(handle.read())
    with open(cells) as handle:
        pins = netlist.read_subcircuit_pins(handle.read())
    gates_path = os.path.join(directory, "sequencer_gates.sp")
    with open(gates_path, "w") as handle:
        handle.write(netlist.spice_subcircuit(design, pins, "sequencer_gates", caps))
    edge, states, levels, outputs = gates.simulate_state(design, routed, directory)
    return design, gates_path, edge, states, levels, outputs


def logic_run(directory, header, cells, vdd, design, gates_path, states, levels, codes):
    # the sequencer's supply power in conversion on the kit's transistors, and every
    # register's level at the end, which must still be the state of the wake
    bits = netlist.port_bits(design)
    ports = {bit: None if bit in ("clk", "pd") or bit.startswith("dout[") else deck.port_net(bit) for bit in bits}
    initial = gates.initial_conditions(design, states, levels, vdd, ports)
    registers = {name: pins["Q"] for cell, name, pins in gates.sequential(design) if "Q" in pins}
    probes = {name: f"v(xseq.{netlist.node(net)})" for name, net in registers.items() if net not in ports}
    probes.update({name: f"v({ports[net]})" for name, net in registers.items() if net in ports})
    # dout starts at the level that the gate-level run left, 0
    text, stop = deck.sequencer_power("sequencer supply power in conversion, routed netlist", header, cells,
                                      os.getcwd(), gates_path, bits, initial, [0] + list(codes), vdd,
                                      saves=sorted(set(probes.values())))
    path = os.path.join(directory, "logic.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with Session(path, directory, log="logic.log") as session:
        session.advance(stop)
        session.command(f"meas tran ilogic avg i(vlogic) from={deck.FIRST_RISE:.4e} to={stop:.4e}")
        current = session.scalars(["ilogic"])["ilogic"]
        final = session.values(sorted(set(probes.values())))
    changed = [name for name, probe in probes.items() if abs(final[probe] - states[name] * vdd) > 0.2 * vdd]
    if changed:
        raise SimulationError(f"{len(changed)} registers left the state of the wake, {sorted(changed)[:3]}")
    return -current * vdd


def main():
    sys.stdout.reconfigure(line_buffering=True)
    vdd, directory, header, cells = environment()

    # the flow and the gate-level run go alongside the converter's run
    built, failure = {}, []

    def build():
        try:
            built["sequencer"] = build_sequencer(directory, cells)
        except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
            failure.append(str(error))

    builder = threading.Thread(target=build)
    builder.start()
    try:
        core_power, codes = core_run(directory, header, cells, vdd)
    except (SimulationError, ValueError) as error:
        builder.join()
        raise SystemExit(f"sine: {error}")
    builder.join()
    if failure:
        raise SystemExit(f"sine: sequencer: {failure[0]}")
    design, gates_path, edge, states, levels, outputs = built["sequencer"]

    amplitude, _, offset, _ = sine_fit(codes + 0.5, 200e6, FIN)
    print("codes = " + " ".join(str(code) for code in codes))
    print(f"fit amplitude {amplitude:.2f} LSB, offset {offset - 32:+.2f} LSB")
    trims = [sum(outputs["trim"][6 * lane + bit] << bit for bit in range(6)) for lane in range(6)]
    print(f"gate-level wake: valid at edge {edge}, trims {' '.join(str(trim) for trim in trims)}, "
          f"cal {outputs['cal']}, hold {outputs['hold']}")
    # with every decision 0 each step keeps its bit after five votes
    if edge != 48 or trims != [63] * 6 or outputs["cal"] or outputs["hold"] or not outputs["valid"]:
        raise SystemExit("sine: the routed sequencer's wake differs from the noiseless wake")

    try:
        logic_power = logic_run(directory, header, cells, vdd, design, gates_path, states, levels,
                                codes[:LOGIC_PERIODS])
    except SimulationError as error:
        raise SystemExit(f"sine: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in the simulators and the flow")
    print(f"core_power_mw = {core_power * 1e3:.4f}")
    print(f"sequencer_power_mw = {logic_power * 1e3:.4f}")
    print(f"power_mw = {(core_power + logic_power) * 1e3:.4f}")
    print(f"fit_error_lsb = {sine_fit_error(codes, 200e6, FIN):.4f}")


if __name__ == "__main__":
    main()
