import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import CASES, PROJECT, figures, run_measure, write_raw  # noqa: E402

from measure.common import MeasureError  # noqa: E402
from measure.loopgain import margins, tian, worst_of  # noqa: E402

spec = importlib.util.spec_from_file_location("loops_bench", PROJECT / "benches" / "loops.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQUENCY = np.logspace(3, 11, 8 * 50 + 1)
POLE = 1e6


def poles(gain, *frequencies, frequency=FREQUENCY):
    s = 1j * frequency
    result = np.full(len(frequency), gain, dtype=complex)
    for pole in frequencies:
        result /= 1 + s / pole
    return result


def probe_runs(loop_gain, y11=1e-3, y22=2e-3, y21=0.0):
    """Side voltage and source current of Tian's two runs for a circuit with these Y parameters.

    The break is a two-port with port a on the driving net and port b on the moved pins; Y12
    follows from the loop gain. The probe source runs from a to b, so ngspice reports the
    current from b into a.
    """
    y12 = loop_gain * (y11 + y22 + y21)
    total = y11 + y12 + y21 + y22
    determinant = y11 * y22 - y12 * y21
    driver = -(y12 + y22) / total
    voltage_side, voltage_branch = driver + 1, -determinant / total
    current_side, current_branch = 1 / total, (y11 + y12) / total
    return voltage_side, voltage_branch, current_side, current_branch


# KNOWN ANSWERS

def test_tian_recovers_return_ratio_with_reverse_transmission():
    generator = np.random.default_rng(7)
    y11, y22, y21, y12 = generator.normal(size=4) + 1j * generator.normal(size=4)
    loop_gain = y12 / (y11 + y22 + y21)
    assert tian(*probe_runs(loop_gain, y11, y22, y21)) == pytest.approx(loop_gain, rel=1e-12)


def test_three_equal_poles():
    # T = 2 / (1 + s/p)^3: |T| = 1 where (1 + x^2)^1.5 = 2, -180 deg at x = sqrt(3) with |T| = 1/4
    x = math.sqrt(2 ** (2 / 3) - 1)
    loop_gain = poles(2, POLE, POLE, POLE)
    result = margins(FREQUENCY, tian(*probe_runs(loop_gain)))
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)
    assert result["crossover_hz"] == pytest.approx(x * POLE, rel=1e-3)
    assert result["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert result["gm_freq_hz"] == pytest.approx(math.sqrt(3) * POLE, rel=1e-3)
    assert result["dc_db"] == pytest.approx(20 * math.log10(abs(loop_gain[0])), abs=1e-9)


def test_two_poles_have_no_phase_crossover():
    # T = 100 / ((1 + s/p1)(1 + s/p2)): (1 + u/p1^2)(1 + u/p2^2) = 1e4 in u = w^2
    p1, p2 = 1e4, 1e7
    b = p1 ** 2 + p2 ** 2
    u = (-b + math.sqrt(b ** 2 + 4 * (1e4 - 1) * p1 ** 2 * p2 ** 2)) / 2
    w = math.sqrt(u)
    expected = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    loop_gain = poles(100, p1, p2)
    result = margins(FREQUENCY, loop_gain)
    assert result["pm_deg"] == pytest.approx(expected, abs=0.05)
    assert result["crossover_hz"] == pytest.approx(w, rel=1e-3)
    # the phase stays above -180 deg, so the figure is the attenuation at the top of the sweep
    assert result["gm_freq_hz"] == FREQUENCY[-1]
    assert result["gm_db"] == pytest.approx(-20 * math.log10(abs(loop_gain[-1])), rel=1e-9)


def test_unstable_loop_gives_negative_margins():
    # K = 10 over three equal poles: |T| = 10/8 at -180 deg
    result = margins(FREQUENCY, poles(10, POLE, POLE, POLE))
    assert result["gm_db"] == pytest.approx(20 * math.log10(8 / 10), abs=0.01)
    assert result["pm_deg"] < 0


def test_loop_below_unity_is_not_decided():
    with pytest.raises(MeasureError, match="no gain crossover"):
        margins(FREQUENCY, poles(0.5, POLE, POLE))


def test_crossover_above_sweep_is_not_decided():
    with pytest.raises(MeasureError, match="above the sweep"):
        margins(FREQUENCY[:200], poles(1e3, POLE, frequency=FREQUENCY[:200]))


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="positive feedback"):
        margins(FREQUENCY, -poles(10, POLE, 10 * POLE))


def test_bad_sweep_is_refused():
    with pytest.raises(MeasureError, match="rising"):
        margins(FREQUENCY[::-1], poles(10, POLE))
    with pytest.raises(MeasureError, match="not finite"):
        margins(FREQUENCY, poles(10, POLE) * np.where(FREQUENCY > 1e8, np.nan, 1))


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_of_unequal_loops(order):
    loops = {"low": {"pm_deg": 47.0, "gm_db": 30.0}, "high": {"pm_deg": 80.0, "gm_db": 11.0}}
    result = worst_of({name: loops[name] for name in order})
    assert result == {"pm_min_deg": 47.0, "gm_min_db": 11.0}


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_of({})


# COMMAND LINE

def write_loop(folder, loop, loop_gain, frequency=FREQUENCY, instance="xdut.xbias"):
    side = f"v({instance}.loop_{loop})"
    branch = f"i(v.{instance}.vloop_{loop})"
    voltage_side, voltage_branch, current_side, current_branch = probe_runs(loop_gain)
    for run, values in (("voltage", (voltage_side, voltage_branch)), ("current", (current_side, current_branch))):
        write_raw(folder / f"loop_{loop}_{run}.raw",
                  {"frequency": frequency.astype(complex), side: values[0], branch: values[1]},
                  plotname="AC Analysis")


def write_three(folder):
    write_loop(folder, "mirror", poles(2, POLE, POLE, POLE))
    write_loop(folder, "shunt", poles(100, 1e4, 1e7))
    write_loop(folder, "replica", poles(5, POLE, 3 * POLE, 3 * POLE))


def test_command_line(tmp_path):
    write_three(tmp_path)
    result = run_measure("loopgain", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    names = [f"{loop}_{name}" for loop in ("mirror", "shunt", "replica")
             for name in ("pm_deg", "gm_db", "crossover_hz", "gm_freq_hz", "dc_db")]
    assert list(values) == names + ["pm_min_deg", "gm_min_db"]
    assert values["mirror_gm_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert values["pm_min_deg"] == min(values[f"{loop}_pm_deg"] for loop in ("mirror", "shunt", "replica"))
    assert values["gm_min_db"] == min(values[f"{loop}_gm_db"] for loop in ("mirror", "shunt", "replica"))


@pytest.mark.parametrize("loops", ["wide,tight", "tight,wide"])
def test_command_line_worst_in_either_order(tmp_path, loops):
    write_loop(tmp_path, "wide", poles(2, POLE, POLE, POLE))
    write_loop(tmp_path, "tight", poles(6, POLE, POLE, POLE))
    result = run_measure("loopgain", tmp_path, "--loops", loops)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["gm_min_db"] == pytest.approx(20 * math.log10(8 / 6), abs=0.01)
    assert values["gm_min_db"] == values["tight_gm_db"] < values["wide_gm_db"]
    assert values["pm_min_deg"] == values["tight_pm_deg"] < values["wide_pm_deg"]


def test_command_line_failures(tmp_path):
    write_three(tmp_path)
    (tmp_path / "loop_shunt_current.raw").unlink()
    result = run_measure("loopgain", tmp_path)
    assert result.returncode != 0 and not result.stdout and "loop_shunt_current.raw" in result.stderr

    (tmp_path / "loop_shunt_current.raw").write_bytes(b"not a raw file\n")
    result = run_measure("loopgain", tmp_path)
    assert result.returncode != 0 and not result.stdout and "does not parse" in result.stderr

    write_three(tmp_path)
    write_loop(tmp_path, "replica", poles(0.5, POLE))
    result = run_measure("loopgain", tmp_path)
    assert result.returncode != 0 and not result.stdout and "loop replica" in result.stderr

    write_three(tmp_path)
    other = FREQUENCY * 1.01
    write_raw(tmp_path / "loop_mirror_current.raw",
              {"frequency": other.astype(complex), "v(xdut.xbias.loop_mirror)": np.ones(len(other)) + 0j,
               "i(v.xdut.xbias.vloop_mirror)": np.ones(len(other)) + 0j}, plotname="AC Analysis")
    result = run_measure("loopgain", tmp_path)
    assert result.returncode != 0 and not result.stdout and "frequency grids" in result.stderr


# PROBE INSERTION AND NGSPICE

PLANT_LOOPS = {"gate": ([("G1g", 3)], "xg"), "load": ([("G1l", 3), ("Rll", 1)], "xl")}


def test_probes_in_bias_cell():
    text = bench.insert_probes((PROJECT / "cells" / "bias.spice").read_text())
    lines = [line.split(";")[0].split() for line in text.splitlines()]
    by_name = {words[0].lower(): words for words in lines if words}
    assert by_name["xrs"][1] == by_name["xcs"][1] == "loop_mirror"
    assert by_name["xmsh"][2] == "loop_shunt"
    assert by_name["xmn2"][2] == "loop_replica"
    assert by_name["vloop_mirror"][1:3] == ["loop_mirror", "iref_int"]
    assert by_name["iloop_shunt"][1:3] == ["0", "loop_shunt"]
    assert by_name["xmxc"][1] == "e" and by_name["xmn1"][1] == "n1"
    ends = [index for index, words in enumerate(lines) if words and words[0].lower() == ".ends"]
    assert all(index < ends[0] for index, words in enumerate(lines) if words and words[0].lower().startswith("vloop"))


def test_probe_insertion_refuses_a_changed_cell():
    text = (PROJECT / "cells" / "bias.spice").read_text()
    with pytest.raises(bench.BenchError, match="not on net"):
        bench.insert_probes(text.replace("XMsh vss e vb2", "XMsh vss vb2 vb2"))
    with pytest.raises(bench.BenchError, match="0 instances XMn2"):
        bench.insert_probes(text.replace("XMn2 ", "XMn3 "))
    with pytest.raises(bench.BenchError, match="2 definitions"):
        bench.insert_probes(text + text)
    with pytest.raises(bench.BenchError, match="0 definitions"):
        bench.insert_probes(text, cell="nokit")


def test_ngspice_three_pole_loop(tmp_path):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not installed"
    plant = (CASES / "three_pole_plant.spice").read_text()
    (tmp_path / "plant_probed.spice").write_text(bench.insert_probes(plant, "plant", PLANT_LOOPS))
    shutil.copy(CASES / "three_pole_loop.sp", tmp_path)
    run = subprocess.run([executable, "-b", "three_pole_loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    bench.check_log(run.stdout + run.stderr)

    result = run_measure("loopgain", tmp_path, "--loops", "gate,load", "--instance", "xdut")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    x = math.sqrt(2 ** (2 / 3) - 1)
    pole = 1 / (2 * math.pi * 1e-6)
    for loop in ("gate", "load"):
        assert values[f"{loop}_pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)
        assert values[f"{loop}_gm_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
        assert values[f"{loop}_crossover_hz"] == pytest.approx(x * pole, rel=1e-3)
        assert values[f"{loop}_gm_freq_hz"] == pytest.approx(math.sqrt(3) * pole, rel=1e-3)
