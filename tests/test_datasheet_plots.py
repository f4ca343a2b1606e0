import shutil
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots
from datasheet_plots import (
    PlotError,
    calibration_trace,
    held_windows,
    model_curve,
    model_parameters,
    read_figures,
    response_points,
    spice_number,
    thd_points,
)

CASES = Path(__file__).parent / "cases"


def write_wave(path, columns, stop=3e-6, count=3001):
    time = np.linspace(1e-12, stop, count)
    data = np.column_stack([part for column in columns for part in (time, column(time))])
    np.savetxt(path, data)


def test_figures_of_a_log():
    figures = read_figures(CASES / "datasheet_post.log")
    assert figures == {"output_vpp": [0.59817], "thd_db": [-74.2]}


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("output_vpp = 0.8\nthd_db = -7o.1\n")
    with pytest.raises(PlotError, match="not a number"):
        read_figures(path)
    with pytest.raises(PlotError, match="missing"):
        read_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("text, value", [("1.39u", 1.39e-6), ("2190n", 2.19e-6), ("2meg", 2e6), ("-3.5e-2", -0.035), ("4", 4.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_bad_spice_number_fails():
    with pytest.raises(ValueError):
        spice_number("u1")


def test_thd_points_in_order_of_amplitude(tmp_path):
    for name, vpp, thd in (("tt_amp_a", 0.79781, -71.6), ("tt_amp_b", 0.19962, -80.3)):
        folder = tmp_path / "spec" / "thd" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"output_vpp = {vpp}\nthd_db = {thd}\n")
    assert thd_points(tmp_path) == [(0.19962, -80.3, "tt_amp_b"), (0.79781, -71.6, "tt_amp_a")]

    (tmp_path / "spec" / "thd" / "tt_amp_c").mkdir()
    with pytest.raises(PlotError, match="missing"):
        thd_points(tmp_path)


def test_thd_without_runs_fails(tmp_path):
    with pytest.raises(PlotError, match="no tt run"):
        thd_points(tmp_path)


def test_response_gains(tmp_path):
    folder = tmp_path / "spec" / "response" / "tt"
    folder.mkdir(parents=True)
    # differential output amplitude 0.2 V at 250 kHz and 0.1 V at 1 MHz against 0.4 V in, 2 mV at 9 MHz
    for label, frequency, amplitude, stop in (("250k", 250e3, 0.2, 3e-6), ("1m", 1e6, 0.1, 2e-6), ("9m", 9e6, 0.002, 2e-6)):
        write_wave(folder / f"response_{label}.txt", [lambda t: 1e-3 + amplitude * np.sin(2 * np.pi * frequency * t)], stop)
    gains = dict(response_points(tmp_path, "tt"))
    assert gains[250e3] == pytest.approx(-6.02, abs=0.01)
    assert gains[1e6] == pytest.approx(-12.04, abs=0.01)
    assert gains[9e6] == pytest.approx(-46.02, abs=0.01)

    (folder / "response_9m.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(PlotError):
        response_points(tmp_path, "tt")


def test_model_parameters_must_exist(tmp_path):
    with pytest.raises(PlotError, match="no model bench run at slow_cold"):
        model_parameters(tmp_path, "slow_cold")


def test_model_curve_of_ideal_filter(tmp_path):
    # the ideal LDI ladder passes 250 kHz at the DC gain of one half and takes 9 MHz down by over 40 dB
    low, high = model_curve(CASES / "model_ideal.txt", tmp_path, [250e3, 9e6])
    assert low == pytest.approx(-6.02, abs=0.05)
    assert high < low - 40


def calibration_folder(parent, done=True):
    folder = parent / "tt_sample_1"
    folder.mkdir(parents=True)
    level = (lambda t: 1.2 * (t > 8.5e-6)) if done else (lambda t: 0 * t)
    write_wave(folder / "calibration.txt", [lambda t: 1e-3 * np.sin(1e6 * t), level], 9.3e-6, 931)
    shutil.copy(CASES / "untrimmed_held.txt", folder / "untrimmed.txt")
    shutil.copy(CASES / "decisions_held.txt", folder / "decisions.txt")
    shutil.copy(CASES / "datasheet_calibration_deck.sp", folder / "run.sp")
    shutil.copy(CASES / "datasheet_calibration_run.log", folder / "run.log")
    return folder


def test_calibration_trace(tmp_path):
    trace = calibration_trace(calibration_folder(tmp_path))
    assert trace["done"] == pytest.approx(8.5e-6, abs=1e-8)
    assert trace["windows"] == {15: pytest.approx((1.39e-6, 1.59e-6)), 16: pytest.approx((2.19e-6, 2.39e-6))}
    assert list(trace["decision_code"][:5]) == [16, 24, 20, 18, 17]
    assert list(trace["swap"]) == [0] * 5 + [1] * 5
    assert trace["final_code"] == 18


def test_calibration_faults_fail(tmp_path):
    with pytest.raises(PlotError, match="done never rises"):
        calibration_trace(calibration_folder(tmp_path, done=False))

    folder = calibration_folder(tmp_path / "done")
    (folder / "run.log").write_text("final_code = 18\nfinal_code = 17\n")
    with pytest.raises(PlotError, match="final_code"):
        calibration_trace(folder)

    (folder / "run.log").write_text("final_code = 18\n")
    (folder / "run.sp").write_text("meas tran code15_start find bits at=1.39u\n")
    with pytest.raises(PlotError, match="window of code 15"):
        held_windows(folder / "run.sp")

    (folder / "decisions.txt").unlink()
    with pytest.raises(PlotError, match="missing"):
        calibration_trace(folder)


def test_missing_run_exits_non_zero(tmp_path):
    assert datasheet_plots.main([str(tmp_path / "absent"), "--thd", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert not (tmp_path / "plots").exists()


def test_clock_images(tmp_path):
    folder = tmp_path / "spec" / "response" / "tt"
    folder.mkdir(parents=True)
    tone = lambda t: 0.2 * np.sin(2 * np.pi * 1e6 * t)
    images = lambda t: 0.2 * (0.02 * np.sin(2 * np.pi * 39e6 * t) + 0.04 * np.sin(2 * np.pi * 41e6 * t))
    write_wave(folder / "response_1m.txt", [lambda t: tone(t) + images(t)], stop=2e-6, count=40001)
    lower, upper = datasheet_plots.clock_images(tmp_path, "tt")
    assert lower == pytest.approx(20 * np.log10(0.02), abs=0.05)
    assert upper == pytest.approx(20 * np.log10(0.04), abs=0.05)


def test_clock_images_without_waveform(tmp_path):
    with pytest.raises((PlotError, OSError)):
        datasheet_plots.clock_images(tmp_path, "tt")
