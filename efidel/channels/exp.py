"""The exp channel of the involution paper."""

import math
from dataclasses import dataclass

import mpmath
import numpy as np
from scipy.optimize import least_squares

from .base import PRECISE_DIGITS, Outcome, WaveformChannel, check_edge, check_samples, sample_residuals, shaped, times

ITERATIONS = 200
# tight, so that the fit stops at its minimum and not where the processor's rounding of a flat step left it
TOLERANCE = 1e-12
PICO = 1e-12  # the fit works in ps, so that its steps are of one size

LN2 = math.log(2.0)
TINY = np.finfo(float).tiny


def _delay(T, steady, far, tau_self, tau_other):
    """steady + tau_self * ln(1 - exp((far - T) / tau_other)) above far, and -inf at or below it."""
    values = times(T)
    out = np.full(values.shape, -np.inf)
    inside = values > far

    # ln(1 - e^x) without cancellation on either side of -ln 2
    x = np.minimum((far - values[inside]) / tau_other, -TINY)
    near = x > -LN2
    tail = np.empty_like(x)
    tail[near] = np.log(-np.expm1(x[near]))
    tail[~near] = np.log1p(-np.exp(x[~near]))
    out[inside] = steady + tau_self * tail
    return shaped(out, T)


@dataclass(frozen=True)
class ExpChannel(WaveformChannel):
    """f_up(t) = 1 - exp(-t / tau_up), f_down(t) = exp(-t / tau_down), times in seconds."""

    tp: float
    tau_up: float
    tau_down: float
    vth: float

    name = "exp"


    @property
    def steady_up(self):
        return self.tp - self.tau_up * math.log1p(-self.vth)

    @property
    def steady_down(self):
        return self.tp - self.tau_down * math.log(self.vth)

    def involution_digits(self, largest):
        # far from the edge the delay differs from its steady state by exp(-T / tau)
        lowest = min(self.edge_up, self.edge_down)
        reach = (largest - lowest) / min(self.tau_up, self.tau_down)
        return PRECISE_DIGITS + math.ceil(max(reach, 0.0) / math.log(10))

    def delta_up(self, T):
        return _delay(T, self.steady_up, self.edge_up, self.tau_up, self.tau_down)

    def delta_down(self, T):
        return _delay(T, self.steady_down, self.edge_down, self.tau_down, self.tau_up)

    def delta_precise(self, edge, T):
        """delta(edge, T) as an mpmath number at the caller's working precision."""
        tp, tau_up, tau_down, vth = (mpmath.mpf(value) for value in (self.tp, self.tau_up, self.tau_down, self.vth))
        steady_up = tp - tau_up * mpmath.log1p(-vth)
        steady_down = tp - tau_down * mpmath.log(vth)
        if check_edge(edge) == "rise":
            steady, far, tau_self, tau_other = steady_up, -steady_down, tau_up, tau_down
        else:
            steady, far, tau_self, tau_other = steady_down, -steady_up, tau_down, tau_up
        T = mpmath.mpf(T)
        if T <= far:
            return mpmath.ninf
        return steady + tau_self * mpmath.log(-mpmath.expm1((far - T) / tau_other))

    # fit
    @staticmethod
    def start(steady, transitions):
        """Fixed start: taus from the output transitions of an exp edge (20 to 80% is tau ln 4), Vth 0.5."""
        tau_up, tau_down = transitions["rise"] / math.log(4), transitions["fall"] / math.log(4)
        tp = max(0.0, min(steady["rise"] - tau_up * LN2, steady["fall"] - tau_down * LN2))
        return np.array([tp, tau_up, tau_down, 0.5])

    @classmethod
    def fit(cls, samples, steady, transitions, iterations=ITERATIONS):
        return cls.fit_outcome(samples, steady, transitions, iterations)[0]

    @classmethod
    def fit_outcome(cls, samples, steady, transitions, iterations=ITERATIONS):
        """Bounded least squares of both functions at once, each residual over the bound at its measured value.

        samples: {"rise": [(T, delta)], "fall": [...]}, steady and transitions {"rise": s, "fall": s}.
        """
        check_samples(samples, steady)
        if any(edge not in transitions for edge in ("rise", "fall")):
            raise ValueError("the exp fit needs the transition of both edges")
        units = np.array([PICO, PICO, PICO, 1.0])
        lower = [0.0, 0.01, 0.01, 1e-3]
        upper = [max(steady.values()) / PICO, 1e4, 1e4, 1 - 1e-3]
        first = np.clip(cls.start(steady, transitions) / units, lower, upper)

        def residuals(parameters):
            return sample_residuals(cls(*(parameters * units)), samples, steady)

        solution = least_squares(residuals, first, bounds=(lower, upper), max_nfev=iterations, method="trf",
                                 ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, x_scale="jac")
        return cls(*(solution.x * units)), Outcome.of(solution)
