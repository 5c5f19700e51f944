# Involution channels at typ_0p90V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 32 min 43 s, kept on 2026-12-21 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (12.90 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

60 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 5.56, smallest pulse high 2.11, low 2.79, first edge 2.42 (floor 0.24)
- hill/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 5.98, smallest pulse high 0.05, low 1.31, first edge 2.42 (floor 0.24)
- free/typ_0p90V_25C/sg13g2_inv_2/A-Y: unseen points 2.30, smallest pulse high 0.02, low 0.67, first edge 2.42 (floor 0.24)
- exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 5.54, smallest pulse high 1.58, low 0.13, first edge 1.94 (floor 4.34)
- hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 5.47, smallest pulse high 4.67, low 2.11, first edge 1.94 (floor 4.34)
- free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 1.91, smallest pulse high 0.00, low 1.84, first edge 1.94 (floor 4.34)
- exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 6.51, smallest pulse high 1.52, low 0.75, first edge 1.74 (floor 2.59)
- hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 6.89, smallest pulse high 4.67, low 1.36, first edge 1.74 (floor 2.59)
- free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 3.10, smallest pulse high 0.00, low 2.40, first edge 1.74 (floor 2.59)
- exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.83, smallest pulse high 1.29, low 0.98, first edge 1.76 (floor 0.02)
- hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 6.23, smallest pulse high 4.46, low 1.06, first edge 1.76 (floor 0.02)
- free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 2.78, smallest pulse high 0.00, low 2.20, first edge 1.76 (floor 0.02)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 4.63, smallest pulse high 0.25, low 0.94, first edge 0.97 (floor 3.40)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 5.89, smallest pulse high 2.05, low 3.82, first edge 0.97 (floor 3.40)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 1.89, smallest pulse high 0.96, low 0.00, first edge 0.97 (floor 3.40)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 4.95, smallest pulse high 0.04, low 0.89, first edge 0.60 (floor 0.79)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 6.07, smallest pulse high 2.42, low 3.76, first edge 0.60 (floor 0.79)
- free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 2.00, smallest pulse high 0.62, low 0.00, first edge 0.60 (floor 0.79)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 3.25, smallest pulse high 0.38, low 0.19, first edge 2.85 (floor 0.01)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 4.59, smallest pulse high 2.16, low 2.50, first edge 2.85 (floor 0.01)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 1.82, smallest pulse high 0.11, low 0.07, first edge 2.85 (floor 0.01)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 3.85, smallest pulse high 0.07, low 0.92, first edge 2.86 (floor 0.46)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 5.18, smallest pulse high 2.51, low 3.45, first edge 2.86 (floor 0.46)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 1.74, smallest pulse high 0.66, low 0.00, first edge 2.86 (floor 0.46)
- exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 3.73, smallest pulse high 0.28, low 0.93, first edge 2.85 (floor 0.06)
- hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 5.01, smallest pulse high 2.07, low 3.71, first edge 2.85 (floor 0.06)
- free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 2.44, smallest pulse high 0.76, low 0.00, first edge 2.85 (floor 0.06)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 8.06, smallest pulse high 1.93, low 3.20, first edge 1.79 (floor 9.24)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 8.28, smallest pulse high 5.64, low 1.94, first edge 1.79 (floor 9.24)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B: unseen points 11.30, smallest pulse high 0.36, low 3.33, first edge 1.79 (floor 9.24)
- exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 5.35, smallest pulse high 0.13, low 0.79, first edge 0.84 (floor 0.01)
- hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 6.29, smallest pulse high 2.23, low 3.66, first edge 0.84 (floor 0.01)
- free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B: unseen points 5.11, smallest pulse high 0.46, low 0.17, first edge 0.84 (floor 0.01)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 7.46, smallest pulse high 1.80, low 1.54, first edge 1.51 (floor 8.61)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 7.88, smallest pulse high 5.45, low 0.11, first edge 1.51 (floor 8.61)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A: unseen points 9.98, smallest pulse high 0.68, low 1.84, first edge 1.51 (floor 8.61)
- exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 5.42, smallest pulse high 0.44, low 0.91, first edge 0.85 (floor 2.37)
- hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 6.37, smallest pulse high 1.71, low 3.96, first edge 0.85 (floor 2.37)
- free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A: unseen points 2.78, smallest pulse high 1.06, low 0.00, first edge 0.85 (floor 2.37)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.02, smallest pulse high 0.67, low 1.47, first edge 2.48 (floor 3.17)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 7.25, smallest pulse high 2.66, low 0.04, first edge 2.48 (floor 3.17)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 10.68, smallest pulse high 0.36, low 0.67, first edge 2.48 (floor 3.17)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 6.31, smallest pulse high 0.68, low 1.17, first edge 4.22 (floor 0.54)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 6.56, smallest pulse high 2.17, low 0.66, first edge 4.22 (floor 0.54)
- free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 3.27, smallest pulse high 0.00, low 0.87, first edge 4.22 (floor 0.54)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 6.98, smallest pulse high 0.49, low 1.26, first edge 2.83 (floor 3.15)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 7.24, smallest pulse high 2.77, low 0.30, first edge 2.83 (floor 3.15)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 10.16, smallest pulse high 0.24, low 0.73, first edge 2.83 (floor 3.15)
- exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 6.14, smallest pulse high 1.35, low 1.67, first edge 3.55 (floor 0.03)
- hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 6.43, smallest pulse high 1.60, low 0.15, first edge 3.55 (floor 0.03)
- free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 3.01, smallest pulse high 0.01, low 0.80, first edge 3.55 (floor 0.03)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.14, smallest pulse high 1.25, low 1.65, first edge 4.07 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.45, smallest pulse high 1.56, low 0.01, first edge 4.07 (floor 0.00)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 3.11, smallest pulse high 0.00, low 0.78, first edge 4.07 (floor 0.00)
- exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 4.71, smallest pulse high 2.12, low 1.89, first edge 3.58 (floor 1.16)
- hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 4.97, smallest pulse high 0.55, low 0.67, first edge 3.58 (floor 1.16)
- free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 0.51, smallest pulse high 0.73, low 0.01, first edge 3.58 (floor 1.16)
- exp/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 5.64, smallest pulse high 1.58, low 1.87, first edge 3.49 (floor 0.00)
- hill/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 5.82, smallest pulse high 0.66, low 0.05, first edge 3.49 (floor 0.00)
- free/typ_0p90V_25C/sg13g2_buf_8/A-X: unseen points 0.40, smallest pulse high 0.11, low 0.46, first edge 3.49 (floor 0.00)

## Released

No channel is released.

These channels meet the unseen-point and smallest-pulse bounds and miss only on the first edge, which the cell moves and no single-history channel can: free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1, free/typ_0p90V_25C/sg13g2_buf_8/A-X.

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection).

| arc | floor | instance | unseen ratio | fitted ratio | worst unseen point | smallest pulse ratio high, low |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | 0.24 | exp | 5.56 | 10.23 | fall at T = -1.0 ps, +0.7 ps from T* | 2.11, 2.79 |
| sg13g2_inv_2 A->Y | 0.24 | hill | 5.98 | 10.68 | fall at T = -1.0 ps, +0.7 ps from T* | 0.05, 1.31 |
| sg13g2_inv_2 A->Y | 0.24 | free | 2.30 | 0.95 | fall at T = -1.0 ps, +0.7 ps from T* | 0.02, 0.67 |
| sg13g2_nand3_1 A->Y when B&C | 4.34 | exp | 5.54 | 9.52 | rise at T = -13.4 ps, +6.7 ps from T* | 1.58, 0.13 |
| sg13g2_nand3_1 A->Y when B&C | 4.34 | hill | 5.47 | 9.87 | fall at T = 101.6 ps, +112.9 ps from T* | 4.67, 2.11 |
| sg13g2_nand3_1 A->Y when B&C | 4.34 | free | 1.91 | 5.78 | fall at T = 163.1 ps, +174.4 ps from T* | 0.00, 1.84 |
| sg13g2_nand3_1 B->Y when A&C | 2.59 | exp | 6.51 | 11.95 | fall at T = -8.0 ps, +0.9 ps from T* | 1.52, 0.75 |
| sg13g2_nand3_1 B->Y when A&C | 2.59 | hill | 6.89 | 12.34 | fall at T = -8.0 ps, +0.9 ps from T* | 4.67, 1.36 |
| sg13g2_nand3_1 B->Y when A&C | 2.59 | free | 3.10 | 6.32 | rise at T = 22.2 ps, +43.7 ps from T* | 0.00, 2.40 |
| sg13g2_nand3_1 C->Y when A&B | 0.02 | exp | 5.83 | 10.67 | fall at T = -7.0 ps, +1.0 ps from T* | 1.29, 0.98 |
| sg13g2_nand3_1 C->Y when A&B | 0.02 | hill | 6.23 | 11.10 | fall at T = -7.0 ps, +1.0 ps from T* | 4.46, 1.06 |
| sg13g2_nand3_1 C->Y when A&B | 0.02 | free | 2.78 | 3.98 | rise at T = 24.7 ps, +44.9 ps from T* | 0.00, 2.20 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.40 | exp | 4.63 | 11.60 | rise at T = 118.8 ps, +130.7 ps from T* | 0.25, 0.94 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.40 | hill | 5.89 | 11.88 | rise at T = 195.0 ps, +206.9 ps from T* | 2.05, 3.82 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 3.40 | free | 1.89 | 3.88 | rise at T = 118.8 ps, +130.7 ps from T* | 0.96, 0.00 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.79 | exp | 4.95 | 9.38 | rise at T = 119.3 ps, +133.2 ps from T* | 0.04, 0.89 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.79 | hill | 6.07 | 9.65 | rise at T = 196.9 ps, +210.8 ps from T* | 2.42, 3.76 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.79 | free | 2.00 | 3.61 | rise at T = 196.9 ps, +210.8 ps from T* | 0.62, 0.00 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.01 | exp | 3.25 | 5.04 | rise at T = 82.2 ps, +95.8 ps from T* | 0.38, 0.19 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.01 | hill | 4.59 | 5.47 | rise at T = 87.0 ps, +100.6 ps from T* | 2.16, 2.50 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.01 | free | 1.82 | 1.72 | fall at T = 24.8 ps, +38.4 ps from T* | 0.11, 0.07 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.46 | exp | 3.85 | 7.08 | rise at T = 81.0 ps, +95.2 ps from T* | 0.07, 0.92 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.46 | hill | 5.18 | 7.47 | rise at T = 85.8 ps, +99.9 ps from T* | 2.51, 3.45 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.46 | free | 1.74 | 2.13 | fall at T = 35.0 ps, +51.8 ps from T* | 0.66, 0.00 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.06 | exp | 3.73 | 5.11 | rise at T = 86.5 ps, +100.4 ps from T* | 0.28, 0.93 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.06 | hill | 5.01 | 5.50 | rise at T = 86.5 ps, +100.4 ps from T* | 2.07, 3.71 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.06 | free | 2.44 | 2.52 | fall at T = 19.7 ps, +36.7 ps from T* | 0.76, 0.00 |
| sg13g2_xor2_1 A->X when !B | 9.24 | exp | 8.06 | 19.24 | rise at T = 88.8 ps, +137.1 ps from T* | 1.93, 3.20 |
| sg13g2_xor2_1 A->X when !B | 9.24 | hill | 8.28 | 19.64 | rise at T = 88.8 ps, +137.1 ps from T* | 5.64, 1.94 |
| sg13g2_xor2_1 A->X when !B | 9.24 | free | 11.30 | 9.05 | fall at T = -82.7 ps, +1.9 ps from T* | 0.36, 3.33 |
| sg13g2_xor2_1 A->X when B | 0.01 | exp | 5.35 | 10.63 | rise at T = 129.8 ps, +140.1 ps from T* | 0.13, 0.79 |
| sg13g2_xor2_1 A->X when B | 0.01 | hill | 6.29 | 10.90 | rise at T = 129.8 ps, +140.1 ps from T* | 2.23, 3.66 |
| sg13g2_xor2_1 A->X when B | 0.01 | free | 5.11 | 3.49 | fall at T = -14.5 ps, +2.1 ps from T* | 0.46, 0.17 |
| sg13g2_xor2_1 B->X when !A | 8.61 | exp | 7.46 | 17.96 | rise at T = 78.8 ps, +128.2 ps from T* | 1.80, 1.54 |
| sg13g2_xor2_1 B->X when !A | 8.61 | hill | 7.88 | 18.28 | rise at T = 78.8 ps, +128.2 ps from T* | 5.45, 0.11 |
| sg13g2_xor2_1 B->X when !A | 8.61 | free | 9.98 | 8.70 | fall at T = -71.2 ps, +2.1 ps from T* | 0.68, 1.84 |
| sg13g2_xor2_1 B->X when A | 2.37 | exp | 5.42 | 12.42 | rise at T = 128.0 ps, +136.1 ps from T* | 0.44, 0.91 |
| sg13g2_xor2_1 B->X when A | 2.37 | hill | 6.37 | 12.69 | rise at T = 207.5 ps, +215.5 ps from T* | 1.71, 3.96 |
| sg13g2_xor2_1 B->X when A | 2.37 | free | 2.78 | 5.46 | rise at T = -2.9 ps, +5.2 ps from T* | 1.06, 0.00 |
| sg13g2_mux2_1 A0->X when !A1&!S | 3.17 | exp | 7.02 | 16.85 | rise at T = 48.5 ps, +102.0 ps from T* | 0.67, 1.47 |
| sg13g2_mux2_1 A0->X when !A1&!S | 3.17 | hill | 7.25 | 17.23 | rise at T = 48.5 ps, +102.0 ps from T* | 2.66, 0.04 |
| sg13g2_mux2_1 A0->X when !A1&!S | 3.17 | free | 10.68 | 10.54 | fall at T = -62.6 ps, +1.7 ps from T* | 0.36, 0.67 |
| sg13g2_mux2_1 A0->X when A1&!S | 0.54 | exp | 6.31 | 13.69 | fall at T = -35.5 ps, +29.5 ps from T* | 0.68, 1.17 |
| sg13g2_mux2_1 A0->X when A1&!S | 0.54 | hill | 6.56 | 14.02 | rise at T = 45.3 ps, +100.3 ps from T* | 2.17, 0.66 |
| sg13g2_mux2_1 A0->X when A1&!S | 0.54 | free | 3.27 | 2.48 | rise at T = -52.7 ps, +2.3 ps from T* | 0.00, 0.87 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.15 | exp | 6.98 | 16.18 | rise at T = 48.2 ps, +101.8 ps from T* | 0.49, 1.26 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.15 | hill | 7.24 | 16.51 | rise at T = 48.2 ps, +101.8 ps from T* | 2.77, 0.30 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.15 | free | 10.16 | 5.56 | fall at T = -62.5 ps, +1.6 ps from T* | 0.24, 0.73 |
| sg13g2_mux2_1 A1->X when A0&S | 0.03 | exp | 6.14 | 13.74 | rise at T = 45.0 ps, +100.2 ps from T* | 1.35, 1.67 |
| sg13g2_mux2_1 A1->X when A0&S | 0.03 | hill | 6.43 | 14.08 | rise at T = 45.0 ps, +100.2 ps from T* | 1.60, 0.15 |
| sg13g2_mux2_1 A1->X when A0&S | 0.03 | free | 3.01 | 2.03 | rise at T = -53.0 ps, +2.2 ps from T* | 0.01, 0.80 |
| sg13g2_mux2_1 S->X when !A0&A1 | 0.00 | exp | 6.14 | 13.62 | rise at T = 42.9 ps, +101.5 ps from T* | 1.25, 1.65 |
| sg13g2_mux2_1 S->X when !A0&A1 | 0.00 | hill | 6.45 | 13.94 | rise at T = 42.9 ps, +101.5 ps from T* | 1.56, 0.01 |
| sg13g2_mux2_1 S->X when !A0&A1 | 0.00 | free | 3.11 | 1.61 | rise at T = -56.4 ps, +2.3 ps from T* | 0.00, 0.78 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.16 | exp | 4.71 | 11.10 | rise at T = -2.7 ps, +107.4 ps from T* | 2.12, 1.89 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.16 | hill | 4.97 | 11.38 | rise at T = -2.7 ps, +107.4 ps from T* | 0.55, 0.67 |
| sg13g2_mux2_1 S->X when A0&!A1 | 1.16 | free | 0.51 | 1.46 | rise at T = -107.8 ps, +2.3 ps from T* | 0.73, 0.01 |
| sg13g2_buf_8 A->X | 0.00 | exp | 5.64 | 11.81 | fall at T = -4.8 ps, +20.9 ps from T* | 1.58, 1.87 |
| sg13g2_buf_8 A->X | 0.00 | hill | 5.82 | 12.17 | rise at T = 7.6 ps, +31.5 ps from T* | 0.66, 0.05 |
| sg13g2_buf_8 A->X | 0.00 | free | 0.40 | 0.37 | rise at T = 25.2 ps, +49.0 ps from T* | 0.11, 0.46 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 5.64 | 3.25 to 8.06 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 5.98 | 4.59 to 8.28 | the multi-input cell does not fit uniformly worse than the inverter |
| free | 2.30 | 0.51 to 11.30 | the multi-input cell does not fit uniformly worse than the inverter |

Floors per arc: sg13g2_inv_2 A->Y 0.24, sg13g2_nand3_1 A->Y when B&C 4.34, sg13g2_nand3_1 B->Y when A&C 2.59, sg13g2_nand3_1 C->Y when A&B 0.02, sg13g2_a21oi_1 A1->Y when A2&!B1 3.40, sg13g2_a21oi_1 A2->Y when A1&!B1 0.79, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.01, sg13g2_a21oi_1 B1->Y when !A1&A2 0.46, sg13g2_a21oi_1 B1->Y when A1&!A2 0.06, sg13g2_xor2_1 A->X when !B 9.24, sg13g2_xor2_1 A->X when B 0.01, sg13g2_xor2_1 B->X when !A 8.61, sg13g2_xor2_1 B->X when A 2.37, sg13g2_mux2_1 A0->X when !A1&!S 3.17, sg13g2_mux2_1 A0->X when A1&!S 0.54, sg13g2_mux2_1 A1->X when !A0&S 3.15, sg13g2_mux2_1 A1->X when A0&S 0.03, sg13g2_mux2_1 S->X when !A0&A1 0.00, sg13g2_mux2_1 S->X when A0&!A1 1.16, sg13g2_buf_8 A->X 0.00.

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 13.95 ps, tau_up 94.55 ps, tau_down 68.20 ps, Vth 0.441 | 8.4e-63 |
| hill/typ_0p90V_25C/sg13g2_inv_2/A-Y | Tp 14.67 ps, tau_up 59.77 ps, tau_down 62.50 ps, n_down/n_up 1.135 | 2.9e-61 |
| free/typ_0p90V_25C/sg13g2_inv_2/A-Y | steady 65.64 ps up, 66.09 ps down, T* -3.81 ps, 11 knots, tail slopes of s 0.0160 and 0.0133 per ps | 9.7e-92 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 17.25 ps, tau_up 184.33 ps, tau_down 285.96 ps, Vth 0.404 | 6.8e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 17.45 ps, tau_up 106.15 ps, tau_down 296.30 ps, n_down/n_up 1.198 | 1.1e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/A-Y@B&C | steady 107.26 ps up, 260.32 ps down, T* -20.10 ps, 11 knots, tail slopes of s 0.0038 and 0.0039 per ps | 5.8e-80 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.03 ps, tau_up 200.27 ps, tau_down 295.52 ps, Vth 0.397 | 2.0e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 19.30 ps, tau_up 112.43 ps, tau_down 312.87 ps, n_down/n_up 1.222 | 1.8e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/B-Y@A&C | steady 114.20 ps up, 275.22 ps down, T* -21.55 ps, 11 knots, tail slopes of s 0.0125 and 0.0039 per ps | 5.2e-125 |
| exp/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 19.85 ps, tau_up 213.49 ps, tau_down 293.65 ps, Vth 0.389 | 7.6e-63 |
| hill/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 20.15 ps, tau_up 116.58 ps, tau_down 318.29 ps, n_down/n_up 1.242 | 1.6e-61 |
| free/typ_0p90V_25C/sg13g2_nand3_1/C-Y@A&B | steady 118.79 ps up, 280.49 ps down, T* -20.25 ps, 11 knots, tail slopes of s 0.0118 and 0.0031 per ps | 4.0e-123 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.25 ps, tau_up 259.55 ps, tau_down 298.66 ps, Vth 0.552 | 8.9e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 24.61 ps, tau_up 236.87 ps, tau_down 198.31 ps, n_down/n_up 0.896 | 3.9e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 219.42 ps up, 191.73 ps down, T* -20.53 ps, 11 knots, tail slopes of s 0.0048 and 0.0073 per ps | 3.2e-100 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 24.94 ps, tau_up 283.67 ps, tau_down 306.31 ps, Vth 0.545 | 8.6e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 25.27 ps, tau_up 254.31 ps, tau_down 207.76 ps, n_down/n_up 0.909 | 3.9e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 233.68 ps up, 199.23 ps down, T* -19.60 ps, 11 knots, tail slopes of s 0.0043 and 0.0074 per ps | 1.3e-103 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 19.38 ps, tau_up 203.67 ps, tau_down 113.82 ps, Vth 0.497 | 5.7e-63 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 19.75 ps, tau_up 156.10 ps, tau_down 89.82 ps, n_down/n_up 1.024 | 7.4e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 152.31 ps up, 94.63 ps down, T* -14.04 ps, 11 knots, tail slopes of s 0.0089 and 0.0133 per ps | 1.1e-102 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 19.07 ps, tau_up 265.01 ps, tau_down 123.84 ps, Vth 0.523 | 1.3e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 19.33 ps, tau_up 219.70 ps, tau_down 90.74 ps, n_down/n_up 0.978 | 1.3e-60 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 204.18 ps up, 94.82 ps down, T* -16.84 ps, 11 knots, tail slopes of s 0.0056 and 0.0145 per ps | 6.3e-116 |
| exp/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.10 ps, tau_up 248.19 ps, tau_down 146.13 ps, Vth 0.579 | 2.0e-62 |
| hill/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 19.31 ps, tau_up 243.09 ps, tau_down 89.44 ps, n_down/n_up 0.877 | 6.2e-61 |
| free/typ_0p90V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 222.02 ps up, 95.03 ps down, T* -17.02 ps, 11 knots, tail slopes of s 0.0050 and 0.0154 per ps | 2.5e-124 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 87.52 ps, tau_up 121.35 ps, tau_down 927.13 ps, Vth 0.838 | 9.6e-64 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | Tp 87.90 ps, tau_up 257.83 ps, tau_down 176.63 ps, n_down/n_up 0.488 | 6.4e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@!B | steady 285.66 ps up, 243.96 ps down, T* -80.90 ps, 11 knots, tail slopes of s 0.0032 and 0.0060 per ps | 3.4e-94 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 24.10 ps, tau_up 295.14 ps, tau_down 319.11 ps, Vth 0.547 | 1.1e-61 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | Tp 24.46 ps, tau_up 266.14 ps, tau_down 215.21 ps, n_down/n_up 0.906 | 7.0e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/A-X@B | steady 241.58 ps up, 203.88 ps down, T* -14.68 ps, 11 knots, tail slopes of s 0.0040 and 0.0071 per ps | 2.6e-103 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 73.83 ps, tau_up 184.07 ps, tau_down 489.97 ps, Vth 0.709 | 4.1e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | Tp 74.23 ps, tau_up 264.92 ps, tau_down 183.78 ps, n_down/n_up 0.651 | 1.8e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@!A | steady 281.47 ps up, 232.21 ps down, T* -66.19 ps, 11 knots, tail slopes of s 0.0037 and 0.0053 per ps | 1.5e-89 |
| exp/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.24 ps, tau_up 250.88 ps, tau_down 336.63 ps, Vth 0.580 | 2.1e-62 |
| hill/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | Tp 23.62 ps, tau_up 249.74 ps, tau_down 203.24 ps, n_down/n_up 0.840 | 6.2e-61 |
| free/typ_0p90V_25C/sg13g2_xor2_1/B-X@A | steady 226.42 ps up, 195.29 ps down, T* -18.00 ps, 11 knots, tail slopes of s 0.0047 and 0.0070 per ps | 4.5e-100 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 85.41 ps, tau_up 153.02 ps, tau_down 528.64 ps, Vth 0.665 | 5.7e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 86.33 ps, tau_up 196.38 ps, tau_down 232.17 ps, n_down/n_up 0.684 | 2.3e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 237.63 ps up, 286.03 ps down, T* -61.20 ps, 11 knots, tail slopes of s 0.0032 and 0.0012 per ps | 2.6e-79 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 84.90 ps, tau_up 192.41 ps, tau_down 382.09 ps, Vth 0.570 | 1.2e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 85.70 ps, tau_up 186.13 ps, tau_down 235.99 ps, n_down/n_up 0.846 | 1.5e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 232.89 ps up, 283.47 ps down, T* -64.95 ps, 11 knots, tail slopes of s 0.0047 and 0.0046 per ps | 2.2e-86 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 83.68 ps, tau_up 164.38 ps, tau_down 489.30 ps, Vth 0.641 | 1.0e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 84.49 ps, tau_up 196.55 ps, tau_down 235.73 ps, n_down/n_up 0.723 | 1.2e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 236.83 ps up, 285.82 ps down, T* -62.12 ps, 11 knots, tail slopes of s 0.0021 and 0.0030 per ps | 1.3e-76 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 89.34 ps, tau_up 166.24 ps, tau_down 426.69 ps, Vth 0.612 | 2.3e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 90.44 ps, tau_up 182.24 ps, tau_down 226.95 ps, n_down/n_up 0.764 | 2.4e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 233.09 ps up, 283.83 ps down, T* -64.40 ps, 11 knots, tail slopes of s 0.0043 and 0.0045 per ps | 5.1e-85 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 93.60 ps, tau_up 190.14 ps, tau_down 403.80 ps, Vth 0.588 | 2.5e-63 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 94.70 ps, tau_up 193.81 ps, tau_down 233.85 ps, n_down/n_up 0.810 | 9.7e-61 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 247.58 ps up, 292.46 ps down, T* -67.77 ps, 11 knots, tail slopes of s 0.0039 and 0.0047 per ps | 4.5e-88 |
| exp/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 150.34 ps, tau_up 195.81 ps, tau_down 393.22 ps, Vth 0.577 | 7.3e-62 |
| hill/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 151.95 ps, tau_up 192.45 ps, tau_down 234.99 ps, n_down/n_up 0.826 | 1.5e-60 |
| free/typ_0p90V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 305.09 ps up, 351.75 ps down, T* -118.94 ps, 11 knots, tail slopes of s 0.0045 and 0.0051 per ps | 3.1e-90 |
| exp/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 40.41 ps, tau_up 120.32 ps, tau_down 139.90 ps, Vth 0.519 | 1.8e-63 |
| hill/typ_0p90V_25C/sg13g2_buf_8/A-X | Tp 41.05 ps, tau_up 98.84 ps, tau_down 101.42 ps, n_down/n_up 0.955 | 6.2e-61 |
| free/typ_0p90V_25C/sg13g2_buf_8/A-X | steady 121.39 ps up, 125.06 ps down, T* -26.22 ps, 11 knots, tail slopes of s 0.0091 and 0.0108 per ps | 9.0e-93 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns. The first-edge shift is the worst distance of a pulse's first output edge from the steady delay over the pulse trains, and its ratio to the bound. Every channel puts that edge at the steady delay, so the unseen ratio, which judges the second edge against a first edge at the steady delay, does not see it.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | high | rise | 62.35 | 55.79 | 62.50 | 62.29 | 2.07 | 0.005 | -7.99 (2.42) |
| sg13g2_inv_2 A->Y | low | fall | 63.97 | 55.04 | 59.77 | 61.83 | 2.07 | 0.094 | -6.49 (1.98) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 240.24 | 259.21 | 296.30 | 240.22 | 8.82 | 0.023 | -14.95 (1.15) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 96.00 | 95.38 | 106.15 | 87.17 | 8.82 | -0.045 | -10.38 (1.94) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 253.66 | 272.94 | 312.87 | 253.68 | 12.63 | -0.044 | -14.17 (1.03) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 105.26 | 101.33 | 112.43 | 92.65 | 12.63 | 5.666 | -9.93 (1.74) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 260.24 | 277.00 | 318.29 | 260.24 | 12.18 | -0.013 | -12.36 (0.88) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 110.72 | 105.30 | 116.58 | 98.54 | 12.18 | 9.827 | -10.43 (1.76) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 179.87 | 177.66 | 198.31 | 171.20 | 8.67 | 6.470 | -9.17 (0.96) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 198.90 | 208.21 | 236.87 | 198.89 | 8.67 | -0.132 | -10.61 (0.97) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 185.36 | 185.68 | 207.76 | 179.64 | 5.71 | 6.036 | +6.00 (0.60) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 214.09 | 223.64 | 254.31 | 214.08 | 5.71 | 3.423 | -4.61 (0.39) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 81.06 | 79.53 | 89.82 | 80.60 | 0.01 | 0.000 | -13.48 (2.85) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 138.74 | 140.03 | 156.10 | 138.27 | 0.01 | -0.087 | -10.79 (1.42) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 80.63 | 80.35 | 90.74 | 77.98 | 2.61 | 0.113 | -13.55 (2.86) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 187.37 | 195.97 | 219.70 | 187.34 | 2.61 | -0.001 | -12.55 (1.23) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 81.07 | 79.93 | 89.44 | 78.01 | 3.01 | -0.011 | -13.56 (2.85) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 205.04 | 214.53 | 243.09 | 205.00 | 3.01 | 0.003 | -13.08 (1.18) |
| sg13g2_xor2_1 A->X when !B | high | fall | 201.10 | 220.53 | 257.83 | 204.76 | 36.20 | 4.500 | +16.30 (1.14) |
| sg13g2_xor2_1 A->X when !B | low | rise | 195.60 | 164.35 | 176.63 | 163.06 | 36.20 | 0.058 | +21.86 (1.79) |
| sg13g2_xor2_1 A->X when B | high | rise | 193.64 | 192.36 | 215.21 | 189.20 | 6.37 | 6.936 | +8.55 (0.84) |
| sg13g2_xor2_1 A->X when B | low | fall | 224.97 | 233.89 | 266.14 | 226.90 | 6.37 | 3.482 | +8.52 (0.71) |
| sg13g2_xor2_1 B->X when !A | high | fall | 208.22 | 226.98 | 264.92 | 215.27 | 23.86 | 0.076 | +21.31 (1.51) |
| sg13g2_xor2_1 B->X when !A | low | rise | 182.82 | 168.76 | 183.78 | 166.02 | 23.86 | -3.986 | +16.33 (1.41) |
| sg13g2_xor2_1 B->X when A | high | rise | 187.24 | 183.13 | 203.24 | 177.29 | 9.94 | 7.168 | -8.30 (0.85) |
| sg13g2_xor2_1 B->X when A | low | fall | 208.43 | 217.89 | 249.74 | 208.41 | 9.94 | 0.072 | -8.67 (0.77) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 173.32 | 167.47 | 196.38 | 176.43 | 10.87 | 8.852 | +29.52 (2.48) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 232.58 | 215.46 | 232.17 | 224.83 | 10.87 | -0.156 | +34.16 (2.39) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 167.94 | 162.19 | 186.13 | 167.94 | 9.90 | -0.003 | +49.12 (4.22) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 228.43 | 215.07 | 235.99 | 218.53 | 9.90 | 4.928 | +20.02 (1.41) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 172.64 | 168.39 | 196.55 | 174.72 | 10.59 | 8.858 | +33.47 (2.83) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 232.21 | 217.61 | 235.73 | 223.70 | 10.59 | -0.170 | +31.68 (2.22) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 168.75 | 157.36 | 182.24 | 168.69 | 9.13 | -0.105 | +41.34 (3.55) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 228.61 | 209.56 | 226.95 | 219.42 | 9.13 | 4.962 | +19.08 (1.34) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 179.82 | 168.57 | 193.81 | 179.81 | 9.07 | 4.550 | +50.43 (4.07) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 233.78 | 214.49 | 233.85 | 224.69 | 9.07 | 3.398 | +36.56 (2.50) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 241.66 | 216.10 | 234.99 | 232.80 | 8.81 | 4.703 | +43.42 (2.47) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 186.20 | 168.56 | 192.45 | 186.15 | 8.81 | 5.536 | +54.56 (3.58) |
| sg13g2_buf_8 A->X | high | fall | 95.68 | 88.10 | 98.84 | 95.17 | 1.84 | -0.033 | +19.57 (3.22) |
| sg13g2_buf_8 A->X | low | rise | 101.18 | 91.70 | 101.42 | 98.83 | 1.84 | 0.012 | +21.85 (3.49) |
