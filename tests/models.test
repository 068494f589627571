package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set spef_cases [file join $root tests cases spef]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc tree_of {path} {
    vemora::rctree::build [lindex [vemora::spef::read $path] 0]
}

proc moments_of {path node} {
    dict get [vemora::moments::compute [tree_of $path]] $node
}

# Moments with chosen ratios r0 = m0/m1, r1 = m1/m2, r2 = m2/m3
proc from_ratios {r0 r1 r2} {
    set m1 [expr {1.0 / $r0}]
    set m2 [expr {$m1 / $r1}]
    set m3 [expr {$m2 / $r2}]
    list 1.0 $m1 $m2 $m3
}

# Two-node tree by hand: R1 = 1 kohm to n:1 (C1 = 10 fF), R2 = 2 kohm on to
# u1:A (C2 = 25 fF with the pin load). The circuit has exactly two poles, so
# the Pade of its first four moments is exact: D(s) = 1 + d1 s + d2 s^2 with
# d1 = R1 C1 + R1 C2 + R2 C2 = 85 ps and d2 = R1 R2 C1 C2 = 5e-22 s^2, and
# the numerator at n:1 is 1 + R2 C2 s.
set r1 1000.0; set r2 2000.0; set c1 10e-15; set c2 25e-15
set two_node [file join $spef_cases two_node_ohm.spef]

# eigenvalues of the state matrix of the node equations
proc exact_poles {r1 r2 c1 c2} {
    set a11 [expr {-(1.0 / $r1 + 1.0 / $r2) / $c1}]
    set a12 [expr {1.0 / ($r2 * $c1)}]
    set a21 [expr {1.0 / ($r2 * $c2)}]
    set a22 [expr {-1.0 / ($r2 * $c2)}]
    set trace [expr {$a11 + $a22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set root [expr {sqrt($trace * $trace - 4.0 * $determinant)}]
    list [expr {-($trace + $root) / 2.0}] [expr {-($trace - $root) / 2.0}]
}

test pade-hand-1 {d1, d2 and b1 of the two-node tree at both nodes} -body {
    set far [vemora::pade::model [moments_of $two_node u1:A]]
    set near [vemora::pade::model [moments_of $two_node n:1]]
    list [close_to [dict get $far d1] 85e-12] [close_to [dict get $far d2] 5e-22] \
        [expr {abs([dict get $far b1]) < 1e-9 * 85e-12}] \
        [close_to [dict get $near d1] 85e-12] [close_to [dict get $near d2] 5e-22] \
        [close_to [dict get $near b1] [expr {$r2 * $c2}]] [dict get $far status] [dict get $far order]
} -result {1 1 1 1 1 1 ok 2}

test pade-hand-2 {the Pade poles are the exact eigenvalues of the 2x2 system} -body {
    lassign [exact_poles $r1 $r2 $c1 $c2] slow fast
    set model [vemora::pade::model [moments_of $two_node u1:A]]
    lassign [dict get $model poles] q1 q2
    list [close_to $q1 $slow] [close_to $q2 $fast] [format %.6e $slow] [format %.6e $fast]
} -result {1 1 1.271584e+10 1.572842e+11}

test pade-hand-3 {the Pade step root is the exact circuit's crossing} -body {
    # exact step response at u1:A: y = 1 - (q2 e^(-q1 t) - q1 e^(-q2 t)) / (q2 - q1)
    lassign [exact_poles $r1 $r2 $c1 $c2] q1 q2
    set model [vemora::pade::model [moments_of $two_node u1:A]]
    set result {}
    foreach alpha {0.1 0.5 0.9} {
        set t [vemora::response::step_root $model $alpha]
        set y [expr {1.0 - ($q2 * exp(-$q1 * $t) - $q1 * exp(-$q2 * $t)) / ($q2 - $q1)}]
        lappend result [expr {abs($y - $alpha) < 1e-12}]
    }
    return $result
} -result {1 1 1}

# stable two-pole of u1:A; literals from exact rational moments and the
# formulas of the paper's section 4
test twopole-hand-1 {p1, p2, k1, k2 of u1:A} -body {
    set model [vemora::twopole::model [moments_of $two_node u1:A]]
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    list [close_to $p1 12709662178.124262] [close_to $p2 158235294117.64706] \
        [close_to $k1 13819676342.152582] [close_to $k2 -13819676342.152582] \
        [dict get $model order] [dict get $model p2_below_p1]
} -result {1 1 1 1 2 0}

test twopole-hand-2 {p1, p2, k1, k2 of n:1} -body {
    set model [vemora::twopole::model [moments_of $two_node n:1]]
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    list [close_to $p1 12832145171.743357] [close_to $p2 141428571428.57144] \
        [close_to $k1 5057859073.3956356] [close_to $k2 85683738926.789536]
} -result {1 1 1 1}

test elmore-hand-1 {T_D and the single pole of u1:A} -body {
    set model [vemora::elmore::model [moments_of $two_node u1:A]]
    list [close_to [dict get $model td] 85e-12] \
        [close_to [vemora::response::step_root $model 0.5] [expr {85e-12 * log(2.0)}]] \
        [close_to [vemora::response::step_root $model 0.9] [expr {85e-12 * log(10.0)}]]
} -result {1 1 1}

# residues reproduce m0 and -m1 on every node of every case
test residues-1 {k1/p1 + k2/p2 = m0 and k1/p1^2 + k2/p2^2 = -m1 on every case node} -body {
    set misses {}
    set count 0
    foreach path [glob -directory [file join $root tests cases] *.spef] {
        set tree [tree_of $path]
        set moments [vemora::moments::compute $tree]
        set sources [vemora::rctree::source_nodes $tree]
        dict for {node values} $moments {
            if {$node in $sources} {
                continue
            }
            lassign $values m0 m1
            set model [vemora::twopole::model $values]
            set zeroth 0.0
            set first 0.0
            foreach p [dict get $model poles] k [dict get $model residues] {
                set zeroth [expr {$zeroth + $k / $p}]
                set first [expr {$first + $k / ($p * $p)}]
            }
            if {![close_to $zeroth $m0] || ![close_to $first [expr {-$m1}]]} {
                lappend misses "[file tail $path] $node"
            }
            incr count
        }
    }
    list [expr {$count > 250}] $misses
} -result {1 {}}

# the equal-ratio rule
test ratio-1 {ratios equal within 1e-9 give one pole in both models} -body {
    set moments [from_ratios -1e10 [expr {-1e10 * (1 + 0.99e-9)}] [expr {-1e10 * (1 + 1.98e-9)}]]
    set pade [vemora::pade::model $moments]
    set twopole [vemora::twopole::model $moments]
    list [dict get $pade order] [dict get $pade status] [close_to [lindex [dict get $pade poles] 0] 1e10] \
        [dict get $twopole order] [dict get $twopole residues] [dict get $twopole poles]
} -match glob -result {1 ok 1 1 * *}

test ratio-2 {a second ratio step just past 1e-9 gives two poles} -body {
    set moments [from_ratios -1e10 [expr {-1e10 * (1 + 3e-9)}] [expr {-1e10 * (1 + 3e-9) * (1 + 1.01e-9)}]]
    set pade [vemora::pade::model $moments]
    set twopole [vemora::twopole::model $moments]
    list [dict get $pade order] [dict get $pade status] [dict get $twopole order] \
        [expr {[lindex [dict get $twopole poles] 1] > [lindex [dict get $twopole poles] 0]}]
} -result {2 ok 2 1}

test ratio-3 {a first step just inside and a second past: Pade unstable, two-pole finite} -body {
    set moments [from_ratios -1e10 [expr {-1e10 * (1 + 0.99e-9)}] [expr {-1e10 * (1 + 0.99e-9) * (1 + 5e-9)}]]
    set pade [vemora::pade::model $moments]
    set twopole [vemora::twopole::model $moments]
    set delay [vemora::response::step_root $twopole 0.5]
    list [dict get $pade status] [dict get $twopole order] [close_to $delay [expr {1e-10 * log(2.0)}] 1e-6]
} -result {unstable 2 1}

# p2 near p1: p1 = -r2 = 2e10 and p2 = p1 |step1 / step2| = p1 (1 + share)
proc near_poles {share} {
    from_ratios [expr {-3e10 - 1e10 * (1 + $share)}] -3e10 -2e10
}

test equal-poles-1 {p2 within 1e-9 of p1, above and below it, has no residues} -body {
    lmap share {5e-10 -5e-10 9e-10 -9e-10 0} {
        catch {vemora::twopole::model [near_poles $share] net n node n:1} message options
        list [lindex [dict get $options -errorcode] 1] \
            [string match "ERROR 1923: net n node n:1: moments *: p2 equals p1 within 1e-9, so the residues are undefined." $message]
    }
} -result {{1923 1} {1923 1} {1923 1} {1923 1} {1923 1}}

# The residues are some 1e9 times m0 p and of opposite sign, so the sums
# that give back m0 and m1 lose about 8 digits to cancellation.
test equal-poles-2 {p2 just past 1e-9 of p1, above and below it: finite residues that match m0 and m1} -body {
    lmap share {1.1e-9 -1.1e-9 2e-9 -2e-9} {
        set moments [near_poles $share]
        lassign $moments m0 m1
        set model [vemora::twopole::model $moments]
        lassign [dict get $model poles] p1 p2
        lassign [dict get $model residues] k1 k2
        list [dict get $model order] [close_to [expr {$p2 / $p1 - 1.0}] $share 1e-6] \
            [expr {abs($k1) < Inf && abs($k2) < Inf}] \
            [close_to [expr {$k1 / $p1 + $k2 / $p2}] $m0 1e-6] \
            [close_to [expr {-($k1 / ($p1 * $p1) + $k2 / ($p2 * $p2))}] $m1 1e-6]
    }
} -result {{2 1 1 1 1} {2 1 1 1 1} {2 1 1 1 1} {2 1 1 1 1}}

# Behind Rd the driver pin of a single RC follows (1 + s R C) / (1 + s tau),
# tau = (Rd + R) C: it jumps to R / (Rd + R) at t = 0 and then has one pole.
# Its later moment ratios are equal and the first is not.
test ratio-4 {a single RC's driver pin behind 1 kohm: one pole and a step of one half at t = 0} -body {
    set tree [tree_of [file join $spef_cases single_ohm.spef]]
    set moments [dict get [vemora::moments::compute $tree -driver_resistance 1000.0] drv:Z]
    set tau 200e-12
    set result {}
    foreach metric {pade twopole} {
        set model [vemora::${metric}::model $moments]
        lappend result [dict get $model status] [dict get $model order] \
            [close_to [lindex [dict get $model poles] 0] [expr {1.0 / $tau}]] \
            [close_to [vemora::response::step_value $model 0.0] 0.5] \
            [vemora::response::step_root $model 0.1] \
            [close_to [vemora::response::step_root $model 0.9] [expr {$tau * log(5.0)}]]
    }
    return $result
} -result {ok 1 1 1 0.0 1 ok 1 1 1 0.0 1}

foreach unit {ohm kohm} {
    test ratio-single-$unit "the single RC in $unit: one pole at 1/RC in every model" -body {
        set moments [moments_of [file join $spef_cases single_$unit.spef] u1:A]
        set result {}
        foreach metric {elmore pade twopole} {
            set model [vemora::${metric}::model $moments]
            lappend result [dict get $model order] [close_to [lindex [dict get $model poles] 0] 1e10]
            foreach alpha {0.1 0.5 0.9} {
                lappend result [close_to [vemora::response::step_root $model $alpha] \
                    [expr {1e-10 * log(1.0 / (1.0 - $alpha))}]]
            }
        }
        return $result
    } -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}
}

test ratio-single-case {the single case of the study has one pole} -body {
    set moments [moments_of [file join $root tests cases single.spef] u1:A]
    list [dict get [vemora::pade::model $moments] order] [dict get [vemora::twopole::model $moments] order]
} -result {1 1}

# Pade flags
test flags-1 {non-monotonic ratios: unstable, from the ratios and from d2} -body {
    set model [vemora::pade::model {1.0 -1.0 2.0 -2.5}]
    list [dict get $model status] [dict get $model d2] [dict get $model poles]
} -result {unstable -1.5 {}}

test flags-2 {monotonic ratios with d1^2 < 4 d2: oscillatory} -body {
    # the series of 1 / (1 + s + 0.3 s^2)
    set model [vemora::pade::model {1.0 -1.0 0.7 -0.4}]
    list [dict get $model status] [close_to [dict get $model d1] 1.0] [close_to [dict get $model d2] 0.3]
} -result {oscillatory 1 1}

test flags-3 {a stable node: the two flags agree} -body {
    dict get [vemora::pade::model [moments_of $two_node u1:A]] status
} -result ok

test flags-4 {ratios and d2 that disagree are an error} -body {
    # monotonic ratios, but m3 > 0 makes d2 negative
    vemora::pade::model {1.0 -1.0 2.0 2.5}
} -returnCodes error -match glob -result {ERROR 1911:*ratio test says stable*}

test flags-5 {a source node has no model} -body {
    vemora::pade::model {1.0 0.0 0.0 0.0}
} -returnCodes error -match glob -result {ERROR 1402:*}

test flags-6 {a non-positive p1 is an error} -body {
    vemora::twopole::model {1.0 -1.0 2.0 2.5}
} -returnCodes error -match glob -result {ERROR 1921:*}

test flags-7 {garbled moments fail} -body {
    vemora::twopole::model {1.0 -1.0 abc -2.5}
} -returnCodes error -match glob -result {ERROR 1402:*}

# where the moments come from: net NET node NODE after the moments
test origin-1 {a node with m1 = 0 is named, and the message says no charge flows} -body {
    vemora::pade::model {1.0 0.0 0.0 0.0} net stub node s:1
} -returnCodes error -result {ERROR 1402: net stub node s:1: m1 is 0, so no charge flows through any resistance between the node and its source, and the node follows the source exactly. It has no delay model.}

test origin-2 {the same through the two-pole model, ratios and ratio_steps} -body {
    lmap command {vemora::twopole::model vemora::moments::ratios vemora::moments::ratio_steps} {
        catch {$command {1.0 0.0 0.0 0.0} net stub node s:1} message
        string match {ERROR 1402: net stub node s:1: m1 is 0,*} $message
    }
} -result {1 1 1}

test origin-3 {Elmore names the node too} -body {
    vemora::elmore::model {1.0 0.0 0.0 0.0} net stub node s:1
} -returnCodes error -result {ERROR 1901: net stub node s:1: m1 is 0, so no charge flows through any resistance between the node and its source, and the node follows the source exactly. It has no Elmore delay.}

test origin-4 {without a net and node the message starts at the moments} -body {
    list [catch {vemora::pade::model {1.0 0.0 0.0 0.0}} message] $message
} -result {1 {ERROR 1402: m1 is 0, so no charge flows through any resistance between the node and its source, and the node follows the source exactly. It has no delay model.}}

test origin-5 {a zero later moment names its ratio} -body {
    vemora::moments::ratios {1.0 -1.0 0.0 -2.0} node n:1
} -returnCodes error -result {ERROR 1402: node n:1: moments {1.0 -1.0 0.0 -2.0} have m2 = 0, so the ratio m1/m2 is undefined and the node has no delay model.}

test origin-6 {a garbled, missing or infinite term fails} -body {
    lmap moments {{1.0 -1.0 abc -2.5} {1.0 -1.0 2.0} {1.0 -1.0 2.0 -Inf} {1.0 NaN 2.0 -2.5}} {
        catch {vemora::moments::ratios $moments net n node x} message
        regexp {^ERROR 1402: net n node x: moments \{[^\}]*\} have m[123] = '[^']*', not a finite number\.$} $message
    }
} -result {1 1 1 1}

test origin-7 {a garbled origin fails} -body {
    lmap origin {{net} {net n node} {wire n} {net n net m}} {
        catch {vemora::twopole::model [moments_of $two_node u1:A] {*}$origin} message
        string match {ERROR 1403: *} $message
    }
} -result {1 1 1 1}

test origin-8 {the net and node reach the other model errors} -body {
    list [catch {vemora::pade::model {1.0 -1.0 2.0 2.5} net n node x} pade] $pade \
        [catch {vemora::twopole::model {1.0 -1.0 2.0 2.5} net n node x} twopole] $twopole
} -match glob -result {1 {ERROR 1911: net n node x: moments *} 1 {ERROR 1921: net n node x: moments *}}

test origin-9 {Elmore: a positive or garbled m1 fails} -body {
    lmap moments {{1.0 1e-30} {1.0 abc} {1.0}} {
        catch {vemora::elmore::model $moments net n node x} message
        string match {ERROR 1901: net n node x: m1 = * is not a negative number, so the node has no Elmore delay.} $message
    }
} -result {1 1 1}

test origin-13 {Elmore: a zero or garbled m0 fails} -body {
    lmap moments {{0.0 -1.0} {abc -1.0} {Inf -1.0}} {
        catch {vemora::elmore::model $moments} message
        string match {ERROR 1901: m0 = * is not a positive number, so the node has no Elmore delay.} $message
    }
} -result {1 1 1}

test origin-10 {the smallest negative m1 has an Elmore delay} -body {
    dict get [vemora::elmore::model {1.0 -1e-300} net n node x] td
} -result 1e-300

test origin-11 {the models give the same results with the origin as without} -body {
    set moments [moments_of $two_node u1:A]
    lmap metric {elmore pade twopole} {
        expr {[vemora::${metric}::model $moments] eq [vemora::${metric}::model $moments net n node u1:A]}
    }
} -result {1 1 1}

# a stub of 70 ohm with no capacitance behind the loaded n:1 of the two-node tree
test origin-12 {a stub behind a loaded node has its parent's models} -body {
    set net [lindex [vemora::spef::read $two_node] 0]
    dict lappend net resistors {3 n:1 s:2 70.0}
    set moments [vemora::moments::compute [vemora::rctree::build $net]]
    lmap metric {elmore pade twopole} {
        expr {[vemora::${metric}::model [dict get $moments s:2] net n node s:2] eq [vemora::${metric}::model [dict get $moments n:1]]}
    }
} -result {1 1 1}

# p2 < p1 and clamped t1 on the stiff case
set stiff [file join $root tests cases stiff_1.spef]

test order-1 {a stiff-tree node with p2 < p1: counted, not reordered, tnr finite} -body {
    set moments [moments_of $stiff dout0:4]
    lassign $moments m0 m1 m2 m3
    set model [vemora::twopole::model $moments]
    lassign [dict get $model poles] p1 p2
    set result [list [dict get $model p2_below_p1] [close_to $p1 [expr {-$m2 / $m3}] 1e-15] [expr {$p2 < $p1}]]
    foreach alpha {0.1 0.5 0.9} {
        set tnr [dict get [vemora::response::explicit_step $model $alpha] tnr]
        lappend result [expr {[string is double -strict $tnr] && $tnr > 0 && $tnr < Inf}]
    }
    return $result
} -result {1 1 1 1 1 1}

test clamp-1 {a near node at alpha 0.1: t1 clamped to 0, tnr finite} -body {
    set model [vemora::twopole::model [moments_of $stiff dout0:1]]
    set explicit [vemora::response::explicit_step $model 0.1]
    list [dict get $explicit clamped] [dict get $explicit t1] \
        [expr {[dict get $explicit tnr] > 0 && [dict get $explicit tnr] < Inf}]
} -result {1 0.0 1}

test clamp-2 {the same node at alpha 0.9 is not clamped} -body {
    set model [vemora::twopole::model [moments_of $stiff dout0:1]]
    dict get [vemora::response::explicit_step $model 0.9] clamped
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
