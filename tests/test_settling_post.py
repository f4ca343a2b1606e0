"""The settling post on made-up runs of the settling deck: three holds a run, a switch glitch that
starts just before each early phase reaches 90% of its fall, and a step whose tail misses 11 ns."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SUPPLY = 1.2
STEP_NS = 0.05
# held windows: (phase column, start, end) in ns; INT1 in ph2, INT2 in ph1, INT3 in ph2
HOLDS = ((1, 10.0, 120.0), (0, 125.0, 235.0), (1, 240.0, 350.0))
FILES = ("settling.txt", "settling_rise.txt", "settling_fall.txt")


def edge(t, at, rising, width=0.2):
    """Clock edge of the given width, a ramp from 0 to SUPPLY (or back) starting at `at`."""
    ramp = np.clip((t - at) / width, 0.0, 1.0)
    return SUPPLY * (ramp if rising else 1.0 - ramp)


def run(tau_ns, steps=(0.2, 0.03, 0.007), glitch=1e-3):
    """Columns of one run: v1 v2 v3 ph1 ph2 ph1e ph2e vdd. Each integrator steps at the start of its
    held phase and settles with tau_ns; its output jumps by glitch 0.1 ns before its early phase
    crosses 90% of its fall."""
    t = np.arange(0.0, 400.0, STEP_NS)
    phases = [np.zeros_like(t), np.zeros_like(t)]
    early = [np.zeros_like(t), np.zeros_like(t)]
    outputs = []
    for (column, start, end), step in zip(HOLDS, steps):
        phases[column] += edge(t, start, True) * (t < end + 1.0) + edge(t, end + 1.0, False) * (t >= end + 1.0)
        early[column] += edge(t, start, True) * (t < end) + edge(t, end, False) * (t >= end)
        crossing = end + 0.1 * 0.2
        tail = np.where(t > start, 1.0 - np.exp(-(t - start) / tau_ns), 0.0)
        outputs.append(step * tail + glitch * (t > crossing - 0.1))
    return np.column_stack([t * 1e-9] + outputs + phases + early + [np.full_like(t, SUPPLY)])


def write(folder, data):
    for name in FILES:
        columns = [data[:, 0]]
        for index in range(1, data.shape[1]):
            columns += [data[:, 0], data[:, index]]
        np.savetxt(folder / name, np.column_stack(columns)[:, 1:])


def post(folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "python" / "post.py"), "settling"],
        capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
    )
    return result


def settle_times(output):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("settle_ns")]


def test_glitch_at_the_window_end_stays_out(tmp_path):
    write(tmp_path, run(1.0))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    times = settle_times(result.stdout)
    assert len(times) == 9
    assert times == pytest.approx([math.log(1e3)] * 9, rel=5e-3)


def test_a_tail_past_11_ns_is_printed_as_it_is(tmp_path):
    # made to miss: a 2 ns tail reaches 0.1% after 13.8 ns, and the row's 11 ns must see it
    write(tmp_path, run(2.0))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    times = settle_times(result.stdout)
    assert min(times) > 11.0
    assert times == pytest.approx([2.0 * math.log(1e3)] * 9, rel=5e-3)


def test_a_missing_run_fails(tmp_path):
    write(tmp_path, run(1.0))
    (tmp_path / "settling_fall.txt").unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert "settling_fall.txt is missing" in result.stderr + result.stdout
