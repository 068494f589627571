package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# The hand-calculated node: u1:A of the two-node tree (R1 = 1 kohm, C1 =
# 10 fF, R2 = 2 kohm, C2 = 25 fF). The literals were evaluated from exact
# rational moments, t1 by the paper's equation 34, tnr by equation 35 and
# the root by 300 bisections of the model's step response.
set node_moments [dict get [vemora::moments::compute [vemora::rctree::build \
    [lindex [vemora::spef::read [file join $root tests cases spef two_node_ohm.spef]] 0]]] u1:A]
set model [vemora::twopole::model $node_moments]

set hand {
    0.1 {t1 1.4877768261516536e-11 tnr 1.4058670543331874e-11 root 1.4056301935869959e-11}
    0.5 {t1 6.1124997862458354e-11 tnr 6.1124131705779778e-11 root 6.1124131710539827e-11}
    0.9 {t1 1.8775605145601871e-10 tnr 1.8775605145601013e-10 root 1.8775605145601015e-10}
}

# one test per alpha, so each can run alone
dict for {alpha expected} $hand {
    set tag a[format %02d [expr {round(100 * $alpha)}]]
    test hand-explicit-$tag "t1 and tnr of the hand node at alpha $alpha" -body {
        set explicit [vemora::response::explicit_step $model $alpha]
        list [dict get $explicit clamped] \
            [close_to [dict get $explicit t1] [dict get $expected t1]] \
            [close_to [dict get $explicit tnr] [dict get $expected tnr]]
    } -result {0 1 1}

    test hand-root-$tag "the iterated root of the hand node at alpha $alpha" -body {
        close_to [vemora::response::step_root $model $alpha] [dict get $expected root]
    } -result 1
}

test hand-domain {the hand node is inside the claim domain at 0.5 and 0.9, just outside at 0.1} -body {
    lmap alpha {0.1 0.5 0.9} {
        vemora::response::in_claim_domain $model $alpha [dict get $hand $alpha root]
    }
} -result {0 1 1}

test domain-edge {the claim domain holds at exactly 1 % of 1 - alpha and not past it} -body {
    # k2/p2 = -0.02, p2 = 1e11: the share at t is 0.02 e^(-p2 t) / (1 - alpha)
    set edge [dict create metric two_pole status ok poles {1e10 1e11} residues {1.02e10 -2e9}]
    set at [expr {log(4.0) / 1e11}]
    list [vemora::response::in_claim_domain $edge 0.5 $at] \
        [vemora::response::in_claim_domain $edge 0.5 [expr {$at * (1 - 1e-6)}]]
} -result {1 0}

# The fault patches run on a copy of the library, in a child tclsh, so the
# product never carries a switch for them.
proc patched_figures {patch} {
    set copy [file join [temporaryDirectory] patched_[file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root lib] $copy
    exec patch -p1 -s -d $copy < $patch
    set script [file join $copy figures.tcl]
    set out [open $script w]
    puts $out [list lappend auto_path [file join $copy lib]]
    puts $out {package require vemora}
    puts $out [list set model $::model]
    puts $out {foreach alpha {0.1 0.5 0.9} {
        set explicit [vemora::response::explicit_step $model $alpha]
        puts "$alpha [dict get $explicit t1] [dict get $explicit tnr] [vemora::response::step_root $model $alpha]"
    }}
    close $out
    set figures [exec [info nameofexecutable] $script]
    file delete -force $copy
    return $figures
}

proc clean_figures {} {
    set lines {}
    foreach alpha {0.1 0.5 0.9} {
        set explicit [vemora::response::explicit_step $::model $alpha]
        lappend lines "$alpha [dict get $explicit t1] [dict get $explicit tnr] [vemora::response::step_root $::model $alpha]"
    }
    join $lines \n
}

# 1 where a patched figure equals the clean one, per alpha: t1 tnr root
proc unmoved {patch} {
    set result {}
    foreach clean [split [clean_figures] \n] patched [split [patched_figures $patch] \n] {
        foreach a [lrange $clean 1 end] b [lrange $patched 1 end] {
            lappend result [expr {$a == $b}]
        }
    }
    return $result
}

test fault-alpha-in-t1 {alpha_in_t1 moves t1 and tnr at 0.1 and 0.9 and nothing at 0.5} -body {
    unmoved [file join $root tests faults alpha_in_t1.patch]
} -result {0 0 1 1 1 1 0 0 1}

test fault-poles-swapped {poles_swapped moves t1 and tnr at every alpha and never the root} -body {
    unmoved [file join $root tests faults poles_swapped.patch]
} -result {0 0 1 0 0 1 0 0 1}

# limits of the root search
test root-limit {a root that needs more Newton steps than the limit fails} -body {
    set saved $vemora::response::root_iterations
    set vemora::response::root_iterations 1
    catch {vemora::response::step_root $model 0.5} message
    set vemora::response::root_iterations $saved
    return $message
} -match glob -result {ERROR 2004:*did not converge in 1 iterations*}

test root-bracket {a bracket that needs more doublings than the limit fails} -body {
    # a single pole reaches 0.632 at 1/p, so 0.9 needs two doublings
    set single [dict create metric test status ok poles {1e9} residues {1e9}]
    set saved $vemora::response::bracket_doublings
    set vemora::response::bracket_doublings 1
    set short [catch {vemora::response::step_root $single 0.9} message]
    set vemora::response::bracket_doublings 2
    set enough [catch {vemora::response::step_root $single 0.9}]
    set vemora::response::bracket_doublings $saved
    list $short $enough $message
} -match glob -result {1 0 {ERROR 2003:*}}

test root-garbled {a model with a negative pole or a missing residue fails} -body {
    list [catch {vemora::response::step_root [dict create metric test status ok poles {-1e9} residues {-1e9}] 0.9} first] \
        [catch {vemora::response::step_root [dict create metric test status ok poles {1e9 2e9} residues {1e9}] 0.9} second] \
        [string range $first 0 9] [string range $second 0 9]
} -result {1 1 {ERROR 2005} {ERROR 2005}}

test root-alpha {alpha outside (0, 1) or garbled fails} -body {
    list [catch {vemora::response::step_root $model 1.0}] [catch {vemora::response::step_root $model 0}] \
        [catch {vemora::response::explicit_step $model x}]
} -result {1 1 1}

test root-flagged {a flagged model has no delay} -body {
    vemora::response::step_root [vemora::pade::model {1.0 -1.0 2.0 -2.5}] 0.5
} -returnCodes error -match glob -result {ERROR 2002:*unstable*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
