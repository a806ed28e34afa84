# NAND SR latch behind the StrongARM
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13

PITCH = 0.51
INNER_GATE = PITCH / 2
OUTER_GATE = 3 * PITCH / 2
DIFFUSION_END = 2 * PITCH + 0.15
GATE_HALF = 0.065
CUT_PAD = 0.29
INPUT_CONTACT = 2 * PITCH - 0.08 - 0.18 - 0.15


def transistor(cell, child, left, source_y, drain_y):
    # strips along x, lower placements an exact mirror of the upper
    if drain_y > source_y:
        sg13.place(cell, child, left, source_y - 0.15, 90, True)
    else:
        sg13.place(cell, child, left, source_y + 0.15, 270, False)


def stack(cell, x, y, lower, upper, pad=CUT_PAD):
    # Single cuts with square pads. We skip sg13.via here because it stretches every lone
    # pad to the minimum area, and the wires joined to these pads give the area instead.
    for level in range(lower, upper):
        sg13.box(cell, sg13.CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (sg13.METALS[level - 1], sg13.METALS[level]):
            sg13.box(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def draw(layout):
    cell = layout.create_cell("sr_latch")
    pmos = sg13.device(layout, "pmos", w="0.4u", l="0.13u", ng=1)
    nmos = sg13.device(layout, "nmos", w="0.6u", l="0.13u", ng=1)

    # columns
    port_right = 0.6
    rail_left = port_right + 0.21
    tap_left = rail_left + 0.05
    tap_right = tap_left + 0.3
    tap_middle = (tap_left + tap_right) / 2
    input_x = tap_right + 0.36
    p_left = input_x + 0.51
    p_right = p_left + 0.4
    jog = p_right + 0.26
    n_left = p_right + 0.62
    n_right = n_left + 0.6
    n_middle = (n_left + n_right) / 2
    cross_q = n_right + 0.35
    cross_qb = cross_q + 0.46
    output_x = cross_qb + 0.53
    output_y = 1.4
    input_y = 1.35

    # pmos column, sources on the outer and centre strips
    transistor(cell, pmos, p_left, 0.0, PITCH)
    transistor(cell, pmos, p_left, 2 * PITCH, PITCH)
    transistor(cell, pmos, p_left, 0.0, -PITCH)
    transistor(cell, pmos, p_left, -2 * PITCH, -PITCH)

    # nmos column, set and reset inputs next to the centre vss strip
    transistor(cell, nmos, n_left, 0.0, PITCH)
    transistor(cell, nmos, n_left, PITCH, 2 * PITCH)
    transistor(cell, nmos, n_left, 0.0, -PITCH)
    transistor(cell, nmos, n_left, -PITCH, -2 * PITCH)

    # n-well and n-tap
    sg13.box(cell, "nwell", tap_left - 0.24, -DIFFUSION_END - 0.31, p_right + 0.31, DIFFUSION_END + 0.31)
    sg13.tap(cell, tap_left, -DIFFUSION_END, tap_right, DIFFUSION_END, "n")
    for y in (-2 * PITCH, 0.0, 2 * PITCH):
        sg13.box(cell, "metal1", tap_right - 0.05, y - 0.08, p_left + 0.2, y + 0.08)

    # p-tap and vss strip
    sg13.tap(cell, output_x - 0.2, -0.45, output_x + 0.2, 0.45, "p")
    sg13.box(cell, "metal1", n_middle, -0.1, output_x, 0.1)

    # gate straps
    for y in (-INNER_GATE, INNER_GATE):
        sg13.box(cell, "gatpoly", p_right, y - GATE_HALF, n_left, y + GATE_HALF)
    sg13.box(cell, "gatpoly", p_right, -OUTER_GATE - GATE_HALF, cross_q, -OUTER_GATE + GATE_HALF)
    sg13.box(cell, "gatpoly", p_right, OUTER_GATE - GATE_HALF, cross_qb, OUTER_GATE + GATE_HALF)

    # pmos drains to nmos drains
    for side in (1, -1):
        sg13.wire(cell, "metal1", [(p_right - 0.08, side * PITCH), (jog, side * PITCH),
                                   (jog, side * 2 * PITCH), (n_middle, side * 2 * PITCH)], 0.16)

    # set and reset inputs
    # sb and rb are the StrongARM's outputs, and coupling between them slows its regeneration.
    # Their gates are contacted left of the pmos, as far from the centre vdd strap as the outer
    # one allows, and the wires leave in opposite directions to ports at opposite corners.
    ports = {}
    riser = input_x + 0.15 - GATE_HALF
    for name, side in (("sb", 1), ("rb", -1)):
        y = side * INPUT_CONTACT
        sg13.box(cell, "gatpoly", riser - GATE_HALF, side * (INNER_GATE - GATE_HALF), p_left,
                 side * (INNER_GATE + GATE_HALF))
        sg13.box(cell, "gatpoly", riser - GATE_HALF, side * INNER_GATE, riser + GATE_HALF, y)
        sg13.poly_contact(cell, input_x, y)
        stack(cell, input_x, y, 1, 2)
        sg13.wire(cell, "metal2", [(input_x, y), (input_x, side * input_y),
                                   (port_right / 2, side * input_y)], 0.2)
        stack(cell, port_right / 2, side * input_y, 2, 3)
        ports[name] = [sg13.box(cell, "metal3", 0.0, side * input_y - 0.3, port_right, side * input_y + 0.3)]

    # outputs and cross-coupling
    # The crossing wires cannot share a track. q drops at cross_q and qb rises at cross_qb,
    # both with the same Metal2 length to keep the outputs balanced.
    for name, side, cross_x in (("q", 1, cross_q), ("qb", -1, cross_qb)):
        stack(cell, n_middle, side * 2 * PITCH, 1, 2)
        # A stub as wide as the via pad avoids a Metal2 notch under the output wire.
        sg13.box(cell, "metal2", n_middle - CUT_PAD / 2, side * 2 * PITCH,
                 n_middle + CUT_PAD / 2, side * output_y)
        sg13.wire(cell, "metal2", [(n_middle, side * 2 * PITCH), (n_middle, side * output_y),
                                   (output_x, side * output_y)], 0.2)
        sg13.wire(cell, "metal2", [(cross_x, side * output_y), (cross_x, -side * OUTER_GATE)], 0.2)
        sg13.poly_contact(cell, cross_x, -side * OUTER_GATE)
        stack(cell, cross_x, -side * OUTER_GATE, 1, 2)
        stack(cell, output_x, side * output_y, 2, 3)
        ports[name] = [sg13.box(cell, "metal3", output_x - 0.3, side * output_y - 0.3,
                                output_x + 0.3, side * output_y + 0.3)]

    # supply rails
    # The vss rail is taken up at the nmos centre strip and kept clear of the crossing wires,
    # because over the p-tap it covered only the qb riser and left qb 8 % heavier than q.
    stack(cell, tap_middle, 0.0, 1, 3, 0.4)
    stack(cell, n_middle, 0.0, 1, 3, 0.4)
    # The two boxes are wider than 0.39 um and face each other over 1.5 um, so rule M3.e
    # sets their space at 0.24 um; the vdd box gives up that width on its side.
    vss_right = n_middle + 0.2
    vss_left = vss_right - 1.5
    ports["vdd"] = [sg13.box(cell, "metal3", vss_right - 3.21, -0.75, vss_left - 0.24, 0.75)]
    ports["vss"] = [sg13.box(cell, "metal3", vss_left, -0.75, vss_right, 0.75)]

    return cell, ports


if "out" in globals():
    sg13.write_block(draw, out)
