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
TAP = 0.29          # width of a tap ring
RING_GAP = 0.6      # devices' top to the ring, room for the via under a bridge
DOUBLE_GAP = 1.0    # between the two rings of a double ring
WELL_TAP = 0.33     # n-well around an n+ tap
GROUP_GAP = 2.2     # between the outer edges of two groups in a row
# the unity-gain column's shields stand off, so they add little to the output node
SHIELD_PITCH = 3.0
MIM_GAP = 4.0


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

    def frame(self, layer, x1, y1, x2, y2, width):
        """A closed frame of the given width outside the rectangle."""
        self.box(layer, x1 - width, y1 - width, x2 + width, y1)
        self.box(layer, x1 - width, y2, x2 + width, y2 + width)
        self.box(layer, x1 - width, y1, x1, y2)
        self.box(layer, x2, y1, x2 + width, y2)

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
    """A vertical strip of one net: its centre, the local y where it begins and, for a
    contact column, where the column ends."""

    def __init__(self, x, net, start, end=None):
        self.x = x
        self.net = net
        self.start = start
        self.end = end


class Mirror:
    """A canvas seen through a mirror in x about x = axis / 2."""

    def __init__(self, canvas, axis):
        self.canvas = canvas
        self.axis = axis

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.axis - x2, y1, self.axis - x1, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        self.canvas.cuts(layer, self.axis - x2, y1, self.axis - x1, y2, size, space)


def mos(canvas, x, kind, w, l, nf, drain, gate, source, flip=False):
    """Multi-finger 5 V MOS with its diffusion at local (x, 0); returns terminals and
    its width.  Columns alternate source and drain, starting with the source, and a
    list as drain names each drain column in turn.  The gates join in a poly bar above
    the diffusion whose li runs out to the gate's own strip, on the right, or on the
    left of a flipped device, which is the mirror image."""
    x = snap(x)
    implant = "nsdm" if kind == "n" else "psdm"
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    total = width + GATE_DROP + STRIP + 0.125
    drains = drain if isinstance(drain, (list, tuple)) else [drain] * nf
    c = Mirror(canvas, 2 * x + total) if flip else canvas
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
        cuts(c, "mcon", cx - 0.085, ly1 + 0.03, cx + 0.085, ly2 - 0.03)
        net = source if i % 2 == 0 else drains[i // 2]
        terminals.append(Terminal(cx, net, ly1, ly2))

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
    if flip:
        for t in terminals:
            t.x = 2 * x + total - t.x
    return terminals, total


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


def meander(canvas, x, w, l, bars, a, b):
    """res_high_po of total body length l in an even number of vertical bars, joined in
    met1 alternately below and above, so both ends are at the top; returns terminals
    and its width."""
    x = snap(x)
    head = 2.08
    body = snap(l / bars)
    pitch = 1.5
    height = body + 2 * head
    c = canvas
    width = (bars - 1) * pitch + w
    c.box("rpm", x - 0.2, -0.2, x + width + 0.2, height + 0.2)
    c.box("psdm", x - 0.11, -0.11, x + width + 0.11, height + 0.11)
    c.box("npc", x - 0.095, -0.095, x + width + 0.095, height + 0.095)
    centres = [x + w / 2 + i * pitch for i in range(bars)]
    for cx in centres:
        c.box("poly", cx - w / 2, 0, cx + w / 2, height)
        c.box("polyres", cx - w / 2, head, cx + w / 2, head + body)
        for y1 in (0.0, head + body):
            c.box("licon", cx - 0.095, y1 + (0.08 if y1 == 0 else 0), cx + 0.095, y1 + 2.0 + (0.08 if y1 == 0 else 0))
            c.box("li", cx - w / 2, y1, cx + w / 2, y1 + head)
            cuts(c, "mcon", cx - 0.085, y1 + 0.1, cx + 0.085, y1 + head - 0.1)
            c.box("met1", cx - w / 2, y1, cx + w / 2, y1 + head)
    for i in range(bars - 1):
        y1 = 0.0 if i % 2 == 0 else height - 0.5
        c.box("met1", centres[i] - w / 2, y1, centres[i + 1] + w / 2, y1 + 0.5)
    return [Terminal(centres[0], a, height - head), Terminal(centres[-1], b, height - head)], width


def ring(canvas, x1, y1, x2, y2, kind):
    """Tap ring of width TAP outside the rectangle, strapped in met1 all round; strips
    leave the ring on met2 bridges.  kind 'p' is a p+ ring, 'n' an n+ ring."""
    c = canvas
    t = TAP
    implant = "psdm" if kind == "p" else "nsdm"
    for bx1, by1, bx2, by2 in ((x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
                               (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)):
        across = bx2 - bx1 > by2 - by1
        c.box("tap", bx1, by1, bx2, by2)
        c.box(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        c.box("met1", bx1, by1, bx2, by2)
        if across:
            c.box("li", bx1 + 0.06, by1 + 0.06, bx2 - 0.06, by2 - 0.06)
            cuts(c, "licon", bx1 + 0.2, by1 + 0.06, bx2 - 0.2, by2 - 0.06)
            cuts(c, "mcon", bx1 + 0.06, by1 + 0.06, bx2 - 0.06, by2 - 0.06)
        else:
            # the side pieces' li runs through the corners (li.3)
            c.box("li", bx1 + 0.06, y1 - t + 0.06, bx2 - 0.06, y2 + t - 0.06)
            cuts(c, "licon", bx1 + 0.06, by1 + 0.2, bx2 - 0.06, by2 - 0.2)
            cuts(c, "mcon", bx1 + 0.06, by1 + 0.25, bx2 - 0.06, by2 - 0.25)


class Group:
    """Devices side by side inside a tap ring; kind 'n' (p+ ring on vss), 'p' (n-well
    with an n+ ring on its own net) or 'r' (poly resistors, p+ ring).  A double group
    has a second ring of the other type outside, on vdda around nMOS and on vss around
    a well.  A shielded group has a strip of its ring's net between every two devices.
    The contacts of a net in away leave on the far side of the row, join on a met2 bus
    below the rings and come back up on met3 beside the group."""

    def __init__(self, kind, net, items, double=False, shield=False, away=()):
        self.kind = kind
        self.net = net
        self.items = items
        self.double = double
        self.shield = shield
        self.away = away


class Space:
    """Room in a row with nothing drawn, to bring a group onto the band's centre line."""

    def __init__(self, width):
        self.width = width


def bridge(c, x, y1, y2):
    """Takes a met1 strip from below y1 over to above y2 on met2."""
    c.box("met1", x - STRIP / 2, y1 - 0.46, x + STRIP / 2, y1 - 0.14)
    c.box("via1", x - 0.075, y1 - 0.375, x + 0.075, y1 - 0.225)
    c.box("met2", x - STRIP / 2, y1 - 0.46, x + STRIP / 2, y2 + 0.46)
    c.box("via1", x - 0.075, y2 + 0.225, x + 0.075, y2 + 0.375)
    c.box("met1", x - STRIP / 2, y2 + 0.14, x + STRIP / 2, y2 + 0.46)


def draw_group(canvas, x, group):
    """Draws a group with its diffusion bottom at local y = 0 from local x; returns its
    terminals (every one beginning above the rings), its right edge, and how far it
    reaches above and below the diffusion."""
    if isinstance(group, Space):
        return [], x + group.width, 0.0, 0.0
    c = canvas
    margin = 0.8 if group.kind == "r" else 0.45
    # a well's ring hugs its devices below, so the well and its junction stay small
    low = 0.3 if group.kind == "p" else margin
    well = TAP + WELL_TAP if group.kind == "p" else 0.0
    outer = TAP + DOUBLE_GAP if group.double else 0.0
    aside = 1.5 if group.away else 0.0
    left = x + aside + outer + well + TAP + margin
    cursor = left
    inside = []
    height = 0.0
    diffs = []
    devices = 0
    for item in group.items:
        if item[0] == "gap":
            cursor += item[1]
            continue
        if group.shield and devices:
            inside.append(Terminal(cursor + 0.035, group.net, 0.0))
            cursor += 0.575
        devices += 1
        if item[0] == "res":
            _, w, l, a, b = item
            found, width = resistor(c, cursor, w, l, a, b)
            height = max(height, w)
        elif item[0] == "meander":
            _, w, l, bars, a, b = item
            found, width = meander(c, cursor, w, l, bars, a, b)
            height = max(height, snap(l / bars) + 4.16)
        else:
            kind = "n" if group.kind == "n" else "p"
            _, w, l, nf, drain, gate, source, flip = item
            found, width = mos(c, cursor, kind, w, l, nf, drain, gate, source, flip)
            span = nf * l + (nf + 1) * SD
            diffs.append((cursor + width - span, cursor + width) if flip else (cursor, cursor + span))
            height = max(height, w + 0.52)
        inside += found
        cursor = snap(cursor + width + 0.5)
    right = cursor - 0.5 + margin
    top = height + (0.8 if group.kind == "r" else RING_GAP)
    x1, y1 = left - margin, -low
    ring(c, x1, y1, right, top, "n" if group.kind == "p" else "p")
    if group.kind == "p":
        c.box("nwell", x1 - well, y1 - well, right + well, top + well)
    if group.kind == "n" and diffs:
        c.box("hvntm", min(d[0] for d in diffs) - 0.185, -0.185, max(d[1] for d in diffs) + 0.185,
              height - 0.52 + 0.185)
    # the ring is tied at both upper corners
    ties = [Terminal(x1 - TAP / 2, group.net, top), Terminal(right + TAP / 2, group.net, top)]
    clear = top + TAP
    reach = well
    if group.double:
        ox1, oy1 = x1 - well - outer, y1 - well - outer
        ox2, oy2 = right + well + outer, top + well + outer
        if group.kind == "n":
            ring(c, ox1, oy1, ox2, oy2, "n")
            c.frame("nwell", ox1 + WELL_TAP, oy1 + WELL_TAP, ox2 - WELL_TAP, oy2 - WELL_TAP, TAP + 2 * WELL_TAP)
            reach = well + outer + TAP + WELL_TAP
            net = "vdda"
        else:
            ring(c, ox1, oy1, ox2, oy2, "p")
            reach = well + outer + TAP
            net = "vss"
        inside += ties
        ties = [Terminal(ox1 - TAP / 2, net, oy2), Terminal(ox2 + TAP / 2, net, oy2)]
        clear = oy2 + TAP
    terminals = []
    for t in inside:
        if t.net in group.away and t.end is not None:
            continue
        bridge(c, t.x, top, clear)
        c.box("met1", t.x - STRIP / 2, t.start, t.x + STRIP / 2, top - 0.14)
        terminals.append(Terminal(t.x, t.net, clear + 0.14))
    terminals += ties
    bottom = low + TAP + reach
    if group.away:
        bus = -bottom - 0.8
        for net in group.away:
            found = [t for t in inside if t.net == net and t.end is not None]
            if not found:
                continue
            for t in found:
                c.box("met1", t.x - STRIP / 2, -low + 0.14, t.x + STRIP / 2, t.end)
                c.box("via1", t.x - 0.075, -low + 0.225, t.x + 0.075, -low + 0.375)
                c.box("met2", t.x - STRIP / 2, bus - 0.2, t.x + STRIP / 2, -low + 0.46)
            xs = [t.x for t in found]
            if sum(xs) / len(xs) < (x1 + right) / 2:
                riser = x1 - TAP - reach - 1.0
            else:
                riser = right + TAP + reach + 1.0
            c.box("met2", min(xs + [riser]) - 0.2, bus - 0.2, max(xs + [riser]) + 0.2, bus + 0.2)
            up = clear + 0.6
            c.box("via2", riser - 0.1, bus - 0.1, riser + 0.1, bus + 0.1)
            c.box("met3", riser - 0.2, bus - 0.2, riser + 0.2, up + 0.2)
            c.box("via2", riser - 0.1, up - 0.1, riser + 0.1, up + 0.1)
            c.box("met2", riser - 0.2, up - 0.2, riser + 0.2, up + 0.2)
            c.box("via1", riser - 0.075, up - 0.075, riser + 0.075, up + 0.075)
            terminals.append(Terminal(riser, net, up - 0.2))
        bottom += 1.2
    return terminals, right + TAP + reach + aside, max(top + TAP + reach, clear + 1.0), bottom


class Band:
    """A bottom row whose strips rise into a channel of met2 tracks, and a top row
    mirrored above it whose strips come down on met3 (or a row of MIM capacitors).
    tracks lists the channel from the bottom, every net by hand; a net listed twice
    takes the bottom row on its lowest track and the top row on its highest, and a
    track with no device is a shield.  reach names the nets, or the places in tracks,
    whose tracks run on to the block's right edge.  A pair (left, right) in tracks is a
    split track, one net on each side of the band.  An n+ ring in an n-well on vdda
    encloses the bands from the one that opens the collector to the one that closes it."""

    def __init__(self, bottom, top=(), tracks=(), mims=(), reach=(), collector=""):
        self.bottom = bottom
        self.top = top
        self.tracks = tracks
        self.mims = mims
        self.reach = reach
        self.collector = collector


def dry_run(group):
    scratch = db.Layout()
    return draw_group(Canvas(scratch, scratch.create_cell("scratch")), 0.0, group)


def row_width(groups, x):
    for group in groups:
        x = dry_run(group)[1] + x + GROUP_GAP
    return x - GROUP_GAP


class Block:
    """The bands stacked between two spines of met3 trunks, the p side's and the common
    nets' at the left and the n side's at the right; the unity-gain column (a net coming
    down the right edge between two shields) beyond the right spine."""

    def __init__(self, layout, cell, spines, ports, twins, column, label_all=False):
        self.c = Canvas(layout, cell)
        self.spines = spines
        self.ports = ports
        self.twins = dict(twins + [(b, a) for a, b in twins])
        self.column = column
        self.label_all = label_all
        self.rows_x = len(spines[0]) * TRUNK_PITCH + 4.0
        self.labelled = set()
        self.tracks = {}

    def trunk_x(self, net):
        return [x for x, name in self.trunks if name == net]

    def side(self, net):
        return "right" if net in self.spines[1] else "left" if net in self.spines[0] else ""

    def draw(self, bands):
        c = self.c
        left, right = self.spines
        seen = {}
        for index, band in enumerate(bands):
            for group in list(band.bottom) + list(band.top):
                for t in dry_run(group)[0]:
                    seen.setdefault(t.net, set()).add(index)
            for row in band.mims:
                for _, net in row.terminals():
                    seen.setdefault(net, set()).add(index)
        stray = [net for net, where in seen.items() if len(where) > 1 and net not in left + right
                 and net != self.column[0]]
        if stray:
            raise SystemExit("nets in more than one band need a trunk: " + " ".join(sorted(stray)))
        widths = [row_width(b.bottom, self.rows_x) for b in bands]
        widths += [row_width(b.top, self.rows_x) for b in bands if b.top]
        widths += [self.rows_x + sum(row.width() + MIM_GAP for row in b.mims) for b in bands]
        self.right = max(widths) + 1.5
        spine_x = self.right + 2.5
        self.trunks = [(i * TRUNK_PITCH, net) for i, net in enumerate(left)]
        self.trunks += [(spine_x + i * TRUNK_PITCH, net) for i, net in enumerate(right)]
        self.levels = {k: [] for k in range(len(self.trunks))}
        self.column_x = spine_x + len(right) * TRUNK_PITCH + SHIELD_PITCH

        y = 2.0
        for band in bands:
            y = self.draw_band(band, y)
        self.draw_spines()
        self.draw_column()
        missing = [p for p in self.ports if p not in self.labelled]
        if missing:
            raise SystemExit("ports without a label: " + " ".join(missing))
        return self.column_x + SHIELD_PITCH + 1.0, y

    def draw_band(self, band, y):
        c = self.c
        if "open" in band.collector:
            self.collected = (y, [])
            y += TAP + 2 * WELL_TAP + 2.0
        bottoms = [dry_run(g) for g in band.bottom]
        depth = max(found[3] for found in bottoms)
        base = y + depth
        rising = []
        # every row is centred between the spines, so the two sides' wires are alike
        widths = [row_width(band.bottom, 0.0), row_width(band.top, 0.0) if band.top else 0.0]
        shift = [snap((self.right - 1.5 - self.rows_x - w) / 2) for w in widths]
        x = self.rows_x + shift[0]
        exit_y = base
        band_right = x
        for group in band.bottom:
            found, right, up, _ = draw_group(c.at(0, base), x, group)
            exit_y = max(exit_y, base + up)
            rising += [(t, base + t.start) for t in found]
            band_right = right
            x = right + GROUP_GAP

        tops = [dry_run(g) for g in band.top]
        falling_nets = [t.net for found in tops for t in found[0]]
        for row in band.mims:
            falling_nets += [net for _, net in row.terminals()]
        order = [entry if isinstance(entry, tuple) else (entry,) for entry in band.tracks]
        listed = {net for entry in order for net in entry}
        used = {t.net for t, _ in rising} | set(falling_nets)
        unlisted = used - listed
        if unlisted:
            raise SystemExit("nets without a track: " + " ".join(sorted(unlisted)))
        for net in listed:
            if net not in used and not self.trunk_x(net):
                raise SystemExit("a shield needs a trunk: " + net)
        channel = exit_y + 0.3
        ys = [channel + 0.35 + i * TRACK_PITCH for i in range(len(order))]
        pad_y = channel + len(order) * TRACK_PITCH + 0.4
        lowest = {}
        highest = {}
        for i, entry in enumerate(order):
            for net in entry:
                lowest.setdefault(net, i)
                highest[net] = i
        xs = {(i, net): [] for i, entry in enumerate(order) for net in entry}

        for t, start in rising:
            i = lowest[t.net]
            c.box("met1", t.x - STRIP / 2, start, t.x + STRIP / 2, ys[i] + 0.2)
            c.box("via1", t.x - 0.075, ys[i] - 0.075, t.x + 0.075, ys[i] + 0.075)
            xs[i, t.net].append(t.x)

        y = pad_y + 1.0
        if band.top:
            origin = pad_y + 0.4 + max(found[2] for found in tops)
            x = self.rows_x + shift[1]
            for group in band.top:
                found, right, _, down = draw_group(c.at(0, origin, True), x, group)
                band_right = max(band_right, right)
                x = right + GROUP_GAP
                for t in found:
                    i = highest[t.net]
                    c.box("met1", t.x - STRIP / 2, pad_y - 0.2, t.x + STRIP / 2, origin - t.start)
                    c.box("via1", t.x - 0.075, pad_y - 0.075, t.x + 0.075, pad_y + 0.075)
                    c.box("met2", t.x - 0.2, pad_y - 0.2, t.x + 0.2, pad_y + 0.2)
                    c.box("via2", t.x - 0.1, pad_y - 0.1, t.x + 0.1, pad_y + 0.1)
                    c.box("met3", t.x - DROP3 / 2, ys[i] - 0.2, t.x + DROP3 / 2, pad_y + 0.2)
                    c.box("via2", t.x - 0.1, ys[i] - 0.1, t.x + 0.1, ys[i] + 0.1)
                    xs[i, t.net].append(t.x)
                y = max(y, origin + down)
        x0 = self.rows_x
        for row in band.mims:
            for x, net, start in row.draw(c, x0, pad_y):
                i = highest[net]
                c.box("met3", x - DROP3 / 2, ys[i] - 0.2, x + DROP3 / 2, start)
                c.box("via2", x - 0.1, ys[i] - 0.1, x + 0.1, ys[i] + 0.1)
                xs[i, net].append(x)
            y = max(y, row.top)
            band_right = max(band_right, row.right)
            x0 = row.right + MIM_GAP

        # spans: from the strips out to the net's trunks; shields run the band's width,
        # and twins on whole tracks with their trunks on one side share one span
        spans = {}
        for (i, net), points in xs.items():
            points = list(points) + self.trunk_x(net)
            if not xs[i, net]:
                points.append(band_right)
            if net in band.reach or i in band.reach:
                points.append(self.column_x + (SHIELD_PITCH + 0.3 if net == self.column[2] else 0.3))
            spans[i, net] = [min(points), max(points)]
        for (i, net), span in list(spans.items()):
            twin = self.twins.get(net)
            sides = {self.side(net), self.side(twin)}
            if twin in lowest and lowest[net] == i and len(order[i]) == 1 and len(order[lowest[twin]]) == 1 \
                    and len(sides) == 1:
                j = lowest[twin]
                both = [min(span[0], spans[j, twin][0]), max(span[1], spans[j, twin][1])]
                spans[i, net] = list(both)
                spans[j, twin] = list(both)
        for i, entry in enumerate(order):
            if len(entry) == 2 and spans[i, entry[0]][1] + 1.0 > spans[i, entry[1]][0]:
                raise SystemExit("split track %s and %s overlap" % entry)
        for (i, net), (x1, x2) in spans.items():
            c.box("met2", x1 - 0.2, ys[i] - TRACK / 2, x2 + 0.2, ys[i] + TRACK / 2)
            for k, (tx, name) in enumerate(self.trunks):
                if name == net and x1 - 1e-6 <= tx <= x2 + 1e-6:
                    c.box("via2", tx - 0.1, ys[i] - 0.1, tx + 0.1, ys[i] + 0.1)
                    self.levels[k].append(ys[i])
            self.tracks.setdefault(net, []).append((ys[i], x1, x2))
            if (net in self.ports or self.label_all) and not self.trunk_x(net) \
                    and net not in self.column[:2] and net not in self.labelled:
                c.label("met2", x1 + 0.1, ys[i], net)
                self.labelled.add(net)

        if band.collector:
            self.collected[1].extend((ys[i], x2) for (i, net), (x1, x2) in spans.items() if net == "vdda")
        if "close" in band.collector:
            self.collector(self.collected[0], y + 2.0, self.collected[1])
            y += 2.0 + TAP + 2 * WELL_TAP
        return y + 2.5

    def collector(self, y1, y2, tracks):
        """n+ ring in an n-well on vdda round bands, tied at both sides to each vdda
        track (its level and right end), whose right end is drawn out to the ring."""
        c = self.c
        x1 = self.rows_x - 3.0
        x2 = self.right + 0.6
        iy1 = y1 + TAP + WELL_TAP
        ring(c, x1, iy1, x2, y2, "n")
        c.frame("nwell", x1 + WELL_TAP, iy1 + WELL_TAP, x2 - WELL_TAP, y2 - WELL_TAP, TAP + 2 * WELL_TAP)
        if not tracks:
            raise SystemExit("a collector ring needs a vdda track")
        for y, end in tracks:
            c.box("met2", end, y - TRACK / 2, x2 + TAP + 0.1, y + TRACK / 2)
            for x in (x1 - TAP / 2, x2 + TAP / 2):
                c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def draw_spines(self):
        c = self.c
        extent = {}
        for k, levels in self.levels.items():
            if levels:
                extent[k] = [min(levels) - 0.3, max(levels) + 0.3]
        # a twin's trunk runs as far as its partner's
        where = {net: k for k, (x, net) in enumerate(self.trunks)}
        for k, (x, net) in enumerate(self.trunks):
            j = where.get(self.twins.get(net))
            if j is not None and k in extent and j in extent:
                both = [min(extent[k][0], extent[j][0]), max(extent[k][1], extent[j][1])]
                extent[k] = list(both)
                extent[j] = list(both)
        for k, (y1, y2) in sorted(extent.items()):
            x, net = self.trunks[k]
            c.box("met3", x - TRUNK / 2, y1, x + TRUNK / 2, y2)
            if (net in self.ports or self.label_all) and net not in self.labelled:
                c.label("met3", x, y1 + 0.3, net)
                self.labelled.add(net)

    def draw_column(self):
        """The net column[0] comes down the right edge, between two shields on column[2],
        and runs left on the line of column[1]'s track to end just short of it."""
        c = self.c
        net, partner, shield = self.column
        x = self.column_x
        levels = [y for y, x1, x2 in self.tracks.get(net, []) if x2 >= x - 1e-6]
        ends = self.tracks.get(partner, [])
        if not levels or len(ends) != 1:
            raise SystemExit("the column needs its tracks at the right edge and one partner track")
        bottom, _, end = ends[0]
        top = max(levels)
        c.box("met2", end + 0.6, bottom - TRACK / 2, x + 0.2, bottom + TRACK / 2)
        c.box("met3", x - TRUNK / 2, bottom - 0.2, x + TRUNK / 2, top + 0.3)
        for y in levels + [bottom]:
            c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        c.label("met2", end, bottom, partner)
        c.label("met2", end + 0.7, bottom, net)
        self.labelled.update((net, partner))
        ties = [y for y, x1, x2 in self.tracks.get(shield, []) if x2 >= x + SHIELD_PITCH - 1e-6]
        for sx in (x - SHIELD_PITCH, x + SHIELD_PITCH):
            tied = [y for y in ties if bottom - 0.6 < y < top + 0.6]
            if len(tied) < 2:
                raise SystemExit("the column's shields need two tracks")
            c.box("met3", sx - TRUNK / 2, bottom - 0.6, sx + TRUNK / 2, top + 0.6)
            for y in tied:
                c.box("via2", sx - 0.1, y - 0.1, sx + 0.1, y + 0.1)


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

    def width(self):
        return len(self.bottoms) * (self.w + self.gap) - self.gap + 0.2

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
        c.box("met4", plates[0] + 0.2, base + 0.2, max(plates[-1] + self.w - 0.2, tie + 0.5), base + 3.0)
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


def fet(w, l, drain, gate, source, nf=1):
    return ("mos", w, l, nf, drain, gate, source, False)


def flipped(item):
    return item[:-1] + (not item[-1],) if item[0] == "mos" else item


SIDE = {"inp": "inn", "fpp": "fpn", "fnp": "fnn", "vclp": "vcln", "nclp": "ncln"}


def swap(item):
    """The same device on the n side."""
    if item[0] != "mos":
        return item
    name = lambda net: SIDE.get(net, net)
    drain = [name(n) for n in item[4]] if isinstance(item[4], list) else name(item[4])
    return item[:4] + (drain, name(item[5]), name(item[6]), item[7])


def dummy(net, w, l, nf=1):
    return ("mos", w, l, nf, net, net, net, False)


def dummy_n(w, l, nf=1):
    return dummy("vss", w, l, nf)


def dummy_p(w, l, nf=1):
    return dummy("vdda", w, l, nf)


def gap(width=1.0):
    return ("gap", width)


def centroid(a, b):
    """A B B A, the second and fourth drawn as mirror images: each side has one unit of
    each hand, and the units meet gate to gate or source to source."""
    return [a, flipped(b), b, flipped(a)]


PORTS = ["inp", "inn", "vo", "sel_a", "sel_ab", "sel_b", "sel_bb", "en", "enb",
         "vbn", "vbp", "vdda", "vss", "out_a", "out_b"]

# p side first in every pair; a and b are twins only as far as the folding, and a2 and
# b2 go on to the output stage, so their wires are not matched
TWINS = [("inp", "inn"), ("fpp", "fpn"), ("fnp", "fnn"), ("ft2", "ft1"), ("fb2", "fb1"),
         ("vclp", "vcln"), ("nclp", "ncln")]

# the p side and the common nets at the left, the n side at the right, each twin in the
# mirrored place; shields between, bias lines away from the a and b trunks, and an empty
# place either side of each follower output, whose load slows the follower after a step
SPINES = (["vbpf", "vdda", "vbp", "enb", "vabn", "vabp", "vss", "vcp", "vcn", "vss", "vbn", "vss",
           "a2", "vss", "b2", "vss", "a1", "vss", "vclp", "vss", "", "fnp", "", "vss", "", "fpp", "", "vss"],
          ["vss", "", "fpn", "", "vss", "", "fnn", "", "vss", "vcln", "vss"])

# vo comes down the right edge and ends beside inn, between vss shields
COLUMN = ("vo", "inn", "vss")


def inverters(kind, stages):
    """Driver inverters of one type in a row, (input, output, nMOS W, pMOS W, L) each."""
    if kind == "n":
        return [fet(wn, l, out, gate, "vss") for gate, out, wn, wp, l in stages]
    return [fet(wp, l, out, gate, "vdda") for gate, out, wn, wp, l in stages]


def drivers(side):
    """The switch drivers of column a or b: the pMOS gate straight from sel, the nMOS gate
    behind one more stage, and the dummies' gates behind a long-L stage from selb."""
    sel = "sel_" + side
    return [(sel, "gp" + side, 2, 4, 0.5), (sel, "x" + side, 1, 2, 0.5),
            ("x" + side, "gn" + side, 2, 4, 0.5), (sel + "b", "gdp" + side, 0.42, 0.84, 6),
            ("gdp" + side, "gdn" + side, 0.42, 0.84, 0.5)]


def bands():
    # input followers, the p side at the left and its mirror image, the n side, at the
    # right, so nothing of the hold node's side comes near a net that follows vo; each
    # pMOS follower in its own well with its clamp, between end dummies
    sink_p = fet(4, 2, "fnp", "vbn", "vss")
    follower_p = fet(16, 2, "fpp", "inp", "fnp")
    half = [dummy_n(4, 2), flipped(sink_p), dummy_n(16, 2), flipped(follower_p)]
    followers_n = Group("n", "vss", half + [gap(2.0)] + [swap(flipped(u)) for u in half[::-1]], shield=True)
    well = [dummy("fpp", 10, 1), fet(10, 1, "vss", "inp", "fpp", 2), fet(10, 1, "vss", "vclp", "fpp"), dummy("fpp", 10, 1)]
    well_p = Group("p", "fpp", [flipped(u) for u in well[::-1]])
    well_n = Group("p", "fpn", [swap(u) for u in well])
    followers_p = [well_p, well_n]

    # the clamp-bias diodes and their power-down clamps, vclp's at the left end of the
    # bottom row and vcln's at the right
    bias_p = [fet(1, 0.5, "vclp", "enb", "vss"), fet(4, 8, "vclp", "vclp", "nclp"), fet(4, 8, "nclp", "nclp", "vss")]
    clamp_bias_p = Group("n", "vss", bias_p, shield=True)
    clamp_bias_n = Group("n", "vss", [swap(flipped(u)) for u in bias_p[::-1]], shield=True)

    # the follower sources between the clamp-bias sources: three units a side cannot share
    # one centroid, and A B B A A B, its own mirror image with the sides exchanged, puts
    # the two a third of a unit apart; the units keep the bias unit's width, so a copy
    # falls in the same model bin as its reference; a band above, the nMOS pair under the
    # summing top sources and cascodes that take its drains
    source = fet(10, 2, "fpp", "vbp", "vdda")
    pair_n = Group("n", "vss", [
        dummy_n(10, 1),
        *centroid(fet(10, 1, "ft2", "fpp", "tn"), fet(10, 1, "ft1", "fpn", "tn")),
        flipped(dummy_n(10, 1)), gap(),
        dummy_n(4, 2), fet(4, 2, "tn", "vbn", "vss"), fet(4, 2, "tn", "vbn", "vss"),
        dummy_n(4, 2)], shield=True)
    sources_t = Group("p", "vdda", [
        dummy_p(10, 2),
        *centroid(fet(10, 2, "ft1", "vbp", "vdda"), fet(10, 2, "ft2", "vbp", "vdda")),
        flipped(dummy_p(10, 2)), gap(),
        *centroid(fet(5, 1, "a2", "vcp", "ft2"), fet(5, 1, "a1", "vcp", "ft1"))], shield=True)
    sources_f = Group("p", "vdda", [
        fet(20, 8, "vclp", "vbpf", "vdda", 2), gap(),
        dummy_p(10, 2),
        source, swap(flipped(source)), swap(source), flipped(source), source, swap(flipped(source)),
        flipped(dummy_p(10, 2)), gap(),
        flipped(fet(20, 8, "vcln", "vbpf", "vdda", 2))], shield=True)

    # pMOS pair, centred between its fold-node clamps, under the summing mirror and nMOS
    # cascodes that take its drains; the left branch and the cascode bias lines beside them
    pair_p = Group("p", "vdda", [
        dummy_p(10, 1, 2),
        *centroid(fet(10, 1, "fb2", "fnp", "tp", 2), fet(10, 1, "fb1", "fnn", "tp", 2)),
        flipped(dummy_p(10, 1, 2)), gap(),
        dummy_p(10, 2), fet(10, 2, "tp", "vbp", "vdda"), fet(10, 2, "tp", "vbp", "vdda"),
        dummy_p(10, 2)], shield=True)
    clamp_fb2 = Group("p", "fb2", [fet(2, 0.5, "vss", "vss", "fb2")])
    clamp_fb1 = Group("p", "fb1", [flipped(fet(2, 0.5, "vss", "vss", "fb1"))])
    lines_p = Group("p", "vdda", [
        fet(5, 1, "b1", "vabp", "a1"), gap(),
        fet(10, 2, "pbc", "vbp", "vdda"), fet(10, 2, "vcn", "vbp", "pbc"), gap(),
        fet(2, 4, "vcp", "vcp", "vdda")])
    summing_n = Group("n", "vss", [
        dummy_n(4, 2),
        *centroid(fet(4, 2, "fb2", "b1", "vss"), fet(4, 2, "fb1", "b1", "vss")),
        flipped(dummy_n(4, 2)), gap(),
        *centroid(fet(2, 1, "b2", "vcn", "fb2"), fet(2, 1, "b1", "vcn", "fb1"))], shield=True)
    lines_n = Group("n", "vss", [
        fet(2, 1, "a1", "vabn", "b1"), fet(1, 0.5, "b1", "enb", "vss"), gap(),
        fet(4, 2, "nbc", "vbn", "vss"), fet(4, 2, "vcp", "vbn", "nbc"), gap(),
        fet(1, 4, "vcn", "vcn", "vss")])

    # output stage: each output device interleaved with its class-AB replica (5 and 4
    # units), and in the band above it the switches with their dummies, both in double
    # rings, with the switch drivers beside them; column pins leave the switches away
    # from vo
    unit_n = fet(4, 0.5, "vo", "b2", "vss", 2)
    replica_n = fet(4, 0.5, "r1", "r1", "vss", 2)
    output_n = Group("n", "vss", [unit_n, replica_n] * 4 + [unit_n], double=True)
    switches_n = Group("n", "vss", [
        fet(10, 0.5, "vo", "gna", "out_a", 2), fet(10, 0.5, "out_a", "gdna", "out_a"), gap(),
        fet(10, 0.5, "out_b", "gdnb", "out_b"), fet(10, 0.5, "vo", "gnb", "out_b", 2)],
        double=True, away=("out_a", "out_b"))
    drivers_n = Group("n", "vss", inverters("n", drivers("a")) + [gap()] + inverters("n", drivers("b")[::-1]))
    # class-AB nMOS with its 2x replica on either side
    control_n = Group("n", "vss", [
        dummy_n(2, 1), fet(2, 1, "vabn", "vabn", "r1"), fet(2, 1, "a2", "vabn", "b2"),
        fet(2, 1, "vabn", "vabn", "r1"), dummy_n(2, 1)])
    clamps_n = Group("n", "vss", [
        fet(1, 0.5, "vcn", "enb", "vss"), fet(1, 0.5, "vabn", "enb", "vss"),
        fet(1, 0.5, "b2", "enb", "vss"), gap(),
        fet(4, 2, "vabp", "vbn", "vss")])
    unit_p = fet(10, 0.5, "vo", "a2", "vdda", 2)
    replica_p = fet(10, 0.5, "r2", "r2", "vdda", 2)
    output_p = Group("p", "vdda", [unit_p, replica_p] * 4 + [unit_p], double=True)
    switches_p = Group("p", "vdda", [
        fet(10, 0.5, "vo", "gpa", "out_a", 4), fet(10, 0.5, "out_a", "gdpa", "out_a", 2), gap(),
        fet(10, 0.5, "out_b", "gdpb", "out_b", 2), fet(10, 0.5, "vo", "gpb", "out_b", 4)],
        double=True, away=("out_a", "out_b"))
    drivers_p = Group("p", "vdda", inverters("p", drivers("a")) + [gap()] + inverters("p", drivers("b")[::-1]))
    control_p = Group("p", "vdda", [
        dummy_p(5, 1), fet(5, 1, "vabp", "vabp", "r2"), fet(5, 1, "b2", "vabp", "a2"),
        fet(5, 1, "vabp", "vabp", "r2"), dummy_p(5, 1)])
    clamps_p = Group("p", "vdda", [
        fet(1, 0.5, "vcp", "en", "vdda"), fet(1, 0.5, "vabp", "en", "vdda"),
        fet(1, 0.5, "a2", "en", "vdda"), gap(),
        fet(10, 2, "vabn", "vbp", "vdda")])

    # Miller resistors under their capacitors, the output gates' ends towards the spine
    resistors = Group("r", "vss", [("res", 1, 14, "a2", "cmp"), gap(3.0), ("res", 1, 14, "b2", "cmn")])
    # vbp's filter resistor for the clamp-bias sources, whose gates are its capacitor
    filter_r = Group("r", "vss", [("meander", 0.35, 269, 10, "vbp", "vbpf")])
    return [
        Band([followers_n], followers_p, tracks=[
            "vss", "vbn", "vss", ("fnp", "fnn"), "vss", ("inp", "inn"), "vss", ("vclp", "vcln"), "vss",
            ("fpp", "fpn"), "vss"]),
        Band([clamp_bias_p, Space(dry_run(sources_f)[1] - 2 * dry_run(clamp_bias_p)[1]), clamp_bias_n], [sources_f],
             tracks=["vss", "nclp", "vss", "ncln", "vss", "enb", "vss", ("vclp", "vcln"), "vss", "vbpf", "vss",
                     "fpp", "fpn", "vss", "vbp", "vdda"]),
        Band([pair_n], [sources_t], tracks=[
            "vss", "vbn", "tn", "vss", "fpp", "fpn", "vss", "ft2", "ft1", "vss", "a2", "vss", "a1", "vss",
            "vcp", "vss", "vbp", "vdda"]),
        Band([lines_p, clamp_fb2, pair_p, clamp_fb1, Space(dry_run(lines_p)[1])], [summing_n, lines_n], tracks=[
            "vdda", "vbp", "pbc", "tp", "vss", "fnp", "fnn", "vss", "fb2", "fb1", "vss",
            "b2", "vss", "b1", "a1", "vss", "vabp", "vabn", "vcp", "vcn", "nbc", "vbn", "enb", "vss"]),
        Band([output_n, control_n, clamps_n], [output_p, control_p, clamps_p],
             collector="open", reach=["vo"], tracks=[
                 "vss", "vdda", "r1", "vbn", "enb", "vss", "vo", "vss", "b2", "vss", "a2", "vss",
                 "vabn", "vabp", "vss", "vcn", "vcp", "vss", "en", "vbp", "r2", "vdda"]),
        Band([switches_n, drivers_n], [switches_p, drivers_p], collector="close", reach=["vo", "vss"], tracks=[
            "vss", "vdda", "vo", "out_a", "out_b", "vss",
            "gna", "gdna", "gnb", "gdnb", "xa", "xb", "vss", "sel_a", "sel_ab", "sel_b", "sel_bb",
            "vss", "gpa", "gdpa", "gpb", "gdpb", "vss", "vdda"]),
        Band([resistors, filter_r], mims=[Mims("vo", ["cmp", "cmn"], 20, 15)], reach=["vo", "vss"], tracks=[
            "vss", "a2", "b2", "vss", "cmp", "cmn", "vss", "vo", "vss", "vbp", "vss", "vbpf", "vss"]),
    ]


def write(path, name, label_all=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    block = Block(layout, cell, SPINES, PORTS, TWINS, COLUMN, label_all)
    right, top = block.draw(bands())
    finish(layout, cell, right, top)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return right, top


def main():
    # --label-all names every net, to read an LVS mismatch
    args = [a for a in sys.argv[1:] if a != "--label-all"]
    path = args[0] if args else "build/gds/rinda_buf.gds"
    write(path, "rinda_buf", "--label-all" in sys.argv)


if __name__ == "__main__":
    main()
