import re
from dataclasses import dataclass, field

from .parameters import ModelError

# extracted names of the nets inside rfcore, as the model calls them
NET_NAMES = {
    "xcore_gcs": "gcs",
    "xlinearizer_gate1": "gate1",
    "xlinearizer_gate2": "gate2",
    "xlinearizer_src": "src",
    "xfeedback_gate": "fgate",
    "xfeedback_dummy": "dgate",
}

# rfcore port to the net of the same signal at the macro's top level
PORT_PROBES = {
    "rfin": "rfin", "outp": "outp", "outn": "outn", "vdd": "vdd",
    "vb1": "xdut.vb1", "vb2": "xdut.vb2", "vb3": "xdut.vb3", "vb4": "xdut.vb4",
    "fbd": "xdut.fbd", "tail": "xdut.tail", "gstep": "gstep", "gstep_b": "gstep_b",
}

# drain, gate and source of the devices that the equations name
DEVICES = {
    "mcg": ("ncg", "vb1", "rfin"),
    "mc2": ("outp", "vb2", "ncg"),
    "mcs": ("ncs", "gcs", "vss"),
    "mc1": ("outn", "vb2", "ncs"),
    "mf": ("fbd", "fgate", "rfin"),
    "ma1": ("outp", "gate1", "src"),
    "ma2": ("outn", "gate2", "src"),
}

GROUND = "vss"
MISMATCHED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}


@dataclass
class Element:
    name: str
    nets: list
    model: str
    parameters: str


@dataclass
class Group:
    """Instances of one device or passive, joined on the same nets (fingers, split bars)."""
    name: str
    model: str
    terminals: list                      # nets in the order of the group's admittance matrix
    members: list = field(default_factory=list)   # (element, nets as group terminals)


def model_net(net):
    net = net.lower()
    return NET_NAMES.get(net, net)


def subcircuit(text, name):
    lines = []
    inside = False
    for raw in join_continuations(text):
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(raw)
    raise ModelError(f"no subcircuit {name} in the netlist")


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped.split(";")[0].strip())
    return lines


def read_rfcore(text):
    """Elements and wiring capacitors of the extracted rfcore, with model net names."""
    elements = []
    wiring = []
    for line in subcircuit(text, "rfcore"):
        words = line.split()
        head = words[0]
        if head[0] in "Cc":
            if len(words) < 4:
                raise ModelError(f"unreadable capacitor line: {line}")
            wiring.append((model_net(words[1]), model_net(words[2]), spice_number(words[3])))
        elif head[0] in "Xx":
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1].lower()
            nets = [model_net(net) for net in positional[:-1]]
            parameters = " ".join(word for word in words[1:] if "=" in word)
            elements.append(Element(head, nets, model, parameters))
        elif head[0] in "Rr" and re.match(r"r?float", head.lower()):
            continue
        else:
            raise ModelError(f"element the model does not know in rfcore: {line}")
    if not any(element.model.startswith("sg13_lv") for element in elements):
        raise ModelError("rfcore holds no extracted transistor; the model needs the extracted core "
                         "(a [[cell]] layout key for rfcore)")
    return elements, wiring


def group_elements(elements):
    groups = {}
    for element in elements:
        if element.model.startswith("sg13_lv"):
            drain, gate, source, bulk = element.nets
            name = device_name(drain, gate, source)
            if name in DEVICES:
                terminals = list(DEVICES[name])
            else:
                terminals = sorted({drain, gate, source})
        else:
            name = None
            terminals = sorted(set(element.nets[:2]))
        terminals = [net for net in terminals if net != GROUND]
        if not terminals:
            continue
        key = name or f"{element.model}:{'/'.join(terminals)}"
        group = groups.setdefault(key, Group(key, element.model, terminals))
        group.members.append(element)
    return groups


def device_name(drain, gate, source):
    for name, (d, g, s) in DEVICES.items():
        if gate == g and {drain, source} == {d, s}:
            return name
    return None


def read_wiring(text, cell):
    """Plain capacitors of a schematic cell (the wire-load estimates of the top level)."""
    wiring = []
    for line in subcircuit(text, cell):
        words = line.split()
        if words[0][0] in "Cc":
            wiring.append((model_net(words[1]), model_net(words[2]), spice_number(words[3])))
    return wiring


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ModelError(f"not a number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def without_mismatch(text):
    """The same netlist with the kit's mismatch switched off on every instance."""
    lines = []
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0][0] in "Xx":
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].lower() in MISMATCHED_MODELS:
                raw += " mm_ok=0"
        lines.append(raw)
    return "\n".join(lines) + "\n"


def inverse_net(net):
    for extracted, name in NET_NAMES.items():
        if name == net:
            return extracted
    return net
