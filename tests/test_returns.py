import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout import returns

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ".subckt rfcore rfin outp outn vb1 vb2 vb3 vb4 fbd tail gstep gstep_b\n+ vdd vss\n.ends rfcore\n"
STRAP = {"layer": "Metal2", "length_um": 20.0, "width_um": 4.0}
STACK = [{"via": "Via1", "cuts": 50}, {"via": "TopVia2", "cuts": 4}]


def test_strap_of_known_squares():
    assert returns.resistance([STRAP]) == pytest.approx(5 * 0.103, rel=1e-6)
    assert returns.resistance([{"layer": "TopMetal2", "length_um": 75.0, "width_um": 15.0}]) == pytest.approx(0.075, rel=1e-6)
    assert returns.resistance([{"layer": "Metal1", "length_um": 3.0, "width_um": 1.0}]) == pytest.approx(0.405, rel=1e-6)


def test_vias_in_parallel_divide():
    assert returns.resistance([{"via": "Via2", "cuts": 1}]) == pytest.approx(20.0)
    assert returns.resistance([{"via": "Via2", "cuts": 80}]) == pytest.approx(0.25)
    assert returns.resistance([{"via": "TopVia1", "cuts": 8}]) == pytest.approx(0.5)
    assert returns.resistance([STRAP, *STACK]) == pytest.approx(0.515 + 0.4 + 0.55)


def write_case(folder, records=None, netlist=NETLIST):
    gds = folder / "rfcore.gds"
    gds.write_bytes(b"layout")
    paths = {name: {"net": "vss" if name == "vss" else "vdd", "parts": [STRAP, *STACK]} for name in returns.PATHS}
    records = records or {"written_by": "test", "gds": gds.name,
                          "gds_sha256": hashlib.sha256(b"layout").hexdigest(), "paths": paths}
    path = folder / "rfcore.returns.json"
    path.write_text(records if isinstance(records, str) else json.dumps(records))
    (folder / "cells.spice").write_text(netlist)
    return path


def run(path, folder, netlist=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    return subprocess.run([sys.executable, "layout/returns.py", str(path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_prints_each_path(tmp_path):
    result = run(write_case(tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {f"{name}_ohm" for name in returns.PATHS}
    assert all(float(value) == pytest.approx(1.465, abs=1e-4) for value in figures.values())


@pytest.mark.parametrize("text", ["{\"paths\": {\"vss\": [", "[]", "{\"paths\": {}}"])
def test_garbled_records_fail(tmp_path, text):
    result = run(write_case(tmp_path, records=text), tmp_path)
    assert result.returncode != 0 and "returns:" in result.stderr


def test_missing_records_fail(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path / "elsewhere.json", tmp_path)
    assert result.returncode != 0


@pytest.mark.parametrize("bad", [{"layer": "Metal2", "length_um": float("nan"), "width_um": 4.0},
                                 {"layer": "Metal2", "length_um": 20.0, "width_um": float("inf")},
                                 {"layer": "Metal2", "length_um": 20.0, "width_um": 0.0},
                                 {"via": "Via1", "cuts": 0},
                                 {"layer": "Poly", "length_um": 1.0, "width_um": 1.0}])
def test_bad_parts_fail(tmp_path, bad):
    path = write_case(tmp_path)
    records = json.loads(path.read_text())
    records["paths"]["vdd_rl1"]["parts"].append(bad)
    path.write_text(json.dumps(records))
    assert run(path, tmp_path).returncode != 0


def test_layout_changed_since_the_records_fail(tmp_path):
    path = write_case(tmp_path)
    (tmp_path / "rfcore.gds").write_bytes(b"another layout")
    assert run(path, tmp_path).returncode != 0


def test_net_missing_from_the_netlist_fails(tmp_path):
    path = write_case(tmp_path, netlist=NETLIST.replace("+ vdd vss", "+ vss"))
    result = run(path, tmp_path)
    assert result.returncode != 0 and "vdd" in result.stderr


def test_no_netlist_fails(tmp_path):
    assert run(write_case(tmp_path), tmp_path, netlist=False).returncode != 0
