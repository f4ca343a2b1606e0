"""In-band tone sweep and two-tone intermodulation of the real-number model."""

import argparse
import math
import os

import numpy as np

from . import model, spectrum

SWEEP_HZ = (100e3, 250e3, 500e3, 750e3, 1e6, 1.25e6, 1.5e6, 1.75e6, 2e6)
TWO_TONE_HZ = (1.1e6, 1.3e6)


def waveform(params, workdir, f1, f2, amplitude, stop):
    path = os.path.join(os.path.abspath(workdir), f"tones_{f1:g}_{f2:g}.txt")
    model.run("tb_tones", params, workdir, [f"f1={f1}", f"f2={f2}", f"amplitude={amplitude}", f"stop={stop}", f"wave={path}"])
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise RuntimeError(f"{path} has {data.shape} values")
    return data[:, 0], data[:, 1]


def multitone(params, workdir):
    # one tone at a time, 0.4 V differential, fitted over 4 us after 2 us of settling
    reference = None
    for frequency in SWEEP_HZ:
        time, vout = waveform(params, workdir, frequency, 0.0, 0.4, 6e-6)
        magnitude, _ = spectrum.fitted_tone(time, vout, frequency, 2e-6, 6e-6)
        gain_db = 20 * math.log10(magnitude / 0.4)
        reference = gain_db if reference is None else reference
        print(f"gain_{frequency / 1e3:g}k_db = {gain_db:.5g}")
    print(f"droop_2m_db = {reference - gain_db:.4g}")


def twotone(params, workdir):
    # 0.3 V differential a tone, fitted over 10 us, a whole number of periods of the 0.2 MHz spacing
    low, high = TWO_TONE_HZ
    time, vout = waveform(params, workdir, low, high, 0.3, 12e-6)
    tones = {}
    for name, frequency in (("f1", low), ("f2", high), ("im3_low", 2 * low - high), ("im3_high", 2 * high - low)):
        tones[name], _ = spectrum.fitted_tone(time, vout, frequency, 2e-6, 12e-6)
    carrier = max(tones["f1"], tones["f2"])
    for name in ("im3_low", "im3_high"):
        print(f"{name}_dbc = {20 * math.log10(max(tones[name], 1e-15) / carrier):.4g}")
    print(f"tone_mv = {1e3 * carrier:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("multitone", "twotone"))
    parser.add_argument("params")
    parser.add_argument("workdir")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.params):
        raise SystemExit(f"model_spectra: {arguments.params} is missing")
    {"multitone": multitone, "twotone": twotone}[arguments.kind](arguments.params, arguments.workdir)


if __name__ == "__main__":
    main()
