#!/usr/bin/env python3
"""Transistor IIP2 at tt over the tone spacing and 16 mismatch samples beside the model's, written to doc/iip2_records.md."""
import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError, decibels, report  # noqa: E402
from measure.rawfile import RawError, load  # noqa: E402
from measure.twotone import check_input_level, second_order, two_tone  # noqa: E402

CONFIG = ROOT / "signoff/divbalun.toml"
LIMITS = ROOT / "signoff/divbalun.limits.toml"
BENCH = ROOT / "benches/twotone.sp"
FIXTURE = ROOT / "benches/fixture.spice"
OUT = ROOT / "build/iip2_records"
RECORDS_CONFIG = OUT / "iip2_records.toml"
REPORT = ROOT / "doc/iip2_records.md"

F1 = 1.00e9
SPACINGS = (10e6, 30e6, 100e6)
PAIRED_SPACING = 10e6  # the model bench's own tones are 1.00 and 1.01 GHz
START, RECORD = 100e-9, 100e-9
SAMPLES = 16
RS = 50.0
PAIRING_TOLERANCE_V = 1e-5  # operating point of outp and outn, same seed in both runs
VECTORS = ["time", "v(outp)", "v(outn)", "v(rfin)"]
FIGURES = ["iip2_dbm", "iip2_branch_ratio", "iip2_branch_phase_deg", "iip2_window_change_db",
           "iip2_sum_dbm", "iip2_sum_branch_ratio", "iip2_sum_branch_phase_deg",
           "iip2_sum_window_change_db", "gain_db", "op_outp", "op_outn"]


class RecordError(Exception):
    pass


def bench_name(spacing):
    return f"tones_{spacing / 1e6:g}mhz"


# CONDITIONS FROM THE FIXTURE AND THE BENCH

def choke():
    text = FIXTURE.read_text()
    stated = re.search(r"^\*.*?([\d.]+) nH, Q = ([\d.]+) at 1 GHz", text, re.MULTILINE)
    drawn = re.search(r"^\.subckt choke .*?^L\w* +\S+ +\S+ +([\d.]+)n\s*$", text, re.MULTILINE | re.DOTALL)
    if not stated or not drawn:
        raise RecordError(f"{FIXTURE} holds no choke with its inductance and Q in the comment")
    if float(stated[1]) != float(drawn[1]):
        raise RecordError(f"{FIXTURE}: the choke is {drawn[1]} nH, its comment says {stated[1]} nH")
    return f"{float(stated[1]):g} nH, Q {float(stated[2]):g} at 1 GHz"


def tone_level():
    text = BENCH.read_text()
    match = re.search(r"^\.param tone_emf=([\d.eE+-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"{BENCH} sets no tone_emf")
    emf = float(match[1])
    return 10 * math.log10(emf ** 2 / (8 * RS) * 1e3)


def deck(spacing):
    """The twotone bench's lower-level run, with the second tone moved and the operating point printed."""
    text = BENCH.read_text()
    head, control, _ = text.partition("\n.control\n")
    if not control:
        raise RecordError(f"{BENCH} has no control block")
    lines = head.split("\n")
    lines[0] = f"divbalun IIP2 records, tones {spacing / 1e6:g} MHz apart"
    tones = {}
    for number, line in enumerate(lines):
        include = re.fullmatch(r"\.include (\S+)", line)
        if include:
            lines[number] = f".include {(BENCH.parent / include[1]).resolve()}"
        tone = re.fullmatch(r"(Vtone([12]) .*SIN\(0 \{tone_emf\} )(\S+)\)", line)
        if tone:
            tones[tone[2]] = number, tone[1], float(tone[3])
    if set(tones) != {"1", "2"} or tones["1"][2] != F1:
        raise RecordError(f"{BENCH} holds no tones Vtone1 at {F1:g} Hz and Vtone2")
    number, prefix, _ = tones["2"]
    lines[number] = f"{prefix}{F1 + spacing:.6g})"
    raw = f"{bench_name(spacing)}.raw"
    lines += [
        ".control",
        "set num_threads=1",
        "save rfin outp outn",
        "op",
        "let op_outp = v(outp)",
        "let op_outn = v(outn)",
        "print op_outp",
        "print op_outn",
        f"tran 7.8125p {(START + 2 * RECORD) * 1e9:g}n 0 7.8125p",
        "linearize v(outp) v(outn) v(rfin)",
        f"write {raw} v(outp) v(outn) v(rfin)",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# CONFIGURATION

def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise RecordError(f"cannot write {value!r} into the records configuration")


def table_lines(header, entries):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return lines + [""]


def write_configuration(limit, samples):
    """The cells, layout and options of signoff/divbalun.toml, so both runs simulate one netlist."""
    project = tomllib.loads(CONFIG.read_text())
    locked = tomllib.loads(LIMITS.read_text())
    corner = next((entry for entry in locked["corner"] if entry["name"] == "tt"), None)
    if corner is None or "library" not in project or "spice" not in project:
        raise RecordError(f"{CONFIG} and {LIMITS} give no tt corner, [library] and [spice]")
    lines = [f"kind = {toml_value(locked['kind'])}", f"kit = {toml_value(locked['kit'])}",
             'name = "iip2_records"', ""]
    lines += table_lines("[models]", locked["models"])
    lines += table_lines("[[corner]]", corner)
    lines += table_lines("[library]", project["library"])
    for cell in project.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    lines += table_lines("[spice]", project["spice"])
    for spacing in SPACINGS:
        name = bench_name(spacing)
        path = OUT / f"{name}.sp"
        path.write_text(deck(spacing))
        lines += table_lines("[[bench]]", {
            "name": name, "deck": str(path.relative_to(ROOT)),
            "post": f"python3 design/iip2_records.py measure --spacing {spacing:g}"})
        # A row with samples runs no nominal point, so the paired spacing has one row of each.
        row = {"name": f"iip2_{name}", "figure": f"{name}.iip2_dbm", "min": limit, "unit": "dBm",
               "stretch": True, "corners": ["tt"], "reason": "records at the typical corner"}
        lines += table_lines("[[spec]]", row)
        if spacing == PAIRED_SPACING:
            lines += table_lines("[[spec]]", row | {"name": f"iip2_{name}_samples", "samples": samples})
    RECORDS_CONFIG.write_text("\n".join(lines))


# MEASUREMENT AFTER EACH RUN

def measure(spacing):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if "SIGNOFF_DIR" not in os.environ or not folder.is_dir():
        raise RecordError("SIGNOFF_DIR is not set to a run folder")
    vectors = load(folder / f"{bench_name(spacing)}.raw", VECTORS)
    pin_dbm = tone_level()
    f2 = F1 + spacing
    fundamental = two_tone(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], vectors["v(rfin)"],
                           F1, f2, START, RECORD, pin_dbm)
    check_input_level(bench_name(spacing), fundamental["vin_peak"], pin_dbm, RS)
    figures = {"gain_db": fundamental["gain_db"]}
    for product, prefix in (("difference", "iip2"), ("sum", "iip2_sum")):
        result = second_order(vectors["time"], vectors["v(outp)"], vectors["v(outn)"], F1, f2, START, RECORD,
                              pin_dbm, product)
        figures |= {f"{prefix}_dbm": result["iip2_dbm"], f"{prefix}_branch_ratio": result["branch_ratio"],
                    f"{prefix}_branch_phase_deg": result["branch_phase_deg"],
                    f"{prefix}_window_change_db": result["window_change_db"]}
    report(figures)


# RUNS

def start(arguments, name):
    command = ["signoff", "sim", *arguments, "-j", "1", "--out", str((OUT / name).relative_to(ROOT))]
    print(" ".join(command), flush=True)
    log = open(OUT / f"{name}.log", "w")
    try:
        return command, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise RecordError("signoff is not installed") from None


def finish(command, process, name):
    try:
        code = process.wait(timeout=4 * 3600)
    except subprocess.TimeoutExpired:
        process.kill()
        raise RecordError(f"{' '.join(command)} timed out after four hours") from None
    log = (OUT / f"{name}.log").read_text()
    # A missed binding row (model_gain) exits 1 as well, so a non-zero exit passes only
    # when every row was measured and one was missed.
    unmeasured = re.search(r"^row \w+, (not measured|.*gave no value).*$", log, re.MULTILINE)
    missed = re.search(r"^row \w+, missed", log, re.MULTILINE)
    if unmeasured or code not in (0, 1) or (code == 1 and not missed):
        reason = unmeasured[0] if unmeasured else f"exit {code}"
        raise RecordError(f"{' '.join(command)} failed ({reason}); see {OUT / name}.log\n{log[-2000:]}")
    return " ".join(command)


def simulate(limit, samples):
    OUT.mkdir(parents=True, exist_ok=True)
    write_configuration(limit, samples)

    # Two simulations at a time, one core each: the paired spacing over the samples, and the
    # model bench followed by the other spacings. signoff sim runs every bench it is given at
    # every sample, so the spacings without samples take a run of their own.
    records = str(RECORDS_CONFIG.relative_to(ROOT))
    others = [bench_name(spacing) for spacing in SPACINGS if spacing != PAIRED_SPACING]
    paired = start([records, bench_name(PAIRED_SPACING), "--corner", "tt", "--samples", str(samples)],
                   "transistors")
    model_run = start([str(CONFIG.relative_to(ROOT)), "model", "--corner", "tt", "--samples", str(samples)],
                      "model")
    # A failed run stops the records, and the paired run must not go on under a folder that the
    # next attempt would find in use.
    try:
        commands = [finish(*model_run, "model")]
        commands.append(finish(*start([records, *others, "--corner", "tt", "--samples", "0"], "spacing"),
                               "spacing"))
    except RecordError:
        paired[1].kill()
        paired[1].wait()
        raise
    commands.insert(0, finish(*paired, "transistors"))
    (OUT / "commands.txt").write_text("\n".join(commands) + "\n")
    return commands


def printed(path, names):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", line, re.IGNORECASE)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RecordError(f"{path} gives no {', '.join(missing)}")
    return {name: values[name] for name in names}


def transistor_point(folder):
    figures = printed(folder / "post.log", FIGURES[:-2])
    seed = re.search(r"^\.option seed=(\d+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if not seed:
        raise RecordError(f"{folder / 'run.sp'} sets no seed")
    return figures | printed(folder / "run.log", FIGURES[-2:]) | {"seed": seed[1]}


def model_point(folder):
    path = folder / "figures.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    value = figures.get("iip2_dbm")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{path} has no finite iip2_dbm")
    operating = printed(folder / "macro.log", ["v(outp)", "v(outn)"])
    return {"iip2_dbm": value, "seed": figures.get("seed"),
            "op_outp": operating["v(outp)"], "op_outn": operating["v(outn)"]}


def folders(base, expected):
    found = sorted(path.name for path in base.glob("tt*") if path.is_dir())
    if found != sorted(expected):
        raise RecordError(f"{base} holds {', '.join(found) or 'nothing'}, not {', '.join(sorted(expected))}")


def distance(one, other):
    return max(abs(one[net] - other[net]) for net in ("op_outp", "op_outn"))


def pairing(transistors, model):
    """Largest operating-point gap between the two runs of one sample, and the least to any other sample."""
    own = max(distance(transistors[key], model[key]) for key in model)
    other = min(distance(transistors[key], model[rival]) for key in model for rival in model if rival != key)
    return own, other


# REPORT

def dbm(value):
    return f"{value:+.2f} dBm"


def mhz(frequency):
    return f"{frequency / 1e6:g} MHz"


def ghz(frequency):
    return f"{frequency / 1e9:.2f} GHz"


def wrap(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 96:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def write_report(commands, conditions, spacing_points, transistors, model, limit, samples):
    choke_text, pin_dbm = conditions
    lines = [
        "Generated by design/iip2_records.py (make iip2-records). Do not edit by hand.",
        "",
        "# IIP2 records",
        "",
        *wrap("IIP2 on the transistors is read at tt from the second-order product on vod = "
              "v(outp) - v(outn) at the macro's pins against the fundamental on vod, referred to "
              f"available source power per tone ({pin_dbm:+.0f} dBm per tone, f1 = {ghz(F1)}). "
              "rfcore is simulated from its extracted layout (Magic, capacitance only), and the bias "
              "block and the power-down switches from the schematic. The RF input returns to ground "
              f"through the fixture's choke ({choke_text}), which is also the CG source return, so "
              "the product at f2 - f1 builds a voltage on rfin that grows with the choke's reactance."),
        *wrap(f"The decks are the lower-level run of benches/twotone.sp with the second tone at f1 "
              "plus the spacing. Each product is read in the windows from "
              f"{START * 1e9:g} to {(START + RECORD) * 1e9:g} ns and from {(START + RECORD) * 1e9:g} to "
              f"{(START + 2 * RECORD) * 1e9:g} ns under the tones (measure/twotone.py) and taken from "
              "the later one, only where the two agree within 1 dB, on vod and on each output. The "
              "ratio and phase are those of the product on outp (CG branch) over that on outn (CS "
              "branch). The runs, two simulations at a time:"),
        *[f"    {command}" for command in commands],
        "",
        "## Tone spacing",
        "",
        *wrap("Without mismatch. The sum product of every spacing is read in the same run."),
        "| spacing | f2 | product | at | choke | IIP2 | outp over outn | phase | change between windows |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for spacing, point in spacing_points.items():
        for prefix, product, frequency in (("iip2", "f2 - f1", spacing), ("iip2_sum", "f1 + f2", 2 * F1 + spacing)):
            at = mhz(frequency) if product == "f2 - f1" else ghz(frequency)
            lines.append(f"| {mhz(spacing)} | {ghz(F1 + spacing)} | {product} | {at} | {choke_text} | "
                         f"{dbm(point[f'{prefix}_dbm'])} | {point[f'{prefix}_branch_ratio']:.3f} | "
                         f"{point[f'{prefix}_branch_phase_deg']:+.1f} deg | "
                         f"{point[f'{prefix}_window_change_db']:+.3f} dB |")
    spread = [f"{dbm(point['iip2_dbm'])} at {mhz(spacing)}" for spacing, point in spacing_points.items()]
    lines += [""] + wrap(f"At f2 - f1, IIP2 is {', '.join(spread[:-1])} and {spread[-1]} of spacing.")

    sampled = {key: value for key, value in transistors.items() if key != "tt"}
    gap, spread = pairing(transistors, model)
    paired = gap <= PAIRING_TOLERANCE_V and spread > 10 * PAIRING_TOLERANCE_V
    lines += [
        "## Mismatch samples",
        "",
        *wrap(f"{samples} mismatch samples at tt, tones {ghz(F1)} and {ghz(F1 + PAIRED_SPACING)} "
              f"({mhz(PAIRED_SPACING)} apart), choke {choke_text}. signoff runs sample k with the "
              "ngspice seed k in both runs (.option seed=k in the header of the plain deck and of "
              "the model bench's own decks), and the model bench draws its sample in a macro deck "
              "with the same cells, fixture and instances in the same order as the two-tone deck. "
              "The model's devices stay nominal and each sample enters it through its outp and outn "
              "gains at 1 GHz (doc/model.md)."),
    ]
    if paired:
        lines += wrap(f"The pairing was checked on the operating point, which both runs print. The "
                      f"DC voltages of outp and outn of the two runs agree within {gap * 1e9:.0f} nV "
                      f"for the same seed, and differ by at least {spread * 1e3:.2f} mV between a "
                      "transistor sample and any other sample of the model bench, so each row below "
                      "holds one sample.")
        lines += [
            "| sample | spacing | choke | transistor IIP2 | model IIP2 | transistors less model | "
            "outp over outn | phase |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for key in ["tt", *sampled]:
            label = "none" if key == "tt" else key.rsplit("_", 1)[1]
            point = transistors[key]
            lines.append(f"| {label} | {mhz(PAIRED_SPACING)} | {choke_text} | {dbm(point['iip2_dbm'])} | "
                         f"{dbm(model[key]['iip2_dbm'])} | {point['iip2_dbm'] - model[key]['iip2_dbm']:+.2f} dB | "
                         f"{point['iip2_branch_ratio']:.3f} | {point['iip2_branch_phase_deg']:+.1f} deg |")
    else:
        lines += wrap(f"The samples cannot be paired one by one. The DC voltages of outp and outn of the "
                      f"two runs differ by up to {gap * 1e3:.3f} mV for the same seed, against "
                      f"{PAIRING_TOLERANCE_V * 1e6:g} uV allowed, and by as little as {spread * 1e3:.3f} mV "
                      "between different samples. Both sets are given, each by its own seed.")
        lines += ["| run | spacing | choke | " + " | ".join(key.rsplit("_", 1)[1] for key in sampled) + " |",
                  "|---|---|---|" + "---|" * len(sampled)]
        lines.append(f"| transistors | {mhz(PAIRED_SPACING)} | {choke_text} | "
                     + " | ".join(dbm(transistors[key]["iip2_dbm"]) for key in sampled) + " |")
        lines.append(f"| model | {mhz(PAIRED_SPACING)} | {choke_text} | "
                     + " | ".join(dbm(model[key]["iip2_dbm"]) for key in sampled) + " |")

    transistor_values = [transistors[key]["iip2_dbm"] for key in sampled]
    model_values = [model[key]["iip2_dbm"] for key in sampled]
    lines += [
        "",
        f"Over the {samples} samples ({mhz(PAIRED_SPACING)} spacing, choke {choke_text}):",
        "",
        "| run | lowest | median | highest | below the limit |",
        "|---|---|---|---|---|",
    ]
    for label, values in (("transistors", transistor_values), ("model", model_values)):
        below = sum(value < limit for value in values)
        lines.append(f"| {label} | {dbm(min(values))} | {dbm(statistics.median(values))} | "
                     f"{dbm(max(values))} | {below} of {len(values)} |")
    differences = [transistors[key]["iip2_dbm"] - model[key]["iip2_dbm"] for key in sampled]
    if paired:
        lines += [""] + wrap(f"The transistors read {min(differences):+.2f} to {max(differences):+.2f} dB "
                             "from the model over the samples (median "
                             f"{statistics.median(differences):+.2f} dB), and "
                             f"{transistors['tt']['iip2_dbm'] - model['tt']['iip2_dbm']:+.2f} dB without "
                             "mismatch.")
    lines += [""] + wrap(f"The specification's IIP2 is at least {limit:+g} dBm (row iip2 from the model, "
                         "row iip2_transistor on the transistors, both stretch rows).")
    REPORT.write_text(re.sub(r"\n{3,}", "\n\n", "\n".join(lines)).rstrip("\n") + "\n")


# MAIN

def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("mode", nargs="?", choices=["records", "measure"], default="records")
    options.add_argument("--spacing", type=float, help="tone spacing of the run folder's deck, Hz (measure)")
    options.add_argument("--samples", type=int, default=SAMPLES)
    options.add_argument("--from-runs", action="store_true",
                         help="write the report again from the runs already in build/iip2_records")
    args = options.parse_args()
    if args.mode == "measure":
        if args.spacing not in SPACINGS:
            raise RecordError(f"--spacing must be one of {', '.join(f'{value:g}' for value in SPACINGS)}")
        measure(args.spacing)
        return

    samples = args.samples
    if samples < 2:
        raise RecordError("--samples must be at least 2")
    started = time.monotonic()
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    if "iip2_transistor" not in rows:
        raise RecordError(f"{CONFIG} has no row iip2_transistor")
    limit = rows["iip2_transistor"]["min"]
    conditions = (choke(), tone_level())
    if args.from_runs:
        if not (OUT / "commands.txt").is_file():
            raise RecordError(f"{OUT} holds no finished runs")
        commands = (OUT / "commands.txt").read_text().splitlines()
    else:
        commands = simulate(limit, samples)

    sample_keys = [f"tt_sample_{sample}" for sample in range(1, samples + 1)]
    spacing_points = {}
    for spacing in SPACINGS:
        run = "transistors" if spacing == PAIRED_SPACING else "spacing"
        base = OUT / run / "spec" / bench_name(spacing)
        folders(base, ["tt", *sample_keys] if spacing == PAIRED_SPACING else ["tt"])
        spacing_points[spacing] = transistor_point(base / "tt")
    base = OUT / "transistors/spec" / bench_name(PAIRED_SPACING)
    transistors = {key: transistor_point(base / key) for key in ["tt", *sample_keys]}
    base = OUT / "model/spec/model"
    folders(base, ["tt", *sample_keys])
    model = {key: model_point(base / key) for key in ["tt", *sample_keys]}
    for number, key in enumerate(sample_keys, 1):
        for label, points in (("model", model), ("transistors", transistors)):
            if str(points[key]["seed"]) != str(number):
                raise RecordError(f"{label} {key} ran with seed {points[key]['seed']}, not {number}")

    write_report(commands, conditions, spacing_points, transistors, model, limit, samples)
    print(f"wrote {REPORT.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, MeasureError, RawError, OSError, ValueError, KeyError) as error:
        print(f"iip2-records: {error}", file=sys.stderr)
        sys.exit(1)
