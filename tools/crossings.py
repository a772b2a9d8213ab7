#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges.

`signoff sim --corner` judges every row of a bench at the given corner, so a row counts here only
where the specification sets it for that process corner.
"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/wenkeep.toml"
RESULTS = ROOT / "doc" / "crossings.md"
RUNS = ROOT / "build" / "crossings"

# process corner, supply and temperature at the ends of the specification's ranges
CROSSINGS = [("slow", 1.08, 0), ("slow", 1.32, 0), ("fast", 1.08, 70), ("fast", 1.32, 70)]

# the sense path holds every periphery block, retention the bitcell, standby the whole macro
# signoff runs a bench under --at only with no samples or with two or more
BENCHES = {"trim": 0, "retention": 2, "standby": 0}
FIGURES = {"trim": ["trim_code", "margin_after_mv", "read1_margin_mv", "read0_margin_mv", "latch_errors"],
           "retention": ["drv_v"],
           "standby": ["standby_na", "standby_drift_pct"]}


@dataclass
class Run:
    bench: str
    corner: str
    vdd: float
    temp: float
    seconds: float = 0.0
    figures: str = ""
    rows: dict = field(default_factory=dict)
    error: str = ""

    @property
    def result(self):
        if self.error:
            return f"fail ({self.error})"
        if not self.rows:
            return "no row at this corner"
        missed = [name for name, status in self.rows.items() if not status.startswith("met")]
        return "fail (" + ", ".join(missed) + ")" if missed else "pass"


def rows_by_bench(config=CONFIG):
    """Binding rows of the configuration and its includes, by bench, with the corners each is set for."""
    rows, pending = {}, [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            includes = data["include"]
            pending += [ROOT / path for path in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            bench = row["figure"].split(".")[0]
            rows.setdefault(bench, {})[row["name"]] = (row.get("corners"), "samples" in row)
    return rows


def command(run, samples, folder):
    return ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--samples", str(samples),
            "--at", f"vdd={run.vdd:g}", "--at", f"temp={run.temp:g}", "--out", str(folder), "-j", "1"]


def parse(run, output, rows, samples):
    """The bench's main figures and the status of each row set for this corner."""
    summary = re.search(rf"(?m)^{re.escape(run.bench)} {re.escape(run.corner)} [^:]*: (.*)$", output)
    if not summary:
        raise ValueError("no figures in the output of signoff sim")
    printed = dict(re.findall(r"(\w+)=([^,(]+)", summary.group(1)))
    missing = [name for name in FIGURES[run.bench] if name not in printed]
    if missing:
        raise ValueError("no " + ", ".join(missing))
    run.figures = ", ".join(f"{name} {printed[name].strip()}" for name in FIGURES[run.bench])

    applicable = [name for name, (corners, sampled) in rows.items()
                  if (corners is None or run.corner in corners) and (samples or not sampled)]
    verdicts = dict(re.findall(r"(?m)^row (\w+), ([^:]+):", output))
    for name in applicable:
        if name not in verdicts:
            raise ValueError(f"no verdict for {name}")
        run.rows[name] = verdicts[name].strip()


def execute(run, samples, rows):
    folder = RUNS / f"{run.bench}_{run.corner}_{run.vdd:g}V_{run.temp:g}C"
    start = time.monotonic()
    result = subprocess.run(command(run, samples, folder), cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (RUNS / f"{folder.name}.out").write_text(output)
    # signoff sim also fails on the rows set for other corners, so its exit code is not the verdict
    try:
        parse(run, output, rows, samples)
    except ValueError as error:
        run.error = f"{error}, signoff sim exit code {result.returncode}"
    return run


def table(runs):
    lines = ["| Bench | Process | VDD (V) | Temp (C) | Figures | Minutes | Result |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        figures = run.figures.replace("|", "/") or "none"
        lines.append(f"| {run.bench} | {run.corner} | {run.vdd:g} | {run.temp:g} | {figures} | "
                     f"{run.seconds / 60:.1f} | {run.result} |")
    return "\n".join(lines)


def document(runs):
    return "\n".join([
        "# Crossings of the specification's ranges",
        "",
        "Each block's shortest bench is run once at the corners where the specification's ranges "
        "cross: the slow process at 0 C and the fast process at 70 C, each at 1.08 V and at 1.32 V. "
        "The sense-path bench (trim) holds every periphery block with two full columns, the "
        "retention deck holds the bitcell in two fixed-seed mismatch samples, and the standby deck "
        "holds the whole macro. VDDH is VDD + 0.3 V throughout.",
        "",
        "Every figure is from a schematic simulation through `signoff sim` (`make crossings`). "
        "A result names the rows that the specification sets at that process corner, judged by "
        "signoff, and a run that stopped or printed no figures counts as a failure. These runs are "
        "not part of CI.",
        "",
        "## Results",
        "",
        table(runs),
        ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, each on one core")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    arguments = parser.parse_args()

    RUNS.mkdir(parents=True, exist_ok=True)
    rows = rows_by_bench()
    benches = arguments.bench or list(BENCHES)
    runs = [Run(bench, corner, vdd, temp) for bench in benches for corner, vdd, temp in CROSSINGS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = list(pool.map(lambda run: execute(run, BENCHES[run.bench], rows.get(run.bench, {})), runs))

    RESULTS.write_text(document(done))
    print(table(done))
    return 1 if any(run.result.startswith("fail") for run in done) else 0


if __name__ == "__main__":
    sys.exit(main())
