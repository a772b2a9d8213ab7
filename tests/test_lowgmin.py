import pytest

from wenkeep import lowgmin
from wenkeep.lowgmin import CheckError, absolute_includes, failure, figures, settled

LOG = """
Circuit: wenkeep low-GMIN held levels, one cell each value

held1_at_0          =  1.080000e+00
held1_at_1          =  1.076512e+00
held0_at_100        =  1.424720e-03
drv_v = 0.35
guard_fa = 1.2E-06
vdd_late            =  -1.726878e-11 from=  4.500000e-02 to=  5.000000e-02
"""


def test_figures_of_a_known_log():
    found = figures(LOG, ["held1_at_1", "held0_at_100", "drv_v", "guard_fa", "vdd_late"])
    assert found == {"held1_at_1": pytest.approx(1.076512), "held0_at_100": pytest.approx(1.42472e-3),
                     "drv_v": pytest.approx(0.35), "guard_fa": pytest.approx(1.2e-6),
                     "vdd_late": pytest.approx(-1.726878e-11)}


def test_missing_figure_fails():
    with pytest.raises(CheckError, match="standby_na"):
        figures(LOG, ["drv_v", "standby_na"])


def test_garbled_figure_is_not_read():
    with pytest.raises(CheckError):
        figures("drv_v = 0.3x5\n", ["drv_v"])


def test_settled_at_first_quiet_second():
    # 10 mV a second for 20 s, then 0.5 mV a second
    levels = [1.0 - 0.01 * min(second, 20) - 0.0005 * max(second - 20, 0) for second in range(101)]
    level, time = settled(levels)
    assert time == 20
    assert level == pytest.approx(0.8)


def test_unsettled_level_is_the_last_sample():
    levels = [1.0 - 0.002 * second for second in range(101)]
    assert settled(levels) == (pytest.approx(0.8), 100)


def test_too_few_samples_fail():
    with pytest.raises(CheckError):
        settled([1.0, 0.9])


def test_failed_runs_are_recognised():
    assert failure(LOG) is None
    assert "timestep too small" in failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").lower()
    assert failure("Error: measure  held1_at_7  find(AT) : out of interval\n")


def test_header_follows_the_corner():
    table = lowgmin.corners()
    slow = lowgmin.header(table["slow"], 70)
    assert "cornerMOShv.lib mos_ss" in slow and "res_wcs" in slow and "dio_ss" in slow
    assert ".temp 70" in slow and ".param vdd=1.08" in slow and ".param vddh_offset=0.3" in slow
    assert "dio_tt" in lowgmin.header(table["slow_n_fast_p"])


def test_relative_includes_are_taken_from_the_project_root():
    body = absolute_includes(".include cells/wk_array.spice\n.include /abs/x.spice\n")
    assert f".include {lowgmin.ROOT / 'cells' / 'wk_array.spice'}" in body
    assert ".include /abs/x.spice" in body


def test_standby_deck_adds_the_leaf_cells_once():
    deck = lowgmin.standby_deck(lowgmin.corners()["fast"], 70, lowgmin.CELLS / "wk_bitcell.spice")
    assert deck.count("wk_sense.spice") == 1 and deck.count("wk_bitcell.spice") == 1
    assert deck.count("wk_array.spice") == 1 and deck.count("wk_macro.spice") == 1
    assert deck.splitlines()[0].startswith("wenkeep standby")
