"""Bench transmitter: PAM4 PRBS7, idle and ramp waveforms as ngspice PWL sources."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pam4  # noqa: E402

SWING = 0.8        # V peak to peak, differential, into 100 ohm
EDGE = 40e-12
VCM_RANGE = (0.2, 1.0)
NODES = ("txp", "txn")

# Each leg's open-circuit source moves half the loaded differential swing at the outer
# level, since its own 50 ohm and the 100 ohm load halve the open-circuit difference.
LEG_SWING = SWING / 2


def _check_vcm(vcm):
    if not (isinstance(vcm, (int, float)) and math.isfinite(vcm)):
        raise ValueError(f"common mode must be a number of volts, not {vcm!r}")
    if not VCM_RANGE[0] <= vcm <= VCM_RANGE[1]:
        raise ValueError(f"common mode {vcm} V is outside {VCM_RANGE[0]} to {VCM_RANGE[1]} V")


def _check_time(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ValueError(f"{what} must be a time of 0 s or more, not {value!r}")


def leg_voltages(levels, vcm):
    """Open-circuit voltages of the two legs for each level in thirds of the outer level."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or not np.all(np.isin(levels, (-3, -1, 1, 3))):
        raise ValueError("levels must be a 1-D list of -3, -1, 1 and 3")
    offset = levels / 3 * LEG_SWING
    return vcm + offset, vcm - offset


def breakpoints(levels, vcm, start=0.0, edge=EDGE, ui=pam4.UI):
    """PWL corners of both legs: each symbol's edge starts on its UI boundary and lasts `edge`."""
    _check_vcm(vcm)
    _check_time(start, "start")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} s must be positive and shorter than the UI {ui} s")
    positive, negative = leg_voltages(levels, vcm)
    if positive.size == 0:
        raise ValueError("no symbols to send")

    times, values = [0.0], [(vcm, vcm)]
    for index, pair in enumerate(zip(positive, negative)):
        boundary = start + index * ui
        if pair == values[-1]:
            continue
        if boundary > times[-1]:
            times.append(boundary)
            values.append(values[-1])
        times.append(boundary + edge)
        values.append(pair)
    end = start + positive.size * ui
    if end > times[-1]:
        times.append(end)
        values.append(values[-1])
    values = np.array(values)
    return np.array(times), values[:, 0], values[:, 1]


def _pwl(name, node, times, values):
    pairs = [f"{time:.9g} {value:.6g}" for time, value in zip(times, values)]
    lines = [f"v{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines[-1] += ")"
    return lines


def prbs_sources(vcm, count, path=None, start=0.0, nodes=NODES):
    """Sources sending the first `count` symbols of the Gray-coded PRBS7, and those levels.

    With a path, the sources are written to PATH.sp and the returned lines include that file.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"symbol count must be a whole number of 1 or more, not {count!r}")
    levels = [int(level) for level in pam4.prbs7_symbols(int(count))]
    times, positive, negative = breakpoints(levels, vcm, start)
    lines = _pwl(nodes[0], nodes[0], times, positive) + _pwl(nodes[1], nodes[1], times, negative)
    if path is None:
        return lines, levels
    path = Path(path).with_suffix(".sp")
    path.write_text("* bench transmitter, PRBS7\n" + "\n".join(lines) + "\n")
    return [f'.include "{path.resolve()}"'], levels


def idle_sources(vcm, nodes=NODES):
    """Both legs held at the common mode."""
    _check_vcm(vcm)
    return [f"v{node} {node} 0 dc {vcm:.6g}" for node in nodes]


def pulse_sources(vcm, level=1, nodes=NODES):
    """One UI of a single level from t = 0, between held common mode before and after."""
    positive, negative = leg_voltages([level], vcm)
    _check_vcm(vcm)
    times = [0.0, EDGE, pam4.UI, pam4.UI + EDGE]
    lines = _pwl(nodes[0], nodes[0], times, [vcm, positive[0], positive[0], vcm])
    lines += _pwl(nodes[1], nodes[1], times, [vcm, negative[0], negative[0], vcm])
    return lines


def ramp_sources(vcm, low, high, start, duration, nodes=NODES):
    """Open-circuit differential voltage ramped from low to high, held before and after."""
    _check_vcm(vcm)
    _check_time(start, "start")
    if not (isinstance(duration, (int, float)) and duration > 0):
        raise ValueError(f"ramp duration must be positive, not {duration!r}")
    if not (math.isfinite(low) and math.isfinite(high)) or max(abs(low), abs(high)) > SWING:
        raise ValueError(f"ramp ends {low} and {high} V must lie within +-{SWING} V")
    times = [0.0, start, start + duration] if start > 0 else [0.0, duration]
    differential = [low] * (len(times) - 1) + [high]
    lines = _pwl(nodes[0], nodes[0], times, [vcm + value / 2 for value in differential])
    lines += _pwl(nodes[1], nodes[1], times, [vcm - value / 2 for value in differential])
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcm", type=float, required=True)
    parser.add_argument("--count", type=int, default=pam4.PERIOD)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--idle", action="store_true")
    parser.add_argument("--out", type=Path, required=True, help="source file to write (.sp)")
    args = parser.parse_args()

    if args.idle:
        lines = idle_sources(args.vcm)
        args.out.with_suffix(".sp").write_text("* bench transmitter, idle\n" + "\n".join(lines) + "\n")
        return
    _, levels = prbs_sources(args.vcm, args.count, args.out, args.start)
    print(" ".join(str(level) for level in levels))


if __name__ == "__main__":
    main()
