Characterisation method
=======================

Efidel measures every number it writes in ngspice, on the kit's own transistor netlists (``sg13g2_stdcell.spice``) with the kit's device models. This page describes how a cell becomes an NLDM Liberty entry, and then the rules that the parts not built yet must follow.

Testbench
---------

Each cell at each corner gets one testbench (``efidel/decks/cell.sp``), which serves the NLDM runs and the pulse runs alike, so the models are read once per cell and corner. It holds the cell, an ideal supply, a capacitor on the output, an ideal PWL source on every input and one sg13g2_inv_2 driver fed by a PWL source of its own. Each input reaches its source through a 1 ohm resistor and the driver's output through a 1e15 ohm one, and ``alter`` on these two resistors closes one and opens the other. The driver has a supply of its own, so the leakage runs see only the cell's. The deck loads the kit's ngspice corner libraries with the sections that a tt corner uses (``mos_tt`` for low- and high-voltage MOS, ``res_typ``, ``cap_typ``, ``hbt_typ``, ``dio_tt``) and the bond-pad library, which is what the sign-off command loads for the same corner. The PSP, R3 and varactor OSDI models are loaded before the deck.

A worker process owns one libngspice (``efidel/ngspice.py``, through ctypes, with ``num_threads=1``) and one run folder, ``build/runs/CORNER/CELL/``, which holds the deck as it was loaded and the whole ngspice log. The worker runs the cell's NLDM points first and then its pulses on the same loaded circuit. Every NLDM point and every pulse run is set by ``alter`` on the PWL sources, the switches and the load capacitor, so no run reloads the circuit. The source that a run leaves idle (the driver's input for an NLDM point, the related input's ideal source for a pulse run) first goes back to the deck's flat PWL, because the breakpoints of the last edge on it move the next run's time steps. Without that, the fall delay of sg13g2_inv_2 at one point moved from 39.8920 to 39.9011 ps after a pulse run, and a test runs a point, a pulse and the point again and asks for identical delays. A pulse run used to set about 110 parameters with ``alterparam`` and reload the circuit with ``reset``, which took 14 to 20 ms a run. A run that fails, does not converge, or leaves a waveform that cannot be measured raises an error naming the cell, arc, side state, slew, load and the log. It never becomes a value.

The idle driver costs time in every NLDM run, since ngspice evaluates its transistors at every step. With a driver on every input, the NLDM points of sg13g2_nand3_1 took twice as long as without, so the deck has one driver, which is switched onto the related input of a pulse run while the side inputs stay on their ideal sources.

Arcs and side states
--------------------

The logic of each cell is written in ``efidel/arcs.py`` as a Liberty function. An arc from input X is measured in every assignment of the other inputs that makes the output follow X, and each such side state is one ``timing`` group with its ``when``. For example, ``sg13g2_xor2_1`` A is measured with B low (positive unate) and with B high (negative unate), and ``sg13g2_a21oi_1`` B1 in three states of A1 and A2. A default group without ``when`` follows, holding entry by entry the delay of the slowest state and the transition of that same state. The six cells have 20 arc states in all.

Stimulus
--------

Each output edge of a table entry is measured from the DC operating point of its input state. One transient holds the switching input at its starting level, starts the edge 10 ps into the run, and ends after the point's window: two delays plus two output transitions, the longer edge of each. Every crossing of an output edge lies within one delay and one transition after its input ramp, so the window holds twice what the delay and the transition need. A second transient does the same for the other input edge, so a point takes two measuring runs. Each edge is a straight ramp whose 20 to 80% time is the table's slew, so it runs ``slew / 0.6`` from rail to rail. Sign-off measures each arc the same way, in a transient that starts from the operating point with the edge a fraction of a nanosecond in.

The tables used to hold the state 2 ns after the previous edge, but the inner nodes of a stack keep drifting for much longer than any quiet time we could afford. On sg13g2_nand3_1 C at 0.9 V, 18.6 ps and 1 fF, the fall delay is 112.59 ps after 2 ns of quiet, 114.51 after 8 ns, 115.87 after 32 ns and 117.54 after 128 ns, and 122.58 ps from the operating point, whose limit is 6.13 ps (probe on this machine, 2 ps step up to 8 ns and 5 ps beyond). At 1.2 V the same change moved the tables of sg13g2_nand3_1 C by up to 1.16 times the limit in delay and 1.65 times in transition (the fall delay at 283 ps and 1 fF went from 117.30 to 124.52 ps), and those of sg13g2_xor2_1 B with A high by 1.10 and 1.33 times, each at the lightest load (both cells rerun on their committed grids). A longer quiet time would only have moved the tables part of the way, so the tables now describe the state that sign-off measures. The pulse runs start from the operating point too (Pulse testbench, below), and the history error of each channel gives the drift between 1 ns of quiet and the operating point.

A point takes one measuring run per edge, at a tail and largest step predicted before it runs. In the first round every row of the grid (one arc and slew) gets a pilot pair of transients at a 20 ps step at its lightest and its heaviest load, in a window that starts at 2 ns after the ramp and doubles, at most five times, until both edges complete. The tail of each point of the row is the window of figures taken straight in log(figure) against log(load) between the two pilots, times 1.05, and its step is the NLDM rule's step of figures taken straight in load, times 0.8. Points between grid points and points that refinement adds are predicted the same way from the measured points around them, on the two nearest slews, with the longer tail and the finer step of the two. Each measuring run then checks its own figures: where they need a longer tail or a finer step, or an edge lies past the window, the point runs once more at settings from its own figures and must hold there, and the repeat is counted in the record (``window_repeats``). A single pilot per point, as before, took 4.1 to 4.6 runs per point, and a single pilot shared along a row would hold at only 8 to 49% of its points, because the window grows from 0.34 ns at 1 fF to 19.2 ns at 300 fF on sg13g2_a21oi_1 A1 at 18.6 ps. On the committed grids of both corners (5990 points), figures straight in log(figure) never put the window more than 5% short, where straight in load they put it short at 4133 points, and figures straight in load with a margin of 0.8 put the step too coarse at 3 points, where straight in log(load) they did so at 3599. The tail's overestimate (1.5 times the need at the median point) costs time, so the tables are faster than with a pilot per point only by the runs they leave out.

We keep the kit's thresholds: delays between 50% crossings, transitions between 20% and 80%, and ``slew_derate_from_library : 1``. The header reader refuses a library that states other thresholds.

Simulator settings
------------------

Transients use gear integration at ``reltol=1e-3`` and ``trtol=0.15``. The largest time step of the measuring run is the tightest arc limit among the pilot's delays and transitions (the larger of 5% and 2 ps), and at most 20 ps. The limit chosen is that of the specification, as applied by sign-off. A fixed 20 ps step left transitions of sg13g2_inv_2 up to 0.86 ps off a run at 0.2 ps and ``reltol=1e-4`` (a third of the limit at 100 ps slew and 20 fF), and a fixed 2 ps step cost up to 2 s a point at heavy loads. With the step tied to the limit, every delay and transition in ``tests/test_characterise.py`` lies within a fifth of the limit of the fine run.

Grid
----

The index is geometric, from the kit's fastest slew (18.6 ps) to the corner's slew top in 10 points, and from 1 fF to the output's ``max_capacitance`` in 12 points. The ``max_capacitance`` is the design limit that the kit's typical library states for that pin, at both corners. It is read at run time, and no table value is taken from the kit's files.

Every output of the library drives some input of it, so no output transition may run past the slew index, which is also every input's ``max_transition``. The slew top is the kit's 2.5 ns at the nominal corner, where the slowest transition is 2499.3 ps (sg13g2_a21oi_1 B1 with A1 high, rising into 300 fF). At 0.9 V the slowest is the sg13g2_nand3_1 fall into its 300 fF, 5.23 ns behind a 2.5 ns input and 5.31 ns behind a 6 ns one, so the index there ends at 6 ns. ``efidel liberty`` refuses a library whose slowest transition passes the lowest slew top of its cells, naming the arc.

Sign-off compares the table with ngspice between grid points as well, so we check that first. Every grid cell's middle point is simulated, and bilinear interpolation of the four corners is compared with it, for the delay and the transition of both edges in every side state. Where it misses by more than half the arc limit, the two intervals of that cell are split at their middles and the check runs again, for at most three rounds and at most 16 points per axis. A miss of the whole limit after that stops the build. The worst ratio and the count of grid cells left above half the limit are recorded with the tables. At 0.9 V the cap binds after the first round on sg13g2_inv_2 and sg13g2_a21oi_1, which keep three grid cells and one above half the limit (worst 0.57 and 0.53).

Capacitance and leakage
-----------------------

Input capacitance is the charge that the input source delivers over a rising and a falling edge at the fastest slew into 1 fF, divided by the supply, averaged over the pin's side states. Both edges integrate over the same time after their start, the ramp and the longer window of four delays plus five transitions, because the inner nodes of a stack keep drawing charge through the input long after its edge. That point alone runs in the longer window. Integrated over a whole quiet time instead, the fall charge of sg13g2_nand3_1 B and C was 0.5 and 0.6% larger. Starting from the operating point moved the pin capacitances by up to 2.3% at 1.2 V (sg13g2_nand3_1 C rise 2.1% up, sg13g2_xor2_1 B rise 2.3% down). A test compares it with the time that a 20 kohm source takes to charge the pin to half the supply. Leakage is the power that all sources deliver at the DC operating point, in each of the cell's input vectors, and the cell's figure is their mean.

Involution channels
-------------------

A channel is the analog model of the involution paper: a pure delay ``Tp``, a slew-rate limiter that follows a rising or a falling waveform, and a comparator at ``Vth`` ("The Involution Tool for Accurate Digital Timing and Power Analysis", Section II-A). Every instance lives in ``efidel/channels/`` on one base, and a channel file names its instance, so the fit, the report and the release never branch on it. Each instance is fitted to the same samples of each arc state.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Instance
     - Delay functions
     - Parameters in the channel file
   * - exp
     - from ``f_up(t) = 1 - exp(-t / tau_up)`` and ``f_down(t) = exp(-t / tau_down)``, evaluated with ``log1p`` and ``expm1``
     - ``tp``, ``tau_up``, ``tau_down``, ``vth``
   * - hill
     - from ``f_up(t) = t^n_up / (t^n_up + tau_up^n_up)`` and ``f_down(t) = tau_down^n_down / (t^n_down + tau_down^n_down)``
     - ``tp``, ``tau_up``, ``tau_down``, ``n_up``, ``n_down``, ``vth``
   * - free
     - the curve ``q(p)`` below, with ``delta_down`` the conjugate of ``delta_up``
     - ``steady_up``, ``steady_down``, ``knots``, ``shape``, ``slope_left``, ``slope_right``

``delta_up(T)`` runs from minus infinity at its domain edge ``T = -delta_down(inf)`` up to its steady state, and at or below the edge it is minus infinity, so a transition there always cancels. Note that the request writes the involution as ``delta_down(-delta_up(T)) = T``. The outer minus sign was lost in the copied text, and an exact channel gives ``-T`` for it. We check ``-delta_down(-delta_up(T)) = T`` and its mirror.

Hill channel
~~~~~~~~~~~~

Solving the limiter for the Hill waveforms gives, at ``Vth = 0.5``, ``delta_up(T) = Tp + tau_up - tau_up (tau_down / (T + Tp + tau_down))^(n_down / n_up)``, and ``delta_down`` with the edges exchanged. The delay functions therefore see only the ratio of the exponents, and another ``Vth`` only rescales the taus. The fit holds ``Vth`` at 0.5 and ``n_up`` at 1, fits ``Tp``, both taus and ``n_down`` (which is then the ratio, between 0.05 and 20), and the report gives ``n_down / n_up``. It starts from ``n_up = n_down = 1``, taus from the output transitions (20 to 80% of a Hill edge with ``n = 1`` takes 3.75 tau) and ``Tp`` from the steady delays.

Free channel
~~~~~~~~~~~~

The exp and Hill shapes cannot bend where a cell bends near its cancellation point, so the third instance is a free involution. It is described in the coordinates ``p = T + delta_up(T)``, the time from one output transition to the next, and ``q = T - delta_up(T)``. A rise sample ``(T, d)`` lands at ``(T + d, T - d)`` and a fall sample at ``(-(T + d), T - d)``, so both edges lie on one curve ``q(p)``: the rise samples at ``p > 0`` and the fall samples at ``p < 0``. ``delta_down`` is the conjugate of ``delta_up`` (``delta_down(T) = -delta_up^-1(-T)``), so the channel is an involution by construction.

The slope of the curve is ``dq/dp = tanh(s(p))``, where ``s`` is piecewise linear through the knots and straight beyond them with the positive slopes ``slope_left`` and ``slope_right``. ``|dq/dp| < 1`` everywhere, which is exactly the condition for a strictly increasing ``delta_up``, and the integral of ``tanh`` over a straight run of ``s`` is a difference of ``ln cosh``, so the curve is evaluated in closed form. The tails tend to the lines ``q = p - 2 steady_up`` and ``q = -p - 2 steady_down``. The channel file holds ``shape``, and the constant that is added to it to join both tails is solved when the channel is read, so both steady states hold exactly. The cancellation point is ``T* = q(0) / 2``, the same for both edges, and ``delta(T)`` is found from ``p + q(p) = 2 T`` by Newton steps kept inside a bracket (the left tail in closed form).

The steady states are the measured ones. The knots are one at ``p = 0`` and, on each side, the output width of every second fitted sample of that edge counted from the smallest, with the widest always a knot, so 16 fitted widths give nine knots a side. A knot therefore never lies in a gap between samples, where the curve could swing freely (geometric knots did so between the two smallest rise widths of sg13g2_xor2_1 A with B high). The fit is least squares of the shape and both tail slopes, with tolerances of 1e-12, parameters scaled by the norms of the Jacobian's columns, and at most 1000 evaluations. A penalty of 0.3 times each change of ``ds/dp`` from one run to the next, times the span of the two runs in ps, keeps the curve smooth where samples are sparse. A straight ``s``, which an exp channel has far from its cancellation point, costs nothing. The fit runs twice. The first run starts from the exp channel fitted to the same samples (``s = -ln(delta')/2`` on the rise side) with a bending weight of 1, and the second starts from its solution with the working weight of 0.3. Both must converge, and the evaluations of both are counted.

The two runs are there so that the fit ends at its minimum whatever the processor. On sg13g2_xor2_1 A with B low, the arc state with the highest floor at both corners (8.47 and 12.31 in the committed run), a single run from the exp curve shrank its steps to about 1e-4 in a curved valley and stopped at 1000 evaluations. Where it stopped followed the processor's rounding: on identical samples one machine converged after 153 evaluations (unseen 4.14) and another stopped at the limit (unseen 4.41, and 4.32 with another OpenBLAS kernel), and moving every sample by 1e-15 of itself gave 4.41, 4.35 and 3.78 on one machine. With the scaling alone 39 of the 40 free fits of the committed records converged, and with the stiffer first run all 40 did, in at most 390 evaluations. The exp and Hill fits take the same tolerances and scaling, and converged in at most 24 of their 200 evaluations. With every sample of every arc state moved by 1e-15 of itself either way, no figure of the channel files changed and the unseen ratios of converged fits moved by at most 7e-4 (a script calling ``fit.fit_record`` and ``fit.figures``, run on 2026-12-22 on the committed records before and after the near widths and not kept in the repository; a test repeats it on two arc states). Rounded to the nearest 0.01, two figures still fell on both sides of a rounding edge: the Hill unseen ratio of sg13g2_xor2_1 A with B low at 0.9 V (27.5748 to 27.5750) and the free channel's high smallest-pulse ratio of sg13g2_a21oi_1 B1 with A1 and A2 low at 0.9 V (about 0.455). A row's leading figure, which ``efidel run`` reads, rounds up and is 27.58 in every case for the first, though the fit's own figure printed beside it can read 27.57 or 27.58. The second is no miss and stands in no row, and neither changes a figure of the channel files, which holds ratios to 0.1. The records of the measurement-cost change, whose pulses run from the operating point, were checked the same way on 2026-12-22: all 120 fits converged (the free ones in at most 226 evaluations, exp and Hill in at most 24), and with every sample moved by 1e-15 either way no figure of the channel files changed. One ratio rounded to 0.01 lay on a rounding edge: the Hill unseen ratio of sg13g2_mux2_1 A1 with A0 and S high at 0.9 V read 15.37, 15.37 and 15.36, so the fit's own figure that its row prints beside the leading one can differ by 0.01 from one machine to another, while the leading figure, rounded up, reads 15.37. The leading figure itself lies on an edge for the free channel of sg13g2_xor2_1 A with B low at 0.9 V, whose unseen ratio of 7.440005 rounds up to 7.45 and, with the samples moved by -1e-15, to 7.44. The test that holds the row figures under that move fails on it and stays in, listed as a miss in ``signoff/pending``. Three other fits were tried on the same records and dropped: L-BFGS-B on the cost converged in 1 of 69 fits within 1000 evaluations (23 arc states with three perturbations each, before that study was stopped), damped Newton steps with the full finite-difference Hessian still crawled on sg13g2_xor2_1 A with B low at 1.2 V (cost 83 to 75.6 in 60 steps), and a first run at a weight of 3 stopped on sg13g2_xor2_1 B with A low at 0.9 V in two of three perturbations.

The rule sees only the fitted samples, but its knot spacing and weight were chosen among fixed candidates (geometric knots, 5 to 12 a side, and knots at every, every second or every third width, each with weights from 0.001 to 1) by their unseen figures on the samples of the previous committed run of both corners, so those figures were not unseen for it. Two-fold cross-validation over the fitted widths was tried and dropped, because it picked the heaviest weight almost everywhere and cost four times as much. On those samples the rule brought 10 of the 19 arc states whose floor is below 1 within the bound, against 5, the worst from 5.11 to 2.92, and every free fit converged, against 7 of 40 that stopped at the evaluation limit. It moved some passing states up (sg13g2_inv_2 A at 1.2 V from 0.34 to 0.59) and some above the floor down. The free fits of both corners took 33 s instead of 178 s on one process. The earlier rule (five geometric knots a side and a weight of 0.1) had its knot count fixed before any unseen sample was seen, and its penalty form changed once after the first figures had been seen. On exact samples of a Hill channel with ``n_down / n_up = 0.3``, still 11 ps short of its steady state at 600 ps, the rule comes within 0.05 of the bound at widths it never saw, and the earlier one within 0.14.

Involution floor
~~~~~~~~~~~~~~~~

No involution channel can come closer to a cell than the cell itself allows. From all samples of an arc state, fitted and unseen, ``efidel/channels/floor.py`` finds the least ratio at which one strictly increasing ``delta_up`` with its conjugate ``delta_down`` passes every sample. A rise sample may move vertically by its bound times the ratio, and a fall sample, mapped to the point ``(-d, -T)`` of ``delta_up``, horizontally by its own. Each sample gives a lower and an upper bound on ``delta_up`` at some ``T``. A strictly increasing curve meets them when every lower bound lies below every upper bound right of it, and does not exceed one at its own position, and a sweep from left to right decides that. Bisection on the ratio with 60 steps gives the floor. Because the bounds are bounds on one increasing function at single points, the sweep's answer equals the largest floor of any pair of samples, and a test holds the two equal on random sample sets. For example, in the samples of an earlier run, the sg13g2_nand3_1 A rise sample ``(-7.58, 8.25)`` ps and fall sample ``(-2.44, 4.09)`` ps conflict, and the pair is resolved by moving the fall 3.49 ps across (1.745 of its 2 ps bound) or the rise 5.81 ps down, so its floor is 1.745.

Pulse testbench
~~~~~~~~~~~~~~~

The pulse runs use the same deck, with the driver switched onto the related input and the side inputs held at their levels by their ideal sources, as in the NLDM runs. The driver's input source carries one pulse, so one deck serves every arc and side state. Times are taken at the 50% crossings of the cell's own input and output pins. ``efidel/decks/pulses_ideal.sp`` drives the pins directly with ideal ramps, for probes.

Every pulse runs in a transient of its own from the DC operating point of the input state before it, as every NLDM edge does and as sign-off measures an arc. The driver's input rests at its level, ramps 10 ps into the run and returns after the pulse's width, and the run ends a tail after the driver's last ramp. The tail is the need of the arc's own wide pulses (four delays plus five transitions, to the picosecond above). At the end of the run the output must lie within 2% of the supply of its idle rail, or the run is an error that names the cell, arc, polarity and width, so no sample is ever taken from a truncated run. The pulse runs used to sit in trains with 2 ns or more of quiet between pulses, after a conditioning pulse, and most of their time steps fell in those quiet times. The same pulse from the operating point took 28 ms against 110 ms in a train on sg13g2_inv_2 at 1.2 V, and 74 against 190 ms on sg13g2_nand3_1 A (review probe at a 1 ps step). The quiet time also described neither state: the inner nodes of a stack were still drifting after it, while the Liberty starts from the operating point.

Each arc state is fitted at one characteristic point: the driver is fed from a ramp at the kit's fastest slew (18.6 ps), and the output is loaded with a 13.39 fF capacitor (12.90 fF at typ_0p90V_25C), twice the Liberty capacitance of an sg13g2_inv_2 input. That capacitance is the charge over the swing in a long window (Capacitance and leakage), and part of that charge flows after the driver's edge has crossed 50%, so two real sg13g2_inv_2 inputs load a driver less than the capacitor does. The channels are fitted and played back at the capacitor only. A wide pulse of each polarity, first at a 20 ps step in a window that doubles from 2 ns until the output settles, and then at the samples' own step with the need of the first as its width and tail, gives the steady state. The output of a wide pulse must lie within 2% of the supply of the other rail when the driver's second ramp starts. That check is taken before the cell's input moves, since the input edge couples into the output (sg13g2_inv_2 dips 64 mV below ground as its input starts to rise). The first edge of each wide pulse starts from the operating point, and its delay is the steady delay ``d1`` of that output edge, measured once per arc state, polarity and point. Every sample of that polarity takes ``T = D - d1`` from it. A short pulse's own first edge lies away from ``d1`` (4.98 ps late on the smallest high pulse of sg13g2_inv_2 A at typ_1p20V_25C), and that difference is the data of the pulse shift. Taking it as ``d1`` instead would move that pulse's cancellation point ``T* = D_min - d1`` from +2.23 to -2.75 ps, so the model would pass pulses that the cell kills. Each wide pulse's transition is the 20 to 80% time of that first edge.

Time step of the pulse runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Near the cancellation point the output is a runt whose 50% crossing moves with the time grid. Every pulse run takes the NLDM rule's largest step from the pilot's delays and transitions (the tightest arc limit, at most 20 ps) with a truncation-error tolerance of 0.01 against the deck's 0.15, so the step grows between edges and stays fine on them. The tolerance is set with ``option trtol`` before each transient. A tolerance of 0.02 at the same largest step failed the proof on sg13g2_a21oi_1 B1 with A1 and A2 low at 0.9 V (a low-pulse sample 0.206 of the bound off), and 0.01 passed it at 0.096, in 26.7 s for the arc state with its proof against 37.6 s at a largest step of 2 ps and 45.8 s at 1 ps (probe on this machine). Every step is rounded to three significant digits where it is chosen, and the ``tran`` line writes exactly that number, so the deck and the record hold the same step. The deck used to write the step to four digits while the record held more (4.872 against 4.8724 ps), which alone moved samples of sg13g2_xor2_1 A with B high near cancellation by up to 0.30 of the bound.

A step proof per arc state and polarity (``efidel/convergence.py``) shows that the step converges where it matters. The fit's own smallest pulse and the three fitted widths nearest it, run at the working step, are run again at a largest step of 0.2 ps from the same driver widths and at the same tolerance, so that the proof judges the very samples that the fit uses. Near the threshold ``delta`` rises by about 11 ps per ps of ``T``, so each working-step sample is judged by the smaller of its vertical and horizontal distance from the piecewise-linear curve through the 0.2 ps samples, over the bound of its own 0.2 ps sample, as the floor judges its pairs. The curve starts at the threshold, at the widest 0.2 ps pulse that died, where the output width is zero, and a runt whose delay lies below every delay of the curve is judged by its distance from that edge. No curve bridges a width that dies between two that propagate. In the records of an earlier run, sg13g2_xor2_1 B with A low at 1.2 V killed a pulse about 2.5 ps wider than its smallest one and passed the next. The smallest pulse is bisected again at 0.2 ps, from a bracket 0.5 ps either side of the fit's width that is checked at both ends first and widened fourfold when it misses, down to 0.04 ps, and the two widths at the cell's input are compared. A width that propagates at one step only is a threshold difference, which that comparison judges. Every figure must lie within a fifth of the bound. Every committed run proves every arc state, and the verdict is kept in the record. An arc state that fails the proof, or has none, releases none of its channels, which stand in ``signoff/pending`` as ``channel:NAME/unproven`` with the proof's figure in the reason. CI proves sg13g2_inv_2 at both corners, one arc state per corner, and the other cells of its sample take the proof of the committed run, whose stamp must be that of the same sources.

At the characteristic point of an earlier committed run (``reports/step_proof.md``, a study on this machine with the pulses in trains), the NLDM rule's steps (2 to 9.9 ps) at the deck's tolerance left samples up to 0.46 of the bound off at 1.2 V and 0.85 at 0.9 V, and a fixed 1 ps step passed every arc state. The pulse runs took that 1 ps step until the pulses ran from the operating point.

Samples and fit
~~~~~~~~~~~~~~~

For each polarity, a bisection of the driver's pulse width finds the smallest pulse that moves the output through 50%, from 1 ps to the wide pulse's width, both ends checked first, until the bracket is narrower than 0.04 ps (16 halvings at 2 ns). It used to run 14 steps at a coarser step and then bisect again around that width at the pulse step, and once both ran at one step the second repeated part of the first. The fitted widths follow, 24 of them from that width to 20 times it, and then the unseen widths halfway between fitted ones and three more between the smallest pulse and the first fitted width above it, at 0.05, 0.15 and 0.3 of the way in driver width. Each is a run of its own. The error of a channel grows fastest next to its smallest pulse: a held-back probe (its own deck, seed 52081) put the free channel of sg13g2_inv_2 A at 0.9 V, released at the time, 1.07 times the bound off on a low pulse only 0.14 ps above its smallest, where no unseen width of the fit or the benches lay. A near pulse that dies in the cell agrees with a channel that kills it too. Where the channel passes it, the distance of the channel's smallest pulse from the pulse's width, over the bound, counts in the unseen ratio, as the channels bench counts it. The record keeps every pulse as its edge times: the two 50% crossings at the cell's input and, where it propagated, the two at its output, together with the wide pulses, the smallest pulses and the history pulses. Every sample and every figure of the cell is formed again from these times when the channels are fitted, and a missing or garbled time is an error. An input pulse of width ``D`` that comes out with width ``D'`` gives a sample of the second edge's function, ``T = D - d1`` and ``delta_2 = D' - D + d1``, where ``d1`` is the steady delay of the first edge, from the wide pulse of the same polarity. A channel whose first edge takes its steady delay then puts out exactly the measured width.

The exp and Hill fits are bounded least squares of both functions at once (``scipy.optimize.least_squares``), from a fixed start with at most 200 evaluations, and take both steady delays as two more residuals. Each residual is divided by the bound at its measured value. Every third width by index is never given to any fit, and neither are the halfway and near widths. Every fit records whether it converged, its evaluation count and its cost, and a fit that stops at its evaluation limit is never released (``channel:NAME/unconverged`` in ``signoff/pending``). The free fit's finite-difference Jacobian solves the curves of all its trial parameters in one numpy pass. ``efidel fit --refit`` fits every instance again to the pulses of the last measurement, which are kept in ``build/channels/CORNER/CELL.json``, without running ngspice.

Pulse shift
~~~~~~~~~~~

Every single-history channel puts the first output edge of a pulse at its steady delay, but the cell moves that edge when the second input edge arrives before the output has crossed 50%. On sg13g2_inv_2 A at 1.2 V the first edge of the smallest pulses comes 4.7 ps late. The samples define ``delta(T)`` on widths, so a fitted channel gives the right output width at the wrong place. We keep the channel as it is and move each output pulse whole by a shift of its nominal output width ``p`` (the width that the channel gives) and its polarity::

    e(p) = (c0 + c1 x + c2 x^2) exp(-x^2),   x = p / w

The four coefficients are fitted per arc state, instance and polarity to the first-edge times of the fitted widths, each residual over the bound of its measured first-edge delay: for each ``w`` on a geometric grid from the smallest nominal width to the sum of the channel's two steady delays the ``c`` are linear least squares, and a bounded search refines ``w`` around the best grid point. Capping ``w`` at the arc's own delay scale keeps ``e`` a short-pulse correction, so it cannot stand in for a steady delay that exp or Hill miss. The shift is held within its largest measured value, and it is zero for an infinite interval and for a nominal width of zero or less. A pulse that the channel kills therefore dies whatever ``e`` says, and an isolated pulse keeps its width. The form was chosen from a study that had seen the first edges of sg13g2_inv_2 and sg13g2_buf_8 at the nominal corner (both output edges within 0.36 of the bound, against 2.4 and 4.3 without it), and it was fixed before the unseen points of this run were measured.

The channel's state and its cancellation never see the shifted times. In a train the shift applies to the nominal trace of a gate's output (``efidel/channels/shift.py``, shared by the benches and the delay calculator). A transition that bounds two short intervals takes the shifts of both, and the shift of an interval comes from the arc of the transition that closes it, so a pulse whose edges come from two arcs of a gate takes its second edge's shift. Where the shifts would put a transition at or before the one before it, the whole run of adjacent intervals involved keeps its nominal times, and the count of such intervals is reported. Reverting only the interval that went out of order is not enough: on sg13g2_nand3_1 C, with +6.03 ps on a high output pulse and -4.89 ps on a low one, a 3 ps high and a 4 ps low interval would leave the low one at -0.89 ps.

Figures per channel
~~~~~~~~~~~~~~~~~~~

Each instance plays every measured pulse as the delay calculator will: the first output edge at the channel's own steady delay, the second at ``delta(T)`` with ``T`` taken from that steady delay, and both moved by ``e(p)``. Each edge's error is taken against ngspice's edge over the bound of ngspice's delay of that edge.

- The unseen ratio: the worst second edge at the widths the fit never saw, after the shift, with the pulse where it lies (edge, ``T`` and the distance above the cell's own cancellation point), and the same figure before the shift. The fitted ratio is the same figure at the fitted widths.
- The first-edge ratio: the worst first edge at every width and at the two wide pulses, before and after the shift. The wide pulses charge both steady delays, which the free channel holds exactly and exp and Hill fit, so a channel whose steady delay is off fails here. The steady-delay error of each edge is reported apart, with the largest shift applied.
- The smallest pulse, from ngspice and from the channel (the root of ``D' = 0``), per polarity, with their difference over the larger of 5% of ngspice's smallest pulse and 2 ps.
- The involution residual, ``-delta_down(-delta_up(T)) - T`` and its mirror, at 200 values of T from just above the domain edge to the widest pulse measured. It is evaluated in mpmath, with enough digits for the distance from the edge. In double precision a delay equals its steady state far from the edge, and the check would measure rounding. For the free channel the joining constant is solved again at that precision.
- The floor of the arc state, and whether the fit converged, with its evaluations.
- The cell's own first-edge shift per polarity: the worst distance of a pulse's first output edge from the cell's steady delay over the fitted and unseen widths, which is what a channel without the shift would miss by.
- The cancellation-point distance ``|T*_high - T*_low|``, where ``T* = D_min - d1`` for each polarity. An involution puts the two at the same place.
- The history error of each edge: its steady delay from the operating point less its delay as the second edge of a 1 ns pulse, so after 1 ns of quiet. It is the model's known limit for a gate that switched a short time before (4.12 ps on the sg13g2_nand3_1 C fall at 1.2 V).

Misses and release
~~~~~~~~~~~~~~~~~~

A channel misses when its unseen ratio, its first-edge ratio or a smallest-pulse ratio is above 1, when its fit stopped at the evaluation limit, or when its arc state's step is not proven. A fit that stopped at its limit is listed by its stop alone, with its evaluation count in the row's reason, because its figures lie where the processor's rounding left the fit and are not a measurement. ``efidel run`` (or ``efidel fit``) then looks for its row in ``signoff/pending``, whose key names the instance: ``channel:NAME`` for the unseen ratio, ``channel:NAME/first-edge``, ``pulse:NAME/POLARITY``, ``channel:NAME/unconverged`` for a stopped fit and ``channel:NAME/unproven`` for an unproven step (for example ``channel:free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C``). A listed miss is left out of the released file ``build/channels/CORNER.json`` and written to ``CORNER.missed.json``, which is marked as never released. A miss that is not listed stops the build with its figures. So does a listed channel that now passes, and a row whose figure (the number before "times the bound") lies more than 0.05 from the one measured now, so that the list keeps every miss at its measured error. The slack covers a row's rounding and the playback's own figure, which a row may state (Playback benches, below). An ``unconverged`` or ``unproven`` row states no figure that is held to the measured one. The locked pending list admits no other kinds of channel rows.

The same step also writes ``CORNER.figures.json``: each channel of both files with its steady delays, cancellation point, smallest pulses and the cell's first-edge shifts in ps, its ratios (the first-edge ratio before and after the shift), its largest shift, whether it converged and its floor. A fit that stopped at its limit has only the measured figures there and its evaluation count. Measured figures are rounded to 0.01 and fitted ones to 0.1. Sign-off's ``[[rebuilt]]`` compares this file with the committed one, exactly. The fitted parameters themselves are not reproducible from one machine to another (the exp fits of identical samples differed by up to 5e-8 of a parameter between the committed file of an earlier session and a fit made here), because a least-squares optimum is flat to rounding along some directions. The free channel of sg13g2_nand3_1 C was the worst case with the earlier knot rule: when its samples were moved by 1e-15 of themselves it landed in one of two minima, whose delays differ by up to 0.12 ps and whose unseen ratios are 1.728 and 1.744, so the file holds no delay at a chosen T. With every sample of each arc state moved so in 12 refits, no figure of the file changed (a script, not kept in the repository, that calls ``fit.fit_record`` and ``fit.figures`` on the measured records, run on 2026-12-20). The fit as it is now was checked the same way on all 40 arc states (see Free channel). A figure that lies within about 1e-3 of a rounding boundary can still flip on another machine, and then needs new committed figures from that machine.

The low-supply corner
---------------------

The sensor front end runs its logic at 0.90 V, 75% of the kit's nominal supply, at the nominal temperature. That corner is characterised by the same method as the nominal one, with the slew index reaching 6 ns (see Grid) and the channel load taken at that corner (12.90 fF against 13.39 fF at 1.2 V, see Pulse testbench). The kit ships no Liberty at 0.90 V, so sign-off's reference check has nothing to compare there and says so in a note, and only its arcs check judges our tables at that corner.

The figures below come from the committed run of both corners (``models/CORNER.run.json``, samples whose step is proven against a 0.2 ps run) and are set side by side in ``reports/corners.md``, which gives the rest. Every steady delay is 1.84 to 2.19 times the nominal one. No channel is released at 0.90 V, against three free channels at 1.2 V, and the reduced supply makes each instance fit worse:

- The unseen ratio is higher at 0.90 V on 18 of 20 arc states for exp, 19 for Hill and 17 for free. The medians go from 6.65 to 9.70 (exp), from 15.48 to 21.72 (Hill) and from 2.62 to 4.30 (free).
- The floor stands above 1 on 15 arc states against 17 at 1.2 V, and it moves both ways. It rises on every state of sg13g2_nand3_1 (A 2.05 to 4.11, B 3.25 to 6.07, C 2.55 to 4.22) and of sg13g2_xor2_1 (A with B low 8.47 to 12.31), and on sg13g2_a21oi_1 A1 and A2 (2.23 to 4.52, 1.24 to 2.53). It falls on sg13g2_a21oi_1 B1 with A1 low and A2 high (1.25 to 0.38) and on four states of sg13g2_mux2_1 (A1 with A0 and S high from 3.28 to 0.96).
- The pulse shift grows with the delays: the free channels' largest shifts are +4.96 ps on sg13g2_inv_2 and +8.64 ps on sg13g2_buf_8 at 1.2 V, and -8.19 and +23.15 ps at 0.90 V (``reports/channels_CORNER.md``).
- The two polarities' cancellation points lie further apart (sg13g2_nand3_1 B and C 12.6 and 12.5 ps against 7.3 and 7.6, sg13g2_xor2_1 A with B low 36.0 against 20.7), and the history error grows with the slower leakage of the stacks (sg13g2_nand3_1 C 12.39 ps against 4.12, sg13g2_mux2_1 A0 and A1 with the other data input low, 9.76 and 9.76 against 3.15 and 3.16).

Committed models and the CI sample
----------------------------------

All six cells at a corner take far longer than CI may, so ``efidel run`` makes them outside CI, and ``efidel keep`` copies the whole corner into ``models/``: each cell's tables record (``models/char/CORNER/CELL.json``) and pulse record with its fitted channels (``models/channels/CORNER/CELL.json``), the Liberty, the three channel files, and ``models/CORNER.run.json``, which names the run and holds each cell's performance. Every file that Efidel writes carries the sha256 of the method's sources, the package's modules and deck templates by path and content (``efidel/stamp.py``), in a ``source`` field or the Liberty's header comment. The stamp also covers the kit's device models, OSDI files, netlist, LEF and typical Liberty, and the ngspice release, and it is taken once before the workers start. Each worker checks it again when it starts and before it writes a record, so a run whose sources change on the way fails. ``efidel keep`` refuses a corner that is not whole or was made by other sources, and records the sha256 of every file that it copies in the corner's run file. ``efidel stamps`` fails when any committed file carries another stamp than this checkout, or none, so a change in the method must come with a new run of all cells. It also fails, naming the file, when a committed file's bytes differ from the hash that its run file recorded, when a listed file is missing, and when a committed record is listed by no run file, so a number changed in a committed file after its run fails CI.

A corner's files always hold every cell. The cells run come from the build, and every other cell from the committed models (``--models``, which is ``models`` by default when that folder exists), or else from the build, and a cell with neither stops the command with the names of all such cells. Every record that a command takes from elsewhere (the other cells' records, the load cell's tables, the committed proofs and grids) is read and stamp-checked before the first ngspice run, and every record of a corner is read and checked before the first of its files is written, so a garbled record leaves the written files as they were. The load cell's tables come from the build when the command runs that cell, and otherwise from the same place as the corner's files take them.

CI re-measures a fixed sample, tables and channels at the characteristic point, from the list in ``.ci/sample`` (one line per corner, read by ``python3 -m benches.sample``): sg13g2_inv_2 at both corners with its step proof, sg13g2_a21oi_1 at typ_1p20V_25C (the planted fault's cell, a stack with three side states) and sg13g2_xor2_1 at typ_0p90V_25C (a positive- and a negative-unate side state and the non-unate default group). Each corner's sample runs in its own ``efidel run``, the two side by side. Their tables are run on the committed grids without the between-point check (``efidel run --committed-grid``), since the committed run of the same sources has made that check, and every point is measured on its own, so the tables come out as with the check (a test asks for identical tables). ``efidel run --models models`` then writes the corner's Liberty and channel files from the fresh records of the sample and the committed records of the other cells, so sign-off judges a whole library that holds what CI has just measured. A sample cell without a fresh record fails, and so does a committed record of other sources. ``[[rebuilt]]`` compares that library and its channel figures with the committed ones, so a sample that moves is caught.

``efidel run`` takes one or more corners, and every cell of every corner runs in one pool of workers. The workers of sg13g2_inv_2 go first, one per corner, because the channel load of every cell comes from the tables of sg13g2_inv_2 at that corner (Pulse testbench), so the other workers of that corner run their tables and then wait for its record before their pulses. The other jobs follow by the falling length of their committed run (by arc-state count where a job has none), whichever corner they belong to, so that the workers end together. Each corner's Liberty and channel files are then written, and a corner whose channel files are refused does not keep the others from being written.

Mapping
-------

``efidel map`` maps ``designs/small.v``, a 4-bit adder whose sum can be swapped for the NAND of its operands, onto a written library with Yosys. ABC's library mappers need a two-input AND or NAND among the cells, which the six cells lack, so ABC maps onto Yosys's own NAND, AOI3, XOR and MUX gates, and ``designs/cells_map.v`` puts the library's cells in their place. A two-input NAND becomes sg13g2_nand3_1 with C tied high. Yosys's ABC script runs without ``scorr`` and ``dretime``, which warn on a network without flip-flops. The library is read for its cells and their areas, and a cell that it lacks fails the hierarchy check. A warning, an error or a cell left unmapped fails. CI maps the library that it has just written, and a test holds the cell counts on the committed library (12 sg13g2_nand3_1, 8 sg13g2_xor2_1 and 4 sg13g2_mux2_1).

Playback benches
----------------

The channel files are models that neither OpenSTA nor Yosys reads, so sign-off plays them back in ngspice. ``benches/playback.py`` holds two benches, ``channels`` and ``pulses``, which ``signoff run`` starts as commands at every corner that has a library. Each reads the channel files written for that library (``build/channels/CORNER.json`` and ``CORNER.missed.json``) and runs the fit's pulse testbench on the model header and netlist that sign-off gives. The benches make no record, so they sit outside the package and its stamp.

Before any run, a bench derives every expected channel from the locked cells and corners: each arc state that ``efidel/arcs.py`` finds for a cell of ``signoff/efidel.limits.toml``, in each instance. Each one must be in the released file, or in the missed file and named by a ``channel:`` or ``pulse:`` row. The bench stops with an error on a channel that is in neither, in both files, released with a row, or listed and missing from the missed file, on a written channel or row that no locked cell calls for, on a file that cannot be read or lacks a field, on a row that states no figure, and on any failed run.

The channels bench runs two sets of pulses per arc state and polarity, each pulse in a run of its own from the operating point. The first holds the record's wide pulse, whose first edge gives the steady delay, and two calibration pulses at 1.35 and 2.2 times the smallest pulse recorded at the cell's input. The driver narrows a pulse more near the smallest one (on sg13g2_buf_8 by 2.8 ps for a wide pulse and by 6.1 ps at 56 ps), so driver widths taken straight from the recorded width died. A straight line through the calibration points instead places the second set at 1.1, 1.2, 1.5, 3 and 7 times the recorded width at the input. The second set also holds three pulses at 0.1, 0.2 and 0.35 of the way from the recorded smallest pulse at the input to the record's first fitted width above it, which lies about 2% wider (64.03 and 65.40 ps for the low pulses of sg13g2_inv_2 at 0.9 V). The first set's line put such pulses of sg13g2_inv_2 0.02 to 0.37 ps below their targets, and five of the six died at 1.2 V. They are therefore placed by a straight line through the two nearest pulses of the record that the pulses bench reads (below), its smallest pulse and its train up to that fitted width, whose input widths are kept even where a pulse died. In the sign-off of the committed run they landed within 0.006 of the interval of their targets at typ_1p20V_25C and 0.009 at typ_0p90V_25C (``reports/playback_CORNER.md``), and an arc state without that record stops the bench. A pulse there that dies in ngspice agrees with a channel that kills it too. Where the channel passes it, the distance of the channel's smallest pulse from the pulse's input width, over the bound, counts as a second-edge error, since the cell's own smallest pulse lies above that width. Each instance plays every pulse of both sets as the fit does, the wide one included: the first edge at the channel's own steady delay, the second at ``delta(T)`` from it, both moved by the channel's pulse shift. The worst second edge is the channel's ratio and the worst first edge its first-edge ratio, so the wide pulse charges the steady delays. The fit's widths are the smallest driver width times ``1 + 19 o`` on a geometric grid of ``o``, and the points halfway between, so the bench's widths are none of them.

The pulses bench finds the smallest pulse of each polarity by bisection of the driver's width. Where the record of the run that wrote the channel files (``build/channels/CORNER/CELL.json``, else ``models/channels/CORNER/CELL.json``) holds the arc state with the very input width that the channel file states for its smallest pulse, the bisection starts from that record's driver width, as the fit's own does: a bracket 0.5 ps either side, checked at both ends in one run and widened fourfold when it misses, halved until it is narrower than 0.04 ps (five halvings from 1 ps), so the result lies within 0.04 ps above the edge (0.02 of the smallest bound, 2 ps). A record of another run is passed over, and a record that cannot be read stops the bench. Without a record, a bracket of 0.8 and 1.4 times the recorded width is checked at both ends in one run, and ten halvings follow, so the result lies within 0.6/1024 of the recorded width above the edge (0.07 ps at 117 ps, 0.012 of its bound). The record's start takes six runs per polarity against eleven: on two cores the pulses bench was the larger part of sign-off's spec stage, whose 923 s in the CI run of commit b2557c2 left ``.ci/run`` at 60 min 18 s. Each instance's smallest pulse is then judged by the same ratio.

Both benches run every pulse as the fit does, from the operating point with the record's tail, largest step and tolerance, so every time step is the fit's own, and a channel file of another tolerance is refused before any run. A coarser step was tried and dropped, because a 10 ps step moved output widths of sg13g2_nand3_1 by up to 0.66 ps. A test repeats one sample of the fit in the bench to within 5% of the bound, and the bench's smallest pulses of sg13g2_inv_2 come within a tenth of the bound of the committed fit's.

Each bench prints four figures per instance. ``released_INSTANCE`` is the worst ratio over the released channels, and ``released_count_INSTANCE`` their number (0 where none is released: for every instance at typ_0p90V_25C, and for exp and Hill at typ_1p20V_25C, where the free channels' count is 3). ``listed_INSTANCE`` is the worst ratio of a listed channel over the figure that its row states plus 0.05, the slack within which ``efidel run`` holds a row to the fit's own figure, since a refit on another machine can move a figure by 0.016 to 0.036. A listed channel is held on each figure to its own row (``channel:NAME`` for the second edge and ``channel:NAME/first-edge`` for the first in the channels bench, ``pulse:NAME/POLARITY`` in the pulses bench), and where no row of that kind stands, or only an ``unproven`` row, to the bound plus the same slack. A channel listed by an ``unconverged`` row states no figure and is held to none, and ``stopped_count_INSTANCE`` counts such channels (0 at both corners). ``[[spec]]`` rows in ``signoff/efidel.toml`` hold every figure to at most 1, and ``efidel pending`` refuses a pending row that would hold any of them open, a wildcard row included.

The bench measures the fit's figures again at other widths, so a listed channel can play back slightly worse than the fit saw it. In the rows of the committed run at typ_1p20V_25C, the playback exceeded the fit by up to 0.17 for unseen points (sg13g2_nand3_1 C with A and B high, Hill, 18.76 and 18.93), 0.04 for the first edge and 0.02 for the smallest pulse (sg13g2_nand3_1 B with A and C high, exp, high pulses, 1.09 and 1.11). Each ``channel:`` and ``pulse:`` row therefore states the worse of the two, rounded up to 0.01, and ``python3 -m benches.rows`` writes them from the missed file and the two benches' results. A corner's first rows come from the missed file alone, since the benches refuse a miss that no row names, and are written again once the benches have run. ``efidel run`` still holds each row within 0.05 of the fit's figure. Where the playback lies more than that above the fit, as on four listed channels at 1.2 V and five at 0.9 V (the Hill channel of sg13g2_mux2_1 A1 with A0 and S high at 0.9 V: 15.37 in the fit, 15.60 in the playback), the row states both ("15.37 times the bound (5% or 2 ps) in the fit and 15.60 in the playback"), and the bench holds the channel to the larger. It also refuses a miss that only the playback finds, where the fit passes, because ``efidel run`` would call its row stale. Such a channel would be released and would fail ``released_INSTANCE``, and no row could keep it out today.

The planted fault of the request is ``tests/faults/a21oi_edge_swap.patch``. It swaps ``delta_up`` and ``delta_down`` of all three instances of sg13g2_a21oi_1 B1 with A1 and A2 low where ``efidel/schedule.py`` writes the channel files, after the fit's checks (for the exp and Hill channels the two taus, the exponents and ``Vth`` against ``1 - Vth``, for the free channel its curve mirrored in ``p``). The stamp covers the whole package, so the patched writer would refuse the committed records. The fault's build therefore gives the copy's records the stamp of the patched sources (``tests/faults/restamp.py``), as a whole run made with the patch would, and writes the channel files again. The channels bench catches it on ``channels_listed_exp``. A test makes the same swap on the free channel of sg13g2_a21oi_1 B1 with A1 high and A2 low, which is listed (unseen points 1.17 times the bound in its row), and asks that its second-edge and first-edge ratios lie below 5 before the swap and above 5 after it.

Parts not built yet
-------------------

The channel table and the delay calculator are not built yet, and each stands in ``signoff/pending`` as a ``brief:`` row. When they are built, they follow these rules from the design reviews (``doc/design_review.rst``).

- After a cancellation, the channel's ``t_last`` is the cancelling transition's own computed time ``t + delta(T)``, or minus infinity when T is at or below the domain edge. The cancelled pair is removed from the output only. A transition whose T lies at or below the new arc's domain edge is a cancellation, never a logarithm of a negative number.
- One channel is solved per instance, arc and side state, with each edge's steady delay and waveform taken at that edge's own input slew, and it serves both edges. The steady delays come from the channel records. They start from the operating point as the Liberty's do, and the channels report gives the difference per arc state (the driver's own edge at the pin against the Liberty's ideal ramp). The involution check runs on these solved channels as well as on the fitted ones.
- Each cell's channel load grid runs from 1 fF to its ``max_capacitance``. A lookup outside the grid in load or slew is an error that names the instance, never a clamp.
- The circuit runs read the listed misses from ``CORNER.missed.json`` and mark each gate that uses one. Nothing else reads that file.
