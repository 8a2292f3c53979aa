"""Sine fitting at a known frequency."""

from typing import NamedTuple

import numpy as np


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    residual: np.ndarray


def fit(samples, cycles_per_sample):
    """Least-squares fit of offset + amplitude cos(2 pi f n + phase)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError("at least four samples are needed")
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError("cycles_per_sample must lie between 0 and 0.5")

    angle = 2 * np.pi * cycles_per_sample * np.arange(samples.size)
    basis = np.column_stack((np.ones(samples.size), np.cos(angle), np.sin(angle)))
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ np.array([offset, cosine, sine])
    return SineFit(float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(offset), residual)


def sndr_db(samples, cycles_per_sample):
    """Fitted sine power over the power of everything else, offset excluded."""
    result = fit(samples, cycles_per_sample)
    noise = np.mean(result.residual**2)
    if noise == 0:
        raise ValueError("residual is zero")
    return float(10 * np.log10(result.amplitude**2 / 2 / noise))
