package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora
source [file join $root tests tools.tcl]

# The library of `make library`, which `make test` writes before this file runs
set library [file join $root build lib tt vemora_drivers.lib]
set cells {sram1k_dout_drv sram32_dout_drv sram1k_wl_drv}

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

test library-3 {abc -liberty maps y1 = !a and y2 = a onto the library} -body {
    mapping_problems [built] abc
} -result {}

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

test library-5 {the cut netlists signoff simulates are there, with ports A Z VDD VSS} -body {
    lmap cell $cells {
        set channel [open [file join $root build tt $cell.sp]]
        set text [read $channel]
        close $channel
        regexp -line -nocase "^\\.subckt $cell A Z VDD VSS\$" $text
    }
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
