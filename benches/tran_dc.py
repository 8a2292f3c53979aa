#!/usr/bin/env python3
"""Transistor DC conversion: 256-clock sinc2 mean and active supply current."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spice
from measure import bitstream, decimate, waveform

FULL_SCALE = 0.5
REFERENCE = 1.2125 - 0.5875
INPUT = 0.3
WINDOW = 256


def dc_figures(data, vdd):
    """The sinc2 estimate of the input, its error in % of full scale, and the supply current in uA.

    Both come from the last WINDOW clocks, which must all lie after READY rose.
    """
    time = data["time"]
    bits = bitstream.sample_bits(time, data["v(clk)"], data["v(bs)"], vdd / 2)
    edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    if len(bits) <= WINDOW:
        raise ValueError(f"{len(bits)} clocks in the record, more than {WINDOW} needed")
    start, stop = edges[-WINDOW - 1], edges[-1]
    if np.interp(start, time, data["v(ready)"]) < vdd / 2:
        raise ValueError("READY is low inside the averaging window")
    estimate = decimate.sinc2_mean(bits, WINDOW) * REFERENCE
    error_pct = abs(estimate - INPUT) / FULL_SCALE * 100

    current_ua = abs(mean_between(time, data["i(vdd)"], start, stop)) * 1e6
    return estimate, error_pct, current_ua


def mean_between(time, value, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def main():
    header, netlist, run_dir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = spice.compose(Path(__file__).with_suffix(".sp"), header, netlist, {"vin": INPUT})
    spice.run(deck, run_dir, "tran_dc")
    data = waveform.read_wrdata(run_dir / "tran_dc.txt", ["v(clk)", "v(bs)", "v(ready)", "i(vdd)"])
    estimate, error_pct, current_ua = dc_figures(data, vdd)
    print(f"dc_estimate_v = {estimate:.6f}")
    print(f"dc_err_pct_fs = {error_pct:.4f}")
    print(f"i_active_ua = {current_ua:.3f}")


if __name__ == "__main__":
    main()
