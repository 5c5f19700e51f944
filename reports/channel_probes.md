# Exp channel fits away from the characteristic point

These probes ask whether the misses in the exp channels of the report "Involution channels at typ_1p20V_25C" come from the chosen characteristic point. Each row is one arc (the first arc of the cell) fitted by `efidel.fit.fit_arc` as it then stood, the code that `efidel fit` ran for every arc, at the driver ramp and load given. They were run on 2026-12-20 at typ_1p20V_25C. The command `efidel fit --corner typ_1p20V_25C --cells CELL --slew S --load L` ran the same fit for every arc of a cell.

The rows were measured before the pulse bench put a conditioning pulse ahead of the measured pulses, and only exp channels were fitted. They have not been rerun since, so they stand as they were measured.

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

No point brings an exp channel within its bound, and slower driver ramps make every fit worse. The reason shows at the cancellation edge, where the cancellation point is `T* = D_min - d1`, the smallest pulse at the cell's pin that propagates less the steady delay of its first edge. In these probes, with the driver fed at 60 ps, sg13g2_inv_2 into 13.4 fF killed pulses up to 56.0 ps wide at its input while its steady delay was 34.9 ps, so T* lay at +21 ps. An exp channel always cancels at `T* = -Tp`, at or below zero, and any causal involution channel cancels below zero, so none can follow a cell that kills pulses longer than its own delay.

## Cancellation behind the driver and behind an ideal ramp

We measured T* of sg13g2_inv_2 A to Y again on 2026-12-20 at typ_1p20V_25C, once with the usual bench (the pin driven by sg13g2_inv_2 from an 18.6 ps ramp) and once with the pin driven directly by an ideal ramp of 18.6 ps (20 to 80%). The load was two sg13g2_inv_2 inputs, 13.39 fF. The pulse bench now puts a conditioning pulse ahead of the measured pulses, so every measured pulse follows the quiet time (2 ns here) after a transition. Each bench ran the arc through `efidel.fit.measure_arc`, which bisects the smallest pulse in 14 steps and takes the steady delays from its pilot pulse. The script was run from the project root and is not kept in the repository. For the ideal bench it was

```python
from efidel import arcs, corners, fit, pulses

corner = corners.find("typ_1p20V_25C")
bench = pulses.IdealPulseBench("sg13g2_inv_2", corner, "build/runs/probes/sg13g2_inv_2-ideal")
(arc,) = arcs.cell_arcs("sg13g2_inv_2", bench.ports)
record = fit.measure_arc(bench, arc, 18.6e-12, fit.characteristic_load("build", corner))
```

and the driver bench was the same with `pulses.PulseBench` and the run folder `build/runs/probes/sg13g2_inv_2-driver`. `measure_arc` ran 39 transients on each bench, at a 2 ps step, in 55 s behind the driver and 34 s on the ideal bench. The figures below are from those two runs.

| figure, ps | behind sg13g2_inv_2 | ideal ramp |
|---|---|---|
| steady delay, output fall | 33.09 | 29.89 |
| steady delay, output rise | 33.95 | 34.31 |
| smallest high pulse at the pin | 35.39 | 35.90 |
| T* of the high pulse | +2.31 | +6.01 |
| smallest low pulse at the pin | 36.77 | 39.07 |
| T* of the low pulse | +2.82 | +4.76 |
| cancellation distance | 0.51 | 1.25 |

The ideal ramp gives a larger T*, not a smaller one, so runt pulses from the driver do not explain T* > 0. Neither are the smallest pulses runts. In a second bisection in the same runs, from a 1 to 200 ps bracket, the smallest pulses behind the driver reached 1.125 V (high pulse) and 0.028 V (low pulse) at the pin, and those of the ideal bench went from rail to rail, since they are wider than the ramp's 31 ps from rail to rail. That bisection found pin widths within 0.08 ps of the table's. The steady delays of the ideal bench agree within 0.05 ps with the NLDM tables of sg13g2_inv_2 read from build/char/typ_1p20V_25C at 18.6 ps, interpolated linearly in load.

The cell responds to the whole of an input edge, not to its 50% crossing. We compared the output of the smallest pulse with that of a 500 ps pulse on the ideal bench (run folder `build/runs/probes/sg13g2_inv_2-ideal/divergence`). The second edge of the pin starts 15.5 ps before its 50% crossing, and from then on the transistor that pulls the output loses drive. The two outputs part by 10 mV at 25.4 ps (high pulse) and 30.1 ps (low pulse) after the first pin crossing, before the steady output crossing at 29.9 and 34.3 ps. At the time of the steady crossing the output of the smallest pulse is still 69 and 52 mV short of 50%. It just touches 50% some 9 to 11 ps after the steady crossing and turns back 4 to 5 ps after the second pin crossing. A channel lets each edge act only from its 50% crossing on, so a causal involution channel (one with `delta(0) > 0`) cancels only below zero. The free channel is not held causal, and its cancellation point lies at +1.97 ps (same report). Behind the driver the pin edges are faster, 15.3 ps rising and 11.2 ps falling (20 to 80%, measured on a 500 ps pulse in `build/runs/probes/sg13g2_inv_2-driver/turnaround`), so the second edge begins closer to its 50% crossing and T* is smaller. The +21 ps the probes above found with a 60 ps ramp into the driver fits the same picture, but the pin edges of that case were not measured.

The first fits used a 60 ps ramp into the driver. After these probes the characteristic point became the kit's fastest ramp (18.6 ps) with two sg13g2_inv_2 loads. The exp channel still misses there, and the pending list names it with the figure measured there.
