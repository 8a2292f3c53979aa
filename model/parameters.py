"""The model's parameter file: block figures of one corner or sample, as JSON."""

import json
import math
from pathlib import Path

from .capacitance import CapacitanceCurve
from .modulator import Comparator, Integrator, Modulator, Noise, Summer

INTEGRATOR_KEYS = ("cs_p", "cs_n", "curve_p", "curve_n", "gain", "parasitic_p", "parasitic_n", "offset")
NOISE_KEYS = ("temperature", "ota1_white", "ota1_bandwidth", "ota1_flicker", "ota1_flicker_exponent", "comparator")


def _number(section, key, positive=False):
    try:
        value = section[key]
    except KeyError:
        raise ValueError(f"parameter {key} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {key} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise ValueError(f"parameter {key} = {value} is not positive")
    return float(value)


def _section(parameters, key):
    section = parameters.get(key) if isinstance(parameters, dict) else None
    if not isinstance(section, dict):
        raise ValueError(f"parameter section {key} is missing")
    return section


def _curve(section, key):
    curve = _section(section, key)
    coefficients = curve.get("coefficients")
    if not isinstance(coefficients, list):
        raise ValueError(f"{key}: coefficients are missing")
    return CapacitanceCurve(_number(curve, "c0", positive=True), [_number({"k": k}, "k") for k in coefficients],
                            _number(curve, "low"), _number(curve, "high"))


def _integrator(parameters, key):
    section = _section(parameters, key)
    return Integrator(_number(section, "cs_p", True), _number(section, "cs_n", True),
                      _curve(section, "curve_p"), _curve(section, "curve_n"), _number(section, "gain", True),
                      _number(section, "parasitic_p"), _number(section, "parasitic_n"), _number(section, "offset"))


def modulator(parameters):
    """A Modulator from a parameter dictionary; raises ValueError for anything missing or malformed."""
    summer = _section(parameters, "summer")
    weights = []
    for side in ("p", "n"):
        weights.append(tuple(_number(summer, f"a{k}_{side}", True) for k in range(3)))
    comparator = _section(parameters, "comparator")
    noise = _section(parameters, "noise")
    return Modulator(
        _integrator(parameters, "integrator1"), _integrator(parameters, "integrator2"),
        Summer(weights[0], weights[1], _number(summer, "load")),
        Comparator(_number(comparator, "threshold_after_high"), _number(comparator, "threshold_after_low")),
        Noise(*(_number(noise, key) for key in NOISE_KEYS)),
        _number(parameters, "reference", True))


def load(path):
    """The Modulator of a parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    return modulator(parameters)


def save(path, parameters):
    """Write a parameter dictionary after checking that it makes a Modulator."""
    modulator(parameters)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
