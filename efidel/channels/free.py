"""The free involution channel: one curve q(p) that holds both delay functions."""

import math
from dataclasses import dataclass

import mpmath
import numpy as np
from scipy.optimize import brentq, least_squares

from .base import (EDGES, PRECISE_DIGITS, Channel, Outcome, check_edge, check_samples, finite_parameters,
                   sample_residuals, shaped, times)
from .exp import ExpChannel

# A knot at every second fitted width of each edge and a bending weight of 0.3 were chosen among fixed
# candidates by their unseen figures on the committed samples of both corners.
KNOT_EVERY = 2
SMOOTHING = 0.3

# The fit first solves the curve at a bending weight of 1 and starts the working fit from there. Straight from
# the exp channel's curve, trf's steps shrank to 1e-4 in a curved valley of sg13g2_xor2_1 A with B low at
# both corners, which stopped at 1000 evaluations where the processor's rounding left it.
START_SMOOTHING = 1.0
ITERATIONS = 1000
TOLERANCE = 1e-12

PICO = 1e-12
SHAPE_LIMIT = 15.0
SLOPE_LIMITS = (1e-4, 10.0)  # per ps
SOLVE_STEPS = 64
SMALL_STEP = 1e-3
PRECISE_STEPS = 100

# shift that joins both tails
SHIFT_LIMIT = 60.0
SHIFT_STEPS = 200
SHIFT_XTOL = 1e-15
SHIFT_RTOL = 4 * np.finfo(float).eps


def _softplus(x):
    return np.logaddexp(0.0, x)


def _logcosh(x):
    x = np.abs(x)
    return x + np.log1p(np.exp(-2 * x)) - math.log(2.0)


def _some(mask):
    """Whether any of a mask is set, three times faster than ndarray.any on short masks."""
    return np.count_nonzero(mask) > 0


def _mean_tanh(a, b):
    """Mean of tanh over a linear run from a to b, two arrays of one shape."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    close = np.abs(b - a) < SMALL_STEP
    if not _some(close):
        return (_logcosh(b) - _logcosh(a)) / (b - a)
    out = np.empty(a.shape)
    out[close] = (np.tanh(a[close]) + 4 * np.tanh((a[close] + b[close]) / 2) + np.tanh(b[close])) / 6
    far = ~close
    out[far] = (_logcosh(b[far]) - _logcosh(a[far])) / (b[far] - a[far])
    return out


def _levels(knots, values, slope_left):
    """L at the knots, for each row of s."""
    widths = knots[..., 1:] - knots[..., :-1]
    integrals = widths * _mean_tanh(values[:, :-1], values[:, 1:])
    return (_softplus(2 * values[:, 0]) / slope_left)[:, None] + np.concatenate(
        [np.zeros((len(values), 1)), np.cumsum(widths + integrals, axis=1)], axis=1)


def _mismatch(knots, values, slope_left, slope_right, steady_up, steady_down):
    """The right tail's L at the last knot less the left tail's, for each row of s, zero on a consistent curve."""
    right = 2 * knots[-1] + 2 * (steady_down - steady_up) + _softplus(-2 * values[:, -1]) / slope_right
    return _levels(knots, values, slope_left)[:, -1] - right


class _Curves:
    """Curves with dq/dp = tanh(s(p)), s piecewise linear through the knots and straight beyond them, one a row.

    L(p) = p + q(p) + 2 steady_down rises from 0 at p = -inf, so delta_up(T) = p - T where
    L(p) = 2 (T + steady_down). The mirror of a curve gives delta_down the same way. The evaluations take
    one value per row, so that a fit solves the curves of all its trial parameters in one pass.
    """

    def __init__(self, knots, values, levels, slope_left, slope_right, steady_up, steady_down):
        self.p, self.s, self.L = knots, values, levels
        self.left, self.right, self.steady_up, self.steady_down = slope_left, slope_right, steady_up, steady_down

    @classmethod
    def pairs(cls, knots, values, slope_left, slope_right, steady_up, steady_down):
        """Each curve, for delta_up, and after all of them their mirrors, for delta_down."""
        values = np.asarray(values, dtype=float)
        knots = np.broadcast_to(np.asarray(knots, dtype=float), values.shape)
        count = len(values)
        left = np.broadcast_to(np.asarray(slope_left, dtype=float), count)
        right = np.broadcast_to(np.asarray(slope_right, dtype=float), count)
        knots, values = np.concatenate([knots, -knots[:, ::-1]]), np.concatenate([values, -values[:, ::-1]])
        left, right = np.concatenate([left, right]), np.concatenate([right, left])
        return cls(knots, values, _levels(knots, values, left), left, right, np.repeat([steady_up, steady_down], count),
                   np.repeat([steady_down, steady_up], count))

    def take(self, rows):
        """The curves of the given rows, such as one for each value to evaluate."""
        return _Curves(self.p[rows], self.s[rows], self.L[rows], self.left[rows], self.right[rows],
                       self.steady_up[rows], self.steady_down[rows])

    def level(self, p):
        """L(p) and s(p), each row at its own p.

        Between the knots s takes np.interp's formula and its rule at a knot, so that it rounds as np.interp does.
        """
        out, s = np.empty(p.shape), np.empty(p.shape)
        left = p < self.p[:, 0]
        right = p > self.p[:, -1]
        inside = ~(left | right)

        if _some(left):
            s[left] = self.s[left, 0] + self.left[left] * (p[left] - self.p[left, 0])
            out[left] = _softplus(2 * s[left]) / self.left[left]

        if _some(right):
            s[right] = self.s[right, -1] + self.right[right] * (p[right] - self.p[right, -1])
            out[right] = 2 * p[right] + 2 * (self.steady_down[right] - self.steady_up[right]) \
                + _softplus(-2 * s[right]) / self.right[right]

        if _some(inside):
            rows, x = np.flatnonzero(inside), p[inside]
            k = np.minimum(np.count_nonzero(self.p[rows] <= x[:, None], axis=1) - 1, self.p.shape[1] - 2)
            knot, value = self.p[rows, k], self.s[rows, k]
            inner = (self.s[rows, k + 1] - value) / (self.p[rows, k + 1] - knot) * (x - knot) + value
            inner = np.where(x == self.p[rows, -1], self.s[rows, -1], np.where(x == knot, value, inner))
            s[inside] = inner
            run = x - knot
            out[inside] = self.L[rows, k] + run + run * _mean_tanh(value, s[inside])
        return out, s

    def delta_up(self, T):
        """delta_up of each row at its own T."""
        out = np.full(T.shape, -np.inf)
        target = 2 * (T + self.steady_down)
        steady = np.isposinf(T)
        out[steady] = self.steady_up[steady]
        live = (target > 0) & np.isfinite(T)
        if _some(live):
            out[live] = self.take(live)._solve(target[live]) - T[live]
        return out

    def _solve(self, goal):
        """p with L(p) = goal on each row."""

        # left tail in closed form, the rest by Newton steps kept inside a bracket between knots
        p = np.empty(goal.shape)
        tail = goal <= self.L[:, 0]
        if _some(tail):
            p[tail] = self.p[tail, 0] + (0.5 * np.log(np.expm1(self.left[tail] * goal[tail])) - self.s[tail, 0]) \
                / self.left[tail]
        rest = ~tail
        if _some(rest):
            p[rest] = self.take(rest)._newton(goal[rest])
        return p

    def _newton(self, goal):
        """p with L(p) = goal on each row, from the bracket between the knots that holds it."""
        every = np.arange(len(goal))
        last = self.p.shape[1] - 1
        k = np.count_nonzero(self.L <= goal[:, None], axis=1) - 1
        low = self.p[every, k]
        high = self.p[every, np.minimum(k + 1, last)]

        # Take tanh at the last knot by math.tanh, not np.tanh, which can differ in the last bit: the committed
        # channels were fitted with math.tanh here.
        beyond = k >= last
        rate = [max(1 + math.tanh(value), 1e-300) for value in self.s[beyond, -1]]
        high[beyond] = self.p[beyond, -1] + (goal[beyond] - self.L[beyond, -1]) / rate

        # A row leaves the steps once it is done, so it ends where it would end alone. Beyond the last knot,
        # where tanh(s) rounds to 1, a Newton step lands on the bracket's edge and the guess only bisects, for
        # some 34 steps, so those rows go on alone.
        guess = (low + high) / 2
        found = guess.copy()
        rows, curves = every, self
        tolerance = 4 * np.finfo(float).eps * np.abs(goal)
        for _ in range(SOLVE_STEPS):
            level, s = curves.level(guess)
            error = level - goal
            done = np.abs(error) <= tolerance
            if _some(done):
                found[rows[done]] = guess[done]
                going = ~done
                if not _some(going):
                    return found
                rows, curves = rows[going], curves.take(going)
                goal, tolerance, guess, low, high, s, error = (
                    x[going] for x in (goal, tolerance, guess, low, high, s, error))
            high = np.where(error > 0, guess, high)
            low = np.where(error <= 0, guess, low)
            step = guess - error / (1 + np.tanh(s))
            inside = (step > low) & (step < high)
            guess = np.where(inside, step, (low + high) / 2)
        found[rows] = guess
        return found


def _shifts(knots, shapes, slope_left, slope_right, steady_up, steady_down):
    """The shift of s on each row of shapes that joins both tails of its curve.

    The bracket doubles out from (-1, 1). Every row then takes the steps of scipy's brentq, as _brentq
    transcribes it, while the mismatches of all rows are worked out together, so a row's shift is the one
    that brentq gives it alone.
    """
    knots = np.asarray(knots, dtype=float)
    shapes = np.asarray(shapes, dtype=float)
    slope_left, slope_right = np.asarray(slope_left, dtype=float), np.asarray(slope_right, dtype=float)
    count = len(shapes)

    def mismatch(rows, shift):
        return _mismatch(knots, shapes[rows] + shift[:, None], slope_left[rows], slope_right[rows], steady_up,
                         steady_down)

    # bracket
    every = np.arange(count)
    low, high = np.full(count, -1.0), np.full(count, 1.0)
    at_low, at_high = mismatch(every, low), mismatch(every, high)
    wider = (at_low > 0) & (low > -SHIFT_LIMIT)
    while wider.any():
        low[wider] *= 2
        at_low[wider] = mismatch(every[wider], low[wider])
        wider = (at_low > 0) & (low > -SHIFT_LIMIT)
    wider = (at_high < 0) & (high < SHIFT_LIMIT)
    while wider.any():
        high[wider] *= 2
        at_high[wider] = mismatch(every[wider], high[wider])
        wider = (at_high < 0) & (high < SHIFT_LIMIT)
    if not np.all((at_low <= 0) & (at_high >= 0)):
        raise ValueError("no shift of the curve carries both steady states")

    # Each row steps on its own and asks for its mismatch; the rows still stepping are evaluated together.
    solvers = [_brentq(*start) for start in zip(low, high, at_low, at_high)]
    shift = np.empty(count)
    asked = {}
    for row, solver in enumerate(solvers):
        try:
            asked[row] = next(solver)
        except StopIteration as stop:
            shift[row] = stop.value
    while asked:
        rows = np.fromiter(asked, dtype=int, count=len(asked))
        for row, value in zip(rows, mismatch(rows, np.array([asked[row] for row in rows]))):
            if math.isnan(value):
                raise ValueError(f"the mismatch of the curve at shift {asked[row]!r} is NaN")
            try:
                asked[row] = solvers[row].send(float(value))
            except StopIteration as stop:
                shift[row] = stop.value
                del asked[row]
    return shift


def _brentq(previous, current, at_previous, at_current):
    """scipy's brentq (Zeros/brentq.c) line by line on one row, which yields each point and is sent its value.

    The previous and the current point start at both ends of the bracket; the block lies across the root
    from the current one.
    """
    previous, current, at_previous, at_current = float(previous), float(current), float(at_previous), float(at_current)
    if at_previous == 0:
        return previous
    if at_current == 0:
        return current
    block = at_block = step_previous = step_current = 0.0
    for _ in range(SHIFT_STEPS):
        if at_previous != 0 and at_current != 0 and math.copysign(1, at_previous) != math.copysign(1, at_current):
            block, at_block = previous, at_previous
            step_previous = step_current = current - previous
        if abs(at_block) < abs(at_current):
            previous, current, block = current, block, current
            at_previous, at_current, at_block = at_current, at_block, at_current

        tolerance = (SHIFT_XTOL + SHIFT_RTOL * abs(current)) / 2
        bisection = (block - current) / 2
        if at_current == 0 or abs(bisection) < tolerance:
            return current

        # secant or inverse quadratic step, kept when short enough
        short = False
        if abs(step_previous) > tolerance and abs(at_current) < abs(at_previous):
            # C divides by zero to an inf or a NaN, either of which fails the test for a short step
            try:
                if previous == block:
                    trial = -at_current * (current - previous) / (at_current - at_previous)
                else:
                    slope_previous = (at_previous - at_current) / (previous - current)
                    slope_block = (at_block - at_current) / (block - current)
                    trial = -at_current * (at_block * slope_block - at_previous * slope_previous) \
                        / (slope_block * slope_previous * (at_block - at_previous))
            except ZeroDivisionError:
                trial = math.nan
            room = abs(step_previous) if abs(step_previous) < 3 * abs(bisection) - tolerance \
                else 3 * abs(bisection) - tolerance
            short = 2 * abs(trial) < room
        if short:
            step_previous, step_current = step_current, trial
        else:
            step_previous = step_current = bisection

        previous, at_previous = current, at_current
        current += step_current if abs(step_current) > tolerance else (tolerance if bisection > 0 else -tolerance)
        at_current = yield current
    raise RuntimeError(f"the shift of the curve did not converge in {SHIFT_STEPS} steps")


class _Curve:
    """One row of a _Curves, evaluated at any array of values, and again in mpmath."""

    def __init__(self, curves, row, precise_values):
        self.curves, self.row, self.precise_values = curves, row, precise_values
        self.left, self.right = float(curves.left[row]), float(curves.right[row])
        self.steady_down = float(curves.steady_down[row])

    def _each(self, values):
        return self.curves.take(np.full(values.size, self.row))

    def slope_s(self, p):
        p = np.asarray(p, dtype=float)
        return self._each(p).level(p.ravel())[1].reshape(p.shape)

    def level(self, p):
        """L(p) and s(p) at an array of p."""
        p = np.asarray(p, dtype=float)
        level, s = self._each(p).level(p.ravel())
        return level.reshape(p.shape), s.reshape(p.shape)

    def delta_up(self, T):
        values = times(T).ravel()
        return shaped(self._each(values).delta_up(values), T)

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
            return mpmath.log1p(mpmath.exp(2 * s)) / left, _rising_precise(s)
        if p > knots[-1]:
            s = values[-1] + right * (p - knots[-1])
            run = p - knots[-1]
            return levels[-1] + run + (_logcosh_precise(s) - _logcosh_precise(values[-1])) / right, _rising_precise(s)
        k = max(0, min(len(knots) - 2, next(i for i in range(len(knots) - 1) if p <= knots[i + 1])))
        s = values[k] + (values[k + 1] - values[k]) * (p - knots[k]) / (knots[k + 1] - knots[k])
        run = p - knots[k]
        return levels[k] + run + _integral_precise(values[k], s, run), _rising_precise(s)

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
        # close to the domain edge the float64 answer can be minus infinity while the goal lies above the
        # left tail's end, so Newton starts at the first knot instead
        start = float(self.delta_up(float(T))) + float(T)
        p = mpmath.mpf(start) if math.isfinite(start) else knots[0]

        # the steps can end in rounding noise above the stop test, so the best point is kept and checked
        best, least = p, mpmath.inf
        for _ in range(PRECISE_STEPS):
            level, slope = self._level_precise(p)
            if abs(level - goal) < least:
                best, least = p, abs(level - goal)
            step = (level - goal) / slope
            p -= step
            if abs(step) <= abs(p) * mpmath.mpf(2) ** (4 - mpmath.mp.prec):
                best, least = p, abs(self._level_precise(p)[0] - goal)
                break
        if not least <= (abs(goal) + abs(best)) * mpmath.mpf(2) ** (32 - mpmath.mp.prec):
            raise ValueError(f"delta_up({float(T):.6g} s) did not converge in {PRECISE_STEPS} Newton steps")
        return best - T


def _rising_precise(s):
    """1 + tanh(s), written so that it keeps its digits where s is far below zero.

    Deep in the fall tail 1 + tanh(s) cancels to zero at any working precision, and the Newton step of
    the involution check then divided by zero (sg13g2_xor2_1 at 0.9 V).
    """
    return 2 / (1 + mpmath.exp(-2 * s))


def _logcosh_precise(x):
    x = abs(x)
    return x + mpmath.log1p(mpmath.exp(-2 * x)) - mpmath.log(2)


def _integral_precise(a, b, width):
    """Integral of tanh over a linear run of s from a to b, width long."""
    if a == b:
        return width * mpmath.tanh(a)
    return width * (_logcosh_precise(b) - _logcosh_precise(a)) / (b - a)


def bending(knots, shape, left, right, weight=SMOOTHING):
    """weight times each change of ds/dp from one run to the next, times the span of the two runs.

    knots in seconds, tail slopes per ps, and shape with its tail slopes may hold one curve a row. A
    straight s, which an exp channel has far from its cancellation point, costs nothing.
    """
    knots = np.asarray(knots) / PICO
    slopes = np.concatenate([np.asarray(left, dtype=float)[..., None], np.diff(shape) / np.diff(knots),
                             np.asarray(right, dtype=float)[..., None]], axis=-1)
    widths = np.diff(knots)
    spans = (np.concatenate([[widths[0]], widths]) + np.concatenate([widths, [widths[-1]]])) / 2
    return weight * np.diff(slopes) * spans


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

        shift = float(_shifts(self.knots, [self.shape], [self.slope_left], [self.slope_right], self.steady_up,
                              self.steady_down)[0])
        curves = _Curves.pairs(self.knots, [np.add(self.shape, shift)], [self.slope_left], [self.slope_right],
                               self.steady_up, self.steady_down)
        object.__setattr__(self, "_up", _Curve(curves, 0, self._precise_values))
        object.__setattr__(self, "_down", _Curve(curves, 1, self._precise_mirror))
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

    def _precise_mirror(self):
        knots, values = self._precise_values()
        return [-x for x in knots[::-1]], [-x for x in values[::-1]]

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
        """The knot at p = 0 and, on each side, the output widths of every second fitted sample and the widest.

        Knots sit only at sample widths, because a knot inside a gap between samples lets s swing there
        (geometric knots did so between the two smallest rise widths of sg13g2_xor2_1 A with B high).
        """
        sides = []
        for edge in EDGES:
            widths = sorted({abs(t + d) for t, d in samples[edge]})
            if len(widths) < 2 or not widths[0] > 0:
                raise ValueError(f"the {edge} samples need two distinct output widths above zero to place knots")
            picked = widths[::KNOT_EVERY]
            if picked[-1] != widths[-1]:
                picked.append(widths[-1])
            sides.append(np.array(picked))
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
        return cls.fit_outcome(samples, steady, transitions, iterations)[0]

    @classmethod
    def fit_outcome(cls, samples, steady, transitions, iterations=ITERATIONS):
        """Least squares of the shape and both tail slopes, with both steady delays as measured.

        The start is the exp channel fitted to the same samples, and a penalty on the bending of s keeps
        the curve smooth where samples are sparse.
        """
        check_samples(samples, steady)
        knots = cls.knot_positions(samples)
        centre = int(np.flatnonzero(knots == 0.0)[0])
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

        # steady delays and knots stay fixed, so the start's domain edges and scale hold for every trial
        start = channel(first)
        sample_times = {edge: np.array(points, dtype=float).reshape(-1, 2)[:, 0] for edge, points in samples.items()}

        def residual_rows(rows):
            """The residuals of each row of parameters, the curves of all rows solved together."""
            shapes = np.insert(rows[:, :-2], centre, 0.0, axis=1)
            tails = np.array([[math.exp(x) for x in row[-2:]] for row in rows])
            slopes = tails / PICO
            shifts = _shifts(knots, shapes, slopes[:, 0], slopes[:, 1], steady["rise"], steady["fall"])
            curves = _Curves.pairs(knots, shapes + shifts[:, None], slopes[:, 0], slopes[:, 1], steady["rise"],
                                   steady["fall"])

            # both edges in one solve, the rise on the curves and the fall on their mirrors
            count = len(rows)
            curve_rows = np.concatenate([np.repeat(np.arange(count) + (0 if edge == "rise" else count), len(T))
                                         for edge, T in sample_times.items()])
            values = np.concatenate([np.tile(T, count) for T in sample_times.values()])
            delays = curves.take(curve_rows).delta_up(values)
            sizes = [count * len(T) for T in sample_times.values()]
            model = {edge: part.reshape(count, -1)
                     for edge, part in zip(sample_times, np.split(delays, np.cumsum(sizes)[:-1]))}

            bends = bending(knots, shapes, tails[:, 0], tails[:, 1], weight[0])
            return np.concatenate([sample_residuals(start, samples, steady, model), bends], axis=1)

        def residuals(parameters):
            return residual_rows(parameters[None])[0]

        def jacobian(parameters):
            return _differences(residual_rows, parameters, np.asarray(lower), np.asarray(upper))

        # a stiffer curve first, whose solution starts the fit of the working weight
        weight = [START_SMOOTHING]
        start_fit = least_squares(residuals, first, jac=jacobian, bounds=(lower, upper), max_nfev=iterations,
                                  method="trf", ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, x_scale="jac")
        weight[0] = SMOOTHING
        solution = least_squares(residuals, start_fit.x, jac=jacobian, bounds=(lower, upper), max_nfev=iterations,
                                 method="trf", ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, x_scale="jac")
        return channel(solution.x), Outcome.of(solution, start_fit)


def _differences(residual_rows, x, lower, upper):
    """Forward differences of the residuals in every parameter, the stepped vectors solved as rows of one batch.

    The steps are those of scipy's '2-point' scheme, turned back or cut short at a bound the same way, so the
    fit takes the path that it takes with jac='2-point'.
    """
    step = np.finfo(np.float64).eps ** 0.5 * ((x >= 0).astype(float) * 2 - 1) * np.maximum(1.0, np.abs(x))
    below, above = x - lower, upper - x
    fits = np.abs(step) <= np.maximum(below, above)
    outside = (x + step < lower) | (x + step > upper)
    step = np.where(fits, np.where(outside, -step, step), np.where(above >= below, above, -below))

    rows = np.tile(x, (len(x) + 1, 1))
    rows[np.arange(1, len(x) + 1), np.arange(len(x))] = x + step
    values = residual_rows(rows)
    return ((values[1:] - values[0]) / ((x + step) - x)[:, None]).T
