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
WIRE = 0.26              # stubs and tracks: via1 0.15 with 0.055 each side
VIA1 = 0.15
TRACK_PITCH = 0.45
TAP_GAP = 0.4
TAP_HEIGHT = 0.41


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

    def box(self, layer, x0, y0, x1, y1, net=None):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index[layer]).insert(shape)
        if net is not None:
            self.wires.append((net, layer, shape))
        return shape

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

    def poly_contact(self, x, y, net):
        h = CONTACT / 2
        self.box("poly", x - h - 0.08, y - h - 0.08, x + h + 0.08, y + h + 0.08)
        self.box("npc", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)
        self.licon(x, y)
        self.box("li", x - h - 0.08, y - h, x + h + 0.08, y + h)
        self.mcon(x, y, net)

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


class Band:
    """Fingers of one gate net and one length under a horizontal poly band.

    fingers: (width, bottom net, top net), left to right; channel length runs along y.
    With dummies, the end fingers get poly of their own, tied to their supply like
    their diffusion, and the band is contacted in the gap after finger `contact`.
    """

    def __init__(self, gate, length, fingers, pad="left", gate_up=True, gap=0.6, lvt=False,
                 dummies=False, contact=None):
        self.gate, self.length, self.fingers = gate, length, fingers
        self.pad, self.gate_up, self.gap, self.lvt = pad, gate_up, gap, lvt
        self.dummies, self.contact = dummies, contact
        self.pads = (pad == "left" or dummies, pad == "right" or dummies)

    def width(self):
        diff = sum(f[0] + (f[3] if len(f) > 3 else 0) for f in self.fingers)
        diff += self.gap * (len(self.fingers) - 1)
        return diff + 2 * GATE_PAD_GAP * sum(self.pads)

    def draw(self, drawing, x, y):
        """Draws with the band's bottom edge at y; returns terminals and the diffusion box."""
        terminals = []
        left = x + (2 * GATE_PAD_GAP if self.pads[0] else 0)
        xs = []
        for finger in self.fingers:
            left += finger[3] if len(finger) > 3 else 0
            xs.append((left, left + finger[0]))
            left += finger[0] + self.gap
        x0, x1 = xs[0][0], xs[-1][1]
        y1 = y + self.length
        py = y + self.length / 2

        # poly and gate contacts
        if self.dummies:
            drawing.box("poly", xs[1][0] - 0.13, y, xs[-2][1] + 0.13, y1)
            for (a, b), (_, net, _), outward in ((xs[0], self.fingers[0], -1), (xs[-1], self.fingers[-1], 1)):
                px = a - GATE_PAD_GAP if outward < 0 else b + GATE_PAD_GAP
                drawing.box("poly", min(px, a - 0.13), y, max(px, b + 0.13), y1)
                drawing.poly_contact(px, py, net)
                tie = Terminal(net, px, py, True, tuple(sorted((px, px + 0.8 * outward))))
                tie.jog = True
                terminals.append(tie)
            k = self.contact
            gx = (xs[k][1] + xs[k + 1][0]) / 2
            drawing.poly_contact(gx, py, self.gate)
            terminals.append(Terminal(self.gate, gx, py, self.gate_up))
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
            terminals.append(gate)

        # fingers
        for (a, b), (width, bottom, top, *_) in zip(xs, self.fingers):
            drawing.box("diff", a, y - DIFF_EXT, b, y1 + DIFF_EXT)
            low = y - 0.06 - CONTACT / 2
            high = y1 + 0.06 + CONTACT / 2
            drawing.contact_row(a + 0.04, b - 0.04, low, bottom)
            drawing.contact_row(a + 0.04, b - 0.04, high, top)
            reach = (a + 0.2, b - 0.2) if b - a > 0.8 else None
            if bottom == top:
                # shorted finger: both ends joined beside the gate, one stub
                drawing.vwire("m1", b - 0.13, low, high, top)
                reach = (a + 0.2, b - 0.6) if b - a > 1.2 else None
            else:
                terminals.append(Terminal(bottom, (a + b) / 2, low, False, reach))
            terminals.append(Terminal(top, (a + b) / 2, high, True, reach))
        if self.lvt:
            drawing.box("lvtn", x0 - 0.18, y - 0.18, x1 + 0.18, y1 + 0.18)
        return terminals, (x0, y - DIFF_EXT, x1, y1 + DIFF_EXT)


class Segment:
    """Bands side by side with one implant, tap strips under and over them and, for pfets,
    one n-well. A band given as (x, band) is placed at that x."""

    def __init__(self, x, bands, tap, space=1.2, kind=None, top=False, tapped=(True, True)):
        self.x, self.bands, self.tap, self.space = x, bands, tap, space
        self.kind, self.top, self.tapped = kind, top, tapped

    def bands_only(self):
        return [b[1] if isinstance(b, tuple) else b for b in self.bands]

    def draw(self, drawing, kind, base, top_line):
        kind = self.kind or kind
        if self.top:
            # short bands hung from the row's top line, near the channel they mostly use
            length = max(b.length for b in self.bands_only())
            base = top_line - DIFF_EXT - length
        terminals, boxes = [], []
        x = self.x
        for band in self.bands:
            if isinstance(band, tuple):
                x, band = band
            found, diff = band.draw(drawing, x, base)
            terminals += found
            boxes.append(diff)
            x += band.width() + self.space
        x0 = min(b[0] for b in boxes)
        x1 = max(b[2] for b in boxes)
        bottom = min(b[1] for b in boxes)
        top = max(b[3] for b in boxes)
        drawing.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, bottom - 0.125, x1 + 0.125, top + 0.125)

        # tap strips under and over the fingers, so no diffusion is far from a tap
        tx0, tx1 = x0 - 0.3, x1 + 0.3
        lines = ((bottom - TAP_GAP - TAP_HEIGHT, False), (top_line + TAP_GAP, True))
        for (ty0, up), tapped in zip(lines, self.tapped):
            ty1 = ty0 + TAP_HEIGHT
            drawing.box("tap", tx0, ty0, tx1, ty1)
            drawing.box("psdm" if kind == "n" else "nsdm", tx0 - 0.125, ty0 - 0.125, tx1 + 0.125, ty1 + 0.125)
            yc = (ty0 + ty1) / 2
            count = int((tx1 - tx0 - 0.5 - CONTACT) / 0.51) + 1
            start = (tx0 + tx1) / 2 - (count - 1) * 0.51 / 2
            for k in range(count):
                drawing.licon(start + k * 0.51, yc)
            drawing.box("li", start - 0.165, yc - CONTACT / 2, start + (count - 1) * 0.51 + 0.165, yc + CONTACT / 2)
            spacing = (tx1 - tx0) / (int((tx1 - tx0) / 12.0) + 1)
            x = tx0 + spacing / 2
            while tapped and x < tx1:
                tap = Terminal(self.tap, x, yc, up, (max(start, x - 4), min(start + (count - 1) * 0.51, x + 4)))
                tap.tap = True
                terminals.append(tap)
                x += spacing
        if kind == "p":
            drawing.box("nwell", tx0 - 0.2, lines[0][0] - 0.3, tx1 + 0.2, lines[1][0] + TAP_HEIGHT + 0.3)
        if not any(self.tapped):
            raise SystemExit(f"core.py: the segment at x = {x0:.2f} has no tap contact")
        self.bounds = (min(x0, self.x), tx1)
        return terminals


class Row:
    """Segments on one bottom line; every gate band's lower edge sits on it."""

    def __init__(self, kind, segments):
        self.kind, self.segments = kind, segments
        self.length = max(b.length for s in segments for b in s.bands_only())

    def height(self):
        return 2 * (0.1 + TAP_HEIGHT + TAP_GAP + DIFF_EXT) + self.length

    def draw(self, drawing, y):
        base = y + 0.1 + TAP_HEIGHT + TAP_GAP + DIFF_EXT
        top_line = base + self.length + DIFF_EXT
        terminals = []
        for segment in self.segments:
            terminals += segment.draw(drawing, self.kind, base, top_line)
        self.y0, self.y1 = y, y + self.height()
        return terminals


class Channel:
    """Horizontal metal 2 tracks; each track holds nets whose spans do not meet."""

    def __init__(self, tracks, margin=0.45):
        self.tracks = tracks
        self.margin = margin

    def height(self):
        return 2 * self.margin + TRACK_PITCH * (len(self.tracks) - 1)

    def place(self, y):
        self.y0 = y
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
        for item in items:
            if isinstance(item, Channel):
                item.place(y)
                y += item.height()
            else:
                found = item.draw(drawing, y)
                y += item.height()
                for terminal in found:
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

    def connect(self):
        """Stubs from every terminal to its track, fixed ones first, the rest moved along
        their contact bar until they clear the stubs already placed."""
        placed = [(net, x, min(ys) - 0.16, max(ys) + 0.16) for net, x, _, ys in self.risers]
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
            self.drawing.vwire("m1", x, terminal.y, y, terminal.net)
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
            self.drawing.vwire("m1", x, min(ys), max(ys), net)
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
    drawing.cell.shapes(drawing.index["polyres"]).insert(body - cut)
    drawing.cell.shapes(drawing.index["npc"]).insert(body.sized(nm(0.095)))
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


def mim(drawing, x, y, width, length, top, bottom):
    """cap_mim_m3_1: metal 3 bottom plate under the capm, metal 4 top plate on via3 columns.

    The top plate is metal 4 stripes joined at both ends, not a full sheet. Magic adds a
    parasitic between the plates, about 0.75 fF per um of capm edge on top of the device,
    and a full sheet made it a tenth larger.
    """
    drawing.box("capm", x, y, x + width, y + length)
    drawing.box("m3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2, bottom)
    columns = int((width - 0.8) / 2.0) + 1
    rows = int((length - 0.6 - 0.2) / 0.4) + 1
    x0 = x + width / 2 - (columns - 1) * 1.0
    y0 = y + length / 2 - (rows - 1) * 0.2
    for i in range(columns):
        cx = x0 + 2.0 * i
        drawing.box("m4", cx - 0.165, y + 0.195, cx + 0.165, y + length - 0.195, top)
        for j in range(rows):
            drawing.box("via3", cx - 0.1, y0 + 0.4 * j - 0.1, cx + 0.1, y0 + 0.4 * j + 0.1)
    for edge in (y + 0.195, y + length - 0.795):
        drawing.box("m4", x0 - 0.165, edge, x0 + 2.0 * (columns - 1) + 0.165, edge + 0.6, top)


class ResistorRow:
    """Bias resistor, four res_high_po strips between two dummies, and the start-up leak."""

    HIGH = (1.41, 63.0, 1.2)      # width, length, gap of the bias resistor strips
    LEAK = (0.35, 86.0, 0.83)     # the leak: width, strip length and pitch, 340 um as extracted

    def __init__(self, high_x, leak_x):
        self.high_x, self.leak_x = high_x, leak_x

    def height(self):
        width, _, gap = self.HIGH
        return 6 * (width + gap) - gap + 2.0

    def draw(self, d, y):
        terminals = []
        width, length, gap = self.HIGH
        x = self.high_x
        heads = resistor_block(d, "high", x, y + 1.0, width, length, gap, [
            ("VSS", "VSS"), ("VSS", "r3"), ("r2", "r3"), ("r2", "r1"), ("vr", "r1"), ("VSS", "VSS")])

        # series joins on metal 1, alternating ends
        for lower, upper, side, net in ((1, 2, 1, "r3"), (2, 3, 0, "r2"), (3, 4, 1, "r1")):
            d.vwire("m1", heads[lower][side][0], heads[lower][side][1], heads[upper][side][1], net, width=0.6)

        # dummies shorted to VSS, ends of the string out past the dummies
        for side in (0, 1):
            terminals.append(Terminal("VSS", heads[0][side][0], heads[0][side][1], False))
            terminals.append(Terminal("VSS", heads[5][side][0], heads[5][side][1], True))
        outside = x - 0.8
        for strip, net, up in ((4, "vr", True), (1, "VSS", False)):
            d.hwire("m1", outside, heads[strip][0][0], heads[strip][0][1], net)
            terminals.append(Terminal(net, outside, heads[strip][0][1], up))

        # start-up leak: one device folded four times, VDD at the lowest strip, st at the
        # highest, both heads at the left
        width, length, pitch = self.LEAK
        x = self.leak_x
        heads = serpentine(d, "xhigh", x, y + 1.0, width, pitch, [length] * 4, ("VDD", "st"))
        outside = x - 0.8
        for (hx, hy), net, up in zip(heads, ("VDD", "st"), (False, True)):
            d.hwire("m1", outside, hx, hy, net)
            terminals.append(Terminal(net, outside, hy, up))
        self.y0, self.y1 = y, y + self.height()
        return terminals


def pair_fingers():
    """nfet pair: 15 units of W 7.5 L 15 and a dummy at each end, on one centroid.

    Wide strings w1..w4 and the narrow string q each have units a, b, c from the top
    of the string. Every level of the wide side and the narrow string as a whole
    sit on the row's centre; unit b runs upside down so that each string's inner
    nodes stay on one side of the row.
    """
    order = ["w1a", "w1b", "qb", "w1c", "w3c", "w3a", "w3b", "qa", "w4b", "w4a",
             "w4c", "w2c", "qc", "w2b", "w2a"]
    fingers = [(7.5, "VSS", "VSS")]
    for unit in order:
        string, level = unit[:-1], unit[-1]
        drain = "nb" if string == "q" else "na"
        source = "VSS" if string == "q" else "vr"
        fingers.append((7.5, *{"a": (string + "_1", drain),
                               "b": (string + "_1", string + "_2"),
                               "c": (source, string + "_2")}[level]))
    fingers.append((7.5, "VSS", "VSS"))
    return fingers


def columns(pairs, x, space=1.0):
    """nfet and pfet bands of one stage stacked in columns across the channel between them."""
    lower, upper = [], []
    for nband, pband in pairs:
        width = max(b.width() for b in (nband, pband) if b is not None)
        for band, side in ((nband, lower), (pband, upper)):
            if band is not None:
                side.append((x, band))
        x += width + space
    return lower, upper


def draw_core(drawing):
    lvt = dict(lvt=True)
    down = dict(gate_up=False)

    # bias resistor and start-up leak
    resistors = ResistorRow(high_x=92.0, leak_x=1.0)

    # nfet pair
    pair = Row("n", [Segment(0.0, [Band("vn", 15, pair_fingers(), gap=1.0, dummies=True, contact=8)],
                             "VSS")])

    # bias nfets; comparator and one-shot nfets under their pfets
    bias_n = [
        Band("vnc", 20, [(1, "ngn1", "vnc"), (1, "ngn1", "ngn2"), (1, "VSS", "ngn2")]),
        Band("vn", 18, [(1.5, "VSS", "vbpc")], **down),
        Band("vn", 12, [(1, "VSS", "vbp2")], **down),
        Band("vn", 6, [(1.5, "VSS", "st")], **down),
        Band("vnc", 1, [(4, "nb", "vn")]),
        Band("nacg", 1, [(4, "na", "VBP")]),
        Band("st", 1, [(1, "VSS", "VBP"), (1, "VSS", "vbpc")]),
        Band("TEST_IFORCE", 0.15, [(1, "VSS", "nacg")]),
    ]
    # comparator: pair in its own well and its nfet loads side by side, drains on the
    # channel's upper tracks, because every femtofarad on D2 adds about a nanosecond of delay
    comparator_p = [
        Band("ramp", 1, [(4, "d1", "tail")], lvt=True, **down),
        Band("VREF", 1, [(4, "d2", "tail"), (4, "d2", "tail")], pad="right", lvt=True, **down),
        Band("ramp", 1, [(4, "d1", "tail")], pad="right", lvt=True, **down),
    ]
    comparator_n = [
        Band("d1", 2, [(2, "d1", "VSS"), (2, "d2", "VSS")], **down),
        Band("d2", 0.5, [(1, "cmp", "VSS")], pad="right", **down),
    ]
    comparator_load = [Band("vbp2", 2, [(4, "cmp", "VDD")] * 6, gap=0.8, lvt=True, **down)]
    oneshot_n, oneshot_p = columns([
        (Band("rst", 0.15, [(1, "hy", "rstbb"), (1, "VSS", "clr", 1.0), (1, "VSS", "rstb"), (4, "VSS", "ramp")]),
         Band("rst", 0.15, [(2, "rstbb", "hx"), (0.42, "clr", "VDD"), (2, "rstb", "VDD")], **down)),
        (Band("rstb", 0.15, [(2, "ramp", "ramp")]), None),
        (Band("cmp", 0.15, [(0.5, "VSS", "a")]), Band("cmp", 0.15, [(2, "a", "VDD")], **down)),
        (Band("a", 0.15, [(1, "VSS", "rstbb")]), Band("a", 0.15, [(4, "VDD", "hx")], **down)),
        (Band("run", 0.15, [(1, "hy", "VSS")]), Band("run", 0.15, [(4, "rstbb", "hx")], **down)),
        (Band("rstbb", 0.15, [(2, "VSS", "rst"), (1, "VSS", "OSC")]),
         Band("rstbb", 0.15, [(4, "rst", "VDD"), (2, "OSC", "VDD")], **down)),
        (Band("clr", 0.15, [(0.42, "VSS", "td")]), Band("vbp2", 2, [(4, "td", "VDD")] * 2, lvt=True, **down)),
        (Band("td", 0.5, [(1, "VSS", "dn")]), Band("vbp2", 2, [(4, "dn", "VDD")], lvt=True, **down)),
        (Band("dn", 0.15, [(0.42, "VSS", "dnb")]), Band("dn", 0.15, [(1, "dnb", "VDD")], **down)),
        (Band("dnb", 0.15, [(1, "VSS", "run")]), Band("dnb", 0.15, [(1, "run", "VDD")], **down)),
    ], 167.0)
    misc_n = Row("n", [Segment(2.0, bias_n, "VSS"),
                       Segment(0.0, oneshot_n, "VSS", top=True)])

    # bias pfets and the mirror's main devices; comparator pair and one-shot pfets
    mirror_fingers = [(9, "VDD", "VDD"), (9, "VDD", "pa"), (9, "VDD", "pb"), (9, "VDD", "pm"),
                      (9, "VDD", "pm"), (9, "VDD", "pb"), (9, "VDD", "pa"), (9, "VDD", "VDD")]
    bias_p = [
        Band("VBP", 9, mirror_fingers, gap=1.0, dummies=True, contact=3, **lvt, **down),
        Band("VBP", 9, [(4.5, "VDD", "vnc")], **lvt, **down),
        Band("vbpc", 9, [(1, "VDD", "vbpc")], **lvt),
        Band("TEST_IFORCE", 0.35, [(1, "nacg", "vnc")], **lvt, **down),
    ]
    mirror = Row("p", [Segment(0.0, bias_p, "VDD"),
                       Segment(99.0, comparator_p, "tail", tapped=(False, True)),
                       Segment(124.0, comparator_n, "VSS", kind="n"),
                       Segment(134.5, comparator_load, "VDD"),
                       Segment(0.0, oneshot_p, "VDD")])

    # cascodes over their mirror devices; the second leg's diode, tails and loads
    cascode_fingers = [(2, "VDD", "VDD"), (2, "pa", "VBP"), (2, "pb", "vn"), (2, "pm", "ramp"),
                       (2, "pm", "ramp"), (2, "pb", "vn"), (2, "pa", "VBP"), (2, "VDD", "VDD")]
    sources = [(4, "VDD", "VDD")] + [(4, "tail", "VDD")] * 10 + [(4, "vbp2", "VDD")] * 2
    sources += [(4, "VDD", "VDD")]
    cascode = Row("p", [Segment(3.5, [Band("vbpc", 1, cascode_fingers, gap=8.0, dummies=True, contact=3,
                                           **lvt, **down)], "VDD"),
                        Segment(99.0, [Band("vbp2", 2, sources, gap=0.8, dummies=True, contact=6,
                                            **lvt, **down)], "VDD")])

    channels = [
        Channel(["VSS", "VDD"]),
        Channel(["VSS", ("w1_1", "w3_1", "w4_1", "w2_1"), "q_1", "vr", "st"]),
        Channel(["VSS", ("w1_2", "w3_2", "w4_2", "w2_2"), "q_2", "na", "nb", "vn", ("ngn1", "hy")]),
        Channel(["VSS", "VDD", ("vnc", "VREF"), ("ngn2", "OSC"), ("vbpc", "rstb"), ("st", "clr"),
                 ("vn", "rst"), ("VBP", "td"), ("nacg", "dn"), ("TEST_IFORCE", "dnb"),
                 "vbp2", "run", ("ramp", "a"), "rstbb", "cmp", "d1", "d2"]),
        Channel(["VDD", "VSS", ("pa", "hx"), ("pb", "tail"), "pm", ("vnc", "vbp2"), "vbpc"]),
        Channel(["VDD", "VBP", "vn", "ramp"]),
    ]
    rows = [resistors, pair, misc_n, mirror, cascode]
    items = [channels[0]]
    for row, channel in zip(rows, channels[1:]):
        items += [row, channel]
    return items, channels, rows


def capacitor(d, x, y, width, length, top, bottom, bottom_vias, top_landings):
    """A MIM with its bottom plate dropped to metal 2 at bottom_vias, outside the capm,
    and its top plate taken out on metal 4 tongues to metal 2 at top_landings."""
    mim(d, x, y, width, length, top, bottom)
    for vx, vy in bottom_vias:
        d.box("m3", min(vx - 0.3, x - 0.2), min(vy - 0.3, y - 0.2),
              max(vx + 0.3, x + width + 0.2), max(vy + 0.3, y + length + 0.2), bottom)
        d.via2(vx, vy, bottom)
    for lx, ly in top_landings:
        inside_x = min(max(lx, x + 0.5), x + width - 0.5)
        inside_y = min(max(ly, y + 0.5), y + length - 0.5)
        d.box("m4", min(lx - 0.3, inside_x - 0.3), min(ly - 0.3, inside_y - 0.3),
              max(lx + 0.3, inside_x + 0.3), max(ly + 0.3, inside_y + 0.3), top)
        d.via3(lx, ly, top)
        d.via2(lx, ly, top)
        d.box("m3", lx - 0.3, ly - 0.3, lx + 0.3, ly + 0.3, top)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/core.gds")
    parser.add_argument("--name-nets", action="store_true",
                        help="label every track with its net, to read an extraction while drawing")
    args = parser.parse_args()

    d = Drawing("core")
    items, channels, rows = draw_core(d)
    stack = Stack(d, items)
    bottom, low, pair_top, middle, mirror_top, cascode_top = channels

    # risers beside the rows and through gaps between bands
    stack.riser("VBP", -1.2, [middle, cascode_top])
    stack.riser("vbpc", -1.9, [middle, mirror_top])
    stack.riser("vnc", -2.6, [middle, mirror_top])
    stack.riser("vn", -3.3, [pair_top, middle, cascode_top])
    stack.riser("st", -4.0, [low, middle])
    stack.riser("ramp", 95.6, [middle, cascode_top])
    stack.riser("vbp2", 96.6, [middle, mirror_top])
    stack.connect()
    stack.draw_risers()
    right = max(seg.bounds[1] for row in rows for seg in getattr(row, "segments", [])) + 2.0

    # supply rails at both sides, VDD outermost
    rails = {"VDD": (-8.5, right + 2.0), "VSS": (-6.5, right)}
    for net, xs in rails.items():
        for x in xs:
            d.vwire("m1", x, 0.0, stack.top, net, width=1.0)
        for channel in channels:
            if net in channel.ys:
                y = channel.track(net)
                for x in xs:
                    d.via1(x, y, net)
                    channel.reach(net, y, x)

    # capacitors over the bias and mirror, plates landed on the tracks below them
    base = middle.track("VDD") + 2.0
    ramp_landing = (34.5, cascode_top.track("ramp"))
    vbp_via = (36.9, middle.track("VBP"))
    vbpc_via = (60.9, middle.track("vbpc"))
    supply_landings = [(47.5, middle.track("VDD")), (71.5, middle.track("VDD"))]
    capacitor(d, 1.0, base, 31.6, 31.6, "ramp", "VSS",
              [(x, middle.track("VSS")) for x in (3.0, 11.0, 19.0, 27.0)], [ramp_landing])
    capacitor(d, 37.5, base, 20.0, 20.0, "VDD", "VBP", [vbp_via], [supply_landings[0]])
    capacitor(d, 61.5, base, 20.0, 20.0, "VDD", "vbpc", [vbpc_via], [supply_landings[1]])
    for (x, y), net, channel in ((ramp_landing, "ramp", cascode_top), (vbp_via, "VBP", middle),
                                 (vbpc_via, "vbpc", middle), (supply_landings[0], "VDD", middle),
                                 (supply_landings[1], "VDD", middle)):
        channel.reach(net, y, x)

    # ports at the edges
    ports = {"TEST_IFORCE": (middle, -10.0), "VBP": (middle, -10.0),
             "OSC": (middle, right + 4.0), "VREF": (middle, right + 4.0)}
    for net, (channel, x) in ports.items():
        y = channel.track(net)
        channel.reach(net, y, x)
        d.label("m2label", net, x, y)
    for net, xs in rails.items():
        d.label("m1label", net, xs[0], stack.top / 2)

    # inner nets that benches probe, named in the top cell so that a run on a
    # layout that no longer matches its schematic still finds them
    for net, name, channel in (("ramp", "ramp", middle), ("vr", "xbias_vr", low)):
        y = channel.track(net)
        d.label("m2label", name, channel.spans[(net, y)][0], y)

    for channel in channels:
        channel.draw(d)
        if args.name_nets:
            for (net, y), (x0, x1) in channel.spans.items():
                if net not in ports and net not in rails:
                    d.label("m2label", net, x0, y)
    d.short_guard()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    d.layout.write(args.out)


if __name__ == "__main__":
    main()
