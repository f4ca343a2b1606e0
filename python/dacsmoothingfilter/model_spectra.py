"""In-band multitone and two-tone intermodulation of the real-number model."""

import argparse
import math
import os

import numpy as np

from . import model, spectrum

MULTITONE_COUNT = 20
MULTITONE_SPACING_HZ = 100e3
MULTITONE_V = 0.12
TWO_TONE_HZ = (1.1e6, 1.3e6)


def waveform(params, workdir, f1, f2, amplitude, stop):
    path = os.path.join(os.path.abspath(workdir), f"tones_{f1:g}_{f2:g}.txt")
    model.run("tb_tones", params, workdir, [f"f1={f1}", f"f2={f2}", f"amplitude={amplitude}", f"stop={stop}", f"wave={path}"])
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise RuntimeError(f"{path} has {data.shape} values")
    return data[:, 0], data[:, 1]


def multitone(params, workdir):
    # twenty tones at multiples of 100 kHz, 0.12 V differential each, a peak near 0.72 V. Two periods
    # of the spacing (20 us) are fitted after 2 us of settling, so the bins halfway between the tones
    # are orthogonal to them and carry only what the model adds
    path = os.path.join(os.path.abspath(workdir), "multitone.txt")
    model.run(
        "tb_tones",
        params,
        workdir,
        [f"count={MULTITONE_COUNT}", f"spacing={MULTITONE_SPACING_HZ}", f"amplitude={MULTITONE_V}",
         "stop=22e-6", f"wave={path}"],
    )
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise RuntimeError(f"{path} has {data.shape} values")
    time, vout = data[:, 0], data[:, 1]
    gains = []
    for index in range(1, MULTITONE_COUNT + 1):
        frequency = index * MULTITONE_SPACING_HZ
        magnitude, _ = spectrum.fitted_tone(time, vout, frequency, 2e-6, 22e-6)
        gains.append(20 * math.log10(magnitude / MULTITONE_V))
        print(f"gain_{frequency / 1e3:g}k_db = {gains[-1]:.5g}")
    between = max(
        spectrum.fitted_tone(time, vout, (index + 0.5) * MULTITONE_SPACING_HZ, 2e-6, 22e-6)[0]
        for index in range(1, MULTITONE_COUNT)
    )
    print(f"droop_2m_db = {gains[0] - gains[-1]:.4g}")
    print(f"between_tones_db = {20 * math.log10(max(between, 1e-15) / MULTITONE_V):.4g}")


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
