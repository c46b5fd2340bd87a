import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts
from netlist import read_subckt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Floor:
    """Rows stacked upwards from y = 0, with the strap channel on their right."""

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

    def mos(self, name, count=None):
        """count fingers of a MOS as (gate, source, drain)."""
        device = self.instances[name.lower()]
        drain, gate, source, _ = device.nets
        if count is None:
            count = device.fingers
        self.used[device.name] = self.used.get(device.name, 0) + count
        return [(gate, source, drain)] * count

    def check(self):
        for name, device in self.instances.items():
            if device.model.startswith("sg13_lv") and self.used.get(name, 0) != device.fingers:
                raise ValueError("%s drawn with %d of %d fingers" % (name, self.used.get(name, 0), device.fingers))

    def row_size(self, names):
        sizes = {(round(self.instances[n].finger_width, 3), round(self.instances[n].um("l"), 3)) for n in names}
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


def mos_row(devices, kind, order, tap_net):
    names = {name for name, _ in order if name}
    width, length = devices.row_size(names)
    fingers = []
    for name, count in order:
        if name is None:
            fingers += dummy(count)
        else:
            fingers += devices.mos(name, count)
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
        x_right = box[2]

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
    for net in devices.ports:
        if net not in floor.router.spans:
            raise KeyError("port %s has no strap" % net)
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

    # loop devices and the replica, broken where the sources differ
    order = [(None, "vss"), ("xmloop_p", 4), ("xmreplica", 2), ("xmloop_n", 4), (None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    floor.add(resistor_row(devices, ["xrdrain_p", "xrshift", "xrdrain_n"], {"xrshift": 4}))

    # input pmos and its copy interdigitated, pull-ups outside, replica leg in the middle
    order = [(None, "vdd"), ("xmpullup_p", 4), ("xminput_p", 6), ("xmcopy_p", 2), ("xminput_p", 7),
             ("xmdiode", 2), ("xmsource", 2),
             ("xminput_n", 7), ("xmcopy_n", 2), ("xminput_n", 6), ("xmpullup_n", 4), (None, "vdd")]
    floor.add(mos_row(devices, "pmos", order, "vdd"), gap=3.0)

    caps = cap_column(floor, devices, ["xcgate", "xcbias"], 2.0)
    nets = ["vss", "vdd", "vbn", "hp_p", "hp_n", "sum_p", "sum_n", "drain_p", "drain_n",
            "mirror_p", "mirror_n", "loop_gate", "pbias", "replica_source", "rshift_1", "rshift_2", "rshift_3"]
    floor.right = max(floor.right, max(box[2] for _, _, _, box, _, _ in caps))
    channel(floor, nets)
    wire_caps(floor, caps)
    return finish(floor, devices)


# two-finger units of four devices with three units each: the two devices of a half
# share one centroid, and the halves sit a third of a unit either side of the middle
QUAD_ORDER = "abcdbdaccdab"


def quad(devices, names):
    """Three two-finger units of each of four devices, in QUAD_ORDER."""
    order = []
    for letter in QUAD_ORDER:
        order.append((names["abcd".index(letter)], 2))
    return order


def biquad():
    devices = Devices("biquad")
    floor = Floor("biquad")

    # m1 and m2 of both halves in one group
    order = [(None, "vss")] + quad(devices, ["xm1p", "xm2p", "xm1n", "xm2n"]) + [(None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    order = [(None, "vss"), ("xm3p", 6), ("xm3n", 6), (None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    order = [(None, "vss"), ("xm4p", 4), ("xm4n", 4), (None, "vss")]
    floor.add(mos_row(devices, "nmos", order, "vss"))

    floor.add(resistor_row(devices, ["xr4p", "xr4n"], {"xr4p": 4, "xr4n": 4}))

    # pmos sources of both halves in the same group form
    order = [(None, "vdd")] + quad(devices, ["xmpip", "xmpgp", "xmpin", "xmpgn"]) + [(None, "vdd")]
    floor.add(mos_row(devices, "pmos", order, "vdd"), gap=3.0)

    nets = ["vss", "vdd", "vbp", "vcg", "in_p", "in_n", "gate_p", "gate_n", "lp_p", "lp_n",
            "shift_p", "shift_n"] + ["r4%s_%d" % (half, k) for half in "pn" for k in (1, 2, 3)]
    channel(floor, nets)
    return finish(floor, devices)


CELLS = {"biquad": biquad, "summing_mirror": summing_mirror}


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
