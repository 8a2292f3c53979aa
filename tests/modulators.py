"""Ideal delta-sigma loops that give the tests bitstreams with known content."""

import numpy as np


def first_order(level, count):
    """Ideal first-order delta-sigma stream, whose density is exactly level over 20 bits."""
    state = 0.0
    bits = np.empty(count)
    for index in range(count):
        bits[index] = 1.0 if state >= 0 else -1.0
        state += level - bits[index]
    return bits


def second_order(signal):
    """Ideal second-order delta-sigma loop with NTF (1 - z^-1)^2."""
    first = second = 0.0
    bits = np.empty(signal.size)
    for index, value in enumerate(signal):
        bits[index] = 1.0 if second >= 0 else -1.0
        first += value - bits[index]
        second += first - bits[index]
    return bits
