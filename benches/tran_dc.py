#!/usr/bin/env python3
"""Transistor DC conversion: 256-clock sinc2 mean and active supply current."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spice
from measure import bitstream, decimate, waveform

FULL_SCALE = 0.5
REFERENCE = 1.2125 - 0.5875
INPUT = 0.3
WINDOW = 256


def dc_figures(data, vdd):
    """Error of the sinc2 mean against the input, and the mean supply current over the window."""
    time = data["time"]
    bits = bitstream.sample_bits(time, data["v(clk)"], data["v(bs)"], vdd / 2)
    if len(bits) < WINDOW:
        raise ValueError(f"{len(bits)} clocks after READY, {WINDOW} needed")
    estimate = decimate.sinc2_mean(bits, WINDOW) * REFERENCE
    error_pct = abs(estimate - INPUT) / FULL_SCALE * 100

    edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    start, stop = edges[-WINDOW - 1], edges[-1]
    inside = (time >= start) & (time <= stop)
    charge = abs(_integral(time[inside], data["i(vdd)"][inside]))
    current_ua = charge / (stop - start) * 1e6
    return estimate, error_pct, current_ua


def _integral(time, value):
    return float(((value[1:] + value[:-1]) / 2 * (time[1:] - time[:-1])).sum())


def main():
    header, netlist, run_dir = spice.signoff_environment()
    vdd = float(__import__("os").environ["SIGNOFF_VDD"])
    deck = spice.compose(Path(__file__).with_suffix(".sp"), header, netlist, {"vin": INPUT})
    spice.run(deck, run_dir, "tran_dc")
    data = waveform.read_wrdata(run_dir / "tran_dc.txt", ["v(clk)", "v(bs)", "v(ready)", "i(vdd)"])
    estimate, error_pct, current_ua = dc_figures(data, vdd)
    print(f"dc_estimate_v = {estimate:.6f}")
    print(f"dc_err_pct_fs = {error_pct:.4f}")
    print(f"i_active_ua = {current_ua:.3f}")


if __name__ == "__main__":
    main()
