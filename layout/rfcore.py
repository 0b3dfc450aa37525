import atexit
import hashlib
import json
import os
import shutil
import sys
import tempfile
from math import pi
from pathlib import Path

import gdstk

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes its preprocessed modules in the temp folder under
# fixed names, so two layout builds at once (the planted faults) remove each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="rfcore-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# DEVICE SIZES
# um, as in cells/cgcs_core.spice, cells/feedback.spice, cells/linearizer.spice and cells/gainstep.spice
LENGTH = 0.13
MOS = {  # total width, fingers
    "MCG": (150, 30), "MCS": (260, 52), "MC2": (130, 26), "MC1": (360, 72),
    "MF": (10, 2), "MD": (10, 2), "Ma1": (60, 12), "Ma2": (60, 12),
}
LOADS = {"RL1": (20, 7.6), "RL2": (20, 13)}  # rppd width, length
DUMMY = 2.0  # width of the dummy strip beside each load
RPPD = {
    "Rb": (0.5, 21), "Ra1": (0.5, 38.6), "Ra2": (0.5, 38.6), "Rt": (1, 2.07),
}
SERIES = {"Rf": (0.5, 50, 8), "Rd": (0.5, 50, 8)}  # rppd width, length of each bar, bars
CMIM = {  # width, length
    "Cc1": (56, 56), "Cc2": (56, 56), "Cb1": (30, 30), "Cb2": (36, 36),
    "Cf": (8, 8), "Cd": (8, 8), "Ca1": (18, 18), "Ca2": (18, 18),
}

SWITCHES = {"Msw1": (150, 30), "Msw2": (90, 18)}  # sg13_lv_pmos total width, fingers
SHUNTS = {"Rsh1": (20, 1.79), "Rsh2": (20, 3.15)}  # rppd width, length

# SPACING
CENTRE = 3.0  # between the CG and CS devices
CLEAR = 1.0  # device or wire to a substrate tie
TIE = 1.0  # substrate tie width
STRAP_WIDTH = 28.0  # rfin strap
ISLAND = 3.0  # rfin TopMetal1 island between the halves of Cc, over their bottom plates
ISLAND_SPACE = 1.8  # island to the top plates (TM1.b)
BRIDGE = 3.0  # TopMetal1 joining the top plates across the gap
RAIL = 2.0  # output rail width
BAR_SPACE = 1.0  # between the bars of Rf and Rd
LOAD_SPACE = 1.0  # between the load bodies
LINE = 1.0  # bias line width
REACH = 6.0  # outer edge of a cascode to Cf or Cd
WELL = 0.39  # active to the inner edge of the n-well ring (nmosi.c)
RING = 1.05  # n-well ring width, as in the kit's isolbox
RING_SPACE = 0.5  # nBuLay to a substrate tie (NBL.f)
RING_TO_ACTIVE = 1.0  # nBuLay to n+ active outside it (NBL.e)
BODY = 0.3  # body tie inside the well
BODY_SPACE = 0.21  # body tie to the device
SHUNT_SPACE = 1.0  # dummy load strip to a shunt
TIE_SPACE = 0.7  # switch active to its n-well tie
PORT = 30.0  # vdd and vss ports
WIDE_SPACE = 5.0  # TopMetal2 beside a line over 5 um wide on a run over 50 um (TM2.bR)

# LAYERS
ACTIV, POLY, NWELL, NBULAY = (1, 0), (5, 0), (31, 0), (32, 0)
HEATRES, EXTBLOCK, POLYRES = (52, 0), (111, 0), (128, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
CUTS = {(19, 0): "Via1", (29, 0): "Via2", (49, 0): "Via3", (66, 0): "Via4", (125, 0): "TopVia1", (133, 0): "TopVia2"}
STACK = {POLY: "GatPoly", M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5",
         TM1: "TopMetal1", TM2: "TopMetal2"}
ORDER = list(STACK)

library = gdstk.Library("rfcore", unit=1e-6, precision=1e-9)
top = library.new_cell("rfcore")
returns = {}
scratch = tempfile.TemporaryDirectory()
made = {}


# PCELLS
def pcell(kind, **params):
    """One of the kit's PCells, drawn alone in a layout of its own and read back for placement."""
    key = (kind, tuple(sorted(params.items())))
    if key not in made:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.create_cell(kind, "SG13_dev", params)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        path = Path(scratch.name) / f"{len(made)}.gds"
        layout.write(str(path), options)
        cell = gdstk.read_gds(str(path)).top_level()[0]
        if not cell.polygons:
            sys.exit(f"{kind} {params} drew nothing")
        cell.name = f"{kind}_{len(made)}"
        cell.remove(*cell.labels)  # a label inside a device would name a net
        library.add(cell)
        made[key] = cell
    return made[key]


def extent(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def boxes(cell, layer):
    found = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0)]
    # the pmos PCell draws its first strip and gate twice
    return sorted({(x0, y0, x1, y1) for (x0, y0), (x1, y1) in found})


# DRAWING
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def path(layer, width, *points):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def place(cell, x, y, rotation=0):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))


def record(name, part, length=None, width=None):
    """One strap (layer, um along the current, um across) or one via stack's cuts on a return path."""
    if length is None:
        returns.setdefault(name, []).extend({"via": layer, "cuts": count} for layer, count in part.items())
    else:
        returns.setdefault(name, []).append({"layer": STACK[part], "length_um": round(length, 3), "width_um": round(width, 3)})


def cuts(length, size, space, enclosure):
    return max(1, int((length - 2 * enclosure + space) / (size + space) + 1e-6))


def via(bottom, upper, x0, y0, x1, y1):
    """A via_stack from bottom to upper with as many cuts as fit the box, centred on it; its cuts by layer."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    turn = (y1 - y0) > (x1 - x0)
    along, across = (y1 - y0, x1 - x0) if turn else (x1 - x0, y1 - y0)
    layers = ORDER[ORDER.index(bottom):ORDER.index(upper) + 1]
    params = {"b_layer": STACK[bottom], "t_layer": STACK[upper]}
    if any(layer in (POLY, M1, M2, M3, M4) for layer in layers[:-1]):
        params |= {"vn_columns": cuts(along, 0.19, 0.29, 0.06), "vn_rows": cuts(across, 0.19, 0.29, 0.06)}
    if M5 in layers[:-1]:
        params |= {"vt1_columns": cuts(along, 0.42, 0.42, 0.42), "vt1_rows": cuts(across, 0.42, 0.42, 0.42)}
    if TM2 in layers:
        params |= {"vt2_columns": cuts(along, 0.9, 1.06, 0.5), "vt2_rows": cuts(across, 0.9, 1.06, 0.5)}
    stack = pcell("via_stack", **params)
    place(stack, (x0 + x1) / 2, (y0 + y1) / 2, rotation=pi / 2 if turn else 0)

    # Every metal of the stack fills the box, so that no pad in between is under the minimum area.
    grow = max(0.0, 0.4 - (x1 - x0)) / 2, max(0.0, 0.4 - (y1 - y0)) / 2
    if (x1 - x0) * (y1 - y0) >= 0.15:
        grow = (0.0, 0.0)
    for layer in layers if bottom != POLY else ():
        rect(layer, x0 - grow[0], y0 - grow[1], x1 + grow[0], y1 + grow[1])
    found = [CUTS.get((polygon.layer, polygon.datatype)) for polygon in stack.get_polygons()]
    return {name: found.count(name) for name in CUTS.values() if name in found}


def well_contact(x0, y0, x1, y1):
    """Contacts on the n+ active of a well ring, with Metal1 over the box."""
    rows = cuts(y1 - y0, 0.16, 0.18, 0.07)
    place(pcell("via_stack", b_layer="Activ", t_layer="Metal1", vn_columns=1, vn_rows=rows), (x0 + x1) / 2, (y0 + y1) / 2)
    rect(M1, x0, y0, x1, y1)


def tie(x0, y0, x1, y1):
    """A ptap1 filling the box."""
    cell = pcell("ptap1", w=f"{snap(x1 - x0):.3f}u", l=f"{snap(y1 - y0):.3f}u")
    place(cell, x0, y0)
    metal = boxes(cell, M1)
    return (x0 + min(b[0] for b in metal), y0 + min(b[1] for b in metal),
            x0 + max(b[2] for b in metal), y0 + max(b[3] for b in metal))


# DEVICES
class Row:
    """MOS PCells side by side, their strips and gates wired to the nets given from left to right.

    A finger whose gate net is also the net of both its strips is a dummy, tied on the side away
    from the gate contacts. Each band (bottom to top) holds an M2 bar for each of its nets.
    """

    def __init__(self, name, segments, bands, gate_side, gap=1.0, both_ends=False):
        kind = "pmos" if name in SWITCHES else "nmos"
        width, fingers = (MOS | SWITCHES)[name]
        self.both_ends = both_ends
        self.finger_width, self.segments, self.bands, self.gate_side = width / fingers, segments, bands, gate_side
        self.devices = [pcell(kind, model=f"sg13_lv_{kind}", w=f"{self.finger_width * len(gates):.3f}u",
                              l=f"{LENGTH}u", ng=str(len(gates))) for strips, gates in segments]
        # the active sets the pitch, because the pmos PCell draws its n-well beyond it
        widths = [max(b[2] for b in boxes(device, ACTIV)) - min(b[0] for b in boxes(device, ACTIV)) for device in self.devices]
        self.offsets = [sum(widths[:n]) + gap * n for n in range(len(widths))]
        self.width = self.offsets[-1] + widths[-1]
        self.below = 0.9 if gate_side == "bottom" or both_ends else 0.5
        self.above = 0.9 if gate_side == "top" or both_ends else 0.5

    def place(self, x, y):
        """Active's lower left at (x, y)."""
        w, strips, gates, tied = self.finger_width, [], [], []
        self.x0, self.y0, self.x1, self.y1 = x, y, x + self.width, y + w
        for device, offset, (strip_nets, gate_nets) in zip(self.devices, self.offsets, self.segments):
            place(device, x + offset, y)
            xs = [x + offset + (b[0] + b[2]) / 2 for b in boxes(device, M1)]
            xg = [x + offset + (b[0] + b[2]) / 2 for b in boxes(device, POLY)]
            assert len(xs) == len(strip_nets) and len(xg) == len(gate_nets)
            strips += list(zip(xs, strip_nets))
            for n, (xc, net) in enumerate(zip(xg, gate_nets)):
                dummy = net == strip_nets[n] == strip_nets[n + 1]
                (tied if dummy else gates).append((xc, net, xs[n], xs[n + 1]))
        self.strips, self.fingers = strips, gates

        # GATE CONTACTS
        up = 1 if self.gate_side == "top" else -1
        edge = y + w if up > 0 else y
        contact = edge + up * 0.33
        groups = []
        for xc, net, _, _ in gates:
            if groups and groups[-1][1] == net and abs(xc - groups[-1][0][-1]) < 0.52:
                groups[-1][0].append(xc)
            else:
                groups.append(([xc], net))
        self.gates = {}
        for xcs, net in groups:
            for xc in xcs:
                via(POLY, M1, xc - 0.15, contact - 0.15, xc + 0.15, contact + 0.15)
            rect(POLY, xcs[0] - 0.15, edge + up * 0.15, xcs[-1] + 0.15, edge + up * 0.48)
            box = (xcs[0] - 0.13, min(edge + up * 0.20, edge + up * 0.90), xcs[-1] + 0.13, max(edge + up * 0.20, edge + up * 0.90))
            rect(M1, *box)
            self.gates.setdefault(net, []).append(box)

        # DUMMY TIES
        edge, down = (y, -1) if up > 0 else (y + w, 1)
        contact = edge + down * 0.33
        for xc, net, left, right in tied:
            via(POLY, M1, xc - 0.15, contact - 0.15, xc + 0.15, contact + 0.15)
            rect(POLY, xc - 0.15, edge + down * 0.15, xc + 0.15, edge + down * 0.48)
            rect(M1, left - 0.08, edge + down * 0.46, right + 0.08, edge - down * 0.10)

        # FAR GATE CONTACTS
        # A second row on the tie side quarters the poly resistance of each finger once the level
        # above feeds it. The fingers next to a tie keep only the poly bar, clear of its Metal1.
        self.far = {}
        for xcs, net in groups if self.both_ends else ():
            inner = [xc for xc in xcs if all(abs(xc - xt) > 0.52 for xt, *_ in tied)]
            for xc in inner:
                via(POLY, M1, xc - 0.15, contact - 0.15, xc + 0.15, contact + 0.15)
            rect(POLY, xcs[0] - 0.15, edge + down * 0.15, xcs[-1] + 0.15, edge + down * 0.48)
            box = (inner[0] - 0.13, min(edge + down * 0.20, edge + down * 0.90), inner[-1] + 0.13, max(edge + down * 0.20, edge + down * 0.90))
            rect(M1, *box)
            self.far[net] = box

        # SOURCE AND DRAIN BARS
        count = len(self.bands)
        height = snap((w - 0.6 - 0.6 * (count - 1)) / count - 0.0025)
        self.bars = {}
        for n, nets in enumerate(self.bands):
            y0 = y + 0.3 + n * (height + 0.6)
            for net in nets:
                mine = [xc for xc, name in strips if name == net]
                for xc in mine:
                    via(M1, M2, xc - 0.105, y0, xc + 0.105, y0 + height)
                box = (mine[0] - 0.105, y0, mine[-1] + 0.105, y0 + height)
                rect(M2, *box)
                self.bars[net] = box
        return self


def alternate(name, source, drain, gate, dummies=0):
    fingers = (MOS | SWITCHES)[name][1]
    assert fingers % 2 == 0, f"{name} needs an even finger count, so that both ends are its source"
    strips = [source] * dummies + [source if n % 2 == 0 else drain for n in range(fingers + 1)] + [source] * dummies
    return strips, [source] * dummies + [gate] * fingers + [source] * dummies


class Part:
    """A resistor or capacitor PCell, lower left of its body at the given point."""

    def __init__(self, kind, width, length, dummy=False):
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u")
        if dummy:
            # Magic makes every rppd body a net of its own, which would float in a dummy. The dummy
            # keeps the resistor's poly, implant and salicide block, drawn as plain GatPoly.
            name = f"{self.cell.name}_dummy"
            if name not in made:
                made[name] = self.cell.copy(name)
                made[name].filter([HEATRES, EXTBLOCK, POLYRES])
                made[name].add(gdstk.rectangle((0, 0), (width, length), layer=POLY[0], datatype=POLY[1]))
                library.add(made[name])
            self.cell = made[name]
        self.width, self.length = width, length
        self.box = extent(self.cell)

    def place(self, x, y):
        place(self.cell, x, y)
        self.x, self.y = x, y
        shift = lambda b: (b[0] + x, b[1] + y, b[2] + x, b[3] + y)  # noqa: E731
        if self.cell.name.startswith("cmim"):
            self.plate = shift(boxes(self.cell, TM1)[0])  # top plate
            self.bottom = shift(boxes(self.cell, M5)[0])
        else:
            pads = sorted(boxes(self.cell, M1), key=lambda b: b[1])
            self.low, self.high = shift(pads[0]), shift(pads[-1])
        return self


class Series:
    """rppd bars side by side, joined end to end on Metal1 from the lower end of the first."""

    def __init__(self, width, length, count):
        self.bars = [Part("rppd", width, length) for _ in range(count)]
        self.pitch = width + BAR_SPACE

    def place(self, x, y, side):
        """The first body's lower left at (x, y), the others towards side (-1 left, 1 right)."""
        for n, bar in enumerate(self.bars):
            bar.place(x + side * n * self.pitch, y)
        for n, (first, second) in enumerate(zip(self.bars, self.bars[1:])):
            a, b = (first.high, second.high) if n % 2 == 0 else (first.low, second.low)
            rect(M1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
        self.low = self.bars[0].low
        self.end = self.bars[-1].high if len(self.bars) % 2 else self.bars[-1].low
        self.high = max((bar.high for bar in self.bars), key=lambda box: box[3])
        return self


def build():
    half = CENTRE / 2

    # DEVICES
    mcg = Row("MCG", [alternate("MCG", "rfin", "ncg", "vb1", dummies=1)], [["rfin"], ["ncg"]], "bottom", both_ends=True)
    # MCG sits in the isolated p-well, whose ring must clear the tie bars above and below it
    mcg.below = mcg.above = max(mcg.below, WELL + RING + RING_SPACE - CLEAR)
    assert WELL + RING + RING_TO_ACTIVE <= CENTRE, "the well ring of MCG crowds MCS"
    mcs = Row("MCS", [alternate("MCS", "vss", "ncs", "gcs", dummies=1)], [["vss"], ["ncs"]], "bottom", both_ends=True)
    mc2 = Row("MC2", [alternate("MC2", "ncg", "outp", "vb2")], [["ncg"], ["outp"]], "top")
    mc1 = Row("MC1", [alternate("MC1", "ncs", "outn", "vb2")], [["ncs"], ["outn"]], "top")
    mf = Row("MF", [alternate("MF", "rfin", "fbd", "gate")], [["rfin"], ["fbd"]], "top")
    md = Row("MD", [(["vss"] * (MOS["MD"][1] + 1), ["dummy"] * MOS["MD"][1])], [["vss"]], "top")
    # ABBA repeated over two diffusions, the second with the outputs swapped, and a dummy finger
    # at each diffusion end, so two on each output
    assert MOS["Ma1"] == MOS["Ma2"] and MOS["Ma1"][1] % 4 == 0, "each diffusion holds whole ABBA groups"
    groups = MOS["Ma1"][1] // 4
    pair = Row("Ma1", [([a] + [a, "src", b, "src"] * groups + [a, a], [a] + [ga, gb, gb, ga] * groups + [a])
                       for a, b, ga, gb in (("outp", "outn", "gate1", "gate2"), ("outn", "outp", "gate2", "gate1"))],
               [["src"], ["outp"], ["outn"]], "top")
    rl = {name: Part("rppd", *LOADS[name]) for name in ("RL2", "RL1")}
    dummy_rl = [Part("rppd", DUMMY, LOADS[name][1], dummy=True) for name in ("RL2", "RL1")]
    res = {name: Part("rppd", *size) for name, size in RPPD.items()}
    res |= {name: Series(*size) for name, size in SERIES.items()}
    cap = {name: Part("cmim", *size) for name, size in CMIM.items()}
    column = half + max(mcg.width, mc2.width, mf.width, mcs.width, mc1.width, md.width) + CLEAR
    bars = []

    # BOTTOM BAND
    # the halves of Cc either side of the centre line under the rfin strap, the decoupling
    # capacitors outside them, and Rb between Cc1 and Cb1, so that vb1 stays off the Cc plates
    inset = boxes(cap["Cc1"].cell, TM1)[0][0]
    cc1 = cap["Cc1"].place(-ISLAND / 2 - ISLAND_SPACE + inset - CMIM["Cc1"][0], -cap["Cc1"].box[1])
    cc2 = cap["Cc2"].place(ISLAND / 2 + ISLAND_SPACE - inset, -cap["Cc2"].box[1])
    y_link = (cc1.bottom[3] + CLEAR, cc1.bottom[3] + CLEAR + 2.2)
    rb = res["Rb"].place(cc1.bottom[0] - 2.5 - RPPD["Rb"][0], 0.9)
    cap["Cb1"].place(rb.x - 2.5 - cap["Cb1"].box[2], -cap["Cb1"].box[1])
    cap["Cb2"].place(cc2.bottom[2] + 2.0 - cap["Cb2"].box[0], -cap["Cb2"].box[1])
    y_band = max(cap["Cb1"].bottom[3], cap["Cb2"].bottom[3], rb.y + rb.box[3], y_link[1])

    # Cf and Cd sit at the same distance from the outer edge of their cascode, so that the two
    # output stubs are alike, and MD sits as far from Cd as MF from Cf, so that their gate lines are.
    # Cf keeps 1 um from the vb1 stack outside the well of MCG, where MC2 is the narrower.
    x_well = -half - mcg.width - BODY_SPACE - BODY - WELL - RING
    reach = max(REACH, (-half - mc2.width) - (x_well - 0.3 - 3.0 - 1.0))
    x_cf = -half - mc2.width - reach - cap["Cf"].box[2]
    x_cd = half + mc1.width + reach - cap["Cd"].box[0]
    line = (-half - mf.width - 1.2) - (x_cf + cap["Cf"].box[2] - 1.0)
    x_md = x_cd + cap["Cd"].box[0] + 1.0 - line - 1.2 - md.width

    # ROWS, BOTTOM TO TOP
    # each row pair sits either side of the centre line and is followed by a substrate tie bar
    y = y_band + CLEAR
    for left, right, x_right in ((mf, md, x_md), (mcg, mcs, half), (mc2, mc1, half)):
        y_row = y + left.below
        left.place(-half - left.width, y_row)
        right.place(x_right, y_row)
        y = y_row + max(left.finger_width, right.finger_width) + left.above + CLEAR
        bars.append(tie(-column, y, column, y + TIE))
        y += TIE + CLEAR
    rt = res["Rt"].place(-RPPD["Rt"][0] / 2, y - res["Rt"].box[1] + 0.5)
    y = rt.y + rt.box[3] + 1.2
    y_pair = y + pair.below
    pair.place(-pair.width / 2, y_pair)
    y = y_pair + pair.finger_width + pair.above + 2.5
    bars.append(tie(-column, y, column, y + TIE))
    y += TIE + CLEAR
    y_rl = y - rl["RL1"].box[1] + 0.5
    x_rl = LOAD_SPACE / 2 + rl["RL1"].width
    for part, x in ((rl["RL2"], -x_rl), (rl["RL1"], LOAD_SPACE / 2), (dummy_rl[0], -x_rl - LOAD_SPACE - DUMMY), (dummy_rl[1], x_rl + LOAD_SPACE)):
        part.place(x, y_rl)

    # ISOLATED P-WELL
    # nBuLay under MCG and an n-well ring on vdd around it. The nBuLay reaches the outer edge of the
    # ring, so the hole, whose junction loads rfin, needs no more than the 0.39 um of nmosi.c around
    # its active. The ring has no n+ ring of its own, which would need contacts every 12 um (LU.d)
    # where the gate bars of MCG cross it, and is tied on its left side only.
    hole = (snap(mcg.x0 - BODY_SPACE - BODY - WELL), snap(mcg.y0 - WELL), snap(mcg.x1 + WELL), snap(mcg.y1 + WELL))
    outer = (hole[0] - RING, hole[1] - RING, hole[2] + RING, hole[3] + RING)
    rect(NBULAY, *outer)
    for box in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        rect(NWELL, *box)
    body = tie(hole[0] + WELL, mcg.y0, hole[0] + WELL + BODY, mcg.y1)
    source = mcg.bars["rfin"]
    via(M1, M2, body[0] - 0.03, source[1], body[2] + 0.03, source[3])
    rect(M2, body[0] - 0.03, source[1], source[0], source[3])
    x_ring = hole[0] - RING / 2
    well_contact(x_ring - 0.15, mcg.y0, x_ring + 0.15, mcg.y1)

    # OUTPUT RAILS
    rails = {}
    for net, resistor, side in (("outp", rl["RL2"], -1), ("outn", rl["RL1"], 1)):
        x_rail = resistor.low[0] if side < 0 else resistor.low[2]
        rails[net] = sorted((x_rail, x_rail - side * RAIL))

    # CAPACITORS BESIDE THE COLUMN
    # Cf and Cd level with the cascode drain bars, so that each output reaches its top plate on a
    # straight stub and the MF gate climbs to its bottom plate in a few um
    plate = boxes(cap["Cf"].cell, TM1)[0]
    y_drain = (mc2.bars["outp"][1] + mc2.bars["outp"][3]) / 2
    y_cf = y_drain - (plate[1] + plate[3]) / 2
    cap["Cf"].place(x_cf, y_cf)
    cap["Cd"].place(x_cd, y_cf)
    y_ca = max(rt.low[3] + 2.0, cap["Cf"].y + cap["Cf"].box[3] + 2.0) - cap["Ca1"].box[1]
    cap["Ca1"].place(rails["outp"][0] - 2.0 - cap["Ca1"].box[2], y_ca)
    cap["Ca2"].place(rails["outn"][1] + 2.0 - cap["Ca2"].box[0], y_ca)
    cf, cd, ca1, ca2 = cap["Cf"], cap["Cd"], cap["Ca1"], cap["Ca2"]

    # BIAS RESISTORS
    # Ra1 and Ra2 stand outside the tie bars and Ca1 and Ca2, level with the loads at the top
    y_r = rl["RL2"].y + LOADS["RL2"][1] - RPPD["Ra1"][1]
    res["Ra1"].place(min(-column, ca1.bottom[0]) - 1.5 - RPPD["Ra1"][0], y_r)
    res["Ra2"].place(max(column, ca2.bottom[2]) + 1.5, y_r)
    # Rf and Rd stand farther out from the top of the bottom band, each as far from its coupling
    # capacitor as the other, so that the MF and MD gates reach them over alike lines
    x_rf = min(cf.bottom[0], res["Ra1"].x) - 1.5 - SERIES["Rf"][0]
    reach_r = cf.bottom[0] - x_rf
    y_bars = y_band + CLEAR + 0.61
    res["Rf"].place(x_rf, y_bars, -1)
    res["Rd"].place(cd.bottom[2] + reach_r - SERIES["Rd"][0], y_bars, 1)

    # GAIN-STEP SHUNTS
    # Rsh2 with Msw2 on the outp side and Rsh1 with Msw1 mirrored on the outn side, in a band above
    # the loads and outside the dummy strips. Each switch stands over its shunt, so that its drain
    # drops straight onto the far end of the resistor.
    shunt = {name: Part("rppd", *size) for name, size in SHUNTS.items()}
    switch = {name: Row(name, [alternate(name, "vdd", net, "gstep_b")], [[net], ["vdd"]], "bottom")
              for name, net in (("Msw1", "sh1"), ("Msw2", "sh2"))}
    x_sh = x_rl + LOAD_SPACE + DUMMY + SHUNT_SPACE
    y_sh = max(part.y + part.box[3] for part in (*rl.values(), res["Ra1"], res["Ra2"])) + 1.0 - shunt["Rsh1"].box[1]
    shunt["Rsh2"].place(-x_sh - SHUNTS["Rsh2"][0], y_sh)
    shunt["Rsh1"].place(x_sh, y_sh)
    y_sw = max(part.high[3] for part in shunt.values()) + 0.25 + 0.9
    for name, resistor in (("Msw2", shunt["Rsh2"]), ("Msw1", shunt["Rsh1"])):
        switch[name].place(resistor.x + resistor.width / 2 - switch[name].width / 2, y_sw)
    y_tie = y_sw + SWITCHES["Msw1"][0] / SWITCHES["Msw1"][1] + TIE_SPACE
    y_supply = (switch["Msw1"].bars["vdd"][1], y_tie + TIE + 2.0)

    # the bias lines run above the supply strap
    y_vb3 = y_supply[1] + 1.5
    y_vb4 = y_vb3 + LINE + 1.5
    y_top = y_vb4 + LINE + 1.5
    # vb2 climbs clear of the Cd top plate, which is outn, and its Metal1 run at the cascode gates
    # is mirrored on the CG side, so the ring stays clear of both ends
    x_vb2 = cd.bottom[2] + 7.0
    end = x_vb2 + 1.1 - mc1.x1
    ring_left = min(cap["Cb1"].bottom[0] - 4.0, cf.bottom[0] - 4.0, mc2.x0 - end - 1.5)
    ring_right = max(cap["Cb2"].bottom[2] + 4.0, cd.bottom[2] + 4.0, x_vb2 + 1.1 + 1.5)

    # RFIN
    # a TopMetal2 strap from the bottom edge to the MCG and MF sources, over the gap between the
    # halves of Cc, where a TopMetal1 island takes it down to their joined Metal5 bottom plates
    # TopMetal2 wider than 30 um needs slits, so the strap stays narrower
    x_link = (mcg.x0 + 0.5, mf.x1 + 0.5)
    x_strap = (x_link[0] - 0.5, x_link[0] - 0.5 + STRAP_WIDTH)
    assert x_strap[0] < -ISLAND / 2 and ISLAND / 2 < x_strap[1], "the rfin strap misses the gap of Cc"
    rect(TM2, x_strap[0], 0, x_strap[1], y_link[1])
    rect(M5, cc1.bottom[2], cc1.bottom[1], cc2.bottom[0], cc1.bottom[3])
    y_bridge = cc1.plate[3] - BRIDGE
    via(M5, TM2, -ISLAND / 2, cc1.plate[1] + 1.0, ISLAND / 2, y_bridge - 2.0)
    rect(M2, x_link[0], y_link[0], x_link[1], y_link[1])
    via(M2, TM2, max(x_link[0], x_strap[0]), y_link[0], min(x_link[1], x_strap[1]), y_link[1])
    rect(M2, x_link[0], y_link[1], mf.x0 - 2.5, mcg.bars["rfin"][3])
    rect(M2, mf.bars["rfin"][0], y_link[1], mf.bars["rfin"][2], mf.bars["rfin"][3])
    label("rfin", TM2, (x_strap[0] + x_strap[1]) / 2, 1.0)

    # the top plates of Cc, on gcs, meet across the gap above the island
    rect(TM1, cc1.plate[2], y_bridge, cc2.plate[0], cc1.plate[3])

    # CASCODE SOURCES
    for low, high, net, side, coupling in ((mcg, mc2, "ncg", -1, ca1), (mcs, mc1, "ncs", 1, ca2)):
        x0, x1 = max(low.bars[net][0], high.bars[net][0]), min(low.bars[net][2], high.bars[net][2])
        # the outer end stays clear for the far gate row's strap
        x0, x1 = (x0 + 4.0, x1) if side < 0 else (x0, x1 - 4.0)
        rect(M2, x0, low.bars[net][1], x1, high.bars[net][3])
        y_net = (low.y1 + high.y0) / 2
        # both stacks sit at the same distance from the centre line, inside the output rails
        x_stack = max(mcg.bars["ncg"][0], mc2.bars["ncg"][0]) + 6.0
        x_stack = x_stack if side < 0 else -x_stack
        assert x0 + 1.1 <= x_stack <= x1 - 1.1
        via(M2, TM1, x_stack - 1.1, y_net - 1.1, x_stack + 1.1, y_net + 1.1)
        # up past the output stacks, then onto the top plate of the coupling capacitor
        y_plate = max(coupling.plate[1] + 1.5, bars[3][1] + 2.0 + 1.64 + 1.0)
        x_plate = coupling.plate[2] - 1.5 if side < 0 else coupling.plate[0] + 1.5
        path(TM1, 2.0, (x_stack, y_net), (x_stack, y_plate), (x_plate, y_plate))

    # OUTPUTS
    for device, net, resistor, coupling, side in ((mc2, "outp", rl["RL2"], cf, -1), (mc1, "outn", rl["RL1"], cd, 1)):
        x0, x1 = rails[net]
        bar = device.bars[net]
        rect(M2, x0, bar[1], x1, resistor.low[3])
        via(M1, M2, *resistor.low)
        wide = pair.bars[net]
        rect(M2, min(wide[0], x1), wide[1], max(wide[2], x0), wide[3])
        y_stack = bars[3][1]
        via(M2, TM2, x0, y_stack, x1, y_stack + 2.0)
        rect(TM2, x0, y_stack, x1, y_top)
        label(net, TM2, (x0 + x1) / 2, y_top - 0.5)
        # short TopMetal1 stub from the cascode drain to the Cf or Cd top plate
        x_stack = device.x0 - 1.3 if side < 0 else device.x1 + 1.3
        y_c = (bar[1] + bar[3]) / 2
        # the drain bar reaches the rail as well, in case the cascode is the narrower
        rect(M2, min(bar[0], x_stack, x0), bar[1], max(bar[2], x_stack, x1), bar[3])
        via(M2, TM1, x_stack - 1.1, y_c - 1.1, x_stack + 1.1, y_c + 1.1)
        x_plate = coupling.plate[2] - 1.5 if side < 0 else coupling.plate[0] + 1.5
        path(TM1, 2.0, (x_stack, y_c), (x_plate, y_c))

    # GATES OF THE MAIN DEVICES
    y_vb1 = -2.0
    box = mcg.gates["vb1"][0]
    y_g = (box[1] + box[3]) / 2
    # vb1 climbs to TopMetal1 at the MCG gate, so that Cb1 holds the gate through a fraction of an ohm
    # Via1 to Via4 are 9 ohm a cut, so every stack on a gate feed holds a full array
    # the line drops straight onto the inner corner of the Cb1 top plate, clear of Cf, and the port
    # trunk under it
    plate = cap["Cb1"].plate
    x_vb1 = min(plate[2] - 2.0, cf.bottom[0] - 4.0)
    x_up = hole[0] - RING - 0.3 - 1.5
    assert cf.bottom[2] + 1.0 <= x_up - 1.5, "Cf reaches the vb1 stack"
    rect(M1, x_up - 1.5, box[1], box[2], box[3])
    via(M1, TM1, x_up - 1.5, box[1] + 0.2, x_up + 1.5, box[1] + 3.2)
    y_vb1_top = box[1] + 3.2
    y_low = y_g - 1.4
    rect(TM1, x_up - 1.5, y_low - 1.0, x_up + 1.5, y_g)
    path(TM1, 4.0, (x_up, y_low), (x_vb1, y_low), (x_vb1, plate[3] - 2.5))
    far = mcg.far["vb1"]
    y_far = (far[1] + far[3]) / 2
    via(M1, M2, far[0], far[1], far[0] + 3.4, far[3])
    rect(M2, x_up, far[1], far[0] + 3.4, far[3])
    via(M2, M4, x_up - 1.0, y_far - 1.0, x_up + 1.0, y_far + 1.0)
    path(M4, 2.0, (x_up, y_far), (x_up, y_g + 1.0))
    via(M4, TM1, x_vb1 - 1.1, y_low - 1.1, x_vb1 + 1.1, y_low + 1.1)
    path(M4, LINE, (x_vb1, y_low), (x_vb1, y_vb1))
    via(M3, M4, x_vb1 - 0.5, y_vb1 - 0.5, x_vb1 + 0.5, y_vb1 + 0.5)
    x_rb = (rb.low[0] + rb.low[2]) / 2
    path(M3, LINE, (ring_left, y_vb1), (x_rb, y_vb1))
    via(M1, M3, rb.low[0] - 0.2, rb.low[1] - 0.1, rb.low[2] + 0.2, rb.low[3] + 0.1)
    path(M3, LINE, (x_rb, (rb.low[1] + rb.low[3]) / 2), (x_rb, y_vb1))
    label("vb1", M3, ring_left + 0.5, y_vb1)

    # The MCS gate resistance adds to the source noise, so its feed from Cc is held near 1.4 ohm.
    # gcs stands at 188 of the 200 of Ant.b, nearly all of it the Cc top plates, so more metal on
    # this net must go through make antenna.
    box = mcs.gates["gcs"][0]
    x_gcs = mcs.x1 + 2.3
    rect(M1, box[0], box[1], x_gcs + 1.5, box[3])
    via(M1, TM1, x_gcs - 1.5, box[1] + 0.2, x_gcs + 1.5, box[1] + 3.2)
    # straight down onto Cc2, or over Cb2 and in where Cc2 is the narrower
    x_land = min(x_gcs, cc2.plate[2] - 1.5)
    y_turn = max(cc2.plate[3], cap["Cb2"].plate[3]) + 3.5
    path(TM1, 3.0, (x_gcs, box[1] + 1.7), (x_gcs, y_turn), (x_land, y_turn), (x_land, cc2.plate[3] - 1.5))
    far = mcs.far["gcs"]
    y_far = (far[1] + far[3]) / 2
    via(M1, M2, far[2] - 3.4, far[1], far[2], far[3])
    rect(M2, far[2] - 3.4, far[1], x_gcs, far[3])
    via(M2, M4, x_gcs - 1.0, y_far - 1.0, x_gcs + 1.0, y_far + 1.0)
    path(M4, 2.0, (x_gcs, y_far), (x_gcs, (box[1] + box[3]) / 2))
    x_rb = (rb.high[0] + rb.high[2]) / 2
    via(M1, TM1, x_rb - 0.9, rb.high[1], x_rb + 0.9, rb.high[1] + 1.8)
    y_in = min(rb.high[1] + 0.9, cc1.plate[3] - 1.5)
    path(TM1, 1.8, (x_rb, rb.high[1] + 0.9), (x_rb, y_in), (cc1.plate[0] + 1.5, y_in))

    left_gate, right_gate = mc2.gates["vb2"][0], mc1.gates["vb2"][0]
    rect(M1, left_gate[2], left_gate[1], right_gate[0], left_gate[3])
    y_g = (right_gate[1] + right_gate[3]) / 2
    rect(M1, right_gate[2], right_gate[1], x_vb2 + 1.1, right_gate[3])
    rect(M1, mc1.x1 + 0.5, right_gate[1] - 0.5, x_vb2 + 1.1, right_gate[3] + 0.3)
    via(M1, TM1, x_vb2 - 1.1, y_g - 1.1, x_vb2 + 1.1, y_g + 1.1)
    # the same Metal1 run on the CG side, so that vb2 sees outp and the MF gate as it sees outn and MD
    rect(M1, mc2.x0 - end, left_gate[1], left_gate[0], left_gate[3])
    rect(M1, mc2.x0 - end, left_gate[1] - 0.5, mc2.x0 - 0.5, left_gate[3] + 0.3)
    plate = cap["Cb2"].plate
    x_in = min(max(x_vb2, plate[0] + 1.5), plate[2] - 1.5)
    path(TM1, 2.0, (x_vb2, y_g), (x_vb2, plate[3] + 3.0), (x_in, plate[3] + 3.0), (x_in, plate[3] - 1.5))
    label("vb2", TM1, x_in, plate[3] - 1.5)

    # FEEDBACK DEVICE, ITS DUMMY AND THEIR BIAS RESISTORS
    for device, net, side, coupling, resistor in ((mf, "gate", -1, cf, res["Rf"]), (md, "dummy", 1, cd, res["Rd"])):
        box = device.gates[net][0]
        y_g = (box[1] + box[3]) / 2
        x_up = device.x0 - 1.2 if side < 0 else device.x1 + 1.2
        x_line = coupling.bottom[2] - 1.0 if side < 0 else coupling.bottom[0] + 1.0
        rect(M1, min(box[0], x_up - 0.6), box[1], max(box[2], x_up + 0.6), box[3])
        via(M1, M5, x_up - 0.6, box[1], x_up + 0.6, box[1] + 1.2)
        path(M5, 1.5, (x_up, y_g), (x_line, y_g), (x_line, coupling.bottom[1] + 1.0))

        low, end = resistor.low, resistor.end
        x_r = (low[0] + low[2]) / 2
        x_c = coupling.bottom[0] + 0.6 if side < 0 else coupling.bottom[2] - 0.6
        via(M1, M5, low[0] - 0.2, low[1] - 0.1, low[2] + 0.2, low[3] + 0.1)
        y_low = (low[1] + low[3]) / 2
        path(M5, LINE, (x_r, y_low), (x_c, y_low), (x_c, coupling.bottom[1] + 1.0))
        # Metal4 up to vb3, because fbd and tail cross on Metal3
        x_r = (end[0] + end[2]) / 2
        via(M1, M4, end[0] - 0.2, end[1] - 0.1, end[2] + 0.2, end[3] + 0.1)
        path(M4, LINE, (x_r, (end[1] + end[3]) / 2), (x_r, y_vb3))
        via(M3, M4, x_r - LINE / 2, y_vb3 - LINE / 2, x_r + LINE / 2, y_vb3 + LINE / 2)
    path(M3, LINE, (ring_left, y_vb3), ((res["Rd"].end[0] + res["Rd"].end[2]) / 2, y_vb3))
    label("vb3", M3, ring_left + 0.5, y_vb3)

    box = mf.bars["fbd"]
    y_f = (box[1] + box[3]) / 2
    via(M2, M3, box[0], box[1], box[2], box[3])
    path(M3, LINE, (box[2], y_f), (ring_left, y_f))
    label("fbd", M3, ring_left + 0.5, y_f)

    # MD ties through the same Via1 array as MCS where it lies under MCS
    tap, covered = bars[0], mcs.bars["vss"]
    for device in (mcs, md):
        box = device.bars["vss"]
        rect(M2, box[0], min(box[1], tap[1]), box[2], max(box[3], tap[3]))
        if device is mcs or not covered[0] <= box[0] <= box[2] <= covered[2]:
            via(M1, M2, box[0], tap[1], box[2], tap[3])

    # GROUND RETURN
    # MCS's source bar reaches the vss port beside rfin on TopMetal2, the one metal free over the
    # top plate of Cc2, since lower metals there would load rfin through its bottom plate. The stack
    # over the bar keeps TM1.b from the TopMetal1 feed of the MCS gate. The port runs beside the
    # rfin strap for longer than 50 um and both are wider than 5 um, so it keeps TM2.bR from it.
    y_bottom = y_vb1 - LINE / 2 - 1.5 - TIE
    stack = (covered[0], min(covered[1], tap[1]), min(covered[2], x_gcs - 1.5 - 1.64), covered[3])
    x_port = (x_strap[1] + WIDE_SPACE, stack[2])
    assert x_port[1] - x_port[0] <= PORT
    rect(TM2, x_port[0], y_bottom, x_port[1], stack[1])
    label("vss", TM2, (x_port[0] + x_port[1]) / 2, y_bottom + 0.5)
    record("vss", TM2, stack[1] - y_bottom, x_port[1] - x_port[0])
    record("vss", via(M2, TM2, *stack))

    # SUPPLY
    # vdd is one Metal2 body: a port tongue on the top edge, a plate between the output rails down
    # to the load pads, and a strap over both switches. Via1 is 20 ohm a cut at the worst corner, so
    # Metal1 grows above each load pad to hold four rows of cuts.
    y_edge = y_top + TIE
    x_plate = rails["outn"][0] - 2.0
    rect(M2, -PORT / 2, y_supply[1], PORT / 2, y_edge)
    label("vdd", M2, 0, y_edge - 0.5)
    rect(M2, -x_plate, rl["RL1"].high[1], x_plate, y_supply[1])
    for name, resistor, side in (("vdd_rl2", rl["RL2"], -1), ("vdd_rl1", rl["RL1"], 1)):
        x0, x1 = (-x_plate, resistor.high[2]) if side < 0 else (resistor.high[0], x_plate)
        pad = (x0, resistor.high[1], x1, resistor.high[1] + 2.0)
        rect(M1, *pad)
        record(name, M2, y_edge - pad[3], x1 - x0)
        record(name, via(M1, M2, *pad))
    x_far = switch["Msw1"].x1 + 1.0
    x_vdd = x_vb1 + 2.0
    rect(M2, x_vdd - 0.5, y_supply[0], x_far, y_supply[1])

    for name, device, side in (("Msw2", switch["Msw2"], -1), ("Msw1", switch["Msw1"], 1)):
        path_name = f"vdd_shunt{name[-1]}"
        record(path_name, M2, y_edge - (y_supply[0] + y_supply[1]) / 2, PORT)
        record(path_name, M2, (device.x1 if side > 0 else -device.x0) - PORT / 2, y_supply[1] - y_supply[0])

        # n-well and its tie, on the strap
        tie_box = (device.x0, y_tie, device.x1, y_tie + TIE)
        place(pcell("via_stack", b_layer="Activ", t_layer="Metal1", vn_columns=cuts(device.width, 0.16, 0.18, 0.07),
                    vn_rows=cuts(TIE, 0.16, 0.18, 0.07)), device.x0 + device.width / 2, y_tie + TIE / 2)
        rect(M1, *tie_box)
        via(M1, M2, *tie_box)
        rect(NWELL, device.x0 - 0.5, device.y0 - 0.31, device.x1 + 0.5, tie_box[3] + 0.5)

    # The well ring of MCG takes vdd on Metal2 down the left side, clear of the vb1 stack. It
    # crosses the shunt band on Metal4, because with a narrower Cc its column runs through the
    # Metal2 links of outp.
    y_ring = (y_vb1_top + 0.4, y_vb1_top + 1.2)
    via(M1, M2, x_ring - 0.15, y_ring[0], x_ring + 0.15, y_ring[1])
    rect(M2, x_vdd - 0.5, y_ring[0], x_ring + 0.15, y_ring[1])
    y_cross = shunt["Rsh2"].low[1] - 0.7 - 1.5
    assert all(abs(x_vdd - (part.high[0] + part.high[2]) / 2) > 2.0 for part in (res["Ra1"], res["Rf"].bars[-1])), \
        "the vdd column meets a Metal4 line to vb3 or vb4"
    rect(M2, x_vdd - 0.5, y_ring[0], x_vdd + 0.5, y_cross + 0.5)
    via(M2, M4, x_vdd - 0.5, y_cross - 0.5, x_vdd + 0.5, y_cross + 0.5)
    path(M4, LINE, (x_vdd, y_cross), (x_vdd, y_supply[0] + 0.5))
    via(M2, M4, x_vdd - 0.5, y_supply[0], x_vdd + 0.5, y_supply[0] + 1.0)

    # SHUNT WIRING
    # each output rail climbs 3 um wide past its load to a link onto the near end of its shunt
    for resistor, load, device, net, drain, side in ((shunt["Rsh2"], rl["RL2"], switch["Msw2"], "outp", "sh2", -1),
                                                     (shunt["Rsh1"], rl["RL1"], switch["Msw1"], "outn", "sh1", 1)):
        x0, x1 = rails[net]
        x0, x1 = (x0 - 1.0, x1) if side < 0 else (x0, x1 + 1.0)
        low = resistor.low
        y_reach = (low[1] - 0.7, low[3] + 0.7)
        rect(M2, x0, load.low[3], x1, y_reach[1])
        inner = low[2] if side < 0 else low[0]
        rect(M2, min(inner, x0), y_reach[0], max(inner, x1), y_reach[1])
        via(M1, M2, *low)

        # the drain bar drops onto the far end of the shunt
        bar, high = device.bars[drain], resistor.high
        rect(M2, bar[0], high[1], bar[2], bar[3])
        via(M1, M2, *high)

        # gate, from its inner end
        box = device.gates["gstep_b"][0]
        x_gate = device.x1 + 0.9 if side < 0 else device.x0 - 0.9
        rect(M1, min(box[0], x_gate - 0.5), box[1], max(box[2], x_gate + 0.5), box[3])
        via(M1, M3, x_gate - 0.5, box[1], x_gate + 0.5, box[3])
    y_gate = (box[1] + box[3]) / 2
    path(M3, LINE, (ring_left, y_gate), (switch["Msw1"].x0 - 0.9, y_gate))
    label("gstep_b", M3, ring_left + 0.5, y_gate)
    # gstep reaches no device inside the core
    path(M3, LINE, (ring_left, y_gate - 2.5), (ring_left + 3.0, y_gate - 2.5))
    label("gstep", M3, ring_left + 0.5, y_gate - 2.5)

    # PAIR
    gate1 = pair.gates["gate1"]
    for box in gate1:
        rect(M1, box[0], box[1], box[2], box[3] + 0.5)
        via(M1, M2, box[0] + 0.025, box[3] + 0.05, box[2] - 0.025, box[3] + 0.45)
    y_g1 = gate1[0][3] + 0.25
    x_stack = pair.x0 - 1.0
    rect(M2, x_stack - 0.4, y_g1 - 0.2, gate1[-1][2], y_g1 + 0.2)
    via(M2, M4, x_stack - 0.4, y_g1 - 0.2, x_stack + 0.4, y_g1 + 0.2)

    # gate2 climbs past the gate1 bar to a Metal3 bar of its own
    gate2 = pair.gates["gate2"]
    y_g2 = y_g1 + 0.8
    for box in gate2:
        rect(M1, box[0], box[1], box[2], y_g2 + 0.25)
        via(M1, M3, box[0] + 0.025, y_g2 - 0.2, box[2] - 0.025, y_g2 + 0.2)
    rect(M3, gate2[0][0], y_g2 - 0.2, gate2[-1][2], y_g2 + 0.2)
    x_mid = (gate2[0][0] + gate2[-1][2]) / 2

    for coupling, resistor, layer, x_from, y_from, side in ((ca1, res["Ra1"], M4, x_stack, y_g1, -1), (ca2, res["Ra2"], M3, x_mid, y_g2, 1)):
        x_plate = coupling.bottom[2] - 0.6 if side < 0 else coupling.bottom[0] + 0.6
        low = resistor.low
        x_r = (low[0] + low[2]) / 2
        y_r = (low[1] + low[3]) / 2
        x_in = coupling.bottom[0] + 0.6 if side < 0 else coupling.bottom[2] - 0.6
        y_via = max(y_from, coupling.bottom[1] + 1.0)
        path(layer, LINE, (x_from, y_from), (x_plate, y_from), (x_plate, y_via))
        via(layer, M5, x_plate - 0.5, y_via - 0.5, x_plate + 0.5, y_via + 0.5)
        x_drop = x_r - side * 1.0
        y_in = coupling.bottom[1] + 1.0
        path(M5, LINE, (x_in, y_in), (x_drop, y_in), (x_drop, y_r), (x_r, y_r))
        via(M1, M5, low[0] - 0.2, low[1] - 0.1, low[2] + 0.2, low[3] + 0.1)
        high = resistor.high
        via(M1, M4, high[0] - 0.2, high[1] - 0.1, high[2] + 0.2, high[3] + 0.1)
        path(M4, LINE, (x_r, (high[1] + high[3]) / 2), (x_r, y_vb4))
    path(M4, LINE, (ring_left, y_vb4), ((res["Ra2"].high[0] + res["Ra2"].high[2]) / 2, y_vb4))
    label("vb4", M4, ring_left + 0.5, y_vb4)

    src = pair.bars["src"]
    x_break = (src[0] + src[2]) / 2
    rect(M2, x_break - 0.3, rt.high[1], x_break + 0.3, src[3])
    via(M1, M2, *rt.high)
    via(M1, M3, *rt.low)
    y_tail = (rt.low[1] + rt.low[3]) / 2

    # DUMMY LOAD STRIPS
    for strip in dummy_rl:
        rect(M1, strip.low[0], bars[3][1], strip.low[2], strip.low[3])

    # SUBSTRATE RING
    y_ring = y_vb1 - LINE / 2 - 1.5 - TIE
    ring = [tie(ring_left - TIE, y_ring, ring_right + TIE, y_ring + TIE),
            tie(ring_left - TIE, y_top, ring_right + TIE, y_top + TIE),
            tie(ring_left - TIE, y_ring + TIE + 0.6, ring_left, y_top - 0.6),
            tie(ring_right, y_ring + TIE + 0.6, ring_right + TIE, y_top - 0.6)]
    rect(M1, ring[2][0], ring[0][1], ring[2][2], ring[1][3])
    rect(M1, ring[3][0], ring[0][1], ring[3][2], ring[1][3])
    label("vss", M1, (ring_left + ring_right) / 2, (ring[0][1] + ring[0][3]) / 2)
    for strip in dummy_rl:
        rect(M1, strip.high[0], strip.high[1], strip.high[2], ring[1][3])
    for bar in bars:
        rect(M1, ring[2][0], bar[1], bar[0] + 0.5, bar[3])
        rect(M1, bar[2] - 0.5, bar[1], ring[3][2], bar[3])
    for plate in (cap["Cb1"].bottom, cap["Cb2"].bottom):
        edge = plate[0] if plate[0] < 0 else plate[2] - 1.2
        via(M1, M5, edge + 0.1, plate[1] + 1.0, edge + 1.1, plate[1] + 3.0)
        outer = ring[2][0] if plate[0] < 0 else ring[3][2]
        rect(M1, outer, plate[1] + 1.0, edge + (1.1 if plate[0] < 0 else 0.1), plate[1] + 3.0)

    path(M3, LINE, ((rt.low[0] + rt.low[2]) / 2, y_tail), (ring_right, y_tail))
    label("tail", M3, ring_right - 0.5, y_tail)

    return locals()


def main(target):
    build()
    target.parent.mkdir(parents=True, exist_ok=True)

    # only the tree under rfcore, without the PCells that the dummy strips are copied from
    tree = gdstk.Library("rfcore", unit=1e-6, precision=1e-9)
    tree.add(top, *top.dependencies(True))
    tree.write_gds(str(target))

    # RETURN PATHS
    # the straps and via stacks recorded above, for layout/returns.py
    ends = {"vss": ("vss", "vss port", "MCS source bar"), "vdd_rl1": ("vdd", "vdd port", "RL1 end pad"),
            "vdd_rl2": ("vdd", "vdd port", "RL2 end pad"), "vdd_shunt1": ("vdd", "vdd port", "Msw1 source bar"),
            "vdd_shunt2": ("vdd", "vdd port", "Msw2 source bar")}
    paths = {name: {"net": net, "from": start, "to": end, "parts": returns[name]} for name, (net, start, end) in ends.items()}
    records = {"written_by": "layout/rfcore.py", "gds": target.name,
               "gds_sha256": hashlib.sha256(target.read_bytes()).hexdigest(), "paths": paths}
    target.with_suffix(".returns.json").write_text(json.dumps(records, indent=1) + "\n")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
