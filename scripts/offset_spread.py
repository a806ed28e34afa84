"""Whole-slicer offset spread at the preamp inputs, from the offset bench's untrimmed trip points."""

import argparse
import math
import re
import sys
from pathlib import Path

LATCHES = ("hi_e", "hi_o", "mid_e", "mid_o", "lo_e", "lo_o")

# notes the bench prints when a trip point at trim code 0 is not known to 1 mV
UNTRIMMED_NOTE = re.compile(r"(?m)^latch \w+: (untrimmed trip point .*|output neither high nor low at trim code 0)$")


class SpreadError(Exception):
    pass


def read_run(log):
    """The six untrimmed offsets in mV that one run printed."""
    if not log.is_file():
        raise SpreadError(f"{log.parent}: no run.log")
    text = log.read_text()
    note = UNTRIMMED_NOTE.search(text)
    if note:
        raise SpreadError(f"{log}: {note.group(0)}")

    printed = {}
    for name, value in re.findall(r"(?m)^(\w+) = (.*)$", text):
        printed.setdefault(name, []).append(value)
    tokens = {}
    for latch in LATCHES:
        values = printed.get(f"offset_{latch}_mv", [])
        if len(values) != 1:
            raise SpreadError(f"{log}: {len(values)} lines of offset_{latch}_mv, one expected")
        tokens[latch] = values[0]
    try:
        offsets = {latch: float(token) for latch, token in tokens.items()}
    except ValueError as error:
        raise SpreadError(f"{log}: {error}") from None
    if not all(map(math.isfinite, offsets.values())):
        raise SpreadError(f"{log}: an offset is not finite: {tokens}")
    return offsets


def read_runs(*folders):
    """Offsets of every run below the folders, each run being a folder that holds run.sp or run.log."""
    runs = set()
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise SpreadError(f"{folder}: no such folder")
        found = {path.parent for pattern in ("run.sp", "run.log") for path in folder.rglob(pattern)}
        if not found:
            raise SpreadError(f"{folder}: holds no run of the offset bench")
        runs |= found
    return {run: read_run(run / "run.log") for run in sorted(runs)}


def spread(runs):
    """Sigma about each latch position's mean, and those means, both in mV.

    Six means are taken out of the deviations, so the sum of squares is divided by the
    number of offsets less six.
    """
    values = list(runs.values())
    means = {latch: sum(run[latch] for run in values) / len(values) for latch in LATCHES}
    squares = sum((run[latch] - means[latch]) ** 2 for run in values for latch in LATCHES)
    degrees = len(values) * len(LATCHES) - len(LATCHES)
    if degrees < 1:
        raise SpreadError("one run gives no spread about the latch means")
    return math.sqrt(squares / degrees), means


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="the offset bench's runs, for example build/signoff/pam4rx.sim.offset/spec/offset")
    args = parser.parse_args()
    try:
        runs = read_runs(*args.folders)
        sigma, means = spread(runs)
    except SpreadError as error:
        sys.exit(f"offset_spread: {error}")

    count = len(runs) * len(LATCHES)
    print(f"runs = {len(runs)}")
    print(f"sigma over {count} latch offsets at trim code 0, about each latch position's own mean")
    print(f"offset_sigma_mv = {sigma:.3f}")
    for latch in LATCHES:
        print(f"offset_mean_{latch}_mv = {means[latch]:.3f}")


if __name__ == "__main__":
    main()
