Vemora design
=============

Vemora tells an SRAM integrator which wire delay to trust on the nets off the
``dout`` and wordline pins of the sky130 SRAM macros. It reads an RC tree from
SPEF, computes the moments of every node by path tracing, turns them into
three delay models, and compares moments, step and ramp delays with ngspice
runs of the same net. It also cuts the macros' own drivers out of the kit's
netlists, characterises them together with four of the kit's standard cells
that serve as receivers, writes all seven cells into one Liberty library at
tt, and judges every metric on the nets as those drivers drive them. This
document describes what is built now. The parts still to come are listed in
``signoff/pending`` as ``todo:`` rows.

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
   * - models
     - ``elmore.tcl``, ``pade.tcl``, ``twopole.tcl``
     - poles, residues and flags of one node
   * - delays
     - ``response.tcl``
     - step root at any alpha, and t1 and tNR of the stable two-pole
   * - truth
     - ``rcnet.tcl``, ``template.tcl``, ``truth.tcl``, ``spice.tcl``
     - ngspice integrals and crossings of every node, cached
   * - compare
     - ``study.tcl``
     - error tables and bench figures
   * - cells
     - ``kit.tcl``, ``cutter.tcl``, ``charge.tcl``, ``characterize.tcl``
     - the cut driver subcircuits and the kit cells read whole, the tables of
       every arc, pin capacitance, leakage in every input state and energy
   * - driven nets
     - ``senseamp.tcl``, ``driven.tcl``, ``waveform.tcl``
     - the driver's input edge, the driven and control runs of a net, the
       rebuilt root waveform and every model's response to it
   * - gate model
     - ``gate.tcl``
     - the Thevenin tables of a driver, the pi model and Ceff of a net, and
       the driver-plus-net delay of every node
   * - write
     - ``liberty_writer.tcl``, ``spef_writer.tcl``
     - the Liberty library of one corner, drivers and kit cells, and a net as
       SPEF in a Liberty header's units
   * - OpenSTA
     - ``opensta.tcl``, ``dcalc.tcl``
     - wrapper netlists and scripts of a net in each view, one ``sta``
       process per engine, and every engine against ngspice and our gate
       model

SPEF reader
-----------

The reader takes the subset of IEEE 1481 that extractors write for signal
nets: the header units (every unit word the standard allows), ``*NAME_MAP``,
``*D_NET`` with ``*CONN``, ``*CAP`` and ``*RES``. A value may be a
``min:typ:max`` triplet, of which the typical value is used. A coupling
capacitor is grounded at this net's end, with a note naming the other net, or
the other cell pin where the file names a pin.

Notes go to standard error and never into a report. ``read_spef`` prints one
summary line a file (nets read, coupling capacitors grounded, and on how many
nets) and lists each note only with ``-verbose``. On the SPEF that OpenROAD's
RCX writes for the flow's ``sky130hd/gcd`` that line reads "504 nets read,
7544 coupling capacitors grounded on 504 nets".

``tests/fixtures/gcd_rcx_cut.spef`` holds five nets cut from that file by
``scripts/cut_rcx_spef.tcl``, each for something our own cases never show:
escaped names (``\.``, ``\[``, ``\]``, ``\$``), a bus delimiter written as
``[]``, coupling capacitors that name the other net's node first, zero
capacitors, a net driven by a ``*P`` input port, and the ``*PORTS`` section.
``tests/rcx.test`` reads every net, checks the unescaped names and where each
coupling capacitor lands, and compares m1 and m2 of the three-sink net
``_026_`` with a hand calculation. The flow run was
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$FLOW_HOME/designs/sky130hd/gcd/config.mk WORK_HOME=/tmp/gcd_flow``
with OpenROAD 26Q2.

The driver is the one ``*I`` pin of direction ``O`` (or ``B``), or a ``*P``
port of direction ``I``. A net is refused, with an error that names the file,
the net and the nodes, when it has a loop, a node no resistor reaches, a
resistor of zero or negative value, no driver or a second one, an unknown
unit, or a garbled or truncated section. An error about a token names the
line of that token. A ``*CAP`` or ``*RES`` entry is read from its own line,
as every extractor here writes it, so an entry with a field missing is named
at that line with the field it lacks (error 1216), never at the token read
next. A negative capacitor or ``*L`` pin load is named at its line with its
value as written, in the file's ``*C_UNIT`` (error 1223).

``read_spef`` adds a file's nets only after every net of the file has read
and built, so a file that fails leaves the session as it was, and the nets
read before it still answer. A second ``*D_NET`` of the same net in one file
is an error naming both lines. A net read again from another file replaces
the first, with a note on standard error naming both files. A file that does
not begin with ``*SPEF`` (an empty or binary file, for example) and a folder
are refused as such.

Numbers must be plain decimals, in SPEF as on the command line. Tcl's own
parser also takes ``Inf``, ``NaN``, hexadecimal (``0x64`` would be 100 ohm)
and ``1e400`` (as infinity), and it reads ``010`` as octal 8, so
``vemora::units::is_decimal`` is asked first and leading zeros are dropped.
The same rule holds for trees built in code and for a driver resistance
handed to the moment pass. A value whose product with its unit overflows is
refused where it is read, and so is one that underflows to zero, such as a
root crossing at ``1e-400``.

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

A node behind resistance that no charge flows through follows its source
exactly too. That is a node where no resistor on its path from the ideal
source (the driver resistance included) has any capacitance below it, for
example a 50 ohm stub off the driver pin with nothing behind it, or any node
of a net with no capacitance at all. Path tracing gives it m1 = 0 exactly, and
no model has a pole there. ``vemora::rctree::source_classes`` classes it
``no_charge``, ``source_nodes`` counts it with the source nodes, so
``report_delays`` prints ``source`` for it and goes on with the rest of the
net, and ``report_moments`` marks it. A stub behind a node that carries
current is not such a node, and it takes the moments of that node. No case
net has a no-charge node. A model asked for one anyway fails with an error
naming the net and the node.

Units and thresholds
--------------------

Thresholds and units come from the Liberty header of the macro in use, read
by ``read_liberty_header``. The reader takes the attributes of the library
group itself and stops at the first cell group, because the kit's
standard-cell Liberty runs to 12 MB. Attributes of header groups such as
``operating_conditions`` (which has its own ``voltage``) are not taken as
library attributes. The headers read on this machine hold:

.. list-table::
   :header-rows: 1

   * - Attribute
     - ``sky130_sram_1kbyte_1rw1r_32x256_8`` TT, and every corner of
       ``sram_1rw1r_32_256_8_sky130``
     - ``sky130_fd_sc_hd__tt_025C_1v80``
   * - ``time_unit``
     - 1ns
     - 1ns
   * - ``capacitive_load_unit``
     - 1 pF
     - 1 pf
   * - ``resistance_unit``
     - 1kohm
     - none
   * - ``voltage_unit``
     - 1V
     - 1V
   * - input and output thresholds, rise and fall
     - 50 %
     - 50 %
   * - slew thresholds, rise and fall
     - 10 % and 90 %
     - 20 % and 80 %
   * - ``slew_derate_from_library``
     - absent, so 1.0
     - 1.0, read

A header that lacks a threshold, ``time_unit``, ``capacitive_load_unit`` or
``voltage_unit`` is an error that names the attribute. The kit's header has
no ``resistance_unit``, only ``pulling_resistance_unit``, which Liberty
defines for pull-up and pull-down resistors alone. The reader records the
unit as absent, and a resistance given on the command line while that header
is the last one read is an error naming ``resistance_unit``. We never take
another attribute in its place.

A Liberty transition is the time between the slew thresholds, derated by
``slew_derate_from_library``, so the full 0 to 100 % ramp is tt = slew x
derate / (upper - lower). Rise and fall use their own thresholds. A slew that
passes from one library to another goes through the full ramp of its own
library. For example, a 60 ps 20/80 slew of the kit's cells is a 100 ps ramp,
which the macros' headers call an 80 ps slew.

The study takes its alphas from the header of
``sky130_sram_1kbyte_1rw1r_32x256_8`` at TT: the lower slew point, the
delay point and the upper slew point, which are 0.1, 0.5 and 0.9. One alpha
serves both edges, so the study refuses a header whose rise and fall points
differ.

After ``read_liberty_header`` the command line is in the header's units.
``report_delays -input ramp -transition T -edge rise`` takes T as a Liberty
transition in ``time_unit`` between that edge's slew thresholds, and the
table prints the full ramp it used and every time in ``time_unit``.
``-driver_resistance`` is in ``resistance_unit``. A driver resistance R is
refused (error 1032) where R times the net's total capacitance, plus its
largest Elmore delay, passes 1e75 s. Every moment of order k is bounded by
that time to the power k, and Padé multiplies two moments, so 1e75 keeps
each product near 1e300, below the largest double. The moment pass checks
the same bound itself (error 1404). With no header read,
``-transition`` is the full ramp in seconds. The csv output is in SI units
either way.

Delay models
------------

Every model is kept in one form: positive pole terms p and residues k, so the
impulse response is the sum of k e^(-p t) and the unit step response is
y(t) = 1 - sum (k/p) e^(-p t). The step delay at alpha is the time at which y
first reaches alpha. Alpha is the completed fraction of the transition, so the
same figures serve a rising and a falling node.

.. list-table::
   :header-rows: 1

   * - Metric
     - Model
     - Delays
   * - ``elmore_td``
     - T_D = -m1, the figure quoted to integrators today
     - T_D itself, at alpha 0.5 only
   * - ``elmore``
     - one pole at 1/T_D
     - root, T_D ln(1/(1 - alpha))
   * - ``pade``
     - 1 + d1 s + d2 s^2 from the 2x2 moment system (equations 13 to 15 of
       the paper), numerator b0 = m0, b1 = m1 + d1 m0
     - root, or the flag ``unstable`` or ``oscillatory``
   * - ``two_pole``
     - p1 = -m2/m3, p2 from the ratio steps, k1 and k2 matched to m0 and m1
       (the paper's section 4)
     - t1, tNR and root

The paper is "An Explicit RC-Circuit Delay Approximation Based on the First
Three Moments of the Impulse Response". Its printed text garbles the second
moment-matching equation and the numerator of p2 in section 4, so we work
from the derivation: p2 = p1 \|(m0/m1 - m1/m2) / (m1/m2 - m2/m3)\|,
k1 = p1^2 (m0 + m1 p2) / (p1 - p2) and k2 = -p2^2 (m0 + m1 p1) / (p1 - p2).
``tests/models.test`` checks that these residues give back m0 and -m1 on
every node of every case.

Equal moment ratios
~~~~~~~~~~~~~~~~~~~

For a single RC the three ratios m0/m1, m1/m2 and m2/m3 are equal, the 2x2
determinant is zero up to rounding, and p2 is 0/0. Both two-pole models
therefore compare successive ratios first. When both steps are within a
relative 1e-9 the node gets one pole: the Pade at -m0/m1 and the two-pole at
p1 with k2 = 0. The Pade's stability flag then comes from two places, the
ratio steps (stable exactly when they have the same sign, equation 16) and
the sign of d2, and a disagreement is an error, because for RC moments the
two are the same statement. When only one step is within the tolerance the
sequence is not strictly monotonic and d2 is either unbounded or zero to
working precision, so the Pade is flagged unstable without comparing d2. The
two-pole still has a finite p2 there. A first step of exactly 0 gives p2 = 0,
whose term k2/p2 vanishes, and the node keeps the one pole at p1.

p1 is always -m2/m3. On some nodes the formula gives p2 < p1, usually with a
small negative k2 on far trunk nodes. Such nodes are counted and the poles
are never exchanged, because an exchange moves the negative residue onto the
pole that the explicit formula divides by.

Step delays
~~~~~~~~~~~

The root comes from Newton steps inside a bracket, with bisection where a
Newton step would leave it, to 1e-12 relative and at most 100 iterations. The
bracket starts at 1/p of the slowest pole and doubles at most 200 times. With
at most two real poles the step response has at most one turning point, so it
crosses any alpha between 0 and 1 exactly once and the bracket holds that
crossing.

The explicit delay of the stable two-pole is t1 = ln(k1 / ((1 - alpha) p1)) /
p1 (the paper's equation 34) followed by one Newton-Raphson step on the model
(equation 35). Where the logarithm's argument is not positive or t1 comes out
negative, t1 is clamped to 0 and counted. These are near nodes at small alpha,
where the second pole carries much of the early response. Where the slope at
t1 is not positive the Newton step is undefined, tNR stays at t1, and the node
is counted. On our cases that never happens with clean code.

On a random tree of 10,000 nodes, ``make bench`` (at commit 08e3630) took
0.093 s for the moments of every node and 1.45 s for all three models and
their step delays at the three alphas, against 87.7 s for one ngspice step run
of the same tree.

The claim domain
~~~~~~~~~~~~~~~~

The paper's section 5.1 rests on the second exponential being practically
zero at the crossing, so we test its accuracy claim where that premise holds.
A node is inside the domain at alpha when \|k2/p2\| e^(-p2 t*) <= 0.01
(1 - alpha), with t* the model's iterated root. The domain is computed from
the model and its root only, so a fault in t1 or tNR cannot move a node out
of it.

Ramp delays
~~~~~~~~~~~

Under a saturated ramp of transition tt the node voltage is the paper's
equation 36, which is the step response averaged over the last tt seconds.
We write its terms with ``expm1`` (Kahan's form, since Tcl has none), so a
short ramp gives back the step figures to working precision. Every ramp
figure is a delay, the node's alpha crossing less the ramp's own crossing
alpha tt, as OpenSTA reports wire delays. The root is the same bracketed
Newton search as for the step, on equation 36, with the bracket starting at
tt plus 1/p of the slowest pole.

The delay itself is solved for, not taken as a difference of two times.
Within the ramp it is d = sum (k/p^2) (1 - e^(-p (alpha tt + d))), so on a
slow ramp it tends to the Elmore delay -m1 and keeps its digits. Taken as a
difference, every digit is lost once tt is many orders above the Elmore delay,
and ``-transition 1e300`` used to print 0 for every model. ``d1`` and ``dnr``
of the explicit delay are offsets from the crossing in the same way. A full
ramp longer than 2^1022 s is refused, because the bracket and the bisection
add times up to about 3 tt.

The explicit delay first picks the region by comparing y(tt) with alpha.

* Within the ramp, t1 solves a e^(p1 t') = t' (the paper's equation 37),
  with a = (k1/p1^2) e^(-p1 t0), t0 = alpha tt + B and t' = t0 - t1.
  Setting w = -p1 t' turns this into w e^w = -p1 a, so t1 = t0 +
  W0(-p1 a)/p1. The principal branch gives the later of the two crossings of
  the first-order curve, which is the rising one. W0 takes six Halley steps
  from the series about the branch point for arguments below -0.25, from the
  argument itself up to 0, and from Winitzki's approximation above 0.
  Positive arguments come from nodes with k1 < 0. Where p1 a > 1/e the
  equation has no real root, t1 is the ramp's own crossing, and the node is
  counted.
* After the ramp, t1 is the paper's equation 38. It is evaluated in
  logarithms, so e^(p1 tt) cannot overflow on a long ramp.

A t1 before the ramp's own crossing is clamped to it and counted, because no
RC node leads its input. tNR is one Newton step on equation 36 (equation
39), and a node whose slope at t1 is not positive gets no step and is
counted.

The claim domain under a ramp uses the second exponential's term of
equation 36 at the root t*. That term is \|k2/p2^2\| e^(-p2 t*) / tt within
the ramp and \|k2/p2^2\| e^(-p2 (t* - tt)) (1 - e^(-p2 tt)) / tt after it, and
the node is inside the domain where the term is at most 0.01 (1 - alpha). As
tt goes to 0 this is the step's domain.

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

Every deck is counted before anything runs or is looked up in the cache. The
count is the ``.tran`` stop time over the largest time step ngspice may take
(TMAX, or else the smaller of TSTEP and a fiftieth of the span), or the points
of a ``.dc`` sweep. A deck past 300,000 is refused with an error naming it,
and so is a deck with no analysis, a garbled one or a ``.control`` block. Our
largest deck counts 63,667 (a Thevenin deck of ``tests/gate_spice.test``). The
limit is a count, never seconds. It cannot see a deck whose window and steps
are both sized from a wrong delay, so the step and ramp decks also check that
no Elmore delay of the net exceeds its total resistance times its total
capacitance. With a mutant that divides where the Elmore delay multiplies,
``tests/truth.test`` was still inside one ngspice run after 600 s. With the
check it ends in under a second, every such deck refused.

The ramp deck ``rc_ramp.sp`` drives the same netlist with a PWL source
from 0 V at t = 0 to 1 V at tt, with every capacitor at 0 V through ``uic``.
Both corners of the PWL source are breakpoints, so t = tt is a time point.
ngspice prints a ``when=`` result to six digits only, which at tt = 8 times
the largest Elmore delay would cost a near node about 0.5 % of its delay. The
deck therefore measures each delay itself, with ``trig at=`` alpha tt and
``targ`` at the node's alpha crossing, and the reader checks every trig
time it finds in the log against alpha tt, so results are never paired with
the wrong transition. The largest time step is 1/2000 of the
largest Elmore delay, because the error sits in the measure's linear
interpolation just after the corner at tt and falls with the square of the
step. The window is tt plus 10 times the largest Elmore delay. Against the
closed forms of a single RC and of the two-node tree, the delays come out
within 7e-7 relative at every transition and alpha tested
(``tests/truth.test``).

Cases
-----

``scripts/make_cases.tcl`` writes thirteen nets into ``tests/cases`` from a
fixed seed. Wire resistance and capacitance per unit length come from the
kit's nominal technology LEF of ``sky130_fd_sc_hd``, and every sink is the A
pin of ``sky130_fd_sc_hd__buf_1``, whose input capacitance is measured by an
ngspice charge run at tt (``templates/gate_cap.sp``). The SPEF files mix the
unit sets of the standard, with several written in kOhm.

The script itself only builds and writes the nets. The kit files (model
corners, technology LEF and cell netlists) are read by ``kit.tcl`` from under
``PDK_ROOT``, which must be set. There is no default install path, so a
missing ``PDK_ROOT`` stops with ERROR 1701. The charge run is made by
``charge.tcl``, at tt and 1.8 V unless ``measure_gate_cap`` is given
``-corner`` or ``-supply``.

The charge run gives 1.640 fF for the A pin (1.641 fF rising, 1.640 fF
falling, ``tclsh scripts/make_cases.tcl``), where the kit's tt Liberty has
2.015 fF to 2.191 fF. The kit's cell netlist carries no layout parasitics,
which we take to be most of the gap. The section Kit tables compares every
input of the four kit cells with the kit's table in the same way.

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

Step delays on the cases
------------------------

``make study`` prints, for every metric and alpha, the worst and median
relative error against the ngspice step crossings, the same by node depth,
the explicit claim inside and outside its domain, and the model classes. The
figures below were printed by ``make study`` at commit 2e75b2d, over the 274
nodes of the thirteen cases behind an ideal step.

.. list-table:: Relative error against ngspice, %, worst / median
   :header-rows: 1

   * - Metric
     - alpha 0.1
     - alpha 0.5
     - alpha 0.9
   * - ``elmore_td``
     - 
     - 2117 / 40.6
     - 
   * - ``elmore``
     - 2773 / 46.5
     - 1437 / 7.9
     - 273 / 7.7
   * - ``pade`` (269 stable nodes)
     - 914 / 2.6
     - 446 / 0.083
     - 51.5 / 0.019
   * - ``two_pole`` root
     - 1423 / 3.4
     - 719 / 0.10
     - 101 / 0.18
   * - ``tnr``
     - 1344 / 3.3
     - 487 / 0.10
     - 87.6 / 0.18

The worst figures all sit on nodes one or two resistors from the ideal
source, for example ``dout0:1`` of ``unbalanced_1`` behind 13 ohm, which
crosses 50 % at 0.12 ps in ngspice. There the response has a fast part of
large amplitude that no moment of order three resolves. The by-depth tables
of ``make study`` put the large errors near the source: from depth 6 on, the
median error of the stable two-pole root is at most 0.11 % at alpha 0.5
except at depths 10 to 13, where the two lines' nodes are 0.8 % to 4.1 % off, and the
single pole's is 1.6 % to 12 %. Of the 274 nodes, 5 have an unstable Pade,
none an oscillatory one, 1 (the single RC) has one pole in both models, and
4 have p2 < p1.

These are ideal-step findings and gate nothing. Behind the macro's driver the
poles spread apart and the near nodes stop being near, which is what the
driven bench will measure.

The paper's claim recomputed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper says that tNR lies within a fraction of a percent of its own model's
root. ``benches/explicit.tcl`` measures \|tNR - root\| / root at commit 2e75b2d
on the same nodes:

.. list-table:: Worst \|tNR - root\| / root, %
   :header-rows: 1

   * - alpha
     - inside the domain
     - outside
     - t1 clamped
   * - 0.1
     - 0.029 (71 nodes)
     - 16.6 (203 nodes)
     - 85
   * - 0.5
     - 0.0059 (182 nodes)
     - 54.8 (92 nodes)
     - 47
   * - 0.9
     - 0.00046 (243 nodes)
     - 77.4 (31 nodes)
     - 27

Inside the domain the claim holds at every alpha, by a wide margin, so the
three ``explicit_step_aNN_pct`` rows gate at 1 %. Outside it the explicit
formula misses by up to 77 %. Every node that misses by more than 20 % at
alpha 0.9 has its t1 clamped to 0: the pole p1 = -m2/m3 carries a share
k1/p1 of under 1 - alpha of the response there, and a single Newton step
from t = 0 has to cover the whole delay.

Behind a driver resistance the poles spread apart, and the paper's second
figure set (its Fig. 4b) shows the formula doing better there. The bench also
measures the claim with every case behind 1.4 kohm, 3 kohm and 4.7 kohm, from
the models alone. The driver pin is then a measured node, and one whose own
capacitance is small jumps part of the way at t = 0. A node that starts past
alpha has a delay of 0 and no relative figure, and is counted.

.. list-table:: Worst \|tNR - root\| / root inside the domain behind Rd, %
   :header-rows: 1

   * - Rd
     - alpha 0.1
     - alpha 0.5
     - alpha 0.9
   * - 1.4 kohm
     - 0.94
     - 0.033
     - 4e-7
   * - 3 kohm
     - 4.5
     - 5e-7
     - 1e-8
   * - 4.7 kohm
     - 0.0059
     - 3e-9
     - 2e-14

At alpha 0.1 behind 3 kohm the claim misses inside the domain: the driver pin
of ``unbalanced_3`` is 4.5 % off (tNR 9.49 ps against a root of 9.94 ps).
The domain looks at the second exponential at the root, but t1 = 7.45 ps lies
well before it, where that exponential is twice as large and falling fast. Its
slope inflates the Newton step's denominator, and the step falls short. These
rows are printed with ``stretch = true``. The driven bench, where the driver
resistance is real, must judge the explicit formula at alpha 0.1 on its own
figures and not on the ideal-step rows.

Ramp delays on the cases
------------------------

``make study`` runs every case under ramps of 0.5, 2 and 8 times its largest
Elmore delay, which puts the 0.1 crossings of every node within the ramp and
most 0.9 crossings after it, so both regions of equation 36 are used. The
figures below were printed by ``make study`` at commit 46ab24b, over 822 node
ramps (274 nodes at three transitions).

.. list-table:: Ramp delay against ngspice, all three transitions, %, worst / median
   :header-rows: 1

   * - Metric
     - alpha 0.1
     - alpha 0.5
     - alpha 0.9
   * - ``elmore_td``
     - 
     - 186 / 12.1
     - 
   * - ``elmore``
     - 291 / 13.1
     - 167 / 2.8
     - 107 / 3.7
   * - ``pade`` (807 stable)
     - 20.5 / 0.057
     - 3.38 / 0.00099
     - 10.7 / 0.0093
   * - ``two_pole`` root
     - 89.6 / 0.23
     - 87.5 / 0.032
     - 98.1 / 0.068
   * - ``tnr``
     - 89.7 / 0.23
     - 87.6 / 0.032
     - 70.1 / 0.069

A ramp hides part of what a step shows. The worst errors are 10 to 45 times
smaller than under a step, and at 8 times the Elmore delay the median error
of the Pade and of both two-pole figures is at most 0.12 %. The Pade stays
the most accurate model at every alpha and transition. The stable two-pole's
worst figures sit on ``u1:A`` of ``unbalanced_1``, a receiver pin 9.5 ps from
the source on a net whose far end is at 123 ps. There p1 = -m2/m3 comes from
the far part of the tree, and the model puts the 50 % delay at 13.3 ps where
ngspice has 7.1 ps under the shortest ramp. The same node is the step
study's worst at alpha 0.9.

Under ramps ``benches/explicit.tcl`` gives, at the same commit:

.. list-table:: Worst \|tNR - root\| / root under ramps, as delays, %
   :header-rows: 1

   * - alpha
     - inside the domain
     - outside
     - t1 clamped
     - within the ramp
   * - 0.1
     - 0.126 (751)
     - 77.1 (71)
     - 0
     - 822
   * - 0.5
     - 0.0052 (767)
     - 4.97 (55)
     - 0
     - 635
   * - 0.9
     - 0.0118 (774)
     - 14.1 (48)
     - 20
     - 177

The claim holds inside the domain at every alpha, so the three
``explicit_ramp_aNN_pct`` rows gate at 1 %. No node met p1 a > 1/e, and
every node got its Newton step.

OpenSTA's two-pole form
~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA's ``dmp_ceff_two_pole`` delay calculator evaluates the paper's ramp
formula for the wire. In its source as read here (The-OpenROAD-Project/OpenSTA
at commit 03afb36, ``DmpCeffTwoPoleDelayCalc::loadDelay``), the response
within the ramp takes e^(-p1 t) in its second term, where equation 36 has
e^(-p2 t). After the ramp the slope of its Newton step has the second term
with the wrong sign. We measured both forms on our nodes against the
model's own ramp root, without copying the code: the root of the first line
of equation 36 with p1 in the second exponential, and one Newton step from
equation 38 with the slope's second term negated.

.. list-table:: p1 in the second exponential, nodes crossing within the ramp, %, worst / median
   :header-rows: 1

   * - tt / largest T_D
     - alpha 0.1
     - alpha 0.5
     - alpha 0.9
   * - 0.5
     - 93 / 11.2 (273)
     - 78.1 / 17.3 (87)
     - 39.8 / 31.3 (13)
   * - 2
     - 81.5 / 3.09 (273)
     - 36.5 / 0.37 (273)
     - 13.9 / 4.09 (48)
   * - 8
     - 45.5 / 0.53 (273)
     - 0.76 / 0.0069 (273)
     - 0.010 / 0.00055 (116)

.. list-table:: Slope sign turned over, nodes crossing after the ramp, %, worst / median, with the correct tNR beside it
   :header-rows: 1

   * - tt / largest T_D, alpha
     - turned over
     - correct tNR
   * - 0.5, 0.5 (181 nodes)
     - 189 / 0.0031
     - 2.59 / 0.00011
   * - 0.5, 0.9 (240 nodes)
     - 929 / 2e-12
     - 1.1 / 1e-13
   * - 2, 0.9 (220 nodes)
     - 188 / 6e-9
     - 1.22 / 2e-10
   * - 8, 0.9 (157 nodes)
     - 0.29 / 0.018
     - 0.045 / 0.00058

The p1 form costs more on a typical node. It leaves the delay a few percent
off at short and medium ramps, and tens of percent off near the source, where
the second pole carries a large part of the response. The wrong slope sign
costs little on most nodes but hundreds of percent on a few near the source. Both
errors vanish where the second exponential does, which is why a slow ramp at
alpha 0.5 hides them. These are findings about the formula that OpenSTA
evaluates as read in its source. The dcalc bench compares OpenSTA's own
output with ngspice on our nets (section OpenSTA on our nets). The ``ramp_p1_second`` fault puts the p1 form into our
response, and the hand-node test at alpha 0.1 under a 2 T_D ramp catches it
(the delay moves by about 1 %).

Driver cells
------------

The ``dout`` pin of both installed macros is driven by the output inverter of
the sense amplifier, and each wordline by the ``pinv_dec_0`` stage of the
wordline driver. ``cutter.tcl`` reads the macro's SPICE netlist from the kit,
finds the subcircuit and the two devices, and writes them as a subcircuit with
ports ``A Z VDD VSS`` into ``build/CORNER/CELL.sp``. The device lines keep
the kit's model names and every parameter as written; only their nodes are
renamed to the ports. A device on any node outside the four ports is an
error, as is a missing netlist, subcircuit or device, and each error names
the netlist and the missing name.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit netlist and subcircuit
     - Devices
     - A, Z, VDD, VSS
   * - ``sram1k_dout_drv``
     - ``sky130_sram_1kbyte_1rw1r_32x256_8``,
       ``sky130_fd_bd_sram__openram_sense_amp``
     - X1007 (PMOS W=1.26 L=0.15), X1008 (NMOS W=0.65 L=0.15)
     - ``dint_bar``, ``DOUT``, ``VDD``, ``GND``
   * - ``sram32_dout_drv``
     - ``sram_1rw1r_32_256_8_sky130``, ``sense_amp``
     - X1007, X1008, as above with ``mult=1``
     - ``dint_bar``, ``dout``, ``vdd``, ``gnd``
   * - ``sram1k_wl_drv``
     - ``sky130_sram_1kbyte_1rw1r_32x256_8``, ``pinv_dec_0``
     - ``Xpinv_pmos``, ``Xpinv_nmos`` (both W=7.0 L=0.15)
     - ``A``, ``Z``, ``vdd``, ``gnd``

The two ``dout`` drivers are identical device by device: the second netlist
only adds ``mult=1``, which is the default (``vemora::cutter::same_devices``
returns 1). Their tables, pin capacitance and leakage come out equal to the
last printed digit. Both cells are kept, because each belongs to its own
macro and takes the thresholds of that macro's Liberty header.

Characterisation
----------------

``characterize_cell -cell CELL -corner tt`` takes any of the seven cells. It
cuts a driver, or reads a kit cell whole (section Kit receivers), into
``build/tt/CELL.sp`` and runs every arc of the cell in ngspice with the kit's
tt models, 1.8 V and 25 C. Thresholds come from the Liberty header of the
driver's own macro at that corner, and the kit cells take the header of the
1 kbyte macro. Both macros have 50 % delay points and 10 % to 90 % slews, and
no ``slew_derate_from_library``. The deck ``templates/drv_load.sp`` drives
the arc's input with a straight ramp whose slew between the header's slew
thresholds is the table's input transition, so a 100 ps Liberty slew is a
125 ps full ramp. Any other input is held at the arc's side state. The input
rises and, half a window later, falls, and the output carries one lumped
capacitor.

Delays run from the input's crossing of its own threshold to the output's,
and slews between the output's two slew thresholds, each as a ``trig``/``targ``
difference. A plain ``when`` result prints only six digits, which at the
end of a 230 ns window rounds every rise delay to 1 ps. The reader checks
that each delay's trig time is where the input ramp crosses its threshold.
The arc's sense decides which output edge follows the rising input, so an
inverting arc measures its fall in the first half and ``buf_1`` its rise.

Each half window lasts the full ramp plus twelve times the slowest output
slew at that load. Two probe runs at the largest input slew give that slew
at 1 fF and at 1 pF, and loads between take it linearly (1.8 ns to 114 ns of
settling for the ``dout`` drivers, 1.3 ns to 20 ns for the wordline driver).
At the end of each half the output must be within 0.1 % of its rail, and the
supply current left above leakage, taken over the whole half, must stay below
0.1 % of a reference charge, otherwise the run fails. The reference is the
larger of the half's own supply charge and the load's charge (section
Settling of the stack nodes). The largest time step is 1/400 of the
half, and each input edge is written as 50 collinear PWL points, which are
all breakpoints. Before both (commit 793dde8), a 674 ps input into 1 fF
inside the 114 ns window of 1 pF gave a rise slew 2.8 % above a run with
2 ps steps, and signoff's grid point there was 2.5 % off. Now the
tables of that point and of 5 ps into 1 pF stay within 0.33 % of runs with
steps of 2 ps and 20 ps (``tests/characterize.test``, ``steps-1``).

.. list-table::
   :header-rows: 1

   * - Liberty figure
     - Measured as
   * - ``cell_rise``, ``cell_fall``
     - input threshold crossing to output threshold crossing, the output's
       edge naming the table
   * - ``rise_transition``, ``fall_transition``
     - 10 % to 90 % of the output, by the header's slew thresholds
   * - ``rise_power``, ``fall_power`` (the output pin, related to the arc's
       input, with the arc's ``when``)
     - charge from the supply over the half times 1.8 V, less the leakage of
       the state reached over the half, less C V^2 of the load on the rise.
       The side inputs are tied to the measured supply and ground, so the
       charge that a side input's gate takes is counted too. On the B arc of
       ``nand2_1`` this moves energy from the fall to the rise, and only the
       sum of the two edges is a dissipated energy.
   * - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - charge over swing of a 50 ps edge into the input with the output open
       and any other input at its non-controlling value
       (``templates/gate_cap.sp``)
   * - ``leakage_power`` with a ``when`` for every input state,
       ``cell_leakage_power``
     - supply current times 1.8 V in a DC sweep of the first input from 0 V
       to 1.8 V, one sweep for each state of the other inputs
       (``templates/drv_leak.sp``), and the mean over the states

The supply charge is not taken with ``meas integ``. With the decks of
commit 793dde8, a ``meas integ`` over the 114 ns half of a ``dout`` driver at
5 ps and 1 fF gave a rise plus fall energy of 3.78 fJ, where a 5 ns half gave
3.90 fJ, and the figure moved by 1 % to 3 % with the largest step. A
current-controlled source instead charges a capacitor of the load plus 1 fF,
so the simulator integrates the supply current with its own steps and
method. Doubling the half and taking steps ten times finer then moves the
sum by less than 0.5 % (``tests/characterize.test``, ``energy-1``).

Both decks set ``gmin`` to 1e-15 S. At the default 1e-12 S the conductance
across the junctions carried 3.3 pW, which is fifteen times the off leakage of
the ``dout`` driver with its input low (0.225 pW).

The fall energy of a driver is small and negative. While the input rises,
the PMOS gate pushes charge back into VDD through its overlap to the source,
and the rise half draws it again, so only the sum of the two is a dissipated
energy.

The grid starts with six input slews (5 ps to 1 ns) and eight loads (1 fF to
1 pF), both evenly spaced in log. Every grid cell's centre is then simulated,
and each of the four delay and slew tables must lie within 5 % or 2 ps of
the bilinear value there. Where a centre misses, the midpoints of the cell's
edges show which axis bends, and that axis gains the midpoint (both, when
neither edge misses). This repeats until every centre holds, with at most 16
points an axis. Each arc is refined on its own grid. An arc that still
misses takes its cell out of the library, named with the worst centre.

On the tt run (``make library`` at commit 59f2483) one round
was enough for every driver:

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid
     - Pin A rise / fall
     - Leakage A low / high
   * - ``sram1k_dout_drv``
     - 8 slews x 12 loads
     - 2.434 / 2.433 fF
     - 0.225 pW / 544.7 pW
   * - ``sram32_dout_drv``
     - 8 x 12
     - 2.434 / 2.433 fF
     - 0.225 pW / 544.7 pW
   * - ``sram1k_wl_drv``
     - 9 x 12
     - 18.48 / 18.48 fF
     - 0.881 pW / 1.240 nW

A hand estimate from the gate area alone, Cox W L with Cox = 8.33 fF/um^2
from the kit's ``toxe`` of 4.148 nm, gives 2.39 fF and 17.5 fF. The measured
pin capacitances are 2 % and 6 % above it, which leaves room for the overlap
capacitance and nothing like a factor of 2 (``tests/characterize.test``,
``capacitance-1``).

``characterize_cell`` prints each arc's grid, each pin's capacitance and the
least and largest leakage state on standard error.

Kit receivers
-------------

Four standard cells of the kit share the library with the drivers. They are
the receivers of the timed paths still to come (``todo:paths``), and with
them the file holds enough functions for ABC to map onto it (section OpenSTA
and Yosys). ``cutter.tcl`` reads each one whole from the kit's
``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``, with its internal
nodes and the kit's own ports (A, B, X or Y, VGND, VNB, VPB, VPWR), and
writes it to ``build/tt/CELL.sp``. A subcircuit that lacks one of these ports
or has one more is refused, naming the port (error 2219). In every deck the
bodies are tied to their rails, VPB with VPWR and VNB with VGND. The kit
cells run through the same decks, thresholds, grid and refinement as the
drivers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Arc
     - Sense
     - Side state (``when``)
     - Grid
   * - ``sky130_fd_sc_hd__buf_1``
     - ``A``
     - A to X
     - ``positive_unate``
     - none
     - 6 slews x 8 loads
   * - ``sky130_fd_sc_hd__inv_1``
     - ``!A``
     - A to Y
     - ``negative_unate``
     - none
     - 8 x 12
   * - ``sky130_fd_sc_hd__nand2_1``
     - ``!(A&B)``
     - A to Y
     - ``negative_unate``
     - B at 1 (``"B"``)
     - 8 x 11
   * - 
     - 
     - B to Y
     - ``negative_unate``
     - A at 1 (``"A"``)
     - 8 x 10
   * - ``sky130_fd_sc_hd__nor2_1``
     - ``!(A|B)``
     - A to Y
     - ``negative_unate``
     - B at 0 (``"!B"``)
     - 8 x 12
   * - 
     - 
     - B to Y
     - ``negative_unate``
     - A at 0 (``"!A"``)
     - 8 x 12

The grids are those of the committed sample ``doc/samples/vemora_tt.lib``.
Each arc is characterised on its own grid, and its timing and
``internal_power`` groups carry its ``when``. The side state is checked
against the Liberty function before anything runs. The output must take
different values with the arc's input at 0 and at 1, so a side state that
stops the output switching (B at 0 on an arc of ``nand2_1``, for example) is
refused with error 2216. The leakage deck checks the output against the
function in the same way.

Pin capacitance is measured by charge for every input, with the other input
at its non-controlling value. Leakage is measured in every input state, four
for the two-input cells, and each state is written with the ``when`` of the
whole input vector. A kit cell takes its area from the SIZE of its MACRO in
the kit's cell LEF. All four are 1.38 um by 2.72 um, 3.7536 um^2. The
drivers keep their gate area, since they have no layout of their own.

Leakage at tt, as ``make library`` wrote it at commit 8b7944c:

.. list-table::
   :header-rows: 1

   * - Cell
     - Leakage by input state
   * - ``sky130_fd_sc_hd__buf_1``
     - 2.791 pW with A low and with A high
   * - ``sky130_fd_sc_hd__inv_1``
     - ``!A`` 225.0 fW, ``A`` 2.728 pW
   * - ``sky130_fd_sc_hd__nand2_1``
     - ``!A&!B`` 62.08 fW, ``A&!B`` 216.9 fW, ``!A&B`` 225.0 fW,
       ``A&B`` 5.456 pW
   * - ``sky130_fd_sc_hd__nor2_1``
     - ``!A&!B`` 450.0 fW, ``A&!B`` 178.9 fW, ``!A&B`` 2.728 pW,
       ``A&B`` 2.726 pW

Settling of the stack nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two arcs leave a node between two series transistors floating. In
``nand2_1`` the node between the NMOS (``a_113_47#``) floats when B falls
with A at 1, and in ``nor2_1`` the node between the PMOS (``a_109_297#``)
floats when A rises with B at 0. The node settles through a device in
subthreshold, so the supply current decays as 1/t. On the B arc of
``nand2_1`` into 1 fF it was 1.08 nA 10 ns after the edge, 99 pA at 100 ns
and 24 pA at 399 ns, with current times time near 1e-17 C throughout, and it
reaches leakage only after hundreds of microseconds. The settling check could
therefore never pass on the 400 ns probe window.

The probe run now doubles its window until the half settles, at most 12 times
from 400 ns, and every run of that arc lasts at least the window it reached.
That is 204.8 us for the B arc of ``nand2_1`` and 409.6 us for the A arc of
``nor2_1``, both at 1 fF. The runs stay cheap, about 0.3 s each, because the
largest time step is a four-hundredth of the half and the input ramp's points
are breakpoints. Delays with a 400 us half agree with a 400 ns half within
0.05 % at 1 fF and at 1 pF, and slews within 0.2 %. ``tests/characterize.test``
holds the doubling on the B arc of ``nand2_1`` (``settle-probe``) and shows
the same probe failing with no doubling allowed (``settle-probe-limit``).

Note that our tables hold the settled state. The rise delay of ``nor2_1``
after a 1 us half is 1.1 % shorter than after 1 ms, because the stack node
has not reached its DC level by then.

The settling check weighs the current left against the larger of the half's
own supply charge and the load's, C_load times the supply. On a falling
output the supply gives only short-circuit and internal charge (0.1 fC for
``nor2_1`` at 5 ps into 19.3 fF), and a thousandth of that is below what the
run resolves.

The pin capacitance run doubles its 2 ns window in the same way, at most 17
times, when an edge has not settled. The deck of the default window is
unchanged, so the runs made before still hold (``tests/charge.test``,
``window-1`` to ``window-5`` and ``gate-3``).

Liberty
-------

``write_liberty -corner tt FILE`` writes every cell characterised at the
corner into one library, ``vemora``, the drivers first and then the kit
cells. ``make library`` runs ``scripts/library.tcl``, which cuts the drivers,
reads the four kit cells, characterises all seven and writes
``build/lib/tt/vemora.lib``. From an empty cache it took 4 min 37 s on two
cores in CI at commit 8b7944c (``taskset -c 0,1 bash .ci/run`` on a fresh
clone). CI writes the library afresh before the unit tests and signoff, and
``doc/samples/vemora_tt.lib`` is a committed copy that signoff's ``rebuilt``
check holds equal to the fresh one within 1 %.

The header carries the macro's units (ns, pF, kohm, V, mA, mW) and its eight
thresholds, the corner as ``operating_conditions``, and ``voltage_map`` for
the drivers' VDD and VSS and the kit cells' VPWR, VPB, VGND and VNB. The
tables of one arc share a template with the arc's own refined indices, and
arcs with equal indices share one template. Energies are written in pF times
V squared (pJ), the Liberty convention for ``internal_power`` tables. Every
input has ``max_transition`` of the largest slew of its arcs, and the output
``max_capacitance`` of the largest load, 1 pF.

.. list-table::
   :header-rows: 1

   * - Group
     - Drivers
     - Kit cells
   * - ``pg_pin``
     - VDD (``primary_power``), VSS (``primary_ground``)
     - VPWR (``primary_power``), VGND (``primary_ground``), VPB (``nwell``),
       VNB (``pwell``)
   * - input pins
     - A
     - A, and B on ``nand2_1`` and ``nor2_1``
   * - output pin
     - Z, ``function : "!A"``
     - X or Y, with the function of the table in section Kit receivers
   * - ``timing``
     - one ``negative_unate`` arc from A
     - one arc for each input, with its sense and ``when``
   * - ``internal_power``
     - one group from A
     - one group for each arc, with its ``when``
   * - ``leakage_power``
     - ``!A`` and ``A``
     - every input state
   * - ``area``
     - the devices' gate area (0.2865 um^2 for a ``dout`` driver)
     - SIZE from the kit's cell LEF
   * - ``dont_use``
     - ``true``
     - not written

The drivers are written ``dont_use : true``. They model the macros' own
output stages, and synthesis must never place one. Their gate area is also
far below any layout area (0.2865 um^2 for a ``dout`` driver against
3.7536 um^2 for ``inv_1``), and before the attribute was written ABC mapped
every inverter of a test design onto ``sram1k_dout_drv``.

The writer refuses a table whose shape does not match its indices, an index
that does not increase, and any value that is not a finite number. It also
refuses a ``when`` that holds anything but pin names, ``! & | ^`` and
parentheses, a ``pg_pin`` of another type than the four above, and a cell
with no primary power or ground pin (error 2122). All cells of a library
must come with the same units and thresholds. A cell whose run failed, or
with an arc whose tables missed the refinement rule, is left out and named on
standard error.

Kit tables
----------

The kit ships Liberty tables of the four receivers, so signoff's
``reference`` check compares ours with them. The drivers have no shipped
table, and the check notes them as not compared.

Two sets of thresholds meet in that comparison. Our tables use the 1 kbyte
macro's 10 % to 90 % slews, and the kit's ``sky130_fd_sc_hd__tt_025C_1v80``
uses 20 % to 80 %. What signoff does with them can be read from its rows in
``build/signoff/vemora/models/reference.tt.csv``:

* it compares at our own grid points, and ``own_ps`` is our table's entry;
* it looks up the kit's table at our input slew times 0.75, the ratio of a
  straight ramp, so our 14.4 ps slew is read at the kit's 10.8 ps index;
* it compares our 10 % to 90 % output slews with the kit's 20 % to 80 %
  slews as they stand, with no conversion.

In CI at commit 8b7944c, ``signoff run signoff/vemora.toml`` gave
``kit_median_error_tt_plain_pct`` = 10.281, against a limit of 25 for plain netlists ("the median of 1360
entries; sky130_fd_sc_hd__inv_1 is furthest, at 12.1%").

The raw slew comparison flatters our slews. The kit's cells are slower than
the plain netlist we simulate, and the kit's shorter 20 % to 80 % span hides
part of that. ``tclsh scripts/kit_reference.tcl`` reproduces signoff's median
from the same csv and also puts the kit's output slews on 10 % to 90 % with
the ratios measured on ``buf_1`` (next section). Medians and worst errors, in
percent, at commit 8b7944c:

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows
     - Delay
     - Slew as signoff takes it
     - Slew, kit converted
     - All rows, kit converted
   * - ``buf_1``
     - 100
     - 10.3 / 30.5
     - 8.6 / 26.1
     - 28.5 / 47.6
     - 17.9 / 47.6
   * - ``inv_1``
     - 280
     - 15.0 / 78.9
     - 8.7 / 42.2
     - 25.9 / 48.7
     - 20.3 / 78.9
   * - ``nand2_1``
     - 476
     - 7.5 / 42.6
     - 13.2 / 32.0
     - 21.8 / 36.6
     - 14.5 / 42.6
   * - ``nor2_1``
     - 504
     - 9.3 / 62.0
     - 9.7 / 35.7
     - 24.9 / 46.3
     - 15.4 / 62.0
   * - all
     - 1360
     - 9.4 / 78.9
     - 11.4 / 42.2
     - 24.1 / 48.7
     - 16.3 / 78.9

With the measured conversion the median over all rows is 16.3 %, still
within 25 %. Signoff can compare the two sets and does, and its check passes
whichever way the slews are taken, so no ``tool:`` row stands in for it.

The slew ratio
~~~~~~~~~~~~~~

``tclsh scripts/slew_ratio.tcl`` runs ``buf_1`` once at a mid-grid point,
120 ps input into 19.3 fF, and measures each output edge between both pairs
of thresholds (at commit 8b7944c):

.. list-table::
   :header-rows: 1

   * - Output
     - 10 % to 90 %
     - 20 % to 80 %
     - Ratio
   * - rise
     - 384.59 ps
     - 261.64 ps
     - 1.470
   * - fall
     - 158.66 ps
     - 110.04 ps
     - 1.442
   * - straight ramp
     - 
     - 
     - 1.333

The output edges have longer tails than a ramp, so their ratio lies above
1.333. It stays below the 1.59 of an RC tail given in finding 16 of the
second design review (Design review findings, section Second design review).

Pin capacitance of the kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Our charge runs against the capacitance of the kit's tt table
(``tclsh scripts/pin_caps.tcl`` at commit 8b7944c):

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Ours, mean (rise, fall)
     - Kit
     - Kit / ours
   * - ``buf_1``
     - A
     - 1.640 fF (1.641, 1.640)
     - 2.103 fF
     - 1.282
   * - ``inv_1``
     - A
     - 2.057 fF (2.057, 2.056)
     - 2.302 fF
     - 1.119
   * - ``nand2_1``
     - A
     - 2.057 fF (2.058, 2.056)
     - 2.315 fF
     - 1.126
   * - ``nand2_1``
     - B
     - 1.958 fF (1.982, 1.935)
     - 2.324 fF
     - 1.187
   * - ``nor2_1``
     - A
     - 2.023 fF (2.022, 2.023)
     - 2.373 fF
     - 1.173
   * - ``nor2_1``
     - B
     - 2.057 fF (2.056, 2.057)
     - 2.353 fF
     - 1.144

The kit's figures come from extracted layout. The wiring of the gate poly and
li1 to the pin, and the pin's own routing, add capacitance that the plain
netlist does not have. Ours come from the plain netlist, which is also what
signoff simulates. For ``inv_1`` the gate area alone accounts for our figure:
Cox W L with Cox = 8.33 fF/um^2 over (0.65 + 1.0) x 0.15 um^2 gives 2.06 fF,
against 2.057 fF measured.

OpenSTA and Yosys
-----------------

``tests/library.test`` reads the written library with ``sta`` and fails on
any line with ``Warning`` or ``Error``, and reads it with Yosys
``read_liberty -lib``. It then maps two designs and checks that every cell
of the mapped netlist comes from the library and that Yosys ``eval`` gives
the design's function on every input vector.

``library-2`` maps ``y1 = !a`` and ``y2 = a`` with Yosys ``extract``, which
replaces every gate of the synthesised netlist by a library cell of the same
function, using the modules that ``read_liberty`` builds from the functions,
and must put two cells in series on ``y2``. ``library-3`` runs ``abc -liberty build/lib/tt/vemora.lib`` on
``tests/cases/yosys/gates.v``. That design holds an inverter chain of three
stages, kept as modules until ABC has mapped them because ``synth`` would
fold them into one, a buffer, a NAND and a NOR. It maps onto 3 ``inv_1``,
1 ``nand2_1`` and 1 ``nor2_1``, the buffer becomes a plain wire in
``synth``, and the function holds on all 16 input vectors.

The first library held only the three drivers, which share one function, and
ABC refused it ("Library with only 1 cell classes cannot be used"), because
its Liberty reader wants at least three cell classes. With the kit cells the
file holds four functions, and that refusal is gone.

The ``library-3-without-CELL`` tests map the same design onto copies of the
library with one receiver deleted in turn. Without ``nand2_1`` or ``nor2_1``
the mapping still holds, as ABC builds the missing gate from the other and
inverters. Without ``buf_1`` or ``inv_1`` ABC fails ("ABC failed with status
B"). Its default mapper needs a buffer and an inverter cell that synthesis
may use, and with the drivers ``dont_use``, ``inv_1`` is the only inverter.
These two cases are listed misses in ``tests/misses``
(``library-3-without-buf_1``, ``library-3-without-inv_1``). They contradict
finding 14 of the second design review (Design review findings, section
Second design review), which expected any one receiver to be left out with
the file still mappable. Only ``nand2_1`` or ``nor2_1`` can be left out. A
corner whose ``buf_1`` or ``inv_1`` is missing would stop ABC mapping onto
that corner's file.

The macro's dout transition
---------------------------

The macro Liberty gives the ``dout`` pins a transition of 2, 5 and 16 ps at
1.72, 6.89 and 27.56 fF, the same for every clock slew and for both edges. The
cut driver into the same lumped loads, with input slews of 5 ps and 40 ps
(``tclsh scripts/macro_transition.tcl`` at commit 59f2483):

.. list-table::
   :header-rows: 1

   * - Load
     - Macro rise and fall
     - Cut driver rise (5 ps, 40 ps in)
     - Cut driver fall (5 ps, 40 ps in)
   * - 1.72 fF
     - 2 ps
     - 23.7, 27.8 ps
     - 14.3, 18.1 ps
   * - 6.89 fF
     - 5 ps
     - 72.8, 73.4 ps
     - 45.6, 46.5 ps
   * - 27.56 fF
     - 16 ps
     - 269.1, 269.2 ps
     - 170.2, 170.4 ps

The figures are those of ``sram1k_dout_drv`` against the 1 kbyte macro.
``sram32_dout_drv`` against ``sram_1rw1r_32_256_8_sky130`` gives the same
numbers in every column.

Our slews are 7 to 17 times the macro's. The driver is a 1.26/0.65 um
inverter, and at 27.6 fF its output cannot move in 16 ps, so the macro's
figures cannot describe the transistors in its own netlist. An integrator who
takes the macro's ``dout`` transition into a wire delay starts from an edge
that is an order of magnitude too fast. This is the reason the later parts
drive the nets with the cut driver and its own Liberty.

Driven nets
-----------

Behind its own driver a net never sees a step or a clean ramp, so the wire
metrics are judged on the waveform that the driver puts on the root. Both cut
``dout`` drivers drive every case net at tt, and each metric carries the
root's measured waveform to the other nodes. Each sink is its receiver's pin
capacitance, a linear capacitor from ``NAME.load.sp``, and the figures below
hold for such loads. A receiver's input capacitance rises near its own
switching point, so with the kit's ``buf_1`` transistors at the sinks the far
sinks of the slower nets cross later than the recommended metric gives on the
output rise, and it fails its bound there.

The driver's input
~~~~~~~~~~~~~~~~~~

``templates/sense_amp.sp`` runs the whole sense amplifier of the 1 kbyte
macro (``sky130_fd_bd_sram__openram_sense_amp``) at tt, with BL at 1.8 V, BR
100 mV lower and ``en`` rising, and measures the fall of the latch node
``dint_bar`` between the header's slew points. ``dint_bar`` is the gate of
the output inverter, so this is the edge the driver sees inside the macro.
It falls with a 10 % to 90 % slew of 88.1 ps, and the same deck with half the
time step gives 87.7 ps (``tests/senseamp.test``). The driven runs put a
straight edge of that slew, a full ramp of 110.1 ps, on the driver input,
rising for the output fall and falling for the output rise.

The latch resolves the right way only under a fast ``en``. With the 100 mV
split it flips the wrong way once the ``en`` edge takes 12 ps or more,
because the output inverter's gate loads ``dint_bar`` and nothing of the
same size loads ``dint``. The deck therefore uses a 5 ps ``en`` edge. The
slew grows with the ``en`` edge, as the latch hangs near its balance point
(76.1 ps at 2 ps, 88.1 ps at 5 ps, 132.7 ps at 10 ps, from
``vemora::senseamp::input_slew tt -en_transition T`` at commit 1a565c2). A
150 mV split resolves with a 100 ps ``en`` edge too and gives 127.1 ps there.
The run fails if the latch ends the wrong way round, misses its rails, or if
``dint`` ever drops below ``dint_bar`` on the way.

The driven run
~~~~~~~~~~~~~~

``templates/drv_net.sp`` puts the cut driver in front of ``NAME.rc.sp`` with
the pin loads of ``NAME.load.sp``. It records the root's crossings at every
0.25 % of the swing from 0.25 % to 99.5 %, which includes every 1 %, and
every other node's 10, 50 and 90 % crossings. All are trig-targ differences
from the input's threshold crossing, whose time the reader checks, and the
levels come from the header of the cell's own macro. One deck runs per cell,
net and output edge, 52 in all. Its largest time step is 1/500 of the output
slew into the net's total capacitance, taken from a lumped-load run of the
same driver, and its window adds 30 times the net's largest Elmore delay to
the driver's settling time at that load.

Behind this driver the root is slow against the wire. Its 10 % to 90 % slew
runs from 120 ps (``line_met1``) to 5.1 ns (``balanced_3``) over the cases,
while the largest wire delay is 238 ps (a sink of ``unbalanced_2`` at 90 %),
in the bench run quoted below.

The rebuilt input
~~~~~~~~~~~~~~~~~

The root crossings make a piecewise-linear input. Below the first level the
first segment runs on down to zero, and past 99.5 % the input goes on as the
exponential through the last two levels. A pole term k / (s + p) moves
exactly across a straight segment of start value u0, slope s and length h:

    x -> x e^(-ph) + k (u0 h phi(ph) + s h^2 psi(ph))

with phi(x) = (1 - e^(-x)) / x and psi(x) = (x - 1 + e^(-x)) / x^2, both by
series below 1e-3. The tail adds the response to one exponential in the same
way. A model's response is the sum of its pole terms and its direct share of
the input, which is the sum of ramp responses and one exponential term in
closed form, evaluated segment by segment. Its root at any alpha lies between
the first breakpoint past alpha and the one before, where bracketed Newton
finds it. ``tests/waveform.test`` holds a single pole under a two-segment
input and under the tail against the closed form at a point in each
segment, and a two-pole model with a negative residue against a numerical
convolution.

We first recorded the root every 1 %, as planned, and the control runs below
failed. A chord of a concave tail lies below it, and a node whose wire delay
is w sees the input a little late just before each breakpoint, by about
w times the segment over twice the tail's time constant. With levels every
1 % the control failed on 16 of the 26 nets and edges, by up to 1.57 ps at a
90 % crossing (``tclsh scripts/control_levels.tcl 100`` at commit 318c348,
in the table below). Levels every 0.25 % cut the chord error by 16, and every control
passes.

The control run
~~~~~~~~~~~~~~~

``templates/rc_wave.sp`` drives the exact ``NAME.rc.sp`` and ``NAME.load.sp``
from an ideal source with the rebuilt input, a PWL source and an EXP source
for the tail in series. Every node's 10, 50 and 90 % crossing must come
within 0.5 % of its wire delay or 0.2 ps of the driven run's. A net that
misses is an error naming the net and its worst points, never a metric miss.

.. list-table::
   :header-rows: 1

   * - Root levels
     - Control runs
     - Worst crossing
   * - every 1 %
     - 16 of 26 nets and edges fail, 506 crossings in all
     - 1.57 ps against a limit of 0.28 ps, 5.6 times it (``balanced_3``,
       output rise, ``dout0_2`` at 90 %)
   * - every 0.25 %
     - 26 of 26 pass behind each driver
     - 0.84 of its limit (``unbalanced_2``, output fall)

Wire metrics on the driven nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The metrics take the tree from the root with no driver resistance. The wire
delay of a node at alpha is its alpha crossing less the root's, on both
sides. A node whose driven wire delay is 40 ps or more is judged in percent
against 5 %, and the others in ps against 2 ps. Four metrics are judged:
Elmore's single pole, the two-pole Pade, the stable two-pole, and Pade with
the stable two-pole on the nodes that Pade flags. The recommended metric is
the one whose worst error, as a share of its bound, is least over every
node, alpha, edge and both drivers, among the metrics that give a delay at
every node. A tie goes to the simpler metric.

Worst errors over both output edges and both drivers, 274 nodes of 13 cases
(``tclsh benches/driven.tcl`` at commit 5b9be39, which prints each edge
apart as well):

.. list-table::
   :header-rows: 1

   * - Metric
     - 10 %
     - 50 %
     - 90 %
   * - Elmore
     - 37.6 %, 3.26 ps
     - 2.16 %, 0.53 ps
     - 13.4 %, 3.74 ps
   * - Pade, stable nodes
     - 0.59 %, 0.13 ps
     - 0.013 %, 0.002 ps
     - 0.13 %, 0.11 ps
   * - stable two-pole
     - 0.92 %, 3.82 ps
     - 0.094 %, 0.31 ps
     - 0.56 %, 2.39 ps
   * - Pade, two-pole where flagged
     - 0.59 %, 0.13 ps
     - 0.013 %, 0.003 ps
     - 0.13 %, 0.11 ps

Pade flags five nodes unstable (``dout0:13`` of ``line_met1``, ``dout0:12`` of
``line_met3``, ``dout0:4`` of ``stiff_1`` and ``stiff_2`` and ``dout0:3`` of
``unbalanced_3``), each with moment ratios that are nearly equal, and
leaves them without a delay. The stable two-pole is within 0.17 ps there, so
the fallback metric takes Pade's accuracy where it holds and still answers
everywhere. It is the recommended metric, with a worst error of 0.12 of its
bound, and its figures are the gating ``driven_aNN_pct`` and
``driven_aNN_ps`` rows. The stable two-pole alone misses the 2 ps bound at
10 % and 90 %. On the sinks of ``unbalanced_1`` the driven wire delay at
10 % is 8.57 ps, Pade gives 8.57 ps and the two-pole 12.37 ps, because its
slow pole p1 = -m2/m3 carries a negative residue there and the root's early
curvature weighs the unmatched m2.

Each driven deck takes its largest step from the driver's output slew into
the net's total capacitance, from a lumped-load run. That run takes a
Liberty slew, and up to commit 3cbd086 it was handed the full 110.1 ps ramp
as one, so it ran a 137.6 ps ramp. It now gets the 88.08 ps slew of the same
edge. The finer step moves the driven figures in the third digit at most
(``tclsh benches/driven.tcl`` at commit b6a8c33): the recommended metric's
worst errors are 0.59 %, 0.013 % and 0.13 % at 10 %, 50 % and 90 % as
before, and its 90 % ps figure goes from 0.111 ps to 0.116 ps.

The saturated-ramp finding
~~~~~~~~~~~~~~~~~~~~~~~~~~

An STA engine hands a wire metric a saturated ramp with the root's 10 % to
90 % slew, not the root's waveform. The same metrics under that ramp, the
two-pole with its t1, tNR and root, are the ``sta_ramp_aNN`` rows. For the
recommended metric the worst errors are 18.7 % and 2.18 ps at 10 %, 3.66 %
and 0.59 ps at 50 %, and 21.0 % and 4.13 ps at 90 % (the same run). The
two-pole's t1 and tNR agree with its root to the digits printed. The error
belongs to the input. The ramp starts late and straight where the root rises
slowly from the rail, and ends where the root still has an exponential tail,
so the wire delay at 10 % and 90 % moves by a fifth, while at 50 % the ramp
and the root cross together. An integrator who feeds this metric a saturated
ramp of the root's slew gets errors of that size whatever the metric.

The gate model
~~~~~~~~~~~~~~

An integrator's STA also models the driver, as a ramp behind a resistance,
and adds the wire metric behind it. The delay it reports at a sink is what
the integrator adds to the macro's clock-to-out, so we judge that sum against
the driven runs, at the driver pin and at every other node.

The model is a saturated ramp that starts t0 after the driver input's
threshold crossing and lasts tt, behind a resistance Rd. It is fitted at every
point of the driver's Liberty grid, from the lumped-load runs that make the
tables. ``templates/drv_load.sp`` records each output edge's 10, 50 and 90 %
crossings of the swing, counted from the input's threshold crossing. For a
ramp behind tau = Rd C the ratio (t90 - t50)/(t50 - t10) depends on tt/tau
alone. It stays at 2.738 up to tt/tau = 0.2146, because the 10 % crossing
comes after the ramp's end there and the three crossings only shift
together. From there it falls one-to-one to 0.950 at 7.2 and rises back
towards 1 beyond. The fit bisects on the falling branch from 0.2146 to 7.2
only, so a step-like edge takes tt = 0.2146 tau with t0 moved to match.
Then tau follows from t90 - t10, t0 from t50, and Rd is tau over the load. A
ratio outside 0.950 to 2.738 takes the least-squares t0 and tau on the
branch, with tt/tau found by golden section, and the largest misfit of the
three crossings is its residual. On the ``dout`` drivers at tt, 38 of the 96 grid points of
the fall table and 27 of the rise table take this closest fit, with residuals
up to 20.0 ps and 11.9 ps. All of them are inputs of 41.6 ps or slower into
51.8 fF or less, where the output follows the inverter's own S-shaped
transfer. No net of the cases looks up a cell that holds one.

t0, tt and Rd are interpolated bilinearly over input transition and load. A
point outside the grid is an error, never an extrapolation. The net enters as
the pi model of its driving-point admittance (O'Brien and Savarino). With
y1 = sum C, y2 = sum C m1 and y3 = sum C m2 over the net's nodes, from the
moments at zero driver resistance,

    C2 = y2^2 / y3,  R = -y3^2 / y2^3,  C1 = y1 - C2

and a net with no resistance has C1 equal to its total. Ceff is the lumped
load whose driver-pin 50 % crossing, behind the Thevenin looked up at that
load, equals the crossing of the same Thevenin into the pi. We find it by a
secant with the Illinois step between the pi's C1, raised to the grid's
smallest load, and the total. It stops once the bracket is narrower than
1e-4 of the total, and an unbracketed or unclosed search after 60 steps is
an error naming the net. Over the 52 nets and edges Ceff runs from 0.862 of
the total (``unbalanced_2``, output fall) to 0.995, with a median of 0.978
(the bench run below).

The driver-plus-net delay of a node is then

    t0 + alpha tt + ramp delay of the tree behind Rd

with the ramp delay taken by the recommended metric from the ramp's own alpha
crossing. ``vemora::gate::delay`` is this one function for the fit, the
composition and the checks, and ``report_delays -driver CELL`` prints it per
node.

Worst and median error against the driven runs, over both ``dout`` drivers,
the driver pin (26 rows an alpha) and the other 274 nodes (548 rows), in
percent of the driven delay (``tclsh benches/driven.tcl`` at commit
b6a8c33):

.. list-table::
   :header-rows: 1

   * - Alpha
     - Output
     - Driver pin
     - Other nodes
   * - 10 %
     - fall
     - 31.0 %, median 5.6 %
     - 25.8 %, median 4.4 %
   * - 10 %
     - rise
     - 25.0 %, median 3.8 %
     - 24.7 %, median 2.9 %
   * - 50 %
     - fall
     - 1.51 %, median 0.56 %
     - 1.45 %, median 0.49 %
   * - 50 %
     - rise
     - 1.22 %, median 0.15 %
     - 1.24 %, median 0.12 %
   * - 90 %
     - fall
     - 4.86 %, median 1.16 %
     - 4.84 %, median 1.13 %
   * - 90 %
     - rise
     - 2.08 %, median 0.51 %
     - 2.08 %, median 0.50 %
   * - 10 % to 90 % transition
     - fall
     - 3.61 %, median 0.91 %
     - 3.56 %, median 1.04 %
   * - 10 % to 90 % transition
     - rise
     - 1.14 %, median 0.28 %
     - 1.14 %, median 0.33 %

Only ``line_met1`` at 10 % on the output fall has delays below 40 ps. They
are within 1.02 ps. The gate model is late at 10 % on every net that
shields part of its capacitance, most of all on ``balanced_3`` (the driver
pin crosses at 194.3 ps, the model at 254.5 ps) and on ``unbalanced_2``. In
saturation the transistor is close to a current source, so its current first
charges the near capacitance and the pin leaves the rail sooner than behind
a fixed 2.1 kohm. The fit holds a lumped load's three crossings exactly and
Ceff holds the 50 % crossing, so the difference shows at 10 % and, less, at
90 %.

The gate model is held as a Liberty arc is held, on what an STA engine takes
from it at the macro header's thresholds: the delay at 50 %, the 90 %
crossing and the transition from 10 % to 90 %, at the driver pin and at every
node. The transition of a node is its 90 % crossing less its 10 % crossing,
in the model and in the driven run alike. Each must be within 5 % at every
point (``gate_model_a50_pct``, ``gate_model_a90_pct``,
``gate_model_slew_pct``). None of these figures is below 40 ps on the
cases, and the bench fails if one is, because no 2 ps row holds them. The
10 % crossing on its own is not an output of the model (next section). Its
percent row is a finding, its 2 ps row gates, and both ``dout`` drivers
stand in ``signoff/pending`` as ``gate-model:CELL:tt:a10`` with its error.

A driver and corner leave as a whole. A miss of any gating quantity at any
point takes that driver's gate model at that corner out: ``report_delays
-driver`` refuses it (error 2716), its rows leave the bench's ``gate_model``
rows and every later driven and dcalc set, and it stands in
``signoff/pending`` as ``gate-model:CELL:CORNER`` with the measured error.
The driver's Liberty is a different model, held by signoff on its own
tables, and stays written. We list the verdict of every driver, corner and
quantity (``a10``, ``a50``, ``a90``, ``slew``) in ``gate.tcl``. Both
``report_delays -driver`` and the bench's choice of rows follow that list
and never the run, so a regression cannot take itself out of the gate. The
bench counts the listed verdicts that its own run contradicts or does not
judge, and ``gate_model_verdicts_changed`` must be 0. ``tests/gate.test``
plants a transition that tips past its bound at one point and shows the
whole driver leave (``verdicts-driver-tips``), and checks that
``signoff/pending`` holds exactly the listed misses
(``pending-gate-model``). The wordline driver has no driven nets yet, so
its gate model is not judged and ``report_delays -driver`` refuses it
(error 2717).

``report_delays -driver`` prints the delay at 0.5 and 0.9, and each node's
transition from 10 % to 90 % beside them in the header's time unit. Alpha
0.1 prints ``left_out`` with the measured error, and any other alpha prints
``left_out`` because the model is not held there.

The 10 % crossing
~~~~~~~~~~~~~~~~~

The 10 % crossing on its own is not an output of the gate model. Early in
the edge the driver's output transistor is in saturation and behaves much
like a current source. On a net that shields part of its capacitance it
charges the near capacitance first, and the pin leaves the rail sooner than
a ramp behind a fixed Rd allows. Nothing in the model holds that part of the
edge, since the fit matches a lumped load and Ceff matches the pin's 50 %
crossing. So the model is late at 10 % on every shielded net.

We measured two cheaper mends behind ``sram1k_dout_drv`` at tt against the
driven runs' driver-pin crossing at 10 %. Mend (a) matches Ceff at the 10 %
crossing in place of 50 %, that is, the lumped load whose pin crosses 10 %
with the pi, each behind the Thevenin looked up at that load. Behind one
Thevenin the pin's 10 % crossing into the pi lies between those into C1 and
into the total on both edges (``tests/gate_a10.test`` holds this on
``balanced_1`` and ``balanced_3``), and the search found its bracket on
every net below. Mend (b) takes the 10 % crossing straight from the
characterised lumped-load runs, interpolated at the load that has drawn the
same charge from the pin as the pi by the time the pin reaches 10 %, both
behind the Thevenin at the 50 % Ceff. The pi then holds C1 times 0.1 plus C2
times its far node's voltage, so that load is C1 + 10 C2 v2. The figures
below are from ``tclsh scripts/a10_mends.tcl`` at commit 3cbd086, in ps from
the input's threshold crossing, each with its error against ngspice and the
Ceff it used.

.. list-table::
   :header-rows: 1

   * - Case
     - Output
     - ngspice
     - Model
     - Mend (a)
     - Mend (b)
   * - ``balanced_3``
     - fall
     - 194.3
     - 254.5, +31.0 %, 477.3 fF
     - 252.2, +29.8 %, 360.7 fF
     - 256.5, +32.0 %, 367.7 fF
   * - ``balanced_3``
     - rise
     - 288.7
     - 341.0, +18.1 %, 484.0 fF
     - 351.4, +21.7 %, 403.4 fF
     - 352.2, +22.0 %, 404.5 fF
   * - ``unbalanced_2``
     - fall
     - 85.7
     - 107.8, +25.9 %, 195.0 fF
     - 105.9, +23.6 %, 122.6 fF
     - 112.2, +30.9 %, 132.9 fF
   * - ``unbalanced_2``
     - rise
     - 114.0
     - 142.4, +25.0 %, 201.4 fF
     - 147.4, +29.4 %, 145.5 fF
     - 152.2, +33.5 %, 151.6 fF
   * - ``single``
     - fall
     - 41.3
     - 43.7, +5.8 %, 34.0 fF
     - 41.8, +1.2 %, 23.8 fF
     - 42.3, +2.4 %, 24.5 fF
   * - ``single``
     - rise
     - 49.4
     - 52.1, +5.5 %, 34.6 fF
     - 52.0, +5.2 %, 27.3 fF
     - 52.1, +5.4 %, 27.6 fF

Neither mend comes near the bound on the two shielded nets, and on the rise
both make the model later. On those nets mend (a) lowers Ceff by 17 % to
37 % and moves the pin by only 2 ps to 10 ps, because a ramp behind Rd into
the pi is itself late, whichever load the Thevenin is taken at. Mend (b)'s
load comes out close to mend (a)'s, since a lumped load that crosses 10 %
with the pi under the same source has drawn nearly the same charge, so it
gains nothing either. Only ``single``, where the pi is a single RC, gets
within 5 % on the fall.

Mend (a) agrees with the figures of the plan (Vemora architecture, section
Driven nets). Mend (b) differs from them. The plan puts the charge-matched
Ceff of ``balanced_3`` (output fall) at 309.3 fF and the crossing at
220.7 ps, 13.6 % late, has the two shielded nets 13.6 % to 19.3 % late on
both edges and ``single`` 10 % early. The run above gives 367.7 fF and
256.5 ps, 32.0 % late, the shielded nets 22.0 % to 33.5 % late, and
``single`` late on both edges.

The next step is a driver model that carries the early part of the edge,
either a current-source model of the output or Ceff taken per voltage region
as OpenSTA's CCS calculator builds it, so that the first region sees mostly
the near capacitance. Either belongs with the current-source models of a
later release. Until then the 10 % row stays a finding and
``gate-model:CELL:CORNER:a10`` stays in ``signoff/pending``.

OpenSTA on our nets
-------------------

An integrator times our nets in OpenSTA, so every case net goes through it
twice. The macro view is the net as the integrator reads it, and the driver
view puts our own ``dout`` driver and library behind the same SPEF.

.. list-table::
   :header-rows: 1

   * - View
     - Liberty read
     - Netlist
     - Sinks
   * - macro
     - the 1 kbyte macro's TT Liberty, then the kit's
       ``sky130_fd_sc_hd__tt_025C_1v80``
     - ``sky130_sram_1kbyte_1rw1r_32x256_8`` with ``dout0[0]`` on the net and
       a clock on ``clk0``
     - a ``sky130_fd_sc_hd__buf_1`` at each sink, with the kit's pin
       capacitance
   * - driver
     - ``build/lib/tt/vemora.lib``
     - one driver cell (``sram1k_dout_drv`` or ``sram32_dout_drv``) from an
       input port with ``set_input_transition`` of 88.08 ps, the sense
       amplifier's latch edge between the library's 10 % and 90 %
     - an output port each, with ``set_load`` of the sink's measured pin
       capacitance

``lib/vemora/opensta.tcl`` builds the wrapper netlist, writes the SPEF with
``spef_writer.tcl`` and fills ``templates/dcalc.tcl``. Each net, view and
engine (``dmp_ceff_elmore``, ``dmp_ceff_two_pole``, ``arnoldi``) is one
``sta`` process in a run folder of its own, in the same job pool as ngspice.
An engine is never switched inside a session, and ``report_checks`` is the
first timing query because ``get_property`` first crashes this build. The
script reports one path from the input (or through each buffer in the macro
view) to every sink on each edge, with a marker line before each, and then
``report_dcalc`` of the driver's arc. A log line with ``Warning`` or
``Error``, a non-zero exit, or a path, arrival, slew or unit report that is
missing or not a number fails the run and names the net, view, engine and
line. ``make study`` writes the same three files of every case and view into
``build/study/opensta/CASE/VIEW``, where ``sta -no_init -exit run.tcl`` runs
them.

``report_dcalc`` prints in the units of the first Liberty read, whatever
``set_cmd_units`` says, and OpenSTA takes the resistance unit from
``pulling_resistance_unit``. Our library has only ``resistance_unit``, so
its Rpi prints in ohm, while the macro's prints in kohm. The script therefore
prints ``report_units`` and sets no command units, and the reader scales
every number by that report.

The SPEF writer
~~~~~~~~~~~~~~~

``write_spef`` and ``vemora::spef::write`` write one net in the units of a
Liberty header: ``time_unit``, ``capacitive_load_unit`` and
``resistance_unit``, each as the largest SPEF word not above it (a 10 ps
unit is ``*T_UNIT 10 PS``). A unit the header lacks takes Liberty's default
(1 ns, 1 pF, 1 kohm). The driver and sink pins can be renamed for a view. An
``INST:PIN`` name is an instance pin and keeps its ``*L`` under
``*DESIGN_FLOW "PIN_CAP NONE"``. A bare name is a port, listed under
``*PORTS`` and written with no ``*L``, because the driver view gives each
port its load with ``set_load`` and the charge must not count twice.
``tests/spef_write.test`` reads, writes and reads back all 13 cases in three
unit sets (the macro's, the kit's, and ps, 10 fF and 100 ohm) with equal
moments at every node within 1e-12, and ``tests/dcalc.test`` shows on
``balanced_2`` that ``report_net`` in the driver view gives wire plus pins
equal to the case total. ``doc/samples/single_macro.spef`` is the macro-view
SPEF of ``single``, and a test checks that it equals the one written now.

Our delay against dmp_ceff_elmore
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/dcalc.tcl`` compares our driver-plus-net delay at 50 % (the gate
model's Thevenin at Ceff, the tree behind Rd by ``pade_two_pole``) with the
arrival that ``dmp_ceff_elmore`` gives in the driver view, both from the
input's threshold crossing, at the driver pin and every sink of every case,
both output edges, behind both ``dout`` drivers. That makes 588 points. The
row ``dcalc_pct`` holds the larger of 10 % of OpenSTA's delay and 4 ps.

The figure is wider than the 5 % or 2 ps of every comparison with ngspice
because it compares two models, each held to ngspice on its own. OpenSTA
itself is the reason. On ``single`` (output fall) ``dmp_ceff_elmore`` puts the
driver pin at 147.50 ps where ngspice gives 139.00 ps, +6.11 %, and the sink
at +5.35 %, so a model that meets ngspice exactly is 6 % from OpenSTA
there. Our delay at that pin is 140.99 ps. No comparison with ngspice is
widened by this figure.

OpenSTA's smallest delay of any point is 90.46 ps, so every point is judged
in percent. The bench fails on a point below 40 ps rather than print a
``dcalc_ps`` row with nothing in it, as the driven bench does for the gate
model's 50 % rows. A corner with no held ``dout`` gate model fails the bench
(ERROR 2905), since an accuracy gate never stands in ``signoff/pending``.

In CI at commit bc6a090 (``signoff run signoff/vemora.toml``, the same
figures as ``tclsh benches/dcalc.tcl``):

.. list-table::
   :header-rows: 1

   * - Output edge
     - Worst, ours against OpenSTA
     - Median
   * - fall
     - -4.41 % (``single``, driver pin)
     - 0.19 %
   * - rise
     - -4.22 % (``single``, driver pin)
     - 0.47 %

``tclsh scripts/dcalc_slews.tcl`` at commit bc6a090 repeats the comparison at
input slews of 40 ps and 300 ps. Our worst is 5.05 % at 40 ps and 2.75 % at 300 ps, and
``dmp_ceff_elmore`` meets 5 % or 2 ps of ngspice at 584, 584 and 588 of the
588 points at 40, 88.08 and 300 ps. Its four misses are the driver pin and
sink of ``single`` on the output fall behind each driver, +6.75 % (8.5 ps)
and +5.85 % at 40 ps. At 40 ps the driven bench's own control run fails on
``unbalanced_3`` (output fall), where the rebuilt root input crosses 10 % at
three nodes 0.3 ps early against a limit of 0.21 ps to 0.23 ps. The script
therefore takes the driven crossings at 40 ps and 300 ps without their control
runs, which the engine comparison does not use. The driven bench gates at the
sense amplifier's edge only.

The engines against ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every engine's arrival at the driver pin and the sinks is held against the
driven ngspice crossings at 50 %, and its sink slew against the ngspice 10 %
to 90 % transition. The rows ``sta_engine_ENGINE_pct`` and
``sta_engine_ENGINE_slew_pct`` are findings (``stretch = true``). Figures of
``tclsh benches/dcalc.tcl`` at commit bc6a090 at the sense amplifier's edge,
294 delay points and 268 sink slews on each edge (the worst of each row is
the same in CI there):

.. list-table::
   :header-rows: 1

   * - Engine
     - Edge
     - Delay worst
     - Delay median
     - Sink slew worst
     - Sink slew median
   * - ``dmp_ceff_elmore``
     - fall
     - +6.11 % (``single``, driver pin)
     - 0.23 %
     - +15.07 % (``single``)
     - 11.74 %
   * - ``dmp_ceff_elmore``
     - rise
     - +4.13 % (``single``, driver pin)
     - 0.38 %
     - +6.09 % (``single``)
     - 5.09 %
   * - ``dmp_ceff_two_pole``
     - fall
     - +6.11 % (``single``, driver pin)
     - 0.39 %
     - +14.21 % (``single``)
     - 11.65 %
   * - ``dmp_ceff_two_pole``
     - rise
     - +4.13 % (``single``, driver pin)
     - 0.41 %
     - +5.72 % (``stiff_2``)
     - 4.98 %
   * - ``arnoldi``
     - fall
     - +15.89 % (``single``, driver pin)
     - 2.68 %
     - +9.78 % (``unbalanced_2``)
     - 3.37 %
   * - ``arnoldi``
     - rise
     - +13.41 % (``single``, driver pin)
     - 2.82 %
     - +4.43 % (``unbalanced_2``)
     - 1.43 %

In the bench's lines at commit a2ea5f5, the two dmp engines give the same
driver-pin arrival and differ by at most 9 ps at a sink. They are late at every driver pin, by at least 0.08 %, and
miss 5 % only on ``single`` on the output fall, at the driver pin and the
sink. Every engine puts every sink slew above ngspice, the dmp engines by a
median of 12 % on the fall and 5 % on the rise. ``arnoldi`` misses 5 % or
2 ps at 134 of 588 points (``scripts/dcalc_slews.tcl``). It is 15.89 % late
at the driver pin of ``single`` and gives that net no wire delay at all
(0 ps against 14.09 ps in ngspice). On the rise it is early on
``unbalanced_1``, by 8.70 % at the driver pin (773.85 ps against
847.58 ps) and 8.57 % at ``u1``. Its slews are the closest of the three.

``prima`` needs CCS output-current tables, which neither our library nor the
kit's tt file carries. ``tclsh scripts/prima.tcl`` at commit bc6a090 runs it on every case
behind ``sram1k_dout_drv``: its 294 arrivals and slews equal
``dmp_ceff_elmore``'s exactly, and ``report_dcalc`` prints no pi model for
any of its 26 arcs, because OpenSTA hands an arc without CCS tables to
``dmp_ceff_elmore``.

The hand check in ``tests/dcalc.test`` (``opensta-hand-1``) sets the wire
resistance of ``single`` to 1 uohm (the writer refuses a 0 ohm short) and
compares OpenSTA's driver-pin arrival with a bilinear lookup of our table
at 88.08 ps and the net's total of 37.2325 fF, computed in the test. They
agree within the test's 0.1 ps on both edges. With the wire back at 375 ohm
the fall arrival is 147.50 ps, because OpenSTA then takes the 50 % crossing
of its own driver waveform into the pi rather than the table value, which
``report_dcalc`` still prints as ``Delay`` (151.43 ps, printed by the bench
beside the pi of ``single``).

Pi model and Ceff
~~~~~~~~~~~~~~~~~

OpenSTA's ``report_dcalc`` prints its pi as C2, Rpi and C1. It names them as
SPEF does, C2 at the driver pin and C1 at the far end, which is the other
way round from our ``pi_model``. With that mapping the two reductions agree
on every net within 0.01 fF and 0.1 ohm, so the pi that the plan read on
``single`` as the whole capacitance at the near end is the exact pi, near
0 fF, 375 ohm and far 37.23 fF. Ceff differs. Behind ``sram1k_dout_drv``
(``tclsh benches/dcalc.tcl`` at commit bc6a090):

.. list-table::
   :header-rows: 1

   * - Net
     - Near, R, far
     - OpenSTA Ceff fall, rise
     - Our Ceff fall, rise
   * - ``balanced_1``
     - 48.08 fF, 264.5 ohm, 172.53 fF
     - 211.73, 215.34 fF
     - 212.39, 213.80 fF
   * - ``balanced_2``
     - 26.12 fF, 124.4 ohm, 131.00 fF
     - 153.78, 155.14 fF
     - 154.09, 154.60 fF
   * - ``balanced_3``
     - 62.40 fF, 388.6 ohm, 451.76 fF
     - 475.00, 491.19 fF
     - 477.26, 484.04 fF
   * - ``line_met1``
     - 3.11 fF, 94.0 ohm, 15.48 fF
     - 18.32, 18.42 fF
     - 18.37, 18.38 fF
   * - ``line_met3``
     - 29.01 fF, 152.1 ohm, 144.01 fF
     - 168.51, 170.34 fF
     - 168.91, 169.61 fF
   * - ``single``
     - 0 fF, 375.0 ohm, 37.23 fF
     - 37.23, 37.23 fF
     - 33.99, 34.63 fF
   * - ``stiff_1``
     - 25.91 fF, 61.3 ohm, 71.17 fF
     - 96.31, 96.60 fF
     - 96.37, 96.49 fF
   * - ``stiff_2``
     - 25.50 fF, 45.6 ohm, 79.39 fF
     - 104.23, 104.48 fF
     - 104.29, 104.39 fF
   * - ``stiff_3``
     - 25.43 fF, 99.5 ohm, 95.21 fF
     - 118.82, 119.54 fF
     - 118.98, 119.26 fF
   * - ``stiff_4``
     - 24.41 fF, 107.4 ohm, 102.52 fF
     - 124.75, 125.62 fF
     - 124.95, 125.28 fF
   * - ``unbalanced_1``
     - 68.67 fF, 747.0 ohm, 130.37 fF
     - 183.08, 189.62 fF
     - 183.44, 186.37 fF
   * - ``unbalanced_2``
     - 62.46 fF, 1021.7 ohm, 163.68 fF
     - 195.34, 207.86 fF
     - 195.03, 201.43 fF
   * - ``unbalanced_3``
     - 12.06 fF, 330.0 ohm, 140.45 fF
     - 141.73, 146.18 fF
     - 142.41, 144.30 fF

Away from ``single`` the two Ceff agree within 0.5 % on the fall and within
3.2 % on the rise (``unbalanced_2``), where OpenSTA's is always the larger.
The two are solved differently. OpenSTA's dmp engines match charge in the
manner of Dartu, Menezes and Pileggi, as read in its source
(``dcalc/DmpCeff.cc``), while ours matches the 50 % crossing of our Thevenin
into the pi (section The gate model). On ``single``
the near capacitance is below 1e-3 of the far one, so OpenSTA takes its
zero-C2 algorithm, which sets Ceff to the total and takes the driver pin's
crossing from its ramp behind Rd into Rpi and C1. Our secant solves the same
net like any other and lands 8.7 % and 7.0 % below the total. The
driver-pin delays differ by 4.41 % (fall) and 4.22 % (rise), the two worst
dcalc points, while ours is 1.43 % from ngspice on the fall (140.99 ps
against 139.00 ps).

The macro view
~~~~~~~~~~~~~~

The lumped-load finding of section The macro's dout transition holds on the
nets too. In the macro view OpenSTA takes the macro's ``dout0[0]`` tables at
each net's Ceff, far past their last index of 27.56 fF on all nets but
``line_met1``, and extrapolates without a warning. Our driver's ngspice slew
at the driver pin of the same net (``sram1k_dout_drv``, 10 % to 90 %) is
10.5 to 18.2 times OpenSTA's. Figures of ``tclsh benches/dcalc.tcl`` at
commit bc6a090:

.. list-table::
   :header-rows: 1

   * - Net
     - clk0 to dout0[0], fall and rise
     - dout0[0] transition, fall and rise
     - Our driver's slew in ngspice, fall and rise
   * - ``balanced_1``
     - 1584.2, 1592.1 ps
     - 120.3, 121.1 ps
     - 1367.7, 2150.2 ps
   * - ``balanced_2``
     - 1244.8, 1260.6 ps
     - 88.1, 89.6 ps
     - 964.2, 1517.6 ps
   * - ``balanced_3``
     - 3248.4, 3264.2 ps
     - 278.1, 279.6 ps
     - 3249.2, 5097.4 ps
   * - ``line_met1``
     - 435.8, 436.8 ps
     - 11.4, 11.5 ps
     - 119.8, 186.9 ps
   * - ``line_met3``
     - 1302.4, 1303.4 ps
     - 93.6, 93.7 ps
     - 1064.4, 1674.8 ps
   * - ``single``
     - 540.4, 541.4 ps
     - 21.4, 21.4 ps
     - 239.7, 377.8 ps
   * - ``stiff_1``
     - 895.2, 905.0 ps
     - 55.0, 55.9 ps
     - 592.3, 933.4 ps
   * - ``stiff_2``
     - 955.8, 973.6 ps
     - 60.7, 62.4 ps
     - 639.0, 1007.0 ps
   * - ``stiff_3``
     - 1027.4, 1037.3 ps
     - 67.5, 68.5 ps
     - 738.4, 1162.9 ps
   * - ``stiff_4``
     - 1062.7, 1072.5 ps
     - 70.9, 71.8 ps
     - 777.7, 1224.5 ps
   * - ``unbalanced_1``
     - 1482.1, 1498.9 ps
     - 110.7, 112.2 ps
     - 1252.4, 1978.4 ps
   * - ``unbalanced_2``
     - 1634.2, 1650.9 ps
     - 125.1, 126.7 ps
     - 1440.7, 2294.8 ps
   * - ``unbalanced_3``
     - 1204.1, 1213.0 ps
     - 84.3, 85.1 ps
     - 963.7, 1512.9 ps

The macro's clock-to-out grows with load as its table extrapolates, while
its transition stays an order of magnitude below what its own output
inverter can give. An integrator who reads only the macro's Liberty gets a
``dout`` edge that no receiver on these nets will see.

Verification
------------

``signoff`` is the project's sign-off; only a last line of ``SIGNOFF PASS``
is signed off. Its configuration ``signoff/vemora.toml`` includes the locked
limits. The seven cells are the library it judges. The tt corner's ``lib``
is ``build/lib/tt/vemora.lib``, and ``netlist = "build/{corner}/{cell}.sp"``
points at the cut drivers and the kit cells as written there, so signoff
simulates exactly the netlist we characterised. Its ``logic``, ``liberty``
and ``arcs`` checks judge every cell. Its ``reference`` check compares the
four kit cells with the kit's own tables (section Kit tables) and notes the
drivers as not compared, because the kit ships no table of them. The
benches below carry the checks of the wire models.

In CI at commit 8b7944c, ``signoff run signoff/vemora.toml`` passed
``liberty`` 25 of 25, ``logic`` 7 of 7, ``arcs`` 116 of 116 items and
``reference`` 1 of 1. The ``arcs`` items by cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - Items
   * - ``sram1k_dout_drv``
     - 13
   * - ``sram32_dout_drv``
     - 13
   * - ``sram1k_wl_drv``
     - 19
   * - ``sky130_fd_sc_hd__buf_1``
     - 13
   * - ``sky130_fd_sc_hd__inv_1``
     - 13
   * - ``sky130_fd_sc_hd__nand2_1``
     - 23
   * - ``sky130_fd_sc_hd__nor2_1``
     - 22

The worst items of the kit cells were the A rise slew of ``nor2_1`` between
points, 20931 ps against 21095 ps in ngspice (-0.78 %), and the fall slew of
``inv_1`` between points, 28.13 ps against 27.38 ps (+2.7 %, 0.75 ps).

At commit 59f2483, when the library held the three drivers alone,
``signoff run signoff/vemora.toml`` passed 45 of 45 arcs items on them. Each
delay and slew table was compared with ngspice at one grid point and one
point between grid points, and the wordline driver's rise tables also at
three sharp bends.

.. list-table::
   :header-rows: 1

   * - Cell
     - Delay and slew items
     - Worst relative error
     - Worst absolute error
   * - ``sram1k_dout_drv``
     - 8
     - 0.53 % (rise slew between points, 6.53 ns)
     - 34.9 ps, the same item
   * - ``sram32_dout_drv``
     - 8
     - 0.42 % (rise delay between points, 1.21 ns)
     - 10.1 ps (rise slew between points, 2.45 ns)
   * - ``sram1k_wl_drv``
     - 14
     - 1.39 % (fall slew between points, 40 ps)
     - 0.62 ps (fall slew at a grid point, 569 ps)

Pin capacitance agreed with signoff's charge runs within 0.2 %, leakage in
both states within 0.01 % at the same ``gmin`` of 1e-15 S, and rise plus fall
energy within 0.6 % (3.97 fJ against 3.949 fJ for the ``dout`` drivers,
24.28 fJ against 24.23 fJ for the wordline driver, at 5 ps and 1 fF).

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
   * - ``explicit_step_a10_pct``, ``_a50_``, ``_a90_``
     - ``benches/explicit.tcl``
     - worst \|tNR - root\| / root of the stable two-pole over the claim
       domain, every case node: at most 1 %
   * - ``explicit_outside_aNN_pct``
     - ``benches/explicit.tcl``
     - the same outside the domain: printed, ``stretch = true``
   * - ``explicit_rd1400_aNN_pct``, ``rd3000``, ``rd4700``
     - ``benches/explicit.tcl``
     - the claim inside the domain with every case behind 1.4, 3 and
       4.7 kohm: printed, ``stretch = true``
   * - ``elmore_step_aNN_pct``, ``pade_step_aNN_pct``,
       ``twopole_step_aNN_pct``, ``tnr_step_aNN_pct``,
       ``elmore_td_step_a50_pct``
     - ``benches/explicit.tcl``
     - worst error against the ngspice step crossings: printed,
       ``stretch = true`` with 5 %
   * - ``explicit_ramp_a10_pct``, ``_a50_``, ``_a90_``
     - ``benches/explicit.tcl``
     - worst \|tNR - root\| / root of the ramp delays over the claim domain,
       every case node at the three transitions: at most 1 %
   * - ``explicit_ramp_outside_aNN_pct``
     - ``benches/explicit.tcl``
     - the same outside the domain: printed, ``stretch = true``
   * - ``elmore_ramp_aNN_pct``, ``pade_ramp_aNN_pct``,
       ``twopole_ramp_aNN_pct``, ``tnr_ramp_aNN_pct``,
       ``elmore_td_ramp_a50_pct``
     - ``benches/explicit.tcl``
     - worst error of the ramp delay against ngspice: printed,
       ``stretch = true`` with 5 %
   * - ``p1_form_ramp_aNN_pct``, ``flipped_slope_ramp_a50_pct``, ``_a90_``
     - ``benches/explicit.tcl``
     - the two forms read in OpenSTA's source against the model's own root:
       printed, ``stretch = true`` with 1 %
   * - ``driven_a10_pct``, ``_a50_``, ``_a90_``
     - ``benches/driven.tcl``
     - worst wire-delay error of the recommended metric under the rebuilt
       root waveform against the driven ngspice runs, both edges, every node
       of every case with a wire delay of 40 ps or more, behind both ``dout``
       drivers: at most 5 %
   * - ``driven_aNN_ps``
     - ``benches/driven.tcl``
     - the same over the nodes below 40 ps: at most 2 ps
   * - ``driven_METRIC_aNN_pct``, ``driven_METRIC_aNN_ps``
     - ``benches/driven.tcl``
     - the same for each metric (``elmore``, ``pade``, ``twopole``,
       ``pade_twopole``): printed, ``stretch = true``
   * - ``sta_ramp_aNN_pct``, ``sta_ramp_aNN_ps``
     - ``benches/driven.tcl``
     - the recommended metric under a saturated ramp of the root's slew:
       printed, ``stretch = true``
   * - ``gate_model_a50_pct``, ``_a90_``
     - ``benches/driven.tcl``
     - worst error of the driver-plus-net delay (Thevenin per load at the
       net's Ceff, the tree behind Rd by the recommended metric) against the
       driven ngspice runs, from the input's threshold crossing, at the
       driver pin and every node of every case, both edges, behind both
       ``dout`` drivers: at most 5 %
   * - ``gate_model_slew_pct``
     - ``benches/driven.tcl``
     - the same for the transition from 10 % to 90 %: at most 5 %
   * - ``gate_model_a10_ps``
     - ``benches/driven.tcl``
     - the same at 10 % over the delays below 40 ps: at most 2 ps
   * - ``gate_model_a10_pct``
     - ``benches/driven.tcl``
     - the same at 10 % over the delays of 40 ps or more: printed,
       ``stretch = true``, and alpha 0.1 prints ``left_out``
   * - ``gate_model_verdicts_changed``
     - ``benches/driven.tcl``
     - listed verdicts of ``gate.tcl`` that the run contradicts or does not
       judge: 0
   * - ``dcalc_pct``
     - ``benches/dcalc.tcl``
     - worst error of our driver-plus-net delay at 50 % against OpenSTA
       ``dmp_ceff_elmore`` on our library and SPEF, at the driver pin and
       every sink of every case, both edges, behind each ``dout`` driver
       whose gate model is held: at most 10 % (no OpenSTA delay is below
       40 ps)
   * - ``sta_engine_ENGINE_pct``, ``sta_engine_ENGINE_slew_pct``
     - ``benches/dcalc.tcl``
     - each engine's delay at the driver pin and the sinks, and its sink
       slews, against the driven ngspice runs: printed, ``stretch = true``
       with 5 %

The ``gate_model`` rows leave out a driver and corner listed as missing, and
such a driver stands in ``signoff/pending`` in their place.

The delay bounds against ngspice are 5 % or 2 ps, split at 40 ps, and they
are fixed. The one wider figure is the ``dcalc`` class, 10 % or 4 ps, which
compares two models that are each held to ngspice (section OpenSTA on our
nets). It widens no comparison with ngspice. A model that misses is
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
   * - ``poles_swapped``
     - exchanges (p1, k1) and (p2, k2) where the explicit formula takes them
     - ``tests/explicit.test`` on the hand node at alpha 0.5, and
       ``explicit_step_a50_pct``
   * - ``alpha_in_t1``
     - writes alpha for 1 - alpha in t1
     - ``tests/explicit.test`` on the hand node at alpha 0.1 and at 0.9, and
       ``explicit_step_a10_pct`` and ``_a90_``. At alpha 0.5 the two are
       equal, and the test ``fault-alpha-in-t1`` shows that nothing moves
       there.

The four faults above are the specification's. Eight more are ours:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``ramp_p1_second``
     - takes p1 in the second exponential of the response within the ramp
     - ``tests/ramp.test`` on the hand node at alpha 0.1 under a ramp of
       2 T_D
   * - ``delay_edges_swapped``
     - writes the delay of the output rise as ``cell_fall`` and the other
       way round
     - signoff's ``arcs`` check on the library rebuilt with the patch, and
       ``tests/characterize.test`` on the hand run (``point-tables``)
   * - ``waveform_segment_start``
     - carries each pole state across a segment of the rebuilt root from the
       level at its end instead of its start
     - ``driven_a50_ps``, and ``tests/waveform.test`` on the single pole
       under two segments (``pwl-segment-2``)
   * - ``gate_table_edge_swapped``
     - fits the gate model table of each output edge to the other edge's
       crossings
     - ``gate_model_a50_pct``, and ``tests/gate_spice.test`` on the fitted
       ramps of the driver's own runs (``gate-spice-fitted-1``)
   * - ``gate_tau_upper_span``
     - divides the crossings' 10 % to 90 % span by the shape's 50 % to 90 %
       span in the exact fit, so every Thevenin ramp is stretched
     - ``gate_model_slew_pct``
   * - ``elmore_step_divided``
     - divides the resistance by the capacitance below it in the Elmore delay
       that sizes the RC decks
     - ``tests/truth.test`` on the single RC (``truth-step-2``), refused by
       the Elmore bound before any deck runs
   * - ``related_pins_exchanged``
     - gives each timing group of a two-input cell the related pin of the
       other arc
     - signoff's ``arcs`` check on the library rebuilt with the patch (in CI
       at commit 8b7944c the B to Y fall slew of ``nand2_1``, 147.2 ps in
       the table against 128.9 ps in ngspice, +14.2 %)
   * - ``spef_cap_unit_scaled``
     - keeps the header's ``*C_UNIT`` word in the SPEF writer but scales
       every capacitance for a unit 1000 times smaller
     - ``dcalc_pct`` (99.89 % in CI at commit bc6a090)

The patches are applied to a copy of the project by signoff, and by
``tests/explicit.test`` to a copy of the library, so the product carries no
switch for them.
