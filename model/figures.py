"""The model's figures: a decimated sine test, a DC sweep with the integrator swings, and an overload."""

from typing import NamedTuple

import numpy as np

from measure.decimate import sinc2_mean, sinc3_decimate

from .spectrum import tone_figures

RECORD = 65536           # clocks that the spectrum covers, 1024 outputs after decimation by 64
RATIO = 64               # sinc3 decimation to 8 kHz, so the 2 kHz band edge lies well inside Nyquist
SETTLE = 2048            # clocks run before the record
TONE_BIN = 67            # 523.4 Hz at 512 kHz, a prime number of cycles in the record
LOW_BIN = 2              # 15.6 Hz, the first bin above 10 Hz
HIGH_BIN = 256           # 2 kHz
FULL_SCALE = 0.5         # V, differential
MINUS_3_DBFS = 0.354     # V peak
SWEEP_CLOCKS = 2048
SWING_LIMIT = 0.1


class SineTest(NamedTuple):
    figures: object      # ToneFigures
    output: np.ndarray   # decimated output in V
    swing: tuple         # peak deviation of x1p, x1n, x2p, x2n over the record


def sine_input(amplitude, clocks, settle=SETTLE, tone_bin=TONE_BIN, record=RECORD):
    """A tone of tone_bin cycles per record clocks, from clock -settle on."""
    n = np.arange(-settle, clocks)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / record)


def sine_test(modulator, amplitude=MINUS_3_DBFS, noisy=True, seed=1):
    """SNDR, SNR, SDR, HD2 and HD3 in 10 Hz to 2 kHz after sinc3 decimation."""
    response = 3 * (RATIO - 1) + 1
    clocks = RECORD + response - 1
    record = modulator.simulate(sine_input(amplitude, clocks), noisy, seed)
    output = sinc3_decimate(record.bits[SETTLE:] * modulator.reference, RATIO)
    if output.size != RECORD // RATIO:
        raise ValueError(f"{output.size} decimated samples, {RECORD // RATIO} expected")
    return SineTest(tone_figures(output, TONE_BIN, LOW_BIN, HIGH_BIN), output, record.swing(SETTLE))


def dc_sweep(modulator, levels, clocks=SWEEP_CLOCKS, noisy=True, seed=1):
    """Peak deviation of x1p, x1n, x2p, x2n at each DC input, after the first eighth of each run."""
    swings = []
    for index, level in enumerate(levels):
        record = modulator.simulate(np.full(clocks, level), noisy, seed + index)
        swings.append(record.swing(clocks // 8))
    return np.array(swings)


def dc_estimate(modulator, level, clocks, window=256, noisy=False, seed=1):
    """sinc2 mean of the last window bits of a DC run, in V."""
    record = modulator.simulate(np.full(clocks, level), noisy, seed)
    return sinc2_mean(record.bits, window) * modulator.reference


class Overload(NamedTuple):
    swing: tuple         # peak deviations while overloaded
    recovery: int        # clocks after the input returns to zero until every side stays inside the window


def overload(modulator, level=0.55, clocks=200, after=1000, noisy=True, seed=1):
    """level for clocks, then zero for after clocks."""
    u = np.concatenate((np.full(clocks, level), np.zeros(after)))
    record = modulator.simulate(u, noisy, seed)
    outside = np.nonzero(np.any(np.abs(record.states[clocks:]) > SWING_LIMIT, axis=1))[0]
    recovery = int(outside[-1] + 1) if outside.size else 0
    if recovery >= after:
        raise ValueError("the loop has not recovered at the end of the overload record")
    return Overload(record.swing(0), recovery)
