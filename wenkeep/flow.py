"""The sequencer through the kit's stock OpenROAD flow, and its routed timing at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from wenkeep import spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "wk_sequencer"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# Metal1 to Metal5 get tracks at 0.48 um by 0.42 um, on the grid of the cells' pins, because the
# platform's own pitches miss it. The top metals keep the platform's.
TRACKS = "".join(f"make_tracks {layer} -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
                 for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")) + """\
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# violation counts of the routed design, by the step that reports them
COUNTS = {
    "5_2_route": ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"),
    "5_3_fillcell": ("design__violations",),
    "6_report": ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                 "finish__timing__drv__hold_violation_count"),
}

STA = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise spice.SimulationError(f"{name} is not on PATH")
    return path


def run(command, log, folder, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env)
    if result.returncode != 0:
        raise spice.SimulationError(f"{Path(command[0]).name} failed, see {log}")
    return Path(log).read_text(errors="replace")


def output(folder, kind, name):
    """One of the files that the flow leaves under folder, which must exist."""
    path = folder / kind / PLATFORM / "wk_sequencer" / "base" / name
    if not path.is_file():
        raise spice.SimulationError(f"the flow left no {path}")
    return path


def implement(folder, cores):
    """Runs the stock flow from RTL to the final database, with every output under folder."""
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / kind, ignore_errors=True)
    (folder / "make_tracks.tcl").write_text(TRACKS)

    # the flow's temporary files go to /tmp
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp")
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}",
               f"OPENROAD_EXE={tool('openroad')}", f"YOSYS_EXE={tool('yosys')}", "finish"]
    run(command, folder / "flow.log", folder, env)


def violations(folder):
    """Sum of the violation counts that the flow's last steps leave in their metrics."""
    total = 0
    for step, names in COUNTS.items():
        path = output(folder, "logs", f"{step}.json")
        try:
            metrics = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise spice.SimulationError(f"{path} cannot be read: {error}")
        for name in names:
            value = metrics.get(name)
            if not isinstance(value, int) or value < 0:
                raise spice.SimulationError(f"{path} has no count {name}")
            total += value
    return total


def slacks(folder, corner):
    """Worst setup and hold slack of the routed design with one corner's Liberty alone."""
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner],
                                 odb=output(folder, "results", "6_final.odb"), sdc=DESIGN / "constraint.sdc",
                                 spef=output(folder, "results", "6_final.spef")))
    text = run([tool("openroad"), "-no_init", "-exit", str(script)], folder / f"sta_{corner}.log", folder)
    found = []
    for check in ("max", "min"):
        values = re.findall(rf"(?m)^worst slack {check} (-?\d+\.\d+)$", text)
        if len(values) != 1:
            raise spice.SimulationError(f"no single {check} slack in sta_{corner}.log")
        found.append(float(values[0]))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES") or os.cpu_count()
    implement(folder, cores)
    count = violations(folder)
    setup, hold = zip(*(slacks(folder, corner) for corner in LIBERTY))
    print(f"violations = {count}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    return 0


if __name__ == "__main__":
    spice.bench(main, "flow")
