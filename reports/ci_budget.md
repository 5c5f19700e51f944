# CI budget

Measured by `.ci/run` on a clean clone of commit 0a8bcc0 with an empty HOME, pinned to two cores (`taskset -c 0,1`) on this project's 8-core machine, on 2026-12-21. The stage times are the ones that `.ci/run` prints, and the cell figures are the `performance` fields of the records that the run wrote. The run ended green after 25 min 2 s.

| stage | ends at | takes |
|---|---|---|
| setup and tests (481 tests) | 2 min 11 s | 2 min 11 s |
| `efidel stamps` and the sample | 20 min 16 s | 18 min 5 s |
| `efidel map` | 20 min 18 s | 2 s |
| `signoff run`, the corner check and the pending list | 25 min 2 s | 4 min 44 s |

The sample runs in two workers, one per core. sg13g2_inv_2 goes first, and the other cells follow by the length of their committed run, so one worker ran sg13g2_inv_2 and then sg13g2_a21oi_1 (720 s) and the other sg13g2_xor2_1 (1077 s), which sets the stage's length.

| cell | grid points | NLDM runs | tables s | pulse trains s | channel fit s | total s |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 120 | 243 | 36 | 24 | 12 | 72 |
| sg13g2_xor2_1 | 480 | 1005 | 455 | 188 | 433 | 1077 |
| sg13g2_a21oi_1 | 600 | 1259 | 361 | 189 | 98 | 648 |

The sample's tables are run on the committed grids, without the points between them. Before that change, on commit 5b5f1a9, CI took 24 min 40 s without the benches, with 770 s of tables for sg13g2_xor2_1 and 592 s for sg13g2_a21oi_1. On commit 2db8c63, with the committed grids and before the benches, it took 19 min 55 s, of which the sign-off run took 17 s.

## Sign-off benches

The channels and pulses benches and the planted fault joined CI with the sign-off run. They were priced on this machine, pinned to two cores, before they joined, and the figures of each bench are in `reports/playback_typ_1p20V_25C.md`.

| run | channels bench | pulses bench | fault | whole sign-off run |
|---|---|---|---|---|
| the first benches alone (pulses: eight halvings from 1 ps up) | 61 s | 116 s | | |
| the kept benches, `signoff run` of the committed models | 106 s | 202 s | 72 s | 4 min 38 s |
| the kept benches in the CI run above | 122 s | 195 s | 83 s | 4 min 44 s |

Inside the sign-off run the two benches run side by side with sign-off's own logic and arcs checks, so their wall times overlap. In the CI run the benches' workers spent 211 s (channels) and 370 s (pulses), 581 core-seconds for 20 arc states and 60 channels, about 29 core-seconds per arc state.

## Both corners

The low-supply corner has not been run in CI, so this is an estimate. CI runs the sample once per corner, and at the nominal corner its longest worker (sg13g2_xor2_1, 1077 s) sets the stage, so the two samples take about 36 minutes if the 0.9 V cells cost what the nominal ones do. The benches at 0.9 V, at the nominal corner's 29 core-seconds per arc state, add about 5 minutes, the fault about 1.5 more, and sign-off's own checks at a second corner about 2. CI with both corners would then end at about 46 minutes, past the plan's 40 and inside the 60 that CI may take. The benches and the fault are about 10 of those minutes, and the sample is the part to shorten (the free fit of sg13g2_xor2_1 alone takes 433 s). The row `brief:ci-time-both-corners` stands in `signoff/pending` until CI with both corners is measured under 40 minutes.
