# Efidel

Efidel characterises IHP sg13g2 standard cells in ngspice and writes what it measures as NLDM Liberty. Its purpose is a delay calculator that follows every transition through involution channels, so that a short pulse at a reduced supply can be seen to die or get through. This release holds the backbone (libngspice through ctypes, the kit's corner and thresholds, NLDM tables) and three involution channel instances fitted from pulse trains (exp, Hill and a free involution curve), with each arc's involution floor, for sg13g2_inv_2 and sg13g2_nand3_1 at the nominal corner. No channel is released yet, and each miss stands in `signoff/pending` with its figure (see `reports/channels_typ_1p20V_25C.md`). The free channel of sg13g2_inv_2 A follows the pulse widths within a third of the bound, but the cell's first output edge of its shortest pulses comes 4.7 ps after the steady delay, 2.3 times the bound, and no single-history channel can move it. The stacked arcs of sg13g2_nand3_1 have floors of 1.72 to 3.22 times the bound, so no involution channel can meet the bound on all of their samples. The other cells, the low-supply corner, the circuits and the benches are listed as open there too.

## Commands

Set up (Debian, as root) and run the main job:

    bash .ci/setup && .venv/bin/efidel run --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1 && .venv/bin/efidel fit --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1

Run the tests:

    .venv/bin/python -m pytest -q

The main job writes `build/char/CORNER/CELL.json` (the measured tables), `build/liberty/efidel_CORNER.lib`, the channels of each cell under `build/channels/CORNER/`, and one run folder per cell and testbench under `build/runs/`, holding the deck as loaded and the ngspice log. `efidel fit` measures the pulse samples of every arc state, fits every instance to them, and writes the released channel file `build/channels/CORNER.json`, the listed misses in `build/channels/CORNER.missed.json` and the figures of both in `build/channels/CORNER.figures.json`. It stops with an error when a channel misses without a row in `signoff/pending`, when a listed channel now passes, and when a row's figure is more than 0.05 from the measured one. `efidel fit --refit` fits again to the samples of the last measurement without running ngspice. `efidel corners` lists the corners. `.ci/run` does all of the above and then signs off. The method is described in `doc/method.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this repository. `signoff run signoff/efidel.toml` re-simulates the written Liberty against the kit's transistor netlists, compares it with the kit's own tables, and checks that OpenSTA and Yosys read it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is named in `signoff/pending`. CI prints that list with `efidel pending`, which fails when a row would hold an accuracy check open (the kit median, the arcs, the unseen points or the timed paths), since those must pass. `signoff/efidel.limits.toml` is a locked copy of the specification's kit, corners and cells, and must not be edited here.

## Corners

| name | process | supply | temperature | where it comes from |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | `nom_voltage` and `nom_temperature` of the kit's typical Liberty header, read at run time |
| typ_0p90V_25C | tt | 0.90 V | 25 C | the sensor front end's reduced logic supply, 75% of nominal |

The header states `nom_process : 1`, which names no model section, so the process is tt because the file is the kit's typical library. The reader refuses any other `nom_process`, and any threshold other than 50% delay, 20 to 80% slew and a derate of 1.

## Why ctypes and not InSpice

We drive libngspice through `ctypes` (`efidel/ngspice.py`). The shared-library interface needs five C calls, and ctypes comes with Python, so there is nothing to build or pin. InSpice wraps the same library but adds its own netlist objects and a waveform layer that we don't use. More importantly, it hides the text that ngspice prints, and we need every line of it to turn a failed or non-converged run into an error that names the cell, arc, point and log.

## Requirements

Python 3.11 with numpy, scipy and mpmath, pytest for the tests, ngspice 45 with libngspice, OpenSTA and Yosys on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT`. `.ci/setup` checks that the tools and the kit are there, creates `.venv` and installs the Python packages from PyPI. No Debian package is used.
