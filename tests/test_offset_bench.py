"""The offset bench's trim search and residual search, run on comparators with known trip points."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "offset.sp"
LATCHES = ["hi_e", "hi_o", "mid_e", "mid_o", "lo_e", "lo_o"]
SLICERS = ["hi", "mid", "lo"]
SUPPLY = 1.2
LSB = 1.1e-3          # trip shift a code, at the slicer input
RESOLUTION = 0.4e-3   # the bench's search resolution
SPAN = 32e-3          # the bench's search range each way
UNTRIMMED_RESOLUTION = 1e-3
UNTRIMMED_SPAN = 64e-3

# Each stand-in latch trips at offset + LSB * code, with the code read from its six trim
# bits, and its segment node is the same 200 kohm divider and 96 fF as in the cell.
STANDIN = """
.subckt standin_latch inp inn t0 t1 t2 t3 t4 t5 q vdd vss offset=0 stuck=-1
rcmp inp inmid 200k
rcmn inn inmid 200k
ccm inmid vss 96f
bcode code vss v = u(v(t0) - 0.6) + 2 * u(v(t1) - 0.6) + 4 * u(v(t2) - 0.6) + 8 * u(v(t3) - 0.6)
+ + 16 * u(v(t4) - 0.6) - 32 * u(v(t5) - 0.6)
bq q vss v = stuck >= 0 ? stuck : 0.6 * (1 + tanh((v(inp) - v(inn) - offset - {lsb} * v(code)) / 1n))
.ends standin_latch

"""


def bench_parts():
    """The bench's segment-node start lines and its control block, as the bench has them."""
    text = DECK.read_text()
    starts = [line for line in text.splitlines() if line.startswith((".param ic_", ".ic "))]
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    if not starts or control is None:
        raise RuntimeError(f"{DECK} has no segment-node start or no control block")
    return starts, control.group(0)


def standin_deck(offsets, stuck=None, drop=None):
    """A deck with the bench's control block around six stand-in latches."""
    stuck = stuck or {}
    starts, control = bench_parts()
    lines = ["stand-in for the offset bench", f".param vdd={SUPPLY} lsb={LSB}", STANDIN,
             "vdd vdd 0 dc {vdd}", "vcm cm 0 dc 0.6"]
    for slicer in SLICERS:
        lines += [f"vinp_{slicer} in_{slicer}_p cm dc 0", f"vinn_{slicer} in_{slicer}_n cm dc 0"]
    for latch in LATCHES:
        lines += [f"vtrim_{latch}{bit} trim_{latch}{bit} 0 dc 0" for bit in range(6)]
    for slicer in SLICERS:
        lines += [f"bsum_{slicer}_p sum_{slicer}_p 0 v = 0.68 + (v(in_{slicer}_p) - v(in_{slicer}_n)) / 2",
                  f"bsum_{slicer}_n sum_{slicer}_n 0 v = 0.68 - (v(in_{slicer}_p) - v(in_{slicer}_n)) / 2"]
        for phase in ("e", "o"):
            latch = f"{slicer}_{phase}"
            trims = " ".join(f"trim_{latch}{bit}" for bit in range(6))
            output = f"t_{latch}" if latch != drop else f"unread_{latch}"
            lines.append(f"xsa{phase}_{slicer} sum_{slicer}_p sum_{slicer}_n {trims} {output} vdd 0 standin_latch"
                         f" offset={offsets[latch]} stuck={stuck.get(latch, -1)}")
    return "\n".join(lines + starts + [control, ".end", ""])


def run(tmp_path, offsets, stuck=None, drop=None):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "standin.sp").write_text(standin_deck(offsets, stuck, drop))
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return done.returncode, log, figures


def expected(offset):
    """Code and trip point that a successive approximation from the sign bit reaches."""
    codes = [code for code in range(-32, 32) if offset + LSB * code < 0]
    code = max(codes) if codes else -32
    return code, offset + LSB * code


OFFSETS = {"hi_e": 12.34e-3, "hi_o": -7.91e-3, "mid_e": 3.05e-3, "mid_o": -0.52e-3, "lo_e": 20.0e-3, "lo_o": -25.27e-3}


def test_known_trims_and_residuals(tmp_path):
    returncode, log, figures = run(tmp_path, OFFSETS)
    assert returncode == 0 and "Error" not in log, log[-2000:]
    worst = 0.0
    for latch, offset in OFFSETS.items():
        code, trip = expected(offset)
        assert figures[f"trim_{latch}"] == code, latch
        assert figures[f"residual_{latch}_mv"] == pytest.approx(trip * 1e3, abs=RESOLUTION * 1e3 / 2 + 1e-3), latch
        assert figures[f"offset_{latch}_mv"] == pytest.approx(offset * 1e3, abs=UNTRIMMED_RESOLUTION * 1e3 / 2), latch
        worst = max(worst, abs(trip))
    assert figures["residual_mv"] == pytest.approx(worst * 1e3, abs=RESOLUTION * 1e3 / 2 + 1e-3)
    assert figures["end_codes"] == 0


@pytest.mark.parametrize("latch", ["hi_e", "lo_o"])
@pytest.mark.parametrize("offset", [60e-3, -50e-3])
def test_worst_latch_first_or_last(tmp_path, latch, offset):
    """A saturated trim leaves a residual of either sign, found wherever the latch sits."""
    offsets = {name: 2.0e-3 for name in LATCHES}
    offsets[latch] = offset
    returncode, log, figures = run(tmp_path, offsets)
    assert returncode == 0 and "Error" not in log, log[-2000:]
    code, trip = expected(offset)
    assert figures[f"trim_{latch}"] == code
    assert figures[f"residual_{latch}_mv"] == pytest.approx(trip * 1e3, abs=RESOLUTION * 1e3 / 2 + 1e-3)
    assert figures["residual_mv"] == pytest.approx(abs(trip) * 1e3, abs=RESOLUTION * 1e3 / 2 + 1e-3)
    assert figures[f"offset_{latch}_mv"] == pytest.approx(offset * 1e3, abs=UNTRIMMED_RESOLUTION * 1e3 / 2)
    assert figures["end_codes"] == 1


# Codes +30 and -32 count as ends, because the logic may keep +31 or -32 from them, and +29 and
# -31 do not. The same offsets on the first and the last latch, either way round.
@pytest.mark.parametrize("first, last, ends", [
    (-33.5e-3, -32.5e-3, 1), (-32.5e-3, -33.5e-3, 1),
    (33.5e-3, 36e-3, 1), (36e-3, 33.5e-3, 1),
    (-33.5e-3, 36e-3, 2), (33.5e-3, -32.5e-3, 0),
])
def test_end_codes(tmp_path, first, last, ends):
    offsets = dict(OFFSETS, hi_e=first, lo_o=last)
    returncode, log, figures = run(tmp_path, offsets)
    assert returncode == 0 and "Error" not in log, log[-2000:]
    assert [figures["trim_hi_e"], figures["trim_lo_o"]] == [expected(first)[0], expected(last)[0]]
    assert figures["end_codes"] == ends


def test_offset_beyond_the_search_is_noted(tmp_path):
    returncode, log, figures = run(tmp_path, dict(OFFSETS, mid_e=UNTRIMMED_SPAN + 10e-3))
    assert returncode == 0
    assert "latch mid_e: untrimmed trip point beyond" in log
    assert "latch mid_o: untrimmed" not in log


def test_stuck_latch_fails_the_row(tmp_path):
    returncode, log, figures = run(tmp_path, OFFSETS, stuck={"mid_o": 0.0})
    assert returncode == 0
    assert figures["residual_mv"] >= SPAN * 1e3 - RESOLUTION * 1e3
    assert "latch mid_o: untrimmed trip point beyond" in log


def test_output_between_levels_fails_the_row(tmp_path):
    returncode, log, figures = run(tmp_path, OFFSETS, stuck={"lo_e": SUPPLY / 2})
    assert "latch lo_e: output neither high nor low" in log
    assert figures["residual_mv"] == pytest.approx(SPAN * 1e3)


def test_missing_output_is_an_error(tmp_path):
    returncode, log, figures = run(tmp_path, OFFSETS, drop="hi_o")
    assert re.search(r"(?m)^Error", log) or returncode != 0
