import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts
from netlist import read_subckt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Floor:
    """Rows stacked upwards from y = 0, and the straps that join them."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.router = parts.Router(self.cell)
        self.y = 0.0
        self.right = 0.0

    def add(self, row, gap=1.0, x=0.0):
        probe = gdstk.Cell("probe")
        trial = row.place(probe, x, 0.0)
        offset = self.y - trial.y0
        placed = row.place(self.cell, x, offset)
        self.router.add(placed)
        self.y = placed.y1 + gap
        self.right = max(self.right, placed.x1)
        return placed


class Devices:
    def __init__(self, cell):
        self.ports, self.instances = read_subckt(os.path.join(ROOT, "circuit", cell + ".spice"), cell)
        self.used = {}

    def mos(self, name, count, finger_width):
        """count fingers of a MOS as (gate, source, drain)."""
        device = self.instances[name.lower()]
        drain, gate, source, _ = device.nets
        self.used[device.name] = self.used.get(device.name, 0) + count * finger_width
        return [(gate, source, drain)] * count

    def check(self):
        for name, device in self.instances.items():
            if not device.model.startswith("sg13_lv"):
                continue
            drawn = self.used.get(name, 0.0)
            if abs(drawn - device.um("w")) > 0.005 * device.um("w"):
                raise ValueError("%s drawn %.3f um wide of %.3f um" % (name, drawn, device.um("w")))

    def row_size(self, names):
        sizes = {(parts.snap(self.instances[n].finger_width), round(self.instances[n].um("l"), 3)) for n in names}
        if len(sizes) != 1:
            raise ValueError("row of unequal fingers: %s" % sizes)
        return sizes.pop()


def chain(fingers):
    """Orients each finger so that it shares diffusion with the one before where it can."""
    result = []
    for gate, source, drain in fingers:
        if result and result[-1][2] == drain and result[-1][2] != source:
            result.append((gate, drain, source))
        else:
            result.append((gate, source, drain))
    return result


def dummy(net, count=1):
    return [(net, net, net)] * count


def mos_row(devices, kind, order, tap_net, finger_width=None):
    """A row from (instance, fingers) and (None, net) for a dummy finger tied to net.

    finger_width splits devices of unequal width into equal fingers; by default every
    device keeps its own ng.
    """
    names = {name for name, _ in order if name}
    if finger_width is None:
        width, length = devices.row_size(names)
    else:
        width = parts.snap(finger_width)
        length = {round(devices.instances[n].um("l"), 3) for n in names}.pop()
    fingers = []
    for name, count in order:
        if name is None:
            fingers += dummy(count)
        else:
            fingers += devices.mos(name, count, width)
    return parts.MosRow(kind, width, length, chain(fingers), tap_net)


def resistor_row(devices, names, segments=None):
    segments = segments or {}
    resistors = []
    for name in names:
        device = devices.instances[name.lower()]
        first, second, _ = device.nets
        pieces = segments.get(name, 1)
        length = device.um("l") / pieces
        nets = [first] + ["%s_%d" % (device.name[1:], k) for k in range(1, pieces)] + [second]
        for k in range(pieces):
            if k % 2 == 0:
                resistors.append((nets[k], nets[k + 1], device.um("w"), length))
            else:
                resistors.append((nets[k + 1], nets[k], device.um("w"), length))
        devices.used[device.name] = 1
    return parts.ResistorRow(resistors)


def cap_column(floor, devices, names, x, gap=4.0):
    """MIM capacitors stacked upwards, each with a top-plate and a bottom-plate tab to its straps."""
    placed = []
    for name in names:
        device = devices.instances[name.lower()]
        top, bottom = device.nets
        side = device.um("w")
        y = floor.y + 0.6
        box = parts.draw_cmim(floor.cell, x, y, side)
        placed.append((name, top, bottom, box, side, y))
        devices.used[device.name] = 1
        floor.y = box[3] + gap
    return placed


def wire_caps(floor, caps):
    router = floor.router
    for name, top, bottom, box, side, y in caps:
        # bottom plate on metal5 to its strap
        strap = router.straps[bottom]
        band = (y + 0.5, y + 2.5)
        parts.rect(floor.cell, "metal5", box[2] - 1.0, band[0], strap + 1.0, band[1])
        parts.stack(floor.cell, strap, (band[0] + band[1]) / 2, "metal3", "metal5", 1, 3)
        router.reach(bottom, (band[0] + band[1]) / 2)

        # top plate on topmetal1, down through metal5 at its strap
        strap = router.straps[top]
        band = (y + side - 4.0, y + side - 1.5)
        parts.rect(floor.cell, "topmetal1", box[2] - 3.0, band[0], strap + 1.25, band[1])
        parts.topvia_array(floor.cell, strap - 1.25, band[0], strap + 1.25, band[1])
        parts.stack(floor.cell, strap, (band[0] + band[1]) / 2, "metal3", "metal5", 1, 3)
        router.reach(top, (band[0] + band[1]) / 2)


def channel(floor, nets, gap=2.0):
    x = floor.right + gap
    for net in nets:
        floor.router.strap(net, x)
        x += parts.STRAP_PITCH
    return x


def finish(floor, devices):
    floor.router.draw()
    devices.check()
    spare = max(floor.router.straps.values()) + parts.STRAP_PITCH
    for net in devices.ports:
        if net not in floor.router.spans:
            # a port that no device reaches still gets its pin, so that LVS and the
            # simulations see the schematic as it stands
            parts.rect(floor.cell, "metal3", spare - 0.15, 0.0, spare + 0.15, 1.0)
            floor.router.straps[net] = spare
            floor.router.spans[net] = (0.0, 1.0)
            spare += parts.STRAP_PITCH
        x = floor.router.straps[net]
        y0, y1 = floor.router.spans[net]
        middle = (y0 + y1) / 2
        half = min(0.5, (y1 - y0) / 2)
        parts.pin(floor.cell, "metal3", net, x - 0.15, middle - half, x + 0.15, middle + half)
    return floor.cell


def summing_mirror():
    devices = Devices("summing_mirror")
    floor = Floor("summing_mirror")

    # sinks, the p and n halves interleaved about the replica sink
    order = [(None, "vss")]
    for half in "pnpn":
        order.append(("xmsink_" + half, 2))
    order.append(("xmreplica_sink", 2))
    for half in "npnp":
        order.append(("xmsink_" + half, 2))
    order.append((None, "vss"))
    floor.add(mos_row(devices, "nmos", order, "vss"))

    floor.add(resistor_row(devices, ["xrdrain_p", "xrshift", "xrdrain_n"], {"xrshift": 4}))

    # loop devices and the replica, broken where the sources differ
    order = [(None, "vss"), ("xmloop_p", 4), ("xmreplica", 2), ("xmloop_n", 4), (None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    # input pmos and its copy interdigitated, pull-ups outside, replica leg in the middle
    order = [(None, "vdd"), ("xmpullup_p", 4), ("xminput_p", 6), ("xmcopy_p", 2), ("xminput_p", 7),
             ("xmdiode", 2), ("xmsource", 2),
             ("xminput_n", 7), ("xmcopy_n", 2), ("xminput_n", 6), ("xmpullup_n", 4), (None, "vdd")]
    floor.add(mos_row(devices, "pmos", order, "vdd"), gap=3.0)

    caps = cap_column(floor, devices, ["xcgate", "xcbias"], 2.0)

    # each strap runs over the rows near the middle of its own taps, which keeps the loop's
    # mirror and hp nodes short; the capacitors' nets clear the plates
    nets = ["hp_p", "drain_p", "mirror_p", "sum_p", "vss", "vbn", "replica_source", "rshift_1", "rshift_2",
            "rshift_3", "pbias", "loop_gate", "vdd", "sum_n", "mirror_n", "drain_n", "hp_n"]
    clear = max(box[2] for _, _, _, box, _, _ in caps) + 2.0
    floor.router.spread(nets, parts.STRAP_PITCH, {net: clear for net in ("vss", "vdd", "pbias", "loop_gate")})
    wire_caps(floor, caps)
    return finish(floor, devices)


# two-finger units of four devices with three units each: the two devices of a half
# share one centroid, and the halves sit a third of a unit either side of the middle
QUAD_ORDER = "abcdbdaccdab"


def quad(names):
    """Three two-finger units of each of four devices, in QUAD_ORDER."""
    order = []
    for letter in QUAD_ORDER:
        order.append((names["abcd".index(letter)], 2))
    return order


def biquad():
    devices = Devices("biquad")
    floor = Floor("biquad")

    # m1 and m2 of both halves in one group
    order = [(None, "vss")] + quad(["xm1p", "xm2p", "xm1n", "xm2n"]) + [(None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    order = [(None, "vss"), ("xm3p", 6), ("xm3n", 6), (None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    order = [(None, "vss"), ("xm4p", 4), ("xm4n", 4), (None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    floor.add(resistor_row(devices, ["xr4p", "xr4n"], {"xr4p": 4, "xr4n": 4}))

    # pmos sources of both halves in the same group form
    order = [(None, "vdd")] + quad(["xmpip", "xmpgp", "xmpin", "xmpgn"]) + [(None, "vdd")]
    floor.add(mos_row(devices, "pmos", order, "vdd"), gap=3.0)

    nets = ["vss", "vdd", "vbp", "vcg", "in_p", "in_n", "gate_p", "gate_n", "lp_p", "lp_n",
            "shift_p", "shift_n"] + ["r4%s_%d" % (half, k) for half in "pn" for k in (1, 2, 3)]
    floor.router.spread(nets, parts.STRAP_PITCH)
    return finish(floor, devices)


# trim bank: bits of the seven unit columns, and the columns whose upper plate is the p half's.
# Every bit's p and n units share the middle column as their centroid across the row.
UNIT_BITS = [2, 1, 2, 0, 2, 1, 2]
P_ON_TOP = [True, True, False, True, True, False, False]
PLATE_GAP = 2.5
CHANNEL_GAP = 3.0


class Plate:
    def __init__(self, name, top, bottom, side, switch=None):
        self.name = name
        self.top = top
        self.bottom = bottom
        self.side = parts.snap(side)
        self.switch = switch


class CapBlock:
    """Two rows of plates facing a channel each: switches and buses above the upper row, below the lower."""

    def __init__(self, devices, capacitor, buses):
        self.devices = devices
        self.capacitor = capacitor
        self.buses = buses
        self.upper = []
        self.lower = []

    def fill(self):
        devices = self.devices
        name = self.capacitor
        units = {"p": [], "n": []}
        for half in "pn":
            for index in range(1, 8):
                units[half].append("x%s%su%d" % (name, half, index))
        unit_side = devices.instances[units["p"][0]].um("w")

        # unit columns between two dummy columns
        bit_units = {half: {0: [], 1: [], 2: []} for half in "pn"}
        for half in "pn":
            for index, bit in zip(range(1, 8), (0, 1, 1, 2, 2, 2, 2)):
                bit_units[half][bit].append(units[half][index - 1])
        self.upper.append(Plate("dummy", "vss", "vss", unit_side))
        self.lower.append(Plate("dummy", "vss", "vss", unit_side))
        for column, bit in enumerate(UNIT_BITS):
            first, second = ("p", "n") if P_ON_TOP[column] else ("n", "p")
            self.upper.append(self.unit(bit_units[first][bit].pop(0)))
            self.lower.append(self.unit(bit_units[second][bit].pop(0)))
        self.upper.append(Plate("dummy", "vss", "vss", unit_side))
        self.lower.append(Plate("dummy", "vss", "vss", unit_side))

        # fixed plates in a checkerboard of the halves
        fixed = {half: sorted(n for n in devices.instances
                              if n.startswith("x%s%sf" % (name, half))) for half in "pn"}
        count = len(fixed["p"])
        for column in range(count):
            first, second = ("p", "n") if column % 2 == 0 else ("n", "p")
            for row, half in ((self.upper, first), (self.lower, second)):
                plate_name = fixed[half].pop(0) if fixed[half] else fixed["p" if half == "n" else "n"].pop(0)
                device = devices.instances[plate_name]
                devices.used[plate_name] = 1
                row.append(Plate(plate_name, device.nets[0], device.nets[1], device.um("w")))
        return self

    def unit(self, name):
        device = self.devices.instances[name]
        self.devices.used[name] = 1
        switch = self.devices.instances["xm" + name[1:]]
        return Plate(name, device.nets[0], device.nets[1], device.um("w"), switch)

    def draw(self, floor, x0):
        cell = floor.cell
        tallest = max(p.side for p in self.upper + self.lower)

        # plates
        lower_bottom = floor.y + self.channel_height(below=True)
        upper_top = lower_bottom + 2 * tallest + 1.2 + PLATE_GAP
        cursor = x0
        placed = []
        for top_plate, bottom_plate in zip(self.upper, self.lower):
            side = max(top_plate.side, bottom_plate.side)
            for plate, above in ((top_plate, True), (bottom_plate, False)):
                px = cursor + 0.6 + (side - plate.side) / 2
                py = upper_top - 0.6 - plate.side if above else lower_bottom + 0.6
                parts.draw_cmim(cell, px, py, plate.side)
                placed.append((plate, px, py, above))
            cursor += side + 1.2 + PLATE_GAP
        x1 = cursor - PLATE_GAP

        # channels
        channels = {}
        for above in (False, True):
            edge = upper_top if above else lower_bottom
            channels[above] = self.channel(floor, x0, x1, edge, above, [p for p in placed if p[3] == above])
        floor.right = max(floor.right, x1)
        floor.y = upper_top + self.channel_height(below=False) + 2.0

    def channel_height(self, below):
        return CHANNEL_GAP + 12.0 + len(self.buses) * parts.TRACK_PITCH + 1.0

    def channel(self, floor, x0, x1, edge, above, plates):
        cell = floor.cell
        direction = 1 if above else -1
        switch_edge = edge + direction * CHANNEL_GAP
        bus_start = edge + direction * (CHANNEL_GAP + 12.0)
        # the lower channel takes the buses in reverse, so each half sits as near the plates as the other
        buses = {}
        for index, net in enumerate(self.buses if above else self.buses[::-1]):
            track = parts.Track(net, bus_start + direction * index * parts.TRACK_PITCH, x0, x1)
            buses[net] = track
            floor.router.tracks.append(track)

        for plate, px, py, _ in plates:
            top_tab = (px + 1.0, px + 3.5)
            bottom_tab = (px + plate.side - 2.0, px + plate.side - 1.0)
            plate_edge_top = py + plate.side if above else py
            plate_edge_bottom = py + plate.side + 0.6 if above else py - 0.6
            local = None
            if plate.switch is not None:
                local = self.switch(floor, plate, px, switch_edge, above, buses)
            for net, tab, layer in ((plate.top, top_tab, "topmetal1"), (plate.bottom, bottom_tab, "metal5")):
                if local is not None and net == local.net:
                    target = local
                    local.reach((tab[0] + tab[1]) / 2)
                else:
                    target = buses[net]
                ty = target.y
                middle = (tab[0] + tab[1]) / 2
                start = plate_edge_top - direction * 1.0 if layer == "topmetal1" else plate_edge_bottom - direction * 0.3
                parts.rect(cell, layer, tab[0], start, tab[1], ty + direction * 1.25)
                if layer == "topmetal1":
                    parts.topvia_array(cell, tab[0], ty - 1.25, tab[1], ty + 1.25)
                parts.stack(cell, middle, ty, "metal2", "metal5")

    def switch(self, floor, plate, px, switch_edge, above, buses):
        devices = self.devices
        device = plate.switch
        kind = "pmos" if "pmos" in device.model else "nmos"
        tap = "vdd" if kind == "pmos" else "vss"
        row = mos_row(devices, kind, [(device.name, device.fingers)], tap)
        probe = gdstk.Cell("probe")
        trial = row.place(probe, 0.0, 0.0)
        width = trial.x1 - trial.x0
        x = px + plate.side / 2 - width / 2
        if above:
            y = switch_edge - trial.y0
        else:
            y = switch_edge - trial.y1
        placed = row.place(floor.cell, x, y)
        drain, gate, source, _ = device.nets
        node = source if source.startswith("c") else drain
        local = None
        jog = placed.x1 + 0.6
        for track in placed.tracks:
            if track.net == node:
                local = track
                floor.router.local.add(node)
                floor.router.tracks.append(track)
                continue
            # metal3 jog from the switch's own track to the channel bus
            bus = buses[track.net]
            parts.via(floor.cell, "via2", jog, track.y, tall=(parts.TRACK_WIDTH / 2, 0.19))
            parts.via(floor.cell, "via2", jog, bus.y, tall=(parts.TRACK_WIDTH / 2, 0.19))
            parts.rect(floor.cell, "metal3", jog - 0.15, min(track.y, bus.y) - 0.19, jog + 0.15, max(track.y, bus.y) + 0.19)
            track.reach(jog)
            bus.reach(jog)
            floor.router.tracks.append(track)
            floor.router.local.add(track.net + "@switch")
            track.net = track.net + "@switch"
            jog += 0.8
        return local


def trim_bank():
    devices = Devices("trim_bank")
    floor = Floor("trim_bank")

    # trim buffers, split into fingers of the smaller device's width
    order = []
    for bit in range(3):
        order += [("xmbn%d" % bit, 1), ("xmtn%d" % bit, 2)]
    floor.add(mos_row(devices, "nmos", order, "vss", finger_width=1.0))
    order = []
    for bit in range(3):
        order += [("xmbp%d" % bit, 1), ("xmtp%d" % bit, 2)]
    floor.add(mos_row(devices, "pmos", order, "vdd", finger_width=2.0), gap=3.0)

    blocks = [
        CapBlock(devices, "c1", ["in_p", "hp_p", "bit0", "bit1", "bit2", "vss", "hp_n", "in_n"]),
        CapBlock(devices, "c2", ["gate_p", "bit0", "bit1", "bit2", "vss", "gate_n"]),
        CapBlock(devices, "c3", ["sum_p", "bit0_bar", "bit1_bar", "vdd", "bit2_bar", "vss", "sum_n"]),
    ]
    for block in blocks:
        block.fill().draw(floor, 0.0)

    nets = ["vss", "vdd", "trim0", "trim1", "trim2", "bit0", "bit1", "bit2", "bit0_bar", "bit1_bar", "bit2_bar",
            "in_p", "in_n", "hp_p", "hp_n", "gate_p", "gate_n", "sum_p", "sum_n"]
    channel(floor, nets)
    return finish(floor, devices)


CELLS = {"biquad": biquad, "summing_mirror": summing_mirror, "trim_bank": trim_bank}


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
