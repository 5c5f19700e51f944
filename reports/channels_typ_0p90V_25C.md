# Involution channels at typ_0p90V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 25 min 59 s, kept on 2026-12-22 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (12.90 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first edge at every width and at the wide pulse that gives the steady delays. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

60 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 13.71, first edge 2.32, smallest pulse high 0.26, low 0.96 (floor 3.49)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 23.92, first edge 5.07, smallest pulse high 2.05, low 3.81 (floor 3.49)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 4.38, first edge 0.70, smallest pulse high 1.02, low 0.00 (floor 3.49)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 15.71, first edge 1.75, smallest pulse high 0.09, low 0.98 (floor 2.19)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 22.80, first edge 4.48, smallest pulse high 2.47, low 3.88 (floor 2.19)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 3.26, first edge 0.22, smallest pulse high 0.66, low 0.00 (floor 2.19)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 7.34, first edge 2.36, smallest pulse high 0.18, low 0.23 (floor 0.07)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 19.99, first edge 7.47, smallest pulse high 2.43, low 2.53 (floor 0.07)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 1.33, first edge 0.34, smallest pulse high 0.45, low 0.32 (floor 0.07)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 10.02, first edge 2.50, smallest pulse high 0.01, low 0.92 (floor 1.27)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 22.02, first edge 7.52, smallest pulse high 2.65, low 3.40 (floor 1.27)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.85, first edge 0.46, smallest pulse high 0.82, low 0.08 (floor 1.27)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 10.54, first edge 2.41, smallest pulse high 0.07, low 0.96 (floor 1.42)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 25.67, first edge 7.15, smallest pulse high 2.36, low 3.71 (floor 1.42)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 1.96, first edge 0.45, smallest pulse high 0.91, low 0.08 (floor 1.42)
- exp/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 9.33, first edge 1.21, smallest pulse high 1.38, low 1.68 (floor 0.25)
- hill/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 15.06, first edge 3.17, smallest pulse high 0.99, low 0.21 (floor 0.25)
- free/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 1.28, first edge 0.58, smallest pulse high 0.19, low 0.53 (floor 0.25)
- exp/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 7.13, first edge 1.10, smallest pulse high 2.08, low 2.80 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 11.95, first edge 3.33, smallest pulse high 0.05, low 1.31 (floor 0.00)
- free/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 1.40, first edge 0.45, smallest pulse high 0.06, low 0.74 (floor 0.00)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 9.15, first edge 2.65, smallest pulse high 0.32, low 1.09 (floor 2.45)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 15.64, first edge 4.76, smallest pulse high 2.75, low 0.67 (floor 2.45)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 6.19, first edge 0.58, smallest pulse high 0.01, low 0.95 (floor 2.45)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 10.23, first edge 1.81, smallest pulse high 0.52, low 1.07 (floor 2.48)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 15.27, first edge 4.39, smallest pulse high 2.60, low 0.60 (floor 2.48)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 4.39, first edge 0.62, smallest pulse high 0.06, low 0.87 (floor 2.48)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 9.00, first edge 2.62, smallest pulse high 0.39, low 1.10 (floor 2.38)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 15.48, first edge 4.75, smallest pulse high 2.67, low 0.66 (floor 2.38)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 6.01, first edge 0.57, smallest pulse high 0.03, low 0.91 (floor 2.38)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 10.43, first edge 1.79, smallest pulse high 0.52, low 0.98 (floor 1.91)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 15.22, first edge 4.19, smallest pulse high 2.47, low 0.81 (floor 1.91)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 4.39, first edge 0.60, smallest pulse high 0.03, low 0.79 (floor 1.91)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 9.85, first edge 2.09, smallest pulse high 0.60, low 1.17 (floor 2.85)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 14.96, first edge 3.98, smallest pulse high 2.56, low 0.46 (floor 2.85)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 13.51, first edge 4.63, smallest pulse high 0.11, low 0.85 (floor 2.85)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 6.81, first edge 1.78, smallest pulse high 1.95, low 1.73 (floor 0.82)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 10.40, first edge 2.52, smallest pulse high 0.24, low 0.74 (floor 0.82)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 9.28, first edge 4.03, smallest pulse high 0.82, low 0.13 (floor 0.82)
- exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 12.54, first edge 2.59, smallest pulse high 1.61, low 0.15 (floor 4.16)
- hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 34.63, first edge 5.81, smallest pulse high 4.67, low 2.12 (floor 4.16)
- free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.59, first edge 0.51, smallest pulse high 0.00, low 1.99 (floor 4.16)
- exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 12.64, first edge 2.44, smallest pulse high 1.57, low 0.60 (floor 6.27)
- hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 34.06, first edge 5.56, smallest pulse high 4.67, low 1.58 (floor 6.27)
- free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.63, first edge 1.03, smallest pulse high 0.00, low 2.41 (floor 6.27)
- exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 12.65, first edge 2.25, smallest pulse high 1.42, low 0.76 (floor 4.79)
- hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 33.19, first edge 5.57, smallest pulse high 4.59, low 1.33 (floor 4.79)
- free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.31, first edge 1.01, smallest pulse high 0.01, low 2.27 (floor 4.79)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 12.58, first edge 2.53, smallest pulse high 2.16, low 3.07 (floor 11.20)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 27.57, first edge 5.25, smallest pulse high 5.84, low 1.82 (floor 11.20)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 6.87, first edge 0.59, smallest pulse high 0.00, low 3.69 (floor 11.20)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 16.48, first edge 1.59, smallest pulse high 0.09, low 0.89 (floor 2.30)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 26.03, first edge 4.50, smallest pulse high 2.22, low 3.84 (floor 2.30)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 4.00, first edge 0.59, smallest pulse high 0.72, low 0.00 (floor 2.30)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 10.62, first edge 1.71, smallest pulse high 1.76, low 1.65 (floor 8.47)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 21.18, first edge 4.13, smallest pulse high 5.41, low 0.03 (floor 8.47)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 4.66, first edge 0.86, smallest pulse high 0.00, low 2.67 (floor 8.47)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 16.50, first edge 2.18, smallest pulse high 0.47, low 0.91 (floor 3.95)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 23.43, first edge 5.09, smallest pulse high 1.70, low 3.92 (floor 3.95)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 5.04, first edge 0.39, smallest pulse high 1.10, low 0.01 (floor 3.95)

## Released

No channel is released.

## Convergence

Every fit converged (60 fits).

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.

| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point | first edge before, after | largest shift ps | steady-delay error rise, fall | smallest pulse ratio high, low | evaluations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.49 | exp | 13.71 | 5.08 | 13.87 | fall at T = -8.3 ps, +13.0 ps from T* | 2.32, 2.32 | -21.51 | 1.16, 1.05 | 0.26, 0.96 | 10 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.49 | hill | 23.92 | 18.09 | 22.88 | rise at T = 7.7 ps, +19.9 ps from T* | 5.07, 5.07 | -41.28 | 3.77, 3.25 | 2.05, 3.81 | 15 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.49 | free | 4.38 | 6.40 | 5.49 | rise at T = -12.0 ps, +0.2 ps from T* | 1.10, 0.70 | -11.41 | 0.00, 0.00 | 1.02, 0.00 | 47 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.19 | exp | 15.71 | 6.47 | 14.04 | fall at T = -6.1 ps, +14.1 ps from T* | 1.75, 1.75 | -19.09 | 1.28, 1.15 | 0.09, 0.98 | 13 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.19 | hill | 22.80 | 22.80 | 23.99 | fall at T = -14.8 ps, +5.5 ps from T* | 4.48, 4.48 | -46.25 | 3.96, 3.39 | 2.47, 3.88 | 16 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.19 | free | 3.26 | 3.70 | 4.19 | rise at T = -13.9 ps, +0.2 ps from T* | 0.65, 0.22 | +5.82 | 0.00, 0.00 | 0.66, 0.00 | 48 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.07 | exp | 7.34 | 5.21 | 7.10 | rise at T = -0.6 ps, +14.3 ps from T* | 4.78, 2.36 | -19.01 | 0.92, 0.90 | 0.18, 0.23 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.07 | hill | 19.99 | 6.27 | 20.50 | rise at T = -0.6 ps, +14.3 ps from T* | 7.47, 7.47 | -29.28 | 3.04, 3.17 | 2.43, 2.53 | 14 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.07 | free | 1.33 | 8.26 | 1.88 | fall at T = -11.0 ps, +3.6 ps from T* | 3.71, 0.34 | -14.83 | 0.00, 0.00 | 0.45, 0.32 | 41 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.27 | exp | 10.02 | 3.97 | 10.15 | fall at T = -5.5 ps, +12.4 ps from T* | 4.83, 2.50 | -21.44 | 1.02, 0.95 | 0.01, 0.92 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.27 | hill | 22.02 | 11.19 | 21.92 | fall at T = 33.8 ps, +51.6 ps from T* | 7.52, 7.52 | -33.85 | 3.31, 3.21 | 2.65, 3.40 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.27 | free | 1.85 | 8.56 | 2.54 | rise at T = -15.2 ps, +0.1 ps from T* | 3.71, 0.46 | -14.84 | 0.00, 0.00 | 0.82, 0.08 | 48 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.42 | exp | 10.54 | 4.23 | 10.72 | fall at T = -4.6 ps, +13.6 ps from T* | 4.69, 2.41 | -22.17 | 1.01, 0.84 | 0.07, 0.96 | 11 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.42 | hill | 25.67 | 9.63 | 25.65 | fall at T = 38.3 ps, +56.5 ps from T* | 7.15, 7.15 | -39.50 | 3.55, 2.92 | 2.36, 3.71 | 16 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.42 | free | 1.96 | 8.59 | 2.65 | rise at T = -15.2 ps, +0.1 ps from T* | 3.69, 0.45 | -14.83 | 0.00, 0.00 | 0.91, 0.08 | 45 |
| sg13g2_buf_8 A->X | 0.25 | exp | 9.33 | 6.33 | 9.05 | rise at T = -4.6 ps, +19.4 ps from T* | 2.34, 1.21 | -13.47 | 1.21, 1.15 | 1.38, 1.68 | 15 |
| sg13g2_buf_8 A->X | 0.25 | hill | 15.06 | 8.41 | 14.94 | fall at T = -20.9 ps, +4.9 ps from T* | 4.08, 3.17 | -23.29 | 3.17, 2.77 | 0.99, 0.21 | 17 |
| sg13g2_buf_8 A->X | 0.25 | free | 1.28 | 8.05 | 2.26 | rise at T = -21.1 ps, +2.9 ps from T* | 3.30, 0.58 | +21.87 | 0.00, 0.00 | 0.19, 0.53 | 44 |
| sg13g2_inv_2 A->Y | 0.00 | exp | 7.13 | 5.11 | 7.39 | rise at T = 9.6 ps, +13.4 ps from T* | 4.09, 1.10 | -11.85 | 1.02, 1.10 | 2.08, 2.80 | 12 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 11.95 | 5.30 | 11.83 | rise at T = 16.7 ps, +20.6 ps from T* | 6.64, 3.33 | -18.99 | 2.70, 3.33 | 0.05, 1.31 | 15 |
| sg13g2_inv_2 A->Y | 0.00 | free | 1.40 | 4.17 | 1.88 | fall at T = -1.6 ps, +0.1 ps from T* | 2.84, 0.45 | -8.22 | 0.00, 0.00 | 0.06, 0.74 | 35 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.45 | exp | 9.15 | 7.43 | 9.15 | fall at T = -52.1 ps, +12.5 ps from T* | 2.35, 2.65 | -19.78 | 1.28, 1.13 | 0.32, 1.09 | 13 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.45 | hill | 15.64 | 12.98 | 14.53 | fall at T = -34.0 ps, +30.6 ps from T* | 4.76, 4.76 | -49.73 | 3.58, 2.61 | 2.75, 0.67 | 16 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.45 | free | 6.19 | 7.32 | 5.05 | rise at T = -47.3 ps, +6.3 ps from T* | 2.75, 0.58 | +37.66 | 0.00, 0.00 | 0.01, 0.95 | 47 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.48 | exp | 10.23 | 7.53 | 10.31 | fall at T = -46.3 ps, +18.6 ps from T* | 2.43, 1.81 | -28.82 | 1.26, 1.15 | 0.52, 1.07 | 14 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.48 | hill | 15.27 | 13.12 | 14.19 | fall at T = -35.5 ps, +29.5 ps from T* | 4.44, 4.39 | -48.18 | 3.58, 2.55 | 2.60, 0.60 | 17 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.48 | free | 4.39 | 8.19 | 3.88 | rise at T = -49.3 ps, +6.3 ps from T* | 3.47, 0.62 | +48.56 | 0.00, 0.00 | 0.06, 0.87 | 43 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.38 | exp | 9.00 | 7.31 | 9.00 | fall at T = -51.8 ps, +12.5 ps from T* | 2.34, 2.62 | -19.64 | 1.27, 1.12 | 0.39, 1.10 | 14 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.38 | hill | 15.48 | 12.73 | 14.38 | fall at T = -33.8 ps, +30.5 ps from T* | 4.75, 4.75 | -49.38 | 3.57, 2.60 | 2.67, 0.66 | 19 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.38 | free | 6.01 | 7.14 | 4.91 | rise at T = -47.7 ps, +6.3 ps from T* | 2.72, 0.57 | +37.14 | 0.00, 0.00 | 0.03, 0.91 | 46 |
| sg13g2_mux2_1 A1->X when A0&S | 1.91 | exp | 10.43 | 7.69 | 10.52 | fall at T = -45.9 ps, +18.7 ps from T* | 2.54, 1.79 | -28.74 | 1.25, 1.17 | 0.52, 0.98 | 14 |
| sg13g2_mux2_1 A1->X when A0&S | 1.91 | hill | 15.22 | 12.66 | 16.13 | fall at T = -35.1 ps, +29.5 ps from T* | 4.32, 4.19 | -49.90 | 3.48, 2.66 | 2.47, 0.81 | 16 |
| sg13g2_mux2_1 A1->X when A0&S | 1.91 | free | 4.39 | 8.50 | 3.97 | rise at T = -49.9 ps, +6.0 ps from T* | 3.56, 0.60 | +49.43 | 0.00, 0.00 | 0.03, 0.79 | 43 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.85 | exp | 9.85 | 7.61 | 9.93 | fall at T = -48.1 ps, +19.8 ps from T* | 2.53, 2.09 | -26.49 | 1.27, 1.12 | 0.60, 1.17 | 14 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.85 | hill | 14.96 | 13.07 | 13.89 | fall at T = -36.6 ps, +31.3 ps from T* | 4.02, 3.98 | -47.78 | 3.63, 2.47 | 2.56, 0.46 | 18 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.85 | free | 13.51 | 8.19 | 5.19 | rise at T = -57.6 ps, +1.3 ps from T* | 3.57, 4.63 | +53.66 | 0.00, 0.00 | 0.11, 0.85 | 40 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.82 | exp | 6.81 | 5.14 | 6.88 | fall at T = -87.6 ps, +31.4 ps from T* | 2.51, 1.78 | +30.97 | 0.91, 0.87 | 1.95, 1.73 | 15 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.82 | hill | 10.40 | 7.00 | 10.40 | fall at T = -111.2 ps, +7.7 ps from T* | 2.76, 2.52 | -41.08 | 2.52, 2.13 | 0.24, 0.74 | 13 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.82 | free | 9.28 | 5.95 | 3.27 | rise at T = -107.9 ps, +2.3 ps from T* | 3.27, 4.03 | +59.59 | 0.00, 0.00 | 0.82, 0.13 | 63 |
| sg13g2_nand3_1 A->Y when B&C | 4.16 | exp | 12.54 | 4.38 | 12.87 | rise at T = 4.6 ps, +26.2 ps from T* | 3.52, 2.59 | -22.19 | 0.97, 1.20 | 1.61, 0.15 | 12 |
| sg13g2_nand3_1 A->Y when B&C | 4.16 | hill | 34.63 | 12.05 | 35.14 | rise at T = 45.7 ps, +67.3 ps from T* | 5.81, 5.81 | -52.39 | 3.01, 4.02 | 4.67, 2.12 | 17 |
| sg13g2_nand3_1 A->Y when B&C | 4.16 | free | 3.59 | 8.15 | 4.32 | fall at T = -12.0 ps, +0.1 ps from T* | 2.43, 0.51 | -15.89 | 0.00, 0.00 | 0.00, 1.99 | 57 |
| sg13g2_nand3_1 B->Y when A&C | 6.27 | exp | 12.64 | 4.62 | 12.85 | rise at T = 5.2 ps, +27.6 ps from T* | 3.31, 2.44 | -20.49 | 1.08, 1.20 | 1.57, 0.60 | 12 |
| sg13g2_nand3_1 B->Y when A&C | 6.27 | hill | 34.06 | 15.20 | 37.74 | rise at T = 48.4 ps, +70.9 ps from T* | 5.56, 5.56 | -55.99 | 3.12, 4.07 | 4.67, 1.58 | 16 |
| sg13g2_nand3_1 B->Y when A&C | 6.27 | free | 4.63 | 8.04 | 6.29 | fall at T = -9.7 ps, +0.1 ps from T* | 2.11, 1.03 | -14.75 | 0.00, 0.00 | 0.00, 2.41 | 56 |
| sg13g2_nand3_1 C->Y when A&B | 4.79 | exp | 12.65 | 4.75 | 12.81 | rise at T = 6.5 ps, +28.2 ps from T* | 3.37, 2.25 | -19.92 | 1.09, 1.17 | 1.42, 0.76 | 12 |
| sg13g2_nand3_1 C->Y when A&B | 4.79 | hill | 33.19 | 14.10 | 36.72 | rise at T = 50.7 ps, +72.4 ps from T* | 5.57, 5.57 | -57.79 | 3.07, 4.12 | 4.59, 1.33 | 15 |
| sg13g2_nand3_1 C->Y when A&B | 4.79 | free | 4.31 | 8.23 | 5.67 | fall at T = -9.0 ps, +0.1 ps from T* | 2.16, 1.01 | -13.07 | 0.00, 0.00 | 0.01, 2.27 | 67 |
| sg13g2_xor2_1 A->X when !B | 11.20 | exp | 12.58 | 10.80 | 12.01 | fall at T = -62.8 ps, +22.1 ps from T* | 2.54, 2.53 | -34.54 | 1.65, 0.65 | 2.16, 3.07 | 20 |
| sg13g2_xor2_1 A->X when !B | 11.20 | hill | 27.57 | 27.57 | 27.94 | fall at T = -84.7 ps, +0.2 ps from T* | 5.25, 5.25 | -61.10 | 4.26, 1.68 | 5.84, 1.82 | 23 |
| sg13g2_xor2_1 A->X when !B | 11.20 | free | 6.87 | 2.55 | 8.27 | rise at T = -48.7 ps, +0.2 ps from T* | 1.79, 0.59 | +22.04 | 0.00, 0.00 | 0.00, 3.69 | 129 |
| sg13g2_xor2_1 A->X when B | 2.30 | exp | 16.48 | 8.50 | 17.85 | fall at T = -2.6 ps, +14.8 ps from T* | 1.75, 1.59 | -20.04 | 1.37, 1.23 | 0.09, 0.89 | 13 |
| sg13g2_xor2_1 A->X when B | 2.30 | hill | 26.03 | 26.03 | 26.05 | fall at T = -11.6 ps, +5.8 ps from T* | 4.50, 4.50 | -49.88 | 4.13, 3.46 | 2.22, 3.84 | 16 |
| sg13g2_xor2_1 A->X when B | 2.30 | free | 4.00 | 4.41 | 5.19 | rise at T = -10.2 ps, +0.2 ps from T* | 1.08, 0.59 | +10.60 | 0.00, 0.00 | 0.72, 0.00 | 55 |
| sg13g2_xor2_1 B->X when !A | 8.47 | exp | 10.62 | 9.71 | 11.07 | fall at T = -51.6 ps, +22.6 ps from T* | 1.85, 1.71 | -19.79 | 1.36, 0.87 | 1.76, 1.65 | 16 |
| sg13g2_xor2_1 B->X when !A | 8.47 | hill | 21.18 | 21.18 | 21.30 | fall at T = -74.0 ps, +0.2 ps from T* | 4.13, 4.13 | -57.30 | 4.07, 2.18 | 5.41, 0.03 | 18 |
| sg13g2_xor2_1 B->X when !A | 8.47 | free | 4.66 | 4.70 | 6.23 | rise at T = -49.7 ps, +0.2 ps from T* | 1.57, 0.86 | +20.20 | 0.00, 0.00 | 0.00, 2.67 | 294 |
| sg13g2_xor2_1 B->X when A | 3.95 | exp | 16.50 | 5.81 | 16.64 | fall at T = -4.9 ps, +13.7 ps from T* | 2.18, 2.18 | -22.69 | 1.28, 1.10 | 0.47, 0.91 | 12 |
| sg13g2_xor2_1 B->X when A | 3.95 | hill | 23.43 | 22.47 | 24.93 | rise at T = 12.2 ps, +20.7 ps from T* | 5.09, 5.09 | -45.95 | 4.07, 3.22 | 1.70, 3.92 | 18 |
| sg13g2_xor2_1 B->X when A | 3.95 | free | 5.04 | 6.51 | 6.54 | rise at T = -8.2 ps, +0.2 ps from T* | 0.97, 0.39 | -9.17 | 0.00, 0.00 | 1.10, 0.01 | 53 |

## The free channel against the floor

| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |
|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.49 | 4.38 | 5.49 | 0.70 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.19 | 3.26 | 4.19 | 0.22 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.07 | 1.33 | 1.88 | 0.34 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.27 | 1.85 | 2.54 | 0.46 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.42 | 1.96 | 2.65 | 0.45 |
| sg13g2_buf_8 A->X | 0.25 | 1.28 | 2.26 | 0.58 |
| sg13g2_inv_2 A->Y | 0.00 | 1.40 | 1.88 | 0.45 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.45 | 6.19 | 5.05 | 0.58 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.48 | 4.39 | 3.88 | 0.62 |
| sg13g2_mux2_1 A1->X when !A0&S | 2.38 | 6.01 | 4.91 | 0.57 |
| sg13g2_mux2_1 A1->X when A0&S | 1.91 | 4.39 | 3.97 | 0.60 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.85 | 13.51 | 5.19 | 4.63 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.82 | 9.28 | 3.27 | 4.03 |
| sg13g2_nand3_1 A->Y when B&C | 4.16 | 3.59 | 4.32 | 0.51 |
| sg13g2_nand3_1 B->Y when A&C | 6.27 | 4.63 | 6.29 | 1.03 |
| sg13g2_nand3_1 C->Y when A&B | 4.79 | 4.31 | 5.67 | 1.01 |
| sg13g2_xor2_1 A->X when !B | 11.20 | 6.87 | 8.27 | 0.59 |
| sg13g2_xor2_1 A->X when B | 2.30 | 4.00 | 5.19 | 0.59 |
| sg13g2_xor2_1 B->X when !A | 8.47 | 4.66 | 6.23 | 0.86 |
| sg13g2_xor2_1 B->X when A | 3.95 | 5.04 | 6.54 | 0.39 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 9.33 | 6.81 to 16.50 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 15.06 | 10.40 to 34.63 | the multi-input cell does not fit uniformly worse than the inverter |
| free | 1.40 | 1.33 to 13.51 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_a21oi_1 A1->Y when A2&!B1 3.49, sg13g2_a21oi_1 A2->Y when A1&!B1 2.19, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.07, sg13g2_a21oi_1 B1->Y when !A1&A2 1.27, sg13g2_a21oi_1 B1->Y when A1&!A2 1.42, sg13g2_buf_8 A->X 0.25, sg13g2_inv_2 A->Y 0.00, sg13g2_mux2_1 A0->X when !A1&!S 2.45, sg13g2_mux2_1 A0->X when A1&!S 2.48, sg13g2_mux2_1 A1->X when !A0&S 2.38, sg13g2_mux2_1 A1->X when A0&S 1.91, sg13g2_mux2_1 S->X when !A0&A1 2.85, sg13g2_mux2_1 S->X when A0&!A1 0.82, sg13g2_nand3_1 A->Y when B&C 4.16, sg13g2_nand3_1 B->Y when A&C 6.27, sg13g2_nand3_1 C->Y when A&B 4.79, sg13g2_xor2_1 A->X when !B 11.20, sg13g2_xor2_1 A->X when B 2.30, sg13g2_xor2_1 B->X when !A 8.47, sg13g2_xor2_1 B->X when A 3.95.

## Step proof

The smallest pulse and the three train widths nearest it are run again at 0.2 ps. Each sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. The method allows 0.2 of the bound.

| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths | runs | s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | 1 | 0.018 | 179.79 (179.76) | 0.003 | 0 | 7 | 26 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | 1 | 0.013 | 197.84 (197.83) | 0.000 | 0 | 7 | 23 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | 1 | 0.007 | 185.19 (185.16) | 0.003 | 0 | 7 | 24 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | 1 | 0.016 | 213.59 (213.59) | 0.000 | 0 | 7 | 25 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | 1 | 0.030 | 79.81 (79.78) | 0.008 | 0 | 7 | 19 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | 1 | 0.032 | 137.93 (137.89) | 0.006 | 0 | 7 | 18 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | 1 | 0.031 | 79.62 (79.59) | 0.008 | 0 | 7 | 18 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | 1 | 0.030 | 186.55 (186.48) | 0.008 | 0 | 7 | 19 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | 1 | 0.031 | 79.81 (79.78) | 0.008 | 0 | 7 | 23 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | 1 | 0.034 | 204.10 (204.07) | 0.004 | 0 | 7 | 22 |
| sg13g2_buf_8 A->X | high | 1 | 0.004 | 95.59 (95.55) | 0.008 | 0 | 7 | 12 |
| sg13g2_buf_8 A->X | low | 1 | 0.002 | 101.01 (101.04) | 0.005 | 1 | 7 | 13 |
| sg13g2_inv_2 A->Y | high | 1 | 0.020 | 62.24 (62.22) | 0.004 | 0 | 7 | 12 |
| sg13g2_inv_2 A->Y | low | 1 | 0.054 | 63.97 (63.95) | 0.006 | 0 | 7 | 10 |
| sg13g2_mux2_1 A0->X when !A1&!S | high | 1 | 0.006 | 173.11 (173.11) | 0.000 | 0 | 7 | 36 |
| sg13g2_mux2_1 A0->X when !A1&!S | low | 1 | 0.009 | 232.41 (232.38) | 0.003 | 0 | 7 | 39 |
| sg13g2_mux2_1 A0->X when A1&!S | high | 1 | 0.004 | 167.97 (167.94) | 0.003 | 0 | 7 | 31 |
| sg13g2_mux2_1 A0->X when A1&!S | low | 1 | 0.007 | 228.02 (228.02) | 0.000 | 0 | 7 | 36 |
| sg13g2_mux2_1 A1->X when !A0&S | high | 1 | 0.002 | 172.60 (172.61) | 0.001 | 0 | 7 | 35 |
| sg13g2_mux2_1 A1->X when !A0&S | low | 1 | 0.012 | 231.91 (231.88) | 0.003 | 0 | 7 | 33 |
| sg13g2_mux2_1 A1->X when A0&S | high | 1 | 0.005 | 168.53 (168.54) | 0.001 | 0 | 7 | 31 |
| sg13g2_mux2_1 A1->X when A0&S | low | 1 | 0.007 | 228.07 (228.04) | 0.003 | 0 | 7 | 33 |
| sg13g2_mux2_1 S->X when !A0&A1 | high | 1 | 0.000 | 179.62 (179.59) | 0.003 | 0 | 7 | 31 |
| sg13g2_mux2_1 S->X when !A0&A1 | low | 1 | 0.001 | 233.56 (233.59) | 0.002 | 1 | 7 | 32 |
| sg13g2_mux2_1 S->X when A0&!A1 | high | 1 | 0.004 | 241.36 (241.33) | 0.002 | 0 | 7 | 39 |
| sg13g2_mux2_1 S->X when A0&!A1 | low | 1 | 0.005 | 186.01 (186.01) | 0.000 | 0 | 7 | 45 |
| sg13g2_nand3_1 A->Y when B&C | high | 1 | 0.039 | 238.96 (238.87) | 0.008 | 0 | 7 | 29 |
| sg13g2_nand3_1 A->Y when B&C | low | 1 | 0.018 | 95.11 (95.08) | 0.007 | 0 | 7 | 26 |
| sg13g2_nand3_1 B->Y when A&C | high | 1 | 0.033 | 252.93 (252.84) | 0.007 | 0 | 7 | 28 |
| sg13g2_nand3_1 B->Y when A&C | low | 1 | 0.018 | 104.46 (104.45) | 0.001 | 0 | 7 | 27 |
| sg13g2_nand3_1 C->Y when A&B | high | 1 | 0.045 | 258.87 (258.81) | 0.005 | 0 | 7 | 28 |
| sg13g2_nand3_1 C->Y when A&B | low | 1 | 0.012 | 109.87 (109.83) | 0.007 | 0 | 7 | 29 |
| sg13g2_xor2_1 A->X when !B | high | 1 | 0.004 | 200.83 (200.87) | 0.003 | 1 | 7 | 33 |
| sg13g2_xor2_1 A->X when !B | low | 1 | 0.012 | 194.99 (194.96) | 0.003 | 0 | 7 | 34 |
| sg13g2_xor2_1 A->X when B | high | 1 | 0.014 | 193.60 (193.57) | 0.003 | 0 | 7 | 36 |
| sg13g2_xor2_1 A->X when B | low | 1 | 0.027 | 224.38 (224.35) | 0.003 | 0 | 7 | 33 |
| sg13g2_xor2_1 B->X when !A | high | 1 | 0.009 | 207.30 (207.27) | 0.003 | 0 | 13 | 66 |
| sg13g2_xor2_1 B->X when !A | low | 1 | 0.010 | 182.55 (182.54) | 0.000 | 0 | 7 | 38 |
| sg13g2_xor2_1 B->X when A | high | 1 | 0.013 | 187.19 (187.17) | 0.003 | 0 | 7 | 31 |
| sg13g2_xor2_1 B->X when A | low | 1 | 0.024 | 207.31 (207.27) | 0.003 | 0 | 7 | 34 |

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.58 ps, tau_up 261.55 ps, tau_down 294.38 ps, Vth 0.547 | 3.0e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.94 ps, tau_up 235.56 ps, tau_down 198.22 ps, n_down/n_up 0.904 | 5.1e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 219.20 ps up, 191.96 ps down, T* -21.33 ps, 19 knots, tail slopes of s 0.0053 and 0.0061 per ps | 5.4e-95 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 24.73 ps, tau_up 281.95 ps, tau_down 309.61 ps, Vth 0.548 | 3.9e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 25.05 ps, tau_up 255.07 ps, tau_down 208.03 ps, n_down/n_up 0.902 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 233.85 ps up, 199.29 ps down, T* -20.22 ps, 19 knots, tail slopes of s 0.0049 and 0.0061 per ps | 2.3e-94 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 19.94 ps, tau_up 206.93 ps, tau_down 111.04 ps, Vth 0.490 | 1.2e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 20.28 ps, tau_up 155.40 ps, tau_down 89.51 ps, n_down/n_up 1.038 | 5.1e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 152.48 ps up, 94.77 ps down, T* -16.78 ps, 19 knots, tail slopes of s 0.0067 and 0.0133 per ps | 1.6e-102 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 19.78 ps, tau_up 270.71 ps, tau_down 119.55 ps, Vth 0.514 | 2.9e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 20.02 ps, tau_up 218.24 ps, tau_down 90.16 ps, n_down/n_up 0.998 | 1.6e-60 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 204.41 ps up, 94.93 ps down, T* -18.58 ps, 19 knots, tail slopes of s 0.0048 and 0.0139 per ps | 9.6e-114 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.57 ps, tau_up 253.50 ps, tau_down 141.51 ps, Vth 0.570 | 3.4e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.76 ps, tau_up 241.97 ps, tau_down 89.22 ps, n_down/n_up 0.895 | 1.2e-60 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 222.24 ps up, 95.11 ps down, T* -18.93 ps, 19 knots, tail slopes of s 0.0048 and 0.0142 per ps | 1.8e-118 |
| exp/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 39.69 ps, tau_up 117.08 ps, tau_down 146.79 ps, Vth 0.532 | 1.1e-62 |
| hill/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 40.29 ps, tau_up 100.34 ps, tau_down 102.10 ps, n_down/n_up 0.926 | 5.1e-61 |
| free/typ_0p90V_25C/sg13g2_buf_8/A-X | steady 121.38 ps up, 125.05 ps down, T* -26.69 ps, 19 knots, tail slopes of s 0.0096 and 0.0101 per ps | 1.4e-89 |
| exp/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 13.99 ps, tau_up 93.56 ps, tau_down 68.77 ps, Vth 0.445 | 3.4e-63 |
| hill/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 14.72 ps, tau_up 59.79 ps, tau_down 62.39 ps, n_down/n_up 1.126 | 3.1e-61 |
| free/typ_0p90V_25C/sg13g2_inv_2/A-Y | steady 65.64 ps up, 66.11 ps down, T* -4.05 ps, 19 knots, tail slopes of s 0.0176 and 0.0135 per ps | 3.8e-95 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 82.58 ps, tau_up 185.64 ps, tau_down 430.80 ps, Vth 0.601 | 8.1e-63 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 83.30 ps, tau_up 196.94 ps, tau_down 240.19 ps, n_down/n_up 0.793 | 6.6e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 237.72 ps up, 286.11 ps down, T* -64.74 ps, 19 knots, tail slopes of s 0.0054 and 0.0048 per ps | 6.5e-92 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 84.02 ps, tau_up 173.33 ps, tau_down 437.96 ps, Vth 0.611 | 8.5e-63 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 84.79 ps, tau_up 189.85 ps, tau_down 234.92 ps, n_down/n_up 0.772 | 8.6e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 232.93 ps up, 283.56 ps down, T* -65.42 ps, 19 knots, tail slopes of s 0.0059 and 0.0046 per ps | 1.1e-92 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 82.76 ps, tau_up 184.46 ps, tau_down 429.81 ps, Vth 0.600 | 1.7e-63 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 83.50 ps, tau_up 195.68 ps, tau_down 239.57 ps, n_down/n_up 0.792 | 2.2e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 236.92 ps up, 285.92 ps down, T* -64.55 ps, 19 knots, tail slopes of s 0.0056 and 0.0047 per ps | 3.7e-92 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 83.62 ps, tau_up 185.55 ps, tau_down 407.28 ps, Vth 0.587 | 2.3e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 84.36 ps, tau_up 189.36 ps, tau_down 237.29 ps, n_down/n_up 0.813 | 7.4e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 233.14 ps up, 283.92 ps down, T* -64.85 ps, 19 knots, tail slopes of s 0.0056 and 0.0048 per ps | 1.7e-92 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 88.97 ps, tau_up 178.74 ps, tau_down 464.38 ps, Vth 0.623 | 8.6e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 89.81 ps, tau_up 202.58 ps, tau_down 238.90 ps, n_down/n_up 0.753 | 1.2e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 247.52 ps up, 292.53 ps down, T* -68.91 ps, 19 knots, tail slopes of s 0.0056 and 0.0045 per ps | 3.1e-93 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 148.98 ps, tau_up 210.87 ps, tau_down 368.03 ps, Vth 0.553 | 4.5e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 150.48 ps, tau_up 192.91 ps, tau_down 238.52 ps, n_down/n_up 0.873 | 1.6e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 304.97 ps up, 351.62 ps down, T* -120.16 ps, 19 knots, tail slopes of s 0.0054 and 0.0044 per ps | 1.3e-92 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 18.00 ps, tau_up 181.17 ps, tau_down 286.51 ps, Vth 0.406 | 8.7e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 18.19 ps, tau_up 105.18 ps, tau_down 294.75 ps, n_down/n_up 1.190 | 1.3e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | steady 107.23 ps up, 260.55 ps down, T* -21.60 ps, 19 knots, tail slopes of s 0.0098 and 0.0040 per ps | 1.7e-107 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.08 ps, tau_up 193.26 ps, tau_down 304.29 ps, Vth 0.408 | 9.4e-64 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.34 ps, tau_up 112.71 ps, tau_down 311.99 ps, n_down/n_up 1.192 | 1.2e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | steady 114.23 ps up, 275.34 ps down, T* -22.38 ps, 19 knots, tail slopes of s 0.0090 and 0.0037 per ps | 3.0e-100 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 19.73 ps, tau_up 209.86 ps, tau_down 298.96 ps, Vth 0.396 | 4.2e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 20.01 ps, tau_up 117.19 ps, tau_down 318.32 ps, n_down/n_up 1.226 | 9.7e-62 |
| free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | steady 118.94 ps up, 280.54 ps down, T* -21.53 ps, 19 knots, tail slopes of s 0.0077 and 0.0037 per ps | 6.8e-101 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 86.76 ps, tau_up 116.77 ps, tau_down 1025.13 ps, Vth 0.851 | 1.3e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 87.05 ps, tau_up 259.50 ps, tau_down 177.28 ps, n_down/n_up 0.471 | 3.3e-62 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | steady 285.72 ps up, 243.90 ps down, T* -84.88 ps, 19 knots, tail slopes of s 0.0039 and 0.0067 per ps | 5.3e-97 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 23.86 ps, tau_up 287.54 ps, tau_down 329.70 ps, Vth 0.557 | 3.1e-63 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 24.20 ps, tau_up 267.44 ps, tau_down 215.10 ps, n_down/n_up 0.885 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | steady 241.75 ps up, 203.98 ps down, T* -17.33 ps, 19 knots, tail slopes of s 0.0048 and 0.0057 per ps | 2.1e-95 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 75.08 ps, tau_up 180.64 ps, tau_down 495.32 ps, Vth 0.713 | 6.8e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 75.50 ps, tau_up 263.34 ps, tau_down 182.24 ps, n_down/n_up 0.645 | 2.3e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | steady 281.50 ps up, 232.42 ps down, T* -74.23 ps, 18 knots, tail slopes of s 0.0045 and 0.0065 per ps | 2.8e-95 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.61 ps, tau_up 253.99 ps, tau_down 329.23 ps, Vth 0.574 | 4.8e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.99 ps, tau_up 247.92 ps, tau_down 203.13 ps, n_down/n_up 0.853 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | steady 225.93 ps up, 195.61 ps down, T* -18.72 ps, 19 knots, tail slopes of s 0.0052 and 0.0059 per ps | 5.2e-92 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns. The cell's first-edge shift is the worst distance of a pulse's first output edge from the cell's own steady delay over the pulse trains, and its ratio to the bound, which is what a channel without the pulse shift would miss by.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 179.79 | 177.42 | 198.22 | 170.62 | 9.20 | 6.470 | -9.90 (1.03) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 197.84 | 207.31 | 235.56 | 197.87 | 9.20 | -0.132 | -11.41 (1.04) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 185.19 | 186.03 | 208.03 | 179.07 | 6.16 | 6.036 | +6.66 (0.67) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 213.59 | 224.10 | 255.07 | 213.63 | 6.16 | 3.423 | -5.01 (0.43) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 79.81 | 79.10 | 89.51 | 77.99 | 0.41 | 0.000 | -14.83 (3.13) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 137.93 | 139.53 | 155.40 | 135.70 | 0.41 | -0.087 | -11.81 (1.55) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 79.62 | 79.65 | 90.16 | 76.36 | 2.55 | 0.113 | -14.84 (3.13) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 186.55 | 195.11 | 218.24 | 185.84 | 2.55 | -0.001 | -13.37 (1.31) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 79.81 | 79.55 | 89.22 | 76.17 | 2.84 | -0.011 | -14.83 (3.12) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 204.10 | 213.93 | 241.97 | 203.30 | 2.84 | 0.003 | -13.88 (1.25) |
| sg13g2_buf_8 A->X | high | fall | 95.59 | 89.01 | 100.34 | 94.69 | 1.75 | -0.033 | +20.35 (3.35) |
| sg13g2_buf_8 A->X | low | rise | 101.01 | 92.53 | 102.10 | 98.36 | 1.75 | 0.012 | +24.71 (3.95) |
| sg13g2_inv_2 A->Y | high | rise | 62.24 | 55.75 | 62.39 | 62.06 | 2.20 | 0.005 | -8.22 (2.49) |
| sg13g2_inv_2 A->Y | low | fall | 63.97 | 55.01 | 59.79 | 61.59 | 2.20 | 0.094 | -6.66 (2.03) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 173.11 | 170.34 | 196.94 | 172.99 | 10.92 | 8.852 | +37.87 (3.19) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 232.41 | 219.69 | 240.19 | 221.37 | 10.92 | -0.156 | +32.39 (2.26) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 167.97 | 163.59 | 189.85 | 167.51 | 9.43 | -0.003 | +48.93 (4.20) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 228.02 | 215.86 | 234.92 | 218.13 | 9.43 | 4.928 | +22.44 (1.58) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 172.60 | 169.24 | 195.68 | 172.37 | 10.31 | 8.858 | +37.30 (3.15) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 231.91 | 219.22 | 239.57 | 221.37 | 10.31 | -0.170 | +32.26 (2.26) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 168.53 | 164.12 | 189.36 | 168.30 | 8.77 | -0.105 | +50.55 (4.34) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 228.07 | 216.91 | 237.29 | 219.07 | 8.77 | 4.962 | +21.99 (1.55) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 179.62 | 174.26 | 202.58 | 178.61 | 8.94 | 4.550 | +53.76 (4.34) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 233.56 | 219.91 | 238.90 | 223.61 | 8.94 | 3.398 | +41.46 (2.83) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 241.36 | 217.86 | 238.52 | 231.46 | 8.70 | 4.703 | +42.15 (2.40) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 186.01 | 169.90 | 192.91 | 184.81 | 8.70 | 5.536 | +59.59 (3.91) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 238.96 | 258.14 | 294.75 | 238.95 | 9.47 | 0.023 | -16.09 (1.23) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 95.11 | 94.42 | 105.18 | 85.63 | 9.47 | -0.045 | -11.64 (2.17) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 252.93 | 272.77 | 311.99 | 252.96 | 12.64 | -0.044 | -15.23 (1.11) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 104.46 | 101.33 | 112.71 | 91.85 | 12.64 | 5.666 | +11.52 (2.02) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 258.87 | 277.23 | 318.32 | 259.02 | 12.60 | -0.013 | -13.61 (0.97) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 109.87 | 105.68 | 117.19 | 97.42 | 12.60 | 9.827 | -11.61 (1.95) |
| sg13g2_xor2_1 A->X when !B | high | fall | 200.83 | 222.54 | 259.50 | 200.83 | 35.97 | 4.500 | +16.36 (1.15) |
| sg13g2_xor2_1 A->X when !B | low | rise | 194.99 | 165.04 | 177.28 | 159.02 | 35.97 | 0.058 | +23.91 (1.96) |
| sg13g2_xor2_1 A->X when B | high | rise | 193.60 | 192.68 | 215.10 | 186.65 | 6.98 | 6.936 | +11.65 (1.14) |
| sg13g2_xor2_1 A->X when B | low | fall | 224.38 | 234.39 | 267.44 | 224.41 | 6.98 | 3.482 | +7.40 (0.61) |
| sg13g2_xor2_1 B->X when !A | high | fall | 207.30 | 225.56 | 263.34 | 207.27 | 24.33 | 0.076 | +23.91 (1.70) |
| sg13g2_xor2_1 B->X when !A | low | rise | 182.55 | 167.47 | 182.24 | 158.19 | 24.33 | -3.986 | +16.52 (1.42) |
| sg13g2_xor2_1 B->X when A | high | rise | 187.19 | 182.77 | 203.13 | 176.89 | 10.20 | 7.168 | -9.09 (0.93) |
| sg13g2_xor2_1 B->X when A | low | fall | 207.31 | 216.73 | 247.92 | 207.21 | 10.20 | 0.072 | -9.17 (0.81) |
