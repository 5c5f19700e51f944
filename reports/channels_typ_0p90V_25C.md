# Involution channels at typ_0p90V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 12 min 23 s, kept on 2026-12-22 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (12.90 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first edge at every width and at the two wide pulses that give the steady delays. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

59 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 9.81, first edge 1.84, smallest pulse high 0.27, low 0.49 (floor 4.51)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 24.79, first edge 4.72, smallest pulse high 1.92, low 3.47 (floor 4.51)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 4.70, first edge 0.39, smallest pulse high 1.02, low 0.01 (floor 4.51)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 11.73, first edge 1.17, smallest pulse high 0.24, low 0.50 (floor 2.38)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 25.27, first edge 4.09, smallest pulse high 2.07, low 3.45 (floor 2.38)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 3.53, first edge 0.24, smallest pulse high 0.67, low 0.02 (floor 2.38)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 7.15, first edge 2.38, smallest pulse high 0.23, low 0.20 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 19.68, first edge 7.41, smallest pulse high 2.36, low 2.50 (floor 0.00)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 9.92, first edge 2.49, smallest pulse high 0.04, low 0.89 (floor 0.44)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 22.00, first edge 7.47, smallest pulse high 2.59, low 3.38 (floor 0.44)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.40, first edge 0.31, smallest pulse high 0.66, low 0.01 (floor 0.44)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 10.16, first edge 2.37, smallest pulse high 0.17, low 0.91 (floor 1.12)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 25.64, first edge 6.99, smallest pulse high 2.19, low 3.70 (floor 1.12)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 1.75, first edge 0.36, smallest pulse high 0.85, low 0.06 (floor 1.12)
- exp/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 9.30, first edge 1.20, smallest pulse high 1.38, low 1.68 (floor 0.01)
- hill/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 15.01, first edge 3.16, smallest pulse high 0.98, low 0.22 (floor 0.01)
- free/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 1.20, first edge 0.53, smallest pulse high 0.14, low 0.49 (floor 0.01)
- exp/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 7.10, first edge 1.10, smallest pulse high 2.10, low 2.82 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 11.91, first edge 3.33, smallest pulse high 0.03, low 1.33 (floor 0.00)
- free/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 1.48, first edge 0.45, smallest pulse high 0.07, low 0.76 (floor 0.00)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 9.03, first edge 2.49, smallest pulse high 0.27, low 1.73 (floor 4.08)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 16.09, first edge 4.94, smallest pulse high 3.00, low 0.15 (floor 4.08)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.23, first edge 0.59, smallest pulse high 0.08, low 1.01 (floor 4.08)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 9.61, first edge 1.84, smallest pulse high 0.90, low 0.96 (floor 2.43)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 14.96, first edge 4.03, smallest pulse high 2.30, low 0.69 (floor 2.43)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 5.05, first edge 0.70, smallest pulse high 0.06, low 0.81 (floor 2.43)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 10.19, first edge 1.25, smallest pulse high 0.41, low 1.69 (floor 2.06)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 15.55, first edge 4.58, smallest pulse high 2.51, low 0.14 (floor 2.06)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 4.32, first edge 0.54, smallest pulse high 0.01, low 0.92 (floor 2.06)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 9.12, first edge 1.72, smallest pulse high 1.22, low 1.12 (floor 0.95)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 15.11, first edge 3.47, smallest pulse high 1.78, low 0.58 (floor 0.95)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 3.30, first edge 0.51, smallest pulse high 0.04, low 0.73 (floor 0.95)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 9.81, first edge 1.04, smallest pulse high 0.76, low 1.31 (floor 2.28)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 14.50, first edge 3.54, smallest pulse high 2.24, low 0.48 (floor 2.28)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 14.08, first edge 4.43, smallest pulse high 0.06, low 0.81 (floor 2.28)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 5.77, first edge 0.64, smallest pulse high 2.42, low 2.24 (floor 1.02)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 9.05, first edge 2.31, smallest pulse high 0.85, low 0.31 (floor 1.02)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 8.91, first edge 3.97, smallest pulse high 0.82, low 0.15 (floor 1.02)
- exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 12.60, first edge 2.59, smallest pulse high 1.61, low 0.13 (floor 4.52)
- hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 34.66, first edge 5.80, smallest pulse high 4.67, low 2.13 (floor 4.52)
- free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.86, first edge 1.17, smallest pulse high 0.00, low 1.97 (floor 4.52)
- exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 9.66, first edge 2.05, smallest pulse high 1.18, low 0.64 (floor 5.44)
- hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 32.10, first edge 5.44, smallest pulse high 4.37, low 1.46 (floor 5.44)
- free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.52, first edge 0.94, smallest pulse high 0.01, low 2.39 (floor 5.44)
- exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 9.81, first edge 1.60, smallest pulse high 0.79, low 0.75 (floor 5.56)
- hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 30.39, first edge 5.32, smallest pulse high 4.14, low 1.22 (floor 5.56)
- free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.41, first edge 1.06, smallest pulse high 0.01, low 2.25 (floor 5.56)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 11.76, first edge 2.57, smallest pulse high 2.31, low 3.29 (floor 12.25)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 29.71, first edge 5.26, smallest pulse high 5.96, low 2.05 (floor 12.25)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 7.39, first edge 0.58, smallest pulse high 0.00, low 3.62 (floor 12.25)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 13.29, first edge 1.20, smallest pulse high 0.39, low 0.40 (floor 2.94)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 26.07, first edge 4.08, smallest pulse high 1.85, low 3.41 (floor 2.94)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 4.18, first edge 0.36, smallest pulse high 0.74, low 0.03 (floor 2.94)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 9.77, first edge 1.62, smallest pulse high 0.95, low 2.11 (floor 8.24)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 21.09, first edge 4.38, smallest pulse high 4.88, low 0.74 (floor 8.24)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 4.32, first edge 1.34, smallest pulse high 0.00, low 2.68 (floor 8.24)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 11.09, first edge 1.47, smallest pulse high 0.47, low 0.35 (floor 4.41)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 26.17, first edge 4.65, smallest pulse high 1.59, low 3.51 (floor 4.41)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 4.66, first edge 0.40, smallest pulse high 1.09, low 0.00 (floor 4.41)

## Released

1 of 60 channels meet every bound and are in the released channel file.

- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 0.71, first edge 0.27, smallest pulse high 0.13, low 0.14 (floor 0.00)

## Convergence

Every fit converged (60 fits).

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.

| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point | first edge before, after | largest shift ps | steady-delay error rise, fall | smallest pulse ratio high, low | evaluations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.51 | exp | 9.81 | 5.12 | 9.81 | fall at T = -12.8 ps, +8.5 ps from T* | 2.17, 1.84 | -18.24 | 0.73, 1.03 | 0.27, 0.49 | 11 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.51 | hill | 24.79 | 16.89 | 21.69 | fall at T = 14.9 ps, +36.2 ps from T* | 4.72, 4.72 | -38.98 | 3.46, 3.13 | 1.92, 3.47 | 16 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.51 | free | 4.70 | 6.73 | 6.17 | rise at T = -12.0 ps, +0.2 ps from T* | 1.08, 0.39 | -11.46 | 0.00, 0.00 | 1.02, 0.01 | 54 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.38 | exp | 11.73 | 5.50 | 11.73 | fall at T = -11.0 ps, +9.2 ps from T* | 1.38, 1.17 | -15.29 | 0.85, 0.84 | 0.24, 0.50 | 13 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.38 | hill | 25.27 | 20.68 | 21.77 | fall at T = 18.9 ps, +39.1 ps from T* | 4.09, 4.09 | -42.86 | 3.57, 3.02 | 2.07, 3.45 | 17 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.38 | free | 3.53 | 3.70 | 4.56 | rise at T = -13.9 ps, +0.2 ps from T* | 0.67, 0.24 | +6.13 | 0.00, 0.00 | 0.67, 0.02 | 48 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | exp | 7.15 | 5.29 | 7.00 | rise at T = -0.5 ps, +14.3 ps from T* | 4.74, 2.38 | -18.82 | 0.92, 0.89 | 0.23, 0.20 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | hill | 19.68 | 6.01 | 20.16 | rise at T = -0.5 ps, +14.3 ps from T* | 7.41, 7.41 | -29.06 | 3.05, 3.15 | 2.36, 2.50 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | free | 0.71 | 7.77 | 0.91 | fall at T = 49.0 ps, +63.4 ps from T* | 3.68, 0.27 | -14.72 | 0.00, 0.00 | 0.13, 0.14 | 52 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.44 | exp | 9.92 | 4.05 | 10.05 | fall at T = -5.3 ps, +12.4 ps from T* | 4.80, 2.49 | -21.31 | 1.02, 0.94 | 0.04, 0.89 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.44 | hill | 22.00 | 10.88 | 24.50 | fall at T = 33.9 ps, +51.7 ps from T* | 7.47, 7.47 | -33.88 | 3.31, 3.20 | 2.59, 3.38 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.44 | free | 1.40 | 8.28 | 1.89 | rise at T = -15.1 ps, +0.1 ps from T* | 3.69, 0.31 | -14.77 | 0.00, 0.00 | 0.66, 0.01 | 54 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.12 | exp | 10.16 | 4.64 | 10.37 | fall at T = -4.4 ps, +13.6 ps from T* | 4.59, 2.37 | -21.68 | 0.98, 0.77 | 0.17, 0.91 | 11 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.12 | hill | 25.64 | 8.55 | 25.65 | fall at T = 38.5 ps, +56.5 ps from T* | 6.99, 6.99 | -39.58 | 3.56, 2.80 | 2.19, 3.70 | 16 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.12 | free | 1.75 | 8.46 | 2.58 | rise at T = -15.1 ps, +0.1 ps from T* | 3.68, 0.36 | -14.78 | 0.00, 0.00 | 0.85, 0.06 | 52 |
| sg13g2_buf_8 A->X | 0.01 | exp | 9.30 | 6.32 | 9.07 | rise at T = -3.6 ps, +20.4 ps from T* | 2.31, 1.20 | -13.40 | 1.20, 1.15 | 1.38, 1.68 | 15 |
| sg13g2_buf_8 A->X | 0.01 | hill | 15.01 | 8.40 | 14.89 | fall at T = -20.9 ps, +4.9 ps from T* | 4.06, 3.16 | -23.20 | 3.16, 2.78 | 0.98, 0.22 | 16 |
| sg13g2_buf_8 A->X | 0.01 | free | 1.20 | 8.17 | 2.09 | rise at T = -21.1 ps, +2.9 ps from T* | 3.27, 0.53 | +21.93 | 0.00, 0.00 | 0.14, 0.49 | 44 |
| sg13g2_inv_2 A->Y | 0.00 | exp | 7.10 | 5.19 | 7.35 | rise at T = 9.6 ps, +13.4 ps from T* | 4.08, 1.10 | -11.81 | 1.02, 1.10 | 2.10, 2.82 | 12 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 11.91 | 5.29 | 11.79 | rise at T = 16.7 ps, +20.6 ps from T* | 6.62, 3.33 | -18.99 | 2.69, 3.33 | 0.03, 1.33 | 15 |
| sg13g2_inv_2 A->Y | 0.00 | free | 1.48 | 4.11 | 1.92 | fall at T = -1.6 ps, +0.1 ps from T* | 2.83, 0.45 | -8.19 | 0.00, 0.00 | 0.07, 0.76 | 37 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | exp | 9.03 | 7.42 | 9.00 | fall at T = -52.9 ps, +11.9 ps from T* | 2.37, 2.49 | -20.96 | 1.29, 0.58 | 0.27, 1.73 | 14 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | hill | 16.09 | 14.37 | 14.80 | fall at T = -34.3 ps, +30.6 ps from T* | 4.94, 4.94 | -51.79 | 3.74, 1.92 | 3.00, 0.15 | 17 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | free | 7.23 | 6.41 | 5.69 | rise at T = -46.7 ps, +6.6 ps from T* | 2.56, 0.59 | +34.70 | 0.00, 0.00 | 0.08, 1.01 | 125 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.43 | exp | 9.61 | 7.28 | 9.65 | fall at T = -45.1 ps, +19.2 ps from T* | 2.66, 1.84 | +24.84 | 0.91, 1.16 | 0.90, 0.96 | 14 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.43 | hill | 14.96 | 12.58 | 15.88 | fall at T = -33.9 ps, +30.4 ps from T* | 4.12, 4.03 | -47.95 | 3.31, 2.54 | 2.30, 0.69 | 17 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.43 | free | 5.05 | 8.17 | 4.49 | rise at T = -49.3 ps, +6.3 ps from T* | 3.42, 0.70 | +47.34 | 0.00, 0.00 | 0.06, 0.81 | 206 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.06 | exp | 10.19 | 7.30 | 10.29 | fall at T = -45.3 ps, +19.3 ps from T* | 2.32, 1.25 | -26.13 | 1.25, 0.61 | 0.41, 1.69 | 13 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.06 | hill | 15.55 | 12.24 | 16.51 | fall at T = -34.1 ps, +30.5 ps from T* | 4.61, 4.58 | -52.03 | 3.43, 2.15 | 2.51, 0.14 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.06 | free | 4.32 | 7.21 | 3.71 | rise at T = -47.0 ps, +6.6 ps from T* | 2.75, 0.54 | +37.81 | 0.00, 0.00 | 0.01, 0.92 | 90 |
| sg13g2_mux2_1 A1->X when A0&S | 0.95 | exp | 9.12 | 6.89 | 9.17 | fall at T = -44.6 ps, +19.3 ps from T* | 2.63, 1.72 | +25.46 | 0.87, 1.14 | 1.22, 1.12 | 13 |
| sg13g2_mux2_1 A1->X when A0&S | 0.95 | hill | 15.11 | 11.11 | 15.45 | fall at T = -44.6 ps, +19.3 ps from T* | 3.94, 3.47 | -48.50 | 3.14, 2.56 | 1.78, 0.58 | 16 |
| sg13g2_mux2_1 A1->X when A0&S | 0.95 | free | 3.30 | 8.04 | 3.10 | rise at T = -49.9 ps, +6.0 ps from T* | 3.35, 0.51 | +47.63 | 0.00, 0.00 | 0.04, 0.73 | 104 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | exp | 9.81 | 7.68 | 9.85 | fall at T = -48.0 ps, +20.2 ps from T* | 2.94, 1.04 | +29.38 | 1.01, 0.89 | 0.76, 1.31 | 14 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | hill | 14.50 | 12.29 | 15.33 | fall at T = -36.2 ps, +31.9 ps from T* | 3.64, 3.54 | -44.67 | 3.26, 2.36 | 2.24, 0.48 | 17 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | free | 14.08 | 8.52 | 6.41 | rise at T = -56.8 ps, +2.2 ps from T* | 3.76, 4.43 | +58.09 | 0.00, 0.00 | 0.06, 0.81 | 106 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.02 | exp | 5.77 | 4.94 | 5.83 | fall at T = -98.8 ps, +20.4 ps from T* | 2.52, 0.64 | +36.42 | 0.63, 0.57 | 2.42, 2.24 | 15 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.02 | hill | 9.05 | 6.48 | 9.04 | fall at T = -106.6 ps, +12.5 ps from T* | 2.54, 2.31 | -38.51 | 2.31, 1.74 | 0.85, 0.31 | 14 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.02 | free | 8.91 | 5.96 | 2.86 | rise at T = -108.9 ps, +1.4 ps from T* | 3.05, 3.97 | +54.99 | 0.00, 0.00 | 0.82, 0.15 | 142 |
| sg13g2_nand3_1 A->Y when B&C | 4.52 | exp | 12.60 | 4.39 | 12.93 | rise at T = 4.7 ps, +26.2 ps from T* | 3.51, 2.59 | -22.18 | 0.97, 1.20 | 1.61, 0.13 | 12 |
| sg13g2_nand3_1 A->Y when B&C | 4.52 | hill | 34.66 | 12.24 | 35.23 | rise at T = 45.8 ps, +67.3 ps from T* | 5.80, 5.80 | -52.45 | 3.02, 4.03 | 4.67, 2.13 | 16 |
| sg13g2_nand3_1 A->Y when B&C | 4.52 | free | 3.86 | 8.10 | 6.92 | fall at T = -12.0 ps, +0.1 ps from T* | 2.42, 1.17 | -15.78 | 0.00, 0.00 | 0.00, 1.97 | 60 |
| sg13g2_nand3_1 B->Y when A&C | 5.44 | exp | 9.66 | 4.60 | 9.45 | rise at T = -4.9 ps, +17.4 ps from T* | 3.27, 2.05 | -16.92 | 1.07, 0.86 | 1.18, 0.64 | 12 |
| sg13g2_nand3_1 B->Y when A&C | 5.44 | hill | 32.10 | 14.43 | 35.54 | rise at T = 50.1 ps, +72.5 ps from T* | 5.44, 5.44 | -53.67 | 3.03, 3.82 | 4.37, 1.46 | 16 |
| sg13g2_nand3_1 B->Y when A&C | 5.44 | free | 4.52 | 7.70 | 5.84 | fall at T = -9.7 ps, +0.1 ps from T* | 2.09, 0.94 | -14.67 | 0.00, 0.00 | 0.01, 2.39 | 60 |
| sg13g2_nand3_1 C->Y when A&B | 5.56 | exp | 9.81 | 4.75 | 9.37 | fall at T = -1.8 ps, +7.3 ps from T* | 3.34, 1.60 | -17.60 | 1.08, 0.60 | 0.79, 0.75 | 12 |
| sg13g2_nand3_1 C->Y when A&B | 5.56 | hill | 30.39 | 13.39 | 33.59 | rise at T = 53.7 ps, +75.3 ps from T* | 5.41, 5.32 | -54.15 | 2.94, 3.72 | 4.14, 1.22 | 15 |
| sg13g2_nand3_1 C->Y when A&B | 5.56 | free | 4.41 | 8.37 | 6.07 | fall at T = -9.0 ps, +0.1 ps from T* | 2.15, 1.06 | -12.94 | 0.00, 0.00 | 0.01, 2.25 | 121 |
| sg13g2_xor2_1 A->X when !B | 12.25 | exp | 11.76 | 11.76 | 13.04 | fall at T = -84.4 ps, +0.6 ps from T* | 2.57, 2.57 | -35.09 | 1.69, 0.34 | 2.31, 3.29 | 19 |
| sg13g2_xor2_1 A->X when !B | 12.25 | hill | 29.71 | 29.71 | 29.99 | fall at T = -84.8 ps, +0.2 ps from T* | 5.26, 5.26 | -61.49 | 4.28, 1.35 | 5.96, 2.05 | 23 |
| sg13g2_xor2_1 A->X when !B | 12.25 | free | 7.39 | 2.79 | 9.33 | rise at T = -48.7 ps, +0.2 ps from T* | 1.87, 0.58 | +23.62 | 0.00, 0.00 | 0.00, 3.62 | 92 |
| sg13g2_xor2_1 A->X when B | 2.94 | exp | 13.29 | 6.15 | 13.49 | fall at T = -11.2 ps, +6.2 ps from T* | 1.42, 1.20 | -14.68 | 0.90, 0.93 | 0.39, 0.40 | 13 |
| sg13g2_xor2_1 A->X when B | 2.94 | hill | 26.07 | 23.90 | 24.02 | fall at T = 23.5 ps, +40.9 ps from T* | 4.08, 4.08 | -46.25 | 3.72, 3.09 | 1.85, 3.41 | 16 |
| sg13g2_xor2_1 A->X when B | 2.94 | free | 4.18 | 3.84 | 5.62 | rise at T = -10.2 ps, +0.2 ps from T* | 1.13, 0.36 | +11.11 | 0.00, 0.00 | 0.74, 0.03 | 84 |
| sg13g2_xor2_1 B->X when !A | 8.24 | exp | 9.77 | 7.80 | 10.30 | fall at T = -60.0 ps, +14.3 ps from T* | 1.75, 1.62 | -19.06 | 0.99, 0.79 | 0.95, 2.11 | 16 |
| sg13g2_xor2_1 B->X when !A | 8.24 | hill | 21.09 | 21.09 | 21.25 | fall at T = -74.1 ps, +0.2 ps from T* | 4.38, 4.38 | -56.10 | 3.92, 1.90 | 4.88, 0.74 | 16 |
| sg13g2_xor2_1 B->X when !A | 8.24 | free | 4.32 | 3.50 | 5.83 | rise at T = -49.6 ps, +0.2 ps from T* | 1.34, 1.34 | -14.35 | 0.00, 0.00 | 0.00, 2.68 | 75 |
| sg13g2_xor2_1 B->X when A | 4.41 | exp | 11.09 | 5.82 | 11.11 | fall at T = -9.6 ps, +9.0 ps from T* | 2.11, 1.47 | -17.80 | 0.74, 1.09 | 0.47, 0.35 | 12 |
| sg13g2_xor2_1 B->X when A | 4.41 | hill | 26.17 | 20.82 | 24.11 | fall at T = 19.6 ps, +38.2 ps from T* | 4.65, 4.65 | -43.07 | 3.69, 3.10 | 1.59, 3.51 | 14 |
| sg13g2_xor2_1 B->X when A | 4.41 | free | 4.66 | 6.85 | 6.65 | rise at T = -8.2 ps, +0.2 ps from T* | 0.97, 0.40 | -9.11 | 0.00, 0.00 | 1.09, 0.00 | 96 |

## The free channel against the floor

| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |
|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.51 | 4.70 | 6.17 | 0.39 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.38 | 3.53 | 4.56 | 0.24 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | 0.71 | 0.91 | 0.27 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.44 | 1.40 | 1.89 | 0.31 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.12 | 1.75 | 2.58 | 0.36 |
| sg13g2_buf_8 A->X | 0.01 | 1.20 | 2.09 | 0.53 |
| sg13g2_inv_2 A->Y | 0.00 | 1.48 | 1.92 | 0.45 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | 7.23 | 5.69 | 0.59 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.43 | 5.05 | 4.49 | 0.70 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.06 | 4.32 | 3.71 | 0.54 |
| sg13g2_mux2_1 A1->X when A0&S | 0.95 | 3.30 | 3.10 | 0.51 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | 14.08 | 6.41 | 4.43 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.02 | 8.91 | 2.86 | 3.97 |
| sg13g2_nand3_1 A->Y when B&C | 4.52 | 3.86 | 6.92 | 1.17 |
| sg13g2_nand3_1 B->Y when A&C | 5.44 | 4.52 | 5.84 | 0.94 |
| sg13g2_nand3_1 C->Y when A&B | 5.56 | 4.41 | 6.07 | 1.06 |
| sg13g2_xor2_1 A->X when !B | 12.25 | 7.39 | 9.33 | 0.58 |
| sg13g2_xor2_1 A->X when B | 2.94 | 4.18 | 5.62 | 0.36 |
| sg13g2_xor2_1 B->X when !A | 8.24 | 4.32 | 5.83 | 1.34 |
| sg13g2_xor2_1 B->X when A | 4.41 | 4.66 | 6.65 | 0.40 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 9.30 | 5.77 to 13.29 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 15.01 | 9.05 to 34.66 | the multi-input cell does not fit uniformly worse than the inverter |
| free | 1.48 | 0.71 to 14.08 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_a21oi_1 A1->Y when A2&!B1 4.51, sg13g2_a21oi_1 A2->Y when A1&!B1 2.38, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.00, sg13g2_a21oi_1 B1->Y when !A1&A2 0.44, sg13g2_a21oi_1 B1->Y when A1&!A2 1.12, sg13g2_buf_8 A->X 0.01, sg13g2_inv_2 A->Y 0.00, sg13g2_mux2_1 A0->X when !A1&!S 4.08, sg13g2_mux2_1 A0->X when A1&!S 2.43, sg13g2_mux2_1 A1->X when !A0&S 2.06, sg13g2_mux2_1 A1->X when A0&S 0.95, sg13g2_mux2_1 S->X when !A0&A1 2.28, sg13g2_mux2_1 S->X when A0&!A1 1.02, sg13g2_nand3_1 A->Y when B&C 4.52, sg13g2_nand3_1 B->Y when A&C 5.44, sg13g2_nand3_1 C->Y when A&B 5.56, sg13g2_xor2_1 A->X when !B 12.25, sg13g2_xor2_1 A->X when B 2.94, sg13g2_xor2_1 B->X when !A 8.24, sg13g2_xor2_1 B->X when A 4.41.

## Step proof

The smallest pulse and the three fitted widths nearest it are run again at a largest step of 0.2 ps, at the pulse runs' own truncation tolerance. Each sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. The method allows 0.2 of the bound.

| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths | runs | s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | 9.6 | 0.029 | 179.77 (179.74) | 0.003 | 0 | 11 | 10 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | 9.6 | 0.063 | 203.87 (203.72) | 0.015 | 0 | 11 | 11 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | 9.87 | 0.024 | 188.60 (188.54) | 0.006 | 0 | 11 | 13 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | 9.87 | 0.029 | 219.59 (219.49) | 0.009 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | 4.71 | 0.071 | 79.93 (79.77) | 0.038 | 0 | 11 | 8 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | 4.71 | 0.096 | 138.10 (137.87) | 0.033 | 0 | 11 | 8 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | 4.71 | 0.061 | 79.73 (79.60) | 0.032 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | 4.71 | 0.127 | 186.73 (186.50) | 0.024 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | 4.76 | 0.044 | 79.92 (79.82) | 0.024 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | 4.76 | 0.106 | 204.23 (204.04) | 0.018 | 0 | 11 | 10 |
| sg13g2_buf_8 A->X | high | 2 | 0.016 | 95.61 (95.55) | 0.013 | 0 | 11 | 3 |
| sg13g2_buf_8 A->X | low | 2 | 0.017 | 101.06 (101.04) | 0.003 | 0 | 11 | 3 |
| sg13g2_inv_2 A->Y | high | 2.6 | 0.026 | 62.29 (62.24) | 0.017 | 0 | 11 | 2 |
| sg13g2_inv_2 A->Y | low | 2.6 | 0.032 | 64.03 (63.96) | 0.021 | 0 | 11 | 2 |
| sg13g2_mux2_1 A0->X when !A1&!S | high | 5.9 | 0.019 | 173.01 (173.10) | 0.011 | 1 | 11 | 16 |
| sg13g2_mux2_1 A0->X when !A1&!S | low | 5.9 | 0.025 | 241.60 (241.56) | 0.004 | 0 | 11 | 19 |
| sg13g2_mux2_1 A0->X when A1&!S | high | 5.6 | 0.007 | 173.82 (173.89) | 0.008 | 1 | 11 | 17 |
| sg13g2_mux2_1 A0->X when A1&!S | low | 5.6 | 0.026 | 228.07 (228.00) | 0.006 | 0 | 11 | 17 |
| sg13g2_mux2_1 A1->X when !A0&S | high | 5.89 | 0.020 | 172.48 (172.61) | 0.015 | 1 | 11 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | low | 5.89 | 0.024 | 241.13 (241.05) | 0.007 | 0 | 11 | 17 |
| sg13g2_mux2_1 A1->X when A0&S | high | 5.61 | 0.008 | 174.43 (174.49) | 0.007 | 1 | 11 | 15 |
| sg13g2_mux2_1 A1->X when A0&S | low | 5.61 | 0.014 | 228.11 (228.05) | 0.006 | 0 | 11 | 20 |
| sg13g2_mux2_1 S->X when !A0&A1 | high | 5.59 | 0.007 | 183.14 (183.23) | 0.010 | 1 | 11 | 15 |
| sg13g2_mux2_1 S->X when !A0&A1 | low | 5.59 | 0.004 | 237.90 (237.95) | 0.004 | 1 | 11 | 17 |
| sg13g2_mux2_1 S->X when A0&!A1 | high | 5.6 | 0.008 | 246.79 (246.77) | 0.001 | 0 | 11 | 18 |
| sg13g2_mux2_1 S->X when A0&!A1 | low | 5.6 | 0.017 | 190.80 (190.79) | 0.000 | 0 | 11 | 18 |
| sg13g2_nand3_1 A->Y when B&C | high | 5.37 | 0.100 | 239.08 (238.86) | 0.018 | 0 | 11 | 14 |
| sg13g2_nand3_1 A->Y when B&C | low | 5.37 | 0.046 | 95.16 (95.09) | 0.014 | 0 | 11 | 12 |
| sg13g2_nand3_1 B->Y when A&C | high | 5.72 | 0.103 | 258.75 (258.58) | 0.014 | 0 | 11 | 15 |
| sg13g2_nand3_1 B->Y when A&C | low | 5.72 | 0.036 | 104.52 (104.43) | 0.016 | 0 | 11 | 12 |
| sg13g2_nand3_1 C->Y when A&B | high | 5.95 | 0.138 | 269.32 (269.07) | 0.019 | 0 | 11 | 14 |
| sg13g2_nand3_1 C->Y when A&B | low | 5.95 | 0.034 | 109.89 (109.85) | 0.006 | 0 | 11 | 12 |
| sg13g2_xor2_1 A->X when !B | high | 5.54 | 0.092 | 201.49 (201.49) | 0.000 | 0 | 11 | 16 |
| sg13g2_xor2_1 A->X when !B | low | 5.54 | 0.056 | 199.25 (199.11) | 0.013 | 0 | 11 | 17 |
| sg13g2_xor2_1 A->X when B | high | 9.89 | 0.023 | 197.06 (197.03) | 0.004 | 0 | 11 | 15 |
| sg13g2_xor2_1 A->X when B | low | 9.89 | 0.052 | 231.14 (231.06) | 0.007 | 0 | 11 | 18 |
| sg13g2_xor2_1 B->X when !A | high | 5.57 | 0.047 | 211.69 (211.61) | 0.008 | 0 | 11 | 17 |
| sg13g2_xor2_1 B->X when !A | low | 5.57 | 0.062 | 182.76 (182.58) | 0.019 | 0 | 11 | 17 |
| sg13g2_xor2_1 B->X when A | high | 9.78 | 0.026 | 187.18 (187.17) | 0.001 | 0 | 11 | 16 |
| sg13g2_xor2_1 B->X when A | low | 9.78 | 0.095 | 215.00 (214.84) | 0.015 | 0 | 11 | 16 |

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.55 ps, tau_up 257.65 ps, tau_down 301.46 ps, Vth 0.555 | 1.3e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.91 ps, tau_up 239.26 ps, tau_down 197.06 ps, n_down/n_up 0.878 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 225.19 ps up, 191.96 ps down, T* -21.38 ps, 19 knots, tail slopes of s 0.0054 and 0.0035 per ps | 7.5e-90 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 24.88 ps, tau_up 280.59 ps, tau_down 313.34 ps, Vth 0.552 | 2.0e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 25.21 ps, tau_up 257.45 ps, tau_down 208.09 ps, n_down/n_up 0.891 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 239.80 ps up, 202.70 ps down, T* -20.39 ps, 19 knots, tail slopes of s 0.0037 and 0.0035 per ps | 3.0e-82 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 19.99 ps, tau_up 205.45 ps, tau_down 111.66 ps, Vth 0.493 | 5.4e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 20.34 ps, tau_up 155.40 ps, tau_down 89.34 ps, n_down/n_up 1.033 | 1.9e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 152.50 ps up, 94.77 ps down, T* -15.38 ps, 19 knots, tail slopes of s 0.0067 and 0.0129 per ps | 1.7e-100 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 19.81 ps, tau_up 269.44 ps, tau_down 119.99 ps, Vth 0.515 | 7.1e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 20.06 ps, tau_up 218.25 ps, tau_down 90.04 ps, n_down/n_up 0.995 | 6.2e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 204.44 ps up, 94.92 ps down, T* -17.83 ps, 19 knots, tail slopes of s 0.0049 and 0.0145 per ps | 3.0e-115 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.59 ps, tau_up 243.20 ps, tau_down 147.46 ps, Vth 0.584 | 7.9e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.78 ps, tau_up 242.06 ps, tau_down 88.66 ps, n_down/n_up 0.871 | 1.1e-60 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 222.25 ps up, 95.14 ps down, T* -18.61 ps, 19 knots, tail slopes of s 0.0048 and 0.0144 per ps | 1.6e-120 |
| exp/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 39.69 ps, tau_up 117.83 ps, tau_down 145.85 ps, Vth 0.530 | 1.1e-62 |
| hill/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 40.30 ps, tau_up 100.28 ps, tau_down 102.18 ps, n_down/n_up 0.931 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_buf_8/A-X | steady 121.39 ps up, 125.07 ps down, T* -26.47 ps, 19 knots, tail slopes of s 0.0094 and 0.0102 per ps | 8.0e-90 |
| exp/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 14.01 ps, tau_up 93.73 ps, tau_down 68.65 ps, Vth 0.444 | 1.8e-63 |
| hill/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 14.74 ps, tau_up 59.78 ps, tau_down 62.39 ps, n_down/n_up 1.128 | 3.1e-61 |
| free/typ_0p90V_25C/sg13g2_inv_2/A-Y | steady 65.67 ps up, 66.13 ps down, T* -4.07 ps, 19 knots, tail slopes of s 0.0176 and 0.0136 per ps | 2.2e-94 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 82.58 ps, tau_up 162.63 ps, tau_down 512.03 ps, Vth 0.650 | 1.7e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 83.33 ps, tau_up 198.99 ps, tau_down 239.84 ps, n_down/n_up 0.718 | 3.4e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 237.83 ps up, 294.85 ps down, T* -65.47 ps, 19 knots, tail slopes of s 0.0001 and 0.0043 per ps | 9.4e-84 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 82.96 ps, tau_up 179.28 ps, tau_down 430.34 ps, Vth 0.604 | 4.7e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 83.67 ps, tau_up 193.84 ps, tau_down 235.97 ps, n_down/n_up 0.773 | 6.6e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 238.12 ps up, 283.65 ps down, T* -64.79 ps, 19 knots, tail slopes of s 0.0056 and 0.0001 per ps | 2.2e-90 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 82.85 ps, tau_up 188.57 ps, tau_down 420.84 ps, Vth 0.592 | 1.5e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 83.59 ps, tau_up 194.13 ps, tau_down 242.81 ps, n_down/n_up 0.818 | 8.2e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 237.03 ps up, 294.67 ps down, T* -64.65 ps, 19 knots, tail slopes of s 0.0001 and 0.0046 per ps | 5.0e-85 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 84.90 ps, tau_up 187.53 ps, tau_down 398.28 ps, Vth 0.582 | 5.0e-63 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 85.71 ps, tau_up 189.99 ps, tau_down 234.70 ps, n_down/n_up 0.809 | 8.9e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 238.34 ps up, 284.00 ps down, T* -64.26 ps, 19 knots, tail slopes of s 0.0054 and 0.0001 per ps | 6.6e-89 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 87.78 ps, tau_up 198.87 ps, tau_down 418.15 ps, Vth 0.588 | 1.0e-61 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 88.53 ps, tau_up 203.65 ps, tau_down 243.55 ps, n_down/n_up 0.813 | 1.9e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 251.26 ps up, 296.97 ps down, T* -68.65 ps, 19 knots, tail slopes of s 0.0029 and 0.0040 per ps | 1.2e-78 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 150.32 ps, tau_up 199.81 ps, tau_down 388.04 ps, Vth 0.572 | 8.1e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 151.89 ps, tau_up 193.79 ps, tau_down 236.29 ps, n_down/n_up 0.834 | 1.2e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 309.92 ps up, 357.16 ps down, T* -120.51 ps, 19 knots, tail slopes of s 0.0001 and 0.0001 per ps | 4.7e-58 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 17.94 ps, tau_up 181.04 ps, tau_down 287.12 ps, Vth 0.407 | 4.2e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 18.13 ps, tau_up 105.31 ps, tau_down 294.90 ps, n_down/n_up 1.189 | 1.2e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | steady 107.25 ps up, 260.58 ps down, T* -21.49 ps, 19 knots, tail slopes of s 0.0098 and 0.0040 per ps | 7.9e-108 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.16 ps, tau_up 195.19 ps, tau_down 302.80 ps, Vth 0.405 | 8.0e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.43 ps, tau_up 112.15 ps, tau_down 315.33 ps, n_down/n_up 1.213 | 9.7e-62 |
| free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | steady 114.27 ps up, 281.08 ps down, T* -22.24 ps, 19 knots, tail slopes of s 0.0066 and 0.0037 per ps | 7.1e-95 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 19.61 ps, tau_up 214.21 ps, tau_down 297.06 ps, Vth 0.390 | 3.6e-62 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 19.89 ps, tau_up 116.57 ps, tau_down 325.13 ps, n_down/n_up 1.265 | 1.7e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | steady 118.96 ps up, 290.87 ps down, T* -21.42 ps, 19 knots, tail slopes of s 0.0001 and 0.0036 per ps | 1.3e-78 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 85.93 ps, tau_up 112.32 ps, tau_down 1146.15 ps, Vth 0.865 | 3.5e-63 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 86.14 ps, tau_up 261.54 ps, tau_down 178.83 ps, n_down/n_up 0.455 | 3.3e-62 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | steady 286.45 ps up, 248.18 ps down, T* -84.96 ps, 19 knots, tail slopes of s 0.0026 and 0.0067 per ps | 3.4e-98 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 23.87 ps, tau_up 286.87 ps, tau_down 333.66 ps, Vth 0.560 | 1.7e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 24.22 ps, tau_up 270.54 ps, tau_down 215.32 ps, n_down/n_up 0.873 | 7.0e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | steady 248.51 ps up, 207.47 ps down, T* -17.69 ps, 19 knots, tail slopes of s 0.0036 and 0.0023 per ps | 1.0e-81 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 78.26 ps, tau_up 149.93 ps, tau_down 632.40 ps, Vth 0.772 | 1.5e-63 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 78.68 ps, tau_up 263.39 ps, tau_down 176.02 ps, n_down/n_up 0.557 | 5.8e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | steady 285.96 ps up, 232.55 ps down, T* -74.26 ps, 19 knots, tail slopes of s 0.0043 and 0.0063 per ps | 5.2e-96 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.48 ps, tau_up 252.23 ps, tau_down 335.54 ps, Vth 0.580 | 1.5e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.86 ps, tau_up 252.77 ps, tau_down 202.07 ps, n_down/n_up 0.829 | 7.0e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | steady 233.56 ps up, 195.61 ps down, T* -18.60 ps, 19 knots, tail slopes of s 0.0049 and 0.0001 per ps | 4.3e-88 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay from the operating point less that of the same edge after 1 ns of quiet. The cell's first-edge shift is the worst distance of a pulse's first output edge from the cell's own steady delay over the fitted and unseen widths, and its ratio to the bound, which is what a channel without the pulse shift would miss by.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 179.77 | 177.30 | 197.06 | 170.59 | 9.12 | 7.220 | -9.84 (1.02) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 203.87 | 208.82 | 239.26 | 203.81 | 9.12 | 0.047 | -11.46 (1.02) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 188.60 | 186.35 | 208.09 | 182.31 | 6.11 | 7.235 | +7.05 (0.70) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 219.59 | 225.12 | 257.45 | 219.41 | 6.11 | 4.180 | -5.09 (0.42) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 79.93 | 79.01 | 89.34 | 79.40 | 0.45 | -0.008 | -14.74 (3.11) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 138.10 | 139.49 | 155.40 | 137.13 | 0.45 | -0.007 | -11.75 (1.54) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 79.73 | 79.58 | 90.04 | 77.10 | 2.51 | 0.007 | -14.77 (3.11) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 186.73 | 195.07 | 218.25 | 186.61 | 2.51 | 0.015 | -13.31 (1.30) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 79.92 | 79.23 | 88.66 | 76.53 | 2.80 | -0.002 | -14.78 (3.11) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 204.23 | 213.51 | 242.06 | 203.64 | 2.80 | 0.137 | -13.83 (1.24) |
| sg13g2_buf_8 A->X | high | fall | 95.61 | 89.01 | 100.28 | 94.92 | 1.78 | 0.006 | +20.53 (3.38) |
| sg13g2_buf_8 A->X | low | rise | 101.06 | 92.55 | 102.18 | 98.60 | 1.78 | 0.000 | +24.42 (3.90) |
| sg13g2_inv_2 A->Y | high | rise | 62.29 | 55.74 | 62.39 | 62.06 | 2.19 | -0.002 | -8.19 (2.48) |
| sg13g2_inv_2 A->Y | low | fall | 64.03 | 55.01 | 59.78 | 61.60 | 2.19 | 0.000 | -6.61 (2.01) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 173.01 | 170.63 | 198.99 | 172.35 | 11.57 | 9.760 | +34.98 (2.94) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 241.60 | 220.75 | 239.84 | 229.38 | 11.57 | 0.000 | +32.35 (2.19) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 173.82 | 165.99 | 193.84 | 173.33 | 8.72 | -0.002 | +49.07 (4.12) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 228.07 | 217.10 | 235.97 | 218.86 | 8.72 | 5.728 | +23.14 (1.63) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 172.48 | 168.96 | 194.13 | 172.38 | 11.01 | 9.759 | +37.81 (3.19) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 241.13 | 220.77 | 242.81 | 230.02 | 11.01 | 0.002 | +30.88 (2.10) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 174.43 | 163.76 | 189.99 | 174.08 | 8.02 | -0.013 | +47.93 (4.02) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 228.11 | 215.29 | 234.70 | 219.75 | 8.02 | 5.718 | +20.71 (1.46) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 183.14 | 176.15 | 203.65 | 182.61 | 9.04 | 4.976 | +58.09 (4.62) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 237.90 | 222.35 | 243.55 | 228.32 | 9.04 | 4.120 | +39.67 (2.67) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 246.79 | 216.97 | 236.29 | 236.65 | 8.75 | 5.598 | +42.20 (2.36) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 190.80 | 169.43 | 193.79 | 189.41 | 8.75 | 6.357 | +55.84 (3.60) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 239.08 | 258.28 | 294.90 | 239.09 | 9.41 | 0.072 | -16.02 (1.23) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 95.16 | 94.53 | 105.31 | 85.76 | 9.41 | -0.008 | -11.56 (2.16) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 258.75 | 274.04 | 315.33 | 258.85 | 12.58 | 0.094 | -15.12 (1.08) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 104.52 | 101.19 | 112.15 | 92.03 | 12.58 | 6.865 | -10.83 (1.90) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 269.32 | 279.97 | 325.13 | 269.45 | 12.47 | 0.107 | -13.49 (0.93) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 109.89 | 105.77 | 116.57 | 97.55 | 12.47 | 12.394 | -11.54 (1.94) |
| sg13g2_xor2_1 A->X when !B | high | fall | 201.49 | 224.74 | 261.54 | 201.49 | 36.02 | 4.941 | +14.04 (0.98) |
| sg13g2_xor2_1 A->X when !B | low | rise | 199.25 | 166.49 | 178.83 | 163.22 | 36.02 | 0.652 | +25.53 (2.06) |
| sg13g2_xor2_1 A->X when B | high | rise | 197.06 | 193.21 | 215.32 | 189.78 | 6.96 | 8.173 | +12.42 (1.20) |
| sg13g2_xor2_1 A->X when B | low | fall | 231.14 | 235.80 | 270.54 | 230.82 | 6.96 | 4.307 | +7.31 (0.59) |
| sg13g2_xor2_1 B->X when !A | high | fall | 211.69 | 221.79 | 263.39 | 211.70 | 24.48 | 0.103 | +20.60 (1.44) |
| sg13g2_xor2_1 B->X when !A | low | rise | 182.76 | 163.50 | 176.02 | 158.29 | 24.48 | 8.465 | +15.33 (1.32) |
| sg13g2_xor2_1 B->X when A | high | rise | 187.18 | 182.82 | 202.07 | 177.01 | 10.13 | 8.953 | -9.01 (0.92) |
| sg13g2_xor2_1 B->X when A | low | fall | 215.00 | 218.77 | 252.77 | 214.96 | 10.13 | 0.020 | -9.11 (0.78) |

## Liberty against the channels

Both delays start from the operating point of the input state before the edge. The Liberty's is interpolated from the tables of the same run at the channels' driver input slew and load, with an ideal ramp at the pin, and the channels' comes from the wide pulse behind the sg13g2_inv_2 driver, so the difference is that driver's own edge at the cell's pin. The ratio is over the arc limit.

| arc | edge | Liberty ps | channels ps | difference ps | ratio |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | rise | 221.08 | 225.19 | +4.11 | 0.37 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | fall | 185.98 | 191.96 | +5.99 | 0.64 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | rise | 235.97 | 239.80 | +3.82 | 0.32 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | fall | 194.85 | 202.70 | +7.85 | 0.81 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | rise | 149.15 | 152.50 | +3.35 | 0.45 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | fall | 86.95 | 94.77 | +7.82 | 1.80 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | rise | 200.58 | 204.44 | +3.86 | 0.38 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | fall | 87.14 | 94.92 | +7.79 | 1.79 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | rise | 218.52 | 222.25 | +3.73 | 0.34 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | fall | 87.35 | 95.14 | +7.79 | 1.78 |
| sg13g2_buf_8 A->X | rise | 96.73 | 121.39 | +24.66 | 5.10 |
| sg13g2_buf_8 A->X | fall | 110.37 | 125.07 | +14.69 | 2.66 |
| sg13g2_inv_2 A->Y | rise | 57.92 | 65.67 | +7.75 | 2.67 |
| sg13g2_inv_2 A->Y | fall | 51.97 | 66.13 | +14.16 | 5.45 |
| sg13g2_mux2_1 A0->X when !A1&!S | rise | 230.61 | 237.83 | +7.22 | 0.63 |
| sg13g2_mux2_1 A0->X when !A1&!S | fall | 289.65 | 294.85 | +5.20 | 0.36 |
| sg13g2_mux2_1 A0->X when A1&!S | rise | 230.53 | 238.12 | +7.60 | 0.66 |
| sg13g2_mux2_1 A0->X when A1&!S | fall | 278.93 | 283.65 | +4.72 | 0.34 |
| sg13g2_mux2_1 A1->X when !A0&S | rise | 229.83 | 237.03 | +7.19 | 0.63 |
| sg13g2_mux2_1 A1->X when !A0&S | fall | 289.50 | 294.67 | +5.17 | 0.36 |
| sg13g2_mux2_1 A1->X when A0&S | rise | 230.79 | 238.34 | +7.54 | 0.65 |
| sg13g2_mux2_1 A1->X when A0&S | fall | 279.34 | 284.00 | +4.66 | 0.33 |
| sg13g2_mux2_1 S->X when !A0&A1 | rise | 236.89 | 251.26 | +14.37 | 1.21 |
| sg13g2_mux2_1 S->X when !A0&A1 | fall | 288.57 | 296.97 | +8.40 | 0.58 |
| sg13g2_mux2_1 S->X when A0&!A1 | rise | 302.53 | 309.92 | +7.38 | 0.49 |
| sg13g2_mux2_1 S->X when A0&!A1 | fall | 343.55 | 357.16 | +13.61 | 0.79 |
| sg13g2_nand3_1 A->Y when B&C | rise | 104.18 | 107.25 | +3.07 | 0.59 |
| sg13g2_nand3_1 A->Y when B&C | fall | 254.56 | 260.58 | +6.02 | 0.47 |
| sg13g2_nand3_1 B->Y when A&C | rise | 111.23 | 114.27 | +3.04 | 0.55 |
| sg13g2_nand3_1 B->Y when A&C | fall | 274.55 | 281.08 | +6.53 | 0.48 |
| sg13g2_nand3_1 C->Y when A&B | rise | 116.07 | 118.96 | +2.89 | 0.50 |
| sg13g2_nand3_1 C->Y when A&B | fall | 282.81 | 290.87 | +8.06 | 0.57 |
| sg13g2_xor2_1 A->X when !B | rise | 272.34 | 286.45 | +14.11 | 1.04 |
| sg13g2_xor2_1 A->X when !B | fall | 240.29 | 248.18 | +7.88 | 0.66 |
| sg13g2_xor2_1 A->X when B | rise | 240.30 | 248.51 | +8.20 | 0.68 |
| sg13g2_xor2_1 A->X when B | fall | 194.76 | 207.47 | +12.71 | 1.31 |
| sg13g2_xor2_1 B->X when !A | rise | 269.89 | 285.96 | +16.07 | 1.19 |
| sg13g2_xor2_1 B->X when !A | fall | 225.91 | 232.55 | +6.64 | 0.59 |
| sg13g2_xor2_1 B->X when A | rise | 226.46 | 233.56 | +7.11 | 0.63 |
| sg13g2_xor2_1 B->X when A | fall | 185.76 | 195.61 | +9.85 | 1.06 |
