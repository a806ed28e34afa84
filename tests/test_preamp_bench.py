"""Known-answer tests of the preamp bench on stand-in preamps of known response, loop gain and hysteresis."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "preamp.sp"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "preamp_standin.sp"
PAIR = CASES / "preamp_standin_pair.sp"
HYSTERESIS = CASES / "preamp_standin_hysteresis.sp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The stand-in's L and C put f0 at 2 GHz with sqrt(L/C) = 0.2516 ohm, so Q = 0.2516 / R.
SQRT_L_OVER_C = math.sqrt(0.633e-9 / 10e-12)
F0 = 1 / (2 * math.pi * math.sqrt(0.633e-9 * 10e-12))

DEFAULTS = {"r_damp": SQRT_L_OVER_C / 0.5, "q_slope": 0.0, "drive": 1.0, "ratio": 2.0,
            "gain_h": 100.0, "feedback": 2.0, "offset_h": 0.0}


def peak_db(q):
    """Peak of a second-order low-pass over its DC gain."""
    if q <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def response(f, q, drive=1.0):
    """Differential gain of the stand-in at f."""
    x = f / F0
    return drive / complex(1 - x * x, x / q)


def fold_width(gain_h, feedback):
    """Input between the two folds of s = tanh(gain_h * vin + feedback * s), in volts."""
    s = math.sqrt(1 - 1 / feedback)
    return 2 * abs(math.atanh(s) - feedback * s) / gain_h


def run_bench(tmp_path, standin=STANDIN, standin_text=None, **params):
    values = DEFAULTS | params
    if standin_text is not None:
        standin = tmp_path / "standin.sp"
        standin.write_text(standin_text)
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include ip/preamp.sp", f".include {standin}")
    body = re.sub(r"(?m)^\.include ip/", f".include {ROOT}/ip/", body)
    header = [
        f".lib {PDK}/models/cornerMOSlv.lib mos_tt",
        f".lib {PDK}/models/cornerRES.lib res_typ",
        f".lib {PDK}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2 vcm=0.6",
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
    ]
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {PDK}/osdi/{name}.osdi\n" for name in ("psp103", "r3_cmc")))
    (tmp_path / "run.sp").write_text("\n".join([title, *header, body]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output):
        found[name] = float(value)
    return found


# response and peaking

def test_flat_response_has_no_peaking(tmp_path):
    code, output = run_bench(tmp_path)
    assert code == 0, output[-2000:]
    values = figures(output)
    assert values["peaking_db"] == pytest.approx(0.0, abs=0.01)
    assert len([name for name in values if name.startswith("peaking_db_at_")]) == 33


@pytest.mark.parametrize("drive", [1.0, -1.0])
def test_gain_is_read_at_1_ghz_with_its_sign(tmp_path, drive):
    # 970 MHz, the point before, is 1.2 % higher at this Q; the bench's 22 fF load takes 0.3 % off
    code, output = run_bench(tmp_path, drive=drive)
    assert code == 0, output[-2000:]
    values = figures(output)
    wanted = response(1e9, 0.5, drive)
    assert values["gain_at_600"] == pytest.approx(math.copysign(abs(wanted), wanted.real), rel=5e-3)


@pytest.mark.parametrize("q_slope, worst_mv", [(0.5, 200), (-0.5, 1000)])
def test_worst_step_is_found_at_either_end(tmp_path, q_slope, worst_mv):
    # Q is 1.2 at the worst end of the sweep and under 0.7 at the other
    factor = 1 - q_slope * 0.8 if worst_mv == 200 else 1 + q_slope * 0.8
    code, output = run_bench(tmp_path, r_damp=SQRT_L_OVER_C / 1.2 / factor, q_slope=q_slope)
    assert code == 0, output[-2000:]
    values = figures(output)
    steps = {name: value for name, value in values.items() if name.startswith("peaking_db_at_")}
    assert values["peaking_db"] == pytest.approx(peak_db(1.2), abs=0.05)
    assert values["peaking_db"] == max(steps.values())
    assert steps[f"peaking_db_at_{worst_mv}"] == values["peaking_db"]
    other = 1000 if worst_mv == 200 else 200
    assert steps[f"peaking_db_at_{other}"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("q_slope, low_mv", [(-0.5, 200), (0.5, 1000)])
def test_smallest_gain_is_found_at_either_end(tmp_path, q_slope, low_mv):
    # Q is 0.5 in the middle of the sweep; the end with the most damping has the least gain at 1 GHz
    code, output = run_bench(tmp_path, r_damp=SQRT_L_OVER_C / 0.5, q_slope=q_slope)
    assert code == 0, output[-2000:]
    values = figures(output)
    damping = 1 + q_slope * (2 * low_mv / 1000 - 1.2)
    wanted = 20 * math.log10(abs(response(1e9, 0.5 / damping)))
    steps = {name: value for name, value in values.items() if name.startswith("gain_at_")}
    assert values["gain_min_db"] == pytest.approx(wanted, abs=0.06)
    assert values["gain_min_db"] == pytest.approx(20 * math.log10(min(steps.values())), abs=1e-4)
    assert steps[f"gain_at_{low_mv}"] == min(steps.values())
    other = 1000 if low_mv == 200 else 200
    assert 20 * math.log10(steps[f"gain_at_{other}"]) > wanted + 1


def test_wrong_sign_counts_as_very_low_gain(tmp_path):
    code, output = run_bench(tmp_path, drive=-1.0)
    assert code == 0, output[-2000:]
    assert figures(output)["gain_min_db"] == pytest.approx(-60.0, abs=1e-6)


def test_dead_output_fails(tmp_path):
    code, output = run_bench(tmp_path, r_damp=SQRT_L_OVER_C / 1.2, drive=0.0)
    assert code != 0
    assert "ERROR: no output" in output
    assert "peaking_db" not in figures(output)


# loop gain

@pytest.mark.parametrize("ratio", [2.0, 4.0])
def test_loop_gain_of_a_known_pair(tmp_path, ratio):
    # the pair's own gds and the bench's loads take 3 to 6 % off 1 / ratio
    code, output = run_bench(tmp_path, standin=PAIR, ratio=ratio)
    assert code == 0, output[-2000:]
    values = figures(output)
    assert values["loop_gain"] == pytest.approx(0.95 / ratio, rel=0.06)
    steps = [value for name, value in values.items() if name.startswith("loop_gain_at_")]
    assert len(steps) == 33
    assert values["loop_gain"] == max(steps)


def test_latched_pair_shows_as_latched(tmp_path):
    # A latched pair reads above 1 and then never lets the output cross zero on the way down.
    code, output = run_bench(tmp_path, standin=PAIR, ratio=0.5)
    values = figures(output)
    if "ERROR: the cross-coupled pair is latched" not in output:
        assert values["loop_gain"] > 1.5
        assert "ERROR: the output difference does not cross zero" in output
    assert code != 0
    assert "hysteresis_mv" not in values


def test_rlc_standin_has_no_loop_gain(tmp_path):
    code, output = run_bench(tmp_path)
    assert code == 0, output[-2000:]
    assert figures(output)["loop_gain"] == pytest.approx(0.0, abs=0.01)


def test_missing_pair_fails(tmp_path):
    text = STANDIN.read_text()
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith(("xmn9 ", "xmn10 ")))
    code, output = run_bench(tmp_path, standin_text=stripped)
    assert code != 0
    assert "loop_gain" not in figures(output)


def test_truncated_preamp_fails(tmp_path):
    text = STANDIN.read_text()
    code, output = run_bench(tmp_path, standin_text=text[:text.index("lp lp outp")])
    assert code != 0
    assert "gain_min_db" not in figures(output)


# hysteresis

def test_linear_preamp_has_no_hysteresis(tmp_path):
    code, output = run_bench(tmp_path)
    assert code == 0, output[-2000:]
    values = figures(output)
    assert values["hysteresis_mv"] == pytest.approx(0.0, abs=0.01)
    assert {f"hysteresis_mv_at_{mv}" for mv in (200, 600, 1000)} <= set(values)


@pytest.mark.parametrize("gain_h, drive, offset_h", [(100.0, 1.0, 0.0), (200.0, 1.0, 0.0), (100.0, -1.0, 0.0),
                                                     (200.0, -1.0, 0.003)])
def test_known_hysteresis(tmp_path, gain_h, drive, offset_h):
    # 10.66 mV at a gain of 100, half at 200, either output sign, off centre too
    code, output = run_bench(tmp_path, standin=HYSTERESIS, gain_h=gain_h, drive=drive, offset_h=offset_h)
    assert code == 0, output[-2000:]
    values = figures(output)
    wanted = fold_width(gain_h, 2.0) * 1e3
    assert values["hysteresis_mv"] == pytest.approx(wanted, abs=0.12)
    for mv in (200, 600, 1000):
        assert values[f"hysteresis_mv_at_{mv}"] == pytest.approx(wanted, abs=0.12)


def test_output_that_never_crosses_fails(tmp_path):
    code, output = run_bench(tmp_path, standin=HYSTERESIS, offset_h=0.05)
    assert code != 0
    assert "does not cross zero" in output
    assert "hysteresis_mv" not in figures(output)
