"""Tests of the logic bench's parameter files, case derivations and output parsing."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic_bench as bench  # noqa: E402
import pam4  # noqa: E402

UI = 500e-12
DT = 10e-12
STEPS = int(UI / DT)


def params_text(pulse, pole=1e15, delay=0.0, sample_time=250e-12, extra=""):
    lines = [
        "# small parameter set",
        "vcm 0.6",
        f"ui {UI}",
        f"pulse_dt {DT}",
        f"sample_time {sample_time}",
        f"pulse {len(pulse)}",
        " ".join(f"{value:.9e}" for value in pulse),
        "preamp_cm 2 0.2 1.0",
        "preamp_gain 2 1.0 2.0",
        f"preamp_pole 2 {pole} {pole}",
        f"preamp_delay 2 {delay} {delay}",
    ]
    for latch in bench.LATCHES:
        lines.append(f"trim_{latch} 64 " + " ".join(f"{code * 1e-3:.6e}" for code in range(-32, 32)))
        lines.append(f"offset_{latch} 0.002")
    return "\n".join(lines) + "\n" + extra


def rectangle(height, uis=1, tail=4):
    return np.concatenate([np.full(uis * STEPS, height), np.zeros(tail * STEPS)])


def write(tmp_path, text, name="params.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# parameter files

def test_read_params_known_answer(tmp_path):
    path = write(tmp_path, params_text(rectangle(0.02)))
    params = bench.read_params(path)
    assert params["vcm"] == 0.6
    assert params["pulse"].size == 5 * STEPS
    assert params["pulse"][0] == pytest.approx(0.02)
    assert params["pulse"][STEPS] == 0.0
    assert params["trim_mid_o"][0] == pytest.approx(-32e-3)
    assert params["trim_mid_o"][63] == pytest.approx(31e-3)
    assert bench.preamp_gain(params) == pytest.approx(1.5)


def test_read_params_round_trip(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    bench.write_params(tmp_path / "again.txt", params, "copy")
    again = bench.read_params(tmp_path / "again.txt")
    assert again.keys() == params.keys()
    assert np.allclose(again["pulse"], params["pulse"])
    assert again["offset_lo_e"] == params["offset_lo_e"]


@pytest.mark.parametrize("extra, message", [
    ("noise_rms 1e-3 2e-3\n", "takes one value"),
    ("noise_rms one\n", "noise_rms takes one value, not 0"),
    ("noise_rms nan\n", "not finite"),
    ("vcm 0.2\n", "given twice"),
    ("dac_hi 3 0.1 0.2 0.3\n", "not 256"),
    ("dac_lo 256 0.1\n", "declares 256 values and holds 1"),
    ("dac_mid\n", "has no count"),
])
def test_read_params_refuses_garbled(tmp_path, extra, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_params(write(tmp_path, params_text(rectangle(0.02), extra=extra)))


def test_read_params_refuses_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no such parameter file"):
        bench.read_params(tmp_path / "absent.txt")
    text = params_text(rectangle(0.02)).replace("sample_time", "# sample_time")
    with pytest.raises(bench.BenchError, match="lacks sample_time"):
        bench.read_params(write(tmp_path, text))
    with pytest.raises(bench.BenchError, match="holds no parameters"):
        bench.read_params(write(tmp_path, "# nothing\n"))


# derivations

def test_outer_level_of_a_rectangle(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    assert bench.outer_level(params) == pytest.approx(0.06)
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02, uis=2))))
    assert bench.outer_level(params) == pytest.approx(0.12)


def test_outer_level_case_scales_to_190_mv(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    derived, notes = bench.derive(params, {"name": "wide", "run": "dac_reach", "outer_level": 0.19})
    assert bench.outer_level(derived) == pytest.approx(0.19)
    assert derived["pulse"][0] == pytest.approx(0.19 / 3)
    assert params["pulse"][0] == pytest.approx(0.02)
    assert "190 mV" in notes[0]


def test_prbs7_levels_match_the_shared_definition():
    assert list(bench.prbs7_levels()) == list(pam4.prbs7_symbols(pam4.PERIOD))
    assert sorted(np.unique(bench.prbs7_levels(), return_counts=True)[1]) == [31, 32, 32, 32]


def test_eye_of_a_clean_rectangle_is_two_steps(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    assert bench.eye_height(params, params["pulse"]) == pytest.approx(0.04, abs=1e-9)


def test_eye_with_a_post_cursor(tmp_path):
    # every pair of levels occurs in PRBS7, so a post-cursor a takes 6 a h off the 2 h eye
    pulse = rectangle(0.02) + 0.1 * np.roll(rectangle(0.02), STEPS)
    params = bench.read_params(write(tmp_path, params_text(pulse)))
    assert bench.eye_height(params, params["pulse"]) == pytest.approx(0.04 - 6 * 0.1 * 0.02, abs=1e-9)


def test_eye_follows_the_largest_cursor(tmp_path):
    # the same rectangle two UI later moves the decided symbol, not the eye
    late = np.roll(rectangle(0.02, tail=6), 2 * STEPS)
    params = bench.read_params(write(tmp_path, params_text(late)))
    assert bench.eye_height(params, params["pulse"]) == pytest.approx(0.04, abs=1e-9)


def test_preamp_pole_and_delay(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(1.0, uis=4), pole=1e9, delay=100e-12)))
    response = bench.preamp_response(params, params["pulse"])
    tau = 1 / (2 * np.pi * 1e9)
    assert response[10] == pytest.approx(0.0, abs=1e-12)
    # 300 ps into the step, 200 ps after the delay
    assert response[30] == pytest.approx(1 - np.exp(-200e-12 / tau), rel=1e-3)


def test_close_eye_known_answer(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    pulse, cursor = bench.close_eye(params, 0.01)
    assert cursor == pytest.approx((1 - 0.01 / 0.04) / 3, rel=1e-6)
    assert bench.eye_height(params, pulse) == pytest.approx(0.01, rel=1e-6)


def test_close_eye_refuses_a_shut_base(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.002))))
    with pytest.raises(bench.BenchError, match="already under"):
        bench.close_eye(params, 0.01)


def test_offset_beyond_the_trim(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    derived, _ = bench.derive(params, {"name": "far", "run": "trim_beyond", "offset_beyond": "lo_o"})
    # 32 mV of trim at the latch, a gain of 1.5 at 0.6 V
    assert derived["offset_lo_o"] == pytest.approx(1.5 * 32e-3 / 1.5)
    assert derived["offset_lo_e"] == pytest.approx(0.002)
    with pytest.raises(bench.BenchError, match="no latch"):
        bench.derive(params, {"name": "far", "run": "trim_beyond", "offset_beyond": "lo"})


def test_offsets_drawn_when_the_base_leaves_them(tmp_path):
    text = "\n".join(line for line in params_text(rectangle(0.02)).splitlines() if not line.startswith("offset_"))
    params = bench.read_params(write(tmp_path, text + "\noffset_sigma 0.005\n"))
    derived, notes = bench.derive(params, {"name": "drawn", "run": "normal"})
    again, _ = bench.derive(params, {"name": "drawn", "run": "normal"})
    other, _ = bench.derive(params, {"name": "drawn", "run": "normal", "offset_seed": 2})
    drawn = np.array([derived[f"offset_{latch}"] for latch in bench.LATCHES])
    assert np.array_equal(drawn, [again[f"offset_{latch}"] for latch in bench.LATCHES])
    assert not np.allclose(drawn, [other[f"offset_{latch}"] for latch in bench.LATCHES])
    assert "seed 1" in notes[0]
    params["offset_sigma"] = 0.010
    doubled, _ = bench.derive(params, {"name": "drawn", "run": "normal"})
    assert np.allclose([doubled[f"offset_{latch}"] for latch in bench.LATCHES], 2 * drawn)


SPREAD = {"hi_e": 4, "hi_o": -4, "mid_e": -4, "mid_o": 4, "lo_e": 4, "lo_o": -4}


def spread_base(tmp_path, sigma=0.005):
    text = "\n".join(line for line in params_text(rectangle(0.02)).splitlines() if not line.startswith("offset_"))
    return bench.read_params(write(tmp_path, text + f"\noffset_sigma {sigma}\n"))


def test_spread_offsets_known_answer(tmp_path):
    params = spread_base(tmp_path)
    # the trims reach 32 mV down and 31 mV up at the latch, so the systematic part goes negative
    derived, notes = bench.derive(params, {"name": "spread", "run": "offset_reach", "offset_sigmas": SPREAD})
    systematic = bench.slicer_offset.SYSTEMATIC
    assert derived["offset_hi_e"] == pytest.approx(-(systematic + 0.020))
    assert derived["offset_hi_o"] == pytest.approx(-(systematic - 0.020))
    assert derived["offset_mid_o"] == pytest.approx(derived["offset_hi_e"])
    assert "hi_e -25.50 mV" in notes[0] and "seed" not in notes[0]
    doubled, _ = bench.derive(spread_base(tmp_path, 0.010), {"name": "spread", "run": "offset_reach",
                                                              "offset_sigmas": SPREAD})
    assert doubled["offset_lo_e"] == pytest.approx(-(systematic + 0.040))


@pytest.mark.parametrize("stretched, sign", [("down", -1.0), ("up", 1.0)])
def test_spread_offsets_take_the_side_the_trims_reach_least(tmp_path, stretched, sign):
    params = spread_base(tmp_path)
    codes = np.arange(-32, 32)
    for latch in bench.LATCHES:
        params[f"trim_{latch}"] = np.where((codes < 0) == (stretched == "down"), 2, 1) * codes * 1e-3
    offsets, found = bench.spread_offsets(params, SPREAD)
    assert found == sign
    assert offsets["offset_hi_e"] == pytest.approx(sign * (bench.slicer_offset.SYSTEMATIC + 0.020))


@pytest.mark.parametrize("latch", ["hi_e", "lo_o"])
def test_spread_offsets_follow_the_shortest_latch(tmp_path, latch):
    params = spread_base(tmp_path)
    codes = np.arange(-32, 32)
    for name in bench.LATCHES:
        params[f"trim_{name}"] = np.where(codes < 0, 40 / 32, 50 / 31) * codes * 1e-3
    assert bench.spread_offsets(params, SPREAD)[1] == 1.0
    params[f"trim_{latch}"] = np.where(codes < 0, 60 / 32, 35 / 31) * codes * 1e-3
    assert bench.spread_offsets(params, SPREAD)[1] == -1.0


@pytest.mark.parametrize("sigmas", [
    {key: value for key, value in SPREAD.items() if key != "mid_o"},
    SPREAD | {"mid": 4},
    SPREAD | {"lo_e": float("nan")},
    SPREAD | {"lo_e": "4"},
])
def test_spread_offsets_refuse_a_garbled_list(tmp_path, sigmas):
    with pytest.raises(bench.BenchError):
        bench.spread_offsets(spread_base(tmp_path), sigmas)


def test_spread_offsets_need_the_sigma(tmp_path):
    params = spread_base(tmp_path)
    del params["offset_sigma"]
    with pytest.raises(bench.BenchError, match="offset_sigma"):
        bench.spread_offsets(params, SPREAD)


def test_offsets_all_or_none(tmp_path):
    text = params_text(rectangle(0.02)).replace("offset_hi_o 0.002\n", "")
    with pytest.raises(bench.BenchError, match="not all six"):
        bench.read_params(write(tmp_path, text))
    text = "\n".join(line for line in params_text(rectangle(0.02)).splitlines() if not line.startswith("offset_"))
    with pytest.raises(bench.BenchError, match="neither latch offsets nor offset_sigma"):
        bench.read_params(write(tmp_path, text + "\n"))


def test_scalar_settings(tmp_path):
    params = bench.read_params(write(tmp_path, params_text(rectangle(0.02))))
    derived, notes = bench.derive(params, {"name": "idle", "run": "stuck_idle", "set": {"tx_stuck_idle": 1}})
    assert derived["tx_stuck_idle"] == 1.0
    assert "tx_stuck_idle" not in params


# output of the simulation

PASSING = """case normal
code trim_hi_e = 3
check done pass done 1 fail 0
figure train_us = 55.036
check train_time_row pass 55.04 us against 200 us
case_end normal failures = 0
"""


def test_parse_passing_run():
    outcome = bench.parse_output("normal_vcm0p6", "normal", "", PASSING, 0)
    assert not outcome.problem and not outcome.failed
    assert outcome.figures == {"train_us": 55.036}
    assert len(outcome.checks) == 2


def test_parse_failing_run():
    text = PASSING.replace("check done pass", "check done FAIL").replace("failures = 0", "failures = 1")
    outcome = bench.parse_output("normal_vcm0p6", "normal", "", text, 0)
    assert not outcome.problem
    assert [name for name, _, _ in outcome.failed] == ["done"]


@pytest.mark.parametrize("text, code, message", [
    (PASSING, 1, "exited with 1"),
    (PASSING.replace("case_end normal failures = 0\n", ""), 0, "no end line"),
    ("case normal\ncase_end normal failures = 0\n", 0, "no checks"),
    (PASSING.replace("failures = 0", "failures = 2"), 0, "counted 2"),
])
def test_parse_broken_run(text, code, message):
    assert message in bench.parse_output("normal_vcm0p6", "normal", "", text, code).problem


def test_parse_wrong_case():
    with pytest.raises(bench.BenchError, match="not centring"):
        bench.parse_output("centring_exact", "centring", "", PASSING, 0)


def test_known_miss_is_listed_but_not_counted():
    failing = PASSING.replace("check done pass", "check done FAIL").replace("failures = 0", "failures = 1")
    counted = bench.parse_output("a", "normal", "", failing, 0)
    missed = bench.parse_output("b", "normal", "eye too small in the model", failing, 0)
    assert bench.count_failures([counted, missed]) == 1
    assert bench.count_failures([missed, counted]) == 1
    assert "known miss" in bench.summary(missed)
    assert "FAIL" in bench.summary(counted)


def test_case_table():
    cases = bench.load_cases()
    names = [case["name"] for case in cases]
    assert len(names) == len(set(names))
    assert {case["run"] for case in cases} == bench.RUNS
    assert sum(bool(case.get("trace")) for case in cases) == 1


def test_case_bases_carry_the_slicers_sigma():
    for base in {case["base"] for case in bench.load_cases()}:
        params = bench.read_params(Path(bench.CASES).parent / base)
        expected = bench.slicer_offset.sigma_at(params["vcm"])
        assert params["offset_sigma"] == pytest.approx(expected, rel=1e-5), base


def test_case_table_refuses_unknown_run(tmp_path):
    path = write(tmp_path, '[[case]]\nname = "x"\nbase = "b.txt"\nrun = "fly"\nseed = 1\n', "cases.toml")
    with pytest.raises(bench.BenchError, match="no run fly"):
        bench.load_cases(path)
    with pytest.raises(bench.BenchError, match="no case table"):
        bench.load_cases(tmp_path / "absent.toml")


# training trace

import plot_training  # noqa: E402

TRACE_HEADER = ",".join(plot_training.COLUMNS)


def test_read_trace_known_answer(tmp_path):
    path = write(tmp_path, TRACE_HEADER + "\n1.5,2,1,0,-16,0,0,0,0,0,0,0,0,0,256\n2.0,2,1,0,-8,0,0,0,0,0,0,0,0,0,0\n",
                 "trace.csv")
    trace = plot_training.read_trace(path)
    assert list(trace["time_us"]) == [1.5, 2.0]
    assert list(trace["trim_hi_e"]) == [-16, -8]
    assert list(trace["count"]) == [256, 0]


@pytest.mark.parametrize("text, message", [
    ("time,step\n1,2\n", "header"),
    (TRACE_HEADER + "\n", "no windows"),
    (TRACE_HEADER + "\n1.5,2,1\n", "3 fields"),
    (TRACE_HEADER + "\n1.5,2,1,0,x,0,0,0,0,0,0,0,0,0,256\n", "no number"),
    (TRACE_HEADER + "\n2.0,2,1,0,0,0,0,0,0,0,0,0,0,0,1\n1.5,2,1,0,0,0,0,0,0,0,0,0,0,0,1\n", "does not increase"),
])
def test_read_trace_refuses_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        plot_training.read_trace(write(tmp_path, text, "trace.csv"))


def test_read_trace_refuses_missing(tmp_path):
    with pytest.raises(ValueError, match="no such trace"):
        plot_training.read_trace(tmp_path / "absent.csv")
