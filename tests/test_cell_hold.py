import pytest

from wenkeep.cell_hold import (MARKS, SLEEP, CheckError, data_sigma, devices, halved_feed, marks, read_deck,
                               settle_time, verdicts)
from wenkeep.lowgmin import Corner

CELL = """.subckt wk_bitcell wwl rwl rwlb wbl wblb rbl vdd vss
xpq q qb hq vdd sg13_hv_pmos w=10u l=0.4u
xaq q wwl wbl vdd sg13_hv_pmos w=1u l=0.4u ad=2p pd=6u as=0.34p ps=2.68u
xnq q qb fq vss sg13_hv_nmos w=0.3u l=2u
xrwl rbl rwl x vss sg13_hv_nmos w=0.3u l=0.45u
xdata x q vss vss sg13_hv_nmos w=3u l=3u
.ends wk_bitcell
"""


def test_devices_are_read():
    found = {device["name"]: device for device in devices(CELL)}
    assert set(found) == {"xpq", "xaq", "xnq", "xrwl", "xdata"}
    assert found["xdata"]["params"]["w"] == pytest.approx(3e-6)
    assert found["xaq"]["params"]["ad"] == pytest.approx(2e-12)


def test_no_devices_fails():
    with pytest.raises(CheckError):
        devices(".subckt empty a\n.ends\n")


def test_sigma_of_the_data_device():
    # 7 mV um over the root of 9 um2
    assert data_sigma(CELL) == pytest.approx(7e-3 / 3)


def test_feed_halved_on_held_nodes_only():
    half = {device["name"]: device["params"] for device in devices(halved_feed(CELL))}
    # kit default for ng=1: w times 0.34 um, perimeter 2 (w + 0.34 um)
    assert half["xpq"]["ad"] == pytest.approx(10e-6 * 0.34e-6 / 2)
    assert half["xpq"]["pd"] == pytest.approx(2 * (10e-6 + 0.34e-6) / 2)
    assert half["xpq"]["as"] == pytest.approx(10e-6 * 0.34e-6)
    assert half["xaq"]["ad"] == pytest.approx(1e-12)
    assert half["xaq"]["pd"] == pytest.approx(3e-6)
    assert half["xaq"]["as"] == pytest.approx(0.34e-12)
    assert "as" not in half["xnq"]


def test_marks_carry_a_second_for_the_slope():
    times = marks()
    for second in MARKS[:-1]:
        assert second in times and second + 1 in times
    assert SLEEP in times and SLEEP - 1 in times


def test_settle_time_is_the_first_quiet_mark():
    levels = {second: 1.0 - 0.01 * min(second, 20) - 1e-5 * max(second - 20, 0) for second in marks()}
    assert settle_time(levels) == 20
    falling = {second: 1.0 - 0.002 * second for second in marks()}
    assert settle_time(falling) is None


def test_read_deck_copies_the_read_port():
    corner = Corner("slow", "ss", 1.08, 0.0)
    deck = read_deck(corner, 0, CELL, (0.8, 0.7))
    assert "xdata_0 x0 q0 vss vss sg13_hv_nmos w=3u l=3u" in deck
    assert "xrwl_1 rbl1 rwl x1 vss sg13_hv_nmos w=0.3u l=0.45u" in deck
    assert "vss vss 0 0" in deck
    assert "vq1 q1 0 0.7" in deck


def test_low_gap_and_missing_gap_are_misses():
    table = {name: Corner(name, "tt", 1.08, 0.0) for name in ("slow", "slow_n_fast_p", "fast_n_slow_p")}
    results = {f"gap_{build}_{name}_0C_sigma": 10.0 for build in ("kit", "lowgmin") for name in table}
    assert verdicts(results, table) == []
    results["gap_lowgmin_slow_0C_sigma"] = 3.0
    del results["gap_kit_fast_n_slow_p_0C_sigma"]
    results["written_kit_slow_0C"] = 0.0
    misses = verdicts(results, table)
    assert len(misses) == 3


def test_unknown_unit_fails():
    with pytest.raises(CheckError, match="unknown unit"):
        devices("xbad q g s vdd sg13_hv_pmos w=1meg l=0.4u\n")
