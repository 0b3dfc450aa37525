import numpy as np

from .common import MeasureError, parse, parser, read, report, run

LOOPS = ["mirror", "shunt", "replica"]


# TIAN'S LOOP GAIN
# The probe is a 0 V source from the driving net (n-) to the moved pins (n+), and a current
# source into the n+ side. side_* is v(n+) and branch_* is i(source), the current from n+ to n-,
# from the run with 1 V in the source (voltage) and from the run with 1 A into the node (current).
# The driving net sits 1 V below n+ in the voltage run and at n+ in the current run.

def tian(side_voltage, branch_voltage, side_current, branch_current):
    product = branch_voltage * side_current - (side_voltage - 1) * branch_current
    return product / (1 - product)


# MARGINS

def _crossing(frequency, values, index, level):
    """Log-frequency interpolation between points index and index + 1 where values pass level."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    position = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    return 10 ** position, share


def margins(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(gain) != len(frequency):
        raise MeasureError("the sweep needs at least two points of frequency and loop gain")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain is zero or not finite at some frequency")

    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # A regulating loop has negative feedback and gain at the low end; without either the
    # margins describe nothing, so both stop the measurement.
    if gain[0].real <= 0:
        raise MeasureError(f"positive feedback at {frequency[0]:g} Hz (phase {phase[0]:.1f} deg)")
    if level[0] <= 0:
        raise MeasureError(f"|T| is {level[0]:.2f} dB at {frequency[0]:g} Hz, so there is no gain "
                           f"crossover in the sweep and the phase margin is not decided")
    if level[-1] >= 0:
        raise MeasureError(f"|T| is still {level[-1]:.2f} dB at {frequency[-1]:g} Hz, so the gain "
                           f"crossover lies above the sweep and the phase margin is not decided")

    result = {"dc_db": level[0]}

    # every gain crossover counts, and the one nearest -180 deg sets the phase margin
    best = None
    for index in np.nonzero(np.diff(np.sign(level)) != 0)[0]:
        where, share = _crossing(frequency, level, index, 0.0)
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 - abs(angle)
        if best is None or margin < best[0]:
            best = (margin, where)
    result["pm_deg"], result["crossover_hz"] = best

    # phase crossovers: the loop gain passes the negative real axis at odd multiples of 180 deg
    turns = np.floor((phase + 180) / 360)
    worst = None
    for index in np.nonzero(np.diff(turns) != 0)[0]:
        target = 360 * max(turns[index], turns[index + 1]) - 180
        where, share = _crossing(frequency, phase, index, target)
        margin = -(level[index] + share * (level[index + 1] - level[index]))
        if worst is None or margin < worst[0]:
            worst = (margin, where)
    # Where the phase never reaches -180 deg, the gain margin within the sweep is unbounded. The
    # attenuation at the top of the sweep is printed in its place, the margin that a phase
    # crossover just above the sweep would leave, and gm_freq_hz then equals the top frequency.
    if worst is None:
        worst = (-level[-1], frequency[-1])
    result["gm_db"], result["gm_freq_hz"] = worst
    return result


def worst_of(results):
    if not results:
        raise MeasureError("no loop to judge")
    return {
        "pm_min_deg": min(result["pm_deg"] for result in results.values()),
        "gm_min_db": min(result["gm_db"] for result in results.values()),
    }


# COMMAND LINE

def load_loop(args, loop):
    side = f"v({args.instance}.loop_{loop})" if args.instance else f"v(loop_{loop})"
    branch = f"i(v.{args.instance}.vloop_{loop})" if args.instance else f"i(vloop_{loop})"
    names = ["frequency", side, branch]
    voltage = read(args, f"loop_{loop}_voltage.raw", names)
    current = read(args, f"loop_{loop}_current.raw", names)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"loop {loop}: the two runs have different frequency grids")
    gain = tian(voltage[side], voltage[branch], current[side], current[branch])
    return voltage["frequency"], gain


def main():
    options = parser("Phase and gain margin of each loop from Tian's two runs, loop_NAME_voltage.raw "
                     "and loop_NAME_current.raw.")
    options.add_argument("--loops", default=",".join(LOOPS), help="comma-separated loop names")
    options.add_argument("--instance", default="xdut.xbias", help="instance path of the probes ('' at top)")
    args = parse(options)

    results = {}
    for loop in args.loops.split(","):
        frequency, gain = load_loop(args, loop)
        try:
            results[loop] = margins(frequency, gain)
        except MeasureError as error:
            raise MeasureError(f"loop {loop}: {error}") from None

    figures = {}
    for loop, result in results.items():
        for name in ("pm_deg", "gm_db", "crossover_hz", "gm_freq_hz", "dc_db"):
            figures[f"{loop}_{name}"] = result[name]
    figures.update(worst_of(results))
    report(figures)


if __name__ == "__main__":
    run(main)
