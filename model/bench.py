import json
import math
import os
import sys
from pathlib import Path

from . import blocks, equations, netlist, parameters
from .parameters import ModelError

TONES = (1.00e9, 1.01e9)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def characterise(folder, header, cells, fixture, voltages, corner, temp_c, vdd):
    """Block benches at the macro's operating point, gathered into one parameter file."""
    elements, wiring = netlist.read_rfcore(Path(cells).read_text())
    wiring += netlist.read_wiring((blocks.ROOT / "cells/divbalun.spice").read_text(), "divbalun")
    groups = netlist.group_elements(elements)
    missing = [name for name in netlist.DEVICES if name not in groups]
    if missing:
        raise ModelError(f"no devices found for {', '.join(missing)} in the extracted rfcore")

    admittances, operating, pair = blocks.element_benches(folder, header, groups, voltages)
    ports = blocks.port_benches(folder, header, cells, fixture, voltages)
    devices = {name: dict(operating[name], nets=list(netlist.DEVICES[name]))
               for name in netlist.DEVICES}
    result = {
        "corner": corner, "temp_c": temp_c, "vdd": vdd, "frequency_hz": blocks.FREQUENCY,
        "groups": admittances, "devices": devices,
        "pair": pair,
        "wiring": [list(item) for item in wiring], "ports": ports,
        "ground": list(blocks.AC_GROUND),
        "operating_point": voltages,
    }
    parameters.save(result, Path(folder) / "parameters.json")
    return result


def nets_to_probe(cells):
    elements, _ = netlist.read_rfcore(Path(cells).read_text())
    nets = set()
    for group in netlist.group_elements(elements).values():
        nets.update(group.terminals)
    return sorted(nets | {"outp", "outn", "rfin"})


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temp_c = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    fixture = blocks.ROOT / "benches/fixture.spice"
    nets = nets_to_probe(cells)

    # TRANSISTOR CIRCUIT
    voltages, gain_p, gain_n = blocks.macro_run(folder, header, cells, fixture, nets)
    transistor_gain = 20 * math.log10(abs(gain_p - gain_n))

    # A mismatch sample is compared with the same macro without mismatch: the model's devices
    # are nominal, and the sample enters only through its branch gains.
    imbalance = (1.0, 1.0)
    if sample:
        nominal_cells = folder / "cells_nominal.spice"
        nominal_cells.write_text(netlist.without_mismatch(Path(cells).read_text()))
        nominal_fixture = folder / "fixture_nominal.spice"
        nominal_fixture.write_text(netlist.without_mismatch(fixture.read_text()))
        voltages, nominal_p, nominal_n = blocks.macro_run(folder, header, nominal_cells,
                                                          nominal_fixture, nets, "macro_nominal")
        imbalance = (gain_p / nominal_p, gain_n / nominal_n)
        cells, fixture = nominal_cells, nominal_fixture

    # MODEL
    model = characterise(folder, header, cells, fixture, voltages, corner, temp_c, vdd)
    model_gain = equations.gain_db(model, blocks.FREQUENCY)
    linearity = equations.intermodulation(model, *TONES, imbalance=imbalance)
    reference = equations.reference_estimates(model)
    figures = {
        "reference_gain_db": reference["gain_db"],
        "reference_nf_db": reference["nf_db"],
        "reference_match_ohm": reference["match_ohm"],
        "transistor_gain_db": transistor_gain,
        "model_gain_db": model_gain,
        "model_s11_db": equations.s11_db(model, blocks.FREQUENCY),
        "model_nf_db": equations.noise_figure_db(model, blocks.FREQUENCY),
        "model_iip3_dbm": linearity["iip3_dbm"],
        "model_iip3_lower_dbm": linearity["iip3_lower_dbm"],
        "iip2_dbm": linearity["iip2_dbm"],
        "branch_imbalance_db": 20 * math.log10(abs(imbalance[0] / imbalance[1])),
    }
    if not sample:
        figures["gain_error_db"] = abs(model_gain - transistor_gain)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    record = dict(figures, imbalance_p=[imbalance[0].real, imbalance[0].imag] if sample else [1, 0],
                  imbalance_n=[imbalance[1].real, imbalance[1].imag] if sample else [1, 0],
                  seed=os.environ.get("SIGNOFF_SEED") or None)
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
