"""The channel files of a corner played back in ngspice, as sign-off's channels and pulses benches.

    python3 -m benches.playback channels    # unseen-point ratios at widths the fit never used
    python3 -m benches.playback pulses      # the smallest pulse, by bisection of the driver's width

The figures and their rules are described in doc/method.rst, "Playback benches".
"""

import argparse
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

from efidel import arcs as arc_rules
from efidel import convergence, fit, pulses
from efidel import pending as pending_list
from efidel.channels import INSTANCES, PulseShift, from_dict, smallest_pulse
from efidel.corners import Corner
from efidel.kit import KitError, open_kit, subckt_ports

# driver widths of the channels bench, as multiples of the recorded smallest pulse at the cell's input;
# the fit's widths are the smallest driver width times (1 + 19 o) on a geometric grid of o and the
# halfway points between them, so these are widths that it never used
WIDTHS = (1.1, 1.2, 1.5, 3.0, 7.0)
# driver widths of the first train, which place the others and are played too
CALIBRATION = (1.35, 2.2)
# widths at the cell's input near the smallest pulse, as fractions of the interval from the recorded smallest
# pulse to the record's first fitted width above it (about 2% wider); the fit's halfway width lies at 0.5
NEAR = (0.1, 0.2, 0.35)

# the smallest pulse: a bracket of driver widths, as multiples of the recorded smallest pulse at the cell's
# input, checked at both ends, then a fixed count of halvings; the last step is 0.6 / 2**10 of the recorded
# width, 0.07 ps at 117 ps (0.012 of its bound) and 0.018 ps at 30 ps (0.009 of its bound)
BRACKET = (0.8, 1.4)
BISECTION_STEPS = 10
# where the record of the run that wrote the channel files gives the driver width of its smallest pulse, the
# bisection starts there instead, as the fit's own does (efidel/convergence.py): a bracket 0.5 ps either side,
# widened fourfold when it misses, halved down to 0.04 ps; the record must hold the very input width that the
# channel file states, or it is of another run and not used
RECORDS = ("build/channels", "models/channels")

KINDS = ("channels", "pulses")
FIELDS = ("name", "cell", "related", "pin", "when", "sense", "slew", "load", "wide", "tail", "step", "trtol", "instance",
          "parameters", "shift", "smallest_pulse", "steady", "transition")

# the arc state's conditions, as the fit ran them: each pulse runs from the operating point and ends the tail
# after its last input edge, and the wide pulse places the calibration
CONDITIONS = ("slew", "load", "wide", "tail", "step", "trtol")
POLARITIES = ("high", "low")


class PlaybackError(RuntimeError):
    """What stops a bench: a missing or garbled input, an expected channel nowhere, a failed run."""


# ---- the corner and the cells, from signoff's environment and the locked specification

@dataclass
class Setting:
    corner: Corner
    header: Path
    netlist: Path
    folder: Path


def setting(environ, limits):
    """The corner, model header, netlist and run folder that signoff gives, checked against the locked corners."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise PlaybackError(f"signoff did not set {', '.join(missing)}")
    try:
        corner = Corner(environ["SIGNOFF_CORNER"], environ.get("SIGNOFF_PROCESS", "tt"),
                        float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise PlaybackError(f"a garbled corner from signoff: {error}") from error
    cells, corners = locked(limits)
    if corner.name not in corners:
        raise PlaybackError(f"corner {corner.name} is not one of the locked corners ({', '.join(corners)})")
    vdd, temp = corners[corner.name]
    if not (math.isclose(vdd, corner.vdd, rel_tol=1e-9) and math.isclose(temp, corner.temp, abs_tol=1e-9)):
        raise PlaybackError(f"signoff gives {corner.name} at {corner.vdd} V and {corner.temp} C, "
                            f"the specification {vdd} V and {temp} C")
    paths = [Path(environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.is_file():
            raise PlaybackError(f"{path} from signoff does not exist")
    return Setting(corner, paths[0], paths[1], Path(environ["SIGNOFF_DIR"]))


def locked(limits):
    """(cells, {corner: (vdd, temp)}) of the locked specification."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        cells = list(data["library"]["cells"])
        corners = {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in data["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlaybackError(f"cannot read the locked cells and corners from {limits}: {error}") from error
    if not cells or not corners:
        raise PlaybackError(f"{limits} names no cells or no corners")
    return cells, corners


def netlist_ports(netlist, cells):
    """Ports of each cell's subcircuit in the netlist that signoff gives."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise PlaybackError(f"cannot read the netlist {netlist}: {error}") from error
    found = {}
    for cell in cells + [fit.LOAD_CELL]:
        try:
            found[cell] = subckt_ports(text, cell)
        except KitError as error:
            raise PlaybackError(f"the netlist {netlist} lacks {cell}: {error}") from error
    return found


def expected(cells, ports, corner):
    """Every channel that the locked cells call for at the corner: name -> (arc, instance)."""
    found = {}
    for cell in cells:
        try:
            cell_arcs = arc_rules.cell_arcs(cell, ports[cell])
        except arc_rules.ArcError as error:
            raise PlaybackError(str(error)) from error
        for arc in cell_arcs:
            for instance in INSTANCES:
                entry = {"instance": instance, "cell": cell, "related": arc.related, "pin": arc.pin,
                         "when": arc.when if arc.side else ""}
                found[fit.channel_name(entry, corner)] = (arc, instance)
    return found


# ---- the written files and the pending rows

def channel_file(path, corner):
    """The stamp and channels of one written file, each checked for the fields and parameters that playback needs."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlaybackError(f"cannot read the channel file {path}: {error}") from error
    if not isinstance(data, dict) or data.get("corner") != corner or not isinstance(data.get("channels"), list):
        raise PlaybackError(f"{path} is not a channel file of {corner}")
    if not isinstance(data.get("source"), str):
        raise PlaybackError(f"{path} carries no source stamp")
    entries = []
    for number, entry in enumerate(data["channels"]):
        missing = [key for key in FIELDS if not isinstance(entry, dict) or key not in entry]
        if missing:
            raise PlaybackError(f"{path} channel {number} lacks {', '.join(missing)}")
        if entry["name"] != fit.channel_name(entry, corner):
            raise PlaybackError(f"{path} channel {number} is named {entry['name']!r}, not by its own fields")
        if not isinstance(entry["parameters"], dict) or entry["parameters"].get("name") != entry["instance"]:
            raise PlaybackError(f"{path} channel {entry['name']} holds the parameters of another instance")
        try:
            from_dict(entry["parameters"])
            shifts(entry)
            recorded = {polarity: float(entry["smallest_pulse"][polarity]["ngspice"]) for polarity in POLARITIES}
            conditions = [float(entry[key]) for key in CONDITIONS]
            conditions += [float(entry[key][edge]) for key in ("steady", "transition") for edge in ("rise", "fall")]
        except (ValueError, TypeError, KeyError) as error:
            raise PlaybackError(f"{path} channel {entry['name']}: {error}") from error
        if not all(value > 0 and math.isfinite(value) for value in [*recorded.values(), *conditions]):
            raise PlaybackError(f"{path} channel {entry['name']}: its conditions, delays and smallest pulses must be positive")
        entries.append(entry)
    return data["source"], entries


def shifts(entry):
    """The pulse shift of each polarity of a written channel."""
    if not isinstance(entry["shift"], dict) or set(entry["shift"]) != set(POLARITIES):
        raise ValueError(f"the pulse shift must give both polarities, not {entry['shift']!r}")
    return {polarity: PulseShift.from_dict({key: value for key, value in entry["shift"][polarity].items() if key != "edges"})
            for polarity in POLARITIES}


PLAYED = re.compile(r"times the bound[^:]* in the fit and (\d+(?:\.\d+)?) in the playback")
KEY = re.compile(r"(?P<kind>channel|pulse):(?P<name>[^/]+/[^/]+/[^/]+/[^/]+?)"
                 r"(?:/(?P<part>first-edge|unconverged|unproven|high|low))?$")
UNFIGURED = ("unconverged", "unproven")


def listing(rows, corners):
    """Figures that the channel: and pulse: rows state, by channel name.

    Returns {name: {"unseen": figure, "first-edge": ..., "high": ..., "low": ...}}, each part present where a
    row states it, for the rows that name a channel; a row that is not of this form, or names a corner not
    locked, is an error.
    """
    found = {}
    for key, reason in rows:
        if not key.startswith(("channel:", "pulse:")):
            continue
        match = KEY.match(key)
        if not match or (match["kind"] == "pulse") != (match["part"] in POLARITIES):
            raise PlaybackError(f"the pending row {key} names no channel figure")
        name = match["name"]
        if name.split("/")[1] not in corners:
            raise PlaybackError(f"the pending row {key} names a corner that is not locked")
        if match["part"] == "unconverged":
            # a fit that stopped at its limit is listed by its stop, so its playback is printed but held to nothing
            found.setdefault(name, {})["stopped"] = True
            continue
        if match["part"] in UNFIGURED:
            # an arc state whose step is not proven is listed without a figure and held to the bound
            found.setdefault(name, {})
            continue
        part = match["part"] or "unseen"
        try:
            figure = fit.listed_figure(key, reason)
        except ValueError as error:
            raise PlaybackError(str(error)) from error

        # a row whose playback lies further above the fit than the slack states both, and the bench holds
        # the channel to the playback's
        apart = PLAYED.search(reason)
        found.setdefault(name, {})[part] = max(figure, float(apart.group(1))) if apart else figure
    return found


def reconcile(wanted, released, missed, listed, corner):
    """Problems between the expected channels, both files and the pending rows; empty when they agree."""
    problems = []
    names = {}
    for label, entries in (("released", released), ("missed", missed)):
        for entry in entries:
            if entry["name"] in names:
                problems.append(f"{entry['name']} is in the {names[entry['name']]} and the {label} file")
            names[entry["name"]] = label
    for name in sorted(names):
        if name not in wanted:
            problems.append(f"{name} is written but no locked cell calls for it")
    here = {name for name in listed if name.split("/")[1] == corner}
    for name in sorted(here - set(wanted)):
        problems.append(f"a pending row names {name}, which no locked cell calls for")
    for name in sorted(wanted):
        where = names.get(name)
        if where == "released" and name in listed:
            problems.append(f"{name} is released and named by a pending row")
        elif where == "missed" and name not in listed:
            problems.append(f"{name} is in the missed file but no pending row names it")
        elif where is None and name in listed:
            problems.append(f"{name} is named by a pending row but is in neither file, so it cannot be played back")
        elif where is None:
            problems.append(f"{name} is neither released nor named by a channel: row")
    return problems


# ---- playback

class SignoffKit:
    """The kit as signoff gives it: its header for the models, its netlist for the cells, the kit's OSDI."""

    def __init__(self, header, netlist, ports):
        self.header, self.netlist, self._ports = Path(header), Path(netlist), ports
        self.osdi = open_kit().osdi

    def model_lines(self):
        return [f".include {self.header}"]

    def ports(self, cell):
        return self._ports[cell]


class PlaybackBench(pulses.PulseBench):
    """The cell's pulse testbench on signoff's header and netlist, each pulse from the operating point as the fit's.

    Every run takes the fit's slew, load, tail, largest step and truncation tolerance, so its time steps
    are the fit's own.
    """

    def train(self, state, polarity, widths, where):
        """Pulses at the driver's input, each in a run of its own; returns those at the cell."""
        if state.trtol != pulses.PULSE_TRTOL:
            raise PlaybackError(f"{self.cell} {where}: the channel was fitted at a truncation tolerance of {state.trtol}, "
                                f"and the pulse runs take {pulses.PULSE_TRTOL}")
        try:
            return self.run(state.arc, polarity, widths, state.slew, state.load, state.step, where, state.tail)
        except pulses.PulseError as error:
            raise PlaybackError(str(error)) from error


@dataclass
class ArcState:
    """One arc state's conditions, shared by its instances, and each instance's channel."""
    arc: arc_rules.Arc
    slew: float
    load: float
    wide: float
    step: float
    recorded: dict
    tail: float
    trtol: float
    sense: str = ""
    channels: dict = field(default_factory=dict)  # name -> (instance, parameters, shift), rebuilt in the worker
    drivers: dict = field(default_factory=dict)   # polarity -> the record's driver width of the smallest pulse
    near: dict = field(default_factory=dict)      # polarity -> the record's points near the smallest pulse and the
                                                  # first fitted width above it (near_points)


def arc_states(entries, wanted):
    """Group the written channels by arc state; their conditions must agree."""
    states = {}
    for entry in entries:
        arc, instance = wanted[entry["name"]]
        conditions = {key: float(entry[key]) for key in CONDITIONS}
        recorded = {polarity: float(entry["smallest_pulse"][polarity]["ngspice"]) for polarity in POLARITIES}
        if arc.sense != entry["sense"]:
            raise PlaybackError(f"{entry['name']} is written as {entry['sense']}, the cell's function makes it {arc.sense}")
        state = states.setdefault(arc, ArcState(arc, recorded=recorded, **conditions))
        if {key: getattr(state, key) for key in conditions} != conditions or state.recorded != recorded:
            raise PlaybackError(f"{entry['name']} was fitted at other conditions than the other instances of its arc state")
        state.sense = entry["sense"]
        state.channels[entry["name"]] = (instance, entry["parameters"], entry["shift"])
    return states


def read_record(path):
    """The arc states of one channel record."""
    return json.loads(Path(path).read_text())["arcs"]


def near_points(train, smallest):
    """Calibration points near the smallest pulse from its recorded train, and the first fitted width above it.

    smallest is the (driver width, input width) of the recorded smallest pulse. Returns the (driver width,
    input width) of the smallest pulse and of every train pulse with a wider driver up to the first fitted
    pulse that is wider at the input, whether it propagated or not, and the input width of that pulse. The
    train's first pulse repeats the smallest and is passed over.
    """
    if not isinstance(train, list) or not train:
        raise ValueError("the train holds no pulses")
    points = [smallest]
    for index, entry in enumerate(train):
        # a pulse that never crossed at the cell's input is kept without edges
        if isinstance(entry, dict) and entry.get("input", 0) is None:
            continue
        pulse = pulses.Pulse.from_record(entry)
        if not float(entry["driver"]) > smallest[0]:
            continue
        points.append((float(entry["driver"]), pulse.width_in))
        if not fit.held_out(index) and pulse.width_in > smallest[1]:
            return points, pulse.width_in
    raise ValueError(f"the train holds no fitted pulse wider than the smallest, {smallest[1] * 1e12:.4g} ps")


def record_drivers(states, corner, folders):
    """Give each arc state the driver widths of its smallest pulses from the record of the run that wrote it.

    The first folder whose CORNER/CELL.json holds the arc state with the very input width of the channel
    file's smallest pulse gives it, with the driver and input widths of the record's pulses up to its first
    fitted pulse above the smallest, which place the channels bench's widths near it. A record of another run is passed over,
    and a missing file gives none. A record that cannot be read, or whose arc state lacks its smallest pulse
    or its train, is an error. Each file is read once.
    """
    records = {}
    for state in states.values():
        for folder in folders:
            path = Path(folder) / corner / f"{state.arc.cell}.json"
            try:
                if path not in records:
                    records[path] = read_record(path) if path.is_file() else None
                if records[path] is None:
                    continue
                found = [record for record in records[path] if record["related"] == state.arc.related
                         and record["when"] == (state.arc.when if state.arc.side else "")]
                smallest = {polarity: found[0]["pulses"][polarity]["smallest"] for polarity in POLARITIES} if found else {}
                drivers = {polarity: (float(record["driver"]), pulses.Pulse.from_record(record).width_in)
                           for polarity, record in smallest.items()}
                same = {polarity: driver for polarity, (driver, width) in drivers.items()
                        if width == state.recorded[polarity] and math.isfinite(driver) and driver > 0}
                if set(same) != set(POLARITIES):
                    continue
                near = {polarity: near_points(found[0]["pulses"][polarity]["train"], drivers[polarity])
                        for polarity in POLARITIES}
            except (OSError, ValueError, KeyError, TypeError, IndexError, pulses.PulseError) as error:
                raise PlaybackError(f"cannot read the smallest pulses and trains of {state.arc.cell} {state.arc.related} "
                                    f"in {path}: {error!r}") from error
            state.drivers, state.near = same, near
            break
    return states


def near_widths(state, polarity):
    """Input widths near the smallest pulse and the driver widths that place them.

    The driver widths come from a straight line through the two nearest of the record's pulses. A line through
    the first train's pulses put them up to 0.37 ps low on sg13g2_inv_2, where most died.
    """
    if polarity not in state.near:
        raise PlaybackError(f"{state.arc.cell} {state.arc.related} when {state.arc.when}: no record of the run that "
                            "wrote the channel files gives its smallest pulse and train, so no width near the "
                            "smallest pulse can be placed")
    points, high = state.near[polarity]
    low = state.recorded[polarity]
    targets = [low + fraction * (high - low) for fraction in NEAR]
    return targets, driver_widths(points, targets)


def driver_widths(calibration, targets):
    """Driver widths that put pulses of the target widths at the cell's input.

    calibration holds (driver width, width at the input) of propagated pulses; between and beyond them the
    input width is taken as linear in the driver width, through the two nearest points.
    """
    points = sorted(calibration)
    if len(points) < 2:
        raise PlaybackError("two calibration pulses are needed to place the played widths")
    widths = []
    for target in targets:
        below = [point for point in points if point[1] <= target]
        k = min(max(len(below) - 1, 0), len(points) - 2)
        (d0, p0), (d1, p1) = points[k], points[k + 1]
        if not p1 > p0:
            raise PlaybackError(f"the input width does not grow with the driver width ({points})")
        widths.append(d0 + (target - p0) * (d1 - d0) / (p1 - p0))
    return widths


def play_channels(bench, state):
    """Every played pulse of both polarities: the wide pulse, the calibration pulses and the bench's widths.

    A driver pulse reaches the cell's input narrower or wider, by an amount that grows near the smallest
    pulse, so a first train (the wide pulse and two calibration pulses) places the widths of the second,
    and the record places those near the smallest pulse, which the second train plays too. Each pulse keeps
    its edge times at the cell's input and output. A pulse near the smallest that dies in ngspice is kept
    without output edges, and any other that dies stops the bench.
    """
    arc, found = state.arc, []
    for polarity in POLARITIES:
        label = f"{arc.related}->{arc.pin} when {arc.when}, {polarity} playback"
        smallest = state.recorded[polarity]
        targets, near = near_widths(state, polarity)
        first = [state.wide] + [factor * smallest for factor in CALIBRATION]
        train = bench.train(state, polarity, first, f"{label}, calibration")
        if any(pulse is None or not pulse.propagated for pulse in train):
            raise PlaybackError(f"{bench.cell} {label}: a calibration pulse of {CALIBRATION} times the recorded smallest "
                                f"pulse ({smallest * 1e12:.4g} ps) did not propagate; log {bench.log}")
        widths = driver_widths([(width, pulse.width_in) for width, pulse in zip(first, train)],
                               [factor * smallest for factor in WIDTHS])
        second = bench.train(state, polarity, widths + near, label)
        dead = [f"{width * 1e12:.4g} ps" for width, pulse in zip(widths, second) if pulse is None or not pulse.propagated]
        if dead:
            raise PlaybackError(f"{bench.cell} {label}: driver pulses of {', '.join(dead)} did not propagate, though "
                                f"they were placed at {WIDTHS} times the recorded smallest pulse at the cell's input "
                                f"({smallest * 1e12:.4g} ps); log {bench.log}")
        uncrossed = [f"{width * 1e12:.4g} ps" for width, pulse in zip(near, second[len(widths):]) if pulse is None]
        if uncrossed:
            raise PlaybackError(f"{bench.cell} {label}: driver pulses of {', '.join(uncrossed)} never crossed at the "
                                f"cell's input; log {bench.log}")
        for number, (width, pulse) in enumerate(list(zip(first, train)) + list(zip(widths, second))):
            found.append({"polarity": polarity, "driver": width, "wide": number == 0, "near": None,
                          "input": list(pulse.input), "output": list(pulse.output)})
        interval = state.near[polarity][1] - smallest
        for fraction, target, width, pulse in zip(NEAR, targets, near, second[len(widths):]):
            found.append({"polarity": polarity, "driver": width, "wide": False, "near": fraction,
                          "offset": (pulse.width_in - target) / interval, "input": list(pulse.input),
                          "output": list(pulse.output) if pulse.propagated else None})
    return found


def play_pulses(bench, state):
    """The smallest pulse at the cell's input for both polarities, by bisection of the driver's width.

    Both ends of the bracket are checked first, and each halving is a run of its own; the result is the
    input width of the narrowest driver pulse found to propagate.
    """
    arc, found = state.arc, {}
    for polarity in POLARITIES:
        label = f"{arc.related}->{arc.pin} when {arc.when}, {polarity} smallest pulse"
        if polarity in state.drivers:
            centre = state.drivers[polarity]
            try:
                driver, pulse, _ = convergence.smallest_near(bench, arc, polarity, centre, state.slew, state.load,
                                                             state.step, label, state.tail)
            except convergence.ConvergenceError as error:
                raise PlaybackError(f"{error}; log {bench.log}") from error
            # the bisection stops once its bracket is narrower than the resolution
            found[polarity] = {"driver": driver, "ngspice": pulse.width_in, "step": convergence.RESOLUTION,
                               "centre": centre}
            continue
        low, high = (factor * state.recorded[polarity] for factor in BRACKET)
        low_pulse, high_pulse = bench.train(state, polarity, [low, high], f"{label}, bracket")
        if low_pulse is not None and low_pulse.propagated:
            raise PlaybackError(f"{bench.cell} {label}: a {low * 1e12:.4g} ps driver pulse, {BRACKET[0]:g} times the "
                                f"recorded smallest, propagates, so it brackets nothing; log {bench.log}")
        if high_pulse is None or not high_pulse.propagated:
            raise PlaybackError(f"{bench.cell} {label}: a {high * 1e12:.4g} ps driver pulse, {BRACKET[1]:g} times the "
                                f"recorded smallest, does not propagate, so it brackets nothing; log {bench.log}")
        for _ in range(BISECTION_STEPS):
            middle = (low + high) / 2
            pulse = bench.train(state, polarity, [middle], f"{label} {middle * 1e12:.4g} ps")[0]
            if pulse is not None and pulse.propagated:
                high, high_pulse = middle, pulse
            else:
                low = middle
        found[polarity] = {"driver": high, "ngspice": high_pulse.width_in, "step": high - low, "centre": None}
    return found


def channel_ratios(state, played):
    """Each instance's worst error over the bound of each output edge at the played pulses, after its pulse shift.

    The first edge takes the channel's own steady delay and the second delta(T) with T from it, both moved
    by the shift of the pulse's nominal width, as the fit judges them. A pulse that died in ngspice agrees
    with a channel that kills it too. Where the channel passes it, the distance of the channel's smallest
    pulse from its input width, over the bound, counts as a second-edge error.
    """
    result = {}
    for name, (instance, parameters, written) in state.channels.items():
        channel, shift = from_dict(parameters), shifts({"shift": written})
        worst = {"first": (-1.0, None), "second": (-1.0, None)}
        for found in played:
            first_edge, second_edge = fit.edges(state.sense, found["polarity"])
            if found["output"] is None:
                pulse = pulses.Pulse(tuple(found["input"]), None)
                width = fit.played(channel, shift[found["polarity"]], state.sense, found["polarity"], pulse)[2]
                if not (math.isfinite(width) and width > 0):
                    continue
                model = float(smallest_pulse(channel, first_edge, second_edge))
                value = fit.ratio(model, pulse.width_in) if math.isfinite(model) else math.inf
                if value > worst["second"][0]:
                    worst["second"] = (value, {"polarity": found["polarity"], "edge": second_edge, "died": True,
                                               "width_in": pulse.width_in, "T": pulse.width_in - channel.steady(first_edge),
                                               "nominal_width": width, "ngspice": None, "model": None,
                                               "smallest_model": model})
                continue
            pulse = pulses.Pulse(tuple(found["input"]), tuple(found["output"]))
            first, second, width = fit.played(channel, shift[found["polarity"]], state.sense, found["polarity"], pulse)
            ratios = {"first": fit.ratio(first, pulse.first_delay),
                      "second": fit.ratio(second, pulse.second_delay) if math.isfinite(second) else math.inf}
            models = {"first": (first_edge, first, pulse.first_delay), "second": (second_edge, second, pulse.second_delay)}
            for part, value in ratios.items():
                if value > worst[part][0]:
                    edge, model, measured = models[part]
                    worst[part] = (value, {"polarity": found["polarity"], "edge": edge, "died": False,
                                           "width_in": pulse.width_in, "T": pulse.width_in - channel.steady(first_edge),
                                           "nominal_width": width, "ngspice": measured, "model": model})
        if worst["second"][1] is None or worst["first"][1] is None:
            raise PlaybackError(f"{name}: no pulse to judge it by")
        result[name] = {"instance": instance, "ratio": worst["second"][0], "at": worst["second"][1],
                        "first_ratio": worst["first"][0], "first_at": worst["first"][1],
                        "near_offset": max((abs(found["offset"]) for found in played if found.get("near") is not None), default=None)}
    return result


def pulse_ratios(state, smallest):
    """Each instance's smallest pulses against the ones just found, per polarity."""
    result = {}
    for name, (instance, parameters, _) in state.channels.items():
        channel = from_dict(parameters)
        by_polarity = {}
        for polarity, found in smallest.items():
            first_edge, second_edge = fit.edges(state.arc.sense, polarity)
            model = float(smallest_pulse(channel, first_edge, second_edge))
            ratio = fit.ratio(model, found["ngspice"]) if math.isfinite(model) else math.inf
            by_polarity[polarity] = {"ngspice": found["ngspice"], "driver": found["driver"], "model": model,
                                     "ratio": ratio, "centre": found["centre"]}
        result[name] = {"instance": instance, "polarities": by_polarity}
    return result


def _cell(job):
    """One cell's arc states on one loaded deck, in a process of its own (one libngspice per process)."""
    kind, cell, corner, states, kit, folder = job
    began = time.time()
    try:
        bench = PlaybackBench(cell, corner, Path(folder) / cell, kit=kit)
        results = {}
        for state in states:
            if kind == "channels":
                results.update(channel_ratios(state, play_channels(bench, state)))
            else:
                results.update(pulse_ratios(state, play_pulses(bench, state)))
    except pulses.PulseError as error:
        raise PlaybackError(str(error)) from error
    return cell, results, bench.runs, time.time() - began


def play(kind, states, corner, kit, folder, jobs):
    """Every arc state, a worker per cell, the longest cells first; returns results, runs and seconds per cell."""
    by_cell = {}
    for state in states.values():
        by_cell.setdefault(state.arc.cell, []).append(state)
    work = [(kind, cell, corner, group, kit, str(folder))
            for cell, group in sorted(by_cell.items(), key=lambda item: (-len(item[1]), item[0]))]
    if jobs <= 1 or len(work) == 1:
        done = [_cell(job) for job in work]
    else:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work)), mp_context=get_context("spawn"),
                                 max_tasks_per_child=1) as pool:
            done = list(pool.map(_cell, work))
    results, cost = {}, {}
    for cell, found, runs, seconds in done:
        results.update(found)
        cost[cell] = {"runs": runs, "seconds": seconds, "arc_states": len(by_cell[cell])}
    return results, cost


# ---- the figures

def figures(kind, results, released_names, listed):
    """Per instance: the worst ratio of the released channels, their count, and the worst listed excess.

    A listed channel is held to the figure of its row of the kind judged (channel:NAME for channels,
    pulse:NAME/POLARITY for pulses), or to the bound where no such row stands, with the slack within which
    efidel run holds a row to the fit's own figure. A channel whose fit stopped at its limit states no figure
    and is held to none; its ratios stand in the results, and the stopped ones are counted.
    """
    out = {}
    for instance in INSTANCES:
        out[f"released_{instance}"] = 0.0
        out[f"released_count_{instance}"] = 0
        out[f"listed_{instance}"] = 0.0
        out[f"stopped_count_{instance}"] = 0
    for name, result in results.items():
        instance = result["instance"]
        if kind == "channels":
            parts = [(result["ratio"], listed.get(name, {}).get("unseen")),
                     (result["first_ratio"], listed.get(name, {}).get("first-edge"))]
        else:
            parts = [(found["ratio"], listed.get(name, {}).get(polarity))
                     for polarity, found in result["polarities"].items()]
        if name in released_names:
            out[f"released_count_{instance}"] += 1
            out[f"released_{instance}"] = max(out[f"released_{instance}"], *(ratio for ratio, _ in parts))
        elif listed.get(name, {}).get("stopped"):
            out[f"stopped_count_{instance}"] += 1
        else:
            for ratio, stated in parts:
                allowed = (stated if stated else 1.0) + fit.FIGURE_SLACK
                out[f"listed_{instance}"] = max(out[f"listed_{instance}"], ratio / allowed)
    return out


def judge(kind, setting, files, pending, limits, jobs, records=RECORDS):
    """The whole bench at one corner: returns (figures, details) or raises PlaybackError."""
    cells, corners = locked(limits)
    ports = netlist_ports(setting.netlist, cells)
    wanted = expected(cells, ports, setting.corner.name)
    source, released = channel_file(Path(files) / f"{setting.corner.name}.json", setting.corner.name)
    other, missed = channel_file(Path(files) / f"{setting.corner.name}.missed.json", setting.corner.name)
    if other != source:
        raise PlaybackError(f"the released and missed channel files in {files} carry different stamps")
    try:
        rows = pending_list.rows(pending)
    except pending_list.PendingError as error:
        raise PlaybackError(str(error)) from error
    listed = listing(rows, corners)
    problems = reconcile(wanted, released, missed, listed, setting.corner.name)
    if problems:
        raise PlaybackError("; ".join(problems))
    states = arc_states(released + missed, wanted)
    record_drivers(states, setting.corner.name, records)
    if kind == "channels":
        # an arc state without its record fails before any run
        for state in states.values():
            near_widths(state, POLARITIES[0])
    kit = SignoffKit(setting.header, setting.netlist, ports)
    began = time.time()
    results, cost = play(kind, states, setting.corner, kit, setting.folder, jobs)
    released_names = {entry["name"] for entry in released}
    found = figures(kind, results, released_names, listed)
    details = {"bench": kind, "corner": setting.corner.name, "source": source, "seconds": time.time() - began, "jobs": jobs,
               "cost": cost, "widths": list(WIDTHS), "near": list(NEAR), "bisection_steps": BISECTION_STEPS, "figures": found,
               "channels": {name: results[name] | {"released": name in released_names,
                                                    "stated": listed.get(name, {})} for name in sorted(results)}}
    return found, details


def describe(kind, details):
    """One line per channel, without '=', so that signoff reads only the figures."""
    lines = []
    for name, found in details["channels"].items():
        status = "released" if found["released"] else "listed"
        if kind == "channels":
            at, first = found["at"], found["first_at"]
            if at["died"]:
                where = (f"at a {at['width_in'] * 1e12:.2f} ps pulse that dies in ngspice and passes the channel "
                         f"(smallest pulse {at['smallest_model'] * 1e12:.2f} ps)")
            else:
                where = (f"at T {at['T'] * 1e12:.2f} ps ({at['edge']}, ngspice {at['ngspice'] * 1e12:.2f} ps, "
                         f"model {at['model'] * 1e12:.2f} ps)")
            lines.append(f"# {name} ({status}): second edge {found['ratio']:.2f} times the bound {where}, "
                         f"first edge {found['first_ratio']:.2f} at a {first['width_in'] * 1e12:.2f} ps pulse "
                         f"({first['edge']}, ngspice {first['ngspice'] * 1e12:.2f} ps, model {first['model'] * 1e12:.2f} ps); "
                         f"stated {found['stated'].get('unseen', 'none')} and {found['stated'].get('first-edge', 'none')}")
        else:
            for polarity, each in found["polarities"].items():
                lines.append(f"# {name}/{polarity} ({status}): {each['ratio']:.2f} times the bound, smallest pulse "
                             f"ngspice {each['ngspice'] * 1e12:.2f} ps, model {each['model'] * 1e12:.2f} ps; "
                             f"stated {found['stated'].get(polarity, 'none')}")
    return lines


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="benches.playback", description=__doc__.split("\n\n")[0])
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("--files", default="build/channels", help="folder of the written channel files")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--limits", default="signoff/efidel.limits.toml", help="the locked cells and corners")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--records", nargs="+", default=list(RECORDS),
                        help="folders of the channel records, whose smallest pulses and trains place the channels "
                             "bench's widths near the smallest pulse and start the pulses bench's bisection")
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        where = setting(environ, options.limits)
        found, details = judge(options.kind, where, options.files, options.pending, options.limits, options.jobs,
                               options.records)
    except PlaybackError as error:
        print(f"playback {options.kind}: {error}", file=sys.stderr)
        return 1
    (where.folder / f"{options.kind}.json").write_text(json.dumps(details, indent=1, default=float) + "\n")
    for line in describe(options.kind, details):
        print(line)
    for cell, cost in details["cost"].items():
        print(f"# {cell}: {cost['arc_states']} arc states, {cost['runs']} runs in {cost['seconds']:.1f} s")
    print(f"# {options.kind} at {where.corner.name}: {details['seconds']:.1f} s on {options.jobs} workers")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
