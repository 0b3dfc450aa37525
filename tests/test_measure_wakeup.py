import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import figures, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.wakeup import NotSettled, release_time, settle  # noqa: E402

TONE = 0.5e9
STEP = 1 / TONE / 40
FINAL = 0.08  # settled differential amplitude, V
EDGE = (200e-9, 201e-9)  # pd falls linearly over this interval
RELEASE = sum(EDGE) / 2
FAST, SLOW = 20e-9, 300e-9


def time_axis(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def tone(t, amplitude):
    # offset and second harmonic must not reach the single-bin envelope
    return 0.02 + amplitude * np.cos(2 * np.pi * TONE * t + 0.4) + 0.1 * amplitude * np.cos(4 * np.pi * TONE * t)


def pd_falling(t, high=1.2):
    return np.interp(t, EDGE, [high, 0.0])


def rising_from_below(after):
    return FINAL * (1 - 0.75 * np.exp(-after / FAST) - 0.25 * np.exp(-after / SLOW))


def falling_from_above(after):
    return FINAL * (1 + 0.5 * np.exp(-after / 100e-9))


def wake_case(shape, stop=1.5e-6, feedthrough=0.02 * FINAL):
    t = time_axis(stop)
    after = np.clip(t - RELEASE, 0, None)
    amplitude = np.where(t < RELEASE, feedthrough, shape(after))
    return t, tone(t, amplitude), pd_falling(t)


def reference_case(stop=1e-6, final=FINAL):
    t = time_axis(stop)
    return t, tone(t, final * (1 - np.exp(-t / 20e-9)))


def crossing(shape, tolerance_db):
    """Last time the envelope shape lies outside the tolerance, by bisection."""
    outside = lambda after: abs(20 * math.log10(shape(after) / FINAL)) > tolerance_db
    low, high = 1e-12, 1.2e-6
    assert outside(low) and not outside(high)
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle) else (low, middle)
    return low


# KNOWN ANSWERS

@pytest.mark.parametrize("tolerance_db", [1.0, 3.0])
def test_settle_from_below_matches_closed_form(tolerance_db):
    closed = SLOW * math.log(0.25 / (1 - 10 ** (-tolerance_db / 20)))
    if tolerance_db == 1.0:
        assert crossing(rising_from_below, 1.0) == pytest.approx(closed, abs=0.1e-9)
    result = settle(*wake_case(rising_from_below), *reference_case(), TONE, tolerance_db)
    assert result["settle_us"] * 1e-6 == pytest.approx(crossing(rising_from_below, tolerance_db), abs=3e-9)
    # linear interpolation of 40 samples a period costs 0.2 % of amplitude in both runs alike
    assert result["final_amplitude_mv"] == pytest.approx(FINAL * 1e3, rel=3e-3)
    end = 20 * math.log10(rising_from_below(1.5e-6 - 1 / TONE - RELEASE) / FINAL)
    assert result["end_error_db"] == pytest.approx(end, abs=0.005)


def test_settle_from_above_matches_closed_form():
    closed = 100e-9 * math.log(0.5 / (10 ** (1 / 20) - 1))
    result = settle(*wake_case(falling_from_above), *reference_case(), TONE, 1.0)
    assert result["settle_us"] * 1e-6 == pytest.approx(closed, abs=3e-9)


def test_settled_at_release():
    result = settle(*wake_case(lambda after: FINAL + 0 * after), *reference_case(), TONE, 1.0)
    assert result["settle_us"] == 0


# RECORDS THAT MUST FAIL

def test_dead_macro_fails():
    t, vod, pd = wake_case(lambda after: 0.05 * FINAL + 0 * after, feedthrough=0.05 * FINAL)
    with pytest.raises(NotSettled) as failure:
        settle(t, vod, pd, *reference_case(), TONE, 1.0)
    assert "settle_us" not in failure.value.figures
    assert failure.value.figures["end_error_db"] == pytest.approx(20 * math.log10(0.05), abs=0.05)


def test_slow_tail_fails():
    slow = lambda after: FINAL * (1 - 0.75 * np.exp(-after / FAST) - 0.25 * np.exp(-after / 2e-6))
    with pytest.raises(NotSettled):
        settle(*wake_case(slow), *reference_case(), TONE, 1.0)


def test_unsettled_reference_fails():
    t = time_axis(1e-6)
    with pytest.raises(MeasureError, match="reference"):
        settle(*wake_case(rising_from_below), t, tone(t, FINAL * t / 1e-6), TONE, 1.0)


def test_coarse_time_step_fails():
    t, vod, pd = wake_case(rising_from_below)
    keep = np.ones(len(t), dtype=bool)
    keep[20000:20010] = False
    with pytest.raises(MeasureError, match="time step"):
        settle(t[keep], vod[keep], pd[keep], *reference_case(), TONE, 1.0)


# RELEASE DETECTION

def test_release_detected_at_half_of_starting_value():
    t = time_axis(1e-6)
    assert release_time(t, pd_falling(t)) == pytest.approx(RELEASE, abs=1e-13)
    assert release_time(t, pd_falling(t, high=1.32)) == pytest.approx(RELEASE, abs=1e-13)
    assert release_time(t, np.interp(t, (300e-9, 304e-9), [1.2, 0.4])) == pytest.approx(303e-9, abs=1e-13)


@pytest.mark.parametrize("pd", [
    lambda t: np.full_like(t, 1.2),
    lambda t: np.interp(t, EDGE, [0.0, 1.2]),
    lambda t: np.interp(t, EDGE, [1.2, 0.8]),
])
def test_pd_that_never_falls_fails(pd):
    t, vod, _ = wake_case(rising_from_below)
    with pytest.raises(MeasureError, match="pd"):
        settle(t, vod, pd(t), *reference_case(), TONE, 1.0)


def test_stated_release_must_match_pd():
    case = wake_case(rising_from_below)
    settle(*case, *reference_case(), TONE, 1.0, release=RELEASE + 0.5e-9)
    with pytest.raises(MeasureError, match="stated release"):
        settle(*case, *reference_case(), TONE, 1.0, release=RELEASE + 20e-9)


# COMMAND LINE

def write_case(folder, shape, feedthrough=0.02 * FINAL):
    t, vod, pd = wake_case(shape, feedthrough=feedthrough)
    write_raw(folder / "wakeup.raw", {"time": t, "v(outp)": 0.6 + vod / 2, "v(outn)": 0.6 - vod / 2, "v(pd)": pd})
    t, vod = reference_case()
    write_raw(folder / "wakeup_ref.raw", {"time": t, "v(outp)": 0.6 + vod / 2, "v(outn)": 0.6 - vod / 2,
                                          "v(pd)": np.zeros_like(t)})


def test_command_line(tmp_path):
    write_case(tmp_path, rising_from_below)
    result = run_measure("wakeup", tmp_path, "--tone", "0.5e9", "--release", "0.2e-6", "--tolerance-db", "1")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["settle_us", "final_amplitude_mv", "end_error_db"]
    assert values["settle_us"] * 1e-6 == pytest.approx(crossing(rising_from_below, 1.0), abs=3e-9)
    assert values["final_amplitude_mv"] == pytest.approx(80, rel=3e-3)


def test_command_line_dead_and_missing(tmp_path):
    write_case(tmp_path, lambda after: 0.05 * FINAL + 0 * after, feedthrough=0.05 * FINAL)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode != 0 and "settle_us" not in result.stdout
    assert "does not stay within" in result.stderr

    (tmp_path / "wakeup_ref.raw").unlink()
    result = run_measure("wakeup", tmp_path)
    assert result.returncode != 0 and not result.stdout and "wakeup_ref.raw" in result.stderr


def test_command_line_on_ngspice_rc(tmp_path):
    run_ngspice("rc_wakeup.sp", tmp_path)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["settle_us"] * 1e-6 == pytest.approx(300e-9 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=3e-9)
    assert values["final_amplitude_mv"] == pytest.approx(120, rel=3e-3)
    assert values["end_error_db"] == pytest.approx(20 * math.log10(1 - math.exp(-1.3e-6 / 300e-9)), abs=0.01)
