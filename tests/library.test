package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora
source [file join $root tests tools.tcl]

# The library of `make library`, which `make test` writes before this file runs
set library [file join $root build lib tt vemora.lib]
set cells {sram1k_dout_drv sram32_dout_drv sram1k_wl_drv}
set receivers {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}

proc built {} {
    if {![file isfile $::library]} {
        error "$::library is missing: run make library first"
    }
    return $::library
}

test library-1 {OpenSTA and Yosys read the written library with no warning or error} -body {
    reader_problems [built]
} -result {}

test library-2 {Yosys maps y1 = !a and y2 = a onto the library's own cells by their functions} -body {
    mapping_problems [built] extract
} -result {}

test library-3 {abc -liberty maps the chain, buffer, NAND and NOR of gates.v onto the library} -body {
    mapping_problems [built] abc
} -result {}

# Each copy with one receiver taken out still holds three cell classes that
# synthesis may use (the drivers are dont_use), and y_buf is a plain wire
# after synth, so the same gates.v is mapped onto each copy.
foreach receiver $receivers {
    test library-3-without-[string range $receiver [string length sky130_fd_sc_hd__] end] \
            "abc -liberty still maps gates.v with $receiver taken out of the library" -setup {
        set folder [file join [temporaryDirectory] library_left_out_[pid]]
        file mkdir $folder
    } -body {
        set copy [file join $folder $receiver.lib]
        liberty_without [built] $receiver $copy
        set problems {}
        set others [lsearch -all -inline -exact -not [liberty_cells [built]] $receiver]
        if {[lsort [liberty_cells $copy]] ne [lsort $others]} {
            lappend problems "the copy holds [liberty_cells $copy], not $others"
        }
        concat $problems [mapping_problems $copy abc]
    } -cleanup {
        file delete -force $folder
    } -result {}
}

test library-4 {every cell has both arcs and both slews over at least 5 slews and 8 loads from 1 fF to 1 pF} -body {
    set problems {}
    foreach cell $cells {
        set tables [vemora::liberty::read_tables [built] $cell]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set table [dict get $tables arcs Z A $name]
            set slews [dict get $table index_1]
            set loads [dict get $table index_2]
            if {[llength $slews] < 5 || [llength $loads] < 8
                    || abs([lindex $loads 0] - 1e-15) > 1e-21 || abs([lindex $loads end] - 1e-12) > 1e-18} {
                lappend problems "$cell $name: [llength $slews] slews, loads [lindex $loads 0] to [lindex $loads end]"
            }
        }
    }
    set problems
} -result {}

# The text of one cell group of the built library
proc cell_text {cell} {
    set channel [open [built]]
    set text [read $channel]
    close $channel
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} {
        error "[built] has no cell $cell"
    }
    set end [string first "\n  \}\n" $text $start]
    string range $text $start $end
}

test library-receiver-arcs {each receiver arc has its sense and the side state in its when, in timing and internal_power} -body {
    set found {}
    foreach receiver $receivers {
        set text [cell_text $receiver]
        set arcs [regexp -all -inline {related_pin : "(\w+)" ;\s+timing_sense : (\w+) ;\s+timing_type : combinational ;\s+(?:when : "([^"]*)" ;)?} $text]
        set powers [regexp -all -inline {internal_power \(\) \{\s+related_pin : "(\w+)" ;\s+(?:when : "([^"]*)" ;)?} $text]
        lappend found [string range $receiver 17 end] \
            [lmap {all pin sense when} $arcs {list $pin $sense $when}] \
            [lmap {all pin when} $powers {list $pin $when}]
    }
    set found
} -result {buf_1 {{A positive_unate {}}} {{A {}}} inv_1 {{A negative_unate {}}} {{A {}}} nand2_1 {{A negative_unate B} {B negative_unate A}} {{A B} {B A}} nor2_1 {{A negative_unate !B} {B negative_unate !A}} {{A !B} {B !A}}}

test library-nand2-leakage {nand2_1 is written with four distinct leakage states, one for each input vector} -body {
    set states [regexp -all -inline {leakage_power \(\) \{\s+when : "([^"]+)" ;\s+value : (\S+) ;} \
        [cell_text sky130_fd_sc_hd__nand2_1]]
    set values [lmap {all when value} $states {set value}]
    list [lmap {all when value} $states {set when}] [llength [lsort -unique -real $values]] \
        [expr {[lsearch -exact -real $values [tcl::mathfunc::max {*}$values]] == 3}]
} -result {{!A&!B A&!B !A&B A&B} 4 1}

test library-dont-use {the drivers are dont_use and the receivers are not} -body {
    lmap cell [concat $cells $receivers] {
        regexp {\n    dont_use : true ;} [cell_text $cell]
    }
} -result {1 1 1 0 0 0 0}

test library-5 {the netlists signoff simulates are there: the cut drivers with ports A Z VDD VSS, the kit cells with the kit's ports} -body {
    lmap cell [concat $cells $receivers] {
        set channel [open [file join $root build tt $cell.sp]]
        set text [read $channel]
        close $channel
        set ports [expr {$cell in $cells ? "A Z VDD VSS" : [dict get {
            sky130_fd_sc_hd__buf_1 {A VGND VNB VPB VPWR X}
            sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}
            sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y}
            sky130_fd_sc_hd__nor2_1 {A B VGND VNB VPB VPWR Y}
        } $cell]}]
        regexp -line "^\\.subckt $cell $ports\$" $text
    }
} -result {1 1 1 1 1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
