"""The efidel command line."""

import argparse
import json
import multiprocessing
import os
import sys
from pathlib import Path

from . import arcs, corners, fit, liberty, report
from . import pending as pending_list
from .characterise import CharacterisationError, characterise
from .kit import KitError


def each_cell(worker, work, jobs):
    """One fresh process per cell, each with its own libngspice and run folder."""
    if jobs <= 1 or len(work) == 1:
        return [worker(job) for job in work]
    with multiprocessing.get_context("spawn").Pool(processes=min(jobs, len(work)), maxtasksperchild=1) as pool:
        return pool.map(worker, work, chunksize=1)


def _one(job):
    cell, corner, build = job
    return str(characterise(cell, corner, build))


def run_characterise(corner, cells, build, jobs):
    return each_cell(_one, [(cell, corner, build) for cell in cells], jobs)


def _fit_one(job):
    cell, corner, build, slew, load, refit = job
    if refit:
        return str(fit.refit_cell(cell, corner, build))
    return str(fit.fit_cell(cell, corner, build, slew, load))


def run_fit(corner, cells, build, jobs, pending, slew=None, load=None, refit=False):
    """Channels of every arc state and instance, split into the released file and the listed misses."""
    try:
        listed = dict(pending_list.rows(pending))
    except pending_list.PendingError as error:
        raise CharacterisationError(str(error)) from error
    paths = each_cell(_fit_one, [(cell, corner, build, slew, load, refit) for cell in cells], jobs)
    entries = [entry for path in paths for entry in json.loads(Path(path).read_text())["channels"]]
    try:
        released, missed, unlisted, stale, misstated = fit.release(entries, listed)
    except ValueError as error:
        raise CharacterisationError(str(error)) from error
    folder = Path(build) / "channels"
    folder.mkdir(parents=True, exist_ok=True)
    head = {"generator": "efidel fit", "corner": corner.name, "cells": cells}
    (folder / f"{corner.name}.json").write_text(json.dumps(head | {"channels": released}, indent=1) + "\n")
    marked = head | {"note": "listed misses: never released, read only by circuit runs and re-measurement",
                     "channels": missed}
    (folder / f"{corner.name}.missed.json").write_text(json.dumps(marked, indent=1) + "\n")
    summary = head | {"note": "figures of the two channel files, measured ones to 0.01 and fitted ones to 0.1, "
                                      "which [[rebuilt]] compares",
                      "channels": sorted([fit.figures(entry, True) for entry in released]
                                         + [fit.figures(entry, False) for entry in missed], key=lambda x: x["name"])}
    (folder / f"{corner.name}.figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    for entry in missed:
        found = ", ".join(f"{key.split(':')[0]} {figure:.2f}"
                          + (f" {key.rsplit('/', 1)[1]}" if key.startswith("pulse:") or key.endswith("/first-edge") else "")
                          for key, figure in fit.misses(entry).items())
        print(f"miss {entry['name']}: {found} times the bound, left out of the released file")
    problems = []
    if unlisted:
        problems.append(f"misses not named in {pending}: "
                        + "; ".join(f"{key} at {figure:.2f} of the bound" for key, figure in sorted(unlisted.items())))
    if misstated:
        problems.append(f"rows of {pending} whose figure is not the one measured: "
                        + "; ".join(f"{key} states {stated:.2f}, measured {figure:.2f}"
                                    for key, (stated, figure) in sorted(misstated.items())))
    if stale:
        problems.append(f"rows of {pending} whose channel now passes, so the row must go: {', '.join(stale)}")
    if problems:
        raise CharacterisationError(". ".join(problems))
    return folder / f"{corner.name}.json"


def run_liberty(corner, cells, build):
    found = []
    for cell in cells:
        path = Path(build) / "char" / corner.name / f"{cell}.json"
        if not path.exists():
            raise CharacterisationError(f"{cell} has not been characterised at {corner.name} ({path} is missing)")
        found.append(json.loads(path.read_text()))
    out = Path(build) / "liberty" / f"efidel_{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(found, out, f"efidel_{corner.name}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="efidel", description="Involution-channel delay calculation for sg13g2 cells.")
    parser.add_argument("--build", default="build", help="results folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("characterise", "NLDM runs of each cell"), ("liberty", "write the corner's Liberty"),
                       ("run", "characterise, then write the Liberty")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", required=True)
        command.add_argument("--cells", nargs="+", default=None, help="default: every cell in efidel.toml's order")
        command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    fitting = commands.add_parser("fit", help="measure pulse samples and fit every channel instance of each arc state")
    fitting.add_argument("--corner", required=True)
    fitting.add_argument("--cells", nargs="+", default=None)
    fitting.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    fitting.add_argument("--pending", default="signoff/pending")
    fitting.add_argument("--slew", type=float, default=None, help="probe: driver ramp 20 to 80%%, s")
    fitting.add_argument("--load", type=float, default=None, help="probe: load, F")
    fitting.add_argument("--refit", action="store_true", help="fit again to the samples of the last measurement")
    listing = commands.add_parser("pending", help="print the pending list, refusing an accuracy check on it")
    listing.add_argument("--list", default="signoff/pending")
    commands.add_parser("corners", help="list the corners")
    summary = commands.add_parser("report", help="write the Markdown report of a corner")
    summary.add_argument("--corner", required=True)
    summary.add_argument("--signoff", default=None, help="sign-off report.json whose kit median to quote")
    summary.add_argument("--out", required=True)
    summary.add_argument("--run", default="", help="words naming the run that made the figures")
    summary.add_argument("--channels", nargs="+", default=None, metavar="CELL",
                         help="report the channels of these cells instead of the NLDM tables")
    options = parser.parse_args(argv)

    try:
        if options.command == "pending":
            for key, reason in pending_list.check(options.list):
                print(f"{key}  {reason}")
            return 0
        if options.command == "corners":
            for corner in corners.all_corners():
                print(f"{corner.name} process {corner.process} vdd {corner.vdd:g} V temp {corner.temp:g} C")
            return 0
        corner = corners.find(options.corner)
        if options.command == "report" and options.channels:
            folder = Path(options.build) / "channels"
            print(f"wrote {report.write_channels(folder, corner.name, options.out, options.run, options.channels)}")
            return 0
        if options.command == "report":
            folder = Path(options.build) / "char" / corner.name
            print(f"wrote {report.write(folder, corner.name, options.out, options.signoff, options.run)}")
            return 0
        cells = options.cells or list(arcs.CELLS)
        unknown = [cell for cell in cells if cell not in arcs.FUNCTIONS]
        if unknown:
            raise KitError(f"unknown cells: {', '.join(unknown)}")
        if options.command == "fit":
            written = run_fit(corner, cells, options.build, options.jobs, options.pending, options.slew, options.load,
                              options.refit)
            print(f"wrote {written}")
            return 0
        if options.command in ("characterise", "run"):
            for path in run_characterise(corner, cells, options.build, options.jobs):
                print(f"wrote {path}")
        if options.command in ("liberty", "run"):
            print(f"wrote {run_liberty(corner, cells, options.build)}")
    except (CharacterisationError, KitError, pending_list.PendingError, ValueError) as error:
        print(f"efidel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
