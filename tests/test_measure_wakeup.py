import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import figures, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.wakeup import NotSettled, final_amplitude, mode_change, mode_edges, release_time, settle  # noqa: E402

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


# MODE CHANGE

T_LOW, T_HIGH, T_STOP = 2.3e-6, 3.35e-6, 4.4e-6
PIN_EDGE = 200e-12
LOW_FINAL = 0.025  # settled differential amplitude in low gain, V


def gstep_pins(t, high=1.2):
    gstep = np.interp(t, (T_LOW, T_LOW + PIN_EDGE, T_HIGH, T_HIGH + PIN_EDGE), [0.0, high, high, 0.0])
    return gstep, high - gstep


def to_low_from_above(time_constant):
    return lambda after: LOW_FINAL * (1 + (FINAL / LOW_FINAL - 1) * np.exp(-after / time_constant))


def to_high_from_below(time_constant):
    return lambda after: FINAL * (1 - (1 - LOW_FINAL / FINAL) * np.exp(-after / time_constant))


def to_low_closed(time_constant):
    return time_constant * math.log((FINAL / LOW_FINAL - 1) / (10 ** (1 / 20) - 1))


def to_high_closed(time_constant):
    return time_constant * math.log((1 - LOW_FINAL / FINAL) / (1 - 10 ** (-1 / 20)))


def mode_case(to_low, to_high, stop=T_STOP):
    # the amplitude changes where each pin passes half its swing
    t = time_axis(stop)
    amplitude = np.where(t < RELEASE, 0.02 * FINAL, rising_from_below(np.clip(t - RELEASE, 0, None)))
    for edge, shape in ((T_LOW, to_low), (T_HIGH, to_high)):
        after = t - edge - PIN_EDGE / 2
        amplitude = np.where(after >= 0, shape(np.clip(after, 0, None)), amplitude)
    return t, tone(t, amplitude), pd_falling(t), *gstep_pins(t)


def mode_figures(case):
    # finals from reference runs, so that both sides carry the same interpolation loss
    t, vod, pd, gstep, gstep_b = case
    edges = mode_edges(t, gstep, gstep_b, pd[0], TONE)
    high, low = (final_amplitude(*reference_case(stop=300e-9, final=final), TONE, 1.0)
                 for final in (FINAL, LOW_FINAL))
    return mode_change(t, vod, edges, high, low, TONE, 1.0, shortest=1e-6)


def test_mode_edges_at_half_swing():
    t, _, pd, gstep, gstep_b = mode_case(to_low_from_above(100e-9), to_high_from_below(100e-9))
    edges = mode_edges(t, gstep, gstep_b, pd[0], TONE)
    assert edges == pytest.approx([T_LOW + PIN_EDGE / 2, T_HIGH + PIN_EDGE / 2], abs=1e-13)


def test_mode_change_known_answers():
    result = mode_figures(mode_case(to_low_from_above(100e-9), to_high_from_below(100e-9)))
    assert to_low_closed(100e-9) == pytest.approx(289.2e-9, abs=0.1e-9)
    assert to_high_closed(100e-9) == pytest.approx(184.4e-9, abs=0.1e-9)
    assert result["to_low_us"] * 1e-6 == pytest.approx(to_low_closed(100e-9), abs=3e-9)
    assert result["to_high_us"] * 1e-6 == pytest.approx(to_high_closed(100e-9), abs=3e-9)
    assert result["mode_change_us"] == result["to_low_us"]


@pytest.mark.parametrize("low_constant, high_constant, worse", [
    (150e-9, 60e-9, "to_low"),
    (40e-9, 250e-9, "to_high"),
])
def test_mode_change_picks_the_worse(low_constant, high_constant, worse):
    result = mode_figures(mode_case(to_low_from_above(low_constant), to_high_from_below(high_constant)))
    closed = {"to_low": to_low_closed(low_constant), "to_high": to_high_closed(high_constant)}
    assert result["to_low_us"] * 1e-6 == pytest.approx(closed["to_low"], abs=3e-9)
    assert result["to_high_us"] * 1e-6 == pytest.approx(closed["to_high"], abs=3e-9)
    assert result["mode_change_us"] == result[f"{worse}_us"]
    assert result["mode_change_us"] * 1e-6 == pytest.approx(max(closed.values()), abs=3e-9)


def test_mode_change_without_settling_fails():
    # the return to high gain is still 2 dB short when the record ends
    with pytest.raises(NotSettled, match="to high gain") as failure:
        mode_figures(mode_case(to_low_from_above(100e-9), lambda after: FINAL * 0.8 + 0 * after))
    assert "mode_change_us" not in failure.value.figures
    assert failure.value.figures["to_low_us"] * 1e-6 == pytest.approx(to_low_closed(100e-9), abs=3e-9)


def test_mode_segment_shorter_than_its_limit_fails():
    case = mode_case(to_low_from_above(100e-9), to_high_from_below(100e-9), stop=T_HIGH + 0.9e-6)
    with pytest.raises(MeasureError, match="too short"):
        mode_figures(case)


@pytest.mark.parametrize("pins", [
    lambda t: (np.zeros_like(t), np.full_like(t, 1.2)),  # never changes
    lambda t: (np.interp(t, (T_LOW, T_LOW + PIN_EDGE), [0.0, 1.2]), np.interp(t, (T_LOW, T_LOW + PIN_EDGE), [1.2, 0.0])),
    lambda t: (gstep_pins(t)[0], np.full_like(t, 1.2)),  # gstep_b left high
    lambda t: (gstep_pins(t)[1], gstep_pins(t)[0]),  # starts in low gain
])
def test_mode_pins_that_do_not_change_twice_fail(pins):
    t, _, pd, _, _ = mode_case(to_low_from_above(100e-9), to_high_from_below(100e-9))
    with pytest.raises(MeasureError, match="gstep"):
        mode_edges(t, *pins(t), pd[0], TONE)


def write_mode_case(folder, to_low, to_high, stop=T_STOP):
    t, vod, pd, gstep, gstep_b = mode_case(to_low, to_high, stop)
    write_raw(folder / "wakeup.raw", {"time": t, "v(outp)": 0.6 + vod / 2, "v(outn)": 0.6 - vod / 2,
                                      "v(pd)": pd, "v(gstep)": gstep, "v(gstep_b)": gstep_b})
    for name, final in (("wakeup_ref.raw", FINAL), ("wakeup_low_ref.raw", LOW_FINAL)):
        t, vod = reference_case(stop=300e-9, final=final)
        write_raw(folder / name, {"time": t, "v(outp)": 0.6 + vod / 2, "v(outn)": 0.6 - vod / 2})


MODE_OPTIONS = ("--tone", "0.5e9", "--tolerance-db", "1", "--mode-change", "--wakeup-limit", "2e-6",
                "--mode-limit", "1e-6")


def test_command_line_mode_change(tmp_path):
    write_mode_case(tmp_path, to_low_from_above(40e-9), to_high_from_below(250e-9))
    result = run_measure("wakeup", tmp_path, *MODE_OPTIONS)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["settle_us", "final_amplitude_mv", "end_error_db", "low_final_amplitude_mv",
                            "to_low_us", "to_low_end_error_db", "to_high_us", "to_high_end_error_db",
                            "mode_change_us"]
    assert values["settle_us"] * 1e-6 == pytest.approx(crossing(rising_from_below, 1.0), abs=3e-9)
    assert values["low_final_amplitude_mv"] == pytest.approx(25, rel=3e-3)
    assert values["mode_change_us"] * 1e-6 == pytest.approx(to_high_closed(250e-9), abs=3e-9)


def test_command_line_mode_change_unsettled_prints_the_rest(tmp_path):
    write_mode_case(tmp_path, lambda after: LOW_FINAL * 1.5 + 0 * after, to_high_from_below(100e-9))
    result = run_measure("wakeup", tmp_path, *MODE_OPTIONS)
    assert result.returncode != 0 and "to low gain" in result.stderr
    values = figures(result)
    assert "mode_change_us" not in values and "to_low_us" not in values
    assert values["to_high_us"] * 1e-6 == pytest.approx(to_high_closed(100e-9), abs=3e-9)
    assert values["settle_us"] * 1e-6 == pytest.approx(crossing(rising_from_below, 1.0), abs=3e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:len(data) // 2], "truncated"),
    (lambda data: data.replace(b"No. Points:", b"No. Pionts:", 1), "No. Points"),
    (lambda data: data.replace(b"v(gstep_b)", b"v(gstep_x)", 1), "v(gstep_b)"),
])
def test_command_line_damaged_mode_record_fails(tmp_path, damage, message):
    write_mode_case(tmp_path, to_low_from_above(100e-9), to_high_from_below(100e-9))
    path = tmp_path / "wakeup.raw"
    path.write_bytes(damage(path.read_bytes()))
    result = run_measure("wakeup", tmp_path, *MODE_OPTIONS)
    assert result.returncode != 0 and not result.stdout
    assert "wakeup.raw" in result.stderr and message in result.stderr


def test_command_line_mode_record_stopped_early_fails(tmp_path):
    # a record that stops 0.5 us after the return to high gain cannot show a 1 us settling time
    write_mode_case(tmp_path, to_low_from_above(100e-9), to_high_from_below(100e-9), stop=T_HIGH + 0.5e-6)
    result = run_measure("wakeup", tmp_path, *MODE_OPTIONS)
    assert result.returncode != 0 and not result.stdout and "too short" in result.stderr


def test_command_line_mode_change_missing_low_reference(tmp_path):
    write_mode_case(tmp_path, to_low_from_above(100e-9), to_high_from_below(100e-9))
    (tmp_path / "wakeup_low_ref.raw").unlink()
    result = run_measure("wakeup", tmp_path, *MODE_OPTIONS)
    assert result.returncode != 0 and not result.stdout and "wakeup_low_ref.raw" in result.stderr
