#!/usr/bin/env python3
"""Operating-point sweep of the CG/CS core with a current-fed stand-in bias."""
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", 85, 1.08),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.32),
}

NOMINAL = {"rl": 118.0, "branch_ma": 3.3, "mf_ma": 0.35, "cascode_um": 200.0, "vds_offset": 0.43}
STEPS = {
    "rl": [105.0, 130.0],
    "branch_ma": [2.8, 3.8],
    "mf_ma": [0.25, 0.45],
    "cascode_um": [160.0, 240.0],
    "vds_offset": [0.36, 0.50],
}

RSIL_SHEET = 7.0
RSIL_WIDTH = 6.0
RSIL_END = 2 * 4.5 / RSIL_WIDTH


def junctions(width, fingers):
    finger = width / fingers
    source = finger * (2 * 0.34 + (fingers - 2) / 2 * 0.38)
    drain = finger * 0.38 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * 0.34 + (fingers - 2) / 2 * 0.38)
    drain_perimeter = (finger + 0.38) * fingers
    return f"as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u"


def core_text(point):
    text = (ROOT / "cells/cgcs_core.spice").read_text()
    length = (point["rl"] - RSIL_END) * (RSIL_WIDTH + 0.01) / RSIL_SHEET
    text = re.sub(r"(XRL[12] \S+ \S+ vss rsil w=6u) l=[0-9.]+u", rf"\1 l={length:.2f}u", text)
    width = point["cascode_um"]
    fingers = int(round(width / 5))
    text = re.sub(r"(XMC[12] \S+ vb2 \S+ vss sg13_lv_nmos) w=\S+ l=0.13u ng=\d+ as=\S+ ad=\S+ ps=\S+ pd=\S+",
                  rf"\1 w={width:g}u l=0.13u ng={fingers} {junctions(width, fingers)}", text)
    return text


def deck(point, corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
    unit = "w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u"
    return f"""operating point sweep
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib {cap}
.lib {MODELS}/cornerDIO.lib dio_tt
{core_text(point)}
.include {ROOT}/cells/feedback.spice
.include {ROOT}/cells/linearizer.spice
.include {ROOT}/benches/fixture.spice
.temp {temp}
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src rfin 50 dtemp={290 - 273.15 - temp:.2f}
XLB rfin 0 choke
Xpad rfin vdd 0 rfpad
Xcore rfin outp outn ncg ncs vb1 vb2 vdd 0 cgcs_core
Xfb rfin outp outn vdd vb3 0 feedback
Xlin outp outn ncg ncs vb4 0 0 linearizer
Xmix outp outn vdd 0 mixer

* STAND-IN BIAS
* ideal currents into one-finger replicas, so each branch holds its current at every corner
Xr1 vb1 vb1 0 0 sg13_lv_nmos {unit}
I1 vdd vb1 {point['branch_ma'] / 40:.6g}m
Eb2 vb2 offset vb1 0 1
Voffset offset 0 {point['vds_offset']:g}
Xr3 vb3 vb3 0 0 sg13_lv_nmos {unit}
I3 vdd vb3 {point['mf_ma'] / 6:.6g}m
Xr4 vb4 vb4 0 0 sg13_lv_nmos {unit}
I4 vdd vb4 12.5u
.control
set num_threads=1
op
let hd = vector(5)
let hd[0] = @n.xcore.xmcg.nsg13_lv_nmos[vds] - @n.xcore.xmcg.nsg13_lv_nmos[vdss]
let hd[1] = @n.xcore.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xmcs.nsg13_lv_nmos[vdss]
let hd[2] = @n.xcore.xmc1.nsg13_lv_nmos[vds] - @n.xcore.xmc1.nsg13_lv_nmos[vdss]
let hd[3] = @n.xcore.xmc2.nsg13_lv_nmos[vds] - @n.xcore.xmc2.nsg13_lv_nmos[vdss]
let hd[4] = @n.xfb.xmf.nsg13_lv_nmos[vds] - @n.xfb.xmf.nsg13_lv_nmos[vdss]
let headroom = 1000 * vecmin(hd)
print hd
let power = -1000 * {vdd} * i(vdd)
let gmf = 1000 * @n.xfb.xmf.nsg13_lv_nmos[gm]
echo "headroom_mv = $&headroom"
echo "power_mw = $&power"
echo "gmf_ms = $&gmf"
ac lin 43 0.4e9 2.5e9
let vod = v(outp) - v(outn)
let gain = vecmin(db(vod / v(rfin)))
let s11 = vecmax(db(2 * v(rfin) - 1))
let cmdr = vecmax(db(0.5 * (v(outp) + v(outn)) / vod))
echo "gain_db = $&gain"
echo "s11_db = $&s11"
echo "cmdr_db = $&cmdr"
noise v(outp,outn) Vs lin 43 0.4e9 2.5e9
setplot noise1
let nfspec = db(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50))
let nf = vecmax(nfspec)
print nf
.endc
.end
"""


def run(point, corner, folder):
    name = "_".join(f"{key}{point[key]:g}" for key in NOMINAL) + f"_{corner}"
    path = folder / f"{name}.sp"
    path.write_text(deck(point, corner))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    found = re.search(r"^nf = (\S+)$", result.stdout, re.M)
    if found:
        figures["nf_db"] = found.group(1)
    wanted = ["headroom_mv", "power_mw", "gmf_ms", "gain_db", "s11_db", "cmdr_db", "nf_db"]
    missing = [key for key in wanted if key not in figures]
    if result.returncode or missing:
        sys.exit(f"{name}: ngspice failed or printed no {missing}; see {path}")
    return {key: float(figures[key]) for key in wanted}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/opsweep")
    args = parser.parse_args()
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        (MODELS.parent / ".spiceinit").read_text())

    points = [("nominal", dict(NOMINAL))]
    for key, values in STEPS.items():
        for value in values:
            points.append((key, dict(NOMINAL, **{key: value})))

    rows = []
    for label, point in points:
        for corner in CORNERS:
            figures = run(point, corner, folder)
            rows.append({"swept": label, **point, "corner": corner, **figures})
            print(f"{label:10s} {corner:9s} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items()), flush=True)

    with open(folder / "opsweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
