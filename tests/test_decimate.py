import numpy as np
import pytest

from measure.decimate import sinc2_mean, sinc3_decimate
from measure.sine import fit, sndr_db
from modulators import first_order, second_order


@pytest.mark.parametrize("level", [0.3, -0.3, 0.6])
def test_sinc2_mean_of_known_density(level):
    bits = first_order(level, 1000)
    assert sinc2_mean(bits) == pytest.approx(level, abs=1e-3)


def test_sinc2_mean_uses_last_bits():
    bits = np.concatenate((-np.ones(500), np.ones(256)))
    assert sinc2_mean(bits) == 1.0
    # over 512 bits the newest 128 carry 128 * 129 / 2 of the 256^2 weight
    assert sinc2_mean(bits[:-128], length=512) == pytest.approx(2 * 8256 / 65536 - 1)


def test_sinc2_mean_is_triangular():
    # one +1 at the centre of an all -1 window carries weight 128 of 128^2
    bits = -np.ones(256)
    bits[128] = 1.0
    assert sinc2_mean(bits) == pytest.approx(-1 + 2 * 128 / 128**2)


def test_sinc2_mean_too_few_bits():
    with pytest.raises(ValueError):
        sinc2_mean(np.ones(255))


def test_sinc3_unity_dc_gain_and_length():
    bits = first_order(0.3, 20 * 40)
    samples = sinc3_decimate(bits, 20)
    assert len(samples) == 38
    np.testing.assert_allclose(samples, 0.3, atol=1e-12)


def test_sinc3_drops_start_up():
    # a step at bit 0 would spoil the first outputs if the start-up were kept
    samples = sinc3_decimate(np.ones(16 * 10), 16)
    np.testing.assert_allclose(samples, 1.0)


def test_sinc3_too_few_bits():
    with pytest.raises(ValueError):
        sinc3_decimate(np.ones(40), 16)


def test_second_order_sndr():
    # A -6 dBFS sine at OSR 16 leaves about 43 dB for an ideal MOD2 (pi^4 / (5 OSR^5) of the
    # quantiser's 1/3), and the sinc3 droop near the band edge adds a little. Decimating by 8
    # or 32 instead moves the figure by about 15 dB, and a broken loop falls far below.
    ratio = 16
    frequency = 13 / 1024 / ratio
    signal = 0.5 * np.sin(2 * np.pi * frequency * np.arange(ratio * 1024 + 64))
    samples = sinc3_decimate(second_order(signal), ratio)
    assert 40 < sndr_db(samples, frequency * ratio) < 50
    assert fit(samples, frequency * ratio).amplitude == pytest.approx(0.5, rel=2e-3)
