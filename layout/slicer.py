# One slicer: preamp over threshold DAC in the middle, a StrongARM and SR latch on each side
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import preamp
import sa_latch
import sg13
import sr_latch
import thr_dac

SIGNAL = 0.3
RAIL = 1.6
LATCH_GAP = 2.5          # preamp edge to StrongARM edge
SR_GAP = 1.5             # StrongARM edge to SR latch edge
CORE_Y = -3.5            # StrongARM centre line, below the preamp so the sum lines pass under it
DAC_GAP = 6.0            # preamp bottom to DAC top, room for the two sum lines


def moved(trans, ports):
    return {name: [trans * area for area in boxes] for name, boxes in ports.items()}


def centre(area):
    return area.center().x, area.center().y


def land(cell, area, upper=4):
    """Via stack from a block's Metal3 port up to `upper`."""
    x, y = centre(area)
    sg13.via(cell, x, y, 3, upper)
    return x, y


def label(cell, metal, name, area):
    sg13.pin(cell, metal, name, area.left, area.bottom, area.right, area.top)


def draw(layout):
    cell = layout.create_cell("slicer")

    # blocks
    pre_cell, pre = preamp.draw(layout)
    dac_cell, dac = thr_dac.draw(layout)
    sa_cell, sa = sa_latch.draw(layout)
    sr_cell, sr = sr_latch.draw(layout)
    pre_box, dac_box = pre_cell.dbbox(), dac_cell.dbbox()
    sa_box, sr_box = sa_cell.dbbox(), sr_cell.dbbox()

    sg13.place(cell, pre_cell, 0, 0)
    dac_x = -dac_box.center().x
    dac_y = pre_box.bottom - DAC_GAP - dac_box.top
    sg13.place(cell, dac_cell, dac_x, dac_y)
    dac = moved(pya.DCplxTrans(1, 0, False, dac_x, dac_y), dac)

    # The odd phase is the even phase mirrored about the preamp's centre line, so both latches
    # see the same wiring from the preamp outputs.
    latch_x = pre_box.right + LATCH_GAP - sa_box.left
    sr_x = latch_x + sa_box.right + SR_GAP - sr_box.left
    sides = {}
    for phase, mirror in (("e", False), ("o", True)):
        sa_trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, -latch_x if mirror else latch_x, CORE_Y)
        sr_trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, -sr_x if mirror else sr_x, CORE_Y)
        cell.insert(pya.DCellInstArray(sa_cell.cell_index(), sa_trans))
        cell.insert(pya.DCellInstArray(sr_cell.cell_index(), sr_trans))
        sides[phase] = (moved(sa_trans, sa), moved(sr_trans, sr), -1 if mirror else 1)

    # sum lines: preamp and DAC outputs to both latches' inputs
    for pre_port, latch_port in (("outp", "inp"), ("outn", "inn")):
        y = centre(sides["e"][0][latch_port][0])[1]
        ends = [centre(sides[phase][0][latch_port][0])[0] for phase in ("e", "o")]
        sg13.wire(cell, "metal4", [(min(ends), y), (max(ends), y)], SIGNAL)
        for phase in ("e", "o"):
            land(cell, sides[phase][0][latch_port][0])
        for block in (pre, dac):
            x, y_port = centre(block[pre_port][0])
            sg13.wire(cell, "metal3", [(x, y_port), (x, y)], SIGNAL)
            sg13.via(cell, x, y, 3, 4)

    # StrongARM outputs to the SR latch, clocks, trims and decisions
    for phase, clock, outputs in (("e", "ck0", ("qe", "qeb")), ("o", "ck180", ("qo", "qob"))):
        latch, sr, side = sides[phase]
        for latch_port, sr_port in (("outn", "sb"), ("outp", "rb")):
            x1, y1 = centre(latch[latch_port][0])
            x2, y2 = centre(sr[sr_port][0])
            middle = (x1 + x2) / 2 + side * 0.4
            sg13.wire(cell, "metal3", [(x1, y1), (middle, y1), (middle, y2), (x2, y2)], SIGNAL)

        x, y = land(cell, latch["clk"][0])
        edge = x + side * (sr_box.width() + SR_GAP + 2.0)
        sg13.wire(cell, "metal4", [(x, y), (edge, y)], SIGNAL)
        end = pya.DBox(min(edge, edge - side * 0.6), y - 0.3, max(edge, edge - side * 0.6), y + 0.3)
        label(cell, "metal4", clock, end)

        prefix = "te" if phase == "e" else "to"
        for bit in range(6):
            label(cell, "metal3", f"{prefix}{bit}", latch[f"t{bit}"][0])
        for sr_port, name in zip(("q", "qb"), outputs):
            label(cell, "metal3", name, sr[sr_port][0])

    # preamp and DAC ports
    for name in ("inp", "inn"):
        label(cell, "metal3", name, pre[name][0])
    label(cell, "metal3", "ipre", pre["ibias"][0])
    label(cell, "metal3", "idac", dac["ibias"][0])
    for bit in range(8):
        label(cell, "metal3", f"th{bit}", dac[f"b{bit}"][0])

    # supplies
    draw_supplies(cell, pre, dac, sides)
    return cell


def draw_supplies(cell, pre, dac, sides):
    # Metal4 rails at the StrongARMs' own supply taps, across the whole slicer
    rails = {}
    for name in ("vdd", "vss"):
        y = centre(sides["e"][0][name][0])[1]
        xs = [centre(sides[phase][0][name][0])[0] for phase in ("e", "o")]
        xs += [centre(sides[phase][1][name][0])[0] for phase in ("e", "o")]
        x1, x2 = min(xs), max(xs)
        sg13.box(cell, "metal4", x1 - RAIL / 2, y - RAIL / 2, x2 + RAIL / 2, y + RAIL / 2)
        rails[name] = y
        label(cell, "metal4", name, pya.DBox(x1 - RAIL / 2, y - RAIL / 2, x1 + RAIL / 2, y + RAIL / 2))
        for phase in ("e", "o"):
            x, _ = centre(sides[phase][0][name][0])
            sg13.via(cell, x, y, 3, 4, 0.67, 0.67)

    # SR latches: their supply boxes sit on the clock's row, so a Metal3 tongue leaves each
    # box away from the clock and the port boxes before the drop to the rail.
    for phase in ("e", "o"):
        sr = sides[phase][1]
        for name, direction in (("vdd", 1), ("vss", -1)):
            area = sr[name][0]
            y_box = area.top if direction > 0 else area.bottom
            y_tongue = y_box + direction * 2.0
            # Both tongues keep well clear of the sb and rb ports, so the StrongARM's two outputs
            # see the same load; the vdd one takes the side of its box away from sb.
            side = sides[phase][2]
            if name == "vdd":
                left, right = (area.right - 0.6, area.right) if side > 0 else (area.left, area.left + 0.6)
            else:
                left, right = (area.left, area.left + 0.6) if side > 0 else (area.right - 0.6, area.right)
            x = (left + right) / 2
            sg13.box(cell, "metal3", left, min(y_box, y_tongue), right, max(y_box, y_tongue))
            sg13.via(cell, x, y_tongue, 3, 4)
            sg13.wire(cell, "metal4", [(x, y_tongue), (x, rails[name])], SIGNAL * 2)

    # preamp spines
    x, _ = centre(pre["vdd"][0])
    sg13.via(cell, x, rails["vdd"], 3, 4, 0.67, 0.67)
    x, y = centre(pre["vss"][0])
    strap(cell, x, y, rails["vss"])

    # The DAC's vdd tap sits under its right vss corner, so it leaves on Metal4 to a strap of
    # its own in the channel beside the preamp.
    for area in dac["vss"]:
        strap(cell, *centre(area), rails["vss"])
    x, y = centre(dac["vdd"][0])
    channel = pre["vss"][0].right + LATCH_GAP / 2
    sg13.via(cell, x, y, 3, 4)
    sg13.wire(cell, "metal4", [(x, y), (channel, y)], SIGNAL * 2)
    strap(cell, channel, y, rails["vdd"], 4)


def strap(cell, x, y, rail_y, lower=3):
    """Metal5 strap from a supply box (or a Metal4 wire, lower=4) at x, y to the Metal4 rail at rail_y."""
    sg13.via(cell, x, y, lower, 5)
    sg13.wire(cell, "metal5", [(x, y), (x, rail_y)], RAIL)
    sg13.via(cell, x, rail_y, 4, 5, 0.67, 0.67)


if "out" in globals():
    layout = sg13.new_layout()
    draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
