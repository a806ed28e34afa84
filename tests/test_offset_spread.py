"""The offset spread script on hand-written runs of known means and spread."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import offset_spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_runs"
SCRIPT = ROOT / "scripts" / "offset_spread.py"

# Every run is each latch's mean shifted by +3, -1 or -2 mV, so the squares add to 6 * 14 over
# 18 - 6 degrees of freedom.
MEANS = {"hi_e": 4.0, "hi_o": -2.0, "mid_e": 10.0, "mid_o": -8.0, "lo_e": 1.0, "lo_o": 0.0}
SIGMA = 7 ** 0.5


def copy_cases(tmp_path):
    folder = tmp_path / "offset"
    shutil.copytree(CASES, folder)
    return folder


def test_known_sigma_and_means():
    sigma, means = offset_spread.spread(offset_spread.read_runs(CASES))
    assert sigma == pytest.approx(SIGMA, rel=1e-6)
    assert means == pytest.approx(MEANS, abs=1e-9)


def test_script_prints_the_figures():
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "runs = 3" in done.stdout
    assert f"offset_sigma_mv = {SIGMA:.3f}" in done.stdout
    assert "offset_mean_mid_o_mv = -8.000" in done.stdout


def test_run_order_does_not_matter(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "typical_vcm_0.2_sample_1").rename(folder / "typical_vcm_1.0_sample_9")
    sigma, means = offset_spread.spread(offset_spread.read_runs(folder))
    assert sigma == pytest.approx(SIGMA, rel=1e-6)
    assert means == pytest.approx(MEANS, abs=1e-9)


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")], capture_output=True, text=True)
    assert done.returncode != 0
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.read_runs(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("offset_lo_o_mv = 3\n", ""),
    ("offset_lo_o_mv = 3\n", "offset_lo_o_mv = 3.0.1\n"),
    ("offset_lo_o_mv = 3\n", "offset_lo_o_mv = nan\n"),
    ("offset_hi_e_mv = 7\n", "offset_hi_e_mv = 7\noffset_hi_e_mv = 7\n"),
    ("end_codes", "latch mid_e: untrimmed trip point beyond the search's +-64 mV\nend_codes"),
])
def test_bad_run_fails(tmp_path, old, new):
    folder = copy_cases(tmp_path)
    log = folder / "typical_vcm_0.2_sample_1" / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.read_runs(folder)
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert done.returncode != 0


def test_run_without_log_fails(tmp_path):
    folder = copy_cases(tmp_path)
    run = folder / "typical_vcm_0.6_sample_1"
    run.mkdir()
    (run / "run.sp").write_text("offset bench\n.end\n")
    with pytest.raises(offset_spread.SpreadError, match="no run.log"):
        offset_spread.read_runs(folder)


def test_single_run_gives_no_spread(tmp_path):
    folder = tmp_path / "offset"
    shutil.copytree(CASES / "typical_vcm_0.2_sample_1", folder / "typical_vcm_0.2_sample_1")
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.spread(offset_spread.read_runs(folder))


def test_runs_from_two_folders(tmp_path):
    first = tmp_path / "low"
    second = tmp_path / "high"
    shutil.copytree(CASES / "typical_vcm_0.2_sample_1", first / "typical_vcm_0.2_sample_1")
    shutil.copytree(CASES / "typical_vcm_0.2_sample_2", first / "typical_vcm_0.2_sample_2")
    shutil.copytree(CASES / "typical_vcm_1.0_sample_1", second / "typical_vcm_1.0_sample_1")
    done = subprocess.run([sys.executable, str(SCRIPT), str(first), str(second)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "runs = 3" in done.stdout
    assert f"offset_sigma_mv = {SIGMA:.3f}" in done.stdout
    done = subprocess.run([sys.executable, str(SCRIPT), str(first), str(tmp_path / "absent")], capture_output=True, text=True)
    assert done.returncode != 0
