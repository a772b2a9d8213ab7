"""Sense-enable trim: the search at 27 C and 1.2 V and the read margin at the corner."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from wenkeep import measure, spice
from wenkeep.stimulus import (ARRAY_LINE_FF, Cycle, PERIOD_NS, cell_levels, cell_state, change_ns, clock_rise_ns,
                              pin_sources)

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
CODES = range(8)
MID_CODE = 3
MARGIN_MV = 100.0
COLUMNS = 16
ROWS = 16
# gate load of the fourteen cells of row 0 that the sense path leaves out (fF)
MISSING_CELLS_FF = {"wwl": 21.8, "rwl": 9.8, "rwlb": 9.8}
# the word line devices count as conducting above this gate voltage
OVERLAP_VOLTS = 0.5

# Each sense inverter's trip is its DC transfer crossing VDD/2. A forced ramp in the transient
# trips about 0.1 V late at slow, 0 C, where the inverter's output moves at nanoamperes near its
# trip, and a DC sweep of the whole sense path spent minutes on its operating point. The sweep deck
# therefore keeps the sense inverters alone and puts an idle device, all terminals at vss, in place
# of every other device, in the same order with the same model and sizes, so that each draws the
# same mismatch as in the reads.
TRIP_SHARES = (0.30, 0.85)
TRIP_STEP_V = 1e-3
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# a held 1 has settled once it moves by less than this over the window, or at the time limit
SETTLED_VOLTS_PER_S = 1e-3
SETTLE_WINDOW_S = 10.0
SETTLE_LIMIT_S = 100.0
CELL_NODES = ("q", "qb", "hq", "hqb", "fq", "fqb", "x")

# Row 0 of both read columns starts as a held 1 that has settled, the worst data for a read 1,
# and the write between the two reads leaves a fresh 0 there, the worst data for a read 0. In the
# rows that are not read, column 0 holds 0 and column 1 holds 1.
READ_COLUMNS = (0, 1)
IDLE_ROW_DATA = {0: 0, 1: 1}
START_WORD = 0b11
CYCLES = [Cycle(write=False, address=0), Cycle(write=True, address=0, data=0b00),
          Cycle(write=False, address=0)]


@dataclass
class Read:
    code: int
    stored: int
    margin_mv: float
    latch_right: bool
    sae_ns: float
    sag_mv: float
    overlap_ns: float

    @property
    def effective_mv(self):
        """A read whose latch took the wrong value counts as no margin at all."""
        return self.margin_mv if self.latch_right else min(self.margin_mv, 0.0)

    @property
    def passed(self):
        return self.effective_mv >= MARGIN_MV


def sense_path():
    """Control, decoder, row 0 and the replica path as in wk_macro, with two full columns.

    The other fourteen columns keep their precharge devices on pchb, and the missing row drivers,
    cells, sense cells and write drivers stand as estimated capacitance.
    """
    lines = [
        "xcontrol clk en we a0 a1 a2 a3 sae rwlr wwlr ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc weh reh pchb "
        "wbe vdd vddh 0 wk_control",
        "xdecoder ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc " + " ".join(f"sel{row}" for row in range(ROWS))
        + " selr vdd 0 wk_row_decoder",
        "xdriver0 sel0 weh reh wwl0 rwl0 rwlb0 vdd vddh 0 wk_row_driver",
        "xdriverr selr weh reh wwlr rwlr rwlbr vdd vddh 0 wk_row_driver",
        "xreplica wwlr rwlr rwlbr rblr vdd 0 wk_replica",
        "xprechargeR pchb rblr vdd wk_precharge",
        "xdetector rblr 0 det detq vdd 0 wk_sense",
        "xdelay det en trim0 trim1 trim2 sae vdd 0 wk_se_delay",
    ]
    for column in range(COLUMNS):
        if column in READ_COLUMNS:
            lines.append(f"xc0_{column} wwl0 rwl0 rwlb0 wbl{column} wblb{column} rbl{column} vdd 0 wk_bitcell")
            for row in range(1, ROWS):
                lines.append(f"xc{row}_{column} vddh 0 vddh wbl{column} wblb{column} rbl{column} vdd 0 wk_bitcell")
            lines.append(f"xwrite{column} d{column} en wbe wbl{column} wblb{column} vdd 0 wk_write_driver")
            lines += [f"cw_{line}{column} {line}{column} 0 {ARRAY_LINE_FF[line]:g}f" for line in ("wbl", "wblb")]
            lines.append(f"xsense{column} rbl{column} sae so{column} q{column} vdd 0 wk_sense")
        lines.append(f"cw_rbl{column} rbl{column} 0 {ARRAY_LINE_FF['rbl']:g}f")
        lines.append(f"xprecharge{column} pchb rbl{column} vdd wk_precharge")

    # the array's extracted wiring, fourteen missing cells on row 0, fifteen missing row drivers on
    # the global enables, fourteen missing write drivers on wbe and sense cells on sae (1.5 fF each)
    lines += [f"cw_{line}0 {line}0 0 {ARRAY_LINE_FF[line] + load:g}f" for line, load in MISSING_CELLS_FF.items()]
    lines += ["cw_weh weh 0 40f", "cw_reh reh 0 40f"]
    lines += [f"cw_{name} {name} 0 20f" for name in
              ("ag0", "ag1", "ag2", "ag3", "agb0", "agb1", "agb2", "agb3", "acc")]
    lines += ["cw_pchb pchb 0 25f", "cw_sae sae 0 46f", "cw_wbe wbe 0 80f"]
    return "\n".join(lines)


def initial_state(vdd, held):
    lines = []
    for column in READ_COLUMNS:
        for row in range(ROWS):
            if row == 0:
                lines.append(cell_levels(f"xc0_{column}", held))
            else:
                lines.append(cell_state(f"xc{row}_{column}", IDLE_ROW_DATA[column], vdd))
    return "\n".join(lines)


def supplies(vdd):
    return f"vdd vdd 0 {vdd:g}\nvddh vddh 0 {vdd + spice.vddh_offset():g}"


def settle_deck(temp, vdd):
    """One cell holding 1 in standby: word lines off, both write bitlines and rbl at vdd."""
    return "\n".join([
        "wenkeep held 1 in standby",
        spice.header(temp=temp, vdd=vdd), spice.LEAKAGE_OPTIONS, spice.netlist(levels=()),
        supplies(vdd), "xcell vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell", cell_state("xcell", 1, vdd),
        ".save " + " ".join(f"v(xcell.{node})" for node in CELL_NODES),
        f".tran 1m {SETTLE_LIMIT_S:g} 0 1", ".end", ""])


def settled(folder, temp, vdd):
    """Every node of a held 1 where it has settled, and the time that took."""
    name = f"settle_{temp:g}C_{vdd:g}V"
    names = [f"v(xcell.{node})" for node in CELL_NODES]
    wave = measure.load(spice.run(settle_deck(temp, vdd), folder, name), names)
    instant = measure.settling_time(wave["time"], wave["v(xcell.q)"], SETTLED_VOLTS_PER_S,
                                     SETTLE_WINDOW_S)
    levels = {node: measure.value_at(wave["time"], wave[f"v(xcell.{node})"], instant) for node in CELL_NODES}
    return levels, instant


def transient_deck(code, temp, vdd, held, extra=(), guess=""):
    stop = len(CYCLES) * PERIOD_NS + 100
    saved = ["clk", "sae", "rwl0", "rwlb0"] + [f"rbl{column}" for column in READ_COLUMNS]
    saved += [f"q{column}" for column in READ_COLUMNS]
    saved = list(dict.fromkeys(saved + list(extra)))
    return "\n".join([
        f"wenkeep sense path, trim code {code}",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), pin_sources(CYCLES, vdd, code, outputs=READ_COLUMNS), sense_path(), initial_state(vdd, held),
        guess, ".save " + " ".join(f"v({name})" for name in saved),
        f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def periphery_guess(folder, name, code, temp, vdd):
    """Operating point of the sense path with its bitcells taken out, as .nodeset lines.

    With only the cells held by .ic, the operating point of the sense path at slow_n_fast_p, 0 C
    failed on the row driver's level shifter, and ngspice's fallback dropped the held 1.
    """
    periphery = "\n".join(line for line in sense_path().splitlines() if not re.match(r"xc\d+_\d+ ", line))
    deck = "\n".join([
        f"wenkeep sense path without its cells, trim code {code}, operating point",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), pin_sources(CYCLES, vdd, code, outputs=READ_COLUMNS), periphery, ".op", ".end", ""])
    return spice.starting_levels(measure.operating_point(spice.run(deck, folder, name)))


def subcircuits():
    """Ports and instance lines of every subcircuit that the decks include, by name."""
    files = [line.split(None, 1)[1].strip() for line in spice.netlist(levels=()).splitlines()
             if line.lower().startswith(".include")]
    cells, name = {}, None
    for path in files:
        for line in Path(path).read_text().splitlines():
            words = uncommented(line).split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword.startswith("+"):
                raise spice.SimulationError(f"{path}: continuation lines are not read here")
            if keyword == ".subckt":
                name = words[1].lower()
                cells[name] = ([word.lower() for word in words[2:]], [])
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                cells[name][1].append(words)
    return cells


def uncommented(line):
    """A netlist line without its comment: a whole line from *, or the rest after $ or ;."""
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r"\s[$;]", line, maxsplit=1)[0]


def devices(lines, cells, prefix="", nodes=None):
    """The kit's devices under instance lines, in netlist order: (path, model, nodes, sizes)."""
    for words in lines:
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = [word for word in words[1:] if "=" in word]
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        model, terminals = terminals[-1], terminals[:-1]
        path = prefix + words[0].lower()
        mapped = [nodes.get(node, node if node == "0" else f"{prefix}{node}") if prefix else node
                  for node in terminals]
        if model in KIT_DEVICES:
            if any("{" in size for size in sizes):
                raise spice.SimulationError(f"{path}: sizes given by expression are not read here")
            yield path, model, mapped, sizes
        elif model in cells:
            ports, body = cells[model]
            if sizes or len(ports) != len(mapped):
                raise spice.SimulationError(f"{path}: instance does not match subcircuit {model}")
            yield from devices(body, cells, path + ".", dict(zip(ports, mapped)))
        else:
            raise spice.SimulationError(f"{path}: unknown subcircuit {model}")


def trip_deck(title, lines, sensed, temp, vdd):
    """DC sweep of the sense inverters of a netlist, every other device idle.

    sensed maps each sense cell's instance to its input and output nodes.
    """
    inputs = {node: instance for instance, (node, _) in sensed.items()}
    body = []
    for number, (path, model, nodes, sizes) in enumerate(devices([line.split() for line in lines], subcircuits())):
        drain, gate, source, bulk = nodes
        if gate in inputs and path.startswith(f"{inputs[gate]}."):
            if "." in drain:
                raise spice.SimulationError(f"{path}: the sense inverter drives an inner node")
            body.append(f"xtrip{number} {drain} ramp {source} {bulk} {model} {' '.join(sizes)}")
        else:
            body.append(f"xidle{number} 0 0 0 0 {model} {' '.join(sizes)}")
    low, high = (share * vdd for share in TRIP_SHARES)
    measures = [f".meas dc trip_{output} when v({output})={vdd / 2:g} fall=1" for _, output in sensed.values()]
    return "\n".join([
        title, spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), f"vramp ramp 0 {low:.4g}", *body,
        f".dc vramp {low:.4g} {high:.4g} {TRIP_STEP_V:g}", *measures, ".end", ""])


def dc_trips(folder, name, lines, sensed, temp, vdd):
    """Each sense cell's trip, by instance."""
    spice.run(trip_deck(f"wenkeep {name}, sense inverter trips", lines, sensed, temp, vdd), folder, name,
              raw=False)
    found = spice.measures(folder, name)
    missing = [instance for instance, (_, output) in sensed.items() if f"trip_{output}" not in found]
    if missing:
        raise spice.SimulationError(f"no sense trip for {', '.join(missing)}")
    return {instance: found[f"trip_{output}"] for instance, (_, output) in sensed.items()}


def trips(folder, temp, vdd):
    sensed = {f"xsense{column}": (f"rbl{column}", f"so{column}") for column in READ_COLUMNS}
    found = dc_trips(folder, f"trip_{temp:g}C_{vdd:g}V", sense_path().splitlines(), sensed, temp, vdd)
    return {column: found[f"xsense{column}"] for column in READ_COLUMNS}


def reads(folder, code, temp, vdd, trip, held):
    """The reads of one run at one code: margins, latches, SAE times, sag and overlap."""
    name = f"sense_{code}_{temp:g}C_{vdd:g}V"
    guess = periphery_guess(folder, f"periphery_{code}_{temp:g}C_{vdd:g}V", code, temp, vdd)
    raw = spice.run(transient_deck(code, temp, vdd, held, guess=guess), folder, name)
    names = ["v(clk)", "v(sae)", "v(rwl0)", "v(rwlb0)"]
    names += [f"v(rbl{column})" for column in READ_COLUMNS] + [f"v(q{column})" for column in READ_COLUMNS]
    wave = measure.load(raw, names)
    time = wave["time"] * 1e9
    found = []
    word = START_WORD
    for index, cycle in enumerate(CYCLES):
        if cycle.write:
            word = cycle.data
            continue
        sae = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise",
                               after=clock_rise_ns(index), before=change_ns(index + 1))
        window = (time >= clock_rise_ns(index)) & (time <= change_ns(index + 1))
        overlap = measure.overlap(time[window], wave["v(rwl0)"][window], wave["v(rwlb0)"][window],
                                  OVERLAP_VOLTS)
        for column in READ_COLUMNS:
            stored = (word >> column) & 1
            bitline = measure.value_at(time, wave[f"v(rbl{column})"], sae)
            margin = measure.margin(bitline, trip[column], stored) * 1e3
            captured = measure.logic_level(measure.value_at(time, wave[f"v(q{column})"],
                                                            change_ns(index + 1) - 10), vdd)
            sag = (vdd - bitline) * 1e3 if not stored else 0.0
            found.append(Read(code, stored, margin, captured == stored, sae - clock_rise_ns(index),
                              sag, overlap))
    return found


def worst_read(found):
    key, _ = measure.worst({index: read.effective_mv for index, read in enumerate(found)})
    return found[key]


def search(folder):
    """First passing code at 27 C and 1.2 V plus one guard step; 8 when no code passes.

    Also returns the worst read of every code tried and the settled level of the held 1 there.
    """
    held, _ = settled(folder, SEARCH_TEMP, SEARCH_VDD)
    trip = trips(folder, SEARCH_TEMP, SEARCH_VDD)
    tried = {}
    for code in CODES:
        found = reads(folder, code, SEARCH_TEMP, SEARCH_VDD, trip, held)
        tried[code] = worst_read(found)
        if all(read.passed for read in found):
            return min(code + 1, CODES[-1]), tried, held["q"]
    return CODES[-1] + 1, tried, held["q"]


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    temp = float(spice.environment("SIGNOFF_TEMP"))
    vdd = spice.corner_vdd()
    # a mismatch sample runs only what its row needs: the search and the trimmed reads
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    code, tried, search_level = search(folder)
    held, settle_s = settled(folder, temp, vdd)
    trip = trips(folder, temp, vdd)
    applied = min(code, CODES[-1])
    after = reads(folder, applied, temp, vdd, trip, held)
    worst_after = worst_read(after)

    print(f"trim_code = {code}")
    print(f"margin_after_mv = {worst_after.effective_mv:.1f}")
    print(f"latch_errors = {sum(not read.latch_right for read in after)}")
    print(f"held1_search_v = {search_level:.3f}")
    print(f"held1_settled_v = {held['q']:.3f}")
    print(f"held1_settle_s = {settle_s:.3g}")
    print(f"read1_margin_mv = {min(read.effective_mv for read in after if read.stored):.1f}")
    print(f"read0_margin_mv = {min(read.effective_mv for read in after if not read.stored):.1f}")
    for tried_code, read in tried.items():
        print(f"search_margin_code{tried_code}_mv = {read.effective_mv:.1f}")
    if sample:
        return 0

    before = after if applied == MID_CODE else reads(folder, MID_CODE, temp, vdd, trip, held)
    fastest = after if applied == 0 else reads(folder, 0, temp, vdd, trip, held)
    slowest = after if applied == CODES[-1] else reads(folder, CODES[-1], temp, vdd, trip, held)
    step = (max(read.sae_ns for read in slowest) - max(read.sae_ns for read in fastest)) / CODES[-1]
    print(f"margin_before_mv = {worst_read(before).effective_mv:.1f}")
    print(f"sense_trip_pct = {100 * max(trip.values()) / vdd:.1f}")
    print(f"trim_step_ns = {step:.2f}")
    print(f"rwl_overlap_ns = {max(read.overlap_ns for read in after):.2f}")
    print(f"read0_sag_mv = {max(read.sag_mv for read in after):.1f}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "trim")
