import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wenkeep import host_sleep, powerup, spice, stimulus
from wenkeep.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
TIME = np.arange(0.0, 1001.0, 1.0)


def dip(depth, at, width=20.0, level=VDD):
    """A line at level that falls by depth for width nanoseconds from at."""
    line = np.full_like(TIME, level)
    line[(TIME >= at) & (TIME < at + width)] = level - depth
    return line


SUPPLY = np.full_like(TIME, VDD)


# open write word lines during power-up

def test_open_word_lines_counts_a_dip_past_the_limit_only():
    lines = [dip(0.6, 300), dip(0.3, 300), dip(0.0, 0)]
    assert powerup.open_word_lines(TIME, lines, SUPPLY, 800) == 1


def test_open_word_lines_threshold_is_half_a_volt_below_the_supply():
    assert powerup.open_word_lines(TIME, [dip(0.55, 300)], SUPPLY, 800) == 1
    assert powerup.open_word_lines(TIME, [dip(0.45, 300)], SUPPLY, 800) == 0
    # a line that only follows a rising supply is not open
    ramp = np.clip(TIME / 500.0, 0, 1) * VDD
    assert powerup.open_word_lines(TIME, [ramp], ramp, 800) == 0
    assert powerup.open_word_lines(TIME, [ramp * 0.5], ramp, 800) == 1


def test_open_word_lines_ignores_the_access_after_the_window():
    assert powerup.open_word_lines(TIME, [dip(VDD, 850)], SUPPLY, 800) == 0
    assert powerup.open_word_lines(TIME, [dip(VDD, 750)], SUPPLY, 800) == 1


def test_open_word_lines_count_does_not_depend_on_order():
    lines = [dip(0.6, 100), dip(0.1, 100), dip(0.9, 500)]
    assert powerup.open_word_lines(TIME, lines, SUPPLY, 800) == 2
    assert powerup.open_word_lines(TIME, lines[::-1], SUPPLY, 800) == 2


def test_open_word_lines_rejects_a_short_trace_and_a_window_outside_the_run():
    with pytest.raises(MeasureError):
        powerup.open_word_lines(TIME, [dip(0.6, 300)[:500]], SUPPLY, 800)
    with pytest.raises(MeasureError):
        powerup.open_word_lines(TIME, [dip(0.6, 300)], SUPPLY, 2000)


# write bitlines at rest

def test_bitline_errors_counts_lines_more_than_a_tenth_away():
    lines = [dip(0.15 * VDD, 400), dip(0.05 * VDD, 400), dip(-0.15 * VDD, 400)]
    assert powerup.bitline_errors(TIME, lines, SUPPLY, 200, 800) == 2


def test_bitline_errors_only_inside_the_window():
    line = dip(VDD, 100)
    assert powerup.bitline_errors(TIME, [line], SUPPLY, 200, 800) == 0
    assert powerup.bitline_errors(TIME, [line], SUPPLY, 50, 800) == 1


def test_bitline_errors_count_does_not_depend_on_order():
    lines = [dip(0.5, 300), SUPPLY.copy()]
    assert powerup.bitline_errors(TIME, lines, SUPPLY, 200, 800) == 1
    assert powerup.bitline_errors(TIME, lines[::-1], SUPPLY, 200, 800) == 1


def test_bitline_errors_rejects_a_swapped_window_and_garbled_traces():
    with pytest.raises(MeasureError):
        powerup.bitline_errors(TIME, [SUPPLY], SUPPLY, 800, 200)
    with pytest.raises(MeasureError):
        powerup.bitline_errors(TIME, [SUPPLY[:-1]], SUPPLY, 200, 800)
    garbled = TIME.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        powerup.bitline_errors(garbled, [SUPPLY], SUPPLY, 200, 800)


# the word read after power-up

def word_traces(word, undecided=()):
    traces = []
    for bit in range(16):
        level = VDD * 0.5 if bit in undecided else VDD * ((word >> bit) & 1)
        traces.append(np.full_like(TIME, level))
    return traces


def test_read_errors_counts_wrong_and_undecided_bits():
    assert powerup.read_errors(TIME, word_traces(0x5555), 900, VDD, 0x5555) == 0
    assert powerup.read_errors(TIME, word_traces(0x5554), 900, VDD, 0x5555) == 1
    assert powerup.read_errors(TIME, word_traces(0xAAAA), 900, VDD, 0x5555) == 16
    assert powerup.read_errors(TIME, word_traces(0x5555, undecided={3}), 900, VDD, 0x5555) == 1


def test_read_errors_rejects_a_missing_bit_and_an_instant_outside_the_run():
    with pytest.raises(MeasureError):
        powerup.read_errors(TIME, word_traces(0x5555)[:15], 900, VDD, 0x5555)
    with pytest.raises(MeasureError):
        powerup.read_errors(TIME, word_traces(0x5555), 2000, VDD, 0x5555)


# power-up supplies

def test_staircase_steps_every_ten_nanoseconds_to_the_level():
    text = powerup.staircase(1.5, 1000.0)
    points = [(float(time[:-1]), float(volts)) for time, volts in
              zip(*[iter(text[len("pwl("):-1].split())] * 2)]
    assert points[0] == (0.0, 0.0)
    assert points[1] == (1000.0, 0.0)
    assert points[-1] == (1000.0 + powerup.RAMP_NS, 1.5)
    assert np.allclose(np.diff([time for time, _ in points[1:]]), 10.0)
    assert powerup.staircase(1.5, 0.0).startswith("pwl(0n 0 10n 0.015 ")


def test_vddh_late_order_swaps_the_supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDH_OFFSET", "0.3")
    first = powerup.supplies(1.2, "vddh_first").splitlines()
    late = powerup.supplies(1.2, "vddh_late").splitlines()
    assert first[0].startswith("vvddh vddh 0 pwl(0n 0 10n") and first[1].startswith("vvdd vdd 0 pwl(0n 0 1000n 0 ")
    assert late[0].startswith("vvdd vdd 0 pwl(0n 0 10n") and late[1].startswith("vvddh vddh 0 pwl(0n 0 1000n 0 ")
    assert first[0].endswith(" 1.5)") and late[0].endswith(" 1.2)")


# host sleep

def test_glitches_are_repeatable_and_end_at_mid_supply():
    levels = host_sleep.glitch_levels()
    assert levels == host_sleep.glitch_levels()
    assert levels != host_sleep.glitch_levels(seed=host_sleep.SEED + 1)
    assert set(levels) == set(host_sleep.GLITCHING) and "en" not in levels
    for name, pin in levels.items():
        toggles = pin[1:-1]
        assert len(toggles) == host_sleep.GLITCHES
        assert all(host_sleep.GLITCH_START_NS <= time < host_sleep.GLITCH_STOP_NS for time, _ in toggles)
        assert pin[-1] == (host_sleep.RELEASE_NS, 0.5)
        stimulus.pwl(pin, VDD)


def test_average_current_of_a_known_pulse():
    current = np.where((TIME >= 400) & (TIME < 600), -2e-9, -1e-9)
    assert host_sleep.average_current(TIME, [current], 200, 1000) == pytest.approx(-1.25e-9, rel=0.01)
    assert host_sleep.average_current(TIME, [current, current], 200, 1000) == pytest.approx(-2.5e-9, rel=0.01)
    assert host_sleep.average_current(TIME, [current], 450, 550) == pytest.approx(-2e-9, rel=1e-6)


def test_average_current_window_between_samples():
    sparse = np.array([0.0, 100.0, 200.0])
    ramp = np.array([0.0, 1.0, 2.0])
    assert host_sleep.average_current(sparse, [ramp], 50, 150) == pytest.approx(1.0)


def test_average_current_rejects_missing_and_garbled_input():
    with pytest.raises(MeasureError):
        host_sleep.average_current(TIME, [], 200, 1000)
    with pytest.raises(MeasureError):
        host_sleep.average_current(TIME, [np.zeros(10)], 200, 1000)
    garbled = np.zeros_like(TIME)
    garbled[5] = np.inf
    with pytest.raises(MeasureError):
        host_sleep.average_current(TIME, [garbled], 200, 1000)
    with pytest.raises(MeasureError):
        host_sleep.average_current(TIME, [np.zeros_like(TIME)], 800, 1200)


def test_pins_resume_from_their_floating_level():
    state = {"v(a0)": 0.6, "v(en)": 0.0}
    levels = host_sleep.resumed([(0.0, 1), (1000.0, 0)], state, "a0", VDD)
    assert levels == [(0.0, 0.5), (stimulus.EDGE_NS, 1), (1000.0, 0)]
    assert stimulus.pwl(levels, VDD).startswith("pwl(0n 0.6 2.5n 0.6 7.5n 1.2 ")
    with pytest.raises(MeasureError):
        host_sleep.resumed([(0.0, 1)], state, "a1", VDD)


def stored_state(words, high=VDD, low=0.0):
    state = {}
    for row, word in enumerate(words):
        for column in range(stimulus.BITS):
            bit = word >> column & 1
            cell = f"v(xmacro.xarray.xc{row}_{column}"
            state[f"{cell}.q)"], state[f"{cell}.qb)"] = (high, low) if bit else (low, high)
    return state


def test_disturbed_cells_counts_each_flipped_or_sagged_cell():
    words = host_sleep.start_words()
    state = stored_state(words)
    assert host_sleep.disturbed_cells(state, words, VDD) == 0
    state["v(xmacro.xarray.xc0_0.q)"], state["v(xmacro.xarray.xc0_0.qb)"] = 0.0, VDD
    state["v(xmacro.xarray.xc15_3.q)"] = state["v(xmacro.xarray.xc15_3.qb)"] = 0.7
    assert host_sleep.disturbed_cells(state, words, VDD) == 2
    inverse = [word ^ 0xFFFF for word in words]
    assert host_sleep.disturbed_cells(stored_state(words), inverse, VDD) == 256
    assert host_sleep.disturbed_cells(stored_state(words, high=0.5, low=0.2), words, VDD) == 256


def test_disturbed_cells_fails_on_a_missing_node():
    words = host_sleep.start_words()
    state = stored_state(words)
    del state["v(xmacro.xarray.xc7_9.qb)"]
    with pytest.raises(MeasureError):
        host_sleep.disturbed_cells(state, words, VDD)


def test_carried_state_drops_the_host_drivers():
    state = {"v(clk)": 0.6, "v(clk_drive)": 0.6, "v(half)": 0.6, "v(xmacro.wwl0)": 1.5}
    assert host_sleep.carried(state) == {"v(clk)": 0.6, "v(xmacro.wwl0)": 1.5}


# minimum boost deck

BOOST = (ROOT / "benches" / "boost.sp").read_text()


def test_boost_deck_runs_at_the_leakage_options():
    assert spice.LEAKAGE_OPTIONS in BOOST.splitlines()
    assert "rshunt" not in BOOST


def test_boost_deck_steps_the_offset_from_300_mv_to_0_and_holds_each_step_10_s():
    steps = re.search(r"(?m)^foreach offset (.*)$", BOOST).group(1).split()
    assert [float(step) for step in steps] == pytest.approx([0.3 - 0.025 * index for index in range(13)])
    holds = re.findall(r"\+ \S+ \{vdd\+vddh_offset\} (\S+) \{vdd\+?([0-9.]*)\} (\S+) \{vdd\+?([0-9.]*)\} "
                       r"\S+ \{vdd\+vddh_offset\}", BOOST)
    assert len(holds) == 13
    for (start, level, end, same), step in zip(holds, steps):
        assert float(end) - float(start) == pytest.approx(10.0)
        assert level == same and float(level or 0) == pytest.approx(float(step))
    assert 'echo "min_offset_v = $&lowest"' in BOOST and "let lowest = 0.325" in BOOST


# a failed operating point

def fake_ngspice(log_text):
    def run(command, cwd, stdout, **_):
        stdout.write(log_text)
        if "-r" in command:
            (Path(cwd) / command[command.index("-r") + 1]).write_text("raw")
        return subprocess.CompletedProcess(command, 0)
    return run


def test_a_deck_with_initial_conditions_fails_when_its_operating_point_falls_back(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice("Note: Transient op started\n"))
    deck = "title\n.ic v(xc0_0.q)=0.82\n.tran 1n 10n\n.end\n"
    with pytest.raises(spice.SimulationError, match="operating point failed"):
        spice.run(deck, tmp_path, "held")
    spice.run(deck.replace(".ic v(xc0_0.q)=0.82\n", ""), tmp_path, "free")
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice("Note: Dynamic gmin stepping completed\n"))
    spice.run(deck, tmp_path, "converged")


# power deck

POWER = (ROOT / "benches" / "power.sp").read_text()


def test_power_deck_runs_at_the_active_options():
    # a plain deck cannot import the options, so its line repeats them
    assert spice.OPTIONS in POWER.splitlines()


# crossings table

sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

RETENTION_ROWS = {"retention_voltage": (["slow", "fast"], True)}
RETENTION_OUTPUT = """retention slow temp=0.0 vdd=1.32 mismatch: high=0.28..0.67(sigma 0.085), drv_v=0.2..0.25(sigma 0.035)
row retention_voltage, met on the schematic: 0.25 V (at most 0.6) at slow temp=0.0 vdd=1.32 sample 1
"""
STANDBY_ROWS = {"standby_typical": (["typical"], False), "standby_fast_hot": (["fast"], False)}
STANDBY_OUTPUT = """standby fast temp=70.0 vdd=1.08: standby_na=180.2, standby_drift_pct=0.1
row standby_typical, missed on the schematic: 180.2 nA (at most 2) at fast temp=70.0 vdd=1.08
row standby_fast_hot, missed on the schematic: 180.2 nA (at most 150) at fast temp=70.0 vdd=1.08
"""


def test_crossing_keeps_the_figures_and_the_verdict_of_its_row():
    run = crossings.Run("retention", "slow", 1.32, 0)
    crossings.parse(run, RETENTION_OUTPUT, RETENTION_ROWS, 2)
    assert run.figures == "drv_v 0.2..0.25"
    assert run.result == "pass"


def test_crossing_judges_only_the_rows_set_for_its_corner():
    run = crossings.Run("standby", "fast", 1.08, 70)
    crossings.parse(run, STANDBY_OUTPUT, STANDBY_ROWS, 0)
    assert run.rows == {"standby_fast_hot": "missed on the schematic"}
    assert run.result == "fail (standby_fast_hot)"
    slow = crossings.Run("standby", "slow", 1.08, 0)
    crossings.parse(slow, STANDBY_OUTPUT.replace("fast temp=70.0", "slow temp=0.0"), STANDBY_ROWS, 0)
    assert slow.result == "no row at this corner"


def test_crossing_without_figures_or_verdict_fails():
    with pytest.raises(ValueError):
        crossings.parse(crossings.Run("retention", "slow", 1.32, 0), "", RETENTION_ROWS, 2)
    with pytest.raises(ValueError):
        crossings.parse(crossings.Run("retention", "slow", 1.32, 0), RETENTION_OUTPUT.splitlines()[0],
                        RETENTION_ROWS, 2)
    with pytest.raises(ValueError):
        crossings.parse(crossings.Run("standby", "fast", 1.08, 70),
                        STANDBY_OUTPUT.replace("standby_na=180.2, ", ""), STANDBY_ROWS, 0)
    broken = crossings.Run("trim", "slow", 1.08, 0, error="no figures in the output of signoff sim")
    assert broken.result.startswith("fail")


def test_vdd_is_up_after_its_own_ramp_in_either_order():
    assert powerup.vdd_up_ns("vddh_first") == powerup.LAG_NS + powerup.RAMP_NS
    assert powerup.vdd_up_ns("vddh_late") == powerup.RAMP_NS


def test_open_word_lines_from_the_first_sample_of_a_run_without_a_point_at_zero():
    late_start = TIME + 0.01
    assert powerup.open_word_lines(late_start, [dip(0.6, 0)], SUPPLY, 800) == 1
    assert powerup.open_word_lines(late_start, [dip(0.4, 0)], SUPPLY, 800) == 0
