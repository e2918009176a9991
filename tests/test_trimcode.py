import numpy as np
import pytest

from spenra import trimcode
from spenra.trimcode import CODES, Trim

VDD = 1.2
WINDOW = 150e-3
HALVINGS = 11
RESOLUTION = 2 * WINDOW / 2 ** HALVINGS

FALLING = Trim(-0.9e-3, (-1.3e-3, -2.7e-3, -5.1e-3, -10.6e-3), (42.0e-3, 21.0e-3, 0.0, -21.5e-3), (41.5e-3, -41.8e-3),
               0.4e-3)
MIXED = Trim(-12.3e-3, (0.9e-3, -2.2e-3, 4.7e-3, -9.1e-3), (-30.1e-3, 17.5e-3, 0.0, 50.2e-3), (-20.0e-3, 35.0e-3),
             -0.6e-3)


def known_thresholds(trim):
    found = {code: trimcode.shift(trim, code) for code in CODES}
    found[31] += trim.superposition_error
    return found


def bisection_rows(known, halvings=HALVINGS):
    # every code in one transient a halving, as the deck runs them
    low = {code: -WINDOW for code in known}
    high = {code: WINDOW for code in known}
    rows = []
    for run in range(halvings):
        for code, threshold in known.items():
            middle = (low[code] + high[code]) / 2
            fired = middle > threshold
            rows.append(f"{code} {run} {middle:.9g} {VDD if fired else 7.74e-08} {7.74e-08 if fired else VDD}")
            if fired:
                high[code] = middle
            else:
                low[code] = middle
    return rows


def write(path, rows):
    path.write_text("code run level dp dn\n" + "".join(row + "\n" for row in rows))
    return str(path)


# thresholds and characteristic

@pytest.mark.parametrize("trim", [FALLING, MIXED])
def test_thresholds_known_answer(tmp_path, trim):
    known = known_thresholds(trim)
    found = trimcode.thresholds(write(tmp_path / "trim_codes.txt", bisection_rows(known)), VDD)
    assert sorted(found) == sorted(CODES)
    for code in CODES:
        assert found[code] == pytest.approx(known[code], abs=RESOLUTION / 2)


@pytest.mark.parametrize("trim", [FALLING, MIXED])
def test_characteristic_known_answer(tmp_path, trim):
    found = trimcode.thresholds(write(tmp_path / "trim_codes.txt", bisection_rows(known_thresholds(trim))), VDD)
    measured = trimcode.characteristic(found)
    assert measured.middle == pytest.approx(trim.middle, abs=RESOLUTION / 2)
    assert measured.bits == pytest.approx(trim.bits, abs=RESOLUTION)
    assert measured.segments == pytest.approx(trim.segments, abs=3 * RESOLUTION)
    assert measured.ends == pytest.approx(trim.ends, abs=RESOLUTION / 2)
    assert measured.superposition_error == pytest.approx(trim.superposition_error, abs=3 * RESOLUTION)


def test_characteristic_missing_code():
    found = known_thresholds(FALLING)
    del found[36]
    with pytest.raises(ValueError):
        trimcode.characteristic(found)


# shift

SHIFT = Trim(5.0e-3, (-1.0e-3, -2.3e-3, -4.1e-3, -8.7e-3), (40.0e-3, 22.0e-3, 0.0, -16.0e-3), (30.0e-3, -20.0e-3),
             0.3e-3)
HAND = {0: 30.0e-3, 1: 44.0e-3, 5: 39.9e-3, 31: 10.9e-3, 32: 5.0e-3, 47: -11.1e-3, 62: -26.1e-3, 63: -20.0e-3}


@pytest.mark.parametrize("code", sorted(HAND))
def test_shift_hand_sums(code):
    assert trimcode.shift(SHIFT, code) == pytest.approx(HAND[code], abs=1e-12)


def test_shift_vector():
    codes = np.array(sorted(HAND))
    assert trimcode.shift(SHIFT, codes) == pytest.approx([HAND[code] for code in codes], abs=1e-12)


@pytest.mark.parametrize("code", [-1, 64, 3.5, np.array([0, 64])])
def test_shift_outside_codes(code):
    with pytest.raises(ValueError):
        trimcode.shift(SHIFT, code)


# bad records

def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        trimcode.thresholds(str(tmp_path / "trim_codes.txt"), VDD)


@pytest.mark.parametrize("line", ["8 4 0.0123 1.2", "8 4 0.0123 zz 1.2", "8 4 0.0123 0.6 0.6"])
def test_garbled_line(tmp_path, line):
    rows = bisection_rows(known_thresholds(FALLING))
    rows[40] = line
    with pytest.raises(ValueError):
        trimcode.thresholds(write(tmp_path / "trim_codes.txt", rows), VDD)


def test_missing_code(tmp_path):
    rows = [row for row in bisection_rows(known_thresholds(FALLING)) if not row.startswith("48 ")]
    with pytest.raises(ValueError):
        trimcode.thresholds(write(tmp_path / "trim_codes.txt", rows), VDD)


def test_extra_code(tmp_path):
    known = known_thresholds(FALLING)
    known[30] = 1.0e-3
    with pytest.raises(ValueError):
        trimcode.thresholds(write(tmp_path / "trim_codes.txt", bisection_rows(known)), VDD)


def test_missing_halving(tmp_path):
    rows = bisection_rows(known_thresholds(FALLING))[:-1]
    with pytest.raises(ValueError):
        trimcode.thresholds(write(tmp_path / "trim_codes.txt", rows), VDD)


def test_no_bracket(tmp_path):
    known = known_thresholds(FALLING)
    known[16] = -0.2
    with pytest.raises(ValueError):
        trimcode.thresholds(write(tmp_path / "trim_codes.txt", bisection_rows(known)), VDD)


# deck

def test_deck():
    text = trimcode.deck("/kit/header.spice", "/run/cells.spice", "/project")
    lines = text.splitlines()
    assert lines[0].strip() and lines[0][0] not in ".*"
    assert lines[1:4] == [".include /kit/header.spice", ".include /run/cells.spice",
                          ".include /project/benches/fixture.sp"]

    comparators = [line for line in lines if line.split()[-1:] == ["comparator"]]
    trims = [line for line in lines if line.split()[-1:] == ["trim_dac"]]
    biases = [line for line in lines if line.split()[-1:] == ["bias"]]
    assert len(comparators) == len(trims) == len(biases) == len(CODES)
    assert [line.split()[0] for line in trims] == [f"xtrim{code}" for code in CODES]

    assert "xtrim48 vdd 0 nbias48 ck48 lo lo lo lo hi hi xp48 xn48 trim_dac" in lines
    assert "xtrim33 vdd 0 nbias33 ck33 hi lo lo lo lo hi xp33 xn33 trim_dac" in lines
    assert "xtrim63 vdd 0 nbias63 ck63 hi hi hi hi hi hi xp63 xn63 trim_dac" in lines
    assert "echo code run level dp dn > trim_codes.txt" in lines
    assert f"while run < {HALVINGS}" in lines
    assert "  echo 48 $&run $&value $&high48 $&low48 >> trim_codes.txt" in lines


@pytest.mark.parametrize("codes, halvings", [((0, 64), 11), ((0, 0), 11), ((), 11), (CODES, 0)])
def test_deck_rejects(codes, halvings):
    with pytest.raises(ValueError):
        trimcode.deck("/kit/header.spice", "/run/cells.spice", "/project", codes, halvings)


def test_characteristic_refuses_a_trim_that_does_not_add_up():
    found = known_thresholds(FALLING)
    found[31] += 3 * abs(FALLING.bits[0])
    with pytest.raises(ValueError):
        trimcode.characteristic(found)
