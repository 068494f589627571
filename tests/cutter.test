package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set fixtures [file join $root tests fixtures]
set cases [file join $root tests cases cutter]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc fixture {name} {
    file join $::fixtures $name.spice
}

# A fixture with each OLD text replaced by NEW, written to the scratch
# folder. Every OLD must occur exactly once, so a stale edit fails instead of
# quietly testing the fixture itself.
proc variant {fixture name edits} {
    set channel [open [fixture $fixture]]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        set shorter [string map [list $old ""] $text]
        set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
        if {$count != 1} {
            error "'$old' occurs $count times in $fixture"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Table

test cells {the three driver cells} -body {
    vemora::cutter::cells
} -result {sram1k_dout_drv sram32_dout_drv sram1k_wl_drv}

test origin-dout {the 1-kbyte dout driver row} -body {
    vemora::cutter::origin sram1k_dout_drv
} -result {netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice subckt sky130_fd_bd_sram__openram_sense_amp devices {X1007 X1008} ports {A dint_bar Z DOUT VDD VDD VSS GND}}

test origin-wordline {the wordline driver row} -body {
    vemora::cutter::origin sram1k_wl_drv
} -result {netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice subckt pinv_dec_0 devices {Xpinv_pmos Xpinv_nmos} ports {A A Z Z VDD vdd VSS gnd}}

test origin-unknown {an unknown cell lists the known ones} -body {
    vemora::cutter::origin sram1k_din_drv
} -returnCodes error -result {ERROR 2201: unknown driver cell 'sram1k_din_drv' (known cells: sram1k_dout_drv, sram32_dout_drv, sram1k_wl_drv).}

test cut-unknown {cut rejects an unknown cell too} -body {
    vemora::cutter::cut inv -netlist [fixture sram1k_sense_amp]
} -returnCodes error -result {ERROR 2201: unknown driver cell 'inv' (known cells: sram1k_dout_drv, sram32_dout_drv, sram1k_wl_drv).}

test cut-option {an unknown option fails} -body {
    vemora::cutter::cut sram1k_dout_drv -spice x
} -returnCodes error -result {ERROR 1002: vemora::cutter::cut: unknown option -spice (usage: vemora::cutter::cut CELL [-netlist PATH]).}

# Fixtures

test cut-upper {upper-case sense amplifier} -body {
    vemora::cutter::cut sram1k_dout_drv -netlist [fixture sram1k_sense_amp]
} -result {* sram1k_dout_drv: X1007 X1008 of sky130_fd_bd_sram__openram_sense_amp in sram1k_sense_amp.spice
.subckt sram1k_dout_drv A Z VDD VSS
X1007 VDD A Z VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=1
X1008 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1
.ends sram1k_dout_drv
}

test cut-lower {lower-case sense amplifier keeps mult=1} -body {
    vemora::cutter::cut sram32_dout_drv -netlist [fixture sram32_sense_amp]
} -result {* sram32_dout_drv: X1007 X1008 of sense_amp in sram32_sense_amp.spice
.subckt sram32_dout_drv A Z VDD VSS
X1007 VDD A Z VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=1 mult=1
X1008 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1 mult=1
.ends sram32_dout_drv
}

test cut-pinv {wordline inverter} -body {
    vemora::cutter::cut sram1k_wl_drv -netlist [fixture sram1k_pinv_dec_0]
} -result {* sram1k_wl_drv: Xpinv_pmos Xpinv_nmos of pinv_dec_0 in sram1k_pinv_dec_0.spice
.subckt sram1k_wl_drv A Z VDD VSS
Xpinv_pmos Z A VDD VDD sky130_fd_pr__pfet_01v8 m=1 w=7.0 l=0.15
Xpinv_nmos Z A VSS VSS sky130_fd_pr__nfet_01v8 m=1 w=7.0 l=0.15
.ends sram1k_wl_drv
}

test cut-continued {continuation lines are joined and comments skipped} -body {
    vemora::cutter::cut sram1k_wl_drv -netlist [file join $cases continued.spice]
} -result {* sram1k_wl_drv: Xpinv_pmos Xpinv_nmos of pinv_dec_0 in continued.spice
.subckt sram1k_wl_drv A Z VDD VSS
XPINV_PMOS Z A VDD VDD sky130_fd_pr__pfet_01v8 m=1 w=7.0 l=0.15
Xpinv_nmos Z A VSS VSS sky130_fd_pr__nfet_01v8 m=1 w=7.0 l=0.15
.ends sram1k_wl_drv
}

test cut-spaced-equals {spaces around = are closed up} -body {
    vemora::cutter::cut sram1k_dout_drv -netlist [variant sram1k_sense_amp spaced {
        {GND GND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1} {GND GND sky130_fd_pr__nfet_01v8 W = 0.65 L= 0.15  m =1}
    }]
} -result {* sram1k_dout_drv: X1007 X1008 of sky130_fd_bd_sram__openram_sense_amp in spaced.spice
.subckt sram1k_dout_drv A Z VDD VSS
X1007 VDD A Z VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=1
X1008 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1
.ends sram1k_dout_drv
}

test write-file {write puts CELL.sp in the folder} -body {
    set folder [file join $scratch written]
    set path [vemora::cutter::write sram32_dout_drv $folder -netlist [fixture sram32_sense_amp]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [expr {$path eq [file join $folder sram32_dout_drv.sp]}] \
        [expr {$text eq [vemora::cutter::cut sram32_dout_drv -netlist [fixture sram32_sense_amp]]}]
} -result {1 1}

# Failures

test missing-netlist {a netlist that is not there} -body {
    set path [file join $scratch none.spice]
    list [catch {vemora::cutter::cut sram1k_dout_drv -netlist $path} message] \
        [expr {$message eq "ERROR 2203: netlist $path does not exist."}]
} -result {1 1}

test missing-subckt {a netlist without the subcircuit} -body {
    set path [fixture sram1k_pinv_dec_0]
    list [catch {vemora::cutter::cut sram1k_dout_drv -netlist $path} message] \
        [expr {$message eq "ERROR 2208: netlist $path has no subcircuit sky130_fd_bd_sram__openram_sense_amp."}]
} -result {1 1}

test missing-device {a subcircuit without X1008} -body {
    set path [variant sram1k_sense_amp no_x1008 {
        {X1008 DOUT dint_bar GND GND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1} {}
    }]
    list [catch {vemora::cutter::cut sram1k_dout_drv -netlist $path} message] \
        [expr {$message eq "ERROR 2210: netlist $path: subcircuit sky130_fd_bd_sram__openram_sense_amp has no device X1008."}]
} -result {1 1}

test internal-node {a kept device on an unmapped node} -body {
    set path [variant sram32_sense_amp internal {
        {X1008 dout dint_bar gnd} {X1008 dout dint gnd}
    }]
    list [catch {vemora::cutter::cut sram32_dout_drv -netlist $path} message] \
        [expr {$message eq "ERROR 2211: netlist $path: device X1008 of sense_amp connects to internal node dint, which is none of the ports of sram32_dout_drv."}]
} -result {1 1}

test missing-ends {a subcircuit that is never closed} -body {
    set path [variant sram32_sense_amp open {{.ENDS sense_amp} {}}]
    list [catch {vemora::cutter::cut sram32_dout_drv -netlist $path} message] \
        [expr {$message eq "ERROR 2209: netlist $path: subcircuit sense_amp has no .ends."}]
} -result {1 1}

test leading-continuation {a continuation line at the top of a file} -body {
    set path [variant sram32_sense_amp leading {{* cut from} {+ cut from}}]
    list [catch {vemora::cutter::cut sram32_dout_drv -netlist $path} message] \
        [expr {$message eq "ERROR 2204: netlist $path line 1 continues no earlier line."}]
} -result {1 1}

test no-pdk-root {the kit netlist needs PDK_ROOT} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    vemora::cutter::cut sram1k_wl_drv
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {ERROR 2202: PDK_ROOT is not set, so the kit netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice cannot be found.}

# Kit netlists. These fail, not skip, when PDK_ROOT is not set.

test kit-sram1k-dout {1-kbyte dout driver from the kit} -body {
    vemora::cutter::cut sram1k_dout_drv
} -result {* sram1k_dout_drv: X1007 X1008 of sky130_fd_bd_sram__openram_sense_amp in sky130_sram_1kbyte_1rw1r_32x256_8.spice
.subckt sram1k_dout_drv A Z VDD VSS
X1007 VDD A Z VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=1
X1008 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1
.ends sram1k_dout_drv
}

test kit-sram32-dout {32-word dout driver from the kit} -body {
    vemora::cutter::cut sram32_dout_drv
} -result {* sram32_dout_drv: X1007 X1008 of sense_amp in sram_1rw1r_32_256_8_sky130.spice
.subckt sram32_dout_drv A Z VDD VSS
X1007 VDD A Z VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=1 mult=1
X1008 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1 mult=1
.ends sram32_dout_drv
}

test kit-sram1k-wordline {1-kbyte wordline driver from the kit} -body {
    vemora::cutter::cut sram1k_wl_drv
} -result {* sram1k_wl_drv: Xpinv_pmos Xpinv_nmos of pinv_dec_0 in sky130_sram_1kbyte_1rw1r_32x256_8.spice
.subckt sram1k_wl_drv A Z VDD VSS
Xpinv_pmos Z A VDD VDD sky130_fd_pr__pfet_01v8 m=1 w=7.0 l=0.15
Xpinv_nmos Z A VSS VSS sky130_fd_pr__nfet_01v8 m=1 w=7.0 l=0.15
.ends sram1k_wl_drv
}

test same-dout {the two dout drivers differ only in mult=1} -body {
    vemora::cutter::same_devices sram1k_dout_drv sram32_dout_drv
} -result 1

test same-dout-wordline {a dout driver is not the wordline driver} -body {
    vemora::cutter::same_devices sram1k_dout_drv sram1k_wl_drv
} -result 0

# The cut driver in ngspice with the tt models. Z must sit near the rails at
# A = 0 V and A = 1.8 V.

test ngspice-inverts {the cut 1-kbyte dout driver inverts} -body {
    set folder [file join $scratch ngspice]
    vemora::cutter::write sram1k_dout_drv $folder
    set deck [list "* sram1k_dout_drv at A = 0 V and 1.8 V" {*}[vemora::kit::corner_lines tt] \
        ".include sram1k_dout_drv.sp" \
        "Vdd vdd 0 1.8" \
        "Va a 0 0" \
        "X1 a z vdd 0 sram1k_dout_drv" \
        ".dc Va 0 1.8 1.8" \
        ".meas dc z_high find v(z) at=0" \
        ".meas dc z_low find v(z) at=1.8" \
        ".end"]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    if {![regexp -line {^\s*z_high\s*=\s*(\S+)} $output -> high]
            || ![regexp -line {^\s*z_low\s*=\s*(\S+)} $output -> low]} {
        error "no measures in the ngspice output:\n$output"
    }
    list [expr {$high > 1.7}] [expr {$low < 0.1}]
} -result {1 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
