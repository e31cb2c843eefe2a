#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/plots/ from the model bench's run folders.

`make plots` runs the model bench at the five corners through signoff sim and copies each run
folder to build/plots/<corner>/; every curve here is read from those raw files or computed by the
model from them. The transistor curves are the chain with the core, the filter and the buffer
extracted from their layouts and the pads as schematic.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, records  # noqa: E402

CORNERS = {"tt": (27, 1.8), "ss_cold": (-40, 1.62), "ss_hot": (105, 1.62),
           "ff_hot": (105, 1.98), "ff_cold": (-40, 1.98)}
STYLE = {"figsize": (6.4, 3.6), "dpi": 80}


def db(x):
    return 20 * np.log10(np.abs(x))


def save(figure, name, out):
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


def gain_corners(results, out):
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        result = results[corner]
        axis.semilogx(result.frequency / 1e6, db(result.transistor_high), "-", label=corner)
        axis.semilogx(result.frequency / 1e6, db(result.transistor_low), "--")
    axis.set(xlim=(10, 1000), ylim=(-10, 45), xlabel="frequency (MHz)", ylabel="gain (dB)",
             title="gain, high (solid) and low (dashed) range, five corners")
    axis.axvspan(60, 100, color="0.9")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    save(figure, "gain_corners.png", out)


def s11_corners(results, out):
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        result = results[corner]
        f = result.frequency
        band = (f >= 40e6) & (f <= 130e6)
        axis.plot(f[band] / 1e6, db(result.transistor_port[band] - 1), label=corner)
    axis.axhline(-8, color="k", lw=0.8)
    axis.axvspan(70, 90, color="0.9")
    axis.set(xlabel="frequency (MHz)", ylabel="S11 (dB)", title="S11, high range, five corners")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    save(figure, "s11_corners.png", out)


def noise_figure(results, out):
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        result = results[corner]
        axis.plot(result.noise_frequency / 1e6, result.transistor_nf, label=f"{corner} transistors")
    tt = results["tt"]
    _, model_nf = tt.high.noise(tt.noise_frequency, tt.noise)
    axis.plot(tt.noise_frequency / 1e6, model_nf, "k--", label="tt model")
    axis.axhline(4, color="k", lw=0.8)
    axis.set(xlabel="frequency (MHz)", ylabel="noise figure (dB)", title="noise figure, high range")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "noise_figure.png", out)


def model_against_transistors(results, out):
    figure, axis = plt.subplots(**STYLE)
    for corner, colour in zip(("tt", "ss_hot", "ff_cold"), ("C0", "C1", "C2")):
        result = results[corner]
        f = result.frequency
        band = (f >= 20e6) & (f <= 300e6)
        axis.plot(f[band] / 1e6, db(result.transistor_high[band]), colour, label=f"{corner} transistors")
        axis.plot(f[band] / 1e6, db(result.high.gain(f[band])), colour + "--", label=f"{corner} model")
        axis.plot(f[band] / 1e6, db(result.transistor_low[band]), colour)
        axis.plot(f[band] / 1e6, db(result.low.gain(f[band])), colour + "--")
    axis.set(xlabel="frequency (MHz)", ylabel="gain (dB)", ylim=(0, 45),
             title="model (dashed) against transistors, both ranges")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "model_vs_transistors.png", out)


def pulse_echo(results, out):
    time, echo, frequency, spectrum = results["tt"].pulse_echo
    figure, (left, right) = plt.subplots(1, 2, **STYLE)
    left.plot(time * 1e9, echo / np.abs(echo).max())
    left.set(xlim=(0, 150), xlabel="time (ns)", ylabel="echo (normalised)", title="echo at the output")
    band = (frequency > 10e6) & (frequency < 200e6)
    level = db(spectrum[band])
    right.plot(frequency[band] / 1e6, level - level.max())
    right.axhline(-6, color="k", lw=0.8)
    right.set(ylim=(-30, 2), xlabel="frequency (MHz)", ylabel="dB", title="echo spectrum")
    for axis in (left, right):
        axis.grid(True, lw=0.3)
    save(figure, "pulse_echo.png", out)


def two_tone(results, out):
    powers, fundamental, im3, frequency, spectra = results["tt"].two_tone
    figure, (left, right) = plt.subplots(1, 2, **STYLE)
    index = len(powers) - 1
    band = (frequency >= 70e6) & (frequency <= 90e6)
    left.stem(frequency[band] / 1e6, db(np.maximum(spectra[index][band], 1e-12)), bottom=-250)
    left.set(ylim=(-200, 0), xlabel="frequency (MHz)", ylabel="output (dBV)",
             title=f"low range, {powers[index]:.0f} dBm a tone")
    right.plot(powers, fundamental, "o", label="fundamental")
    right.plot(powers, im3, "s", label="IM3")
    iip3, _, _ = records.intercept(powers, fundamental, im3)
    reach = np.array([powers[0], iip3])
    for level, colour in ((fundamental, "C0"), (im3, "C1")):
        right.plot(reach, np.polyval(np.polyfit(powers, level, 1), reach), colour + "--", lw=0.8)
    right.axvline(iip3, color="k", lw=0.8)
    right.text(iip3, -150, f" IIP3 {iip3:.1f} dBm", fontsize=8)
    right.set(xlabel="available power a tone (dBm)", ylabel="output (dBV)", title="two tones, 79 and 81 MHz")
    right.legend(fontsize=8)
    for axis in (left, right):
        axis.grid(True, lw=0.3)
    save(figure, "two_tone.png", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "plots"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = {corner: bench.evaluate(runs / corner, temp, vdd) for corner, (temp, vdd) in CORNERS.items()}
    gain_corners(results, out)
    s11_corners(results, out)
    noise_figure(results, out)
    model_against_transistors(results, out)
    pulse_echo(results, out)
    two_tone(results, out)


if __name__ == "__main__":
    main()
