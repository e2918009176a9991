import math

import numpy as np

import pytest

from spenra import search

VDD = 1.2


def write_records(path, rows, header="code run level dp dn"):
    path.write_text(header + "\n" + "".join(" ".join(str(field) for field in row) + "\n" for row in rows))


def ramp(code, run, levels, threshold):
    return [(code, run, level, VDD if level > threshold else 0.0, 0.0 if level > threshold else VDD)
            for level in levels]


# read_search_records

def test_read_search_records(tmp_path):
    path = tmp_path / "trim_search.txt"
    write_records(path, [(0, 0, -0.15, 7.5e-08, 1.2), (63, 5, 0.0232, 1.2, 8.3e-08)])
    assert search.read_search_records(str(path)) == [(0, 0, -0.15, 7.5e-08, 1.2), (63, 5, 0.0232, 1.2, 8.3e-08)]


@pytest.mark.parametrize("text", [
    "",
    "0 0 -0.15 0 1.2\n",
    "code run level dp dn\n",
    "code run level dp dn\n0 0 -0.15 0\n",
    "code run level dp dn\n0 0 -0.15 zz 1.2\n",
    "code run level dp dn\n0 0 nan 0 1.2\n",
])
def test_read_search_records_garbled(tmp_path, text):
    path = tmp_path / "trim_search.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        search.read_search_records(str(path))


def test_read_search_records_missing(tmp_path):
    with pytest.raises(ValueError):
        search.read_search_records(str(tmp_path / "absent.txt"))


# decision

def test_decision():
    assert search.decision(1.2, 0.0, VDD) == 1
    assert search.decision(0.0, 1.2, VDD) == 0


@pytest.mark.parametrize("dp, dn", [(0.0, 0.0), (1.2, 1.2), (0.5, 0.4)])
def test_decision_undecided(dp, dn):
    with pytest.raises(ValueError):
        search.decision(dp, dn, VDD)


# search_thresholds

def test_search_thresholds_known():
    records = (ramp(0, 0, [-0.02, -0.01, 0.0, 0.01], 0.004) + ramp(0, 1, [0.0, 0.002, 0.004, 0.006], 0.0045)
               + ramp(31, 0, [-0.02, -0.01, 0.0, 0.01], -0.013) + ramp(31, 1, [-0.02, -0.015, -0.01], -0.0121))
    thresholds = search.search_thresholds(records, VDD, runs=2)
    assert thresholds[0] == pytest.approx(0.005)
    assert thresholds[31] == pytest.approx(-0.0125)


def test_search_thresholds_alternating_last_run():
    records = ramp(0, 0, [-0.02, 0.0, 0.02], -0.01)
    levels = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005]
    decisions = [0, 0, 1, 0, 1, 1]
    records += [(0, 1, level, VDD * d, VDD * (1 - d)) for level, d in zip(levels, decisions)]
    assert search.search_thresholds(records, VDD, runs=2)[0] == pytest.approx(0.0025)


def test_search_thresholds_not_bracketed():
    records = ramp(32, 0, [-0.02, -0.01, 0.0], -0.005) + ramp(32, 1, [0.0, 0.001, 0.002], -0.005)
    with pytest.raises(ValueError, match="run 1"):
        search.search_thresholds(records, VDD, runs=2)


def test_search_thresholds_missing_run():
    with pytest.raises(ValueError, match="runs"):
        search.search_thresholds(ramp(63, 0, [-0.02, 0.0, 0.02], 0.01), VDD, runs=2)


def test_search_thresholds_swapped_outputs():
    records = [(code, run, level, dn, dp) for code, run, level, dp, dn in ramp(0, 0, [-0.02, 0.0, 0.02], 0.01)]
    with pytest.raises(ValueError, match="falls"):
        search.search_thresholds(records, VDD, runs=1)


def test_search_thresholds_undecided():
    records = ramp(0, 0, [-0.02, 0.0, 0.02], 0.01)
    records[1] = (0, 0, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="no decision"):
        search.search_thresholds(records, VDD, runs=1)


# pair_offset_sigma

PAIR = """.subckt comparator vdd vss ck inp inn dp dn
xm0 tail ck vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xm1 xp inp tail vss sg13_lv_nmos w={first} l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm2 xn inn tail vss sg13_lv_nmos w={second} l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm3 dpb dnb xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends
"""


def test_pair_offset_sigma_known():
    # 3.9 mV um over sqrt(8 x 0.13 um2) a device, root-sum-square over the two
    sigma = search.pair_offset_sigma(PAIR.format(first="8u", second="8u"))
    assert sigma == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(1.04), rel=1e-6)
    assert sigma == pytest.approx(5.408e-3, abs=2e-6)


def test_pair_offset_sigma_quarter_area_doubles():
    full = search.pair_offset_sigma(PAIR.format(first="8u", second="8u"))
    quarter = search.pair_offset_sigma(PAIR.format(first="2000n", second="2u"))
    assert quarter == pytest.approx(2 * full)


def test_pair_offset_sigma_unequal_both_orders():
    one = search.pair_offset_sigma(PAIR.format(first="8u", second="2u"))
    other = search.pair_offset_sigma(PAIR.format(first="2u", second="8u"))
    assert one == pytest.approx(other)
    assert one == pytest.approx(3.9e-3 * math.sqrt(1 / 1.04 + 1 / 0.26))


@pytest.mark.parametrize("netlist", [
    PAIR.format(first="8u", second="8u").replace("xm2 xn inn", "xm2 xn vss"),
    PAIR.format(first="8u", second="8u").replace("w=8u l=0.13u", "l=0.13u", 1),
    PAIR.format(first="8u", second="8u") + "xm9 xq inp tail vss sg13_lv_nmos w=1u l=1u\n",
    "",
])
def test_pair_offset_sigma_garbled(netlist):
    with pytest.raises(ValueError):
        search.pair_offset_sigma(netlist)


# brackets

def test_brackets_narrow_from_every_code():
    brackets = search.Brackets([15, 16], 1.5)
    assert brackets.ends() == [-18.5, -17.5, -15.5, -14.5]
    brackets.check_ends([(-18.5, 13), (-17.5, 14), (-15.5, 16), (-14.5, 17)])
    for level, code in [(-18.5, 13), (-17.5, 14), (-15.5, 16), (-14.5, 17), (-16.6, 15)]:
        brackets.add(level, code)
    assert brackets.bounds[15] == [-17.5, -16.6]
    assert brackets.bounds[16] == [-16.6, -15.5]
    assert brackets.transition(15) == pytest.approx(-17.05)
    assert brackets.width(16) == pytest.approx(1.1)
    assert brackets.next_levels(1.0) == {16: pytest.approx(-16.05)}


@pytest.mark.parametrize("results", [
    [(-18.5, 13), (-17.5, 14), (-15.5, 14), (-14.5, 17)],
    [(-18.5, 15), (-17.5, 15), (-15.5, 16), (-14.5, 17)],
    [(-18.5, 17), (-17.5, 16), (-15.5, 14), (-14.5, 13)],
    [(-18.5, 13), (-17.5, 14), (-14.5, 17)],
])
def test_brackets_window_must_bracket(results):
    with pytest.raises(ValueError):
        search.Brackets([15, 16], 1.5).check_ends(results)


@pytest.mark.parametrize("level, code", [(-0.4, 30), (-1.6, 31), (1.6, 29), (-2.0, 33)])
def test_brackets_contradiction(level, code):
    brackets = search.Brackets([31], 1.5)
    for known in [(-1.5, 30), (1.5, 32), (-0.5, 31)]:
        brackets.add(*known)
    with pytest.raises(ValueError, match="not monotonic"):
        brackets.add(level, code)


def test_brackets_same_input_two_codes():
    brackets = search.Brackets([47, 48], 1.5)
    brackets.add(12.7188, 45)
    brackets.add(12.7188, 45)
    with pytest.raises(ValueError, match="does not repeat"):
        brackets.add(12.7188, 48)


def test_brackets_unbracketed_width():
    with pytest.raises(ValueError):
        search.Brackets([47], 1.5).width(47)


# threshold bracketing for the conversion bench

def step_at(threshold, k=48):
    # codes k - 1 and k either side of the threshold, in LSB
    calls = []

    def convert(level):
        calls.append(level)
        return k if level >= threshold else k - 1
    return convert, calls


def test_bracket_finds_shifted_threshold_within_resolution():
    convert, calls = step_at(16.23)
    found = search.bracket_threshold(convert, 48, 16.0, 0.5, 0.02, 0.1)
    assert found == pytest.approx(16.23, abs=0.01)
    assert calls[-2] == pytest.approx(found - 0.1) and calls[-1] == pytest.approx(found + 0.1)
    assert len(calls) == 6 + 2


def test_bracket_follows_threshold_outside_first_window_both_ways():
    for at in (15.3, 16.8):
        convert, _ = step_at(at)
        assert search.bracket_threshold(convert, 48, 16.0, 0.5, 0.02, 0.1) == pytest.approx(at, abs=0.01)


def test_bracket_gives_up_after_its_attempts():
    convert, _ = step_at(19.0)
    with pytest.raises(ValueError, match="not found"):
        search.bracket_threshold(convert, 48, 16.0, 0.5, 0.02, 0.1, attempts=2)


def test_bracket_rejects_pair_on_the_wrong_sides():
    def backwards(level):
        return 48 if level < 16.0 else 47
    with pytest.raises(ValueError, match="transition 48"):
        search.bracket_threshold(backwards, 48, 16.0, 0.5, 0.02, 0.1)


# offset readout

def read_all(thresholds, readout, limit=60, flip=None):
    conversions = 0
    while (level := readout.next_level()) is not None:
        conversions += 1
        assert conversions <= limit
        bits = [int(level > at) for at in thresholds]
        if flip is not None and abs(level - thresholds[flip]) < 0.02:
            bits[flip] ^= 1
        readout.add(level, bits)
    return conversions


def test_readout_finds_every_threshold_within_resolution():
    thresholds = [0.013, -0.121, 0.087, 0.142, -0.034, -0.201]
    readout = search.Readout(6, 0.3, 0.01, 1.5)
    conversions = read_all(thresholds, readout)
    assert readout.thresholds() == pytest.approx(thresholds, abs=0.006)
    assert conversions < 6 * 6


def test_readout_follows_a_threshold_outside_its_window_both_ways():
    for outside in (0.74, -0.66):
        readout = search.Readout(2, 0.3, 0.01, 1.5)
        read_all([0.05, outside], readout)
        assert readout.thresholds()[1] == pytest.approx(outside, abs=0.006)


def test_readout_fails_beyond_its_reach():
    readout = search.Readout(1, 0.3, 0.01, 1.0)
    with pytest.raises(ValueError, match="above"):
        read_all([1.4], readout)


def test_readout_closes_a_noisy_comparator_at_its_middle():
    readout = search.Readout(2, 0.3, 0.01, 1.5)
    read_all([0.1, -0.05], readout, flip=1)
    assert readout.thresholds()[1] == pytest.approx(-0.05, abs=0.03)


def test_readout_rejects_garbled_decisions():
    readout = search.Readout(3, 0.3, 0.01, 1.5)
    with pytest.raises(ValueError):
        readout.add(0.0, [1, 0])
    with pytest.raises(ValueError):
        readout.add(0.0, [1, 0, 2])
