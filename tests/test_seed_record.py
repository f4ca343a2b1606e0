"""The calibration record reads each seed's folder, judges its decisions against the trip point of
the same run, and lists a seed whose run left no trace as a failed row instead of dropping it."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def sample(folder, trip_v, decisions="decisions_held.txt"):
    folder.mkdir(parents=True)
    shutil.copy(CASES / decisions, folder / "decisions.txt")
    inputs = np.linspace(-5e-3, 5e-3, 45)
    # the same ramp of the output in both swap states; swapped, the comparator sees it reversed
    rows = ["input swap comp step"]
    rows += [f"{value:.6g} 0 {int(value > trip_v)} 3.7e-11" for value in inputs]
    rows += [f"{value:.6g} 1 {int(-value > trip_v)} 3.7e-11" for value in inputs]
    (folder / "trip.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("untrimmed_mv = 1.2\noffset_mv = 0.3\noffset_mv = 0.31\nfinal_code = 16\n")
    (folder / "post.log").write_text("wrong_decisions = 0\n")


def record(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run(
        [sys.executable, "-m", "dacsmoothingfilter.seed_record", str(folder)],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )


def test_every_seed_is_a_row(tmp_path):
    sample(tmp_path / "slow_cold_sample_1", 0.6e-3)
    sample(tmp_path / "slow_cold_sample_2", -0.6e-3)
    result = record(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    seed_1 = next(line.split() for line in lines if line.startswith("1 "))
    seed_2 = next(line.split() for line in lines if line.startswith("2 "))
    # wrong decisions against each run's own trip point: none at +0.6 mV, some at -0.6 mV
    assert seed_1[6] == "0"
    assert seed_2[6] != "0"
    assert "seeds that gave no record = 0" in lines


def test_a_seed_without_a_ramp_fails_the_record(tmp_path):
    sample(tmp_path / "slow_cold_sample_1", 0.6e-3)
    sample(tmp_path / "slow_cold_sample_2", 0.6e-3)
    (tmp_path / "slow_cold_sample_2" / "trip.txt").unlink()
    result = record(tmp_path)
    assert result.returncode != 0
    assert any(line.startswith("2 failed:") and "trip.txt" in line for line in result.stdout.splitlines())
    assert "seeds that gave no record = 1" in result.stdout
