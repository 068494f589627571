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
    bracketed_newton [list [namespace current]::step_excess $model $alpha] $low $high $t "step root at alpha $alpha"
}

proc vemora::response::step_excess {model alpha t} {
    set excess [expr {1.0 - $alpha}]
    set slope 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set decay [expr {exp(-$pole * $t)}]
        set excess [expr {$excess - $residue / $pole * $decay}]
        set slope [expr {$slope + $residue * $decay}]
    }
    list $excess $slope
}

# p1 k1 p2 k2 of a model; a one-pole model gets a second term of k2 = 0
proc vemora::response::two_terms {model} {
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    if {$p2 eq ""} {
        set p2 1.0
        set k2 0.0
    }
    list $p1 $k1 $p2 $k2
}

# The explicit delay of the stable two-pole model: the first-order t1 of the
# paper's equation 34 and one Newton-Raphson step from it, equation 35. t1 is
# clamped to 0 where the logarithm has a non-positive argument or gives a
# negative time. Where the slope at t1 is not positive the Newton step is
# undefined, so tnr stays at t1 and the node is flagged (stepped 0).
proc vemora::response::explicit_step {model alpha} {
    check_alpha $alpha
    check_model $model
    lassign [two_terms $model] p1 k1 p2 k2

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

# Saturated ramps

namespace eval vemora::response {
    variable halley_steps 6
    variable max_transition [expr {2.0 ** 1022}]
}

# e^x - 1 without the loss of digits near x = 0 (Kahan's form)
proc vemora::response::expm1 {x} {
    set u [expr {exp($x)}]
    if {$u == 1.0} {
        return [expr {double($x)}]
    }
    if {$u - 1.0 == -1.0} {
        return -1.0
    }
    expr {($u - 1.0) * $x / log($u)}
}

# A root bracket that has doubled once ends near 2 tt, and a bisection adds
# its two ends, so sums up to 3 tt occur, while ramp_value and ramp_slope
# divide by tt. Up to 2^1022 s the sums stay finite and 1/tt stays a normal
# double, so we refuse longer ramps.
proc vemora::response::check_transition {transition} {
    variable max_transition
    if {![vemora::units::is_decimal $transition] || !($transition > 0)} {
        vemora::error 2006 "ramp transition '$transition' is not a positive number of seconds."
    }
    if {$transition > $max_transition} {
        vemora::error 2008 "ramp transition $transition s is longer than [format %.6g $max_transition] s (2^1022), past which the ramp arithmetic overflows."
    }
}

# How far the node lags its ramp at t up to tt, in seconds: the integral
# of 1 - y over [0, t], sum k/p^2 (1 - e^(-p t)). It tends to the Elmore
# delay and is written with expm1 so that a short t keeps its digits.
proc vemora::response::ramp_lag {model t} {
    set lag 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set lag [expr {$lag - $residue / ($pole * $pole) * [expm1 [expr {-$pole * $t}]]}]
    }
    return $lag
}

# The node voltage under a unit ramp of transition tt, the paper's
# equation 36: the step response averaged over the last tt seconds. The
# terms are written with expm1 so that a short ramp gives back the step.
proc vemora::response::ramp_value {model transition t} {
    if {$t <= 0} {
        return 0.0
    }
    if {$t <= $transition} {
        return [expr {($t - [ramp_lag $model $t]) / $transition}]
    }
    set value [expr {double($transition)}]
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set value [expr {$value + $residue / ($pole * $pole) * exp(-$pole * ($t - $transition))
            * [expm1 [expr {-$pole * $transition}]]}]
    }
    expr {$value / $transition}
}

# dy/dt: the step response over tt up to tt, and the difference of the step
# response at t and t - tt after it
proc vemora::response::ramp_slope {model transition t} {
    if {$t <= 0} {
        return 0.0
    }
    if {$t <= $transition} {
        set slope 1.0
        foreach pole [dict get $model poles] residue [dict get $model residues] {
            set slope [expr {$slope - $residue / $pole}]
        }
        foreach pole [dict get $model poles] residue [dict get $model residues] {
            set slope [expr {$slope - $residue / $pole * [expm1 [expr {-$pole * $t}]]}]
        }
        return [expr {$slope / $transition}]
    }
    set slope 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set slope [expr {$slope - $residue / $pole * exp(-$pole * ($t - $transition))
            * [expm1 [expr {-$pole * $transition}]]}]
    }
    expr {$slope / $transition}
}

# Newton steps on a rising response inside the bracket [low, high], with
# bisection where a step would leave it. EVALUATE T returns y(T) - alpha, or
# a positive multiple of it, and its slope.
proc vemora::response::bracketed_newton {evaluate low high t what} {
    variable root_tolerance
    variable root_iterations
    for {set iteration 1} {$iteration <= $root_iterations} {incr iteration} {
        lassign [{*}$evaluate $t] excess slope
        if {$excess < 0} {
            set low $t
        } else {
            set high $t
        }
        set next [expr {$slope > 0 ? $t - $excess / $slope : $low}]
        if {abs($next - $t) <= $root_tolerance * abs($t)} {
            return $next
        }
        if {!($next > $low && $next < $high)} {
            set next [expr {0.5 * ($low + $high)}]
            if {$high - $low <= $root_tolerance * abs($next)} {
                return $next
            }
        }
        set t $next
    }
    vemora::error 2004 "the $what did not converge in $root_iterations iterations."
}

proc vemora::response::ramp_excess {model alpha transition t} {
    list [expr {[ramp_value $model $transition $t] - $alpha}] [ramp_slope $model $transition $t]
}

# Time at which the node reaches alpha under the ramp, counted from the
# ramp's start. The delay is this less alpha tt.
proc vemora::response::ramp_root {model alpha transition} {
    variable bracket_doublings
    check_alpha $alpha
    check_model $model
    check_transition $transition
    set poles [dict get $model poles]

    set high [expr {$transition + 1.0 / [tcl::mathfunc::min {*}$poles]}]
    set doublings 0
    while {[ramp_value $model $transition $high] < $alpha} {
        set high [expr {2.0 * $high}]
        if {[incr doublings] > $bracket_doublings} {
            vemora::error 2003 "the ramp response does not reach $alpha within $high s."
        }
    }

    # start from the ramp's crossing plus the model's Elmore delay
    set elmore 0.0
    foreach pole $poles residue [dict get $model residues] {
        set elmore [expr {$elmore + $residue / ($pole * $pole)}]
    }
    set t [expr {$alpha * $transition + $elmore}]
    if {!($t > 0 && $t < $high)} {
        set t [expr {0.5 * $high}]
    }
    bracketed_newton [list [namespace current]::ramp_excess $model $alpha $transition] \
        0.0 $high $t "ramp root at alpha $alpha"
}

# tt (y - alpha) and its slope at the delay d from the ramp's own crossing,
# t = alpha tt + d. Up to the ramp's end this is d less the lag, and after
# it the settling form of ramp_value with t - tt = d - (1 - alpha) tt.
# Neither form subtracts alpha tt from a time, so d keeps its digits however
# long the ramp is.
proc vemora::response::delay_excess {model alpha transition delay} {
    set rest [expr {(1.0 - $alpha) * $transition}]
    if {$delay <= $rest} {
        set t [expr {$alpha * $transition + $delay}]
        set excess [expr {$delay - [ramp_lag $model $t]}]
        set slope 1.0
        foreach pole [dict get $model poles] residue [dict get $model residues] {
            set slope [expr {$slope - $residue / $pole * exp(-$pole * $t)}]
        }
        return [list $excess $slope]
    }

    set after [expr {$delay - $rest}]
    set excess $rest
    set slope 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set scale [expr {exp(-$pole * $after) * [expm1 [expr {-$pole * $transition}]]}]
        set excess [expr {$excess + $residue / ($pole * $pole) * $scale}]
        set slope [expr {$slope - $residue / $pole * $scale}]
    }
    list $excess $slope
}

# The delay from the ramp's own alpha crossing to the node's, solved for
# the delay itself. It agrees with ramp_root less alpha tt on a short ramp
# and tends to the Elmore delay on a long one.
proc vemora::response::ramp_delay {model alpha transition} {
    variable bracket_doublings
    check_alpha $alpha
    check_model $model
    check_transition $transition
    set poles [dict get $model poles]
    set crossing [expr {$alpha * $transition}]

    # bracket from the ramp's start, doubled in time as ramp_root does
    set low [expr {-$crossing}]
    set high [expr {(1.0 - $alpha) * $transition + 1.0 / [tcl::mathfunc::min {*}$poles]}]
    set doublings 0
    while {[lindex [delay_excess $model $alpha $transition $high] 0] < 0} {
        set high [expr {2.0 * $high + $crossing}]
        if {[incr doublings] > $bracket_doublings} {
            vemora::error 2003 "the ramp response does not reach $alpha within [expr {$crossing + $high}] s."
        }
    }

    # start from the model's Elmore delay
    set delay 0.0
    foreach pole $poles residue [dict get $model residues] {
        set delay [expr {$delay + $residue / ($pole * $pole)}]
    }
    if {!($delay > $low && $delay < $high)} {
        set delay [expr {0.5 * ($low + $high)}]
    }
    bracketed_newton [list [namespace current]::delay_excess $model $alpha $transition] \
        $low $high $delay "ramp delay at alpha $alpha"
}

# Principal branch of the Lambert W function from -1/e up, by a fixed count
# of Halley steps. Near the branch point the start is the series in
# sqrt(2 (e x + 1)), up to 0 it is x itself, and above 0 Winitzki's
# approximation. A node with k1 < 0 has a positive argument.
proc vemora::response::lambert_w0 {x} {
    variable halley_steps
    set branch [expr {-exp(-1.0)}]
    if {![string is double -strict $x] || !($x >= $branch && $x < Inf)} {
        vemora::error 2007 "Lambert W argument '$x' is below -1/e or not a number."
    }
    if {$x == 0} {
        return 0.0
    }
    if {$x < -0.25} {
        set root [expr {sqrt(max(0.0, 2.0 * (exp(1.0) * $x + 1.0)))}]
        set w [expr {-1.0 + $root - $root * $root / 3.0 + 11.0 / 72.0 * $root * $root * $root}]
    } elseif {$x <= 0} {
        set w [expr {double($x)}]
    } else {
        set log [expr {log(1.0 + $x)}]
        set w [expr {$log * (1.0 - log(1.0 + $log) / (2.0 + $log))}]
    }
    for {set step 0} {$step < $halley_steps} {incr step} {
        set ew [expr {exp($w)}]
        set residual [expr {$w * $ew - $x}]
        set above [expr {$w + 1.0}]
        # w = -1 is the exact root at the branch point, where Halley divides by 0
        if {$residual == 0 || $above == 0} {
            break
        }
        set w [expr {$w - $residual / ($ew * $above - ($w + 2.0) * $residual / (2.0 * $above))}]
    }
    return $w
}

# The explicit delay of the stable two-pole model under a ramp. The region
# follows y(tt). Up to tt the first-order t1 solves a e^(p1 t') = t' (the
# paper's equation 37) by the Lambert W, after it t1 is equation 38, and tnr
# is one Newton step on equation 36 (equation 39). Where a e^(p1 t') = t'
# has no real root (p1 a > 1/e) t1 is the ramp's own crossing and the node
# is flagged (noroot 1). A t1 before the ramp's own crossing is clamped to
# it, since no RC node leads its input. d1 and dnr are the same two figures
# as delays from the ramp's own crossing. They are worked out as delays, so
# a long ramp does not cancel them away.
proc vemora::response::explicit_ramp {model alpha transition} {
    check_alpha $alpha
    check_model $model
    check_transition $transition
    lassign [two_terms $model] p1 k1 p2 k2
    set a1 [expr {$k1 / ($p1 * $p1)}]
    set a2 [expr {$k2 / ($p2 * $p2)}]
    set crossing [expr {$alpha * $transition}]

    # first order, with t0 less the crossing taken as a1 + a2
    set clamped 0
    set noroot 0
    set d1 ""
    if {[ramp_value $model $transition $transition] >= $alpha} {
        set region ramp
        set x [expr {$p1 * $a1 * exp(-$p1 * ($crossing + $a1 + $a2))}]
        if {$x > exp(-1.0)} {
            set d1 0.0
            set noroot 1
        } else {
            set d1 [expr {$a1 + $a2 + [lambert_w0 [expr {-$x}]] / $p1}]
        }
    } else {
        set region settle
        # equation 38 in logarithms, so that e^(p1 tt) cannot overflow
        if {$k1 > 0} {
            set d1 [expr {(1.0 - $alpha) * $transition + (log(-[expm1 [expr {-$p1 * $transition}]])
                + log($k1 / ((1.0 - $alpha) * $p1 * $p1 * $transition))) / $p1}]
        }
    }
    if {$d1 eq "" || $d1 < 0} {
        set d1 0.0
        set clamped [expr {!$noroot}]
    }

    # one Newton-Raphson step
    lassign [delay_excess $model $alpha $transition $d1] excess slope
    set dnr $d1
    set stepped 0
    if {$slope > 0} {
        set dnr [expr {$d1 - $excess / $slope}]
        set stepped 1
    }
    dict create t1 [expr {$crossing + $d1}] d1 $d1 clamped $clamped noroot $noroot region $region \
        tnr [expr {$crossing + $dnr}] dnr $dnr stepped $stepped
}

# The claim domain under a ramp: the second exponential's term of equation
# 36 at the model's own root, against 1 - alpha. A short ramp gives the step
# figure back.
proc vemora::response::ramp_claim_share {model alpha transition root} {
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    if {$p2 eq ""} {
        return 0.0
    }
    set a2 [expr {$k2 / ($p2 * $p2)}]
    if {$root <= $transition} {
        set term [expr {$a2 * exp(-$p2 * $root)}]
    } else {
        set term [expr {$a2 * exp(-$p2 * ($root - $transition)) * [expm1 [expr {-$p2 * $transition}]]}]
    }
    expr {abs($term) / $transition / (1.0 - $alpha)}
}

proc vemora::response::in_ramp_claim_domain {model alpha transition root} {
    variable claim_share
    expr {[ramp_claim_share $model $alpha $transition $root] <= $claim_share}
}
