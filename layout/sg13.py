"""SG13G2 layers and the few shapes that every block script draws by hand."""

import math
import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "text": (63, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# cut size, cut pitch in arrays, metal enclosure below and above
CUT_RULES = {"via1": (0.19, 0.48, 0.05, 0.05), "via2": (0.19, 0.48, 0.05, 0.05),
             "via3": (0.19, 0.48, 0.05, 0.05), "via4": (0.19, 0.48, 0.05, 0.05),
             "topvia1": (0.42, 0.84, 0.1, 0.42)}
MIN_WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2, "topmetal1": 1.64}
MIN_AREA = {"metal1": 0.09, "metal2": 0.144, "metal3": 0.144, "metal4": 0.144, "metal5": 0.144,
            "topmetal1": 0.0}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def device(layout, kind, **params):
    """A PCell of the kit's SG13_dev library (nmos, pmos, rhigh, rppd, cmim); sizes as strings."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1, rotation, mirror, x, y)
    return cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def wire(cell, name, points, width):
    """A path of straight segments on one layer, square ends extended by half the width."""
    path = pya.DPath([pya.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path)


def cuts(cell, name, x1, y1, x2, y2):
    """As many cuts of one via layer as fit in the box, centred."""
    size, pitch, _, _ = CUT_RULES[name]
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2 - size / 2)
    y0 = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2 - size / 2)
    for column in range(columns):
        for row in range(rows):
            box(cell, name, x0 + column * pitch, y0 + row * pitch,
                x0 + column * pitch + size, y0 + row * pitch + size)


def via(cell, x, y, lower, upper, width=0.0, height=0.0):
    """Vias from metal `lower` to metal `upper` (1 = metal1, 6 = topmetal1) centred on x, y.

    width and height size the cut array; the metal pads grow to their enclosure and minimum area."""
    for level in range(lower, upper):
        cut = CUTS[level - 1]
        size, _, below, above = CUT_RULES[cut]
        half_w = max(width, size) / 2
        half_h = max(height, size) / 2
        cuts(cell, cut, x - half_w, y - half_h, x + half_w, y + half_h)
        for metal, enclosure in ((METALS[level - 1], below), (METALS[level], above)):
            pad_w = max(2 * (half_w + enclosure), MIN_WIDTH[metal])
            pad_h = max(2 * (half_h + enclosure), MIN_WIDTH[metal])
            if pad_w * pad_h < MIN_AREA[metal]:
                pad_h = math.ceil(MIN_AREA[metal] / pad_w / GRID) * GRID + GRID
            box(cell, metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


def poly_contact(cell, x, y):
    """Gate contact centred on x, y: a poly pad, one contact and a metal1 pad."""
    box(cell, "gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def tap(cell, x1, y1, x2, y2, well):
    """Substrate tap (well = "p") or n-well tap (well = "n") with a row of contacts under metal1."""
    box(cell, "activ", x1, y1, x2, y2)
    if well == "p":
        box(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    else:
        box(cell, "nwell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    pitch = 0.36
    for cx in _centres(x1 + 0.07, x2 - 0.07, pitch):
        for cy in _centres(y1 + 0.07, y2 - 0.07, pitch):
            box(cell, "cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, "metal1", x1, y1, x2, y2)


def _centres(low, high, pitch):
    count = max(1, int((high - low - 0.16) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]


def pin(cell, metal, name, x1, y1, x2, y2):
    """A port: drawn metal, the same box on the pin datatype, and its label."""
    layout = cell.layout()
    box(cell, metal, x1, y1, x2, y2)
    number, _ = LAYERS[metal]
    shape = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(shape)
    text = pya.DText(name, shape.center().x, shape.center().y)
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(text)
    cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(text)


def write_block(draw, out):
    """One block alone as the top cell of a GDS file, with its ports labelled, for checking it."""
    layout = new_layout()
    cell, ports = draw(layout)
    for name, boxes in ports.items():
        for area in boxes if name in ("vdd", "vss") else boxes[:1]:
            pin(cell, "metal3", name, area.left, area.bottom, area.right, area.top)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
