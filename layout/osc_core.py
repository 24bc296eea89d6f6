import math
import os
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
TEXT = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut, its size and space, and the enclosure it needs from the metal below and above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09, 0.09),
    "met4": ("via4", 0.8, 0.8, 0.19, 0.31),
}

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
KIT_LAYERS = {"met3": "(allm3)/metal3", "met4": "(allm4)/metal4", "met5": "(allm5)/metal5"}
KIT_CUTS = ("via3", "via4")


def kit_resistance(tech=TECH):
    """Ohms a square of met3 to met5 and ohms a cut of via3 and via4, from the kit's Magic tech file."""
    # the typical values: the extract section's first variants block with resist and contact lines
    # ("resist (allm4)/metal4 47", "contact via4 380", in milliohms), the one its comment ties to trtc.cor
    lines = Path(tech).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "extract"]
    if not starts:
        raise ValueError(f"{tech}: no extract section")
    found = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words[:1] == ["variants"] and found:
            break
        if words[:1] == ["end"]:
            break
        if len(words) == 3 and words[0] == "resist":
            for layer, key in KIT_LAYERS.items():
                if words[1] == key:
                    found[layer] = float(words[2]) / 1000
        if len(words) == 3 and words[0] == "contact" and words[1] in KIT_CUTS:
            found[words[1]] = float(words[2]) / 1000
    missing = [name for name in list(KIT_LAYERS) + list(KIT_CUTS) if name not in found]
    if missing:
        raise ValueError(f"{tech}: no typical resistance for {', '.join(missing)}")
    return found


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.feeds = {}
        self.stub_cuts = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y, pin=None):
        number = TEXT[layer]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.DText(text, snap(x), snap(y)))
        if pin:
            self.cell.shapes(self.layout.layer(number, 16)).insert(db.DBox(*pin))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        # a centred array that fits inside the box
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return [(snap(left + column * pitch + size / 2), snap(bottom + row * pitch + size / 2))
                for column in range(columns) for row in range(rows)]

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# nfet and pfet finger arrays

# vertical fingers over one diffusion: columns holds each source or drain column's net, gates each finger's,
# and sides puts a gate on the bar above ("top") or below ("bottom"); a "dummy" finger's gate is tied to
# the column on its outer side

class Mos:

    def __init__(self, sheet, x0, y0, width, length, columns, gates, sides, kind="n", spans=None):
        self.sheet, self.width, self.length = sheet, width, length
        self.columns, self.gates = columns, gates
        self.pitch = snap(length + 0.29)
        self.x0, self.y0 = x0, y0
        self.x = [snap(x0 + 0.145 + index * self.pitch) for index in range(len(columns))]
        self.x1 = self.x[-1] + 0.145
        self.y1 = snap(y0 + width)
        s = sheet

        s.rect("diff", x0, y0, self.x1, self.y1)
        s.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

        # source and drain columns, a net's met1 only over its span of the finger when spans gives one
        for x, net in zip(self.x, columns):
            low, high = (spans or {}).get(net, (0.0, width))
            s.rect("li", x - 0.085, y0 + 0.06 - 0.08, x + 0.085, self.y1 - 0.06 + 0.08)
            s.cuts("licon", 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, self.y1 - 0.06)
            s.rect("met1", x - 0.13, y0 + low, x + 0.13, y0 + high)
            s.cuts("mcon", 0.17, 0.19, x - 0.085, y0 + low + 0.06, x + 0.085, y0 + high - 0.06)

        # gates and their bars
        self.bar = {}
        low, high = y0 - 0.13, self.y1 + 0.13
        bar_top = (self.y1 + 0.34, self.y1 + 0.69)
        bar_bottom = (y0 - 0.69, y0 - 0.34)
        for index, (net, side) in enumerate(zip(gates, sides)):
            left = self.x[index] + 0.145
            right = left + length
            if net == "dummy":
                self.dummy(index, left, right)
                continue
            if side == "top":
                s.rect("poly", left, low, right, bar_top[0])
            else:
                s.rect("poly", left, bar_bottom[1], right, high)
        for side, (bottom, top) in (("top", bar_top), ("bottom", bar_bottom)):
            fingers = [index for index, (net, where) in enumerate(zip(gates, sides)) if where == side and net != "dummy"]
            if not fingers:
                continue
            left = self.x[fingers[0]] + 0.145
            right = self.x[fingers[-1]] + 0.145 + length
            if right - left < 0.77:
                left, right = (left + right) / 2 - 0.385, (left + right) / 2 + 0.385
            s.rect("poly", left, bottom, right, top)
            # npc runs the whole row, so that it merges with the dummies' own
            s.rect("npc", min(left, x0) - 0.01, bottom - 0.01, max(right, self.x1) + 0.01, top + 0.01)
            s.cuts("licon", 0.17, 0.17, left + 0.08, bottom + 0.09, right - 0.08, top - 0.09)
            s.rect("li", left, bottom + 0.09, right, top - 0.09)
            s.cuts("mcon", 0.17, 0.19, left + 0.08, bottom + 0.09, right - 0.08, top - 0.09)
            s.rect("met1", left, bottom + 0.03, right, top - 0.03)
            self.bar[side] = (left, bottom + 0.03, right, top - 0.03)

    def dummy(self, index, left, right):
        s = self.sheet
        outer = index if index == 0 else index + 1
        x = self.x[outer]
        s.rect("poly", left, self.y0 - 0.13, right, self.y1 + 0.13)
        s.rect("poly", left, self.y1 + 0.13, right, self.y1 + 0.5)
        pad = (left + right) / 2
        s.rect("poly", pad - 0.165, self.y1 + 0.2, pad + 0.165, self.y1 + 0.53)
        s.rect("npc", pad - 0.185, self.y1 + 0.18, pad + 0.185, self.y1 + 0.55)
        s.rect("licon", pad - 0.085, self.y1 + 0.28, pad + 0.085, self.y1 + 0.45)
        s.rect("li", min(pad - 0.165, x - 0.085), self.y1 + 0.28, max(pad + 0.165, x + 0.085), self.y1 + 0.45)
        s.rect("li", x - 0.085, self.y1 - 0.1, x + 0.085, self.y1 + 0.45)

    def bus(self, net, y0, y1, left=None, right=None):
        s = self.sheet
        s.rect("met2", self.x0 if left is None else left, y0, self.x1 if right is None else right, y1)
        for x, name in zip(self.x, self.columns):
            if name == net:
                s.cuts("via", 0.15, 0.17, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)


# substrate and well rings

# inner edge on the box; an n ring draws its well too
def ring(sheet, x0, y0, x1, y1, kind="p", width=0.41):
    s = sheet
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    implant = "psdm" if kind == "p" else "nsdm"
    for bx0, by0, bx1, by1 in ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                               (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)):
        s.rect("tap", bx0, by0, bx1, by1)
        s.rect("li", bx0, by0, bx1, by1)
        s.rect("met1", bx0, by0, bx1, by1)
        s.cuts("licon", 0.17, 0.17, bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
        s.cuts("mcon", 0.17, 0.19, bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
    for bx0, by0, bx1, by1 in ((outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125),
                               (outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125),
                               (outer[0] - 0.125, y0, x0 + 0.125, y1), (x1 - 0.125, y0, outer[2] + 0.125, y1)):
        s.rect(implant, bx0, by0, bx1, by1)
    if kind == "n":
        s.rect("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


# precision poly resistor, body upward from its lower centre (x, y); returns the heads' met1, lower first

def resistor(sheet, x, y, width, length):
    s = sheet
    half = width / 2
    head = 2.08
    bottom, top = y - head, y + length + head
    s.rect("poly", x - half, bottom, x + half, top)
    s.rect("polyres", x - half, y, x + half, y + length)
    s.rect("rpm", x - 0.635, bottom - 0.2, x + 0.635, top + 0.2)
    s.rect("psdm", x - half - 0.11, bottom - 0.11, x + half + 0.11, top + 0.11)
    s.rect("npc", x - half - 0.095, bottom - 0.095, x + half + 0.095, top + 0.095)
    heads = []
    for start, sign in ((y, -1), (y + length, 1)):
        near, far = start, start + sign * 2.0
        s.rect("licon", x - 0.095, near, x + 0.095, far)
        s.rect("li", x - half, near - sign * 0.08, x + half, far + sign * 0.08)
        s.cuts("mcon", 0.17, 0.19, x - 0.085, min(near, far), x + 0.085, max(near, far))
        box = s.rect("met1", x - max(half, 0.145), min(near, far) - 0.06 + 0.005, x + max(half, 0.145), max(near, far) + 0.06 - 0.005)
        heads.append(box)
    return heads


# MIM capacitor from its lower-left capm corner; the bottom plate reaches out on one side for its via2s.
# Returns the top plate's outline and that landing.

def mim(sheet, x0, y0, width, height, plate=0.2, side=None, reach=1.0, stripes=None, along="x"):
    s = sheet
    x1, y1 = x0 + width, y0 + height
    s.rect("capm", x0, y0, x1, y1)
    grow = {key: plate for key in ("left", "right", "top", "bottom")}
    if side:
        grow[side] = reach
    s.rect("met3", x0 - grow["left"], y0 - grow["bottom"], x1 + grow["right"], y1 + grow["top"])
    top = (x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    if stripes is None:
        s.rect("met4", *top)
        s.cuts("via3", 0.2, 0.2, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
    else:
        # Magic takes met4 over capm for capacitance between the plates, which the model already holds,
        # so the top plate is contacted through a few met4 stripes; the caller's bar joins them
        low, high = (top[1], top[3]) if along == "x" else (top[0], top[2])
        for start in stripe_starts(low, high, stripes):
            box = (top[0], start, top[2], start + 1.6) if along == "x" else (start, top[1], start + 1.6, top[3])
            s.rect("met4", *box)
            s.cuts("via3", 0.2, 0.2, max(box[0] + 0.09, x0 + 0.3), max(box[1] + 0.09, y0 + 0.3),
                   min(box[2] - 0.09, x1 - 0.3), min(box[3] - 0.09, y1 - 0.3))
    landing = None
    if side == "left":
        landing = (x0 - reach, y0, x0 - 0.2, y1)
    elif side == "right":
        landing = (x1 + 0.2, y0, x1 + reach, y1)
    elif side == "bottom":
        landing = (x0, y0 - reach, x1, y0 - 0.2)
    elif side == "top":
        landing = (x0, y1 + 0.2, x1, y1 + reach)
    return top, landing


def stripe_starts(low, high, stripes):
    if stripes == 1:
        return [snap((low + high) / 2 - 0.8)]
    return [snap(low + index * (high - low - 1.6) / (stripes - 1)) for index in range(stripes)]


# the same calls reflected about x = 0 when sign is -1

class Mirror:

    def __init__(self, sheet, sign):
        self.sheet, self.sign = sheet, sign

    def rect(self, layer, x0, y0, x1, y1):
        box = self.sheet.rect(layer, self.sign * x0, y0, self.sign * x1, y1)
        left, right = sorted((self.sign * box[0], self.sign * box[2]))
        return (left, box[1], right, box[3])

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        x0, x1 = sorted((self.sign * x0, self.sign * x1))
        return [(self.sign * x, y) for x, y in self.sheet.cuts(layer, size, space, x0, y0, x1, y1)]

    def placed(self, box):
        x0, x1 = sorted((self.sign * box[0], self.sign * box[2]))
        return (x0, box[1], x1, box[3])

    def label(self, layer, text, x, y):
        self.sheet.label(layer, text, self.sign * x, y)


def halves(sheet):
    return [(Mirror(sheet, 1), {"T": "TN", "x": "n", "other": "TP"}), (Mirror(sheet, -1), {"T": "TP", "x": "p", "other": "TN"})]


# floorplan, in um; the TN half is drawn at positive x and mirrored for TP

UNIT = (7.0, 7.17)
UNIT_PITCH = 8.1
BIT_GAP = 2.0
BANK_INNER = 5.8
CAP_INNER = 15.0
SPINE = (13.2, 14.6)
TRACK_FLOOR = -12.0
BAND_X = {0: -0.96, 2: -0.32, 3: 0.32, 1: 0.96}
BAND_HALF = 0.17
BANK_TOP = 124.7
SWITCH_FINGER = 4.25
SWITCH_CUT = 1.0

# tank feeds: a via4 column on the units' stubs, which the sections share through the spine, and a rail
# at the units' inner ends. Magic takes a via4 as its cut grown by 0.19 um and a via3 on a capacitor as its
# cut grown by 0.06 um, and cuts the via3 where the two meet, so every via4 keeps 0.25 um clear of the
# capacitors' via3 arrays.
FEED_FLOOR = 2.0
STUB_VIAS = (12.8, 13.6)
RAIL = (4.5, 6.1)
COLUMN = (12.6, 14.6)


# the top bit's track innermost, so that every track passes the bits below it
def bank_track(bit):
    return 2.2 + 0.8 * (3 - bit)


# (bit, unit, capm bottom), bit 0 lowest, so that the small bits' tracks stay short
def bank_rows():
    rows, height = [], sum(2 ** bit * UNIT_PITCH - (UNIT_PITCH - UNIT[1]) + BIT_GAP for bit in range(4)) - BIT_GAP
    y = BANK_TOP - height
    for bit in (0, 1, 2, 3):
        for unit in range(2 ** bit):
            rows.append((bit, unit, snap(y + unit * UNIT_PITCH)))
        y += 2 ** bit * UNIT_PITCH - (UNIT_PITCH - UNIT[1]) + BIT_GAP
    return rows


# one element's via4 group: each cut along the column to the stripe's level, then across to the stripe's end
def feed_group(half, cuts, column, stripe, edge):
    branches = []
    for x, y in cuts:
        branch = [("cuts", "via4", half.placed((x - 0.4, y - 0.4, x + 0.4, y + 0.4)), 1)]
        if not stripe[0] <= y <= stripe[1]:
            low, high = sorted((y, stripe[0] if y < stripe[0] else stripe[1]))
            branch.append(("leg", "met4", half.placed((column[0], low, column[1], high)), "y"))
        branches.append(branch)
    x = cuts[0][0]
    return [("parallel", branches), ("leg", "met4", half.placed((min(x, edge), stripe[0], max(x, edge), stripe[1])), "x")]


def bank(s):
    rows = bank_rows()
    for bit, unit, y in rows:
        # unit switch on the axis, bankp columns outermost
        # The coupling between bankp and bankn in an off switch costs tuning range, so each net's met1
        # stops short of the other net's bus and the li alone carries the last um of the finger.
        y0 = y + 1.135
        spans = {"bankp": (SWITCH_CUT, SWITCH_FINGER), "bankn": (0.0, SWITCH_FINGER - SWITCH_CUT)}
        switch = Mos(s, -1.905, y0, SWITCH_FINGER, 0.15, ["bankp", "bankn"] * 4 + ["bankp"], ["BAND"] * 8, ["top"] * 8,
                     spans=spans)
        buses = {"bankp": (y0 + SWITCH_FINGER - 0.9, -5.65, 1.905), "bankn": (y0, -1.905, 5.65)}
        for net, (bottom, left, right) in buses.items():
            switch.bus(net, bottom, bottom + 0.9, left, right)
        for sign, bottom in ((-1, buses["bankp"][0]), (1, buses["bankn"][0])):
            Mirror(s, sign).cuts("via2", 0.2, 0.2, 4.95, bottom + 0.085, 5.55, bottom + 0.9 - 0.085)
        x = BAND_X[bit]
        bar = switch.bar["top"]
        s.rect("met2", x - 0.185, bar[1] - 0.04, x + 0.185, bar[3] + 0.04)
        s.cuts("via", 0.15, 0.17, x - 0.075, bar[1], x + 0.075, bar[3])
        s.cuts("via2", 0.2, 0.2, x - 0.1, bar[1] - 0.04, x + 0.1, bar[3] + 0.04)
        ring(s, -2.405, y0 - 0.5, 2.405, y0 + SWITCH_FINGER + 0.99)

        # one unit capacitor a side, its stripe fed from the stub at one end and the rail at the other
        for half, net in halves(s):
            top, _ = mim(half, BANK_INNER, y, *UNIT, stripes=1)
            half.rect("met4", top[2], top[1], SPINE[0] + 0.1, top[3])
            stripe = stripe_starts(top[1], top[3], 1)[0]
            stripe = (stripe, stripe + 1.6)
            span = (max(y + 0.3, FEED_FLOOR), y + UNIT[1] - 0.3)
            stub = half.cuts("via4", 0.8, 0.8, STUB_VIAS[0], span[0], STUB_VIAS[1], span[1])
            rail = half.cuts("via4", 0.8, 0.8, RAIL[0], span[0], RAIL[1], span[1])
            s.stub_cuts.setdefault(net["T"], []).extend(stub)
            groups = [(stub, COLUMN, top[2]), (rail, RAIL, top[0])]
            s.feeds[net["T"], f"bank{bit}", unit] = (y + UNIT[1] / 2, [("parallel", [
                feed_group(half, cuts, column, stripe, edge) for cuts, column, edge in groups])])

    for half, net in halves(s):
        half.rect("met4", RAIL[0], min(y for _, _, y in rows), RAIL[1], BANK_TOP)

    for bit in range(4):
        ys = [y for b, _, y in rows if b == bit]
        for half, net in halves(s):
            inner = bank_track(bit) - 0.2
            half.rect("met3", inner, min(ys) - 0.2, BANK_INNER + UNIT[0] + 0.2, max(ys) + UNIT[1] + 0.2)
            half.rect("met3", inner, TRACK_FLOOR, inner + 0.4, min(ys))
            half.label("met3", f"bank{net['x']}{bit}", inner + 0.2, min(ys) - 1.0)
        top = max(ys) + 1.135 + SWITCH_FINGER + 0.37 + 0.29 + 0.04
        s.rect("met3", BAND_X[bit] - BAND_HALF, TRACK_FLOOR, BAND_X[bit] + BAND_HALF, top)

    # the switches' rings joined down both sides
    low = min(y for _, _, y in rows) + 1.135 - 0.91
    high = max(y for _, _, y in rows) + 1.135 + SWITCH_FINGER + 0.99 + 0.41
    for sign in (-1, 1):
        s.rect("met1", sign * 2.405, TRACK_FLOOR, sign * 2.815, high)
    return rows


# small devices side by side in one tap ring, each terminal on a met1 stub down to a met2 track below the
# row (sources, drains, lower heads) or up to one above it (gates, upper heads); an element is
# ("mos", drain, gate, source, width, length, fingers), ("res", lower, upper, width, length) or
# ("series", net, net, width, segment length, even count), both of whose ends are below

class Row:

    PITCH = 0.5

    def __init__(self, sheet, x0, y0, elements, below, above, kind="n", gap=1.0, tallest=None, reach=None):
        s = self.sheet = sheet
        self.track = {}
        for index, net in enumerate(below):
            if net:
                self.track[net, "below"] = snap(y0 + 0.6 + index * self.PITCH)
        base = self.base = snap(y0 + 0.6 + len(below) * self.PITCH + 0.6)
        tallest = tallest or max(element[4] + 0.69 if element[0] == "mos" else element[4] + 4.16 for element in elements)
        for index, net in enumerate(above):
            if net:
                self.track[net, "above"] = snap(base + tallest + 1.0 + index * self.PITCH)
        self.parts, x = [], x0 + 1.0
        for element in elements:
            if element[0] == "mos":
                _, drain, gate, source, width, length, fingers = element
                columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
                mos = Mos(s, snap(x), base, width, length, columns, [gate] * fingers, ["top"] * fingers, kind)
                self.parts.append(mos)
                for column, net in zip(mos.x, columns):
                    self.drop(column, base, net, "below")
                bar = mos.bar["top"]
                self.drop(snap((bar[0] + bar[2]) / 2), bar[1], gate, "above")
                x = mos.x1 + gap
            else:
                form, first, second, width, length = element[:5]
                count = element[5] if form == "series" else 1
                heads = []
                pitch = 1.0 if width < 0.5 else 2.2
                for index in range(count):
                    centre = snap(x + 0.635 + index * pitch)
                    heads.append(resistor(s, centre, base + 2.08, width, length))
                for index in range(count - 1):
                    low, high = heads[index][index % 2 == 0], heads[index + 1][index % 2 == 0]
                    s.rect("met1", low[0], low[1], high[2], low[3])
                self.parts.append(heads)
                lower = heads[0][0]
                self.drop(snap((lower[0] + lower[2]) / 2), lower[1], first, "below")
                if form == "series":
                    far = heads[-1][0]
                    self.drop(snap((far[0] + far[2]) / 2), far[1], second, "below")
                else:
                    upper = heads[0][1]
                    self.drop(snap((upper[0] + upper[2]) / 2), upper[3], second, "above")
                x += 1.27 + (count - 1) * pitch + max(gap, 0.9)
        self.x0, self.x1 = x0, snap(x - gap + 1.0)
        top = max(self.track.values()) + 0.16
        self.box = (self.x0, y0, self.x1, snap(top + 0.5))
        for (net, side), y in self.track.items():
            left, right = (reach or {}).get(net, (self.x0 + 0.2, self.x1 - 0.2))
            s.rect("met2", left, y - 0.16, right, y + 0.16)
        self.outer = ring(s, *self.box, kind="p" if kind == "n" else "n")

    def drop(self, x, y, net, side):
        target = self.track[net, side]
        self.sheet.rect("met1", x - 0.13, min(y, target - 0.16), x + 0.13, max(y, target + 0.16))
        self.sheet.cuts("via", 0.15, 0.17, x - 0.075, target - 0.075, x + 0.075, target + 0.075)

    def tie(self, net, side, place="left"):
        y = self.track[net, side]
        if place == "left":
            self.sheet.rect("met2", self.outer[0], y - 0.16, self.x0 + 0.3, y + 0.16)
            edge = self.outer[0] + 0.13
        else:
            self.sheet.rect("met2", self.x1 - 0.3, y - 0.16, self.outer[2], y + 0.16)
            edge = self.outer[2] - 0.28
        self.sheet.cuts("via", 0.15, 0.17, edge, y - 0.075, edge + 0.15, y + 0.075)

    def out(self, net, side, x):
        y = self.track[net, side]
        left, right = sorted((x, self.x0 + 0.5 if x < self.x0 else self.x1 - 0.5))
        self.sheet.rect("met2", left, y - 0.16, right, y + 0.16)
        return y


# the coupled varactor sections, each under its own coupling capacitor

CHANNEL = {"VSS": 51.6, "VCTRL": 52.4, "VB_VAR0": 53.2, "VB_VAR1": 54.0, "VB_VAR2": 54.8, "VB_TEMP": 55.6}
LEFT_ONLY = {"VDD": 56.4, "enable_n": 57.2}
SECTIONS = [  # name, capm bottom, side, finger width, fingers, channel net, bias feed
    ("var{x}2", 0.0, 21.2, 7.375, 8, "VCTRL", "VB_VAR2"),
    ("var{x}t", 23.2, 28.3, 8.6, 10, "VB_TEMP", "VB_VAR2"),
    ("var{x}1", 53.5, 34.6, 0.885, 8, "VCTRL", "VB_VAR1"),
    ("var{x}0", 90.1, 34.6, 5.31, 8, "VCTRL", "VB_VAR0"),
]


# pads on the metals between; the end metals are the caller's
def stack(s, x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut, size, *_ = CUTS[METALS[level]]
        s.cuts(cut, size, 0.2, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if level > first:
            s.rect(METALS[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def track_via(half, x, y):
    half.cuts("via2", 0.2, 0.2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def sections(s):
    for half, net in halves(s):
        for name, y0, side, width, fingers, channel, feed in SECTIONS:
            node = name.format(**net)
            edge = CAP_INNER + side
            stripes = math.ceil(side / 9.0)
            top, landing = mim(half, CAP_INNER, y0, side, side, side="right", reach=1.0, stripes=stripes)
            half.rect("met4", SPINE[1] - 0.1, top[1], top[0] + 0.1, top[3])
            cuts = [cut for cut in s.stub_cuts[net["T"]] if top[1] <= cut[1] <= top[3]]
            # each cut feeds its nearest stripe
            starts = stripe_starts(top[1], top[3], stripes)
            nearest = {start: [] for start in starts}
            for cut in cuts:
                nearest[min(starts, key=lambda start: abs(start + 0.8 - cut[1]))].append(cut)
            groups = [feed_group(half, group, SPINE, (start, start + 1.6), top[0])
                      for start, group in nearest.items() if group]
            s.feeds[net["T"], node[:3] + node[4:], 0] = (y0 + side / 2, [("parallel", groups)])

            # bias feed beside the varactor, its upper head level with the gate bar
            bar_y = snap(y0 + 14.9)
            feed_x = edge - 1.2
            heads = resistor(half, feed_x, bar_y - 11.8, 0.35, 10.8)

            # varactor: source and drain both on the channel net, gate on the coupling node
            x1 = feed_x - 2.545
            x0 = snap(x1 - fingers * 0.79 - 0.29)
            y1 = bar_y - 0.515
            var = Mos(half, x0, snap(y1 - width), width, 0.5, [channel] * (fingers + 1), [node] * fingers, ["top"] * fingers)
            margin = 0.2 if width < 1.5 else 0.3
            var.bus(channel, var.y0 + margin, var.y1 - margin)
            mid = snap((var.y0 + var.y1) / 2)
            half.rect("met2", var.x1 - 0.3, mid - 0.3, CHANNEL[channel] + 0.2, mid + 0.3)
            track_via(half, CHANNEL[channel], mid)
            outer = ring(half, x0 - 0.5, var.y0 - 0.5, var.x1 + 0.5, var.y1 + 0.99)

            # gate bar, upper resistor head and the bottom plate on one met2 wire
            bar = var.bar["top"]
            half.rect("met2", bar[0] - 0.1, bar_y - 0.185, landing[2] - 0.1, bar_y + 0.185)
            half.cuts("via", 0.15, 0.17, bar[0] + 0.1, bar[1], bar[2] - 0.1, bar[3])
            half.cuts("via", 0.15, 0.17, feed_x - 0.075, bar_y - 0.185, feed_x + 0.075, bar_y + 0.185)
            half.cuts("via2", 0.2, 0.2, edge + 0.4, bar_y - 0.1, edge + 0.8, bar_y + 0.1)
            half.label("met2", node, landing[2] - 0.3, bar_y)

            # lower head to its bias tap
            low = (heads[0][1] + heads[0][3]) / 2
            half.rect("met2", feed_x - 0.185, low - 0.185, CHANNEL[feed] + 0.2, low + 0.185)
            half.cuts("via", 0.15, 0.17, feed_x - 0.075, low - 0.185, feed_x + 0.075, low + 0.185)
            track_via(half, CHANNEL[feed], low)

            # ring to the channel's ground
            tie = var.y0 - 0.705
            half.rect("met2", outer[2] - 0.41, tie - 0.185, CHANNEL["VSS"] + 0.2, tie + 0.185)
            half.cuts("via", 0.15, 0.17, outer[2] - 0.41 + 0.13, tie - 0.075, outer[2] - 0.13, tie + 0.075)
            track_via(half, CHANNEL["VSS"], tie)

        for x in CHANNEL.values():
            half.rect("met3", x - 0.2, TRACK_FLOOR, x + 0.2, BANK_TOP - 5.0)

        # the spine joins every top plate of the half
        half.rect("met4", SPINE[0], 0.0, SPINE[1], BANK_TOP)
        half.label("met4", net["T"], (SPINE[0] + SPINE[1]) / 2, BANK_TOP - 1.0)


# cross-coupled pair, fixed capacitors and the tail

PAIR_Y = 127.7
FIX = 15.8
FIX_INNER = 27.6
TAIL_Y = 136.0
DETECT = (148.75, 149.45)
AMP_Y = 150.4


# one row of ten A A B B B B A A units between dummies, one centroid for both devices
def pair(s):
    columns = ["tail", "tail"] + ["TP", "tail", "TN", "tail", "TN", "tail", "TP", "tail"] * 10 + ["tail"]
    gates = ["dummy"] + ["TN", "TN", "TP", "TP", "TP", "TP", "TN", "TN"] * 10 + ["dummy"]
    sides = [{"TN": "top", "TP": "bottom"}.get(net) for net in gates]
    x0 = -snap((82 * 0.54 + 0.29) / 2)
    row = Mos(s, x0, PAIR_Y, 5.0, 0.25, columns, gates, sides)
    y0, y1 = row.y0, row.y1

    # drains, sources and gates each as met2 and met3 plates across the row
    plates = {"TP": (y0 - 1.36, y0 + 1.5), "tail": (y0 + 1.9, y0 + 3.1), "TN": (y0 + 3.5, y1 + 1.37)}
    row.bus("TP", y0 + 0.3, y0 + 1.5)
    row.bus("tail", y0 + 1.9, y0 + 3.1)
    row.bus("TN", y0 + 3.5, y0 + 4.7)
    for side, net in (("bottom", "TP"), ("top", "TN")):
        bar = row.bar[side]
        s.cuts("via", 0.15, 0.17, bar[0] + 0.1, bar[1], bar[2] - 0.1, bar[3])
    for net, (bottom, top) in plates.items():
        s.rect("met2", row.x0, bottom, row.x1, top)
        s.rect("met3", row.x0, bottom, row.x1, top)
        s.cuts("via2", 0.2, 0.2, row.x0 + 0.1, bottom + 0.1, row.x1 - 0.1, top - 0.1)
    outer = ring(s, row.x0 - 0.5, y0 - 1.2, row.x1 + 0.5, y1 + 1.2)

    # each drain plate up to its own sheet through a pad over the plate's half of the row
    for half, net in halves(s):
        bottom, top = plates[net["T"]]
        pad = half.rect("met4", SHEET_LEFT, bottom, -row.x0, top)
        lower = half.cuts("via3", 0.2, 0.2, pad[0] + 0.1, bottom + 0.1, pad[2] - 0.1, top - 0.1)
        upper = half.cuts("via4", 0.8, 0.8, pad[0] + 0.19, bottom + 0.19, pad[2] - 0.19, top - 0.19)
        s.feeds[net["T"], "pair", 0] = ((bottom + top) / 2, [("cuts", "via4", half.placed(pad), len(upper)),
                                                           ("cuts", "via3", half.placed(pad), len(lower))])

    # the fixed capacitors beside the row, bottom plates reached by the far drain plate
    for half, net in halves(s):
        top, landing = mim(half, FIX_INNER, BANK_TOP + 2.0, FIX, FIX, side="left", reach=1.0, stripes=3, along="y")
        bar = half.rect("met4", top[0], BANK_TOP - 0.3, top[2], top[1])
        # the via4 row stays between the section's and the capacitor's via3 arrays
        half.cuts("via4", 0.8, 0.8, bar[0] + 0.19, BANK_TOP + 0.1, bar[2] - 0.19, bar[3] - 0.3)
        bottom, high = plates[net["other"]]
        half.rect("met3", -row.x0, bottom, landing[0] + 0.4, high)
    return row, outer, plates


# the mirror's outputs in two mirrored halves with the reference between them, on one axis
def tail(s, plates):
    half_columns = ["VSS", "VSS"] + ["tail_var", "VSS"] * 5 + ["tail", "VSS"] * 2 + ["VSS"]
    half_gates = ["dummy"] + ["gate_tail"] * 14 + ["dummy"]
    rows = []
    for half, _ in halves(s):
        columns = half_columns[::-1] if half.sign > 0 else half_columns
        x0 = 1.57 if half.sign > 0 else -1.57 - 16 * 0.79 - 0.29
        rows.append(Mos(s, snap(x0), TAIL_Y, 10.0, 0.5, columns, half_gates, ["top"] * 16))
    steer = Mos(s, 15.2, TAIL_Y, 5.0, 0.15, ["tail", "tail_var"] * 2 + ["tail"], ["gate_sw"] * 4, ["top"] * 4)
    diode = Mos(s, -0.54, TAIL_Y + 8.0, 2.0, 0.5, ["VSS", "NBIAS"], ["NBIAS"], ["bottom"])

    buses = {"tail": (0.3, 1.5), "tail_var": (1.9, 3.1), "VSS": (3.5, 4.7)}
    for net, (low, high) in buses.items():
        for row in rows + [steer] * (net != "VSS"):
            row.bus(net, TAIL_Y + low, TAIL_Y + high)
        right = steer.x1 if net != "VSS" else max(row.x1 for row in rows)
        s.rect("met2", min(row.x0 for row in rows), TAIL_Y + low, right, TAIL_Y + high)
    # tail on met3 too, out to both ends of the pair
    low, high = TAIL_Y + 0.3, TAIL_Y + 1.5
    s.rect("met3", -23.5, low, 23.5, high)
    s.label("met3", "tail", 18.0, (low + high) / 2)
    s.cuts("via2", 0.2, 0.2, rows[0].x0 + 0.1, low + 0.1, steer.x1 - 0.1, high - 0.1)
    s.rect("met2", -23.5, low, rows[0].x0, high)
    s.rect("met2", steer.x1, low, 23.5, high)
    bottom, top = plates["tail"]
    for sign in (-1, 1):
        Mirror(s, sign).rect("met2", 22.285, bottom, 23.5, top)
        Mirror(s, sign).rect("met3", 22.285, bottom, 23.5, top)
    s.rect("met3", 22.8, bottom, 23.5, high)
    # on the left the TN plate runs out to its capacitor, so the tail steps over it on met4
    s.rect("met3", -23.5, bottom, -22.8, plates["TN"][0] - 0.4)
    s.rect("met3", -23.5, plates["TN"][1] + 0.4, -22.8, high)
    s.rect("met4", -23.5, plates["TN"][0] - 1.0, -22.8, plates["TN"][1] + 1.0)
    s.cuts("via3", 0.2, 0.2, -23.41, plates["TN"][0] - 0.91, -22.89, plates["TN"][0] - 0.49)
    s.cuts("via3", 0.2, 0.2, -23.41, plates["TN"][1] + 0.49, -22.89, plates["TN"][1] + 0.91)

    # gate_tail bars joined across the row on met2 and met3
    bars = [row.bar["top"] for row in rows]
    for bar in bars:
        s.cuts("via", 0.15, 0.17, bar[0] + 0.1, bar[1], bar[2] - 0.1, bar[3])
    strip = (min(bar[0] for bar in bars), bars[0][1], max(bar[2] for bar in bars), bars[0][1] + 1.0)
    s.rect("met2", *strip)
    s.rect("met3", *strip)
    s.cuts("via2", 0.2, 0.2, strip[0] + 0.1, strip[1] + 0.1, strip[2] - 0.1, strip[3] - 0.1)

    # peak detectors at both ends, gates straight from the fixed capacitors' top plates
    for half, net in halves(s):
        det = Mos(half, 20.47, TAIL_Y + 4.0, 2.0, 0.15, ["peak_hold", "VDD"], [net["T"]], ["bottom"])
        bar = det.bar["bottom"]
        mid_x, mid_y = snap((bar[0] + bar[2]) / 2), snap((bar[1] + bar[3]) / 2)
        half.cuts("via", 0.15, 0.17, mid_x - 0.075, mid_y - 0.075, mid_x + 0.075, mid_y + 0.075)
        for layer, cut in (("met2", "via2"), ("met3", "via3")):
            half.rect(layer, mid_x - 0.25, mid_y - 0.25, mid_x + 0.25, mid_y + 0.25)
            half.cuts(cut, 0.2, 0.2, mid_x - 0.1, mid_y - 0.1, mid_x + 0.1, mid_y + 0.1)
        half.rect("met4", mid_x - 0.25, mid_y - 0.3, FIX_INNER + 0.4, mid_y + 0.3)
        for x, level in ((det.x[0], DETECT[0]), (det.x[1], DETECT[1])):
            half.rect("met1", x - 0.13, det.y1, x + 0.13, TAIL_Y + 10.9)
            half.cuts("via", 0.15, 0.17, x - 0.075, TAIL_Y + 10.65, x + 0.075, TAIL_Y + 10.8)
            half.rect("met2", x - 0.15, TAIL_Y + 10.55, x + 0.15, level + 0.15)
    for index, net in enumerate(("peak_hold", "VDD")):
        reach = 20.765 if net == "peak_hold" else 21.205
        s.rect("met2", -reach, DETECT[index] - 0.15, reach, DETECT[index] + 0.15)

    # the reference: drain to its own gate, source up to the ring
    drain_x, source_x = diode.x[1], diode.x[0]
    s.rect("met1", -0.1, diode.bar["bottom"][1], drain_x + 0.13, diode.y0)
    ring_box = (-21.7, TAIL_Y - 0.5, 21.7, TAIL_Y + 11.2)
    s.rect("met1", source_x - 0.13, diode.y1, source_x + 0.13, ring_box[3])
    outer = ring(s, *ring_box)

    # sources straight down into the ring, and the ring joined to its neighbours
    for row in rows:
        for x, net in zip(row.x, row.columns):
            if net == "VSS":
                s.rect("met1", x - 0.13, ring_box[1] - 0.1, x + 0.13, row.y0)
    for x in (-3.0, 3.0):
        s.rect("met1", x - 0.2, PAIR_Y + 6.2, x + 0.2, ring_box[1])
        s.rect("met1", x - 0.2, ring_box[3], x + 0.2, AMP_Y)
        s.rect("met1", x - 0.2, BANK_TOP - 1.0, x + 0.2, PAIR_Y - 1.2)
    return rows, steer, diode, outer


AMP_BELOW = ["NBIAS", "gate_ref", "gate_tail", "VSS", "enable_n", "peak", "rest", "cmp_tail", "gate_sw", "VDD", "peak_hold"]
AMP_ABOVE = ["EN", "enable_n", "NBIAS", "peak", "rest", "VDD", "gate_sw"]


# amplitude loop, the tail's reference switch and filter, enable inverter
def amp(s):
    elements = [
        ("mos", "NBIAS", "EN", "gate_ref", 1.0, 0.15, 1),
        ("mos", "gate_tail", "enable_n", "VSS", 1.0, 0.15, 1),
        ("mos", "enable_n", "EN", "VSS", 0.5, 0.15, 1),
        ("mos", "peak", "NBIAS", "VSS", 1.45, 2.5, 1),
        ("mos", "rest", "NBIAS", "VSS", 1.45, 2.5, 1),
        ("mos", "cmp_tail", "NBIAS", "VSS", 3.2, 0.5, 2),
        ("mos", "gate_sw", "peak", "cmp_tail", 2.0, 0.5, 1),
        ("mos", "VDD", "rest", "cmp_tail", 2.0, 0.5, 1),
        ("mos", "VDD", "VDD", "rest", 2.0, 0.15, 1),
        ("series", "gate_ref", "gate_tail", 0.69, 10.0, 4),
        ("res", "peak_hold", "peak", 0.35, 12.0),
        ("res", "VDD", "gate_sw", 0.35, 10.0),
    ]
    row = Row(s, -21.5, AMP_Y, elements, AMP_BELOW, AMP_ABOVE)
    row.tie("VSS", "below")

    # nets on both sides of the row meet on met1 risers beyond its left end
    for index, net in enumerate(["enable_n", "NBIAS", "peak", "rest", "VDD", "gate_sw"]):
        x = row.outer[0] - 0.6 - index * 0.5
        low, high = row.out(net, "below", x - 0.2), row.out(net, "above", x - 0.2)
        s.rect("met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
        for y in (low, high):
            s.cuts("via", 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # the enable inverter's pfet in its own well, on the same track levels
    pfet = Row(s, row.outer[2] + 1.5, AMP_Y, [("mos", "enable_n", "EN", "VDD", 1.0, 0.15, 1)],
               [net if net in ("enable_n", "VDD") else None for net in AMP_BELOW],
               [net if net == "EN" else None for net in AMP_ABOVE], kind="p", tallest=row.track["EN", "above"] - row.base - 1.0)
    for net, side in (("enable_n", "below"), ("VDD", "below"), ("EN", "above")):
        y = row.track[net, side]
        s.rect("met2", row.x1 - 0.5, y - 0.16, pfet.x0 + 0.5, y + 0.16)
    pfet.tie("VDD", "below", "right")

    # the filter capacitor over the row, its bottom plate down onto the ring
    top, landing = mim(s, -20.7, 157.5, 20.0, 20.0, side="left", reach=1.2)
    stack(s, -21.705, 167.0, "met1", "met3")

    # the reference's gate and drain up to the row
    diode_bar = (0.0, TAIL_Y + 8.0 - 0.515)
    stack(s, *diode_bar, "met1", "met4")
    s.rect("met4", -0.25, diode_bar[1] - 0.25, 1.25, diode_bar[1] + 0.25)
    s.rect("met4", 0.75, diode_bar[1] - 0.25, 1.25, row.track["NBIAS", "below"] + 0.25)
    stack(s, 1.0, row.track["NBIAS", "below"], "met2", "met4")
    s.label("met4", "NBIAS", 1.0, 146.0)

    # gate_tail from the strip over the tail row to the row's track and the capacitor's top plate
    gate_tail = row.track["gate_tail", "below"]
    s.rect("met3", 1.8, TAIL_Y + 10.47, 2.2, gate_tail + 0.25)
    stack(s, 2.0, gate_tail, "met2", "met4")
    s.rect("met4", 1.75, gate_tail - 0.25, 2.25, top[1] + 1.0)
    s.rect("met4", top[2] - 0.5, top[1], 2.25, top[1] + 1.0)

    # peak_hold: detectors, row track and the hold capacitor
    hold = row.track["peak_hold", "below"]
    s.rect("met3", 2.8, DETECT[0] - 0.25, 3.2, hold + 0.25)
    stack(s, 3.0, DETECT[0], "met2", "met3")
    stack(s, 3.0, hold, "met2", "met4")
    peak_top, _ = mim(s, row.box[2] - 5.2, 163.0, 5.0, 5.0, side="right", reach=0.9)
    stack(s, row.box[2] + 0.205, 165.5, "met1", "met3")
    s.rect("met4", 2.75, hold - 0.25, 3.25, peak_top[1] + 1.0)
    s.rect("met4", 2.75, peak_top[1], peak_top[0] + 0.5, peak_top[1] + 1.0)

    # VDD: detectors' line, the row and the pin above
    vdd = row.track["VDD", "below"]
    s.rect("met3", 3.8, DETECT[1] - 0.25, 4.2, vdd + 0.25)
    stack(s, 4.0, DETECT[1], "met2", "met3")
    stack(s, 4.0, vdd, "met2", "met3")
    stack(s, 1.0, row.track["VDD", "above"], "met2", "met4")

    # msteer's gate from the row's gate_sw track
    steer_gate = (16.2, TAIL_Y + 5.0 + 0.515)
    stack(s, *steer_gate, "met1", "met3")
    gate_sw = row.out("gate_sw", "below", 16.45)
    s.rect("met3", 16.0, steer_gate[1] - 0.25, 16.4, gate_sw + 0.25)
    stack(s, 16.2, gate_sw, "met2", "met3")
    s.label("met3", "gate_sw", 16.2, steer_gate[1] + 2.0)
    s.label("met3", "gate_tail", 2.0, TAIL_Y + 11.0)
    s.label("met2", "peak_hold", 10.0, DETECT[0])

    # enable_n and VDD out to the left channel, for the bank's off bias below
    for net in ("enable_n", "VDD"):
        y = row.out(net, "below", -LEFT_ONLY[net] - 0.2)
        track_via(Mirror(s, -1), LEFT_ONLY[net], y)
        Mirror(s, -1).rect("met3", LEFT_ONLY[net] - 0.2, TRACK_FLOOR, LEFT_ONLY[net] + 0.2, y + 0.25)
    s.label("met2", "EN", -20.0, row.track["EN", "above"])
    return row, pfet


# the bank's per-bit parts below the bank: temperature capacitors, feeds, pulls and inverters

TC_TOP = -14.0
SUPPORT_Y = -89.0
CENTRE_Y = -124.4
BUS_Y = -126.0
BUS = {"VSS": -124.6, "VCTRL": -125.3, "VB_VAR0": -125.9, "VB_VAR1": -126.5, "VB_VAR2": -127.1, "VB_TEMP": -127.7}
PULL_X = 5.4
TC_CAP = 5.17
TC_VARACTOR = 3.58
FOLLOWER_Y = -147.0
FEED_X = 58.4


# (bit, capm bottom, width), bit 3 on top
def tc_rows():
    rows, y = [], TC_TOP
    for bit in (3, 2, 1, 0):
        y -= 6.5
        rows.append((bit, snap(y), TC_CAP * 2 ** bit))
        y -= 2.0
    return rows


def support(s):
    # The bank tracks are kept together, a slot away from the DC nets, which would load an off bank node,
    # and from the other side's group. VDD, a track of the pfets' row alone, takes that slot's level.
    centre_below = (["VSS", "bank_off", "bank_off_p"] + [f"pull{x}{bit}" for x in "pn" for bit in range(4)]
                    + [f"band_n{bit}" for bit in range(4)] + [None] + [f"bankp{bit}" for bit in range(4)] + ["VDD"]
                    + [f"bankn{bit}" for bit in (3, 2, 1, 0)])
    centre_above = [f"BAND{bit}" for bit in range(4)] + [f"band_n{bit}" for bit in range(4)] + ["enable_n"]
    feeds = {}
    for half, net in halves(s):
        x = net["x"]
        drops = {}
        for bit, y, width in tc_rows():
            # the tracks pass the capacitors on met2, each bottom plate reached over the others on a met3 strap
            mim(half, BANK_INNER, y, width, 6.5, stripes=1)
            track = bank_track(bit)
            half.rect("met2", track - 0.15, SUPPORT_Y + 40.75, track + 0.15, TRACK_FLOOR + 0.4)
            half.cuts("via2", 0.2, 0.2, track - 0.1, TRACK_FLOOR + 0.1, track + 0.1, TRACK_FLOOR + 0.3)
            half.rect("met3", track - 0.2, y + 2.75, BANK_INNER, y + 3.75)
            half.cuts("via2", 0.2, 0.2, track - 0.1, y + 3.15, track + 0.1, y + 3.35)
            stack(half, track, SUPPORT_Y + 41.0, "met2", "met3")
            # top plate out to a stack beyond the capacitor's far end
            far = BANK_INNER + width + 1.8
            half.rect("met4", BANK_INNER + width - 0.2, y + 2.75, far + 0.25, y + 3.75)
            stack(half, far, y + 3.25, "met3", "met4")
            half.rect("met3", far - 0.25, SUPPORT_Y, far + 0.25, y + 3.5)
            drops[bit] = far
            half.label("met4", f"tcomp{x}{bit}", far, y + 3.25)

        # feeds to VB_TEMP, pulls ahead of the switch, and the bank share of the drift varactors
        varactors = [("mos", f"tcomp{x}{bit}", net["T"], f"tcomp{x}{bit}", TC_VARACTOR * (2 ** bit if bit < 2 else 2), 0.5, max(1, 2 ** bit // 2)) for bit in range(4)]
        elements = (varactors + [("series", f"tcomp{x}{bit}", "tfeed", 0.35, 25.0, 4) for bit in range(4)]
                    + [("series", f"bank{x}{bit}", f"pull{x}{bit}", 0.35, 27.5, 2) for bit in range(4)])
        # each bank track between drift nodes, which follow the bank nodes, rather than beside another bit
        below = [name for bit in range(4) for name in (f"tcomp{x}{bit}", f"bank{x}{bit}")] + [f"pull{x}{bit}" for bit in range(4)] + ["tfeed"]
        # the varactors come first, so that their gates' track stays short under the spine's drop
        row = Row(half, 2.9, SUPPORT_Y, elements, below, [net["T"]], gap=0.9, reach={net["T"]: (3.1, SPINE[1] + 0.4)})
        for bit in range(4):
            y = row.out(f"bank{x}{bit}", "below", bank_track(bit) - 0.2)
            track_via(half, bank_track(bit), y)
            y = row.out(f"tcomp{x}{bit}", "below", drops[bit] + 0.2)
            track_via(half, drops[bit], y)
            y = row.out(f"pull{x}{bit}", "below", PULL_X + 0.8 * bit - 0.2)
            track_via(half, PULL_X + 0.8 * bit, y)
            half.rect("met3", PULL_X + 0.8 * bit - 0.2, CENTRE_Y + 0.3, PULL_X + 0.8 * bit + 0.2, y + 0.25)
            half.rect("met3", bank_track(bit) - 0.2, CENTRE_Y + 0.3, bank_track(bit) + 0.2, SUPPORT_Y + 41.25)
        feeds[half.sign] = row.out("tfeed", "below", FEED_X + 0.2)
        track_via(half, FEED_X, feeds[half.sign])
        # the ring to the channel's ground
        tie = SUPPORT_Y + 20.0
        half.rect("met2", row.box[2] - 0.3, tie - 0.16, CHANNEL["VSS"] + 0.2, tie + 0.16)
        half.cuts("via", 0.15, 0.17, row.outer[2] - 0.28, tie - 0.075, row.outer[2] - 0.13, tie + 0.075)
        track_via(half, CHANNEL["VSS"], tie)

        # the varactors' gates from the spine's foot, on met5 over the temperature capacitors
        tp_y, drop = row.track[net["T"], "above"], (SPINE[0] + SPINE[1]) / 2
        half.cuts("via4", 0.8, 0.8, drop - 0.4, 0.3, drop + 0.4, 1.1)
        half.rect("met5", drop - 0.8, tp_y - 0.8, drop + 0.8, 1.41)
        half.rect("met4", drop - 0.8, tp_y - 0.8, drop + 0.8, tp_y + 0.8)
        half.cuts("via4", 0.8, 0.8, drop - 0.4, tp_y - 0.4, drop + 0.4, tp_y + 0.4)
        stack(half, drop, tp_y, "met2", "met4")
        for name in CHANNEL:
            half.rect("met3", CHANNEL[name] - 0.2, BUS_Y - 3.6, CHANNEL[name] + 0.2, TRACK_FLOOR)

    # shared row: inverters, pull-downs and pulls to the off bias, and the off-bias divider
    elements = ([("mos", f"pull{x}{bit}", f"band_n{bit}", "bank_off", 1.0, 0.15, 1) for x in "p" for bit in (3, 2, 1, 0)]
                + [("mos", f"bank{x}{bit}", f"BAND{bit}", "VSS", 0.42, 0.15, 1) for x in "p" for bit in (3, 2, 1, 0)]
                + [("mos", f"band_n{bit}", f"BAND{bit}", "VSS", 0.42, 0.15, 1) for bit in range(4)]
                + [("mos", f"bank{x}{bit}", f"BAND{bit}", "VSS", 0.42, 0.15, 1) for x in "n" for bit in range(4)]
                + [("mos", f"pull{x}{bit}", f"band_n{bit}", "bank_off", 1.0, 0.15, 1) for x in "n" for bit in range(4)]
                + [("series", "bank_off_p", "bank_off", 0.69, 9.7, 2), ("series", "bank_off", "VSS", 0.69, 9.7, 2)])
    below = [net if net != "VDD" else None for net in centre_below]
    above = [net if net != "enable_n" else None for net in centre_above]
    centre = Row(s, -21.6, CENTRE_Y, elements, below, above, gap=0.75)
    centre.tie("VSS", "below", "right")
    s.label("met2", "bank_off", centre.x0 + 0.5, centre.track["bank_off", "below"])
    for half, net in halves(s):
        for bit in range(4):
            for name, x in ((f"bank{net['x']}{bit}", bank_track(bit)), (f"pull{net['x']}{bit}", PULL_X + 0.8 * bit)):
                track_via(half, x, centre.track[name, "below"])
    for bit in range(4):
        track_via(s, BAND_X[bit], centre.track[f"BAND{bit}", "above"])
        s.rect("met3", BAND_X[bit] - BAND_HALF, BUS_Y - 3.6, BAND_X[bit] + BAND_HALF, TRACK_FLOOR)
    for sign in (-1, 1):
        Mirror(s, sign).rect("met1", 2.405, centre.outer[3] - 0.41, 2.815, TRACK_FLOOR)

    # the inverters' pfets and the divider's switch in a well left of the row, on the same track levels
    tallest = centre.track["BAND0", "above"] - centre.base - 1.0
    elements = [("mos", f"band_n{bit}", f"BAND{bit}", "VDD", 0.42, 0.15, 1) for bit in range(4)] + [("mos", "bank_off_p", "enable_n", "VDD", 2.0, 0.15, 1)]
    pfets = Row(s, -35.0, CENTRE_Y, elements, [net if net and (net in ("VDD", "bank_off_p") or net.startswith("band_n")) else None for net in centre_below],
                [net if net.startswith("BAND") or net == "enable_n" else None for net in centre_above], kind="p", tallest=tallest)
    pfets.tie("VDD", "below", "left")
    for net in ["bank_off_p"] + [f"band_n{bit}" for bit in range(4)]:
        y = centre.track[net, "below"]
        s.rect("met2", pfets.x1 - 0.5, y - 0.16, centre.x0 + 0.5, y + 0.16)
    for bit in range(4):
        y = centre.track[f"BAND{bit}", "above"]
        s.rect("met2", pfets.x1 - 0.5, y - 0.16, centre.x0 + 0.5, y + 0.16)
        # each inverter output meets the pulls' gates on a riser between the wells
        x = centre.outer[0] - 0.6 - bit * 0.5
        low, high = centre.track[f"band_n{bit}", "below"], centre.out(f"band_n{bit}", "above", x - 0.2)
        s.rect("met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
        for y in (low, high):
            s.cuts("via", 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for net, side in (("VDD", "below"), ("enable_n", "above")):
        y = pfets.out(net, side, -LEFT_ONLY[net] - 0.2)
        track_via(Mirror(s, -1), LEFT_ONLY[net], y)
        Mirror(s, -1).rect("met3", LEFT_ONLY[net] - 0.2, y - 0.25, LEFT_ONLY[net] + 0.2, TRACK_FLOOR)

    # the off bias's hold capacitor beside the row
    top, landing = mim(s, 18.0, -122.2, 31.6, 31.6, side="bottom", reach=1.0)
    stack(s, 16.0, centre.track["bank_off", "below"], "met2", "met4")
    s.rect("met4", 15.75, centre.track["bank_off", "below"] - 0.25, top[0] + 0.5, top[1] + 1.0)
    s.rect("met4", 15.75, top[1], top[0] + 0.5, top[1] + 1.0)
    s.cuts("via2", 0.2, 0.2, 30.0, landing[1] + 0.1, 31.0, landing[3] - 0.1)
    s.rect("met2", 29.9, BUS["VSS"] - 0.16, 31.1, landing[3])

    # ports along the bottom edge: the varactors' controls and biases, VSS and the band bits
    for name, y in BUS.items():
        s.rect("met2", -CHANNEL[name] - 0.3, y - 0.16, CHANNEL[name] + 0.3, y + 0.16)
        for sign in (-1, 1):
            track_via(Mirror(s, sign), CHANNEL[name], y)
        s.label("met2", name, -CHANNEL[name], y)
    s.cuts("via", 0.15, 0.17, centre.x0 - 0.3, BUS["VSS"] - 0.075, centre.x1 + 0.3, BUS["VSS"] + 0.075)
    for bit in range(4):
        s.label("met3", f"BAND{bit}", BAND_X[bit], BUS_Y - 3.4)
    # VB_TEMP's follower for the tcomp feeds, below the ports: its load pfets, then the pair and its tail,
    # then the hold capacitor on tfeed
    below = ["VSS", "tbtail", "tbmir", "tfeed", "VDD"]
    above = ["VB_TEMP", "tfeed", "tbmir"]
    tallest = 5.0 + 4.16
    loads = [("mos", "tbmir", "tbmir", "VDD", 4.0, 1.0, 4), ("mos", "tfeed", "tbmir", "VDD", 4.0, 1.0, 4)]
    loads_row = Row(s, -30.0, FOLLOWER_Y, loads, [net if net in ("tbmir", "tfeed", "VDD") else None for net in below],
                    [net if net == "tbmir" else None for net in above], kind="p", tallest=tallest)
    loads_row.tie("VDD", "below", "left")
    inputs = [("mos", "tbmir", "VB_TEMP", "tbtail", 5.0, 1.0, 8), ("mos", "tfeed", "tfeed", "tbtail", 5.0, 1.0, 8),
            ("series", "tbtail", "VSS", 0.35, 5.0, 4)]
    pair_row = Row(s, loads_row.outer[2] + 1.5, FOLLOWER_Y, inputs, [net if net != "VDD" else None for net in below],
                   [net if net != "tbmir" else None for net in above], tallest=tallest)
    pair_row.tie("VSS", "below", "right")
    for net in ("tbmir", "tfeed"):
        y = pair_row.track[net, "below"]
        s.rect("met2", loads_row.x1 - 0.5, y - 0.16, pair_row.x0 + 0.5, y + 0.16)

    # gate and drain of the same net meet on met1 risers beyond the rows' outer ends
    for row, net, x in ((loads_row, "tbmir", loads_row.outer[0] - 0.6), (pair_row, "tfeed", pair_row.outer[2] + 0.6)):
        low, high = row.out(net, "below", x + 0.2 if x > row.x1 else x - 0.2), row.out(net, "above", x + 0.2 if x > row.x1 else x - 0.2)
        s.rect("met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
        for y in (low, high):
            s.cuts("via", 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # VDD from the left channel, VSS and VB_TEMP from the port buses above
    y = loads_row.out("VDD", "below", -LEFT_ONLY["VDD"] - 0.2)
    track_via(Mirror(s, -1), LEFT_ONLY["VDD"], y)
    Mirror(s, -1).rect("met3", LEFT_ONLY["VDD"] - 0.2, y - 0.25, LEFT_ONLY["VDD"] + 0.2, pfets.track["VDD", "below"] + 0.25)
    for net, x in (("VSS", pair_row.x0 + 0.6), ("VB_TEMP", pair_row.x0 + 1.4)):
        y = pair_row.track[net, "below" if net == "VSS" else "above"]
        track_via(s, x, y)
        track_via(s, x, BUS[net])
        s.rect("met3", x - 0.2, y - 0.25, x + 0.2, BUS[net] + 0.25)

    # the hold capacitor right of the pair, its bottom plate on the VSS track, its top plate on tfeed
    x0 = pair_row.outer[2] + 3.0
    top, landing = mim(s, x0, FOLLOWER_Y, 20.0, 20.0, side="left", reach=1.0)
    y = pair_row.out("VSS", "below", landing[2] - 0.1)
    s.cuts("via2", 0.2, 0.2, landing[0] + 0.2, y - 0.1, landing[2] - 0.2, y + 0.1)
    y = pair_row.track["tfeed", "below"]
    stack(s, x0 - 1.8, y, "met2", "met4")
    s.rect("met4", x0 - 2.05, y - 0.25, top[0] + 0.5, y + 0.25)
    s.label("met4", "tfeed", x0 + 10.0, y)

    # tfeed out to both sides and up to the support rows' feeds
    for half, _ in halves(s):
        row = pair_row if half.sign > 0 else loads_row
        low = row.out("tfeed", "below", half.sign * (FEED_X + 0.2))
        track_via(half, FEED_X, low)
        half.rect("met3", FEED_X - 0.2, low - 0.25, FEED_X + 0.2, feeds[half.sign] + 0.25)
    return centre


# the coil's pins and the tank sheets

TOP = 181.0
FIX_TOP = BANK_TOP + 2.0 + FIX
SHEET_LEFT = 2.9
SHEET_RIGHT = 55.9
STRAP_LEFT = 22.6
BRIDGE_TOP = PAIR_Y + 5.0 + 1.37 + 0.5

# one met5 sheet a side: the strap from the pin beside the tail and amplitude rows, a bridge over the pair,
# and the column over the bank and the sections
SLABS = [(STRAP_LEFT, BRIDGE_TOP, SHEET_RIGHT, TOP), (SHEET_LEFT, BANK_TOP, SHEET_RIGHT, BRIDGE_TOP),
         (SHEET_LEFT, 0.0, SHEET_RIGHT, BANK_TOP)]

COIL = """* generated by layout/osc_core.py (make layout); edit the script, not this file
.subckt coil TP TN CT
* two coupled halves, 2.0 nH differential (0.8 nH each, k 0.25 aiding)
lp tp_coil xp 0.8n
ln xn tn_coil 0.8n
kpn lp ln 0.25

* series loss of the winding, aluminium tempco, q 11 at 2.4 GHz and 27 c
rp xp CT coil_metal 1.371
rn xn CT coil_metal 1.371
.model coil_metal r (tc1=0.0039 tc2=0 tnom=27)

* the drawn core's worst tank path, coil pin to element, on each side
rpathp TP tp_coil coil_metal {TP:.4f}
rpathn TN tn_coil coil_metal {TN:.4f}

* interwinding and substrate capacitance
cw tp_coil tn_coil 8f
csp tp_coil 0 20f
csn tn_coil 0 20f
.ends coil
"""


def squares(box, axis):
    x0, y0, x1, y1 = box
    if not (x1 > x0 and y1 > y0) or axis not in ("x", "y"):
        raise ValueError(f"{box} along {axis} is no leg")
    return (x1 - x0) / (y1 - y0) if axis == "x" else (y1 - y0) / (x1 - x0)


def route_ohms(steps, kit):
    total = 0.0
    for step in steps:
        if step[0] == "leg":
            total += kit[step[1]] * squares(step[2], step[3])
        elif step[0] == "cuts":
            if step[3] < 1:
                raise ValueError(f"no {step[1]} cuts in {step[2]}")
            total += kit[step[1]] / step[3]
        elif step[0] == "parallel":
            if not step[1]:
                raise ValueError("a parallel step with no branch")
            total += 1.0 / sum(1.0 / route_ohms(branch, kit) for branch in step[1])
        else:
            raise ValueError(f"unknown step {step[0]}")
    return total


# the sheet from the pin's top edge down to a height
def sheet_legs(sign, height):
    legs = []
    for x0, y0, x1, y1 in SLABS:
        low = max(y0, height)
        if y1 > low:
            left, right = sorted((sign * x0, sign * x1))
            legs.append(("leg", "met5", (left, low, right, y1), "y"))
    return legs


# every tank path a side, pin to element; a bank bit's path is its worst unit's
def tank_routes(s, kit):
    routes = {}
    for (net, element, _), (height, feed) in s.feeds.items():
        steps = sheet_legs(-1 if net == "TP" else 1, height) + feed
        if (net, element) not in routes or route_ohms(steps, kit) > route_ohms(routes[net, element], kit):
            routes[net, element] = steps
    return routes


def write_coil(path, worst):
    Path(path).write_text(COIL.format(**worst))


def straps(s, vdd):
    for half, net in halves(s):
        for slab in SLABS:
            half.rect("met5", *slab)
        pin = half.rect("met5", STRAP_LEFT, TOP - 2.0, SHEET_RIGHT, TOP)
        s.label("met5", net["T"], half.sign * (pin[0] + pin[2]) / 2, TOP - 1.0, pin=half.placed(pin))

        # the fixed capacitor's top bar, its via4 array off the capacitor, whose via3 array Magic would cut
        # where the two overlap
        bar = half.rect("met4", FIX_INNER + 0.2, FIX_TOP - 0.2, FIX_INNER + FIX - 0.2, FIX_TOP + 5.0)
        cuts = half.cuts("via4", 0.8, 0.8, bar[0] + 0.19, bar[1] + 0.19, bar[2] - 0.19, bar[3] - 0.19)
        s.feeds[net["T"], "fixed", 0] = ((bar[1] + bar[3]) / 2, [("cuts", "via4", half.placed(bar), len(cuts))])
    # the centre tap's pin, down to the row's VDD track
    y = vdd
    s.rect("met4", 0.2, y - 0.8, 1.8, y + 0.8)
    s.cuts("via4", 0.8, 0.8, 0.6, y - 0.4, 1.4, y + 0.4)
    s.rect("met5", -1.0, y - 0.8, 7.0, TOP)
    s.label("met5", "VDD", 3.0, TOP - 1.0, pin=(-1.0, TOP - 2.0, 7.0, TOP))
    # ground pin beside it, straight down onto the tail's source bus
    y = TAIL_Y + 4.1
    s.rect("met2", -5.3, y - 0.6, -3.7, y + 0.6)
    s.rect("met3", -5.3, y - 0.8, -3.7, y + 0.8)
    s.rect("met4", -5.3, y - 0.8, -3.7, y + 0.8)
    s.cuts("via2", 0.2, 0.2, -5.2, y - 0.5, -3.8, y + 0.5)
    s.cuts("via3", 0.2, 0.2, -5.2, y - 0.7, -3.8, y + 0.7)
    s.cuts("via4", 0.8, 0.8, -4.9, y - 0.4, -4.1, y + 0.4)
    s.rect("met5", -6.0, y - 0.8, -3.0, TOP)
    s.label("met5", "VSS", -4.5, TOP - 1.0, pin=(-6.0, TOP - 2.0, -3.0, TOP))


ELEMENTS = ["pair", "fixed", "var0", "var1", "vart", "var2", "bank3", "bank2", "bank1", "bank0"]


def main():
    kit = kit_resistance()
    s = Sheet("osc_core")
    bank(s)
    sections(s)
    row, _, plates = pair(s)
    tail(s, plates)
    row, _ = amp(s)
    straps(s, row.track["VDD", "above"])
    support(s)
    root = Path(__file__).resolve().parent.parent
    path = root / "build" / "layout" / "osc_core.gds"
    s.write(path)
    box = s.cell.dbbox()
    print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um")

    routes = tank_routes(s, kit)
    if sorted(routes) != sorted((net, element) for net in ("TP", "TN") for element in ELEMENTS):
        raise ValueError(f"tank paths drawn: {sorted(routes)}")
    print(f"tank paths, coil pin to element (ohm; {', '.join(f'{key} {value:g}' for key, value in kit.items())})")
    print(f"{'element':8} {'TP':>8} {'TN':>8}")
    for element in ELEMENTS:
        print(f"{element:8} {route_ohms(routes['TP', element], kit):8.4f} {route_ohms(routes['TN', element], kit):8.4f}")
    worst = {net: max(route_ohms(routes[net, element], kit) for element in ELEMENTS) for net in ("TP", "TN")}
    write_coil(root / "spice" / "coil.sp", worst)
    print(f"spice/coil.sp: {worst['TP']:.4f} ohm on TP, {worst['TN']:.4f} ohm on TN")


if __name__ == "__main__":
    main()
