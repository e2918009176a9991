import math

import numpy as np
import pytest

from spenra import noise
from spenra.measure import read_columns

VDD = 1.2
DENSITY = 3e-9
FALL = 0.4
START = 0.315e-9
SLOPE_P = 12e-3 / 1e-12
SLOPE_N = 8e-3 / 1e-12
WINDOW = FALL / ((SLOPE_P + SLOPE_N) / 2)
GM_P = 6e-3
GM_N = 4e-3


def write_table(path, header, rows):
    lines = [" " + "  ".join(f"{name:<15}" for name in header)]
    lines += [" " + "  ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def spectrum_rows(floor=True):
    # 1/f below 10 MHz and a rise above 2 GHz around a flat floor
    frequency = np.logspace(6, np.log10(20e9), 44)
    if floor:
        density = DENSITY * np.maximum.reduce([np.ones_like(frequency), np.sqrt(1e7 / frequency), frequency / 2e9])
    else:
        density = DENSITY * np.sqrt(1e11 / frequency)
    return np.column_stack([frequency, density])


def window_rows(fall_p=SLOPE_P, fall_n=SLOPE_N, bottom=0.0):
    # ck rises through vdd/2 at START and falls at 0.8 ns; the integration nodes ramp down
    # from vdd at START, rest at bottom and return to vdd after ck falls; the pair's gm
    # ramps from zero at START to its held value at the end of the window
    time = np.arange(0, 1e-9, 1e-12)
    clock = np.interp(time, [0, 0.3e-9, 0.33e-9, 0.8e-9, 0.83e-9], [0, 0, VDD, VDD, 0])
    after = np.clip(time - START, 0, None)
    xp = np.maximum(VDD - fall_p * after, bottom)
    xn = np.maximum(VDD - fall_n * after, bottom)
    back = time > 0.85e-9
    xp[back] = xn[back] = VDD
    ramp = np.clip(after / WINDOW, 0, 1)
    return np.column_stack([time, clock, xp, xn, GM_P * ramp, GM_N * ramp])


def write_run(directory, spectrum=None, window=None, fall=FALL):
    write_table(directory / noise.SPECTRUM, noise.SPECTRUM_NAMES, spectrum_rows() if spectrum is None else spectrum)
    write_table(directory / noise.WINDOW, noise.WINDOW_NAMES, window_rows() if window is None else window)
    write_table(directory / noise.BIAS, noise.BIAS_NAMES,
                [[fall, VDD - fall / 2, GM_P, GM_N, 1e-3, 1e-3, 2e-3, 0.42]])


# estimate

def test_estimate_known_answer(tmp_path):
    write_run(tmp_path)
    found = noise.estimate(str(tmp_path), VDD)
    assert WINDOW == pytest.approx(40e-12)
    assert found.density == pytest.approx(DENSITY, rel=1e-6)
    assert found.window == pytest.approx(WINDOW, rel=1e-6)
    assert found.sigma == pytest.approx(DENSITY / math.sqrt(2 * WINDOW), rel=1e-6)
    assert found.sigma == pytest.approx(335.41e-6, rel=1e-4)
    assert found.gm_fraction == pytest.approx(0.5, rel=1e-3)


def test_estimate_window_follows_common_mode(tmp_path):
    # xp alone would reach the fall after 33 ps, xn alone after 50 ps
    write_run(tmp_path, window=window_rows(fall_p=SLOPE_N, fall_n=SLOPE_P))
    assert noise.estimate(str(tmp_path), VDD).window == pytest.approx(WINDOW, rel=1e-6)
    write_run(tmp_path, window=window_rows(fall_p=2 * SLOPE_P, fall_n=2 * SLOPE_N))
    assert noise.estimate(str(tmp_path), VDD).window == pytest.approx(WINDOW / 2, rel=1e-6)


def test_estimate_fall_sets_window(tmp_path):
    write_run(tmp_path, fall=FALL / 2)
    found = noise.estimate(str(tmp_path), VDD)
    assert found.window == pytest.approx(WINDOW / 2, rel=1e-6)
    assert found.sigma == pytest.approx(DENSITY / math.sqrt(WINDOW), rel=1e-6)


def test_estimate_never_falls_far_enough(tmp_path):
    write_run(tmp_path, window=window_rows(bottom=VDD - 0.3))
    with pytest.raises(ValueError, match="never falls"):
        noise.estimate(str(tmp_path), VDD)


def test_estimate_without_floor(tmp_path):
    write_run(tmp_path, spectrum=spectrum_rows(floor=False))
    with pytest.raises(ValueError, match="no floor"):
        noise.estimate(str(tmp_path), VDD)


def test_estimate_threshold_outside_supply(tmp_path):
    write_run(tmp_path, fall=1.5)
    with pytest.raises(ValueError):
        noise.estimate(str(tmp_path), VDD)


@pytest.mark.parametrize("name", [noise.SPECTRUM, noise.WINDOW, noise.BIAS])
def test_estimate_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match="no such file"):
        noise.estimate(str(tmp_path), VDD)


@pytest.mark.parametrize("name, line, text", [
    (noise.SPECTRUM, 5, " 1.0e+08  zz"),
    (noise.SPECTRUM, 0, " frequency  onoise_spectrum"),
    (noise.WINDOW, 400, " 4.0e-10  1.2  1.1  1.1  1e-3"),
    (noise.WINDOW, 400, " 4.0e-10  1.2  nan  1.1  1e-3  1e-3"),
    (noise.BIAS, 1, " 0.4  1.0  6e-3  4e-3  1e-3  1e-3  2e-3"),
    (noise.BIAS, 1, ""),
])
def test_estimate_garbled_line(tmp_path, name, line, text):
    write_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        noise.estimate(str(tmp_path), VDD)


# parts

def test_floor_is_lowest_inside_sweep():
    rows = spectrum_rows()
    rows[30, 1] = DENSITY * 0.9
    assert noise.floor(rows[:, 0], rows[:, 1]) == pytest.approx((rows[30, 0], DENSITY * 0.9))
    with pytest.raises(ValueError):
        noise.floor(rows[::-1, 0], rows[::-1, 1])


def test_read_columns_ngspice_layout(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency         inoise_spectrum   \n"
                    " 1.0000000000e+06  1.1541470988e-08  \n"
                    " 1.2589254118e+06  1.0369696663e-08  \n")
    table = read_columns(str(path), ["inoise_spectrum"])
    assert table["inoise_spectrum"][1] == pytest.approx(1.0369696663e-08)


# deck

def test_deck_writes_what_estimate_reads():
    text = noise.deck("/kit/header.spice", "/run/cells.spice", "/project")
    lines = text.splitlines()
    assert not lines[0].startswith((".", "*"))
    assert lines[1:4] == [".include /kit/header.spice", ".include /run/cells.spice",
                          ".include /project/benches/fixture.sp"]
    assert text.count("{") == text.count("}")
    assert "{{" not in text

    def written(name):
        found = [line.split()[2:] for line in lines if line.startswith(f"wrdata {name} ")]
        assert len(found) == 1
        return found[0]

    assert written(noise.SPECTRUM) == list(noise.SPECTRUM_NAMES[1:])
    assert written(noise.WINDOW) == list(noise.WINDOW_NAMES[1:])
    assert f"echo {' '.join(noise.BIAS_NAMES)} > {noise.BIAS}" in lines
    assert lines.index("set wr_vecnames") < min(i for i, line in enumerate(lines) if line.startswith("wrdata"))
