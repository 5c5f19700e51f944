# CI budget

Measured by `.ci/run` on a clean clone of commit 10a912e with an empty HOME, pinned to two cores (`taskset -c 0,1`) on this project's 8-core machine, on 2026-12-21. The stage times are the ones that `.ci/run` prints, and the cell figures are the `performance` fields of the records that the run wrote. The run ended green after 31 min 44 s, with SIGNOFF PASS.

| stage | ends at | takes |
|---|---|---|
| setup and tests (511 tests) | 1 min 39 s | 1 min 39 s |
| `efidel stamps` and the sample at both corners | 23 min 16 s | 21 min 37 s |
| `efidel map` onto both libraries | 23 min 20 s | 4 s |
| `signoff run`, the corner check and the pending list | 31 min 44 s | 8 min 24 s |

The sample runs in one pool of two workers, one per core, for both corners. Each corner's sg13g2_inv_2 goes first, and the other jobs follow by the length of their committed run, whichever corner they belong to.

| corner | cell | grid | NLDM points | NLDM runs | tables s | pulse trains s | channel fit s | total s |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_2 | 10 x 12 | 120 | 490 | 17 | 22 | 6 | 44 |
| typ_1p20V_25C | sg13g2_xor2_1 | 10 x 12 | 480 | 2018 | 297 | 193 | 77 | 567 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 10 x 12 | 600 | 2524 | 234 | 195 | 50 | 479 |
| typ_0p90V_25C | sg13g2_inv_2 | 16 x 16 | 256 | 1051 | 39 | 14 | 8 | 61 |
| typ_0p90V_25C | sg13g2_xor2_1 | 11 x 13 | 572 | 2556 | 367 | 109 | 40 | 517 |
| typ_0p90V_25C | sg13g2_a21oi_1 | 16 x 16 | 1280 | 5812 | 589 | 114 | 60 | 763 |

The six jobs hold 2431 s of work, so two workers need at least 20 minutes. A point takes two pilot runs and two measuring runs, each from the operating point of its input state. At 1.2 V the tables of sg13g2_xor2_1 took 297 s, against 455 s with the 2 ns quiet time in the CI run of commit 0a8bcc0, and its fit 77 s against 433 s, now that the free fit solves the curves of a whole Jacobian in one pass.

## Sign-off

| check | takes |
|---|---|
| logic, both corners | 368 s |
| arcs, both corners (623 items) | 382 s |
| spec: the channels and pulses benches at both corners | 365 s |
| faults: the a21oi edge swap | 119 s |

The checks run side by side, so their times overlap, and the whole sign-off run took 8 min 24 s. The benches' own wall times were 119 s (channels) and 260 s (pulses) at typ_1p20V_25C and 95 s and 216 s at typ_0p90V_25C, each on two workers. The benches' figures are in `reports/playback_typ_1p20V_25C.md` and `reports/playback_typ_0p90V_25C.md`.
