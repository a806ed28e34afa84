"""Offset of the whole slicer (preamp and latch) at the preamp inputs, and the trims' reach against it."""

import math

import numpy as np

# Sigma of the whole slicer's offset at the preamp inputs, by common mode: the untrimmed trip points
# of the offset bench (sim offset at typical, 12 mismatch samples at each common mode, schematic
# blocks with the 10 um trim segment), as scripts/offset_spread.py prints them for each common mode
# alone. The spread is widest at 0.2 V, where only the PMOS pair works, and the same bench at fast
# gives 18.7, 13.4 and 15.4 mV. Between these points the sigma is interpolated. The model's cases
# in tests/cases carry it as offset_sigma, so run make model-cases after changing it.
SIGMA = ((0.2, 18.86e-3), (0.6, 13.77e-3), (1.0, 15.96e-3))

# The drawn slicer's systematic offset: the largest latch offset before trim in the CI lane run of
# commit ccdf493 (5.46 mV at slow, extracted). Every latch there trips on the same side.
SYSTEMATIC = 5.5e-3

SOURCE = ("the whole slicer's untrimmed offset (preamp, DAC and latch) at the preamp inputs, from the offset "
          "bench's trip points at trim code 0 (12 mismatch samples at typical at each of 0.2, 0.6 and 1.0 V, "
          "schematic blocks), interpolated in common mode")


def sigma_at(common_mode):
    """The whole slicer's offset sigma at a common mode inside the measured range."""
    points, sigmas = zip(*SIGMA)
    if not (math.isfinite(common_mode) and points[0] - 1e-9 <= common_mode <= points[-1] + 1e-9):
        raise ValueError(f"common mode {common_mode} V lies outside the measured {points[0]} to {points[-1]} V")
    return float(np.interp(common_mode, points, sigmas))


def end_reach(table, gain):
    """Largest positive and largest negative offset at the preamp inputs that the end codes of a
    trim table cancel, both as magnitudes. Code 0 is the middle entry of the table.

    A latch decides against offset + (trim(code) - trim(0)) / gain, so a positive offset needs
    the end whose trim lies below code 0's. An end on the wrong side of code 0 reaches nothing,
    which shows as a negative reach."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2 or table.size % 2 or not np.all(np.isfinite(table)):
        raise ValueError("a trim table holds an even number of finite values")
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"the preamp's gain {gain} cannot refer a trim to its inputs")
    zero = table[table.size // 2]
    ends = (table[0] - zero, table[-1] - zero)
    return -min(ends) / gain, max(ends) / gain


def reach_in_sigma(tables, gain, sigma, systematic=SYSTEMATIC):
    """Trims' reach at the preamp inputs after the systematic part, in units of sigma: the worst
    latch and end."""
    if not tables:
        raise ValueError("no trim tables")
    if not (math.isfinite(sigma) and sigma > 0 and math.isfinite(systematic) and systematic >= 0):
        raise ValueError(f"offset sigma {sigma} and systematic part {systematic} must be finite, sigma above 0")
    reach = min(min(end_reach(table, gain)) for table in tables.values())
    return (reach - systematic) / sigma
