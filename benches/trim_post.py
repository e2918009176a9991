import os
import sys

sys.path.insert(0, os.getcwd())
from spenra.measure import LSB
from spenra.search import decision, read_search_records
from spenra.tables import TableError, bisection_threshold, offset_sigma

# reads the bisection records that benches/trim.sp writes, a line a code and halving,
# and the comparator's netlist for its offset sigma
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ["SIGNOFF_CORNER"]
try:
    records = read_search_records(os.path.join(os.environ["SIGNOFF_DIR"], "trim_search.txt"))
    runs = {}
    for code, _, level, dp, dn in records:
        runs.setdefault(code, ([], []))
        runs[code][0].append(level)
        runs[code][1].append(decision(dp, dn, vdd))
    thresholds = {code: bisection_threshold(*run) for code, run in runs.items()}
    with open("circuits/comparator.sp") as handle:
        sigma = offset_sigma(handle.read(), corner)
except (OSError, ValueError, TableError) as error:
    raise SystemExit(f"trim: {error}")
if sorted(thresholds) != [0, 31, 32, 63]:
    raise SystemExit(f"trim: thresholds for codes {sorted(thresholds)}, codes 0, 31, 32 and 63 expected")

# the search keeps a bit by the decision that code 0 gives, so the figures take the
# polarity of the whole range, and a step against it comes out negative
span = thresholds[0] - thresholds[63]
if span == 0:
    raise SystemExit("trim: codes 0 and 63 give the same threshold")
polarity = 1 if span > 0 else -1
step = polarity * (thresholds[31] - thresholds[32])

for code, threshold in sorted(thresholds.items()):
    print(f"threshold at code {code}: {threshold * 1e3:+.3f} mV ({threshold / LSB:+.4f} LSB)")
print(f"code 63 reads as a {'positive' if polarity > 0 else 'negative'} input")
print(f"offset sigma of the input pair and latch, from gate areas and the latch's referral: {sigma * 1e3:.2f} mV")
print(f"step_lsb = {step / LSB:.4f}")
print(f"range_lsb = {abs(span) / LSB:.4f}")
print(f"range_sigmas = {abs(span) / 2 / sigma:.3f}")
