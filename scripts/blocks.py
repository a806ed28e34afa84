"""Block measurements at one corner, written as the parameter file of the real-number model."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise_budget  # noqa: E402
import pam4  # noqa: E402
import tx  # noqa: E402
from decks import (CLOCK_DELAY, CLOCK_PERIOD, CPU, LATCHES, SLICERS, THR_BITS, TRIM_BITS, Corner,  # noqa: E402
                   Session, bits, channel_and_transmitter, clock_load, clock_sources, deck, front_end, program,
                   rising_edges, simulate)

UI = pam4.UI

# pulse
PULSE_DT = 10e-12
PULSE_FLOOR = 0.005            # of the peak
PULSE_WINDOWS = (10e-9, 20e-9)
PULSE_MARGIN = 1e-9            # the last tap above the floor must lie this far inside the window

# preamp
PREAMP_CMS = tuple(round(0.2 + 0.1 * index, 1) for index in range(9))
FIT_TOP = 4e9
FIT_POINTS = 41                # 1 kHz, then 100 MHz steps to 4 GHz
POLE_LIMITS = (1e8, 1e12)
DELAY_LIMITS = (-300e-12, 300e-12)

# threshold DAC
REACH = 0.4                    # differential volts at the preamp inputs, each way
SERVO_GAIN = 1e4
BALANCE_STEP = 0.25e-6         # amperes of injected differential current
BALANCED = 0.98                # share of the reach below which the servo still has loop gain
CODE_STEPS = 2                 # DC sweep points per code, so one DAC bit moves at a time in two halves

# latch
LATCH_EDGE = 0.5e-9            # first rising clock edge of the latch runs
INPUT_LEAD = 0.4e-9            # inputs and codes change this long before an edge, inside precharge
# The StrongARM's output difference is read when the outputs' common mode falls through this share
# of vdd, well into regeneration at every corner. A fixed time after the edge read the trim's kick
# instead of the decision at slow.
READ_LEVEL = 0.7
TRIP_SPREAD = 1e-3
TRIP_LIMIT = 0.15              # volts at the latch input, each way
TRIP_LINEAR = 0.15             # output difference below which the read-out is linear in the input
TRIP_TRIALS = 24
# Reset cycles after a trim code change, by the number of bits it flips. The trim ladder and the
# kick on its divider's midpoint settle slowly: three cycles left 0.15 mV of error after code -1
# to 0, where five came within 0.01 mV of ten. One flipped bit needs three.
SETTLE_CYCLES = {1: 3, 2: 3, 3: 4}
SETTLE_MOST = 5
# A rig's first code comes WARM_UP cycles after the operating point, while the latch's input
# segment node still settles with about 16 ns; at typical it read up to 0.47 mV from the same code
# in a sweep that reached it from the codes below.
WARM_UP = 20
LATCH_RIGS = 8
RESET_BELOW = 10e-3            # reset cycles sit this far under the expected trip point
RESOLVE_INPUT = 20e-3
SMALL_INPUTS = (2e-3, 5e-3, 10e-3)  # the first that resolves within the cycle gives latch_tau
# Largest time step of the latch rig. The trip point of a full-scale trim code still moves with
# it, by 0.45 mV from 10 ps to 2.5 ps, so the table is not a converged one; the lane's transistor
# runs now take 20 ps (receiver.py), so it is not the lane's step either.
LATCH_STEP = "10p"
LATCH_TSTEP = "5p"

# clock
CLOCK_RUN = 3.4e-9            # ck250 rises first about 1.6 ns after the reset, whatever the clock delay
CLOCK_RESET = 0.6e-9


# pulse response

def pulse_taps(t, v, dt=PULSE_DT, floor=PULSE_FLOOR, margin=PULSE_MARGIN):
    """The waveform on a dt grid from t = 0 to its last sample above floor times the peak."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("pulse: time and voltage must be 1-D of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("pulse: time must increase and every value be finite")
    if t[0] > 0:
        raise ValueError("pulse: the waveform must start at t = 0")
    grid = np.arange(int(np.floor(t[-1] / dt + 1e-9)) + 1) * dt
    samples = np.interp(grid, t, v) - v[0]
    peak = samples[np.argmax(np.abs(samples))]
    if peak <= 0:
        raise ValueError(f"pulse: the peak is {peak:.3g} V, not positive")
    above = np.flatnonzero(np.abs(samples) > floor * peak)
    if grid[above[-1]] > grid[-1] - margin:
        raise ValueError(f"pulse: still above {floor:.1%} of the peak at {grid[above[-1]] * 1e9:.2f} ns, "
                         f"within {margin * 1e9:.1f} ns of the window's end")
    return samples[:above[-1] + 1]


def measure_pulse(corner, vcm):
    body = channel_and_transmitter(corner, tx.pulse_sources(vcm)) + front_end()
    for window in PULSE_WINDOWS:
        control = ["set wr_singlescale", "set wr_vecnames", "save v(prep) v(pren)", f"tran 10p {window}",
                   "let pulse = v(prep) - v(pren)", "wrdata pulse.txt pulse"]
        simulate(corner, "pulse", deck(corner, "pulse response at the preamp inputs", body, control))
        t, wave = measure.read_wrdata(corner.folder / "pulse.txt", ["pulse"])
        try:
            return pulse_taps(t, wave["pulse"])
        except ValueError as reason:
            if window == PULSE_WINDOWS[-1]:
                raise SystemExit(f"{program()}: {reason}")


# preamp

def one_pole_fit(freqs, response):
    """DC gain, pole and excess delay of g * exp(-j w d) / (1 + j f / p) fitted to a response.

    The gain is the real part at the first frequency, which must lie below a thousandth of
    the second; pole and delay minimise the complex error over the rest."""
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != response.shape or freqs.size < 4:
        raise ValueError("fit: frequencies and response must be 1-D of one length, four points at least")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(response))) or np.any(np.diff(freqs) <= 0):
        raise ValueError("fit: frequencies must increase and every value be finite")
    if freqs[0] <= 0 or freqs[0] > 1e-3 * freqs[1]:
        raise ValueError("fit: the first point must sit close to DC")
    gain = response[0].real
    if gain == 0:
        raise ValueError("fit: the DC gain is zero")
    f, h = freqs[1:], response[1:] / gain

    def error(pole, delay):
        model = np.exp(-2j * np.pi * np.multiply.outer(delay, f)) / (1 + 1j * f / pole[..., None])
        return np.sum(np.abs(model - h) ** 2, axis=-1)

    poles = np.geomspace(*POLE_LIMITS, 241)
    delays = np.linspace(*DELAY_LIMITS, 241)
    grid = error(poles[:, None], delays[None, :])
    row, column = np.unravel_index(np.argmin(grid), grid.shape)
    pole, delay = poles[row], delays[column]
    pole_step, delay_step = poles[1] / poles[0], delays[1] - delays[0]
    for _ in range(30):
        trial_poles = pole * pole_step ** np.linspace(-1, 1, 21)
        trial_delays = delay + delay_step * np.linspace(-1, 1, 21)
        grid = error(trial_poles[:, None], trial_delays[None, :])
        row, column = np.unravel_index(np.argmin(grid), grid.shape)
        pole, delay = trial_poles[row], trial_delays[column]
        pole_step, delay_step = pole_step ** 0.2, delay_step * 0.2
    pole = float(min(max(pole, POLE_LIMITS[0]), POLE_LIMITS[1]))
    residual = math.sqrt(error(np.array(pole), np.array(delay)) / f.size)
    return float(gain), pole, float(delay), residual


def slicer_line(inputs, clocks, codes, bias, outputs="qe qeb qo qob"):
    return f"xs {inputs} {clocks} {codes} {outputs} {bias} vdd 0 slicer"


def preamp_rig(vcm):
    """The preamp at input common mode vcm through 400 ohm a leg, loaded by its own slicer with the
    clocks low."""
    zeros = " ".join(["0"] * (2 * TRIM_BITS + THR_BITS))
    return [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd 0 bias",
        f"vcm cm 0 dc {vcm}",
        "vinp srcp cm dc 0 ac 0.5",
        "vinn srcn cm dc 0 ac -0.5",
        "* about the CTLE's output impedance",
        "rsp srcp inp 400",
        "rsn srcn inn 400",
        slicer_line("inp inn", "0 0", zeros, "ipre_mid idac_mid"),
        # The extracted slicer's coupling capacitors fill the matrix, and KLU takes its nine AC
        # sweeps in an eighth of the default solver's time, to within 1e-8 of its response.
        ".options klu",
    ]


def latch_common_mode(corner, vcm):
    """Common mode of the preamp's outputs, the latch inputs, at input common mode vcm."""
    control = ["op", "let latch_cm = (v(xs.sump) + v(xs.sumn)) / 2", 'echo "latch_cm $&latch_cm"']
    output = simulate(corner, "preamp_op", deck(corner, "preamp operating point", preamp_rig(vcm), control))
    found = re.search(r"(?m)^latch_cm (\S+)", output)
    if not found:
        raise SystemExit(f"{program()}: the preamp's operating point printed no latch common mode")
    return float(found.group(1))


def measure_preamp(corner, vcm):
    """One-pole fits of the preamp at every common mode of the table."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, cm in enumerate(PREAMP_CMS):
        control += [f"alter vcm dc = {cm}", f"ac lin {FIT_POINTS} 1k {FIT_TOP}",
                    "let h = (v(xs.sump) - v(xs.sumn)) / (v(inp) - v(inn))",
                    "let h_re = real(h)", "let h_im = imag(h)", f"wrdata preamp{index}.txt h_re h_im"]
    simulate(corner, "preamp", deck(corner, "preamp AC response over the common mode", preamp_rig(vcm), control))
    table = []
    for index, cm in enumerate(PREAMP_CMS):
        freqs, wave = measure.read_wrdata(corner.folder / f"preamp{index}.txt", ["h_re", "h_im"], "frequency")
        try:
            table.append((cm, *one_pole_fit(freqs, wave["h_re"] + 1j * wave["h_im"])))
        except ValueError as reason:
            raise SystemExit(f"{program()}: preamp at {cm} V: {reason}")
    return table


# threshold DAC

def gray_code(index):
    """The two's complement code reached at step index of a Gray-ordered sweep."""
    gray = index ^ (index >> 1)
    return gray - 256 if gray >= 128 else gray


def dac_thresholds(codes, differential, injected, balance, reach=REACH, balanced=BALANCED):
    """Each code's threshold from its DAC's differential current and the balance curve.

    Injecting x from sump to sumn moves the differential DAC current by 2x, so a code sits at
    x = (D(code) - D(0)) / 2 on the balance curve. Points where the servo sat at its rail are
    out of reach, and a code beyond the last balanced point takes the rail on its side."""
    codes = np.asarray(codes)
    differential = np.asarray(differential, dtype=float)
    injected = np.asarray(injected, dtype=float)
    balance = np.asarray(balance, dtype=float)
    if codes.shape != differential.shape or codes.ndim != 1 or sorted(codes.tolist()) != list(range(-128, 128)):
        raise ValueError("dac: need the differential current of every code -128 ... 127 once")
    if injected.ndim != 1 or injected.shape != balance.shape or injected.size < 3:
        raise ValueError("dac: the balance curve must be 1-D of one length")
    if not (np.all(np.isfinite(differential)) and np.all(np.isfinite(injected)) and np.all(np.isfinite(balance))):
        raise ValueError("dac: a current or voltage is not finite")
    if np.any(np.diff(injected) <= 0):
        raise ValueError("dac: the injected current must increase")
    order = np.argsort(codes)
    differential = differential[order]
    shift = (differential - differential[128]) / 2
    inside = np.abs(balance) < balanced * reach
    if not inside[np.argmin(np.abs(injected))]:
        raise ValueError("dac: the preamp does not balance at code 0")
    low = np.flatnonzero(inside)[0]
    high = np.flatnonzero(inside)[-1]
    if not np.all(inside[low:high + 1]):
        raise ValueError("dac: the balanced part of the curve has a gap")
    if np.any(np.diff(balance[low:high + 1]) <= 0):
        raise ValueError("dac: the balance curve does not rise with the injected current")
    thresholds = np.interp(shift, injected[low:high + 1], balance[low:high + 1])
    below, above = shift < injected[low], shift > injected[high]
    # beyond the reach the sign of the rail follows the sign of the current
    thresholds[below] = -reach if balance[low] < 0 else reach
    thresholds[above] = reach if balance[high] > 0 else -reach
    rails = [int(code) for code in np.arange(-128, 128)[below | above]]
    return thresholds, rails


def code_bit_sources(corner):
    """Bit sources of the threshold DAC from the sweep voltage of a Gray-ordered code sweep.

    Between whole steps the one bit that changes moves linearly, since a DAC bit switched in
    one DC step often fails to converge and falls back to gmin stepping."""
    base = "floor(v(step) + 1e-6)"
    share = f"max(v(step) - {base}, 0)"

    def bit(index, value):
        return f"(floor(({value}) / {2 ** index}) - 2 * floor(({value}) / {2 ** (index + 1)}))"

    def gray_bit(index, value):
        return f"({bit(index, value)} + {bit(index + 1, value)} - 2 * {bit(index, value)} * {bit(index + 1, value)})"

    lines = ["vstep step 0 dc 0"]
    for index in range(THR_BITS):
        now, following = gray_bit(index, base), gray_bit(index, base + " + 1")
        lines.append(f"bth{index} th{index} 0 v = {corner.vdd} * ({now} + ({following} - {now}) * {share})")
    return lines


def measure_dac(corner, vcm, output_cm):
    """Input-referred threshold of every code of the mid slicer's DAC.

    The balance point comes from two DC runs. The DAC alone, its outputs held at the preamp's
    balanced output voltage, is stepped through every code for its differential and total
    current. Then a servo holds the preamp's outputs equal while a differential current is swept
    into them at the DAC's code-0 load, with the change of the total current that goes with it,
    which gives the balance input against current. At balance no current flows into the
    latches' dividers, so the latches do not move the result."""
    alone = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd 0 bias",
        *code_bit_sources(corner),
        f"vop sump 0 dc {output_cm}",
        f"von sumn 0 dc {output_cm}",
        "xthr sump sumn th0 th1 th2 th3 th4 th5 th6 th7 idac_mid vdd 0 thr_dac",
    ]
    control = ["set wr_singlescale", "set wr_vecnames", f"dc vstep 0 255 {1 / CODE_STEPS}",
               "let sunk = i(von) - i(vop)", "let total = -i(vop) - i(von)", "wrdata dac.txt sunk total"]
    simulate(corner, "dac", deck(corner, "threshold DAC currents, code by code", alone, control))
    steps, wave = measure.read_wrdata(corner.folder / "dac.txt", ["sunk", "total"], "v-sweep")
    whole = np.isclose(steps, np.round(steps), atol=1e-6)
    indices = np.round(steps[whole]).astype(int)
    if indices.tolist() != list(range(256)):
        raise SystemExit(f"{program()}: the DAC sweep did not reach every code")
    codes = np.array([gray_code(index) for index in indices])
    differential, total = wave["sunk"][whole], wave["total"][whole]
    zero = codes == 0
    shift = (differential - differential[zero][0]) / 2
    top = 1.05 * np.max(np.abs(shift)) + 2e-6

    # The total current falls by about 1 % towards the ends of the code range; the servo run
    # gives it back as a function of the injected current, which moved code 105 by 0.7 mV.
    order = np.argsort(shift)
    points = []
    for x, extra in zip(shift[order], (total[zero][0] - total)[order]):
        if not points or x > points[-1][0]:
            points.append((x, extra))
    table = ", ".join(f"{x:.6g}, {extra / 2:.6g}" for x, extra in points)
    injected = "(v(upward) - v(downward))"
    servo = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd 0 bias",
        f"bservo balance 0 v = {REACH} * tanh({SERVO_GAIN} * (v(sumn) - v(sump)) / {REACH})",
        f"binp inp 0 v = {vcm} + v(balance) / 2",
        f"binn inn 0 v = {vcm} - v(balance) / 2",
        "xpre inp inn sump sumn ipre_mid vdd 0 preamp",
        "xthr sump sumn 0 0 0 0 0 0 0 0 idac_mid vdd 0 thr_dac",
        "* injected current in amperes, one volt an ampere, swept each way from 0 so that both sweeps rise",
        "vupward upward 0 dc 0",
        "vdownward downward 0 dc 0",
        f"binject sump sumn i = {injected}",
        f"btotalp 0 sump i = pwl({injected}, {table})",
        f"btotaln 0 sumn i = pwl({injected}, {table})",
    ]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for source in ("upward", "downward"):
        control += [f"dc v{source} 0 {top:.6g} {BALANCE_STEP}", f"wrdata balance_{source}.txt balance"]
    simulate(corner, "balance", deck(corner, "preamp balance against injected current", servo, control))
    up, wave_up = measure.read_wrdata(corner.folder / "balance_upward.txt", ["balance"], "v-sweep")
    down, wave_down = measure.read_wrdata(corner.folder / "balance_downward.txt", ["balance"], "v-sweep")
    injected_current = np.concatenate([-down[::-1], up[1:]])
    balance = np.concatenate([wave_down["balance"][::-1], wave_up["balance"][1:]])
    try:
        return dac_thresholds(codes, differential, injected_current, balance)
    except ValueError as reason:
        raise SystemExit(f"{program()}: {reason}")


# latch

def find_trip(trial, guess, spread=TRIP_SPREAD, limit=TRIP_LIMIT, linear=TRIP_LINEAR, trials=TRIP_TRIALS):
    """Input at which trial(v) changes sign, starting from guess.

    trial returns a signed read-out whose sign is the decision; it is linear near its zero and
    saturates away from it. Two trials a spread apart are widened until they disagree, the
    bracket is narrowed until both ends read linearly and lie within two spreads, and the zero
    is interpolated."""
    if not (math.isfinite(guess) and abs(guess) < limit):
        raise ValueError(f"trip: guess {guess} V lies outside +-{limit} V")
    spent = [0]

    def run(v):
        if spent[0] == trials:
            raise ValueError(f"trip: no trip point after {trials} trials")
        spent[0] += 1
        d = float(trial(v))
        if not math.isfinite(d):
            raise ValueError(f"trip: read-out {d} at {v} V")
        return d

    low, high = guess - spread / 2, guess + spread / 2
    d_low = run(low)
    d_high = run(high)
    width = spread
    while (d_low > 0) == (d_high > 0):
        width *= 2
        if d_low > 0:
            high, d_high = low, d_low
            low = max(high - width, -limit)
            if high <= -limit:
                raise ValueError(f"trip: still deciding 1 at {-limit} V")
            d_low = run(low)
        else:
            low, d_low = high, d_high
            high = min(low + width, limit)
            if low >= limit:
                raise ValueError(f"trip: still deciding 0 at {limit} V")
            d_high = run(high)

    while abs(d_low) > linear or abs(d_high) > linear or high - low > 2 * spread:
        if abs(d_low) <= linear or abs(d_high) <= linear:
            middle = low - d_low * (high - low) / (d_high - d_low)
            middle = min(max(middle, low + 0.1 * (high - low)), high - 0.1 * (high - low))
        else:
            middle = (low + high) / 2
        d_middle = run(middle)
        if d_middle > 0:
            high, d_high = middle, d_middle
        else:
            low, d_low = middle, d_middle
    return low - d_low * (high - low) / (d_high - d_low)


def regeneration_tau(delay_small, delay_large, small=SMALL_INPUTS[0], large=RESOLVE_INPUT):
    """Time constant of the exponential growth from two resolve times at two inputs."""
    if not (0 < small < large) or not (math.isfinite(delay_small) and math.isfinite(delay_large)):
        raise ValueError("tau: need 0 < small < large input and finite delays")
    if delay_small <= delay_large:
        raise ValueError(f"tau: the small input resolved no later ({delay_small:.3g} s) than the large one")
    return (delay_small - delay_large) / math.log(large / small)


class LatchRig:
    """One StrongARM with its SR latch and the SR latch's decoder load, clocked at 1 GHz from a
    50 ohm source, its differential input and trim code changed between cycles."""

    def __init__(self, corner, common_mode, code, name="latch"):
        self.corner = corner
        self.common_mode = common_mode
        self.edge = 0
        self.decided = None
        self.pending_code = None
        self.reset_input = -TRIP_LIMIT
        self.clean = False
        half = CLOCK_PERIOD / 2
        body = [
            "vdd vdd 0 {vdd}",
            f"vck cksource 0 pulse(0 {{vdd}} {LATCH_EDGE - 20e-12} 40p 40p {half - 40e-12} {CLOCK_PERIOD})",
            "rck cksource ck 50",
            f"vinp inp 0 dc {common_mode - TRIP_LIMIT / 2}",
            f"vinn inn 0 dc {common_mode + TRIP_LIMIT / 2}",
            *[f"vt{index} t{index} 0 dc {bit * corner.vdd}" for index, bit in enumerate(bits(code, TRIM_BITS))],
            "xsa inp inn ck outp outn t0 t1 t2 t3 t4 t5 vdd 0 sa_latch",
            "xsr outn outp q qb vdd 0 sr_latch",
            "cq q 0 3f $ wire-load estimate, decoder input and route",
            "* probes, each driving a node of its own",
            "bcommon common 0 v = (v(outp) + v(outn)) / 2",
            "bdifference difference 0 v = v(outp) - v(outn)",
        ]
        self.session = Session(corner, name, deck(corner, "StrongARM trip points and regeneration", body, None))
        self.session("save v(outp) v(outn) v(q) v(ck) v(common) v(difference)")

    def edge_time(self, index):
        return LATCH_EDGE + index * CLOCK_PERIOD

    def set_code(self, code):
        self.pending_code = code

    def cycle(self, v):
        """One clock cycle at input v; returns the output difference at the moment the outputs'
        common mode falls through READ_LEVEL of vdd."""
        if self.decided is None:
            self.run_to(self.edge_time(0) - INPUT_LEAD, start=True)
        self.session(f"alter vinp dc = {self.common_mode + v / 2:.9g}")
        self.session(f"alter vinn dc = {self.common_mode - v / 2:.9g}")
        if self.pending_code is not None:
            for index, bit in enumerate(bits(self.pending_code, TRIM_BITS)):
                self.session(f"alter vt{index} dc = {bit * self.corner.vdd}")
            self.pending_code = None
        self.run_to(self.edge_time(self.edge + 1) - INPUT_LEAD)
        start = self.edge_time(self.edge)
        self.session(f"meas tran regenerating when v(common)={READ_LEVEL * self.corner.vdd} fall=1 td={start:.6g}")
        self.session("meas tran read_out find v(difference) at=regenerating")
        difference = self.session.value("read_out")
        self.decided = difference > 0
        self.edge += 1
        return difference

    def run_to(self, time, start=False):
        """Simulate up to time, where ngspice puts a time point; old stops are deleted, since
        every one of them is tested at every time point."""
        self.session("delete all")
        self.session(f"stop when time = {time:.6g}")
        self.session(f"tran {LATCH_TSTEP} 10u 0 {LATCH_STEP}" if start else "resume")

    def reset(self):
        """A cycle that decides 0, near the trip point so that it kicks the inputs' common-mode
        node as a trial does; the divider's midpoint holds such kicks for about 10 ns."""
        self.cycle(self.reset_input)
        if self.decided:
            self.cycle(-TRIP_LIMIT)
        self.clean = True

    def trial(self, v):
        """A cycle right after a reset cycle, so that every trial sees the same history. After a
        cycle near its trip point a full-scale trim code moved the next trip point by 3 mV at slow."""
        if not self.clean:
            self.reset()
        self.clean = False
        return self.cycle(v)

    def resolve_time(self, v):
        """Clock edge to the SR output, both at vdd / 2, for a cycle at input v; None when the SR
        output has not crossed by the time the next cycle's input is applied."""
        before = self.decided
        self.cycle(v)
        if before is None or before == self.decided:
            raise SystemExit(f"{program()}: the resolve cycle at {v * 1e3:.2f} mV did not flip the SR latch")
        start = self.edge_time(self.edge - 1) - 0.2e-9
        end = self.edge_time(self.edge) - INPUT_LEAD
        half = self.corner.vdd / 2
        self.session(f"meas tran q_end find v(q) at={end - 1e-12:.6g}")
        if (self.session.value("q_end") > half) != self.decided:
            return None
        direction = "rise" if self.decided else "fall"
        self.session(f"meas tran clock_at when v(ck)={half} rise=1 td={start:.6g}")
        self.session(f"meas tran output_at when v(q)={half} {direction}=1 td={start:.6g}")
        return self.session.value("output_at") - self.session.value("clock_at")

    def close(self):
        self.session.close()


def settle_cycles(previous, code):
    flipped = sum(a != b for a, b in zip(bits(previous, TRIM_BITS), bits(code, TRIM_BITS)))
    return SETTLE_CYCLES.get(flipped, SETTLE_MOST) if flipped else 1


def sweep_latch(corner, common_mode, codes, name, timed):
    """Trip points of the codes, code by code upwards, on a rig of its own; with timed, also the
    resolve times at the first code, which must be 0."""
    rig = LatchRig(corner, common_mode, codes[0], name)
    trips, timing = [], None
    try:
        for _ in range(WARM_UP):
            rig.reset()
        previous = codes[0]
        for code in codes:
            if len(trips) >= 2:
                guess = 2 * trips[-1] - trips[-2]
            else:
                guess = trips[-1] if trips else 0.0
            guess = min(max(guess, -0.9 * TRIP_LIMIT), 0.9 * TRIP_LIMIT)
            rig.reset_input = guess - RESET_BELOW if trips else -TRIP_LIMIT
            rig.set_code(code)
            for _ in range(settle_cycles(previous, code)):
                rig.reset()
            previous = code
            try:
                trips.append(find_trip(rig.trial, guess))
            except ValueError as reason:
                raise SystemExit(f"{program()}: trim code {code}: {reason}")
            if timed and timing is None:
                if code != 0:
                    raise SystemExit(f"{program()}: latch timing is taken at code 0, not {code}")
                timing = latch_timing(rig, trips[-1])
        return trips, timing, rig.edge
    finally:
        rig.close()


def latch_timing(rig, zero):
    """Resolve times around the trip point zero: 20 mV each way, then the smallest input of
    SMALL_INPUTS that resolves within the cycle, which gives the regeneration time constant."""
    rig.reset()
    rise = rig.resolve_time(zero + RESOLVE_INPUT)
    fall = rig.resolve_time(zero - RESOLVE_INPUT)
    if rise is None or fall is None:
        raise SystemExit(f"{program()}: {RESOLVE_INPUT * 1e3:g} mV did not resolve within the cycle")
    # a small input sits closer to the trip point than a cycle's history moves it, so it follows
    # a reset cycle, as every trial that found the trip point did
    for small_input in SMALL_INPUTS:
        rig.reset()
        small = rig.resolve_time(zero + small_input)
        if small is not None:
            break
    else:
        raise SystemExit(f"{program()}: no input up to {small_input * 1e3:g} mV resolved within the cycle")
    try:
        tau = regeneration_tau(small, rise, small_input)
    except ValueError as reason:
        raise SystemExit(f"{program()}: {reason}")
    return {"trip0": zero, "rise": rise, "fall": fall, "small": small, "small_input": small_input, "tau": tau}


def measure_latch(corner, common_mode):
    """Trip shift of every trim code and the latch's timing at code 0. The codes are swept upwards
    in LATCH_RIGS runs of consecutive codes side by side, each rig from its own warm-up; the rig
    that starts at code 0 also takes the timing."""
    codes = list(range(-(1 << (TRIM_BITS - 1)), 1 << (TRIM_BITS - 1)))
    size = len(codes) // LATCH_RIGS
    runs = [codes[start:start + size] for start in range(0, len(codes), size)]
    with ThreadPoolExecutor(len(runs)) as pool:
        jobs = [pool.submit(sweep_latch, corner, common_mode, run,
                            "latch" if run[0] == 0 else f"latch_{run[0]:+d}".replace("+", "p").replace("-", "m"),
                            run[0] == 0) for run in runs]
        results = [job.result() for job in jobs]
    trips = np.array([trip for found, _, _ in results for trip in found])
    timing = next(timed for _, timed, _ in results if timed is not None)
    notes = {**timing, "cycles": sum(cycles for _, _, cycles in results)}
    return trips - timing["trip0"], max(timing["rise"], timing["fall"]), timing["tau"], notes


# clock

def buffer_delay(t, ck0, clock_delay, vdd, first=2):
    """Delay from the bench clock's rising edge (centred on clock_delay + k periods) to ck0 at
    vdd / 2, taken on edge `first` after start-up, and ck0's slope there."""
    t, ck0 = np.asarray(t, dtype=float), np.asarray(ck0, dtype=float)
    if t.ndim != 1 or t.shape != ck0.shape or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(ck0)):
        raise ValueError("clock: time must increase and ck0 be finite, of one length")
    edges = rising_edges(t, ck0, vdd / 2)
    edges = edges[edges > clock_delay]
    if edges.size <= first:
        raise ValueError(f"clock: only {edges.size} rising edges of ck0 in the run")
    edge = edges[first]
    source = clock_delay + np.floor((edge - clock_delay) / CLOCK_PERIOD) * CLOCK_PERIOD
    delay = edge - source
    index = np.searchsorted(t, edge)
    slope = (ck0[index] - ck0[index - 1]) / (t[index] - t[index - 1])
    return float(delay), float(slope)


def data_latency(ck0_edges, ck500_edges, ck250_edges, ui=UI):
    """Symbols from the edge of a window's first symbol to the ck250 edge that puts it on data.

    The window's symbols are taken by xfirst and xsecond on ck500 and ck500b, moved on by xalign
    and the hold rank on ck250b, and reach data on the ck250 edge that follows the ck500e edge
    four ck0 periods after the window's first edge. So the latency is eight symbols plus the
    delay from that ck0 edge through ck500e to ck250, rounded to whole symbols."""
    ck0_edges, ck500_edges, ck250_edges = (np.sort(np.asarray(edges, dtype=float))
                                           for edges in (ck0_edges, ck500_edges, ck250_edges))
    for edge in ck250_edges[::-1]:
        earlier = ck500_edges[(ck500_edges < edge) & (ck500_edges > edge - CLOCK_PERIOD)]
        if earlier.size == 0:
            continue
        launch = earlier[-1]
        sources = ck0_edges[(ck0_edges < launch) & (ck0_edges > launch - CLOCK_PERIOD)]
        if sources.size:
            return 8 + int(round((edge - sources[-1]) / ui))
    raise ValueError("latency: no ck250 edge follows a ck500e edge within a clock period of a ck0 edge")


def measure_clock(corner, common_mode, clock_delay):
    body = ["vdd vdd 0 {vdd}", *clock_sources(clock_delay),
            f"vrst rst 0 pwl(0 {{vdd}} {CLOCK_RESET} {{vdd}} {CLOCK_RESET + 40e-12} 0)",
            *clock_load(common_mode)]
    names = ["ck0", "ck500e", "ck250"]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(f"v({name})" for name in names),
               f"tran 10p {CLOCK_RUN}", "wrdata clock.txt " + " ".join(f"v({name})" for name in names)]
    simulate(corner, "clock", deck(corner, "clock buffer, latches and divider", body, control))
    t, wave = measure.read_wrdata(corner.folder / "clock.txt", [f"v({name})" for name in names])
    half = corner.vdd / 2
    try:
        delay, slope = buffer_delay(t, wave["v(ck0)"], clock_delay, corner.vdd)
        latency = data_latency(rising_edges(t, wave["v(ck0)"], half), rising_edges(t, wave["v(ck500e)"], half),
                               rising_edges(t, wave["v(ck250)"], half))
    except ValueError as reason:
        raise SystemExit(f"{program()}: {reason}")
    return clock_delay + delay, latency, slope, delay


# parameter file

def format_array(key, values, per_line=8):
    values = [f"{value:.6g}" for value in values]
    lines = [f"{key} {len(values)}"]
    for first in range(0, len(values), per_line):
        lines.append("  " + " ".join(values[first:first + per_line]))
    return "\n".join(lines)


def parameter_text(header, scalars, arrays, notes):
    """Text of the parameter file: a header line, notes as comments, then the keys."""
    if "\n" in header:
        raise ValueError("the header must be one line")
    lines = [f"# {header}"] + [f"# {note}" for note in notes]
    for key, value in scalars.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
        lines.append(f"{key} {value:.6g}")
    for key, values in arrays.items():
        if len(values) == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{key} is empty or not finite")
        lines.append(format_array(key, values))
    return "\n".join(lines) + "\n"


def measure_blocks(corner, vcm, clock_delay, out, run=""):
    """Every block figure of the model at this corner and common mode, written to the file out."""
    if not 0.2 - 1e-9 <= vcm <= 1.0 + 1e-9:
        raise SystemExit(f"{program()}: vcm {vcm} V lies outside 0.2 to 1.0 V")
    if not 0 <= clock_delay < CLOCK_PERIOD:
        raise SystemExit(f"{program()}: clock delay {clock_delay} s lies outside one clock period")
    # The latch, the DAC and the clock run at the preamp's output common mode, so its operating
    # point goes first; then everything runs side by side, each ngspice run on one thread.
    with ThreadPoolExecutor(6) as pool:
        preamp_job = pool.submit(measure_preamp, corner, vcm)
        pulse_job = pool.submit(measure_pulse, corner, vcm)
        common_mode = latch_common_mode(corner, vcm)
        latch_job = pool.submit(measure_latch, corner, common_mode)
        dac_job = pool.submit(measure_dac, corner, vcm, common_mode)
        clock_job = pool.submit(measure_clock, corner, common_mode, clock_delay)
        noise_job = pool.submit(noise_budget.front_end_noise, corner, vcm)
        sample_time, latency, slope, delay = clock_job.result()
        jitter = noise_budget.clock_jitter(corner, common_mode, slope)
        table = preamp_job.result()
        pulse = pulse_job.result()
        dac, rails = dac_job.result()
        noise = noise_job.result()
        trims, resolve, tau, latch_notes = latch_job.result()
    offset = noise_budget.offset_sigma(vcm)

    cms, gains, poles, delays, residuals = (np.array(column) for column in zip(*table))
    scalars = {
        "vdd": corner.vdd, "vcm": vcm, "temp": corner.temp, "ui": UI, "pulse_dt": PULSE_DT,
        "offset_sigma": offset.value, "latch_resolve": resolve, "latch_tau": tau, "sample_time": sample_time,
        "noise_rms": noise.value, "jitter_rms": jitter.value, "data_latency": latency,
    }
    arrays = {"pulse": pulse, "preamp_cm": cms, "preamp_gain": gains, "preamp_pole": poles, "preamp_delay": delays}
    for slicer in SLICERS:
        arrays[f"dac_{slicer}"] = dac
    for slicer, phase in LATCHES:
        arrays[f"trim_{slicer}_{phase}"] = trims
    header = (f"Generated by scripts/blocks.py at corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), "
              f"vcm {vcm:g} V, clock delay {clock_delay * 1e12:g} ps" + (f", run: {run}" if run else ""))
    rail_text = " ".join(str(code) for code in rails) if rails else "none"
    notes = [
        "Units are V, s and Hz. The six offset_* keys follow from the caller.",
        f"pulse: one UI of level +1 through the channel, pads, termination and CTLE with three preamps, "
        f"{len(pulse)} taps to the last above {PULSE_FLOOR:.1%} of the peak",
        "preamp: AC with its DAC, both latches and wire loads; rms error of each one-pole fit up to 4 GHz: "
        + " ".join(f"{value:.3f}" for value in residuals),
        f"dac: mid slicer, written for all three (one schematic, no mismatch); servo reach +-{REACH:g} V; "
        f"codes at the rail: {rail_text}",
        f"trim: one latch at a latch input common mode of {common_mode:.4f} V, written for all six; "
        f"trip point at code 0 {latch_notes['trip0'] * 1e3:.3f} mV after a 0 decision",
        f"latch: resolve {latch_notes['rise'] * 1e12:.1f} ps rising, {latch_notes['fall'] * 1e12:.1f} ps falling at "
        f"{RESOLVE_INPUT * 1e3:g} mV; {latch_notes['small'] * 1e12:.1f} ps at {latch_notes['small_input'] * 1e3:g} mV gives latch_tau",
        f"sample_time: clock delay plus {delay * 1e12:.1f} ps through clk_buf loaded by six latches and the divider",
        "data_latency: eight symbols from a window's first edge to the ck0 edge that launches its ck250 edge "
        "through ck500e, plus that delay rounded to whole symbols",
        *noise.notes, *jitter.notes, *offset.notes,
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(parameter_text(header, scalars, arrays, notes))



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcm", type=float, required=True, help="input common mode of this set (V)")
    parser.add_argument("--out", type=Path, required=True, help="parameter file to write")
    parser.add_argument("--clock-delay", type=float, default=CLOCK_DELAY,
                        help="first rising edge of the bench clock after symbol 0 leaves the transmitter (s)")
    parser.add_argument("--run", default="", help="the run that calls this script, for the file's first line")
    args = parser.parse_args()
    measure_blocks(Corner(), args.vcm, args.clock_delay, args.out, args.run)
    for name, seconds in sorted(CPU.items()):
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"blocks_cpu_s = {sum(CPU.values()):.1f}")


ARRAY_KEYS = {"pulse", "preamp_cm", "preamp_gain", "preamp_pole", "preamp_delay",
              *(f"dac_{slicer}" for slicer in SLICERS), *(f"trim_{slicer}_{phase}" for slicer, phase in LATCHES)}


def read_parameters(path):
    """A parameter file as a dict of key to number or list of numbers; a garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    words = [word for line in path.read_text().splitlines() if not line.lstrip().startswith("#") for word in line.split()]
    table, index = {}, 0
    while index < len(words):
        key = words[index]
        if not re.fullmatch(r"[a-z]\w*", key) or key in table:
            raise ValueError(f"{path}: '{key}' is no key, or a key given twice")
        try:
            first = float(words[index + 1])
            if key in ARRAY_KEYS:
                count = int(words[index + 1])
                if count != first or count < 1:
                    raise ValueError
                values = [float(word) for word in words[index + 2:index + 2 + count]]
                if len(values) != count:
                    raise ValueError
                table[key], index = values, index + 2 + count
            else:
                table[key], index = first, index + 2
        except (IndexError, ValueError):
            raise ValueError(f"{path}: the values of '{key}' are missing or garbled") from None
    for key, value in table.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{path}: '{key}' holds a value that is not finite")
    return table


if __name__ == "__main__":
    main()
