import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import figures, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.noisefig import BOLTZMANN, T0, worst  # noqa: E402

SIMULATED_KELVIN = 300.15  # ngspice default of 27 C


@pytest.fixture(scope="module")
def ngspice_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    run_ngspice("source_noise.sp", folder)
    return folder


# KNOWN ANSWERS

@pytest.mark.parametrize("order", [[1.0, 1.5, 1.2, 1.1, 2.0], [2.0, 1.1, 1.2, 1.5, 1.0]])
def test_worst_in_band(order):
    frequency = np.array([0.1e9, 0.4e9, 1e9, 2.5e9, 5e9])
    factor = np.array(order)
    inoise = np.sqrt(factor * 4 * BOLTZMANN * T0 * 50)
    result = worst(frequency, inoise, 50, T0, 0.4e9, 2.5e9)
    index = 1 + int(np.argmax(factor[1:4]))
    assert result["nf_max_db"] == pytest.approx(10 * math.log10(factor[index]), abs=1e-9)
    assert result["nf_max_freq_hz"] == frequency[index]


def test_noiseless_source_fails():
    frequency = np.array([0.5e9, 1e9])
    inoise = np.sqrt(0.5 * 4 * BOLTZMANN * T0 * 50) * np.ones(2)
    with pytest.raises(MeasureError, match="source resistor"):
        worst(frequency, inoise, 50, T0, 0.4e9, 2.5e9)
    with pytest.raises(MeasureError, match="no frequency"):
        worst(frequency, inoise * 2, 50, T0, 3e9, 4e9)


# COMMAND LINE ON NGSPICE .NOISE

def test_source_alone_is_0_db(ngspice_noise):
    result = run_measure("noisefig", ngspice_noise, "--source-kelvin", str(SIMULATED_KELVIN),
                         "--fmin", "0.4e9", "--fmax", "2.5e9")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["nf_max_db", "nf_max_freq_hz"]
    assert values["nf_max_db"] == pytest.approx(0, abs=0.01)
    assert 0.4e9 <= values["nf_max_freq_hz"] <= 2.5e9


@pytest.mark.parametrize("kelvin", [T0, SIMULATED_KELVIN])
def test_matched_load(ngspice_noise, tmp_path, kelvin):
    # a matched resistor doubles the input-referred noise of the source at the simulated temperature
    (tmp_path / "noise.raw").write_bytes((ngspice_noise / "noise_matched.raw").read_bytes())
    result = run_measure("noisefig", tmp_path, "--rs", "50", "--source-kelvin", str(kelvin))
    assert result.returncode == 0, result.stderr
    expected = 10 * math.log10(1 + (2 * SIMULATED_KELVIN - kelvin) / T0)
    assert figures(result)["nf_max_db"] == pytest.approx(expected, abs=0.01)


def test_command_line_failures(tmp_path):
    result = run_measure("noisefig", tmp_path)
    assert result.returncode != 0 and not result.stdout and "noise.raw" in result.stderr

    write_raw(tmp_path / "noise.raw", {"frequency": np.array([1e9, 2e9]), "onoise_spectrum": np.ones(2)},
              plotname="Noise Spectral Density Curves")
    result = run_measure("noisefig", tmp_path)
    assert result.returncode != 0 and not result.stdout and "inoise_spectrum" in result.stderr


def test_other_raw_file_and_prefix(ngspice_noise, tmp_path):
    # the source alone under the default name, a matched load under the other
    (tmp_path / "noise.raw").write_bytes((ngspice_noise / "noise.raw").read_bytes())
    (tmp_path / "noise_low.raw").write_bytes((ngspice_noise / "noise_matched.raw").read_bytes())
    result = run_measure("noisefig", tmp_path, "--raw", "noise_low.raw", "--prefix", "low_",
                         "--source-kelvin", str(SIMULATED_KELVIN))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["low_nf_max_db", "low_nf_max_freq_hz"]
    assert values["low_nf_max_db"] == pytest.approx(10 * math.log10(1 + SIMULATED_KELVIN / T0), abs=0.01)

    (tmp_path / "noise_low.raw").unlink()
    result = run_measure("noisefig", tmp_path, "--raw", "noise_low.raw", "--prefix", "low_")
    assert result.returncode != 0 and not result.stdout and "noise_low.raw" in result.stderr
