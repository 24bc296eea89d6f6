import math
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "boundary": (235, 4),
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

# sheet resistance in ohm per square, as the kit's extraction rules give it
SHEET = {"met3": 0.047, "met4": 0.047, "met5": 0.029}


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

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
        """A centred array of square cuts that fits inside the box."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Metal from lower to upper over the box, with cut arrays between each pair."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            cut, size, space, below, above = CUTS[METALS[level]]
            margin = max(below, above)
            self.cuts(cut, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# nfet and pfet finger arrays

class Mos:
    """Vertical fingers over one diffusion, left to right.

    columns names the net of each source or drain column (one more than the fingers); gates names each
    finger's net, and sides says whether that gate joins the bar above ("top") or below ("bottom").
    A finger whose net is "dummy" is tied to the column beside it through its own poly head.
    """

    def __init__(self, sheet, x0, y0, width, length, columns, gates, sides, kind="n"):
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

        # source and drain columns
        for x in self.x:
            s.rect("li", x - 0.085, y0 + 0.06 - 0.08, x + 0.085, self.y1 - 0.06 + 0.08)
            s.cuts("licon", 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, self.y1 - 0.06)
            s.rect("met1", x - 0.13, y0, x + 0.13, self.y1)
            s.cuts("mcon", 0.17, 0.19, x - 0.085, y0 + 0.06, x + 0.085, self.y1 - 0.06)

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
        """A dummy finger held off by tying its gate to the column on its outer side."""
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
        """A met2 bar across the fingers, with a via on each column of net."""
        s = self.sheet
        s.rect("met2", self.x0 if left is None else left, y0, self.x1 if right is None else right, y1)
        for x, name in zip(self.x, self.columns):
            if name == net:
                s.cuts("via", 0.15, 0.17, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)


# substrate and well rings

def ring(sheet, x0, y0, x1, y1, kind="p", width=0.41):
    """A tap ring whose inner edge is the box; p ties the substrate, n ties an n-well that it also draws."""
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


# precision poly resistor

def resistor(sheet, x, y, width, length):
    """res_high_po of body length along y from (x, y), the body's lower centre; returns the two heads' met1 boxes."""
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


# MIM capacitor

def mim(sheet, x0, y0, width, height, plate=0.2, side=None, reach=1.0):
    """cap_mim_m3_1 with its lower-left capm corner at (x0, y0).

    The met3 plate surrounds capm by plate, and by reach on side ("left", "right", "top", "bottom") where the
    bottom plate is taken down through via2. Returns the met4 top plate and that via2 landing.
    """
    s = sheet
    x1, y1 = x0 + width, y0 + height
    s.rect("capm", x0, y0, x1, y1)
    grow = {key: plate for key in ("left", "right", "top", "bottom")}
    if side:
        grow[side] = reach
    s.rect("met3", x0 - grow["left"], y0 - grow["bottom"], x1 + grow["right"], y1 + grow["top"])
    s.cuts("via3", 0.2, 0.2, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
    top = s.rect("met4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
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
