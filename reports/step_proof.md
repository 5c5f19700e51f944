# Time step of the pulse runs

The bisection and the pulse trains of each arc state run at a largest step of 1 ps (`efidel.pulses.pulse_step`), and the step proof of `efidel/convergence.py` holds the smallest pulse and the three train widths nearest it within a fifth of the bound of a 0.2 ps run. These figures were measured on this machine at the characteristic point of the committed run of both corners: the kit's fastest driver ramp (18.6 ps, 20 to 80%), the load, quiet time and steady delays of the records in `models/channels/`, and the step that the committed decks held, the record's step to four significant digits.

## How the figures were made

For each arc state and polarity we ran the fit's bisection (14 steps from 1 ps to 2 ns) and both trains at the committed step, took the smallest driver width and the three nearest it from that train, and ran these four widths at 0.2 ps, at 2 ps and at 1 ps, each step with its own bisection of the smallest pulse. The columns "fit step" and "2 ps" judge those runs. The 1 ps columns come from a second run that follows the rule as `measure_arc` would: the fit's bisection at the committed step, a narrow bisection at 1 ps from its result, both trains at 1 ps, and the proof on the four widths of that train, again at 0.2 ps. The 0.2 ps smallest pulse comes from the first run, and the widest pulse below it that died was run once more at 0.2 ps (the bisection's last bracket is 1/32 ps wide whatever its widening, and all 80 died). Every figure is `convergence.judge` applied to the pulses of these runs. The runs were made by probe scripts outside the repository, on four workers of this 8-core machine while other work ran beside them (load average 6 to 8), so the seconds below compare only with each other. The committed run of this issue proves every arc state again with the code as committed, and its verdicts are in `reports/channels_typ_1p20V_25C.md` and `reports/channels_typ_0p90V_25C.md`. The proof's runs end four times the slowest steady delay or transition after the last pulse, at least 0.5 ns and at most the quiet time.

## Proof figures

Each cell gives the worst ratio over the bound for high and low pulses: the worst sample of the four widths ("samples") and the smallest pulse at the cell's input ("smallest"). A figure above 0.2 fails, and figures are rounded to 0.01 (sg13g2_nand3_1 C at 1.2 V, low pulses at the fit step, is 0.201). Where the fit step is 2 ps, the 2 ps column is empty.

| corner | arc state | fit step (ps) | samples, fit step | smallest, fit step | samples, 2 ps | samples, 1 ps | smallest, 1 ps |
|---|---|---|---|---|---|---|---|
| 1.20 V | sg13g2_a21oi_1 A1 (A2&!B1) | 4.56 | 0.46 / 0.33 | 0.17 / 0.10 | 0.12 / 0.21 | 0.03 / 0.05 | 0.01 / 0.01 |
| 1.20 V | sg13g2_a21oi_1 A2 (A1&!B1) | 4.76 | 0.28 / 0.33 | 0.10 / 0.12 | 0.06 / 0.17 | 0.02 / 0.04 | 0.01 / 0.02 |
| 1.20 V | sg13g2_a21oi_1 B1 (!A1&!A2) | 2.41 | 0.18 / 0.38 | 0.14 / 0.13 | 0.11 / 0.27 | 0.02 / 0.07 | 0.03 / 0.03 |
| 1.20 V | sg13g2_a21oi_1 B1 (!A1&A2) | 2.42 | 0.17 / 0.31 | 0.14 / 0.10 | 0.10 / 0.22 | 0.02 / 0.07 | 0.03 / 0.03 |
| 1.20 V | sg13g2_a21oi_1 B1 (A1&!A2) | 2.43 | 0.18 / 0.33 | 0.15 / 0.11 | 0.10 / 0.25 | 0.03 / 0.06 | 0.03 / 0.01 |
| 1.20 V | sg13g2_buf_8 A | 2.00 | 0.04 / 0.05 | 0.04 / 0.02 | - / - | 0.01 / 0.00 | 0.02 / 0.01 |
| 1.20 V | sg13g2_inv_2 A | 2.00 | 0.04 / 0.03 | 0.02 / 0.03 | - / - | 0.01 / 0.00 | 0.00 / 0.01 |
| 1.20 V | sg13g2_mux2_1 A0 (!A1&!S) | 3.21 | 0.07 / 0.03 | 0.04 / 0.00 | 0.01 / 0.02 | 0.00 / 0.01 | 0.00 / 0.00 |
| 1.20 V | sg13g2_mux2_1 A0 (A1&!S) | 2.96 | 0.06 / 0.02 | 0.05 / 0.00 | 0.01 / 0.03 | 0.00 / 0.01 | 0.01 / 0.00 |
| 1.20 V | sg13g2_mux2_1 A1 (!A0&S) | 3.21 | 0.08 / 0.02 | 0.04 / 0.00 | 0.01 / 0.02 | 0.00 / 0.01 | 0.00 / 0.01 |
| 1.20 V | sg13g2_mux2_1 A1 (A0&S) | 2.96 | 0.08 / 0.02 | 0.04 / 0.00 | 0.01 / 0.04 | 0.00 / 0.01 | 0.00 / 0.01 |
| 1.20 V | sg13g2_mux2_1 S (!A0&A1) | 2.95 | 0.01 / 0.11 | 0.01 / 0.03 | 0.01 / 0.03 | 0.00 / 0.01 | 0.01 / 0.00 |
| 1.20 V | sg13g2_mux2_1 S (A0&!A1) | 2.95 | 0.02 / 0.04 | 0.02 / 0.04 | 0.01 / 0.01 | 0.00 / 0.01 | 0.00 / 0.00 |
| 1.20 V | sg13g2_nand3_1 A (B&C) | 2.88 | 0.33 / 0.29 | 0.09 / 0.18 | 0.16 / 0.17 | 0.06 / 0.03 | 0.02 / 0.03 |
| 1.20 V | sg13g2_nand3_1 B (A&C) | 3.09 | 0.31 / 0.32 | 0.08 / 0.19 | 0.17 / 0.15 | 0.04 / 0.03 | 0.01 / 0.01 |
| 1.20 V | sg13g2_nand3_1 C (A&B) | 3.24 | 0.24 / 0.35 | 0.07 / 0.20 | 0.14 / 0.17 | 0.06 / 0.03 | 0.01 / 0.01 |
| 1.20 V | sg13g2_xor2_1 A (!B) | 2.89 | 0.05 / 0.16 | 0.02 / 0.07 | 0.03 / 0.06 | 0.01 / 0.02 | 0.01 / 0.01 |
| 1.20 V | sg13g2_xor2_1 A (B) | 4.87 | 0.21 / 0.44 | 0.05 / 0.12 | 0.04 / 0.09 | 0.01 / 0.04 | 0.00 / 0.01 |
| 1.20 V | sg13g2_xor2_1 B (!A) | 2.90 | 0.38 / 0.15 | 0.06 / 0.05 | 0.16 / 0.06 | 0.10 / 0.02 | 0.00 / 0.01 |
| 1.20 V | sg13g2_xor2_1 B (A) | 4.65 | 0.42 / 0.45 | 0.15 / 0.11 | 0.09 / 0.15 | 0.03 / 0.04 | 0.01 / 0.01 |
| 0.90 V | sg13g2_a21oi_1 A1 (A2&!B1) | 9.59 | 0.12 / 0.60 | 0.01 / 0.11 | 0.06 / 0.06 | 0.02 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_a21oi_1 A2 (A1&!B1) | 9.91 | 0.16 / 0.25 | 0.01 / 0.04 | 0.02 / 0.04 | 0.01 / 0.02 | 0.00 / 0.00 |
| 0.90 V | sg13g2_a21oi_1 B1 (!A1&!A2) | 4.74 | 0.64 / 0.76 | 0.27 / 0.12 | 0.10 / 0.12 | 0.02 / 0.03 | 0.02 / 0.01 |
| 0.90 V | sg13g2_a21oi_1 B1 (!A1&A2) | 4.74 | 0.58 / 0.73 | 0.24 / 0.09 | 0.08 / 0.12 | 0.03 / 0.03 | 0.01 / 0.01 |
| 0.90 V | sg13g2_a21oi_1 B1 (A1&!A2) | 4.76 | 0.58 / 0.72 | 0.29 / 0.09 | 0.08 / 0.12 | 0.02 / 0.03 | 0.01 / 0.01 |
| 0.90 V | sg13g2_buf_8 A | 2.00 | 0.02 / 0.02 | 0.01 / 0.01 | - / - | 0.00 / 0.00 | 0.01 / 0.01 |
| 0.90 V | sg13g2_inv_2 A | 2.61 | 0.07 / 0.03 | 0.04 / 0.00 | 0.03 / 0.02 | 0.02 / 0.05 | 0.00 / 0.01 |
| 0.90 V | sg13g2_mux2_1 A0 (!A1&!S) | 5.95 | 0.02 / 0.09 | 0.01 / 0.02 | 0.00 / 0.02 | 0.00 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_mux2_1 A0 (A1&!S) | 5.64 | 0.01 / 0.12 | 0.00 / 0.03 | 0.00 / 0.02 | 0.00 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_mux2_1 A1 (!A0&S) | 5.93 | 0.08 / 0.10 | 0.00 / 0.03 | 0.00 / 0.02 | 0.01 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_mux2_1 A1 (A0&S) | 5.65 | 0.05 / 0.13 | 0.01 / 0.04 | 0.00 / 0.02 | 0.01 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_mux2_1 S (!A0&A1) | 5.64 | 0.02 / 0.03 | 0.02 / 0.01 | 0.00 / 0.00 | 0.00 / 0.02 | 0.00 / 0.00 |
| 0.90 V | sg13g2_mux2_1 S (A0&!A1) | 5.63 | 0.05 / 0.03 | 0.03 / 0.01 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| 0.90 V | sg13g2_nand3_1 A (B&C) | 5.37 | 0.85 / 0.57 | 0.10 / 0.19 | 0.09 / 0.07 | 0.04 / 0.02 | 0.01 / 0.01 |
| 0.90 V | sg13g2_nand3_1 B (A&C) | 5.72 | 0.51 / 0.45 | 0.06 / 0.13 | 0.10 / 0.06 | 0.03 / 0.02 | 0.01 / 0.00 |
| 0.90 V | sg13g2_nand3_1 C (A&B) | 5.96 | 0.74 / 0.41 | 0.11 / 0.14 | 0.11 / 0.06 | 0.05 / 0.01 | 0.01 / 0.00 |
| 0.90 V | sg13g2_xor2_1 A (!B) | 5.58 | 0.07 / 0.14 | 0.02 / 0.05 | 0.00 / 0.02 | 0.00 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_xor2_1 A (B) | 9.91 | 0.23 / 0.33 | 0.00 / 0.05 | 0.03 / 0.04 | 0.01 / 0.03 | 0.00 / 0.00 |
| 0.90 V | sg13g2_xor2_1 B (!A) | 5.60 | 0.21 / 0.12 | 0.09 / 0.03 | 0.02 / 0.03 | 0.01 / 0.01 | 0.00 / 0.00 |
| 0.90 V | sg13g2_xor2_1 B (A) | 9.76 | 0.37 / 0.77 | 0.00 / 0.11 | 0.04 / 0.07 | 0.01 / 0.02 | 0.00 / 0.00 |

The worst figures per corner are:

| step | 1.2 V samples | 1.2 V smallest | 0.9 V samples | 0.9 V smallest |
|---|---|---|---|---|
| fit step (2 to 9.9 ps) | 0.46 | 0.201 | 0.85 | 0.29 |
| 2 ps | 0.27 | 0.11 | 0.12 | 0.04 |
| 1 ps, widths of the fit's step | 0.07 | 0.03 | 0.04 | 0.02 |
| 1 ps, own widths | 0.10 | 0.03 | 0.05 | 0.02 |

At 2 ps the four low-pulse states of sg13g2_a21oi_1 with B1 or A1 switching at 1.2 V fail (0.21 to 0.27). sg13g2_xor2_1 B with A low at 1.2 V kills a high pulse about 2.5 ps wider than its smallest one at every step and passes the next, so its curve is cut there.

## Cost

Seconds of the bisection and both trains for both polarities, at the committed step and by the 1 ps rule, and of the proof (its 0.2 ps runs and its runs at 1 ps). Each worker process ran one arc state at a time on a machine shared with other work (load average 6 to 8 on 8 cores), so the seconds compare within this study only.

| corner | arc state | fit step (s) | 1 ps (s) | proof (s) |
|---|---|---|---|---|
| 1.20 V | sg13g2_a21oi_1 A1 (A2&!B1) | 28 | 90 | 140 |
| 1.20 V | sg13g2_a21oi_1 A2 (A1&!B1) | 27 | 91 | 128 |
| 1.20 V | sg13g2_a21oi_1 B1 (!A1&!A2) | 29 | 67 | 127 |
| 1.20 V | sg13g2_a21oi_1 B1 (!A1&A2) | 43 | 85 | 108 |
| 1.20 V | sg13g2_a21oi_1 B1 (A1&!A2) | 38 | 83 | 122 |
| 1.20 V | sg13g2_buf_8 A | 33 | 60 | 75 |
| 1.20 V | sg13g2_inv_2 A | 22 | 44 | 48 |
| 1.20 V | sg13g2_mux2_1 A0 (!A1&!S) | 54 | 133 | 198 |
| 1.20 V | sg13g2_mux2_1 A0 (A1&!S) | 60 | 141 | 186 |
| 1.20 V | sg13g2_mux2_1 A1 (!A0&S) | 54 | 144 | 189 |
| 1.20 V | sg13g2_mux2_1 A1 (A0&S) | 61 | 143 | 178 |
| 1.20 V | sg13g2_mux2_1 S (!A0&A1) | 55 | 137 | 173 |
| 1.20 V | sg13g2_mux2_1 S (A0&!A1) | 59 | 143 | 174 |
| 1.20 V | sg13g2_nand3_1 A (B&C) | 27 | 71 | 138 |
| 1.20 V | sg13g2_nand3_1 B (A&C) | 24 | 77 | 135 |
| 1.20 V | sg13g2_nand3_1 C (A&B) | 33 | 91 | 120 |
| 1.20 V | sg13g2_xor2_1 A (!B) | 55 | 120 | 163 |
| 1.20 V | sg13g2_xor2_1 A (B) | 38 | 122 | 175 |
| 1.20 V | sg13g2_xor2_1 B (!A) | 48 | 127 | 219 |
| 1.20 V | sg13g2_xor2_1 B (A) | 39 | 133 | 198 |
| 0.90 V | sg13g2_a21oi_1 A1 (A2&!B1) | 17 | 106 | 156 |
| 0.90 V | sg13g2_a21oi_1 A2 (A1&!B1) | 20 | 109 | 143 |
| 0.90 V | sg13g2_a21oi_1 B1 (!A1&!A2) | 21 | 86 | 158 |
| 0.90 V | sg13g2_a21oi_1 B1 (!A1&A2) | 23 | 94 | 160 |
| 0.90 V | sg13g2_a21oi_1 B1 (A1&!A2) | 28 | 106 | 206 |
| 0.90 V | sg13g2_buf_8 A | 39 | 67 | 74 |
| 0.90 V | sg13g2_inv_2 A | 19 | 46 | 63 |
| 0.90 V | sg13g2_mux2_1 A0 (!A1&!S) | 35 | 136 | 213 |
| 0.90 V | sg13g2_mux2_1 A0 (A1&!S) | 36 | 135 | 218 |
| 0.90 V | sg13g2_mux2_1 A1 (!A0&S) | 34 | 137 | 224 |
| 0.90 V | sg13g2_mux2_1 A1 (A0&S) | 38 | 141 | 243 |
| 0.90 V | sg13g2_mux2_1 S (!A0&A1) | 41 | 146 | 208 |
| 0.90 V | sg13g2_mux2_1 S (A0&!A1) | 37 | 147 | 234 |
| 0.90 V | sg13g2_nand3_1 A (B&C) | 27 | 112 | 205 |
| 0.90 V | sg13g2_nand3_1 B (A&C) | 25 | 117 | 230 |
| 0.90 V | sg13g2_nand3_1 C (A&B) | 26 | 119 | 226 |
| 0.90 V | sg13g2_xor2_1 A (!B) | 34 | 141 | 239 |
| 0.90 V | sg13g2_xor2_1 A (B) | 21 | 132 | 233 |
| 0.90 V | sg13g2_xor2_1 B (!A) | 34 | 144 | 265 |
| 0.90 V | sg13g2_xor2_1 B (A) | 26 | 156 | 226 |

By cell and corner:

| corner | cell | arc states | fit step (s) | 1 ps (s) | proof (s) |
|---|---|---|---|---|---|
| typ_0p90V_25C | all | 20 | 581 | 2376 | 3924 |
| typ_0p90V_25C | sg13g2_a21oi_1 | 5 | 109 | 500 | 823 |
| typ_0p90V_25C | sg13g2_buf_8 | 1 | 39 | 67 | 74 |
| typ_0p90V_25C | sg13g2_inv_2 | 1 | 19 | 46 | 63 |
| typ_0p90V_25C | sg13g2_mux2_1 | 6 | 221 | 841 | 1340 |
| typ_0p90V_25C | sg13g2_nand3_1 | 3 | 78 | 348 | 662 |
| typ_0p90V_25C | sg13g2_xor2_1 | 4 | 115 | 573 | 963 |
| typ_1p20V_25C | all | 20 | 827 | 2103 | 2992 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 5 | 165 | 415 | 625 |
| typ_1p20V_25C | sg13g2_buf_8 | 1 | 33 | 60 | 75 |
| typ_1p20V_25C | sg13g2_inv_2 | 1 | 22 | 44 | 48 |
| typ_1p20V_25C | sg13g2_mux2_1 | 6 | 342 | 841 | 1097 |
| typ_1p20V_25C | sg13g2_nand3_1 | 3 | 84 | 240 | 392 |
| typ_1p20V_25C | sg13g2_xor2_1 | 4 | 180 | 502 | 756 |

Of the proof's 2992 s at 1.2 V, 2494 s went into the 0.2 ps bisection and its four widths, and of 3924 s at 0.9 V 3337 s. The rule's increase lies mostly in the trains (1159 s against 398 s at 1.2 V, 1421 s against 283 s at 0.9 V). The narrow bisection at 1 ps added 515 and 656 s to the fit's own bisection.
