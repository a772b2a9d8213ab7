#!/usr/bin/env python3
"""Figures of the model that CI does not simulate, with the block simulations they come from."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wenkeep import lowgmin, measure, model, model_bench, spice, trim  # noqa: E402

RUNS = ROOT / "build" / "model_record"
HOLD_TEMPS = (0, 70)
STANDBY_TEMPS = (0, 27, 70)
CURVE_TEMPS = range(0, 71, 10)
# early samples of the held level, so that a 1 that collapses is still caught on its way down
SAMPLE_START_S = 2.0
SAMPLE_STEP_S = 4.0
WORKERS = 5
# a block below this at every temperature is solver noise, so its fit is skipped
NEGLIGIBLE_NA = 1e-6

# mean and sigma (mV) of the 200-copy read-spread record at 1.08 V and 0 C, commit eb09b1e
READ_SPREAD = {
    ("slow", 1): (520.5, 69.6), ("slow", 0): (453.3, 40.1),
    ("slow_n_fast_p", 1): (503.6, 81.4), ("slow_n_fast_p", 0): (479.7, 8.0),
    ("fast_n_slow_p", 1): (535.1, 12.0), ("fast_n_slow_p", 0): (389.9, 70.2),
}


def environment(corner, build):
    """A run folder whose header and netlist stand in for signoff's, for one corner and PSP build."""
    folder = RUNS / f"{corner.name}_{build}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(lowgmin.header(corner) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((spice.CELLS / f"{cell}.spice").read_text() for cell in spice.LEAVES))
    return folder, {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_VDDH_OFFSET": f"{corner.vddh_offset:g}",
                    "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_DIR": str(folder)}


def held_one(corner, build, temp):
    """Decay of a held 1 from its own one-cell standby run, the sense trip, and how long it reads."""
    folder, variables = environment(corner, build)
    os.environ.update(variables)
    name = f"settle_{temp:g}C_{corner.vdd:g}V"
    raw = spice.run(trim.settle_deck(temp, corner.vdd), folder, name)
    wave = measure.load(raw, ["v(xcell.q)"])
    samples = [measure.value_at(wave["time"], wave["v(xcell.q)"], SAMPLE_START_S + step * SAMPLE_STEP_S)
               for step in range(3)]
    trip = trim.dc_trips(folder, f"trip_{temp:g}C", ["xsense0 rbl0 sae so0 q0 vdd 0 wk_sense"],
                         {"xsense0": ("rbl0", "so0")}, temp, corner.vdd)["xsense0"]
    decay = model.decay_fit(SAMPLE_START_S, SAMPLE_STEP_S, samples)
    simulated = wave["v(xcell.q)"]
    below = [time for time, level in zip(wave["time"], simulated) if level < trip + model.READ_SPARE_V]
    return {"decay": decay, "trip": trip, "readable_s": model.readable_s(decay, trip),
            "simulated_s": below[0] if below else math.inf, "end_v": float(simulated[-1])}


def main():
    table = lowgmin.corners()
    lowgmin.ensure_model()
    jobs = [(corner, build, temp) for build in ("kit", "lowgmin") for corner in table.values() for temp in HOLD_TEMPS]

    # both builds go through spice.run, which writes a start-up file with the kit's build, so each
    # low-GMIN folder gets the low-GMIN start-up file written over it after every run
    kit_spiceinit = spice.spiceinit

    def spiceinit(folder):
        if Path(folder).name.endswith("_lowgmin"):
            lowgmin.spiceinit(folder)
        else:
            kit_spiceinit(folder)
    spice.spiceinit = spiceinit

    # the environment is shared by threads, so the runs go one corner and build after another
    # within each worker's own folder; the header and netlist files differ only by corner
    results = {}
    for job in jobs:
        results[job] = held_one(*job)

    print("# held 1 over a sleep (model: decay through the levels at 2, 6 and 10 s of a one-cell standby run)")
    for (corner, build, temp), found in results.items():
        decay = found["decay"]
        readable = "for ever" if math.isinf(found["readable_s"]) else f"{found['readable_s']:.3g} s"
        simulated = "never within 100 s" if math.isinf(found["simulated_s"]) else f"{found['simulated_s']:.3g} s"
        print(f"held1 {build} {corner.name} {temp:g}C: final {decay.final_v:.3f} V, tau {decay.tau_s:.3g} s, "
              f"trip {found['trip']:.3f} V, readable {readable} (model); one-cell run below trip + 0.1 V: "
              f"{simulated}, {found['end_v']:.3f} V at 100 s")

    print("# read errors (model: normal tail below 0 mV, mean and sigma of the 200-copy read-spread record, eb09b1e)")
    for (name, stored), (mean, sigma) in READ_SPREAD.items():
        per_read = model.read_error(mean, sigma)
        print(f"read{stored} {name}: {per_read:.3g} a read, {model.die_error(per_read):.3g} a 256-bit die (model)")

    typical = table["typical"]
    folder, variables = environment(typical, "kit")
    os.environ.update(variables)
    spice.spiceinit = kit_spiceinit
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        leakages = dict(zip(STANDBY_TEMPS, pool.map(
            lambda temp: model_bench.block_leakage(folder, temp, typical.vdd, "record"), STANDBY_TEMPS)))
    print("# standby against temperature, typical, 1.2 V (model: each block's leakage fitted as exp(T / T_e) "
          "through block simulations at 0, 27 and 70 C)")
    fits = {}
    for name in leakages[STANDBY_TEMPS[0]]:
        values = [leakages[temp][name] for temp in STANDBY_TEMPS]
        if max(abs(value) for value in values) < NEGLIGIBLE_NA:
            print(f"{name}: under {NEGLIGIBLE_NA:g} nA at every temperature, counted as 0")
            fits[name] = (0.0, 1.0)
            continue
        fits[name] = model.temperature_fit(STANDBY_TEMPS, values)
    for temp in STANDBY_TEMPS:
        print(f"standby block sum {temp:g}C = {model.standby_na(leakages[temp]):.4g} nA")
    for temp in CURVE_TEMPS:
        fitted = {name: model.leakage_at(temp, *fit) for name, fit in fits.items()}
        print(f"standby model {temp:g}C = {model.standby_na(fitted):.4g} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
