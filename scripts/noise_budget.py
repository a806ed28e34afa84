"""Noise, jitter and offset budget of the real-number model at one corner."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slicer_offset  # noqa: E402
from decks import clock_load, deck, front_end, program, simulate  # noqa: E402

# Noise below a PRBS7 period (63.5 ns) moves every decision of a run alike, like an offset,
# so the bands start near its repetition rate.
NOISE_BAND = (10e6, 20e9)
JITTER_BAND = (10e6, 100e9)
NOISE_POINTS = 20              # a decade
BALANCE_SPAN = 0.2             # volts either side of vdd / 2 searched for the clock input that puts ck0 there


@dataclass(frozen=True)
class Figure:
    value: float
    notes: list


def printed(output, name):
    found = re.findall(rf"(?m)^{name}\s+(\S+)\s*$", output)
    if len(found) != 1:
        raise SystemExit(f"{program()}: the run printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"{program()}: {name} is '{found[0]}', not a number")
    if not math.isfinite(value):
        raise SystemExit(f"{program()}: {name} is {value}")
    return value


def front_end_noise(corner, vcm):
    """Output noise of the mid preamp, fed through pads, termination and CTLE from two 50 ohm
    sources, over the preamp's own DC gain in the same run.

    The matched 50 ohm source stands for the channel too: a lossy line at the chip's temperature,
    ended in its own impedance, shows the pads the thermal noise of that impedance."""
    body = [f"vsrcp srcp 0 dc {vcm} ac 0.5",
            f"vsrcn srcn 0 dc {vcm} ac -0.5",
            "rsrcp srcp padp 50",
            "rsrcn srcn padn 50",
            *front_end()]
    low, high = NOISE_BAND
    control = [
        "ac lin 1 1k 1k",
        "let gain = mag((v(outp_mid) - v(outn_mid)) / (v(prep) - v(pren)))",
        'echo "preamp_gain $&gain"',
        f"noise v(outp_mid, outn_mid) vsrcp dec {NOISE_POINTS} {low} {high}",
        'echo "output_noise $&onoise_total"',
    ]
    output = simulate(corner, "noise", deck(corner, "front-end noise at the mid preamp's outputs", body, control))
    gain, noise = printed(output, "preamp_gain"), printed(output, "output_noise")
    if gain <= 0:
        raise SystemExit(f"{program()}: the preamp's gain in the noise run is {gain}")
    value = noise / gain
    return Figure(value, [
        f"noise_rms: .noise of the front end (50 ohm sources, pads, termination, CTLE, three preamps) at the mid "
        f"preamp's outputs, {noise * 1e3:.3f} mV rms from {low / 1e6:g} MHz to {high / 1e9:g} GHz, over its DC gain "
        f"of {gain:.3f}; the StrongARM's own sampling noise is not included"])


def clock_jitter(corner, common_mode, slope):
    """The clock buffer's output noise at ck0, with ckp and ckn held together at the level that
    puts ck0 at vdd / 2, over ck0's slope there.

    Every stage then sits at its switching point for the whole band, which an edge passes
    through in tens of picoseconds, so the figure errs high."""
    if not (math.isfinite(slope) and slope > 0):
        raise SystemExit(f"{program()}: ck0's slope {slope} V/s is no rising edge")
    body = ["vdd vdd 0 {vdd}",
            "vrst rst 0 dc {vdd}",
            "vin clock_source 0 dc {vdd / 2} ac 1",
            "rckp clock_source ckp 50",
            "rckn clock_source ckn 50",
            *clock_load(common_mode)]
    low, high = JITTER_BAND
    half = corner.vdd / 2
    control = [
        f"dc vin {half - BALANCE_SPAN} {half + BALANCE_SPAN} {BALANCE_SPAN / 50}",
        f"meas dc coarse when v(ck0)={half} cross=1",
        f"let low = coarse - {BALANCE_SPAN / 50}",
        f"let high = coarse + {BALANCE_SPAN / 50}",
        f"dc vin $&low $&high {BALANCE_SPAN / 2000}",
        f"meas dc balance when v(ck0)={half} cross=1",
        "alter vin dc = $&balance",
        f"noise v(ck0) vin dec {NOISE_POINTS} {low} {high}",
        'echo "clock_noise $&onoise_total"',
    ]
    output = simulate(corner, "jitter", deck(corner, "clock buffer noise at its switching point", body, control))
    noise = printed(output, "clock_noise")
    value = noise / slope
    return Figure(value, [
        f"jitter_rms: .noise at ck0 with clk_buf and its loads, ckp and ckn held together where ck0 is at vdd / 2, "
        f"{noise * 1e3:.3f} mV rms from {low / 1e6:g} MHz to {high / 1e9:g} GHz, over ck0's slope of "
        f"{slope * 1e-9:.2f} V/ns at the latches; static, so it errs high"])


def offset_sigma(vcm):
    """The whole slicer's offset sigma at the preamp inputs, as stated in slicer_offset."""
    try:
        sigma = slicer_offset.sigma_at(vcm)
    except ValueError as reason:
        raise SystemExit(f"{program()}: {reason}")
    return Figure(sigma, [f"offset_sigma: {slicer_offset.SOURCE}, {sigma * 1e3:.2f} mV at {vcm:g} V"])


if __name__ == "__main__":
    raise SystemExit("noise_budget: run through scripts/blocks.py")
