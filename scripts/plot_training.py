"""Plot of one training on the model: codes and window counts against time, from the logic bench's trace."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("time_us", "step", "obs", "tx_enable", "trim_hi_e", "trim_hi_o", "trim_mid_e", "trim_mid_o",
           "trim_lo_e", "trim_lo_o", "thr_hi", "thr_mid", "thr_lo", "kind", "count")
STEPS = {2: "calibrate", 3: "acquire", 5: "centre"}


def read_trace(path):
    """The trace as a dict of numpy arrays, one per column."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such trace")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: holds no windows")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        try:
            table.append([float(field) for field in row])
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is no number") from None
    values = np.array(table)
    trace = {name: values[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(np.diff(trace["time_us"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return trace


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = trace["time_us"]

    # the last row holds the trained codes, so the code lines run on a little past it
    line_time = np.append(time, time[-1] + 1.0)

    def line(name):
        return np.append(trace[name], trace[name][-1])

    colours = {"hi": "tab:blue", "mid": "tab:orange", "lo": "tab:green"}
    figure, (trims, thresholds, counts) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.2))
    for name in COLUMNS[4:10]:
        latch = name.removeprefix("trim_")
        slicer, phase = latch.split("_")
        trims.step(line_time, line(name), where="post", label=latch, linewidth=1, color=colours[slicer],
                   linestyle="-" if phase == "e" else "--")
    trims.set_ylabel("trim code")
    trims.legend(ncol=6, fontsize=7, loc="upper right")

    for name in COLUMNS[10:13]:
        slicer = name.removeprefix("thr_")
        thresholds.step(line_time, line(name), where="post", label=slicer, linewidth=1, color=colours[slicer])
    thresholds.set_ylabel("threshold code")
    thresholds.legend(ncol=3, fontsize=7, loc="upper right")

    for kind, marker, label in ((0, ".", "ones in the window"), (1, "x", "errors in the window")):
        chosen = trace["kind"] == kind
        counts.plot(time[chosen], trace["count"][chosen], marker, markersize=3, label=label)
    counts.set_yscale("symlog", linthresh=10)
    counts.set_ylabel("count")
    counts.set_xlabel("time after reset release (us)")
    counts.legend(fontsize=7, loc="upper right")

    for axis in (trims, thresholds, counts):
        axis.grid(True, linewidth=0.3)
        for step, name in STEPS.items():
            inside = time[trace["step"] == step]
            if inside.size:
                axis.axvspan(inside[0], inside[-1], color="0.9", zorder=0)
                if axis is trims:
                    axis.text(inside[0], 1.02, name, transform=axis.get_xaxis_transform(), fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    measure.save_small_png(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", type=Path, help="trace.csv of the logic bench's traced case")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/training_trace.png")
    parser.add_argument("--title", default="Training on the model, typical, 0.6 V")
    arguments = parser.parse_args()
    try:
        trace = read_trace(arguments.trace)
    except ValueError as trouble:
        sys.exit(f"plot_training: {trouble}")
    plot(trace, arguments.out, arguments.title)


if __name__ == "__main__":
    main()
