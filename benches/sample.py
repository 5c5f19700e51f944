"""The cells that CI measures again at each corner, read from .ci/sample.

    python3 -m benches.sample [--list .ci/sample]     # prints "CORNER CELL ..." per line for .ci/run
"""

import argparse
import sys
from pathlib import Path

from efidel import arcs, corners, fit

SAMPLE = ".ci/sample"
PROOF_CELL = fit.LOAD_CELL


class SampleError(ValueError):
    """A sample list that cannot be read or names what does not exist."""


def read(path=SAMPLE):
    """{corner: [cells]} in the list's order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from error
    known = {corner.name for corner in corners.all_corners()}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        corner, cells = words[0], words[1:]
        where = f"{path}:{number}"
        if corner not in known:
            raise SampleError(f"{where}: unknown corner {corner}; the corners are {', '.join(sorted(known))}")
        if corner in found:
            raise SampleError(f"{where}: {corner} is listed twice")
        unknown = [cell for cell in cells if cell not in arcs.CELLS]
        if unknown:
            raise SampleError(f"{where}: unknown cells {', '.join(unknown)}; the cells are {', '.join(arcs.CELLS)}")
        if len(set(cells)) != len(cells):
            raise SampleError(f"{where}: a cell is listed twice")
        if PROOF_CELL not in cells:
            raise SampleError(f"{where}: {corner} needs {PROOF_CELL}, which runs the step proof there")
        found[corner] = cells
    if not found:
        raise SampleError(f"{path} lists no corner")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.sample", description=__doc__.split("\n\n")[0])
    parser.add_argument("--list", default=SAMPLE)
    options = parser.parse_args(argv)
    try:
        sample = read(options.list)
    except SampleError as error:
        print(f"sample: {error}", file=sys.stderr)
        return 1
    for corner, cells in sample.items():
        print(corner, *cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
