# Involution channels at typ_0p90V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 13 min 10 s; its rows were then written by benches.rows and the files by efidel liberty, kept on 2026-12-22 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (12.90 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first edge at every width and at the two wide pulses that give the steady delays. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

60 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 9.81, first edge 1.84, smallest pulse high 0.27, low 0.49 (floor 4.52)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 24.79, first edge 4.72, smallest pulse high 1.92, low 3.47 (floor 4.52)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 4.70, first edge 0.39, smallest pulse high 1.02, low 0.01 (floor 4.52)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 11.76, first edge 1.17, smallest pulse high 0.24, low 0.51 (floor 2.53)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 25.30, first edge 4.09, smallest pulse high 2.07, low 3.45 (floor 2.53)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 3.62, first edge 0.25, smallest pulse high 0.67, low 0.02 (floor 2.53)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 7.26, first edge 2.38, smallest pulse high 0.20, low 0.22 (floor 0.11)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 19.90, first edge 7.43, smallest pulse high 2.40, low 2.51 (floor 0.11)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 1.41, first edge 0.32, smallest pulse high 0.39, low 0.29 (floor 0.11)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 9.92, first edge 2.49, smallest pulse high 0.04, low 0.89 (floor 0.38)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 21.99, first edge 7.47, smallest pulse high 2.58, low 3.37 (floor 0.38)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.38, first edge 0.30, smallest pulse high 0.65, low 0.01 (floor 0.38)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 10.17, first edge 2.37, smallest pulse high 0.17, low 0.91 (floor 1.17)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 25.65, first edge 6.99, smallest pulse high 2.19, low 3.71 (floor 1.17)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 1.77, first edge 0.36, smallest pulse high 0.86, low 0.06 (floor 1.17)
- exp/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 9.39, first edge 1.20, smallest pulse high 1.35, low 1.65 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 14.93, first edge 3.12, smallest pulse high 0.96, low 0.31 (floor 0.00)
- free/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 1.32, first edge 0.39, smallest pulse high 0.02, low 0.38 (floor 0.00)
- exp/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 7.10, first edge 1.10, smallest pulse high 2.10, low 2.82 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 11.91, first edge 3.33, smallest pulse high 0.03, low 1.33 (floor 0.00)
- free/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 1.48, first edge 0.45, smallest pulse high 0.07, low 0.76 (floor 0.00)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 8.99, first edge 2.47, smallest pulse high 0.29, low 1.74 (floor 4.08)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 16.07, first edge 4.94, smallest pulse high 2.99, low 0.17 (floor 4.08)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.19, first edge 0.59, smallest pulse high 0.08, low 1.01 (floor 4.08)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 9.44, first edge 1.82, smallest pulse high 0.97, low 1.02 (floor 2.27)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 14.80, first edge 4.02, smallest pulse high 2.23, low 0.61 (floor 2.27)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 4.45, first edge 0.62, smallest pulse high 0.06, low 0.81 (floor 2.27)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 9.35, first edge 2.60, smallest pulse high 0.18, low 1.57 (floor 4.04)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 16.19, first edge 4.88, smallest pulse high 3.03, low 0.10 (floor 4.04)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 8.47, first edge 0.71, smallest pulse high 0.05, low 0.94 (floor 4.04)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 9.65, first edge 1.73, smallest pulse high 1.04, low 0.95 (floor 0.96)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 15.37, first edge 3.67, smallest pulse high 1.89, low 0.88 (floor 0.96)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 3.35, first edge 0.51, smallest pulse high 0.00, low 0.71 (floor 0.96)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 9.58, first edge 1.01, smallest pulse high 0.84, low 1.38 (floor 2.28)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 15.58, first edge 3.46, smallest pulse high 2.20, low 0.35 (floor 2.28)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 13.58, first edge 4.43, smallest pulse high 0.06, low 0.80 (floor 2.28)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 5.91, first edge 0.74, smallest pulse high 2.24, low 2.04 (floor 1.03)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 9.65, first edge 2.28, smallest pulse high 0.55, low 0.46 (floor 1.03)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 9.36, first edge 3.97, smallest pulse high 0.90, low 0.24 (floor 1.03)
- exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 12.52, first edge 2.59, smallest pulse high 1.60, low 0.16 (floor 4.11)
- hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 34.60, first edge 5.78, smallest pulse high 4.66, low 2.10 (floor 4.11)
- free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.72, first edge 0.51, smallest pulse high 0.00, low 1.98 (floor 4.11)
- exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 9.75, first edge 2.05, smallest pulse high 1.19, low 0.62 (floor 6.07)
- hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 32.21, first edge 5.45, smallest pulse high 4.39, low 1.48 (floor 6.07)
- free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.52, first edge 0.99, smallest pulse high 0.00, low 2.39 (floor 6.07)
- exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 9.51, first edge 1.59, smallest pulse high 0.77, low 0.80 (floor 4.22)
- hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 30.13, first edge 5.31, smallest pulse high 4.11, low 1.16 (floor 4.22)
- free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.14, first edge 0.95, smallest pulse high 0.00, low 2.26 (floor 4.22)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 11.88, first edge 2.58, smallest pulse high 2.33, low 3.27 (floor 12.31)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 29.94, first edge 5.27, smallest pulse high 5.98, low 2.03 (floor 12.31)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 7.44, first edge 0.58, smallest pulse high 0.00, low 3.62 (floor 12.31)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 13.33, first edge 1.21, smallest pulse high 0.39, low 0.41 (floor 3.10)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 26.11, first edge 4.09, smallest pulse high 1.86, low 3.42 (floor 3.10)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 4.26, first edge 0.37, smallest pulse high 0.76, low 0.04 (floor 3.10)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 10.09, first edge 1.64, smallest pulse high 0.99, low 2.08 (floor 8.62)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 21.45, first edge 4.40, smallest pulse high 4.93, low 0.71 (floor 8.62)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 4.34, first edge 1.35, smallest pulse high 0.00, low 2.68 (floor 8.62)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 11.11, first edge 1.47, smallest pulse high 0.47, low 0.35 (floor 4.42)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 26.17, first edge 4.65, smallest pulse high 1.59, low 3.51 (floor 4.42)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 4.65, first edge 0.40, smallest pulse high 1.09, low 0.00 (floor 4.42)

## Released

No channel is released.

## Convergence

Every fit converged (60 fits).

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.

| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point | first edge before, after | largest shift ps | steady-delay error rise, fall | smallest pulse ratio high, low | evaluations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.52 | exp | 9.81 | 5.12 | 9.81 | fall at T = -12.8 ps, +8.5 ps from T* | 2.17, 1.84 | -18.24 | 0.73, 1.03 | 0.27, 0.49 | 11 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.52 | hill | 24.79 | 16.89 | 21.69 | fall at T = 14.9 ps, +36.2 ps from T* | 4.72, 4.72 | -38.98 | 3.46, 3.13 | 1.92, 3.47 | 16 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.52 | free | 4.70 | 6.73 | 6.17 | rise at T = -12.0 ps, +0.2 ps from T* | 1.08, 0.39 | -11.46 | 0.00, 0.00 | 1.02, 0.01 | 62 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.53 | exp | 11.76 | 5.51 | 11.75 | fall at T = -11.1 ps, +9.2 ps from T* | 1.38, 1.17 | -15.30 | 0.85, 0.84 | 0.24, 0.51 | 14 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.53 | hill | 25.30 | 20.72 | 21.80 | fall at T = 18.9 ps, +39.1 ps from T* | 4.09, 4.09 | -42.89 | 3.58, 3.02 | 2.07, 3.45 | 16 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.53 | free | 3.62 | 3.73 | 4.65 | rise at T = -13.9 ps, +0.2 ps from T* | 0.69, 0.25 | +6.30 | 0.00, 0.00 | 0.67, 0.02 | 47 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.11 | exp | 7.26 | 5.19 | 7.07 | rise at T = -0.5 ps, +14.3 ps from T* | 4.75, 2.38 | -18.86 | 0.92, 0.90 | 0.20, 0.22 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.11 | hill | 19.90 | 6.24 | 20.39 | rise at T = -0.5 ps, +14.3 ps from T* | 7.43, 7.43 | -29.16 | 3.04, 3.17 | 2.40, 2.51 | 14 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.11 | free | 1.41 | 8.15 | 1.64 | fall at T = -14.3 ps, +0.1 ps from T* | 3.68, 0.32 | -14.74 | 0.00, 0.00 | 0.39, 0.29 | 39 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.38 | exp | 9.92 | 4.06 | 10.04 | fall at T = -5.3 ps, +12.4 ps from T* | 4.80, 2.49 | -21.31 | 1.02, 0.94 | 0.04, 0.89 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.38 | hill | 21.99 | 10.86 | 24.48 | fall at T = 34.0 ps, +51.7 ps from T* | 7.47, 7.47 | -33.87 | 3.31, 3.20 | 2.58, 3.37 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.38 | free | 1.38 | 8.25 | 1.84 | rise at T = -15.1 ps, +0.1 ps from T* | 3.69, 0.30 | -14.77 | 0.00, 0.00 | 0.65, 0.01 | 46 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.17 | exp | 10.17 | 4.63 | 10.38 | fall at T = -4.4 ps, +13.6 ps from T* | 4.59, 2.37 | -21.68 | 0.98, 0.77 | 0.17, 0.91 | 11 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.17 | hill | 25.65 | 8.57 | 25.66 | fall at T = 38.5 ps, +56.5 ps from T* | 6.99, 6.99 | -39.58 | 3.56, 2.80 | 2.19, 3.71 | 15 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.17 | free | 1.77 | 8.47 | 2.63 | rise at T = -15.1 ps, +0.1 ps from T* | 3.68, 0.36 | -14.78 | 0.00, 0.00 | 0.86, 0.06 | 44 |
| sg13g2_buf_8 A->X | 0.00 | exp | 9.39 | 6.30 | 9.27 | fall at T = -5.9 ps, +19.9 ps from T* | 2.26, 1.20 | -14.21 | 1.20, 1.16 | 1.35, 1.65 | 16 |
| sg13g2_buf_8 A->X | 0.00 | hill | 14.93 | 8.41 | 14.82 | fall at T = -20.9 ps, +4.9 ps from T* | 4.02, 3.12 | -22.94 | 3.12, 2.84 | 0.96, 0.31 | 16 |
| sg13g2_buf_8 A->X | 0.00 | free | 1.32 | 8.80 | 1.03 | fall at T = -25.1 ps, +0.7 ps from T* | 3.23, 0.39 | +23.15 | 0.00, 0.00 | 0.02, 0.38 | 40 |
| sg13g2_inv_2 A->Y | 0.00 | exp | 7.10 | 5.19 | 7.35 | rise at T = 9.6 ps, +13.4 ps from T* | 4.08, 1.10 | -11.81 | 1.02, 1.10 | 2.10, 2.82 | 12 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 11.91 | 5.29 | 11.79 | rise at T = 16.7 ps, +20.6 ps from T* | 6.62, 3.33 | -18.99 | 2.69, 3.33 | 0.03, 1.33 | 15 |
| sg13g2_inv_2 A->Y | 0.00 | free | 1.48 | 4.11 | 1.92 | fall at T = -1.6 ps, +0.1 ps from T* | 2.83, 0.45 | -8.19 | 0.00, 0.00 | 0.07, 0.76 | 37 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | exp | 8.99 | 7.42 | 8.96 | fall at T = -52.9 ps, +11.9 ps from T* | 2.37, 2.47 | -20.91 | 1.29, 0.57 | 0.29, 1.74 | 14 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | hill | 16.07 | 14.35 | 14.77 | fall at T = -34.3 ps, +30.6 ps from T* | 4.94, 4.94 | -51.84 | 3.75, 1.91 | 2.99, 0.17 | 18 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | free | 7.19 | 6.34 | 5.66 | rise at T = -46.7 ps, +6.6 ps from T* | 2.55, 0.59 | +34.45 | 0.00, 0.00 | 0.08, 1.01 | 116 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.27 | exp | 9.44 | 7.22 | 9.48 | fall at T = -45.1 ps, +19.2 ps from T* | 2.63, 1.82 | +24.64 | 0.90, 1.15 | 0.97, 1.02 | 14 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.27 | hill | 14.80 | 12.34 | 15.71 | fall at T = -33.9 ps, +30.4 ps from T* | 4.12, 4.02 | -47.60 | 3.30, 2.51 | 2.23, 0.61 | 16 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.27 | free | 4.45 | 8.19 | 3.96 | rise at T = -49.3 ps, +6.3 ps from T* | 3.38, 0.62 | +47.78 | 0.00, 0.00 | 0.06, 0.81 | 105 |
| sg13g2_mux2_1 A1->X when !A0&S | 4.04 | exp | 9.35 | 7.56 | 9.32 | fall at T = -52.6 ps, +11.9 ps from T* | 2.36, 2.60 | -21.57 | 1.29, 0.60 | 0.18, 1.57 | 14 |
| sg13g2_mux2_1 A1->X when !A0&S | 4.04 | hill | 16.19 | 14.39 | 14.92 | fall at T = -34.1 ps, +30.5 ps from T* | 4.88, 4.88 | -50.92 | 3.69, 2.02 | 3.03, 0.10 | 17 |
| sg13g2_mux2_1 A1->X when !A0&S | 4.04 | free | 8.47 | 6.93 | 6.47 | rise at T = -47.0 ps, +6.6 ps from T* | 2.71, 0.71 | +36.37 | 0.00, 0.00 | 0.05, 0.94 | 193 |
| sg13g2_mux2_1 A1->X when A0&S | 0.96 | exp | 9.65 | 7.22 | 9.70 | fall at T = -44.7 ps, +19.3 ps from T* | 2.77, 1.73 | +26.47 | 0.88, 1.17 | 1.04, 0.95 | 13 |
| sg13g2_mux2_1 A1->X when A0&S | 0.96 | hill | 15.37 | 11.43 | 15.05 | fall at T = -44.7 ps, +19.3 ps from T* | 3.88, 3.67 | -50.34 | 3.08, 2.69 | 1.89, 0.88 | 17 |
| sg13g2_mux2_1 A1->X when A0&S | 0.96 | free | 3.35 | 8.76 | 3.21 | rise at T = -49.9 ps, +6.0 ps from T* | 3.49, 0.51 | +50.27 | 0.00, 0.00 | 0.00, 0.71 | 108 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | exp | 9.58 | 7.49 | 9.63 | fall at T = -48.0 ps, +20.2 ps from T* | 2.82, 1.01 | +28.31 | 1.01, 0.87 | 0.84, 1.38 | 14 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | hill | 15.58 | 12.19 | 15.24 | fall at T = -48.0 ps, +20.2 ps from T* | 3.66, 3.46 | -44.98 | 3.28, 2.31 | 2.20, 0.35 | 17 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | free | 13.58 | 8.51 | 5.71 | rise at T = -57.7 ps, +1.4 ps from T* | 3.64, 4.43 | +55.98 | 0.00, 0.00 | 0.06, 0.80 | 93 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.03 | exp | 5.91 | 5.02 | 5.91 | fall at T = -98.8 ps, +20.4 ps from T* | 2.69, 0.74 | +44.40 | 0.65, 0.60 | 2.24, 2.04 | 15 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.03 | hill | 9.65 | 6.79 | 9.66 | fall at T = -111.2 ps, +8.0 ps from T* | 2.52, 2.28 | -38.12 | 2.28, 1.84 | 0.55, 0.46 | 16 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.03 | free | 9.36 | 5.71 | 3.51 | rise at T = -108.0 ps, +2.4 ps from T* | 3.24, 3.97 | +59.84 | 0.00, 0.00 | 0.90, 0.24 | 224 |
| sg13g2_nand3_1 A->Y when B&C | 4.11 | exp | 12.52 | 4.39 | 12.86 | rise at T = 4.8 ps, +26.2 ps from T* | 3.50, 2.59 | -22.14 | 0.97, 1.20 | 1.60, 0.16 | 12 |
| sg13g2_nand3_1 A->Y when B&C | 4.11 | hill | 34.60 | 12.03 | 35.19 | rise at T = 45.9 ps, +67.3 ps from T* | 5.78, 5.78 | -52.45 | 3.01, 4.03 | 4.66, 2.10 | 16 |
| sg13g2_nand3_1 A->Y when B&C | 4.11 | free | 3.72 | 8.16 | 4.34 | fall at T = -12.0 ps, +0.1 ps from T* | 2.41, 0.51 | -15.85 | 0.00, 0.00 | 0.00, 1.98 | 56 |
| sg13g2_nand3_1 B->Y when A&C | 6.07 | exp | 9.75 | 4.61 | 9.54 | rise at T = -4.9 ps, +17.4 ps from T* | 3.28, 2.05 | -16.95 | 1.07, 0.87 | 1.19, 0.62 | 12 |
| sg13g2_nand3_1 B->Y when A&C | 6.07 | hill | 32.21 | 14.60 | 35.66 | rise at T = 50.2 ps, +72.5 ps from T* | 5.45, 5.45 | -53.79 | 3.04, 3.83 | 4.39, 1.48 | 17 |
| sg13g2_nand3_1 B->Y when A&C | 6.07 | free | 4.52 | 7.90 | 6.16 | fall at T = -9.7 ps, +0.1 ps from T* | 2.09, 0.99 | -14.66 | 0.00, 0.00 | 0.00, 2.39 | 52 |
| sg13g2_nand3_1 C->Y when A&B | 4.22 | exp | 9.51 | 4.72 | 9.07 | fall at T = -1.8 ps, +7.3 ps from T* | 3.33, 1.59 | -17.55 | 1.07, 0.59 | 0.77, 0.80 | 12 |
| sg13g2_nand3_1 C->Y when A&B | 4.22 | hill | 30.13 | 12.99 | 33.29 | rise at T = 53.7 ps, +75.3 ps from T* | 5.39, 5.31 | -53.86 | 2.92, 3.70 | 4.11, 1.16 | 15 |
| sg13g2_nand3_1 C->Y when A&B | 4.22 | free | 4.14 | 8.03 | 5.47 | fall at T = -9.0 ps, +0.1 ps from T* | 2.15, 0.95 | -12.94 | 0.00, 0.00 | 0.00, 2.26 | 114 |
| sg13g2_xor2_1 A->X when !B | 12.31 | exp | 11.88 | 11.88 | 13.08 | fall at T = -84.4 ps, +0.6 ps from T* | 2.58, 2.58 | -35.19 | 1.70, 0.34 | 2.33, 3.27 | 19 |
| sg13g2_xor2_1 A->X when !B | 12.31 | hill | 29.94 | 29.94 | 30.23 | fall at T = -84.8 ps, +0.2 ps from T* | 5.27, 5.27 | -61.56 | 4.28, 1.35 | 5.98, 2.03 | 23 |
| sg13g2_xor2_1 A->X when !B | 12.31 | free | 7.44 | 2.80 | 9.42 | rise at T = -48.8 ps, +0.2 ps from T* | 1.87, 0.58 | +23.76 | 0.00, 0.00 | 0.00, 3.62 | 102 |
| sg13g2_xor2_1 A->X when B | 3.10 | exp | 13.33 | 6.17 | 13.52 | fall at T = -11.2 ps, +6.2 ps from T* | 1.42, 1.21 | -14.70 | 0.90, 0.93 | 0.39, 0.41 | 13 |
| sg13g2_xor2_1 A->X when B | 3.10 | hill | 26.11 | 23.96 | 24.04 | fall at T = 23.5 ps, +40.9 ps from T* | 4.09, 4.09 | -46.31 | 3.73, 3.09 | 1.86, 3.42 | 15 |
| sg13g2_xor2_1 A->X when B | 3.10 | free | 4.26 | 3.91 | 5.73 | rise at T = -10.2 ps, +0.2 ps from T* | 1.15, 0.37 | +11.27 | 0.00, 0.00 | 0.76, 0.04 | 76 |
| sg13g2_xor2_1 B->X when !A | 8.62 | exp | 10.09 | 7.85 | 9.37 | fall at T = -60.0 ps, +14.3 ps from T* | 1.75, 1.64 | -19.67 | 1.00, 0.79 | 0.99, 2.08 | 16 |
| sg13g2_xor2_1 B->X when !A | 8.62 | hill | 21.45 | 21.45 | 21.62 | fall at T = -74.1 ps, +0.2 ps from T* | 4.40, 4.40 | -56.37 | 3.94, 1.91 | 4.93, 0.71 | 20 |
| sg13g2_xor2_1 B->X when !A | 8.62 | free | 4.34 | 3.21 | 5.95 | rise at T = -49.6 ps, +0.2 ps from T* | 1.35, 1.35 | -14.50 | 0.00, 0.00 | 0.00, 2.68 | 73 |
| sg13g2_xor2_1 B->X when A | 4.42 | exp | 11.11 | 5.82 | 11.12 | fall at T = -9.6 ps, +9.0 ps from T* | 2.11, 1.47 | -17.80 | 0.74, 1.09 | 0.47, 0.35 | 12 |
| sg13g2_xor2_1 B->X when A | 4.42 | hill | 26.17 | 20.83 | 24.12 | fall at T = 19.6 ps, +38.2 ps from T* | 4.65, 4.65 | -43.07 | 3.69, 3.10 | 1.59, 3.51 | 14 |
| sg13g2_xor2_1 B->X when A | 4.42 | free | 4.65 | 6.86 | 6.64 | rise at T = -8.2 ps, +0.2 ps from T* | 0.97, 0.40 | -9.11 | 0.00, 0.00 | 1.09, 0.00 | 104 |

## The free channel against the floor

| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |
|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 4.52 | 4.70 | 6.17 | 0.39 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 2.53 | 3.62 | 4.65 | 0.25 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.11 | 1.41 | 1.64 | 0.32 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.38 | 1.38 | 1.84 | 0.30 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.17 | 1.77 | 2.63 | 0.36 |
| sg13g2_buf_8 A->X | 0.00 | 1.32 | 1.03 | 0.39 |
| sg13g2_inv_2 A->Y | 0.00 | 1.48 | 1.92 | 0.45 |
| sg13g2_mux2_1 A0->X when !A1&!S | 4.08 | 7.19 | 5.66 | 0.59 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.27 | 4.45 | 3.96 | 0.62 |
| sg13g2_mux2_1 A1->X when !A0&S | 4.04 | 8.47 | 6.47 | 0.71 |
| sg13g2_mux2_1 A1->X when A0&S | 0.96 | 3.35 | 3.21 | 0.51 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.28 | 13.58 | 5.71 | 4.43 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.03 | 9.36 | 3.51 | 3.97 |
| sg13g2_nand3_1 A->Y when B&C | 4.11 | 3.72 | 4.34 | 0.51 |
| sg13g2_nand3_1 B->Y when A&C | 6.07 | 4.52 | 6.16 | 0.99 |
| sg13g2_nand3_1 C->Y when A&B | 4.22 | 4.14 | 5.47 | 0.95 |
| sg13g2_xor2_1 A->X when !B | 12.31 | 7.44 | 9.42 | 0.58 |
| sg13g2_xor2_1 A->X when B | 3.10 | 4.26 | 5.73 | 0.37 |
| sg13g2_xor2_1 B->X when !A | 8.62 | 4.34 | 5.95 | 1.35 |
| sg13g2_xor2_1 B->X when A | 4.42 | 4.65 | 6.64 | 0.40 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 9.39 | 5.91 to 13.33 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 14.93 | 9.65 to 34.60 | the multi-input cell does not fit uniformly worse than the inverter |
| free | 1.48 | 1.38 to 13.58 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_a21oi_1 A1->Y when A2&!B1 4.52, sg13g2_a21oi_1 A2->Y when A1&!B1 2.53, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.11, sg13g2_a21oi_1 B1->Y when !A1&A2 0.38, sg13g2_a21oi_1 B1->Y when A1&!A2 1.17, sg13g2_buf_8 A->X 0.00, sg13g2_inv_2 A->Y 0.00, sg13g2_mux2_1 A0->X when !A1&!S 4.08, sg13g2_mux2_1 A0->X when A1&!S 2.27, sg13g2_mux2_1 A1->X when !A0&S 4.04, sg13g2_mux2_1 A1->X when A0&S 0.96, sg13g2_mux2_1 S->X when !A0&A1 2.28, sg13g2_mux2_1 S->X when A0&!A1 1.03, sg13g2_nand3_1 A->Y when B&C 4.11, sg13g2_nand3_1 B->Y when A&C 6.07, sg13g2_nand3_1 C->Y when A&B 4.22, sg13g2_xor2_1 A->X when !B 12.31, sg13g2_xor2_1 A->X when B 3.10, sg13g2_xor2_1 B->X when !A 8.62, sg13g2_xor2_1 B->X when A 4.42.

## Step proof

The smallest pulse and the three fitted widths nearest it are run again at a largest step of 0.2 ps, at the pulse runs' own truncation tolerance. Each sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. The method allows 0.2 of the bound.

| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths | runs | s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | 9.6 | 0.029 | 179.77 (179.74) | 0.003 | 0 | 11 | 11 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | 9.6 | 0.063 | 203.87 (203.72) | 0.015 | 0 | 11 | 11 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | 9.87 | 0.022 | 188.59 (188.56) | 0.003 | 0 | 11 | 13 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | 9.87 | 0.027 | 219.59 (219.49) | 0.009 | 0 | 11 | 12 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | 4.71 | 0.072 | 79.92 (79.80) | 0.030 | 0 | 11 | 7 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | 4.71 | 0.127 | 138.08 (137.88) | 0.029 | 0 | 11 | 8 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | 4.71 | 0.060 | 79.73 (79.60) | 0.032 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | 4.71 | 0.127 | 186.73 (186.50) | 0.024 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | 4.76 | 0.045 | 79.92 (79.85) | 0.016 | 0 | 11 | 10 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | 4.76 | 0.113 | 204.23 (204.07) | 0.015 | 0 | 11 | 12 |
| sg13g2_buf_8 A->X | high | 2 | 0.020 | 95.58 (95.56) | 0.004 | 0 | 11 | 3 |
| sg13g2_buf_8 A->X | low | 2 | 0.018 | 101.07 (101.02) | 0.010 | 0 | 11 | 3 |
| sg13g2_inv_2 A->Y | high | 2.6 | 0.026 | 62.29 (62.24) | 0.017 | 0 | 11 | 2 |
| sg13g2_inv_2 A->Y | low | 2.6 | 0.032 | 64.03 (63.96) | 0.021 | 0 | 11 | 2 |
| sg13g2_mux2_1 A0->X when !A1&!S | high | 5.9 | 0.021 | 173.01 (173.11) | 0.011 | 1 | 11 | 16 |
| sg13g2_mux2_1 A0->X when !A1&!S | low | 5.9 | 0.025 | 241.60 (241.56) | 0.004 | 0 | 11 | 16 |
| sg13g2_mux2_1 A0->X when A1&!S | high | 5.6 | 0.005 | 173.83 (173.90) | 0.008 | 1 | 11 | 15 |
| sg13g2_mux2_1 A0->X when A1&!S | low | 5.6 | 0.026 | 228.08 (228.01) | 0.006 | 0 | 11 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | high | 5.89 | 0.020 | 172.48 (172.62) | 0.015 | 1 | 11 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | low | 5.89 | 0.020 | 241.08 (241.05) | 0.002 | 0 | 11 | 15 |
| sg13g2_mux2_1 A1->X when A0&S | high | 5.61 | 0.005 | 174.40 (174.46) | 0.008 | 1 | 11 | 15 |
| sg13g2_mux2_1 A1->X when A0&S | low | 5.61 | 0.014 | 228.11 (228.05) | 0.006 | 0 | 11 | 15 |
| sg13g2_mux2_1 S->X when !A0&A1 | high | 5.59 | 0.007 | 183.16 (183.21) | 0.006 | 1 | 11 | 15 |
| sg13g2_mux2_1 S->X when !A0&A1 | low | 5.59 | 0.004 | 237.90 (237.95) | 0.004 | 1 | 11 | 16 |
| sg13g2_mux2_1 S->X when A0&!A1 | high | 5.6 | 0.008 | 246.79 (246.77) | 0.001 | 0 | 11 | 20 |
| sg13g2_mux2_1 S->X when A0&!A1 | low | 5.6 | 0.001 | 190.74 (190.80) | 0.006 | 1 | 11 | 17 |
| sg13g2_nand3_1 A->Y when B&C | high | 5.37 | 0.089 | 239.12 (238.86) | 0.021 | 0 | 11 | 23 |
| sg13g2_nand3_1 A->Y when B&C | low | 5.37 | 0.053 | 95.18 (95.09) | 0.020 | 0 | 11 | 13 |
| sg13g2_nand3_1 B->Y when A&C | high | 5.72 | 0.101 | 258.77 (258.59) | 0.014 | 0 | 11 | 15 |
| sg13g2_nand3_1 B->Y when A&C | low | 5.72 | 0.039 | 104.51 (104.46) | 0.009 | 0 | 11 | 15 |
| sg13g2_nand3_1 C->Y when A&B | high | 5.95 | 0.137 | 269.33 (269.08) | 0.019 | 0 | 11 | 17 |
| sg13g2_nand3_1 C->Y when A&B | low | 5.95 | 0.033 | 109.91 (109.84) | 0.012 | 0 | 11 | 15 |
| sg13g2_xor2_1 A->X when !B | high | 5.54 | 0.108 | 201.48 (201.48) | 0.000 | 0 | 11 | 18 |
| sg13g2_xor2_1 A->X when !B | low | 5.54 | 0.057 | 199.24 (199.11) | 0.013 | 0 | 11 | 17 |
| sg13g2_xor2_1 A->X when B | high | 9.89 | 0.020 | 197.06 (197.02) | 0.004 | 0 | 11 | 18 |
| sg13g2_xor2_1 A->X when B | low | 9.89 | 0.052 | 231.14 (231.06) | 0.007 | 0 | 11 | 18 |
| sg13g2_xor2_1 B->X when !A | high | 5.57 | 0.047 | 211.68 (211.63) | 0.005 | 0 | 11 | 18 |
| sg13g2_xor2_1 B->X when !A | low | 5.57 | 0.062 | 182.75 (182.57) | 0.019 | 0 | 11 | 20 |
| sg13g2_xor2_1 B->X when A | high | 9.78 | 0.026 | 187.18 (187.17) | 0.001 | 0 | 11 | 17 |
| sg13g2_xor2_1 B->X when A | low | 9.78 | 0.096 | 215.00 (214.84) | 0.015 | 0 | 11 | 15 |

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.55 ps, tau_up 257.64 ps, tau_down 301.47 ps, Vth 0.555 | 1.7e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.91 ps, tau_up 239.26 ps, tau_down 197.06 ps, n_down/n_up 0.878 | 5.8e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 225.19 ps up, 191.96 ps down, T* -21.38 ps, 19 knots, tail slopes of s 0.0054 and 0.0035 per ps | 9.7e-91 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 24.87 ps, tau_up 280.49 ps, tau_down 313.54 ps, Vth 0.552 | 7.6e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 25.19 ps, tau_up 257.50 ps, tau_down 208.11 ps, n_down/n_up 0.890 | 5.4e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 239.80 ps up, 202.70 ps down, T* -20.40 ps, 19 knots, tail slopes of s 0.0037 and 0.0035 per ps | 6.2e-82 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 19.92 ps, tau_up 206.75 ps, tau_down 111.19 ps, Vth 0.491 | 1.8e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 20.27 ps, tau_up 155.44 ps, tau_down 89.51 ps, n_down/n_up 1.037 | 5.8e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 152.50 ps up, 94.77 ps down, T* -16.41 ps, 19 knots, tail slopes of s 0.0067 and 0.0134 per ps | 2.1e-102 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 19.82 ps, tau_up 269.36 ps, tau_down 120.01 ps, Vth 0.515 | 4.5e-64 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 20.07 ps, tau_up 218.24 ps, tau_down 90.03 ps, n_down/n_up 0.995 | 7.0e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 204.44 ps up, 94.92 ps down, T* -17.80 ps, 19 knots, tail slopes of s 0.0049 and 0.0145 per ps | 2.0e-115 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.59 ps, tau_up 243.26 ps, tau_down 147.45 ps, Vth 0.584 | 1.8e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.77 ps, tau_up 242.07 ps, tau_down 88.67 ps, n_down/n_up 0.872 | 1.4e-60 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 222.25 ps up, 95.14 ps down, T* -18.67 ps, 19 knots, tail slopes of s 0.0048 and 0.0143 per ps | 6.7e-112 |
| exp/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 39.57 ps, tau_up 121.36 ps, tau_down 141.89 ps, Vth 0.520 | 1.1e-62 |
| hill/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 40.17 ps, tau_up 100.15 ps, tau_down 102.66 ps, n_down/n_up 0.953 | 4.7e-61 |
| free/typ_0p90V_25C/sg13g2_buf_8/A-X | steady 121.39 ps up, 125.07 ps down, T* -25.92 ps, 19 knots, tail slopes of s 0.0086 and 0.0111 per ps | 2.4e-92 |
| exp/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 14.01 ps, tau_up 93.73 ps, tau_down 68.65 ps, Vth 0.444 | 1.8e-63 |
| hill/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 14.74 ps, tau_up 59.78 ps, tau_down 62.39 ps, n_down/n_up 1.128 | 3.1e-61 |
| free/typ_0p90V_25C/sg13g2_inv_2/A-Y | steady 65.67 ps up, 66.13 ps down, T* -4.07 ps, 19 knots, tail slopes of s 0.0176 and 0.0136 per ps | 2.2e-94 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 82.69 ps, tau_up 161.86 ps, tau_down 514.41 ps, Vth 0.651 | 1.2e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 83.45 ps, tau_up 198.92 ps, tau_down 239.58 ps, n_down/n_up 0.715 | 2.5e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 237.83 ps up, 294.85 ps down, T* -65.50 ps, 19 knots, tail slopes of s 0.0001 and 0.0043 per ps | 1.2e-83 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 83.50 ps, tau_up 177.62 ps, tau_down 431.95 ps, Vth 0.606 | 4.7e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 84.23 ps, tau_up 193.20 ps, tau_down 235.06 ps, n_down/n_up 0.769 | 1.6e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 238.12 ps up, 283.65 ps down, T* -64.77 ps, 19 knots, tail slopes of s 0.0056 and 0.0001 per ps | 1.5e-90 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 81.40 ps, tau_up 170.65 ps, tau_down 485.39 ps, Vth 0.633 | 1.5e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 82.09 ps, tau_up 198.65 ps, tau_down 242.30 ps, n_down/n_up 0.747 | 1.9e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 237.03 ps up, 294.67 ps down, T* -64.95 ps, 19 knots, tail slopes of s 0.0001 and 0.0044 per ps | 2.8e-83 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 83.42 ps, tau_up 199.70 ps, tau_down 378.22 ps, Vth 0.563 | 1.6e-63 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 84.14 ps, tau_up 190.90 ps, tau_down 238.10 ps, n_down/n_up 0.846 | 1.0e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 238.34 ps up, 284.00 ps down, T* -63.98 ps, 19 knots, tail slopes of s 0.0052 and 0.0001 per ps | 8.9e-89 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 88.40 ps, tau_up 193.80 ps, tau_down 427.62 ps, Vth 0.596 | 1.4e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 89.18 ps, tau_up 203.30 ps, tau_down 242.11 ps, n_down/n_up 0.797 | 1.2e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 251.26 ps up, 296.97 ps down, T* -68.63 ps, 19 knots, tail slopes of s 0.0029 and 0.0039 per ps | 1.3e-83 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 148.70 ps, tau_up 211.11 ps, tau_down 372.93 ps, Vth 0.556 | 1.0e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 150.15 ps, tau_up 195.15 ps, tau_down 239.95 ps, n_down/n_up 0.866 | 9.3e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 309.92 ps up, 357.16 ps down, T* -121.51 ps, 19 knots, tail slopes of s 0.0001 and 0.0001 per ps | 4.6e-58 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 18.00 ps, tau_up 181.49 ps, tau_down 286.18 ps, Vth 0.406 | 4.7e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 18.20 ps, tau_up 105.18 ps, tau_down 294.84 ps, n_down/n_up 1.191 | 1.4e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | steady 107.25 ps up, 260.58 ps down, T* -21.51 ps, 19 knots, tail slopes of s 0.0098 and 0.0040 per ps | 3.1e-109 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.09 ps, tau_up 195.34 ps, tau_down 303.00 ps, Vth 0.405 | 7.7e-64 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.36 ps, tau_up 112.26 ps, tau_down 315.51 ps, n_down/n_up 1.213 | 1.2e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | steady 114.27 ps up, 281.08 ps down, T* -22.26 ps, 19 knots, tail slopes of s 0.0067 and 0.0037 per ps | 3.0e-95 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 19.78 ps, tau_up 213.78 ps, tau_down 296.64 ps, Vth 0.390 | 1.9e-62 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 20.07 ps, tau_up 116.29 ps, tau_down 324.66 ps, n_down/n_up 1.264 | 1.2e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | steady 118.96 ps up, 290.87 ps down, T* -21.48 ps, 19 knots, tail slopes of s 0.0001 and 0.0035 per ps | 5.4e-79 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 85.81 ps, tau_up 112.07 ps, tau_down 1154.97 ps, Vth 0.866 | 3.3e-63 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 86.00 ps, tau_up 261.74 ps, tau_down 178.97 ps, n_down/n_up 0.454 | 9.5e-62 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | steady 286.45 ps up, 248.18 ps down, T* -84.96 ps, 19 knots, tail slopes of s 0.0026 and 0.0068 per ps | 4.7e-98 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 23.85 ps, tau_up 286.65 ps, tau_down 334.04 ps, Vth 0.561 | 2.2e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 24.20 ps, tau_up 270.61 ps, tau_down 215.34 ps, n_down/n_up 0.872 | 8.6e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | steady 248.51 ps up, 207.47 ps down, T* -17.88 ps, 19 knots, tail slopes of s 0.0036 and 0.0024 per ps | 3.0e-82 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 78.05 ps, tau_up 149.10 ps, tau_down 641.19 ps, Vth 0.775 | 1.0e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 78.45 ps, tau_up 263.88 ps, tau_down 176.25 ps, n_down/n_up 0.554 | 5.3e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | steady 285.96 ps up, 232.55 ps down, T* -74.27 ps, 19 knots, tail slopes of s 0.0043 and 0.0064 per ps | 2.7e-96 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.48 ps, tau_up 252.29 ps, tau_down 335.47 ps, Vth 0.580 | 5.1e-63 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.86 ps, tau_up 252.77 ps, tau_down 202.08 ps, n_down/n_up 0.830 | 7.8e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | steady 233.56 ps up, 195.61 ps down, T* -18.60 ps, 19 knots, tail slopes of s 0.0049 and 0.0001 per ps | 3.2e-88 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a bisection down to 0.04 ps, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay from the operating point less that of the same edge after 1 ns of quiet. The cell's first-edge shift is the worst distance of a pulse's first output edge from the cell's own steady delay over the fitted and unseen widths, and its ratio to the bound, which is what a channel without the pulse shift would miss by.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 179.77 | 177.30 | 197.06 | 170.59 | 9.12 | 7.220 | -9.84 (1.02) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 203.87 | 208.82 | 239.26 | 203.81 | 9.12 | 0.047 | -11.46 (1.02) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 188.59 | 186.37 | 208.11 | 182.30 | 6.10 | 7.235 | +7.27 (0.72) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 219.59 | 225.15 | 257.50 | 219.40 | 6.10 | 4.180 | -5.09 (0.42) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 79.92 | 79.12 | 89.51 | 78.36 | 0.43 | -0.008 | -14.74 (3.11) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 138.08 | 139.57 | 155.44 | 136.09 | 0.43 | -0.007 | -11.76 (1.54) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 79.73 | 79.57 | 90.03 | 77.13 | 2.51 | 0.007 | -14.77 (3.11) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 186.73 | 195.06 | 218.24 | 186.64 | 2.51 | 0.015 | -13.31 (1.30) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 79.92 | 79.23 | 88.67 | 76.47 | 2.80 | -0.002 | -14.78 (3.11) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 204.23 | 213.52 | 242.07 | 203.59 | 2.80 | 0.137 | -13.83 (1.24) |
| sg13g2_buf_8 A->X | high | fall | 95.58 | 89.13 | 100.15 | 95.47 | 1.82 | 0.006 | +21.52 (3.54) |
| sg13g2_buf_8 A->X | low | rise | 101.07 | 92.72 | 102.66 | 99.15 | 1.82 | 0.000 | +24.06 (3.85) |
| sg13g2_inv_2 A->Y | high | rise | 62.29 | 55.74 | 62.39 | 62.06 | 2.19 | -0.002 | -8.19 (2.48) |
| sg13g2_inv_2 A->Y | low | fall | 64.03 | 55.01 | 59.78 | 61.60 | 2.19 | 0.000 | -6.61 (2.01) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 173.01 | 170.51 | 198.92 | 172.32 | 11.56 | 9.760 | +34.71 (2.92) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 241.60 | 220.60 | 239.58 | 229.35 | 11.56 | 0.000 | +32.35 (2.19) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 173.83 | 165.38 | 193.20 | 173.35 | 8.72 | -0.002 | +48.39 (4.06) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 228.08 | 216.44 | 235.06 | 218.88 | 8.72 | 5.728 | +22.85 (1.61) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 172.48 | 170.97 | 198.65 | 172.08 | 10.96 | 9.759 | +37.09 (3.13) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 241.08 | 222.11 | 242.30 | 229.72 | 10.96 | 0.002 | +33.15 (2.25) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 174.40 | 165.35 | 190.90 | 174.36 | 8.05 | -0.013 | +50.37 (4.23) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 228.11 | 217.23 | 238.10 | 220.03 | 8.05 | 5.718 | +20.71 (1.46) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 183.16 | 175.49 | 203.30 | 182.63 | 9.03 | 4.976 | +55.98 (4.46) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 237.90 | 221.53 | 242.11 | 228.34 | 9.03 | 4.120 | +39.67 (2.67) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 246.79 | 219.14 | 239.95 | 235.65 | 8.81 | 5.598 | +42.20 (2.36) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 190.74 | 171.24 | 195.15 | 188.41 | 8.81 | 6.357 | +59.84 (3.86) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 239.12 | 258.19 | 294.84 | 239.07 | 9.40 | 0.072 | -16.03 (1.23) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 95.18 | 94.44 | 105.18 | 85.74 | 9.40 | -0.008 | -11.55 (2.15) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 258.77 | 274.17 | 315.51 | 258.82 | 12.55 | 0.094 | -15.13 (1.08) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 104.51 | 101.29 | 112.26 | 92.01 | 12.55 | 6.865 | -10.83 (1.90) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 269.33 | 279.64 | 324.66 | 269.39 | 12.48 | 0.107 | -13.48 (0.93) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 109.91 | 105.52 | 116.29 | 97.48 | 12.48 | 12.394 | -11.54 (1.94) |
| sg13g2_xor2_1 A->X when !B | high | fall | 201.48 | 224.97 | 261.74 | 201.48 | 36.02 | 4.941 | +14.11 (0.98) |
| sg13g2_xor2_1 A->X when !B | low | rise | 199.24 | 166.63 | 178.97 | 163.21 | 36.02 | 0.652 | +25.67 (2.07) |
| sg13g2_xor2_1 A->X when B | high | rise | 197.06 | 193.23 | 215.34 | 189.60 | 6.95 | 8.173 | +12.66 (1.22) |
| sg13g2_xor2_1 A->X when B | low | fall | 231.14 | 235.83 | 270.61 | 230.63 | 6.95 | 4.307 | +7.31 (0.59) |
| sg13g2_xor2_1 B->X when !A | high | fall | 211.68 | 222.17 | 263.88 | 211.69 | 24.48 | 0.103 | +20.74 (1.45) |
| sg13g2_xor2_1 B->X when !A | low | rise | 182.75 | 163.73 | 176.25 | 158.28 | 24.48 | 8.465 | +15.61 (1.34) |
| sg13g2_xor2_1 B->X when A | high | rise | 187.18 | 182.83 | 202.08 | 177.01 | 10.13 | 8.953 | -9.01 (0.92) |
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
