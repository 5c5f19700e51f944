"""Short Markdown report of a corner's NLDM run and its sign-off figures."""

import json
from pathlib import Path

from .liberty import slowest_index

EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))


def _points(slews, loads):
    """Three table entries: fastest and lightest, the middle, slowest and heaviest."""
    return [(0, 0), (len(slews) // 2, len(loads) // 2), (len(slews) - 1, len(loads) - 1)]


def kit_median(report_json, corner):
    """The kit median errors that sign-off reports for a corner; a report without one is an error."""
    try:
        figures = json.loads(Path(report_json).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the figures of {report_json}: {error}") from error
    found = {name: value for name, value in figures.items() if name.startswith(f"kit_median_error_{corner}_")}
    if not found or not all(isinstance(value, (int, float)) for value in found.values()):
        raise ValueError(f"{report_json} holds no kit median figure for {corner}")
    return found


def write(char_folder, corner, out, report_json=None, run_name=""):
    cells = sorted(Path(char_folder).glob("*.json"))
    if not cells:
        raise ValueError(f"no characterisation under {char_folder}")
    lines = [f"# NLDM tables at {corner}", "",
             f"Made by {run_name}." if run_name else "", "",
             "## Arcs", "",
             "Delays and transitions in ps at three entries of each table: the fastest input into the lightest load, "
             "the middle entry, and the slowest input into the heaviest load.", "",
             "| cell | arc | when | sense | edge | slew ps | load fF | delay ps | transition ps | slowest state |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    performance = []
    for path in cells:
        data = json.loads(path.read_text())
        slews, loads = data["slews"], data["loads"]
        groups = {}
        for arc in data["arcs"]:
            groups.setdefault((arc["related"], arc["pin"]), []).append(arc)
        for (related, pin), states in groups.items():
            for edge, delay_table, transition_table in EDGES:
                slowest = slowest_index(states, edge)
                for arc in states:
                    for i, j in _points(slews, loads):
                        lines.append(
                            f"| {data['cell']} | {related}->{pin} | {arc['when'] or '-'} | {arc['sense']} | {edge} "
                            f"| {slews[i] * 1e12:.1f} | {loads[j] * 1e15:.1f} | {arc[delay_table][i][j] * 1e12:.2f} "
                            f"| {arc[transition_table][i][j] * 1e12:.2f} | {states[slowest[i][j]]['when'] or '-'} |")
        run = data["performance"]
        grid = data["grid"]
        performance.append(
            f"| {data['cell']} | {len(slews)} x {len(loads)} | {grid['worst_between_ratio']:.2f} "
            f"| {grid['cells_above_margin']} | {run['points']} "
            f"| {run['runs'] / run['points']:.2f} | {run['runs'] / run['seconds']:.1f} | {run['seconds']:.0f} |")

    lines += ["", "## Grid and performance", "",
              "Each worker is one process with one libngspice on one core. The between-point ratio is the worst miss "
              "of bilinear interpolation at the middle of every grid cell, over the arc limit.", "",
              "| cell | grid | worst between-point ratio | grid cells above half the limit | points run | runs per point "
              "| runs per second | wall s |",
              "|---|---|---|---|---|---|---|---|", *performance]

    if report_json:
        medians = kit_median(report_json, corner)
        lines += ["", "## Kit median", "",
                  "The median error of our delays and slews against the kit's own tables at this corner, as sign-off "
                  "computes it (the specification allows 25% on plain netlists).", ""]
        lines += [f"- `{name}` = {value:.2f}%" for name, value in sorted(medians.items())]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(line for line in lines) + "\n")
    return out


def write_channels(folder, corner, out, run_name, cells):
    """Channel figures per arc, side state and edge, misses first, from build/channels/CORNER/CELL.json."""
    entries = []
    for cell in cells:
        path = Path(folder) / corner / f"{cell}.json"
        if not path.exists():
            raise ValueError(f"no channels of {cell} at {corner} ({path} is missing)")
        entries += json.loads(path.read_text())["channels"]
    ps = 1e12
    missed = [entry for entry in entries if entry["unseen_ratio"] > 1
              or any(figures["ratio"] > 1 for figures in entry["smallest_pulse"].values())]
    lines = [f"# Exp channels at {corner}", "", f"Made by {run_name}.", "",
             "Each arc state is fitted at one characteristic point: the cell is driven by sg13g2_inv_2 from a ramp of "
             f"{entries[0]['slew'] * ps:.1f} ps (20 to 80%) and loaded with two sg13g2_inv_2 inputs "
             f"({entries[0]['load'] * 1e15:.2f} fF). A ratio is an error over the bound, the larger of 5% and 2 ps, "
             "so a ratio above 1 is a miss.", "", "## Misses", ""]
    if missed:
        lines += [f"{len(missed)} of {len(entries)} channels miss and stand in signoff/pending. None is in the released "
                  "channel file.", ""]
        lines += [f"- {entry['name']}: unseen points {entry['unseen_ratio']:.2f}, smallest pulse "
                  + ", ".join(f"{polarity} {figures['ratio']:.2f}" for polarity, figures in entry["smallest_pulse"].items())
                  for entry in missed]
    else:
        lines += [f"No channel misses: all {len(entries)} are released."]

    single = [entry["unseen_ratio"] for entry in entries if len(entry["when"]) == 0]
    multiple = [entry["unseen_ratio"] for entry in entries if entry["when"]]
    if single and multiple:
        verdict = "fits worse" if min(multiple) > max(single) else "does not fit uniformly worse"
        lines += ["", "## Multi-input against single-input", "",
                  f"The worst unseen-point ratio of the single-input arcs is {max(single):.2f}, and that of the "
                  f"multi-input arcs ranges from {min(multiple):.2f} to {max(multiple):.2f}, so at this corner the "
                  f"multi-input cell {verdict} than the inverter."]

    lines += ["", "## Parameters and figures", "",
              "| channel | Tp ps | tau_up ps | tau_down ps | Vth | unseen ratio | fitted ratio | involution residual s | "
              "cancellation distance ps |", "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        p = entry["parameters"]
        lines.append(f"| {entry['name']} | {p['tp'] * ps:.2f} | {p['tau_up'] * ps:.2f} | {p['tau_down'] * ps:.2f} "
                     f"| {p['vth']:.3f} | {entry['unseen_ratio']:.2f} | {entry['fitted_ratio']:.2f} "
                     f"| {max(entry['involution_residual']):.1e} | {entry['cancellation_distance'] * ps:.2f} |")
    lines += ["", "## Per edge", "",
              "The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, "
              "the model's from the root of the output width. The history error is the steady delay after 1 us of "
              "quiet less that after 1 ns.", "",
              "| channel | pulse | cancelled edge | smallest ngspice ps | smallest model ps | ratio | history error of that edge ps |",
              "|---|---|---|---|---|---|---|"]
    for entry in entries:
        for polarity, figures in entry["smallest_pulse"].items():
            second = "rise" if (polarity == "high") == (entry["sense"] == "negative_unate") else "fall"
            lines.append(f"| {entry['name']} | {polarity} | {second} | {figures['ngspice'] * ps:.2f} | {figures['model'] * ps:.2f} "
                         f"| {figures['ratio']:.2f} | {round(entry['history_error'][second] * ps, 3) + 0.0:.3f} |")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out
