import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np


def raw_bytes(vectors, plotname="Transient Analysis", binary=True, title="synthetic"):
    """One plot in the ngspice raw layout; the first vector is the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    complex_data = any(np.iscomplexobj(column) for column in columns)
    kinds = {"time": "time", "frequency": "frequency"}

    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    table = np.column_stack(columns).astype(complex if complex_data else float)
    if binary:
        if complex_data:
            table = np.stack([table.real, table.imag], axis=2)
        return header + table.astype("<f8").tobytes()

    body = []
    for index, row in enumerate(table):
        text = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}" for value in row]
        body.append(f" {index}\t" + "\n\t".join(text) + "\n\n")
    return header + "".join(body).encode("ascii")


def write_raw(path, vectors, **options):
    with open(path, "wb") as stream:
        stream.write(raw_bytes(vectors, **options))


# RUNNING THE TOOLS

PROJECT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parent


def run_measure(module, folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *options], cwd=PROJECT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line '{line}'"
        values[name] = float(value)
    return values


def run_ngspice(deck, folder):
    """Run a deck from tests/cases in folder; a missing ngspice fails the test."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not installed"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", str(CASES / deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
