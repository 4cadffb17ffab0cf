# Drawn core
import math
import os
import sys

import klayout.db as db

# Devices by instance name: kind, nets (drain, gate, source for a transistor, the two ends for a
# resistor, top and bottom plate for a capacitor) and sizes in um. nf is the number of drawn
# fingers. Every body is the substrate or the n-well at vdd.
LIMITER = {
    "xchain_p": dict(kind="pfet", nets=("chain", "chain", "vdd"), w=4, l=4, nf=1),
    "xchain_n": dict(kind="nfet", nets=("chain", "chain", "vss"), w=1, l=1, nf=1),
    "xsense_fet": dict(kind="nfet", nets=("mirror", "chain", "vss"), w=4, l=1, nf=1),
    "xmirror_in": dict(kind="pfet", nets=("mirror", "mirror", "vdd"), w=1, l=0.25, nf=1),
    "xdead": dict(kind="res", nets=("vdd", "mirror"), w=0.35, l=2007),
    "xmirror_out": dict(kind="pfet", nets=("gate", "mirror", "vdd"), w=60, l=0.25, nf=12),
    "xpulldown": dict(kind="res", nets=("gate", "vss"), w=0.35, l=47),
    "xshunt1": dict(kind="nfet", nets=("vdd", "gate", "vss"), w=3.5, l=0.15, nf=1),
    "xshunt2": dict(kind="nfet", nets=("vdd", "gate", "vss"), w=3.5, l=0.15, nf=1),
    "xshunt3": dict(kind="nfet", nets=("vdd", "gate", "vss"), w=3.5, l=0.15, nf=1),
    "xshunt4": dict(kind="nfet", nets=("vdd", "gate", "vss"), w=3.5, l=0.15, nf=1),
}

def pump(chain, k, coils):
    """The five natives and four pump caps of one bias chain; coils names each cap's coil terminal."""
    devices = {"xp%s%d%s" % (chain, k, s): dict(w=2, l=0.9, nf=1) for s in "abcde"}
    devices.update({"xcp%s%d%s" % (chain, k, s): dict(w=4, l=4, coil=coil) for s, coil in zip("abcd", coils)})
    return devices


# Rectifier devices by instance name. Each switch pair is drawn in rows of interleaved finger
# pairs (ABBA), so rows must divide nf / 2 into an even number. coil names the coil terminal
# on a pump capacitor's bottom plate.
RECTIFIER = {
    # cell 1
    "xcnp1": dict(w=32, l=32), "xcnn1": dict(w=32, l=32), "xcpp1": dict(w=52, l=52),
    "xcpn1": dict(w=52, l=52), "xcp1": dict(w=60, l=60), "xcn1": dict(w=60, l=60),
    "xrnp1": dict(w=0.35, l=200), "xrnn1": dict(w=0.35, l=200), "xrpp1": dict(w=0.35, l=200),
    "xrpn1": dict(w=0.35, l=200),
    "xmnp1": dict(w=50, l=0.15, nf=20, rows=1), "xmnn1": dict(w=50, l=0.15, nf=20, rows=1),
    "xmpp1": dict(w=150, l=0.15, nf=60, rows=3), "xmpn1": dict(w=150, l=0.15, nf=60, rows=3),
    "xcs1": dict(w=50, l=50),
    # cell 2
    "xcnp2": dict(w=32, l=32), "xcnn2": dict(w=32, l=32), "xcpp2": dict(w=52, l=52),
    "xcpn2": dict(w=52, l=52), "xcp2": dict(w=60, l=60), "xcn2": dict(w=60, l=60),
    "xrnp2": dict(w=0.35, l=200), "xrnn2": dict(w=0.35, l=200), "xrpp2": dict(w=0.35, l=200),
    "xrpn2": dict(w=0.35, l=200),
    "xmnp2": dict(w=50, l=0.15, nf=20, rows=1), "xmnn2": dict(w=50, l=0.15, nf=20, rows=1),
    "xmpp2": dict(w=150, l=0.15, nf=60, rows=3), "xmpn2": dict(w=150, l=0.15, nf=60, rows=3),
    "xcs2": dict(w=50, l=50),
    # cell 3
    "xcnp3": dict(w=32, l=32), "xcnn3": dict(w=32, l=32), "xcpp3": dict(w=52, l=52),
    "xcpn3": dict(w=52, l=52), "xcp3": dict(w=60, l=60), "xcn3": dict(w=60, l=60),
    "xrnp3": dict(w=0.35, l=200), "xrnn3": dict(w=0.35, l=200), "xrpp3": dict(w=0.35, l=200),
    "xrpn3": dict(w=0.35, l=200),
    "xmnp3": dict(w=50, l=0.15, nf=20, rows=1), "xmnn3": dict(w=50, l=0.15, nf=20, rows=1),
    "xmpp3": dict(w=150, l=0.15, nf=60, rows=3), "xmpn3": dict(w=150, l=0.15, nf=60, rows=3),
    "xcs3": dict(w=50, l=50),
    # bias of cell 1
    **pump("n", 1, "npnp"), **pump("p", 1, "pnpn"),
    "xqn1": dict(w=2.5, l=0.15, nf=1), "xqp1": dict(w=2.5, l=0.15, nf=1),
    "xcsn1": dict(w=5, l=5), "xcsp1": dict(w=5, l=5),
    # bias of cell 2
    **pump("n", 2, "pnpn"), **pump("p", 2, "npnp"),
    "xqn2": dict(w=2.5, l=0.15, nf=1), "xqp2": dict(w=2.5, l=0.15, nf=1),
    "xcsn2": dict(w=5, l=5), "xcsp2": dict(w=5, l=5),
    # bias of cell 3
    **pump("n", 3, "npnp"), **pump("p", 3, "pnpn"),
    "xqn3": dict(w=2.5, l=0.15, nf=1), "xqp3": dict(w=2.5, l=0.15, nf=1),
    "xcsn3": dict(w=5, l=5), "xcsp3": dict(w=5, l=5),
}


LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20), "lvid": (81, 60),
    "npc": (95, 20), "rpm": (86, 20),
}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
# via stacks: lower metal, cut, upper metal and the landing pad on each
STACK = [("li", "mcon", "m1", 0.23, 0.29), ("m1", "via1", "m2", 0.32, 0.32),
         ("m2", "via2", "m3", 0.40, 0.50), ("m3", "via3", "m4", 0.50, 0.50)]
METALS = ["li", "m1", "m2", "m3", "m4"]

SD = 0.29        # source and drain length
BAR = 0.36       # gate bar offset from the diffusion edge
EXIT = 0.8       # gate bar run past the end of a row


def grid(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))

    def cuts(self, layer, x0, y0, x1, y1, space=None):
        size, gap = CUTS[layer]
        gap = space or gap
        nx = max(1, int((x1 - x0 - size) / (size + gap) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + gap) + 1e-6) + 1)
        sx = x0 + (x1 - x0 - nx * size - (nx - 1) * gap) / 2
        sy = y0 + (y1 - y0 - ny * size - (ny - 1) * gap) / 2
        sx, sy = math.floor(sx * 200 + 1e-6) / 200, math.floor(sy * 200 + 1e-6) / 200
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + gap), sy + j * (size + gap)
                self.box(layer, x, y, x + size, y + size)

    def via(self, x, y, lower, upper):
        # draw the cuts from one metal up to another, centred on x, y
        start, stop = METALS.index(lower), METALS.index(upper)
        for low, cut, high, pad_low, pad_high in STACK[start:stop]:
            size = CUTS[cut][0]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(low, x - pad_low / 2, y - pad_low / 2, x + pad_low / 2, y + pad_low / 2)
            self.box(high, x - pad_high / 2, y - pad_high / 2, x + pad_high / 2, y + pad_high / 2)

    def label(self, layer, text, x0, y0, x1, y1):
        number = LAYERS[layer][0]
        self.box(layer, x0, y0, x1, y1)
        pin = self.layout.layer(number, 16)
        self.cell.shapes(pin).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))
        centre = db.Trans(grid((x0 + x1) / 2), grid((y0 + y1) / 2))
        for purpose in (5, 16):
            self.cell.shapes(self.layout.layer(number, purpose)).insert(db.Text(text, centre))

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


class Row:
    """One diffusion strip of fingers with its contacts, gate bars and m2 straps.

    The gate bars lie above ("top") and below ("bottom") the strip, the straps on m2 across it.
    """

    def __init__(self, canvas, x0, y0, w, l, sd, gates, bars, levels):
        self.canvas, self.x0, self.y0, self.w, self.l = canvas, x0, y0, w, l
        self.pitch = l + SD
        self.x1 = x0 + len(gates) * self.pitch + SD
        self.terminals = {}
        c = canvas

        # diffusion and gates
        c.box("diff", x0, y0, self.x1, y0 + w)
        side = {}
        for bar in bars:
            for g in bar["gates"]:
                side[g] = bar["side"]
        for g in range(len(gates)):
            gx = self.gate_x(g)
            low = y0 - (BAR + 0.33 if side.get(g) == "bottom" else 0.13)
            high = y0 + w + (BAR + 0.33 if side.get(g) == "top" else 0.13)
            c.box("poly", gx, low, gx + l, high)

        # source and drain contacts, m1 stripes to just past the diffusion
        for i, net in enumerate(sd):
            cx = self.sd_x(i)
            c.cuts("licon", cx - 0.085, y0 + 0.10, cx + 0.085, y0 + w - 0.10)
            top, bottom = self.stack_extent(y0 + 0.10, y0 + w - 0.10, "licon")
            c.box("li", cx - 0.085, bottom - 0.08, cx + 0.085, top + 0.08)
            c.cuts("mcon", cx - 0.085, bottom - 0.08, cx + 0.085, top + 0.08)
            c.box("m1", cx - 0.14, y0 - 0.05, cx + 0.14, y0 + w + 0.05)

        # gate bars: poly, licons, li, mcons and m1
        for bar in bars:
            xs = [self.gate_x(g) for g in bar["gates"]]
            yb = y0 + w + BAR if bar["side"] == "top" else y0 - BAR - 0.33
            licons = []
            for gx in xs:
                if l >= 0.27:
                    c.cuts("licon", gx + 0.05, yb + 0.08, gx + l - 0.05, yb + 0.25)
                    top, bottom = self.stack_extent(gx + 0.05, gx + l - 0.05, "licon")
                    licons.append((bottom, top))
                else:
                    mid = gx + l / 2
                    c.box("licon", mid - 0.085, yb + 0.08, mid + 0.085, yb + 0.25)
                    licons.append((mid - 0.085, mid + 0.085))
            c.box("poly", min(min(xs), licons[0][0] - 0.08), yb,
                  max(max(xs) + l, licons[-1][1] + 0.08), yb + 0.33)
            lx0 = min(a for a, _ in licons) - 0.08
            lx1 = max(b for _, b in licons) + 0.08
            if lx1 - lx0 < 0.4:
                lx0, lx1 = (lx0 + lx1) / 2 - 0.2, (lx0 + lx1) / 2 + 0.2
            c.box("npc", lx0 - 0.02, yb - 0.02, lx1 + 0.02, yb + 0.35)
            c.box("li", lx0, yb + 0.08, lx1, yb + 0.25)
            c.cuts("mcon", lx0 + 0.03, yb + 0.08, lx1 - 0.03, yb + 0.25)
            mx0, mx1 = lx0 - 0.08, lx1 + 0.08
            for i in bar.get("ties", ()):
                mx0, mx1 = min(mx0, self.sd_x(i) - 0.14), max(mx1, self.sd_x(i) + 0.14)
                if bar["side"] == "top":
                    c.box("m1", self.sd_x(i) - 0.14, y0 + w, self.sd_x(i) + 0.14, yb + 0.1)
                else:
                    c.box("m1", self.sd_x(i) - 0.14, yb + 0.2, self.sd_x(i) + 0.14, y0)
            exit_side = bar.get("exit")
            if exit_side == "left":
                mx0 = x0 - EXIT
            elif exit_side == "right":
                mx1 = self.x1 + EXIT
            c.box("m1", mx0, yb + 0.035, mx1, yb + 0.295)
            if exit_side:
                vx = mx0 + 0.16 if exit_side == "left" else mx1 - 0.16
                c.box("via1", vx - 0.075, yb + 0.09, vx + 0.075, yb + 0.24)
                c.box("m2", vx - 0.16, yb + 0.015, vx + 0.16, yb + 0.315)
                self.terminals.setdefault(bar["net"], []).append(
                    ((vx - 0.16, yb + 0.015, vx + 0.16, yb + 0.315), exit_side))

        # m2 straps, one level for each group of nets
        count = len(levels)
        height = min(0.5, w / count - 0.2)
        assert height >= 0.3, "too many strap levels for this width"
        for k, group in enumerate(levels):
            centre = snap(y0 + w * (k + 0.5) / count)
            ya, yb = centre - height / 2, centre + height / 2
            spans = []
            for net, exit_side in group:
                xs = [self.sd_x(i) for i, n in enumerate(sd) if n == net]
                for x in xs:
                    c.box("via1", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
                left, right = min(xs) - 0.2, max(xs) + 0.2
                if exit_side == "left":
                    left = x0 - EXIT
                elif exit_side == "right":
                    right = self.x1 + EXIT
                for a, b in spans:
                    assert right + 0.14 <= a or left >= b + 0.14, "straps overlap on one level"
                spans.append((left, right))
                c.box("m2", left, ya, right, yb)
                if exit_side:
                    self.terminals.setdefault(net, []).append(((left, ya, right, yb), exit_side))

    def gate_x(self, g):
        return self.x0 + SD + g * self.pitch

    def sd_x(self, i):
        return self.x0 + i * self.pitch + SD / 2

    @staticmethod
    def stack_extent(low, high, layer):
        size, gap = CUTS[layer]
        n = max(1, int((high - low - size) / (size + gap) + 1e-6) + 1)
        span = n * size + (n - 1) * gap
        start = math.floor((low + (high - low - span) / 2) * 200 + 1e-6) / 200
        return start + span, start

    def bounds(self):
        return (self.x0 - EXIT, self.y0 - BAR - 0.33, self.x1 + EXIT, self.y0 + self.w + BAR + 0.33)


def ring(canvas, x0, y0, x1, y1, kind, width=0.41):
    """Tap ring whose inner edge is the box x0, y0, x1, y1, with li and m1 over it."""
    c = canvas
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for i, (a, b, p, q) in enumerate(sides):
        c.box("tap", a, b, p, q)
        c.box("li", a, b, p, q)
        c.box("m1", a, b, p, q)
        c.box(implant, a - 0.13, b - 0.13, p + 0.13, q + 0.13)
        if i < 2:
            c.cuts("licon", a + 0.12, b + 0.12, p - 0.12, q - 0.12)
            c.cuts("mcon", a + 0.12, b + 0.12, p - 0.12, q - 0.12)
        else:
            c.cuts("licon", a + 0.12, b + 0.3, p - 0.12, q - 0.3)
            c.cuts("mcon", a + 0.12, b + 0.3, p - 0.12, q - 0.3)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


class Spines:
    """Vertical m3 lines, one a net, that the m2 and m4 exits of every block reach by vias."""

    def __init__(self, canvas, nets, x_inner, side="left", widths=None):
        self.canvas = canvas
        self.width = {net: (widths or {}).get(net, 0.5) for net in nets}
        self.x, cursor = {}, 0.0
        for net in nets:
            offset = cursor + self.width[net] / 2
            self.x[net] = snap(x_inner - offset if side == "left" else x_inner + offset)
            cursor += self.width[net] + 0.5
        self.extent = cursor
        self.span = {}

    def attach(self, net, rect, layer="m2"):
        x0, y0, x1, y1 = rect
        sx, y = self.x[net], snap((y0 + y1) / 2)
        height = max(0.3 if layer == "m2" else 0.5, y1 - y0)
        half = self.width[net] / 2
        self.canvas.box(layer, min(x0, sx - half), y - height / 2, max(x1, sx + half), y + height / 2)
        cut = "via2" if layer == "m2" else "via3"
        inset = 0.045 if layer == "m2" else 0.065
        self.canvas.cuts(cut, sx - half + 0.065, y - height / 2 + inset, sx + half - 0.065, y + height / 2 - inset)
        low, high = self.span.get(net, (y, y))
        reach = max(0.0, height / 2 - 0.3)
        self.span[net] = (min(low, y - reach), max(high, y + reach))

    def label(self, net):
        x, low, half = self.x[net], self.span[net][0], self.width[net] / 2
        self.canvas.label("m3", net, x - half, low - 0.3, x + half, low + 0.2)

    def draw(self):
        for net, (low, high) in self.span.items():
            x, half = self.x[net], self.width[net] / 2
            self.canvas.box("m3", x - half, low - 0.3, x + half, high + 0.3)


def resistor(canvas, x0, y0, w, length, segments, pitch=0.56):
    """res_high_po in straight pieces joined head to head by li; returns its two m1 pads."""
    c = canvas
    piece = length / segments
    head = 2.08
    for s in range(segments):
        x = x0 + s * pitch
        c.box("poly", x, y0 - head, x + w, y0 + piece + head)
        c.box("polyres", x, y0, x + w, y0 + piece)
        for ya, yb in ((y0 - 2.0, y0), (y0 + piece, y0 + piece + 2.0)):
            c.box("licon", x + (w - 0.19) / 2, ya, x + (w + 0.19) / 2, yb)
        c.box("li", x, y0 - head, x + w, y0 + 0.08)
        c.box("li", x, y0 + piece - 0.08, x + w, y0 + piece + head)
    for s in range(segments - 1):
        x = x0 + s * pitch
        ya, yb = (y0 + piece + 0.5, y0 + piece + head) if s % 2 == 0 else (y0 - head, y0 - 0.5)
        c.box("li", x, ya, x + pitch + w, yb)
    end = x0 + (segments - 1) * pitch
    # the implant and marker boxes are held to the 1.27 um minimum width of rpm
    left, right = x0 - 0.2, end + w + 0.2
    if right - left < 1.4:
        left, right = (left + right) / 2 - 0.7, (left + right) / 2 + 0.7
    for layer in ("rpm", "psdm", "npc"):
        c.box(layer, left, y0 - head - 0.2, right, y0 + piece + head + 0.2)
    # terminal pads on m1 over the outer part of each end head
    first = (x0 + w / 2, y0 - head + 0.5)
    ends_low = segments % 2 == 0
    last = (end + w / 2, y0 - head + 0.5) if ends_low else (end + w / 2, y0 + piece + head - 0.5)
    pads = []
    for x, y in (first, last):
        c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.box("m1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        pads.append((x, y))
    return pads, (left, y0 - head - 0.2, right, y0 + piece + head + 0.2)


def mim(canvas, x0, y0, w, l, plate=0.5):
    """cap_mim_m3_1 with its m3 bottom plate and m4 top plate; returns the bottom plate."""
    c = canvas
    c.box("capm", x0, y0, x0 + w, y0 + l)
    c.box("m3", x0 - plate, y0 - plate, x0 + w + plate, y0 + l + plate)
    c.box("m4", x0, y0, x0 + w, y0 + l)
    c.cuts("via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, space=0.6)
    return (x0 - plate, y0 - plate, x0 + w + plate, y0 + l + plate)


class Block:
    """Rows stacked upwards and centred inside a tap ring, with their implants and well.

    A p-channel block sits in its own n-well, and unless guard is off a p+ ring to the substrate
    goes round the well. marks lists layers drawn over the whole body (lvtn, or hvi, lvtn and lvid
    for natives).
    """

    CLEAR = 1.0

    def __init__(self, canvas, x, y, rows, kind, guard=True, marks=()):
        self.canvas = canvas
        c = canvas
        margin = 0.41 + self.CLEAR + EXIT
        if kind == "p" and guard:
            margin += 0.41 + 0.7 + 0.2
        widths = [len(r["gates"]) * (r["l"] + SD) + SD for r in rows]
        widest = max(widths)
        top = y + margin - EXIT + BAR + 0.33
        self.rows = []
        for spec, width in zip(rows, widths):
            spec = dict(spec)
            flavour = spec.pop("flavour", "")
            row = Row(c, snap(x + margin + (widest - width) / 2), top, **spec)
            if flavour == "lvt":
                b = row.bounds()
                c.box("lvtn", b[0] - 0.2, b[1] - 0.2, b[2] + 0.2, b[3] + 0.2)
            self.rows.append(row)
            top = row.bounds()[3] + 1.0 + BAR + 0.33
        bounds = [min(r.bounds()[0] for r in self.rows), min(r.bounds()[1] for r in self.rows),
                  max(r.bounds()[2] for r in self.rows), max(r.bounds()[3] for r in self.rows)]
        inner = (bounds[0] - self.CLEAR, bounds[1] - self.CLEAR, bounds[2] + self.CLEAR, bounds[3] + self.CLEAR)
        body = (inner[0] + 0.6, inner[1] + 0.6, inner[2] - 0.6, inner[3] - 0.6)
        for layer in marks:
            c.box(layer, *body)
        self.rails = []
        if kind == "n":
            c.box("nsdm", *body)
            outer = ring(c, *inner, "p")
            self.rails.append(("low", outer))
            self.well = None
        else:
            c.box("psdm", *body)
            outer = ring(c, *inner, "n")
            self.rails.append(("high", outer))
            self.well = (outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
            outer = self.well
            if guard:
                c.box("nwell", *self.well)
                outer = ring(c, self.well[0] - 0.7, self.well[1] - 0.7, self.well[2] + 0.7,
                             self.well[3] + 0.7, "p")
                self.rails.append(("substrate", outer))
        self.outer = outer
        self.terminals = {}
        for row in self.rows:
            for net, rects in row.terminals.items():
                self.terminals.setdefault(net, []).extend(rects)

    def rail_tap(self, which, side="left"):
        """m2 pad on one side of a ring, for its connection to a spine."""
        box = dict(self.rails)[which]
        x = box[0] + 0.205 if side == "left" else box[2] - 0.205
        y = box[1] + 0.41 + 0.35
        return pad_exit(self.canvas, x, y)


def pad_exit(canvas, x, y, drop=0.0, rise=0.0, via_only=False, layer="m2"):
    """Take an m1 pad at x, y, moved lower or higher on m1 if asked, onto an m2 or m4 pad."""
    c = canvas
    if drop:
        c.box("m1", x - 0.145, y - drop - 0.2, x + 0.145, y)
    if rise:
        c.box("m1", x - 0.145, y, x + 0.145, y + rise + 0.2)
    y = y - drop + rise
    if layer == "m4":
        c.via(x, y, "m1", "m4")
        return (x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return (x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def resistor_block(canvas, x, y, resistors, hook, layer="m2", flip=False):
    """Resistors side by side on the substrate inside one p+ ring, their ends taken to the spines.

    Ends further from the spines run lower (or higher) on m1 first, so every exit has its own
    track past the resistors nearer the spines. flip puts the spines on the right.
    """
    c = canvas
    clear = 1.5
    depth = 1.0 * 2 * len(resistors) + 1.0
    base = y + 0.41 + clear + depth + 2.08
    cursor = x + 0.41 + clear + 1.0
    placed, ceiling = [], base
    for name, d in resistors:
        ends, box = resistor(c, cursor, base, d["w"], d["l"], pieces(d["l"], d.get("piece", 50.0)))
        placed.append((d["nets"], ends))
        cursor = box[2] + 2.0
        ceiling = max(ceiling, box[3])
    if flip:
        placed.reverse()
    low_step, high_step = 0, 0
    top = max(p[1] for _, ends in placed for p in ends)
    for nets, ends in placed:
        for net, (px, py) in sorted(zip(nets, ends), key=lambda e: e[1][0], reverse=flip):
            if py < base:
                hook(net, pad_exit(c, px, py, drop=low_step * 1.0, layer=layer), layer)
                low_step += 1
            else:
                hook(net, pad_exit(c, px, py, rise=high_step * 1.0, layer=layer), layer)
                high_step += 1
    inner = (x + 0.41, y + 0.41, cursor - 2.0 + clear, max(ceiling, top + high_step * 1.0) + clear)
    return ring(c, *inner, "p")


def pieces(length, target):
    """Number of equal straight pieces near the target length, each a whole number of grid steps."""
    steps = int(round(length * 200))
    n = max(1, int(round(length / target)))
    while steps % n:
        n += 1
    return n


def transistor_rows(devices):
    """Group parallel transistors of one size into rows of fingers."""
    groups = {}
    for name, d in devices.items():
        key = (d["kind"], d["nets"], d["w"] / d["nf"], d["l"])
        groups.setdefault(key, 0)
        groups[key] += d["nf"]
    rows = {"n": [], "p": []}
    for (kind, (drain, gate, source), w, l), nf in groups.items():
        sd = [source if i % 2 == 0 else drain for i in range(nf + 1)]
        ties = [i for i in range(nf + 1) if sd[i] == gate]
        levels = [[(source, "left")]] if gate == drain else [[(source, "left")], [(drain, "left")]]
        rows[kind[0]].append(dict(w=w, l=l, sd=sd, gates=[gate] * nf, levels=levels,
                                  bars=[dict(side="top", net=gate, gates=range(nf), exit="left", ties=ties)],
                                  flavour="lvt" if kind.endswith("lvt") else ""))
    return rows


def draw_limiter(path):
    c = Canvas("limiter")
    table = LIMITER
    nets = ["vss", "vdd"] + sorted({n for d in table.values() for n in d["nets"]} - {"vss", "vdd"})
    spines = Spines(c, nets, 0.0)
    x = 2.5

    # transistors, the n-channel ones on the substrate and the p-channel ones in the n-well at vdd
    rows = transistor_rows({k: d for k, d in table.items() if d["kind"] in ("nfet", "pfet", "pfet_lvt")})
    nmos = Block(c, x, 0.0, rows["n"], "n")
    pmos = Block(c, x, nmos.outer[3] + 1.0, rows["p"], "p")
    for block in (nmos, pmos):
        for net, exits in block.terminals.items():
            for rect, side in exits:
                spines.attach(net, rect)
    spines.attach("vss", nmos.rail_tap("low"))
    spines.attach("vdd", pmos.rail_tap("high"))
    spines.attach("vss", pmos.rail_tap("substrate"))

    # resistors on the substrate, their ends run out to the spines
    resistors = [(k, d) for k, d in table.items() if d["kind"] == "res"]
    ring_box = resistor_block(c, x, pmos.outer[3] + 1.0, resistors, spines.attach)
    spines.attach("vss", pad_exit(c, ring_box[0] + 0.205, ring_box[1] + 0.76))

    # capacitors above, bottom plates on m2 and top plates on m4 to the spines
    top = ring_box[3] + 3.0
    for name, d in table.items():
        if d["kind"] != "mim":
            continue
        plate = mim(c, x + 3.0, top, d["w"], d["l"])
        upper, lower = d["nets"]
        tab_y = plate[1] + 1.0
        c.box("m3", plate[0] - 1.0, tab_y - 0.4, plate[0], tab_y + 0.4)
        c.box("via2", plate[0] - 0.6, tab_y - 0.1, plate[0] - 0.4, tab_y + 0.1)
        spines.attach(lower, (plate[0] - 0.7, tab_y - 0.2, plate[0] - 0.3, tab_y + 0.2))
        top_y = plate[3] - 2.0
        spines.attach(upper, (plate[0], top_y - 0.5, plate[0] + 1.0, top_y + 0.5), "m4")
        top = plate[3] + 3.0
    spines.draw()

    # ports on the spines
    for net in ("vdd", "vss"):
        spines.label(net)
    c.save(path)


RAILS = ["vss", "mid1", "mid2", "vdd"]
SWITCHES = {"n": (("xmnp", "in_p", "gn_n"), ("xmnn", "in_n", "gn_p")),
            "p": (("xmpp", "in_p", "gp_n"), ("xmpn", "in_n", "gp_p"))}


def switch_rows(table, k, kind, rail):
    """Rows of one switch pair: ABBA units, each two fingers round a shared drain."""
    (name_a, drain_a, gate_a), (name_b, drain_b, gate_b) = [
        (name + str(k), drain + str(k), gate + str(k)) for name, drain, gate in SWITCHES[kind]]
    a, b = table[name_a], table[name_b]
    assert all(a[key] == b[key] for key in ("w", "l", "nf", "rows")), "switch pair not matched"
    units = a["nf"] // 2 // a["rows"]
    assert units * 2 * a["rows"] == a["nf"] and units % 2 == 0, "fingers do not fill ABBA rows"
    sd, gates = [], []
    for unit in "ABBA" * (units // 2):
        sd += [rail, drain_a if unit == "A" else drain_b]
        gates += [gate_a if unit == "A" else gate_b] * 2
    sd.append(rail)
    row = dict(w=snap(a["w"] / a["nf"]), l=a["l"], sd=sd, gates=gates,
               levels=[[(drain_a, "left")], [(rail, "left")], [(drain_b, "right")]],
               bars=[dict(side="top", net=gate_a, exit="right",
                          gates=[i for i, g in enumerate(gates) if g == gate_a]),
                     dict(side="bottom", net=gate_b, exit="left",
                          gates=[i for i, g in enumerate(gates) if g == gate_b])])
    return [row] * a["rows"]


def replica_row(table, name, drain, rail):
    """Diode-connected fingers, their gates tied to the drains and each strap leaving on its own side."""
    d = table[name]
    fingers = d["nf"]
    sd = [rail if i % 2 == 0 else drain for i in range(fingers + 1)]
    return dict(w=snap(d["w"] / fingers), l=d["l"], sd=sd, gates=[drain] * fingers,
                levels=[[(rail, "left")], [(drain, "right")]],
                bars=[dict(side="top", net=drain, gates=range(fingers), ties=[i for i, n in enumerate(sd) if n == drain])])


def share_levels(straps, sd, pitch):
    """Put straps, taken in order along the row, on as few levels as the m2 spacing allows."""
    def apart(left, right):
        return (right[0] - left[1]) * pitch - 0.4 >= 0.14

    levels = []
    for net, side in straps:
        places = [i for i, n in enumerate(sd) if n == net]
        span = (min(places), max(places))
        for level in levels:
            if all(side != other_side and (apart(span, other) if side == "left" else apart(other, span))
                   for _, other_side, other in level):
                level.append((net, side, span))
                break
        else:
            levels.append([(net, side, span)])
    return [[(net, side) for net, side, _ in level] for level in levels]


def pump_rows(table, k, low, high):
    """The two native diode chains of cell k, each gate tied to the diffusion on its left."""
    rows = []
    side = {"p": "left", "n": "right"}
    for chain in "np":
        nodes = ["pump%s%d_%d" % (chain, k, i) for i in range(1, 5)]
        caps = ["xcp%s%d%s" % (chain, k, s) for s in "abcd"]
        if chain == "n":
            nets = [low] + nodes + ["bn%d" % k]
        else:
            nets = ["bp%d" % k] + nodes[::-1] + [high]
            caps = caps[::-1]
        sizes = [table["xp%s%d%s" % (chain, k, s)] for s in "abcde"]
        assert len({(d["w"], d["l"], d["nf"]) for d in sizes}) == 1 and sizes[0]["nf"] == 1
        gates = len(sizes)
        bars = [dict(side="top" if g % 2 == 0 else "bottom", net=nets[g], gates=[g], ties=[g])
                for g in range(gates)]
        straps = ([(nets[0], "left")] + [(node, side[table[cap]["coil"]]) for node, cap in zip(nets[1:-1], caps)]
                  + [(nets[-1], "right")])
        rows.append(dict(w=sizes[0]["w"], l=sizes[0]["l"], sd=nets, gates=nets[:gates], bars=bars,
                         levels=share_levels(straps, nets, sizes[0]["l"] + SD)))
    return rows


def resistor_width(resistors):
    total = 0.41 + 1.5 + 1.0
    for name, d in resistors:
        n = pieces(d["l"], d.get("piece", 40.0))
        total += max(1.4, (n - 1) * 0.56 + d["w"] + 0.4) + 2.0
    return total - 2.0 + 1.5 + 0.41


class CapRow:
    """Capacitors in a row running outwards from x_inner, bottom-aligned at y.

    Each cap is (name, w, l, top net, bottom net); caps on a coil share one bottom plate, joined
    along the bottom. tabs lists where each plate leaves downwards for the channel.
    """

    def __init__(self, canvas, caps, x_inner, y, direction):
        c = canvas
        self.tabs, self.coil_plates = [], []
        cursor, previous = x_inner, None
        for name, w, l, top, bottom in caps:
            coil = bottom.startswith("coil")
            cursor += direction * 3.0
            x0, x1 = sorted((cursor, cursor + direction * w))
            plate = mim(c, x0, y, w, l)
            if coil and previous == bottom:
                c.box("m3", x0 - 3.0 if direction > 0 else x1, y - 0.5, x0 if direction > 0 else x1 + 3.0, y + 4.5)
            if coil:
                self.coil_plates.append(plate)
            inner = x1 if direction < 0 else x0
            width = track(top)
            tab = (inner + direction * (width / 2 + 0.3), width, top, "m4", y)
            self.tabs.append(tab)
            if not coil:
                outer = plate[0] if direction < 0 else plate[2]
                self.tabs.append((outer - direction * 0.5, 1.0, bottom, "m3", plate[1]))
            cursor += direction * w
            previous = bottom


TRACK = {"in_p": 3.0, "in_n": 3.0, "gn_p": 1.0, "gn_n": 1.0, "gp_p": 1.0, "gp_n": 1.0, "pump": 0.4}


def track(net):
    return TRACK.get(net[:-1], TRACK.get(net[:4], 0.6))


def channel(canvas, rows, top, hook):
    """Tracks on m4 from the plates' tabs down to levels under the caps, then in to the spines.

    The tab nearest the centre takes the highest level, so no tab crosses another's track.
    Returns the lowest y used.
    """
    c = canvas
    tabs = sorted(((abs(t[0]), side, t) for side, row in rows for t in row.tabs), key=lambda e: e[0])
    levels = {}
    for side in ("left", "right"):
        y = top
        for _, _, (x, width, net, layer, start) in [e for e in tabs if e[1] == side]:
            y_high = snap(y)
            y_low = snap(y - width)
            if layer == "m4":
                c.box("m4", x - width / 2, y_low, x + width / 2, start)
            else:
                c.box("m3", x - width / 2, y_low, x + width / 2, start)
                c.cuts("via3", x - width / 2 + 0.09, y_low + 0.09, x + width / 2 - 0.09, y_high - 0.09)
                c.box("m4", x - width / 2, y_low, x + width / 2, y_high)
            hook(side, net, (x - width / 2, y_low, x + width / 2, y_high), "m4")
            y = y_low - 0.6
        levels[side] = y
    return min(levels.values())


def shield(canvas, plates, width=2.5, gap=0.5):
    """m1 strips under a group of coil plates, joined by a p+ tap ring round them.

    The plates' capacitance then ends on metal tied to the substrate all round, rather than on the
    substrate under them, whose resistance at the carrier would dissipate in series with it.
    """
    c = canvas
    x0, y0 = min(p[0] for p in plates) - 0.8, min(p[1] for p in plates) - 0.8
    x1, y1 = max(p[2] for p in plates) + 0.8, max(p[3] for p in plates) + 0.8
    count = int((x1 - x0 + gap) / (width + gap))
    pitch = snap((x1 - x0 + gap) / count)
    for i in range(count):
        left = snap(x0 + i * pitch)
        right = x1 if i == count - 1 else snap(left + pitch - gap)
        c.box("m1", left, y0, right, y1)
    return ring(c, x0, y0, x1, y1, "p")


def draw_rectifier(path):
    c = Canvas("rectifier")
    t = RECTIFIER

    # draw each cell's centre column, once at x = 0 to measure it and then centred
    def centre(k, y, canvas, shift=(0.0, 0.0, 0.0)):
        low, high = RAILS[k - 1], RAILS[k]
        natives = Block(canvas, shift[0], y, pump_rows(t, k, low, high), "n", marks=("hvi", "lvtn", "lvid"))
        y = natives.outer[3] + (1.0 if k == 1 else 3.6)
        nmos_rows = switch_rows(t, k, "n", low) + [replica_row(t, "xqn%d" % k, "bn%d" % k, low)]
        nmos = Block(canvas, shift[1], y, nmos_rows, "n", marks=("lvtn",))
        pmos_rows = switch_rows(t, k, "p", high) + [replica_row(t, "xqp%d" % k, "bp%d" % k, high)]
        pmos = Block(canvas, shift[2], nmos.outer[3] + (1.0 if k == 1 else 1.5), pmos_rows, "p", guard=(k == 1))
        blocks = [natives, nmos, pmos]
        outer = None
        if k > 1:
            box = (min(nmos.outer[0], pmos.outer[0]) - 2.0, nmos.outer[1] - 2.0,
                   max(nmos.outer[2], pmos.outer[2]) + 2.0, pmos.outer[3] + 2.0)
            canvas.box("dnwell", *box)
            well = db.Region(db.Box(grid(box[0] - 0.5), grid(box[1] - 0.5), grid(box[2] + 0.5), grid(box[3] + 0.5)))
            hole = db.Region(db.Box(grid(nmos.outer[0] - 0.5), grid(nmos.outer[1] - 0.5),
                                    grid(nmos.outer[2] + 0.5), grid(nmos.outer[3] + 0.5)))
            canvas.cell.shapes(canvas.index["nwell"]).insert(well - hole)
            outer = ring(canvas, box[0] - 1.2, box[1] - 1.2, box[2] + 1.2, box[3] + 1.2, "p")
        return blocks, outer

    trial = Canvas("trial")
    shifts, half = {}, 0.0
    for k in (1, 2, 3):
        blocks, outer = centre(k, 0.0, trial)
        shifts[k] = [-snap(b.outer[2] / 2) for b in blocks]
        half = max([half] + [b.outer[2] / 2 for b in blocks] + ([(outer[2] - outer[0]) / 2] if outer else []))
    inner = snap(half + 2.0)

    rails = {"left": Spines(c, RAILS, -inner, "left", {n: 1.0 for n in RAILS}),
             "right": Spines(c, RAILS, inner, "right", {n: 1.0 for n in RAILS})}
    bank = inner + rails["left"].extent
    res_w = resistor_width([("x", t["xrnp1"]), ("y", t["xrpp1"])])

    y = 0.0
    plates = {"left": [], "right": []}
    for k in (1, 2, 3):
        low, high = RAILS[k - 1], RAILS[k]
        side_of = {"p": "left", "n": "right"}
        pump = {"left": [], "right": []}
        for chain in "np":
            for node, letter in enumerate("abcd", 1):
                cap = "xcp%s%d%s" % (chain, k, letter)
                pump[side_of[t[cap]["coil"]]].append((cap, "pump%s%d_%d" % (chain, k, node)))
        nets = {"left": ["in_p%d" % k, "gn_p%d" % k, "gp_p%d" % k, "bn%d" % k, "bp%d" % k]
                        + [net for _, net in pump["left"]],
                "right": ["in_n%d" % k, "gn_n%d" % k, "gp_n%d" % k, "bn%d" % k, "bp%d" % k]
                         + [net for _, net in pump["right"]]}
        local = {side: Spines(c, nets[side], -bank if side == "left" else bank, side,
                              {"in_p%d" % k: 2.0, "in_n%d" % k: 2.0}) for side in nets}

        def hook(side, net, rect, layer="m2"):
            (rails if net in RAILS else local)[side].attach(net, rect, layer)

        # capacitor rows and their channel
        edge = bank + local["left"].extent + 1.5 + res_w + 3.0
        # Order the caps by how much a long track would load them: the small hold and pump caps go
        # nearest the centre, the input couplers furthest out.
        caps = {"left": [("xcsn%d" % k, "bn%d" % k, low)] + [(cap, net, "coil_p") for cap, net in pump["left"]]
                        + [("xcnp%d" % k, "gn_p%d" % k, "coil_p"), ("xcpp%d" % k, "gp_p%d" % k, "coil_p"),
                           ("xcp%d" % k, "in_p%d" % k, "coil_p")],
                "right": [("xcsp%d" % k, high, "bp%d" % k)] + [(cap, net, "coil_n") for cap, net in pump["right"]]
                         + [("xcnn%d" % k, "gn_n%d" % k, "coil_n"), ("xcpn%d" % k, "gp_n%d" % k, "coil_n"),
                            ("xcn%d" % k, "in_n%d" % k, "coil_n")]}
        # channel height: the tracks of the fuller side and four bridges, with their spacing
        height = max(sum(track(top) + 0.6 + (0.0 if bottom.startswith("coil") else 1.0 + 0.6)
                         for _, top, bottom in caps[side]) for side in caps) + 4 * (1.0 + 0.6) + 3.0
        cap_y = snap(y + height + 1.5)
        rows = []
        for side, direction in (("left", -1), ("right", 1)):
            spec = [(name, t[name]["w"], t[name]["l"], top, bottom) for name, top, bottom in caps[side]]
            row = CapRow(c, spec, direction * edge, cap_y, direction)
            plates[side].extend(row.coil_plates)
            rows.append((side, row))

            # ground shield under the coil plates
            shield(c, row.coil_plates)
        floor = channel(c, rows, cap_y - 1.0, hook)

        # bridges across the centre, under the tracks
        for net in (low, high, "bn%d" % k, "bp%d" % k):
            floor -= 1.0
            xl, xr = rails["left"].x.get(net, local["left"].x.get(net)), rails["right"].x.get(net, local["right"].x.get(net))
            hook("left", net, (xl, floor, xr, floor + 1.0), "m4")
            hook("right", net, (xl, floor, xr, floor + 1.0), "m4")
            floor -= 0.6
        assert floor >= y, "channel overflows its band"

        # centre column
        blocks, outer = centre(k, cap_y, c, shifts[k])
        top = max(b.outer[3] for b in blocks)
        for block in blocks:
            for net, exits in block.terminals.items():
                for rect, side in exits:
                    hook(side, net, rect)
        natives, nmos, pmos = blocks
        hook("left", "vss", natives.rail_tap("low"))
        hook("left", low, nmos.rail_tap("low"))
        hook("left", high, pmos.rail_tap("high"))
        if k == 1:
            hook("left", "vss", pmos.rail_tap("substrate"))
        else:
            hook("left", "vss", pad_exit(c, outer[0] + 0.205, outer[1] + 0.76))
            top = max(top, outer[3])

        # bias resistors beside the spines
        for side, pair in (("left", ("xrnp%d" % k, "xrpp%d" % k)), ("right", ("xrnn%d" % k, "xrpn%d" % k))):
            suffix = "p" if side == "left" else "n"
            resistors = [(pair[0], dict(t[pair[0]], nets=("gn_%s%d" % (suffix, k), "bn%d" % k), piece=40.0)),
                         (pair[1], dict(t[pair[1]], nets=("gp_%s%d" % (suffix, k), "bp%d" % k), piece=40.0))]
            x0 = -(bank + local["left"].extent + 1.5 + res_w) if side == "left" else bank + local["right"].extent + 1.5
            box = resistor_block(c, x0, cap_y, resistors, lambda net, rect, layer, s=side: hook(s, net, rect, layer),
                                 layer="m4", flip=(side == "left"))
            hook(side, "vss", pad_exit(c, box[0] + 0.205 if side == "right" else box[2] - 0.205, box[1] + 0.76,
                                       layer="m4"), "m4")
            top = max(top, box[3])
        for bank_side in local.values():
            bank_side.draw()
        tallest = max(t[name]["l"] for side in caps for name, _, _ in caps[side])
        y = snap(max(top, cap_y + tallest + 0.5) + 3.0)

    # coil plates joined along the outer edge
    for side, name in (("left", "coil_p"), ("right", "coil_n")):
        outermost = min(p[0] for p in plates[side]) if side == "left" else max(p[2] for p in plates[side])
        x0, x1 = (outermost, outermost + 2.0) if side == "left" else (outermost - 2.0, outermost)
        low = min(p[1] for p in plates[side])
        high = max(p[1] for p in plates[side]) + 5.0
        c.box("m3", x0, low, x1, high)
        c.label("m3", name, x0, low, x1, low + 1.0)

    # storage capacitors above the cells
    rows = []
    cap_y = snap(y + 12.0)
    for side, direction, names in (("left", -1, [("xcs1", "mid1", "vss"), ("xcs2", "mid2", "mid1")]),
                                   ("right", 1, [("xcs3", "vdd", "mid2")])):
        spec = [(name, t[name]["w"], t[name]["l"], top, bottom) for name, top, bottom in names]
        rows.append((side, CapRow(c, spec, direction * 1.5, cap_y, direction)))
    floor = channel(c, rows, cap_y - 2.5, lambda side, net, rect, layer: rails[side].attach(net, rect, layer))
    assert floor >= y

    for side in rails.values():
        side.draw()
    for net in RAILS:
        rails["left"].label(net)
    c.save(path)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    print("layout: drawing limiter")
    draw_limiter(os.path.join(folder, "limiter.gds"))
    print("layout: drawing rectifier")
    draw_rectifier(os.path.join(folder, "rectifier.gds"))


if __name__ == "__main__":
    main()
