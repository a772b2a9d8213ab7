"""Held levels of one bitcell through a long sleep, with the kit's PSP build and the low-GMIN build."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wenkeep import lowgmin
from wenkeep.stimulus import cell_state

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "cell_hold"
KIT_MODEL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"

SLEEP = 10_000
MARKS = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10_000)
SETTLE_SLOPE = 1e-3
TEMPS = (0, 70)
SIGMA_CORNERS = ("slow", "slow_n_fast_p", "fast_n_slow_p")
SIGMA_LIMIT = 4.0

# kit mismatch of an hv nMOS threshold, 7 mV um over the root of the gate area
AVT_NMOS = 7e-3

# write of 0 into a held 1 and of 1 into a held 0, 300 ns of word line, fresh levels 1 us later
WRITE_START = 100e-9
WRITE_WIDTH = 300e-9
EDGE = 2e-9
FRESH_AFTER = 1e-6

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b(.*)$", re.IGNORECASE)
PARAM = re.compile(r"(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CheckError(Exception):
    pass


# the cell's devices

def parameters(text):
    found = {}
    for name, number, unit in PARAM.findall(text):
        if unit.lower() not in SCALE:
            raise CheckError(f"unknown unit in {name}={number}{unit}")
        found[name.lower()] = float(number) * SCALE[unit.lower()]
    return found


def devices(bitcell_text):
    """name, terminals, type and parameters of every hv device of the cell."""
    found = []
    for line in bitcell_text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, drain, gate, source, bulk, kind, rest = match.groups()
            found.append({"name": name.lower(), "d": drain, "g": gate, "s": source, "b": bulk,
                          "kind": kind.lower(), "params": parameters(rest), "line": line})
    if not found:
        raise CheckError("no sg13_hv devices in the bitcell netlist")
    return found


def junction(params):
    """Drain and source area and perimeter, as given or as the kit computes them for ng=1."""
    width = params["w"]
    default_area, default_perimeter = width * 0.34e-6, 2 * (width + 0.34e-6)
    explicit = params.get("as", 0) > 1e-50
    return {key: params[key] if explicit and key in params else
            (default_area if key in ("as", "ad") else default_perimeter) for key in ("as", "ad", "ps", "pd")}


def halved_feed(bitcell_text, nodes=("q", "qb")):
    """The cell with the p+ junctions on the held nodes at half their area and perimeter."""
    lines = []
    for line in bitcell_text.splitlines():
        match = DEVICE.match(line.strip())
        if not match or match.group(6).lower() != "sg13_hv_pmos":
            lines.append(line)
            continue
        params = parameters(match.group(7))
        sizes = junction(params)
        if match.group(2) in nodes:
            sizes["ad"], sizes["pd"] = sizes["ad"] / 2, sizes["pd"] / 2
        if match.group(4) in nodes:
            sizes["as"], sizes["ps"] = sizes["as"] / 2, sizes["ps"] / 2
        rest = re.sub(r"\b(as|ad|ps|pd)\s*=\s*\S+", "", match.group(7))
        given = " ".join(f"{key}={value:.6g}" for key, value in sizes.items())
        lines.append(f"{' '.join(match.group(i) for i in range(1, 7))}{rest.rstrip()} {given}")
    return "\n".join(lines) + "\n"


def data_sigma(bitcell_text):
    """Threshold sigma of the read data device, the nMOS whose gate is q and source vss."""
    for device in devices(bitcell_text):
        if device["kind"] == "sg13_hv_nmos" and device["g"] == "q" and "vss" in (device["s"], device["d"]):
            area_um2 = device["params"]["w"] * device["params"]["l"] * 1e12
            return AVT_NMOS / math.sqrt(area_um2)
    raise CheckError("no read data device (nMOS with its gate on q) in the bitcell")


# decks

def hold_deck(corner, temp, bitcell, value):
    # one value a deck: a held 1 and a held 0 of the isolated-header cell in one deck collapsed the step
    lines = [f"wenkeep held {value} through a long sleep, one cell", lowgmin.header(corner, temp),
             f".include {bitcell}", lowgmin.LEAKAGE_OPTIONS,
             "vdd vdd 0 {vdd}", "vddh vddh 0 {vdd + vddh_offset}",
             "* standby bias: word lines off, both write bitlines and the read bitline at vdd",
             "xcell vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell",
             cell_state("xcell", value, "{vdd}"),
             ".save v(xcell.q) i(vdd) i(vddh)",
             f".tran 10m {SLEEP} 0 20"]
    for second in marks():
        lines.append(f".meas tran held_at_{second} find v(xcell.q) at={second}")
    lines += [f".meas tran supply_at_{SLEEP} find par('-i(vdd) - i(vddh)') at={SLEEP}", ".end", ""]
    return "\n".join(lines)


def marks():
    """Sample times, each with the second after it for the slope, the last with the second before."""
    times = set()
    for second in MARKS:
        times.add(second)
        times.add(second + 1 if second < SLEEP else second - 1)
    return sorted(times)


def write_deck(corner, temp, bitcell):
    fall, low_end = WRITE_START, WRITE_START + EDGE + WRITE_WIDTH
    rise_end = low_end + EDGE
    at = rise_end + FRESH_AFTER
    wwl = f"pwl(0 {{vddh}} {fall:g} {{vddh}} {fall + EDGE:g} 0 {low_end:g} 0 {rise_end:g} {{vddh}})"
    low = f"pwl(0 {{vdd}} {fall - 50e-9:g} {{vdd}} {fall - 50e-9 + EDGE:g} 0 {rise_end + 50e-9:g} 0 {rise_end + 50e-9 + EDGE:g} {{vdd}})"
    lines = ["wenkeep fresh levels after a write of each value", lowgmin.header(corner, temp),
             f".include {bitcell}", ".option method=gear reltol=1e-4 abstol=1e-14",
             ".param vddh={vdd + vddh_offset}",
             "vdd vdd 0 {vdd}", "vddh vddh 0 {vddh}", "vbit vbit 0 {vdd}",
             f"vwwl wwl 0 {wwl}", f"vlow low 0 {low}",
             "* write 0 into a held 1, and 1 into a held 0",
             "xzero wwl 0 vddh low vbit vbit vdd 0 wk_bitcell",
             "xone wwl 0 vddh vbit low vbit vdd 0 wk_bitcell",
             cell_state("xzero", 1, "{vdd}"), cell_state("xone", 0, "{vdd}"),
             ".save v(xzero.q) v(xzero.qb) v(xone.q) v(xone.qb)",
             f".tran 1n {at + 10e-9:g} 0 2n",
             f".meas tran fresh0 find v(xzero.q) at={at:g}",
             f".meas tran fresh0_qb find v(xzero.qb) at={at:g}",
             f".meas tran fresh1 find v(xone.q) at={at:g}",
             f".meas tran fresh1_qb find v(xone.qb) at={at:g}",
             ".end", ""]
    return "\n".join(lines)


def read_deck(corner, temp, bitcell_text, levels):
    """Current of the cell's read port into RBL at VDD with RWL open, one copy for each level of q."""
    port = [device for device in devices(bitcell_text) if "x" in (device["d"], device["s"])]
    if not port:
        raise CheckError("no read port (devices on node x) in the bitcell")
    lines = ["wenkeep read-port current at the held and fresh levels", lowgmin.header(corner, temp),
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vrwl rwl 0 {vdd}", "vrwlb rwlb 0 0"]
    for index, level in enumerate(levels):
        lines += [f"vrbl{index} rbl{index} 0 {{vdd}}", f"vq{index} q{index} 0 {level:.6g}"]
        for device in port:
            nodes = [re.sub(r"^(q|rbl|x)$", lambda match: f"{match.group(1)}{index}", device[key]) for key in ("d", "g", "s", "b")]
            rest = device["line"].strip().split(None, 6)[6] if len(device["line"].split()) > 6 else ""
            lines.append(f"{device['name']}_{index} {' '.join(nodes)} {device['kind']} {rest}".rstrip())
    lines += [".control", "op"]
    for index in range(len(levels)):
        lines += [f"let read{index} = -i(vrbl{index}) * 1e9", f"echo \"read{index}_na = $&read{index}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# runs

def spiceinit(folder, model):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {model}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, name, folder):
    try:
        return lowgmin.run(deck, name, folder)
    except lowgmin.CheckError as error:
        raise CheckError(str(error)) from None


def figures(text, names):
    try:
        return lowgmin.figures(text, names)
    except lowgmin.CheckError as error:
        raise CheckError(str(error)) from None


def settle_time(levels):
    """The first mark where the level moves by less than 1 mV in the next second, or None."""
    for second in MARKS[:-1]:
        if abs(levels[second + 1] - levels[second]) < SETTLE_SLOPE:
            return second
    return None


def hold(build, corner, temp, bitcell, folder, variant=""):
    tag = f"{build}{variant}_{lowgmin.label(corner, temp)}"
    names = [f"held_at_{second}" for second in marks()] + [f"supply_at_{SLEEP}"]
    result = {}
    for value in (1, 0) if not variant else (1,):
        deck = hold_deck(corner, temp, bitcell, value)
        found = figures(run(deck, f"hold{value}{variant}_{lowgmin.label(corner, temp)}", folder), names)
        levels = {second: found[f"held_at_{second}"] for second in marks()}
        result[f"held{value}_{tag}_v"] = levels[SLEEP]
        if not variant:
            result[f"supply{value}_{tag}_fa"] = found[f"supply_at_{SLEEP}"] * 1e15
        if value == 1 and not variant:
            settle = settle_time(levels)
            result.update({f"held1_10s_{tag}_v": levels[10], f"settle_{tag}_s": SLEEP if settle is None else settle})
    return result


def fresh(build, corner, temp, bitcell, folder):
    tag = f"{build}_{lowgmin.label(corner, temp)}"
    found = figures(run(write_deck(corner, temp, bitcell), f"write_{lowgmin.label(corner, temp)}", folder),
                    ["fresh0", "fresh0_qb", "fresh1", "fresh1_qb"])
    return {f"fresh0_{tag}_v": found["fresh0"], f"fresh1_{tag}_v": found["fresh1"],
            f"written_{tag}": float(found["fresh0_qb"] > found["fresh0"] and found["fresh1"] > found["fresh1_qb"])}


def read_currents(build, corner, temp, bitcell_text, held, fresh0, folder):
    tag = f"{build}_{lowgmin.label(corner, temp)}"
    found = figures(run(read_deck(corner, temp, bitcell_text, (held, fresh0)), f"read_{lowgmin.label(corner, temp)}", folder),
                    ["read0_na", "read1_na"])
    return {f"read_held1_{tag}_na": found["read0_na"], f"read_fresh0_{tag}_na": found["read1_na"],
            f"read_ratio_{tag}": found["read0_na"] / found["read1_na"] if found["read1_na"] > 0 else float("inf")}


def attempt(work):
    function, args = work
    try:
        return function(*args), None
    except CheckError as error:
        return {}, str(error)


def gaps(results, table, sigma):
    """Held 1 after the sleep minus the fresh 0 of the same build, corner and temperature."""
    found = {}
    for build in ("kit", "lowgmin"):
        for corner in table.values():
            for temp in TEMPS:
                tag = f"{build}_{lowgmin.label(corner, temp)}"
                if f"held1_{tag}_v" in results and f"fresh0_{tag}_v" in results:
                    gap = results[f"held1_{tag}_v"] - results[f"fresh0_{tag}_v"]
                    found[f"gap_{tag}_mv"] = gap * 1e3
                    found[f"gap_{tag}_sigma"] = gap / sigma
    return found


def verdicts(results, table):
    """Cold gaps of the three corners that budget the data device, at SIGMA_LIMIT sigma."""
    misses = []
    for name in SIGMA_CORNERS:
        for build in ("kit", "lowgmin"):
            key = f"gap_{build}_{lowgmin.label(table[name], 0)}_sigma"
            if key not in results:
                misses.append(f"{key} missing")
            elif results[key] < SIGMA_LIMIT:
                misses.append(f"{key} = {results[key]:.2f}, below {SIGMA_LIMIT:g}")
    for key, value in results.items():
        if key.startswith("written_") and value != 1.0:
            misses.append(f"{key}: the write did not flip both cells")
    return misses


# record

def record(path, bitcell, results, table, sigma, misses, errors):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    try:
        shown = bitcell.relative_to(ROOT)
    except ValueError:
        shown = bitcell
    lines = [f"# Held levels of {shown}", "",
             f"Generated by `make cell-hold` (wenkeep/cell_hold.py) at commit {commit or 'unknown'}, schematic cell. "
             f"Each held level is one cell in standby bias (word lines off, both write bitlines and the read bitline at VDD), "
             f"judged at the end of a {SLEEP:,} s sleep. The settle time is the first of {', '.join(str(second) for second in MARKS[:-1])} s "
             f"after which the level moves by less than {SETTLE_SLOPE * 1e3:g} mV in the next second ({SLEEP:,} if none), and a level can "
             f"still drift after it. The fresh levels are q {FRESH_AFTER * 1e6:g} us after a "
             f"{WRITE_WIDTH * 1e9:g} ns write with {EDGE * 1e9:g} ns word-line edges from ideal sources. "
             f"The read current flows into RBL at VDD with RWL at VDD and the data device's gate at the held 1 after the sleep or at the fresh 0. "
             f"The supply current is that of one cell from VDD and VDDH at the end of the sleep. "
             f"The data device's threshold sigma is {sigma * 1e3:.2f} mV (7 mV um over the root of its gate area, from the kit's mismatch parameters).", ""]
    for build, title in (("kit", "Kit's PSP build"), ("lowgmin", "Low-GMIN PSP build (channel GMIN 1e-21 S)")):
        lines += [f"## {title}", "",
                  "| Corner | Temp (C) | Held 1 at 10 s (V) | Settle time (s) | Held 1 at 10,000 s (V) | Same, p+ on the held nodes halved (V) | Held 0 at 10,000 s (V) | Fresh 0 (V) | Gap (mV) | Gap (sigma) | Read current, held 1 / fresh 0 (nA) | Supply, held 1 / held 0 (fA) | Written |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner in table.values():
            for temp in TEMPS:
                tag = f"{build}_{lowgmin.label(corner, temp)}"
                half = f"{build}_half_{lowgmin.label(corner, temp)}"

                def cell(key, form):
                    return form.format(results[key]) if key in results else "failed"
                lines.append("| " + " | ".join([
                    corner.name, f"{temp:g}", cell(f"held1_10s_{tag}_v", "{:.3f}"), cell(f"settle_{tag}_s", "{:.0f}"),
                    cell(f"held1_{tag}_v", "{:.3f}"), cell(f"held1_{half}_v", "{:.3f}"),
                    cell(f"held0_{tag}_v", "{:.4f}"), cell(f"fresh0_{tag}_v", "{:.3f}"), cell(f"gap_{tag}_mv", "{:.0f}"),
                    cell(f"gap_{tag}_sigma", "{:.1f}"),
                    (f"{results[f'read_held1_{tag}_na']:.3g} / {results[f'read_fresh0_{tag}_na']:.3g}"
                     if f"read_held1_{tag}_na" in results else "failed"),
                    (f"{results[f'supply1_{tag}_fa']:.3g} / {results[f'supply0_{tag}_fa']:.3g}"
                     if f"supply1_{tag}_fa" in results else "failed"),
                    ("yes" if results.get(f"written_{tag}") == 1.0 else "no" if f"written_{tag}" in results else "failed")]) + " |")
        lines.append("")
    lines += ["## Verdict", ""]
    if misses or errors:
        lines += [f"- {miss}" for miss in misses] + [f"- run failed: {error}" for error in errors]
    else:
        lines.append(f"Every cold gap at {', '.join(SIGMA_CORNERS)} is at least {SIGMA_LIMIT:g} sigma with both builds, and every write flipped both cells.")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wenkeep.cell_hold")
    parser.add_argument("--bitcell", type=Path, default=ROOT / "cells" / "wk_bitcell.spice")
    parser.add_argument("--record", type=Path, help="markdown record of the figures")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    bitcell = args.bitcell.resolve()

    table = lowgmin.corners()
    text = bitcell.read_text()
    try:
        sigma = data_sigma(text)
        lowgmin.ensure_model()
    except (CheckError, lowgmin.CheckError) as error:
        print(f"cell_hold: {error}", file=sys.stderr)
        return 1

    name = bitcell.stem
    work = []
    for build, model in (("kit", KIT_MODEL), ("lowgmin", lowgmin.MODEL)):
        folder = BUILD / name / build
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder, model)
        half_cell = folder / "halved_feed.spice"
        half_cell.write_text(halved_feed(text))
        for corner in table.values():
            for temp in TEMPS:
                work.append((hold, (build, corner, temp, bitcell, folder)))
                work.append((hold, (build, corner, temp, half_cell, folder, "_half")))
                work.append((fresh, (build, corner, temp, bitcell, folder)))

    results, errors = {"data_sigma_mv": sigma * 1e3}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for found, error in pool.map(attempt, work):
            results.update(found)
            if error:
                errors.append(error)
    results.update(gaps(results, table, sigma))

    reads = []
    for build in ("kit", "lowgmin"):
        for corner in table.values():
            for temp in TEMPS:
                tag = f"{build}_{lowgmin.label(corner, temp)}"
                if f"held1_{tag}_v" in results and f"fresh0_{tag}_v" in results:
                    reads.append((read_currents, (build, corner, temp, text, results[f"held1_{tag}_v"],
                                                  results[f"fresh0_{tag}_v"], BUILD / name / build)))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for found, error in pool.map(attempt, reads):
            results.update(found)
            if error:
                errors.append(error)
    misses = verdicts(results, table)

    for key in sorted(results):
        print(f"cell_hold.{key} = {results[key]:.6g}")
    for miss in misses:
        print(f"cell_hold: not met: {miss}")
    for error in errors:
        print(f"cell_hold: {error}", file=sys.stderr)
    if args.record:
        record(args.record, bitcell, results, table, sigma, misses, errors)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
