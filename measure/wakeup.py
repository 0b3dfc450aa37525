import math

import numpy as np

from .common import MeasureError, parse, parser, read, report, run

SAMPLES_PER_PERIOD = 64
SETTLED_PERIODS = 10  # periods inside the tolerance that must close the record
STEPS_PER_PERIOD = 16  # coarsest time step allowed, as a fraction of the tone period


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


def envelope(t, v, tone, start):
    """Tone amplitude over each whole period from start, stamped at the period centres."""
    t = _time_axis(t)
    period = 1 / tone
    count = math.floor((t[-1] - start) / period + 1e-9)
    if start < t[0] or count < 1:
        raise MeasureError(f"record [{t[0]:g}, {t[-1]:g}] s holds no tone period after {start:g} s")

    # Linear interpolation between coarse steps would understate the amplitude
    coarsest = np.max(np.diff(t[np.searchsorted(t, start, side="right") - 1:]))
    if coarsest > period / STEPS_PER_PERIOD:
        raise MeasureError(f"time step reaches {coarsest:g} s, more than 1/{STEPS_PER_PERIOD} "
                           f"of the tone period")

    phase = np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    grid = start + period * (np.arange(count)[:, None] + phase)
    values = np.interp(grid, t, np.asarray(v, dtype=float))
    amplitude = 2 * np.abs(values @ np.exp(-2j * np.pi * phase)) / SAMPLES_PER_PERIOD
    return start + period * (np.arange(count) + 0.5), amplitude


def settle(t, vod, pd, t_reference, vod_reference, tone, tolerance_db, release=None):
    detected = release_time(t, pd)
    if release is not None and abs(detected - release) > 1 / tone:
        raise MeasureError(f"v(pd) falls at {detected:g} s, not at the stated release {release:g} s")

    # Final amplitude from the settled reference run
    centres, amplitude = envelope(t_reference, vod_reference, tone, t_reference[0])
    tail = amplitude[centres >= (t_reference[0] + t_reference[-1]) / 2]
    if len(tail) < SETTLED_PERIODS:
        raise MeasureError("reference record is too short")
    final = tail.mean()
    if not final > 0:
        raise MeasureError("reference run has no output at the tone")
    # A reference still moving in its last half cannot give the final value
    drift = np.max(np.abs(20 * np.log10(tail / final)))
    if not drift <= tolerance_db / 2:
        raise MeasureError(f"reference run is not settled, its last half strays {drift:.2f} dB")

    # Wake-up envelope against it
    centres, amplitude = envelope(t, vod, tone, detected)
    if len(amplitude) <= SETTLED_PERIODS:
        raise MeasureError("wake-up record ends too soon after the release")
    with np.errstate(divide="ignore"):
        error = 20 * np.log10(amplitude / final)
    outside = ~(np.abs(error) <= tolerance_db)
    figures = {"final_amplitude_mv": final * 1e3, "end_error_db": error[-1]}

    late = np.nonzero(outside)[0]
    if late.size and late[-1] >= len(error) - SETTLED_PERIODS:
        raise NotSettled(f"output does not stay within {tolerance_db:g} dB of the reference "
                         f"amplitude {final * 1e3:.4g} mV over the last {SETTLED_PERIODS} periods "
                         f"(end error {error[-1]:+.2f} dB)", figures)
    if late.size:
        index = late[-1]
        above, below = abs(error[index]), abs(error[index + 1])
        fraction = (above - tolerance_db) / (above - below) if np.isfinite(above) else 1.0
        last = centres[index] + fraction * (centres[index + 1] - centres[index])
    else:
        last = detected
    figures["settle_us"] = (last - detected) * 1e6
    return figures


def main():
    options = parser("Wake-up settling from wakeup.raw against wakeup_ref.raw.")
    options.add_argument("--tone", type=float, default=0.5e9)
    options.add_argument("--release", type=float, help="expected release time; v(pd) is used either way")
    options.add_argument("--tolerance-db", type=float, default=1.0)
    args = parse(options)

    wake = read(args, "wakeup.raw", ["time", "v(outp)", "v(outn)", "v(pd)"])
    reference = read(args, "wakeup_ref.raw", ["time", "v(outp)", "v(outn)"])
    try:
        figures = settle(wake["time"], wake["v(outp)"] - wake["v(outn)"], wake["v(pd)"],
                         reference["time"], reference["v(outp)"] - reference["v(outn)"],
                         args.tone, args.tolerance_db, args.release)
    except NotSettled as error:
        report({name: value for name, value in error.figures.items() if math.isfinite(value)})
        raise
    report({name: figures[name] for name in ("settle_us", "final_amplitude_mv", "end_error_db")})


if __name__ == "__main__":
    run(main)
