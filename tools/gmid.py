#!/usr/bin/env python3
"""gm/ID characterisation of the kit's sg13_lv nmos and pmos at the project's three corners.

Runs benches/gmid.sp with plain ngspice and the kit's models, one run per corner, into build/gmid/CORNER/,
and prints a compact table: for each device, L and gm/ID, the current density ID/W, the intrinsic gain
gm/gds, the saturation voltage V_DS,sat (PSP's vdss), the transit frequency (PSP's fug: gm/(2 pi Cgg) with overlaps) and V_GS,
at |V_DS| = 0.3 V, V_SB = 0, one 1 um finger. Seconds, not minutes.
usage (from the project's root): python3 tools/gmid.py [CORNER ...]
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/osdi"
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 85)}  # process, temperature (C)
LENGTHS = [0.13, 0.2, 0.5, 1.0, 2.0]  # um, the order of the instances in benches/gmid.sp
TARGETS = [6, 8, 10, 12, 14, 16, 18, 20]  # gm/ID (1/V) at which the table is read
FIELDS = ["ids", "gm", "gds", "vdss", "fug", "vth"]


def run(corner):
    process, temp = CORNERS[corner]
    folder = ROOT / "build" / "gmid" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{OSDI}/{name}'\n" for name in
                                       ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    (folder / "run.sp").write_text(f"* gm/ID sweep at {corner}\n.lib {MODELS} mos_{process}\n.temp {temp}\n"
                                   f".options reltol=1e-4\n.include {ROOT}/benches/gmid.sp\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "rror" in done.stdout:
        sys.exit(f"gmid: ngspice failed at {corner}; see {folder}/run.log")
    return {kind: read(folder / f"gmid_{kind}.txt") for kind in ("nmos", "pmos")}


def read(path):
    """[(vgs, {field: value}) per sweep point] for each L."""
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n")[1:] if line.strip()]
    curves = []
    for n in range(len(LENGTHS)):
        curve = []
        for row in rows:
            values = dict(zip(FIELDS, (abs(v) for v in row[1 + n * len(FIELDS): 1 + (n + 1) * len(FIELDS)])))
            curve.append((abs(row[0]), values))
        curves.append(curve)
    return curves


def at_gmid(curve, target):
    """Interpolate every quantity at a gm/ID on the branch above the weak-inversion plateau."""
    points = [(vgs, v["gm"] / v["ids"], v) for vgs, v in curve if v["ids"] > 1e-12]
    peak = max(range(len(points)), key=lambda i: points[i][1])
    branch = points[peak:]
    for (v0, g0, a), (v1, g1, b) in zip(branch, branch[1:]):
        if g1 <= target <= g0:
            t = (g0 - target) / (g0 - g1)
            mix = {key: a[key] + t * (b[key] - a[key]) for key in a}
            return v0 + t * (v1 - v0), mix
    return None


def main():
    corners = sys.argv[1:] or list(CORNERS)
    print("# sg13_lv, W = 1 um x 1 finger, |V_DS| = 0.3 V, V_SB = 0")
    print(f"{'corner':8} {'dev':4} {'L/um':>5} {'gm/ID':>5} {'ID/W uA/um':>10} {'gm/gds':>7} {'Vdsat mV':>8} {'ft MHz':>8} {'VGS V':>6} {'Vth V':>6}")
    for corner in corners:
        data = run(corner)
        for kind in ("nmos", "pmos"):
            for length, curve in zip(LENGTHS, data[kind]):
                for target in TARGETS:
                    found = at_gmid(curve, target)
                    if not found:
                        continue
                    vgs, v = found
                    ft = v["fug"] / 1e6
                    print(f"{corner:8} {kind:4} {length:5.2f} {target:5d} {v['ids'] * 1e6:10.3f} {v['gm'] / v['gds']:7.1f} "
                          f"{v['vdss'] * 1e3:8.0f} {ft:8.0f} {vgs:6.3f} {v['vth']:6.3f}")
    print(f"# raw sweeps: build/gmid/CORNER/gmid_nmos.txt, gmid_pmos.txt")


if __name__ == "__main__":
    main()
