"""Model bench: block simulations, the model's figures and its transistor reference."""

import re
import sys
from pathlib import Path

from wenkeep import measure, model, spice, trim
from wenkeep.stimulus import (ARRAY_LINE_FF, CLOCK_RISE_NS, EDGE_NS, Cycle, Q_LOAD_FF, cell_state,
                              clock_rise_ns, pin_sources, pin_wire)

# the reference reads at the untrimmed mid code, so that no trim search is needed
CODE = trim.MID_CODE
EDGE_AT_NS = 50.0
# a 10 % to 90 % transition spans this share of a linear ramp
RAMP_SHARE = 0.8
# points of the read stack's current across the swing from VDD to the trip
CURRENT_POINTS = 9
RAMP_NS = 20.0
LEAKAGE_STOP = "50m"
LEAKAGE_WINDOW = ("45m", "50m")
# the corners of the specification's standby rows
STANDBY_CORNERS = ("typical", "fast")
MEASURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


def supplies(vdd):
    return trim.supplies(vdd)


def deck(title, temp, vdd, body, analysis, options=spice.OPTIONS):
    return "\n".join([f"wenkeep model, {title}", spice.header(temp=temp, vdd=vdd), options,
                      spice.netlist(levels=()), supplies(vdd), *body, *analysis, ".end", ""])


def measured(folder, name, text, names):
    spice.run(text, folder, name, raw=False)
    # ngspice leaves no space before the = of a name of 20 characters or more
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = {match[1].lower(): float(match[2]) for match in MEASURE.finditer(log)}
    missing = [key for key in names if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no measure {', '.join(missing)}")
    return {key: found[key] for key in names}


def ramp(start_v, end_v, at_ns, edge_ns):
    return f"pwl(0 {start_v:g} {at_ns:g}n {start_v:g} {at_ns + edge_ns:g}n {end_v:g})"


def edge_of(rise_10_90_s):
    """A linear ramp (ns) with the same 10 % to 90 % time."""
    return max(rise_10_90_s * 1e9 / RAMP_SHARE, 0.05)


def timing(name, trigger, trigger_level, trigger_edge, target, target_level, target_edge):
    return (f".meas tran {name} trig v({trigger}) val={trigger_level:g} {trigger_edge}=1 "
            f"targ v({target}) val={target_level:g} {target_edge}=1")


def transition(name, node, low, high, edge):
    return (f".meas tran {name} trig v({node}) val={low:g} {edge}=1 "
            f"targ v({node}) val={high:g} {edge}=1")


def rise_time(name, node, swing):
    return transition(name, node, 0.1 * swing, 0.9 * swing, "rise")


# standby

def leakage_blocks(vdd):
    """Every block alone with its inputs at their standby levels and a supply pair of its own.

    Inputs that sit at VDD or VDDH in standby are tied to the block's own supply, so that the
    current that the block draws through them is counted with it, as the precharge and the write
    drivers supply it in the macro.
    """
    blocks = {
        "bitcell_1": ["xbitcell_1 vddh_bitcell_1 0 vddh_bitcell_1 vdd_bitcell_1 vdd_bitcell_1 vdd_bitcell_1 "
                      "vdd_bitcell_1 0 wk_bitcell", cell_state("xbitcell_1", 1, vdd)],
        "bitcell_0": ["xbitcell_0 vddh_bitcell_0 0 vddh_bitcell_0 vdd_bitcell_0 vdd_bitcell_0 vdd_bitcell_0 "
                      "vdd_bitcell_0 0 wk_bitcell", cell_state("xbitcell_0", 0, vdd)],
        "row_driver": ["xrow_driver 0 0 0 rd_wwl rd_rwl rd_rwlb vdd_row_driver vddh_row_driver 0 wk_row_driver"]
        + [f"cw_rd_{line} rd_{line} 0 {ARRAY_LINE_FF[line]:g}f" for line in ("wwl", "rwl", "rwlb")],
        "row_decoder": ["xrow_decoder 0 0 0 0 vdd_row_decoder vdd_row_decoder vdd_row_decoder vdd_row_decoder 0 "
                        + " ".join(f"dec_sel{row}" for row in range(trim.ROWS)) + " dec_selr vdd_row_decoder 0 "
                        "wk_row_decoder"],
        "control": ["xcontrol 0 0 0 0 0 0 0 0 0 vddh_control " + " ".join(
            f"ctl_{name}" for name in ("ag0", "ag1", "ag2", "ag3", "agb0", "agb1", "agb2", "agb3", "acc", "weh",
                                       "reh", "pchb", "wbe")) + " vdd_control vddh_control 0 wk_control"],
        "sense": ["xsense vdd_sense 0 sense_so sense_q vdd_sense 0 wk_sense", f"cq_sense sense_q 0 {Q_LOAD_FF}f"],
        "write_driver": ["xwrite_driver 0 0 0 wd_wbl wd_wblb vdd_write_driver 0 wk_write_driver",
                         f"cw_wd_wbl wd_wbl 0 {ARRAY_LINE_FF['wbl']:g}f",
                         f"cw_wd_wblb wd_wblb 0 {ARRAY_LINE_FF['wblb']:g}f"],
        "precharge": ["xprecharge 0 pre_rbl vdd_precharge wk_precharge",
                      f"cw_pre_rbl pre_rbl 0 {ARRAY_LINE_FF['rbl']:g}f"],
        "replica": ["xreplica vddh_replica 0 vddh_replica vdd_replica vdd_replica 0 wk_replica"],
        "se_delay": ["xse_delay 0 0 0 0 0 dly_sae vdd_se_delay 0 wk_se_delay", "cw_dly_sae dly_sae 0 46f"],
    }
    high = vdd + spice.vddh_offset()
    lines, measures = [], []
    for name, body in blocks.items():
        text = "\n".join(body)
        rails = [rail for rail in (f"vdd_{name}", f"vddh_{name}") if re.search(rf"\b{rail}\b", text)]
        for rail in rails:
            lines.append(f"v{rail} {rail} 0 {high if rail.startswith('vddh') else vdd:g}")
        lines += body
        start, stop = LEAKAGE_WINDOW
        for rail in rails:
            measures.append(f".meas tran {rail}_avg avg i(v{rail}) from={start} to={stop}")
        total = " + ".join(f"{rail}_avg" for rail in rails)
        measures.append(f".meas tran leak_{name} param='-({total}) * 1e9'")
    return list(blocks), lines, measures


def block_leakage(folder, temp, vdd, tag="corner"):
    """Standby current of one instance of every block (nA), from a transient as the standby deck runs it."""
    names, lines, measures = leakage_blocks(vdd)
    text = deck("block leakage", temp, vdd, lines,
                [f".tran 1m {LEAKAGE_STOP} 0 2m", *measures],
                options=".option klu method=gear reltol=1e-3 abstol=1e-15")
    found = measured(folder, f"leakage_{tag}_{temp:g}C", text, [f"leak_{name}" for name in names])
    return {name: found[f"leak_{name}"] for name in names}


def standby_transistors(folder):
    """The whole macro's standby current, as benches/standby.sp runs it."""
    bench = (spice.ROOT / "benches" / "standby.sp").read_text().splitlines()
    body = []
    for line in bench[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = words[1]
            if path.startswith("cells/"):
                continue
            state = spice.ROOT / path
            if not state.exists():
                raise spice.SimulationError(f"{state} is missing; run make states first")
            line = f".include {state}"
        body.append(line)
    text = "\n".join(["wenkeep model, whole-macro standby", spice.header(), spice.netlist(), *body, ""])
    found = measured(folder, "standby_macro", text, ["standby_na", "standby_drift_pct"])
    return found["standby_na"], found["standby_drift_pct"]


# read access blocks

def control_timing(folder, temp, vdd):
    """CLK to acc and CLK to reh, with the decoder, two row drivers and the lines' wiring as load."""
    high = vdd + spice.vddh_offset()
    body = [f"vclk clk_drive 0 {ramp(0, vdd, EDGE_AT_NS - EDGE_NS / 2, EDGE_NS)}", *pin_wire("clk"),
            f"ven en_drive 0 {vdd:g}", *pin_wire("en")]
    for pin in ("we", "a0", "a1", "a2", "a3"):
        body += [f"v{pin} {pin}_drive 0 0", *pin_wire(pin)]
    body += [
        "vsae sae 0 0", "vrwlr rwlr 0 0", f"vwwlr wwlr 0 {high:g}",
        "xcontrol clk en we a0 a1 a2 a3 sae rwlr wwlr ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc weh reh pchb "
        "wbe vdd vddh 0 wk_control",
        "xdecoder ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc " + " ".join(f"sel{row}" for row in range(trim.ROWS))
        + " selr vdd 0 wk_row_decoder",
        "xdriver0 0 weh reh wwl0 rwl0 rwlb0 vdd vddh 0 wk_row_driver",
        "xdriverr 0 weh reh wwlr0 rwlr0 rwlbr0 vdd vddh 0 wk_row_driver",
        "cw_weh weh 0 40f", "cw_reh reh 0 40f", "cw_pchb pchb 0 25f", "cw_wbe wbe 0 80f",
    ]
    body += [f"cw_{name} {name} 0 20f" for name in ("ag0", "ag1", "ag2", "ag3", "agb0", "agb1", "agb2", "agb3",
                                                   "acc")]
    body += [f"xprecharge{column} pchb rbl{column} vdd wk_precharge" for column in range(trim.COLUMNS + 1)]
    body += [f"vrbl{column} rbl{column} 0 {vdd:g}" for column in range(trim.COLUMNS + 1)]
    analysis = [f".tran 0.1n {EDGE_AT_NS + 100:g}n 0 1n",
                timing("clk_acc", "clk", vdd / 2, "rise", "acc", vdd / 2, "rise"),
                timing("clk_reh", "clk", vdd / 2, "rise", "reh", high / 2, "rise"),
                rise_time("acc_rise", "acc", vdd), rise_time("reh_rise", "reh", high)]
    return measured(folder, f"control_{temp:g}C", deck("control", temp, vdd, body, analysis),
                    ["clk_acc", "clk_reh", "acc_rise", "reh_rise"])


def decoder_timing(folder, temp, vdd, acc_edge_ns):
    """acc to the selects of row 0 and the replica row, each loaded by its row driver."""
    body = [*(f"vag{bit} ag{bit} 0 0" for bit in range(4)), *(f"vagb{bit} agb{bit} 0 {vdd:g}" for bit in range(4)),
            f"vacc acc 0 {ramp(0, vdd, EDGE_AT_NS - acc_edge_ns / 2, acc_edge_ns)}",
            "xdecoder ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc " + " ".join(f"sel{row}" for row in range(trim.ROWS))
            + " selr vdd 0 wk_row_decoder",
            "xdriver0 sel0 0 0 wwl0 rwl0 rwlb0 vdd vddh 0 wk_row_driver",
            "xdriverr selr 0 0 wwlr rwlr rwlbr vdd vddh 0 wk_row_driver"]
    body += [f"cw_{line} {line} 0 20f" for line in ("wwl0", "rwl0", "rwlb0", "wwlr", "rwlr", "rwlbr")]
    analysis = [f".tran 0.1n {EDGE_AT_NS + 100:g}n 0 1n",
                timing("acc_sel", "acc", vdd / 2, "rise", "sel0", vdd / 2, "rise"),
                timing("acc_selr", "acc", vdd / 2, "rise", "selr", vdd / 2, "rise"),
                rise_time("sel_rise", "sel0", vdd), rise_time("selr_rise", "selr", vdd)]
    return measured(folder, f"decoder_{temp:g}C", deck("decoder", temp, vdd, body, analysis),
                    ["acc_sel", "acc_selr", "sel_rise", "selr_rise"])


def row_loads(prefix, wwl, rwl, rwlb, vdd):
    """Row 0 as the sense path has it: two cells holding 1 and the rest of the row as capacitance."""
    lines = []
    for column in trim.READ_COLUMNS:
        cell = f"x{prefix}c{column}"
        lines += [f"{cell} {wwl} {rwl} {rwlb} vdd vdd vdd vdd 0 wk_bitcell", cell_state(cell, 1, vdd)]
    for line, node in (("wwl", wwl), ("rwl", rwl), ("rwlb", rwlb)):
        lines.append(f"cw_{prefix}{line} {node} 0 {ARRAY_LINE_FF[line] + trim.MISSING_CELLS_FF[line]:g}f")
    return lines


def driver_timing(folder, temp, vdd, sel_edge_ns, selr_edge_ns, reh_edge_ns):
    """Each row driver against a real row and the replica row: once from sel with reh high, once from reh
    with sel high."""
    high = vdd + spice.vddh_offset()
    body = [f"vsel sel 0 {ramp(0, vdd, EDGE_AT_NS - sel_edge_ns / 2, sel_edge_ns)}",
            f"vselr selr 0 {ramp(0, vdd, EDGE_AT_NS - selr_edge_ns / 2, selr_edge_ns)}",
            f"vrehon rehon 0 {high:g}", f"vselon selon 0 {vdd:g}",
            f"vreh reh 0 {ramp(0, high, EDGE_AT_NS - reh_edge_ns / 2, reh_edge_ns)}",
            # from sel
            "xa0 sel 0 rehon wwla rwla rwlba vdd vddh 0 wk_row_driver", *row_loads("a", "wwla", "rwla", "rwlba", vdd),
            "xar selr 0 rehon wwlar rwlar rwlbar vdd vddh 0 wk_row_driver",
            "xrepa wwlar rwlar rwlbar rblra vdd 0 wk_replica", f"vrblra rblra 0 {vdd:g}",
            # from reh
            "xb0 selon 0 reh wwlb rwlb rwlbb vdd vddh 0 wk_row_driver", *row_loads("b", "wwlb", "rwlb", "rwlbb", vdd),
            "xbr selon 0 reh wwlbr rwlbr rwlbbr vdd vddh 0 wk_row_driver",
            "xrepb wwlbr rwlbr rwlbbr rblrb vdd 0 wk_replica", f"vrblrb rblrb 0 {vdd:g}"]
    analysis = [f".tran 0.1n {EDGE_AT_NS + 100:g}n 0 1n",
                timing("shifter", "sel", vdd / 2, "rise", "xa0.selh", high / 2, "rise"),
                timing("rwl_from_selh", "xa0.selh", high / 2, "rise", "rwla", high / 2, "rise"),
                timing("replica_shifter", "selr", vdd / 2, "rise", "xar.selh", high / 2, "rise"),
                timing("replica_rwl_from_selh", "xar.selh", high / 2, "rise", "rwlar", high / 2, "rise"),
                timing("rwl_from_reh", "reh", high / 2, "rise", "rwlb", high / 2, "rise"),
                timing("replica_rwl_from_reh", "reh", high / 2, "rise", "rwlbr", high / 2, "rise")]
    names = ["shifter", "rwl_from_selh", "replica_shifter", "replica_rwl_from_selh", "rwl_from_reh",
             "replica_rwl_from_reh"]
    return measured(folder, f"driver_{temp:g}C", deck("row driver", temp, vdd, body, analysis), names)


def port_lines(instance, port_node, renames):
    """The devices of one instance that touch port_node, as lines of their own with renamed nodes."""
    words = instance.split()
    lines = []
    for path, model_name, nodes, sizes in trim.devices([words], trim.subcircuits()):
        if port_node not in nodes:
            continue
        named = [renames.get(node, node) for node in nodes]
        if any("." in node for node in named):
            raise spice.SimulationError(f"{path}: read device reaches node {named}, which the deck does not drive")
        lines.append(f"x{path.replace('.', '_')} {' '.join(named)} {model_name} {' '.join(sizes)}")
    if not lines:
        raise spice.SimulationError(f"no device of {words[0]} touches {port_node}")
    return lines


def current_sweep(trip_v, vdd):
    """The rbl sweep of the read stack currents, from the trip to one step past vdd.

    Start and step are rounded to six digits, so the point next to vdd can fall just below it;
    the point past vdd keeps a measure at vdd inside the swept interval.
    """
    step = (vdd - trip_v) / (CURRENT_POINTS - 1)
    return f".dc vrbl {trip_v:.6g} {vdd + 1.5 * step:.6g} {step:.6g}"


def read_currents(folder, temp, vdd, held_v, trip_v):
    """Effective read stack current (uA) of a held 1 and of the replica's discharging port over the swing.

    With a constant C, C dV / I is exact for the current whose inverse is the mean of 1/I over the
    swing, so that is the current taken.
    """
    high = vdd + spice.vddh_offset()
    cell = port_lines("xcell wwl rwl rwlb wbl wblb rbl vdd 0 wk_bitcell", "xcell.x",
                      {"xcell.x": "x", "xcell.q": "q", "rbl": "rbl", "rwl": "rwl", "rwlb": "rwlb"})
    replica = port_lines("xreplica wwlr rwlr rwlbr rblr vdd 0 wk_replica", "xreplica.x0",
                         {"xreplica.x0": "xr", "rblr": "rbl", "rwlr": "rwl", "rwlbr": "rwlb"})
    body = [f"vq q 0 {held_v:g}", f"vrwl rwl 0 {high:g}", "vrwlb rwlb 0 0", f"vrbl rbl 0 {vdd:g}", *cell, *replica]
    points = [trip_v + (vdd - trip_v) * index / (CURRENT_POINTS - 1) for index in range(CURRENT_POINTS)]
    analysis = [current_sweep(trip_v, vdd)]
    names = []
    for index, volts in enumerate(points):
        analysis += [f".meas dc cell_{index} find i(vrbl) at={volts:.6g}"]
        names.append(f"cell_{index}")
    text = deck("read stack current", temp, vdd, body, analysis)
    # both stacks hang on one rbl source, so the cell's own current comes from a second run alone
    both = measured(folder, f"stack_both_{temp:g}C", text, names)
    alone = measured(folder, f"stack_cell_{temp:g}C",
                     deck("read stack current", temp, vdd, [line for line in body if line not in replica],
                          analysis), names)
    # the stacks draw their current out of the source's positive terminal
    cell_ua = [-alone[name] * 1e6 for name in names]
    replica_ua = [-(both[name] - alone[name]) * 1e6 for name in names]
    return effective(points, cell_ua), effective(points, replica_ua)


def effective(volts, currents_ua):
    """Swing over the integral of dV / I, by the trapezoid rule."""
    if min(currents_ua) <= 0:
        raise spice.SimulationError(f"read stack current is not positive across the swing: {currents_ua}")
    inverse = [1 / current for current in currents_ua]
    area = sum((volts[index + 1] - volts[index]) * (inverse[index] + inverse[index + 1]) / 2
               for index in range(len(volts) - 1))
    return (volts[-1] - volts[0]) / area


def bitline_capacitance(folder, temp, vdd, trip_v):
    """RBL of a column and of the replica (fF), from the charge that a ramp from VDD to the trip draws."""
    start, end = EDGE_AT_NS, EDGE_AT_NS + RAMP_NS
    body = [f"vrbl rbl 0 {ramp(vdd, trip_v, start, RAMP_NS)}", f"vrblr rblr 0 {ramp(vdd, trip_v, start, RAMP_NS)}",
            f"cw_rbl rbl 0 {ARRAY_LINE_FF['rbl']:g}f", "xprecharge vdd rbl vdd wk_precharge",
            "xsense rbl 0 so q vdd 0 wk_sense", f"cq q 0 {Q_LOAD_FF}f",
            "xprechargeR vdd rblr vdd wk_precharge", "xreplica vddh 0 vddh rblr vdd 0 wk_replica",
            "xdetector rblr 0 det detq vdd 0 wk_sense", "xdelay det vdd vdd vdd 0 sae vdd 0 wk_se_delay",
            "cw_sae sae 0 46f"]
    for row in range(trim.ROWS):
        cell = f"xc{row}"
        body += [f"{cell} vddh 0 vddh vdd vdd rbl vdd 0 wk_bitcell", cell_state(cell, 1 if row == 0 else 0, vdd)]
    analysis = [f".tran 0.1n {end + 10:g}n 0 0.5n",
                f".meas tran q_rbl integ i(vrbl) from={start:g}n to={end:g}n",
                f".meas tran q_rblr integ i(vrblr) from={start:g}n to={end:g}n",
                f".meas tran c_rbl param='q_rbl / {vdd - trip_v:.6g} * 1e15'",
                f".meas tran c_rblr param='q_rblr / {vdd - trip_v:.6g} * 1e15'"]
    found = measured(folder, f"capacitance_{temp:g}C", deck("bitline capacitance", temp, vdd, body, analysis),
                     ["c_rbl", "c_rblr"])
    if min(found.values()) <= 0:
        raise spice.SimulationError(f"a falling ramp gave no positive bitline capacitance: {found}")
    return found["c_rbl"], found["c_rblr"]


def sense_timing(folder, temp, vdd, trip_v, detector_trip_v, data_slope, replica_slope):
    """Sense inverter from its trip to so, detector to det and the trimmed delay to SAE, with bitlines
    ramped at their discharge slopes (V/ns)."""
    data_ns = vdd / data_slope
    replica_ns = vdd / replica_slope
    bits = [(CODE >> bit) & 1 for bit in range(3)]
    body = [f"vrbl rbl 0 {ramp(vdd, 0, EDGE_AT_NS, data_ns)}", f"vrblr rblr 0 {ramp(vdd, 0, EDGE_AT_NS, replica_ns)}",
            "xsense rbl 0 so q vdd 0 wk_sense", f"cq q 0 {Q_LOAD_FF}f",
            "xdetector rblr 0 det detq vdd 0 wk_sense",
            "xdelay det vdd " + " ".join("vdd" if bit else "0" for bit in bits) + " sae vdd 0 wk_se_delay",
            "cw_sae sae 0 46f"]
    # the sense path's SAE load: its two sense cells and the wiring of the rest
    for column in trim.READ_COLUMNS:
        body += [f"xload{column} vdd sae loadso{column} loadq{column} vdd 0 wk_sense", f"cq{column} loadq{column} 0 {Q_LOAD_FF}f"]
    stop = EDGE_AT_NS + max(data_ns, replica_ns) + 300
    analysis = [f".tran 0.1n {stop:g}n 0 1n",
                timing("sense", "rbl", trip_v, "fall", "so", vdd / 2, "rise"),
                timing("detector", "rblr", detector_trip_v, "fall", "det", vdd / 2, "rise"),
                timing("delay", "det", vdd / 2, "rise", "sae", vdd / 2, "rise"),
                rise_time("sae_rise", "sae", vdd)]
    return measured(folder, f"sense_{temp:g}C", deck("sense and delay", temp, vdd, body, analysis),
                    ["sense", "detector", "delay", "sae_rise"])


def latch_timing(folder, temp, vdd, sae_edge_ns):
    """SAE to Q with the sense output resolved high beforehand, Q starting low into its pin load."""
    body = ["vrbl rbl 0 0", f"vsae sae 0 {ramp(0, vdd, EDGE_AT_NS - sae_edge_ns / 2, sae_edge_ns)}",
            "xlatch rbl sae so q vdd 0 wk_sense", f"cq q 0 {Q_LOAD_FF}f",
            f".ic v(q)=0 v(xlatch.s)=0 v(xlatch.sb)={vdd:g}",
            *(f"xload{column} vdd sae loadso{column} loadq{column} vdd 0 wk_sense" for column in trim.READ_COLUMNS),
            "cw_sae sae 0 46f"]
    analysis = [f".tran 0.1n {EDGE_AT_NS + 100:g}n 0 1n",
                timing("latch", "sae", vdd / 2, "rise", "q", vdd / 2, "rise")]
    return measured(folder, f"latch_{temp:g}C", deck("latch and Q", temp, vdd, body, analysis), ["latch"])


def access_parameters(folder, temp, vdd):
    """Every parameter of the access model from block simulations at temp and vdd."""
    held, _ = trim.settled(folder, temp, vdd)
    trip = trim.dc_trips(folder, f"trip_{temp:g}C", ["xsense0 rbl0 sae so0 q0 vdd 0 wk_sense",
                                                      "xdetector rblr 0 det detq vdd 0 wk_sense"],
                         {"xsense0": ("rbl0", "so0"), "xdetector": ("rblr", "det")}, temp, vdd)
    control = control_timing(folder, temp, vdd)
    decoder = decoder_timing(folder, temp, vdd, edge_of(control["acc_rise"]))
    driver = driver_timing(folder, temp, vdd, edge_of(decoder["sel_rise"]), edge_of(decoder["selr_rise"]),
                           edge_of(control["reh_rise"]))
    read_ua, replica_ua = read_currents(folder, temp, vdd, held["q"], trip["xsense0"])
    rbl_ff, replica_ff = bitline_capacitance(folder, temp, vdd, trip["xsense0"])
    sense = sense_timing(folder, temp, vdd, trip["xsense0"], trip["xdetector"], read_ua / rbl_ff,
                         replica_ua / replica_ff)
    latch = latch_timing(folder, temp, vdd, edge_of(sense["sae_rise"]))
    ns = 1e9
    parameters = model.AccessParameters(
        control_acc_ns=control["clk_acc"] * ns, control_reh_ns=control["clk_reh"] * ns,
        decoder_row_ns=decoder["acc_sel"] * ns, decoder_replica_ns=decoder["acc_selr"] * ns,
        shifter_ns=driver["shifter"] * ns, rwl_from_selh_ns=driver["rwl_from_selh"] * ns,
        rwl_from_reh_ns=driver["rwl_from_reh"] * ns, replica_shifter_ns=driver["replica_shifter"] * ns,
        replica_rwl_from_selh_ns=driver["replica_rwl_from_selh"] * ns,
        replica_rwl_from_reh_ns=driver["replica_rwl_from_reh"] * ns,
        rbl_ff=rbl_ff, replica_rbl_ff=replica_ff, read_ua=read_ua, replica_read_ua=replica_ua, vdd=vdd,
        trip_v=trip["xsense0"], sense_ns=sense["sense"] * ns, detector_ns=sense["detector"] * ns,
        delay_ns=sense["delay"] * ns, latch_ns=latch["latch"] * ns)
    if abs(trip["xdetector"] - trip["xsense0"]) > 0.02 * vdd:
        raise spice.SimulationError("detector and column sense trips differ by more than 2 % of VDD, "
                                    "so one swing no longer serves both")
    return parameters, held


# transistor reference

def reference_deck(temp, vdd, held):
    cycles = [Cycle(write=False, address=0)]
    latches = [f".ic v(q{column})=0 v(xsense{column}.s)=0 v(xsense{column}.sb)={vdd:g}"
               for column in trim.READ_COLUMNS]
    saved = ["clk", "sae", "rwl0"] + [f"q{column}" for column in trim.READ_COLUMNS]
    return "\n".join([
        f"wenkeep model reference, sense path reading a settled held 1 at trim code {CODE}",
        spice.header(temp=temp, vdd=vdd), spice.OPTIONS, spice.netlist(levels=()), supplies(vdd),
        pin_sources(cycles, vdd, CODE, outputs=trim.READ_COLUMNS), trim.sense_path(), trim.initial_state(vdd, held),
        *latches, ".save " + " ".join(f"v({name})" for name in saved),
        f".tran 1n {CLOCK_RISE_NS + 400:g}n 0 {spice.MAX_STEP_NS:g}n", ".end", ""])


def access_transistors(folder, temp, vdd, held):
    """Clock to Q of the slower of the two read columns, and CLK to SAE (ns)."""
    raw = spice.run(reference_deck(temp, vdd, held), folder, f"reference_{temp:g}C")
    names = ["v(clk)", "v(sae)"] + [f"v(q{column})" for column in trim.READ_COLUMNS]
    wave = measure.load(raw, names)
    time = wave["time"] * 1e9
    rise = clock_rise_ns(0)
    clock = measure.crossing(time, wave["v(clk)"], vdd / 2, "rise", after=rise - 20, before=rise + 20)
    times = []
    for column in trim.READ_COLUMNS:
        q = wave[f"v(q{column})"]
        if measure.value_at(time, q, clock) > 0.1 * vdd:
            raise measure.MeasureError(f"q{column} was not low before the read")
        times.append(measure.crossing(time, q, vdd / 2, "rise", after=clock) - clock)
    sae = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise", after=clock) - clock
    return max(times), sae


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    temp = float(spice.environment("SIGNOFF_TEMP"))
    vdd = spice.corner_vdd()

    leakage = block_leakage(folder, temp, vdd)
    standby = model.standby_na(leakage)
    # the whole macro's standby transient spent over 20 minutes in its operating point at slow,
    # 0 C, so the transistor figure is taken at the corners of the specification's standby rows
    corner = spice.environment("SIGNOFF_CORNER")
    macro_standby = standby_transistors(folder) if corner in STANDBY_CORNERS else None

    parameters, held = access_parameters(folder, temp, vdd)
    times = model.access(parameters)
    transistor_ns, transistor_sae_ns = access_transistors(folder, temp, vdd, held)

    print(f"access_ns = {times['access_ns']:.2f}")
    print(f"access_transistor_ns = {transistor_ns:.2f}")
    print(f"access_error_pct = {model.access_error_pct(times['access_ns'], transistor_ns):.2f}")
    print(f"standby_na = {standby:.4g}")
    if macro_standby:
        print(f"standby_transistor_na = {macro_standby[0]:.4g}")
        print(f"standby_transistor_drift_pct = {macro_standby[1]:.3g}")
    else:
        print(f"no whole-macro standby transient at {corner}; it runs at {', '.join(STANDBY_CORNERS)}",
              file=sys.stderr)
    print(f"trim_code = {CODE}")
    for name in ("rwl_ns", "rwlr_ns", "data_ns", "sae_ns"):
        print(f"model_{name} = {times[name]:.2f}")
    print(f"sae_transistor_ns = {transistor_sae_ns:.2f}")
    print(f"held1_v = {held['q']:.4f}")
    for name, value in vars(parameters).items():
        print(f"{name} = {value:.4g}")
    for name, value in leakage.items():
        print(f"leak_{name}_na = {value:.4g}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "model")
