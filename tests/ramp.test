package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora
vemora::study::use_macro

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

set single [dict create metric test status ok poles {1e9} residues {1e9}]

# single pole against its closed form
test ramp-single-1 {a single pole under a ramp, before and after tt} -body {
    set tau 1e-9
    set tt 2e-9
    set early 0.5e-9
    set late 3e-9
    list [close_to [vemora::response::ramp_value $single $tt $early] \
            [expr {($early - $tau * (1 - exp(-$early / $tau))) / $tt}] 1e-12] \
        [close_to [vemora::response::ramp_value $single $tt $late] \
            [expr {1 - $tau * (exp($tt / $tau) - 1) * exp(-$late / $tau) / $tt}] 1e-12] \
        [vemora::response::ramp_value $single $tt 0] [vemora::response::ramp_value $single $tt -1e-9]
} -result {1 1 0.0 0.0}

test ramp-single-2 {the slope matches a central difference on both sides of tt and is continuous there} -body {
    set tt 2e-9
    set result {}
    foreach t {0.7e-9 2.9e-9} {
        set h 1e-15
        set difference [expr {([vemora::response::ramp_value $single $tt [expr {$t + $h}]]
            - [vemora::response::ramp_value $single $tt [expr {$t - $h}]]) / (2 * $h)}]
        lappend result [close_to [vemora::response::ramp_slope $single $tt $t] $difference 1e-5]
    }
    lappend result [close_to [vemora::response::ramp_slope $single $tt $tt] \
        [vemora::response::ramp_slope $single $tt [expr {$tt * (1 + 1e-12)}]] 1e-9]
} -result {1 1 1}

test ramp-single-3 {a single pole's explicit delay is its root, in both regions} -body {
    set result {}
    foreach tt {0.2e-9 12e-9} {
        foreach alpha {0.1 0.5 0.9} {
            set explicit [vemora::response::explicit_ramp $single $alpha $tt]
            set crossing [vemora::response::ramp_root $single $alpha $tt]
            set own [expr {$alpha * $tt}]
            lappend result [dict get $explicit region] \
                [close_to [expr {[dict get $explicit t1] - $own}] [expr {$crossing - $own}] 1e-9]
        }
    }
    return $result
} -result {settle 1 settle 1 settle 1 ramp 1 ramp 1 ramp 1}

# The hand-calculated node u1:A of the two-node tree (R1 = 1 kohm, C1 =
# 10 fF, R2 = 2 kohm, C2 = 25 fF) under ramps of 0.2, 2 and 12 times its
# Elmore delay of 85 ps. The literals are crossing times printed by
# scripts/hand_ramp.py, which works from exact rational moments in 50-digit
# arithmetic: the paper's equation 36 for the response, its equation 37 by
# mpmath's Lambert W, equation 38, equation 39 with a numerical derivative,
# and the root by 400 bisections.
set node_moments [dict get [vemora::moments::compute [vemora::rctree::build \
    [lindex [vemora::spef::read [file join $root tests cases spef two_node_ohm.spef]] 0]]] u1:A]
set model [vemora::twopole::model $node_moments]

set hand {
    0.2 {
        0.1 {settle 2.353075428148741e-11 2.2424680113977524e-11 2.2415733127392316e-11}
        0.5 {settle 6.9777983882429227e-11 6.9776859417059277e-11 6.977685942507802e-11}
        0.9 {settle 1.9640903747598958e-10 1.9640903747597842e-10 1.9640903747597842e-10}
    }
    2 {
        0.1 {ramp 6.413775310860283e-11 6.4137794729340334e-11 6.4137794729330124e-11}
        0.5 {ramp 1.5860322719217554e-10 1.5860322719218368e-10 1.5860322719218368e-10}
        0.9 {settle 2.8750579721592625e-10 2.8750579719443678e-10 2.8750579719443678e-10}
    }
    12 {
        0.1 {ramp 1.7810520094495507e-10 1.7810520094495543e-10 1.7810520094495543e-10}
        0.5 {ramp 5.9495551307334076e-10 5.9495551307334076e-10 5.9495551307334076e-10}
        0.9 {ramp 1.002999751151016e-9 1.002999751151016e-9 1.002999751151016e-9}
    }
}

# delays, crossing less alpha tt, to 1e-9 of the delay
dict for {factor alphas} $hand {
    set tt [expr {$factor * 85e-12}]
    dict for {alpha expected} $alphas {
        lassign $expected region t1 tnr crossing
        set own [expr {$alpha * $tt}]
        set tag tt[string map {. p} $factor]-a[format %02d [expr {round(100 * $alpha)}]]
        test hand-ramp-$tag "t1, tnr and region of the hand node, tt = $factor T_D, alpha $alpha" -body {
            set explicit [vemora::response::explicit_ramp $model $alpha $tt]
            list [dict get $explicit region] [dict get $explicit clamped] [dict get $explicit noroot] \
                [close_to [expr {[dict get $explicit t1] - $own}] [expr {$t1 - $own}]] \
                [close_to [expr {[dict get $explicit tnr] - $own}] [expr {$tnr - $own}]]
        } -result [list $region 0 0 1 1]

        test hand-ramp-root-$tag "the ramp root of the hand node, tt = $factor T_D, alpha $alpha" -body {
            close_to [expr {[vemora::response::ramp_root $model $alpha $tt] - $own}] [expr {$crossing - $own}]
        } -result 1

        test hand-ramp-delay-$tag "the delay, d1 and dnr of the hand node, tt = $factor T_D, alpha $alpha" -body {
            set explicit [vemora::response::explicit_ramp $model $alpha $tt]
            list [close_to [vemora::response::ramp_delay $model $alpha $tt] [expr {$crossing - $own}]] \
                [close_to [dict get $explicit d1] [expr {$t1 - $own}]] \
                [close_to [dict get $explicit dnr] [expr {$tnr - $own}]]
        } -result {1 1 1}
    }
}

test ramp-short {a ramp of 1e-9 T_D gives the step's t1, tnr and root back} -body {
    set tt [expr {1e-9 * 85e-12}]
    set result {}
    foreach alpha {0.1 0.5 0.9} {
        set own [expr {$alpha * $tt}]
        set ramp [vemora::response::explicit_ramp $model $alpha $tt]
        set step [vemora::response::explicit_step $model $alpha]
        lappend result [close_to [expr {[dict get $ramp t1] - $own}] [dict get $step t1] 1e-7] \
            [close_to [expr {[dict get $ramp tnr] - $own}] [dict get $step tnr] 1e-7] \
            [close_to [expr {[vemora::response::ramp_root $model $alpha $tt] - $own}] \
                [vemora::response::step_root $model $alpha] 1e-7] \
            [close_to [vemora::response::ramp_claim_share $model $alpha $tt [dict get $step tnr]] \
                [vemora::response::claim_share $model $alpha [dict get $step tnr]] 1e-7]
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# region test on y(tt)
test ramp-region {alpha just under y(tt) is in the ramp region, just over it after the ramp} -body {
    set tt [expr {2 * 85e-12}]
    set level [vemora::response::ramp_value $model $tt $tt]
    set below [vemora::response::explicit_ramp $model [expr {$level * (1 - 1e-9)}] $tt]
    set above [vemora::response::explicit_ramp $model [expr {$level * (1 + 1e-9)}] $tt]
    set at [vemora::response::explicit_ramp $model $level $tt]
    list [dict get $below region] [dict get $at region] [dict get $above region] \
        [close_to [dict get $below tnr] $tt 1e-6] [close_to [dict get $above tnr] $tt 1e-6]
} -result {ramp ramp settle 1 1}

# Shares 1.2 and -0.2 at p1 = 1e9 and p2 = 2e9 make p1 a reach 1/e where
# alpha tt = (ln 1.2 - 1.2 + 1 + 0.2 / 2) / p1, inside the ramp region.
set overshoot [dict create metric test status ok poles {1e9 2e9} residues {1.2e9 -0.4e9}]
set edge_tt [expr {(log(1.2) - 1.2 + 1 + 0.1) / 1e9 / 0.1}]

test ramp-lambert-1 {p1 a just under 1/e has a root near t0 - 1/p1} -body {
    set tt [expr {$edge_tt * (1 + 1e-6)}]
    set explicit [vemora::response::explicit_ramp $overshoot 0.1 $tt]
    set t0 [expr {0.1 * $tt + 1.2e-9 - 0.1e-9}]
    list [dict get $explicit region] [dict get $explicit noroot] [dict get $explicit clamped] \
        [close_to [dict get $explicit t1] [expr {$t0 - 1e-9}] 1e-2]
} -result {ramp 0 0 1}

test ramp-lambert-2 {p1 a just over 1/e has no root: t1 is the ramp's own crossing and the node is flagged} -body {
    set tt [expr {$edge_tt * (1 - 1e-6)}]
    set explicit [vemora::response::explicit_ramp $overshoot 0.1 $tt]
    list [dict get $explicit region] [dict get $explicit noroot] [dict get $explicit clamped] \
        [close_to [dict get $explicit t1] [expr {0.1 * $tt}] 1e-12]
} -result {ramp 1 0 1}

test lambert-w-1 {W0 solves w e^w = x from -1/e to 1e6, with w >= -1} -body {
    set branch [expr {-exp(-1.0)}]
    set bad {}
    foreach x [list $branch [expr {$branch * (1 - 1e-12)}] [expr {$branch * (1 - 1e-6)}] -0.3 -0.25 -0.2499 -0.1 -1e-3 -1e-12 0.0 \
            1e-12 0.01 0.5 1.0 2.718281828459045 10.0 1e3 1e6] {
        set w [vemora::response::lambert_w0 $x]
        if {abs($w * exp($w) - $x) > 1e-15 * max(1.0, abs($x)) || $w < -1 || ($x <= 0) != ($w <= 0)} {
            lappend bad "$x -> $w"
        }
    }
    return $bad
} -result {}

test lambert-w-2 {W0 at x = -1/e is -1, and at small x close to x - x^2} -body {
    list [vemora::response::lambert_w0 [expr {-exp(-1.0)}]] \
        [close_to [vemora::response::lambert_w0 -1e-6] [expr {-1e-6 - 1e-12 - 1.5e-18}] 1e-15]
} -result {-1.0 1}

test lambert-w-3 {an argument past -1/e, infinite or garbled fails} -body {
    set branch [expr {-exp(-1.0)}]
    list [catch {vemora::response::lambert_w0 [expr {$branch * (1 + 1e-12)}]} message] \
        [catch {vemora::response::lambert_w0 Inf}] [catch {vemora::response::lambert_w0 x}] \
        [string range $message 0 9]
} -result {1 1 1 {ERROR 2007}}

test ramp-negative-k1 {a negative k1 puts t1 past t0 through a positive Lambert argument} -body {
    # shares -0.05 on p1 and 1.05 on p2, so B = -0.05 / p1 + 1.05 / p2 = 0.475 ns
    set negative [dict create metric test status ok poles {1e9 2e9} residues {-0.05e9 2.1e9}]
    set tt 1e-8
    set explicit [vemora::response::explicit_ramp $negative 0.5 $tt]
    set t0 [expr {0.5 * $tt + 0.475e-9}]
    set t1 [dict get $explicit t1]
    # t1 solves t - B + a1 e^(-p1 t) = alpha tt with a1 = -0.05 ns
    list [dict get $explicit region] [dict get $explicit clamped] [expr {$t1 > $t0}] \
        [close_to [expr {$t1 - 0.475e-9 - 0.05e-9 * exp(-1e9 * $t1)}] [expr {0.5 * $tt}] 1e-12]
} -result {ramp 0 1 1}

test ramp-clamp {a t1 before the ramp's own crossing is clamped to it and flagged} -body {
    # a 5 % share on the slow pole puts eq. 38 before alpha tt
    set fast [dict create metric test status ok poles {1e9 1e11} residues {0.05e9 0.95e11}]
    set explicit [vemora::response::explicit_ramp $fast 0.5 1e-12]
    list [dict get $explicit region] [dict get $explicit clamped] [dict get $explicit t1] [dict get $explicit stepped]
} -result {settle 1 5e-13 1}

test ramp-transition {a transition of 0, below 0, infinite or garbled fails} -body {
    lmap tt {0 -1e-12 Inf x {}} {
        list [catch {vemora::response::ramp_root $single 0.5 $tt} message] [string range $message 0 9]
    }
} -result {{1 {ERROR 2006}} {1 {ERROR 2006}} {1 {ERROR 2006}} {1 {ERROR 2006}} {1 {ERROR 2006}}}

test ramp-limit {a ramp root that needs more Newton steps than the limit fails} -body {
    set saved $vemora::response::root_iterations
    set vemora::response::root_iterations 1
    catch {vemora::response::ramp_root $model 0.5 170e-12} message
    set vemora::response::root_iterations $saved
    return $message
} -match glob -result {ERROR 2004:*did not converge in 1 iterations*}

test ramp-bracket {a bracket that needs more doublings than the limit fails} -body {
    # the single pole is at 0.77 at tt + 1/p for tt = 1 ns, so 0.9 needs one doubling
    set saved $vemora::response::bracket_doublings
    set vemora::response::bracket_doublings 0
    set short [catch {vemora::response::ramp_root $single 0.9 1e-9} message]
    set vemora::response::bracket_doublings 1
    set enough [catch {vemora::response::ramp_root $single 0.9 1e-9}]
    set vemora::response::bracket_doublings $saved
    list $short $enough $message
} -match glob -result {1 0 {ERROR 2003:*}}

test ramp-garbled {a flagged model, a negative pole or a bad alpha fails} -body {
    list [catch {vemora::response::explicit_ramp [vemora::pade::model {1.0 -1.0 2.0 -2.5}] 0.5 1e-9} first] \
        [catch {vemora::response::ramp_root [dict create metric test status ok poles {-1e9} residues {-1e9}] 0.5 1e-9} second] \
        [catch {vemora::response::explicit_ramp $single 1.0 1e-9} third] \
        [string range $first 0 9] [string range $second 0 9] [string range $third 0 9]
} -result {1 1 1 {ERROR 2002} {ERROR 2005} {ERROR 2001}}

test ramp-domain-edge {the ramp claim domain holds just under 1 % of 1 - alpha and not just past it} -body {
    # k2/p2^2 = -2e-12: after tt = 1e-10 the term is 2e-12 e^(-p2 (t - tt)) (1 - e^(-p2 tt)) / tt
    set edge [dict create metric two_pole status ok poles {1e10 1e11} residues {1.2e10 -2e10}]
    set tt 1e-10
    set scale [expr {2e-12 * -[vemora::response::expm1 [expr {-1e11 * $tt}]] / $tt}]
    set at [expr {$tt + log($scale / 0.005) / 1e11}]
    list [vemora::response::in_ramp_claim_domain $edge 0.5 $tt [expr {$at * (1 + 1e-9)}]] \
        [vemora::response::in_ramp_claim_domain $edge 0.5 $tt [expr {$at * (1 - 1e-6)}]]
} -result {1 0}

test expm1-1 {expm1 keeps its digits near 0 and is exp - 1 away from it} -body {
    list [close_to [vemora::response::expm1 1e-10] [expr {1e-10 + 5e-21}] 1e-15] \
        [close_to [vemora::response::expm1 -1e-10] [expr {-1e-10 + 5e-21}] 1e-15] \
        [close_to [vemora::response::expm1 2.0] [expr {exp(2.0) - 1}] 1e-15] \
        [vemora::response::expm1 -1000.0] [vemora::response::expm1 0]
} -result {1 1 1 -1.0 0.0}

# The form OpenSTA's dmp_ceff_two_pole evaluates up to tt: p1 in the second
# exponential. Literals from scripts/hand_ramp.py as above.
set p1_form {
    2 {0.1 6.4604534922909207e-11 0.5 1.5868910605568251e-10}
    12 {0.1 1.7816984352836788e-10 0.5 5.9495580024246323e-10 0.9 1.0029997527564725e-9}
}
test ramp-p1-form-1 {the root with p1 in the second exponential, hand node, in the ramp region} -body {
    set result {}
    dict for {factor alphas} $p1_form {
        set tt [expr {$factor * 85e-12}]
        dict for {alpha expected} $alphas {
            set own [expr {$alpha * $tt}]
            set p1 [lindex [dict get $model poles] 0]
            lappend result [close_to [expr {[vemora::study::early_form_root $model $alpha $tt $p1] - $own}] \
                [expr {$expected - $own}]]
        }
    }
    return $result
} -result {1 1 1 1 1}

test ramp-p1-form-2 {with p2 in its place the first line gives the model's own ramp root} -body {
    set tt [expr {2 * 85e-12}]
    set p2 [lindex [dict get $model poles] 1]
    lmap alpha {0.1 0.5} {
        close_to [vemora::study::early_form_root $model $alpha $tt $p2] [vemora::response::ramp_root $model $alpha $tt] 1e-12
    }
} -result {1 1}

test ramp-p1-form-3 {the study figures set the p1 form beside the root in the ramp region only} -body {
    set tt [expr {2 * 85e-12}]
    set early [vemora::study::explicit_ramp_figures $model 0.1 $tt]
    set late [vemora::study::explicit_ramp_figures $model 0.9 $tt]
    list [close_to [dict get $early p1_form_pct] [expr {100 * (6.4604534922909207e-11 - 6.4137794729330124e-11) / (6.4137794729330124e-11 - 0.1 * $tt)}] 1e-6] \
        [dict get $late p1_form] [dict get $late p1_form_pct]
} -result {1 {} {}}

test ramp-flipped-slope {the step with the slope's second term turned over, hand node after the ramp} -body {
    # literals from scripts/hand_ramp.py, tt = 0.2 T_D
    set tt [expr {0.2 * 85e-12}]
    set result {}
    foreach alpha {0.1 0.5} expected {2.271146432364797e-11 6.977685981706942e-11} {
        set figures [vemora::study::explicit_ramp_figures $model $alpha $tt]
        lappend result [close_to [dict get $figures flipped_tnr] [expr {$expected - $alpha * $tt}]]
    }
    set early [vemora::study::explicit_ramp_figures $model 0.1 [expr {2 * 85e-12}]]
    lappend result [dict get $early flipped_tnr]
} -result {1 1 {}}

# Delays from the ramp's own crossing, solved as delays
set test_models [list $single $model $overshoot [dict create metric test status ok poles {1e9 2e9} residues {-0.05e9 2.1e9}] \
    [dict create metric test status ok poles {1e9 1e11} residues {0.05e9 0.95e11}]]

proc elmore_of {model} {
    set sum 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set sum [expr {$sum + $residue / ($pole * $pole)}]
    }
    return $sum
}

test ramp-delay-short {the delay is the ramp root less alpha tt on short ramps of every test model} -body {
    set bad {}
    foreach test_model $test_models {
        set elmore [elmore_of $test_model]
        foreach factor {1e-3 0.2 2 12} {
            set tt [expr {$factor * $elmore}]
            foreach alpha {0.1 0.5 0.9} {
                set delay [vemora::response::ramp_delay $test_model $alpha $tt]
                set old [expr {[vemora::response::ramp_root $test_model $alpha $tt] - $alpha * $tt}]
                if {![close_to $delay $old]} {
                    lappend bad "[dict get $test_model poles] $factor $alpha: $delay $old"
                }
            }
        }
    }
    return $bad
} -result {}

# One pole of tau = 1 ns under a ramp of 3 tau. The literals are
# tau (1 + W0(-e^(-alpha tt / tau - 1))) up to the ramp's end and
# (1 - alpha) tt + tau ln(tau (1 - e^(-tt / tau)) / ((1 - alpha) tt)) after
# it, to 50 digits.
test ramp-delay-single-1 {one pole under a ramp of 3 tau: delay, d1 and dnr against the closed form and the root} -body {
    set tt 3e-9
    set result {}
    foreach alpha {0.1 0.5 0.9} expected {5.8888688613542366333e-10 9.1020292977618376855e-10 1.4529036233832344061e-9} {
        set explicit [vemora::response::explicit_ramp $single $alpha $tt]
        set delay [vemora::response::ramp_delay $single $alpha $tt]
        lappend result [dict get $explicit region] [close_to $delay $expected] \
            [close_to $delay [expr {[vemora::response::ramp_root $single $alpha $tt] - $alpha * $tt}]] \
            [close_to [dict get $explicit d1] $expected] [close_to [dict get $explicit dnr] $expected]
    }
    return $result
} -result {ramp 1 1 1 1 ramp 1 1 1 1 settle 1 1 1 1}

test ramp-delay-single-2 {one pole under ramps of 1e3 and 1e6 tau lags by tau} -body {
    set result {}
    foreach factor {1e3 1e6} {
        set tt [expr {$factor * 1e-9}]
        foreach alpha {0.1 0.5 0.9} {
            set explicit [vemora::response::explicit_ramp $single $alpha $tt]
            lappend result [close_to [vemora::response::ramp_delay $single $alpha $tt] 1e-9 1e-6] \
                [close_to [dict get $explicit d1] 1e-9 1e-6] [close_to [dict get $explicit dnr] 1e-9 1e-6]
        }
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# The hand node's Elmore delay is R1 (C1 + C2) + R2 C2 = 85 ps.
set hand_elmore [expr {1e3 * (10e-15 + 25e-15) + 2e3 * 25e-15}]

test ramp-delay-long {the hand node under ramps of 1e3 and 1e6 T_D lags by its Elmore delay} -body {
    set result {}
    foreach factor {1e3 1e6} {
        set tt [expr {$factor * $hand_elmore}]
        foreach alpha {0.1 0.5 0.9} {
            set explicit [vemora::response::explicit_ramp $model $alpha $tt]
            lappend result [dict get $explicit region] [close_to [vemora::response::ramp_delay $model $alpha $tt] $hand_elmore 1e-6] \
                [close_to [dict get $explicit d1] $hand_elmore 1e-6] [close_to [dict get $explicit dnr] $hand_elmore 1e-6]
        }
    }
    return $result
} -result {ramp 1 1 1 ramp 1 1 1 ramp 1 1 1 ramp 1 1 1 ramp 1 1 1 ramp 1 1 1}

test ramp-delay-1e300 {a ramp of 1e300 s still lags by the Elmore delay, never by 0} -body {
    set explicit [vemora::response::explicit_ramp $model 0.5 1e300]
    list [close_to [vemora::response::ramp_delay $model 0.5 1e300] $hand_elmore 1e-6] \
        [close_to [dict get $explicit d1] $hand_elmore 1e-6] [close_to [dict get $explicit dnr] $hand_elmore 1e-6] \
        [close_to [vemora::response::ramp_delay $single 0.9 1e300] 1e-9 1e-6]
} -result {1 1 1 1}

test ramp-delay-flags {a clamped or rootless t1 is a delay of 0 from the ramp's own crossing} -body {
    set fast [lindex $test_models end]
    set clamped [vemora::response::explicit_ramp $fast 0.5 1e-12]
    set rootless [vemora::response::explicit_ramp $overshoot 0.1 [expr {$edge_tt * (1 - 1e-6)}]]
    list [dict get $clamped clamped] [dict get $clamped d1] [dict get $rootless noroot] [dict get $rootless d1]
} -result {1 0.0 1 0.0}

test ramp-delay-limit {a delay that needs more Newton steps than the limit fails} -body {
    set saved $vemora::response::root_iterations
    set vemora::response::root_iterations 1
    catch {vemora::response::ramp_delay $model 0.5 170e-12} message
    set vemora::response::root_iterations $saved
    return $message
} -match glob -result {ERROR 2004:*ramp delay at alpha 0.5 did not converge in 1 iterations*}

test ramp-delay-bracket {a delay bracket that needs more doublings than the limit fails} -body {
    # the single pole is at 0.77 at tt + 1/p for tt = 1 ns, so 0.9 needs one doubling
    set saved $vemora::response::bracket_doublings
    set vemora::response::bracket_doublings 0
    set short [catch {vemora::response::ramp_delay $single 0.9 1e-9} message]
    set vemora::response::bracket_doublings 1
    set enough [catch {vemora::response::ramp_delay $single 0.9 1e-9}]
    set vemora::response::bracket_doublings $saved
    list $short $enough $message
} -match glob -result {1 0 {ERROR 2003:*}}

test ramp-delay-garbled {a flagged model, a negative pole or a bad alpha has no delay} -body {
    lmap command [list [list $model 1.0 1e-9] [list $model x 1e-9] \
            [list [vemora::pade::model {1.0 -1.0 2.0 -2.5}] 0.5 1e-9] \
            [list [dict create metric test status ok poles {-1e9} residues {-1e9}] 0.5 1e-9]] {
        catch {vemora::response::ramp_delay {*}$command} message
        string range $message 0 9
    }
} -result {{ERROR 2001} {ERROR 2001} {ERROR 2002} {ERROR 2005}}

# 2^1022 s is the longest ramp taken
set longest [expr {2.0 ** 1022}]

test ramp-transition-longest {a ramp of 2^1022 s lags by the Elmore delay, and the next double up is refused} -body {
    set past [expr {$longest * (1 + 2.0 ** -52)}]
    set explicit [vemora::response::explicit_ramp $model 0.5 $longest]
    list [close_to [vemora::response::ramp_delay $model 0.5 $longest] $hand_elmore 1e-6] \
        [close_to [dict get $explicit dnr] $hand_elmore 1e-6] \
        {*}[lmap command {ramp_delay explicit_ramp ramp_root} {
            catch {vemora::response::$command $model 0.5 $past} message
            string range $message 0 9
        }] [string match "*transition 4.49423283715579*e+307 s*" $message]
} -result {1 1 {ERROR 2008} {ERROR 2008} {ERROR 2008} 1}

test ramp-transition-garbled {Inf, NaN, a hex number, 1e400, an underflow, 0, text or nothing is no transition} -body {
    set codes {}
    foreach tt {Inf -Inf NaN 0x10 1e400 1e-400 0 -1e-12 x {}} {
        foreach command {ramp_delay explicit_ramp ramp_root} {
            catch {vemora::response::$command $single 0.5 $tt} message
            lappend codes [string range $message 0 9]
        }
    }
    lsort -unique $codes
} -result {{ERROR 2006}}

# alphas from the Liberty headers
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

test alphas-1 {the macro's header gives 0.1, 0.5 and 0.9, the kit's 0.2, 0.5 and 0.8} -body {
    vemora::study::use_liberty $kit_lib
    set kit [vemora::study::alphas]
    vemora::study::use_macro
    list $kit [vemora::study::alphas]
} -result {{0.2 0.5 0.8} {0.1 0.5 0.9}}

test alphas-2 {a header whose edges have different points is refused, and the alphas stay as they were} -body {
    list [catch {vemora::study::use_liberty [file join $root tests cases liberty edges.lib]} message] \
        [string range $message 0 9] [vemora::study::alphas]
} -result {1 {ERROR 1815} {0.1 0.5 0.9}}

test alphas-3 {no alphas before a header is read, and no macro header without PDK_ROOT} -body {
    set saved $vemora::study::alphas
    set vemora::study::alphas {}
    set unset [catch {vemora::study::delay_rows [file join $root tests cases spef two_node_ohm] {}} first]
    set pdk $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set missing [catch {vemora::study::use_macro} second]
    set env(PDK_ROOT) $pdk
    set vemora::study::alphas $saved
    list $unset [string range $first 0 9] $missing [string range $second 0 9]
} -result {1 {ERROR 1814} 1 {ERROR 1816}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
