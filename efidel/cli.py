"""The efidel command line."""

import argparse
import multiprocessing
import os
import sys
from pathlib import Path

from . import arcs, corners, fit, report, schedule, stamp, synth
from . import pending as pending_list
from .characterise import CharacterisationError, characterise
from .kit import KitError

MODELS = "models"


def known_cells(cells):
    unknown = [cell for cell in cells if cell not in arcs.FUNCTIONS]
    if unknown:
        raise KitError(f"unknown cells: {', '.join(unknown)}; the cells are {', '.join(arcs.CELLS)}")
    return cells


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
    cell, corner, build, slew, load, refit, models = job
    if refit:
        return str(fit.refit_cell(cell, corner, build))
    return str(fit.fit_cell(cell, corner, build, slew, load, models=models))


def run_fit(corner, cells, build, jobs, pending, slew=None, load=None, refit=False, models=None):
    """Channels of every arc state and instance, split into the released file and the listed misses."""
    try:
        pending_list.rows(pending)
    except pending_list.PendingError as error:
        raise CharacterisationError(str(error)) from error

    # what the channel files and the fits take from elsewhere, before any cell is fitted
    schedule.check_standing(corner, cells, build, models, ("channels",))
    if not refit and load is None:
        schedule.load_record(corner, build, models)
        if fit.LOAD_CELL not in cells:
            # the load cell is not fitted here, so its record is the one that the corner's files take
            load = fit.characteristic_load(build, corner, models, committed_first=True)

    each_cell(_fit_one, [(cell, corner, build, slew, load, refit, models) for cell in cells], jobs)
    return schedule.write_channels(corner, cells, build, pending, models)


def run_corners(options):
    """Every cell of every corner in one pool, then each corner's Liberty and channel files."""
    chosen = [corners.find(name) for name in dict.fromkeys(options.corner)]
    cells = known_cells(options.cells or list(arcs.CELLS))
    pending_list.rows(options.pending)
    if options.committed_grid and not options.models:
        raise CharacterisationError("--committed-grid needs --models")
    proven = options.proof_cells if options.proof_cells is not None else cells
    unknown = [cell for cell in proven if cell not in cells]
    if unknown:
        raise KitError(f"--proof-cells names cells that are not run: {', '.join(unknown)}")
    schedule.run_cells(chosen, cells, options.build, options.jobs, options.models, options.slew, options.load,
                       options.committed_grid, proven)
    failed = []
    for corner in chosen:
        try:
            for path in schedule.write_corner(corner, cells, options.build, options.pending, options.models, timed=True):
                print(f"wrote {path}")
        except CharacterisationError as error:
            # the other corners' files are still written, so that every corner's misses are seen at once
            print(f"efidel: {corner.name}: {error}", file=sys.stderr)
            failed.append(corner.name)
    if failed:
        raise CharacterisationError(f"the files of {', '.join(failed)} were refused")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="efidel", description="Involution-channel delay calculation for sg13g2 cells.")
    parser.add_argument("--build", default="build", help="results folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("characterise", "NLDM runs of each cell"),
                       ("liberty", "write the corner's Liberty and channel files from the records"),
                       ("run", "tables and channels of each cell on one loaded testbench, then the corner's files"),
                       ("fit", "measure pulse samples and fit every channel instance of each arc state")):
        command = commands.add_parser(name, help=text)
        if name == "run":
            command.add_argument("--corner", required=True, nargs="+",
                                 help="one or more corners, whose cells share one pool of workers")
        else:
            command.add_argument("--corner", required=True)
        command.add_argument("--cells", nargs="+", default=None, help="default: every cell")
        command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
        command.add_argument("--models", default=None,
                             help="committed models whose records stand in for the cells not run, before those "
                                  f"in the build (default: {MODELS}, when that folder exists)")
        if name in ("run", "fit", "liberty"):
            command.add_argument("--pending", default="signoff/pending")
        if name in ("run", "fit"):
            command.add_argument("--slew", type=float, default=None, help="probe: driver ramp 20 to 80%%, s")
            command.add_argument("--load", type=float, default=None, help="probe: load, F")
        if name == "fit":
            command.add_argument("--refit", action="store_true", help="fit again to the samples of the last measurement")
        if name == "run":
            command.add_argument("--proof-cells", nargs="*", default=None,
                                 help="cells whose every arc state runs the 0.2 ps step proof (default: every cell run)")
            command.add_argument("--committed-grid", action="store_true",
                                 help="run each cell's tables on its committed grid in --models, without the "
                                      "between-point check")
    keeping = commands.add_parser("keep", help="commit a whole corner's records and files to the models")
    keeping.add_argument("--corner", required=True)
    keeping.add_argument("--models", default="models")
    keeping.add_argument("--run", required=True, help="words naming the run that made the files")
    stamps = commands.add_parser("stamps", help="check that every committed file was made by these sources "
                                                "and is as kept")
    stamps.add_argument("--models", default="models")
    listing = commands.add_parser("pending", help="print the pending list, refusing an accuracy check on it")
    listing.add_argument("--list", default="signoff/pending")
    commands.add_parser("corners", help="list the corners")
    summary = commands.add_parser("report", help="write the Markdown report of a corner from a build or the models")
    which = summary.add_mutually_exclusive_group(required=True)
    which.add_argument("--corner")
    which.add_argument("--corners", nargs=2, metavar="CORNER",
                       help="two corners side by side, the nominal one first (e.g. typ_1p20V_25C typ_0p90V_25C)")
    summary.add_argument("--signoff", default=None, help="sign-off report.json whose kit median to quote")
    summary.add_argument("--out", required=True)
    summary.add_argument("--run", default=None, help="words naming the run (default: each corner's run.json)")
    summary.add_argument("--cells", nargs="+", default=None, help="default: every cell")
    summary.add_argument("--channels", action="store_true", help="report the channels instead of the NLDM tables")
    mapping = commands.add_parser("map", help="map the small design onto a library with Yosys")
    mapping.add_argument("--liberty", required=True)
    mapping.add_argument("--out", default=None, help="run folder (default: BUILD/map)")
    options = parser.parse_args(argv)
    modelled = options.command in ("run", "fit", "liberty")
    if modelled and options.models is None and Path(MODELS).is_dir():
        options.models = MODELS

    try:
        if modelled and options.models and not Path(options.models).is_dir():
            raise CharacterisationError(f"there is no models folder {options.models}")
        if options.command == "pending":
            for key, reason in pending_list.check(options.list):
                print(f"{key}  {reason}")
            return 0
        if options.command == "corners":
            for corner in corners.all_corners():
                print(f"{corner.name} process {corner.process} vdd {corner.vdd:g} V temp {corner.temp:g} C")
            return 0
        if options.command == "stamps":
            count = stamp.check_models(options.models)
            print(f"{count} committed files carry the stamp {stamp.current()} and the hashes of their run files")
            return 0
        if options.command == "map":
            counts = synth.map_design(options.liberty, options.out or Path(options.build) / "map")
            print(", ".join(f"{count} {cell}" for cell, count in counts.items()))
            return 0
        if options.command == "report" and options.corners:
            if options.channels or options.signoff:
                raise ValueError("--channels and --signoff go with --corner, not with --corners")
            known = {corner.name for corner in corners.all_corners()}
            unknown = [name for name in options.corners if name not in known]
            if unknown:
                raise KitError(f"unknown corners: {', '.join(unknown)}; corners are {', '.join(sorted(known))}")
            root = Path(options.build)
            cells = known_cells(options.cells) if options.cells else None
            runs = {name: options.run if options.run is not None else report.run_words(root, name)
                    for name in options.corners}
            try:
                written = report.write_corners(root, options.corners, options.out, runs, cells)
            except (KeyError, TypeError, AttributeError, IndexError) as error:
                raise ValueError(f"a record under {root} lacks what the report reads ({error!r})") from error
            print(f"wrote {written}")
            return 0
        if options.command == "run":
            run_corners(options)
            return 0
        corner = corners.find(options.corner)
        if options.command == "keep":
            print(f"wrote {schedule.keep(corner, options.build, options.models, options.run)}")
            return 0
        if options.command == "report":
            root = Path(options.build)
            cells = known_cells(options.cells) if options.cells else None
            run = options.run if options.run is not None else report.run_words(root, corner.name)
            if options.channels:
                written = report.write_channels(root / "channels", corner.name, options.out, run, cells)
            else:
                written = report.write(root, corner.name, options.out, options.signoff, run, cells)
            print(f"wrote {written}")
            return 0
        cells = known_cells(options.cells or list(arcs.CELLS))
        if options.command == "fit":
            written = run_fit(corner, cells, options.build, options.jobs, options.pending, options.slew, options.load,
                              options.refit, options.models)
            print(f"wrote {written}")
            return 0
        if options.command == "characterise":
            for path in run_characterise(corner, cells, options.build, options.jobs):
                print(f"wrote {path}")
        if options.command == "liberty":
            for path in schedule.write_corner(corner, cells, options.build, options.pending, options.models):
                print(f"wrote {path}")
    except (CharacterisationError, KitError, pending_list.PendingError, stamp.StampError, synth.SynthError,
            ValueError) as error:
        print(f"efidel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
