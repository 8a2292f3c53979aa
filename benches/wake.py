#!/usr/bin/env python3
"""Wake-up time from PD falling, worst of the power-down cases."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spice
from measure import bitstream, settle, waveform

TCLK = 1.953125e-6
TSTART = 0.1e-6
EDGE = TCLK + TSTART          # the second CLK rising edge
BIAS_TOLERANCE = 0.02
CM_TOLERANCE = 0.020
CLOCKS_AFTER_READY = 20
BIAS = "@m.xdut.xbias.xib1.msky130_fd_pr__nfet_01v8_lvt[id]"
NODES = ["v(clk)", "v(ready)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", BIAS]


def cases(vdd):
    """PD falling just before and just after CLK rising, and two states of a long power-down."""
    outputs = ["xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n"]
    grounds = ["xdut.vg1p", "xdut.vg1n", "xdut.vg2p", "xdut.vg2n"]
    return {
        "before_clk": (EDGE - 20e-9, []),
        "after_clk": (EDGE + 20e-9, []),
        "long_high": (EDGE + 20e-9, [f".ic v({node})={vdd}" for node in outputs]),
        "long_low": (EDGE + 20e-9, [f".ic v({node})=0" for node in outputs + grounds]),
    }


def clock_samples(time, clk, threshold, value):
    """value 5 ns before every CLK edge, where the phases have settled."""
    rising = bitstream.rising_crossings(time, clk, threshold)
    falling = bitstream.rising_crossings(time, -clk, -threshold)
    instants = np.sort(np.concatenate([rising, falling])) - 5e-9
    instants = instants[instants > time[0]]
    return instants, np.interp(instants, time, value)


def wake_time(data, vdd, t_pd):
    """Time from PD falling until the bias and both output common modes have settled."""
    time = data["time"]
    ready_edges = bitstream.rising_crossings(time, data["v(ready)"], vdd / 2)
    if len(ready_edges) == 0:
        raise ValueError("READY never rose")
    clk_edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    after_ready = clk_edges[clk_edges >= ready_edges[0]]
    if len(after_ready) <= CLOCKS_AFTER_READY:
        raise ValueError("record ends before the final values are taken")
    t_final = after_ready[CLOCKS_AFTER_READY] - 5e-9
    inside = time <= t_final

    bias = data[BIAS]
    bias_final = np.interp(t_final, time, bias)
    bias_tolerance = BIAS_TOLERANCE * abs(bias_final)
    times = [settle.settle_time(time[inside], bias[inside], bias_final, bias_tolerance, t_pd)]

    for positive, negative in (("v(xdut.x1p)", "v(xdut.x1n)"), ("v(xdut.x2p)", "v(xdut.x2n)")):
        common = (data[positive] + data[negative]) / 2
        instants, samples = clock_samples(time, data["v(clk)"], vdd / 2, common)
        keep = instants <= t_final
        final = samples[keep][-1]
        times.append(settle.settle_time(instants[keep], samples[keep], final, CM_TOLERANCE, t_pd))
    return settle.worst(times), ready_edges[0] - t_pd


def main():
    header, netlist, run_dir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    for name, (t_pd, initial) in cases(vdd).items():
        deck = spice.compose(Path(__file__).with_suffix(".sp"), header, netlist,
                             {"tpd": t_pd}, initial)
        spice.run(deck, run_dir / name, "wake")
        data = waveform.read_wrdata(run_dir / name / "wake.txt", NODES)
        results[name] = wake_time(data, vdd, t_pd)
        print(f"t_wake_{name}_us = {results[name][0] * 1e6:.3f}")
        print(f"t_ready_{name}_us = {results[name][1] * 1e6:.3f}")
    print(f"t_wake_us = {settle.worst([wake for wake, _ in results.values()]) * 1e6:.3f}")


if __name__ == "__main__":
    main()
