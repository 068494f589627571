# Vemora

Vemora tells an SRAM integrator which wire delay to trust on the nets off the
`dout` and wordline pins of the sky130 SRAM macros. It is a Tcl command set in
the manner of OpenSTA's: it reads RC trees from SPEF, computes the moments m0
to m3 of every node by path tracing, and turns them into three delay models:
Elmore, two-pole Padé, and the stable two-pole model of "An Explicit
RC-Circuit Delay Approximation Based on the First Three Moments of the Impulse
Response" with its explicit delay formula. Every model gives delays for a
step and for a saturated ramp, and both are compared with ngspice runs of the
same nets. Units and thresholds come from the macro's Liberty header. The
output drivers of the macros (the `dout` inverter of both installed macros and
the wordline driver of the 1 kbyte macro) are cut from the kit's netlists and
characterised in ngspice, together with four of the kit's standard cells
(`sky130_fd_sc_hd__buf_1`, `__inv_1`, `__nand2_1` and `__nor2_1`) that serve
as receivers. All seven are written as one Liberty library at tt,
`build/lib/tt/vemora.lib`, with a copy in `doc/samples/vemora_tt.lib`. The
library holds the three drivers, marked `dont_use` because they model the
macros' own output stages and synthesis must never place them, and the four
kit receivers, and Yosys `abc -liberty` maps onto it. The two
`dout` drivers then drive every case net, with the edge that the macro's
sense amplifier puts on their input, and every metric is judged on the root's
measured waveform against those driven runs. Padé, with the stable two-pole on
the nodes Padé flags, is the metric recommended on these nets. In these runs
each sink is its receiver's pin capacitance as a linear capacitor. With the
receivers' transistors at the sinks, the far sinks of the slower nets cross
later than the metric gives on the output rise, and it fails its bound there.
The drivers also get a gate model, a ramp behind a resistance fitted at
every load of their grid and taken at each net's effective capacitance, and its
driver-plus-net delay is judged against the same runs. Every case net is
also written as SPEF for OpenSTA, once as the integrator reads it (the
macro's Liberty, a kit buffer at each sink) and once behind each `dout`
driver of our library, and timed with `dmp_ceff_elmore`,
`dmp_ceff_two_pole` and `arnoldi`, one `sta` process each. Our
driver-plus-net delay is held to `dmp_ceff_elmore`, and every engine is
measured against the driven runs. The parts
still to come are listed in `signoff/pending`. The design is in
`doc/design.rst`.

## Set-up

The project runs on the machine as installed: tclsh 8.6 with tcllib, ngspice,
OpenSTA (`sta`), Yosys and the sky130A kit under `$PDK_ROOT`.

    make study    # writes the cases if missing, compares moments, step and ramp delays with ngspice, names the driven bench's recommended metric, and writes each case for OpenSTA into build/study/opensta/CASE/VIEW
    make library  # cuts the drivers, reads the four kit cells, characterises all seven, writes build/lib/tt/vemora.lib
    make test     # the library, the unit tests, then signoff run signoff/vemora.toml

`make test` needs `signoff`, the sign-off command installed on the machine.
It is the project's sign-off, and only a last line of `SIGNOFF PASS` from it
is signed off. `.ci/run` runs `make test` with an empty HOME, prints
`signoff/pending` and ends with the unit tests' line `N passed, N failed`.
A test that fails for a known reason stays in and is listed in `tests/misses`
with the reason. It still runs, its failure is printed and counted apart, and
a listed test that passes again fails the run until it is taken off the list.

## Commands

    bin/vemora -c "read_spef tests/cases/stiff_1.spef; report_delays -net dout0 -metric two_pole -input step -alphas {0.1 0.5 0.9} -format csv"

| command | action |
|---|---|
| `read_spef [-verbose] FILE` | adds every net of FILE once the whole file has read and built, so a file that fails adds nothing; prints one summary line on standard error, and with `-verbose` every grounded coupling capacitor |
| `report_moments -net NET [-nodes LIST] [-driver_resistance R] [-format table\|csv]` | node, depth, m0 to m3; the table is in the `time_unit` of the Liberty header read (seconds if none), and csv is in SI units with the header `node,depth,m0,m1,m2,m3` |
| `read_liberty_header FILE` | takes the units and thresholds of FILE for every command that follows; prints them on standard error with the source of `slew_derate_from_library` |
| `report_delays -net NET -metric elmore\|pade\|two_pole\|pade_two_pole -input step\|ramp\|waveform [-transition T] [-edge rise\|fall] [-waveform FILE] -alphas LIST [-nodes LIST] [-driver_resistance R] [-format table\|csv]` | delays; csv has the header `node,alpha,metric,t1,tnr,root` in seconds |
| `report_delays -net NET -metric METRIC -driver CELL [-corner tt] -edge rise\|fall -transition T -alphas LIST [-nodes LIST] [-format table\|csv]` | driver-plus-net delays behind CELL's gate model, from its input's threshold crossing |
| `characterize_cell -cell CELL -corner tt` | cuts a driver (`sram1k_dout_drv`, `sram32_dout_drv`, `sram1k_wl_drv`) or reads a kit cell whole (`sky130_fd_sc_hd__buf_1`, `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__nand2_1`, `sky130_fd_sc_hd__nor2_1`) into `build/tt/CELL.sp` and characterises every arc of it; prints a line per refinement round as it goes, then each arc's grid, each pin's capacitance and the least and largest leakage state, on standard error |
| `write_liberty -corner tt FILE` | writes every cell characterised at the corner; a cell that missed is left out and named, and a folder of FILE that does not exist is created, with a note on standard error |
| `write_spef -net NET [-driver_pin INST:PIN] [-sink_pins LIST] FILE` | writes a net read by `read_spef` as one `*D_NET` in the `time_unit`, `capacitive_load_unit` and `resistance_unit` of the Liberty header read last (a `10ps` time unit is written `*T_UNIT 10 PS`). A unit the header does not give, such as the resistance of the kit's standard cells, takes Liberty's default of 1 ns, 1 pF or 1 kohm, and with no header read all three defaults are used. `-driver_pin` renames the driver, and `-sink_pins` renames the sink pins one for one in the order of the net's `*CONN`. A name with the `:` delimiter is an instance pin, and a sink keeps its read `*L`. A name without it is a port of the design, listed under `*PORTS` and written with no `*L`, because OpenSTA takes a port's load from `set_load`. A folder of FILE that does not exist is created |
| `help [PATTERN]` | lists the commands matching PATTERN (all if none) with their arguments |

In `report_delays`, Elmore prints the single-pole root at every alpha and T_D
itself (metric `elmore_td`) at alpha 0.5. Only the stable two-pole has t1 and
tnr. A Padé node flagged `unstable` or `oscillatory` prints that word in place
of the root. A source node prints `source`: that is a node with no resistance
to the ideal source, or one that no charge flows through (a stub with no
capacitance behind it, or any node of a net with no capacitance), which
follows its source exactly. `report_moments` marks both kinds.
Under a ramp every figure is the node's alpha crossing less the ramp's own.
`pade_two_pole` is Padé where its flags allow and the stable two-pole
elsewhere. A repeated alpha (0.5 and 0.50 count as one) is dropped with a
note on standard error. `-input waveform` reads a file of root crossings (a line of level
and time in seconds for every 0.25 % of the swing up to 99.5 %, as the driven
bench writes them to `build/driven/tt/CELL/NAME.EDGE.root`) and gives each
node's crossing less the waveform's own, the wire delay behind that driver:

    bin/vemora -c "read_spef tests/cases/unbalanced_1.spef; report_delays -net dout0 -metric pade_two_pole -input waveform -waveform build/driven/tt/sram1k_dout_drv/unbalanced_1.fall.root -alphas {0.1 0.5 0.9} -nodes u1:A"

After `read_liberty_header`, `-transition` is a Liberty transition in the
header's `time_unit`, measured between the slew thresholds of `-edge`, and
`-driver_resistance` is in its `resistance_unit`. A header without
`resistance_unit` (the kit's standard cells have none) makes
`-driver_resistance` an error. A driver resistance at which the net's
moments could overflow a double is refused with the largest the net takes:
the resistance times the net's total capacitance, plus its largest Elmore
delay, must stay within 1e75 s. Table times are printed in `time_unit`. With no
header read, `-transition` is the full 0 to 100 % ramp in seconds. The csv
output is in SI units either way.

    bin/vemora -c "read_liberty_header $PDK_ROOT/sky130A/libs.ref/sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib; read_spef tests/cases/stiff_1.spef; report_delays -net dout0 -metric two_pole -input ramp -transition 0.1 -edge rise -alphas {0.1 0.5 0.9}"

With `-driver CELL`, the net is driven by the gate model of CELL at the corner
(tt unless `-corner` is given): a ramp behind a resistance, looked up at the
net's effective capacitance from the fits of the cell's lumped-load runs. The
cell is characterised first, from the ngspice cache where it holds the runs.
`-edge` is the driver's output edge and `-transition` its input's Liberty
transition, in the header's `time_unit` after `read_liberty_header` and in
seconds otherwise. Each figure is the node's crossing counted from the
driver input's threshold crossing, and each row also gives the node's
transition from 10 % to 90 % (the last csv column, `transition`). The
table's first line gives Ceff, the total capacitance, t0, tt and Rd. The
gate model is held to the driven runs on the delay at 0.5, the 90 % crossing
and the transition, and a driver and corner that miss any of them, or were
never judged, are refused as a whole (ERROR 2716 or 2717). The 10 % crossing
is not an output of the model, so alpha 0.1 prints `left_out` with its
measured error on a line of its own, as does any alpha other than 0.5 and
0.9. At tt the `dout` drivers print 0.5 and 0.9, and the wordline driver,
which has no driven nets yet, is refused.

    bin/vemora -c "read_spef tests/cases/unbalanced_1.spef; report_delays -net dout0 -metric pade_two_pole -driver sram1k_dout_drv -edge fall -transition 88.08e-12 -alphas {0.1 0.5 0.9} -nodes u1:A"

`bin/vemora` runs a command script, `-c "commands"`, commands piped into it,
or an interactive shell, and `bin/vemora -h` prints the same list as `help`.
Any other option is named as unknown, with the usage line, and exits 2.
An error prints `vemora: ERROR NNNN: message`. A script, `-c` and piped
commands stop there and exit non-zero, as does input that ends inside an
unfinished command. A script or `-c` text in which a brace, quote or bracket
never closes is refused before any of it runs, naming the command, the
option whose value it opens, and its line and column. An interactive shell
goes on after an error.

Numbers in SPEF files and on the command line must be plain decimals. Tcl
itself would also take `Inf`, `NaN`, hexadecimal such as `0x64` and a value
such as `1e400` that overflows, so these are refused where they are read, and
a leading zero is not an octal prefix, there or in trees built in code.
A SPEF `*RES` or `*CAP` entry is read from its own line, so an entry with a
field missing is named at that line with the field it lacks, and a negative
capacitance or pin load is named at its line as written, in the file's
`*C_UNIT`. Nets are stored under their names with SPEF escapes removed
(`bus[3]`), and a net asked for by its escaped spelling (`bus\[3\]`) is
refused with a hint naming the stored one. A root-crossing file's errors
name the file and line, and levels written in percent are refused as such. A ramp's delays are computed from its
own alpha crossing directly, so a slow ramp gives the Elmore delay rather than
zero. A full ramp longer than 2^1022 s is refused.

## Other scripts

| command | what it does |
|---|---|
| `tclsh scripts/make_cases.tcl` | rewrites the cases in `tests/cases` from the kit's LEF and a measured receiver capacitance |
| `make bench` | moments of a 10,000-node tree against one ngspice step run of it |
| `tclsh benches/moments.tcl` | the moment figures that signoff judges |
| `tclsh benches/explicit.tcl` | the explicit-claim figures for steps and ramps, and every model's error against ngspice |
| `tclsh benches/dcalc.tcl` | every case net in OpenSTA in the macro view and behind both `dout` drivers with each engine, our driver-plus-net delay against `dmp_ceff_elmore`, each engine against the driven runs, the pi models and Ceff side by side, and the macro view's `dout0[0]` transition beside our driver's |
| `tclsh scripts/dcalc_slews.tcl` | the same comparisons at input slews of 40 ps and 300 ps beside the sense amplifier's, with each engine's points outside 5 % or 2 ps of ngspice; not run by the tests |
| `tclsh scripts/prima.tcl` | OpenSTA `prima` against `dmp_ceff_elmore` on every case behind `sram1k_dout_drv` |
| `tclsh benches/driven.tcl` | the sense-amplifier edge, the driven and control runs of every case net behind both `dout` drivers, every metric's wire-delay error on them, with the recommended metric, and the gate model's driver-plus-net error |
| `tclsh scripts/control_levels.tcl ?STEP?` | the control runs with the root recorded every STEP ten-thousandths of the swing (25 in the bench, 100 for every 1 %) |
| `python3 scripts/hand_ramp.py` | prints the hand figures of the two-node tree under ramps that `tests/ramp.test` holds; needs mpmath, which the project's `python3` has, and is not run by the tests |
| `ngspice -b scripts/root_tail.sp` | the second-review run on a saturated ramp at the root (case 2) |
| `tclsh scripts/library.tcl ?CORNER?` | what `make library` runs |
| `tclsh scripts/kit_reference.tcl ?CSV? ?RISE_RATIO FALL_RATIO?` | signoff's kit median from its reference rows, per cell, as signoff takes the slews and with the kit's 20-80 % slews put on 10-90 % |
| `tclsh scripts/slew_ratio.tcl` | one `buf_1` run at 120 ps into 19.3 fF with each output slew measured 10-90 % and 20-80 % |
| `tclsh scripts/pin_caps.tcl` | the kit cells' input capacitance in the written library against the kit's tt table |
| `tclsh scripts/macro_transition.tcl` | the macro Liberty's `dout` transition against the cut driver's slew at the same loads |
| `tclsh scripts/a10_mends.tcl` | the gate model's driver-pin 10 % crossing and two cheaper mends of it against the driven runs, on three cases behind `sram1k_dout_drv`; not run by the tests |

| variable | effect |
|---|---|
| `VEMORA_JOBS` | number of ngspice and `sta` workers (default: the number of cores) |
| `VEMORA_CACHE` | the ngspice cache folder (default `build/cache/ngspice`) |
| `VEMORA_RUN_DIR` | the folder of the workers' run folders (default `build/run`) |
| `VEMORA_NGSPICE` | the ngspice executable (default: `ngspice` on PATH) |
| `VEMORA_STA` | the OpenSTA executable (default: `sta` on PATH) |
