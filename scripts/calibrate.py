#!/usr/bin/env python3
"""Drive calibration: finds the EMF peaks for 0.600 V and 0.500 V of differential swing at tt."""

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "calibrate"
PERIOD = 1.0846e-9
CYCLES = 3000
MAX_ITERATIONS = 6
TOLERANCE = 0.002

DECK = """* drive calibration run
{header}
.include {root}/benches/link.spice
.include {root}/cells/tank_cap.spice
.include {root}/cells/rectifier.spice

* reader envelope with a 20 cycle ramp
venv env 0 pwl(0 0 {ramp:.6e} {emf:.6f})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap
xrect coil_p coil_n vdd 0 rectifier
iload vdd 0 40u

* A 20 pF stand-in for the reservoir settles VDD in a few hundred cycles, and the settled point does not
* depend on the reservoir.
xres vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

{start}
.options method=gear reltol=1e-3
.save v(vdd) v(coil_p) v(coil_n)
.tran 16.95p {stop:.6e} 0 16.95p{uic}

.control
run
let vd = v(coil_p)-v(coil_n)
let t2 = {stop:.6e}
let t1 = t2 - 100*{period:.6e}
meas tran vdd_v avg v(vdd) from=$&t1 to=$&t2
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
echo "swing_v = $&swing_v"
echo "vdd_v = $&vdd_v"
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


UPPER_START = """* start on the upper operating point, with the offsets of the rectifier's pumps already built up
.ic v(vdd)={vdd:.4f} v(xrect.mid1)={third:.4f} v(xrect.mid2)={two_thirds:.4f}
+ v(xrect.bn1)=0.48 v(xrect.bn2)={third_n:.4f} v(xrect.bn3)={two_thirds_n:.4f}
+ v(xrect.bp1)={third_p:.4f} v(xrect.bp2)={two_thirds_p:.4f} v(xrect.bp3)={vdd_p:.4f}
+ v(xrect.gn_p1)=0.48 v(xrect.gn_n1)=0.48 v(xrect.gp_p1)={third_p:.4f} v(xrect.gp_n1)={third_p:.4f}
+ v(xrect.gn_p2)={third_n:.4f} v(xrect.gn_n2)={third_n:.4f} v(xrect.gp_p2)={two_thirds_p:.4f} v(xrect.gp_n2)={two_thirds_p:.4f}
+ v(xrect.gn_p3)={two_thirds_n:.4f} v(xrect.gn_n3)={two_thirds_n:.4f} v(xrect.gp_p3)={vdd_p:.4f} v(xrect.gp_n3)={vdd_p:.4f}"""


def simulate(name, emf, vdd):
    """Run one deck and return (swing, vdd). Without a starting VDD the run starts from cold."""
    if vdd is None:
        start, uic = "* settle from a cold start", " uic"
    else:
        start, uic = UPPER_START.format(vdd=vdd, third=vdd / 3, two_thirds=2 * vdd / 3,
                                        third_n=vdd / 3 + 0.48, two_thirds_n=2 * vdd / 3 + 0.48,
                                        third_p=vdd / 3 - 0.5, two_thirds_p=2 * vdd / 3 - 0.5,
                                        vdd_p=vdd - 0.5), ""
    deck = DECK.format(header=model_header(), root=ROOT, ramp=20 * PERIOD, emf=emf, start=start, uic=uic,
                       stop=CYCLES * PERIOD, period=PERIOD)
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(swing_v|vdd_v) = ([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or "aborted" in result.stdout + result.stderr:
        raise SystemExit(f"calibrate: run {name} did not finish, see {(WORK / (name + '.log')).relative_to(ROOT)}")
    if len(figures) != 2:
        raise SystemExit(f"calibrate: run {name} printed no figures, see {(WORK / (name + '.log')).relative_to(ROOT)}")
    return float(figures["swing_v"]), float(figures["vdd_v"])


def solve(label, target, emf_a, emf_b, vdd_start):
    """Secant search on the EMF for a target swing, from two fixed starting points."""
    points = []
    for iteration, emf in enumerate([emf_a, emf_b] + [None] * (MAX_ITERATIONS - 2)):
        if emf is None:
            (e0, s0, _), (e1, s1, _) = points[-2], points[-1]
            if s1 == s0:
                raise SystemExit(f"calibrate: {label} swing did not move between runs")
            emf = e1 + (target - s1) * (e1 - e0) / (s1 - s0)
        swing, vdd = simulate(f"{label}_{iteration}", emf, vdd_start)
        points.append((emf, swing, vdd))
        print(f"{label}: run {iteration}, emf {emf:.5f} V, swing {swing:.4f} V, vdd {vdd:.4f} V", flush=True)
        if abs(swing - target) < TOLERANCE:
            return emf, swing, vdd
    sys.exit(f"calibrate: {label} did not reach {target} V within {MAX_ITERATIONS} runs")


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    os.environ["OMP_NUM_THREADS"] = "1"

    # find both levels, one search on each core, each run starting near its settled supply
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(solve, "drive1", 0.600, 0.102, 0.104, 1.40)
        lowest = pool.submit(solve, "drive_min", 0.500, 0.086, 0.089, 1.25)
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
