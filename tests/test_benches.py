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


def test_dc_with_ready_falling_inside_the_window_fails():
    data = clocked_record(first_order(0.3 / tran_dc.REFERENCE, 300), ready_clock=20)
    data["v(ready)"] = np.where(data["time"] >= 200 * TCLK, 0.0, data["v(ready)"])
    with pytest.raises(ValueError, match="READY fell"):
        tran_dc.dc_figures(data, VDD)


def test_dc_short_record_fails():
    with pytest.raises(ValueError, match="clocks"):
        tran_dc.dc_figures(clocked_record(first_order(0.48, 200)), VDD)


def with_states(data, peaks):
    """Integrator outputs alternating about 1.3 V clock by clock, each side with its own peak."""
    clock_index = np.floor(data["time"] / TCLK).astype(int)
    sign = np.where(clock_index % 2 == 0, 1.0, -1.0)
    for name, peak in peaks.items():
        data[f"v(xdut.{name})"] = 1.3 + peak * sign
    return data


def test_swings_of_each_side():
    # unequal sides in both orders, so a swapped or averaged side shows
    peaks = {"x1p": 0.05, "x1n": 0.03, "x2p": 0.02, "x2n": 0.08}
    data = with_states(clocked_record(first_order(0.48, 300), ready_clock=20), peaks)
    found = tran_dc.swings(data, VDD)
    for name, peak in peaks.items():
        assert found[name] == pytest.approx(peak, abs=1e-6)


def test_swings_about_a_common_mode_offset():
    data = with_states(clocked_record(first_order(0.48, 300), ready_clock=20),
                       {"x1p": 0.06, "x1n": -0.06, "x2p": 0.01, "x2n": -0.01})
    data["v(xdut.x1n)"] = data["v(xdut.x1n)"] - 0.2
    found = tran_dc.swings(data, VDD)
    assert found["x1p"] == pytest.approx(0.16, abs=1e-3)
    assert found["x1n"] == pytest.approx(0.16, abs=1e-3)
    assert found["x2p"] == pytest.approx(0.01, abs=1e-3)


def test_swings_without_a_state_fail():
    data = with_states(clocked_record(first_order(0.48, 300), ready_clock=20),
                       {"x1p": 0.05, "x1n": 0.05, "x2p": 0.05})
    with pytest.raises(KeyError):
        tran_dc.swings(data, VDD)


def test_noise_of_the_ideal_loop_is_its_own_reference():
    bits = second_order(np.full(300, tran_dc.INPUT / tran_dc.REFERENCE))
    record, reference = tran_dc.noise_figures(clocked_record(bits, ready_clock=20), VDD)
    assert record == pytest.approx(reference, abs=1e-9)
    assert -70 < record < -40


def test_noise_of_a_first_order_loop_is_higher():
    bits = first_order(tran_dc.INPUT / tran_dc.REFERENCE, 300)
    record, reference = tran_dc.noise_figures(clocked_record(bits, ready_clock=20), VDD)
    assert record - reference > 3


def test_noise_leaves_out_the_dc_error():
    # the record converts 0.31 V and -0.3 V where the bench fed +0.3 V: its own mean is taken out
    for level in (0.31, -0.3):
        bits = second_order(np.full(300, level / tran_dc.REFERENCE))
        record, reference = tran_dc.noise_figures(clocked_record(bits, ready_clock=20), VDD)
        assert abs(record - reference) < 1.5


def test_noise_of_a_known_ripple():
    # a sinc3 estimate of 16 clocks leaves a 64-clock square wave of +-1 as a ripple of known power
    bits = np.tile(np.repeat([1, -1], 32), 8)
    boxcar = np.ones(16) / 16
    estimate = np.convolve(np.convolve(np.convolve(bits.astype(float), boxcar), boxcar), boxcar)[45:-45]
    expected = 10 * np.log10(np.mean((estimate - estimate.mean()) ** 2))
    assert tran_dc.running_noise_db(bits) == pytest.approx(expected, abs=0.01)
    assert tran_dc.running_noise_db(0.5 * bits) == pytest.approx(expected - 6.02, abs=0.01)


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


def test_sine_with_ready_falling_again_fails():
    data = clocked_record(sine_bits(0.5, 560), ready_clock=6)
    data["v(ready)"] = np.where(data["time"] >= 400 * TCLK, 0.0, data["v(ready)"])
    with pytest.raises(ValueError, match="READY fell"):
        tran_sine_post.sine_figures(data, VDD)


# wake

def wake_record(bias_tau, cm_tau, ready_time, t_pd, clocks=40, rst_time=None):
    """Bias current and output common modes settling exponentially from PD falling; RST falls a clock before READY."""
    time = np.linspace(0, clocks * TCLK, clocks * POINTS + 1)
    after = np.clip(time - t_pd, 0, None)
    phase = ((time - wake.TSTART) / TCLK) % 1
    rst_time = ready_time - TCLK if rst_time is None else rst_time
    data = {
        "time": time,
        "v(clk)": np.where(phase < 0.5, VDD, 0.0),
        "v(ready)": np.where(time >= ready_time, VDD, 0.0),
        "v(xdut.rst)": np.where(time >= rst_time, 0.0, VDD),
        wake.BIAS: 3e-6 * (1 - np.exp(-after / bias_tau)) * (time > t_pd),
    }
    common = 1.3 + 0.2 * np.exp(-after / cm_tau)
    for side in ("x1p", "x1n", "x2p", "x2n"):
        data[f"v(xdut.{side})"] = common
    return data


def with_common_mode(data, common):
    """The same record with every output at the given common mode."""
    for side in ("x1p", "x1n", "x2p", "x2n"):
        data[f"v(xdut.{side})"] = common
    return data


def geometric_tail(data, t_pd, error, ratio, offsets=(0.0, 0.0)):
    """A common mode whose error shrinks by ratio each clock from PD falling, stepping a quarter clock later.

    offsets are added in the high and in the low half of each clock, as the two kinds of phase end settle apart.
    """
    time = data["time"]
    clocks = np.floor(np.clip(time - t_pd - TCLK / 4, 0, None) / TCLK)
    high = data["v(clk)"] > VDD / 2
    return 1.3 + error * ratio ** clocks + np.where(high, offsets[0], offsets[1])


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


def test_wake_time_of_a_geometric_tail_past_10_us():
    # 0.15 V shrinking by 0.7 a clock, the CMFB's own ratio, is inside 20 mV after 6 clocks, 11.7 us; with READY
    # at 9.75 us, final values taken two clocks after READY would read it settled within 10 us
    t_pd = wake.EDGE + 20e-9
    data = wake_record(0.1e-6, 0.1e-6, ready_time=t_pd + 9.75e-6, t_pd=t_pd, clocks=40)
    data = with_common_mode(data, geometric_tail(data, t_pd, 0.15, 0.7))
    settled, _ = wake.wake_time(data, VDD, t_pd)
    assert settled > 10e-6
    assert settled == pytest.approx(6 * TCLK, abs=TCLK)


def test_wake_time_of_a_tail_still_moving_at_the_end_fails():
    # the same tail cut at the run's length moves 2.8 mV over its last two clocks
    t_pd = wake.EDGE + 20e-9
    clocks = int(np.ceil(wake.stop_time(t_pd) / TCLK))
    data = wake_record(0.1e-6, 0.1e-6, ready_time=12e-6, t_pd=t_pd, clocks=clocks)
    data = with_common_mode(data, geometric_tail(data, t_pd, 0.4, 0.7))
    with pytest.raises(ValueError, match="settles"):
        wake.wake_time(data, VDD, t_pd)


def test_wake_time_of_a_bias_still_moving_at_the_end_fails():
    t_pd = wake.EDGE + 20e-9
    data = wake_record(bias_tau=20e-6, cm_tau=0.1e-6, ready_time=12e-6, t_pd=t_pd)
    with pytest.raises(ValueError, match="bias"):
        wake.wake_time(data, VDD, t_pd)


def test_wake_time_judges_each_phase_end_against_its_own_final_value():
    # the two kinds of phase end settle 30 mV apart; each is inside 20 mV of its own final value after 9 clocks
    t_pd = wake.EDGE + 20e-9
    data = wake_record(0.1e-6, 0.1e-6, ready_time=12e-6, t_pd=t_pd)
    for offsets in ((0.015, -0.015), (-0.015, 0.015)):
        data = with_common_mode(data, geometric_tail(data, t_pd, 0.4, 0.7, offsets))
        settled, _ = wake.wake_time(data, VDD, t_pd)
        assert settled == pytest.approx(9 * TCLK, abs=TCLK)


def test_wake_without_ready_fails():
    t_pd = wake.EDGE + 20e-9
    with pytest.raises(ValueError, match="READY"):
        wake.wake_time(wake_record(1e-6, 1e-6, ready_time=1, t_pd=t_pd), VDD, t_pd)


def test_wake_with_ready_falling_again_fails():
    t_pd = wake.EDGE + 20e-9
    data = wake_record(0.1e-6, 0.1e-6, ready_time=12e-6, t_pd=t_pd)
    data["v(ready)"] = np.where(data["time"] >= 60e-6, 0.0, data["v(ready)"])
    with pytest.raises(ValueError, match="READY fell"):
        wake.wake_time(data, VDD, t_pd)


def test_wake_record_too_short_fails():
    t_pd = wake.EDGE + 20e-9
    with pytest.raises(ValueError, match="record"):
        # READY rises with fewer than CLOCKS_AFTER_READY clocks left in the 40-clock record
        ready_time = (40 - wake.CLOCKS_AFTER_READY + 0.5) * TCLK
        wake.wake_time(wake_record(1e-6, 1e-6, ready_time=ready_time, t_pd=t_pd), VDD, t_pd)


def test_wake_record_to_the_stop_time_holds_the_latest_ready():
    # a run ends at stop_time, which must leave CLOCKS_AFTER_READY clocks after READY at its 10 us limit
    t_pd = wake.EDGE + 20e-9
    clocks = int(np.ceil(wake.stop_time(t_pd) / TCLK))
    data = wake_record(0.1e-6, 0.1e-6, ready_time=t_pd + wake.READY_LIMIT, t_pd=t_pd, clocks=clocks)
    inside = data["time"] <= wake.stop_time(t_pd)
    data = {name: values[inside] for name, values in data.items()}
    _, ready = wake.wake_time(data, VDD, t_pd)
    assert ready == pytest.approx(wake.READY_LIMIT, abs=TCLK / POINTS)
    late = wake_record(0.1e-6, 0.1e-6, ready_time=wake.stop_time(t_pd) - TCLK, t_pd=t_pd, clocks=clocks)
    late = {name: values[inside] for name, values in late.items()}
    with pytest.raises(ValueError, match="record"):
        wake.wake_time(late, VDD, t_pd)


def test_release_error_of_a_known_tail():
    # RST falls 5 clocks after PD falling: the phase end before it is 0.4 * 0.7^4 from the final value
    t_pd = wake.EDGE + 20e-9
    data = wake_record(0.1e-6, 0.1e-6, ready_time=12e-6, t_pd=t_pd, rst_time=t_pd + 5 * TCLK - 10e-9)
    data = with_common_mode(data, geometric_tail(data, t_pd, 0.4, 0.7))
    assert wake.release_error(data, VDD) == pytest.approx(0.4 * 0.7 ** 4, rel=0.01)
    below = with_common_mode(dict(data), 2.6 - data["v(xdut.x1p)"])
    assert wake.release_error(below, VDD) == pytest.approx(0.4 * 0.7 ** 4, rel=0.01)


def test_release_error_without_rst_falling_fails():
    t_pd = wake.EDGE + 20e-9
    data = wake_record(0.1e-6, 0.1e-6, ready_time=12e-6, t_pd=t_pd)
    data["v(xdut.rst)"] = np.full(data["time"].shape, VDD)
    with pytest.raises(ValueError, match="RST"):
        wake.release_error(data, VDD)


def with_supply(data, t_pd, t_ready, before, during, after):
    """Supply current from VDD (negative, as ngspice gives it), in three steps just outside PD falling and READY.

    The steps lie two grid points outside the bounds, so that the interpolated ends carry the current between.
    """
    time = data["time"]
    margin = 2 * TCLK / POINTS
    current = np.where(time < t_pd - margin, before, np.where(time <= t_ready + margin, during, after))
    data["i(vdd)"] = -current
    return data


def test_wake_charge_counts_pd_falling_to_ready():
    t_pd = wake.EDGE + 20e-9
    t_ready = 12e-6
    data = with_supply(wake_record(1e-6, 1e-6, t_ready, t_pd), t_pd, t_ready, 1e-3, 80e-6, 2e-3)
    charge = wake.wake_charge(data, t_pd, t_ready)
    assert charge == pytest.approx(80e-6 * (t_ready - t_pd), rel=0.01)


def test_wake_charge_of_a_pulse():
    # 60 uA with a 300 uA step over one clock: the step adds 300 uA times a clock
    t_pd = wake.EDGE + 20e-9
    t_ready = 12e-6
    data = with_supply(wake_record(1e-6, 1e-6, t_ready, t_pd), t_pd, t_ready, 0.0, 60e-6, 0.0)
    step = (data["time"] > 5e-6) & (data["time"] <= 5e-6 + TCLK)
    data["i(vdd)"] = data["i(vdd)"] - 300e-6 * step
    charge = wake.wake_charge(data, t_pd, t_ready)
    assert charge == pytest.approx(60e-6 * (t_ready - t_pd) + 300e-6 * TCLK, rel=0.01)


def test_wake_charge_outside_the_record_fails():
    t_pd = wake.EDGE + 20e-9
    data = with_supply(wake_record(1e-6, 1e-6, 12e-6, t_pd), t_pd, 12e-6, 0.0, 60e-6, 0.0)
    with pytest.raises(ValueError, match="record"):
        wake.wake_charge(data, t_pd, 90e-6)


def test_wake_worst_of_unequal_cases_in_both_orders():
    early = (1.5e-6, 9.75e-6, 1.0e-9)
    late = (2.5e-6, 9.9e-6, 3.0e-9)
    for results in ([early, late], [late, early]):
        worst = wake.worst_figures(results, VDD)
        assert worst["t_wake_us"] == pytest.approx(2.5)
        assert worst["t_ready_us"] == pytest.approx(9.9)
        assert worst["wake_charge_nc"] == pytest.approx(3.0)
        assert worst["wake_energy_nj"] == pytest.approx(3.0 * VDD)


def test_wake_worst_without_cases_fails():
    with pytest.raises(ValueError, match="cases"):
        wake.worst_figures([], VDD)


def test_wake_cases_hold_a_full_scale_input():
    chosen = wake.cases(VDD)
    assert max(level for _, level, _ in chosen.values()) == pytest.approx(wake.FULL_SCALE)
    assert all(t_pd > wake.EDGE for t_pd, _, _ in chosen.values())
