import math
import re
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wenkeep import measure
from wenkeep.measure import (MeasureError, bit_errors, crossing, delay, load, logic_level, margin,
                             overlap, value_at, word_at, worst)

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2
TIME = np.linspace(0.0, 60 * NS, 601)


def pwl(*corners):
    instants = [instant * NS for instant in corners[0::2]]
    return np.interp(TIME, instants, corners[1::2])


# trig rises through 0.6 V at 12.5 ns, target falls through it at 40 ns
TRIGGER = pwl(0, 0.0, 10, 0.0, 15, 1.2, 60, 1.2)
TARGET = pwl(0, 1.2, 35, 1.2, 45, 0.0, 60, 0.0)


# crossings and delay

def test_crossing_finds_ramp_midpoint():
    assert crossing(TIME, TRIGGER, 0.6, "rise") == pytest.approx(12.5 * NS, abs=0.1 * NS)
    assert crossing(TIME, TARGET, 0.6, "fall") == pytest.approx(40 * NS, abs=0.1 * NS)


def test_delay_of_known_edges():
    measured = delay(TIME, TRIGGER, TARGET, 0.6, 0.6, "rise", "fall")
    assert measured == pytest.approx(27.5 * NS, abs=0.1 * NS)


def test_delay_takes_first_target_crossing_after_trigger():
    early_target = pwl(0, 1.2, 5, 1.2, 10, 0.0, 20, 0.0, 25, 1.2, 35, 1.2, 45, 0.0, 60, 0.0)
    measured = delay(TIME, TRIGGER, early_target, 0.6, 0.6, "rise", "fall")
    assert measured == pytest.approx(27.5 * NS, abs=0.1 * NS)


def test_delay_rejects_target_before_trigger():
    with pytest.raises(MeasureError):
        delay(TIME, TARGET, TRIGGER, 0.6, 0.6, "fall", "rise")


def test_fall_on_rising_ramp_raises():
    with pytest.raises(MeasureError):
        crossing(TIME, TRIGGER, 0.6, "fall")


def test_fall_on_pulse_finds_later_falling_edge():
    pulse = pwl(0, 0.0, 10, 0.0, 15, 1.2, 45, 1.2, 50, 0.0, 60, 0.0)
    assert crossing(TIME, pulse, 0.6, "rise") == pytest.approx(12.5 * NS, abs=0.1 * NS)
    assert crossing(TIME, pulse, 0.6, "fall") == pytest.approx(47.5 * NS, abs=0.1 * NS)


def test_crossing_window_limits():
    pulses = pwl(0, 0.0, 10, 0.0, 15, 1.2, 20, 1.2, 25, 0.0, 30, 0.0, 35, 1.2, 60, 1.2)
    assert crossing(TIME, pulses, 0.6, "rise", after=20 * NS) == pytest.approx(32.5 * NS, abs=0.1 * NS)
    with pytest.raises(MeasureError):
        crossing(TIME, pulses, 0.6, "rise", after=13 * NS, before=30 * NS)


def test_crossing_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        crossing(TIME, TRIGGER, 0.6, "rising")


# sampled values and margin

def test_value_at_interpolates_and_rejects_outside():
    assert value_at(TIME, TRIGGER, 13.75 * NS) == pytest.approx(0.9, abs=1e-9)
    with pytest.raises(MeasureError):
        value_at(TIME, TRIGGER, 61 * NS)
    with pytest.raises(MeasureError):
        value_at(TIME, TRIGGER, -1 * NS)


def test_margin_sign_follows_stored_bit():
    bitline = pwl(0, 1.2, 20, 1.2, 40, 0.0, 60, 0.0)
    volts = value_at(TIME, bitline, 32.5 * NS)
    assert volts == pytest.approx(0.45, abs=1e-9)
    assert margin(volts, 0.6, 1) == pytest.approx(0.15, abs=1e-9)
    assert margin(volts, 0.6, 0) == pytest.approx(-0.15, abs=1e-9)


def test_margin_rejects_stored_value_other_than_bit():
    with pytest.raises(MeasureError):
        margin(0.45, 0.6, 2)


# worst case

CORNER_MARGINS = [("typical", 0.31), ("slow", 0.12), ("fast", 0.27), ("slow_n_fast_p", 0.09)]


@pytest.mark.parametrize("as_mapping", [True, False], ids=["mapping", "pairs"])
def test_worst_is_independent_of_order(as_mapping):
    forward = CORNER_MARGINS
    backward = CORNER_MARGINS[::-1]
    if as_mapping:
        forward, backward = dict(forward), dict(backward)
    assert worst(forward) == ("slow_n_fast_p", 0.09)
    assert worst(backward) == worst(forward)


def test_worst_breaks_ties_the_same_way():
    tied = [("slow", 0.05), ("fast", 0.05), ("typical", 0.2)]
    assert worst(tied) == worst(tied[::-1])


@pytest.mark.parametrize("values", [{}, [], {"slow": math.nan, "fast": 0.1}],
                         ids=["empty-mapping", "empty-pairs", "nan"])
def test_worst_rejects_empty_and_nan(values):
    with pytest.raises(MeasureError):
        worst(values)


# logic levels and words

@pytest.mark.parametrize("fraction, level", [(0.0, 0), (0.39, 0), (0.61, 1), (1.0, 1)])
def test_logic_level_decided(fraction, level):
    assert logic_level(fraction * VDD, VDD) == level


@pytest.mark.parametrize("fraction", [0.4, 0.45, 0.5, 0.55, 0.6])
def test_logic_level_undecided_band(fraction):
    with pytest.raises(MeasureError):
        logic_level(fraction * VDD, VDD)


def test_word_at_bit_order():
    high, low = pwl(0, 1.2, 60, 1.2), pwl(0, 0.0, 60, 0.0)
    late = pwl(0, 0.0, 20, 0.0, 21, 1.2, 60, 1.2)
    traces = [high, low, low, high, late]
    assert word_at(TIME, traces, 10 * NS, VDD) == 0b01001
    assert word_at(TIME, traces, 30 * NS, VDD) == 0b11001


def test_word_at_rejects_undecided_bit():
    with pytest.raises(MeasureError):
        word_at(TIME, [TRIGGER], 12.5 * NS, VDD)


def test_bit_errors_counts_differing_bits():
    expected = [0x0000, 0xFFFF, 0xA5A5]
    read = [0x0001, 0xFFFF, 0x5AA5]
    assert bit_errors(expected, read) == 9
    assert bit_errors(expected, expected) == 0


def test_bit_errors_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        bit_errors([0x1234, 0x5678], [0x1234])


def test_bit_errors_rejects_word_wider_than_width():
    with pytest.raises(MeasureError):
        bit_errors([0x1FFFF], [0x0000])


# word-line overlap

def test_overlap_known_3ns():
    line = pwl(0, 0.0, 10, 0.0, 11, 1.2, 60, 1.2)
    line_bar = pwl(0, 1.2, 13, 1.2, 14, 0.0, 60, 0.0)
    assert overlap(TIME, line, line_bar, 0.6) == pytest.approx(3 * NS, abs=0.01 * NS)


def test_overlap_picks_longest():
    line = pwl(0, 1.2, 60, 1.2)
    line_bar = pwl(0, 0.0, 10, 0.0, 10.5, 1.2, 11.5, 1.2, 12, 0.0,
                   30, 0.0, 30.5, 1.2, 33.5, 1.2, 34, 0.0, 60, 0.0)
    assert overlap(TIME, line, line_bar, 0.6) == pytest.approx(3.5 * NS, abs=0.01 * NS)


def test_overlap_zero_when_disjoint():
    line = pwl(0, 0.0, 20, 0.0, 21, 1.2, 60, 1.2)
    line_bar = pwl(0, 1.2, 10, 1.2, 11, 0.0, 60, 0.0)
    assert overlap(TIME, line, line_bar, 0.6) == 0.0


# raw files from ngspice

def simulate(folder, filetype):
    shutil.copy(CASES / "edges.sp", folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset filetype={filetype}\n")
    run = subprocess.run(["ngspice", "-b", "-r", "edges.raw", "edges.sp"], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder / "edges.raw"


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw_file(request, tmp_path_factory):
    path = simulate(tmp_path_factory.mktemp(request.param), request.param)
    assert is_binary(path.read_bytes()) == (request.param == "binary")
    return path


def header_number(blob, field):
    return int(re.search(field + rb":\s*(\d+)", blob).group(1))


def data_start(blob):
    return re.search(rb"^(Binary|Values):\n", blob, re.MULTILINE).end()


def is_binary(blob):
    return blob[:data_start(blob)].endswith(b"Binary:\n")


def broken_copy(tmp_path, blob):
    path = tmp_path / "broken.raw"
    path.write_bytes(blob)
    return path


def test_load_real_raw_delay(raw_file):
    waves = load(raw_file, ["V(TRIG)", "v(target)"])
    assert set(waves) == {"time", "V(TRIG)", "v(target)"}
    measured = delay(waves["time"], waves["V(TRIG)"], waves["v(target)"], 0.6, 0.6, "rise", "fall")
    assert measured == pytest.approx(27.5 * NS, abs=0.1 * NS)


def test_load_real_raw_overlap(raw_file):
    waves = load(raw_file, ["v(wl)", "v(wlb)"])
    assert overlap(waves["time"], waves["v(wl)"], waves["v(wlb)"], 0.6) == pytest.approx(3 * NS, abs=0.1 * NS)


def test_load_rejects_cut_last_bytes(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    with pytest.raises(MeasureError, match="truncated"):
        load(broken_copy(tmp_path, blob[:-5]), ["v(trig)"])


def test_load_rejects_cut_whole_point(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    if is_binary(blob):
        cut = len(blob) - header_number(blob, rb"No\. Variables") * 8
    else:
        last = header_number(blob, rb"No\. Points") - 1
        cut = re.search(rb"\n\s*%d\t" % last, blob).start() + 1
    with pytest.raises(MeasureError):
        load(broken_copy(tmp_path, blob[:cut]), ["v(trig)"])


def test_load_rejects_point_count_above_data(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    points = header_number(blob, rb"No\. Points")
    claimed = blob.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + 1), 1)
    with pytest.raises(MeasureError):
        load(broken_copy(tmp_path, claimed), ["v(trig)"])


def test_load_rejects_point_count_below_data(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    points = header_number(blob, rb"No\. Points")
    claimed = blob.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points - 1), 1)
    with pytest.raises(MeasureError):
        load(broken_copy(tmp_path, claimed), ["v(trig)"])


@pytest.mark.parametrize("marker", [b"No. Variables:", b"No. Points:", b"Variables:\n", b"\ttime\t"])
def test_load_rejects_garbled_header(raw_file, tmp_path, marker):
    blob = raw_file.read_bytes()
    at = blob.index(marker, 0, data_start(blob))
    garbled = blob[:at] + b"#" * len(marker) + blob[at + len(marker):]
    with pytest.raises(MeasureError):
        load(broken_copy(tmp_path, garbled), ["v(trig)"])


def test_load_rejects_garbled_data_marker(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    at = data_start(blob) - len(b"Binary:\n")
    garbled = blob[:at] + b"\xff" * 7 + blob[at + 7:]
    with pytest.raises(MeasureError):
        load(broken_copy(tmp_path, garbled), ["v(trig)"])


def test_load_rejects_nan_in_data(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    start = data_start(blob)
    if is_binary(blob):
        count = header_number(blob, rb"No\. Variables")
        at = start + (100 * count + 2) * 8
        spoiled = blob[:at] + struct.pack("<d", math.nan) + blob[at + 8:]
    else:
        spoiled = blob[:start] + blob[start:].replace(b"1.200000000000000e+00", b"nan", 1)
    assert spoiled != blob
    with pytest.raises(MeasureError, match="NaN"):
        load(broken_copy(tmp_path, spoiled), ["v(target)"])


def test_load_rejects_time_going_back(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    start = data_start(blob)
    if is_binary(blob):
        at = start + 300 * header_number(blob, rb"No\. Variables") * 8
        spoiled = blob[:at] + struct.pack("<d", 0.0) + blob[at + 8:]
    else:
        spoiled = re.sub(rb"(\n\s*300\s+)\S+", rb"\g<1>0.000000000000000e+00", blob, count=1)
    assert spoiled != blob
    with pytest.raises(MeasureError, match="backwards"):
        load(broken_copy(tmp_path, spoiled), ["v(trig)"])


def test_load_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.raw", ["v(trig)"])


def test_load_rejects_missing_trace(raw_file):
    with pytest.raises(MeasureError, match="v\\(xmacro.q0\\)"):
        load(raw_file, ["v(trig)", "v(xmacro.q0)"])


# settling and final states

def test_settling_time_of_a_known_exponential():
    time = np.linspace(0.0, 100.0, 2001)
    level = 0.8 + 0.4 * np.exp(-time / 2.0)
    # 0.4 / 2 * exp(-t / 2) * 10 s of window falls below 10 mV near t = 7.4 s
    found = measure.settling_time(time, level, 1e-3, 10.0)
    assert found == pytest.approx(2.0 * np.log(0.4 * (1 - np.exp(-5.0)) / 0.01), abs=0.1)


def test_settling_time_ignores_noise_below_the_rate():
    time = np.linspace(0.0, 100.0, 101)
    level = 0.84 + 0.002 * (-1.0) ** np.arange(101)
    assert measure.settling_time(time, level, 1e-3, 10.0) == 0.0


def test_settling_time_of_a_node_still_moving_is_the_end():
    time = np.linspace(0.0, 100.0, 101)
    assert measure.settling_time(time, 1.2 - 0.005 * time, 1e-3, 10.0) == 100.0


def test_settling_time_rejects_a_bad_window():
    with pytest.raises(MeasureError):
        measure.settling_time([0.0, 1.0], [0.0, 1.0], 1e-3, 0.0)


def test_final_state_takes_the_last_point(tmp_path):
    path = tmp_path / "run.raw"
    values = np.array([[0.0, 1.0, 5.0], [1e-9, 0.5, 6.0], [2e-9, 0.25, 7.0]], dtype="<f8")
    path.write_bytes(b"Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                     b"No. Variables: 3\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                     b"\t1\tv(a)\tvoltage\n\t2\ti(vdd)\tcurrent\nBinary:\n" + values.tobytes())
    assert measure.final_state(path) == {"v(a)": 0.25}


def test_final_state_rejects_a_cut_file(tmp_path):
    path = tmp_path / "run.raw"
    values = np.array([[0.0, 1.0], [1e-9, 0.5]], dtype="<f8")
    path.write_bytes(b"Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                     b"No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                     b"\t1\tv(a)\tvoltage\nBinary:\n" + values.tobytes()[:-4])
    with pytest.raises(MeasureError):
        measure.final_state(path)
