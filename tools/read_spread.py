#!/usr/bin/env python3
"""Runs the read-spread bench with many column copies at its three corners and records the figures."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/wenkeep.toml"
RESULTS = ROOT / "doc" / "read_spread.md"
RUNS = ROOT / "build" / "read_spread"
CORNERS = ("slow", "slow_n_fast_p", "fast_n_slow_p")
COLUMNS = [("read1_mean_mv", "Read 1 mean (mV)"), ("read1_sigma_mv", "Read 1 sigma (mV)"),
           ("read1_3sigma_mv", "Read 1 mean - 3 sigma (mV)"), ("read1_worst_mv", "Read 1 worst (mV)"),
           ("read1_latch_errors", "Read 1 latch errors"),
           ("read0_mean_mv", "Read 0 mean (mV)"), ("read0_sigma_mv", "Read 0 sigma (mV)"),
           ("read0_3sigma_mv", "Read 0 mean - 3 sigma (mV)"), ("read0_worst_mv", "Read 0 worst (mV)"),
           ("read0_latch_errors", "Read 0 latch errors")]
SETTINGS = [("trim_code", "Trim code"), ("held1_settled_v", "Held 1 (V)"),
            ("trip_mean_v", "Trip mean (V)"), ("trip_sigma_mv", "Trip sigma (mV)")]


@dataclass
class Run:
    corner: str
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    error: str = ""


def execute(run, copies):
    folder = RUNS / run.corner
    command = ["signoff", "sim", CONFIG, "read_spread", "--corner", run.corner, "--out", str(folder), "-j", "1"]
    environment = dict(os.environ, WENKEEP_SPREAD_COPIES=str(copies))
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (RUNS / f"{run.corner}.out").write_text(output)

    # the rows fail where a figure misses its limit, so the exit code alone is not a failed run
    summary = re.search(rf"(?m)^read_spread {re.escape(run.corner)}[^:]*: (.*)$", output)
    if not summary:
        run.error = f"no figures in the output of signoff sim, exit code {result.returncode}"
        return run
    run.figures = {name: value.strip() for name, value in re.findall(r"(\w+)=([^,(]+)", summary.group(1))}
    missing = [name for name, _ in COLUMNS + SETTINGS if name not in run.figures]
    if missing:
        run.error = "no " + ", ".join(missing)
    elif run.figures.get("copies") != str(copies):
        run.error = f"the run held {run.figures.get('copies')} copies, not {copies}"
    return run


def table(runs, columns):
    lines = ["| Corner | " + " | ".join(title for _, title in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for run in runs:
        cells = [f"failed ({run.error})"] + [""] * (len(columns) - 1) if run.error else \
            [run.figures[name] for name, _ in columns]
        lines.append(f"| {run.corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode:
        return "an unknown commit"
    return f"commit {commit.stdout.strip()}" + (" with local changes" if changed.stdout.strip() else "")


def document(runs, copies):
    minutes = ", ".join(f"{run.seconds / 60:.1f} ({run.corner})" for run in runs)
    return "\n".join([
        "# Read spread of one column",
        "",
        f"Each corner is one run of the read-spread bench with {copies} copies of one column on one die, "
        "each copy its own instances of the cell under test, its read bitline with the other cells' "
        "load, precharge, sense inverter and output latch, so that every copy draws its own "
        "mismatch. The kit's mismatch sections are loaded with seed 1 for the sense path that "
        "times SAE, which is trimmed at 27 C and 1.2 V by the search of the trim bench and then "
        "run once at the corner. Its word lines, write bitlines, SAE and precharge, recorded within "
        "1 mV, drive the copies, which run in groups of 30 with seeds 1000, 1001 and so on. The "
        "copies read a held 1 started where it settles in standby at the corner, are written 0, and "
        "read that 0 one cycle later. A margin is taken against each copy's own DC sense trip, and a "
        "read whose latch took the wrong value counts as 0 mV. The first 30 copies are the "
        "cells that the CI run of the same bench reads.",
        "",
        f"Schematic simulations with the kit's PSP models at 1.08 V and 0 C, made by `make read-spread` "
        f"({copies} copies a corner) at {revision()}. Wall time in minutes, one core a run: {minutes}. "
        "These runs are not part of CI.",
        "",
        "## Margins",
        "",
        table(runs, COLUMNS),
        "",
        "## Trim and sense trip",
        "",
        table(runs, SETTINGS),
        ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--copies", type=int, default=200, help="column copies a corner")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, each on one core")
    arguments = parser.parse_args()

    RUNS.mkdir(parents=True, exist_ok=True)
    runs = [Run(corner) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = list(pool.map(lambda run: execute(run, arguments.copies), runs))

    RESULTS.write_text(document(done, arguments.copies))
    print(table(done, COLUMNS))
    return 1 if any(run.error for run in done) else 0


if __name__ == "__main__":
    sys.exit(main())
