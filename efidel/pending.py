"""Reading the pending list, and refusing an accuracy check on it."""

import re
from pathlib import Path

# checks whose figures are accuracy gates: they must pass, never stand open
ACCURACY_CHECKS = ("reference", "arcs", "spec:channels", "spec:pulses", "spec:paths")
ACCURACY_BRIEFS = ("kit-median", "unseen-points", "timed-paths")


class PendingError(ValueError):
    """A pending list that cannot be read, or that holds what it must not."""


def rows(path):
    """(key, reason) of each row; a missing list, or a row without a reason, is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"cannot read the pending list {path}: {error}") from error
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not re.fullmatch(r"[\w.*+-]+:\S+", parts[0]):
            raise PendingError(f"{path} line {number} is not a key and a reason: {line.strip()!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def is_accuracy(key):
    """Whether a row would hold open an accuracy gate."""
    name, _, rest = key.partition(":")
    if name == "brief":
        return rest in ACCURACY_BRIEFS
    return any(rest == check or rest.startswith(check + ":") for check in ACCURACY_CHECKS)


def check(path):
    """The rows of the list, refusing any that holds an accuracy gate open."""
    found = rows(path)
    offending = [key for key, _ in found if is_accuracy(key)]
    if offending:
        raise PendingError(f"{path} holds accuracy checks, which must pass instead: {', '.join(offending)}")
    return found
