# Involution channels at typ_1p20V_25C

Made by `efidel fit --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1` on 2026-12-20 on this project's 8-core machine, after the NLDM run named in the report "NLDM tables at typ_1p20V_25C".

Each arc state is fitted at one characteristic point: the cell is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%) and loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

12 of 12 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 3.63, smallest pulse high 2.80, low 3.12, first edge 2.34 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.08, smallest pulse high 1.37, low 2.08, first edge 2.34 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 0.34, smallest pulse high 0.16, low 0.45, first edge 2.34 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.79, smallest pulse high 1.34, low 0.66, first edge 0.92 (floor 1.72)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 5.06, smallest pulse high 4.25, low 1.43, first edge 0.92 (floor 1.72)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 0.88, smallest pulse high 0.00, low 1.87, first edge 0.92 (floor 1.72)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.66, smallest pulse high 1.33, low 1.21, first edge 1.80 (floor 2.04)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.26, smallest pulse high 4.33, low 0.75, first edge 1.80 (floor 2.04)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 1.11, smallest pulse high 0.00, low 2.44, first edge 1.80 (floor 2.04)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.68, smallest pulse high 1.22, low 1.38, first edge 2.11 (floor 3.22)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.44, smallest pulse high 4.33, low 0.50, first edge 2.11 (floor 3.22)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 1.73, smallest pulse high 0.02, low 2.39, first edge 2.11 (floor 3.22)

## Released

No channel is released.

These channels meet the unseen-point and smallest-pulse bounds and miss only on the first edge, which the cell moves and no single-history channel can: free/typ_1p20V_25C/sg13g2_inv_2/A-Y.

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection).

| arc | floor | instance | unseen ratio | fitted ratio | worst unseen point | smallest pulse ratio high, low |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | 0.00 | exp | 3.63 | 5.88 | rise at T = 2.8 ps, +0.4 ps from T* | 2.80, 3.12 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 4.08 | 6.33 | rise at T = 22.2 ps, +19.9 ps from T* | 1.37, 2.08 |
| sg13g2_inv_2 A->Y | 0.00 | free | 0.34 | 0.33 | fall at T = 49.3 ps, +46.4 ps from T* | 0.16, 0.45 |
| sg13g2_nand3_1 A->Y when B&C | 1.72 | exp | 3.79 | 5.65 | fall at T = 59.0 ps, +61.4 ps from T* | 1.34, 0.66 |
| sg13g2_nand3_1 A->Y when B&C | 1.72 | hill | 5.06 | 6.09 | fall at T = 62.1 ps, +64.4 ps from T* | 4.25, 1.43 |
| sg13g2_nand3_1 A->Y when B&C | 1.72 | free | 0.88 | 2.25 | rise at T = 127.2 ps, +134.6 ps from T* | 0.00, 1.87 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | exp | 4.66 | 7.78 | fall at T = -0.8 ps, +0.6 ps from T* | 1.33, 1.21 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | hill | 5.26 | 8.22 | fall at T = 65.8 ps, +67.2 ps from T* | 4.33, 0.75 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | free | 1.11 | 3.39 | fall at T = 65.8 ps, +67.2 ps from T* | 0.00, 2.44 |
| sg13g2_nand3_1 C->Y when A&B | 3.22 | exp | 4.68 | 9.74 | fall at T = 0.0 ps, +0.6 ps from T* | 1.22, 1.38 |
| sg13g2_nand3_1 C->Y when A&B | 3.22 | hill | 5.44 | 10.17 | fall at T = 70.6 ps, +71.2 ps from T* | 4.33, 0.50 |
| sg13g2_nand3_1 C->Y when A&B | 3.22 | free | 1.73 | 5.74 | fall at T = 74.1 ps, +74.8 ps from T* | 0.02, 2.39 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 3.63 | 3.79 to 4.68 | the multi-input cell fits worse than the inverter |
| hill | 4.08 | 5.06 to 5.44 | the multi-input cell fits worse than the inverter |
| free | 0.34 | 0.88 to 1.73 | the multi-input cell fits worse than the inverter |

Floors per arc: sg13g2_inv_2 A->Y 0.00, sg13g2_nand3_1 A->Y when B&C 1.72, sg13g2_nand3_1 B->Y when A&C 2.04, sg13g2_nand3_1 C->Y when A&B 3.22.

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.92 ps, tau_up 49.90 ps, tau_down 38.13 ps, Vth 0.458 | 2.3e-63 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.65 ps, tau_up 32.62 ps, tau_down 32.65 ps, n_down/n_up 1.101 | 1.8e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.88 ps up, 33.07 ps down, T* +2.00 ps, 11 knots, tail slopes of s 0.0225 and 0.0241 per ps | 3.4e-86 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 6.94 ps, tau_up 98.47 ps, tau_down 136.34 ps, Vth 0.418 | 2.0e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.25 ps, tau_up 58.97 ps, tau_down 135.29 ps, n_down/n_up 1.163 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.38 ps up, 119.06 ps down, T* -7.49 ps, 11 knots, tail slopes of s 0.0186 and 0.0085 per ps | 1.0e-100 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.22 ps, tau_up 108.65 ps, tau_down 140.93 ps, Vth 0.406 | 3.2e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.56 ps, tau_up 62.43 ps, tau_down 145.04 ps, n_down/n_up 1.197 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.59 ps up, 128.00 ps down, T* -8.77 ps, 11 knots, tail slopes of s 0.0228 and 0.0079 per ps | 1.2e-119 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.41 ps, tau_up 120.21 ps, tau_down 139.25 ps, Vth 0.390 | 3.1e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.76 ps, tau_up 65.50 ps, tau_down 150.15 ps, n_down/n_up 1.240 | 5.8e-62 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.53 ps up, 131.84 ps down, T* -8.27 ps, 11 knots, tail slopes of s 0.0050 and 0.0036 per ps | 3.0e-73 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns. The first-edge shift is the worst distance of a pulse's first output edge from the steady delay over the pulse trains, and its ratio to the bound. Every channel puts that edge at the steady delay, so the unseen ratio, which judges the second edge against a first edge at the steady delay, does not see it.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | high | rise | 35.39 | 29.79 | 32.65 | 35.08 | 0.58 | 0.000 | +4.63 (2.32) |
| sg13g2_inv_2 A->Y | low | fall | 36.77 | 30.54 | 32.62 | 35.88 | 0.58 | 0.000 | +4.68 (2.34) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.59 | 119.05 | 135.29 | 111.57 | 5.12 | 0.000 | -5.45 (0.92) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 55.04 | 53.23 | 58.97 | 49.89 | 5.12 | 0.000 | -2.54 (0.89) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 119.25 | 127.17 | 145.04 | 119.23 | 7.34 | 0.000 | -5.59 (0.87) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 60.18 | 56.52 | 62.43 | 52.82 | 7.34 | 1.917 | +5.53 (1.80) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 123.45 | 130.99 | 150.15 | 123.57 | 7.75 | 0.000 | -4.68 (0.71) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.90 | 59.49 | 65.50 | 56.26 | 7.75 | 3.575 | +6.80 (2.11) |
