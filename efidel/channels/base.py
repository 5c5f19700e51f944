"""What every channel instance shares: edges, the cancellation point, the smallest pulse and the involution check."""

import math
from typing import NamedTuple

import mpmath
import numpy as np
from scipy.optimize import brentq

from ..characterise import limit

EDGES = ("rise", "fall")

# involution check
PRECISE_DIGITS = 50
NEAR_EDGE = 1e-6
SAMPLES = 200

# root of the smallest pulse
ROOT_STEPS = 200
ROOT_RTOL = 4 * np.finfo(float).eps
ROOT_XTOL = 1e-30
BRACKET_DOUBLINGS = 60

# fit residual of a sample inside the model's dead zone
PENALTY = 1e3


def check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    return edge


def opposite(edge):
    return "fall" if check_edge(edge) == "rise" else "rise"


def times(T):
    try:
        values = np.atleast_1d(np.asarray(T, dtype=float))
    except (TypeError, ValueError):
        raise ValueError(f"T = {T!r} is not a time or an array of times") from None
    if np.isnan(values).any():
        raise ValueError("T holds a NaN")
    return values


def shaped(out, T):
    if np.ndim(T) == 0:
        return float(out[0])
    return out.reshape(np.shape(T))


def finite_parameters(channel, names):
    """Every named field a finite float, booleans and strings refused."""
    for name in names:
        value = getattr(channel, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite number")
        object.__setattr__(channel, name, float(value))


def waveform_parameters(channel, positive):
    """The paper's parameters: finite, a causal pure delay, the named ones positive and Vth inside (0, 1)."""
    finite_parameters(channel, list(channel.__dataclass_fields__))
    if channel.tp < 0:
        raise ValueError(f"tp = {channel.tp!r} is negative, so the channel would not be causal")
    for name in positive:
        if getattr(channel, name) <= 0:
            raise ValueError(f"{name} = {getattr(channel, name)!r} must be positive")
    if not 0 < channel.vth < 1:
        raise ValueError(f"vth = {channel.vth!r} must lie strictly between 0 and 1")


class Channel:
    """Base of the instances: each gives delta_up, delta_down, steady_up, steady_down and delta_precise.

    Times are in seconds. Below its domain edge T = -steady(other edge) a delay function is -inf,
    so a transition there lands before any pending one and cancels it.
    """

    name = None

    @property
    def edge_up(self):
        return -self.steady_down

    @property
    def edge_down(self):
        return -self.steady_up

    def delta(self, edge, T):
        return self.delta_up(T) if check_edge(edge) == "rise" else self.delta_down(T)

    def steady(self, edge):
        return self.steady_up if check_edge(edge) == "rise" else self.steady_down

    def domain_edge(self, edge):
        return self.edge_up if check_edge(edge) == "rise" else self.edge_down

    def scale(self):
        """A time on which the delay functions change, for brackets and precision."""
        return max(self.steady_up + self.steady_down, 1e-12)

    def near_edge_scale(self):
        """The time over which a delay function climbs from its domain edge."""
        return self.scale()

    def involution_digits(self, largest):
        return PRECISE_DIGITS

    def cancellation_point(self, edge):
        """T* with delta(edge, T*) = -T*, between just above the domain edge and a long T."""
        low = float(np.nextafter(self.domain_edge(edge), np.inf))

        def width(T):
            return T + self.delta(edge, T)

        high = max(self.scale(), abs(low))
        for _ in range(BRACKET_DOUBLINGS):
            if width(high) >= 0:
                break
            high *= 2
        at_low, at_high = width(low), width(high)
        if not (at_low <= 0 <= at_high):
            raise ValueError(f"no cancellation point for the {edge} edge between T = {low:.6g} s and {high:.6g} s "
                             f"(T + delta(T) is {at_low:.6g} s and {at_high:.6g} s there)")
        return brentq(width, low, high, xtol=ROOT_XTOL, rtol=ROOT_RTOL, maxiter=ROOT_STEPS)

    # JSON
    @classmethod
    def keys(cls):
        return {"name"} | set(cls.__dataclass_fields__)

    def as_dict(self):
        return {"name": self.name} | {key: getattr(self, key) for key in self.__dataclass_fields__}

    @classmethod
    def from_dict(cls, data):
        keys = cls.keys()
        if not isinstance(data, dict) or set(data) != keys:
            found = sorted(data) if isinstance(data, dict) else type(data).__name__
            raise ValueError(f"a {cls.name} channel needs exactly the keys {sorted(keys)}, not {found}")
        if data["name"] != cls.name:
            raise ValueError(f"channel name {data['name']!r} is not {cls.name!r}")
        return cls(**{key: value for key, value in data.items() if key != "name"})


class WaveformChannel(Channel):
    """An instance of the paper's analog model: a pure delay Tp and the waveforms' time constants."""

    positive = ("tau_up", "tau_down")

    def __post_init__(self):
        waveform_parameters(self, self.positive)

    def scale(self):
        return self.steady_up + self.steady_down + self.tau_up + self.tau_down

    def near_edge_scale(self):
        return min(self.tau_up, self.tau_down)


def cancellation_point(channel, edge):
    return channel.cancellation_point(edge)


def smallest_pulse(channel, first_edge, second_edge):
    """The input pulse width below which the output pulse vanishes."""
    if check_edge(first_edge) == check_edge(second_edge):
        raise ValueError(f"a pulse has two opposite edges, not two {first_edge} edges")
    return channel.cancellation_point(second_edge) + channel.steady(first_edge)


class Outcome(NamedTuple):
    """How a least-squares fit ended, from scipy's result."""

    converged: bool
    evaluations: int
    cost: float
    status: int
    message: str

    @classmethod
    def of(cls, solution, start=None):
        """The outcome of a fit, and with start the fit that gave its start: both must converge, and both count."""
        # status 0 is the evaluation limit
        stages = [start, solution] if start is not None else [solution]
        converged = all(int(stage.status) > 0 for stage in stages)
        message = str(solution.message) if int(stages[0].status) > 0 else f"the start's fit: {stages[0].message}"
        return cls(converged, sum(int(stage.nfev) for stage in stages), float(solution.cost), int(solution.status),
                   message)


class Residual(NamedTuple):
    up: float    # worst |-delta_down(-delta_up(T)) - T|
    down: float  # worst |-delta_up(-delta_down(T)) - T|


def involution_residual(channel, T_values):
    """Worst departure from the involution in each order, evaluated in mpmath.

    In float64 a delay function equals its steady state far from its edge and -delta_down(-delta_up(T))
    lands on the domain edge, so each instance raises the precision with the distance from the edge.
    Each order uses the values of T inside the domain of its first function, and a T inside neither is
    an error.
    """
    values = times(T_values).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError("T holds an infinite value")

    worst = {"rise": mpmath.mpf(0), "fall": mpmath.mpf(0)}
    used = {"rise": 0, "fall": 0}
    with mpmath.workdps(channel.involution_digits(values.max())):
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
    start = NEAR_EDGE * channel.near_edge_scale()
    found = []
    for edge, number in ((channel.edge_up, count // 2), (channel.edge_down, count - count // 2)):
        if not largest > edge + start:
            raise ValueError(f"largest T = {largest!r} s does not lie above the domain edge at {edge:.6g} s")
        found.append(edge + np.geomspace(start, largest - edge, number))
    return np.sort(np.concatenate(found))


def check_samples(samples, steady):
    """Both edges with samples, steady delays, and every point a pair of finite times."""
    for edge in EDGES:
        if edge not in steady or not math.isfinite(steady[edge]):
            raise ValueError(f"the fit needs the steady delay of the {edge}")
        points = samples.get(edge)
        if not points:
            raise ValueError(f"the fit needs samples of the {edge}")
        for point in points:
            if len(point) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in point):
                raise ValueError(f"the {edge} sample {point!r} is not a pair of finite times")


def sample_residuals(channel, samples, steady, model=None):
    """Each sample's error over the bound at its measured value, and both steady delays likewise.

    A sample inside the model's dead zone gets a large residual that still points the way out. model, when
    given, maps each edge to the delays at its samples in place of the channel's, one row for each of several
    channels that share this one's steady delays and scale, and the residuals come in rows alike.
    """
    found = []
    for edge, points in samples.items():
        T, measured = np.array(points, dtype=float).reshape(-1, 2).T
        delays = np.asarray(channel.delta(edge, T) if model is None else model[edge], dtype=float)
        dead = ~np.isfinite(delays)
        error = np.where(dead, 0.0, delays - measured) / limit(measured)
        T = np.broadcast_to(T, delays.shape)
        error[dead] = PENALTY * (1 + (channel.domain_edge(edge) - T[dead]) / channel.scale())
        found.append(error)
    rows = found[0].shape[:-1]
    for edge, delay in steady.items():
        found.append(np.full(rows + (1,), (channel.delta(edge, math.inf) - delay) / limit(delay)))
    return np.concatenate(found, axis=-1)
