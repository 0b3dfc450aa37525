import sys

import numpy as np

from .common import MeasureError, parse, parser, read, report, run

PORTS = ["v(p1)", "v(p2)", "v(p3)"]

# Single-ended ports 1, 2, 3 to input, differential (2 - 3) and common mode
HALF = np.sqrt(0.5)
MIXED_MODE = np.array([
    [1.0, 0.0, 0.0],
    [0.0, HALF, -HALF],
    [0.0, HALF, HALF],
])


def scattering(runs):
    """3x3 S per frequency from the port voltages of runs 1..3 (each an (n, 3) array)."""
    s = np.stack(runs, axis=2).astype(complex)
    return s - np.eye(3)


def input_to_differential(s):
    mixed = MIXED_MODE @ s @ MIXED_MODE.T
    return mixed[:, :2, :2]


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def stability(frequency, runs, fmin, fmax):
    frequency = np.asarray(frequency, dtype=float)
    # a sweep that stops inside the band would judge only part of it
    if len(frequency) == 0:
        raise MeasureError("the sweep has no points")
    if frequency.min() > fmin * (1 + 1e-9) or frequency.max() < fmax * (1 - 1e-9):
        raise MeasureError(f"the sweep from {frequency.min():g} to {frequency.max():g} Hz "
                           f"does not cover {fmin:g} to {fmax:g} Hz")
    band = (frequency >= fmin * (1 - 1e-9)) & (frequency <= fmax * (1 + 1e-9))
    if not np.any(band):
        raise MeasureError(f"no frequency point between {fmin:g} and {fmax:g} Hz")
    two_port = input_to_differential(scattering(runs))[band]
    values = mu(two_port)
    if not np.all(np.isfinite(values)):
        raise MeasureError("mu is not finite at some frequency")
    worst = np.argmin(values)
    return {
        "mu_min": values[worst],
        "mu_min_freq_hz": frequency[band][worst],
        "k_min": np.min(rollett(two_port)),
    }


def main():
    options = parser("Edwards-Sinsky mu of rfin against the differential output, from stab1..3.raw.")
    options.add_argument("--fmin", type=float, default=10e6)
    options.add_argument("--fmax", type=float, default=20e9)
    args = parse(options)

    frequency, runs = None, []
    for port in (1, 2, 3):
        vectors = read(args, f"stab{port}.raw", ["frequency"] + PORTS)
        if frequency is None:
            frequency = vectors["frequency"]
        elif not np.array_equal(vectors["frequency"], frequency):
            raise MeasureError(f"stab{port}.raw has another frequency grid than stab1.raw")
        runs.append(np.column_stack([vectors[name] for name in PORTS]))

    figures = stability(frequency, runs, args.fmin, args.fmax)
    # k is infinite for a unilateral two-port and is only printed for information
    if not np.isfinite(figures["k_min"]):
        print(f"k_min is {figures.pop('k_min')}, not printed", file=sys.stderr)
    report(figures)


if __name__ == "__main__":
    run(main)
