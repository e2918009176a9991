import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
specification = importlib.util.spec_from_file_location("codewidth", os.path.join(ROOT, "benches", "codewidth.py"))
codewidth = importlib.util.module_from_spec(specification)
specification.loader.exec_module(codewidth)

LSB = 0.01875
VDD = 1.2


def converter(transitions):
    # a converter whose listed transitions sit where given and all others at ideal
    edges = np.array([transitions.get(k, k - 32) for k in range(1, 64)], dtype=float)
    calls = []

    def convert(levels, run):
        calls.append(list(levels))
        return [int(np.searchsorted(edges, level, side="right")) for level in levels]
    return convert, calls


# search

def test_search_known_transitions():
    known = {15: -17.23, 16: -15.81, 31: -1.07, 32: 0.12, 47: 14.66, 48: 16.41}
    convert, calls = converter(known)
    transitions, widths, runs = codewidth.search(convert)
    for k, value in known.items():
        assert transitions[k] == pytest.approx(value, abs=0.01)
        assert widths[k] <= 0.02
    assert len(calls[0]) == 12
    assert all(len(levels) <= 6 for levels in calls[1:])
    assert runs == len(calls) <= 9


def test_search_shares_a_middle():
    convert, calls = converter({})
    transitions, _, runs = codewidth.search(convert)
    assert calls[1] == [-16.5, -0.5, 15.5]
    assert runs == 8
    for k in codewidth.TRANSITIONS:
        assert transitions[k] == pytest.approx(k - 32, abs=0.01)


def test_search_window_ends_must_bracket():
    convert, _ = converter({16: -14.3})
    with pytest.raises(ValueError, match="transition 16"):
        codewidth.search(convert)


def test_search_swapped_codes():
    convert, _ = converter({})
    with pytest.raises(ValueError):
        codewidth.search(lambda levels, run: [63 - code for code in convert(levels, run)])


def test_search_non_monotonic():
    convert, _ = converter({31: -1.2})

    def flaky(levels, run):
        codes = convert(levels, run)
        return [code - 3 if run == 1 else code for code in codes]
    with pytest.raises(ValueError, match="not monotonic"):
        codewidth.search(flaky)


def test_search_run_limit(monkeypatch):
    monkeypatch.setattr(codewidth, "MAXIMUM_RUNS", 3)
    convert, _ = converter({})
    with pytest.raises(RuntimeError):
        codewidth.search(convert)


# figures

def test_figures_known():
    transitions = {15: -17.0, 16: -15.8, 31: -1.0, 32: -0.3, 47: 15.0, 48: 17.2}
    result = codewidth.figures(transitions)
    assert result["width_low_lsb"] == pytest.approx(1.2)
    assert result["width_mid_lsb"] == pytest.approx(0.7)
    assert result["width_high_lsb"] == pytest.approx(2.2)
    assert result["gain"] == pytest.approx(33 / 32)


# deck and record

def pwl_value(text, time):
    numbers = [float(field) for field in text.split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_input_waves_hold_each_level_at_its_falling_edge():
    levels = [-18.5, 0.25, 16.01]
    positive, negative = codewidth.input_waves(levels)
    for slot, level in enumerate([0.0] + levels):
        for time in (4.0e-9 + 5e-9 * slot, 3.0e-9 + 5e-9 * slot, 6.4e-9 + 5e-9 * slot):
            assert pwl_value(positive, time) - pwl_value(negative, time) == pytest.approx(level * LSB, abs=1e-9)
            assert pwl_value(positive, time) + pwl_value(negative, time) == pytest.approx(1.4)


def test_deck_sets_every_trim_to_32():
    text = codewidth.deck([0.0], "header.spice", "cells.spice", "/project", "record.txt")
    trims = text.split("lo lo lo\n+ ")[1].split("\n")[0].split()
    assert len(trims) == 36
    for k in range(6):
        code = sum(1 << bit for bit in range(6) if trims[6 * k + bit] == "hi")
        assert code == 32
    assert "wrdata record.txt" in text and text.splitlines()[0].startswith("codewidth")


def write_record(path, levels, codes, shift=0.0):
    time = np.arange(0, codewidth.stop_time(len(levels)), 10e-12)
    clk = np.zeros_like(time)
    for slot in range(len(levels) + 2):
        rise = 2.5e-9 + 5e-9 * slot
        clk = np.where((time >= rise) & (time < rise + 1.5e-9), VDD, clk)
    positive, negative = codewidth.input_waves([level + shift for level in levels])
    inps = [pwl_value(positive, t) for t in time]
    inns = [pwl_value(negative, t) for t in time]
    bits = np.zeros((6, len(time)))
    for slot, code in enumerate(codes, start=1):
        capture = 7.5e-9 + 5e-9 * slot
        for index in range(6):
            level = VDD * (code >> (5 - index) & 1)
            bits[index] = np.where(time > capture + 0.1e-9, level, bits[index])
    columns = [time, clk, inps, inns] + list(bits)
    header = "time v(clk) v(inps) v(inns) " + " ".join(f"v(d{index})" for index in range(5, -1, -1))
    lines = [header] + [" ".join(f"{column[i]:.9e}" for column in columns) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def test_read_codes_known(tmp_path):
    path = tmp_path / "codewidth_0.txt"
    write_record(path, [-18.5, 0.2, 16.4], [13, 32, 48])
    assert codewidth.read_codes(str(path), [-18.5, 0.2, 16.4], VDD) == [13, 32, 48]


def test_read_codes_wrong_count(tmp_path):
    path = tmp_path / "codewidth_0.txt"
    write_record(path, [-18.5, 0.2, 16.4], [13, 32, 48])
    with pytest.raises(ValueError, match="conversions"):
        codewidth.read_codes(str(path), [-18.5, 0.2, 16.4, 17.0], VDD)


def test_read_codes_inputs_differ(tmp_path):
    path = tmp_path / "codewidth_0.txt"
    write_record(path, [-18.5, 0.2, 16.4], [13, 32, 48], shift=0.01)
    with pytest.raises(ValueError, match="levels"):
        codewidth.read_codes(str(path), [-18.5, 0.2, 16.4], VDD)


@pytest.mark.parametrize("text", ["", "time v(clk)\n0 0\n1e-9 1.2\n", "time v(clk) v(inps)\n0 0 zz\n"])
def test_read_codes_garbled(tmp_path, text):
    path = tmp_path / "codewidth_0.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        codewidth.read_codes(str(path), [0.0], VDD)


def test_read_codes_missing(tmp_path):
    with pytest.raises(ValueError):
        codewidth.read_codes(str(tmp_path / "absent.txt"), [0.0], VDD)


# ngspice log

def test_failures_found():
    log = ("Note: No compatibility mode selected!\n"
           "Error on line 379 or its substitute:\n"
           "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08\n"
           "Warning: Model issue on line 343\n")
    assert codewidth.failures(log) == ["Error on line 379 or its substitute:",
                                       "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08"]


def test_failures_clean_log():
    assert codewidth.failures("Circuit: codewidth search\nNo. of Data Rows : 6401\n") == []
