import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra.converter import captured_codes, conversions, decision_time
from spenra.measure import ideal_code, read_wrdata

vdd = float(os.environ["SIGNOFF_VDD"])
bits = [f"v(d{index})" for index in range(5, -1, -1)]
outputs = [f"v(xadc.{side}{k})" for k in range(1, 7) for side in ("dp", "dn")]
data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "conversion.txt"),
                   ["v(clk)", "v(inps)", "v(inns)"] + bits + outputs)
time = data["time"]

# the first conversion follows the supply ramp and only sets the register
pairs = conversions(time, data["v(clk)"], vdd)[1:]
if len(pairs) != 14:
    raise SystemExit(f"{len(pairs)} conversions in the record, 14 expected")

spares, undecided = [], 0
for fall, rise in pairs:
    sixth = decision_time(time, data["v(xadc.dp6)"], data["v(xadc.dn6)"], vdd, fall, rise)
    # a conversion whose sixth comparator never decided before the capture counts as
    # 0.5 ns short, so that it fails the row without a made-up decision time
    if sixth is None:
        undecided += 1
        spares.append(-0.5e-9)
    else:
        spares.append(rise - sixth)

rises = np.array([rise for _, rise in pairs])
codes = captured_codes(time, [data[bit] for bit in bits], rises + 0.6e-9, vdd)
inputs = np.interp([fall for fall, _ in pairs], time, data["v(inps)"] - data["v(inns)"])
errors = codes - ideal_code(inputs)

for (fall, rise), spare, code, error in zip(pairs, spares, codes, errors):
    print(f"conversion at {fall * 1e9:.2f} ns: code {code}, error {error:+d} LSB, spare {spare * 1e9:.3f} ns")
print(f"spare_ns = {min(spares) * 1e9:.4f}")
print(f"undecided = {undecided}")
print(f"code_error_lsb = {int(np.max(np.abs(errors)))}")
