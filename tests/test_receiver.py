import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import decks  # noqa: E402
import pam4  # noqa: E402
import receiver  # noqa: E402


# clock edges

def test_rising_edges_of_a_square_wave():
    t = np.linspace(0, 4e-9, 4001)
    corners = [0.0]
    for period in range(4):
        corners += [period * 1e-9 + 0.48e-9, period * 1e-9 + 0.52e-9, period * 1e-9 + 0.98e-9, period * 1e-9 + 1.02e-9]
    levels = [0.0] + [0.0, 1.2, 1.2, 0.0] * 4
    v = np.interp(t, corners, levels)
    edges = receiver.rising_edges(t, v, 0.6)
    assert edges == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=2e-12)
    falling = receiver.rising_edges(t, -v, -0.6)
    assert falling == pytest.approx([1e-9, 2e-9, 3e-9], abs=2e-12)


# trip point of a ramp

def test_trip_point_is_the_midpoint_of_the_flip():
    seen = np.arange(-10, 11) * 1e-3
    decided = (seen > 2.5e-3).astype(int)
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(2.5e-3)
    decided = (seen > -4.5e-3).astype(int)
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(-4.5e-3)


def _refused_decisions():
    seen = np.arange(-10, 11) * 1e-3
    flip = (seen > 0).astype(int)
    late_zero = flip.copy()
    late_zero[18] = 0                    # eight decisions past the flip, beyond any dither
    garbled = flip.copy()
    garbled[3] = 2
    return {
        "never flips, all 1": (seen, np.ones(seen.size, dtype=int)),
        "never flips, all 0": (seen, np.zeros(seen.size, dtype=int)),
        "late zero": (seen, late_zero),
        "not a logic level": (seen, garbled),
        "one decision short": (seen, flip[:-1]),
    }


@pytest.mark.parametrize("case", sorted(_refused_decisions()))
def test_trip_point_refuses(case):
    seen, decided = _refused_decisions()[case]
    with pytest.raises(SystemExit):
        receiver.trip_point(seen, decided, "x")


def test_trip_point_of_a_dithering_flip_is_its_centre():
    seen = np.arange(-10, 11) * 1e-3
    decided = (seen > 2.5e-3).astype(int)
    decided[15] = 0                      # 1 1 0 1 after the flip at 2.5 mV: one contradiction
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(2.5e-3)
    decided = (seen > 2.5e-3).astype(int)
    decided[11] = 1                      # 0 1 0 1: two equal splits, at 0.5 and 2.5 mV
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(1.5e-3)
    decided = (seen > -2.5e-3).astype(int)
    decided[10] = 0                      # the same dither below zero keeps its sign
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(-2.5e-3)


def test_trip_point_passes_over_an_undecided_latch_at_its_flip():
    seen = np.arange(-10, 11) * 1e-3
    decided = (seen > 2.5e-3).astype(int)
    decided[13] = receiver.measure.UNDECIDED   # 0 U 1 at 2 to 4 mV: the trip point is the undecided input
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(3e-3)
    decided = (seen > -4.5e-3).astype(int)
    decided[5] = receiver.measure.UNDECIDED    # the last 0, at -5 mV, left undecided
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(-5e-3)
    decided[6] = receiver.measure.UNDECIDED    # and the first 1 as well
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(-4.5e-3)


def test_trip_point_of_an_undecided_latch_is_its_input():
    seen = np.array([0.30, 1.32, 2.35, 3.37, 4.40, 5.43, 6.45]) * 1e-3
    decided = np.array([0, 0, 0, receiver.measure.UNDECIDED, 0, 1, 1])
    # the 0 after the undecided decision puts the split at 4.91 mV
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(3.37e-3)
    decided = np.array([0, 0, 0, 0, 1, 1, 1])
    assert receiver.trip_point(seen, decided, "x") == pytest.approx(3.885e-3)


def _refused_undecided():
    seen = np.arange(-10, 11) * 1e-3
    flip = (seen > 0).astype(int)
    far = flip.copy()
    far[17] = receiver.measure.UNDECIDED       # 7 mV past the flip
    many = flip.copy()
    many[9:12] = receiver.measure.UNDECIDED    # three at the flip
    alone = np.full(seen.size, receiver.measure.UNDECIDED)
    alone[:9] = 0                              # never a 1
    return {"far from the flip": (seen, far), "too many": (seen, many), "no 1 at all": (seen, alone)}


@pytest.mark.parametrize("case", sorted(_refused_undecided()))
def test_trip_point_refuses_undecided_latches(case):
    seen, decided = _refused_undecided()[case]
    with pytest.raises(SystemExit):
        receiver.trip_point(seen, decided, "x")


class Stop(Exception):
    pass


def test_ramp_deck_drives_the_pads_without_the_channel(tmp_path, monkeypatch):
    decks_seen = []

    def caught(corner, name, text):
        decks_seen.append(text)
        raise Stop

    monkeypatch.setattr(receiver, "simulate", caught)
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    corner = SimpleNamespace(name="typical", vdd=1.2, vcm=0.6, header=header, netlist=netlist, folder=tmp_path)
    with pytest.raises(Stop):
        receiver.latch_trip_points(corner, receiver.zero_ports(), "offsets")
    lines = decks_seen[0].splitlines()
    assert not any(line.startswith("xchannel") for line in lines)
    assert "rtxp txp padp 50" in lines and "rtxn txn padn 50" in lines
    assert any(line.startswith("tran ") and float(line.split()[2]) == pytest.approx(23.5e-9) for line in lines)


# where the compared symbols start

def test_first_symbol_finds_the_sent_index():
    sent = pam4.prbs7_symbols(184)
    assert receiver.first_symbol(sent, 23) == 23
    assert receiver.first_symbol(list(sent), 0) == 0


def test_first_symbol_fails_on_a_stream_without_that_phase():
    sent = pam4.prbs7_symbols(184)
    sent[60] = -sent[60]
    with pytest.raises(SystemExit):
        receiver.first_symbol(sent[:150], 40)


# port bits of the trained codes

def trained_ports():
    ports = receiver.zero_ports()
    ports.update(trim_hi_e="111111", trim_mid_o="000001", thr_hi="00110101", thr_lo="11001110")
    return ports


class FakeCorner:
    vdd = 1.2


def test_port_sources_drive_each_bit_as_the_port_holds_it():
    lines = receiver.port_sources(FakeCorner, trained_ports(), obs="01")
    drive = {line.split()[0]: float(line.split()[-1]) for line in lines}
    # thr_lo = 1100 1110 is -50: bits 1, 2, 3, 6 and 7 high, bit 0 low
    assert [drive[f"vthr_lo{index}"] for index in range(8)] == [0, 1.2, 1.2, 1.2, 0, 0, 1.2, 1.2]
    assert [drive[f"vtrim_mid_o{index}"] for index in range(6)] == [1.2, 0, 0, 0, 0, 0]
    assert all(drive[f"vtrim_hi_e{index}"] == 1.2 for index in range(6))
    assert (drive["vobs0"], drive["vobs1"]) == (1.2, 0)
    assert len(lines) == 6 * 6 + 3 * 8 + 2


@pytest.mark.parametrize("name, value", [("thr_mid", "0101010"), ("trim_lo_o", "0000002"), ("thr_hi", "x0110101")])
def test_port_sources_refuse_garbled_bits(name, value):
    ports = trained_ports()
    ports[name] = value
    with pytest.raises(ValueError):
        receiver.port_sources(FakeCorner, ports)


def test_port_sources_refuse_a_missing_port():
    ports = trained_ports()
    del ports["trim_lo_e"]
    with pytest.raises(ValueError):
        receiver.port_sources(FakeCorner, ports)


def test_twos_complement_for_printing():
    assert receiver.twos_complement("11001110") == -50
    assert receiver.twos_complement("00110101") == 53
    assert receiver.twos_complement("100000") == -32
    assert receiver.twos_complement("011111") == 31


# what the training harness printed

HARNESS = """\
- model/train_top.sv:1: Verilog $finish
train_us = 84.512
train_fail_code = 0
code trim_hi_e = 111111
code trim_hi_o = 000000
code trim_mid_e = 000010
code trim_mid_o = 000001
code trim_lo_e = 111110
code trim_lo_o = 000000
code thr_hi = 00110101
code thr_mid = 00000000
code thr_lo = 11001110
model_eye_height_mv = 66.1
model_eye_width_ui = 0.61
model_margin_1e12_mv = 12.5
model_noise_rms_mv = 0.8
model_jitter_rms_ps = 1.5
model_sampling_margin_hi_mv = 30.2
model_sampling_margin_mid_mv = 35.0
model_sampling_margin_lo_mv = 28.7
"""


def test_read_training_takes_figures_and_bits():
    figures, ports = receiver.read_training(HARNESS)
    assert figures["train_us"] == pytest.approx(84.512)
    assert figures["model_sampling_margin_lo_mv"] == pytest.approx(28.7)
    assert ports["thr_lo"] == "11001110"
    assert ports["trim_hi_e"] == "111111"


@pytest.mark.parametrize("broken", [
    HARNESS.replace("code thr_mid = 00000000\n", ""),
    HARNESS.replace("train_us = 84.512\n", ""),
    HARNESS.replace("= 00110101", "= 0011010"),
    HARNESS.replace("model_eye_height_mv = 66.1", "model_eye_height_mv = nan"),
    HARNESS.replace("model_margin_1e12_mv = 12.5", "model_margin_1e12_mv = twelve"),
    "",
])
def test_read_training_refuses_missing_or_garbled_lines(broken):
    with pytest.raises(ValueError):
        receiver.read_training(broken)


# seeded offsets

def test_seeded_offsets_repeat_and_scale_with_sigma():
    first = receiver.seeded_offsets(4e-3)
    assert first == receiver.seeded_offsets(4e-3)
    assert np.allclose(receiver.seeded_offsets(8e-3), 2 * np.array(first))
    assert len(first) == 6
    with pytest.raises(SystemExit):
        receiver.seeded_offsets(float("nan"))


# trims' reach against the slicer's offset

def reach_table(gain_at_vcm=2.0, sigma=10e-3):
    """A parameter table whose trims reach 80 mV down and 60 mV up at the latch, gain 1 at 0.2 V and 3 at 1.0 V."""
    trims = list(np.linspace(-80e-3, 0.0, 33)[:-1]) + list(np.linspace(0.0, 60e-3, 32))
    table = {"vcm": 0.2 + 0.4 * (gain_at_vcm - 1.0), "preamp_cm": [0.2, 1.0], "preamp_gain": [1.0, 3.0],
             "offset_sigma": sigma}
    return table | {f"trim_{slicer}_{phase}": list(trims) for slicer, phase in receiver.LATCHES}


def test_trim_reach_sigma_known_answer():
    # 60 mV over a gain of 2 at 0.6 V is 30 mV at the preamp inputs, less 5.5 mV, over 10 mV
    expected = (30e-3 - receiver.slicer_offset.SYSTEMATIC) / 10e-3
    assert receiver.trim_reach_sigma(reach_table()) == pytest.approx(expected)
    assert receiver.trim_reach_sigma(reach_table(sigma=20e-3)) == pytest.approx(expected / 2)
    assert receiver.trim_reach_sigma(reach_table(gain_at_vcm=1.0)) == pytest.approx(
        (60e-3 - receiver.slicer_offset.SYSTEMATIC) / 10e-3)


def test_trim_reach_sigma_takes_the_worst_latch():
    table = reach_table()
    table["trim_lo_o"] = [2 * value for value in table["trim_lo_o"]]
    table["trim_hi_e"] = [value / 2 for value in table["trim_hi_e"]]
    assert receiver.trim_reach_sigma(table) == pytest.approx((15e-3 - receiver.slicer_offset.SYSTEMATIC) / 10e-3)


@pytest.mark.parametrize("key, value", [("trim_mid_o", None), ("offset_sigma", None), ("preamp_gain", None),
                                        ("offset_sigma", float("nan")), ("trim_hi_e", [0.0] * 63 + [float("nan")]),
                                        ("preamp_gain", [-1.0, -3.0])])
def test_trim_reach_sigma_refuses_a_missing_or_garbled_table(key, value):
    table = reach_table()
    if value is None:
        del table[key]
    else:
        table[key] = value
    with pytest.raises(SystemExit):
        receiver.trim_reach_sigma(table)


# eyes at the latch inputs

def margin_case():
    """Preamp outputs that follow the sent levels, read at edges 400 ps into each symbol."""
    sent = pam4.prbs7_symbols(60)
    origin, ui = 4.3e-9, pam4.UI
    edges = origin + np.arange(sent.size) * ui + 0.4e-9
    differences = {slicer: 0.02 * (sent - receiver.SLICER_LEVEL[slicer]) for slicer in receiver.SLICERS}
    return edges, differences, sent, origin, ui


def eyes_of(edges, differences, sent, origin, ui):
    return receiver.latch_eyes(edges, differences, sent, origin, ui, np.arange(10, 50))


def test_latch_eyes_of_clean_outputs():
    edges, differences, sent, origin, ui = margin_case()
    eyes, shift, count = eyes_of(edges, differences, sent, origin, ui)
    assert shift == 0 and count == 40
    for slicer in receiver.SLICERS:
        # a symbol one level from the threshold on each side, 0.02 V each
        assert eyes[slicer].height == pytest.approx(0.04)
        assert eyes[slicer].margin == pytest.approx(0.02)
        assert eyes[slicer].centre == pytest.approx(0, abs=1e-12)


def test_latch_eyes_scale_and_move_with_the_outputs():
    edges, differences, sent, origin, ui = margin_case()
    differences["hi"] = 2 * differences["hi"]
    differences["lo"] = differences["lo"] + 0.007     # threshold 7 mV under the eye's centre
    eyes, _, _ = eyes_of(edges, differences, sent, origin, ui)
    assert eyes["hi"].height == pytest.approx(0.08)
    assert eyes["hi"].margin == pytest.approx(0.04)
    assert eyes["lo"].height == pytest.approx(0.04)
    assert eyes["lo"].centre == pytest.approx(0.007)
    assert eyes["lo"].margin == pytest.approx(0.013)
    assert eyes["mid"].height == pytest.approx(0.04)


def test_latch_eyes_of_swapped_outputs_are_closed():
    edges, differences, sent, origin, ui = margin_case()
    differences["lo"] = -differences["lo"]
    eyes, _, _ = eyes_of(edges, differences, sent, origin, ui)
    # the worst 1 is a +3 at -0.1 V, the worst 0 a -3 at +0.02 V
    assert eyes["lo"].height == pytest.approx(-0.12)
    assert eyes["lo"].margin == pytest.approx(-0.1)
    assert eyes["lo"].centre == pytest.approx(-0.04)
    assert eyes["hi"].height == pytest.approx(0.04)


def test_latch_eyes_show_a_wrong_sign_as_negative():
    edges, differences, sent, origin, ui = margin_case()
    index = 10 + int(np.flatnonzero(sent[10:50] == 3)[0])
    differences["hi"] = differences["hi"].copy()
    differences["hi"][index] = -0.005                  # a +3 read below the hi threshold
    eyes, _, _ = eyes_of(edges, differences, sent, origin, ui)
    assert eyes["hi"].margin == pytest.approx(-0.005)
    assert eyes["hi"].height == pytest.approx(0.015)
    assert eyes["hi"].centre == pytest.approx(-0.0125)
    assert eyes["mid"].margin == pytest.approx(0.02)


@pytest.mark.parametrize("order", ["early", "late"])
def test_latch_eyes_pick_the_worst_in_either_order(order):
    edges, differences, sent, origin, ui = margin_case()
    tops = 10 + np.flatnonzero(sent[10:50] == 3)
    ones = 10 + np.flatnonzero(sent[10:50] == 1)
    first, second = (tops[0], tops[-1]) if order == "early" else (tops[-1], tops[0])
    low, high = (ones[0], ones[-1]) if order == "early" else (ones[-1], ones[0])
    differences["hi"] = differences["hi"].copy()
    differences["hi"][first] = 0.011                   # the worst 1, the other one a little better
    differences["hi"][second] = 0.015
    differences["hi"][low] = -0.004                    # the worst 0, the other one a little better
    differences["hi"][high] = -0.009
    eyes, _, _ = eyes_of(edges, differences, sent, origin, ui)
    assert eyes["hi"].height == pytest.approx(0.015)
    assert eyes["hi"].margin == pytest.approx(0.004)
    assert eyes["hi"].centre == pytest.approx(0.0035)


def test_latch_eyes_find_the_symbol_after_a_late_preamp():
    edges, differences, sent, origin, ui = margin_case()
    late = edges + ui                                   # the same decisions one symbol later
    eyes, shift, _ = eyes_of(late, differences, sent, origin, ui)
    assert shift == -1
    assert eyes["mid"].height == pytest.approx(0.04)


def test_latch_eyes_refuse_mismatched_lengths():
    edges, differences, sent, origin, ui = margin_case()
    differences["lo"] = differences["lo"][:-1]
    with pytest.raises(ValueError):
        eyes_of(edges, differences, sent, origin, ui)


def test_latch_eyes_refuse_garbled_or_empty_input():
    edges, differences, sent, origin, ui = margin_case()
    garbled = dict(differences, mid=differences["mid"].copy())
    garbled["mid"][20] = np.nan
    with pytest.raises(ValueError):
        eyes_of(edges, garbled, sent, origin, ui)
    with pytest.raises(ValueError):
        eyes_of(np.array([]), {slicer: np.array([]) for slicer in receiver.SLICERS}, sent, origin, ui)
    wrong = sent.copy()
    wrong[12] = 2
    with pytest.raises(ValueError):
        eyes_of(edges, differences, wrong, origin, ui)
    # no +3 among the compared symbols leaves the hi slicer no 1 to decide
    flat = np.where(sent == 3, 1, sent)
    flat_differences = {slicer: 0.02 * (flat - receiver.SLICER_LEVEL[slicer]) for slicer in receiver.SLICERS}
    with pytest.raises(ValueError):
        eyes_of(edges, flat_differences, flat, origin, ui)


# reach of a threshold DAC

def test_dac_reach_leaves_out_codes_at_the_servo_rail():
    transfer = 0.002 * np.arange(-128, 128) + 0.001
    transfer[:20] = -0.4                  # codes -128 to -109 never balanced
    transfer[-5:] = 0.4                   # codes 123 to 127 neither
    (top, top_volts), (bottom, bottom_volts) = receiver.dac_reach(transfer)
    assert (top, bottom) == (122, -108)
    assert top_volts == pytest.approx(0.244)
    assert bottom_volts == pytest.approx(-0.216)


def test_dac_reach_refuses_a_short_or_dead_table():
    with pytest.raises(ValueError):
        receiver.dac_reach(np.zeros(255))
    with pytest.raises(ValueError):
        receiver.dac_reach(np.full(256, 0.4))


# deck includes

def deck_includes(tmp_path, netlist_text):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    corner = SimpleNamespace(header=header, netlist=netlist)
    text = decks.deck(corner, "includes", [], None)
    return [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]


def test_deck_takes_the_slicer_from_its_schematic_when_it_is_not_drawn(tmp_path):
    includes = deck_includes(tmp_path, ".subckt preamp inp inn outp outn ibias vdd vss\n.ends preamp\n")
    assert str(decks.ROOT / "ip/slicer.sp") in includes
    assert str(decks.ROOT / "ip/pam4rx_front.sp") in includes


def test_deck_leaves_out_the_schematic_of_an_extracted_slicer(tmp_path):
    includes = deck_includes(tmp_path, "* extracted\n.SUBCKT slicer inp inn\nx1 a b c d sg13_lv_nmos\n.ends\n")
    assert str(decks.ROOT / "ip/slicer.sp") not in includes
    assert str(decks.ROOT / "ip/pam4rx_front.sp") in includes
    assert includes[:2] == [str(tmp_path / "header.sp"), str(tmp_path / "cells.sp")]


def test_deck_refuses_a_missing_netlist(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.sp", netlist=tmp_path / "none.sp")
    with pytest.raises(FileNotFoundError):
        decks.deck(corner, "includes", [], None)


# ground meters

PAIR = """
.subckt source out vdd vss
rup vdd out 2k
rdown out vss 8k
.ends source
.subckt sink in vdd vss
rdown in vss 4k
.ends sink
.subckt pair vdd vss
xsource middle vdd vss source
xsink middle vdd vss sink
cwire middle vss 1f
.ends pair
"""


def test_meters_book_a_current_to_the_block_that_sinks_it(tmp_path):
    metered = decks.meter_grounds(PAIR, "pair", {"xsource": "source", "xsink": "sink"})
    assert "cwire middle vss 1f" in metered
    deck = "\n".join(["* ground meters", PAIR, metered.replace(".subckt pair", ".subckt pair_metered"),
                      "vdd vdd 0 1.2", "xpair vdd 0 pair_metered", ".control", "op",
                      "print i(v.xpair.vmeter_source) i(v.xpair.vmeter_sink) i(vdd)", ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "pair.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout)}
    middle = 1.2 * (1 / 2e3) / (1 / 2e3 + 1 / 8e3 + 1 / 4e3)
    assert printed["i(v.xpair.vmeter_source)"] == pytest.approx(middle / 8e3, rel=1e-6)
    assert printed["i(v.xpair.vmeter_sink)"] == pytest.approx(middle / 4e3, rel=1e-6)
    assert -printed["i(vdd)"] == pytest.approx(middle / 8e3 + middle / 4e3, rel=1e-6)


def slicer_groups():
    known = decks.net_groups((decks.ROOT / "ip/slicer.sp").read_text(), "slicer", decks.METERED["slicer"])
    return decks.METERED["slicer"], known


FLAT = [
    "X1 xpre_tail inp vss vss sg13_lv_nmos w=1u l=1u",
    "X2 net_1 xthr_vcas vss vss sg13_lv_nmos w=1u l=1u",
    "X3 net_1 net_2 vss rhigh l=1u w=1u",
    "X4 sump ck0 xsae_tail vss sg13_lv_nmos w=1u l=1u",
    "X5 vss vss vss vss sg13_lv_nmos w=1u l=1u",
    "X6 xpre_out xpre_bias vdd vdd sg13_lv_pmos w=1u l=1u",
    "C1 sump vss 1f",
]


def test_a_flat_netlist_is_grouped_by_its_net_names():
    groups, known = slicer_groups()
    assert known["sump"] is None and known["ck0"] == "latches" and known["th3"] == "dacs"
    assigned = decks.ground_groups(FLAT, groups, known)
    assert assigned == {"x1": "preamps", "x2": "dacs", "x3": "dacs", "x4": "latches"}


@pytest.mark.parametrize("body", [
    FLAT + ["X7 sump sumn vss vss sg13_lv_nmos w=1u l=1u"],
    FLAT + ["X7 xpre_a xthr_b vss vss sg13_lv_nmos w=1u l=1u"],
    [line for line in FLAT if not line.startswith("X4 ")],
    FLAT + ["E1 a vss b vss 1"],
], ids=["shared nets alone", "two groups", "a group with nothing on ground", "unknown element"])
def test_a_flat_netlist_refuses_a_device_it_cannot_group(body):
    groups, known = slicer_groups()
    with pytest.raises(ValueError):
        decks.ground_groups(body, groups, known)


def test_meters_cover_every_group_once():
    found = decks.meters()
    assert list(found) == list(decks.ENERGY_GROUPS)
    every = [name for names in found.values() for name in names]
    assert len(every) == len(set(every))
    for group in ("preamps", "latches", "dacs"):
        assert found[group] == [f"i(v.xafe.xfront.xslice_{slicer}.vmeter_{group})" for slicer in decks.SLICERS]
    assert len(found["decoders_demultiplexers"]) == 2


def test_metered_deck_holds_the_receiver_with_its_grounds_split(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt preamp inp inn outp outn ibias vdd vss\n.ends preamp\n")
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    text = decks.deck(SimpleNamespace(header=header, netlist=netlist), "metered", [], None, metered=True)
    includes = [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]
    assert str(decks.ROOT / "ip/pam4rx_front.sp") not in includes
    assert str(decks.ROOT / "ip/slicer.sp") in includes
    lines = text.splitlines()
    assert "xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd vss_bias bias" in lines
    assert "xthr sump sumn th0 th1 th2 th3 th4 th5 th6 th7 idac vdd vss_dacs thr_dac" in lines
    assert sum(line.startswith("xslice_") and line.endswith(" vdd vss slicer_metered") for line in lines) == 3
    for group in ("preamps", "latches", "dacs", "bias", "clock_buffers", "divider"):
        assert f"vmeter_{group} vss_{group} vss 0" in lines
