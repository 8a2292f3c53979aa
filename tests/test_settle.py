from pathlib import Path

import numpy as np
import pytest

from measure.settle import settle_time, worst
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
TAU = 1e-6


def test_exponential():
    time = np.linspace(0, 20 * TAU, 200001)
    y = 1 - np.exp(-time / TAU)
    assert settle_time(time, y, 1.0, 0.01, 0.0) == pytest.approx(TAU * np.log(100), rel=1e-4)
    assert settle_time(time, y, 1.0, 0.05, 0.0) == pytest.approx(TAU * np.log(20), rel=1e-4)


def test_falling_exponential_after_start():
    time = np.linspace(0, 20 * TAU, 200001)
    y = -0.3 + 0.3 * np.exp(-np.maximum(time - 2 * TAU, 0) / TAU)
    assert settle_time(time, y, -0.3, 0.003, 2 * TAU) == pytest.approx(TAU * np.log(100), rel=1e-4)


def test_last_entry_counts():
    # inside at t = 2, out again at t = 3, back inside 1.02 at 3 + 1/3
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([0.0, 1.2, 0.995, 1.03, 1.0, 1.0])
    assert settle_time(time, y, 1.0, 0.02, 0.5) == pytest.approx(3 + 1 / 3 - 0.5)


def test_ngspice_rc_step():
    data = read_wrdata(CASES / "rc_step.txt", ["v(out)"])
    result = settle_time(data["time"], data["v(out)"], 1.0, 0.01, 1e-6)
    assert result == pytest.approx(TAU * np.log(100), rel=0.01)


def test_outside_at_end_raises():
    time = np.linspace(0, 5 * TAU, 1001)
    with pytest.raises(ValueError):
        settle_time(time, 1 - np.exp(-time / TAU), 1.0, 0.001, 0.0)


def test_start_beyond_record_raises():
    time = np.linspace(0, 5 * TAU, 1001)
    with pytest.raises(ValueError):
        settle_time(time, np.ones_like(time), 1.0, 0.01, 6 * TAU)


def test_worst_in_both_orders():
    assert worst([1.5e-6, 4.2e-6]) == 4.2e-6
    assert worst([4.2e-6, 1.5e-6]) == 4.2e-6
    assert worst([2e-6, 7e-6, 3e-6]) == 7e-6


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        worst([])
