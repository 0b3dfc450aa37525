import math

import numpy as np

from .common import MeasureError, parse, parser, read, report, run

SAMPLES_PER_PERIOD = 64
SETTLED_PERIODS = 10  # periods inside the tolerance that must close the record
STEPS_PER_PERIOD = 16  # coarsest time step allowed, as a fraction of the tone period
SPARE_PERIODS = 2  # room after SETTLED_PERIODS for the period in which the envelope crosses


class NotSettled(MeasureError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def _time_axis(t):
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time vector is too short or not increasing")
    return t


def release_time(t, pd):
    t = _time_axis(t)
    pd = np.asarray(pd, dtype=float)
    if not pd[0] > 0:
        raise MeasureError(f"v(pd) starts at {pd[0]:g} V, not asserted")
    below = np.nonzero(pd < pd[0] / 2)[0]
    if not below.size:
        raise MeasureError("v(pd) never falls to half its starting value")
    index = below[0]
    fraction = (pd[index - 1] - pd[0] / 2) / (pd[index - 1] - pd[index])
    return t[index - 1] + fraction * (t[index] - t[index - 1])


def crossings(t, v, level):
    """Times at which v passes level, and whether it rises there."""
    t = _time_axis(t)
    v = np.asarray(v, dtype=float)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index]), above[index + 1]


def mode_edges(t, gstep, gstep_b, high, tone):
    """The change to low gain and the change back, where v(gstep) passes half of high."""
    times, rising = crossings(t, gstep, high / 2)
    if len(times) != 2 or not rising[0] or rising[1]:
        raise MeasureError(f"v(gstep) passes {high / 2:g} V {len(times)} times; it must rise once "
                           f"to low gain and fall once back to high gain")
    others, others_rising = crossings(t, gstep_b, high / 2)
    if len(others) != 2 or others_rising[0] or not others_rising[1] or \
            np.max(np.abs(others - times)) > 1 / tone:
        raise MeasureError("v(gstep_b) does not change against v(gstep) within one tone period")
    return times


def envelope(t, v, tone, start, stop=None):
    """Tone amplitude over each whole period from start to stop, stamped at the period centres."""
    t = _time_axis(t)
    stop = t[-1] if stop is None else min(stop, t[-1])
    period = 1 / tone
    count = math.floor((stop - start) / period + 1e-9)
    if start < t[0] or count < 1:
        raise MeasureError(f"record [{t[0]:g}, {t[-1]:g}] s holds no tone period after {start:g} s")

    # Linear interpolation between coarse steps would understate the amplitude
    first = np.searchsorted(t, start, side="right") - 1
    last = np.searchsorted(t, start + count * period, side="left") + 1
    coarsest = np.max(np.diff(t[first:last]))
    if coarsest > period / STEPS_PER_PERIOD:
        raise MeasureError(f"time step reaches {coarsest:g} s, more than 1/{STEPS_PER_PERIOD} "
                           f"of the tone period")

    phase = np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    grid = start + period * (np.arange(count)[:, None] + phase)
    values = np.interp(grid, t, np.asarray(v, dtype=float))
    amplitude = 2 * np.abs(values @ np.exp(-2j * np.pi * phase)) / SAMPLES_PER_PERIOD
    return start + period * (np.arange(count) + 0.5), amplitude


def final_amplitude(t, vod, tone, tolerance_db, label="reference run"):
    """Mean amplitude over the last half of a settled reference run."""
    t = _time_axis(t)
    centres, amplitude = envelope(t, vod, tone, t[0])
    tail = amplitude[centres >= (t[0] + t[-1]) / 2]
    if len(tail) < SETTLED_PERIODS:
        raise MeasureError(f"{label} is too short")
    final = tail.mean()
    if not final > 0:
        raise MeasureError(f"{label} has no output at the tone")
    # A reference still moving in its last half cannot give the final value
    drift = np.max(np.abs(20 * np.log10(tail / final)))
    if not drift <= tolerance_db / 2:
        raise MeasureError(f"{label} is not settled, its last half strays {drift:.2f} dB")
    return final


def settling(t, vod, start, stop, final, tone, tolerance_db, label, shortest=None):
    """Last time after start that the envelope lies outside the tolerance about final."""
    period = 1 / tone
    if shortest is not None and stop - start < shortest + (SETTLED_PERIODS + SPARE_PERIODS) * period:
        raise MeasureError(f"the {label} record holds {(stop - start) * 1e6:.3g} us, too short to show "
                           f"a settling time of {shortest * 1e6:g} us")
    centres, amplitude = envelope(t, vod, tone, start, stop)
    if len(amplitude) <= SETTLED_PERIODS:
        raise MeasureError(f"the {label} record ends too soon after its start")
    with np.errstate(divide="ignore"):
        error = 20 * np.log10(amplitude / final)
    outside = ~(np.abs(error) <= tolerance_db)

    late = np.nonzero(outside)[0]
    if late.size and late[-1] >= len(error) - SETTLED_PERIODS:
        raise NotSettled(f"the {label} output does not stay within {tolerance_db:g} dB of its final "
                         f"amplitude {final * 1e3:.4g} mV over the last {SETTLED_PERIODS} periods "
                         f"(end error {error[-1]:+.2f} dB)", {"end_error_db": error[-1]})
    if not late.size:
        return 0.0, error[-1]
    index = late[-1]
    above, below = abs(error[index]), abs(error[index + 1])
    fraction = (above - tolerance_db) / (above - below) if np.isfinite(above) else 1.0
    last = centres[index] + fraction * (centres[index + 1] - centres[index])
    return last - start, error[-1]


def settle(t, vod, pd, t_reference, vod_reference, tone, tolerance_db, release=None, stop=None,
           shortest=None):
    detected = release_time(t, pd)
    if release is not None and abs(detected - release) > 1 / tone:
        raise MeasureError(f"v(pd) falls at {detected:g} s, not at the stated release {release:g} s")
    final = final_amplitude(t_reference, vod_reference, tone, tolerance_db)
    figures = {"final_amplitude_mv": final * 1e3}
    try:
        time, end = settling(t, vod, detected, t[-1] if stop is None else stop, final, tone,
                             tolerance_db, "wake-up", shortest)
    except NotSettled as error:
        error.figures.update(figures)
        raise
    figures.update(settle_us=time * 1e6, end_error_db=end)
    return figures


def mode_change(t, vod, edges, high_final, low_final, tone, tolerance_db, shortest=None):
    """Settling after the change to low gain and after the change back, each to its own final.

    The last tone period before the next edge is left out, because the pin starts to move
    before it passes half its swing."""
    stops = (edges[1] - 1 / tone, t[-1])
    figures = {}
    failures = []
    for name, start, stop, final in zip(("to_low", "to_high"), edges, stops, (low_final, high_final)):
        try:
            time, end = settling(t, vod, start, stop, final, tone, tolerance_db,
                                 name.replace("_", " ") + " gain", shortest)
        except NotSettled as error:
            figures[f"{name}_end_error_db"] = error.figures["end_error_db"]
            failures.append(str(error))
            continue
        figures[f"{name}_us"] = time * 1e6
        figures[f"{name}_end_error_db"] = end
    if failures:
        raise NotSettled("; ".join(failures), figures)
    figures["mode_change_us"] = max(figures["to_low_us"], figures["to_high_us"])
    return figures


def main():
    options = parser("Wake-up settling from wakeup.raw against wakeup_ref.raw, and with --mode-change "
                     "the settling after each change of gstep against wakeup_low_ref.raw and "
                     "wakeup_ref.raw.")
    options.add_argument("--tone", type=float, default=0.5e9)
    options.add_argument("--release", type=float, help="expected release time; v(pd) is used either way")
    options.add_argument("--tolerance-db", type=float, default=1.0)
    options.add_argument("--mode-change", action="store_true",
                         help="wakeup.raw goes on to low gain and back to high gain (v(gstep), v(gstep_b))")
    options.add_argument("--wakeup-limit", type=float,
                         help="longest wake-up time, in s, that the record must be able to show")
    options.add_argument("--mode-limit", type=float,
                         help="longest mode-change time, in s, that each segment must be able to show")
    args = parse(options)

    names = ["time", "v(outp)", "v(outn)", "v(pd)"]
    if args.mode_change:
        names += ["v(gstep)", "v(gstep_b)"]
    wake = read(args, "wakeup.raw", names)
    reference = read(args, "wakeup_ref.raw", ["time", "v(outp)", "v(outn)"])
    t = wake["time"]
    vod = wake["v(outp)"] - wake["v(outn)"]
    vod_reference = reference["v(outp)"] - reference["v(outn)"]

    stop = None
    if args.mode_change:
        low = read(args, "wakeup_low_ref.raw", ["time", "v(outp)", "v(outn)"])
        edges = mode_edges(t, wake["v(gstep)"], wake["v(gstep_b)"], wake["v(pd)"][0], args.tone)
        stop = edges[0] - 1 / args.tone
        high_final = final_amplitude(reference["time"], vod_reference, args.tone, args.tolerance_db)
        low_final = final_amplitude(low["time"], low["v(outp)"] - low["v(outn)"], args.tone,
                                    args.tolerance_db, "low-gain reference run")

    # MEASURE EVERY SEGMENT
    # every figure that was measured is printed before a failure is raised
    figures = {}
    failures = []
    try:
        figures.update(settle(t, vod, wake["v(pd)"], reference["time"], vod_reference, args.tone,
                              args.tolerance_db, args.release, stop, args.wakeup_limit))
    except NotSettled as error:
        figures.update(error.figures)
        failures.append(error)
    if args.mode_change:
        figures["low_final_amplitude_mv"] = low_final * 1e3
        try:
            figures.update(mode_change(t, vod, edges, high_final, low_final, args.tone,
                                       args.tolerance_db, args.mode_limit))
        except NotSettled as error:
            figures.update(error.figures)
            failures.append(error)

    order = ["settle_us", "final_amplitude_mv", "end_error_db", "low_final_amplitude_mv", "to_low_us",
             "to_low_end_error_db", "to_high_us", "to_high_end_error_db", "mode_change_us"]
    if failures:
        report({name: figures[name] for name in order if name in figures and math.isfinite(figures[name])})
        raise failures[0] if len(failures) == 1 else MeasureError("; ".join(map(str, failures)))
    report({name: figures[name] for name in order if name in figures})


if __name__ == "__main__":
    run(main)
