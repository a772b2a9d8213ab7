"""Simulation options against a tight reference, on the whole macro and on the trim bench.

Runs outside CI, from the run folder of a `signoff sim` of the trim bench at the corner, which
holds the corner's header and the cells as signoff gives them:

    signoff sim signoff/wenkeep.toml trim --corner slow --samples 0
    python3 tools/compare_options.py --corner slow --set reference --part macro

Each call runs one option set on one part and prints one result line as JSON, so that the calls
can run side by side, one ngspice thread each.
"""

import argparse
import contextlib
import io
import json
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wenkeep import macro, measure, spice, trim  # noqa: E402
from wenkeep.stimulus import BITS, Cycle, checkerboard, clock_rise_ns  # noqa: E402

BASE = "klu abstol=1e-12 chgtol=1e-16"
SETS = {
    "reference": (f".option {BASE} method=gear reltol=1e-4", 1),
    "built": (f".option {BASE} method=trap reltol=1e-3", 20),
    "reltol_2e-3": (f".option {BASE} method=trap reltol=2e-3", 20),
    "trtol_10": (f".option {BASE} method=trap reltol=1e-3 trtol=10", 20),
    "reltol_2e-3_vntol_1e-5": (f".option {BASE} method=trap reltol=2e-3 vntol=1e-5", 20),
    "reltol_2e-3_trtol_10": (f".option {BASE} method=trap reltol=2e-3 trtol=10", 20),
    "trtol_10_step_100": (f".option {BASE} method=trap reltol=1e-3 trtol=10", 100),
    "trtol_10_xmu_0.45": (f".option {BASE} method=trap xmu=0.45 reltol=1e-3 trtol=10", 20),
    "trtol_10_xmu_0.4": (f".option {BASE} method=trap xmu=0.4 reltol=1e-3 trtol=10", 20),
    "gear": (f".option {BASE} method=gear reltol=1e-3", 20),
    "gear_trtol_10": (f".option {BASE} method=gear reltol=1e-3 trtol=10", 20),
    "gear_reltol_2e-3": (f".option {BASE} method=gear reltol=2e-3", 20),
    "gear_reltol_2e-3_trtol_10": (f".option {BASE} method=gear reltol=2e-3 trtol=10", 20),
    "gear_reltol_2e-3_trtol_20": (f".option {BASE} method=gear reltol=2e-3 trtol=20", 20),
    "gear_reltol_3e-3_trtol_10": (f".option {BASE} method=gear reltol=3e-3 trtol=10", 20),
}
TRIM_CODE = 3
TRIP_SHARE = 0.55


def corner_environment(source, folder):
    header = (source / "header.spice").read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", header).group(1)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header).group(1)
    offset = re.search(r"(?m)^\.param\s+vddh_offset\s*=\s*(\S+)", header).group(1)
    return {"SIGNOFF_HEADER": str(source / "header.spice"), "SIGNOFF_NETLIST": str(source / "cells.spice"),
            "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd, "SIGNOFF_VDDH_OFFSET": offset,
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": header.splitlines()[0].lstrip("* ").strip()}


def statistics(log):
    text = Path(log).read_text(errors="replace")
    found = {}
    for key, pattern in (("iterations", r"Transient iterations = (\d+)"),
                         ("accepted", r"Accepted timepoints = (\d+)"),
                         ("rejected", r"Rejected timepoints = (\d+)"),
                         ("total_s", r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
                         ("transient_s", r"Transient analysis time = ([0-9.eE+-]+)")):
        match = re.search(pattern, text)
        found[key] = float(match.group(1)) if match else None
    return found


def macro_part(folder, vdd):
    """One write of the checkerboard into word 0 over its inverse, then its read."""
    run = [Cycle(write=True, address=0, data=checkerboard(0)), Cycle(write=False, address=0)]
    words = macro.start_words(0)
    text = macro.deck("one write and one read", run, vdd, TRIM_CODE,
                      macro.array_state(words, vdd) + "\n"
                      + macro.periphery_levels(macro.circuit(run, vdd, TRIM_CODE), folder))
    extra = ["xmacro.sae"] + [f"xmacro.rbl{bit}" for bit in range(BITS)]
    text = text.replace("\n.end\n", "\n.save " + " ".join(f"v({node})" for node in extra)
                        + "\n.option acct\n.end\n")
    raw = spice.run(text, folder, "macro")
    errors, rows, access = macro.checked(raw, run, words, vdd)
    wave = measure.load(raw, ["v(clk)", "v(xmacro.sae)"] + [f"v(xmacro.rbl{bit})" for bit in range(BITS)])
    times = wave["time"] * 1e9
    rise = clock_rise_ns(1)
    clock = measure.crossing(times, wave["v(clk)"], vdd / 2, "rise", after=rise - 20, before=rise + 20)
    sae = measure.crossing(times, wave["v(xmacro.sae)"], vdd / 2, "rise", after=clock, before=rise + 500)
    trip = TRIP_SHARE * vdd
    data = checkerboard(0)
    read0 = min(measure.value_at(times, wave[f"v(xmacro.rbl{bit})"], sae) - trip
                for bit in range(BITS) if not data >> bit & 1)
    read1 = min(trip - measure.value_at(times, wave[f"v(xmacro.rbl{bit})"], sae)
                for bit in range(BITS) if data >> bit & 1)
    return dict(bit_errors=errors + rows, read_access_ns=access, sae_ns=sae - clock,
                read0_margin_mv=1e3 * read0, read1_margin_mv=1e3 * read1,
                **statistics(folder / "macro.log"))


def trim_part():
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        trim.main()
    figures = {}
    for line in printed.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        with contextlib.suppress(ValueError):
            figures[name.strip()] = float(value)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--set", required=True, choices=SETS)
    parser.add_argument("--part", required=True, choices=("macro", "trim"))
    parser.add_argument("--source", help="run folder of the trim bench at the corner")
    arguments = parser.parse_args()

    root = Path(__file__).resolve().parents[1]
    source = Path(arguments.source or root / "build" / "options" / "source" / arguments.corner).resolve()
    folder = (root / "build" / "options" / arguments.corner / arguments.set / arguments.part).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(corner_environment(source, folder))
    spice.OPTIONS, spice.MAX_STEP_NS = SETS[arguments.set]

    started = time.monotonic()
    result = {"corner": arguments.corner, "set": arguments.set, "part": arguments.part}
    try:
        if arguments.part == "macro":
            result.update(macro_part(folder, spice.corner_vdd()))
        else:
            result.update(trim_part())
    except (spice.SimulationError, measure.MeasureError) as error:
        result["failed"] = str(error)
    result["seconds"] = round(time.monotonic() - started, 1)
    print(json.dumps(result))


if __name__ == "__main__":
    main()
