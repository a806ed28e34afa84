"""Measurements of the lane: waveforms, received symbols, the eye and the energy."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

import pam4

LEVELS = (-3, -1, 1, 3)
EYE_GROUPS = ((-3, -1), (-1, 1), (1, 3))
PRBS7_PERIOD = pam4.prbs7_symbols(pam4.PERIOD)
UNDECIDED = -1


@dataclass(frozen=True)
class Alignment:
    offset: int
    symbol_errors: int
    bit_errors: int
    symbols_compared: int
    bits_compared: int


@dataclass(frozen=True, eq=False)
class Eye:
    heights: np.ndarray
    widths: np.ndarray
    thresholds: np.ndarray
    phases: np.ndarray
    delay: float
    origin: float
    ui: float
    symbols: np.ndarray
    levels: np.ndarray

    @property
    def smallest_height(self):
        return float(self.heights.min())

    @property
    def smallest_width(self):
        return float(self.widths.min())


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and waveform must be 1-D of one length, not {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _levels(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} holds something that is no number") from None
    if array.ndim != 1:
        raise ValueError(f"{what} must be 1-D, not of shape {array.shape}")
    bad = ~np.isin(array, LEVELS)
    if bad.any():
        raise ValueError(f"{what}[{np.argmax(bad)}] = {array[bad][0]} is no PAM4 level")
    return array.astype(int)


def read_wrdata(path, names, scale="time"):
    """Read `wrdata` output written with wr_singlescale and wr_vecnames set; a DC sweep's scale is v-sweep."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    names = list(names)
    if not names:
        raise ValueError("no vector names given")

    numbered = [(number, line.split())
                for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if len(numbered) < 2:
        raise ValueError(f"{path}: no data")

    # ngspice writes vector names in lower case
    header = numbered[0][1]
    expected = [scale] + [name.lower() for name in names]
    if [word.lower() for word in header] != expected:
        raise ValueError(f"{path}: header '{' '.join(header)}' does not match '{' '.join(expected)}'")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        number = numbered[1 + int(np.argmax(~np.all(np.isfinite(data), axis=1)))][0]
        raise ValueError(f"{path}:{number}: NaN or infinity")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = numbered[2 + int(np.argmax(steps <= 0))][0]
        raise ValueError(f"{path}:{number}: {scale} does not increase")

    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def sample_logic(t, v, times, vdd, undecided_ok=False):
    """Logic level of v at each time. A level between 30 % and 70 % of vdd is refused, or read as
    UNDECIDED where undecided_ok is set."""
    t, v = _waveform(t, v)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    times = np.asarray(times, dtype=float)
    flat = times.ravel()
    if flat.size == 0:
        return np.zeros(times.shape, dtype=int)
    if not np.all(np.isfinite(flat)) or flat.min() < t[0] or flat.max() > t[-1]:
        raise ValueError(f"sample times must lie within {t[0]:.4g} to {t[-1]:.4g} s")

    values = np.interp(flat, t, v)
    undecided = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if undecided.any() and not undecided_ok:
        first = int(np.argmax(undecided))
        raise ValueError(f"undecided level {values[first]:.3f} V at {flat[first] * 1e9:.4f} ns")
    levels = np.where(undecided, UNDECIDED, (values >= 0.7 * vdd).astype(int))
    return levels.reshape(times.shape)


def symbols_from_outputs(bits):
    """Levels of the received windows in time order, eight a window."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != 16:
        raise ValueError(f"outputs must have shape (windows, 16), not {bits.shape}")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("outputs hold a value that is neither 0 nor 1")

    # data[2j] is the msb and data[2j+1] the lsb of symbol j, so a row is already in bit order
    return pam4.symbols_from_bits(bits.astype(int).ravel())


def align(received, period=PRBS7_PERIOD, count=pam4.PERIOD):
    """Cyclic offset of the period that best matches the first count received symbols."""
    received = _levels(received, "received")
    period = _levels(period, "period")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, not {count}")
    count = int(count)
    if received.size < count:
        raise ValueError(f"{received.size} symbols received, {count} needed")
    if period.size == 0:
        raise ValueError("empty period")

    window = received[:count]
    index = (np.arange(period.size)[:, None] + np.arange(count)[None, :]) % period.size
    candidates = period[index]
    errors = np.count_nonzero(candidates != window, axis=1)
    offset = int(np.argmin(errors))

    expected = candidates[offset]
    bit_errors = np.count_nonzero(pam4.bits_from_symbols(window) != pam4.bits_from_symbols(expected))
    return Alignment(offset, int(errors[offset]), int(bit_errors), count, 2 * count)


def _run(mask, index):
    """First index and length of the run of True in mask that holds index."""
    if not mask[index]:
        return index, 0
    first, last = index, index
    while first > 0 and mask[first - 1]:
        first -= 1
    while last < mask.size - 1 and mask[last + 1]:
        last += 1
    return first, last - first + 1


def _centre_of_peak(values):
    # A flat top (ideal edges, held levels) would otherwise pin the pick to its first point.
    best = int(np.argmax(values))
    first, length = _run(values >= values[best] - 1e-12, best)
    return first + (length - 1) // 2


def _path_delay(t, v, sent, t_first, ui, skip, step, max_delay):
    delays = np.arange(int(np.floor(max_delay / step + 1e-9)) + 1) * step
    symbols = np.arange(skip, sent.size)
    starts = t_first + symbols * ui
    usable = (starts >= t[0]) & (starts + max_delay + ui <= t[-1])
    if np.count_nonzero(usable) < 2:
        raise ValueError("too few symbols inside the waveform to find the path delay")

    # one symbol set for every candidate, so a flat top of the correlation stays flat
    levels = sent[symbols[usable]].astype(float)
    levels -= levels.mean()
    if not levels.any():
        raise ValueError("the sent levels never change")
    levels /= np.sqrt(levels @ levels)
    middles = starts[usable] + ui / 2

    correlation = np.empty(delays.size)
    for first in range(0, delays.size, 256):
        chunk = delays[first:first + 256]
        samples = np.interp(middles[None, :] + chunk[:, None], t, v)
        samples -= samples.mean(axis=1, keepdims=True)
        spread = np.sqrt(np.einsum("ij,ij->i", samples, samples))
        correlation[first:first + chunk.size] = samples @ levels / np.where(spread > 0, spread, np.inf)
    best = _centre_of_peak(correlation)
    if best == delays.size - 1:
        raise ValueError(f"the path delay lies at or beyond the search limit of {max_delay * 1e9:.2f} ns")
    return delays[best]


def eye(t, v, sent, t_first, ui=pam4.UI, skip=20, step=1e-12, max_delay=3e-9):
    """Height, width, threshold and phase of the three eyes of a differential waveform."""
    t, v = _waveform(t, v)
    sent = _levels(sent, "sent")
    if not (ui > 0 and step > 0 and max_delay >= 0 and np.isfinite(t_first)):
        raise ValueError("ui and step must be positive, max_delay not negative, t_first finite")
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a whole number of symbols, not {skip}")
    phase_count = int(round(ui / step))
    if phase_count < 4:
        raise ValueError(f"step {step} is too coarse for a UI of {ui}")
    skip = int(skip)

    delay = float(_path_delay(t, v, sent, t_first, ui, skip, step, max_delay))

    # fold every symbol wholly inside the waveform
    origin = t_first + delay
    starts = origin + np.arange(sent.size) * ui
    inside = (np.arange(sent.size) >= skip) & (starts >= t[0]) & (starts + ui <= t[-1])
    symbols = np.flatnonzero(inside)
    taus = np.arange(phase_count) * ui / phase_count
    samples = np.interp(starts[symbols, None] + taus[None, :], t, v)
    levels = sent[symbols]

    # Widths follow each trace into the neighbouring UIs instead of wrapping the fold modulo
    # the UI, which would join the start and end of one symbol and mix two decisions.
    offsets = (np.arange(2 * phase_count + 1) - phase_count) * ui / phase_count
    whole = (starts[symbols] - ui >= t[0]) & (starts[symbols] + 2 * ui <= t[-1])

    heights, widths, thresholds, phases = [], [], [], []
    for low, high in EYE_GROUPS:
        if not (np.any(levels[whole] == low) and np.any(levels[whole] == high)):
            raise ValueError(f"no {low} or no {high} symbol among the {symbols.size} folded")
        # every level on each side counts, since a -3 that overshoots is as wrong as a -1
        top_of_low = samples[levels <= low].max(axis=0)
        bottom_of_high = samples[levels >= high].min(axis=0)
        best = _centre_of_peak(bottom_of_high - top_of_low)
        threshold = (bottom_of_high[best] + top_of_low[best]) / 2

        traces = np.interp(starts[symbols[whole], None] + taus[best] + offsets[None, :], t, v)
        trace_levels = levels[whole]
        clear = (traces[trace_levels >= high].min(axis=0) > threshold) & \
                (traces[trace_levels <= low].max(axis=0) < threshold)

        heights.append(bottom_of_high[best] - top_of_low[best])
        widths.append(min(_run(clear, phase_count)[1], phase_count) / phase_count)
        thresholds.append(threshold)
        phases.append(taus[best])

    return Eye(np.array(heights), np.array(widths), np.array(thresholds), np.array(phases),
               delay, origin, ui, symbols, levels)


def energy_pj_per_bit(t, current, vdd, start, stop, bit_rate=pam4.BIT_RATE):
    """Mean supply power over [start, stop] divided by the bit rate, in pJ."""
    t, current = _waveform(t, current)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"window {start} to {stop} is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s leaves the waveform "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    if not (vdd > 0 and bit_rate > 0):
        raise ValueError("vdd and bit rate must be positive")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.interp(times, t, current)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    mean_current = charge / (stop - start)

    # ngspice reports a source's current as flowing into its plus node
    if mean_current < 0:
        raise ValueError(f"mean supply current {mean_current * 1e3:.3f} mA is negative (sign flipped?)")
    return vdd * mean_current / bit_rate * 1e12


def energy_by_group(t, currents, groups, vdd, start, stop, total, tolerance=0.03, bit_rate=pam4.BIT_RATE):
    """Energy per bit of each group from the sum of its meters' currents, in pJ. The groups
    together must come within tolerance of total, the whole receiver's figure, or a block's
    current went unmetered."""
    if not groups:
        raise ValueError("no groups to measure")
    if not (np.isfinite(total) and total > 0):
        raise ValueError(f"total energy {total} is not a positive number")
    energies = {}
    for group, names in groups.items():
        if not names:
            raise ValueError(f"group {group} has no meter")
        missing = [name for name in names if name not in currents]
        if missing:
            raise ValueError(f"group {group}: no waveform for {missing[0]}")
        current = np.sum([np.asarray(currents[name], dtype=float) for name in names], axis=0)
        energies[group] = energy_pj_per_bit(t, current, vdd, start, stop, bit_rate)
    grouped = sum(energies.values())
    if abs(grouped - total) > tolerance * total:
        raise ValueError(f"the groups add up to {grouped:.3f} pJ, not the total of {total:.3f} pJ")
    return energies


def plot_eye(path, t, v, result, title):
    """PNG of the folded eye with its three thresholds."""
    from matplotlib.figure import Figure

    t, v = _waveform(t, v)
    figure = Figure(figsize=(5, 3.4), dpi=80)
    axes = figure.add_subplot()
    span = result.phases[1] + np.linspace(-result.ui / 2, result.ui / 2, 101)
    colours = {-3: "tab:blue", -1: "tab:green", 1: "tab:orange", 3: "tab:purple"}

    for symbol, level in zip(result.symbols, result.levels):
        times = result.origin + symbol * result.ui + span
        if times[0] < t[0] or times[-1] > t[-1]:
            continue
        trace = np.interp(times, t, v)
        axes.plot(span / result.ui, trace * 1e3, color=colours[int(level)], linewidth=0.5)

    for height, threshold, phase in zip(result.heights, result.thresholds, result.phases):
        axes.axhline(threshold * 1e3, color="tab:red", linewidth=0.8)
        axes.errorbar(phase / result.ui, threshold * 1e3, yerr=max(height, 0) * 1e3 / 2,
                      color="black", capsize=3, linewidth=1)

    axes.set_xlim(span[0] / result.ui, span[-1] / result.ui)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(title)
    figure.tight_layout()
    save_small_png(figure, path)


def save_small_png(figure, path):
    """A figure as a PNG of 32 colours, which keeps a plot of many traces to tens of kilobytes."""
    import io
    from PIL import Image, PngImagePlugin

    note = PngImagePlugin.PngInfo()
    note.add_text("Software", "amplitudeslicer scripts/measure.py")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=32).save(path, format="png", optimize=True, pnginfo=note)
