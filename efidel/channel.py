"""Involution channels, their smallest propagating pulse and the involution check."""

import math
from dataclasses import dataclass, fields
from numbers import Real
from typing import ClassVar, NamedTuple

import mpmath
import numpy as np
from scipy.optimize import brentq

EDGES = ("rise", "fall")

# involution check
PRECISE_DIGITS = 50
NEAR_EDGE = 1e-6
SAMPLES = 200

# root of the smallest pulse
ROOT_STEPS = 200
ROOT_RTOL = 4 * np.finfo(float).eps
ROOT_XTOL = 1e-30

LN2 = math.log(2.0)
TINY = np.finfo(float).tiny


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    return edge


def _times(T):
    try:
        values = np.atleast_1d(np.asarray(T, dtype=float))
    except (TypeError, ValueError):
        raise ValueError(f"T = {T!r} is not a time or an array of times") from None
    if np.isnan(values).any():
        raise ValueError("T holds a NaN")
    return values


def _delay(T, steady, far, tau_self, tau_other):
    """steady + tau_self * ln(1 - exp((far - T) / tau_other)) above far, and -inf at or below it."""
    values = _times(T)
    out = np.full(values.shape, -np.inf)
    inside = values > far

    # ln(1 - e^x) without cancellation on either side of -ln 2
    x = np.minimum((far - values[inside]) / tau_other, -TINY)
    near = x > -LN2
    tail = np.empty_like(x)
    tail[near] = np.log(-np.expm1(x[near]))
    tail[~near] = np.log1p(-np.exp(x[~near]))
    out[inside] = steady + tau_self * tail

    if np.ndim(T) == 0:
        return float(out[0])
    return out.reshape(np.shape(T))


@dataclass(frozen=True)
class ExpChannel:
    """Exp channel: f_up(t) = 1 - exp(-t / tau_up), f_down(t) = exp(-t / tau_down), times in seconds.

    Both delay functions fall to -inf at their domain edge, and we return -inf at and below it, so a
    transition there lands before any pending one and cancels it.
    """

    tp: float
    tau_up: float
    tau_down: float
    vth: float

    name: ClassVar[str] = "exp"

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ValueError(f"{field.name} = {value!r} is not a finite number")
            object.__setattr__(self, field.name, float(value))
        if self.tp < 0:
            raise ValueError(f"tp = {self.tp!r} is negative, so the channel would not be causal")
        for name in ("tau_up", "tau_down"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)!r} must be positive")
        if not 0 < self.vth < 1:
            raise ValueError(f"vth = {self.vth!r} must lie strictly between 0 and 1")

    # steady state and domain edges
    @property
    def steady_up(self):
        return self.tp - self.tau_up * math.log1p(-self.vth)

    @property
    def steady_down(self):
        return self.tp - self.tau_down * math.log(self.vth)

    @property
    def edge_up(self):
        return -self.steady_down

    @property
    def edge_down(self):
        return -self.steady_up

    # delay functions
    def delta_up(self, T):
        return _delay(T, self.steady_up, self.edge_up, self.tau_up, self.tau_down)

    def delta_down(self, T):
        return _delay(T, self.steady_down, self.edge_down, self.tau_down, self.tau_up)

    def delta(self, edge, T):
        return self.delta_up(T) if _edge(edge) == "rise" else self.delta_down(T)

    def steady(self, edge):
        return self.steady_up if _edge(edge) == "rise" else self.steady_down

    def domain_edge(self, edge):
        return self.edge_up if _edge(edge) == "rise" else self.edge_down

    def delta_precise(self, edge, T):
        """delta(edge, T) as an mpmath number at the caller's working precision."""
        tp, tau_up, tau_down, vth = (mpmath.mpf(value) for value in (self.tp, self.tau_up, self.tau_down, self.vth))
        steady_up = tp - tau_up * mpmath.log1p(-vth)
        steady_down = tp - tau_down * mpmath.log(vth)
        if _edge(edge) == "rise":
            steady, far, tau_self, tau_other = steady_up, -steady_down, tau_up, tau_down
        else:
            steady, far, tau_self, tau_other = steady_down, -steady_up, tau_down, tau_up
        T = mpmath.mpf(T)
        if T <= far:
            return mpmath.ninf
        return steady + tau_self * mpmath.log(-mpmath.expm1((far - T) / tau_other))

    # JSON
    def as_dict(self):
        return {"name": self.name, "tp": self.tp, "tau_up": self.tau_up, "tau_down": self.tau_down, "vth": self.vth}

    @classmethod
    def from_dict(cls, data):
        keys = {"name"} | {field.name for field in fields(cls)}
        if not isinstance(data, dict) or set(data) != keys:
            found = sorted(data) if isinstance(data, dict) else type(data).__name__
            raise ValueError(f"an exp channel needs exactly the keys {sorted(keys)}, not {found}")
        if data["name"] != cls.name:
            raise ValueError(f"channel name {data['name']!r} is not {cls.name!r}")
        return cls(**{key: value for key, value in data.items() if key != "name"})


def cancellation_point(channel, edge):
    """T* with delta(edge, T*) = -T*, between just above the domain edge and a long T."""
    low = float(np.nextafter(channel.domain_edge(edge), np.inf))
    high = channel.steady_up + channel.steady_down + channel.tau_up + channel.tau_down

    def width(T):
        return T + channel.delta(edge, T)

    at_low, at_high = width(low), width(high)
    if not (at_low <= 0 <= at_high):
        raise ValueError(f"no cancellation point for the {edge} edge between T = {low:.6g} s and {high:.6g} s "
                         f"(T + delta(T) is {at_low:.6g} s and {at_high:.6g} s there)")
    return brentq(width, low, high, xtol=ROOT_XTOL, rtol=ROOT_RTOL, maxiter=ROOT_STEPS)


def smallest_pulse(channel, first_edge, second_edge):
    """The input pulse width below which the output pulse vanishes."""
    if _edge(first_edge) == _edge(second_edge):
        raise ValueError(f"a pulse has two opposite edges, not two {first_edge} edges")
    return cancellation_point(channel, second_edge) + channel.steady(first_edge)


class Residual(NamedTuple):
    up: float    # worst |-delta_down(-delta_up(T)) - T|
    down: float  # worst |-delta_up(-delta_down(T)) - T|


def involution_residual(channel, T_values):
    """Worst departure from the involution in each order, evaluated in mpmath.

    In float64, delta_up(T) equals its steady state beyond about 15 tau and -delta_down(-delta_up(T))
    lands on the domain edge, so we raise the precision with the distance from the edge. Each order
    uses the values of T inside the domain of its first function, and a T inside neither is an error.
    """
    values = _times(T_values).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError("T holds an infinite value")
    lowest = min(channel.edge_up, channel.edge_down)
    reach = (values.max() - lowest) / min(channel.tau_up, channel.tau_down)
    digits = PRECISE_DIGITS + math.ceil(max(reach, 0.0) / math.log(10))

    worst = {"rise": mpmath.mpf(0), "fall": mpmath.mpf(0)}
    used = {"rise": 0, "fall": 0}
    with mpmath.workdps(digits):
        for value in values:
            T = mpmath.mpf(float(value))
            inside = False
            for first, second in (("rise", "fall"), ("fall", "rise")):
                there = channel.delta_precise(first, T)
                if there == mpmath.ninf:
                    continue
                back = -channel.delta_precise(second, -there)
                worst[first] = max(worst[first], abs(back - T))
                used[first] += 1
                inside = True
            if not inside:
                raise ValueError(f"T = {value:.6g} s lies at or below both domain edges")
    for edge in EDGES:
        if not used[edge]:
            raise ValueError(f"no T lies inside the domain of the {edge} delay")
    return Residual(float(worst["rise"]), float(worst["fall"]))


def involution_samples(channel, largest, count=SAMPLES):
    """count values of T up to largest, half of them geometric in the distance from each domain edge."""
    if count < 4:
        raise ValueError(f"count = {count} is too small to sample both edges")
    start = NEAR_EDGE * min(channel.tau_up, channel.tau_down)
    samples = []
    for edge, number in ((channel.edge_up, count // 2), (channel.edge_down, count - count // 2)):
        if not largest > edge + start:
            raise ValueError(f"largest T = {largest!r} s does not lie above the domain edge at {edge:.6g} s")
        samples.append(edge + np.geomspace(start, largest - edge, number))
    return np.sort(np.concatenate(samples))
