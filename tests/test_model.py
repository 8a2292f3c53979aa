"""Known answers of the model: the C(V) fit, the decimator, the ideal loop, its spectrum and its parameter file."""

import json

import numpy as np
import pytest

from measure.decimate import sinc3_decimate
from model import capacitance, figures, parameters
from model.capacitance import CapacitanceCurve
from model.modulator import BOLTZMANN, Integrator, Modulator, Noise, Summer
from model.spectrum import tone_figures

CS1, CI1, CS2, CI2, A0 = 0.74e-12, 6.4e-12, 0.25e-12, 1.4e-12, 13.6e-15


def ideal(cs1=CS1, ci1=CI1, cs2=CS2, ci2=CI2):
    c1, c2 = cs1 / ci1, cs2 / ci2
    weights = (A0, 2 * A0 / c1, A0 / (c1 * c2))
    return Modulator(Integrator(cs1, cs1, CapacitanceCurve(ci1), CapacitanceCurve(ci1)),
                     Integrator(cs2, cs2, CapacitanceCurve(ci2), CapacitanceCurve(ci2)),
                     Summer(weights, weights))


# capacitance fit

def test_fit_recovers_known_coefficients():
    s = np.linspace(-0.2, 0.2, 11)
    c = 6.4e-12 * (1 + 0.09 * s - 0.15 * s**2 + 0.27 * s**3)
    curve = capacitance.fit(s, c)
    assert curve.c0 == pytest.approx(6.4e-12, rel=1e-9)
    np.testing.assert_allclose(curve.coefficients, [0.09, -0.15, 0.27], rtol=1e-6)
    assert (curve.low, curve.high) == (-0.2, 0.2)


def test_fit_sees_the_sign_of_the_slope():
    s = np.linspace(-0.2, 0.2, 11)
    assert capacitance.fit(s, 1e-12 * (1 - 0.2 * s)).coefficients[0] == pytest.approx(-0.2)


def test_charge_and_voltage_are_inverse():
    curve = CapacitanceCurve(6.4e-12, (0.09, -0.15, 0.27), -0.2, 0.2)
    for s in (-0.3, -0.15, 0.0, 0.07, 0.19, 0.35):
        assert curve.voltage(curve.charge(s)) == pytest.approx(s, abs=1e-12)
    # a linear curve holds C times V
    assert CapacitanceCurve(2e-12).charge(0.1) == pytest.approx(0.2e-12)


def test_curve_holds_its_end_value_outside_the_fit():
    curve = CapacitanceCurve(1e-12, (0.5,), -0.2, 0.2)
    assert curve.capacitance(0.5) == pytest.approx(1.1e-12)
    assert curve.charge(0.3) - curve.charge(0.2) == pytest.approx(0.1 * 1.1e-12)


@pytest.mark.parametrize("s, c", [
    (np.linspace(-0.2, 0.2, 11), -np.ones(11)),
    (np.linspace(-0.2, 0.2, 4), np.ones(4)),
    (np.linspace(0.1, 0.3, 11), np.ones(11)),
    (np.linspace(-0.2, 0.2, 11), np.r_[np.ones(10), np.nan]),
    (np.linspace(-0.2, 0.2, 11), np.ones(10)),
])
def test_fit_of_a_bad_sweep_fails(s, c):
    with pytest.raises(ValueError):
        capacitance.fit(s, c)


# decimator

def test_sinc3_passes_a_tone_with_its_droop():
    ratio, cycles = 64, 67
    n = np.arange(65536 + 3 * (ratio - 1))
    output = sinc3_decimate(np.sin(2 * np.pi * cycles * n / 65536), ratio)
    x = cycles / 65536
    droop = (np.sin(np.pi * x * ratio) / (ratio * np.sin(np.pi * x))) ** 3
    amplitude = np.sqrt(2 * np.mean(output**2))
    assert amplitude == pytest.approx(droop, rel=1e-3)
    assert droop < 0.99


def test_sinc3_step_settles_after_three_ratios():
    ratio = 8
    bits = np.r_[-np.ones(10 * ratio), np.ones(10 * ratio)]
    output = sinc3_decimate(bits, ratio)
    # outputs whose window lies before the step are -1, those after it +1, three in between
    assert np.all(output[:8] == -1)
    assert np.all(output[-7:] == 1)
    assert np.sum((output > -1) & (output < 1)) == 2


# ideal loop

def test_ideal_loop_has_the_noise_transfer():
    modulator = ideal()
    u = 0.3 * np.sin(2 * np.pi * np.arange(4000) / 700)
    record = modulator.simulate(u, noisy=False)
    x1 = (record.states[:, 0] - record.states[:, 1]) / 2
    x2 = (record.states[:, 2] - record.states[:, 3]) / 2
    a0, a1, a2 = modulator.summer.weights_p
    y = u + (a1 * 2 * x1 + a2 * 2 * x2) / a0
    v = record.bits * modulator.reference
    e = v - y
    shaped = e[2:] - 2 * e[1:-1] + e[:-2]
    np.testing.assert_allclose(v[2:], u[2:] + shaped, atol=1e-9)


def test_ideal_loop_meets_its_textbook_in_band_noise():
    # pi^4 / (5 OSR^5) of the quantisation error's own variance, within 3 dB, for OSR 128
    modulator = ideal()
    test = figures.sine_test(modulator, noisy=False)
    signal = 0.354**2 / 2 * 0.979**2
    noise = signal / 10 ** (test.figures.snr_db / 10)
    record = modulator.simulate(figures.sine_input(0.354, 65536, settle=0), noisy=False)
    x1 = (record.states[:, 0] - record.states[:, 1]) / 2
    x2 = (record.states[:, 2] - record.states[:, 3]) / 2
    a0, a1, a2 = modulator.summer.weights_p
    u = figures.sine_input(0.354, 65536, settle=0)
    e = record.bits * modulator.reference - (u + (2 * a1 * x1 + 2 * a2 * x2) / a0)
    textbook = np.var(e) * np.pi**4 / (5 * 128**5)
    assert abs(10 * np.log10(noise / textbook)) < 3


@pytest.mark.parametrize("level", [0.3, -0.3, 0.45])
def test_ideal_loop_dc_estimate(level):
    assert figures.dc_estimate(ideal(), level, 400) == pytest.approx(level, abs=0.002)


def test_finite_gain_factors():
    integrator = Integrator(1e-12, 1e-12, CapacitanceCurve(4e-12), CapacitanceCurve(4e-12), 1000.0, 1e-12, 1e-12)
    p, g = integrator.factors("p")
    assert p == pytest.approx((1 + 1.25 / 1000) / (1 + 1.5 / 1000))
    assert g == pytest.approx(1 / (1 + 1.5 / 1000))
    assert Integrator(1e-12, 1e-12, CapacitanceCurve(4e-12), CapacitanceCurve(4e-12)).factors("n") == (1.0, 1.0)


def test_ktc_variance_of_both_sides_and_phases():
    modulator = ideal()
    modulator.noise = Noise(temperature=300.0)
    first, second, _ = modulator.sampling_variances()
    assert first == pytest.approx(4 * BOLTZMANN * 300 / CS1)
    assert second == pytest.approx(4 * BOLTZMANN * 300 / CS2)


def test_flicker_noise_has_its_density():
    modulator = ideal()
    modulator.noise = Noise(ota1_flicker=1e-10, ota1_flicker_exponent=1.0)
    noise = modulator.flicker(2**16, np.random.default_rng(3))
    power = np.abs(np.fft.rfft(noise)) ** 2 * 2 / (2**16 * 512e3)
    frequency = np.fft.rfftfreq(2**16, 1 / 512e3)
    band = (frequency > 100) & (frequency < 1000)
    assert np.mean(power[band] * frequency[band]) == pytest.approx(1e-10, rel=0.1)


def test_offset_moves_the_dc_estimate_one_for_one():
    modulator = ideal()
    modulator.integrator1.offset = 5e-3
    assert figures.dc_estimate(modulator, 0.3, 1000) == pytest.approx(0.305, abs=0.001)


def test_larger_noise_lowers_the_snr():
    quiet, loud = ideal(), ideal()
    loud.noise = Noise(temperature=300.0, ota1_white=1e-13, ota1_bandwidth=1e7)
    assert figures.sine_test(loud).figures.snr_db < figures.sine_test(quiet).figures.snr_db - 10


# spectrum

def test_tone_figures_of_known_tone_harmonics_and_noise():
    n = np.arange(1024)
    rng = np.random.default_rng(1)
    tone = np.sin(2 * np.pi * 67 * n / 1024)
    samples = tone + 1e-3 * np.sin(2 * np.pi * 134 * n / 1024) + 1e-4 * np.sin(2 * np.pi * 201 * n / 1024)
    samples = samples + 1e-4 * rng.standard_normal(1024)
    result = tone_figures(samples, 67, 2, 256)
    assert result.hd2_dbc == pytest.approx(-60, abs=0.1)
    assert result.hd3_dbc == pytest.approx(-80, abs=0.5)
    assert result.sdr_db == pytest.approx(60, abs=0.1)
    # white noise of 1e-4 rms, a quarter of it in bins 2 to 256
    assert result.snr_db == pytest.approx(10 * np.log10(0.5 / (1e-8 * 255 / 512)), abs=1.0)
    assert result.sndr_db < min(result.snr_db, result.sdr_db)


def test_tone_figures_of_a_bad_record_fail():
    with pytest.raises(ValueError):
        tone_figures(np.zeros(1024), 67, 2, 256)
    with pytest.raises(ValueError):
        tone_figures(np.ones(8), 2, 1, 3)
    with pytest.raises(ValueError):
        tone_figures(np.sin(np.arange(1024)), 600, 2, 256)


# parameter file

def parameter_set():
    curve = {"c0": 6.4e-12, "coefficients": [0.09, -0.15, 0.27], "low": -0.2, "high": 0.2}
    integrator = {"cs_p": 0.74e-12, "cs_n": 0.74e-12, "curve_p": curve, "curve_n": curve, "gain": 3000.0,
                  "parasitic_p": 0.2e-12, "parasitic_n": 0.2e-12, "offset": 0.0}
    return {"reference": 0.625, "integrator1": integrator, "integrator2": dict(integrator),
            "summer": {"a0_p": 1e-14, "a0_n": 1e-14, "a1_p": 2e-13, "a1_n": 2e-13, "a2_p": 6e-13, "a2_n": 6e-13,
                       "load": 4e-15},
            "comparator": {"threshold_after_high": 0.0, "threshold_after_low": 0.0},
            "noise": {"temperature": 300.0, "ota1_white": 2e-15, "ota1_bandwidth": 1e7, "ota1_flicker": 5e-11,
                      "ota1_flicker_exponent": 0.85, "comparator": 5e-4}}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(path, parameter_set())
    modulator = parameters.load(path)
    assert modulator.integrator1.gain == 3000.0
    assert modulator.summer.weights_n == (1e-14, 2e-13, 6e-13)
    assert modulator.noise.ota1_flicker_exponent == 0.85


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        parameters.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_set())[:-20])
    with pytest.raises(ValueError):
        parameters.load(path)


@pytest.mark.parametrize("edit", [
    lambda p: p["integrator1"].pop("gain"),
    lambda p: p.pop("summer"),
    lambda p: p["noise"].update(ota1_white="small"),
    lambda p: p["integrator2"].update(cs_p=-1e-12),
    lambda p: p["integrator1"]["curve_p"].update(c0=float("nan")),
    lambda p: p["comparator"].update(threshold_after_high=True),
])
def test_malformed_parameters_fail(edit):
    values = json.loads(json.dumps(parameter_set()))
    edit(values)
    with pytest.raises(ValueError):
        parameters.modulator(values)
