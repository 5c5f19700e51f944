# Efidel

Efidel characterises IHP sg13g2 standard cells in ngspice and writes what it measures as NLDM Liberty. It fits involution channels (exp, Hill and a free involution curve) to pulses through each arc, so that a delay calculator can follow every transition and show whether a short pulse dies or gets through at a reduced supply, where OpenSTA cannot tell. The cells are sg13g2_inv_2, nand3_1, a21oi_1, xor2_1, mux2_1 and buf_8, at the kit's nominal corner typ_1p20V_25C and at the sensor front end's typ_0p90V_25C.

## Commands

Set up (Debian, as root), then measure one cell at the nominal corner. That takes under half a minute on one core (24 s here, beside a CI run on two other cores), and writes the corner's files from the fresh record and the committed records of the other five cells:

    bash .ci/setup
    .venv/bin/efidel run --corner typ_1p20V_25C --cells sg13g2_inv_2

It prints a line for the cell it ran, its misses, one line for the cells that came from `models/`, and the files it wrote:

    sg13g2_inv_2 typ_1p20V_25C: tables 13 s, channels 10 s, 1 released, 2 missed
    miss exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: channel 4.37 times the bound; pulse high 2.70 times the bound; ...
    miss hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: channel 8.21 times the bound; channel first-edge 2.65 times ...
    typ_1p20V_25C: 5 cells not run, from models: 2 released, 55 missed
    wrote build/liberty/efidel_typ_1p20V_25C.lib
    wrote build/channels/typ_1p20V_25C.json

Run the tests:

    .venv/bin/python -m pytest -q

The main job characterises all six cells at both corners, which took 13 min 10 s on 8 cores in the committed run, its longest job (sg13g2_mux2_1 at typ_0p90V_25C) 13 min 5 s of it on one core (`models/CORNER.run.json`):

    .venv/bin/efidel run --corner typ_1p20V_25C typ_0p90V_25C

`efidel run` gives each cell at each corner one worker process, all in one pool, which loads the cell's testbench once, measures its NLDM tables and then the pulse samples of every arc state, each pulse in a transient of its own from the operating point, proves their time step against a 0.2 ps run, and fits every channel instance and its pulse shift to them. It writes `build/char/CORNER/CELL.json` (the measured tables), `build/channels/CORNER/CELL.json` (the edge times of every pulse, the step proof and the fits), one run folder per cell under `build/runs/`, holding the deck as loaded and the ngspice log, and then each corner's files: `build/liberty/efidel_CORNER.lib`, the released channel file `build/channels/CORNER.json`, the listed misses in `build/channels/CORNER.missed.json` and the figures of both in `build/channels/CORNER.figures.json`. It stops with an error when a channel misses without a row in `signoff/pending`, when a listed channel now passes, and when a row's figure is more than 0.05 from the measured one. A corner's files always hold all six cells: with `--cells`, the cells not run come from the committed records in `--models` (by default `models`), or else from the build, which is how CI builds the library, and a cell found in neither stops the command before any ngspice run. `--proof-cells` names the cells whose arc states run the step proof (every cell run, by default).

| command | what it does |
|---|---|
| `efidel keep --corner C --run WORDS` | copies a whole corner from `build/` into `models/` with the run that made it |
| `efidel stamps` | fails when a committed file was made by other sources, another kit or another ngspice than these, or differs from the hash that `efidel keep` recorded |
| `efidel liberty --corner C` | writes the Liberty and channel files again from the records, for example after a change of `signoff/pending` |
| `efidel fit --corner C --refit` | fits the channels again to the samples of the last measurement, without ngspice |
| `efidel map --liberty LIB` | maps `designs/small.v` onto a library with Yosys, refusing any warning |
| `efidel report --corner C` | writes the tables' report (or with `--channels` the channels' report) of a build or, with `--build models`, of the committed run |
| `efidel report --corners C1 C2` | writes both corners' tables and channels side by side |
| `efidel corners`, `efidel pending` | list the corners and the open items |
| `.venv/bin/python -m benches.playback channels` (or `pulses`) | the sign-off benches, which run only under `signoff run`, since they take the corner, model header and netlist from it |
| `.venv/bin/python -m benches.rows --corner C --missed F --played DIR` | writes the corner's `channel:` and `pulse:` rows from the fit and the benches' results |
| `.venv/bin/python -m benches.report --corner C --played DIR --run WORDS --out F` | writes the playback report of a sign-off run |

The main job takes far longer than CI may, so the committed files under `models/` come from such a run (`models/README.md`). `.ci/run` checks the stamps and hashes of the committed files, re-measures the sample in `.ci/sample` (sg13g2_inv_2 at both corners, sg13g2_a21oi_1 at typ_1p20V_25C and sg13g2_xor2_1 at typ_0p90V_25C) on the committed grids while the tests run beside it, writes each corner's library from those records and the committed records of the other cells, maps the small design onto both libraries, and signs off. The method is described in `doc/method.rst`.

## Figures

The tables of all six cells at both corners pass sign-off's arcs check, and its reference check at the nominal corner (`reports/nldm_typ_1p20V_25C.md`, `reports/nldm_typ_0p90V_25C.md`). The kit ships no tables at 0.90 V, so the reference check has nothing to compare there, as sign-off's note says.

Three of the 120 channel instances are released, all free channels at typ_1p20V_25C: sg13g2_inv_2 A (unseen points 0.41 of the bound), sg13g2_a21oi_1 B1 with A1 and A2 low (0.59) and sg13g2_buf_8 A (0.82) (`models/channels/typ_1p20V_25C.json`). Each plays both output edges of pulses the fit never saw within the bound, after moving each output pulse by its pulse shift `e(p)`, and its smallest pulse too. The unseen widths reach into the interval between the smallest pulse and the first fitted width above it, where the error is largest. The fit and the benches load every channel with a capacitor of 13.39 fF at typ_1p20V_25C (12.90 fF at typ_0p90V_25C), twice the Liberty capacitance of an sg13g2_inv_2 input. The channels hold at that capacitor. Behind two real sg13g2_inv_2 inputs, which load a driver less, the released channels fail the bound. No channel is released at typ_0p90V_25C. The other 117 channels miss and stand in `signoff/pending` with their figures (`reports/channels_typ_1p20V_25C.md`, `reports/channels_typ_0p90V_25C.md`, and both corners side by side in `reports/corners.md`). On the samples of 17 arc states at typ_1p20V_25C and 15 at typ_0p90V_25C the involution floor lies above 1 (up to 12.31 on sg13g2_xor2_1 A with B low at typ_0p90V_25C), so no single involution channel can meet the bound there. Every fit of the committed run converged well inside its evaluation limit, and no figure of the channel files moved when every sample moved by one part in 1e15 either way. One row's leading figure lies on a rounding edge under that move, and its test stays in as a listed miss (`doc/method.rst`, Free channel).

A release judges each output edge, not the output width, and no figure judges a released channel at its own fitted widths, where the free channel of sg13g2_buf_8 A misses by 1.38 times the bound. Both stand open in `signoff/pending` (`brief:pulse-width-figure`, `brief:fitted-samples-figure`), as do the channel table over pin slew and load, the delay calculator, the circuits, the timed paths and SDF.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this repository. `signoff run signoff/efidel.toml` re-simulates the written Liberty against the kit's transistor netlists, compares it with the kit's own tables, and checks that OpenSTA and Yosys read it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is named in `signoff/pending`. CI prints that list with `efidel pending`, which fails when a row would hold an accuracy check open (the kit median, the arcs, the unseen points or the timed paths), since those must pass.

The channel files are played back by two benches of ours (`benches/playback.py`), which sign-off runs at both corners: `channels` plays both edges of pulses at widths the fit never used, each channel from its own steady delay and moved by its pulse shift, and `pulses` judges its smallest pulse. A released channel must come within the bound, and a listed one within the figure that its row states. Both fail unless every channel that the locked cells call for is released or listed. The planted fault `tests/faults/a21oi_edge_swap.patch`, which swaps the two delay functions of sg13g2_a21oi_1 B1 where the channel files are written, must be caught by the channels bench, and so must `tests/faults/shift_sign.patch`, which turns over the pulse shift of sg13g2_inv_2. The benches' figures are in `reports/playback_typ_1p20V_25C.md` and `reports/playback_typ_0p90V_25C.md`, and the time they take in `reports/ci_budget.md`. Signoff 1.6c drops its check that every locked corner has a library once the configuration holds these benches' rows, so that item stands open in a `tool:` row of `signoff/pending`, and `python3 -m benches.corners` checks in CI that both corners keep their libraries.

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

Python 3.11 with numpy, scipy and mpmath, pytest for the tests, ngspice 45 with libngspice, OpenSTA and Yosys on PATH, and the ihp-sg13g2 kit under `$PDK_ROOT` (`/opt/pdk` when it is not set). `.ci/setup` checks that the tools and the kit are there, creates `.venv` and installs the Python packages from PyPI at the versions of `.ci/constraints.txt`, so that a fit takes the same path wherever it runs. No Debian package is used.
