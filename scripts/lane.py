"""Transistor lane at one corner: trims, thresholds, then PRBS7 through the whole receiver."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pam4  # noqa: E402
import tx  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["ip/slicer.sp", "ip/demux14.sp", "ip/pam4rx_afe.sp"]
SLICERS = ("hi", "mid", "lo")
LATCHES = [(slicer, phase) for slicer in SLICERS for phase in ("e", "o")]
TRIM_BITS = 6
THR_BITS = 8

# bench timing
CLOCK_DELAY = 0.15e-9          # first rising edge of ckp after symbol 0 leaves the transmitter; set at typical
RESET_RELEASE = 2.0e-9
LANE_SYMBOLS = 184
FILL_SYMBOLS = 20
# the 4.3 ns channel and about 7 ns of latches and demultiplexer put the first filled symbol before
# this at every corner; from 22 ns the slow corner compared symbol 19, inside the fill
COMPARE_FROM = 24e-9
EYE_SYMBOLS = 100
EYE_MAX_DELAY = 8e-9
CALIBRATION_STOP = 4e-9
RAMP_SPAN = 0.06               # differential volts at the transmitter, each way
RAMP_TIME = 30e-9
# A ramp crosses each trip point slowly, so one decision comes with almost no input. Its latch output
# is read just before the next edge of the same clock: at slow one was still at 0.35 V 0.7 ns after it.
DECISION_WAIT = 0.95e-9
DITHER_SAMPLES = 3            # decisions, about 2 mV of ramp at the preamp inputs
DAC_CODES = (-128, -96, -64, -32, -16, 0, 16, 32, 64, 96, 127)
DAC_SWEEP = 2.0                # differential volts at the transmitter, each way; about 0.37 V at the preamp inputs


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcm = float(os.environ["SIGNOFF_VCM"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"lane: {missing} is not set; run this bench through signoff")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"lane: {path} does not exist")


def bits(value, count):
    """Two's complement bits of value, bit 0 first."""
    low, high = -(1 << (count - 1)), (1 << (count - 1)) - 1
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {count} bits")
    return [(value >> index) & 1 for index in range(count)]


def code_sources(corner, trims, thresholds, obs=(0, 0)):
    lines = []
    for (slicer, phase), code in zip(LATCHES, trims):
        for index, bit in enumerate(bits(code, TRIM_BITS)):
            lines.append(f"vtrim_{slicer}_{phase}{index} trim_{slicer}_{phase}{index} 0 dc {bit * corner.vdd}")
    for slicer, code in zip(SLICERS, thresholds):
        for index, bit in enumerate(bits(code, THR_BITS)):
            lines.append(f"vthr_{slicer}{index} thr_{slicer}{index} 0 dc {bit * corner.vdd}")
    lines += [f"vobs{index} obs{index} 0 dc {bit * corner.vdd}" for index, bit in enumerate(obs)]
    return lines


def receiver(corner, whole):
    """The receiver, its supply, reference, reset and the 1 GHz bench clock.

    The whole receiver is instance xafe; the front end alone, which the calibration runs use,
    is instance xfront with its four Gray streams loaded as the demultiplexer loads them."""
    codes = [f"trim_{slicer}_{phase}{index}" for slicer, phase in LATCHES for index in range(TRIM_BITS)]
    codes += [f"thr_{slicer}{index}" for slicer in SLICERS for index in range(THR_BITS)]
    codes += ["obs0", "obs1"]
    half = 0.5e-9
    edge = 40e-12
    lines = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        f"vckp ckp_source 0 pulse(0 {{vdd}} {CLOCK_DELAY - edge / 2} {edge} {edge} {half - edge} {2 * half})",
        f"vckn ckn_source 0 pulse({{vdd}} 0 {CLOCK_DELAY - edge / 2} {edge} {edge} {half - edge} {2 * half})",
        "rckp ckp_source ckp 50",
        "rckn ckn_source ckn 50",
    ]
    if not whole:
        streams = ["msb_e", "lsb_e", "msb_o", "lsb_o"]
        return lines + [
            "xfront padp padn ckp ckn iref " + " ".join(codes + streams) + " ck0 ck180 vdd 0 pam4rx_front",
            "* stream loads, estimate of two flip-flop inputs and wiring",
            *[f"c{stream} {stream} 0 6f" for stream in streams],
        ]
    outputs = [f"data{index}" for index in range(16)]
    return lines + [
        f"vrst rst_source 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + edge} 0)",
        "rrst rst_source rst 1k",
        "xafe padp padn ckp ckn rst iref " + " ".join(codes + outputs) + " ck250 ck125 vdd 0 pam4rx_afe",
        "* output loads, estimate of the logic's inputs and wiring",
        *[f"c{output} {output} 0 5f" for output in outputs],
        "cck250 ck250 0 5f",
        "cck125 ck125 0 10f",
    ]


def node(whole, name):
    """Path of a net of the front end in either deck; the front end's own ports sit one level up."""
    if name in ("ck0", "ck180"):
        return f"v(xafe.{name})" if whole else f"v({name})"
    return f"v(xafe.xfront.{name})" if whole else f"v(xfront.{name})"


def deck(corner, title, body, control):
    includes = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    includes += [f'.include "{ROOT / name}"' for name in PARENTS + ["bench/channel.sp"]]
    return "\n".join([f"* {title}", *includes, *body, ".control", *control, ".endc", ".end", ""])


def simulate(corner, name, text):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or trouble:
        raise SystemExit(f"lane: ngspice failed in {name} ({trouble[:2] or 'exit ' + str(done.returncode)}); see {log}")
    return output


def channel_and_transmitter(corner, sources):
    return [*sources, "rtxp txp padp_far 50", "rtxn txn padn_far 50", "xchannel padp_far padn_far padp padn channel"]


def calibrate_trims(corner):
    """Successive approximation of each latch's trim with the transmitter idle, on the lane's own latches."""
    body = channel_and_transmitter(corner, tx.idle_sources(corner.vcm))
    body += receiver(corner, False)
    body += code_sources(corner, [-32] * 6, [0, 0, 0])
    control = ["set wr_singlescale"]
    sample = CALIBRATION_STOP - 0.1e-9
    for step in range(TRIM_BITS - 1, -1, -1):
        for slicer, phase in LATCHES:
            source = f"vtrim_{slicer}_{phase}{step}"
            control.append(f"alter {source} dc = {0 if step == TRIM_BITS - 1 else corner.vdd}")
        control.append(f"tran 10p {CALIBRATION_STOP}")
        for slicer, phase in LATCHES:
            source = f"vtrim_{slicer}_{phase}{step}"
            control.append(f"meas tran d_{slicer}_{phase} find {node(False, f't_{slicer}_{phase}')} at={sample}")
            # a 1 at zero input means the trip point is still below zero, so the trial bit stays
            keep_value, drop_value = (0, corner.vdd) if step == TRIM_BITS - 1 else (corner.vdd, 0)
            control += [f"if d_{slicer}_{phase} lt {corner.vdd / 2}",
                        f"  alter {source} dc = {drop_value}",
                        f"  set c_{slicer}_{phase}{step} = {int(bool(drop_value))}",
                        "else",
                        f"  set c_{slicer}_{phase}{step} = {int(bool(keep_value))}",
                        "end"]
    for slicer, phase in LATCHES:
        for step in range(TRIM_BITS):
            control.append(f'echo "trimbit {slicer} {phase} {step} $c_{slicer}_{phase}{step}"')
    output = simulate(corner, "calibration", deck(corner, "trim calibration, transmitter idle", body, control))
    found = {}
    for slicer, phase, step, value in re.findall(r"(?m)^trimbit (\w+) ([eo]) (\d) (\S+)", output):
        found[(slicer, phase, int(step))] = int(float(value))
    codes = []
    for slicer, phase in LATCHES:
        try:
            word = [found[(slicer, phase, step)] for step in range(TRIM_BITS)]
        except KeyError:
            raise SystemExit(f"lane: the calibration printed no trim for latch {slicer} {phase}")
        value = sum(bit << index for index, bit in enumerate(word))
        codes.append(value - (1 << TRIM_BITS) if word[-1] else value)
    return codes


def residual_offsets(corner, trims):
    """Each latch's trip point under its trim, from a slow differential ramp at the transmitter."""
    body = channel_and_transmitter(corner, tx.ramp_sources(corner.vcm, -RAMP_SPAN, RAMP_SPAN, 2e-9, RAMP_TIME))
    stop = RAMP_TIME + 3e-9
    body += receiver(corner, False)
    body += code_sources(corner, trims, [0, 0, 0])
    names = [node(False, net) for net in ("prep", "pren", "ck0", "ck180")]
    names += [node(False, f"t_{slicer}_{phase}") for slicer, phase in LATCHES]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(names), f"tran 10p {stop}",
               "wrdata ramp.txt " + " ".join(names)]
    simulate(corner, "ramp", deck(corner, "residual offsets, slow ramp", body, control))
    t, wave = measure.read_wrdata(corner.folder / "ramp.txt", names)
    differential = wave[node(False, "prep")] - wave[node(False, "pren")]
    offsets = []
    for slicer, phase in LATCHES:
        clock = wave[node(False, "ck0" if phase == "e" else "ck180")]
        edges = rising_edges(t, clock, corner.vdd / 2)
        edges = edges[(edges > 3e-9) & (edges < t[-1] - 1e-9)]
        decided = measure.sample_logic(t, wave[node(False, f"t_{slicer}_{phase}")], edges + DECISION_WAIT, corner.vdd)
        seen = np.interp(edges, t, differential)
        offsets.append(trip_point(seen, decided, f"{slicer} {phase}"))
    return offsets


def rising_edges(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def trip_point(seen, decided, name):
    """Trip point of a rising ramp's decisions: the split between 0s and 1s that the fewest
    decisions contradict, midway between its two inputs. Near the trip point the input is well
    under a millivolt, and a decision may dither; a contradicting decision more than
    DITHER_SAMPLES from the split means the latch did not flip once, which fails."""
    seen, decided = np.asarray(seen, dtype=float), np.asarray(decided)
    if seen.size != decided.size or not np.all(np.isin(decided, (0, 1))):
        raise SystemExit(f"lane: latch {name} has a garbled list of decisions")
    if decided.all() or not decided.any():
        raise SystemExit(f"lane: latch {name} did not flip once inside the ramp")
    splits = np.arange(1, seen.size)
    ones_before = np.cumsum(decided)[:-1]
    zeros_after = np.cumsum((1 - decided)[::-1])[::-1][1:]
    wrong = ones_before + zeros_after
    best = splits[wrong == wrong.min()]
    index = np.arange(seen.size)
    for split in best:
        contradicting = index[(decided == 1) & (index < split) | (decided == 0) & (index >= split)]
        if contradicting.size and np.abs(contradicting - split + 0.5).max() > DITHER_SAMPLES:
            raise SystemExit(f"lane: latch {name} did not flip once inside the ramp")
    return float(np.mean([0.5 * (seen[split - 1] + seen[split]) for split in best]))


def dac_transfer(corner):
    """Input-referred threshold of each slicer against its code, from DC sweeps with the preamps' outputs balanced.

    A code whose current the preamp cannot balance inside the sweep has no threshold; the table
    leaves it out, and the reach printed for the DAC is that of the largest code that balanced."""
    body = ["vcm cm 0 {vcm}", "rcmp txp cm 10k", "rcmn txn cm 10k", "vdiff txp txn dc 0"]
    body = channel_and_transmitter(corner, body)
    body += receiver(corner, False)
    body += code_sources(corner, [0] * 6, [0, 0, 0])
    names = ["input"] + [f"out_{slicer}" for slicer in SLICERS]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code in DAC_CODES:
        for slicer in SLICERS:
            for index, bit in enumerate(bits(code, THR_BITS)):
                control.append(f"alter vthr_{slicer}{index} dc = {bit * corner.vdd}")
        control.append(f"dc vdiff -{DAC_SWEEP} {DAC_SWEEP} {DAC_SWEEP / 500}")
        control.append(f"let input = {node(False, 'prep')} - {node(False, 'pren')}")
        for slicer in SLICERS:
            control.append(f"let out_{slicer} = {node(False, f'xslice_{slicer}.sump')} - {node(False, f'xslice_{slicer}.sumn')}")
        control.append(f"wrdata dac{code + 128}.txt " + " ".join(names))
    simulate(corner, "dac", deck(corner, "threshold DAC transfer, DC", body, control))
    table = {slicer: {} for slicer in SLICERS}
    for code in DAC_CODES:
        sweep, wave = measure.read_wrdata(corner.folder / f"dac{code + 128}.txt", names, "v-sweep")
        for slicer in SLICERS:
            found = balance_point(wave["input"], wave[f"out_{slicer}"])
            if found is not None:
                table[slicer][code] = found
    for slicer in SLICERS:
        if 0 not in table[slicer]:
            raise SystemExit(f"lane: the preamp of slicer {slicer} never balances at code 0")
    return table


def balance_point(inputs, outputs):
    """Input at which the preamp's output difference crosses zero, or None inside no sweep point."""
    change = np.nonzero(np.sign(outputs[:-1]) != np.sign(outputs[1:]))[0]
    if change.size != 1:
        if change.size > 1:
            raise SystemExit(f"lane: a preamp output crosses zero {change.size} times in one DC sweep")
        return None
    index = change[0]
    share = outputs[index] / (outputs[index] - outputs[index + 1])
    return inputs[index] + share * (inputs[index + 1] - inputs[index])


def threshold_codes(table, targets):
    """The code whose threshold lies nearest each target, by the measured transfer, relative to code 0."""
    codes = []
    for slicer, target in zip(SLICERS, targets):
        points = sorted(table[slicer].items())
        places = [DAC_CODES.index(code) for code, _ in points]
        if places != list(range(places[0], places[0] + len(places))) or len(points) < 3:
            raise SystemExit(f"lane: the DAC of slicer {slicer} balanced at too few codes or with gaps: {sorted(table[slicer])}")
        code_axis = np.array([code for code, _ in points], dtype=float)
        shift = np.array([value for _, value in points]) - table[slicer][0]
        if np.any(np.diff(shift) <= 0):
            raise SystemExit(f"lane: the DAC of slicer {slicer} is not monotonic: {np.round(shift * 1e3, 1)} mV")
        if not shift[0] <= target <= shift[-1]:
            raise SystemExit(f"lane: slicer {slicer} needs {target * 1e3:.1f} mV, beyond its DAC")
        codes.append(int(round(np.interp(target, shift, code_axis))))
    return codes


def prbs_run(corner, name, trims, thresholds, symbols, whole):
    sources, sent = tx.prbs_sources(corner.vcm, symbols, corner.folder / f"{name}_tx")
    stop = symbols * pam4.UI
    body = channel_and_transmitter(corner, sources)
    body += receiver(corner, whole)
    body += code_sources(corner, trims, thresholds)
    names = [node(whole, "prep"), node(whole, "pren")]
    if whole:
        names += [f"v(data{index})" for index in range(16)] + ["v(ck125)", "i(vdd)"]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(names), f"tran 10p {stop}",
               f"wrdata {name}.txt " + " ".join(names)]
    started = children_seconds()
    simulate(corner, name, deck(corner, f"{name}: PRBS7 through the receiver", body, control))
    t, wave = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    return t, wave, sent, children_seconds() - started


def first_symbol(sent, offset):
    """Index in the sent stream of the first compared symbol, whose PRBS7 phase is offset."""
    sent = np.asarray(sent)
    for index in range(sent.size - pam4.PERIOD + 1):
        if np.array_equal(sent[index:index + pam4.PERIOD], np.roll(measure.PRBS7_PERIOD, -offset)):
            return index
    raise SystemExit("lane: the sent stream holds no whole PRBS7 period at the compared phase")


def children_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    corner = Corner()
    begun = children_seconds()

    # the latch trims do not move the eye at the preamp inputs, so these three run side by side
    with ThreadPoolExecutor(3) as pool:
        trim_search = pool.submit(calibrate_trims, corner)
        transfer = pool.submit(dac_transfer, corner)
        front_run = pool.submit(prbs_run, corner, "eye", [0] * 6, [0, 0, 0], EYE_SYMBOLS, False)
        trims, table, (t, wave, sent, _) = trim_search.result(), transfer.result(), front_run.result()
    offsets = residual_offsets(corner, trims)

    front = measure.eye(t, wave[node(False, "prep")] - wave[node(False, "pren")], sent, 0.0, skip=FILL_SYMBOLS, max_delay=EYE_MAX_DELAY)
    targets = [front.thresholds[2], front.thresholds[1], front.thresholds[0]]
    thresholds = threshold_codes(table, targets)

    t, wave, sent, lane_seconds = prbs_run(corner, "lane", trims, thresholds, LANE_SYMBOLS, True)
    differential = wave[node(True, "prep")] - wave[node(True, "pren")]
    opening = measure.eye(t, differential, sent, 0.0, skip=FILL_SYMBOLS, max_delay=EYE_MAX_DELAY)
    edges = np.sort(np.concatenate([rising_edges(t, wave["v(ck125)"], corner.vdd / 2),
                                    rising_edges(t, -wave["v(ck125)"], -corner.vdd / 2)]))
    edges = edges[edges > COMPARE_FROM]
    samples = np.array([measure.sample_logic(t, wave[f"v(data{index})"], edges, corner.vdd) for index in range(16)]).T
    received = measure.symbols_from_outputs(samples)
    compared = measure.align(received)
    first = first_symbol(sent, compared.offset)
    if first < FILL_SYMBOLS:
        raise SystemExit(f"lane: the first compared symbol left the transmitter as symbol {first}, inside the fill")
    start, stop = edges[0], edges[0] + 16 * 4e-9
    energy = measure.energy_pj_per_bit(t, -wave["i(vdd)"], corner.vdd, start, stop)
    measure.plot_eye(corner.folder / "eye.png", t, differential, opening,
                     f"preamp inputs, {corner.name}")

    print(f"symbol_errors = {compared.symbol_errors}")
    print(f"bits_compared = {compared.bits_compared}")
    print(f"first_compared_symbol = {first}")
    print(f"eye_height_mv = {opening.smallest_height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.smallest_width:.3f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    for (slicer, phase), code, offset in zip(LATCHES, trims, offsets):
        print(f"trim_{slicer}_{phase} = {code}")
        print(f"residual_{slicer}_{phase}_mv = {offset * 1e3:.2f}")
    for slicer, code in zip(SLICERS, thresholds):
        table_mv = {key: (value - table[slicer][0]) * 1e3 for key, value in table[slicer].items()}
        top, bottom = max(table_mv), min(table_mv)
        print(f"thr_{slicer} = {code}")
        print(f"dac_{slicer}_top_code = {top}")
        print(f"dac_{slicer}_top_mv = {table_mv[top]:.1f}")
        print(f"dac_{slicer}_bottom_code = {bottom}")
        print(f"dac_{slicer}_bottom_mv = {table_mv[bottom]:.1f}")
    for name, height, width in zip(("lower", "middle", "upper"), opening.heights, opening.widths):
        print(f"eye_{name}_mv = {height * 1e3:.2f}")
        print(f"eye_{name}_ui = {width:.3f}")
    bits_simulated = 2 * LANE_SYMBOLS
    print(f"lane_cpu_s_per_bit = {lane_seconds / bits_simulated:.2f}")
    print(f"bench_cpu_s = {children_seconds() - begun:.0f}")


if __name__ == "__main__":
    main()
