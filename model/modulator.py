"""The CIFF loop of gardelta, clock by clock, on each side of both integrators.

In clock n the summer and the comparator take u[n], x1[n] and x2[n] in phase 1, and phase 2 integrates
the charge q of each side's integrating capacitor, whose voltage s = Q^-1(q) follows its own charge curve:

    q1 <- p1 q1 + g1 Cs1 (+-(u + e1 - v)/2 + vg1)      vg = -(sp + sn)/2
    q2 <- p2 q2 + g2 Cs2 (x1 side +-e2/2 + vg2)         x side = +-(sp - sn)/2

The common-mode feedback holds each output pair about VCMO, so the virtual grounds take the common mode of
the two capacitor voltages, and Cs returns it as charge. A finite OTA gain A gives the delaying
integrator's factors (c = Cs/Ci, cp = Cp/Ci at the bias)

    p = (1 + (1 + cp)/A) / (1 + (1 + c + cp)/A)      g = 1 / (1 + (1 + c + cp)/A)

so that p = g = 1, a linear Ci and no errors give x1 += c1 (u - v), x2 += c2 x1 and, with the summer
weights a1 c1 = 2 a0 and a2 c1 c2 = a0, the noise transfer (1 - z^-1)^2.
"""

from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from .capacitance import CapacitanceCurve

BOLTZMANN = 1.380649e-23


@dataclass
class Integrator:
    cs_p: float                  # sampling capacitors, F
    cs_n: float
    curve_p: CapacitanceCurve    # integrating capacitance against output deviation
    curve_n: CapacitanceCurve
    gain: float = np.inf         # OTA forward gain in the integrating phase, V/V
    parasitic_p: float = 0.0     # virtual-ground load besides Cs and Ci, F
    parasitic_n: float = 0.0
    offset: float = 0.0          # differential input offset, V

    def factors(self, side):
        """(p, g) of one side."""
        cs, curve, parasitic = ((self.cs_p, self.curve_p, self.parasitic_p) if side == "p"
                                else (self.cs_n, self.curve_n, self.parasitic_n))
        if self.gain <= 0:
            raise ValueError(f"OTA gain {self.gain} is not positive")
        c = cs / curve.c0
        cp = parasitic / curve.c0
        denominator = 1 + (1 + c + cp) / self.gain
        return (1 + (1 + cp) / self.gain) / denominator, 1 / denominator

    @property
    def coefficient(self):
        """c = Cs/Ci at the bias, mean of both sides."""
        return (self.cs_p / self.curve_p.c0 + self.cs_n / self.curve_n.c0) / 2


@dataclass
class Summer:
    weights_p: tuple             # Ca0, Ca1, Ca2 of the P side, F
    weights_n: tuple
    load: float = 0.0            # other capacitance on each sum node, F

    def sides(self, u, x1p, x1n, x2p, x2n):
        a0, a1, a2 = self.weights_p
        b0, b1, b2 = self.weights_n
        positive = (a0 * u / 2 + a1 * x1p + a2 * x2p) / (a0 + a1 + a2 + self.load)
        negative = (-b0 * u / 2 + b1 * x1n + b2 * x2n) / (b0 + b1 + b2 + self.load)
        return positive - negative


@dataclass
class Comparator:
    threshold_after_high: float = 0.0    # input that a decision must exceed after a high one, V
    threshold_after_low: float = 0.0     # the same after a low one


@dataclass
class Noise:
    """Block noise figures, input-referred and differential; sampling_variances turns them into variances a clock."""
    temperature: float = 300.0           # K
    ota1_white: float = 0.0              # V^2/Hz
    ota1_bandwidth: float = 0.0          # closed-loop crossover in the integrating phase, Hz
    ota1_flicker: float = 0.0            # K of K / f^alpha, V^2/Hz at 1 Hz
    ota1_flicker_exponent: float = 1.0
    comparator: float = 0.0              # V rms at the comparator input


@dataclass
class Modulator:
    integrator1: Integrator
    integrator2: Integrator
    summer: Summer
    comparator: Comparator = field(default_factory=Comparator)
    noise: Noise = field(default_factory=Noise)
    reference: float = 0.625             # VREFP - VREFN, V
    clock: float = 512e3                 # Hz

    def sampling_variances(self):
        """Per-clock variances of the white terms at int1's input, int2's input and the comparator, V^2.

        kT/C is sampled on both sides in both phases, so the differential variance is 4 kT/Cs. OTA 1's
        thermal noise is sampled at the end of the integrating phase over the closed loop's noise bandwidth.
        """
        kt = BOLTZMANN * self.noise.temperature
        cs1 = (self.integrator1.cs_p + self.integrator1.cs_n) / 2
        cs2 = (self.integrator2.cs_p + self.integrator2.cs_n) / 2
        summer = sum(self.summer.weights_p) + self.summer.load
        first = 4 * kt / cs1 + self.noise.ota1_white * np.pi / 2 * self.noise.ota1_bandwidth
        second = 4 * kt / cs2
        decision = 2 * kt / summer + self.noise.comparator**2
        return first, second, decision

    def flicker(self, count, generator):
        """OTA 1 flicker noise at int1's input, count clocks with a one-sided density K / f^alpha."""
        if self.noise.ota1_flicker == 0:
            return np.zeros(count)
        frequency = np.fft.rfftfreq(count, 1 / self.clock)
        density = np.zeros_like(frequency)
        density[1:] = self.noise.ota1_flicker / frequency[1:] ** self.noise.ota1_flicker_exponent
        spectrum = np.fft.rfft(generator.standard_normal(count)) * np.sqrt(density * self.clock / 2)
        return np.fft.irfft(spectrum, count)

    def simulate(self, u, noisy=True, seed=1):
        """Bits (+1, -1) and the side voltages of both integrators for the differential input u, in V."""
        u = np.asarray(u, dtype=float)
        count = u.size
        if noisy:
            generator = np.random.default_rng(seed)
            first, second, decision = self.sampling_variances()
            e1 = generator.standard_normal(count) * np.sqrt(first) + self.flicker(count, generator)
            e2 = generator.standard_normal(count) * np.sqrt(second)
            ec = generator.standard_normal(count) * np.sqrt(decision)
        else:
            e1 = e2 = ec = np.zeros(count)
        e1 = e1 + self.integrator1.offset
        e2 = e2 + self.integrator2.offset

        one, two = self.integrator1, self.integrator2
        p1p, g1p = one.factors("p")
        p1n, g1n = one.factors("n")
        p2p, g2p = two.factors("p")
        p2n, g2n = two.factors("n")
        half = self.reference / 2
        q1p = q1n = q2p = q2n = 0.0
        s1p = s1n = s2p = s2n = 0.0
        above = False
        bits = np.empty(count)
        states = np.empty((count, 4))
        for n in range(count):
            states[n] = s1p, s1n, s2p, s2n
            x1 = (s1p - s1n) / 2
            x2 = (s2p - s2n) / 2
            y = self.summer.sides(u[n], x1, -x1, x2, -x2) + ec[n]
            threshold = self.comparator.threshold_after_high if above else self.comparator.threshold_after_low
            above = y > threshold
            v = half if above else -half
            bits[n] = 1.0 if above else -1.0

            drive = (u[n] + e1[n]) / 2 - v
            ground1 = -(s1p + s1n) / 2
            ground2 = -(s2p + s2n) / 2
            q2p = p2p * q2p + g2p * two.cs_p * (x1 + e2[n] / 2 + ground2)
            q2n = p2n * q2n + g2n * two.cs_n * (-x1 - e2[n] / 2 + ground2)
            q1p = p1p * q1p + g1p * one.cs_p * (drive + ground1)
            q1n = p1n * q1n + g1n * one.cs_n * (-drive + ground1)
            s1p = one.curve_p.voltage(q1p, s1p)
            s1n = one.curve_n.voltage(q1n, s1n)
            s2p = two.curve_p.voltage(q2p, s2p)
            s2n = two.curve_n.voltage(q2n, s2n)
        return Record(bits, states)


class Record(NamedTuple):
    bits: np.ndarray
    states: np.ndarray           # columns x1p, x1n, x2p, x2n: each capacitor's deviation from its bias, V

    def swing(self, start=0):
        """Peak deviation of each integrating capacitor from clock start on: (x1p, x1n, x2p, x2n)."""
        return tuple(float(value) for value in np.max(np.abs(self.states[start:]), axis=0))
