from pathlib import Path

import pytest

from wenkeep import logic, spice

CASES = Path(__file__).parent / "cases"


def test_sequencer_bench_passes_and_reset_leaves_nothing_unknown(tmp_path):
    for name, (sources, figure) in logic.RUNS.items():
        assert logic.simulate(tmp_path, name, sources, figure) == 0


def test_a_bench_without_its_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        logic.simulate(tmp_path, "silent", [CASES / "logic_silent.sv"], "failures")


def test_a_figure_printed_twice_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        logic.simulate(tmp_path, "twice", [CASES / "logic_twice.sv"], "failures")


def test_a_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin\nendmodule\n")
    with pytest.raises(spice.SimulationError):
        logic.simulate(tmp_path, "broken", [broken], "failures")
