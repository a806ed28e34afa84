"""Plot the model's margin scan (build/model/Vtrain_top +scan=FILE) as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SLICERS = ("hi", "mid", "lo")
COLUMNS = ["phase_ps"] + [f"margin_{slicer}_mv" for slicer in SLICERS] + \
          [f"margin_1e12_{slicer}_mv" for slicer in SLICERS]


def read_scan(path):
    """Columns of the scan by name, refusing a garbled or truncated file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split(",") != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two phases")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: phase does not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def plot_scan(scan, path, title):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(5, 3.4), dpi=80)
    axes = figure.add_subplot()
    colours = {"hi": "tab:purple", "mid": "tab:green", "lo": "tab:blue"}
    for slicer in SLICERS:
        axes.plot(scan["phase_ps"], scan[f"margin_{slicer}_mv"], color=colours[slicer],
                  linewidth=1, label=slicer)
        axes.plot(scan["phase_ps"], scan[f"margin_1e12_{slicer}_mv"], color=colours[slicer],
                  linewidth=1, linestyle="--")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.axvline(0, color="tab:red", linewidth=0.6)
    top = max(scan[f"margin_{slicer}_mv"].max() for slicer in SLICERS)
    axes.set_ylim(-0.5 * top, 1.45 * top)
    axes.set_xlabel("sampling phase from the model's instant (ps)")
    axes.set_ylabel("margin at the preamp inputs (mV)")
    axes.set_title(title)
    axes.legend(loc="upper right", fontsize=8, ncol=3, title="solid plain, dashed at 1e-12",
                title_fontsize=7)
    figure.tight_layout()
    measure.save_small_png(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scan", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="model margin against sampling phase")
    args = parser.parse_args()
    try:
        scan = read_scan(args.scan)
    except ValueError as error:
        raise SystemExit(f"plot_margin_scan: {error}")
    plot_scan(scan, args.png, args.title)


if __name__ == "__main__":
    main()
