Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases through it step by step (in numpy and in ngspice with the kit's models) and reported only faults that they could show, each with its failing case. The plan was fixed as the tables below state, and each row names the test or run that covers it, or the pending row that stands for a part that is not built yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The involution check tested the identity as copied, without the outer minus sign. On an exact exp channel (Tp 10 ps, tau 20 and 15 ps, Vth 0.5) it reads 200 ps at T = 100 ps, and ``1 - exp(-x/tau)`` written plainly rounds to 1 near 450 ps.
     - high
     - Check ``-delta_down(-delta_up(T)) = T`` and its mirror, as in "The Involution Tool for Accurate Digital Timing and Power Analysis", Section II-A, from just above the domain edge to the largest width, with ``log1p`` and ``expm1``. Note that beyond about 15 tau ``delta_up(T)`` equals its steady state in double precision, so far samples need a form that keeps the distance from the steady state.
     - ``tests/test_channel.py`` (exact channels next to the domain edge and at 1 ns, and a channel with per-edge ``Tp`` that fails), and the residual of every fitted channel in ``reports/channels_typ_1p20V_25C.md``
   * - On a multi-input gate, T can fall below the new arc's domain edge. On nand3_1 at 8 fF a C rise schedules a fall at 102.3 ps, and an A fall at 10 ps gives T = -92.3 ps against the A edge at -87.0 ps, so the exp formula returns NaN and schedules it.
     - high
     - T at or below the new channel's domain edge is a cancellation. The rule for ``t_last`` after a cancellation is the one of the second review's case 1.
     - not built yet (brief:simulator-domain-edge)
   * - One ``Tp`` shift cannot give both Liberty delays. A nand3_1 in the NAND circuit needs shifts of 8.1 and 32.5 ps at 1.2 V and 8 fF (48.1 and 118.6 ps at 0.9 V and 11 fF), so one shift leaves an edge 24 to 70 ps off, and separate shifts per edge break the involution.
     - high
     - Fit on three slews by three loads, interpolate the waveforms at the instance and solve ``Tp`` and ``Vth`` together. A negative ``Tp`` is a listed miss.
     - not built yet (brief:channel-table)
   * - Leaving misses out automatically hides the planted fault and breaks the circuits. The a21oi edge swap is 7.4 ps off on A1 (22 ps on B1) and would simply be dropped and listed, and a cell missing at one corner would change the Yosys mapping there.
     - high
     - Only what ``signoff/pending`` already names is left out, and an unlisted miss stops the build with its figures. The benches judge the written files, the fault swaps edges after validation, and Yosys maps once with the nominal Liberty. The circuits use every fitted channel, listed misses included, and mark those gates.
     - ``tests/test_fit.py`` (an unlisted miss stops the build, a listed one is left out and reported); the ``[[fault]]`` a21oi_edge_swap, caught by the channels bench's ``channels_listed_exp`` in every ``signoff run``, and ``tests/test_playback.py`` (the same swap takes a released channel past the bound)
   * - Settling to 0.5 ps never happens on stacked inputs. The nand3_1 C fall at 0.9 V grows from 180.6 ps after 0.5 ns of quiet to 194.2 ps after 16 us, about 1 ps per doubling, and at 1.2 V such a stopping rule ends 4.5 ps short against a 4.4 ps bound.
     - high
     - Every deck uses one stated quiet time (at least 2 ns, longer at heavy loads), width sweeps end at a fixed count, and the drift between 1 ns and 1 us is reported per arc as its history error.
     - ``tests/test_characterise.py`` and ``tests/test_pulses.py`` (every measured edge and pulse follows the stated quiet time), and the history error of every channel in ``reports/channels_typ_1p20V_25C.md``
   * - The involution residual of measured samples has no data, because ``-delta_up`` maps widths that propagate onto widths that do not. An inv_2 at 1.2 V passes nothing below a 28.5 ps input.
     - medium
     - Report the distance between the two polarities' cancellation points (``T* = Delta_min - d1``) instead.
     - ``tests/test_channel.py`` (the distance is zero on an exact channel), and the distance of every fitted channel in ``reports/channels_typ_1p20V_25C.md``
   * - Once Efidel's SDF is read, OpenSTA reports Efidel's delays. Two inv_2 gave 0.04 ns from the Liberty and 1.00 ns after an SDF of 0.5 ns IOPATHs.
     - medium
     - OpenSTA's own delays come from a run on the Liberty alone, and the SDF run is only a read-back check.
     - not built yet (brief:opensta-comparison, brief:sdf-readback)
   * - The kit header states ``nom_process : 1;``, which names no model section (``mos_tt``) and no sign-off process.
     - medium
     - Voltage and temperature are read from the header, the process is tt because the file is the typical library, and ``nom_process`` must be 1.
     - ``tests/test_kit.py`` (real header, garbled header, another process, kit nokit)

Second review
-------------

A second review worked five cases from the plan and the specification by reading alone. We checked each one with ``doc/review_cases.py``, which runs exact exp channels in numpy (``python3 doc/review_cases.py``). Case 1 is also run through the analog channel itself (pure delay, slew-rate limiter and comparator on a 1 fs grid), so its reference times come from neither ``t_last`` rule. Cases 4 and 5 concern the pending list and the committed files, so they were reasoned against the plan, and the script only counts the channels involved. Every case held. When the review came in, each part it touches was not built yet, and the marked file of case 5 has been built since.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a cancellation the simulator forgets the limiter's partial recovery. On an exp channel (Tp 10 ps, both tau 20 ps, Vth 0.5) with input edges at 0, 12, 16 and 28 ps, the analog channel holds 0.369 at 26 ps and puts out a rise at 30.64 ps and a fall at 43.37 ps. Returning ``t_last`` to the last survivor schedules the second rise at 39.86 ps, the fall at 35.95 ps cancels it, and nothing comes out.
     - high
     - After a cancellation ``t_last`` is the cancelling transition's own computed time ``t + delta(T)``, or minus infinity when T is at or below the domain edge. The pair is removed from the output only. With this rule the channel gives 30.64 and 43.37 ps.
     - not built yet (brief:simulator-cancel-recovery)
   * - Solving the channel at each event's own slew mixes two channels that are no involution. A non-inverting arc (both tau 20 ps, Liberty 30 ps at 20 ps slew and 40 ps at 60 ps) driven with 20 ps falls and 60 ps rises gets Vth 0.5 with Tp 16.14 ps and 26.14 ps, and passes a low pulse above 3.86 ps. One channel on the real delays (Vth 0.622, Tp 20.52 ps) needs 9.48 ps, and the mixed pair gives +4.79 ps for ``-delta_down(-delta_up(-26.14))``.
     - high
     - Solve one channel per instance, arc and side state, from each edge's delay and waveform at that edge's own input slew, and use it for both edges. The involution check runs on these solved channels.
     - not built yet (brief:channel-solve-per-instance)
   * - The channel grid stops at eight inv_2 loads, far below what buf_8 drives. With 32 inv_2 loads, tau 10 ps at the last grid load against 40 ps at the real one, Tp 33 ps and Vth 0.5, the Liberty delay is 60.73 ps. A clamped lookup solves Tp 53.79 ps and predicts a smallest pulse of 6.93 ps instead of 27.73 ps, while the steady state still matches.
     - medium, because no planned circuit contains a buf_8
     - Each cell's load grid runs to its ``max_capacitance``, and a lookup outside the grid in either axis is an error that names the instance. The channels bench tests a point in the last load interval.
     - not built yet (brief:channel-load-grid)
   * - A channel missing from both the channel file and the pending list passes. If a listed nand3_1 C channel at 0.9 V loses its pending row, CI never refits it and the channels bench judges only the channels present, so a release can go out without it.
     - high
     - The channels bench derives every expected channel from the locked cells and corners (arc, side state and instance) and fails unless each is in the released channel file or named by a ``channel:`` row.
     - ``tests/test_playback.py`` (a channel neither released nor listed, a listed one missing from the missed file, a released one with a row, a row that names no channel) and the channels and pulses benches in every ``signoff run``
   * - The NAND circuit needs the missed channels that the released file leaves out. The simulator reads only that file and CI cannot refit a nand3_1 channel, so on a clean clone a listed nand3_1 miss leaves the circuit without parameters, and CI cannot see a listed channel that now passes.
     - high
     - Missed channels are written per corner to ``CORNER.missed.json``, marked as never released, and committed under ``models/channels/``. CI refits every channel of the cells it characterises, so a listed channel is measured again on every run and one that now passes is printed. The circuits that will read the file are not built yet (``brief:circuits``).
     - ``tests/test_cli.py`` (a listed miss goes to the marked file and not to the released one, an unlisted one stops the fit) and the fit in CI
   * - No case of the second review is wrong. All five reproduce with the figures given in the issue, to the rounding shown there.
     - none
     - none needed
     - ``doc/review_cases.py``

Changes in the characterisation
-------------------------------

Building the NLDM backbone changed the plan's simulator settings and grid, and turned up faults in the first measurement code. Each change below was made because of the failing case that it names, which was measured on this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The plan's fixed 20 ps time step put sg13g2_inv_2 transitions 0.86 ps and delays 0.31 ps off a run at 0.2 ps and ``reltol=1e-4`` (100 ps slew, 20 fF), a third of the arc limit spent on the simulator alone. A fixed 2 ps step fixes that but took up to 2 s a point at heavy loads, and 574 s for sg13g2_nand3_1.
     - medium
     - A pilot run at 20 ps sizes the quiet time, and the measuring run's step is the tightest arc limit among the pilot's delays and transitions (2 to 20 ps). sg13g2_nand3_1 now takes 187 s.
     - ``tests/test_characterise.py`` repeats four points at 0.2 ps and ``reltol=1e-4`` and holds every delay and transition within a fifth of the limit
   * - A pilot window of 2 ns is too short at heavy loads: the sg13g2_nand3_1 A fall at 18.6 ps and 300 fF never reached 20% in it, and the run stopped.
     - medium
     - The pilot's quiet time doubles, at most five times, until both edges complete.
     - the nominal characterisation in CI, which runs that point
   * - An 8 by 8 geometric grid misses ngspice between grid points by up to 0.91 of the arc limit on sg13g2_inv_2 (0.56 along the load axis and 0.40 along the slew axis), so sign-off's between-point check would pass or fail by the draw of its point.
     - high
     - 10 slews by 12 loads, every grid cell's middle simulated, and the two intervals of a cell that misses by more than half the limit split, for at most three rounds. A miss of the whole limit after that stops the build.
     - the grid check of every characterisation (worst ratios 0.46 and 0.41 in ``reports/nldm_typ_1p20V_25C.md``) and the grid tests in ``tests/test_characterise.py``
   * - The Liberty writer refused negative delays, which a slow input into a light load gives, and the delay measurement searched the output crossing only after the input's, so it could never measure one.
     - medium
     - Only transitions must be positive, and the output crossing is searched from the start of the input edge.
     - ``tests/test_liberty.py`` and ``tests/test_measure.py``
   * - The function reader bound ``&`` tighter than ``^``, so ``A^B&C`` read as ``A^(B&C)``, unlike Liberty.
     - low, since the six cells' functions carry parentheses
     - ``^`` binds tighter than ``&``, which binds tighter than ``|``.
     - ``tests/test_arcs.py``
   * - The reader of the kit's ``max_capacitance`` ran past a pin group into the next one, so an input pin returned its output's limit.
     - low
     - The pin's group is cut at its own closing brace.
     - ``tests/test_kit.py``
   * - ngspice cuts a control line of more than about 1000 characters without an error, so an ``alter`` of a long PWL left a garbled source (a 100-point PWL read back as other levels).
     - medium
     - A command longer than 1000 characters is refused, and every PWL that we write has at most eight points.
     - ``tests/test_ngspice.py``

Changes in the channel fits
---------------------------

Fitting the exp channels from pulse trains turned up these faults. Each was measured on this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The cell kills input pulses wider than its own steady delay. sg13g2_inv_2 into 13.4 fF, with its driver fed at 60 ps, kills pulses up to 56.0 ps at its input against a 34.9 ps delay, so its cancellation point lies at +21 ps, and still at +2.3 ps with the driver fed at 18.6 ps (+6.0 ps with an ideal 18.6 ps ramp at the pin, so the driver's pulses are not the cause). Every causal involution channel cancels below zero (an exp channel at ``-Tp``), so it cannot follow.
     - high
     - None within the exp and Hill instances. The free channel is not held causal, cancels at +1.97 ps and is released for sg13g2_inv_2 A. Every channel that misses stands in ``signoff/pending`` with its figure.
     - ``reports/channels_typ_1p20V_25C.md`` and ``reports/channel_probes.md``
   * - Taking each pulse's own first delay as ``d1`` puts the samples where a channel never sees them. Its first edge always takes the steady delay, so a channel fitted that way puts out other widths than ngspice near the cancellation edge (with its own ``d1`` the sg13g2_inv_2 fit reads 2.6 of the bound against samples that it cannot reproduce in a circuit).
     - medium
     - ``d1`` is the first edge's steady delay from the pilot pulse, so that a channel whose first edge takes it puts out the measured width.
     - ``tests/test_pulses.py`` (sample extraction with the steady delay)
   * - ngspice takes ``alterparam`` names in lower case only, and an unknown name is skipped with an error line but no failure, so the pulse train was never applied and every run looked quiet.
     - high
     - Every parameter name is written in lower case, and every ``alterparam`` is checked for error lines.
     - ``tests/test_ngspice.py``
   * - A PWL whose points run backwards draws only a warning, so a train whose unused slots overlapped ran with a garbled source.
     - medium
     - The warning is an error, and unused slots are 10 ns apart beyond the end of the run.
     - ``tests/test_ngspice.py``
   * - At and below the domain edge the delay tends to minus infinity, not to plus infinity as the plan's text suggests. A simulator that returned plus infinity there would schedule the transition at infinity instead of cancelling it.
     - medium
     - ``delta`` is minus infinity at and below the edge, never NaN, so such a transition always cancels.
     - ``tests/test_channel.py``

Review of the characterisation method
-------------------------------------

The characterisation as built (``doc/method.rst``) was reviewed in the same way, by a reviewer who had only the request, that description and the code, and who ran the code at both corners, on cells that are not characterised yet as well. Five of its six cases concern parts that are not built yet, and stand open with them.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - All six cells at both corners need about 74 core-minutes (about 19,000 transients, timed on 30 points per cell and corner), so two workers taking one corner at a time in library order need 45 minutes before any grid refinement and 58 with one round, against CI's 60 minutes with sign-off.
     - high, once the remaining cells are added
     - Not needed for the two cells at one corner, which take 3 minutes. The slice that adds the cells must schedule both corners in one pool, longest cells first, or characterise a fixed sample in CI.
     - open with ``brief:nldm-schedule``
   * - The tables hold the state 2 ns after the previous edge. The sg13g2_nand3_1 C fall at 18.6 ps and 1 fF is 55.50 ps there and 58.89 ps from the operating point at 1.2 V (1.15 times the limit), and 112.56 against 122.56 ps at 0.9 V (1.63 times), still drifting after 200 ns.
     - high at 0.9 V
     - None yet. The fixed quiet time is the plan's answer to the drift, and sign-off's runs at 1.2 V, which walk the inputs to each state with at least 2 ns between changes, pass every arc of both cells. Whether they pass at 0.9 V is measured when that corner is characterised, and each channel's history error is reported meanwhile.
     - the sign-off run in CI at 1.2 V; open for 0.9 V with ``efidel:liberty:typ_0p90V_25C/present``
   * - The default group takes the transition of the slowest state, so it jumps where the slowest state changes. For sg13g2_xor2_1 A at 1.2 V the default fall transition between grid points is 28% below the slowest state's (5.7 times the limit), and the between-point check does not look at default tables.
     - medium, once xor2, mux2 and a21oi are characterised
     - Not needed for the two cells built, whose arcs have one side state each. The slice that adds the other cells must run the between-point check on the default tables too.
     - open with ``efidel:liberty:sg13g2_xor2_1/typ_1p20V_25C/present`` and the rows of the other multi-state cells
   * - At 0.9 V the output transitions at the kit's ``max_capacitance`` run past the 2.5 ns top of the slew index (sg13g2_nand3_1 falls in 5.23 ns at 300 fF), which is also every input's ``max_transition``.
     - medium, at 0.9 V
     - At that corner, cap ``max_capacitance`` where the slowest transition reaches the index top, or extend the index.
     - open with ``efidel:liberty:typ_0p90V_25C/present``
   * - The slew index starts at 18.6 ps, but a chain of sg13g2_inv_2 at fanout 1 settles at 13.7 ps at 1.2 V, so the inverter tree would look up slews below the grid.
     - medium, once the circuits are built
     - Set the lowest slew from our own runs (the fastest transition into 1 fF is 6.5 ps) when the circuits and the channel table are built, since a lookup outside the channel grid is an error.
     - open with ``brief:circuits``
   * - A refinement round that would pass the 16-point cap was skipped whole, and the result did not say so (sg13g2_inv_2 at 0.9 V kept six grid cells at 0.53 of the limit).
     - low
     - The intervals to split are taken worst first up to the cap, and the number of grid cells left above half the limit is recorded and reported.
     - ``tests/test_characterise.py`` (splits worst first within the room) and the grid table in ``reports/nldm_typ_1p20V_25C.md``

Review of the channel and CI changes
------------------------------------

The plan changed after the first landing: a free involution channel beside exp and Hill, the involution floor, committed libraries with a CI sample, and the cancellation point above zero. A reviewer who had only the request and the plan worked cases through these changes. Findings 11 and 12 concern the CI schedule of the six cells, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A spline of ``delta_up`` in ``T`` cannot hold either steady state, and interpolating such curves in ``T`` loses the fall delay. sg13g2_inv_2 A samples reach a T of about 700 ps, so ``delta_down`` is undefined after a 2 ns quiet time, and averaging two exact exp curves (steady 32.7 and 100.0 ps) in ``T - T*`` gives ``delta_down(500 ps)`` of 32.7 ps against a mean of 65.5 ps.
     - high
     - The free channel is the curve ``q(p)`` with ``p = T + delta_up`` and ``q = T - delta_up``, ``|dq/dp| < 1``, and tails of slope +1 and -1 that carry both steady states, with ``T* = q(0) / 2``. The interpolation of the channel table is pointwise in ``p``.
     - ``tests/test_free.py`` (exact exp samples recovered with both steady states, the slope inside one, the first transition and one after 2 ns); the interpolation of two curves is not built yet (brief:channel-table)
   * - In CI the NAND circuit has no sg13g2_nand3_1 A or C channel, because every instance of them misses and the released file leaves them out, while CI re-measures only the sample.
     - high
     - Listed misses go to a separate committed ``CORNER.missed.json``, marked as never released and read only by the circuit comparison.
     - ``tests/test_fit.py`` and ``tests/test_cli.py`` (the released file never holds a listed miss); the NAND circuit is not built yet (brief:circuits)
   * - The CI budget dropped the factor of nine of the channel table. A 3 by 3 table for sg13g2_inv_2 and sg13g2_a21oi_1 at both corners is 4,200 to 8,700 core-seconds, 35 to 73 minutes on 2 cores, against 15 in the plan, and the benches re-run trains for every committed arc state.
     - high
     - CI re-measures the sample at the characteristic point only, the benches play back a fixed small count of widths, and both are priced from a measured run before they join CI.
     - the channel table is not built yet (brief:channel-table); the benches' cost is in ``reports/playback_typ_1p20V_25C.md`` and ``reports/ci_budget.md``, measured on 2 cores
   * - CI signed off the committed libraries, not what it built, and the sample held no positive-unate or non-unate arc, so a change that treats every arc as inverting would pass.
     - medium
     - The sample adds sg13g2_xor2_1, each corner's Liberty is written from the fresh sample and the committed records of the other cells, and committed files carry a hash of the method's sources that CI checks.
     - not built yet (brief:nldm-schedule); today CI characterises and fits both cells afresh and ``[[rebuilt]]`` compares the Liberty and the channel figures with the committed ones
   * - The floor of sg13g2_nand3_1 A was said to be 2.57, not 1.75, from cancellation samples taken at exactly ``T + delta = 0``.
     - none, the numbers were wrong
     - The measured samples have output widths of 0.67 and 1.65 ps (rise ``(-7.58, 8.25)``, mapped fall ``(-4.09, 2.44)``), which give gaps of 5.81 ps down and 3.49 ps across and a pair floor of 1.745. The floor is computed over all samples by bisection on the ratio with a feasibility sweep.
     - ``tests/test_floor.py`` (the pair and a three-sample case, each worked out in the test's comments, exact exp samples, both orders, garbled sets)

Changes in the channel instances
--------------------------------

Building the Hill and free channels and the floor turned up these faults and corrections, each measured on this project's runs or tests.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first run of each pulse testbench started from the DC operating point, so the pilot pulse and every bisection run saw another state of a stack's inner nodes than the pulses that follow another pulse. On sg13g2_nand3_1 C the pilot's fall delay was 135.92 ps from the operating point against 132.02 ps after a conditioning pulse, every rise sample moved by as much, and a free channel that holds the measured steady states missed the widest fitted rise samples by 1.1 of the bound.
     - high
     - Every run starts with a conditioning pulse as wide as the quiet time, which is not measured. The exp figures of sg13g2_nand3_1 moved (A 3.79 to 3.75, B 5.17 to 4.62, C 5.67 to 4.76) and the inverter's did not.
     - ``tests/test_pulses.py`` (the quiet time and the bisection against a second run) and the figures in ``reports/channels_typ_1p20V_25C.md``
   * - The first smoothing of the free channel, on second differences of ``s`` over the knot index, pulled the tail of a curve whose ``s`` grows straight in ``p`` towards zero, 0.125 of the bound off exact exp samples. The exp start clipped ``s`` at 3 for the same reason.
     - medium
     - The penalty acts on changes of ``ds/dp`` between runs, and the start takes ``s = -ln(delta')/2`` from the exp fit. The first version's unseen figures had been seen before the change, which ``doc/method.rst`` states with them.
     - ``tests/test_free.py`` (exact exp samples within 0.05 of the bound)
   * - A Newton step that lands exactly on the root was replaced by the bracket's middle, so the free channel's ``delta`` was 5e-19 s off its own curve at some ``T``.
     - low
     - A converged point is frozen.
     - ``tests/test_free.py`` (samples land on the curve within 1e-22 s)
   * - "Efidel architecture", section "Involution channels", states that the Hill channel's ``Vth`` trades off against a common scale of the exponents. Solved out, the delay functions depend on the ratio of the exponents alone at ``Vth = 0.5``, and another ``Vth`` only rescales the taus.
     - none, the fit holds ``Vth`` at 0.5 and ``n_up`` at 1 as that section has it
     - The method states the solved form.
     - ``tests/test_hill.py`` (scaled exponents give the same delays, and the fit recovers a known ratio)
   * - "Efidel architecture", section "Involution channels", states that pairs of samples give only a lower bound of the floor. Each sample bounds one increasing function at single points, and such bounds can be met exactly when every pair of them can, so the sweep's answer equals the largest pair floor.
     - none, the sweep is built as planned
     - The method states it.
     - ``tests/test_floor.py`` (the sweep against every pair on 20 random sets)
   * - ``[[rebuilt]]`` compares JSON files exactly, and the fitted parameters differ by up to 5e-8 between machines on identical samples, so a comparison of the channel files themselves would fail on another machine.
     - medium
     - ``efidel fit`` writes the delays and figures of both channel files rounded to 0.01 ps and 0.01, and ``[[rebuilt]]`` compares that file.
     - ``tests/test_cli.py`` and the ``[[rebuilt]]`` item in CI
   * - Every ngspice command acts on the circuit loaded last, so a second testbench made in the same process (as the pulse tests do) took the first one's runs without any error, and alterparam works only on the newest circuit.
     - medium, since the flows load one testbench per process
     - Each deck's title carries a serial number, a testbench selects its own circuit by title before each run, and a pulse testbench whose circuit is no longer the newest refuses to run.
     - ``tests/test_ngspice.py`` and ``tests/test_pulses.py``

Review of the channel instances
-------------------------------

The method as built after the changes above (``doc/method.rst``) was reviewed by a reviewer who had only the request, that description and the code, and who ran the code on the measured records and in ngspice. Six faults were shown, and each is fixed or stands open as below.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The free fit stopped on the change of its cost with the gradient still well off zero (optimality 0.02 to 0.27), so moving the samples of sg13g2_nand3_1 C by 1.1e-15 of themselves moved a free delay from 122.26 to 122.27 ps at the 0.01 ps of ``CORNER.figures.json``, and ``[[rebuilt]]`` would fail on another machine.
     - medium
     - The free fit runs to tolerances of 1e-12 within 1000 evaluations. It still lands in one of two minima on sg13g2_nand3_1 C (delays 0.12 ps apart), so the compared file holds fitted figures to 0.1 ps and 0.1 and no delay at a chosen T. Rounding can never rule out a flip, so the rate that remains was measured and is stated in ``doc/method.rst``, and the slack of the pending figures is 0.05.
     - the ``[[rebuilt]]`` item in CI
   * - The floor's sweep used the rule of a non-decreasing curve, so two fall samples at one T (d = -4 and +4 ps) gave a floor of 0 where a strictly increasing ``delta_up`` needs 2. Random sets on a coarse grid disagreed with the largest pair floor in 74 of 3000 cases.
     - low, since measured samples do not tie
     - A lower bound conflicts with an upper bound right of it when it is not below it, and with one at its own position when it exceeds it.
     - ``tests/test_floor.py`` (tied samples, and the sweep against every pair on a 1 ps grid)
   * - The unseen figure judges output width with the first edge at the steady delay, while near cancellation the first output edge of sg13g2_nand3_1 C comes up to 4.75 ps early (a 124.5 ps high pulse), 2.4 times the bound, which no single-history channel can follow.
     - medium
     - The worst first-edge shift per arc and polarity is measured over both trains and held to the bound like the other figures, so a channel of an arc whose first edge moves too far is a listed miss (``channel:NAME/first-edge``). sg13g2_inv_2 moves its first edge 4.7 ps (2.3 times the bound), so its free channel, which meets the unseen-point and smallest-pulse bounds, is not released.
     - ``tests/test_fit.py`` (a first edge just past the bound in either polarity, a stale row) and ``reports/channels_typ_1p20V_25C.md``; each such miss stands in ``signoff/pending`` with its figure
   * - The pilot pulse ran at the 20 ps step and a 2 ns quiet time whatever the arc then used, so its steady delays (sg13g2_nand3_1 C fall 132.02 ps, rise 64.83 ps) were not those of the samples' state and step (131.88 and 64.53 ps), and every sample of the other edge moved by as much.
     - low, 0.05 to 0.1 of the bound here
     - A pulse as wide as the quiet time is run again at the arc's quiet time and fine step, and gives the steady delays and transitions.
     - ``tests/test_pulses.py`` and the figures in ``reports/channels_typ_1p20V_25C.md``
   * - A listed miss could get worse, or better, without anything failing, since the figure in its pending row was never read (the free B channel at 9.0 or 90 times the bound still passed the release against its row of 1.15), and a listed channel that passed was only printed.
     - low
     - The release reads each row's figure (the number before "times the bound") and stops the build when it lies more than 0.05 from the measured one (the spread of the free channel's two minima on sg13g2_nand3_1 C is 0.016), when a row states none, or when a listed channel now passes.
     - ``tests/test_fit.py`` (a figure just past the slack in both directions, a row without a figure) and ``tests/test_cli.py``
   * - The conditioning pulse started one quiet time after the first edge, which added about 2 ns to each of the 32 bisection runs of an arc state (44% of its simulated time at the fine step), while a pulse ahead of the measured one changed its delays by 0.03 ps at most.
     - low, cost only
     - The conditioning pulse starts at the first edge time.
     - ``tests/test_pulses.py`` (train times with and without a lead)

Changes for the six cells and the CI schedule
---------------------------------------------

Loading one testbench per cell for both stages, and characterising the other four cells, turned up these faults. Each was measured on this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With an sg13g2_inv_2 driver in front of every input of the shared deck, the idle drivers are evaluated in every NLDM run. Nine NLDM points of sg13g2_nand3_1 took 6.8 s against 3.3 s without the drivers.
     - high, cost only
     - The deck has one driver, switched onto the related input of a pulse run, and the side inputs stay on their ideal sources in both stages. Holding the side inputs ideally removes the output's kick on them, and the floors of sg13g2_nand3_1 moved from 1.72, 2.04 and 3.22 (side inputs behind drivers, the committed run of 2026-12-20) to 1.79, 1.73 and 1.81.
     - ``tests/test_cellbench.py`` (side inputs held, a blocked state) and ``reports/channels_typ_1p20V_25C.md``
   * - An NLDM point run after a pulse train kept the train's parameters and breakpoints, which moved the time steps: the rise delay of sg13g2_inv_2 at 50 ps and 10 fF was 42.8059 ps after a train against 42.8043 ps before it.
     - low, 0.0016 ps
     - Before the first NLDM point after a train, every parameter goes back to the deck's own and the circuit is reset.
     - ``tests/test_cellbench.py`` (a point, a train and the point again give identical delays)
   * - The 1 us history run of each arc at the 20 ps pilot step took 68 s on sg13g2_nand3_1 C, two thirds of the arc's 107 s of pulse runs.
     - medium, cost only
     - Both history runs use a largest step of 1 ns, since the PWL breakpoints set the step at the edges. The 1 us run took 1.2 s, and its delays agreed within 0.08 ps with those at 20 ps.
     - the history error of every arc state in ``reports/channels_typ_1p20V_25C.md``
   * - CI took 24 min 40 s on two cores, 22 min 30 s of it for the sample, whose worker of sg13g2_xor2_1 alone ran 1342 s (770 s of tables, 192 s of trains, 380 s of fitting). That left no room for the low-supply corner's sample within 40 minutes.
     - high
     - CI runs the sample's tables on their committed grids without the points between them (``efidel run --committed-grid``), because the committed run of the same sources has made that check and every point is measured on its own. CI then took 19 min 55 s.
     - ``tests/test_characterise.py`` (a grid without the check gives identical tables and capacitances), the ``[[rebuilt]]`` item in CI and ``reports/ci_budget.md``
   * - Integrating the input charge over the whole window of each edge made the fall window of sg13g2_nand3_1 B and C shorter than the rise window once the measuring run ended early, and their fall capacitance fell by 0.5 and 0.6%, because the inner nodes draw charge through the input long after the edge.
     - low
     - Both edges integrate over the same time after their start, the ramp and the point's need.
     - ``tests/test_characterise.py`` (the two windows are equal) and the RC check of the pin capacitance
   * - The measuring run of an NLDM point went on for a whole quiet time after its last input edge, at the fine step, although its output settles long before.
     - low, cost only
     - The run ends the point's own need (four delays and five transitions) after the last edge. On sg13g2_xor2_1 16 points took 13.0 s against 15.9 s, with identical delays and transitions.
     - ``tests/test_characterise.py`` (a light and a heavy point with and without the short tail are identical)

Review of the six cells and the CI schedule
-------------------------------------------

The shared testbench, the committed models with their stamp, the CI sample, the worker schedule and the mapping were reviewed by a reviewer who had only the request, the plan, ``doc/method.rst`` and the code, and who ran the code on a full run of the six cells and in ngspice. The switched testbench held against a plain deck (delays within 0.056 ps, input charge within 0.45%, leakage within 2e-5 of itself), no state leaked from the NLDM runs into the pulse runs, and the worker pool neither hung nor lost a failed worker. Five faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Yosys could not map any design onto the six cells. ABC's library mappers need a two-input AND or NAND, which the cells lack (``Nf_ManCutMatch`` asserts on ``y = ~(a & b)`` alone), and every combinational network made ABC print "The network is combinational", which the no-warning rule refuses.
     - high
     - ABC maps onto Yosys's own NAND, AOI3, XOR and MUX gates with Yosys's script less ``scorr`` and ``dretime``, and a techmap (``designs/cells_map.v``) puts the cells in their place, a two-input NAND being sg13g2_nand3_1 with C tied high. A cell missing from the library fails the hierarchy check.
     - ``tests/test_synth.py`` (the cell counts on the committed library, a library without the mapped cells, a garbled library, a warning) and ``efidel map`` in CI
   * - Each record took its source hash when it was written, minutes after its worker had imported the code, so files edited during a run gave records of the old code the new hash (the xor2_1 and mux2_1 records of a full run).
     - medium
     - The stamp is taken once before the workers start and passed to them, and each worker checks it when it starts and before it writes a record. A run whose sources change fails.
     - ``tests/test_stamp.py`` (a change during a run)
   * - The hash left out the kit and the simulator, so the committed records of the cells that CI does not re-measure would stand after a change of the device models or of ngspice.
     - low
     - The stamp is the hash of the package's sources, the kit's models, OSDI files, netlist, LEF and typical Liberty, and the ngspice release. The package is hashed whole, because a narrower list of modules could miss one that changes what is measured, so a change in the report or the command line also needs a new run.
     - ``tests/test_stamp.py`` (a changed model file, a missing kit file, a banner without a release)
   * - The budget of the plan is short. The full run on 8 cores took 33 min, 81 core-minutes, NLDM points ran at 1.8 to 6.6 runs per second per core, and sg13g2_xor2_1 alone needs 1319 s of the CI sample against 101 s for sg13g2_inv_2 and 877 s for sg13g2_a21oi_1. Workers ordered by arc-state count put sg13g2_inv_2 and sg13g2_xor2_1 on one core.
     - medium
     - Workers are ordered by the seconds of the committed run. The reviewer also proposed that CI measure the sample's tables at the characteristic point only. We keep whole tables, because the Liberty that CI signs off must hold what CI has measured, and run them on the committed grids without the points between them (see the row above on the CI time). The budget is restated from the measured run in ``reports/ci_budget.md``, with the room that it leaves for the low-supply corner.
     - ``tests/test_schedule.py`` (the committed run orders the cells, in both orders) and ``reports/ci_budget.md``
   * - The committed Liberty of the old layout carried no stamp and would have kept ``efidel stamps`` failing after ``efidel keep``.
     - low
     - The old layout is gone, and ``efidel stamps`` fails on any JSON or Liberty file under ``models/`` that carries no stamp.
     - ``efidel stamps`` in CI

Changes for the playback benches
--------------------------------

Building the channels and pulses benches and the planted fault turned up these faults. Each was measured on this project's runs at typ_1p20V_25C.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Driver widths taken as multiples of the smallest pulse recorded at the cell's input died. On sg13g2_buf_8 with high pulses the recorded width is 48.81 ps, and a 54.07 ps driver pulse reached the input at 47.6 ps and did not propagate, because the driver narrows a pulse by 2.8 ps when it is wide and by 6.1 ps at 56 ps.
     - high
     - The first train of each arc state and polarity carries two calibration pulses (1.35 and 2.2 times the recorded width), and a straight line through them places the widths of the second train at the input. A pulse of the second train that does not propagate stops the bench.
     - ``tests/test_playback.py`` (the placement between, beyond and in the last interval of the calibration points, and points that do not grow) and the channels bench in every ``signoff run``
   * - A listed channel plays back slightly worse than the fit saw it, because the bench measures the same figure at other widths. The playback exceeded the fit's unseen-point figure by up to 0.04 (sg13g2_a21oi_1 B1 with A1 low and A2 high, exp, 3.92 and 3.96), and the first pulses bench, which halved a bracket from 1 ps ten times, its smallest-pulse figure by as much (sg13g2_mux2_1 A0 with A1 and S low, low pulses), so ``listed_INSTANCE`` came out at up to 1.03 against the rows of the fit.
     - medium
     - Each ``channel:`` and ``pulse:`` row states the worse of the two figures, rounded up to 0.01, written by ``python3 -m benches.rows``. ``efidel run`` holds the row within 0.05 of the fit's figure as before, and the generator refuses a figure that cannot meet both checks.
     - ``tests/test_rows.py`` (the worse figure in either order, a playback just within and just past the 0.05, a bench of other files)
   * - A miss that only the playback finds cannot be listed. If the fit of a channel passes and its playback misses, ``efidel run`` would call a row for it stale, so the channel stays released and fails ``released_INSTANCE``.
     - medium
     - Open. ``benches/rows.py`` refuses such a row with the figures of both, so the case is seen when it comes. No channel is released at typ_1p20V_25C. The closest case is the exp channel of sg13g2_a21oi_1 B1 with A1 low and A2 high, whose smallest low pulse is 0.98 of the bound in the fit and 0.96 in the playback. The unseen points of every channel that passes the fit play back at 0.43 of the bound at most. Release would have to read the benches' results to leave such a channel out.
     - ``tests/test_rows.py`` (the row refused at a fit of 1.0 and a playback of 1.01)
   * - Signoff 1.6c drops its liberty item ``typ_0p90V_25C/present`` as soon as the configuration holds ``[[spec]]`` rows, even with every row limited to typ_1p20V_25C, so the locked low-supply corner with no library passes with a note, and the run says SIGNOFF PASS.
     - high
     - The row ``brief:library-typ_0p90V_25C`` keeps the corner open with a reason that starts with ``tool:``, and ``python3 -m benches.corners`` stands in for the item in CI. It fails when a locked corner has neither a lib nor such a row, and when a corner with a lib still has one.
     - ``tests/test_corners.py`` (each case, and the project's own files) and ``benches.corners`` in CI
   * - The planted fault could not be built. The stamp covers the whole package, so a patched writer refuses the committed records, and a crash is no catch.
     - medium
     - The fault's build gives the copy's records the stamp of the patched sources (``tests/faults/restamp.py``), as a whole run made with the patch would, since the patch changes nothing before the channel files are written. The helper refuses to run unless the package it imports is the copy's and holds the deliberate bug.
     - the ``[[fault]]`` a21oi_edge_swap, caught by ``channels_listed_exp`` (4.13)
   * - CI with both corners does not fit the plan's 40 minutes. At the nominal corner the benches and the fault add about 4.4 minutes to the sign-off run on two cores, and the sample, run once per corner, would take about 36 minutes of the estimated 46.
     - medium
     - The benches keep small fixed counts (four runs per arc state for the channels, 22 for the smallest pulses), and the sample was the part to shorten. Closed with the low-supply corner (below): CI with both corners took 31 min 44 s on two cores.
     - ``reports/ci_budget.md``, from the clean-clone CI run and the priced sign-off runs
   * - A coarser largest time step would have made the benches cheap, but a 10 ps step moved the output widths of sg13g2_nand3_1 by up to 0.66 ps against the fit's own step of 2.9 ps, a third of a 2 ps bound.
     - medium
     - The benches keep the fit's step and end each run four times the arc's slowest delay or transition after the last pulse instead of a whole quiet time (``efidel/pulses.py``, ``tail``).
     - ``tests/test_playback.py`` (a sample of the fit repeated within 5% of the bound)

Review of the playback benches
------------------------------

The benches, the rows generator, the corner check, the planted fault and its restamp helper were reviewed by a reviewer who had the plan, the design reviews and the code, and who ran both benches on 2 cores (65 s and 108 s) and the patch's swap on the fit's samples. The fault was found to be caught on all three instances of the listed arc state (exp 15.2, Hill 17.6 and free 19.2 times the bound against rows of 3.64, 4.99 and 1.17), the restamp helper unable to write into the project, and the measurement definitions those of the fit. Five faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``efidel pending`` would let a row hold the benches' rows open. Sign-off names a spec item after its row (``efidel:spec:channels_listed_exp``), and the check refused only ``spec:channels`` and ``spec:channels:ITEM``. A wildcard row such as ``efidel:spec:*`` passed as well.
     - high
     - A spec row named after an accuracy bench (``channels``, ``pulses``, ``paths``, alone or followed by ``_``) is refused, and a row with ``*`` is refused when it covers any accuracy item.
     - ``tests/test_pending.py`` (the rows' own names, ``efidel:spec:*``, ``efidel:*``, ``*:arcs:*``, ``brief:*``, and wildcards that cover none)
   * - The listed figures had no room. With rows at the worse figure rounded up, ``listed_exp`` was 0.9997, and a refit of sg13g2_a21oi_1 or sg13g2_xor2_1 on another machine, whose figures can move by 0.016 to 0.036, would fail CI while ``efidel run`` still accepted the row.
     - high
     - A listed channel is held to its row's figure plus 0.05, the slack within which ``efidel run`` holds the row to the fit. The fault is still caught, at about four times that.
     - ``tests/test_playback.py`` (a playback just within and just past the row plus 0.05, and a listed channel without a row of that kind)
   * - The pulses bench was coarser than that slack. Eight halvings of a bracket of 0.8 of the recorded width leave a step of 0.0625 of the bound above 40 ps, always on the propagating side. The bench's smallest pulse of sg13g2_a21oi_1 B1 with A1 low and A2 high, low pulses, lay 0.38 ps above the fit's.
     - medium
     - A bracket of 0.8 to 1.4 times the recorded width and ten halvings, a last step of 0.012 of the bound at 117 ps and 0.009 at 30 ps.
     - ``tests/test_playback.py`` (the smallest pulses of sg13g2_inv_2 against the committed fit) and the pulses bench
   * - ``benches/rows.py`` could not write a corner's first rows. It only replaced rows that stood, and the benches refuse a miss that no row names, so the low-supply corner would need its rows written by other means.
     - medium
     - Without ``--played`` the generator writes the fit's figures alone, and a corner without rows gets them before the section of parts not built yet.
     - ``tests/test_rows.py`` (a corner's first rows, the block placed before the parts not built)
   * - A channel file entry was not checked against its own parameters. An ``exp`` entry holding a free channel's parameters was read as a free channel, so ``released_exp`` would report another model.
     - low
     - The parameters' name must be the entry's instance.
     - ``tests/test_playback.py`` (an entry of mixed instances)

Changes for the low-supply corner
---------------------------------

Characterising the six cells at typ_0p90V_25C turned up these faults. Each was measured on this project's runs on this machine.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Sign-off measures every arc in a transient that starts from the DC operating point, while the tables held the state 2 ns after the previous edge. On sg13g2_nand3_1 C at 0.9 V, 18.6 ps and 1 fF, the fall delay is 112.59 ps after 2 ns of quiet, 117.54 ps after 128 ns and 122.58 ps from the operating point (limit 6.13 ps), so no quiet time that a table can afford reaches sign-off's state. At 1.2 V the same gap was 1.16 times the limit in delay and 1.65 times in transition on sg13g2_nand3_1 C, and 1.10 and 1.33 times on sg13g2_xor2_1 B with A high. Sign-off's arcs check had passed at 1.2 V, but it simulates only one grid point, one point between and any sharp bend of each table.
     - high
     - Each table edge is measured from the operating point of its input state, in a transient of its own, as sign-off does. The pulse trains keep their stated quiet time, since a channel describes a history, and each arc's history error is still reported. The tables of both corners were measured again.
     - ``tests/test_characterise.py`` (the stimulus of each edge, the tail rule, a run four times as long measuring the same) and sign-off's arcs check at both corners
   * - At 0.9 V the output transitions at the kit's ``max_capacitance`` run past the 2.5 ns top of the slew index: the sg13g2_nand3_1 fall into 300 fF takes 5.23 ns behind a 2.5 ns input and 5.31 ns behind a 6 ns one, sg13g2_a21oi_1 and sg13g2_xor2_1 up to 4.70 ns.
     - high
     - The slew index top is a property of the corner (2.5 ns nominal, 6 ns at 0.9 V), and ``efidel liberty`` refuses a library whose slowest transition passes the lowest top of its cells. Its ``max_capacitance`` stays the kit's.
     - ``tests/test_liberty.py`` (the slowest transition and the lowest top in both orders, a transition just past the top) and ``tests/test_characterise.py`` (the index of each corner)
   * - The free channel of sg13g2_xor2_1 B with A low at 0.9 V crashed the involution check. Near the domain edge the float64 start of the mpmath Newton steps was minus infinity, and ``1 + tanh(s)`` there is zero at any precision, so the step divided by zero and the whole worker stopped. The same code had returned after 100 steps without a converged answer whenever the steps ended in rounding noise, which was the case on every free channel.
     - high
     - Newton starts at the first knot when the float64 answer is not finite, the slope is written as ``2 / (1 + exp(-2 s))``, the best point is kept, and a point that does not meet the goal within 2^(32 - precision) of its scale is an error. The residuals of all 20 committed free channels at 1.2 V were unchanged.
     - ``tests/test_free.py`` (the channel of that case, and a Newton run cut to one step, which fails)
   * - The CI sample at two corners did not fit the plan's 40 minutes when each corner had a pool of its own, since the longest cell of each corner sets that pool's end.
     - medium
     - ``efidel run`` takes several corners, and every cell of every corner runs in one pool: each corner's sg13g2_inv_2 first, because that corner's other cells wait for its pin capacitance, and then the longest jobs of either corner by their committed run. The operating-point tables and the batched free fit shortened the sample (sg13g2_xor2_1 at 1.2 V: tables 297 s against 455 s, fit 77 s against 433 s), and CI with both corners took 31 min 44 s on two cores, 21 min 37 s of it for the sample.
     - ``tests/test_schedule.py`` (both corners in one plan, the longest job of either corner first in both orders) and ``reports/ci_budget.md``
   * - At 0.90 V the playback of six listed channels lay more than the 0.05 slack above the fit's figure (the free channel of sg13g2_a21oi_1 B1 with A1 low and A2 high 1.74 in the fit and 2.00 in the playback, with A1 high and A2 low 2.44 and 2.65, and four exp and Hill channels by 0.06 to 0.07), so ``benches/rows.py`` refused to write their rows, and no row could meet both ``efidel run``, which holds a row to the fit's figure, and the bench, which holds the playback to the row.
     - high
     - Such a row states both figures, the fit's first for ``efidel run`` and the playback's beside it ("1.75 times the bound in the fit and 2.01 in the playback"), and the bench holds the channel to the larger. A row whose two figures lie within the slack is written as before.
     - ``tests/test_rows.py`` (a playback just within and just past the slack, and a row of both figures read by ``efidel run``'s parser and by the bench) and the spec rows at typ_0p90V_25C
   * - The between-point refinement stops at 16 points per axis. At 0.90 V sg13g2_inv_2 and sg13g2_a21oi_1 reached that cap with three and two grid cells still above half the limit (worst 0.57 and 0.53), so the margin that the refinement keeps below sign-off's limit is smaller there.
     - low
     - None. Every grid cell is within 0.57 of the limit, and sign-off's arcs check, which simulates a point between grid points of every table, passed at both corners.
     - the grid table of ``reports/nldm_typ_0p90V_25C.md`` and sign-off's arcs check
   * - The kit ships no Liberty at 0.90 V, so sign-off's reference check compares nothing at that corner and says so only in a note, which the NLDM report took as a report without a kit median and refused.
     - low
     - The report quotes sign-off's note for a corner without a kit median, and still fails when the report holds neither.
     - ``tests/test_report.py``

Review of the low-supply corner
-------------------------------

The changes above were reviewed by a reviewer who had only the request, the plan, ``doc/method.rst`` and the code, and who ran the code on one core: all six cells at typ_0p90V_25C with the between-point check, the channels of sg13g2_xor2_1, sg13g2_a21oi_1 and sg13g2_nand3_1 there, the operating point against the quiet time behind the fit's driver, and the mpmath Newton solve on 17 free channels at up to 2000 values of T. The slew tops, the index refusal, the charge window, the one pool and the Newton solve held. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The Liberty and the channels' steady delays now describe different states, and no figure compares them. Behind the fit's own sg13g2_inv_2 driver at 0.9 V and 1 fF, the first edge from the operating point against the one after the quiet time is 130.41 against 119.54 ps on the sg13g2_nand3_1 C fall (1.67 times the limit), and 1.0 to 1.5 times the limit on five more arc states (10.27 ps, 0.73 times, at the channel load). The plan's per-instance solve would take each edge's Liberty delay as the channel's steady state.
     - medium
     - The channel solve takes its steady delays from the channel records, which share the pulse trains' state, and never from the Liberty (``doc/method.rst``, Parts not built yet). The gap itself is not reported yet and stands open with the channel table.
     - open with ``brief:liberty-channel-gap``
   * - At 0.9 V the 16-point cap binds in the first round, so the later rounds never run, and sg13g2_inv_2 and sg13g2_a21oi_1 end with grid cells above half the limit (0.57 and 0.53), while the method said that interpolation must come within half of it. The code accepts up to the whole limit without a word.
     - low
     - The method now states that half the limit triggers a split and the whole limit is the acceptance, and the report gives the cells left above half. A finer 6 ns index was not tried, because it changes the method and needs new runs of both corners.
     - ``doc/method.rst`` (Grid), the grid table of ``reports/nldm_typ_0p90V_25C.md`` and sign-off's arcs check at 0.9 V
   * - The CI time with both corners had not been measured, and the pool ranks jobs by their committed run, which includes the between-point refinement that CI skips (sg13g2_a21oi_1 at 0.9 V counts 1214 s of tables but takes 556 s on its committed grid). The reviewer estimated that the order costs 2.4 minutes.
     - low
     - Measured: CI with both corners took 31 min 44 s on two cores (``reports/ci_budget.md``). The ranking is left as it is, since changing it changes the method's sources and needs new runs of both corners.
     - ``reports/ci_budget.md``

Changes for converged samples and the pulse shift
-------------------------------------------------

A held-back probe (its own deck, 288 pulses on six arcs) and a study on the fit's testbench found three faults in how the channels were measured and judged, and the review of the plan's pulse shift, converged step and delay calculator added five findings. Each row names the test or run that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pulse trains' step (the NLDM rule, 2 to 10 ps) was not fine enough near the cancellation point. Rerun at 0.2 ps, points within a few picoseconds of it moved by up to 1.07 times the bound, and the smallest-pulse samples of sg13g2_xor2_1 A with B high were about twice the bound off.
     - high
     - The steady pulse, the bisection and both trains run at the NLDM step but at most 1 ps (a 2 ps cap still left up to 0.27 of the bound on sg13g2_a21oi_1 B1 at 1.2 V). Every committed run proves the step on every arc state against 0.2 ps, and an arc state that fails the proof, or has none, releases no channel and stands in ``signoff/pending`` as ``channel:NAME/unproven``.
     - ``tests/test_convergence.py``, ``tests/test_fit.py`` (a proof just past and just inside a fifth of the bound, a missing proof) and the step proof of the committed run (``reports/channels_CORNER.md``)
   * - The steady delays of exp and Hill were never charged: the unseen ratio and the first-edge figure both used ngspice's own ``d1``. On a single wide pulse exp was 0.8 to 1.2 times the bound off and Hill 1.9 to 3.9 times.
     - high
     - Every instance plays each pulse from its own ``delta(inf)``, both edges after its shift, and the first-edge ratio includes the wide pulse that gives the steady delays. The steady-delay error is reported per edge.
     - ``tests/test_fit.py`` (an exp channel whose ``delta(inf)`` is 1.5 bounds off misses on its first edge, and one 0.95 off passes)
   * - The deck wrote the step as ``{step:.3e}`` (4.872 ps) while the record held 4.8724 ps, which alone moved samples of sg13g2_xor2_1 A with B high near cancellation by up to 0.30 of the bound.
     - medium
     - Every step is rounded to three digits when it is chosen and written to the deck exactly as recorded.
     - ``tests/test_characterise.py`` (the deck's step is the recorded one)
   * - Finding 14 of the plan's review: the step check could not pass at the smallest pulse, where ``delta`` rises 11.5 ps per ps of T and a 14-step bisection stops up to 0.12 ps above the threshold, and a "smallest pulse" may not propagate at the other step.
     - high
     - A sample is judged by the smaller of its vertical and horizontal distance from the 0.2 ps curve, which starts at its threshold and never bridges a width that dies between two that propagate (sg13g2_xor2_1 B with A low at 1.2 V kills a pulse about 2.5 ps wider than its smallest and passes the next). The smallest pulse is compared as a width, bisected at each step to 0.04 ps from a checked bracket, and a width that propagates at one step only is a threshold difference.
     - ``tests/test_convergence.py`` (a sample just past and just inside a fifth of the bound, vertically and horizontally, and a pulse that dies only at 0.2 ps)
   * - Finding 15: the CI budget did not close once the converged step was priced.
     - high
     - The 0.2 ps proof runs in the committed run, stamped with the method's sources, and CI runs it only on sg13g2_inv_2 at each corner. The new stages were priced in CI on two cores.
     - ``reports/ci_budget.md``
   * - Finding 19: keeping one interval at its nominal times can put the next one out of order (sg13g2_nand3_1 C, shifts of +6.03 and -4.89 ps on a 3 ps and a 4 ps interval).
     - low
     - The whole run of adjacent intervals involved keeps its nominal times, and the count is returned.
     - ``tests/test_shift.py`` (that case, and a transition that takes the shifts of both intervals it bounds)
   * - Finding 20: the step proof covers only the characteristic point, and slow table points have flatter runts and a larger step.
     - low
     - Open: the proof is to run at the slowest point of the channel table, which is not built yet.
     - open with ``brief:channel-table``
   * - Finding 21: no shift was defined for a pulse whose edges come from different arcs.
     - low
     - The interval takes the shift of the arc of the transition that closes it.
     - ``tests/test_shift.py`` (a two-arc pulse)
   * - The free fit's knot count and smoothing were constants that no rule set, and where an arc's floor is low the curve's flexibility set the figure (sg13g2_xor2_1 A with B high, floor 0.04 and free 1.46 on the previous samples). Seven of 40 free fits stopped at the evaluation limit, and nothing reported it.
     - high
     - Knots at every second fitted width and a bending weight of 0.3, a rule that reads only the fitted samples but was chosen by its unseen figures on the previous samples. Every fit reports whether it converged, and one that stopped at its limit is never released (``channel:NAME/unconverged``).
     - ``tests/test_free.py`` (a slow approach recovered within a tenth of the bound, a fit cut at its limit reports it) and ``tests/test_fit.py`` (the fits never read the unseen pulses, a stopped fit is listed)
   * - The records kept only the samples, so no figure could be formed again from what was measured.
     - medium
     - Each pulse is kept as its edge times at the cell's input and output, and every sample and figure of the cell is formed again from them when the channels are fitted.
     - ``tests/test_fit.py`` (missing or garbled edge times fail)
   * - A channel transient stopped with "Timestep too small" where ngspice's time grid landed within rounding of a source's breakpoint: once in the NLDM runs of sg13g2_mux2_1 at 0.9 V (S with A0 high, 6 ns into 1 fF) and once in the pulse runs of sg13g2_xor2_1 at 1.2 V, in the first run of this change, which stopped both workers.
     - high
     - Such a transient runs once more at half the step, which only refines it, and is counted in the record's performance. Any other failure, or a second one, is an error.
     - ``tests/test_transient.py`` and the committed run (``repeats`` in ``models/CORNER.run.json``)
   * - The release judges each output edge after the shift, and the shift's error on the first edge carries into the second, so the two errors can cancel in the output width. The released free channels put the width of unseen pulses up to 1.32 times the bound off (sg13g2_inv_2 A at 0.9 V), and sg13g2_a21oi_1 A2 with A1 high at 1.2 V is released with a floor of 1.14 (its unseen ratio 0.93, its width ratio 1.15).
     - medium
     - Open. The release follows the figures that the issue states, and the width is reported here and in ``signoff/pending``.
     - open with ``brief:pulse-width-figure``
   * - A fit that stopped at its limit and an arc state without a passing step proof were listed as ``fit:NAME`` and ``step:NAME``, kinds that the locked pending list does not admit. Sign-off's ``lock`` check failed on the one such row, ``fit:free/typ_1p20V_25C/sg13g2_xor2_1/A-X@!B``, in a CI run on a clean clone.
     - high
     - Both are channel rows: ``channel:NAME/unconverged`` and ``channel:NAME/unproven``, which state no figure and hold the channel to the bound in the benches.
     - ``tests/test_fit.py``, ``tests/test_rows.py``, ``tests/test_playback.py`` (both kinds listed without a figure) and sign-off's ``lock`` check in CI
   * - The step proof ran the working step again (a bisection and four widths per polarity) that the fit had just run, and so proved a second run of the samples rather than the fitted ones.
     - low
     - The fit gives the proof its own bisection and train, and the proof reruns only the 0.2 ps side. A working side of another step or width count, or a garbled one, fails. In the committed run the proof ran 286 times per corner against 572, and every verdict stayed the same to the digit.
     - ``tests/test_convergence.py`` (the given working side gives the same verdict as a rerun, with the reference runs alone) and the committed run (``models/CORNER.run.json``)
   * - A released channel is judged at the widths the fit never saw, and its own fitted samples are not judged. In the committed run, four of the five released free channels miss fitted samples, by up to 2.27 times the bound (sg13g2_a21oi_1 A2 with A1 high at typ_1p20V_25C), so a release can rest on where the unseen widths happen to fall.
     - medium
     - Open. The figure is reported per channel (fitted ratio in ``reports/channels_CORNER.md``) and stands in ``signoff/pending``.
     - open with ``brief:fitted-samples-figure``
   * - ``.ci/run`` on a clean clone pinned to two cores took 60 min 18 s at commit b2557c2, past the 60-minute limit: the sample 33 min 30 s, sign-off 24 min 4 s, of which the spec stage 923 s and the faults 520 s. The pulses bench's bisections, eleven runs per polarity from a bracket of 0.8 to 1.4 times the recorded width, were the larger part of the spec stage.
     - high
     - The pulses bench starts each bisection from the driver width that the record of the run that wrote the channel files gives for the smallest pulse, as the fit's own bisection does (six runs per polarity, 246 runs per corner against 440), and the tests run beside the sample. Neither the bound, the widths played nor any check changed; the bench's playback figures moved by at most 0.0125 of the bound. The same CI run then took 55 min 0 s (commit c8ddec6).
     - ``tests/test_playback.py`` (the start from the record, a record of another run passed over, a garbled record, a start beyond every bracket, and the committed inv_2 record in ngspice) and the CI run in ``reports/ci_budget.md``

Changes for reproducible fits and whole corners
-----------------------------------------------

A clean clone of main failed CI on another x86_64 machine, where a free fit stopped at its evaluation limit that the committed run had passed, and a held-back probe and a run as a new user found four more faults. Findings 26 and 27 are the plan's names for the first two. Each row names the test or run that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 27: a fit's result follows the processor. The free fit of sg13g2_xor2_1 A with B low at typ_0p90V_25C stopped at 1000 evaluations (unseen 4.41) on another machine where the committed run had converged after 153 (4.14), on bit-identical samples. One or eight BLAS threads gave the same stop and OpenBLAS's Sandybridge kernel 4.32. On this machine the same records then stopped too, and moving every sample by 1e-15 of itself gave 4.41, 4.35 and 3.78. The trust region had shrunk to steps of about 1e-4 in a curved valley, so the stop lay where the rounding left it. The same arc state at 1.2 V stopped on every machine.
     - high
     - Every fit takes tolerances of 1e-12 and parameters scaled by the Jacobian's columns, and the free fit runs first at a bending weight of 1 and then from that solution at the working weight of 0.3. On the committed records all 40 free fits converged in at most 390 evaluations, and with every sample moved by 1e-15 either way no figure of the channel files changed. A fit that still stops is listed by its stop and evaluation count alone, and its figures file holds only what ngspice measured. The Python packages are pinned (``.ci/constraints.txt``). L-BFGS-B, Newton steps with the full Hessian and a first run at a weight of 3 were tried and dropped (``doc/method.rst``, Free channel).
     - ``tests/test_fit.py`` (both signs of 1e-15 on the committed records of sg13g2_xor2_1 A with B low and sg13g2_inv_2 A at typ_0p90V_25C give equal figures, a stopped fit listed by its stop, its figures), ``tests/test_free.py`` (a fit whose start stopped has not converged), ``tests/test_rows.py`` and ``tests/test_playback.py`` (a stopped fit's row and bench), and a refit of the committed records of both corners under two OpenBLAS kernels (below)
   * - Finding 26: the unseen widths left out the neighbourhood of the smallest pulse, where the error is largest. The held-back probe (seed 52081, its own deck) put the released free channel of sg13g2_inv_2 A at typ_0p90V_25C 2.13 ps late on the second edge of a 64.11 ps low pulse 0.14 ps above the smallest pulse (1.07 of the bound), where the project stated 0.93 unseen and 0.32 in playback. The nearest width that the benches played lay 10% above the smallest pulse.
     - high
     - The fit measures three unseen widths between the smallest pulse and the first fitted width above it (0.05, 0.15 and 0.3 of the driver's step there), in the halfway train, and the release judges them. The channels bench plays three more at 0.1, 0.2 and 0.35 of the way at the cell's input, placed by the record's own driver and input widths. A near pulse that dies agrees with a channel that kills it, and otherwise counts by the distance of the channel's smallest pulse. In the committed run the figure at these widths pulled three of the five released channels.
     - ``tests/test_fit.py`` (a channel 1.03 of the bound off at a near width is pulled and one 0.97 off is kept, a near pulse that died, a record without its near pulses), ``tests/test_playback.py`` (the placement, the dead-pulse rule both ways) and the committed run (``reports/channels_CORNER.md``)
   * - ``efidel fit --corner typ_1p20V_25C --cells sg13g2_inv_2 --refit`` after a run with ``--models models`` exited 0 and rewrote the corner's released file with one cell's channels and the missed file with 2 of 56, beside a six-cell Liberty.
     - high
     - A corner's files hold every cell: the cells run from the build, the others from the committed models (the default folder when it exists), else from the build, or the command refuses and names every missing cell.
     - ``tests/test_cli.py`` (a refit of one of two cells keeps both, a cell in neither place refuses) and ``tests/test_schedule.py``
   * - A missing or garbled ``--models`` folder or record stopped ``efidel run`` only after 48 s of ngspice runs and rewritten records, and ``efidel liberty`` with a truncated channel record rewrote the Liberty before it failed.
     - medium
     - Every record that a command takes from elsewhere is read and stamp-checked before the first ngspice run, and every record of a corner before the first of its files is written.
     - ``tests/test_cli.py`` and ``tests/test_schedule.py`` (a missing models folder and a truncated record stop before the worker, a garbled channel record leaves the Liberty's bytes as they were)
   * - ``efidel stamps`` checked only the stamp of each committed file, so a number changed in a committed channel file after its run passed CI.
     - medium
     - ``efidel keep`` records the sha256 of every file it copies in the corner's run file, and ``efidel stamps`` fails on a changed byte, a missing listed file, an unlisted record or a garbled hash, naming the file.
     - ``tests/test_stamp.py`` (one changed digit, an unlisted and a missing file, garbled hashes)
   * - The channel load came from the build's sg13g2_inv_2 record before the committed one, while the corner's files take a cell that is not run from the committed models first, so a run of other cells could fit at one load and write the other cell's record into the Liberty.
     - low
     - A run or fit that does not run the load cell takes its record from where the corner's files take it.
     - ``tests/test_fit.py`` (the load from the build, or the committed record first)
   * - Signoff 1.6c drops its check that every locked corner has a library once the configuration holds ``[[spec]]`` rows: with the typ_0p90V_25C lib taken out of a copy of the configuration, ``signoff run --only liberty`` passed with only a note.
     - medium
     - The item stays open in a ``tool:`` row of ``signoff/pending``, and ``python3 -m benches.corners`` stands in for it in CI. Signoff notes that nothing fails under that row.
     - ``tests/test_corners.py`` and ``benches.corners`` in CI
   * - The near widths add work to a CI that took 55 and 59 minutes of its 60 on two cores.
     - high
     - CI re-measures the narrower sample of the measurement-cost issue, read from ``.ci/sample`` by ``benches.sample``: sg13g2_inv_2 at both corners with its step proof, sg13g2_a21oi_1 at typ_1p20V_25C and sg13g2_xor2_1 at typ_0p90V_25C, one run per corner side by side.
     - ``tests/test_sample.py`` and the CI run in ``reports/ci_budget.md``

Outside CI, every arc state of the committed records of both corners was fitted again under ``OPENBLAS_CORETYPE=Haswell`` and under ``OPENBLAS_CORETYPE=Sandybridge``, with the kernel that each of numpy's and scipy's OpenBLAS reported, and all 120 channels gave the committed figures of ``models/channels/CORNER.figures.json`` to the digit (a script calling ``fit.fit_record`` and ``fit.figures``, run on 2026-12-22 and not kept in the repository; the free fits took at most 294 and 275 evaluations).

Changes for the measurement cost
--------------------------------

CI stood within a minute of its 60 on two cores, and the committed run of both corners took 59 min on eight, before the channel table multiplies the pulse work. Findings 22 to 25 are the plan's review of that cost. The rest turned up while the pulse runs were moved to the operating point. Each row names the test or run that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 22: the plan took a short pulse's own first edge as the steady delay. On sg13g2_inv_2 A at 1.2 V and 13.39 fF that edge lies 5.63 ps late, which moves the cancellation point from +2.18 to -3.45 ps and lets the model pass pulses of 29.6 to 35.3 ps at the pin that the cell kills.
     - high
     - A wide pulse of each polarity from the operating point, whose output must have settled before its second input edge, gives ``d1`` of its first output edge, and every sample of that polarity takes ``T = D - d1`` from it. Each sample's own first edge stays the data of the pulse shift.
     - ``tests/test_fit.py`` (a short pulse 6 ps late on its first edge takes the wide pulse's ``d1``), ``tests/test_pulses.py`` (the wide pulse's first edge against a single-edge run on the same bench, both polarities, within a tenth of the bound while rise and fall lie 0.68 ps apart) and the committed run (``reports/channels_CORNER.md``)
   * - Finding 23: a pilot shared along an NLDM row holds at few of its points, and a pilot per point took 4.1 to 4.6 runs per point.
     - high
     - Pilots at both ends of each row predict every point's tail (figures straight in log(figure) against log(load), times 1.05) and step (figures straight in load, times 0.8). Points between grid points and refined points are predicted from the measured points around them. Each run checks its own window and step and is repeated once where they fail, and the repeats are counted. Priced first on the committed grids (5990 points): no window short and 3 steps too coarse.
     - ``tests/test_characterise.py`` (the prediction off the grid in both axes and in the last interval, a row's far end just past and just inside, a repeat counted, a second failure named, garbled pilots) and the committed run: 2.10 to 2.25 runs per point, 6 repeats in 12 jobs (``models/CORNER.run.json``)
   * - The rule of finding 23 alone left the tables as slow as before: sg13g2_mux2_1 at 0.9 V took 695 s at 2.17 runs per point against 732 s at 4.24, because the predicted windows ran 1.5 times longer than the point needed, at a finer step.
     - high
     - A measuring run ends two delays plus two transitions after its ramp, twice what its last crossing needs, instead of four delays plus five. The point whose charge gives the pin capacitance keeps the longer window. The same job then took 445 s, with every table entry and capacitance equal to the digit.
     - ``tests/test_characterise.py`` (both windows, the charge point's longer one) and the committed run
   * - Finding 24: one job set the committed run's length (sg13g2_mux2_1 at 0.9 V, 3534 s of 59 min), and each pulse run set about 110 parameters with ``alterparam`` and reloaded the circuit.
     - high
     - Every pulse runs in a transient of its own from the operating point, with the sources and the load edited in place by ``alter``, and the step grows between edges (the NLDM rule's largest step at a tolerance of 0.01). One model load per cell and corner stays.
     - the committed run: the longest job 785 s (sg13g2_mux2_1 at typ_0p90V_25C), the run 13 min 10 s on eight cores (``reports/ci_budget.md``)
   * - The first tolerance tried for the growing step, 0.02 at the NLDM rule's largest step, failed the step proof on sg13g2_a21oi_1 B1 with A1 and A2 low at 0.9 V (a low-pulse sample 0.206 of the bound off).
     - high
     - A tolerance of 0.01 at the same step (0.096 there, in 26.7 s for the arc state against 45.8 s at a fixed 1 ps). The proof judges that setting on every arc state of the committed run.
     - the committed run's step proofs (``reports/channels_CORNER.md``) and ``tests/test_convergence.py`` (every pulse run sets the tolerance, the NLDM runs the deck's)
   * - Without the reset of each pulse run, the last pulse's breakpoints on the driver's source moved the next NLDM point (an inv_2 fall delay from 39.8920 to 39.9011 ps), and the last NLDM edge on the related source moved the next pulse by 0.002 ps.
     - medium
     - The source that a run leaves idle goes back to the deck's flat PWL when the inputs are switched.
     - ``tests/test_cellbench.py`` (a point, a pulse and the point again give identical delays)
   * - The settle check of a wide pulse at the cell input's second crossing failed on sg13g2_inv_2, because the input edge couples into the output (64 mV below ground), and a tail that ended before the output's last crossing raised a plain measurement error that the pilot's doubling did not catch.
     - medium
     - The wide pulse is checked when the driver's second ramp starts, before the input moves, and the check at the stop runs before the edges are read, so a short window is always a settle error.
     - ``tests/test_pulses.py`` (2.01 and 1.99% of the supply at the stop and at the second edge, both senses, a real run with a short tail)
   * - Once the pulse runs took one step, the fit's two bisections of the smallest pulse (14 steps, then again from a bracket 0.5 ps either side) both ran at it, and the second repeated part of the first: 23 runs per polarity where one bisection to the same 0.04 ps takes 18 at 2.3 ns.
     - low
     - One bisection from 1 ps to the wide pulse's width, halved until the bracket is narrower than 0.04 ps, gives the driver width, its pulse and the widest pulse that died.
     - ``tests/test_pulses.py`` (the count of runs, a pulse just past the resolution below the result dies, a garbled resolution) and the committed run
   * - Finding 25: nothing brought sign-off down to its target, and the logic and arcs checks had only been timed beside the benches (329 to 669 s).
     - medium
     - Timed alone on two cores with an empty HOME, logic took 3.4 s and arcs 15.8 s (commit 5314f0c, 2026-12-22), so the earlier figures, taken while the benches ran beside them, were not their own cost. Sign-off's time is the benches' and the faults' replays of them, which the pulse runs from the operating point cut.
     - ``reports/ci_budget.md`` (every check and fault of two clean-clone runs)


Documents against the committed run
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - README and method stated earlier runs' released channels and figures, and called the capacitor load two sg13g2_inv_2 inputs.
     - medium
     - Restated from the committed files, naming the capacitor.
     - none: no test compares documents with committed files
