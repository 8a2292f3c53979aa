import numpy as np
import pytest

from benches import tran_dc
from measure.bitstream import decision_errors

PERIOD = 1953.125e-9
# comparator input of each strobe, volts: two below the resolution of 2 mV
INPUTS = np.array([5e-3, -5e-3, 1e-3, -20e-3, 0.3, -1e-3, 3e-3, -0.1])


def waveforms(inputs=INPUTS, sign=1, flip_at=None, end_high=False):
    """Strobe high from half to 0.95 of each period; the decision follows the input 1 ns after it rises."""
    count = len(inputs)
    time = np.linspace(0, PERIOD * count, 200001)
    index = np.clip(np.floor(time / PERIOD).astype(int), 0, count - 1)
    phase = time / PERIOD - index
    strobe = np.where((phase >= 0.5) & (phase < 0.95), 1.8, 0.0)
    if end_high:
        strobe[(index == count - 1) & (phase >= 0.5)] = 1.8
    difference = inputs[index]
    delayed = np.clip(np.floor((time - 0.5 * PERIOD - 1e-9) / PERIOD).astype(int), 0, count - 1)
    decision = np.where(sign * inputs[delayed] > 0, 1.8, 0.0)
    if flip_at is not None:
        late = (index == flip_at) & (phase > 0.8)
        decision[late] = 1.8 - decision[late]
    return time, strobe, decision, difference


def test_right_decisions():
    assert decision_errors(*waveforms(), 0.9, 2e-3) == (8, 0, 0)


def test_inverted_decisions_count_only_inputs_over_the_resolution():
    assert decision_errors(*waveforms(sign=-1), 0.9, 2e-3) == (8, 6, 0)


def test_each_sign_of_wrong_decision_counts():
    positive = INPUTS.copy()
    time, strobe, decision, difference = waveforms(positive)
    low_on_positive = decision.copy()
    low_on_positive[(difference > 0.01) & (strobe > 0.9)] = 0.0
    high_on_negative = decision.copy()
    high_on_negative[(difference < -0.01) & (strobe > 0.9)] = 1.8
    assert decision_errors(time, strobe, low_on_positive, difference, 0.9, 2e-3) == (8, 1, 0)
    assert decision_errors(time, strobe, high_on_negative, difference, 0.9, 2e-3) == (8, 2, 0)


def test_flip_while_held():
    assert decision_errors(*waveforms(flip_at=3), 0.9, 2e-3) == (8, 0, 1)


def test_strobe_high_at_the_end_is_not_counted():
    assert decision_errors(*waveforms(end_high=True), 0.9, 2e-3) == (7, 0, 0)


def test_no_strobe_raises():
    time, strobe, decision, difference = waveforms()
    with pytest.raises(ValueError):
        decision_errors(time, np.zeros_like(strobe), decision, difference, 0.9, 2e-3)


def test_garbled_inputs_raise():
    time, strobe, decision, difference = waveforms()
    with pytest.raises(ValueError):
        decision_errors(time, strobe, decision[:-1], difference, 0.9, 2e-3)
    with pytest.raises(ValueError):
        decision_errors(time[::-1], strobe, decision, difference, 0.9, 2e-3)


def record(ready_time):
    """A tran_dc record with wrong decisions in its first three strobes and READY at ready_time."""
    time, strobe, decision, difference = waveforms(np.array([0.1, -0.1, 0.1, 0.1, -0.1, 0.05]))
    early = time < 3 * PERIOD
    decision[early] = 1.8 - decision[early]
    return {
        "time": time,
        "v(ready)": np.where(time >= ready_time, 1.8, 0.0),
        "v(xdut.strobe)": strobe,
        "v(xdut.d)": decision,
        "v(xdut.sp)": 0.9 + difference / 2,
        "v(xdut.sn)": 0.9 - difference / 2,
    }


def test_decisions_count_from_ready():
    assert tran_dc.decision_figures(record(3 * PERIOD), 1.8) == (3, 0, 0)
    assert tran_dc.decision_figures(record(1 * PERIOD), 1.8) == (5, 2, 0)


def test_decisions_without_ready_fail():
    with pytest.raises(ValueError, match="READY"):
        tran_dc.decision_figures(record(10 * PERIOD), 1.8)
