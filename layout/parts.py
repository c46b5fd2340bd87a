import gdstk

GRID = 0.005

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "via3": (49, 0),
    "via4": (66, 0),
    "topvia1": (125, 0),
    "topvia2": (133, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "salblock": (28, 0),
    "polyres": (128, 0),
    "extblock": (111, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
}

PIN_LAYERS = {"metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}

# via size, space, enclosure below and above (side, end)
VIAS = {
    "via1": ("metal1", "metal2", 0.19, 0.22, (0.01, 0.05), (0.005, 0.05)),
    "via2": ("metal2", "metal3", 0.19, 0.22, (0.005, 0.05), (0.005, 0.05)),
    "via3": ("metal3", "metal4", 0.19, 0.22, (0.005, 0.05), (0.005, 0.05)),
    "via4": ("metal4", "metal5", 0.19, 0.22, (0.005, 0.05), (0.005, 0.05)),
}

METAL_ORDER = ["metal1", "metal2", "metal3", "metal4", "metal5"]

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STRAP_WIDTH = 0.3
STRAP_PITCH = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def square(cell, layer, x, y, width, height=None):
    """A cut of exact size at its snapped lower left corner."""
    height = width if height is None else height
    x, y = snap(x), snap(y)
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x, y), (round(x + width, 4), round(y + height, 4)), layer=number, datatype=datatype))


def via(cell, name, x, y, columns=1, rows=1, tall=(0.19, 0.19)):
    """Via array centred on (x, y), with landing pads on both metals.

    The pads keep the end enclosure on all four sides; tall gives the least half height of the
    lower and the upper pad, for the metals' least area where nothing else lands on them.
    """
    below, above, size, space, _, _ = VIAS[name]
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0 = snap(x - width / 2)
    y0 = snap(y - height / 2)
    for i in range(columns):
        for j in range(rows):
            square(cell, name, x0 + i * pitch, y0 + j * pitch, size)
    pad = 0.05
    for metal, least in zip((below, above), tall):
        half_x = width / 2 + pad
        half_y = max(height / 2 + pad, least)
        rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Vias from metal `bottom` up to metal `top` (metal1 to metal5)."""
    start = METAL_ORDER.index(bottom)
    end = METAL_ORDER.index(top)
    for index in range(start, end):
        # the lowest pad lands on a track and keeps to its width
        lower = (TRACK_WIDTH / 2 if bottom == "metal2" else 0.19) if index == start else 0.25
        upper = 0.19 if index + 1 == end else 0.25
        via(cell, "via%d" % (index + 1), x, y, columns, rows, (lower, upper))


def label(cell, layer, text, x, y):
    number, datatype = PIN_LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


def pin(cell, layer, text, x0, y0, x1, y1):
    number, datatype = PIN_LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    label(cell, layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


class Track:
    """A horizontal metal2 line that carries one net along a row."""

    def __init__(self, net, y, x0=float("inf"), x1=float("-inf")):
        self.net = net
        self.y = snap(y)
        self.x0 = x0
        self.x1 = x1
        self.taps = []

    def tap(self, x):
        self.taps.append(snap(x))
        self.x0 = min(self.x0, x - 0.3)
        self.x1 = max(self.x1, x + 0.3)

    def reach(self, x):
        self.x0 = min(self.x0, x - 0.3)
        self.x1 = max(self.x1, x + 0.3)

    def draw(self, cell):
        half = TRACK_WIDTH / 2
        rect(cell, "metal2", self.x0, self.y - half, self.x1, self.y + half)
        for x in self.taps:
            via(cell, "via1", x, self.y, tall=(0.19, TRACK_WIDTH / 2))


class MosRow:
    """One diffusion row of equal fingers.

    fingers: list of (device, gate, left, right), device None for a dummy. Neighbours whose
    facing nets agree share the diffusion, others get a break. Source and drain strips run
    down on metal1 to the metal2 tracks below the row, and the gates are strapped on poly
    above it to the gate tracks there. centres keeps each device's gate centres once placed.
    """

    END = 0.34
    INNER = 0.38
    # narrow fingers keep their contact pads 0.07 um off the gate (Gat.d)
    NARROW_END = 0.38
    NARROW_INNER = 0.45

    def __init__(self, kind, width, length, fingers, tap_net):
        self.kind = kind
        self.width = snap(width)
        self.length = snap(length)
        self.fingers = fingers
        self.tap_net = tap_net

    def place(self, cell, x, y):
        regions = []
        gates = []
        activ = []
        self.centres = {}
        cursor = x
        previous = None
        for finger in self.fingers:
            device, gate, left, right = finger[:4]
            width, length = finger[4:] if len(finger) > 4 else (self.width, self.length)
            end, inner = (self.END, self.INNER) if width >= 0.3 else (self.NARROW_END, self.NARROW_INNER)
            if previous is None or previous[0] != left or previous[1] != width:
                if previous is not None:
                    regions.append((cursor + previous[2] - 0.15, previous[0], previous[1]))
                    cursor += previous[2]
                    activ[-1][1] = cursor
                    cursor += 0.3
                activ.append([cursor, None, width])
                regions.append((cursor + 0.15, left, width))
                cursor += end
            else:
                regions.append((cursor + inner / 2, left, width))
                cursor += inner
            gates.append((cursor, gate, length))
            if device:
                self.centres.setdefault(device, []).append(cursor + length / 2)
            cursor += length
            previous = (right, width, end)
        regions.append((cursor + previous[2] - 0.15, previous[0], previous[1]))
        cursor += previous[2]
        activ[-1][1] = cursor
        regions = [(snap(cx), net, width) for cx, net, width in regions]
        self.x0 = x
        self.x1 = cursor

        # a finger under 0.3 um gets a contact pad of 0.3 um at each diffusion
        top_width = max(width for _, _, width in activ)
        y0 = y
        y1 = y + top_width
        for start, stop, width in activ:
            rect(cell, "activ", start, y0, stop, y0 + width)
        for cx, net, width in regions:
            if width < 0.3:
                rect(cell, "activ", cx - 0.15, y0, cx + 0.15, y0 + 0.3)

        # contacts and strips
        nets_below = []
        for cx, net, width in regions:
            pad = max(width, 0.3)
            count = max(1, int((pad - 0.14 - 0.16) / 0.34 + 1e-9) + 1)
            span = (count - 1) * 0.34 + 0.16
            c0 = snap(y0 + (pad - span) / 2)
            for k in range(count):
                square(cell, "cont", cx - 0.08, c0 + k * 0.34, 0.16)
            if net not in nets_below:
                nets_below.append(net)

        # metal2 tracks below, one a net, the p half's first and the n half's last
        nets_below.sort(key=half_rank)
        self.tracks = []
        below = {}
        for index, net in enumerate(nets_below):
            track = Track(net, y0 - 0.5 - index * TRACK_PITCH)
            below[net] = track
            self.tracks.append(track)
        for cx, net, width in regions:
            track = below[net]
            rect(cell, "metal1", cx - 0.08, track.y - 0.145, cx + 0.08, y0 + max(width, 0.3))
            track.tap(cx)
        bottom = y0 - 0.5 - (len(nets_below) - 1) * TRACK_PITCH - 0.35

        # gate straps, grouped by neighbouring fingers of one net
        poly_top = y1 + 0.25
        groups = []
        for gx, net, length in gates:
            if groups and groups[-1][2] == net and abs(groups[-1][1] - gx) < self.NARROW_INNER + 1e-6:
                groups[-1][1] = gx + length
            else:
                groups.append([gx, gx + length, net])
        for gx, net, length in gates:
            rect(cell, "gatpoly", gx, y0 - 0.18, gx + length, poly_top)
        gate_nets = []
        for g0, g1, net in groups:
            if net not in gate_nets:
                gate_nets.append(net)
        gate_nets.sort(key=half_rank)
        above = {}
        for index, net in enumerate(gate_nets):
            track = Track(net, poly_top + 0.15 + index * TRACK_PITCH)
            above[net] = track
            self.tracks.append(track)
        for g0, g1, net in groups:
            middle = (g0 + g1) / 2
            b0 = min(g0, middle - 0.15)
            b1 = max(g1, middle + 0.15)
            rect(cell, "gatpoly", b0, poly_top, b1, poly_top + 0.30)
            contacts = max(1, int((b1 - b0 - 0.14 - 0.16) / 0.36 + 1e-9) + 1)
            span = (contacts - 1) * 0.36 + 0.16
            cx0 = snap((b0 + b1) / 2 - span / 2)
            for k in range(contacts):
                square(cell, "cont", cx0 + k * 0.36, poly_top + 0.07, 0.16)
            rect(cell, "metal1", b0, poly_top + 0.02, b1, poly_top + 0.28)
            track = above[net]
            if abs(track.y - (poly_top + 0.15)) < 1e-6:
                track.tap(middle)
            else:
                rect(cell, "metal1", middle - 0.08, poly_top + 0.02, middle + 0.08, track.y + 0.145)
                track.tap(middle)
        top = poly_top + 0.15 + (len(gate_nets) - 1) * TRACK_PITCH + 0.35

        # body tie beside the row
        if self.kind == "nmos":
            tap_y0 = bottom - 0.5 - 0.6
            self.tracks.append(tap_strip(cell, self.tap_net, x, cursor, tap_y0))
            self.y0 = tap_y0 - 0.3
            self.y1 = top
            rect(cell, "psd", x - 0.03, tap_y0 - 0.03, cursor + 0.03, tap_y0 + 0.6 + 0.03)
        else:
            tap_y0 = top + 0.5
            self.tracks.append(tap_strip(cell, self.tap_net, x, cursor, tap_y0))
            rect(cell, "psd", x - 0.18, y0 - 0.3, cursor + 0.18, poly_top + 0.42)
            rect(cell, "nwell", x - 0.31 - 0.1, bottom - 0.1, cursor + 0.41, tap_y0 + 0.6 + 0.34)
            self.y0 = bottom - 0.1
            self.y1 = tap_y0 + 0.6 + 0.34
        return self


def half_rank(net):
    return 0 if net.endswith("_p") else 2 if net.endswith("_n") else 1


def tap_strip(cell, net, x0, x1, y0):
    """A contacted diffusion strip 0.6 um high under a metal2 line of its net."""
    height = 0.6
    rect(cell, "activ", x0, y0, x1, y0 + height)
    count = int((x1 - x0 - 0.14 - 0.16) / 0.36) + 1
    span = (count - 1) * 0.36 + 0.16
    cx0 = snap((x0 + x1) / 2 - span / 2)
    for k in range(count):
        square(cell, "cont", cx0 + k * 0.36, y0 + 0.22, 0.16)
    rect(cell, "metal1", x0 + 0.02, y0 + 0.15, x1 - 0.02, y0 + 0.45)
    track = Track(net, y0 + 0.3)
    spacing = 2.0
    steps = max(1, int((x1 - x0 - 0.6) / spacing))
    for k in range(steps + 1):
        track.tap(x0 + 0.3 + k * (x1 - x0 - 0.6) / steps)
    return track


class ResistorRow:
    """rppd resistors standing side by side, heads contacted at both ends.

    resistors: list of (bottom net, top net, width, length), each drawn as the kit's cell.
    """

    def __init__(self, resistors, links=()):
        self.resistors = resistors
        self.links = set(links)

    def place(self, cell, x, y):
        cursor = x
        bodies = []
        for bottom, top, width, length in self.resistors:
            bodies.append((cursor, bottom, top, snap(width), snap(length)))
            cursor += snap(width) + 1.2
        self.x0 = x
        self.x1 = cursor - 1.2
        length_max = max(body[4] for body in bodies)
        nets_below = []
        nets_above = []
        for _, bottom, top, _, _ in bodies:
            if bottom not in nets_below and bottom not in self.links:
                nets_below.append(bottom)
            if top not in nets_above and top not in self.links:
                nets_above.append(top)
        self.tracks = []
        below = {}
        above = {}
        for index, net in enumerate(nets_below):
            below[net] = Track(net, y - 1.2 - index * TRACK_PITCH)
            self.tracks.append(below[net])
        for index, net in enumerate(nets_above):
            above[net] = Track(net, y + length_max + 1.2 + index * TRACK_PITCH)
            self.tracks.append(above[net])
        heads = {}
        for rx, bottom, top, width, length in bodies:
            draw_rppd(cell, rx, y, width, length)
            middle = rx + width / 2
            strip = min(width - 0.04, 0.3)
            for net, head in ((bottom, y - 0.43), (top, y + length + 0.13)):
                if net in self.links:
                    heads.setdefault(net, []).append((rx, rx + width, head))
            if bottom in below:
                track = below[bottom]
                rect(cell, "metal1", middle - strip / 2, track.y - 0.145, middle + strip / 2, y - 0.13)
                track.tap(middle)
            if top in above:
                track = above[top]
                rect(cell, "metal1", middle - strip / 2, y + length + 0.13, middle + strip / 2, track.y + 0.145)
                track.tap(middle)

        # linked heads joined on metal1
        for net, ends in heads.items():
            if len({head for _, _, head in ends}) != 1:
                raise ValueError("linked heads of %s at unequal heights" % net)
            head = ends[0][2]
            rect(cell, "metal1", min(e[0] for e in ends) + 0.02, head, max(e[1] for e in ends) - 0.02, head + 0.3)
        self.y0 = y - 1.2 - (len(nets_below) - 1) * TRACK_PITCH - 0.4
        self.y1 = y + length_max + 1.2 + (len(nets_above) - 1) * TRACK_PITCH + 0.4
        return self


def draw_rppd(cell, x, y, width, length):
    rect(cell, "gatpoly", x, y - 0.43, x + width, y + length + 0.43)
    rect(cell, "cont", x + 0.07, y - 0.36, x + width - 0.07, y - 0.2)
    rect(cell, "cont", x + 0.07, y + length + 0.2, x + width - 0.07, y + length + 0.36)
    rect(cell, "metal1", x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    rect(cell, "metal1", x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    rect(cell, "psd", x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    rect(cell, "salblock", x - 0.2, y, x + width + 0.2, y + length)
    rect(cell, "polyres", x, y, x + width, y + length)
    rect(cell, "extblock", x - 0.2, y, x + width + 0.2, y + length)
    rect(cell, "extblock", x - 0.18, y - 0.61, x + width + 0.18, y)
    rect(cell, "extblock", x - 0.18, y + length, x + width + 0.18, y + length + 0.61)


def draw_cmim(cell, x, y, width, height=None):
    """cap_cmim of width x height um at (x, y), drawn as the kit's cell. Returns its metal5 outline."""
    width = snap(width)
    height = width if height is None else snap(height)
    rect(cell, "mim", x, y, x + width, y + height)
    rect(cell, "metal5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    spans = []
    for size in (width, height):
        count = int((size - 0.72 - 0.42) / 1.26 + 1e-9) + 1
        span = (count - 1) * 1.26 + 0.42
        spans.append((count, span, snap((size - span) / 2)))
    (columns, span_x, offset_x), (rows, span_y, offset_y) = spans
    for i in range(columns):
        for j in range(rows):
            square(cell, "vmim", x + offset_x + i * 1.26, y + offset_y + j * 1.26, 0.42)
    rect(cell, "topmetal1", x + offset_x - 0.42, y + offset_y - 0.42,
         x + offset_x + span_x + 0.42, y + offset_y + span_y + 0.42)
    return (x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)


def topvia_array(cell, x0, y0, x1, y1):
    """TopVia1 array between metal5 and topmetal1 over a box, with both metals drawn."""
    rect(cell, "metal5", x0, y0, x1, y1)
    rect(cell, "topmetal1", x0, y0, x1, y1)
    columns = int((x1 - x0 - 1.26) / 0.84 + 1e-9) + 1
    rows = int((y1 - y0 - 1.26) / 0.84 + 1e-9) + 1
    width = columns * 0.42 + (columns - 1) * 0.42
    height = rows * 0.42 + (rows - 1) * 0.42
    vx0 = snap((x0 + x1) / 2 - width / 2)
    vy0 = snap((y0 + y1) / 2 - height / 2)
    for i in range(columns):
        for j in range(rows):
            square(cell, "topvia1", vx0 + i * 0.84, vy0 + j * 0.84, 0.42)
