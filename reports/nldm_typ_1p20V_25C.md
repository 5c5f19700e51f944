# NLDM tables at typ_1p20V_25C

Made by `efidel run --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1 --jobs 2` and `signoff run signoff/efidel.toml`, run on 2026-12-20 on this project's 8-core machine with one worker process per cell.

## Arcs

Delays and transitions in ps at three entries of each table: the fastest input into the lightest load, the middle entry, and the slowest input into the heaviest load.

| cell | arc | when | sense | edge | slew ps | load fF | delay ps | transition ps | slowest state |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 18.6 | 1.0 | 16.24 | 8.36 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 283.1 | 32.8 | 160.88 | 117.94 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 2500.0 | 600.0 | 1919.86 | 1441.48 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 18.6 | 1.0 | 15.32 | 6.46 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 283.1 | 32.8 | 152.97 | 99.98 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 2500.0 | 600.0 | 1786.73 | 1168.60 | - |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 18.6 | 1.0 | 24.71 | 17.51 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 283.1 | 22.4 | 194.24 | 138.44 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 2500.0 | 300.0 | 1926.05 | 1448.00 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 18.6 | 1.0 | 43.11 | 36.11 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 283.1 | 22.4 | 267.51 | 216.25 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 2500.0 | 300.0 | 2737.21 | 2437.38 | B&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 18.6 | 1.0 | 28.90 | 21.68 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 283.1 | 22.4 | 200.18 | 140.54 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 2500.0 | 300.0 | 1931.60 | 1451.07 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 18.6 | 1.0 | 52.28 | 36.14 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 283.1 | 22.4 | 271.63 | 213.11 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 2500.0 | 300.0 | 2694.22 | 2426.53 | A&C |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 18.6 | 1.0 | 30.92 | 25.38 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 283.1 | 22.4 | 204.79 | 142.36 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 2500.0 | 300.0 | 1936.85 | 1453.78 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 18.6 | 1.0 | 55.50 | 36.14 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 283.1 | 22.4 | 265.40 | 211.42 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 2500.0 | 300.0 | 2576.47 | 2427.63 | A&B |

## Grid and performance

Each worker is one process with one libngspice on one core. The between-point ratio is the worst miss of bilinear interpolation at the middle of every grid cell, over the arc limit.

| cell | grid | worst between-point ratio | grid cells above half the limit | points run | runs per point | runs per second | wall s |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 10 x 12 | 0.46 | 0 | 219 | 2.01 | 14.8 | 30 |
| sg13g2_nand3_1 | 10 x 12 | 0.41 | 0 | 657 | 2.09 | 7.7 | 179 |

## Kit median

The median error of our delays and slews against the kit's own tables at this corner, as sign-off computes it (the specification allows 25% on plain netlists).

- `kit_median_error_typ_1p20V_25C_plain_pct` = 3.70%
