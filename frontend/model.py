"""Behavioural model of the front end, from small-signal parameters of its blocks."""

import json
import math

import numpy as np

from .estimate import LAW_EXPONENT, OFFSET_DB
from .spicedata import SpiceDataError

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
PORT_OHMS = 50.0
PAD_FARADS = 150e-15
CENTRE_HZ = 2.45e9
BAND_HZ = (2.40e9, 2.50e9)

# C_N's oxide spread, which the kit's corners do not vary
OXIDE_SPREAD = 0.036

# coil Q at 2.45 GHz at -20, 27 and 120 C
COIL_Q_POINTS = ((-20.0, 11.5), (27.0, 10.0), (120.0, 7.0))

# nodes of the stack, rfin and rfout at the pads, gate1 and gate2 behind the drawn gate resistance
NODES = ("rfin", "vg1", "gate1", "d1", "g2", "gate2", "mid", "d2", "rfout", "vg2")

DEVICE_KEYS = ("id_a", "gm_s", "gmb_s", "gds_s", "gm_slope_s_per_v", "gm_curvature_s_per_v2",
               "drain_noise_a2_per_hz", "capacitance_f")
COIL_KEYS = ("inductance_h", "series_ohm", "parallel_ohm", "end_f")
RESISTOR_KEYS = ("ohm", "end_f")
SCHEMA = {
    "corner": str,
    "temp_c": float,
    "vdd_v": float,
    "bias": ("vg1_v", "s1_v", "d1_v", "g2_v", "mid_v", "d2_v", "idd_a"),
    "m1": DEVICE_KEYS,
    "m2": DEVICE_KEYS,
    "coils": {"input": COIL_KEYS, "interstage": COIL_KEYS, "load": COIL_KEYS},
    "resistors": {"interstage": RESISTOR_KEYS, "load": RESISTOR_KEYS, "gate2": RESISTOR_KEYS,
                  "output": RESISTOR_KEYS, "gate1_drawn": RESISTOR_KEYS, "gate2_drawn": RESISTOR_KEYS},
    "capacitors": ("bypass_f", "coupling_f", "output_f"),
    "networks": ("gate1_ohm", "gate2_bias_ohm", "injector_rfin_s", "injector_rfout_s"),
    "divider": ("b1_f", "oxide_f", "junction_f", "b2_f", "din_f"),
    "linearity": ("difference_hz", "double_hz", "gate1_difference_ohm", "gate1_double_ohm",
                  "gate2_bias_difference_ohm", "gate2_bias_double_ohm"),
    "detector": ("law_exponent", "conversion_gain", "low_din_v", "high_din_v", "low_reading_v",
                 "high_reading_v", "offset_v"),
}
COMPLEX_KEYS = ("gate1_ohm", "gate2_bias_ohm", "injector_rfin_s", "injector_rfout_s", "gate1_difference_ohm",
                "gate1_double_ohm", "gate2_bias_difference_ohm", "gate2_bias_double_ohm")


class ModelError(SpiceDataError):
    pass


# parameter file

def _check_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")


def _check_value(value, where, name):
    if name == "capacitance_f":
        if not (isinstance(value, list) and len(value) == 3 and all(isinstance(row, list) and len(row) == 3
                                                                    for row in value)):
            raise ModelError(f"{where} must be a 3 x 3 matrix")
        for row in value:
            for entry in row:
                _check_number(entry, where)
    elif name in COMPLEX_KEYS:
        if not (isinstance(value, list) and len(value) == 2):
            raise ModelError(f"{where} must be [real, imaginary]")
        for entry in value:
            _check_number(entry, where)
    else:
        _check_number(value, where)


def check_parameters(parameters, schema=SCHEMA, where="parameters"):
    """Every key of the schema must be there with a value of its kind; nothing defaults."""
    if not isinstance(parameters, dict):
        raise ModelError(f"{where} is not a table")
    for name, kind in schema.items():
        if name not in parameters:
            raise ModelError(f"{where} has no {name}")
        value = parameters[name]
        place = f"{where}.{name}"
        if kind is str:
            if not isinstance(value, str) or not value:
                raise ModelError(f"{place} must be a name")
        elif kind is float:
            _check_number(value, place)
        elif isinstance(kind, dict):
            check_parameters(value, kind, place)
        else:
            if not isinstance(value, dict):
                raise ModelError(f"{place} is not a table")
            for key in kind:
                if key not in value:
                    raise ModelError(f"{place} has no {key}")
                _check_value(value[key], f"{place}.{key}", key)
    return parameters


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"the parameter file {path} is not JSON: {error}") from error
    return check_parameters(parameters, where=str(path))


def save_parameters(parameters, path):
    check_parameters(parameters)
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1, sort_keys=True)
        handle.write("\n")


def complex_value(pair):
    return complex(pair[0], pair[1])


# passives

def coil_impedance(omega, coil):
    """Series loss, then the inductor with its parallel loss: Z = Rs + (jwL || Rp)."""
    inductive = 1j * omega * coil["inductance_h"]
    return coil["series_ohm"] + inductive * coil["parallel_ohm"] / (inductive + coil["parallel_ohm"])


def coil_q(omega, coil):
    impedance = coil_impedance(omega, coil)
    return impedance.imag / impedance.real


def coil_q_law(temp_c):
    """Coil Q at 2.45 GHz, the quadratic through its three specified points."""
    total = 0.0
    for k, (t_k, q_k) in enumerate(COIL_Q_POINTS):
        term = q_k
        for m, (t_m, _) in enumerate(COIL_Q_POINTS):
            if m != k:
                term *= (temp_c - t_m) / (t_k - t_m)
        total += term
    return total


def tank_admittance(omega, coil, resistor_ohm, capacitance_f=0.0):
    """Parallel tank: the coil, a resistor across it and any capacitance, Y = 1/Zcoil + 1/R + jwC."""
    return 1 / coil_impedance(omega, coil) + 1 / resistor_ohm + 1j * omega * capacitance_f


def resonance_hz(inductance_h, capacitance_f):
    return 1 / (2 * math.pi * math.sqrt(inductance_h * capacitance_f))


# devices

def device_admittance(omega, device):
    """Quasi-static Y of a MOSFET, terminals (drain, gate, source), bulk at AC ground.

    i_d = gm v_gs + gmb v_bs + gds v_ds, with the capacitance matrix C[i][j] =
    dQ_i/dV_j measured at the corner, so Y = G + jwC. M2's bulk is its own source,
    which its measured gmb of zero and its capacitance matrix already hold.
    """
    gm, gmb, gds = device["gm_s"], device["gmb_s"], device["gds_s"]
    conductance = np.array([
        [gds, gm, -(gm + gmb + gds)],
        [0.0, 0.0, 0.0],
        [-gds, -gm, gm + gmb + gds],
    ])
    return conductance + 1j * omega * np.array(device["capacitance_f"])


def gamma(device, temp_c):
    """Channel noise factor against gm: S_id = 4 k T gamma gm."""
    return device["drain_noise_a2_per_hz"] / (4 * BOLTZMANN * (temp_c + 273.15) * device["gm_s"])


# node equations of the stack

class NodeEquations:
    """Kirchhoff's current law at each node, Y v = i."""

    def __init__(self, nodes=NODES):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), complex)

    def shunt(self, node, admittance):
        k = self.index[node]
        self.matrix[k, k] += admittance

    def branch(self, node_a, node_b, admittance):
        a, b = self.index[node_a], self.index[node_b]
        self.matrix[a, a] += admittance
        self.matrix[b, b] += admittance
        self.matrix[a, b] -= admittance
        self.matrix[b, a] -= admittance

    def device(self, nodes, admittance):
        rows = [self.index[node] for node in nodes]
        self.matrix[np.ix_(rows, rows)] += admittance

    def solve(self, currents):
        """Node voltages for a vector of injected currents, or for each column of a matrix."""
        try:
            return np.linalg.solve(self.matrix, currents)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the node equations are singular: {error}") from error

    def injection(self, node):
        vector = np.zeros(len(self.index), complex)
        vector[self.index[node]] = 1.0
        return vector


def injector_admittance(pair, omega):
    """The injector's off-state load, taken at 2.45 GHz, as a conductance and a capacitance."""
    admittance = complex_value(pair)
    return admittance.real + 1j * admittance.imag * omega / (2 * math.pi * CENTRE_HZ)


def stack_equations(omega, p, port_ohms=PORT_OHMS, gates=None):
    """The stacked CG-CS stage at one frequency, both ports terminated in port_ohms.

    gates holds the impedances of the VG1 and VG2 networks (gate1_ohm and
    gate2_bias_ohm), which are measured at 2.45 GHz and used across the band
    unless others are given.
    """
    coils, resistors, capacitors, networks = p["coils"], p["resistors"], p["capacitors"], p["networks"]
    gates = networks if gates is None else gates
    port = 1 / port_ohms
    pad = 1j * omega * PAD_FARADS
    equations = NodeEquations()

    def poly_branch(node_a, node_b, resistor):
        equations.branch(node_a, node_b, 1 / resistor["ohm"])
        equations.shunt(node_a, 1j * omega * resistor["end_f"])
        equations.shunt(node_b, 1j * omega * resistor["end_f"])

    # input match
    equations.shunt("rfin", port + pad + injector_admittance(networks["injector_rfin_s"], omega))
    equations.shunt("rfin", 1 / coil_impedance(omega, coils["input"]) + 1j * omega * coils["input"]["end_f"])

    # common gate, its gate on the VG1 bypass through the drawn gate resistance
    equations.shunt("vg1", 1 / complex_value(gates["gate1_ohm"]))
    equations.branch("vg1", "gate1", 1 / resistors["gate1_drawn"]["ohm"])
    equations.device(("d1", "gate1", "rfin"), device_admittance(omega, p["m1"]))

    # interstage tank from d1 to the middle node, with the coil's and the poly's end capacitance
    interstage, loading = coils["interstage"], resistors["interstage"]
    equations.branch("d1", "mid", tank_admittance(omega, interstage, loading["ohm"]))
    for node in ("d1", "mid"):
        equations.shunt(node, 1j * omega * (interstage["end_f"] + loading["end_f"]))

    # M2 gate coupling and its bias resistor from VG2
    equations.branch("d1", "g2", 1j * omega * capacitors["coupling_f"])
    poly_branch("g2", "vg2", resistors["gate2"])
    equations.shunt("vg2", 1 / complex_value(gates["gate2_bias_ohm"]))

    # middle node bypass, which is also M2's source degeneration
    equations.shunt("mid", 1j * omega * capacitors["bypass_f"])
    equations.branch("g2", "gate2", 1 / resistors["gate2_drawn"]["ohm"])
    equations.device(("d2", "gate2", "mid"), device_admittance(omega, p["m2"]))

    # load tank from VDD
    equations.shunt("d2", 1 / coil_impedance(omega, coils["load"]) + 1j * omega * coils["load"]["end_f"])
    equations.shunt("d2", 1 / resistors["load"]["ohm"] + 1j * omega * resistors["load"]["end_f"])

    # output block into the port
    equations.branch("d2", "rfout", 1j * omega * capacitors["output_f"])
    equations.shunt("rfout", 1 / resistors["output"]["ohm"] + 1j * omega * resistors["output"]["end_f"])
    equations.shunt("rfout", port + pad + injector_admittance(networks["injector_rfout_s"], omega))
    return equations


# two-port at the pads

def port_voltages(omega, p, port_ohms=PORT_OHMS):
    """Node voltages for a 1 V source EMF behind each port in turn, as columns (rfin, rfout)."""
    equations = stack_equations(omega, p, port_ohms)
    drives = np.column_stack([equations.injection("rfin"), equations.injection("rfout")]) / port_ohms
    return equations, equations.solve(drives)


def s_parameters(omega, p, port_ohms=PORT_OHMS):
    """S = 2 V / E - 1 at the pads, for a source EMF E behind each port resistance."""
    equations, voltages = port_voltages(omega, p, port_ohms)
    pads = [equations.index["rfin"], equations.index["rfout"]]
    return 2 * voltages[pads, :] - np.eye(2)


def input_admittance(s11, port_ohms=PORT_OHMS):
    return (1 - s11) / (1 + s11) / port_ohms


def input_admittance_terms(omega, p):
    """What loads rfin, term by term, with M1's share split by the terminal that drives it.

    M1's source current is Y_ss v_s + Y_sd v_d + Y_sg v_g, so per volt at rfin its
    input admittance is Y_ss (gm + gmb + gds and the source capacitance), the drain
    feedback Y_sd v_d/v_s (gds and C_sd) and the gate term Y_sg v_g/v_s from the
    VG1 bypass, which is not an AC ground at 2.45 GHz.
    """
    equations, voltages = port_voltages(omega, p)
    node = equations.index
    drive = voltages[:, 0]
    m1 = device_admittance(omega, p["m1"])
    input_coil = p["coils"]["input"]
    return {
        "pad": 1j * omega * PAD_FARADS,
        "injector": injector_admittance(p["networks"]["injector_rfin_s"], omega),
        "input coil": 1 / coil_impedance(omega, input_coil) + 1j * omega * input_coil["end_f"],
        "M1 source": m1[2, 2],
        "M1 drain feedback": m1[2, 0] * drive[node["d1"]] / drive[node["rfin"]],
        "M1 gate bypass": m1[2, 1] * drive[node["gate1"]] / drive[node["rfin"]],
    }


def common_gate_noise_factor(gamma_value, gm, gmb, source_ohms, temp_ratio=1.0):
    """F = 1 + gamma gm / ((gm + gmb)^2 Rs), lossless input and noiseless load.

    temp_ratio is the device temperature over 290 K. With gmb = 0 this is the
    familiar 1 + gamma / (gm Rs), and 1 + gamma at the match gm Rs = 1.
    """
    return 1 + temp_ratio * gamma_value * gm / ((gm + gmb) ** 2 * source_ohms)


def s_parameters_db(omega, p):
    return 20 * np.log10(np.abs(s_parameters(omega, p)))


# noise

def noise_sources(omega, p):
    """Each noise current: (name, node it enters, node it leaves or None, density in A^2/Hz).

    Passives make 4kT Re(Y) at the corner temperature. The VG1 bypass and the VG2
    replica are counted the same way, as if passive, and their share is small.
    """
    four_kt = 4 * BOLTZMANN * (p["temp_c"] + 273.15)
    coils, resistors, networks = p["coils"], p["resistors"], p["networks"]

    def thermal(admittance):
        return four_kt * max(complex(admittance).real, 0.0)

    return [
        ("M1 channel", "d1", "rfin", p["m1"]["drain_noise_a2_per_hz"]),
        ("M2 channel", "d2", "mid", p["m2"]["drain_noise_a2_per_hz"]),
        ("input coil", "rfin", None, thermal(1 / coil_impedance(omega, coils["input"]))),
        ("interstage coil", "d1", "mid", thermal(1 / coil_impedance(omega, coils["interstage"]))),
        ("interstage resistor", "d1", "mid", thermal(1 / resistors["interstage"]["ohm"])),
        ("M2 gate resistor", "g2", "vg2", thermal(1 / resistors["gate2"]["ohm"])),
        ("M1 gate resistance", "vg1", "gate1", thermal(1 / resistors["gate1_drawn"]["ohm"])),
        ("M2 gate resistance", "g2", "gate2", thermal(1 / resistors["gate2_drawn"]["ohm"])),
        ("VG2 replica", "vg2", None, thermal(1 / complex_value(networks["gate2_bias_ohm"]))),
        ("VG1 bypass", "vg1", None, thermal(1 / complex_value(networks["gate1_ohm"]))),
        ("load coil", "d2", None, thermal(1 / coil_impedance(omega, coils["load"]))),
        ("load resistor", "d2", None, thermal(1 / resistors["load"]["ohm"])),
        ("output resistor", "rfout", None, thermal(1 / resistors["output"]["ohm"])),
        ("injector at rfin", "rfin", None, thermal(injector_admittance(networks["injector_rfin_s"], omega))),
        ("injector at rfout", "rfout", None, thermal(injector_admittance(networks["injector_rfout_s"], omega))),
    ]


def noise_terms(omega, p):
    """Each source's output noise over the 50 ohm source's at 290 K, so F = 1 + their sum."""
    equations = stack_equations(omega, p)
    transfer = equations.solve(np.eye(len(equations.index), dtype=complex))
    output = equations.index["rfout"]

    def to_output(node_in, node_out):
        gain = transfer[output, equations.index[node_in]]
        if node_out is not None:
            gain = gain - transfer[output, equations.index[node_out]]
        return abs(gain) ** 2

    source = 4 * BOLTZMANN * T0_KELVIN / PORT_OHMS * to_output("rfin", None)
    return {name: density * to_output(node_in, node_out) / source
            for name, node_in, node_out, density in noise_sources(omega, p)}


def noise_factor(omega, p):
    return 1 + sum(noise_terms(omega, p).values())


def noise_figure_db(omega, p):
    return 10 * math.log10(noise_factor(omega, p))


# linearity

# each device's channel, drain then source, and its gate
CHANNELS = {"m1": ("d1", "rfin", "gate1"), "m2": ("d2", "mid", "gate2")}


def taylor_coefficients(device):
    """i = a1 v + a2 v^2 + a3 v^3 about the bias, v the gate-source voltage."""
    return device["gm_s"], device["gm_slope_s_per_v"] / 2, device["gm_curvature_s_per_v2"] / 6


def feedback_impedance(omega, p, name, gates=None):
    """VGS per amp of extra channel current, T = -v_gs / i, with the device's own gm in the loop.

    For a source impedance Z alone this is Z / (1 + gm Z), so a well degenerated
    device has T near 1/gm.
    """
    drain, source, gate = CHANNELS[name]
    equations = stack_equations(omega, p, gates=gates)
    current = equations.injection(source) - equations.injection(drain)
    voltages = equations.solve(current)
    return voltages[equations.index[source]] - voltages[equations.index[gate]]


def interaction_coefficient(a2, a3, spacing_impedance, double_impedance):
    """e = a3 - (2/3) a2^2 (2 T(w1 - w2) + T(2w)), the IM3 coefficient of a device in feedback."""
    return a3 - (2 / 3) * a2 ** 2 * (2 * spacing_impedance + double_impedance)


def third_order_coefficient(omega, p, name):
    """a3 with the second-order interaction, e = a3 - (2/3) a2^2 (2 T(w1 - w2) + T(2w)).

    The device's own v^2 current at the tone spacing and at twice the tone comes
    back to its gate-source voltage through T and mixes with the tones once more.
    At the spacing, M2's source sits on M1's drain through the interstage coil, so
    T is near 1/gm2 there and this term outweighs a3.
    """
    linearity = p["linearity"]
    difference = {"gate1_ohm": linearity["gate1_difference_ohm"],
                  "gate2_bias_ohm": linearity["gate2_bias_difference_ohm"]}
    double = {"gate1_ohm": linearity["gate1_double_ohm"], "gate2_bias_ohm": linearity["gate2_bias_double_ohm"]}
    _, a2, a3 = taylor_coefficients(p[name])
    spacing = feedback_impedance(2 * math.pi * linearity["difference_hz"], p, name, difference)
    second = feedback_impedance(2 * math.pi * linearity["double_hz"], p, name, double)
    return interaction_coefficient(a2, a3, spacing, second)


def intercept_amplitude(a1, a3):
    """IP3 amplitude of v for i = a1 v + a3 v^3, sqrt(4/3 |a1/a3|)."""
    if a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1 / a3))


def available_dbm(emf_amplitude, port_ohms=PORT_OHMS):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * port_ohms) / 1e-3)


def gate_source_gain(omega, p):
    """Each device's VGS per volt of source EMF at rfin."""
    equations, voltages = port_voltages(omega, p)
    drive = voltages[:, 0]
    node = equations.index
    return {name: drive[node[gate]] - drive[node[source]] for name, (_, source, gate) in CHANNELS.items()}


def iip3_terms(omega, p, interaction=True):
    """Each device's input IP3 as available power, from its curvature and its VGS per volt of EMF."""
    gains = gate_source_gain(omega, p)
    terms = {}
    for name, gain in gains.items():
        a1, _, a3 = taylor_coefficients(p[name])
        if interaction:
            a3 = third_order_coefficient(omega, p, name)
        terms[name] = available_dbm(intercept_amplitude(a1, a3) / abs(gain))
    return terms


def iip3_dbm(omega, p, interaction=True):
    """Cascade input IP3, 1/A^2 = sum of 1/A_k^2 over the devices, their products taken in phase."""
    total = sum(10 ** (-level / 10) for level in iip3_terms(omega, p, interaction).values())
    return -10 * math.log10(total)


# detector and gain estimate

def detector_reading(amplitude_v, detector):
    """Reading = k a^p, k the conversion gain and p the law exponent, a the tone at din."""
    return detector["conversion_gain"] * amplitude_v ** detector["law_exponent"]


def centre_amplitude(detector):
    """din amplitude at the centre level, halfway in dB between the two levels of the fixture."""
    return math.sqrt(detector["low_din_v"] * detector["high_din_v"])


def divider_shunt(divider, oxide_scale=1.0):
    """Shunt at the divider node, C_ox + C_j + C_B2 C_din / (C_B2 + C_din)."""
    branch = divider["b2_f"] * divider["din_f"] / (divider["b2_f"] + divider["din_f"])
    return divider["oxide_f"] * oxide_scale + divider["junction_f"] + branch


def divider_ratio(divider, oxide_scale=1.0):
    """Path B's first division, C_B1 / (C_B1 + shunt)."""
    return divider["b1_f"] / (divider["b1_f"] + divider_shunt(divider, oxide_scale))


def oxide_term_db(divider, spread=None):
    """Rise of the estimate when C_N's oxide capacitance is up by spread.

    Reading B goes as the divider's ratio to the power p, and the estimate takes
    20/p log10 of it, so the estimate moves by 20 log10 of the ratio's change.
    An all-oxide shunt far larger than C_B1 gives 20 log10(1 + spread).
    """
    spread = OXIDE_SPREAD if spread is None else spread
    return 20 * math.log10(divider_ratio(divider, 1.0) / divider_ratio(divider, 1 + spread))


def gain_estimate_db(va, vb, offset_db=None, law_exponent=None):
    """Tester's estimate K + (20/p) log10(V_A / V_B), with the tester's constants unless given."""
    offset_db = OFFSET_DB if offset_db is None else offset_db
    law_exponent = LAW_EXPONENT if law_exponent is None else law_exponent
    if va <= 0 or vb <= 0:
        raise ModelError(f"readings must be positive: A {va * 1e3:.4g} mV, B {vb * 1e3:.4g} mV")
    return offset_db + (20 / law_exponent) * math.log10(va / vb)


def estimate_error_db(s21_db, detector, offset_v=0.0, oxide_scale=1.0, divider=None):
    """Estimate minus S21 for a residual detector offset and a scaled oxide.

    Reading B is the detector at the centre level, moved by the oxide through the
    divider's ratio, and reading A sits (S21 - K) dB away in amplitude. Both carry
    the same offset, since it is the difference of the detector and its replica.
    """
    centre = centre_amplitude(detector)
    amplitude_b = centre
    if divider is not None:
        amplitude_b *= divider_ratio(divider, oxide_scale) / divider_ratio(divider, 1.0)
    amplitude_a = centre * 10 ** ((s21_db - OFFSET_DB) / 20)
    va = detector_reading(amplitude_a, detector) + offset_v
    vb = detector_reading(amplitude_b, detector) + offset_v
    return gain_estimate_db(va, vb) - s21_db


# figures

def band_frequencies(points=11):
    return np.linspace(BAND_HZ[0], BAND_HZ[1], points)


def model_figures(p):
    centre = 2 * math.pi * CENTRE_HZ
    band = [2 * math.pi * frequency for frequency in band_frequencies()]
    s_centre = s_parameters_db(centre, p)
    s_band = np.array([s_parameters_db(omega, p) for omega in band])
    noise = noise_terms(centre, p)
    inputs = input_admittance_terms(centre, p)
    kelvin = p["temp_c"] + 273.15
    intercepts = iip3_terms(centre, p)
    cubic = iip3_terms(centre, p, interaction=False)
    detector = p["detector"]
    return {
        "s21_db": float(s_centre[1, 0]),
        "s21_min_db": float(s_band[:, 1, 0].min()),
        "s11_db": float(s_centre[0, 0]),
        "s11_max_db": float(s_band[:, 0, 0].max()),
        "s22_max_db": float(s_band[:, 1, 1].max()),
        "nf_db": max(noise_figure_db(omega, p) for omega in band),
        "nf_m1_share": noise["M1 channel"] / sum(noise.values()),
        "m1_noise": noise["M1 channel"],
        "m1_noise_closed_form": common_gate_noise_factor(gamma(p["m1"], p["temp_c"]), p["m1"]["gm_s"],
                                                         p["m1"]["gmb_s"], PORT_OHMS, kelvin / T0_KELVIN) - 1,
        "m1_input_ms": 1e3 * sum(value for name, value in inputs.items() if name.startswith("M1")).real,
        "iip3_dbm": iip3_dbm(centre, p),
        "iip3_m1_dbm": intercepts["m1"],
        "iip3_m2_dbm": intercepts["m2"],
        "iip3_cubic_dbm": -10 * math.log10(sum(10 ** (-level / 10) for level in cubic.values())),
        "gm1_ms": 1e3 * p["m1"]["gm_s"],
        "gm2_ms": 1e3 * p["m2"]["gm_s"],
        "core_ma": 1e3 * p["m1"]["id_a"],
        "interstage_q": coil_q(centre, p["coils"]["interstage"]),
        "coil_q_law": coil_q_law(p["temp_c"]),
        "law_exponent": detector["law_exponent"],
        "centre_mv": 1e3 * detector_reading(centre_amplitude(detector), detector),
        "oxide_db": oxide_term_db(p["divider"]),
        "divider_oxide_share": p["divider"]["oxide_f"] / divider_shunt(p["divider"]),
    }
