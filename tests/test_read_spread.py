from pathlib import Path

import numpy as np
import pytest

from wenkeep import read_spread, spice

CASES = Path(__file__).parent / "cases"


def test_the_header_gains_the_mismatch_sections_and_one_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "slow_header.spice"))
    text = read_spread.mismatch_header(tmp_path, 7).read_text()
    assert "cornerMOShv.lib mos_ss_mismatch" in text and "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text and "cornerDIO.lib dio_ss\n" in text
    assert text.count(".option seed=") == 1 and ".option seed=7" in text


def test_a_header_with_mismatch_and_a_seed_gets_the_new_seed(tmp_path, monkeypatch):
    sampled = tmp_path / "sampled.spice"
    text = (CASES / "slow_header.spice").read_text().replace("mos_ss\n", "mos_ss_mismatch\n")
    sampled.write_text(text + ".option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(sampled))
    text = read_spread.mismatch_header(tmp_path, 1001).read_text()
    assert "mos_ss_mismatch_mismatch" not in text and "cornerMOShv.lib mos_ss_mismatch" in text
    assert text.count(".option seed=") == 1 and ".option seed=1001" in text


def test_groups_of_one_die_draw_with_seeds_of_their_own():
    seeds = [read_spread.group_seed(group) for group in range(7)]
    assert len(set(seeds)) == 7 and read_spread.SEED not in seeds


def pwl_points(source):
    words = source.replace("pwl(", "").replace(")", "").replace("+", "").split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_a_recorded_waveform_keeps_its_edges_and_drops_its_flat_stretches():
    time = np.linspace(0, 10e-9, 101)
    values = np.clip((time - 4e-9) / 2e-9, 0, 1) * 1.2
    times, volts = pwl_points(read_spread.recorded(time, values, tolerance=1e-3))
    assert len(times) == 4
    assert np.allclose(np.interp(time, times, volts), values, atol=1e-3)


def test_a_recorded_waveform_keeps_its_points_in_order():
    times, _ = pwl_points(read_spread.recorded([0.0, 1e-9, 1e-9 + 1e-17, 2e-9], [0.0, 1.2, 0.0, 1.2]))
    assert times == sorted(set(times)) and times[0] == 0.0 and times[-1] == 2e-9


def test_a_header_without_hv_devices_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 0\n.param vdd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spice.SimulationError):
        read_spread.mismatch_header(tmp_path, 1)


def test_statistics_give_mean_minus_three_sigma():
    mean, sigma, low, worst = read_spread.statistics([100.0, 200.0, 300.0])
    assert (mean, sigma, worst) == (200.0, 100.0, 100.0)
    assert low == pytest.approx(-100.0)
