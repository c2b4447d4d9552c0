# ILFD23 core layout

import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Device rules, um
SD = 0.33            # contacted source/drain strip
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.34
HEAD_LOW = 0.155     # gate pad above the diffusion
HEAD_HIGH = 0.485
ISLAND_GAP = 0.30
TAP_GAP = 0.40
WIRE = 0.26          # met1 riser
TRACK = 0.28         # met2 track
TRACK_PITCH = 0.42
SPINE = 0.40         # met3 spine
SPINE_PITCH = 0.70
STRAP = 0.60         # met4 strap


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# Netlist reading

class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.w = params.get("w")
        self.l = params.get("l")


def read_netlist(paths, top):
    subckts = {}
    for path in paths:
        current = None
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif key == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    devices = {}

    def flatten(name, prefix, netmap):
        for words in subckts[name]["lines"]:
            if not words[0].lower().startswith("x"):
                sys.exit(f"layout: {prefix}{words[0]} is an ideal element, which the layout cannot draw")
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = float(value)
                else:
                    nodes.append(word)
            model = nodes[-1]
            nets = [netmap.get(n, prefix + n) for n in nodes[:-1]]
            inst = prefix + words[0]
            if model in subckts:
                flatten(model, inst + "/", dict(zip(subckts[model]["ports"], nets)))
            else:
                devices[inst] = Device(inst, model, nets, params)

    flatten(top, "", {p: p for p in subckts[top]["ports"]})
    return subckts[top]["ports"], devices


# Drawing surface

class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                              nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, name):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(nm(x), nm(y))))


def cut_centres(low, high):
    """Centres of a column of 0.17 um cuts that fits in [low, high]."""
    span = high - low
    count = max(1, int((span - CUT) / CUT_PITCH + 1e-6) + 1)
    first = snap((low + high) / 2 - (count - 1) * CUT_PITCH / 2)
    return [round(first + i * CUT_PITCH, 3) for i in range(count)]


# Fingers and islands

class Finger:
    def __init__(self, device, gate, left, right, length, width):
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right
        self.length = length
        self.width = width


def unit_fingers(device, count, source_left=True, width=None):
    """A device as count fingers that alternate drain and source, starting with the source."""
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    width = device.w / count if width is None else width
    fingers = []
    left = source if source_left else drain
    for _ in range(count):
        right = drain if left == source else source
        fingers.append(Finger(device, gate, left, right, device.l, width))
        left = right
    return fingers


def dummy(net, length, width):
    return Finger(None, net, net, net, length, width)


def chain(*groups):
    fingers = [f for group in groups for f in group]
    for a, b in zip(fingers, fingers[1:]):
        if a.right != b.left:
            sys.exit(f"layout: fingers of {a.device and a.device.name} and {b.device and b.device.name} "
                     f"do not share a strip ({a.right} and {b.left})")
    return fingers


def with_dummies(fingers):
    """Shorted dummy fingers at both ends, gate tied to the outer strip."""
    first, last = fingers[0], fingers[-1]
    return [dummy(first.left, first.length, first.width)] + fingers + \
        [dummy(last.right, last.length, last.width)]


class Island:
    kind = "mos"

    def __init__(self, fingers, model):
        self.fingers = fingers
        self.model = model
        self.internal = set()
        self.width = fingers[0].width
        for f in fingers:
            if abs(f.width - self.width) > 1e-6:
                sys.exit(f"layout: island of {f.device.name} mixes finger widths")
        self.size = SD * (len(fingers) + 1) + sum(f.length for f in fingers)
        self.height = self.width

    def draw(self, canvas, x0, y0, sd_pins, gate_pins):
        w = self.width
        nets = [self.fingers[0].left] + [f.right for f in self.fingers]
        canvas.box("diff", x0, y0, x0 + self.size, y0 + w)
        if self.model == LVT:
            canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + self.size + 0.18, y0 + w + 0.18)
        centres = cut_centres(y0 + 0.06, y0 + w - 0.125)
        x = x0
        strips = []
        for index, net in enumerate(nets):
            xs = snap(x + SD / 2)
            strips.append(xs)
            for yc in centres:
                canvas.square("licon", xs, yc, CUT)
            canvas.box("li", xs - 0.085, centres[0] - 0.165, xs + 0.085, centres[-1] + 0.165)
            if net not in self.internal:
                canvas.square("mcon", xs, centres[0], CUT)
                sd_pins.append((net, xs, centres[0] + 0.145))
            x += SD
            if index < len(self.fingers):
                x += self.fingers[index].length
        heads = []
        x = x0 + SD
        for index, f in enumerate(self.fingers):
            xg = snap(x + f.length / 2)
            canvas.box("poly", x, y0 - 0.13, x + f.length, y0 + w + HEAD_HIGH)
            if f.length < 0.27:
                canvas.box("poly", xg - 0.135, y0 + w + HEAD_LOW, xg + 0.135, y0 + w + HEAD_HIGH)
            canvas.square("licon", xg, y0 + w + 0.32, CUT)
            canvas.box("li", xg - 0.085, y0 + w + HEAD_LOW, xg + 0.085, y0 + w + HEAD_HIGH)
            heads.append(xg)
            if f.device is None:
                outer = strips[0] if index == 0 else strips[-1]
                canvas.box("li", outer - 0.085, centres[0] - 0.165, outer + 0.085, y0 + w + HEAD_HIGH)
                canvas.box("li", min(outer, xg) - 0.085, y0 + w + HEAD_LOW,
                           max(outer, xg) + 0.085, y0 + w + HEAD_HIGH)
            else:
                canvas.square("mcon", xg, y0 + w + 0.32, CUT)
                gate_pins.append((f.gate, xg, y0 + w + 0.175))
            x += f.length + SD
        canvas.box("npc", heads[0] - 0.185, y0 + w + 0.135, heads[-1] + 0.185, y0 + w + 0.505)


class Tap(Island):
    kind = "tap"

    def __init__(self, net, well):
        self.net = net
        self.well = well
        self.size = 0.41
        self.height = 0.5
        self.model = None

    def draw(self, canvas, x0, y0, sd_pins, gate_pins):
        canvas.box("tap", x0, y0, x0 + self.size, y0 + self.height)
        implant = "nsdm" if self.well else "psdm"
        canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + self.size + 0.125, y0 + self.height + 0.125)
        xs = snap(x0 + self.size / 2)
        yc = y0 + 0.25
        canvas.square("licon", xs, yc, CUT)
        canvas.box("li", xs - 0.085, yc - 0.165, xs + 0.085, yc + 0.165)
        canvas.square("mcon", xs, yc, CUT)
        sd_pins.append((self.net, xs, yc + 0.145))


class Resistor:
    """Straight res_high_po along x, both heads wired down."""
    kind = "res"
    HEAD = 2.08

    def __init__(self, device):
        self.device = device
        self.w = device.w
        self.l = device.l
        self.size = self.l + 2 * self.HEAD
        self.height = 0.69
        self.model = RES

    def draw(self, canvas, x0, y0, sd_pins, gate_pins):
        w, l, head = self.w, self.l, self.HEAD
        x1, x2 = x0 + head, x0 + head + l
        yc = snap(y0 + self.height / 2)
        y1, y2 = yc - w / 2, yc + w / 2
        canvas.box("poly", x0, y1, x0 + self.size, y2)
        canvas.box("polyres", x1, y1, x2, y2)
        canvas.box("npc", x0 - 0.095, y1 - 0.095, x0 + self.size + 0.095, y2 + 0.095)
        canvas.box("psdm", x0 - 0.2, yc - 0.635, x0 + self.size + 0.2, yc + 0.635)
        rows = [yc] if w < 0.5 else [snap(yc - 0.18), snap(yc + 0.18)]
        metal = 0.13 if w < 0.5 else w / 2 - 0.05
        for body_end, outward, net in ((x1, -1, self.device.nets[0]), (x2, 1, self.device.nets[1])):
            far = body_end + outward * 2.0
            canvas.box("licon", body_end, yc - 0.095, far, yc + 0.095)
            near_li = body_end - outward * 0.08
            canvas.box("li", near_li, y1, body_end + outward * head, y2)
            start = body_end + outward * 0.01
            for i in range(6):
                xm = snap(start + outward * (0.085 + i * 0.36))
                for ym in rows:
                    canvas.square("mcon", xm, ym, CUT)
            canvas.box("met1", body_end - outward * 0.055, yc - metal, body_end + outward * 2.05, yc + metal)
            xp = snap(body_end + outward * 1.0)
            sd_pins.append((net, xp, yc + metal))


# Rows and channels

class Row:
    """Islands side by side on one baseline; each tap starts a segment with its own rail and well."""

    def __init__(self, name, islands, tap=None, well=False, bottom_order=(), top_order=()):
        self.name = name
        self.items = ([Tap(tap, well)] if tap else []) + list(islands)
        self.bottom_order = list(bottom_order)
        self.top_order = list(top_order)
        self.sd_pins = []
        self.gate_pins = []
        self.height = max(item.height for item in self.items)
        self.width = 0.0

    def draw(self, canvas, x0, y0):
        x = x0
        previous = None
        segments = []
        for item in self.items:
            if previous is not None:
                if item.kind == "tap":
                    x += 1.0
                elif previous.kind == "tap":
                    x += TAP_GAP
                else:
                    x += 0.9 if item.kind == "res" else ISLAND_GAP
            if item.kind == "tap" or not segments:
                segments.append([item, x, []])
            if item.kind != "tap":
                segments[-1][2].append((item, x))
            item.draw(canvas, x, y0, self.sd_pins, self.gate_pins)
            x += item.size
            previous = item
        self.width = x - x0

        for tap, start, members in segments:
            transistors = [(item, at) for item, at in members if item.kind == "mos"]
            end = members[-1][1] + members[-1][0].size if members else start + tap.size
            if transistors:
                kinds = {item.model == PFET for item, _ in transistors}
                if len(kinds) > 1:
                    sys.exit(f"layout: row {self.name} mixes nfet and pfet islands in one segment")
                implant = "psdm" if kinds.pop() else "nsdm"
                canvas.box(implant, transistors[0][1] - 0.125, y0 - 0.125, end + 0.125,
                           y0 + max(item.height for item, _ in transistors) + 0.125)
            if tap.kind == "tap":
                self.draw_rail(canvas, start, end, y0, tap.well)
                if tap.well:
                    canvas.box("nwell", start - 0.18, y0 - 0.9, end + 0.18, y0 + self.height + 0.18)
        resistors = [item for item in self.items if item.kind == "res"]
        if resistors:
            yc = y0 + resistors[0].height / 2
            canvas.box("rpm", x0 - 0.2, yc - 0.635, x + 0.2, yc + 0.635)

    def draw_rail(self, canvas, x1, x2, y0, well):
        """Tap strip under the segment, joined to its tap, for the latch-up distance."""
        low, high = y0 - 0.72, y0 - 0.42
        canvas.box("tap", x1, low, x2, high)
        canvas.box("tap", x1, low, x1 + 0.41, y0)
        implant = "nsdm" if well else "psdm"
        canvas.box(implant, x1 - 0.125, low - 0.125, x2 + 0.125, high + 0.125)
        canvas.box(implant, x1 - 0.125, low - 0.125, x1 + 0.535, y0 + 0.125)
        yc = snap((low + high) / 2)
        canvas.box("li", x1 + 0.04, yc - 0.085, x2 - 0.04, yc + 0.085)
        canvas.box("li", x1 + 0.12, yc - 0.085, x1 + 0.29, y0 + 0.415)
        # the last cut keeps 0.12 um of tap and 0.08 um of li beyond it at x2
        count = int((x2 - x1 - 0.41) / 1.0 + 1e-6) + 1
        for i in range(count):
            canvas.square("licon", snap(x1 + 0.205 + i * 1.0), yc, CUT)


class Channel:
    def __init__(self, pins, below, order):
        self.pins = pins
        self.below = below
        nets = []
        for net in list(order) + [p[0] for p in sorted(pins, key=lambda p: p[1])]:
            if net not in nets and any(p[0] == net for p in pins):
                nets.append(net)
        self.nets = nets
        self.track_y = {}
        self.extent = {}

    def depth(self):
        return 0.0 if not self.nets else 0.55 + (len(self.nets) - 1) * TRACK_PITCH + TRACK / 2

    def place(self, edge):
        sign = -1 if self.below else 1
        for index, net in enumerate(self.nets):
            self.track_y[net] = snap(edge + sign * (0.55 + index * TRACK_PITCH))
        for net in self.nets:
            xs = [p[1] for p in self.pins if p[0] == net]
            self.extent[net] = [min(xs), max(xs)]

    def draw(self, canvas):
        for net, x, y in self.pins:
            yt = self.track_y[net]
            if self.below:
                canvas.box("met1", x - WIRE / 2, yt - 0.16, x + WIRE / 2, y)
            else:
                canvas.box("met1", x - WIRE / 2, y, x + WIRE / 2, yt + 0.16)
            canvas.square("via1", x, yt, 0.15)
        for net, (low, high) in self.extent.items():
            yt = self.track_y[net]
            canvas.box("met2", low - 0.165, yt - TRACK / 2, high + 0.165, yt + TRACK / 2)


def place_rows(canvas, rows, x0, gap=0.6):
    """Stack the rows upwards from y = 0 with their channels."""
    y = 0.0
    placed = []
    for row in rows:
        # draw once aside to learn the pins, which set the channel depth
        row.draw(Canvas(db.Layout(), "probe"), 0, 0)
        bottom = Channel(row.sd_pins, True, row.bottom_order)
        base = y + bottom.depth() + (0.3 if bottom.nets else 0.0)
        row.sd_pins.clear()
        row.gate_pins.clear()
        row.draw(canvas, x0, base)
        bottom = Channel(row.sd_pins, True, row.bottom_order)
        top = Channel(row.gate_pins, False, row.top_order)
        bottom.place(base)
        top.place(base + row.height + HEAD_HIGH)
        row.base = base
        row.x0 = x0
        row.low = (min(bottom.track_y.values()) if bottom.nets else base) - 0.3
        row.high = (max(top.track_y.values()) if top.nets else base + row.height + HEAD_HIGH) + 0.3
        placed += [bottom, top]
        y = base + row.height + HEAD_HIGH + top.depth() + gap
    return placed, y


class Spines:
    """Vertical lines left of the rows, one for each net that leaves its channel.

    Nets that reach a capacitor plate run in met3, so that a met4 strap can land on
    them; the others run in met1 at a closer pitch, under the met3 ones.
    """

    LAYERS = {"met3": (SPINE, SPINE_PITCH, "via2", 0.2), "met1": (WIRE, 0.40, "via1", 0.15)}

    def __init__(self, channels, extra, x_right, rows=()):
        self.channels = channels
        limit = max((r.x0 + r.width for r in rows), default=None)
        right = []
        spans = {}
        count = {}
        for channel in channels:
            for net, y in channel.track_y.items():
                spans.setdefault(net, []).append(y)
                count[net] = count.get(net, 0) + 1
        for net, ys in extra.items():
            if net in spans:
                spans[net].extend(ys)
                count[net] += 2
            elif len(ys) > 1:
                # a net on several MIM plates and nothing else, such as the LO inputs
                spans[net] = list(ys)
                count[net] = len(ys)
        self.x = {}
        self.span = {}
        self.layer = {}
        slots = {"met3": [], "met1": []}
        for net in sorted((n for n in spans if count[n] > 1), key=lambda n: min(spans[n])):
            layer = "met3" if net in extra else "met1"
            pitch = self.LAYERS[layer][1]
            low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            # a net among narrow rows only takes a spine right of them, in the free corner
            if layer == "met1" and limit is not None:
                crossed = [r.x0 + r.width for r in rows if r.low < high + 0.5 and r.high > low - 0.5]
                x = snap(max(crossed) + 0.6)
                while x <= limit:
                    if all(abs(x - xo) >= 0.4 or lo > high + 0.5 or ho < low - 0.5 for xo, lo, ho in right):
                        break
                    x = snap(x + 0.4)
                if x <= limit:
                    right.append((x, low, high))
                    self.x[net] = x
                    self.span[net] = (low, high)
                    self.layer[net] = layer
                    continue
            for index, last in enumerate(slots[layer]):
                if last < low - 0.5:
                    slots[layer][index] = high
                    break
            else:
                index = len(slots[layer])
                slots[layer].append(high)
            self.x[net] = snap(x_right - index * pitch)
            self.span[net] = (low, high)
            self.layer[net] = layer

    def draw(self, canvas):
        for net, x in self.x.items():
            low, high = self.span[net]
            width = self.LAYERS[self.layer[net]][0]
            canvas.box(self.layer[net], x - width / 2, low, x + width / 2, high)
        for channel in self.channels:
            for net, y in channel.track_y.items():
                if net in self.x:
                    _, _, via, size = self.LAYERS[self.layer[net]]
                    channel.extent[net][0] = min(channel.extent[net][0], self.x[net] - 0.02)
                    channel.extent[net][1] = max(channel.extent[net][1], self.x[net] + 0.02)
                    canvas.square(via, self.x[net], y, size)


def via3_array(canvas, x1, y1, x2, y2):
    columns = max(1, int((x2 - x1 - 0.2) / 0.4) + 1)
    rows = max(1, int((y2 - y1 - 0.2) / 0.4) + 1)
    sx = (x1 + x2) / 2 - (columns - 1) * 0.2
    sy = (y1 + y2) / 2 - (rows - 1) * 0.2
    for i in range(columns):
        for j in range(rows):
            canvas.square("via3", snap(sx + i * 0.4), snap(sy + j * 0.4), 0.2)


def draw_mim(canvas, device, x0, y0, spines):
    """MIM with its plate on the left; both plates strap left in met4 to their spines."""
    w, l = device.w, device.l
    top, bottom = device.nets[0], device.nets[1]
    cx1, cy1, cx2, cy2 = x0 + 1.6, y0, x0 + 1.6 + w, y0 + l
    canvas.box("capm", cx1, cy1, cx2, cy2)
    canvas.box("met3", x0, cy1 - 0.2, cx2 + 0.2, cy2 + 0.2)
    canvas.box("met4", cx1 + 0.195, cy1 + 0.195, cx2 - 0.195, cy2 - 0.195)
    via3_array(canvas, cx1 + 0.35, cy1 + 0.35, cx2 - 0.35, cy2 - 0.35)
    # contact the bottom plate low on its left margin and strap the top plate high
    yb = snap(cy1 + 0.6)
    yt = snap(cy2 - 0.6)
    via3_array(canvas, x0 + 0.3, yb - 0.1, x0 + 0.9, yb + 0.1)
    straps = []
    for net, y, x_from in ((bottom, yb, x0 + 1.0), (top, yt, cx1 + 0.5)):
        if net in spines.x:
            xs = spines.x[net]
            canvas.box("met4", xs - 0.2, y - STRAP / 2, x_from, y + STRAP / 2)
            via3_array(canvas, xs - 0.1, y - 0.1, xs + 0.1, y + 0.1)
        straps.append((net, y))
    return straps


def mim_strap_heights(device, y0):
    return {device.nets[1]: [snap(y0 + 0.6)], device.nets[0]: [snap(y0 + device.l - 0.6)]}


# Floorplans

def units(devices, prefix):
    found = [d for name, d in devices.items() if re.fullmatch(re.escape(prefix) + r"\d+", name)]
    return sorted(found, key=lambda d: int(d.name[len(prefix):]))


def singles(devices, names, model):
    islands = []
    for name in names:
        device = devices[name]
        if device.model != model:
            sys.exit(f"layout: {name} is {device.model}, drawn in a row of {model}")
        islands.append(Island(unit_fingers(device, 1), model))
    return islands


def series(devices, names):
    """Single fingers in a row that share their common strips, or None if they do not chain."""
    group = [devices[n] for n in names if n in devices]
    if not group or len({round(x.w, 3) for x in group}) > 1:
        return None
    for first_source in (True, False):
        fingers = []
        left_source = first_source
        for index, device in enumerate(group):
            drain, source = device.nets[0], device.nets[2]
            if fingers:
                if fingers[-1].right == source:
                    left_source = True
                elif fingers[-1].right == drain:
                    left_source = False
                else:
                    break
            fingers += split(device, 1, 1, left_source)[0]
        else:
            return fingers
    return None


def switch_islands(devices, groups, model, placed):
    """Islands of the switches and gates: the chained groups, then every other device alone."""
    islands = []
    for names in groups:
        fingers = series(devices, names)
        if fingers and all(devices[n].model == model for n in names if n in devices):
            islands.append(Island(fingers, model))
            placed |= {f.device.name for f in fingers}
    for name, device in devices.items():
        if device.model == model and name not in placed:
            islands.append(Island(unit_fingers(device, 1), model))
            placed.add(name)
    for island in islands:
        members = {f.device.name for f in island.fingers}
        strips = {f.left for f in island.fingers} | {f.right for f in island.fingers}
        for net in strips:
            users = [x for x in devices.values() if net in x.nets[:3]]
            if all(x.name in members and x.nets[1] != net for x in users):
                island.internal.add(net)
    return islands


def split(device, units, fingers, source_left=True):
    """One device as several units of a few fingers each, for interleaving."""
    width = device.w / (units * fingers)
    return [unit_fingers(device, fingers, source_left, width) for _ in range(units)]


def abba(a_parts, b_parts):
    """Interleave two lists of units as A B B A A B ..."""
    a, b = list(a_parts), list(b_parts)
    out = []
    index = 0
    while a or b:
        take_a = "ABBA"[index % 4] == "A"
        group = a if (take_a and a) or not b else b
        out += group.pop(0)
        index += 1
    return out


def paired_singles(a_units, b_units):
    """Single-finger units, two around each drain strip, drain strips ordered A B B A."""
    a, b = list(a_units), list(b_units)
    fingers = []
    index = 0
    left_source = True
    while a or b:
        take_a = "ABBA"[index % 4] == "A"
        group = a if (take_a and a) or not b else b
        for _ in range(2):
            if group:
                fingers += split(group.pop(0), 1, 1, left_source)[0]
                left_source = not left_source
        index += 1
    return fingers


def alternating_singles(devices):
    fingers = []
    left_source = True
    for device in devices:
        fingers += split(device, 1, 1, left_source)[0]
        left_source = not left_source
    return fingers


def mirrored_units(centre_left, centre_right, left_side, right_side, fingers):
    """Units mirrored about the centre, each partner on the other side, outermost last."""
    left, right = [], []
    for k, (p, n) in enumerate(zip(left_side, right_side)):
        if k % 2:
            left.append(p)
            right.append(n)
        else:
            left.append(n)
            right.append(p)
    order = left[::-1] + [centre_left, centre_right] + right
    out = []
    for device in order:
        out += split(device, 1, fingers)[0]
    return out


def build_core(layout, devices, ports):
    d = devices
    canvas = Canvas(layout, "ilfd_core")

    # draw the gyrator loads, G1, G2 and their tails
    resistor_rows = [
        Row("loads p", [Resistor(d["xgyr/xrlp"]), Resistor(d["xinj/xrbp"])]),
        Row("loads n", [Resistor(d["xgyr/xrln"]), Resistor(d["xinj/xrbn"])]),
        Row("inner loads", [Resistor(d["xgyr/xrxp"]), Resistor(d["xgyr/xrxn"])]),
        Row("dummy bias p", [Resistor(d["xinj/xrdpa"]), Resistor(d["xinj/xrdpb"])]),
        Row("dummy bias n", [Resistor(d["xinj/xrdna"]), Resistor(d["xinj/xrdnb"])]),
    ]
    # mirror the tank capacitance about the centre, p side on the left
    tank_p = [name for name in ("xgyr/xc3p", "xgyr/xcbp", "xgyr/xcsp", "xgyr/xcop") if name in d]
    tank = singles(d, tank_p + [name[:-1] + "n" for name in reversed(tank_p)], NFET)
    g1 = with_dummies(chain(abba(split(d["xgyr/xg1p"], 2, 2), split(d["xgyr/xg1n"], 2, 2))))
    g2 = with_dummies(chain(abba(split(d["xgyr/xg2p"], 2, 2), split(d["xgyr/xg2n"], 2, 2))))
    tails = with_dummies(chain(paired_singles(units(d, "xgyr/xt1_"), units(d, "xgyr/xt2_"))))

    # split the negative-gm tail into two rows, switched units in the middle
    pair = with_dummies(chain(abba(split(d["xnegm/xnp"], 2, 2), split(d["xnegm/xnn"], 2, 2))))
    fixed, switched = units(d, "xnegm/xtn_"), units(d, "xnegm/xtx_")
    negm_rows = []
    for half in (0, 1):
        a, b = fixed[half::2], switched[half::2]
        order = a[:len(a) // 2] + b + a[len(a) // 2:]
        negm_rows.append(with_dummies(chain(alternating_singles(order))))

    # C of each side alone, then A and B of each side
    inj_p = with_dummies(unit_fingers(d["xinj/xinp"], 1))
    inj_n = with_dummies(unit_fingers(d["xinj/xinn"], 1))
    dum_p = with_dummies(chain(alternating_singles(units(d, "xinj/xdp"))))
    dum_n = with_dummies(chain(alternating_singles(units(d, "xinj/xdn"))))

    # chain the switches and gates that share a strip
    placed = {f.device.name for group in (g1, g2, tails, pair, inj_p, inj_n, dum_p, dum_n, *negm_rows) for f in group if f.device}
    placed |= {i.fingers[0].device.name for i in tank}
    placed |= {item.device.name for r in resistor_rows for item in r.items}
    switches_n = switch_islands(d, [
        ["xinj/xrep"], ["xinj/xnennna", "xinj/xnennnb"], ["xinj/xndmnna", "xinj/xndmnnb"],
        ["xinj/xgbp", "xinj/xgbn"], ["xinj/xclp", "xinj/xcln"], ["xinj/xgdp", "xinj/xgdn"],
        ["xinj/xienpn"], ["xinj/xidivn"], ["xnegm/xdbn"], ["xnegm/xtar"], ["xnegm/xrtar"], ["xnegm/xgtn"],
        ["xnegm/xgxp", "xnegm/xgxn"], ["xgyr/xchn", "xgyr/xbhn"], ["xgyr/xb3na", "xgyr/xb3nb"],
    ], NFET, placed)
    switches_p = switch_islands(d, [
        ["xinj/xienpp", "xinj/xnennpa", "xinj/xnennpb", "xinj/xidivp"], ["xinj/xndmnpa", "xinj/xndmnpb"],
        ["xinj/xsbp", "xinj/xsbn"], ["xinj/xsdp", "xinj/xsdn"],
        ["xnegm/xdbp", "xnegm/xgup", "xnegm/xgtp"],
        ["xgyr/xchp", "xgyr/xb3pa", "xgyr/xb3pb", "xgyr/xbhp"],
    ], PFET, placed)
    mims = [x for x in d.values() if x.model == MIM]

    outputs = ["outp", "outn", "xgyr/xp", "xgyr/xn"]
    rows = [
        resistor_rows[2],
        Row("tank", tank, tap="vss", bottom_order=["vss"]),
        Row("gyrator tails", [Island(tails, NFET)], tap="vss"),
        Row("pairs", [Island(g1, NFET), Island(g2, NFET), Island(pair, LVT), Island(inj_p, NFET),
                     Island(inj_n, NFET), Island(dum_p, NFET), Island(dum_n, NFET)],
            tap="vss", bottom_order=["xgyr/tail1", "xgyr/tail2", "cs"] + outputs, top_order=outputs),
        Row("negm tails a", [Island(negm_rows[0], NFET)], tap="vss"),
        Row("negm tails b", [Island(negm_rows[1], NFET)], tap="vss"),
        resistor_rows[0],
        resistor_rows[1],
        resistor_rows[3],
        resistor_rows[4],
        Row("switches", [Tap("vss", False)] + switches_n + [Tap("vdd", True)] + switches_p),
    ]
    channels, _ = place_rows(canvas, rows, 0.0)

    # stack the capacitors over the rows, right of the spines
    x_caps = 0.5
    y = 0.5
    positions = []
    extra = {}
    for mim in sorted(mims, key=lambda m: -m.w * m.l):
        positions.append((mim, x_caps, y))
        for net, ys in mim_strap_heights(mim, y).items():
            extra.setdefault(net, []).extend(ys)
        y += mim.l + 1.6
    spines = Spines(channels, extra, -1.0, rows)
    spines.draw(canvas)
    for channel in channels:
        channel.draw(canvas)
    top_plates = {}
    for mim, x, y in positions:
        draw_mim(canvas, mim, x, y, spines)
        top_plates[mim.nets[0]] = (x + 1.6 + mim.w / 2, y + mim.l / 2)
    label_ports(canvas, ports, channels, spines, top_plates)
    check_widths(devices, [group for group in (g1, g2, tails, pair, inj_p, inj_n, dum_p, dum_n, *negm_rows)])
    return canvas


def check_widths(devices, groups):
    drawn = {}
    for group in groups:
        for f in group:
            if f.device:
                drawn[f.device.name] = drawn.get(f.device.name, 0.0) + f.width
    for name, width in drawn.items():
        if abs(width - devices[name].w) > 0.01 * devices[name].w:
            sys.exit(f"layout: {name} drawn {width} um wide, schematic {devices[name].w} um")


def build_primitives(layout, devices, ports):
    d = devices
    canvas = Canvas(layout, "layout_primitives")
    rows = [
        Row("nmos", [Island(with_dummies(unit_fingers(d["xn1"], 2)), NFET),
                     Island(unit_fingers(d["xn2"], 1), NFET)], tap="vss"),
        Row("lvt", [Island(with_dummies(unit_fingers(d["xl1"], 4)), LVT)], tap="vss"),
        Row("pmos", [Island(unit_fingers(d["xp1"], 2), PFET)], tap="vdd", well=True),
        Row("res", [Resistor(d["xr1"]), Resistor(d["xr2"])]),
    ]
    channels, _ = place_rows(canvas, rows, 0.0)
    mim = d["xc1"]
    spines = Spines(channels, mim_strap_heights(mim, 0.5), -1.0)
    spines.draw(canvas)
    for channel in channels:
        channel.draw(canvas)
    draw_mim(canvas, mim, 1.0, 0.5, spines)
    label_ports(canvas, ports, channels, spines, {})
    return canvas


def label_ports(canvas, ports, channels, spines, top_plates):
    for port in ports:
        if port in top_plates:
            x, y = top_plates[port]
            canvas.text("met4", x, y, port)
        elif port in spines.x:
            low, high = spines.span[port]
            canvas.text(spines.layer[port], spines.x[port], (low + high) / 2, port)
        else:
            for channel in channels:
                if port in channel.track_y:
                    low, high = channel.extent[port]
                    canvas.text("met2", (low + high) / 2, channel.track_y[port], port)
                    break
            else:
                sys.exit(f"layout: port {port} has no metal to carry its label")


def main():
    parser = argparse.ArgumentParser(description="Draw the ILFD23 core from its schematic")
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--primitives", action="store_true",
                        help="draw the device test cell of tests/cases/layout_primitives.spice instead")
    args = parser.parse_args()

    if args.primitives:
        ports, devices = read_netlist([os.path.join(ROOT, "tests/cases/layout_primitives.spice")],
                                      "layout_primitives")
        build = build_primitives
    else:
        files = ["ilfd_core", "ilfd_inj", "ilfd_gyrator", "ilfd_negm"]
        ports, devices = read_netlist([os.path.join(ROOT, "ip", f + ".spice") for f in files], "ilfd_core")
        build = build_core

    layout = db.Layout()
    layout.dbu = 0.001
    canvas = build(layout, devices, ports)
    box = canvas.cell.dbbox()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"layout: wrote {args.gds}, {canvas.cell.name} {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
