import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from spenra.measure import LSB
from spenra.search import pair_offset_sigma, read_search_records, search_thresholds

vdd = float(os.environ["SIGNOFF_VDD"])
try:
    records = read_search_records(os.path.join(os.environ["SIGNOFF_DIR"], "trim_search.txt"))
    thresholds = search_thresholds(records, vdd, runs=5)
    with open("circuits/comparator.sp") as handle:
        sigma = pair_offset_sigma(handle.read())
except (OSError, ValueError) as error:
    raise SystemExit(f"trim: {error}")
if sorted(thresholds) != [0, 31, 32, 63]:
    raise SystemExit(f"trim: thresholds for codes {sorted(thresholds)}, codes 0, 31, 32 and 63 expected")

# the search keeps a bit by the decision that code 0 gives, so the figures take the
# polarity of the whole range, and a step against it comes out negative
span = thresholds[0] - thresholds[63]
polarity = np.sign(span)
if polarity == 0:
    raise SystemExit("codes 0 and 63 give the same threshold")
step = polarity * (thresholds[31] - thresholds[32])

for code, threshold in sorted(thresholds.items()):
    print(f"threshold at code {code}: {threshold * 1e3:+.3f} mV ({threshold / LSB:+.4f} LSB)")
print(f"code 63 reads as a {'positive' if polarity > 0 else 'negative'} input")
print(f"offset sigma of the input pair, computed from its gate area and not simulated: {sigma * 1e3:.2f} mV")
print(f"step_lsb = {step / LSB:.4f}")
print(f"range_lsb = {abs(span) / LSB:.4f}")
print(f"range_sigmas = {abs(span) / 2 / sigma:.3f}")
