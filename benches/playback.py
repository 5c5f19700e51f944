"""The channel files of a corner played back in ngspice, as sign-off's channels and pulses benches.

    python3 -m benches.playback channels    # unseen-point ratios at widths the fit never used
    python3 -m benches.playback pulses      # the smallest pulse, by bisection with a fixed step count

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
from efidel import fit, pulses
from efidel import pending as pending_list
from efidel.channels import INSTANCES, from_dict, smallest_pulse
from efidel.corners import Corner
from efidel.kit import KitError, open_kit, subckt_ports

# driver widths of the channels bench, as multiples of the recorded smallest pulse at the cell's input;
# the fit's widths are the smallest driver width times (1 + 19 o) on a geometric grid of o and the
# halfway points between them, so these are widths that it never used
WIDTHS = (1.1, 1.2, 1.5, 3.0, 7.0)
# driver widths of the first train, which place the others and are samples too
CALIBRATION = (1.35, 2.2)

# the smallest pulse: a bracket of driver widths, as multiples of the recorded smallest pulse at the cell's
# input, checked at both ends, then a fixed count of halvings; the last step is 0.6 / 2**10 of the recorded
# width, 0.07 ps at 117 ps (0.012 of its bound) and 0.018 ps at 30 ps (0.009 of its bound)
BRACKET = (0.8, 1.4)
BISECTION_STEPS = 10

KINDS = ("channels", "pulses")
FIELDS = ("name", "cell", "related", "pin", "when", "sense", "slew", "load", "quiet", "step", "instance",
          "parameters", "smallest_pulse", "steady", "transition")

# a run ends this long after the last pulse's second input edge: four times the arc's slowest steady delay
# or transition, and at least 0.5 ns, which leaves the output's last crossing well inside the run
TAIL_DELAYS = 4.0
TAIL_LEAST = 0.5e-9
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
            recorded = {polarity: float(entry["smallest_pulse"][polarity]["ngspice"]) for polarity in POLARITIES}
            conditions = [float(entry[key]) for key in ("slew", "load", "quiet", "step")]
            conditions += [float(entry[key][edge]) for key in ("steady", "transition") for edge in ("rise", "fall")]
        except (ValueError, TypeError, KeyError) as error:
            raise PlaybackError(f"{path} channel {entry['name']}: {error}") from error
        if not all(value > 0 and math.isfinite(value) for value in [*recorded.values(), *conditions]):
            raise PlaybackError(f"{path} channel {entry['name']}: its conditions, delays and smallest pulses must be positive")
        entries.append(entry)
    return data["source"], entries


PLAYED = re.compile(r"times the bound[^:]* in the fit and (\d+(?:\.\d+)?) in the playback")
KEY = re.compile(r"(?P<kind>channel|pulse):(?P<name>[^/]+/[^/]+/[^/]+/[^/]+?)(?:/(?P<part>first-edge|high|low))?$")


def listing(rows, corners):
    """Figures that the channel: and pulse: rows state, by channel name.

    Returns {name: {"unseen": figure or None, "first-edge": ..., "high": ..., "low": ...}} for the rows
    that name a channel; a row that is not of this form, or names a corner not locked, is an error.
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
    """The cell's pulse testbench on signoff's header and netlist, whose runs end a tail after the last pulse.

    The fit's runs go on for a quiet time after the last pulse; here the run ends once the output's
    last edge has had time to come, which the tail (from the channel's steady delays) bounds. The time
    steps up to that point are the fit's own, since the train, breakpoints and largest step are.
    """

    def train(self, state, polarity, widths, where):
        """Pulses at the driver's input after a conditioning pulse, as the fit's trains; returns those at the cell."""
        try:
            return self.run(state.arc, polarity, widths, state.quiet, state.slew, state.load, state.step, where,
                            tail=state.tail)
        except pulses.PulseError as error:
            raise PlaybackError(str(error)) from error


@dataclass
class ArcState:
    """One arc state's conditions, shared by its instances, and each instance's channel."""
    arc: arc_rules.Arc
    slew: float
    load: float
    quiet: float
    step: float
    recorded: dict
    tail: float
    channels: dict = field(default_factory=dict)  # name -> (instance, parameters), rebuilt in the worker


def arc_states(entries, wanted):
    """Group the written channels by arc state; their conditions must agree."""
    states = {}
    for entry in entries:
        arc, instance = wanted[entry["name"]]
        conditions = {key: float(entry[key]) for key in ("slew", "load", "quiet", "step")}
        recorded = {polarity: float(entry["smallest_pulse"][polarity]["ngspice"]) for polarity in POLARITIES}
        slowest = max(float(entry[key][edge]) for key in ("steady", "transition") for edge in ("rise", "fall"))
        conditions["tail"] = min(conditions["quiet"], max(TAIL_LEAST, TAIL_DELAYS * slowest))
        if arc.sense != entry["sense"]:
            raise PlaybackError(f"{entry['name']} is written as {entry['sense']}, the cell's function makes it {arc.sense}")
        state = states.setdefault(arc, ArcState(arc, recorded=recorded, **conditions))
        if {key: getattr(state, key) for key in conditions} != conditions or state.recorded != recorded:
            raise PlaybackError(f"{entry['name']} was fitted at other conditions than the other instances of its arc state")
        state.channels[entry["name"]] = (instance, entry["parameters"])
    return states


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
    """Samples (edge, T, delta) of both polarities at the bench's widths, after a wide pulse for the steady state.

    A driver pulse reaches the cell's input narrower or wider, by an amount that grows near the smallest
    pulse, so a first train (the wide pulse and two calibration pulses) places the widths of the second.
    Both trains' pulses other than the wide one are samples.
    """
    arc, found = state.arc, []
    for polarity in POLARITIES:
        first_edge, second_edge = fit.edges(arc.sense, polarity)
        label = f"{arc.related}->{arc.pin} when {arc.when}, {polarity} playback"
        smallest = state.recorded[polarity]
        first = [state.quiet] + [factor * smallest for factor in CALIBRATION]
        train = bench.train(state, polarity, first, f"{label}, calibration")
        if any(pulse is None or not pulse.propagated for pulse in train):
            raise PlaybackError(f"{bench.cell} {label}: a calibration pulse of {CALIBRATION} times the recorded smallest "
                                f"pulse ({smallest * 1e12:.4g} ps) did not propagate; log {bench.log}")
        steady = train[0].first_delay
        widths = driver_widths([(width, pulse.width_in) for width, pulse in zip(first, train)],
                               [factor * smallest for factor in WIDTHS])
        second = bench.train(state, polarity, widths, label)
        dead = [f"{width * 1e12:.4g} ps" for width, pulse in zip(widths, second) if pulse is None or not pulse.propagated]
        if dead:
            raise PlaybackError(f"{bench.cell} {label}: driver pulses of {', '.join(dead)} did not propagate, though "
                                f"they were placed at {WIDTHS} times the recorded smallest pulse at the cell's input "
                                f"({smallest * 1e12:.4g} ps); log {bench.log}")
        for width, pulse in list(zip(first, train))[1:] + list(zip(widths, second)):
            T, delta = pulse.sample(steady)
            found.append({"polarity": polarity, "edge": second_edge, "driver": width, "width_in": pulse.width_in,
                          "T": T, "delta": delta})
    return found


def play_pulses(bench, state):
    """The smallest pulse at the cell's input for both polarities, by bisection of the driver's width.

    One run checks both ends of the bracket, each pulse after its own quiet time, and each halving is a
    run of its own; the result is the input width of the narrowest driver pulse found to propagate.
    """
    arc, found = state.arc, {}
    for polarity in POLARITIES:
        label = f"{arc.related}->{arc.pin} when {arc.when}, {polarity} smallest pulse"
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
        found[polarity] = {"driver": high, "ngspice": high_pulse.width_in, "step": high - low}
    return found


def channel_ratios(state, samples):
    """Each instance's worst error over the bound at the played samples, and where it lies."""
    result = {}
    for name, (instance, parameters) in state.channels.items():
        channel = from_dict(parameters)
        worst, where = -1.0, None
        for sample in samples:
            model = float(channel.delta(sample["edge"], sample["T"]))
            found = fit.ratio(model, sample["delta"]) if math.isfinite(model) else math.inf
            if found > worst:
                worst, where = found, sample | {"model": model}
        if where is None:
            raise PlaybackError(f"{name}: no sample to judge it by")
        result[name] = {"instance": instance, "ratio": worst, "at": where}
    return result


def pulse_ratios(state, smallest):
    """Each instance's smallest pulses against the ones just found, per polarity."""
    result = {}
    for name, (instance, parameters) in state.channels.items():
        channel = from_dict(parameters)
        by_polarity = {}
        for polarity, found in smallest.items():
            first_edge, second_edge = fit.edges(state.arc.sense, polarity)
            model = float(smallest_pulse(channel, first_edge, second_edge))
            ratio = fit.ratio(model, found["ngspice"]) if math.isfinite(model) else math.inf
            by_polarity[polarity] = {"ngspice": found["ngspice"], "driver": found["driver"], "model": model,
                                     "ratio": ratio}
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
    efidel run holds a row to the fit's own figure.
    """
    out = {}
    for instance in INSTANCES:
        out[f"released_{instance}"] = 0.0
        out[f"released_count_{instance}"] = 0
        out[f"listed_{instance}"] = 0.0
    for name, result in results.items():
        instance = result["instance"]
        if kind == "channels":
            parts = [(result["ratio"], listed.get(name, {}).get("unseen"))]
        else:
            parts = [(found["ratio"], listed.get(name, {}).get(polarity))
                     for polarity, found in result["polarities"].items()]
        if name in released_names:
            out[f"released_count_{instance}"] += 1
            out[f"released_{instance}"] = max(out[f"released_{instance}"], *(ratio for ratio, _ in parts))
        else:
            for ratio, stated in parts:
                allowed = (stated if stated else 1.0) + fit.FIGURE_SLACK
                out[f"listed_{instance}"] = max(out[f"listed_{instance}"], ratio / allowed)
    return out


def judge(kind, setting, files, pending, limits, jobs):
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
    kit = SignoffKit(setting.header, setting.netlist, ports)
    began = time.time()
    results, cost = play(kind, states, setting.corner, kit, setting.folder, jobs)
    released_names = {entry["name"] for entry in released}
    found = figures(kind, results, released_names, listed)
    details = {"bench": kind, "corner": setting.corner.name, "source": source, "seconds": time.time() - began, "jobs": jobs,
               "cost": cost, "widths": list(WIDTHS), "bisection_steps": BISECTION_STEPS, "figures": found,
               "channels": {name: results[name] | {"released": name in released_names,
                                                    "stated": listed.get(name, {})} for name in sorted(results)}}
    return found, details


def describe(kind, details):
    """One line per channel, without '=', so that signoff reads only the figures."""
    lines = []
    for name, found in details["channels"].items():
        status = "released" if found["released"] else "listed"
        if kind == "channels":
            at = found["at"]
            lines.append(f"# {name} ({status}): {found['ratio']:.2f} times the bound at T {at['T'] * 1e12:.2f} ps "
                         f"({at['edge']}, ngspice {at['delta'] * 1e12:.2f} ps, model {at['model'] * 1e12:.2f} ps); "
                         f"stated {found['stated'].get('unseen', 'none')}")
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
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        where = setting(environ, options.limits)
        found, details = judge(options.kind, where, options.files, options.pending, options.limits, options.jobs)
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
