"""The step proof: pulses near the smallest one rerun at a largest step of 0.2 ps, and each working sample judged against them."""

import math
import time

import numpy as np

from .characterise import limit
from .pulses import PULSE_TRTOL, PulseError

REFERENCE_STEP = 0.2e-12
TOLERANCE = 0.2  # of the bound

# bisection of the smallest pulse around a known width
BRACKET = 0.5e-12  # half-width of the first bracket
WIDEN = 4
WIDEN_TRIES = 4
RESOLUTION = 0.04e-12


class ConvergenceError(PulseError):
    """A proof that cannot be judged: a failed run, a missing or garbled pulse."""


def _finite(*values):
    return all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values)


def _curve(points):
    """The reference points sorted by T, at least two of them, a repeated point once."""
    if not all(len(point) == 2 and _finite(*point) for point in points):
        raise ConvergenceError(f"a reference point is not a finite (T, delta) pair: {points}")
    curve = sorted({(float(t), float(delta)) for t, delta in points})
    if len({t for t, _ in curve}) != len(curve):
        raise ConvergenceError(f"a reference curve holds two delays at one T: {curve}")
    if len(curve) < 2:
        raise ConvergenceError(f"a reference curve needs two points at distinct T, not {curve}")
    return curve


def _segments(curve, edge):
    """Each segment with the range of its parameter: the end segments run on past their outer points.

    A curve that starts at a threshold edge does not run on to the left of it.
    """
    last = len(curve) - 2
    for k in range(last + 1):
        low = -math.inf if k == 0 and edge is None else 0.0
        high = math.inf if k == last else 1.0
        yield curve[k], curve[k + 1], low, high


def vertical(sample, points, edge=None):
    """|delta - curve(T)| on the piecewise-linear curve through points (inf left of a threshold edge)."""
    t, delta = sample
    curve = _curve(points)
    for (t0, d0), (t1, d1), low, high in _segments(curve, edge):
        if t1 == t0:
            continue
        share = (t - t0) / (t1 - t0)
        if low <= share <= high:
            return abs(delta - (d0 + share * (d1 - d0)))
    if edge is not None:
        return math.inf
    raise ConvergenceError(f"T = {t} lies on no segment of {curve}")


def horizontal(sample, points, edge=None):
    """Distance in T from the sample to the nearest point of the curve at the sample's delta (inf if none).

    Where the curve starts at a threshold edge, every delay below the edge's own (-edge, where the
    output width is zero) lies at the edge, since narrower pulses die.
    """
    t, delta = sample
    curve = _curve(points)
    nearest = abs(t - edge) if edge is not None and delta <= -edge else math.inf
    for (t0, d0), (t1, d1), low, high in _segments(curve, edge):
        if d1 == d0:
            if delta == d0:
                left = -math.inf if low == -math.inf else t0
                right = math.inf if high == math.inf else t1
                nearest = min(nearest, max(left - t, t - right, 0.0))
            continue
        share = (delta - d0) / (d1 - d0)
        if low <= share <= high:
            nearest = min(nearest, abs(t - (t0 + share * (t1 - t0))))
    return nearest


def sample_verdict(sample, reference, points, edge=None):
    """One working-step sample against the 0.2 ps curve, over the bound of its own 0.2 ps sample.

    edge is the T at which the curve starts, if it starts at a threshold. A curve of one point gives
    no horizontal distance, so the sample is then judged by its vertical distance from that point.
    """
    if not (len(sample) == 2 and _finite(*sample) and len(reference) == 2 and _finite(*reference)):
        raise ConvergenceError(f"sample {sample} or its reference {reference} is not a finite (T, delta) pair")
    if len({tuple(point) for point in points}) == 1 and tuple(points[0]) == tuple(reference):
        down, across = abs(sample[1] - reference[1]), math.inf
    else:
        down, across = vertical(sample, points, edge), horizontal(sample, points, edge)
    bound = limit(reference[1])
    return {"vertical": down, "horizontal": across, "bound": bound, "ratio": min(down, across) / bound}


def width_verdict(width, reference):
    """The smallest pulse at the cell's input at the working step against the one at 0.2 ps."""
    if not (_finite(width, reference) and width > 0 and reference > 0):
        raise ConvergenceError(f"smallest pulses {width} and {reference} are not positive widths")
    bound = limit(reference)
    return {"step": width, "reference": reference, "bound": bound, "ratio": abs(width - reference) / bound}


def _propagated(pulse, where):
    if pulse is None:
        raise ConvergenceError(f"{where}: the input pulse never reached the cell")
    if not _finite(pulse.width_in) or not pulse.width_in > 0:
        raise ConvergenceError(f"{where}: the input width {pulse.width_in} is not a positive time")
    if pulse.width_out is not None and not _finite(pulse.width_out):
        raise ConvergenceError(f"{where}: the output width {pulse.width_out} is not a time")
    return pulse.propagated


def curves(reference, smallest_reference, below_reference, steady_first):
    """The 0.2 ps samples in order of input width, cut wherever a width between them dies.

    No curve may bridge a width that dies, since the cell has a threshold on each side of it. The
    piece of the smallest pulse starts at the edge where the output width is zero, at the widest
    pulse below it that died, (T, -T), because the reference widths lie too far apart to show how
    steeply the curve falls there. Returns the pieces as (points, edge) and the piece of each
    reference pulse by index.
    """
    ordered = sorted([(pulse.width_in, k) for k, pulse in enumerate(reference)]
                     + [(smallest_reference.width_in, -1)])
    pieces, piece_of, current, first = [], {}, [], None
    for _, k in ordered:
        pulse = smallest_reference if k < 0 else reference[k]
        if not pulse.propagated:
            if current:
                pieces.append(current)
            current = []
            continue
        current.append(pulse.sample(steady_first))
        if k >= 0:
            piece_of[k] = len(pieces)
        else:
            first = len(pieces)
    if current:
        pieces.append(current)
    edge = below_reference.width_in - steady_first
    pieces = [(points, None) for points in pieces]
    pieces[first] = (pieces[first][0] + [(edge, -edge)], edge)
    return pieces, piece_of


def judge(drivers, working, reference, smallest, smallest_reference, below_reference, steady_first):
    """Every driver width's sample at the working step against the 0.2 ps curve, and the smallest pulses.

    working and reference hold the pulses at the driver widths, smallest and smallest_reference the
    smallest pulse at each step, and below_reference the widest pulse below it that died at 0.2 ps.
    Each sample is judged against the piece of the curve that holds its own 0.2 ps sample. A width
    that propagates at one step only is a threshold difference, which the smallest-pulse comparison
    judges, and one that dies at both gives no sample.
    """
    if not _finite(steady_first, *drivers) or not len(drivers) == len(working) == len(reference) or not drivers:
        raise ConvergenceError(f"{len(drivers)} driver widths, {len(working)} working and {len(reference)} "
                               f"reference pulses, steady delay {steady_first}")
    if not (_propagated(smallest, "working smallest pulse") and _propagated(smallest_reference, "reference smallest pulse")):
        raise ConvergenceError("a smallest pulse that does not propagate")
    if _propagated(below_reference, "reference pulse below the smallest") or not below_reference.width_in < smallest_reference.width_in:
        raise ConvergenceError(f"the pulse below the smallest ({below_reference}) propagates or is not narrower")
    alive = {"working": [_propagated(pulse, f"working pulse at {driver}") for pulse, driver in zip(working, drivers)],
             "reference": [_propagated(pulse, f"reference pulse at {driver}") for pulse, driver in zip(reference, drivers)]}
    pieces, piece_of = curves(reference, smallest_reference, below_reference, steady_first)

    samples = []
    for k, driver in enumerate(drivers):
        entry = {"driver": driver}
        if alive["working"][k] and alive["reference"][k]:
            entry |= {"working": list(working[k].sample(steady_first)), "reference": list(reference[k].sample(steady_first))}
            entry |= sample_verdict(entry["working"], entry["reference"], *pieces[piece_of[k]])
        elif alive["working"][k] or alive["reference"][k]:
            entry["ratio"] = "threshold"
        else:
            entry["ratio"] = "dead"
        samples.append(entry)

    width = width_verdict(smallest.width_in, smallest_reference.width_in)
    judged = [entry["ratio"] for entry in samples if not isinstance(entry["ratio"], str)]
    worst_sample = max(judged, default=0.0)
    worst = max(worst_sample, width["ratio"])
    return {"samples": samples, "smallest": width, "worst_sample": worst_sample, "worst": worst,
            "passed": bool(worst <= TOLERANCE)}


def smallest_near(bench, arc, polarity, centre, slew, load, step, where, tail):
    """Bisection of the driver width from a bracket around centre, checked at both ends in one run.

    The bracket widens by WIDEN at most WIDEN_TRIES times until its low end dies and its high end
    propagates. Halvings follow until it is narrower than RESOLUTION. Returns the driver width, its
    pulse and the pulse at the bracket's low end, the widest that died. Every pulse is a run of its own.
    """
    def alive(pulse, width):
        if pulse is None:
            raise ConvergenceError(f"{bench.cell} {where}: the {width * 1e12:.4g} ps pulse never reached the cell")
        return pulse.propagated

    for widening in range(WIDEN_TRIES):
        half = BRACKET * WIDEN**widening
        low, high = max(centre - half, half / 2), centre + half
        ends = bench.run(arc, polarity, [low, high], slew, load, step, f"{where}, bracket", tail)
        if not alive(ends[0], low) and alive(ends[1], high):
            break
    else:
        raise ConvergenceError(f"{bench.cell} {where}: no bracket up to {half * 1e12:.4g} ps around "
                               f"{centre * 1e12:.4g} ps holds the smallest pulse")
    low_pulse, high_pulse = ends
    for _ in range(math.ceil(math.log2((high - low) / RESOLUTION))):
        middle = (low + high) / 2
        pulse = bench.run(arc, polarity, [middle], slew, load, step, where, tail)[0]
        if alive(pulse, middle):
            high, high_pulse = middle, pulse
        else:
            low, low_pulse = middle, pulse
    return high, high_pulse, low_pulse


def measure(bench, arc, polarity, drivers, smallest_driver, slew, load, step, where, tail):
    """The smallest pulse and the pulses at the driver widths at one step."""
    driver, smallest, below = smallest_near(bench, arc, polarity, smallest_driver, slew, load, step, where, tail)
    found = bench.run(arc, polarity, drivers, slew, load, step, f"{where}, widths", tail)
    return {"step": step, "driver": driver, "smallest": smallest, "below": below, "pulses": found}


def _given(bench, where, side, found, step, drivers):
    """An earlier measure() must be of this step and of these driver widths."""
    keys = {"step", "driver", "smallest", "below", "pulses"}
    if not isinstance(found, dict) or set(found) != keys:
        held = sorted(found) if isinstance(found, dict) else repr(found)
        raise ConvergenceError(f"{bench.cell} {where}: the {side} side holds {held}, not {sorted(keys)}")
    if found["step"] != step or len(found["pulses"]) != len(drivers):
        raise ConvergenceError(f"{bench.cell} {where}: the {side} side was run at {found['step']} s with "
                               f"{len(found['pulses'])} widths, not at {step} s with {len(drivers)}")


def step_proof(bench, arc, polarity, drivers, smallest_driver, slew, load, step, steady_first, where, tail,
               reference=None, working=None):
    """The proof of one arc state and polarity at the working step; a JSON-able verdict.

    drivers are the driver widths to rerun (the smallest and the three nearest it), smallest_driver
    the fit's smallest propagating driver width, and steady_first the first edge's steady delay that
    the fit's samples use at both steps. working and reference may each hold an earlier measure() of
    the same drivers, at step and at REFERENCE_STEP; such a side is then not run again. The fit passes
    its own bisection and train as working, so that the proof judges the very samples that it fits.
    """
    began, runs = time.time(), bench.runs
    if working is None:
        working = measure(bench, arc, polarity, drivers, smallest_driver, slew, load, step,
                          f"{where}, working step", tail)
    _given(bench, where, "working", working, step, drivers)
    if reference is None:
        reference = measure(bench, arc, polarity, drivers, smallest_driver, slew, load, REFERENCE_STEP,
                            f"{where}, reference step", tail)
    _given(bench, where, "reference", reference, REFERENCE_STEP, drivers)
    verdict = judge(drivers, working["pulses"], reference["pulses"], working["smallest"], reference["smallest"],
                    reference["below"], steady_first)
    return verdict | {"step": step, "reference_step": REFERENCE_STEP, "trtol": PULSE_TRTOL, "polarity": polarity,
                      "smallest_driver": {"working": working["driver"], "reference": reference["driver"]},
                      "runs": bench.runs - runs, "seconds": time.time() - began}
