"""Short Markdown report of a corner's NLDM run and its sign-off figures."""

import json
from pathlib import Path
from statistics import median

from .channels import from_dict
from .fit import edges, first_edge_ratio, misses
from .characterise import limit
from .liberty import slowest_index
from .tables import bilinear

EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))


def _points(slews, loads):
    """Three table entries: fastest and lightest, the middle, slowest and heaviest."""
    return [(0, 0), (len(slews) // 2, len(loads) // 2), (len(slews) - 1, len(loads) - 1)]


def kit_median(report_json, corner):
    """The kit median errors that sign-off reports for a corner, or its note that the kit ships none there.

    Returns (figures, note), one of them empty. A report with neither for the corner is an error.
    """
    try:
        report = json.loads(Path(report_json).read_text())
        figures = report["figures"]
        notes = report["checks"]["reference"].get("notes", [])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"cannot read the reference check of {report_json}: {error}") from error
    found = {name: value for name, value in figures.items() if name.startswith(f"kit_median_error_{corner}_")}
    if found and all(isinstance(value, (int, float)) for value in found.values()):
        return found, ""
    unmatched = [note for note in notes if isinstance(note, str) and note.startswith(f"corner {corner} was not compared")]
    if not found and unmatched:
        return {}, unmatched[0]
    raise ValueError(f"{report_json} holds no kit median figure for {corner} and no note that it was not compared")


def run_words(root, corner):
    """The words naming the run that made a corner's committed files, from its run.json."""
    path = Path(root) / f"{corner}.run.json"
    if not path.exists():
        raise ValueError(f"no run named for {corner}: {path} is missing (efidel keep writes one beside the "
                         f"committed records), so give --run WORDS")
    try:
        run = json.loads(path.read_text())
        return f"{run['run']}, kept on {run['kept']} on {run['machine']}"
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"no run named for {corner} ({path}: {error}); give --run") from error


def _record(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error


def present(folder, corner, cells, what):
    """The cells to report: every one with a record in FOLDER/CORNER, or the ones named, all of which must have one.

    The error names every missing file and the command that writes it.
    """
    folder = Path(folder) / corner
    if cells is None:
        cells = [path.stem for path in sorted(folder.glob("*.json"))]
        if not cells:
            raise ValueError(f"no {what} records under {folder}; efidel run --corner {corner} writes them")
        return cells
    missing = [cell for cell in cells if not (folder / f"{cell}.json").exists()]
    if missing:
        raise ValueError(f"no {what} records of {', '.join(missing)} at {corner} "
                         f"({', '.join(str(folder / f'{cell}.json') for cell in missing)} missing); "
                         f"efidel run --corner {corner} --cells {' '.join(missing)} writes them")
    return cells


def _tables_rows(root, corner, cell, data):
    """A cell's rows of the arcs table, its grid row and its performance row."""
    rows, slews, loads = [], data["slews"], data["loads"]
    groups = {}
    for arc in data["arcs"]:
        groups.setdefault((arc["related"], arc["pin"]), []).append(arc)
    for (related, pin), states in groups.items():
        for edge, delay_table, transition_table in EDGES:
            slowest = slowest_index(states, edge)
            for arc in states:
                for i, j in _points(slews, loads):
                    rows.append(
                        f"| {data['cell']} | {related}->{pin} | {arc['when'] or '-'} | {arc['sense']} | {edge} "
                        f"| {slews[i] * 1e12:.1f} | {loads[j] * 1e15:.1f} | {arc[delay_table][i][j] * 1e12:.2f} "
                        f"| {arc[transition_table][i][j] * 1e12:.2f} | {states[slowest[i][j]]['when'] or '-'} |")
    tables, checked = data["performance"], data["grid"]
    worst = "not run" if checked["worst_between_ratio"] is None else f"{checked['worst_between_ratio']:.2f}"
    grid = (f"| {cell} | {len(data['arcs'])} | {len(slews)} x {len(loads)} | {worst} "
            f"| {checked['cells_above_margin']} | {checked['rounds']} |")
    channels_path = Path(root) / "channels" / corner / f"{cell}.json"
    if channels_path.exists():
        channels = _record(channels_path)["performance"]
        total = tables["seconds"] + channels["measure_seconds"] + channels["fit_seconds"]
        pulse = (f"{channels['runs']} | {channels['runs'] / channels['measure_seconds']:.2f} "
                 f"| {channels['measure_seconds']:.0f} | {channels['fit_seconds']:.0f} | {total:.0f}")
    else:
        pulse = "- | - | - | - | -"
    timing = (f"| {cell} | {tables['points']} | {tables['runs_per_point']:.2f} | {tables['pilot_runs']} "
              f"| {tables['window_repeats']} | {tables['runs'] / tables['seconds']:.1f} | {tables['seconds']:.0f} | {pulse} |")
    return rows, grid, timing


def write(root, corner, out, report_json=None, run_name="", cells=None):
    """Tables' figures of every arc state and the performance of every cell, from ROOT/char and ROOT/channels.

    Without cells, every cell with a tables record is reported.
    """
    cells = present(Path(root) / "char", corner, cells, "tables")
    lines = [f"# NLDM tables at {corner}", "",
             f"Made by {run_name}." if run_name else "", "",
             "## Arcs", "",
             "Delays and transitions in ps at three entries of each table: the fastest input into the lightest load, "
             "the middle entry, and the slowest input into the heaviest load. The slowest state is the one that the "
             "default group takes at that entry.", "",
             "| cell | arc | when | sense | edge | slew ps | load fF | delay ps | transition ps | slowest state |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    grids, performance = [], []
    for cell in cells:
        path = Path(root) / "char" / corner / f"{cell}.json"
        data = _record(path)
        try:
            rows, grid, timing = _tables_rows(root, corner, cell, data)
        except (KeyError, TypeError, AttributeError, IndexError, ValueError, ZeroDivisionError) as error:
            raise ValueError(f"{path} or its channel record lacks what the report reads ({error!r})") from error
        lines += rows
        grids.append(grid)
        performance.append(timing)

    lines += ["", "## Grid", "",
              "The between-point ratio is the worst miss of bilinear interpolation at the middle of every grid cell, "
              "over the arc limit. A grid cell above half the limit is split, at most three rounds.", "",
              "| cell | arc states | grid | worst between-point ratio | grid cells above half the limit | rounds |",
              "|---|---|---|---|---|---|", *grids]
    lines += ["", "## Performance", "",
              "Each cell runs in one worker process with one libngspice on one core, which loads the cell's testbench "
              "once and runs the NLDM points and then the pulse runs on it. Runs per point count every NLDM transient, "
              "pilots and repeats included, and the repeats are the points run a second time because their own window "
              "or step did not hold. Wall times are the worker's own; the channel fit runs on the same core after the "
              "pulses, and the job is all three.", "",
              "| cell | NLDM points | runs per point | pilot runs | repeats | NLDM runs per second per core | tables s "
              "| pulse runs | pulse runs per second per core | pulse runs s | channel fit s | job s |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|", *performance]

    if report_json:
        medians, note = kit_median(report_json, corner)
        lines += ["", "## Kit median", ""]
        if medians:
            lines += ["The median error of our delays and slews against the kit's own tables at this corner, as "
                      "sign-off computes it (the specification allows 25% on plain netlists).", ""]
            lines += [f"- `{name}` = {value:.2f}%" for name, value in sorted(medians.items())]
        else:
            lines += ["The kit ships no tables at this corner, so sign-off's reference check compares nothing here. "
                      f"Its note reads: {note}."]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(line for line in lines) + "\n")
    return out


def _parameters(entry):
    """The fitted parameters in words, per instance."""
    p, ps = entry["parameters"], 1e12
    if p["name"] == "exp":
        return f"Tp {p['tp'] * ps:.2f} ps, tau_up {p['tau_up'] * ps:.2f} ps, tau_down {p['tau_down'] * ps:.2f} ps, Vth {p['vth']:.3f}"
    if p["name"] == "hill":
        return (f"Tp {p['tp'] * ps:.2f} ps, tau_up {p['tau_up'] * ps:.2f} ps, tau_down {p['tau_down'] * ps:.2f} ps, "
                f"n_down/n_up {p['n_down'] / p['n_up']:.3f}")
    star = from_dict(p).cancellation_point("rise")
    return (f"steady {p['steady_up'] * ps:.2f} ps up, {p['steady_down'] * ps:.2f} ps down, T* {star * ps:+.2f} ps, "
            f"{len(p['knots'])} knots, tail slopes of s {p['slope_left'] / ps:.4f} and {p['slope_right'] / ps:.4f} per ps")


def _proof_lines(records):
    """The step proof of each arc state and polarity, or a plain statement of the states that did not run it."""
    lines = ["", "## Step proof", "",
             "The smallest pulse and the three fitted widths nearest it are run again at a largest step of 0.2 ps, at the "
             "pulse runs' own truncation tolerance. "
             "Each sample is judged "
             "by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the "
             "smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. "
             "The method allows 0.2 of the bound.", "",
             "| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths "
             "| runs | s |", "|---|---|---|---|---|---|---|---|---|"]
    skipped = []
    for record in records:
        label = _arc_label(record)
        if not record.get("step_proof"):
            skipped.append(label)
            continue
        for polarity, proof in record["step_proof"].items():
            threshold = sum(1 for sample in proof["samples"] if sample["ratio"] == "threshold")
            lines.append(f"| {label} | {polarity} | {proof['step'] * 1e12:g} | {proof['worst_sample']:.3f} "
                         f"| {proof['smallest']['step'] * 1e12:.2f} ({proof['smallest']['reference'] * 1e12:.2f}) "
                         f"| {proof['smallest']['ratio']:.3f} | {threshold} | {proof['runs']} | {proof['seconds']:.0f} |")
    if skipped:
        lines += ["", "These arc states did not run the proof in this build: " + ", ".join(skipped) + "."]
    return lines


def _gap_lines(folder, corner, records):
    """The Liberty's delay at each arc state's characteristic point against the channels' steady delay.

    Both start from the operating point. The Liberty's edge comes from an ideal ramp at the driver's input slew,
    the channels' from the sg13g2_inv_2 driver, so what remains is the driver's own edge at the pin.
    """
    lines = ["", "## Liberty against the channels", "",
             "Both delays start from the operating point of the input state before the edge. The Liberty's is "
             "interpolated from the tables of the same run at the channels' driver input slew and load, with an ideal "
             "ramp at the pin, and the channels' comes from the wide pulse behind the sg13g2_inv_2 driver, so the "
             "difference is that driver's own edge at the cell's pin. The ratio is over the arc limit.", "",
             "| arc | edge | Liberty ps | channels ps | difference ps | ratio |", "|---|---|---|---|---|---|"]
    tables = {}
    for record in records:
        path = Path(folder).parent / "char" / corner / f"{record['cell']}.json"
        if path not in tables:
            tables[path] = _record(path)
        data = tables[path]
        found = [arc for arc in data["arcs"] if (arc["related"], arc["pin"], arc["when"])
                 == (record["related"], record["pin"], record["when"])]
        if len(found) != 1:
            raise ValueError(f"{path} holds {len(found)} arcs for {_arc_label(record)}, not one")
        for edge in ("rise", "fall"):
            liberty = bilinear(data["slews"], data["loads"], found[0][f"cell_{edge}"], record["slew"], record["load"])
            channel = record["steady"][edge]
            lines.append(f"| {_arc_label(record)} | {edge} | {liberty * 1e12:.2f} | {channel * 1e12:.2f} "
                         f"| {round((channel - liberty) * 1e12, 2) + 0.0:+.2f} | {abs(channel - liberty) / limit(liberty):.2f} |")
    return lines


def _arc_label(entry):
    return f"{entry['cell']} {entry['related']}->{entry['pin']}" + (f" when {entry['when']}" if entry["when"] else "")


def write_channels(folder, corner, out, run_name, cells=None):
    """Channel figures of every instance per arc state, misses first, from build/channels/CORNER/CELL.json.

    Without cells, every cell with a channel record is reported.
    """
    cells = present(folder, corner, cells, "channel")
    entries, records = [], []
    for cell in cells:
        path = Path(folder) / corner / f"{cell}.json"
        data = _record(path)
        if not isinstance(data, dict) or not isinstance(data.get("channels"), list):
            raise ValueError(f"{path} is not a channel record (it needs a list of channels)")
        entries += data["channels"]
        records += data.get("arcs", [])
    if not entries:
        raise ValueError(f"no channels of {', '.join(cells)} at {corner}")
    try:
        lines = _channel_lines(corner, run_name, entries, records) + _gap_lines(folder, corner, records)
    except (KeyError, TypeError, AttributeError, IndexError, ValueError) as error:
        raise ValueError(f"a channel record of {', '.join(cells)} under {Path(folder) / corner} lacks what the "
                         f"report reads ({error!r})") from error
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def _channel_lines(corner, run_name, entries, records):
    ps = 1e12
    instances = list(dict.fromkeys(entry["instance"] for entry in entries))
    arcs = {}
    for entry in entries:
        arcs.setdefault(_arc_label(entry), []).append(entry)
    missed = [entry for entry in entries if misses(entry)]

    lines = [f"# Involution channels at {corner}", "", f"Made by {run_name}.", "",
             "Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a "
             f"ramp of {entries[0]['slew'] * ps:.1f} ps (20 to 80%), the side inputs are held at their levels by ideal "
             f"sources, and the output is loaded with two sg13g2_inv_2 inputs ({entries[0]['load'] * 1e15:.2f} fF). Every "
             f"instance ({', '.join(instances)}) is fitted to the same samples. A ratio is an error over the bound, the "
             "larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the "
             "delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) "
             "with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The "
             "unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first "
             "edge at every width and at the two wide pulses that give the steady delays. The floor is the least worst "
             "ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc "
             "whose floor is above 1 misses with every instance.", "", "## Misses", ""]

    def stated(entry):
        parts = [f"unseen points {entry['unseen_ratio']:.2f}", f"first edge {first_edge_ratio(entry):.2f}",
                 "smallest pulse " + ", ".join(f"{polarity} {figures['ratio']:.2f}"
                                               for polarity, figures in entry["smallest_pulse"].items())]
        if not entry["fit"]["converged"]:
            parts.append(f"the fit stopped at its limit after {entry['fit']['evaluations']} evaluations")
        proof = entry["step_proof"]
        if proof is None:
            parts.append("its arc state has no step proof")
        elif not proof["passed"]:
            parts.append(f"the step proof failed at {proof['worst']:.2f} of the bound")
        return ", ".join(parts) + f" (floor {entry['floor']:.2f})"

    if missed:
        lines += [f"{len(missed)} of {len(entries)} channels miss and stand in signoff/pending. None is in the released "
                  "channel file.", ""]
        lines += [f"- {entry['name']}: {stated(entry)}" for entry in missed]
    else:
        lines += [f"No channel misses: all {len(entries)} are released."]
    released = [entry for entry in entries if entry not in missed]
    lines += ["", "## Released", ""]
    if released:
        lines += [f"{len(released)} of {len(entries)} channels meet every bound and are in the released channel file.", ""]
        lines += [f"- {entry['name']}: {stated(entry)}" for entry in released]
    else:
        lines += ["No channel is released."]
    stopped = [entry["name"] for entry in entries if not entry["fit"]["converged"]]
    lines += ["", "## Convergence", "",
              (f"{len(stopped)} fits stopped at their evaluation limit and are never released: " + ", ".join(stopped) + ".")
              if stopped else f"Every fit converged ({len(entries)} fits)."]

    lines += ["", "## Instances side by side", "",
              "The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation "
              "point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse "
              "shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own "
              "steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.", "",
              "| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point "
              "| first edge before, after | largest shift ps | steady-delay error rise, fall "
              "| smallest pulse ratio high, low | evaluations |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for label, group in arcs.items():
        for entry in group:
            worst = entry["unseen_worst"]
            lines.append(f"| {label} | {entry['floor']:.2f} | {entry['instance']} | {entry['unseen_ratio']:.2f} "
                         f"| {entry['unseen_before']:.2f} | {entry['fitted_ratio']:.2f} "
                         f"| {worst['edge']} at T = {round(worst['T'] * ps, 1) + 0.0:.1f} ps, "
                         f"{worst['above_cancellation'] * ps:+.1f} ps from T* "
                         f"| {entry['first_edge']['before']:.2f}, {entry['first_edge']['after']:.2f} "
                         f"| {entry['largest_shift']['shift'] * ps:+.2f} "
                         f"| {entry['steady_error']['rise']:.2f}, {entry['steady_error']['fall']:.2f} "
                         f"| {entry['smallest_pulse']['high']['ratio']:.2f}, {entry['smallest_pulse']['low']['ratio']:.2f} "
                         f"| {entry['fit']['evaluations']}{'' if entry['fit']['converged'] else ', stopped'} |")

    free = [entry for entry in entries if entry["instance"] == "free"]
    if free:
        lines += ["", "## The free channel against the floor", "",
                  "| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |",
                  "|---|---|---|---|---|"]
        lines += [f"| {_arc_label(entry)} | {entry['floor']:.2f} | {entry['unseen_ratio']:.2f} "
                  f"| {entry['fitted_ratio']:.2f} | {first_edge_ratio(entry):.2f} |" for entry in free]

    single = {instance: [e["unseen_ratio"] for e in entries if e["instance"] == instance and not e["when"]]
              for instance in instances}
    multiple = {instance: [e["unseen_ratio"] for e in entries if e["instance"] == instance and e["when"]]
                for instance in instances}
    if any(single.values()) and any(multiple.values()):
        lines += ["", "## Multi-input against single-input", "",
                  "| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |", "|---|---|---|---|"]
        for instance in instances:
            if not (single[instance] and multiple[instance]):
                continue
            verdict = "fits worse" if min(multiple[instance]) > max(single[instance]) else "does not fit uniformly worse"
            lines.append(f"| {instance} | {max(single[instance]):.2f} | {min(multiple[instance]):.2f} to "
                         f"{max(multiple[instance]):.2f} | the multi-input cell {verdict} than the inverter |")
        floors = {label: group[0]["floor"] for label, group in arcs.items()}
        lines += ["", "Floors per arc: " + ", ".join(f"{label} {floor:.2f}" for label, floor in floors.items()) + "."]

    lines += _proof_lines(records)

    lines += ["", "## Parameters", "", "| channel | parameters | involution residual s |", "|---|---|---|"]
    for entry in entries:
        lines.append(f"| {entry['name']} | {_parameters(entry)} | {max(entry['involution_residual']):.1e} |")

    lines += ["", "## Per edge", "",
              "The smallest pulse is the width at the cell's input. Its ngspice figure comes from a bisection down to 0.04 ps, "
              "each instance's from the root of the output width. The cancellation distance is how far apart the two "
              "polarities' cancellation points lie in the cell itself. The history error is the steady delay from the "
              "operating point less that of the same edge after 1 ns of quiet. The cell's first-edge shift is the worst distance of a pulse's first "
              "output edge from the cell's own steady delay over the fitted and unseen widths, and its ratio to the bound, which "
              "is what a channel without the pulse shift would miss by.", "",
              "| arc | pulse | cancelled edge | smallest ngspice ps | "
              + " | ".join(f"{instance} ps" for instance in instances)
              + " | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |",
              "|---|---|---|---|" + "---|" * len(instances) + "---|---|---|"]
    for label, group in arcs.items():
        first = group[0]
        for polarity, figures in first["smallest_pulse"].items():
            second = edges(first["sense"], polarity)[1]
            models = " | ".join(f"{entry['smallest_pulse'][polarity]['model'] * ps:.2f}" for entry in group)
            lines.append(f"| {label} | {polarity} | {second} | {figures['ngspice'] * ps:.2f} | {models} "
                         f"| {first['cancellation_distance'] * ps:.2f} "
                         f"| {round(first['history_error'][second] * ps, 3) + 0.0:.3f} "
                         f"| {first['first_edge_shift'][polarity]['shift'] * ps:+.2f} "
                         f"({first['first_edge_shift'][polarity]['ratio']:.2f}) |")
    return lines


def _ps(value):
    return f"{round(value * 1e12, 2) + 0.0:.2f}"


def _corner_records(root, corner, cells):
    """The char and channels records of each cell at one corner, refusing a missing or garbled one."""
    records = {}
    for cell in cells:
        found = []
        for kind, keys in (("char", ("slews", "loads", "arcs")), ("channels", ("channels",))):
            path = Path(root) / kind / corner / f"{cell}.json"
            if not path.exists():
                raise ValueError(f"no {kind} record of {cell} at {corner} ({path} is missing); "
                                 f"efidel run --corner {corner} --cells {cell} writes it")
            data = _record(path)
            if not isinstance(data, dict) or any(key not in data for key in keys):
                raise ValueError(f"{path} is not a {kind} record (it needs {', '.join(keys)})")
            found.append(data)
        records[cell] = tuple(found)
    return records


def _matched(groups, what):
    """Pair up entries keyed alike at both corners; an entry at one corner only is an error."""
    keyed = []
    for corner, entries in groups:
        table = {}
        for key, label, entry in entries:
            if key in table:
                raise ValueError(f"{what} {label} appears twice at {corner}")
            table[key] = (label, entry)
        keyed.append((corner, table))
    (first, one), (second, other) = keyed
    for corner, table, elsewhere, against in ((first, one, second, other), (second, other, first, one)):
        for key, (label, _) in table.items():
            if key not in against:
                raise ValueError(f"{what} {label} is at {corner} but not at {elsewhere}")
    return [(label, entry, other[key][1]) for key, (label, entry) in one.items()]


def _arc_key(cell, arc):
    label = f"{cell} {arc['related']}->{arc['pin']}" + (f" when {arc['when']}" if arc["when"] else "")
    return (arc["related"], arc["pin"], arc["when"]), label, arc


def _channel_key(entry):
    return (entry["instance"], entry["cell"], entry["related"], entry["pin"], entry["when"]), entry["name"], entry


def _worst_history(entry):
    return max(entry["history_error"].values(), key=abs)


def write_corners(root, corners, out, runs, cells=None):
    """Tables and channels of two corners side by side, from ROOT/char and ROOT/channels of each."""
    if len(corners) != 2:
        raise ValueError(f"the side-by-side report takes two corners, not {len(corners)}")
    first, second = corners
    root = Path(root)
    if cells is None:
        found = set()
        for corner in corners:
            stems = {path.stem for kind in ("char", "channels") for path in (root / kind / corner).glob("*.json")}
            if not stems:
                raise ValueError(f"no records of {corner} under {root / 'char' / corner} or {root / 'channels' / corner}; "
                                 f"efidel run --corner {corner} writes them")
            found |= stems
        cells = sorted(found)
    records = {corner: _corner_records(root, corner, cells) for corner in corners}

    # header
    lines = ["# Both corners side by side", ""]
    lines += [f"- {corner}: made by {runs[corner]}." for corner in corners]
    lines += ["", f"Read from the records of {', '.join(cells)} under `{root / 'char'}` and `{root / 'channels'}`.", ""]

    # tables
    lines += ["## Tables", "",
              "Delays and transitions in ps at two entries of each corner's own tables, the fastest slew into the "
              "lightest load [0][0] and the slowest slew into the heaviest load [last][last]. The grids may differ "
              "between the corners, so these entries are each corner's own grid corners, which the first table of "
              f"each cell gives in ps and fF. The ratios are the figures at {second} over those at {first} at [0][0]."]
    for cell in cells:
        lines += ["", f"### {cell}", "", "| corner | grid | slew index ps | load index fF |", "|---|---|---|---|"]
        for corner in corners:
            data = records[corner][cell][0]
            slews, loads = data["slews"], data["loads"]
            lines.append(f"| {corner} | {len(slews)} x {len(loads)} | {slews[0] * 1e12:.1f} to {slews[-1] * 1e12:.1f} "
                         f"| {loads[0] * 1e15:.1f} to {loads[-1] * 1e15:.1f} |")
        columns = [f"{corner} {figure} {entry}" for corner in corners
                   for figure in ("delay", "transition") for entry in ("[0][0]", "[last][last]")]
        lines += ["", "| arc | when | sense | edge | " + " | ".join(columns) + " | delay ratio | transition ratio |",
                  "|---|---|---|---|" + "---|" * (len(columns) + 2)]
        pairs = _matched([(corner, [_arc_key(cell, arc) for arc in records[corner][cell][0]["arcs"]])
                          for corner in corners], "arc state")
        for label, nominal, low in pairs:
            if nominal["sense"] != low["sense"]:
                raise ValueError(f"arc state {label} is {nominal['sense']} at {first} and {low['sense']} at {second}")
            for edge, delay_table, transition_table in EDGES:
                figures = [_ps(arc[table][i][j]) for arc in (nominal, low)
                           for table in (delay_table, transition_table) for i, j in ((0, 0), (-1, -1))]
                ratios = [f"{low[table][0][0] / nominal[table][0][0]:.2f}" for table in (delay_table, transition_table)]
                lines.append(f"| {nominal['related']}->{nominal['pin']} | {nominal['when'] or '-'} | {nominal['sense']} "
                             f"| {edge} | " + " | ".join(figures + ratios) + " |")

    # channels
    channels = _matched([(corner, [_channel_key(entry) for cell in cells for entry in records[corner][cell][1]["channels"]])
                         for corner in corners], "channel")
    if not channels:
        raise ValueError(f"no channels of {', '.join(cells)} at {first} or {second}")
    columns = [f"{corner} {figure}" for corner in corners
               for figure in ("unseen ratio", "fitted ratio", "smallest pulse ratio high, low", "first-edge ratio",
                              "floor", "steady rise, fall ps", "smallest pulse high, low ps", "history error ps")]
    lines += ["", "## Channels", "",
              "Ratios are errors over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. The steady "
              "delays, the smallest pulses that ngspice lets through (at the cell's input) and the history error "
              "belong to the arc state's measurement and are the same for every instance. The history error is that "
              "of the edge where it is larger in magnitude.", "",
              "| arc | instance | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for _, nominal, low in channels:
        figures = []
        for entry in (nominal, low):
            pulse = entry["smallest_pulse"]
            figures += [f"{entry['unseen_ratio']:.2f}", f"{entry['fitted_ratio']:.2f}",
                        f"{pulse['high']['ratio']:.2f}, {pulse['low']['ratio']:.2f}",
                        f"{first_edge_ratio(entry):.2f}", f"{entry['floor']:.2f}",
                        f"{_ps(entry['steady']['rise'])}, {_ps(entry['steady']['fall'])}",
                        f"{_ps(pulse['high']['ngspice'])}, {_ps(pulse['low']['ngspice'])}",
                        _ps(_worst_history(entry))]
        lines.append(f"| {_arc_label(nominal)} | {nominal['instance']} | " + " | ".join(figures) + " |")

    # what the reduced supply changes
    lines += ["", "## What the reduced supply changes", "",
              f"Each sentence compares the channel records of {second} with those of {first}.", ""]
    instances = list(dict.fromkeys(nominal["instance"] for _, nominal, _ in channels))
    for instance in instances:
        pairs = [(nominal, low) for _, nominal, low in channels if nominal["instance"] == instance]
        higher = sum(low["unseen_ratio"] > nominal["unseen_ratio"] for nominal, low in pairs)
        medians = [median(entry["unseen_ratio"] for entry in side) for side in zip(*pairs)]
        floors = [sum(entry["floor"] > 1 for entry in side) for side in zip(*pairs)]
        lines.append(f"- The {instance} channel has a higher unseen ratio at {second} than at {first} on {higher} of "
                     f"{len(pairs)} arc states. Its median unseen ratio is {medians[0]:.2f} at {first} and "
                     f"{medians[1]:.2f} at {second}, and the floor is above 1 on {floors[0]} of them at {first} "
                     f"and on {floors[1]} at {second}.")
    lines.append("")
    for cell in cells:
        states = {}
        for _, nominal, low in channels:
            if nominal["cell"] == cell:
                states.setdefault((nominal["related"], nominal["pin"], nominal["when"]), (nominal, low))
        if not states:
            continue
        ratios = [low["steady"][edge] / nominal["steady"][edge]
                  for nominal, low in states.values() for edge in ("rise", "fall")]
        count = f"{len(states)} arc state" + ("s" if len(states) != 1 else "")
        lines.append(f"- The steady delay of {cell} at {second} is {sum(ratios) / len(ratios):.2f} times that at "
                     f"{first}, the mean over both edges of its {count}.")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out
