# Elmore delay and the single pole with time constant T_D

namespace eval vemora::elmore {}

# Pole terms are positive here and in the other models: the impulse response
# is the sum of k e^(-p t) over the model's poles p and residues k.
proc vemora::elmore::model {moments} {
    lassign $moments m0 m1
    if {![string is double -strict $m1] || !($m1 < 0)} {
        vemora::error 1901 "m1 = $m1 is not negative, so the node has no Elmore delay."
    }
    set td [expr {-double($m1) / $m0}]
    set pole [expr {1.0 / $td}]
    dict create metric elmore status ok order 1 td [expr {-double($m1)}] \
        poles [list $pole] residues [list [expr {$m0 * $pole}]]
}
