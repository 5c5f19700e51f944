# NLDM tables at typ_1p20V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 13 min 10 s; its rows were then written by benches.rows and the files by efidel liberty, kept on 2026-12-22 on x86_64, 8 cores.

## Arcs

Delays and transitions in ps at three entries of each table: the fastest input into the lightest load, the middle entry, and the slowest input into the heaviest load. The slowest state is the one that the default group takes at that entry.

| cell | arc | when | sense | edge | slew ps | load fF | delay ps | transition ps | slowest state |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 18.6 | 1.0 | 47.66 | 29.46 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 283.1 | 22.4 | 259.58 | 210.27 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 2500.0 | 300.0 | 2556.24 | 2479.62 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 18.6 | 1.0 | 38.06 | 29.01 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 283.1 | 22.4 | 234.18 | 164.65 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 2500.0 | 300.0 | 2261.37 | 1771.38 | A2&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 18.6 | 1.0 | 56.55 | 37.95 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 283.1 | 22.4 | 269.70 | 218.38 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 2500.0 | 300.0 | 2566.71 | 2489.00 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 18.6 | 1.0 | 43.51 | 29.00 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 283.1 | 22.4 | 231.47 | 158.34 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 2500.0 | 300.0 | 2179.25 | 1743.49 | A1&!B1 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 18.6 | 1.0 | 28.07 | 20.96 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 283.1 | 22.4 | 224.50 | 173.53 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 2500.0 | 300.0 | 2287.61 | 1938.84 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 18.6 | 1.0 | 34.41 | 29.31 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 283.1 | 22.4 | 256.45 | 216.83 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 2500.0 | 300.0 | 2677.84 | 2490.61 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 18.6 | 1.0 | 44.62 | 37.92 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 283.1 | 22.4 | 267.21 | 223.62 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 2500.0 | 300.0 | 2689.22 | 2499.30 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 18.6 | 1.0 | 19.85 | 10.02 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 283.1 | 22.4 | 179.16 | 113.44 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 2500.0 | 300.0 | 1790.02 | 1170.54 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 18.6 | 1.0 | 20.02 | 10.01 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 283.1 | 22.4 | 179.49 | 113.09 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 2500.0 | 300.0 | 1790.03 | 1170.53 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 18.6 | 1.0 | 20.24 | 12.72 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 283.1 | 22.4 | 179.95 | 119.13 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 2500.0 | 300.0 | 1791.75 | 1176.10 | A1&!A2 |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 18.6 | 1.0 | 44.33 | 11.52 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 283.1 | 69.8 | 162.79 | 48.92 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 2500.0 | 2400.0 | 1219.73 | 1210.50 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 18.6 | 1.0 | 51.67 | 12.85 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 283.1 | 69.8 | 167.41 | 44.29 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 2500.0 | 2400.0 | 1038.09 | 906.01 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 18.6 | 1.0 | 16.24 | 8.35 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 283.1 | 32.8 | 160.90 | 117.80 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 2500.0 | 600.0 | 1919.86 | 1441.47 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 18.6 | 1.0 | 15.32 | 6.47 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 283.1 | 32.8 | 152.99 | 99.86 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 2500.0 | 600.0 | 1786.73 | 1168.59 | - |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 18.6 | 1.0 | 74.86 | 19.46 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 283.1 | 22.4 | 230.28 | 102.60 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 2500.0 | 300.0 | 1252.07 | 1213.00 | A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 18.6 | 1.0 | 69.89 | 22.93 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 283.1 | 22.4 | 227.60 | 104.58 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 2500.0 | 300.0 | 1254.83 | 1212.66 | A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 18.6 | 1.0 | 94.59 | 28.19 | A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 283.1 | 22.4 | 256.73 | 92.52 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 2500.0 | 300.0 | 1177.42 | 908.56 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 18.6 | 1.0 | 101.53 | 22.70 | A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 283.1 | 22.4 | 254.49 | 86.28 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 2500.0 | 300.0 | 1156.93 | 909.05 | !A1&!S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 18.6 | 1.0 | 74.67 | 19.36 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 283.1 | 22.4 | 230.15 | 102.58 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 2500.0 | 300.0 | 1251.99 | 1213.00 | A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 18.6 | 1.0 | 70.05 | 22.88 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 283.1 | 22.4 | 227.60 | 104.57 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 2500.0 | 300.0 | 1254.81 | 1212.66 | A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 18.6 | 1.0 | 94.49 | 28.23 | A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 283.1 | 22.4 | 256.74 | 92.50 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 2500.0 | 300.0 | 1177.45 | 908.56 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 18.6 | 1.0 | 101.63 | 22.76 | A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 283.1 | 22.4 | 254.57 | 86.29 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 2500.0 | 300.0 | 1156.99 | 909.05 | !A0&S |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 18.6 | 1.0 | 78.78 | 19.34 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 283.1 | 22.4 | 231.05 | 102.07 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 2500.0 | 300.0 | 1263.13 | 1212.04 | !A0&A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 18.6 | 1.0 | 111.12 | 19.50 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 283.1 | 22.4 | 254.43 | 100.82 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 2500.0 | 300.0 | 1185.63 | 1208.90 | !A0&A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 18.6 | 1.0 | 107.81 | 22.69 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 283.1 | 22.4 | 252.81 | 85.64 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 2500.0 | 300.0 | 1137.45 | 907.62 | !A0&A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 18.6 | 1.0 | 133.70 | 22.75 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 283.1 | 22.4 | 276.50 | 83.76 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 2500.0 | 300.0 | 1098.66 | 902.08 | !A0&A1 |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 18.6 | 1.0 | 24.71 | 17.51 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 283.1 | 22.4 | 194.26 | 138.33 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 2500.0 | 300.0 | 1926.04 | 1448.00 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 18.6 | 1.0 | 43.11 | 36.11 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 283.1 | 22.4 | 267.53 | 216.20 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 2500.0 | 300.0 | 2737.21 | 2437.37 | B&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 18.6 | 1.0 | 28.91 | 21.71 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 283.1 | 22.4 | 200.18 | 140.44 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 2500.0 | 300.0 | 1931.61 | 1451.08 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 18.6 | 1.0 | 54.08 | 36.14 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 283.1 | 22.4 | 273.50 | 212.52 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 2500.0 | 300.0 | 2695.14 | 2426.35 | A&C |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 18.6 | 1.0 | 30.92 | 25.38 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 283.1 | 22.4 | 204.81 | 142.27 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 2500.0 | 300.0 | 1936.85 | 1453.80 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 18.6 | 1.0 | 58.89 | 36.13 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 283.1 | 22.4 | 270.18 | 210.46 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 2500.0 | 300.0 | 2579.22 | 2427.16 | A&B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 18.6 | 1.0 | 69.41 | 31.43 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 283.1 | 22.4 | 285.88 | 203.18 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 2500.0 | 300.0 | 2139.45 | 2425.74 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 18.6 | 1.0 | 58.22 | 39.19 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 283.1 | 22.4 | 270.63 | 219.74 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 2500.0 | 300.0 | 2567.61 | 2490.40 | B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 18.6 | 1.0 | 87.36 | 21.98 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 283.1 | 22.4 | 221.31 | 85.79 | B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 2500.0 | 300.0 | 1034.59 | 909.70 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 18.6 | 1.0 | 43.26 | 29.50 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 283.1 | 22.4 | 231.41 | 158.46 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 2500.0 | 300.0 | 2179.24 | 1743.50 | B |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 18.6 | 1.0 | 73.16 | 39.20 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 283.1 | 22.4 | 274.28 | 210.26 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 2500.0 | 300.0 | 2085.45 | 2431.52 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 18.6 | 1.0 | 49.46 | 31.12 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 283.1 | 22.4 | 260.67 | 211.92 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 2500.0 | 300.0 | 2557.45 | 2481.34 | A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 18.6 | 1.0 | 78.61 | 22.03 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 283.1 | 22.4 | 215.92 | 87.04 | A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 2500.0 | 300.0 | 1035.58 | 910.86 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 18.6 | 1.0 | 37.63 | 29.51 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 283.1 | 22.4 | 234.12 | 164.77 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 2500.0 | 300.0 | 2261.36 | 1771.39 | A |

## Grid

The between-point ratio is the worst miss of bilinear interpolation at the middle of every grid cell, over the arc limit. A grid cell above half the limit is split, at most three rounds.

| cell | arc states | grid | worst between-point ratio | grid cells above half the limit | rounds |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 5 | 10 x 12 | 0.40 | 0 | 0 |
| sg13g2_buf_8 | 1 | 10 x 12 | 0.28 | 0 | 0 |
| sg13g2_inv_2 | 1 | 10 x 12 | 0.46 | 0 | 0 |
| sg13g2_mux2_1 | 6 | 10 x 12 | 0.28 | 0 | 0 |
| sg13g2_nand3_1 | 3 | 10 x 12 | 0.41 | 0 | 0 |
| sg13g2_xor2_1 | 4 | 10 x 12 | 0.35 | 0 | 0 |

## Performance

Each cell runs in one worker process with one libngspice on one core, which loads the cell's testbench once and runs the NLDM points and then the pulse runs on it. Runs per point count every NLDM transient, pilots and repeats included, and the repeats are the points run a second time because their own window or step did not hold. Wall times are the worker's own; the channel fit runs on the same core after the pulses, and the job is all three.

| cell | NLDM points | runs per point | pilot runs | repeats | NLDM runs per second per core | tables s | pulse runs | pulse runs per second per core | pulse runs s | channel fit s | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 1095 | 2.25 | 274 | 0 | 16.3 | 152 | 730 | 6.58 | 111 | 17 | 280 |
| sg13g2_buf_8 | 219 | 2.18 | 40 | 0 | 24.3 | 20 | 144 | 18.85 | 8 | 5 | 32 |
| sg13g2_inv_2 | 219 | 2.18 | 40 | 0 | 34.5 | 14 | 142 | 24.95 | 6 | 4 | 23 |
| sg13g2_mux2_1 | 1314 | 2.18 | 240 | 0 | 9.0 | 319 | 876 | 4.69 | 187 | 23 | 528 |
| sg13g2_nand3_1 | 657 | 2.22 | 147 | 0 | 22.4 | 66 | 438 | 6.24 | 70 | 12 | 148 |
| sg13g2_xor2_1 | 876 | 2.23 | 202 | 0 | 11.4 | 172 | 584 | 4.45 | 131 | 15 | 318 |

## Kit median

The median error of our delays and slews against the kit's own tables at this corner, as sign-off computes it (the specification allows 25% on plain netlists).

- `kit_median_error_typ_1p20V_25C_plain_pct` = 2.81%
