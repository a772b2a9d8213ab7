"""Power-up of the whole macro through its pins, VDDH first and VDDH late, then a write and a read."""

from pathlib import Path

import numpy as np

from wenkeep import macro, measure, spice, trim
from wenkeep.stimulus import (BITS, Cycle, Q_LOAD_FF, TRIM_BITS, WORDS, change_ns, checkerboard,
                              macro_instance, pin_levels, pin_wire, pwl)

RAMP_NS = 1000.0
# one long pwl segment under a large maximum step stopped the solver during power-up
STAIR_NS = 10.0
# the second supply starts this long after the first
LAG_NS = 1000.0
# the host starts its first access this long after both supplies are up
QUIET_NS = 1000.0
START_NS = LAG_NS + RAMP_NS + QUIET_NS

ADDRESS = 5
ACCESSES = [Cycle(write=True, address=ADDRESS, data=checkerboard(ADDRESS)),
            Cycle(write=False, address=ADDRESS)]

# a write word line below vdd by more than this opens its access devices to the bitlines
OPEN_VOLTS = 0.5
BITLINE_TOLERANCE = 0.1

ORDERS = {"vddh_first": ("vddh", "vdd"), "vddh_late": ("vdd", "vddh")}
PREFIXES = {"vddh_first": "", "vddh_late": "late_"}


def staircase(level, start_ns):
    """A ramp from 0 V to level over RAMP_NS, as pwl points STAIR_NS apart."""
    steps = int(round(RAMP_NS / STAIR_NS))
    points = [(0.0, 0.0)] + [(start_ns + index * STAIR_NS, level * index / steps)
                             for index in range(steps + 1)]
    if start_ns == 0:
        points = points[1:]
    return "pwl(" + " ".join(f"{time:g}n {volts:.6g}" for time, volts in points) + ")"


def vdd_up_ns(order):
    """The end of the VDD ramp."""
    return RAMP_NS + (LAG_NS if ORDERS[order][1] == "vdd" else 0.0)


def supplies(vdd, order):
    first, second = ORDERS[order]
    levels = {"vdd": vdd, "vddh": vdd + spice.vddh_offset()}
    return "\n".join([f"v{first} {first} 0 {staircase(levels[first], 0.0)}",
                      f"v{second} {second} 0 {staircase(levels[second], LAG_NS)}"])


def pins(vdd, code):
    """Every input low behind 1 kOhm until START_NS, then a write and a read of ADDRESS.

    EN rises at the setup limit of the write, and TRIM takes its code with the other inputs.
    """
    lines = []
    for name, levels in pin_levels(ACCESSES, awake=False).items():
        shifted = [(0.0, 0)] + [(START_NS + time, level) for time, level in levels]
        lines.append(f"v{name} {name}_drive 0 {pwl(shifted, vdd)}")
        lines += pin_wire(name)
    for bit in range(TRIM_BITS):
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {pwl([(0.0, 0), (START_NS, (code >> bit) & 1)], vdd)}")
        lines += pin_wire(f"trim{bit}")
    lines += [f"cq{bit} q{bit} 0 {Q_LOAD_FF}f" for bit in range(BITS)]
    return "\n".join(lines)


def saved_nodes():
    nodes = ["vdd", "vddh", "clk"] + [f"q{bit}" for bit in range(BITS)]
    for line in ("wwl", "rwl"):
        nodes += [f"xmacro.{line}{row}" for row in range(WORDS)]
    for line in ("wbl", "wblb"):
        nodes += [f"xmacro.{line}{column}" for column in range(BITS)]
    return [f"v({node})" for node in nodes]


def deck(vdd, code, order):
    # Every node starts at 0 V without an operating point (uic). Started from the operating point
    # with every supply at 0 V, which is the same state, the run stopped with a timestep too small
    # on the EN pin at slow_n_fast_p as VDD passed 0.85 V.
    stop = START_NS + len(ACCESSES) * 1000.0 + 100
    return "\n".join([
        f"wenkeep power-up, {order.replace('_', ' ')}, trim code {code}",
        spice.header(), spice.OPTIONS, spice.netlist(), supplies(vdd, order), pins(vdd, code),
        macro_instance(), ".save " + " ".join(saved_nodes()),
        f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n uic", ".end", ""])


def open_word_lines(time, word_lines, supply, before):
    """Word lines that fall more than OPEN_VOLTS below the supply at any sample before an instant."""
    window = _window(time, np.min(time), before)
    supply = np.asarray(supply, dtype=float)
    count = 0
    for line in word_lines:
        line = np.asarray(line, dtype=float)
        if line.shape != supply.shape:
            raise measure.MeasureError("a word line and the supply differ in length")
        count += bool(np.any(line[window] < supply[window] - OPEN_VOLTS))
    return count


def bitline_errors(time, bitlines, supply, start, stop):
    """Bitlines that leave the supply by more than BITLINE_TOLERANCE of it between two instants."""
    window = _window(time, start, stop)
    supply = np.asarray(supply, dtype=float)
    count = 0
    for line in bitlines:
        line = np.asarray(line, dtype=float)
        if line.shape != supply.shape:
            raise measure.MeasureError("a bitline and the supply differ in length")
        away = np.abs(line[window] - supply[window]) > BITLINE_TOLERANCE * supply[window]
        count += bool(np.any(away))
    return count


def read_errors(time, q, instant, vdd, expected):
    """Q bits that differ from the expected word at an instant, an undecided bit counting as wrong."""
    if len(q) != BITS:
        raise measure.MeasureError(f"{len(q)} Q traces where the word has {BITS}")
    errors = 0
    for bit, trace in enumerate(q):
        volts = measure.value_at(time, trace, instant)
        try:
            errors += measure.logic_level(volts, vdd) != (expected >> bit) & 1
        except measure.MeasureError:
            errors += 1
    return errors


def _window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise measure.MeasureError("time must be a finite 1-d array of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} is outside the run, "
                                   f"{time[0]:g} to {time[-1]:g}")
    window = (time >= start) & (time < stop)
    if window.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples between {start:g} and {stop:g}")
    return window


def figures(raw, vdd, order):
    wave = measure.load(raw, saved_nodes())
    time = wave["time"] * 1e9
    supply = wave["v(vdd)"]
    word_lines = [wave[f"v(xmacro.wwl{row})"] for row in range(WORDS)]
    bitlines = [wave[f"v(xmacro.{line}{column})"] for line in ("wbl", "wblb") for column in range(BITS)]
    opened = open_word_lines(time, word_lines, supply, START_NS)
    wrong_bitlines = bitline_errors(time, bitlines, supply, vdd_up_ns(order), START_NS)

    # the accesses, on the time axis of the macro bench
    shifted = time - START_NS
    rows = macro.row_errors(shifted, wave, ACCESSES, vdd + spice.vddh_offset())
    q = [wave[f"v(q{bit})"] for bit in range(BITS)]
    errors = read_errors(shifted, q, change_ns(len(ACCESSES)) - 10, vdd, ACCESSES[0].data)
    return {"open_wwl": opened, "wbl_errors": wrong_bitlines, "bit_errors": errors + rows}


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    vdd = spice.corner_vdd()
    found, _, _ = trim.search(folder)
    code = min(found, trim.CODES[-1])
    results = {}
    for order in ORDERS:
        raw = spice.run(deck(vdd, code, order), folder, f"powerup_{order}")
        results[order] = figures(raw, vdd, order)

    print(f"trim_code = {found}")
    for order, values in results.items():
        for name, value in values.items():
            print(f"{PREFIXES[order]}{name} = {value}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "power-up")
