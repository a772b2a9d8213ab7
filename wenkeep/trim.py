"""Sense-enable trim: the search at 27 C and 1.2 V and the read margin at the corner."""

import sys
from dataclasses import dataclass
from pathlib import Path

from wenkeep import measure, spice
from wenkeep.stimulus import Cycle, PERIOD_NS, cell_state, change_ns, clock_rise_ns, pin_sources

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
CODES = range(8)
MID_CODE = 3
MARGIN_MV = 100.0
COLUMNS = 16
ROWS = 16
# the word line devices count as conducting above this gate voltage
OVERLAP_VOLTS = 0.5

# column 0 holds 0 and column 1 holds 1 in the rows that are not read, the worst data for the
# read of the opposite value; row 0 of both is rewritten through the bitlines before each read
READ_COLUMNS = (0, 1)
IDLE_ROW_DATA = {0: 0, 1: 1}
CYCLES = [Cycle(write=True, address=0, data=0b01), Cycle(write=False, address=0),
          Cycle(write=True, address=0, data=0b10), Cycle(write=False, address=0)]
START_WORD = 0b10


@dataclass
class Read:
    code: int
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

    The other fourteen columns keep their precharge and sense cells, so that pchb and sae carry
    their real loads, and the missing row drivers and cells stand as estimated capacitance.
    """
    lines = [
        "xcontrol clk en we a0 a1 a2 a3 sae rwlr ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc weh reh pchb "
        "vdd vddh 0 wk_control",
        "xdecoder ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc " + " ".join(f"sel{row}" for row in range(ROWS))
        + " selr vdd 0 wk_row_decoder",
        "xdriver0 sel0 weh reh wwl0 rwl0 rwlb0 vdd vddh 0 wk_row_driver",
        "xdriverr selr weh reh wwlr rwlr rwlbr vdd vddh 0 wk_row_driver",
        "xreplica rwlr rwlbr rblr vdd 0 wk_replica",
        "xprechargeR pchb rblr vdd wk_precharge",
        "xdetector rblr 0 det detq vdd 0 wk_sense",
        "xdelay det en trim0 trim1 trim2 sae vdd 0 wk_se_delay",
    ]
    for column in range(COLUMNS):
        if column in READ_COLUMNS:
            lines.append(f"xc0_{column} wwl0 rwl0 rwlb0 wbl{column} wblb{column} rbl{column} vdd 0 wk_bitcell")
            for row in range(1, ROWS):
                lines.append(f"xc{row}_{column} vddh 0 vddh wbl{column} wblb{column} rbl{column} vdd 0 wk_bitcell")
            lines.append(f"xwrite{column} d{column} en wbl{column} wblb{column} vdd 0 wk_write_driver")
            lines += [f"cw_wbl{column} wbl{column} 0 16f", f"cw_wblb{column} wblb{column} 0 16f"]
        lines.append(f"cw_rbl{column} rbl{column} 0 16f")
        lines.append(f"xprecharge{column} pchb rbl{column} vdd wk_precharge")
        lines.append(f"xsense{column} rbl{column} sae so{column} q{column} vdd 0 wk_sense")

    # fourteen missing cells on row 0 and fifteen missing row drivers on the global enables
    lines += ["cw_wwl0 wwl0 0 41f", "cw_rwl0 rwl0 0 29f", "cw_rwlb0 rwlb0 0 29f",
              "cw_weh weh 0 40f", "cw_reh reh 0 40f"]
    lines += [f"cw_{name} {name} 0 20f" for name in
              ("ag0", "ag1", "ag2", "ag3", "agb0", "agb1", "agb2", "agb3", "acc")]
    lines += ["cw_pchb pchb 0 25f", "cw_sae sae 0 25f"]
    return "\n".join(lines)


def initial_state(vdd):
    lines = []
    for column in READ_COLUMNS:
        for row in range(ROWS):
            value = (START_WORD >> column) & 1 if row == 0 else IDLE_ROW_DATA[column]
            lines.append(cell_state(f"xc{row}_{column}", value, vdd))
    return "\n".join(lines)


def supplies(vdd):
    return f"vdd vdd 0 {vdd:g}\nvddh vddh 0 {vdd + spice.vddh_offset():g}"


def transient_deck(code, temp, vdd):
    stop = len(CYCLES) * PERIOD_NS + 100
    saved = ["clk", "sae", "rwl0", "rwlb0"] + [f"rbl{column}" for column in READ_COLUMNS]
    saved += [f"q{column}" for column in READ_COLUMNS]
    return "\n".join([
        f"wenkeep sense path, trim code {code}",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), pin_sources(CYCLES, vdd, code), sense_path(), initial_state(vdd),
        ".save " + " ".join(f"v({name})" for name in saved),
        f".tran 10n {stop:g}n", ".end", ""])


def trip_deck(temp, vdd):
    """The same netlist with the read bitlines forced, swept for each sense inverter's own trip."""
    force = [f"vforce{READ_COLUMNS[0]} rbl{READ_COLUMNS[0]} 0 0"]
    force += [f"eforce{column} rbl{column} 0 rbl{READ_COLUMNS[0]} 0 1" for column in READ_COLUMNS[1:]]
    measures = [f".meas dc trip{column} find v(rbl{column}) when v(so{column})={vdd / 2:g}"
                for column in READ_COLUMNS]
    return "\n".join([
        "wenkeep sense path, sense inverter trip",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()),
        supplies(vdd), pin_sources(CYCLES[:1], vdd, 0), sense_path(), *force,
        f".dc vforce{READ_COLUMNS[0]} {0.4 * vdd:.4g} {0.65 * vdd:.4g} 5m", *measures, ".end", ""])


def trips(folder, temp, vdd):
    name = f"trip_{temp:g}C_{vdd:g}V"
    spice.run(trip_deck(temp, vdd), folder, name, raw=False)
    found = spice.measures(folder, name)
    try:
        return {column: found[f"trip{column}"] for column in READ_COLUMNS}
    except KeyError as missing:
        raise spice.SimulationError(f"no sense trip for column {missing}") from None


def reads(folder, code, temp, vdd, trip):
    """The four reads of one run at one code: margins, latches, SAE times, sag and overlap."""
    name = f"sense_{code}_{temp:g}C_{vdd:g}V"
    raw = spice.run(transient_deck(code, temp, vdd), folder, name)
    names = ["v(clk)", "v(sae)", "v(rwl0)", "v(rwlb0)"]
    names += [f"v(rbl{column})" for column in READ_COLUMNS] + [f"v(q{column})" for column in READ_COLUMNS]
    wave = measure.load(raw, names)
    time = wave["time"] * 1e9
    found = []
    for index, cycle in enumerate(CYCLES):
        if cycle.write:
            continue
        written = CYCLES[index - 1].data
        sae = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise",
                               after=clock_rise_ns(index), before=change_ns(index + 1))
        window = (time >= clock_rise_ns(index)) & (time <= change_ns(index + 1))
        overlap = measure.overlap(time[window], wave["v(rwl0)"][window], wave["v(rwlb0)"][window],
                                  OVERLAP_VOLTS)
        for column in READ_COLUMNS:
            stored = (written >> column) & 1
            bitline = measure.value_at(time, wave[f"v(rbl{column})"], sae)
            margin = measure.margin(bitline, trip[column], stored) * 1e3
            captured = measure.logic_level(measure.value_at(time, wave[f"v(q{column})"],
                                                            change_ns(index + 1) - 10), vdd)
            sag = (vdd - bitline) * 1e3 if not stored else 0.0
            found.append(Read(code, margin, captured == stored, sae - clock_rise_ns(index), sag, overlap))
    return found


def worst_read(found):
    key, _ = measure.worst({index: read.effective_mv for index, read in enumerate(found)})
    return found[key]


def search(folder):
    """First passing code at 27 C and 1.2 V plus one guard step; 8 when no code passes."""
    trip = trips(folder, SEARCH_TEMP, SEARCH_VDD)
    tried = {}
    for code in CODES:
        found = reads(folder, code, SEARCH_TEMP, SEARCH_VDD, trip)
        tried[code] = worst_read(found)
        if all(read.passed for read in found):
            return min(code + 1, CODES[-1]), tried
    return CODES[-1] + 1, tried


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    temp = float(spice.environment("SIGNOFF_TEMP"))
    vdd = spice.corner_vdd()
    code, tried = search(folder)
    trip = trips(folder, temp, vdd)
    applied = min(code, CODES[-1])

    before = reads(folder, MID_CODE, temp, vdd, trip)
    after = before if applied == MID_CODE else reads(folder, applied, temp, vdd, trip)
    fastest = before if MID_CODE == 0 else reads(folder, 0, temp, vdd, trip)
    slowest = reads(folder, CODES[-1], temp, vdd, trip)
    step = (max(read.sae_ns for read in slowest) - max(read.sae_ns for read in fastest)) / CODES[-1]
    worst_after = worst_read(after)
    latch_errors = sum(not read.latch_right for read in after)

    print(f"trim_code = {code}")
    print(f"margin_before_mv = {worst_read(before).effective_mv:.1f}")
    print(f"margin_after_mv = {worst_after.effective_mv:.1f}")
    print(f"latch_errors = {latch_errors}")
    print(f"sense_trip_pct = {100 * max(trip.values()) / vdd:.1f}")
    print(f"trim_step_ns = {step:.2f}")
    print(f"rwl_overlap_ns = {max(read.overlap_ns for read in after):.2f}")
    print(f"read0_sag_mv = {max(read.sag_mv for read in after):.1f}")
    for tried_code, read in tried.items():
        print(f"search_margin_code{tried_code}_mv = {read.effective_mv:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
