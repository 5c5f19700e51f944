# NLDM tables at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C --jobs 6 (six workers pinned to six cores of this project's 8-core machine, 34 min, kept on 2026-12-21), and the kit median by signoff run signoff/efidel.toml on the library it wrote.

## Arcs

Delays and transitions in ps at three entries of each table: the fastest input into the lightest load, the middle entry, and the slowest input into the heaviest load. The slowest state is the one that the default group takes at that entry.

| cell | arc | when | sense | edge | slew ps | load fF | delay ps | transition ps | slowest state |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 18.6 | 1.0 | 16.24 | 8.37 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 283.1 | 32.8 | 160.88 | 117.92 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 2500.0 | 600.0 | 1919.86 | 1441.48 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 18.6 | 1.0 | 15.32 | 6.47 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 283.1 | 32.8 | 152.96 | 99.95 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 2500.0 | 600.0 | 1786.74 | 1168.60 | - |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 18.6 | 1.0 | 24.71 | 17.51 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 283.1 | 22.4 | 194.24 | 138.44 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 2500.0 | 300.0 | 1926.05 | 1448.00 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 18.6 | 1.0 | 43.11 | 36.11 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 283.1 | 22.4 | 267.52 | 216.25 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 2500.0 | 300.0 | 2737.21 | 2437.38 | B&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 18.6 | 1.0 | 28.90 | 21.71 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 283.1 | 22.4 | 200.18 | 140.54 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 2500.0 | 300.0 | 1931.60 | 1451.07 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 18.6 | 1.0 | 52.28 | 36.14 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 283.1 | 22.4 | 271.63 | 213.11 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 2500.0 | 300.0 | 2694.22 | 2426.53 | A&C |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 18.6 | 1.0 | 30.92 | 25.38 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 283.1 | 22.4 | 204.79 | 142.36 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 2500.0 | 300.0 | 1936.85 | 1453.78 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 18.6 | 1.0 | 55.50 | 36.14 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 283.1 | 22.4 | 265.40 | 211.42 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 2500.0 | 300.0 | 2576.47 | 2427.63 | A&B |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 18.6 | 1.0 | 45.64 | 29.44 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 283.1 | 22.4 | 256.53 | 211.27 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 2500.0 | 300.0 | 2554.76 | 2479.95 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 18.6 | 1.0 | 38.06 | 29.01 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 283.1 | 22.4 | 234.16 | 164.71 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 2500.0 | 300.0 | 2261.36 | 1771.38 | A2&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 18.6 | 1.0 | 54.52 | 37.95 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 283.1 | 22.4 | 266.66 | 219.29 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 2500.0 | 300.0 | 2565.23 | 2489.34 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 18.6 | 1.0 | 42.48 | 28.97 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 283.1 | 22.4 | 230.15 | 159.04 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 2500.0 | 300.0 | 2178.57 | 1743.75 | A1&!B1 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 18.6 | 1.0 | 28.07 | 20.96 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 283.1 | 22.4 | 224.50 | 173.57 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 2500.0 | 300.0 | 2287.61 | 1938.85 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 18.6 | 1.0 | 34.41 | 29.31 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 283.1 | 22.4 | 256.45 | 216.86 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 2500.0 | 300.0 | 2677.84 | 2490.61 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 18.6 | 1.0 | 44.62 | 37.92 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 283.1 | 22.4 | 267.21 | 223.66 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 2500.0 | 300.0 | 2689.22 | 2499.31 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 18.6 | 1.0 | 19.85 | 10.02 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 283.1 | 22.4 | 179.15 | 113.51 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 2500.0 | 300.0 | 1790.01 | 1170.54 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 18.6 | 1.0 | 20.02 | 10.01 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 283.1 | 22.4 | 179.46 | 113.12 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 2500.0 | 300.0 | 1790.02 | 1170.53 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 18.6 | 1.0 | 20.23 | 12.41 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 283.1 | 22.4 | 179.85 | 117.99 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 2500.0 | 300.0 | 1791.41 | 1175.40 | A1&!A2 |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 18.6 | 1.0 | 69.41 | 31.43 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 283.1 | 22.4 | 285.89 | 203.19 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 2500.0 | 300.0 | 2139.44 | 2425.74 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 18.6 | 1.0 | 56.05 | 39.19 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 283.1 | 22.4 | 267.55 | 220.62 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 2500.0 | 300.0 | 2566.13 | 2490.74 | B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 18.6 | 1.0 | 85.95 | 22.00 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 283.1 | 22.4 | 218.65 | 85.99 | B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 2500.0 | 300.0 | 1034.59 | 909.73 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 18.6 | 1.0 | 42.22 | 29.47 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 283.1 | 22.4 | 230.10 | 159.17 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 2500.0 | 300.0 | 2178.56 | 1743.76 | B |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 18.6 | 1.0 | 71.30 | 39.24 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 283.1 | 22.4 | 272.42 | 210.20 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 2500.0 | 300.0 | 2083.53 | 2431.52 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 18.6 | 1.0 | 46.74 | 30.86 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 283.1 | 22.4 | 257.12 | 212.41 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 2500.0 | 300.0 | 2555.40 | 2481.24 | A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 18.6 | 1.0 | 78.61 | 22.03 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 283.1 | 22.4 | 215.94 | 87.09 | A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 2500.0 | 300.0 | 1035.58 | 910.88 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 18.6 | 1.0 | 37.63 | 29.51 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 283.1 | 22.4 | 234.09 | 164.82 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 2500.0 | 300.0 | 2261.35 | 1771.39 | A |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 18.6 | 1.0 | 74.86 | 19.46 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 283.1 | 22.4 | 230.31 | 102.64 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 2500.0 | 300.0 | 1252.01 | 1213.02 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 18.6 | 1.0 | 69.17 | 21.89 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 283.1 | 22.4 | 225.13 | 104.52 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 2500.0 | 300.0 | 1247.97 | 1212.69 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 18.6 | 1.0 | 93.64 | 26.72 | A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 283.1 | 22.4 | 253.15 | 92.12 | A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 2500.0 | 300.0 | 1169.50 | 908.69 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 18.6 | 1.0 | 101.54 | 22.70 | A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 283.1 | 22.4 | 254.51 | 86.32 | A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 2500.0 | 300.0 | 1156.93 | 909.07 | !A1&!S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 18.6 | 1.0 | 74.67 | 19.36 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 283.1 | 22.4 | 230.18 | 102.62 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 2500.0 | 300.0 | 1251.92 | 1213.02 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 18.6 | 1.0 | 69.33 | 21.86 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 283.1 | 22.4 | 225.13 | 104.52 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 2500.0 | 300.0 | 1247.95 | 1212.69 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 18.6 | 1.0 | 93.55 | 26.76 | A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 283.1 | 22.4 | 253.16 | 92.11 | A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 2500.0 | 300.0 | 1169.52 | 908.68 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 18.6 | 1.0 | 101.63 | 22.76 | A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 283.1 | 22.4 | 254.58 | 86.34 | A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 2500.0 | 300.0 | 1156.99 | 909.07 | !A0&S |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 18.6 | 1.0 | 77.75 | 19.35 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 283.1 | 22.4 | 229.34 | 102.17 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 2500.0 | 300.0 | 1263.12 | 1212.03 | !A0&A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 18.6 | 1.0 | 109.55 | 19.47 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 283.1 | 22.4 | 252.24 | 100.84 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 2500.0 | 300.0 | 1181.43 | 1208.87 | !A0&A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 18.6 | 1.0 | 106.40 | 22.70 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 283.1 | 22.4 | 250.41 | 85.80 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 2500.0 | 300.0 | 1137.45 | 907.64 | !A0&A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 18.6 | 1.0 | 131.97 | 22.75 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 283.1 | 22.4 | 274.08 | 83.77 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 2500.0 | 300.0 | 1094.68 | 902.10 | !A0&A1 |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 18.6 | 1.0 | 44.33 | 11.53 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 283.1 | 69.8 | 162.80 | 48.93 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 2500.0 | 2400.0 | 1219.74 | 1210.49 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 18.6 | 1.0 | 51.67 | 12.84 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 283.1 | 69.8 | 167.41 | 44.31 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 2500.0 | 2400.0 | 1038.09 | 906.03 | - |

## Grid

The between-point ratio is the worst miss of bilinear interpolation at the middle of every grid cell, over the arc limit. A grid cell above half the limit is split, at most three rounds.

| cell | arc states | grid | worst between-point ratio | grid cells above half the limit | rounds |
|---|---|---|---|---|---|
| sg13g2_inv_2 | 1 | 10 x 12 | 0.46 | 0 | 0 |
| sg13g2_nand3_1 | 3 | 10 x 12 | 0.41 | 0 | 0 |
| sg13g2_a21oi_1 | 5 | 10 x 12 | 0.40 | 0 | 0 |
| sg13g2_xor2_1 | 4 | 10 x 12 | 0.35 | 0 | 0 |
| sg13g2_mux2_1 | 6 | 10 x 12 | 0.28 | 0 | 0 |
| sg13g2_buf_8 | 1 | 10 x 12 | 0.27 | 0 | 0 |

## Performance

Each cell runs in one worker process with one libngspice on one core, which loads the cell's testbench once and runs the NLDM points and then the pulse trains on it. Wall times are the worker's own; the channel fit runs on the same core after the trains.

| cell | NLDM points | runs per point | NLDM runs per second per core | tables s | pulse runs | pulse runs per second per core | pulse trains s | channel fit s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 219 | 2.01 | 6.7 | 65 | 40 | 1.54 | 26 | 14 |
| sg13g2_nand3_1 | 657 | 2.09 | 3.6 | 384 | 120 | 1.00 | 120 | 53 |
| sg13g2_a21oi_1 | 1095 | 2.08 | 3.4 | 671 | 200 | 1.04 | 192 | 96 |
| sg13g2_xor2_1 | 876 | 2.08 | 2.1 | 855 | 160 | 0.79 | 202 | 417 |
| sg13g2_mux2_1 | 1314 | 2.01 | 1.6 | 1613 | 240 | 0.84 | 285 | 162 |
| sg13g2_buf_8 | 219 | 2.02 | 3.6 | 122 | 40 | 1.03 | 39 | 12 |

## Kit median

The median error of our delays and slews against the kit's own tables at this corner, as sign-off computes it (the specification allows 25% on plain netlists).

- `kit_median_error_typ_1p20V_25C_plain_pct` = 2.94%
