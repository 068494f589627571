# Elmore delay and the single pole with time constant T_D

namespace eval vemora::elmore {}

# Pole terms are positive here and in the other models: the impulse response
# is the sum of k e^(-p t) over the model's poles p and residues k. ARGS is
# the optional origin of the moments (net NET node NODE) that errors name.
proc vemora::elmore::model {moments args} {
    set at [vemora::moments::origin $args]
    lassign $moments m0 m1
    if {![vemora::moments::finite $m0] || !($m0 > 0)} {
        vemora::error 1901 "${at}m0 = '$m0' is not a positive number, so the node has no Elmore delay."
    }
    if {[vemora::moments::finite $m1] && $m1 == 0} {
        vemora::error 1901 "$at[vemora::moments::no_charge_text] It has no Elmore delay."
    }
    if {![vemora::moments::finite $m1] || !($m1 < 0)} {
        vemora::error 1901 "${at}m1 = '$m1' is not a negative number, so the node has no Elmore delay."
    }
    set td [expr {-double($m1) / $m0}]
    set pole [expr {1.0 / $td}]
    dict create metric elmore status ok order 1 td [expr {-double($m1)}] \
        poles [list $pole] residues [list [expr {$m0 * $pole}]]
}
