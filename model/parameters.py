import json
import math
from pathlib import Path


class ModelError(Exception):
    pass


DEVICE_KEYS = ("ids", "gm", "gmb", "gds", "sid", "polynomial")
REQUIRED = ("corner", "temp_c", "vdd", "frequency_hz", "groups", "devices", "pair", "wiring",
            "ports", "ground")


def load(path):
    """Parameters written by the block benches; anything missing or malformed is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not JSON: {error}") from None
    check(parameters, path)
    return parameters


def check(parameters, origin="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{origin}: not a table of parameters")
    for key in REQUIRED:
        if key not in parameters:
            raise ModelError(f"{origin}: missing {key}")
    for name, group in parameters["groups"].items():
        terminals = group.get("terminals")
        if not terminals:
            raise ModelError(f"{origin}: group {name} has no terminals")
        for matrix in ("conductance", "capacitance"):
            rows = group.get(matrix)
            if (not isinstance(rows, list) or len(rows) != len(terminals)
                    or any(not isinstance(row, list) or len(row) != len(terminals) for row in rows)):
                raise ModelError(f"{origin}: group {name} {matrix} is not {len(terminals)} by "
                                 f"{len(terminals)}")
            finite(rows, f"{origin}: group {name} {matrix}")
    for name, device in parameters["devices"].items():
        for key in DEVICE_KEYS:
            if key not in device:
                raise ModelError(f"{origin}: device {name} has no {key}")
        finite([device[key] for key in DEVICE_KEYS], f"{origin}: device {name}")
        nets = device.get("nets")
        if not isinstance(nets, list) or len(nets) != 3 or not all(isinstance(net, str) for net in nets):
            raise ModelError(f"{origin}: device {name} needs its drain, gate and source nets")
        if len(device["polynomial"]) < 4:
            raise ModelError(f"{origin}: device {name} polynomial needs terms up to the cube")
    for key in ("differential", "common"):
        series = parameters["pair"].get(key)
        if not isinstance(series, list) or len(series) < 4:
            raise ModelError(f"{origin}: pair has no {key} series up to the cube")
        finite(series, f"{origin}: pair {key}")
    for port in parameters["ports"].values():
        frequency = port.get("frequency_hz")
        if not frequency or len(port.get("real", [])) != len(frequency):
            raise ModelError(f"{origin}: port table {port.get('terminals')} is incomplete")
    return parameters


def finite(values, label):
    if isinstance(values, list):
        for value in values:
            finite(value, label)
    elif not isinstance(values, (int, float)) or not math.isfinite(values):
        raise ModelError(f"{label}: {values!r} is not a finite number")


def save(parameters, path):
    check(parameters, path)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
