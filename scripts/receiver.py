"""Model and lane benches: block runs, training on the model, then the transistor lane on the trained codes."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import pam4  # noqa: E402
import slicer_offset  # noqa: E402
import tx  # noqa: E402
from decks import (CLOCK_DELAY, CPU, LATCHES, ROOT, SLICERS, Corner, channel_and_transmitter,  # noqa: E402
                   deck, meters, node, receiver, rising_edges, simulate, transmitter)

PORTS = {f"trim_{slicer}_{phase}": 6 for slicer, phase in LATCHES} | {f"thr_{slicer}": 8 for slicer in SLICERS}
TRAINER = ROOT / "build" / "model" / "Vtrain_top"
TRAINER_SOURCES = ("rtl", "model")

# bench timing
LANE_SYMBOLS = 184
FILL_SYMBOLS = 20
# the 4.3 ns channel and about 7 ns of latches and demultiplexer put the first filled symbol before
# this at every corner; from 22 ns the slow corner compared symbol 19, inside the fill
COMPARE_FROM = 24e-9
EYE_MAX_DELAY = 8e-9
# The lane has no mismatch, but the extracted latches trip 3 to 7 mV from zero at the preamp
# inputs before trim, from their layout's small imbalances. The ramp spans about 10 mV there each
# way, at 0.94 to 1.03 mV a decision over the corners. It drives the pads without the channel,
# which a slow ramp only attenuates and delays and which cost a quarter of each ramp's CPU time.
RAMP_SPAN = 0.051              # differential volts at the transmitter, each way
RAMP_START = 2e-9
RAMP_TIME = 20e-9
RAMP_STOP = RAMP_START + RAMP_TIME + 1.5e-9
# Largest time step of the transistor runs; the solver's error control takes smaller ones through
# the edges. At 10 ps the lane cost 1.3 to 1.6 times as much CPU, and its smallest eye came out
# 1.1 mV larger at typical and 0.9 mV at slow, so 20 ps errs on the small side.
TRAN_STEP = "20p"
# The extracted slicers' coupling capacitors fill the matrix. On the latch bench KLU took 22 s
# where the default solver took 55 s; the lane runs no .noise, where KLU fails.
SOLVER = ".options klu"
# A ramp crosses each trip point slowly, so one decision comes with almost no input. Its latch output
# is read just before the next edge of the same clock: at slow one was still at 0.35 V 0.7 ns after it.
DECISION_WAIT = 0.95e-9
DITHER_SAMPLES = 3            # decisions, about 2 mV of ramp at the preamp inputs
# At ss, 1.14 V and -40 C a latch at its trip point can still sit between the logic levels at
# the read, and the next decision of that latch came out wrong once.
UNDECIDED_MOST = 2

# The model bench trains against offsets drawn with the whole slicer's sigma; the lane bench
# against the offsets of its own latches.
OFFSET_SEED = 1
NOISE_SEED = 1

# decision level of each slicer, in thirds of the outer level
SLICER_LEVEL = {"hi": 2, "mid": 0, "lo": -2}


# port bits

def check_port_bits(ports):
    """The trained codes as the logic's ports hold them, bit 0 last, each of its own width."""
    missing = sorted(set(PORTS) - set(ports))
    if missing:
        raise ValueError(f"no code for {', '.join(missing)}")
    for name, width in PORTS.items():
        value = ports[name]
        if not re.fullmatch(rf"[01]{{{width}}}", value):
            raise ValueError(f"{name} = {value!r} is not {width} binary digits")
    return ports


def zero_ports():
    return {name: "0" * width for name, width in PORTS.items()}


def port_sources(corner, ports, obs="00"):
    """One source a port bit, driven to the rail that bit names."""
    check_port_bits(ports)
    lines = []
    for name, value in ports.items():
        for index, digit in enumerate(reversed(value)):
            lines.append(f"v{name}{index} {name}{index} 0 dc {int(digit) * corner.vdd}")
    lines += [f"vobs{index} obs{index} 0 dc {int(digit) * corner.vdd}" for index, digit in enumerate(reversed(obs))]
    return lines


def twos_complement(value):
    """Signed value of a port's bits, for printing only."""
    number = int(value, 2)
    return number - (1 << len(value)) if value[0] == "1" else number


# latch offsets on the lane's own netlist

def latch_trip_points(corner, ports, name):
    """Each latch's trip point at the preamp inputs under the given codes, from a slow differential ramp."""
    body = transmitter(tx.ramp_sources(corner.vcm, -RAMP_SPAN, RAMP_SPAN, RAMP_START, RAMP_TIME))
    stop = RAMP_STOP
    body += receiver(corner, False)
    body += port_sources(corner, ports) + [SOLVER]
    names = [node(False, net) for net in ("prep", "pren", "ck0", "ck180")]
    names += [node(False, f"t_{slicer}_{phase}") for slicer, phase in LATCHES]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(names), f"tran {TRAN_STEP} {stop}",
               f"wrdata {name}.txt " + " ".join(names)]
    simulate(corner, name, deck(corner, f"{name}: latch trip points, slow ramp", body, control))
    t, wave = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    differential = wave[node(False, "prep")] - wave[node(False, "pren")]
    points = []
    for slicer, phase in LATCHES:
        clock = wave[node(False, "ck0" if phase == "e" else "ck180")]
        edges = rising_edges(t, clock, corner.vdd / 2)
        edges = edges[(edges > 3e-9) & (edges < t[-1] - 1e-9)]
        decided = measure.sample_logic(t, wave[node(False, f"t_{slicer}_{phase}")], edges + DECISION_WAIT, corner.vdd,
                                       undecided_ok=True)
        seen = np.interp(edges, t, differential)
        points.append(trip_point(seen, decided, f"{slicer} {phase}"))
    return points


def trip_point(seen, decided, name):
    """Trip point of a rising ramp's decisions: the split between 0s and 1s that the fewest
    decisions contradict, midway between its two inputs. Near the trip point the input is well
    under a millivolt, and a decision may dither; a contradicting decision more than
    DITHER_SAMPLES from the split means the latch did not flip once, which fails.

    A latch left undecided at the read had an input at its trip point, far closer than a ramp
    step, so the mean input of the undecided decisions is taken instead, and the decision after
    one may be wrong. They must lie within DITHER_SAMPLES of the split, and at most
    UNDECIDED_MOST of them."""
    seen, decided = np.asarray(seen, dtype=float), np.asarray(decided)
    if seen.size != decided.size or not np.all(np.isin(decided, (0, 1, measure.UNDECIDED))):
        raise SystemExit(f"receiver: latch {name} has a garbled list of decisions")
    ones, zeros, undecided = decided == 1, decided == 0, decided == measure.UNDECIDED
    if not ones.any() or not zeros.any():
        raise SystemExit(f"receiver: latch {name} did not flip once inside the ramp")
    if np.count_nonzero(undecided) > UNDECIDED_MOST:
        raise SystemExit(f"receiver: latch {name} left {np.count_nonzero(undecided)} decisions undecided "
                         f"{DECISION_WAIT * 1e9:.2f} ns after their edges, more than {UNDECIDED_MOST}")
    splits = np.arange(1, seen.size)
    ones_before = np.cumsum(ones)[:-1]
    zeros_after = np.cumsum(zeros[::-1])[::-1][1:]
    wrong = ones_before + zeros_after
    best = splits[wrong == wrong.min()]
    index = np.arange(seen.size)
    for split in best:
        contradicting = index[ones & (index < split) | zeros & (index >= split)]
        if contradicting.size and np.abs(contradicting - split + 0.5).max() > DITHER_SAMPLES:
            raise SystemExit(f"receiver: latch {name} did not flip once inside the ramp")
        far = index[undecided & (np.abs(index - split + 0.5) > DITHER_SAMPLES)]
        if far.size:
            raise SystemExit(f"receiver: latch {name} was undecided at {seen[far[0]] * 1e3:.2f} mV, "
                             f"{abs(far[0] - split + 0.5):.1f} decisions from its trip point")
    if undecided.any():
        return float(seen[undecided].mean())
    return float(np.mean([0.5 * (seen[split - 1] + seen[split]) for split in best]))


def seeded_offsets(sigma, seed=OFFSET_SEED):
    """Six latch offsets drawn with the given sigma from a fixed seed."""
    if not (np.isfinite(sigma) and sigma > 0):
        raise SystemExit(f"receiver: offset sigma {sigma} is not a positive number")
    return list(np.random.default_rng(seed).normal(0.0, sigma, len(LATCHES)))


# training on the model

def read_training(text):
    """Figures and port bits that the training harness printed."""
    figures, ports = {}, {}
    for line in text.splitlines():
        code = re.fullmatch(r"\s*code\s+(\w+)\s*=\s*(\S+)\s*", line)
        if code:
            ports[code[1]] = code[2]
            continue
        figure = re.fullmatch(r"\s*([a-z]\w*)\s*=\s*(\S+)\s*", line)
        if figure:
            try:
                figures[figure[1]] = float(figure[2])
            except ValueError:
                raise ValueError(f"training printed {figure[1]} = {figure[2]!r}, not a number") from None
    for needed in ("train_us", "train_fail_code", "model_eye_height_mv", "model_eye_width_ui", "model_margin_1e12_mv",
                   "model_noise_rms_mv", "model_jitter_rms_ps",
                   *(f"model_sampling_margin_{slicer}_mv" for slicer in SLICERS)):
        if needed not in figures:
            raise ValueError(f"training printed no {needed}")
    if not all(np.isfinite(value) for value in figures.values()):
        raise ValueError("training printed a value that is not finite")
    return figures, check_port_bits(ports)


def trainer_is_current():
    if not TRAINER.is_file():
        raise SystemExit(f"receiver: {TRAINER.relative_to(ROOT)} is missing; run make model-sim")
    built = TRAINER.stat().st_mtime
    stale = [path for folder in TRAINER_SOURCES for path in (ROOT / folder).glob("*.sv") if path.stat().st_mtime > built]
    if stale:
        raise SystemExit(f"receiver: {stale[0].relative_to(ROOT)} is newer than the trainer; run make model-sim")


def train(corner, parameters, offsets, name):
    """The logic trained on the model; offsets are appended to the block figures."""
    lines = parameters.read_text().rstrip("\n").split("\n")
    lines += [f"offset_{slicer}_{phase} {value:.6e}" for (slicer, phase), value in zip(LATCHES, offsets)]
    path = corner.folder / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    trainer_is_current()
    log = corner.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run([str(TRAINER), f"+params={path.name}", f"+seed={NOISE_SEED}"],
                              cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise SystemExit(f"receiver: the training harness stopped with exit {done.returncode}; see {log}")
    try:
        return read_training(text)
    except ValueError as trouble:
        raise SystemExit(f"receiver: {trouble}; see {log}")


# transistor lane

def prbs_run(corner, name, ports, symbols):
    sources, sent = tx.prbs_sources(corner.vcm, symbols, corner.folder / f"{name}_tx")
    stop = symbols * pam4.UI
    body = channel_and_transmitter(corner, sources)
    body += receiver(corner, True)
    body += port_sources(corner, ports) + [SOLVER]
    names = [node(True, "prep"), node(True, "pren"), node(True, "ck0"), node(True, "ck180")]
    for slicer in SLICERS:
        names += [node(True, f"xslice_{slicer}.sump"), node(True, f"xslice_{slicer}.sumn")]
    names += [f"v(data{index})" for index in range(16)] + ["v(ck125)", "i(vdd)"]
    names += [meter for group in meters().values() for meter in group]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(names), f"tran {TRAN_STEP} {stop}",
               f"wrdata {name}.txt " + " ".join(names)]
    simulate(corner, name, deck(corner, f"{name}: PRBS7 through the receiver", body, control, metered=True))
    t, wave = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    return t, wave, sent, CPU[name]


def first_symbol(sent, offset):
    """Index in the sent stream of the first compared symbol, whose PRBS7 phase is offset."""
    sent = np.asarray(sent)
    for index in range(sent.size - pam4.PERIOD + 1):
        if np.array_equal(sent[index:index + pam4.PERIOD], np.roll(measure.PRBS7_PERIOD, -offset)):
            return index
    raise SystemExit("receiver: the sent stream holds no whole PRBS7 period at the compared phase")


@dataclass(frozen=True)
class LatchEye:
    height: float
    margin: float
    centre: float


def latch_eyes(edges, differences, sent, origin, ui, symbols, shifts=range(-2, 3)):
    """Eye of each slicer at its latch inputs, from the preamp output difference at its latches' clock edges.

    edges are the clock edges of both phases; differences[slicer] the preamp output difference at
    each edge. An edge decides the symbol that arrived at the preamp inputs (origin + k ui) before
    it; the preamp's delay may move that by a symbol, so the shift that best agrees with the middle
    slicer's signs is taken. symbols lists the sent indices that count. The height is the smallest
    difference among the symbols that should decide 1 less the largest among those that should
    decide 0, the margin the smallest signed difference, and the centre lies midway between the two
    against the latch's zero."""
    edges = np.asarray(edges, dtype=float)
    sent = measure._levels(sent, "sent")
    symbols = np.asarray(symbols)
    if not np.all(np.isfinite(edges)):
        raise ValueError("a clock edge is not a finite time")
    for slicer in SLICERS:
        values = np.asarray(differences[slicer], dtype=float)
        if values.shape != edges.shape:
            raise ValueError(f"slicer {slicer} has {values.shape} differences for {edges.shape} edges")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"slicer {slicer} has a difference that is not finite")
    base = np.floor((edges - origin) / ui).astype(int)

    def picked(shift):
        index = base + shift
        keep = np.isin(index, symbols) & (index >= 0) & (index < sent.size)
        return index, keep

    agreement = []
    for shift in shifts:
        index, keep = picked(shift)
        if not keep.any():
            agreement.append(-np.inf)
            continue
        wanted = np.where(sent[index[keep]] > SLICER_LEVEL["mid"], 1.0, -1.0)
        agreement.append(float(np.mean(np.sign(np.asarray(differences["mid"])[keep]) == wanted)))
    if not agreement or max(agreement) == -np.inf:
        raise ValueError("no clock edge falls on a compared symbol")
    shift = list(shifts)[int(np.argmax(agreement))]
    index, keep = picked(shift)
    eyes = {}
    for slicer in SLICERS:
        values = np.asarray(differences[slicer], dtype=float)[keep]
        high = sent[index[keep]] > SLICER_LEVEL[slicer]
        if high.all() or not high.any():
            raise ValueError(f"slicer {slicer} should decide {int(high[0])} on every compared symbol")
        lowest_one, highest_zero = values[high].min(), values[~high].max()
        eyes[slicer] = LatchEye(float(lowest_one - highest_zero), float(min(lowest_one, -highest_zero)),
                                float((lowest_one + highest_zero) / 2))
    return eyes, shift, int(np.count_nonzero(keep))


# benches

def dac_reach(transfer, rail=blocks.REACH):
    """Largest and smallest code that the preamp balanced, and their thresholds from code 0.

    blocks.py writes the servo's rail for a code it could not balance, so those codes are left out."""
    transfer = np.asarray(transfer, dtype=float)
    if transfer.size != 256:
        raise ValueError(f"a threshold table holds 256 codes, not {transfer.size}")
    codes = np.arange(-128, 128)
    balanced = np.abs(transfer) < rail * (1 - 1e-6)
    if not balanced[128] or not balanced.any():
        raise ValueError("code 0 of the threshold table is not balanced")
    top, bottom = codes[balanced].max(), codes[balanced].min()
    return (int(top), transfer[top + 128] - transfer[128]), (int(bottom), transfer[bottom + 128] - transfer[128])


def trim_reach_sigma(table):
    """The trims' reach at the preamp inputs after the slicer's systematic offset, in units of the
    file's offset sigma, from the corner's own trim tables and preamp gain."""
    try:
        gain = float(np.interp(table["vcm"], table["preamp_cm"], table["preamp_gain"]))
        tables = {(slicer, phase): table[f"trim_{slicer}_{phase}"] for slicer, phase in LATCHES}
        return slicer_offset.reach_in_sigma(tables, gain, table["offset_sigma"])
    except KeyError as missing:
        raise SystemExit(f"receiver: the parameter file lacks {missing}")
    except ValueError as trouble:
        raise SystemExit(f"receiver: trim reach: {trouble}")


def model_bench(corner, parameters):
    table = blocks.read_parameters(parameters)
    reach = trim_reach_sigma(table)
    figures, ports = train(corner, parameters, seeded_offsets(table["offset_sigma"]), "training")
    print(f"train_us = {figures['train_us']:.2f}")
    print(f"train_fail_code = {int(figures['train_fail_code'])}")
    print(f"margin_1e12_mv = {figures['model_margin_1e12_mv']:.2f}")
    print(f"assumed_noise_rms_mv = {figures['model_noise_rms_mv']:.3f}")
    print(f"assumed_jitter_rms_ps = {figures['model_jitter_rms_ps']:.3f}")
    print(f"model_eye_height_mv = {figures['model_eye_height_mv']:.2f}")
    print(f"trim_reach_sigma = {reach:.2f}")
    for name, value in ports.items():
        print(f"{name} = {twos_complement(value)}")


def lane_bench(corner, parameters, offsets):
    figures, ports = train(corner, parameters, offsets, "training")
    if figures["train_fail_code"]:
        raise SystemExit(f"receiver: training on the model failed with code {int(figures['train_fail_code'])}")

    with ThreadPoolExecutor(2) as pool:
        lane_run = pool.submit(prbs_run, corner, "lane", ports, LANE_SYMBOLS)
        trims_alone = zero_ports() | {name: value for name, value in ports.items() if name.startswith("trim_")}
        residual_run = pool.submit(latch_trip_points, corner, trims_alone, "residual")
        residuals = residual_run.result()
        t, wave, sent, lane_seconds = lane_run.result()

    differential = wave[node(True, "prep")] - wave[node(True, "pren")]
    opening = measure.eye(t, differential, sent, 0.0, skip=FILL_SYMBOLS, max_delay=EYE_MAX_DELAY)
    word_edges = np.sort(np.concatenate([rising_edges(t, wave["v(ck125)"], corner.vdd / 2),
                                         rising_edges(t, -wave["v(ck125)"], -corner.vdd / 2)]))
    word_edges = word_edges[word_edges > COMPARE_FROM]
    samples = np.array([measure.sample_logic(t, wave[f"v(data{index})"], word_edges, corner.vdd) for index in range(16)]).T
    compared = measure.align(measure.symbols_from_outputs(samples))
    first = first_symbol(sent, compared.offset)
    if first < FILL_SYMBOLS:
        raise SystemExit(f"receiver: the first compared symbol left the transmitter as symbol {first}, inside the fill")
    start, stop = word_edges[0], word_edges[0] + 16 * 4e-9
    energy = measure.energy_pj_per_bit(t, -wave["i(vdd)"], corner.vdd, start, stop)
    try:
        groups = measure.energy_by_group(t, wave, meters(), corner.vdd, start, stop, energy)
    except ValueError as trouble:
        raise SystemExit(f"receiver: energy by block: {trouble}")

    latch_edges = np.sort(np.concatenate([rising_edges(t, wave[node(True, clock)], corner.vdd / 2) for clock in ("ck0", "ck180")]))
    latch_edges = latch_edges[latch_edges < t[-1]]
    differences = {slicer: np.interp(latch_edges, t, wave[node(True, f"xslice_{slicer}.sump")]
                                     - wave[node(True, f"xslice_{slicer}.sumn")]) for slicer in SLICERS}
    try:
        eyes, shift, edge_count = latch_eyes(latch_edges, differences, sent, opening.origin, pam4.UI,
                                             np.arange(first, first + pam4.PERIOD))
    except ValueError as trouble:
        raise SystemExit(f"receiver: eyes at the latch inputs: {trouble}")
    measure.plot_eye(corner.folder / "eye.png", t, differential, opening, f"preamp inputs, {corner.name}")

    model_error = abs(figures["model_eye_height_mv"] - opening.smallest_height * 1e3) / (opening.smallest_height * 1e3) * 100
    print(f"symbol_errors = {compared.symbol_errors}")
    print(f"bits_compared = {compared.bits_compared}")
    print(f"first_compared_symbol = {first}")
    print(f"eye_height_mv = {opening.smallest_height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.smallest_width:.3f}")
    print(f"eye_model_error_pct = {model_error:.2f}")
    print(f"model_eye_height_mv = {figures['model_eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {figures['model_eye_width_ui']:.3f}")
    print(f"model_margin_1e12_mv = {figures['model_margin_1e12_mv']:.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    for group, value in groups.items():
        print(f"energy_{group}_pj_per_bit = {value:.3f}")
    for slicer in SLICERS:
        print(f"latch_eye_height_{slicer}_mv = {eyes[slicer].height * 1e3:.2f}")
        print(f"latch_eye_centre_{slicer}_mv = {eyes[slicer].centre * 1e3:.2f}")
        print(f"sampling_margin_{slicer}_mv = {eyes[slicer].margin * 1e3:.2f}")
        print(f"model_sampling_margin_{slicer}_mv = {figures[f'model_sampling_margin_{slicer}_mv']:.2f}")
    print(f"sampling_edges_compared = {edge_count}")
    print(f"train_us = {figures['train_us']:.2f}")
    for (slicer, phase), before, after in zip(LATCHES, offsets, residuals):
        name = f"trim_{slicer}_{phase}"
        print(f"{name} = {twos_complement(ports[name])}")
        print(f"offset_{slicer}_{phase}_mv = {before * 1e3:.2f}")
        print(f"residual_{slicer}_{phase}_mv = {after * 1e3:.2f}")
    table = blocks.read_parameters(parameters)
    for slicer in SLICERS:
        print(f"thr_{slicer} = {twos_complement(ports[f'thr_{slicer}'])}")
        reach = dac_reach(table[f"dac_{slicer}"])
        for side, (code, volts) in zip(("top", "bottom"), reach):
            print(f"dac_{slicer}_{side}_code = {code}")
            print(f"dac_{slicer}_{side}_mv = {volts * 1e3:.1f}")
    for name, height, width in zip(("lower", "middle", "upper"), opening.heights, opening.widths):
        print(f"eye_{name}_mv = {height * 1e3:.2f}")
        print(f"eye_{name}_ui = {width:.3f}")
    print(f"lane_cpu_s_per_bit = {lane_seconds / (2 * LANE_SYMBOLS):.2f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        raise SystemExit("usage: receiver.py model|lane")
    corner = Corner()
    parameters = corner.folder / "blocks.params"

    if sys.argv[1] == "model":
        blocks.measure_blocks(corner, corner.vcm, CLOCK_DELAY, parameters, "the model bench")
        model_bench(corner, parameters)
    else:
        with ThreadPoolExecutor(2) as pool:
            measured = pool.submit(blocks.measure_blocks, corner, corner.vcm, CLOCK_DELAY, parameters, "the lane bench")
            offsets = pool.submit(latch_trip_points, corner, zero_ports(), "offsets")
            measured.result()
            lane_bench(corner, parameters, offsets.result())
    for name, seconds in sorted(CPU.items()):
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"bench_cpu_s = {sum(CPU.values()):.0f}")


if __name__ == "__main__":
    main()
