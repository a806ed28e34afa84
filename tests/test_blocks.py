"""Known-answer tests of the block measurements and the noise budget."""

import math
import re
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import blocks  # noqa: E402
import decks  # noqa: E402
import noise_budget  # noqa: E402
import slicer_offset  # noqa: E402

UI = 500e-12


# pulse

def two_sided_pulse(t, delay=4.2e-9, width=0.3e-9, tail=0.8e-9):
    """A smooth main cursor at delay with a slow positive tail, peak 50 mV."""
    main = 0.05 * np.exp(-0.5 * ((t - delay) / (width / 2.355)) ** 2)
    decay = np.where(t >= delay, 0.004 * np.exp(-(t - delay) / tail), 0.0)
    return main + decay


def test_pulse_ends_at_the_last_tap_above_the_floor():
    t = np.linspace(0, 10e-9, 4001)
    taps = blocks.pulse_taps(t, two_sided_pulse(t))
    # the tail falls to 0.5 % of the 54 mV peak at 4.2 ns + 0.8 ns * ln(4 / 0.27)
    assert len(taps) * 10e-12 == pytest.approx(4.2e-9 + 0.8e-9 * math.log(4 / 0.27), abs=20e-12)
    assert taps[420] == pytest.approx(0.05 + 0.004, rel=2e-3)
    assert taps[0] == 0.0


def test_pulse_is_taken_from_zero_and_on_a_10_ps_grid():
    t = np.linspace(0, 10e-9, 1234)
    v = two_sided_pulse(t) + 0.3
    taps = blocks.pulse_taps(t, v)
    assert taps[0] == pytest.approx(0.0, abs=1e-12)
    assert taps[100] == pytest.approx(two_sided_pulse(np.array([1e-9]))[0], abs=1e-6)


def test_pulse_twice_as_high_keeps_its_length():
    t = np.linspace(0, 10e-9, 4001)
    assert len(blocks.pulse_taps(t, 2 * two_sided_pulse(t))) == len(blocks.pulse_taps(t, two_sided_pulse(t)))


@pytest.mark.parametrize("case", ["inverted", "tail reaches the end", "time runs back", "nan", "starts late", "short"])
def test_pulse_refuses(case):
    t = np.linspace(0, 10e-9, 4001)
    v = two_sided_pulse(t)
    if case == "inverted":
        v = -v
    elif case == "tail reaches the end":
        v = two_sided_pulse(t, tail=3e-9)
    elif case == "time runs back":
        t = t.copy()
        t[10], t[11] = t[11], t[10]
    elif case == "nan":
        v = v.copy()
        v[50] = np.nan
    elif case == "starts late":
        t = t + 1e-9
    elif case == "short":
        t, v = t[:1], v[:1]
    with pytest.raises(ValueError):
        blocks.pulse_taps(t, v)


# one-pole fit

def one_pole(freqs, gain, pole, delay):
    return gain * np.exp(-2j * np.pi * freqs * delay) / (1 + 1j * freqs / pole)


FREQS = np.concatenate(([1e3], np.linspace(1e8, 4e9, 40)))


@pytest.mark.parametrize("gain, pole, delay", [(1.4, 3e9, 40e-12), (2.8, 1.5e9, 40e-12), (1.1, 6e9, -20e-12),
                                               (-1.3, 2e9, 10e-12)])
def test_fit_recovers_a_one_pole_response(gain, pole, delay):
    found_gain, found_pole, found_delay, residual = blocks.one_pole_fit(FREQS, one_pole(FREQS, gain, pole, delay))
    assert found_gain == pytest.approx(gain, rel=1e-6)
    assert found_pole == pytest.approx(pole, rel=1e-3)
    assert found_delay == pytest.approx(delay, abs=0.1e-12)
    assert residual < 1e-4


def test_fit_tells_a_pole_from_a_delay():
    # a 3 GHz pole lags like 53 ps of delay at low frequencies, but a flat response has no pole
    flat = blocks.one_pole_fit(FREQS, one_pole(FREQS, 1.0, 1e12, 53e-12))
    assert flat[1] > 100e9
    assert flat[2] == pytest.approx(53e-12, abs=1e-12)
    pole = blocks.one_pole_fit(FREQS, one_pole(FREQS, 1.0, 3e9, 0.0))
    assert pole[1] == pytest.approx(3e9, rel=1e-3) and abs(pole[2]) < 0.1e-12


@pytest.mark.parametrize("case", ["no DC point", "nan", "lengths", "zero gain", "frequencies fall", "too few"])
def test_fit_refuses(case):
    freqs, response = FREQS.copy(), one_pole(FREQS, 1.4, 3e9, 40e-12)
    if case == "no DC point":
        freqs, response = freqs[1:], response[1:]
    elif case == "nan":
        response[5] = np.nan
    elif case == "lengths":
        response = response[:-1]
    elif case == "zero gain":
        response[0] = 0
    elif case == "frequencies fall":
        freqs[[5, 6]] = freqs[[6, 5]]
    elif case == "too few":
        freqs, response = freqs[:3], response[:3]
    with pytest.raises(ValueError):
        blocks.one_pole_fit(freqs, response)


# threshold DAC

CODES = np.arange(-128, 128)
UNIT = 0.7e-6


def linear_dac(gain=2.5e3, offset=1e-3, unit=UNIT, top=200e-6):
    """A DAC of 2 * code + 1 units against a balance curve of gain volts per ampere, clipped at the reach."""
    differential = (2 * CODES + 1) * unit
    injected = np.arange(-top, top + 1e-12, 0.25e-6)
    balance = np.clip(offset + gain * injected, -blocks.REACH, blocks.REACH)
    return differential, injected, balance


def test_dac_threshold_steps_by_its_unit():
    thresholds, rails = blocks.dac_thresholds(CODES, *linear_dac())
    # each code moves the differential current by two units, so x by one unit: 1.75 mV a code
    assert np.allclose(np.diff(thresholds[60:196]), 2.5e3 * UNIT, rtol=1e-9)
    assert thresholds[128] == pytest.approx(1e-3)
    assert thresholds[128 + 100] == pytest.approx(1e-3 + 100 * 1.75e-3)
    assert rails == []


def test_dac_codes_beyond_the_reach_take_the_rail_on_their_own_side():
    # 5 mV per uA: the servo holds 0.392 V up to 78.2 uA, or code 111 at 0.7 uA a code
    thresholds, rails = blocks.dac_thresholds(CODES, *linear_dac(gain=5e3))
    assert rails == list(range(-128, -112)) + list(range(112, 128))
    assert thresholds[0] == -blocks.REACH and thresholds[-1] == blocks.REACH
    assert thresholds[128 + 111] == pytest.approx(1e-3 + 5e3 * 111 * UNIT)
    assert np.all(np.diff(thresholds) >= 0)


def test_dac_codes_are_taken_in_any_order():
    differential, injected, balance = linear_dac()
    order = np.random.default_rng(1).permutation(256)
    shuffled, _ = blocks.dac_thresholds(CODES[order], differential[order], injected, balance)
    straight, _ = blocks.dac_thresholds(CODES, differential, injected, balance)
    assert np.array_equal(shuffled, straight)


def test_dac_with_its_currents_swapped_runs_backwards():
    differential, injected, balance = linear_dac()
    thresholds, _ = blocks.dac_thresholds(CODES, -differential, injected, balance)
    assert thresholds[128 + 10] == pytest.approx(1e-3 - 10 * 1.75e-3)


@pytest.mark.parametrize("case", ["code missing", "code twice", "nan current", "falling curve", "gap", "no balance at 0",
                                  "injected falls"])
def test_dac_refuses(case):
    codes = CODES.copy()
    differential, injected, balance = linear_dac()
    if case == "code missing":
        codes, differential = codes[1:], differential[1:]
    elif case == "code twice":
        codes[5] = codes[6]
    elif case == "nan current":
        differential[3] = np.nan
    elif case == "falling curve":
        balance = -balance
    elif case == "gap":
        balance[800:810] = blocks.REACH
    elif case == "no balance at 0":
        balance = np.full(injected.shape, blocks.REACH)
    elif case == "injected falls":
        injected = injected[::-1]
    with pytest.raises(ValueError):
        blocks.dac_thresholds(codes, differential, injected, balance)


def test_gray_sweep_reaches_every_code_once_one_bit_at_a_time():
    codes = [blocks.gray_code(index) for index in range(256)]
    assert sorted(codes) == list(range(-128, 128))
    for before, after in zip(codes, codes[1:]):
        assert bin((before ^ after) & 0xFF).count("1") == 1


def evaluate_bit_sources(lines, step):
    """Values of the B-source bit lines at a sweep voltage, evaluated as ngspice would."""
    values = []
    for line in lines[1:]:
        expression = line.split(" v = ", 1)[1]
        expression = expression.replace("v(step)", repr(float(step)))
        values.append(eval(expression, {"floor": math.floor, "max": max}))
    return values


def test_bit_sources_give_the_gray_code_at_whole_steps_and_move_one_bit_between():
    corner = SimpleNamespace(vdd=1.2)
    lines = blocks.code_bit_sources(corner)
    assert lines[0] == "vstep step 0 dc 0" and len(lines) == 9
    for index in (0, 1, 2, 5, 127, 128, 200, 255):
        code = blocks.gray_code(index)
        expected = [1.2 * bit for bit in decks.bits(code, 8)]
        assert evaluate_bit_sources(lines, index) == pytest.approx(expected)
    # Gray 127 is 0100 0000 and Gray 128 is 1100 0000, so half way only the sign bit sits at vdd / 2
    assert evaluate_bit_sources(lines, 127.5) == pytest.approx([0.0] * 6 + [1.2, 0.6])


# trip search

def linear_latch(trip, slope=2.0, saturation=0.6):
    seen = []

    def trial(v):
        seen.append(v)
        return float(np.clip(slope * (v - trip), -saturation, saturation))
    return trial, seen


@pytest.mark.parametrize("trip, guess", [(2.5e-3, 2.3e-3), (-41.3e-3, 0.0), (44.9e-3, -10e-3), (0.0, 0.0)])
def test_trip_is_the_zero_of_the_read_out(trip, guess):
    trial, seen = linear_latch(trip)
    assert blocks.find_trip(trial, guess) == pytest.approx(trip, abs=1e-7)
    assert len(seen) <= 12


def test_trip_search_with_a_bent_read_out():
    trip = 7.7e-3
    assert blocks.find_trip(lambda v: math.tanh(40 * (v - trip)) * 0.5, 0.0) == pytest.approx(trip, abs=2e-6)


def test_trip_near_a_good_guess_takes_two_trials():
    trial, seen = linear_latch(1.23e-3)
    blocks.find_trip(trial, 1.2e-3)
    assert len(seen) == 2


@pytest.mark.parametrize("case", ["never flips high", "never flips low", "nan", "guess outside", "too many trials"])
def test_trip_search_refuses(case):
    if case == "never flips high":
        trial = lambda v: 0.3  # noqa: E731
    elif case == "never flips low":
        trial = lambda v: -0.3  # noqa: E731
    elif case == "nan":
        trial = lambda v: float("nan")  # noqa: E731
    elif case == "guess outside":
        trial, _ = linear_latch(0.0)
        with pytest.raises(ValueError):
            blocks.find_trip(trial, 0.2)
        return
    elif case == "too many trials":
        trial, _ = linear_latch(0.1)
        with pytest.raises(ValueError):
            blocks.find_trip(trial, 0.0, trials=4)
        return
    with pytest.raises(ValueError):
        blocks.find_trip(trial, 0.0)


def test_tau_from_two_resolve_times():
    tau, base = 21e-12, 150e-12

    def resolve(v):
        return base + tau * math.log(20e-3 / v)
    assert blocks.regeneration_tau(resolve(2e-3), resolve(20e-3)) == pytest.approx(tau, rel=1e-9)
    assert blocks.regeneration_tau(resolve(5e-3), resolve(20e-3), 5e-3, 20e-3) == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("small, large, delay_small, delay_large", [
    (2e-3, 20e-3, 150e-12, 190e-12),     # swapped: the small input resolved first
    (20e-3, 2e-3, 190e-12, 150e-12),     # inputs in the wrong order
    (2e-3, 20e-3, float("nan"), 150e-12),
    (0.0, 20e-3, 190e-12, 150e-12),
])
def test_tau_refuses(small, large, delay_small, delay_large):
    with pytest.raises(ValueError):
        blocks.regeneration_tau(delay_small, delay_large, small, large)


@pytest.mark.parametrize("previous, code, cycles", [(-32, -32, 1), (4, 5, 3), (5, 6, 3), (3, 4, 4), (7, 8, 5), (-1, 0, 5)])
def test_settle_cycles_follow_the_flipped_bits(previous, code, cycles):
    assert blocks.settle_cycles(previous, code) == cycles


# clock

def square_clock(t, first, edge=60e-12, vdd=1.2, period=1e-9):
    """Rising edges centred on first + k periods, falling half a period later, linear edges."""
    phase = np.mod(t - first + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    v = vdd * (rising - falling)
    return np.where(t < first - edge / 2, 0.0, v)


def test_buffer_delay_and_slope():
    t = np.arange(0, 4e-9, 1e-12)
    ck0 = square_clock(t, 0.12e-9 + 75e-12)
    delay, slope = blocks.buffer_delay(t, ck0, 0.12e-9, 1.2)
    assert delay == pytest.approx(75e-12, abs=0.5e-12)
    assert slope == pytest.approx(1.2 / 60e-12, rel=1e-3)


def test_buffer_delay_past_a_period():
    t = np.arange(0, 5e-9, 1e-12)
    delay, _ = blocks.buffer_delay(t, square_clock(t, 0.9e-9 + 150e-12), 0.9e-9, 1.2)
    assert delay == pytest.approx(150e-12, abs=0.5e-12)


@pytest.mark.parametrize("case", ["two edges", "falling time", "lengths"])
def test_buffer_delay_refuses(case):
    t = np.arange(0, 4e-9, 1e-12)
    ck0 = square_clock(t, 0.2e-9)
    if case == "two edges":
        t, ck0 = t[:2000], ck0[:2000]
    elif case == "falling time":
        t = t[::-1]
    elif case == "lengths":
        ck0 = ck0[:-1]
    with pytest.raises(ValueError):
        blocks.buffer_delay(t, ck0, 0.12e-9, 1.2)


def test_data_latency_counts_eight_symbols_and_the_divider():
    ck0 = 0.2e-9 + np.arange(10) * 1e-9
    ck500 = ck0[1::2] + 0.71e-9
    ck250 = ck500[1::2] + 0.29e-9
    assert blocks.data_latency(ck0, ck500, ck250) == 8 + 2
    assert blocks.data_latency(ck0, ck0[1::2] + 0.62e-9, ck0[1::2][1::2] + 0.62e-9 + 0.12e-9) == 8 + 1
    assert blocks.data_latency(ck0, ck0[1::2] + 0.75e-9, ck0[1::2][1::2] + 0.75e-9 + 0.55e-9) == 8 + 3


def test_data_latency_refuses_a_divider_that_never_toggles():
    ck0 = 0.2e-9 + np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        blocks.data_latency(ck0, [], [])
    ck500 = ck0[1::2] + 0.7e-9
    with pytest.raises(ValueError):
        blocks.data_latency(ck0, ck500, ck500[1::2] + 1.5e-9)


# parameter file

def parse_parameters(text):
    words = " ".join(line for line in text.splitlines() if not line.startswith("#")).split()
    scalars, arrays, index = {}, {}, 0
    while index < len(words):
        key, first = words[index], words[index + 1]
        if re.fullmatch(r"\d+", first) and index + 2 + int(first) <= len(words) and key not in ("data_latency",):
            count = int(first)
            arrays[key] = [float(word) for word in words[index + 2:index + 2 + count]]
            index += 2 + count
        else:
            scalars[key] = float(first)
            index += 2
    return scalars, arrays


def test_parameter_text_round_trip():
    text = blocks.parameter_text("Generated by a test", {"vdd": 1.2, "data_latency": 10, "ui": 5e-10},
                                 {"pulse": np.arange(20) * 1e-3, "preamp_cm": [0.2, 0.3]}, ["note one", "note two"])
    lines = text.splitlines()
    assert lines[0] == "# Generated by a test" and lines[1] == "# note one"
    scalars, arrays = parse_parameters(text)
    assert scalars == {"vdd": 1.2, "data_latency": 10, "ui": 5e-10}
    assert arrays["pulse"] == pytest.approx(list(np.arange(20) * 1e-3))
    assert arrays["preamp_cm"] == [0.2, 0.3]
    assert "pulse 20\n" in text


@pytest.mark.parametrize("scalars, arrays, header", [
    ({"vdd": float("nan")}, {}, "h"),
    ({}, {"pulse": [1.0, float("inf")]}, "h"),
    ({}, {"pulse": []}, "h"),
    ({"vdd": 1.2}, {}, "two\nlines"),
])
def test_parameter_text_refuses(scalars, arrays, header):
    with pytest.raises(ValueError):
        blocks.parameter_text(header, scalars, arrays, [])


# noise budget

def test_offset_sigma_is_the_whole_slicers():
    for vcm, sigma in slicer_offset.SIGMA:
        figure = noise_budget.offset_sigma(vcm)
        assert figure.value == pytest.approx(sigma)
        assert figure.notes[0].startswith("offset_sigma: ") and "offset bench" in figure.notes[0]


def test_offset_sigma_between_and_beyond_the_measured_common_modes():
    (low, first), (middle, second) = slicer_offset.SIGMA[:2]
    assert noise_budget.offset_sigma((low + middle) / 2).value == pytest.approx((first + second) / 2)
    for vcm in (low - 0.05, slicer_offset.SIGMA[-1][0] + 0.05, float("nan")):
        with pytest.raises(SystemExit):
            noise_budget.offset_sigma(vcm)


def test_printed_values():
    assert noise_budget.printed("x\noutput_noise 2.5e-3\ny", "output_noise") == 2.5e-3
    for garbled in ("", "output_noise \n", "output_noise nan", "output_noise 1\noutput_noise 2", "output_noise abc"):
        with pytest.raises(SystemExit):
            noise_budget.printed(garbled, "output_noise")


def test_jitter_refuses_a_falling_slope():
    with pytest.raises(SystemExit):
        noise_budget.clock_jitter(SimpleNamespace(vdd=1.2), 0.7, -1e10)


# ngspice in pipe mode

def test_session_answers_in_order_and_fails_on_an_error(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    folder = SimpleNamespace(folder=tmp_path)
    deck = "divider\nv1 in 0 dc 1\nr1 in out 1k\nr2 out 0 3k\n.end\n"
    session = decks.Session(folder, "divider", deck)
    session("op")
    assert session.value("v(out)") == pytest.approx(0.75)
    session("alter v1 dc = 2")
    session("op")
    assert session.value("v(out)") == pytest.approx(1.5)
    with pytest.raises(SystemExit):
        session("alter vnone dc = 1")
    assert session.process.poll() is not None


# simulations at once

def overlap(starts, count, hold=0.05):
    """Largest number of count simulations that held a start at once."""
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def one():
        starts.take()
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(hold)
        with lock:
            state["now"] -= 1
        starts.give()

    threads = [threading.Thread(target=one) for _ in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert not any(thread.is_alive() for thread in threads)
    return state["most"]


def test_starts_hold_all_but_the_fewest_on_a_busy_machine():
    assert overlap(decks.Starts(fewest=2, cores=8, busy=lambda: 40, poll=0.01), 6) == 2


def test_starts_let_every_simulation_run_on_an_idle_machine():
    assert overlap(decks.Starts(fewest=2, cores=8, busy=lambda: 1, poll=0.01), 6, hold=0.3) == 6


@pytest.mark.parametrize("busy, most", [(8, 5), (9, 2)])
def test_starts_count_the_caller_among_the_busy(busy, most):
    assert overlap(decks.Starts(fewest=2, cores=8, busy=lambda: busy, poll=0.01), 5, hold=0.3) == most


def test_a_simulation_that_never_started_cannot_end():
    with pytest.raises(RuntimeError):
        decks.Starts(cores=8, busy=lambda: 1).give()


def test_runnable_tasks_from_the_load_line(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("5.47 6.14 5.91 3/450 12345\n")
    assert decks.runnable_tasks(path) == 3
    path.write_text("0.10 0.20 0.30 12/301 999\n")
    assert decks.runnable_tasks(path) == 12


@pytest.mark.parametrize("text", ["5.47 6.14 5.91 three/450 12345\n", "5.47 6.14\n", ""])
def test_runnable_tasks_refuse_a_garbled_load_line(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        decks.runnable_tasks(path)


def test_runnable_tasks_refuse_a_missing_load_line(tmp_path):
    with pytest.raises(OSError):
        decks.runnable_tasks(tmp_path / "loadavg")


def test_a_failed_simulation_gives_its_start_back(tmp_path, monkeypatch):
    starts = decks.Starts(fewest=1, cores=8, busy=lambda: 40, poll=0.01)
    monkeypatch.setattr(decks, "STARTS", starts)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    corner = SimpleNamespace(folder=tmp_path)
    for _ in range(2):
        with pytest.raises(SystemExit):
            decks.simulate(corner, "broken", "broken\nv1 in 0 dc 1\nr1 in nowhere\n.end\n")
    assert starts.running == 0
    assert "v(out)" in decks.simulate(corner, "divider", "divider\nv1 in 0 dc 1\nr1 in out 1k\nr2 out 0 1k\n"
                                      ".control\nop\nprint v(out)\n.endc\n.end\n")
    assert starts.running == 0


# parameter files

def write_parameters(tmp_path, text):
    path = tmp_path / "set.params"
    path.write_text(text)
    return path


GOOD_SET = """# generated for a test
vdd 1.2
pulse 3 0.001 0.05
 0.002
dac_mid 2 -0.1 0.1
offset_sigma 0.005
"""


def test_read_parameters_takes_scalars_and_wrapped_arrays(tmp_path):
    table = blocks.read_parameters(write_parameters(tmp_path, GOOD_SET))
    assert table["vdd"] == 1.2
    assert table["pulse"] == [0.001, 0.05, 0.002]
    assert table["dac_mid"] == [-0.1, 0.1]
    assert table["offset_sigma"] == 0.005


@pytest.mark.parametrize("garbled", [
    GOOD_SET.replace("pulse 3", "pulse 4"),              # array shorter than it says
    GOOD_SET.replace("vdd 1.2", "vdd twelve"),
    GOOD_SET.replace("offset_sigma 0.005", "offset_sigma nan"),
    GOOD_SET + "vdd 1.1\n",                               # a key twice
    GOOD_SET.replace("dac_mid 2", "dac_mid 2.5"),
    GOOD_SET + "offset_sigma\n",
])
def test_read_parameters_refuses_garbled_files(tmp_path, garbled):
    with pytest.raises(ValueError):
        blocks.read_parameters(write_parameters(tmp_path, garbled))


def test_read_parameters_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_parameters(tmp_path / "absent.params")
