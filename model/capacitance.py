"""Integrating capacitance against voltage: a polynomial fit, its charge and the inverse of the charge."""

import numpy as np


class CapacitanceCurve:
    """C(s) = c0 (1 + k1 s + k2 s^2 + ...), with s the capacitor's deviation from its bias in volts.

    Outside the span of the fit, from low to high, C holds its value at the nearer end, so that the charge
    stays monotonic and a swing past the measured window still has a voltage.
    """

    def __init__(self, c0, coefficients=(), low=-np.inf, high=np.inf):
        if not np.isfinite(c0) or c0 <= 0:
            raise ValueError(f"bias capacitance {c0} is not positive")
        self.c0 = float(c0)
        self.coefficients = tuple(float(k) for k in coefficients)
        if not all(np.isfinite(self.coefficients)):
            raise ValueError("capacitance coefficients are not finite")
        if not low < 0 < high:
            raise ValueError(f"the fitted span {low} to {high} V does not hold the bias")
        self.low, self.high = float(low), float(high)
        for end in (low, high):
            if np.isfinite(end) and self._polynomial(end) <= 0:
                raise ValueError(f"the fitted capacitance is not positive at {end} V")

    def _polynomial(self, s):
        total = 1.0
        for power, k in enumerate(self.coefficients, start=1):
            total = total + k * s**power
        return self.c0 * total

    def _integral(self, s):
        total = s
        for power, k in enumerate(self.coefficients, start=1):
            total = total + k * s ** (power + 1) / (power + 1)
        return self.c0 * total

    def capacitance(self, s):
        return self._polynomial(min(max(s, self.low), self.high))

    def charge(self, s):
        """Charge moved onto the capacitor from the bias to the deviation s."""
        end = min(max(s, self.low), self.high)
        return self._integral(end) + self._polynomial(end) * (s - end)

    def voltage(self, q, guess=0.0):
        """Deviation that holds charge q, by Newton steps from guess."""
        s = guess
        for _ in range(50):
            step = (self.charge(s) - q) / self.capacitance(s)
            s -= step
            if abs(step) < 1e-12:
                return s
        raise ValueError(f"no voltage holds {q:.4e} C on the fitted curve")


def fit(deviation, capacitance, order=3):
    """Least-squares polynomial fit of measured capacitance against deviation from the bias.

    The bias capacitance c0 is the fitted value at zero, the coefficients are normalised to it, and the
    curve holds its end values beyond the measured span.
    """
    deviation = np.asarray(deviation, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if deviation.ndim != 1 or deviation.shape != capacitance.shape:
        raise ValueError("deviation and capacitance must be one-dimensional and of one length")
    if deviation.size < order + 2:
        raise ValueError(f"{deviation.size} points are too few for a fit of order {order}")
    if not (np.all(np.isfinite(deviation)) and np.all(np.isfinite(capacitance))):
        raise ValueError("deviation or capacitance is not finite")
    if np.any(capacitance <= 0):
        raise ValueError("a measured capacitance is not positive")
    if not (deviation.min() < 0 < deviation.max()):
        raise ValueError("the sweep must span the bias")
    polynomial = np.polynomial.polynomial.polyfit(deviation, capacitance, order)
    c0 = polynomial[0]
    return CapacitanceCurve(c0, polynomial[1:] / c0, deviation.min(), deviation.max())
