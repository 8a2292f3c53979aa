"""Bitstream sampling from transient waveforms."""

import numpy as np


def rising_crossings(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_rise(time, signal, threshold, name="READY"):
    """First rise of signal through threshold, which must stay at or above it to the end of the record.

    Raises ValueError if the signal never rises, or falls back through threshold after its first rise.
    """
    rises = rising_crossings(time, signal, threshold)
    if rises.size == 0:
        raise ValueError(f"{name} never rose")
    falls = rising_crossings(time, -signal, -threshold)
    falls = falls[falls > rises[0]]
    if falls.size:
        raise ValueError(f"{name} fell at {falls[0] * 1e6:.3f} us after rising")
    return rises[0]


def checked_record(time, **signals):
    """time and the named signals as float arrays, after checking that they are one record.

    Raises ValueError unless all are one-dimensional and of one length and time strictly increases.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in signals.values()]
    if time.ndim != 1 or any(array.shape != time.shape for array in arrays):
        raise ValueError(f"time, {', '.join(signals)} must be one-dimensional and of one length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return [time] + arrays


def sample_bits(time, clk, bs, threshold, first=0):
    """Sample BS at every rising crossing of CLK: +1 where BS is above threshold, else -1.

    The first `first` clocks are skipped.
    """
    time, clk, bs = checked_record(time, clk=clk, bs=bs)

    edges = rising_crossings(time, clk, threshold)
    if edges.size == 0:
        raise ValueError("clk never rises through the threshold")
    if first < 0 or first >= edges.size:
        raise ValueError(f"cannot skip {first} of {edges.size} clocks")

    levels = np.interp(edges[first:], time, bs)
    return np.where(levels > threshold, 1, -1).astype(np.int8)


def phase_end_samples(time, clk, threshold, value, settle=5e-9):
    """value `settle` before every CLK edge, rising and falling, where the phases have settled."""
    rising = rising_crossings(time, clk, threshold)
    falling = rising_crossings(time, -clk, -threshold)
    instants = np.sort(np.concatenate([rising, falling])) - settle
    instants = instants[instants > time[0]]
    return instants, np.interp(instants, time, value)


def decision_errors(time, strobe, decision, difference, threshold, resolution, before=1e-9, settle=30e-9,
                    hold=2e-9):
    """Comparator decisions that disagree with its input, and held decisions that changed.

    At every rising strobe edge, difference (positive input minus negative input) is read `before` the
    edge, ahead of the strobe's kickback, and the decision `settle` after it; a decision is wrong where it
    is high for a difference below -resolution or low for one above +resolution. The decision is read
    again `hold` before the strobe falls; it is flipped where it differs from the first reading. A strobe
    still high at the end of the record is not counted. Returns (decisions, wrong, flipped).
    """
    time, strobe, decision, difference = checked_record(time, strobe=strobe, decision=decision,
                                                        difference=difference)

    rises = rising_crossings(time, strobe, threshold)
    falls = rising_crossings(time, -strobe, -threshold)
    if rises.size == 0:
        raise ValueError("the strobe never rises through the threshold")
    decisions = wrong = flipped = 0
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        if later[0] - rise <= settle + hold:
            raise ValueError(f"strobe at {rise:.4e} s is too short to read its decision")
        first = np.interp(rise + settle, time, decision) > threshold
        last = np.interp(later[0] - hold, time, decision) > threshold
        seen = np.interp(rise - before, time, difference)
        decisions += 1
        wrong += int((seen > resolution and not first) or (seen < -resolution and first))
        flipped += int(first != last)
    if decisions == 0:
        raise ValueError("no complete strobe in the record")
    return decisions, wrong, flipped
