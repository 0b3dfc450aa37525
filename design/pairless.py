#!/usr/bin/env python3
"""Two-tone run at tt with and without the weak-inversion pair, on the schematic of rfcore."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPY = ROOT / "build/pairless"
COMMAND = ["signoff", "sim", "signoff/divbalun.toml", "twotone", "--corner", "tt"]
SHOWN = ["gain_db", "iip3_dbm", "iip3_hi_dbm", "im3_lo_dbc"]


def twotone(folder):
    result = subprocess.run(COMMAND, cwd=folder, capture_output=True, text=True, timeout=1800)
    line = next((item for item in result.stdout.splitlines() if item.startswith("twotone tt:")), "")
    values = {key: float(value) for key, value in re.findall(r"(\w+)=([-0-9.e+]+)", line)}
    missing = [name for name in SHOWN if name not in values]
    if missing:
        sys.exit(f"twotone in {folder} printed no {', '.join(missing)}:\n{result.stdout[-2000:]}")
    return values


def copy(folder, patched):
    # copy what git tracks, as a clone would have it, on the schematic of rfcore
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    config = folder / "signoff/divbalun.toml"
    text, count = re.subn(r'\[\[cell\]\]\nname = "rfcore"\nlayout = "[^"]*"\n', "", config.read_text())
    if count != 1:
        sys.exit("signoff/divbalun.toml holds no single layout key for rfcore")
    config.write_text(text)
    if patched:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "design/pairless.patch")], cwd=folder, check=True)
    return folder


def main():
    with_pair = twotone(copy(COPY / "with", False))
    without_pair = twotone(copy(COPY / "without", True))
    print(f"{'figure':14s} {'with pair':>10s} {'without':>10s} {'change':>8s}")
    for name in SHOWN:
        print(f"{name:14s} {with_pair[name]:10.2f} {without_pair[name]:10.2f} {with_pair[name] - without_pair[name]:+8.2f}")


if __name__ == "__main__":
    main()
