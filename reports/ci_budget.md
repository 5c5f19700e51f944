# CI budget

Measured by `.ci/run` on clean clones of main with an empty HOME and `CI=true` on this project's 8-core machine, on 2026-12-22. Two clones of commit da54c35 ran side by side, one pinned to cores 0 and 1 and the other to cores 2 and 3 (`taskset`), so each had two cores. The stage times are the ones that `.ci/run` prints, the cell figures are the `performance` fields of the records that each run wrote, and the sign-off figures come from its `report.json` and the benches' own logs. Both ended green with SIGNOFF PASS, after 7 min 59 s and 7 min 36 s, against the plan's 35 minutes for one run and the limit of 60.

| stage | ends at, first run | ends at, second run |
|---|---|---|
| setup | 0 min 21 s | 0 min 19 s |
| `efidel stamps`, the sample and the tests beside it (743 passed, 1 listed miss) | 5 min 0 s | 4 min 39 s |
| `efidel map` onto both libraries | 5 min 2 s | 4 min 41 s |
| `signoff run`, the corner check and the pending list | 7 min 58 s | 7 min 35 s |

The sample is the list in `.ci/sample`, one `efidel run` per corner, both side by side, each with two workers, and the tests ran beside them as a fifth process (183 s and 143 s). The tables run on the committed grid, without the between-point check. The first run's cells:

| corner | cell | grid | NLDM points | NLDM runs per point | tables s | pulse runs and step proof s | channel fit s | total s |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_2 | 10 x 12 | 120 | 2.33 | 21 | 16 | 13 | 49 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 10 x 12 | 600 | 2.46 | 110 | 41 | 18 | 169 |
| typ_0p90V_25C | sg13g2_inv_2 | 16 x 16 | 256 | 2.36 | 47 | 10 | 8 | 66 |
| typ_0p90V_25C | sg13g2_xor2_1 | 11 x 13 | 572 | 2.46 | 213 | 40 | 17 | 271 |

The four jobs hold 555 s of work (549 s in the second run), against 1138 s in the first run of the narrower sample (commit faefd95), when the tables took 4.2 to 4.5 runs per point and the pulses ran in trains. The runs per point of the sample lie above those of the committed run (2.10 to 2.25), because a committed grid has no between-point rows, whose points are predicted from the grid without pilots.

## Sign-off

| check | first run | second run |
|---|---|---|
| logic, both corners | 66 s | 73 s |
| arcs, both corners (623 items) | 73 s | 78 s |
| spec: the channels and pulses benches at both corners | 69 s | 70 s |
| faults: the a21oi edge swap and the shift sign | 102 s | 96 s |

The checks other than the faults run side by side, so their times overlap, and the faults follow them. Timed alone on two cores with an empty HOME (commit 5314f0c, the library of the previous committed run), logic took 3.4 s and arcs 15.8 s, so most of their time here is spent waiting beside the benches. The benches' own wall times, first run and then second, were 38.2 and 35.7 s (channels) and 17.3 and 25.2 s (pulses) at typ_1p20V_25C, and 37.8 and 41.6 s and 18.3 and 21.2 s at typ_0p90V_25C, each on two workers. Each fault runs the channels bench again at both corners: 44.1 and 48.8 s (typ_1p20V_25C and typ_0p90V_25C) in the first run and 42.5 and 35.8 s in the second for the a21oi edge swap, whose spec check took 99 and 83 s, and 44.3 and 45.4 s, then 49.3 and 38.9 s, for the shift sign (94 and 93 s). Sign-off as a whole took 2 min 56 s and 2 min 54 s, against its target of 15 minutes. The benches' figures are in `reports/playback_typ_1p20V_25C.md` and `reports/playback_typ_0p90V_25C.md`.

## The committed run

`efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8` took 13 min 10 s on eight cores, against 25 min 59 s before this change and 59 min at issue 15. An earlier run of the same table code took 12 min 23 s, and the same tables of the longest job 432 s there against 495 s here, so runs on this machine differ by about 15%. Each job is one cell at one corner on one loaded testbench, and the run ends with its longest job. The figures are the `performance` fields of `models/CORNER.run.json`.

| corner | cell | NLDM points | runs per point | tables s | pulse runs and step proof s | channel fit s | job s |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_2 | 219 | 2.18 | 14 | 6 | 4 | 23 |
| typ_1p20V_25C | sg13g2_nand3_1 | 657 | 2.22 | 66 | 70 | 12 | 148 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 1095 | 2.25 | 152 | 111 | 17 | 280 |
| typ_1p20V_25C | sg13g2_xor2_1 | 876 | 2.23 | 172 | 131 | 15 | 318 |
| typ_1p20V_25C | sg13g2_mux2_1 | 1314 | 2.18 | 319 | 187 | 23 | 528 |
| typ_1p20V_25C | sg13g2_buf_8 | 219 | 2.18 | 20 | 8 | 5 | 32 |
| typ_0p90V_25C | sg13g2_inv_2 | 535 | 2.10 | 25 | 7 | 4 | 36 |
| typ_0p90V_25C | sg13g2_nand3_1 | 1215 | 2.15 | 158 | 126 | 10 | 294 |
| typ_0p90V_25C | sg13g2_a21oi_1 | 2675 | 2.13 | 312 | 141 | 20 | 472 |
| typ_0p90V_25C | sg13g2_xor2_1 | 1124 | 2.21 | 239 | 183 | 15 | 437 |
| typ_0p90V_25C | sg13g2_mux2_1 | 1686 | 2.17 | 495 | 268 | 22 | 785 |
| typ_0p90V_25C | sg13g2_buf_8 | 219 | 2.22 | 23 | 12 | 4 | 39 |

The longest job, sg13g2_mux2_1 at typ_0p90V_25C, took 785 s against 3534 s at issue 15 and 1555 s before this change. Nearly half of its table points (138 of 281 per arc state) are still between-point checks. A screen that measured only the cells where a cubic estimate from the grid called for it was tried on sg13g2_inv_2 at 0.9 V and dropped, because the estimate lay up to 0.64 of the limit from ngspice and the screen would have skipped cells up to 0.46.

## Before this change

Runs of the same method before its last change, which made one bisection of the smallest pulse out of two, took 8 min 22 s, 7 min 22 s and 8 min 4 s on two cores (commits fee79b4, 1e23d90 and 402978e). CI took 21 min 37 s and 22 min 18 s on the same machine at commits faefd95 and 480b89e, and 55 min 0 s and 59 min 10 s before the narrower sample (commits c8ddec6 and d87d929). On one day the same measurements ran about twice as fast as on another, so the times of different days are not comparable, and a later run on a slower day may take up to twice these.
