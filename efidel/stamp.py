"""The hash of the method's sources that every written record carries, and its check."""

import functools
import hashlib
import json
import re
import subprocess
from pathlib import Path, PurePosixPath

from .kit import open_kit

PACKAGE = Path(__file__).parent
SUFFIXES = (".py", ".sp", ".tcl")
FORM = re.compile(r"[0-9a-f]{64}")
LIBERTY = re.compile(r"source hash ([0-9a-f]+)")
COMMITTED = (".json", ".lib")
RUN = ".run.json"


class StampError(ValueError):
    """A committed file made by other sources than the ones checked out, or without a readable stamp."""


def source_hash(root=PACKAGE):
    """sha256 over the package's modules and deck templates, by path and content, not the commit."""
    digest = hashlib.sha256()
    files = sorted(path for path in Path(root).rglob("*") if path.suffix in SUFFIXES and path.is_file()
                   and "__pycache__" not in path.parts)
    if not files:
        raise StampError(f"no sources under {root}")
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def kit_hash(kit=None):
    """sha256 over the kit's device models, OSDI files, cell netlist, LEF and typical Liberty."""
    kit = kit or open_kit()
    files = [path for folder in (kit.models, kit.root / "libs.tech" / "ngspice" / "osdi")
             for path in sorted(Path(folder).rglob("*")) if path.is_file()]
    files += [kit.netlist, kit.lef, kit.typical_liberty]
    digest = hashlib.sha256()
    for path in files:
        try:
            digest.update(Path(path).relative_to(kit.root).as_posix().encode() + b"\0")
            digest.update(Path(path).read_bytes() + b"\0")
        except (OSError, ValueError) as error:
            raise StampError(f"cannot hash the kit file {path}: {error}") from error
    return digest.hexdigest()


@functools.lru_cache(maxsize=1)
def simulator():
    """The ngspice release on PATH, as its version banner states it."""
    try:
        banner = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False).stdout
    except OSError as error:
        raise StampError(f"cannot run ngspice --version: {error}") from error
    found = re.search(r"ngspice-\S+", banner)
    if not found:
        raise StampError(f"ngspice --version names no release: {banner.strip()[:200]!r}")
    return found.group(0)


def current():
    """The stamp of this checkout: the package's sources, the kit's files and the ngspice release."""
    return hashlib.sha256(f"{source_hash()} {kit_hash()} {simulator()}".encode()).hexdigest()


def unchanged(expected, what):
    """Fail when the sources, the kit or ngspice changed since a run took its stamp."""
    found = current()
    if found != expected:
        raise StampError(f"{what}: the sources, the kit or ngspice changed during the run "
                         f"({expected[:12]} when it began, {found[:12]} now)")
    return expected


def stamp_of(path):
    """The stamp of a record (its 'source' field) or of a Liberty file (its header comment)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StampError(f"cannot read {path}: {error}") from error
    if path.suffix == ".lib":
        found = LIBERTY.search(text.split("\n", 1)[0])
        value = found.group(1) if found else None
    else:
        try:
            value = json.loads(text).get("source")
        except (ValueError, AttributeError) as error:
            raise StampError(f"{path} is not a JSON record: {error}") from error
    if value is None:
        raise StampError(f"{path} carries no source hash")
    if not isinstance(value, str) or not FORM.fullmatch(value):
        raise StampError(f"{path} carries a garbled source hash {value!r}")
    return value


def check(paths, expected=None):
    """Every file must carry the stamp of this checkout; returns how many were checked."""
    expected = expected or current()
    paths = list(paths)
    if not paths:
        raise StampError("no committed files to check")
    stale = [str(path) for path in paths if stamp_of(path) != expected]
    if stale:
        raise StampError(f"made by other sources than these ({expected[:12]}), so the method changed without new "
                         f"committed files: {', '.join(stale)}")
    return len(paths)


def digest(path):
    """sha256 of a file's bytes."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise StampError(f"cannot hash {path}: {error}") from error


def contents(models):
    """Problems of the committed files against the hashes that their corners' run files recorded."""
    models = Path(models)
    problems = []
    owners = {}
    runs = sorted(models.glob(f"*{RUN}"))
    if not runs:
        problems.append(f"no run files in {models}")

    for run in runs:
        try:
            data = json.loads(run.read_text())
        except (OSError, ValueError) as error:
            problems.append(f"{run} is not a readable run file: {error}")
            continue
        hashes = data.get("hashes") if isinstance(data, dict) else None
        if not isinstance(hashes, dict) or not hashes:
            problems.append(f"{run} records no hashes of its files, so it must be kept again")
            # its files are not reported once more as unlisted
            files = data.get("files") if isinstance(data, dict) else None
            for name in files if isinstance(files, list) else []:
                owners.setdefault(PurePosixPath(str(name)).as_posix(), []).append(run.name)
            continue
        files = data.get("files")
        if files is not None and (not isinstance(files, list) or sorted(map(str, files)) != sorted(hashes)):
            problems.append(f"{run} names other files in 'files' than in 'hashes'")

        for name, value in sorted(hashes.items()):
            relative = PurePosixPath(name)
            if (relative.is_absolute() or ".." in relative.parts or relative.suffix not in COMMITTED
                    or (len(relative.parts) == 1 and name.endswith(RUN))):
                problems.append(f"{run} lists {name!r}, which is not a committed record under {models}")
                continue
            owners.setdefault(relative.as_posix(), []).append(run.name)
            path = models / relative
            if not isinstance(value, str) or not FORM.fullmatch(value):
                problems.append(f"{run} records a garbled hash for {path}: {value!r}")
            elif not path.is_file():
                problems.append(f"{path} is missing, though {run} lists it")
            else:
                found = digest(path)
                if found != value:
                    problems.append(f"{path} was changed after it was kept ({found[:12]} now, {value[:12]} in {run})")

    # every committed file in exactly one run file
    for path in sorted(models.rglob("*")):
        if path.suffix not in COMMITTED or not path.is_file() or (path.parent == models and path.name.endswith(RUN)):
            continue
        names = owners.get(path.relative_to(models).as_posix(), [])
        if not names:
            problems.append(f"{path} is listed by no run file")
        elif len(names) > 1:
            problems.append(f"{path} is listed by more than one run file ({', '.join(names)})")
    return problems


def check_models(models):
    """The stamp of every committed file and the hash that its run file recorded; returns how many were checked."""
    models = Path(models)
    paths = [path for path in sorted(models.rglob("*")) if path.suffix in COMMITTED and path.is_file()]
    problems = []
    try:
        check(paths)
    except StampError as error:
        problems.append(str(error))
    problems += contents(models)
    if problems:
        raise StampError(f"the committed files in {models} fail their stamps or run files:\n  "
                         + "\n  ".join(problems))
    return len(paths)
