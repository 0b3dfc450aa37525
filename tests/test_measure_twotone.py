import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import figures, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.twotone import second_order, two_tone  # noqa: E402

F1, F2 = 1.00e9, 1.01e9
START, RECORD = 20e-9, 100e-9
STEP = 5e-12
RS = 50.0
A1 = 10.0
A_IIP3 = 0.2  # input-referred intercept amplitude at the matched input, V
A3 = -4 * A1 / (3 * A_IIP3 ** 2)


def time_axis(end=130e-9):
    return np.arange(round(end / STEP) + 1) * STEP


def matched_input(t, pin_dbm):
    """Voltage at a matched input, half the source EMF, for pin_dbm available per tone."""
    emf = math.sqrt(8 * RS * 1e-3 * 10 ** (pin_dbm / 10))
    return emf / 2, emf / 2 * (np.cos(2 * np.pi * F1 * t + 0.3) + np.cos(2 * np.pi * F2 * t + 1.1))


def cubic_case(pin_dbm, end=130e-9):
    t = time_axis(end)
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


# SECOND ORDER

K_P, K_N = 37.0, 27.0  # quadratic terms of outp and outn over v(rfin), 1/V
IIP2_START = 100e-9
IIP2_END = 300e-9


def expected_iip2(quadratic, pin_dbm, amplitude):
    fundamental = A1 * amplitude + 9 / 4 * A3 * amplitude ** 3
    return pin_dbm + 20 * math.log10(abs(fundamental) / (abs(quadratic) * amplitude ** 2))


def closed_form_iip2_dbm(linear, quadratic):
    amplitude = abs(linear / quadratic)
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * RS) * 1e3)


def branches(vin, quadratic_p, quadratic_n):
    vod = A1 * vin + A3 * vin ** 3
    return 0.6 + vod / 2 + quadratic_p * vin ** 2, 0.6 - vod / 2 + quadratic_n * vin ** 2


def tone(t, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * t + phase)


def decay(t, amplitude, time_constant):
    return amplitude * np.exp(-t / time_constant)


def test_quadratic_closed_form():
    assert closed_form_iip2_dbm(A1, 10.0) == pytest.approx(10.0, abs=1e-9)
    assert closed_form_iip2_dbm(A1, 20.0) == pytest.approx(10 - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("product", ["difference", "sum"])
@pytest.mark.parametrize("quadratic_p, quadratic_n", [(37.0, 27.0), (27.0, 37.0), (47.0, 27.0), (-13.0, -3.0)])
def test_quadratic_known_answer(product, quadratic_p, quadratic_n):
    # quadratic plus cubic, memoryless: 10 V/V of gain over 10 or 20 /V of quadratic is +10 or +3.98 dBm
    t = time_axis(IIP2_END)
    amplitude, vin = matched_input(t, -30)
    outp, outn = branches(vin, quadratic_p, quadratic_n)
    result = second_order(t, outp, outn, F1, F2, IIP2_START, RECORD, -30, product)
    quadratic = quadratic_p - quadratic_n
    assert result["iip2_dbm"] == pytest.approx(closed_form_iip2_dbm(A1, quadratic), abs=0.1)
    assert result["iip2_dbm"] == pytest.approx(expected_iip2(quadratic, -30, amplitude), abs=1e-3)
    assert result["branch_ratio"] == pytest.approx(abs(quadratic_p / quadratic_n), rel=1e-6)
    assert result["branch_phase_deg"] == pytest.approx(0, abs=1e-6)
    assert result["window_change_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("level_p, level_n, phase_p, phase_n", [
    (1.36e-3, 1.0e-3, 0.5, 0.2),
    (1.0e-3, 1.36e-3, 0.2, 0.5),
])
def test_branch_ratio_and_phase(level_p, level_n, phase_p, phase_n):
    t = time_axis(IIP2_END)
    fundamental = tone(t, F1, 0.05, 0.3) + tone(t, F2, 0.05, 1.1)
    outp = 0.85 + fundamental + tone(t, F2 - F1, level_p, phase_p)
    outn = 0.76 - fundamental + tone(t, F2 - F1, level_n, phase_n)
    result = second_order(t, outp, outn, F1, F2, IIP2_START, RECORD, -30)
    residual = abs(level_p * np.exp(1j * phase_p) - level_n * np.exp(1j * phase_n))
    assert result["branch_ratio"] == pytest.approx(level_p / level_n, rel=1e-6)
    assert result["branch_phase_deg"] == pytest.approx(math.degrees(phase_p - phase_n), abs=1e-4)
    assert result["iip2_dbm"] == pytest.approx(-30 + 20 * math.log10(0.1 / residual), abs=1e-4)


# A DECAYING OFFSET UNDER THE TONES

@pytest.mark.parametrize("time_constant", [87e-9, 150e-9, 228e-9])
@pytest.mark.parametrize("quadratic_p, quadratic_n, shift_p, shift_n", [
    (K_N, K_N, 0.02, 0.0),  # no second order at all, the decay alone on one output
    (K_P, K_N, 0.1, 0.0),  # the decay five times the product on vod
    (K_P, K_N, 0.3, 0.3),  # a common decay, which vod cancels and each branch shows
])
def test_decaying_offset_rejected(time_constant, quadratic_p, quadratic_n, shift_p, shift_n):
    t = time_axis(IIP2_END)
    _, vin = matched_input(t, -30)
    outp, outn = branches(vin, quadratic_p, quadratic_n)
    outp = outp + decay(t, shift_p, time_constant)
    outn = outn + decay(t, shift_n, time_constant)
    with pytest.raises(MeasureError, match="has not settled"):
        second_order(t, outp, outn, F1, F2, IIP2_START, RECORD, -30)


def test_small_decay_is_read_within_its_error():
    # 0.2 mV at 150 ns leaks about 1 percent of the product into the later window
    t = time_axis(IIP2_END)
    amplitude, vin = matched_input(t, -30)
    outp, outn = branches(vin, K_P, K_N)
    result = second_order(t, outp + decay(t, 2e-4, 150e-9), outn, F1, F2, IIP2_START, RECORD, -30)
    assert result["iip2_dbm"] == pytest.approx(expected_iip2(K_P - K_N, -30, amplitude), abs=0.1)


@pytest.mark.parametrize("end, which", [(250e-9, "second"), (150e-9, "first")])
def test_record_too_short(end, which):
    t = time_axis(end)
    _, vin = matched_input(t, -30)
    outp, outn = branches(vin, K_P, K_N)
    with pytest.raises(MeasureError, match=f"the {which} window .*outside"):
        second_order(t, outp, outn, F1, F2, IIP2_START, RECORD, -30)


def test_incoherent_product_rejected():
    t = time_axis(IIP2_END)
    _, vin = matched_input(t, -30)
    outp, outn = branches(vin, K_P, K_N)
    with pytest.raises(MeasureError, match="whole number"):
        second_order(t, outp, outn, F1, 1.015e9, IIP2_START, RECORD, -30)


# COMMAND LINE

def write_case(folder, levels):
    # the lower run holds both IIP2 windows (20 to 120 and 120 to 220 ns)
    for tag, pin_dbm, end in zip(("lo", "hi"), levels, (230e-9, 130e-9)):
        t, vod, vin, _ = cubic_case(pin_dbm, end)
        write_raw(folder / f"twotone_{tag}.raw", {"time": t, "v(outp)": 0.6 + vod / 2 + K_P * vin ** 2,
                                                 "v(outn)": 0.6 - vod / 2 + K_N * vin ** 2, "v(rfin)": vin})


def test_command_line(tmp_path):
    write_case(tmp_path, (-30, -20))
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["gain_db", "iip3_dbm", "iip3_lo_dbm", "iip3_hi_dbm", "iip3_spread_db", "im3_lo_dbc",
                            "iip2_dbm", "iip2_branch_ratio", "iip2_branch_phase_deg"]
    amplitudes = {pin: cubic_case(pin)[3] for pin in (-30, -20)}
    assert values["iip2_dbm"] == pytest.approx(expected_iip2(K_P - K_N, -30, amplitudes[-30]), abs=1e-3)
    assert values["iip2_dbm"] == pytest.approx(closed_form_iip2_dbm(A1, K_P - K_N), abs=0.1)
    assert values["iip2_branch_ratio"] == pytest.approx(K_P / K_N, rel=1e-6)
    assert values["iip2_branch_phase_deg"] == pytest.approx(0, abs=1e-6)
    assert values["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(), abs=0.1)
    assert values["iip3_lo_dbm"] == pytest.approx(expected_iip3(-30, amplitudes[-30]), abs=1e-3)
    assert values["iip3_hi_dbm"] == pytest.approx(expected_iip3(-20, amplitudes[-20]), abs=1e-3)
    assert values["iip3_spread_db"] == pytest.approx(values["iip3_lo_dbm"] - values["iip3_hi_dbm"], abs=1e-4)
    assert values["gain_db"] == pytest.approx(20, abs=0.1)


def test_command_line_prefix_without_iip2(tmp_path):
    # one window in each run, as the low-gain bench writes them
    for tag, pin_dbm in (("lo", -30), ("hi", -20)):
        t, vod, vin, _ = cubic_case(pin_dbm)
        write_raw(tmp_path / f"twotone_{tag}.raw", {"time": t, "v(outp)": 0.6 + vod / 2,
                                                    "v(outn)": 0.6 - vod / 2, "v(rfin)": vin})
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20", "--no-iip2", "--prefix", "low_")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["low_gain_db", "low_iip3_dbm", "low_iip3_lo_dbm", "low_iip3_hi_dbm",
                            "low_iip3_spread_db", "low_im3_lo_dbc"]
    assert values["low_iip3_hi_dbm"] == pytest.approx(expected_iip3(-20, cubic_case(-20)[3]), abs=1e-3)
    assert values["low_iip3_dbm"] == values["low_iip3_lo_dbm"]

    result = run_measure("twotone", tmp_path, "--levels", "-30,-20", "--prefix", "low_")
    assert result.returncode != 0 and not result.stdout and "second window" in result.stderr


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


def damage_lower_run(folder, change):
    path = folder / "twotone_lo.raw"
    path.write_bytes(change(path.read_bytes()))


@pytest.mark.parametrize("change, message", [
    (lambda data: data[:len(data) - 4000], "truncated"),
    (lambda data: data.replace(b"No. Points:", b"No. Poimts:", 1), "No. Points"),
    (lambda data: data.replace(b"Binary:", b"Bimary:", 1), "Bimary"),
])
def test_command_line_damaged_raw(tmp_path, change, message):
    write_case(tmp_path, (-30, -20))
    damage_lower_run(tmp_path, change)
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20")
    assert result.returncode != 0 and not result.stdout
    assert "twotone_lo.raw" in result.stderr and message in result.stderr


def test_command_line_missing_vector(tmp_path):
    write_case(tmp_path, (-30, -20))
    t, vod, vin, _ = cubic_case(-30, 230e-9)
    write_raw(tmp_path / "twotone_lo.raw", {"time": t, "v(outp)": 0.6 + vod / 2, "v(rfin)": vin})
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20")
    assert result.returncode != 0 and not result.stdout and "v(outn)" in result.stderr


def test_command_line_lower_run_too_short(tmp_path):
    # 200 ns, as the bench wrote it before the second window
    write_case(tmp_path, (-30, -20))
    t, vod, vin, _ = cubic_case(-30, 200e-9)
    write_raw(tmp_path / "twotone_lo.raw", {"time": t, "v(outp)": 0.6 + vod / 2 + K_P * vin ** 2,
                                            "v(outn)": 0.6 - vod / 2 + K_N * vin ** 2, "v(rfin)": vin})
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20")
    assert result.returncode != 0 and not result.stdout
    assert "twotone_lo.raw" in result.stderr and "second window" in result.stderr


def test_command_line_unsettled_product(tmp_path):
    write_case(tmp_path, (-30, -20))
    t, vod, vin, _ = cubic_case(-30, 230e-9)
    outp = 0.6 + vod / 2 + K_P * vin ** 2 + decay(t, 0.1, 150e-9)
    write_raw(tmp_path / "twotone_lo.raw", {"time": t, "v(outp)": outp,
                                            "v(outn)": 0.6 - vod / 2 + K_N * vin ** 2, "v(rfin)": vin})
    result = run_measure("twotone", tmp_path, "--levels", "-30,-20")
    assert result.returncode != 0 and not result.stdout and "has not settled" in result.stderr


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
    assert values["iip2_dbm"] == pytest.approx(closed_form_iip2_dbm(A1, K_P - K_N), abs=0.1)
    assert values["iip2_dbm"] == pytest.approx(expected_iip2(K_P - K_N, -30, 0.01), abs=0.02)
    assert values["iip2_branch_ratio"] == pytest.approx(K_P / K_N, rel=1e-3)
    assert values["iip2_branch_phase_deg"] == pytest.approx(0, abs=0.1)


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
