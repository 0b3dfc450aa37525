import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import netlist
from .parameters import ModelError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1e9               # small-signal characterisation and the gain comparison
SWEEP_SPAN = 0.04             # DC sweeps about the bias, for the second and third orders
SWEEP_STEP = 0.002            # one-dimensional sweeps of the pair
GRID_STEP = 0.01              # two-dimensional sweeps of the devices
SWEEP_ORDER = 5
GRID_ORDER = 4

# Each device's current is a series in two terminal voltages, each taken against a third
# terminal: where the signal enters the device, and its drain (MF's source, since its drain is
# held). A source-driven device is swept at its source and drain, so that a moving gate counts
# as the same move of both against the gate; only VBS is then approximate.
VARIABLES = {
    "mcg": ("s", "d", "g"),
    "mc2": ("s", "d", "g"),
    "mcs": ("g", "d", "s"),
    "mc1": ("s", "d", "g"),
    "mf": ("g", "s", "d"),
}

# nets the bench holds at AC ground, with the reason in doc/model.md
AC_GROUND = ("vss", "vdd", "vb3", "vb4", "fbd", "tail", "gstep", "gstep_b")

FIXTURE = """\
* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vlo lo 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=0
Vpd pd_drive 0 0
Ven en_drive 0 {vdd}
Vgstep gstep_drive 0 {low_gain * vdd}
Vgstep_b gstep_b_drive 0 {(1 - low_gain) * vdd}
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k
"""

MACRO = """\
divbalun model macro run
.include {header}
.include {netlist}
.include {root}/cells/divbalun.spice
.include {fixture}

{supplies}
* SOURCE PORT
Vsource source 0 dc 0 ac 2
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

.control
set num_threads=1
op
{prints}
ac lin 1 {frequency} {frequency}
let gain_p = v(outp) / v(rfin)
let gain_n = v(outn) / v(rfin)
print real(gain_p) imag(gain_p) real(gain_n) imag(gain_n)
.endc
.end
"""

LINES = """\
divbalun model port and line admittances
.include {header}
.include {netlist}
.include {fixture}

{supplies}
* RFIN PORT
Vport rfport 0 dc 0 ac 0
Xchoke rfport 0 choke
Xpad rfport vdd 0 rfpad

* MIXER
Vmixp mixp 0 dc {outp} ac 0
Vmixn mixn 0 dc {outn} ac 0
Xmixer mixp mixn lo 0 mixer

* BIAS LINES WITHOUT RFCORE
Xbias iref_int vb1 vb2 vb3 vb4 pd vdd 0 bias
Xpowerdown iref iref_int vb1 vb2 vb3 vb4 tail fbd pd en gstep_b vdd 0 powerdown
Xreference iref vref reference
Ivb1 0 vb1 dc 0 ac 0
Ivb2 0 vb2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter @vport[acmag] = 1
alter @vmixp[acmag] = 1
alter @ivb1[acmag] = 1
ac dec 20 1e6 10e9
wrdata lines_first.txt i(vport) i(vmixp) i(vmixn) v(vb1) v(vb2)
alter @vport[acmag] = 0
alter @vmixp[acmag] = 0
alter @ivb1[acmag] = 0
alter @vmixn[acmag] = 1
alter @ivb2[acmag] = 1
ac dec 20 1e6 10e9
wrdata lines_second.txt i(vmixp) i(vmixn) v(vb1) v(vb2)
.endc
.end
"""


# RUNNING NGSPICE

def run_deck(folder, name, text):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    # The extracted resistor bodies are nets that only capacitance reaches, and at some mismatch
    # samples their operating point is singular, so every node gets 1 Tohm to ground.
    title, rest = text.split("\n", 1)
    deck.write_text(f"{title}\n.option rshunt=1e12\n{rest}")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists():
        shutil.copy(init, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1200)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^(Error|.*no simulations run|.*simulation\(s\) aborted|"
                       r".*Timestep too small|.*singular matrix)", result.stdout + result.stderr,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise ModelError(f"ngspice failed on {deck} (see {name}.log): "
                         f"{failed.group(0) if failed else result.returncode}")
    return result.stdout


def printed(output, names):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"ngspice printed no value for {', '.join(missing[:5])}")
    return {name: values[name.lower()] for name in names}


def table(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.size == 0:
        raise ModelError(f"{path} holds no data")
    return rows


# MACRO

def probe(net):
    if net in netlist.PORT_PROBES:
        return netlist.PORT_PROBES[net]
    return f"xdut.xrfcore.{netlist.inverse_net(net)}"


def macro_run(folder, header, cells, fixture, nets, name="macro"):
    """Node voltages of the macro at its own operating point, and its branch gains at 1 GHz."""
    probes = {net: probe(net) for net in nets}
    prints = "\n".join(f"print v({path})" for path in probes.values())
    text = MACRO.format(header=header, netlist=cells, root=ROOT, fixture=fixture,
                        supplies=FIXTURE, prints=prints, frequency=FREQUENCY)
    output = run_deck(folder, name, text)
    values = printed(output, [f"v({path})" for path in probes.values()]
                     + ["real(gain_p)", "imag(gain_p)", "real(gain_n)", "imag(gain_n)"])
    voltages = {net: values[f"v({path})"] for net, path in probes.items()}
    gain_p = complex(values["real(gain_p)"], values["imag(gain_p)"])
    gain_n = complex(values["real(gain_n)"], values["imag(gain_n)"])
    return voltages, gain_p, gain_n


# ELEMENT BENCHES

def node(group, net):
    return "0" if net == netlist.GROUND else f"{group}_{net}"


def group_lines(group, voltages, swept=None):
    """One element group on its own terminal sources; swept maps a net to its sweep source."""
    swept = swept or {}
    lines = [f"* {group.name.upper()}"]
    for net in group.terminals:
        control = swept.get(net)
        base = f"{node(group.name, net)}_base" if control else "0"
        lines.append(f"V{group.name}_{net} {node(group.name, net)} {base} "
                     f"dc {voltages[net]:.9g} ac 0")
        if control:
            lines.append(f"E{group.name}_{net} {base} 0 {control} 0 1")
    for index, element in enumerate(group.members):
        nets = [node(group.name, net) if net in group.terminals else "0" for net in element.nets]
        extra = " mm_ok=0" if element.model in netlist.MISMATCHED_MODELS and "mm_ok" not in element.parameters else ""
        lines.append(f"X{group.name}_{index} {' '.join(nets)} {element.model} "
                     f"{element.parameters}{extra}")
    return lines


def safe(name):
    return re.sub(r"[^a-z0-9]", "_", name.lower())


def element_benches(folder, header, groups, voltages):
    """Admittance matrices at 1 GHz, operating values and DC sweeps of every element group."""
    groups = {safe(name): group for name, group in groups.items()}
    for name, group in groups.items():
        group.name = name
    devices = {name: group for name, group in groups.items() if name in netlist.DEVICES}

    lines = ["divbalun model element benches", f".include {header}", "Vsweep sweep 0 dc 0",
             "Vsecond second 0 dc 0", "Vcommon common 0 dc 0", ""]
    for name, group in groups.items():
        swept = {}
        if name in VARIABLES:
            nets = dict(zip("dgs", netlist.DEVICES[name]))
            first, second, _ = VARIABLES[name]
            swept = {nets[first]: "sweep", nets[second]: "second"}
        lines += group_lines(group, voltages, swept)
        lines.append("")

    # the pair on its own, driven differentially for its odd terms
    pair = netlist.Group("pair", "pair", ["outp", "gate1", "outn", "gate2", "src", "tail"])
    pair.members = devices["ma1"].members + devices["ma2"].members + [
        element for group in groups.values() if group.model == "rppd"
        and set(group.terminals) == {"src", "tail"} for element in group.members]
    lines.append("* PAIR")
    for net in pair.terminals:
        if net == "src":
            continue
        differential = {"gate1": 0.5, "gate2": -0.5}.get(net, 0.0)
        common = 1.0 if net in ("gate1", "gate2") else 0.0
        lines.append(f"Vpair_{net} pair_{net} pair_{net}_base dc {voltages[net]:.9g}")
        lines.append(f"Bpair_{net} pair_{net}_base 0 v = {differential:g} * v(sweep) "
                     f"+ {common:g} * v(common)")
    for index, element in enumerate(pair.members):
        nets = [f"pair_{net}" if net != netlist.GROUND else "0" for net in element.nets]
        extra = " mm_ok=0" if element.model in netlist.MISMATCHED_MODELS and "mm_ok" not in element.parameters else ""
        lines.append(f"Xpair_{index} {' '.join(nets)} {element.model} {element.parameters}{extra}")
    lines.append("")

    sources = [f"v{name}_{net}" for name, group in groups.items() for net in group.terminals]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    variables = ("ids", "gm", "gmb", "gds", "sid")
    names = []
    for name, group in devices.items():
        for index, element in enumerate(group.members):
            for variable in variables:
                vector = f"@n.x{name}_{index}.n{element.model}[{variable}]"
                names.append(vector)
                lines.append(f"print {vector}")
    for position in range(3):
        for name, group in groups.items():
            for index, net in enumerate(group.terminals):
                lines.append(f"alter @v{name}_{net}[acmag] = {1 if index == position else 0}")
        lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        lines.append(f"wrdata elements_{position}.txt " + " ".join(f"i({source})" for source in sources))
    drains = [f"i(v{name}_{netlist.DEVICES[name][0]})" for name in VARIABLES]
    lines.append(f"dc Vsweep {-SWEEP_SPAN} {SWEEP_SPAN} {GRID_STEP} "
                 f"Vsecond {-SWEEP_SPAN} {SWEEP_SPAN} {GRID_STEP}")
    lines.append("wrdata grid.txt v(second) " + " ".join(drains))
    lines.append(f"dc Vsweep {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}")
    lines.append("wrdata sweeps.txt i(vpair_outp) i(vpair_outn)")
    lines.append(f"dc Vcommon {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}")
    lines.append("wrdata common.txt i(vpair_outp) i(vpair_outn)")
    lines += [".endc", ".end", ""]
    output = run_deck(folder, "elements", "\n".join(lines))
    values = printed(output, names)

    # admittance matrices, Y = -I of each terminal source (ngspice counts current into its + node)
    columns = [table(Path(folder) / f"elements_{position}.txt") for position in range(3)]
    omega = 2 * np.pi * FREQUENCY
    result = {}
    offset = 0
    for name, group in groups.items():
        size = len(group.terminals)
        matrix = np.zeros((size, size), dtype=complex)
        for position in range(size):
            row = columns[position][0]
            for index in range(size):
                column = 1 + 2 * (offset + index)
                matrix[index, position] = -complex(row[column], row[column + 1])
        offset += size
        result[name] = {"model": group.model, "terminals": group.terminals,
                        "conductance": matrix.real.tolist(),
                        "capacitance": (matrix.imag / omega).tolist()}

    # operating values, summed over the fingers
    operating = {}
    for name, group in devices.items():
        operating[name] = {variable: sum(values[f"@n.x{name}_{index}.n{element.model}[{variable}]"]
                                         for index, element in enumerate(group.members))
                           for variable in variables}

    # series about the bias; ngspice counts the drain current into the source's + node
    grid = table(Path(folder) / "grid.txt")
    first, second = grid[:, 0], grid[:, 1]
    for column, name in enumerate(VARIABLES):
        nets = dict(zip("dgs", netlist.DEVICES[name]))
        terminal_1, terminal_2, reference = (nets[key] for key in VARIABLES[name])
        operating[name]["series"] = {
            "variables": [[[terminal_1, 1.0], [reference, -1.0]],
                          [[terminal_2, 1.0], [reference, -1.0]]],
            "coefficients": taylor_2d(first, second, -grid[:, 2 + column]),
        }
    sweeps = table(Path(folder) / "sweeps.txt")
    common = table(Path(folder) / "common.txt")
    pair = {
        "differential": {"variables": [[["gate1", 1.0], ["gate2", -1.0]]],
                         "coefficients": taylor(sweeps[:, 0], -(sweeps[:, 1] - sweeps[:, 2]))},
        "common": {"variables": [[["gate1", 0.5], ["gate2", 0.5]]],
                   "coefficients": taylor(common[:, 0], -(common[:, 1] + common[:, 2]))},
    }
    return result, operating, pair


def taylor(change, current):
    """Second- and third-order coefficients of the current about the bias, by least squares."""
    coefficients = np.polynomial.polynomial.polyfit(change, current, SWEEP_ORDER)
    return {"1": float(coefficients[1]), "2": float(coefficients[2]), "3": float(coefficients[3])}


def taylor_2d(first, second, current):
    """Coefficients of first^i second^j up to the third order, from a fit of GRID_ORDER."""
    powers = [(i, j) for i in range(GRID_ORDER + 1) for j in range(GRID_ORDER + 1 - i)]
    basis = np.column_stack([first ** i * second ** j for i, j in powers])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return {f"{i},{j}": float(value) for (i, j), value in zip(powers, coefficients)
            if 1 <= i + j <= 3}


# PORTS AND LINES

def port_benches(folder, header, cells, fixture, voltages):
    text = LINES.format(header=header, netlist=cells, fixture=fixture, supplies=FIXTURE,
                        outp=voltages["outp"], outn=voltages["outn"])
    run_deck(folder, "lines", text)
    first = table(Path(folder) / "lines_first.txt")
    second = table(Path(folder) / "lines_second.txt")
    frequency = first[:, 0]

    def complex_column(rows, index):
        return rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]

    rfin = -complex_column(first, 0)
    mixer = np.zeros((len(frequency), 2, 2), dtype=complex)
    mixer[:, 0, 0] = -complex_column(first, 1)
    mixer[:, 1, 0] = -complex_column(first, 2)
    mixer[:, 0, 1] = -complex_column(second, 0)
    mixer[:, 1, 1] = -complex_column(second, 1)
    impedance = np.zeros((len(frequency), 2, 2), dtype=complex)
    impedance[:, 0, 0] = complex_column(first, 3)
    impedance[:, 1, 0] = complex_column(first, 4)
    impedance[:, 0, 1] = complex_column(second, 2)
    impedance[:, 1, 1] = complex_column(second, 3)
    lines = np.linalg.inv(impedance)

    def port(terminals, matrices):
        matrices = np.asarray(matrices).reshape(len(frequency), len(terminals), len(terminals))
        return {"terminals": terminals, "frequency_hz": frequency.tolist(),
                "real": matrices.real.tolist(), "imag": matrices.imag.tolist()}

    return {"rfin_fixture": port(["rfin"], rfin),
            "mixer": port(["outp", "outn"], mixer),
            "bias_lines": port(["vb1", "vb2"], lines)}
