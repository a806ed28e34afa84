"""Bench transmitter: levels, timing, edges and common mode on known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pam4  # noqa: E402
import tx  # noqa: E402

UI = 500e-12

# x^7 + x^6 + 1 from all ones: 1111111 0000001 ..., read as Gray pairs
FIRST_LEVELS = [1, 1, 1, 3, -3, -3, -1]


def parse(lines):
    """Breakpoints of each PWL source in the lines, by node."""
    sources, name = {}, None
    for line in lines:
        if line.startswith("+"):
            sources[name] += line[1:].replace(")", " ").split()
            continue
        words = line.replace("(", " ( ").split()
        if len(words) < 5 or words[4] != "(" or words[3].lower() != "pwl":
            raise ValueError(f"not a PWL source: {line}")
        name = words[1]
        sources[name] = words[5:]
    result = {}
    for node, words in sources.items():
        values = np.array([float(word) for word in words]).reshape(-1, 2)
        result[node] = (values[:, 0], values[:, 1])
    return result


def at(waveform, times):
    return np.interp(times, *waveform)


def test_levels_are_the_gray_prbs7():
    _, levels = tx.prbs_sources(0.6, 7)
    assert levels == FIRST_LEVELS
    _, levels = tx.prbs_sources(0.6, 2 * pam4.PERIOD)
    assert levels[:pam4.PERIOD] == levels[pam4.PERIOD:]
    assert [levels[:pam4.PERIOD].count(level) for level in (-3, -1, 1, 3)] == [31, 32, 32, 32]


@pytest.mark.parametrize("vcm", [0.2, 0.6, 1.0])
def test_open_circuit_levels_and_common_mode(vcm):
    start = 1e-9
    lines, levels = tx.prbs_sources(vcm, 40, start=start)
    legs = parse(lines)
    middles = start + (np.arange(40) + 0.5) * UI
    positive, negative = at(legs["txp"], middles), at(legs["txn"], middles)

    # 0.8 V differential open circuit at the outer levels, so 0.8 Vppd into 100 ohm
    assert np.allclose(positive - negative, np.array(levels) / 3 * 0.8, atol=1e-5)
    assert np.allclose(positive[np.array(levels) == 3], vcm + 0.4, atol=1e-5)
    assert np.allclose(negative[np.array(levels) == 3], vcm - 0.4, atol=1e-5)

    # common mode holds through every edge too
    times = np.union1d(legs["txp"][0], legs["txn"][0])
    assert np.allclose((at(legs["txp"], times) + at(legs["txn"], times)) / 2, vcm, atol=1e-6)


def test_idle_before_the_start():
    legs = parse(tx.prbs_sources(0.6, 10, start=2e-9)[0])
    times = np.linspace(0, 2e-9, 21)
    assert np.allclose(at(legs["txp"], times), 0.6)
    assert np.allclose(at(legs["txn"], times), 0.6)


def test_edges_start_on_the_boundary_and_last_40_ps():
    start = 0.5e-9
    lines, levels = tx.prbs_sources(0.6, 30, start=start)
    legs = parse(lines)
    previous = 0
    for index, level in enumerate(levels):
        boundary = start + index * UI
        before, after = previous / 3 * 0.4, level / 3 * 0.4
        assert at(legs["txp"], boundary) - 0.6 == pytest.approx(before, abs=1e-6)
        assert at(legs["txp"], boundary + 20e-12) - 0.6 == pytest.approx((before + after) / 2, abs=1e-6)
        assert at(legs["txp"], boundary + 40e-12) - 0.6 == pytest.approx(after, abs=1e-6)
        previous = level

    # 10 to 90 % of a linear 40 ps edge is 32 ps: the +3 after the first +1s
    boundary = start + 3 * UI
    times = boundary + np.linspace(0, 40e-12, 4001)
    values = at(legs["txp"], times)
    low, high = 0.6 + 0.4 / 3, 1.0
    rising = times[np.argmax(values >= low + 0.9 * (high - low))] - times[np.argmax(values >= low + 0.1 * (high - low))]
    assert rising == pytest.approx(32e-12, abs=0.1e-12)


def test_loaded_swing_in_ngspice(tmp_path):
    vcm = 0.6
    lines, levels = tx.prbs_sources(vcm, 20, tmp_path / "sources")
    assert len(lines) == 1 and lines[0].startswith(".include")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = "\n".join(["transmitter into 100 ohm", *lines,
                      "rtxp txp padp 50", "rtxn txn padn 50", "rloadp padp mid 50", "rloadn padn mid 50",
                      "vmid mid 0 dc 0.6",
                      ".control", "tran 5p 10n", "wrdata out.txt v(padp) v(padn)", ".endc", ".end", ""])
    (tmp_path / "swing.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "swing.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr

    data = np.loadtxt(tmp_path / "out.txt")
    middles = (np.arange(20) + 0.5) * UI
    positive = np.interp(middles, data[:, 0], data[:, 1])
    negative = np.interp(middles, data[:, 0], data[:, 3])
    assert np.allclose(positive - negative, np.array(levels) / 3 * 0.4, atol=1e-4)
    assert np.ptp(positive - negative) == pytest.approx(0.8, abs=1e-4)
    assert np.allclose((positive + negative) / 2, vcm, atol=1e-4)


def test_idle_sources_hold_the_common_mode():
    assert tx.idle_sources(0.2) == ["vtxp txp 0 dc 0.2", "vtxn txn 0 dc 0.2"]


def test_pulse_is_one_ui_of_a_third_of_the_outer_level():
    legs = parse(tx.pulse_sources(0.6))
    differential = lambda t: at(legs["txp"], t) - at(legs["txn"], t)  # noqa: E731
    # open circuit, so twice the loaded third of 0.4 V
    assert differential(0.0) == pytest.approx(0.0)
    assert differential(20e-12) == pytest.approx(0.4 / 3, abs=1e-5)
    assert differential(40e-12) == pytest.approx(0.8 / 3, abs=1e-5)
    assert differential(UI) == pytest.approx(0.8 / 3, abs=1e-5)
    assert differential(UI + 40e-12) == pytest.approx(0.0, abs=1e-9)
    assert differential(3e-9) == pytest.approx(0.0, abs=1e-9)
    assert at(legs["txp"], 0.3e-9) + at(legs["txn"], 0.3e-9) == pytest.approx(1.2)
    low = parse(tx.pulse_sources(0.6, -1))
    assert at(low["txp"], 0.3e-9) - at(low["txn"], 0.3e-9) == pytest.approx(-0.8 / 3, abs=1e-5)


@pytest.mark.parametrize("vcm, level", [(1.3, 1), (0.6, 2), (0.6, 0)])
def test_bad_pulse_fails(vcm, level):
    with pytest.raises(ValueError):
        tx.pulse_sources(vcm, level)


def test_ramp_ends():
    legs = parse(tx.ramp_sources(0.6, -0.12, 0.12, 2e-9, 60e-9))
    assert at(legs["txp"], 1e-9) - at(legs["txn"], 1e-9) == pytest.approx(-0.12)
    assert at(legs["txp"], 32e-9) - at(legs["txn"], 32e-9) == pytest.approx(0.0, abs=1e-9)
    assert at(legs["txp"], 70e-9) - at(legs["txn"], 70e-9) == pytest.approx(0.12)
    assert at(legs["txp"], 40e-9) + at(legs["txn"], 40e-9) == pytest.approx(1.2)


@pytest.mark.parametrize("count", [0, -3, 2.5, True, "10", None])
def test_bad_count_fails(count):
    with pytest.raises(ValueError):
        tx.prbs_sources(0.6, count)


@pytest.mark.parametrize("vcm", [0.1, 1.1, math.nan, "0.6", None])
def test_bad_common_mode_fails(vcm):
    with pytest.raises(ValueError):
        tx.prbs_sources(vcm, 10)
    with pytest.raises(ValueError):
        tx.idle_sources(vcm)


@pytest.mark.parametrize("start", [-1e-9, math.inf, math.nan])
def test_bad_start_fails(start):
    with pytest.raises(ValueError):
        tx.prbs_sources(0.6, 10, start=start)


def test_bad_levels_and_ramps_fail():
    with pytest.raises(ValueError):
        tx.leg_voltages([1, 0, -1], 0.6)
    with pytest.raises(ValueError):
        tx.breakpoints([], 0.6)
    with pytest.raises(ValueError):
        tx.ramp_sources(0.6, -1.0, 0.12, 2e-9, 60e-9)
    with pytest.raises(ValueError):
        tx.ramp_sources(0.6, -0.12, 0.12, 2e-9, 0.0)
