#!/usr/bin/env python3
"""Operating-point sweep of the core, written to doc/operating_point_sweep.md."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
REPORT = ROOT / "doc/operating_point_sweep.md"

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", 85, 1.08),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.32),
}
ALL_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

# chosen point, and the steps taken one at a time around it
NOMINAL = {"rl": 128.0, "branch_ma": 3.3, "mf_ma": 0.15, "cascode_um": 200.0, "vds_offset": 0.28}
STEPS = {
    "rl": [105.0, 118.0, 140.0],
    "branch_ma": [2.8, 3.8],
    "mf_ma": [0.30, 0.45],
    "cascode_um": [160.0, 240.0],
    "vds_offset": [0.22, 0.36, 0.43],
}
MF_FINGERS = [2, 3, 4, 6]

RSIL_SHEET = 7.0
RSIL_WIDTH = 6.0
RSIL_END = 2 * 4.5 / RSIL_WIDTH
UNIT = "w=5u l=0.13u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u"


def junctions(width, fingers):
    finger = width / fingers
    if fingers % 2:
        area = finger * (0.34 + (fingers - 1) / 2 * 0.38)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + 0.34 + (fingers - 1) / 2 * 0.38)
        return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
    source = finger * (2 * 0.34 + (fingers - 2) / 2 * 0.38)
    drain = finger * 0.38 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * 0.34 + (fingers - 2) / 2 * 0.38)
    drain_perimeter = (finger + 0.38) * fingers
    return f"as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u"


def resize(text, pattern, width, fingers):
    device = rf"({pattern} sg13_lv_nmos) w=\S+ l=0.13u ng=\d+ as=\S+ ad=\S+ ps=\S+ pd=\S+"
    text, count = re.subn(device, rf"\1 w={width:g}u l=0.13u ng={fingers} {junctions(width, fingers)}", text)
    if not count:
        sys.exit(f"no device matches {pattern}")
    return text


def core_text(point):
    text = (ROOT / "cells/cgcs_core.spice").read_text()
    length = (point["rl"] - RSIL_END) * (RSIL_WIDTH + 0.01) / RSIL_SHEET
    text, count = re.subn(r"(XRL[12] \S+ \S+ vss rsil w=6u) l=[0-9.]+u", rf"\1 l={length:.2f}u", text)
    if count != 2:
        sys.exit("load resistors not found in cells/cgcs_core.spice")
    fingers = int(round(point["cascode_um"] / 5))
    return resize(text, r"XMC[12] \S+ vb2 \S+ vss", point["cascode_um"], fingers)


def mf_fingers():
    found = re.search(r"XMF \S+ \S+ \S+ \S+ sg13_lv_nmos w=\S+ l=\S+ ng=(\d+)", (ROOT / "cells/feedback.spice").read_text())
    return int(found.group(1))


# PART A: CORE WITH A STAND-IN BIAS

def standin_deck(point, corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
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
Xr1 vb1 vb1 0 0 sg13_lv_nmos {UNIT}
I1 vdd vb1 {point['branch_ma'] / 40:.6g}m
Eb2 vb2 offset vb1 0 1
Voffset offset 0 {point['vds_offset']:g}
Xr3 vb3 vb3 0 0 sg13_lv_nmos {UNIT}
I3 vdd vb3 {point['mf_ma'] / mf_fingers():.6g}m
Xr4 vb4 vb4 s4 0 sg13_lv_nmos {UNIT}
* the rppd under the Ma replica drops what Rt drops under the pair
Xr4s s4 0 0 rppd w=0.5u l=16u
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
let headroom_mv = 1000 * vecmin(hd)
let power_mw = -1000 * {vdd} * i(vdd)
print headroom_mv power_mw
ac lin 43 0.4e9 2.5e9
let vod = v(outp) - v(outn)
let gain_db = vecmin(db(vod / v(rfin)))
let s11_db = vecmax(db(2 * v(rfin) - 1))
let cmdr_db = vecmax(db(0.5 * (v(outp) + v(outn)) / vod))
print gain_db s11_db cmdr_db
noise v(outp,outn) Vs lin 43 0.4e9 2.5e9
setplot previous
let nf_db = vecmax(db(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50)))
print nf_db
.endc
.end
"""


def figures(text, wanted, source):
    found = dict(re.findall(r"^(\w+) = (\S+)", text, re.M))
    missing = [name for name in wanted if name not in found]
    if missing:
        sys.exit(f"{source}: no {', '.join(missing)} printed")
    return {name: float(found[name]) for name in wanted}


def run_standin(point, corner, folder):
    name = "_".join(f"{key}{point[key]:g}" for key in NOMINAL) + f"_{corner}"
    path = folder / f"{name}.sp"
    path.write_text(standin_deck(point, corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    if result.returncode:
        sys.exit(f"{path}: ngspice exit {result.returncode}")
    return figures(result.stdout, ["headroom_mv", "power_mw", "gain_db", "s11_db", "cmdr_db", "nf_db"], path)


# PART B: FEEDBACK DEVICE WIDTH ON THE WHOLE CIRCUIT

def run_feedback(fingers, folder):
    text = resize((ROOT / "cells/feedback.spice").read_text(), r"XM[FD] \S+ \S+ \S+ \S+", 5 * fingers, fingers)
    cell = folder / f"feedback_{fingers}.spice"
    cell.write_text(text)
    config = folder / f"feedback_{fingers}.toml"
    name = f"opsweep{fingers}"
    config.write_text(f"""include = "signoff/divbalun.limits.toml"
name = "{name}"
[library]
cells = ["cgcs_core", "feedback", "linearizer", "bias", "powerdown"]
schematic = "cells/{{cell}}.spice"
[[cell]]
name = "feedback"
schematic = "{cell.relative_to(ROOT)}"
[spice]
options = "reltol=1e-4 method=gear"
[[bench]]
name = "ac"
deck = "benches/ac.sp"
as_printed = ["s11_max_db", "cmdr_max_db"]
[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 -m measure.noisefig"
""")
    rows = {}
    for corner in ALL_CORNERS:
        values = {}
        for bench, wanted in (("ac", ["gain_min_db", "s11_max_db", "cmdr_max_db"]), ("noise", ["nf_max_db"])):
            result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                                     "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=900)
            line = next((item for item in result.stdout.splitlines() if item.startswith(f"{bench} {corner}:")), "")
            text = "\n".join(f"{key} = {value}" for key, value in re.findall(r"(\w+)=(\S+?),?(?=\s|$)", line))
            values.update(figures(text, wanted, f"{config} {bench} {corner}"))
        rows[corner] = values
    return rows


def main():
    folder = ROOT / "build/opsweep"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
    lines = [
        "Generated by design/opsweep.py (make sweep). Do not edit by hand.",
        "",
        "# Operating-point sweep",
        "",
        "## Core with a stand-in bias",
        "",
        "Ideal currents feed one-finger replicas of MCS, MF and Ma, and vb2 sits a fixed offset above",
        "vb1 (the offset column), so each branch holds its current at every corner. Headroom is the",
        "smallest VDS - VDsat of MCG, MCS, MC1, MC2 and MF at DC.",
        "",
        "| swept | RL ohm | branch mA | MF mA | cascode um | offset V | corner | headroom mV | power mW | gain dB | S11 dB | CMDR dB | NF dB |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    points = [("chosen", dict(NOMINAL))]
    points += [(key, dict(NOMINAL, **{key: value})) for key, values in STEPS.items() for value in values]
    for label, point in points:
        for corner in CORNERS:
            result = run_standin(point, corner, folder)
            lines.append(f"| {label} | {point['rl']:g} | {point['branch_ma']:g} | {point['mf_ma']:g} | "
                         f"{point['cascode_um']:g} | {point['vds_offset']:g} | {corner} | "
                         + " | ".join(f"{result[key]:.2f}" for key in result) + " |")
            print(lines[-1], flush=True)

    lines += [
        "",
        "## Feedback device width on the whole circuit",
        "",
        "The cells as they are, with MF and its outn dummy resized (5 um fingers, the replica unchanged,",
        "so the MF current scales with its width), through signoff sim on the schematic.",
        "",
        "| MF fingers | corner | gain dB | S11 dB | CMDR dB | NF dB |",
        "|---|---|---|---|---|---|",
    ]
    for fingers in MF_FINGERS:
        for corner, result in run_feedback(fingers, folder).items():
            lines.append(f"| {fingers} | {corner} | " + " | ".join(f"{value:.2f}" for value in result.values()) + " |")
            print(lines[-1], flush=True)
    REPORT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
