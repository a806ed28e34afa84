# Rail-to-rail preamp
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13
from sg13 import box, wire

WIDTH = 0.3
HALF = 27.6
SPINE = 1.6

# metal3 columns on each side of the centre line
INPUT_X = 0.9
OUTPUT_X = 1.2
FOLD_X = 1.8
BOOST_X = 2.4


class Mos:
    """A transistor PCell placed by the corner of its active box, with the x of every strip and finger."""

    def __init__(self, cell, kind, x, y, w, l, ng, mirror=False):
        layout = cell.layout()
        pcell = sg13.device(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        active = pcell.dbbox_per_layer(sg13.layer(layout, "activ"))
        self.cell, self.l = cell, l
        self.x1, self.x2 = x, x + active.width()
        self.y, self.h = y, active.height()
        self.top = y + self.h
        self.mirror = mirror
        pitch = l + 0.38
        if mirror:
            sg13.place(cell, pcell, self.x2, y, 180, True)
            self.s = [self.x2 - 0.15 - i * pitch for i in range(ng + 1)]
            self.g = [self.x2 - 0.34 - l / 2 - i * pitch for i in range(ng)]
        else:
            sg13.place(cell, pcell, x, y)
            self.s = [x + 0.15 + i * pitch for i in range(ng + 1)]
            self.g = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]

    @staticmethod
    def width(l, ng):
        return ng * (l + 0.38) + 0.3

    def inner(self, distance):
        """x just beyond the edge facing the centre line."""
        return self.x1 - distance if self.mirror else self.x2 + distance

    def outer(self, distance):
        return self.x2 + distance if self.mirror else self.x1 - distance

    @property
    def sources(self):
        return range(0, len(self.s), 2)

    @property
    def drains(self):
        return range(1, len(self.s), 2)

    def diode(self, strips=None):
        """Drains tied to the gate strap drawn by gate()."""
        xs = list(self.g)
        for i in self.drains if strips is None else strips:
            box(self.cell, "metal1", self.s[i] - 0.08, self.top, self.s[i] + 0.08, self.top + 0.48)
            xs.append(self.s[i])
        box(self.cell, "metal1", min(xs) - 0.08, self.top + 0.18, max(xs) + 0.08, self.top + 0.48)

    def gate(self, fingers=None, lift=0.0):
        """Poly strap over the top ends of the fingers; returns the contact row's y."""
        cell, l = self.cell, self.l
        xs = [self.g[j] for j in (range(len(self.g)) if fingers is None else fingers)]
        yc = self.top + 0.33 + lift
        box(cell, "gatpoly", min(xs) - l / 2, self.top + 0.1, max(xs) + l / 2, yc + 0.15)
        for x in xs:
            sg13.poly_contact(cell, x, yc)
        box(cell, "metal1", min(xs) - 0.15, yc - 0.15, max(xs) + 0.15, yc + 0.15)
        return yc

    def shorted(self, y_end):
        """Dummy with gate, source and drain all taken down to the rail at y_end."""
        cell, l = self.cell, self.l
        self.down(range(len(self.s)), y_end)
        for x in self.g:
            box(cell, "gatpoly", x - l / 2, self.y - 0.55, x + l / 2, self.y)
            sg13.poly_contact(cell, x, self.y - 0.4)
        box(cell, "metal1", self.s[0], self.y - 0.55, self.s[-1], self.y - 0.25)

    def down(self, strips, y_end):
        for i in strips:
            box(self.cell, "metal1", self.s[i] - 0.08, y_end, self.s[i] + 0.08, self.y)

    def comb(self, strips):
        """Strips joined by metal1 just under the active; returns the bar's y."""
        self.down(strips, self.y - 0.55)
        xs = [self.s[i] for i in strips]
        box(self.cell, "metal1", min(xs) - 0.08, self.y - 0.55, max(xs) + 0.08, self.y - 0.25)
        return self.y - 0.4

    def bar(self, strips, y, reach=()):
        """Metal2 across the active at y with a via on every listed strip."""
        xs = [self.s[i] for i in strips]
        for x in xs:
            stack(self.cell, x, y, 1, 2)
        xs += list(reach)
        box(self.cell, "metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


def stack(cell, x, y, lower, upper):
    """Single cuts from metal `lower` to `upper`.

    sg13.via stretches a lone pad to 0.5 um for the area rule, which does not fit between the strips.
    Here the end pads always join a wire, so only the pads in the middle of a stack are grown."""
    for level in range(lower, upper):
        box(cell, sg13.CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lower, upper + 1):
        half = 0.15 if level in (lower, upper) else 0.19
        box(cell, sg13.METALS[level - 1], x - half, y - half, x + half, y + half)


def path(cell, metal, points):
    wire(cell, metal, points, WIDTH)


def drop(cell, x, y_from, level, y_to):
    """Metal3 riser from a terminal on metal `level` to a metal2 track."""
    stack(cell, x, y_from, level, 3)
    path(cell, "metal3", [(x, y_from), (x, y_to)])
    stack(cell, x, y_to, 2, 3)


def track(cell, y, xs):
    path(cell, "metal2", [(min(xs), y), (max(xs), y)])


def rail(cell, y, x1, x2, well):
    """Tap row under a row of devices; y is the row's active bottom."""
    sg13.tap(cell, x1, y - 1.8, x2, y - 0.8, well)


def spine_ties(cell, y, x):
    """Rail under a row at y tied to the spine at x."""
    sg13.via(cell, x, y - 1.3, 1, 3, 0.67, 0.67)


def draw(layout):
    cell = layout.create_cell("preamp")
    ports = {}

    def mos(kind, x, y, w, l, ng, mirror=False):
        return Mos(cell, kind, x, y, w, l, ng, mirror)

    def twin(kind, x, y, w, l, ng):
        """Left device with its inner edge at -x, right one mirrored at +x."""
        return mos(kind, -x - Mos.width(l, ng), y, w, l, ng), mos(kind, x, y, w, l, ng, True)

    def next_row(top, tracks):
        """Metal2 tracks over a row whose highest active ends at top, and the next row's y."""
        ys = [top + 0.9 + 0.6 * k for k in range(tracks)]
        return ys, max(top + 2.6, ys[-1] + 0.9 if ys else 0.0)

    # output current sources, psrc diode in the middle
    y = 2.1
    xmp25, xmp26 = twin("pmos", 1.2, y, 4, 0.25, 2)
    xmp27 = mos("pmos", -Mos.width(0.25, 1) / 2, xmp25.top - 1, 1, 0.25, 1)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "n")
    spine_ties(cell, y, -HALF + SPINE / 2)
    box(cell, "nwell", -HALF, y - 2.04, HALF, xmp25.top + 0.31)
    for device in (xmp25, xmp26, xmp27):
        device.down(device.sources, y - 0.8)
    for device, side in ((xmp25, -1), (xmp26, 1)):
        stack(cell, device.s[1], y + device.h / 2, 1, 3)
        path(cell, "metal3", [(device.s[1], y + device.h / 2), (side * OUTPUT_X, y + device.h / 2)])
        psrc_y = device.gate()
    xmp27.gate()
    xmp27.diode()

    # xr5, folded into four segments so both of its ends sit under the pair
    segment = 15.0
    y_link = psrc_y + 0.9
    link = sg13.device(layout, "rppd", w="0.5u", l=f"{segment:g}u", b="0")
    for row in range(2):
        for x in (-0.6 - segment, 0.6):
            sg13.place(cell, link, x, y_link + 1.4 * row + 0.5, 270)
    for x in (-0.88 - segment, 0.88 + segment):
        box(cell, "metal1", x - 0.15, y_link + 0.02, x + 0.15, y_link + 1.88)
    box(cell, "metal1", -0.47, y_link + 1.42, 0.47, y_link + 1.88)

    # cross-coupled pair, its tails and the psrc sink
    # Each gate crosses to the far output on Metal2, outp's a track higher, so both wires are
    # the same length. The drains are the outer strips, next to the output columns.
    y = y_link + 4.4
    xmn9, xmn10 = twin("nmos", 0.3, y, 1.4, 0.13, 1)
    dummies = twin("nmos", xmn10.x2 + 0.23, y, 1.4, 0.13, 1)
    for dummy in dummies:
        dummy.shorted(y - 0.8)
    xmn29, xmn31 = twin("nmos", dummies[1].x2 + 0.6, y, 5.6, 0.5, 2)
    xmn30_left, xmn30_right = twin("nmos", xmn31.x2 + 1.0, y, 3.6, 0.5, 1)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "p")
    spine_ties(cell, y, HALF - SPINE / 2)
    for device, tail, side in ((xmn9, xmn29, -1), (xmn10, xmn31, 1)):
        stack(cell, device.s[0], y + device.h / 2, 1, 3)
        path(cell, "metal3", [(device.s[0], y + device.h / 2), (side * OUTPUT_X, y + device.h / 2)])
        for strip in (device.s[1], tail.s[1]):
            box(cell, "metal1", strip - 0.08, y - 0.45, strip + 0.08, y)
        device.bar([1], y - 0.3, [tail.s[1]])
        stack(cell, tail.s[1], y - 0.3, 1, 2)
        # xr5's end is brought out between its rows to the tail, away from the output column.
        end = side * 0.32
        box(cell, "metal1", end - 0.08, y_link + 0.25, end + 0.08, y_link + 0.95)
        path(cell, "metal1", [(end, y_link + 0.95), (tail.s[1], y_link + 0.95)])
        stack(cell, tail.s[1], y_link + 0.95, 1, 2)
        path(cell, "metal2", [(tail.s[1], y_link + 0.95), (tail.s[1], y - 0.3)])
    for device, side, lift in ((xmn9, -1, 0.0), (xmn10, 1, 0.6)):
        yc = device.gate()
        x = device.g[0]
        box(cell, "metal1", x - 0.08, yc, x + 0.08, yc + lift)
        stack(cell, x, yc + lift, 1, 2)
        path(cell, "metal2", [(x, yc + lift), (-side * OUTPUT_X, yc + lift)])
        stack(cell, -side * OUTPUT_X, yc + lift, 2, 3)
    top_tail = max(xmn29.top, xmn30_left.top)
    for device in (xmn29, xmn31, xmn30_left, xmn30_right):
        device.down(device.sources, y - 0.8)
        tail_gate = device.gate(lift=top_tail - device.top)
        stack(cell, device.g[0], tail_gate, 1, 2)
    track(cell, tail_gate, [xmn30_left.g[0], xmn30_right.g[0]])
    for device in (xmn30_left, xmn30_right):
        x = device.s[1]
        stack(cell, x, y + 0.3, 1, 3)
        path(cell, "metal3", [(x, y + 0.3), (x, psrc_y)])
        stack(cell, x, psrc_y, 1, 3)
    box(cell, "metal1", xmn30_left.s[1] - 0.15, psrc_y - 0.15, xmn30_right.s[1] + 0.15, psrc_y + 0.15)
    # nbias comes in under the row, clear of the resistors
    feed_x = (xmn29.x1 + xmn30_left.x2) / 2
    drop(cell, feed_x, tail_gate, 2, y - 0.3)
    y_cross = y

    # xc1 over the pair, ptailp on its top plate and ptailn on its Metal5 plate
    mim_x = -1.75
    sg13.place(cell, sg13.device(layout, "cmim", w="3.5u", l="3.5u"), mim_x, y)
    stack(cell, -3.05, y - 0.3, 2, 3)
    sg13.via(cell, -3.05, y - 0.3, 3, 6)
    box(cell, "topmetal1", -3.87, y - 1.12, mim_x + 3.01, y + 1.0)
    stack(cell, 2.65, y - 0.3, 2, 3)
    sg13.via(cell, 2.65, y - 0.3, 3, 5)
    box(cell, "metal5", mim_x + 4.1, y - 0.6, 2.95, y)

    # load resistors
    # The outputs take the inner ends, under their columns, and loadc is brought back from the
    # outer ends underneath, so no output wire runs along a resistor.
    y_load = tail_gate + 1.3
    load_length = 3.7
    load_x = OUTPUT_X + 0.28
    load_end = load_x + load_length + 0.28
    load = sg13.device(layout, "rppd", w="0.5u", l=f"{load_length:g}u", b="0")
    sg13.place(cell, load, -load_x, y_load, 90)
    sg13.place(cell, load, load_x, y_load + 0.5, 270)
    y_tap = y_load - 0.45
    for x in (-load_end, load_end):
        box(cell, "metal1", x - 0.15, y_tap - 0.15, x + 0.15, y_load + 0.3)
    box(cell, "metal1", -load_end - 0.15, y_tap - 0.15, load_end + 0.15, y_tap + 0.15)

    # output row
    y = y_load + 3.0
    xmn8, xmn11 = twin("nmos", 0.3, y, 0.3, 0.4, 1)
    xmn4, xmn5 = twin("nmos", xmn11.x2 + 1.0, y, 4, 0.13, 2)
    xmn6, xmn7 = twin("nmos", xmn5.x2 + 0.7, y, 1.2, 0.25, 2)
    xmn19, xmn20 = twin("nmos", xmn7.x2 + 1.3, y, 0.5, 0.18, 1)
    xmn17, xmn18 = twin("nmos", xmn20.x2 + 1.3, y, 21.8, 0.25, 6)
    xmn21 = mos("nmos", xmn17.x1 - 1.3 - Mos.width(0.18, 1), y, 1, 0.18, 1)
    xmn22 = mos("nmos", xmn21.x1 - 1.0 - Mos.width(0.5, 1), y, 3.6, 0.5, 1)
    xmn26 = mos("nmos", xmn18.x2 + 1.3, y, 0.36, 0.13, 1, True)
    xmn27 = mos("nmos", xmn26.x2 + 1.0, y, 2, 0.25, 1, True)
    xmn23 = mos("nmos", xmn22.x1 - 0.6 - Mos.width(0.5, 2), y, 7.2, 0.5, 2)
    xmn28 = mos("nmos", xmn23.x1 - 0.6 - Mos.width(0.5, 2), y, 7.2, 0.5, 2)
    xmn25 = mos("nmos", xmn27.x2 + 1.3, y, 3.6, 0.5, 1, True)
    xmn24 = mos("nmos", xmn25.x2 + 1.3, y, 7.2, 0.5, 2, True)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "p")
    spine_ties(cell, y, HALF - SPINE / 2)
    top_a = max(device.top for device in (xmn4, xmn6, xmn17, xmn22, xmn23, xmn25, xmn27, xmn28))
    # The second track is left free, so the boost tracks keep off the output tracks.
    out_a, y_b = next_row(top_a, 7)
    t_out, t_boost, t_cmdiode, t_cmtail, t_vcmctrl, t_vboost = out_a[:1] + out_a[2:]

    for device in (xmn8, xmn11, xmn6, xmn7, xmn17, xmn18):
        device.down(device.sources, y - 0.8)
    for device in (xmn22, xmn27, xmn25):
        device.down([0], y - 0.8)
    for device in (xmn23, xmn28, xmn24):
        device.down(device.sources, y - 0.8)
    yc_diode = xmn8.gate()
    xmn11.gate()
    xmn8.diode()
    xmn11.diode()
    box(cell, "metal1", xmn8.g[0], yc_diode - 0.15, xmn11.g[0], yc_diode + 0.15)

    # loadc
    # The track sits just clear of the diodes' via stack, whatever the mirror's height.
    yc = xmn6.gate()
    xmn7.gate()
    y_loadc = max(yc, yc_diode + 0.55)
    for x in (xmn6.g[0], xmn7.g[0]):
        box(cell, "metal1", x - 0.08, yc, x + 0.08, y_loadc)
        stack(cell, x, y_loadc, 1, 2)
    path(cell, "metal2", [(xmn6.g[0], y_loadc), (xmn7.g[0], y_loadc)])
    drop(cell, 0, y_tap, 1, y_loadc)
    stack(cell, 0, yc_diode, 1, 3)

    # outp, outn and the boost nodes
    # The drain bar takes whichever side of the loadc track xmn4's strips leave room for.
    y_drain = y_loadc + 0.55 if y_loadc + 0.7 <= xmn4.top else y_loadc - 0.55
    for device, sink, sense, side in ((xmn4, xmn6, xmn19, -1), (xmn5, xmn7, xmn20, 1)):
        column = side * OUTPUT_X
        device.bar([1], y_drain, [device.inner(0.35)])
        drop(cell, device.inner(0.35), y_drain, 2, t_out)
        drop(cell, sense.g[0], sense.gate(), 1, t_out)
        stack(cell, column, y_load + 0.25, 1, 3)
        drop(cell, column, y_load + 0.25, 2, t_out)
        path(cell, "metal3", [(column, 0.3), (column, y_load + 0.25)])
        track(cell, t_out, [column, sense.g[0]])

        riser = device.outer(0.35)
        device.comb(device.sources)
        box(cell, "metal1", riser - 0.15, y - 0.55, device.s[0], y - 0.25)
        drop(cell, riser, y - 0.4, 1, t_boost)
        sink.bar(sink.drains, y + 0.3, [riser])
        stack(cell, riser, y + 0.3, 2, 3)
    for device in (xmn17, xmn18):
        device.bar(device.drains, y + 1.82, [device.inner(0.35)])
        drop(cell, device.inner(0.35), y + 1.82, 2, t_boost)
    track(cell, t_boost, [xmn4.outer(0.35), xmn17.inner(0.35)])
    track(cell, t_boost, [xmn5.outer(0.35), xmn18.inner(0.35)])

    # vboost
    # The cascode gates are joined on metal1 across the centre and vboost leaves on the top track,
    # so it runs beside neither the output nor the boost tracks.
    yc = xmn4.gate()
    xmn5.gate()
    box(cell, "metal1", xmn4.g[1], yc - 0.15, xmn5.g[1], yc + 0.15)
    drop(cell, 0, yc, 1, t_vboost)
    track(cell, t_vboost, [0, xmn26.g[0]])

    # common-mode sense and its loop
    for device in (xmn19, xmn20):
        device.bar([1], y + 0.25, [device.inner(0.35)])
        drop(cell, device.inner(0.35), y + 0.25, 2, t_cmdiode)
        device.bar([0], y + 0.25, [device.outer(0.35)])
        drop(cell, device.outer(0.35), y + 0.25, 2, t_cmtail)
    for device in (xmn17, xmn18):
        drop(cell, device.g[2], device.gate(), 1, t_vcmctrl)
    xmn21.bar([1], y + 0.5, [xmn21.inner(0.35)])
    drop(cell, xmn21.inner(0.35), y + 0.5, 2, t_vcmctrl)
    xmn21.bar([0], y + 0.5, [xmn21.outer(0.35)])
    xmn22.bar([1], y + 1.8, [xmn21.outer(0.35)])
    drop(cell, xmn21.outer(0.35), y + 0.5, 2, t_cmtail)
    stack(cell, xmn21.outer(0.35), y + 1.8, 2, 3)
    track(cell, t_cmtail, [xmn21.outer(0.35), xmn20.outer(0.35)])
    track(cell, t_vcmctrl, [xmn21.inner(0.35), xmn18.g[2]])
    vcmref_gate = (xmn21.g[0], xmn21.gate())
    nbias_gate = (xmn22.g[0], xmn22.gate())
    xmn23.gate()
    xmn28.gate()
    xmn23.diode()
    box(cell, "metal1", xmn28.g[0], nbias_gate[1] - 0.15, xmn22.g[0], nbias_gate[1] + 0.15)

    # vboost bias diodes
    drop(cell, xmn26.g[0], xmn26.gate(), 1, t_vboost)
    xmn26.diode()
    # At 0.36 um the source's via sits at the foot of the strip, clear of the vboost stack on
    # the gate contact.
    xmn26.bar([0], y + 0.1, [xmn26.outer(0.35)])
    drop(cell, xmn26.outer(0.35), y + 0.1, 2, t_out)
    drop(cell, xmn27.g[0], xmn27.gate(), 1, t_out)
    xmn27.diode()
    track(cell, t_out, [xmn26.outer(0.35), xmn27.g[0]])

    # NMOS pair with its tail and the folding cascodes
    y = y_b
    xmn2 = mos("nmos", -Mos.width(0.2, 2) / 2, y, 6.6, 0.2, 2)
    xmp6, xmp7 = twin("pmos", FOLD_X + 0.8, y, 16, 0.18, 4)
    # xmn1's 41 fingers are split 20 and 21, each 4.025 um wide so the halves merge in LVS.
    tail_x = xmp7.outer(1.49)
    xmn1_left = mos("nmos", -tail_x - Mos.width(0.5, 20), y, 20 * 4.025, 0.5, 20)
    xmn1_right = mos("nmos", tail_x, y, 21 * 4.025, 0.5, 21, True)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "p")
    spine_ties(cell, y, HALF - SPINE / 2)
    for dummy in twin("nmos", -xmn2.x1 + 0.23, y, 3.3, 0.2, 1):
        dummy.shorted(y - 0.8)
    out_b, y_d = next_row(max(xmn1_left.top, xmp6.top), 4)
    t_nbias, t_vcasc, t_vref, t_switched = out_b

    # tailn
    for device in (xmn1_left, xmn1_right):
        device.down(device.sources, y - 0.8)
        device.bar(device.drains, y + 1.0)
    xmn2.bar([1], y + 1.0, [device.s[device.drains[-1]] for device in (xmn1_left, xmn1_right)])

    # inn, inp down from the top edge
    inputs = {}
    for finger, column, name in ((0, -INPUT_X, "inn"), (1, INPUT_X, "inp")):
        yc = xmn2.gate([finger])
        stack(cell, xmn2.g[finger], yc, 1, 2)
        path(cell, "metal2", [(xmn2.g[finger], yc), (column, yc)])
        stack(cell, column, yc, 2, 3)
        inputs[name] = (column, yc)

    # folding nodes and the cascodes' own wells
    for device, strip, column in ((xmp6, 0, -FOLD_X), (xmp7, 2, FOLD_X)):
        yc = device.gate()
        drop(cell, device.g[0], yc, 1, t_vcasc)
        device.comb(device.sources)
        tap_x = device.outer(0.35), device.outer(0.75)
        sg13.tap(cell, min(tap_x), y, max(tap_x), device.top, "n")
        box(cell, "metal1", device.outer(0.75), y - 0.55, device.s[0], y)
        well_x = (device.outer(0.99), device.inner(0.31))
        box(cell, "nwell", min(well_x), y - 0.5, max(well_x), device.top + 0.31)
        inner_source = device.s[-1]
        xmn2.bar([strip], y + 2.8, [inner_source])
        stack(cell, inner_source, y + 2.8, 1, 2)
        stack(cell, column, y + 2.8, 2, 3)
        drain = device.s[-2]
        device.bar(device.drains, y + 1.8)
        stack(cell, drain, y + 1.8, 2, 3)
        path(cell, "metal3", [(drain, y + 1.8), (drain, t_out)])
        stack(cell, drain, t_out, 2, 3)
    track(cell, t_out, [xmp6.s[-2], -OUTPUT_X])
    track(cell, t_out, [xmp7.s[-2], OUTPUT_X])
    fold_y = y + 2.8

    # switched, nbias, vref and vcasc
    for device in (xmn1_left, xmn1_right):
        drop(cell, device.g[10], device.gate(), 1, t_switched)
    nbias_x = HALF - SPINE - 0.6
    yc = xmn25.gate()
    xmn24.gate()
    box(cell, "metal1", xmn25.g[0], yc - 0.15, xmn24.g[-1], yc + 0.15)
    drop(cell, xmn25.g[0], yc, 1, t_nbias)
    stack(cell, nbias_gate[0], nbias_gate[1], 1, 3)
    path(cell, "metal3", [(nbias_gate[0], y_cross - 0.3), (nbias_gate[0], t_nbias)])
    stack(cell, nbias_gate[0], y_cross - 0.3, 2, 3)
    track(cell, y_cross - 0.3, [nbias_gate[0], feed_x])
    stack(cell, nbias_gate[0], t_nbias, 2, 3)
    track(cell, t_nbias, [nbias_gate[0], nbias_x])
    xmn28.bar(xmn28.drains, xmn28.y + 1.8, [xmn28.inner(0.35)])
    drop(cell, xmn28.inner(0.35), xmn28.y + 1.8, 2, t_vref)
    xmn24.bar(xmn24.drains, xmn24.y + 1.8, [xmn24.outer(0.35)])
    pfold_riser = (xmn24.outer(0.35), xmn24.y + 1.8)
    xmn25.bar([1], xmn25.y + 1.8, [xmn25.outer(0.35)])
    drop(cell, xmn25.outer(0.35), xmn25.y + 1.8, 2, t_vcasc)
    track(cell, t_vcasc, [xmp6.g[0], xmp7.g[0], xmn25.outer(0.35)])

    # PMOS pair, current switch and bias diodes
    y = y_d
    xmp4 = mos("pmos", -Mos.width(0.13, 4) / 2, y, 8.2, 0.13, 4)
    xmp10_left, xmp10_right = twin("pmos", BOOST_X + 1.0, y, 60, 0.35, 15)
    # The vdd wells at the ends of this row keep 1.8 um from the tailp well.
    island = xmp10_right.x2 + 0.31 + 1.8 + 0.44
    xmp24 = mos("pmos", -island - Mos.width(0.35, 5), y, 20, 0.35, 5)
    xmp22 = mos("pmos", xmp24.x1 - 0.7 - Mos.width(1, 1), y, 0.8, 1, 1)
    xmp23 = mos("pmos", island, y, 5.95, 0.5, 2, True)
    xmp17 = mos("pmos", xmp23.x2 + 0.7, y, 1, 0.5, 1, True)
    xmp18 = mos("pmos", xmp17.x2 + 0.7, y, 1, 0.5, 1, True)
    top_d = y + xmp10_left.h
    sg13.tap(cell, xmp10_left.x1, y - 1.8, xmp10_right.x2, y - 0.8, "n")
    rail(cell, y, -HALF + 0.25, xmp24.x2, "n")
    rail(cell, y, xmp23.x1, HALF - 0.25, "n")
    spine_ties(cell, y, -HALF + SPINE / 2)
    for dummy in twin("pmos", -xmp4.x1 + 0.22, y, 2.05, 0.13, 1):
        dummy.shorted(y - 0.8)
    for x1, x2 in ((-HALF, xmp24.x2 + 0.31), (xmp10_left.x1 - 0.31, xmp10_right.x2 + 0.31),
                   (xmp23.x1 - 0.31, HALF)):
        box(cell, "nwell", x1, y - 2.04, x2, top_d + 0.31)
    out_d, y_e = next_row(top_d, 2)
    t_pfold, t_boost_top = out_d
    y_e = max(y_e, top_d + 0.31 + 1.8 + 2.04)

    # input gates
    # The pair is drawn ABBA in one PCell, so inp is strapped higher and the two inn fingers
    # are joined on metal2 underneath it.
    yc = xmp4.gate([0])
    xmp4.gate([3])
    yc_in = xmp4.gate([1, 2], 0.57)
    for finger in (0, 3):
        stack(cell, xmp4.g[finger], yc, 1, 2)
    path(cell, "metal2", [(-INPUT_X, yc), (xmp4.g[3], yc)])
    stack(cell, -INPUT_X, yc, 2, 3)
    stack(cell, 0, yc_in, 1, 2)
    path(cell, "metal2", [(0, yc_in), (INPUT_X, yc_in)])
    stack(cell, INPUT_X, yc_in, 2, 3)

    # boostp, boostn
    xmp4.down([1, 3], y - 0.8)
    xmp4.bar([0, 4], y + 1.45, [-BOOST_X])
    xmp4.bar([2], y + 0.5, [BOOST_X])
    for x, y_pair in ((-BOOST_X, y + 1.45), (BOOST_X, y + 0.5)):
        stack(cell, x, t_boost, 2, 3)
        path(cell, "metal3", [(x, t_boost), (x, t_boost_top)])
        stack(cell, x, y_pair, 2, 3)
        stack(cell, x, t_boost_top, 2, 3)
    track(cell, t_boost, [-BOOST_X, xmn17.inner(0.35)])
    track(cell, t_boost, [BOOST_X, xmn18.inner(0.35)])

    # current switch
    for device in (xmp10_left, xmp10_right):
        device.down(device.sources, y - 0.8)
        device.bar(device.drains, y + 2.0, [device.inner(0.35)])
        drop(cell, device.inner(0.35), y + 2.0, 2, t_switched)
        drop(cell, device.g[5], device.gate(), 1, t_vref)
    switched_columns = [(device.inner(0.35), y + 2.0) for device in (xmp10_left, xmp10_right)]
    track(cell, t_switched, [xmn1_left.g[10], xmn1_right.g[10]])
    xmp24.down(xmp24.sources, y - 0.8)
    drop(cell, xmp24.g[2], xmp24.gate(), 1, t_vref)
    xmp24.diode()
    track(cell, t_vref, [xmn28.inner(0.35), xmp10_right.g[5]])
    xmp22.down([0], y - 0.8)
    drop(cell, xmp22.g[0], xmp22.gate(), 1, t_vcasc)
    xmp22.diode()
    track(cell, t_vcasc, [xmp22.g[0], xmp6.g[0]])

    # vboost source and the common-mode loop's mirror
    xmp23.down(xmp23.sources, y - 0.8)
    xmp23.bar(xmp23.drains, y + 1.5, [xmp23.inner(0.35)])
    drop(cell, xmp23.inner(0.35), y + 1.5, 2, t_vboost)
    track(cell, t_vboost, [xmn26.g[0], xmp23.inner(0.35)])
    ibias_column = (xmp23.g[0], xmp23.gate())
    stack(cell, *ibias_column, 1, 3)
    for device in (xmp17, xmp18):
        device.down([0], y - 0.8)
    yc = xmp17.gate()
    xmp18.gate()
    xmp17.diode()
    box(cell, "metal1", xmp17.g[0], yc - 0.15, xmp18.g[0], yc + 0.15)
    cmdiode_x = (xmp17.g[0] + xmp18.g[0]) / 2 - 0.2
    drop(cell, cmdiode_x, yc, 1, t_cmdiode)
    track(cell, t_cmdiode, [xmn19.inner(0.35), cmdiode_x])
    drop(cell, xmp18.s[1], y + 0.5, 1, t_vcmctrl)
    track(cell, t_vcmctrl, [xmn21.inner(0.35), xmp18.s[1]])
    drop(cell, pfold_riser[0], pfold_riser[1], 2, t_pfold)

    # folding current sources
    # xmp12, xmp11 and xmp13 left to right, the outer two mirrored
    y = y_e
    xmp11 = mos("pmos", -Mos.width(0.25, 8) / 2, y, 18, 0.25, 8)
    xmp12, xmp13 = twin("pmos", -xmp11.x1 + 0.7, y, 18, 0.25, 8)
    xmp15, xmp16 = twin("pmos", xmp13.x2 + 1.3, y, 2.5, 0.5, 1)
    xmp2, xmp3 = twin("pmos", xmp16.x2 + 0.9, y, 14.4, 0.25, 6)
    xmp21 = mos("pmos", xmp2.x1 - 1.3 - Mos.width(0.25, 2), y, 2.4, 0.25, 2)
    xmp14 = mos("pmos", xmp3.x2 + 1.3, y, 2.5, 0.5, 1, True)
    xmp19 = mos("pmos", xmp21.x1 - 1.3 - Mos.width(0.5, 5), y, 17, 0.5, 5)
    xmp20 = mos("pmos", xmp14.x2 + 1.3, y, 17, 0.5, 5, True)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "n")
    spine_ties(cell, y, -HALF + SPINE / 2)
    # The right-hand vdd rail of the row below has no spine of its own, so it is strapped up here.
    box(cell, "metal1", HALF - 1.25, y_d - 1.8, HALF - 0.75, y - 0.8)
    top_e = max(device.top for device in (xmp11, xmp2, xmp19))
    out_e, y_g = next_row(top_e, 3)
    t_pfoldcomp, t_pboostcomp, t_ibias = out_e

    for device in (xmp11, xmp12, xmp13, xmp15, xmp16, xmp2, xmp3, xmp21, xmp14, xmp19, xmp20):
        device.down(device.sources, y - 0.8)
    yc = xmp11.gate()
    xmp12.gate()
    xmp13.gate()
    box(cell, "metal1", xmp12.g[0], yc - 0.15, xmp13.g[0], yc + 0.15)
    drop(cell, xmp11.g[len(xmp11.g) // 2], yc, 1, t_pfoldcomp)
    xmp11.diode()
    for source, device, column in ((xmp12, xmp2, -FOLD_X), (xmp13, xmp3, FOLD_X)):
        device.bar(device.drains, y + 1.8, [source.s[1]])
        source.bar(source.drains, y + 1.8, [column])
        stack(cell, column, y + 1.8, 2, 3)
        path(cell, "metal3", [(column, fold_y), (column, y + 1.8)])
        drop(cell, device.g[1], device.gate(), 1, t_pfold)
    for device, column in ((xmp15, -BOOST_X), (xmp16, BOOST_X)):
        device.bar([1], y + 0.6, [device.inner(0.35)])
        drop(cell, device.inner(0.35), y + 0.6, 2, t_boost_top)
        track(cell, t_boost_top, [column, device.inner(0.35)])
        drop(cell, device.g[0], device.gate(), 1, t_pboostcomp)
    track(cell, t_pboostcomp, [xmp15.g[0], xmp14.g[0]])
    drop(cell, xmp21.g[0], xmp21.gate(), 1, t_pfold)
    xmp21.diode()
    track(cell, t_pfold, [xmp21.g[0], pfold_riser[0]])
    drop(cell, xmp14.g[0], xmp14.gate(), 1, t_pboostcomp)
    xmp14.diode()
    drop(cell, xmp19.g[-1], xmp19.gate(), 1, t_ibias)
    xmp19.diode()
    yc = xmp20.gate()
    stack(cell, ibias_column[0], yc, 1, 3)
    box(cell, "metal1", xmp20.g[2], yc - 0.15, ibias_column[0], yc + 0.15)
    path(cell, "metal3", [ibias_column, (ibias_column[0], t_ibias)])
    stack(cell, ibias_column[0], t_ibias, 2, 3)
    xmp20.bar(xmp20.drains, y + 1.7, [nbias_x])
    drop(cell, nbias_x, y + 1.7, 2, t_nbias)

    # tail of the PMOS pair
    y = y_g
    xmp1 = mos("pmos", -Mos.width(0.5, 58) / 2, y, 231, 0.5, 58)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "n")
    spine_ties(cell, y, -HALF + SPINE / 2)
    box(cell, "nwell", -HALF, y_e - 2.04, HALF, y + xmp1.h + 0.31)
    xmp1.down(xmp1.sources, y - 0.8)
    xmp1.bar(xmp1.drains, y + 2.0)
    # Tracks run over the rails, so tailp is taken down to a source strip of xmp10 instead, the
    # innermost one, whose riser passes over xmp12 and xmp13 where row e has no risers of its own.
    for device in (xmp10_left, xmp10_right):
        x = device.s[device.sources[-1]]
        stack(cell, x, y + 2.0, 2, 3)
        path(cell, "metal3", [(x, y + 2.0), (x, y_d + 1.0)])
        stack(cell, x, y_d + 1.0, 1, 3)
    ibias_x = xmp1.g[0]
    drop(cell, ibias_x, xmp1.gate(), 1, t_ibias)
    stack(cell, ibias_x, t_ibias, 2, 3)
    track(cell, t_ibias, [ibias_x, ibias_column[0]])
    ports["ibias"] = [box(cell, "metal3", ibias_x - 0.3, t_ibias - 0.3, ibias_x + 0.3, t_ibias + 0.3)]
    _, y_c = next_row(y + xmp1.h, 0)

    # switched-current mirrors
    y = y_c
    xmn14 = mos("nmos", -Mos.width(0.5, 23) / 2, y, 90, 0.5, 23)
    xmn15 = mos("nmos", xmn14.x1 - 1.3 - Mos.width(0.5, 16), y, 62, 0.5, 16)
    xmn16 = mos("nmos", xmn14.x2 + 1.3, y, 45, 0.5, 12, True)
    rail(cell, y, -HALF + 0.25, HALF - 0.25, "p")
    spine_ties(cell, y, HALF - SPINE / 2)
    top_c = max(xmn14.top, xmn15.top)
    yc = xmn14.gate(lift=top_c - xmn14.top)
    for device in (xmn14, xmn15, xmn16):
        device.down(device.sources, y - 0.8)
    # pboostcomp lands on xmp14's own gate riser
    for device, t_comp, x in ((xmn15, t_pfoldcomp, xmn15.inner(0.35)), (xmn16, t_pboostcomp, xmp14.g[0])):
        device.gate(lift=top_c - device.top)
        device.bar(device.drains, y + 1.8, [x])
        drop(cell, x, y + 1.8, 2, t_comp)
    xmn14.diode()
    box(cell, "metal1", xmn15.g[0], yc - 0.15, xmn16.g[0], yc + 0.15)
    track(cell, t_pfoldcomp, [xmn15.inner(0.35), xmp11.g[len(xmp11.g) // 2]])
    for x, y_drain in switched_columns:
        stack(cell, x, yc, 1, 3)
        path(cell, "metal3", [(x, y_drain), (x, yc)])

    # common-mode reference divider
    # xr4 is folded into the three lower segments and xr3 into the two upper ones. The divider's
    # left end sets where the vcmref column drops through every row to the output row. From
    # -21.6 it passes between xmp22 and xmp24, clear of xmp19's gate riser and xmn28's drain riser.
    y = yc + 1.35
    pitch = 1.4
    start = -21.6
    lengths = (36.4, 36.4, 36.4, 41.2, 41.2)
    for index, length in enumerate(lengths):
        segment = sg13.device(layout, "rppd", w="0.5u", l=f"{length:g}u", b="0")
        sg13.place(cell, segment, start, y + index * pitch + 0.5, 270)
    for index, length in enumerate(lengths[:-1]):
        x = start - 0.28 if index % 2 == 0 else start + length + 0.28
        box(cell, "metal1", x - 0.15, y + index * pitch + 0.02, x + 0.15, y + (index + 1) * pitch + 0.48)
    box(cell, "metal1", start + lengths[0] + 0.13, y + 0.02, HALF - 0.25, y + 0.48)
    sg13.via(cell, HALF - SPINE / 2, y + 0.25, 1, 3, 0.67)
    box(cell, "metal1", -HALF + 0.25, y + 4 * pitch + 0.02, start - 0.13, y + 4 * pitch + 0.48)
    sg13.via(cell, -HALF + SPINE / 2, y + 4 * pitch + 0.25, 1, 3, 0.67)
    vcmref_x = start - 0.28
    stack(cell, vcmref_x, y + 2.5 * pitch + 0.25, 1, 3)
    path(cell, "metal3", [(vcmref_x, y + 2.5 * pitch + 0.25), (vcmref_x, t_out)])
    stack(cell, vcmref_x, t_out, 2, 3)
    drop(cell, vcmref_gate[0], vcmref_gate[1], 1, t_out)
    track(cell, t_out, [vcmref_x, vcmref_gate[0]])
    y_top = y + 4 * pitch + 1.5

    # spines and ports
    ports["vdd"] = [box(cell, "metal3", -HALF, 0, -HALF + SPINE, y_top)]
    ports["vss"] = [box(cell, "metal3", HALF - SPINE, 0, HALF, y_top)]
    for name, (x, y_gate) in inputs.items():
        path(cell, "metal3", [(x, y_gate), (x, y_top - 0.3)])
        ports[name] = [box(cell, "metal3", x - 0.3, y_top - 0.6, x + 0.3, y_top)]
    for name, x in (("outp", -OUTPUT_X), ("outn", OUTPUT_X)):
        ports[name] = [box(cell, "metal3", x - 0.3, 0, x + 0.3, 0.6)]

    return cell, ports


if "out" in globals():
    sg13.write_block(draw, out)
