# Second review: verdicts

Every case was checked with `python3 doc/review_cases.py` (exact exp channels in numpy, and for case 1 the analog channel on a 1 fs grid). All five hold. Case 5 is fixed by the channel fits, and the other four touch parts that are not built yet.

1. Cancelled pulse forgets the partial recovery and kills the next pulse: not built yet (brief:simulator-cancel-recovery).
2. Per-event slew solve breaks the involution and shifts the smallest pulse: not built yet (brief:channel-solve-per-instance).
3. Channel load grid stops far below what buf_8 drives: not built yet (brief:channel-load-grid).
4. A channel missing from both the channel file and the pending list passes: not built yet (brief:channels-bench-expected-arcs).
5. The NAND circuit needs missed channels that the released file leaves out: fixed. `efidel fit` writes listed misses to a separate `CORNER.missed.json`, marked as never released and committed under `models/channels/`, and CI refits them on every run; the circuits that will read it stand under brief:circuits.

## Rules for the parts not built yet

| case | rule |
|---|---|
| 1 | After a cancellation the channel's `t_last` is the cancelling transition's own computed time `t + delta(T)`, or minus infinity when T is at or below the domain edge, and the cancelled pair is removed from the output only. The pulses bench includes a closely spaced two-pulse case, and a simulator test holds the exp train of case 1 to the analog channel (rise 30.64 ps, fall 43.37 ps). |
| 2 | The simulator solves one channel per instance, arc and side state, taking each edge's Liberty delay and waveform at that edge's own input slew, and uses it for both edges. The involution check runs on these solved channels as well as on the fitted ones. |
| 3 | Each cell's channel load grid runs from 1 fF to the cell's `max_capacitance`, and a lookup outside the grid in load or slew is an error that names the instance, never a clamp. The channels bench tests a point in the last load interval. |
| 4 | The channels bench derives every expected channel (corner, cell, arc, side state and instance) from the locked cells and corners, and fails unless each one is in the released channel file or named by a `channel:` row of `signoff/pending`. |
| 5 | Missed channels are committed per corner in a separate, marked file that only the circuit runs and the re-measurement of their pending rows read, and that is never released. A listed channel that now meets its bound is reported. |
