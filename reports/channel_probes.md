# Exp channel fits away from the characteristic point

These probes ask whether the misses in `reports/channels_typ_1p20V_25C.md` come from the chosen characteristic point. Each row is one arc (the first arc of the cell) fitted by `efidel.fit.fit_arc`, the code that `efidel fit` runs for every arc, at the driver ramp and load given. They were run on 2026-12-20 at typ_1p20V_25C. The command `efidel fit --corner typ_1p20V_25C --cells CELL --slew S --load L` runs the same fit for every arc of a cell.

| cell and arc | driver ramp ps | load fF | unseen ratio | fitted ratio | smallest pulse ratio, high and low |
|---|---|---|---|---|---|
| sg13g2_inv_2 A | 18.6 | 1.0 | 2.99 | 4.77 | 2.63, 3.66 |
| sg13g2_inv_2 A | 18.6 | 13.4 | 3.64 | 6.01 | 2.78, 3.11 |
| sg13g2_inv_2 A | 18.6 | 53.6 | 3.65 | 5.42 | 0.28, 0.37 |
| sg13g2_inv_2 A | 60 | 1.0 | 4.72 | 10.13 | 8.96, 8.77 |
| sg13g2_inv_2 A | 60 | 53.6 | 5.10 | 10.30 | 1.25, 1.13 |
| sg13g2_inv_2 A | 200 | 13.4 | 11.29 | 31.54 | 9.76, 9.85 |
| sg13g2_nand3_1 A | 18.6 | 1.0 | 7.60 | 11.40 | 0.82, 5.62 |
| sg13g2_nand3_1 A | 18.6 | 13.4 | 3.79 | 5.90 | 1.33, 0.63 |
| sg13g2_nand3_1 A | 60 | 13.4 | 6.62 | 12.34 | 0.69, 2.44 |

No point brings an exp channel within its bound, and slower driver ramps make every fit worse. The reason shows at the cancellation edge. With the driver fed at 60 ps, sg13g2_inv_2 into 13.4 fF kills pulses up to 56.0 ps wide at its input, while its steady delay is 34.9 ps, so the cancellation point `T* = D_min - d1` lies at +21 ps. At 18.6 ps it still lies at +2.3 ps. An exp channel always cancels at `T* = -Tp`, at or below zero, and any causal involution channel cancels below zero, so none can follow a cell that kills pulses longer than its own delay. The runt pulses from the driver are too slow and too low to switch the cell although they cross 50%.

The first fits used a 60 ps ramp into the driver. After these probes the characteristic point became the kit's fastest ramp (18.6 ps) with two sg13g2_inv_2 loads, the case with the sharpest input pulses. It still misses, and the pending list names each channel with the figure measured there.
