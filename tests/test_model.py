"""Known-answer tests of the real-number model and its margins, through tests/model/model_check.sv."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
import pam4  # noqa: E402
import plot_margin_scan  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "Vmodel_check"
LATCHES = ("hi_e", "hi_o", "mid_e", "mid_o", "lo_e", "lo_o")
DT = 10e-12
UI = pam4.UI

# Rectangular pulse: main cursor MAIN from 1.0 to 1.5 ns and one post-cursor POST after it. Each
# eye is then 2 MAIN - 6 POST high, and a slicer centred in its eye keeps MAIN - 3 POST each way.
MAIN = 40e-3
POST = 5e-3
GAIN = 2.0
INSTANT = 1.25e-9


def pulse(ramp=0.0):
    """The rectangle, its main cursor tilted by ramp (V/s) about the instant when asked."""
    t = np.arange(400) * DT
    values = np.zeros(t.size)
    main = (t >= 1.0e-9 - 1e-15) & (t < 1.5e-9 - 1e-15)
    values[main] = MAIN + ramp * (t[main] - INSTANT)
    values[(t >= 1.5e-9 - 1e-15) & (t < 2.0e-9 - 1e-15)] = POST
    return values


def params_text(**changes):
    codes = np.arange(-128, 128)
    trims = np.arange(-32, 32)
    keys = {
        "vdd": "1.2", "vcm": "0.6", "temp": "27", "ui": "500e-12", "pulse_dt": "10e-12",
        "pulse": pulse(),
        "preamp_cm": [0.2, 1.0], "preamp_gain": [GAIN, GAIN], "preamp_pole": [1e13, 1e13],
        "preamp_delay": [0.0, 0.0],
        "dac_hi": codes * 1e-3, "dac_mid": codes * 1e-3, "dac_lo": codes * 1e-3,
        **{f"trim_{latch}": trims * 1e-3 for latch in LATCHES},
        **{f"offset_{latch}": "0" for latch in LATCHES},
        "offset_sigma": "8e-3", "latch_resolve": "300e-12", "latch_tau": "20e-12",
        # the edge of age 2 sits in the middle of the main cursor
        "sample_time": "250e-12", "noise_rms": "1e-3", "jitter_rms": "0", "data_latency": "10",
    }
    keys.update(changes)
    lines = ["# known-answer parameters of tests/test_model.py"]
    for key, value in keys.items():
        if value is None:
            continue
        if isinstance(value, str):
            lines.append(f"{key} {value}")
        else:
            values = list(value)
            lines.append(f"{key} {len(values)}")
            lines += [" ".join(f"{number:.9g}" for number in values[first:first + 8])
                      for first in range(0, len(values), 8)]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="session")
def binary():
    done = subprocess.run(["make", "-s", "model-check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return BINARY


def run(binary, tmp_path, text, *arguments, fails=False):
    path = tmp_path / "params.txt"
    path.write_text(text)
    done = subprocess.run([str(binary), f"+params={path}", "+seed=1", *arguments],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    if fails:
        assert done.returncode != 0, output
        return output
    assert done.returncode == 0, output
    return output


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def codes(**values):
    return [f"+{name}={value}" for name, value in values.items()]


# measurements

def test_eye_of_rectangle(binary, tmp_path):
    found = figures(run(binary, tmp_path, params_text(), "+check=measure"))
    for group in ("lower", "middle", "upper"):
        assert found[f"eye_height_{group}_mv"] == pytest.approx((2 * MAIN - 6 * POST) * 1e3, abs=0.01)
        assert found[f"eye_width_{group}_ui"] == pytest.approx(1.0, abs=0.021)


def test_eye_matches_lane_measurement(binary, tmp_path):
    # a smooth channel-like pulse, so that phase and width both matter
    t = np.arange(600) * DT
    shape = np.where(t > 1e-9, (t - 1e-9) / 0.3e-9 * np.exp(1 - (t - 1e-9) / 0.3e-9), 0.0) * 45e-3
    shape[t > 1e-9] -= 3e-3 * np.exp(-(t[t > 1e-9] - 1e-9) / 1.5e-9)
    found = figures(run(binary, tmp_path, params_text(pulse=shape), "+check=measure"))

    # one period folded after the fill, with the pattern running on behind it
    fill = int(np.ceil(shape.size * DT / UI)) + 1
    period = pam4.prbs7_symbols(pam4.PERIOD)
    sent = np.array([period[k % pam4.PERIOD] for k in range(fill + pam4.PERIOD + 20)])
    times = np.arange(0, sent.size * UI, DT)
    wave = sum(level * np.interp(times - k * UI, t, shape, left=0, right=0) for k, level in enumerate(sent))
    expected = measure.eye(times, wave, sent[:fill + pam4.PERIOD], 0.0, skip=fill, step=DT, max_delay=8e-9)
    for index, group in enumerate(("lower", "middle", "upper")):
        assert found[f"eye_height_{group}_mv"] == pytest.approx(expected.heights[index] * 1e3, abs=0.02)
        assert found[f"eye_width_{group}_ui"] == pytest.approx(expected.widths[index], abs=0.021)


@pytest.mark.parametrize("hi, lo", [(70, -90), (90, -70)])
def test_sampling_margin_takes_worse_side(binary, tmp_path, hi, lo):
    found = figures(run(binary, tmp_path, params_text(), "+check=measure", *codes(thr_hi=hi, thr_lo=lo)))
    assert found["sampling_margin_hi_mv"] == pytest.approx(GAIN * 15, abs=0.05)
    assert found["sampling_margin_mid_mv"] == pytest.approx(GAIN * 25, abs=0.05)
    assert found["sampling_margin_lo_mv"] == pytest.approx(GAIN * 15, abs=0.05)


def test_sampling_margin_is_negative_on_the_wrong_side(binary, tmp_path):
    found = figures(run(binary, tmp_path, params_text(), "+check=measure", *codes(thr_hi=120)))
    assert found["sampling_margin_hi_mv"] == pytest.approx(GAIN * -15, abs=0.05)


@pytest.mark.parametrize("offsets", [("3e-3", "-2e-3"), ("-2e-3", "3e-3")])
def test_margin_1e12_takes_worst_latch(binary, tmp_path, offsets):
    text = params_text(offset_mid_e=offsets[0], offset_mid_o=offsets[1])
    found = figures(run(binary, tmp_path, text, "+check=measure", *codes(thr_hi=80, thr_lo=-80)))
    assert found["margin_1e12_mv"] == pytest.approx(25 - 3 - 7.03, abs=0.05)
    assert found["decision_margin_mid_mv"] == pytest.approx(22, abs=0.05)
    assert found["decision_margin_hi_mv"] == pytest.approx(25, abs=0.05)


@pytest.mark.parametrize("trim, margin", [(4, 15 - 2), (-4, 15)])
def test_trim_shift_is_referred_through_the_gain(binary, tmp_path, trim, margin):
    # thr_mid at +10 mV leaves 15 mV above; a trim of +4 mV at the latch raises the trip by 2 mV
    found = figures(run(binary, tmp_path, params_text(), "+check=measure",
                        *codes(thr_hi=80, thr_mid=10, thr_lo=-80, trim_mid_e=trim)))
    assert found["decision_margin_mid_mv"] == pytest.approx(margin, abs=0.05)


def test_margin_1e12_scales_noise_and_jitter(binary, tmp_path):
    quiet = figures(run(binary, tmp_path, params_text(noise_rms="2e-3"), "+check=measure",
                        *codes(thr_hi=80, thr_lo=-80)))
    assert quiet["margin_1e12_mv"] == pytest.approx(25 - 2 * 7.03, abs=0.05)

    # a tilt of 0.1 mV/ps per level and 10 ps of jitter add 3 mV of sigma at the outer levels
    tilted = params_text(pulse=pulse(ramp=1e8), jitter_rms="10e-12")
    found = figures(run(binary, tmp_path, tilted, "+check=measure", *codes(thr_hi=80, thr_lo=-80)))
    assert found["decision_margin_hi_mv"] == pytest.approx(25, abs=0.05)
    assert found["margin_1e12_mv"] == pytest.approx(25 - 7.03 * np.sqrt(1 + 9), abs=0.05)


def test_margin_falls_away_from_the_instant(binary, tmp_path):
    text = params_text()
    near = figures(run(binary, tmp_path, text, "+check=measure", "+shift_ps=-100", *codes(thr_hi=80, thr_lo=-80)))
    far = figures(run(binary, tmp_path, text, "+check=measure", "+shift_ps=300", *codes(thr_hi=80, thr_lo=-80)))
    assert near["decision_margin_mid_mv"] == pytest.approx(25, abs=0.05)
    assert far["decision_margin_mid_mv"] < -10


# the model in time

def windows(output):
    rows = re.findall(r"(?m)^window ([01]{16})$", output)
    return np.array([[int(bit) for bit in row] for row in rows])


def first_edge_after(release):
    """Index of the first even latch edge after reset release, edge n sitting at 250 ps + n UI."""
    index = int(np.floor((release - 250e-12) / UI)) + 1
    return index + index % 2


def test_prbs_arrives_in_order_and_on_time(binary, tmp_path):
    release, tx_on = 20e-9, 103.2e-9
    output = run(binary, tmp_path, params_text(), "+check=model", "+windows=120", "+release_ns=20",
                 "+tx_on_ps=103200", *codes(thr_hi=80, thr_lo=-80))
    received = measure.symbols_from_outputs(windows(output))
    pattern = pam4.prbs7_symbols(pam4.PERIOD)
    starts = [index for index in range(received.size - pam4.PERIOD)
              if np.array_equal(received[index:index + pam4.PERIOD], pattern)]

    # symbol k leaves at k UI and the edge of age 2 decides it
    first_sent = int(np.ceil(tx_on / UI))
    assert starts and starts[0] == first_sent + 2 - first_edge_after(release)
    assert np.array_equal(received[starts[0]:], np.resize(pattern, received.size - starts[0]))


@pytest.mark.parametrize("obs, expected", [(1, lambda level: level > 2), (2, lambda level: level > -2),
                                           (3, lambda level: False)])
def test_obs_puts_one_slicer_on_lsb(binary, tmp_path, obs, expected):
    output = run(binary, tmp_path, params_text(), "+check=model", "+windows=120", "+tx_on_ps=100000",
                 f"+obs={obs}", *codes(thr_hi=80, thr_lo=-80))
    bits = windows(output).ravel()
    msb, lsb = bits[0::2], bits[1::2]
    pattern = pam4.prbs7_symbols(pam4.PERIOD)
    mids = (pattern > 0).astype(int)
    start = next(index for index in range(msb.size - pam4.PERIOD)
                 if np.array_equal(msb[index:index + pam4.PERIOD], mids))
    assert np.array_equal(lsb[start:start + pam4.PERIOD], [int(expected(level)) for level in pattern])


@pytest.mark.parametrize("trim, bit", [(2, 0), (-2, 1)])
def test_positive_trim_raises_the_trip_point(binary, tmp_path, trim, bit):
    output = run(binary, tmp_path, params_text(noise_rms="0.1e-3"), "+check=model", f"+trim_mid_e={trim}")
    rows = windows(output)
    assert rows.shape[0] > 40
    assert np.all(rows[:, [0, 4, 8, 12]] == bit)


def test_unresolved_input_decides_at_random(binary, tmp_path):
    output = run(binary, tmp_path, params_text(noise_rms="0"), "+check=model", "+windows=100")
    ones = windows(output)[:, [0, 4, 8, 12]].mean()
    assert 0.3 < ones < 0.7


def test_stuck_far_end_stays_idle(binary, tmp_path):
    arguments = ("+check=model", "+tx_on_ps=60000", *codes(thr_hi=80, thr_lo=-80, trim_mid_e=2, trim_mid_o=2))
    stuck = windows(run(binary, tmp_path, params_text(noise_rms="0.1e-3", tx_stuck_idle="1"), *arguments))
    assert np.all(measure.symbols_from_outputs(stuck) == -1)
    free = windows(run(binary, tmp_path, params_text(noise_rms="0.1e-3"), *arguments))
    assert np.any(measure.symbols_from_outputs(free) == 3)


def test_reset_holds_clocks_and_data(binary, tmp_path):
    found = run(binary, tmp_path, params_text(), "+check=model", "+release_ns=50", "+windows=4")
    assert "reset_ck125_edges = 0" in found
    assert "reset_data = " + "0" * 16 in found


# refused parameter files

def without(text, key):
    return "\n".join(line for line in text.splitlines() if not line.startswith(key + " ")) + "\n"


@pytest.mark.parametrize("text, message", [
    (without(params_text(), "noise_rms"), "lacks noise_rms"),
    (params_text().replace("pulse 400", "pulse 401"), "declares 401 values"),
    (params_text().replace("data_latency 10", "data_latency 10 11"), "more values than it declares"),
    (params_text(temp="nan"), "temp has no value"),
    (params_text(speed="3"), "unknown key speed"),
    (params_text(vcm="1.2"), "outside"),
    (params_text() + "vdd 1.2\n", "given twice"),
    (params_text(dac_lo=np.arange(-128, 127) * 1e-3), "255 values, not 256"),
    (params_text(trim_hi_o=np.arange(-32, 33) * 1e-3), "65 values, not 64"),
    (params_text(data_latency="8"), "data_latency 8 is no whole number"),
    ("", "holds no parameters"),
])
def test_garbled_parameters_fail(binary, tmp_path, text, message):
    output = run(binary, tmp_path, text, "+check=measure", fails=True)
    assert message in output


def test_missing_parameter_file_fails(binary, tmp_path):
    done = subprocess.run([str(binary), f"+params={tmp_path / 'none.txt'}", "+seed=1", "+check=measure"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr


def test_missing_seed_fails(binary, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params_text())
    done = subprocess.run([str(binary), f"+params={path}", "+check=measure"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no +seed" in done.stdout + done.stderr


# scan plot

def scan_text(rows):
    return "\n".join([",".join(plot_margin_scan.COLUMNS)] + [",".join(map(str, row)) for row in rows]) + "\n"


def test_scan_plot_is_small(tmp_path):
    phases = np.arange(-500, 501, 10.0)
    curve = 25 - (phases / 100) ** 2
    rows = [[phase] + [value] * 3 + [value - 7] * 3 for phase, value in zip(phases, curve)]
    (tmp_path / "scan.csv").write_text(scan_text(rows))
    scan = plot_margin_scan.read_scan(tmp_path / "scan.csv")
    assert scan["margin_mid_mv"].max() == pytest.approx(25)
    plot_margin_scan.plot_scan(scan, tmp_path / "scan.png", "test")
    assert 0 < (tmp_path / "scan.png").stat().st_size < 60_000


@pytest.mark.parametrize("text", [
    "",
    "phase_ps,margin_hi_mv\n0,1\n",
    scan_text([[0, 1, 2, 3, 4, 5, 6], [10, 1, 2, 3, 4, 5]]),
    scan_text([[0, 1, 2, 3, 4, 5, 6], [10, 1, 2, "x", 4, 5, 6]]),
    scan_text([[10, 1, 2, 3, 4, 5, 6], [0, 1, 2, 3, 4, 5, 6]]),
    scan_text([[0, 1, 2, 3, 4, 5, 6], [10, 1, 2, "nan", 4, 5, 6]]),
])
def test_garbled_scan_fails(tmp_path, text):
    (tmp_path / "scan.csv").write_text(text)
    with pytest.raises(ValueError):
        plot_margin_scan.read_scan(tmp_path / "scan.csv")
