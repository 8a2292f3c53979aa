"""Figures of the whole-circuit command benches from synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import tran_dc, tran_sine_post, wake
from modulators import first_order, second_order

VDD = 1.8
TCLK = 1 / 512e3
POINTS = 40


def clocked_record(bits, ready_clock=0, current=None):
    """CLK, BS and READY on a grid of POINTS a clock, with CLK high in the middle half of each clock.

    Bit k is held on BS through clock k, so the rising CLK edge of clock k samples it.
    """
    count = len(bits)
    time = np.arange(count * POINTS + 1) * TCLK / POINTS
    phase = (time / TCLK) % 1
    clock_index = np.minimum((time / TCLK).astype(int), count - 1)
    data = {
        "time": time,
        "v(clk)": np.where((phase >= 0.25) & (phase < 0.75), VDD, 0.0),
        "v(bs)": np.where(np.asarray(bits)[clock_index] > 0, VDD, 0.0),
        "v(ready)": np.where(clock_index >= ready_clock, VDD, 0.0),
    }
    data["i(vdd)"] = current(time) if current else np.full(time.size, -60e-6)
    return data


# tran_dc

def test_dc_estimate_of_known_density():
    bits = first_order(0.3 / tran_dc.REFERENCE, 300)
    estimate, error_pct, current_ua = tran_dc.dc_figures(clocked_record(bits, ready_clock=20), VDD)
    assert estimate == pytest.approx(0.3, abs=2e-3)
    assert error_pct < 0.4
    assert current_ua == pytest.approx(60.0, rel=1e-6)


def test_dc_error_sees_a_swapped_sign():
    bits = first_order(-0.3 / tran_dc.REFERENCE, 300)
    estimate, error_pct, _ = tran_dc.dc_figures(clocked_record(bits, ready_clock=20), VDD)
    assert estimate == pytest.approx(-0.3, abs=2e-3)
    assert error_pct == pytest.approx(120, abs=0.5)


def test_dc_current_averages_whole_clocks():
    # 40 uA with a 200 uA pulse over the first tenth of every clock (four grid steps): 60 uA on average
    def current(time):
        return -(40e-6 + np.where((time / TCLK) % 1 < 0.0875, 200e-6, 0.0))

    bits = first_order(0.48, 300)
    _, _, current_ua = tran_dc.dc_figures(clocked_record(bits, ready_clock=20, current=current), VDD)
    assert current_ua == pytest.approx(60.0, rel=0.02)


def test_dc_window_before_ready_fails():
    bits = first_order(0.48, 300)
    with pytest.raises(ValueError, match="READY"):
        tran_dc.dc_figures(clocked_record(bits, ready_clock=100), VDD)


def test_dc_short_record_fails():
    with pytest.raises(ValueError, match="clocks"):
        tran_dc.dc_figures(clocked_record(first_order(0.48, 200)), VDD)


# tran_sine

def sine_bits(amplitude, clocks):
    cycles = tran_sine_post.INPUT / tran_sine_post.CLOCK
    return second_order(amplitude * np.sin(2 * np.pi * cycles * np.arange(clocks)))


def test_sine_sndr_of_ideal_loop():
    # -3 dBFS of the 0.5 V full scale is 0.566 of the DAC level; an ideal second-order loop in a 16 kHz
    # band (OSR 16) gives about 45 dB there, and a record of this length reads a few dB either side
    amplitude = 0.354 / tran_sine_post.REFERENCE
    data = clocked_record(sine_bits(amplitude, 560), ready_clock=6)
    sndr, amplitude_fs, count = tran_sine_post.sine_figures(data, VDD)
    assert 38 < sndr < 55
    assert amplitude_fs == pytest.approx(0.354 / 0.5, rel=0.05)
    assert count == 560 - 6 - tran_sine_post.SKIPPED


def test_sine_amplitude_tracks_input():
    half = tran_sine_post.sine_figures(clocked_record(sine_bits(0.283, 560), ready_clock=6), VDD)[1]
    full = tran_sine_post.sine_figures(clocked_record(sine_bits(0.566, 560), ready_clock=6), VDD)[1]
    assert full / half == pytest.approx(2, rel=0.05)


def test_sine_without_ready_fails():
    data = clocked_record(sine_bits(0.5, 560), ready_clock=600)
    with pytest.raises(ValueError, match="READY"):
        tran_sine_post.sine_figures(data, VDD)


# wake

def wake_record(bias_tau, cm_tau, ready_time, t_pd, clocks=40):
    """Bias current and output common modes settling exponentially from PD falling."""
    time = np.linspace(0, clocks * TCLK, clocks * POINTS + 1)
    after = np.clip(time - t_pd, 0, None)
    phase = ((time - wake.TSTART) / TCLK) % 1
    data = {
        "time": time,
        "v(clk)": np.where(phase < 0.5, VDD, 0.0),
        "v(ready)": np.where(time >= ready_time, VDD, 0.0),
        wake.BIAS: 3e-6 * (1 - np.exp(-after / bias_tau)) * (time > t_pd),
    }
    common = 1.3 + 0.2 * np.exp(-after / cm_tau)
    for side in ("x1p", "x1n", "x2p", "x2n"):
        data[f"v(xdut.{side})"] = common
    return data


def test_wake_time_of_slow_bias():
    t_pd = wake.EDGE + 20e-9
    data = wake_record(bias_tau=1e-6, cm_tau=0.2e-6, ready_time=12e-6, t_pd=t_pd)
    settled, ready = wake.wake_time(data, VDD, t_pd)
    assert settled == pytest.approx(1e-6 * np.log(50), rel=0.02)
    assert ready == pytest.approx(12e-6 - t_pd, abs=TCLK / POINTS)


def test_wake_time_of_slow_common_mode():
    # the common mode is sampled at clock edges, so its settling time is known to about a clock
    t_pd = wake.EDGE + 20e-9
    data = wake_record(bias_tau=0.1e-6, cm_tau=2e-6, ready_time=12e-6, t_pd=t_pd)
    settled, _ = wake.wake_time(data, VDD, t_pd)
    assert settled == pytest.approx(2e-6 * np.log(10), abs=TCLK)
    assert settled > 3e-6


def test_wake_without_ready_fails():
    t_pd = wake.EDGE + 20e-9
    with pytest.raises(ValueError, match="READY"):
        wake.wake_time(wake_record(1e-6, 1e-6, ready_time=1, t_pd=t_pd), VDD, t_pd)


def test_wake_record_too_short_fails():
    t_pd = wake.EDGE + 20e-9
    with pytest.raises(ValueError, match="record"):
        wake.wake_time(wake_record(1e-6, 1e-6, ready_time=70e-6, t_pd=t_pd), VDD, t_pd)
