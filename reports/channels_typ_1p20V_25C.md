# Involution channels at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C --jobs 6, six workers pinned to six cores of this project's 8-core machine, 34 min, kept on 2026-12-21 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

60 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 3.57, smallest pulse high 2.79, low 3.11, first edge 2.41 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.08, smallest pulse high 1.36, low 2.07, first edge 2.41 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 0.34, smallest pulse high 0.14, low 0.44, first edge 2.41 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.76, smallest pulse high 1.33, low 0.62, first edge 0.89 (floor 1.78)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 5.04, smallest pulse high 4.22, low 1.48, first edge 0.89 (floor 1.78)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 0.49, smallest pulse high 0.00, low 1.83, first edge 0.89 (floor 1.78)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.64, smallest pulse high 1.32, low 1.22, first edge 1.80 (floor 1.71)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.25, smallest pulse high 4.31, low 0.74, first edge 1.80 (floor 1.71)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 1.17, smallest pulse high 0.00, low 2.43, first edge 1.80 (floor 1.71)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.58, smallest pulse high 1.19, low 1.44, first edge 1.87 (floor 1.80)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.40, smallest pulse high 4.28, low 0.43, first edge 1.87 (floor 1.80)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 1.23, smallest pulse high 0.00, low 2.44, first edge 1.87 (floor 1.80)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 4.24, smallest pulse high 0.73, low 0.75, first edge 0.74 (floor 1.26)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 5.49, smallest pulse high 1.48, low 3.45, first edge 0.74 (floor 1.26)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 1.48, smallest pulse high 1.25, low 0.00, first edge 0.74 (floor 1.26)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 4.30, smallest pulse high 0.34, low 0.68, first edge 0.71 (floor 0.50)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 5.52, smallest pulse high 1.99, low 3.33, first edge 0.71 (floor 0.50)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 1.47, smallest pulse high 0.75, low 0.00, first edge 0.71 (floor 0.50)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 3.61, smallest pulse high 0.75, low 0.26, first edge 1.53 (floor 0.02)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 4.97, smallest pulse high 1.57, low 2.43, first edge 1.53 (floor 0.02)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 1.14, smallest pulse high 0.42, low 0.01, first edge 1.53 (floor 0.02)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 3.92, smallest pulse high 0.47, low 0.98, first edge 1.53 (floor 0.85)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 5.31, smallest pulse high 1.98, low 3.32, first edge 1.53 (floor 0.85)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 0.52, smallest pulse high 1.17, low 0.00, first edge 1.53 (floor 0.85)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 4.20, smallest pulse high 0.38, low 1.07, first edge 1.53 (floor 0.90)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 5.46, smallest pulse high 1.88, low 3.72, first edge 1.53 (floor 0.90)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 0.39, smallest pulse high 1.15, low 0.02, first edge 1.53 (floor 0.90)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 10.29, smallest pulse high 1.76, low 3.91, first edge 1.60 (floor 8.50)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 10.61, smallest pulse high 5.38, low 2.67, first edge 1.60 (floor 8.50)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 4.73, smallest pulse high 0.01, low 4.18, first edge 1.60 (floor 8.50)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 4.65, smallest pulse high 0.55, low 0.52, first edge 0.86 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 5.68, smallest pulse high 1.72, low 3.20, first edge 0.86 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 1.47, smallest pulse high 0.76, low 0.00, first edge 0.86 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 7.44, smallest pulse high 1.53, low 2.28, first edge 1.20 (floor 5.50)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 7.70, smallest pulse high 4.97, low 0.68, first edge 1.20 (floor 5.50)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 3.65, smallest pulse high 0.02, low 2.98, first edge 1.20 (floor 5.50)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 4.69, smallest pulse high 0.84, low 0.66, first edge 0.95 (floor 2.16)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 5.76, smallest pulse high 1.29, low 3.43, first edge 0.95 (floor 2.16)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 1.99, smallest pulse high 1.18, low 0.01, first edge 0.95 (floor 2.16)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 5.97, smallest pulse high 0.67, low 1.77, first edge 2.35 (floor 2.00)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 6.29, smallest pulse high 2.27, low 0.12, first edge 2.35 (floor 2.00)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 2.31, smallest pulse high 0.01, low 1.30, first edge 2.35 (floor 2.00)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 6.11, smallest pulse high 0.84, low 1.88, first edge 2.98 (floor 2.96)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 6.38, smallest pulse high 2.32, low 0.44, first edge 2.98 (floor 2.96)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 1.87, smallest pulse high 0.01, low 1.43, first edge 2.98 (floor 2.96)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 6.06, smallest pulse high 0.72, low 1.78, first edge 2.16 (floor 3.30)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 6.37, smallest pulse high 2.28, low 0.19, first edge 2.16 (floor 3.30)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 2.13, smallest pulse high 0.01, low 1.25, first edge 2.16 (floor 3.30)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 6.08, smallest pulse high 0.80, low 1.79, first edge 3.16 (floor 2.56)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 6.37, smallest pulse high 2.31, low 0.30, first edge 3.16 (floor 2.56)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 2.33, smallest pulse high 0.01, low 1.39, first edge 3.16 (floor 2.56)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.05, smallest pulse high 0.85, low 1.85, first edge 3.42 (floor 1.64)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.33, smallest pulse high 2.15, low 0.30, first edge 3.42 (floor 1.64)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 2.03, smallest pulse high 0.01, low 1.30, first edge 3.42 (floor 1.64)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 4.63, smallest pulse high 2.25, low 1.64, first edge 2.84 (floor 0.50)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 4.88, smallest pulse high 0.76, low 1.07, first edge 2.84 (floor 0.50)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 1.27, smallest pulse high 1.11, low 0.01, first edge 2.84 (floor 0.50)
- exp/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 4.93, smallest pulse high 3.14, low 3.28, first edge 2.83 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 5.29, smallest pulse high 1.36, low 1.87, first edge 2.83 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_buf_8/A-X: unseen points 0.32, smallest pulse high 0.22, low 0.52, first edge 2.83 (floor 0.00)

## Released

No channel is released.

These channels meet the unseen-point and smallest-pulse bounds and miss only on the first edge, which the cell moves and no single-history channel can: free/typ_1p20V_25C/sg13g2_inv_2/A-Y, free/typ_1p20V_25C/sg13g2_buf_8/A-X.

## Instances side by side

The worst unseen point is given by its edge, its T and its distance above the cell's own cancellation point for that edge (T* = D_min - d1, measured by bisection).

| arc | floor | instance | unseen ratio | fitted ratio | worst unseen point | smallest pulse ratio high, low |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | 0.00 | exp | 3.57 | 5.92 | rise at T = 2.8 ps, +0.4 ps from T* | 2.79, 3.11 |
| sg13g2_inv_2 A->Y | 0.00 | hill | 4.08 | 6.37 | rise at T = 22.2 ps, +19.9 ps from T* | 1.36, 2.07 |
| sg13g2_inv_2 A->Y | 0.00 | free | 0.34 | 0.34 | fall at T = 49.3 ps, +46.4 ps from T* | 0.14, 0.44 |
| sg13g2_nand3_1 A->Y when B&C | 1.78 | exp | 3.76 | 5.74 | fall at T = 59.0 ps, +61.4 ps from T* | 1.33, 0.62 |
| sg13g2_nand3_1 A->Y when B&C | 1.78 | hill | 5.04 | 6.18 | fall at T = 62.1 ps, +64.4 ps from T* | 4.22, 1.48 |
| sg13g2_nand3_1 A->Y when B&C | 1.78 | free | 0.49 | 2.19 | rise at T = 0.6 ps, +8.0 ps from T* | 0.00, 1.83 |
| sg13g2_nand3_1 B->Y when A&C | 1.71 | exp | 4.64 | 7.42 | fall at T = -0.9 ps, +0.6 ps from T* | 1.32, 1.22 |
| sg13g2_nand3_1 B->Y when A&C | 1.71 | hill | 5.25 | 7.86 | fall at T = 69.0 ps, +70.5 ps from T* | 4.31, 0.74 |
| sg13g2_nand3_1 B->Y when A&C | 1.71 | free | 1.17 | 3.44 | fall at T = 65.7 ps, +67.2 ps from T* | 0.00, 2.43 |
| sg13g2_nand3_1 C->Y when A&B | 1.80 | exp | 4.58 | 8.36 | fall at T = -0.2 ps, +0.6 ps from T* | 1.19, 1.44 |
| sg13g2_nand3_1 C->Y when A&B | 1.80 | hill | 5.40 | 8.80 | fall at T = 70.5 ps, +71.2 ps from T* | 4.28, 0.43 |
| sg13g2_nand3_1 C->Y when A&B | 1.80 | free | 1.23 | 3.97 | fall at T = 70.5 ps, +71.2 ps from T* | 0.00, 2.44 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 1.26 | exp | 4.24 | 6.83 | rise at T = 60.8 ps, +64.2 ps from T* | 0.73, 0.75 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 1.26 | hill | 5.49 | 7.21 | rise at T = 98.1 ps, +101.5 ps from T* | 1.48, 3.45 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 1.26 | free | 1.48 | 3.06 | rise at T = 98.1 ps, +101.5 ps from T* | 1.25, 0.00 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.50 | exp | 4.30 | 6.00 | rise at T = 58.6 ps, +64.4 ps from T* | 0.34, 0.68 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.50 | hill | 5.52 | 6.37 | rise at T = 96.2 ps, +102.0 ps from T* | 1.99, 3.33 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.50 | free | 1.47 | 2.21 | rise at T = 96.2 ps, +102.0 ps from T* | 0.75, 0.00 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.02 | exp | 3.61 | 4.98 | rise at T = 50.1 ps, +53.3 ps from T* | 0.75, 0.26 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.02 | hill | 4.97 | 5.47 | rise at T = 50.1 ps, +53.3 ps from T* | 1.57, 2.43 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.02 | free | 1.14 | 1.11 | rise at T = 50.1 ps, +53.3 ps from T* | 0.42, 0.01 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.85 | exp | 3.92 | 5.37 | rise at T = 50.0 ps, +53.3 ps from T* | 0.47, 0.98 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.85 | hill | 5.31 | 5.86 | rise at T = 50.0 ps, +53.3 ps from T* | 1.98, 3.32 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.85 | free | 0.52 | 1.35 | rise at T = 30.3 ps, +33.6 ps from T* | 1.17, 0.00 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.90 | exp | 4.20 | 4.83 | rise at T = 50.2 ps, +53.5 ps from T* | 0.38, 1.07 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.90 | hill | 5.46 | 5.27 | rise at T = 52.9 ps, +56.2 ps from T* | 1.88, 3.72 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.90 | free | 0.39 | 1.26 | rise at T = 50.2 ps, +53.5 ps from T* | 1.15, 0.02 |
| sg13g2_xor2_1 A->X when !B | 8.50 | exp | 10.29 | 16.25 | rise at T = -22.4 ps, +0.9 ps from T* | 1.76, 3.91 |
| sg13g2_xor2_1 A->X when !B | 8.50 | hill | 10.61 | 16.58 | rise at T = -22.4 ps, +0.9 ps from T* | 5.38, 2.67 |
| sg13g2_xor2_1 A->X when !B | 8.50 | free | 4.73 | 10.58 | rise at T = -22.4 ps, +0.9 ps from T* | 0.01, 4.18 |
| sg13g2_xor2_1 A->X when B | 0.00 | exp | 4.65 | 6.82 | rise at T = 62.7 ps, +67.5 ps from T* | 0.55, 0.52 |
| sg13g2_xor2_1 A->X when B | 0.00 | hill | 5.68 | 7.19 | rise at T = 102.0 ps, +106.7 ps from T* | 1.72, 3.20 |
| sg13g2_xor2_1 A->X when B | 0.00 | free | 1.47 | 2.04 | rise at T = 102.0 ps, +106.7 ps from T* | 0.76, 0.00 |
| sg13g2_xor2_1 B->X when !A | 5.50 | exp | 7.44 | 12.56 | rise at T = -21.7 ps, +0.9 ps from T* | 1.53, 2.28 |
| sg13g2_xor2_1 B->X when !A | 5.50 | hill | 7.70 | 12.84 | rise at T = -21.7 ps, +0.9 ps from T* | 4.97, 0.68 |
| sg13g2_xor2_1 B->X when !A | 5.50 | free | 3.65 | 7.32 | fall at T = -35.4 ps, +1.1 ps from T* | 0.02, 2.98 |
| sg13g2_xor2_1 B->X when A | 2.16 | exp | 4.69 | 8.58 | rise at T = 63.7 ps, +66.3 ps from T* | 0.84, 0.66 |
| sg13g2_xor2_1 B->X when A | 2.16 | hill | 5.76 | 8.95 | rise at T = 102.3 ps, +104.9 ps from T* | 1.29, 3.43 |
| sg13g2_xor2_1 B->X when A | 2.16 | free | 1.99 | 2.86 | rise at T = 102.3 ps, +104.9 ps from T* | 1.18, 0.01 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.00 | exp | 5.97 | 11.78 | rise at T = 25.3 ps, +50.7 ps from T* | 0.67, 1.77 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.00 | hill | 6.29 | 12.03 | rise at T = 27.9 ps, +53.2 ps from T* | 2.27, 0.12 |
| sg13g2_mux2_1 A0->X when !A1&!S | 2.00 | free | 2.31 | 3.35 | rise at T = -24.3 ps, +1.1 ps from T* | 0.01, 1.30 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.96 | exp | 6.11 | 12.51 | rise at T = 25.4 ps, +51.2 ps from T* | 0.84, 1.88 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.96 | hill | 6.38 | 12.77 | rise at T = 28.0 ps, +53.7 ps from T* | 2.32, 0.44 |
| sg13g2_mux2_1 A0->X when A1&!S | 2.96 | free | 1.87 | 3.35 | rise at T = -24.7 ps, +1.1 ps from T* | 0.01, 1.43 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.30 | exp | 6.06 | 13.05 | rise at T = 25.1 ps, +50.6 ps from T* | 0.72, 1.78 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.30 | hill | 6.37 | 13.31 | rise at T = 27.6 ps, +53.1 ps from T* | 2.28, 0.19 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.30 | free | 2.13 | 6.55 | rise at T = -22.4 ps, +3.1 ps from T* | 0.01, 1.25 |
| sg13g2_mux2_1 A1->X when A0&S | 2.56 | exp | 6.08 | 12.07 | rise at T = 25.3 ps, +51.2 ps from T* | 0.80, 1.79 |
| sg13g2_mux2_1 A1->X when A0&S | 2.56 | hill | 6.37 | 12.32 | rise at T = 27.9 ps, +53.7 ps from T* | 2.31, 0.30 |
| sg13g2_mux2_1 A1->X when A0&S | 2.56 | free | 2.33 | 3.32 | rise at T = -24.8 ps, +1.1 ps from T* | 0.01, 1.39 |
| sg13g2_mux2_1 S->X when !A0&A1 | 1.64 | exp | 6.05 | 12.01 | rise at T = 22.8 ps, +51.5 ps from T* | 0.85, 1.85 |
| sg13g2_mux2_1 S->X when !A0&A1 | 1.64 | hill | 6.33 | 12.28 | rise at T = 22.8 ps, +51.5 ps from T* | 2.15, 0.30 |
| sg13g2_mux2_1 S->X when !A0&A1 | 1.64 | free | 2.03 | 3.48 | rise at T = -27.5 ps, +1.1 ps from T* | 0.01, 1.30 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.50 | exp | 4.63 | 9.01 | rise at T = -0.3 ps, +54.2 ps from T* | 2.25, 1.64 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.50 | hill | 4.88 | 9.26 | rise at T = -0.3 ps, +54.2 ps from T* | 0.76, 1.07 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.50 | free | 1.27 | 2.15 | rise at T = -53.3 ps, +1.2 ps from T* | 1.11, 0.01 |
| sg13g2_buf_8 A->X | 0.00 | exp | 4.93 | 8.23 | rise at T = -8.9 ps, +0.6 ps from T* | 3.14, 3.28 |
| sg13g2_buf_8 A->X | 0.00 | hill | 5.29 | 8.61 | rise at T = -8.9 ps, +0.6 ps from T* | 1.36, 1.87 |
| sg13g2_buf_8 A->X | 0.00 | free | 0.32 | 0.31 | fall at T = 31.6 ps, +41.8 ps from T* | 0.22, 0.52 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 4.93 | 3.61 to 10.29 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 5.29 | 4.88 to 10.61 | the multi-input cell does not fit uniformly worse than the inverter |
| free | 0.34 | 0.39 to 4.73 | the multi-input cell fits worse than the inverter |

Floors per arc: sg13g2_inv_2 A->Y 0.00, sg13g2_nand3_1 A->Y when B&C 1.78, sg13g2_nand3_1 B->Y when A&C 1.71, sg13g2_nand3_1 C->Y when A&B 1.80, sg13g2_a21oi_1 A1->Y when A2&!B1 1.26, sg13g2_a21oi_1 A2->Y when A1&!B1 0.50, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.02, sg13g2_a21oi_1 B1->Y when !A1&A2 0.85, sg13g2_a21oi_1 B1->Y when A1&!A2 0.90, sg13g2_xor2_1 A->X when !B 8.50, sg13g2_xor2_1 A->X when B 0.00, sg13g2_xor2_1 B->X when !A 5.50, sg13g2_xor2_1 B->X when A 2.16, sg13g2_mux2_1 A0->X when !A1&!S 2.00, sg13g2_mux2_1 A0->X when A1&!S 2.96, sg13g2_mux2_1 A1->X when !A0&S 3.30, sg13g2_mux2_1 A1->X when A0&S 2.56, sg13g2_mux2_1 S->X when !A0&A1 1.64, sg13g2_mux2_1 S->X when A0&!A1 0.50, sg13g2_buf_8 A->X 0.00.

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.91 ps, tau_up 49.94 ps, tau_down 38.14 ps, Vth 0.458 | 4.1e-63 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.63 ps, tau_up 32.65 ps, tau_down 32.68 ps, n_down/n_up 1.101 | 2.2e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.88 ps up, 33.08 ps down, T* +2.03 ps, 11 knots, tail slopes of s 0.0225 and 0.0241 per ps | 2.0e-86 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 6.90 ps, tau_up 97.63 ps, tau_down 137.48 ps, Vth 0.421 | 1.3e-62 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.21 ps, tau_up 59.10 ps, tau_down 135.16 ps, n_down/n_up 1.155 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.38 ps up, 118.96 ps down, T* -7.36 ps, 11 knots, tail slopes of s 0.0172 and 0.0073 per ps | 1.4e-102 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.30 ps, tau_up 108.40 ps, tau_down 139.80 ps, Vth 0.406 | 1.8e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.65 ps, tau_up 62.41 ps, tau_down 143.60 ps, n_down/n_up 1.196 | 6.2e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.67 ps up, 126.96 ps down, T* -8.82 ps, 11 knots, tail slopes of s 0.0229 and 0.0080 per ps | 7.0e-120 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.66 ps, tau_up 119.79 ps, tau_down 136.88 ps, Vth 0.390 | 1.1e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 9.02 ps, tau_up 65.28 ps, tau_down 147.49 ps, n_down/n_up 1.239 | 3.9e-62 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.64 ps up, 130.07 ps down, T* -8.56 ps, 11 knots, tail slopes of s 0.0204 and 0.0083 per ps | 6.3e-116 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.14 ps, tau_up 142.02 ps, tau_down 138.80 ps, Vth 0.544 | 6.3e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.57 ps, tau_up 125.90 ps, tau_down 94.27 ps, n_down/n_up 0.915 | 3.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 116.28 ps up, 91.19 ps down, T* -8.90 ps, 11 knots, tail slopes of s 0.0093 and 0.0148 per ps | 1.0e-103 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.29 ps, tau_up 157.61 ps, tau_down 138.89 ps, Vth 0.531 | 6.2e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.69 ps, tau_up 134.78 ps, tau_down 98.25 ps, n_down/n_up 0.940 | 2.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 124.74 ps up, 95.20 ps down, T* -9.22 ps, 11 knots, tail slopes of s 0.0086 and 0.0147 per ps | 6.2e-104 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.20 ps, tau_up 114.01 ps, tau_down 60.87 ps, Vth 0.492 | 4.5e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.62 ps, tau_up 85.38 ps, tau_down 48.44 ps, n_down/n_up 1.033 | 2.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 80.22 ps up, 48.12 ps down, T* -4.15 ps, 11 knots, tail slopes of s 0.0137 and 0.0268 per ps | 5.7e-108 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 6.89 ps, tau_up 153.33 ps, tau_down 63.04 ps, Vth 0.499 | 8.6e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.23 ps, tau_up 117.65 ps, tau_down 49.38 ps, n_down/n_up 1.024 | 5.8e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 106.86 ps up, 48.28 ps down, T* -5.97 ps, 11 knots, tail slopes of s 0.0084 and 0.0266 per ps | 3.7e-116 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.47 ps, tau_up 143.53 ps, tau_down 76.28 ps, Vth 0.559 | 1.2e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.72 ps, tau_up 132.42 ps, tau_down 49.43 ps, n_down/n_up 0.913 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 117.44 ps up, 48.49 ps down, T* -5.92 ps, 11 knots, tail slopes of s 0.0084 and 0.0190 per ps | 3.9e-104 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.48 ps, tau_up 63.45 ps, tau_down 424.10 ps, Vth 0.829 | 7.8e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.75 ps, tau_up 130.77 ps, tau_down 85.63 ps, n_down/n_up 0.501 | 3.8e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | steady 147.04 ps up, 122.10 ps down, T* -43.96 ps, 11 knots, tail slopes of s 0.0078 and 0.0017 per ps | 1.4e-83 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.54 ps, tau_up 158.54 ps, tau_down 146.24 ps, Vth 0.540 | 1.9e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.95 ps, tau_up 139.29 ps, tau_down 100.53 ps, n_down/n_up 0.922 | 3.1e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | steady 128.37 ps up, 97.35 ps down, T* -8.27 ps, 11 knots, tail slopes of s 0.0077 and 0.0149 per ps | 4.3e-107 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 37.39 ps, tau_up 97.34 ps, tau_down 227.53 ps, Vth 0.698 | 1.4e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 37.71 ps, tau_up 135.06 ps, tau_down 89.34 ps, n_down/n_up 0.670 | 1.8e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | steady 144.65 ps up, 115.06 ps down, T* -36.37 ps, 11 knots, tail slopes of s 0.0053 and 0.0037 per ps | 5.3e-75 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.20 ps, tau_up 140.39 ps, tau_down 149.05 ps, Vth 0.559 | 3.6e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.63 ps, tau_up 130.50 ps, tau_down 96.22 ps, n_down/n_up 0.884 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | steady 119.38 ps up, 93.01 ps down, T* -7.94 ps, 11 knots, tail slopes of s 0.0052 and 0.0050 per ps | 1.2e-74 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.48 ps, tau_up 88.00 ps, tau_down 207.58 ps, Vth 0.601 | 4.2e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.96 ps, tau_up 93.13 ps, tau_down 115.25 ps, n_down/n_up 0.793 | 7.4e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 116.50 ps up, 141.27 ps down, T* -32.88 ps, 11 knots, tail slopes of s 0.0098 and 0.0097 per ps | 3.4e-88 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.90 ps, tau_up 75.49 ps, tau_down 234.33 ps, Vth 0.637 | 3.6e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 44.41 ps, tau_up 89.04 ps, tau_down 114.16 ps, n_down/n_up 0.727 | 2.0e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 113.85 ps up, 142.50 ps down, T* -34.10 ps, 11 knots, tail slopes of s 0.0102 and 0.0107 per ps | 3.0e-90 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.56 ps, tau_up 84.67 ps, tau_down 215.79 ps, Vth 0.614 | 4.3e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 43.06 ps, tau_up 93.04 ps, tau_down 114.59 ps, n_down/n_up 0.770 | 7.4e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 116.24 ps up, 141.18 ps down, T* -32.74 ps, 11 knots, tail slopes of s 0.0098 and 0.0100 per ps | 1.3e-88 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.64 ps, tau_up 78.28 ps, tau_down 226.35 ps, Vth 0.625 | 1.2e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 44.13 ps, tau_up 89.28 ps, tau_down 114.99 ps, n_down/n_up 0.746 | 9.7e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 113.97 ps up, 142.59 ps down, T* -33.97 ps, 11 knots, tail slopes of s 0.0108 and 0.0102 per ps | 2.2e-90 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.89 ps, tau_up 85.91 ps, tau_down 220.72 ps, Vth 0.613 | 1.3e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 47.41 ps, tau_up 94.38 ps, tau_down 117.23 ps, n_down/n_up 0.769 | 1.3e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 121.54 ps up, 147.62 ps down, T* -36.36 ps, 11 knots, tail slopes of s 0.0098 and 0.0097 per ps | 1.1e-88 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 74.96 ps, tau_up 89.85 ps, tau_down 209.42 ps, Vth 0.597 | 1.2e-62 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 75.74 ps, tau_up 93.70 ps, tau_down 117.04 ps, n_down/n_up 0.792 | 5.4e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 150.11 ps up, 176.15 ps down, T* -61.23 ps, 11 knots, tail slopes of s 0.0099 and 0.0100 per ps | 5.1e-90 |
| exp/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 20.77 ps, tau_up 55.17 ps, tau_down 67.25 ps, Vth 0.526 | 5.7e-63 |
| hill/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 21.50 ps, tau_up 45.49 ps, tau_down 46.90 ps, n_down/n_up 0.938 | 3.1e-61 |
| free/typ_1p20V_25C/sg13g2_buf_8/A-X | steady 59.05 ps up, 61.17 ps down, T* -10.77 ps, 11 knots, tail slopes of s 0.0163 and 0.0207 per ps | 1.0e-92 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns. The first-edge shift is the worst distance of a pulse's first output edge from the steady delay over the pulse trains, and its ratio to the bound. Every channel puts that edge at the steady delay, so the unseen ratio, which judges the second edge against a first edge at the steady delay, does not see it.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | high | rise | 35.39 | 29.81 | 32.68 | 35.11 | 0.59 | 0.010 | +4.72 (2.36) |
| sg13g2_inv_2 A->Y | low | fall | 36.79 | 30.56 | 32.65 | 35.91 | 0.59 | -0.001 | +4.81 (2.41) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.59 | 118.99 | 135.16 | 111.59 | 5.02 | -0.126 | -5.16 (0.87) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 55.04 | 53.32 | 59.10 | 50.01 | 5.02 | 0.000 | -2.54 (0.89) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 118.15 | 125.95 | 143.60 | 118.14 | 7.31 | -0.049 | -5.58 (0.88) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 60.17 | 56.50 | 62.41 | 52.85 | 7.31 | 1.818 | +5.56 (1.80) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 121.50 | 128.74 | 147.49 | 121.51 | 7.81 | 0.024 | -4.89 (0.75) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.89 | 59.29 | 65.28 | 56.09 | 7.81 | 3.244 | +6.03 (1.87) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 87.77 | 84.58 | 94.27 | 82.29 | 5.47 | 2.291 | +3.18 (0.70) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 107.40 | 111.44 | 125.90 | 107.38 | 5.47 | 0.043 | -4.31 (0.74) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 89.35 | 87.81 | 98.25 | 85.99 | 3.35 | 2.309 | +3.38 (0.71) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 115.54 | 119.47 | 134.78 | 115.52 | 3.35 | 1.159 | -2.19 (0.35) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 44.93 | 43.23 | 48.44 | 43.97 | 0.91 | 0.049 | -3.69 (1.53) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 76.12 | 77.11 | 85.38 | 76.08 | 0.91 | 0.055 | -3.21 (0.80) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 44.93 | 43.88 | 49.38 | 42.31 | 2.62 | 0.148 | -3.69 (1.53) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 100.89 | 105.83 | 117.65 | 100.89 | 2.62 | -0.014 | -4.42 (0.83) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 45.18 | 44.33 | 49.43 | 42.58 | 2.49 | -0.183 | -3.71 (1.53) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 111.65 | 117.60 | 132.42 | 111.53 | 2.49 | 0.051 | -4.59 (0.78) |
| sg13g2_xor2_1 A->X when !B | high | fall | 103.04 | 112.10 | 130.77 | 103.08 | 20.70 | 1.606 | -5.25 (0.71) |
| sg13g2_xor2_1 A->X when !B | low | rise | 98.80 | 79.47 | 85.63 | 78.14 | 20.70 | 0.414 | +9.78 (1.60) |
| sg13g2_xor2_1 A->X when B | high | rise | 92.59 | 90.03 | 100.53 | 89.08 | 3.51 | 2.626 | +4.18 (0.86) |
| sg13g2_xor2_1 A->X when B | low | fall | 120.10 | 123.22 | 139.29 | 120.10 | 3.51 | 1.258 | -1.69 (0.26) |
| sg13g2_xor2_1 B->X when !A | high | fall | 108.17 | 116.42 | 135.06 | 108.27 | 13.90 | -0.018 | +8.62 (1.19) |
| sg13g2_xor2_1 B->X when !A | low | rise | 92.48 | 81.94 | 89.34 | 78.68 | 13.90 | -1.288 | +6.93 (1.20) |
| sg13g2_xor2_1 B->X when A | high | rise | 90.39 | 86.61 | 96.22 | 85.06 | 5.40 | 2.470 | +4.40 (0.95) |
| sg13g2_xor2_1 B->X when A | low | fall | 111.37 | 115.03 | 130.50 | 111.44 | 5.40 | -0.065 | -3.87 (0.65) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 83.64 | 80.86 | 93.13 | 83.62 | 7.51 | 2.818 | +13.69 (2.35) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 115.92 | 105.69 | 115.25 | 108.39 | 7.51 | -0.020 | +9.50 (1.34) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 79.80 | 76.46 | 89.04 | 79.74 | 8.28 | 0.063 | +16.98 (2.98) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 116.73 | 105.75 | 114.16 | 108.39 | 8.28 | 1.491 | +7.04 (0.99) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 83.52 | 80.52 | 93.04 | 83.50 | 7.21 | 2.827 | +12.57 (2.16) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 115.67 | 105.38 | 114.59 | 108.44 | 7.21 | 0.000 | +11.24 (1.59) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 80.05 | 76.85 | 89.28 | 80.00 | 8.05 | 0.017 | +18.01 (3.16) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 116.72 | 106.26 | 114.99 | 108.62 | 8.05 | 1.450 | +6.61 (0.93) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 85.21 | 81.58 | 94.38 | 85.18 | 7.71 | 1.654 | +20.76 (3.42) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 119.00 | 107.99 | 117.23 | 111.26 | 7.71 | 1.154 | +12.65 (1.71) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 121.68 | 108.02 | 117.04 | 114.92 | 6.72 | 1.649 | +13.39 (1.52) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 88.93 | 81.66 | 93.70 | 88.88 | 6.72 | 2.025 | +21.31 (2.84) |
| sg13g2_buf_8 A->X | high | fall | 48.81 | 41.15 | 45.49 | 48.27 | 0.81 | 0.038 | +7.39 (2.50) |
| sg13g2_buf_8 A->X | low | rise | 51.74 | 43.24 | 46.90 | 50.39 | 0.81 | -0.036 | +8.66 (2.83) |
