#!/usr/bin/env python3
"""Writes a tiny comparator pair as GDS for the layout review's tests."""

import argparse

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "m2label": (69, 5),
          "capm": (89, 44), "m3": (70, 20)}

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("out")
parser.add_argument("--order", default="ABBA", help="nets of the inner four fingers, A for ramp, B for VREF")
parser.add_argument("--notch", type=float, default=None,
                    help="depth of a notch in the well's top edge over the B fingers, um")
parser.add_argument("--fingers", type=int, default=6)
parser.add_argument("--mim", action="store_true", help="a capm over the left half of the second gate")
args = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tiny")


def box(layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


# the well reaches 2.5 um above and below the channels and 5 um beyond the end fingers
well = db.Region(db.Box(db.DBox(-5, -2.5, 29 + 5, 3.5).to_itype(0.001)))
if args.notch is not None:
    well -= db.Region(db.Box(db.DBox(9.8, 3.5 - args.notch, 19.2, 3.5).to_itype(0.001)))
cell.shapes(layout.layer(*LAYERS["nwell"])).insert(well)

nets = {"A": "ramp", "B": "VREF"}
for k in range(args.fingers):
    x = 5.0 * k
    box("diff", x, -0.3, x + 4, 1.3)
    box("poly", x - 0.8, 0, x + 4.15, 1)
    if 1 <= k <= 4:
        # contact stack on the gate's pad, left of its diffusion, up to a labelled metal 2
        px = x - 0.5
        for layer, h in (("licon", 0.085), ("li", 0.17), ("mcon", 0.085), ("m1", 0.17), ("via1", 0.075),
                         ("m2", 0.17)):
            box(layer, px - h, 0.5 - h, px + h, 0.5 + h)
        cell.shapes(layout.layer(*LAYERS["m2label"])).insert(
            db.Text(nets[args.order[k - 1]], db.Trans(db.DPoint(px, 0.5).to_itype(0.001))))
if args.mim:
    box("m3", 4.8, -0.5, 7.2, 1.5)
    box("capm", 5.0, -0.3, 7.0, 1.3)
layout.write(args.out)
