"""Parsing and fits of the model's block benches, and the figures that tran_dc takes for the model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model_blocks, model_sndr, tran_dc
from model.modulator import Noise
from test_benches import TCLK, VDD
from test_model import ideal

TOP = """XCs1P C1RP C1LP sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09 $ Cs1
XCs1N C1RN C1LN sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09
XCs2P C2RP C2LP sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
XCs2N C2RN C2LN sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
XCa0P SP A0P sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XCa0N SN A0N sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XCa1P SP A1P sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
XCa1N SN A1N sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
XCa2P SP A2P sky130_fd_pr__cap_mim_m3_1 w=18.09 l=18.09
XCa2N SN A2N sky130_fd_pr__cap_mim_m3_1 w=18.09 l=18.09
CwSP SP VSS 4f
CwSN SN VSS 6f
"""


def test_echoed_value():
    assert model_blocks.echoed("x\ncomp_decide_ns = 0.8332\n", "comp_decide_ns") == pytest.approx(0.8332)


@pytest.mark.parametrize("log", ["", "comp_decide_ns = 1\ncomp_decide_ns = 2\n", "comp_decide_ns = nan\n",
                                 "comp_decide_ns = fast\n"])
def test_echoed_value_missing_repeated_or_garbled_fails(log):
    with pytest.raises(ValueError):
        model_blocks.echoed(log, "comp_decide_ns")


def test_rows_of_a_table():
    table = model_blocks.rows("cv -0.2 1e-12 2e-12\nother 1\ncv 0.2 3e-12 4e-12\n", "cv", 3)
    np.testing.assert_allclose(table, [[-0.2, 1e-12, 2e-12], [0.2, 3e-12, 4e-12]])
    with pytest.raises(ValueError):
        model_blocks.rows("cv -0.2 1e-12\n", "cv", 3)
    with pytest.raises(ValueError):
        model_blocks.rows("", "cv", 3)


def test_top_level_capacitors_and_sum_node_load():
    sizes, load = model_blocks.top_level_capacitors(TOP)
    assert sizes["XCs2N"] == (11.07, 11.07)
    assert sizes["XCa0P"] == (2.46, 2.46)
    assert load == pytest.approx(5e-15)


def test_top_level_without_a_capacitor_fails():
    with pytest.raises(ValueError):
        model_blocks.top_level_capacitors(TOP.replace("XCa2N", "XCa2X"))
    with pytest.raises(ValueError):
        model_blocks.top_level_capacitors(TOP.replace("CwSN SN VSS 6f\n", ""))


def test_flicker_fit_of_a_known_spectrum():
    frequency = np.logspace(0, 8, 81)
    density = np.sqrt(2e-15 + 5e-11 / frequency**0.85)
    white, flicker, exponent = model_blocks.flicker_fit(frequency, density)
    assert white == pytest.approx(2e-15, rel=0.02)
    assert flicker == pytest.approx(5e-11, rel=0.02)
    assert exponent == pytest.approx(0.85, abs=0.01)


def test_flicker_fit_of_a_short_or_bad_spectrum_fails():
    with pytest.raises(ValueError):
        model_blocks.flicker_fit(np.logspace(7, 8, 11), np.ones(11))
    with pytest.raises(ValueError):
        model_blocks.flicker_fit(np.logspace(0, 8, 81), np.r_[np.ones(40), np.nan, np.ones(40)])


def test_in_band_flicker_of_one_over_f():
    modulator = ideal()
    modulator.noise = Noise(ota1_flicker=1e-10, ota1_flicker_exponent=1.0)
    assert model_sndr.flicker_uv(modulator) == pytest.approx(np.sqrt(1e-10 * np.log(200)) * 1e6)
    modulator.noise = Noise(ota1_flicker=1e-10, ota1_flicker_exponent=0.5)
    assert model_sndr.flicker_uv(modulator) == pytest.approx(np.sqrt(1e-10 * 2 * (2000**0.5 - 10**0.5)) * 1e6)


def grounded_record(phase2, phase1, clocks=300, ready_clock=5):
    """A tran_dc record whose int1 virtual grounds differ by phase2 while CLK is low and phase1 while high.

    CLK is high in the middle half of each clock, on a 1 ns grid, and READY rises at the start of ready_clock.
    """
    time = np.arange(0, clocks * TCLK, 1e-9)
    phase = (time / TCLK) % 1
    high = (phase >= 0.25) & (phase < 0.75)
    data = {"time": time, "v(clk)": np.where(high, VDD, 0.0),
            "v(ready)": np.where(time >= ready_clock * TCLK, VDD, 0.0)}
    difference = np.where(high, phase1, phase2)
    data["v(xdut.vg1p)"] = 0.39 + difference / 2
    data["v(xdut.vg1n)"] = 0.39 - difference / 2
    return data


def test_loop_offset_reads_the_end_of_phase_two():
    assert tran_dc.loop_offset(grounded_record(2e-3, -7e-3), VDD) == pytest.approx(2e-3, abs=1e-9)
    assert tran_dc.loop_offset(grounded_record(-7e-3, 2e-3), VDD) == pytest.approx(-7e-3, abs=1e-9)


def test_loop_clocks_count_from_the_clock_before_ready():
    data = grounded_record(0.0, 0.0, clocks=300, ready_clock=10)
    # READY rises at the start of clock 10, and CLK rises a quarter clock later in clocks 10 to 299
    assert tran_dc.loop_clocks(data, VDD) == 291


def test_model_agreement_of_the_ideal_loop():
    model, agreement = tran_dc.model_agreement(ideal(), 0.3, 300, 0.3)
    assert model == pytest.approx(0.3, abs=0.002)
    assert agreement == pytest.approx(abs(model - 0.3) / 0.5 * 100)
    _, wrong = tran_dc.model_agreement(ideal(), 0.3, 300, 0.31)
    assert wrong == pytest.approx(2.0, abs=0.4)
