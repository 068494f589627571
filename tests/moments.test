package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set cases [file join $root tests cases spef]

proc close_to {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc two_node {name} {
    vemora::rctree::build [lindex [vemora::spef::read [file join $::cases $name.spef]] 0]
}

# Hand calculation: R1 = 1 kohm to n:1 (10 fF), R2 = 2 kohm on to u1:A
# (20 fF wire and a 5 fF pin load), with an optional driver resistance Rd.
proc hand {rd} {
    set r1 1000.0; set r2 2000.0; set c1 10e-15; set c2 25e-15
    set a1 [expr {-($rd + $r1) * ($c1 + $c2)}]
    set b1 [expr {$a1 - $r2 * $c2}]
    set a2 [expr {-($rd + $r1) * ($c1 * $a1 + $c2 * $b1)}]
    set b2 [expr {$a2 - $r2 * $c2 * $b1}]
    set a3 [expr {-($rd + $r1) * ($c1 * $a2 + $c2 * $b2)}]
    set b3 [expr {$a3 - $r2 * $c2 * $b2}]
    set z1 [expr {-$rd * ($c1 + $c2)}]
    set z2 [expr {-$rd * ($c1 * $a1 + $c2 * $b1)}]
    set z3 [expr {-$rd * ($c1 * $a2 + $c2 * $b2)}]
    list drv:Z [list 1.0 $z1 $z2 $z3] n:1 [list 1.0 $a1 $a2 $a3] u1:A [list 1.0 $b1 $b2 $b3]
}

proc agree {got expected} {
    foreach {node values} $expected {
        foreach a [dict get $got $node] b $values {
            if {$b == 0} {
                if {$a != 0} { return "$node: $a against 0" }
            } elseif {![close_to $a $b 1e-12]} {
                return "$node: $a against $b"
            }
        }
    }
    return ok
}

foreach name {two_node_ohm two_node_kohm} {
    test hand-$name {moments of the two-node tree by hand} -body {
        agree [vemora::moments::compute [two_node $name]] [hand 0.0]
    } -result ok

    test hand-rd-$name {with a 500 ohm driver resistance} -body {
        agree [vemora::moments::compute [two_node $name] -driver_resistance 500.0] [hand 500.0]
    } -result ok
}

test hand-values {the hand figures themselves} -body {
    lassign [dict get [hand 0.0] u1:A] m0 m1 m2 m3
    list [close_to $m1 -85e-12] [close_to $m2 6.725e-21] [close_to $m3 -5.29125e-31]
} -result {1 1 1}

test loads-off {pin loads can be left out} -body {
    set moments [vemora::moments::compute [two_node two_node_ohm] -loads 0]
    close_to [lindex [dict get $moments u1:A] 1] [expr {-1000.0 * 30e-15 - 2000.0 * 20e-15}]
} -result 1

test bad-driver-resistance {a negative driver resistance fails} -body {
    vemora::moments::compute [two_node two_node_ohm] -driver_resistance -1
} -returnCodes error -match glob -result {ERROR 1401:*}

# source nodes: the root and a node behind a short
proc short_tree {} {
    vemora::rctree::build [dict create name s pins {{d:Z O 0.0} {u:A I 2e-15}} \
        caps {{1 s:1 1e-15} {2 s:2 3e-15} {3 u:A 1e-15}} \
        resistors {{1 d:Z s:1 0.0} {2 s:1 s:2 100.0} {3 s:2 u:A 50.0}}]
}

test source-class-1 {the root and a node behind a short have no moments and are named} -body {
    set tree [short_tree]
    set moments [vemora::moments::compute $tree]
    list [vemora::rctree::source_nodes $tree] \
        [lmap value [dict get $moments d:Z] {expr {$value == 0}}] \
        [lmap value [dict get $moments s:1] {expr {$value == 0}}] \
        [expr {[lindex [dict get $moments s:2] 1] < 0}]
} -result {{d:Z s:1} {0 1 1 1} {0 1 1 1} 1}

test source-class-2 {a driver resistance leaves no source node} -body {
    set tree [short_tree]
    set moments [vemora::moments::compute $tree -driver_resistance 10.0]
    list [vemora::rctree::source_nodes $tree 10.0] [expr {[lindex [dict get $moments d:Z] 1] < 0}]
} -result {{} 1}

# A second computation: m_k = -Rs C m_(k-1), with Rs(i,j) the resistance the
# paths to i and j share. Quadratic, so only for small trees.
proc dense_moments {tree rd} {
    set nodes [dict get $tree order]
    set caps [vemora::rctree::node_caps $tree]
    foreach node $nodes {
        set path [list]
        for {set at $node} {$at ne ""} {set at [dict get $tree parent $at]} {
            lappend path $at
        }
        set ancestors($node) $path
    }
    foreach node $nodes {
        set m($node) 1.0
        set result($node) [list 1.0]
    }
    for {set k 1} {$k <= 3} {incr k} {
        foreach i $nodes {
            set sum 0.0
            foreach j $nodes {
                set shared $rd
                foreach at $ancestors($i) {
                    if {$at in $ancestors($j)} {
                        set shared [expr {$shared + [dict get $tree resistance $at]}]
                    }
                }
                set sum [expr {$sum + $shared * [dict get $caps $j] * $m($j)}]
            }
            set next($i) [expr {-$sum}]
        }
        foreach i $nodes {
            set m($i) $next($i)
            lappend result($i) $next($i)
        }
    }
    array get result
}

test dense-1 {path tracing against the dense form on a random 40-node tree} -body {
    expr {srand(7)}
    set resistors {}
    set caps {}
    set pins {{t:0 O 0.0}}
    for {set i 1} {$i < 40} {incr i} {
        set up [expr {int(rand() * $i)}]
        lappend resistors [list $i t:$up t:$i [expr {1.0 + 999.0 * rand()}]]
        lappend caps [list $i t:$i [expr {1e-16 + 2e-14 * rand()}]]
    }
    set tree [vemora::rctree::build [dict create name t pins $pins caps $caps resistors $resistors]]
    list [agree [vemora::moments::compute $tree] [dense_moments $tree 0.0]] \
        [agree [vemora::moments::compute $tree -driver_resistance 300.0] [dense_moments $tree 300.0]]
} -result {ok ok}

cleanupTests
