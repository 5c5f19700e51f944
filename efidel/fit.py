"""Fitting exp channels to pulse samples, and their error at widths the fit never saw."""

import json
import math
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import arcs as arc_rules
from . import pulses
from .channel import ExpChannel, involution_residual, involution_samples
from .channel import smallest_pulse as channel_smallest_pulse
from .characterise import (PILOT_STEP, QUIET_MIN, CharacterisationError, fine_step, limit, quiet_needed,
                           quiet_time)

ITERATIONS = 200
PENALTY = 1e3
HOLD_EVERY = 3
PICO = 1e-12  # the fit works in ps, so that its steps are of one size


def held_out(index):
    """Every third width by index, counting from the third, is never given to the fit."""
    return index % HOLD_EVERY == HOLD_EVERY - 1


def ratio(model, measured):
    """Error over the bound, the larger of 5% and 2 ps."""
    return abs(model - measured) / limit(measured)


def start(steady, transitions):
    """Fixed start: taus from the output transitions of an exp edge (20 to 80% is tau ln 4), Vth 0.5."""
    tau_up, tau_down = transitions["rise"] / math.log(4), transitions["fall"] / math.log(4)
    tp = max(0.0, min(steady["rise"] - tau_up * math.log(2), steady["fall"] - tau_down * math.log(2)))
    return np.array([tp, tau_up, tau_down, 0.5])


def _residuals(parameters, samples, steady):
    channel = ExpChannel(*_physical(parameters))
    found = []
    for edge, points in samples.items():
        for t, delta in points:
            model = channel.delta(edge, t)
            if not np.isfinite(model):
                # inside the model's dead zone: a large residual that still points the way out
                edge_time = channel.edge_up if edge == "rise" else channel.edge_down
                found.append(PENALTY * (1 + (edge_time - t) / max(channel.tau_up, channel.tau_down)))
            else:
                found.append((model - delta) / limit(delta))
    for edge, delay in steady.items():
        found.append((channel.delta(edge, math.inf) - delay) / limit(delay))
    return np.array(found)


def _physical(parameters):
    tp, tau_up, tau_down, vth = parameters
    return tp * PICO, tau_up * PICO, tau_down * PICO, vth


def fit(samples, steady, transitions, iterations=ITERATIONS):
    """Bounded least squares of both functions at once.

    samples: {"rise": [(T, delta)], "fall": [...]}, steady: {"rise": d, "fall": d} and transitions likewise,
    all in seconds. Each residual is scaled by the bound at its measured value.
    """
    for edge in ("rise", "fall"):
        if edge not in steady or edge not in transitions:
            raise ValueError(f"fit needs the steady delay and transition of the {edge}")
        if not samples.get(edge):
            raise ValueError(f"fit needs samples of the {edge}")
    first = start(steady, transitions) / np.array([PICO, PICO, PICO, 1.0])
    lower = [0.0, 0.01, 0.01, 1e-3]
    upper = [max(steady.values()) / PICO, 1e4, 1e4, 1 - 1e-3]
    first = np.clip(first, lower, upper)
    solution = least_squares(_residuals, first, bounds=(lower, upper), args=(samples, steady), max_nfev=iterations,
                             method="trf")
    return ExpChannel(*_physical(solution.x))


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


# characteristic point and counts
CHANNEL_SLEW = 18.6e-12  # the ramp into the driver, 20 to 80%: the kit's fastest
LOAD_INVERTERS = 2
TRAIN_WIDTHS = 24
NARROWEST = 1e-12
HISTORY_QUIET = (1e-9, 1e-6)


def characteristic_load(build, corner):
    """Two sg13g2_inv_2 inputs, as measured at the corner."""
    path = Path(build) / "char" / corner.name / "sg13g2_inv_2.json"
    if not path.exists():
        raise CharacterisationError(f"the channel load needs sg13g2_inv_2 characterised at {corner.name} ({path} is missing)")
    capacitance = json.loads(path.read_text())["capacitance"]["A"]
    return LOAD_INVERTERS * (capacitance["rise"] + capacitance["fall"]) / 2


def _edges(arc, polarity):
    """Output edges of a pulse's first and second input edge."""
    first = "rise" if polarity == "high" else "fall"
    if arc.sense == "negative_unate":
        first = pulses.opposite(first)
    return first, pulses.opposite(first)


def fit_arc(bench, arc, slew, load):
    where = f"{arc.related}->{arc.pin} when {arc.when}"

    # pilot: steady delays, transitions, quiet time and step
    for doubling in range(pulses.PILOT_TRIES):
        wide = QUIET_MIN * 2**doubling
        pilot = bench.run(arc, "high", [wide], wide, slew, load, PILOT_STEP, f"{where}, pilot")[0]
        if pilot is not None and pilot.propagated:
            break
    else:
        raise CharacterisationError(f"{bench.cell} {where}: no pilot pulse propagates; log {bench.log}")
    first, second = _edges(arc, "high")
    steady = {first: pilot.first_delay, second: pilot.second_delay}
    transition = pulses.transitions(bench, "high", arc)
    quiet = quiet_time(quiet_needed(steady.values(), transition.values()))
    step = fine_step([*steady.values(), *transition.values()])

    samples, unseen, smallest, widest = {"rise": [], "fall": []}, {"rise": [], "fall": []}, {}, 0.0
    for polarity in ("high", "low"):
        first_edge, edge = _edges(arc, polarity)
        label = f"{where}, {polarity} pulses"
        driver, found = pulses.smallest_pulse(bench, arc, polarity, NARROWEST, wide, quiet, slew, load, step, label)
        smallest[polarity] = found
        widths = pulses.train_widths(driver, TRAIN_WIDTHS)
        train = bench.run(arc, polarity, widths, quiet, slew, load, step, label)
        fitted = [w for k, w in enumerate(widths) if not held_out(k)]
        fresh = bench.run(arc, polarity, pulses.halfway(fitted), quiet, slew, load, step, f"{label}, halfway")
        for k, pulse in enumerate(train):
            if pulse is not None and pulse.propagated:
                (unseen if held_out(k) else samples)[edge].append(pulse.sample(steady[first_edge]))
                widest = max(widest, pulse.width_in)
        unseen[edge] += [pulse.sample(steady[first_edge]) for pulse in fresh if pulse is not None and pulse.propagated]

    channel = fit(samples, steady, transition)
    worst, at = unseen_error(channel, unseen)
    fitted_worst = max(ratio(channel.delta(edge, t), delta) for edge in samples for t, delta in samples[edge])

    # smallest pulse, model against ngspice, and the measured cancellation points
    pulse_figures = {}
    for polarity, found in smallest.items():
        first_edge, second_edge = _edges(arc, polarity)
        model = channel_smallest_pulse(channel, first_edge, second_edge)
        pulse_figures[polarity] = {"ngspice": found.width_in, "model": model, "ratio": ratio(model, found.width_in),
                                   "cancellation": found.width_in - steady[first_edge]}
    distance = abs(pulse_figures["high"]["cancellation"] - pulse_figures["low"]["cancellation"])
    residual = involution_residual(channel, involution_samples(channel, widest))

    # history: both steady delays after 1 ns and after 1 us of quiet
    history = {}
    for wait in HISTORY_QUIET:
        pair = bench.run(arc, "high", [wait, wait], wait, slew, load, PILOT_STEP, f"{where}, history {wait:g} s")
        if not all(pulse is not None and pulse.propagated for pulse in pair):
            raise CharacterisationError(f"{bench.cell} {where}: a history pulse did not propagate; log {bench.log}")
        history[wait] = {second: pair[0].second_delay, first: pair[1].first_delay}
    drift = {edge: history[HISTORY_QUIET[1]][edge] - history[HISTORY_QUIET[0]][edge] for edge in ("rise", "fall")}

    return {
        "cell": bench.cell, "related": arc.related, "pin": arc.pin, "when": arc.when if arc.side else "",
        "sense": arc.sense, "instance": "exp", "slew": slew, "load": load, "quiet": quiet, "step": step,
        "parameters": channel.as_dict(), "steady": steady, "transition": transition,
        "samples": {edge: len(points) for edge, points in samples.items()},
        "unseen_samples": {edge: len(points) for edge, points in unseen.items()},
        "unseen_ratio": worst, "unseen_worst": {"edge": at[0], "T": at[1], "ngspice": at[2], "model": at[3]},
        "fitted_ratio": fitted_worst, "smallest_pulse": pulse_figures, "cancellation_distance": distance,
        "involution_residual": residual, "history_error": drift,
    }


def channel_name(entry, corner):
    state = f"@{entry['when']}" if entry["when"] else ""
    return f"{entry['instance']}/{corner}/{entry['cell']}/{entry['related']}-{entry['pin']}{state}"


def fit_cell(cell, corner, build, slew=None, load=None):
    """Every arc state of a cell at the characteristic point; writes build/channels/CORNER/CELL.json."""
    began = time.time()
    bench = pulses.PulseBench(cell, corner, Path(build) / "runs" / corner.name / f"{cell}-pulses")
    load = load or characteristic_load(build, corner)
    entries = [fit_arc(bench, arc, slew or CHANNEL_SLEW, load) for arc in arc_rules.cell_arcs(cell, bench.ports)]
    for entry in entries:
        entry["name"] = channel_name(entry, corner.name)
    out = Path(build) / "channels" / corner.name / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    result = {"generator": "efidel fit", "cell": cell, "corner": corner.name, "channels": entries,
              "performance": {"runs": bench.runs, "seconds": time.time() - began}}
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out


def misses(entry):
    """Pending keys that this channel's figures call for, with the measured figure."""
    found = {}
    if entry["unseen_ratio"] > 1:
        found[f"channel:{entry['name']}"] = entry["unseen_ratio"]
    for polarity, figures in entry["smallest_pulse"].items():
        if figures["ratio"] > 1:
            found[f"pulse:{entry['name']}/{polarity}"] = figures["ratio"]
    return found


def release(entries, listed):
    """Split channels into the released file and the listed misses.

    Returns (released, missed, unlisted, stale): unlisted misses stop the build, and stale rows are
    listed channels that now pass, reported so that their rows can go.
    """
    released, missed, unlisted = [], [], {}
    for entry in entries:
        found = misses(entry)
        if not found:
            released.append(entry)
            continue
        missed.append(entry)
        unlisted.update({key: figure for key, figure in found.items() if key not in listed})
    current = {key for entry in entries for key in misses(entry)}
    measured = {f"channel:{entry['name']}" for entry in entries}
    measured |= {f"pulse:{entry['name']}/{polarity}" for entry in entries for polarity in entry["smallest_pulse"]}
    stale = sorted(key for key in listed if key in measured and key not in current)
    return released, missed, unlisted, stale
