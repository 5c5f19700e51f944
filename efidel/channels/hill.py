"""The Hill channel of the involution paper."""

import math
from dataclasses import dataclass, fields

import mpmath
import numpy as np
from scipy.optimize import least_squares

from .base import PRECISE_DIGITS, Outcome, WaveformChannel, check_edge, check_samples, sample_residuals, shaped, times

ITERATIONS = 200
# tight, so that the fit stops at its minimum and not where the processor's rounding of a flat step left it
TOLERANCE = 1e-12
PICO = 1e-12
RATIO_LIMITS = (0.05, 20.0)

# 20 to 80% of t^n / (t^n + tau^n) with n = 1 takes 4 tau - tau / 4
HILL_TRANSITION = 3.75


def _delay(T, steady, far, tau_self, tau_other, power):
    """steady - tau_self * (tau_other / (T - far))^power above far, and -inf at or below it."""
    values = times(T)
    out = np.full(values.shape, -np.inf)
    inside = values > far
    out[inside] = steady - tau_self * np.exp(power * (math.log(tau_other) - np.log(values[inside] - far)))
    return shaped(out, T)


@dataclass(frozen=True)
class HillChannel(WaveformChannel):
    """f_up(t) = t^n_up / (t^n_up + tau_up^n_up), f_down(t) = tau_down^n_down / (t^n_down + tau_down^n_down).

    Solving the limiter gives delta_up(T) = steady_up - tau_up * (tau_down / (T + steady_down))^(n_down / n_up)
    at Vth 0.5, so the delay functions see only the ratio of the exponents, and another Vth only rescales
    the taus. The fit therefore holds Vth at 0.5 and n_up at 1.
    """

    tp: float
    tau_up: float
    tau_down: float
    n_up: float
    n_down: float
    vth: float

    name = "hill"

    positive = ("tau_up", "tau_down", "n_up", "n_down")

    # the waveforms' own times to Vth
    @property
    def _odds(self):
        return self.vth / (1 - self.vth)

    @property
    def steady_up(self):
        return self.tp + self.tau_up * self._odds ** (1 / self.n_up)

    @property
    def steady_down(self):
        return self.tp + self.tau_down * self._odds ** (-1 / self.n_down)

    @property
    def ratio(self):
        return self.n_down / self.n_up

    def involution_digits(self, largest):
        # the delay differs from its steady state by a power of the distance, which costs digits
        lowest = min(self.edge_up, self.edge_down)
        reach = math.log10(2 + max(largest - lowest, 0.0) / min(self.tau_up, self.tau_down))
        return PRECISE_DIGITS + math.ceil(max(self.ratio, 1 / self.ratio) * reach)

    def delta_up(self, T):
        return _delay(T, self.steady_up, self.edge_up, self.tau_up, self.tau_down, self.ratio)

    def delta_down(self, T):
        return _delay(T, self.steady_down, self.edge_down, self.tau_down, self.tau_up, 1 / self.ratio)

    def delta_precise(self, edge, T):
        """delta(edge, T) from the waveforms themselves, as an mpmath number."""
        tp, tau_up, tau_down, n_up, n_down, vth = (mpmath.mpf(getattr(self, field.name)) for field in fields(self))

        def f_up(t):
            return t**n_up / (t**n_up + tau_up**n_up)

        def f_down(t):
            return tau_down**n_down / (t**n_down + tau_down**n_down)

        def f_up_inverse(v):
            return tau_up * (v / (1 - v)) ** (1 / n_up)

        def f_down_inverse(v):
            return tau_down * ((1 - v) / v) ** (1 / n_down)

        T = mpmath.mpf(T)
        if check_edge(edge) == "rise":
            start = f_down_inverse(vth) + T + tp
            if start <= 0:
                return mpmath.ninf
            return tp + f_up_inverse(vth) - tau_up * (tau_down / start) ** (n_down / n_up)
        start = f_up_inverse(vth) + T + tp
        if start <= 0:
            return mpmath.ninf
        return tp + f_down_inverse(vth) - tau_down * (tau_up / start) ** (n_up / n_down)

    # fit
    @staticmethod
    def start(steady, transitions):
        """Fixed start: n_up = n_down = 1, taus from the output transitions, Vth 0.5."""
        tau_up, tau_down = transitions["rise"] / HILL_TRANSITION, transitions["fall"] / HILL_TRANSITION
        tp = max(0.0, min(steady["rise"] - tau_up, steady["fall"] - tau_down))
        return np.array([tp, tau_up, tau_down, 1.0])

    @classmethod
    def fit(cls, samples, steady, transitions, iterations=ITERATIONS):
        return cls.fit_outcome(samples, steady, transitions, iterations)[0]

    @classmethod
    def fit_outcome(cls, samples, steady, transitions, iterations=ITERATIONS):
        """Bounded least squares of Tp, both taus and n_down / n_up, with Vth 0.5 and n_up 1."""
        check_samples(samples, steady)
        if any(edge not in transitions for edge in ("rise", "fall")):
            raise ValueError("the Hill fit needs the transition of both edges")
        units = np.array([PICO, PICO, PICO, 1.0])
        lower = [0.0, 0.01, 0.01, math.log(RATIO_LIMITS[0])]
        upper = [max(steady.values()) / PICO, 1e4, 1e4, math.log(RATIO_LIMITS[1])]
        first = cls.start(steady, transitions) / units
        first[3] = math.log(first[3])
        first = np.clip(first, lower, upper)

        def channel(parameters):
            tp, tau_up, tau_down, log_ratio = parameters
            return cls(tp * PICO, tau_up * PICO, tau_down * PICO, 1.0, math.exp(log_ratio), 0.5)

        def residuals(parameters):
            return sample_residuals(channel(parameters), samples, steady)

        solution = least_squares(residuals, first, bounds=(lower, upper), max_nfev=iterations, method="trf",
                                 ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, x_scale="jac")
        return channel(solution.x), Outcome.of(solution)
