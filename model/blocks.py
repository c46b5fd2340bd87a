"""Block benches that give the model its parameters, and their readers."""

import re
from dataclasses import dataclass

import numpy as np

from model.filter import BOLTZMANN, Half, ModelError, NoiseSource

HALVES = ("p", "n")
# every block is driven differentially, as in the filter, so that the shared bias, level servo
# and tap gate see no signal
SENSE = {"p": 1, "n": -1}
# 40 kOhm rppd across the inputs: each half sees half of it to the differential ground
SOURCE_RESISTANCE = 40e3

# device roles by gate net and the unordered pair of drain and source nets; {h} is the half.
# A gate of None marks an rppd resistor by its two ends. A role whose nets name no half, such as
# the gate-side source's bias leg, is one device set shared by both halves.
ROLES = {
    "biquad": {
        "m1": ("shift_{h}", {"in_{h}", "vss"}),
        "m2": ("shift_{h}", {"lp_{h}", "vss"}),
        "m3": ("vcg", {"gate_{h}", "source3_{h}"}),
        "degeneration3": (None, {"source3_{h}", "in_{h}"}),
        "source_in": ("vbp", {"in_{h}", "vdd"}),
        "source_gate": ("vbp_gate", {"gate_{h}", "vdd"}),
        "source_gate_start": ("vbp", {"gate_{h}", "vdd"}),
        "gate_bias": ("vbp_gate", {"vbp_gate", "vdd"}),
        "gate_bias_sink": ("vbn", {"vbp_gate", "vss"}),
        "follower": ("gate_{h}", {"vdd", "follow_{h}"}),
        "follower_sink": ("vbn", {"follow_{h}", "vss"}),
        "lift": ("vlift", {"shift_{h}", "vss"}),
        "shift_pulldown": ("enable_bar", {"shift_{h}", "vss"}),
    },
    "summing_mirror": {
        "tap_input": ("mirror_{h}", {"drain_{h}", "vdd"}),
        "tap_copy": ("mirror_{h}", {"sum_{h}", "vdd"}),
        "tap_sink": ("sink_gate", {"hp_{h}", "vss"}),
        "tap_loop": ("loop_gate", {"mirror_{h}", "hp_{h}"}),
        "tap_pullup": ("pref", {"mirror_{h}", "vdd"}),
        "tap_drain": ("drain_{h}", {"drain_{h}", "hp_{h}"}),
    },
    "pole_mirror": {
        "pole_diode": ("sum_{h}", {"sum_{h}", "source_diode_{h}"}),
        "pole_output": ("sum_{h}", {"out_{h}", "source_output_{h}"}),
    },
}
INSTANCES = {"biquad": "xbiquad", "summing_mirror": "xsumming", "pole_mirror": "xpole"}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("gm", "gmb", "gds", "ids", "sid", "sfl")


@dataclass(frozen=True)
class Device:
    path: str
    kind: str

    @property
    def transistor(self):
        return self.kind in TRANSISTORS

    def probe(self, parameter):
        return f"@n.{self.path}.n{self.kind}[{parameter}]"


def subckt_lines(cells, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", cells, re.S | re.M | re.I)
    if not match:
        raise ModelError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def terminals(line):
    """Kind, gate and the unordered pair of channel nets of a MOS or rppd instance, or None."""
    fields = line.split()
    if len(fields) < 5 or not fields[0].lower().startswith("x"):
        return None
    if fields[4].lower() == "rppd":
        return "rppd", None, {fields[1], fields[2]}
    if len(fields) >= 6 and fields[5].lower() in TRANSISTORS:
        return fields[5].lower(), fields[2], {fields[1], fields[3]}
    return None


def devices(cells):
    """Every device of each role, found by its nets in the netlist (schematic or extracted).

    The key is the role and its half, or None for a role shared by both halves.
    """
    found = {}
    for cell, roles in ROLES.items():
        lines = subckt_lines(cells, cell)
        for role, (gate, channel) in roles.items():
            shared = not any("{h}" in net for net in (gate or "", *channel))
            for half in (None,) if shared else HALVES:
                gate_net = gate.format(h=half) if gate else None
                channel_nets = {net.format(h=half) for net in channel}
                members = []
                for line in lines:
                    found_terminals = terminals(line)
                    if found_terminals is None:
                        continue
                    kind, line_gate, line_channel = found_terminals
                    if (kind == "rppd") != (gate is None):
                        continue
                    if line_gate == gate_net and line_channel == channel_nets:
                        members.append(Device(f"xdut.{INSTANCES[cell]}.{line.split()[0].lower()}", kind))
                if not members:
                    where = "both halves" if shared else f"half {half}"
                    raise ModelError(f"no {role} device in {cell}, {where}")
                found[(role, half)] = members
    return found


# the whole filter at rest: node levels, device operating points and its response

LEVELS = {
    "in": "v(in_{h})",
    "source3": "v(xdut.xbiquad.source3_{h})",
    "gate": "v(xdut.gate_{h})",
    "sum": "v(xdut.sum_{h})",
    "hp": "v(xdut.hp_{h})",
    "source_diode": "v(xdut.xpole.source_diode_{h})",
    "source_output": "v(xdut.xpole.source_output_{h})",
    "vdd": "v(vdd)",
}


def filter_body(found):
    prints = [f"print {expression.format(h=half)}" for half in HALVES for expression in LEVELS.values()]
    for members in found.values():
        for device in members:
            if device.transistor:
                prints += [f"print {device.probe(parameter)}" for parameter in PARAMETERS]
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "iin in_n in_p dc 0 ac 1",
        "",
        ".control",
        "op",
        *prints,
        "ac dec 40 1k 200Meg",
        "let iout = (i(vsensep) - i(vsensen)) / 2",
        "write filter.raw iout",
        ".endc",
    ])


def printed(log):
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise ModelError(f"unreadable value {value!r} for {name}") from error
    return values


def value(values, name):
    key = name.lower()
    if key not in values:
        raise ModelError(f"the run printed no {name}")
    return values[key]


def rest(log, found):
    """Node levels and summed device operating points of each role at rest."""
    values = printed(log)
    levels = {(node, half): value(values, expression.format(h=half))
              for half in HALVES for node, expression in LEVELS.items()}
    operating = {}
    for key, members in found.items():
        transistors = [device for device in members if device.transistor]
        if transistors:
            operating[key] = {parameter: sum(value(values, device.probe(parameter)) for device in transistors)
                              for parameter in PARAMETERS}
    return levels, operating


def degeneration3(levels, operating, half):
    """m3's source resistor, from its drop at rest."""
    return (levels[("source3", half)] - levels[("in", half)]) / abs(operating[("m3", half)]["ids"])


def m3_feedback(levels, operating, half):
    """(gm + gmb + gds) r of m3 and its source resistor, the factor that divides its conductances."""
    point = operating[("m3", half)]
    return (point["gm"] + point["gmb"] + point["gds"]) * degeneration3(levels, operating, half)


def m3_output_conductance(levels, operating, half):
    """m3 with its source resistor, seen from the gate node with the input node held."""
    return operating[("m3", half)]["gds"] / (1 + m3_feedback(levels, operating, half))


# the blocks alone, each held at the filter's rest levels

def block_body(levels, operating):
    def level(node, half):
        return f"{levels[(node, half)]:.6g}"

    lines = ["vdd vdd 0 {vdd}", ""]

    # biquad with its bias, input node driven (a) and gate node driven (b). Both nodes reach their
    # sources through 1 F, so the biquad's own loop sets their rest levels, as in the filter.
    # vlift is held for ac through 1 F as well. With the gate nodes held, the level servo runs open
    # loop, and under mismatch its sense pair turns the differential drive into a lift current
    # that grows as 1/f. In the filter the servo's own loop holds that common mode down.
    for tag, driven in (("a", "in"), ("b", "gate")):
        lines.append(f"xbias_{tag} vbp_{tag} vbn_{tag} vcg_{tag} vlift_{tag} gate_p_{tag} gate_n_{tag} vdd enable_bar_{tag} vdd 0 constant_gm_bias")
        lines.append(f"xbiquad_{tag} in_p_{tag} in_n_{tag} gate_p_{tag} gate_n_{tag} lp_p_{tag} lp_n_{tag} "
                     f"vbp_{tag} vbn_{tag} vcg_{tag} vlift_{tag} enable_bar_{tag} vdd 0 biquad")
        lines.append(f"cvlift_{tag} vlift_{tag} 0 1")
        for half in HALVES:
            for node in ("in", "gate"):
                ac = f" ac {SENSE[half]}" if node == driven else ""
                lines.append(f"c{node}_{half}_{tag} {node}_{half}_{tag} {node}_ac_{half}_{tag} 1")
                lines.append(f"v{node}_{half}_{tag} {node}_ac_{half}_{tag} 0 dc 0{ac}")
            lines.append(f"vlp_{half}_{tag} lp_{half}_{tag} 0 dc {level('sum', half)}")
        lines.append("")

    # tap: a current into hp, the summing node held
    lines.append("xbias_c vbp_c vbn_c vcg_c vlift_c gate_p_c gate_n_c vdd enable_bar_c vdd 0 constant_gm_bias")
    lines.append("xsumming_c hp_p_c hp_n_c sum_p_c sum_n_c vbn_c vdd enable_bar_c vdd 0 summing_mirror")
    for half in HALVES:
        lines.append(f"vgate_{half}_c gate_{half}_c 0 dc {level('gate', half)}")
        lines.append(f"ihp_{half}_c 0 hp_{half}_c dc 0 ac {SENSE[half]}")
        lines.append(f"vsum_{half}_c sum_{half}_c 0 dc {level('sum', half)}")
    lines.append("")

    # pole mirror: its rest current and a unit current drawn from the summing node
    lines.append("xpole_d sum_p_d sum_n_d out_p_d out_n_d vdd vdd 0 pole_mirror")
    for half in HALVES:
        current = abs(operating[("pole_diode", half)]["ids"])
        lines.append(f"isum_{half}_d sum_{half}_d 0 dc {current:.6g} ac {SENSE[half]}")
        lines.append(f"vsense_{half}_d out_{half}_d load_{half}_d 0")
        lines.append(f"xrload_{half}_d load_{half}_d 0 0 rppd w=2u l=15.4u")
    lines.append("")

    # trim bank at the stored code, its nodes held
    lines.append("xtrim_e in_p_e in_n_e hp_p_e hp_n_e gate_p_e gate_n_e sum_p_e sum_n_e trim0 trim1 trim2 vdd 0 trim_bank")
    for index in range(3):
        lines.append(f"erail{index} rail{index} 0 vdd 0 {{trim_b{index}}}")
        lines.append(f"rtrim{index} rail{index} trim{index} 1k")
    for half in HALVES:
        for node in ("in", "gate", "sum"):
            lines.append(f"v{node}_{half}_e {node}_{half}_e 0 dc {level(node, half)} ac {SENSE[half]}")
        lines.append(f"vhp_{half}_e hp_{half}_e 0 dc {level('hp', half)}")
    lines.append("")

    vectors = []
    for half in HALVES:
        vectors += [f"i(vin_{half}_a)", f"i(vgate_{half}_a)", f"i(vlp_{half}_a)",
                    f"i(vin_{half}_b)", f"i(vgate_{half}_b)", f"i(vlp_{half}_b)",
                    f"v(hp_{half}_c)", f"i(vsum_{half}_c)",
                    f"v(sum_{half}_d)", f"i(vsense_{half}_d)",
                    f"i(vin_{half}_e)", f"i(vhp_{half}_e)", f"i(vgate_{half}_e)", f"i(vsum_{half}_e)"]
    lines += [
        ".control",
        "ac dec 10 10k 10Meg",
        f"write blocks.raw {' '.join(vectors)}",
        ".endc",
    ]
    return "\n".join(lines)


# low, where conductances show, and middle, where capacitances do; the run has ten points a decade
LOW_HZ = 10e3
MIDDLE_HZ = 1e6
# the run's point at the 5 MHz band edge
EDGE_HZ = 10 ** 6.7


def _vector(plot, name):
    values = np.asarray(plot[name], dtype=complex) * SENSE[name.split("_")[-2]]
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is not finite")
    return values


def _index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-3 * target:
        raise ModelError(f"the block run has no point at {target:g} Hz")
    return index


def shift_network(frequency, transconductance):
    """gm1 (1 + s tz) / (1 + s a + s^2 b) fitted to m1's transconductance from the gate node.

    The bypassed shift resistor gives a lead-lag (its zero from the bypass capacitor, its pole
    with m1 and m2's gates added) and the follower a pole of its own. The fit is linear in
    gm1, gm1 tz, a and b.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = np.asarray(transconductance, dtype=complex)
    columns = np.stack([np.ones_like(s), s, -s * y, -s * s * y], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([y.real, y.imag])
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    gm1, lead, a, b = solution / scale
    if gm1 <= 0 or a <= 0 or b < 0:
        raise ModelError(f"m1's transconductance does not fit a lead-lag: gm1 {gm1:.3g}, a {a:.3g}, b {b:.3g}")
    return gm1, lead / gm1, a, b


def input_admittance(frequency, admittance):
    """g + s C + s C_shift / (1 + s tau) from the input node's own admittance.

    m1's drain-gate capacitance drives the shift node, and m1 turns that back into current at
    the input node until the bypass capacitor shorts the shift resistor: about 3 pF below 0.5 MHz
    and 10 uS above it at tt. g and C + C_shift are read low, C and g + C_shift / tau at the
    band edge, where omega tau is near 10 and the branch reads as its conductance within 1%.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    low, edge = _index(frequency, LOW_HZ), _index(frequency, EDGE_HZ)
    conductance = y[low].real
    capacitance = y[edge].imag / (2 * np.pi * frequency[edge])
    shift_capacitance = y[low].imag / (2 * np.pi * frequency[low]) - capacitance
    step = y[edge].real - conductance
    if shift_capacitance <= 0 or step <= 0:
        raise ModelError(f"the input node's admittance has no shift branch: {shift_capacitance:.3g} F, {step:.3g} S")
    return conductance, capacitance, shift_capacitance, shift_capacitance / step


def halves(plot, levels, operating):
    """Each half's parameters from one block run, with m3's output conductance from the filter at rest.

    m3 and its source resistor act as one device between the gate and input nodes, so gm3 and
    gds3 are the pair's: gm3 is the block's forward transconductance less gds3.
    """
    frequency = np.real(plot.scale)
    low, middle = _index(frequency, LOW_HZ), _index(frequency, MIDDLE_HZ)
    omega = 2 * np.pi * MIDDLE_HZ
    result = []
    for half in HALVES:
        def into(net, tag):
            # a holding source's current flows into its positive node, so the block draws minus it
            return -_vector(plot, f"i(v{net}_{half}_{tag})")

        y11, y21 = into("in", "a"), into("gate", "a")
        y12, y22, ylp = into("in", "b"), into("gate", "b"), into("lp", "b")
        # m3's drain sits on the gate node, so its output conductance shows in all four terms
        gds3 = m3_output_conductance(levels, operating, half)
        gm1, lead_tau, lag_a, lag_b = shift_network(frequency, y12 + gds3)
        in_conductance, in_capacitance, in_shift_capacitance, in_shift_tau = input_admittance(frequency, y11 + y21)

        impedance = _vector(plot, f"v(hp_{half}_c)")[middle]
        z_sum = -_vector(plot, f"v(sum_{half}_d)")
        bank = {node: abs(_vector(plot, f"i(v{node}_{half}_e)")[middle].imag) / omega
                for node in ("in", "hp", "gate", "sum")}

        result.append(Half(
            gm1=gm1,
            lead_tau=lead_tau,
            lag_a=lag_a,
            lag_b=lag_b,
            gm3=-y21[low].real - gds3,
            gds3=gds3,
            in_conductance=in_conductance,
            in_capacitance=in_capacitance + bank["in"] - bank["hp"],
            in_shift_capacitance=in_shift_capacitance,
            in_shift_tau=in_shift_tau,
            gate_conductance=y22[low].real - gds3,
            gate_capacitance=y22[middle].imag / omega,
            alpha=(ylp[low] / (y12[low] + gds3)).real,
            c1=bank["hp"],
            c2=bank["gate"],
            c3=bank["sum"],
            tap_resistance=impedance.real,
            tap_inductance=impedance.imag / omega,
            k=abs(_vector(plot, f"i(vsum_{half}_c)")[low]),
            pole_conductance=(1 / z_sum[low]).real,
            sum_conductance=operating[("m2", half)]["gds"] + operating[("tap_copy", half)]["gds"],
            sum_capacitance=(1 / z_sum[middle]).imag / omega,
            beta=abs(_vector(plot, f"i(vsense_{half}_d)")[low]),
            source_conductance=2 / SOURCE_RESISTANCE,
        ).check())
    return result


def noise_sources(levels, operating, temperature):
    """Channel noise of each signal-path device at rest, placed where it enters its half."""
    kelvin = temperature + 273.15
    sources = []
    for half in HALVES:
        def source(role, node, weight=1.0):
            point = operating[(role, half)]
            return NoiseSource(f"{role}_{half}", point["sid"], point["sfl"], node, weight)

        def degeneration(node):
            resistance = (levels[("vdd", half)] - levels[(node, half)]) / abs(operating[("pole_diode", half)]["ids"])
            gm = operating[("pole_diode", half)]["gm"]
            return resistance, 1 / (1 + gm * resistance)

        k_nominal = operating[("tap_copy", half)]["gm"] / operating[("tap_input", half)]["gm"]
        diode_r, diode_share = degeneration("source_diode")
        output_r, output_share = degeneration("source_output")
        follower = operating[("follower", half)]["gm"]
        # the degenerated m3 passes its own drain noise divided by 1 + g r and the resistor's
        # noise current times g r / (1 + g r)
        feedback = m3_feedback(levels, operating, half)
        degeneration_r = degeneration3(levels, operating, half)
        half_sources = [
            source("m1", "in"),
            source("source_in", "in"),
            source("m3", "in_gate", 1 / (1 + feedback)),
            NoiseSource(f"degeneration3_{half}", 4 * BOLTZMANN * kelvin / degeneration_r, 0.0, "in_gate",
                        feedback / (1 + feedback)),
            source("source_gate", "gate"),
            source("source_gate_start", "gate"),
            source("m2", "sum"),
            # the follower and its sink move m1 and m2 together, so their noise cancels at low frequency
            NoiseSource(f"follower_{half}",
                        operating[("follower", half)]["sid"] + operating[("follower_sink", half)]["sid"],
                        operating[("follower", half)]["sfl"] + operating[("follower_sink", half)]["sfl"],
                        "follower", 1 / follower),
            source("tap_copy", "sum"),
            source("tap_input", "sum", k_nominal),
            source("tap_sink", "sum", k_nominal),
            source("pole_diode", "sum", diode_share),
            source("pole_output", "out", output_share),
            NoiseSource(f"diode_resistor_{half}", 4 * BOLTZMANN * kelvin / diode_r, 0.0, "sum",
                        1 - diode_share),
            NoiseSource(f"output_resistor_{half}", 4 * BOLTZMANN * kelvin / output_r, 0.0, "out",
                        1 - output_share),
        ]
        if half == "p":
            # the source resistance's noise current enters both halves in opposite senses
            half_sources.append(NoiseSource("source_resistance", 4 * BOLTZMANN * kelvin / SOURCE_RESISTANCE,
                                            0.0, "in", 2.0))
        sources.append(half_sources)
    return sources
