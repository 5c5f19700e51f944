Characterisation method
=======================

Efidel measures every number it writes in ngspice, on the kit's own transistor netlists (``sg13g2_stdcell.spice``) with the kit's device models. This page describes how a cell becomes an NLDM Liberty entry, and then the rules that the parts not built yet must follow.

Testbench
---------

Each cell at each corner gets one testbench (``efidel/decks/cell.sp``), which serves the NLDM runs and the pulse trains alike, so the models are read once per cell and corner. It holds the cell, an ideal supply, a capacitor on the output, an ideal PWL source on every input and one sg13g2_inv_2 driver fed by the pulse train. Each input reaches its source through a 1 ohm resistor and the driver's output through a 1e15 ohm one, and ``alter`` on these two resistors closes one and opens the other. The driver has a supply of its own, so the leakage runs see only the cell's. The deck loads the kit's ngspice corner libraries with the sections that a tt corner uses (``mos_tt`` for low- and high-voltage MOS, ``res_typ``, ``cap_typ``, ``hbt_typ``, ``dio_tt``) and the bond-pad library, which is what the sign-off command loads for the same corner. The PSP, R3 and varactor OSDI models are loaded before the deck.

A worker process owns one libngspice (``efidel/ngspice.py``, through ctypes, with ``num_threads=1``) and one run folder, ``build/runs/CORNER/CELL/``, which holds the deck as it was loaded and the whole ngspice log. The worker runs the cell's NLDM points first and then its pulse trains on the same loaded circuit. Every NLDM point is set by ``alter`` on the PWL sources, the switches and the load capacitor. A pulse run sets the deck's parameters by ``alterparam`` and reloads the circuit from its deck with ``reset``, which also brings every altered value back to the deck's. Before the first NLDM point after a pulse run, the parameters go back to the deck's own and the circuit is reset once more, so an NLDM point is the same whatever ran before it (a test runs a point, a train and the point again, and asks for identical delays). A run that fails, does not converge, or leaves a waveform that cannot be measured raises an error naming the cell, arc, side state, slew, load and the log. It never becomes a value.

The idle driver costs time in every NLDM run, since ngspice evaluates its transistors at every step. With a driver on every input, the NLDM points of sg13g2_nand3_1 took twice as long as without, so the deck has one driver, which is switched onto the related input of a pulse run while the side inputs stay on their ideal sources.

Arcs and side states
--------------------

The logic of each cell is written in ``efidel/arcs.py`` as a Liberty function. An arc from input X is measured in every assignment of the other inputs that makes the output follow X, and each such side state is one ``timing`` group with its ``when``. For example, ``sg13g2_xor2_1`` A is measured with B low (positive unate) and with B high (negative unate), and ``sg13g2_a21oi_1`` B1 in three states of A1 and A2. A default group without ``when`` follows, holding entry by entry the delay of the slowest state and the transition of that same state. The six cells have 20 arc states in all.

Stimulus
--------

Each output edge of a table entry is measured from the DC operating point of its input state. One transient holds the switching input at its starting level, starts the edge 10 ps into the run, and ends after the point's need: four delays plus five output transitions, the longer edge of each. A second transient does the same for the other input edge, so a point takes two measuring runs. Each edge is a straight ramp whose 20 to 80% time is the table's slew, so it runs ``slew / 0.6`` from rail to rail. Sign-off measures each arc the same way, in a transient that starts from the operating point with the edge a fraction of a nanosecond in.

The tables used to hold the state 2 ns after the previous edge, but the inner nodes of a stack keep drifting for much longer than any quiet time we could afford. On sg13g2_nand3_1 C at 0.9 V, 18.6 ps and 1 fF, the fall delay is 112.59 ps after 2 ns of quiet, 114.51 after 8 ns, 115.87 after 32 ns and 117.54 after 128 ns, and 122.58 ps from the operating point, whose limit is 6.13 ps (probe on this machine, 2 ps step up to 8 ns and 5 ps beyond). At 1.2 V the same change moved the tables of sg13g2_nand3_1 C by up to 1.16 times the limit in delay and 1.65 times in transition (the fall delay at 283 ps and 1 fF went from 117.30 to 124.52 ps), and those of sg13g2_xor2_1 B with A high by 1.10 and 1.33 times, each at the lightest load (both cells rerun on their committed grids). A longer quiet time would only have moved the tables part of the way, so the tables now describe the state that sign-off measures. The pulse trains still use a stated quiet time between pulses, since a channel describes a history, and the history error of each channel gives the drift between 1 ns and 1 us of quiet.

A pilot pair of transients at a 20 ps step sizes the need and the step. The pilot ends 2 ns after its ramp, and that window doubles, at most five times, until both edges complete. The measuring runs are repeated with the longer need if their own edges ask for one, at most three times. Starting from the operating point also shortened the tables, because no run waits through a quiet time: on its committed grid at 1.2 V the tables of sg13g2_xor2_1 took 213 s, against 455 s in the last CI run with the quiet time (both on a loaded machine).

We keep the kit's thresholds: delays between 50% crossings, transitions between 20% and 80%, and ``slew_derate_from_library : 1``. The header reader refuses a library that states other thresholds.

Simulator settings
------------------

Transients use gear integration at ``reltol=1e-3`` and ``trtol=0.15``. The largest time step of the measuring run is the tightest arc limit among the pilot's delays and transitions (the larger of 5% and 2 ps), and at most 20 ps. The limit chosen is that of the specification, as applied by sign-off. A fixed 20 ps step left transitions of sg13g2_inv_2 up to 0.86 ps off a run at 0.2 ps and ``reltol=1e-4`` (a third of the limit at 100 ps slew and 20 fF), and a fixed 2 ps step cost up to 2 s a point at heavy loads. With the step tied to the limit, every delay and transition in ``tests/test_characterise.py`` lies within a fifth of the limit of the fine run.

Grid
----

The index is geometric, from the kit's fastest slew (18.6 ps) to the corner's slew top in 10 points, and from 1 fF to the output's ``max_capacitance`` in 12 points. The ``max_capacitance`` is the design limit that the kit's typical library states for that pin, at both corners. It is read at run time, and no table value is taken from the kit's files.

Every output of the library drives some input of it, so no output transition may run past the slew index, which is also every input's ``max_transition``. The slew top is the kit's 2.5 ns at the nominal corner, where the slowest transition is 2499.3 ps (sg13g2_a21oi_1 B1 with A1 high, rising into 300 fF). At 0.9 V the slowest is the sg13g2_nand3_1 fall into its 300 fF, 5.23 ns behind a 2.5 ns input and 5.31 ns behind a 6 ns one, so the index there ends at 6 ns. ``efidel liberty`` refuses a library whose slowest transition passes the lowest slew top of its cells, naming the arc.

Sign-off compares the table with ngspice between grid points as well, so we check that first. Every grid cell's middle point is simulated, and bilinear interpolation of the four corners is compared with it, for the delay and the transition of both edges in every side state. Where it misses by more than half the arc limit, the two intervals of that cell are split at their middles and the check runs again, for at most three rounds and at most 16 points per axis. A miss of the whole limit after that stops the build. The worst ratio and the count of grid cells left above half the limit are recorded with the tables. At 0.9 V the cap binds after the first round on sg13g2_inv_2 and sg13g2_a21oi_1, which keep three and two grid cells above half the limit (worst 0.57 and 0.53).

Capacitance and leakage
-----------------------

Input capacitance is the charge that the input source delivers over a rising and a falling edge at the fastest slew into 1 fF, divided by the supply, averaged over the pin's side states. Both edges integrate over the same time after their start, the ramp and the point's need, because the inner nodes of a stack keep drawing charge through the input long after its edge. Integrated over a whole quiet time instead, the fall charge of sg13g2_nand3_1 B and C was 0.5 and 0.6% larger. Starting from the operating point moved the pin capacitances by up to 2.3% at 1.2 V (sg13g2_nand3_1 C rise 2.1% up, sg13g2_xor2_1 B rise 2.3% down). A test compares it with the time that a 20 kohm source takes to charge the pin to half the supply. Leakage is the power that all sources deliver at the DC operating point, in each of the cell's input vectors, and the cell's figure is their mean.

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

The steady states are the measured ones. The knots are one at ``p = 0`` and five on each side, geometric from the smallest to the largest output width of the fitted samples of that edge. The fit is least squares of the shape and both tail slopes, from the exp channel fitted to the same samples (``s = -ln(delta')/2`` on the rise side), with tolerances of 1e-12 and at most 1000 evaluations. A penalty of 0.1 times each change of ``ds/dp`` from one run to the next, times the span of the two runs in ps, keeps the curve smooth where samples are sparse. A straight ``s``, which an exp channel has far from its cancellation point, costs nothing.

The knot count was fixed before any unseen sample was looked at. The penalty was not. The first version penalised the second differences of ``s`` over the knot index with the same weight, and its unseen figures on the project's samples had been seen (sg13g2_inv_2 A 0.35, sg13g2_nand3_1 A, B and C 2.85, 2.06 and 5.91, with the pilot pulse still in the operating-point state described below) when a test on exact exp samples showed that it pulled the curve's tail down, 0.125 of the bound off an exact channel. The penalty on ``ds/dp`` brings that test to 0.013. Its unseen figures were not used to choose it, but they were measured after the first ones had been seen.

Involution floor
~~~~~~~~~~~~~~~~

No involution channel can come closer to a cell than the cell itself allows. From all samples of an arc state, fitted and unseen, ``efidel/channels/floor.py`` finds the least ratio at which one strictly increasing ``delta_up`` with its conjugate ``delta_down`` passes every sample. A rise sample may move vertically by its bound times the ratio, and a fall sample, mapped to the point ``(-d, -T)`` of ``delta_up``, horizontally by its own. Each sample gives a lower and an upper bound on ``delta_up`` at some ``T``. A strictly increasing curve meets them when every lower bound lies below every upper bound right of it, and does not exceed one at its own position, and a sweep from left to right decides that. Bisection on the ratio with 60 steps gives the floor. Because the bounds are bounds on one increasing function at single points, the sweep's answer equals the largest floor of any pair of samples, and a test holds the two equal on random sample sets. For example, the sg13g2_nand3_1 A rise sample ``(-7.58, 8.25)`` ps and fall sample ``(-2.44, 4.09)`` ps conflict, and the pair is resolved by moving the fall 3.49 ps across (1.745 of its 2 ps bound) or the rise 5.81 ps down, so its floor is 1.745.

Pulse testbench
~~~~~~~~~~~~~~~

The pulse runs use the same deck, with the driver switched onto the related input and the side inputs held at their levels by their ideal sources, as in the NLDM runs. The train feeds the driver's input, so one deck serves every arc and side state. Times are taken at the 50% crossings of the cell's own input and output pins. ``efidel/decks/pulses_ideal.sp`` drives the pins directly with ideal ramps, for probes.

A pulse run keeps a stated quiet time between its pulses: 2 ns, or the need of the pilot's edges (four delays plus five transitions) rounded up to 0.5 ns when that is longer. Every run starts with a conditioning pulse as wide as the quiet time, which is not measured, so every measured pulse follows the quiet time after a transition. The conditioning pulse itself starts at the first edge time, since nothing precedes it but the operating point. Without it the first pulse of each run, and so the pilot pulse and every bisection run, started from the DC operating point, where the inner nodes of a stack hold another state. The conditioning pulse moved the pilot's fall delay of sg13g2_nand3_1 C from 135.92 to 132.02 ps (B from 130.18 to 128.18 ps, A by 0.13 ps and the inverter by 0.01 ps at most). Every sample of the other edge had been shifted by as much, since ``d1`` enters both ``T`` and ``delta_2``, and a channel that holds the measured steady states could not meet them.

Each arc state is fitted at one characteristic point: the driver is fed from a ramp at the kit's fastest slew (18.6 ps), and the output is loaded with two sg13g2_inv_2 inputs, as measured at that corner. A pilot pulse at a 20 ps step gives the quiet time and the time step (the step by the same rule as the NLDM runs), and a pulse as wide as the quiet time is then run again at that quiet time and step, for at most three rounds while its own edges ask for a longer quiet time. Its delays and transitions are the steady ones, so they share the state and the discretisation of the samples. On sg13g2_nand3_1 C the pilot's own fall and rise delays were 0.14 and 0.30 ps longer than those at the fine step.

Samples and fit
~~~~~~~~~~~~~~~

For each polarity, a 14-step bisection of the driver's pulse width finds the smallest pulse that moves the output through 50%, from a bracket of 1 ps to the pilot's width, which is checked at both ends first. A train of 24 widths follows, from that width to 20 times it, each pulse after the quiet time. An input pulse of width ``D`` that comes out with width ``D'`` gives a sample of the second edge's function, ``T = D - d1`` and ``delta_2 = D' - D + d1``, where ``d1`` is the first edge's steady delay. A channel whose first edge takes its steady delay then puts out exactly the measured width.

The exp and Hill fits are bounded least squares of both functions at once (``scipy.optimize.least_squares``), from a fixed start with at most 200 evaluations, and take both steady delays as two more residuals. Each residual is divided by the bound at its measured value. Every third width by index is never given to any fit. Those widths, and a second train at the widths halfway between fitted ones, give the unseen-point error: the worst ``|delta_model - delta_ngspice|`` over the larger of 5% and 2 ps. The free fit's finite-difference Jacobian solves the curves of all its trial parameters in one numpy pass. Refitted to the committed samples at 1.2 V, it gave every figure unchanged and took 73 s instead of 254 s for sg13g2_xor2_1 and 40 s instead of 56 s for sg13g2_a21oi_1 (two refits at a time on this machine). ``efidel fit --refit`` fits every instance again to the samples of the last measurement, which are kept in ``build/channels/CORNER/CELL.json``, without running ngspice.

Figures per channel
~~~~~~~~~~~~~~~~~~~

- The unseen and fitted ratios, and where the worst unseen point lies: its edge, its ``T`` and its distance above the cell's own cancellation point for that edge.
- The smallest pulse, from ngspice and from the channel (the root of ``D' = 0``), per polarity, with their difference over the same bound.
- The involution residual, ``-delta_down(-delta_up(T)) - T`` and its mirror, at 200 values of T from just above the domain edge to the widest pulse measured. It is evaluated in mpmath, with enough digits for the distance from the edge. In double precision a delay equals its steady state far from the edge, and the check would measure rounding. For the free channel the joining constant is solved again at that precision.
- The floor of the arc state.
- The first-edge shift per polarity: the worst distance of a pulse's first output edge from the steady delay over both trains, and its ratio to the bound. Every channel puts that edge at the steady delay, and the unseen ratio, which judges the second edge against a first edge at the steady delay, does not see it. The cell's first edge moves when the second input edge begins before the output has crossed 50%: sg13g2_inv_2 puts the first edge of its smallest pulses 4.7 ps late, 2.3 times the bound.
- The cancellation-point distance ``|T*_high - T*_low|``, where ``T* = D_min - d1`` for each polarity. An involution puts the two at the same place.
- The history error of each edge: its steady delay after 1 us of quiet less that after 1 ns. Both runs use a largest step of 1 ns, so that the two share their discretisation and the PWL breakpoints set the step at the edges. On sg13g2_nand3_1 C a 20 ps step took 68 s for the 1 us run and a 1 ns step 1.2 s, and the delays of the two agreed within 0.08 ps.

Misses and release
~~~~~~~~~~~~~~~~~~

A channel misses when its unseen-point ratio, its arc's first-edge shift ratio or a smallest-pulse ratio is above 1. The first-edge shift is the same for every instance of an arc, because every single-history channel puts the first edge of a pulse at the steady delay, so it is listed under each instance (``channel:NAME/first-edge``). ``efidel run`` (or ``efidel fit``) then looks for its ``channel:`` or ``pulse:`` row in ``signoff/pending``, whose key names the instance (``channel:free/typ_1p20V_25C/sg13g2_nand3_1/B-Y@A&C``). A listed miss is left out of the released file ``build/channels/CORNER.json`` and written to ``CORNER.missed.json``, which is marked as never released. A miss that is not listed stops the build with its figures. So does a listed channel that now passes, and a row whose figure (the number before "times the bound") lies more than 0.05 from the one measured now, so that the list keeps every miss at its measured error. The slack covers the two minima of the free channel of sg13g2_nand3_1 C described below.

The same step also writes ``CORNER.figures.json``: each channel of both files with its steady delays, cancellation point, smallest pulses and first-edge shifts in ps, its ratios and its floor. Measured figures are rounded to 0.01 and fitted ones to 0.1. Sign-off's ``[[rebuilt]]`` compares this file with the committed one, exactly. The fitted parameters themselves are not reproducible from one machine to another (the exp fits of identical samples differed by up to 5e-8 of a parameter between the committed file of an earlier session and a fit made here), because a least-squares optimum is flat to rounding along some directions. The free channel of sg13g2_nand3_1 C is the worst case: when its samples were moved by 1e-15 of themselves it landed in one of two minima, whose delays differ by up to 0.12 ps and whose unseen ratios are 1.728 and 1.744, so the file holds no delay at a chosen T. With every sample of each arc state moved so in 12 refits, no figure of the file changed (a script, not kept in the repository, that calls ``fit.fit_record`` and ``fit.figures`` on the measured records, run on 2026-12-20). A figure that lies close to a rounding boundary can still flip on another machine, and then needs new committed figures from that machine.

The low-supply corner
---------------------

The sensor front end runs its logic at 0.90 V, 75% of the kit's nominal supply, at the nominal temperature. That corner is characterised by the same method as the nominal one, with the slew index reaching 6 ns (see Grid) and the channel load measured at that corner (two sg13g2_inv_2 inputs, 12.90 fF against 13.39 fF at 1.2 V). The kit ships no Liberty at 0.90 V, so sign-off's reference check has nothing to compare there and says so in a note, and only its arcs check judges our tables at that corner.

The figures below come from the committed run of both corners (``models/typ_0p90V_25C.run.json``) and are set side by side in ``reports/corners.md``. Every steady delay is about twice the nominal one (1.95 to 2.05 times, by cell). Every channel misses at 0.90 V, as at 1.2 V, and the reduced supply makes each instance fit worse:

- The exp and Hill channels have a higher unseen ratio on 16 of the 20 arc states. Their medians go from 4.64 to 5.60 (exp) and from 5.50 to 6.26 (Hill).
- The free channel has a higher unseen ratio on 18 of 20. Its median goes from 1.42 to 2.78, and sg13g2_inv_2 and sg13g2_buf_8, where the floor stays at 0.24 and 0.00, come out at 2.30 and 0.40. The free fit of sg13g2_mux2_1 A0 and A1 with the other data input low reaches 10.7 and 10.2 where their floors are 3.17 and 3.15, so the fit, not the cell, sets those figures.
- The floor stands above 1 on 9 arc states against 12 at 1.2 V, but it moves both ways. It rises on sg13g2_nand3_1 A (1.71 to 4.34), sg13g2_a21oi_1 A1 (1.43 to 3.40), sg13g2_xor2_1 A and B with the other input low (8.52 to 9.24 and 5.51 to 8.61) and sg13g2_mux2_1 S with A0 high (0.50 to 1.16). It falls to 0.54 or less on sg13g2_nand3_1 C and on three states of sg13g2_mux2_1.
- The two polarities' cancellation points lie further apart (sg13g2_nand3_1 B and C 12.6 and 12.2 ps against 7.3 and 7.8, sg13g2_xor2_1 A with B low 36.2 against 20.7), and the history error grows with the slower leakage of the stacks (sg13g2_nand3_1 C 9.83 ps against 3.19, sg13g2_mux2_1 A0 and A1 with the other low 8.9 against 2.8).

Committed models and the CI sample
----------------------------------

All six cells at a corner take far longer than CI may, so ``efidel run`` makes them outside CI, and ``efidel keep`` copies the whole corner into ``models/``: each cell's tables record (``models/char/CORNER/CELL.json``) and pulse record with its fitted channels (``models/channels/CORNER/CELL.json``), the Liberty, the three channel files, and ``models/CORNER.run.json``, which names the run and holds each cell's performance. Every file that Efidel writes carries the sha256 of the method's sources, the package's modules and deck templates by path and content (``efidel/stamp.py``), in a ``source`` field or the Liberty's header comment. The stamp also covers the kit's device models, OSDI files, netlist, LEF and typical Liberty, and the ngspice release, and it is taken once before the workers start. Each worker checks it again when it starts and before it writes a record, so a run whose sources change on the way fails. ``efidel keep`` refuses a corner that is not whole or was made by other sources, and ``efidel stamps`` fails when any committed file carries another stamp than this checkout, or none, so a change in the method must come with a new run of all cells.

CI re-measures a fixed sample at both corners, tables and channels at the characteristic point: sg13g2_inv_2, sg13g2_xor2_1 (a positive- and a negative-unate side state and the non-unate default group) and sg13g2_a21oi_1. Their tables are run on the committed grids without the between-point check (``efidel run --committed-grid``), since the committed run of the same sources has made that check, and every point is measured on its own, so the tables come out as with the check (a test asks for identical tables). ``efidel run --models models`` then writes the corner's Liberty and channel files from the fresh records of the sample and the committed records of the other three cells, so sign-off judges a whole library that holds what CI has just measured. A sample cell without a fresh record fails, and so does a committed record of other sources. ``[[rebuilt]]`` compares that library and its channel figures with the committed ones, so a sample that moves is caught.

``efidel run`` takes one or more corners, and every cell of every corner runs in one pool of workers. The workers of sg13g2_inv_2 go first, one per corner, because the channel load of every cell is two of its inputs at that corner, so the other workers of that corner run their tables and then wait for its record before their trains. The other jobs follow by the falling length of their committed run (by arc-state count where a job has none), whichever corner they belong to, so that the workers end together. Each corner's Liberty and channel files are then written, and a corner whose channel files are refused does not keep the others from being written.

Mapping
-------

``efidel map`` maps ``designs/small.v``, a 4-bit adder whose sum can be swapped for the NAND of its operands, onto a written library with Yosys. ABC's library mappers need a two-input AND or NAND among the cells, which the six cells lack, so ABC maps onto Yosys's own NAND, AOI3, XOR and MUX gates, and ``designs/cells_map.v`` puts the library's cells in their place. A two-input NAND becomes sg13g2_nand3_1 with C tied high. Yosys's ABC script runs without ``scorr`` and ``dretime``, which warn on a network without flip-flops. The library is read for its cells and their areas, and a cell that it lacks fails the hierarchy check. A warning, an error or a cell left unmapped fails. CI maps the library that it has just written, and a test holds the cell counts on the committed library (12 sg13g2_nand3_1, 8 sg13g2_xor2_1 and 4 sg13g2_mux2_1).

Playback benches
----------------

The channel files are models that neither OpenSTA nor Yosys reads, so sign-off plays them back in ngspice. ``benches/playback.py`` holds two benches, ``channels`` and ``pulses``, which ``signoff run`` starts as commands at every corner that has a library. Each reads the channel files written for that library (``build/channels/CORNER.json`` and ``CORNER.missed.json``) and runs the fit's pulse testbench on the model header and netlist that sign-off gives. The benches make no record, so they sit outside the package and its stamp.

Before any run, a bench derives every expected channel from the locked cells and corners: each arc state that ``efidel/arcs.py`` finds for a cell of ``signoff/efidel.limits.toml``, in each instance. Each one must be in the released file, or in the missed file and named by a ``channel:`` or ``pulse:`` row. The bench stops with an error on a channel that is in neither, in both files, released with a row, or listed and missing from the missed file, on a written channel or row that no locked cell calls for, on a file that cannot be read or lacks a field, on a row that states no figure, and on any failed run.

The channels bench runs two trains per arc state and polarity, each pulse after the quiet time. The first holds a wide pulse, whose first edge gives the steady delay, and two calibration pulses at 1.35 and 2.2 times the smallest pulse recorded at the cell's input. The driver narrows a pulse more near the smallest one (on sg13g2_buf_8 by 2.8 ps for a wide pulse and by 6.1 ps at 56 ps), so driver widths taken straight from the recorded width died. A straight line through the calibration points instead places the second train at 1.1, 1.2, 1.5, 3 and 7 times the recorded width at the input. Every pulse but the wide one is a sample ``(T, delta)`` by the fit's rule, and each instance is judged by the fit's unseen-point ratio. The fit's widths are the smallest driver width times ``1 + 19 o`` on a geometric grid of ``o``, and the points halfway between, so the bench's widths are none of them.

The pulses bench finds the smallest pulse of each polarity by bisection of the driver's width. A bracket of 0.8 and 1.4 times the recorded width is checked at both ends in one run, and ten halvings follow, so the result lies within 0.6/1024 of the recorded width above the edge (0.07 ps at 117 ps, 0.012 of its bound). Each instance's smallest pulse is then judged by the same ratio.

Both benches end a run four times the arc's slowest steady delay or transition after the last pulse (at least 0.5 ns, at most the quiet time), not a quiet time after it. Everything before that point is the fit's own run, including the largest time step. A coarser step was tried and dropped, because a 10 ps step moved output widths of sg13g2_nand3_1 by up to 0.66 ps. A test repeats one sample of the fit in the bench to within 5% of the bound, and the bench's smallest pulses of sg13g2_inv_2 come within a tenth of the bound of the committed fit's.

Each bench prints three figures per instance. ``released_INSTANCE`` is the worst ratio over the released channels, and ``released_count_INSTANCE`` their number (the figure is 0 when none is released, as at both corners today). ``listed_INSTANCE`` is the worst ratio of a listed channel over the figure that its row states plus 0.05, the slack within which ``efidel run`` holds a row to the fit's own figure, since a refit on another machine can move a figure by 0.016 to 0.036. A listed channel without a row of that kind (``channel:NAME`` for the channels bench, ``pulse:NAME/POLARITY`` for the pulses bench) is held to the bound plus the same slack. ``[[spec]]`` rows in ``signoff/efidel.toml`` hold every figure to at most 1, and ``efidel pending`` refuses a pending row that would hold any of them open, a wildcard row included.

The bench measures the fit's figures again at other widths, so a listed channel can play back slightly worse than the fit saw it. At typ_1p20V_25C the playback exceeded the fit by up to 0.04 for unseen points (sg13g2_a21oi_1 B1 with A1 low and A2 high, exp, 3.92 and 3.96) and by up to 0.02 for the smallest pulse (sg13g2_mux2_1 A0 with A1 high and S low, Hill, high pulses, 2.32 and 2.34). Each ``channel:`` and ``pulse:`` row therefore states the worse of the two, rounded up to 0.01, and ``python3 -m benches.rows`` writes them from the missed file and the two benches' results. A corner's first rows come from the missed file alone, since the benches refuse a miss that no row names, and are written again once the benches have run. ``efidel run`` still holds each row within 0.05 of the fit's figure. Where the playback lies more than that above the fit, as on six listed channels at 0.9 V (the free channel of sg13g2_a21oi_1 B1 with A1 low and A2 high: 1.74 in the fit, 2.00 in the playback), the row states both ("1.75 times the bound in the fit and 2.01 in the playback"), and the bench holds the channel to the larger. It also refuses a miss that only the playback finds, where the fit passes, because ``efidel run`` would call its row stale. Such a channel would be released and would fail ``released_INSTANCE``, and no row could keep it out today.

The planted fault of the request is ``tests/faults/a21oi_edge_swap.patch``. It swaps ``delta_up`` and ``delta_down`` of all three instances of sg13g2_a21oi_1 B1 with A1 and A2 low where ``efidel/schedule.py`` writes the channel files, after the fit's checks (for the exp and Hill channels the two taus, the exponents and ``Vth`` against ``1 - Vth``, for the free channel its curve mirrored in ``p``). The stamp covers the whole package, so the patched writer would refuse the committed records. The fault's build therefore gives the copy's records the stamp of the patched sources (``tests/faults/restamp.py``), as a whole run made with the patch would, and writes the channel files again. The channels bench catches it on ``channels_listed_exp``. A test shows that the same swap of a released channel (the free channel of sg13g2_a21oi_1 B1 with A1 high and A2 low, 0.39 of the bound) takes it past the bound.

Parts not built yet
-------------------

The channel table and the delay calculator are not built yet, and each stands in ``signoff/pending`` as a ``brief:`` row. When they are built, they follow these rules from the design reviews (``doc/design_review.rst``).

- After a cancellation, the channel's ``t_last`` is the cancelling transition's own computed time ``t + delta(T)``, or minus infinity when T is at or below the domain edge. The cancelled pair is removed from the output only. A transition whose T lies at or below the new arc's domain edge is a cancellation, never a logarithm of a negative number.
- One channel is solved per instance, arc and side state, with each edge's steady delay and waveform taken at that edge's own input slew, and it serves both edges. The steady delays come from the channel records, which share the pulse trains' quiet-time state, and not from the Liberty, whose tables start from the operating point. The involution check runs on these solved channels as well as on the fitted ones.
- Each cell's channel load grid runs from 1 fF to its ``max_capacitance``. A lookup outside the grid in load or slew is an error that names the instance, never a clamp.
- The circuit runs read the listed misses from ``CORNER.missed.json`` and mark each gate that uses one. Nothing else reads that file.
