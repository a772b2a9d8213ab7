"""Host asleep: EN low while the other pins glitch and then float, then the cells checked and two words read."""

import random
from pathlib import Path

import numpy as np

from wenkeep import macro, measure, spice, trim
from wenkeep.stimulus import (ADDRESS_BITS, BITS, EDGE_NS, PERIOD_NS, PIN_WIRE_FF, Q_LOAD_FF, TRIM_BITS,
                              WORDS, Cycle, array_state, checkerboard, macro_instance, pin_levels, pin_wire,
                              pwl)

SEED = 20
GLITCHES = 6
# Glitch edges fall on a 40 ns grid, so several pins switch at once. Every distinct edge instant
# costs the solver a burst of time points, and on a 10 ns grid the same glitches took about three
# times as many.
GLITCH_GRID_NS = 40.0
GLITCH_START_NS = 200.0
GLITCH_STOP_NS = 1000.0
# the host drivers pass through mid-supply as they power down, the worst level for an input
RELEASE_NS = 1100.0
GLITCH_RUN_NS = 1200.0
FLOAT_NS = 3000.0
SETTLE_NS = 1000.0
FLOAT_OHMS = "1G"
# a cell keeps its word while its high node leads the other by this share of VDD
KEPT_SHARE = 0.3
# the first and last words, read back to show that the macro wakes up
WAKE_READS = (0, WORDS - 1)

GLITCHING = (["clk", "we"] + [f"a{bit}" for bit in range(ADDRESS_BITS)] + [f"d{bit}" for bit in range(BITS)]
             + [f"trim{bit}" for bit in range(TRIM_BITS)])


def start_words():
    return [checkerboard(address) for address in range(WORDS)]


def glitch_levels(seed=SEED):
    """Per glitching pin, its start level and GLITCHES toggles at fixed-seed instants, then mid-supply."""
    chance = random.Random(seed)
    slots = int((GLITCH_STOP_NS - GLITCH_START_NS) / GLITCH_GRID_NS)
    pins = {}
    for name in GLITCHING:
        level = chance.randint(0, 1)
        levels = [(0.0, level)]
        for slot in sorted(chance.sample(range(slots), GLITCHES)):
            level = 1 - level
            levels.append((GLITCH_START_NS + slot * GLITCH_GRID_NS, level))
        levels.append((RELEASE_NS, 0.5))
        pins[name] = levels
    return pins


def supplies(vdd):
    return f"vdd vdd 0 {vdd:g}\nvddh vddh 0 {vdd + spice.vddh_offset():g}"


def q_loads():
    return "\n".join(f"cq{bit} q{bit} 0 {Q_LOAD_FF}f" for bit in range(BITS))


def enable_low():
    return "\n".join(["ven en_drive 0 0"] + pin_wire("en"))


def glitch_sources(vdd):
    lines = [enable_low()]
    for name, levels in glitch_levels().items():
        lines.append(f"v{name} {name}_drive 0 {pwl(levels, vdd)}")
        lines += pin_wire(name)
    return "\n".join(lines + [q_loads()])


def floating_pins(vdd):
    """Each glitching pin keeps only its wire, and a high resistance to mid-supply sets its level."""
    lines = [enable_low(), f"vhalf half 0 {vdd / 2:g}"]
    for name in GLITCHING:
        lines += [f"cw_{name} {name} 0 {PIN_WIRE_FF}f",
                  f"rfloat_{name} {name} half {FLOAT_OHMS}"]
    return "\n".join(lines + [q_loads()])


def wake_reads():
    return [Cycle(write=False, address=address) for address in WAKE_READS]


def driven_pins(vdd, code, state):
    """The host drives every pin again from where it floated, then EN rises at its setup limit."""
    lines = []
    for name, levels in pin_levels(wake_reads(), awake=False).items():
        lines.append(f"v{name} {name}_drive 0 {pwl(resumed(levels, state, name, vdd), vdd)}")
        lines += pin_wire(name)
    for bit in range(TRIM_BITS):
        name = f"trim{bit}"
        levels = resumed([(0.0, (code >> bit) & 1)], state, name, vdd)
        lines.append(f"v{name} {name}_drive 0 {pwl(levels, vdd)}")
        lines += pin_wire(name)
    return "\n".join(lines + [q_loads()])


def resumed(levels, state, name, vdd):
    """Pin levels whose first edge starts at the pin's floating voltage."""
    key = f"v({name})"
    if key not in state:
        raise measure.MeasureError(f"no floating level of pin {name}")
    start = [(0.0, state[key] / vdd), (EDGE_NS, levels[0][1])]
    if len(levels) > 1 and levels[1][0] <= 2 * EDGE_NS:
        raise measure.MeasureError(f"pin {name} moves before the host has driven it")
    return start + levels[1:]


def periphery_point(vdd, folder):
    """Operating point of the periphery with the cells taken out, as in the macro bench."""
    deck = "\n".join([
        "wenkeep host sleep periphery, operating point", spice.header(), spice.OPTIONS,
        spice.netlist(empty_array=True), supplies(vdd), glitch_sources(vdd), macro_instance(),
        ".op", ".end", ""])
    return measure.operating_point(spice.run(deck, folder, "periphery"))


def circuit_nodes(periphery):
    """Every node that the next deck starts from: the periphery's and every node of every cell.

    Saving these alone keeps the model's inner nodes, over ten times as many, out of the raw file.
    """
    cells = [f"v(xmacro.xarray.xc{row}_{column}.{node})"
             for row in range(WORDS) for column in range(BITS) for node in trim.CELL_NODES]
    return list(periphery) + cells


def saved(names):
    names = list(names)
    return "\n".join(".save " + " ".join(names[index:index + 40]) for index in range(0, len(names), 40))


def glitch_deck(vdd, start, nodes):
    return "\n".join([
        "wenkeep host sleep, pins glitching with en low", spice.header(), spice.OPTIONS, spice.netlist(),
        supplies(vdd), glitch_sources(vdd), macro_instance(), start, saved(nodes),
        f".tran 1n {GLITCH_RUN_NS:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def float_deck(vdd, state):
    kept = carried(state)
    return "\n".join([
        "wenkeep host sleep, pins floating with en low", spice.header(), spice.OPTIONS, spice.netlist(),
        supplies(vdd), floating_pins(vdd), macro_instance(), spice.initial_conditions(kept),
        saved(list(kept) + ["i(vdd)", "i(vddh)"]),
        f".tran 1n {FLOAT_NS:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def read_deck(vdd, code, state):
    stop = len(wake_reads()) * PERIOD_NS + 100
    return "\n".join([
        f"wenkeep host sleep, reads after waking at trim code {code}", spice.header(), spice.OPTIONS,
        spice.netlist(), supplies(vdd), driven_pins(vdd, code, state), macro_instance(),
        spice.initial_conditions(carried(state)),
        ".save " + " ".join(f"v({name})" for name in macro.saved_nodes()),
        f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def carried(state):
    """Node voltages that the next deck also has: the macro, its pins and the Q loads."""
    return {name: volts for name, volts in state.items()
            if not name.endswith("_drive)") and name != "v(half)"}


def average_current(time, currents, start, stop):
    """Mean of the summed currents between two instants, by the trapezoid rule."""
    if not currents:
        raise measure.MeasureError("no supply currents to average")
    time = np.asarray(time, dtype=float)
    if not (np.isfinite(start) and np.isfinite(stop)) or not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"averaging window {start:g} to {stop:g} is outside the run")
    total = np.zeros_like(time)
    for current in currents:
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise measure.MeasureError("a supply current is garbled or differs in length from time")
        total = total + current
    inside = (time > start) & (time < stop)
    instants = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(instants, time, total)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(instants)) / 2 / (stop - start))


def moved_lines(time, wave, start, stop, vddh):
    """Word lines that open at any time between two instants."""
    count = 0
    for row in range(WORDS):
        count += macro.moved(time, wave[f"v(xmacro.wwl{row})"], start, stop, vddh / 2, "fall")
        count += macro.moved(time, wave[f"v(xmacro.rwl{row})"], start, stop, vddh / 2, "rise")
    return count


def disturbed_cells(state, words, vdd):
    """Cells whose two storage nodes no longer hold their word with the high node well ahead."""
    count = 0
    for row, word in enumerate(words):
        for column in range(BITS):
            cell = f"v(xmacro.xarray.xc{row}_{column}"
            try:
                q, qb = state[f"{cell}.q)"], state[f"{cell}.qb)"]
            except KeyError as missing:
                raise measure.MeasureError(f"no storage node {missing} in the floated state") from None
            lead = q - qb if word >> column & 1 else qb - q
            count += lead < KEPT_SHARE * vdd
    return count


def word_lines(raw):
    names = [f"v(xmacro.{line}{row})" for line in ("wwl", "rwl") for row in range(WORDS)]
    return measure.load(raw, names)


def sleep_and_read(folder, vdd, code):
    """Disturbed cells, stray word lines, floating current and the wake-up reads at one trim code."""
    vddh = vdd + spice.vddh_offset()
    words = start_words()
    periphery = periphery_point(vdd, folder)
    start = "\n".join([array_state(words, vdd), spice.starting_levels(periphery)])
    glitched = spice.run(glitch_deck(vdd, start, circuit_nodes(periphery)), folder, "glitch")
    macro.check_start(glitched, words, vdd)
    lines = word_lines(glitched)
    stray = moved_lines(lines["time"] * 1e9, lines, 0.0, GLITCH_RUN_NS, vddh)

    floated = spice.run(float_deck(vdd, measure.final_state(glitched)), folder, "float")
    lines = word_lines(floated)
    stray += moved_lines(lines["time"] * 1e9, lines, 0.0, FLOAT_NS, vddh)
    supply = measure.load(floated, ["i(vdd)", "i(vddh)"])
    # a supply that delivers current counts it as negative
    float_na = -average_current(supply["time"] * 1e9, [supply["i(vdd)"], supply["i(vddh)"]],
                                SETTLE_NS, FLOAT_NS) * 1e9

    state = measure.final_state(floated)
    disturbed = disturbed_cells(state, words, vdd)
    raw = spice.run(read_deck(vdd, code, state), folder, "reads")
    data_errors, rows, access = macro.checked(raw, wake_reads(), words, vdd)
    return {"disturbed_cells": disturbed, "opened_word_lines": stray, "data_errors": data_errors,
            "row_select_errors": rows + stray,
            "bit_errors": disturbed + data_errors + rows + stray, "float_na": float_na,
            "read_access_ns": access}


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    found, _, _ = trim.search(folder)
    results = sleep_and_read(folder, spice.corner_vdd(), min(found, trim.CODES[-1]))

    print(f"trim_code = {found}")
    for name in ("disturbed_cells", "opened_word_lines", "data_errors", "row_select_errors", "bit_errors"):
        print(f"{name} = {results[name]}")
    print(f"float_na = {results['float_na']:.4g}")
    print(f"read_access_ns = {results['read_access_ns']:.2f}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "host sleep")
