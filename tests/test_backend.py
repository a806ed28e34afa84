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


def test_post_fails_without_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["backend.py"])
    assert backend.main() != 0
    assert "wrong_outputs" not in capsys.readouterr().out


def test_post_prints_every_count(expected, tmp_path, monkeypatch, capsys):
    write(tmp_path / backend.WAVES, *waves(ideal_words(expected)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["backend.py"])
    assert backend.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"wrong_gray": "0", "wrong_obs_hi": "0", "wrong_obs_lo": "0", "wrong_obs_zero": "0",
                       "wrong_outputs": "0"}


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
        t = backend.edge_time(index) + offset + backend.LINE_FALL + backend.LINE_FALL_RAMP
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
