# Vemora

Vemora tells an SRAM integrator which wire delay to trust on the nets off the
`dout` and wordline pins of the sky130 SRAM macros. It is a Tcl command set in
the manner of OpenSTA's: it reads RC trees from SPEF, computes the moments m0
to m3 of every node by path tracing, and turns them into three delay models:
Elmore, two-pole Padé, and the stable two-pole model of "An Explicit
RC-Circuit Delay Approximation Based on the First Three Moments of the Impulse
Response" with its explicit delay formula. Moments and step delays are
compared with ngspice runs of the same nets. The macro drivers, ramp inputs
and the outputs for OpenSTA and Yosys come in later parts, which
`signoff/pending` lists. The design is in `doc/design.rst`.

## Set-up

The project runs on the machine as installed: tclsh 8.6 with tcllib, ngspice
and the sky130A kit under `$PDK_ROOT`.

    make study    # writes the cases if missing, compares moments and step delays with ngspice
    make test     # unit tests, then signoff run signoff/vemora.toml

`make test` needs `signoff`, the sign-off command installed on the machine.
Only a last line of `SIGNOFF PASS` from it is signed off. `.ci/run` runs
`make test` with an empty HOME, prints `signoff/pending` and ends with the
unit tests' line `N passed, N failed`.

## Commands

    bin/vemora -c "read_spef tests/cases/stiff_1.spef; report_delays -net dout0 -metric two_pole -input step -alphas {0.1 0.5 0.9} -format csv"

| command | action |
|---|---|
| `read_spef [-verbose] FILE` | adds every net of FILE; prints one summary line on standard error, and with `-verbose` every grounded coupling capacitor |
| `report_moments -net NET [-nodes LIST] [-driver_resistance R] [-format table\|csv]` | node, depth, m0 to m3; csv is in SI units with the header `node,depth,m0,m1,m2,m3` |
| `report_delays -net NET -metric elmore\|pade\|two_pole -input step -alphas LIST [-nodes LIST] [-driver_resistance R] [-format table\|csv]` | step delays; csv has the header `node,alpha,metric,t1,tnr,root` in seconds |

In `report_delays`, Elmore prints the single-pole root at every alpha and T_D
itself (metric `elmore_td`) at alpha 0.5. Only the stable two-pole has t1 and
tnr. A Padé node flagged `unstable` or `oscillatory`, and a source node with
no resistance to the ideal source, print that word in place of the root.
`-input ramp` is refused until ramps are built.

`bin/vemora` runs a command script, `-c "commands"`, or an interactive shell.
An error prints `vemora: ERROR NNNN: message` and exits non-zero.

## Other scripts

| command | what it does |
|---|---|
| `tclsh scripts/make_cases.tcl` | rewrites the cases in `tests/cases` from the kit's LEF and a measured receiver capacitance |
| `make bench` | moments of a 10,000-node tree against one ngspice step run of it |
| `tclsh benches/moments.tcl` | the moment figures that signoff judges |
| `tclsh benches/explicit.tcl` | the explicit-claim figures and every model's step error against ngspice |
| `ngspice -b scripts/root_tail.sp` | the second-review run on a saturated ramp at the root (case 2) |

| variable | effect |
|---|---|
| `VEMORA_JOBS` | number of ngspice workers (default: the number of cores) |
| `VEMORA_CACHE` | the ngspice cache folder (default `build/cache/ngspice`) |
| `VEMORA_RUN_DIR` | the folder of the workers' run folders (default `build/run`) |
| `VEMORA_NGSPICE` | the ngspice executable (default: `ngspice` on PATH) |
