"""Each cell's tables and channels in one worker, and a corner's files from fresh and committed records."""

import json
import math
import multiprocessing
import os
import platform
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import arcs as arc_rules
from . import fit, liberty, pulses, stamp
from . import pending as pending_list
from .characterise import characterise
from .kit import open_kit
from .testbench import CharacterisationError

_ready = None

# misses that state no figure
UNFIGURED = {"unconverged": "the fit stopped at its evaluation limit", "unproven": "its arc state's step is not proven"}


def _share(ready):
    global _ready
    _ready = ready


def _cell(job):
    """Tables, then channels, of one cell at one corner on one loaded testbench."""
    cell, corner, build, models, slew, load, source, grid, proof, load_run = job
    if load is None and not load_run:
        # the load cell is not run, so its record is the one that the corner's files take
        load = fit.characteristic_load(build, corner, models, committed_first=True)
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
    channels = fit.fit_cell(cell, corner, build, slew, load, bench=bench, models=models, source=source, proof=proof)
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


def load_record(corner, build, models=None, source=None):
    """The load cell's tables record that the channel fits take their load from, read and checked."""
    folders = ([Path(models)] if models else []) + [Path(build)]
    paths = [folder / "char" / corner.name / f"{fit.LOAD_CELL}.json" for folder in folders]
    present = [path for path in paths if path.exists()]
    if not present:
        raise CharacterisationError(f"the channel load needs the tables of {fit.LOAD_CELL} at {corner.name}, and "
                                    f"there is no record ({' or '.join(str(path) for path in paths)})")
    _stamped(present[:1], source)
    try:
        load = fit.characteristic_load(build, corner, models, committed_first=True)
    except (KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"{present[0]} gives no channel load ({error!r})") from error
    if not (isinstance(load, (int, float)) and math.isfinite(load) and load > 0):
        raise CharacterisationError(f"{present[0]} gives a channel load of {load!r} F")
    return present[0]


def check_standing(corner, fresh, build, models=None, kinds=("char", "channels"), source=None):
    """Read and check the records of every cell not run, which the corner's files will take."""
    found = standing(corner, fresh, build, models, kinds)
    paths = [path for kind in found.values() for path in kind.values()]
    if paths:
        _stamped(paths, source)
    read_tables(found.get("char", {}).values())
    read_channels(found.get("channels", {}).values())


def check_inputs(corners, cells, build, models=None, load=None, proven=None, source=None):
    """Read and check every record that a run takes from elsewhere, so that none fails after its ngspice runs.

    These are the records of the cells not run, which the corner's files take, the load cell's tables
    when it is not run, and the committed step proofs of the cells that do not run the proof.
    """
    if models and not Path(models).is_dir():
        raise CharacterisationError(f"there is no models folder {models}")
    source = source or stamp.current()
    for corner in corners:
        check_standing(corner, cells, build, models, source=source)
        if fit.LOAD_CELL not in cells and load is None:
            load_record(corner, build, models, source)
        if models and proven is not None:
            for cell in cells:
                if cell not in proven:
                    fit.committed_proofs(models, cell, corner)


def run_cells(corners, cells, build, jobs, models=None, slew=None, load=None, committed=False, proven=None):
    """One worker process per cell and corner, each with its own libngspice and run folder, in one pool.

    The stamp is taken once, before any worker starts, and every record must still match it when written.
    With committed, each cell's tables are run on its committed grid, without the between-point check.
    The cells in proven (default: all) run the step proof on every arc state.
    """
    source = stamp.current()
    check_inputs(corners, cells, build, models, load, proven, source)
    grids = {(cell, corner.name): committed_grid(cell, corner, models) if committed else None
             for corner in corners for cell in cells}
    work = [(cell, corner, str(build), models, slew, load, source, grids[cell, corner.name],
             proven is None or cell in proven, fit.LOAD_CELL in cells) for cell, corner in plan(cells, corners, models)]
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


def _candidates(kind, corner, cell, build, models):
    folders = ([Path(models)] if models else []) + [Path(build)]
    return [folder / kind / corner.name / f"{cell}.json" for folder in folders]


def standing(corner, fresh, build, models=None, kinds=("char", "channels")):
    """The records of every cell not run: the committed ones in models, else the ones in the build.

    Returns {kind: {cell: path}}. A corner's files hold every cell, so a cell without a record fails,
    and the error names every such cell.
    """
    found, missing = {kind: {} for kind in kinds}, {}
    for cell in arc_rules.CELLS:
        if cell in fresh:
            continue
        for kind in kinds:
            present = [path for path in _candidates(kind, corner, cell, build, models) if path.exists()]
            if present:
                found[kind][cell] = present[0]
            else:
                missing.setdefault(cell, []).append(kind)
    if missing:
        where = f"{models} or {build}" if models else f"{build} (no --models)"
        raise CharacterisationError(
            f"the files of {corner.name} hold every cell, and these cells are not run and have no record in {where}: "
            + ", ".join(f"{cell} ({' and '.join(lacking)})" for cell, lacking in missing.items())
            + ("; run them with --cells" if models else "; run them with --cells or give --models"))
    return found


def records(kind, corner, fresh, build, models=None, source=None):
    """Each cell's record path: the fresh ones from the build, and every other cell's from standing().

    kind is "char" (tables) or "channels". A fresh cell without a record fails, and every record must
    carry the stamp of this checkout (or source).
    """
    found = {}
    for cell in fresh:
        path = Path(build) / kind / corner.name / f"{cell}.json"
        if not path.exists():
            raise CharacterisationError(f"{cell} has no fresh record at {corner.name} ({path} is missing)")
        found[cell] = path
    found |= standing(corner, fresh, build, models, (kind,))[kind]
    paths = [found[cell] for cell in arc_rules.CELLS if cell in found] + \
        [found[cell] for cell in found if cell not in arc_rules.CELLS]
    _stamped(paths, source)
    return paths


def _stamped(paths, source=None):
    try:
        stamp.check(paths, source)
    except stamp.StampError as error:
        raise CharacterisationError(str(error)) from error


def _record(path, kind):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict) or data.get("cell") != Path(path).stem:
        raise CharacterisationError(f"{path} is not a {kind} record of {Path(path).stem}")
    return data


def read_tables(paths):
    """Each tables record, refused as the Liberty writer would refuse it, with the file named."""
    found = []
    for path in paths:
        data = _record(path, "tables")
        try:
            liberty.check(data)
        except ValueError as error:
            raise CharacterisationError(f"{path} is not a tables record the Liberty can take: {error}") from error
        found.append(data)
    return found


def read_channels(paths):
    """Each channel record, with every figure that the channel files state formed once, with the file named."""
    found = []
    for path in paths:
        data = _record(path, "channel")
        try:
            if not isinstance(data["channels"], list):
                raise TypeError("its channels are not a list")
            for entry in data["channels"]:
                fit.misses(entry)
                fit.figures(entry, False)
        except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
            raise CharacterisationError(f"{path} is not a channel record the channel files can take ({error!r})") \
                from error
        found.append(data)
    return found


def write_liberty(corner, cells, build, models=None):
    source = stamp.current()
    text = _library(corner, read_tables(records("char", corner, cells, build, models, source)), source)
    return _write_library(corner, build, text)


def _library(corner, tables, source):
    try:
        return liberty.library_text(tables, f"efidel_{corner.name}", source=source)
    except ValueError as error:
        raise CharacterisationError(f"the Liberty of {corner.name}: {error}") from error


def _write_library(corner, build, text):
    out = Path(build) / "liberty" / f"efidel_{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii")
    return out


@dataclass
class ChannelFiles:
    """A corner's three channel files as formed from every cell's fits, before any is written."""
    corner: str
    head: dict
    released: list
    missed: list
    problems: list
    lines: list  # what the run prints of them


def channel_files(corner, fresh, paths, found, pending, source, tables=None):
    """The released channels, the listed misses, what stops the build, and the lines to print.

    Stops on nothing itself: a miss that signoff/pending does not name, a listed channel that now
    passes and a row whose figure is more than 0.05 from the measured one go into problems. With
    tables (the records of the cells run), each cell's line states its tables' and channels' time.
    """
    try:
        listed = dict(pending_list.rows(pending))
    except pending_list.PendingError as error:
        raise CharacterisationError(str(error)) from error
    entries = [entry for data in found for entry in data["channels"]]
    try:
        released, missed, unlisted, stale, misstated = fit.release(entries, listed)
    except ValueError as error:
        raise CharacterisationError(str(error)) from error
    head = {"generator": "efidel run", "corner": corner.name, "source": source,
            "cells": [data["cell"] for data in found]}
    problems = []
    if unlisted:
        problems.append(f"misses not named in {pending}: "
                        + "; ".join(f"{key} ({UNFIGURED[key.rsplit('/', 1)[1]]})" if figure is None
                                    else f"{key} at {figure:.2f} of the bound" for key, figure in sorted(unlisted.items())))
    if misstated:
        problems.append(f"rows of {pending} whose figure is not the one measured: "
                        + "; ".join(f"{key} states {stated:.2f}, measured {figure:.2f}"
                                    for key, (stated, figure) in sorted(misstated.items())))
    if stale:
        problems.append(f"rows of {pending} whose channel now passes, so the row must go: {', '.join(stale)}")
    return ChannelFiles(corner.name, head, released, missed, problems,
                        _lines(corner, fresh, paths, found, missed, tables))


def _miss_line(entry):
    found = "; ".join(UNFIGURED[key.rsplit('/', 1)[1]] if figure is None else
                      f"{key.split(':')[0]}"
                      + (f" {key.rsplit('/', 1)[1]}" if key.startswith("pulse:") or key.endswith("/first-edge") else "")
                      + f" {figure:.2f} times the bound"
                      for key, figure in fit.misses(entry).items())
    return f"miss {entry['name']}: {found}, left out of the released file"


def _lines(corner, fresh, paths, found, missed, tables):
    """A line per cell run with its own misses, and one line for every other cell's records together."""
    missed = {entry["name"] for entry in missed}
    lines, others, folders = [], {"released": 0, "missed": 0, "cells": 0}, set()
    for path, data in zip(paths, found):
        count = sum(entry["name"] in missed for entry in data["channels"])
        if data["cell"] not in fresh:
            others["cells"] += 1
            others["released"] += len(data["channels"]) - count
            others["missed"] += count
            folders.add(str(Path(path).parents[2]))
            continue
        times = ""
        if tables is not None:
            try:
                seconds = tables[data["cell"]]["performance"]["seconds"]
                channels = data["performance"]["measure_seconds"] + data["performance"]["fit_seconds"]
                times = f"tables {seconds:.0f} s, channels {channels:.0f} s, "
            except (KeyError, TypeError) as error:
                raise CharacterisationError(f"the records of {data['cell']} at {corner.name} state no time "
                                            f"({error!r})") from error
        lines.append(f"{data['cell']} {corner.name}: {times}{len(data['channels']) - count} released, {count} missed")
        lines += [_miss_line(entry) for entry in data["channels"] if entry["name"] in missed]
    if others["cells"]:
        lines.append(f"{corner.name}: {others['cells']} cells not run, from {', '.join(sorted(folders))}: "
                     f"{others['released']} released, {others['missed']} missed")
    return lines


def _write_channel_files(build, files):
    folder = Path(build) / "channels"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{files.corner}.json").write_text(json.dumps(files.head | {"channels": files.released}, indent=1) + "\n")
    marked = files.head | {"note": "listed misses: never released, read only by circuit runs and re-measurement",
                           "channels": files.missed}
    (folder / f"{files.corner}.missed.json").write_text(json.dumps(marked, indent=1) + "\n")
    summary = files.head | {"note": "figures of the two channel files, measured ones to 0.01 and fitted ones to 0.1, "
                                    "which [[rebuilt]] compares",
                            "channels": sorted([fit.figures(entry, True) for entry in files.released]
                                               + [fit.figures(entry, False) for entry in files.missed],
                                               key=lambda x: x["name"])}
    (folder / f"{files.corner}.figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    for line in files.lines:
        print(line)
    if files.problems:
        raise CharacterisationError(". ".join(files.problems))
    return folder / f"{files.corner}.json"


def write_channels(corner, cells, build, pending, models=None):
    """The released channel file, the listed misses and the figures of both, from every cell's fits.

    Every record is read and checked before a file is written. Stops, once the files are written, on
    the problems that channel_files() lists.
    """
    source = stamp.current()
    paths = records("channels", corner, cells, build, models, source)
    return _write_channel_files(build, channel_files(corner, cells, paths, read_channels(paths), pending, source))


def write_corner(corner, cells, build, pending, models=None, timed=False):
    """The corner's Liberty and channel files from every cell's records, all read and checked before any is written.

    With timed, each cell run gets a line with its tables' and channels' time. Returns the Liberty and the
    released channel file.
    """
    source = stamp.current()
    tables = read_tables(records("char", corner, cells, build, models, source))
    text = _library(corner, tables, source)
    paths = records("channels", corner, cells, build, models, source)
    run = {data["cell"]: data for data in tables if data["cell"] in cells} if timed else None
    files = channel_files(corner, cells, paths, read_channels(paths), pending, source, run)
    library = _write_library(corner, build, text)
    return library, _write_channel_files(build, files)


def keep(corner, build, models, run_words):
    """Copy a whole corner's fresh records and files into the committed models, with the run that made them
    and the hash of every file copied."""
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
    hashes = {}
    for source, target in copies.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(source.read_bytes())
        hashes[target.relative_to(models).as_posix()] = stamp.digest(target)
    run = {"generator": "efidel keep", "corner": corner.name, "source": current, "run": run_words,
           "kept": time.strftime("%Y-%m-%d"), "machine": f"{platform.machine()}, {os.cpu_count()} cores",
           "files": sorted(hashes), "hashes": dict(sorted(hashes.items())), "performance": performance}
    out = models / f"{corner.name}.run.json"
    out.write_text(json.dumps(run, indent=1) + "\n")
    return out
