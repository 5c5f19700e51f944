# Committed models

These files are a copy of both corners' builds, made by one `efidel run` on all six cells at typ_1p20V_25C and typ_0p90V_25C and copied here by `efidel keep`, one corner at a time. CI does not characterise every cell, so it writes each corner's library from the cells it re-measures and the records kept here. Every file carries the hash of the sources that made it (a `source` field, or the Liberty's header comment), and CI stops when that hash is not the one of the sources checked out. Each corner's run file also records the sha256 of every file that `efidel keep` copied, and `efidel stamps` fails when a committed file differs from its hash by a single byte, is missing, or is listed by no run file. An edited number in a committed file therefore fails CI until a new run is kept.

| path | what it holds |
|---|---|
| `CORNER.run.json` | the run that made the corner's files, its source hash, the sha256 of every file kept (`hashes`, by path under `models/`) and each cell's performance |
| `char/CORNER/CELL.json` | the measured NLDM tables, pin capacitances and leakage states of a cell |
| `channels/CORNER/CELL.json` | the edge times of every pulse of every arc state of a cell, its step proof, and every channel instance and pulse shift fitted to them |
| `liberty/efidel_CORNER.lib` | the corner's Liberty, written from the six records |
| `channels/CORNER.json` | the released channels |
| `channels/CORNER.missed.json` | the channels that miss and stand in `signoff/pending`, marked as never released |
| `channels/CORNER.figures.json` | the figures of both channel files, measured ones to 0.01 and fitted ones to 0.1 |

A change in the method is committed with a new run:

    .venv/bin/efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8
    .venv/bin/efidel keep --corner typ_1p20V_25C --run "efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8"
    .venv/bin/efidel keep --corner typ_0p90V_25C --run "efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8"

Sign-off's `[[rebuilt]]` entries compare the Liberty and the channel figures that CI has just written with the ones here, so a sample cell that moves by more than 1% or 0.5 ps in a table, or by a step of the figures' resolution, fails. The channel files themselves are not compared, because their fitted parameters are not reproducible from one machine to another.
