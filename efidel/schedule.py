"""Each cell's tables and channels in one worker, and a corner's files from fresh and committed records."""

import json
import multiprocessing
import os
import platform
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import arcs as arc_rules
from . import fit, liberty, pulses, stamp
from . import pending as pending_list
from .characterise import characterise
from .kit import open_kit
from .testbench import CharacterisationError

_ready = None


def _share(ready):
    global _ready
    _ready = ready


def _cell(job):
    """Tables, then channels, of one cell at one corner on one loaded testbench."""
    cell, corner, build, models, slew, load, source, grid = job
    try:
        stamp.unchanged(source, f"{cell} at {corner.name}")
        bench = pulses.CellBench(cell, corner, Path(build) / "runs" / corner.name / cell)
        slews, loads = grid or (None, None)
        tables = characterise(cell, corner, build, slews, loads, bench=bench, source=source, between=grid is None)
    finally:
        # the other cells' channel load is this cell's pin capacitance, so they wait for its tables
        if cell == fit.LOAD_CELL and _ready is not None:
            _ready[corner.name].set()
    if _ready is not None and cell != fit.LOAD_CELL:
        _ready[corner.name].wait()
    channels = fit.fit_cell(cell, corner, build, slew, load, bench=bench, models=models, source=source)
    return str(tables), str(channels)


def cost(cell, corner, models):
    """Seconds that the committed run of a cell took, tables and channels, or None."""
    try:
        tables = json.loads((Path(models) / "char" / corner.name / f"{cell}.json").read_text())["performance"]
        channels = json.loads((Path(models) / "channels" / corner.name / f"{cell}.json").read_text())["performance"]
        return float(tables["seconds"] + channels["measure_seconds"] + channels["fit_seconds"])
    except (OSError, ValueError, KeyError, TypeError):
        return None


def plan(cells, corners, models=None):
    """(cell, corner) jobs of one pool: every corner's load cell first, then the longest jobs.

    The length is that of the committed run when every job has one, else the count of arc states, and
    ties keep the corners' order.
    """
    kit = open_kit()
    jobs = [(cell, corner) for corner in corners for cell in cells]
    length = {(cell, corner): cost(cell, corner, models) for cell, corner in jobs} if models else {}
    if not length or None in length.values():
        length = {(cell, corner): len(arc_rules.cell_arcs(cell, kit.ports(cell))) for cell, corner in jobs}
    rank = {id(corner): position for position, corner in enumerate(corners)}
    return sorted(jobs, key=lambda job: (job[0] != fit.LOAD_CELL, -length[job], rank[id(job[1])], job[0]))


def committed_grid(cell, corner, models):
    """The slews and loads of a cell's committed tables, which must carry the stamp of this checkout."""
    path = Path(models) / "char" / corner.name / f"{cell}.json"
    try:
        stamp.check([path])
        data = json.loads(path.read_text())
        return [float(x) for x in data["slews"]], [float(x) for x in data["loads"]]
    except (stamp.StampError, OSError, ValueError, KeyError, TypeError) as error:
        raise CharacterisationError(f"no committed grid of {cell} at {corner.name} ({path}: {error})") from error


def run_cells(corners, cells, build, jobs, models=None, slew=None, load=None, committed=False):
    """One worker process per cell and corner, each with its own libngspice and run folder, in one pool.

    The stamp is taken once, before any worker starts, and every record must still match it when written.
    With committed, each cell's tables are run on its committed grid, without the between-point check.
    """
    source = stamp.current()
    grids = {(cell, corner.name): committed_grid(cell, corner, models) if committed else None
             for corner in corners for cell in cells}
    work = [(cell, corner, str(build), models, slew, load, source, grids[cell, corner.name])
            for cell, corner in plan(cells, corners, models)]
    if jobs <= 1 or len(work) == 1:
        _share(None)
        return [_cell(job) for job in work]
    context = multiprocessing.get_context("spawn")
    ready = {corner.name: context.Event() for corner in corners}
    if fit.LOAD_CELL not in cells or load is not None:
        for event in ready.values():
            event.set()
    with ProcessPoolExecutor(max_workers=min(jobs, len(work)), mp_context=context, initializer=_share,
                             initargs=(ready,), max_tasks_per_child=1) as pool:
        return list(pool.map(_cell, work))


def records(kind, corner, fresh, build, models=None, source=None):
    """Each cell's record path: fresh ones from the build, and with models the corner's other cells committed.

    kind is "char" (tables) or "channels". A fresh cell without a record fails, and every record must
    carry the stamp of this checkout (or source).
    """
    found = {}
    for cell in fresh:
        path = Path(build) / kind / corner.name / f"{cell}.json"
        if not path.exists():
            raise CharacterisationError(f"{cell} has no fresh record at {corner.name} ({path} is missing)")
        found[cell] = path
    if models:
        for cell in arc_rules.CELLS:
            if cell in found:
                continue
            path = Path(models) / kind / corner.name / f"{cell}.json"
            if not path.exists():
                raise CharacterisationError(f"{cell} has neither a fresh nor a committed record at {corner.name} "
                                            f"({path} is missing)")
            found[cell] = path
    paths = [found[cell] for cell in arc_rules.CELLS if cell in found] + \
        [found[cell] for cell in found if cell not in arc_rules.CELLS]
    try:
        stamp.check(paths, source)
    except stamp.StampError as error:
        raise CharacterisationError(str(error)) from error
    return paths


def write_liberty(corner, cells, build, models=None):
    source = stamp.current()
    found = [json.loads(path.read_text()) for path in records("char", corner, cells, build, models, source)]
    out = Path(build) / "liberty" / f"efidel_{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(found, out, f"efidel_{corner.name}", source=source)
    return out


def write_channels(corner, cells, build, pending, models=None):
    """The released channel file, the listed misses and the figures of both, from every cell's fits.

    Stops on a miss that signoff/pending does not name, a listed channel that now passes and a row
    whose figure is more than 0.05 from the measured one.
    """
    try:
        listed = dict(pending_list.rows(pending))
    except pending_list.PendingError as error:
        raise CharacterisationError(str(error)) from error
    source = stamp.current()
    paths = records("channels", corner, cells, build, models, source)
    entries = [entry for path in paths for entry in json.loads(path.read_text())["channels"]]
    try:
        released, missed, unlisted, stale, misstated = fit.release(entries, listed)
    except ValueError as error:
        raise CharacterisationError(str(error)) from error
    folder = Path(build) / "channels"
    folder.mkdir(parents=True, exist_ok=True)
    head = {"generator": "efidel run", "corner": corner.name, "source": source,
            "cells": [json.loads(path.read_text())["cell"] for path in paths]}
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


def keep(corner, build, models, run_words):
    """Copy a whole corner's fresh records and files into the committed models, with the run that made them."""
    current = stamp.current()
    build, models = Path(build), Path(models)
    copies = {}
    for kind in ("char", "channels"):
        for cell in arc_rules.CELLS:
            copies[build / kind / corner.name / f"{cell}.json"] = models / kind / corner.name / f"{cell}.json"
    for suffix in ("json", "missed.json", "figures.json"):
        copies[build / "channels" / f"{corner.name}.{suffix}"] = models / "channels" / f"{corner.name}.{suffix}"
    copies[build / "liberty" / f"efidel_{corner.name}.lib"] = models / "liberty" / f"efidel_{corner.name}.lib"
    missing = [str(source) for source in copies if not source.exists()]
    if missing:
        raise CharacterisationError(f"the corner is not whole in {build}: {', '.join(missing)}")
    try:
        stamp.check(copies, current)
    except stamp.StampError as error:
        raise CharacterisationError(str(error)) from error
    performance = {}
    for cell in arc_rules.CELLS:
        tables = json.loads((build / "char" / corner.name / f"{cell}.json").read_text())["performance"]
        channels = json.loads((build / "channels" / corner.name / f"{cell}.json").read_text())["performance"]
        performance[cell] = {"tables": tables, "channels": channels}
    for source, target in copies.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(source.read_bytes())
    run = {"generator": "efidel keep", "corner": corner.name, "source": current, "run": run_words,
           "kept": time.strftime("%Y-%m-%d"), "machine": f"{platform.machine()}, {os.cpu_count()} cores",
           "files": sorted(str(target.relative_to(models)) for target in copies.values()), "performance": performance}
    out = models / f"{corner.name}.run.json"
    out.write_text(json.dumps(run, indent=1) + "\n")
    return out
