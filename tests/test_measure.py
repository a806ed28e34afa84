"""Known-answer tests of the lane's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
import pam4  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = pam4.UI
EDGE = 40e-12
T_FIRST = 1e-9
DELAY = 1.237e-9
NAMES = ["v(a)", "v(b)", "i(v1)"]


# synthetic lane waveform

def sent_symbols(periods=3):
    return pam4.prbs7_symbols(periods * pam4.PERIOD)


def symbol_values(sent, voltages, isi):
    """Held value of each symbol: its own level's voltage plus isi times the previous level."""
    previous = np.concatenate(([0], sent[:-1]))
    return np.array([voltages[level] for level in sent]) + isi * previous


def lane_waveform(sent, voltages, isi=0.0, edge=EDGE, delay=DELAY):
    """Piecewise-linear waveform with linear edges centred on the delayed symbol boundaries."""
    values = symbol_values(sent, voltages, isi)
    boundaries = T_FIRST + delay + np.arange(sent.size) * UI
    t = [0.0]
    v = [0.0]
    for boundary, before, after in zip(boundaries, np.concatenate(([0.0], values[:-1])), values):
        t += [boundary - edge / 2, boundary + edge / 2]
        v += [before, after]
    t.append(boundaries[-1] + UI + 0.1e-9)
    v.append(values[-1])
    return np.array(t), np.array(v)


def expected_width(voltages, isi, low, high, threshold, edge=EDGE, step=1e-12):
    """Open span of one eye worked out from the crossings of every three-symbol pattern."""
    enter, leave = -edge / 2, UI + edge / 2
    for before in measure.LEVELS:
        for previous in measure.LEVELS:
            for current in measure.LEVELS:
                start = voltages[previous] + isi * before
                end = voltages[current] + isi * previous
                if (start - threshold) * (end - threshold) >= 0:
                    continue
                crossing = -edge / 2 + edge * (threshold - start) / (end - start)
                if current in (low, high):
                    enter = max(enter, crossing)
                if previous in (low, high):
                    leave = min(leave, UI + crossing)
    phases = np.arange(-UI, 2 * UI, step)
    return np.count_nonzero((phases > enter + 1e-15) & (phases < leave - 1e-15)) * step / UI


VOLTAGES = {-3: -0.150, -1: -0.060, 1: 0.040, 3: 0.150}
ISI = 0.005


# read_wrdata

def test_wrdata_known_rc_answers():
    t, waves = measure.read_wrdata(CASES / "wrdata_rc.txt", NAMES)
    assert t.size == 67 and list(waves) == NAMES

    # source ramps 0 to 1 V in 1 ns into 1 kohm and 1 pF, so v(b) = 1/e at 1 ns
    assert np.interp(0.5e-9, t, waves["v(a)"]) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(1e-9, t, waves["v(b)"]) == pytest.approx(np.exp(-1), abs=1e-3)
    assert waves["i(v1)"] == pytest.approx(-(waves["v(a)"] - waves["v(b)"]) / 1e3, abs=1e-9)


def test_wrdata_names_are_case_blind():
    _, waves = measure.read_wrdata(CASES / "wrdata_rc.txt", ["V(a)", "v(B)", "I(v1)"])
    assert waves["v(B)"][-1] == pytest.approx(0.201062556)


def garble(tmp_path, edit):
    lines = (CASES / "wrdata_rc.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1],
    lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("e-03", "e-O3", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    lambda lines: lines[:5] + [lines[5]] + lines[5:],
    lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0] + " nan"] + lines[6:],
    lambda lines: [line.replace("v(b)", "v(c)") for line in lines],
    lambda lines: lines[1:],
], ids=["header only", "short line", "not a number", "time reversed", "time repeated", "nan",
        "wrong name", "no header"])
def test_wrdata_garbled_fails(tmp_path, edit):
    with pytest.raises(ValueError):
        measure.read_wrdata(garble(tmp_path, edit), NAMES)


def test_wrdata_wrong_order_or_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc.txt", ["v(b)", "v(a)", "i(v1)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc.txt", ["v(a)", "v(b)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", NAMES)


def test_wrdata_without_singlescale_fails(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" time v(a) time v(b)\n 0 0 0 0\n 1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


# sample_logic

def test_logic_levels_on_edges():
    t = np.array([0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9])
    v = np.array([0, 0, 1.2, 1.2, 0, 0])
    assert list(measure.sample_logic(t, v, [0.5e-9, 1.5e-9, 2.5e-9, 3e-9], 1.2)) == [0, 1, 0, 0]

    # 30 % and 70 % of vdd are the last decided points
    assert list(measure.sample_logic(t, v, [1.03e-9, 1.07e-9], 1.2)) == [0, 1]
    with pytest.raises(ValueError):
        measure.sample_logic(t, v, [1.04e-9], 1.2)
    with pytest.raises(ValueError):
        measure.sample_logic(t, v, [2.05e-9], 1.2)


def test_logic_reads_an_undecided_level_when_asked():
    t = np.array([0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9])
    v = np.array([0, 0, 1.2, 1.2, 0, 0])
    levels = measure.sample_logic(t, v, [0.5e-9, 1.04e-9, 1.5e-9, 2.05e-9, 2.5e-9], 1.2, undecided_ok=True)
    assert list(levels) == [0, measure.UNDECIDED, 1, measure.UNDECIDED, 0]
    assert list(measure.sample_logic(t, v, [1.03e-9, 1.07e-9], 1.2, undecided_ok=True)) == [0, 1]
    with pytest.raises(ValueError):
        measure.sample_logic(t, v, [3.1e-9], 1.2, undecided_ok=True)


def test_logic_follows_vdd():
    t = np.array([0, 1e-9])
    v = np.array([0.5, 0.5])
    assert list(measure.sample_logic(t, v, [0.5e-9], 0.6)) == [1]
    assert list(measure.sample_logic(t, v, [0.5e-9], 1.8)) == [0]
    with pytest.raises(ValueError):
        measure.sample_logic(t, v, [0.5e-9], 1.2)


def test_logic_bad_input_fails():
    t = np.array([0, 1e-9, 2e-9])
    v = np.array([0, 1.2, 1.2])
    with pytest.raises(ValueError):
        measure.sample_logic(t, v, [2.1e-9], 1.2)
    with pytest.raises(ValueError):
        measure.sample_logic(t, v, [-1e-12], 1.2)
    with pytest.raises(ValueError):
        measure.sample_logic(t, np.array([0, np.nan, 1.2]), [1.5e-9], 1.2)
    with pytest.raises(ValueError):
        measure.sample_logic(t[::-1], v, [1.5e-9], 1.2)


# symbols_from_outputs

def test_one_plus_three_at_word_position_five():
    window = np.zeros((1, 16), dtype=int)
    window[0, 10] = 1
    levels = measure.symbols_from_outputs(window)
    assert list(levels) == [-3, -3, -3, -3, -3, 3, -3, -3]

    # the lsb alone at data[11] is a -1, not a +3
    window = np.zeros((1, 16), dtype=int)
    window[0, 11] = 1
    assert list(measure.symbols_from_outputs(window)) == [-3, -3, -3, -3, -3, -1, -3, -3]


def test_windows_stay_in_time_order():
    bits = pam4.prbs7(2 * 8 * pam4.PERIOD)
    levels = measure.symbols_from_outputs(bits.reshape(-1, 16))
    assert np.array_equal(levels, pam4.prbs7_symbols(8 * pam4.PERIOD))


@pytest.mark.parametrize("bits", [
    np.zeros(16), np.zeros((2, 15)), np.zeros((2, 17)), np.zeros((1, 2, 16)),
    np.full((1, 16), 2), np.full((1, 16), 0.5), np.full((1, 16), -1),
])
def test_outputs_garbled_fail(bits):
    with pytest.raises(ValueError):
        measure.symbols_from_outputs(bits)


# align

def test_align_clean_offset():
    period = measure.PRBS7_PERIOD
    received = np.roll(period, -37)
    received = np.concatenate((received, received[:30]))
    result = measure.align(received)
    assert (result.offset, result.symbol_errors, result.bit_errors) == (37, 0, 0)
    assert (result.symbols_compared, result.bits_compared) == (127, 254)


def test_align_counts_planted_errors():
    period = measure.PRBS7_PERIOD
    received = np.roll(period, -90)
    received = np.concatenate((received, received[:40]))

    # Gray 00 to 10 and 01 to 11 flip one bit, 00 to 11 flips two
    minus_three = np.flatnonzero(received[:127] == -3)
    minus_one = np.flatnonzero(received[:127] == -1)
    received[minus_three[0]] = 3
    received[minus_one[5]] = 1
    received[minus_three[-1]] = 1

    # an error beyond the compared window must not count
    received[140] = -received[140]

    result = measure.align(received)
    assert (result.offset, result.symbol_errors, result.bit_errors) == (90, 3, 4)


def test_align_shorter_count():
    received = np.roll(measure.PRBS7_PERIOD, -5)[:60]
    result = measure.align(received, count=60)
    assert (result.offset, result.symbol_errors) == (5, 0)
    assert (result.symbols_compared, result.bits_compared) == (60, 120)


def test_align_bad_input_fails():
    with pytest.raises(ValueError):
        measure.align(measure.PRBS7_PERIOD[:126])
    received = measure.PRBS7_PERIOD.copy()
    received[7] = 0
    with pytest.raises(ValueError):
        measure.align(received)
    with pytest.raises(ValueError):
        measure.align(np.full(127, 2))


# eye

@pytest.fixture(scope="module")
def lane_eye():
    sent = sent_symbols()
    t, v = lane_waveform(sent, VOLTAGES, ISI)
    return sent, t, v, measure.eye(t, v, sent, T_FIRST)


def test_eye_heights_and_thresholds(lane_eye):
    result = lane_eye[3]

    # each eye loses 6 times the ISI term, the threshold sits between the level voltages
    assert result.heights == pytest.approx([0.090 - 6 * ISI, 0.100 - 6 * ISI, 0.110 - 6 * ISI], abs=1e-6)
    assert result.thresholds == pytest.approx([-0.105, -0.010, 0.095], abs=1e-6)
    assert result.smallest_height == pytest.approx(0.060, abs=1e-6)


def test_eye_delay_phase_and_width(lane_eye):
    result = lane_eye[3]
    assert result.delay == pytest.approx(DELAY, abs=0.6e-12)
    assert result.phases == pytest.approx([UI / 2] * 3, abs=1.1e-12)

    for index, (low, high) in enumerate(measure.EYE_GROUPS):
        width = expected_width(VOLTAGES, ISI, low, high, result.thresholds[index])
        assert result.widths[index] == pytest.approx(width, abs=0.005)
    assert 0.9 < result.smallest_width < 0.97


def test_eye_slow_edges_give_known_widths():
    sent = sent_symbols()
    edge = 200e-12
    t, v = lane_waveform(sent, VOLTAGES, ISI, edge=edge)
    result = measure.eye(t, v, sent, T_FIRST)
    assert result.heights == pytest.approx([0.060, 0.070, 0.080], abs=1e-6)
    widths = [expected_width(VOLTAGES, ISI, low, high, threshold, edge=edge)
              for (low, high), threshold in zip(measure.EYE_GROUPS, result.thresholds)]
    assert result.widths == pytest.approx(widths, abs=0.005)
    assert max(widths) < 0.75


def test_eye_ignores_skipped_symbols(lane_eye):
    sent, t, v, clean = lane_eye
    garbage = v.copy()
    garbage[(t > 1.5e-9) & (t < T_FIRST + DELAY + 19 * UI)] = 0.5
    result = measure.eye(t, garbage, sent, T_FIRST)
    assert result.heights == pytest.approx(clean.heights, abs=1e-9)
    assert result.widths == pytest.approx(clean.widths, abs=1e-9)

    # the same damage to one folded -3 symbol puts it above every threshold, so all three close
    symbol = 20 + np.flatnonzero(sent[20:] == -3)[0]
    start = T_FIRST + DELAY + symbol * UI
    garbage[(t > start) & (t < start + UI)] = 0.5
    result = measure.eye(t, garbage, sent, T_FIRST)
    assert np.all(result.heights < 0)


def test_eye_drops_a_symbol_cut_by_the_record_end(lane_eye):
    sent, t, v, clean = lane_eye

    # end the record halfway up a -3 to +3 edge, so the +3 symbol is only partly inside
    symbol = 300 + np.flatnonzero((sent[300:] == 3) & (sent[299:-1] == -3))[0]
    boundary = T_FIRST + DELAY + symbol * UI
    keep = t < boundary
    t_cut = np.append(t[keep], boundary)
    v_cut = np.append(v[keep], np.interp(boundary, t, v))
    result = measure.eye(t_cut, v_cut, sent, T_FIRST)
    assert result.symbols[-1] == symbol - 1
    assert result.heights == pytest.approx(clean.heights, abs=1e-9)


def test_eye_inverted_waveform_is_closed(lane_eye):
    sent, t, v, _ = lane_eye
    inverted = measure.eye(t, -v, sent, T_FIRST)
    assert np.all(inverted.heights < 0)
    assert np.all(inverted.widths == 0)


def test_eye_refuses_a_delay_at_the_search_limit(lane_eye):
    sent, t, v, clean = lane_eye
    with pytest.raises(ValueError, match="search limit"):
        measure.eye(t, v, sent, T_FIRST, max_delay=1.0e-9)


def test_eye_width_runs_across_the_ui_boundary(lane_eye, monkeypatch):
    sent, t, v, clean = lane_eye

    # A fold 1.0 ns after the start leaves the flat part of each symbol from 257 ps to the
    # end of its UI, so the width must follow the traces into the next UI.
    monkeypatch.setattr(measure, "_path_delay", lambda *arguments: 1.0e-9)
    result = measure.eye(t, v, sent, T_FIRST)
    assert result.delay == pytest.approx(1.0e-9, abs=1e-15)
    flat_start = DELAY - 1.0e-9 + EDGE / 2
    assert result.phases == pytest.approx([(flat_start + UI - 1e-12) / 2] * 3, abs=1.1e-12)
    assert result.heights == pytest.approx(clean.heights, abs=1e-9)
    assert result.widths == pytest.approx(clean.widths, abs=0.003)


@pytest.mark.parametrize("smallest", [0, 1, 2])
def test_eye_picks_each_smallest(smallest):
    gaps = [0.100, 0.100, 0.100]
    gaps[smallest] = 0.050
    voltages = {-3: -0.150}
    for level, gap in zip((-1, 1, 3), gaps):
        voltages[level] = voltages[level - 2] + gap
    sent = sent_symbols()
    t, v = lane_waveform(sent, voltages, ISI, edge=150e-12)
    result = measure.eye(t, v, sent, T_FIRST)

    assert result.heights[smallest] == pytest.approx(0.050 - 6 * ISI, abs=1e-6)
    assert result.smallest_height == pytest.approx(0.050 - 6 * ISI, abs=1e-6)
    others = [index for index in range(3) if index != smallest]
    assert np.all(result.widths[others] > result.widths[smallest] + 0.01)
    assert result.smallest_width == result.widths[smallest]


def test_eye_bad_input_fails(lane_eye):
    sent, t, v, _ = lane_eye
    with pytest.raises(ValueError):
        measure.eye(t[:40], v[:40], sent, T_FIRST)
    with pytest.raises(ValueError):
        measure.eye(t, v, np.where(sent == 3, 2, sent), T_FIRST)
    with pytest.raises(ValueError):
        measure.eye(t, np.where(t > 5e-9, np.nan, v), sent, T_FIRST)
    with pytest.raises(ValueError):
        measure.eye(t[::-1], v, sent, T_FIRST)
    with pytest.raises(ValueError):
        measure.eye(t, v, np.full(sent.size, 1), T_FIRST)


def test_plot_eye_writes_png(lane_eye, tmp_path):
    import matplotlib.image

    _, t, v, result = lane_eye
    path = tmp_path / "eye.png"
    measure.plot_eye(path, t, v, result, "synthetic eye")
    image = matplotlib.image.imread(path)
    assert image.shape[:2] == (272, 400)          # 5 x 3.4 inches at 80 dpi
    assert path.stat().st_size < 60000         # small enough to commit
    assert image[..., :3].std() > 0.05


# energy_pj_per_bit

def test_energy_constant_current():
    t = np.array([0, 10e-9])
    current = np.full(2, 10e-3)
    assert measure.energy_pj_per_bit(t, current, 1.2, 1e-9, 9e-9) == pytest.approx(3.0, rel=1e-9)
    assert measure.energy_pj_per_bit(t, current, 1.14, 1e-9, 9e-9) == pytest.approx(2.85, rel=1e-9)
    energy = measure.energy_pj_per_bit(t, current, 1.2, 1e-9, 9e-9, bit_rate=2e9)
    assert energy == pytest.approx(6.0, rel=1e-9)


def pulsed_current():
    """2 mA with a 20 mA trapezoid (20 ps edges, 100 ps top) every nanosecond."""
    t, current = [0.0], [2e-3]
    for period in range(4):
        start = period * 1e-9 + 0.1e-9
        t += [start, start + 20e-12, start + 120e-12, start + 140e-12]
        current += [2e-3, 22e-3, 22e-3, 2e-3]
    t.append(4e-9)
    current.append(2e-3)
    return np.array(t), np.array(current)


def test_energy_pulsed_current():
    t, current = pulsed_current()

    # each pulse carries 20 mA for 120 ps, so the mean is 4.4 mA over whole periods
    energy = measure.energy_pj_per_bit(t, current, 1.2, 0.05e-9, 3.05e-9)
    assert energy == pytest.approx(1.2 * 4.4e-3 / 4e9 * 1e12, rel=1e-9)

    # a window ending halfway up an edge takes in 10 mA for 5 ps more
    energy = measure.energy_pj_per_bit(t, current, 1.2, 0.05e-9, 3.11e-9)
    charge = 2e-3 * 3.06e-9 + 3 * 20e-3 * 120e-12 + 10e-3 * 10e-12 / 2
    assert energy == pytest.approx(1.2 * charge / 3.06e-9 / 4e9 * 1e12, rel=1e-9)


def test_energy_bad_input_fails():
    t, current = pulsed_current()
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, -current, 1.2, 0.05e-9, 3.05e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 1.2, 3.05e-9, 0.05e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 1.2, 1e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 1.2, -1e-12, 3e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 1.2, 1e-9, 4.1e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, np.where(t > 2e-9, np.nan, current), 1.2, 0.05e-9, 3.05e-9)


def test_wrdata_reads_a_dc_sweep_by_its_scale():
    sweep, waves = measure.read_wrdata(CASES / "wrdata_dc.txt", ["v(a)", "v(b)"], "v-sweep")
    assert sweep == pytest.approx(np.linspace(-1, 1, 9))
    assert waves["v(b)"] == pytest.approx(0.75 * sweep)
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_dc.txt", ["v(a)", "v(b)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc.txt", NAMES, "v-sweep")


# energy by block

def group_currents():
    t = np.array([0, 10e-9])
    currents = {"i(a1)": np.full(2, 0.5e-3), "i(a2)": np.full(2, 0.5e-3), "i(b)": np.full(2, 2e-3)}
    return t, currents, {"first": ["i(a1)", "i(a2)"], "second": ["i(b)"]}


def test_energy_by_group_sums_each_groups_meters():
    t, currents, groups = group_currents()
    energies = measure.energy_by_group(t, currents, groups, 1.2, 1e-9, 9e-9, 0.9)
    assert energies["first"] == pytest.approx(0.3, rel=1e-9)
    assert energies["second"] == pytest.approx(0.6, rel=1e-9)
    swapped = measure.energy_by_group(t, currents, {"first": ["i(b)"], "second": ["i(a1)", "i(a2)"]},
                                      1.2, 1e-9, 9e-9, 0.9)
    assert swapped["first"] == pytest.approx(0.6, rel=1e-9)


def test_energy_by_group_catches_a_factor_of_two():
    t, currents, groups = group_currents()
    currents["i(b)"] = currents["i(b)"] * 2
    with pytest.raises(ValueError, match="add up"):
        measure.energy_by_group(t, currents, groups, 1.2, 1e-9, 9e-9, 0.9)
    with pytest.raises(ValueError, match="add up"):
        measure.energy_by_group(t, group_currents()[1], {"first": ["i(a1)"], "second": ["i(b)"]},
                                1.2, 1e-9, 9e-9, 0.9)


def _broken_groups():
    t, currents, groups = group_currents()
    return {
        "missing meter": (currents, groups | {"second": ["i(c)"]}, 0.9),
        "empty group": (currents, groups | {"third": []}, 0.9),
        "no groups": (currents, {}, 0.9),
        "sign flipped": (currents | {"i(b)": -currents["i(b)"]}, groups, 0.9),
        "not a number": (currents | {"i(a1)": np.array([0.5e-3, np.nan])}, groups, 0.9),
        "no total": (currents, groups, np.nan),
    }


@pytest.mark.parametrize("case", sorted(_broken_groups()))
def test_energy_by_group_refuses(case):
    currents, groups, total = _broken_groups()[case]
    with pytest.raises(ValueError):
        measure.energy_by_group(np.array([0, 10e-9]), currents, groups, 1.2, 1e-9, 9e-9, total)
