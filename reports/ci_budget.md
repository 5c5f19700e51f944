# CI budget at the nominal corner

Measured by `.ci/run` on a clean clone of commit 2db8c63 with an empty HOME, pinned to two cores (`taskset -c 0,1`) on this project's 8-core machine, on 2026-12-21. The stage times are the ones that `.ci/run` prints, and the cell figures are the `performance` fields of the records that the run wrote.

| stage | ends at | takes |
|---|---|---|
| setup and tests (426 tests) | 2 min 0 s | 2 min 0 s |
| `efidel stamps` and the sample | 19 min 36 s | 17 min 36 s |
| `efidel map` | 19 min 38 s | 2 s |
| `signoff run` and the pending list | 19 min 55 s | 17 s |

The sample runs in two workers, one per core. sg13g2_inv_2 goes first, and the other cells follow by the length of their committed run, so one worker ran sg13g2_inv_2 and then sg13g2_a21oi_1 (757 s) and the other sg13g2_xor2_1 (1047 s), which sets the stage's length.

| cell | grid points | NLDM runs | tables s | pulse trains s | channel fit s | total s |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 120 | 243 | 39 | 25 | 11 | 75 |
| sg13g2_xor2_1 | 480 | 1005 | 495 | 194 | 358 | 1047 |
| sg13g2_a21oi_1 | 600 | 1259 | 393 | 201 | 88 | 682 |

The sample's tables are run on the committed grids, without the points between them. Before that change, on commit 5b5f1a9, the same CI took 24 min 40 s, with 770 s of tables for sg13g2_xor2_1 and 592 s for sg13g2_a21oi_1.

## Room for the low-supply corner

The nominal corner leaves 20 minutes of the 40. The sample at 0.9 V has not been run in CI. If its three cells cost what they cost here, the two corners' six cells need 3608 core-seconds, 30 minutes on two cores with perfect packing, and CI would end at about 33 minutes. Each 10% that the 0.9 V sample costs beyond the nominal one adds about 1.5 minutes. The free channel fit of sg13g2_xor2_1 (358 s) and the NLDM pilot runs (about a fifth of the tables' time) are the largest parts left to shorten.

## Sign-off benches

The channels and pulses benches and the planted fault joined CI with the sign-off run. They were priced on this machine, pinned to two cores, before they joined (the figures of each bench are in `reports/playback_typ_1p20V_25C.md`).

| run | channels bench | pulses bench | fault | whole sign-off run |
|---|---|---|---|---|
| first benches alone (eight halvings from 1 ps up) | 61 s | 116 s | | |
| the kept benches inside `signoff run` of the committed models | 106 s | 202 s | 72 s | 4 min 38 s |

Inside the sign-off run the two benches run side by side with sign-off's own logic and arcs checks, so their wall times overlap. The benches' workers spent 189 s (channels) and 389 s (pulses) in all, 577 core-seconds for 20 arc states and 60 channels, about 29 core-seconds per arc state. Before the benches, the sign-off run took 17 s of CI.

## Both corners

The low-supply corner has not been run in CI, so this is an estimate. CI runs the sample once per corner, and at the nominal corner its longest worker (sg13g2_xor2_1, 1047 s) sets the stage, so the two samples take about 35 minutes if the 0.9 V cells cost what the nominal ones do. The benches at 0.9 V, at the nominal corner's 29 core-seconds per arc state, add about 5 minutes, the fault about 1 more, and sign-off's own checks at a second corner about 2. CI with both corners would then end at about 46 minutes, past the plan's 40 and inside the 60 that CI may take. The benches are 10 of those minutes. The sample is the part to shorten (the free fit of sg13g2_xor2_1 alone takes 358 s), and the row `brief:ci-time-both-corners` stands in `signoff/pending` until CI with both corners is measured under 40 minutes.
