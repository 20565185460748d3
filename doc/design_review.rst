Design review
=============

Before any design work, the architecture went through a design review by
reviewers who had only the requirements and the plan. Every finding came with a
failing case, and the plan was changed to fix each one before it was built. The
tables below keep the result, with the test or run that covers each finding, or
the pending key that stands for it while its part is not built yet.

First design review
-------------------

.. list-table:: Table 1. Findings of the first design review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - For nfet_01v8_lvt (W 1, L 0.15, tt, 27 C) at 1000 ps and 1 fF the
       output crossings give a ratio of 0.77, below the 0.93 that a ramp behind
       a resistor can reach, so 9 to 14 of the 25 grid points have no fit.
     - high
     - Rth is set per point as (∂t50/∂C)/ln 2, and t0 and Δt match the 50%
       crossing and the 20-80% slew exactly. The 20% and 80% residuals are
       reported. Where no solution exists, Rth is lowered until one does and
       the point is flagged.
     - ``tests/test_device_fit.py`` on the recorded crossings of that point
       (the point is solved with 50% crossing and slew exact and 20% and
       80% residuals of 4.7 ps), and the ``device_unseen_points`` spec row
       at every corner. With Rth from the load sensitivity (37.4 kΩ) the R1
       point itself has a solution and is not lowered. Rth is lowered instead
       at most points above a few fF, where the transistor's slew is below
       Rth C ln 4 (297 of 336 points for nfet_01v8_lvt at tt, 27 C, and
       11,158 of 12,477 over all 45 tables, in ``reports/device.md``). The
       test that expects the R1 point lowered stays in as a strict xfail and
       stands on ``signoff/pending`` as ``miss:device:r1-flagged``.
   * - R2
     - At (17.3 ps, 128 fF) a log-axis lookup in the driver table makes Δt
       25% long and the delay 258.6 ps against 230.8 ps (+12%).
     - high
     - Interpolate linearly in slew and load as NLDM readers do, judge at
       arithmetic midpoints, and add grid points where a midpoint misses.
     - ``tests/test_device_table.py`` (off the grid in both axes and in the
       last interval on a table whose corners differ, and the R2 point on
       linear axes), and the playback at every grid midpoint in the
       ``device_unseen_points`` spec row.
   * - R3
     - A dfxtp_1 setup probe with D late finds no clock-to-Q crossing, and the
       failed ``meas`` ends the session, so dfxtp_1 loses every table at every
       corner.
     - high
     - Constraint decks print a pass flag that always exists and measure
       clock-to-Q only on passing probes. Each deck marks its required
       measurements, and only a missing required one fails the session.
     - The runner unit tests in ``tests/test_runner.py`` (an optional
       measurement that fails leaves the session passing, a required one
       fails it) and the deck rule. The constraint decks themselves come
       with dfxtp_1 (``unbuilt:liberty:sky130_fd_sc_hd__dfxtp_1``).
   * - R4
     - Yosys 0.69 stops on a 4-bit counter with a library of inv_2, buf_8,
       clkbuf_4, nand3_1, o21ai_2 and dfxtp_1 ("ABC failed with status 6"),
       because ABC finds no two-input gate.
     - high
     - Characterise nand2_1 as well and map with the cells each corner's
       library holds. A design that needs a left-out cell is reported under
       that cell's pending row.
     - nand2_1 is characterised, and ``tests/cases/comparator4.v`` is mapped
       onto the written library in CI (``tests/test_mapping.py`` and the flow
       test on the built library).
   * - R5
     - On met2 (0.14 µm, 800 µm, 125 C, 1283 Ω, 86.5 fF) driven through 0.66
       and 1.55 kΩ, the Π with D2M as a step delay lands 22% and 15% early,
       and ``*RC`` = D2M gives 29.2 ps where OpenSTA needs 42.1 ps.
     - high
     - Each load is one pole on the pin waveform, τ = m1 for pi and
       τ = m1²/√m2 for d2m. The ``.subckt`` and the R_NET carry the same τ,
       and ``report_dcalc`` is compared with ngspice on every R_NET written.
     - ``reduce`` writes τ = m1 (pi) and τ = m1²/√m2 (d2m) as ``*RC`` and as
       the pole of each load stage in the ``.subckt``. ``tests/test_moments.py``
       checks m1 = RC/2 and m2 = 5R²C²/24 of a uniform line, and
       ``tests/test_reduce_flow.py`` reads every written R_NET back from
       OpenSTA and steps every written ``.subckt``. The ``playback_pi`` and
       ``playback_d2m`` spec rows play the written ``.subckt`` against the
       kit's resistor line at every corner. ``report_dcalc`` against ngspice
       is compared on one net in ``tests/test_reduce_dcalc.py``; on routed
       nets it waits for ``sta`` (``unbuilt:sta:command``).
   * - R6
     - On met1 at 2400 µm and 150 C (about 4.1 kΩ and 268 fF) the Π puts the
       pin's 50% time 13 to 22% off with a 0.5 to 1.5 kΩ driver, while the
       load arrivals stay within 3 to 6%.
     - medium
     - pi and d2m are claimed at the loads, measured from the driver input.
       Pin delay and slew are reported. ``reduce`` refuses a method for a
       class whose gate points miss and lists the class by name.
     - ``reduce`` classes every net by R1/Rd and writes a method only for the
       classes in ``otwirereduce/reduce/classes.py``, which the playback study
       decided (``reports/playback.md``). The pin is judged like every load
       by the ``playback_pi`` and ``playback_d2m`` rows, and each refused
       class stands on ``signoff/pending`` with its worst study point.
   * - R7
     - Fitted at 0.14 µm alone, met2 fits 0.1252 Ω/sq with a 0.039 µm bias as
       well as 0.1735 Ω/sq with none, and the second gives 138.8 Ω at 1.0 µm
       against the model's 104.2 Ω (+33%).
     - medium
     - Fit over three widths (minimum, twice and seven times) and put a width
       the fit never saw among the gate points.
     - ``tests/test_wire_fit.py`` works the case through (the two pairs agree
       within 0.1% at 0.14 µm and part by about 33% at 1.0 µm) and refuses a
       fit of fewer than three widths. The ``wire_resistance`` spec row holds
       the fitted law to 1% against the kit model at 1, 1.5, 4 and 12 times
       each minimum width and at 0, 85 and 150 C, at every corner.
   * - R8
     - With a session per case, 396 nets a corner at 4.7 s of library
       loading each come to 31 CPU-minutes, and CI to about 72 minutes on 2
       cores.
     - high
     - ``sta --pairs FILE`` and ``reduce --nets FILE`` run every case of one
       driver at one corner in one session. CI runs a 14-pair sample and the
       Liberty at tt_025C_1v80 only, and the budget is measured on 2 cores.
     - In part. The CI budget is measured in ``reports/ci-budget.md``.
       ``reduce --nets FILE`` takes a list, and the reduce bench steps every
       tree of a file in one session, and the playback bench runs one session
       per driver at each corner. The sta sessions are not built yet
       (``unbuilt:sta:command``).
   * - R9
     - On 3.2 mm of met1 from buf_8 with 30 or 300 ps inputs, a single Π
       section moves the far-end delay by only 3 to 4%, under the 5% the fault
       relied on.
     - medium
     - The fault is caught by the ladder's own claim of 0.5% against the
       100-segment line (Π sections, N about 5).
     - The ``[[fault]]`` ``ladder-one-section``
       (``tests/faults/ladder_one_section.patch``,
       ``fails = "spec:wire_ladder"``). With every ladder written as one
       section, ``signoff sim`` of the wire bench gave ``ladder_worst_pct``
       5.37% at tt_025C_1v80, 5.83% at ss_100C_1v60 and 5.82% at
       ff_n40C_1v95, 11 times the 0.5% bound. The worst wire was met1 at
       2400 µm at tt and met2 at 2400 µm at ff, both at the 30 ps input. The ``[[fault]]`` ``tc1-sign``
       (``tests/faults/tc1_sign.patch``, ``fails = "spec:wire_resistance"``)
       gave ``resistance_worst_pct`` 60.7% at all three corners (R at 150 C),
       61 times the 1% bound.
   * - R10
     - With the model name dropped from the cache key, the nfet_01v8_lvt and
       pfet_01v8_hvt decks still differ, so nothing is reused and every test
       passes.
     - medium
     - Plant the fault in the table lookup (pfet_01v8_hvt gets the
       pfet_01v8_lvt table), characterise pfet_01v8_lvt, and always simulate
       the playback's transistor reference afresh.
     - The ``[[fault]]`` ``lvt-for-hvt`` (``tests/faults/lvt_for_hvt.patch``,
       ``fails = "spec:device_unseen_points"``). The playback reads the
       written tables back, finds each by device and temperature, and runs the
       transistor with ``fresh=True``, so the reference never comes from the
       cache.

Second design review
--------------------

A second review read the fixed architecture and found five cases from the text
alone, with nothing simulated. All five hold. Cases 1 to 4 concerned parts that
were not built then, so each rule was written into the reason of a pending row
to be built with its part. Cases 1, 2 and 4 are built with the reduce playback,
and case 3 waits for the ramp drivers. Case 5 is split into the part that waits
for dfxtp_1 and the part that covers the cells built now.

.. list-table:: Table 2. Cases of the second design review
   :header-rows: 1
   :widths: 5 25 25 22 23

   * - Case
     - Failing case
     - Verdict
     - Fix
     - Covered by
   * - 1
     - A gcd net has 2 fF of wire and four gate inputs of about 2 fF each. The
       reduced Π, total C and m1 describe 2 fF while the driver sees about
       10 fF.
     - Holds. ``reduce`` reads only the SPEF, which carries no receiver pin
       capacitance. OpenSTA takes the R_NET as the complete load, and playback
       and the total-C check use the same 2 fF, so nothing catches it.
     - Add the receivers' Liberty pin capacitance at the load nodes before the
       moments are computed, and drive real receiver cells in playback.
     - In part. ``reduce`` adds each load's pin capacitance (``*L``, else the
       larger of rise and fall capacitance from the corner's Liberty through
       the cell of ``*D`` or ``--verilog``) before any moment.
       ``tests/test_reduce_flow.py`` compares the total of every gcd net with
       OpenSTA's ``report_net`` of the source SPEF, which adds the same pins
       (504 nets, within 1e-5). Playback carries each receiver as the pin
       capacitance that the model holds, on both sides, and the playback study
       plays every reference again with the receivers' kit netlists and
       reports that error beside the reduction's (fourth review).
   * - 2
     - On met1 at 2400 µm and 150 C the pin's 50% time is 13 to 22% off while
       the far-end load is 3 to 6% off. A near-end receiver inherits the pin
       error of about 15%.
     - Holds. The gate points have only far-end loads and the pin is only
       reported. A receiver next to the driver has an ``*RC`` near zero, so
       its arrival is the pin's time, and the driver arc in ``report_dcalc``
       carries the same error.
     - Give the gate wires a near-end load and hold the driver pin's 50% time
       and slew to 5% or 2 ps like every load.
     - Every wire of the playback study and bench carries a receiver at 5% of
       its length beside the far-end one, and the driver pin, both loads,
       50% time and slew are held to 5% or 2 ps by the ``playback_pi`` and
       ``playback_d2m`` rows.
   * - 3
     - An Rth 1.6 times too high passes every capacitor point but gives the
       wrong waveform into a 3 kΩ met2 wire of 2400 µm. For that wire 200 fF
       total against 120 fF effective gives Δt 1.7 times apart.
     - Holds. The driver table is only ever judged into a capacitor, where
       t0 and Δt are solved per point and absorb any error in Rth. The plan
       also does not say which capacitance indexes the table for an RC load.
     - Iterate the table lookup on effective capacitance, and judge each
       device's driver into reduced wires against the transistor on the
       100-segment ladder.
     - In part. The ramp driver is fitted, refined and played back into
       capacitors by ``device`` at every corner. The lookup by effective
       capacitance and the judgement into wires wait for the reduce playback
       (``unbuilt:device:wire-load``).
   * - 4
     - met2 at 2400 µm is 789 Ω at 0.42 µm but 2975 Ω at 0.14 µm, yet both
       fall in the same layer and length class.
     - Holds. Resistive shielding depends on the wire resistance, which width
       changes by a factor of almost 4 here. A SPEF network gives neither
       layer nor length, and a routed net uses several layers.
     - Define classes by quantities computed from the network (Π resistance
       against the driver resistance range) and put gate points at each
       class's worst edge, minimum width included.
     - A net's class is R1 of its Π over the driver's Rd on each edge, the
       higher of the two. The bench places its wires at 0.9 of each written
       class's upper edge and at its middle, on met1 at minimum width and met3
       at 1.5 times it, and fails when a wire reads back in another class.
       ``tests/test_reduce_classes.py`` and ``tests/test_reduce_gates.py``
       cover the edges.
   * - 5a
     - A setup table 20 ps low between grid points passes CI.
     - Holds. The plan gates delay and transition between grid points but
       gives constraint tables no gate of their own, so an error between grid
       points is never seen.
     - Each constraint gets its own off-grid gate with fresh transistor runs
       at 5% or 2 ps.
     - Waits for dfxtp_1 (``unbuilt:liberty:sky130_fd_sc_hd__dfxtp_1``, the
       rule is in its reason).
   * - 5b
     - Internal power off by a moderate factor passes CI, and pin capacitance
       has no gate either.
     - Holds. Power and capacitance tables had no accuracy gate of their own.
     - Give internal energy, pin capacitance and leakage a check of their
       own.
     - For the built cells, internal energy gets the same off-grid midpoint
       check as delay against fresh transistor runs, and pin capacitance and
       leakage are compared with a second simulation of another kind at one
       point (``tests/test_second_simulation.py``). The ``[[fault]]``
       ``rise-energy-keeps-load`` puts the load's C V^2 on the wrong edge,
       which signoff's summed energy cannot see, and
       ``tests/test_characterise.py`` catches it.

Found while building the wire
-----------------------------

Two cases came up while the ``wire`` command was built, each shown in
ngspice.

.. list-table:: Table 3. Cases found while building the wire
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The architecture takes the resistor models' ``tref = 30`` as their
       reference temperature. ngspice 45 does not know ``tref`` on an R model
       and ignores it with a warning, so tc1 and tc2 apply about TNOM, 27 C.
       met2 at 0.14 × 800 µm reads 982.18 Ω at 27 C and 991.49 Ω at 30 C, a
       ratio of 1 + 3 tc1 + 9 tc2 of the card. A law taken from the card about
       30 C is 0.95% high at 30 C.
     - medium
     - R is measured, not taken from the card. The fit uses 27 C as its
       reference, so its tc1 and tc2 equal the cards'.
     - The ``wire_resistance`` spec row (fitted law against the kit model at
       0, 85 and 150 C) at every corner.
   * - B2
     - The search for N and the bench's playback run the same ladders on
       different time grids. At 250 steps per transient the far-end error
       moves by up to 0.02 points between them (met1, 800 to 3200 µm, against
       runs at 4000 steps), so a ladder chosen at 0.49% to 0.50% could read
       above 0.5% in the playback.
     - low
     - The search asks for 0.49%, 0.98 of the claim, as the device
       refinement does.
     - The ``wire_ladder`` spec row, which judges the written files.

Found while building reduce
---------------------------

Four cases came up while the first half of ``reduce`` was built, each seen in
OpenSTA 3.1.0 or ngspice 45 on the gcd fixture.

.. list-table:: Table 4. Cases found while building reduce
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B3
     - gcd is hierarchical (ALU instance ``_119_``). Read with a plain
       ``read_spef``, OpenSTA drops every coupling capacitor whose node is a
       pin inside ``_119_``, because that pin's net is the inner one. Net
       ``_010_`` then reports 1.426 fF of wire against the D_NET's 4.305 fF.
     - high
     - The source SPEF is read with ``-keep_capacitive_coupling``, which keeps
       every coupling capacitor at full value, as ``reduce`` grounds them.
     - ``tests/test_reduce_flow.py``: all 504 nets agree within 1e-5, and the
       ``[[fault]]`` ``spef-cap-unit`` is caught there.
   * - B4
     - An R_NET whose driver is a top-level input port is read with no
       warning, but OpenSTA applies none of it: ``report_net`` shows no wire
       capacitance for it.
     - medium
     - ``reduce`` writes no R_NET for the 36 port-driven nets of gcd and lists
       them in the file's header. Without ``--driver`` such nets have no class
       and get only their Elmore model.
     - ``tests/test_reduce_flow.py`` checks that the R_NETs and the listed
       nets together make every net. The gap stands on ``signoff/pending``
       as ``miss:reduce:port-driven-r-net``. Run again with the Tcl form
       (fourth review, case 12), the finding did not hold: an R_NET on a
       port, written with a stand-in cell, is kept on the rising edge at max
       like any R_NET (``clk``: 0 to 11.95 fF of wire). No R_NET is written
       because a port has no cell for ``*CELL``, and the Tcl form, which
       OpenSTA applies on a port on both edges, carries these nets.
   * - B5
     - ``report_net`` on an R_NET subtracts the pins' rise capacitance from
       the Π and adds back their larger one, so its total differs from the
       R_NET's by the pins' rise-fall difference (net ``_113_``: 8.985 fF
       against 8.978 fF).
     - low
     - The R_NET read-back compares the Π and each ``*RC`` that OpenSTA holds
       (``sta::find_pi_elmore``, ``sta::find_elmore``) with what was written.
       ``report_net`` totals are compared on the source SPEF, where they
       agree.
     - ``tests/test_reduce_flow.py``, every method and case.
   * - B6
     - In the ``.subckt`` the Elmore stage is a matched lossless line. With
       seven lines on one pin, ngspice's breakpoints multiply until the time
       step collapses near 24 ps of a 33 ps run, and the session ran for
       minutes.
     - low
     - The lines take ``rel`` and ``abs`` of 1e6, so that they set no
       breakpoints, and each net is stepped in its own deck with the time
       step held to half the input's rise.
     - ``tests/test_reduce_flow.py`` steps every written ``.subckt`` of gcd
       and of the four trees; each load's 50% time equals its SDF delay
       within 0.2%.

Found while building the playback
---------------------------------

Eight cases came up while the playback of ``reduce`` was built, each seen in
ngspice 45 on the bench's or the study's wires.

.. list-table:: Table 5. Cases found while building the playback
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B7
     - A ``meas`` that finds no crossing leaves the vector of an earlier
       ``meas`` of the same name in place, and ``echo`` prints that stale
       value. The line and playback decks reused one name for every net of a
       run, so a far end that never crossed would have read the time of the
       net before it.
     - high
     - Every ``meas`` in ``line.sp`` and ``playback.sp`` takes a name of its
       own. A reference that does not cross fails its session. A model's node
       that does not cross is given the end of the run as a lower bound on its
       delay, so a fault still yields a figure.
     - The ``[[fault]]`` ``d2m-no-root``, whose far ends never cross.
   * - B8
     - The kit's Liberty was made from extracted layouts, and playback runs
       the plain netlists. At ss_100C_1v60 its buf_8 table gives Rd = 1,234 Ω
       falling at 100 ps and 60 fF, against 928 Ω from our characterisation of
       the plain netlist, so a net it puts at 0.9 of class A's edge lies
       deeper. With the kit's Rd, d2m read 1.20 of the bound there (met3
       0.45 µm × 5.5 mm from buf_8 at 0 C, far-end slew).
     - high
     - The bench and the study take Rd from the driver's delay tables measured
       by our characteriser on the netlist that playback runs, at the slews
       they use. The same point then reads 0.74.
     - ``reduce`` searches our library of the corner
       (``lib/library/CORNER``) before the kit's, and there buf_8 reads
       927.6 Ω at that point. ``tests/test_reduce_receivers.py`` checks the
       search order at ss and ff.
   * - B9
     - A Liberty has no temperature axis, so Rd holds at the corner's
       temperature only. With the cells simulated at the wire's 0 C at
       ss_100C_1v60, d2m read up to 1.5 of the bound at class A's points.
     - medium
     - The cells run at the corner's temperature and each reference line's
       resistors at the wire's own (``temp=`` on every instance of the kit's
       resistor model, which ngspice applies as the circuit's temperature).
     - The ``playback_pi`` and ``playback_d2m`` rows at every corner.
   * - B10
     - Rd steps where a net's total capacitance crosses a load of the table,
       and the ratio with it. The length search of a gate point can land on
       such a step, and the written SPEF's rounding then puts the net on the
       other side: a point placed at 0.182 read back at 0.262, class B.
     - medium
     - Where the ratio jumps past its target, the point is taken 0.1% short
       of the step.
     - The bench fails when a point reads back in another class.
   * - B11
     - The playback runs take a time step of at most 1/400 of the run. Against
       runs at 1/4000, the worst share of the bench's points at
       tt_025C_1v80 moved by up to 0.07 (d2m on met1 at 319 µm, 0.57 against
       0.50).
     - low
     - At first none, because a finer step for the whole session cost the
       bench its time in CI. Since the fourth review (case 13) each
       transient's step is a fiftieth of the fastest edge expected in it, in
       sessions of like time scale.
     - ``tests/test_reduce_playback.py``; the study was run again with the
       new step.
   * - B12
     - The bench's inv_2 cannot put met3 at 1.5 times its minimum width in
       class A within a table that ends at 331 fF (our inv_2 at
       tt_025C_1v80); such a wire would exceed the cell's largest load.
     - low
     - The measured tables of the bench reach 1 pF. A gate point that a
       driver's table still cannot reach is printed and counted in
       ``points_not_placed``, not placed.
     - The bench's output.
   * - B13
     - The study's class A holds with buf_8 and clkbuf_4 but not with inv_2:
       on wires of 50 and 100 µm the two receivers are most of the load, and
       their Liberty capacitance (the charge of a whole swing, the larger of
       rise and fall) overstates what the driver's rising edge charges to its
       50% point. met2 0.14 µm × 50 µm at 27 C from inv_2 at 300 ps reads
       88.8 ps at the pin against 81.6 ps (1.76 of the bound); from buf_8 and
       clkbuf_4 the same wire reads 0.39 and 0.51.
     - high
     - The class table is kept by driver cell, and a driver that the study did
       not run writes nothing. Until the fourth review class A was written
       for buf_8 and clkbuf_4 only. A receiver model that holds on such nets
       is not built.
     - ``reports/playback.md``; each refused class stands on
       ``signoff/pending``. Since the fourth review, playback carries each
       receiver as the model's pin capacitance and the study reports the
       receivers' own error apart. The study at d8aab59 passed class A with
       inv_2 (0.55 of the bound for pi, 0.85 for d2m), and the receivers
       add at worst 1.47 there, on met4 0.3 µm × 50 µm.
   * - B14
     - The study's Pi with per-edge receiver capacitance was written under the
       same subckt names as the Pi itself. ngspice keeps the first of two
       subckts of one name and only warns of the second, so the run at
       6640b2f played the Pi twice and reported no difference over 720
       points.
     - medium
     - Each method's file takes its own subckt names, and the runner fails a
       session that redefines a subckt. The pi and d2m figures of that run
       stand, because their files came first.
     - ``tests/test_runner.py`` and ``tests/test_reduce_files.py``; the study
       was run again.

The two faults of the playback rows were caught with these margins, each its
bench again at the three corners. Since the fourth review the playback carries
each receiver as the model's pin capacitance; the bench judged buf_8, clkbuf_4
and inv_2 in the runs below, and judges the six drivers of the study at 546b28f
since.

.. list-table:: Table 6. Margins of the playback faults
   :header-rows: 1
   :widths: 20 30 50

   * - Fault
     - Row
     - Figure at tt, ss and ff (at most 1)
   * - ``pi-caps-swapped``
     - ``playback_pi``
     - 4.85 to 4.96 of the bound in the CI run at 881b35e with the six
       drivers, the worst at ss_100C_1v60 (4.55 to 4.80 at 9922bdb with
       three, 1.44 to 2.78 at c1cf184); without the fault 0.49 to 0.50
   * - ``d2m-no-root``
     - ``playback_d2m``
     - at least 627 to 933 of the bound in the CI run at 881b35e with the
       six drivers (402 to 518 at 9922bdb with three; far ends that never
       cross, judged by the end of the run); without the fault 0.77 to 0.78
   * - ``spef-r-unit``
     - ``playback_routed``
     - 9,990 at tt, ss and ff in ``signoff sim`` at c50b29c: our m1 and
       OpenSTA's ``find_elmore`` 0.999 apart against a tolerance of 1e-4;
       without the fault 1.2e-7 to 1.5e-7 apart and 0.15 to 0.33 from the
       playback. signoff did not count the row as failed by the fault while
       the bench stopped with an error (CI run at 881b35e), nor while it
       printed the Elmore share alone and skipped the playback (CI run at
       f1a76c0, "never read $SIGNOFF_HEADER"), so the bench always plays
       and the Elmore share is part of ``worst_ratio``

Fourth design review
--------------------

Two measurements came first: a second simulation of the playback, with decks
written apart from the product, showed that the study's refusal of class A for
inv_2 came from the receivers and not from the reduction, and that the step of
a four-hundredth of the run moved a short wire's reference slew by 5.6%. The
plan was changed to judge the reduction alone, and one reviewer then read it
with only the requirements and the plan. All five cases hold. Cases 12 and 13
are built with the playback of OpenSTA's both edges and the time step; the
others wait for their parts.

.. list-table:: Table 7. Cases of the fourth design review
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - met3 0.3 × 5000 µm at 125 C from buf_8, class B on the falling edge.
       In ngspice one Π puts the near load's slew 12.9% low and four
       sections 1.3% low, but OpenSTA 3.1.0 reads the far load at the same
       1016 ps for the 100-segment D_NET, the one-Π R_NET and four sections,
       because its default calculator reduces a D_NET to one Π again.
     - high
     - For classes B to D the claim is ngspice's playback of the sections.
       ``sta`` measures OpenSTA's ``report_dcalc`` on those nets, default and
       ``arnoldi``, and reports it.
     - Waits for the Π sections (``unbuilt:reduce:next-order``) and for
       ``sta`` (``unbuilt:sta:command``).
   * - 12
     - The R_NET of the same wire: ``sta::find_pi_elmore`` returns the Π for
       rise at max only and ``sta::find_elmore`` returns 0 for fall, so a
       falling output is timed at 116.77 ps with no wire against 245.15 ps as
       a D_NET. The read-back asked for rise at max only.
     - high
     - Every method also writes ``STEM.METHOD.tcl`` (``sta::set_pi_model``,
       ``sta::set_elmore``), which OpenSTA applies to both edges at min and
       max. The Π and every load's value are read back for both edges at min
       and max, with both ends of the total capacitance, and
       ``report_dcalc`` is compared with ngspice on both edges.
     - ``tests/test_reduce_flow.py`` (both forms of every method on gcd and
       the four trees), ``tests/test_reduce_dcalc.py`` (``report_dcalc``
       with the Tcl form within 3.1% of ngspice on both edges, the R_NET's
       falling edge 30 to 77% off), and the ``[[fault]]`` ``tcl-cap-unit``,
       which the read-back caught with every C2 and C1 of gcd held at 1000
       times ours on all four edges. The R_NET's limit stands on
       ``signoff/pending``.
   * - 13
     - A class C gate wire of 43.5 mm (6.56 kΩ, 4.77 pF) takes 0.18 s at a
       150 ps step and 20.6 s at 0.5 ps, a fiftieth of a class A edge in the
       same session; over three corners that is about 10 minutes of CI.
     - high
     - Each transient's largest step is a fiftieth of the fastest edge
       expected in it, the driver's transition at the net's total
       capacitance, and circuits of like time scale are played together.
     - ``tests/test_reduce_playback.py`` (a short wire's figures stay
       within 0.1 ps when a long wire joins its run, the bins of the time
       scale, the step), and the CI run measured in
       ``reports/ci-budget.md``. See B15 for why each group is a session
       of its own.
   * - 14
     - 11 of gcd's 12 most common driver kinds are not study drivers, so
       their nets are written only where their own playback held, and a
       bench that plays them again at the same slew reads at most 1 by
       construction.
     - medium
     - The routed bench writes at 100 ps and judges at 20 and 500 ps, and a
       listed net not written as one Π fails it.
     - The ``routed`` bench and its row ``playback_routed`` at every corner,
       and ``tests/test_reduce_routed.py`` (a listed net not written reads
       above 1).
   * - 15
     - A D_NET of four sections that carries the pins reads 563.57 to
       564.30 fF in OpenSTA against 555.01 fF, because OpenSTA adds the pins
       again.
     - medium
     - The reduced D_NET holds the wire alone, and playback adds each
       receiver's rise capacitance on the rising edge and its fall
       capacitance on the falling one.
     - Waits for the Π sections (``unbuilt:reduce:next-order``).

Found while building the time step
----------------------------------

.. list-table:: Table 8. Cases found while building the time step
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B15
     - In ngspice 45 a circuit that holds still costs as much per time point
       as one that switches. Forty buf_8 cells, each on a 100-section line,
       took 44.2 s of a 1 ns transient at a 0.5 ps step with every input
       switching and 44.1 s with one. Transients of like time scale inside
       one session would each pay for every circuit of the session.
     - medium
     - Each group of like time scale is a session of its own, at the cost of
       one model load. A group takes circuits whose fastest edge and window
       each lie within the same factor-of-two bin, and a bin depends on the
       circuit alone, so a circuit joining a run never moves another.
     - ``tests/test_reduce_playback.py`` and the CI run measured in
       ``reports/ci-budget.md``.
   * - B16
     - A transient ran for four time constants of driver and wire past the
       input ramp. A delay cell switches later than that on a short net:
       gcd's clkdlybuf4s50_1 nets, once they shared a session only with
       nets of their own time scale, ended before the driver pin crossed
       50% and the session failed. Before, a long net in the same session
       had hidden it.
     - medium
     - The run also takes the cell's own delay from its table.
     - ``tests/test_reduce_playback.py`` (clkdlybuf4s50_1 into a short net,
       which fails without the cell's delay, and the window's share of each
       edge's delay) and the README's gcd example, run again.

Found while building the routed bench
-------------------------------------

.. list-table:: Table 9. Cases found while building the routed bench
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B17
     - OpenSTA 3.1.0, reading a SPEF without ``-keep_capacitive_coupling``,
       drops the coupling capacitors at pins inside a hierarchical instance,
       because their net is the inner one. On the routed bench's SPEF, 14 of
       244 loads' ``find_elmore`` on nets net234 and net216 fell up to 12.9%
       below our m1 (net234 reads 12.22 fF of wire against the 14.74 fF that
       the SPEF gives), while the other 230 agreed within 1.3e-7.
     - medium
     - The bench reads the SPEF with ``-keep_capacitive_coupling``, as the
       capacitance check of ``tests/test_reduce_flow.py`` already did; the
       delay calculator then grounds the couplings at full value, as we do.
     - The Elmore check of the ``routed`` bench at every corner.
   * - B18
     - The gcd extraction is written in ``*R_UNIT 1 OHM``, so a reader that
       drops the unit's prefix reads it right, and the planned fault of the
       architecture would pass unseen on the fixture itself.
     - medium
     - ``routed.spef`` holds the bench's nets in ``*C_UNIT 1 FF`` and
       ``*R_UNIT 1 KOHM``, every value rescaled in decimal by
       ``make_routed.py``, so both units carry a prefix.
     - The ``spef-r-unit`` fault, which must fail ``playback_routed``, and
       ``tests/test_reduce_routed.py`` (the committed SPEF equals what the
       generator writes).

Found while checking the library
--------------------------------

.. list-table:: Table 10. Cases found while checking the library
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B19
     - A review drew points between the grid lines of the ff library of
       5b44589 and simulated two of them 1.74 and 1.25 of the bound off:
       buf_8 A to X cell_rise at 4.15624 ns and 0.269557 pF (0.076606 ns
       against the table's 0.083291 ns), and o21ai_2 B1 to Y
       rise_transition at 0.0362677 ns and 7.40126 fF (0.051467 ns against
       0.054672 ns). The runner wrote no ``.spiceinit``, so the
       characteriser ran ngspice without the kit's ``ngbehavior=hsa`` and
       took the narrower bin of the pfet_01v8_hvt pull-ups, which lie on a
       bin edge at W = 1 µm. The second deck ran without it too, so it
       agreed with the table.
     - high
     - Every run reads the kit's spinit as ``.spiceinit`` in its own
       folder, the init is part of the cache key, and a run whose output
       lacks its ``hs a`` modes fails. ``make libraries`` at 2e24f53
       rebuilt all three corners (``SIGNOFF PASS library``). With the
       init the characteriser's deck gives 0.076630 and 0.052736 ns at the
       two points, against 0.076506 and 0.053307 ns in the rebuilt tables
       (0.03 and 0.22 of the bound). The review's o21ai_2 value stays
       1.27 ps below ours; its deck is not known here.
     - ``tests/test_library_points.py`` (both points against the committed
       table with the characteriser's deck, and a second deck run apart
       with the kit's spinit), ``tests/test_library_init.py`` and
       ``tests/test_runner.py``.
   * - B20
     - The midpoint of a cell does not bound its error where the table bends
       inside the cell. In the ss library of 5b44589, buf_8 A to X
       rise_transition at 4.59685 ns and 0.0955198 pF, a quarter point of a
       cell whose midpoint passed, read 0.236230 ns against 0.224800 ns in
       ngspice, 1.017 of the bound (both without the kit's init, B19).
     - high
     - Each round screens every cell of the delay and transition tables by
       the curvature at its corners and simulates the quarter points of a
       screened cell whose midpoint passed; a quarter point that misses
       splits the cell. ``make libraries`` at f8f3914 split that cell, and
       in a fresh clone the CPU seconds per table point were 1.34 to 1.58
       times those of 5b44589 (``reports/library.md``).
     - ``tests/test_table.py``, ``tests/test_characterise.py`` and
       ``tests/test_library_points.py`` (the point against the committed ss
       library).
   * - B21
     - OpenSTA on the committed library fails the whole-path bound of 10%
       through o21ai_2 B1 with A1 and A2 both high, and on a slow edge into
       kit receivers.
     - high
     - None yet.
     - ``unbuilt:sta:command``.
   * - B22
     - The error along an edge can peak off its midpoint: o21ai_2 A2 to Y
       rise_transition at ss (1f84adf), 1.075 of the bound at 135 ps.
     - low
     - Each round searches each edge for its peak.
     - ``tests/test_table.py``, ``tests/test_library_points.py``.
