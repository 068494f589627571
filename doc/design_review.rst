Design review findings
======================

The plan was reviewed once before design work started, and a second reading
of the plan and the specification added five cases. Later reviews added the
sections after those, each under the numbers of its own review. The tables
keep each finding with the test or run that covers it. Where the part is not
built yet, the table names the part and its ``todo:`` row in
``signoff/pending``, which will carry the test.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ideal source node has all-zero moments and never crosses 0.5 in a
       step deck, so every deck and the moment bench failed on the single RC.
     - high
     - Nodes with no resistance to an ideal source are a named class with no
       measure, no relative figure and no model, and are listed.
     - ``tests/moments.test`` (source-class-1, source-class-2),
       ``tests/truth.test`` (source node and 0 ohm short get no measure),
       ``tests/study.test`` (left out and listed, no relative figure)
   * - 2
     - The driven delay dropped alpha times tt of the Thevenin ramp (9.5 ps
       of 58 ps at 50 % into 10 fF).
     - high
     - One function gives t0 + alpha tt + ramp delay for the fit, the
       composition and the check.
     - fixed: ``vemora::gate::delay`` serves the fit, the composition and
       the checks; ``tests/gate_spice.test`` holds it against ngspice of the
       ramp behind Rd into one lumped load at 0.1, 0.5 and 0.9, and the fitted
       ramps of the driver's own runs against those runs
   * - 3
     - Reordering the poles when p2 < p1 moved the negative residue onto p1,
       left tNR 27.5 % low and undid the ``poles_swapped`` fault.
     - high
     - p1 is always -m2/m3; such nodes are counted, never reordered.
     - ``tests/explicit.test`` (hand node at each alpha, which changes under
       the ``poles_swapped`` patch), ``tests/models.test`` (order-1: a
       stiff-tree node with p2 < p1, counted, not reordered, tNR finite)
   * - 4
     - The explicit rows would never gate on ideal-source steps, so
       ``poles_swapped`` and ``alpha_in_t1`` could not be caught.
     - high
     - A claim domain from the model's root alone, and command entries on the
       hand-calculated node.
     - ``benches/explicit.tcl`` with the rows ``explicit_step_aNN_pct``
       (claim domain, 1 %) and ``explicit_outside_aNN_pct`` (stretch); the
       fault entries ``poles_swapped`` and ``alpha_in_t1`` in
       ``signoff/vemora.toml``, each with a ``command`` entry on the hand node
       and a row entry
   * - 5
     - One Thevenin fit over 1 fF to 1 pF misses its own points by up to 37 %.
     - high
     - Exact fit per load, interpolated at the net's capacitance; the wire
       metric is judged on the driven net's own root waveform.
     - the wire metric on the root's waveform: the driven bench
       (``driven_aNN_pct`` and ``driven_aNN_ps`` on every case net behind both
       ``dout`` drivers), and the per-load fit at the net's Ceff: the
       ``gate_model_aNN`` rows of the same bench
   * - 6
     - The two-pole Pade raised domain errors on a single RC.
     - medium
     - Moment ratios equal within a relative 1e-9 give a one-pole Pade.
     - ``tests/models.test`` (ratio-1 to ratio-3 just inside and past 1e-9,
       the single RC in ohm and kOhm, and the ``single`` case)
   * - 7
     - Transistor decks loading the kit with ``.lib`` made CI take 60 minutes
       on two cores.
     - high
     - The corner section's files are included directly
       (``vemora::kit::corner_lines``).
     - direct includes in ``templates/gate_cap.sp``, ``drv_load.sp`` and
       ``drv_leak.sp``. With the driver Liberty characterised from cold and
       signed off, ``.ci/run`` on a fresh clone of commit 8969ddd took 148 s
       on two cores (``taskset -c 0,1``), against the 30 minutes budgeted
   * - 8
     - A time step bounded by the smallest T_D over the whole window made RC
       decks 100 to 170 times slower.
     - medium
     - First step 1/100 of the smallest nonzero T_D, largest step 1/200 of
       the largest, ``reltol=1e-5``.
     - ``templates/rc_step.sp`` and ``tests/truth.test`` (single RC against
       RC and (RC)^2); the moment bench on the stiff cases; the wordline case
       waits for ``todo:wordline``
   * - 9
     - The cached study missed 60 s: pure-Tcl SHA-256 of model files and
       uncached OpenSTA runs.
     - medium
     - Model files hashed with ``sha256sum`` once per process, remembered by
       path, size and modification time; one ``sta`` session per net.
     - ``tests/spice.test`` (cache tests); the OpenSTA half waits for
       ``todo:budget-cached-study``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - What we did
     - Status
   * - 1
     - Receiver pin capacitance was written into SPEF ``*CAP`` and the RC
       netlist, and OpenSTA adds the Liberty pin capacitance again.
     - Pin loads are kept apart: ``*CONN ... *L`` in the SPEF, with
       ``*DESIGN_FLOW "PIN_CAP NONE"``, and ``NAME.load.sp`` beside the wire
       netlist ``NAME.rc.sp``. Moments and capacitor-only decks add them;
       decks with receiver transistors will leave them out.
     - fixed: ``tests/cases.test`` keeps loads out of ``*CAP`` and the RC
       netlist, and ``tests/opensta.test`` reads four cases into OpenSTA with
       the macro Liberty and finds the wire capacitance equal to ``*CAP`` and
       the pin capacitance equal to the Liberty's, once
   * - 2
     - A saturated ramp with the root's 10-90 % slew loses the exponential
       tail of the root waveform, so the wire delay at 90 % comes out low.
     - ``scripts/root_tail.sp`` (1.34 kohm, 127 fF of met1 behind 1.4 kohm):
       exact wire delay 97.8 ps at 90 %, the same wire behind the ramp
       86.3 ps, 11.7 % low (13.2 % at 50 %). The case holds.
     - fixed: the driven bench rebuilds the root with its measured tail and
       reports the ramp as ``sta_ramp_aNN`` rows. Behind the ``dout``
       drivers the ramp of the root's slew puts the recommended metric
       21.0 % and 4.13 ps off at 90 % (``tclsh benches/driven.tcl`` at commit 5b9be39)
   * - 3
     - A gate model fitted at total capacitance is compared with an engine
       that uses effective capacitance.
     - The gate model is looked up at each net's Ceff, 0.862 to 0.995 of the
       total over the 52 nets and edges (``tclsh benches/driven.tcl`` at
       commit a76418f).
     - fixed: ``gate_model_a50_pct`` and ``_a90_`` gate at 5 %; at 10 % the
       model misses (31.0 %) and is left out and listed
   * - 4
     - Running only four nets at ss and ff lets a corner pass with a failing
       net outside the subset.
     - The gating benches will run every case net at every released corner.
     - open: ``todo:corners-ss-ff``
   * - 5
     - The plan allowed a missed bound to be widened to twice its value.
     - Bounds are 5 % or 2 ps with no wider class; a model that misses is
       mended or left out and listed with its error (design document,
       section Verification).
     - fixed in the design document

The driven-net redesign
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - What we did
     - Status
   * - 10
     - A piecewise-linear root from 5 % crossings puts the far end of a met1
       line 12 % late at 90 % by itself.
     - The root is recorded at every 0.25 % of the swing to 99.5 % and goes
       on as the exponential through the last two levels; a control run of
       the exact RC netlist under the rebuilt input must reproduce every
       driven crossing within 0.5 % of its wire delay or 0.2 ps. Levels every
       1 %, as planned, still failed the control on 16 of 26 nets and edges
       behind the ``dout`` driver, by up to 1.57 ps against 0.28 ps
       (``tclsh scripts/control_levels.tcl 100`` at commit 318c348).
     - fixed: every control run passes, the worst crossing at 0.84 of its
       limit; ``tests/driven.test`` holds the check just inside and just past
       both limits and on the ``single`` case
   * - 11
     - Ceff by equal charge, or by the charge-matching fixed point, settles
       early and overruns its iteration limit.
     - Ceff matches the driver-pin 50 % crossing with the Thevenin taken at
       Ceff, by a bracketed secant with a count limit.
     - fixed: ngspice of the Thevenin into the pi and into Ceff cross 50 %
       together behind 1.4 and 4.7 kohm, and Ceff behind 4.7 kohm is
       120.42 fF (``tests/gate_spice.test``); ``tests/gate.test`` holds the
       step limit just past and the refusals
   * - 12
     - The Thevenin fit has two exact solutions for crossing ratios just
       under 1.
     - The fit is solved on the branch tt/tau <= 7.2 only.
     - fixed: ``tests/gate.test`` fits ratios of 0.97, 0.99 and 1.00 on the
       one branch, and below 0.950 the closest fit with its residual
   * - 13
     - The gate model is late at 10 % wherever the net shields part of its
       capacitance, by up to 31.0 % at the driver pin of ``balanced_3``
       (194.3 ps in ngspice, 254.5 ps in the model), because the transistor
       in saturation charges the near capacitance faster than a ramp behind
       a fixed Rd.
     - Measured on every case net behind both ``dout`` drivers; the 10 %
       percent row is a finding, and ``report_delays -driver`` leaves alpha
       0.1 out for these drivers.
     - open: ``gate-model:sram1k_dout_drv:tt:a10`` and
       ``gate-model:sram32_dout_drv:tt:a10`` in ``signoff/pending``
   * - —
     - The documents read the driven figures as holding with receiver
       transistors at the sinks, and the ``nand2_1`` B-arc edge energies as
       dissipated.
     - The design states that the sinks are linear loads and that only the
       edges' sum is dissipated.
     - documented

The gate model's exclusion
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Leaving out one alpha of a gate model that misses let an accuracy gate
       pass CI. At tt the model missed at 10 % by 31.0 % (254.5 ps against
       194.3 ps at the driver pin of ``balanced_3``, output fall) while its
       driver and corner stayed in, and a miss at 50 % or 90 % would have
       kept the cell while dropping its dcalc rows.
     - high
     - The gate model is held as a Liberty arc is held, on the delay at 50 %,
       the 90 % crossing and the 10 % to 90 % transition at every point. A
       driver and corner that miss any of them lose the gate model as a
       whole and stand in ``signoff/pending`` as
       ``gate-model:CELL:CORNER``.
     - the driven bench's rows ``gate_model_a50_pct``,
       ``gate_model_a90_pct``, ``gate_model_slew_pct`` and
       ``gate_model_verdicts_changed``, and ``tests/gate.test``
       (verdicts-driver-tips, a verdict that tips at one point)
   * - 22
     - The plan gave no bracket for a Ceff matched at the 10 % crossing, as
       its reason for leaving that crossing out. The bracket exists on both
       edges. The scratch run that found none had failed at 90 %, where the
       pi crosses later than its own total.
     - medium
     - Both cheaper mends were measured, Ceff matched at 10 % and the
       lumped-load table's 10 % crossing at the Ceff that holds the pi's
       charge at that crossing. On ``balanced_3`` (output fall) they give
       252.2 ps at 360.7 fF and 256.5 ps at 367.7 fF against 194.3 ps in
       ngspice, so the 10 % crossing stays out of the gate model until a
       current-source or per-region driver model. The second mend differs
       from the plan's 309.3 fF and 220.7 ps (design document, section The
       10 % crossing).
     - ``tests/gate_a10.test`` (a10-bracket-balanced_1-fall and -rise,
       a10-bracket-balanced_3-fall and -rise, with a10-bracket-planted and
       a10-bracket-strict showing the order check can fail), and
       ``tclsh scripts/a10_mends.tcl`` at commit 3cbd086 on ``balanced_3``,
       ``unbalanced_2`` and ``single``, both edges

Second design review
--------------------

Findings 13 to 17 concern the receivers, the dcalc bench and the corners. The
last row was found while the receivers were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The first library written could not be mapped by ABC. At tt it held
       three inverters, one cell class, and ABC refuses a file with fewer
       than three ("Library with only 1 cell classes cannot be used").
     - high
     - The receivers join the same file. Until they did, the refusal stood
       as ``todo:yosys-abc`` and the ABC test was a listed miss.
     - ``tests/library.test`` (``library-3``): ``abc -liberty`` maps
       ``tests/cases/yosys/gates.v`` onto 3 ``inv_1``, 1 ``nand2_1`` and 1
       ``nor2_1``, and Yosys ``eval`` holds the function on all 16 input
       vectors. ``todo:yosys-abc`` is off ``signoff/pending``.
   * - 14
     - Three cell classes left no margin, and the dcalc runs hung on the
       receiver cell. Had ``nand2_1`` missed its kit median and been left
       out, the file would fall to two classes, and without ``buf_1`` every
       dcalc run at that corner would fail to link.
     - high
     - Four kit functions, so that any one left out still leaves three, and
       a dcalc wrapper that loads each sink as an output port with
       ``set_load`` of the measured pin capacitance instead of a receiver
       instance.
     - The mapping half holds for ``nand2_1`` and ``nor2_1`` only.
       ``tests/library.test`` maps ``gates.v`` onto copies of the library
       with each receiver deleted in turn. Without ``buf_1`` or ``inv_1`` ABC
       fails ("ABC failed with status B"), because its default mapper needs
       a buffer and an inverter that synthesis may use, and with the drivers
       ``dont_use`` only ``inv_1`` is left. These two are listed misses
       (``library-3-without-buf_1``, ``library-3-without-inv_1``), so a
       corner without ``buf_1`` or ``inv_1`` cannot be mapped (design
       document, section OpenSTA and Yosys). The ``set_load`` half is built:
       the driver view of ``lib/vemora/opensta.tcl`` makes each sink an
       output port with ``set_load`` of its pin capacitance and writes no
       ``*L`` on ports, so the dcalc runs link with no receiver cell.
       ``tests/dcalc.test`` (``opensta-view-1``) reads all 13 cases in the
       macro view and both driver views with no warning, and
       ``opensta-view-2`` shows ``report_net`` on ``balanced_2`` giving wire
       plus pins equal to the case total with no ``*L`` in the SPEF.
   * - 15
     - The dcalc bound was split on wire delay, which is zero at the driver
       pin.
     - high
     - The dcalc and gate-model rows take the larger of 5 % of the compared
       delay and 2 ps. The engine comparison is measured on every case net,
       both edges and two input slews before the rows gate.
     - ``benches/dcalc.tcl`` compares every case net, both edges, at the
       driver pin and every sink behind both ``dout`` drivers (588 points)
       with the bound taken on OpenSTA's own delay, which is never below
       90.46 ps. ``tclsh scripts/dcalc_slews.tcl`` repeats the comparison at
       input slews of 40 ps and 300 ps beside the sense amplifier's
       88.08 ps (design document, section OpenSTA on our nets). The bound
       itself became the class figure of finding 18.
   * - 16
     - Receiver slews are compared across two threshold sets. The kit's
       tables use 20 % to 80 % slews and ours 10 % to 90 %. The ratio is
       1.33 on a linear edge and 1.59 on an RC tail, so a raw comparison
       could use up the 25 % median before any model error.
     - high
     - What signoff's ``reference`` check does with the two sets is read
       from its report and written down, and one ``buf_1`` run at a
       mid-grid point records both slews. If signoff could not compare the
       two sets, a ``tool:`` row would stand in with our own comparison.
     - Signoff compares at our grid points, reads the kit's table at our
       input slew times 0.75, and compares our 10 % to 90 % output slews
       with the kit's raw 20 % to 80 % ones. It gave a median of 10.281 %
       over 1360 entries
       (``signoff run signoff/vemora.toml`` in CI at commit 8b7944c). ``tclsh scripts/slew_ratio.tcl`` (``buf_1``,
       120 ps into 19.3 fF) gives 1.470 on the rise (384.59 ps against
       261.64 ps) and 1.442 on the fall (158.66 ps against 110.04 ps),
       against 1.333 for a straight ramp. With the kit's slews converted by
       these ratios, ``tclsh scripts/kit_reference.tcl`` puts the median of
       all rows at 16.3 %, still within 25 %, so no ``tool:`` row is
       written (design document, section Kit tables).
   * - 17
     - The macro's SS and FF corners have no kit table at the same corner.
       The kit's ``sky130_fd_sc_hd`` tables at ss and ff are at -40 C or
       100 C and at other voltages.
     - medium
     - The receivers are judged against the kit at tt 25 C and tt 100 C
       (1.8 V), where the kit ships tables, and the report says why the
       other corners are not judged.
     - the corners part. The ``reference`` check judges tt 25 C now, and the
       comparison at tt 100 C waits in ``todo:driver-corners``.
   * - —
     - The settling check of each half could never pass on an arc that
       leaves a stack node floating (``nand2_1`` with B falling and A at 1,
       ``nor2_1`` with A rising and B at 0). The node settles through a
       device in subthreshold, so the supply current decays as 1/t (1.08 nA
       at 10 ns, 99 pA at 100 ns and 24 pA at 399 ns on the B arc of
       ``nand2_1`` into 1 fF) and reaches leakage only after hundreds of
       microseconds, far past the 400 ns probe window.
     - medium
     - The probe window doubles, at most 12 times from 400 ns, until the
       half settles, and every run of the arc lasts at least that window
       (204.8 us for ``nand2_1`` B and 409.6 us for ``nor2_1`` A, at 1 fF).
       The check weighs the current left against the larger of the half's
       own charge and C_load times the supply. The pin capacitance run
       doubles its 2 ns window in the same way, at most 17 times.
     - ``tests/characterize.test`` (``settle-probe``,
       ``settle-probe-limit``) and ``tests/charge.test`` (``window-1`` to
       ``window-5``, ``gate-3``). Delays with a 400 us half agree with a
       400 ns half within 0.05 % at 1 fF and 1 pF, slews within 0.2 %
       (design document, section Settling of the stack nodes).

The OpenSTA engines on every case net
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A list of points exempt from the dcalc bound could not stay true, and
       a correct model could still fail. OpenSTA is itself several percent
       off ngspice on ``single``, so a model 1 % early against ngspice could
       be more than 5 % from OpenSTA, and two models each within 5 % of
       ngspice can be 10 % apart at any point.
     - high
     - No list. The ``dcalc`` rows take one figure for the class, the larger
       of 10 % of OpenSTA's delay and 4 ps, at every point, driver and
       corner, with OpenSTA's own error on ``single`` as the measured reason.
       Every comparison with ngspice stays at 5 % or 2 ps, and a figure that
       OpenSTA does not print, or prints as text, fails the run.
     - ``dcalc_pct`` in ``benches/dcalc.tcl``. The reason is measured again
       there: ``dmp_ceff_elmore`` is +6.11 % at the driver pin of ``single``
       (147.50 ps against 139.00 ps in ngspice, output fall), and our delay
       is 4.41 % from it at the same point, the worst of 588. The run's
       failures are tested in ``tests/dcalc.test`` (``opensta-log-*``, a
       warning, an error, a non-zero exit, a missing or textual arrival, a
       missing path or unit report), and the judge at 39.9 ps and 40.1 ps,
       just past 10 % and 4 ps, and in both orders (``dcalc-judge-*``,
       ``dcalc-worst-1``).
   * - 19
     - The gate-model backstop was not a gate. A driver whose gate model
       missed could drop its dcalc rows while its Liberty stayed written, and
       the Ceff bracket of a single RC began at 0 fF, below the fit grid.
     - high
     - ``gate_model`` gates at every point. A driver and corner that miss
       leave every driven and dcalc set and stand in ``signoff/pending`` as
       ``gate-model:CELL:CORNER``, and a corner with no held ``dout`` driver
       fails the dcalc bench rather than printing no row. The bracket's
       lower end is raised to the smallest fitted load.
     - ``vemora::dcalc::run`` takes only drivers whose verdict is not a miss
       and fails with ERROR 2905 when none is left, and the driven bench's
       gate-model rows gate at tt. ``tests/gate.test`` (``pi-single-rc``,
       ``ceff-below-grid``, ``ceff-unbracketed``) covers the bracket.
   * - —
     - The plan read OpenSTA's pi on ``single`` as the whole capacitance at
       the near end (C1 = 37.2 fF, C2 = 0). OpenSTA names the pi as SPEF
       does, with C2 at the driver pin and C1 at the far end, so its pi is
       the exact one, near 0 fF, 375 ohm and far 37.23 fF.
     - medium
     - The log reader stores OpenSTA's C2 as the near and C1 as the far
       capacitance, and the side-by-side table compares like with like. What
       differs on ``single`` is Ceff. With a near capacitance below 1e-3 of
       the far one OpenSTA takes its zero-C2 algorithm, which sets Ceff to
       the total, 37.23 fF, where our secant gives 33.99 fF (fall) and
       34.63 fF (rise).
     - the pi table of the design document (section OpenSTA on our nets),
       printed by ``benches/dcalc.tcl``: on every other net the near, R and
       far values agree within 0.01 fF and 0.1 ohm
   * - —
     - ``report_dcalc`` prints Rpi in the resistance unit of the first
       Liberty read, whatever ``set_cmd_units`` says, and OpenSTA takes that
       unit from ``pulling_resistance_unit``, so our library reads as ohm
       and the macro's as kohm. A reader that assumed one unit would be off
       by 1000 on one of the views.
     - medium
     - The script prints ``report_units`` and never sets command units, and
       the log reader scales every time, capacitance and resistance by what
       that report gives.
     - ``tests/dcalc.test`` (``opensta-log-no_units``), the pi table, where
       the driver view's R agrees with our pi model, and a run of our library
       with ``pulling_resistance_unit`` added, after which ``report_units``
       gives kohm
