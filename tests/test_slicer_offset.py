"""Tests of the trims' reach against the whole slicer's offset."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import slicer_offset  # noqa: E402


def table(low=-40e-3, high=30e-3, codes=64):
    """A trim table linear from low at the first code through 0 at the middle one to high at the last."""
    half = codes // 2
    return np.concatenate([np.linspace(low, 0.0, half + 1)[:-1], np.linspace(0.0, high, half)])


def test_end_reach_known_answer():
    # 40 mV below and 30 mV above code 0 at the latch, over a gain of 2
    assert slicer_offset.end_reach(table(), 2.0) == pytest.approx((20e-3, 15e-3))
    assert slicer_offset.end_reach(table(), 1.0) == pytest.approx((40e-3, 30e-3))


def test_end_reach_follows_the_table_not_its_sign():
    assert slicer_offset.end_reach(-table(), 2.0) == pytest.approx((15e-3, 20e-3))
    shifted = table() + 5e-3
    assert slicer_offset.end_reach(shifted, 1.0) == pytest.approx((40e-3, 30e-3))


def test_end_reach_of_ends_on_one_side_is_negative():
    lopsided = np.concatenate([np.full(32, 5e-3), np.linspace(0.0, 30e-3, 32)])
    assert slicer_offset.end_reach(lopsided, 1.0) == pytest.approx((-5e-3, 30e-3))


def test_reach_in_sigma_known_answer():
    tables = {latch: table() for latch in ("hi_e", "hi_o")}
    # the 30 mV end, over a gain of 1, less 5 mV, over 10 mV
    assert slicer_offset.reach_in_sigma(tables, 1.0, 10e-3, 5e-3) == pytest.approx(2.5)
    assert slicer_offset.reach_in_sigma(tables, 1.0, 5e-3, 5e-3) == pytest.approx(5.0)
    assert slicer_offset.reach_in_sigma(tables, 0.5, 10e-3, 5e-3) == pytest.approx(5.5)
    assert slicer_offset.reach_in_sigma(tables, 1.0, 10e-3, 0.0) == pytest.approx(3.0)


@pytest.mark.parametrize("low, high", [(-40e-3, 30e-3), (-30e-3, 40e-3)])
def test_reach_in_sigma_takes_the_shorter_end_in_either_order(low, high):
    tables = {"mid_e": table(low, high)}
    assert slicer_offset.reach_in_sigma(tables, 1.0, 10e-3, 5e-3) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [("lo_e", "lo_o"), ("lo_o", "lo_e")])
def test_reach_in_sigma_takes_the_worst_latch_in_either_order(order):
    wide, narrow = table(-60e-3, 60e-3), table(-25e-3, 25e-3)
    tables = dict(zip(order, (wide, narrow)))
    assert slicer_offset.reach_in_sigma(tables, 1.0, 10e-3, 5e-3) == pytest.approx(2.0)


@pytest.mark.parametrize("trims, gain, sigma, systematic", [
    ({"hi_e": table()}, 0.0, 10e-3, 5e-3),
    ({"hi_e": table()}, float("nan"), 10e-3, 5e-3),
    ({"hi_e": table()}, 1.0, 0.0, 5e-3),
    ({"hi_e": table()}, 1.0, float("inf"), 5e-3),
    ({"hi_e": table()}, 1.0, 10e-3, float("nan")),
    ({"hi_e": table()}, 1.0, 10e-3, -1e-3),
    ({}, 1.0, 10e-3, 5e-3),
    ({"hi_e": np.append(table()[:-1], np.nan)}, 1.0, 10e-3, 5e-3),
    ({"hi_e": table()[:-1]}, 1.0, 10e-3, 5e-3),
    ({"hi_e": []}, 1.0, 10e-3, 5e-3),
])
def test_reach_in_sigma_refuses_garbled_input(trims, gain, sigma, systematic):
    with pytest.raises(ValueError):
        slicer_offset.reach_in_sigma(trims, gain, sigma, systematic)


def test_sigma_at_interpolates_in_common_mode(monkeypatch):
    monkeypatch.setattr(slicer_offset, "SIGMA", ((0.2, 20e-3), (0.6, 10e-3), (1.0, 12e-3)))
    assert slicer_offset.sigma_at(0.2) == pytest.approx(20e-3)
    assert slicer_offset.sigma_at(0.4) == pytest.approx(15e-3)
    assert slicer_offset.sigma_at(0.8) == pytest.approx(11e-3)
    for outside in (0.1, 1.1, float("nan")):
        with pytest.raises(ValueError):
            slicer_offset.sigma_at(outside)
