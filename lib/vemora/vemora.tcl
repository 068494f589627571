# Vemora: wire delay models for the nets off the sky130 SRAM macros
package require Tcl 8.6

namespace eval vemora {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable libdir [file join $root lib vemora]
}

foreach module {cmdargs units liberty liberty_writer liberty_tables liberty_lookup spef spef_writer rctree moments elmore pade twopole response template rcnet kit spice charge truth cutter characterize senseamp waveform driven gate opensta dcalc study commands} {
    set path [file join $::vemora::libdir $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset module path

package provide vemora 0.1
