"""Back-end bench: PRBS7 stimulus for bench/backend.sp, the count of its wrong outputs and the first stage's timing."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pam4  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "bench" / "backend_stimulus.sp"
WAVES = "backend.txt"
STAGE_WAVES = "first_stage.txt"

# bench clock, edge j of ckp at FIRST_EDGE + j * PERIOD; the odd latches take the ckn edges between
PERIOD = 1e-9
FIRST_EDGE = 0.3e-9
CLOCK_RAMP = 40e-12

# The bench sends PRBS7 symbols from START on: stream symbol 2j to the even latches at edge j and
# 2j + 1 to the odd ones. We start there because from symbol 110 on, ten symbols of each obs setting
# give both decoders a symbol on which that setting's lsb differs from every other setting's.
START = 108

# Reset is released in the ck0 low phase after edge RESET_EDGE. The divider's first ck500e edge then
# ends the next ck0 high phase, so word 0 holds the stream symbols of edges RESET_EDGE + 1 to
# RESET_EDGE + 4 and is on data at the second ck125 crossing; each later crossing holds the next word.
RESET_EDGE = 0
RESET_RELEASE = FIRST_EDGE + RESET_EDGE * PERIOD + 0.8e-9
FIRST_SYMBOL = 2 * (RESET_EDGE + 1)
FIRST_CROSSING = 2

# StrongARM outputs. A slicer decides late on a symbol next to its threshold and early on the
# others. The late decision is the latch bench's 20 mV shape at slow (160 ps falling and 83 ps
# rising edges, 20 to 80 %, back at vdd/2 601 ps after the latch's clock pin), with the fall moved
# to 251 ps so that the SR latch output here crosses vdd/2 500 ps after the clock pin at slow, the
# latch_resolve row's limit. The early one is the extracted slicer at fast with 300 mV at its
# input: the falling side crosses vdd/2 75 ps after the clock pin with a 35 ps edge and is back at
# 559 ps with a 51 ps edge, which puts the SR latch output here at about 150 ps at fast. Each
# follows the clock buffer's delay at its own corner (141 ps at slow, 80 ps at fast), and both hold
# at every corner. 8 kohm is the 0.6 um precharge device at mid-swing at slow.
LATE = {"fall": 141e-12 + 251e-12, "fall_ramp": 160e-12 / 0.6, "rise": 141e-12 + 601e-12, "rise_ramp": 83e-12 / 0.6}
EARLY = {"fall": 80e-12 + 75e-12, "fall_ramp": 35e-12 / 0.6, "rise": 80e-12 + 559e-12, "rise_ramp": 51e-12 / 0.6}
THRESHOLDS = {"hi": 2, "mid": 0, "lo": -2}
LINE_RESISTANCE = "8k"

# logic outputs (obs, rst) as the standard cells' sg13g2_dfrbp_1 drives them
LOGIC_RAMP = 50e-12
LOGIC_RESISTANCE = "2k"

# Each obs setting holds for SYMBOLS_PER_SETTING symbols. The select changes 100 ps after the clock
# edge of the first symbol of the next setting. lsb then moves while the first stage samples the odd
# symbol before it, so that symbol's lsb is not compared.
SETTINGS = (("gray", (0, 0)), ("obs_hi", (1, 0)), ("obs_lo", (0, 1)), ("obs_zero", (1, 1)))
SYMBOLS_PER_SETTING = 10
OBS_DELAY = 100e-12
SLICERS = ("hi", "mid", "lo")
DATA = 16
STOP = 26e-9

# a sampled output counts as right only within 10 % of its own rail
RAIL_FRACTION = 0.1

# first demultiplexer stage: decoder outputs and the clocks that sample them, by phase
STAGE_CLOCKS = {"e": ("ck500e", "ck500eb"), "o": ("ck500o", "ck500ob")}
STAGE_NAMES = ["v(vdd)"] + [f"v({bit}_{phase})" for phase in STAGE_CLOCKS for bit in ("msb", "lsb")] + [
    f"v({clock})" for clocks in STAGE_CLOCKS.values() for clock in clocks]


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def symbol_count():
    return 2 * (int(STOP / PERIOD) + 2)


def stream():
    """PRBS7 bits and symbols of the stream that the bench sends, from symbol START on."""
    bits = pam4.prbs7(2 * (START + symbol_count()))[2 * START:]
    return bits, pam4.symbols_from_bits(bits)


def obs_changes():
    """(time, obs bits) of every change of the select."""
    changes = []
    for number, (_, bits) in enumerate(SETTINGS[1:], 1):
        symbol = FIRST_SYMBOL + number * SYMBOLS_PER_SETTING
        changes.append((edge_time(symbol // 2) + OBS_DELAY, bits))
    return changes


def expected_outputs():
    """(data bit, word, setting, value) of every compared output.

    Symbol FIRST_SYMBOL + 8n + s of the stream is on data[2s] (msb) and data[2s + 1] (lsb) of word n."""
    bits, symbols = stream()
    out = []
    for number, (setting, _) in enumerate(SETTINGS):
        first = FIRST_SYMBOL + number * SYMBOLS_PER_SETTING
        for index in range(first, first + SYMBOLS_PER_SETTING):
            word, slot = divmod(index - FIRST_SYMBOL, 8)
            t_lo, _, t_hi = pam4.thermometer(symbols[index])
            lsb = {"gray": bits[2 * index + 1], "obs_hi": t_hi, "obs_lo": t_lo, "obs_zero": 0}[setting]
            out.append((2 * slot, word, setting, int(bits[2 * index])))
            if number + 1 == len(SETTINGS) or index + 1 < first + SYMBOLS_PER_SETTING:
                out.append((2 * slot + 1, word, setting, int(lsb)))
    return out


# stimulus

def time_text(seconds):
    return f"{seconds * 1e9:.4f}n"


def pwl(name, node, points, resistance):
    values = [f"{time_text(t)} {value}" for t, value in points]
    lines = [f"v{name} {node}_source 0 pwl("]
    for start in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[start:start + 6]))
    lines += ["+ )", f"r{name} {node}_source {node} {resistance}"]
    return lines


def decision_shape(level, slicer):
    """The late shape for a level next to the slicer's threshold, the early one for the others."""
    return LATE if abs(level - THRESHOLDS[slicer]) == 1 else EARLY


def line_points(levels, slicer, offset, low_when):
    """A StrongARM output that falls when its decision equals low_when and precharges after."""
    column = 2 - SLICERS.index(slicer)
    points = [(0.0, "{vdd}")]
    for index, level in enumerate(levels):
        if pam4.thermometer(level)[column] != low_when:
            continue
        shape = decision_shape(level, slicer)
        fall = edge_time(index) + offset + shape["fall"]
        rise = edge_time(index) + offset + shape["rise"]
        points += [(fall - shape["fall_ramp"] / 2, "{vdd}"), (fall + shape["fall_ramp"] / 2, "0"),
                   (rise - shape["rise_ramp"] / 2, "0"), (rise + shape["rise_ramp"] / 2, "{vdd}")]
    return points


def stimulus_text():
    _, symbols = stream()
    lines = [
        "* Back-end bench stimulus, generated by scripts/backend.py (python3 scripts/backend.py --stimulus); do not edit",
        f"* PRBS7 symbols {START} to {START + symbols.size - 1}, two a clock period, the first to the even latches",
        "",
        "* bench clock, 1 GHz through 50 ohm",
    ]
    start = FIRST_EDGE - CLOCK_RAMP / 2
    high = PERIOD / 2 - CLOCK_RAMP
    lines += [
        f"vckp ckp_source 0 pulse(0 {{vdd}} {time_text(start)} {time_text(CLOCK_RAMP)} {time_text(CLOCK_RAMP)} {time_text(high)} {time_text(PERIOD)})",
        f"vckn ckn_source 0 pulse({{vdd}} 0 {time_text(start)} {time_text(CLOCK_RAMP)} {time_text(CLOCK_RAMP)} {time_text(high)} {time_text(PERIOD)})",
        "rckp ckp_source ckp 50",
        "rckn ckn_source ckn 50",
        "",
        "* divider reset from the logic",
    ]
    lines += pwl("rst", "rst", [(0.0, "{vdd}"), (RESET_RELEASE - LOGIC_RAMP / 2, "{vdd}"),
                                (RESET_RELEASE + LOGIC_RAMP / 2, "0")], LOGIC_RESISTANCE)
    lines += ["", "* decoder select from the logic"]
    for bit in range(2):
        points = [(0.0, "{vdd}" if SETTINGS[0][1][bit] else "0")]
        level = SETTINGS[0][1][bit]
        for time, setting in obs_changes():
            if setting[bit] != level:
                points += [(time - LOGIC_RAMP / 2, "{vdd}" if level else "0"),
                           (time + LOGIC_RAMP / 2, "{vdd}" if setting[bit] else "0")]
                level = setting[bit]
        lines += pwl(f"obs{bit}", f"obs{bit}", points, LOGIC_RESISTANCE)
    for phase, offset in (("e", 0.0), ("o", PERIOD / 2)):
        levels = symbols[0 if phase == "e" else 1::2]
        for slicer in SLICERS:
            lines += ["", f"* StrongARM outputs, slicer {slicer}, {'even' if phase == 'e' else 'odd'} phase"]
            lines += pwl(f"sb_{slicer}_{phase}", f"sb_{slicer}_{phase}", line_points(levels, slicer, offset, 1), LINE_RESISTANCE)
            lines += pwl(f"rb_{slicer}_{phase}", f"rb_{slicer}_{phase}", line_points(levels, slicer, offset, 0), LINE_RESISTANCE)
    return "\n".join(lines) + "\n"


# measurement

def read_table(path, names):
    """Time and the named columns of a wrdata file, which must be whole."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if header[1:] != names:
        raise ValueError(f"{path}: columns {header} are not time, {', '.join(names)}")
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.isfinite(table).all() or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing or a value is not a number")
    return table[:, 0], table[:, 1:].T


def read_waves(path):
    """Time, supply, ck125 and data[15:0] from the deck's wrdata file."""
    time, columns = read_table(path, ["v(vdd)", "v(ck125)"] + [f"v(data{bit})" for bit in range(DATA)])
    return time, columns[0], columns[1], columns[2:]


def read_stage(path):
    """Time, supply and the first stage's inputs and clocks by name."""
    time, columns = read_table(path, STAGE_NAMES)
    return time, columns[0], {name[2:-1]: wave for name, wave in zip(STAGE_NAMES[1:], columns[1:])}


def crossings(time, wave, level):
    """Times at which wave crosses level, either way, in order."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def count_wrong(time, supply, clock, data, expected):
    """Wrong outputs of each obs setting; every output of a word whose ck125 crossing is missing is wrong."""
    rail = float(np.median(supply))
    if not rail > 0:
        raise ValueError(f"supply reads {rail} V")
    edges = crossings(time, clock, rail / 2)
    wrong = {name: 0 for name, _ in SETTINGS}
    for bit, word, setting, value in expected:
        crossing = FIRST_CROSSING + word - 1
        if crossing >= edges.size:
            wrong[setting] += 1
            continue
        sample = np.interp(edges[crossing], time, data[bit])
        right = sample > (1 - RAIL_FRACTION) * rail if value else sample < RAIL_FRACTION * rail
        wrong[setting] += not right
    return wrong


def decision_index(times, offset):
    """The latest decision of a phase launched before each time, counted from the start of the
    early StrongARM fall, which nothing on the decoder outputs can precede."""
    launch = FIRST_EDGE + offset + EARLY["fall"] - EARLY["fall_ramp"] / 2
    return np.floor((np.asarray(times) - launch) / PERIOD).astype(int)


def stage_timing(time, supply, waves):
    """Smallest setup and hold time at the first demultiplexer stage, in seconds.

    Setup runs from the last change of msb or lsb that a decision makes to the rising ck500 edge
    that samples that decision, hold from that edge to the first change the next decision makes.
    The divider's first edges after reset and, for lsb, edges within a clock period of an obs
    change are left out."""
    rail = float(np.median(supply))
    if not rail > 0:
        raise ValueError(f"supply reads {rail} V")
    changes_of_obs = np.array([change for change, _ in obs_changes()])
    setup, hold = [], []
    for phase, offset in (("e", 0.0), ("o", PERIOD / 2)):
        for bit in ("msb", "lsb"):
            changes = crossings(time, waves[f"{bit}_{phase}"], rail / 2)
            owners = decision_index(changes, offset)
            for clock in STAGE_CLOCKS[phase]:
                # rising edges after reset
                wave = waves[clock]
                edges = crossings(time, wave, rail / 2)
                edges = edges[np.interp(edges - 1e-12, time, wave) < rail / 2]
                edges = edges[edges > RESET_RELEASE + PERIOD]
                if bit == "lsb":
                    edges = edges[np.all(np.abs(edges[:, None] - changes_of_obs) > PERIOD, axis=1)]
                for edge, sampled in zip(edges, decision_index(edges, offset)):
                    own = changes[owners == sampled]
                    following = changes[owners == sampled + 1]
                    if own.size:
                        setup.append(edge - own.max())
                    if following.size:
                        hold.append(following.min() - edge)
    if not setup or not hold:
        raise ValueError("no change of msb or lsb around a rising ck500 edge")
    return min(setup), min(hold)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stimulus", action="store_true", help=f"write {STIMULUS.relative_to(ROOT)}")
    arguments = parser.parse_args()
    if arguments.stimulus:
        STIMULUS.write_text(stimulus_text())
        return 0

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("backend: SIGNOFF_DIR is not set; run this bench through signoff", file=sys.stderr)
        return 1
    try:
        wrong = count_wrong(*read_waves(Path(folder) / WAVES), expected_outputs())
        setup, hold = stage_timing(*read_stage(Path(folder) / STAGE_WAVES))
    except ValueError as error:
        print(f"backend: {error}", file=sys.stderr)
        return 1
    for name, count in wrong.items():
        print(f"wrong_{name} = {count}")
    print(f"wrong_outputs = {sum(wrong.values())}")
    print(f"first_stage_setup_ps = {setup * 1e12:.1f}")
    print(f"first_stage_hold_ps = {hold * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
