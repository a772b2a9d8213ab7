"""Sense-enable trim: the search at 27 C and 1.2 V and the read margin at the corner."""

import os
from dataclasses import dataclass
from pathlib import Path

from wenkeep import measure, spice
from wenkeep.stimulus import (Cycle, PERIOD_NS, cell_levels, cell_state, change_ns, clock_rise_ns,
                              pin_sources)

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
CODES = range(8)
MID_CODE = 3
MARGIN_MV = 100.0
COLUMNS = 16
ROWS = 16
# the word line devices count as conducting above this gate voltage
OVERLAP_VOLTS = 0.5

# the forced bitline ramps over 0.25 VDD between these times, while SAE is high after the read of
# the first cycle at code 0
TRIP_RAMP_NS = (400.0, 760.0)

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
            lines += [f"cw_wbl{column} wbl{column} 0 17.6f", f"cw_wblb{column} wblb{column} 0 16.7f"]
            lines.append(f"xsense{column} rbl{column} sae so{column} q{column} vdd 0 wk_sense")
        lines.append(f"cw_rbl{column} rbl{column} 0 14.2f")
        lines.append(f"xprecharge{column} pchb rbl{column} vdd wk_precharge")

    # the array's extracted wiring, fourteen missing cells on row 0, fifteen missing row drivers on
    # the global enables, fourteen missing write drivers on wbe and sense cells on sae (1.5 fF each)
    lines += ["cw_wwl0 wwl0 0 49.7f", "cw_rwl0 rwl0 0 29.8f", "cw_rwlb0 rwlb0 0 34.4f",
              "cw_weh weh 0 40f", "cw_reh reh 0 40f"]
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


def transient_deck(code, temp, vdd, held):
    stop = len(CYCLES) * PERIOD_NS + 100
    saved = ["clk", "sae", "rwl0", "rwlb0"] + [f"rbl{column}" for column in READ_COLUMNS]
    saved += [f"q{column}" for column in READ_COLUMNS]
    return "\n".join([
        f"wenkeep sense path, trim code {code}",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), pin_sources(CYCLES, vdd, code, outputs=READ_COLUMNS), sense_path(), initial_state(vdd, held),
        ".save " + " ".join(f"v({name})" for name in saved),
        f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def trip_deck(temp, vdd, held):
    """The same netlist with the read bitlines forced, ramped for each sense inverter's own trip.

    It keeps the netlist of the reads, so every device draws the same mismatch. A transient ramp
    stands in for a DC sweep, whose operating point had to find every floating stack node of the
    cells and lost its way in two mismatch samples. The ramp runs while SAE is high after a read,
    with the output latch's master closed, because a latch following a slowly ramped input flips
    regeneratively in the middle of a long step and stopped the solver.
    """
    low, high = 0.4 * vdd, 0.65 * vdd
    start, stop = TRIP_RAMP_NS
    force = [f"vforce{READ_COLUMNS[0]} rbl{READ_COLUMNS[0]} 0 "
             f"pwl(0 {low:.4g} {start:g}n {low:.4g} {stop:g}n {high:.4g})"]
    force += [f"eforce{column} rbl{column} 0 rbl{READ_COLUMNS[0]} 0 1" for column in READ_COLUMNS[1:]]
    measures = [f".meas tran trip{column} find v(rbl{column}) when v(so{column})={vdd / 2:g}"
                for column in READ_COLUMNS]
    return "\n".join([
        "wenkeep sense path, sense inverter trip",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), pin_sources(CYCLES[:1], vdd, 0, outputs=READ_COLUMNS), sense_path(), *force,
        initial_state(vdd, held), f".tran 1n {stop:g}n 0 {spice.MAX_STEP_NS:g}n", *measures, ".end", ""])


def trips(folder, temp, vdd, held):
    name = f"trip_{temp:g}C_{vdd:g}V"
    spice.run(trip_deck(temp, vdd, held), folder, name, raw=False)
    found = spice.measures(folder, name)
    try:
        return {column: found[f"trip{column}"] for column in READ_COLUMNS}
    except KeyError as missing:
        raise spice.SimulationError(f"no sense trip for column {missing}") from None


def reads(folder, code, temp, vdd, trip, held):
    """The reads of one run at one code: margins, latches, SAE times, sag and overlap."""
    name = f"sense_{code}_{temp:g}C_{vdd:g}V"
    raw = spice.run(transient_deck(code, temp, vdd, held), folder, name)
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
    trip = trips(folder, SEARCH_TEMP, SEARCH_VDD, held)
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
    trip = trips(folder, temp, vdd, held)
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
