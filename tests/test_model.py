import math

import pytest

from wenkeep import model, model_bench

LEAKAGE = {"bitcell_1": 0.01, "bitcell_0": 0.02, "row_driver": 1.0, "row_decoder": 2.0, "control": 3.0,
           "sense": 0.5, "write_driver": 0.25, "precharge": 0.0, "replica": 4.0, "se_delay": 5.0}


def parameters(**changes):
    values = dict(control_acc_ns=3.0, control_reh_ns=5.0, decoder_row_ns=2.0, decoder_replica_ns=2.0,
                  shifter_ns=1.0, rwl_from_selh_ns=2.0, rwl_from_reh_ns=2.0, replica_shifter_ns=1.0,
                  replica_rwl_from_selh_ns=2.0, replica_rwl_from_reh_ns=2.0, rbl_ff=20.0, replica_rbl_ff=20.0,
                  read_ua=2.0, replica_read_ua=10.0, vdd=1.2, trip_v=0.6, sense_ns=1.0, detector_ns=1.0,
                  delay_ns=20.0, latch_ns=4.0)
    values.update(changes)
    return model.AccessParameters(**values)


def test_standby_is_the_sum_of_counted_blocks():
    # 128 * 0.01 + 128 * 0.02 + 17 + 2 + 3 + 17 * 0.5 + 16 * 0.25 + 4 + 5
    assert model.standby_na(LEAKAGE) == pytest.approx(47.34)


def test_standby_follows_the_data_split():
    assert model.standby_na(LEAKAGE, ones=256) - model.standby_na(LEAKAGE, ones=0) == pytest.approx(-2.56)


def test_standby_without_a_block_fails():
    partial = dict(LEAKAGE)
    del partial["control"]
    with pytest.raises(model.ModelError, match="control"):
        model.standby_na(partial)


def test_standby_with_a_garbled_leakage_fails():
    with pytest.raises(model.ModelError):
        model.standby_na(dict(LEAKAGE, sense="nan"))
    with pytest.raises(model.ModelError):
        model.standby_na(dict(LEAKAGE, sense="0.5 nA"))


def test_temperature_fit_recovers_an_exponential():
    temps = [0, 27, 70]
    at_zero, e_fold = model.temperature_fit(temps, [0.1 * math.exp(temp / 15) for temp in temps])
    assert at_zero == pytest.approx(0.1) and e_fold == pytest.approx(15)
    assert model.leakage_at(30, at_zero, e_fold) == pytest.approx(0.1 * math.exp(2))


def test_temperature_fit_refuses_falling_leakage_and_one_point():
    with pytest.raises(model.ModelError):
        model.temperature_fit([0, 70], [2.0, 1.0])
    with pytest.raises(model.ModelError):
        model.temperature_fit([27], [1.0])
    with pytest.raises(model.ModelError):
        model.temperature_fit([0, 70], [1.0, 0.0])


def test_discharge_is_c_dv_over_i_in_nanoseconds():
    # 20 fF through 0.6 V at 2 uA is 6 ns
    assert model.discharge_ns(20, 0.6, 2) == pytest.approx(6.0)
    with pytest.raises(model.ModelError):
        model.discharge_ns(20, 0.6, 0)


def test_access_takes_the_later_of_data_and_sae():
    times = model.access(parameters())
    # rwl: max(3 + 2 + 1 + 2, 5 + 2) = 8; data: 8 + 6 + 1 = 15; sae: 8 + 1.2 + 1 + 20 = 30.2
    assert times["rwl_ns"] == pytest.approx(8.0)
    assert times["data_ns"] == pytest.approx(15.0)
    assert times["sae_ns"] == pytest.approx(30.2)
    assert times["access_ns"] == pytest.approx(34.2)
    # a slow cell puts the data after SAE: 8 + 24 + 1 + 4
    assert model.access(parameters(read_ua=0.5))["access_ns"] == pytest.approx(37.0)


def test_access_word_line_waits_for_reh():
    assert model.access(parameters(control_reh_ns=10.0))["rwl_ns"] == pytest.approx(12.0)


def test_access_parameters_refuse_a_missing_or_garbled_value():
    with pytest.raises(TypeError):
        model.AccessParameters(control_acc_ns=1.0)
    with pytest.raises(model.ModelError):
        parameters(latch_ns=-1.0)
    with pytest.raises(model.ModelError):
        parameters(trip_v=1.3)


def test_access_error_is_a_magnitude():
    assert model.access_error_pct(90, 100) == pytest.approx(10)
    assert model.access_error_pct(110, 100) == pytest.approx(10)


def test_read_error_is_the_normal_tail():
    # three sigma above zero
    assert model.read_error(300, 100) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.read_error(300, 100, threshold_mv=100) == pytest.approx(0.02275, rel=1e-3)
    assert model.read_error(-300, 100) == pytest.approx(1 - 1.3499e-3, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.read_error(300, 0)


def test_die_error_of_256_bits():
    assert model.die_error(1e-3) == pytest.approx(1 - 0.999 ** 256)
    assert model.die_error(1e-20) == pytest.approx(2.56e-18)
    with pytest.raises(model.ModelError):
        model.die_error(1.5)


def test_decay_through_three_samples():
    levels = [0.5 + 0.5 * math.exp(-step / 4) for step in (0, 1, 2)]
    decay = model.decay_fit(1.0, 1.0, levels)
    assert decay.final_v == pytest.approx(0.5) and decay.tau_s == pytest.approx(4.0)
    # 1.0 V falling to 0.5 V with tau 4 s crosses 0.6 V at 4 ln 5 after the first sample
    assert model.readable_s(decay, 0.5) == pytest.approx(1.0 + 4 * math.log(5))


def test_a_level_above_the_trip_and_its_spare_reads_for_ever():
    decay = model.decay_fit(0.0, 1.0, [1.0, 0.9, 0.85])
    assert decay.final_v == pytest.approx(0.8)
    assert model.readable_s(decay, 0.6) == math.inf
    assert model.readable_s(decay, 0.75) < math.inf


def test_a_collapsing_level_is_extrapolated_from_its_last_samples():
    decay = model.decay_fit(0.0, 1.0, [1.0, 0.9, 0.7])
    assert model.readable_s(decay, 0.4) == pytest.approx(3.0)


def test_a_decay_fit_needs_three_samples():
    with pytest.raises(model.ModelError):
        model.decay_fit(0.0, 1.0, [1.0, 0.9])
    with pytest.raises(model.ModelError):
        model.decay_fit(0.0, 1.0, [1.0, None, 0.8])


def test_effective_current_is_the_harmonic_mean():
    assert model_bench.effective([0.0, 0.5, 1.0], [1.0, 1.0, 1.0]) == pytest.approx(1.0)
    # 1/I rising linearly from 1 to 3 averages 2
    assert model_bench.effective([0.0, 0.5, 1.0], [1.0, 0.5, 1 / 3]) == pytest.approx(0.5)
    with pytest.raises(Exception):
        model_bench.effective([0.0, 1.0], [1.0, -1.0])


def test_a_measure_missing_from_the_log_fails(tmp_path, monkeypatch):
    def run(text, folder, name, raw=True):
        (tmp_path / f"{name}.log").write_text("long_measure_name_here=  1.5e-09 targ= 1\nother = 2\n")
    monkeypatch.setattr(model_bench.spice, "run", run)
    found = model_bench.measured(tmp_path, "case", "", ["long_measure_name_here", "other"])
    assert found == {"long_measure_name_here": 1.5e-9, "other": 2.0}
    with pytest.raises(model_bench.spice.SimulationError, match="missing"):
        model_bench.measured(tmp_path, "case", "", ["missing"])


def test_the_current_sweep_passes_vdd_where_six_digits_fall_short():
    # the trip of the CI run's slow_n_fast_p corner, where the point next to vdd came out below it
    line = model_bench.current_sweep(0.592875, 1.08)
    start, stop, step = (float(field) for field in line.split()[2:])
    points = [start + index * step for index in range(model_bench.CURRENT_POINTS + 1) if start + index * step <= stop]
    assert points[model_bench.CURRENT_POINTS - 1] < 1.08 < points[-1]
