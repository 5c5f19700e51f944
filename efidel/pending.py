"""Reading the pending list, and refusing an accuracy check on it."""

import re
from pathlib import Path

# sign-off's rows are NAME:CHECK:ITEM, NAME being the configuration's (or NAME-VARIANT)
NAME = "efidel"

# checks whose figures are accuracy gates: they must pass, never stand open
ACCURACY_CHECKS = ("reference", "arcs")
ACCURACY_SPECS = ("channels", "pulses", "paths")  # the benches, whose rows are named BENCH or BENCH_FIGURE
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


def _accuracy_item(key):
    name, _, rest = key.partition(":")
    if name == "brief":
        return rest in ACCURACY_BRIEFS
    if name != NAME and not name.startswith(NAME + "-"):
        return False
    check, _, item = rest.partition(":")
    if check in ACCURACY_CHECKS:
        return True
    row = item.split(":")[0]
    return check == "spec" and any(row == bench or row.startswith(bench + "_") for bench in ACCURACY_SPECS)


def is_accuracy(key):
    """Whether a row would hold open an accuracy gate; a row with * does when it covers one."""
    if "*" not in key:
        return _accuracy_item(key)
    examples = [f"brief:{brief}" for brief in ACCURACY_BRIEFS]
    for name in (NAME, NAME + "-x"):
        examples += [f"{name}:{check}{item}" for check in ACCURACY_CHECKS for item in ("", ":x")]
        examples += [f"{name}:spec:{bench}{row}" for bench in ACCURACY_SPECS for row in ("", "_x", ":x")]
    pattern = re.compile(".*".join(re.escape(part) for part in key.split("*")))
    return any(pattern.fullmatch(example) for example in examples)


def check(path):
    """The rows of the list, refusing any that holds an accuracy gate open."""
    found = rows(path)
    offending = [key for key, _ in found if is_accuracy(key)]
    if offending:
        raise PendingError(f"{path} holds accuracy checks, which must pass instead: {', '.join(offending)}")
    return found
