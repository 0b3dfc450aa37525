# Generates doc/curves/*.png from the run folders of signoff/divbalun.toml (make curves, after make signoff or, with RUNS set, after signoff sim of each bench).
import argparse
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError, decibels  # noqa: E402
from measure.noisefig import T0, noise_figure, worst  # noqa: E402
from measure.rawfile import RawError, load  # noqa: E402
from measure.twotone import VECTORS, cycles, two_tone, window  # noqa: E402
from measure.wakeup import envelope, release_time, settle  # noqa: E402

CONFIG = ROOT / "signoff/divbalun.toml"
BAND = (0.4e9, 2.5e9)
WIDTH, HEIGHT, DPI = 6.4, 3.6, 100  # 640 x 360 px
EXTRACTED_MARK = "* rfcore, extracted"  # signoff's comment on an extracted cell in cells.spice


class CurveError(Exception):
    pass


# CONFIGURATION

def configuration():
    text = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / text["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    rows = {row["name"]: row for row in limits["spec"]}
    posts = {bench["name"]: post_options(bench["name"], bench.get("post", "")) for bench in text["bench"]}
    for bench in ("ac", "noise", "twotone", "wakeup"):
        if bench not in posts:
            raise CurveError(f"{CONFIG.relative_to(ROOT)} has no bench {bench}")
    for row, bound in (("gain", "min"), ("s11", "max"), ("nf", "max"), ("wakeup", "max")):
        if bound not in rows.get(row, {}):
            raise CurveError(f"the locked limits have no {bound} for row {row}")
    # the low-gain rows are the project's own
    rows |= {row["name"]: row for row in text["spec"]}
    for row, bound in (("low_s11", "max"), ("low_nf", "max")):
        if bound not in rows.get(row, {}):
            raise CurveError(f"{CONFIG.relative_to(ROOT)} has no {bound} for row {row}")
    return corners, rows, posts


class Options(dict):
    def __init__(self, bench, values):
        super().__init__(values)
        self.bench = bench

    def number(self, name, default=None):
        if name not in self and default is None:
            raise CurveError(f"the post command of bench {self.bench} has no --{name}")
        return float(self.get(name, default))


def post_options(bench, command):
    options = {}
    words = shlex.split(command)
    for index, word in enumerate(words):
        if not word.startswith("--"):
            continue
        following = words[index + 1] if index + 1 < len(words) else "--"
        options[word[2:]] = following if not following.startswith("--") else ""
    return Options(bench, options)


# RUN FOLDERS

class Runs:
    def __init__(self, root):
        self.root = root

    def folder(self, bench, corner):
        base = Path(self.root.replace("{bench}", bench))
        folder = base / "spec" / bench / corner
        if not folder.is_dir():
            raise CurveError(f"run folder {folder} is missing (bench {bench} at {corner})")
        return folder

    def read(self, bench, corner, filename, names):
        return load(self.folder(bench, corner) / filename, names)

    def source(self, bench, corners):
        """The netlist behind the runs and the folder that holds them, for the caption."""
        kinds = set()
        for corner in corners:
            path = self.folder(bench, corner) / "cells.spice"
            if not path.is_file():
                raise CurveError(f"{path} is missing, so the netlist of the run is unknown")
            kinds.add(EXTRACTED_MARK in path.read_text())
        if len(kinds) != 1:
            raise CurveError(f"bench {bench}: some corners ran the extracted core and some the schematic")
        netlist = "rfcore extracted, bias and power-down on the schematic" if kinds.pop() else "schematic"
        folder = self.folder(bench, corners[0]).parent.parent.resolve()
        if folder.is_relative_to(ROOT):
            folder = folder.relative_to(ROOT)
        return f"{folder}, {netlist}"


def in_band(frequency, *vectors):
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9):
        raise CurveError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    keep = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    return (frequency[keep],) + tuple(np.asarray(vector)[keep] for vector in vectors)


# CURVES

def ac_curves(runs, corners, raw="ac.raw"):
    gain, s11 = {}, {}
    for corner in corners:
        vectors = runs.read("ac", corner, raw, ["frequency", "v(rfin)", "v(outp)", "v(outn)"])
        frequency, rfin, outp, outn = in_band(vectors["frequency"], vectors["v(rfin)"],
                                              vectors["v(outp)"], vectors["v(outn)"])
        gain[corner] = (frequency, 20 * np.log10(np.abs((outp - outn) / rfin)))
        # the 2 V EMF puts an incident wave of 1 V on the input
        s11[corner] = (frequency, 20 * np.log10(np.abs(rfin - 1)))
    return gain, s11


def nf_curves(runs, corners, options, raw="noise.raw"):
    rs = options.number("rs", 50.0)
    source_kelvin = options.number("source-kelvin", T0)
    curves = {}
    for corner in corners:
        vectors = runs.read("noise", corner, raw, ["frequency", "inoise_spectrum"])
        frequency, inoise = in_band(vectors["frequency"], vectors["inoise_spectrum"])
        worst(frequency, inoise, rs, source_kelvin, *BAND)  # stops on a silent source resistor
        curves[corner] = (frequency, noise_figure(inoise, rs, source_kelvin))
    return curves


def spectrum(runs, options):
    f1, f2 = options.number("f1"), options.number("f2")
    start, record = options.number("start"), options.number("record")
    if "levels" not in options:
        raise CurveError("the post command of bench twotone has no --levels")
    pin_dbm = float(options["levels"].split(",")[0])
    vectors = runs.read("twotone", "tt", "twotone_lo.raw", VECTORS)
    vod = vectors["v(outp)"] - vectors["v(outn)"]
    figures = two_tone(vectors["time"], vod, vectors["v(rfin)"], f1, f2, start, record, pin_dbm)

    span = window(vectors["time"], start, record)
    samples = span.stop - span.start
    amplitude = 2 * np.abs(np.fft.rfft(vod[span])) / samples
    first, second = cycles(f1, record, "f1"), cycles(f2, record, "f2")
    marks = {"f1": first, "f2": second, "2f1-f2": 2 * first - second, "2f2-f1": 2 * second - first}
    spacing = abs(second - first)
    shown = np.arange(min(marks.values()) - 3 * spacing, max(marks.values()) + 3 * spacing + 1)
    if shown[0] < 1 or shown[-1] >= len(amplitude):
        raise CurveError("the bins around the tones fall outside the FFT band")
    levels = {index: decibels(amplitude[index]) for index in shown}
    return {
        "frequency": shown / record,
        "levels": np.array([levels[index] for index in shown]),
        "marks": {name: (index / record, levels[index]) for name, index in marks.items()},
        "figures": figures,
        "pin_dbm": pin_dbm,
    }


def wakeup_curves(runs, corners, options):
    tone = options.number("tone")
    tolerance_db = options.number("tolerance-db")
    curves = {}
    for corner in corners:
        wake = runs.read("wakeup", corner, "wakeup.raw", ["time", "v(outp)", "v(outn)", "v(pd)"])
        reference = runs.read("wakeup", corner, "wakeup_ref.raw", ["time", "v(outp)", "v(outn)"])
        vod = wake["v(outp)"] - wake["v(outn)"]
        figures = settle(wake["time"], vod, wake["v(pd)"], reference["time"],
                         reference["v(outp)"] - reference["v(outn)"], tone, tolerance_db)
        release = release_time(wake["time"], wake["v(pd)"])
        centres, amplitude = envelope(wake["time"], vod, tone, release)
        curves[corner] = (centres - release, amplitude, figures)
    return curves, tolerance_db


# PLOTS

def figure(title, source, pad=6):
    plot, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.set_title(title, fontsize=10, pad=pad)
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)
    plot.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6.5, color="0.4")
    return plot, axes


def save(plot, path):
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(plot)


def frequency_plot(path, curves, limit, label, title, source, corners):
    plot, axes = figure(title, source, pad=20)  # room for the legend row
    for corner in corners:
        frequency, values = curves[corner]
        axes.plot(frequency / 1e9, values, linewidth=1.2, label=corner)
    if limit is not None:
        axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel(label, fontsize=9)
    axes.legend(fontsize=7, ncol=len(corners) + 1, loc="lower center", bbox_to_anchor=(0.5, 1.0),
                frameon=False, handlelength=1.5, columnspacing=1.2)
    save(plot, path)


def spectrum_plot(path, tones, source):
    frequency, levels, figures = tones["frequency"], tones["levels"], tones["figures"]
    plot, axes = figure(f"two-tone output spectrum at tt, {tones['pin_dbm']:g} dBm per tone", source)
    floor = 10 * np.floor(levels.min() / 10) - 10
    axes.vlines(frequency / 1e9, floor, levels, color="tab:blue", linewidth=1.5)
    axes.plot(frequency / 1e9, levels, "o", color="tab:blue", markersize=4)
    for name, (where, level) in tones["marks"].items():
        axes.annotate(name, (where / 1e9, level), xytext=(0, 5), textcoords="offset points",
                      ha="center", fontsize=7)
    axes.text(0.98, 0.95, f"IM3 {figures['im3_dbc']:.1f} dBc\nIIP3 {figures['iip3_dbm']:+.1f} dBm",
              transform=axes.transAxes, ha="right", va="top", fontsize=8)
    axes.set_ylim(floor, 10 * np.ceil(levels.max() / 10) + 10)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("vod amplitude (dBV, peak)", fontsize=9)
    save(plot, path)


def wakeup_plot(path, curves, tolerance_db, limit, source, corners):
    plot, axes = figure(f"wake-up envelope of vod after pd falls (limit {limit:g} us)", source)
    for corner in corners:
        elapsed, amplitude, figures = curves[corner]
        final = figures["final_amplitude_mv"]
        line, = axes.plot(elapsed * 1e6, amplitude * 1e3, linewidth=1.2,
                          label=f"{corner}, within {tolerance_db:g} dB after {figures['settle_us']:.3f} us")
        band = final * 10 ** (np.array([-1, 1]) * tolerance_db / 20)
        axes.axhspan(band[0], band[1], color=line.get_color(), alpha=0.12, linewidth=0)
        axes.axvline(figures["settle_us"], color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlim(0, 1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time after release (us)", fontsize=9)
    axes.set_ylabel("vod amplitude (mV)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right", title=f"final amplitude \u00b1{tolerance_db:g} dB shaded",
                title_fontsize=7)
    save(plot, path)


# COMMAND LINE

def main():
    options = argparse.ArgumentParser(description="Datasheet curves from the sign-off run folders.")
    options.add_argument("--root", default=str(ROOT / "build/signoff/divbalun"),
                         help="folder of the run, holding spec/BENCH/CORNER; {bench} is replaced by the "
                              "bench name, so build/signoff/divbalun.sim.{bench} reads signoff sim runs")
    options.add_argument("--out", type=Path, default=ROOT / "doc/curves")
    options.add_argument("--wakeup-corner", default="slow_cold",
                         help="corner drawn beside tt in the wake-up plot (the slowest wake-up)")
    args = options.parse_args()

    corners, rows, posts = configuration()
    runs = Runs(args.root)
    wakeup_corners = ["tt", args.wakeup_corner]

    # read everything first, so that a missing run leaves the old plots in place
    gain, s11 = ac_curves(runs, corners)
    low_gain, low_s11 = ac_curves(runs, corners, "ac_low.raw")
    noise = nf_curves(runs, corners, posts["noise"])
    low_noise = nf_curves(runs, corners, posts["noise"], "noise_low.raw")
    tones = spectrum(runs, posts["twotone"])
    wakeup, tolerance_db = wakeup_curves(runs, wakeup_corners, posts["wakeup"])
    sources = {
        "ac": runs.source("ac", corners),
        "noise": runs.source("noise", corners),
        "twotone": runs.source("twotone", ["tt"]),
        "wakeup": runs.source("wakeup", wakeup_corners),
    }

    args.out.mkdir(parents=True, exist_ok=True)
    frequency_plot(args.out / "gain.png", gain, rows["gain"]["min"], "gain (dB)",
                   "differential gain, vod over v(rfin)", sources["ac"], corners)
    frequency_plot(args.out / "s11.png", s11, rows["s11"]["max"], "S11 (dB)",
                   "input reflection S11 in 50 ohm", sources["ac"], corners)
    frequency_plot(args.out / "nf.png", noise, rows["nf"]["max"], "NF (dB)",
                   "noise figure, source at 290 K", sources["noise"], corners)
    frequency_plot(args.out / "gain_low.png", low_gain, None, "gain (dB)",
                   "differential gain in low gain, vod over v(rfin)", sources["ac"], corners)
    frequency_plot(args.out / "s11_low.png", low_s11, rows["low_s11"]["max"], "S11 (dB)",
                   "input reflection S11 in 50 ohm, low gain", sources["ac"], corners)
    frequency_plot(args.out / "nf_low.png", low_noise, rows["low_nf"]["max"], "NF (dB)",
                   "noise figure in low gain, source at 290 K", sources["noise"], corners)
    spectrum_plot(args.out / "twotone.png", tones, sources["twotone"])
    wakeup_plot(args.out / "wakeup.png", wakeup, tolerance_db, rows["wakeup"]["max"], sources["wakeup"],
                wakeup_corners)
    for path in sorted(args.out.glob("*.png")):
        print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {path.stat().st_size} bytes")


if __name__ == "__main__":
    try:
        main()
    except (CurveError, MeasureError, RawError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        sys.exit(1)
