import math
import re

from spenra.measure import transition_from_ramp

NMOS_MISMATCH = 3.9e-9


def read_search_records(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != ["code", "run", "level", "dp", "dn"]:
        raise ValueError(f"{path}: no header line 'code run level dp dn'")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, 5 expected")
        try:
            code, run = (int(float(field)) for field in fields[:2])
            level, dp, dn = (float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in (level, dp, dn)):
            raise ValueError(f"{path}:{number}: non-finite value")
        records.append((code, run, level, dp, dn))
    if not records:
        raise ValueError(f"{path}: no records")
    return records


def decision(dp, dn, vdd):
    # a comparator that has not decided, or whose outputs both rose, gives no decision
    high, low = dp > vdd / 2, dn > vdd / 2
    if high == low:
        raise ValueError(f"no decision: dp {dp:.3f} V, dn {dn:.3f} V")
    return int(high)


def search_thresholds(records, vdd, runs):
    # every run of every code must bracket its threshold, and the last run gives its value;
    # its levels are a few tens of microvolts apart, where single decisions can scatter,
    # so the 50 % point is taken
    by_code = {}
    for code, run, level, dp, dn in records:
        by_code.setdefault(code, {}).setdefault(run, []).append((level, dp, dn))

    thresholds = {}
    for code, by_run in sorted(by_code.items()):
        if sorted(by_run) != list(range(runs)):
            raise ValueError(f"code {code}: runs {sorted(by_run)}, {runs} expected")
        for run, rows in sorted(by_run.items()):
            levels = [level for level, _, _ in rows]
            try:
                decisions = [decision(dp, dn, vdd) for _, dp, dn in rows]
                threshold = transition_from_ramp(levels, decisions, allow_noise=True)
            except ValueError as error:
                raise ValueError(f"code {code}, run {run}: {error}") from None
        thresholds[code] = threshold
    return thresholds


def pair_offset_sigma(netlist, inputs=("inp", "inn"), coefficient=NMOS_MISMATCH):
    # input-referred offset sigma of a differential pair, from the gate area of each
    # device whose gate is one of the inputs (sigma(Vt) = coefficient / sqrt(W L))
    variance, found = 0.0, []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[2] not in inputs:
            continue
        width = re.search(r"\sw=([0-9.]+(?:e[+-]?[0-9]+)?)(u|n)?(?=\s|$)", line, re.I)
        length = re.search(r"\sl=([0-9.]+(?:e[+-]?[0-9]+)?)(u|n)?(?=\s|$)", line, re.I)
        if width is None or length is None:
            raise ValueError(f"{fields[0]}: no w or l")
        area = _metres(*width.groups()) * _metres(*length.groups())
        if not area > 0:
            raise ValueError(f"{fields[0]}: zero gate area")
        variance += (coefficient / math.sqrt(area)) ** 2
        found.append(fields[2])
    if sorted(found) != sorted(inputs):
        raise ValueError(f"input devices found on {found}, one on each of {list(inputs)} expected")
    return math.sqrt(variance)


def _metres(value, unit):
    return float(value) * {"u": 1e-6, "n": 1e-9, None: 1.0}[unit and unit.lower()]


class Brackets:
    # transitions in LSB: lo is the highest input converted below transition k (a code
    # under k) and hi the lowest input converted to k or above

    def __init__(self, transitions, half_width):
        if not half_width > 0:
            raise ValueError("half width must be positive")
        self.windows = {k: (k - 32 - half_width, k - 32 + half_width) for k in transitions}
        self.bounds = {k: [None, None] for k in transitions}
        self.results = []

    def ends(self):
        return sorted(level for window in self.windows.values() for level in window)

    def check_ends(self, results):
        converted = dict(results)
        for k, (low_end, high_end) in sorted(self.windows.items()):
            if low_end not in converted or high_end not in converted:
                raise ValueError(f"transition {k}: an end of its window was not converted")
            low_code, high_code = converted[low_end], converted[high_end]
            if not low_code < k <= high_code:
                raise ValueError(f"transition {k}: the window {low_end:+.2f} to {high_end:+.2f} LSB "
                                 f"gives codes {low_code} and {high_code}, so it does not bracket it")

    def add(self, level, code):
        # every input converted so far must give a code in the order of the inputs
        for other, other_code in self.results:
            if other < level and other_code > code or other > level and other_code < code:
                raise ValueError(f"code {code} at {level:+.4f} LSB but code {other_code} at {other:+.4f} LSB, "
                                 f"so the converter is not monotonic there")
            if other == level and other_code != code:
                raise ValueError(f"codes {other_code} and {code} at {level:+.4f} LSB, so the converter "
                                 f"does not repeat its code there")
        self.results.append((level, code))

        for k, bound in self.bounds.items():
            if code >= k and (bound[1] is None or level < bound[1]):
                bound[1] = level
            if code < k and (bound[0] is None or level > bound[0]):
                bound[0] = level

    def width(self, k):
        lo, hi = self.bounds[k]
        if lo is None or hi is None:
            raise ValueError(f"transition {k} is not bracketed")
        return hi - lo

    def next_levels(self, resolution):
        return {k: sum(self.bounds[k]) / 2 for k in sorted(self.bounds) if self.width(k) > resolution}

    def transition(self, k):
        self.width(k)
        return sum(self.bounds[k]) / 2


def bracket_threshold(convert, k, centre, half_width, resolution, distance, attempts=3):
    # bisect the input (in LSB) at which the code reaches k, then convert at distance
    # either side of the midpoint; that pair must fall on both sides of k, else the
    # window moves by its width towards the pair and the search starts again
    if not 0 < resolution < half_width or not distance > resolution:
        raise ValueError("need 0 < resolution < half width and distance > resolution")
    for _ in range(attempts):
        lo, hi = centre - half_width, centre + half_width
        while hi - lo > resolution:
            middle = (lo + hi) / 2
            if convert(middle) >= k:
                hi = middle
            else:
                lo = middle
        threshold = (lo + hi) / 2
        below, above = convert(threshold - distance), convert(threshold + distance)
        if below < k <= above:
            return threshold
        if below >= k and above >= k:
            centre -= 2 * half_width
        elif below < k and above < k:
            centre += 2 * half_width
        else:
            raise ValueError(f"transition {k}: code {below} at {threshold - distance:+.4f} LSB "
                             f"and {above} at {threshold + distance:+.4f} LSB")
    raise ValueError(f"transition {k}: not found in {attempts} windows of {2 * half_width} LSB")


class Readout:
    # thresholds of several comparators read through one input: every conversion gives
    # each comparator's decision at the same level, and the next level splits the widest
    # interval still open; a comparator whose decisions cross (a 1 below a 0) is closed
    # and read at the 50 % point of its decisions
    def __init__(self, count, window, resolution, reach):
        if not 0 < resolution < window <= reach:
            raise ValueError("need 0 < resolution < window <= reach")
        self.count, self.window, self.resolution, self.reach = count, window, resolution, reach
        self.seen = [[] for _ in range(count)]

    def bounds(self, k):
        zeros = [level for level, bit in self.seen[k] if bit == 0]
        ones = [level for level, bit in self.seen[k] if bit == 1]
        return (max(zeros) if zeros else None), (min(ones) if ones else None)

    def next_level(self):
        best, level = 0.0, None
        for k in range(self.count):
            lo, hi = self.bounds(k)
            if lo is None and hi is None:
                candidate, width = 0.0, math.inf
            elif lo is None:
                if hi <= -self.reach:
                    raise ValueError(f"comparator {k + 1}: threshold below {-self.reach} LSB")
                candidate, width = max(hi - self.window, -self.reach), math.inf
            elif hi is None:
                if lo >= self.reach:
                    raise ValueError(f"comparator {k + 1}: threshold above {self.reach} LSB")
                candidate, width = min(lo + self.window, self.reach), math.inf
            elif hi < lo:
                continue
            else:
                candidate, width = (lo + hi) / 2, hi - lo
            if width > self.resolution and width > best:
                best, level = width, candidate
        return level

    def add(self, level, decisions):
        if len(decisions) != self.count or any(bit not in (0, 1) for bit in decisions):
            raise ValueError(f"{len(decisions)} decisions of 0 or 1 expected, {self.count} needed")
        for k, bit in enumerate(decisions):
            self.seen[k].append((level, bit))

    def thresholds(self):
        found = []
        for k in range(self.count):
            levels = sorted(level for level, _ in self.seen[k])
            if len(set(levels)) != len(levels):
                raise ValueError(f"comparator {k + 1}: a level was converted twice")
            ordered = sorted(self.seen[k])
            found.append(transition_from_ramp([level for level, _ in ordered], [bit for _, bit in ordered],
                                              allow_noise=True))
        return found
