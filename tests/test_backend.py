"""Known-answer tests of the back-end bench's stimulus and its count of wrong outputs."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import backend  # noqa: E402
import pam4  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
FIRST_CROSSING_TIME = 5e-9
WORD_TIME = 4e-9
STEP = 10e-12


# synthetic back end

def ideal_words(expected):
    """Rail value of each data bit of each word; outputs that are not compared sit at mid-rail."""
    words = 1 + max(word for _, word, _, _ in expected)
    values = np.full((words, backend.DATA), SUPPLY / 2)
    for bit, word, _, value in expected:
        values[word, bit] = SUPPLY * value
    return values


def waves(words, crossings=None, skew=0):
    """Time, supply, ck125 and data, each word on data from 2 ns before its ck125 crossing to 2 ns after.

    skew puts every word that many crossings late; crossings cuts the record short after that many."""
    needed = words.shape[0] + backend.FIRST_CROSSING - 1 + skew
    crossings = needed if crossings is None else crossings
    time = np.arange(0.0, FIRST_CROSSING_TIME + WORD_TIME * (crossings - 0.5), STEP)
    passed = np.floor((time - FIRST_CROSSING_TIME) / WORD_TIME) + 1
    clock = SUPPLY * (np.maximum(passed, 0) % 2)
    word = np.round((time - FIRST_CROSSING_TIME) / WORD_TIME).astype(int) - (backend.FIRST_CROSSING - 1) - skew
    data = np.zeros((backend.DATA, time.size))
    inside = (word >= 0) & (word < words.shape[0])
    data[:, inside] = words[word[inside]].T
    return time, np.full(time.size, SUPPLY), clock, data


def write(path, time, supply, clock, data, names=None):
    names = names or ["v(vdd)", "v(ck125)"] + [f"v(data{bit})" for bit in range(backend.DATA)]
    table = np.column_stack([time, supply, clock, *data])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<17}" for name in ["time"] + names) + "\n")
        np.savetxt(stream, table, fmt="%.10e")
    return path


@pytest.fixture(scope="module")
def expected():
    return backend.expected_outputs()


def test_known_answer(expected, tmp_path):
    path = write(tmp_path / backend.WAVES, *waves(ideal_words(expected)))
    wrong = backend.count_wrong(*backend.read_waves(path), expected)
    assert wrong == {"gray": 0, "obs_hi": 0, "obs_lo": 0, "obs_zero": 0}


def test_crossings_land_where_placed():
    time, _, clock, _ = waves(np.zeros((3, backend.DATA)))
    found = backend.crossings(time, clock, SUPPLY / 2)
    assert found[:4] == pytest.approx(FIRST_CROSSING_TIME + WORD_TIME * np.arange(4), abs=STEP)


def test_every_setting_and_position_is_compared(expected):
    seen = {(bit, setting) for bit, _, setting, _ in expected}
    assert seen == {(bit, name) for bit in range(backend.DATA) for name, _ in backend.SETTINGS}


@pytest.mark.parametrize("bit", range(backend.DATA))
@pytest.mark.parametrize("setting", [name for name, _ in backend.SETTINGS])
def test_one_wrong_output_in_each_class_is_counted(expected, bit, setting):
    words = ideal_words(expected)
    word, value = next((w, v) for b, w, s, v in expected if b == bit and s == setting)
    words[word, bit] = SUPPLY * (1 - value)
    wrong = backend.count_wrong(*waves(words), expected)
    assert wrong[setting] == 1
    assert sum(wrong.values()) == 1


@pytest.mark.parametrize("fraction", [0.5, 0.85, 0.15])
def test_an_output_off_its_rail_is_wrong(expected, fraction):
    words = ideal_words(expected)
    bit, word, setting, value = next(entry for entry in expected if entry[3] == 1)
    words[word, bit] = SUPPLY * (fraction if value else 1 - fraction)
    assert backend.count_wrong(*waves(words), expected)[setting] == 1


def test_word_one_crossing_late_is_caught(expected):
    wrong = backend.count_wrong(*waves(ideal_words(expected), skew=1), expected)
    assert all(count > 0 for count in wrong.values())


def test_msb_and_lsb_swapped_is_caught(expected):
    words = ideal_words(expected)[:, np.arange(backend.DATA) ^ 1]
    assert sum(backend.count_wrong(*waves(words), expected).values()) > 10


def test_missing_crossings_count_as_wrong(expected):
    words = ideal_words(expected)
    last_word = [entry for entry in expected if entry[1] == words.shape[0] - 1]
    wrong = backend.count_wrong(*waves(words, crossings=words.shape[0]), expected)
    assert sum(wrong.values()) == len(last_word)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        backend.read_waves(tmp_path / "absent.txt")


def test_garbled_files_fail(expected, tmp_path):
    time, supply, clock, data = waves(ideal_words(expected))
    names = ["v(vdd)", "v(ck125)"] + [f"v(data{bit})" for bit in range(backend.DATA)]
    names[5], names[6] = names[6], names[5]
    with pytest.raises(ValueError):
        backend.read_waves(write(tmp_path / "swapped.txt", time, supply, clock, data, names))
    with pytest.raises(ValueError):
        backend.read_waves(write(tmp_path / "short.txt", time, supply, clock, data[:-1], names[:-1]))
    good = write(tmp_path / "good.txt", time, supply, clock, data).read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(good[:len(good) // 2] + [good[len(good) // 2][:40]]) + "\n")
    with pytest.raises(ValueError):
        backend.read_waves(cut)
    text = tmp_path / "text.txt"
    text.write_text("\n".join(good[:3] + ["simulation interrupted"]) + "\n")
    with pytest.raises(ValueError):
        backend.read_waves(text)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join([good[0], good[5], good[4]] + good[6:]) + "\n")
    with pytest.raises(ValueError):
        backend.read_waves(backwards)


@pytest.mark.parametrize("present", [(), (backend.WAVES,), (backend.STAGE_WAVES,)])
def test_post_fails_without_its_files(expected, present, tmp_path, monkeypatch, capsys):
    if backend.WAVES in present:
        write(tmp_path / backend.WAVES, *waves(ideal_words(expected)))
    if backend.STAGE_WAVES in present:
        write_stage(tmp_path / backend.STAGE_WAVES, *stage_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["backend.py"])
    assert backend.main() != 0
    assert "wrong_outputs" not in capsys.readouterr().out


def test_post_prints_every_figure(expected, tmp_path, monkeypatch, capsys):
    write(tmp_path / backend.WAVES, *waves(ideal_words(expected)))
    write_stage(tmp_path / backend.STAGE_WAVES, *stage_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["backend.py"])
    assert backend.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"wrong_gray": "0", "wrong_obs_hi": "0", "wrong_obs_lo": "0", "wrong_obs_zero": "0",
                       "wrong_outputs": "0", "first_stage_setup_ps": "200.0", "first_stage_hold_ps": "800.0"}


# first-stage timing

RAMP = 20e-12
SAMPLE = 0.9e-9
CHANGE = 0.7e-9


def stage_waves(changes=None, high=0.6e-9):
    """A first stage whose every decision flips each input CHANGE after its edge and is sampled
    SAMPLE after it, ck500 high for high; changes moves the change of (input, decision)."""
    changes = changes or {}
    time = np.arange(0.0, backend.STOP, 1e-12)
    count = int(backend.STOP / backend.PERIOD)
    columns = {}
    for phase, offset in (("e", 0.0), ("o", backend.PERIOD / 2)):
        for parity, clock in enumerate(backend.STAGE_CLOCKS[phase]):
            points = [(0.0, 0.0)]
            for index in range(1 - parity, count, 2):
                rise = backend.edge_time(index) + offset + SAMPLE
                points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, SUPPLY),
                           (rise + high - RAMP / 2, SUPPLY), (rise + high + RAMP / 2, 0.0)]
            columns[clock] = np.interp(time, *zip(*points))
        for bit in ("msb", "lsb"):
            points = [(0.0, 0.0)]
            for index in range(count):
                change = backend.edge_time(index) + offset + changes.get((f"{bit}_{phase}", index), CHANGE)
                before, after = (0.0, SUPPLY) if index % 2 == 0 else (SUPPLY, 0.0)
                points += [(change - RAMP / 2, before), (change + RAMP / 2, after)]
            columns[f"{bit}_{phase}"] = np.interp(time, *zip(*points))
    return time, np.full(time.size, SUPPLY), columns


def write_stage(path, time, supply, columns, names=None):
    names = names or backend.STAGE_NAMES
    return write(path, time, supply, columns[names[1][2:-1]], [columns[name[2:-1]] for name in names[2:]], names)


def test_stage_known_answer():
    setup, hold = backend.stage_timing(*stage_waves())
    assert setup == pytest.approx(SAMPLE - CHANGE, abs=1e-12)
    assert hold == pytest.approx(backend.PERIOD + CHANGE - SAMPLE, abs=1e-12)


def test_stage_reads_back_its_file(tmp_path):
    path = write_stage(tmp_path / backend.STAGE_WAVES, *stage_waves({("lsb_o", 3): 0.85e-9}))
    setup, _ = backend.stage_timing(*backend.read_stage(path))
    assert setup == pytest.approx(50e-12, abs=1e-12)


@pytest.mark.parametrize("late", [0.85e-9, 0.82e-9])
def test_stage_takes_the_worst_setup_in_either_order(late):
    other = 0.85e-9 + 0.82e-9 - late
    setup, _ = backend.stage_timing(*stage_waves({("msb_e", 4): late, ("lsb_o", 3): other}))
    assert setup == pytest.approx(50e-12, abs=1e-12)


@pytest.mark.parametrize("early", [0.35e-9, 0.45e-9])
def test_stage_takes_the_worst_hold_in_either_order(early):
    other = 0.35e-9 + 0.45e-9 - early
    _, hold = backend.stage_timing(*stage_waves({("msb_o", 10): early, ("lsb_e", 13): other}))
    assert hold == pytest.approx(backend.PERIOD + 0.35e-9 - SAMPLE, abs=1e-12)


def test_stage_change_after_its_edge_is_negative_setup():
    setup, _ = backend.stage_timing(*stage_waves({("msb_e", 6): 0.95e-9}))
    assert setup == pytest.approx(-50e-12, abs=1e-12)


def test_stage_leaves_lsb_out_beside_an_obs_change():
    # the edge that samples decision 6 comes 0.8 ns after the first obs change
    setup, _ = backend.stage_timing(*stage_waves({("lsb_e", 6): 0.95e-9}))
    assert setup == pytest.approx(SAMPLE - CHANGE, abs=1e-12)


def test_stage_uses_the_rising_edge():
    setup, hold = backend.stage_timing(*stage_waves(high=1.4e-9))
    assert (setup, hold) == (pytest.approx(SAMPLE - CHANGE, abs=1e-12), pytest.approx(backend.PERIOD + CHANGE - SAMPLE, abs=1e-12))


def test_stage_without_changes_fails():
    time, supply, columns = stage_waves()
    for phase in backend.STAGE_CLOCKS:
        for bit in ("msb", "lsb"):
            columns[f"{bit}_{phase}"] = np.zeros(time.size)
    with pytest.raises(ValueError):
        backend.stage_timing(time, supply, columns)


def test_stage_file_with_a_missing_column_fails(tmp_path):
    names = backend.STAGE_NAMES[:-1]
    with pytest.raises(ValueError):
        backend.read_stage(write_stage(tmp_path / "short.txt", *stage_waves(), names))
    with pytest.raises(ValueError):
        backend.read_stage(tmp_path / "absent.txt")


# stimulus

def pwl_points(text, name):
    """(time, high) points of a generated pwl source."""
    body = re.search(rf"^v{name} \S+ 0 pwl\(\n(.*?)\n\+ \)", text, re.M | re.S).group(1)
    values = " ".join(line.lstrip("+ ") for line in body.splitlines()).split()
    return [(float(t[:-1]) * 1e-9, level == "{vdd}") for t, level in zip(values[::2], values[1::2])]


def decisions(text, slicer, phase, count):
    """Which StrongARM line is low just after each edge's fall, read back from the stimulus."""
    offset = 0.0 if phase == "e" else backend.PERIOD / 2
    out = []
    for index in range(count):
        t = backend.edge_time(index) + offset + backend.LATE["fall"] + backend.LATE["fall_ramp"] / 2 + 10e-12
        levels = []
        for line in ("sb", "rb"):
            points = pwl_points(text, f"{line}_{slicer}_{phase}")
            levels.append(np.interp(t, [p[0] for p in points], [p[1] for p in points]))
        assert sorted(levels) == [0.0, 1.0]
        out.append(int(levels[0] == 0.0))
    return out


def test_committed_stimulus_is_current():
    assert (ROOT / "bench" / "backend_stimulus.sp").read_text() == backend.stimulus_text()


def test_stimulus_sends_the_prbs7_thermometer():
    text = backend.stimulus_text()
    symbols = pam4.prbs7_symbols(backend.START + 40)[backend.START:]
    for slicer, column in (("hi", 2), ("mid", 1), ("lo", 0)):
        for phase, first in (("e", 0), ("o", 1)):
            want = [pam4.thermometer(level)[column] for level in symbols[first::2]]
            assert decisions(text, slicer, phase, 20) == want


def test_stimulus_starts_where_stated():
    # symbol 108 is bits 216 and 217, which are bits 89 and 90 of the 127-bit period
    bits = pam4.prbs7(127)
    _, symbols = backend.stream()
    assert backend.START == 108
    assert symbols[0] == pam4.GRAY_LEVEL[(bits[89], bits[90])]


@pytest.mark.parametrize("slicer, late, early", [("hi", (3, 1), (-1, -3)), ("mid", (1, -1), (3, -3)),
                                                  ("lo", (-1, -3), (3, 1))])
def test_decisions_next_to_the_threshold_are_late(slicer, late, early):
    assert all(backend.decision_shape(level, slicer) is backend.LATE for level in late)
    assert all(backend.decision_shape(level, slicer) is backend.EARLY for level in early)


def test_late_line_falls_where_stated():
    _, symbols = backend.stream()
    index = next(k for k, level in enumerate(symbols[::2]) if level == 1)
    points = pwl_points(backend.stimulus_text(), "sb_mid_e")
    fall = backend.edge_time(index) + backend.LATE["fall"] - backend.LATE["fall_ramp"] / 2
    assert any(abs(t - fall) < 1e-13 and high for t, high in points)
    assert backend.LATE["fall"] - backend.EARLY["fall"] > 200e-12


def test_obs_changes_inside_the_skipped_symbol():
    text = backend.stimulus_text()
    changes = backend.obs_changes()
    assert len(changes) == len(backend.SETTINGS) - 1
    for bit in range(2):
        points = pwl_points(text, f"obs{bit}")
        for time, setting in changes:
            level = np.interp(time + backend.LOGIC_RAMP, [p[0] for p in points], [p[1] for p in points])
            assert level == setting[bit]


def test_each_setting_tells_itself_apart_on_both_decoders(expected):
    _, symbols = backend.stream()
    lsb = {"gray": lambda t: t[0] ^ t[2], "obs_hi": lambda t: t[2], "obs_lo": lambda t: t[0], "obs_zero": lambda t: 0}
    compared = {}
    for bit, word, setting, _ in expected:
        if bit % 2:
            symbol = backend.FIRST_SYMBOL + 8 * word + bit // 2
            compared.setdefault((setting, symbol % 2), []).append(pam4.thermometer(symbols[symbol]))
    for (setting, _), codes in compared.items():
        for other in lsb:
            if other != setting:
                assert any(lsb[setting](code) != lsb[other](code) for code in codes)


def test_deck_runs_past_the_last_word():
    deck = (ROOT / "bench" / "backend.sp").read_text()
    stop = re.search(r"^tran \S+ ([0-9.]+)n$", deck, re.M).group(1)
    assert float(stop) * 1e-9 >= backend.STOP


def test_gray_outputs_are_the_prbs7_bits(expected):
    bits = pam4.prbs7(2 * (backend.START + 64))
    for bit, word, setting, value in expected:
        if setting == "gray" or bit % 2 == 0:
            assert value == bits[2 * (backend.START + backend.FIRST_SYMBOL + 8 * word) + bit]


def test_obs_outputs_follow_the_levels(expected):
    levels = pam4.prbs7_symbols(backend.START + 64)
    want = {"obs_hi": lambda level: level == 3, "obs_lo": lambda level: level != -3, "obs_zero": lambda level: False}
    for bit, word, setting, value in expected:
        if setting in want and bit % 2:
            level = levels[backend.START + backend.FIRST_SYMBOL + 8 * word + bit // 2]
            assert value == int(want[setting](level))
