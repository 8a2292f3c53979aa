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
FULL_SCALE = 0.5
BIAS_TOLERANCE = 0.02
CM_TOLERANCE = 0.020
CLOCKS_AFTER_READY = 2
READY_LIMIT = 10e-6
RUN_CLOCKS = 12               # clocks from PD falling, since 10 leave ss_hot unsettled
CM_SETTLED = 0.002            # largest move of a common mode over the last two clocks of a run
BIAS_SETTLED = 0.002          # and of the bias, as a fraction of its final value
BIAS = "@m.xdut.xbias.xib1.msky130_fd_pr__nfet_01v8_lvt[id]"
NODES = ["v(clk)", "v(ready)", "v(xdut.rst)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", BIAS,
         "i(vdd)"]
STAGES = (("x1", "v(xdut.x1p)", "v(xdut.x1n)"), ("x2", "v(xdut.x2p)", "v(xdut.x2n)"))


def cases(vdd):
    """PD falling just after CLK rising with a full-scale input, and two states of a long power-down.

    Each case is (PD falling, differential input, .ic lines). PD falling after the edge waits the longest for
    the first clock. PD falling just before the edge brings READY a clock sooner and the wake-up with it, at
    every corner; seq_bench holds that wake at RTL and gate level.
    """
    outputs = ["xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n"]
    grounds = ["xdut.vg1p", "xdut.vg1n", "xdut.vg2p", "xdut.vg2n"]
    return {
        "full_scale": (EDGE + 20e-9, FULL_SCALE, []),
        "long_high": (EDGE + 20e-9, 0.0, [f".ic v({node})={vdd}" for node in outputs]),
        "long_low": (EDGE + 20e-9, 0.0, [f".ic v({node})=0" for node in outputs + grounds]),
    }


def stop_time(t_pd):
    """End of a run, RUN_CLOCKS clocks after PD falling."""
    return t_pd + RUN_CLOCKS * TCLK


def ready_time(data, vdd):
    """First rise of READY through half the supply; READY must stay high from then to the end of the record."""
    return bitstream.held_rise(data["time"], data["v(ready)"], vdd / 2)


def wake_charge(data, t_pd, t_ready):
    """Charge drawn from VDD between PD falling and READY rising, in coulombs."""
    return -waveform.integral(data["time"], data["i(vdd)"], t_pd, t_ready)


def phase_ends(data, vdd, positive, negative):
    """A stage's output common mode at the two kinds of phase end, as [(instants, samples), (instants, samples)].

    The two kinds alternate and settle apart, so each is judged against its own final value.
    """
    common = (data[positive] + data[negative]) / 2
    instants, samples = bitstream.phase_end_samples(data["time"], data["v(clk)"], vdd / 2, common)
    return [(instants[kind::2], samples[kind::2]) for kind in (0, 1)]


def check_settled(data, vdd):
    """Raise ValueError unless the last two clocks move each common mode and the bias by less than allowed."""
    for stage, positive, negative in STAGES:
        for kind, (_, samples) in enumerate(phase_ends(data, vdd, positive, negative)):
            last = samples[-CLOCKS_AFTER_READY - 1:]
            if len(last) <= CLOCKS_AFTER_READY:
                raise ValueError(f"{stage}: the record holds too few phase ends")
            move = float(np.max(last) - np.min(last))
            if move >= CM_SETTLED:
                raise ValueError(f"{stage} common mode moved {move * 1e3:.2f} mV at phase end {kind} over the "
                                 "last two clocks: the record ends before it settles")
    time = data["time"]
    edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    if len(edges) <= CLOCKS_AFTER_READY:
        raise ValueError("the record holds too few clocks")
    bias = np.interp(edges[-CLOCKS_AFTER_READY - 1:], time, data[BIAS])
    final = abs(bias[-1])
    if final == 0 or np.max(bias) - np.min(bias) >= BIAS_SETTLED * final:
        raise ValueError("the bias moved over the last two clocks: the record ends before it settles")


def wake_time(data, vdd, t_pd):
    """Time from PD falling until the bias and both output common modes have settled, and until READY.

    The final values are those at the end of the record, which must have settled (check_settled) and must
    hold CLOCKS_AFTER_READY clocks after READY.
    """
    time = data["time"]
    t_ready = ready_time(data, vdd)
    clk_edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    if np.sum(clk_edges >= t_ready) <= CLOCKS_AFTER_READY:
        raise ValueError("record ends before the final values are taken")
    check_settled(data, vdd)

    bias = data[BIAS]
    bias_final = bias[-1]
    times = [settle.settle_time(time, bias, bias_final, BIAS_TOLERANCE * abs(bias_final), t_pd)]
    for _, positive, negative in STAGES:
        for instants, samples in phase_ends(data, vdd, positive, negative):
            times.append(settle.settle_time(instants, samples, samples[-1], CM_TOLERANCE, t_pd))
    return settle.worst(times), t_ready - t_pd


def release_error(data, vdd):
    """Largest distance of a stage's output common mode from its final value at the last phase end before RST falls."""
    time = data["time"]
    falls = bitstream.rising_crossings(time, -data["v(xdut.rst)"], -vdd / 2)
    if falls.size == 0:
        raise ValueError("RST never fell")
    errors = []
    for _, positive, negative in STAGES:
        for instants, samples in phase_ends(data, vdd, positive, negative):
            before = np.nonzero(instants <= falls[-1])[0]
            if before.size:
                errors.append((instants[before[-1]], abs(samples[before[-1]] - samples[-1])))
    if not errors:
        raise ValueError("no phase end before RST fell")
    latest = max(instant for instant, _ in errors)
    return max(error for instant, error in errors if instant == latest)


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
    release = []
    failed = []
    for name, (t_pd, level, initial) in cases(vdd).items():
        deck = spice.compose(Path(__file__).with_suffix(".sp"), header, netlist,
                             {"tpd": t_pd, "tstop": stop_time(t_pd), "vin": level}, initial)
        spice.run(deck, run_dir / name, "wake")
        data = waveform.read_wrdata(run_dir / name / "wake.txt", NODES)
        try:
            wake, ready = wake_time(data, vdd, t_pd)
            error_at_release = release_error(data, vdd)
        except ValueError as error:
            failed.append(f"{name}: {error}")
            continue
        charge = wake_charge(data, t_pd, t_pd + ready)
        results[name] = (wake, ready, charge)
        release.append(error_at_release)
        print(f"t_wake_{name}_us = {wake * 1e6:.3f}")
        print(f"t_ready_{name}_us = {ready * 1e6:.3f}")
        print(f"wake_charge_{name}_nc = {charge * 1e9:.4f}")
        print(f"cm_err_rst_{name}_mv = {error_at_release * 1e3:.2f}")

    # every case runs, so that one failure leaves the others' figures in the log
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    worst = worst_figures(results.values(), vdd)
    print(f"t_wake_us = {worst['t_wake_us']:.3f}")
    print(f"t_ready_us = {worst['t_ready_us']:.3f}")
    print(f"wake_charge_nc = {worst['wake_charge_nc']:.4f}")
    print(f"wake_energy_nj = {worst['wake_energy_nj']:.4f}")
    print(f"cm_err_rst_mv = {max(release) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
