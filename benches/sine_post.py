import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra.converter import captured_codes, conversions
from spenra.measure import read_wrdata, sine_fit, sine_fit_error

vdd = float(os.environ["SIGNOFF_VDD"])
bits = [f"v(d{index})" for index in range(5, -1, -1)]
data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "sine.txt"), ["v(clk)"] + bits)
time = data["time"]

# the first conversion follows the supply ramp and only sets the register
pairs = conversions(time, data["v(clk)"], vdd)[1:]
if len(pairs) != 40:
    raise SystemExit(f"{len(pairs)} conversions in the record, 40 expected")
rises = np.array([rise for _, rise in pairs])
codes = captured_codes(time, [data[bit] for bit in bits], rises + 0.6e-9, vdd)

amplitude, _, offset, _ = sine_fit(codes + 0.5, 200e6, 95e6)
print("codes = " + " ".join(str(code) for code in codes))
print(f"fit amplitude {amplitude:.2f} LSB, offset {offset - 32:+.2f} LSB")
print(f"fit_error_lsb = {sine_fit_error(codes, 200e6, 95e6):.4f}")
