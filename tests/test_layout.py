import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the kit's PCells need the klayout module, which $PYTHON_EXE has
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")
TOP_CELLS = "import sys, gdstk; print(' '.join(cell.name for cell in gdstk.read_gds(sys.argv[1]).top_level()))"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    target = tmp_path_factory.mktemp("gds") / "rfcore.gds"
    run = subprocess.run([LAYOUT_PYTHON, "layout/rfcore.py", str(target)], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    return target


def test_one_top_cell(built):
    try:
        import gdstk
    except ImportError:
        read = subprocess.run([LAYOUT_PYTHON, "-c", TOP_CELLS, str(built)], capture_output=True, text=True, timeout=120)
        assert read.returncode == 0, read.stderr
        names = read.stdout.split()
    else:
        names = [cell.name for cell in gdstk.read_gds(str(built)).top_level()]
    assert names == ["rfcore"]


def test_return_records_beside_the_layout(built):
    records = json.loads(built.with_suffix(".returns.json").read_text())
    assert next(iter(records)) == "written_by"
    assert records["written_by"] == "layout/rfcore.py"
    assert set(records["paths"]) == {"vss", "vdd_rl1", "vdd_rl2", "vdd_shunt1", "vdd_shunt2"}


# WIDE-LINE SPACING
# The kit's main deck, which the sign-off runs, reports no wide-line spacing between two separate
# shapes (signoff/pending, wide_line_space), so layout/wide_space.drc checks rfcore for it.
WIDE_RULES = ["M1.e", "M1.f"] + [f"M{n}.{kind}" for n in range(2, 6) for kind in "ef"] + ["TM2.bR"]


def wide_space(gds):
    run = subprocess.run(["klayout", "-b", "-r", "layout/wide_space.drc", "-rd", f"input={gds}"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    markers = {line.split(":")[0]: int(line.split()[1]) for line in run.stdout.splitlines()
               if line.split(":")[0] in WIDE_RULES}
    assert sorted(markers) == sorted(WIDE_RULES), run.stdout + run.stderr
    return run, markers


def test_wide_line_space(built):
    run, markers = wide_space(built)
    assert run.returncode == 0 and "WIDE SPACE PASS rfcore" in run.stdout, run.stdout + run.stderr
    assert not any(markers.values())


def test_wide_line_space_sees_the_vss_port_beside_rfin(tmp_path):
    # a copy of the layout script with the vss port 2.1 um from the rfin strap
    script = tmp_path / "rfcore.py"
    shutil.copy(ROOT / "layout/rfcore.py", script)
    patch = subprocess.run(["patch", "-s", str(script), str(ROOT / "tests/cases/vss_port_beside_rfin.patch")],
                           capture_output=True, text=True, timeout=60)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    gds = tmp_path / "rfcore.gds"
    build = subprocess.run([LAYOUT_PYTHON, str(script), str(gds)], cwd=ROOT, capture_output=True, text=True,
                           timeout=600)
    assert build.returncode == 0, build.stderr
    run, markers = wide_space(gds)
    assert run.returncode != 0
    assert markers == {rule: int(rule == "TM2.bR") for rule in WIDE_RULES}
    assert "at 10.93,30.2" in run.stdout
