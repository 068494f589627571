#!/usr/bin/env tclsh
# OpenSTA prima against dmp_ceff_elmore on every case behind sram1k_dout_drv
# (tclsh scripts/prima.tcl, after make library)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

vemora::study::use_macro
set library [file join $root build lib tt vemora.lib]
set header [vemora::liberty::read_header $library]
set transition [dict get [vemora::senseamp::input_slew tt] full_transition]
set transitions [dict create rise [vemora::liberty::slew $header $transition rise] \
    fall [vemora::liberty::slew $header $transition fall]]

set jobs {}
foreach base [vemora::study::cases [file join $root tests cases]] {
    set tree [vemora::rctree::build [lindex [vemora::spef::read $base.spef] 0]]
    set view [vemora::opensta::driver_view $tree sram1k_dout_drv $library $transitions]
    foreach engine {dmp_ceff_elmore prima} {
        lappend jobs [list "sta [file tail $base] $engine" $tree $view $engine]
    }
}
set results [vemora::opensta::run_all $jobs]

set points 0
set largest 0.0
set pi_lines 0
foreach {elmore prima} $results {
    dict for {edge pins} [dict get $elmore arrivals] {
        dict for {pin values} $pins {
            lassign $values time slew
            lassign [dict get $prima arrivals $edge $pin] prima_time prima_slew
            set largest [expr {max($largest, abs($prima_time - $time), abs($prima_slew - $slew))}]
            incr points
        }
    }
    dict for {edge arc} [dict get $prima arcs] {
        if {[dict exists $arc ceff]} {
            incr pi_lines
        }
    }
}
puts [format "prima against dmp_ceff_elmore: %d arrivals and slews over %d nets, largest difference %.3g ps; report_dcalc printed a pi model on %d of %d prima arcs (two edges a net)" \
    $points [expr {[llength $results] / 2}] [expr {1e12 * $largest}] $pi_lines [llength $results]]
