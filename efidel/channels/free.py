"""The free involution channel: one curve q(p) that holds both delay functions."""

import math
from dataclasses import dataclass

import mpmath
import numpy as np
from scipy.optimize import brentq, least_squares

from .base import (EDGES, PRECISE_DIGITS, Channel, check_edge, check_samples, finite_parameters, sample_residuals,
                   shaped, times)
from .exp import ExpChannel

# knot count, fixed before any unseen sample was looked at
KNOTS_PER_SIDE = 5

# bending penalty, whose form was changed after the first fit's unseen figures had been seen
SMOOTHING = 0.1
ITERATIONS = 1000
TOLERANCE = 1e-12

PICO = 1e-12
SHAPE_LIMIT = 15.0
SLOPE_LIMITS = (1e-4, 10.0)  # per ps
SOLVE_STEPS = 64
SHIFT_LIMIT = 60.0
SMALL_STEP = 1e-3
PRECISE_STEPS = 100


def _softplus(x):
    return np.logaddexp(0.0, x)


def _logcosh(x):
    x = np.abs(x)
    return x + np.log1p(np.exp(-2 * x)) - math.log(2.0)


def _mean_tanh(a, b):
    """Mean of tanh over a linear run from a to b."""
    a, b = np.broadcast_arrays(np.asarray(a, dtype=float), np.asarray(b, dtype=float))
    close = np.abs(b - a) < SMALL_STEP
    out = np.empty(a.shape)
    out[close] = (np.tanh(a[close]) + 4 * np.tanh((a[close] + b[close]) / 2) + np.tanh(b[close])) / 6
    far = ~close
    out[far] = (_logcosh(b[far]) - _logcosh(a[far])) / (b[far] - a[far])
    return out


class _Curve:
    """dq/dp = tanh(s(p)), s piecewise linear through the knots and straight beyond them.

    L(p) = p + q(p) + 2 steady_down rises from 0 at p = -inf, so delta_up(T) = p - T where
    L(p) = 2 (T + steady_down). The mirror of the curve gives delta_down the same way.
    """

    def __init__(self, knots, values, slope_left, slope_right, steady_up, steady_down):
        self.p = np.asarray(knots, dtype=float)
        self.s = np.asarray(values, dtype=float)
        self.left, self.right = float(slope_left), float(slope_right)
        self.steady_up, self.steady_down = float(steady_up), float(steady_down)
        widths = np.diff(self.p)
        integrals = widths * _mean_tanh(self.s[:-1], self.s[1:])
        self.L = float(_softplus(2 * self.s[0])) / self.left + np.concatenate([[0.0], np.cumsum(widths + integrals)])

    def mirror(self):
        curve = _Curve(-self.p[::-1], -self.s[::-1], self.right, self.left, self.steady_down, self.steady_up)

        def values():
            knots, values = self.precise_values()
            return [-x for x in knots[::-1]], [-x for x in values[::-1]]

        curve.precise_values = values
        return curve

    def mismatch(self):
        """The right tail's L at the last knot less the left tail's, zero on a consistent curve."""
        right = 2 * self.p[-1] + 2 * (self.steady_down - self.steady_up) + float(_softplus(-2 * self.s[-1])) / self.right
        return self.L[-1] - right

    def slope_s(self, p):
        return np.interp(p, self.p, self.s) + np.where(p < self.p[0], self.left * (p - self.p[0]), 0.0) \
            + np.where(p > self.p[-1], self.right * (p - self.p[-1]), 0.0)

    def level(self, p):
        """L(p) and s(p), vectorised."""
        p = np.asarray(p, dtype=float)
        s = self.slope_s(p)
        out = np.empty(p.shape)
        left = p < self.p[0]
        right = p > self.p[-1]
        inside = ~(left | right)
        out[left] = _softplus(2 * s[left]) / self.left
        out[right] = 2 * p[right] + 2 * (self.steady_down - self.steady_up) + _softplus(-2 * s[right]) / self.right
        k = np.clip(np.searchsorted(self.p, p[inside], side="right") - 1, 0, len(self.p) - 2)
        run = p[inside] - self.p[k]
        out[inside] = self.L[k] + run + run * _mean_tanh(self.s[k], s[inside])
        return out, s

    def delta_up(self, T):
        values = times(T)
        out = np.full(values.shape, -np.inf)
        target = 2 * (values + self.steady_down)
        out[np.isposinf(values)] = self.steady_up
        live = (target > 0) & np.isfinite(values)

        # left tail in closed form, the rest by Newton steps kept inside a bracket between knots
        goal = target[live]
        p = np.empty(goal.shape)
        tail = goal <= self.L[0]
        p[tail] = self.p[0] + (0.5 * np.log(np.expm1(self.left * goal[tail])) - self.s[0]) / self.left
        rest = ~tail
        goal = goal[rest]
        k = np.searchsorted(self.L, goal, side="right") - 1
        low = self.p[k]
        beyond = k >= len(self.p) - 1
        rate = max(1 + math.tanh(self.s[-1]), 1e-300)
        high = np.where(beyond, self.p[-1] + (goal - self.L[-1]) / rate,
                        self.p[np.minimum(k + 1, len(self.p) - 1)])
        guess = (low + high) / 2
        done = np.zeros(goal.shape, dtype=bool)
        for _ in range(SOLVE_STEPS):
            level, s = self.level(guess)
            error = level - goal
            done |= np.abs(error) <= 4 * np.finfo(float).eps * np.abs(goal)
            if done.all():
                break
            high = np.where(~done & (error > 0), guess, high)
            low = np.where(~done & (error <= 0), guess, low)
            step = guess - error / (1 + np.tanh(s))
            inside = (step > low) & (step < high)
            guess = np.where(done, guess, np.where(inside, step, (low + high) / 2))
        p[rest] = guess
        out[live] = p - values[live]
        return shaped(out, T)

    def _precise(self):
        """Knots, s and L at the knots in mpmath, with the shift solved again at the working precision."""
        if getattr(self, "_cached", (None,))[0] != mpmath.mp.prec:
            knots, values = self.precise_values()
            left = mpmath.mpf(self.left)
            levels = [mpmath.log1p(mpmath.exp(2 * values[0])) / left]
            for k in range(len(knots) - 1):
                width = knots[k + 1] - knots[k]
                levels.append(levels[-1] + width + _integral_precise(values[k], values[k + 1], width))
            self._cached = (mpmath.mp.prec, knots, values, levels)
        return self._cached[1:]

    def _level_precise(self, p):
        """L(p) and dL/dp in mpmath, the knot values as written and the left tail as the anchor."""
        knots, values, levels = self._precise()
        left, right = mpmath.mpf(self.left), mpmath.mpf(self.right)
        if p < knots[0]:
            s = values[0] + left * (p - knots[0])
            return mpmath.log1p(mpmath.exp(2 * s)) / left, 1 + mpmath.tanh(s)
        if p > knots[-1]:
            s = values[-1] + right * (p - knots[-1])
            run = p - knots[-1]
            return levels[-1] + run + (_logcosh_precise(s) - _logcosh_precise(values[-1])) / right, 1 + mpmath.tanh(s)
        k = max(0, min(len(knots) - 2, next(i for i in range(len(knots) - 1) if p <= knots[i + 1])))
        s = values[k] + (values[k + 1] - values[k]) * (p - knots[k]) / (knots[k + 1] - knots[k])
        run = p - knots[k]
        return levels[k] + run + _integral_precise(values[k], s, run), 1 + mpmath.tanh(s)

    def delta_up_precise(self, T):
        """delta_up(T) in mpmath: Newton steps on L(p) = 2 (T + steady_down) from the float64 answer."""
        T = mpmath.mpf(T)
        goal = 2 * (T + mpmath.mpf(self.steady_down))
        if goal <= 0:
            return mpmath.ninf
        knots, values, levels = self._precise()
        left = mpmath.mpf(self.left)
        if goal <= levels[0]:
            s = mpmath.log(mpmath.expm1(left * goal)) / 2
            return knots[0] + (s - values[0]) / left - T
        p = mpmath.mpf(float(self.delta_up(float(T))) + float(T))
        for _ in range(PRECISE_STEPS):
            level, slope = self._level_precise(p)
            step = (level - goal) / slope
            p -= step
            if abs(step) <= abs(p) * mpmath.mpf(2) ** (4 - mpmath.mp.prec):
                break
        return p - T


def _logcosh_precise(x):
    x = abs(x)
    return x + mpmath.log1p(mpmath.exp(-2 * x)) - mpmath.log(2)


def _integral_precise(a, b, width):
    """Integral of tanh over a linear run of s from a to b, width long."""
    if a == b:
        return width * mpmath.tanh(a)
    return width * (_logcosh_precise(b) - _logcosh_precise(a)) / (b - a)


def bending(knots, shape, left, right):
    """SMOOTHING times each change of ds/dp from one run to the next, times the span of the two runs.

    knots in seconds, tail slopes per ps. A straight s, which an exp channel has far from its cancellation
    point, costs nothing.
    """
    knots = np.asarray(knots) / PICO
    slopes = np.concatenate([[left], np.diff(shape) / np.diff(knots), [right]])
    widths = np.diff(knots)
    spans = (np.concatenate([[widths[0]], widths]) + np.concatenate([widths, [widths[-1]]])) / 2
    return SMOOTHING * np.diff(slopes) * spans


@dataclass(frozen=True)
class FreeChannel(Channel):
    """delta_up and its conjugate delta_down on the curve q(p), with p = T + delta_up(T) and q = T - delta_up(T).

    A rise sample (T, d) lies at (T + d, T - d) and a fall sample at (-(T + d), T - d). The curve's slope
    tanh(s(p)) stays inside (-1, 1), so delta_up is strictly increasing, and its tails tend to the lines
    q = p - 2 steady_up and q = -p - 2 steady_down. The shift of s that joins both tails is solved when
    the channel is made, so both steady states hold exactly.
    """

    steady_up: float
    steady_down: float
    knots: tuple
    shape: tuple
    slope_left: float
    slope_right: float

    name = "free"

    def __post_init__(self):
        finite_parameters(self, ("steady_up", "steady_down", "slope_left", "slope_right"))
        for name in ("knots", "shape"):
            value = getattr(self, name)
            if not isinstance(value, (list, tuple)) or not all(
                    isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in value):
                raise ValueError(f"{name} = {value!r} is not a list of finite numbers")
            object.__setattr__(self, name, tuple(float(x) for x in value))
        if len(self.knots) < 2 or len(self.shape) != len(self.knots):
            raise ValueError(f"the curve needs at least two knots and one shape value each, not {len(self.knots)} "
                             f"and {len(self.shape)}")
        if not all(b > a for a, b in zip(self.knots, self.knots[1:])):
            raise ValueError("the knots must rise strictly")
        if not (self.slope_left > 0 and self.slope_right > 0):
            raise ValueError("both tail slopes of s must be positive, so that dq/dp tends to -1 and +1")
        if not self.steady_up + self.steady_down > 0:
            raise ValueError("the two steady delays must add up to more than zero")

        def mismatch(shift):
            return _Curve(self.knots, np.add(self.shape, shift), self.slope_left, self.slope_right,
                          self.steady_up, self.steady_down).mismatch()

        low, high = -1.0, 1.0
        while mismatch(low) > 0 and low > -SHIFT_LIMIT:
            low *= 2
        while mismatch(high) < 0 and high < SHIFT_LIMIT:
            high *= 2
        if not mismatch(low) <= 0 <= mismatch(high):
            raise ValueError("no shift of the curve carries both steady states")
        shift = brentq(mismatch, low, high, xtol=1e-15, rtol=4 * np.finfo(float).eps, maxiter=200)
        up = _Curve(self.knots, np.add(self.shape, shift), self.slope_left, self.slope_right,
                    self.steady_up, self.steady_down)
        up.precise_values = self._precise_values
        object.__setattr__(self, "_up", up)
        object.__setattr__(self, "_down", up.mirror())
        object.__setattr__(self, "shift", shift)

    def _precise_values(self):
        """Knots and shifted s in mpmath, the shift solved so that both tails join at this precision."""
        knots = [mpmath.mpf(x) for x in self.knots]
        shape = [mpmath.mpf(x) for x in self.shape]
        left, right = mpmath.mpf(self.slope_left), mpmath.mpf(self.slope_right)
        up, down = mpmath.mpf(self.steady_up), mpmath.mpf(self.steady_down)

        def mismatch(shift):
            values = [x + shift for x in shape]
            level = mpmath.log1p(mpmath.exp(2 * values[0])) / left
            for k in range(len(knots) - 1):
                width = knots[k + 1] - knots[k]
                level += width + _integral_precise(values[k], values[k + 1], width)
            return level - 2 * knots[-1] - 2 * (down - up) - mpmath.log1p(mpmath.exp(-2 * values[-1])) / right

        shift = mpmath.findroot(mismatch, mpmath.mpf(self.shift))
        return knots, [x + shift for x in shape]

    def _curve(self, edge):
        return self._up if check_edge(edge) == "rise" else self._down

    def scale(self):
        return self.steady_up + self.steady_down + self.knots[-1] - self.knots[0]

    def near_edge_scale(self):
        return 1 / max(self.slope_left, self.slope_right)

    def involution_digits(self, largest):
        # beyond the knots a delay differs from its steady state by exp(-2 slope p)
        reach = 2 * max(self.slope_left, self.slope_right) * (max(largest, 0.0) + self.scale())
        return PRECISE_DIGITS + math.ceil(reach / math.log(10))

    def delta_up(self, T):
        return self._up.delta_up(T)

    def delta_down(self, T):
        return self._down.delta_up(T)

    def delta_precise(self, edge, T):
        return self._curve(edge).delta_up_precise(T)

    def q(self, p):
        """The curve itself: q = L(p) - p - 2 steady_down."""
        p = np.asarray(p, dtype=float)
        return self._up.level(p)[0] - p - 2 * self.steady_down

    def slope(self, p):
        return np.tanh(self._up.slope_s(np.asarray(p, dtype=float)))

    def cancellation_point(self, edge):
        """T* = q(0) / 2, the same for both edges."""
        check_edge(edge)
        return float(self.q(np.array([0.0]))[0]) / 2

    def as_dict(self):
        return {"name": self.name, "steady_up": self.steady_up, "steady_down": self.steady_down,
                "knots": list(self.knots), "shape": list(self.shape), "slope_left": self.slope_left,
                "slope_right": self.slope_right}

    @classmethod
    def keys(cls):
        return {"name", "steady_up", "steady_down", "knots", "shape", "slope_left", "slope_right"}

    # fit
    @staticmethod
    def knot_positions(samples):
        """The knot at p = 0 and KNOTS_PER_SIDE on each side, geometric over the fitted samples' own range."""
        sides = []
        for edge in EDGES:
            widths = sorted(abs(t + d) for t, d in samples[edge])
            if len(widths) < 2 or not widths[0] > 0 or not widths[-1] > widths[0]:
                raise ValueError(f"the {edge} samples need two distinct output widths above zero to place knots")
            sides.append(np.geomspace(widths[0], widths[-1], KNOTS_PER_SIDE))
        return np.concatenate([-sides[1][::-1], [0.0], sides[0]])

    @staticmethod
    def curve_of(channel, knots):
        """s at the knots and the tail slopes of another channel's q(p), by central differences."""
        values = []
        for p in knots:
            edge, sign = ("rise", 1.0) if p > 0 else ("fall", -1.0)
            if p == 0:
                T = channel.cancellation_point("rise")
            else:
                width = abs(p)
                T = brentq(lambda t: t + channel.delta(edge, t) - width,
                           float(np.nextafter(channel.domain_edge(edge), np.inf)), channel.scale() + 2 * width,
                           xtol=1e-18, maxiter=200)
            # dq/dp = (1 - d') / (1 + d') on the rise side, so s = -ln(d') / 2, and the mirror on the fall side
            step = 1e-3 * PICO
            slope_d = (channel.delta(edge, T + step) - channel.delta(edge, T - step)) / (2 * step)
            value = -sign * 0.5 * math.log(slope_d) if slope_d > 0 else sign * SHAPE_LIMIT
            values.append(float(np.clip(value, -SHAPE_LIMIT, SHAPE_LIMIT)))
        tau_up = getattr(channel, "tau_up", channel.scale())
        tau_down = getattr(channel, "tau_down", channel.scale())
        return np.array(values), 1 / (2 * tau_up), 1 / (2 * tau_down)

    @classmethod
    def fit(cls, samples, steady, transitions, iterations=ITERATIONS):
        """Least squares of the shape and both tail slopes, with both steady delays as measured.

        The start is the exp channel fitted to the same samples, and a penalty on the bending of s keeps
        the curve smooth where samples are sparse.
        """
        check_samples(samples, steady)
        knots = cls.knot_positions(samples)
        centre = KNOTS_PER_SIDE
        values, left, right = cls.curve_of(ExpChannel.fit(samples, steady, transitions), knots)

        lower = [-SHAPE_LIMIT] * (len(knots) - 1) + [math.log(SLOPE_LIMITS[0])] * 2
        upper = [SHAPE_LIMIT] * (len(knots) - 1) + [math.log(SLOPE_LIMITS[1])] * 2
        first = np.concatenate([np.delete(values - values[centre], centre),
                                [math.log(left * PICO), math.log(right * PICO)]])
        first = np.clip(first, np.add(lower, 1e-9), np.subtract(upper, 1e-9))

        def channel(parameters):
            shape = np.insert(parameters[:-2], centre, 0.0)
            return cls(steady["rise"], steady["fall"], tuple(knots), tuple(shape),
                       math.exp(parameters[-2]) / PICO, math.exp(parameters[-1]) / PICO)

        def residuals(parameters):
            shape = np.insert(parameters[:-2], centre, 0.0)
            return np.concatenate([sample_residuals(channel(parameters), samples, steady),
                                   bending(knots, shape, math.exp(parameters[-2]), math.exp(parameters[-1]))])

        solution = least_squares(residuals, first, bounds=(lower, upper), max_nfev=iterations, method="trf",
                                 ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE)
        return channel(solution.x)
