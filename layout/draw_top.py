import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts
from netlist import read_subckt

ROOT = os.path.dirname(os.path.abspath(__file__)).rsplit(os.sep, 1)[0]
TOP = "homodyne_pipe"

# rows of the column beside the trim bank, bottom up, each left to right from the channel. The
# pole mirror stands next to the channel so that its summing-node links stay short, and beside the
# bias so that the column stays within the trim bank's height
COLUMN = [["pole_mirror", "constant_gm_bias"], ["biquad"], ["summing_mirror"]]
COLUMN_GAP = 8.0
CHANNEL_GAP = 6.0

# trunks in the channel, left to right; a static trunk lies between any two signal trunks and the
# halves keep apart. A net not listed here goes in the middle.
TRUNKS = ["in_p", "trim0", "hp_p", "vss", "gate_p", "vbp", "sum_p", "vcg", "out_p", "trim1",
          "vdd", "trim2", "out_n", "vlift", "sum_n", "vbn", "gate_n", "enable", "hp_n", "in_n"]
SUPPLIES = {"vdd", "vss"}
SIGNAL_PITCH = 1.6
SUPPLY_WIDTH = 2.0
SIGNAL_WIDTH = 0.3
LINK_SUPPLY_WIDTH = 1.0

# space kept from any other metal4 and via3, above the kit's 0.24 um wide-metal space
CLEAR = 0.6
STEP = 0.1
EDGE = 0.5


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


class Drawn:
    """A drawn cell read back from its GDS: its pin straps and the metal4 and via3 that links must avoid."""

    def __init__(self, name, folder):
        path = os.path.join(folder, name + ".gds")
        if not os.path.exists(path):
            raise FileNotFoundError("no layout %s; run make layout first" % path)
        library = gdstk.read_gds(path)
        self.cell = [c for c in library.top_level() if c.name == name][0]
        self.cells = [self.cell] + list(self.cell.dependencies(True))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.size = (x1 - x0, y1 - y0)
        self.corner = (x0, y0)

        polygons = self.cell.get_polygons()
        metal3 = [box_of(p) for p in polygons if (p.layer, p.datatype) == parts.LAYERS["metal3"]]
        self.blocked = [box_of(p) for p in polygons
                        if (p.layer, p.datatype) in (parts.LAYERS["metal4"], parts.LAYERS["via3"])]
        self.straps = {}
        for label in self.cell.get_labels():
            if (label.layer, label.texttype) != parts.PIN_LAYERS["metal3"]:
                continue
            x, y = label.origin
            under = [b for b in metal3 if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
            if not under:
                raise ValueError("%s: pin %s on no metal3" % (name, label.text))
            strap = max(under, key=lambda b: b[3] - b[1])
            self.straps[label.text.lower()] = strap


class Top:
    def __init__(self, folder):
        self.ports, self.instances = read_subckt(os.path.join(ROOT, "circuit", TOP + ".spice"), TOP)
        self.drawn = {}
        for instance in self.instances.values():
            if instance.model not in self.drawn:
                self.drawn[instance.model] = Drawn(instance.model, folder)
        self.cell = gdstk.Cell(TOP)
        self.offsets = {}
        self.blocked = []
        self.links = []

    def place(self, name, x, y):
        drawn = self.drawn[name]
        origin = (parts.snap(x - drawn.corner[0]), parts.snap(y - drawn.corner[1]))
        self.cell.add(gdstk.Reference(drawn.cell, origin))
        self.offsets[name] = origin
        dx, dy = origin
        self.blocked += [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in drawn.blocked]

    def floorplan(self):
        bank = self.drawn["trim_bank"]
        self.place("trim_bank", 0.0, 0.0)

        nets = []
        for instance in self.instances.values():
            nets += [n for n in instance.nets if n not in nets]
        middle = TRUNKS.index("vdd")
        order = TRUNKS[:middle] + [n for n in nets if n not in TRUNKS] + TRUNKS[middle:]
        order = [n for n in order if n in nets]
        x = bank.size[0] + CHANNEL_GAP
        self.trunk_x = {}
        for index, net in enumerate(order):
            if index:
                previous = order[index - 1]
                x += SIGNAL_PITCH + (SUPPLY_WIDTH / 2 if net in SUPPLIES or previous in SUPPLIES else 0.0)
            self.trunk_x[net] = parts.snap(x)
        self.channel = (bank.size[0], x + CHANNEL_GAP)

        y = 0.0
        for row in COLUMN:
            x = self.channel[1]
            for name in row:
                self.place(name, x, y)
                x += self.drawn[name].size[0] + COLUMN_GAP
            y += max(self.drawn[name].size[1] for name in row) + COLUMN_GAP

    def link(self, name, port, net):
        """A metal4 line from a cell's pin strap to its net's trunk, at the height nearest the strap's
        middle where no metal4 or via3 of the cell or of another link comes near."""
        drawn = self.drawn[name]
        dx, dy = self.offsets[name]
        x0, y0, x1, y1 = drawn.straps[port]
        strap_x = parts.snap((x0 + x1) / 2 + dx)
        edge = min(EDGE, (y1 - y0) / 2 - 0.2)
        low, high = y0 + dy + edge, y1 + dy - edge
        trunk = self.trunk_x[net]
        width = LINK_SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH
        left, right = sorted((strap_x, trunk))
        left -= 0.3
        right += 0.3
        middle = (low + high) / 2
        for step in range(int((high - low) / STEP) + 1):
            offset = (step + 1) // 2 * STEP * (1 if step % 2 else -1)
            y = parts.snap(middle + offset)
            if not low <= y <= high:
                continue
            reach = width / 2 + CLEAR
            if any(b[0] < right + CLEAR and b[2] > left - CLEAR and b[1] < y + reach and b[3] > y - reach
                   for b in self.blocked):
                continue
            parts.rect(self.cell, "metal4", left, y - width / 2, right, y + width / 2)
            for x in (strap_x, trunk):
                parts.via(self.cell, "via3", x, y, tall=(0.19, width / 2))
            self.blocked.append((left, y - width / 2, right, y + width / 2))
            self.links.append((net, y))
            return
        raise ValueError("%s.%s: no clear height for its link to %s" % (name, port, net))

    def draw(self):
        self.floorplan()

        # short straps first, since they have the fewest heights to choose from
        links = []
        for instance in self.instances.values():
            ports = read_subckt(os.path.join(ROOT, "circuit", instance.model + ".spice"), instance.model)[0]
            for port, net in zip(ports, instance.nets):
                strap = self.drawn[instance.model].straps[port]
                links.append((strap[3] - strap[1], instance.model, port, net))
        for _, name, port, net in sorted(links):
            self.link(name, port, net)

        # trunks; the filter's own pins run down to its bottom edge
        for net, x in self.trunk_x.items():
            ys = [y for n, y in self.links if n == net]
            bottom = 0.0 if net in self.ports else min(ys) - 0.6
            half = SUPPLY_WIDTH / 2 if net in SUPPLIES else SIGNAL_WIDTH / 2
            parts.rect(self.cell, "metal3", x - half, bottom, x + half, max(ys) + 0.6)
            if net in self.ports:
                parts.pin(self.cell, "metal3", net, x - half, bottom, x + half, bottom + 2.0)
        missing = [p for p in self.ports if p not in self.trunk_x]
        if missing:
            raise ValueError("ports that no cell reaches: %s" % missing)
        return self.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"))
    args = parser.parse_args()
    top = Top(args.gds)
    cell = top.draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    for drawn in top.drawn.values():
        library.add(*drawn.cells)
    path = os.path.join(args.gds, TOP + ".gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("%s: %.1f by %.1f um, %.0f um2" % (TOP, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    print("wrote", os.path.relpath(path, ROOT))


if __name__ == "__main__":
    main()
