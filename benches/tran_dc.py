#!/usr/bin/env python3
"""Transistor DC conversion: 256-clock sinc2 mean, integrator swings, noise and active supply current."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model_blocks, spice
from measure import bitstream, decimate, loop, waveform
from model import figures, parameters

FULL_SCALE = 0.5
REFERENCE = 1.2125 - 0.5875
INPUT = 0.3
TCLK = 1.953125e-6
COMMON_MODE = 0.9
WINDOW = 256
DECISION_RESOLUTION = 30e-3   # the comparator's offset budget (offset_comp): a decision against more is wrong
NOISE_RATIO = 16
STATES = ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
COMPARATOR = ["v(xdut.sp)", "v(xdut.sn)", "v(xdut.strobe)", "v(xdut.d)"]
GROUNDS = ["v(xdut.vg1p)", "v(xdut.vg1n)"]
VECTORS = ["v(clk)", "v(bs)", "v(ready)", "i(vdd)"] + STATES + COMPARATOR + GROUNDS


def window_edges(data, vdd):
    """The CLK rising edges that bound the last WINDOW clocks, after READY rose; READY must not fall again."""
    time = data["time"]
    edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    if len(edges) <= WINDOW:
        raise ValueError(f"{len(edges)} clocks in the record, more than {WINDOW} needed")
    start, stop = edges[-WINDOW - 1], edges[-1]
    if bitstream.held_rise(time, data["v(ready)"], vdd / 2) > start:
        raise ValueError("READY is low inside the averaging window")
    return start, stop


def window_bits(data, vdd):
    """The last WINDOW bits, sampled on CLK rising."""
    bits = bitstream.sample_bits(data["time"], data["v(clk)"], data["v(bs)"], vdd / 2)
    window_edges(data, vdd)
    return bits[-WINDOW:]


def dc_figures(data, vdd, level=INPUT):
    """The sinc2 estimate of the input, its error in % of full scale, and the supply current in uA."""
    start, stop = window_edges(data, vdd)
    estimate = decimate.sinc2_mean(window_bits(data, vdd), WINDOW) * REFERENCE
    error_pct = abs(estimate - level) / FULL_SCALE * 100
    current_ua = abs(mean_between(data["time"], data["i(vdd)"], start, stop)) * 1e6
    return estimate, error_pct, current_ua


def mean_between(time, value, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    return waveform.integral(time, value, start, stop) / (stop - start)


def swings(data, vdd):
    """Peak excursion of each integrator output about its mean common mode, at the phase ends.

    Returns {"x1p": volts, "x1n": ..., "x2p": ..., "x2n": ...} over the averaging window.
    """
    start, stop = window_edges(data, vdd)
    result = {}
    for stage in ("x1", "x2"):
        sides = {}
        for side in ("p", "n"):
            instants, samples = bitstream.phase_end_samples(
                data["time"], data["v(clk)"], vdd / 2, data[f"v(xdut.{stage}{side})"])
            inside = (instants >= start) & (instants <= stop)
            if inside.sum() < WINDOW:
                raise ValueError(f"{stage}{side}: {inside.sum()} phase ends in the window")
            sides[side] = samples[inside]
        common = np.mean((sides["p"] + sides["n"]) / 2)
        for side, samples in sides.items():
            result[f"{stage}{side}"] = float(np.max(np.abs(samples - common)))
    return result


def running_noise_db(bits):
    """RMS of a running sinc3 estimate (decimation ratio NOISE_RATIO, a 16 kHz band) about its own mean, in dB of
    the DAC level.

    The mean is taken out so that the DC error, which main_dc holds, is not counted as noise.
    """
    boxcar = np.ones(NOISE_RATIO) / NOISE_RATIO
    response = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    estimate = np.convolve(np.asarray(bits, dtype=float), response, mode="valid")
    if estimate.size < NOISE_RATIO:
        raise ValueError(f"{len(bits)} bits are too few for the noise figure")
    return float(10 * np.log10(np.mean((estimate - np.mean(estimate)) ** 2) + 1e-30))


def noise_figures(data, vdd, level=INPUT):
    """Running in-band noise of the record and of an ideal second-order loop fed the same input, in dB."""
    bits = bitstream.sample_bits(data["time"], data["v(clk)"], data["v(bs)"], vdd / 2)
    window_edges(data, vdd)
    normalised = level / REFERENCE
    ideal = loop.second_order(np.full(len(bits), normalised))
    record = running_noise_db(bits[-WINDOW:])
    reference = running_noise_db(ideal[-WINDOW:])
    return record, reference


def print_decision_figures(data, vdd):
    """Print the counts of decision_figures."""
    decisions, wrong, flipped = decision_figures(data, vdd)
    print(f"decisions = {decisions}")
    print(f"decisions_wrong = {wrong}")
    print(f"decisions_flipped = {flipped}")


def decision_figures(data, vdd):
    """Comparator decisions against its input from READY to the end, and held decisions that changed."""
    time = data["time"]
    after = time >= bitstream.held_rise(time, data["v(ready)"], vdd / 2)
    return bitstream.decision_errors(time[after], data["v(xdut.strobe)"][after], data["v(xdut.d)"][after],
                                     (data["v(xdut.sp)"] - data["v(xdut.sn)"])[after], vdd / 2,
                                     DECISION_RESOLUTION)


def loop_offset(data, vdd):
    """Mean difference of int1's virtual grounds at the end of phase 2 in the window, OTA 1's offset in the loop."""
    start, stop = window_edges(data, vdd)
    time = data["time"]
    ends = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2) - 5e-9
    ends = ends[(ends > start) & (ends <= stop)]
    difference = data["v(xdut.vg1p)"] - data["v(xdut.vg1n)"]
    return float(np.mean(np.interp(ends, time, difference)))


def loop_clocks(data, vdd):
    """Clocks that the loop ran: from the one before READY rose, when RST fell, to the end of the record."""
    time = data["time"]
    ready = bitstream.held_rise(time, data["v(ready)"], vdd / 2)
    edges = bitstream.rising_crossings(time, data["v(clk)"], vdd / 2)
    return int(np.sum(edges >= ready - TCLK / 2)) + 1


def model_agreement(modulator, level, clocks, estimate):
    """The model's noiseless sinc2 estimate for the same input and clocks, and its distance in % of full scale."""
    model = figures.dc_estimate(modulator, level, clocks, WINDOW)
    return model, abs(model - estimate) / FULL_SCALE * 100


def main():
    header, netlist, run_dir = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = float(os.environ.get("SIGNOFF_VIN", INPUT))
    common_mode = float(os.environ.get("SIGNOFF_VCM", COMMON_MODE))
    deck = spice.compose(Path(__file__).with_suffix(".sp"), header, netlist, {"vin": level, "vcm": common_mode})
    spice.run(deck, run_dir, "tran_dc")
    data = waveform.read_wrdata(run_dir / "tran_dc.txt", VECTORS)

    estimate, error_pct, current_ua = dc_figures(data, vdd, level)
    print(f"dc_estimate_v = {estimate:.6f}")
    print(f"dc_err_pct_fs = {error_pct:.4f}")
    print(f"i_active_ua = {current_ua:.3f}")

    peaks = swings(data, vdd)
    for name, value in peaks.items():
        print(f"{name}_swing_v = {value:.4f}")
    print(f"x1_swing_v = {max(peaks['x1p'], peaks['x1n']):.4f}")
    print(f"x2_swing_v = {max(peaks['x2p'], peaks['x2n']):.4f}")

    print_decision_figures(data, vdd)

    record, reference = noise_figures(data, vdd, level)
    print(f"noise_db = {record:.2f}")
    print(f"noise_ideal_db = {reference:.2f}")
    print(f"noise_excess_db = {record - reference:.2f}")

    # The block benches draw their own mismatch, so a sample's OTA 1 offset is taken from its own record.
    blocks = model_blocks.parameters(header, netlist, run_dir / "model", float(os.environ["SIGNOFF_TEMP"]))
    in_loop = loop_offset(data, vdd)
    print(f"ota1_offset_blocks_mv = {blocks['integrator1']['offset'] * 1e3:.4f}")
    print(f"ota1_offset_loop_mv = {in_loop * 1e3:.4f}")
    if os.environ.get("SIGNOFF_SEED"):
        blocks["integrator1"]["offset"] = in_loop
    path = run_dir / "model_parameters.json"
    parameters.save(path, blocks)
    model, agreement = model_agreement(parameters.load(path), level, loop_clocks(data, vdd), estimate)
    print(f"dc_model_v = {model:.6f}")
    print(f"dc_agree_pct_fs = {agreement:.4f}")


if __name__ == "__main__":
    main()
