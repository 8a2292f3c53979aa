from pathlib import Path

import numpy as np
import pytest

from measure import waveform
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_output():
    data = read_wrdata(CASES / "rc_step.txt", ["v(in)", "v(out)"])
    assert set(data) == {"time", "v(in)", "v(out)"}
    time = data["time"]
    assert len(time) == len(data["v(out)"]) == 1219
    assert time[0] == 0 and time[-1] == pytest.approx(12e-6)
    assert np.all(np.diff(time) > 0)
    assert data["v(in)"][-1] == pytest.approx(1.0)
    assert data["v(out)"][-1] == pytest.approx(1 - np.exp(-11), abs=1e-3)


def test_names_ignore_case():
    data = read_wrdata(CASES / "rc_step.txt", ["V(OUT)"])
    assert "V(OUT)" in data and data["V(OUT)"][-1] > 0.99


@pytest.mark.parametrize(
    "name",
    ["missing.txt", "wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_short_row.txt",
     "wrdata_garbled.txt", "wrdata_nan.txt"],
)
def test_bad_files_raise(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["v(a)"])


def test_missing_vector_raises():
    with pytest.raises(ValueError, match="v\\(bs\\)"):
        read_wrdata(CASES / "rc_step.txt", ["v(out)", "v(bs)"])


def test_repeated_time_keeps_last_row():
    data = read_wrdata(CASES / "wrdata_repeated_time.txt", ["v(a)"])
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0.0, 0.7, 1.0]


def test_time_going_backwards_raises():
    with pytest.raises(ValueError, match="backwards"):
        read_wrdata(CASES / "wrdata_backwards.txt", ["v(a)"])


def test_integral_of_a_ramp_between_grid_points():
    # v = 2 t on a coarse grid: from 0.25 to 1.5 the integral is 1.5^2 - 0.25^2
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.integral(time, 2 * time, 0.25, 1.5) == pytest.approx(2.1875)


def test_integral_keeps_its_sign_and_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, -4.0, -4.0])
    assert waveform.integral(time, value, 1.0, 3.0) == pytest.approx(-6.0)
    with pytest.raises(ValueError, match="record"):
        waveform.integral(time, value, 3.0, 1.0)


def test_integral_outside_the_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError, match="record"):
        waveform.integral(time, time, 0.5, 1.5)
