import math
import pathlib

import numpy as np
import pytest

from spenra import sampler

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_devices_cover_every_mos():
    path = ROOT / "circuits" / "sampler.sp"
    table = sampler.devices(str(path))
    count = sum(1 for line in path.read_text().splitlines() if " sg13_lv_" in line)
    assert len(table) == count
    assert table["xswitch"] == ("vin", "xs.gate", "vout")
    assert table["xfill_u"] == ("xs.upper", "hold", "vdd")
    assert table["xopen_n"] == ("open", "xs.copy", "0")


def test_devices_missing_subckt(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\nxm a b a a sg13_lv_nmos w=1u l=0.13u\n.ends other\n")
    with pytest.raises(ValueError):
        sampler.devices(str(path))


def step_record(taus, kick_after_hold=0.05):
    # tracks of 3 ns in 8 ns periods; the drive swaps between the range ends during hold
    # and the top plate settles onto it with the given time constants
    time = np.arange(0, 44e-9, 1e-12)
    clk = np.zeros_like(time)
    hold = np.full_like(time, 1.2)
    drive = np.full_like(time, 0.4)
    vout = np.full_like(time, 0.4)
    level = 0.4
    for k, tau in enumerate([taus[0]] + list(taus)):
        start, end = (k + 1) * 8e-9, (k + 1) * 8e-9 + 3e-9
        track = (time >= start) & (time < end)
        clk[track] = 1.2
        hold[track] = 0.0
        new = 1.0 if level == 0.4 else 0.4
        drive[time >= start - 2e-9] = new
        vout[track] = new + (level - new) * np.exp(-(time[track] - start) / tau)
        after = (time >= end) & (time < start + 8e-9)
        vout[after] = new + kick_after_hold
        level = new
    return {"time": time, "clk": clk, "hold": hold, "drive": drive, "vout": vout}


def test_step_figures_known_answer():
    tau, settle = sampler.step_figures(step_record([80e-12, 120e-12, 80e-12, 80e-12]), 0.6)
    assert tau == pytest.approx(120e-12, rel=0.02)
    assert settle == pytest.approx(120e-12 * math.log(0.6 / (0.05 * sampler.measure.LSB)), rel=0.02)


def test_step_figures_worst_in_either_order():
    first = sampler.step_figures(step_record([150e-12, 80e-12, 80e-12, 80e-12]), 0.6)
    last = sampler.step_figures(step_record([80e-12, 80e-12, 80e-12, 150e-12]), 0.6)
    assert first[0] == pytest.approx(150e-12, rel=0.02)
    assert last[0] == pytest.approx(first[0], rel=0.01)
    assert last[1] == pytest.approx(first[1], rel=0.01)


def test_step_figures_without_clock_fall():
    record = step_record([80e-12, 80e-12, 80e-12, 80e-12])
    record["clk"][record["time"] > 40e-9] = 1.2
    with pytest.raises(ValueError):
        sampler.step_figures(record, 0.6)
