"""The latch bench's measurements, run on ideal clock and latch waveforms of known timing."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "latch.sp"
SUPPLY = 1.2
PERIOD = 1e-9

# ckp crosses vdd/2 at 0.32 ns and every period after
CKP = "vckp ckp 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)"


def bench_lines(deck=DECK):
    """The bench's transient and measurement lines, as the bench has them."""
    lines = [line for line in deck.read_text().splitlines() if line.startswith((".tran", ".meas"))]
    if not any(line.startswith(".tran") for line in lines) or not any("edge_ps" in line for line in lines):
        raise RuntimeError(f"{deck} has no transient or no edge_ps measurement")
    return lines


def rail(name, start, rise, fall, low=0.0, high=SUPPLY):
    """A 1 GHz clock that first rises through vdd/2 at start; rise and fall are 20 to 80 %."""
    ramp_up, ramp_down = rise / 0.6, fall / 0.6
    width = PERIOD / 2 - ramp_up
    return f"v{name} {name} 0 pulse({low} {high} {start - ramp_up / 2} {ramp_up} {ramp_down} {width} {PERIOD})"


def output(name, clock_edge, rise_delay, fall_delay):
    """A latch output at half rate that rises rise_delay after a clock edge and falls fall_delay
    after the next one."""
    start = clock_edge + rise_delay - 10e-12
    width = PERIOD + fall_delay - rise_delay - 20e-12
    return f"v{name} {name} 0 pulse(0 {SUPPLY} {start} 20p 20p {width} {2 * PERIOD})"


def run(tmp_path, ck0=(60e-12, 50e-12), ck180=(60e-12, 50e-12), delays=(400e-12, 420e-12, 430e-12, 450e-12),
        ck180_high=SUPPLY):
    """ck0 rises at 0.5 ns and ck180 at 1.0 ns, each period after; delays are even rise and fall,
    odd rise and fall, from the latch's own clock edge to its q at vdd/2."""
    even_rise, even_fall, odd_rise, odd_fall = delays
    lines = ["stand-in for the latch bench", f".param vdd={SUPPLY}", CKP,
             rail("ck0", 0.5e-9, *ck0),
             rail("ck180", 1.0e-9, *ck180, high=ck180_high),
             output("qe", 8.5e-9, even_rise, even_fall),
             output("qo", 9.0e-9, odd_rise, odd_fall),
             *bench_lines(), ".end"]
    (tmp_path / "standin.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True)
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout, re.M)}


def test_known_answer(tmp_path):
    figures = run(tmp_path)
    assert figures["resolve_ps"] == pytest.approx(450, abs=2)
    assert figures["edge_ps"] == pytest.approx(60, abs=1)
    assert figures["buffer_delay"] == pytest.approx(180e-12, abs=2e-12)


@pytest.mark.parametrize("ck0, ck180", [((72e-12, 50e-12), (60e-12, 40e-12)), ((60e-12, 40e-12), (50e-12, 72e-12))])
def test_edge_takes_the_slowest_of_either_rail(tmp_path, ck0, ck180):
    assert run(tmp_path, ck0, ck180)["edge_ps"] == pytest.approx(72, abs=1)


@pytest.mark.parametrize("delays", [(480e-12, 400e-12, 410e-12, 420e-12), (400e-12, 410e-12, 420e-12, 480e-12)])
def test_resolve_takes_the_slowest_latch_in_either_order(tmp_path, delays):
    assert run(tmp_path, delays=delays)["resolve_ps"] == pytest.approx(480, abs=2)


def test_a_rail_that_never_switches_gives_no_edge(tmp_path):
    figures = run(tmp_path, ck180_high=0.0)
    assert "edge_ps" not in figures


def test_a_rail_short_of_full_swing_gives_no_edge(tmp_path):
    figures = run(tmp_path, ck180_high=0.7 * SUPPLY)
    assert "edge_ps" not in figures


def test_bench_without_the_edge_measurement_fails(tmp_path):
    stripped = tmp_path / "latch.sp"
    stripped.write_text("\n".join(line for line in DECK.read_text().splitlines() if "edge_ps" not in line) + "\n")
    with pytest.raises(RuntimeError):
        bench_lines(stripped)
