"""Every locked corner has a library in the sign-off configuration, or a brief:library-CORNER row says why not.

    python3 -m benches.corners [--config signoff/efidel.toml] [--limits signoff/efidel.limits.toml]
                               [--pending signoff/pending]

It stands in for signoff's liberty item CORNER/present, which signoff 1.6c drops once the configuration
holds [[spec]] rows (the tool: row efidel:liberty:typ_0p90V_25C/present). A corner without a lib and without a row fails,
and so does a row for a corner that has a lib, so that the row goes when the library comes.
"""

import argparse
import sys
import tomllib
from pathlib import Path

from efidel import pending as pending_list

ROW = "brief:library-"


class CornerError(ValueError):
    """A configuration, limits file or pending list that cannot be read."""


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read {path}: {error}") from error


def problems(config, limits, pending):
    """What is wrong between the locked corners, the configuration's libs and the rows; empty when they agree."""
    try:
        locked = [corner["name"] for corner in _toml(limits)["corner"]]
        given = {corner["name"]: corner.get("lib") for corner in _toml(config).get("corner", [])}
        rows = {key[len(ROW):]: reason for key, reason in pending_list.rows(pending) if key.startswith(ROW)}
    except (KeyError, TypeError) as error:
        raise CornerError(f"a corner without a name in {limits} or {config}: {error}") from error
    except pending_list.PendingError as error:
        raise CornerError(str(error)) from error
    if not locked:
        raise CornerError(f"{limits} locks no corner")
    found = []
    for name in locked:
        if given.get(name) and name in rows:
            found.append(f"{name} has a lib, so the row {ROW}{name} must go")
        elif not given.get(name) and name not in rows:
            found.append(f"{name} has no lib in {config} and no row {ROW}{name} in {pending}")
    found += [f"the row {ROW}{name} names no locked corner" for name in sorted(set(rows) - set(locked))]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.corners", description=__doc__.split("\n\n")[0])
    parser.add_argument("--config", default="signoff/efidel.toml")
    parser.add_argument("--limits", default="signoff/efidel.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(argv)
    try:
        found = problems(options.config, options.limits, options.pending)
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    for problem in found:
        print(f"corners: {problem}", file=sys.stderr)
    if found:
        return 1
    print("corners: every locked corner has a lib or a brief:library row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
