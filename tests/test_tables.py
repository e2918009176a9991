import math

import numpy
import pytest

from spenra import tables


def synthetic_sweep(leaky=False):
    vgs = numpy.linspace(0, 1.2, 121)
    gm_id = 30 - 20 * vgs
    if leaky:
        # gm/ID climbs from 5 to its peak first, as leakage makes it near VGS = 0
        gm_id = numpy.where(vgs < 0.1, 5 + 250 * vgs, 32 - 20 * vgs)
    return {
        "length_um": numpy.full(vgs.shape, 0.13),
        "vgs_v": vgs,
        "id_per_um_a": 1e-7 * numpy.exp(5 * vgs),
        "gm_id_per_v": gm_id,
        "gain": 20 - 5 * vgs,
        "ft_hz": 1e9 * (1 + 10 * vgs),
        "vth_v": numpy.full(vgs.shape, 0.45),
    }


# interpolation

def test_interpolation_gives_known_point():
    point = tables.interpolate(synthetic_sweep(), 15.1)
    assert point["vgs_v"] == pytest.approx(0.745, rel=1e-9)
    assert point["id_per_um_a"] == pytest.approx(1e-7 * math.exp(3.725), rel=1e-9)
    assert point["ft_hz"] == pytest.approx(8.45e9, rel=1e-9)
    assert point["gain"] == pytest.approx(16.275, rel=1e-9)


def test_interpolation_uses_branch_above_peak():
    point = tables.interpolate(synthetic_sweep(leaky=True), 10.0)
    assert point["vgs_v"] == pytest.approx(1.1, rel=1e-9)


@pytest.mark.parametrize("gm_id", [1.0, 31.0, -5.0])
def test_interpolation_outside_table_raises(gm_id):
    with pytest.raises(ValueError):
        tables.interpolate(synthetic_sweep(), gm_id)


def test_lookup_reads_written_table(tmp_path):
    long = synthetic_sweep()
    long["length_um"] = numpy.full(long["vgs_v"].shape, 1.0)
    long["id_per_um_a"] = long["id_per_um_a"] / 8
    short = synthetic_sweep()
    table = {column: numpy.concatenate([short[column], long[column]]) for column in tables.GMID_COLUMNS}
    tables.write_table(tables.table_path("pmos", "slow_cold", tmp_path), tables.GMID_COLUMNS, table)

    point = tables.lookup("pmos", 0.13, "slow_cold", 15.0, directory=tmp_path)
    assert point["id_per_um_a"] == pytest.approx(1e-7 * math.exp(3.75), rel=1e-5)
    point = tables.lookup("pmos", 1.0, "slow_cold", 15.0, directory=tmp_path)
    assert point["id_per_um_a"] == pytest.approx(1e-7 * math.exp(3.75) / 8, rel=1e-5)

    with pytest.raises(ValueError):
        tables.lookup("pmos", 0.5, "slow_cold", 15.0, directory=tmp_path)
    with pytest.raises(ValueError):
        tables.lookup("nmos", 0.13, "nokit_corner", 15.0, directory=tmp_path)
    with pytest.raises(ValueError):
        tables.lookup("nfet", 0.13, "slow_cold", 15.0, directory=tmp_path)


# gm/ID from a current

def test_numeric_gm_over_id_of_exponential():
    slope = 1 / (1.3 * 0.025852)
    vgs = numpy.linspace(0, 0.3, 31)
    ratio = tables.numeric_gm_over_id(vgs, 1e-9 * numpy.exp(slope * vgs))
    assert ratio[1:-1] == pytest.approx(numpy.full(29, slope), rel=0.02)
    assert ratio[[0, -1]] == pytest.approx([slope, slope], rel=0.05)


def test_numeric_gm_over_id_of_square_law():
    vgs = numpy.linspace(0.5, 1.2, 71)
    ratio = tables.numeric_gm_over_id(vgs, 2e-4 * (vgs - 0.4) ** 2)
    assert ratio == pytest.approx(2 / (vgs - 0.4), rel=1e-9)


def test_numeric_gm_over_id_rejects_bad_input():
    with pytest.raises(tables.TableError):
        tables.numeric_gm_over_id([0.0, 0.1, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(tables.TableError):
        tables.numeric_gm_over_id([0.0, 0.1, 0.2], [1.0, 0.0, 3.0])


def square_law_quantities(scale=1.0):
    vgs = numpy.linspace(0.5, 1.2, 71)
    current = 2e-4 * (vgs - 0.4) ** 2
    gm = scale * 4e-4 * (vgs - 0.4)
    return vgs, {
        "current": -current,
        "gm": gm,
        "gds": gm / 20,
        "cgg": numpy.full(vgs.shape, 1e-15),
        "cgsol": numpy.full(vgs.shape, 0.5e-15),
        "cgdol": numpy.full(vgs.shape, 0.5e-15),
        "vth": numpy.full(vgs.shape, -0.4),
    }


def test_gmid_rows_known_figures():
    vgs, quantities = square_law_quantities()
    rows = tables.gmid_rows(vgs, quantities, 0.2)
    assert rows["gm_id_per_v"] == pytest.approx(2 / (vgs - 0.4), rel=1e-9)
    assert rows["id_per_um_a"] == pytest.approx(2e-4 * (vgs - 0.4) ** 2, rel=1e-9)
    assert rows["gain"] == pytest.approx(numpy.full(vgs.shape, 20.0), rel=1e-9)
    assert rows["ft_hz"] == pytest.approx(4e-4 * (vgs - 0.4) / (2 * math.pi * 2e-15), rel=1e-9)
    assert rows["vth_v"] == pytest.approx(numpy.full(vgs.shape, 0.4))


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_gmid_rows_rejects_gm_off_derivative(scale):
    vgs, quantities = square_law_quantities(scale)
    with pytest.raises(tables.TableError):
        tables.gmid_rows(vgs, quantities, 0.2)


# table files

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_table(path, tables.GMID_COLUMNS, synthetic_sweep())
    table = tables.read_table(path)
    assert table["ft_hz"] == pytest.approx(synthetic_sweep()["ft_hz"], rel=1e-6)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_table(tmp_path / "absent.csv")
    with pytest.raises(tables.TableError):
        tables.lookup("nmos", 0.13, "typical", 10.0, directory=tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "length_um,vgs_v,id_per_um_a\n0.13,0.1,1e-6\n",
    ",".join(tables.GMID_COLUMNS) + "\n",
    ",".join(tables.GMID_COLUMNS) + "\n0.13,0.1,1e-6,12,20,1e9\n",
    ",".join(tables.GMID_COLUMNS) + "\n0.13,0.1,1e-6,twelve,20,1e9,0.4\n",
    ",".join(tables.GMID_COLUMNS) + "\n0.13,0.1,1e-6,nan,20,1e9,0.4\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_table(path)


def test_wrdata_reading(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    scale, values = tables.read_wrdata(path, 2)
    assert scale.tolist() == [0, 1]
    assert values.tolist() == [[1, 2], [3, 4]]

    with pytest.raises(tables.TableError):
        tables.read_wrdata(path, 3)
    path.write_text(" 0 1 0 2\n 1 3 2 4\n")
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path, 2)
    path.write_text(" 0 1 0 2\n 1 3 1 garbage\n")
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path, 2)
    with pytest.raises(tables.TableError):
        tables.read_wrdata(tmp_path / "absent.dat", 2)


# deck editing

def test_configure_sets_corner():
    deck = "title\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.param supply=1.2\n.param input=0.5\n"
    text = tables.configure(deck, tables.corner_settings("mos_ss", -40, 1.08, -0.1))
    assert ".lib cornerMOSlv.lib mos_ss\n" in text
    assert ".temp -40\n" in text
    assert ".param supply=1.08\n" in text
    assert ".param input=-0.1\n" in text


def test_configure_without_line_raises():
    with pytest.raises(tables.SimulationError):
        tables.configure("title\n.temp 27\n", tables.corner_settings("mos_ff", 125))


# comparator measurements

def test_crossing_time_of_ramp():
    time = numpy.linspace(0, 1e-9, 11)
    assert tables.crossing_time(time, time * 1.2e9, 0.6) == pytest.approx(0.5e-9, rel=1e-9)
    assert tables.crossing_time(time, time * 1.2e9, 0.6, rising=False) is None
    assert tables.crossing_time(time, 1.2 - time * 1.2e9, 0.3, rising=False) == pytest.approx(0.75e-9)


def test_crossing_time_takes_edge_after_start():
    time = numpy.linspace(0, 4e-9, 401)
    pulse = numpy.where((time > 1e-9) & (time < 2e-9), 1.2, 0.0)
    assert tables.crossing_time(time, pulse, 0.6) == pytest.approx(1e-9, abs=1e-11)
    assert tables.crossing_time(time, pulse, 0.6, rising=False) == pytest.approx(2e-9, abs=1e-11)
    assert tables.crossing_time(time, pulse, 0.6, after=1.5e-9) is None


def edge(time, moment, supply=1.2, width=30e-12):
    return supply * numpy.clip((time - moment) / width + 0.5, 0, 1)


def test_decision_picks_the_output_that_fires():
    time = numpy.linspace(0, 1e-9, 1001)
    clock = edge(time, 100e-12)
    fired, low = edge(time, 300e-12), numpy.zeros(time.shape)
    winner, delay = tables.decision(time, clock, fired, low, 1.2)
    assert winner == "dp"
    assert delay == pytest.approx(200e-12, abs=1e-13)
    winner, delay = tables.decision(time, clock, low, fired, 1.2)
    assert winner == "dn"
    assert delay == pytest.approx(200e-12, abs=1e-13)


def test_decision_times_from_last_clock_edge():
    time = numpy.linspace(0, 4e-9, 4001)
    clock = edge(time, 0.2e-9) - edge(time, 1.0e-9) + edge(time, 2.5e-9)
    # the first decision fires dn, the measured one dp 0.3 ns after the second edge
    dn = edge(time, 0.5e-9) - edge(time, 1.1e-9)
    dp = edge(time, 2.8e-9)
    winner, delay = tables.decision(time, clock, dp, dn, 1.2)
    assert winner == "dp"
    assert delay == pytest.approx(300e-12, abs=1e-12)
    winner, delay = tables.decision(time, clock, dn, dp, 1.2)
    assert winner == "dn"
    assert delay == pytest.approx(300e-12, abs=1e-12)


def test_decision_rejects_both_outputs():
    time = numpy.linspace(0, 1e-9, 1001)
    clock = edge(time, 100e-12)
    with pytest.raises(tables.SimulationError):
        tables.decision(time, clock, edge(time, 300e-12), edge(time, 600e-12), 1.2)
    # a swept variant may lift both, and then the first output gives the delay, in both orders
    assert tables.decision(time, clock, edge(time, 300e-12), edge(time, 600e-12), 1.2, allow_both=True) \
        == ("dp", pytest.approx(200e-12, abs=1e-13))
    assert tables.decision(time, clock, edge(time, 600e-12), edge(time, 300e-12), 1.2, allow_both=True) \
        == ("dn", pytest.approx(200e-12, abs=1e-13))


def test_decision_fails_without_clean_edges():
    time = numpy.linspace(0, 1e-9, 1001)
    clock = edge(time, 100e-12)
    low = numpy.zeros(time.shape)
    with pytest.raises(tables.SimulationError):
        tables.decision(time, clock, low, low, 1.2)
    with pytest.raises(tables.SimulationError):
        tables.decision(time, clock, numpy.full(time.shape, 1.2), edge(time, 300e-12), 1.2)
    with pytest.raises(tables.SimulationError):
        tables.decision(time, low, edge(time, 300e-12), low, 1.2)


def test_slowest_in_both_orders():
    assert tables.slowest([("positive", 2e-10), ("negative", 3e-10)]) == ("negative", 3e-10)
    assert tables.slowest([("negative", 3e-10), ("positive", 2e-10)]) == ("negative", 3e-10)
    with pytest.raises(tables.TableError):
        tables.slowest([])


def test_regeneration_fit_known_tau():
    inputs = numpy.array([0.1, 0.5, 1.0]) * tables.LSB
    delays = 50e-12 + 40e-12 * numpy.log(1 / inputs)
    tau, intercept = tables.regeneration_fit(inputs, delays)
    assert tau == pytest.approx(40e-12, rel=1e-6)
    assert intercept == pytest.approx(50e-12, rel=1e-6)


def test_regeneration_fit_rejects_bad_input():
    with pytest.raises(tables.TableError):
        tables.regeneration_fit([1e-3], [1e-10])
    with pytest.raises(tables.TableError):
        tables.regeneration_fit([0.0, 1e-3], [2e-10, 1e-10])
    with pytest.raises(tables.TableError):
        tables.regeneration_fit([1e-3, 1e-3], [2e-10, 1e-10])


def test_missing_comparator_fails(tmp_path, capsys):
    code = tables.main(["comparator", "--directory", str(tmp_path), "--comparator", str(tmp_path / "absent.sp")])
    assert code == 1
    assert "absent.sp" in capsys.readouterr().err


# simulation

def test_failing_deck_raises(tmp_path):
    with pytest.raises(tables.SimulationError):
        tables.run_deck("broken deck\nxm d g 0 0 nokit_device w=1u\n.op\n.end\n", tmp_path / "broken", "none.dat")


def test_nmos_sweep_at_typical(tmp_path):
    table = tables.sweep_device("nmos", "typical", tmp_path)
    sweep = tables.select_length(table, 0.13)
    assert 24 < sweep["gm_id_per_v"].max() < 34
    point = tables.interpolate(sweep, 10.0)
    assert 0.5 < point["vgs_v"] < 0.75
    assert 5e-6 < point["id_per_um_a"] < 50e-6


# latch length sweep

COMPARATOR_TEXT = """.subckt comparator vdd vss ck inp inn dp dn dpb dnb xp xn
xtail tail ck vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u
xinputp xp inp tail vss sg13_lv_nmos w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xinputn xn inn tail vss sg13_lv_nmos w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xlatchnp latchp latchn xp vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlatchnn latchn latchp xn vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xresetp latchp ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends
"""


def test_latch_variant_changes_one_pair():
    text = tables.latch_variant(COMPARATOR_TEXT, "nmos", 0.3)
    assert tables.latch_length(text, "nmos") == pytest.approx(0.3)
    assert tables.latch_length(text, "pmos") == pytest.approx(0.13)
    assert "xinputp xp inp tail vss sg13_lv_nmos w=16u l=0.16u" in text
    assert "xlatchnp latchp latchn xp vss sg13_lv_nmos w=4u l=0.3u " in text
    text = tables.latch_variant(COMPARATOR_TEXT, "pmos", 0.2)
    assert tables.latch_length(text, "pmos") == pytest.approx(0.2)
    assert tables.latch_length(text, "nmos") == pytest.approx(0.2)


def test_latch_variant_needs_both_devices():
    text = "\n".join(line for line in COMPARATOR_TEXT.splitlines() if not line.startswith("xlatchnn"))
    with pytest.raises(tables.TableError):
        tables.latch_variant(text, "nmos", 0.3)
    with pytest.raises(tables.TableError):
        tables.latch_length(text.replace("xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u",
                                         "xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.2u"), "pmos")


def test_latch_jobs_skip_design_length():
    jobs = tables.latch_jobs(COMPARATOR_TEXT)
    assert ("design", 0.0) in jobs
    assert ("nmos", 0.2) not in jobs and ("pmos", 0.13) not in jobs
    assert {key for key in jobs if key[0] != "design"} == {("nmos", 0.13), ("nmos", 0.3), ("pmos", 0.2), ("pmos", 0.3)}


def latch_rows(order):
    rows = [("typical", "nmos", 0.13, 0.1, 200e-12, 210e-12),
            ("slow_cold", "nmos", 0.13, 0.1, 480e-12, 470e-12),
            ("typical", "nmos", 0.2, 0.1, 190e-12, 180e-12),
            ("slow_cold", "nmos", 0.2, 0.1, 400e-12, 430e-12),
            ("slow_cold", "nmos", 0.3, 0.1, 420e-12, 425e-12),
            ("slow_cold", "pmos", 0.3, 0.1, 300e-12, 300e-12),
            ("slow_cold", "nmos", 0.2, 1.0, 100e-12, 100e-12)]
    rows = rows if order else rows[::-1]
    return {column: [row[i] for row in rows] for i, column in enumerate(tables.LATCH_COLUMNS)}


@pytest.mark.parametrize("order", [True, False])
def test_latch_choice_takes_shortest_worst(order):
    length, delay = tables.latch_choice(latch_rows(order), "nmos", 0.1)
    assert length == pytest.approx(0.3)
    assert delay == pytest.approx(425e-12)
    length, delay = tables.latch_choice(latch_rows(order), "pmos", 0.1)
    assert (length, delay) == (pytest.approx(0.3), pytest.approx(300e-12))


@pytest.mark.parametrize("order", [True, False])
def test_latch_choice_tie_goes_to_shorter(order):
    rows = [("slow_cold", "nmos", 0.3, 0.1, 400e-12, 300e-12), ("slow_cold", "nmos", 0.2, 0.1, 300e-12, 400e-12)]
    rows = rows if order else rows[::-1]
    table = {column: [row[i] for row in rows] for i, column in enumerate(tables.LATCH_COLUMNS)}
    assert tables.latch_choice(table, "nmos", 0.1)[0] == pytest.approx(0.2)


def test_latch_choice_without_rows_fails():
    with pytest.raises(tables.TableError):
        tables.latch_choice(latch_rows(True), "pmos", 1.0)


def test_latch_table_round_trip(tmp_path):
    path = tmp_path / "latch.csv"
    tables.write_table(path, tables.LATCH_COLUMNS, latch_rows(True))
    table = tables.read_table(path, tables.LATCH_COLUMNS, text_columns=("corner", "device"))
    assert table["device"][0] == "nmos"
    assert table["delay_negative_s"][1] == pytest.approx(470e-12)
    path.write_text(",".join(tables.LATCH_COLUMNS) + "\nslow_cold,nmos,0.2,0.1,4e-10\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path, tables.LATCH_COLUMNS, text_columns=("corner", "device"))


# comparator offset

def test_offset_sigma_known_answer():
    referral = tables.LATCH_REFERRAL["typical"]
    pair = 3.9e-9 / math.sqrt(16e-6 * 0.16e-6)
    nmos = 3.9e-9 / math.sqrt(4e-6 * 0.2e-6) * referral["sg13_lv_nmos"]
    pmos = 2.2e-9 / math.sqrt(1e-6 * 0.13e-6) * referral["sg13_lv_pmos"]
    expected = math.sqrt(2 * pair ** 2 + 2 * nmos ** 2 + 2 * pmos ** 2)
    assert tables.offset_sigma(COMPARATOR_TEXT, "typical") == pytest.approx(expected, rel=1e-9)
    # the pair alone is sqrt(2) 3.9 mV um over the root of its area, about 3.4 mV here
    assert 3.4e-3 < tables.offset_sigma(COMPARATOR_TEXT, "typical") < 4.6e-3


def test_offset_sigma_counts_multiplier():
    doubled = COMPARATOR_TEXT.replace("w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u",
                                      "w=8u l=0.16u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u m=2")
    assert tables.offset_sigma(doubled, "slow_cold") == pytest.approx(
        tables.offset_sigma(COMPARATOR_TEXT, "slow_cold"), rel=1e-9)


def test_offset_sigma_rejects_garbled_netlist():
    with pytest.raises(tables.TableError):
        tables.offset_sigma(COMPARATOR_TEXT.replace("xinputn xn inn", "xinputn xn inm"), "typical")
    with pytest.raises(tables.TableError):
        tables.offset_sigma(COMPARATOR_TEXT.replace("w=4u l=0.2u", "w=4u"), "typical")
    with pytest.raises(tables.TableError):
        tables.offset_sigma(COMPARATOR_TEXT, "nokit_corner")


# bisection

@pytest.mark.parametrize("order", [True, False])
def test_bisection_threshold_known_answer(order):
    levels = [0.0, -2e-3, -1e-3, -1.5e-3, -1.25e-3]
    decisions = [1, 0, 1, 0, 1]
    pairs = list(zip(levels, decisions))
    pairs = pairs if order else pairs[::-1]
    threshold = tables.bisection_threshold([level for level, _ in pairs], [decision for _, decision in pairs])
    assert threshold == pytest.approx(-1.375e-3, abs=1e-12)


@pytest.mark.parametrize("levels, decisions", [
    ([0.0, 1e-3], [1, 1]),
    ([0.0, 1e-3], [0, 0]),
    ([0.0, 1e-3, 2e-3], [0, 1, 0]),
    ([0.0, 1e-3], [1, 0]),
    ([0.0], [1]),
    ([0.0, 1e-3], [0, 2]),
    ([0.0, 1e-3], [0]),
])
def test_bisection_threshold_rejects_bad_runs(levels, decisions):
    with pytest.raises(tables.TableError):
        tables.bisection_threshold(levels, decisions)


def test_miss_lines_list_wrong_decisions(tmp_path):
    assert tables.miss_lines(tmp_path) == []
    (tmp_path / "comparator_misses.txt").write_text("a: dp fired for an input of -0.1 LSB\n\n")
    lines = tables.miss_lines(tmp_path)
    assert lines[-1] == "a: dp fired for an input of -0.1 LSB"
    assert len(lines) == 3
