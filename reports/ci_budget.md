# CI budget

Measured by `.ci/run` on a clean clone of commit faefd95 with an empty HOME and `CI=true`, pinned to two cores (`taskset -c 0,1`) on this project's 8-core machine, on 2026-12-22. The stage times are the ones that `.ci/run` prints, and the cell figures are the `performance` fields of the records that the run wrote. The run ended green after 21 min 37 s, with SIGNOFF PASS. That is inside the limit of 60 minutes, below the plan's 35 for one run and above the sample's target of 10 minutes.

| stage | ends at | takes |
|---|---|---|
| setup | 0 min 17 s | 17 s |
| `efidel stamps`, the sample and the tests (700 tests) beside it | 9 min 47 s | 9 min 30 s |
| `efidel map` onto both libraries | 9 min 49 s | 2 s |
| `signoff run`, the corner check and the pending list | 21 min 36 s | 11 min 47 s |

The sample is the list in `.ci/sample`, one `efidel run` per corner, both side by side, each with two workers, and the tests ran beside them as a fifth process (223 s).

| corner | cell | grid | NLDM points | NLDM runs | tables s | pulse trains and step proof s | channel fit s | total s |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_2 | 10 x 12 | 120 | 488 | 25 | 104 | 10 | 139 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 10 x 12 | 600 | 2518 | 139 | 164 | 17 | 321 |
| typ_0p90V_25C | sg13g2_inv_2 | 16 x 16 | 256 | 1053 | 39 | 69 | 7 | 115 |
| typ_0p90V_25C | sg13g2_xor2_1 | 11 x 13 | 572 | 2556 | 301 | 247 | 15 | 563 |

The four jobs hold 1138 s of work, so two cores need at least 9.5 minutes, and the run took 9 min 30 s with the tests beside it. Only sg13g2_inv_2 runs its step proof in CI; the other cells take the committed proof.

## Sign-off

| check | takes |
|---|---|
| logic, both corners | 318 s |
| arcs, both corners (623 items) | 340 s |
| spec: the channels and pulses benches at both corners | 359 s |
| faults: the a21oi edge swap and the shift sign | 347 s |

The checks other than the faults run side by side, so their times overlap, and the faults follow them. The benches' own wall times were 173 s (channels, 80 runs) and 134 s (pulses, 246 runs) at typ_1p20V_25C and 181 s and 174 s at typ_0p90V_25C, each on two workers. Each fault runs the channels bench again at both corners: 150 s and 189 s for the a21oi edge swap, 131 s and 189 s for the shift sign. The benches' figures are in `reports/playback_typ_1p20V_25C.md` and `reports/playback_typ_0p90V_25C.md`.

## A second run

The same run on a clean clone of commit 480b89e, whose sources are those of faefd95 (it changed only this report and a pending row), ended green after 22 min 18 s: setup at 0 min 16 s, the sample and the tests at 9 min 40 s, mapping at 9 min 42 s and sign-off at 22 min 17 s (logic 332 s, arcs 346 s, spec 376 s, faults 378 s). The two runs lay 41 s apart.

## Before this change

The same run took 55 min 0 s (commit c8ddec6) and 59 min 10 s (commit d87d929) on clean clones pinned to two cores, with a sample of sg13g2_inv_2, sg13g2_xor2_1 and sg13g2_a21oi_1 at both corners in one pool (32 min 43 s and 35 min 18 s with the tests beside it) and sign-off 21 min 41 s and 23 min 22 s. The narrower sample of `.ci/sample` leaves out sg13g2_xor2_1 at typ_1p20V_25C and sg13g2_a21oi_1 at typ_0p90V_25C, which held 1862 s of the 3798 s of work there. The rest of the gain is not the change's: on this day the same measurements ran about twice as fast as in those runs (the pulse trains of sg13g2_xor2_1 at typ_0p90V_25C 247 s against 537 s, and the committed run of both corners 26 min against 59 min on eight cores), and so did sign-off's logic, arcs and benches, whose work is the same apart from the near widths. The times of different days are therefore not comparable, and a later run on a slower day may take up to twice these.
