import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra.converter import captured_codes, conversions, decision_time, edges
from spenra.measure import LSB, read_wrdata, transition_from_ramp, worst

vdd = float(os.environ["SIGNOFF_VDD"])
bits = [f"v(d{index})" for index in range(5, -1, -1)]
outputs = [f"v(xadc.{side}{k})" for k in range(1, 7) for side in ("dp", "dn")]
data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "offset.txt"),
                   ["v(clk)", "v(pd)", "v(valid)", "v(cal)", "v(inps)", "v(inns)"] + bits + outputs)
time = data["time"]
pairs = conversions(time, data["v(clk)"], vdd)

# ramp conversions, sampled after 347.5 ns
ramp = [pair for pair in pairs if pair[0] > 348e-9]
if len(ramp) != 21:
    raise SystemExit(f"{len(ramp)} ramp conversions in the record, 21 expected")
cal_fall = edges(time, data["v(cal)"], vdd / 2, "fall")
if len(cal_fall) != 1 or cal_fall[0] > ramp[0][0]:
    raise SystemExit("the search had not ended when the ramp began")

captures = np.array([rise for _, rise in ramp])
codes = captured_codes(time, [data[bit] for bit in bits], captures + 0.6e-9, vdd)
levels = np.interp([fall for fall, _ in ramp], time, data["v(inps)"] - data["v(inns)"]) / LSB

residuals = []
for k in range(1, 7):
    decisions = (codes >> (6 - k)) & 1
    residual = transition_from_ramp(np.round(levels, 4), decisions)
    residuals.append(residual)
    print(f"comparator {k}: threshold {residual:+.4f} LSB")

# last search step, the six conversions before cal falls
last_step = [pair for pair in pairs if pair[1] < cal_fall[0]][-6:]
sixth = []
for fall, rise in last_step:
    decided = decision_time(time, data["v(xadc.dp6)"], data["v(xadc.dn6)"], vdd, fall, rise)
    sixth.append((decided - fall) if decided is not None else rise - fall)
print("last step, sixth decision after the falling edge: " + " ".join(f"{value * 1e9:.3f}" for value in sixth) + " ns")
print(f"last_step_decision_ns = {max(sixth) * 1e9:.4f}")
print(f"residual_lsb = {abs(worst(residuals)[0]):.4f}")
