"""The involution floor: the least worst ratio that any involution channel can reach on an arc's samples."""

import math

from ..characterise import limit
from .base import EDGES

BISECTION_STEPS = 60
DOUBLINGS = 200


def _checked(samples):
    points = {}
    for edge in EDGES:
        found = samples.get(edge) if isinstance(samples, dict) else None
        if found is None:
            raise ValueError(f"the floor needs the {edge} samples")
        for point in found:
            if (not isinstance(point, (list, tuple)) or len(point) != 2
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                               for x in point)):
                raise ValueError(f"the {edge} sample {point!r} is not a pair of finite times")
        points[edge] = [(float(t), float(d)) for t, d in found]
    if not points["rise"] or not points["fall"]:
        raise ValueError("the floor needs samples of both edges")
    return points


def bounds(samples, ratio):
    """Lower and upper bounds on an increasing delta_up, as (position, value) lists.

    A rise sample (T, d) may move vertically by ratio times its bound, so delta_up at T lies within
    d - r b and d + r b. A fall sample maps to the point (-d, -T) of delta_up and may move
    horizontally, so the curve is at most -T at -d - r b and at least -T at -d + r b.
    """
    lower, upper = [], []
    for t, d in samples["rise"]:
        reach = ratio * limit(d)
        lower.append((t, d - reach))
        upper.append((t, d + reach))
    for t, d in samples["fall"]:
        reach = ratio * limit(d)
        upper.append((-d - reach, -t))
        lower.append((-d + reach, -t))
    return lower, upper


def feasible(samples, ratio):
    """Whether a strictly increasing curve meets every bound.

    A lower bound must lie below every upper bound right of it, and must not exceed one at its own
    position, where the curve has one value. The sweep runs left to right and keeps the highest lower
    bound left of the current position apart from those at it.
    """
    lower, upper = bounds(samples, ratio)
    events = sorted([(x, 0, value) for x, value in lower] + [(x, 1, value) for x, value in upper])
    left, here, position = -math.inf, -math.inf, None
    for x, kind, value in events:
        if x != position:
            left, here, position = max(left, here), -math.inf, x
        if kind == 0:
            here = max(here, value)
        elif left >= value or here > value:
            return False
    return True


def involution_floor(samples):
    """Bisection on the ratio with the feasibility sweep, a fixed count of steps.

    samples: {"rise": [(T, d)], "fall": [(T, d)]}, fitted and unseen alike, in seconds.
    """
    points = _checked(samples)
    if feasible(points, 0.0):
        return 0.0
    high = 1.0
    for _ in range(DOUBLINGS):
        if feasible(points, high):
            break
        high *= 2
    else:
        raise ValueError("no ratio makes the samples meet an increasing curve")
    low = 0.0
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if feasible(points, middle):
            high = middle
        else:
            low = middle
    return high


def pair_floor(first, second):
    """The least ratio at which two samples, each (edge, T, d), fit one increasing delta_up.

    Written out case by case, as a check of the sweep: two samples of one edge that run the wrong
    way share the gap, and a rise sample against a mapped fall sample moves either one.
    """
    (edge_a, t_a, d_a), (edge_b, t_b, d_b) = first, second
    b_a, b_b = limit(d_a), limit(d_b)
    if edge_a == edge_b == "rise":
        (x1, y1, c1), (x2, y2, c2) = sorted([(t_a, d_a, b_a), (t_b, d_b, b_b)])
        return max(0.0, (y1 - y2) / (c1 + c2)) if x1 < x2 else abs(y1 - y2) / (c1 + c2)
    if edge_a == edge_b == "fall":
        return pair_floor(("rise", t_a, d_a), ("rise", t_b, d_b))
    if edge_a == "fall":
        (edge_a, t_a, d_a, b_a), (edge_b, t_b, d_b, b_b) = (edge_b, t_b, d_b, b_b), (edge_a, t_a, d_a, b_a)

    # rise point (x, y) with vertical bound, fall point (h, e) with horizontal bound
    x, y, h, e = t_a, d_a, -d_b, -t_b
    if x < h and y > e:
        return min((h - x) / b_b, (y - e) / b_a)
    if x > h and y < e:
        return min((x - h) / b_b, (e - y) / b_a)
    return 0.0
