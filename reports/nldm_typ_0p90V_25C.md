# NLDM tables at typ_0p90V_25C

Made by efidel run --corner typ_1p20V_25C typ_0p90V_25C --jobs 8, both corners in one pool of eight workers on this project's 8-core machine, 13 min 10 s; its rows were then written by benches.rows and the files by efidel liberty, kept on 2026-12-22 on x86_64, 8 cores.

## Arcs

Delays and transitions in ps at three entries of each table: the fastest input into the lightest load, the middle entry, and the slowest input into the heaviest load. The slowest state is the one that the default group takes at that entry.

| cell | arc | when | sense | edge | slew ps | load fF | delay ps | transition ps | slowest state |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 18.6 | 1.0 | 87.33 | 53.56 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 460.5 | 17.9 | 473.16 | 312.28 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | rise | 6000.0 | 300.0 | 5940.39 | 4647.57 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 18.6 | 1.0 | 75.53 | 57.18 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 460.5 | 17.9 | 437.78 | 268.55 | A2&!B1 |
| sg13g2_a21oi_1 | A1->Y | A2&!B1 | negative_unate | fall | 6000.0 | 300.0 | 5590.91 | 3753.08 | A2&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 18.6 | 1.0 | 101.58 | 65.67 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 460.5 | 17.9 | 490.39 | 324.32 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | rise | 6000.0 | 300.0 | 5959.62 | 4661.48 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 18.6 | 1.0 | 84.56 | 57.20 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 460.5 | 17.9 | 451.41 | 262.08 | A1&!B1 |
| sg13g2_a21oi_1 | A2->Y | A1&!B1 | negative_unate | fall | 6000.0 | 300.0 | 5565.68 | 3690.88 | A1&!B1 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 18.6 | 1.0 | 50.40 | 38.49 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 460.5 | 17.9 | 394.96 | 252.26 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | rise | 6000.0 | 300.0 | 5305.96 | 3659.25 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 18.6 | 1.0 | 64.89 | 53.49 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 460.5 | 17.9 | 445.90 | 321.28 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | rise | 6000.0 | 300.0 | 6041.97 | 4688.66 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 18.6 | 1.0 | 81.58 | 65.64 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 460.5 | 17.9 | 464.25 | 331.11 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | rise | 6000.0 | 300.0 | 6062.40 | 4701.17 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 18.6 | 1.0 | 33.10 | 20.07 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 460.5 | 17.9 | 341.62 | 165.62 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | fall | 6000.0 | 300.0 | 4561.30 | 2362.19 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 18.6 | 1.0 | 33.28 | 20.07 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 460.5 | 17.9 | 342.06 | 165.12 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | !A1&A2 | negative_unate | fall | 6000.0 | 300.0 | 4561.73 | 2361.69 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 18.6 | 1.0 | 33.51 | 22.71 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 460.5 | 17.9 | 342.36 | 174.51 | A1&!A2 |
| sg13g2_a21oi_1 | B1->Y | A1&!A2 | negative_unate | fall | 6000.0 | 300.0 | 4562.45 | 2372.48 | A1&!A2 |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 18.6 | 1.0 | 84.18 | 21.93 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 460.5 | 69.8 | 352.55 | 85.80 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | rise | 6000.0 | 2400.0 | 2908.97 | 2210.09 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 18.6 | 1.0 | 97.33 | 24.75 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 460.5 | 69.8 | 354.36 | 80.90 | - |
| sg13g2_buf_8 | A->X | - | positive_unate | fall | 6000.0 | 2400.0 | 2527.30 | 1827.61 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 18.6 | 1.0 | 25.14 | 12.96 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 460.5 | 45.7 | 367.16 | 211.73 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | rise | 6000.0 | 600.0 | 4620.97 | 2738.66 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 18.6 | 1.0 | 23.83 | 10.49 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 460.5 | 45.7 | 360.85 | 180.59 | - |
| sg13g2_inv_2 | A->Y | - | negative_unate | fall | 6000.0 | 600.0 | 4554.21 | 2359.20 | - |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 18.6 | 1.0 | 156.20 | 36.37 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 351.4 | 13.4 | 384.61 | 121.00 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | rise | 6000.0 | 300.0 | 2984.13 | 2212.44 | A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 18.6 | 1.0 | 147.53 | 45.47 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 351.4 | 13.4 | 383.28 | 125.44 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | rise | 6000.0 | 300.0 | 3004.23 | 2210.93 | A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 18.6 | 1.0 | 195.54 | 57.59 | A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 351.4 | 13.4 | 431.10 | 126.49 | !A1&!S |
| sg13g2_mux2_1 | A0->X | !A1&!S | positive_unate | fall | 6000.0 | 300.0 | 2797.94 | 1828.96 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 18.6 | 1.0 | 202.17 | 43.04 | A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 351.4 | 13.4 | 420.76 | 114.59 | !A1&!S |
| sg13g2_mux2_1 | A0->X | A1&!S | positive_unate | fall | 6000.0 | 300.0 | 2727.98 | 1831.05 | !A1&!S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 18.6 | 1.0 | 155.55 | 36.17 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 351.4 | 13.4 | 384.22 | 120.92 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | rise | 6000.0 | 300.0 | 2984.08 | 2212.44 | A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 18.6 | 1.0 | 147.88 | 45.39 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 351.4 | 13.4 | 383.31 | 125.42 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | rise | 6000.0 | 300.0 | 3004.19 | 2210.93 | A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 18.6 | 1.0 | 195.32 | 57.68 | A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 351.4 | 13.4 | 431.10 | 126.48 | !A0&S |
| sg13g2_mux2_1 | A1->X | !A0&S | positive_unate | fall | 6000.0 | 300.0 | 2797.99 | 1828.95 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 18.6 | 1.0 | 202.50 | 43.13 | A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 351.4 | 13.4 | 421.01 | 114.69 | !A0&S |
| sg13g2_mux2_1 | A1->X | A0&S | positive_unate | fall | 6000.0 | 300.0 | 2727.98 | 1831.07 | !A0&S |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 18.6 | 1.0 | 162.64 | 36.19 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 351.4 | 13.4 | 397.48 | 120.95 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | rise | 6000.0 | 300.0 | 3127.23 | 2209.45 | !A0&A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 18.6 | 1.0 | 228.16 | 36.36 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 351.4 | 13.4 | 456.83 | 120.89 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | rise | 6000.0 | 300.0 | 2701.37 | 2202.30 | !A0&A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 18.6 | 1.0 | 212.23 | 43.02 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 351.4 | 13.4 | 438.28 | 114.55 | A0&!A1 |
| sg13g2_mux2_1 | S->X | !A0&A1 | positive_unate | fall | 6000.0 | 300.0 | 2825.35 | 1826.26 | !A0&A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 18.6 | 1.0 | 266.96 | 43.11 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 351.4 | 13.4 | 506.04 | 114.49 | A0&!A1 |
| sg13g2_mux2_1 | S->X | A0&!A1 | negative_unate | fall | 6000.0 | 300.0 | 2748.61 | 1814.08 | !A0&A1 |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 18.6 | 1.0 | 41.58 | 32.14 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 242.4 | 13.4 | 219.92 | 131.84 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | rise | 6000.0 | 300.0 | 4635.21 | 2747.78 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 18.6 | 1.0 | 93.02 | 78.42 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 242.4 | 13.4 | 351.05 | 291.81 | B&C |
| sg13g2_nand3_1 | A->Y | B&C | negative_unate | fall | 6000.0 | 300.0 | 6690.58 | 5306.07 | B&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 18.6 | 1.0 | 48.25 | 37.99 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 242.4 | 13.4 | 227.21 | 136.01 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | rise | 6000.0 | 300.0 | 4645.15 | 2750.91 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 18.6 | 1.0 | 114.32 | 78.43 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 242.4 | 13.4 | 379.31 | 291.81 | A&C |
| sg13g2_nand3_1 | B->Y | A&C | negative_unate | fall | 6000.0 | 300.0 | 6744.05 | 5279.40 | A&C |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 18.6 | 1.0 | 51.28 | 43.15 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 242.4 | 13.4 | 232.31 | 139.87 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | rise | 6000.0 | 300.0 | 4654.29 | 2753.00 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 18.6 | 1.0 | 122.58 | 78.43 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 242.4 | 13.4 | 392.01 | 291.83 | A&B |
| sg13g2_nand3_1 | C->Y | A&B | negative_unate | fall | 6000.0 | 300.0 | 6568.91 | 5285.50 | A&B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 18.6 | 1.0 | 133.81 | 57.80 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 242.4 | 13.4 | 393.41 | 242.75 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | rise | 6000.0 | 300.0 | 4768.78 | 4527.71 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 18.6 | 1.0 | 105.51 | 68.72 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 242.4 | 13.4 | 349.49 | 255.41 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | rise | 6000.0 | 300.0 | 5961.58 | 4664.76 | B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 18.6 | 1.0 | 172.66 | 42.62 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 242.4 | 13.4 | 344.50 | 113.32 | !B |
| sg13g2_xor2_1 | A->X | !B | positive_unate | fall | 6000.0 | 300.0 | 2580.72 | 1830.03 | B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 18.6 | 1.0 | 84.30 | 58.01 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 242.4 | 13.4 | 308.13 | 202.68 | !B |
| sg13g2_xor2_1 | A->X | B | negative_unate | fall | 6000.0 | 300.0 | 5565.68 | 3690.92 | B |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 18.6 | 1.0 | 138.87 | 68.74 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 242.4 | 13.4 | 387.64 | 255.35 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | rise | 6000.0 | 300.0 | 4628.16 | 4536.31 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 18.6 | 1.0 | 91.49 | 57.36 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 242.4 | 13.4 | 333.60 | 243.05 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | rise | 6000.0 | 300.0 | 5942.94 | 4651.55 | A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 18.6 | 1.0 | 159.04 | 42.65 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 242.4 | 13.4 | 322.71 | 113.72 | !A |
| sg13g2_xor2_1 | B->X | !A | positive_unate | fall | 6000.0 | 300.0 | 2439.27 | 1834.08 | A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 18.6 | 1.0 | 74.93 | 58.02 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 242.4 | 13.4 | 293.28 | 203.15 | !A |
| sg13g2_xor2_1 | B->X | A | negative_unate | fall | 6000.0 | 300.0 | 5590.90 | 3753.11 | A |

## Grid

The between-point ratio is the worst miss of bilinear interpolation at the middle of every grid cell, over the arc limit. A grid cell above half the limit is split, at most three rounds.

| cell | arc states | grid | worst between-point ratio | grid cells above half the limit | rounds |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 5 | 16 x 16 | 0.53 | 1 | 1 |
| sg13g2_buf_8 | 1 | 10 x 12 | 0.48 | 0 | 0 |
| sg13g2_inv_2 | 1 | 16 x 16 | 0.57 | 3 | 1 |
| sg13g2_mux2_1 | 6 | 11 x 13 | 0.38 | 0 | 1 |
| sg13g2_nand3_1 | 3 | 13 x 15 | 0.50 | 0 | 1 |
| sg13g2_xor2_1 | 4 | 11 x 13 | 0.47 | 0 | 1 |

## Performance

Each cell runs in one worker process with one libngspice on one core, which loads the cell's testbench once and runs the NLDM points and then the pulse runs on it. Runs per point count every NLDM transient, pilots and repeats included, and the repeats are the points run a second time because their own window or step did not hold. Wall times are the worker's own; the channel fit runs on the same core after the pulses, and the job is all three.

| cell | NLDM points | runs per point | pilot runs | repeats | NLDM runs per second per core | tables s | pulse runs | pulse runs per second per core | pulse runs s | channel fit s | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 2675 | 2.13 | 327 | 4 | 18.3 | 312 | 740 | 5.26 | 141 | 20 | 472 |
| sg13g2_buf_8 | 219 | 2.22 | 48 | 0 | 21.0 | 23 | 146 | 12.21 | 12 | 4 | 39 |
| sg13g2_inv_2 | 535 | 2.10 | 49 | 2 | 44.4 | 25 | 144 | 21.67 | 7 | 4 | 36 |
| sg13g2_mux2_1 | 1686 | 2.17 | 289 | 0 | 7.4 | 495 | 888 | 3.31 | 268 | 22 | 785 |
| sg13g2_nand3_1 | 1215 | 2.15 | 180 | 0 | 16.6 | 158 | 444 | 3.53 | 126 | 10 | 294 |
| sg13g2_xor2_1 | 1124 | 2.21 | 238 | 0 | 10.4 | 239 | 592 | 3.23 | 183 | 15 | 437 |

## Kit median

The kit ships no tables at this corner, so sign-off's reference check compares nothing here. Its note reads: corner typ_0p90V_25C was not compared: the kit ships none of its cells at tt, 0.9 V, 25 C.
