# Step responses of the pole-residue models and their delays

namespace eval vemora::response {
    variable root_tolerance 1e-12
    variable root_iterations 100
    variable bracket_doublings 200
    variable claim_share 0.01
}

# y(t) = 1 - sum (k/p) e^(-p t) for a unit step
proc vemora::response::step_value {model t} {
    set value 1.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set value [expr {$value - $residue / $pole * exp(-$pole * $t)}]
    }
    return $value
}

proc vemora::response::check_alpha {alpha} {
    if {![string is double -strict $alpha] || !($alpha > 0 && $alpha < 1)} {
        vemora::error 2001 "alpha '$alpha' is not a number between 0 and 1."
    }
}

proc vemora::response::check_model {model} {
    if {[dict get $model status] ne "ok"} {
        vemora::error 2002 "a [dict get $model metric] model flagged [dict get $model status] has no delay."
    }
    set poles [dict get $model poles]
    set residues [dict get $model residues]
    if {[llength $poles] == 0 || [llength $poles] != [llength $residues]} {
        vemora::error 2005 "a [dict get $model metric] model has poles {$poles} and residues {$residues}."
    }
    foreach pole $poles residue $residues {
        if {![string is double -strict $pole] || !($pole > 0 && $pole < Inf)
                || ![string is double -strict $residue] || $residue != $residue} {
            vemora::error 2005 "a [dict get $model metric] model has the pole $pole with residue $residue; poles must be positive and finite."
        }
    }
}

# Time at which the step response first reaches alpha. The models have at
# most two real poles, so the response has at most one turning point and
# crosses any alpha in (0, 1) once, or starts above it. Newton steps stay
# inside a bracket and fall back to bisection where they would leave it.
proc vemora::response::step_root {model alpha} {
    variable root_tolerance
    variable root_iterations
    variable bracket_doublings
    check_alpha $alpha
    check_model $model
    set poles [dict get $model poles]
    set residues [dict get $model residues]
    set shares [lmap pole $poles residue $residues {expr {$residue / $pole}}]

    # A model with a direct share of the step may be past alpha at t = 0.
    if {[step_value $model 0.0] >= $alpha} {
        return 0.0
    }

    # bracket
    set low 0.0
    set high [expr {1.0 / [tcl::mathfunc::min {*}$poles]}]
    set doublings 0
    while {[step_value $model $high] < $alpha} {
        set low $high
        set high [expr {2.0 * $high}]
        if {[incr doublings] > $bracket_doublings} {
            vemora::error 2003 "the step response does not reach $alpha within $high s."
        }
    }

    # Newton inside the bracket, from the pole with the largest share k/p of
    # the response alone where that share passes 1 - alpha, else from the
    # model's Elmore delay
    set largest [lsearch -exact $shares [tcl::mathfunc::max {*}$shares]]
    set main_pole [lindex $poles $largest]
    set main_share [lindex $shares $largest]
    if {$main_share > 1.0 - $alpha} {
        set t [expr {log($main_share / (1.0 - $alpha)) / $main_pole}]
    } else {
        set elmore 0.0
        foreach pole $poles share $shares {
            set elmore [expr {$elmore + $share / $pole}]
        }
        set t [expr {-$elmore * log(1.0 - $alpha)}]
    }
    if {!($t > $low && $t < $high)} {
        set t $high
    }
    for {set iteration 1} {$iteration <= $root_iterations} {incr iteration} {
        set excess [expr {1.0 - $alpha}]
        set slope 0.0
        foreach pole $poles residue $residues share $shares {
            set decay [expr {exp(-$pole * $t)}]
            set excess [expr {$excess - $share * $decay}]
            set slope [expr {$slope + $residue * $decay}]
        }
        if {$excess < 0} {
            set low $t
        } else {
            set high $t
        }
        # A converged Newton step can land on the bracket's end in rounding,
        # so convergence is tested before the bracket.
        set next [expr {$slope > 0 ? $t - $excess / $slope : $low}]
        if {abs($next - $t) <= $root_tolerance * $t} {
            return $next
        }
        if {!($next > $low && $next < $high)} {
            set next [expr {0.5 * ($low + $high)}]
            if {$high - $low <= $root_tolerance * $next} {
                return $next
            }
        }
        set t $next
    }
    vemora::error 2004 "the step root at alpha $alpha did not converge in $root_iterations iterations."
}

# The explicit delay of the stable two-pole model: the first-order t1 of the
# paper's equation 34 and one Newton-Raphson step from it, equation 35. t1 is
# clamped to 0 where the logarithm has a non-positive argument or gives a
# negative time. Where the slope at t1 is not positive the Newton step is
# undefined, so tnr stays at t1 and the node is flagged (stepped 0).
proc vemora::response::explicit_step {model alpha} {
    check_alpha $alpha
    check_model $model
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    if {$p2 eq ""} {
        set p2 1.0
        set k2 0.0
    }

    # first order
    set clamped 0
    set argument [expr {$k1 / ((1.0 - $alpha) * $p1)}]
    if {$argument > 0} {
        set t1 [expr {log($argument) / $p1}]
    }
    if {!($argument > 0) || $t1 < 0} {
        set t1 0.0
        set clamped 1
    }

    # one Newton-Raphson step
    set first [expr {exp(-$p1 * $t1)}]
    set second [expr {exp(-$p2 * $t1)}]
    set slope [expr {$k1 * $first + $k2 * $second}]
    set tnr $t1
    set stepped 0
    if {$slope > 0} {
        set tnr [expr {$t1 + (($alpha - 1.0) + $k1 / $p1 * $first + $k2 / $p2 * $second) / $slope}]
        set stepped 1
    }
    dict create t1 $t1 clamped $clamped tnr $tnr stepped $stepped
}

# The claim domain: the second exponential of the step response is below 1 %
# of 1 - alpha at the model's own root. It takes the root, never t1 or tnr,
# so a fault in the explicit formula cannot move a node out of the domain.
proc vemora::response::claim_share {model alpha root} {
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    if {$p2 eq ""} {
        return 0.0
    }
    expr {abs($k2 / $p2) * exp(-$p2 * $root) / (1.0 - $alpha)}
}

proc vemora::response::in_claim_domain {model alpha root} {
    variable claim_share
    expr {[claim_share $model $alpha $root] <= $claim_share}
}
