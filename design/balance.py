#!/usr/bin/env python3
"""Second-order balance attempts at the five corners, written to doc/balance_attempts.md."""
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc/balance_attempts.md"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BENCHES = ["ac", "noise", "twotone", "supply"]
WORKERS = 3

# ATTEMPTS
# Each attempt is the whole set of sizes that the attempts moved, in um. The last one is the
# committed core, and the run fails if the cells no longer hold it.
RELEASE_ONE = {
    "body": "vss", "well": False, "mc2": 170, "rl2": 10.4, "mc1": 260, "cc": (1, 50, "rfin"),
    "rb": 38.6, "cb1": 36, "cf": 26, "rf": 38.6,
}
ATTEMPTS = [
    ("release one", "the signed-off core", RELEASE_ONE),
    ("1", "MCG in the isolated p-well with its body on rfin, RL2 and MC2 for first-order balance",
     dict(RELEASE_ONE, body="rfin", well=True, rl2=12.3, mc2=130)),
    ("2", "1 with Cc 17 times the MCS gate (two MIMs, bottom plates on rfin) and Rb lowered, RL2 and MC2 again",
     dict(RELEASE_ONE, body="rfin", well=True, rl2=13.0, mc2=110, cc=(2, 56, "gcs"), rb=21)),
    ("3", "2 with the MF gate divided by a 31 fF Cf and Rf 203 kohm (eight 50 um bars), MC1 360 um "
          "for the outn pole",
     dict(RELEASE_ONE, body="rfin", well=True, rl2=13.0, mc2=110, cc=(2, 56, "gcs"), rb=21,
          cf=4.5, rf=400, mc1=360)),
    ("4", "3 with Cb1 1.35 pF, so the MCG gate follows more of rfin, and MC2 130 um, so MCG keeps "
          "its headroom at the crossing of ff devices, worst-case passives, 85 C and 1.08 V",
     dict(RELEASE_ONE, body="rfin", well=True, rl2=13.0, mc2=130, cc=(2, 56, "gcs"), rb=21,
          cf=4.5, rf=400, mc1=360, cb1=30)),
    ("5", "4 with Cf 0.1 pF, because with 31 fF the pair made IM3 worse at every corner (chosen)",
     dict(RELEASE_ONE, body="rfin", well=True, rl2=13.0, mc2=130, cc=(2, 56, "gcs"), rb=21,
          cf=8, rf=400, mc1=360, cb1=30)),
]

# MCG and MCS keep their sizes in every attempt
MCG = "w=150u l=0.13u ng=30 as=29.9p ad=28.5p ps=172.1u pd=161.4u"
MCS = "w=260u l=0.13u ng=52 as=50.9p ad=49.4p ps=290.4u pd=279.8u"

COLUMNS = [  # bench, figure, heading, format
    ("ac", "gain_min_db", "gain min dB", "{:.2f}"),
    ("ac", "s11_max_db", "S11 max dB", "{:.2f}"),
    ("ac", "cmdr_max_db", "CMDR dB", "{:.1f}"),
    ("noise", "nf_max_db", "NF max dB", "{:.2f}"),
    ("twotone", "iip3_dbm", "IIP3 dBm", "{:+.2f}"),
    ("twotone", "iip2_dbm", "IIP2 dBm", "{:+.2f}"),
    ("twotone", "iip2_branch_ratio", "CG/CS product", "{:.3f}"),
    ("twotone", "iip2_branch_phase_deg", "phase deg", "{:+.1f}"),
    ("twotone", "pair_im3_gain_db", "pair IM3 benefit dB", "{:+.2f}"),
    ("supply", "active_mw", "power mW", "{:.2f}"),
]


def mos(width):
    fingers = round(width / 5)
    sys.path.insert(0, str(ROOT / "design"))
    from opsweep import junctions
    return f"w={width:g}u l=0.13u ng={fingers} {junctions(width, fingers)}"


def capacitors(count, side, top):
    """Cc as one or more MIMs, each with its top plate on the net named."""
    plates = "rfin gcs" if top == "rfin" else "gcs rfin"
    names = ["XCc"] if count == 1 else [f"XCc{index + 1}" for index in range(count)]
    return [f"{name} {plates} cap_cmim w={side:g}u l={side:g}u" for name in names]


def resistor(name, gate, length):
    """Rf or Rd from the gate to vb3, in 50 um bars where it is longer than one bar."""
    if length <= 50:
        return [f"{name} {gate} vb3 vss rppd w=0.5u l={length:g}u"]
    count = round(length / 50)
    nets = [gate] + [f"{name[1:].lower()}{index}" for index in range(1, count)] + ["vb3"]
    return [f"{name}{index + 1} {nets[index]} {nets[index + 1]} vss rppd w=0.5u l=50u" for index in range(count)]


def cells(sizes):
    """The block files of rfcore with one attempt's sizes."""
    core = [
        ".subckt cgcs_core rfin outp outn ncg ncs vb1 vb2 vdd vss",
        f"XMCG ncg vb1 rfin {sizes['body']} sg13_lv_nmos {MCG}",
        f"XMC2 outp vb2 ncg vss sg13_lv_nmos {mos(sizes['mc2'])}",
        f"XRL2 vdd outp vss rppd w=20u l={sizes['rl2']:g}u",
        f"XMCS ncs gcs vss vss sg13_lv_nmos {MCS}",
        f"XMC1 outn vb2 ncs vss sg13_lv_nmos {mos(sizes['mc1'])}",
        "XRL1 vdd outn vss rppd w=20u l=7.6u",
        *capacitors(*sizes["cc"]),
        f"XRb gcs vb1 vss rppd w=0.5u l={sizes['rb']:g}u",
        f"XCb1 vb1 vss cap_cmim w={sizes['cb1']:g}u l={sizes['cb1']:g}u",
        "XCb2 vb2 vss cap_cmim w=36u l=36u",
    ]
    core.append(".ends cgcs_core")
    unit = "w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u"
    feedback = [
        ".subckt feedback rfin outp outn fbd vb3 vss",
        f"XMF fbd gate rfin vss sg13_lv_nmos {unit}",
        f"XCf outp gate cap_cmim w={sizes['cf']:g}u l={sizes['cf']:g}u",
        *resistor("XRf", "gate", sizes["rf"]),
        f"XMD vss dummy vss vss sg13_lv_nmos {unit}",
        f"XCd outn dummy cap_cmim w={sizes['cf']:g}u l={sizes['cf']:g}u",
        *resistor("XRd", "dummy", sizes["rf"]),
        ".ends feedback",
    ]
    return "\n".join(core) + "\n", "\n".join(feedback) + "\n"


def devices(text):
    """Instance lines of a cell file without comments, for comparing the chosen attempt."""
    lines = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("X"):
            lines[line.split()[0]] = " ".join(line.split())
    return lines


def check_chosen():
    core, feedback = cells(ATTEMPTS[-1][2])
    for name, drawn in (("cgcs_core", core), ("feedback", feedback)):
        committed = devices((ROOT / f"cells/{name}.spice").read_text())
        if devices(drawn) != committed:
            sys.exit(f"the last attempt is not cells/{name}.spice as committed:\n"
                     f"{sorted(set(devices(drawn).values()) ^ set(committed.values()))}")


def config(folder):
    """A configuration that simulates the attempt's copies of the cells and benches."""
    project = tomllib.loads((ROOT / "signoff/divbalun.toml").read_text())
    where = folder.relative_to(ROOT)
    lines = [
        'include = "signoff/divbalun.limits.toml"',
        f'name = "balance-{folder.name}"',
        "[library]",
        'cells = ["rfcore", "bias", "powerdown"]',
        f'schematic = "{where}/cells/{{cell}}.spice"',
        "[spice]",
        f'options = "{project["spice"]["options"]}"',
    ]
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            bench = dict(bench, deck=f"{where}/{bench['deck']}")
            lines.append("[[bench]]")
            lines += [f"{key} = {value!r}".replace("'", '"') for key, value in bench.items()]
    path = folder / "signoff.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(label, sizes):
    folder = ROOT / "build/balance" / label.replace(" ", "_")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "cells", folder / "cells")
    shutil.copytree(ROOT / "benches", folder / "benches")
    core, feedback = cells(sizes)
    (folder / "cells/cgcs_core.spice").write_text(core)
    (folder / "cells/feedback.spice").write_text(feedback)
    if not sizes["well"]:
        top = folder / "cells/divbalun.spice"
        text, count = re.subn(r"^XISO .*\n", "", top.read_text(), flags=re.M)
        if count != 1:
            sys.exit("no isolated-well line in cells/divbalun.spice")
        top.write_text(text)
    settings = config(folder)

    def corner(name):
        command = ["signoff", "sim", str(settings.relative_to(ROOT)), *BENCHES, "--corner", name,
                   "--samples", "0", "--schematic", "-j", "1",
                   "--out", str((folder / name).relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
        values = {}
        for bench in BENCHES:
            line = next((item for item in result.stdout.splitlines() if item.startswith(f"{bench} {name}:")), None)
            if line is None:
                sys.exit(f"attempt {label}, {bench} at {name} printed nothing:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
            for key, value in re.findall(r"(\w+)=([-+0-9.eE]+|nan|inf)", line):
                values[(bench, key)] = float(value)
        for bench, key, _, _ in COLUMNS:
            if (bench, key) not in values:
                sys.exit(f"attempt {label}: {bench} at {name} gave no {key}")
        return name, values

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(corner, CORNERS))


def main():
    check_chosen()
    lines = [
        "Generated by design/balance.py (make balance). Do not edit by hand.",
        "",
        "# Second-order balance attempts",
        "",
        "Each attempt runs the ac (no mismatch), noise, twotone and supply benches at the five",
        "corners on the schematic, through `signoff sim` with a copy of rfcore's block files that",
        "holds the attempt's sizes (`--schematic --samples 0`). IIP3 and IIP2 come from the",
        "-30 dBm per tone run (1.00 and 1.01 GHz, products on vod at the macro's pins, the 33 nH",
        "choke of the fixture). The CG/CS product and its phase compare the f2 - f1 product on outp",
        "with the one on outn. Power is at each corner's own supply.",
        "",
    ]
    for label, description, sizes in ATTEMPTS:
        rows = simulate(label, sizes)
        lines += [f"## Attempt {label}" if label[0].isdigit() else f"## {label.capitalize()}", "",
                  description[0].upper() + description[1:] + ".", "",
                  "| corner | " + " | ".join(column[2] for column in COLUMNS) + " |",
                  "|---|" + "---|" * len(COLUMNS)]
        for corner in CORNERS:
            cells_text = [fmt.format(rows[corner][(bench, key)]) for bench, key, _, fmt in COLUMNS]
            lines.append(f"| {corner} | " + " | ".join(cells_text) + " |")
        lines.append("")
        print("\n".join(lines[-8:]), flush=True)
    REPORT.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
