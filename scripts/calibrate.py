#!/usr/bin/env python3
"""Drive calibration: finds the EMF peaks for 0.600 V and 0.500 V of differential swing at tt on the whole core."""

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "calibrate"
PERIOD = 1.0846e-9
CYCLES = 6000
MAX_DRIFT_MV = 2.0
VDD_FLOOR = 1.0
MAX_ITERATIONS = 6
TOLERANCE = 0.002

DECK = """* drive calibration run
{header}
{cells}
.include {root}/benches/link.spice
{core}
.param period={period:.6e} vdd_start={vdd:.4f}

* reader envelope with a 20 cycle ramp
venv env 0 pwl(0 0 {ramp:.6e} {emf:.6f})
xlink env coil_p coil_n link
iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.param bias_n=0.55 bias_p=0.65
.include {root}/benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1
.save v(vdd) v(coil_p) v(coil_n)
.tran {step:.6e} {stop:.6e} 0 {step:.6e}

.control
run
let vd = v(coil_p)-v(coil_n)
let t2 = {stop:.6e}
let t1 = t2 - 100*{period:.6e}
let t0 = t1 - 1000*{period:.6e}
let t0b = t0 + 100*{period:.6e}
meas tran vdd_mean avg v(vdd) from=$&t1 to=$&t2
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b
let k = 0
let total = 0
while k < 100
  let ta = t1 + k*{period:.6e}
  let tb = ta + {period:.6e}
  meas tran peak max vd from=$&ta to=$&tb
  let total = total + peak
  let k = k + 1
end
let swing_v = total/100
let vdd_v = vdd_mean
let drift_mv = (vdd_mean - vdd_early)*1000
echo "swing_v = $&swing_v"
echo "vdd_v = $&vdd_v"
echo "drift_mv = $&drift_mv"
.endc
.end
"""


def model_header():
    """Typical models from the kit's combined library, without its slow .lib call."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise SystemExit(f"calibrate: the sky130A combined models are missing under PDK_ROOT ({kit})")
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines.append(f".include {ROOT / 'build/models/kit_junctions.spice'}")
    lines += [".temp 27", ".options num_threads=1"]
    return "\n".join(lines)


def cell_includes():
    """Every leaf cell, with the drawn rectifier's extraction in place of its schematic, as the benches use it."""
    drawn = ROOT / "build" / "merged" / "rectifier.spice"
    if not drawn.is_file():
        raise SystemExit(f"calibrate: {drawn.relative_to(ROOT)} is missing; run make build first")
    paths = [path for path in sorted((ROOT / "cells").glob("*.spice")) if path.name != "rectifier.spice"]
    return "\n".join(f".include {path}" for path in paths + [drawn])


def core_lines():
    """The benches' core at rest, with its paths made absolute for a run outside the project's root."""
    text = (ROOT / "benches" / "core.spice").read_text()
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))
    return text.replace(".include top/", f".include {ROOT}/top/")


def simulate(name, emf, vdd):
    """Run one deck from a start near vdd and return (swing, vdd, drift in mV over the last 1000 cycles)."""
    deck = DECK.format(header=model_header(), cells=cell_includes(), core=core_lines(), root=ROOT, ramp=20 * PERIOD, emf=emf,
                       vdd=vdd, step=PERIOD / 64, stop=CYCLES * PERIOD, period=PERIOD)
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(swing_v|vdd_v|drift_mv) = ([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or "aborted" in result.stdout + result.stderr:
        raise SystemExit(f"calibrate: run {name} did not finish, see {(WORK / (name + '.log')).relative_to(ROOT)}")
    if len(figures) != 3:
        raise SystemExit(f"calibrate: run {name} printed no figures, see {(WORK / (name + '.log')).relative_to(ROOT)}")
    return float(figures["swing_v"]), float(figures["vdd_v"]), float(figures["drift_mv"])


def solve(label, target, emf_a, emf_b, vdd_start):
    """Secant search on the EMF for a target swing, from two fixed starting points."""
    points = []
    for iteration, emf in enumerate([emf_a, emf_b] + [None] * (MAX_ITERATIONS - 2)):
        if emf is None:
            (e0, s0, _), (e1, s1, _) = points[-2], points[-1]
            if s1 == s0:
                raise SystemExit(f"calibrate: {label} swing did not move between runs")
            emf = e1 + (target - s1) * (e1 - e0) / (s1 - s0)
        swing, vdd, drift = simulate(f"{label}_{iteration}", emf, vdd_start)
        points.append((emf, swing, vdd))
        print(f"{label}: run {iteration}, emf {emf:.5f} V, swing {swing:.4f} V, vdd {vdd:.4f} V, "
              f"drift {drift:+.2f} mV", flush=True)
        if abs(swing - target) < TOLERANCE and abs(drift) < MAX_DRIFT_MV:
            return emf, swing, vdd

        # start the next run where this one settled, but not from a collapsed supply
        vdd_start = max(vdd, VDD_FLOOR)
    sys.exit(f"calibrate: {label} did not reach {target} V within {MAX_ITERATIONS} runs")


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    os.environ["OMP_NUM_THREADS"] = "1"

    # find both levels, one search on each core, each run starting near its settled supply
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(solve, "drive1", 0.600, 0.1090, 0.1130, 1.47)
        lowest = pool.submit(solve, "drive_min", 0.500, 0.0870, 0.0910, 1.20)
        emf1, swing1, vdd1 = first.result()
        try:
            emf_min, swing_min, vdd_min = lowest.result()
            missing = None
        except SystemExit as error:
            missing = str(error)

    # write the generated parameters; a level that was not found is left out, so no bench can use a stale one
    lines = ["* drive levels",
             "* Generated by scripts/calibrate.py (make calibrate). Do not edit this file by hand.",
             f"* tt, 40 uA load: swing {swing1:.4f} V with VDD {vdd1:.4f} V at emf1."]
    if missing:
        lines.append(f"* The 0.5 V level was not found ({missing}).")
    else:
        lines.append(f"* tt, 40 uA load: swing {swing_min:.4f} V with VDD {vdd_min:.4f} V at emf_min.")
    lines.append(f".param emf1={emf1:.5f}")
    if not missing:
        lines.append(f".param emf_min={emf_min:.5f}")
    (ROOT / "benches" / "drive.spice").write_text("\n".join(lines) + "\n")
    print(f"calibrate: wrote benches/drive.spice, emf1 = {emf1:.5f} V", flush=True)
    if missing:
        print(f"calibrate: the 0.5 V level was not found: {missing}", file=sys.stderr)
        return 1
    print(f"calibrate: emf_min = {emf_min:.5f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
