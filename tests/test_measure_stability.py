import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import figures, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.stability import stability  # noqa: E402

FREQUENCY = np.array([1e6, 1e8, 1e9, 5e9, 30e9])  # the first and last lie outside 10 MHz to 20 GHz


def single_ended(s11, s1d, sd1, sdd, scc=0.3, sdc=0.1, scd=-0.05, points=len(FREQUENCY)):
    """3x3 single-ended S from mixed-mode terms, written out port by port."""
    r = 1 / np.sqrt(2)
    s = np.zeros((points, 3, 3), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1], s[:, 0, 2] = r * s1d, -r * s1d
    s[:, 1, 0], s[:, 2, 0] = r * sd1, -r * sd1
    s[:, 1, 1] = (sdd + scc + sdc + scd) / 2
    s[:, 2, 2] = (sdd + scc - sdc - scd) / 2
    s[:, 1, 2] = (-sdd + scc + sdc - scd) / 2
    s[:, 2, 1] = (-sdd + scc - sdc + scd) / 2
    return s


def port_voltages(s):
    """Node voltages of the three runs, each port driven by 2 V EMF behind 50 ohm in turn."""
    return [s[:, :, port] + np.eye(3)[port] for port in range(3)]


def constant(value):
    return np.full(len(FREQUENCY), value, dtype=complex)


# KNOWN ANSWERS

def test_matched_attenuator():
    loss = 0.5 * np.exp(-0.7j)
    result = stability(FREQUENCY, port_voltages(single_ended(0, constant(loss), constant(loss), 0)), 10e6, 20e9)
    assert result["mu_min"] == pytest.approx(1 / abs(loss) ** 2, rel=1e-9)
    assert result["k_min"] == pytest.approx((1 + abs(loss) ** 4) / (2 * abs(loss) ** 2), rel=1e-9)


@pytest.mark.parametrize("output_reflection", [0.4 * np.exp(1j), 1.25 * np.exp(-2j)])
def test_unilateral_amplifier(output_reflection):
    s = single_ended(constant(0.3 - 0.2j), 0, constant(5 * np.exp(2j)), constant(output_reflection))
    result = stability(FREQUENCY, port_voltages(s), 10e6, 20e9)
    assert result["mu_min"] == pytest.approx(1 / abs(output_reflection), rel=1e-9)
    assert np.isinf(result["k_min"])


def test_potentially_unstable_bilateral():
    s11, s12, s21, s22 = 0.6j, 0.2, 4.0, -0.5
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    s = single_ended(constant(s11), constant(s12), constant(s21), constant(s22))
    result = stability(FREQUENCY, port_voltages(s), 10e6, 20e9)
    assert expected < 1
    assert result["mu_min"] == pytest.approx(expected, rel=1e-9)


def test_common_mode_does_not_count():
    # in-phase outputs carry no differential gain, so the two-port is unilateral with Sdd = 0.2
    s = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    s[:, 0, 0] = 0.5
    s[:, 1, 0] = s[:, 2, 0] = 3.0
    s[:, 0, 1] = s[:, 0, 2] = 0.1
    s[:, 1, 1] = s[:, 2, 2] = 0.3
    s[:, 1, 2] = s[:, 2, 1] = 0.1
    result = stability(FREQUENCY, port_voltages(s), 10e6, 20e9)
    assert result["mu_min"] == pytest.approx(5, rel=1e-9)


@pytest.mark.parametrize("sdd", [[2.0, 0.9, 0.5, 0.6, 2.5], [2.5, 0.6, 0.5, 0.9, 2.0]])
def test_worst_in_band_whichever_end(sdd):
    # out-of-band points carry the largest reflections and must be ignored
    sdd = np.array(sdd)
    s = single_ended(constant(0.2), 0, constant(4), sdd)
    result = stability(FREQUENCY, port_voltages(s), 10e6, 20e9)
    worst = 1 + int(np.argmax(sdd[1:4]))
    assert result["mu_min"] == pytest.approx(1 / sdd[worst], rel=1e-9)
    assert result["mu_min_freq_hz"] == FREQUENCY[worst]


@pytest.mark.parametrize("fmin, fmax", [(10e6, 100e9), (0.5e6, 20e9)])
def test_sweep_short_of_band_fails(fmin, fmax):
    s = single_ended(0, constant(0.5), constant(0.5), 0)
    with pytest.raises(MeasureError, match="does not cover"):
        stability(FREQUENCY, port_voltages(s), fmin, fmax)


def test_band_at_sweep_ends():
    loss = constant(0.5)
    loss[-1] = 0.8
    s = single_ended(0, loss, loss, 0)
    result = stability(FREQUENCY, port_voltages(s), 1e6, 30e9)
    assert result["mu_min"] == pytest.approx(1 / 0.64, rel=1e-9)
    assert result["mu_min_freq_hz"] == FREQUENCY[-1]


def test_empty_band_fails():
    s = single_ended(0, constant(0.5), constant(0.5), 0)
    with pytest.raises(MeasureError, match="no frequency"):
        stability(FREQUENCY, port_voltages(s), 11e9, 12e9)


# COMMAND LINE

def write_case(folder, s, frequency=FREQUENCY):
    for port, voltages in enumerate(port_voltages(s), start=1):
        vectors = {"frequency": frequency.astype(complex)}
        vectors.update({f"v(p{node})": voltages[:, node - 1] for node in (1, 2, 3)})
        write_raw(folder / f"stab{port}.raw", vectors, plotname="AC Analysis")


def test_command_line(tmp_path):
    loss = constant(0.5)
    loss[2] = 0.8
    write_case(tmp_path, single_ended(0, loss, loss, 0))
    result = run_measure("stability", tmp_path, "--fmin", "10e6", "--fmax", "20e9")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["mu_min", "mu_min_freq_hz", "k_min"]
    assert values["mu_min"] == pytest.approx(1 / 0.64, rel=1e-5)
    assert values["mu_min_freq_hz"] == pytest.approx(1e9)


def test_command_line_failures(tmp_path):
    write_case(tmp_path, single_ended(0, constant(0.5), constant(0.5), 0))
    write_raw(tmp_path / "stab2.raw", {"frequency": FREQUENCY * 1.01 + 0j, "v(p1)": constant(0.5),
                                       "v(p2)": constant(1), "v(p3)": constant(0)}, plotname="AC Analysis")
    result = run_measure("stability", tmp_path)
    assert result.returncode != 0 and not result.stdout and "frequency grid" in result.stderr

    (tmp_path / "stab3.raw").unlink()
    result = run_measure("stability", tmp_path)
    assert result.returncode != 0 and not result.stdout and "stab" in result.stderr


def test_command_line_wide_band(tmp_path):
    write_case(tmp_path, single_ended(0, constant(0.5), constant(0.5), 0))
    result = run_measure("stability", tmp_path, "--fmin", "10e6", "--fmax", "100e9")
    assert result.returncode != 0 and not result.stdout and "does not cover" in result.stderr

    wide = np.append(FREQUENCY, 100e9)
    loss = np.full(len(wide), 0.5, dtype=complex)
    loss[-1] = 0.9
    write_case(tmp_path, single_ended(0, loss, loss, 0, points=len(wide)), frequency=wide)
    result = run_measure("stability", tmp_path, "--fmin", "10e6", "--fmax", "100e9")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["mu_min"] == pytest.approx(1 / 0.81, rel=1e-5)
    assert values["mu_min_freq_hz"] == pytest.approx(100e9)


def test_command_line_on_ngspice_balun(tmp_path):
    run_ngspice("vcvs_balun.sp", tmp_path)
    result = run_measure("stability", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["mu_min"] == pytest.approx(3, rel=1e-6)
    assert "k_min" not in values and "k_min" in result.stderr
