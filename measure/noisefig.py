import numpy as np

from .common import MeasureError, parse, parser, read, report, run

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure(inoise, rs, source_kelvin=T0):
    """NF in dB from the input-referred noise density (V/sqrt(Hz)), source resistor included."""
    source = 4 * BOLTZMANN * source_kelvin * rs
    added = np.asarray(inoise, dtype=float) ** 2 - source
    # The source resistor may be simulated at another temperature than T0, so its own
    # noise is taken out at that temperature and put back at T0.
    return 10 * np.log10(1 + added / (4 * BOLTZMANN * T0 * rs))


def worst(frequency, inoise, rs, source_kelvin, fmin, fmax):
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= fmin * (1 - 1e-9)) & (frequency <= fmax * (1 + 1e-9))
    if not np.any(band):
        raise MeasureError(f"no frequency point between {fmin:g} and {fmax:g} Hz")
    with np.errstate(invalid="ignore"):
        values = noise_figure(np.asarray(inoise)[band], rs, source_kelvin)
    # Below 0 dB the source resistor was left out of the noise (noiseless or wrong temperature)
    if not np.all(values >= -0.01):
        raise MeasureError("input noise is below that of the source resistor")
    index = np.argmax(values)
    return {"nf_max_db": values[index], "nf_max_freq_hz": frequency[band][index]}


def main():
    options = parser("Noise figure from a raw file of frequency and inoise_spectrum.")
    options.add_argument("--raw", default="noise.raw", help="raw file in the run folder")
    options.add_argument("--prefix", default="", help="put before each printed name")
    options.add_argument("--rs", type=float, default=50.0)
    options.add_argument("--source-kelvin", type=float, default=T0,
                         help="temperature of the source resistor in the simulation")
    options.add_argument("--fmin", type=float, default=0.4e9)
    options.add_argument("--fmax", type=float, default=2.5e9)
    args = parse(options)

    vectors = read(args, args.raw, ["frequency", "inoise_spectrum"])
    figures = worst(vectors["frequency"], vectors["inoise_spectrum"], args.rs, args.source_kelvin,
                    args.fmin, args.fmax)
    report({args.prefix + name: value for name, value in figures.items()})


if __name__ == "__main__":
    run(main)
