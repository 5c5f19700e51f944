Characterisation method
=======================

Efidel measures every number it writes in ngspice, on the kit's own transistor netlists (``sg13g2_stdcell.spice``) with the kit's device models. This page describes how a cell becomes an NLDM Liberty entry, and then the rules that the parts not built yet must follow.

Testbench
---------

Each cell at each corner gets one testbench (``efidel/decks/nldm.sp``): the cell, an ideal supply, one PWL source on every input and a capacitor on the output. The deck loads the kit's ngspice corner libraries with the sections that a tt corner uses (``mos_tt`` for low- and high-voltage MOS, ``res_typ``, ``cap_typ``, ``hbt_typ``, ``dio_tt``) and the bond-pad library, which is what the sign-off command loads for the same corner. The PSP, R3 and varactor OSDI models are loaded before the deck.

A worker process owns one libngspice (``efidel/ngspice.py``, through ctypes, with ``num_threads=1``) and one run folder, ``build/runs/CORNER/CELL/``, which holds the deck as it was loaded and the whole ngspice log. The deck is loaded once. Every point after that is set by ``alter`` on the PWL sources and the load capacitor. A run that fails, does not converge, or leaves a waveform that cannot be measured raises an error naming the cell, arc, side state, slew, load and the log. It never becomes a value.

Arcs and side states
--------------------

The logic of each cell is written in ``efidel/arcs.py`` as a Liberty function. An arc from input X is measured in every assignment of the other inputs that makes the output follow X, and each such side state is one ``timing`` group with its ``when``. For example, ``sg13g2_xor2_1`` A is measured with B low (positive unate) and with B high (negative unate), and ``sg13g2_a21oi_1`` B1 in three states of A1 and A2. A default group without ``when`` follows, holding entry by entry the delay of the slowest state and the transition of that same state. The six cells have 20 arc states in all.

Stimulus and quiet time
-----------------------

The switching input starts high, falls, then rises and falls again. The rise and the last fall are measured, so one transient gives both output edges. Each edge is a straight ramp whose 20 to 80% time is the table's slew, so it runs ``slew / 0.6`` from rail to rail. Each measured edge starts exactly one quiet time after the end of the previous ramp.

The quiet time is 2 ns, or four delays plus five output transitions of the point when that is longer, rounded up to 0.5 ns. The inner nodes of a stack keep drifting long after the output has settled, so a fixed rule is the only way that two runs describe the same state. A pilot transient at a 20 ps step sizes the quiet time. The measuring run is repeated with a longer quiet time if its own edges need one, at most three times.

We keep the kit's thresholds: delays between 50% crossings, transitions between 20% and 80%, and ``slew_derate_from_library : 1``. The header reader refuses a library that states other thresholds.

Simulator settings
------------------

Transients use gear integration at ``reltol=1e-3`` and ``trtol=0.15``. The largest time step of the measuring run is the tightest arc limit among the pilot's delays and transitions (the larger of 5% and 2 ps), and at most 20 ps. The limit chosen is that of the specification, as applied by sign-off. A fixed 20 ps step left transitions of sg13g2_inv_2 up to 0.86 ps off a run at 0.2 ps and ``reltol=1e-4`` (a third of the limit at 100 ps slew and 20 fF), and a fixed 2 ps step cost up to 2 s a point at heavy loads. With the step tied to the limit, every delay and transition in ``tests/test_characterise.py`` lies within a fifth of the limit of the fine run.

Grid
----

The index is geometric, from the kit's fastest slew (18.6 ps) to 2.5 ns in 10 points, and from 1 fF to the output's ``max_capacitance`` in 12 points. The ``max_capacitance`` is the design limit that the kit's typical library states for that pin. It is read at run time, and no table value is taken from the kit's files.

Sign-off compares the table with ngspice between grid points as well, so we check that first. Every grid cell's middle point is simulated, and bilinear interpolation of the four corners must come within half of the arc limit of it, for the delay and the transition of both edges in every side state. Where it does not, the two intervals of that cell are split at their middles and the check runs again, for at most three rounds and at most 16 points per axis. The worst ratio is recorded with the tables.

Capacitance and leakage
-----------------------

Input capacitance is the charge that the input source delivers over a rising and a falling edge at the fastest slew into 1 fF, divided by the supply, averaged over the pin's side states. A test compares it with the time that a 20 kohm source takes to charge the pin to half the supply. Leakage is the power that all sources deliver at the DC operating point, in each of the cell's input vectors, and the cell's figure is their mean.

Involution channels
-------------------

A channel is the analog model of the involution paper: a pure delay ``Tp``, a slew-rate limiter that follows a rising or a falling waveform, and a comparator at ``Vth`` ("The Involution Tool for Accurate Digital Timing and Power Analysis", Section II-A). ``efidel/channel.py`` holds the exp instance, whose waveforms are ``1 - exp(-t / tau_up)`` and ``exp(-t / tau_down)``. Its delay functions are evaluated with ``log1p`` and ``expm1``. ``delta_up(T)`` runs from minus infinity at its domain edge ``T = -delta_down(inf)`` up to its steady state, and at or below the edge it is minus infinity, so a transition there always cancels. Note that the request writes the involution as ``delta_down(-delta_up(T)) = T``. The outer minus sign was lost in the copied text, and an exact channel gives ``-T`` for it. We check ``-delta_down(-delta_up(T)) = T`` and its mirror.

Pulse testbench
~~~~~~~~~~~~~~~

``efidel/decks/pulses.sp`` puts an sg13g2_inv_2 in front of every input of the cell, and loads the deck once per cell. A behavioural source in front of each driver either follows the pulse train or holds the driver's input at a level, so one deck serves every arc and side state, and ``alterparam`` with ``reset`` sets a run. Short pulses therefore reach the cell as the runt pulses that a real gate makes. Times are taken at the 50% crossings of the cell's own input and output pins.

Each arc state is fitted at one characteristic point: the driver is fed from a ramp at the kit's fastest slew (18.6 ps), and the output is loaded with two sg13g2_inv_2 inputs, as measured at that corner. A pilot pulse gives the steady delays and transitions of both edges, and with them the quiet time and the time step, by the same rules as the NLDM runs.

Samples and fit
~~~~~~~~~~~~~~~

For each polarity, a 14-step bisection of the driver's pulse width finds the smallest pulse that moves the output through 50%, from a bracket of 1 ps to the pilot's width, which is checked at both ends first. A train of 24 widths follows, from that width to 20 times it, each pulse after the quiet time. An input pulse of width ``D`` that comes out with width ``D'`` gives a sample of the second edge's function, ``T = D - d1`` and ``delta_2 = D' - D + d1``, where ``d1`` is the first edge's steady delay. A channel whose first edge takes its steady delay then puts out exactly the measured width.

The fit is bounded least squares of both functions at once (``scipy.optimize.least_squares``), from a fixed start (``tau`` from the output transitions over ``ln 4``, ``Vth`` 0.5, ``Tp`` from the steady delays) with at most 200 evaluations. Each residual is divided by the bound at its measured value. Every third width by index is never given to the fit. Those widths, and a second train at the widths halfway between fitted ones, give the unseen-point error: the worst ``|delta_model - delta_ngspice|`` over the larger of 5% and 2 ps.

Figures per channel
~~~~~~~~~~~~~~~~~~~

- The smallest pulse, from ngspice and from the channel (the root of ``D' = 0``), per polarity, with their difference over the same bound.
- The involution residual, ``-delta_down(-delta_up(T)) - T`` and its mirror, at 200 values of T from just above the domain edge to the widest pulse measured. It is evaluated in mpmath, with enough digits for the distance from the edge. In double precision, ``delta_up(T)`` equals its steady state beyond about 15 tau, and the check would measure rounding.
- The cancellation-point distance ``|T*_high - T*_low|``, where ``T* = D_min - d1`` for each polarity. An involution puts the two at the same place, and measured samples cannot be checked more directly, because ``-delta_up`` maps widths that propagate onto widths that do not.
- The history error of each edge: its steady delay after 1 us of quiet less that after 1 ns. Both runs use the 20 ps pilot step, so that the two share their discretisation.

Misses and release
~~~~~~~~~~~~~~~~~~

A channel misses when its unseen-point ratio or a smallest-pulse ratio is above 1. ``efidel fit`` then looks for its ``channel:`` or ``pulse:`` row in ``signoff/pending``. A listed miss is left out of the released file ``build/channels/CORNER.json`` and written to ``CORNER.missed.json``, which is marked as never released. A miss that is not listed stops the build with its figures, and a listed channel that now passes is printed so that its row can go.

Parts not built yet
-------------------

The Hill and free instances, the channel table, the delay calculator and the benches are not built yet, and each stands in ``signoff/pending`` as a ``brief:`` row. When they are built, they follow these rules from the design reviews (``doc/design_review.rst``).

- After a cancellation, the channel's ``t_last`` is the cancelling transition's own computed time ``t + delta(T)``, or minus infinity when T is at or below the domain edge. The cancelled pair is removed from the output only. A transition whose T lies at or below the new arc's domain edge is a cancellation, never a logarithm of a negative number.
- One channel is solved per instance, arc and side state, with each edge's Liberty delay and waveform taken at that edge's own input slew, and it serves both edges. The involution check runs on these solved channels as well as on the fitted ones.
- Each cell's channel load grid runs from 1 fF to its ``max_capacitance``. A lookup outside the grid in load or slew is an error that names the instance, never a clamp.
- The channels bench derives every expected channel from the locked cells and corners, and fails unless each one is in the released channel file or named by a ``channel:`` row.
- The circuit runs read the listed misses from ``CORNER.missed.json`` and mark each gate that uses one. Nothing else reads that file.
