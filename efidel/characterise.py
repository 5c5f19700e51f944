"""NLDM characterisation of one cell at one corner, on one loaded testbench."""

import json
import math
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arc_rules
from . import measure, ngspice, stamp, tables
from .kit import open_kit
from .testbench import CharacterisationError, Testbench

# stimulus and settings
QUIET_MIN = 2e-9
PILOT_TRIES = 5
FIRST_EDGE = 10e-12
PILOT_STEP = 20e-12
STEP_DIGITS = 3
WINDOW_MARGIN = 1.05
STEP_MARGIN = 0.8
SLEW_MIN = 18.6e-12  # the kit's fastest input transition
LOAD_MIN = 1e-15
SLEW_POINTS = 10
LOAD_POINTS = 12

# between-point check of the grid
ARC_LIMIT_PCT = 5.0
ARC_LIMIT_S = 2e-12
REFINE_MARGIN = 0.5
REFINE_ROUNDS = 3
MAX_INDEX = 16

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = ("rise", "fall")


@dataclass
class Point:
    delay: dict       # output edge -> seconds
    transition: dict  # output edge -> seconds
    charge: dict      # input edge -> coulombs from the input source
    tail: float       # run time after the input ramp
    step: float       # largest time step that ran
    runs: int         # transients, both edges and any repeat
    repeated: bool = False


def geometric(low, high, count):
    return [float(x) for x in np.geomspace(low, high, count)]


def quiet_needed(delays, transitions):
    """Four delays plus five output transitions, the longer edge of each."""
    return 4 * max(delays) + 5 * max(transitions)


def edge_needed(delays, transitions):
    """Two delays plus two output transitions, the longer edge of each.

    Every crossing of an output edge lies within one delay and one transition after its input ramp, so
    this is twice the window that the delay and the transition need.
    """
    return 2 * max(delays) + 2 * max(transitions)


def stimulus(vdd, slew, input_edge, tail):
    """PWL of the switching input: one edge from the operating point of its starting level.

    Returns (pairs, start, stop). The edge starts FIRST_EDGE into the run, and the run ends the tail
    after the ramp.
    """
    ramp = measure.ramp_time(slew)
    if input_edge not in ("rise", "fall"):
        raise CharacterisationError(f"input edge is rise or fall, not {input_edge!r}")
    if not tail > 0:
        raise CharacterisationError(f"tail {tail} is not a positive time")
    before, after = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    start = FIRST_EDGE
    stop = start + ramp + tail
    return [(0.0, before), (start, before), (start + ramp, after), (stop, after)], start, stop


def output_edge(sense, input_edge):
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise CharacterisationError(f"arc sense {sense!r} is neither positive nor negative unate")


def limit(measured):
    """The arc limit, the larger of 5% and 2 ps, of a time or an array of times."""
    bound = np.maximum(ARC_LIMIT_PCT / 100 * np.abs(measured), ARC_LIMIT_S)
    return float(bound) if np.ndim(bound) == 0 else bound


def fine_step(times):
    """Largest time step of a measuring run: the tightest arc limit among the given figures.

    A step the size of the limit keeps delays and slews within a tenth of it of a run at 0.2 ps
    and reltol 1e-4, and slow edges need no finer step than 20 ps.
    """
    return round_step(min(PILOT_STEP, *(limit(time) for time in times)))


def round_step(step):
    """A step to STEP_DIGITS significant digits, so that the deck and the record hold the same number."""
    return float(f"{step:.{STEP_DIGITS - 1}e}")


def figures(point):
    """Delays and then transitions of both output edges, as one array of times."""
    try:
        values = np.array([point.delay[edge] for edge in EDGES] + [point.transition[edge] for edge in EDGES],
                          dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"a point lacks a delay or transition of an edge ({error!r})") from None
    if not (np.all(np.isfinite(values)) and np.all(values[2:] > 0)):
        raise CharacterisationError(f"delays and transitions {values.tolist()} are not all times")
    return values


def _needed(values, charge=False):
    """The window of a measuring run; the charge of the input capacitance is taken over the longer one."""
    return (quiet_needed if charge else edge_needed)(values[:2], values[2:])


def _weight(load, light, heavy, logarithmic):
    if not light <= load <= heavy:
        raise CharacterisationError(f"load {load:.4g} F lies outside {light:.4g} to {heavy:.4g} F")
    if heavy == light:
        return 0.0
    if logarithmic:
        load, light, heavy = math.log(load), math.log(light), math.log(heavy)
    return (load - light) / (heavy - light)


def _log_log(low, high, share):
    """Figures straight in log(figure) against log(load); a figure that is not positive at both ends goes straight
    in log(load)."""
    if share in (0.0, 1.0):
        return high if share else low
    positive = (low > 0) & (high > 0)
    straight = low + share * (high - low)
    with np.errstate(divide="ignore", invalid="ignore"):
        curved = np.exp(np.log(low) + share * (np.log(high) - np.log(low)))
    return np.where(positive, curved, straight)


def predicted(rows, load, charge=False):
    """Tail and largest step of a point from the points at the loads around it, on one or two slews.

    rows holds (lighter load, its point, heavier load, its point) per slew. On the committed grids of
    both corners (5990 points), figures taken straight in log(figure) against log(load) never put the
    window more than 5% short, while straight in load they put it short at 4133 points, and figures
    straight in load with a margin of 0.8 put the step too coarse at 3 points, while straight in log(load)
    they did so at 3599. The tail therefore takes the first and the step the second.
    """
    if not rows:
        raise CharacterisationError("no points to predict from")
    tails, steps = [], []
    for light, lighter, heavy, heavier in rows:
        low, high = figures(lighter), figures(heavier)
        tails.append(_needed(_log_log(low, high, _weight(load, light, heavy, True)), charge))
        steps.append(fine_step(STEP_MARGIN * (low + _weight(load, light, heavy, False) * (high - low))))
    return float(WINDOW_MARGIN * max(tails)), min(steps)


def window_holds(point, tail, step, charge=False):
    """Whether a run's own figures need no longer tail and no finer step than it ran at."""
    values = figures(point)
    return bool(_needed(values, charge) <= tail and step <= fine_step(values))


def repeat_settings(point, charge=False):
    """Tail and largest step of the second run of a point, from the first run's figures."""
    values = figures(point)
    return float(WINDOW_MARGIN * _needed(values, charge)), fine_step(STEP_MARGIN * values)


def bracket(measured, slew, load):
    """Rows of measured points around (slew, load), for predicted().

    These are the nearest slews at or below and at or above whose measured loads enclose the load, each
    with the nearest such loads. Where either side has none, the list is empty.
    """
    rows = {}
    for s, c in measured:
        rows.setdefault(s, []).append(c)
    found = []
    for side in (sorted((s for s in rows if s <= slew), reverse=True), sorted(s for s in rows if s >= slew)):
        for s in side:
            lighter = [c for c in rows[s] if c <= load]
            heavier = [c for c in rows[s] if c >= load]
            if lighter and heavier:
                light, heavy = max(lighter), min(heavier)
                found.append((light, measured[s, light], heavy, measured[s, heavy]))
                break
        else:
            return []
    return found


def _where(arc, slew, load):
    return f"{arc.related}->{arc.pin} when {arc.when}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"


class Bench(Testbench):
    """The NLDM runs: ideal ramps on the inputs, swept by alter."""

    def _transient(self, stop, where, step):
        self.runs += 1
        try:
            return self.transient(stop, step)
        except ngspice.SpiceError as error:
            raise CharacterisationError(f"{self.cell} {where}: {error}; log {self.log}") from error
        finally:
            self._flush()

    def _setup(self, arc, load):
        self.select()
        self.connect(True)
        for pin, level in arc.side:
            self.hold(pin, level)
        self.spice.checked(f"alter cload {load:.6e}")

    def pilot(self, arc, slew, load):
        """Both edges at the coarse step, in a window that doubles from 2 ns until it holds their crossings."""
        where = f"{_where(arc, slew, load)}, pilot"
        self._setup(arc, load)
        before = self.runs
        for doubling in range(PILOT_TRIES):
            try:
                point = self._run(arc, slew, PILOT_STEP, where, QUIET_MIN * 2**doubling)
            except measure.MeasureError as error:
                # a heavy load can take longer than the window to switch
                if doubling < PILOT_TRIES - 1:
                    continue
                raise CharacterisationError(f"{self.cell} {where}: {error}; log {self.log}") from error
            point.runs, point.repeated = self.runs - before, doubling > 0
            return point

    def run_point(self, arc, slew, load, tail, step, charge=False):
        """Delay, transition and input charge of both edges, each from the operating point of its input state.

        The point runs once per edge at the given tail and largest step, and then checks both against its own
        figures. Where the tail is shorter than they need, the step coarser than their limit, or a crossing
        lies past the window, the point runs once more at settings from its own figures (after a missing
        crossing, at twice the tail and the same step), and that run must hold. With charge, the point's input
        charge gives the pin capacitance, and its window is the longer one of quiet_needed().
        """
        where = _where(arc, slew, load)
        self._setup(arc, load)
        before = self.runs
        try:
            point = self._run(arc, slew, step, where, tail)
            if self._holds(point, tail, step, where, charge):
                point.runs = self.runs - before
                return point
            tail, step = repeat_settings(point, charge)
        except measure.MeasureError:
            tail *= 2

        try:
            point = self._run(arc, slew, step, where, tail)
        except measure.MeasureError as error:
            raise CharacterisationError(f"{self.cell} {where}: {error} in the repeated run; log {self.log}") from error
        if not self._holds(point, tail, step, where, charge):
            values = figures(point)
            raise CharacterisationError(
                f"{self.cell} {where}: the repeated run at a tail of {tail * 1e9:.4g} ns and a step of "
                f"{step * 1e12:.3g} ps needs {_needed(values, charge) * 1e9:.4g} ns and {fine_step(values) * 1e12:.3g} ps; "
                f"log {self.log}")
        point.runs, point.repeated = self.runs - before, True
        return point

    def _holds(self, point, tail, step, where, charge):
        try:
            return window_holds(point, tail, step, charge)
        except CharacterisationError as error:
            raise CharacterisationError(f"{self.cell} {where}: {error}; log {self.log}") from error

    def _run(self, arc, slew, step, where, tail):
        """Both input edges, each in its own transient from the operating point.

        A crossing missing from its window raises measure.MeasureError, which the caller handles.
        """
        point = Point({}, {}, {}, tail, 0.0, 0)
        for input_edge in EDGES:
            pairs, start, stop = stimulus(self.corner.vdd, slew, input_edge, tail)
            self.source(f"v_{arc.related}", pairs)
            point.step = max(point.step, self._transient(stop + FIRST_EDGE, where, step))
            point.runs += 1
            self._measure(arc, input_edge, start, stop, point)
        return point

    def _measure(self, arc, input_edge, start, stop, point):
        time = self.spice.vector("time")
        source = self.spice.vector(arc.related.lower())
        target = self.spice.vector(self.output.lower())
        current = self.spice.vector(f"v_{arc.related.lower()}#branch")
        vdd = self.corner.vdd
        edge = output_edge(arc.sense, input_edge)
        point.delay[edge] = measure.delay(time, source, target, vdd, input_edge, edge, start, stop)
        point.transition[edge] = measure.slew(time, target, vdd, edge, start, stop)
        point.charge[input_edge] = measure.charge(time, current, start, stop)

    def leakage(self):
        """Power drawn from every source in each input state, at the DC operating point."""
        states = []
        self.select()
        self.connect(True)
        for when, levels in arc_rules.input_states(self.ports, self.output):
            for pin, level in levels.items():
                self.hold(pin, level)
            self.runs += 1
            try:
                self.spice.checked("destroy all")
                self.spice.checked("op")
                power = -self.corner.vdd * float(self.spice.vector("vdd#branch")[0])
                power -= sum(self.corner.vdd * level * float(self.spice.vector(f"v_{pin.lower()}#branch")[0])
                             for pin, level in levels.items())
            except ngspice.SpiceError as error:
                raise CharacterisationError(f"{self.cell} leakage when {when}: {error}; log {self.log}") from error
            finally:
                self._flush()
            if not power > 0:
                raise CharacterisationError(f"{self.cell} leakage when {when} is {power} W, not a drawn power")
            states.append({"when": when, "power": power})
        return states


def grid_check(arcs, points, slews, loads):
    """Worst between-point miss of bilinear interpolation over the limit, and the grid cells above the margin.

    Returns (worst, cells), where cells maps (slew interval, load interval) to its worst ratio.
    """
    worst, cells = 0.0, {}
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            middle = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for arc in arcs:
                measured = points[arc.name, middle]
                for edge in ("rise", "fall"):
                    for kind, values in (("delay", measured.delay), ("transition", measured.transition)):
                        grid = [[getattr(points[arc.name, (s, c)], kind)[edge] for c in loads] for s in slews]
                        guess = tables.bilinear(slews, loads, grid, *middle)
                        ratio = abs(guess - values[edge]) / limit(values[edge])
                        worst = max(worst, ratio)
                        if ratio > REFINE_MARGIN:
                            cells[i, j] = max(cells.get((i, j), 0.0), ratio)
    return worst, cells


def to_split(cells, axis, room):
    """Intervals of one axis to split, worst first, at most room of them."""
    ratios = {}
    for key, ratio in cells.items():
        ratios[key[axis]] = max(ratios.get(key[axis], 0.0), ratio)
    return set(sorted(ratios, key=lambda interval: (-ratios[interval], interval))[:max(room, 0)])


def _refined(index, marked):
    extra = [(index[k] + index[k + 1]) / 2 for k in sorted(marked)]
    return sorted(index + extra)


def characterise(cell, corner, build, slews=None, loads=None, bench=None, source=None, between=True):
    """Tables, capacitances and leakage of a cell; writes build/char/CORNER/CELL.json.

    source is the stamp that the run took when it began, which must still hold when the record is written.
    Without between, only the given grid is run, with no check between its points and no refinement.
    CI runs a committed grid this way, because the committed run of the same sources has made that check.
    """
    if not slews and not corner.slew_top:
        raise CharacterisationError(f"corner {corner.name} states no slew index top")
    began = clock.time()
    source = source or stamp.current()
    kit = open_kit()
    bench = bench or Bench(cell, corner, Path(build) / "runs" / corner.name / cell, kit)
    runs, repeats = bench.runs, bench.repeats
    arcs = arc_rules.cell_arcs(cell, bench.ports)
    max_capacitance = kit.max_capacitance(cell, bench.output)
    slews = list(slews or geometric(SLEW_MIN, corner.slew_top, SLEW_POINTS))
    loads = list(loads or geometric(LOAD_MIN, max_capacitance, LOAD_POINTS))
    points, pilots = {}, {}

    def row_ends(arc, slew):
        if (arc.name, slew) not in pilots:
            ends = ()
            for load in (loads[0], loads[-1]):
                ends += (load, bench.pilot(arc, slew, load))
            pilots[arc.name, slew] = ends
        return [pilots[arc.name, slew]]

    def sweep(pairs, piloted=False):
        for arc in arcs:
            measured = {pair: point for (name, pair), point in points.items() if name == arc.name}
            for slew, load in pairs:
                if (slew, load) in measured:
                    continue
                rows = [] if piloted else bracket(measured, slew, load)
                charge = (slew, load) == (slews[0], loads[0])
                try:
                    tail, step = predicted(rows or row_ends(arc, slew), load, charge)
                except CharacterisationError as error:
                    where = _where(arc, slew, load)
                    raise CharacterisationError(f"{cell} {where}: {error}; log {bench.log}") from error
                points[arc.name, (slew, load)] = measured[slew, load] = bench.run_point(arc, slew, load, tail, step,
                                                                                      charge)

    worst, cells, round_number = None, {}, 0
    for round_number in range(REFINE_ROUNDS + 1):
        sweep([(s, c) for s in slews for c in loads], piloted=round_number == 0)
        if not between:
            break
        sweep([((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)])
        worst, cells = grid_check(arcs, points, slews, loads)
        split = (to_split(cells, 0, MAX_INDEX - len(slews)), to_split(cells, 1, MAX_INDEX - len(loads)))
        if not (split[0] or split[1]) or round_number == REFINE_ROUNDS:
            break
        slews, loads = _refined(slews, split[0]), _refined(loads, split[1])
    measuring = bench.runs - runs
    if between and worst > 1:
        raise CharacterisationError(f"{cell} at {corner.name}: bilinear interpolation misses ngspice between grid points "
                                    f"by {worst:.2f} times the arc limit after {round_number} refinements")

    result = {
        "generator": "efidel characterise", "source": source,
        "cell": cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "area": kit.area(cell), "slews": slews, "loads": loads, "inputs": bench.inputs,
        "outputs": {bench.output: {"function": arc_rules.FUNCTIONS[cell][1], "max_capacitance": max_capacitance}},
        "capacitance": {}, "leakage": bench.leakage(), "arcs": [],
        "grid": {"worst_between_ratio": worst, "margin": REFINE_MARGIN, "rounds": round_number,
                 "cells_above_margin": len(cells),
                 "grid_points": len(slews) * len(loads),
                 "between_points": (len(slews) - 1) * (len(loads) - 1) if between else 0},
    }
    for arc in arcs:
        entry = {"related": arc.related, "pin": arc.pin, "when": arc.when if arc.side else "", "sense": arc.sense}
        for name in TABLES:
            edge, kind = ("rise" if "rise" in name else "fall"), ("delay" if name.startswith("cell") else "transition")
            entry[name] = [[getattr(points[arc.name, (s, c)], kind)[edge] for c in loads] for s in slews]
        entry["tail_max"] = max(points[arc.name, (s, c)].tail for s in slews for c in loads)
        result["arcs"].append(entry)

    # charge over swing at the fastest slew and lightest load, averaged over side states
    for pin in bench.inputs:
        charges = [points[arc.name, (slews[0], loads[0])].charge for arc in arcs if arc.related == pin]
        result["capacitance"][pin] = {edge: float(np.mean([abs(c[edge]) for c in charges])) / corner.vdd
                                      for edge in ("rise", "fall")}

    result["performance"] = {"runs": bench.runs - runs, "repeats": bench.repeats - repeats, "points": len(points),
                             "pilot_runs": sum(pilot.runs for ends in pilots.values() for pilot in ends[1::2]),
                             "window_repeats": sum(point.repeated for point in points.values()),
                             "runs_per_point": measuring / len(points), "seconds": clock.time() - began}
    try:
        stamp.unchanged(source, f"{cell} at {corner.name}")
    except stamp.StampError as error:
        raise CharacterisationError(str(error)) from error
    out = Path(build) / "char" / corner.name / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out
