"""Block simulations that give the model its parameters at one corner or mismatch sample."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from benches import spice
from measure import stability
from measure.waveform import read_wrdata
from model import capacitance

BENCHES = Path(__file__).resolve().parent
TOP = BENCHES.parent / "cells" / "gardelta.spice"
LOOP_CAPACITORS = ("XCs1P", "XCs1N", "XCs2P", "XCs2N", "XCa0P", "XCa0N", "XCa1P", "XCa1N", "XCa2P", "XCa2N")
SUM_NODE_LOADS = ("CwSP", "CwSN")
MIM = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", re.MULTILINE)
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
FIT_BAND = (1.0, 1e6)
COMPARATOR_NOISE_HZ = 1e8


def run(name, header, netlist, run_dir, extra=()):
    """Runs benches/NAME.sp in its own folder under run_dir and returns the folder and the log."""
    folder = Path(run_dir) / name
    deck = spice.compose(BENCHES / f"{name}.sp", header, netlist, extra=extra)
    return folder, spice.run(deck, folder, name)


def echoed(log, name):
    """The value that a deck printed as 'name = value'."""
    values = [value for key, value in ECHO.findall(log) if key == name]
    if len(values) != 1:
        raise ValueError(f"{len(values)} values of {name} in the log, one expected")
    value = float(values[0])
    if not np.isfinite(value):
        raise ValueError(f"{name} = {values[0]} is not finite")
    return value


def rows(log, label, width):
    """Rows 'label v1 v2 ...' of a deck's log as a float array of width columns."""
    table = [line.split()[1:] for line in log.splitlines() if line.startswith(label + " ")]
    if not table or any(len(row) != width for row in table):
        raise ValueError(f"the log has no table {label} of {width} columns")
    return np.array(table, dtype=float)


def top_level_capacitors(text):
    """w and l of each loop capacitor of the top level, and the sum-node wire load in F."""
    found = {name: (float(w), float(l)) for name, w, l in MIM.findall(text)}
    missing = [name for name in LOOP_CAPACITORS if name not in found]
    if missing:
        raise ValueError(f"the top level has no {', '.join(missing)}")
    loads = []
    for name in SUM_NODE_LOADS:
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"the top level has no wire load {name}")
        loads.append(float(match[1]) * 1e-15)
    return {name: found[name] for name in LOOP_CAPACITORS}, float(np.mean(loads))


def capacitors(header, netlist, run_dir):
    """Each loop capacitor of the top level as the kit gives it at this corner, in F, and the sum-node load."""
    sizes, load = top_level_capacitors(TOP.read_text())
    extra = []
    control = [".control", "ac lin 1 1e5 1e5"]
    for name, (width, length) in sizes.items():
        node = name.lower()
        extra += [f"V{node} {node} 0 dc 0 ac 1", f"{name} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
        control += [f"let c_{node} = -imag(i(v{node})) / (2 * pi * 1e5)", f'echo "c_{node} = $&c_{node}"']
    _, log = run("model_caps", header, netlist, run_dir, extra + control + [".endc"])
    return {name: echoed(log, f"c_{name.lower()}") for name in sizes}, load


def integrating_curves(header, netlist, run_dir):
    """Fitted C(V) of each side of both integrators and the virtual-ground loads besides Ci, in F."""
    _, log = run("model_cv", header, netlist, run_dir)
    sweep = rows(log, "cv", 5)
    total = rows(log, "vg_total", 4)[0]
    deviation = sweep[:, 0]
    curves = [capacitance.fit(deviation, sweep[:, column]) for column in range(1, 5)]
    parasitics = [max(total[index] - curves[index].c0, 0.0) for index in range(4)]
    return curves, parasitics, echoed(log, "drive_v")


def ota_loop(deck, header, netlist, run_dir):
    """Forward gain (V/V) and differential loop crossover (Hz) in the integrating phase, from an OTA loop bench."""
    folder, _ = run(deck, header, netlist, run_dir)
    frequency, gain, forward = stability.read_loop(folder / "loop_dm_p2")
    if forward is None:
        raise ValueError(f"{deck}: no forward gain")
    margin = stability.margins(frequency, gain)
    return float(abs(forward[0])), margin.crossover_hz


def flicker_fit(frequency, density):
    """White density, flicker K and exponent of S(f) = white + K / f^alpha, from a noise spectrum in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if inside.sum() < 10 or not np.all(np.isfinite(power[inside])) or np.any(power[inside] <= 0):
        raise ValueError("the noise spectrum does not cover the fitted band")
    f, s = frequency[inside], power[inside]

    def model(f, white, flicker, exponent):
        return np.log(abs(white) + abs(flicker) / f**exponent)

    start = (s[-1], s[0] * f[0], 1.0)
    (white, flicker, exponent), _ = curve_fit(model, f, np.log(s), p0=start, maxfev=5000)
    return abs(white), abs(flicker), exponent


def ota1_noise(header, netlist, run_dir):
    """OTA 1 offset (V) and the fit of its input-referred noise."""
    folder, log = run("model_noise", header, netlist, run_dir)
    spectrum = read_wrdata(folder / "ota1_noise.txt", ["inoise_spectrum"])
    return echoed(log, "ota1_offset_signed_mv") * 1e-3, flicker_fit(spectrum["frequency"],
                                                                    spectrum["inoise_spectrum"])


def comparator(header, netlist, run_dir):
    """Thresholds after a high and a low decision (V) and the input-referred noise (V rms).

    The thresholds are the difference on every summer branch, so the ideal weighted sum, at which the
    decision turns, with the kickback into the top level's summer capacitors and switches.

    The noise is the input stage's density near the start of a decision over a bandwidth of one over twice
    the decision time at 1 mV, an estimate because ngspice has no periodic noise analysis.
    """
    sizes, load = top_level_capacitors(TOP.read_text())
    summer = [f"{name} s{name[-1].lower()} a{name[3]}{name[-1].lower()} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"
              for name, (w, l) in sizes.items() if name.startswith("XCa")]
    summer += [f"Cwsp sp 0 {load}", f"Cwsn sn 0 {load}"]
    folder, log = run("model_comp", header, netlist, run_dir, summer)
    spectrum = read_wrdata(folder / "comp_noise.txt", ["inoise_spectrum"])
    density = float(np.interp(np.log(COMPARATOR_NOISE_HZ), np.log(spectrum["frequency"]),
                              spectrum["inoise_spectrum"]))
    decide = echoed(log, "comp_decide_ns") * 1e-9
    if decide <= 0:
        raise ValueError(f"decision time {decide} s is not positive")
    return (echoed(log, "threshold_after_high_mv") * 1e-3, echoed(log, "threshold_after_low_mv") * 1e-3,
            density * np.sqrt(1 / (2 * decide)))


def curve_entry(curve):
    return {"c0": curve.c0, "coefficients": list(curve.coefficients), "low": curve.low, "high": curve.high}


def parameters(header, netlist, run_dir, temperature_c):
    """The model's parameter dictionary at this corner or sample, from the block simulations."""
    caps, load = capacitors(header, netlist, run_dir)
    curves, parasitics, drive = integrating_curves(header, netlist, run_dir)
    gain1, crossover1 = ota_loop("ota1_loop", header, netlist, run_dir)
    gain2, _ = ota_loop("ota2_loop", header, netlist, run_dir)
    offset1, (white, flicker, exponent) = ota1_noise(header, netlist, run_dir)
    after_high, after_low, comparator_noise = comparator(header, netlist, run_dir)

    def integrator(index, prefix, gain, offset):
        return {"cs_p": caps[f"{prefix}P"], "cs_n": caps[f"{prefix}N"],
                "curve_p": curve_entry(curves[2 * index]), "curve_n": curve_entry(curves[2 * index + 1]),
                "gain": gain, "parasitic_p": parasitics[2 * index], "parasitic_n": parasitics[2 * index + 1],
                "offset": offset}

    return {
        "reference": 1.2125 - 0.5875,
        "moscap_drive_v": drive,
        "integrator1": integrator(0, "XCs1", gain1, offset1),
        "integrator2": integrator(1, "XCs2", gain2, 0.0),
        "summer": {**{f"a{k}_{side}": caps[f"XCa{k}{side.upper()}"] for k in range(3) for side in "pn"},
                   "load": load},
        "comparator": {"threshold_after_high": after_high, "threshold_after_low": after_low},
        "noise": {"temperature": temperature_c + 273.15, "ota1_white": white, "ota1_bandwidth": crossover1,
                  "ota1_flicker": flicker, "ota1_flicker_exponent": exponent, "comparator": comparator_noise},
    }
