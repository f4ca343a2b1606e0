#!/usr/bin/env python3
"""Datasheet plots from signoff output folders: frequency response, THD against amplitude, calibration trace."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from dacsmoothingfilter import attenuation, decisions, model, spectrum
from datasheet_table import project_path

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MARKERS = {"tt": "o", "slow_cold": "s", "fast_hot": "^"}

# the response bench's tones, each fitted from 1 us to the end of its run, as its post step does
RESPONSE_TONES = (("250k", 250e3, 3e-6), ("1m", 1e6, 2e-6), ("9m", 9e6, 2e-6))
RESPONSE_INPUT_V = 0.4
FIT_START = 1e-6
MODEL_SWEEP_HZ = np.geomspace(100e3, 10e6, 21)
IMAGE_HZ = (39e6, 41e6)

FIGURE_INCHES = (6.4, 4.0)
FIGURE_DPI = 100
LARGEST_PNG_BYTES = 60_000

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
WINDOW_LINE = re.compile(r"^\s*meas\s+tran\s+code(\d+)_(start|end)\s+find\s+bits\s+at\s*=\s*(\S+)\s*$", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def read_figures(path):
    """Every 'name = value' line of a bench's output, each name with its values in order."""
    path = existing(path)
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not finite")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def one_figure(figures, name, source):
    values = figures.get(name, [])
    if len(values) != 1:
        raise PlotError(f"{source}: expected one {name}, found {len(values)}")
    return values[0]


def agreed_figure(figures, name, source):
    """A figure that a log may print more than once (a measure and its echo), every time the same."""
    values = figures.get(name, [])
    if not values or any(value != values[0] for value in values):
        raise PlotError(f"{source}: {name} is {values or 'missing'}, expected one value")
    return values[0]


def read_columns(path, columns):
    """A wrdata file: time, then for each vector its own time column and its value column."""
    path = existing(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 100:
        raise PlotError(f"{path} has {data.shape} values, expected {2 * columns} columns and 100 rows or more")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def tone_gain_db(time, value, frequency, stop, amplitude=RESPONSE_INPUT_V):
    magnitude, _ = spectrum.fitted_tone(time, value, frequency, FIT_START, stop)
    return 20 * math.log10(magnitude / amplitude)


def response_points(run, corner):
    """Transistor gain at each of the response bench's tones at one corner, in dB."""
    folder = Path(run) / "spec" / "response" / corner
    points = []
    for label, frequency, stop in RESPONSE_TONES:
        path = folder / f"response_{label}.txt"
        time, (vout,) = read_columns(path, 1)
        try:
            points.append((frequency, tone_gain_db(time, vout, frequency, stop)))
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
    return points


def clock_images(run, corner):
    """Levels of the images at the clock rate less and plus the 1 MHz tone, in dB against the tone."""
    path = Path(run) / "spec" / "response" / corner / "response_1m.txt"
    time, (vout,) = read_columns(path, 1)
    try:
        tone, _ = spectrum.fitted_tone(time, vout, 1e6, FIT_START, 2e-6)
        levels = [spectrum.fitted_tone(time, vout, frequency, FIT_START, 2e-6)[0] for frequency in IMAGE_HZ]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    return [20 * math.log10(level / tone) for level in levels]


def write_images(run, path):
    lines = [
        f".. generated by python/datasheet_plots.py from the response bench's 1 MHz waveform of {project_path(run)}; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
    ] + [f"     - {frequency / 1e6:g} MHz" for frequency in IMAGE_HZ] + ["     - Kick, 9 MHz input"]
    for corner in CORNERS:
        post = Path(run) / "spec" / "response" / corner / "post.log"
        kick = one_figure(read_figures(post), "kick_mv", post)
        lines.append(f"   * - {corner}")
        lines += [f"     - {level:.1f} dB" for level in clock_images(run, corner)]
        lines.append(f"     - {kick:.3g} mV")
    Path(path).write_text("\n".join(lines) + "\n")


def model_parameters(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model_params.txt"
    if not path.is_file():
        raise PlotError(
            f"{path} is missing: the folder holds no model bench run at {corner}, so the model curve "
            "cannot be drawn (give --model with a run that has one)"
        )
    return path


def model_curve(parameters, workdir, frequencies):
    """Gain of the real-number model at each frequency, one tone of the response bench's amplitude."""
    gains = []
    for frequency in frequencies:
        # the fit takes at least half a period; the run goes 10 ns past it, since its last sample
        # can fall a rounding error short of the stop time
        stop = FIT_START + max(1e-6, 0.5 / frequency)
        wave = Path(workdir).resolve() / f"tone_{frequency:.6g}.txt"
        plusargs = [f"f1={frequency:.9g}", "f2=0", f"amplitude={RESPONSE_INPUT_V:g}", f"stop={stop + 10e-9:.9g}", f"wave={wave}"]
        try:
            model.run("tb_tones", str(parameters), str(workdir), plusargs)
            time, vout = attenuation.read_wave(wave)
            gains.append(tone_gain_db(time, vout, frequency, stop))
        except (OSError, RuntimeError, ValueError) as error:
            raise PlotError(f"model at {frequency:g} Hz with {parameters}: {error}") from None
    return gains


def thd_points(folder):
    """Output amplitude and THD of every tt run of a thd sweep, in order of amplitude."""
    runs = sorted(path for path in (Path(folder) / "spec" / "thd").glob("tt*") if path.is_dir())
    if not runs:
        raise PlotError(f"{folder}/spec/thd holds no tt run")
    points = []
    for run in runs:
        figures = read_figures(run / "post.log")
        source = run / "post.log"
        points.append((one_figure(figures, "output_vpp", source), one_figure(figures, "thd_db", source), run.name))
    return sorted(points)


def held_windows(deck):
    """Start and end of the window over which each untrimmed code is held, from the bench deck."""
    ends = {}
    for line in existing(deck).read_text().splitlines():
        match = WINDOW_LINE.match(line)
        if match:
            ends.setdefault(int(match.group(1)), {})[match.group(2)] = spice_number(match.group(3))
    windows = {}
    for code, pair in ends.items():
        if set(pair) != {"start", "end"} or pair["end"] <= pair["start"]:
            raise PlotError(f"{deck}: the window of code {code} is {pair}")
        windows[code] = (pair["start"], pair["end"])
    if not windows:
        raise PlotError(f"{deck} holds no held-code windows")
    return windows


def calibration_trace(folder):
    """Differential output, done, the trim codes read by the bench and the final code of one calibration run."""
    folder = Path(folder)
    time, (vout, done) = read_columns(folder / "calibration.txt", 2)
    high = float(np.max(done))
    rising = np.nonzero((done[1:] >= high / 2) & (done[:-1] < high / 2))[0]
    if high <= 0 or rising.size == 0:
        raise PlotError(f"{folder / 'calibration.txt'}: done never rises")
    try:
        held = decisions.read_held(existing(folder / "untrimmed.txt"))
        trace = decisions.read_decisions(existing(folder / "decisions.txt"))
    except ValueError as error:
        raise PlotError(str(error)) from None
    windows = held_windows(folder / "run.sp")
    if set(windows) != set(held):
        raise PlotError(f"{folder}: held codes {sorted(held)} against deck windows {sorted(windows)}")
    final = agreed_figure(read_figures(folder / "run.log"), "final_code", folder / "run.log")
    return {
        "time": time,
        "vout": vout,
        "done": float(time[rising[0] + 1]),
        "windows": windows,
        "decision_time": trace["time"],
        "decision_code": trace["code"],
        "swap": trace["swap"],
        "final_code": final,
    }


def figure(rows=1):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, sharex=True, squeeze=False)


def save(fig, path, sources):
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    origin = ", ".join(project_path(source) for source in sources)
    fig.savefig(path, dpi=FIGURE_DPI, metadata={"Description": f"generated by python/datasheet_plots.py from {origin}"})
    pyplot.close(fig)
    size = path.stat().st_size
    if size > LARGEST_PNG_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {LARGEST_PNG_BYTES}")
    print(f"wrote {path} ({size} bytes) from {origin}")


def plot_response(run, model_run, workdir, out, with_model=True):
    points = {corner: response_points(run, corner) for corner in CORNERS}
    curves = {}
    if with_model:
        frequencies = np.unique(np.concatenate((MODEL_SWEEP_HZ, [tone[1] for tone in RESPONSE_TONES])))
        for corner in CORNERS:
            parameters = model_parameters(model_run, corner)
            curves[corner] = (frequencies, model_curve(parameters, Path(workdir) / corner, frequencies))

    fig, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        if corner in curves:
            axis.plot(curves[corner][0] / 1e6, curves[corner][1], color=COLOURS[corner], label=f"{corner}, model")
        frequency, gain = zip(*points[corner])
        axis.plot(np.array(frequency) / 1e6, gain, MARKERS[corner], color=COLOURS[corner], fillstyle="none", label=f"{corner}, transistor")
    axis.set_xscale("log")
    axis.set_xlim(0.1, 10)
    axis.xaxis.set_major_formatter("{x:g}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize="small", ncol=2 if curves else 1)
    if not curves:
        axis.set_title("transistor points only, no model run given", fontsize="small")
    save(fig, out, [run] + ([model_run] if curves else []))


def plot_thd(folder, out):
    points = thd_points(folder)
    fig, axes = figure()
    axis = axes[0][0]
    output, thd, _ = zip(*points)
    axis.plot(output, thd, "o-", color=COLOURS["tt"], label="tt, transistor")
    axis.axhline(-60, color="black", linestyle="--", linewidth=1, label="limit at 0.8 Vpp")
    axis.set_xlabel("output amplitude, differential (Vpp)")
    axis.set_ylabel("THD at 625 kHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    save(fig, out, [folder])


def plot_calibration(folder, out):
    trace = calibration_trace(folder)
    fig, (top, bottom) = figure(2)
    top, bottom = top[0], bottom[0]
    top.plot(trace["time"] * 1e6, trace["vout"] * 1e3, color=COLOURS["tt"], linewidth=0.6)
    top.set_ylabel("output (mV)")

    for index, (code, (start, end)) in enumerate(sorted(trace["windows"].items())):
        bottom.plot([start * 1e6, end * 1e6], [code, code], color="black", linewidth=3, label=None if index else "held")
    for swap, marker, label in ((0, "o", "first search"), (1, "s", "swapped search")):
        chosen = trace["swap"] == swap
        bottom.plot(trace["decision_time"][chosen] * 1e6, trace["decision_code"][chosen], marker, label=label)
    bottom.plot(trace["time"][-1] * 1e6, trace["final_code"], "D", color="black", label="final")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1, 33)
    bottom.set_yticks([0, 8, 16, 24, 32])
    bottom.legend(fontsize="small", ncol=2, loc="upper left")

    for axis in (top, bottom):
        axis.axvline(trace["done"] * 1e6, color="grey", linestyle="--", linewidth=1)
        axis.grid(True, alpha=0.3)
    top.annotate("done", (trace["done"] * 1e6, 1), xycoords=("data", "axes fraction"), xytext=(-4, -4),
                 textcoords="offset points", ha="right", va="top", fontsize="small")
    save(fig, out, [folder])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of a finished signoff run")
    parser.add_argument("--thd", required=True, help="output folder of the thd sweep at tt")
    parser.add_argument("--model", help="run folder with the model bench at every corner, the run itself by default")
    parser.add_argument("--without-model", action="store_true", help="draw the transistor points alone")
    parser.add_argument("--calibration", default="tt_sample_1", help="calibration run under spec/calibration")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--tables", default="doc")
    parser.add_argument("--workdir", default="build/datasheet")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    try:
        if not (Path(options.run) / "spec").is_dir():
            raise PlotError(f"{options.run} holds no spec folder")
        plot_response(options.run, options.model or options.run, Path(options.workdir) / "model", out / "response.png", not options.without_model)
        plot_thd(options.thd, out / "thd_amplitude.png")
        plot_calibration(Path(options.run) / "spec" / "calibration" / options.calibration, out / "calibration.png")
        write_images(options.run, Path(options.tables) / "datasheet_images.rst")
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
