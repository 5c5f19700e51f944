"""The channel: and pulse: rows of one corner in signoff/pending, written from the fit and the playback benches.

    python3 -m benches.rows --corner typ_1p20V_25C --missed models/channels/typ_1p20V_25C.missed.json \\
        [--played build/signoff/efidel/spec]

Each row states the worse of the fit's figure and the playback's, rounded up to 0.01, or both where the playback
lies more than the slack above the fit; without --played, the fit's alone, as a corner's first rows must.
"""

import argparse
import json
import math
import sys
from pathlib import Path

from efidel import fit

POLARITIES = ("high", "low")
LATER = "# involution channels not built yet"
PLAYBACK = "in the playback"
INSTANCE_ORDER = ("exp", "hill", "free")


class RowsError(ValueError):
    """Inputs that do not belong together, or a figure that the list cannot state."""


def rounded_up(value):
    return math.ceil(value * 100 - 1e-6) / 100


def stated(name, what, fitted, played):
    """The figures that a row states, (leading, playback), or None where neither measurement misses.

    The leading figure is the worse of the two, rounded up to 0.01, where that lies within the slack of the
    fit's, which efidel run holds the row to. Where the playback lies further above the fit, the leading
    figure is the fit's, rounded up, and the playback's stands beside it for the benches; otherwise the
    second figure is None.
    """
    if fitted <= 1 < played:
        raise RowsError(f"{name}: the playback's {what} {played:.2f} misses where the fit's {fitted:.2f} passes, and "
                        "efidel run would take a row for it as a channel that now passes")
    if fitted <= 1:
        return None
    figure = rounded_up(max(fitted, played))
    if figure - fitted > fit.FIGURE_SLACK:
        return rounded_up(fitted), figure
    return figure, None


def _figures(what, figures, unit):
    """A row's opening: one figure, or the fit's and the playback's where they lie apart."""
    leading, playback = figures
    if playback is None:
        return f"{what} {leading:.2f} times the bound{unit}"
    return f"{what} {leading:.2f} times the bound{unit} in the fit and {playback:.2f} {PLAYBACK}"


def _both(fitted, played):
    return f"the fit {fitted:.2f}" + ("" if played is None else f", the playback {played:.2f}")


def entry_rows(entry, played_channels=None, played_pulses=None):
    """The rows of one listed channel, as (key, reason); without the benches' results, from the fit alone."""
    name = entry["name"]
    alone = played_channels is None and played_pulses is None
    if not alone and (name not in (played_channels or {}) or name not in (played_pulses or {})):
        raise RowsError(f"{name} was not played back by both benches")
    rows = []
    if not entry["fit"]["converged"]:
        # a stopped fit's figures lie where the processor's rounding left it, so its row states the stop alone
        rows.append((f"channel:{name}/unconverged",
                     f"the fit stopped at its limit after {entry['fit']['evaluations']} evaluations, so it is never "
                     "released and states no figure"))
        rows += _unproven(entry)
        return rows
    played = None if alone else played_channels[name]["ratio"]
    figures = stated(name, "unseen-point ratio", entry["unseen_ratio"], entry["unseen_ratio"] if alone else played)
    if figures is not None:
        rows.append((f"channel:{name}", f"{_figures('unseen points', figures, ' (5% or 2 ps)')}, second edge after the "
                     f"pulse shift: {_both(entry['unseen_ratio'], played)}; floor {entry['floor']:.2f}"))
    fitted = fit.first_edge_ratio(entry)
    played = None if alone else played_channels[name]["first_ratio"]
    figures = stated(f"{name}/first-edge", "first-edge ratio", fitted, fitted if alone else played)
    if figures is not None:
        rows.append((f"channel:{name}/first-edge",
                     f"{_figures('first output edge', figures, '')} after the pulse shift: {_both(fitted, played)}; "
                     f"{entry['first_edge']['before']:.2f} before it, largest shift "
                     f"{entry['largest_shift']['shift'] * 1e12:+.2f} ps"))
    for polarity in POLARITIES:
        fitted = entry["smallest_pulse"][polarity]["ratio"]
        played = None if alone else played_pulses[name]["polarities"][polarity]["ratio"]
        figures = stated(f"{name}/{polarity}", "smallest-pulse ratio", fitted, fitted if alone else played)
        if figures is not None:
            opening = _figures("smallest pulse", figures, " from ngspice's")
            rows.append((f"pulse:{name}/{polarity}", f"{opening}: {_both(fitted, played)}; "
                         f"the cell's two edges cancel {entry['cancellation_distance'] * 1e12:.1f} ps apart"))
    return rows + _unproven(entry)


def _unproven(entry):
    proof = entry["step_proof"]
    if (proof or {}).get("passed"):
        return []
    reason = ("its arc state has no step proof" if proof is None else
              f"the step proof of its arc state failed in the {proof['source']}: samples near the smallest pulse "
              f"lie {proof['worst']:.2f} of the bound from a 0.2 ps run, where the method allows 0.2")
    return [(f"channel:{entry['name']}/unproven", f"{reason}, so it is never released")]


def load(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RowsError(f"cannot read {what} {path}: {error}") from error


def corner_rows(corner, missed, played=None):
    """Every row of the corner's listed channels, ordered by arc state and instance."""
    data = load(missed, "the missed channel file")
    if data.get("corner") != corner:
        raise RowsError(f"{missed} is not of {corner}")
    benches = {}
    if played is not None:
        for kind in ("channels", "pulses"):
            found = load(Path(played) / kind / corner / f"{kind}.json", f"the {kind} bench's results")
            if found.get("corner") != corner or found.get("source") != data.get("source"):
                raise RowsError(f"the {kind} bench played other channel files ({found.get('source')}) than "
                                f"{missed} ({data.get('source')})")
            benches[kind] = found["channels"]
    entries = sorted(data["channels"], key=lambda entry: (entry["cell"], entry["related"], entry["when"],
                                                          INSTANCE_ORDER.index(entry["instance"])))
    rows = []
    for entry in entries:
        rows += entry_rows(entry, benches.get("channels"), benches.get("pulses"))
    return rows


def rewrite(text, corner, rows, note):
    """The list with the corner's channel: and pulse: rows replaced where the first of them stood."""
    lines, out, place = text.splitlines(), [], None
    marker = f"# rows of {corner} generated by"
    for line in lines:
        key = line.split(None, 1)[0] if line.strip() else ""
        ours = key.startswith(("channel:", "pulse:")) and f"/{corner}/" in key
        if ours or line.startswith(marker):
            if place is None:
                place = len(out)
            continue
        out.append(line)
    if place is None:
        later = [k for k, line in enumerate(out) if line.startswith(LATER)]
        if not later:
            raise RowsError(f"the list holds no rows of {corner} and no line '{LATER}' to put them before")
        place = later[0]
        spacer = [""]
    else:
        spacer = []
    width = max(len(key) for key, _ in rows) + 2 if rows else 0
    block = [f"{marker} python3 -m benches.rows ({note})"] + [f"{key.ljust(width)} {reason}" for key, reason in rows]
    return "\n".join(out[:place] + block + spacer + out[place:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.rows", description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--missed", required=True, help="the corner's missed channel file")
    parser.add_argument("--played", default=None,
                        help="signoff's spec folder with the benches' results (default: the fit's figures alone)")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(argv)
    try:
        rows = corner_rows(options.corner, options.missed, options.played)
        path = Path(options.pending)
        note = f"from {options.missed}" + (" and the channels and pulses benches" if options.played else " alone")
        path.write_text(rewrite(path.read_text(), options.corner, rows, note))
    except (RowsError, OSError, KeyError, TypeError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    print(f"rows: {len(rows)} rows of {options.corner} written to {options.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
