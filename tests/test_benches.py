import numpy as np
import pytest

from wenkeep import macro, measure, spice, stimulus, trim
from wenkeep.stimulus import Cycle


def test_pwl_puts_the_midpoint_of_each_edge_on_its_time():
    text = stimulus.pwl([(0.0, 0), (300.0, 1), (800.0, 0)], 1.2)
    assert text == "pwl(0n 0 297.5n 0 302.5n 1.2 797.5n 1.2 802.5n 0)"


def test_pwl_rejects_overlapping_edges():
    with pytest.raises(ValueError):
        stimulus.pwl([(0.0, 0), (300.0, 1), (302.0, 0)], 1.2)


def test_late_address_moves_at_the_setup_limit():
    cycles = [Cycle(write=True, address=1), Cycle(write=True, address=2, late_address=True)]
    levels = stimulus.pin_levels(cycles)
    assert levels["a1"] == [(0.0, 0), (stimulus.clock_rise_ns(1) - stimulus.SETUP_NS, 1)]
    assert levels["a0"] == [(0.0, 1), (stimulus.clock_rise_ns(1) - stimulus.SETUP_NS, 0)]


def test_enable_drops_at_the_hold_limit_and_returns_at_the_setup_limit():
    cycles = [Cycle(write=True, address=0, drop_enable=True), Cycle(write=False, address=0)]
    assert stimulus.pin_levels(cycles)["en"] == [
        (0.0, 1), (stimulus.clock_fall_ns(0) + stimulus.HOLD_NS, 0),
        (stimulus.clock_rise_ns(1) - stimulus.SETUP_NS, 1)]


def test_patterns_flip_every_cell():
    for pattern in (0, 1):
        run, start = macro.cycles(pattern), macro.start_words(pattern)
        written = {cycle.address: cycle.data for cycle in run if cycle.write}
        assert all(written[address] ^ start[address] == 0xFFFF for address in range(16))
    assert macro.cycles(0)[0].data == 0x5555 and macro.cycles(1)[0].data == 0xAAAA


def word_line_waves(run, selected_rows, vddh=1.5):
    """Word lines that pulse in each cycle on the rows given, idle elsewhere."""
    time = np.arange(0.0, len(run) * stimulus.PERIOD_NS + 100, 1.0)
    wave = {}
    for row in range(16):
        wwl = np.full_like(time, vddh)
        rwl = np.zeros_like(time)
        for index, cycle in enumerate(run):
            if row not in selected_rows[index]:
                continue
            active = (time > stimulus.clock_rise_ns(index) + 10) & (time < stimulus.clock_fall_ns(index))
            if cycle.write:
                wwl[active] = 0.0
            else:
                rwl[active] = vddh
        wave[f"v(xmacro.wwl{row})"] = wwl
        wave[f"v(xmacro.rwl{row})"] = rwl
    return time, wave


def test_row_errors_zero_when_only_the_addressed_rows_move():
    run = [Cycle(write=True, address=3), Cycle(write=False, address=3)]
    time, wave = word_line_waves(run, [{3}, {3}])
    assert macro.row_errors(time, wave, run, 1.5) == 0


def test_row_errors_count_an_aliased_row_and_a_missing_one():
    run = [Cycle(write=True, address=11), Cycle(write=False, address=11)]
    # address bit 3 lost: row 3 moves instead of row 11 in both cycles
    time, wave = word_line_waves(run, [{3}, {3}])
    assert macro.row_errors(time, wave, run, 1.5) == 4


def test_row_errors_count_a_second_row_moving():
    run = [Cycle(write=True, address=0)]
    time, wave = word_line_waves(run, [{0, 8}])
    assert macro.row_errors(time, wave, run, 1.5) == 1


def test_a_wrong_latch_counts_as_no_margin():
    right = trim.Read(code=1, stored=1, margin_mv=250.0, latch_right=True, sae_ns=20, sag_mv=0,
                      overlap_ns=0)
    wrong = trim.Read(code=1, stored=1, margin_mv=250.0, latch_right=False, sae_ns=20, sag_mv=0,
                      overlap_ns=0)
    assert right.passed and right.effective_mv == 250.0
    assert not wrong.passed and wrong.effective_mv == 0.0
    assert trim.worst_read([right, wrong]) is wrong
    assert trim.worst_read([wrong, right]) is wrong


def test_cell_state_sets_every_node_of_the_cell():
    line = stimulus.cell_state("xc0_0", 1, 1.2)
    assert line.startswith(".ic ")
    for node, volts in (("q", "1.2"), ("qb", "0"), ("hq", "1.2"), ("fqb", "0"), ("fq", "0.42"),
                        ("hqb", "0.564"), ("x", "0")):
        assert f"v(xc0_0.{node})={volts}" in line


def test_operating_point_rejects_a_transient(tmp_path):
    path = tmp_path / "transient.raw"
    path.write_bytes(b"Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                     b"No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                     b"Binary:\n" + np.zeros(4, dtype="<f8").tobytes())
    with pytest.raises(measure.MeasureError):
        measure.operating_point(path)


def test_operating_point_reads_node_voltages(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    shutil.copy(Path(__file__).parent / "cases" / "divider.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "-r", "divider.raw", "divider.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
    point = measure.operating_point(tmp_path / "divider.raw")
    assert point["v(middle)"] == pytest.approx(0.3, abs=1e-9)
    assert point["v(top)"] == pytest.approx(1.2, abs=1e-9)
    assert not any(name.startswith("i(") for name in point)


def test_enable_stays_low_after_the_last_cycle_that_drops_it():
    cycles = [Cycle(write=True, address=0), Cycle(write=True, address=1, drop_enable=True)]
    assert stimulus.pin_levels(cycles)["en"] == [(0.0, 1), (stimulus.change_ns(2), 0)]


def test_a_run_that_starts_asleep_raises_enable_at_the_setup_limit():
    levels = stimulus.pin_levels([Cycle(write=False, address=3)], awake=False)
    assert levels["en"] == [(0.0, 0), (stimulus.clock_rise_ns(0) - stimulus.SETUP_NS, 1)]


def test_every_pin_carries_its_source_resistance_and_wire():
    text = stimulus.pin_sources([Cycle(write=True, address=0)], 1.2, 3)
    for pin in ["clk", "en", "we", "a3", "d15", "trim2"]:
        assert f"r{pin} {pin}_drive {pin} 1000" in text
        assert f"cw_{pin} {pin} 0 20f" in text


def test_held_pins_keep_the_levels_where_the_writes_ended():
    state = {"v(clk_drive)": 0.0, "v(en_drive)": 0.0, "v(d3_drive)": 1.2, "v(xmacro.wbe)": 0.0}
    text = macro.held_pins(state)
    assert "vclk clk_drive 0 0" in text and "vd3 d3_drive 0 1.2" in text
    assert "xmacro" not in text


def test_the_reads_of_the_sense_path_see_a_settled_one_then_a_fresh_zero():
    word, stored = trim.START_WORD, []
    for cycle in trim.CYCLES:
        if cycle.write:
            word = cycle.data
        else:
            stored.append([(word >> column) & 1 for column in trim.READ_COLUMNS])
    assert stored == [[1, 1], [0, 0]]


def test_devices_come_in_netlist_order_with_their_nodes():
    cells = {"inv": (["a", "y", "vdd", "vss"],
                     [["xp", "y", "a", "vdd", "vdd", "sg13_hv_pmos", "w=1u", "l=0.4u"],
                      ["xn", "y", "a", "vss", "vss", "sg13_hv_nmos", "w=0.3u", "l=0.45u"]]),
             "pair": (["a", "y", "vdd", "vss"],
                      [["x1", "a", "mid", "vdd", "vss", "inv"], ["x2", "mid", "y", "vdd", "vss", "inv"]])}
    lines = [["xfirst", "in", "0", "0", "0", "sg13_hv_nmos", "w=2u", "l=1u"],
             ["xchain", "in", "out", "vdd", "0", "pair"]]
    found = list(trim.devices(lines, cells))
    assert [path for path, *_ in found] == ["xfirst", "xchain.x1.xp", "xchain.x1.xn", "xchain.x2.xp", "xchain.x2.xn"]
    assert found[1][2] == ["xchain.mid", "in", "vdd", "vdd"]
    assert found[4][2] == ["out", "xchain.mid", "0", "0"]
    assert found[0][3] == ["w=2u", "l=1u"]


def test_an_unknown_subcircuit_fails():
    with pytest.raises(spice.SimulationError):
        list(trim.devices([["xa", "1", "2", "nothing"]], {}))


def test_inline_comments_leave_the_device_words():
    assert trim.uncommented("xn y a vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage").split() == \
        ["xn", "y", "a", "vss", "vss", "sg13_hv_nmos", "w=0.3u", "l=0.45u"]
    assert trim.uncommented("xp y a vdd vdd sg13_hv_pmos w=1u l=0.4u ; wide").split()[-1] == "l=0.4u"
    assert trim.uncommented("* xq y a vdd vdd sg13_hv_pmos") == ""
