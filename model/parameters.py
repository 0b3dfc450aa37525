import json
import math
from pathlib import Path


class ModelError(Exception):
    pass


DEVICE_KEYS = ("ids", "gm", "gmb", "gds", "sid")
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
        if "series" in device:
            check_series(device["series"], f"{origin}: device {name} series")
    for key in ("differential", "common"):
        if key not in parameters["pair"]:
            raise ModelError(f"{origin}: pair has no {key} series")
        check_series(parameters["pair"][key], f"{origin}: pair {key} series")
    for port in parameters["ports"].values():
        frequency = port.get("frequency_hz")
        if not frequency or len(port.get("real", [])) != len(frequency):
            raise ModelError(f"{origin}: port table {port.get('terminals')} is incomplete")
    return parameters


def check_series(series, label):
    """A current series: its variables (weighted sums of nets) and coefficients by powers."""
    variables = series.get("variables") if isinstance(series, dict) else None
    coefficients = series.get("coefficients") if isinstance(series, dict) else None
    if not variables or not isinstance(coefficients, dict):
        raise ModelError(f"{label}: needs variables and coefficients")
    for variable in variables:
        if not variable or any(not isinstance(term, list) or len(term) != 2
                               or not isinstance(term[0], str) for term in variable):
            raise ModelError(f"{label}: a variable is not a list of [net, weight]")
        finite([term[1] for term in variable], label)
    for key, value in coefficients.items():
        powers = key.split(",")
        if len(powers) != len(variables) or not all(power.isdigit() for power in powers):
            raise ModelError(f"{label}: coefficient {key!r} does not name a power of each variable")
        finite(value, label)
    orders = {sum(int(power) for power in key.split(",")) for key in coefficients}
    if not {2, 3} <= orders:
        raise ModelError(f"{label}: needs second- and third-order terms")


def finite(values, label):
    if isinstance(values, list):
        for value in values:
            finite(value, label)
    elif not isinstance(values, (int, float)) or not math.isfinite(values):
        raise ModelError(f"{label}: {values!r} is not a finite number")


def save(parameters, path):
    check(parameters, path)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
