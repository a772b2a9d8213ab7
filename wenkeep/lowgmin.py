"""Held levels, retention and standby rerun with the low-GMIN build of the kit's PSP model."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wenkeep.stimulus import cell_state

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "lowgmin"
MODEL = BUILD / "psp103.osdi"
RUNS = BUILD / "runs"
LIMITS = ROOT / "signoff" / "wenkeep.limits.toml"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

LEVELS = ("wk_array", "wk_macro")
HOLD_TEMPS = (0, 70)
HOLD_SECONDS = 100
# a held 1 counts as settled once it moves by less than this over one second
SETTLE_VOLTS = 1e-3
LEAKAGE_OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-16"
RETENTION = (("slow", 0), ("slow", 70), ("fast", 0), ("fast", 70))
STANDBY = (("typical", None), ("fast", 70))

# The kit's build puts 1e-15 S across every channel, which alone gives 1.2 fA in the guard device
# (hv nMOS 0.3/0.45 um, gate at -0.4 V, drain at 1.2 V, source and bulk at 0 V). Its channel
# carries well under 0.1 fA there, so more than that means the kit's module was loaded.
GUARD_LIMIT_FA = 0.1

FAILED = re.compile(r"(?im)^(error\b.*|.*simulation aborted.*|.*timestep too small.*|.*measure.*failed.*)$")
FIGURE = re.compile(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t]+\w+[ \t]*=.*)?[ \t]*$")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    vddh_offset: float = 0.3


def corners(path=LIMITS):
    found = {}
    for entry in tomllib.loads(Path(path).read_text()).get("corner", []):
        params = entry.get("params", {})
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                      float(params.get("vddh_offset", 0.3)))
    if not found:
        raise CheckError(f"no corners in {path}")
    return found


def header(corner, temp=None):
    temp = corner.temp if temp is None else temp
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}"))
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {temp:g} C, low-GMIN PSP"]
    lines += [f".lib {KIT_MODELS}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {KIT_MODELS}/sg13g2_bondpad.lib", f".temp {temp:g}", f".param vdd={corner.vdd:g}",
              f".param vddh_offset={corner.vddh_offset:g}"]
    return "\n".join(lines)


def label(corner, temp):
    return f"{corner.name}_{corner.temp if temp is None else temp:g}C"


# decks

def guard_deck(corner):
    return "\n".join([
        "wenkeep low-GMIN guard, off current of one hv nMOS",
        header(corner),
        "vd d 0 1.2", "vg g 0 -0.4", "vs s 0 0",
        "xguard d g s 0 sg13_hv_nmos w=0.3u l=0.45u",
        ".control", "op", "let guard = abs(i(vs)) * 1e15", "echo \"guard_fa = $&guard\"", ".endc",
        ".end", ""])


def hold_deck(corner, temp, bitcell):
    lines = ["wenkeep low-GMIN held levels, one cell each value", header(corner, temp), f".include {bitcell}",
             LEAKAGE_OPTIONS, "vdd vdd 0 {vdd}", "vddh vddh 0 {vdd + vddh_offset}",
             "* standby bias: word lines off, both write bitlines and the read bitline at vdd",
             "xone vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell",
             "xzero vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell",
             cell_state("xone", 1, "{vdd}"), cell_state("xzero", 0, "{vdd}"),
             ".save v(xone.q) v(xzero.q)",
             # the held nodes move at leakage speed, so a one-second step is fine
             f".tran 10m {HOLD_SECONDS} 0 1"]
    lines += [f".meas tran held1_at_{second} find v(xone.q) at={second}" for second in range(HOLD_SECONDS + 1)]
    lines += [f".meas tran held0_at_{HOLD_SECONDS} find v(xzero.q) at={HOLD_SECONDS}", ".end", ""]
    return "\n".join(lines)


def split_title(text):
    title, _, body = text.partition("\n")
    return title, body


def absolute_includes(body, base=ROOT):
    """Relative .include and .lib paths of a bench, resolved from the project root."""
    def resolve(match):
        keyword, path, rest = match.group(1), match.group(2).strip("\"'"), match.group(3)
        if os.path.isabs(path):
            return match.group(0)
        return f"{keyword} {base / path}{rest}"
    return re.sub(r"(?im)^(\.include|\.lib)\s+(\S+)(.*)$", resolve, body)


def included(body):
    return {Path(path.strip("\"'")).name for path in re.findall(r"(?im)^\.include\s+(\S+)", body)}


def retention_deck(corner, temp, bitcell, deck=BENCHES / "retention.sp"):
    title, body = split_title(Path(deck).read_text())
    body = absolute_includes(body)
    cells = [] if "wk_bitcell.spice" in included(body) else [f".include {bitcell}"]
    return "\n".join([title, header(corner, temp)] + cells + [body])


def standby_deck(corner, temp, bitcell, deck=BENCHES / "standby.sp"):
    title, body = split_title(Path(deck).read_text())
    body = absolute_includes(body)
    already = included(body)
    leaves = []
    for path in sorted(CELLS.glob("wk_*.spice")):
        if path.stem in LEVELS or path.name in already:
            continue
        leaves.append(bitcell if path.stem == "wk_bitcell" else path)
    return "\n".join([title, header(corner, temp)] + [f".include {path}" for path in leaves] + [body])


# runs and their logs

def spiceinit(folder):
    """ngspice keeps the first module of a name, so this start-up file loads the low-GMIN build and nothing else."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {MODEL}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ensure_model():
    if MODEL.exists():
        return
    try:
        result = subprocess.run(["bash", str(ROOT / "tools" / "low_gmin_psp.sh"), str(BUILD)], cwd=ROOT)
    except OSError as error:
        raise CheckError(f"could not run tools/low_gmin_psp.sh ({error})") from None
    if result.returncode != 0 or not MODEL.exists():
        raise CheckError(f"could not build {MODEL}")


def run(deck, name, folder=RUNS):
    """Runs one batch deck without a raw file and returns its log."""
    deck_path = Path(folder) / f"{name}.sp"
    log_path = Path(folder) / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise CheckError(f"{name}: could not start ngspice ({error})") from None
    text = log_path.read_text(errors="replace")
    reason = failure(text) or (f"exit code {result.returncode}" if result.returncode else None)
    if reason:
        raise CheckError(f"{name}: ngspice failed ({reason}), see {log_path}")
    return text


def failure(text):
    """The first line of a log that shows a failed run, or None."""
    found = FAILED.search(text)
    return found.group(0).strip() if found else None


def figures(text, names):
    """The named `name = number` lines of a log. A name that is missing is an error."""
    found = {match[1].lower(): float(match[2]) for match in FIGURE.finditer(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in names}


def settled(levels, step=1.0):
    """Level and time where a held node first moves by less than SETTLE_VOLTS in one step.

    levels are samples one step apart from time 0. The first step is skipped, since the stack
    nodes are still leaving their initial conditions there. With no such step the last sample is
    the figure.
    """
    if len(levels) < 3:
        raise CheckError("too few samples of the held level")
    for index in range(1, len(levels) - 1):
        if abs(levels[index + 1] - levels[index]) < SETTLE_VOLTS:
            return levels[index], index * step
    return levels[-1], (len(levels) - 1) * step


# the three parts

def held(corner, temp, bitcell):
    name = f"held_{label(corner, temp)}"
    wanted = [f"held1_at_{second}" for second in range(HOLD_SECONDS + 1)] + [f"held0_at_{HOLD_SECONDS}"]
    found = figures(run(hold_deck(corner, temp, bitcell), name), wanted)
    level, time = settled([found[f"held1_at_{second}"] for second in range(HOLD_SECONDS + 1)])
    tag = label(corner, temp)
    return {f"held1_{tag}_v": level, f"held1_{tag}_s": time, f"held0_{tag}_v": found[f"held0_at_{HOLD_SECONDS}"]}


def retention(corner, temp, bitcell):
    tag = label(corner, temp)
    found = figures(run(retention_deck(corner, temp, bitcell), f"retention_{tag}"), ["drv_v"])
    return {f"drv_{tag}_v": found["drv_v"]}


def standby(corner, temp, bitcell):
    tag = label(corner, temp)
    found = figures(run(standby_deck(corner, temp, bitcell), f"standby_{tag}"), ["standby_na", "standby_drift_pct"])
    return {f"standby_{tag}_na": found["standby_na"], f"standby_drift_{tag}_pct": found["standby_drift_pct"]}


def guard(corner):
    value = figures(run(guard_deck(corner), "guard"), ["guard_fa"])["guard_fa"]
    if value >= GUARD_LIMIT_FA:
        raise CheckError(f"guard device carries {value:.3g} fA, so the kit's PSP build was loaded, not {MODEL}")
    return {"guard_fa": value}


def jobs(table, bitcell):
    # longest first, so that two workers finish together
    work = [(standby, table[name], temp) for name, temp in STANDBY]
    work += [(retention, table[name], temp) for name, temp in RETENTION]
    work += [(held, corner, temp) for corner in table.values() for temp in HOLD_TEMPS]
    return [(function, corner, temp, bitcell) for function, corner, temp in work]


def expected(table):
    names = ["guard_fa"]
    for name, temp in STANDBY:
        tag = label(table[name], temp)
        names += [f"standby_{tag}_na", f"standby_drift_{tag}_pct"]
    names += [f"drv_{label(table[name], temp)}_v" for name, temp in RETENTION]
    for corner in table.values():
        for temp in HOLD_TEMPS:
            tag = label(corner, temp)
            names += [f"held1_{tag}_v", f"held1_{tag}_s", f"held0_{tag}_v"]
    return names


def attempt(work):
    function, corner, temp, bitcell = work
    try:
        return function(corner, temp, bitcell), None
    except CheckError as error:
        return {}, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wenkeep.lowgmin")
    parser.add_argument("--bitcell", type=Path, default=CELLS / "wk_bitcell.spice",
                        help="bitcell netlist used in place of cells/wk_bitcell.spice")
    args = parser.parse_args(argv)
    bitcell = args.bitcell.resolve()

    table = corners()
    results, errors = {}, []
    try:
        ensure_model()
        RUNS.mkdir(parents=True, exist_ok=True)
        spiceinit(RUNS)
        results.update(guard(table["typical"]))
    except CheckError as error:
        print(f"lowgmin: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for found, error in pool.map(attempt, jobs(table, bitcell)):
            results.update(found)
            if error:
                errors.append(error)

    for name in expected(table):
        if name in results:
            print(f"lowgmin.{name} = {results[name]:.6g}")
        else:
            errors.append(f"figure lowgmin.{name} is missing")
    for error in errors:
        print(f"lowgmin: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
