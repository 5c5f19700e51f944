"""Crossings, delays, slews and charges on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not show what was to be measured."""


def _checked(time, values, name="waveform"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"{name}: time and values differ in shape or hold fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, values


def crossings(time, values, level, edge):
    """Times where the waveform crosses level going up (edge 'rise') or down ('fall')."""
    time, values = _checked(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = values >= level if edge == "rise" else values <= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    found = []
    for k in starts:
        v0, v1 = values[k], values[k + 1]
        found.append(time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0))
    return found


def crossing(time, values, level, edge, start=-np.inf, stop=np.inf, name="waveform"):
    """The one crossing of level in the window [start, stop); none or several is an error."""
    found = [t for t in crossings(time, values, level, edge) if start <= t < stop]
    if len(found) != 1:
        what = "never crosses" if not found else f"crosses {len(found)} times"
        raise MeasureError(f"{name} {what} {level:.4g} V going {'up' if edge == 'rise' else 'down'} "
                           f"between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return found[0]


def delay(time, source, target, vdd, source_edge, target_edge, start, stop, threshold=0.5):
    """From the source's crossing of threshold * vdd to the target's, in the window."""
    begin = crossing(time, source, threshold * vdd, source_edge, start, stop, "input")
    end = crossing(time, target, threshold * vdd, target_edge, start, stop, "output")
    return end - begin


def slew(time, values, vdd, edge, start, stop, lower=0.2, upper=0.8, derate=1.0):
    """Time from the lower to the upper threshold (or back, on a fall), over the derate."""
    if not 0 < lower < upper < 1:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not in order within (0, 1)")
    low = crossing(time, values, lower * vdd, edge, start, stop, "output")
    high = crossing(time, values, upper * vdd, edge, start, stop, "output")
    spread = high - low if edge == "rise" else low - high
    if spread <= 0:
        raise MeasureError("output crosses its slew thresholds out of order")
    return spread / derate


def charge(time, current, start, stop):
    """Charge through a source's branch between start and stop (trapezoids, clipped to the window)."""
    time, current = _checked(time, current, "current")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((points[1:] - points[:-1]) * (values[1:] + values[:-1]) / 2))


def capacitance(charge_moved, swing):
    """Charge over swing."""
    if swing <= 0:
        raise MeasureError(f"swing {swing} V is not positive")
    return abs(charge_moved) / swing


def ramp_time(slew_value, lower=0.2, upper=0.8):
    """Rail-to-rail time of a straight ramp whose lower-to-upper time is slew_value."""
    if slew_value <= 0:
        raise MeasureError(f"slew {slew_value} is not positive")
    return slew_value / (upper - lower)
