import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# BREAK POINTS
# Each loop is broken where its signal passes through one branch only, so the probe opens the
# whole loop and nothing else.
# mirror: iref_int reaches vb1 only through Rs and Cs. vb1 returns to iref_int both through Mmr
#   and through Mt1, Mpf and the vb2 shunt into the Mcr gate, so a break at the Mmr gate would
#   leave the second path closed.
# shunt: e drives only the Msh gate, while vb2 reaches e through Mxc and through the mirror.
# replica: n1 drives only the Mn2 gate, while vb4 also feeds the pair and Mar.
# Each entry holds the pins moved onto the probe (instance, node position) and the driving net.
LOOPS = {
    "mirror": ([("XRs", 1), ("XCs", 1)], "iref_int"),
    "shunt": ([("XMsh", 2)], "e"),
    "replica": ([("XMn2", 2)], "n1"),
}
CELL = "bias"
INSTANCE = "xdut.xbias"

SWEEP = "dec 50 1e3 100e9"

# printed with the margins, so the run can be set beside the operating bench
OPERATING = {
    "vb1_v": "v(xdut.vb1)",
    "vb2_v": "v(xdut.vb2)",
    "vb4_v": "v(xdut.vb4)",
    "iref_int_v": "v(xdut.iref_int)",
    "outp_dc_v": "v(outp)",
    "outn_dc_v": "v(outn)",
}


class BenchError(Exception):
    pass


# NETLIST WITH PROBES

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def insert_probes(text, cell=CELL, loops=LOOPS):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"netlist holds {len(starts)} definitions of subcircuit {cell}, expected one")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise BenchError(f"subcircuit {cell} has no .ends")
    end = ends[0]

    body = lines[start + 1:end]
    probes = []
    for loop, (pins, net) in loops.items():
        side = f"loop_{loop}"
        for instance, pin in pins:
            found = [index for index, line in enumerate(body)
                     if line.split() and line.split()[0].lower() == instance.lower()]
            if len(found) != 1:
                raise BenchError(f"{cell} holds {len(found)} instances {instance}, expected one")
            words = body[found[0]].split()
            if len(words) <= pin or words[pin].lower() != net.lower():
                raise BenchError(f"{instance} pin {pin} is not on net {net}: '{body[found[0]]}'")
            words[pin] = side
            body[found[0]] = " ".join(words)
        # 0 V source from the driving net to the moved pins, current into the moved side
        probes.append(f"Vloop_{loop} {side} {net} dc 0 ac 0")
        probes.append(f"Iloop_{loop} 0 {side} dc 0 ac 0")
    return "\n".join(lines[:start + 1] + body + probes + lines[end:]) + "\n"


# DECK

def deck(header, netlist):
    saves = []
    runs = []
    for loop, (pins, net) in LOOPS.items():
        source = f"v.{INSTANCE}.vloop_{loop}"
        current = f"i.{INSTANCE}.iloop_{loop}"
        vectors = f"v({INSTANCE}.loop_{loop}) i({source})"
        saves.append(vectors)
        runs += [
            f"alter @{source}[acmag] = 1",
            f"ac {SWEEP}",
            f"write loop_{loop}_voltage.raw {vectors}",
            f"alter @{source}[acmag] = 0",
            f"alter @{current}[acmag] = 1",
            f"ac {SWEEP}",
            f"write loop_{loop}_current.raw {vectors}",
            f"alter @{current}[acmag] = 0",
            "",
        ]
    bias = " ".join(OPERATING.values())
    return f"""divbalun bias loop-gain bench

.include {header}
.include {netlist}
.include {ROOT}/cells/divbalun.spice
.include {ROOT}/benches/fixture.spice

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vpad vpad 0 {{vdd}}
Vref vref 0 {{vdd}}
Vlo lo 0 {{vdd}}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=0
Vpd pd_drive 0 0
Ven en_drive 0 {{vdd}}
Vgstep gstep_drive 0 {{low_gain * vdd}}
Vgstep_b gstep_b_drive 0 {{(1 - low_gain) * vdd}}
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* SOURCE PORT
Vsource source 0 dc 0
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vpad 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

.control
set num_threads=1
op
print {bias}
save {" ".join(saves)}

{chr(10).join(runs)}.endc

.end
"""


# RUN

def check_log(log):
    # A failed operating point falls back to a transient start, which can leave the feed switch
    # in another state, so the fallback voids the run.
    for pattern in (r"transient op started", r"\berror\b", r"timestep too small", r"singular matrix",
                    r"no convergence", r"failed"):
        match = re.search(rf"^.*{pattern}.*$", log, re.I | re.M)
        if match:
            raise BenchError(f"ngspice: {match.group(0).strip()}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None

    probed = folder / "cells_probed.spice"
    probed.write_text(insert_probes(netlist.read_text()))
    (folder / "loops.sp").write_text(deck(header, probed))

    for loop in LOOPS:
        for run in ("voltage", "current"):
            (folder / f"loop_{loop}_{run}.raw").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "loops.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'loops.log'}")
    check_log(log)
    for loop in LOOPS:
        for run in ("voltage", "current"):
            if not (folder / f"loop_{loop}_{run}.raw").is_file():
                raise BenchError(f"ngspice wrote no loop_{loop}_{run}.raw")

    figures = {}
    for name, vector in OPERATING.items():
        found = re.findall(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} values of {vector}, expected one")
        figures[name] = float(found[0])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)
