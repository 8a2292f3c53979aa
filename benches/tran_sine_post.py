#!/usr/bin/env python3
"""SNDR of the transistor sine record after sinc3 decimation to a 16 kHz band."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import tran_dc
from benches.tran_dc import FULL_SCALE, REFERENCE
from measure import bitstream, decimate, sine, waveform

CLOCK = 512e3
INPUT = 3e3
RATIO = 16
SKIPPED = 16


def kept_bits(data, vdd):
    """The bits from SKIPPED clocks after READY rose to the end of the record."""
    time = data["time"]
    ready = bitstream.held_rise(time, data["v(ready)"], vdd / 2)
    edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    first = int((edges < ready).sum()) + SKIPPED
    return bitstream.sample_bits(time, data["v(clk)"], data["v(bs)"], vdd / 2, first=first)


def sine_figures(data, vdd):
    """SNDR, fitted amplitude in full scales and the number of bits taken after READY."""
    bits = kept_bits(data, vdd)
    samples = decimate.sinc3_decimate(bits, RATIO)
    cycles = INPUT / CLOCK * RATIO
    amplitude, _, _, _ = sine.fit(samples, cycles)
    return sine.sndr_db(samples, cycles), amplitude * REFERENCE / FULL_SCALE, len(bits)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.read_wrdata(run_dir / "tran_sine.txt", ["v(clk)", "v(bs)", "v(ready)"] + tran_dc.COMPARATOR)
    sndr, amplitude, count = sine_figures(data, vdd)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sine_amplitude_fs = {amplitude:.4f}")
    print(f"sine_clocks = {count}")
    tran_dc.print_decision_figures(data, vdd)


if __name__ == "__main__":
    main()
