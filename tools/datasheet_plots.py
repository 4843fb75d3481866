"""Datasheet plots from the run folders of a whole sign-off run: python datasheet_plots.py RUN OUT

RUN is the run's folder (build/signoff/lowfeed), OUT the folder for the PNG files."""

import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lowfeed import model  # noqa: E402
from lowfeed.measure import bits_after_reset, read_wrdata  # noqa: E402
from sine_post import BITS, SKIP  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100


def folder(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        sys.exit(f"datasheet_plots: no run folder {path}")
    return path


def spectrum_dbfs(bits):
    """Hann-windowed spectrum of a +-1 record in dB against a full-scale sine."""
    window = np.hanning(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    return 10 * np.log10(power / (np.sum(window) / 2) ** 2 + 1e-30)


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# MODEL
def model_runs(run):
    corners = sorted(os.listdir(os.path.join(run, "spec", "model")))
    results = {}
    for corner in corners:
        with open(os.path.join(folder(run, "model", corner), "params.json")) as handle:
            params = model.check(json.load(handle))
        sndr, bits = model.run_sine(params)
        results[corner] = (params, sndr, bits)
    return results


def model_spectrum(results, out):
    corner = min(results, key=lambda c: results[c][1])
    params, sndr, bits = results[corner]
    fs = params["fs_hz"]
    frequency = np.fft.rfftfreq(bits.size, 1 / fs)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], spectrum_dbfs(bits)[1:], linewidth=0.6)
    axis.axvline(fs / (2 * model.OSR), color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model output at {corner}, -6 dBFS, 2^16 samples: SNDR {sndr:.1f} dB")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, out, "model_spectrum.png")
    return corner


def model_levels(results, worst, out):
    levels = np.concatenate((np.arange(-84.0, -11.0, 6.0), np.arange(-10.0, 0.1, 1.0)))
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in sorted({"tt", worst} & set(results)):
        params = results[corner][0]
        sndr = [model.run_sine(params, level_dbfs=level)[0] for level in levels]
        axis.plot(levels, sndr, marker="o", markersize=3, label=corner)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 78.1 kHz (dB)")
    axis.set_title("Model SNDR against input level, 2^16 samples")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(figure, out, "model_sndr_level.png")


# TRANSISTORS
def sine_spectrum(run, out):
    data = read_wrdata(os.path.join(folder(run, "sine", "tt"), "sine.txt"))
    bits = bits_after_reset(data, BITS, skip=SKIP).astype(float)
    fs = 10e6
    frequency = np.fft.rfftfreq(bits.size, 1 / fs)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], spectrum_dbfs(bits)[1:], marker=".", markersize=2, linewidth=0.6)
    axis.axvline(fs / (2 * model.OSR), color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title("Transistors at tt, -6 dBFS, 2048 bits: noise in bins 8 to 16")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, out, "sine_spectrum.png")


def ota1_loop(run, out):
    path = os.path.join(folder(run, "ota1", "tt"), "ota1_loop.txt")
    data = np.loadtxt(path, skiprows=1)
    frequency = data[:, 0]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    for column, label in ((1, "phase 1"), (3, "phase 2")):
        gain.semilogx(frequency, data[:, column], label=label)
        phase.semilogx(frequency, data[:, column + 1], label=label)
    gain.axhline(0, color="gray", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("OTA1 differential loop gain at tt, extracted loads")
    gain.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out, "ota1_loop.png")


def settling(run, corner, out):
    data = read_wrdata(os.path.join(folder(run, "settle", corner), "settle.txt"))
    time, w1, p2 = data["time"], data["w1"], data["p2n"]
    start = time[np.flatnonzero((p2[:-1] < 0.5) & (p2[1:] >= 0.5) & (time[1:] > 2050e-9))[0]]
    final = np.interp(2649e-9, time, w1)
    before = np.interp(2048e-9, time, w1)
    shown = (time > start - 5e-9) & (time < start + 60e-9)
    after = time[shown] - start
    figure, (wave, error) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    wave.plot(after * 1e9, w1[shown] * 1e3, linewidth=0.9)
    wave.set_ylabel("w1 (mV)")
    wave.set_title(f"First integrator, extracted, 2 FS DAC step at {corner}")
    relative = np.abs(w1[shown] - final) / abs(final - before)
    error.semilogy(after * 1e9, np.maximum(relative, 1e-6), linewidth=0.9)
    error.axhline(1e-3, color="gray", linestyle="--", linewidth=0.8)
    error.set_ylabel("error / step")
    error.set_xlabel("time from p2 (ns)")
    for axis in (wave, error):
        axis.axvline(40, color="red", linestyle=":", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out, "settle.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    results = model_runs(run)
    worst = model_spectrum(results, out)
    model_levels(results, worst, out)
    sine_spectrum(run, out)
    ota1_loop(run, out)
    settling(run, "ss_hot", out)
    for corner, (_, sndr, _) in sorted(results.items()):
        print(f"model {corner}: {sndr:.2f} dB")


if __name__ == "__main__":
    main()
