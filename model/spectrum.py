"""SNDR, SNR and distortion of the decimated output for a coherent tone."""

from typing import NamedTuple

import numpy as np



class ToneFigures(NamedTuple):
    sndr_db: float
    snr_db: float
    sdr_db: float
    hd2_dbc: float
    hd3_dbc: float


def power_spectrum(samples):
    """Power of each bin of a rectangular-window DFT, one-sided, so that a tone's bin holds its mean square."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError("at least 16 samples are needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the samples are not finite")
    power = np.abs(np.fft.rfft(samples) / samples.size) ** 2
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def tone_figures(samples, signal_bin, low_bin, high_bin):
    """Figures of a tone that completes exactly signal_bin cycles in the record, over bins low_bin to high_bin.

    The harmonics are the multiples of the tone that fall inside the band; the noise is every other bin of it.
    """
    power = power_spectrum(samples)
    if not 0 < low_bin <= signal_bin <= high_bin < power.size:
        raise ValueError(f"bins {low_bin} <= {signal_bin} <= {high_bin} do not fit {power.size} bins")
    band = np.arange(low_bin, high_bin + 1)
    harmonics = [k * signal_bin for k in range(2, high_bin // signal_bin + 1)]
    signal = power[signal_bin]
    rest = power[band].sum() - signal
    distortion = power[harmonics].sum() if harmonics else 0.0
    noise = rest - distortion
    if signal <= 0 or noise <= 0:
        raise ValueError("no tone or no noise in the band")

    def db(ratio):
        return float(10 * np.log10(ratio)) if ratio > 0 else float("inf")

    def harmonic(k):
        return db(power[k * signal_bin] / signal) if k * signal_bin <= high_bin else float("nan")

    return ToneFigures(db(signal / rest), db(signal / noise), db(signal / distortion) if distortion else float("inf"),
                       harmonic(2), harmonic(3))
