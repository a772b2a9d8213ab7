"""Whole-macro pattern run: trim search on the sense path, then 16 writes and 16 reads."""

from pathlib import Path

from wenkeep import measure, spice, trim
from wenkeep.stimulus import (BITS, Q_LOAD_FF, TRIM_BITS, WORDS, Cycle, PERIOD_NS, array_state,
                              change_ns, checkerboard, clock_rise_ns, macro_instance, pin_levels,
                              pin_sources, pin_wire)

# the write to this address moves A at its setup limit
LATE_ADDRESS = 8
# EN falls at its hold limit after the write to this address, which is read back later
ENABLE_DROP = WORDS - 1
SLEEP_S = 10.0


def writes(pattern):
    """Pattern 0 writes the checkerboard over its inverse, pattern 1 the inverse over it."""
    inverse = pattern == 1
    return [Cycle(write=True, address=address, data=checkerboard(address, inverse),
                  late_address=address == LATE_ADDRESS, drop_enable=address == ENABLE_DROP)
            for address in range(WORDS)]


def reads():
    return [Cycle(write=False, address=address) for address in range(WORDS)]


def cycles(pattern):
    return writes(pattern) + reads()


def start_words(pattern):
    return [checkerboard(address, inverse=pattern == 0) for address in range(WORDS)]


def supplies(vdd):
    return f"vdd vdd 0 {vdd:g}\nvddh vddh 0 {vdd + spice.vddh_offset():g}"


def circuit(run, vdd, code, awake=True):
    return "\n".join([supplies(vdd), pin_sources(run, vdd, code, awake), macro_instance()])


def held_pins(state):
    """Pin drivers held where a run left them, for the sleep."""
    lines = []
    for name in sorted(state):
        if name.endswith("_drive)"):
            pin = name[2:-len("_drive)")]
            lines += [f"v{pin} {pin}_drive 0 {state[name]:.6g}"] + pin_wire(pin)
    lines += [f"cq{bit} q{bit} 0 {Q_LOAD_FF}f" for bit in range(BITS)]
    return "\n".join(lines)


def periphery_levels(circuit_text, folder, name="periphery"):
    """Operating point of the periphery with the cells taken out.

    With only the cells held by .ic, the operating point of the whole macro ran for over eight
    minutes, so the periphery gets its own operating point first and passes it on as a guess.
    """
    deck = "\n".join([
        "wenkeep macro periphery, operating point", spice.header(), spice.OPTIONS,
        spice.netlist(empty_array=True), circuit_text, ".op", ".end", ""])
    return spice.starting_levels(measure.operating_point(spice.run(deck, folder, name)))


def saved_nodes():
    saved = ["clk"] + [f"q{bit}" for bit in range(BITS)]
    saved += [f"xmacro.wwl{row}" for row in range(WORDS)] + [f"xmacro.rwl{row}" for row in range(WORDS)]
    return saved + cell_nodes()


def state_nodes():
    """Every node of every cell, and the pin drivers, which are what a later deck starts from.

    The periphery is not kept, because with EN low and the clock stopped its own operating point
    is where the writes leave it.
    """
    pins = list(pin_levels(writes(0))) + [f"trim{bit}" for bit in range(TRIM_BITS)]
    nodes = [cell(row, bit, node) for row in range(WORDS) for bit in range(BITS) for node in trim.CELL_NODES]
    return nodes + [f"{pin}_drive" for pin in pins]


def deck(title, run, vdd, code, start, awake=True, keep_state=False):
    """An active run at the bench's options; keep_state saves what the next deck starts from."""
    stop = len(run) * PERIOD_NS + (300 if keep_state else 100)
    saved = saved_nodes() + (state_nodes() if keep_state else [])
    return "\n".join([
        f"wenkeep macro, {title} at trim code {code}",
        spice.header(), spice.OPTIONS, spice.netlist(), circuit(run, vdd, code, awake), start,
        ".save " + " ".join(f"v({name})" for name in dict.fromkeys(saved)),
        f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def sleep_deck(vdd, state, guess):
    """EN low and the clock stopped for SLEEP_S, from the cells where the writes left them.

    Only the last stretch is saved, because the reads start from the state at its end.
    """
    return "\n".join([
        f"wenkeep macro, {SLEEP_S:g} s asleep", spice.header(), spice.LEAKAGE_OPTIONS,
        spice.netlist(), supplies(vdd), held_pins(state), macro_instance(),
        spice.initial_conditions(cells_only(state)), guess,
        ".save " + " ".join(f"v({name})" for name in state_nodes()),
        f".tran 1m {SLEEP_S:g} {SLEEP_S - 0.2:g} 200m", ".end", ""])


def cells_only(state):
    return {name: volts for name, volts in state.items() if name.startswith("v(xmacro.xarray.")}


def cell(row, bit, node):
    return f"xmacro.xarray.xc{row}_{bit}{spice.array_separator()}{node}"


def cell_nodes():
    return [cell(row, bit, "q") for row in range(WORDS) for bit in range(BITS)]


def start_errors(wave, words, vdd):
    """Cells whose operating point does not hold the intended starting word."""
    errors = 0
    for row in range(WORDS):
        for bit in range(BITS):
            held = wave[f"v({cell(row, bit, 'q')})"][0] > vdd / 2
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


def check_start(raw, words, vdd):
    """Fails a run whose cells did not start from the intended words."""
    wave = measure.load(raw, [f"v({node})" for node in cell_nodes()])
    wrong = start_errors(wave, words, vdd)
    if wrong:
        raise measure.MeasureError(f"{wrong} cells did not start from the pattern")


def checked(raw, run, words, vdd):
    """Bit errors, row-select errors and access of one active run."""
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]
    names += [f"v(xmacro.wwl{row})" for row in range(WORDS)] + [f"v(xmacro.rwl{row})" for row in range(WORDS)]
    wave = measure.load(raw, names + [f"v({node})" for node in cell_nodes()])
    time = wave["time"] * 1e9
    rows = row_errors(time, wave, run, vdd + spice.vddh_offset())
    if not any(not cycle.write for cycle in run):
        return 0, rows, None
    bit_errors, access = read_results(time, wave, run, words, vdd)
    return bit_errors, rows, access


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    pattern = int(float(spice.environment("SIGNOFF_PATTERN")))
    vdd = spice.corner_vdd()
    found, _, _ = trim.search(folder)
    code = min(found, trim.CODES[-1])
    words = start_words(pattern)
    written = [cycle.data for cycle in writes(pattern)]

    if pattern == 0:
        run = cycles(pattern)
        guess = periphery_levels(circuit(run, vdd, code), folder)
        raw = spice.run(deck("write and read", run, vdd, code, array_state(words, vdd, spice.array_separator()) + "\n" + guess),
                        folder, "macro")
        check_start(raw, words, vdd)
        data_errors, rows, access = checked(raw, run, words, vdd)
    else:
        # writes, then a sleep with EN low and the clock stopped, then the reads
        run = writes(pattern)
        guess = periphery_levels(circuit(run, vdd, code), folder)
        raw = spice.run(deck("writes", run, vdd, code, array_state(words, vdd, spice.array_separator()) + "\n" + guess,
                             keep_state=True), folder, "writes")
        check_start(raw, words, vdd)
        _, write_rows, _ = checked(raw, run, words, vdd)
        written_state = measure.final_state(raw)
        held = "\n".join([supplies(vdd), held_pins(written_state), macro_instance()])
        asleep = spice.run(sleep_deck(vdd, written_state, periphery_levels(held, folder, "asleep")),
                           folder, "sleep")
        start = spice.initial_conditions(cells_only(measure.final_state(asleep)))
        waking = circuit(reads(), vdd, code, awake=False)
        start += "\n" + periphery_levels(waking, folder, "waking")
        raw = spice.run(deck("reads after sleep", reads(), vdd, code, start, awake=False), folder, "reads")
        data_errors, read_rows, access = checked(raw, reads(), written, vdd)
        rows = write_rows + read_rows

    report(found, data_errors, rows, access)
    return 0


def report(code, data_errors, rows, access):
    print(f"trim_code = {code}")
    print(f"data_errors = {data_errors}")
    print(f"row_select_errors = {rows}")
    print(f"bit_errors = {data_errors + rows}")
    print(f"read_access_ns = {access:.2f}")


if __name__ == "__main__":
    spice.bench(main, "macro")
