#!/usr/bin/env python3
"""Model SNDR at one corner, with every block parameter simulated here first, and the integrator swings."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model_blocks, spice
from model import figures, parameters

SWEEP = np.linspace(-0.5, 0.5, 41)
BAND_FRACTION = 2 * 2000 / 512e3


def in_band_uv(variance):
    """In-band rms of a white per-clock variance, in uV."""
    return np.sqrt(variance * BAND_FRACTION) * 1e6


def flicker_uv(modulator):
    """In-band rms of OTA 1's flicker noise, 10 Hz to 2 kHz, in uV."""
    k, alpha = modulator.noise.ota1_flicker, modulator.noise.ota1_flicker_exponent
    if abs(alpha - 1) < 1e-9:
        power = k * np.log(2000 / 10)
    else:
        power = k * (2000 ** (1 - alpha) - 10 ** (1 - alpha)) / (1 - alpha)
    return np.sqrt(power) * 1e6


def print_figures(prefix, swing):
    x1 = max(swing[0], swing[1])
    x2 = max(swing[2], swing[3])
    for name, value in zip(("x1p", "x1n", "x2p", "x2n"), swing):
        print(f"{prefix}_{name}_swing_v = {value:.4f}")
    print(f"{prefix}_x1_swing_v = {x1:.4f}")
    print(f"{prefix}_x2_swing_v = {x2:.4f}")


def main():
    header, netlist, run_dir = spice.signoff_environment()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    path = run_dir / "model_parameters.json"
    parameters.save(path, model_blocks.parameters(header, netlist, run_dir, temperature))
    modulator = parameters.load(path)

    one, two = modulator.integrator1, modulator.integrator2
    print(f"c1 = {one.coefficient:.4f}")
    print(f"c2 = {two.coefficient:.4f}")
    print(f"ota1_gain_db = {20 * np.log10(one.gain):.2f}")
    print(f"ota2_gain_db = {20 * np.log10(two.gain):.2f}")
    first, second, decision = modulator.sampling_variances()
    kt = 4 * 1.380649e-23 * modulator.noise.temperature / ((one.cs_p + one.cs_n) / 2)
    print(f"noise_ktc_uv = {in_band_uv(kt):.2f}")
    print(f"noise_ota1_thermal_uv = {in_band_uv(first - kt):.2f}")
    print(f"noise_ota1_flicker_uv = {flicker_uv(modulator):.2f}")
    print(f"comparator_noise_mv = {modulator.noise.comparator * 1e3:.3f}")

    sine = figures.sine_test(modulator)
    np.savetxt(run_dir / "model_output.txt", sine.output, header="sinc3 output at 8 kHz, V")
    print(f"sndr_db = {sine.figures.sndr_db:.2f}")
    print(f"snr_db = {sine.figures.snr_db:.2f}")
    print(f"sdr_db = {sine.figures.sdr_db:.2f}")
    print(f"hd2_dbc = {sine.figures.hd2_dbc:.2f}")
    print(f"hd3_dbc = {sine.figures.hd3_dbc:.2f}")
    print_figures("sine", sine.swing)

    sweep = figures.dc_sweep(modulator, SWEEP)
    print_figures("dc", tuple(sweep.max(axis=0)))
    overload = figures.overload(modulator)
    print_figures("overload", overload.swing)
    print(f"overload_recovery_clocks = {overload.recovery}")


if __name__ == "__main__":
    main()
