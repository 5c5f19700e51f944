# CI budget

Measured by `.ci/run` on a clean clone of commit c8ddec6 with an empty HOME, pinned to two cores (`taskset -c 0,1`) on this project's 8-core machine, on 2026-12-21. The stage times are the ones that `.ci/run` prints, and the cell figures are the `performance` fields of the records that the run wrote. The run ended green after 55 min 0 s, with SIGNOFF PASS. That is inside the limit of 60 minutes and above the plan's 40, which `brief:ci-time-both-corners` in `signoff/pending` states.

| stage | ends at | takes |
|---|---|---|
| setup | 0 min 33 s | 33 s |
| `efidel stamps`, the sample at both corners, and the tests (590 tests) beside it | 33 min 16 s | 32 min 43 s |
| `efidel map` onto both libraries | 33 min 19 s | 3 s |
| `signoff run`, the corner check and the pending list | 55 min 0 s | 21 min 41 s |

The sample runs in one pool of two workers, one per core, for both corners. Each corner's sg13g2_inv_2 goes first, and the other jobs follow by the length of their committed run, whichever corner they belong to. The tests ran beside them as a third process and took 227 s.

| corner | cell | grid | NLDM points | NLDM runs | tables s | pulse trains and step proof s | channel fit s | total s |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_2 | 10 x 12 | 120 | 488 | 36 | 168 | 15 | 218 |
| typ_1p20V_25C | sg13g2_xor2_1 | 10 x 12 | 480 | 2016 | 258 | 459 | 52 | 769 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 10 x 12 | 600 | 2518 | 207 | 380 | 41 | 628 |
| typ_0p90V_25C | sg13g2_inv_2 | 16 x 16 | 256 | 1053 | 48 | 74 | 8 | 130 |
| typ_0p90V_25C | sg13g2_xor2_1 | 11 x 13 | 572 | 2556 | 388 | 537 | 35 | 960 |
| typ_0p90V_25C | sg13g2_a21oi_1 | 16 x 16 | 1280 | 5804 | 600 | 453 | 40 | 1093 |

The six jobs hold 3798 s of work, so two workers need at least 31.7 minutes. The pulse trains run at the 1 ps pulse step, and only sg13g2_inv_2 runs its step proof in CI (the other cells take the committed proof). One transient of sg13g2_xor2_1 at typ_1p20V_25C stopped on a time step too small and ran again at half the step (`repeats` in its record).

## Sign-off

| check | takes |
|---|---|
| logic, both corners | 620 s |
| arcs, both corners (623 items) | 669 s |
| spec: the channels and pulses benches at both corners | 689 s |
| faults: the a21oi edge swap and the shift sign | 609 s |

The checks other than the faults run side by side, so their times overlap, and the faults follow them. The benches' own wall times were 280 s (channels, 80 runs) and 319 s (pulses, 246 runs) at typ_1p20V_25C and 323 s and 353 s at typ_0p90V_25C, each on two workers. Each fault runs the channels bench again at both corners: 265 s and 336 s for the a21oi edge swap, 250 s and 317 s for the shift sign. The benches' figures are in `reports/playback_typ_1p20V_25C.md` and `reports/playback_typ_0p90V_25C.md`.

## Before this commit

The same run on a clean clone of commit b2557c2 ended green after 60 min 18 s, past the limit. There the tests ran before the sample (tests done at 2 min 42 s, sample at 36 min 12 s), and the pulses bench halved a bracket of 0.8 to 1.4 times the recorded width ten times per polarity (440 runs per corner), so the spec stage took 923 s and the faults 520 s. The pulses bench now starts each bisection from the driver width that the record gives for the smallest pulse (246 runs per corner), and the tests run beside the sample.

## A second run

The same run on a clean clone of commit d87d929, whose sources are those of c8ddec6 (it changed only this report, a pending row and the design review), ended green after 59 min 10 s: setup at 0 min 26 s, the sample and the tests at 35 min 44 s, mapping at 35 min 46 s and sign-off at 59 min 8 s (logic 329 s, arcs 620 s, spec 687 s, faults 714 s). Two runs of the same sources on this machine thus lay 4 min 10 s apart, and the slower one ended less than a minute inside the limit, so the next stage that joins CI must first take time out of it.
