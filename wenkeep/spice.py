"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# the levels above the leaf cells, which the configuration does not list
LEVELS = ("wk_array", "wk_macro")

OPTIONS = ".option klu method=gear reltol=3e-4 abstol=1e-14 rshunt=1e15"
# At a relative tolerance of 1e-3 about one run in three stopped with a timestep too small near
# the sense-enable edge. Such a run is repeated once at this tighter tolerance.
TIGHT_OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15"


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def header(temp=None, vdd=None):
    """The corner's header, optionally moved to another temperature and supply."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise SimulationError("header has no single .param vdd line")
    return text


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def vddh_offset():
    return float(environment("SIGNOFF_VDDH_OFFSET"))


def netlist(levels=LEVELS, empty_array=False):
    """The leaf cells as signoff gives them, then the levels above from cells/.

    With empty_array the array keeps its ports and loses its cells, for the operating point
    that gives the periphery its starting levels.
    """
    text = [f".include {environment('SIGNOFF_NETLIST')}"]
    for level in levels:
        if level == "wk_array" and empty_array:
            text.append(EMPTY_ARRAY)
        else:
            text.append(f".include {CELLS / (level + '.spice')}")
    return "\n".join(text)


def _empty_array():
    ports = [f"{line}{index}" for line in ("wwl", "rwl", "rwlb", "wbl", "wblb", "rbl") for index in range(16)]
    return ".subckt wk_array " + " ".join(ports) + " vdd vss\n.ends wk_array"


EMPTY_ARRAY = _empty_array()


def starting_levels(point, skip=("v(vdd)", "v(vddh)")):
    """.nodeset lines from an operating point, as the first guess of a later one."""
    return "\n".join(f".nodeset {name}={volts:.6g}" for name, volts in point.items() if name not in skip)


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = kit / "psp103.osdi"
    if not models.exists():
        raise SimulationError(f"no PSP model at {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {models}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class TimestepTooSmall(SimulationError):
    pass


def run(deck, folder, name, raw=True):
    """Runs one batch deck and returns the path of its raw file.

    ngspice refuses .meas in batch mode with a raw file, so a deck of measures runs with raw=False
    and its results are read from the log by measures().
    """
    try:
        return _run(deck, folder, name, raw)
    except TimestepTooSmall as error:
        if OPTIONS not in deck:
            raise
        print(f"{error}; repeated at reltol=1e-4", file=sys.stderr)
        return _run(deck.replace(OPTIONS, TIGHT_OPTIONS), folder, name, raw)


def _run(deck, folder, name, raw):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    command = ["ngspice", "-b"] + (["-r", raw_path.name] if raw else []) + [deck_path.name]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    failed = re.search(r"(?im)^(error|.*simulation aborted|.*timestep too small|.*measure.*failed)", text)
    if result.returncode != 0 or failed or (raw and not raw_path.exists()):
        reason = failed.group(0).strip() if failed else f"exit code {result.returncode}"
        stop = TimestepTooSmall if "timestep too small" in reason.lower() else SimulationError
        raise stop(f"ngspice failed on {deck_path}: {reason}")
    return raw_path


def measures(folder, name):
    """The .meas results that ngspice printed in a run's log."""
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    return {match[1].lower(): float(match[2])
            for match in re.finditer(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text)}
