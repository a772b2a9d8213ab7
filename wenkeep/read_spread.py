"""Read margins of many mismatched copies of one column, trimmed at 27 C and 1.2 V."""

import math
import os
import re
from pathlib import Path

import numpy as np

from wenkeep import measure, spice, trim
from wenkeep.stimulus import ARRAY_LINE_FF, PERIOD_NS, Q_LOAD_FF, cell_levels, change_ns, clock_rise_ns

# One die gives every sample, and the bench prints the mean minus three sigma of the copies itself.
# The sense path that times SAE is trimmed and run once with the die's seed, and its word lines,
# write bitlines, SAE and precharge drive the copies as recorded waveforms, so the copies add no
# load to it and every copy sees exactly its edges. The copies run in groups of GROUP, each with a
# seed of its own, because one run of 200 copies had not finished after 55 minutes. Each copy is
# written out as its own instances, so it draws its own mismatch. signoff's samples would repeat
# the trim search once for every die, so the kit's mismatch sections are loaded here.
COPIES = 30
GROUP = 30
COPIES_VARIABLE = "WENKEEP_SPREAD_COPIES"
SEED = 1
SIGMAS = 3.0
MISMATCH_LIBRARIES = ("cornerMOShv", "cornerMOSlv", "cornerRES", "cornerCAP", "cornerHBT")

# the copies follow column 0 of the sense path
REFERENCE_COLUMN = trim.READ_COLUMNS[0]
SHARED_LINES = {"wwl0": "wwlc", "rwl0": "rwlc", "rwlb0": "rwlbc", f"wbl{REFERENCE_COLUMN}": "wblc",
                f"wblb{REFERENCE_COLUMN}": "wblbc", "sae": "saec", "pchb": "pchbc"}

# The fifteen unselected cells of a copy stand as one off read device of their total width and
# junction, with x at vss as the idle RWLB holds it. Together they leak under 0.1 pA at 0 C.
IDLE_DEVICE = "w=4.5u l=0.45u as=1.53p ad=1.53p ps=19.2u pd=19.2u"
# largest error of a recorded line against the sense path's own waveform
RECORD_TOLERANCE_V = 1e-3


def copy_count():
    text = os.environ.get(COPIES_VARIABLE, str(COPIES))
    try:
        count = int(text)
    except ValueError:
        raise spice.SimulationError(f"{COPIES_VARIABLE} must be a whole number, not {text!r}") from None
    if count < 2:
        raise spice.SimulationError(f"{COPIES_VARIABLE} must be 2 or more, not {count}")
    return count


def group_seed(group):
    return 1000 * SEED + group


def mismatch_header(folder, seed):
    """signoff's header with the kit's mismatch sections and the given seed, written into folder."""
    text = Path(spice.environment("SIGNOFF_HEADER")).read_text()
    hv_mismatch = r"(?im)^\.lib\s+\S*/cornerMOShv\.lib\s+\w+_mismatch\s*$"

    def section(match):
        name = match.group(3)
        return match.group(0) if name.lower().endswith("_mismatch") else f"{match.group(1)}{name}_mismatch"

    pattern = r"(?im)^(\.lib\s+\S*/(" + "|".join(MISMATCH_LIBRARIES) + r")\.lib\s+)(\w+)\s*$"
    text = re.sub(pattern, section, text)
    if not re.search(hv_mismatch, text):
        raise spice.SimulationError("the corner header has no hv MOS library to give its mismatch section")
    text = re.sub(r"(?im)^\.option\s+seed\s*=.*\n?", "", text)
    path = Path(folder) / f"mismatch_header_{seed}.spice"
    path.write_text(text.rstrip("\n") + f"\n.option seed={seed}\n")
    return path


def use_header(path):
    """Every later deck starts from this header."""
    os.environ["SIGNOFF_HEADER"] = str(path)


def copies(count):
    lines = []
    for index in range(count):
        rbl = f"rbls{index}"
        lines += [f"xs{index} wwlc rwlc rwlbc wblc wblbc {rbl} vdd 0 wk_bitcell",
                  f"xidle{index} {rbl} 0 0 0 sg13_hv_nmos {IDLE_DEVICE}",
                  f"cw_{rbl} {rbl} 0 {ARRAY_LINE_FF['rbl']:g}f",
                  f"xps{index} pchbc {rbl} vdd wk_precharge",
                  f"xss{index} {rbl} saec sos{index} qs{index} vdd 0 wk_sense",
                  f"cqs{index} qs{index} 0 {Q_LOAD_FF}f"]
    return lines


def drive(folder, code, temp, vdd, held):
    """The sense path's reads at the trimmed code, as sources for the lines that the copies share."""
    name = f"drive_{code}_{temp:g}C_{vdd:g}V"
    # the same starting guess for the periphery as the trim bench's reads, without which the
    # operating point at slow_n_fast_p, 0 C failed
    guess = trim.periphery_guess(folder, f"periphery_{code}_{temp:g}C_{vdd:g}V", code, temp, vdd)
    raw = spice.run(trim.transient_deck(code, temp, vdd, held, extra=SHARED_LINES, guess=guess), folder, name)
    wave = measure.load(raw, [f"v({line})" for line in SHARED_LINES])
    return [f"v{copy} {copy} 0 {recorded(wave['time'], wave[f'v({line})'])}" for line, copy in SHARED_LINES.items()]


def recorded(time, values, tolerance=RECORD_TOLERANCE_V, per_line=6):
    """A PWL source of a saved waveform, with the fewest points that keep it within tolerance.

    Every PWL point is a breakpoint that cuts the time step, so the flat stretches keep only their
    ends. Points closer than a femtosecond are dropped.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    kept, start = [0], 0
    while start < len(time) - 1:
        end = start + 1
        while end + 1 < len(time) and time[end + 1] - time[start] >= 1e-15:
            span = slice(start, end + 2)
            line = np.interp(time[span], time[[start, end + 1]], values[[start, end + 1]])
            if np.abs(line - values[span]).max() > tolerance:
                break
            end += 1
        if time[end] - time[start] >= 1e-15:
            kept.append(end)
        start = end
    points = [f"{time[index]:.12g} {values[index]:.6g}" for index in kept]
    rows = [" ".join(points[first:first + per_line]) for first in range(0, len(points), per_line)]
    return "pwl(\n+ " + "\n+ ".join(rows) + " )"


def spread_deck(count, code, temp, vdd, held, sources):
    stop = len(trim.CYCLES) * PERIOD_NS + 100
    saved = ["v(saec)"] + [f"v(rbls{index}) v(qs{index})" for index in range(count)]
    return "\n".join([
        f"wenkeep read spread, {count} column copies, trim code {code}",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        trim.supplies(vdd), *sources, *copies(count),
        *(cell_levels(f"xs{index}", held) for index in range(count)),
        ".save " + " ".join(saved),
        f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def trips(folder, count, temp, vdd, group):
    sensed = {f"xss{index}": (f"rbls{index}", f"sos{index}") for index in range(count)}
    name = f"spread_trip_{group}_{temp:g}C_{vdd:g}V"
    found = trim.dc_trips(folder, name, copies(count), sensed, temp, vdd)
    return [found[f"xss{index}"] for index in range(count)]


def margins(time, wave, count, code, vdd, trip):
    """Effective margin of every copy for each read, by stored bit, and the latch errors."""
    found = {0: [], 1: []}
    latch_errors = {0: 0, 1: 0}
    word = trim.START_WORD
    for index, cycle in enumerate(trim.CYCLES):
        if cycle.write:
            word = cycle.data
            continue
        stored = (word >> REFERENCE_COLUMN) & 1
        sae = measure.crossing(time, wave["v(saec)"], vdd / 2, "rise",
                               after=clock_rise_ns(index), before=change_ns(index + 1))
        for copy in range(count):
            bitline = measure.value_at(time, wave[f"v(rbls{copy})"], sae)
            margin = measure.margin(bitline, trip[copy], stored) * 1e3
            captured = measure.logic_level(measure.value_at(time, wave[f"v(qs{copy})"],
                                                            change_ns(index + 1) - 10), vdd)
            read = trim.Read(code, stored, margin, captured == stored, sae - clock_rise_ns(index), 0.0, 0.0)
            found[stored].append(read.effective_mv)
            latch_errors[stored] += not read.latch_right
    return found, latch_errors


def spread(folder, count, code, temp, vdd, held, die_header):
    """Trips, margins and latch errors of count copies, group by group after the die's own reads."""
    sources = drive(folder, code, temp, vdd, held)
    trip, found, latch_errors = [], {0: [], 1: []}, {0: 0, 1: 0}
    for group in range(math.ceil(count / GROUP)):
        size = min(GROUP, count - group * GROUP)
        use_header(mismatch_header(folder, group_seed(group)))
        group_trip = trips(folder, size, temp, vdd, group)
        name = f"spread_{group}_{code}_{temp:g}C_{vdd:g}V"
        raw = spice.run(spread_deck(size, code, temp, vdd, held, sources), folder, name)
        names = ["v(saec)"] + [f"v({node}{index})" for index in range(size) for node in ("rbls", "qs")]
        wave = measure.load(raw, names)
        margin, errors = margins(wave["time"] * 1e9, wave, size, code, vdd, group_trip)
        trip += group_trip
        for stored in (0, 1):
            found[stored] += margin[stored]
            latch_errors[stored] += errors[stored]
    use_header(die_header)
    return trip, found, latch_errors


def statistics(values):
    values = np.asarray(values, dtype=float)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, mean - SIGMAS * sigma, float(values.min())


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    temp = float(spice.environment("SIGNOFF_TEMP"))
    vdd = spice.corner_vdd()
    count = copy_count()
    die_header = mismatch_header(folder, SEED)
    use_header(die_header)

    code, _, _ = trim.search(folder)
    applied = min(code, trim.CODES[-1])
    held, _ = trim.settled(folder, temp, vdd)
    trip, found, latch_errors = spread(folder, count, applied, temp, vdd, held, die_header)

    print(f"trim_code = {code}")
    print(f"held1_settled_v = {held['q']:.3f}")
    print(f"copies = {count}")
    print(f"groups = {math.ceil(count / GROUP)}")
    print(f"trip_mean_v = {np.mean(trip):.4f}")
    print(f"trip_sigma_mv = {1e3 * np.std(trip, ddof=1):.2f}")
    for stored in (1, 0):
        mean, sigma, low, worst = statistics(found[stored])
        print(f"read{stored}_mean_mv = {mean:.1f}")
        print(f"read{stored}_sigma_mv = {sigma:.1f}")
        print(f"read{stored}_3sigma_mv = {low:.1f}")
        print(f"read{stored}_worst_mv = {worst:.1f}")
        print(f"read{stored}_latch_errors = {latch_errors[stored]}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "read_spread")
