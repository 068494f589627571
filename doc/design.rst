Vemora design
=============

Vemora tells an SRAM integrator which wire delay to trust on the nets off the
``dout`` and wordline pins of the sky130 SRAM macros. It reads an RC tree from
SPEF, computes the moments of every node by path tracing, and compares them,
and later the delay models built on them, with ngspice runs of the same net.
This document describes what is built now. The parts still to come are listed
in ``signoff/pending`` as ``todo:`` rows.

Data flow
---------

A net moves through the package in one direction. Every quantity inside is a
double in SI units, and units are converted only where a file is read.

.. list-table::
   :header-rows: 1

   * - Step
     - Module
     - Output
   * - read
     - ``spef.tcl``
     - one net per ``*D_NET``: pins with their loads, capacitors, resistors
   * - check
     - ``rctree.tcl``
     - root, parent, depth and path resistance of every node
   * - moments
     - ``moments.tcl``
     - m0 to m3 of every node, with an optional driver resistance
   * - truth
     - ``template.tcl``, ``spice.tcl``
     - ngspice integrals and crossings of every node, cached
   * - compare
     - ``study.tcl``
     - error tables and bench figures

SPEF reader
-----------

The reader takes the subset of IEEE 1481 that extractors write for signal
nets: the header units (every unit word the standard allows), ``*NAME_MAP``,
``*D_NET`` with ``*CONN``, ``*CAP`` and ``*RES``. A value may be a
``min:typ:max`` triplet, of which the typical value is used. A coupling
capacitor is grounded at this net's end, with a note naming the other net.

The driver is the one ``*I`` pin of direction ``O`` (or ``B``), or a ``*P``
port of direction ``I``. A net is refused, with an error that names the net
and the nodes, when it has a loop, a node no resistor reaches, a resistor of
zero or negative value, no driver or a second one, an unknown unit, or a
garbled or truncated section.

Receiver pin loads
~~~~~~~~~~~~~~~~~~

A receiver's input capacitance is not wire capacitance. The cases carry it as
the ``*L`` attribute of the receiver's ``*CONN`` entry, with
``*DESIGN_FLOW "PIN_CAP NONE"``, and never in ``*CAP``. OpenSTA adds the
Liberty pin capacitance of the receivers itself, so putting the same charge in
``*CAP`` would count it twice. The reader keeps the loads apart from the wire
capacitance. Moments and capacitor-only ngspice decks add them; decks that
attach receiver transistors will leave them out.

Moments
-------

The moments of node i are the Taylor coefficients of its transfer function
from the source, H(s) = m0 + m1 s + m2 s^2 + m3 s^3, with m0 = 1. Each order
takes one pass up the tree, summing C_j m(k-1)(j) below every node, and one
pass down, accumulating -R times that sum from the source. A driver resistance
is a resistor between the ideal source and the root.

A node with no resistance to an ideal source (the root, or a node joined to it
only by a 0 ohm short) has m1 = m2 = m3 = 0 and follows the source exactly.
Such source nodes get no ngspice measure and no relative error, and the study
lists them as left out. The SPEF reader refuses a zero resistor, so shorts
come only from trees built in code.

ngspice truth
-------------

Decks are templates in ``templates/`` with a title line and ``{name}`` fields.
The filler refuses a field left unfilled and a value the template does not
use. The RC step deck ``rc_step.sp`` is filled from the case's
``NAME.rc.sp`` and ``NAME.load.sp`` and never from the SPEF reader, so a unit
error in the reader shows up as a mismatch. The step is exact: the source sits
at 1 V from t = 0 and every capacitor starts at 0 with ``uic``. The area above
the step, the integral of 1 - v, equals -m1, and the integral of t (1 - v)
equals m2. Both are taken over 30 times the largest Elmore delay of the net.
The largest time step is 1/200 of the largest Elmore delay and ``reltol`` is
1e-5. The Elmore delays for these settings come from the deck's own netlist.

Two details differ from a plain reading of that rule. The first time step is
1/100 of the smaller of the least nonzero Elmore delay and the own RC of every
node next to the source. ngspice measures nothing before its first time
point, and a node next to the source with little capacitance of its own
crosses 10 % long before its Elmore delay. The integrals are not taken with
``integ par('1-v(n)')``, because ngspice allows at most 99 calls of ``par()``
in a deck. Each measured node drives a voltage-controlled current source of
1 - v into a 1 F capacitor instead, whose voltage is the running area. The
time-weighted integral then follows from W A(W) minus the integral of A(t),
with W the window. On the single RC of 1 kohm and 100 fF this gives RC and
(RC)^2 within 2e-6 relative.

Runs go through a pool of ngspice processes, one per core unless
``VEMORA_JOBS`` says otherwise, each in its own run folder with one thread.
There are no retries. A log with an error, a failed measure or a value that is
not a number fails the run and its caller. Results are cached under
``build/cache/ngspice`` by a SHA-256 key over the filled deck, every file it
includes and the ngspice version line. A run is written to a temporary folder
and renamed into place only when it succeeded, so a killed run leaves no
entry.

Cases
-----

``scripts/make_cases.tcl`` writes thirteen nets into ``tests/cases`` from a
fixed seed. Wire resistance and capacitance per unit length come from the
kit's nominal technology LEF of ``sky130_fd_sc_hd``, and every sink is the A
pin of ``sky130_fd_sc_hd__buf_1``, whose input capacitance is measured by an
ngspice charge run at tt (``templates/gate_cap.sp``). The SPEF files mix the
unit sets of the standard, with several written in kOhm.

The charge run gives 1.640 fF for the A pin (1.641 fF rising, 1.640 fF
falling, ``tclsh scripts/make_cases.tcl``), where the kit's tt Liberty has
2.015 fF to 2.191 fF. The kit's cell netlist carries no layout parasitics,
which we take to be most of the gap. Nothing here has checked that yet.

.. list-table::
   :header-rows: 1

   * - Family
     - Count
     - Shape
   * - stiff
     - 4
     - a short high-resistance stub beside a long low-resistance trunk, large
       and tiny sink loads, met1 and met3
   * - balanced
     - 3
     - fanout 2 and 4 with equal branches, met2 and met3
   * - unbalanced
     - 3
     - one long and one short branch, near and far heavy loads, met1 to met4
   * - line
     - 2
     - 20 segments of met1 (200 um) and met3 (2 mm)
   * - single
     - 1
     - one resistor and one capacitor

Verification
------------

``signoff`` is the project's sign-off; only a last line of ``SIGNOFF PASS``
is signed off. Its configuration ``signoff/vemora.toml`` includes the locked
limits. Until the driver Liberty exists, ``[models] no_liberty`` gives the
reason and the benches carry the checks.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Bound
   * - ``moment_m1_pct``
     - ``benches/moments.tcl``
     - worst relative error of -m1 against the area above the ngspice step,
       every node of every case: at most 0.5 %
   * - ``moment_m2_pct``
     - ``benches/moments.tcl``
     - the same for m2 against the integral of t (1 - v): at most 0.5 %

The delay bounds of later parts are 5 % or 2 ps, split at 40 ps, and they are
fixed. There is no wider bound for any class of arcs. A model that misses is
mended, or it is left out of the written library and listed by name with its
measured error until it passes.

Faults planted by signoff in a copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``m2_sign``
     - flips the sign of m2
     - ``moment_m2_pct``
   * - ``spef_kohm_as_ohm``
     - reads ``R_UNIT 1 KOHM`` as ohm
     - ``moment_m1_pct``, on the cases written in kOhm
