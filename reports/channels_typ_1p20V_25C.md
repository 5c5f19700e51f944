# Involution channels at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 25 min 59 s, kept on 2026-12-22 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first edge at every width and at the wide pulse that gives the steady delays. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

58 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 6.57, first edge 1.94, smallest pulse high 0.61, low 0.78 (floor 2.13)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 17.84, first edge 4.57, smallest pulse high 1.64, low 3.45 (floor 2.13)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 2.43, first edge 0.34, smallest pulse high 1.20, low 0.01 (floor 2.13)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 6.95, first edge 1.52, smallest pulse high 0.27, low 0.74 (floor 1.14)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 19.35, first edge 4.08, smallest pulse high 2.09, low 3.39 (floor 1.14)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 1.84, first edge 0.24, smallest pulse high 0.79, low 0.02 (floor 1.14)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 5.33, first edge 1.80, smallest pulse high 0.72, low 0.30 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 11.53, first edge 5.20, smallest pulse high 1.62, low 2.47 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 6.63, first edge 2.05, smallest pulse high 0.44, low 0.99 (floor 0.91)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 14.28, first edge 5.45, smallest pulse high 2.03, low 3.32 (floor 0.91)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.19, first edge 0.52, smallest pulse high 1.25, low 0.03 (floor 0.91)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 6.82, first edge 2.02, smallest pulse high 0.33, low 1.13 (floor 0.96)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 15.87, first edge 5.17, smallest pulse high 1.97, low 3.76 (floor 0.96)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 1.12, first edge 0.49, smallest pulse high 1.25, low 0.01 (floor 0.96)
- exp/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 6.62, first edge 1.00, smallest pulse high 2.95, low 3.11 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 8.80, first edge 2.73, smallest pulse high 1.13, low 1.65 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 1.05, first edge 0.44, smallest pulse high 0.22, low 0.53 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.40, first edge 0.84, smallest pulse high 2.67, low 2.99 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 8.23, first edge 2.67, smallest pulse high 1.19, low 1.94 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.82, first edge 1.97, smallest pulse high 0.58, low 1.71 (floor 2.92)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 14.40, first edge 4.17, smallest pulse high 2.40, low 0.06 (floor 2.92)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 2.96, first edge 0.42, smallest pulse high 0.02, low 1.32 (floor 2.92)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 8.08, first edge 1.22, smallest pulse high 0.66, low 1.76 (floor 3.41)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 14.26, first edge 3.85, smallest pulse high 2.51, low 0.28 (floor 3.41)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 3.54, first edge 0.40, smallest pulse high 0.06, low 1.48 (floor 3.41)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 7.71, first edge 1.88, smallest pulse high 0.69, low 1.75 (floor 2.13)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 15.31, first edge 4.04, smallest pulse high 2.24, low 0.10 (floor 2.13)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 3.03, first edge 0.37, smallest pulse high 0.04, low 1.30 (floor 2.13)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 8.55, first edge 1.17, smallest pulse high 0.67, low 1.72 (floor 3.10)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 14.20, first edge 3.82, smallest pulse high 2.46, low 0.20 (floor 3.10)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 3.36, first edge 0.38, smallest pulse high 0.04, low 1.43 (floor 3.10)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 7.85, first edge 2.02, smallest pulse high 0.76, low 1.76 (floor 2.42)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 13.63, first edge 3.43, smallest pulse high 2.26, low 0.19 (floor 2.42)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.91, first edge 1.88, smallest pulse high 0.06, low 1.32 (floor 2.42)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 6.60, first edge 1.21, smallest pulse high 1.92, low 1.22 (floor 1.35)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 10.82, first edge 2.64, smallest pulse high 0.34, low 1.56 (floor 1.35)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 2.03, first edge 0.20, smallest pulse high 1.11, low 0.01 (floor 1.35)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 6.75, first edge 2.19, smallest pulse high 1.35, low 0.57 (floor 2.03)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 16.89, first edge 5.08, smallest pulse high 4.24, low 1.55 (floor 2.03)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 1.89, first edge 0.70, smallest pulse high 0.01, low 1.81 (floor 2.03)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 6.66, first edge 2.18, smallest pulse high 1.38, low 1.08 (floor 3.05)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 18.52, first edge 5.13, smallest pulse high 4.36, low 0.92 (floor 3.05)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 2.96, first edge 0.80, smallest pulse high 0.01, low 2.43 (floor 3.05)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 6.74, first edge 2.22, smallest pulse high 1.22, low 1.30 (floor 3.27)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 19.93, first edge 5.00, smallest pulse high 4.29, low 0.61 (floor 3.27)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 3.29, first edge 0.76, smallest pulse high 0.02, low 2.37 (floor 3.27)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 12.81, first edge 2.25, smallest pulse high 1.85, low 3.84 (floor 9.61)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 22.96, first edge 4.96, smallest pulse high 5.49, low 2.58 (floor 9.61)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 8.48, first edge 0.37, smallest pulse high 0.00, low 4.20 (floor 9.61)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 7.65, first edge 1.42, smallest pulse high 0.49, low 0.62 (floor 1.55)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 20.93, first edge 4.09, smallest pulse high 1.79, low 3.31 (floor 1.55)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 2.36, first edge 0.36, smallest pulse high 0.86, low 0.05 (floor 1.55)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 9.15, first edge 1.27, smallest pulse high 1.59, low 2.26 (floor 5.89)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 18.93, first edge 3.88, smallest pulse high 5.04, low 0.65 (floor 5.89)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 5.32, first edge 0.64, smallest pulse high 0.01, low 3.07 (floor 5.89)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 7.38, first edge 1.88, smallest pulse high 0.76, low 0.65 (floor 1.71)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 19.50, first edge 4.59, smallest pulse high 1.40, low 3.40 (floor 1.71)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 2.38, first edge 0.34, smallest pulse high 1.15, low 0.01 (floor 1.71)

## Released

2 of 60 channels meet every bound and are in the released channel file.

- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 0.70, first edge 0.32, smallest pulse high 0.63, low 0.10 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 0.88, first edge 0.56, smallest pulse high 0.32, low 0.61 (floor 0.00)

## Convergence

Every fit converged (60 fits).

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.

| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point | first edge before, after | largest shift ps | steady-delay error rise, fall | smallest pulse ratio high, low | evaluations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.13 | exp | 6.57 | 4.66 | 6.57 | fall at T = -2.2 ps, +7.0 ps from T* | 1.94, 1.94 | -9.75 | 1.07, 1.00 | 0.61, 0.78 | 12 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.13 | hill | 17.84 | 7.99 | 17.66 | fall at T = 9.7 ps, +18.9 ps from T* | 4.57, 4.57 | -20.89 | 3.60, 3.24 | 1.64, 3.45 | 14 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.13 | free | 2.43 | 2.53 | 3.03 | rise at T = -4.0 ps, +0.1 ps from T* | 0.83, 0.34 | -4.58 | 0.00, 0.00 | 1.20, 0.01 | 42 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.14 | exp | 6.95 | 4.84 | 6.94 | fall at T = -2.1 ps, +7.6 ps from T* | 1.52, 1.52 | -9.18 | 1.12, 1.03 | 0.27, 0.74 | 12 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.14 | hill | 19.35 | 8.73 | 19.20 | fall at T = 10.7 ps, +20.4 ps from T* | 4.08, 4.08 | -22.54 | 3.62, 3.32 | 2.09, 3.39 | 15 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.14 | free | 1.84 | 1.58 | 2.27 | rise at T = -6.1 ps, +0.1 ps from T* | 0.75, 0.24 | +3.16 | 0.00, 0.00 | 0.79, 0.02 | 39 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | exp | 5.33 | 3.83 | 4.83 | fall at T = 80.4 ps, +84.9 ps from T* | 2.81, 1.80 | -7.48 | 1.00, 0.95 | 0.72, 0.30 | 13 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | hill | 11.53 | 6.02 | 11.05 | fall at T = 84.6 ps, +89.1 ps from T* | 5.36, 5.20 | -15.38 | 3.15, 3.29 | 1.62, 2.47 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | free | 0.70 | 2.24 | 0.89 | rise at T = -3.4 ps, +0.0 ps from T* | 1.77, 0.32 | -3.92 | 0.00, 0.00 | 0.63, 0.10 | 38 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.91 | exp | 6.63 | 4.29 | 6.00 | fall at T = 112.2 ps, +118.5 ps from T* | 2.88, 2.05 | -9.03 | 1.08, 1.02 | 0.44, 0.99 | 13 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.91 | hill | 14.28 | 7.09 | 13.37 | fall at T = 106.6 ps, +112.9 ps from T* | 5.51, 5.45 | -18.06 | 3.34, 3.44 | 2.03, 3.32 | 16 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.91 | free | 1.19 | 2.40 | 1.52 | rise at T = -3.6 ps, +0.0 ps from T* | 1.77, 0.52 | -4.57 | 0.00, 0.00 | 1.25, 0.03 | 30 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.96 | exp | 6.82 | 4.42 | 6.32 | fall at T = 118.3 ps, +124.7 ps from T* | 2.78, 2.02 | -9.68 | 1.11, 0.94 | 0.33, 1.13 | 13 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.96 | hill | 15.87 | 6.29 | 15.52 | fall at T = 118.3 ps, +124.7 ps from T* | 5.20, 5.17 | -21.46 | 3.65, 3.17 | 1.97, 3.76 | 16 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.96 | free | 1.12 | 2.37 | 1.44 | rise at T = -3.5 ps, +0.0 ps from T* | 1.76, 0.49 | -4.69 | 0.00, 0.00 | 1.25, 0.01 | 33 |
| sg13g2_buf_8 A->X | 0.00 | exp | 6.62 | 4.42 | 6.67 | fall at T = 0.6 ps, +11.0 ps from T* | 1.88, 1.00 | -5.43 | 1.00, 0.95 | 2.95, 3.11 | 17 |
| sg13g2_buf_8 A->X | 0.00 | hill | 8.80 | 5.62 | 8.76 | fall at T = 0.6 ps, +11.0 ps from T* | 3.33, 2.73 | -9.44 | 2.73, 2.42 | 1.13, 1.65 | 16 |
| sg13g2_buf_8 A->X | 0.00 | free | 1.05 | 4.17 | 1.58 | rise at T = -9.5 ps, +0.1 ps from T* | 2.70, 0.44 | +8.56 | 0.00, 0.00 | 0.22, 0.53 | 35 |
| sg13g2_inv_2 A->Y | 0.00 | exp | 4.40 | 3.56 | 4.46 | rise at T = 14.4 ps, +12.2 ps from T* | 2.09, 0.84 | -3.85 | 0.80, 0.84 | 2.67, 2.99 | 13 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 8.23 | 4.65 | 8.34 | rise at T = 32.9 ps, +30.6 ps from T* | 3.65, 2.67 | -7.16 | 2.21, 2.67 | 1.19, 1.94 | 14 |
| sg13g2_inv_2 A->Y | 0.00 | free | 0.88 | 2.27 | 1.36 | fall at T = 2.8 ps, +0.0 ps from T* | 2.90, 0.56 | +5.08 | 0.00, 0.00 | 0.32, 0.61 | 37 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.92 | exp | 7.82 | 6.48 | 7.79 | rise at T = 25.3 ps, +50.7 ps from T* | 1.93, 1.97 | -8.97 | 1.18, 0.98 | 0.58, 1.71 | 14 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.92 | hill | 14.40 | 10.97 | 15.32 | fall at T = -18.1 ps, +14.8 ps from T* | 4.22, 4.17 | -23.74 | 3.40, 2.40 | 2.40, 0.06 | 16 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.92 | free | 2.96 | 5.93 | 4.12 | rise at T = -25.3 ps, +0.1 ps from T* | 2.20, 0.42 | +14.32 | 0.00, 0.00 | 0.02, 1.32 | 62 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.41 | exp | 8.08 | 6.59 | 8.05 | fall at T = -19.5 ps, +14.7 ps from T* | 1.83, 1.22 | -11.66 | 1.16, 1.03 | 0.66, 1.76 | 13 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.41 | hill | 14.26 | 12.12 | 15.23 | fall at T = -20.2 ps, +14.1 ps from T* | 4.10, 3.85 | -22.45 | 3.45, 2.31 | 2.51, 0.28 | 18 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.41 | free | 3.54 | 6.46 | 4.64 | rise at T = -25.7 ps, +0.1 ps from T* | 2.82, 0.40 | +18.56 | 0.00, 0.00 | 0.06, 1.48 | 51 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.13 | exp | 7.71 | 6.38 | 7.67 | rise at T = 25.1 ps, +50.6 ps from T* | 1.91, 1.88 | -8.82 | 1.17, 0.97 | 0.69, 1.75 | 14 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.13 | hill | 15.31 | 10.47 | 14.95 | fall at T = -23.5 ps, +9.4 ps from T* | 4.17, 4.04 | -23.41 | 3.35, 2.39 | 2.24, 0.10 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.13 | free | 3.03 | 5.44 | 3.96 | rise at T = -25.4 ps, +0.1 ps from T* | 2.10, 0.37 | +13.54 | 0.00, 0.00 | 0.04, 1.30 | 55 |
| sg13g2_mux2_1 A1->X when A0&S | 3.10 | exp | 8.55 | 6.57 | 8.53 | fall at T = -20.0 ps, +14.1 ps from T* | 1.91, 1.17 | -11.84 | 1.15, 1.04 | 0.67, 1.72 | 13 |
| sg13g2_mux2_1 A1->X when A0&S | 3.10 | hill | 14.20 | 11.94 | 15.15 | fall at T = -20.0 ps, +14.1 ps from T* | 4.08, 3.82 | -22.32 | 3.43, 2.35 | 2.46, 0.20 | 17 |
| sg13g2_mux2_1 A1->X when A0&S | 3.10 | free | 3.36 | 6.75 | 4.39 | rise at T = -25.8 ps, +0.1 ps from T* | 2.89, 0.38 | +19.27 | 0.00, 0.00 | 0.04, 1.43 | 58 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.42 | exp | 7.85 | 6.55 | 7.84 | rise at T = 22.7 ps, +51.4 ps from T* | 2.00, 2.02 | -9.93 | 1.15, 1.00 | 0.76, 1.76 | 13 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.42 | hill | 13.63 | 11.28 | 14.45 | fall at T = -21.3 ps, +15.0 ps from T* | 3.65, 3.43 | -21.68 | 3.35, 2.33 | 2.26, 0.19 | 17 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.42 | free | 6.91 | 6.71 | 4.51 | rise at T = -27.6 ps, +1.1 ps from T* | 2.98, 1.88 | +21.21 | 0.00, 0.00 | 0.06, 1.32 | 54 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.35 | exp | 6.60 | 5.15 | 6.49 | fall at T = -46.3 ps, +14.9 ps from T* | 2.06, 1.21 | +11.97 | 0.90, 0.82 | 1.92, 1.22 | 14 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.35 | hill | 10.82 | 7.55 | 10.95 | fall at T = -51.8 ps, +9.4 ps from T* | 2.80, 2.64 | -20.81 | 2.64, 1.99 | 0.34, 1.56 | 15 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.35 | free | 2.03 | 5.70 | 2.50 | rise at T = -51.3 ps, +3.2 ps from T* | 2.84, 0.20 | +24.76 | 0.00, 0.00 | 1.11, 0.01 | 56 |
| sg13g2_nand3_1 A->Y when B&C | 2.03 | exp | 6.75 | 4.04 | 6.56 | rise at T = -0.2 ps, +7.6 ps from T* | 2.19, 2.19 | -10.25 | 0.97, 1.15 | 1.35, 0.57 | 12 |
| sg13g2_nand3_1 A->Y when B&C | 2.03 | hill | 16.89 | 6.28 | 16.96 | rise at T = 23.7 ps, +31.5 ps from T* | 5.08, 5.08 | -23.39 | 3.09, 3.90 | 4.24, 1.55 | 16 |
| sg13g2_nand3_1 A->Y when B&C | 2.03 | free | 1.89 | 2.74 | 2.22 | fall at T = -2.7 ps, +0.1 ps from T* | 1.03, 0.70 | -5.55 | 0.00, 0.00 | 0.01, 1.81 | 42 |
| sg13g2_nand3_1 B->Y when A&C | 3.05 | exp | 6.66 | 4.25 | 6.65 | rise at T = -0.9 ps, +8.3 ps from T* | 2.18, 2.18 | -9.52 | 1.02, 1.14 | 1.38, 1.08 | 13 |
| sg13g2_nand3_1 B->Y when A&C | 3.05 | hill | 18.52 | 7.08 | 18.61 | rise at T = 23.8 ps, +33.1 ps from T* | 5.13, 5.13 | -25.06 | 3.07, 3.95 | 4.36, 0.92 | 16 |
| sg13g2_nand3_1 B->Y when A&C | 3.05 | free | 2.96 | 2.97 | 3.46 | fall at T = -1.9 ps, +0.1 ps from T* | 1.95, 0.80 | -5.87 | 0.00, 0.00 | 0.01, 2.43 | 44 |
| sg13g2_nand3_1 C->Y when A&B | 3.27 | exp | 6.74 | 4.48 | 6.68 | rise at T = -0.3 ps, +8.6 ps from T* | 1.97, 2.22 | -9.19 | 1.03, 1.12 | 1.22, 1.30 | 12 |
| sg13g2_nand3_1 C->Y when A&B | 3.27 | hill | 19.93 | 7.87 | 20.03 | rise at T = 25.1 ps, +34.0 ps from T* | 5.00, 5.00 | -26.21 | 3.02, 4.03 | 4.29, 0.61 | 15 |
| sg13g2_nand3_1 C->Y when A&B | 3.27 | free | 3.29 | 2.43 | 4.12 | fall at T = -1.2 ps, +0.1 ps from T* | 2.07, 0.76 | +5.68 | 0.00, 0.00 | 0.02, 2.37 | 48 |
| sg13g2_xor2_1 A->X when !B | 9.61 | exp | 12.81 | 9.90 | 13.98 | rise at T = -23.4 ps, +0.1 ps from T* | 2.28, 2.25 | -16.14 | 1.45, 0.47 | 1.85, 3.84 | 18 |
| sg13g2_xor2_1 A->X when !B | 9.61 | hill | 22.96 | 22.96 | 23.14 | fall at T = -44.1 ps, +0.1 ps from T* | 4.96, 4.96 | -29.78 | 4.03, 1.53 | 5.49, 2.58 | 22 |
| sg13g2_xor2_1 A->X when !B | 9.61 | free | 8.48 | 3.64 | 9.70 | rise at T = -23.4 ps, +0.1 ps from T* | 1.61, 0.37 | +10.09 | 0.00, 0.00 | 0.00, 4.20 | 149 |
| sg13g2_xor2_1 A->X when B | 1.55 | exp | 7.65 | 5.20 | 7.63 | fall at T = -1.0 ps, +7.8 ps from T* | 1.49, 1.42 | -9.40 | 1.16, 1.06 | 0.49, 0.62 | 12 |
| sg13g2_xor2_1 A->X when B | 1.55 | hill | 20.93 | 9.63 | 20.70 | fall at T = 11.2 ps, +20.0 ps from T* | 4.09, 4.09 | -23.88 | 3.73, 3.31 | 1.79, 3.31 | 15 |
| sg13g2_xor2_1 A->X when B | 1.55 | free | 2.36 | 1.93 | 3.05 | rise at T = -5.0 ps, +0.1 ps from T* | 1.01, 0.36 | +4.54 | 0.00, 0.00 | 0.86, 0.05 | 44 |
| sg13g2_xor2_1 B->X when !A | 5.89 | exp | 9.15 | 8.32 | 9.51 | fall at T = -25.1 ps, +11.8 ps from T* | 1.27, 1.27 | -9.05 | 1.27, 0.75 | 1.59, 2.26 | 15 |
| sg13g2_xor2_1 B->X when !A | 5.89 | hill | 18.93 | 18.93 | 19.01 | fall at T = -36.8 ps, +0.1 ps from T* | 3.88, 3.88 | -27.98 | 3.88, 2.09 | 5.04, 0.65 | 17 |
| sg13g2_xor2_1 B->X when !A | 5.89 | free | 5.32 | 3.96 | 6.11 | rise at T = -22.7 ps, +0.1 ps from T* | 1.22, 0.64 | +7.28 | 0.00, 0.00 | 0.01, 3.07 | 106 |
| sg13g2_xor2_1 B->X when A | 1.71 | exp | 7.38 | 5.06 | 7.36 | fall at T = -1.1 ps, +7.3 ps from T* | 1.88, 1.88 | -10.55 | 1.12, 1.01 | 0.76, 0.65 | 11 |
| sg13g2_xor2_1 B->X when A | 1.71 | hill | 19.50 | 8.95 | 19.26 | fall at T = 11.2 ps, +19.6 ps from T* | 4.59, 4.59 | -22.30 | 3.75, 3.19 | 1.40, 3.40 | 14 |
| sg13g2_xor2_1 B->X when A | 1.71 | free | 2.38 | 2.52 | 2.93 | rise at T = -3.2 ps, +0.1 ps from T* | 0.71, 0.34 | -4.10 | 0.00, 0.00 | 1.15, 0.01 | 47 |

## The free channel against the floor

| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |
|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.13 | 2.43 | 3.03 | 0.34 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.14 | 1.84 | 2.27 | 0.24 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | 0.70 | 0.89 | 0.32 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.91 | 1.19 | 1.52 | 0.52 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.96 | 1.12 | 1.44 | 0.49 |
| sg13g2_buf_8 A->X | 0.00 | 1.05 | 1.58 | 0.44 |
| sg13g2_inv_2 A->Y | 0.00 | 0.88 | 1.36 | 0.56 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.92 | 2.96 | 4.12 | 0.42 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.41 | 3.54 | 4.64 | 0.40 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.13 | 3.03 | 3.96 | 0.37 |
| sg13g2_mux2_1 A1->X when A0&S | 3.10 | 3.36 | 4.39 | 0.38 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.42 | 6.91 | 4.51 | 1.88 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.35 | 2.03 | 2.50 | 0.20 |
| sg13g2_nand3_1 A->Y when B&C | 2.03 | 1.89 | 2.22 | 0.70 |
| sg13g2_nand3_1 B->Y when A&C | 3.05 | 2.96 | 3.46 | 0.80 |
| sg13g2_nand3_1 C->Y when A&B | 3.27 | 3.29 | 4.12 | 0.76 |
| sg13g2_xor2_1 A->X when !B | 9.61 | 8.48 | 9.70 | 0.37 |
| sg13g2_xor2_1 A->X when B | 1.55 | 2.36 | 3.05 | 0.36 |
| sg13g2_xor2_1 B->X when !A | 5.89 | 5.32 | 6.11 | 0.64 |
| sg13g2_xor2_1 B->X when A | 1.71 | 2.38 | 2.93 | 0.34 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 6.62 | 5.33 to 12.81 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 8.80 | 10.82 to 22.96 | the multi-input cell fits worse than the inverter |
| free | 1.05 | 0.70 to 8.48 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_a21oi_1 A1->Y when A2&!B1 2.13, sg13g2_a21oi_1 A2->Y when A1&!B1 1.14, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.00, sg13g2_a21oi_1 B1->Y when !A1&A2 0.91, sg13g2_a21oi_1 B1->Y when A1&!A2 0.96, sg13g2_buf_8 A->X 0.00, sg13g2_inv_2 A->Y 0.00, sg13g2_mux2_1 A0->X when !A1&!S 2.92, sg13g2_mux2_1 A0->X when A1&!S 3.41, sg13g2_mux2_1 A1->X when !A0&S 2.13, sg13g2_mux2_1 A1->X when A0&S 3.10, sg13g2_mux2_1 S->X when !A0&A1 2.42, sg13g2_mux2_1 S->X when A0&!A1 1.35, sg13g2_nand3_1 A->Y when B&C 2.03, sg13g2_nand3_1 B->Y when A&C 3.05, sg13g2_nand3_1 C->Y when A&B 3.27, sg13g2_xor2_1 A->X when !B 9.61, sg13g2_xor2_1 A->X when B 1.55, sg13g2_xor2_1 B->X when !A 5.89, sg13g2_xor2_1 B->X when A 1.71.

## Step proof

The smallest pulse and the three train widths nearest it are run again at 0.2 ps. Each sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. The method allows 0.2 of the bound.

| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths | runs | s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | 1 | 0.028 | 87.08 (87.02) | 0.014 | 0 | 7 | 23 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | 1 | 0.051 | 106.92 (106.86) | 0.011 | 0 | 7 | 19 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | 1 | 0.017 | 88.91 (88.88) | 0.006 | 0 | 7 | 18 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | 1 | 0.043 | 114.93 (114.83) | 0.017 | 0 | 7 | 17 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | 1 | 0.023 | 44.64 (44.57) | 0.029 | 0 | 7 | 16 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | 1 | 0.067 | 75.67 (75.57) | 0.026 | 0 | 7 | 18 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | 1 | 0.024 | 44.65 (44.59) | 0.028 | 0 | 7 | 18 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | 1 | 0.066 | 100.53 (100.40) | 0.026 | 0 | 7 | 16 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | 1 | 0.027 | 44.90 (44.84) | 0.028 | 0 | 7 | 18 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | 1 | 0.060 | 111.05 (110.98) | 0.013 | 0 | 7 | 17 |
| sg13g2_buf_8 A->X | high | 1 | 0.011 | 48.64 (48.60) | 0.017 | 0 | 7 | 13 |
| sg13g2_buf_8 A->X | low | 1 | 0.003 | 51.59 (51.61) | 0.009 | 1 | 7 | 14 |
| sg13g2_inv_2 A->Y | high | 1 | 0.007 | 35.32 (35.31) | 0.005 | 0 | 7 | 13 |
| sg13g2_inv_2 A->Y | low | 1 | 0.004 | 36.66 (36.67) | 0.007 | 1 | 7 | 11 |
| sg13g2_mux2_1 A0->X when !A1&!S | high | 1 | 0.003 | 83.44 (83.45) | 0.001 | 0 | 7 | 29 |
| sg13g2_mux2_1 A0->X when !A1&!S | low | 1 | 0.009 | 115.91 (115.91) | 0.001 | 0 | 7 | 30 |
| sg13g2_mux2_1 A0->X when A1&!S | high | 1 | 0.003 | 79.58 (79.55) | 0.007 | 0 | 7 | 33 |
| sg13g2_mux2_1 A0->X when A1&!S | low | 1 | 0.012 | 116.71 (116.70) | 0.001 | 0 | 7 | 31 |
| sg13g2_mux2_1 A1->X when !A0&S | high | 1 | 0.001 | 83.29 (83.29) | 0.001 | 0 | 7 | 30 |
| sg13g2_mux2_1 A1->X when !A0&S | low | 1 | 0.008 | 115.73 (115.69) | 0.006 | 0 | 7 | 30 |
| sg13g2_mux2_1 A1->X when A0&S | high | 1 | 0.003 | 79.83 (79.83) | 0.001 | 0 | 7 | 28 |
| sg13g2_mux2_1 A1->X when A0&S | low | 1 | 0.012 | 116.70 (116.66) | 0.007 | 0 | 7 | 29 |
| sg13g2_mux2_1 S->X when !A0&A1 | high | 1 | 0.002 | 85.19 (85.16) | 0.008 | 0 | 7 | 30 |
| sg13g2_mux2_1 S->X when !A0&A1 | low | 1 | 0.005 | 118.75 (118.75) | 0.000 | 0 | 7 | 30 |
| sg13g2_mux2_1 S->X when A0&!A1 | high | 1 | 0.002 | 121.56 (121.53) | 0.004 | 0 | 7 | 29 |
| sg13g2_mux2_1 S->X when A0&!A1 | low | 1 | 0.010 | 88.70 (88.70) | 0.000 | 0 | 7 | 28 |
| sg13g2_nand3_1 A->Y when B&C | high | 1 | 0.060 | 111.22 (111.13) | 0.016 | 0 | 7 | 22 |
| sg13g2_nand3_1 A->Y when B&C | low | 1 | 0.035 | 54.54 (54.47) | 0.025 | 0 | 7 | 21 |
| sg13g2_nand3_1 B->Y when A&C | high | 1 | 0.045 | 117.63 (117.57) | 0.010 | 0 | 7 | 21 |
| sg13g2_nand3_1 B->Y when A&C | low | 1 | 0.032 | 59.60 (59.56) | 0.014 | 0 | 7 | 18 |
| sg13g2_nand3_1 C->Y when A&B | high | 1 | 0.061 | 121.15 (121.06) | 0.015 | 0 | 7 | 18 |
| sg13g2_nand3_1 C->Y when A&B | low | 1 | 0.034 | 63.27 (63.23) | 0.013 | 0 | 7 | 17 |
| sg13g2_xor2_1 A->X when !B | high | 1 | 0.007 | 102.88 (102.85) | 0.006 | 0 | 7 | 34 |
| sg13g2_xor2_1 A->X when !B | low | 1 | 0.016 | 98.49 (98.45) | 0.007 | 0 | 7 | 31 |
| sg13g2_xor2_1 A->X when B | high | 1 | 0.010 | 92.30 (92.31) | 0.001 | 0 | 7 | 24 |
| sg13g2_xor2_1 A->X when B | low | 1 | 0.036 | 119.39 (119.33) | 0.010 | 0 | 7 | 27 |
| sg13g2_xor2_1 B->X when !A | high | 1 | 0.016 | 107.79 (107.77) | 0.005 | 0 | 13 | 43 |
| sg13g2_xor2_1 B->X when !A | low | 1 | 0.017 | 92.27 (92.23) | 0.008 | 0 | 7 | 26 |
| sg13g2_xor2_1 B->X when A | high | 1 | 0.025 | 89.71 (89.68) | 0.007 | 0 | 7 | 29 |
| sg13g2_xor2_1 B->X when A | low | 1 | 0.037 | 110.78 (110.71) | 0.012 | 0 | 7 | 25 |

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.30 ps, tau_up 144.21 ps, tau_down 135.82 ps, Vth 0.537 | 2.6e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.72 ps, tau_up 125.35 ps, tau_down 94.23 ps, n_down/n_up 0.928 | 1.8e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 116.17 ps up, 91.18 ps down, T* -9.31 ps, 19 knots, tail slopes of s 0.0081 and 0.0111 per ps | 3.3e-92 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.33 ps, tau_up 158.54 ps, tau_down 137.50 ps, Vth 0.528 | 5.9e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.72 ps, tau_up 134.40 ps, tau_down 98.19 ps, n_down/n_up 0.946 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 124.56 ps up, 95.12 ps down, T* -9.74 ps, 19 knots, tail slopes of s 0.0075 and 0.0113 per ps | 1.2e-93 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.38 ps, tau_up 114.20 ps, tau_down 60.26 ps, Vth 0.490 | 1.0e-62 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.80 ps, tau_up 85.01 ps, tau_down 48.25 ps, n_down/n_up 1.037 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 80.17 ps up, 48.13 ps down, T* -4.90 ps, 19 knots, tail slopes of s 0.0111 and 0.0246 per ps | 5.7e-103 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.09 ps, tau_up 153.81 ps, tau_down 62.35 ps, Vth 0.496 | 1.9e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.41 ps, tau_up 117.24 ps, tau_down 49.17 ps, n_down/n_up 1.029 | 7.4e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 106.82 ps up, 48.29 ps down, T* -6.44 ps, 19 knots, tail slopes of s 0.0079 and 0.0255 per ps | 2.2e-114 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.61 ps, tau_up 144.95 ps, tau_down 74.97 ps, Vth 0.555 | 4.1e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.86 ps, tau_up 131.94 ps, tau_down 49.31 ps, n_down/n_up 0.923 | 5.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 117.40 ps up, 48.49 ps down, T* -6.39 ps, 19 knots, tail slopes of s 0.0077 and 0.0252 per ps | 2.7e-110 |
| exp/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 20.50 ps, tau_up 55.86 ps, tau_down 67.40 ps, Vth 0.524 | 3.8e-63 |
| hill/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 21.20 ps, tau_up 45.89 ps, tau_down 47.34 ps, n_down/n_up 0.942 | 3.7e-61 |
| free/typ_1p20V_25C/sg13g2_buf_8/A-X | steady 59.03 ps up, 61.15 ps down, T* -10.93 ps, 19 knots, tail slopes of s 0.0179 and 0.0202 per ps | 2.9e-91 |
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.78 ps, tau_up 50.85 ps, tau_down 37.86 ps, Vth 0.453 | 3.6e-63 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.50 ps, tau_up 32.78 ps, tau_down 32.94 ps, n_down/n_up 1.112 | 1.8e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.86 ps up, 33.09 ps down, T* +1.58 ps, 19 knots, tail slopes of s 0.0281 and 0.0248 per ps | 1.3e-85 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.26 ps, tau_up 87.35 ps, tau_down 210.58 ps, Vth 0.605 | 2.7e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.73 ps, tau_up 93.44 ps, tau_down 115.54 ps, n_down/n_up 0.787 | 7.4e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 116.40 ps up, 141.33 ps down, T* -33.06 ps, 19 knots, tail slopes of s 0.0107 and 0.0096 per ps | 3.0e-91 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.41 ps, tau_up 77.04 ps, tau_down 231.64 ps, Vth 0.632 | 1.5e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.89 ps, tau_up 89.55 ps, tau_down 115.08 ps, n_down/n_up 0.737 | 1.7e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 113.79 ps up, 142.50 ps down, T* -34.46 ps, 19 knots, tail slopes of s 0.0124 and 0.0094 per ps | 1.2e-95 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.52 ps, tau_up 87.86 ps, tau_down 206.42 ps, Vth 0.600 | 2.6e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 43.01 ps, tau_up 92.61 ps, tau_down 115.14 ps, n_down/n_up 0.795 | 8.6e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 116.15 ps up, 141.24 ps down, T* -33.02 ps, 19 knots, tail slopes of s 0.0108 and 0.0096 per ps | 2.3e-90 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.33 ps, tau_up 78.81 ps, tau_down 226.37 ps, Vth 0.624 | 5.9e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.81 ps, tau_up 89.64 ps, tau_down 115.52 ps, n_down/n_up 0.749 | 7.2e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 113.91 ps up, 142.60 ps down, T* -34.25 ps, 19 knots, tail slopes of s 0.0122 and 0.0094 per ps | 1.8e-94 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.56 ps, tau_up 86.26 ps, tau_down 221.40 ps, Vth 0.613 | 1.0e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 47.06 ps, tau_up 94.83 ps, tau_down 117.61 ps, n_down/n_up 0.769 | 7.0e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 121.51 ps up, 147.50 ps down, T* -36.58 ps, 19 knots, tail slopes of s 0.0113 and 0.0094 per ps | 7.2e-94 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 73.42 ps, tau_up 93.05 ps, tau_down 209.12 ps, Vth 0.591 | 5.0e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 74.08 ps, tau_up 95.62 ps, tau_down 119.49 ps, n_down/n_up 0.804 | 8.9e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 149.91 ps up, 176.05 ps down, T* -61.27 ps, 19 knots, tail slopes of s 0.0108 and 0.0091 per ps | 1.7e-92 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.10 ps, tau_up 96.91 ps, tau_down 137.33 ps, Vth 0.421 | 6.4e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.40 ps, tau_up 58.77 ps, tau_down 134.82 ps, n_down/n_up 1.153 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.31 ps up, 118.99 ps down, T* -7.71 ps, 19 knots, tail slopes of s 0.0156 and 0.0090 per ps | 2.4e-97 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.37 ps, tau_up 106.51 ps, tau_down 141.41 ps, Vth 0.411 | 4.0e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.70 ps, tau_up 62.36 ps, tau_down 143.28 ps, n_down/n_up 1.183 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.59 ps up, 126.92 ps down, T* -9.23 ps, 19 knots, tail slopes of s 0.0139 and 0.0084 per ps | 1.1e-95 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.72 ps, tau_up 117.44 ps, tau_down 138.69 ps, Vth 0.396 | 1.9e-62 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 9.06 ps, tau_up 65.22 ps, tau_down 147.16 ps, n_down/n_up 1.225 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.54 ps up, 130.01 ps down, T* -8.77 ps, 19 knots, tail slopes of s 0.0119 and 0.0082 per ps | 2.7e-91 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.31 ps, tau_up 63.53 ps, tau_down 425.64 ps, Vth 0.829 | 3.5e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.57 ps, tau_up 131.11 ps, tau_down 85.77 ps, n_down/n_up 0.501 | 3.3e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | steady 147.06 ps up, 122.00 ps down, T* -44.19 ps, 19 knots, tail slopes of s 0.0070 and 0.0137 per ps | 1.4e-98 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.55 ps, tau_up 158.65 ps, tau_down 145.98 ps, Vth 0.540 | 1.3e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.95 ps, tau_up 139.14 ps, tau_down 100.57 ps, n_down/n_up 0.923 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | steady 128.20 ps up, 97.40 ps down, T* -9.09 ps, 19 knots, tail slopes of s 0.0075 and 0.0108 per ps | 1.6e-93 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 37.48 ps, tau_up 97.30 ps, tau_down 227.22 ps, Vth 0.698 | 1.6e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 37.79 ps, tau_up 134.96 ps, tau_down 89.27 ps, n_down/n_up 0.671 | 9.7e-62 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | steady 144.66 ps up, 115.04 ps down, T* -36.92 ps, 18 knots, tail slopes of s 0.0071 and 0.0128 per ps | 3.8e-96 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.45 ps, tau_up 141.98 ps, tau_down 145.78 ps, Vth 0.553 | 7.2e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.89 ps, tau_up 129.59 ps, tau_down 96.01 ps, n_down/n_up 0.896 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | steady 119.16 ps up, 93.03 ps down, T* -8.46 ps, 19 knots, tail slopes of s 0.0081 and 0.0107 per ps | 2.7e-91 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns. The cell's first-edge shift is the worst distance of a pulse's first output edge from the cell's own steady delay over the pulse trains, and its ratio to the bound, which is what a channel without the pulse shift would miss by.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 87.08 | 84.42 | 94.23 | 81.87 | 5.16 | 2.296 | +3.51 (0.77) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 106.92 | 111.08 | 125.35 | 106.86 | 5.16 | 0.039 | -4.62 (0.79) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 88.91 | 87.69 | 98.19 | 85.38 | 3.43 | 2.308 | +3.69 (0.78) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 114.93 | 119.18 | 134.40 | 114.82 | 3.43 | 1.158 | -2.37 (0.38) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 44.64 | 43.03 | 48.25 | 43.23 | 1.02 | 0.049 | -3.92 (1.63) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 75.67 | 76.81 | 85.01 | 75.28 | 1.02 | -0.028 | -3.47 (0.86) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 44.65 | 43.66 | 49.17 | 41.85 | 2.65 | 0.133 | -3.92 (1.62) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 100.53 | 105.52 | 117.24 | 100.38 | 2.65 | -0.009 | -4.67 (0.87) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 44.90 | 44.16 | 49.31 | 42.10 | 2.76 | -0.177 | -3.92 (1.62) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 111.05 | 117.31 | 131.94 | 111.01 | 2.76 | 0.024 | -4.84 (0.82) |
| sg13g2_buf_8 A->X | high | fall | 48.64 | 41.47 | 45.89 | 48.10 | 0.83 | 0.039 | +8.38 (2.84) |
| sg13g2_buf_8 A->X | low | rise | 51.59 | 43.56 | 47.34 | 50.22 | 0.83 | -0.042 | +9.55 (3.12) |
| sg13g2_inv_2 A->Y | high | rise | 35.32 | 29.98 | 32.94 | 34.67 | 0.57 | 0.011 | +4.84 (2.42) |
| sg13g2_inv_2 A->Y | low | fall | 36.66 | 30.68 | 32.78 | 35.44 | 0.57 | -0.011 | +5.79 (2.90) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 83.44 | 81.03 | 93.44 | 83.34 | 7.55 | 2.817 | +14.39 (2.47) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 115.91 | 105.99 | 115.54 | 108.27 | 7.55 | -0.019 | +10.32 (1.46) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 79.58 | 76.95 | 89.55 | 79.33 | 8.42 | 0.063 | +18.69 (3.28) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 116.71 | 106.41 | 115.08 | 108.04 | 8.42 | 1.458 | +7.08 (0.99) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 83.29 | 80.42 | 92.61 | 83.13 | 7.35 | 2.856 | +13.64 (2.35) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 115.73 | 105.58 | 115.14 | 108.22 | 7.35 | -0.039 | +9.66 (1.37) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 79.83 | 77.15 | 89.64 | 79.66 | 8.19 | 0.017 | +19.27 (3.38) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 116.70 | 106.66 | 115.52 | 108.35 | 8.19 | 1.489 | +6.90 (0.97) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 85.19 | 81.93 | 94.83 | 84.93 | 7.58 | 1.654 | +21.28 (3.50) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 118.75 | 108.29 | 117.61 | 110.91 | 7.58 | 1.155 | +13.22 (1.79) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 121.56 | 109.86 | 119.49 | 114.79 | 6.71 | 1.655 | +14.28 (1.62) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 88.70 | 83.27 | 95.62 | 88.65 | 6.71 | 2.029 | +24.76 (3.30) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.22 | 118.73 | 134.82 | 111.27 | 5.00 | -0.127 | -5.56 (0.93) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 54.54 | 53.00 | 58.77 | 49.60 | 5.00 | 0.000 | -2.81 (0.98) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 117.63 | 125.76 | 143.28 | 117.69 | 7.30 | -0.051 | -5.98 (0.94) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 59.60 | 56.37 | 62.36 | 52.36 | 7.30 | 1.818 | +6.64 (2.16) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 121.15 | 128.57 | 147.16 | 121.25 | 7.59 | 0.023 | -5.04 (0.78) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.27 | 59.16 | 65.22 | 55.78 | 7.59 | 3.193 | +7.45 (2.31) |
| sg13g2_xor2_1 A->X when !B | high | fall | 102.88 | 112.38 | 131.11 | 102.88 | 20.67 | 1.606 | -5.51 (0.75) |
| sg13g2_xor2_1 A->X when !B | low | rise | 98.49 | 79.57 | 85.77 | 77.81 | 20.67 | 0.261 | +10.71 (1.76) |
| sg13g2_xor2_1 A->X when B | high | rise | 92.30 | 90.03 | 100.57 | 88.31 | 3.71 | 2.627 | +5.17 (1.06) |
| sg13g2_xor2_1 A->X when B | low | fall | 119.39 | 123.10 | 139.14 | 119.11 | 3.71 | 1.258 | -1.96 (0.31) |
| sg13g2_xor2_1 B->X when !A | high | fall | 107.79 | 116.34 | 134.96 | 107.74 | 14.10 | -0.017 | +9.36 (1.29) |
| sg13g2_xor2_1 B->X when !A | low | rise | 92.27 | 81.86 | 89.27 | 78.12 | 14.10 | -1.287 | +6.78 (1.18) |
| sg13g2_xor2_1 B->X when A | high | rise | 89.71 | 86.30 | 96.01 | 84.57 | 5.06 | 2.470 | -3.10 (0.67) |
| sg13g2_xor2_1 B->X when A | low | fall | 110.78 | 114.39 | 129.59 | 110.70 | 5.06 | -0.065 | -4.11 (0.69) |
