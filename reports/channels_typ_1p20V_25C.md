# Involution channels at typ_1p20V_25C

Made by `efidel fit --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1` on 2026-12-20 on this project's 8-core machine (samples measured by `efidel fit`, every instance fitted by `efidel fit --refit` on them), after the NLDM run named in the report "NLDM tables at typ_1p20V_25C".

Each arc state is fitted at one characteristic point: the cell is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%) and loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

11 of 12 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 3.64, smallest pulse high 2.80, low 3.13 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.09, smallest pulse high 1.38, low 2.07 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.75, smallest pulse high 1.34, low 0.66 (floor 1.74)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 5.03, smallest pulse high 4.23, low 1.45 (floor 1.74)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 0.87, smallest pulse high 0.00, low 1.83 (floor 1.74)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.62, smallest pulse high 1.35, low 1.21 (floor 2.04)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.23, smallest pulse high 4.33, low 0.77 (floor 2.04)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 1.15, smallest pulse high 0.00, low 2.47 (floor 2.04)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.76, smallest pulse high 1.21, low 1.39 (floor 2.71)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.39, smallest pulse high 4.28, low 0.50 (floor 2.71)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 0.94, smallest pulse high 0.00, low 2.38 (floor 2.71)

## Released

1 of 12 channels meet every bound and are in the released channel file: free/typ_1p20V_25C/sg13g2_inv_2/A-Y.

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection).

| arc | floor | instance | unseen ratio | fitted ratio | worst unseen point | smallest pulse ratio high, low |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | 0.00 | exp | 3.64 | 5.89 | rise at T = 2.8 ps, +0.4 ps from T* | 2.80, 3.13 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 4.09 | 6.34 | rise at T = 22.2 ps, +19.9 ps from T* | 1.38, 2.07 |
| sg13g2_inv_2 A->Y | 0.00 | free | 0.35 | 0.32 | fall at T = 49.2 ps, +46.4 ps from T* | 0.17, 0.43 |
| sg13g2_nand3_1 A->Y when B&C | 1.74 | exp | 3.75 | 5.65 | fall at T = 58.8 ps, +61.4 ps from T* | 1.34, 0.66 |
| sg13g2_nand3_1 A->Y when B&C | 1.74 | hill | 5.03 | 6.09 | fall at T = 61.9 ps, +64.4 ps from T* | 4.23, 1.45 |
| sg13g2_nand3_1 A->Y when B&C | 1.74 | free | 0.87 | 2.18 | rise at T = 127.1 ps, +134.6 ps from T* | 0.00, 1.83 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | exp | 4.62 | 7.70 | fall at T = -1.1 ps, +0.6 ps from T* | 1.35, 1.21 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | hill | 5.23 | 8.15 | fall at T = 65.5 ps, +67.2 ps from T* | 4.33, 0.77 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | free | 1.15 | 3.48 | fall at T = 65.5 ps, +67.2 ps from T* | 0.00, 2.47 |
| sg13g2_nand3_1 C->Y when A&B | 2.71 | exp | 4.76 | 9.27 | fall at T = -0.3 ps, +0.6 ps from T* | 1.21, 1.39 |
| sg13g2_nand3_1 C->Y when A&B | 2.71 | hill | 5.39 | 9.70 | fall at T = 70.3 ps, +71.3 ps from T* | 4.28, 0.50 |
| sg13g2_nand3_1 C->Y when A&B | 2.71 | free | 0.94 | 3.26 | rise at T = 132.0 ps, +140.5 ps from T* | 0.00, 2.38 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 3.64 | 3.75 to 4.76 | the multi-input cell fits worse than the inverter |
| hill | 4.09 | 5.03 to 5.39 | the multi-input cell fits worse than the inverter |
| free | 0.35 | 0.87 to 1.15 | the multi-input cell fits worse than the inverter |

Floors per arc: sg13g2_inv_2 A->Y 0.00, sg13g2_nand3_1 A->Y when B&C 1.74, sg13g2_nand3_1 B->Y when A&C 2.04, sg13g2_nand3_1 C->Y when A&B 2.71.

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.96 ps, tau_up 49.57 ps, tau_down 38.36 ps, Vth 0.460 | 9.3e-63 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.69 ps, tau_up 32.63 ps, tau_down 32.64 ps, n_down/n_up 1.095 | 2.2e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.95 ps up, 33.09 ps down, T* +1.97 ps, 11 knots, tail slopes of s 0.0228 and 0.0243 per ps | 6.3e-86 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.10 ps, tau_up 97.77 ps, tau_down 137.14 ps, Vth 0.420 | 2.1e-62 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.40 ps, tau_up 59.00 ps, tau_down 135.17 ps, n_down/n_up 1.156 | 4.7e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.60 ps up, 119.17 ps down, T* -7.60 ps, 11 knots, tail slopes of s 0.0179 and 0.0085 per ps | 9.5e-103 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.41 ps, tau_up 107.89 ps, tau_down 141.81 ps, Vth 0.408 | 9.7e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.75 ps, tau_up 62.51 ps, tau_down 144.93 ps, n_down/n_up 1.190 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.83 ps up, 128.18 ps down, T* -9.07 ps, 11 knots, tail slopes of s 0.0212 and 0.0086 per ps | 2.5e-115 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.68 ps, tau_up 119.12 ps, tau_down 140.10 ps, Vth 0.393 | 1.3e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 9.03 ps, tau_up 65.49 ps, tau_down 149.92 ps, n_down/n_up 1.232 | 7.3e-62 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.83 ps up, 132.02 ps down, T* -8.56 ps, 11 knots, tail slopes of s 0.0184 and 0.0076 per ps | 1.2e-109 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | high | rise | 35.39 | 29.80 | 32.64 | 35.05 | 0.51 | 0.000 |
| sg13g2_inv_2 A->Y | low | fall | 36.77 | 30.52 | 32.63 | 35.92 | 0.51 | 0.000 |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.59 | 119.05 | 135.17 | 111.57 | 5.00 | 0.000 |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 55.03 | 53.21 | 59.00 | 50.00 | 5.00 | 0.000 |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 119.12 | 127.16 | 144.93 | 119.11 | 7.40 | 0.000 |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 60.18 | 56.54 | 62.51 | 52.76 | 7.40 | 1.917 |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 123.48 | 130.93 | 149.92 | 123.46 | 7.60 | 0.000 |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.88 | 59.43 | 65.49 | 56.27 | 7.60 | 3.575 |
