#!/usr/bin/env python3
"""Wake-up time, READY time and wake charge from PD falling, worst of the power-down cases."""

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
CLOCKS_AFTER_READY = 2
READY_LIMIT = 10e-6
BIAS = "@m.xdut.xbias.xib1.msky130_fd_pr__nfet_01v8_lvt[id]"
NODES = ["v(clk)", "v(ready)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", BIAS, "i(vdd)"]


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


def stop_time(t_pd):
    """End of a run: the final values are taken CLOCKS_AFTER_READY clocks after the latest READY allowed."""
    return t_pd + READY_LIMIT + (CLOCKS_AFTER_READY + 1.5) * TCLK


def ready_time(data, vdd):
    """First rise of READY through half the supply."""
    ready_edges = bitstream.rising_crossings(data["time"], data["v(ready)"], vdd / 2)
    if len(ready_edges) == 0:
        raise ValueError("READY never rose")
    return ready_edges[0]


def wake_charge(data, t_pd, t_ready):
    """Charge drawn from VDD between PD falling and READY rising, in coulombs."""
    return -waveform.integral(data["time"], data["i(vdd)"], t_pd, t_ready)


def wake_time(data, vdd, t_pd):
    """Time from PD falling until the bias and both output common modes have settled, and until READY."""
    time = data["time"]
    t_ready = ready_time(data, vdd)
    clk_edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    after_ready = clk_edges[clk_edges >= t_ready]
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
        instants, samples = bitstream.phase_end_samples(time, data["v(clk)"], vdd / 2, common)
        keep = instants <= t_final
        final = samples[keep][-1]
        times.append(settle.settle_time(instants[keep], samples[keep], final, CM_TOLERANCE, t_pd))
    return settle.worst(times), t_ready - t_pd


def worst_figures(results, vdd):
    """Worst wake time, READY time and wake charge over the cases, each given as (wake, ready, charge)."""
    results = list(results)
    if not results:
        raise ValueError("no wake-up cases")
    wakes, readies, charges = zip(*results)
    charge = max(charges)
    return {
        "t_wake_us": settle.worst(wakes) * 1e6,
        "t_ready_us": settle.worst(readies) * 1e6,
        "wake_charge_nc": charge * 1e9,
        "wake_energy_nj": charge * vdd * 1e9,
    }


def main():
    header, netlist, run_dir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    for name, (t_pd, initial) in cases(vdd).items():
        deck = spice.compose(Path(__file__).with_suffix(".sp"), header, netlist,
                             {"tpd": t_pd, "tstop": stop_time(t_pd)}, initial)
        spice.run(deck, run_dir / name, "wake")
        data = waveform.read_wrdata(run_dir / name / "wake.txt", NODES)
        wake, ready = wake_time(data, vdd, t_pd)
        charge = wake_charge(data, t_pd, t_pd + ready)
        results[name] = (wake, ready, charge)
        print(f"t_wake_{name}_us = {wake * 1e6:.3f}")
        print(f"t_ready_{name}_us = {ready * 1e6:.3f}")
        print(f"wake_charge_{name}_nc = {charge * 1e9:.4f}")

    worst = worst_figures(results.values(), vdd)
    print(f"t_wake_us = {worst['t_wake_us']:.3f}")
    print(f"t_ready_us = {worst['t_ready_us']:.3f}")
    print(f"wake_charge_nc = {worst['wake_charge_nc']:.4f}")
    print(f"wake_energy_nj = {worst['wake_energy_nj']:.4f}")


if __name__ == "__main__":
    main()
