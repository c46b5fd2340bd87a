"""Small-signal model of one half of the filter and of the pseudo-differential pair."""

from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Half:
    """One half's small-signal parameters, in siemens, farads, ohms, henries and seconds.

    gm1 is m1's transconductance seen from the gate node at low frequency. The follower and the
    bypassed shift resistor shape it as (1 + s lead_tau) / (1 + s lag_a + s^2 lag_b). gm3 and gds3
    belong to the common-gate m3 with its source resistor, taken as one device between the gate and
    input nodes: each of m3's own is divided by 1 + (gm + gmb + gds) r. alpha is m2's share of
    m1's current, and k and beta are the tap copy's and the pole mirror's current ratios.
    in_shift_capacitance and in_shift_tau are the input node's branch through m1's drain-gate
    capacitance and the shift node.
    """

    gm1: float
    lead_tau: float
    lag_a: float
    lag_b: float
    gm3: float
    gds3: float
    in_conductance: float
    in_capacitance: float
    in_shift_capacitance: float
    in_shift_tau: float
    gate_conductance: float
    gate_capacitance: float
    alpha: float
    c1: float
    c2: float
    c3: float
    tap_resistance: float
    tap_inductance: float
    k: float
    pole_conductance: float
    sum_conductance: float
    sum_capacitance: float
    beta: float
    source_conductance: float

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value):
                raise ModelError(f"{field.name} is not finite: {value}")
        positive = ("gm1", "gm3", "c1", "c2", "c3", "pole_conductance", "alpha", "k", "beta")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive: {getattr(self, name)}")
        return self

    def scaled(self, factors):
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})


# biquad

def w0(half):
    return np.sqrt(half.gm1 * half.gm3 / ((half.c1 + half.in_capacitance) * (half.c2 + half.gate_capacitance)))


def q(half):
    c_in = half.c1 + half.in_capacitance
    c_gate = half.c2 + half.gate_capacitance
    return np.sqrt(half.gm1 * half.gm3 * c_in * c_gate) / (
        c_gate * (half.gm3 + half.in_conductance + half.source_conductance))


def zero_frequency(half):
    """Where alpha gm1 gm3 = k w^2 C1 C2, with an ideal tap."""
    return np.sqrt(half.alpha * half.gm1 * half.gm3 / (half.k * half.c1 * (half.c2 + half.gate_capacitance))) / (2 * np.pi)


def pole_frequency(half):
    return (half.pole_conductance + half.sum_conductance) / (2 * np.pi * (half.c3 + half.sum_capacitance))


def dc_gain(half):
    return half.alpha * half.beta * half.pole_conductance / (half.pole_conductance + half.sum_conductance)


# node equations

def shift(half, s):
    """m1's transconductance from the gate node through the follower and the shift network."""
    return half.gm1 * (1 + s * half.lead_tau) / (1 + s * half.lag_a + s * s * half.lag_b)


def pole(half, s):
    """Output current for a unit current drawn from the summing node, C3 included.

    The drains of m2 and the tap copy load the node beside the pole diode.
    """
    return half.beta * half.pole_conductance / (half.pole_conductance + half.sum_conductance
                                                + s * (half.c3 + half.sum_capacitance))


def transfer(half, frequency, at="in"):
    """Output current per unit current injected at a node: in, gate or sum.

    Input node: (gm3 + gds3 + g_in + s C_in + y_shift) v_in + i_c1 + (gm1 - gds3) v_gate = i
    Shift branch: y_shift = s C_shift / (1 + s tau_shift)
    Gate node: (gds3 + g_gate + s C2) v_gate - (gm3 + gds3) v_in = i
    C1 branch: i_c1 = s C1 v_in / (1 + s C1 z_hp), z_hp = r_hp + s l_hp
    Summing node: alpha gm1 v_gate + k i_c1, drawn through the pole mirror
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if at == "sum":
        return pole(half, s) + 0 * s
    gm1 = shift(half, s)
    gate = half.gds3 + half.gate_conductance + s * (half.c2 + half.gate_capacitance)
    c1_branch = s * half.c1 / (1 + s * half.c1 * (half.tap_resistance + s * half.tap_inductance))
    shift_branch = s * half.in_shift_capacitance / (1 + s * half.in_shift_tau)
    node_in = (half.gm3 + half.gds3 + half.in_conductance + half.source_conductance + s * half.in_capacitance
               + shift_branch + c1_branch)
    forward = half.gm3 + half.gds3
    back = gm1 - half.gds3
    # v_gate = (forward v_in + i_gate) / gate, put into the input node's equation
    if at == "in":
        v_in = 1 / (node_in + back * forward / gate)
        v_gate = forward * v_in / gate
    elif at == "gate":
        v_in = -(back / gate) / (node_in + back * forward / gate)
        v_gate = (forward * v_in + 1) / gate
    else:
        raise ModelError(f"no node {at!r}")
    return (half.alpha * gm1 * v_gate + half.k * c1_branch * v_in) * pole(half, s)


def response(halves, frequency):
    """Differential output current per unit differential input: the mean of the two halves."""
    positive, negative = halves
    return (transfer(positive, frequency) + transfer(negative, frequency)) / 2


# noise

@dataclass(frozen=True)
class NoiseSource:
    """A device's drain noise, sid + flicker / f in A^2/Hz, with where it enters the half."""

    name: str
    thermal: float
    flicker: float
    node: str
    weight: float = 1.0

    def density(self, frequency):
        return self.thermal + self.flicker / np.asarray(frequency, dtype=float)


def noise_transfer(half, source, frequency):
    if source.node == "in_gate":
        # a device between the gate and input nodes, such as m3 or its source resistor
        return transfer(half, frequency, "in") - transfer(half, frequency, "gate")
    if source.node == "follower":
        # a voltage at the follower's input moves m1 and m2 alike, but not m3
        gm1 = shift(half, 2j * np.pi * np.asarray(frequency, dtype=float))
        return gm1 * (half.alpha * transfer(half, frequency, "sum") - transfer(half, frequency, "in"))
    if source.node == "out":
        return np.ones_like(np.asarray(frequency, dtype=float)) + 0j
    return transfer(half, frequency, source.node)


def output_noise(halves, sources, frequency):
    """Output noise density of the differential current (A^2/Hz), halves uncorrelated."""
    total = np.zeros_like(np.asarray(frequency, dtype=float))
    for half, half_sources in zip(halves, sources):
        for source in half_sources:
            gain = noise_transfer(half, source, frequency) * source.weight
            total = total + source.density(frequency) * np.abs(gain) ** 2 / 4
    return total


def integrated_noise(frequency, density):
    """rms current over the frequency grid, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise needs a rising frequency grid of two points or more")
    return float(np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency))))
