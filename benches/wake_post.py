import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra.converter import captured_codes, conversions, edges
from spenra.measure import ideal_code, read_wrdata

vdd = float(os.environ["SIGNOFF_VDD"])
bits = [f"v(d{index})" for index in range(5, -1, -1)]
trims = [f"v(trim{index})" for index in range(36)]
data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt"),
                   ["v(clk)", "v(pd)", "v(valid)", "v(cal)", "v(inps)", "v(inns)"] + bits + trims)
time = data["time"]

release = edges(time, data["v(pd)"], vdd / 2, "fall")
valid_rise = edges(time, data["v(valid)"], vdd / 2, "rise")
if len(release) != 1:
    raise SystemExit(f"pd falls {len(release)} times, once expected")
if len(valid_rise) == 0:
    raise SystemExit("valid never rises, so the wake did not end (or the co-simulation did not load)")
if len(edges(time, data["v(valid)"], vdd / 2, "fall")):
    raise SystemExit("valid falls again after the wake")

# valid and the first converted code leave the same rising clk edge, valid 1 ns later
pairs = [pair for pair in conversions(time, data["v(clk)"], vdd) if pair[1] < valid_rise[0]]
first = pairs[-1][1]
wake = first - release[0]
after = [pair for pair in conversions(time, data["v(clk)"], vdd) if pair[1] >= first][:8]
if len(after) < 8:
    raise SystemExit(f"only {len(after)} codes after valid, 8 needed")

captures = np.array([rise for _, rise in after])
codes = captured_codes(time, [data[bit] for bit in bits], captures + 0.6e-9, vdd)
inputs = np.interp([fall for fall, _ in after], time, data["v(inps)"] - data["v(inns)"])
errors = codes - ideal_code(inputs)

levels = [int(np.interp(first, time, data[trim]) > vdd / 2) for trim in trims]
found = [sum(levels[6 * lane + bit] << bit for bit in range(6)) for lane in range(6)]
print("trim codes after the search: " + " ".join(str(code) for code in found))
print("first codes: " + " ".join(f"{code} ({error:+d})" for code, error in zip(codes, errors)))
print(f"wake_cycles = {wake / 5e-9:.2f}")
print(f"wake_ns = {wake * 1e9:.3f}")
print(f"code_error_lsb = {int(np.max(np.abs(errors)))}")
