# Efidel

Efidel characterises IHP sg13g2 standard cells in ngspice and writes what it measures as NLDM Liberty. Its purpose is a delay calculator that follows every transition through involution channels, so that a short pulse at a reduced supply can be seen to die or get through. This release holds the backbone (libngspice through ctypes, one testbench per cell for the tables and the pulse trains, NLDM tables measured from each input state's operating point) for all six cells at both corners, the kit's nominal typ_1p20V_25C and the sensor front end's typ_0p90V_25C, and three involution channel instances fitted from pulse trains (exp, Hill and a free involution curve) for each of their 20 arc states at each corner, with each arc state's involution floor. Sign-off's arcs check passes for the six cells at both corners, and its reference check at the nominal corner (`reports/nldm_typ_1p20V_25C.md`, `reports/nldm_typ_0p90V_25C.md`). The kit ships no tables at 0.90 V, so the reference check has nothing to compare there, as sign-off's note says.

No channel is released yet. Each of the 120 channels misses, and each miss stands in `signoff/pending` with its figure (`reports/channels_typ_1p20V_25C.md`, `reports/channels_typ_0p90V_25C.md`, and both corners side by side in `reports/corners.md`). At 1.2 V the free channel meets the unseen-point bound on sg13g2_inv_2, sg13g2_buf_8 and two states of sg13g2_a21oi_1 B1, but 15 of the 20 arc states move the first output edge of short pulses by more than the bound (16 at 0.90 V), which no single-history channel can follow, and 12 have floors above 1 (up to 8.5 on sg13g2_xor2_1 A with B low), so no involution channel can meet the bound on all of their samples. At 0.90 V every instance fits worse (the free channel's median unseen ratio goes from 1.42 to 2.78), and 9 arc states have floors above 1. The circuits and the delay calculator are listed as open too.

## Commands

Set up (Debian, as root) and run the main job, which characterises all six cells at both corners:

    bash .ci/setup && .venv/bin/efidel run --corner typ_1p20V_25C typ_0p90V_25C

Run the tests:

    .venv/bin/python -m pytest -q

`efidel run` gives each cell at each corner one worker process, all in one pool, which loads the cell's testbench once, measures its NLDM tables and then the pulse samples of every arc state, and fits every channel instance to them. It writes `build/char/CORNER/CELL.json` (the measured tables), `build/channels/CORNER/CELL.json` (the pulse samples and fits), one run folder per cell under `build/runs/`, holding the deck as loaded and the ngspice log, and then each corner's files: `build/liberty/efidel_CORNER.lib`, the released channel file `build/channels/CORNER.json`, the listed misses in `build/channels/CORNER.missed.json` and the figures of both in `build/channels/CORNER.figures.json`. It stops with an error when a channel misses without a row in `signoff/pending`, when a listed channel now passes, and when a row's figure is more than 0.05 from the measured one. With `--cells` and `--models models`, the cells not run come from the committed records, which is how CI builds the library.

| command | what it does |
|---|---|
| `efidel keep --corner C --run WORDS` | copies a whole corner from `build/` into `models/` with the run that made it |
| `efidel stamps` | fails when a committed file was made by other sources, another kit or another ngspice than these |
| `efidel liberty --corner C` | writes the Liberty and channel files again from the records, for example after a change of `signoff/pending` |
| `efidel fit --corner C --refit` | fits the channels again to the samples of the last measurement, without ngspice |
| `efidel map --liberty LIB` | maps `designs/small.v` onto a library with Yosys, refusing any warning |
| `efidel report --corner C` | writes the tables' report (or with `--channels` the channels' report) of a build or, with `--build models`, of the committed run |
| `efidel report --corners C1 C2` | writes both corners' tables and channels side by side |
| `efidel corners`, `efidel pending` | list the corners and the open items |
| `.venv/bin/python -m benches.playback channels` (or `pulses`) | the sign-off benches, which `signoff run` starts at every corner with a library |
| `.venv/bin/python -m benches.rows --corner C --missed F --played DIR` | writes the corner's `channel:` and `pulse:` rows from the fit and the benches' results |
| `.venv/bin/python -m benches.report --corner C --played DIR --run WORDS --out F` | writes the playback report of a sign-off run |

All six cells at both corners take about 33 minutes on 8 cores, far longer than CI may, so the committed files under `models/` come from such a run (`models/README.md`). `.ci/run` runs the tests, checks the stamps of the committed files, re-measures sg13g2_inv_2, sg13g2_xor2_1 and sg13g2_a21oi_1 at both corners on their committed grids, writes each corner's library from them and the committed records of the other three cells, maps the small design onto both libraries, and signs off. The method is described in `doc/method.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this repository. `signoff run signoff/efidel.toml` re-simulates the written Liberty against the kit's transistor netlists, compares it with the kit's own tables, and checks that OpenSTA and Yosys read it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is named in `signoff/pending`. CI prints that list with `efidel pending`, which fails when a row would hold an accuracy check open (the kit median, the arcs, the unseen points or the timed paths), since those must pass.

The channel files are played back by two benches of ours (`benches/playback.py`), which sign-off runs at both corners: `channels` judges every channel at widths the fit never used, and `pulses` its smallest pulse. A released channel must come within the bound, and a listed one within the figure that its row states. Both fail unless every channel that the locked cells call for is released or listed. The planted fault `tests/faults/a21oi_edge_swap.patch`, which swaps the two delay functions of sg13g2_a21oi_1 B1 where the channel files are written, must be caught by the channels bench. The benches' figures are in `reports/playback_typ_1p20V_25C.md` and `reports/playback_typ_0p90V_25C.md`, and the time they take in `reports/ci_budget.md`. Signoff 1.6c drops its check that every locked corner has a library once the configuration holds these benches' rows, so `python3 -m benches.corners` checks in CI that both corners keep their libraries.

`signoff/efidel.limits.toml` is a locked copy of the specification's kit, corners and cells, and must not be edited here.

## Corners

| name | process | supply | temperature | where it comes from |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | `nom_voltage` and `nom_temperature` of the kit's typical Liberty header, read at run time |
| typ_0p90V_25C | tt | 0.90 V | 25 C | the sensor front end's reduced logic supply, 75% of nominal |

The slew index ends at 2.5 ns at the nominal corner and at 6 ns at 0.90 V, where the slowest transition (sg13g2_nand3_1 falling into its 300 fF) takes 5.31 ns. Both corners use the kit's `max_capacitance`. The kit ships no Liberty at 0.90 V, so sign-off's reference check compares nothing there and says so in a note, which the tables' report quotes.

The header states `nom_process : 1`, which names no model section, so the process is tt because the file is the kit's typical library. The reader refuses any other `nom_process`, and any threshold other than 50% delay, 20 to 80% slew and a derate of 1.

## Why ctypes and not InSpice

We drive libngspice through `ctypes` (`efidel/ngspice.py`). The shared-library interface needs five C calls, and ctypes comes with Python, so there is nothing to build or pin. InSpice wraps the same library but adds its own netlist objects and a waveform layer that we don't use. More importantly, it hides the text that ngspice prints, and we need every line of it to turn a failed or non-converged run into an error that names the cell, arc, point and log.

## Requirements

Python 3.11 with numpy, scipy and mpmath, pytest for the tests, ngspice 45 with libngspice, OpenSTA and Yosys on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT`. `.ci/setup` checks that the tools and the kit are there, creates `.venv` and installs the Python packages from PyPI. No Debian package is used.
