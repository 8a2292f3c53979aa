"""Decimation filters for the one-bit stream."""

import numpy as np


def sinc2_mean(bits, length=256):
    """Triangular (sinc squared) weighted mean of the last `length` bits."""
    bits = np.asarray(bits, dtype=float)
    if length < 2 or length % 2:
        raise ValueError("length must be even and at least 2")
    if bits.size < length:
        raise ValueError(f"{bits.size} bits, at least {length} needed")

    # two boxcars of length/2 give length - 1 taps, so the oldest bit has no weight
    boxcar = np.ones(length // 2)
    weights = np.concatenate(([0.0], np.convolve(boxcar, boxcar)))
    return float(np.dot(weights, bits[-length:]) / weights.sum())


def sinc3_decimate(bits, ratio):
    """Sinc cubed decimation by ratio with unity DC gain.

    Only outputs whose whole impulse response lies on the record are returned,
    which drops the start-up of the three integrators.
    """
    bits = np.asarray(bits, dtype=float)
    if ratio < 1:
        raise ValueError("ratio must be at least 1")
    boxcar = np.ones(ratio) / ratio
    response = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    if bits.size < response.size + ratio:
        raise ValueError(f"{bits.size} bits are too few for decimation by {ratio}")
    filtered = np.convolve(bits, response, mode="valid")
    return filtered[::ratio]
