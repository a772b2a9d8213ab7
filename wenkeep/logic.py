"""Sequencer benches in Icarus: the self-checking test against the macro model, and the reset test."""

import os
import re
import subprocess
from pathlib import Path

from wenkeep import spice

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "wk_sequencer.sv"
MACRO_MODEL = ROOT / "rtl" / "wk_macro_model.sv"
BENCHES = ROOT / "benches" / "logic"

# testbench, its sources, and the one figure it prints
RUNS = {
    "sequencer": ([SEQUENCER, MACRO_MODEL, BENCHES / "tb_sequencer.sv"], "failures"),
    "reset": ([SEQUENCER, BENCHES / "tb_sequencer_reset.sv"], "unknown_outputs"),
}


def simulate(folder, name, sources, figure):
    """Compiles and runs one testbench and returns the figure that it printed."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    steps = [["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
             ["vvp", "-n", str(image)]]
    text = ""
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        text += result.stdout + result.stderr
        log.write_text(text)
        if result.returncode != 0:
            raise spice.SimulationError(f"{step[0]} failed on {name}, see {log}")
    if re.search(r"(?im)^.*\berror\b", text):
        raise spice.SimulationError(f"{name} printed an error, see {log}")
    found = re.findall(rf"(?m)^logic\.{figure} = (\d+)$", text)
    if len(found) != 1:
        raise spice.SimulationError(f"{name} did not print logic.{figure} once, see {log}")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for name, (sources, figure) in RUNS.items():
        print(f"{figure} = {simulate(folder, name, sources, figure)}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "logic")
