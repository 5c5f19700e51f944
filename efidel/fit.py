"""Pulse samples of each arc, the channel instances fitted to them, and their error at widths the fit never saw."""

import json
import math
import re
import time
from pathlib import Path

import numpy as np

from . import arcs as arc_rules
from . import pulses, stamp
from .channels import INSTANCES, from_dict, involution_floor, involution_residual, involution_samples, smallest_pulse
from .characterise import (PILOT_STEP, QUIET_MIN, QUIET_TRIES, CharacterisationError, fine_step, limit, quiet_needed,
                           quiet_time)

HOLD_EVERY = 3

# characteristic point and counts
CHANNEL_SLEW = 18.6e-12  # the ramp into the driver, 20 to 80%: the kit's fastest
LOAD_INVERTERS = 2
TRAIN_WIDTHS = 24
NARROWEST = 1e-12
HISTORY_QUIET = (1e-9, 1e-6)

# A 20 ps step took 68 s over the 1 us history run of sg13g2_nand3_1 C and a 1 ns step 1.2 s, and the
# delays of both runs agreed within 0.08 ps, since the PWL breakpoints set the step at the edges.
HISTORY_STEP = 1e-9
LOAD_CELL = "sg13g2_inv_2"


def held_out(index):
    """Every third width by index, counting from the third, is never given to the fit."""
    return index % HOLD_EVERY == HOLD_EVERY - 1


def ratio(model, measured):
    """Error over the bound, the larger of 5% and 2 ps."""
    return abs(model - measured) / limit(measured)


def unseen_error(channel, unseen):
    """Worst error over the bound at samples the fit never saw, and the sample where it lies."""
    worst, where = 0.0, None
    for edge, points in unseen.items():
        for t, delta in points:
            model = channel.delta(edge, t)
            found = math.inf if not np.isfinite(model) else ratio(model, delta)
            if found > worst or where is None:
                worst, where = found, (edge, t, delta, model)
    if where is None:
        raise ValueError("no unseen samples to judge the fit by")
    return worst, where


def characteristic_load(build, corner, models=None):
    """Two sg13g2_inv_2 inputs, as measured at the corner: in this build, else in the committed models."""
    folders = [Path(build)] + ([Path(models)] if models else [])
    for folder in folders:
        path = folder / "char" / corner.name / f"{LOAD_CELL}.json"
        if path.exists():
            capacitance = json.loads(path.read_text())["capacitance"]["A"]
            return LOAD_INVERTERS * (capacitance["rise"] + capacitance["fall"]) / 2
    raise CharacterisationError(f"the channel load needs {LOAD_CELL} characterised at {corner.name} "
                                f"(no record under {', '.join(str(folder) for folder in folders)})")


def edges(sense, polarity):
    """Output edges of a pulse's first and second input edge."""
    first = "rise" if polarity == "high" else "fall"
    if sense == "negative_unate":
        first = pulses.opposite(first)
    return first, pulses.opposite(first)


def measure_arc(bench, arc, slew, load):
    """Samples of both delay functions of one arc state, with its steady state, smallest pulses and history."""
    where = f"{arc.related}->{arc.pin} when {arc.when}"

    # pilot: steady delays, transitions, quiet time and step
    for doubling in range(pulses.PILOT_TRIES):
        wide = QUIET_MIN * 2**doubling
        pilot = bench.run(arc, "high", [wide], wide, slew, load, PILOT_STEP, f"{where}, pilot")[0]
        if pilot is not None and pilot.propagated:
            break
    else:
        raise CharacterisationError(f"{bench.cell} {where}: no pilot pulse propagates; log {bench.log}")
    first, second = edges(arc.sense, "high")
    steady = {first: pilot.first_delay, second: pilot.second_delay}
    transition = pulses.transitions(bench, "high", arc)

    # steady state again at the quiet time and step of the samples, as the NLDM runs repeat their pilot
    for _ in range(QUIET_TRIES):
        quiet = quiet_time(quiet_needed(steady.values(), transition.values()))
        step = fine_step([*steady.values(), *transition.values()])
        again = bench.run(arc, "high", [quiet], quiet, slew, load, step, f"{where}, steady")[0]
        if again is None or not again.propagated:
            raise CharacterisationError(f"{bench.cell} {where}: a {quiet * 1e9:g} ns pulse did not propagate; log {bench.log}")
        steady = {first: again.first_delay, second: again.second_delay}
        transition = pulses.transitions(bench, "high", arc)
        if quiet_time(quiet_needed(steady.values(), transition.values())) <= quiet:
            break
    else:
        raise CharacterisationError(f"{bench.cell} {where}: the quiet time still grows after {QUIET_TRIES} runs; "
                                    f"log {bench.log}")

    samples, unseen, smallest, widest = {"rise": [], "fall": []}, {"rise": [], "fall": []}, {}, 0.0
    first_edge_shift = {}
    for polarity in ("high", "low"):
        first_edge, edge = edges(arc.sense, polarity)
        label = f"{where}, {polarity} pulses"
        driver, found = pulses.smallest_pulse(bench, arc, polarity, NARROWEST, wide, quiet, slew, load, step, label)
        smallest[polarity] = {"ngspice": found.width_in, "cancelled": edge,
                              "cancellation": found.width_in - steady[first_edge]}
        widths = pulses.train_widths(driver, TRAIN_WIDTHS)
        train = bench.run(arc, polarity, widths, quiet, slew, load, step, label)
        fitted = [w for k, w in enumerate(widths) if not held_out(k)]
        fresh = bench.run(arc, polarity, pulses.halfway(fitted), quiet, slew, load, step, f"{label}, halfway")
        for k, pulse in enumerate(train):
            if pulse is not None and pulse.propagated:
                (unseen if held_out(k) else samples)[edge].append(pulse.sample(steady[first_edge]))
                widest = max(widest, pulse.width_in)
        unseen[edge] += [pulse.sample(steady[first_edge]) for pulse in fresh if pulse is not None and pulse.propagated]

        # a channel puts every first edge at the steady delay, which a short pulse's first edge need not take
        seen = [pulse for pulse in train + fresh if pulse is not None and pulse.propagated]
        worst = max(seen, key=lambda pulse: (ratio(pulse.first_delay, steady[first_edge]), -pulse.width_in))
        first_edge_shift[polarity] = {"edge": first_edge, "shift": worst.first_delay - steady[first_edge],
                                      "width": worst.width_in, "ratio": ratio(worst.first_delay, steady[first_edge])}

    # history: both steady delays after 1 ns and after 1 us of quiet
    history = {}
    for wait in HISTORY_QUIET:
        pair = bench.run(arc, "high", [wait, wait], wait, slew, load, HISTORY_STEP, f"{where}, history {wait:g} s",
                         condition=False)
        if not all(pulse is not None and pulse.propagated for pulse in pair):
            raise CharacterisationError(f"{bench.cell} {where}: a history pulse did not propagate; log {bench.log}")
        history[wait] = {second: pair[0].second_delay, first: pair[1].first_delay}

    return {
        "cell": bench.cell, "related": arc.related, "pin": arc.pin, "when": arc.when if arc.side else "",
        "sense": arc.sense, "slew": slew, "load": load, "quiet": quiet, "step": step,
        "steady": steady, "transition": transition, "samples": samples, "unseen": unseen, "widest": widest,
        "smallest_pulse": smallest, "first_edge_shift": first_edge_shift,
        "cancellation_distance": abs(smallest["high"]["cancellation"] - smallest["low"]["cancellation"]),
        "history_error": {edge: history[HISTORY_QUIET[1]][edge] - history[HISTORY_QUIET[0]][edge]
                          for edge in ("rise", "fall")},
    }


def _points(found):
    return {edge: [tuple(point) for point in found[edge]] for edge in ("rise", "fall")}


def fit_record(record, corner):
    """Every channel instance fitted to one arc state's samples, with the figures by which it is released."""
    samples, unseen = _points(record["samples"]), _points(record["unseen"])
    floor = involution_floor({edge: samples[edge] + unseen[edge] for edge in samples})
    measured = {figures["cancelled"]: figures["cancellation"] for figures in record["smallest_pulse"].values()}
    shared = {key: record[key] for key in ("cell", "related", "pin", "when", "sense", "slew", "load", "quiet", "step",
                                          "steady", "transition", "first_edge_shift", "cancellation_distance",
                                          "history_error")}
    entries = []
    for instance, kind in INSTANCES.items():
        channel = kind.fit(samples, record["steady"], record["transition"])
        worst, at = unseen_error(channel, unseen)
        fitted_worst = max(ratio(channel.delta(edge, t), delta) for edge in samples for t, delta in samples[edge])
        pulse_figures = {}
        for polarity, found in record["smallest_pulse"].items():
            first_edge, second_edge = edges(record["sense"], polarity)
            model = smallest_pulse(channel, first_edge, second_edge)
            pulse_figures[polarity] = {"ngspice": found["ngspice"], "model": model, "ratio": ratio(model, found["ngspice"])}
        residual = involution_residual(channel, involution_samples(channel, record["widest"]))
        entry = shared | {
            "instance": instance, "parameters": channel.as_dict(),
            "samples": {edge: len(points) for edge, points in samples.items()},
            "unseen_samples": {edge: len(points) for edge, points in unseen.items()},
            "unseen_ratio": worst,
            "unseen_worst": {"edge": at[0], "T": at[1], "above_cancellation": at[1] - measured[at[0]],
                             "ngspice": at[2], "model": at[3]},
            "fitted_ratio": fitted_worst, "smallest_pulse": pulse_figures, "involution_residual": residual,
            "floor": floor,
        }
        entry["name"] = channel_name(entry, corner)
        entries.append(entry)
    return entries


def channel_name(entry, corner):
    state = f"@{entry['when']}" if entry["when"] else ""
    return f"{entry['instance']}/{corner}/{entry['cell']}/{entry['related']}-{entry['pin']}{state}"


def fit_cell(cell, corner, build, slew=None, load=None, bench=None, models=None, source=None):
    """Every arc state of a cell at the characteristic point; writes build/channels/CORNER/CELL.json."""
    began = time.time()
    source = source or stamp.current()
    bench = bench or pulses.CellBench(cell, corner, Path(build) / "runs" / corner.name / cell)
    runs = bench.runs
    load = load or characteristic_load(build, corner, models)
    records = [measure_arc(bench, arc, slew or CHANNEL_SLEW, load) for arc in arc_rules.cell_arcs(cell, bench.ports)]
    measured = time.time()
    entries = [entry for record in records for entry in fit_record(record, corner.name)]
    out = Path(build) / "channels" / corner.name / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        stamp.unchanged(source, f"{cell} at {corner.name}")
    except stamp.StampError as error:
        raise CharacterisationError(str(error)) from error
    result = {"generator": "efidel fit", "cell": cell, "corner": corner.name, "source": source,
              "arcs": records, "channels": entries,
              "performance": {"runs": bench.runs - runs, "measure_seconds": measured - began,
                              "fit_seconds": time.time() - measured}}
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out


def refit_cell(cell, corner, build):
    """The channels of a cell fitted again to the samples of its last measurement, with no ngspice run."""
    out = Path(build) / "channels" / corner.name / f"{cell}.json"
    try:
        result = json.loads(out.read_text())
        records = result["arcs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharacterisationError(f"no measured samples of {cell} at {corner.name} to fit again ({out}: {error})") from error
    began = time.time()
    result["channels"] = [entry for record in records for entry in fit_record(record, corner.name)]
    result["performance"]["fit_seconds"] = time.time() - began
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out


# figures of the written channel files that [[rebuilt]] compares, well inside the bound
MEASURED_DIGITS = 2
FITTED_DIGITS = 1


def _ps(value, digits):
    return round(value * 1e12, digits) + 0.0


def figures(entry, released):
    """A channel's figures, measured ones to 0.01 and fitted ones to 0.1, in ps and ratios.

    Fitted parameters are not reproducible from one machine to another, since a least-squares optimum
    is flat to rounding along some directions. When the samples of sg13g2_nand3_1 C moved by 1e-15 of
    themselves, its free channel moved by up to 0.12 ps between two minima, so the file holds no delay
    at a chosen T, only figures that both minima share at this resolution.
    """
    channel = from_dict(entry["parameters"])
    return {
        "name": entry["name"], "released": released,
        "steady_ps": {edge: _ps(channel.steady(edge), FITTED_DIGITS) for edge in ("rise", "fall")},
        "cancellation_ps": _ps(channel.cancellation_point("rise"), FITTED_DIGITS),
        "smallest_pulse_ps": {polarity: {"ngspice": _ps(found["ngspice"], MEASURED_DIGITS),
                                         "model": _ps(found["model"], FITTED_DIGITS)}
                              for polarity, found in entry["smallest_pulse"].items()},
        "first_edge_shift_ps": {polarity: _ps(found["shift"], MEASURED_DIGITS)
                                for polarity, found in entry["first_edge_shift"].items()},
        "unseen_ratio": round(entry["unseen_ratio"], FITTED_DIGITS),
        "fitted_ratio": round(entry["fitted_ratio"], FITTED_DIGITS),
        "floor": round(entry["floor"], MEASURED_DIGITS),
    }


def first_edge_ratio(entry):
    """The worst first-edge shift of the arc over the bound, which every single-history channel inherits."""
    return max(figures["ratio"] for figures in entry["first_edge_shift"].values())


def misses(entry):
    """Pending keys that this channel's figures call for, with the measured figure."""
    found = {}
    if entry["unseen_ratio"] > 1:
        found[f"channel:{entry['name']}"] = entry["unseen_ratio"]
    if first_edge_ratio(entry) > 1:
        found[f"channel:{entry['name']}/first-edge"] = first_edge_ratio(entry)
    for polarity, figures in entry["smallest_pulse"].items():
        if figures["ratio"] > 1:
            found[f"pulse:{entry['name']}/{polarity}"] = figures["ratio"]
    return found


FIGURE = re.compile(r"(\d+(?:\.\d+)?) times the bound")

# the free fit of sg13g2_nand3_1 C lands in two minima whose unseen ratios lie 0.016 apart when its samples
# move by 1e-15 of themselves, as they can from one machine to another
FIGURE_SLACK = 0.05


def listed_figure(key, reason):
    """The figure that a pending row states, the first number before 'times the bound'."""
    found = FIGURE.search(reason)
    if not found:
        raise ValueError(f"the pending row {key} states no figure ('N times the bound'): {reason!r}")
    return float(found.group(1))


def release(entries, listed):
    """Split channels into the released file and the listed misses.

    listed maps pending keys to their reasons. Returns (released, missed, unlisted, stale, misstated):
    unlisted misses, listed channels that now pass and rows whose figure is more than 0.05 from the
    one measured now all stop the build, so that the list stays true.
    """
    released, missed, unlisted, misstated = [], [], {}, {}
    for entry in entries:
        found = misses(entry)
        if not found:
            released.append(entry)
            continue
        missed.append(entry)
        for key, figure in found.items():
            if key not in listed:
                unlisted[key] = figure
            elif abs(listed_figure(key, listed[key]) - figure) > FIGURE_SLACK + 1e-9:
                misstated[key] = (listed_figure(key, listed[key]), figure)
    current = {key for entry in entries for key in misses(entry)}
    measured = {f"channel:{entry['name']}{part}" for entry in entries for part in ("", "/first-edge")}
    measured |= {f"pulse:{entry['name']}/{polarity}" for entry in entries for polarity in entry["smallest_pulse"]}
    stale = sorted(key for key in listed if key in measured and key not in current)
    return released, missed, unlisted, stale, misstated
