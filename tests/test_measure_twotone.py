import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import figures, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.twotone import two_tone  # noqa: E402

F1, F2 = 1.00e9, 1.01e9
START, RECORD = 20e-9, 100e-9
STEP = 5e-12
RS = 50.0
A1 = 10.0
A_IIP3 = 0.2  # input-referred intercept amplitude at the matched input, V
A3 = -4 * A1 / (3 * A_IIP3 ** 2)


def time_axis():
    return np.arange(round(130e-9 / STEP) + 1) * STEP


def matched_input(t, pin_dbm):
    """Voltage at a matched input, half the source EMF, for pin_dbm available per tone."""
    emf = math.sqrt(8 * RS * 1e-3 * 10 ** (pin_dbm / 10))
    return emf / 2, emf / 2 * (np.cos(2 * np.pi * F1 * t + 0.3) + np.cos(2 * np.pi * F2 * t + 1.1))


def cubic_case(pin_dbm):
    t = time_axis()
    amplitude, vin = matched_input(t, pin_dbm)
    return t, A1 * vin + A3 * vin ** 3, vin, amplitude


def expected_iip3(pin_dbm, amplitude):
    fundamental = A1 * amplitude + 9 / 4 * A3 * amplitude ** 3
    im3 = 3 / 4 * abs(A3) * amplitude ** 3
    return pin_dbm + 10 * math.log10(abs(fundamental) / im3)


def closed_form_iip3_dbm():
    amplitude = math.sqrt(4 / 3 * abs(A1 / A3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * RS) * 1e3)


# KNOWN ANSWERS

def test_cubic_closed_form():
    assert closed_form_iip3_dbm() == pytest.approx(10 * math.log10(0.4), abs=1e-9)
    t, vod, vin, amplitude = cubic_case(-30)
    result = two_tone(t, vod, vin, F1, F2, START, RECORD, -30)
    assert result["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(), abs=0.1)
    assert result["iip3_dbm"] == pytest.approx(expected_iip3(-30, amplitude), abs=1e-3)
    gain = 20 * math.log10(abs(A1 + 9 / 4 * A3 * amplitude ** 2))
    assert result["gain_db"] == pytest.approx(gain, abs=1e-3)
    im3 = 20 * math.log10(3 / 4 * abs(A3) * amplitude ** 3 / abs(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3))
    assert result["im3_dbc"] == pytest.approx(im3, abs=1e-3)


def test_expansive_cubic_same_intercept():
    t, _, vin, amplitude = cubic_case(-30)
    result = two_tone(t, A1 * vin - A3 * vin ** 3, vin, F1, F2, START, RECORD, -30)
    assert result["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(), abs=0.1)


def test_gain_of_known_scale():
    t = time_axis()
    _, vin = matched_input(t, -30)
    result = two_tone(t, 0.25 * vin + 0.01 * vin ** 3, vin, F1, F2, START, RECORD, -30)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-3)


@pytest.mark.parametrize("low, high", [(2e-3, 5e-4), (5e-4, 2e-3)])
def test_worst_im3_is_picked(low, high):
    t = time_axis()
    _, vin = matched_input(t, -30)
    tone = lambda frequency, amplitude: amplitude * np.cos(2 * np.pi * frequency * t + 0.7)
    vod = tone(F1, 1.0) + tone(F2, 0.5) + tone(2 * F1 - F2, low) + tone(2 * F2 - F1, high)
    result = two_tone(t, vod, vin, F1, F2, START, RECORD, -30)
    fundamental = (0 + 20 * math.log10(0.5)) / 2
    worst = 20 * math.log10(max(low, high))
    assert result["im3_dbc"] == pytest.approx(worst - fundamental, abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(-30 + (fundamental - worst) / 2, abs=1e-6)


# REJECTED WINDOWS

@pytest.mark.parametrize("f2, record", [(1.015e9, 100e-9), (1.01e9, 100.5e-9), (1.0105e9, 100e-9)])
def test_non_coherent_window_rejected(f2, record):
    t, vod, vin, _ = cubic_case(-30)
    with pytest.raises(MeasureError, match="whole number"):
        two_tone(t, vod, vin, F1, f2, START, record, -30)


def test_window_outside_record_rejected():
    t, vod, vin, _ = cubic_case(-30)
    with pytest.raises(MeasureError, match="outside"):
        two_tone(t, vod, vin, F1, F2, 40e-9, RECORD, -30)


def test_non_uniform_time_rejected():
    t, vod, vin, _ = cubic_case(-30)
    t = t.copy()
    t[1000] += STEP / 3
    with pytest.raises(MeasureError, match="uniform"):
        two_tone(t, vod, vin, F1, F2, START, RECORD, -30)


def test_missing_im3_is_not_a_number():
    t = time_axis()
    _, vin = matched_input(t, -30)
    with pytest.raises(MeasureError):
        two_tone(t, np.zeros_like(t), vin, F1, F2, START, RECORD, -30)


# COMMAND LINE

def write_case(folder, levels):
    for tag, pin_dbm in zip(("lo", "hi"), levels):
        t, vod, vin, _ = cubic_case(pin_dbm)
        write_raw(folder / f"twotone_{tag}.raw", {"time": t, "v(outp)": 0.6 + vod / 2,
                                                 "v(outn)": 0.6 - vod / 2, "v(rfin)": vin})


def test_command_line(tmp_path):
    write_case(tmp_path, (-30, -20))
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["gain_db", "iip3_dbm", "iip3_lo_dbm", "iip3_hi_dbm", "iip3_spread_db", "im3_lo_dbc"]
    amplitudes = {pin: cubic_case(pin)[3] for pin in (-30, -20)}
    assert values["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(), abs=0.1)
    assert values["iip3_lo_dbm"] == pytest.approx(expected_iip3(-30, amplitudes[-30]), abs=1e-3)
    assert values["iip3_hi_dbm"] == pytest.approx(expected_iip3(-20, amplitudes[-20]), abs=1e-3)
    assert values["iip3_spread_db"] == pytest.approx(values["iip3_lo_dbm"] - values["iip3_hi_dbm"], abs=1e-4)
    assert values["gain_db"] == pytest.approx(20, abs=0.1)


def test_command_line_failures(tmp_path):
    write_case(tmp_path, (-30, -20))

    # source level 30 dB away from the stated one
    result = run_measure("twotone", tmp_path, "--levels", "-60,-50")
    assert result.returncode != 0 and not result.stdout and "v(rfin)" in result.stderr

    result = run_measure("twotone", tmp_path, "--levels", "-20,-30")
    assert result.returncode != 0 and not result.stdout

    (tmp_path / "twotone_hi.raw").unlink()
    result = run_measure("twotone", tmp_path)
    assert result.returncode != 0 and not result.stdout and "twotone_hi.raw" in result.stderr


def test_command_line_on_ngspice_cubic(tmp_path):
    # same cubic as above, simulated and linearized by ngspice
    run_ngspice("cubic_twotone.sp", tmp_path)
    result = run_measure("twotone", tmp_path, "--f1", "1.00e9", "--f2", "1.01e9", "--start", "20e-9",
                         "--record", "100e-9", "--levels", "-30,-20", "--rs", "50")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(), abs=0.1)
    assert values["iip3_lo_dbm"] == pytest.approx(expected_iip3(-30, 0.01), abs=0.02)
    assert values["iip3_hi_dbm"] == pytest.approx(expected_iip3(-20, math.sqrt(1e-3)), abs=0.02)
    assert values["gain_db"] == pytest.approx(20 * math.log10(A1 + 9 / 4 * A3 * 1e-4), abs=0.02)


# PAIR OFF

def write_pair_off(folder, cubic_scale):
    t, vod, vin, _ = cubic_case(-30)
    linear = A1 * vin
    vod = linear + cubic_scale * (vod - linear)
    write_raw(folder / "twotone_pairoff.raw", {"time": t, "v(outp)": 0.6 + vod / 2,
                                              "v(outn)": 0.6 - vod / 2, "v(rfin)": vin})


def im3_dbc(cubic, amplitude):
    return 20 * math.log10(3 / 4 * abs(cubic) * amplitude ** 3 / abs(A1 * amplitude + 9 / 4 * cubic * amplitude ** 3))


@pytest.mark.parametrize("cubic_scale, sign", [(2.0, 1), (0.5, -1)])
def test_pair_off_comparison(tmp_path, cubic_scale, sign):
    # twice the cubic term with the pair off is near 6 dB more IM3, so the pair gains 6 dB; half is -6 dB
    write_case(tmp_path, (-30, -20))
    write_pair_off(tmp_path, cubic_scale)
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20", "--pair-off")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    amplitude = cubic_case(-30)[3]
    expected = im3_dbc(cubic_scale * A3, amplitude) - im3_dbc(A3, amplitude)
    assert expected == pytest.approx(sign * 6.02, abs=0.1)
    assert values["pair_im3_gain_db"] == pytest.approx(expected, abs=1e-3)
    assert values["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(), abs=0.1)


def test_pair_off_missing(tmp_path):
    write_case(tmp_path, (-30, -20))
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20", "--pair-off")
    assert result.returncode != 0 and not result.stdout and "twotone_pairoff.raw" in result.stderr
