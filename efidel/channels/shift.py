"""The pulse shift: each output pulse of a channel moved whole by e(p) of its nominal width p."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from ..characterise import limit

# least squares of the coefficients at each w of a geometric grid, then a bounded search around the best
WIDTH_POINTS = 41
WIDTH_XTOL = 1e-6
LEAST_SAMPLES = 4


@dataclass(frozen=True)
class PulseShift:
    """e(p) = (c0 + c1 x + c2 x^2) exp(-x^2) with x = p / width, held within +-bound, times in seconds.

    A pulse whose nominal width is zero or less dies whatever e says, and an infinite interval takes no
    shift, so an isolated pulse keeps its width exactly.
    """

    c0: float
    c1: float
    c2: float
    width: float
    bound: float

    def __post_init__(self):
        for name in ("c0", "c1", "c2", "width", "bound"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} = {value!r} is not a finite number")
            object.__setattr__(self, name, float(value))
        if not self.width > 0:
            raise ValueError(f"width = {self.width!r} must be positive")
        if self.bound < 0:
            raise ValueError(f"bound = {self.bound!r} must not be negative")

    def __call__(self, p):
        """e at nominal output widths p; zero where p is zero or less, or infinite."""
        values = np.asarray(p, dtype=float)
        if np.isnan(values).any():
            raise ValueError("a nominal width is NaN")
        live = (values > 0) & np.isfinite(values)
        x = np.where(live, values, 0.0) / self.width
        shift = (self.c0 + self.c1 * x + self.c2 * x * x) * np.exp(-x * x)
        out = np.where(live, np.clip(shift, -self.bound, self.bound), 0.0)
        return float(out) if np.ndim(p) == 0 else out

    def as_dict(self):
        return {"c0": self.c0, "c1": self.c1, "c2": self.c2, "width": self.width, "bound": self.bound}

    @classmethod
    def from_dict(cls, data):
        keys = {"c0", "c1", "c2", "width", "bound"}
        if not isinstance(data, dict) or set(data) != keys:
            found = sorted(data) if isinstance(data, dict) else type(data).__name__
            raise ValueError(f"a pulse shift needs exactly the keys {sorted(keys)}, not {found}")
        return cls(**data)


NO_SHIFT = PulseShift(0.0, 0.0, 0.0, 1.0, 0.0)


def fit_shift(widths, shifts, delays, longest):
    """e(p) fitted to measured first-edge shifts at nominal output widths, each residual over its edge's bound.

    widths are the channel's nominal output widths p of the fitted pulses, shifts the measured first edge
    less the channel's own, delays the measured first-edge delays that set each bound, and longest the
    largest w allowed (the sum of the channel's steady delays), so that e stays a short-pulse correction
    and never stands in for a steady delay. For each w the coefficients are linear least squares.
    """
    p, target, delay = (np.asarray(values, dtype=float) for values in (widths, shifts, delays))
    if not (p.shape == target.shape == delay.shape and p.ndim == 1):
        raise ValueError("widths, shifts and delays must be three lists of one length")
    if len(p) < LEAST_SAMPLES:
        raise ValueError(f"the pulse shift needs at least {LEAST_SAMPLES} propagating pulses, not {len(p)}")
    if not (np.all(np.isfinite(p)) and np.all(p > 0) and np.all(np.isfinite(target)) and np.all(np.isfinite(delay))):
        raise ValueError("the pulse shift needs finite shifts and delays at positive finite widths")
    if not (math.isfinite(longest) and longest > 0):
        raise ValueError(f"the longest w {longest!r} is not a positive time")
    bound = limit(delay)
    high = float(longest)
    low = min(float(p.min()), high / 10)

    def solve(width):
        x = p / width
        gauss = np.exp(-x * x)
        matrix = np.stack([gauss, x * gauss, x * x * gauss], axis=1) / bound[:, None]
        coefficients = np.linalg.lstsq(matrix, target / bound, rcond=None)[0]
        return float(np.sum((matrix @ coefficients - target / bound) ** 2)), coefficients

    grid = np.geomspace(low, high, WIDTH_POINTS)
    costs = [solve(width)[0] for width in grid]
    best = int(np.argmin(costs))
    around = (math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, len(grid) - 1)]))
    width = float(grid[best])
    if around[1] > around[0]:
        found = minimize_scalar(lambda u: solve(math.exp(u))[0], bounds=around, method="bounded",
                                options={"xatol": WIDTH_XTOL})
        if found.fun < costs[best]:
            width = math.exp(found.x)
    coefficients = solve(width)[1]
    return PulseShift(*(float(c) for c in coefficients), width, float(np.max(np.abs(target))))


def shift_trace(times, shifts):
    """A gate's nominal output trace with every interval shifted, and the count kept at their nominal times.

    times are the nominal transitions, strictly rising. shifts[k] is e of the interval from times[k] to
    times[k + 1], taken from the arc of its second transition. Before the first and after the last
    transition the intervals are infinite and take no shift. A transition takes the shifts of both
    intervals that it bounds. Where that puts a transition at or before the one before it, the whole run
    of adjacent intervals involved keeps its nominal times: reverting only the interval that went out of
    order can push the next one out of order in turn.
    """
    nominal = [float(t) for t in times]
    if len(shifts) != max(len(nominal) - 1, 0):
        raise ValueError(f"{len(nominal)} transitions bound {max(len(nominal) - 1, 0)} intervals, not {len(shifts)}")
    if not all(math.isfinite(t) for t in nominal) or not all(math.isfinite(float(e)) for e in shifts):
        raise ValueError("the trace and its shifts must be finite")
    if any(b <= a for a, b in zip(nominal, nominal[1:])):
        raise ValueError("the nominal transitions must rise strictly")
    kept = set()
    while True:
        moved = []
        for k, t in enumerate(nominal):
            pinned = (k - 1) in kept or k in kept
            before = float(shifts[k - 1]) if k > 0 else 0.0
            after = float(shifts[k]) if k < len(shifts) else 0.0
            moved.append(t if pinned else t + before + after)
        wrong = {k for k in range(len(shifts)) if moved[k + 1] <= moved[k]} - kept
        if not wrong:
            return moved, len(kept)
        kept |= wrong


def by_second_edge(written):
    """A channel file's shifts, keyed by the output edge that closes the pulse instead of the input polarity."""
    found = {}
    for polarity, data in written.items():
        if not isinstance(data, dict) or not isinstance(data.get("edges"), list) or len(data["edges"]) != 2:
            raise ValueError(f"the {polarity} pulse shift names no pair of edges: {data!r}")
        found[data["edges"][1]] = PulseShift.from_dict({key: value for key, value in data.items() if key != "edges"})
    if set(found) != {"rise", "fall"}:
        raise ValueError(f"the pulse shifts close pulses with {sorted(found)}, not with a rise and a fall")
    return found


def interval_shifts(trace, shifts):
    """e of each interval of a nominal trace, taken from the arc of the transition that closes it.

    trace holds (time, output edge, arc) of each transition and shifts maps an arc to its shifts by closing
    edge. A pulse whose two edges come from different arcs of a gate thus takes its second edge's shift.
    """
    return [float(shifts[arc][edge](end - start)) for (start, _, _), (end, edge, arc) in zip(trace, trace[1:])]
