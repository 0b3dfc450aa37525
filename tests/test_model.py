import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import equations, netlist, parameters
from model.parameters import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = [1e6, 1e8, 1e9, 1e10]


# IDEAL CORE
# CG and CS devices with gm only, ideal cascodes, coupling capacitors of 1 mF, loads to AC ground,
# and MF and the pair present but switched off unless asked for.

def transistor(gm, nets, gmb=0.0, gds=0.0, sid=0.0, series=None):
    drain, gate, source = nets
    terminals = [net for net in (drain, gate, source)]
    # rows and columns in drain, gate, source order: i_d = gm vgs - gmb vs + gds vds
    matrix = [[gds, gm, -(gm + gmb + gds)],
              [0.0, 0.0, 0.0],
              [-gds, -gm, gm + gmb + gds]]
    group = {"model": "sg13_lv_nmos", "terminals": terminals, "conductance": matrix,
             "capacitance": [[0.0] * 3 for _ in range(3)]}
    device = {"ids": 1e-3, "gm": gm, "gmb": gmb, "gds": gds, "sid": sid, "nets": list(nets)}
    g2, g3 = series or (0.0, 0.0)
    device["series"] = {"variables": [[[gate, 1.0], [source, -1.0]]],
                        "coefficients": {"1": gm, "2": g2, "3": g3}}
    return group, device


def pair_series(gm_a, weights):
    return {"variables": [[["gate1", weights[0]], ["gate2", weights[1]]]],
            "coefficients": {"1": gm_a, "2": 0.0, "3": 0.0}}


def conductance(value, terminals, model="rppd"):
    return {"model": model, "terminals": terminals,
            "conductance": [[value, -value], [-value, value]],
            "capacitance": [[0.0, 0.0], [0.0, 0.0]]}


def capacitor(value, terminals):
    return {"model": "cap_cmim", "terminals": terminals,
            "conductance": [[0.0, 0.0], [0.0, 0.0]],
            "capacitance": [[value, -value], [-value, value]]}


def choke(terminal):
    # a short below 100 MHz and open from 1 GHz, as the RF choke is at the IM2 and RF frequencies
    real = [[[1e3]], [[1e3]], [[0.0]], [[0.0]]]
    zeros = [[[0.0]] for _ in FREQUENCIES]
    return {"terminals": [terminal], "frequency_hz": FREQUENCIES, "real": real, "imag": zeros}


def ideal_core(gm=0.02, rl=150.0, gm_cascode=0.05, gm_a=0.0, gm_f=0.0, temp_c=27.0,
               sid=None, series=None):
    sid = sid or {}
    series = series or {}
    devices = {}
    groups = {}
    layout = {
        "mcg": (gm, ("ncg", "vb1", "rfin")),
        "mc2": (gm_cascode, ("outp", "vb2", "ncg")),
        "mcs": (gm, ("ncs", "gcs", "vss")),
        "mc1": (gm_cascode, ("outn", "vb2", "ncs")),
        "mf": (gm_f, ("fbd", "fgate", "rfin")),
        "ma1": (gm_a, ("outp", "gate1", "src")),
        "ma2": (gm_a, ("outn", "gate2", "src")),
    }
    for name, (value, nets) in layout.items():
        groups[name], devices[name] = transistor(value, nets, sid=sid.get(name, 0.0),
                                                 series=series.get(name))
    groups["rl2"] = conductance(1 / rl, ["outp", "vdd"])
    groups["rl1"] = conductance(1 / rl, ["outn", "vdd"])
    groups["cc"] = capacitor(1e-3, ["rfin", "gcs"])
    groups["ca1"] = capacitor(1e-3, ["ncg", "gate1"])
    groups["ca2"] = capacitor(1e-3, ["ncs", "gate2"])
    groups["cf"] = capacitor(1e-3, ["outp", "fgate"])
    return {
        "corner": "ideal", "temp_c": temp_c, "vdd": 1.2, "frequency_hz": 1e9,
        "groups": groups, "devices": devices,
        "pair": {"differential": pair_series(gm_a, (1.0, -1.0)),
                 "common": pair_series(0.0, (0.5, 0.5))},
        "wiring": [], "ports": {"rfin_fixture": choke("rfin")},
        "ground": ["vss", "vdd", "vb1", "vb2", "vb3", "vb4", "fbd", "tail", "src"],
    }


# GAIN AND MATCH

def test_gain_without_pair_is_plain_cg_cs_gain():
    core = parameters.check(ideal_core())
    per_emf = equations.voltage_gain(core, 1e9) / 2      # matched, so v(rfin) is half the EMF
    assert abs(per_emf) == pytest.approx(equations.reference_gain(0.02, 0.0, 0.05, 150.0), rel=1e-9)
    assert abs(per_emf) == pytest.approx(0.02 * 150.0, rel=1e-9)


def test_pair_term_of_eq3_has_the_sign_of_our_drains():
    # the pair's drains sit on the outputs of the same phase as its gates, so its term subtracts
    core = ideal_core(gm_a=0.005)
    per_emf = abs(equations.voltage_gain(core, 1e9)) / 2
    assert per_emf == pytest.approx(0.02 * (1 - 0.005 / 0.05) * 150.0, rel=1e-9)


def test_match_without_feedback_is_one_over_gm():
    core = ideal_core()
    assert equations.input_admittance(core, 1e9) == pytest.approx(0.02, rel=1e-9)
    assert equations.s11_db(core, 1e9) < -100
    assert equations.matched_source_resistance(0.02, 0.0, 150.0) == pytest.approx(50.0)


def test_feedback_matches_as_eq1_says():
    gm, rl, gm_f = 0.03, 150.0, 0.002
    rs = equations.matched_source_resistance(gm, gm_f, rl)
    core = ideal_core(gm=gm, rl=rl, gm_f=gm_f)
    # MF's gate follows outp through the wide Cf, which is the reference's positive feedback
    assert 1 / equations.input_admittance(core, 1e9).real == pytest.approx(rs, rel=1e-6)


# NOISE

def test_noiseless_circuit_has_noise_factor_one():
    core = ideal_core(temp_c=-273.15)
    assert equations.noise_factor(core, 1e9) == pytest.approx(1.0, abs=1e-12)


def test_noise_factor_of_ideal_core_is_eq4():
    gm, rl, gamma = 0.02, 150.0, 2.0 / 3.0
    thermal = 4 * equations.BOLTZMANN * equations.T0 * gamma * gm
    core = ideal_core(gm=gm, rl=rl, temp_c=equations.T0 - 273.15,
                      sid={"mcg": thermal, "mcs": thermal})
    expected = equations.reference_noise_factor(gm, 0.0, rl, 50.0, gamma)
    assert equations.noise_factor(core, 1e9) == pytest.approx(expected, rel=1e-9)


def test_cg_device_noise_cancels_at_match():
    core = ideal_core(temp_c=-273.15, sid={"mcg": 1e-22})
    assert equations.noise_factor(core, 1e9) == pytest.approx(1.0, abs=1e-9)


# INTERCEPTS

def test_cubic_with_known_intercept():
    # y = 10 x - x^3: the fundamental and (3/4) x^3 meet at sqrt(40/3)
    assert equations.intercept_amplitude(10.0, -1.0) == pytest.approx(math.sqrt(40.0 / 3.0))
    assert equations.intercept_amplitude(10.0, 0.0) == math.inf


def test_iip3_of_cs_cubic_alone():
    gm, g3 = 0.02, -0.5
    core = ideal_core(gm=gm, series={"mcs": (0.0, g3)})
    result = equations.intermodulation(core, 1.00e9, 1.01e9)
    # vod = 2 gm RL vin and the CS cubic puts (3/4) g3 RL vin^3 on outn; vin is half the EMF
    vin = math.sqrt(8.0 / 3.0 * gm / abs(g3))
    assert result["iip3_dbm"] == pytest.approx(equations.available_dbm(2 * vin), abs=1e-6)


def test_equal_second_order_terms_cancel_in_the_difference():
    g2 = 0.1
    balanced = ideal_core(series={"mcg": (g2, 0.0), "mcs": (g2, 0.0)})
    assert equations.intermodulation(balanced, 1.00e9, 1.01e9)["iip2_dbm"] > 60
    lopsided = ideal_core(series={"mcg": (1.2 * g2, 0.0), "mcs": (g2, 0.0)})
    # vod2 = 0.2 g2 RL vin^2 against 2 gm RL vin; the choke's 1 kS leaves a trace of the
    # difference tone on rfin, worth about 0.002 dB here
    vin = 2 * 0.02 / (0.2 * g2)
    result = equations.intermodulation(lopsided, 1.00e9, 1.01e9)
    assert result["iip2_dbm"] == pytest.approx(equations.available_dbm(2 * vin), abs=0.01)


def test_branch_imbalance_lowers_iip2():
    core = ideal_core(series={"mcg": (0.1, 0.0), "mcs": (0.1, 0.0)})
    result = equations.intermodulation(core, 1.00e9, 1.01e9, imbalance=(1.01, 0.99))
    assert 0 < result["iip2_dbm"] < 100


# WORST OF SEVERAL

@pytest.mark.parametrize("values", [{"slow_hot": 4.1, "fast_hot": 4.6},
                                    {"fast_hot": 4.6, "slow_hot": 4.1}])
def test_worst_in_both_orders(values):
    assert equations.worst(values, "max") == ("fast_hot", 4.6)
    assert equations.worst(values, "min") == ("slow_hot", 4.1)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        equations.worst({}, "max")


# PARAMETER FILES

def test_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(ideal_core(), path)
    assert parameters.load(path)["devices"]["mcs"]["gm"] == 0.02


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(ModelError, match="not JSON"):
        parameters.load(CASES / "model_garbled.json")


def test_missing_key_fails(tmp_path):
    core = ideal_core()
    del core["devices"]["mcs"]["sid"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(core))
    with pytest.raises(ModelError, match="mcs has no sid"):
        parameters.load(path)


def test_wrong_matrix_size_fails():
    core = ideal_core()
    core["groups"]["rl1"]["conductance"] = [[1.0]]
    with pytest.raises(ModelError, match="rl1 conductance"):
        parameters.check(core)


def test_series_without_cube_fails():
    core = ideal_core()
    del core["devices"]["mcs"]["series"]["coefficients"]["3"]
    with pytest.raises(ModelError, match="third-order"):
        parameters.check(core)


def test_two_variable_series_forms_are_symmetric():
    series = {"variables": [[["a", 1.0]], [["b", 1.0]]],
              "coefficients": {"2,0": 1.0, "1,1": 0.4, "2,1": 0.9, "0,3": 0.3}}
    quadratic, cubic = equations.series_forms(series)
    assert quadratic.tolist() == [[1.0, 0.2], [0.2, 0.0]]
    x = [0.3, -0.7]
    # the forms give back the series' own terms
    assert x @ quadratic @ x == pytest.approx(0.09 + 0.4 * 0.3 * -0.7)
    assert float(np.einsum("ijk,i,j,k", cubic, x, x, x)) == pytest.approx(0.9 * 0.09 * -0.7 + 0.3 * -0.343)


def test_non_finite_value_fails():
    core = ideal_core()
    core["devices"]["mcg"]["gm"] = float("nan")
    with pytest.raises(ModelError, match="not a finite number"):
        parameters.check(core)


# NETLIST

def test_extracted_core_is_grouped_by_device():
    elements, wiring = netlist.read_rfcore((CASES / "model_rfcore.spice").read_text())
    groups = netlist.group_elements(elements)
    assert len(groups["mcg"].members) == 2          # one finger drawn each way round
    assert groups["mcs"].terminals == ["ncs", "gcs"]
    assert ("outp", "gate1", 1e-15) in [tuple(item) for item in wiring]
    assert "sg13_lv_nmos:outp" in groups            # a dummy on outp adds its junctions


def test_schematic_core_is_refused():
    with pytest.raises(ModelError, match="extracted"):
        netlist.read_rfcore((ROOT / "cells/rfcore.spice").read_text())


def test_mismatch_switched_off_on_kit_instances():
    text = netlist.without_mismatch("X1 d g s b sg13_lv_nmos w=1u l=0.13u\nR1 a b 1k\n")
    assert text.splitlines()[0].endswith("mm_ok=0")
    assert text.splitlines()[1] == "R1 a b 1k"


# THE BENCH

def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_with_failing_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")                # no device models, so ngspice fails
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "model_rfcore.spice"), SIGNOFF_CORNER="tt",
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert "gain_error_db" not in result.stdout
