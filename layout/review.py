#!/usr/bin/env python3
"""Layout review of the drawn core, from its GDS and its extraction."""

import argparse
import math
import os
import re
import sys

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44)}
LABELS = {"m1": (68, 5), "m2": (69, 5)}
CONDUCTORS = ["poly", "li", "m1", "m2", "m3", "m4"]
CUTS = [("licon", "poly", "li"), ("mcon", "li", "m1"), ("via1", "m1", "m2"), ("via2", "m2", "m3"),
        ("via3", "m3", "m4")]

# matched groups by gate size (W and L in either order, um), well and expected gate count
GROUPS = {
    "nfet_pair": dict(size=(7.5, 15.0), pfet=False, count=17),
    "pmos_row": dict(size=(9.0, 9.0), pfet=True, count=8),
    "cascodes": dict(size=(2.0, 2.0), pfet=True, count=14),
    "comparator_pair": dict(size=(4.0, 1.0), pfet=True, count=6),
}
MIM_GROUPS = {"nfet_pair": ["nfet_pair"], "pmos": ["pmos_row", "cascodes"], "comparator": ["comparator_pair"]}

QUIET = {"vref": "VREF", "vbp2": "vbp2", "vbp": "VBP", "vbpc": "vbpc", "vr": "xbias_vr", "vn": "xbias_vn"}
SWITCHING = {"ramp", "OSC", "xosc_xcmp_tail", "xosc_xcmp_d1", "xosc_xcmp_d2", "xosc_cmp", "xosc_rst",
             "xosc_rstb", "xosc_xos_a", "xosc_xos_hx", "xosc_xos_hy", "xosc_xos_rstb", "xosc_xos_clr",
             "xosc_xos_td", "xosc_xos_dn", "xosc_xos_dnb", "xosc_xos_run"}
INPUT_NETS = ("ramp", "VREF")     # gates of the A and of the B fingers

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fapn]?)F?$")


class ReviewError(Exception):
    pass


# extraction

def read_netlist(path):
    """Nets and coupling capacitors of a flat extracted netlist, in farads per net pair."""
    if not os.path.isfile(path):
        raise ReviewError(f"no extracted netlist at {path}")
    nets, caps = set(), {}
    with open(path) as handle:
        lines = handle.readlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            nets.update(f for f in fields[1:] if "=" not in f and not f.startswith("sky130"))
        elif kind == "C":
            if len(fields) < 4:
                raise ReviewError(f"{path}:{number}: capacitor line with too few fields")
            match = NUMBER.match(fields[3])
            if not match:
                raise ReviewError(f"{path}:{number}: unreadable capacitance {fields[3]!r}")
            value = float(match.group(1)) * SCALE[match.group(2)]
            pair = tuple(sorted(fields[1:3]))
            caps[pair] = caps.get(pair, 0.0) + value
            nets.update(fields[1:3])
    if not caps:
        raise ReviewError(f"{path}: no capacitors, so no extraction to judge")
    return nets, caps


def couplings(nets, caps, quiet=QUIET, switching=SWITCHING):
    """Each quiet net's coupling to all switching nets together and to its largest partner."""
    if not nets & switching:
        raise ReviewError("none of the switching nets is in the netlist")
    result = {}
    for key, net in quiet.items():
        if net not in nets:
            raise ReviewError(f"quiet net {net} is not in the netlist")
        partners = {}
        for (a, b), value in caps.items():
            if net in (a, b):
                other = b if a == net else a
                if other in switching:
                    partners[other] = partners.get(other, 0.0) + value
        worst = max(partners.items(), key=lambda kv: kv[1], default=("none", 0.0))
        result[key] = (sum(partners.values()), worst)
    return result


# layout

def load(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise ReviewError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ReviewError(f"{path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReviewError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    import klayout.db as db
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def area_um2(layout, cell):
    box = cell.dbbox()
    if box.empty():
        raise ReviewError("the layout is empty")
    return box.width() * box.height()


def gates(layout, cell):
    """Gate rectangles (poly over diffusion) as (box in um, inside an n-well)."""
    import klayout.db as db
    poly, diff, nwell = (region(layout, cell, n) for n in ("poly", "diff", "nwell"))
    found = []
    for polygon in (poly & diff).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((box, (db.Region(polygon) - nwell).is_empty()))
    return found


def group(found, size, pfet, count, name):
    want = sorted(size)
    boxes = [box for box, inside in found if inside == pfet
             and all(abs(a - b) < 0.005 for a, b in zip(sorted((box.width(), box.height())), want))]
    if len(boxes) != count:
        raise ReviewError(f"{name}: {len(boxes)} gates of {want[0]:g} by {want[1]:g} um, expected {count}")
    return boxes


def mim_over(layout, cell, boxes):
    """MIM (capm) area over the given gate boxes, um^2."""
    import klayout.db as db
    capm = region(layout, cell, "capm")
    gate_region = db.Region([db.Box(db.DBox(b).to_itype(layout.dbu)) for b in boxes]).merged()
    return (capm & gate_region).area() * layout.dbu ** 2


def edge_distance(box, edge):
    """Distance from a box to a straight edge, both in um."""
    x0, x1 = sorted((edge.p1.x, edge.p2.x))
    y0, y1 = sorted((edge.p1.y, edge.p2.y))
    dx = max(0.0, box.left - x1, x0 - box.right)
    dy = max(0.0, box.bottom - y1, y0 - box.top)
    return math.hypot(dx, dy)


def well_gaps(layout, cell, boxes):
    """Distance from each gate box to the edge of the n-well that holds it, um."""
    nwell = region(layout, cell, "nwell")
    gaps = []
    for box in boxes:
        holder = [p for p in nwell.each() if p.to_dtype(layout.dbu).bbox().contains(box.center())]
        if len(holder) != 1:
            raise ReviewError(f"the gate at {box.center()} lies in {len(holder)} n-wells")
        polygon = holder[0].to_dtype(layout.dbu)
        gaps.append(min(edge_distance(box, edge) for edge in polygon.each_edge()))
    return gaps


def gate_nets(layout, cell, boxes):
    """Name of the labelled net that each gate's poly reaches, through contacts and metal."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CONDUCTORS + [cut for cut, _, _ in CUTS]:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    # a MIM's via3s stand on its capm, not on the bottom plate's metal 3
    capm_index = layout.find_layer(*LAYERS["capm"])
    if capm_index is not None:
        capm = l2n.make_layer(capm_index, "capm")
        wire = layers["via3"] - capm
        l2n.register(wire, "via3_wire")
        layers["via3"] = wire
    for cut, below, above in CUTS:
        l2n.connect(layers[cut])
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])
    for metal, pair in LABELS.items():
        index = layout.find_layer(*pair)
        if index is not None:
            texts = l2n.make_text_layer(index, metal + "_text")
            l2n.connect(layers[metal], texts)
    l2n.extract_netlist()
    names = []
    for box in boxes:
        net = l2n.probe_net(layers["poly"], box.center())
        names.append(net.expanded_name() if net is not None else "")
    return names


def pair_figures(layout, cell, boxes):
    """Well gaps of the comparator's input fingers and the offset between the centroids of
    the A and the B fingers. The input fingers are the pair's gates on RAMP or VREF; the rest
    are its dummies."""
    names = gate_nets(layout, cell, boxes)
    inputs = [(box, name) for box, name in zip(boxes, names) if name in INPUT_NETS]
    by_net = {net: [box for box, name in inputs if name == net] for net in INPUT_NETS}
    if any(len(v) != 2 for v in by_net.values()):
        counts = ", ".join(f"{net} {len(v)}" for net, v in by_net.items())
        raise ReviewError(f"comparator pair: expected two fingers each on RAMP and VREF, found {counts}")
    centroids = []
    for net in INPUT_NETS:
        xs = [b.center().x for b in by_net[net]]
        ys = [b.center().y for b in by_net[net]]
        centroids.append((sum(xs) / 2, sum(ys) / 2))
    offset = math.hypot(centroids[0][0] - centroids[1][0], centroids[0][1] - centroids[1][1])
    gaps = well_gaps(layout, cell, [box for box, _ in inputs])
    return gaps, offset


def review(gds, netlist):
    nets, caps = read_netlist(netlist)
    layout, cell = load(gds)
    figures, notes = {}, []
    figures["area_um2"] = area_um2(layout, cell)

    found = gates(layout, cell)
    boxes = {name: group(found, name=name, **spec) for name, spec in GROUPS.items()}
    gaps, offset = pair_figures(layout, cell, boxes["comparator_pair"])
    figures["well_gap_min_um"] = min(gaps)
    figures["well_gap_spread_um"] = max(gaps) - min(gaps)
    figures["pair_centroid_um"] = offset
    for key, names in MIM_GROUPS.items():
        figures[f"mim_{key}_um2"] = mim_over(layout, cell, [b for n in names for b in boxes[n]])

    for key, (total, (partner, value)) in couplings(nets, caps).items():
        figures[f"{key}_ff"] = total * 1e15
        figures[f"{key}_worst_ff"] = value * 1e15
        notes.append(f"{QUIET[key]}: largest switching partner {partner}")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/core.gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist; a signoff command bench gives it in $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("review.py: no extracted netlist given (--netlist or $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        figures, notes = review(args.gds, args.netlist)
    except ReviewError as error:
        print(f"review.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
