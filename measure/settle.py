"""Settling time."""

import math

import numpy as np


def settle_time(time, y, final, tolerance, start):
    """Time from start until y last enters final +- tolerance and stays there to the end."""
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)
    if time.shape != y.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and y must be one-dimensional and of one length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if time[-1] < start:
        raise ValueError(f"record ends at {time[-1]:g}, before start {start:g}")

    error = np.abs(y - final)
    if error[-1] > tolerance:
        raise ValueError(f"y ends {error[-1]:g} from its final value, outside +- {tolerance:g}")

    after = np.nonzero(time >= start)[0]
    outside = after[error[after] > tolerance]
    if outside.size == 0:
        return 0.0

    # the band edge is crossed between the last sample outside and the next one
    last = outside[-1]
    edge = final + math.copysign(tolerance, y[last] - final)
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def worst(values):
    """The largest of several settle times."""
    values = list(values)
    if not values:
        raise ValueError("no settle times")
    if any(math.isnan(value) for value in values):
        raise ValueError("a settle time is NaN")
    return max(values)
