import importlib.util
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
        assert transitions[k] == pytest.approx(value, abs=0.02)
        assert widths[k] <= 0.04
    assert len(calls[0]) == 12
    assert all(len(levels) <= 6 for levels in calls[1:])
    assert runs == len(calls) <= 9


def test_search_ideal_converter():
    convert, calls = converter({})
    transitions, _, runs = codewidth.search(convert)
    assert calls[1] == [-17.5, -16.5, -1.5, -0.5, 14.5, 15.5]
    assert runs == 6
    for k in codewidth.TRANSITIONS:
        assert transitions[k] == pytest.approx(k - 32, abs=0.02)


def test_search_shares_a_middle():
    convert, calls = converter({15: -16.7, 16: -16.3})
    transitions, _, _ = codewidth.search(convert)
    assert calls[1] == [-16.5, -1.5, -0.5, 14.5, 15.5]
    assert transitions[15] == pytest.approx(-16.7, abs=0.02)
    assert transitions[16] == pytest.approx(-16.3, abs=0.02)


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


# agreement with the model

def test_agreement_takes_the_largest_difference_of_either_sign():
    transistors = {"width_low_lsb": 1.25, "width_mid_lsb": 0.97, "width_high_lsb": 0.75}
    for low, high in ((1.0, 0.95), (1.45, 0.55)):
        modelled = {15: low, 31: 1.0, 47: high}
        assert codewidth.agreement(transistors, modelled) == pytest.approx(0.25 if low == 1.0 else 0.2)


def test_agreement_needs_every_width():
    with pytest.raises(KeyError):
        codewidth.agreement({"width_low_lsb": 1.0, "width_mid_lsb": 1.0}, {15: 1.0, 31: 1.0, 47: 1.0})
