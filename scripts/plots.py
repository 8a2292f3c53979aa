#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run (make plots, after make signoff)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import tran_sine_post, wake
from measure import decimate, sine, waveform

VDD = 1.8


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
    """Output common modes and bias current of the wake case with PD falling just after CLK rising."""
    data = waveform.read_wrdata(run / "after_clk" / "wake.txt", wake.NODES)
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
        axis.set_xlim(-1, 30)
    figure.suptitle("wake at tt, PD falling 20 ns after CLK rising, gd_int1 extracted, the rest schematic", fontsize=10)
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


if __name__ == "__main__":
    main()
