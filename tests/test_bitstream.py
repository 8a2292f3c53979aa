import numpy as np
import pytest

from measure.bitstream import held_rise, sample_bits

PERIOD = 1953.125e-9
PATTERN = np.array([1, 1, -1, 1, -1, -1, -1, 1, 1, -1, 1, -1])


def waveforms():
    """CLK rises at every whole period; BS changes a quarter period after each rising edge."""
    time = np.linspace(0, PERIOD * len(PATTERN), 24001)
    phase = (time / PERIOD) % 1.0
    edge = 2e-9 / PERIOD
    clk = 1.8 * np.clip(np.minimum(phase / edge, (0.5 - phase) / edge + 1), 0, 1)
    clk[time < 0.75 * PERIOD] = 0.0
    index = np.clip(np.floor(time / PERIOD - 0.25).astype(int), 0, len(PATTERN) - 1)
    bs = np.where(PATTERN[index] > 0, 1.8, 0.0)
    return time, clk, bs


def test_rising_edges():
    time, clk, bs = waveforms()
    bits = sample_bits(time, clk, bs, 0.9)
    np.testing.assert_array_equal(bits, PATTERN[: len(PATTERN) - 1])


def test_first_skips_clocks():
    time, clk, bs = waveforms()
    bits = sample_bits(time, clk, bs, 0.9, first=3)
    np.testing.assert_array_equal(bits, PATTERN[3 : len(PATTERN) - 1])


def test_falling_edges_differ():
    time, clk, bs = waveforms()
    rising = sample_bits(time, clk, bs, 0.9)
    falling = sample_bits(time, 1.8 - clk, bs, 0.9)
    np.testing.assert_array_equal(falling, PATTERN[1:])
    assert not np.array_equal(falling[: len(rising)], rising)


def test_no_edges_raise():
    time, clk, bs = waveforms()
    with pytest.raises(ValueError):
        sample_bits(time, np.zeros_like(clk), bs, 0.9)


def test_time_not_monotonic_raises():
    time, clk, bs = waveforms()
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError):
        sample_bits(time, clk, bs, 0.9)


def ready_ramp(fall=None):
    """READY rising from 0 to 1.8 V between 3 and 4 us, falling back at fall if given."""
    time = np.linspace(0, 10e-6, 1001)
    ready = np.clip((time - 3e-6) / 1e-6, 0, 1) * 1.8
    if fall is not None:
        ready[time >= fall] = 0.0
    return time, ready


def test_held_rise_at_half_the_ramp():
    time, ready = ready_ramp()
    assert held_rise(time, ready, 0.9) == pytest.approx(3.5e-6, abs=1e-12)
    assert held_rise(time, ready, 0.45) == pytest.approx(3.25e-6, abs=1e-12)


def test_held_rise_fails_when_the_signal_falls_again():
    time, ready = ready_ramp(fall=7e-6)
    with pytest.raises(ValueError, match="fell at 6.99"):
        held_rise(time, ready, 0.9)


def test_held_rise_fails_when_the_signal_never_rises():
    time, ready = ready_ramp()
    with pytest.raises(ValueError, match="never rose"):
        held_rise(time, 1.8 - ready, 1.9)
