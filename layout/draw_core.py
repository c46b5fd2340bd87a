import argparse
import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts
from netlist import read_subckt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Straps:
    """Vertical metal3 straps, one a net, that collect every track of that net."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = []
        self.x = {}
        self.extra = {}
        self.local = set()
        self.spans = {}

    def add(self, row):
        self.tracks.extend(row.tracks)

    def channel(self, nets, x):
        """Straps side by side from x, in the order given."""
        for net in nets:
            self.x[net] = parts.snap(x)
            x += parts.STRAP_PITCH
        return x

    def reach(self, net, y):
        self.extra.setdefault(net, []).append(y)

    def draw(self):
        spans = {}
        for track in self.tracks:
            if track.net not in self.x:
                if track.net in self.local:
                    track.draw(self.cell)
                    continue
                raise KeyError("no strap for net %s" % track.net)
            x = self.x[track.net]
            track.reach(x)
            track.draw(self.cell)
            parts.via(self.cell, "via2", x, track.y, tall=(parts.TRACK_WIDTH / 2, 0.19))
            spans.setdefault(track.net, []).append(track.y)
        for net, ys in self.extra.items():
            spans.setdefault(net, []).extend(ys)
        for net, ys in spans.items():
            x = self.x[net]
            y0 = min(ys) - 0.3
            y1 = max(ys) + 0.3
            parts.rect(self.cell, "metal3", x - parts.STRAP_WIDTH / 2, y0, x + parts.STRAP_WIDTH / 2, y1)
            self.spans[net] = (y0, y1)


class Floor:
    """Rows stacked upwards from y = 0, each centred on the first, and the straps that join them."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.straps = Straps(self.cell)
        self.y = 0.0
        self.right = 0.0
        self.axis = None
        self.notes = []

    def add(self, row, gap=1.0):
        trial = row.place(gdstk.Cell("probe"), 0.0, 0.0)
        if self.axis is None:
            self.axis = (trial.x1 - trial.x0) / 2
        x = self.axis - (trial.x1 - trial.x0) / 2
        placed = row.place(self.cell, x, self.y - trial.y0)
        self.straps.add(placed)
        self.y = placed.y1 + gap
        self.right = max(self.right, placed.x1)
        return placed


class Devices:
    def __init__(self, cell):
        self.ports, self.instances = read_subckt(os.path.join(ROOT, "circuit", cell + ".spice"), cell)
        self.used = {}

    def mos(self, name, count, finger_width):
        """count fingers of a MOS as (device, gate, source, drain)."""
        device = self.instances[name]
        drain, gate, source, _ = device.nets
        self.used[name] = self.used.get(name, 0) + count * finger_width
        return [(name, gate, source, drain)] * count

    def check(self):
        for name, device in self.instances.items():
            drawn = self.used.get(name, 0.0)
            if not device.model.startswith("sg13_lv"):
                if not drawn:
                    raise ValueError("%s is not drawn" % name)
                continue
            if abs(drawn - device.um("w")) > 0.005 * device.um("w"):
                raise ValueError("%s drawn %.3f um wide of %.3f um" % (name, drawn, device.um("w")))


def chain(fingers):
    """Orients each finger to share diffusion with the one before, else with the one after."""
    result = []
    for index, finger in enumerate(fingers):
        device, gate, source, drain = finger[:4]
        following = fingers[index + 1][2:4] if index + 1 < len(fingers) else ()
        best = None
        for left, right in ((source, drain), (drain, source)):
            score = (bool(result) and result[-1][3] == left, right in following)
            if best is None or score > best[0]:
                best = (score, (device, gate, left, right) + tuple(finger[4:]))
        result.append(best[1])
    return result


def mos_row(devices, kind, order, tap_net, finger_width=None):
    """A row from (name, fingers); a name that is no instance gives dummy fingers tied to that net."""
    names = {name for name, _ in order if name in devices.instances}
    lengths = {round(devices.instances[n].um("l"), 3) for n in names}
    if finger_width is None:
        widths = {parts.snap(devices.instances[n].finger_width) for n in names}
    else:
        widths = {parts.snap(finger_width)}
    if len(lengths) != 1 or len(widths) != 1:
        raise ValueError("row of unequal fingers: %s" % sorted(names))
    width = widths.pop()
    fingers = []
    for name, count in order:
        if name in devices.instances:
            fingers += devices.mos(name, count, width)
        else:
            fingers += [(None, name, name, name)] * count
    return parts.MosRow(kind, width, lengths.pop(), chain(fingers), tap_net)


def mixed_row(devices, kind, order, tap_net):
    """A row of devices each at its own finger width and length, from (name, fingers); a dummy is
    (net, fingers, device) and takes that device's finger."""
    fingers = []
    for entry in order:
        name, count = entry[:2]
        device = devices.instances[entry[2] if len(entry) > 2 else name]
        size = (parts.snap(device.finger_width), parts.snap(device.um("l")))
        if name in devices.instances:
            fingers += [finger + size for finger in devices.mos(name, count, size[0])]
        else:
            fingers += [(None, name, name, name) + size] * count
    first = fingers[0]
    return parts.MosRow(kind, first[4], first[5], chain(fingers), tap_net)


def pattern(text, legend, fingers=2, dummy="vss"):
    """A row order from one letter a unit; a letter not in the legend is a dummy unit."""
    return [(legend.get(letter, dummy), fingers) for letter in text]


def centroids(floor, row, title, pairs, tolerance):
    """Holds the listed devices of a placed row to one centroid each pair, within tolerance um."""
    worst = 0.0
    for first, second in pairs:
        a = row.centres[first]
        b = row.centres[second]
        offset = abs(sum(a) / len(a) - sum(b) / len(b))
        if offset > tolerance:
            raise ValueError("%s: %s and %s centroids %.3f um apart" % (title, first, second, offset))
        worst = max(worst, offset)
    floor.notes.append("%s: centroids within %.3f um" % (title, worst))


def segments(devices, pieces, running):
    """rppd segments from (instance, segments), each instance split into equal series pieces. Each
    segment turns against the one before, within an instance, or along the whole list if running."""
    resistors = []
    turn = 0
    for name, count in pieces:
        device = devices.instances[name]
        first, second, _ = device.nets
        length = device.um("l") / count
        nets = [first] + ["%s_%d" % (name[1:], k) for k in range(1, count)] + [second]
        for k in range(count):
            ends = (nets[k], nets[k + 1]) if (turn if running else k) % 2 == 0 else (nets[k + 1], nets[k])
            resistors.append(ends + (device.um("w"), length))
            turn += 1
        devices.used[name] = 1
    return resistors


def resistor_row(devices, pieces):
    """rppd segments side by side, each instance split into equal series pieces."""
    return parts.ResistorRow(segments(devices, pieces, False))


def resistor_string(devices, pieces):
    """rppd segments side by side as resistor_row, but with the turn of each segment pair kept across
    instances, so that a series string runs on without a gap. Heads of two neighbouring segments
    that share a net of no other device are joined on metal1 in place of a track."""
    terminals = {}
    for device in devices.instances.values():
        for net in device.nets[:3 if device.model == "rppd" else 4]:
            terminals[net] = terminals.get(net, 0) + 1
    resistors = segments(devices, pieces, True)
    links = set()
    for side in (0, 1):
        for before, after in zip(resistors, resistors[1:]):
            net = before[side]
            if net == after[side] and terminals.get(net, 0) <= 2 and net not in devices.ports:
                links.add(net)
    return parts.ResistorRow(resistors, links)


def finish(floor, devices):
    floor.straps.draw()
    devices.check()
    spare = max(floor.straps.x.values()) + parts.STRAP_PITCH
    for net in devices.ports:
        if net not in floor.straps.spans:
            # a port that no device reaches still gets its pin, so that LVS and the
            # simulations see the schematic as it stands
            parts.rect(floor.cell, "metal3", spare - 0.15, 0.0, spare + 0.15, 1.0)
            floor.straps.x[net] = spare
            floor.straps.spans[net] = (0.0, 1.0)
            spare += parts.STRAP_PITCH
        x = floor.straps.x[net]
        y0, y1 = floor.straps.spans[net]
        middle = (y0 + y1) / 2
        half = min(0.5, (y1 - y0) / 2)
        parts.pin(floor.cell, "metal3", net, x - 0.15, middle - half, x + 0.15, middle + half)
    for line in floor.notes:
        print("%s: %s" % (floor.cell.name, line))
    return floor.cell


# biquad

# two-finger units; a m1_p, b m2_p, c m1_n, d m2_n, with a dummy unit in the middle. Every
# device of the four has its centroid on the middle unit, so m2 to m1 holds 1:2 in each half
M12_ORDER = "acadcbabc-cdadcbaca"
M3_ORDER = "pnnppnn-ppnnppn"
FOLLOWER_ORDER = "npp-nnp"
# single fingers on one shared source; A in_p, B gate_p, C in_n, D gate_n, E and F the gate nodes
# start-up units, G the gate-side bias diode. The right half mirrors the left with the halves
# swapped, and A, B, C, D and G each have their centroid on the middle dummy
SOURCE_ORDER = ("BBDDDDBBDABCDBBGDDBBADBGDDDBBCDDBBDBBECFBDCDADB"
                "-DBCBABDEAFDDBDDBBADDBBBGDBCDDBBGDDBADCBDDBBBBDD")
BYPASS_GAP = 6.0


def bypass_caps(floor, devices, names):
    """Each bypass capacitor as two plates of half its area, one above the other, since one plate of
    its size would break MIM.g (5625 um2 a device). The straps reach up under the plates."""
    straps = floor.straps
    y = floor.y + BYPASS_GAP
    for name in names:
        device = devices.instances[name]
        top, bottom = device.nets
        width = device.um("w")
        height = parts.snap(device.um("l") / 2)
        devices.used[name] = 1
        for _ in range(2):
            box = parts.draw_cmim(floor.cell, floor.axis - width / 2, y, width, height)

            # bottom plate straight down to its strap
            x = straps.x[bottom]
            middle = y + height / 2
            parts.stack(floor.cell, x, middle, "metal3", "metal5", 1, 3)
            straps.reach(bottom, middle)

            # top plate on a topmetal1 tab into the gap below the plate
            x = straps.x[top]
            pad = (box[1] - 3.5, box[1] - 1.0)
            parts.rect(floor.cell, "topmetal1", x - 1.25, pad[0], x + 1.25, y + 1.5)
            parts.topvia_array(floor.cell, x - 1.25, pad[0], x + 1.25, pad[1])
            parts.stack(floor.cell, x, (pad[0] + pad[1]) / 2, "metal3", "metal5", 1, 3)
            straps.reach(top, (pad[0] + pad[1]) / 2)
            y = box[3] + BYPASS_GAP
    floor.y = y


def biquad():
    devices = Devices("biquad")
    floor = Floor("biquad")

    # m1 and m2 of both halves in one group
    legend = {"a": "xm1_p", "b": "xm2_p", "c": "xm1_n", "d": "xm2_n"}
    order = [("vss", 1)] + pattern(M12_ORDER, legend) + [("vss", 1)]
    row = floor.add(mos_row(devices, "nmos", order, "vss"))
    centroids(floor, row, "m1 and m2", [("xm1_p", "xm2_p"), ("xm1_n", "xm2_n"), ("xm1_p", "xm1_n")], 0.01)

    order = [("vss", 1)] + pattern(M3_ORDER, {"p": "xm3_p", "n": "xm3_n"}) + [("vss", 1)]
    row = floor.add(mos_row(devices, "nmos", order, "vss"))
    centroids(floor, row, "m3", [("xm3_p", "xm3_n")], 0.01)

    legend = {"p": "xmfollower_p", "n": "xmfollower_n"}
    order = [("vdd", 1)] + pattern(FOLLOWER_ORDER, legend, dummy="vdd") + [("vdd", 1)]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    legend = {"p": "xmfollower_sink_p", "g": "xmgate_bias_sink", "n": "xmfollower_sink_n"}
    order = [("vss", 1)] + pattern("pgn", legend, 1) + [("vss", 1)]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    order = [("vss", 1), ("xmlift_p", 1), ("xmlift_n", 1), ("vss", 1)]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    order = [("vss", 1), ("xmoff_shift_p", 1), ("xmoff_shift_n", 1), ("vss", 1)]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    floor.add(resistor_row(devices, [("xrshift_p", 2), ("xrshift_n", 2)]))
    floor.add(resistor_row(devices, [("xrdegeneration3_p", 1), ("xrdegeneration3_n", 1)]))

    # pmos sources of both halves in one group
    legend = {"A": "xmsource_in_p", "B": "xmsource_gate_p", "C": "xmsource_in_n", "D": "xmsource_gate_n",
              "E": "xmsource_gate_start_p", "F": "xmsource_gate_start_n", "G": "xmgate_bias"}
    order = [("vdd", 1)] + pattern(SOURCE_ORDER, legend, 1, "vdd") + [("vdd", 1)]
    row = floor.add(mos_row(devices, "pmos", order, "vdd"), gap=3.0)
    pairs = [("xmsource_in_p", "xmsource_gate_p"), ("xmsource_in_n", "xmsource_gate_n"),
             ("xmsource_in_p", "xmsource_in_n")]
    centroids(floor, row, "pmos sources", pairs, 0.35)

    # straps over the rows, the p half's on the left and the n half's on the right; the bypass
    # capacitors' straps run on up under the plates
    nets = ["follow_p", "shift_p", "in_p", "source3_p", "gate_p", "lp_p", "rshift_p_1", "vbp", "vbp_gate", "vss", "vcg",
            "vbn", "vlift", "enable_bar", "vdd", "rshift_n_1", "lp_n", "gate_n", "source3_n", "in_n", "shift_n", "follow_n"]
    floor.straps.channel(nets, floor.axis - (len(nets) - 1) * parts.STRAP_PITCH / 2)
    bypass_caps(floor, devices, ["xcbypass_n", "xcbypass_p"])
    return finish(floor, devices)


# summing mirror

SINK_LEFT = "npnpnpp"
SINK_RIGHT = "npnpnnp"
DRAIN_ORDER = "pnnppnnppnnp"
LOOP_ORDER = "pnnprrpnnppnnprrpnnp"


def summing_mirror():
    devices = Devices("summing_mirror")
    floor = Floor("summing_mirror")

    # sinks of both halves about the sink diode
    legend = {"p": "xmsink_p", "n": "xmsink_n"}
    order = ([("vss", 1)] + pattern(SINK_LEFT, legend) + [("xmsink_diode", 1), ("vss", 1)]
             + pattern(SINK_RIGHT, legend) + [("vss", 1)])
    row = floor.add(mos_row(devices, "nmos", order, "vss"))
    centroids(floor, row, "sinks", [("xmsink_p", "xmsink_n")], 0.1)

    floor.add(mos_row(devices, "nmos", [("vss", 1), ("xmreference_sink", 1), ("vss", 1)], "vss"))
    order = [("vss", 1), ("xmsink_cap", 3), ("xmgate_cap", 6), ("vss", 1)]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    floor.add(resistor_row(devices, [("xrshift", 8), ("xrreplica", 4)]))

    floor.add(mos_row(devices, "nmos", [("vss", 1), ("xmreplica_switch", 3), ("vss", 1)], "vss"))
    floor.add(mos_row(devices, "nmos", [("vss", 1), ("xmoff_loop_gate", 1), ("vss", 1)], "vss"))

    order = [("vss", 1)] + pattern(DRAIN_ORDER, {"p": "xmdrain_p", "n": "xmdrain_n"}) + [("vss", 1)]
    row = floor.add(mos_row(devices, "nmos", order, "vss"))
    centroids(floor, row, "drain diodes", [("xmdrain_p", "xmdrain_n")], 0.01)

    legend = {"p": "xmloop_p", "n": "xmloop_n", "r": "xmreplica"}
    order = [("vss", 1)] + pattern(LOOP_ORDER, legend) + [("vss", 1)]
    row = floor.add(mos_row(devices, "nmos", order, "vss"))
    centroids(floor, row, "loop devices", [("xmloop_p", "xmloop_n"), ("xmloop_p", "xmreplica")], 0.01)

    # input pmos and its copy interdigitated, one dummy beside each copy; thirteen input fingers
    # cannot be centred on one copy finger, so the input sits a thirteenth of a finger off
    order = [("vdd", 1), ("xmpullup_p", 4), ("xminput_p", 6), ("vdd", 1), ("xmcopy_p", 1), ("xminput_p", 7),
             ("xmreference", 2), ("xmdiode", 2), ("xmsource", 2), ("xmsink_bias", 1),
             ("xminput_n", 7), ("xmcopy_n", 1), ("vdd", 1), ("xminput_n", 6), ("xmpullup_n", 4), ("vdd", 1)]
    row = floor.add(mos_row(devices, "pmos", order, "vdd"), gap=3.0)
    centroids(floor, row, "tap input and copy", [("xminput_p", "xmcopy_p"), ("xminput_n", "xmcopy_n")], 0.5)
    order = [("vdd", 1), ("xmreference_cap", 3), ("xmbias_cap", 3), ("vdd", 1)]
    floor.add(mos_row(devices, "pmos", order, "vdd"))
    floor.add(mos_row(devices, "pmos", [("vdd", 1), ("xmoff_mirror_p", 1), ("xmoff_mirror_n", 1), ("vdd", 1)], "vdd"), gap=3.0)

    # straps over the rows, the p half's on the left and the n half's on the right, so that
    # no strap of one half runs beside one of the other
    nets = (["hp_p", "drain_p", "mirror_p", "sum_p", "vss", "vbn", "pref", "sink_gate"]
            + ["rshift_%d" % k for k in range(1, 8)] + ["rreplica_%d" % k for k in range(1, 4)]
            + ["replica_source", "replica_foot", "enable", "enable_bar", "pbias", "loop_gate", "vdd", "sum_n", "mirror_n", "drain_n", "hp_n"])
    floor.straps.channel(nets, floor.axis - (len(nets) - 1) * parts.STRAP_PITCH / 2)
    return finish(floor, devices)


# pole mirror

# two-finger units; a diode_p, b output_p, c diode_n, d output_n. The lower row is the upper
# one reversed, so every device has its centroid in the middle of the group in x and in y
POLE_ORDER = "abcddcba"
# resistor pieces, the two of each resistor symmetric about the middle of the row
POLE_RESISTOR_ORDER = "abcddcba"


def pole_rows(devices):
    legend = {"a": "xmdiode_p", "b": "xmoutput_p", "c": "xmdiode_n", "d": "xmoutput_n"}
    units = {name: devices.instances[name].fingers // 2 for name in legend.values()}
    counts = {name: POLE_ORDER.count(letter) * 2 for letter, name in legend.items()}
    if units != counts:
        raise ValueError("pole mirror: the order holds %s units, the schematic %s" % (counts, units))
    upper = [("vdd", 1)] + pattern(POLE_ORDER, legend, dummy="vdd") + [("vdd", 1)]
    return upper, upper[::-1], legend


def pole_resistors(devices):
    """The two pieces of each degeneration resistor interleaved, and a dummy piece on vdd at each end.
    Both pieces of a resistor meet on a track above the row."""
    legend = {"a": "diode_%s_p", "b": "output_%s_p", "c": "diode_%s_n", "d": "output_%s_n"}
    pieces = []
    joints = set()
    for letter in POLE_RESISTOR_ORDER:
        piece = "second" if "xr" + legend[letter] % "first" in devices.used else "first"
        name = "xr" + legend[letter] % piece
        device = devices.instances[name]
        first, second, _ = device.nets
        joint = second if piece == "first" else first
        end = first if piece == "first" else second
        joints.add(joint)
        devices.used[name] = 1
        pieces.append((end, joint, device.um("w"), device.um("l")))
    dummy = ("vdd", "vdd") + pieces[0][2:]
    return parts.ResistorRow([dummy] + pieces + [dummy]), joints


class SubstrateTie:
    """A contacted p+ strip on one net, as wide as width."""

    def __init__(self, net, width):
        self.net = net
        self.width = width

    def place(self, cell, x, y):
        self.tracks = [parts.tap_strip(cell, self.net, x, x + self.width, y + 0.3)]
        parts.rect(cell, "psd", x - 0.03, y + 0.27, x + self.width + 0.03, y + 0.93)
        self.x0 = x
        self.x1 = x + self.width
        self.y0 = y
        self.y1 = y + 1.2
        return self


def pole_mirror():
    devices = Devices("pole_mirror")
    floor = Floor("pole_mirror")

    # the resistors' substrate to vss
    resistors, joints = pole_resistors(devices)
    trial = resistors.place(gdstk.Cell("probe"), 0.0, 0.0)
    floor.add(SubstrateTie("vss", trial.x1 - trial.x0))
    floor.add(resistors, gap=2.0)
    floor.straps.local.update(joints)

    # power-down pull-ups on the summing nodes
    order = [("vdd", 1), ("xmoff_sum_p", 1), ("xmoff_sum_n", 1), ("vdd", 1)]
    floor.add(mos_row(devices, "pmos", order, "vdd"), gap=2.0)

    upper, lower, legend = pole_rows(devices)
    first = floor.add(mos_row(devices, "pmos", lower, "vdd"), gap=2.0)
    second = floor.add(mos_row(devices, "pmos", upper, "vdd"))
    worst = 0.0
    for name in legend.values():
        centres = first.centres[name] + second.centres[name]
        worst = max(worst, abs(sum(centres) / len(centres) - (first.x0 + first.x1) / 2))
    if worst > 0.01:
        raise ValueError("pole pair: a centroid %.3f um off the middle" % worst)
    floor.notes.append("pole pair: centroids within %.3f um of the middle" % worst)

    nets = ["out_p", "source_output_p", "sum_p", "source_diode_p", "vdd", "enable", "vss",
            "source_diode_n", "sum_n", "source_output_n", "out_n"]
    floor.straps.channel(nets, floor.axis - (len(nets) - 1) * parts.STRAP_PITCH / 2)
    return finish(floor, devices)


# trim bank

# bit of each unit u1 to u7 of a half, as the trim bank's generator numbers them
UNIT_BITS = (0, 1, 1, 2, 2, 2, 2)
# bits of the seven unit columns of a capacitor, and the columns whose upper unit is the p half's.
# Every bit's p and n units share the middle column as their centroid across the row.
COLUMN_BITS = [2, 1, 2, 0, 2, 1, 2]
P_ON_TOP = [True, True, False, True, True, False, False]
# halves of the fixed plates: the outer rows above and below the channels, and the fixed plates
# beside the units in c1's unit rows, chosen so that each half's plates have nearly one centroid
FIXED = {
    "c1": {"top": "npnpn", "bottom": "pnpnp", "upper": "", "lower": ""},
    "c2": {"top": "pnpnp", "bottom": "npnpn", "upper": "", "lower": ""},
    "c3": {"top": "pnp", "bottom": "npn", "upper": "", "lower": ""},
}
PLATE_GAP = 2.5
SWITCH_GAP = 3.0
EDGE_GAP = 4.0
GROUP_GAP = 5.0
# ring strips: the narrowest mim that holds a vmim row under a topmetal1 of TM1.a width, with
# 0.18 um of margin on each side
DUMMY_WIDTH = 2.0
DUMMY_METAL = 1.64
DUMMY_PIECE = 1500.0
JOINT = 4.0


class Plate:
    def __init__(self, name, top, bottom, width, half=None, switch=None):
        self.name = name
        self.top = top
        self.bottom = bottom
        self.side = parts.snap(width)
        self.half = half
        self.switch = switch


class CapArray:
    """Capacitors side by side in four plate rows: an outer fixed row, the upper and lower unit
    rows and another outer fixed row. A channel between each outer row and its unit row holds the
    unit switches next to the unit row, the unit row's buses and then the outer row's buses."""

    def __init__(self, devices, capacitors, unit_buses, outer_buses):
        self.devices = devices
        self.capacitors = capacitors
        self.unit_buses = unit_buses
        self.outer_buses = outer_buses
        self.rows = {"top": [], "upper": [], "lower": [], "bottom": []}
        self.vss_buses = []
        self.buses = []
        for name in capacitors:
            self.fill(name)

    def plate(self, name, half=None, switch=None):
        device = self.devices.instances[name]
        self.devices.used[name] = 1
        return Plate(name, device.nets[0], device.nets[1], device.um("w"), half, switch)

    def fill(self, capacitor):
        instances = self.devices.instances
        fixed = {half: sorted((n for n in instances if re.fullmatch("xc%s_fixed\\d+_%s" % (capacitor, half), n)),
                              key=lambda n: int(re.search(r"fixed(\d+)", n).group(1))) for half in "pn"}
        halves = FIXED[capacitor]
        side = {}
        for row in ("upper", "lower"):
            side[row] = [self.plate(fixed[h].pop(), h) for h in halves[row]]

        # units between the side plates, each with its switch
        bit_units = {half: {0: [], 1: [], 2: []} for half in "pn"}
        for half in "pn":
            for index, bit in enumerate(UNIT_BITS, start=1):
                bit_units[half][bit].append("xc%s_unit%d_%s" % (capacitor, index, half))
        units = {"upper": [], "lower": []}
        for column, bit in enumerate(COLUMN_BITS):
            first, second = ("p", "n") if P_ON_TOP[column] else ("n", "p")
            for row, half in (("upper", first), ("lower", second)):
                name = bit_units[half][bit].pop(0)
                units[row].append(self.plate(name, half, instances[name.replace("xc", "xm", 1).replace("_unit", "_switch")]))
        for row in ("upper", "lower"):
            count = len(side[row]) // 2
            self.rows[row] += side[row][:count] + units[row] + side[row][count:]
        for row in ("top", "bottom"):
            self.rows[row] += [self.plate(fixed[h].pop(), h) for h in halves[row]]
        if fixed["p"] or fixed["n"]:
            raise ValueError("%s: fixed plates left over" % capacitor)

    def switch_height(self, row):
        used = dict(self.devices.used)
        heights = [0.0]
        for plate in self.rows[row]:
            if plate.switch is not None:
                trial = self.switch_row(plate.switch).place(gdstk.Cell("probe"), 0.0, 0.0)
                heights.append(trial.y1 - trial.y0)
        self.devices.used = used
        return max(heights)

    def switch_row(self, device):
        kind = "pmos" if "pmos" in device.model else "nmos"
        return mos_row(self.devices, kind, [(device.name, device.fingers)], "vdd" if kind == "pmos" else "vss")

    def channel_height(self, row):
        buses = len(self.unit_buses) + len(self.outer_buses)
        return SWITCH_GAP + self.switch_height(row) + 1.5 + buses * parts.TRACK_PITCH + GROUP_GAP + EDGE_GAP

    def draw(self, floor, right=None):
        """Draws the array above the floor, flush left or with its ring's right side at right."""
        cell = floor.cell
        height = {row: max(p.side for p in plates) + 1.2 for row, plates in self.rows.items()}
        widths = {row: sum(p.side + 1.2 + PLATE_GAP for p in plates) - PLATE_GAP for row, plates in self.rows.items()}
        span = max(widths.values())
        ring = DUMMY_WIDTH + 1.2 + PLATE_GAP
        x0 = ring if right is None else right - ring - span
        middle = x0 + span / 2

        # heights from the bottom
        y = floor.y + ring
        edges = {}
        edges["bottom"] = (y, y + height["bottom"])
        lower_channel = (edges["bottom"][1], edges["bottom"][1] + self.channel_height("lower"))
        edges["lower"] = (lower_channel[1], lower_channel[1] + height["lower"])
        edges["upper"] = (edges["lower"][1] + PLATE_GAP, edges["lower"][1] + PLATE_GAP + height["upper"])
        upper_channel = (edges["upper"][1], edges["upper"][1] + self.channel_height("upper"))
        edges["top"] = (upper_channel[1], upper_channel[1] + height["top"])
        top = edges["top"][1]

        # plates, each row centred and its plates flush with the channel that they face
        placed = {}
        for row, plates in self.rows.items():
            cursor = middle - widths[row] / 2
            down = row in ("upper", "bottom")
            placed[row] = []
            for plate in plates:
                px = cursor + 0.6
                py = edges[row][1] - 0.6 - plate.side if down else edges[row][0] + 0.6
                parts.draw_cmim(cell, px, py, plate.side)
                placed[row].append((plate, px, py))
                cursor += plate.side + 1.2 + PLATE_GAP

        # channels
        self.channel(floor, x0, x0 + span, placed, "upper", "top", upper_channel[0], 1)
        self.channel(floor, x0, x0 + span, placed, "lower", "bottom", lower_channel[1], -1)

        # dummy ring on vss
        outline = (x0 - ring, floor.y, x0 + span + ring, top + ring)
        self.ring(floor, outline)
        self.balance(floor, placed)
        floor.right = max(floor.right, outline[2])
        floor.y = outline[3] + 4.0

    def channel(self, floor, x0, x1, placed, row, outer, edge, direction):
        cell = floor.cell
        switch_edge = edge + direction * SWITCH_GAP
        start = switch_edge + direction * (self.switch_height(row) + 1.5)
        buses = {}
        for group, nets in (("unit", self.unit_buses), ("outer", self.outer_buses)):
            # the lower channel takes each group in reverse, so each half sits as near its plates as the other
            for net in (nets if direction > 0 else nets[::-1]):
                track = parts.Track(net, start, x0, x1)
                buses.setdefault((group, net), track)
                self.buses.append(track)
                floor.straps.tracks.append(track)
                start += direction * parts.TRACK_PITCH
            start += direction * (GROUP_GAP - parts.TRACK_PITCH)
        self.vss_buses.append(buses[("outer", "vss")])

        for plate, px, py in placed[row]:
            local = None
            if plate.switch is not None:
                local = self.switch(floor, plate, px, switch_edge, direction, buses)
            face = py + plate.side if direction > 0 else py
            self.tabs(cell, plate, px, face, direction, lambda net: buses[("unit", net)], local, (1.0, 2.0))
        for plate, px, py in placed[outer]:
            face = py if direction > 0 else py + plate.side
            self.tabs(cell, plate, px, face, -direction, lambda net: buses[("outer", net)], None, (6.0, 5.0))

    def tabs(self, cell, plate, px, face, direction, bus, local, inset):
        """Top plate on topmetal1 and bottom plate on metal5 from the plate's face to their tracks."""
        top_tab = (px + inset[0], px + inset[0] + 2.5)
        bottom_tab = (px + plate.side - inset[1] - 1.0, px + plate.side - inset[1])
        for net, tab, layer in ((plate.top, top_tab, "topmetal1"), (plate.bottom, bottom_tab, "metal5")):
            middle = (tab[0] + tab[1]) / 2
            if local is not None and net == local.net:
                target = local
                local.reach(middle)
            else:
                target = bus(net)
            start = face - direction * 1.0 if layer == "topmetal1" else face + direction * 0.3
            parts.rect(cell, layer, tab[0], start, tab[1], target.y + direction * 1.25)
            if layer == "topmetal1":
                parts.topvia_array(cell, tab[0], target.y - 1.25, tab[1], target.y + 1.25)
            parts.stack(cell, middle, target.y, "metal2", "metal5")

    def switch(self, floor, plate, px, switch_edge, direction, buses):
        device = plate.switch
        row = self.switch_row(device)
        trial = row.place(gdstk.Cell("probe"), 0.0, 0.0)
        x = px + plate.side / 2 - (trial.x1 - trial.x0) / 2
        y = switch_edge - trial.y0 if direction > 0 else switch_edge - trial.y1
        placed = row.place(floor.cell, x, y)
        drain, gate, source, _ = device.nets
        node = source if source.startswith("c") else drain
        local = None
        jog = placed.x1 + 0.6
        for track in placed.tracks:
            if track.net == node:
                local = track
                floor.straps.local.add(node)
                floor.straps.tracks.append(track)
                continue

            # metal3 jog from the switch's own track to the channel bus
            bus = buses[("unit", track.net)]
            parts.via(floor.cell, "via2", jog, track.y, tall=(parts.TRACK_WIDTH / 2, 0.19))
            parts.via(floor.cell, "via2", jog, bus.y, tall=(parts.TRACK_WIDTH / 2, 0.19))
            parts.rect(floor.cell, "metal3", jog - 0.15, min(track.y, bus.y) - 0.19, jog + 0.15, max(track.y, bus.y) + 0.19)
            track.reach(jog)
            bus.reach(jog)
            track.net = track.net + "@switch"
            floor.straps.local.add(track.net)
            floor.straps.tracks.append(track)
            jog += 0.8
        return local

    def ring(self, floor, outline):
        """Dummy strips on vss in a closed ring around the rows, so the outer plates see the same edge
        as the inner ones. The buses pass under its right side."""
        x0, y0, x1, y1 = outline
        inner = DUMMY_WIDTH + 1.2
        metal = 0.6 + (DUMMY_WIDTH - DUMMY_METAL) / 2
        sides = [
            (x0, y0, x1, y0 + inner, True),
            (x0, y1 - inner, x1, y1, True),
            (x0, y0 + inner + PLATE_GAP, x0 + inner, y1 - inner - PLATE_GAP, False),
            (x1 - inner, y0 + inner + PLATE_GAP, x1, y1 - inner - PLATE_GAP, False),
        ]
        for sx0, sy0, sx1, sy1, along_x in sides:
            # pieces within MIM.g, with a via joint from top plate to bottom plate between them and at the ends
            length = sx1 - sx0 if along_x else sy1 - sy0
            count = math.ceil((length - JOINT) / (DUMMY_PIECE + JOINT))
            piece = (length - (count + 1) * JOINT) / count
            for k in range(count + 1):
                start = k * (piece + JOINT)
                if along_x:
                    if k < count:
                        parts.draw_cmim(floor.cell, sx0 + start + JOINT, sy0 + 0.6, piece, DUMMY_WIDTH)
                    parts.topvia_array(floor.cell, sx0 + start + 0.8, sy0 + 0.6, sx0 + start + JOINT - 0.8, sy1 - 0.6)
                else:
                    if k < count:
                        parts.draw_cmim(floor.cell, sx0 + 0.6, sy0 + start + JOINT, DUMMY_WIDTH, piece)
                    parts.topvia_array(floor.cell, sx0 + 0.6, sy0 + start + 0.8, sx1 - 0.6, sy0 + start + JOINT - 0.8)
            if along_x:
                parts.rect(floor.cell, "topmetal1", sx0 + 1.0, sy0 + metal, sx1 - 1.0, sy1 - metal)
                parts.rect(floor.cell, "metal5", sx0, sy0, sx1, sy1)
            else:
                parts.rect(floor.cell, "topmetal1", sx0 + metal, sy0 + 1.0, sx1 - metal, sy1 - 1.0)
                parts.rect(floor.cell, "metal5", sx0, y0, sx1, y1)

        # the ring to both channels' vss buses
        for track in self.vss_buses:
            parts.stack(floor.cell, x1 - inner / 2, track.y, "metal2", "metal5")

    def balance(self, floor, placed):
        """Reports how far apart the halves' centroids lie, for each capacitor's fixed plates and each bit."""
        for capacitor in self.capacitors:
            groups = {}
            for row, plates in placed.items():
                for plate, px, py in plates:
                    if not plate.name.startswith("xc" + capacitor):
                        continue
                    key = "fixed" if plate.switch is None else "bit %d" % UNIT_BITS[int(re.search(r"unit(\d+)", plate.name).group(1)) - 1]
                    groups.setdefault((key, plate.half), []).append((px + plate.side / 2, py + plate.side / 2))
            for key in sorted({k for k, _ in groups}):
                p, n = groups[(key, "p")], groups[(key, "n")]
                dx = abs(sum(x for x, _ in p) / len(p) - sum(x for x, _ in n) / len(n))
                dy = abs(sum(y for _, y in p) / len(p) - sum(y for _, y in n) / len(n))
                floor.notes.append("%s %s: halves' centroids %.1f um apart in x, %.1f um in y" % (capacitor, key, dx, dy))


def trim_bank():
    devices = Devices("trim_bank")
    floor = Floor("trim_bank")

    # trim buffers, split into fingers of the smaller device's width
    order = []
    for bit in range(3):
        order += [("xmlevel_nmos%d" % bit, 1), ("xmdrive_nmos%d" % bit, 2)]
    floor.add(mos_row(devices, "nmos", order, "vss", finger_width=1.0))
    order = []
    for bit in range(3):
        order += [("xmlevel_pmos%d" % bit, 1), ("xmdrive_pmos%d" % bit, 2)]
    floor.add(mos_row(devices, "pmos", order, "vdd", finger_width=2.0), gap=4.0)

    # the buses of a half lie together and never beside a bus of the other half. In the c2 and c3
    # array a static track lies between every two signal tracks, so that the gate and summing
    # nodes do not couple; a net listed twice in a group is a shield, strapped like its first track.
    c1 = CapArray(devices, ["c1"], ["in_p", "hp_p", "bit0", "bit1", "bit2", "vss", "hp_n", "in_n"],
                  ["in_p", "hp_p", "vss", "hp_n", "in_n"])
    c1.draw(floor)
    c23 = CapArray(devices, ["c2", "c3"], ["gate_p", "bit0", "sum_p", "bit1", "bit2", "vss", "vdd", "bit0_bar",
                                           "bit1_bar", "sum_n", "bit2_bar", "gate_n"],
                   ["sum_p", "vdd", "gate_p", "vss", "gate_n", "vdd", "sum_n"])
    c23.draw(floor, floor.right)

    # a static strap between any two of the gate and summing nodes, and the halves apart
    nets = ["in_p", "hp_p", "vss", "gate_p", "bit0", "sum_p", "bit1", "bit2", "trim0", "trim1", "trim2",
            "bit0_bar", "bit1_bar", "sum_n", "bit2_bar", "gate_n", "vdd", "hp_n", "in_n"]
    end = floor.straps.channel(nets, floor.right + 2.0)

    # every bus runs to the far side of the channel, so the n half's reach no further than the p half's
    for track in c1.buses + c23.buses:
        track.reach(end - parts.STRAP_PITCH)
    return finish(floor, devices)


# constant-gm bias

# one finger a letter; w xmcore_wide, d xmcore_diode. The order reads the same both ways, so both
# devices have their centroid in the middle of the row
CORE_ORDER = "wwdwwwwdwwwwdwwwwdww"
MIRROR_ORDER = "aabbbbaa"
SENSE_ORDER = "pnnppnnppnnppnnp"


def constant_gm_bias():
    devices = Devices("constant_gm_bias")
    floor = Floor("constant_gm_bias")

    # beta multiplier pair
    order = [("vss", 1)] + pattern(CORE_ORDER, {"w": "xmcore_wide", "d": "xmcore_diode"}, 1) + [("vss", 1)]
    row = floor.add(mos_row(devices, "nmos", order, "vss"))
    centroids(floor, row, "core pair", [("xmcore_diode", "xmcore_wide")], 0.01)

    # cascode, replica and vbn leg
    order = [("xmcore_cascode", 2), ("xmcascode_diode", 1), ("xmvcg_replica", 1),
             ("vss", 1, "xmvbn_diode"), ("xmvbn_diode", 1), ("xmhold_sink", 1), ("vss", 1, "xmvbn_diode")]
    floor.add(mixed_row(devices, "nmos", order, "vss"))

    # start-up and servo
    order = [("xmstart_sense", 1), ("xmstart_vcg", 1), ("xmstart_kick", 1), ("xmsense_cascode", 2),
             ("xmservo_reference", 1)]
    floor.add(mixed_row(devices, "nmos", order, "vss"))

    # enable inverter and power-down pull-downs
    order = [("xmenable_nmos", 1), ("xmoff_vbn", 1), ("xmoff_vcg", 1), ("xmoff_vlift", 1), ("xmoff_gate_p", 1),
             ("xmoff_gate_n", 1), ("xmoff_sense", 1)]
    floor.add(mixed_row(devices, "nmos", order, "vss"))

    floor.add(mos_row(devices, "nmos", [("xmvbn_cap_a", 5), ("xmvbn_cap_b", 5)], "vss"))
    floor.add(mos_row(devices, "nmos", [("xmservo_cap_a", 5), ("xmservo_cap_b", 5)], "vss"))

    # xrcore stays one segment, because every split adds two heads to the rppd that sets the core current
    pieces = [("xrcore", 1), ("xrreplica", 1), ("xrhold_pole", 1), ("xrcascode_a", 3), ("xrcascode_b", 3),
              ("xrcascode_c", 3), ("xrvcg_a", 3), ("xrvcg_b", 3), ("xrvbn_a", 3), ("xrvbn_b", 3), ("xrsense", 5)]
    floor.add(resistor_string(devices, pieces), gap=3.0)

    # reference mirror
    legend = {"a": "xmmirror", "b": "xmmirror_diode"}
    order = [("vdd", 1)] + pattern(MIRROR_ORDER, legend, 1, "vdd") + [("vdd", 1)]
    row = floor.add(mos_row(devices, "pmos", order, "vdd"), gap=1.5)
    centroids(floor, row, "reference mirror", [("xmmirror", "xmmirror_diode")], 0.01)

    # vbp units, start-up pull-ups, sense pair and vbp decoupling
    order = ([("vdd", 1, "xmcascode_source"), ("xmcascode_source", 1), ("xmvcg_source", 1),
              ("vdd", 1, "xmcascode_source"), ("xmvbn_source", 1), ("xmhold_pole", 1),
              ("xmstart_pullup_a", 1), ("xmstart_pullup_b", 1), ("vdd", 1, "xmsense_p")]
             + pattern(SENSE_ORDER, {"p": "xmsense_p", "n": "xmsense_n"}, 1, "vdd")
             + [("vdd", 1, "xmsense_p"), ("xmvbp_cap", 2)])
    row = floor.add(mixed_row(devices, "pmos", order, "vdd"), gap=3.0)
    centroids(floor, row, "sense pair", [("xmsense_p", "xmsense_n")], 0.01)
    floor.add(mixed_row(devices, "pmos", [("xmenable_pmos", 1), ("xmoff_vbp", 1)], "vdd"), gap=1.5)

    # the vcg capacitors' own well is on vcg
    floor.add(mos_row(devices, "pmos", [("xmvcg_cap_a", 4), ("xmvcg_cap_b", 4)], "vcg"))

    nets = ["gate_p", "sense_source", "sense_drain", "vlift", "sense", "sense2", "vcg", "vcg_raw",
            "replica_source", "hold", "pole_source", "vss", "vdd", "vbp", "vn", "nd", "ns", "cascode_gate",
            "cascode_hold", "vbn_raw", "vbn", "enable", "enable_bar", "gate_n"]
    floor.straps.local.add("sense1")
    floor.straps.channel(nets, floor.axis - (len(nets) - 1) * parts.STRAP_PITCH / 2)
    return finish(floor, devices)


CELLS = {"biquad": biquad, "summing_mirror": summing_mirror, "pole_mirror": pole_mirror, "trim_bank": trim_bank,
         "constant_gm_bias": constant_gm_bias}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        cell = CELLS[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = os.path.join(args.out, name + ".gds")
        library.write_gds(path)
        print("wrote", os.path.relpath(path, ROOT))


if __name__ == "__main__":
    main()
