#!/usr/bin/env python3
"""Datasheet plots from the records of a sign-off run (make plots, after make signoff)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_blocks, tran_sine_post, wake
from measure import decimate, sine, waveform
from model import figures, parameters
from model.spectrum import power_spectrum, tone_figures

VDD = 1.8
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0)


def sine_plot(run, output):
    """Decimated output of the transistor sine run with its fitted sine, and the bit-stream spectrum."""
    data = waveform.read_wrdata(run / "tran_sine.txt", ["v(clk)", "v(bs)", "v(ready)"])
    bits = tran_sine_post.kept_bits(data, VDD)
    samples = decimate.sinc3_decimate(bits, tran_sine_post.RATIO) * tran_sine_post.REFERENCE
    cycles = tran_sine_post.INPUT / tran_sine_post.CLOCK * tran_sine_post.RATIO
    amplitude, phase, offset, _ = sine.fit(samples, cycles)
    sndr = sine.sndr_db(samples, cycles)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    index = np.arange(samples.size)
    fine = np.linspace(0, samples.size - 1, 400)
    top.plot(index / 32.0, samples, "o", markersize=3, label="sinc3 output, decimated by 16")
    top.plot(fine / 32.0, offset + amplitude * np.cos(2 * np.pi * cycles * fine + phase), linewidth=0.8,
             label=f"fitted 3 kHz sine, SNDR {sndr:.1f} dB")
    top.set_xlabel("time after the first kept sample (ms)")
    top.set_ylabel("differential input estimate (V)")
    top.legend(fontsize=8)

    window = np.hanning(bits.size)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    spectrum /= spectrum.max()
    frequency = np.fft.rfftfreq(bits.size, 1 / tran_sine_post.CLOCK)
    bottom.semilogx(frequency[1:] / 1e3, 10 * np.log10(spectrum[1:] + 1e-20), linewidth=0.6)
    bottom.axvline(16, color="grey", linestyle="--", linewidth=0.6)
    bottom.set_xlabel("frequency (kHz)")
    bottom.set_ylabel("bit stream, dB to the tone")
    bottom.set_ylim(-100, 5)
    figure.suptitle("tran_sine at tt, gd_int1 extracted, the rest schematic, noiseless transient", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def wake_plot(run, output):
    """Output common modes and bias current of the wake case with PD falling just after CLK rising, full-scale input."""
    data = waveform.read_wrdata(run / "full_scale" / "wake.txt", wake.NODES)
    time = (data["time"] - (wake.EDGE + 20e-9)) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for name, label in (("x1", "OTA 1"), ("x2", "OTA 2")):
        common = (data[f"v(xdut.{name}p)"] + data[f"v(xdut.{name}n)"]) / 2
        top.plot(time, common, linewidth=0.8, label=f"{label} output common mode")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    bottom.plot(time, data[wake.BIAS] * 1e6, linewidth=0.8, color="C2")
    bottom.set_ylabel("IB1 (uA)")
    bottom.set_xlabel("time from PD falling (us)")
    for axis in (top, bottom):
        axis.set_xlim(-1, wake.RUN_CLOCKS * wake.TCLK * 1e6)
    figure.suptitle("wake at tt, +0.5 V input, PD falling 20 ns after CLK rising, gd_int1 extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def model_output(run):
    """The decimated model output that model_sndr saved, and its figures."""
    output = np.loadtxt(run / "model_output.txt")
    return output, tone_figures(output, figures.TONE_BIN, figures.LOW_BIN, figures.HIGH_BIN)


def worst_model_corner(runs):
    """The corner whose model SNDR is lowest."""
    return min(CORNERS, key=lambda corner: model_output(runs / "model_sndr" / corner)[1].sndr_db)


def spectrum_plot(runs, corner, output):
    """Spectrum of the model's decimated output for the -3 dBFS tone."""
    samples, result = model_output(runs / "model_sndr" / corner)
    power = power_spectrum(samples)
    frequency = np.arange(power.size) * 512e3 / figures.RATIO / samples.size
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5**2 * 2 + 1e-30), linewidth=0.7)
    axis.axvspan(10, 2000, color="grey", alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS in each 7.8 Hz bin")
    axis.set_ylim(-160, 5)
    axis.set_title(f"model at {corner}: -3 dBFS at 523 Hz, sinc3 to 8 kHz, SNDR {result.sndr_db:.1f} dB in 10 Hz "
                   "to 2 kHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def level_plot(runs, corner, output):
    """Model SNDR against input level at one corner, from the parameters that model_sndr saved."""
    modulator = parameters.load(runs / "model_sndr" / corner / "model_parameters.json")
    sndr = [figures.sine_test(modulator, figures.FULL_SCALE * 10 ** (level / 20)).figures.sndr_db
            for level in LEVELS_DBFS]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(LEVELS_DBFS, sndr, "o-", markersize=3)
    axis.axhline(74, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("input level (dBFS, 0 dBFS = 0.5 V peak differential)")
    axis.set_ylabel("SNDR in 10 Hz to 2 kHz (dB)")
    axis.set_title(f"model at {corner}, 523 Hz tone", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def capacitance_plot(runs, output):
    """C(V) of int1's P-side MOSCAP array at each corner, as model_cv measured it on the extracted core."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        log = (runs / "model_sndr" / corner / "model_cv" / "model_cv.log").read_text()
        sweep = model_blocks.rows(log, "cv", 5)
        axis.plot(sweep[:, 0], sweep[:, 1] * 1e12, "o-", markersize=3, label=corner)
    axis.axvspan(-0.1, 0.1, color="grey", alpha=0.1)
    axis.set_xlabel("output deviation from VCMO (V)")
    axis.set_ylabel("int1 capacitance, one side (pF)")
    axis.legend(fontsize=8)
    axis.set_title("gd_int1 extracted: MOSCAP array from output to virtual ground", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/gardelta/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    sine_plot(runs / "tran_sine" / "tt", out / "tran_sine_tt.png")
    wake_plot(runs / "wake" / "tt", out / "wake_tt.png")
    worst = worst_model_corner(runs)
    spectrum_plot(runs, worst, out / "model_spectrum.png")
    level_plot(runs, worst, out / "model_sndr_level.png")
    capacitance_plot(runs, out / "moscap_cv.png")


if __name__ == "__main__":
    main()
