# Exp channels at typ_1p20V_25C

Made by `efidel fit --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1 --jobs 2`, run on 2026-12-20 on this project's 8-core machine after the NLDM run named in reports/nldm_typ_1p20V_25C.md.

Each arc state is fitted at one characteristic point: the cell is driven by sg13g2_inv_2 from a ramp of 18.6 ps (20 to 80%) and loaded with two sg13g2_inv_2 inputs (13.39 fF). A ratio is an error over the bound, the larger of 5% and 2 ps, so a ratio above 1 is a miss.

## Misses

4 of 4 channels miss and stand in signoff/pending. None is in the released channel file.

- exp/typ_1p20V_25C/sg13g2_inv_2/A-Y: unseen points 3.64, smallest pulse high 2.80, low 3.13
- exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C: unseen points 3.79, smallest pulse high 1.34, low 0.65
- exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C: unseen points 5.17, smallest pulse high 1.03, low 0.95
- exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B: unseen points 5.67, smallest pulse high 0.66, low 0.94

## Multi-input against single-input

The worst unseen-point ratio of the single-input arcs is 3.64, and that of the multi-input arcs ranges from 3.79 to 5.67, so at this corner the multi-input cell fits worse than the inverter.

## Parameters and figures

| channel | Tp ps | tau_up ps | tau_down ps | Vth | unseen ratio | fitted ratio | involution residual s | cancellation distance ps |
|---|---|---|---|---|---|---|---|---|
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | 4.95 | 49.63 | 38.32 | 0.459 | 3.64 | 5.89 | 7.4e-63 | 0.54 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | 7.03 | 98.63 | 136.20 | 0.417 | 3.79 | 5.67 | 1.4e-62 | 5.14 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | 9.23 | 124.11 | 128.17 | 0.370 | 5.17 | 8.48 | 2.4e-63 | 7.35 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | 10.36 | 156.29 | 116.36 | 0.323 | 5.67 | 10.79 | 2.0e-64 | 7.60 |

## Per edge

The smallest pulse is the width at the cell's input. Its ngspice figure comes from a 14-step bisection, the model's from the root of the output width. The history error is the steady delay after 1 us of quiet less that after 1 ns.

| channel | pulse | cancelled edge | smallest ngspice ps | smallest model ps | ratio | history error of that edge ps |
|---|---|---|---|---|---|---|
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | high | rise | 35.39 | 29.80 | 2.80 | 0.000 |
| exp/typ_1p20V_25C/sg13g2_inv_2/A-Y | low | fall | 36.79 | 30.53 | 3.13 | 0.000 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | high | rise | 111.59 | 119.06 | 1.34 | 0.000 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/A-Y@B&C | low | fall | 55.03 | 53.25 | 0.65 | 0.000 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | high | rise | 121.23 | 127.47 | 1.03 | 0.000 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C | low | fall | 60.19 | 57.32 | 0.95 | 1.917 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | high | rise | 127.39 | 131.60 | 0.66 | 0.000 |
| exp/typ_1p20V_25C/sg13g2_nand3_1/C-Y@A&B | low | fall | 63.90 | 60.91 | 0.94 | 3.575 |
