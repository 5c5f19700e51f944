# Involution channels at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 13 min 10 s; its rows were then written by benches.rows and the files by efidel liberty, kept on 2026-12-22 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at delta(T) with T taken from it, and both moved by the pulse shift e(p) of the pulse's nominal output width. The unseen ratio judges the second edge at widths the fit never used, and the first-edge ratio the first edge at every width and at the two wide pulses that give the steady delays. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

57 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 5.83, first edge 1.61, smallest pulse high 0.63, low 0.45 (floor 2.23)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 16.97, first edge 4.31, smallest pulse high 1.55, low 3.19 (floor 2.23)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 2.53, first edge 0.37, smallest pulse high 1.21, low 0.02 (floor 2.23)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 5.65, first edge 1.18, smallest pulse high 0.51, low 0.42 (floor 1.24)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 18.14, first edge 3.79, smallest pulse high 1.82, low 3.08 (floor 1.24)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 1.95, first edge 0.24, smallest pulse high 0.80, low 0.03 (floor 1.24)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 5.37, first edge 1.79, smallest pulse high 0.69, low 0.31 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 11.56, first edge 5.23, smallest pulse high 1.66, low 2.48 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 6.68, first edge 2.04, smallest pulse high 0.40, low 1.00 (floor 1.25)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 14.32, first edge 5.46, smallest pulse high 2.07, low 3.33 (floor 1.25)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.33, first edge 0.63, smallest pulse high 1.25, low 0.04 (floor 1.25)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 6.62, first edge 2.01, smallest pulse high 0.34, low 1.14 (floor 1.11)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 15.92, first edge 4.93, smallest pulse high 1.89, low 3.84 (floor 1.11)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 1.17, first edge 0.49, smallest pulse high 1.24, low 0.01 (floor 1.11)
- exp/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 6.81, first edge 1.00, smallest pulse high 2.92, low 3.10 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 8.83, first edge 2.73, smallest pulse high 1.11, low 1.62 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.37, first edge 0.83, smallest pulse high 2.70, low 3.03 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 8.21, first edge 2.65, smallest pulse high 1.23, low 1.98 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.29, first edge 1.96, smallest pulse high 0.63, low 2.13 (floor 2.51)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 14.15, first edge 4.12, smallest pulse high 2.28, low 0.47 (floor 2.51)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 3.22, first edge 0.37, smallest pulse high 0.03, low 1.33 (floor 2.51)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 8.08, first edge 1.21, smallest pulse high 0.90, low 1.69 (floor 3.59)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 13.98, first edge 3.72, smallest pulse high 2.33, low 0.22 (floor 3.59)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 3.20, first edge 0.41, smallest pulse high 0.04, low 1.42 (floor 3.59)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 7.39, first edge 2.02, smallest pulse high 0.58, low 2.06 (floor 3.10)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 14.25, first edge 4.12, smallest pulse high 2.33, low 0.38 (floor 3.10)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 2.84, first edge 0.43, smallest pulse high 0.03, low 1.30 (floor 3.10)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 8.00, first edge 1.25, smallest pulse high 1.00, low 1.72 (floor 3.28)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 15.03, first edge 3.55, smallest pulse high 2.20, low 0.25 (floor 3.28)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 3.61, first edge 0.44, smallest pulse high 0.07, low 1.40 (floor 3.28)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 8.02, first edge 1.33, smallest pulse high 0.96, low 1.94 (floor 2.61)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 14.43, first edge 3.20, smallest pulse high 2.09, low 0.39 (floor 2.61)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 7.66, first edge 2.10, smallest pulse high 0.06, low 1.31 (floor 2.61)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 6.05, first edge 1.27, smallest pulse high 2.17, low 1.49 (floor 1.90)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 10.53, first edge 2.51, smallest pulse high 0.66, low 1.39 (floor 1.90)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 2.71, first edge 0.28, smallest pulse high 1.14, low 0.07 (floor 1.90)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 6.74, first edge 2.19, smallest pulse high 1.34, low 0.58 (floor 2.05)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 16.90, first edge 5.08, smallest pulse high 4.24, low 1.53 (floor 2.05)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 1.78, first edge 0.47, smallest pulse high 0.01, low 1.85 (floor 2.05)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.75, first edge 2.08, smallest pulse high 1.09, low 1.10 (floor 3.25)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 17.96, first edge 4.94, smallest pulse high 4.15, low 0.84 (floor 3.25)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 3.09, first edge 0.64, smallest pulse high 0.01, low 2.45 (floor 3.25)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.43, first edge 2.06, smallest pulse high 0.72, low 1.35 (floor 2.55)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 18.76, first edge 4.64, smallest pulse high 3.92, low 0.45 (floor 2.55)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 3.02, first edge 0.68, smallest pulse high 0.01, low 2.40 (floor 2.55)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 13.56, first edge 2.17, smallest pulse high 1.74, low 4.04 (floor 8.47)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 22.16, first edge 4.90, smallest pulse high 5.41, low 2.77 (floor 8.47)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 7.83, first edge 0.36, smallest pulse high 0.00, low 4.14 (floor 8.47)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 6.00, first edge 0.99, smallest pulse high 0.73, low 0.27 (floor 1.26)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 19.50, first edge 3.77, smallest pulse high 1.52, low 2.97 (floor 1.26)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 2.19, first edge 0.31, smallest pulse high 0.83, low 0.03 (floor 1.26)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 8.56, first edge 1.23, smallest pulse high 0.86, low 2.66 (floor 5.89)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 19.24, first edge 4.05, smallest pulse high 4.64, low 1.29 (floor 5.89)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 5.38, first edge 0.58, smallest pulse high 0.00, low 3.06 (floor 5.89)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 6.18, first edge 1.32, smallest pulse high 0.78, low 0.20 (floor 1.54)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 18.24, first edge 4.24, smallest pulse high 1.28, low 3.05 (floor 1.54)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 2.26, first edge 0.32, smallest pulse high 1.14, low 0.01 (floor 1.54)

## Released

3 of 60 channels meet every bound and are in the released channel file.

- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 0.59, first edge 0.33, smallest pulse high 0.65, low 0.11 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 0.82, first edge 0.46, smallest pulse high 0.18, low 0.50 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 0.41, first edge 0.39, smallest pulse high 0.19, low 0.50 (floor 0.00)

## Convergence

Every fit converged (60 fits).

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection). The first edge is given before the pulse shift (at the channel's own steady delay) and after it. The steady-delay error is the channel's own steady delay against ngspice's on the wide pulse, rise and fall, which only exp and Hill can miss.

| arc | floor | instance | unseen ratio | before the shift | fitted ratio | worst unseen point | first edge before, after | largest shift ps | steady-delay error rise, fall | smallest pulse ratio high, low | evaluations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.23 | exp | 5.83 | 4.66 | 5.81 | rise at T = 59.6 ps, +63.7 ps from T* | 1.74, 1.61 | -8.50 | 0.76, 0.98 | 0.63, 0.45 | 12 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.23 | hill | 16.97 | 7.50 | 16.78 | fall at T = 9.2 ps, +18.4 ps from T* | 4.31, 4.31 | -19.89 | 3.36, 3.16 | 1.55, 3.19 | 14 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.23 | free | 2.53 | 2.51 | 3.12 | rise at T = -4.0 ps, +0.1 ps from T* | 0.82, 0.37 | -4.59 | 0.00, 0.00 | 1.21, 0.02 | 52 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.24 | exp | 5.65 | 4.71 | 5.65 | rise at T = 58.9 ps, +65.1 ps from T* | 1.21, 1.18 | -7.54 | 0.82, 0.80 | 0.51, 0.42 | 12 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.24 | hill | 18.14 | 8.06 | 18.01 | fall at T = 10.2 ps, +19.8 ps from T* | 3.79, 3.79 | -21.18 | 3.34, 3.06 | 1.82, 3.08 | 14 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.24 | free | 1.95 | 1.59 | 2.45 | rise at T = -6.1 ps, +0.1 ps from T* | 0.75, 0.24 | +3.22 | 0.00, 0.00 | 0.80, 0.03 | 38 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | exp | 5.37 | 3.83 | 5.06 | fall at T = 80.4 ps, +84.9 ps from T* | 2.82, 1.79 | -7.46 | 1.00, 0.96 | 0.69, 0.31 | 13 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | hill | 11.56 | 6.03 | 11.07 | fall at T = 84.6 ps, +89.1 ps from T* | 5.38, 5.23 | -15.36 | 3.15, 3.31 | 1.66, 2.48 | 15 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | free | 0.59 | 2.29 | 0.85 | rise at T = -3.4 ps, +0.0 ps from T* | 1.78, 0.33 | -3.90 | 0.00, 0.00 | 0.65, 0.11 | 29 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.25 | exp | 6.68 | 4.30 | 6.03 | fall at T = 112.2 ps, +118.5 ps from T* | 2.88, 2.04 | -9.03 | 1.09, 1.03 | 0.40, 1.00 | 13 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.25 | hill | 14.32 | 7.16 | 13.42 | fall at T = 106.6 ps, +112.9 ps from T* | 5.52, 5.46 | -18.08 | 3.34, 3.45 | 2.07, 3.33 | 16 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.25 | free | 1.33 | 2.47 | 1.64 | rise at T = -3.6 ps, +0.0 ps from T* | 1.77, 0.63 | -4.53 | 0.00, 0.00 | 1.25, 0.04 | 35 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | exp | 6.62 | 4.51 | 6.35 | fall at T = 118.4 ps, +124.7 ps from T* | 2.73, 2.01 | -9.65 | 1.11, 0.89 | 0.34, 1.14 | 13 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | hill | 15.92 | 6.33 | 15.62 | fall at T = 118.4 ps, +124.7 ps from T* | 5.09, 4.93 | -21.83 | 3.71, 3.06 | 1.89, 3.84 | 16 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | free | 1.17 | 2.39 | 1.55 | rise at T = -3.6 ps, +0.0 ps from T* | 1.77, 0.49 | -4.66 | 0.00, 0.00 | 1.24, 0.01 | 36 |
| sg13g2_buf_8 A->X | 0.00 | exp | 6.81 | 4.45 | 6.66 | fall at T = 0.6 ps, +11.0 ps from T* | 1.89, 1.00 | -5.58 | 1.00, 0.96 | 2.92, 3.10 | 17 |
| sg13g2_buf_8 A->X | 0.00 | hill | 8.83 | 5.66 | 8.80 | fall at T = 0.6 ps, +11.0 ps from T* | 3.33, 2.73 | -9.44 | 2.73, 2.43 | 1.11, 1.62 | 16 |
| sg13g2_buf_8 A->X | 0.00 | free | 0.82 | 4.16 | 1.38 | rise at T = -9.5 ps, +0.1 ps from T* | 2.72, 0.46 | +8.64 | 0.00, 0.00 | 0.18, 0.50 | 35 |
| sg13g2_inv_2 A->Y | 0.00 | exp | 4.37 | 3.56 | 4.40 | rise at T = 14.4 ps, +12.2 ps from T* | 1.85, 0.83 | -3.70 | 0.80, 0.83 | 2.70, 3.03 | 13 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 8.21 | 4.65 | 8.32 | rise at T = 32.9 ps, +30.6 ps from T* | 3.62, 2.65 | -7.13 | 2.21, 2.65 | 1.23, 1.98 | 14 |
| sg13g2_inv_2 A->Y | 0.00 | free | 0.41 | 2.37 | 0.64 | fall at T = 2.9 ps, +0.0 ps from T* | 2.65, 0.39 | +4.96 | 0.00, 0.00 | 0.19, 0.50 | 33 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.51 | exp | 7.29 | 6.29 | 7.30 | fall at T = -23.6 ps, +9.4 ps from T* | 1.92, 1.96 | -8.86 | 1.17, 0.63 | 0.63, 2.13 | 14 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.51 | hill | 14.15 | 10.67 | 15.04 | fall at T = -18.2 ps, +14.8 ps from T* | 4.17, 4.12 | -23.42 | 3.33, 2.07 | 2.28, 0.47 | 16 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.51 | free | 3.22 | 5.55 | 4.20 | rise at T = -25.1 ps, +0.1 ps from T* | 2.19, 0.37 | +14.29 | 0.00, 0.00 | 0.03, 1.33 | 88 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | exp | 8.08 | 6.62 | 8.14 | fall at T = -19.7 ps, +14.3 ps from T* | 2.03, 1.21 | -10.64 | 0.94, 1.04 | 0.90, 1.69 | 14 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | hill | 13.98 | 11.76 | 14.91 | fall at T = -19.7 ps, +14.3 ps from T* | 3.94, 3.72 | -21.79 | 3.30, 2.31 | 2.33, 0.22 | 15 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | free | 3.20 | 6.93 | 4.46 | rise at T = -25.7 ps, +0.1 ps from T* | 2.84, 0.41 | +19.07 | 0.00, 0.00 | 0.04, 1.42 | 57 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | exp | 7.39 | 6.33 | 7.39 | fall at T = -23.6 ps, +9.4 ps from T* | 1.93, 2.02 | -8.91 | 1.17, 0.64 | 0.58, 2.06 | 14 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | hill | 14.25 | 10.83 | 15.16 | fall at T = -18.1 ps, +14.8 ps from T* | 4.17, 4.12 | -23.41 | 3.34, 2.08 | 2.33, 0.38 | 16 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | free | 2.84 | 5.86 | 4.15 | rise at T = -25.2 ps, +0.1 ps from T* | 2.26, 0.43 | +14.59 | 0.00, 0.00 | 0.03, 1.30 | 97 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | exp | 8.00 | 6.57 | 8.05 | rise at T = 25.3 ps, +51.2 ps from T* | 1.97, 1.25 | -10.52 | 0.93, 1.03 | 1.00, 1.72 | 14 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | hill | 15.03 | 11.37 | 14.65 | fall at T = -24.7 ps, +9.1 ps from T* | 3.92, 3.55 | -21.67 | 3.28, 2.30 | 2.20, 0.25 | 16 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | free | 3.61 | 6.45 | 4.57 | rise at T = -25.8 ps, +0.1 ps from T* | 2.78, 0.44 | +18.64 | 0.00, 0.00 | 0.07, 1.40 | 56 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | exp | 8.02 | 6.47 | 8.07 | fall at T = -21.2 ps, +15.2 ps from T* | 2.13, 1.33 | +10.43 | 0.97, 0.81 | 0.96, 1.94 | 14 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | hill | 14.43 | 11.00 | 14.11 | fall at T = -26.8 ps, +9.6 ps from T* | 3.50, 3.20 | -20.98 | 3.20, 2.13 | 2.09, 0.39 | 16 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | free | 7.66 | 6.80 | 4.66 | rise at T = -27.7 ps, +1.1 ps from T* | 2.95, 2.10 | +21.29 | 0.00, 0.00 | 0.06, 1.31 | 67 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.90 | exp | 6.05 | 5.13 | 5.97 | fall at T = -46.1 ps, +15.2 ps from T* | 2.04, 1.27 | +12.99 | 0.71, 0.61 | 2.17, 1.49 | 13 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.90 | hill | 10.53 | 7.40 | 10.67 | fall at T = -51.7 ps, +9.6 ps from T* | 2.68, 2.51 | -20.12 | 2.51, 1.73 | 0.66, 1.39 | 13 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.90 | free | 2.71 | 5.25 | 2.69 | rise at T = -51.3 ps, +3.3 ps from T* | 2.65, 0.28 | +23.21 | 0.00, 0.00 | 1.14, 0.07 | 49 |
| sg13g2_nand3_1 A->Y when B&C | 2.05 | exp | 6.74 | 4.05 | 6.54 | rise at T = -0.2 ps, +7.6 ps from T* | 2.19, 2.19 | -10.24 | 0.97, 1.15 | 1.34, 0.58 | 12 |
| sg13g2_nand3_1 A->Y when B&C | 2.05 | hill | 16.90 | 6.29 | 16.97 | rise at T = 23.7 ps, +31.5 ps from T* | 5.08, 5.08 | -23.41 | 3.08, 3.91 | 4.24, 1.53 | 16 |
| sg13g2_nand3_1 A->Y when B&C | 2.05 | free | 1.78 | 2.75 | 2.25 | fall at T = -2.7 ps, +0.1 ps from T* | 1.03, 0.47 | -5.35 | 0.00, 0.00 | 0.01, 1.85 | 46 |
| sg13g2_nand3_1 B->Y when A&C | 3.25 | exp | 5.75 | 4.25 | 5.76 | rise at T = 77.0 ps, +86.3 ps from T* | 1.92, 2.08 | -7.88 | 1.01, 0.88 | 1.09, 1.10 | 13 |
| sg13g2_nand3_1 B->Y when A&C | 3.25 | hill | 17.96 | 6.84 | 18.04 | rise at T = 24.4 ps, +33.6 ps from T* | 4.94, 4.94 | -24.33 | 3.00, 3.77 | 4.15, 0.84 | 17 |
| sg13g2_nand3_1 B->Y when A&C | 3.25 | free | 3.09 | 3.01 | 3.64 | fall at T = -1.9 ps, +0.1 ps from T* | 2.02, 0.64 | -5.82 | 0.00, 0.00 | 0.01, 2.45 | 53 |
| sg13g2_nand3_1 C->Y when A&B | 2.55 | exp | 5.43 | 4.45 | 5.43 | fall at T = 43.4 ps, +44.6 ps from T* | 1.92, 2.06 | -7.15 | 1.01, 0.66 | 0.72, 1.35 | 12 |
| sg13g2_nand3_1 C->Y when A&B | 2.55 | hill | 18.76 | 7.27 | 18.83 | rise at T = 26.1 ps, +35.0 ps from T* | 4.64, 4.64 | -24.73 | 2.89, 3.70 | 3.92, 0.45 | 15 |
| sg13g2_nand3_1 C->Y when A&B | 2.55 | free | 3.02 | 2.39 | 3.57 | fall at T = -1.2 ps, +0.1 ps from T* | 1.88, 0.68 | +5.03 | 0.00, 0.00 | 0.01, 2.40 | 68 |
| sg13g2_xor2_1 A->X when !B | 8.47 | exp | 13.56 | 10.12 | 14.41 | rise at T = -23.4 ps, +0.1 ps from T* | 2.20, 2.17 | -15.59 | 1.37, 0.26 | 1.74, 4.04 | 17 |
| sg13g2_xor2_1 A->X when !B | 8.47 | hill | 22.16 | 22.16 | 22.31 | fall at T = -44.1 ps, +0.1 ps from T* | 4.90, 4.90 | -29.46 | 3.98, 1.33 | 5.41, 2.77 | 21 |
| sg13g2_xor2_1 A->X when !B | 8.47 | free | 7.83 | 3.44 | 8.69 | rise at T = -23.4 ps, +0.1 ps from T* | 1.44, 0.36 | +9.11 | 0.00, 0.00 | 0.00, 4.14 | 115 |
| sg13g2_xor2_1 A->X when B | 1.26 | exp | 6.00 | 5.05 | 5.96 | rise at T = 63.0 ps, +68.1 ps from T* | 1.19, 0.99 | -7.37 | 0.83, 0.83 | 0.73, 0.27 | 12 |
| sg13g2_xor2_1 A->X when B | 1.26 | hill | 19.50 | 8.83 | 19.34 | fall at T = 11.7 ps, +20.5 ps from T* | 3.77, 3.77 | -22.32 | 3.41, 3.04 | 1.52, 2.97 | 14 |
| sg13g2_xor2_1 A->X when B | 1.26 | free | 2.19 | 1.89 | 2.82 | rise at T = -5.0 ps, +0.1 ps from T* | 0.94, 0.31 | +4.27 | 0.00, 0.00 | 0.83, 0.03 | 41 |
| sg13g2_xor2_1 B->X when !A | 5.89 | exp | 8.56 | 7.90 | 9.01 | fall at T = -29.4 ps, +7.5 ps from T* | 1.19, 1.23 | -8.35 | 0.93, 0.68 | 0.86, 2.66 | 16 |
| sg13g2_xor2_1 B->X when !A | 5.89 | hill | 19.24 | 19.24 | 19.30 | fall at T = -36.7 ps, +0.1 ps from T* | 4.05, 4.05 | -28.35 | 3.80, 1.82 | 4.64, 1.29 | 17 |
| sg13g2_xor2_1 B->X when !A | 5.89 | free | 5.38 | 2.79 | 6.02 | rise at T = -22.7 ps, +0.1 ps from T* | 1.13, 0.58 | +7.16 | 0.00, 0.00 | 0.00, 3.06 | 213 |
| sg13g2_xor2_1 B->X when A | 1.54 | exp | 6.18 | 5.04 | 6.14 | rise at T = 62.4 ps, +65.7 ps from T* | 1.72, 1.32 | -8.26 | 0.70, 1.00 | 0.78, 0.20 | 11 |
| sg13g2_xor2_1 B->X when A | 1.54 | hill | 18.24 | 8.25 | 18.01 | fall at T = 10.8 ps, +19.2 ps from T* | 4.24, 4.24 | -20.91 | 3.42, 3.09 | 1.28, 3.05 | 14 |
| sg13g2_xor2_1 B->X when A | 1.54 | free | 2.26 | 2.47 | 2.81 | rise at T = -3.2 ps, +0.1 ps from T* | 0.70, 0.32 | -4.09 | 0.00, 0.00 | 1.14, 0.01 | 72 |

## The free channel against the floor

| arc | floor | free unseen ratio | free fitted ratio | first edge after the shift |
|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 2.23 | 2.53 | 3.12 | 0.37 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 1.24 | 1.95 | 2.45 | 0.24 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.00 | 0.59 | 0.85 | 0.33 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 1.25 | 1.33 | 1.64 | 0.63 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 1.11 | 1.17 | 1.55 | 0.49 |
| sg13g2_buf_8 A->X | 0.00 | 0.82 | 1.38 | 0.46 |
| sg13g2_inv_2 A->Y | 0.00 | 0.41 | 0.64 | 0.39 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.51 | 3.22 | 4.20 | 0.37 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.59 | 3.20 | 4.46 | 0.41 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.10 | 2.84 | 4.15 | 0.43 |
| sg13g2_mux2_1 A1->X when A0&S | 3.28 | 3.61 | 4.57 | 0.44 |
| sg13g2_mux2_1 S->X when !A0&A1 | 2.61 | 7.66 | 4.66 | 2.10 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.90 | 2.71 | 2.69 | 0.28 |
| sg13g2_nand3_1 A->Y when B&C | 2.05 | 1.78 | 2.25 | 0.47 |
| sg13g2_nand3_1 B->Y when A&C | 3.25 | 3.09 | 3.64 | 0.64 |
| sg13g2_nand3_1 C->Y when A&B | 2.55 | 3.02 | 3.57 | 0.68 |
| sg13g2_xor2_1 A->X when !B | 8.47 | 7.83 | 8.69 | 0.36 |
| sg13g2_xor2_1 A->X when B | 1.26 | 2.19 | 2.82 | 0.31 |
| sg13g2_xor2_1 B->X when !A | 5.89 | 5.38 | 6.02 | 0.58 |
| sg13g2_xor2_1 B->X when A | 1.54 | 2.26 | 2.81 | 0.32 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 6.81 | 5.37 to 13.56 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 8.83 | 10.53 to 22.16 | the multi-input cell fits worse than the inverter |
| free | 0.82 | 0.59 to 7.83 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_a21oi_1 A1->Y when A2&!B1 2.23, sg13g2_a21oi_1 A2->Y when A1&!B1 1.24, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.00, sg13g2_a21oi_1 B1->Y when !A1&A2 1.25, sg13g2_a21oi_1 B1->Y when A1&!A2 1.11, sg13g2_buf_8 A->X 0.00, sg13g2_inv_2 A->Y 0.00, sg13g2_mux2_1 A0->X when !A1&!S 2.51, sg13g2_mux2_1 A0->X when A1&!S 3.59, sg13g2_mux2_1 A1->X when !A0&S 3.10, sg13g2_mux2_1 A1->X when A0&S 3.28, sg13g2_mux2_1 S->X when !A0&A1 2.61, sg13g2_mux2_1 S->X when A0&!A1 1.90, sg13g2_nand3_1 A->Y when B&C 2.05, sg13g2_nand3_1 B->Y when A&C 3.25, sg13g2_nand3_1 C->Y when A&B 2.55, sg13g2_xor2_1 A->X when !B 8.47, sg13g2_xor2_1 A->X when B 1.26, sg13g2_xor2_1 B->X when !A 5.89, sg13g2_xor2_1 B->X when A 1.54.

## Step proof

The smallest pulse and the three fitted widths nearest it are run again at a largest step of 0.2 ps, at the pulse runs' own truncation tolerance. Each sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve over its bound, and the smallest pulse as a width. A width that propagates at one step only counts as a threshold difference. The method allows 0.2 of the bound.

| arc | pulse | step ps | worst sample | smallest pulse ps (0.2 ps run) | its ratio | threshold widths | runs | s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | 4.56 | 0.042 | 87.10 (87.04) | 0.015 | 0 | 11 | 6 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | 4.56 | 0.056 | 109.12 (109.03) | 0.017 | 0 | 11 | 9 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | 4.82 | 0.029 | 90.17 (90.11) | 0.013 | 0 | 11 | 6 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | 4.82 | 0.061 | 117.14 (117.01) | 0.022 | 0 | 11 | 7 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | 2.41 | 0.031 | 44.65 (44.58) | 0.031 | 0 | 11 | 5 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | 2.41 | 0.093 | 75.68 (75.58) | 0.025 | 0 | 11 | 6 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | 2.41 | 0.034 | 44.64 (44.60) | 0.017 | 0 | 11 | 8 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | 2.41 | 0.084 | 100.56 (100.43) | 0.025 | 0 | 11 | 6 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | 2.43 | 0.031 | 44.94 (44.91) | 0.015 | 0 | 11 | 8 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | 2.43 | 0.087 | 111.09 (110.96) | 0.023 | 0 | 11 | 6 |
| sg13g2_buf_8 A->X | high | 2 | 0.005 | 48.62 (48.61) | 0.006 | 0 | 11 | 2 |
| sg13g2_buf_8 A->X | low | 2 | 0.011 | 51.61 (51.60) | 0.004 | 0 | 11 | 2 |
| sg13g2_inv_2 A->Y | high | 2 | 0.010 | 35.32 (35.31) | 0.008 | 0 | 11 | 1 |
| sg13g2_inv_2 A->Y | low | 2 | 0.016 | 36.71 (36.68) | 0.014 | 0 | 11 | 1 |
| sg13g2_mux2_1 A0->X when !A1&!S | high | 3.23 | 0.012 | 83.43 (83.47) | 0.009 | 1 | 11 | 9 |
| sg13g2_mux2_1 A0->X when !A1&!S | low | 3.23 | 0.008 | 118.91 (118.88) | 0.006 | 0 | 11 | 9 |
| sg13g2_mux2_1 A0->X when A1&!S | high | 2.93 | 0.005 | 81.39 (81.39) | 0.001 | 0 | 11 | 9 |
| sg13g2_mux2_1 A0->X when A1&!S | low | 2.93 | 0.004 | 116.68 (116.67) | 0.001 | 0 | 11 | 8 |
| sg13g2_mux2_1 A1->X when !A0&S | high | 3.23 | 0.013 | 83.26 (83.30) | 0.010 | 1 | 11 | 9 |
| sg13g2_mux2_1 A1->X when !A0&S | low | 3.23 | 0.010 | 118.70 (118.70) | 0.001 | 0 | 11 | 9 |
| sg13g2_mux2_1 A1->X when A0&S | high | 2.94 | 0.003 | 81.67 (81.64) | 0.007 | 0 | 11 | 8 |
| sg13g2_mux2_1 A1->X when A0&S | low | 2.94 | 0.006 | 116.68 (116.67) | 0.001 | 0 | 11 | 9 |
| sg13g2_mux2_1 S->X when !A0&A1 | high | 2.93 | 0.001 | 86.47 (86.47) | 0.000 | 0 | 11 | 9 |
| sg13g2_mux2_1 S->X when !A0&A1 | low | 2.93 | 0.011 | 120.33 (120.29) | 0.006 | 0 | 11 | 10 |
| sg13g2_mux2_1 S->X when A0&!A1 | high | 2.93 | 0.006 | 123.58 (123.58) | 0.000 | 0 | 11 | 10 |
| sg13g2_mux2_1 S->X when A0&!A1 | low | 2.93 | 0.009 | 90.47 (90.46) | 0.001 | 0 | 11 | 11 |
| sg13g2_nand3_1 A->Y when B&C | high | 2.87 | 0.046 | 111.26 (111.14) | 0.021 | 0 | 11 | 7 |
| sg13g2_nand3_1 A->Y when B&C | low | 2.87 | 0.054 | 54.58 (54.49) | 0.035 | 0 | 11 | 8 |
| sg13g2_nand3_1 B->Y when A&C | high | 3.08 | 0.037 | 119.70 (119.54) | 0.026 | 0 | 11 | 7 |
| sg13g2_nand3_1 B->Y when A&C | low | 3.08 | 0.054 | 59.64 (59.54) | 0.032 | 0 | 11 | 6 |
| sg13g2_nand3_1 C->Y when A&B | high | 3.23 | 0.053 | 124.82 (124.74) | 0.014 | 0 | 11 | 7 |
| sg13g2_nand3_1 C->Y when A&B | low | 3.23 | 0.051 | 63.33 (63.23) | 0.030 | 0 | 11 | 7 |
| sg13g2_xor2_1 A->X when !B | high | 2.87 | 0.025 | 103.14 (103.11) | 0.005 | 0 | 11 | 10 |
| sg13g2_xor2_1 A->X when !B | low | 2.87 | 0.028 | 100.11 (100.01) | 0.020 | 0 | 11 | 9 |
| sg13g2_xor2_1 A->X when B | high | 4.85 | 0.021 | 93.62 (93.59) | 0.007 | 0 | 11 | 9 |
| sg13g2_xor2_1 A->X when B | low | 4.85 | 0.068 | 121.92 (121.80) | 0.020 | 0 | 11 | 9 |
| sg13g2_xor2_1 B->X when !A | high | 2.88 | 0.064 | 110.40 (110.31) | 0.017 | 0 | 11 | 10 |
| sg13g2_xor2_1 B->X when !A | low | 2.88 | 0.029 | 92.34 (92.26) | 0.017 | 0 | 11 | 11 |
| sg13g2_xor2_1 B->X when A | high | 4.65 | 0.034 | 89.74 (89.68) | 0.014 | 0 | 11 | 9 |
| sg13g2_xor2_1 B->X when A | low | 4.65 | 0.058 | 113.93 (113.81) | 0.021 | 0 | 11 | 9 |

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.30 ps, tau_up 143.26 ps, tau_down 137.33 ps, Vth 0.541 | 1.1e-62 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.73 ps, tau_up 126.53 ps, tau_down 93.86 ps, n_down/n_up 0.913 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 118.36 ps up, 91.19 ps down, T* -9.35 ps, 19 knots, tail slopes of s 0.0082 and 0.0076 per ps | 2.1e-83 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.35 ps, tau_up 158.46 ps, tau_down 138.33 ps, Vth 0.530 | 4.0e-62 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.74 ps, tau_up 135.19 ps, tau_down 98.36 ps, n_down/n_up 0.940 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 126.75 ps up, 96.37 ps down, T* -9.80 ps, 19 knots, tail slopes of s 0.0061 and 0.0080 per ps | 1.9e-84 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.34 ps, tau_up 114.75 ps, tau_down 60.11 ps, Vth 0.488 | 9.0e-64 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.76 ps, tau_up 85.06 ps, tau_down 48.34 ps, n_down/n_up 1.040 | 3.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 80.18 ps up, 48.13 ps down, T* -4.93 ps, 19 knots, tail slopes of s 0.0111 and 0.0249 per ps | 1.3e-103 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.04 ps, tau_up 154.51 ps, tau_down 62.21 ps, Vth 0.495 | 2.3e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.36 ps, tau_up 117.30 ps, tau_down 49.27 ps, n_down/n_up 1.032 | 6.0e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 106.83 ps up, 48.30 ps down, T* -6.45 ps, 19 knots, tail slopes of s 0.0079 and 0.0253 per ps | 4.9e-113 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.52 ps, tau_up 138.68 ps, tau_down 78.85 ps, Vth 0.571 | 4.7e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.76 ps, tau_up 132.42 ps, tau_down 49.19 ps, n_down/n_up 0.895 | 6.2e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 117.41 ps up, 48.54 ps down, T* -6.39 ps, 19 knots, tail slopes of s 0.0076 and 0.0248 per ps | 1.0e-115 |
| exp/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 20.47 ps, tau_up 56.15 ps, tau_down 67.21 ps, Vth 0.523 | 3.9e-62 |
| hill/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 21.16 ps, tau_up 45.93 ps, tau_down 47.43 ps, n_down/n_up 0.945 | 3.5e-61 |
| free/typ_1p20V_25C/sg13g2_buf_8/A-X | steady 59.03 ps up, 61.16 ps down, T* -10.84 ps, 19 knots, tail slopes of s 0.0176 and 0.0205 per ps | 8.0e-85 |
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.83 ps, tau_up 50.40 ps, tau_down 38.08 ps, Vth 0.456 | 2.1e-64 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.54 ps, tau_up 32.75 ps, tau_down 32.85 ps, n_down/n_up 1.106 | 1.9e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.87 ps up, 33.10 ps down, T* +1.85 ps, 19 knots, tail slopes of s 0.0282 and 0.0238 per ps | 2.0e-91 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.43 ps, tau_up 86.97 ps, tau_down 211.54 ps, Vth 0.605 | 5.2e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.91 ps, tau_up 92.95 ps, tau_down 116.12 ps, n_down/n_up 0.792 | 1.2e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 116.46 ps up, 144.14 ps down, T* -33.15 ps, 19 knots, tail slopes of s 0.0001 and 0.0094 per ps | 7.8e-88 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.10 ps, tau_up 78.53 ps, tau_down 229.84 ps, Vth 0.628 | 3.6e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.56 ps, tau_up 90.86 ps, tau_down 115.40 ps, n_down/n_up 0.736 | 9.3e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 115.38 ps up, 142.52 ps down, T* -34.14 ps, 19 knots, tail slopes of s 0.0120 and 0.0091 per ps | 9.3e-94 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.19 ps, tau_up 87.38 ps, tau_down 210.81 ps, Vth 0.603 | 7.9e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.66 ps, tau_up 92.95 ps, tau_down 116.42 ps, n_down/n_up 0.795 | 7.8e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 116.20 ps up, 144.06 ps down, T* -33.06 ps, 19 knots, tail slopes of s 0.0001 and 0.0093 per ps | 6.2e-86 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.32 ps, tau_up 78.71 ps, tau_down 228.29 ps, Vth 0.627 | 3.7e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.79 ps, tau_up 90.64 ps, tau_down 115.20 ps, n_down/n_up 0.738 | 1.3e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 115.49 ps up, 142.62 ps down, T* -34.12 ps, 19 knots, tail slopes of s 0.0121 and 0.0095 per ps | 5.6e-95 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.50 ps, tau_up 86.56 ps, tau_down 222.41 ps, Vth 0.614 | 1.0e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.99 ps, tau_up 95.53 ps, tau_down 117.99 ps, n_down/n_up 0.766 | 9.3e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 122.86 ps up, 149.10 ps down, T* -36.64 ps, 19 knots, tail slopes of s 0.0075 and 0.0087 per ps | 9.7e-87 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 73.41 ps, tau_up 90.51 ps, tau_down 218.16 ps, Vth 0.604 | 1.1e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 74.06 ps, tau_up 96.75 ps, tau_down 119.50 ps, n_down/n_up 0.780 | 6.6e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 151.74 ps up, 178.13 ps down, T* -61.61 ps, 19 knots, tail slopes of s 0.0060 and 0.0070 per ps | 3.7e-81 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.10 ps, tau_up 97.19 ps, tau_down 136.98 ps, Vth 0.420 | 2.0e-62 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.41 ps, tau_up 58.75 ps, tau_down 134.85 ps, n_down/n_up 1.155 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.32 ps up, 118.99 ps down, T* -7.79 ps, 19 knots, tail slopes of s 0.0156 and 0.0090 per ps | 1.4e-96 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.37 ps, tau_up 107.78 ps, tau_down 140.51 ps, Vth 0.407 | 9.0e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.71 ps, tau_up 62.14 ps, tau_down 144.54 ps, n_down/n_up 1.202 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.60 ps up, 128.92 ps down, T* -9.28 ps, 19 knots, tail slopes of s 0.0108 and 0.0082 per ps | 6.0e-88 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.78 ps, tau_up 119.25 ps, tau_down 137.51 ps, Vth 0.390 | 8.6e-64 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 9.14 ps, tau_up 64.75 ps, tau_down 149.27 ps, n_down/n_up 1.256 | 5.3e-62 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.56 ps up, 133.68 ps down, T* -8.82 ps, 19 knots, tail slopes of s 0.0001 and 0.0079 per ps | 3.3e-80 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.35 ps, tau_up 65.30 ps, tau_down 403.55 ps, Vth 0.820 | 1.7e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.61 ps, tau_up 131.04 ps, tau_down 86.22 ps, n_down/n_up 0.513 | 1.5e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | steady 147.35 ps up, 123.61 ps down, T* -44.22 ps, 19 knots, tail slopes of s 0.0048 and 0.0129 per ps | 6.8e-88 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.59 ps, tau_up 159.03 ps, tau_down 146.45 ps, Vth 0.540 | 3.0e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.99 ps, tau_up 140.04 ps, tau_down 100.73 ps, n_down/n_up 0.919 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | steady 130.71 ps up, 98.70 ps down, T* -8.96 ps, 19 knots, tail slopes of s 0.0060 and 0.0069 per ps | 3.9e-81 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 38.93 ps, tau_up 80.83 ps, tau_down 290.87 ps, Vth 0.759 | 9.0e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 39.22 ps, tau_up 136.01 ps, tau_down 86.37 ps, n_down/n_up 0.576 | 1.4e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | steady 147.25 ps up, 115.09 ps down, T* -36.85 ps, 19 knots, tail slopes of s 0.0071 and 0.0001 per ps | 4.0e-80 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.47 ps, tau_up 141.04 ps, tau_down 147.70 ps, Vth 0.558 | 7.9e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.91 ps, tau_up 131.30 ps, tau_down 95.50 ps, n_down/n_up 0.877 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | steady 122.29 ps up, 93.04 ps down, T* -8.42 ps, 19 knots, tail slopes of s 0.0081 and 0.0001 per ps | 5.7e-84 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a bisection down to 0.04 ps, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay from the operating point less that of the same edge after 1 ns of quiet. The cell's first-edge shift is the worst distance of a pulse's first output edge from the cell's own steady delay over the fitted and unseen widths, and its ratio to the bound, which is what a channel without the pulse shift would miss by.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | the cell's first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 87.10 | 84.37 | 93.86 | 81.84 | 5.15 | 2.500 | +3.76 (0.83) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 109.12 | 111.56 | 126.53 | 109.01 | 5.15 | 0.000 | -4.64 (0.78) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 90.17 | 87.87 | 98.36 | 86.56 | 3.41 | 2.499 | +3.75 (0.78) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 117.14 | 119.58 | 135.19 | 116.95 | 3.41 | 1.404 | -2.37 (0.37) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 44.65 | 43.10 | 48.34 | 43.20 | 1.02 | -0.001 | -3.93 (1.63) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 75.68 | 76.87 | 85.06 | 75.25 | 1.02 | 0.001 | -3.44 (0.86) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 44.64 | 43.74 | 49.27 | 41.85 | 2.61 | -0.002 | -3.92 (1.62) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 100.56 | 105.59 | 117.30 | 100.38 | 2.61 | -0.005 | -4.64 (0.87) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 44.94 | 44.17 | 49.19 | 42.15 | 2.72 | -0.001 | -3.94 (1.62) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 111.09 | 117.40 | 132.42 | 111.02 | 2.72 | 0.043 | -4.81 (0.82) |
| sg13g2_buf_8 A->X | high | fall | 48.62 | 41.52 | 45.93 | 48.20 | 0.86 | 0.005 | +8.83 (2.99) |
| sg13g2_buf_8 A->X | low | rise | 51.61 | 43.62 | 47.43 | 50.32 | 0.86 | 0.003 | +9.61 (3.14) |
| sg13g2_inv_2 A->Y | high | rise | 35.32 | 29.93 | 32.85 | 34.94 | 0.61 | 0.000 | +4.98 (2.49) |
| sg13g2_inv_2 A->Y | low | fall | 36.71 | 30.65 | 32.75 | 35.72 | 0.61 | -0.007 | +5.30 (2.65) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 83.43 | 80.82 | 92.95 | 83.31 | 7.80 | 3.152 | +14.29 (2.45) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 118.91 | 106.26 | 116.12 | 110.99 | 7.80 | 0.000 | +9.42 (1.31) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 81.39 | 77.72 | 90.86 | 81.24 | 8.15 | 0.001 | +19.10 (3.31) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 116.68 | 106.81 | 115.40 | 108.38 | 8.15 | 1.724 | +7.26 (1.02) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 83.26 | 80.83 | 92.95 | 83.14 | 7.59 | 3.157 | +14.80 (2.55) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 118.70 | 106.48 | 116.42 | 111.00 | 7.59 | -0.008 | +10.05 (1.40) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 81.67 | 77.58 | 90.64 | 81.37 | 7.88 | -0.001 | +18.64 (3.23) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 116.68 | 106.64 | 115.20 | 108.50 | 7.88 | 1.720 | +7.59 (1.06) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 86.47 | 82.31 | 95.53 | 86.22 | 7.61 | 1.774 | +21.29 (3.47) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 120.33 | 108.64 | 117.99 | 112.46 | 7.61 | 1.450 | +13.29 (1.78) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 123.58 | 110.16 | 119.50 | 116.52 | 6.72 | 1.959 | +15.29 (1.72) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 90.47 | 83.74 | 96.75 | 90.13 | 6.72 | 2.287 | +23.21 (3.06) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.26 | 118.73 | 134.85 | 111.21 | 5.00 | -0.004 | -5.57 (0.94) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 54.58 | 52.99 | 58.75 | 49.53 | 5.00 | 0.001 | -2.80 (0.98) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 119.70 | 126.25 | 144.54 | 119.65 | 7.26 | -0.001 | -6.00 (0.93) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 59.64 | 56.35 | 62.14 | 52.32 | 7.26 | 2.241 | +6.93 (2.25) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 124.82 | 129.32 | 149.27 | 124.86 | 7.62 | 0.000 | -5.09 (0.76) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.33 | 59.04 | 64.75 | 55.74 | 7.62 | 4.123 | +6.71 (2.08) |
| sg13g2_xor2_1 A->X when !B | high | fall | 103.14 | 112.11 | 131.04 | 103.14 | 20.72 | 1.764 | -5.48 (0.74) |
| sg13g2_xor2_1 A->X when !B | low | rise | 100.11 | 79.89 | 86.22 | 79.39 | 20.72 | 0.274 | +9.62 (1.56) |
| sg13g2_xor2_1 A->X when B | high | rise | 93.62 | 90.20 | 100.73 | 89.74 | 3.72 | 2.862 | +4.84 (0.98) |
| sg13g2_xor2_1 A->X when B | low | fall | 121.92 | 123.54 | 140.04 | 121.75 | 3.72 | 1.474 | -1.96 (0.30) |
| sg13g2_xor2_1 B->X when !A | high | fall | 110.40 | 115.16 | 136.01 | 110.40 | 14.10 | 0.009 | +7.16 (0.97) |
| sg13g2_xor2_1 B->X when !A | low | rise | 92.34 | 80.05 | 86.37 | 78.24 | 14.10 | 3.982 | +6.90 (1.20) |
| sg13g2_xor2_1 B->X when A | high | rise | 89.74 | 86.23 | 95.50 | 84.62 | 5.07 | 3.466 | -3.09 (0.66) |
| sg13g2_xor2_1 B->X when A | low | fall | 113.93 | 115.08 | 131.30 | 113.87 | 5.07 | -0.018 | -4.12 (0.67) |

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
