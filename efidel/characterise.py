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
QUIET_STEP = 0.5e-9
QUIET_TRIES = 3
PILOT_TRIES = 5
FIRST_EDGE = 10e-12
PILOT_STEP = 20e-12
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


@dataclass
class Point:
    delay: dict       # output edge -> seconds
    transition: dict  # output edge -> seconds
    charge: dict      # input edge -> coulombs from the input source
    tail: float       # run time after the input ramp
    runs: int


def geometric(low, high, count):
    return [float(x) for x in np.geomspace(low, high, count)]


def quiet_needed(delays, transitions):
    """Four delays plus five output transitions, the longer edge of each."""
    return 4 * max(delays) + 5 * max(transitions)


def quiet_time(needed):
    """The stated quiet time: at least 2 ns, else the need rounded up to 0.5 ns."""
    if not needed >= 0:
        raise CharacterisationError(f"quiet time need {needed} is not a time")
    steps = math.ceil(round(needed / QUIET_STEP, 9))
    return max(QUIET_MIN, round(steps * QUIET_STEP * 1e12) * 1e-12)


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


def _pwl(pairs):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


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
    """Largest time step of a measuring run: the tightest arc limit among the pilot's figures.

    A step the size of the limit keeps delays and slews within a tenth of it of a run at 0.2 ps
    and reltol 1e-4, and slow edges need no finer step than 20 ps.
    """
    return min(PILOT_STEP, *(limit(time) for time in times))


class Bench(Testbench):
    """The NLDM runs: ideal ramps on the inputs, swept by alter."""

    def _set(self, pin, pairs):
        self.spice.checked(f"alter @v_{pin.lower()}[pwl] = [ {_pwl(pairs)} ]")

    def _hold(self, pin, level):
        volts = self.corner.vdd if level else 0.0
        self._set(pin, [(0.0, volts), (1.0, volts)])

    def _transient(self, stop, where, step):
        self.runs += 1
        try:
            self.spice.checked("destroy all")
            self.spice.checked(f"tran 1p {stop:.6e} 0 {step:.3e}")
        except ngspice.SpiceError as error:
            raise CharacterisationError(f"{self.cell} {where}: {error}; log {self.log}") from error
        finally:
            self._flush()

    def run_point(self, arc, slew, load):
        """Delay and transition of both output edges, each from the operating point of its input state.

        A pilot run at a coarse step sizes the tail and the step. The measuring runs are repeated with
        a longer tail if their own edges need one.
        """
        where = f"{arc.related}->{arc.pin} when {arc.when}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
        self.select()
        self.connect(True)
        for pin, level in arc.side:
            self._hold(pin, level)
        self.spice.checked(f"alter cload {load:.6e}")
        pilot = None
        for doubling in range(PILOT_TRIES):
            try:
                pilot = self._run(arc, slew, PILOT_STEP, where, QUIET_MIN * 2**doubling)
                break
            except CharacterisationError:
                # a heavy load can take longer than the window to switch, so the window grows
                if doubling == PILOT_TRIES - 1:
                    raise
        tail = quiet_needed(pilot.delay.values(), pilot.transition.values())
        step = fine_step([*pilot.delay.values(), *pilot.transition.values()])
        for tries in range(1, QUIET_TRIES + 1):
            point = self._run(arc, slew, step, where, tail)
            point.runs = 2 * (tries + 1)
            needed = quiet_needed(point.delay.values(), point.transition.values())
            if needed <= tail:
                return point
            tail = needed
        raise CharacterisationError(f"{self.cell} {where}: the tail {tail * 1e9:g} ns still grows after "
                                    f"{QUIET_TRIES} runs; log {self.log}")

    def _run(self, arc, slew, step, where, tail):
        """Both input edges, each in its own transient from the operating point."""
        point = Point({}, {}, {}, tail, 1)
        for input_edge in ("rise", "fall"):
            pairs, start, stop = stimulus(self.corner.vdd, slew, input_edge, tail)
            self._set(arc.related, pairs)
            self._transient(stop + FIRST_EDGE, where, step)
            try:
                self._measure(arc, input_edge, start, stop, point)
            except measure.MeasureError as error:
                raise CharacterisationError(f"{self.cell} {where}: {error}; log {self.log}") from error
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
                self._hold(pin, level)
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
    runs = bench.runs
    arcs = arc_rules.cell_arcs(cell, bench.ports)
    max_capacitance = kit.max_capacitance(cell, bench.output)
    slews = list(slews or geometric(SLEW_MIN, corner.slew_top, SLEW_POINTS))
    loads = list(loads or geometric(LOAD_MIN, max_capacitance, LOAD_POINTS))
    points = {}

    def sweep(pairs):
        for arc in arcs:
            for pair in pairs:
                if (arc.name, pair) not in points:
                    points[arc.name, pair] = bench.run_point(arc, *pair)

    worst, cells, round_number = None, {}, 0
    for round_number in range(REFINE_ROUNDS + 1):
        sweep([(s, c) for s in slews for c in loads])
        if not between:
            break
        sweep([((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)])
        worst, cells = grid_check(arcs, points, slews, loads)
        split = (to_split(cells, 0, MAX_INDEX - len(slews)), to_split(cells, 1, MAX_INDEX - len(loads)))
        if not (split[0] or split[1]) or round_number == REFINE_ROUNDS:
            break
        slews, loads = _refined(slews, split[0]), _refined(loads, split[1])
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

    result["performance"] = {"runs": bench.runs - runs, "points": len(points), "seconds": clock.time() - began}
    try:
        stamp.unchanged(source, f"{cell} at {corner.name}")
    except stamp.StampError as error:
        raise CharacterisationError(str(error)) from error
    out = Path(build) / "char" / corner.name / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out
