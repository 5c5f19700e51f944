# Involution channels at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 32 min 43 s, kept on 2026-12-21 on x86_64, 8 cores.

Each arc state is fitted at one characteristic point: the related input is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%), the side inputs are held at their levels by ideal sources, and the output is loaded with two sg13g2_inv_2 inputs (13.39 fF). Every instance (exp, hill, free) is fitted to the same samples. A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss. The floor is the least worst ratio that any involution channel can reach on all of the arc's samples, fitted and unseen, so an arc whose floor is above 1 misses with every instance.

## Misses

60 of 60 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 3.57, smallest pulse high 2.79, low 3.11, first edge 2.41 (floor 0.00)
- hill/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 4.08, smallest pulse high 1.36, low 2.07, first edge 2.41 (floor 0.00)
- free/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 0.34, smallest pulse high 0.14, low 0.44, first edge 2.41 (floor 0.00)
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.76, smallest pulse high 1.30, low 0.63, first edge 0.89 (floor 1.71)
- hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 5.04, smallest pulse high 4.20, low 1.47, first edge 0.89 (floor 1.71)
- free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 1.08, smallest pulse high 0.00, low 1.79, first edge 0.89 (floor 1.71)
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 4.64, smallest pulse high 1.33, low 1.21, first edge 1.90 (floor 2.04)
- hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.25, smallest pulse high 4.31, low 0.76, first edge 1.90 (floor 2.04)
- free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 1.11, smallest pulse high 0.00, low 2.44, first edge 1.90 (floor 2.04)
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 4.59, smallest pulse high 1.19, low 1.44, first edge 1.87 (floor 1.82)
- hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.41, smallest pulse high 4.27, low 0.43, first edge 1.87 (floor 1.82)
- free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 1.24, smallest pulse high 0.00, low 2.45, first edge 1.87 (floor 1.82)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 4.32, smallest pulse high 0.72, low 0.76, first edge 0.76 (floor 1.43)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 5.49, smallest pulse high 1.49, low 3.45, first edge 0.76 (floor 1.43)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1: unseen points 1.51, smallest pulse high 1.25, low 0.00, first edge 0.76 (floor 1.43)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 4.30, smallest pulse high 0.34, low 0.69, first edge 0.70 (floor 0.40)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 5.51, smallest pulse high 2.00, low 3.34, first edge 0.70 (floor 0.40)
- free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1: unseen points 1.46, smallest pulse high 0.75, low 0.00, first edge 0.70 (floor 0.40)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 3.61, smallest pulse high 0.76, low 0.26, first edge 1.53 (floor 0.03)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 4.97, smallest pulse high 1.57, low 2.43, first edge 1.53 (floor 0.03)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2: unseen points 1.12, smallest pulse high 0.42, low 0.01, first edge 1.53 (floor 0.03)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 3.92, smallest pulse high 0.47, low 0.98, first edge 1.53 (floor 0.86)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 5.30, smallest pulse high 1.98, low 3.32, first edge 1.53 (floor 0.86)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2: unseen points 0.49, smallest pulse high 1.17, low 0.00, first edge 1.53 (floor 0.86)
- exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 4.20, smallest pulse high 0.38, low 1.07, first edge 1.53 (floor 0.91)
- hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 5.46, smallest pulse high 1.88, low 3.72, first edge 1.53 (floor 0.91)
- free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2: unseen points 0.37, smallest pulse high 1.15, low 0.02, first edge 1.53 (floor 0.91)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 10.28, smallest pulse high 1.76, low 3.91, first edge 1.61 (floor 8.52)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 10.61, smallest pulse high 5.39, low 2.66, first edge 1.61 (floor 8.52)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B: unseen points 4.72, smallest pulse high 0.01, low 4.18, first edge 1.61 (floor 8.52)
- exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 4.64, smallest pulse high 0.55, low 0.52, first edge 0.86 (floor 0.04)
- hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 5.66, smallest pulse high 1.72, low 3.20, first edge 0.86 (floor 0.04)
- free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B: unseen points 1.46, smallest pulse high 0.76, low 0.00, first edge 0.86 (floor 0.04)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 7.43, smallest pulse high 1.53, low 2.28, first edge 1.21 (floor 5.51)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 7.70, smallest pulse high 4.97, low 0.68, first edge 1.21 (floor 5.51)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A: unseen points 10.65, smallest pulse high 0.67, low 2.22, first edge 1.21 (floor 5.51)
- exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 4.69, smallest pulse high 0.84, low 0.66, first edge 0.95 (floor 2.18)
- hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 5.77, smallest pulse high 1.29, low 3.44, first edge 0.95 (floor 2.18)
- free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A: unseen points 1.95, smallest pulse high 1.18, low 0.02, first edge 0.95 (floor 2.18)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 5.96, smallest pulse high 0.70, low 1.79, first edge 2.30 (floor 1.99)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 6.28, smallest pulse high 2.24, low 0.16, first edge 2.30 (floor 1.99)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S: unseen points 2.26, smallest pulse high 0.01, low 1.30, first edge 2.30 (floor 1.99)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 6.15, smallest pulse high 0.79, low 1.84, first edge 3.02 (floor 3.43)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 6.43, smallest pulse high 2.39, low 0.39, first edge 3.02 (floor 3.43)
- free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S: unseen points 1.38, smallest pulse high 0.00, low 1.41, first edge 3.02 (floor 3.43)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 6.05, smallest pulse high 0.71, low 1.77, first edge 2.14 (floor 3.20)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 6.36, smallest pulse high 2.28, low 0.18, first edge 2.14 (floor 3.20)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S: unseen points 1.93, smallest pulse high 0.00, low 1.25, first edge 2.14 (floor 3.20)
- exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 6.08, smallest pulse high 0.79, low 1.79, first edge 3.16 (floor 2.60)
- hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 6.37, smallest pulse high 2.31, low 0.29, first edge 3.16 (floor 2.60)
- free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S: unseen points 2.35, smallest pulse high 0.01, low 1.39, first edge 3.16 (floor 2.60)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.05, smallest pulse high 0.85, low 1.85, first edge 3.42 (floor 1.65)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 6.33, smallest pulse high 2.16, low 0.29, first edge 3.42 (floor 1.65)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1: unseen points 2.04, smallest pulse high 0.01, low 1.30, first edge 3.42 (floor 1.65)
- exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 4.63, smallest pulse high 2.24, low 1.63, first edge 2.84 (floor 0.50)
- hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 4.88, smallest pulse high 0.76, low 1.08, first edge 2.84 (floor 0.50)
- free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1: unseen points 1.28, smallest pulse high 1.11, low 0.01, first edge 2.84 (floor 0.50)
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
| sg13g2_nand3_1 A->Y when B&C | 1.71 | exp | 3.76 | 5.73 | fall at T = 59.0 ps, +61.4 ps from T* | 1.30, 0.63 |
| sg13g2_nand3_1 A->Y when B&C | 1.71 | hill | 5.04 | 6.17 | fall at T = 62.1 ps, +64.4 ps from T* | 4.20, 1.47 |
| sg13g2_nand3_1 A->Y when B&C | 1.71 | free | 1.08 | 2.16 | rise at T = 24.4 ps, +31.6 ps from T* | 0.00, 1.79 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | exp | 4.64 | 7.72 | fall at T = -0.9 ps, +0.5 ps from T* | 1.33, 1.21 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | hill | 5.25 | 8.17 | fall at T = 65.7 ps, +67.2 ps from T* | 4.31, 0.76 |
| sg13g2_nand3_1 B->Y when A&C | 2.04 | free | 1.11 | 3.38 | fall at T = 65.7 ps, +67.2 ps from T* | 0.00, 2.44 |
| sg13g2_nand3_1 C->Y when A&B | 1.82 | exp | 4.59 | 8.39 | fall at T = -0.2 ps, +0.6 ps from T* | 1.19, 1.44 |
| sg13g2_nand3_1 C->Y when A&B | 1.82 | hill | 5.41 | 8.83 | fall at T = 70.5 ps, +71.2 ps from T* | 4.27, 0.43 |
| sg13g2_nand3_1 C->Y when A&B | 1.82 | free | 1.24 | 3.94 | fall at T = 70.5 ps, +71.2 ps from T* | 0.00, 2.45 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 1.43 | exp | 4.32 | 6.97 | rise at T = -2.6 ps, +0.8 ps from T* | 0.72, 0.76 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 1.43 | hill | 5.49 | 7.35 | rise at T = 98.1 ps, +101.6 ps from T* | 1.49, 3.45 |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | 1.43 | free | 1.51 | 3.04 | rise at T = 98.1 ps, +101.6 ps from T* | 1.25, 0.00 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.40 | exp | 4.30 | 5.88 | rise at T = 58.6 ps, +64.4 ps from T* | 0.34, 0.69 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.40 | hill | 5.51 | 6.26 | rise at T = 96.2 ps, +102.0 ps from T* | 2.00, 3.34 |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | 0.40 | free | 1.46 | 2.14 | rise at T = 96.2 ps, +102.0 ps from T* | 0.75, 0.00 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.03 | exp | 3.61 | 4.98 | rise at T = 50.1 ps, +53.3 ps from T* | 0.76, 0.26 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.03 | hill | 4.97 | 5.48 | rise at T = 50.1 ps, +53.3 ps from T* | 1.57, 2.43 |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | 0.03 | free | 1.12 | 1.10 | rise at T = 50.1 ps, +53.3 ps from T* | 0.42, 0.01 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.86 | exp | 3.92 | 5.37 | rise at T = 50.0 ps, +53.3 ps from T* | 0.47, 0.98 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.86 | hill | 5.30 | 5.86 | rise at T = 50.0 ps, +53.3 ps from T* | 1.98, 3.32 |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | 0.86 | free | 0.49 | 1.34 | rise at T = 30.3 ps, +33.6 ps from T* | 1.17, 0.00 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.91 | exp | 4.20 | 4.84 | rise at T = 50.2 ps, +53.5 ps from T* | 0.38, 1.07 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.91 | hill | 5.46 | 5.28 | rise at T = 52.9 ps, +56.2 ps from T* | 1.88, 3.72 |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | 0.91 | free | 0.37 | 1.26 | rise at T = 50.2 ps, +53.5 ps from T* | 1.15, 0.02 |
| sg13g2_xor2_1 A->X when !B | 8.52 | exp | 10.28 | 16.27 | rise at T = -22.4 ps, +0.9 ps from T* | 1.76, 3.91 |
| sg13g2_xor2_1 A->X when !B | 8.52 | hill | 10.61 | 16.60 | rise at T = -22.4 ps, +0.9 ps from T* | 5.39, 2.66 |
| sg13g2_xor2_1 A->X when !B | 8.52 | free | 4.72 | 10.59 | rise at T = -22.4 ps, +0.9 ps from T* | 0.01, 4.18 |
| sg13g2_xor2_1 A->X when B | 0.04 | exp | 4.64 | 6.85 | rise at T = 62.8 ps, +67.6 ps from T* | 0.55, 0.52 |
| sg13g2_xor2_1 A->X when B | 0.04 | hill | 5.66 | 7.22 | rise at T = 102.1 ps, +106.8 ps from T* | 1.72, 3.20 |
| sg13g2_xor2_1 A->X when B | 0.04 | free | 1.46 | 2.10 | rise at T = 102.1 ps, +106.8 ps from T* | 0.76, 0.00 |
| sg13g2_xor2_1 B->X when !A | 5.51 | exp | 7.43 | 12.57 | rise at T = -21.7 ps, +0.9 ps from T* | 1.53, 2.28 |
| sg13g2_xor2_1 B->X when !A | 5.51 | hill | 7.70 | 12.85 | rise at T = -21.7 ps, +0.9 ps from T* | 4.97, 0.68 |
| sg13g2_xor2_1 B->X when !A | 5.51 | free | 10.65 | 9.04 | fall at T = -35.4 ps, +1.1 ps from T* | 0.67, 2.22 |
| sg13g2_xor2_1 B->X when A | 2.18 | exp | 4.69 | 8.58 | rise at T = 63.7 ps, +66.3 ps from T* | 0.84, 0.66 |
| sg13g2_xor2_1 B->X when A | 2.18 | hill | 5.77 | 8.96 | rise at T = 102.3 ps, +104.9 ps from T* | 1.29, 3.44 |
| sg13g2_xor2_1 B->X when A | 2.18 | free | 1.95 | 3.08 | rise at T = 102.3 ps, +104.9 ps from T* | 1.18, 0.02 |
| sg13g2_mux2_1 A0->X when !A1&!S | 1.99 | exp | 5.96 | 11.83 | rise at T = 25.4 ps, +50.7 ps from T* | 0.70, 1.79 |
| sg13g2_mux2_1 A0->X when !A1&!S | 1.99 | hill | 6.28 | 12.08 | rise at T = 27.9 ps, +53.2 ps from T* | 2.24, 0.16 |
| sg13g2_mux2_1 A0->X when !A1&!S | 1.99 | free | 2.26 | 3.35 | rise at T = -24.3 ps, +1.1 ps from T* | 0.01, 1.30 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.43 | exp | 6.15 | 12.85 | rise at T = 25.4 ps, +51.2 ps from T* | 0.79, 1.84 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.43 | hill | 6.43 | 13.11 | rise at T = 28.0 ps, +53.8 ps from T* | 2.39, 0.39 |
| sg13g2_mux2_1 A0->X when A1&!S | 3.43 | free | 1.38 | 5.73 | rise at T = -22.6 ps, +3.2 ps from T* | 0.00, 1.41 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.20 | exp | 6.05 | 12.94 | rise at T = 25.1 ps, +50.6 ps from T* | 0.71, 1.77 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.20 | hill | 6.36 | 13.20 | rise at T = 27.6 ps, +53.1 ps from T* | 2.28, 0.18 |
| sg13g2_mux2_1 A1->X when !A0&S | 3.20 | free | 1.93 | 6.40 | rise at T = -22.4 ps, +3.1 ps from T* | 0.00, 1.25 |
| sg13g2_mux2_1 A1->X when A0&S | 2.60 | exp | 6.08 | 12.09 | rise at T = 25.3 ps, +51.2 ps from T* | 0.79, 1.79 |
| sg13g2_mux2_1 A1->X when A0&S | 2.60 | hill | 6.37 | 12.34 | rise at T = 27.9 ps, +53.7 ps from T* | 2.31, 0.29 |
| sg13g2_mux2_1 A1->X when A0&S | 2.60 | free | 2.35 | 3.30 | rise at T = -24.8 ps, +1.1 ps from T* | 0.01, 1.39 |
| sg13g2_mux2_1 S->X when !A0&A1 | 1.65 | exp | 6.05 | 12.02 | rise at T = 22.8 ps, +51.5 ps from T* | 0.85, 1.85 |
| sg13g2_mux2_1 S->X when !A0&A1 | 1.65 | hill | 6.33 | 12.28 | rise at T = 22.8 ps, +51.5 ps from T* | 2.16, 0.29 |
| sg13g2_mux2_1 S->X when !A0&A1 | 1.65 | free | 2.04 | 3.48 | rise at T = -27.5 ps, +1.1 ps from T* | 0.01, 1.30 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.50 | exp | 4.63 | 9.02 | rise at T = -0.3 ps, +54.2 ps from T* | 2.24, 1.63 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.50 | hill | 4.88 | 9.27 | rise at T = -0.3 ps, +54.2 ps from T* | 0.76, 1.08 |
| sg13g2_mux2_1 S->X when A0&!A1 | 0.50 | free | 1.28 | 2.15 | rise at T = -53.3 ps, +1.2 ps from T* | 1.11, 0.01 |
| sg13g2_buf_8 A->X | 0.00 | exp | 4.93 | 8.23 | rise at T = -8.9 ps, +0.6 ps from T* | 3.14, 3.28 |
| sg13g2_buf_8 A->X | 0.00 | hill | 5.29 | 8.61 | rise at T = -8.9 ps, +0.6 ps from T* | 1.36, 1.87 |
| sg13g2_buf_8 A->X | 0.00 | free | 0.32 | 0.31 | fall at T = 31.6 ps, +41.8 ps from T* | 0.22, 0.52 |

## Multi-input against single-input

| instance | worst single-input unseen ratio | multi-input unseen ratios | verdict |
|---|---|---|---|
| exp | 4.93 | 3.61 to 10.28 | the multi-input cell does not fit uniformly worse than the inverter |
| hill | 5.29 | 4.88 to 10.61 | the multi-input cell does not fit uniformly worse than the inverter |
| free | 0.34 | 0.37 to 10.65 | the multi-input cell fits worse than the inverter |

Floors per arc: sg13g2_inv_2 A->Y 0.00, sg13g2_nand3_1 A->Y when B&C 1.71, sg13g2_nand3_1 B->Y when A&C 2.04, sg13g2_nand3_1 C->Y when A&B 1.82, sg13g2_a21oi_1 A1->Y when A2&!B1 1.43, sg13g2_a21oi_1 A2->Y when A1&!B1 0.40, sg13g2_a21oi_1 B1->Y when !A1&!A2 0.03, sg13g2_a21oi_1 B1->Y when !A1&A2 0.86, sg13g2_a21oi_1 B1->Y when A1&!A2 0.91, sg13g2_xor2_1 A->X when !B 8.52, sg13g2_xor2_1 A->X when B 0.04, sg13g2_xor2_1 B->X when !A 5.51, sg13g2_xor2_1 B->X when A 2.18, sg13g2_mux2_1 A0->X when !A1&!S 1.99, sg13g2_mux2_1 A0->X when A1&!S 3.43, sg13g2_mux2_1 A1->X when !A0&S 3.20, sg13g2_mux2_1 A1->X when A0&S 2.60, sg13g2_mux2_1 S->X when !A0&A1 1.65, sg13g2_mux2_1 S->X when A0&!A1 0.50, sg13g2_buf_8 A->X 0.00.

## Parameters

| channel | parameters | involution residual s |
|---|---|---|
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 4.90 ps, tau_up 49.94 ps, tau_down 38.15 ps, Vth 0.458 | 1.9e-64 |
| hill/typ_1p20V_25C/sg13g2_inv_2/A-Y | Tp 5.63 ps, tau_up 32.65 ps, tau_down 32.68 ps, n_down/n_up 1.101 | 2.0e-61 |
| free/typ_1p20V_25C/sg13g2_inv_2/A-Y | steady 33.88 ps up, 33.08 ps down, T* +2.03 ps, 11 knots, tail slopes of s 0.0226 and 0.0241 per ps | 6.5e-86 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 6.91 ps, tau_up 97.63 ps, tau_down 137.41 ps, Vth 0.421 | 2.4e-64 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | Tp 7.22 ps, tau_up 59.07 ps, tau_down 135.14 ps, n_down/n_up 1.156 | 6.2e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | steady 57.39 ps up, 118.96 ps down, T* -7.27 ps, 11 knots, tail slopes of s 0.0174 and 0.0087 per ps | 5.0e-102 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.28 ps, tau_up 108.22 ps, tau_down 140.11 ps, Vth 0.407 | 1.6e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | Tp 8.62 ps, tau_up 62.46 ps, tau_down 143.64 ps, n_down/n_up 1.194 | 4.3e-61 |
| free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | steady 61.67 ps up, 126.96 ps down, T* -8.83 ps, 11 knots, tail slopes of s 0.0226 and 0.0081 per ps | 1.5e-119 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 8.67 ps, tau_up 119.78 ps, tau_down 136.88 ps, Vth 0.390 | 1.2e-63 |
| hill/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | Tp 9.03 ps, tau_up 65.27 ps, tau_down 147.47 ps, n_down/n_up 1.239 | 3.4e-62 |
| free/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | steady 64.64 ps up, 130.07 ps down, T* -8.59 ps, 11 knots, tail slopes of s 0.0209 and 0.0081 per ps | 2.6e-116 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.11 ps, tau_up 142.15 ps, tau_down 138.77 ps, Vth 0.543 | 2.7e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | Tp 11.54 ps, tau_up 125.93 ps, tau_down 94.32 ps, n_down/n_up 0.916 | 3.5e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A1-Y@A2&!B1 | steady 116.27 ps up, 91.19 ps down, T* -8.90 ps, 11 knots, tail slopes of s 0.0094 and 0.0146 per ps | 1.8e-101 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.28 ps, tau_up 157.66 ps, tau_down 138.93 ps, Vth 0.531 | 2.2e-62 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | Tp 12.67 ps, tau_up 134.82 ps, tau_down 98.29 ps, n_down/n_up 0.940 | 3.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/A2-Y@A1&!B1 | steady 124.74 ps up, 95.20 ps down, T* -9.22 ps, 11 knots, tail slopes of s 0.0085 and 0.0148 per ps | 6.2e-105 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.20 ps, tau_up 113.95 ps, tau_down 60.90 ps, Vth 0.492 | 1.7e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | Tp 7.62 ps, tau_up 85.38 ps, tau_down 48.44 ps, n_down/n_up 1.033 | 2.1e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&!A2 | steady 80.22 ps up, 48.12 ps down, T* -4.15 ps, 11 knots, tail slopes of s 0.0137 and 0.0268 per ps | 3.9e-107 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 6.89 ps, tau_up 153.38 ps, tau_down 63.02 ps, Vth 0.498 | 1.2e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | Tp 7.22 ps, tau_up 117.65 ps, tau_down 49.38 ps, n_down/n_up 1.024 | 8.6e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@!A1&A2 | steady 106.86 ps up, 48.28 ps down, T* -5.97 ps, 11 knots, tail slopes of s 0.0084 and 0.0266 per ps | 2.0e-116 |
| exp/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.47 ps, tau_up 143.55 ps, tau_down 76.27 ps, Vth 0.559 | 1.9e-63 |
| hill/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | Tp 6.72 ps, tau_up 132.42 ps, tau_down 49.43 ps, n_down/n_up 0.913 | 2.3e-61 |
| free/typ_1p20V_25C/sg13g2_a21oi_1/B1-Y@A1&!A2 | steady 117.45 ps up, 48.49 ps down, T* -5.91 ps, 11 knots, tail slopes of s 0.0084 and 0.0187 per ps | 4.9e-103 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.48 ps, tau_up 63.44 ps, tau_down 424.25 ps, Vth 0.829 | 2.9e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | Tp 45.75 ps, tau_up 130.79 ps, tau_down 85.64 ps, n_down/n_up 0.501 | 1.8e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B | steady 147.05 ps up, 122.10 ps down, T* -43.97 ps, 11 knots, tail slopes of s 0.0078 and 0.0016 per ps | 2.0e-83 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.54 ps, tau_up 158.60 ps, tau_down 146.25 ps, Vth 0.540 | 1.0e-62 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | Tp 12.95 ps, tau_up 139.31 ps, tau_down 100.56 ps, n_down/n_up 0.922 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/A-X@B | steady 128.37 ps up, 97.35 ps down, T* -8.27 ps, 11 knots, tail slopes of s 0.0077 and 0.0148 per ps | 3.1e-106 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 37.39 ps, tau_up 97.31 ps, tau_down 227.68 ps, Vth 0.698 | 7.3e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | Tp 37.71 ps, tau_up 135.07 ps, tau_down 89.34 ps, n_down/n_up 0.670 | 1.3e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@!A | steady 144.65 ps up, 115.06 ps down, T* -32.84 ps, 11 knots, tail slopes of s 0.0081 and 0.0154 per ps | 2.4e-106 |
| exp/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.19 ps, tau_up 140.39 ps, tau_down 149.03 ps, Vth 0.559 | 6.0e-63 |
| hill/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | Tp 11.62 ps, tau_up 130.51 ps, tau_down 96.21 ps, n_down/n_up 0.884 | 3.9e-61 |
| free/typ_1p20V_25C/sg13g2_xor2_1/B-X@A | steady 119.38 ps up, 93.01 ps down, T* -7.93 ps, 11 knots, tail slopes of s 0.0053 and 0.0050 per ps | 1.4e-74 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 42.60 ps, tau_up 87.49 ps, tau_down 208.31 ps, Vth 0.603 | 5.4e-65 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | Tp 43.09 ps, tau_up 93.00 ps, tau_down 115.02 ps, n_down/n_up 0.790 | 8.6e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@!A1&!S | steady 116.49 ps up, 141.28 ps down, T* -32.90 ps, 11 knots, tail slopes of s 0.0102 and 0.0097 per ps | 1.9e-89 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 43.72 ps, tau_up 75.47 ps, tau_down 235.73 ps, Vth 0.638 | 2.5e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | Tp 44.22 ps, tau_up 89.32 ps, tau_down 114.41 ps, n_down/n_up 0.726 | 1.1e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A0-X@A1&!S | steady 113.84 ps up, 142.48 ps down, T* -34.03 ps, 11 knots, tail slopes of s 0.0074 and 0.0025 per ps | 7.9e-81 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 42.55 ps, tau_up 84.92 ps, tau_down 215.17 ps, Vth 0.613 | 2.6e-64 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | Tp 43.04 ps, tau_up 93.05 ps, tau_down 114.65 ps, n_down/n_up 0.772 | 1.2e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@!A0&S | steady 116.25 ps up, 141.18 ps down, T* -32.74 ps, 11 knots, tail slopes of s 0.0090 and 0.0116 per ps | 1.1e-92 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 43.63 ps, tau_up 78.25 ps, tau_down 226.51 ps, Vth 0.626 | 4.1e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | Tp 44.13 ps, tau_up 89.30 ps, tau_down 115.00 ps, n_down/n_up 0.746 | 1.2e-60 |
| free/typ_1p20V_25C/sg13g2_mux2_1/A1-X@A0&S | steady 113.97 ps up, 142.59 ps down, T* -33.97 ps, 11 knots, tail slopes of s 0.0108 and 0.0102 per ps | 5.9e-90 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 46.89 ps, tau_up 85.93 ps, tau_down 220.73 ps, Vth 0.613 | 7.2e-65 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | Tp 47.41 ps, tau_up 94.40 ps, tau_down 117.24 ps, n_down/n_up 0.769 | 8.9e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@!A0&A1 | steady 121.54 ps up, 147.62 ps down, T* -36.36 ps, 11 knots, tail slopes of s 0.0098 and 0.0097 per ps | 5.7e-89 |
| exp/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 74.96 ps, tau_up 89.86 ps, tau_down 209.45 ps, Vth 0.597 | 8.8e-63 |
| hill/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | Tp 75.73 ps, tau_up 93.72 ps, tau_down 117.05 ps, n_down/n_up 0.792 | 8.2e-61 |
| free/typ_1p20V_25C/sg13g2_mux2_1/S-X@A0&!A1 | steady 150.11 ps up, 176.15 ps down, T* -61.23 ps, 11 knots, tail slopes of s 0.0099 and 0.0100 per ps | 3.1e-90 |
| exp/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 20.77 ps, tau_up 55.17 ps, tau_down 67.25 ps, Vth 0.526 | 3.4e-63 |
| hill/typ_1p20V_25C/sg13g2_buf_8/A-X | Tp 21.50 ps, tau_up 45.49 ps, tau_down 46.90 ps, n_down/n_up 0.938 | 2.7e-61 |
| free/typ_1p20V_25C/sg13g2_buf_8/A-X | steady 59.05 ps up, 61.17 ps down, T* -10.77 ps, 11 knots, tail slopes of s 0.0163 and 0.0207 per ps | 1.3e-91 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, each instance's from the root of the output width. The cancellation distance is how far apart the two polarities' cancellation points lie in the cell itself. The history error is the steady delay after 1 us of quiet less that after 1 ns. The first-edge shift is the worst distance of a pulse's first output edge from the steady delay over the pulse trains, and its ratio to the bound. Every channel puts that edge at the steady delay, so the unseen ratio, which judges the second edge against a first edge at the steady delay, does not see it.

| arc | pulse | cancelled edge | smallest ngspice ps | exp ps | hill ps | free ps | cancellation distance ps | history error of that edge ps | first-edge shift ps (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 A->Y | high | rise | 35.39 | 29.81 | 32.68 | 35.11 | 0.59 | 0.011 | +4.72 (2.36) |
| sg13g2_inv_2 A->Y | low | fall | 36.79 | 30.56 | 32.65 | 35.91 | 0.59 | -0.011 | +4.81 (2.41) |
| sg13g2_nand3_1 A->Y when B&C | high | rise | 111.71 | 118.98 | 135.14 | 111.69 | 4.89 | -0.127 | -5.15 (0.87) |
| sg13g2_nand3_1 A->Y when B&C | low | fall | 55.04 | 53.30 | 59.07 | 50.12 | 4.89 | 0.000 | -2.55 (0.89) |
| sg13g2_nand3_1 B->Y when A&C | high | rise | 118.15 | 125.99 | 143.64 | 118.13 | 7.32 | -0.051 | -5.57 (0.88) |
| sg13g2_nand3_1 B->Y when A&C | low | fall | 60.19 | 56.53 | 62.46 | 52.85 | 7.32 | 1.818 | +5.86 (1.90) |
| sg13g2_nand3_1 C->Y when A&B | high | rise | 121.50 | 128.73 | 147.47 | 121.48 | 7.81 | 0.023 | -4.90 (0.75) |
| sg13g2_nand3_1 C->Y when A&B | low | fall | 63.89 | 59.29 | 65.27 | 56.05 | 7.81 | 3.193 | +6.05 (1.87) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | high | rise | 87.77 | 84.61 | 94.32 | 82.29 | 5.46 | 2.296 | +3.33 (0.73) |
| sg13g2_a21oi_1 A1->Y when A2&!B1 | low | fall | 107.38 | 111.46 | 125.93 | 107.37 | 5.46 | 0.039 | -4.40 (0.76) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | high | rise | 89.35 | 87.85 | 98.29 | 85.99 | 3.35 | 2.308 | +3.34 (0.70) |
| sg13g2_a21oi_1 A2->Y when A1&!B1 | low | fall | 115.54 | 119.50 | 134.82 | 115.52 | 3.35 | 1.158 | -2.12 (0.34) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | high | rise | 44.93 | 43.23 | 48.44 | 43.97 | 0.91 | 0.049 | -3.69 (1.53) |
| sg13g2_a21oi_1 B1->Y when !A1&!A2 | low | fall | 76.12 | 77.11 | 85.38 | 76.08 | 0.91 | -0.028 | -3.21 (0.80) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | high | rise | 44.93 | 43.88 | 49.38 | 42.31 | 2.62 | 0.133 | -3.69 (1.53) |
| sg13g2_a21oi_1 B1->Y when !A1&A2 | low | fall | 100.89 | 105.84 | 117.65 | 100.89 | 2.62 | -0.009 | -4.45 (0.83) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | high | rise | 45.18 | 44.33 | 49.43 | 42.58 | 2.49 | -0.177 | -3.71 (1.53) |
| sg13g2_a21oi_1 B1->Y when A1&!A2 | low | fall | 111.65 | 117.60 | 132.42 | 111.54 | 2.49 | 0.024 | -4.59 (0.78) |
| sg13g2_xor2_1 A->X when !B | high | fall | 103.04 | 112.11 | 130.79 | 103.07 | 20.70 | 1.606 | -5.25 (0.71) |
| sg13g2_xor2_1 A->X when !B | low | rise | 98.80 | 79.47 | 85.64 | 78.13 | 20.70 | 0.261 | +9.81 (1.61) |
| sg13g2_xor2_1 A->X when B | high | rise | 92.59 | 90.06 | 100.56 | 89.08 | 3.51 | 2.627 | +4.18 (0.86) |
| sg13g2_xor2_1 A->X when B | low | fall | 120.10 | 123.22 | 139.31 | 120.10 | 3.51 | 1.258 | -1.69 (0.26) |
| sg13g2_xor2_1 B->X when !A | high | fall | 108.17 | 116.43 | 135.07 | 111.80 | 13.91 | -0.017 | +8.62 (1.19) |
| sg13g2_xor2_1 B->X when !A | low | rise | 92.48 | 81.95 | 89.34 | 82.21 | 13.91 | -1.287 | +6.95 (1.21) |
| sg13g2_xor2_1 B->X when A | high | rise | 90.39 | 86.59 | 96.21 | 85.08 | 5.40 | 2.470 | +4.42 (0.95) |
| sg13g2_xor2_1 B->X when A | low | fall | 111.37 | 115.04 | 130.51 | 111.46 | 5.40 | -0.065 | -3.87 (0.65) |
| sg13g2_mux2_1 A0->X when !A1&!S | high | fall | 83.63 | 80.72 | 93.00 | 83.60 | 7.51 | 2.817 | +13.38 (2.30) |
| sg13g2_mux2_1 A0->X when !A1&!S | low | rise | 115.92 | 105.52 | 115.02 | 108.38 | 7.51 | -0.019 | +9.45 (1.34) |
| sg13g2_mux2_1 A0->X when A1&!S | high | fall | 79.80 | 76.66 | 89.32 | 79.81 | 8.27 | 0.063 | +17.19 (3.02) |
| sg13g2_mux2_1 A0->X when A1&!S | low | rise | 116.71 | 105.98 | 114.41 | 108.45 | 8.27 | 1.458 | +7.16 (1.01) |
| sg13g2_mux2_1 A1->X when !A0&S | high | fall | 83.53 | 80.55 | 93.05 | 83.51 | 7.21 | 2.856 | +12.43 (2.14) |
| sg13g2_mux2_1 A1->X when !A0&S | low | rise | 115.67 | 105.42 | 114.65 | 108.45 | 7.21 | -0.039 | +11.28 (1.60) |
| sg13g2_mux2_1 A1->X when A0&S | high | fall | 80.05 | 76.86 | 89.30 | 80.00 | 8.05 | 0.017 | +18.03 (3.16) |
| sg13g2_mux2_1 A1->X when A0&S | low | rise | 116.72 | 106.27 | 115.00 | 108.62 | 8.05 | 1.489 | +6.61 (0.93) |
| sg13g2_mux2_1 S->X when !A0&A1 | high | fall | 85.21 | 81.59 | 94.40 | 85.18 | 7.71 | 1.654 | +20.77 (3.42) |
| sg13g2_mux2_1 S->X when !A0&A1 | low | rise | 119.00 | 108.00 | 117.24 | 111.26 | 7.71 | 1.155 | +12.66 (1.72) |
| sg13g2_mux2_1 S->X when A0&!A1 | high | rise | 121.68 | 108.03 | 117.05 | 114.92 | 6.72 | 1.655 | +13.40 (1.52) |
| sg13g2_mux2_1 S->X when A0&!A1 | low | fall | 88.93 | 81.67 | 93.72 | 88.88 | 6.72 | 2.029 | +21.33 (2.84) |
| sg13g2_buf_8 A->X | high | fall | 48.81 | 41.15 | 45.49 | 48.27 | 0.81 | 0.039 | +7.39 (2.50) |
| sg13g2_buf_8 A->X | low | rise | 51.74 | 43.24 | 46.90 | 50.39 | 0.81 | -0.042 | +8.66 (2.83) |
