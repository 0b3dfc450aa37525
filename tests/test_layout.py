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
