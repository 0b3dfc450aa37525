import itertools
import math

import numpy as np

from .parameters import ModelError

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0


# THE REFERENCE'S EQUATIONS
# "A Linear Wideband CMOS Balun-LNA With Balanced Loads", Section II, with ideal devices

def matched_source_resistance(gm_cg, gm_f, rl):
    """Eq. (1): the source resistance that the CG device and MF match."""
    return 1.0 / (gm_cg - gm_f * (gm_cg * rl - 1.0))


def reference_gain(gm, gm_a, gm_c, rl):
    """Eq. (3): differential gain with the pair; gm_a = 0 gives eq. (2), gm RL."""
    return gm * (1.0 + gm_a / gm_c) * rl


def reference_noise_factor(gm, gm_f, rl, rs, gamma):
    """Eq. (4): CS device, MF and the two loads; the CG device's noise cancels."""
    return (1.0 + gamma / (gm * rs) + gamma * gm_f * rs + 1.0 / (gm ** 2 * rl * rs)
            + (1.0 + gm * gm_f * rl * rs) ** 2 / (gm ** 2 * rl * rs))


def intercept_amplitude(a1, a3):
    """Input amplitude where a1 x and (3/4) a3 x^3 are equal, for a memoryless cubic."""
    if a3 == 0:
        return math.inf
    return math.sqrt(4.0 / 3.0 * abs(a1 / a3))


def available_dbm(emf_amplitude, rs=SOURCE_RESISTANCE):
    """Available power of a source of this EMF amplitude, per tone."""
    return 10.0 * math.log10(emf_amplitude ** 2 / (8.0 * rs) / 1e-3)


def load_resistance(parameters, output):
    """The load from an output to vdd, from its group's conductance at 1 GHz."""
    for group in parameters["groups"].values():
        if group["model"] == "rppd" and sorted(group["terminals"]) == sorted([output, "vdd"]):
            row = group["terminals"].index(output)
            return 1.0 / group["conductance"][row][row]
    raise ModelError(f"no load resistor between {output} and vdd")


def reference_estimates(parameters):
    """Eqs. (1), (3) and (4) evaluated with the devices' own values, for comparison.

    The branches are unequal here, so eq. (3) is taken per branch, with v(rfin) as the input
    and the pair's term negative, and eq. (4) with the mean load and gamma from MCS's own noise."""
    devices = parameters["devices"]
    kelvin = parameters["temp_c"] + 273.15
    rl_p, rl_n = load_resistance(parameters, "outp"), load_resistance(parameters, "outn")
    gm_cg = devices["mcg"]["gm"] + devices["mcg"]["gmb"]
    gm_cs = devices["mcs"]["gm"]
    gm_f = devices["mf"]["gm"]
    gain = (gm_cg * rl_p * (1 - devices["ma1"]["gm"] / devices["mc2"]["gm"])
            + gm_cs * rl_n * (1 - devices["ma2"]["gm"] / devices["mc1"]["gm"]))
    gamma = devices["mcs"]["sid"] / (4 * BOLTZMANN * kelvin * gm_cs)
    factor = reference_noise_factor(gm_cs, gm_f, (rl_p + rl_n) / 2, SOURCE_RESISTANCE, gamma)
    return {"gain_db": 20 * math.log10(gain), "nf_db": 10 * math.log10(factor),
            "match_ohm": matched_source_resistance(gm_cg, gm_f, rl_p)}


def worst(values, sense):
    """The lowest ("min") or highest ("max") figure and its key, whatever the order."""
    if not values:
        raise ModelError("no figure to pick a worst from")
    pick = min if sense == "min" else max
    key = pick(sorted(values), key=lambda name: values[name])
    return key, values[key]


# THE NETWORK
# Every element of the extracted core enters as its admittance at the macro's operating point,
# Y = G + jwC, taken from its block bench at 1 GHz. Ports and bias lines enter as tables.

class Network:
    def __init__(self, parameters):
        self.parameters = parameters
        ground = set(parameters["ground"])
        names = set()
        for group in parameters["groups"].values():
            names.update(group["terminals"])
        for first, second, _ in parameters["wiring"]:
            names.update((first, second))
        for port in parameters["ports"].values():
            names.update(port["terminals"])
        self.nodes = sorted(names - ground)
        self.index = {name: position for position, name in enumerate(self.nodes)}
        for required in ("rfin", "outp", "outn"):
            if required not in self.index:
                raise ModelError(f"the network has no node {required}")

    def position(self, net):
        return self.index.get(net)

    def stamp(self, matrix, terminals, admittance):
        positions = [self.position(net) for net in terminals]
        for row, first in enumerate(positions):
            if first is None:
                continue
            for column, second in enumerate(positions):
                if second is not None:
                    matrix[first, second] += admittance[row][column]

    def nodal_matrix(self, frequency, source=True):
        """KCL at every node of the core, with the source resistance on rfin."""
        omega = 2 * math.pi * frequency
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        for group in self.parameters["groups"].values():
            self.stamp(matrix, group["terminals"], element_admittance(group, omega))
        for first, second, capacitance in self.parameters["wiring"]:
            admittance = 1j * omega * capacitance
            self.stamp(matrix, [first, second], [[admittance, -admittance],
                                                 [-admittance, admittance]])
        for port in self.parameters["ports"].values():
            self.stamp(matrix, port["terminals"], port_admittance(port, frequency))
        if source:
            rfin = self.index["rfin"]
            matrix[rfin, rfin] += 1.0 / SOURCE_RESISTANCE
        return matrix

    def solve(self, frequency, injections, source=True):
        """Node voltages for currents (from, to, amount) flowing through the network's elements."""
        matrix = self.nodal_matrix(frequency, source)
        currents = np.zeros(len(self.nodes), dtype=complex)
        for origin, target, amount in injections:
            if self.position(origin) is not None:
                currents[self.position(origin)] -= amount
            if self.position(target) is not None:
                currents[self.position(target)] += amount
        voltages = np.linalg.solve(matrix, currents)
        return {name: voltages[position] for name, position in self.index.items()}

    def driven(self, frequency, emf=1.0):
        """Node voltages for a source of this EMF behind the source resistance."""
        return self.solve(frequency, [("ground", "rfin", emf / SOURCE_RESISTANCE)])


def element_admittance(group, omega):
    conductance = np.asarray(group["conductance"], dtype=float)
    capacitance = np.asarray(group["capacitance"], dtype=float)
    return conductance + 1j * omega * capacitance


def port_admittance(port, frequency):
    """The port's table at this frequency, interpolated on a logarithmic frequency axis."""
    axis = np.log(np.asarray(port["frequency_hz"], dtype=float))
    where = math.log(frequency)
    if where < axis[0] - 1e-9 or where > axis[-1] + 1e-9:
        raise ModelError(f"{frequency:g} Hz is outside the port table of {port['terminals']}")
    real = np.asarray(port["real"], dtype=float)
    imag = np.asarray(port["imag"], dtype=float)
    size = len(port["terminals"])
    result = np.zeros((size, size), dtype=complex)
    for row in range(size):
        for column in range(size):
            result[row, column] = complex(np.interp(where, axis, real[:, row, column]),
                                          np.interp(where, axis, imag[:, row, column]))
    return result


def voltage_of(voltages, net):
    return voltages.get(net, 0.0)


# GAIN, EQ. (3) EXTENDED
# The Cc divider, the MCG gate on Cb1 and the vb1 line, the cascodes' input admittance, the pair,
# the mixer's load and the choke all come from the network rather than from ideal devices.

def branch_gains(parameters, frequency):
    voltages = Network(parameters).driven(frequency)
    vin = voltages["rfin"]
    return voltages["outp"] / vin, voltages["outn"] / vin


def voltage_gain(parameters, frequency):
    gain_p, gain_n = branch_gains(parameters, frequency)
    return gain_p - gain_n


def gain_db(parameters, frequency):
    return 20.0 * math.log10(abs(voltage_gain(parameters, frequency)))


# INPUT MATCH, EQ. (1) EXTENDED

def input_admittance(parameters, frequency):
    network = Network(parameters)
    voltages = network.solve(frequency, [("ground", "rfin", 1.0)], source=False)
    return 1.0 / voltages["rfin"]


def s11_db(parameters, frequency):
    admittance = input_admittance(parameters, frequency)
    reflection = (1.0 - admittance * SOURCE_RESISTANCE) / (1.0 + admittance * SOURCE_RESISTANCE)
    return 20.0 * math.log10(abs(reflection)) if reflection != 0 else -math.inf


# NOISE FACTOR, EQ. (4) EXTENDED
# Drain noise of every device the equations name, thermal noise of every passive element and
# port from the real part of its admittance, and the source at T0 (the noise bench's convention).

def noise_sources(parameters, frequency):
    kelvin = parameters["temp_c"] + 273.15
    omega = 2 * math.pi * frequency
    sources = []
    for name, device in parameters["devices"].items():
        drain, _, source = device["nets"]
        sources.append((name, [drain, source], np.array([[device["sid"], -device["sid"]],
                                                         [-device["sid"], device["sid"]]])))
    for name, group in parameters["groups"].items():
        if name in parameters["devices"] or group["model"].startswith("sg13_lv"):
            continue
        admittance = element_admittance(group, omega)
        sources.append((name, group["terminals"], thermal_density(admittance, kelvin)))
    for name, port in parameters["ports"].items():
        admittance = port_admittance(port, frequency)
        sources.append((name, port["terminals"], thermal_density(admittance, kelvin)))
    return sources


def thermal_density(admittance, kelvin):
    """4kT times the Hermitian part of the admittance, the noise of a passive network.

    The bias lines are not passive, so a negative part of their table is left out rather than
    let it cancel the noise of the rest."""
    hermitian = (admittance + admittance.conj().T) / 2
    values, vectors = np.linalg.eigh(hermitian)
    values = np.clip(values, 0.0, None)
    return 4 * BOLTZMANN * kelvin * (vectors @ np.diag(values) @ vectors.conj().T)


def output_transfers(network, frequency, terminals):
    """Differential output for one ampere injected into each terminal from ground."""
    transfers = []
    for net in terminals:
        if network.position(net) is None:
            transfers.append(0.0)
            continue
        voltages = network.solve(frequency, [("ground", net, 1.0)])
        transfers.append(voltages["outp"] - voltages["outn"])
    return np.array(transfers)


def noise_contributions(parameters, frequency):
    network = Network(parameters)
    contributions = {}
    for name, terminals, density in noise_sources(parameters, frequency):
        transfer = output_transfers(network, frequency, terminals)
        contributions[name] = float(np.real(transfer @ density @ transfer.conj()))
    source = output_transfers(network, frequency, ["rfin"])[0]
    reference = abs(source) ** 2 * 4 * BOLTZMANN * T0 / SOURCE_RESISTANCE
    return contributions, reference


def noise_factor(parameters, frequency):
    contributions, reference = noise_contributions(parameters, frequency)
    return 1.0 + sum(contributions.values()) / reference


def noise_figure_db(parameters, frequency):
    return 10.0 * math.log10(noise_factor(parameters, frequency))


# INTERMODULATION, EQS. (5) TO (9) EXTENDED
# Each device's drain current is a series about the bias in two terminal voltages (the input
# terminal and the drain, from two-dimensional DC sweeps), so the drain swing's share of the
# distortion is held as well as g2 and g3. The pair's currents are series in its differential and
# common gate voltages. The second- and third-order currents are injected into the same linear
# network, which carries the frequency dependence and the cascode node swing that eqs. (7) and (8)
# write out.

def nonlinear_elements(parameters):
    elements = {name: device["series"] for name, device in parameters["devices"].items()
                if "series" in device}
    elements["pair_differential"] = parameters["pair"]["differential"]
    elements["pair_common"] = parameters["pair"]["common"]
    return elements


def series_forms(series):
    """The symmetric quadratic and cubic forms of a series' second- and third-order terms."""
    count = len(series["variables"])
    quadratic = np.zeros((count, count))
    cubic = np.zeros((count, count, count))
    for key, value in series["coefficients"].items():
        powers = [int(power) for power in key.split(",")]
        indices = tuple(index for index, power in enumerate(powers) for _ in range(power))
        if len(indices) not in (2, 3):
            continue
        arrangements = set(itertools.permutations(indices))
        target = quadratic if len(indices) == 2 else cubic
        for arrangement in arrangements:
            target[arrangement] += value / len(arrangements)
    return quadratic, cubic


def controlling_voltages(parameters, voltages):
    return {name: np.array([sum(weight * voltage_of(voltages, net) for net, weight in variable)
                            for variable in series["variables"]])
            for name, series in nonlinear_elements(parameters).items()}


def nonlinear_injections(parameters, currents):
    """Currents of the higher-order terms, as (from, to, amount) through each element."""
    injections = []
    for name, amount in currents.items():
        # The pair's series already hold the src node's own response, so its common current
        # is returned to ground rather than through src a second time.
        if name == "pair_differential":
            injections.append(("outp", "src", amount / 2))
            injections.append(("outn", "src", -amount / 2))
        elif name == "pair_common":
            injections.append(("outp", "ground", amount / 2))
            injections.append(("outn", "ground", amount / 2))
        else:
            drain, _, source = parameters["devices"][name]["nets"]
            injections.append((drain, source, amount))
    return injections


def difference_phasors(parameters, network, forms, first, second, fa, fb):
    """Node voltages of the second-order product at fa - fb, for either order of the tones.

    A phasor at a negative frequency is the conjugate of the one at the positive frequency."""
    if fa > fb:
        currents = {name: first[name] @ quadratic @ np.conj(second[name])
                    for name, (quadratic, _) in forms.items()}
        return network.solve(fa - fb, nonlinear_injections(parameters, currents))
    currents = {name: second[name] @ quadratic @ np.conj(first[name])
                for name, (quadratic, _) in forms.items()}
    voltages = network.solve(fb - fa, nonlinear_injections(parameters, currents))
    return {name: np.conj(value) for name, value in voltages.items()}


def third_order_product(parameters, network, forms, fa, fb):
    """Node voltages at 2 fa - fb per EMF cubed, and the products at fa - fb per EMF squared."""
    first = controlling_voltages(parameters, network.driven(fa))
    second = controlling_voltages(parameters, network.driven(fb))
    difference = difference_phasors(parameters, network, forms, first, second, fa, fb)
    double_currents = {name: 0.5 * first[name] @ quadratic @ first[name]
                       for name, (quadratic, _) in forms.items()}
    double = network.solve(2 * fa, nonlinear_injections(parameters, double_currents))
    difference_control = controlling_voltages(parameters, difference)
    double_control = controlling_voltages(parameters, double)

    currents = {}
    for name, (quadratic, cubic) in forms.items():
        xa, xb = first[name], second[name]
        currents[name] = (xa @ quadratic @ difference_control[name]
                          + double_control[name] @ quadratic @ np.conj(xb)
                          + 0.75 * np.einsum("ijk,i,j,k", cubic, xa, xa, np.conj(xb)))
    return network.solve(2 * fa - fb, nonlinear_injections(parameters, currents)), difference, currents


def intermodulation(parameters, f1, f2, imbalance=(1.0, 1.0)):
    """IIP3 and IIP2 (dBm of available power per tone) and the IM3 currents of each element.

    IIP3 is that of the larger of the two IM3 products, as the two-tone bench reads it.
    imbalance scales the outp and outn branches: a mismatch sample's branch gains over the
    nominal ones, applied to the fundamental and to the second-order output alike."""
    network = Network(parameters)
    forms = {name: series_forms(series) for name, series in nonlinear_elements(parameters).items()}
    fundamental = network.driven(f1)
    lower, difference, currents = third_order_product(parameters, network, forms, f1, f2)
    upper, _, _ = third_order_product(parameters, network, forms, f2, f1)

    scale_p, scale_n = imbalance

    def output(voltages):
        return abs(scale_p * voltages["outp"] - scale_n * voltages["outn"])

    third = max(output(lower), output(upper))
    iip3 = available_dbm(math.sqrt(output(fundamental) / third))
    iip2 = (available_dbm(output(fundamental) / output(difference)) if output(difference) > 0
            else math.inf)
    return {"iip3_dbm": iip3, "iip2_dbm": iip2,
            "iip3_lower_dbm": available_dbm(math.sqrt(output(fundamental) / output(lower))),
            "iip3_upper_dbm": available_dbm(math.sqrt(output(fundamental) / output(upper))),
            "im3_currents": {name: abs(current) for name, current in currents.items()}}
