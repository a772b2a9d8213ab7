"""Deck assembly and ngspice runs for the command benches."""

import functools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

LEAVES = ("wk_bitcell", "wk_row_decoder", "wk_row_driver", "wk_precharge", "wk_sense",
          "wk_write_driver", "wk_replica", "wk_se_delay", "wk_control")
# the levels above the leaf cells, which the configuration does not list
LEVELS = ("wk_array", "wk_array_load", "wk_macro")

# gear: its steps across the switching bursts of a read are as fine as those of the trapezoidal
# rule at trtol 7, since a step that spans a burst and then fails to converge is not recovered,
# and it damps the stiff latch nodes that the trapezoidal rule rang on
OPTIONS = ".option klu method=gear reltol=2e-3 abstol=1e-12 chgtol=1e-16 trtol=10"
# time step cap of the active benches, for the idle stretches between edges
MAX_STEP_NS = 20
# leakage-speed runs (sleep, settled level): picoamperes into femtofarads over seconds
LEAKAGE_OPTIONS = ".option klu method=gear reltol=1e-3 abstol=1e-14 vntol=1e-3"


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


def defined_cells():
    """The subcircuits that signoff gives, by name."""
    return _subcircuits(environment("SIGNOFF_NETLIST"))


@functools.lru_cache
def _subcircuits(path):
    text = Path(path).read_text(errors="replace")
    return frozenset(match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text))


def extracted_array():
    """True when signoff gives wk_array, which it does only from the drawn layout."""
    return "wk_array" in defined_cells()


def netlist(levels=LEVELS, empty_array=False):
    """The cells as signoff gives them, then the rest of the leaf cells and the levels above from cells/.

    A configuration that lists the drawn array (signoff/array.toml) gives only the extracted
    array and bitcell, so the periphery comes from cells/, and the array's estimated wiring
    stands empty. With empty_array the array keeps its ports and loses its cells, for the
    operating point that gives the periphery its starting levels; that deck takes every cell
    from cells/, because the extracted array cannot be replaced by name.
    """
    given = set() if empty_array else defined_cells()
    text = [] if empty_array else [f".include {environment('SIGNOFF_NETLIST')}"]
    for cell in LEAVES + tuple(levels):
        if cell in given:
            continue
        if cell == "wk_array" and empty_array:
            text.append(EMPTY_ARRAY)
        elif cell == "wk_array_load" and "wk_array" in given:
            text.append(EMPTY_LOAD)
        else:
            text.append(f".include {CELLS / (cell + '.spice')}")
    return "\n".join(text)


def array_separator():
    """What joins a bitcell's name to its node in the macro: xc0_0.q in the schematic, xc0_0_q extracted."""
    return "_" if extracted_array() else "."


ARRAY_PORTS = [f"{line}{index}" for line in ("wwl", "rwl", "rwlb", "wbl", "wblb", "rbl") for index in range(16)]
EMPTY_ARRAY = ".subckt wk_array " + " ".join(ARRAY_PORTS) + " vdd vss\n.ends wk_array"
EMPTY_LOAD = ".subckt wk_array_load " + " ".join(ARRAY_PORTS) + " vss\n.ends wk_array_load"


def starting_levels(point, skip=("v(vdd)", "v(vddh)")):
    """.nodeset lines from an operating point, as the first guess of a later one."""
    return _node_lines(".nodeset", point, skip)


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = kit / "psp103.osdi"
    if not models.exists():
        raise SimulationError(f"no PSP model at {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {models}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, raw=True):
    """Runs one batch deck and returns the path of its raw file.

    ngspice refuses .meas in batch mode with a raw file, so a deck of measures runs with raw=False
    and its results are read from the log by measures().
    """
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
        raise SimulationError(f"ngspice failed on {deck_path}: {reason}")
    # a failed operating point falls back to a transient one, which does not hold the deck's
    # initial conditions, so a deck that starts from stored cells would start from other ones
    if re.search(r"(?m)^\.ic ", deck) and "Transient op started" in text:
        raise SimulationError(f"ngspice failed on {deck_path}: its operating point failed, and the "
                              "transient op that replaced it does not hold the initial conditions")
    return raw_path


def initial_conditions(state, skip=("v(vdd)", "v(vddh)")):
    """.ic lines that start a deck where another one ended."""
    return _node_lines(".ic", state, skip)


def _node_lines(keyword, voltages, skip):
    return "\n".join(f"{keyword} {name}={volts:.6g}" for name, volts in voltages.items() if name not in skip)


def measures(folder, name):
    """The .meas results that ngspice printed in a run's log."""
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    return {match[1].lower(): float(match[2])
            for match in re.finditer(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text)}


def bench(main, name):
    """Runs a command bench's main and exits non-zero, with the reason, when a run or measure failed."""
    from wenkeep.measure import MeasureError
    try:
        sys.exit(main())
    except (MeasureError, SimulationError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
