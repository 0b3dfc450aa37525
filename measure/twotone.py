import argparse
import math

import numpy as np

from .common import MeasureError, decibels, parse, parser, read, report, run

VECTORS = ["time", "v(outp)", "v(outn)", "v(rfin)"]
INPUT_LEVEL_LIMIT_DB = 6.0  # allowed gap between v(rfin) and the level the options state
SETTLING_LIMIT_DB = 1.0  # allowed change of a second-order product from one window to the next
PRODUCTS = {"difference": "f2 - f1", "sum": "f1 + f2"}


def cycles(frequency, record, label):
    count = frequency * record
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6:
        raise MeasureError(f"record {record:g} s holds {count:.6g} cycles of {label} "
                           f"({frequency:g} Hz), not a whole number")
    return whole


def window(t, start, record):
    t = np.asarray(t, dtype=float)
    if len(t) < 2:
        raise MeasureError("time vector has fewer than two points")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if not step > 0 or np.max(np.abs(np.diff(t) - step)) > 1e-3 * step:
        raise MeasureError("time axis is not uniform (linearize the vectors in the deck)")
    count = round(record / step)
    if abs(count * step - record) > 1e-3 * step:
        raise MeasureError(f"record {record:g} s is not a whole number of time steps of {step:g} s")
    first = math.ceil((start - t[0]) / step - 1e-3)
    if first < 0 or first + count > len(t):
        raise MeasureError(f"window [{start:g}, {start + record:g}) s lies outside the simulated "
                           f"time [{t[0]:g}, {t[-1]:g}] s")
    return slice(first, first + count)


def two_tone(t, vod, vin, f1, f2, start, record, pin_dbm):
    """Gain, IIP3 (dBm of available power per tone) and worst IM3 (dBc) of one level."""
    span = window(t, start, record)
    samples = span.stop - span.start
    bins = {
        "f1": cycles(f1, record, "f1"),
        "f2": cycles(f2, record, "f2"),
        "spacing": cycles(abs(f2 - f1), record, "the tone spacing"),
    }
    bins["low"] = 2 * bins["f1"] - bins["f2"]
    bins["high"] = 2 * bins["f2"] - bins["f1"]
    if min(bins.values()) < 1 or max(bins.values()) >= samples // 2:
        raise MeasureError("tones or IM3 products fall outside the FFT band")

    output = 2 * np.abs(np.fft.rfft(np.asarray(vod)[span])) / samples
    source = 2 * np.abs(np.fft.rfft(np.asarray(vin)[span])) / samples
    level = {key: decibels(output[index]) for key, index in bins.items() if key != "spacing"}

    fundamental = (level["f1"] + level["f2"]) / 2
    im3 = max(level["low"], level["high"])
    return {
        "gain_db": level["f1"] - decibels(source[bins["f1"]]),
        "iip3_dbm": pin_dbm + (fundamental - im3) / 2,
        "im3_dbc": im3 - fundamental,
        "vin_peak": source[bins["f1"]],
    }


def bin_lines(signal, span, indices):
    samples = span.stop - span.start
    spectrum = np.fft.rfft(np.asarray(signal, dtype=float)[span])
    return {key: 2 * spectrum[index] / samples for key, index in indices.items()}


def second_order(t, outp, outn, f1, f2, start, record, pin_dbm, product="difference"):
    """IIP2 (dBm of available power per tone) on vod, and the single-ended products."""
    label = PRODUCTS[product]
    frequency = abs(f2 - f1) if product == "difference" else f1 + f2
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    signals = {"vod": outp - outn, "outp": outp, "outn": outn}

    # READ BOTH WINDOWS
    readings = []
    for number, begin in enumerate((start, start + record)):
        try:
            span = window(t, begin, record)
        except MeasureError as error:
            which = ("first", "second")[number]
            raise MeasureError(f"the {which} window for the {label} product: {error}") from None
        indices = {"f1": cycles(f1, record, "f1"), "f2": cycles(f2, record, "f2"),
                   "product": cycles(frequency, record, f"the {label} product")}
        if max(indices.values()) >= (span.stop - span.start) // 2:
            raise MeasureError(f"the {label} product at {frequency:g} Hz lies outside the FFT band")
        lines = {name: bin_lines(signal, span, indices) for name, signal in signals.items()}
        reading = {name: lines[name]["product"] for name in signals}
        reading["fundamental_db"] = (decibels(abs(lines["vod"]["f1"])) + decibels(abs(lines["vod"]["f2"]))) / 2
        readings.append(reading)

    # SETTLING UNDER THE TONES
    # The tones rectify a shift onto the coupling capacitors, and its decay leaks into the
    # product's bin. It grows with the tone level squared as the product does, so only a
    # product that holds still from one window to the next is taken, and from the later one.
    # A decay slower than about 0.9 us moves by less than 1 dB between 100 ns windows and
    # passes, so the check relies on coupling time constants near 150 ns or below.
    first, second = readings
    change = {}
    for name in signals:
        change[name] = decibels(abs(second[name])) - decibels(abs(first[name]))
        if abs(change[name]) > SETTLING_LIMIT_DB:
            raise MeasureError(
                f"the {label} product on {name} moves by {change[name]:+.2f} dB from the window at "
                f"{start * 1e9:g} ns to the window at {(start + record) * 1e9:g} ns (at most "
                f"{SETTLING_LIMIT_DB:g} dB): the shift that the tones rectify onto the coupling "
                f"capacitors has not settled, so no IIP2 is read")

    return {
        "iip2_dbm": pin_dbm + second["fundamental_db"] - decibels(abs(second["vod"])),
        "branch_ratio": abs(second["outp"]) / abs(second["outn"]),
        "branch_phase_deg": math.degrees(np.angle(second["outp"] / second["outn"])),
        "window_change_db": change["vod"],
    }


def check_input_level(tag, vin_peak, pin_dbm, rs):
    # A matched input sits at half the source EMF. Stop on a wide gap, because it
    # points at a deck whose source level does not follow --levels.
    expected = math.sqrt(2 * rs * 1e-3 * 10 ** (pin_dbm / 10))
    gap = decibels(vin_peak / expected)
    if abs(gap) > INPUT_LEVEL_LIMIT_DB:
        raise MeasureError(f"twotone_{tag}.raw: v(rfin) at f1 is {gap:+.1f} dB from a matched "
                           f"input at {pin_dbm:g} dBm in {rs:g} ohm")


def main():
    options = parser("Coherent two-tone IIP3 from twotone_lo.raw and twotone_hi.raw, and IIP2 from "
                     "twotone_lo.raw in the IIP3 window and the one after it.")
    options.add_argument("--f1", type=float, default=1.00e9)
    options.add_argument("--f2", type=float, default=1.01e9)
    options.add_argument("--start", type=float, default=20e-9)
    options.add_argument("--record", type=float, default=100e-9)
    options.add_argument("--levels", default="-30,-20", help="available source power per tone, dBm, lo,hi")
    options.add_argument("--rs", type=float, default=50.0)
    options.add_argument("--pair-off", action="store_true",
                         help="also read twotone_pairoff.raw, taken at the lower level with the pair off")
    options.add_argument("--iip2", action=argparse.BooleanOptionalAction, default=True,
                         help="read IIP2 from twotone_lo.raw, which then needs a second record")
    options.add_argument("--prefix", default="", help="put before each printed name")
    args = parse(options)

    levels = [float(text) for text in args.levels.split(",")]
    if len(levels) != 2 or not levels[0] < levels[1]:
        raise MeasureError(f"--levels needs two powers, lower first, not '{args.levels}'")

    runs = [("lo", levels[0]), ("hi", levels[1])]
    if args.pair_off:
        runs.append(("pairoff", levels[0]))

    results = {}
    for tag, pin_dbm in runs:
        vectors = read(args, f"twotone_{tag}.raw", VECTORS)
        result = two_tone(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], vectors["v(rfin)"],
                          args.f1, args.f2, args.start, args.record, pin_dbm)
        check_input_level(tag, result["vin_peak"], pin_dbm, args.rs)
        if tag == "lo" and args.iip2:
            try:
                second = second_order(vectors["time"], vectors["v(outp)"], vectors["v(outn)"],
                                      args.f1, args.f2, args.start, args.record, pin_dbm)
            except MeasureError as error:
                raise MeasureError(f"twotone_lo.raw: {error}") from None
        results[tag] = result

    figures = {
        "gain_db": results["lo"]["gain_db"],
        "iip3_dbm": results["lo"]["iip3_dbm"],
        "iip3_lo_dbm": results["lo"]["iip3_dbm"],
        "iip3_hi_dbm": results["hi"]["iip3_dbm"],
        "iip3_spread_db": abs(results["hi"]["iip3_dbm"] - results["lo"]["iip3_dbm"]),
        "im3_lo_dbc": results["lo"]["im3_dbc"],
    }
    if args.iip2:
        figures["iip2_dbm"] = second["iip2_dbm"]
        figures["iip2_branch_ratio"] = second["branch_ratio"]
        figures["iip2_branch_phase_deg"] = second["branch_phase_deg"]
    if args.pair_off:
        # positive when the pair lowers IM3
        figures["pair_im3_gain_db"] = results["pairoff"]["im3_dbc"] - results["lo"]["im3_dbc"]
    report({args.prefix + name: value for name, value in figures.items()})


if __name__ == "__main__":
    run(main)
