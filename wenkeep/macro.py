"""Whole-macro pattern run: trim search on the sense path, then 16 writes and 16 reads."""

import os
import sys
from pathlib import Path

from wenkeep import measure, spice, trim
from wenkeep.stimulus import (BITS, WORDS, Cycle, PERIOD_NS, array_state, change_ns, checkerboard,
                              clock_rise_ns, macro_instance, pin_sources)

# the write to this address moves A at its setup limit
LATE_ADDRESS = 8
# EN falls at its hold limit after the write to this address, which is read back later
ENABLE_DROP = WORDS - 1


def cycles(pattern):
    """Pattern 0 writes the checkerboard over its inverse, pattern 1 the inverse over it."""
    inverse = pattern == 1
    run = [Cycle(write=True, address=address, data=checkerboard(address, inverse),
                 late_address=address == LATE_ADDRESS, drop_enable=address == ENABLE_DROP)
           for address in range(WORDS)]
    run += [Cycle(write=False, address=address) for address in range(WORDS)]
    return run


def start_words(pattern):
    return [checkerboard(address, inverse=pattern == 0) for address in range(WORDS)]


def circuit(run, vdd, code):
    return "\n".join([f"vdd vdd 0 {vdd:g}", f"vddh vddh 0 {vdd + spice.vddh_offset():g}",
                      pin_sources(run, vdd, code), macro_instance()])


def periphery_levels(run, vdd, code, folder):
    """Operating point of the periphery with the cells taken out.

    With only the cells held by .ic, the operating point of the whole macro ran for over eight
    minutes, so the periphery gets its own operating point first and passes it on as a guess.
    """
    deck = "\n".join([
        "wenkeep macro periphery, operating point", spice.header(), spice.OPTIONS,
        spice.netlist(empty_array=True), circuit(run, vdd, code), ".op", ".end", ""])
    return spice.starting_levels(measure.operating_point(spice.run(deck, folder, "periphery")))


def deck(run, words, vdd, code, guess):
    stop = len(run) * PERIOD_NS + 100
    saved = ["clk"] + [f"q{bit}" for bit in range(BITS)]
    saved += [f"xmacro.wwl{row}" for row in range(WORDS)] + [f"xmacro.rwl{row}" for row in range(WORDS)]
    saved += cell_nodes()
    return "\n".join([
        f"wenkeep macro, {len(run)} cycles at trim code {code}",
        spice.header(), spice.OPTIONS, spice.netlist(), circuit(run, vdd, code),
        array_state(words, vdd), guess,
        ".save " + " ".join(f"v({name})" for name in saved),
        f".tran 10n {stop:g}n", ".end", ""])


def cell_nodes():
    return [f"xmacro.xarray.xc{row}_{bit}.q" for row in range(WORDS) for bit in range(BITS)]


def start_errors(wave, words, vdd):
    """Cells whose operating point does not hold the intended starting word."""
    errors = 0
    for row in range(WORDS):
        for bit in range(BITS):
            held = wave[f"v(xmacro.xarray.xc{row}_{bit}.q)"][0] > vdd / 2
            errors += held != bool(words[row] >> bit & 1)
    return errors


def moved(time, values, start, stop, level, edge):
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise measure.MeasureError(f"no samples between {start} and {stop} ns")
    return bool(values[window].min() < level) if edge == "fall" else bool(values[window].max() > level)


def row_errors(time, wave, run, vddh):
    """Word lines that move out of turn, or fail to move, one error each."""
    errors = 0
    for index, cycle in enumerate(run):
        start, stop = clock_rise_ns(index), change_ns(index + 1)
        for row in range(WORDS):
            selected = row == cycle.address
            wrote = moved(time, wave[f"v(xmacro.wwl{row})"], start, stop, vddh / 2, "fall")
            read = moved(time, wave[f"v(xmacro.rwl{row})"], start, stop, vddh / 2, "rise")
            errors += wrote != (selected and cycle.write)
            errors += read != (selected and not cycle.write)
    return errors


def read_results(time, wave, run, words, vdd):
    """Bit errors of the reads and the slowest clock-to-Q of the bits that change."""
    memory = list(words)
    expected, read, access = [], [], []
    q = [wave[f"v(q{bit})"] for bit in range(BITS)]
    for index, cycle in enumerate(run):
        if cycle.write:
            memory[cycle.address] = cycle.data
            continue
        rise = clock_rise_ns(index)
        clock = measure.crossing(time, wave["v(clk)"], vdd / 2, "rise", after=rise - 20, before=rise + 20)
        after = measure.word_at(time, q, change_ns(index + 1) - 10, vdd)
        expected.append(memory[cycle.address])
        read.append(after)
        for bit in range(BITS):
            # the latches start wherever the operating point left them, so an undecided bit
            # before the first read gives no access time
            previous = measure.value_at(time, q[bit], rise)
            if abs(previous - vdd / 2) < 0.1 * vdd:
                continue
            if int(previous > vdd / 2) != after >> bit & 1:
                edge = "rise" if after >> bit & 1 else "fall"
                access.append(measure.crossing(time, q[bit], vdd / 2, edge, after=clock,
                                               before=change_ns(index + 1)) - clock)
    if not access:
        raise measure.MeasureError("no read changed Q, so no access time was measured")
    return measure.bit_errors(expected, read, width=BITS), max(access)


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    pattern = int(float(spice.environment("SIGNOFF_PATTERN")))
    vdd = spice.corner_vdd()
    found, _ = trim.search(folder)
    code = min(found, trim.CODES[-1])

    run, words = cycles(pattern), start_words(pattern)
    if "SIGNOFF_CYCLES" in os.environ:
        # a short run for timing the bench: the first writes and the reads of the same words
        half = int(float(os.environ["SIGNOFF_CYCLES"])) // 2
        run = run[:half] + run[WORDS:WORDS + half]
    guess = periphery_levels(run, vdd, code, folder)
    raw = spice.run(deck(run, words, vdd, code, guess), folder, "macro")
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]
    names += [f"v(xmacro.wwl{row})" for row in range(WORDS)] + [f"v(xmacro.rwl{row})" for row in range(WORDS)]
    wave = measure.load(raw, names + [f"v({node})" for node in cell_nodes()])
    time = wave["time"] * 1e9
    if start_errors(wave, words, vdd):
        raise measure.MeasureError(f"{start_errors(wave, words, vdd)} cells did not start from the pattern")
    bit_errors, access = read_results(time, wave, run, words, vdd)
    rows = row_errors(time, wave, run, vdd + spice.vddh_offset())

    print(f"trim_code = {found}")
    print(f"data_errors = {bit_errors}")
    print(f"row_select_errors = {rows}")
    print(f"bit_errors = {bit_errors + rows}")
    print(f"read_access_ns = {access:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        sys.exit(1)
