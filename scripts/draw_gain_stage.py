"""Draws the gain stage from the kit's PCells: hand-placed rows and straight wires."""
import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

# GDS layers of the kit (sg13g2.map)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# The PCells also draw pins, texts, heat markers and, in some pmos, a stray Substrate box
# on one diffusion corner. Only mask layers are kept, so Magic sees no extra ports or cuts.
KEEP = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (28, 0), (128, 0), (111, 0),
        (36, 0), (67, 0), (129, 0), (126, 0)}

GRID = 0.005
WIRE = 0.3


def snap(value):
    return round(value / GRID) * GRID


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def um(value):
    return f"{round(si(value) * 1e6, 4):g}u"


def on_grid(value):
    """A length in um on the kit's 5 nm drawing grid, for the PCells' string parameters."""
    return f"{round(si(value) * 1e6 / GRID) * GRID:.3f}u"


# SCHEMATIC

def read_schematic(path):
    devices = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith(("xm_", "xr_", "xc_")):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        devices[fields[0].lower()] = {"nets": plain[:-1], "model": plain[-1], **params}
    return devices


# KIT PCELLS

class Kit:
    """Makes each device variant once from the kit's PCells and hands it to gdstk."""

    def __init__(self, library):
        sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        self.db = klayout.db
        self.library = library
        self.cells = {}

    def cell(self, kind, **params):
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        layout = self.db.Layout()
        pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "device.gds"
            layout.write(str(path))
            loaded = gdstk.read_gds(str(path))
        source = next(cell for cell in loaded.cells if cell.name == pcell.name)
        cell = gdstk.Cell(name)
        for polygon in source.get_polygons():
            if (polygon.layer, polygon.datatype) in KEEP:
                cell.add(polygon)
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def boxes_on(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


# DRAWING

class Drawing:
    def __init__(self, top):
        self.top = top

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        return (x0, y0, x1, y1)

    def hwire(self, layer, x0, x1, y, width=WIRE):
        return self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        return self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via(self, x, y, lower, upper, columns=1, rows=1):
        """Via stack from metal `lower` to metal `upper` (1 = Metal1, 6 = TopMetal1)."""
        for level in range(lower, upper):
            # pads of 0.4 um meet the 0.144 um2 minimum area of Metal2 to Metal5
            if level == 5:
                size, pitch, pads = 0.42, 0.84, (0.62, 1.64)
            else:
                size, pitch, pads = 0.19, 0.41, (0.3 if level == 1 else 0.4, 0.4)
            width = size + (columns - 1) * pitch
            height = size + (rows - 1) * pitch
            for column in range(columns):
                for row in range(rows):
                    vx = x - width / 2 + column * pitch
                    vy = y - height / 2 + row * pitch
                    self.box(VIAS[level - 1], vx, vy, vx + size, vy + size)
            for metal, pad in ((level, pads[0]), (level + 1, pads[1])):
                margin = (pad - size) / 2
                self.box(METALS[metal - 1], x - width / 2 - margin, y - height / 2 - margin,
                         x + width / 2 + margin, y + height / 2 + margin)

    def contacts(self, x0, y0, x1, y1):
        """Cont array inside a box, 0.16 square at 0.36 pitch, centred."""
        columns = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
        rows = max(1, int((y1 - y0 - 0.16) / 0.36) + 1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for column in range(columns):
            for row in range(rows):
                x = cx + (column - (columns - 1) / 2) * 0.36
                y = cy + (row - (rows - 1) / 2) * 0.36
                self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def tap(self, x0, y0, x1, y1, well=False):
        """Substrate tie (P+ outside NWell) or well tie (N+ in NWell), with Metal1 over it."""
        self.box("Activ", x0, y0, x1, y1)
        if well:
            self.box("NWell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        else:
            self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.box("Metal1", x0, y0, x1, y1)

    def label(self, name, layer, x, y):
        self.top.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.top.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1), *PIN[layer]))


class Mos:
    """A placed MOS PCell: strips are its source/drain Metal1 columns, gates its poly fingers."""

    def __init__(self, drawing, cell, x, y):
        self.drawing = drawing
        self.x, self.y = snap(x), snap(y)
        drawing.top.add(gdstk.Reference(cell, (self.x, self.y)))
        active = max(boxes_on(cell, LAYER["Activ"]), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.x0, self.y0 = self.x + active[0], self.y + active[1]
        self.x1, self.y1 = self.x + active[2], self.y + active[3]
        strips = {(b[0], b[2]) for b in boxes_on(cell, LAYER["Metal1"])}
        self.strips = [(self.x + a, self.x + b) for a, b in sorted(strips)]
        gates = {(b[0], b[2]) for b in boxes_on(cell, LAYER["GatPoly"])}
        self.gates = [(self.x + a, self.x + b) for a, b in sorted(gates)]

    def strip_x(self, index):
        a, b = self.strips[index]
        return (a + b) / 2

    @property
    def even(self):
        return list(range(0, len(self.strips), 2))

    @property
    def odd(self):
        return list(range(1, len(self.strips), 2))

    def gate_bar(self, side="top", tie=(), others=()):
        """Poly bar over the gate ends of this device (and of `others`) with contacts and a
        Metal1 bar; returns the Metal1 box. Strips in `tie` are run into the bar (dummies)."""
        gates = self.gates + [gate for other in others for gate in other.gates]
        gx0 = min(g[0] for g in gates)
        gx1 = max(g[1] for g in gates)
        if gx1 - gx0 < 0.3:
            middle = (gx0 + gx1) / 2
            gx0, gx1 = middle - 0.15, middle + 0.15
        sign = 1 if side == "top" else -1
        edge = self.y1 if side == "top" else self.y0
        d = self.drawing
        d.box("GatPoly", gx0, edge + sign * 0.14, gx1, edge + sign * 0.54)
        count = max(1, int((gx1 - gx0 - 0.14 - 0.16) / 0.36) + 1)
        for k in range(count):
            cx = (gx0 + gx1) / 2 + (k - (count - 1) / 2) * 0.36
            cy = edge + sign * 0.34
            d.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        mx0, mx1 = gx0, gx1
        for i in tie:
            mx0, mx1 = min(mx0, self.strips[i][0]), max(mx1, self.strips[i][1])
            d.box("Metal1", self.strips[i][0], edge, self.strips[i][1], edge + sign * 0.3)
        return d.box("Metal1", mx0, edge + sign * 0.2, mx1, edge + sign * 0.48)

    def strap(self, strips, y0, y1):
        """Metal2 strap across the device at y0..y1 (relative to the active bottom), with Via1
        on the chosen strips. Returns the strap box."""
        d = self.drawing
        a, b = self.y0 + y0, self.y0 + y1
        rows = max(1, int((b - a - 0.1 - 0.19) / 0.41) + 1)
        xs = []
        for i in strips:
            cx = self.strip_x(i)
            xs.append(cx)
            d.box("Metal1", cx - 0.125, a, cx + 0.125, b)
            for row in range(rows):
                vy = (a + b) / 2 + (row - (rows - 1) / 2) * 0.41
                d.box("Via1", cx - 0.095, vy - 0.095, cx + 0.095, vy + 0.095)
        return d.box("Metal2", min(xs) - 0.15, a, max(xs) + 0.15, b)

    def to_rail(self, strips, rail_y):
        """Runs strips straight to a Metal1 rail edge below or above the device."""
        for i in strips:
            if rail_y < self.y0:
                self.drawing.box("Metal1", self.strips[i][0], rail_y, self.strips[i][1], self.y0 + 0.1)
            else:
                self.drawing.box("Metal1", self.strips[i][0], self.y1 - 0.1, self.strips[i][1], rail_y)


class Resistor:
    """An rppd PCell turned to run along x; ends are the Metal1 heads at its left and right."""

    def __init__(self, drawing, cell, x, y):
        # The PCell body runs along +y from 0; turned by -90 degrees it runs along +x with its
        # width below y. x is the left end of the body, y its centreline.
        heads = boxes_on(cell, LAYER["Metal1"])
        width = heads[0][2] + heads[0][0]
        length = heads[1][1] - 0.13
        self.length = length
        origin = (snap(x), snap(y + width / 2))
        drawing.top.add(gdstk.Reference(cell, origin, rotation=-math.pi / 2))
        low, high = heads[0], heads[1]
        # (px, py) -> (origin.x + py, origin.y - px)
        self.left = (origin[0] + low[1], origin[1] - low[2], origin[0] + low[3], origin[1] - low[0])
        self.right = (origin[0] + high[1], origin[1] - high[2], origin[0] + high[3], origin[1] - high[0])
        self.x0 = origin[0] - 0.43
        self.x1 = origin[0] + length + 0.43


def place_cap(drawing, kit, device, x, y):
    """A cmim with its lower left MIM corner at (x, y); returns the MIM box."""
    w, l = si(device["w"]) * 1e6, si(device["l"]) * 1e6
    cell = kit.cell("cmim", w=um(device["w"]), l=um(device["l"]))
    drawing.top.add(gdstk.Reference(cell, (snap(x), snap(y))))
    return (snap(x), snap(y), snap(x) + w, snap(y) + l)




def mos_cell(kit, device, fingers=None):
    """The PCell of a schematic MOS, or of a unit of `fingers` of its fingers."""
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    ng = int(device["ng"])
    width = si(device["w"]) * 1e6
    if fingers:
        width, ng = width / ng * fingers, fingers
    return kit.cell(kind, w=f"{round(width, 4):g}u", l=um(device["l"]), ng=ng)


def active_width(cell):
    return max(b[2] for b in boxes_on(cell, LAYER["Activ"]))


def row_of_units(d, cell, pattern, centre, y, gap=0.3):
    width = active_width(cell)
    span = len(pattern) * width + (len(pattern) - 1) * gap
    x = centre - span / 2
    units = []
    for letter in pattern:
        units.append((letter, Mos(d, cell, x, y)))
        x += width + gap
    return units


# OTA

def draw_ota(d, kit, dev, ox, oy):
    """Rows from the bottom: NMOS on the VSS rail, the input pair in its own well on the tail,
    PMOS under the VDD rail. xc_miller and xr_zero sit at the left. Returns net anchors."""
    nets = {}
    y_nmos = oy + 1.4
    y_nb = oy + 11.75
    y_inn = oy + 12.65
    y_pair = oy + 13.6
    y_stage1 = oy + 16.5
    y_inp = oy + 24.75
    y_load_bias = oy + 25.35
    y_tail_bias = oy + 25.95
    y_pmos = oy + 27.0
    rail_vdd = y_pmos + 10.7

    # MILLER CAPACITOR AND ZERO RESISTOR
    mim = place_cap(d, kit, dev["xc_miller"], ox + 0.6, y_nmos)
    landing = (ox + 6.0, mim[3] + 1.6)
    d.box("TopMetal1", landing[0] - 0.82, mim[3] - 1.0, landing[0] + 0.82, landing[1] + 0.82)
    d.via(landing[0], landing[1], 2, 6)
    zero = Resistor(d, kit.cell("rppd", w=um(dev["xr_zero"]["w"]), l=on_grid(dev["xr_zero"]["l"])),
                    ox + 6.6, y_stage1)
    left_x = (zero.left[0] + zero.left[2]) / 2
    right_x = (zero.right[0] + zero.right[2]) / 2
    d.vwire("Metal2", landing[0], landing[1], y_stage1)
    d.hwire("Metal2", landing[0], left_x, y_stage1)
    d.via(left_x, y_stage1, 1, 2)
    d.via(right_x, y_stage1, 1, 4)

    # NMOS ROW
    cs = Mos(d, mos_cell(kit, dev["xm_cs"]), ox + 14.0, y_nmos)
    load_sink = Mos(d, mos_cell(kit, dev["xm_load_sink"]), cs.x1 + 1.2, y_nmos)
    tail_sink = Mos(d, mos_cell(kit, dev["xm_tail_sink"]), load_sink.x1 + 1.2, y_nmos)
    for device in (cs, load_sink, tail_sink):
        device.to_rail(device.even, oy + 0.8)
    out_cs = cs.strap(cs.odd, 2.4, 4.0)
    stage1_bar = cs.gate_bar("top")
    nb_bars = [device.gate_bar("top") for device in (load_sink, tail_sink)]

    # PMOS ROW
    load_ref = Mos(d, mos_cell(kit, dev["xm_load_ref"]), ox + 14.0, y_pmos)
    load = Mos(d, mos_cell(kit, dev["xm_load"]), load_ref.x1 + 1.2, y_pmos)
    tail_ref = Mos(d, mos_cell(kit, dev["xm_tail_ref"]), load.x1 + 1.2, y_pmos)
    tail_cell = mos_cell(kit, dev["xm_tail"], int(dev["xm_tail"]["ng"]) // 2)
    tail_a = Mos(d, tail_cell, tail_ref.x1 + 1.2, y_pmos)
    tail_b = Mos(d, tail_cell, tail_a.x1 + 1.2, y_pmos)
    for device in (load_ref, load, tail_ref, tail_a, tail_b):
        device.to_rail(device.even, rail_vdd)
    out_load = load.strap(load.odd, 1.0, 2.6)
    tail_straps = [device.strap(device.odd, 1.0, 2.6) for device in (tail_a, tail_b)]

    # BIAS LINES under the PMOS row; each diode's drain strap drops onto its own gate stub
    drops = {}
    for name, ref, mirrors, line_y in (("load_bias", load_ref, [load], y_load_bias),
                                       ("tail_bias", tail_ref, [tail_a, tail_b], y_tail_bias)):
        xs = []
        for device in [ref] + mirrors:
            bar = device.gate_bar("bottom")
            bx = (bar[0] + bar[2]) / 2
            d.via(bx, (bar[1] + bar[3]) / 2, 1, 2)
            top = ref.y0 + 1.8 if device is ref else (bar[1] + bar[3]) / 2
            d.vwire("Metal2", bx, line_y, top)
            xs.append(bx)
            if device is ref:
                strap = ref.strap(ref.odd, 1.0, 2.6)
                d.box("Metal2", min(strap[0], bx - 0.15), strap[1], max(strap[2], bx + 0.15), strap[3])
        drops[name] = xs
        d.hwire("Metal2", min(xs), max(xs), line_y)

    # INPUT PAIR, common centroid with a dummy at each end
    centre = (tail_a.x0 + tail_b.x1) / 2
    pair = row_of_units(d, mos_cell(kit, dev["xm_inp"], 2), "DABBAABBAABBAD", centre, y_pair)
    first, last = pair[0][1], pair[-1][1]
    inp_bars, inn_bars = [], []
    for letter, device in pair:
        if letter == "D":
            device.gate_bar("top", tie=[0, 1, 2])
            device.strap([0, 1, 2], 7.0, 8.5)
            continue
        device.strap([0, 2], 7.0, 8.5)
        if letter == "A":
            device.strap([1], 1.0, 2.5)
            inp_bars.append(device.gate_bar("top"))
        else:
            device.strap([1], 3.5, 5.0)
            inn_bars.append(device.gate_bar("bottom"))
    d.box("Metal2", first.x0 - 1.4, y_pair + 7.0, last.x1 + 1.4, y_pair + 8.5)
    d.box("Metal2", first.x1, y_pair + 1.0, last.x0, y_pair + 2.5)
    d.box("Metal2", first.x1, y_pair + 3.5, last.x0, y_pair + 5.0)
    for bars, line_y in ((inp_bars, y_inp), (inn_bars, y_inn)):
        xs = []
        for bar in bars:
            bx = (bar[0] + bar[2]) / 2
            d.via(bx, (bar[1] + bar[3]) / 2, 1, 2)
            d.vwire("Metal2", bx, (bar[1] + bar[3]) / 2, line_y)
            xs.append(bx)
        d.hwire("Metal2", ox - 2.0, max(xs), line_y)
    nets["INP"] = ("Metal2", ox - 2.0, y_inp)
    nets["INN"] = ("Metal2", ox - 2.0, y_inn)
    for tx in (first.x0 - 1.3, last.x1 + 0.5):
        d.tap(tx, y_pair, tx + 0.8, y_pair + 10.0, well=True)
        d.via(tx + 0.4, y_pair + 7.75, 1, 2, rows=3)
    d.box("NWell", first.x0 - 1.7, y_pair - 0.5, last.x1 + 1.7, y_pair + 10.5)

    # MIRROR, common centroid under the pair
    mirror = row_of_units(d, mos_cell(kit, dev["xm_mirror"], 1), "DABBAD", centre, y_nmos)
    for letter, device in mirror:
        if letter == "D":
            device.to_rail([0, 1], oy + 0.8)
            device.gate_bar("top", tie=[0, 1])
            continue
        device.to_rail([0], oy + 0.8)
        device.strap([1], 7.0, 8.5) if letter == "A" else device.strap([1], 5.0, 6.5)
    active = [device for letter, device in mirror if letter != "D"]
    bar = active[0].gate_bar("top", others=active[1:])
    d.box("Metal2", active[0].x0, y_nmos + 5.0, active[-1].x1, y_nmos + 6.5)
    d.box("Metal2", active[0].x0, y_nmos + 7.0, active[-1].x1, y_nmos + 8.5)
    # diode, gate bar to the mirror strap
    bx = (bar[0] + bar[2]) / 2
    d.via(bx, (bar[1] + bar[3]) / 2, 1, 2)
    d.vwire("Metal2", bx, (bar[1] + bar[3]) / 2, y_nmos + 8.0)

    # PAIR TO MIRROR on Metal3; stage1 goes on up to its Metal4 line
    s1x, mix = centre - 1.2, centre + 1.2
    d.vwire("Metal3", s1x, y_nmos + 5.75, y_stage1)
    d.via(s1x, y_nmos + 5.75, 2, 3)
    d.via(s1x, y_pair + 1.75, 2, 3)
    d.vwire("Metal3", mix, y_nmos + 7.75, y_pair + 4.25)
    d.via(mix, y_nmos + 7.75, 2, 3)
    d.via(mix, y_pair + 4.25, 2, 3)

    # TAIL from the pair's strap to the PMOS drains
    for tx in (centre - 8.0, centre - 4.0, centre + 4.0, centre + 8.0):
        strap = tail_straps[0] if tx < centre else tail_straps[1]
        sy = (strap[1] + strap[3]) / 2
        d.vwire("Metal3", tx, y_pair + 7.75, sy)
        d.via(tx, y_pair + 7.75, 2, 3)
        d.via(tx, sy, 2, 3)

    # STAGE1 on Metal4 to xm_cs and xr_zero
    d.via(s1x, y_stage1, 3, 4)
    d.hwire("Metal4", right_x, s1x, y_stage1)
    csx = (stage1_bar[0] + stage1_bar[2]) / 2
    csy = (stage1_bar[1] + stage1_bar[3]) / 2
    d.via(csx, csy, 1, 3)
    d.vwire("Metal3", csx, csy, y_stage1)
    d.via(csx, y_stage1, 3, 4)

    # OUT from the load drains through xm_cs and out of the bottom
    outx = max(out_cs[0], out_load[0]) + 0.6
    d.vwire("Metal3", outx, oy - 3.0, (out_load[1] + out_load[3]) / 2)
    d.via(outx, (out_load[1] + out_load[3]) / 2, 2, 3)
    d.via(outx, (out_cs[1] + out_cs[3]) / 2, 2, 3)
    bottom_plate = (mim[2] + 0.3, mim[1] + 2.0)
    d.via(*bottom_plate, 3, 5)
    d.hwire("Metal3", bottom_plate[0], outx, bottom_plate[1])
    nets["OUT"] = (outx, oy - 3.0)

    # BIAS DROPS to the NMOS sinks
    load_bias_sink = load_sink.strap(load_sink.odd, 4.5, 6.5)
    tail_bias_sink = tail_sink.strap(tail_sink.odd, 2.5, 4.5)
    drop = load.x1 - 0.4
    d.hwire("Metal2", max(drops["load_bias"]), drop, y_load_bias)
    d.box("Metal2", drop - 0.15, load_bias_sink[1], load_bias_sink[2], load_bias_sink[3])
    d.via(drop, y_load_bias, 2, 3)
    d.vwire("Metal3", drop, y_load_bias, (load_bias_sink[1] + load_bias_sink[3]) / 2)
    d.via(drop, (load_bias_sink[1] + load_bias_sink[3]) / 2, 2, 3)
    drop = (tail_bias_sink[0] + tail_bias_sink[2]) / 2
    d.via(drop, y_tail_bias, 2, 3)
    d.vwire("Metal3", drop, y_tail_bias, (tail_bias_sink[1] + tail_bias_sink[3]) / 2)
    d.via(drop, (tail_bias_sink[1] + tail_bias_sink[3]) / 2, 2, 3)

    # NB above the NMOS row
    xs = []
    for bar in nb_bars:
        bx = (bar[0] + bar[2]) / 2
        d.via(bx, (bar[1] + bar[3]) / 2, 1, 2)
        d.vwire("Metal2", bx, (bar[1] + bar[3]) / 2, y_nb)
        xs.append(bx)
    d.hwire("Metal2", ox - 2.0, max(xs), y_nb)
    nets["NB"] = ("Metal2", ox - 2.0, y_nb)
    d.hwire("Metal2", ox - 2.0, ox - 0.5, oy + 26.5)
    nets["PB"] = ("Metal2", ox - 2.0, oy + 26.5)

    # RAILS
    left = ox + 13.0
    right = max(tail_b.x1, last.x1 + 2.0) + 1.0
    d.tap(left + 0.1, oy + 0.1, right - 0.1, oy + 0.7)
    d.box("Metal1", left, oy, right, oy + 0.8)
    d.tap(left + 0.1, rail_vdd + 0.1, right - 0.1, rail_vdd + 0.7, well=True)
    d.box("Metal1", left, rail_vdd, right, rail_vdd + 0.8)
    d.box("NWell", left - 0.3, y_pmos - 0.6, right + 0.3, rail_vdd + 1.2)
    nets["VSS"] = (left, right, oy + 0.4)
    nets["VDD"] = (left, right, rail_vdd + 0.4)
    nets["right"] = right
    nets["top"] = rail_vdd + 1.2
    return nets


# TRIM STRING, SWITCHES AND DECODER

TAP_PITCH = 4.2
COLUMN = 2.1


def draw_string(d, kit, dev, x, y):
    """xr_top, xr_tap0..14 and xr_bottom in one run along x from x; returns the resistors and
    the x of each tap's Metal1 bridge."""
    def cell(name):
        return kit.cell("rppd", w=um(dev[name]["w"]), l=on_grid(dev[name]["l"]))

    def body(name):
        return float(on_grid(dev[name]["l"])[:-1])

    # Taps sit at a fixed pitch, so that every switch and its NOR sit straight over their tap.
    resistors = [Resistor(d, cell("xr_top"), x, y)]
    first_tap = x + body("xr_top") + 0.43 + 0.5
    taps = [first_tap + k * TAP_PITCH for k in range(16)]
    for k in range(15):
        name = f"xr_tap{k}"
        middle = (taps[k] + taps[k + 1]) / 2
        resistors.append(Resistor(d, cell(name), middle - body(name) / 2, y))
    last = resistors[-1]
    resistors.append(Resistor(d, cell("xr_bottom"), 2 * taps[15] - (last.x1 - 0.43), y))
    for previous, following in zip(resistors, resistors[1:]):
        d.box("Metal1", previous.right[0], y - 0.3, following.left[2], y + 0.3)
    return resistors, taps


def draw_switches(d, kit, dev, taps, y_string, y):
    """One switch over each tap, its outer strips on the tap and its shared drain on FB.
    Returns the gate bars and the FB line."""
    bars = []
    fb_y = None
    for k, tap_x in enumerate(taps):
        cell = mos_cell(kit, dev[f"xm_tap{k}"])
        switch = Mos(d, cell, tap_x - active_width(cell) / 2, y)
        tap_strap = switch.strap([0, 2], 0.3, 1.2)
        fb = switch.strap([1], 1.8, 2.7)
        fb_y = (fb[1] + fb[3]) / 2
        d.via(switch.strip_x(1), fb_y, 2, 3)
        d.via(tap_x, y_string, 1, 2)
        d.vwire("Metal2", tap_x, y_string, (tap_strap[1] + tap_strap[3]) / 2, width=0.4)
        bars.append(switch.gate_bar("top"))
    fb_line = d.hwire("Metal3", taps[0], taps[-1], fb_y)
    return bars, fb_line


def draw_gate(d, kit, pairs, x, y_nmos, y_pmos, y_contact):
    """A static gate from ng=1 PCells, one column per input: the PMOS over the NMOS, their
    fingers joined by poly across the gap, the input contact left of the finger. Returns the
    (pmos, nmos) columns and the x of each input's Metal2 stub."""
    columns, stubs = [], []
    for k, (pmos, nmos) in enumerate(pairs):
        cx = x + k * COLUMN
        n = Mos(d, mos_cell(kit, nmos), cx, y_nmos)
        p = Mos(d, mos_cell(kit, pmos), cx, y_pmos)
        gx0, gx1 = n.gates[0]
        d.box("GatPoly", gx0, n.y1, gx1, p.y0)
        stub = cx - 0.5
        d.box("GatPoly", stub - 0.15, y_contact - 0.15, gx1, y_contact + 0.15)
        d.box("Cont", stub - 0.08, y_contact - 0.08, stub + 0.08, y_contact + 0.08)
        d.box("Metal1", stub - 0.17, y_contact - 0.17, stub + 0.17, y_contact + 0.17)
        d.via(stub, y_contact, 1, 2)
        columns.append((p, n))
        stubs.append(stub)
    return columns, stubs


def pad(d, device, index):
    """Via1 in the middle of a strip; returns its centre."""
    x = device.strip_x(index)
    y = (device.y0 + device.y1) / 2
    d.box("Metal1", x - 0.125, y - 0.15, x + 0.125, y + 0.15)
    d.via(x, y, 1, 2)
    return x, y


def draw_decoder(d, kit, dev, taps, switch_bars, yd):
    """Select NORs over the switches, then the predecode NANDs and the inverters, in one row
    between a VSS rail (bottom) and a VDD rail, with a channel of Metal3 tracks above."""
    y_nmos = yd + 1.5
    y_contact = yd + 3.0
    y_pmos = yd + 4.2
    rail_vss = yd + 0.8
    rail_vdd = yd + 7.4
    y_join = yd - 0.5
    y_series = yd + 1.05
    names = ([f"TRIM{i}" for i in range(4)] + [f"trim{i}_b" for i in range(4)]
             + [f"low{i}_b" for i in range(4)] + [f"high{i}_b" for i in range(4)])
    track_y = {name: rail_vdd + 1.6 + 0.7 * k for k, name in enumerate(names)}
    drops = {name: [] for name in names}

    def up(x, y, net):
        d.vwire("Metal2", x, y, track_y[net], width=0.2)
        d.via(x, track_y[net], 2, 3)
        drops[net].append(x)

    def gate(prefix, x):
        pairs = [(dev[prefix + "pa"], dev[prefix + "na"]), (dev[prefix + "pb"], dev[prefix + "nb"])]
        columns, stubs = draw_gate(d, kit, pairs, x, y_nmos, y_pmos, y_contact)
        for stub, (pmos, _) in zip(stubs, pairs):
            up(stub, y_contact, pmos["nets"][1])
        return columns

    # SELECT NORS
    for k, bar in enumerate(switch_bars):
        bar_x = (bar[0] + bar[2]) / 2
        (pa, na), (pb, nb) = gate(f"xm_select{k}_", bar_x - 1.13)
        pa.to_rail([0], rail_vdd)
        na.to_rail([0], rail_vss)
        nb.to_rail([0], rail_vss)
        # series node over the PMOS pair
        top = pb.y1 + 0.3
        d.box("Metal1", pa.strips[1][0], pa.y1 - 0.1, pa.strips[1][1], top + 0.2)
        d.box("Metal1", pb.strips[0][0], pb.y1 - 0.1, pb.strips[0][1], top + 0.2)
        d.box("Metal1", pa.strips[1][0], top, pb.strips[0][1], top + 0.2)
        out_p = pad(d, pb, 1)
        pad(d, nb, 1)
        out_a = pad(d, na, 1)
        d.vwire("Metal2", out_p[0], out_p[1], y_join, width=0.2)
        d.vwire("Metal2", out_a[0], out_a[1], y_join, width=0.2)
        d.hwire("Metal2", min(out_a[0], bar_x), max(out_p[0], bar_x), y_join)
        d.via(bar_x, (bar[1] + bar[3]) / 2, 1, 2)
        d.vwire("Metal2", bar_x, (bar[1] + bar[3]) / 2, y_join)

    # PREDECODE NANDS
    x = taps[-1] + 3.0
    for group in ("low", "high"):
        for i in range(4):
            (pa, na), (pb, nb) = gate(f"xm_{group}{i}_", x)
            pa.to_rail([0], rail_vdd)
            pb.to_rail([0], rail_vdd)
            nb.to_rail([1], rail_vss)
            # series node under the NMOS pair
            d.box("Metal1", na.strips[0][0], y_series, na.strips[0][1], na.y0 + 0.1)
            d.box("Metal1", nb.strips[0][0], y_series, nb.strips[0][1], nb.y0 + 0.1)
            d.box("Metal1", na.strips[0][0], y_series, nb.strips[0][1], y_series + 0.2)
            pad(d, pa, 1)
            up(*pad(d, na, 1), f"{group}{i}_b")
            up(*pad(d, pb, 1), f"{group}{i}_b")
            x += 2 * COLUMN

    # INVERTERS
    for i in range(4):
        columns, stubs = draw_gate(d, kit, [(dev[f"xm_inv{i}p"], dev[f"xm_inv{i}n"])],
                                   x, y_nmos, y_pmos, y_contact)
        p, n = columns[0]
        p.to_rail([0], rail_vdd)
        n.to_rail([0], rail_vss)
        pad(d, p, 1)
        up(*pad(d, n, 1), f"trim{i}_b")
        up(stubs[0], y_contact, f"TRIM{i}")
        x += COLUMN

    # TRACKS AND RAILS
    left = taps[0] - 3.0
    right = x + 0.5
    tracks = {name: d.hwire("Metal3", min(xs), max(xs), track_y[name]) for name, xs in drops.items()}
    d.tap(left + 0.1, yd + 0.1, right - 0.1, yd + 0.7)
    vss = d.box("Metal1", left, yd, right, rail_vss)
    d.tap(left + 0.1, rail_vdd + 0.1, right - 0.1, rail_vdd + 0.7, well=True)
    vdd = d.box("Metal1", left, rail_vdd, right, rail_vdd + 0.8)
    d.box("NWell", left - 0.3, y_pmos - 0.5, right + 0.3, rail_vdd + 1.2)
    return tracks, vss, vdd


# CAPACITORS

def draw_caps(d, kit, dev, taps, y_string, out_x, bottom_x, vss_x):
    """The tap dividers in a row under the string, and xc_ground0/1 under them. Returns the
    y of the OUT and bottom buses, the floor of the cell and its right end."""
    y_mim = y_string - 27.0
    y_out_bus = y_mim + 1.0
    y_bottom_bus = y_mim + 2.5
    order = ["xc_top", "xc_low", "xc_up4", "xc_down4", "xc_up8", "xc_down8", "xc_up12", "xc_down12"]
    tap_of = {"xc_top": 0, "xc_low": 0, "xc_up4": 4, "xc_down4": 4,
              "xc_up8": 8, "xc_down8": 8, "xc_up12": 12, "xc_down12": 12}
    x = out_x + 3.0
    out_xs, bottom_xs = [out_x], [bottom_x]
    for name in order:
        device = dev[name]
        mim = place_cap(d, kit, device, x, y_mim)
        top_net, bottom_net = device["nets"]
        centre = (mim[0] + mim[2]) / 2
        # top plate out past the cap's upper edge to a TopVia1 landing, then Metal4 to its tap
        k = tap_of[name]
        landing_y = mim[3] + 1.6
        line_y = y_string - 5.0 + 0.6 * (k // 4)
        lx = centre + (0.6 if name.startswith("xc_up") or name == "xc_top" else -0.6)
        d.box("TopMetal1", lx - 0.82, mim[3] - 1.0, lx + 0.82, landing_y + 0.82)
        d.via(lx, landing_y, 3, 6)
        d.vwire("Metal3", lx, landing_y, line_y)
        d.via(lx, line_y, 3, 4)
        d.hwire("Metal4", lx, taps[k], line_y)
        # bottom plate onto its bus
        bus_y = y_out_bus if bottom_net == "OUT" else y_bottom_bus
        d.via(centre, bus_y, 4, 5, columns=3)
        (out_xs if bottom_net == "OUT" else bottom_xs).append(centre)
        x = mim[2] + 3.2
    for k in (0, 4, 8, 12):
        line_y = y_string - 5.0 + 0.6 * (k // 4)
        d.via(taps[k], line_y, 2, 4)
        d.vwire("Metal2", taps[k], y_string, line_y, width=0.4)
    d.hwire("Metal4", min(out_xs), max(out_xs), y_out_bus, width=0.6)

    # GROUND RETURN
    ground = dev["xc_ground0"]
    size = si(ground["l"]) * 1e6
    gx = vss_x - 0.6
    top = y_mim - 4.0
    plates = []
    for name in ("xc_ground0", "xc_ground1"):
        plates.append(place_cap(d, kit, dev[name], gx, top - size))
        gx += size + 3.2
    middle = top - size / 2
    for y in (top - size + 2.0, top - 7.0):
        d.box("Metal5", plates[0][2], y, plates[1][0], y + 5.0)
    d.box("TopMetal1", plates[0][2] - 0.35, middle - 5.0, plates[1][0] + 0.35, middle + 5.0)
    landing = ((x - 3.2 + plates[1][2]) / 2, y_mim - 1.6)
    d.box("TopMetal1", landing[0] - 0.82, top - 1.0, landing[0] + 0.82, landing[1] + 0.82)
    d.via(*landing, 4, 6)
    bottom_xs.append(landing[0])
    d.hwire("Metal4", min(bottom_xs), max(bottom_xs), y_bottom_bus, width=0.6)
    d.vwire("Metal4", landing[0], landing[1], y_bottom_bus)
    for k in range(4):
        d.via(vss_x, top - 5.0 - 10.0 * k, 3, 5, rows=2)
    return y_out_bus, y_bottom_bus, top - size - 0.6, plates[1][2] + 0.6


# TOP

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "cells/gain_stage.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/gain_stage.gds"))
    args = parser.parse_args()

    dev = read_schematic(args.schematic)
    library = gdstk.Library("himsa", unit=1e-6, precision=1e-9)
    top = library.new_cell("gain_stage")
    kit = Kit(library)
    d = Drawing(top)

    y_string = 0.0
    ota = draw_ota(d, kit, dev, 0.0, y_string + 3.0)
    string_x = ota["right"] + 5.0 - si(dev["xr_top"]["l"]) * 1e6 - 0.93
    resistors, taps = draw_string(d, kit, dev, string_x, y_string)
    switch_bars, fb_line = draw_switches(d, kit, dev, taps, y_string, y_string + 2.0)
    tracks, dec_vss, dec_vdd = draw_decoder(d, kit, dev, taps, switch_bars, y_string + 6.5)

    # OUT from the OTA to the string's top end and down to the bus
    out_x, out_y = ota["OUT"]
    head = resistors[0].left
    head_x = (head[0] + head[2]) / 2
    d.via(head_x, y_string, 1, 3)
    d.hwire("Metal3", head_x, out_x, y_string)
    # bottom end of the string
    head = resistors[-1].right
    bottom_x = (head[0] + head[2]) / 2
    d.via(bottom_x, y_string, 1, 3)

    vss_x = -2.5
    out_bus, bottom_bus, floor, right = draw_caps(d, kit, dev, taps, y_string, out_x, bottom_x, vss_x)
    d.vwire("Metal3", out_x, out_y, out_bus)
    d.via(out_x, out_bus, 3, 4)
    d.vwire("Metal3", bottom_x, y_string, bottom_bus)
    d.via(bottom_x, bottom_bus, 3, 4)

    # SUPPLIES
    oy = y_string + 3.0
    vss_left, vss_right, vss_y = ota["VSS"]
    d.box("Metal1", vss_x - 0.5, oy, vss_left, oy + 0.8)
    d.via(vss_x, vss_y, 1, 3)
    d.vwire("Metal3", vss_x, vss_y, floor + 20.0)
    # OTA rails to the decoder rails
    d.via(vss_right - 0.4, vss_y, 1, 2)
    d.via(dec_vss[0] + 0.4, (dec_vss[1] + dec_vss[3]) / 2, 1, 2)
    d.vwire("Metal2", vss_right - 0.4, vss_y, (dec_vss[1] + dec_vss[3]) / 2)
    d.hwire("Metal2", vss_right - 0.4, dec_vss[0] + 0.4, (dec_vss[1] + dec_vss[3]) / 2)
    vdd_left, vdd_right, vdd_y = ota["VDD"]
    joint = dec_vdd[0] + 0.4
    d.via(joint, (dec_vdd[1] + dec_vdd[3]) / 2, 1, 3)
    d.hwire("Metal1", vdd_right, joint, vdd_y, width=0.8)
    d.via(joint, vdd_y, 1, 3)
    d.vwire("Metal3", joint, vdd_y, (dec_vdd[1] + dec_vdd[3]) / 2)

    # PORTS
    for name in ("INP", "INN", "NB", "PB"):
        layer, x, y = ota[name]
        d.label(name, layer, x, y)
    d.label("OUT", "Metal3", out_x, out_y)
    d.label("FB", "Metal3", (fb_line[0] + fb_line[2]) / 2, (fb_line[1] + fb_line[3]) / 2)
    for i in range(4):
        track = tracks[f"TRIM{i}"]
        d.label(f"TRIM{i}", "Metal3", track[0] + 0.2, (track[1] + track[3]) / 2)
    d.label("VSS", "Metal1", vss_left + 1.0, vss_y)
    d.label("VDD", "Metal1", vdd_left + 1.0, vdd_y)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"{out}: {len(dev)} devices")


if __name__ == "__main__":
    main()
