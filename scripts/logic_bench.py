"""Logic bench: pam4rx_ctrl trains on the real-number model in Verilator, and its reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import slicer_offset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic_cases.toml"
BINARY = ROOT / "build/logic/sim/Vlogic_tb"
RESET_TEST = ROOT / "build/logic/sim/reset_tb.vvp"
SIMULATIONS = 2

LATCHES = ("hi_e", "hi_o", "mid_e", "mid_o", "lo_e", "lo_o")
SLICERS = ("hi", "mid", "lo")
ARRAY_KEYS = {"pulse", "preamp_cm", "preamp_gain", "preamp_pole", "preamp_delay"}
ARRAY_KEYS |= {f"dac_{slicer}" for slicer in SLICERS} | {f"trim_{latch}" for latch in LATCHES}
ARRAY_LENGTHS = {**{f"dac_{slicer}": 256 for slicer in SLICERS}, **{f"trim_{latch}": 64 for latch in LATCHES}}
OFFSET_SEED = 1
RUNS = {"normal", "centring", "densities", "dac_reach", "trim_beyond", "closed_eye", "stuck_idle",
        "reset_midway", "symbol_order", "offset_reach"}
PRBS7_PERIOD = 127


class BenchError(Exception):
    pass


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise BenchError(f"{where}: {token!r} is no number") from None
    if not np.isfinite(value):
        raise BenchError(f"{where}: {token!r} is not finite")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_params(path):
    """Parameter file as a dict: a float for a scalar key, a numpy array for an array key."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such parameter file")
    tokens = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        tokens += [(token, number) for token in line.split()]
    if not tokens:
        raise BenchError(f"{path}: holds no parameters")

    params = {}
    position = 0
    while position < len(tokens):
        key, line = tokens[position]
        where = f"{path}:{line}"
        position += 1
        if _is_number(key):
            raise BenchError(f"{where}: value {key} where a key belongs")
        if key in params:
            raise BenchError(f"{where}: {key} given twice")
        values = []
        while position < len(tokens) and _is_number(tokens[position][0]):
            values.append(_number(tokens[position][0], where))
            position += 1
        if key in ARRAY_KEYS:
            if not values or values[0] != int(values[0]) or values[0] < 1:
                raise BenchError(f"{where}: {key} has no count")
            count = int(values[0])
            if len(values) - 1 != count:
                raise BenchError(f"{where}: {key} declares {count} values and holds {len(values) - 1}")
            if key in ARRAY_LENGTHS and count != ARRAY_LENGTHS[key]:
                raise BenchError(f"{where}: {key} holds {count} values, not {ARRAY_LENGTHS[key]}")
            params[key] = np.array(values[1:])
        else:
            if len(values) != 1:
                raise BenchError(f"{where}: {key} takes one value, not {len(values)}")
            params[key] = values[0]
    for key in ("ui", "pulse_dt", "vcm", "sample_time", "pulse", "preamp_cm", "preamp_gain",
                *(f"trim_{latch}" for latch in LATCHES)):
        if key not in params:
            raise BenchError(f"{path}: lacks {key}")
    given = [f"offset_{latch}" in params for latch in LATCHES]
    if any(given) and not all(given):
        raise BenchError(f"{path}: holds some latch offsets but not all six")
    if not any(given) and "offset_sigma" not in params:
        raise BenchError(f"{path}: holds neither latch offsets nor offset_sigma")
    return params


def draw_offsets(params, seed):
    """Six latch offsets from offset_sigma and a fixed seed, for a base file that leaves them to its caller."""
    draws = np.random.default_rng(seed).normal(0.0, params["offset_sigma"], len(LATCHES))
    return {f"offset_{latch}": float(value) for latch, value in zip(LATCHES, draws)}


def spread_offsets(params, sigmas):
    """Six latch offsets at the given multiples of offset_sigma about the slicer's systematic part,
    which is placed on the side that the trims reach least, and that side's sign."""
    if set(sigmas) != set(LATCHES):
        raise BenchError(f"offset_sigmas names {', '.join(sorted(sigmas))}, not the six latches")
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in sigmas.values()):
        raise BenchError("offset_sigmas holds a value that is no finite number")
    if "offset_sigma" not in params:
        raise BenchError("the base file holds no offset_sigma")
    try:
        reaches = [slicer_offset.end_reach(params[f"trim_{latch}"], preamp_gain(params)) for latch in LATCHES]
    except ValueError as trouble:
        raise BenchError(str(trouble)) from None
    positive, negative = (min(reach[side] for reach in reaches) for side in (0, 1))
    sign = 1.0 if positive <= negative else -1.0
    offsets = {f"offset_{latch}": sign * (slicer_offset.SYSTEMATIC + float(sigmas[latch]) * params["offset_sigma"])
               for latch in LATCHES}
    return offsets, sign


def write_params(path, params, note):
    lines = [f"# {note}"]
    for key, value in params.items():
        if isinstance(value, np.ndarray):
            lines.append(f"{key} {value.size} " + " ".join(f"{item:.9e}" for item in value))
        else:
            lines.append(f"{key} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def preamp_gain(params):
    return float(np.interp(params["vcm"], params["preamp_cm"], params["preamp_gain"]))


def outer_level(params):
    """Settled +3 level at the preamp inputs: three times the pulse's area over one UI."""
    return 3 * float(np.sum(params["pulse"])) * params["pulse_dt"] / params["ui"]


def prbs7_levels():
    state = [1] * 7
    bits = []
    for _ in range(2 * PRBS7_PERIOD):
        bits.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    gray = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    return np.array([gray[(bits[2 * k], bits[2 * k + 1])] for k in range(PRBS7_PERIOD)])


def preamp_response(params, pulse):
    """The pulse through the preamp's pole and excess delay at the file's common mode, on the pulse's
    time steps, with the input taken as linear between samples."""
    dt = params["pulse_dt"]
    pole = float(np.interp(params["vcm"], params["preamp_cm"], params["preamp_pole"]))
    delay = float(np.interp(params["vcm"], params["preamp_cm"], params["preamp_delay"]))
    tau = 1 / (2 * np.pi * pole)
    decay = np.exp(-dt / tau)
    ramp = 1 - tau / dt * (1 - decay)
    steps = pulse.size + int(np.ceil((12 * tau + max(delay, 0.0)) / dt)) + 1
    source = np.concatenate([pulse, np.zeros(steps - pulse.size)])
    filtered = np.zeros(steps)
    for index in range(1, steps):
        filtered[index] = (decay * filtered[index - 1] + (1 - decay) * source[index - 1]
                           + (source[index] - source[index - 1]) * ramp)
    times = np.arange(steps) * dt
    return np.interp(times - delay, times, filtered, left=0.0)


def eye_height(params, pulse):
    """Smallest of the three PRBS7 eyes at the latch edges, referred to the preamp inputs. Edge j
    sits sample_time + j UI after symbol 0 leaves, and decides the symbol under the largest cursor."""
    dt, ui = params["pulse_dt"], params["ui"]
    response = preamp_response(params, pulse)
    ages = np.arange(int(np.ceil(response.size * dt / ui)) + 1)
    cursors = np.interp(params["sample_time"] + ages * ui, np.arange(response.size) * dt, response,
                        left=0.0, right=0.0)
    main = int(np.argmax(cursors))
    levels = prbs7_levels()
    seen = np.array([sum(cursors[age] * levels[(n - age) % PRBS7_PERIOD] for age in ages)
                     for n in range(PRBS7_PERIOD)])
    sent = np.roll(levels, main)
    heights = [seen[sent == upper].min() - seen[sent == lower].max()
               for lower, upper in ((-3, -1), (-1, 1), (1, 3))]
    return float(min(heights))


def close_eye(params, target):
    """Add a post-cursor (the pulse again one UI later, scaled) until the eye is target volts tall."""
    pulse, dt, ui = params["pulse"], params["pulse_dt"], params["ui"]
    shift = int(round(ui / dt))
    delayed = np.concatenate([np.zeros(shift), pulse])
    widened = np.concatenate([pulse, np.zeros(shift)])
    if eye_height(params, pulse) <= target:
        raise BenchError(f"the base eye is already under {target * 1e3:.1f} mV")
    low, high = 0.0, 1.0
    if eye_height(params, widened + high * delayed) > target:
        raise BenchError(f"a post-cursor as large as the pulse leaves the eye over {target * 1e3:.1f} mV")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if eye_height(params, widened + middle * delayed) > target:
            low = middle
        else:
            high = middle
    return widened + high * delayed, high


def derive(base, case):
    """Parameters of one case from its base file, with a line saying what changed."""
    params = dict(base)
    notes = []
    if "offset_sigmas" in case:
        offsets, sign = spread_offsets(params, case["offset_sigmas"])
        params.update(offsets)
        notes.append(f"offsets about a systematic {sign * slicer_offset.SYSTEMATIC * 1e3:+.2f} mV with a sigma of "
                     f"{params['offset_sigma'] * 1e3:.2f} mV: "
                     + ", ".join(f"{latch} {offsets[f'offset_{latch}'] * 1e3:+.2f} mV" for latch in LATCHES))
    elif "offset_hi_e" not in params:
        seed = case.get("offset_seed", OFFSET_SEED)
        params.update(draw_offsets(params, seed))
        notes.append(f"offsets drawn with seed {seed} and sigma {params['offset_sigma'] * 1e3:.2f} mV")
    for key, value in case.get("set", {}).items():
        params[key] = float(value)
        notes.append(f"{key} {value}")
    if "offset_beyond" in case:
        latch = case["offset_beyond"]
        if latch not in LATCHES:
            raise BenchError(f"case {case['name']}: no latch {latch}")
        trims = params[f"trim_{latch}"]
        reach = max(abs(trims[0] - trims[32]), abs(trims[-1] - trims[32])) / preamp_gain(params)
        params[f"offset_{latch}"] = 1.5 * reach
        notes.append(f"offset_{latch} {1.5 * reach:.4g} V, 1.5 times the trim's reach")
    if "outer_level" in case:
        scale = case["outer_level"] / outer_level(params)
        params["pulse"] = params["pulse"] * scale
        notes.append(f"pulse scaled by {scale:.4f} to an outer level of {case['outer_level'] * 1e3:.0f} mV")
    if "eye_height" in case:
        params["pulse"], cursor = close_eye(params, case["eye_height"])
        notes.append(f"post-cursor {cursor:.4f} of the pulse one UI later, eye {case['eye_height'] * 1e3:.1f} mV")
    if case["run"] == "centring" and params.get("latch_resolve", 0.0) >= params["ui"]:
        raise BenchError(f"case {case['name']}: latch_resolve must be under one UI for deterministic decisions")
    return params, notes


@dataclass
class Outcome:
    name: str
    run: str
    miss: str
    checks: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    codes: list = field(default_factory=list)
    problem: str = ""

    @property
    def failed(self):
        return [check for check in self.checks if not check[1]]


def parse_output(name, run, miss, text, returncode):
    """Checks and figures of one run. A crash, a missing end line or a count that disagrees is a problem."""
    outcome = Outcome(name, run, miss)
    reported = None
    for line in text.splitlines():
        if match := re.match(r"check (\S+) (pass|FAIL) ?(.*)$", line):
            outcome.checks.append((match[1], match[2] == "pass", match[3]))
        elif match := re.match(r"figure (\w+) = (\S+)$", line):
            outcome.figures[match[1]] = float(match[2])
        elif match := re.match(r"case_end (\S+) failures = (\d+)$", line):
            if match[1] != run:
                raise BenchError(f"{name}: the bench ended case {match[1]}, not {run}")
            reported = int(match[2])
        elif line.startswith(("code ", "scan ")):
            outcome.codes.append(line)
    if returncode != 0:
        outcome.problem = f"the simulation exited with {returncode}"
    elif reported is None:
        outcome.problem = "the simulation printed no end line"
    elif not outcome.checks:
        outcome.problem = "the simulation printed no checks"
    elif reported != len(outcome.failed):
        outcome.problem = f"the bench counted {reported} failures and printed {len(outcome.failed)}"
    return outcome


def load_cases(path=CASES):
    try:
        cases = tomllib.loads(Path(path).read_text())["case"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as trouble:
        raise BenchError(f"{path}: no case table ({trouble})") from None
    names = set()
    for case in cases:
        for key in ("name", "base", "run", "seed"):
            if key not in case:
                raise BenchError(f"{path}: a case lacks {key}")
        if case["run"] not in RUNS:
            raise BenchError(f"{path}: case {case['name']} has no run {case['run']}")
        if case["name"] in names:
            raise BenchError(f"{path}: case {case['name']} given twice")
        names.add(case["name"])
    return cases


def prepare_case(case, base_dir, folder):
    here = folder / case["name"]
    here.mkdir(parents=True, exist_ok=True)
    params, notes = derive(read_params(base_dir / case["base"]), case)
    write_params(here / "params.txt", params,
                 f"case {case['name']} from {case['base']}: " + ("; ".join(notes) or "unchanged"))
    return here


def run_case(case, here):
    command = [str(BINARY), "+params=params.txt", f"+seed={case['seed']}", f"+case={case['run']}"]
    if "offset_beyond" in case:
        command.append(f"+latch={LATCHES.index(case['offset_beyond'])}")
    if case.get("trace"):
        command.append("+trace=trace.csv")
    done = subprocess.run(command, cwd=here, capture_output=True, text=True)
    (here / "run.log").write_text(done.stdout + done.stderr)
    return parse_output(case["name"], case["run"], case.get("miss", ""), done.stdout, done.returncode)


def reset_test(folder):
    done = subprocess.run(["vvp", "-n", str(RESET_TEST)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^reset_unknown_outputs = (\d+)$", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not run; see {folder / 'reset.log'}")
    return int(found[0])


def count_failures(outcomes):
    """Failed checks, leaving out the cases listed as known misses."""
    return sum(len(outcome.failed) for outcome in outcomes if not outcome.miss)


def summary(outcome):
    if outcome.problem:
        return f"case {outcome.name}: could not run ({outcome.problem})"
    detail = ", ".join(f"{name} = {value:g}" for name, value in outcome.figures.items())
    if not outcome.failed:
        state = "pass" + (f" (known miss passes now: {outcome.miss})" if outcome.miss else "")
    else:
        missed = "; ".join(f"{name}: {text}" for name, _, text in outcome.failed)
        state = ("known miss" if outcome.miss else "FAIL") + f" [{missed}]"
        if outcome.miss:
            state += f" ({outcome.miss})"
    return f"case {outcome.name}: {state}" + (f", {detail}" if detail else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base-dir", type=Path, default=ROOT / "tests/cases",
                        help="folder of the base parameter files")
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases = load_cases()
        if arguments.only:
            cases = [case for case in cases if case["name"] in arguments.only]
        folders = [prepare_case(case, arguments.base_dir, folder) for case in cases]
        built = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
        (folder / "build.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not BINARY.is_file() or not RESET_TEST.is_file():
            raise BenchError(f"make logic failed; see {folder / 'build.log'}")

        with ThreadPoolExecutor(SIMULATIONS) as pool:
            outcomes = list(pool.map(run_case, cases, folders))
        unknown = reset_test(folder)
    except BenchError as trouble:
        sys.exit(f"logic_bench: {trouble}")

    for outcome in outcomes:
        print(summary(outcome))
        for line in outcome.codes:
            print(f"  {line}")
    broken = [outcome.name for outcome in outcomes if outcome.problem]
    print(f"failures = {count_failures(outcomes)}")
    print(f"reset_unknown_outputs = {unknown}")
    if broken:
        sys.exit(f"logic_bench: {', '.join(broken)} could not run")


if __name__ == "__main__":
    main()
