"""Known-answer tests of the preamp bench's peaking, on a stand-in with an RLC response."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "preamp.sp"
STANDIN = ROOT / "tests" / "cases" / "preamp_standin.sp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The stand-in's L and C put f0 at 2 GHz with sqrt(L/C) = 0.2516 ohm, so Q = 0.2516 / R.
SQRT_L_OVER_C = math.sqrt(0.633e-9 / 10e-12)
F0 = 1 / (2 * math.pi * math.sqrt(0.633e-9 * 10e-12))


def peak_db(q):
    """Peak of a second-order low-pass over its DC gain."""
    if q <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def response(f, q, drive=1.0):
    """Differential gain of the stand-in at f."""
    x = f / F0
    return drive / complex(1 - x * x, x / q)


def run_bench(tmp_path, r_damp, q_slope=0.0, drive=1.0):
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include ip/preamp.sp", f".include {STANDIN}")
    body = re.sub(r"(?m)^\.include ip/", f".include {ROOT}/ip/", body)
    header = [
        f".lib {PDK}/models/cornerMOSlv.lib mos_tt",
        f".lib {PDK}/models/cornerRES.lib res_typ",
        f".lib {PDK}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2 vcm=0.6",
        f".param r_damp={r_damp} q_slope={q_slope} drive={drive}",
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


def test_flat_response_has_no_peaking(tmp_path):
    code, output = run_bench(tmp_path, SQRT_L_OVER_C / 0.5)
    assert code == 0, output[-2000:]
    values = figures(output)
    assert values["peaking_db"] == pytest.approx(0.0, abs=0.01)
    assert len([name for name in values if name.startswith("peaking_db_at_")]) == 33


@pytest.mark.parametrize("drive", [1.0, -1.0])
def test_gain_is_read_at_1_ghz_with_its_sign(tmp_path, drive):
    # 970 MHz, the point before, is 1.2 % higher at this Q
    code, output = run_bench(tmp_path, SQRT_L_OVER_C / 0.5, drive=drive)
    assert code == 0, output[-2000:]
    values = figures(output)
    wanted = response(1e9, 0.5, drive)
    assert values["gain_at_600"] == pytest.approx(math.copysign(abs(wanted), wanted.real), rel=2e-3)


@pytest.mark.parametrize("q_slope, worst_mv", [(0.5, 200), (-0.5, 1000)])
def test_worst_step_is_found_at_either_end(tmp_path, q_slope, worst_mv):
    # Q is 1.2 at the worst end of the sweep and under 0.7 at the other
    factor = 1 - q_slope * 0.8 if worst_mv == 200 else 1 + q_slope * 0.8
    code, output = run_bench(tmp_path, SQRT_L_OVER_C / 1.2 / factor, q_slope)
    assert code == 0, output[-2000:]
    values = figures(output)
    steps = {name: value for name, value in values.items() if name.startswith("peaking_db_at_")}
    assert values["peaking_db"] == pytest.approx(peak_db(1.2), abs=0.05)
    assert values["peaking_db"] == max(steps.values())
    assert steps[f"peaking_db_at_{worst_mv}"] == values["peaking_db"]
    other = 1000 if worst_mv == 200 else 200
    assert steps[f"peaking_db_at_{other}"] == pytest.approx(0.0, abs=0.01)


def test_dead_output_fails(tmp_path):
    code, output = run_bench(tmp_path, SQRT_L_OVER_C / 1.2, drive=0.0)
    assert code != 0
    assert "ERROR: no output" in output
    assert "peaking_db" not in figures(output)
