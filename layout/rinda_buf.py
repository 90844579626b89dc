import os
import sys

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

SD = 0.29           # source/drain column between gates
GATE_DROP = 0.6     # gap from the diffusion to the gate's own drop
STRIP = 0.29        # vertical met1 strip
TRACK = 0.3         # horizontal met2 track
TRACK_PITCH = 0.7
TRUNK = 0.4         # vertical met3 trunk of the spine
TRUNK_PITCH = 0.9
DROP3 = 0.36        # met3 drop of a flipped row


def snap(v):
    return round(v * 200) / 200


def nm(v):
    return int(round(snap(v) * 1000))


class Canvas:
    """Shapes in local coordinates, placed at (x0, y0) and mirrored in y when flip."""

    def __init__(self, layout, cell, x0=0.0, y0=0.0, flip=False):
        self.layout = layout
        self.cell = cell
        self.x0 = x0
        self.y0 = y0
        self.flip = flip

    def at(self, x0, y0, flip=False):
        return Canvas(self.layout, self.cell, snap(x0), snap(y0), flip)

    def point(self, x, y):
        return self.x0 + x, self.y0 + (-y if self.flip else y)

    def box(self, layer, x1, y1, x2, y2):
        ax, ay = self.point(x1, y1)
        bx, by = self.point(x2, y2)
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(ax, bx)), nm(min(ay, by)), nm(max(ax, bx)), nm(max(ay, by))))

    def label(self, layer, x, y, text):
        ax, ay = self.point(x, y)
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(ax), nm(ay))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside a rectangle."""
        pitch = size + space
        nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
        sx = snap(x1 + (x2 - x1 - (nx * pitch - space)) / 2)
        sy = snap(y1 + (y2 - y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x = snap(sx + i * pitch)
                y = snap(sy + j * pitch)
                self.box(layer, x, y, x + size, y + size)


# cut sizes and spacings
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
       "via2": (0.2, 0.2), "via3": (0.2, 0.2)}


def cuts(canvas, layer, x1, y1, x2, y2):
    size, space = CUT[layer]
    canvas.cuts(layer, x1, y1, x2, y2, size, space)


class Terminal:
    """A vertical strip of one net: its centre and the local y where it begins."""

    def __init__(self, x, net, start):
        self.x = x
        self.net = net
        self.start = start


def mos(canvas, x, kind, w, l, nf, drain, gate, source):
    """Multi-finger 5 V MOS with its diffusion at local (x, 0); returns terminals and
    its width.  Columns alternate source and drain, starting with the source; the gates
    join in a poly bar above the diffusion whose li runs out to the gate's own strip."""
    x = snap(x)
    implant = "nsdm" if kind == "n" else "psdm"
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    c = canvas
    c.box("diff", x, 0, x + width, w)
    c.box(implant, x - 0.125, -0.125, x + width + 0.125, w + 0.125)
    terminals = []

    for i in range(nf + 1):
        cx = x + SD / 2 + i * pitch
        count = max(1, int((w - 0.24 + 0.17) / 0.34 + 1e-6))
        span = count * 0.34 - 0.17
        y1 = snap((w - span) / 2)
        for k in range(count):
            yy = snap(y1 + k * 0.34)
            c.box("licon", cx - 0.085, yy, cx + 0.085, yy + 0.17)
        ly1 = max(0.0, y1 - 0.08)
        ly2 = min(w, y1 + span + 0.08)
        c.box("li", cx - 0.085, ly1, cx + 0.085, ly2)
        cuts(c, "mcon", cx - 0.085, ly1, cx + 0.085, ly2)
        net = source if i % 2 == 0 else drain
        terminals.append(Terminal(cx, net, ly1))

    for i in range(nf):
        gx = x + SD + i * pitch
        c.box("poly", gx, -0.13, gx + l, w + 0.5)
    bar1 = x + SD
    bar2 = x + SD + (nf - 1) * pitch + l
    c.box("poly", bar1, w + 0.17, bar2, w + 0.5)
    c.box("npc", bar1 - 0.1, w + 0.15, bar2 + 0.1, w + 0.52)
    count = max(1, int((bar2 - bar1 - 0.1 + 0.17) / 0.34 + 1e-6))
    span = count * 0.34 - 0.17
    lx = snap(bar1 + (bar2 - bar1 - span) / 2)
    for k in range(count):
        xx = snap(lx + k * 0.34)
        c.box("licon", xx, w + 0.25, xx + 0.17, w + 0.42)
    drop = x + width + GATE_DROP + STRIP / 2
    c.box("li", lx - 0.08, w + 0.25, drop + 0.085, w + 0.42)
    c.box("mcon", drop - 0.085, w + 0.25, drop + 0.085, w + 0.42)
    terminals.append(Terminal(drop, gate, w + 0.19))
    return terminals, width + GATE_DROP + STRIP + 0.125


def resistor(canvas, x, w, l, a, b):
    """res_high_po with its body along x at local (x, 0): two heads with a 0.19 x 2.0
    contact each; returns terminals and its length."""
    x = snap(x)
    head = 2.08
    total = l + 2 * head
    c = canvas
    c.box("poly", x, 0, x + total, w)
    c.box("polyres", x + head, 0, x + head + l, w)
    c.box("rpm", x - 0.2, -0.2, x + total + 0.2, w + 0.2)
    c.box("psdm", x - 0.11, -0.11, x + total + 0.11, w + 0.11)
    c.box("npc", x - 0.095, -0.095, x + total + 0.095, w + 0.095)
    terminals = []
    for x1, net in ((x, a), (x + head + l, b)):
        c.box("licon", x1 + 0.08 if x1 == x else x1, w / 2 - 0.095,
              x1 + 2.0 + (0.08 if x1 == x else 0), w / 2 + 0.095)
        c.box("li", x1, 0, x1 + head, w)
        cuts(c, "mcon", x1 + 0.1, 0.05, x1 + head - 0.1, w - 0.05)
        c.box("met1", x1 + 0.05, 0.0, x1 + head - 0.05, w)
        terminals.append(Terminal(x1 + head / 2, net, 0.0))
    return terminals, total


def ring(canvas, x1, y1, x2, y2, kind):
    """Tap ring of width 0.29 with its inner edge on the rectangle; li only, so strips
    cross it on met1.  kind 'p' is a p+ ring (substrate), 'n' an n+ ring (well)."""
    c = canvas
    t = 0.29
    implant = "psdm" if kind == "p" else "nsdm"
    for bx1, by1, bx2, by2 in ((x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
                               (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)):
        c.box("tap", bx1, by1, bx2, by2)
        if bx2 - bx1 > by2 - by1:
            c.box("li", bx1 + 0.06, by1 + 0.06, bx2 - 0.06, by2 - 0.06)
        else:
            c.box("li", bx1 + 0.06, y1 - t + 0.06, bx2 - 0.06, y2 + t - 0.06)
        c.box(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        if bx2 - bx1 > by2 - by1:
            cuts(c, "licon", bx1 + 0.2, by1 + 0.06, bx2 - 0.2, by2 - 0.06)
        else:
            cuts(c, "licon", bx1 + 0.06, by1 + 0.2, bx2 - 0.06, by2 - 0.2)


class Group:
    """Devices side by side inside one tap ring; kind 'n' (p+ ring on the substrate),
    'p' (n-well with an n+ ring on its own net) or 'r' (poly resistors, p+ ring)."""

    def __init__(self, kind, net, items):
        self.kind = kind
        self.net = net
        self.items = items


def draw_group(canvas, x, group):
    """Draws a group with its diffusion bottom at local y = 0 from local x; returns its
    terminals, its right edge and the top of its ring."""
    c = canvas
    margin = 0.8 if group.kind == "r" else 0.45
    # a well's ring hugs its devices above and below, so the well and its junction stay small
    low = 0.3 if group.kind == "p" else margin
    well = 0.62 if group.kind == "p" else 0.0
    left = x + well + 0.29 + margin
    cursor = left
    terminals = []
    height = 0.0
    diffs = []
    for item in group.items:
        if item[0] == "gap":
            cursor += item[1]
            continue
        if item[0] == "res":
            _, w, l, a, b = item
            found, width = resistor(c, cursor, w, l, a, b)
            height = max(height, w)
        else:
            kind = "n" if group.kind == "n" else "p"
            _, w, l, nf, drain, gate, source = item
            found, width = mos(c, cursor, kind, w, l, nf, drain, gate, source)
            diffs.append((cursor, cursor + nf * l + (nf + 1) * SD))
            height = max(height, w + 0.52)
        terminals += found
        cursor = snap(cursor + width + 0.5)
    right = cursor - 0.5 + margin
    top = height + (0.8 if group.kind == "r" else 0.3)
    ring(c, left - margin, -low, right, top, "p" if group.kind != "p" else "n")
    # ring tie at its top left corner
    tie = left - margin - 0.145
    c.box("mcon", tie - 0.085, top + 0.06, tie + 0.085, top + 0.23)
    terminals.append(Terminal(tie, group.net, top))
    if group.kind == "p":
        c.box("nwell", left - margin - 0.62, -low - 0.62, right + 0.62, top + 0.62)
    if group.kind == "n" and diffs:
        c.box("hvntm", diffs[0][0] - 0.185, -0.185, diffs[-1][1] + 0.185, height - 0.52 + 0.185)
    return terminals, right + 0.29 + well, top + 0.29


class Band:
    """A bottom row whose strips rise into a channel of met2 tracks, and a top row
    mirrored above it whose strips come down on met3 (or a row of MIM capacitors)."""

    def __init__(self, bottom, top=(), tracks=(), mims=None):
        self.bottom = bottom
        self.top = top
        self.tracks = tracks
        self.mims = mims


def dry_run(group):
    scratch = db.Layout()
    found, _, top = draw_group(Canvas(scratch, scratch.create_cell("scratch")), 0.0, group)
    return found, top


def build(layout, cell, bands, spine, ports, label_all=False):
    c = Canvas(layout, cell)
    trunks = {net: i * TRUNK_PITCH for i, net in enumerate(spine)}
    rows_x = len(spine) * TRUNK_PITCH + 1.5
    levels = {}
    labelled = set()
    depth = 0.8 + 0.29 + 0.62
    y = 2.0
    right_edge = rows_x

    seen = {}
    for index, band in enumerate(bands):
        groups = list(band.bottom) + list(band.top)
        for net in {t.net for g in groups for t in dry_run(g)[0]}:
            seen.setdefault(net, set()).add(index)
        if band.mims:
            for _, net in band.mims.terminals():
                seen.setdefault(net, set()).add(index)
    stray = [net for net, where in seen.items() if len(where) > 1 and net not in trunks]
    if stray:
        raise SystemExit("nets in more than one band need a trunk: " + " ".join(sorted(stray)))

    for band in bands:
        # bottom row
        base = y + depth
        rising = []
        x = rows_x
        exit_y = base
        for group in band.bottom:
            found, x, top = draw_group(c.at(0, base), x, group)
            x += 2.2
            exit_y = max(exit_y, base + top + 0.62)
            rising += [(t, base + t.start) for t in found]
        right_edge = max(right_edge, x)

        # tracks: the hand-chosen order first, then any other net of the band
        names = [t.net for t, _ in rising]
        tops = [dry_run(g) for g in band.top]
        for found, _ in tops:
            names += [t.net for t in found]
        if band.mims:
            names += [net for _, net in band.mims.terminals()]
        order = list(band.tracks) + [n for n in dict.fromkeys(names) if n not in band.tracks]
        channel = exit_y + 0.3
        ys = {net: channel + 0.35 + i * TRACK_PITCH for i, net in enumerate(order)}
        pad_y = channel + len(order) * TRACK_PITCH + 0.4
        xs = {net: [] for net in order}

        for t, start in rising:
            ty = ys[t.net]
            c.box("met1", t.x - STRIP / 2, start, t.x + STRIP / 2, ty + 0.2)
            c.box("via1", t.x - 0.075, ty - 0.075, t.x + 0.075, ty + 0.075)
            xs[t.net].append(t.x)

        y = pad_y + 1.0
        if band.top:
            origin = pad_y + 0.4 + max(top for _, top in tops) + 0.62
            x = rows_x
            for group in band.top:
                found, x, _ = draw_group(c.at(0, origin, True), x, group)
                x += 2.2
                for t in found:
                    ty = ys[t.net]
                    c.box("met1", t.x - STRIP / 2, pad_y - 0.2, t.x + STRIP / 2, origin - t.start)
                    c.box("via1", t.x - 0.075, pad_y - 0.075, t.x + 0.075, pad_y + 0.075)
                    c.box("met2", t.x - 0.2, pad_y - 0.2, t.x + 0.2, pad_y + 0.2)
                    c.box("via2", t.x - 0.1, pad_y - 0.1, t.x + 0.1, pad_y + 0.1)
                    c.box("met3", t.x - DROP3 / 2, ty - 0.2, t.x + DROP3 / 2, pad_y + 0.2)
                    c.box("via2", t.x - 0.1, ty - 0.1, t.x + 0.1, ty + 0.1)
                    xs[t.net].append(t.x)
            right_edge = max(right_edge, x)
            y = origin + depth
        if band.mims:
            for x, net, start in band.mims.draw(c, rows_x, pad_y):
                ty = ys[net]
                c.box("met3", x - DROP3 / 2, ty - 0.2, x + DROP3 / 2, start)
                c.box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
                xs[net].append(x)
            y = band.mims.top
            right_edge = max(right_edge, band.mims.right)
        y += 2.5

        for net in order:
            points = list(xs[net])
            if not points:
                continue
            if net in trunks:
                points.append(trunks[net])
                c.box("via2", trunks[net] - 0.1, ys[net] - 0.1, trunks[net] + 0.1, ys[net] + 0.1)
                levels.setdefault(net, []).append(ys[net])
            c.box("met2", min(points) - 0.2, ys[net] - TRACK / 2, max(points) + 0.2, ys[net] + TRACK / 2)
            if (net in ports or label_all) and net not in trunks and net not in labelled:
                c.label("met2", min(points) + 0.1, ys[net], net)
                labelled.add(net)

    for net, x in trunks.items():
        if net not in levels:
            continue
        c.box("met3", x - TRUNK / 2, min(levels[net]) - 0.3, x + TRUNK / 2, max(levels[net]) + 0.3)
        if net in ports or label_all:
            c.label("met3", x, min(levels[net]), net)
            labelled.add(net)
    missing = [p for p in ports if p not in labelled]
    if missing:
        raise SystemExit("ports without a track: " + " ".join(missing))
    return right_edge, y


class Mims:
    """MIM capacitors side by side: met3 bottom plates drop to their tracks, the met4
    top plates join over the gaps and drop once through a via3 pad between them."""

    def __init__(self, top_net, bottoms, w, l, gap=4.0):
        self.top_net = top_net
        self.bottoms = bottoms
        self.w = w
        self.l = l
        self.gap = gap
        self.top = 0.0
        self.right = 0.0

    def xs(self, x0):
        plates = [x0 + i * (self.w + self.gap) for i in range(len(self.bottoms))]
        return plates, plates[0] + self.w + self.gap / 2

    def terminals(self):
        plates, tie = self.xs(0.0)
        return [(p + 1.0, net) for p, net in zip(plates, self.bottoms)] + [(tie, self.top_net)]

    def draw(self, c, x0, pad_y):
        plates, tie = self.xs(x0)
        base = pad_y + 2.0
        found = []
        for p, net in zip(plates, self.bottoms):
            c.box("capm", p, base, p + self.w, base + self.l)
            c.box("met3", p - 0.2, base - 1.6, p + self.w + 0.2, base + self.l + 0.2)
            c.box("met4", p + 0.2, base + 0.2, p + self.w - 0.2, base + self.l - 0.2)
            cuts(c, "via3", p + 0.6, base + 0.6, p + self.w - 0.6, base + self.l - 0.6)
            found.append((p + 1.0, net, base - 1.6))
        c.box("met4", plates[0] + 0.2, base + 0.2, plates[-1] + self.w - 0.2, base + 3.0)
        c.box("met4", tie - 0.5, pad_y - 0.2, tie + 0.5, base + 3.0)
        c.box("via3", tie - 0.1, pad_y - 0.1, tie + 0.1, pad_y + 0.1)
        c.box("met3", tie - 0.3, pad_y - 0.3, tie + 0.3, pad_y + 0.3)
        found.append((tie, self.top_net, pad_y + 0.3))
        self.top = base + self.l + 0.2
        self.right = plates[-1] + self.w + 0.2
        return found


def finish(layout, cell, right, top):
    """hvi over the whole block: every device is a 5 V one."""
    c = Canvas(layout, cell)
    c.box("hvi", -1.0, 0.0, right + 1.0, top)


def write(path, name, bands, spine, ports, label_all=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    right, top = build(layout, cell, bands, spine, ports, label_all)
    finish(layout, cell, right, top)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return right, top


def fet(w, l, drain, gate, source, nf=1):
    return ("mos", w, l, nf, drain, gate, source)


def dummy_n(w, l, nf=1):
    return ("mos", w, l, nf, "vss", "vss", "vss")


def dummy_p(w, l, nf=1):
    return ("mos", w, l, nf, "vdda", "vdda", "vdda")


GAP = ("gap", 1.0)

PORTS = ["inp", "inn", "vo", "sel_a", "sel_ab", "sel_b", "sel_bb", "en", "enb",
         "vbn", "vbp", "vdda", "vss", "out_a", "out_b"]

SPINE = ["fnp", "vss", "fnn", "fpp", "vbn", "fpn", "vcl", "vbp", "vdda", "a1", "vcp", "a2",
         "b1", "vcn", "b2", "vabn", "vabp", "vo"]


def bands():
    # input followers: nMOS units A B B A between dummies, pMOS units in four wells A B B A
    # whose right two hold the left two's contents mirrored
    followers_n = Group("n", "vss", [
        dummy_n(8, 2),
        fet(8, 2, "fpp", "inp", "fnp"), fet(8, 2, "fpn", "inn", "fnn"),
        fet(8, 2, "fpn", "inn", "fnn"), fet(8, 2, "fpp", "inp", "fnp"),
        dummy_n(8, 2), GAP,
        dummy_n(4, 2), fet(4, 2, "fnp", "vbn", "vss"), fet(4, 2, "fnn", "vbn", "vss"),
        dummy_n(4, 2), GAP,
        fet(1, 2, "vcl", "vcl", "ncl"), fet(1, 2, "ncl", "ncl", "vss")])
    followers_p = []
    for index, (net, gate) in enumerate((("fpp", "inp"), ("fpn", "inn"), ("fpn", "inn"), ("fpp", "inp"))):
        well = [fet(5, 1, "vss", gate, net, 2), fet(5, 1, "vss", "vcl", net)]
        followers_p.append(Group("p", net, well if index < 2 else well[::-1]))

    # nMOS pair under the summing top sources and cascodes that take its drains
    pair_n = Group("n", "vss", [
        dummy_n(10, 1),
        fet(10, 1, "ft2", "fpp", "tn"), fet(10, 1, "ft1", "fpn", "tn"),
        fet(10, 1, "ft1", "fpn", "tn"), fet(10, 1, "ft2", "fpp", "tn"),
        dummy_n(10, 1), GAP,
        dummy_n(4, 2), fet(4, 2, "tn", "vbn", "vss"), fet(4, 2, "tn", "vbn", "vss"),
        dummy_n(4, 2)])
    sources_p = Group("p", "vdda", [
        dummy_p(10, 2),
        fet(10, 2, "ft1", "vbp", "vdda"), fet(10, 2, "ft2", "vbp", "vdda"),
        fet(10, 2, "ft2", "vbp", "vdda"), fet(10, 2, "ft1", "vbp", "vdda"),
        dummy_p(10, 2), GAP,
        fet(10, 1, "a1", "vcp", "ft1"), fet(10, 1, "a2", "vcp", "ft2"), GAP,
        # three units a side cannot share one centroid in a line: interleaved
        dummy_p(10, 2),
        fet(10, 2, "fpp", "vbp", "vdda"), fet(10, 2, "fpn", "vbp", "vdda"),
        fet(10, 2, "fpp", "vbp", "vdda"), fet(10, 2, "fpn", "vbp", "vdda"),
        fet(10, 2, "fpp", "vbp", "vdda"), fet(10, 2, "fpn", "vbp", "vdda"),
        dummy_p(10, 2), GAP,
        fet(10, 2, "vcl", "vbp", "vdda")])

    # pMOS pair over the summing mirror and nMOS cascodes that take its drains, with the
    # class-AB control between both branches
    summing_n = Group("n", "vss", [
        dummy_n(4, 2),
        fet(4, 2, "fb1", "b1", "vss"), fet(4, 2, "fb2", "b1", "vss"),
        fet(4, 2, "fb2", "b1", "vss"), fet(4, 2, "fb1", "b1", "vss"),
        dummy_n(4, 2), GAP,
        fet(4, 1, "b1", "vcn", "fb1"), fet(4, 1, "b2", "vcn", "fb2"), GAP,
        fet(2, 1, "a1", "vabn", "b1"), fet(2, 1, "a2", "vabn", "b2")])
    pair_p = Group("p", "vdda", [
        dummy_p(10, 1, 2),
        fet(10, 1, "fb2", "fnp", "tp", 2), fet(10, 1, "fb1", "fnn", "tp", 2),
        fet(10, 1, "fb1", "fnn", "tp", 2), fet(10, 1, "fb2", "fnp", "tp", 2),
        dummy_p(10, 1, 2), GAP,
        dummy_p(10, 2), fet(10, 2, "tp", "vbp", "vdda"), fet(10, 2, "tp", "vbp", "vdda"),
        dummy_p(10, 2), GAP,
        fet(5, 1, "b1", "vabp", "a1"), fet(5, 1, "b2", "vabp", "a2")])

    # output stage, switches with their dummies, power-down clamps; beside them the bias
    # lines, so the class-AB replicas sit next to the output devices they copy
    output_n = Group("n", "vss", [
        fet(10, 0.5, "vo", "b2", "vss", 4), GAP,
        fet(10, 0.5, "vo", "sel_a", "out_a", 2), fet(10, 0.5, "out_a", "sel_ab", "out_a"), GAP,
        fet(10, 0.5, "vo", "sel_b", "out_b", 2), fet(10, 0.5, "out_b", "sel_bb", "out_b"), GAP,
        fet(1, 0.5, "vcn", "enb", "vss"), fet(1, 0.5, "vabn", "enb", "vss"),
        fet(1, 0.5, "b2", "enb", "vss"), fet(1, 0.5, "b1", "enb", "vss"),
        fet(1, 0.5, "vcl", "enb", "vss")])
    lines_n = Group("n", "vss", [
        fet(8, 0.5, "r1", "r1", "vss", 4), fet(4, 1, "vabn", "vabn", "r1"), GAP,
        fet(4, 2, "vabp", "vbn", "vss"), GAP,
        fet(4, 2, "nbc", "vbn", "vss"), fet(4, 2, "vcp", "vbn", "nbc"), GAP,
        fet(1, 4, "vcn", "vcn", "vss")])
    output_p = Group("p", "vdda", [
        fet(10, 0.5, "vo", "a2", "vdda", 10), GAP,
        fet(10, 0.5, "vo", "sel_ab", "out_a", 4), fet(10, 0.5, "out_a", "sel_a", "out_a", 2), GAP,
        fet(10, 0.5, "vo", "sel_bb", "out_b", 4), fet(10, 0.5, "out_b", "sel_b", "out_b", 2), GAP,
        fet(1, 0.5, "vcp", "en", "vdda"), fet(1, 0.5, "vabp", "en", "vdda"),
        fet(1, 0.5, "a2", "en", "vdda")])
    lines_p = Group("p", "vdda", [
        fet(10, 0.5, "r2", "r2", "vdda", 8), fet(10, 1, "vabp", "vabp", "r2"), GAP,
        fet(10, 2, "vabn", "vbp", "vdda"), GAP,
        fet(10, 2, "pbc", "vbp", "vdda"), fet(10, 2, "vcn", "vbp", "pbc"), GAP,
        fet(2, 4, "vcp", "vcp", "vdda")])

    # Miller capacitors on their series resistors
    resistors = Group("r", "vss", [("res", 1, 14, "cmp", "a2"), ("gap", 3.0), ("res", 1, 14, "cmn", "b2")])
    return [
        Band([followers_n], followers_p, tracks=["inp", "vss", "inn"]),
        Band([pair_n], [sources_p], tracks=["vss"]),
        Band([summing_n], [pair_p], tracks=["vss"]),
        Band([output_n, lines_n], [output_p, lines_p], tracks=["vss"]),
        Band([resistors], mims=Mims("vo", ["cmp", "cmn"], 20, 15)),
    ]


def main():
    # --label-all names every net, to read an LVS mismatch
    args = [a for a in sys.argv[1:] if a != "--label-all"]
    path = args[0] if args else "build/gds/rinda_buf.gds"
    write(path, "rinda_buf", bands(), SPINE, PORTS, "--label-all" in sys.argv)


if __name__ == "__main__":
    main()
