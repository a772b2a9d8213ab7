"""Plots of the datasheet: sign-off values of a CI run, and the read path at the slow corner.

Writes doc/datasheet_standby.png, doc/datasheet_retention.png, doc/datasheet_margin.png and
doc/datasheet_read_slow.png. The read path comes from a run of the trim bench at the slow corner
that this script makes with signoff sim.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wenkeep import measure  # noqa: E402
from wenkeep.stimulus import clock_rise_ns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["typical", "slow", "fast", "slow_n_fast_p", "fast_n_slow_p"]


def values(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: no values")
    return rows


def figure_of(rows, row):
    return [(entry["where"], float(entry["value"])) for entry in rows if entry["row"] == row]


def corner_of(where):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where.startswith(corner):
            return corner
    raise SystemExit(f"no corner in {where!r}")


def standby(rows):
    points = figure_of(rows, "standby_typical") + figure_of(rows, "standby_fast_hot")
    if not points:
        raise SystemExit("no standby rows in the values")
    labels = ["typical, 1.2 V, 27 C" if corner_of(where) == "typical" else "fast, 1.32 V, 70 C"
              for where, _ in points]
    limits = [2 if corner_of(where) == "typical" else 150 for where, _ in points]
    fig, axis = plt.subplots(figsize=(5, 3.2))
    axis.bar(labels, [value for _, value in points], color="tab:blue", label="schematic")
    axis.scatter(labels, limits, marker="_", s=900, color="tab:red", label="limit")
    axis.set_yscale("log")
    axis.set_ylabel("standby current, VDD + VDDH (nA)")
    axis.legend()
    fig.tight_layout()
    fig.savefig(DOC / "datasheet_standby.png", dpi=110)


def retention(rows):
    points = figure_of(rows, "retention_voltage")
    if not points:
        raise SystemExit("no retention rows in the values")
    groups = {}
    for where, value in points:
        temp = re.search(r"temp=(\d+)", where)
        key = f"{corner_of(where)}, {temp.group(1) if temp else '?'} C"
        groups.setdefault(key, []).append(value)
    fig, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist(list(groups.values()), bins=[0.025 + 0.05 * step for step in range(14)], label=list(groups),
              histtype="barstacked", rwidth=0.8)
    axis.axvline(0.6, color="tab:red", label="limit")
    axis.set_xlabel("worst retention voltage of a sample of 20 cells (V)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOC / "datasheet_retention.png", dpi=110)


def margin(rows):
    codes = {corner_of(where): value for where, value in figure_of(rows, "trim_code")}
    margins = {corner_of(where): value for where, value in figure_of(rows, "rbl_margin")}
    corners = [corner for corner in CORNERS if corner in codes and corner in margins]
    if not corners:
        raise SystemExit("no trim rows in the values")
    fig, axis = plt.subplots(figsize=(5, 3.2))
    for corner in corners:
        axis.scatter(codes[corner], margins[corner], label=corner)
    samples = [value for _, value in figure_of(rows, "trim_mismatch")]
    if samples:
        axis.scatter([-0.3] * len(samples), samples, marker="x", color="gray", label="slow die samples")
    axis.axhline(100, color="tab:red", label="limit")
    axis.set_xlabel("trim code found at 27 C, 1.2 V")
    axis.set_ylabel("read-bitline margin at SAE (mV)")
    axis.set_xlim(-0.8, 7.5)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOC / "datasheet_margin.png", dpi=110)


def read_slow(folder):
    out = folder / "trim_slow"
    command = ["signoff", "sim", "signoff/wenkeep.toml", "trim", "--corner", "slow", "--samples", "0",
               "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim failed:\n{result.stdout}{result.stderr}")
    plot_read(out / "spec" / "trim" / "slow")


def plot_read(run):
    found = re.search(r"(?m)^trim_code = (\d+)$", (run / "command.log").read_text())
    if not found:
        raise SystemExit(f"no trim code in {run / 'command.log'}")
    code = int(found.group(1))
    raw = run / f"sense_{code}_0C_1.08V.raw"
    names = ["v(clk)", "v(rwl0)", "v(rbl0)", "v(rbl1)", "v(sae)", "v(q0)", "v(q1)"]
    wave = measure.load(raw, names)
    time = wave["time"] * 1e9
    fig, axes = plt.subplots(2, 2, figsize=(7, 4.5), sharex="col", sharey=True)
    reads = ((0, "read of a settled held 1"), (2, "read of a 0 written one cycle earlier"))
    for column, (cycle, title) in enumerate(reads):
        rise = clock_rise_ns(cycle)
        window = (time > rise - 20) & (time < rise + 180)
        for name, label in (("v(clk)", "CLK"), ("v(rwl0)", "RWL"), ("v(sae)", "SAE")):
            axes[0][column].plot(time[window], wave[name][window], label=label)
        for name, label in (("v(rbl0)", "RBL, column 0"), ("v(rbl1)", "RBL, column 1"),
                            ("v(q0)", "Q0"), ("v(q1)", "Q1")):
            axes[1][column].plot(time[window], wave[name][window], label=label)
        axes[0][column].set_title(title, fontsize=8)
        axes[1][column].set_xlabel("time (ns)")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("V")
    fig.suptitle(f"sense path at slow, 1.08 V, 0 C, trim code {code}, schematic", fontsize=9)
    axes[0][1].legend(fontsize=7, loc="right")
    axes[1][1].legend(fontsize=7, loc="right")
    fig.tight_layout()
    fig.savefig(DOC / "datasheet_read_slow.png", dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default=ROOT / "build" / "signoff" / "wenkeep" / "spec" / "values.csv")
    parser.add_argument("--folder", default=ROOT / "build" / "datasheet")
    parser.add_argument("--no-run", action="store_true", help="skip the run at the slow corner")
    args = parser.parse_args()
    rows = values(args.values)
    standby(rows)
    retention(rows)
    margin(rows)
    if not args.no_run:
        read_slow(Path(args.folder))


if __name__ == "__main__":
    main()
