package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

# The driver's tables and input slew come from the ngspice cache under
# build/, as the driven bench takes them.
set cell sram1k_dout_drv
set corner tt
set result [vemora::characterize::run $cell $corner]
set transition [dict get [vemora::senseamp::input_slew $corner] full_transition]
foreach edge {fall rise} {
    set tables($edge) [vemora::gate::table $result $edge]
}

proc ps {seconds} {
    format %.2f [expr {1e12 * $seconds}]
}

# Whether the crossing into the pi lies strictly after the one into the
# near capacitance and before the one into the total
proc in_order {near into_pi total} {
    expr {$near < $into_pi && $into_pi < $total}
}

proc order_words {near into_pi total} {
    if {[in_order $near $into_pi $total]} {
        return ok
    }
    format "C1 %s ps, pi %s ps, total %s ps" [ps $near] [ps $into_pi] [ps $total]
}

# Driver-pin 10 % crossings of the case net's Thevenin, the one looked up
# at its Ceff, into C1, into the pi and into the total
proc pin_crossings {case edge} {
    set base [file join $::root tests cases $case]
    lassign [vemora::study::case_moments $base 0.0] tree
    set pi [vemora::gate::pi_model $tree]
    set slew [vemora::liberty::slew [dict get $::result header] $::transition [vemora::driven::input_edge $edge]]
    set table $::tables($edge)
    lassign [vemora::gate::ceff $table $slew $pi $case] ceff
    set thevenin [vemora::gate::lookup $table $slew $ceff]
    set rd [dict get $thevenin rd]
    list [vemora::gate::delay $thevenin [vemora::gate::lumped_model $rd [dict get $pi c1]] 0.1] \
        [vemora::gate::delay $thevenin [vemora::gate::pi_pin_model $rd $pi] 0.1] \
        [vemora::gate::delay $thevenin [vemora::gate::lumped_model $rd [dict get $pi total]] 0.1]
}

foreach case {balanced_1 balanced_3} {
    foreach edge {fall rise} {
        test a10-bracket-$case-$edge "behind $cell at $corner, output $edge, the pin of $case crosses 10 % into its pi between C1 and the total" -body {
            order_words {*}[pin_crossings $case $edge]
        } -result ok
    }
}

test a10-bracket-planted {the same crossings with C1 and the total swapped are out of order} -body {
    lassign [pin_crossings balanced_3 fall] near into_pi total
    list [in_order $near $into_pi $total] [in_order $total $into_pi $near]
} -result {1 0}

test a10-bracket-strict {the order is strict, and a crossing outside either end fails} -body {
    list [in_order 1.0 2.0 3.0] [in_order 1.0 1.0 3.0] [in_order 1.0 3.0 3.0] \
        [in_order 1.0 0.5 3.0] [in_order 1.0 3.5 3.0]
} -result {1 0 0 0 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
