"""Waveform measurements for the gardelta benches."""

from . import bitstream, decimate, settle, sine, waveform

__all__ = ["bitstream", "decimate", "settle", "sine", "waveform"]
