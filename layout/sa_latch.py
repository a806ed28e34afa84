# StrongARM latch with its 6-bit offset trim
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import sg13

box = sg13.box
via = sg13.via


def fmt(value):
    return f"{round(value, 3):g}u"


class Mos:
    """One placed transistor PCell and where its strips and gates landed."""

    def __init__(self, cell, kind, length, finger, fingers, x0, y0):
        child = sg13.device(cell.layout(), kind, w=fmt(finger * fingers), l=fmt(length), ng=fingers)
        sg13.place(cell, child, x0, y0)
        pitch = length + 0.38
        self.strips = [x0 + 0.15 + i * pitch for i in range(fingers + 1)]
        self.gates = [x0 + 0.34 + i * pitch + length / 2 for i in range(fingers)]
        self.length = length
        self.bottom = y0
        self.top = y0 + finger
        self.left = x0
        self.right = x0 + 0.3 + fingers * pitch


def strip(cell, x, y1, y2):
    box(cell, "metal1", x - 0.08, y1, x + 0.08, y2)


def gate_to(cell, mos, index, y):
    """Extend one gate finger past its end cap to a strap or contact at y."""
    half = mos.length / 2
    x = mos.gates[index]
    if y < mos.bottom:
        box(cell, "gatpoly", x - half, y, x + half, mos.bottom - 0.18)
    else:
        box(cell, "gatpoly", x - half, mos.top + 0.18, x + half, y)


def strap(cell, x1, x2, y):
    box(cell, "gatpoly", x1, y - 0.15, x2, y + 0.15)


# StrongARM core, drawn upright (vss at the bottom, vdd on top, the p side left of
# x = 0) and turned a quarter clockwise when placed, so the inputs face left. Every
# net of the p half is the mirror image of its partner in the n half, and clk runs
# down the centre line.

RAIL = (0.0, 0.4)
T1 = 1.4
T2 = 4.4
T3 = 8.2
T4 = 9.9
T5 = 12.8
BUS = 6.5
INPUT_X = 1.7
OUTP_Y = 11.73
OUTN_Y = 12.47
SEGMENT_FINGER = 1.25


def draw_core(layout):
    core = layout.create_cell("sa_latch_core")
    ends = {}

    # substrate rail
    sg13.tap(core, -8.4, RAIL[0], 8.4, RAIL[1], "p")

    # tail
    tail = Mos(core, "nmos", 0.13, 1.0, 10, -2.7, T1)
    for i, x in enumerate(tail.strips):
        if i % 2 == 0:
            strip(core, x, RAIL[1] - 0.1, T1 + 0.1)
        else:
            strip(core, x, T1 + 0.5, 3.2)
    clk_y = T1 - 0.51
    strap(core, tail.gates[0] - 0.065, tail.gates[-1] + 0.065, clk_y)
    for i in range(10):
        gate_to(core, tail, i, clk_y)
    sg13.poly_contact(core, 0.0, clk_y)
    box(core, "metal1", -7.9, 3.0, 7.9, 3.4)

    # input pair side by side between dummies, segment halves outside
    pair = Mos(core, "nmos", 0.3, 0.5, 8, -2.87, T2)
    for i, x in enumerate(pair.strips):
        if i % 2 == 0:
            strip(core, x, 3.2, T2 + 0.1)
        else:
            strip(core, x, T2 + 0.1, BUS + 0.1)
            via(core, x, BUS, 1, 2)
    gate_y = T2 - 0.51
    for side, name in ((-1, "inp"), (1, "inn")):
        fingers = range(4) if side < 0 else range(4, 8)
        xs = [pair.gates[i] for i in fingers]
        strap(core, min(xs) - 0.15, max(xs) + 0.15, gate_y)
        for i in fingers:
            gate_to(core, pair, i, gate_y)
        contact_x = pair.strips[1 if side < 0 else 7]
        sg13.poly_contact(core, contact_x, gate_y)
        via(core, contact_x, gate_y, 1, 2)
        box(core, "metal2", min(contact_x, side * INPUT_X) - 0.15, gate_y - 0.26,
            max(contact_x, side * INPUT_X) + 0.15, gate_y + 0.26)
        via(core, side * INPUT_X, gate_y, 2, 3)
        box(core, "metal3", side * INPUT_X - 0.15, -0.6, side * INPUT_X + 0.15, gate_y)
        ends[name] = (side * INPUT_X, -0.6)

    for side in (-1, 1):
        x0 = -4.15 if side < 0 else 3.17
        dummy = Mos(core, "nmos", 0.3, 0.5, 1, x0, T2)
        top = T2 + 0.5
        gate_to(core, dummy, 0, top + 0.6)
        sg13.poly_contact(core, dummy.gates[0], top + 0.55)
        for x in dummy.strips:
            strip(core, x, T2 + 0.1, top + 0.7)
        box(core, "metal1", dummy.strips[0] - 0.08, top + 0.35, dummy.strips[1] + 0.08, top + 0.75)
        via(core, dummy.gates[0], top + 0.55, 1, 2)
        box(core, "metal2", dummy.gates[0] - 0.15, 0.2, dummy.gates[0] + 0.15, top + 0.55)
        via(core, dummy.gates[0], 0.2, 1, 2)

    seg_y = T2 + SEGMENT_FINGER + 0.51
    for side in (-1, 1):
        x0 = -7.97 if side < 0 else 5.15
        seg = Mos(core, "nmos", 0.25, SEGMENT_FINGER, 4, x0, T2)
        for i, x in enumerate(seg.strips):
            if i % 2 == 0:
                strip(core, x, 3.2, T2 + 0.1)
            else:
                strip(core, x, T2 + 0.1, T3 + 0.25)
                via(core, x, T3 + 0.25, 1, 2)
        outer = seg.strips[0] if side < 0 else seg.strips[-1]
        strap(core, min(outer, seg.gates[0]) - 0.15, max(outer, seg.gates[-1]) + 0.15, seg_y)
        for i in range(4):
            gate_to(core, seg, i, seg_y)
        sg13.poly_contact(core, outer, seg_y)
        via(core, outer, seg_y, 1, 2)
        box(core, "metal2", outer, seg_y - 0.15, side * 8.6, seg_y + 0.15)
        ends["inmid_n" if side > 0 else "inmid_p"] = (side * 8.6, seg_y)

    # integrating node buses
    for side in (-1, 1):
        box(core, "metal2", side * 0.5, BUS - 0.25, side * 2.2, BUS + 0.25)

    # steering pair side by side on the split node
    steer = Mos(core, "nmos", 0.16, 0.325, 8, -2.31, T3)
    for i, x in enumerate(steer.strips):
        if i % 2 == 0:
            via(core, x, T3 + 0.25, 1, 2)
        else:
            below = pair.strips[i]
            strip(core, x, BUS - 0.15, T3 + 0.1)
            box(core, "metal1", min(x, below) - 0.08, BUS - 0.15, max(x, below) + 0.08, BUS + 0.15)
    box(core, "metal2", -7.3, T3 + 0.1, 7.3, T3 + 0.4)
    steer_y = T3 - 0.51
    for side, name in ((-1, "steerp"), (1, "steern")):
        fingers = range(4) if side < 0 else range(4, 8)
        outer = steer.strips[0] if side < 0 else steer.strips[8]
        xs = [steer.gates[i] for i in fingers]
        strap(core, min(min(xs) - 0.08, outer - 0.15), max(max(xs) + 0.08, outer + 0.15), steer_y)
        for i in fingers:
            gate_to(core, steer, i, steer_y)
        sg13.poly_contact(core, outer, steer_y)
        via(core, outer, steer_y, 1, 2)
        box(core, "metal2", min(outer, side * 8.6), steer_y - 0.15, max(outer, side * 8.6), steer_y + 0.15)
        ends[name] = (side * 8.6, steer_y)

    # regenerative nmos, outputs outside, gates tied to the pmos gates above
    left = Mos(core, "nmos", 0.2, 1.5, 1, -1.2, T4)
    right = Mos(core, "nmos", 0.2, 1.5, 1, 0.32, T4)
    pmos_left = Mos(core, "pmos", 0.13, 0.6, 3, left.gates[0] - 0.405 - 2 * 0.51, T5)
    pmos_right = Mos(core, "pmos", 0.13, 0.6, 3, right.gates[0] - 0.405, T5)
    mid = T4 + 0.75
    for nmos in (left, right):
        x = nmos.gates[0]
        box(core, "gatpoly", x - 0.065, nmos.top, x + 0.065, T5)

    # Cross-coupling. Each output runs across on Metal1 to a contact just short of the
    # centre line, at heights mirrored about the middle of the gap between the nmos and
    # pmos rows, so the two wires overlap only across the centre and far apart.
    for gate_x, drain_x, y in ((left.gates[0], right.strips[1], OUTP_Y),
                               (right.gates[0], left.strips[0], OUTN_Y)):
        side = 1 if gate_x > 0 else -1
        pad_x = side * 0.3
        if side < 0:
            box(core, "gatpoly", gate_x - 0.1, left.top + 0.18, pad_x, y + 0.15)
        else:
            box(core, "gatpoly", pad_x, y - 0.15, gate_x + 0.065, T5 - 0.18)
        sg13.poly_contact(core, pad_x, y)
        box(core, "metal1", min(pad_x, drain_x), y - 0.08, max(pad_x, drain_x), y + 0.08)

    # outputs: outn on the left, outp on the right
    out_y = T5 + 0.3
    for name, x_out, pmos_x in (("outn", left.strips[0], pmos_left.strips[2]),
                                ("outp", right.strips[1], pmos_right.strips[1])):
        box(core, "metal1", min(x_out, pmos_x) - 0.08, T4 + 0.1, max(x_out, pmos_x) + 0.08, T5 + 0.5)
        via(core, x_out, out_y, 1, 3)
        ends[name] = (x_out, out_y)

    # integrating nodes: sources of the regenerative pair and the precharge drains
    for nmos_source, pmos_x in ((left.strips[1], pmos_left.strips[0]), (right.strips[0], pmos_right.strips[3])):
        via(core, nmos_source, mid, 1, 2)
        strip(core, pmos_x, mid, T5 + 0.1)
        box(core, "metal2", min(nmos_source, pmos_x) - 0.15, mid - 0.15,
            max(nmos_source, pmos_x) + 0.15, mid + 0.15)
        via(core, pmos_x, mid, 1, 3)
        box(core, "metal3", pmos_x - 0.15, BUS, pmos_x + 0.15, mid)
        via(core, pmos_x, BUS, 2, 3)

    # precharge and pmos loads, clk strap on top
    ptop = T5 + 0.6
    clk_top = ptop + 0.51
    strap(core, pmos_left.gates[0] - 0.065, pmos_right.gates[2] + 0.065, clk_top)
    for pmos, indexes in ((pmos_left, (0, 1)), (pmos_right, (1, 2))):
        for i in indexes:
            gate_to(core, pmos, i, clk_top)
    sg13.poly_contact(core, 0.0, clk_top)
    vdd_rail = (ptop + 0.9, ptop + 1.3)
    for x in (pmos_left.strips[1], pmos_left.strips[3], pmos_right.strips[0], pmos_right.strips[2]):
        strip(core, x, ptop - 0.1, vdd_rail[0] + 0.1)
    sg13.tap(core, -3.0, vdd_rail[0], 3.0, vdd_rail[1], "n")
    box(core, "nwell", -3.0, T5 - 0.31, 3.0, vdd_rail[1] + 0.24)

    # clk spine down the centre line
    via(core, 0.0, clk_y, 1, 3)
    via(core, 0.0, clk_top, 1, 3)
    box(core, "metal3", -0.15, clk_y, 0.15, vdd_rail[1] + 0.6)
    ends["clk"] = (0.0, vdd_rail[1] + 0.6)
    ends["vss"] = RAIL
    ends["vdd"] = vdd_rail

    for name in ("outn", "outp"):
        x, y = ends[name]
        box(core, "metal3", x - 0.15, y, x + 0.15, vdd_rail[1] + 0.6)
        ends[name] = (x, vdd_rail[1] + 0.6)
    return core, ends


# Periphery in block coordinates: the core sits in a band around y = 0 at the
# right edge, ladders above (p) and below (n), attenuator rows outside them.

PITCH = 1.4
CORE_X = 22.2
WIDTH = CORE_X + 15.3
RAIL_IN, RAIL_OUT = 9.3, 10.9
TWO_R, ONE_R = 36.8, 18.4
LADDER_FOOT = 12.0
ATTEN_FOOT = 54.0
ATTEN_PAIRS = 10
TRACK_EVEN, TRACK_ODD = 49.9, 50.7
TRACK_NEAR, TRACK_FAR, TRACK_CENTER = 51.5, 52.3, 53.1
TRUNK_STEERP, TRUNK_STEERN, TRUNK_CENTER = 17.0, 17.7, 18.4
LOOP_X = 19.2
MIM_X = 27.5
INP_PORT_Y, INN_PORT_Y = 2.72, -0.68
STEP_X = 21.1
INP_DROP_X, INN_DROP_X = 21.1, 20.3


def column(index):
    return 0.6 + index * PITCH


def flip(y, side):
    return y * side


def bar(cell, x, foot, length, side):
    """A straight rhigh bar whose near end sits at |y| = foot; returns both head centres."""
    child = sg13.device(cell.layout(), "rhigh", w="0.5u", l=fmt(length), b=0)
    y0 = foot if side > 0 else -foot - length
    sg13.place(cell, child, x, y0)
    near = side * (foot - 0.28)
    far = side * (foot + length + 0.28)
    return near, far


def stub(cell, x, y1, y2):
    box(cell, "metal1", x - 0.1, min(y1, y2) - 0.13, x + 0.1, max(y1, y2) + 0.13)


def track_via(cell, x, head_y, track_y):
    stub(cell, x, head_y, track_y)
    via(cell, x, track_y, 1, 2)


def metal2(cell, points):
    sg13.wire(cell, "metal2", points, 0.3)


def metal3(cell, points):
    sg13.wire(cell, "metal3", points, 0.3)


def draw_ladder(cell, side):
    """Twelve columns of one R-2R ladder; the R bars take the far half of theirs."""
    tracks = {0: TRACK_EVEN, 1: TRACK_ODD}
    spans = {}
    heads = {}
    for k in range(12):
        x = column(k)
        if k >= 2 and k % 2 == 0:
            mid, far = bar(cell, x, LADDER_FOOT + ONE_R, ONE_R, side)
            rung = k // 2
            riser = x + 0.95
            box(cell, "metal1", x + 0.15, mid - 0.13, riser + 0.1, mid + 0.13)
            track_via(cell, riser, mid, flip(tracks[rung % 2], side))
            spans.setdefault(rung, []).append(riser)
            top_rung = rung - 1
        else:
            near, far = bar(cell, x, LADDER_FOOT, TWO_R, side)
            heads[k] = (x + 0.25, near)
            top_rung = 5 if k == 11 else max(0, (k - 1) // 2)
        track_via(cell, x + 0.25, far, flip(tracks[top_rung % 2], side))
        spans.setdefault(top_rung, []).append(x + 0.25)
    spans[5].append(TRUNK_STEERP if side > 0 else TRUNK_STEERN)
    for rung, xs in spans.items():
        y = flip(tracks[rung % 2], side)
        box(cell, "metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    return heads


def draw_atten(cell, side):
    """Ten 2R bars, each folded into two R bars joined at their far ends, the nets alternating."""
    for pair in range(ATTEN_PAIRS):
        x = column(2 * pair)
        track = TRACK_NEAR if pair % 2 == 0 else TRACK_FAR
        near, far = bar(cell, x, ATTEN_FOOT, ONE_R, side)
        bar(cell, x + PITCH, ATTEN_FOOT, ONE_R, side)
        track_via(cell, x + 0.25, near, flip(track, side))
        track_via(cell, x + PITCH + 0.25, near, flip(TRACK_CENTER, side))
        y = far + side * 0.22
        box(cell, "metal1", x, y - 0.2, x + PITCH + 0.5, y + 0.2)
    for track in (TRACK_NEAR, TRACK_FAR):
        box(cell, "metal2", 0.3, side * track - 0.15, WIDTH - 0.3, side * track + 0.15)
    y = side * TRACK_CENTER
    box(cell, "metal2", 0.3, y - 0.15, column(2 * ATTEN_PAIRS - 1) + 0.8, y + 0.15)


def draw_buffers(cell):
    """Bit i: the complement at column 2i + 1 under its ladder p leg, the buffer at column 2i."""
    outputs = {}
    for bit in range(6):
        for stage, k in (("bar", 2 * bit + 1), ("buf", 2 * bit)):
            x0 = column(k) - 0.41
            nmos = Mos(cell, "nmos", 0.13, 0.6, 1, x0, -8.4)
            pmos = Mos(cell, "pmos", 0.13, 1.2, 1, x0, 7.0)
            gate = nmos.gates[0]
            box(cell, "gatpoly", gate - 0.065, nmos.top, gate + 0.065, pmos.bottom)
            pad_y = -3.0 if stage == "bar" else -5.0
            box(cell, "gatpoly", x0 + 0.1, pad_y - 0.15, gate + 0.065, pad_y + 0.15)
            sg13.poly_contact(cell, x0 + 0.1, pad_y)
            strip(cell, nmos.strips[0], -RAIL_IN - 0.1, nmos.top)
            strip(cell, pmos.strips[0], pmos.bottom, RAIL_IN + 0.1)
            drain = nmos.strips[1]
            box(cell, "metal1", drain - 0.08, -8.85, drain + 0.08, 8.6)
            via(cell, drain, 8.6, 1, 2)
            via(cell, drain, -8.85, 1, 2)
            outputs[(stage, bit)] = (drain, (x0 + 0.1, pad_y))
        # complement drives the buffer gate
        drain, _ = outputs[("bar", bit)]
        _, (pad_x, pad_y) = outputs[("buf", bit)]
        via(cell, drain, -5.0, 1, 2)
        via(cell, pad_x, pad_y, 1, 2)
        metal2(cell, [(pad_x, pad_y), (drain, pad_y)])
    box(cell, "nwell", column(0) - 0.72, 6.6, column(11) + 1.0, RAIL_OUT)
    box(cell, "psd", column(0) - 0.59, 6.7, column(11) + 0.58, 8.5)
    return outputs


def draw_mim(cell, mx, my):
    """cap_cmim with both plates brought up on the band side; returns the plate stacks and footprint."""
    child = sg13.device(cell.layout(), "cmim", w="8u", l="8u")
    sg13.place(cell, child, mx, my)
    top = (mx + 6.9, my + 9.6)
    bottom = (mx + 0.4, my + 9.5)
    box(cell, "topmetal1", mx + 6.08, my + 7.0, mx + 7.72, my + 10.42)
    via(cell, top[0], top[1], 3, 6)
    box(cell, "metal5", mx - 0.6, my + 8.0, mx + 1.4, my + 10.4)
    via(cell, bottom[0], bottom[1], 2, 5)
    footprint = pya.DBox(mx - 0.6, my - 0.6, mx + 8.6, my + 10.42)
    return top, bottom, footprint


def draw(layout):
    cell = layout.create_cell("sa_latch")
    core, ends = draw_core(layout)
    sg13.place(cell, core, CORE_X, 0, 270)

    def at(name):
        x, y = ends[name]
        return CORE_X + y, -x

    ports = {}

    def port(name, x, y):
        box(cell, "metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        ports.setdefault(name, []).append(pya.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))

    # supply rails across the band
    sg13.tap(cell, 0.2, RAIL_IN, WIDTH - 0.2, RAIL_OUT, "n")
    sg13.tap(cell, 0.2, -RAIL_OUT, WIDTH - 0.2, -RAIL_IN, "p")
    box(cell, "metal1", CORE_X, -RAIL_IN - 0.1, CORE_X + 0.4, -8.0)
    box(cell, "metal1", CORE_X + 14.3, 2.9, CORE_X + 14.7, RAIL_IN + 0.1)

    # ladders and their drivers
    ladder_p = draw_ladder(cell, 1)
    ladder_n = draw_ladder(cell, -1)
    buffers = draw_buffers(cell)
    for side, heads in ((1, ladder_p), (-1, ladder_n)):
        x, y = heads[0]
        stub(cell, x, y, side * (RAIL_IN + 0.2))
        for bit in range(6):
            x, y = heads[2 * bit + 1]
            if (side > 0) == (bit < 5):
                drain, _ = buffers[("bar", bit)]
            else:
                drain, _ = buffers[("buf", bit)]
            start = 8.6 if side > 0 else -8.85
            jog = side * 11.1
            via(cell, x, y, 1, 2)
            metal2(cell, [(drain, start), (drain, jog), (x, jog), (x, y)])

    # trim inputs from the bottom edge
    bottom = -(ATTEN_FOOT + ONE_R + 1.6)
    for bit in range(6):
        _, (pad_x, pad_y) = buffers[("bar", bit)]
        via(cell, pad_x, pad_y, 1, 3)
        metal3(cell, [(pad_x, pad_y), (pad_x, bottom + 0.3)])
        port(f"t{bit}", pad_x, bottom + 0.3)

    # attenuator rows, then the steering and centre trunks, Metal2 through the band below the
    # input lines
    draw_atten(cell, 1)
    draw_atten(cell, -1)
    band = RAIL_OUT + 0.5
    for x, y_top, y_bottom in ((TRUNK_STEERP, TRACK_NEAR, -TRACK_FAR), (TRUNK_STEERN, TRACK_FAR, -TRACK_NEAR),
                               (TRUNK_CENTER, TRACK_CENTER, -TRACK_CENTER)):
        via(cell, x, y_top, 2, 3)
        via(cell, x, y_bottom, 2, 3)
        metal3(cell, [(x, y_top), (x, band)])
        metal3(cell, [(x, -band), (x, y_bottom)])
        via(cell, x, band, 2, 3)
        via(cell, x, -band, 2, 3)
        metal2(cell, [(x, band), (x, -band)])
    via(cell, TRUNK_STEERP, TRACK_ODD, 2, 3)
    via(cell, TRUNK_STEERN, -TRACK_ODD, 2, 3)

    # input segment resistors, side by side above the band
    xcm = {}
    for index, name in enumerate(("inn", "mid_n", "mid_p", "inp")):
        x = 19.6 + index * PITCH
        near, far = bar(cell, x, LADDER_FOOT, 36.75, 1)
        xcm[name] = (x + 0.25, near, far)
    for a, b in (("inn", "mid_n"), ("mid_p", "inp")):
        box(cell, "metal1", xcm[a][0] - 0.23, xcm[a][2] - 0.13, xcm[b][0] + 0.23, xcm[b][2] + 0.13)
    box(cell, "metal1", xcm["mid_n"][0] - 0.23, xcm["mid_n"][1] - 0.13, xcm["mid_p"][0] + 0.23,
        xcm["mid_n"][1] + 0.13)

    # inmid loop round the core's left end, joining both segment gates
    mid_x = (xcm["mid_n"][0] + xcm["mid_p"][0]) / 2
    gate_x = at("inmid_p")[0]
    via(cell, mid_x, xcm["mid_n"][1], 1, 2)
    metal2(cell, [(mid_x, xcm["mid_n"][1]), (mid_x, 8.9)])
    metal2(cell, [(gate_x, 8.6), (gate_x, 8.9), (LOOP_X, 8.9), (LOOP_X, -8.9), (gate_x, -8.9), (gate_x, -8.6)])

    # Inputs. Both resistor drops take a Metal2 hop of the same length, because inn has to
    # cross the inp line.
    hops = []
    for name, x_drop in (("inp", INP_DROP_X), ("inn", INN_DROP_X)):
        x, y = at(name)
        port_y = INP_PORT_Y if name == "inp" else INN_PORT_Y
        metal3(cell, [(0.3, port_y), (STEP_X, port_y), (STEP_X, y), (x, y)])
        port(name, 0.3, port_y)
        head_x, head_y, _ = xcm[name]
        top = INP_PORT_Y + (3.9 if name == "inp" else 0.68)
        hops.append(((x_drop, top), (x_drop, top - 1.35)))
        via(cell, head_x, head_y, 1, 3)
        metal3(cell, [(head_x, head_y - 0.1), (x_drop, head_y - 0.1), hops[-1][0]])
        metal3(cell, [hops[-1][1], (x_drop, port_y)])
    for top, bottom in hops:
        via(cell, *top, 2, 3)
        via(cell, *bottom, 2, 3)
        metal2(cell, [top, bottom])

    # centre feed and diode stack
    near, far = bar(cell, 25.2, LADDER_FOOT - 0.2, 3.7, 1)
    stub(cell, 25.45, near, RAIL_IN)
    via(cell, 25.45, far, 1, 2)
    metal2(cell, [(25.45, far), (TRUNK_CENTER, far)])
    via(cell, TRUNK_CENTER, far, 2, 3)
    diodes = Mos(cell, "nmos", 1.0, 0.5, 2, 20.0, -12.0)
    strip(cell, diodes.strips[0], -RAIL_IN, diodes.bottom)
    for index in range(2):
        gate_y = diodes.bottom - 0.51
        gate_to(cell, diodes, index, gate_y)
        sg13.poly_contact(cell, diodes.gates[index], gate_y)
        drain = diodes.strips[index + 1]
        strip(cell, drain, gate_y, diodes.bottom + 0.1)
        box(cell, "metal1", diodes.gates[index], gate_y - 0.15, drain + 0.08, gate_y + 0.15)
    via(cell, diodes.strips[2], diodes.bottom - 0.51, 1, 2)
    metal2(cell, [(diodes.strips[2], diodes.bottom - 0.51), (TRUNK_CENTER, diodes.bottom - 0.51)])
    via(cell, TRUNK_CENTER, diodes.bottom - 0.51, 2, 3)

    # MIM column below the band: xcsn, xcsp, xcmc
    vss_x = MIM_X - 1.2
    mid_feed_x = MIM_X - 1.9
    via(cell, vss_x, -RAIL_IN - 0.8, 1, 2)
    for index, name in enumerate(("xcsn", "xcsp", "xcmc")):
        my = -21.42 - index * 12.5
        top, plate, _ = draw_mim(cell, MIM_X, my)
        metal2(cell, [(vss_x, -RAIL_IN - 0.8), (vss_x, plate[1]), plate])
        if name == "xcsn":
            via(cell, top[0], top[1], 2, 3)
            metal2(cell, [top, (at("steern")[0], top[1]), at("steern")])
            metal3(cell, [top, (WIDTH - 0.6, top[1]), (WIDTH - 0.6, -TRACK_NEAR)])
            via(cell, WIDTH - 0.6, -TRACK_NEAR, 2, 3)
        elif name == "xcsp":
            metal3(cell, [top, (WIDTH - 1.3, top[1]), (WIDTH - 1.3, -TRACK_FAR)])
            via(cell, WIDTH - 1.3, -TRACK_FAR, 2, 3)
        else:
            metal3(cell, [top, (top[0], my + 11.0), (mid_feed_x, my + 11.0), (mid_feed_x, -8.9)])
            metal2(cell, [(mid_feed_x, -8.9), (LOOP_X, -8.9)])
            via(cell, mid_feed_x, -8.9, 2, 3)

    # core steerp gate up to the attenuator track
    x, y = at("steerp")
    metal2(cell, [(x, y), (x, RAIL_OUT + 0.6)])
    via(cell, x, RAIL_OUT + 0.6, 2, 3)
    metal3(cell, [(x, RAIL_OUT + 0.6), (x, TRACK_NEAR)])
    via(cell, x, TRACK_NEAR, 2, 3)

    # ports on the right edge
    for name in ("outn", "outp", "clk"):
        x, y = at(name)
        port(name, x - 0.3, y)
    for name, y in (("vdd", (RAIL_IN + RAIL_OUT) / 2), ("vss", -(RAIL_IN + RAIL_OUT) / 2)):
        x = 28.0 if name == "vdd" else 31.5
        via(cell, x, y, 1, 3, 1.2, 1.2)
        box(cell, "metal3", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        ports[name] = [pya.DBox(x - 0.8, y - 0.8, x + 0.8, y + 0.8)]
    return cell, ports


if "out" in globals():
    sg13.write_block(draw, out)
