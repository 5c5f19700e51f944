"""A small design mapped by Yosys onto a written library, with no warning allowed.

ABC's library mappers need a two-input AND or NAND among the cells, which the six cells lack, so ABC
maps onto Yosys's own NAND, AOI3, XOR and MUX gates and a techmap puts the library's cells in their place.
"""

import json
import re
import subprocess
from pathlib import Path

DESIGNS = Path(__file__).parent.parent / "designs"

# Yosys's own ABC script without scorr and dretime, which warn on a network without flip-flops
ABC = "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"

SCRIPT = """read_liberty -lib {liberty}
read_verilog {design}
synth -top {top} -flatten -noabc
abc -g NAND,AOI3,XOR,MUX -script {abc}
opt_clean
techmap -map {cells}
opt_clean
hierarchy -check -top {top}
tee -q -o {folder}/stat.json stat -json -liberty {liberty}
"""


class SynthError(RuntimeError):
    """A mapping that failed, warned, or left a cell that the library does not hold."""


def map_design(liberty, folder, design=DESIGNS / "small.v", top="small", cells=DESIGNS / "cells_map.v"):
    """Cell counts of the mapped design; a warning, an error or an unmapped cell fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (liberty, design, cells):
        if not Path(path).is_file():
            raise SynthError(f"{path} is missing")
    script = folder / "map.ys"
    script.write_text(SCRIPT.format(folder=folder, design=Path(design).resolve(), top=top, abc=ABC,
                                    cells=Path(cells).resolve(), liberty=Path(liberty).resolve()))
    log = folder / "yosys.log"
    stat = folder / "stat.json"
    stat.unlink(missing_ok=True)
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                              check=False)
    except OSError as error:
        raise SynthError(f"cannot run yosys: {error}") from error
    text = log.read_text() if log.exists() else ""
    warnings = [line.strip() for line in text.splitlines() if re.search(r"\bwarning\b", line, re.I)]
    if done.returncode != 0:
        raise SynthError(f"yosys failed ({done.returncode}): {(done.stderr or text).strip()[-500:]}; log {log}")
    if warnings:
        raise SynthError(f"yosys warned: {'; '.join(warnings[:5])}; log {log}")
    try:
        modules = json.loads(stat.read_text())["modules"]
        counts = modules[f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SynthError(f"cannot read the cell counts of {top} from {stat}: {error}") from error
    unmapped = sorted(cell for cell in counts if cell.startswith("$"))
    if unmapped:
        raise SynthError(f"{top} keeps cells that the library does not hold: {', '.join(unmapped)}")
    return dict(sorted(counts.items()))
