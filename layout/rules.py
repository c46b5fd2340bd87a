"""Measures two of the kit's rules on drawn cells: LU.b and the wide-metal spacing rules.

Prints lub_distance_um (the largest distance of N+ outside a well to a contacted substrate tie),
wide_spacing_violations and mim_area_um2 (the MIM layer's area), and exits non-zero when a layout
can't be read.
With --check it also exits non-zero when either rule is broken, and with --netlist it first holds
each layout's labels to the ports of its subcircuit there, so that the figures belong to that cell.
With --path CONFIG it prints the MIM area of each cell of a configuration instead, from the layout
where the cell has one and from the cap_cmim of its schematic where it has none, and one path's total.
"""

import argparse
import sys
import tomllib

import gdstk

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

LATCHUP_UM = 20.0
DISTANCE_STEP = 0.005
# printed for N+ with no contacted tie in the cell at all, where the distance has no bound
NO_TIE_UM = 1e6

# layer: (width above which a line is wide, parallel run above which the rule applies, space)
WIDE_RULES = {
    "metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

TOLERANCE = 1e-4


def layer(polygons, key):
    return [p for p in polygons if (p.layer, p.datatype) == key]


def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def n_plus_and_ties(polygons):
    """N+ areas outside a well, and the contacted pSD ties outside a well."""
    activ = merge(layer(polygons, ACTIV))
    psd = merge(layer(polygons, PSD))
    nwell = merge(layer(polygons, NWELL))
    contacts = merge(layer(polygons, CONT))
    outside = gdstk.boolean(activ, nwell, "not", precision=1e-4) if nwell else activ
    n_plus = gdstk.boolean(outside, psd, "not", precision=1e-4) if psd else outside
    ties = gdstk.boolean(outside, psd, "and", precision=1e-4) if psd else []
    ties = [tie for tie in ties if gdstk.boolean([tie], contacts, "and", precision=1e-4)]
    return n_plus, ties


def beyond(n_plus, ties, distance):
    reach = gdstk.offset(ties, distance, join="round", tolerance=0.002, precision=1e-4)
    far = gdstk.boolean(n_plus, reach, "not", precision=1e-4)
    return [p for p in far if p.area() > TOLERANCE]


def latchup(polygons):
    """N+ areas outside a well that lie more than 20 um from a contacted pSD tie outside a well."""
    n_plus, ties = n_plus_and_ties(polygons)
    if not n_plus:
        return [], 0
    if not ties:
        return n_plus, len(n_plus)
    return beyond(n_plus, ties, LATCHUP_UM), len(n_plus)


def lub_distance(polygons):
    """Largest distance of any N+ point outside a well to the nearest contacted tie, by bisection."""
    n_plus, ties = n_plus_and_ties(polygons)
    if not n_plus:
        return 0.0
    if not ties:
        return NO_TIE_UM
    boxes = [p.bounding_box() for p in n_plus + ties]
    low = 0.0
    high = max(x for (_, _), (x, _) in boxes) - min(x for (x, _), (_, _) in boxes) \
        + max(y for (_, _), (_, y) in boxes) - min(y for (_, y), (_, _) in boxes)
    while high - low > DISTANCE_STEP:
        middle = (low + high) / 2
        if beyond(n_plus, ties, middle):
            low = middle
        else:
            high = middle
    return high


def wide_parts(merged, width):
    """Parts of the merged metal wider than width, by opening with half of it."""
    shrunk = gdstk.offset(merged, -(width / 2 + TOLERANCE), precision=1e-4)
    if not shrunk:
        return []
    return gdstk.offset(shrunk, width / 2 + TOLERANCE, precision=1e-4)


def wide_spacing(polygons, key, rules):
    """Places where another line comes closer to a wide line than its space, over a run longer than the rule's."""
    merged = merge(layer(polygons, key))
    found = []
    for index, shape in enumerate(merged):
        others = merged[:index] + merged[index + 1:]
        if not others:
            continue
        for width, run, space in rules:
            wide = wide_parts([shape], width)
            if not wide:
                continue
            halo = gdstk.offset(wide, space - TOLERANCE, join="miter", precision=1e-4)
            near = gdstk.boolean(halo, others, "and", precision=1e-4)
            for piece in near:
                (x0, y0), (x1, y1) = piece.bounding_box()
                if max(x1 - x0, y1 - y0) > run + TOLERANCE:
                    found.append((width, run, space, (round(x0, 3), round(y0, 3))))
    return found


def mim_area(polygons):
    return sum(p.area() for p in merge(layer(polygons, MIM)))


def length_um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def schematic_mim(netlist):
    """Area of the cap_cmim instances of a netlist, from their w, l and m."""
    total = 0.0
    for line in open(netlist):
        words = line.split("$")[0].lower().split()
        if "cap_cmim" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        total += length_um(values["w"]) * length_um(values["l"]) * float(values.get("m", "1"))
    return total


def path_mim(config):
    """MIM area of each cell of a configuration, each cell counted once a path. Its paths are
    taken from the project's root, where the command runs."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    areas = {}
    for cell in cells:
        if cell.get("layout"):
            library = gdstk.read_gds(cell["layout"])
            areas[cell["name"]] = ("layout", mim_area(library.top_level()[0].get_polygons()))
        else:
            areas[cell["name"]] = ("schematic", schematic_mim(cell["schematic"]))
    return areas


def subckt_ports(netlist, name):
    for line in open(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return {word.lower() for word in words[2:] if "=" not in word}
    raise ValueError("no subcircuit %s in %s" % (name, netlist))


def measure(path, netlist=None):
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells" % (path, len(tops)))
    if netlist:
        labels = {label.text.lower() for label in tops[0].labels}
        missing = subckt_ports(netlist, tops[0].name) - labels
        if missing:
            raise ValueError("%s labels no port %s of its netlist" % (path, ", ".join(sorted(missing))))
    polygons = tops[0].get_polygons()
    if not polygons:
        raise ValueError("%s holds no shapes" % path)

    results = {"lub_distance_um": lub_distance(polygons)}
    far, areas = latchup(polygons)
    results["lu_b_areas"] = areas
    results["lu_b_violations"] = len(far)
    details = ["LU.b: N+ area beyond 20 um of a tie near (%.3f, %.3f)" % tuple(p.points[0]) for p in far]

    total = 0
    for name, (key, rules) in WIDE_RULES.items():
        found = wide_spacing(polygons, key, rules)
        total += len(found)
        for width, run, space, where in found:
            details.append("%s: space under %g um beside a line wider than %g um over %g um, near %s"
                           % (name, space, width, run, where))
    results["wide_spacing_violations"] = total
    results["mim_area_um2"] = mim_area(polygons)
    return results, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--check", action="store_true", help="exit non-zero when a rule is broken")
    parser.add_argument("--netlist", help="netlist whose subcircuit of each layout's name must have its ports labelled")
    parser.add_argument("--path", metavar="CONFIG", help="print the MIM area of each cell of this configuration")
    args = parser.parse_args()
    if args.path:
        try:
            areas = path_mim(args.path)
        except Exception as error:
            print("error: %s: %s" % (args.path, error), file=sys.stderr)
            return 1
        for name, (source, area) in areas.items():
            print("%s: %.0f um2 of MIM, from its %s" % (name, area, source))
        total = sum(area for _, area in areas.values())
        print("path_mim_area_um2 = %.0f" % total)
        print("pair_mim_area_um2 = %.0f" % (2 * total))
        return 0
    if not args.gds:
        parser.error("give a layout, or --path")
    status = 0
    distance = 0.0
    violations = 0
    mim = 0.0
    for path in args.gds:
        try:
            results, details = measure(path, args.netlist)
        except Exception as error:
            print("error: %s: %s" % (path, error), file=sys.stderr)
            return 1
        for line in details:
            print("%s: %s" % (path, line), file=sys.stderr)
        distance = max(distance, results["lub_distance_um"])
        violations += results["wide_spacing_violations"]
        mim += results["mim_area_um2"]
        print("%s: %.0f um2 of MIM" % (path, results["mim_area_um2"]), file=sys.stderr)
        if args.check and (results["lu_b_violations"] or results["wide_spacing_violations"]):
            status = 1
    print("lub_distance_um = %.3f" % distance)
    print("wide_spacing_violations = %d" % violations)
    print("mim_area_um2 = %.0f" % mim)
    return status


if __name__ == "__main__":
    sys.exit(main())
