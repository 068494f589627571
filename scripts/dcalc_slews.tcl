#!/usr/bin/env tclsh
# The dcalc comparison and dmp_ceff_elmore against ngspice at input slews of
# 40 ps and 300 ps as well as the sense amplifier's own
# (tclsh scripts/dcalc_slews.tcl, after make library)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

vemora::study::use_macro
set corner tt
set library [file join $root build lib $corner vemora.lib]
set header [vemora::liberty::read_header $library]
set own [dict get [vemora::senseamp::input_slew $corner] full_transition]
set cases [file join $root tests cases]

# The recommended metric comes from the sense amplifier's own edge. The
# other slews use the driven runs without their control runs, because the
# engines are held to the driven crossings themselves.
set study [vemora::driven::run $cases $corner $own [file join $root build dcalc_slews $corner own]]
lassign [vemora::driven::recommend [vemora::driven::scores [dict get $study rows]] $vemora::driven::metrics] best
puts "recommended metric at the sense amplifier's edge: $best"

foreach {name transition} [list 40ps [vemora::liberty::full_transition $header 40e-12 rise] \
        own $own 300ps [vemora::liberty::full_transition $header 300e-12 rise]] {
    if {$name eq "own"} {
        set truths [dict get $study truths]
    } else {
        set directory [file join $root build dcalc_slews $corner $name]
        set truths [vemora::driven::unchecked_truths [vemora::driven::simulate $cases $corner $transition $directory]]
        if {[catch {vemora::driven::run $cases $corner $transition $directory} message]} {
            puts "input $name: the driven control run fails: $message"
        } else {
            puts "input $name: the driven control runs pass"
        }
    }
    set run [vemora::dcalc::run $truths $best $corner $transition $library]
    set slew [format %.2f [expr {1e12 * [dict get $run transitions rise]}]]

    set worst [vemora::dcalc::worst [dict get $run dcalc_rows] pct]
    puts [format "input %s ps: dcalc worst %.2f %% (%s %s %s output %s), %d points" $slew [dict get $worst value] \
        [dict get $worst cell] [dict get $worst case] [dict get $worst node] [dict get $worst edge] \
        [llength [dict get $run dcalc_rows]]]

    # each engine against ngspice at the larger of 5 % and 2 ps
    foreach engine $vemora::opensta::engines {
        set rows [vemora::study::where [dict get $run engine_rows] engine $engine]
        set misses {}
        foreach row $rows {
            set error [expr {[dict get $row sta] - [dict get $row measured]}]
            if {abs($error) > max(0.05 * [dict get $row measured], 2e-12)} {
                lappend misses [format "%s %s %s %s %+.2f %% (%.1f ps)" [dict get $row cell] [dict get $row case] \
                    [dict get $row node] [dict get $row edge] [dict get $row delay_error] [expr {1e12 * $error}]]
            }
        }
        set errors [lmap row $rows {dict get $row delay_error}]
        lassign [vemora::dcalc::spread $errors] signed median
        puts [format "input %s ps: %s meets 5 %% or 2 ps at %d of %d points, worst %+.2f %%, median %.2f %%" \
            $slew $engine [expr {[llength $rows] - [llength $misses]}] [llength $rows] $signed $median]
        foreach miss [lrange $misses 0 5] {
            puts "    miss: $miss"
        }
        if {[llength $misses] > 6} {
            puts "    and [expr {[llength $misses] - 6}] more"
        }
    }
}
