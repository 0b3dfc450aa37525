#!/usr/bin/env python3
"""Attempts at the specified branches on the schematic, written to doc/specified_branches.md."""
import math
import queue
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

from measure.common import MeasureError, decibels  # noqa: E402
from measure.rawfile import RawError, load  # noqa: E402
from measure.twotone import cycles, window  # noqa: E402
from opsweep import junctions  # noqa: E402

BUILD = ROOT / "build/branches"
REPORT = ROOT / "doc/specified_branches.md"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
WORKERS = 2
TIMEOUT = 1800

# benches of each corner: configuration, bench, extra options, figures taken
BENCHES = [
    ("signoff/divbalun.toml", "ac", ["--samples", "0"], ["gain_min_db", "s11_max_db", "cmdr_max_db"]),
    ("signoff/divbalun.toml", "noise", [], ["nf_max_db"]),
    ("signoff/divbalun.toml", "twotone", [], ["iip3_dbm"]),
    ("signoff/divbalun.toml", "supply", [], ["active_mw"]),
    ("signoff/operating.toml", "operating", [], ["headroom_min_mv"]),
    ("signoff/operating.toml", "branch_gm", [],
     ["gm_cg_ms", "gmb_cg_ms", "gm_cs_ms", "divider", "cg_current_ma", "cs_current_ma", "outn_dc_v",
      "gain_cg_db", "gain_cs_db"]),
]

# two-tone record of the project's twotone bench
TONES = (1.00e9, 1.01e9)
RECORD_START = 100e-9
RECORD = 100e-9
TONE_DBM = -30.0

# floors on the schematic that leave the drawn core its room
FLOORS = [
    ("gain_min_db", "gain", "min", 15.25, "dB", CORNERS),
    ("nf_max_db", "NF", "max", 4.62, "dB", CORNERS),
    ("s11_max_db", "S11", "max", -9.35, "dB", CORNERS),
    ("iip3_dbm", "IIP3", "min", 3.63, "dBm", CORNERS),
    ("cmdr_max_db", "CMDR", "max", -31.0, "dB", CORNERS),
    ("active_mw", "power", "max", 9.5, "mW", ["tt"]),
    ("headroom_min_mv", "headroom", "min", 50.0, "mV", CORNERS),
]

COLUMNS = [
    ("gain_min_db", "gain dB", "{:.2f}"),
    ("nf_max_db", "NF dB", "{:.2f}"),
    ("s11_max_db", "S11 dB", "{:.2f}"),
    ("iip3_dbm", "IIP3 dBm", "{:+.2f}"),
    ("iip2_dbm", "IIP2 dBm", "{:+.2f}"),
    ("cmdr_max_db", "CMDR dB", "{:.2f}"),
    ("active_mw", "power mW", "{:.2f}"),
    ("headroom_min_mv", "headroom mV", "{:.1f}"),
    ("core_ma", "core mA", "{:.2f}"),
    ("gm_ratio", "gm CS/CG", "{:.3f}"),
    ("outn_dc_v", "outn V", "{:.3f}"),
]


# CELL EDITS

# sheet and end resistance of the kit's rsil and rppd at their typical corner
def rsil_length(ohms, width):
    return (ohms - 2 * 4.5 / width) * (width + 0.01) / 7.0


def rppd_length(ohms, width):
    return (ohms - 2 * 35 / width) * (width + 0.006) / 260.0


def retouch(text, name, model=None, **values):
    """Rewrite the model and parameters of one instance, dropping its end-of-line comment."""
    pattern = re.compile(rf"^{name} .*$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SystemExit(f"{len(found)} instances named {name}")
    words = found[0].split(";")[0].split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if model:
        nodes[-1] = model
    parameters.update(values)
    if nodes[-1].startswith("sg13_lv_") and ("w" in values or "ng" in values):
        width = float(parameters["w"].rstrip("u"))
        for item in junctions(width, int(parameters["ng"])).split():
            key, value = item.split("=")
            parameters[key] = value
    if nodes[-1] in ("rsil", "rppd", "cap_cmim"):
        parameters = {key: parameters[key] for key in ("w", "l")}
    line = " ".join([words[0], *nodes] + [f"{key}={value}" for key, value in parameters.items()])
    return pattern.sub(line, text)


def mos(width, fingers):
    return {"w": f"{width:g}u", "ng": str(fingers)}


def equal_branches(main_um, cascode_um, load_ohms, load_width=6.0):
    """Core edits common to every attempt: equal devices in both branches and equal rsil loads."""
    load = {"w": f"{load_width:g}u", "l": f"{rsil_length(load_ohms, load_width):.2f}u"}
    return [
        ("cgcs_core", "XMCG", None, mos(main_um[0], round(main_um[0] / 5))),
        ("cgcs_core", "XMCS", None, mos(main_um[1], round(main_um[1] / 5))),
        ("cgcs_core", "XMC1", None, mos(cascode_um, round(cascode_um / 5))),
        ("cgcs_core", "XMC2", None, mos(cascode_um, round(cascode_um / 5))),
        ("cgcs_core", "XRL1", "rsil", load),
        ("cgcs_core", "XRL2", "rsil", load),
    ]


def feedback_width(width, fingers):
    """MF and its outn dummy resized, with Cf and Cd scaled so that the gate divider holds."""
    side = f"{4.5 * math.sqrt(width / 10):.2f}u"
    return [
        ("feedback", "XMF", None, mos(width, fingers)),
        ("feedback", "XMD", None, mos(width, fingers)),
        ("feedback", "XCf", None, {"w": side, "l": side}),
        ("feedback", "XCd", None, {"w": side, "l": side}),
    ]


# RSIL LAW
# Mla carries the pin current over an rppd reference resistor and Mlb repeats its gate onto an
# rsil replica of the loads, so the replica current follows 1/R of rsil less the VGS step between
# the two. Its PMOS copy Mlo feeds the mirror input iref_int, and the pin moves to pin_ref.
# With the clamp, a second copy Mlx meets Mlk, which sinks the pin current over a second rppd
# reference, and Mov takes what exceeds it. Mov2 pulls that excess back off the mirror input, so
# the input gets the lesser of the law and the pin current: the law lowers the current at the
# slow and hot corners and never raises it.
NMOS_40 = "sg13_lv_nmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u"
PMOS_20 = "sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u"
NMOS_10 = "sg13_lv_nmos w=10u l=1u ng=2 as=3.8p ad=1.9p ps=21.52u pd=10.76u"


def law_block(reference_ohms, replica_ohms, clamp):
    reference = f"rppd w=1u l={rppd_length(reference_ohms, 1.0):.2f}u"
    lines = [
        "",
        "* RSIL LAW",
        f"XMla pin_ref pin_ref la vss {NMOS_40}",
        f"XRla la vss vss {reference}",
        f"XMlb lb pin_ref lr vss {NMOS_40}",
        f"XRlr lr vss vss rsil w=0.5u l={rsil_length(replica_ohms, 0.5):.2f}u",
        f"XMlp lb lb vdds vdds {PMOS_20}",
        "XClb lb vdds cap_cmim w=50u l=50u",
        f"XMlo iref_int lb vdds vdds {PMOS_20}",
        "XCref iref_int vss cap_cmim w=26u l=26u",
    ]
    if clamp:
        lines += [
            "",
            "* CLAMP AT THE PIN CURRENT",
            f"XMlx x lb vdds vdds {PMOS_20}",
            f"XMlk x pin_ref lk vss {NMOS_40}",
            f"XRlk lk vss vss {reference}",
            f"XMov x x vss vss {NMOS_10}",
            "XCx x vss cap_cmim w=36u l=36u",
            f"XMov2 iref_int x vss vss {NMOS_10}",
        ]
    return "\n".join(lines)


def rsil_law(text, reference_ohms, replica_ohms, clamp=False):
    """Move the pin onto the law block, which then feeds the mirror input iref_int."""
    text, count = re.subn(r"^\.subckt bias iref_int ", ".subckt bias pin_ref ", text, flags=re.M)
    if count != 1:
        raise SystemExit("bias.spice: the first port of bias is not iref_int")
    return text.replace("\n.ends bias", law_block(reference_ohms, replica_ohms, clamp) + "\n\n.ends bias")


# ATTEMPTS

@dataclass
class Attempt:
    key: str
    heading: str
    edits: list
    law: tuple = None  # reference ohms, replica ohms and clamp, or None for the mirror as committed
    note: str = ""
    base: str = None  # attempt whose cells the change table starts from
    results: dict = field(default_factory=dict)


BRANCHES = equal_branches((200, 205), 280, 118)
LAW_BRANCHES = equal_branches((200, 205), 280, 175)

ATTEMPTS = [
    Attempt("committed", "Committed cells", [], note="The committed cells on the schematic, for reference."),
    Attempt("A", "A: the mirror holds the current", BRANCHES, note=(
        "The bias block is as committed, so the mirror holds the branch currents while the rsil loads "
        "spread over the corners. RL is 118 ohm, near the largest load that keeps the headroom floor "
        "at slow_hot, where outn is lowest.")),
    Attempt("B_full", "B: current follows 1/R of an rsil replica, full law", LAW_BRANCHES, law=(2000, 1870, False),
            note=(
        "A copy of cells/bias.spice takes the pin current into Mla over a 2 kohm rppd reference, and Mlb "
        "repeats that gate onto a 1.87 kohm rsil replica of the loads. The replica current, copied by "
        "Mlo, feeds the mirror input in place of the pin, so every line on vb1 follows 1/R of rsil and "
        "I RL holds over corners. RL can then grow to 175 ohm at the same slow_hot headroom. The block's "
        "PMOS gates and the mirror input carry capacitors, because without them the block's noise on "
        "vb1 raised NF at 0.4 GHz by about 0.5 dB at tt in a trial run.")),
    Attempt("B_partial", "B: current follows 1/R of an rsil replica, clamped at the pin current", LAW_BRANCHES,
            law=(2000, 1870, True), base="B_full", note=(
        "The law is clamped at the pin current (Mlx, Mlk, Mov and Mov2 below), so it lowers the current "
        "at the slow and hot corners, where the rsil loads are large, and holds it at the mirror value "
        "where the full law would raise it. Near tt the law and the clamp are close, and the soft "
        "crossover of the clamp takes part of the tt current (core mA column). Loads and devices are "
        "those of the full law.")),
    Attempt("C", "C: B with the feedback device at a quarter of its width", LAW_BRANCHES +
            feedback_width(2.5, 1), law=(2000, 1870, True), base="B_partial", note=(
        "The lever is the MF size: MF and its outn dummy go from 10 to 2.5 um, with Cf and Cd scaled so "
        "that the gate divider holds. The vb3 replica is unchanged, so the MF current falls "
        "with its width. With identical gm the CG device alone puts Re(Yin) well above 20 mS, and S11 is "
        "highest at the upper band edge. There the MF term has turned capacitive through the output "
        "pole on the larger rsil load, so it adds more to Im(Yin) than it takes from Re(Yin), and a "
        "smaller MF lowers S11 where the row is set. It also returns less outp load noise to the input. "
        "The other levers were judged less likely in trial runs on the full law of B: a larger RL and a "
        "stiffer Cb1 raised S11, a smaller Cb1 lowered S11 but unbalanced the branches (CMDR above the "
        "floor at fast_cold), and a wider MF raised S11 at every corner.")),
]


def cell_texts(attempt):
    texts = {name: (ROOT / f"cells/{name}.spice").read_text() for name in ("cgcs_core", "bias", "feedback")}
    for cell, name, model, values in attempt.edits:
        texts[cell] = retouch(texts[cell], name, model, **values)
    if attempt.law:
        texts["bias"] = rsil_law(texts["bias"], *attempt.law)
    return texts


def statement(line):
    text = line.split(";")[0].strip()
    return text if text.startswith(("X", ".subckt")) else None


def changes(attempt):
    """Statements that differ from the committed cells, or from the base attempt's, for the report."""
    if attempt.base:
        reference = cell_texts(next(item for item in ATTEMPTS if item.key == attempt.base))
    else:
        reference = {cell: (ROOT / f"cells/{cell}.spice").read_text() for cell in cell_texts(attempt)}
    rows = []
    for cell, text in cell_texts(attempt).items():
        before = {}
        for line in filter(None, map(statement, reference[cell].splitlines())):
            before[line.split()[0] if line.startswith("X") else ".subckt"] = line
        for line in filter(None, map(statement, text.splitlines())):
            name = line.split()[0] if line.startswith("X") else ".subckt"
            if before.get(name) != line:
                rows.append((cell, before.get(name, "(new)"), line))
    return rows


# PROJECT COPIES

def tracked():
    listing = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    return sorted(set(listing))


def build_copy(attempt, worker, files):
    folder = BUILD / attempt.key / f"worker{worker}"
    if folder.exists():
        shutil.rmtree(folder)
    for name in files:
        if not (ROOT / name).is_file():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for cell, text in cell_texts(attempt).items():
        (folder / f"cells/{cell}.spice").write_text(text)
    with open(folder / "signoff/operating.toml", "a") as config:
        config.write('\n[[bench]]\nname = "branch_gm"\ndeck = "design/branch_gm.sp"\n')
    return folder


# RUNS

class RunError(Exception):
    pass


def figures_of(text):
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def simulate(folder, config, bench, options, wanted, corner):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--schematic", "-j", "1", *options]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{bench} at {corner} in {folder}: no result within {TIMEOUT} s") from None
    run = folder / f"build/signoff/{Path(config).stem}.sim.{bench}/spec/{bench}/{corner}"
    printed = any(line.startswith(f"{bench} {corner}:") for line in result.stdout.splitlines())
    if result.returncode not in (0, 1) or not printed:
        raise RunError(f"{bench} at {corner} in {folder} (exit {result.returncode}):\n"
                       f"{result.stdout[-1500:]}{result.stderr[-1500:]}")
    log = run / ("post.log" if (run / "post.log").exists() else "run.log")
    values = figures_of(log.read_text())
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RunError(f"{bench} at {corner} in {folder}: no {', '.join(missing)} in {log}")
    return {name: values[name] for name in wanted}, run


def second_order(run):
    """IIP2 from the f2 - f1 product on vod in the lower-level record of the twotone run."""
    vectors = load(run / "twotone_lo.raw", ["time", "v(outp)", "v(outn)"])
    span = window(vectors["time"], RECORD_START, RECORD)
    samples = span.stop - span.start
    vod = (vectors["v(outp)"] - vectors["v(outn)"])[span]
    spectrum = 2 * np.abs(np.fft.rfft(vod)) / samples
    first, second = (cycles(tone, RECORD, "a tone") for tone in TONES)
    product = cycles(TONES[1] - TONES[0], RECORD, "the tone spacing")
    fundamental = (decibels(spectrum[first]) + decibels(spectrum[second])) / 2
    return TONE_DBM + fundamental - decibels(spectrum[product])


def body_on_source(folder):
    line = re.search(r"^XMCG (\S+) (\S+) (\S+) (\S+) ", (folder / "cells/cgcs_core.spice").read_text(), re.M)
    return line[3] == line[4]


def run_corner(attempt, corner, copies, slots):
    worker = slots.get()
    try:
        folder = copies[(attempt.key, worker)]
        values = {}
        for config, bench, options, wanted in BENCHES:
            found, run = simulate(folder, config, bench, options, wanted, corner)
            values.update(found)
            if bench == "twotone":
                values["iip2_dbm"] = second_order(run)
        effective_cg = values["gm_cg_ms"] + (0 if body_on_source(folder) else values["gmb_cg_ms"])
        values["gm_ratio"] = values["gm_cs_ms"] * values["divider"] / effective_cg
        values["core_ma"] = values["cg_current_ma"] + values["cs_current_ma"]
        print(f"{attempt.key} {corner}: " + ", ".join(f"{key}={value:.4g}" for key, value in values.items()),
              flush=True)
        return values
    finally:
        slots.put(worker)


def run_all(attempts, corners):
    files = tracked()
    copies = {(attempt.key, worker): build_copy(attempt, worker, files)
              for attempt in attempts for worker in range(WORKERS)}
    slots = queue.Queue()
    for worker in range(WORKERS):
        slots.put(worker)
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(run_corner, attempt, corner, copies, slots): (attempt, corner)
                for attempt in attempts for corner in corners}
        for job, (attempt, corner) in jobs.items():
            try:
                attempt.results[corner] = job.result()
            except (RunError, MeasureError, RawError, OSError, ValueError, KeyError) as error:
                failures.append(f"{attempt.key} at {corner}: {error}")
    return failures


# REPORT

def missed(value, sense, limit):
    return value < limit if sense == "min" else value > limit


def worst(attempt, key, sense, corners=CORNERS):
    pick = min if sense == "min" else max
    return pick(((attempt.results[corner][key], corner) for corner in corners), key=lambda item: item[0])


def misses(attempt):
    found = []
    for key, label, sense, limit, unit, corners in FLOORS:
        bad = [corner for corner in corners if missed(attempt.results[corner][key], sense, limit)]
        if bad:
            value, corner = worst(attempt, key, sense, corners)
            bound = "at least" if sense == "min" else "at most"
            found.append((label, f"{label} {bound} {limit:g} {unit} is missed at {', '.join(bad)} "
                                 f"(worst {value:.2f} {unit} at {corner})"))
    return found


def table(attempt):
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for corner in CORNERS:
        row = attempt.results[corner]
        lines.append(f"| {corner} | " + " | ".join(form.format(row[key]) for key, _, form in COLUMNS) + " |")
    return lines


def summary(attempts):
    shown = [("gain_min_db", "min", "{:.2f}"), ("nf_max_db", "max", "{:.2f}"), ("s11_max_db", "max", "{:.2f}"),
             ("iip3_dbm", "min", "{:+.2f}"), ("iip2_dbm", "min", "{:+.2f}"), ("cmdr_max_db", "max", "{:.2f}"),
             ("headroom_min_mv", "min", "{:.1f}")]
    lines = ["| attempt | gain min dB | NF max dB | S11 max dB | IIP3 min dBm | IIP2 min dBm | CMDR max dB | "
             "headroom min mV | power tt mW | floors missed |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for attempt in attempts:
        cells = []
        for key, sense, form in shown:
            value, corner = worst(attempt, key, sense)
            cells.append(f"{form.format(value)} ({corner})")
        labels = [label for label, _ in misses(attempt)]
        lines.append(f"| {attempt.key.replace('_', ' ')} | " + " | ".join(cells) +
                     f" | {attempt.results['tt']['active_mw']:.2f} | {', '.join(labels) or 'none'} |")
    return lines


def full_law_sentence(attempts):
    full = next(attempt for attempt in attempts if attempt.key == "B_full")
    s11 = full.results["fast_cold"]["s11_max_db"]
    floor = next(limit for key, _, _, limit, _, _ in FLOORS if key == "s11_max_db")
    if missed(s11, "max", floor):
        return (f"The full law gives S11 {s11:.2f} dB at fast_cold against the {floor:g} dB floor, because "
                f"the current rises there and the CG device raises Re(Yin) with it. B is therefore run "
                f"again with the clamped law, a partial law that acts only where the current falls.")
    return (f"The full law gives S11 {s11:.2f} dB at fast_cold, within the {floor:g} dB floor, and the "
            f"clamped law is run for comparison only.")


def write_report(attempts):
    lines = [
        "Generated by design/branches.py (make branches). Do not edit by hand.",
        "",
        "# Specified branches",
        "",
        "The specification asks for a CG and a CS branch of identical effective gm with equal rsil loads.",
        "The committed core departs from it: MCS has about 1.7 times the transconductance of MCG, and the",
        "loads are rppd of 102 and 172 ohm. We ran the specified branches on the schematic under three",
        "biasing choices, each on a copy of the project with the change applied to the cells.",
        "",
        "## Branches",
        "",
        "Every attempt uses the same branches, sized from the committed cells:",
        "",
        "- MCG 200 um and MCS 205 um (5 um fingers). MCG stays in the isolated p-well with its body on",
        "  rfin, so it has no gmb, and its effective gm is its gm. MCS sees rfin through the Cc divider",
        "  and runs at a larger VDS, which the 5 um between them takes up.",
        "- Cc, Rb, Cb1 and Cb2 as committed. MC1 and MC2 both 280 um, so the two output poles agree.",
        "- RL1 and RL2 the same rsil, 6 um wide and of one length, set by each attempt.",
        "- The total core current near the committed 6.8 mA at tt. MCG and MCS share vb1, so the mirror",
        "  sets both currents through their widths.",
        "",
        "The gm CS/CG column is gm(MCS) times the Cc divider over gm(MCG) + gmb(MCG) where the MCG body",
        "is off its source. The divider is the ratio of the MCS gate voltage to v(rfin) at 1 GHz. Both",
        "come from design/branch_gm.sp at each corner, which also gives the core current (MCG plus MCS)",
        "and the outn DC.",
        "",
        "## Runs",
        "",
        "design/branches.py (`make branches`) copies the project into build/branches, one copy for each",
        "attempt and worker, and rewrites the cells of the copy. Two workers run at once, each with its",
        "own copy, and every bench runs with `-j 1`, one corner at a time:",
        "",
        "| figures | command in the copy |",
        "|---|---|",
        "| gain, S11, CMDR | `signoff sim signoff/divbalun.toml ac --corner CORNER --schematic --samples 0` |",
        "| NF | `signoff sim signoff/divbalun.toml noise --corner CORNER --schematic` |",
        "| IIP3 and IIP2 | `signoff sim signoff/divbalun.toml twotone --corner CORNER --schematic` |",
        "| power | `signoff sim signoff/divbalun.toml supply --corner CORNER --schematic` |",
        "| headroom | `signoff sim signoff/operating.toml operating --corner CORNER --schematic` |",
        "| gm, divider, core current, outn DC | `signoff sim signoff/operating.toml branch_gm --corner CORNER --schematic` |",
        "",
        "IIP3 is the twotone bench's own figure at -30 dBm per tone. IIP2 is read from twotone_lo.raw of",
        "the same run with the project's measure code: the f2 - f1 product (10 MHz) on vod against the",
        "mean of the two fundamentals, in the bench's 100 ns record from 100 ns, referred to -30 dBm",
        "available per tone. The record holds one window only, so the product is read without a",
        "settling check, and the rectified shift on the coupling capacitors can leak into its bin. The",
        "IIP2 column is therefore an estimate. Every figure is on the schematic with the estimated wire",
        "loads, without gate resistance (which adds about 0.15 dB of NF at fast_hot on the committed",
        "core). Mismatch, wake-up, stability and the extracted core were not run for these copies. A",
        "trial of the loops bench on the copy of C at tt was voided by the bench's own log check,",
        "because gmin stepping fails at the first operating point with the law block in place, so the",
        "bias-loop margins of B and C are not established.",
        "",
        "A point must hold these floors on the schematic to leave the drawn core the room it had:",
        "",
        "| figure | floor | corners |",
        "|---|---|---|",
    ]
    for _, label, sense, limit, unit, corners in FLOORS:
        bound = "at least" if sense == "min" else "at most"
        lines.append(f"| {label} | {bound} {limit:g} {unit} | {'every corner' if corners == CORNERS else ', '.join(corners)} |")
    lines += ["", "## Results", "", "Worst corner in parentheses.", ""]
    lines += summary(attempts)
    for attempt in attempts:
        lines += ["", f"## {attempt.heading}", ""]
        if attempt.note:
            lines += [textwrap.fill(attempt.note, 98), ""]
        if attempt.key == "B_partial":
            lines += [textwrap.fill(full_law_sentence(attempts), 98), ""]
        rows = changes(attempt)
        if rows:
            source = attempt.base.replace("_", " ") if attempt.base else "committed"
            lines += [f"| cell | {source} | attempt |", "|---|---|---|"]
            lines += [f"| {cell} | `{old}` | `{new}` |" if old.startswith(("X", ".")) else f"| {cell} | {old} | `{new}` |"
                      for cell, old, new in rows]
            lines.append("")
        lines += table(attempt)
        found = misses(attempt)
        lines += [""] + (["Floors missed:", ""] + [f"- {text}" for _, text in found] if found
                         else ["Every floor is held."])
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    failures = run_all(ATTEMPTS, CORNERS)
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    write_report(ATTEMPTS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
