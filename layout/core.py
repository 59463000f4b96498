#!/usr/bin/env python3
"""Draws the sensing core of the temperature sensor, flat, with klayout.db."""

import argparse
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13), "m1label": (68, 5), "m2label": (69, 5),
}

# design rules used here, in um
DIFF_EXT = 0.29          # diffusion past the gate: licon 0.17 and 0.06 each side
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
GATE_PAD_GAP = 0.5       # last diffusion edge to the gate contact's centre
PAD_GAP = 1.1            # diffusion gap that holds a gate contact between two bands
WIRE = 0.26              # stubs and tracks: via1 0.15 with 0.055 each side
VIA1 = 0.15
TRACK_PITCH = 0.45
TAP_GAP = 0.4
TAP_HEIGHT = 0.41
RING = 0.41              # tap ring width
STUB = 0.5               # li from a single drain contact out to its metal 1

# The kit's ngspice models carry no well-proximity parameters and its documentation states
# no distance, so we keep the comparator's input fingers at least 2.0 um from their well's edge.
WELL_PROXIMITY = 2.0

RESERVE = (30.0, 12.0)   # empty room beside the cascodes for the chopped mirror's switch matrix
CASCODE_GAP = 2.5        # bias pfets to the cascodes, for the vnc, VDD and vn risers


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def centre(value):
    """A contact's centre on the 10 nm grid, so that both its edges fall on the 5 nm grid."""
    return round(value * 100) / 100


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.wires = []      # (net, layer, box) of every wire, for the short guard
        self.hops = []       # (x0, x1, y0, y1): metal 1 risers cross there on metal 2

    def box(self, layer, x0, y0, x1, y1, net=None):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index[layer]).insert(shape)
        if net is not None:
            self.wires.append((net, layer, shape))
        return shape

    def region(self, layer, region, net=None):
        """A merged region; with a net, as rectangles that the short guard sees."""
        if net is None:
            self.cell.shapes(self.index[layer]).insert(region)
            return
        for piece in region.merged().decompose_trapezoids().each():
            box = piece.bbox()
            self.box(layer, box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000, net)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # contacts and vias, centred on (x, y)

    def licon(self, x, y):
        h = CONTACT / 2
        self.box("licon", x - h, y - h, x + h, y + h)

    def mcon(self, x, y, net):
        h = CONTACT / 2
        self.box("mcon", x - h, y - h, x + h, y + h)
        self.box("m1", x - h - 0.06, y - h - 0.03, x + h + 0.06, y + h + 0.03, net)

    def via1(self, x, y, net):
        h = VIA1 / 2
        self.box("via1", x - h, y - h, x + h, y + h)
        self.box("m1", x - WIRE / 2, y - h - 0.085, x + WIRE / 2, y + h + 0.085, net)
        self.box("m2", x - h - 0.085, y - WIRE / 2, x + h + 0.085, y + WIRE / 2, net)

    def via2(self, x, y, net):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14, net)
        self.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)

    def via3(self, x, y, net):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.19, y - 0.16, x + 0.19, y + 0.16, net)
        self.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)

    def hwire(self, layer, x0, x1, y, net, width=WIRE):
        self.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2, net)

    def vwire(self, layer, x, y0, y1, net, width=WIRE):
        self.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net)

    def vertical(self, x, y0, y1, net):
        """A metal 1 riser that crosses the ring sides in its way on metal 2, between a via
        under and a via over each of them."""
        low, high = sorted((y0, y1))
        for x0, x1, a, b in sorted(self.hops, key=lambda hop: hop[2]):
            if not x0 <= x <= x1 or high <= a or low >= b:
                continue
            if not (low < a and b < high):
                raise SystemExit(f"core.py: a {net} riser at x = {x:.2f} ends on a ring side")
            self.vwire("m1", x, low, a, net)
            self.via1(x, a, net)
            self.vwire("m2", x, a, b, net)
            self.via1(x, b, net)
            low = b
        self.vwire("m1", x, low, high, net)

    def contact_row(self, x0, x1, y, net):
        """licons, li, mcons and a metal 1 bar along x on one diffusion or tap row."""
        span = x1 - x0
        count = max(1, int((span - CONTACT) / CONTACT_PITCH) + 1)
        start = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
        for k in range(count):
            self.licon(start + k * CONTACT_PITCH, y)
        left = start - CONTACT / 2 - 0.08
        right = start + (count - 1) * CONTACT_PITCH + CONTACT / 2 + 0.08
        self.box("li", left, y - CONTACT / 2, right, y + CONTACT / 2)
        count = max(1, int((right - left - CONTACT) / MCON_PITCH) + 1)
        start = (left + right) / 2 - (count - 1) * MCON_PITCH / 2
        for k in range(count):
            self.mcon(start + k * MCON_PITCH, y, net)
        self.box("m1", start - CONTACT / 2 - 0.06, y - CONTACT / 2 - 0.03,
                 start + (count - 1) * MCON_PITCH + CONTACT / 2 + 0.06, y + CONTACT / 2 + 0.03, net)

    def single_contact(self, x, y, outward, net, stub=STUB, mcon=True):
        """One licon with an li tongue leading `stub` away from the gate to its mcon; a
        quiet gate then sees a switching drain only through one contact."""
        h = CONTACT / 2
        self.licon(x, y)
        self.box("li", x - h - 0.08, y - outward * h, x + h + 0.08, y + outward * (h + stub))
        if mcon:
            self.mcon(x, y + outward * stub, net)
        return y + outward * stub

    def poly_contact(self, x, y, net, mcon=True, li_along_y=False):
        """A gate contact; with li_along_y its li lies wholly over the poly of a band at least
        0.33 um long, so that none of it sees the well beside the pad."""
        h = CONTACT / 2
        self.box("poly", x - h - 0.08, y - h - 0.08, x + h + 0.08, y + h + 0.08)
        self.box("npc", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)
        self.licon(x, y)
        if li_along_y:
            self.box("li", x - h, y - h - 0.08, x + h, y + h + 0.08)
        else:
            self.box("li", x - h - 0.08, y - h, x + h + 0.08, y + h)
        if mcon:
            self.mcon(x, y, net)

    def tap_line(self, x0, x1, y, net=None):
        """Licons and li along a tap strip centred on y; with a net, metal 1 over it too."""
        count = int((x1 - x0 - 0.5 - CONTACT) / 0.51) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.51 / 2
        for k in range(count):
            self.licon(start + k * 0.51, y)
        self.box("li", start - 0.165, y - CONTACT / 2, start + (count - 1) * 0.51 + 0.165, y + CONTACT / 2)
        if net is not None:
            for k in range(count):
                self.box("mcon", start + k * 0.51 - 0.085, y - 0.085, start + k * 0.51 + 0.085, y + 0.085)
            self.box("m1", start - 0.145, y - 0.145, start + (count - 1) * 0.51 + 0.145, y + 0.145, net)
        return start, start + (count - 1) * 0.51

    def short_guard(self):
        """Refuse a drawing whose own wires touch across nets; DRC and LVS judge the rest."""
        for layer in ("m1", "m2", "m3", "m4"):
            pieces = sorted((w for w in self.wires if w[1] == layer), key=lambda w: w[2].left)
            space = nm(0.14 if layer in ("m1", "m2") else 0.3)
            faults = []
            for i, (net, _, shape) in enumerate(pieces):
                grown = shape.enlarged(space - 1, space - 1)
                for other_net, _, other in pieces[i + 1:]:
                    if other.left > grown.right:
                        break
                    if other_net != net and grown.overlaps(other):
                        faults.append(f"{layer}: {net} {shape} against {other_net} {other}")
            if faults:
                raise SystemExit("core.py: drawn wires touch across nets\n  " + "\n  ".join(faults[:20]))


class Terminal:
    """A contact that needs a stub to its net's track; reach is the span the stub may take."""

    def __init__(self, net, x, y, up, reach=None):
        self.net, self.x, self.y, self.up = net, x, y, up
        self.reach = reach or (x, x)
        self.jog = False
        self.tap = False
        self.span = None
        self.bridged = False
        self.external = False


class Band:
    """Fingers of one gate net and one length under a horizontal poly band.

    fingers: (width, bottom net, top net[, extra gap before it]), left to right; channel
    length runs along y. With dummies, the end fingers get poly of their own, tied to their
    supply like their diffusion, and the band is contacted in the gap after finger `contact`,
    which is drawn PAD_GAP wide. Nets in `single` get one contact each, for a quiet gate
    beside a switching drain; nets in `bridge` are joined to the tap strip on their side.
    A bottom net in `through` leaves upwards past its own gate, beside a single top contact.
    """

    def __init__(self, gate, length, fingers, pad="left", gate_up=True, gap=0.6, lvt=False,
                 dummies=False, contact=None, single=(), bridge=(), through=(), shorted_up=True,
                 external=False, diodes=False, cover=None):
        self.gate, self.length, self.fingers = gate, length, fingers
        self.pad, self.gate_up, self.gap, self.lvt = pad, gate_up, gap, lvt
        self.dummies, self.contact = dummies, contact
        self.single, self.bridge, self.through = set(single), set(bridge), set(through)
        self.shorted_up = shorted_up
        self.external = external
        self.diodes = diodes
        self.cover = cover
        self.pads = (pad == "left" or dummies, pad == "right" or dummies)

    def offsets(self):
        extra = [f[3] if len(f) > 3 else 0 for f in self.fingers]
        if self.dummies:
            # a dummy's own poly needs 0.5 um of gap beside it
            for k in (1, len(extra) - 1):
                extra[k] = max(extra[k], 0.5 - self.gap)
            if self.contact is not None:
                extra[self.contact + 1] = max(extra[self.contact + 1], PAD_GAP - self.gap)
        return extra

    def width(self):
        diff = sum(f[0] for f in self.fingers) + sum(self.offsets())
        diff += self.gap * (len(self.fingers) - 1)
        return diff + 2 * GATE_PAD_GAP * sum(self.pads)

    def draw(self, drawing, x, y):
        """Draws with the band's bottom edge at y; returns terminals and the diffusion box."""
        terminals = []
        left = x + (2 * GATE_PAD_GAP if self.pads[0] else 0)
        self.y = y
        xs = []
        for finger, extra in zip(self.fingers, self.offsets()):
            left += extra
            xs.append((left, left + finger[0]))
            left += finger[0] + self.gap
        self.xs = xs
        x0, x1 = xs[0][0], xs[-1][1]
        y1 = y + self.length
        py = y + self.length / 2

        # poly and gate contacts
        if self.dummies:
            k = self.contact
            gx = (xs[k][1] + xs[k + 1][0]) / 2
            drawing.box("poly", min(xs[1][0] - 0.13, gx - 0.165), y, max(xs[-2][1] + 0.13, gx + 0.165), y1)
            for (a, b), (_, net, _), outward in ((xs[0], self.fingers[0], -1), (xs[-1], self.fingers[-1], 1)):
                px = a - GATE_PAD_GAP if outward < 0 else b + GATE_PAD_GAP
                drawing.box("poly", min(px, a - 0.13), y, max(px, b + 0.13), y1)
                drawing.poly_contact(px, py, net)
                tie = Terminal(net, px, py, True, tuple(sorted((px, px + 0.8 * outward))))
                tie.jog = True
                tie.bridged = net in self.bridge
                terminals.append(tie)
            drawing.poly_contact(gx, py, self.gate)
            gate = Terminal(self.gate, gx, py, self.gate_up)
            gate.external = self.external
            terminals.append(gate)
            self.gate_at = (gx, py)
        else:
            if self.pad == "left":
                px = x0 - GATE_PAD_GAP
                drawing.box("poly", px, y, x1 + 0.13, y1)
            else:
                px = x1 + GATE_PAD_GAP
                drawing.box("poly", x0 - 0.13, y, px, y1)
            drawing.poly_contact(px, py, self.gate)
            outward = (px - 0.8, px) if self.pad == "left" else (px, px + 0.8)
            gate = Terminal(self.gate, px, py, self.gate_up, outward)
            gate.jog = True
            gate.bridged = False
            terminals.append(gate)

        # fingers
        for (a, b), (width, bottom, top, *_) in zip(xs, self.fingers):
            drawing.box("diff", a, y - DIFF_EXT, b, y1 + DIFF_EXT)
            low = y - 0.06 - CONTACT / 2
            high = y1 + 0.06 + CONTACT / 2
            reach = (a + 0.2, b - 0.2) if b - a > 0.8 else None
            if bottom == top:
                # shorted finger, one stub or bridge
                drawing.contact_row(a + 0.04, b - 0.04, low, bottom)
                drawing.contact_row(a + 0.04, b - 0.04, high, top)
                # joined on the side away from a plain band's gate contact
                join = a + 0.13 if self.pad == "right" and not self.dummies else b - 0.13
                drawing.vwire("m1", join, low, high, top)
                yc = high if self.shorted_up else low
                terminal = Terminal(top, (a + b) / 2, yc, self.shorted_up, (a + 0.2, b - 0.6) if b - a > 1.2 else None)
                terminal.span = (a + 0.04, b - 0.04)
                terminal.bridged = top in self.bridge
                terminal.shorted = (low, high)
                terminals.append(terminal)
                continue
            through = bottom in self.through
            for net, yc, outward, up in ((bottom, low, -1, False), (top, high, 1, True)):
                if self.diodes and net == self.gate:
                    # diode tied to its gate contact on li
                    gx, gy = self.gate_at
                    xc = centre((a + b) / 2)
                    drawing.licon(xc, yc)
                    drawing.box("li", min(xc, gx) - 0.165, yc - 0.085, max(xc, gx) + 0.165, yc + 0.085)
                    drawing.box("li", gx - 0.165, min(yc, gy), gx + 0.165, max(yc, gy))
                    continue
                if through:
                    xc = centre(b - 0.35 if not up else a + 0.35)
                    ye = drawing.single_contact(xc, yc, outward, net, stub=0.3)
                    terminal = Terminal(net, xc, ye, True)
                elif net in self.single:
                    ye = drawing.single_contact(centre((a + b) / 2), yc, outward, net)
                    terminal = Terminal(net, centre((a + b) / 2), ye, up)
                else:
                    drawing.contact_row(a + 0.04, b - 0.04, yc, net)
                    terminal = Terminal(net, (a + b) / 2, yc, up, reach)
                terminal.span = (a + 0.04, b - 0.04)
                terminal.bridged = net in self.bridge
                terminals.append(terminal)
        if self.lvt:
            drawing.box("lvtn", x0 - 0.18, y - 0.18, x1 + 0.18, y1 + 0.18)
        if self.cover:
            # Metal 1 on the sources' supply covers the gates to just short of the drains' metal,
            # so that no drain stub or track sees the quiet gate's poly.
            low_net, high_net = self.fingers[1][1], self.fingers[1][2]
            drains_up = low_net == self.cover
            c0 = y - DIFF_EXT if drains_up else y - 0.25
            c1 = y1 + 0.25 if drains_up else y1 + DIFF_EXT
            drawing.box("m1", xs[1][0], c0, xs[-2][1], c1, self.cover)
            if self.dummies and self.contact == 0:
                # and the contact's gap
                gx, gy = self.gate_at
                drawing.box("m1", gx + 0.425, c0, xs[1][0], c1, self.cover)
                for ya, yb in ((c0, gy - 0.44), (gy + 0.44, c1)):
                    if yb - ya > 0.3:
                        drawing.box("m1", gx - 0.3, ya, xs[1][0], yb, self.cover)
        return terminals, (x0, y - DIFF_EXT, x1, y1 + DIFF_EXT)


class Segment:
    """Bands side by side with one implant and, where asked, tap strips under and over them;
    a strip that is a rail carries metal 1 and takes the bridged contacts. For pfets the
    segment draws its n-well unless a ring around it does. A band given as (x, band) is
    placed at that x. With span (x0, x1), the strips reach at least from x0 to x1."""

    def __init__(self, x, bands, tap, space=1.2, kind=None, top=False, strips=(True, True),
                 rails=(False, False), tapped=None, well=True, rail_from=None, span=None):
        self.x, self.bands, self.tap, self.space = x, bands, tap, space
        self.kind, self.top, self.strips, self.rails = kind, top, strips, rails
        self.tapped = tapped if tapped is not None else tuple(s and not r for s, r in zip(strips, rails))
        self.well = well
        self.rail_from = rail_from     # (segment, side): bridge the bottom side to its rail
        self.span = span

    def bands_only(self):
        return [b[1] if isinstance(b, tuple) else b for b in self.bands]

    def width(self):
        bands = self.bands_only()
        return sum(b.width() for b in bands) + self.space * (len(bands) - 1)

    def draw(self, drawing, kind, base, top_line, bottom_line):
        kind = self.kind or kind
        if self.top:
            # short bands hung from the row's top line, near the channel they mostly use
            length = max(b.length for b in self.bands_only())
            base = top_line - DIFF_EXT - length
        found_all, boxes = [], []
        x = self.x
        for band in self.bands:
            if isinstance(band, tuple):
                x, band = band
            found, diff = band.draw(drawing, x, base)
            found_all += found
            boxes.append(diff)
            x += band.width() + self.space
        x0 = min(b[0] for b in boxes)
        x1 = max(b[2] for b in boxes)
        bottom = min(b[1] for b in boxes)
        top = max(b[3] for b in boxes)
        drawing.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, bottom - 0.125, x1 + 0.125, top + 0.125)

        # tap strips, rails also under the dummies' gate contacts
        tx0, tx1 = x0 - 0.3, x1 + 0.3
        if any(self.rails):
            tx0, tx1 = min(tx0, self.x + 0.1), max(tx1, x - self.space - 0.1)
        if self.span is not None:
            tx0, tx1 = min(tx0, self.span[0]), max(tx1, self.span[1])
        lines = (bottom_line - TAP_HEIGHT, top_line + TAP_GAP)
        centres = [ty0 + TAP_HEIGHT / 2 for ty0 in lines]
        terminals = []
        for ty0, up, strip, rail, tapped in zip(lines, (False, True), self.strips, self.rails, self.tapped):
            if not strip:
                continue
            ty1 = ty0 + TAP_HEIGHT
            drawing.box("tap", tx0, ty0, tx1, ty1)
            drawing.box("psdm" if kind == "n" else "nsdm", tx0 - 0.125, ty0 - 0.125, tx1 + 0.125, ty1 + 0.125)
            yc = (ty0 + ty1) / 2
            start, end = drawing.tap_line(tx0, tx1, yc, self.tap if rail else None)
            spacing = (tx1 - tx0) / (int((tx1 - tx0) / 12.0) + 1)
            x = tx0 + spacing / 2
            while tapped and x < tx1:
                tap = Terminal(self.tap, x, yc, up, (max(start, x - 4), min(end, x + 4)))
                tap.tap = True
                terminals.append(tap)
                x += spacing
        for terminal in found_all:
            if not terminal.bridged:
                terminals.append(terminal)
                continue
            side = 1 if terminal.up else 0
            shorted = getattr(terminal, "shorted", None)
            if terminal.span is None or shorted:
                # dummies join whichever rail the segment has
                side = 1 if self.strips[1] and self.rails[1] else 0
                if shorted:
                    terminal.y = shorted[side]
            if side == 0 and self.rail_from is not None:
                other, other_side = self.rail_from
                ys = other.rail_y[other_side]
            elif self.strips[side] and self.rails[side]:
                ys = centres[side]
            else:
                raise SystemExit(f"core.py: {terminal.net} at x = {terminal.x:.2f} has no rail to join")
            if terminal.span is None:
                # a dummy's gate tie joins the rail beside its pad
                drawing.vwire("m1", terminal.x, terminal.y, ys, terminal.net)
                continue
            a, b = terminal.span
            drawing.box("li", a, terminal.y, b, ys)
            drawing.box("m1", a, terminal.y, b, ys, terminal.net)
        if kind == "p" and self.well:
            drawing.box("nwell", tx0 - 0.2, lines[0] - 0.3, tx1 + 0.2, lines[1] + TAP_HEIGHT + 0.3)
        self.bounds = (min(x0, self.x), tx1)
        self.strip_x = (tx0, tx1)
        self.diff_box = (x0, bottom, x1, top)
        self.rail_y = centres
        return terminals


class Row:
    """Segments on one bottom line; every gate band's lower edge sits on it. Each side of
    the row holds a tap strip or only the contacts' reach."""

    def __init__(self, kind, segments, strips=(True, True), margin=(0.3, 0.3)):
        self.kind, self.segments = kind, segments
        self.length = max(b.length for s in segments for b in s.bands_only())
        self.strips, self.margin = strips, margin

    def side(self, k):
        return (0.1 + TAP_HEIGHT + TAP_GAP if self.strips[k] else self.margin[k]) + DIFF_EXT

    def height(self):
        return self.side(0) + self.side(1) + self.length

    def draw(self, drawing, y):
        base = y + self.side(0)
        top_line = base + self.length + DIFF_EXT
        bottom_line = base - DIFF_EXT - TAP_GAP
        terminals = []
        for segment in self.segments:
            terminals += segment.draw(drawing, self.kind, base, top_line, bottom_line)
        self.y0, self.y1 = y, y + self.height()
        self.base = base
        return terminals


class Spacer:
    """Room between two rows of a stack, for guard rings."""

    def __init__(self, height):
        self._height = height

    def height(self):
        return self._height

    def draw(self, drawing, y):
        self.y0, self.y1 = y, y + self._height
        return []


class Channel:
    """Horizontal metal 2 tracks; each track holds nets whose spans do not meet."""

    def __init__(self, tracks, margin=0.45):
        self.tracks = tracks
        self.margin = margin

    def height(self):
        return 2 * self.margin + TRACK_PITCH * (len(self.tracks) - 1)

    def place(self, y):
        self.y0 = y
        self.y1 = y + self.height()
        self.ys = {}
        for k, nets in enumerate(self.tracks):
            for net in (nets if isinstance(nets, (list, tuple)) else [nets]):
                self.ys.setdefault(net, []).append(y + self.margin + k * TRACK_PITCH)
        self.spans = {}

    def track(self, net):
        if net not in self.ys:
            raise SystemExit(f"core.py: no track for {net} in the channel at y = {self.y0:.2f}")
        return self.ys[net][0]

    def reach(self, net, y, x):
        span = self.spans.setdefault((net, y), [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def draw(self, drawing):
        for (net, y), (x0, x1) in self.spans.items():
            drawing.hwire("m2", x0 - 0.16, x1 + 0.16, y, net)


class Stack:
    """Rows and channels from bottom to top; every terminal meets its track in the next channel."""

    def __init__(self, drawing, items, y=0.0):
        self.drawing = drawing
        self.items = items
        self.terminals = []
        self.risers = []
        self.blocks = []
        self.external = []
        for item in items:
            if isinstance(item, Channel):
                item.place(y)
                y += item.height()
            else:
                found = item.draw(drawing, y)
                y += item.height()
                for terminal in found:
                    if terminal.external:
                        self.external.append(terminal)
                    else:
                        self.terminals.append((item, terminal))
        self.top = y

    def neighbour(self, item, up):
        k = self.items.index(item)
        step = 1 if up else -1
        k += step
        while 0 <= k < len(self.items) and not isinstance(self.items[k], Channel):
            k += step
        if not 0 <= k < len(self.items):
            raise SystemExit("core.py: a terminal points out of the stack")
        return self.items[k]

    def block(self, net, x, y0, y1):
        """Metal 1 drawn outside the stack's own stubs, which they must keep clear of."""
        self.blocks.append((net, x, min(y0, y1), max(y0, y1)))

    def connect(self):
        """Stubs from every terminal to its track, fixed ones first, the rest moved along
        their contact bar until they clear the stubs already placed."""
        placed = [(net, x, min(ys) - 0.16, max(ys) + 0.16) for net, x, _, ys in self.risers]
        placed += self.blocks
        vias = {}
        for net, x, channels, ys in self.risers:
            for y in ys:
                vias.setdefault((net, y), []).append(x)
        order = sorted(self.terminals, key=lambda pair: pair[1].reach[1] - pair[1].reach[0])
        for item, terminal in order:
            channel = self.neighbour(item, terminal.up)
            y = channel.track(terminal.net)
            if y > terminal.y:
                low, high = terminal.y - 0.115, y + 0.16
            else:
                low, high = y - 0.16, terminal.y + 0.115
            taken = vias.setdefault((terminal.net, y), [])
            if terminal.tap:
                # tap contacts on one strip keep their spacing too
                taken = taken + vias.setdefault(("tap", terminal.y), [])
            x = self.clear_x(terminal, low, high, placed, taken)
            vias[(terminal.net, y)].append(x)
            if terminal.tap:
                vias[("tap", terminal.y)].append(x)
            placed.append((terminal.net, x, low, high))
            if terminal.tap:
                self.drawing.mcon(x, terminal.y, terminal.net)
            if terminal.jog and x != terminal.x:
                self.drawing.hwire("m1", x, terminal.x, terminal.y, terminal.net)
            self.drawing.vertical(x, terminal.y, y, terminal.net)
            self.drawing.via1(x, y, terminal.net)
            channel.reach(terminal.net, y, x)

    @staticmethod
    def clear_x(terminal, low, high, placed, taken):
        """First x in the terminal's reach that clears other nets' stubs; two vias of one
        net on one track either coincide or keep their spacing."""
        a, b = terminal.reach
        candidates = [v for v in taken if a <= v <= b] + [centre(terminal.x)]
        step = 0.05
        k = 1
        while terminal.x - k * step >= a or terminal.x + k * step <= b:
            for x in (terminal.x + k * step, terminal.x - k * step):
                if a <= x <= b:
                    candidates.append(centre(x))
            k += 1
        for x in candidates:
            if any(0 < abs(x - v) < WIRE + 0.17 for v in taken):
                continue
            if all(net == terminal.net or abs(x - px) >= WIRE + 0.16 or high + 0.14 <= plow or low >= phigh + 0.14
                   for net, px, plow, phigh in placed):
                return x
        near = sorted({net for net, px, plow, phigh in placed
                       if net != terminal.net and abs(terminal.x - px) < 1.0
                       and not (high + 0.14 <= plow or low >= phigh + 0.14)})
        raise SystemExit(f"core.py: no room for the stub of {terminal.net} at x = {terminal.x:.2f}, "
                         f"y = {terminal.y:.2f}, beside {', '.join(near)}")

    def riser(self, net, x, channels):
        """Joins a net's tracks in several channels through a gap between devices;
        declared before connect() so that stubs keep clear of it."""
        ys = [channel.track(net) for channel in channels]
        self.risers.append((net, x, channels, ys))

    def draw_risers(self):
        for net, x, channels, ys in self.risers:
            self.drawing.vertical(x, min(ys), max(ys), net)
            for channel, y in zip(channels, ys):
                self.drawing.via1(x, y, net)
                channel.reach(net, y, x)


RESISTORS = {
    # implant layer and its enclosure of the poly across the strips
    "high": ("rpm", 0.2),
    "xhigh": ("urpm", 0.46),
}
HEAD = 2.08


def head(drawing, end, outward, y, width, net):
    """Contact head of a poly resistor strip ending at x = end, the strip lying on the side
    away from `outward`; returns the head's centre and its x span."""
    inner = end - outward * HEAD
    a, b = sorted((end - outward * 0.08, inner))
    for offset in ([0.08] if width < 1 else [0.255, width - 0.445]):
        drawing.box("licon", a, y + offset, b, y + offset + 0.19)
    c0, c1 = sorted((end, inner - outward * 0.08))
    drawing.box("li", c0, y, c1, y + width)
    rows = max(1, int((width - 0.16 - CONTACT) / MCON_PITCH) + 1)
    columns = int((c1 - c0 - 0.2 - CONTACT) / MCON_PITCH) + 1
    mx = (c0 + c1) / 2 - (columns - 1) * MCON_PITCH / 2
    my = y + width / 2 - (rows - 1) * MCON_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            drawing.box("mcon", mx + i * MCON_PITCH - 0.085, my + j * MCON_PITCH - 0.085,
                        mx + i * MCON_PITCH + 0.085, my + j * MCON_PITCH + 0.085)
    drawing.box("m1", mx - 0.145, my - 0.115, mx + (columns - 1) * MCON_PITCH + 0.145,
                my + (rows - 1) * MCON_PITCH + 0.115, net)
    return ((c0 + c1) / 2, y + width / 2), sorted((end, inner))


def resistor(drawing, kind, x, y, width, length, nets):
    """One horizontal poly strip from x, lower edge at y; returns its two head centres."""
    x1 = x + length + 2 * HEAD
    drawing.box("poly", x, y, x1, y + width)
    drawing.box("npc", x - 0.095, y - 0.095, x1 + 0.095, y + width + 0.095)
    drawing.box("polyres", x + HEAD, y, x1 - HEAD, y + width)
    return [head(drawing, end, outward, y, width, net)[0]
            for end, outward, net in ((x, -1, nets[0]), (x1, 1, nets[1]))]


def serpentine(drawing, kind, x, y, width, pitch, lengths, nets):
    """One poly resistor folded into horizontal strips joined by poly turns, so that it
    stays one device with no node between its pieces. Strips go upwards from y, the first
    from x to the right; lengths are the strips' poly lengths. Returns the head centres."""
    strips, turns = [], []
    direction = 1
    start = x
    for k, length in enumerate(lengths):
        y0 = y + k * pitch
        end = start + direction * length
        strips.append((min(start, end), y0, max(start, end), y0 + width))
        if k + 1 < len(lengths):
            turn_x = end - direction * width
            turns.append((min(turn_x, end), y0, max(turn_x, end), y0 + pitch + width))
        start = end
        direction = -direction
    for box in strips + turns:
        drawing.box("poly", *box)

    # heads at the two free ends, body marker over the rest
    heads, cut = [], db.Region()
    last_y = y + (len(lengths) - 1) * pitch
    for end, y0, net, outward in ((x, y, nets[0], -1), (start, last_y, nets[1], -direction)):
        centre_point, (h0, h1) = head(drawing, end, outward, y0, width, net)
        heads.append(centre_point)
        cut.insert(db.Box(nm(h0) - 10, nm(y0) - 10, nm(h1), nm(y0 + width) + 10))

    body = db.Region()
    for box in strips + turns:
        body.insert(db.Box(*[nm(v) for v in box]))
    body.merge()
    drawing.region("polyres", body - cut)
    drawing.region("npc", body.sized(nm(0.095)))
    implant, enclosure = RESISTORS[kind]
    x0, y0, x1, y1 = (v * 0.001 for v in (body.bbox().left, body.bbox().bottom, body.bbox().right, body.bbox().top))
    drawing.box(implant, x0 - 0.2, y0 - enclosure, x1 + 0.2, y1 + enclosure)
    drawing.box("psdm", x0 - 0.5, y0 - enclosure - 0.3, x1 + 0.5, y1 + enclosure + 0.3)
    return heads


def resistor_block(drawing, kind, x, y, width, length, gap, nets):
    """Strips stacked upwards, with the implants over the whole block."""
    heads = []
    for k, pair in enumerate(nets):
        heads.append(resistor(drawing, kind, x, y + k * (width + gap), width, length, pair))
    implant, enclosure = RESISTORS[kind]
    x1 = x + length + 2 * HEAD
    y1 = y + len(nets) * (width + gap) - gap
    drawing.box(implant, x - 0.2, y - enclosure, x1 + 0.2, y1 + enclosure)
    drawing.box("psdm", x - 0.5, y - enclosure - 0.3, x1 + 0.5, y1 + enclosure + 0.3)
    return heads


def mim(drawing, x, y, width, length, top, bottom, top_inset=0.0):
    """cap_mim_m3_1: metal 3 bottom plate under the capm, metal 4 top plate on via3 columns.

    The top plate is metal 4 stripes joined at both ends, not a full sheet. Magic adds a
    parasitic between the plates, about 0.75 fF per um of capm edge on top of the device,
    and a full sheet made it a tenth larger. With top_inset the metal 4 stops that much
    further short of the capm's upper edge.
    """
    drawing.box("capm", x, y, x + width, y + length)
    drawing.box("m3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2, bottom)
    columns = int((width - 0.8) / 2.0) + 1
    rows = int((length - 0.6 - 0.2) / 0.4) + 1
    x0 = x + width / 2 - (columns - 1) * 1.0
    y0 = y + length / 2 - (rows - 1) * 0.2
    for i in range(columns):
        cx = x0 + 2.0 * i
        drawing.box("m4", cx - 0.165, y + 0.195, cx + 0.165, y + length - 0.195 - top_inset, top)
        for j in range(rows):
            if y0 + 0.4 * j + 0.165 <= y + length - 0.195 - top_inset:
                drawing.box("via3", cx - 0.1, y0 + 0.4 * j - 0.1, cx + 0.1, y0 + 0.4 * j + 0.1)
    for edge in (y + 0.195, y + length - 0.795 - top_inset):
        drawing.box("m4", x0 - 0.165, edge, x0 + 2.0 * (columns - 1) + 0.165, edge + 0.6, top)


def capacitor(d, x, y, width, length, top, bottom, bottom_vias, top_landings, top_inset=0.0):
    """A MIM with its bottom plate dropped to metal 2 at bottom_vias, outside the capm,
    and its top plate taken out on metal 4 tongues to metal 2 at top_landings."""
    mim(d, x, y, width, length, top, bottom, top_inset)
    for vx, vy in bottom_vias:
        # tongue from the nearest plate edge
        ex = min(max(vx, x), x + width)
        ey = min(max(vy, y), y + length)
        d.box("m3", min(vx, ex) - 0.3, min(vy, ey) - 0.3, max(vx, ex) + 0.3, max(vy, ey) + 0.3, bottom)
        d.via2(vx, vy, bottom)
    for lx, ly in top_landings:
        inside_x = min(max(lx, x + 0.5), x + width - 0.5)
        inside_y = min(max(ly, y + 0.5), y + length - 0.5)
        d.box("m4", min(lx - 0.3, inside_x - 0.3), min(ly - 0.3, inside_y - 0.3),
              max(lx + 0.3, inside_x + 0.3), max(ly + 0.3, inside_y + 0.3), top)
        d.via3(lx, ly, top)
        d.via2(lx, ly, top)
        d.box("m3", lx - 0.3, ly - 0.3, lx + 0.3, ly + 0.3, top)


def ring(d, kind, boxes, net, m1_sides=(), space=0.3, bare=()):
    """A tap ring around the union of boxes: p-tap for kind "p" (substrate), n-tap with its
    n-well for kind "n". Licons run along each straight side; metal 1 covers the sides listed
    in m1_sides (as (x0, y0, x1, y1) boxes), so that wires can cross the rest on metal 1.
    A side that a row's own strip already contacts is listed in bare. Returns the tap region."""
    inner = db.Region()
    for box in boxes:
        inner.insert(db.Box(*[nm(v) for v in box]))
    inner.merge()
    tap = inner.sized(nm(space + RING)) - inner.sized(nm(space))
    d.region("tap", tap)
    d.region("psdm" if kind == "p" else "nsdm", tap.sized(nm(0.125)))
    d.region("li", tap.sized(nm(-0.08)))
    if kind == "n":
        d.region("nwell", inner.sized(nm(space + RING + 0.2)))
    path = inner.sized(nm(space + RING / 2))
    for polygon in path.each():
        for edge in polygon.each_edge():
            x0, y0, x1, y1 = (v * 0.001 for v in (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
            length = abs(x1 - x0) + abs(y1 - y0)
            count = int((length - 0.8) / 0.51) + 1
            if count < 1:
                continue
            for k in range(count):
                t = (length - (count - 1) * 0.51) / 2 + k * 0.51
                fx, fy = (x0 + (x1 - x0) * t / length, y0 + (y1 - y0) * t / length)
                if not any(b[0] <= fx <= b[2] and b[1] <= fy <= b[3] for b in bare):
                    d.licon(centre(fx), centre(fy))
    for x0, y0, x1, y1 in m1_sides:
        d.box("m1", x0, y0, x1, y1, net)
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 1.2) / 0.51) + 1
        for k in range(count):
            t = (length - (count - 1) * 0.51) / 2 + k * 0.51
            cx, cy = ((x0 + t, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + t))
            if any(b[0] <= cx <= b[2] and b[1] <= cy <= b[3] for b in bare):
                continue
            d.box("mcon", centre(cx) - 0.085, centre(cy) - 0.085, centre(cx) + 0.085, centre(cy) + 0.085)
    return tap


class BiasRow:
    """Bias resistor with the start-up leak over it, and the bias nfets beside them."""

    HIGH = (1.41, 63.0, 0.6)      # width, length, gap of the bias resistor strips
    LEAK = (0.35, 57.25, 0.83)    # the leak: width, strip length and pitch, 340 um as extracted
    LEAK_STRIPS = 6

    def __init__(self, resistor_x, segments):
        self.resistor_x, self.segments = resistor_x, segments
        self.length = max(b.length for s in segments for b in s.bands_only())

    def height(self):
        return self.length + 2 * (DIFF_EXT + 0.3)

    def draw(self, d, y):
        terminals = []
        base = y + DIFF_EXT + 0.3
        top_line = base + self.length + DIFF_EXT
        for segment in self.segments:
            terminals += segment.draw(d, "n", base, top_line, base - DIFF_EXT - TAP_GAP)

        width, length, gap = self.HIGH
        x = self.resistor_x
        yr = y + 1.0
        heads = resistor_block(d, "high", x, yr, width, length, gap, [
            ("VSS", "VSS"), ("VSS", "r3"), ("r2", "r3"), ("r2", "r1"), ("vr", "r1"), ("VSS", "VSS")])

        # series joins on metal 1, alternating ends
        for lower, upper, side, net in ((0, 1, 0, "VSS"), (1, 2, 1, "r3"), (2, 3, 0, "r2"), (3, 4, 1, "r1")):
            d.vwire("m1", heads[lower][side][0], heads[lower][side][1], heads[upper][side][1], net, width=0.6)
        for side in (0, 1):
            terminals.append(Terminal("VSS", heads[0][side][0], heads[0][side][1], False))
        terminals.append(Terminal("VSS", heads[5][1][0], heads[5][1][1], True))
        hx, hy = heads[5][0]
        d.hwire("m1", x - 1.6, hx, hy, "VSS")
        terminals.append(Terminal("VSS", x - 1.6, hy, True))
        hx, hy = heads[4][0]
        d.hwire("m1", x - 0.8, hx, hy, "vr")
        terminals.append(Terminal("vr", x - 0.8, hy, False))

        # start-up leak, folded, heads at the left
        width, length, pitch = self.LEAK
        top = yr + 6 * (self.HIGH[0] + gap) - gap + 0.2 + 0.3
        leak_y = top + 0.3 + 0.5 + 0.3 + 0.46
        leak_heads = serpentine(d, "xhigh", x + 1.5, leak_y, width, pitch, [length] * self.LEAK_STRIPS,
                                ("VDD", "st"))
        for (lx, ly), net, jog in zip(leak_heads, ("VDD", "st"), (x + 0.2, x + 0.8)):
            d.hwire("m1", jog, lx, ly, net)
            terminals.append(Terminal(net, jog, ly, True))
        self.leak_top = leak_y + (self.LEAK_STRIPS - 1) * pitch + width
        self.y0, self.y1 = y, y + self.height()
        if self.leak_top + 0.76 > self.y1:
            raise SystemExit("core.py: the leak does not fit over the bias resistor")
        return terminals


def pair_fingers():
    """nfet pair: 15 units of W 7.5 L 15 and a dummy at each end, on one centroid.

    Wide strings w1..w4 and the narrow string q each have units a, b, c from the top
    of the string. Every level of the wide side and the narrow string as a whole
    sit on the row's centre; unit b runs upside down so that each string's inner
    nodes stay on one side of the row. The gaps either side of the centre unit are
    drawn alike, one of them holding the gate contact.
    """
    order = ["w1a", "w1b", "qb", "w1c", "w3c", "w3a", "w3b", "qa", "w4b", "w4a",
             "w4c", "w2c", "qc", "w2b", "w2a"]
    fingers = [(7.5, "VSS", "VSS")]
    for k, unit in enumerate(order):
        string, level = unit[:-1], unit[-1]
        drain = "nb" if string == "q" else "na"
        source = "VSS" if string == "q" else "vr"
        nets = {"a": (string + "_1", drain), "b": (string + "_1", string + "_2"),
                "c": (source, string + "_2")}[level]
        fingers.append((7.5, *nets, PAD_GAP - 0.5 if k == 8 else 0))
    fingers.append((7.5, "VSS", "VSS"))
    return fingers


def mirror_fingers(width, dummy, nets, repeat=1):
    """A B C C B A between two dummies, each letter `repeat` fingers side by side; drains at
    the bottom, sources at the top."""
    inner = [(width, net, source) for net, source in nets for _ in range(repeat)]
    return [(width, dummy, dummy)] + inner + inner[::-1] + [(width, dummy, dummy)]


def left_column():
    """Stack items of the bias side, from the bottom: the nfet pair, the resistor and bias
    nfets, the cascodes with the bias pfets, and the PMOS row under the top rail."""
    lvt = dict(lvt=True)
    down = dict(gate_up=False)

    pair = Row("n", [Segment(0.0, [Band("vn", 15, pair_fingers(), gap=0.5, dummies=True, contact=7)],
                             "VSS", strips=(False, True))], strips=(False, True))

    long_n = Segment(70.6, [
        Band("vnc", 20, [(1, "ngn1", "vnc"), (1, "ngn1", "ngn2"), (1, "VSS", "ngn2")]),
        Band("vn", 18, [(1.5, "VSS", "vbpc")], **down),
        Band("vn", 12, [(1, "vbp2", "VSS")], **down),
        Band("vn", 6, [(1.5, "VSS", "st")], **down),
    ], "VSS", space=0.6, strips=(False, False))
    short_n = Segment(85.4, [
        Band("vnc", 1, [(4, "nb", "vn")]),
        Band("nacg", 1, [(4, "na", "VBP")]),
        Band("st", 1, [(1, "VSS", "VBP"), (1, "VSS", "vbpc")]),
        Band("TEST_IFORCE", 0.15, [(1, "VSS", "nacg")]),
    ], "VSS", space=0.6, top=True, strips=(False, False))
    bias = BiasRow(2.4, [long_n, short_n])

    # Cascodes of W 8 L 2 as four fingers of W 2 each, A A B B C C C C B B A A, so that each
    # mirror finger has two cascode fingers of its own device beside it. The A and B fingers
    # take VBP and VN up past their own gates, because RAMP leaves to the right beneath them.
    cascode = Band("vbpc", 2, mirror_fingers(2, "VDD", [("VBP", "pa"), ("vn", "pb"), ("ramp", "pm")], repeat=2),
                   gap=0.5, dummies=True, contact=0, single={"ramp"}, through={"VBP", "vn"}, **lvt, **down)
    mirror = Band("VBP", 9, mirror_fingers(9, "VDD", [("pa", "VDD"), ("pb", "VDD"), ("pm", "VDD")]),
                  gap=0.5, dummies=True, contact=3, bridge={"VDD"}, **lvt, **down)
    mirror_x = 1.5
    bias_p = Segment(1.5, [
        Band("TEST_IFORCE", 0.35, [(1, "nacg", "vnc")], **lvt, **down),
        Band("vbpc", 9, [(1, "vbpc", "VDD")], **lvt, **down),
        Band("VBP", 9, [(4.5, "vnc", "VDD")], **lvt, **down),
    ], "VDD", space=0.6, strips=(False, False), well=False)
    # the cascodes start right of the bias pfets and the two risers between them, so that the
    # room for the switch matrix stays beside them
    cascode_x = 1.5 + bias_p.width() + CASCODE_GAP
    # the row is as tall as the room kept right of the cascodes for the chopper's switches
    casc = Row("p", [bias_p, Segment(cascode_x, [cascode], "VDD", top=True, strips=(False, False), well=False)],
               strips=(False, False), margin=(0.3, RESERVE[1] - 9 - 2 * DIFF_EXT - 0.3))
    pmos = Row("p", [Segment(mirror_x, [mirror], "VDD", strips=(False, True), rails=(False, True), well=False)],
               strips=(False, True))

    channels = {
        "A": Channel(["VSS", ("w1_1", "w3_1", "w4_1", "w2_1"), "q_1", "vr"]),
        "B": Channel(["ngn1", "vbp2", "vn", "VSS", "vr", "nb", "na", "q_2", ("w1_2", "w3_2", "w4_2", "w2_2")]),
        "C": Channel(["ngn2", "st", "VDD", "TEST_IFORCE", "nacg", "vnc", "VBP", "vbpc", "vn", "VSS", "ramp"]),
        "D": Channel(["VDD", ("vnc", "vn"), "pa", "pb", "pm", "VBP"]),
    }
    spacer = Spacer(2.4)
    items = [Spacer(1.2), channels["A"], pair, channels["B"], bias, channels["C"], spacer, casc,
             channels["D"], pmos]
    rows = dict(pair=pair, bias=bias, spacer=spacer, casc=casc, pmos=pmos, mirror=mirror, cascode=cascode)
    return items, channels, rows


class Series:
    """Two nfets in series on one finger, the lower gate contacted on the left and the
    upper on the right; their shared node is the uncontacted diffusion between the gates."""

    SPACE = 0.3

    def __init__(self, gates, width, nets, lvt=False):
        self.gates, self.w, self.nets, self.lvt = gates, width, nets, lvt
        self.length = 2 * 0.15 + self.SPACE

    def width(self):
        return self.w + 4 * GATE_PAD_GAP

    def draw(self, drawing, x, y):
        a, b = x + 2 * GATE_PAD_GAP, x + 2 * GATE_PAD_GAP + self.w
        y1 = y + self.length
        drawing.box("diff", a, y - DIFF_EXT, b, y1 + DIFF_EXT)
        terminals = []
        for (net, y0, px), reach in zip(((self.gates[0], y, a - GATE_PAD_GAP), (self.gates[1], y1 - 0.15, b + GATE_PAD_GAP)),
                                        ((a - GATE_PAD_GAP - 0.8, a - GATE_PAD_GAP), (b + GATE_PAD_GAP, b + GATE_PAD_GAP + 0.8))):
            drawing.box("poly", min(px, a - 0.13), y0, max(px, b + 0.13), y0 + 0.15)
            drawing.poly_contact(px, y0 + 0.075, net)
            gate = Terminal(net, px, y0 + 0.075, False, reach)
            gate.jog = True
            terminals.append(gate)
        for net, yc, up in ((self.nets[0], y - 0.145, False), (self.nets[1], y1 + 0.145, True)):
            drawing.contact_row(a + 0.04, b - 0.04, yc, net)
            terminal = Terminal(net, (a + b) / 2, yc, up, (a + 0.2, b - 0.2) if b - a > 0.8 else None)
            terminal.span = (a + 0.04, b - 0.04)
            terminal.bridged = up
            terminals.append(terminal)
        return terminals, (a, y - DIFF_EXT, b, y1 + DIFF_EXT)


class PairBlock:
    """The comparator's input pair, A B B A with a dummy at each end, in its own n-well on
    TAIL. Every input finger's channel lies WELL_GAP from the well's upper and lower edges
    and further from its sides. Sources and dummies reach the TAIL ring on li; drains and
    TAIL leave downwards, and the RAMP gates' contacts are left for the caller to reach from
    below. VREF leaves upwards on metal 2 over a grounded metal 1 shield, through a gap in
    the ring's metal."""

    WIDTH, LENGTH = 4.0, 1.0
    WELL_GAP = 2.2        # channel to well edge; the TAIL ring inside needs more than WELL_PROXIMITY
    # The gates' field poly over the TAIL well is most of their coupling to TAIL, so each
    # gate contact sits as close to its fingers as the contact allows, and the polys of
    # different nets keep 1 um or more apart, since Magic's poly sidewall term falls off
    # only as 1 / d.
    VREF_GAP = 0.66
    PAD = VREF_GAP / 2    # gate contact's centre to its finger
    AB_GAP = 1.6
    DUMMY_GAP = 1.6       # dummy to A finger, holding the A finger's contact
    SHIELD = 4.5          # half width of the grounded shield over VREF's contact

    def __init__(self, x):
        self.x = x
        w = self.WIDTH
        xs, left = [], 1.1
        for k, gap in enumerate((self.DUMMY_GAP, self.AB_GAP, self.VREF_GAP, self.AB_GAP, self.DUMMY_GAP, None)):
            xs.append((x + left, x + left + w))
            left += w + (gap or 0)
        self.xs = xs
        self.nets = ["tail", "d1", "d2", "d2", "d1", "tail"]
        self.centre = (xs[2][1] + xs[3][0]) / 2
        self.right = xs[-1][1] + 0.8

    def height(self):
        return 2 * self.WELL_GAP + self.LENGTH + 0.6

    def draw(self, d, y):
        xs, w, L = self.xs, self.WIDTH, self.LENGTH
        c0 = y + 0.3 + self.WELL_GAP
        c1 = c0 + L
        mid = (c0 + c1) / 2
        inner = (self.x - 0.1, c0 - self.WELL_GAP + 0.91, self.right + 0.2, c1 + self.WELL_GAP - 0.91)
        self.channels = [(a, c0, b, c1) for a, b in xs[1:5]]
        terminals = []

        # gate poly, one band over both B fingers
        bands = [(xs[0], xs[0][0] - GATE_PAD_GAP, "tail"), (xs[1], xs[1][0] - self.PAD, "ramp"),
                 ((xs[2][0], xs[3][1]), self.centre, "VREF"), (xs[4], xs[4][1] + self.PAD, "ramp"),
                 (xs[5], xs[5][1] + GATE_PAD_GAP, "tail")]
        for (a, b), px, net in bands:
            d.box("poly", min(a - 0.13, px - 0.165), c0, max(b + 0.13, px + 0.165), c1)
            d.poly_contact(px, mid, net, mcon=net != "tail", li_along_y=net != "tail")
        self.ramp_pads = [(centre(bands[1][1]), mid), (centre(bands[3][1]), mid)]
        for px in (bands[0][1], bands[-1][1]):
            edge = inner[0] - 0.3 - RING / 2 if px < self.centre else inner[2] + 0.3 + RING / 2
            d.box("li", min(px, edge), mid - 0.085, max(px, edge), mid + 0.085)

        # Grounded field poly in the gaps between the gates of different nets, and over and
        # under VREF's contact: Magic's poly fringe to the well beneath goes to these instead,
        # and that fringe is most of each input's coupling to TAIL.
        self.ground_pads = []
        for a, b in ((xs[0][1] + 0.34, xs[1][0] - self.PAD - 0.165 - 0.21), (xs[1][1] + 0.34, xs[2][0] - 0.34),
                     (xs[3][1] + 0.34, xs[4][0] - 0.34), (xs[4][1] + self.PAD + 0.165 + 0.21, xs[5][0] - 0.34)):
            d.box("poly", a, c0, b, c1)
            self.ground_pads.append((centre((a + b) / 2), mid))
        # the strips beside the RAMP contacts reach over and under their field poly too
        for outer, edge in ((xs[1][0] - self.PAD - 0.165 - 0.21, xs[1][0]), (xs[4][1] + self.PAD + 0.165 + 0.21, xs[4][1])):
            step = 1 if edge > outer else -1
            x0, x1 = sorted((outer - step * 0.3, edge - step * 0.075))
            for y0, y1 in ((c1 + 0.21, c1 + 0.51), (c0 - 0.51, c0 - 0.21)):
                d.box("poly", x0, y0, x1, y1)
            x0, x1 = sorted((outer - step * 0.3, outer))
            d.box("poly", x0, c0 - 0.51, x1, c1 + 0.51)
        for y0, y1 in ((c1 + 0.21, c1 + 0.54), (c0 - 0.54, c0 - 0.21)):
            d.box("poly", xs[2][1] + 0.075, y0, xs[3][0] - 0.075, y1)
            self.ground_pads.append((self.centre, centre((y0 + y1) / 2)))
        for px, py in self.ground_pads:
            d.poly_contact(px, py, "VSS", li_along_y=True)

        # fingers with single contacts
        ring_low = inner[1] - 0.3 - RING / 2
        ring_high = inner[3] + 0.3 + RING / 2
        for (a, b), net in zip(xs, self.nets):
            d.box("diff", a, c0 - DIFF_EXT, b, c1 + DIFF_EXT)
            xc = centre((a + b) / 2)
            d.single_contact(xc, c1 + 0.145, 1, "tail", stub=ring_high - c1 - 0.145, mcon=False)
            if net == "tail":
                d.single_contact(xc, c0 - 0.145, -1, "tail", stub=c0 - 0.145 - ring_low, mcon=False)
            else:
                ye = d.single_contact(xc, c0 - 0.145, -1, net)
                terminals.append(Terminal(net, xc, ye, False))
        d.box("psdm", xs[0][0] - 0.125, c0 - DIFF_EXT - 0.125, xs[-1][1] + 0.125, c1 + DIFF_EXT + 0.125)
        d.box("lvtn", xs[0][0] - 0.18, c0 - 0.18, xs[-1][1] + 0.18, c1 + 0.18)

        # TAIL ring, open where the shield passes
        c = 0.3 + RING / 2
        gap = self.SHIELD + 0.3
        left, right = inner[0] - c, inner[2] + c
        ring(d, "n", [inner], "tail", m1_sides=[
            (left - 0.145, ring_low, left + 0.145, ring_high),
            (right - 0.145, ring_low, right + 0.145, ring_high),
            (left, ring_high - 0.145, self.centre - gap, ring_high + 0.145),
            (self.centre + gap, ring_high - 0.145, right, ring_high + 0.145),
        ])
        # TAIL enters at one corner only. The ring takes it round, and each device's two
        # fingers see the same drop.
        terminals.append(Terminal("tail", right, ring_low, False))
        # Under the shield the ring has no metal, so its li widens there to keep the B
        # fingers' sources within a few ohms of the A fingers'.
        d.box("li", self.centre - gap, ring_high - 0.125, self.centre + gap, ring_high + 0.9)
        self.well = (inner[0] - c - RING / 2 - 0.2, c0 - self.WELL_GAP, inner[2] + c + RING / 2 + 0.2, c1 + self.WELL_GAP)

        # VREF via, under the shield's notch
        d.via1(self.centre, mid, "VREF")
        self.vref = (self.centre, mid)
        # 0.28 um from VREF's metal 1, the spacing to wide metal
        self.shield = (self.centre - self.SHIELD, mid + 0.16 + 0.28, self.centre + self.SHIELD)
        self.shield_legs = [(self.centre - self.SHIELD, c0, self.centre - 0.425),
                            (self.centre + 0.425, c0, self.centre + self.SHIELD)]
        # The shield goes on over the A fingers and the gaps, below the ring's metal, with a
        # hole round each RAMP contact; under VREF's contact it takes the lower island.
        shield = db.Region()
        for s, (a, b) in ((-1, xs[0]), (1, xs[5])):
            inner_edge = self.centre + s * self.SHIELD
            outer_edge = b + 0.2 if s < 0 else a - 0.2
            shield.insert(db.Box(nm(min(inner_edge, outer_edge)), nm(c0), nm(max(inner_edge, outer_edge)),
                                 nm(ring_high - 0.145 - 0.28)))
            shield.insert(db.Box(nm(self.centre + s * 0.425), nm(c0 - 0.6), nm(self.centre + s * 1.0), nm(c0)))
        shield.insert(db.Box(nm(self.centre - 1.0), nm(c0 - 0.6), nm(self.centre + 1.0), nm(c0 - 0.2)))
        # each hole reaches the shield's lower edge, which leaves no sliver under it
        for px, py in self.ramp_pads:
            shield -= db.Region(db.Box(nm(px - 0.425), nm(c0), nm(px + 0.425), nm(py + 0.44)))
        self.shield_sides = shield
        self.c0 = c0
        self.y0, self.y1 = y, y + self.height()
        return terminals


def columns(pairs, x, space=0.8):
    """Bands of one gate stacked across the channel between the nfet row and the pfet row."""
    lower, upper = [], []
    for pband, nband in pairs:
        width = max(b.width() for b in (pband, nband) if b is not None)
        for band, side in ((pband, lower), (nband, upper)):
            if band is not None:
                side.append((x, band))
        x += width + space
    return lower, upper, x


def oscillator(x, oneshot_x, pair_x):
    """Stack items of the oscillator, from the bottom: the VBP2 units (tails, the leg's
    diodes, the second stage's loads and the timer), the one-shot's pfets and nfets across
    their channel, the comparator's nfet loads on the one-shot's VSS rail, and the input pair.
    The VBP2 rows have a dummy at each end, sources on VDD, single drain contacts, a VDD
    cover over their gates and every gate contact at their left end."""
    unit = dict(gap=0.3, dummies=True, contact=0, lvt=True, single={"tail", "cmp", "td", "dn"},
                external=True, cover="VDD")

    def units(nets):
        return [(4, "VDD", "VDD")] + [(4, net, "VDD") for net in nets] + [(4, "VDD", "VDD")]

    def flip(fingers):
        return [(w, top, bottom) for w, bottom, top in fingers]

    v4 = Segment(x, [Band("vbp2", 2, flip(units(["tail"] * 6)), gate_up=True, bridge={"VDD"}, **unit)],
                 "VDD", strips=(True, False), rails=(True, False), well=False)
    v3_band = Band("vbp2", 2, units(["tail"] * 6), gate_up=False, bridge={"VDD"}, **unit)
    v3 = Segment(x, [v3_band], "VDD", strips=(False, True), rails=(False, True), well=False)
    # The leg's two diode units, whose drains meet their gate on li, in a short row of their
    # own; its rail runs the whole row's length, for the loads' dummies. The row starts 2 um
    # in, so that its dummies' gate ties meet the rail under the loads' own joins to it.
    diodes = Segment(x + 2.0, [Band("vbp2", 2, flip(units(["vbp2", "vbp2"])), gate_up=True, diodes=True,
                                    bridge={"VDD"}, **unit)], "VDD", strips=(False, True), rails=(False, True),
                     rail_from=(v3, 1), well=False, span=(x + 0.1, x + v3_band.width() - 0.1))
    loads = Segment(x, [Band("vbp2", 2, flip(units(["cmp"] * 6)), gate_up=True, bridge={"VDD"}, **unit)],
                    "VDD", strips=(False, False), rail_from=(diodes, 1), well=False)

    # One-shot pfets under their nfets, one gate to a column. The timer's pfets are a row
    # of their own below, under the gap that the timer's nfets leave in the pfet row.
    n = dict(gate_up=False)
    lower, upper, end = columns([
        (None, Band("rstb", 0.15, [(2, "ramp", "ramp")], pad="right", shorted_up=False, **n)),
        (Band("rst", 0.15, [(2, "VDD", "rstb"), (0.42, "VDD", "clr"), (2, "hx", "rstbb")]),
         Band("rst", 0.15, [(4, "ramp", "VSS"), (1, "rstb", "VSS"), (1, "clr", "VSS")], bridge={"VSS"}, **n)),
        (Band("cmp", 0.15, [(2, "VDD", "a")]), Band("cmp", 0.15, [(0.5, "a", "VSS")], bridge={"VSS"}, **n)),
        (Band("a", 0.15, [(4, "hx", "VDD")]), Band("a", 0.15, [(1, "rstbb", "VSS")], bridge={"VSS"}, **n)),
        (Band("run", 0.15, [(4, "hx", "rstbb")]), Series(("rst", "run"), 1, ("rstbb", "VSS"))),
        (Band("rstbb", 0.15, [(4, "VDD", "rst"), (2, "VDD", "OSC")]),
         Band("rstbb", 0.15, [(2, "rst", "VSS"), (1, "OSC", "VSS")], bridge={"VSS"}, **n)),
        (None, Band("clr", 0.15, [(0.42, "td", "VSS")], bridge={"VSS"}, **n)),
        (None, Band("td", 0.5, [(1, "dn", "VSS")], bridge={"VSS"}, **n)),
        (Band("dn", 0.15, [(1, "VDD", "dnb")]), Band("dn", 0.15, [(0.42, "dnb", "VSS")], bridge={"VSS"}, **n)),
        (Band("dnb", 0.15, [(1, "VDD", "run")]), Band("dnb", 0.15, [(1, "run", "VSS")], bridge={"VSS"}, **n)),
    ], oneshot_x)
    hole = (upper[6][0], upper[7][0] + upper[7][1].width())
    timer_band = Band("vbp2", 2, flip(units(["td", "td", "dn"])), gate_up=True, **unit)
    # the second timer unit's drain sits under the timer nfet's, where TD rises
    timer_x = hole[0] + 2 * GATE_PAD_GAP + 0.21 - 12.4
    timer = Segment(timer_x, [timer_band], "VDD", strips=(False, False), well=False)

    rows = {
        "tails": Row("p", [v4], strips=(True, False), margin=(0.3, 1.0)),
        "tails2": Row("p", [v3], strips=(False, True), margin=(1.0, 0.3)),
        "diodes": Row("p", [diodes], strips=(False, True), margin=(0.4, 0.3)),
        "loads": Row("p", [loads], strips=(False, False), margin=(0.4, 1.0)),
        "timer": Row("p", [timer], strips=(False, False), margin=(1.0, 1.0)),
        "pfets": Row("p", [Segment(oneshot_x, lower, "VDD", space=0.8, strips=(True, False), well=False)],
                     strips=(True, False)),
    }
    nfets_segment = Segment(oneshot_x, upper, "VSS", space=0.8, strips=(False, True), rails=(False, True))
    rows["nfets"] = Row("n", [nfets_segment], strips=(False, True))
    pair = PairBlock(pair_x)
    # the loads sit 0.75 um off the pair's centre so that their drains pass beside the pair's
    mirror = Band("d1", 2, mirror_fingers(1, "VSS", [("VSS", "d1"), ("VSS", "d2")]), gap=0.5, dummies=True,
                  contact=2, bridge={"VSS"})
    second = Band("d2", 0.5, [(1, "VSS", "cmp")], pad="right", bridge={"VSS"})
    loads_x = pair.centre + 0.75 - mirror.width() / 2
    rows["nloads"] = Row("n", [Segment(loads_x - 0.8 - second.width(), [second, mirror], "VSS", space=0.8,
                                       strips=(False, False), rail_from=(nfets_segment, 1))],
                         strips=(False, False), margin=(0.3, 0.3))
    rows["pair"] = pair
    channels = {"tail": Channel(["tail"]), "cmp": Channel(["cmp", "VDD"]),
                "O1": Channel(["td", "dn", "VDD", "hx"]),
                "O2": Channel(["VDD", "OSC", ("rstb", "dnb"), ("a", "td"), "clr", "run", "rst",
                               "rstbb", "dn", ("ramp", "cmp")]),
                "P": Channel(["cmp", "d1", "d2", "tail"])}
    below = [rows["tails"], channels["tail"], rows["tails2"], rows["diodes"], rows["loads"], channels["cmp"],
             rows["timer"]]
    above = [channels["O1"], rows["pfets"], channels["O2"], rows["nfets"], rows["nloads"], channels["P"], pair]
    return below, above, channels, rows, hole


OSC_X = 105.8            # the VBP2 rows
ONESHOT_X = 88.0         # the one-shot's first column
PAIR_X = 103.0           # the comparator's input pair, with both RAMP contacts over the capacitor
CAP_SIZE = 31.6          # the ramp capacitor's side
RAMP_TOP_INSET = 2.0     # its top plate's metal 4 kept back from the edge under the one-shot's channel
TAIL_X = 143.9           # TAIL's riser up the oscillator's right edge
RAIL_X = 146.1           # the oscillator's VSS rail, down to the star point
RIGHT = 146.9
VDD_PIN_X = 40.0         # the VDD pin on the PMOS row's rail, near the mirror's centre


def draw_core(d):
    items, ch, rows = left_column()
    stack = Stack(d, items)
    pair, bias, spacer, casc, pmos = (rows[k] for k in ("pair", "bias", "spacer", "casc", "pmos"))

    # risers
    stack.riser("vr", -0.05, [ch["A"], ch["B"]])
    stack.riser("VBP", -0.05, [ch["C"], ch["D"]])
    edge = rows["casc"].segments[0].bounds[1]
    stack.riser("vnc", centre(edge + 0.6), [ch["C"], ch["D"]])
    stack.riser("VDD", centre(edge + 1.2), [ch["C"], ch["D"]])
    stack.riser("vn", centre(edge + 1.8), [ch["C"], ch["D"]])
    stack.riser("vn", 69.95, [ch["B"], ch["C"]])

    # ring outlines
    pair_band = pair.segments[0].bands_only()[0]
    pair_right = pair.segments[0].x + pair_band.width() + 0.2
    bias_right = 103.3
    left = -0.2
    low = ch["A"].y0
    mid = ch["B"].y1
    high = ch["C"].y1
    c = 0.3 + RING / 2
    strip = pmos.segments[0].rail_y[1]
    n_low = casc.y0 - 0.48
    n_high = strip - TAP_HEIGHT / 2 - 0.3
    cascode = rows["cascode"]
    n_right = max(rows["mirror"].xs[-1][1] + 1.0, cascode.xs[-1][1] + 1.5 + RESERVE[0])

    # Risers cross the p-ring's top side and the n-ring's bottom side on metal 2, each via
    # 0.3 um off the side's metal 1.
    under = high + c - 0.445
    d.hops = [(left - c, n_right + c + 0.145, under, n_low - c + 0.445),
              (n_right + c + 0.145, bias_right + c + 0.145, under, high + c + 0.445)]
    stack.connect()
    stack.draw_risers()

    # p-tap ring around the pair and the bias row, n-tap ring around the PMOS rows
    ring(d, "p", [(left, low, pair_right, mid), (left, mid, bias_right, high)], "VSS", m1_sides=[
        (left - c - 0.145, low - c - 0.145, pair_right + c + 0.145, low - c + 0.145),
        (left - c - 0.145, low - c, left - c + 0.145, high + c),
        (pair_right + c - 0.145, low - c, pair_right + c + 0.145, mid + c),
        (bias_right + c - 0.145, mid + c, bias_right + c + 0.145, high + c),
        (bias_right + c, mid + c - 0.145, pair_right + c, mid + c + 0.145),
        (left - c - 0.145, high + c - 0.145, bias_right + c + 0.145, high + c + 0.145),
    ])
    ring(d, "n", [(left, n_low, n_right, n_high)], "VDD", m1_sides=[
        (left - c - 0.145, n_low - c - 0.145, n_right + c + 0.145, n_low - c + 0.145),
        (left - c - 0.145, n_low - c, left - c + 0.145, n_high + c),
        (n_right + c - 0.145, n_low - c, n_right + c + 0.145, n_high + c),
        (left - c - 0.145, n_high + c - 0.145, n_right + c + 0.145, n_high + c + 0.145),
    ], bare=[pmos.segments[0].bounds[0:1] + (strip - 0.3,) + pmos.segments[0].bounds[1:] + (strip + 0.3,)])
    ring_top = high + c + RING / 2 + 0.125
    d.box("m1", pair_right + c, low - c - 0.145, RAIL_X, low - c + 0.145, "VSS")

    # supply tracks to the rings
    for name in ("A", "B", "C"):
        y = ch[name].track("VSS")
        for x in (left - c, pair_right + c if name != "C" else bias_right + c):
            d.via1(x, y, "VSS")
            ch[name].reach("VSS", y, x)
    y = ch["D"].track("VDD")
    d.via1(left - c, y, "VDD")
    ch["D"].reach("VDD", y, left - c)

    # Oscillator stack. The one-shot's first channel passes over the bias p-ring on the
    # left, so a spacer lifts it above the ring.
    below, above, osc_ch, osc_rows, hole = oscillator(OSC_X, ONESHOT_X, PAIR_X)
    y0 = mid + c + RING / 2 + 0.6
    gap = ring_top + 0.3 - y0 - sum(item.height() for item in below)
    if gap < 0:
        raise SystemExit(f"core.py: the VBP2 rows reach {-gap:.2f} um into the one-shot's channel")
    osc = Stack(d, below + [Spacer(gap)] + above, y=y0)
    # each riser meets the timer nfet's own drain stub
    xt = osc_rows["nfets"].segments[0].bands_only()[6].xs[0]
    xd = osc_rows["nfets"].segments[0].bands_only()[7].xs[0]
    xt, xd = centre(sum(xt) / 2), centre(sum(xd) / 2)
    osc.riser("td", xt, [osc_ch["O1"], osc_ch["O2"]])
    osc.riser("dn", xd, [osc_ch["O1"], osc_ch["O2"]])
    osc.riser("VDD", osc_rows["timer"].segments[0].bounds[1] + 1.5, [osc_ch["cmp"], osc_ch["O1"]])
    # CMP up through the gap between the one-shot's a and run columns
    pbands = osc_rows["pfets"].segments[0].bands
    xc = centre((pbands[2][0] + pbands[2][1].width() + pbands[3][0]) / 2)
    cmp_ys = (osc_ch["cmp"].track("cmp"), osc_ch["O2"].track("cmp"))
    osc.block("cmp", xc, cmp_ys[0] - 0.16, cmp_ys[1] + 0.16)
    osc.connect()
    osc.draw_risers()
    top = max(osc.top, pmos.y1)
    vbp2_rows = [osc_rows[k] for k in ("tails", "tails2", "diodes", "loads", "timer")]

    # one n-well over the VBP2 rows and the one-shot's pfets
    well = db.Region()
    segments = [r.segments[0] for r in vbp2_rows] + [osc_rows["pfets"].segments[0]]
    for s in segments:
        x0, y0, x1, y1 = s.diff_box
        x0, x1 = min(x0, s.strip_x[0]), max(x1, s.strip_x[1])
        y0 = min(y0, s.rail_y[0] - TAP_HEIGHT / 2) if s.strips[0] else y0
        y1 = max(y1, s.rail_y[1] + TAP_HEIGHT / 2) if s.strips[1] else y1
        well.insert(db.Box(nm(x0 - 0.7), nm(y0 - 0.5), nm(x1 + 0.7), nm(y1 + 0.5)))
    v_rows = db.Region([db.Box(nm(s.diff_box[0] - 0.7), 0, nm(s.diff_box[2] + 0.7), 1) for s in segments[:-1]]).bbox()
    well.insert(db.Box(v_rows.left, nm(vbp2_rows[0].y0), v_rows.right,
                       nm(osc_rows["pfets"].segments[0].diff_box[3] + 0.5)))
    d.region("nwell", well.merged())

    # VBP2 up the left edge to the gate contacts
    x = OSC_X - 0.5
    y = ch["B"].track("vbp2")
    ch["B"].reach("vbp2", y, x)
    d.via1(x, y, "vbp2")
    # on metal 2 over the p-ring's step
    y1 = mid + c - 0.46
    d.vwire("m1", x, y, y1, "vbp2")
    d.via1(x, y1, "vbp2")
    gates = sorted(t.y for t in osc.external)
    d.vwire("m2", x, y1, gates[-1], "vbp2")
    for t in osc.external:
        d.via1(t.x, t.y, "vbp2")
        d.hwire("m2", x, t.x, t.y, "vbp2")

    # Each strap has a VDD line of metal 2 on either side, tied to its row's left dummy.
    # Magic's sidewall term between two metal 2 wires falls off only as 1 / (d + 0.3 um),
    # so a switching track a few um off a bare strap would still couple to it.
    for row in ("tails", "tails2", "diodes", "loads", "timer"):
        band = osc_rows[row].segments[0].bands_only()[0]
        gx, gy = band.gate_at
        dummy = band.xs[0][1] - 0.13
        for ys in (gy - TRACK_PITCH, gy + TRACK_PITCH):
            d.hwire("m2", x + 0.45, gx + 0.6, ys, "VDD")
            d.via1(dummy, ys, "VDD")

    # CMP rises past the timer row's gate strap on li, under a VDD patch of metal 1
    yc = gates[-1]
    for ya, yb in ((cmp_ys[0], yc - 0.7), (yc + 0.7, cmp_ys[1])):
        d.vwire("m1", xc, ya, yb, "cmp")
    for (channel, name), ya in zip(((osc_ch["cmp"], "cmp"), (osc_ch["O2"], "cmp")), cmp_ys):
        d.via1(xc, ya, "cmp")
        channel.reach(name, ya, xc)
    d.box("li", xc - 0.085, yc - 0.785, xc + 0.085, yc + 0.785)
    for ya in (yc - 0.7, yc + 0.7):
        d.mcon(xc, ya, "cmp")
    d.box("m1", xc - 0.5, yc - 0.4, xc + 0.5, yc + 0.4, "VDD")
    d.hwire("m1", OSC_X - 1.1, xc, yc, "VDD", width=0.3)

    # VDD rails of the VBP2 rows
    rails = [r.segments[0].rail_y[k] for r, k in ((vbp2_rows[0], 0), (vbp2_rows[1], 1), (vbp2_rows[2], 1))]
    vdd_x = OSC_X - 1.1
    y = osc_ch["O1"].track("VDD")
    d.vwire("m1", vdd_x, min(rails), y, "VDD")
    for ry in rails:
        d.hwire("m1", vdd_x, OSC_X + 1.0, ry, "VDD", width=0.29)
    d.via1(vdd_x, y, "VDD")
    osc_ch["O1"].reach("VDD", y, vdd_x)

    # Own VDD feed from the pin on metal 2, right of the n-ring. The oscillator's supply
    # current then stays off the PMOS row's source rail, which would pass its switching
    # drop on to the matched sources.
    feed_x = n_right + c + 1.2
    osc_ch["O1"].reach("VDD", y, feed_x)
    d.vwire("m2", feed_x, y, strip + WIRE / 2, "VDD")
    d.hwire("m2", VDD_PIN_X, feed_x, strip, "VDD")
    d.via1(VDD_PIN_X, strip, "VDD")
    # second VDD track, for the hold pfet's source, and up to the shield under RAMP on the
    # one-shot channel's second track from the top
    xo = ONESHOT_X - 0.4
    for name, channel in (("O1", osc_ch["O1"]), ("O2", osc_ch["O2"])):
        y = channel.track("VDD")
        channel.reach("VDD", y, xo)
        d.via1(xo, y, "VDD")
    y_shield = osc_ch["O2"].track("dn")
    d.vwire("m1", xo, osc_ch["O1"].track("VDD"), y_shield, "VDD")
    d.via1(xo, y_shield, "VDD")

    # RAMP runs on the cascodes' channel to the capacitor's left edge. A riser takes it up to
    # the reset switch and its dummy on the top track of the one-shot's channel, where only
    # their two gate stubs cross it and a VDD track under it shields it from the rest.
    xr = ONESHOT_X - 1.0
    y_c, y_o = ch["C"].track("ramp"), osc_ch["O2"].track("ramp")
    ch["C"].reach("ramp", y_c, xr)
    osc_ch["O2"].reach("ramp", y_o, xr)
    d.vertical(xr, y_c, y_o, "ramp")
    for y in (y_c, y_o):
        d.via1(xr, y, "ramp")
    ramp_left = (106.3, y_c)
    ch["C"].reach("ramp", y_c, ramp_left[0])
    d.hwire("m2", xo - 0.16, osc_ch["O2"].spans[("ramp", y_o)][1] + 0.6, y_shield, "VDD")

    # Each A finger takes RAMP from the capacitor's top plate: a metal 4 tongue over a strip
    # of the bottom plate's metal 3, which shields it from the one-shot's wires, lands below
    # the pair, and metal 2 rises to the gate contact over a metal 1 strip tied to the bottom
    # plate, which keeps it from the TAIL well.
    cap_x, cap_y = OSC_X + 2.2, osc.items[0].y0 + 0.3
    y_land = osc_ch["P"].track("tail")
    pair_block = osc_rows["pair"]
    for px, py in pair_block.ramp_pads:
        d.via1(px, py, "ramp")
        d.vwire("m2", px, y_land, py, "ramp")
        d.via2(px, y_land, "ramp")
        d.via3(px, y_land, "ramp")
        d.box("m3", px - 0.3, y_land - 0.3, px + 0.3, y_land + 0.3, "ramp")
        d.box("m4", px - 0.15, cap_y + CAP_SIZE - 0.795 - RAMP_TOP_INSET, px + 0.15, y_land, "ramp")
        # 0.4 um from the landing, the spacing to metal 3 wider than 3 um
        d.box("m3", px - 2.0, cap_y + CAP_SIZE, px + 2.0, y_land - 0.7, "VSS")
        y_tie = y_land - 1.0
        d.via2(px, y_tie, "VSS")
        d.via1(px, y_tie, "VSS")
        # Under the RAMP metal 2, clear of the A finger's drain contact. It stops short of the
        # VREF shield, which is tied to the bias side's VSS and not to the oscillator's.
        out = -1 if px < pair_block.centre else 1
        x0, x1 = sorted((px + out * 4.0, px - out * (pair_block.PAD + 1.5)))
        d.box("m1", x0, y_tie - 0.16, x1, pair_block.c0 - 0.28, "VSS")

    # TAIL up the right edge
    ys = []
    for channel in (osc_ch["tail"], osc_ch["P"]):
        y = channel.track("tail")
        channel.reach("tail", y, TAIL_X)
        d.via1(TAIL_X, y, "tail")
        ys.append(y)
    d.vwire("m1", TAIL_X, min(ys), max(ys), "tail")
    # CMP from the one-shot's channel to the second stage's nfet on metal 2, over the nfet
    # rows, which carry no metal 2
    xn = osc_rows["nloads"].segments[0].bands_only()[0].xs[0]
    xn = centre(sum(xn) / 2)
    y0, y1 = osc_ch["O2"].track("cmp"), osc_ch["P"].track("cmp")
    osc_ch["O2"].reach("cmp", y0, xn)
    osc_ch["P"].reach("cmp", y1, xn)
    d.vwire("m2", xn, y0, y1, "cmp")
    y = osc_ch["O2"].track("OSC")
    osc_ch["O2"].reach("OSC", y, RIGHT)
    d.label("m2label", "OSC", RIGHT - 0.1, y)

    # oscillator VSS rail, joined to the p-ring at the corner
    d.vwire("m1", RAIL_X, low - c - 0.145, top, "VSS", width=1.0)
    d.label("m1label", "VSS", RAIL_X, low - c)
    nrail = osc_rows["nfets"].segments[0]
    ys = nrail.rail_y[1]
    x0 = nrail.bounds[1] - 0.3
    d.via1(x0, ys, "VSS")
    d.hwire("m2", x0, RAIL_X, ys, "VSS")
    d.via1(RAIL_X, ys, "VSS")

    # VREF over its shield to the top edge
    vx, vy = pair_block.vref
    sx0, sy0, sx1 = pair_block.shield
    bar = top - 0.5
    d.box("m1", sx0, sy0, sx1, bar, "VSS")
    for lx0, ly0, lx1 in pair_block.shield_legs:
        d.box("m1", lx0, ly0, lx1, bar, "VSS")
    d.region("m1", pair_block.shield_sides, "VSS")

    # The shield's VSS comes up from the p-ring's top side beside the VDD feed, so that the
    # oscillator's return current does not move it.
    quiet_x = feed_x + 1.2
    d.vwire("m1", quiet_x, high + c, bar, "VSS")
    d.box("m1", quiet_x - 0.13, bar - 0.3, sx1, bar + 0.3, "VSS")
    d.vwire("m2", vx, vy, top, "VREF")
    d.label("m2label", "VREF", vx, top - 0.1)

    # capacitors
    capacitor(d, cap_x, cap_y, CAP_SIZE, CAP_SIZE, "ramp", "VSS", [(RAIL_X, osc.items[0].y0 + 3.0)], [ramp_left],
              RAMP_TOP_INSET)
    d.via1(RAIL_X, osc.items[0].y0 + 3.0, "VSS")
    for x, net in ((3.2, "VBP"), (24.8, "vbpc")):
        yv = ch["C"].track(net)
        yd = ch["C"].track("VDD")
        capacitor(d, x, bias.y0 + 0.6, 20.0, 20.0, "VDD", net, [(x + 10.0, yv)], [(x + 7.0, yd)])
        ch["C"].reach(net, yv, x + 10.0)
        ch["C"].reach("VDD", yd, x + 7.0)

    # ports at the edges, and the inner nets that benches probe, named in the top cell so
    # that a run on a layout that no longer matches its schematic still finds them
    for net in ("TEST_IFORCE", "VBP"):
        y = ch["C"].track(net)
        ch["C"].reach(net, y, left - c - 0.3)
        d.label("m2label", net, left - c - 0.2, y)
    d.label("m1label", "VDD", VDD_PIN_X, strip)
    y = ch["C"].track("ramp")
    d.label("m2label", "ramp", xr, y)
    y = ch["A"].track("vr")
    d.label("m2label", "xbias_vr", ch["A"].spans[("vr", y)][0], y)

    channels = list(ch.values()) + list(osc_ch.values())
    for channel in channels:
        channel.draw(d)
    return dict(stack=stack, ch=ch, rows=rows, channels=channels, pair=pair_block)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/core.gds")
    parser.add_argument("--name-nets", action="store_true",
                        help="label every track with its net, to read an extraction while drawing")
    args = parser.parse_args()

    d = Drawing("core")
    parts = draw_core(d)
    if args.name_nets:
        ports = {"VDD", "VSS", "VREF", "TEST_IFORCE", "VBP", "OSC", "ramp", "vr"}
        for channel in parts["channels"]:
            for (net, y), (x0, x1) in channel.spans.items():
                if net not in ports:
                    d.label("m2label", net, x0, y)
    d.short_guard()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    d.layout.write(args.out, options)


if __name__ == "__main__":
    main()
