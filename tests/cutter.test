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

test cells {the three driver cells, then the four kit cells} -body {
    vemora::cutter::cells
} -result {sram1k_dout_drv sram32_dout_drv sram1k_wl_drv sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}

test cells-split {drivers and kit cells each on their own list} -body {
    list [vemora::cutter::drivers] [vemora::cutter::kit_cells]
} -result {{sram1k_dout_drv sram32_dout_drv sram1k_wl_drv} {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}}

test origin-dout {the 1-kbyte dout driver row} -body {
    vemora::cutter::origin sram1k_dout_drv
} -result {netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice subckt sky130_fd_bd_sram__openram_sense_amp devices {X1007 X1008} ports {A dint_bar Z DOUT VDD VDD VSS GND}}

test origin-wordline {the wordline driver row} -body {
    vemora::cutter::origin sram1k_wl_drv
} -result {netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice subckt pinv_dec_0 devices {Xpinv_pmos Xpinv_nmos} ports {A A Z Z VDD vdd VSS gnd}}

test origin-unknown {an unknown cell lists the known ones} -body {
    vemora::cutter::origin sram1k_din_drv
} -returnCodes error -result {ERROR 2201: unknown cell 'sram1k_din_drv' (known cells: sram1k_dout_drv, sram32_dout_drv, sram1k_wl_drv, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1).}

test cut-unknown {cut rejects an unknown cell too} -body {
    vemora::cutter::cut inv -netlist [fixture sram1k_sense_amp]
} -returnCodes error -result {ERROR 2201: unknown cell 'inv' (known cells: sram1k_dout_drv, sram32_dout_drv, sram1k_wl_drv, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1).}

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

# Kit cells, read whole

proc four {} {
    fixture sky130_fd_sc_hd_four
}

test kit-cut-buf {buf_1 keeps its internal node and the kit's port order} -body {
    vemora::cutter::cut sky130_fd_sc_hd__buf_1 -netlist [four]
} -result {* sky130_fd_sc_hd__buf_1: the whole subcircuit in sky130_fd_sc_hd_four.spice
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends sky130_fd_sc_hd__buf_1
}

test kit-cut-nand2 {nand2_1 keeps the stack node between its NMOS} -body {
    vemora::cutter::cut sky130_fd_sc_hd__nand2_1 -netlist [four]
} -result {* sky130_fd_sc_hd__nand2_1: the whole subcircuit in sky130_fd_sc_hd_four.spice
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__nand2_1
}

test kit-cut-ports {inv_1 and nor2_1 keep their ports and every device} -body {
    lmap cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1} {
        set lines [split [string trimright [vemora::cutter::cut $cell -netlist [four]] \n] \n]
        list [lindex $lines 1] [llength [lsearch -all -regexp $lines {^X\d+ }]] [lindex $lines end]
    }
} -result {{{.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} 2 {.ends sky130_fd_sc_hd__inv_1}} {{.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y} 4 {.ends sky130_fd_sc_hd__nor2_1}}}

# The fixture must stay a true copy, so each cell from it is compared with
# the same cell read from the kit, header line aside.
test kit-cut-same {each kit cell reads the same from the fixture and from the kit netlist} -body {
    lmap cell [vemora::cutter::kit_cells] {
        expr {[lrange [split [vemora::cutter::cut $cell] \n] 1 end]
            eq [lrange [split [vemora::cutter::cut $cell -netlist [four]] \n] 1 end]}
    }
} -result {1 1 1 1}

test kit-origin {a kit cell comes from the kit netlist under its own name} -body {
    vemora::cutter::origin sky130_fd_sc_hd__nor2_1
} -result {netlist sky130_fd_sc_hd.spice subckt sky130_fd_sc_hd__nor2_1}

test kit-write {write puts the kit cell in CELL.sp, the same text as cut} -body {
    set folder [file join $scratch kit_written]
    set path [vemora::cutter::write sky130_fd_sc_hd__nand2_1 $folder -netlist [four]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [expr {$path eq [file join $folder sky130_fd_sc_hd__nand2_1.sp]}] \
        [expr {$text eq [vemora::cutter::cut sky130_fd_sc_hd__nand2_1 -netlist [four]]}]
} -result {1 1}

test kit-missing-cell {a netlist without the kit cell fails naming both} -body {
    set path [fixture sram1k_sense_amp]
    list [catch {vemora::cutter::cut sky130_fd_sc_hd__buf_1 -netlist $path} message] \
        [expr {$message eq "ERROR 2208: netlist $path has no subcircuit sky130_fd_sc_hd__buf_1."}]
} -result {1 1}

test kit-missing-port {a subcircuit short of a port fails naming the port} -body {
    set path [variant sky130_fd_sc_hd_four no_vnb {
        {.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y} {.subckt sky130_fd_sc_hd__nand2_1 A B VGND VPB VPWR Y}
    }]
    list [catch {vemora::cutter::cut sky130_fd_sc_hd__nand2_1 -netlist $path} message] \
        [expr {$message eq "ERROR 2219: netlist $path: subcircuit sky130_fd_sc_hd__nand2_1 has no port VNB."}]
} -result {1 1}

test kit-extra-port {a subcircuit with a port the cell does not have fails naming the port} -body {
    set path [variant sky130_fd_sc_hd_four extra_c {
        {.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y} {.subckt sky130_fd_sc_hd__nor2_1 A B C VGND VNB VPB VPWR Y}
    }]
    list [catch {vemora::cutter::cut sky130_fd_sc_hd__nor2_1 -netlist $path} message] \
        [expr {$message eq "ERROR 2219: netlist $path: subcircuit sky130_fd_sc_hd__nor2_1 has a port C that the cell does not know."}]
} -result {1 1}

test kit-missing-ends {a kit subcircuit that is never closed} -body {
    set path [variant sky130_fd_sc_hd_four open_nor2 {
        "X3 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends" "X3 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    }]
    list [catch {vemora::cutter::cut sky130_fd_sc_hd__nor2_1 -netlist $path} message] \
        [expr {$message eq "ERROR 2209: netlist $path: subcircuit sky130_fd_sc_hd__nor2_1 has no .ends."}]
} -result {1 1}

# Ports and instance lines

test netlist-ports {the ports of a written kit cell, and a text without its .subckt line} -body {
    set text [vemora::cutter::cut sky130_fd_sc_hd__nand2_1 -netlist [four]]
    list [vemora::cutter::netlist_ports sky130_fd_sc_hd__nand2_1 $text] \
        [catch {vemora::cutter::netlist_ports sky130_fd_sc_hd__nor2_1 $text} message] $message
} -result {{A B VGND VNB VPB VPWR Y} 1 {ERROR 2218: the netlist of sky130_fd_sc_hd__nor2_1 has no .subckt line for it.}}

test instance-kit {inputs, output and supplies land on their nodes in the kit's port order} -body {
    list [vemora::cutter::instance Xdrv sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y} {A a B vdd} z {vdd vdd vss vss}] \
        [vemora::cutter::instance Xdrv sram1k_dout_drv {A Z VDD VSS} {A a} z {vdd vdd vss vss}]
} -result {{Xdrv a vdd vss vss vdd vdd z sky130_fd_sc_hd__nand2_1} {Xdrv a z vdd vss sram1k_dout_drv}}

test instance-unknown-port {a port that is no input given, output or supply fails naming it} -body {
    catch {vemora::cutter::instance Xdrv sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y} {A a} z {vdd vdd vss vss}} message
    set message
} -result {ERROR 2217: sky130_fd_sc_hd__nand2_1: port B is neither an input given, the output nor a supply.}

# Logic

test evaluate-functions {every cell's function on every input vector, A changing fastest} -body {
    set rows {}
    foreach {function inputs} {A {A} !A {A} !(A&B) {A B} !(A|B) {A B} A^B {A B} !A&B|A&!B {A B}} {
        set row {}
        for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
            set values {}
            foreach input $inputs {
                dict set values $input [expr {($vector >> [dict size $values]) & 1}]
            }
            lappend row [vemora::cutter::evaluate $function $values]
        }
        lappend rows $row
    }
    set rows
} -result {{0 1} {1 0} {1 1 1 0} {1 0 0 0} {0 1 1 0} {0 1 1 0}}

test evaluate-table {the function of each of the seven cells gives its logic} -body {
    lmap cell [vemora::cutter::cells] {
        set function [dict get [vemora::cutter::logic $cell] function]
        list $function [vemora::cutter::evaluate $function {A 0 B 1}] [vemora::cutter::evaluate $function {A 1 B 1}]
    }
} -result {{!A 1 0} {!A 1 0} {!A 1 0} {A 0 1} {!A 1 0} {!(A&B) 1 0} {!(A|B) 0 0}}

test evaluate-garbled {a garbled function fails} -body {
    lmap function {A+B A& (A|B {} {A B} {[exit]} A! () A&&B} {
        catch {vemora::cutter::evaluate $function {A 1 B 0}} message options
        lindex [dict get $options -errorcode] 1
    }
} -result {2214 2214 2214 2214 2214 2214 2214 2214 2214}

test evaluate-number {a digit run is no pin name and no Liberty constant, so 1A and 2 fail} -body {
    lmap function {1A 2} {
        if {![catch {vemora::cutter::evaluate $function {A 1 B 0}} message options]} {
            list ok $message
        } else {
            lindex [dict get $options -errorcode] 1
        }
    }
} -result {2214 2214}

test evaluate-values {a missing pin value, or one that is not 0 or 1, fails naming the pin} -body {
    lmap values {{A 1} {A 1 B 2} {A 1 B {}}} {
        catch {vemora::cutter::evaluate !(A&B) $values} message
        set message
    }
} -result {{ERROR 2214: function '!(A&B)' needs a value of B.} {ERROR 2214: pin B of '!(A&B)' is '2', not 0 or 1.} {ERROR 2214: pin B of '!(A&B)' is '', not 0 or 1.}}

# Arcs

test arcs-when {each arc's pin, side, when and sense} -body {
    lmap cell [vemora::cutter::kit_cells] {
        lmap arc [vemora::cutter::arcs $cell] {
            list [dict get $arc pin] [dict get $arc side] [dict get $arc when] [dict get $arc sense]
        }
    }
} -result {{{A {} {} positive_unate}} {{A {} {} negative_unate}} {{A {B 1} B negative_unate} {B {A 1} A negative_unate}} {{A {B 0} !B negative_unate} {B {A 0} !A negative_unate}}}

test arcs-drivers {every driver has one inverting arc from A with nothing at the side} -body {
    lmap cell [vemora::cutter::drivers] {
        vemora::cutter::arcs $cell
    }
} -result [lrepeat 3 {{pin A side {} when {} sense negative_unate}}]

test arc-stuck {a side state that holds the output fails naming the arc} -body {
    lmap {cell pin side} {sky130_fd_sc_hd__nand2_1 A {B 0} sky130_fd_sc_hd__nor2_1 A {B 1}} {
        catch {vemora::cutter::arc $cell $pin $side} message
        set message
    }
} -result {{ERROR 2216: sky130_fd_sc_hd__nand2_1 arc from A to Y with B=0: Y stays at 1, so the arc cannot switch.} {ERROR 2216: sky130_fd_sc_hd__nor2_1 arc from A to Y with B=1: Y stays at 0, so the arc cannot switch.}}

test arc-wrong-pins {a side state with the wrong pins, or an unknown input, fails} -body {
    lmap {cell pin side} {
        sky130_fd_sc_hd__nand2_1 A {C 1}
        sky130_fd_sc_hd__nand2_1 A {}
        sky130_fd_sc_hd__nand2_1 A {A 1 B 1}
        sky130_fd_sc_hd__inv_1 A {B 1}
        sky130_fd_sc_hd__nor2_1 C {A 0}
    } {
        catch {vemora::cutter::arc $cell $pin $side} message options
        lindex [dict get $options -errorcode] 1
    }
} -result {2215 2215 2215 2215 2215}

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
