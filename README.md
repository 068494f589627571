# Vemora

Vemora tells an SRAM integrator which wire delay to trust on the nets off the
`dout` and wordline pins of the sky130 SRAM macros. It is a Tcl command set in
the manner of OpenSTA's: it reads RC trees from SPEF, computes the moments m0
to m3 of every node by path tracing, and compares them with ngspice runs of
the same nets. The delay models built on the moments (Elmore, two-pole Padé
and the stable two-pole model of "An Explicit RC-Circuit Delay Approximation
Based on the First Three Moments of the Impulse Response"), the macro drivers
and the outputs for OpenSTA and Yosys come in later parts, which
`signoff/pending` lists. The design is in `doc/design.rst`.

## Set-up

The project runs on the machine as installed: tclsh 8.6 with tcllib, ngspice
and the sky130A kit under `$PDK_ROOT`.

    make study    # writes the cases if missing, compares moments with ngspice on all of them
    make test     # unit tests, then signoff run signoff/vemora.toml

`make test` needs `signoff`, the sign-off command installed on the machine.
Only a last line of `SIGNOFF PASS` from it is signed off. `.ci/run` runs
`make test` with an empty HOME, prints `signoff/pending` and ends with the
unit tests' line `N passed, N failed`.

## Commands

    bin/vemora -c "read_spef tests/cases/single.spef; report_moments -net dout0 -format csv"

| command | action |
|---|---|
| `read_spef FILE` | adds every net of FILE |
| `report_moments -net NET [-nodes LIST] [-driver_resistance R] [-format table\|csv]` | node, depth, m0 to m3; csv is in SI units with the header `node,depth,m0,m1,m2,m3` |

`bin/vemora` runs a command script, `-c "commands"`, or an interactive shell.
An error prints `vemora: ERROR NNNN: message` and exits non-zero.

## Other scripts

| command | what it does |
|---|---|
| `tclsh scripts/make_cases.tcl` | rewrites the cases in `tests/cases` from the kit's LEF and a measured receiver capacitance |
| `make bench` | moments of a 10,000-node tree against one ngspice step run of it |
| `ngspice -b scripts/root_tail.sp` | the second-review run on a saturated ramp at the root (case 2) |

| variable | effect |
|---|---|
| `VEMORA_JOBS` | number of ngspice workers (default: the number of cores) |
| `VEMORA_CACHE` | the ngspice cache folder (default `build/cache/ngspice`) |
| `VEMORA_RUN_DIR` | the folder of the workers' run folders (default `build/run`) |
| `VEMORA_NGSPICE` | the ngspice executable (default: `ngspice` on PATH) |
