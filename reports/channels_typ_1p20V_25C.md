# Involution channels at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 12 min 23 s, kept on 2026-12-22 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first edge at every width and at the two wide pulses that give the steady delays. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

57 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 5.84, first edge 1.61, smallest pulse high 0.62, low 0.46 (floor 2.24)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 17.00, first edge 4.31, smallest pulse high 1.57, low 3.20 (floor 2.24)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 2.46, first edge 0.37, smallest pulse high 1.19, low 0.00 (floor 2.24)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 5.65, first edge 1.18, smallest pulse high 0.50, low 0.43 (floor 1.15)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 18.15, first edge 3.78, smallest pulse high 1.83, low 3.09 (floor 1.15)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 1.83, first edge 0.24, smallest pulse high 0.78, low 0.01 (floor 1.15)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 5.37, first edge 1.79, smallest pulse high 0.69, low 0.31 (floor 0.08)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 11.56, first edge 5.22, smallest pulse high 1.65, low 2.47 (floor 0.08)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 6.68, first edge 2.04, smallest pulse high 0.41, low 1.00 (floor 1.20)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 14.32, first edge 5.46, smallest pulse high 2.07, low 3.33 (floor 1.20)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.21, first edge 0.52, smallest pulse high 1.25, low 0.04 (floor 1.20)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 6.62, first edge 2.01, smallest pulse high 0.34, low 1.14 (floor 1.11)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 15.92, first edge 4.93, smallest pulse high 1.89, low 3.84 (floor 1.11)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 1.17, first edge 0.49, smallest pulse high 1.24, low 0.01 (floor 1.11)
- exp/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 6.81, first edge 1.00, smallest pulse high 2.92, low 3.10 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 8.83, first edge 2.73, smallest pulse high 1.11, low 1.62 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.41, first edge 0.84, smallest pulse high 2.63, low 2.97 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 8.29, first edge 2.68, smallest pulse high 1.15, low 1.91 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.31, first edge 1.96, smallest pulse high 0.61, low 2.12 (floor 2.79)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 14.20, first edge 4.14, smallest pulse high 2.31, low 0.47 (floor 2.79)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 3.13, first edge 0.38, smallest pulse high 0.03, low 1.34 (floor 2.79)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 8.11, first edge 1.21, smallest pulse high 0.89, low 1.68 (floor 3.59)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 14.01, first edge 3.72, smallest pulse high 2.34, low 0.20 (floor 3.59)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 3.01, first edge 0.41, smallest pulse high 0.03, low 1.42 (floor 3.59)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 7.42, first edge 2.12, smallest pulse high 0.57, low 2.04 (floor 3.10)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 14.29, first edge 4.12, smallest pulse high 2.34, low 0.36 (floor 3.10)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 2.82, first edge 0.55, smallest pulse high 0.02, low 1.29 (floor 3.10)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 8.00, first edge 1.25, smallest pulse high 1.00, low 1.72 (floor 3.28)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 15.04, first edge 3.55, smallest pulse high 2.20, low 0.25 (floor 3.28)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 3.59, first edge 0.44, smallest pulse high 0.07, low 1.40 (floor 3.28)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 8.02, first edge 1.33, smallest pulse high 0.96, low 1.94 (floor 2.61)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 14.43, first edge 3.20, smallest pulse high 2.09, low 0.39 (floor 2.61)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 7.66, first edge 2.10, smallest pulse high 0.06, low 1.31 (floor 2.61)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 6.04, first edge 1.26, smallest pulse high 2.17, low 1.49 (floor 1.88)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 10.53, first edge 2.51, smallest pulse high 0.66, low 1.39 (floor 1.88)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 2.69, first edge 0.28, smallest pulse high 1.14, low 0.07 (floor 1.88)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 6.73, first edge 2.19, smallest pulse high 1.34, low 0.59 (floor 1.94)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 16.89, first edge 5.08, smallest pulse high 4.24, low 1.52 (floor 1.94)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 1.77, first edge 0.46, smallest pulse high 0.01, low 1.85 (floor 1.94)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.76, first edge 2.03, smallest pulse high 1.11, low 1.10 (floor 3.15)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 17.96, first edge 4.93, smallest pulse high 4.16, low 0.85 (floor 3.15)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 3.02, first edge 0.75, smallest pulse high 0.01, low 2.44 (floor 3.15)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.42, first edge 2.03, smallest pulse high 0.72, low 1.36 (floor 2.42)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 18.75, first edge 4.64, smallest pulse high 3.91, low 0.44 (floor 2.42)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 2.93, first edge 0.66, smallest pulse high 0.00, low 2.40 (floor 2.42)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 13.59, first edge 2.17, smallest pulse high 1.74, low 4.05 (floor 8.47)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 22.13, first edge 4.90, smallest pulse high 5.40, low 2.78 (floor 8.47)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 7.82, first edge 0.36, smallest pulse high 0.00, low 4.14 (floor 8.47)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 6.00, first edge 0.99, smallest pulse high 0.73, low 0.26 (floor 1.26)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 19.50, first edge 3.77, smallest pulse high 1.52, low 2.97 (floor 1.26)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 2.21, first edge 0.31, smallest pulse high 0.83, low 0.03 (floor 1.26)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 8.70, first edge 1.29, smallest pulse high 0.90, low 2.63 (floor 6.84)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 19.61, first edge 4.07, smallest pulse high 4.69, low 1.26 (floor 6.84)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 5.60, first edge 0.58, smallest pulse high 0.00, low 3.05 (floor 6.84)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 6.18, first edge 1.32, smallest pulse high 0.79, low 0.20 (floor 1.53)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 18.24, first edge 4.24, smallest pulse high 1.28, low 3.05 (floor 1.53)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 2.27, first edge 0.32, smallest pulse high 1.14, low 0.01 (floor 1.53)

## Released

3 of 60 channels meet every bound and are in the released channel file.

- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 0.71, first edge 0.36, smallest pulse high 0.67, low 0.13 (floor 0.08)
- free/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 0.82, first edge 0.46, smallest pulse high 0.18, low 0.50 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 0.78, first edge 0.58, smallest pulse high 0.41, low 0.72 (floor 0.00)

## Convergence

Every fit converged (60 fits).

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.

| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point | first edge before, after | largest shift ps | steady-delay error rise, fall | smallest pulse ratio high, low | evaluations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.24 | exp | 5.84 | 4.66 | 5.81 | rise at T = 59.6 ps, +63.7 ps from T* | 1.75, 1.61 | -8.52 | 0.76, 0.99 | 0.62, 0.46 | 12 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.24 | hill | 17.00 | 7.52 | 16.81 | fall at T = 9.1 ps, +18.4 ps from T* | 4.31, 4.31 | -19.89 | 3.36, 3.17 | 1.57, 3.20 | 14 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.24 | free | 2.46 | 2.57 | 3.04 | rise at T = -4.0 ps, +0.1 ps from T* | 0.82, 0.37 | -4.60 | 0.00, 0.00 | 1.19, 0.00 | 39 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.15 | exp | 5.65 | 4.71 | 5.65 | rise at T = 58.9 ps, +65.1 ps from T* | 1.22, 1.18 | -7.55 | 0.82, 0.80 | 0.50, 0.43 | 12 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.15 | hill | 18.15 | 8.06 | 18.02 | fall at T = 10.1 ps, +19.8 ps from T* | 3.78, 3.78 | -21.16 | 3.34, 3.07 | 1.83, 3.09 | 14 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.15 | free | 1.83 | 1.61 | 2.28 | rise at T = -6.1 ps, +0.1 ps from T* | 0.73, 0.24 | +3.15 | 0.00, 0.00 | 0.78, 0.01 | 35 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.08 | exp | 5.37 | 3.83 | 4.85 | fall at T = 80.4 ps, +84.9 ps from T* | 2.82, 1.79 | -7.47 | 1.00, 0.96 | 0.69, 0.31 | 13 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.08 | hill | 11.56 | 6.03 | 11.07 | fall at T = 84.6 ps, +89.1 ps from T* | 5.38, 5.22 | -15.37 | 3.16, 3.31 | 1.65, 2.47 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.08 | free | 0.71 | 2.30 | 0.98 | rise at T = -3.4 ps, +0.0 ps from T* | 1.78, 0.36 | -3.91 | 0.00, 0.00 | 0.67, 0.13 | 39 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.20 | exp | 6.68 | 4.29 | 6.03 | fall at T = 112.2 ps, +118.5 ps from T* | 2.88, 2.04 | -9.03 | 1.09, 1.03 | 0.41, 1.00 | 13 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.20 | hill | 14.32 | 7.15 | 13.41 | fall at T = 106.6 ps, +112.9 ps from T* | 5.52, 5.46 | -18.08 | 3.34, 3.45 | 2.07, 3.33 | 16 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.20 | free | 1.21 | 2.47 | 1.74 | rise at T = -3.6 ps, +0.0 ps from T* | 1.77, 0.52 | -4.53 | 0.00, 0.00 | 1.25, 0.04 | 37 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | exp | 6.62 | 4.51 | 6.35 | fall at T = 118.4 ps, +124.7 ps from T* | 2.73, 2.01 | -9.65 | 1.11, 0.89 | 0.34, 1.14 | 13 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | hill | 15.92 | 6.33 | 15.62 | fall at T = 118.4 ps, +124.7 ps from T* | 5.09, 4.93 | -21.83 | 3.71, 3.06 | 1.89, 3.84 | 16 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | free | 1.17 | 2.39 | 1.55 | rise at T = -3.6 ps, +0.0 ps from T* | 1.77, 0.49 | -4.66 | 0.00, 0.00 | 1.24, 0.01 | 36 |
| sg13g2_buf_8 A->X | 0.00 | exp | 6.81 | 4.45 | 6.66 | fall at T = 0.6 ps, +11.0 ps from T* | 1.89, 1.00 | -5.58 | 1.00, 0.96 | 2.92, 3.10 | 17 |
| sg13g2_buf_8 A->X | 0.00 | hill | 8.83 | 5.66 | 8.80 | fall at T = 0.6 ps, +11.0 ps from T* | 3.33, 2.73 | -9.44 | 2.73, 2.43 | 1.11, 1.62 | 16 |
| sg13g2_buf_8 A->X | 0.00 | free | 0.82 | 4.16 | 1.38 | rise at T = -9.5 ps, +0.1 ps from T* | 2.72, 0.46 | +8.64 | 0.00, 0.00 | 0.18, 0.50 | 35 |
| sg13g2_inv_2 A->Y | 0.00 | exp | 4.41 | 3.60 | 4.41 | rise at T = 14.4 ps, +12.2 ps from T* | 2.05, 0.84 | -3.85 | 0.81, 0.84 | 2.63, 2.97 | 12 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 8.29 | 4.70 | 8.42 | rise at T = 32.8 ps, +30.6 ps from T* | 3.65, 2.68 | -7.19 | 2.22, 2.68 | 1.15, 1.91 | 14 |
| sg13g2_inv_2 A->Y | 0.00 | free | 0.78 | 2.18 | 1.37 | fall at T = 2.9 ps, +0.0 ps from T* | 2.86, 0.58 | +4.94 | 0.00, 0.00 | 0.41, 0.72 | 32 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.79 | exp | 7.31 | 6.31 | 7.32 | fall at T = -23.6 ps, +9.4 ps from T* | 1.93, 1.96 | -8.88 | 1.17, 0.63 | 0.61, 2.12 | 14 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.79 | hill | 14.20 | 10.77 | 15.11 | fall at T = -18.2 ps, +14.8 ps from T* | 4.18, 4.14 | -23.50 | 3.35, 2.06 | 2.31, 0.47 | 16 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.79 | free | 3.13 | 5.57 | 4.35 | rise at T = -25.1 ps, +0.1 ps from T* | 2.19, 0.38 | +14.29 | 0.00, 0.00 | 0.03, 1.34 | 89 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | exp | 8.11 | 6.63 | 8.18 | fall at T = -19.7 ps, +14.3 ps from T* | 2.05, 1.21 | -10.66 | 0.94, 1.04 | 0.89, 1.68 | 14 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | hill | 14.01 | 11.80 | 14.95 | fall at T = -19.7 ps, +14.3 ps from T* | 3.94, 3.72 | -21.79 | 3.30, 2.31 | 2.34, 0.20 | 16 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | free | 3.01 | 7.04 | 4.28 | rise at T = -25.7 ps, +0.1 ps from T* | 2.86, 0.41 | +19.08 | 0.00, 0.00 | 0.03, 1.42 | 59 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | exp | 7.42 | 6.34 | 7.42 | fall at T = -23.6 ps, +9.4 ps from T* | 1.93, 2.12 | -8.96 | 1.17, 0.64 | 0.57, 2.04 | 14 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | hill | 14.29 | 10.88 | 15.19 | fall at T = -18.1 ps, +14.8 ps from T* | 4.17, 4.12 | -23.39 | 3.34, 2.10 | 2.34, 0.36 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | free | 2.82 | 6.01 | 3.96 | rise at T = -22.1 ps, +3.2 ps from T* | 2.38, 0.55 | +15.32 | 0.00, 0.00 | 0.02, 1.29 | 98 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | exp | 8.00 | 6.58 | 8.06 | rise at T = 25.3 ps, +51.2 ps from T* | 1.99, 1.25 | -10.54 | 0.94, 1.03 | 1.00, 1.72 | 14 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | hill | 15.04 | 11.38 | 14.67 | fall at T = -24.7 ps, +9.1 ps from T* | 3.92, 3.55 | -21.67 | 3.28, 2.30 | 2.20, 0.25 | 16 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | free | 3.59 | 6.49 | 4.56 | rise at T = -25.8 ps, +0.1 ps from T* | 2.79, 0.44 | +18.74 | 0.00, 0.00 | 0.07, 1.40 | 58 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | exp | 8.02 | 6.47 | 8.07 | fall at T = -21.2 ps, +15.2 ps from T* | 2.13, 1.33 | +10.43 | 0.97, 0.81 | 0.96, 1.94 | 14 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | hill | 14.43 | 11.00 | 14.11 | fall at T = -26.8 ps, +9.6 ps from T* | 3.50, 3.20 | -20.98 | 3.20, 2.13 | 2.09, 0.39 | 16 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | free | 7.66 | 6.80 | 4.66 | rise at T = -27.7 ps, +1.1 ps from T* | 2.95, 2.10 | +21.29 | 0.00, 0.00 | 0.06, 1.31 | 67 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.88 | exp | 6.04 | 5.13 | 5.97 | fall at T = -46.1 ps, +15.2 ps from T* | 2.04, 1.26 | +12.99 | 0.71, 0.61 | 2.17, 1.49 | 13 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.88 | hill | 10.53 | 7.39 | 10.66 | fall at T = -51.7 ps, +9.6 ps from T* | 2.68, 2.51 | -20.11 | 2.51, 1.73 | 0.66, 1.39 | 13 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.88 | free | 2.69 | 5.26 | 2.68 | rise at T = -51.3 ps, +3.3 ps from T* | 2.65, 0.28 | +23.21 | 0.00, 0.00 | 1.14, 0.07 | 50 |
| sg13g2_nand3_1 A->Y when B&C | 1.94 | exp | 6.73 | 4.05 | 6.53 | rise at T = -0.2 ps, +7.6 ps from T* | 2.19, 2.19 | -10.24 | 0.97, 1.15 | 1.34, 0.59 | 12 |
| sg13g2_nand3_1 A->Y when B&C | 1.94 | hill | 16.89 | 6.28 | 16.96 | rise at T = 23.7 ps, +31.5 ps from T* | 5.08, 5.08 | -23.41 | 3.08, 3.91 | 4.24, 1.52 | 16 |
| sg13g2_nand3_1 A->Y when B&C | 1.94 | free | 1.77 | 2.75 | 2.18 | fall at T = -2.7 ps, +0.0 ps from T* | 1.03, 0.46 | -5.35 | 0.00, 0.00 | 0.01, 1.85 | 50 |
| sg13g2_nand3_1 B->Y when A&C | 3.15 | exp | 5.76 | 4.25 | 5.77 | rise at T = 76.9 ps, +86.2 ps from T* | 1.92, 2.03 | -7.89 | 1.01, 0.88 | 1.11, 1.10 | 13 |
| sg13g2_nand3_1 B->Y when A&C | 3.15 | hill | 17.96 | 6.82 | 18.03 | rise at T = 24.3 ps, +33.6 ps from T* | 4.93, 4.93 | -24.30 | 3.01, 3.77 | 4.16, 0.85 | 16 |
| sg13g2_nand3_1 B->Y when A&C | 3.15 | free | 3.02 | 3.01 | 3.55 | fall at T = -1.9 ps, +0.1 ps from T* | 1.97, 0.75 | -5.88 | 0.00, 0.00 | 0.01, 2.44 | 40 |
| sg13g2_nand3_1 C->Y when A&B | 2.42 | exp | 5.42 | 4.44 | 5.42 | fall at T = 43.4 ps, +44.7 ps from T* | 1.92, 2.03 | -7.74 | 1.01, 0.66 | 0.72, 1.36 | 12 |
| sg13g2_nand3_1 C->Y when A&B | 2.42 | hill | 18.75 | 7.25 | 18.82 | rise at T = 26.1 ps, +35.0 ps from T* | 4.64, 4.64 | -24.72 | 2.89, 3.70 | 3.91, 0.44 | 15 |
| sg13g2_nand3_1 C->Y when A&B | 2.42 | free | 2.93 | 2.41 | 3.46 | fall at T = -1.2 ps, +0.1 ps from T* | 1.85, 0.66 | -4.98 | 0.00, 0.00 | 0.00, 2.40 | 73 |
| sg13g2_xor2_1 A->X when !B | 8.47 | exp | 13.59 | 10.14 | 14.43 | rise at T = -23.4 ps, +0.1 ps from T* | 2.20, 2.17 | -15.60 | 1.37, 0.26 | 1.74, 4.05 | 17 |
| sg13g2_xor2_1 A->X when !B | 8.47 | hill | 22.13 | 22.13 | 22.28 | fall at T = -44.1 ps, +0.1 ps from T* | 4.90, 4.90 | -29.45 | 3.97, 1.33 | 5.40, 2.78 | 21 |
| sg13g2_xor2_1 A->X when !B | 8.47 | free | 7.82 | 3.43 | 8.68 | rise at T = -23.4 ps, +0.1 ps from T* | 1.44, 0.36 | +9.11 | 0.00, 0.00 | 0.00, 4.14 | 125 |
| sg13g2_xor2_1 A->X when B | 1.26 | exp | 6.00 | 5.05 | 5.96 | rise at T = 63.0 ps, +68.1 ps from T* | 1.19, 0.99 | -7.37 | 0.83, 0.83 | 0.73, 0.26 | 12 |
| sg13g2_xor2_1 A->X when B | 1.26 | hill | 19.50 | 8.82 | 19.34 | fall at T = 11.7 ps, +20.5 ps from T* | 3.77, 3.77 | -22.32 | 3.41, 3.04 | 1.52, 2.97 | 14 |
| sg13g2_xor2_1 A->X when B | 1.26 | free | 2.21 | 1.88 | 2.83 | rise at T = -5.0 ps, +0.1 ps from T* | 0.94, 0.31 | +4.27 | 0.00, 0.00 | 0.83, 0.03 | 37 |
| sg13g2_xor2_1 B->X when !A | 6.84 | exp | 8.70 | 7.85 | 9.16 | fall at T = -29.4 ps, +7.5 ps from T* | 1.19, 1.29 | -8.44 | 0.94, 0.68 | 0.90, 2.63 | 16 |
| sg13g2_xor2_1 B->X when !A | 6.84 | hill | 19.61 | 19.61 | 19.69 | fall at T = -36.7 ps, +0.1 ps from T* | 4.07, 4.07 | -28.51 | 3.82, 1.83 | 4.69, 1.26 | 17 |
| sg13g2_xor2_1 B->X when !A | 6.84 | free | 5.60 | 2.80 | 6.86 | rise at T = -22.7 ps, +0.1 ps from T* | 1.21, 0.58 | +7.16 | 0.00, 0.00 | 0.00, 3.05 | 182 |
| sg13g2_xor2_1 B->X when A | 1.53 | exp | 6.18 | 5.04 | 6.14 | rise at T = 62.4 ps, +65.7 ps from T* | 1.72, 1.32 | -8.26 | 0.70, 1.00 | 0.79, 0.20 | 11 |
| sg13g2_xor2_1 B->X when A | 1.53 | hill | 18.24 | 8.25 | 18.01 | fall at T = 10.8 ps, +19.2 ps from T* | 4.24, 4.24 | -20.91 | 3.42, 3.09 | 1.28, 3.05 | 15 |
| sg13g2_xor2_1 B->X when A | 1.53 | free | 2.27 | 2.47 | 2.81 | rise at T = -3.2 ps, +0.1 ps from T* | 0.70, 0.32 | -4.09 | 0.00, 0.00 | 1.14, 0.01 | 73 |

## The free channel against the floor

| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |
|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.24 | 2.46 | 3.04 | 0.37 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.15 | 1.83 | 2.28 | 0.24 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.08 | 0.71 | 0.98 | 0.36 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.20 | 1.21 | 1.74 | 0.52 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | 1.17 | 1.55 | 0.49 |
| sg13g2_buf_8 A->X | 0.00 | 0.82 | 1.38 | 0.46 |
| sg13g2_inv_2 A->Y | 0.00 | 0.78 | 1.37 | 0.58 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.79 | 3.13 | 4.35 | 0.38 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | 3.01 | 4.28 | 0.41 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | 2.82 | 3.96 | 0.55 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | 3.59 | 4.56 | 0.44 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | 7.66 | 4.66 | 2.10 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.88 | 2.69 | 2.68 | 0.28 |
| sg13g2_nand3_1 A->Y when B&C | 1.94 | 1.77 | 2.18 | 0.46 |
| sg13g2_nand3_1 B->Y when A&C | 3.15 | 3.02 | 3.55 | 0.75 |
| sg13g2_nand3_1 C->Y when A&B | 2.42 | 2.93 | 3.46 | 0.66 |
| sg13g2_xor2_1 A->X when !B | 8.47 | 7.82 | 8.68 | 0.36 |
| sg13g2_xor2_1 A->X when B | 1.26 | 2.21 | 2.83 | 0.31 |
| sg13g2_xor2_1 B->X when !A | 6.84 | 5.60 | 6.86 | 0.58 |
| sg13g2_xor2_1 B->X when A | 1.53 | 2.27 | 2.81 | 0.32 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 6.81 | 5.37 to 13.59 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 8.83 | 10.53 to 22.13 | the multi-input cell fits worse than the inverter |
| free | 0.82 | 0.71 to 7.82 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_a21oi_1 A1->Y when A2&!B1 2.24, sg13g2_a21oi_1 A2->Y when A1&!B1 1.15, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.08, sg13g2_a21oi_1 B1->Y when !A1&A2 1.20, sg13g2_a21oi_1 B1->Y when A1&!A2 1.11, sg13g2_buf_8 A->X 0.00, sg13g2_inv_2 A->Y 0.00, sg13g2_mux2_1 A0->X when !A1&!S 2.79, sg13g2_mux2_1 A0->X when A1&!S 3.59, sg13g2_mux2_1 A1->X when !A0&S 3.10, sg13g2_mux2_1 A1->X when A0&S 3.28, sg13g2_mux2_1 S->X when !A0&A1 2.61, sg13g2_mux2_1 S->X when A0&!A1 1.88, sg13g2_nand3_1 A->Y when B&C 1.94, sg13g2_nand3_1 B->Y when A&C 3.15, sg13g2_nand3_1 C->Y when A&B 2.42, sg13g2_xor2_1 A->X when !B 8.47, sg13g2_xor2_1 A->X when B 1.26, sg13g2_xor2_1 B->X when !A 6.84, sg13g2_xor2_1 B->X when A 1.53.

## Step proof

The smallest pulse and the three fitted widths nearest it are run again at a largest step of 0.2 ps, at the pulse runs' own truncation tolerance. Each sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. The method allows 0.2 of the bound.

| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths | runs | s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | 4.56 | 0.042 | 87.10 (87.04) | 0.015 | 0 | 11 | 6 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | 4.56 | 0.056 | 109.09 (109.03) | 0.012 | 0 | 11 | 6 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | 4.82 | 0.029 | 90.17 (90.11) | 0.013 | 0 | 11 | 6 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | 4.82 | 0.060 | 117.11 (117.02) | 0.015 | 0 | 11 | 6 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | 2.41 | 0.030 | 44.64 (44.60) | 0.017 | 0 | 11 | 6 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | 2.41 | 0.090 | 75.70 (75.58) | 0.033 | 0 | 11 | 5 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | 2.41 | 0.033 | 44.64 (44.60) | 0.018 | 0 | 11 | 6 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | 2.41 | 0.084 | 100.56 (100.43) | 0.025 | 0 | 11 | 5 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | 2.43 | 0.031 | 44.94 (44.91) | 0.015 | 0 | 11 | 6 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | 2.43 | 0.087 | 111.09 (110.96) | 0.023 | 0 | 11 | 6 |
| sg13g2_buf_8 A->X | high | 2 | 0.005 | 48.62 (48.61) | 0.006 | 0 | 11 | 2 |
| sg13g2_buf_8 A->X | low | 2 | 0.011 | 51.61 (51.60) | 0.004 | 0 | 11 | 2 |
| sg13g2_inv_2 A->Y | high | 2 | 0.010 | 35.30 (35.29) | 0.008 | 0 | 11 | 1 |
| sg13g2_inv_2 A->Y | low | 2 | 0.023 | 36.69 (36.66) | 0.015 | 0 | 11 | 1 |
| sg13g2_mux2_1 A0->X when !A1&!S | high | 3.23 | 0.012 | 83.43 (83.47) | 0.009 | 1 | 11 | 8 |
| sg13g2_mux2_1 A0->X when !A1&!S | low | 3.23 | 0.008 | 118.91 (118.91) | 0.000 | 0 | 11 | 8 |
| sg13g2_mux2_1 A0->X when A1&!S | high | 2.93 | 0.007 | 81.38 (81.39) | 0.001 | 0 | 11 | 9 |
| sg13g2_mux2_1 A0->X when A1&!S | low | 2.93 | 0.004 | 116.68 (116.67) | 0.001 | 0 | 11 | 8 |
| sg13g2_mux2_1 A1->X when !A0&S | high | 3.23 | 0.014 | 83.25 (83.29) | 0.010 | 1 | 11 | 8 |
| sg13g2_mux2_1 A1->X when !A0&S | low | 3.23 | 0.010 | 118.70 (118.70) | 0.001 | 0 | 11 | 8 |
| sg13g2_mux2_1 A1->X when A0&S | high | 2.94 | 0.003 | 81.66 (81.64) | 0.007 | 0 | 11 | 11 |
| sg13g2_mux2_1 A1->X when A0&S | low | 2.94 | 0.006 | 116.68 (116.67) | 0.001 | 0 | 11 | 8 |
| sg13g2_mux2_1 S->X when !A0&A1 | high | 2.93 | 0.001 | 86.47 (86.47) | 0.000 | 0 | 11 | 8 |
| sg13g2_mux2_1 S->X when !A0&A1 | low | 2.93 | 0.011 | 120.33 (120.29) | 0.006 | 0 | 11 | 10 |
| sg13g2_mux2_1 S->X when A0&!A1 | high | 2.93 | 0.006 | 123.58 (123.58) | 0.000 | 0 | 11 | 10 |
| sg13g2_mux2_1 S->X when A0&!A1 | low | 2.93 | 0.009 | 90.47 (90.46) | 0.001 | 0 | 11 | 10 |
| sg13g2_nand3_1 A->Y when B&C | high | 2.87 | 0.046 | 111.26 (111.14) | 0.021 | 0 | 11 | 6 |
| sg13g2_nand3_1 A->Y when B&C | low | 2.87 | 0.053 | 54.59 (54.49) | 0.035 | 0 | 11 | 6 |
| sg13g2_nand3_1 B->Y when A&C | high | 3.08 | 0.060 | 119.63 (119.54) | 0.016 | 0 | 11 | 6 |
| sg13g2_nand3_1 B->Y when A&C | low | 3.08 | 0.053 | 59.64 (59.55) | 0.032 | 0 | 11 | 6 |
| sg13g2_nand3_1 C->Y when A&B | high | 3.23 | 0.053 | 124.82 (124.74) | 0.014 | 0 | 11 | 6 |
| sg13g2_nand3_1 C->Y when A&B | low | 3.23 | 0.054 | 63.33 (63.24) | 0.030 | 0 | 11 | 6 |
| sg13g2_xor2_1 A->X when !B | high | 2.87 | 0.025 | 103.14 (103.11) | 0.005 | 0 | 11 | 10 |
| sg13g2_xor2_1 A->X when !B | low | 2.87 | 0.028 | 100.11 (100.01) | 0.020 | 0 | 11 | 9 |
| sg13g2_xor2_1 A->X when B | high | 4.85 | 0.021 | 93.62 (93.59) | 0.007 | 0 | 11 | 10 |
| sg13g2_xor2_1 A->X when B | low | 4.85 | 0.068 | 121.93 (121.81) | 0.020 | 0 | 11 | 9 |
| sg13g2_xor2_1 B->X when !A | high | 2.88 | 0.064 | 110.40 (110.31) | 0.017 | 0 | 11 | 10 |
| sg13g2_xor2_1 B->X when !A | low | 2.88 | 0.037 | 92.32 (92.27) | 0.010 | 0 | 11 | 10 |
| sg13g2_xor2_1 B->X when A | high | 4.65 | 0.034 | 89.74 (89.68) | 0.014 | 0 | 11 | 9 |
| sg13g2_xor2_1 B->X when A | low | 4.65 | 0.058 | 113.93 (113.81) | 0.021 | 0 | 11 | 9 |

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.27 ps, tau_up 143.59 ps, tau_down 137.13 ps, Vth 0.540 | 8.6e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.69 ps, tau_up 126.56 ps, tau_down 93.94 ps, n_down/n_up 0.914 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 118.36 ps up, 91.19 ps down, T* -9.28 ps, 19 knots, tail slopes of s 0.0082 and 0.0076 per ps | 1.3e-83 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.33 ps, tau_up 158.84 ps, tau_down 138.08 ps, Vth 0.529 | 3.8e-62 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.71 ps, tau_up 135.20 ps, tau_down 98.43 ps, n_down/n_up 0.942 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 126.75 ps up, 96.37 ps down, T* -9.72 ps, 19 knots, tail slopes of s 0.0062 and 0.0080 per ps | 1.2e-83 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.35 ps, tau_up 114.55 ps, tau_down 60.19 ps, Vth 0.489 | 4.4e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.77 ps, tau_up 85.07 ps, tau_down 48.32 ps, n_down/n_up 1.039 | 1.9e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 80.18 ps up, 48.13 ps down, T* -4.98 ps, 19 knots, tail slopes of s 0.0111 and 0.0246 per ps | 3.6e-103 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.04 ps, tau_up 154.44 ps, tau_down 62.23 ps, Vth 0.495 | 1.1e-62 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.37 ps, tau_up 117.30 ps, tau_down 49.26 ps, n_down/n_up 1.032 | 5.4e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 106.83 ps up, 48.30 ps down, T* -6.45 ps, 19 knots, tail slopes of s 0.0079 and 0.0254 per ps | 6.3e-113 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.52 ps, tau_up 138.68 ps, tau_down 78.85 ps, Vth 0.571 | 4.7e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.76 ps, tau_up 132.42 ps, tau_down 49.19 ps, n_down/n_up 0.895 | 6.2e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 117.41 ps up, 48.54 ps down, T* -6.39 ps, 19 knots, tail slopes of s 0.0076 and 0.0248 per ps | 1.0e-115 |
| exp/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 20.47 ps, tau_up 56.15 ps, tau_down 67.21 ps, Vth 0.523 | 3.9e-62 |
| hill/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 21.16 ps, tau_up 45.93 ps, tau_down 47.43 ps, n_down/n_up 0.945 | 3.5e-61 |
| free/typ_1p20V_25C/sg13g2_buf_8/A-X | steady 59.03 ps up, 61.16 ps down, T* -10.84 ps, 19 knots, tail slopes of s 0.0176 and 0.0205 per ps | 8.0e-85 |
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.74 ps, tau_up 50.72 ps, tau_down 38.12 ps, Vth 0.455 | 9.5e-63 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.44 ps, tau_up 32.88 ps, tau_down 33.01 ps, n_down/n_up 1.108 | 1.3e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.87 ps up, 33.10 ps down, T* +1.38 ps, 19 knots, tail slopes of s 0.0281 and 0.0244 per ps | 1.8e-91 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.38 ps, tau_up 86.61 ps, tau_down 212.91 ps, Vth 0.607 | 1.6e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.86 ps, tau_up 93.07 ps, tau_down 116.13 ps, n_down/n_up 0.789 | 8.2e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 116.46 ps up, 144.14 ps down, T* -33.17 ps, 19 knots, tail slopes of s 0.0001 and 0.0093 per ps | 2.0e-86 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.04 ps, tau_up 78.80 ps, tau_down 229.22 ps, Vth 0.627 | 1.9e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.50 ps, tau_up 90.90 ps, tau_down 115.51 ps, n_down/n_up 0.737 | 9.7e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 115.38 ps up, 142.52 ps down, T* -34.11 ps, 19 knots, tail slopes of s 0.0119 and 0.0089 per ps | 4.3e-94 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.12 ps, tau_up 87.77 ps, tau_down 210.11 ps, Vth 0.602 | 1.1e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.59 ps, tau_up 93.01 ps, tau_down 116.56 ps, n_down/n_up 0.797 | 5.8e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 116.20 ps up, 144.06 ps down, T* -33.03 ps, 19 knots, tail slopes of s 0.0001 and 0.0094 per ps | 6.0e-87 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.30 ps, tau_up 78.80 ps, tau_down 228.07 ps, Vth 0.626 | 4.8e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.77 ps, tau_up 90.66 ps, tau_down 115.24 ps, n_down/n_up 0.738 | 1.4e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 115.49 ps up, 142.62 ps down, T* -34.11 ps, 19 knots, tail slopes of s 0.0121 and 0.0095 per ps | 1.8e-94 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.50 ps, tau_up 86.56 ps, tau_down 222.41 ps, Vth 0.614 | 1.0e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.99 ps, tau_up 95.53 ps, tau_down 117.99 ps, n_down/n_up 0.766 | 9.3e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 122.86 ps up, 149.10 ps down, T* -36.64 ps, 19 knots, tail slopes of s 0.0075 and 0.0087 per ps | 9.7e-87 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 73.42 ps, tau_up 90.56 ps, tau_down 217.98 ps, Vth 0.603 | 2.1e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 74.07 ps, tau_up 96.73 ps, tau_down 119.50 ps, n_down/n_up 0.780 | 9.7e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 151.74 ps up, 178.13 ps down, T* -61.60 ps, 19 knots, tail slopes of s 0.0060 and 0.0070 per ps | 5.9e-81 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.11 ps, tau_up 97.22 ps, tau_down 136.89 ps, Vth 0.420 | 2.2e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.42 ps, tau_up 58.73 ps, tau_down 134.83 ps, n_down/n_up 1.156 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.32 ps up, 118.99 ps down, T* -7.79 ps, 19 knots, tail slopes of s 0.0156 and 0.0090 per ps | 4.8e-96 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.36 ps, tau_up 107.53 ps, tau_down 140.83 ps, Vth 0.408 | 4.5e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.69 ps, tau_up 62.18 ps, tau_down 144.52 ps, n_down/n_up 1.200 | 3.5e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.60 ps up, 128.92 ps down, T* -9.25 ps, 19 knots, tail slopes of s 0.0108 and 0.0082 per ps | 1.6e-88 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.79 ps, tau_up 119.25 ps, tau_down 137.47 ps, Vth 0.390 | 1.4e-62 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 9.15 ps, tau_up 64.74 ps, tau_down 149.26 ps, n_down/n_up 1.256 | 6.3e-62 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.56 ps up, 133.68 ps down, T* -8.83 ps, 19 knots, tail slopes of s 0.0001 and 0.0079 per ps | 1.3e-80 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.37 ps, tau_up 65.18 ps, tau_down 404.56 ps, Vth 0.821 | 1.6e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.63 ps, tau_up 131.00 ps, tau_down 86.18 ps, n_down/n_up 0.512 | 4.1e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | steady 147.35 ps up, 123.61 ps down, T* -44.21 ps, 19 knots, tail slopes of s 0.0049 and 0.0129 per ps | 1.9e-98 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.59 ps, tau_up 158.97 ps, tau_down 146.48 ps, Vth 0.540 | 5.8e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.99 ps, tau_up 140.04 ps, tau_down 100.72 ps, n_down/n_up 0.919 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | steady 130.71 ps up, 98.70 ps down, T* -8.96 ps, 19 knots, tail slopes of s 0.0060 and 0.0069 per ps | 1.8e-82 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 38.81 ps, tau_up 80.40 ps, tau_down 294.77 ps, Vth 0.762 | 1.4e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 39.10 ps, tau_up 136.29 ps, tau_down 86.49 ps, n_down/n_up 0.573 | 1.3e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | steady 147.25 ps up, 115.09 ps down, T* -36.85 ps, 19 knots, tail slopes of s 0.0071 and 0.0001 per ps | 2.1e-80 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.47 ps, tau_up 140.99 ps, tau_down 147.73 ps, Vth 0.558 | 2.1e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.91 ps, tau_up 131.30 ps, tau_down 95.48 ps, n_down/n_up 0.877 | 3.1e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | steady 122.29 ps up, 93.04 ps down, T* -8.43 ps, 19 knots, tail slopes of s 0.0081 and 0.0001 per ps | 4.3e-83 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay from the operating point less that of the same edge after 1 ns of quiet. The cell's first-edge shift is the worst distance of a pulse's first output edge from the cell's own steady delay over the fitted and unseen widths, and its ratio to the bound, which is what a channel without the pulse shift would miss by.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 87.10 | 84.42 | 93.94 | 81.91 | 5.18 | 2.500 | +3.76 (0.83) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 109.09 | 111.60 | 126.56 | 109.08 | 5.18 | 0.000 | -4.64 (0.78) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 90.17 | 87.91 | 98.43 | 86.65 | 3.45 | 2.499 | +3.67 (0.76) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 117.11 | 119.61 | 135.20 | 117.04 | 3.45 | 1.404 | -2.37 (0.37) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 44.64 | 43.09 | 48.32 | 43.15 | 0.99 | -0.001 | -3.93 (1.63) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 75.70 | 76.86 | 85.07 | 75.20 | 0.99 | 0.001 | -3.44 (0.86) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 44.64 | 43.73 | 49.26 | 41.85 | 2.62 | -0.002 | -3.92 (1.62) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 100.56 | 105.59 | 117.30 | 100.38 | 2.62 | -0.005 | -4.64 (0.87) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 44.94 | 44.17 | 49.19 | 42.15 | 2.72 | -0.001 | -3.94 (1.62) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 111.09 | 117.40 | 132.42 | 111.02 | 2.72 | 0.043 | -4.81 (0.82) |
| sg13g2_buf_8 A->X | high | fall | 48.62 | 41.52 | 45.93 | 48.20 | 0.86 | 0.005 | +8.83 (2.99) |
| sg13g2_buf_8 A->X | low | rise | 51.61 | 43.62 | 47.43 | 50.32 | 0.86 | 0.003 | +9.61 (3.14) |
| sg13g2_inv_2 A->Y | high | rise | 35.30 | 30.04 | 33.01 | 34.48 | 0.61 | 0.000 | +5.35 (2.68) |
| sg13g2_inv_2 A->Y | low | fall | 36.69 | 30.75 | 32.88 | 35.25 | 0.61 | -0.007 | +5.72 (2.86) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 83.43 | 80.88 | 93.07 | 83.29 | 7.79 | 3.152 | +14.29 (2.45) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 118.91 | 106.31 | 116.13 | 110.97 | 7.79 | 0.000 | +9.47 (1.31) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 81.38 | 77.78 | 90.90 | 81.26 | 8.15 | 0.001 | +19.21 (3.33) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 116.68 | 106.88 | 115.51 | 108.41 | 8.15 | 1.724 | +7.26 (1.02) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 83.25 | 80.90 | 93.01 | 83.17 | 7.59 | 3.157 | +15.70 (2.70) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 118.70 | 106.57 | 116.56 | 111.03 | 7.59 | -0.008 | +10.05 (1.40) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 81.66 | 77.59 | 90.66 | 81.38 | 7.89 | -0.001 | +18.74 (3.24) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 116.68 | 106.67 | 115.24 | 108.51 | 7.89 | 1.720 | +7.59 (1.06) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 86.47 | 82.31 | 95.53 | 86.22 | 7.61 | 1.774 | +21.29 (3.47) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 120.33 | 108.64 | 117.99 | 112.46 | 7.61 | 1.450 | +13.29 (1.78) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 123.58 | 110.15 | 119.50 | 116.53 | 6.72 | 1.959 | +15.26 (1.71) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 90.47 | 83.73 | 96.73 | 90.14 | 6.72 | 2.287 | +23.21 (3.06) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.26 | 118.72 | 134.83 | 111.20 | 5.00 | -0.004 | -5.57 (0.94) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 54.59 | 52.98 | 58.73 | 49.53 | 5.00 | 0.001 | -2.80 (0.98) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 119.63 | 126.26 | 144.52 | 119.68 | 7.33 | -0.001 | -6.01 (0.93) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 59.64 | 56.37 | 62.18 | 52.35 | 7.33 | 2.241 | +6.73 (2.19) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 124.82 | 129.30 | 149.26 | 124.85 | 7.63 | 0.000 | -5.09 (0.76) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.33 | 59.02 | 64.74 | 55.73 | 7.63 | 4.123 | +6.56 (2.03) |
| sg13g2_xor2_1 A->X when !B | high | fall | 103.14 | 112.09 | 131.00 | 103.14 | 20.71 | 1.764 | -5.49 (0.74) |
| sg13g2_xor2_1 A->X when !B | low | rise | 100.11 | 79.86 | 86.18 | 79.40 | 20.71 | 0.274 | +9.62 (1.56) |
| sg13g2_xor2_1 A->X when B | high | rise | 93.62 | 90.19 | 100.72 | 89.74 | 3.71 | 2.862 | +4.84 (0.98) |
| sg13g2_xor2_1 A->X when B | low | fall | 121.93 | 123.54 | 140.04 | 121.75 | 3.71 | 1.474 | -1.96 (0.30) |
| sg13g2_xor2_1 B->X when !A | high | fall | 110.40 | 115.36 | 136.29 | 110.40 | 14.07 | 0.009 | +7.16 (0.97) |
| sg13g2_xor2_1 B->X when !A | low | rise | 92.32 | 80.18 | 86.49 | 78.24 | 14.07 | 3.982 | +7.40 (1.29) |
| sg13g2_xor2_1 B->X when A | high | rise | 89.74 | 86.22 | 95.48 | 84.60 | 5.06 | 3.466 | -3.09 (0.66) |
| sg13g2_xor2_1 B->X when A | low | fall | 113.93 | 115.07 | 131.30 | 113.86 | 5.06 | -0.018 | -4.12 (0.67) |

## Liberty against the channels

Both delays start from the operating point of the input state before the edge. The Liberty's is interpolated from the tables of the same run at the channels' driver input slew and load, with an ideal ramp at the pin, and the channels' comes from the wide pulse behind the sg13g2_inv_2 driver, so the difference is that driver's own edge at the cell's pin. The ratio is over the arc limit.

| arc | edge | Liberty ps | channels ps | difference ps | ratio |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | rise | 120.69 | 118.36 | -2.33 | 0.39 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | fall | 91.32 | 91.19 | -0.13 | 0.03 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | rise | 129.24 | 126.75 | -2.48 | 0.38 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | fall | 96.49 | 96.37 | -0.13 | 0.03 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | rise | 82.19 | 80.18 | -2.00 | 0.49 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | fall | 48.11 | 48.13 | +0.02 | 0.01 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | rise | 108.23 | 106.83 | -1.40 | 0.26 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | fall | 48.30 | 48.30 | -0.01 | 0.00 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | rise | 118.87 | 117.41 | -1.47 | 0.25 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | fall | 48.53 | 48.54 | +0.00 | 0.00 |
| sg13g2_buf_8 A->X | rise | 51.21 | 59.03 | +7.82 | 3.05 |
| sg13g2_buf_8 A->X | fall | 58.77 | 61.16 | +2.39 | 0.81 |
| sg13g2_inv_2 A->Y | rise | 34.28 | 33.87 | -0.40 | 0.20 |
| sg13g2_inv_2 A->Y | fall | 29.91 | 33.10 | +3.19 | 1.60 |
| sg13g2_mux2_1 A0->X when !A1&!S | rise | 116.25 | 116.46 | +0.21 | 0.04 |
| sg13g2_mux2_1 A0->X when !A1&!S | fall | 144.72 | 144.14 | -0.58 | 0.08 |
| sg13g2_mux2_1 A0->X when A1&!S | rise | 114.92 | 115.38 | +0.45 | 0.08 |
| sg13g2_mux2_1 A0->X when A1&!S | fall | 143.36 | 142.52 | -0.84 | 0.12 |
| sg13g2_mux2_1 A1->X when !A0&S | rise | 115.97 | 116.20 | +0.23 | 0.04 |
| sg13g2_mux2_1 A1->X when !A0&S | fall | 144.67 | 144.06 | -0.61 | 0.08 |
| sg13g2_mux2_1 A1->X when A0&S | rise | 115.05 | 115.49 | +0.45 | 0.08 |
| sg13g2_mux2_1 A1->X when A0&S | fall | 143.51 | 142.62 | -0.89 | 0.12 |
| sg13g2_mux2_1 S->X when !A0&A1 | rise | 120.06 | 122.86 | +2.80 | 0.47 |
| sg13g2_mux2_1 S->X when !A0&A1 | fall | 149.59 | 149.10 | -0.48 | 0.06 |
| sg13g2_mux2_1 S->X when A0&!A1 | rise | 152.47 | 151.74 | -0.73 | 0.10 |
| sg13g2_mux2_1 S->X when A0&!A1 | fall | 175.52 | 178.13 | +2.61 | 0.30 |
| sg13g2_nand3_1 A->Y when B&C | rise | 59.96 | 57.32 | -2.64 | 0.88 |
| sg13g2_nand3_1 A->Y when B&C | fall | 118.93 | 118.99 | +0.06 | 0.01 |
| sg13g2_nand3_1 B->Y when A&C | rise | 64.21 | 61.60 | -2.60 | 0.81 |
| sg13g2_nand3_1 B->Y when A&C | fall | 129.16 | 128.92 | -0.23 | 0.04 |
| sg13g2_nand3_1 C->Y when A&B | rise | 67.21 | 64.56 | -2.65 | 0.79 |
| sg13g2_nand3_1 C->Y when A&B | fall | 133.95 | 133.68 | -0.27 | 0.04 |
| sg13g2_xor2_1 A->X when !B | rise | 144.25 | 147.35 | +3.10 | 0.43 |
| sg13g2_xor2_1 A->X when !B | fall | 124.25 | 123.61 | -0.64 | 0.10 |
| sg13g2_xor2_1 A->X when B | rise | 131.19 | 130.71 | -0.47 | 0.07 |
| sg13g2_xor2_1 A->X when B | fall | 96.37 | 98.70 | +2.33 | 0.48 |
| sg13g2_xor2_1 B->X when !A | rise | 143.81 | 147.25 | +3.44 | 0.48 |
| sg13g2_xor2_1 B->X when !A | fall | 115.06 | 115.09 | +0.03 | 0.00 |
| sg13g2_xor2_1 B->X when A | rise | 123.27 | 122.29 | -0.98 | 0.16 |
| sg13g2_xor2_1 B->X when A | fall | 91.11 | 93.04 | +1.93 | 0.42 |
