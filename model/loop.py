"""Phase-domain loop model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal


class ModelError(Exception):
    pass


@dataclass
class Filter:
    """Third-order passive filter: C2 and the series R1 C1 at the pump, R3 C3 to the varactor."""
    c1: float
    r1: float
    c2: float
    r3: float
    c3: float

    def input_impedance(self, frequency):
        """Impedance that the pump sees."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        shunt = 1.0 / (self.r1 + 1.0 / (s * self.c1))
        return 1.0 / (shunt + s * self.c2 + 1.0 / (self.r3 + 1.0 / (s * self.c3)))

    def impedance(self, frequency):
        """Transimpedance from pump current to vtune."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.input_impedance(frequency) / (1.0 + s * self.r3 * self.c3)

    def polynomials(self):
        """Numerator and denominator of the transimpedance in s, highest power first."""
        c1, r1, c2, r3, c3 = self.c1, self.r1, self.c2, self.r3, self.c3
        numerator = [r1 * c1, 1.0]
        # s (C1 + C2 + C3) + s^2 (...) + s^3 R1 C1 C2 R3 C3 expanded from the node equation
        a1 = c1 + c2 + c3
        a2 = r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2)
        a3 = r1 * c1 * c2 * r3 * c3
        denominator = [a3, a2, a1, 0.0]
        return numerator, denominator


def fit_filter(frequency, input_impedance, impedance, guess):
    """Fit the filter's five elements to its measured input impedance and transimpedance.

    The transimpedance alone fixes only four combinations of the five elements.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.concatenate([np.asarray(input_impedance, dtype=complex), np.asarray(impedance, dtype=complex)])
    if frequency.size < 6 or measured.size != 2 * frequency.size:
        raise ModelError("the impedances need at least six frequencies each")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ModelError("an impedance holds a zero or a value that is not finite")
    start = np.log([guess.c1, guess.r1, guess.c2, guess.r3, guess.c3])

    def residual(logs):
        trial = Filter(*np.exp(logs))
        ratio = np.concatenate([trial.input_impedance(frequency), trial.impedance(frequency)]) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    bounds = (start - math.log(30.0), start + math.log(30.0))
    result = optimize.least_squares(residual, start, bounds=bounds, method="trf", x_scale=1.0)
    fitted = Filter(*np.exp(result.x))
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.05:
        raise ModelError(f"the filter fit misses the measured transimpedance by {worst:.3f} (log or radians)")
    return fitted


@dataclass
class Loop:
    """Charge-pump loop in the phase domain, with time errors in seconds at the detector."""
    kvco: float          # oscillator gain, Hz/V
    icp: float           # pump current, A
    ratio: float         # oscillator frequency over reference frequency
    reference: float     # reference frequency, Hz
    filter: Filter
    delay: float = 0.0   # loop delay, s

    def __post_init__(self):
        for name in ("kvco", "icp", "ratio", "reference"):
            value = getattr(self, name)
            if not (value > 0 and math.isfinite(value)):
                raise ModelError(f"{name} must be positive, not {value}")

    def open_loop(self, frequency):
        """Open-loop gain G = Icp Z Kvco / (s N), with Kvco in Hz/V, and the loop delay."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        gain = self.icp * self.filter.impedance(frequency) * self.kvco / (s * self.ratio)
        return gain * np.exp(-s * self.delay)

    def crossover(self):
        """Frequency at which the open-loop gain falls through one."""
        def magnitude(log_frequency):
            return np.log(np.abs(self.open_loop(np.exp(log_frequency))))
        low, high = math.log(1e3), math.log(self.reference / 2)
        if magnitude(low) <= 0 or magnitude(high) >= 0:
            raise ModelError("the open-loop gain does not cross one below half the reference")
        return math.exp(optimize.brentq(magnitude, low, high, xtol=1e-9))

    def phase_margin(self):
        crossing = self.crossover()
        return 180.0 + math.degrees(np.angle(self.open_loop(crossing)))

    def error_step(self, time, step):
        """Detector time error after a step of the feedback edge, without the loop delay."""
        numerator, denominator = self.filter.polynomials()
        scale = self.icp * self.kvco / self.ratio
        # G = scale N(s) / (s D(s)), error E = s D / (s D + scale N)
        forward = np.polymul([scale], numerator)
        back = np.polymul(denominator, [1.0, 0.0])
        closed = np.polyadd(back, forward)
        system = signal.lti(back, closed)
        _, response = signal.step(system, T=np.asarray(time, dtype=float))
        return step * response


def step_error_pct(time, measured, model, step):
    """Largest difference between two step responses, as a share of the step."""
    time = np.asarray(time, dtype=float)
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if time.size < 8 or measured.size != time.size or model.size != time.size:
        raise ModelError("the step responses need at least eight matching samples")
    if step == 0:
        raise ModelError("the step is zero")
    return float(100.0 * np.max(np.abs(measured - model)) / abs(step))


def hold_error_ps(errors, count=32):
    """Peak-to-peak detector time error over the last count reference cycles, in ps."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise ModelError(f"{errors.size} reference cycles, need {count}")
    last = errors[-count:]
    return float((last.max() - last.min()) * 1e12)
