# Threshold DAC layout for the slicer
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import sg13

# unit source array
UNIT = 2.38
GAP = 0.42
ROW_PITCH = 2.05
ROW_BOTTOM = 1.0
LEFT = 0.9
ARRAY_WIDTH = 18 * UNIT + 6 * 0.3 + 5 * GAP
RIGHT = LEFT + ARRAY_WIDTH + 0.9

# switches, inverters and cascodes
PAIR_X = [LEFT + ARRAY_WIDTH / 2 + 4.0 * (bit - 5) for bit in range(8)]
FIXED_X = LEFT + 0.9
SWITCH_WIDTH = [0.5, 0.5, 0.5, 0.5, 1.0, 2.0, 4.0, 8.0]
IBIAS_X = LEFT + 43.6


def full(net):
    return [(None, 1)] + [(net, 4)] * 4 + [(None, 1)]


# Rows from the bottom, each bit mirrored about the middle of the array, with the
# reference, the cascode bias source and the small bits in the four middle rows.
# None is a dummy.
ROWS = [
    full(None),
    full("src7"), full("src6"), full("src7"), full("src6"), full("src7"), full("src7"), full("src5"),
    [(None, 1), ("src3", 4), ("ibias", 4), ("ibias", 3), ("vcasbias", 4), (None, 2)],
    [(None, 1), ("srcfixed", 1), ("src1", 1), ("src2", 2), ("src4", 8), (None, 5)],
    [(None, 1), ("src0", 1), ("src1", 1), ("src2", 2), ("src4", 8), (None, 5)],
    [(None, 1), ("src3", 4), ("ibias", 4), ("ibias", 4), ("vcasbias", 4), (None, 1)],
    full("src5"), full("src7"), full("src7"), full("src6"), full("src7"), full("src6"), full("src7"),
    full(None),
]


def nmos(layout, width, length, fingers=1):
    return sg13.device(layout, "nmos", w=f"{width:.2f}u", l=length, ng=str(fingers))


def pmos(layout, width, length):
    return sg13.device(layout, "pmos", w=f"{width:.2f}u", l=length, ng="1")


def unit_row(cell, y, segments, columns):
    layout = cell.layout()
    x = LEFT
    real = []
    for net, fingers in segments:
        sg13.place(cell, nmos(layout, 0.3 * fingers, "2u", fingers), x, y)
        strips = [x + 0.15 + index * UNIT for index in range(fingers + 1)]
        gate = x + 1.34
        if net is None:
            for strip in strips:
                sg13.box(cell, "metal1", strip - 0.08, y + 0.3, strip + 0.08, y + 1.0)
            sg13.box(cell, "gatpoly", x + 0.34, y + 0.48, strips[-1] - 0.19, y + 0.78)
            sg13.poly_contact(cell, gate, y + 0.63)
            sg13.box(cell, "metal1", gate - 0.15, y + 0.63, gate + 0.15, y + 1.0)
        else:
            real.append((net, x, strips))
            for strip in strips[0::2]:
                sg13.box(cell, "metal1", strip - 0.08, y + 0.3, strip + 0.08, y + 1.0)
            for strip in strips[1::2]:
                if net == "ibias":
                    sg13.box(cell, "metal1", strip - 0.08, y + 0.3, strip + 0.08, y + 0.63)
                    sg13.poly_contact(cell, strip, y + 0.63)
                    sg13.via(cell, strip, y + 0.63, 1, 2)
                else:
                    sg13.box(cell, "metal1", strip - 0.08, y - 0.51, strip + 0.08, y)
            sg13.poly_contact(cell, gate, y + 0.63)
            sg13.via(cell, gate, y + 0.63, 1, 2)
        x += fingers * UNIT + 0.3 + GAP

    # ibias strap and line
    if real:
        sg13.box(cell, "gatpoly", real[0][1], y + 0.48, real[-1][2][-1] + 0.15, y + 0.78)
        sg13.box(cell, "metal2", LEFT, y + 0.48, LEFT + ARRAY_WIDTH, y + 0.78)
        sg13.via(cell, IBIAS_X, y + 0.63, 2, 3)

    # drain bars
    drains = {}
    for net, _, strips in real:
        if net != "ibias":
            drains.setdefault(net, []).extend(strips[1::2])
    for net, xs in drains.items():
        column = columns[net]
        sg13.box(cell, "metal1", min(xs + [column]) - 0.145, y - 0.51, max(xs + [column]) + 0.145, y - 0.19)
        sg13.via(cell, column, y - 0.35, 1, 3)

    sg13.tap(cell, 0.03, y + 1.0, RIGHT - 0.03, y + 1.3, "p")


def draw(layout):
    cell = layout.create_cell("thr_dac")
    ports = {}

    columns = {f"src{bit}": PAIR_X[bit] for bit in range(8)}
    columns["srcfixed"] = FIXED_X
    bias_x = PAIR_X[7] + 1.6
    columns["vcasbias"] = bias_x + 1.03

    # unit array
    lowest = {}
    for row, segments in enumerate(ROWS):
        y = ROW_BOTTOM + row * ROW_PITCH
        unit_row(cell, y, segments, columns)
        for net, _ in segments:
            if net and net != "ibias":
                lowest.setdefault(net, y - 0.35)
    top_tap = ROW_BOTTOM + (len(ROWS) - 1) * ROW_PITCH + 1.3
    sg13.box(cell, "metal1", 0, 0, 0.5, top_tap)
    sg13.box(cell, "metal1", RIGHT - 0.5, 0, RIGHT, top_tap)

    # inverter and bias rows
    y_nmos = top_tap + 0.5
    y_mid = y_nmos + 0.64
    y_pmos = y_nmos + 1.0
    y_rail = y_pmos + 1.05

    # switch row and cascode lines
    top = y_rail + 9.5
    y_cascn = top + 0.6
    y_cascp = top + 1.4
    y_cascode = y_cascp + 1.5
    cascp = []
    cascn = []

    for bit in range(8):
        center = PAIR_X[bit]
        gate = center - 0.355

        # local inverter
        sg13.place(cell, nmos(layout, 0.15, "0.13u"), gate - 0.435, y_nmos)
        sg13.place(cell, pmos(layout, 0.3, "0.13u"), gate - 0.405, y_pmos)
        sg13.box(cell, "gatpoly", gate - 0.065, y_nmos + 0.4, gate + 0.065, y_pmos - 0.17)
        sg13.poly_contact(cell, gate - 0.2, y_mid)
        sg13.via(cell, gate - 0.2, y_mid, 1, 3)
        sg13.box(cell, "metal1", gate - 0.365, top_tap - 0.1, gate - 0.205, y_nmos + 0.02)
        sg13.box(cell, "metal1", gate - 0.335, y_pmos + 0.3, gate - 0.175, y_rail)
        sg13.box(cell, "metal1", gate + 0.175, y_nmos + 0.02, gate + 0.365, y_pmos + 0.3)
        sg13.box(cell, "metal1", gate + 0.175, y_mid - 0.16, center + 0.7, y_mid + 0.16)
        sg13.via(cell, center + 0.555, y_mid, 1, 3)

        # switch pair
        width = SWITCH_WIDTH[bit]
        switch = nmos(layout, width, "0.13u")
        bottom = top - width
        sg13.place(cell, switch, center - 0.15, bottom, 180, True)
        sg13.place(cell, switch, center + 0.15, bottom)
        sg13.box(cell, "metal1", center - 0.38, bottom, center + 0.38, top)
        sg13.via(cell, center, bottom + 0.25, 1, 3)
        for side in (-1, 1):
            gate_x = center + side * 0.555
            sg13.box(cell, "gatpoly", gate_x - 0.065, bottom - 0.4, gate_x + 0.065, bottom - 0.17)
            sg13.poly_contact(cell, gate_x, bottom - 0.55)
            sg13.via(cell, gate_x, bottom - 0.55, 1, 3)
        # The left gate always takes b and the right one bbar. The sign bit's switches are
        # wired the other way round, so on bit 7 the left drain goes to cascn.
        left_line, right_line = (cascn, cascp) if bit == 7 else (cascp, cascn)
        left_line.append(center - 0.81)
        right_line.append(center + 0.81)

        # src, b and bbar columns
        sg13.box(cell, "metal3", center - 0.15, lowest[f"src{bit}"], center + 0.15, bottom + 0.25)
        sg13.box(cell, "metal3", center - 0.705, 0, center - 0.405, bottom - 0.55)
        sg13.box(cell, "metal3", center + 0.405, y_mid, center + 0.705, bottom - 0.55)
        ports[f"b{bit}"] = [pya.DBox(center - 0.855, 0, center - 0.255, 0.6)]

    # fixed unit switch, gate tied to vdd
    switch = nmos(layout, 0.5, "0.13u")
    bottom = top - 0.5
    sg13.place(cell, switch, FIXED_X + 0.15, bottom)
    sg13.box(cell, "metal1", FIXED_X - 0.38, bottom, FIXED_X + 0.38, top)
    sg13.via(cell, FIXED_X, bottom + 0.25, 1, 3)
    sg13.box(cell, "gatpoly", FIXED_X + 0.49, bottom - 0.4, FIXED_X + 0.62, bottom - 0.17)
    sg13.poly_contact(cell, FIXED_X + 0.555, bottom - 0.55)
    sg13.box(cell, "metal1", FIXED_X + 0.475, y_rail, FIXED_X + 0.635, bottom - 0.55)
    sg13.box(cell, "metal3", FIXED_X - 0.15, lowest["srcfixed"], FIXED_X + 0.15, bottom + 0.25)
    cascn.append(FIXED_X + 0.81)

    # drains up to the cascode source lines
    for line, y_line in ((cascp, y_cascp), (cascn, y_cascn)):
        for x in line:
            sg13.box(cell, "metal1", x - 0.08, top, x + 0.08, y_line)
            sg13.via(cell, x, y_line, 1, 2)

    # cascode bias mirror
    sg13.place(cell, pmos(layout, 0.5, "0.5u"), bias_x, y_pmos)
    sg13.place(cell, pmos(layout, 0.5, "0.5u"), bias_x + 1.6, y_pmos)
    sg13.box(cell, "gatpoly", bias_x + 0.34, y_mid - 0.15, bias_x + 2.44, y_mid + 0.15)
    for gate_x in (bias_x + 0.34, bias_x + 1.94):
        sg13.box(cell, "gatpoly", gate_x, y_mid, gate_x + 0.5, y_pmos - 0.17)
    # The two PCells leave their pSD 0.06 um apart, under the pSD spacing, so one box fills the gap.
    sg13.box(cell, "psd", bias_x + 1.0, y_pmos - 0.3, bias_x + 2.0, y_pmos + 0.8)
    for strip in (bias_x + 0.15, bias_x + 1.75):
        sg13.box(cell, "metal1", strip - 0.08, y_pmos + 0.5, strip + 0.08, y_rail)
    vcasbias = columns["vcasbias"]
    sg13.box(cell, "metal1", vcasbias - 0.08, y_mid, vcasbias + 0.08, y_pmos)
    sg13.poly_contact(cell, vcasbias, y_mid)
    sg13.via(cell, vcasbias, y_mid, 1, 3)
    sg13.box(cell, "metal3", vcasbias - 0.15, lowest["vcasbias"], vcasbias + 0.15, y_mid)

    # vcas diode
    vcas_drain = bias_x + 2.63
    diode_right = vcas_drain + 3.59
    sg13.place(cell, nmos(layout, 0.15, "3u"), diode_right, y_nmos, 180, True)
    sg13.box(cell, "metal1", diode_right - 0.23, top_tap - 0.1, diode_right - 0.07, y_nmos + 0.02)
    sg13.box(cell, "metal1", vcas_drain - 0.08, y_nmos + 0.02, vcas_drain + 0.08, y_pmos)
    vcas = vcas_drain + 0.97
    sg13.box(cell, "gatpoly", vcas - 0.15, y_nmos + 0.4, vcas + 0.15, y_mid)
    sg13.poly_contact(cell, vcas, y_mid)
    sg13.box(cell, "metal1", vcas_drain - 0.08, y_mid - 0.15, vcas + 0.15, y_mid + 0.15)
    sg13.via(cell, vcas, y_mid, 1, 3)

    # vdd rail and well
    sg13.tap(cell, FIXED_X - 0.8, y_rail, bias_x + 3.1, y_rail + 0.3, "n")
    sg13.box(cell, "nwell", FIXED_X - 1.04, y_pmos - 0.31, bias_x + 3.34, y_rail + 0.54)
    sg13.box(cell, "metal1", bias_x + 3.1, y_rail, RIGHT, y_rail + 0.3)

    # cascodes over the bit 5 pair
    middle = PAIR_X[5]
    casp = middle - 2.0
    casn = middle + 2.0
    cascode = nmos(layout, 4.0, "0.13u", 2)
    sg13.place(cell, cascode, casp - 0.66, y_cascode)
    sg13.place(cell, cascode, casn + 0.66, y_cascode, 180, True)
    sg13.box(cell, "gatpoly", casp - 0.32, y_cascode - 0.48, casn + 0.32, y_cascode - 0.17)
    sg13.poly_contact(cell, middle, y_cascode - 0.55)
    sg13.via(cell, middle, y_cascode - 0.55, 1, 2)
    sg13.box(cell, "metal2", middle, y_cascode - 0.7, vcas + 0.15, y_cascode - 0.4)
    sg13.via(cell, vcas, y_cascode - 0.55, 2, 3)
    sg13.box(cell, "metal3", vcas - 0.15, y_mid, vcas + 0.15, y_cascode - 0.55)
    for center, line, y_line in ((casp, cascp, y_cascp), (casn, cascn, y_cascn)):
        for strip in (center - 0.51, center + 0.51):
            sg13.box(cell, "metal1", strip - 0.08, y_line - 0.16, strip + 0.08, y_cascode)
        sg13.box(cell, "metal1", center - 0.59, y_line - 0.16, center + 0.59, y_line + 0.16)
        sg13.via(cell, center, y_line, 1, 2)
        line.append(center)
        sg13.box(cell, "metal1", center - 0.08, y_cascode + 2.0, center + 0.08, y_cascode + 2.5)
        sg13.via(cell, center, y_cascode + 2.5, 1, 3)
    ports["outp"] = [pya.DBox(casp - 0.3, y_cascode + 2.2, casp + 0.3, y_cascode + 2.8)]
    ports["outn"] = [pya.DBox(casn - 0.3, y_cascode + 2.2, casn + 0.3, y_cascode + 2.8)]
    for line, y_line in ((cascp, y_cascp), (cascn, y_cascn)):
        sg13.box(cell, "metal2", min(line) - 0.145, y_line - 0.15, max(line) + 0.145, y_line + 0.15)

    # ibias column
    sg13.box(cell, "metal3", IBIAS_X - 0.15, 0, IBIAS_X + 0.15, ROW_BOTTOM + 18 * ROW_PITCH + 0.63)
    ports["ibias"] = [pya.DBox(IBIAS_X - 0.3, 0, IBIAS_X + 0.3, 0.6)]

    # supply ports
    supplies = {"vss": [(0, 0), (RIGHT - 1.6, 0)], "vdd": [(RIGHT - 1.6, y_rail - 0.25)]}
    for name, corners in supplies.items():
        ports[name] = []
        for x, y in corners:
            for metal in ("metal1", "metal2", "metal3"):
                sg13.box(cell, metal, x, y, x + 1.6, y + 0.8)
            sg13.via(cell, x + 0.8, y + 0.4, 1, 3, 1.2, 0.4)
            ports[name].append(pya.DBox(x, y, x + 1.6, y + 0.8))

    return cell, ports


if "out" in globals():
    sg13.write_block(draw, out)
