# ILFD23 core layout

import argparse
import os
import sys
from contextlib import contextmanager, nullcontext

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "via4": (71, 44), "met5": (72, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

NFET = "nfet"
LVT = "lvt"
PFET = "pfet"

# Drawing rules, um
SD = 0.33            # contacted source/drain strip
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.34
TRACK = 0.28         # met2 track
PITCH = 0.46         # met2 track pitch
BUS = 0.34           # met3 bus
L = 0.15             # gate length of every short device

# Bus x of outp/outn, xp/xn and cs, mirrored about the axis
OUT, X, CS = 2.0, 2.7, 0.0
P = PITCH

SIZES = {}


def read_sizes(paths, top="ilfd_core"):
    """Width and length of every device of the core, by hierarchical name (xgyr/xrlp)."""
    cells = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = cells[words[1]] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current.append(words)
    sizes = {}

    def walk(cell, prefix):
        for words in cells[cell]:
            if not words[0].lower().startswith("x"):
                sys.exit(f"layout: {prefix}{words[0]} is an ideal element, which the layout cannot draw")
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            model = [w for w in words[1:] if "=" not in w][-1]
            if model in cells:
                walk(model, prefix + words[0] + "/")
            else:
                sizes[prefix + words[0]] = (float(params.get("w", 0)), float(params.get("l", 0)))

    walk(top, "")
    return sizes


def size(name):
    if name not in SIZES:
        sys.exit(f"layout: the core's schematic has no device {name}")
    return SIZES[name]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.trans = db.DCplxTrans()

    def box(self, layer, x1, y1, x2, y2):
        shape = self.trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, name):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, point.x, point.y))


def cut_centres(low, high):
    """Centres of a column of cuts that fits in [low, high]."""
    count = max(1, int((high - low - CUT) / CUT_PITCH + 1e-6) + 1)
    first = snap((low + high) / 2 - (count - 1) * CUT_PITCH / 2)
    return [round(first + i * CUT_PITCH, 3) for i in range(count)]


# Vias and wires

def via1(c, x, y):
    c.square("via1", x, y, 0.15)
    c.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(c, x, y):
    c.square("via2", x, y, 0.2)
    c.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    c.box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(c, x, y):
    c.square("via3", x, y, 0.2)
    c.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    c.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via4(c, x, y):
    c.square("via4", x, y, 0.8)
    c.box("met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)
    c.box("met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def stack(c, x, y, top="met4"):
    """Vias from met2 up to met4, or to met5."""
    via2(c, x, y)
    via3(c, x, y)
    c.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == "met5":
        via4(c, x, y)


def drop(c, x, y_pad, y_track):
    """A met1 riser from a contact pad to a met2 track, with its via."""
    c.box("met1", x - 0.07, min(y_pad, y_track), x + 0.07, max(y_pad, y_track))
    via1(c, x, y_track)


def track(c, y, x1, x2):
    c.box("met2", min(x1, x2) - 0.16, y - TRACK / 2, max(x1, x2) + 0.16, y + TRACK / 2)


def bus(c, x, y1, y2):
    c.box("met3", x - BUS / 2, min(y1, y2) - 0.17, x + BUS / 2, max(y1, y2) + 0.17)


def pad(c, x, y):
    c.square("mcon", x, y, CUT)
    c.box("met1", x - 0.115, y - 0.185, x + 0.115, y + 0.185)


# Devices

def xgs(x0, count, length):
    return [snap(x0 + SD + i * (SD + length) + length / 2) for i in range(count)]


def head(c, xg, y, length=0.15, npc=True):
    """Gate contact on a poly end at y, facing up."""
    if length < 0.27:
        c.box("poly", xg - 0.135, y + 0.155, xg + 0.135, y + 0.485)
    c.box("poly", xg - length / 2, y - 0.01, xg + length / 2, y + 0.485)
    c.square("licon", xg, y + 0.32, CUT)
    c.box("li", xg - 0.085, y + 0.155, xg + 0.085, y + 0.485)
    if npc:
        c.box("npc", xg - 0.185, y + 0.135, xg + 0.185, y + 0.505)
    pad(c, xg, y + 0.32)
    return y + 0.32


def mos(c, x0, y0, w, length, gates, model=NFET, heads=True):
    """Fingers in one diffusion, gate heads above; a None gate is a dummy tied to its outer strip."""
    count = len(gates)
    size = SD * (count + 1) + length * count
    c.box("diff", x0, y0, x0 + size, y0 + w)
    implant = "psdm" if model == PFET else "nsdm"
    c.box(implant, x0 - 0.125, y0 - 0.125, x0 + size + 0.125, y0 + w + 0.125)
    if model == LVT:
        c.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + size + 0.18, y0 + w + 0.18)
    centres = cut_centres(y0 + 0.06, y0 + w - 0.125)
    strips = [snap(x0 + SD / 2 + i * (SD + length)) for i in range(count + 1)]
    gates_x = xgs(x0, count, length)
    for xs in strips:
        for yc in centres:
            c.square("licon", xs, yc, CUT)
        c.box("li", xs - 0.085, centres[0] - 0.165, xs + 0.085, centres[-1] + 0.165)
        pad(c, xs, centres[0])
    top = y0 + w
    if not heads:
        for xg in gates_x:
            c.box("poly", xg - length / 2, y0 - 0.13, xg + length / 2, top + 0.13)
        return strips, gates_x, centres[0], None
    for index, (xg, gate) in enumerate(zip(gates_x, gates)):
        x = xg - length / 2
        c.box("poly", x, y0 - 0.13, x + length, top + 0.485)
        if length < 0.27:
            c.box("poly", xg - 0.135, top + 0.155, xg + 0.135, top + 0.485)
        c.square("licon", xg, top + 0.32, CUT)
        c.box("li", xg - 0.085, top + 0.155, xg + 0.085, top + 0.485)
        if gate is None:
            outer = strips[0] if index == 0 else strips[-1]
            c.box("li", outer - 0.085, centres[0] - 0.165, outer + 0.085, top + 0.485)
            c.box("li", min(outer, xg) - 0.085, top + 0.155, max(outer, xg) + 0.085, top + 0.485)
        else:
            pad(c, xg, top + 0.32)
    c.box("npc", gates_x[0] - 0.185, top + 0.135, gates_x[-1] + 0.185, top + 0.505)
    return strips, gates_x, centres[0], top + 0.32


@contextmanager
def flipped(c, y_axis):
    saved = c.trans
    c.trans = saved * db.DCplxTrans(1, 0, True, 0, 2 * y_axis)
    yield
    c.trans = saved


@contextmanager
def mirrored(c):
    saved = c.trans
    c.trans = saved * db.DCplxTrans(db.DTrans.M90)
    yield
    c.trans = saved


def tap(c, x1, x2, y, well=False, contacts=()):
    """Tap strip 0.30 um high from y, with li along it and met1 pads at the x given."""
    c.box("tap", x1, y, x2, y + 0.30)
    c.box("nsdm" if well else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.425)
    yc = snap(y + 0.15)
    c.box("li", x1 + 0.04, yc - 0.085, x2 - 0.04, yc + 0.085)
    count = int((x2 - x1 - 0.41) / 1.0 + 1e-6) + 1
    for i in range(count):
        c.square("licon", snap(x1 + 0.205 + i * 1.0), yc, CUT)
    for x in contacts:
        c.box("li", x - 0.085, yc - 0.165, x + 0.085, yc + 0.165)
        pad(c, x, yc)
    return yc


def resistor(c, x0, y0, w, l):
    """Straight res_high_po along x from x0, body centred on y0; returns the two heads' met1 centres."""
    head = 2.08
    size = l + 2 * head
    x1, x2 = x0 + head, x0 + head + l
    y1, y2 = y0 - w / 2, y0 + w / 2
    c.box("poly", x0, y1, x0 + size, y2)
    c.box("polyres", x1, y1, x2, y2)
    c.box("npc", x0 - 0.095, y1 - 0.095, x0 + size + 0.095, y2 + 0.095)
    c.box("psdm", x0 - 0.2, y0 - 0.635, x0 + size + 0.2, y0 + 0.635)
    c.box("rpm", x0 - 0.2, y0 - 0.635, x0 + size + 0.2, y0 + 0.635)
    rows = [y0] if w < 0.5 else [snap(y0 - 0.18), snap(y0 + 0.18)]
    metal = 0.13 if w < 0.5 else w / 2 - 0.05
    heads = []
    for body_end, outward in ((x1, -1), (x2, 1)):
        c.box("licon", body_end, y0 - 0.095, body_end + outward * 2.0, y0 + 0.095)
        c.box("li", body_end - outward * 0.08, y1, body_end + outward * head, y2)
        start = body_end + outward * 0.01
        for i in range(6):
            xm = snap(start + outward * (0.085 + i * 0.36))
            for ym in rows:
                c.square("mcon", xm, ym, CUT)
        c.box("met1", body_end - outward * 0.055, y0 - metal, body_end + outward * 2.05, y0 + metal)
        heads.append(snap(body_end + outward * 1.0))
    return heads


def via3_array(c, x1, y1, x2, y2):
    columns = max(1, int((x2 - x1 - 0.2) / 0.4) + 1)
    rows = max(1, int((y2 - y1 - 0.2) / 0.4) + 1)
    sx = (x1 + x2) / 2 - (columns - 1) * 0.2
    sy = (y1 + y2) / 2 - (rows - 1) * 0.2
    for i in range(columns):
        for j in range(rows):
            c.square("via3", snap(sx + i * 0.4), snap(sy + j * 0.4), 0.2)


def mim(c, x0, y0, w, l):
    """MIM from (x0, y0); the bottom plate's met3 reaches 0.2 um around, the top plate is met4."""
    c.box("capm", x0, y0, x0 + w, y0 + l)
    c.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    c.box("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    via3_array(c, x0 + 0.35, y0 + 0.35, x0 + w - 0.35, y0 + l - 0.35)


class Row:
    """One island of fingers; with flip the gate heads face down."""

    def __init__(self, c, x0, y0, w, length, gates, model=NFET, flip=False):
        if flip:
            with flipped(c, y0 + w / 2):
                strips, heads, sd, gate = mos(c, x0, y0, w, length, gates, model)
            sd, gate = 2 * y0 + w - sd, 2 * y0 + w - gate
        else:
            strips, heads, sd, gate = mos(c, x0, y0, w, length, gates, model)
        self.c, self.strips, self.heads, self.sd, self.gate = c, strips, heads, sd, gate
        self.nets = gates
        self.y0, self.w, self.flip = y0, w, flip
        self.x1 = x0
        self.x2 = strips[-1] + SD / 2

    def sd_to(self, indices, y):
        for i in indices:
            drop(self.c, self.strips[i], self.sd, y)

    def gate_to(self, indices, y):
        for i in indices:
            drop(self.c, self.heads[i], self.gate, y)


def row_width(count, length):
    return SD * (count + 1) + length * count


GAP = 0.9
SPACE = 0.4

# Control cells: finger gates, p strips and width, n strips and width; the n island covers the first fingers
CELLS = {
    "en_pb": (["inj_en"], ["vdd", "en_pb"], 1.0, ["vss", "en_pb"], 0.5),
    "gtar": (["div3_q", "div3_b"], ["vdd", "gtar", "v_tar"], 1.0, ["gtar", "v_tar"], 1.0),
    "gx": (["div3_q", "div3_b"], None, 0, ["i_neg", "gx", "vss"], 1.0),
    "div3_b": (["div3_q"], ["vdd", "div3_b"], 1.0, ["vss", "div3_b"], 0.5),
    "chan": (["div3_q", "div3_q"], ["vdd", "chan", "vdd"], 2.0, ["vss", "chan"], 2.0),
    "chb": (["band", "band"], ["vdd", "chb", "vdd"], 2.0, ["vss", "chb"], 2.0),
    "ch3": (["band", "div3_q", "div3_q", "band"], ["vdd", "ch3", "vdd", "ch3", "vdd"], 2.0,
            ["ch3", "b3m", "vss", "b3m", "ch3"], 2.0),
}
# Cells left to right; a | entry is a gap for a riser, jumper or well tap, a ~ entry empty room (um)
# that keeps the risers where the bias rows leave space for them
ORDER = ["|ntap", "|vss", "en_pb", "~1.69", "|en_pb", "|inj_en", "~5.91", "|v_tar", "gtar", "gx", "div3_b",
         "|div3_b", "|ntap2", "|gtar", "chan", "chb", "ch3", "~1.8", "|div3_q", "|vss_r", "|ntap3"]
TOP_NETS = ["inj_en", "div3_q", "band", "en_pb", "div3_b"]
MID_NETS = ["vss", "i_neg", "gx", "v_tar", "b3m", "en_pb", "div3_b", "gtar", "chan", "chb", "ch3", "vdd"]
JUMPERS = {"en_pb": ("mid", "top"), "div3_b": ("mid", "top")}


def plan(x_start):
    """x of each cell and of each gap's centre."""
    x = x_start
    gaps, cells = {}, {}
    for item in ORDER:
        if item.startswith("~"):
            x += float(item[1:])
        elif item.startswith("|"):
            gaps[item[1:]] = snap(x + GAP / 2)
            x += GAP
        else:
            cells[item] = x
            x += row_width(len(CELLS[item][0]), L) + SPACE
    return gaps, cells, x


def logic(c, y_top, x_start):
    """Control logic: p row above n row with shared gates, contacted above the p row."""
    gaps, cells, x_end = plan(x_start)
    top = {net: snap(y_top - 0.3 - i * PITCH) for i, net in enumerate(TOP_NETS)}
    y0p = snap(top[TOP_NETS[-1]] - 0.82 - 2.0)
    mid = {net: snap(y0p - 0.2 - i * PITCH) for i, net in enumerate(reversed(MID_NETS))}
    top_n = snap(mid["vss"] - 0.3)
    spans = {}

    def use(row, net, x):
        spans.setdefault((row, net), []).append(x)

    for name, x0 in cells.items():
        gates, p_strips, pw, n_strips, nw = CELLS[name]
        n_count = len(n_strips) - 1
        with flipped(c, top_n - nw / 2):
            strips, xg, sd, _ = mos(c, x0, top_n - nw, nw, L, gates[:n_count], NFET, heads=False)
        sd = 2 * top_n - nw - sd
        for xs, net in zip(strips, n_strips):
            if net:
                drop(c, xs, sd, mid[net])
                use("mid", net, xs)
        xg = xgs(x0, len(gates), L)
        if p_strips:
            strips, xg, sd, gy = mos(c, x0, y0p, pw, L, gates, PFET)
            for xs, net in zip(strips, p_strips):
                drop(c, xs, sd, mid[net])
                use("mid", net, xs)
            heads = [gy] * len(gates)
        else:
            heads = [head(c, x, y0p + 1.0, npc=False) for x in xg]
            c.box("npc", xg[0] - 0.185, y0p + 1.135, xg[-1] + 0.185, y0p + 1.505)
        for i, x in enumerate(xg):
            if i < n_count:
                c.box("poly", x - L / 2, top_n, x + L / 2, y0p + (0 if p_strips else 1.0))
            drop(c, x, heads[i], top[gates[i]])
            use("top", gates[i], x)

    # implants, well and taps
    x1, x2 = x_start, x_end
    c.box("nsdm", cells["en_pb"] - 0.125, top_n - 2.125, cells["ch3"] + row_width(4, L) + 0.125, top_n + 0.125)
    left_p = (cells["en_pb"], gaps["ntap2"] - GAP / 2 + 0.1)
    right_p = (gaps["ntap2"] + GAP / 2 - 0.1, cells["ch3"] + row_width(4, L))
    for a, b in (left_p, right_p):
        c.box("psdm", a - 0.125, y0p - 0.125, b + 0.125, y0p + 2.125)
    c.box("nwell", x1, y0p - 0.5, x2, y0p + 2.5)
    for name in ("ntap", "ntap2", "ntap3"):
        x = gaps[name]
        c.box("tap", x - 0.2, y0p + 0.3, x + 0.2, y0p + 1.7)
        c.box("nsdm", x - 0.325, y0p + 0.175, x + 0.325, y0p + 1.825)
        for yc in (y0p + 0.6, y0p + 1.0, y0p + 1.4):
            c.square("licon", x, yc, CUT)
        c.box("li", x - 0.085, y0p + 0.435, x + 0.085, y0p + 1.565)
        pad(c, x, y0p + 0.6)
        drop(c, x, y0p + 0.6, mid["vdd"])
        use("mid", "vdd", x)
    y_tap = snap(top_n - 2.7)
    tap(c, x1, x2, y_tap, contacts=[gaps["vss"], gaps["vss_r"]])
    # a second tap above the well keeps the replica row and the injector within latch-up reach
    tap(c, x1, x2, snap(y0p + 3.25), contacts=[gaps["vss"], gaps["vss_r"]])
    for name in ("vss", "vss_r"):
        drop(c, gaps[name], y_tap + 0.15, mid["vss"])
        use("mid", "vss", gaps[name])

    # jumpers from the outputs to the gate tracks
    for net in JUMPERS:
        x = gaps[net]
        c.box("met1", x - 0.07, mid[net], x + 0.07, top[net])
        via1(c, x, mid[net])
        via1(c, x, top[net])
        use("mid", net, x)
        use("top", net, x)
    return gaps, top, mid, y_tap, spans


# Every logic track spans both LO coupling columns, which lie over the logic, so that LO+ and LO- reach
# each of its nets alike and cancel there
COLUMN_REACH = 8.3


def tracks(c, top, mid, spans, extra):
    for (row, net), xs in spans.items():
        xs = xs + extra.get((row, net), [])
        y = (top if row == "top" else mid)[net]
        track(c, y, min(min(xs), -COLUMN_REACH), max(max(xs), COLUMN_REACH))


def sd_offset(w):
    return cut_centres(0.06, w - 0.125)[0]


def shield(c, y):
    track(c, y, -4.1, 4.1)
    via1(c, -4.1, y)
    via1(c, 4.1, y)


def pair(c, y, left, right=None, via=None):
    """Track pieces left and its mirror right of the axis, with vias to the buses at +/-via."""
    right = right or (-left[1], -left[0])
    track(c, y, *left)
    track(c, y, *right)
    if via is not None:
        via2(c, -via, y)
        via2(c, via, y)


def cross(c, y, x_from, bus_x):
    track(c, y, x_from, bus_x)
    via2(c, bus_x, y)


def quad_w(name):
    return size(name)[0] / 4


def quad_row(c, y0, w, flip, model=NFET):
    return Row(c, -row_width(6, L) / 2, y0, w, L, [None, "a", "a", "b", "b", None], model, flip)


SOURCES = [0, 1, 3, 5, 6]


def below_heads(y_track, w):
    """y0 of an upright row whose heads face a track above."""
    return y_track - 0.82 - w


def below_strips(y_track, w):
    """y0 of a flipped row whose strips face a track above."""
    return y_track - 0.5 - w + sd_offset(w)


def side(c, y):
    """Left side zone: MOS capacitors on xp, gyrator tails, pair tails."""
    # MOS capacitors, gates on the xp track of G2 row a
    caps = [("xcop", "vss"), ("xcsp", "chan"), ("xcbp", "chb"), ("xc3p", "ch3")]
    x = -4.8
    y0 = y["g0"] + 0.5 - sd_offset(size("xgyr/xcsp")[0])
    rows = []
    for name, net in caps:
        w, length = size("xgyr/" + name)
        x -= row_width(1, length)
        rows.append(Row(c, x, y0, w, length, ["xp"]))
        x -= 0.4
    c.box("nsdm", rows[-1].x1 - 0.125, y0 - 0.125, -4.8 + 0.125, y0 + max(r.w for r in rows) + 0.125)
    track(c, y["t"], rows[-1].heads[0], -X)
    c_tracks = [rows[0].sd - 0.5 - i * P for i in range(4)]
    # the side corridors move out where long capacitors need the room
    corridor = max(18.9, snap(-rows[-1].x1 + 0.5))
    for row, yt, reach in zip(rows, c_tracks, (None, -corridor_x(corridor, 0), -corridor_x(corridor, 1),
                                               -corridor_x(corridor, 2))):
        row.gate_to([0], y["t"])
        row.sd_to([0, 1], yt)
        track(c, yt, reach or row.strips[0], row.strips[1])

    # gyrator tails, tail1 on the G1 quad's track and tail2 on a riser from G2's
    tail1, tail2, vss = y["tail1"], y["tail1"] - P, y["tail1"] - 2 * P
    width = row_width(6, 1.0)
    a = Row(c, -4.8 - width, tail1 + 0.5 - sd_offset(1.0), 1.0, 1.0, ["i_dac"] * 6)
    b = Row(c, -4.8 - width, below_strips(vss - P, 1.0), 1.0, 1.0, ["i_dac"] * 6, flip=True)
    tail1b = vss - P
    a.sd_to([1, 5], tail1)
    a.sd_to([3], tail2)
    b.sd_to([3], tail1b)
    b.sd_to([1, 5], tail2)
    jog = a.x1 - 0.9
    track(c, tail1b, jog, b.strips[3])
    track(c, tail1, jog, a.strips[1])
    drop(c, jog, tail1, tail1b)
    via1(c, jog, tail1)
    a.sd_to([0, 2, 4, 6], vss)
    b.sd_to([0, 2, 4, 6], vss)
    track(c, tail1, a.strips[1], -1.44)
    track(c, tail2, a.strips[1], -3.5)
    track(c, y["tail2"], -3.5, -1.44)
    drop(c, -3.5, y["tail2"], tail2)
    via1(c, -3.5, y["tail2"])
    track(c, vss, a.strips[0], -4.1)
    dac_a, dac_b = a.gate + 0.5, b.gate - 0.5
    a.gate_to(range(6), dac_a)
    b.gate_to(range(6), dac_b)
    riser = a.x1 - 0.4
    track(c, dac_a, riser, 0)
    track(c, dac_b, riser, b.heads[-1])
    drop(c, riser, dac_a, dac_b)
    via1(c, riser, dac_a)
    tap(c, a.x1, -3.85, snap((c_tracks[-1] + dac_a) / 2 - 0.15), contacts=[-4.1])

    # pair tails on cs, units on i_neg and gx
    cs, vss2 = y["cs"], y["cs"] - P
    width = row_width(6, 1.0)
    gates = ["i_neg", "gx", "i_neg", "i_neg", "gx", "i_neg"]
    a = Row(c, -4.8 - width, cs + 0.5 - sd_offset(1.0), 1.0, 1.0, gates)
    b = Row(c, -4.8 - width, below_strips(vss2, 1.0), 1.0, 1.0, gates, flip=True)
    a.sd_to([1, 3, 5], cs)
    b.sd_to([1, 3, 5], cs)
    a.sd_to([0, 2, 4, 6], vss2)
    b.sd_to([0, 2, 4, 6], vss2)
    track(c, cs, a.strips[1], -1.44)
    track(c, vss2, a.strips[0], -4.1)
    ineg_a, gx_a = a.gate + 0.5, a.gate + 0.5 + P
    ineg_b, gx_b = b.gate - 0.5, b.gate - 0.5 - P
    neg = [i for i, g in enumerate(gates) if g == "i_neg"]
    aux = [i for i, g in enumerate(gates) if g == "gx"]
    a.gate_to(neg, ineg_a)
    a.gate_to(aux, gx_a)
    b.gate_to(neg, ineg_b)
    b.gate_to(aux, gx_b)
    for yt in (ineg_a, gx_a):
        track(c, yt, a.x1 - 0.9, 0)
    for yt in (ineg_b, gx_b):
        track(c, yt, min(a.x1 - 0.9, -16.0), b.heads[-1])
    for xr, y1, y2 in ((a.x1 - 0.4, ineg_a, ineg_b), (a.x1 - 0.9, gx_a, gx_b)):
        drop(c, xr, y1, y2)
        via1(c, xr, y1)
    y_tap = snap(gx_b - 0.7)
    tap(c, min(a.x1, -15.6), -3.85, y_tap, contacts=[-4.1])
    drop(c, -4.1, y_tap + 0.15, vss2)
    track(c, vss2, a.strips[0], -4.1)

    # vss riser
    drop(c, -4.1, c_tracks[0], vss2)
    via1(c, -4.1, vss)
    track(c, c_tracks[0], rows[0].strips[0], -4.1)
    return {"c": c_tracks, "corridor": corridor, "tap": y_tap + 0.15, "ineg": ineg_b, "gx": gx_b, "dac": dac_a,
            "ineg_a": ineg_a, "vss": vss2, "vss_x": a.strips[0]}


def corridor_x(first, index):
    """Distance from the axis of side corridor index (chan, chb, ch3, gx, i_neg), the first at first."""
    return snap(first + 0.5 * index)


MIM_X = (-18.27, -4.27)
BASE = [-35.515]


def Y(value):
    """A height of the lower region, given as it was with the lowest injector gate track at -35.515."""
    return snap(BASE[0] + value + 35.515)


COLUMN_X = (-7.87, -4.27, -41.3)


def column():
    """x range and top of the left LO coupling column."""
    a, b, top = COLUMN_X
    return a, b, Y(top)


TAB = -18.77


def capacitors(c, y, zone):
    """Left MIMs: TAR capacitor half, reservoir (v_inj left, v_tail right) and the LO coupling column."""
    x2 = MIM_X[1]
    for top, net_y, reach, name in ((-0.5, y["c0"], -5.0, "xnegm/xct1"),
                                    (-19.3, zone["vss"], zone["vss_x"], "xinj/xcres1")):
        w, l = size(name)
        x1 = x2 - w
        mim(c, x1, top - l, w, l)
        c.box("met3", TAB - 0.3, top - l - 0.2, x1, top + 0.2)
        via2(c, TAB, net_y)
        track(c, net_y, TAB, reach)
    w, l = size("xinj/xccp")
    a, b, top = column()
    mim(c, b - w, top - l, w, l)

    # tm strap between the halves
    c.box("met4", x2 - 0.4, -5.3, 0, -4.7)
    # reservoir plate to its stack beside the TAR replica
    c.box("met4", x2 - 0.4, Y(-36.15), -1.7, Y(-35.85))
    c.box("met4", x2 - 0.4, Y(-36.15), x2 + 0.2, -36.0)


def bias(c, gate_y, v_tail=None):
    """Gate bias resistor of one side and its node's riser to the coupling column; with v_tail, the level
    resistor in two series halves joined at their outer heads, and the riser from the tail row."""
    x, island, row = -6.5, Y(-38.8), Y(-36.9)
    width, length = size("xinj/xrbp")
    v_inj, gate = resistor(c, -4.08 - length - 4.16, row, width, length)
    via1(c, gate, row)
    track(c, row, x, gate)
    drop(c, x, gate_y, island)
    via1(c, x, gate_y)
    via1(c, x, row)
    via1(c, x, island)
    stack(c, x, island)
    c.box("met4", x - 0.45, column()[2] - 0.6, x + 0.45, island + 0.17)
    c.box("met1", v_inj - 0.07, Y(-40.41), v_inj + 0.07, row)
    via1(c, v_inj, Y(-40.41))
    track(c, Y(-40.41), v_inj, -1.7)
    if v_tail is None:
        return
    width, length = size("xinj/xlev")
    half = length / 2
    outer_a, v_tail_head = resistor(c, -4.08 - half - 4.16, Y(-38.17), width, half)
    outer_b, inner_b = resistor(c, -4.08 - half - 4.16, Y(-39.44), width, half)
    c.box("met1", outer_a - 0.14, Y(-39.44), outer_a + 0.14, Y(-38.17))
    drop(c, inner_b, Y(-39.44), Y(-40.41))
    via1(c, v_tail_head, Y(-38.17))
    track(c, Y(-38.17), v_tail_head, V_TAIL_X)
    drop(c, V_TAIL_X, v_tail, Y(-38.17))


# x of the v_tail risers, to the right reservoir plate and from the injector's tail row, and of the
# div3_b riser from the injector's switches, right of the bias risers
V_PLATE_X, V_TAIL_X, DIV3_B_X = 1.7, 9.5, 11.0
OUT_TRIM = -1.8
# t's two risers beside the LO pair, outside the gate nodes' risers so that both see the same
T_RISER_X = 7.5
# gp's track runs on past its riser to balance gn, whose riser side carries dx's switches
GP_STUB = 3.0


def replica(c):
    """TAR replica and TAR on cs about the axis, and the reservoir plates' stacks."""
    gates = [Y(-36.0), Y(-36.46), Y(-36.92)]          # plates, v_tar, gtar
    y0 = gates[-1] - 0.82 - 2.0
    tar = Row(c, -3.2, y0, size("xnegm/xrtar")[0], L, ["v_tar"])
    sw = Row(c, 2.1, y0, size("xnegm/xtar")[0] / 2, L, ["gtar"] * 2)
    sds = [Y(-39.95) - i * P for i in range(4)]       # cs, v_inj, v_tar, tm
    tar.gate_to([0], gates[1])
    sw.gate_to([0, 1], gates[2])
    tar.sd_to([1], sds[0])
    tar.sd_to([0], sds[2])
    sw.sd_to([0, 2], sds[0])
    sw.sd_to([1], sds[3])
    track(c, sds[0], tar.strips[1], sw.strips[2])
    via2(c, CS, sds[0])

    # v_inj plate down to the v_inj track; v_tail plate down to the level resistor's track
    drop(c, -1.7, gates[0], sds[1])
    via1(c, -1.7, gates[0])
    stack(c, -1.7, gates[0])
    track(c, sds[1], -1.7, 1.7)
    drop(c, V_PLATE_X, gates[0], Y(-38.17))
    via1(c, V_PLATE_X, gates[0])
    via1(c, V_PLATE_X, Y(-38.17))
    stack(c, V_PLATE_X, gates[0])

    track(c, gates[1], -3.6, tar.heads[0])
    track(c, sds[2], -3.6, tar.strips[0])
    drop(c, -3.6, gates[1], sds[2])
    via1(c, -3.6, gates[1])
    track(c, gates[2], sw.heads[0], sw.heads[1] + 1.0)
    track(c, sds[3], 0, sw.strips[1])
    stack(c, 0, sds[3], "met5")
    c.box("met5", -0.8, sds[3], 0.8, -4.2)
    via4(c, 0, -5.0)
    return gates, sds


def logic_x_start():
    gaps, _, _ = plan(0)
    return -3.6 - gaps["v_tar"]


def control(c, inj, zone, rep):
    """Control logic under the coupling columns, and its risers."""
    gaps, top, mid, y_tap, spans = logic(c, Y(-42.3), logic_x_start())
    extra = {}

    def riser(x, y_from, y_to, row=None, net=None):
        drop(c, x, y_from, y_to)
        via1(c, x, y_from)
        if row:
            extra.setdefault((row, net), []).append(x)

    # from the injector's gate tracks
    for net, row in (("inj_en", "top"), ("en_pb", "top"), ("div3_q", "top"), ("div3_b", "top")):
        x = DIV3_B_X if net == "div3_b" else gaps[net]
        y_from = inj["gates"][net]
        track(c, y_from, x, inj["heads"][net])
        riser(x, y_from, (top if row == "top" else mid)[net], row, net)

    # from the replica
    gates, sds = rep
    c.box("met1", gaps["v_tar"] - 0.07, mid["v_tar"], gaps["v_tar"] + 0.07, sds[2])
    via1(c, gaps["v_tar"], mid["v_tar"])
    extra.setdefault(("mid", "v_tar"), []).append(gaps["v_tar"])
    track(c, gates[2], 3.0, gaps["gtar"])
    riser(gaps["gtar"], gates[2], mid["gtar"], "mid", "gtar")

    # vss from the pair tails' taps
    for name, side in (("vss", -1), ("vss_r", 1)):
        x = gaps[name]
        c.box("li", x - 0.085, zone["tap"] - 0.165, x + 0.085, zone["tap"] + 0.165)
        pad(c, x, zone["tap"])
        riser(x, zone["tap"], mid["vss"], "mid", "vss")

    # side corridors
    corridor = {"chan": corridor_x(zone["corridor"], 0), "chb": corridor_x(zone["corridor"], 1),
                "ch3": corridor_x(zone["corridor"], 2)}
    for index, (net, x) in enumerate(corridor.items()):
        for side in (-1, 1):
            y = zone["c"][1 + index]
            track(c, y, side * 16.0, side * x)
            riser(side * x, y, mid[net], "mid", net)
    for net, x, y in (("gx", -corridor_x(zone["corridor"], 3), zone["gx"]),
                      ("i_neg", -corridor_x(zone["corridor"], 4), zone["ineg"])):
        track(c, y, -16.0, x)
        riser(x, y, mid[net], "mid", net)
    track(c, 0.0, 17.0, corridor_x(zone["corridor"], 3))
    riser(corridor_x(zone["corridor"], 3), 0.0, mid["vdd"], "mid", "vdd")
    tracks(c, top, mid, spans, extra)
    return top, mid, gaps


def lo_straps(c):
    """LO straps in met2 under the coupling columns' bottom plates."""
    y_p, y_n = Y(-59.7), Y(-60.3)
    a, b, top = column()
    bottom = top - size("xinj/xccp")[1]
    for side, y in ((-1, y_p), (1, y_n)):
        x1, x2 = sorted((side * -a, side * -b)) if side == 1 else (a, b)
        c.box("met3", x1 - 0.2, y - 0.3, x2 + 0.2, bottom)
        via2(c, (x1 + x2) / 2, y)
    track(c, y_p, (a + b) / 2, 0.5)
    track(c, y_n, -0.5, -(a + b) / 2)
    return y_p, y_n


def injector(c, y_top, zone):
    """Injector under the lvt quad, from the top: the switches' gate tracks, the switch band (tail mirrors
    for the outputs, cascode switches, dx's switches), the LO pair and the tail row. The tank's buses end
    above the LO pair, so that no output wire crosses a gate node that carries the LO. Returns the
    heights that the rest of the core reaches."""
    # gate tracks of the switch band
    nets = ["vdd", "vss", "inj_en", "en_pb", "div3_q", "div3_b", "v_tail"]
    ys = {net: snap(y_top - (i + 1) * P) for i, net in enumerate(nets)}
    low = ys[nets[-1]]

    # switch band, heads up: chains one and two share the LO pair's pitch, so that their drains of m1
    # and m2 stand over the pair's own
    w, length = size("xinj/xc1o")
    chain1 = Row(c, -3.315, below_heads(low, w), w, length, ["en_pb", "inj_en", "vss", "inj_en", "vss"])
    chain2 = Row(c, 0.465, below_heads(low, w), w, length, ["en_pb", "en_pb"])
    w, length = size("xinj/xsxn")
    chain3 = Row(c, chain2.x2 + 0.7, below_heads(low, w), w, length, ["div3_q", "en_pb", "div3_q", "div3_b"])
    w, length = size("xinj/xdp")[0] / 2, size("xinj/xdp")[1]
    sink = Row(c, chain1.x1 - 0.7 - row_width(4, length), below_heads(low, w), w, length, ["v_tail"] * 4)
    c.box("nsdm", chain1.x1 - 0.125, chain1.y0 - 0.125, chain2.x2 + 0.125, chain1.y0 + chain1.w + 0.125)
    heads = {}
    for row in (chain1, chain2, chain3, sink):
        for index, net in enumerate(row.nets):
            row.gate_to([index], ys[net])
            heads.setdefault(net, []).append(row.heads[index])

    # between the band and the pair
    names = ["outp", "outn", "dx", "vdd", "sp", "sn", "vss", "d1", "d2", "t"]
    between = dict(zip(names, (min(r.sd for r in (chain1, chain2, chain3, sink)) - 0.5 - i * P
                               for i in range(len(names)))))
    for row, strips in ((chain1, ["sp", "outp", "d1", "dx", "d2", "outp"]), (chain2, ["d1", "vdd", "d2"]),
                        (chain3, ["sn", None, "outn", "dx", "vdd"]), (sink, ["vss", "sp", "vss", "sn", "vss"])):
        for index, net in enumerate(strips):
            if net:
                row.sd_to([index], between[net])
    track(c, between["outp"], chain1.strips[1], chain1.strips[5])
    via2(c, -OUT, between["outp"])
    # outn's track runs as long as outp's, so that the pair's wiring matches
    track(c, between["outn"], OUT + min(OUT_TRIM, 0), chain3.strips[2])
    via2(c, OUT, between["outn"])
    track(c, between["dx"], chain1.strips[3], chain3.strips[3])
    track(c, between["vdd"], chain2.strips[1], chain3.strips[4])
    track(c, between["sp"], sink.strips[1], chain1.strips[0])
    track(c, between["sn"], sink.strips[3], chain3.strips[0])
    x_vss = logic_x_start() + plan(0)[0]["vss"]
    track(c, between["vss"], x_vss, sink.strips[4])
    via1(c, x_vss, between["vss"])
    track(c, between["d1"], chain1.strips[2], chain2.strips[0])
    track(c, between["d2"], chain1.strips[4], chain2.strips[2])

    # vdd: the gates and the band's vdd strips, from the right corridor's riser
    x_vdd = corridor_x(zone["corridor"], 3)
    track(c, ys["vdd"], chain2.strips[1], x_vdd)
    via1(c, x_vdd, ys["vdd"])
    x_jog = chain3.x2 + 0.45
    c.box("met1", chain3.strips[4] - 0.115, chain3.sd - 0.185, x_jog + 0.07, chain3.sd + 0.185)
    drop(c, x_jog, chain3.sd, ys["vdd"])
    track(c, ys["vss"], x_vss, max(heads["vss"]))
    via1(c, x_vss, ys["vss"])
    for net in ("inj_en", "en_pb"):
        track(c, ys[net], min(heads[net]), max(heads[net]))
    track(c, ys["div3_q"], min(heads["div3_q"]), max(heads["div3_q"]))
    track(c, ys["v_tail"], min(heads["v_tail"]), V_TAIL_X)
    via1(c, V_TAIL_X, ys["v_tail"])

    # LO pair: m1 and m2 each four fingers, m1 m2 m1 m2 in pairs about their drains, end dummies on t
    t = between["t"]
    w, length = size("xinj/xm1")[0] / 4, size("xinj/xm1")[1]
    gates = [None, "gp", "gp", "gn", "gn", "gp", "gp", "gn", "gn", None]
    lo = Row(c, -row_width(10, length) / 2, below_strips(t, w), w, length, gates, NFET, True)
    lo.sd_to([0, 1, 3, 5, 7, 9, 10], t)
    lo.sd_to([2, 6], between["d1"])
    lo.sd_to([4, 8], between["d2"])
    track(c, t, -T_RISER_X, T_RISER_X)
    gp, gn = lo.gate - 0.5, lo.gate - 0.5 - P
    lo.gate_to([1, 2, 5, 6], gp)
    lo.gate_to([3, 4, 7, 8], gn)
    track(c, gp, -6.5 - GP_STUB, lo.heads[6])
    track(c, gn, lo.heads[3], 6.5)

    # tail and replica, heads down on v_tail; the strips face t, v_tail and vss above
    t_low, v_drain, vss_t = gn - 2 * P, gn - 3 * P, gn - 4 * P
    w, length = size("xinj/xrep")[0] / 2, size("xinj/xrep")[1]
    fingers = 2 + round(size("xinj/xtail")[0] / w)
    tail = Row(c, -row_width(fingers, length) / 2, below_strips(vss_t, w), w, length, ["v_tail"] * fingers,
               NFET, True)
    tail.sd_to(list(range(0, fingers + 1, 2)), vss_t)
    tail.sd_to([1], v_drain)
    tail.sd_to(list(range(3, fingers + 1, 2)), t_low)
    track(c, t_low, -T_RISER_X, T_RISER_X)
    for x in (-T_RISER_X, T_RISER_X):
        drop(c, x, t, t_low)
        via1(c, x, t)
    v_gate = tail.gate - 0.5
    tail.gate_to(range(fingers), v_gate)
    # these tracks run to both sides, so that they cross both gate nodes' risers alike
    track(c, v_gate, -V_TAIL_X, V_TAIL_X)
    track(c, v_drain, -V_TAIL_X, V_TAIL_X)
    via1(c, V_TAIL_X, v_gate)
    via1(c, V_TAIL_X, v_drain)
    x_vss_r = logic_x_start() + plan(0)[0]["vss_r"]
    track(c, vss_t, x_vss, x_vss_r)
    via1(c, x_vss, vss_t)
    via1(c, x_vss_r, vss_t)

    far = {net: (max if net in ("inj_en", "en_pb") else min)(heads[net]) for net in ("inj_en", "en_pb", "div3_q", "div3_b")}
    return {"base": v_gate, "gates": dict(ys, gp=gp, gn=gn), "heads": far,
            "out": {-1: between["outp"], 1: between["outn"]}}


def draw_core(c):
    """The core about x = 0, p side on the left, from the loads at the top down."""
    # loads, the vdd track above them; the inner-node load is folded in two
    # series halves on two rows, joined at their outer heads
    y_vdd = 0.0
    y_xa, y_xl, y_ol = y_vdd - 1.0, y_vdd - 2.27, y_vdd - 3.54
    reach = 0.0
    width, length = size("xgyr/xrxpa")
    for mirror in (False, True):
        with mirrored(c) if mirror else nullcontext():
            outer_a, inner_a = resistor(c, -3.0 - length - 4.16, y_xa, width, length)
            outer_b, inner_b = resistor(c, -3.0 - length - 4.16, y_xl, width, length)
            drop(c, inner_a, y_xa, y_vdd)
            c.box("met1", outer_a - 0.14, y_xl, outer_a + 0.14, y_xa)
            via1(c, inner_b, y_xl)
            track(c, y_xl, inner_b, -X)
            via2(c, -X, y_xl)
    reach = max(reach, 3.0 + length + 4.16 - 1.08)
    width, length = size("xgyr/xrlp")
    for mirror in (False, True):
        with mirrored(c) if mirror else nullcontext():
            outer, inner = resistor(c, -3.0 - length - 4.16, y_ol, width, length)
            via1(c, inner, y_ol)
            track(c, y_ol, inner, -OUT)
            via2(c, -OUT, y_ol)
            drop(c, outer, y_ol, y_vdd)
    reach = max(reach, 3.0 + length + 4.16 - 1.08)
    # the vdd track reaches the right corridor's riser at x = 17 whatever the loads' length
    reach = max(reach, 17.0)
    track(c, y_vdd, -reach, reach)

    # G2 quad: row a has G2p left, row b G2n left
    t = y_ol - 1.0
    pair(c, t, (-X, -0.24), via=X)
    w = quad_w("xgyr/xg2p")
    a = quad_row(c, below_heads(t, w), w, False)
    a.gate_to([1, 2, 3, 4], t)
    m = [a.sd - 0.5 - i * P for i in range(4)]
    pair(c, m[0], (-OUT, -0.48), via=OUT)
    cross(c, m[1], -0.48, OUT)
    track(c, m[2], -1.44, 1.44)
    cross(c, m[3], 0.48, -OUT)
    a.sd_to([2, 4], m[0])
    a.sd_to(SOURCES, m[2])
    b = quad_row(c, below_strips(m[3], w), w, True)
    b.sd_to([2], m[1])
    b.sd_to([4], m[3])
    b.sd_to(SOURCES, m[2])
    tail2 = m[2]

    # G2 row b gates, G1 row a gates; vss shields keep the crossings alike
    g = [b.gate - 0.5 - i * P for i in range(5)]
    shield(c, g[0])
    cross(c, g[1], -0.72, X)
    cross(c, g[2], 0.72, -X)
    shield(c, g[3])
    pair(c, g[4], (-OUT, -0.24), via=OUT)
    b.gate_to([1, 2], g[1])
    b.gate_to([3, 4], g[2])
    w = quad_w("xgyr/xg1p")
    a = quad_row(c, below_heads(g[4], w), w, False)
    a.gate_to([1, 2, 3, 4], g[4])

    # G1 quad: row a has G1p left (drain xn)
    n = [a.sd - 0.5 - i * P for i in range(4)]
    cross(c, n[0], -0.48, X)
    track(c, n[1], -1.44, 1.44)
    cross(c, n[2], 0.48, -X)
    pair(c, n[3], (-X, -0.48), via=X)
    a.sd_to([2], n[0])
    a.sd_to([4], n[2])
    a.sd_to(SOURCES, n[1])
    b = quad_row(c, below_strips(n[3], w), w, True)
    b.sd_to([2, 4], n[3])
    b.sd_to(SOURCES, n[1])
    tail1 = n[1]

    # G1 row b gates, lvt row a gates
    h = [b.gate - 0.5 - i * P for i in range(4)]
    shield(c, h[0])
    cross(c, h[1], -0.72, OUT)
    cross(c, h[2], 0.72, -OUT)
    shield(c, h[3])
    b.gate_to([1, 2], h[1])
    b.gate_to([3, 4], h[2])
    w = quad_w("xnegm/xnp")
    a = quad_row(c, below_heads(h[3], w), w, False, LVT)
    a.gate_to([1, 2], h[1])
    a.gate_to([3, 4], h[2])

    # lvt quad: row a has xnp left
    k = [a.sd - 0.5 - i * P for i in range(4)]
    pair(c, k[0], (-OUT, -0.48), via=OUT)
    cross(c, k[1], -0.48, OUT)
    track(c, k[2], -1.44, 1.44)
    via2(c, CS, k[2])
    cross(c, k[3], 0.48, -OUT)
    a.sd_to([2, 4], k[0])
    a.sd_to(SOURCES, k[2])
    b = quad_row(c, below_strips(k[3], w), w, True, LVT)
    b.sd_to([2], k[1])
    b.sd_to([4], k[3])
    b.sd_to(SOURCES, k[2])

    # lvt row b gates
    j0 = b.gate - 0.5
    b.gate_to([1, 2, 3, 4], j0)
    pair(c, j0, (-OUT, -0.24), via=OUT)

    side_y = dict(t=t, g0=g[0], tail1=tail1, tail2=tail2, cs=k[2])
    zone = side(c, side_y)
    side_y["c0"] = zone["c"][0]
    with mirrored(c):
        side(c, side_y)
    inj = injector(c, j0, zone)
    BASE[0] = inj["base"]
    for mirror in (False, True):
        with mirrored(c) if mirror else nullcontext():
            capacitors(c, side_y, zone)
    bias(c, inj["gates"]["gp"], inj["gates"]["v_tail"])
    with mirrored(c):
        bias(c, inj["gates"]["gn"])
    rep = replica(c)
    top_l, mid_l, gaps = control(c, inj, zone, rep)
    y_p, y_n = lo_straps(c)
    labels = {"inj_p": ("met2", 0, y_p), "inj_n": ("met2", 0, y_n),
              "outp": ("met3", -OUT, m[0]), "outn": ("met3", OUT, m[0]),
              "div3_q": ("met2", gaps["div3_q"], top_l["div3_q"]), "band": ("met2", gaps["gtar"] + 3.0, top_l["band"]),
              "inj_en": ("met2", gaps["inj_en"], top_l["inj_en"]), "v_inj": ("met2", 0.0, rep[1][1]),
              "v_tar": ("met2", -3.6, Y(-36.46)), "i_dac": ("met2", 0.0, zone["dac"]), "i_neg": ("met2", 0.0, zone["ineg_a"]),
              "vdd": ("met2", 0.0, y_vdd), "vss": ("met2", 0.0, mid_l["vss"])}
    for net, (layer, x, y) in labels.items():
        c.text(layer, x, y, net)

    # met3 buses of the tank nodes and cs
    for sign in (-1, 1):
        bus(c, sign * X, y_xl, n[3])
        bus(c, sign * OUT, y_ol, inj["out"][sign])
    bus(c, CS, k[2], rep[1][0])


def main():
    parser = argparse.ArgumentParser(description="Draw the ILFD23 core")
    parser.add_argument("gds", help="GDS file to write")
    args = parser.parse_args()
    files = ["ilfd_core", "ilfd_inj", "ilfd_gyrator", "ilfd_negm"]
    SIZES.update(read_sizes([os.path.join(ROOT, "ip", f + ".spice") for f in files]))
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "ilfd_core")
    draw_core(canvas)
    box = canvas.cell.dbbox()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"layout: wrote {args.gds}, ilfd_core {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
