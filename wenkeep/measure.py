import math
import operator
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from spicelib import RawRead

DATA_MARKER = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)


class MeasureError(Exception):
    pass


# raw files

def load(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None

    # check the layout before spicelib sees the file, because spicelib silently drops binary
    # points beyond the header count and never returns on such an ascii file
    _check_layout(blob, path)

    # a binary file with every node of the macro holds over ten thousand traces, which spicelib
    # reads into many gigabytes, so such a file is read directly
    waves = _binary_waves(blob, path, names)
    if waves is None:
        # spicelib raises several unrelated exception types on a bad file
        try:
            waves = _transient_waves(RawRead(path, verbose=False).plots)
        except Exception as error:
            raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    if waves is None:
        raise MeasureError(f"{path}: no transient plot with a time axis")

    _check_waves(waves, path)
    result = {"time": waves["time"]}
    for name in names:
        if name.lower() not in waves:
            raise MeasureError(f"{path}: no trace {name!r}")
        result[name] = waves[name.lower()]
    return result


def _binary_waves(blob, path, names):
    """The time axis and the named traces of a file holding one real binary transient, or None."""
    count, points, width, data_start, binary = _read_header(blob, 0, path)
    if not binary or width != 8 or len(blob) != data_start + 8 * count * points:
        return None
    columns = {name: index for index, name in enumerate(_variable_names(blob, data_start))}
    if columns.get("time") != 0:
        return None
    values = np.frombuffer(blob[data_start:], dtype="<f8").reshape(points, count)
    wanted = ["time"] + [name.lower() for name in names if name.lower() in columns]
    return {name: values[:, columns[name]].copy() for name in wanted}


def _variable_names(blob, data_start):
    """The lower-case variable names of a binary raw file's first plot, in column order."""
    header = blob[:data_start].decode("latin-1").splitlines()
    listed = header[header.index("Variables:") + 1:header.index("Binary:")]
    return [line.split()[1].lower() for line in listed if line.strip()]


def _transient_waves(plots):
    for plot in plots:
        names = plot.get_trace_names()
        if "time" in (name.lower() for name in names):
            return {name.lower(): np.asarray(plot.get_trace(name).get_wave(0), dtype=float)
                    for name in names}
    return None


def _check_layout(blob, path):
    start = 0
    while True:
        count, points, width, data_start, binary = _read_header(blob, start, path)
        if binary:
            end = data_start + points * count * width
            if len(blob) < end:
                raise MeasureError(f"{path}: truncated, {len(blob) - data_start} data bytes "
                                   f"where the header promises {end - data_start}")
        else:
            end = _check_ascii(blob, data_start, count, points, path)
        rest = blob[end:]
        if not rest.strip():
            return
        if not rest.startswith(b"Title:"):
            raise MeasureError(f"{path}: unexpected bytes after the data of a plot")
        start = end


def _read_header(blob, start, path):
    marker = DATA_MARKER.search(blob, start)
    if marker is None:
        raise MeasureError(f"{path}: no Binary: or Values: line, header is garbled or cut")
    lines = [line.strip() for line in blob[start:marker.start()].decode("latin-1").splitlines()]
    try:
        split = lines.index("Variables:")
        fields = dict(_header_field(line) for line in lines[:split] if line)
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields.get("Flags", "real").lower().split()
    except (ValueError, KeyError) as error:
        raise MeasureError(f"{path}: garbled raw header ({error})") from None

    variables = [line.split() for line in lines[split + 1:] if line]
    listed = [parts[0] if len(parts) >= 3 else None for parts in variables]
    if count < 1 or listed != [str(index) for index in range(count)]:
        raise MeasureError(f"{path}: garbled variable list in the raw header")
    if points < 1:
        raise MeasureError(f"{path}: header reports no points")
    width = 16 if "complex" in flags else 8
    return count, points, width, marker.end(), marker.group(1) == b"Binary"


def _header_field(line):
    key, value = line.split(":", 1)
    return key.strip(), value.strip()


def _check_ascii(blob, data_start, count, points, path):
    following = blob.find(b"\nTitle:", data_start)
    end = len(blob) if following < 0 else following + 1
    data = blob[data_start:end]

    # the last number of a partly written point still parses, so require its newline
    if b"\n" not in data[len(data.rstrip(b" \t\r\n")):]:
        raise MeasureError(f"{path}: truncated, last value is not terminated")
    found = len(data.split())
    expected = points * (count + 1)
    if found != expected:
        raise MeasureError(f"{path}: {found} ascii fields where the header promises {expected}")
    return end


def _check_waves(waves, path):
    for name, wave in waves.items():
        if len(wave) != len(waves["time"]):
            raise MeasureError(f"{path}: trace {name!r} has a different length from time")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: trace {name!r} holds NaN or inf")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")


# waveform checks

def crossing(time, values, level, edge, after=None, before=None):
    time, values = _series(time, values)
    level = _finite(level, "level")
    if edge == "rise":
        index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    instants = _interpolate(time, values, level, index)
    lower = -math.inf if after is None else after
    upper = math.inf if before is None else before
    inside = instants[(instants >= lower) & (instants <= upper)]
    if inside.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} between {lower:g} s and {upper:g} s")
    return float(inside[0])


def delay(time, trigger, target, trigger_level, target_level, trigger_edge, target_edge,
          after=None, before=None):
    start = crossing(time, trigger, trigger_level, trigger_edge, after, before)
    end = crossing(time, target, target_level, target_edge, start, before)
    if end <= start:
        raise MeasureError(f"target crosses at the trigger instant {start:g} s, delay is not positive")
    return end - start


def value_at(time, values, instant):
    time, values = _series(time, values)
    instant = _finite(instant, "instant")
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s is outside the simulated {time[0]:g} s to {time[-1]:g} s")
    return float(np.interp(instant, time, values))


def margin(bitline_volts, trip_volts, stored):
    """A stored 1 must leave the read bitline below the trip point and a stored 0 above it.
    A failing read gives a negative margin, not an error."""
    bitline_volts = _finite(bitline_volts, "bitline voltage")
    trip_volts = _finite(trip_volts, "trip voltage")
    if stored not in (0, 1):
        raise MeasureError(f"stored bit must be 0 or 1, not {stored!r}")
    if stored == 1:
        return trip_volts - bitline_volts
    return bitline_volts - trip_volts


def worst(values):
    pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not pairs:
        raise MeasureError("no values to pick the worst case from")
    candidates = []
    for key, value in pairs:
        candidates.append((_finite(value, f"value of {key!r}"), repr(key), key))

    # equal values are ordered by key so the input order never matters
    number, _, key = min(candidates, key=lambda candidate: candidate[:2])
    return key, number


def overlap(time, line, line_bar, threshold):
    """Longest time both lines are above threshold, 0.0 when they never are."""
    threshold = _finite(threshold, "threshold")
    longest = 0.0
    for start, end in _spans_above(time, line, threshold):
        for other_start, other_end in _spans_above(time, line_bar, threshold):
            longest = max(longest, min(end, other_end) - max(start, other_start))
    return float(longest)


def _spans_above(time, values, threshold):
    time, values = _series(time, values)
    above = values > threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    edges = list(_interpolate(time, values, threshold, index))
    if above[0]:
        edges.insert(0, time[0])
    if above[-1]:
        edges.append(time[-1])
    return list(zip(edges[0::2], edges[1::2]))


# logic levels and words

def logic_level(volts, vdd):
    volts = _finite(volts, "voltage")
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g}")
    if 0.4 * vdd <= volts <= 0.6 * vdd:
        raise MeasureError(f"{volts:.3f} V is undecided at vdd {vdd:g} V")
    return 1 if volts > 0.5 * vdd else 0


def word_at(time, traces, instant, vdd):
    if len(traces) == 0:
        raise MeasureError("no traces to form a word from")
    bits = [logic_level(value_at(time, trace, instant), vdd) for trace in traces]
    return sum(bit << position for position, bit in enumerate(bits))


def bit_errors(expected, read, width=16):
    expected, read = list(expected), list(read)
    if len(expected) != len(read):
        raise MeasureError(f"{len(expected)} expected words against {len(read)} read")
    return sum(bin(_word(want, width) ^ _word(got, width)).count("1")
               for want, got in zip(expected, read))


def _word(word, width):
    try:
        word = operator.index(word)
    except TypeError:
        raise MeasureError(f"{word!r} is not an integer word") from None
    if not 0 <= word < 1 << width:
        raise MeasureError(f"word {word:#x} does not fit in {width} bits")
    return word


# shared checks

def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be 1-d arrays of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    return time, values


def _finite(number, what):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {number!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is {number}")
    return number


def _interpolate(time, values, level, index):
    start, end = time[index], time[index + 1]
    low, high = values[index], values[index + 1]
    return start + (level - low) * (end - start) / (high - low)


def operating_point(path):
    """Node voltages of a one-point raw file written after .op, by name.

    Node names are lower case, in the form v(xmacro.xcontrol.clkb). The model's own inner nodes
    (names with #) and branch currents are left out.
    """
    names, values = _binary_points(path, "operating point")
    if len(values) != 1:
        raise MeasureError(f"{path}: not a real binary operating point")
    return _node_voltages(path, names, values[0])


def final_state(path):
    """Node voltages at the last point of a transient raw file, by name, as in operating_point."""
    names, values = _binary_points(path, "transient")
    if names[0] != "time":
        raise MeasureError(f"{path}: no time axis in the transient")
    return _node_voltages(path, names, values[-1])


def _binary_points(path, what):
    """Variable names and the points of a real binary raw file, one row a point."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    _check_layout(blob, path)
    count, points, width, data_start, binary = _read_header(blob, 0, path)
    if not binary or width != 8:
        raise MeasureError(f"{path}: not a real binary {what}")
    names = _variable_names(blob, data_start)
    if len(names) != count:
        raise MeasureError(f"{path}: garbled {what}")
    values = np.frombuffer(blob[data_start:data_start + 8 * count * points], dtype="<f8")
    return names, values.reshape(points, count)


def _node_voltages(path, names, point):
    if not np.all(np.isfinite(point)):
        raise MeasureError(f"{path}: garbled point")
    return {name: float(value) for name, value in zip(names, point)
            if name.startswith("v(") and "#" not in name}


def settling_time(time, values, rate, window):
    """The first instant from which a node moves by less than rate (volts a second) over window.

    The window averages the solver's noise away. A node that never slows down that much gives the
    last instant of the run.
    """
    time, values = _series(time, values)
    if window <= 0:
        raise MeasureError(f"settling window must be positive, not {window}")
    for index, instant in enumerate(time):
        if instant + window > time[-1]:
            break
        later = np.interp(instant + window, time, values)
        if abs(later - values[index]) < rate * window:
            return float(instant)
    return float(time[-1])
