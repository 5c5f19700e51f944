"""Pulse samples of each arc, the channel instances fitted to them, and their error at widths the fit never saw."""

import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arc_rules
from . import convergence, pulses, stamp
from .channels import (INSTANCES, NO_SHIFT, fit_shift, from_dict, involution_floor, involution_residual, involution_samples,
                       smallest_pulse)
from .characterise import PILOT_STEP, QUIET_MIN, CharacterisationError, fine_step, limit, quiet_needed

HOLD_EVERY = 3
# unseen widths between the smallest pulse and the first fitted width above it, as fractions of the driver's
# step there; the error grows fastest next to the smallest pulse, and the halfway width lies at 0.5
NEAR_FRACTIONS = (0.05, 0.15, 0.3)
PROOF_WIDTHS = 4  # the smallest pulse's width and the three nearest it
WIDE_TRIES = 3
POLARITIES = ("high", "low")

# characteristic point and counts
CHANNEL_SLEW = 18.6e-12  # the ramp into the driver, 20 to 80%: the kit's fastest
LOAD_INVERTERS = 2
TRAIN_WIDTHS = 24
NARROWEST = 1e-12
# the history error: a pulse's second edge after this much quiet against the same edge from the operating point
HISTORY_QUIET = 1e-9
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


def characteristic_load(build, corner, models=None, committed_first=False):
    """Two sg13g2_inv_2 inputs, as measured at the corner: in this build, else in the committed models.

    With committed_first, which a run takes when it does not run the load cell, the committed models come
    first, as they do for the corner's files.
    """
    folders = [Path(build)] + ([Path(models)] if models else [])
    if committed_first:
        folders.reverse()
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


def steady_state(bench, arc, slew, load, step, width, where):
    """A wide pulse of each polarity, whose output settles before its second edge arrives.

    Returns the pulses by polarity, and the steady delay and transition of each pulse's first output edge,
    which starts from the operating point, by output edge.
    """
    found, steady, transition = {}, {}, {}
    for polarity in POLARITIES:
        pulse = bench.run(arc, polarity, [width], slew, load, step, where, width, wide=True)[0]
        edge, measured = pulses.transition(bench, polarity, arc)
        found[polarity], steady[edge], transition[edge] = pulse, pulse.first_delay, measured
    return found, steady, transition


def window(delays, transitions):
    """The wide pulse's width and every run's tail after its last input edge, to the picosecond above the need."""
    return math.ceil(round(quiet_needed(delays, transitions) * 1e12, 6)) * 1e-12


def measure_arc(bench, arc, slew, load, proof=True, committed=None):
    """Samples of both delay functions of one arc state, with its steady state, smallest pulses and history.

    Every pulse runs in a transient of its own from the operating point. With proof, the smallest pulse and
    the three fitted widths nearest it are run again at 0.2 ps, and the verdict is recorded. Without it, the
    arc state takes committed, the proof of the committed run of the same sources, or none.
    """
    where = f"{arc.related}->{arc.pin} when {arc.when}"

    # pilot at the coarse step, its width doubling until the output settles
    for doubling in range(pulses.PILOT_TRIES):
        try:
            _, steady, transition = steady_state(bench, arc, slew, load, PILOT_STEP, QUIET_MIN * 2**doubling,
                                                 f"{where}, pilot")
            break
        except pulses.SettleError:
            if doubling == pulses.PILOT_TRIES - 1:
                raise

    # the steady state at the samples' step, with a width and tail from its own delays
    step = fine_step([*steady.values(), *transition.values()])
    for _ in range(WIDE_TRIES):
        tail = window(steady.values(), transition.values())
        wide, steady, transition = steady_state(bench, arc, slew, load, step, tail, f"{where}, steady")
        if window(steady.values(), transition.values()) <= tail:
            break
    else:
        raise CharacterisationError(f"{bench.cell} {where}: the wide pulse's width still grows after {WIDE_TRIES} runs; "
                                    f"log {bench.log}")

    trains, proofs = {}, {}
    for polarity in POLARITIES:
        label = f"{where}, {polarity} pulses"
        first_edge = edges(arc.sense, polarity)[0]

        driver, found, below = pulses.smallest_pulse(bench, arc, polarity, NARROWEST, tail, slew, load, step, label, tail,
                                                     convergence.RESOLUTION)
        widths = pulses.train_widths(driver, TRAIN_WIDTHS)
        train = bench.run(arc, polarity, widths, slew, load, step, label, tail)
        fitted = [w for k, w in enumerate(widths) if not held_out(k)]
        middle = pulses.halfway(fitted)
        close = near_widths(widths)
        fresh = bench.run(arc, polarity, middle + close, slew, load, step, f"{label}, halfway and near", tail)
        trains[polarity] = {"smallest": found.as_record(driver),
                            "train": [pulse_record(w, pulse) for w, pulse in zip(widths, train)],
                            "halfway": [pulse_record(w, pulse) for w, pulse in zip(middle, fresh)],
                            "near": [pulse_record(w, pulse) for w, pulse in zip(close, fresh[len(middle):])]}
        if proof:
            # the proof judges the fit's own bisection and train widths, and reruns only the reference step
            working = {"step": step, "driver": driver, "smallest": found, "below": below,
                       "pulses": train[:PROOF_WIDTHS]}
            proofs[polarity] = convergence.step_proof(bench, arc, polarity, widths[:PROOF_WIDTHS], driver, slew, load,
                                                      step, steady[first_edge], f"{label}, step proof", tail,
                                                      working=working) | {"source": "this run"}

    # history: each polarity's second edge after 1 ns of quiet
    history = {}
    for polarity in POLARITIES:
        pulse = bench.run(arc, polarity, [HISTORY_QUIET], slew, load, step, f"{where}, history", tail)[0]
        if pulse is None or not pulse.propagated:
            raise CharacterisationError(f"{bench.cell} {where}: a {polarity} history pulse did not propagate; log {bench.log}")
        history[polarity] = pulse.as_record(HISTORY_QUIET)

    record = {
        "cell": bench.cell, "related": arc.related, "pin": arc.pin, "when": arc.when if arc.side else "",
        "sense": arc.sense, "slew": slew, "load": load, "wide": tail, "tail": tail, "step": step,
        "trtol": pulses.PULSE_TRTOL, "steady": steady, "transition": transition,
        "steady_pulses": {polarity: pulse.as_record(tail) for polarity, pulse in wide.items()}, "pulses": trains,
        "history_pulses": history, "step_proof": proofs if proof else committed,
    }
    return record | measured_pulses(record).figures


def near_widths(widths):
    """Driver widths at NEAR_FRACTIONS of the way from the smallest pulse's to the first fitted width above it."""
    above = next((width for k, width in enumerate(widths[1:], 1) if not held_out(k)), None)
    if above is None or not above > widths[0]:
        raise CharacterisationError(f"no fitted width above the smallest pulse in the train {widths!r}")
    return [float(widths[0] + fraction * (above - widths[0])) for fraction in NEAR_FRACTIONS]


def pulse_record(driver, pulse):
    """A train's pulse as its record: a pulse that never crossed at the cell's input has no edges."""
    if pulse is None:
        return {"driver": driver, "input": None, "output": None}
    return pulse.as_record(driver)


@dataclass
class Measured:
    """An arc state's pulses and samples, formed again from the edge times of its record."""
    steady: dict    # output edge -> steady delay of the wide pulse whose first edge it is
    pulses: dict    # polarity -> {"fitted": [Pulse], "unseen": [Pulse]}, propagated pulses only
    samples: dict   # output edge -> [(T, delta)] of the fitted widths
    unseen: dict    # the same of the held-back, halfway and near widths
    wide: dict      # polarity -> the wide pulse
    figures: dict   # the cell's own figures: smallest pulses, first-edge shift, widest pulse, history error
    dead: dict = None  # polarity -> near pulses that died at the cell's input width, [Pulse]


def measured_pulses(record):
    """The wide pulses, every propagated pulse of both polarities and their samples, from the edge times.

    The record's steady delays must be the first edges of its wide pulses. Missing or garbled edge times
    are an error.
    """
    try:
        wide = {polarity: pulses.Pulse.from_record(record["steady_pulses"][polarity]) for polarity in POLARITIES}
        trains = record["pulses"]
        if not all(pulse.propagated for pulse in wide.values()):
            raise pulses.PulseError("a wide pulse did not propagate")
        steady = {edges(record["sense"], polarity)[0]: pulse.first_delay for polarity, pulse in wide.items()}
        if steady != {edge: record["steady"][edge] for edge in ("rise", "fall")}:
            raise pulses.PulseError(f"the steady delays {record['steady']} are not the wide pulses' {steady}")
        found, samples, unseen = {}, {"rise": [], "fall": []}, {"rise": [], "fall": []}
        dead = {}
        for polarity in ("high", "low"):
            first_edge, edge = edges(record["sense"], polarity)
            kinds = {"fitted": [], "unseen": []}
            dead[polarity] = []
            for kind in ("train", "halfway", "near"):
                entries = trains[polarity][kind]
                if not isinstance(entries, list) or not entries:
                    raise pulses.PulseError(f"the {polarity} {kind} holds no pulses")
                if kind == "near" and len(entries) != len(NEAR_FRACTIONS):
                    raise pulses.PulseError(f"the {polarity} near widths are {len(entries)}, not {len(NEAR_FRACTIONS)}")
                for k, entry in enumerate(entries):
                    if isinstance(entry, dict) and entry.get("input", 0) is None and entry.get("output", 0) is None:
                        if kind == "near":
                            raise pulses.PulseError(f"a {polarity} near pulse never crossed at the cell's input")
                        continue
                    pulse = pulses.Pulse.from_record(entry)
                    if not pulse.propagated:
                        # the cell killed a pulse that is wider than its recorded smallest one
                        if kind == "near":
                            dead[polarity].append(pulse)
                        continue
                    fitted = kind == "train" and not held_out(k)
                    kinds["fitted" if fitted else "unseen"].append(pulse)
                    (samples if fitted else unseen)[edge].append(pulse.sample(steady[first_edge]))
            found[polarity] = kinds
        figures = cell_figures(record, steady, found, trains)
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"the record of {record.get('cell')} {record.get('related')} when "
                                    f"{record.get('when')} lacks its pulses ({error!r})") from error
    except pulses.PulseError as error:
        raise CharacterisationError(f"the record of {record.get('cell')} {record.get('related')} when "
                                    f"{record.get('when')}: {error}") from error
    return Measured(steady, found, samples, unseen, wide, figures, dead)


def cell_figures(record, steady, found, trains):
    """The cell's own figures of an arc state, from the edge times of its smallest, train and history pulses."""
    smallest, shifts, widest = {}, {}, 0.0
    for polarity, kinds in found.items():
        first_edge, edge = edges(record["sense"], polarity)
        narrowest = pulses.Pulse.from_record(trains[polarity]["smallest"])
        if not narrowest.propagated:
            raise pulses.PulseError(f"the smallest {polarity} pulse did not propagate")
        smallest[polarity] = {"ngspice": narrowest.width_in, "cancelled": edge,
                              "cancellation": narrowest.width_in - steady[first_edge]}
        seen = kinds["fitted"] + kinds["unseen"]
        widest = max([widest] + [pulse.width_in for pulse in seen])
        worst = max(seen, key=lambda pulse: (ratio(pulse.first_delay, steady[first_edge]), -pulse.width_in))
        shifts[polarity] = {"edge": first_edge, "shift": worst.first_delay - steady[first_edge],
                            "width": worst.width_in, "ratio": ratio(worst.first_delay, steady[first_edge])}
    history = {}
    for polarity in POLARITIES:
        pulse = pulses.Pulse.from_record(record["history_pulses"][polarity])
        if not pulse.propagated:
            raise pulses.PulseError(f"the {polarity} history pulse did not propagate")
        # the second edge follows the quiet time, and the operating point gives the same edge's steady delay
        edge = edges(record["sense"], polarity)[1]
        history[edge] = steady[edge] - pulse.second_delay
    return {"widest": widest, "smallest_pulse": smallest, "first_edge_shift": shifts,
            "cancellation_distance": abs(smallest["high"]["cancellation"] - smallest["low"]["cancellation"]),
            "history_error": history}


def played(channel, shift, sense, polarity, pulse):
    """The channel's delays of both output edges of one isolated input pulse, moved by the pulse shift.

    Returns (first delay, second delay, nominal output width). The first edge takes the channel's own
    steady delay and the second delta(T) with T from it. A pulse whose nominal width is zero or less
    dies in the channel; it keeps its nominal delays here, which the smallest-pulse figure judges.
    """
    first_edge, second_edge = edges(sense, polarity)
    steady = channel.steady(first_edge)
    second = float(channel.delta(second_edge, pulse.width_in - steady))
    width = pulse.width_in + second - steady
    moved = shift(width) if math.isfinite(width) and width > 0 else 0.0
    return steady + moved, second + moved, width


def pulse_shifts(channel, sense, found):
    """The pulse shift of each polarity, fitted to the first edges of the fitted widths that the channel passes."""
    shifts = {}
    for polarity, kinds in found.items():
        first_edge = edges(sense, polarity)[0]
        steady = channel.steady(first_edge)
        widths, moves, delays = [], [], []
        for pulse in kinds["fitted"]:
            width = played(channel, NO_SHIFT, sense, polarity, pulse)[2]
            if math.isfinite(width) and width > 0:
                widths.append(width)
                moves.append(pulse.first_delay - steady)
                delays.append(pulse.first_delay)
        shifts[polarity] = fit_shift(widths, moves, delays, channel.steady_up + channel.steady_down)
    return shifts


def judge(channel, shifts, sense, found, wide, dead=None):
    """The release figures of one channel: both edges of every measured pulse, before and after the shift.

    The second edge is judged at the unseen widths (unseen_second) and at the fitted ones (fitted_second),
    the first edge at every width and at the wide pulses. Each figure is (worst ratio, where it lies).
    A near pulse that died in the cell (dead) agrees with a channel that kills it too; where the channel
    passes it, the distance of the channel's smallest pulse from its input width counts as an unseen
    second-edge error, as the channels bench counts it.
    """
    figures = {}

    def keep(key, value, where):
        if key not in figures or value > figures[key][0]:
            figures[key] = (value, where)

    def second_ratio(model, pulse):
        return ratio(model, pulse.second_delay) if math.isfinite(model) else math.inf

    for polarity, kinds in found.items():
        first_edge, second_edge = edges(sense, polarity)
        steady = channel.steady(first_edge)
        for kind, group in kinds.items():
            for pulse in group:
                first, second, width = played(channel, shifts[polarity], sense, polarity, pulse)
                nominal = played(channel, NO_SHIFT, sense, polarity, pulse)[1]
                moved = first - steady
                where = {"polarity": polarity, "kind": kind, "width": pulse.width_in, "nominal_width": width,
                         "shift": moved}
                keep(f"{kind}_second", second_ratio(second, pulse),
                     where | {"edge": second_edge, "ngspice": pulse.second_delay, "model": second})
                keep(f"{kind}_second_before", second_ratio(nominal, pulse),
                     where | {"edge": second_edge, "ngspice": pulse.second_delay, "model": nominal})
                keep("first", ratio(first, pulse.first_delay),
                     where | {"edge": first_edge, "ngspice": pulse.first_delay, "model": first})
                keep("first_before", ratio(steady, pulse.first_delay),
                     where | {"edge": first_edge, "ngspice": pulse.first_delay, "model": steady})
                keep("largest_shift", abs(moved), where)

    for polarity, group in (dead or {}).items():
        first_edge, second_edge = edges(sense, polarity)
        for pulse in group:
            width = played(channel, shifts[polarity], sense, polarity, pulse)[2]
            if not (math.isfinite(width) and width > 0):
                continue
            model = smallest_pulse(channel, first_edge, second_edge)
            value = ratio(model, pulse.width_in) if math.isfinite(model) else math.inf
            keep("unseen_second", value, {"polarity": polarity, "kind": "unseen", "width": pulse.width_in,
                                          "nominal_width": width, "shift": 0.0, "edge": second_edge, "ngspice": None,
                                          "model": None, "died": True, "smallest_model": model})

    # the wide pulses charge both steady delays
    for polarity, pulse in wide.items():
        edge = edges(sense, polarity)[0]
        at = {"polarity": polarity, "kind": "steady", "width": pulse.width_in, "nominal_width": None, "shift": 0.0,
              "edge": edge, "ngspice": pulse.first_delay, "model": channel.steady(edge)}
        keep("first", ratio(channel.steady(edge), pulse.first_delay), at)
        keep("first_before", ratio(channel.steady(edge), pulse.first_delay), at)
    missing = [key for key in ("unseen_second", "fitted_second") if key not in figures]
    if missing:
        raise CharacterisationError(f"no propagated pulses to judge the {', '.join(missing)} edge figure by")
    return figures


def fit_record(record, corner):
    """Every channel instance fitted to one arc state's samples, with the figures by which it is released."""
    found = measured_pulses(record)
    samples, unseen = found.samples, found.unseen
    floor = involution_floor({edge: samples[edge] + unseen[edge] for edge in samples})
    cell = found.figures
    measured = {figures["cancelled"]: figures["cancellation"] for figures in cell["smallest_pulse"].values()}
    shared = {key: record[key] for key in ("cell", "related", "pin", "when", "sense", "slew", "load", "wide", "tail",
                                          "step", "trtol", "steady", "transition")}
    shared |= {key: cell[key] for key in ("first_edge_shift", "cancellation_distance", "history_error")}
    proven = proof_summary(record.get("step_proof"))
    entries = []
    for instance, kind in INSTANCES.items():
        channel, outcome = kind.fit_outcome(samples, found.steady, record["transition"])
        shifts = pulse_shifts(channel, record["sense"], found.pulses)
        figures = judge(channel, shifts, record["sense"], found.pulses, found.wide, found.dead)
        worst, at = figures["unseen_second"]
        pulse_figures = {}
        for polarity, smallest in cell["smallest_pulse"].items():
            first_edge, second_edge = edges(record["sense"], polarity)
            model = smallest_pulse(channel, first_edge, second_edge)
            pulse_figures[polarity] = {"ngspice": smallest["ngspice"], "model": model,
                                       "ratio": ratio(model, smallest["ngspice"])}
        residual = involution_residual(channel, involution_samples(channel, cell["widest"]))
        entry = shared | {
            "instance": instance, "parameters": channel.as_dict(),
            "shift": {polarity: shift.as_dict() | {"edges": list(edges(record["sense"], polarity))}
                      for polarity, shift in shifts.items()},
            "fit": outcome._asdict(),
            "samples": {edge: len(points) for edge, points in samples.items()},
            "unseen_samples": {edge: len(points) for edge, points in unseen.items()},
            "unseen_ratio": worst,
            "unseen_worst": at | {"T": found_T(at, found.steady, record["sense"]),
                                  "above_cancellation": found_T(at, found.steady, record["sense"]) - measured[at["edge"]]},
            "unseen_before": figures["unseen_second_before"][0],
            "fitted_ratio": figures["fitted_second"][0],
            "first_edge": {"before": figures["first_before"][0], "after": figures["first"][0],
                           "worst": figures["first"][1]},
            "largest_shift": figures["largest_shift"][1],
            "steady_error": {edge: ratio(channel.steady(edge), found.steady[edge]) for edge in ("rise", "fall")},
            "smallest_pulse": pulse_figures, "involution_residual": residual, "floor": floor,
            "step_proof": proven,
        }
        entry["name"] = channel_name(entry, corner)
        entries.append(entry)
    return entries


def proof_summary(proofs):
    """Whether an arc state's step proof passed at both polarities, its worst ratio and where it was run.

    An arc state without a proof of both polarities is not proven, so none of its channels is released.
    """
    if not isinstance(proofs, dict) or set(proofs) != {"high", "low"}:
        return None
    try:
        worst = max(float(proof["worst"]) for proof in proofs.values())
        passed = all(proof["passed"] is True for proof in proofs.values())
        sources = {proof["source"] for proof in proofs.values()}
    except (KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"a garbled step proof ({error!r})") from error
    if len(sources) != 1 or not math.isfinite(worst):
        raise CharacterisationError(f"a garbled step proof (sources {sorted(sources)}, worst {worst})")
    return {"passed": passed and worst <= convergence.TOLERANCE, "worst": worst, "source": sources.pop()}


def committed_proofs(models, cell, corner):
    """The step proof of each arc state of a cell's committed run, by (related, when); the record's stamp must be current."""
    path = Path(models) / "channels" / corner.name / f"{cell}.json"
    try:
        stamp.check([path])
        data = json.loads(path.read_text())
        found = {(record["related"], record["when"]): record["step_proof"] for record in data["arcs"]}
    except (stamp.StampError, OSError, ValueError, KeyError, TypeError) as error:
        raise CharacterisationError(f"no committed step proof of {cell} at {corner.name} ({path}: {error})") from error
    return {key: {polarity: proof | {"source": "committed run"} for polarity, proof in proofs.items()}
            if isinstance(proofs, dict) else None for key, proofs in found.items()}


def found_T(at, steady, sense):
    """T of a judged pulse as its sample states it, from the cell's steady delay of its first edge."""
    return at["width"] - steady[edges(sense, at["polarity"])[0]]


def channel_name(entry, corner):
    state = f"@{entry['when']}" if entry["when"] else ""
    return f"{entry['instance']}/{corner}/{entry['cell']}/{entry['related']}-{entry['pin']}{state}"


def fit_cell(cell, corner, build, slew=None, load=None, bench=None, models=None, source=None, proof=True):
    """Every arc state of a cell at the characteristic point; writes build/channels/CORNER/CELL.json.

    With proof, every arc state runs the step proof. Without it, each takes the proof of the committed run
    in models, whose stamp must be that of these sources, or none, and then none of its channels is released.
    """
    began = time.time()
    source = source or stamp.current()
    bench = bench or pulses.CellBench(cell, corner, Path(build) / "runs" / corner.name / cell)
    runs, repeats = bench.runs, bench.repeats
    load = load or characteristic_load(build, corner, models)
    committed = {} if proof or models is None else committed_proofs(models, cell, corner)
    records = [measure_arc(bench, arc, slew or CHANNEL_SLEW, load, proof,
                           committed.get((arc.related, arc.when if arc.side else "")))
               for arc in arc_rules.cell_arcs(cell, bench.ports)]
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
              "performance": {"runs": bench.runs - runs, "repeats": bench.repeats - repeats,
                              "measure_seconds": measured - began,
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
    is flat to rounding along some directions, so the file holds no delay at a chosen T, only figures.
    With the samples moved by 1e-15 of themselves either way, the converged fits of the committed run gave
    these figures to the digit. A fit that stopped at its limit has no fitted figure here, only its stop.
    """
    measured = {
        "name": entry["name"], "released": released,
        "smallest_pulse_ps": {polarity: {"ngspice": _ps(found["ngspice"], MEASURED_DIGITS)}
                              for polarity, found in entry["smallest_pulse"].items()},
        "first_edge_shift_ps": {polarity: _ps(found["shift"], MEASURED_DIGITS)
                                for polarity, found in entry["first_edge_shift"].items()},
        "converged": entry["fit"]["converged"],
        "step_proven": bool((entry["step_proof"] or {}).get("passed")),
        "floor": round(entry["floor"], MEASURED_DIGITS),
    }
    if not entry["fit"]["converged"]:
        return measured | {"evaluations": entry["fit"]["evaluations"]}
    channel = from_dict(entry["parameters"])
    for polarity, found in entry["smallest_pulse"].items():
        measured["smallest_pulse_ps"][polarity]["model"] = _ps(found["model"], FITTED_DIGITS)
    return measured | {
        "steady_ps": {edge: _ps(channel.steady(edge), FITTED_DIGITS) for edge in ("rise", "fall")},
        "cancellation_ps": _ps(channel.cancellation_point("rise"), FITTED_DIGITS),
        "first_edge_ratio": {when: round(entry["first_edge"][when], FITTED_DIGITS) for when in ("before", "after")},
        "largest_shift_ps": _ps(entry["largest_shift"]["shift"], FITTED_DIGITS),
        "unseen_ratio": round(entry["unseen_ratio"], FITTED_DIGITS),
        "fitted_ratio": round(entry["fitted_ratio"], FITTED_DIGITS),
    }


def first_edge_ratio(entry):
    """The first output edge's worst error over the bound, at the channel's own steady delay and after its shift."""
    return entry["first_edge"]["after"]


def misses(entry):
    """Pending keys that this channel's figures call for, with the measured figure.

    A fit that stopped at its limit (channel:NAME/unconverged) and an arc state whose step is not proven
    (channel:NAME/unproven) have no figure. A stopped fit is listed by its stop alone, because its figures
    lie where the processor's rounding left the fit and are not a measurement.
    """
    found = {}
    if not entry["fit"]["converged"]:
        found[f"channel:{entry['name']}/unconverged"] = None
        if not (entry["step_proof"] or {}).get("passed"):
            found[f"channel:{entry['name']}/unproven"] = None
        return found
    if entry["unseen_ratio"] > 1:
        found[f"channel:{entry['name']}"] = entry["unseen_ratio"]
    if first_edge_ratio(entry) > 1:
        found[f"channel:{entry['name']}/first-edge"] = first_edge_ratio(entry)
    for polarity, figures in entry["smallest_pulse"].items():
        if figures["ratio"] > 1:
            found[f"pulse:{entry['name']}/{polarity}"] = figures["ratio"]
    if not (entry["step_proof"] or {}).get("passed"):
        found[f"channel:{entry['name']}/unproven"] = None
    return found


FIGURE = re.compile(r"(\d+(?:\.\d+)?) times the bound")

# a row states the worse of the fit's and the playback's figure, rounded up to 0.01, and the playback has lain
# up to 0.04 above the fit (doc/method.rst, Playback benches)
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
            elif figure is not None and abs(listed_figure(key, listed[key]) - figure) > FIGURE_SLACK + 1e-9:
                misstated[key] = (listed_figure(key, listed[key]), figure)
    current = {key for entry in entries for key in misses(entry)}
    measured = {f"channel:{entry['name']}{part}" for entry in entries
                for part in ("", "/first-edge", "/unconverged", "/unproven")}
    measured |= {f"pulse:{entry['name']}/{polarity}" for entry in entries for polarity in entry["smallest_pulse"]}
    stale = sorted(key for key in listed if key in measured and key not in current)
    return released, missed, unlisted, stale, misstated
