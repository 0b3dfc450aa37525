import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

# WORST-CASE SHEET AND VIA RESISTANCE
# From the high-resistance variants (hrhc, hrlc) of the kit's Magic extraction rules,
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech: the "resist" lines in milliohm per
# square and the "contact" lines in milliohm per cut, where via5 is TopVia1 and via6 TopVia2.
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.015}
CUT = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}
PATHS = ("vss", "vdd_rl1", "vdd_rl2", "vdd_shunt1", "vdd_shunt2")
CELL = "rfcore"
RECORDS = "build/gds/rfcore.returns.json"


class RecordError(Exception):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{what} is {value!r}, not a finite number")
    return float(value)


def resistance(parts):
    """Series sum of straps (squares at the sheet resistance) and via arrays (cuts in parallel)."""
    if not isinstance(parts, list) or not parts:
        raise RecordError("a path holds no strap or via")
    total = 0.0
    for part in parts:
        if not isinstance(part, dict):
            raise RecordError(f"{part!r} is no strap or via")
        if "via" in part:
            if part["via"] not in CUT:
                raise RecordError(f"unknown via {part['via']!r}")
            cuts = part.get("cuts")
            if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
                raise RecordError(f"{part['via']} has {cuts!r} cuts")
            total += CUT[part["via"]] / cuts
        else:
            if part.get("layer") not in SHEET:
                raise RecordError(f"unknown layer {part.get('layer')!r}")
            length = finite(part.get("length_um"), f"the length of a {part['layer']} strap")
            width = finite(part.get("width_um"), f"the width of a {part['layer']} strap")
            if length < 0 or width <= 0:
                raise RecordError(f"a {part['layer']} strap is {length} um long and {width} um wide")
            total += SHEET[part["layer"]] * length / width
    return total


def ports(netlist, cell):
    """Ports of a subcircuit in a SPICE netlist, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise RecordError(f"the netlist holds no subcircuit {cell}")
    return {word.lower() for word in found.group(1).split() if "=" not in word}


def load(path):
    try:
        records = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path} can't be read ({error})")
    if not isinstance(records, dict) or not isinstance(records.get("paths"), dict):
        raise RecordError(f"{path} holds no paths")
    missing = [name for name in PATHS if name not in records["paths"]]
    if missing:
        raise RecordError(f"{path} lacks the paths {' '.join(missing)}")

    # the records must describe the layout that was extracted
    gds = Path(path).parent / str(records.get("gds"))
    try:
        digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    except OSError as error:
        raise RecordError(f"the layout of the records can't be read ({error})")
    if digest != records.get("gds_sha256"):
        raise RecordError(f"{path} was not written with {gds}")
    return records


def main(arguments):
    path = arguments[0] if arguments else RECORDS
    try:
        records = load(path)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise RecordError("SIGNOFF_NETLIST is not set")
        try:
            nets = ports(Path(netlist).read_text(), CELL)
        except OSError as error:
            raise RecordError(f"the netlist can't be read ({error})")
        figures = {}
        for name in PATHS:
            entry = records["paths"][name]
            net = entry.get("net") if isinstance(entry, dict) else None
            if not isinstance(net, str) or net.lower() not in nets:
                raise RecordError(f"path {name} is on {net!r}, which is no port of {CELL} in {netlist}")
            figures[name] = resistance(entry.get("parts"))
    except RecordError as error:
        print(f"returns: {error}", file=sys.stderr)
        return 1
    for name, ohm in figures.items():
        print(f"{name}_ohm = {ohm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
