# Moments m0 to m3 of every node by path tracing

namespace eval vemora::moments {}

# Returns dict node -> {m0 m1 m2 m3}. Each order takes one pass up the tree,
# summing C m(k-1) below every node, and one pass down, accumulating
# -R times that sum from the source. A driver resistance sits between the
# ideal source and the root and so enters every path.
proc vemora::moments::compute {tree args} {
    set options [dict merge {-driver_resistance 0.0 -loads 1} $args]
    set driver_resistance [dict get $options -driver_resistance]
    if {![string is double -strict $driver_resistance] || $driver_resistance < 0} {
        vemora::error 1401 "driver resistance '$driver_resistance' is not a non-negative number."
    }
    set caps [vemora::rctree::node_caps $tree [dict get $options -loads]]
    set order [dict get $tree order]
    set upward [lreverse $order]
    set root [dict get $tree root]
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]

    foreach node $order {
        set previous($node) 1.0
        set moments($node) [list 1.0]
    }
    for {set k 1} {$k <= 3} {incr k} {
        foreach node $upward {
            set below($node) [expr {[dict get $caps $node] * $previous($node)}]
        }
        foreach node $upward {
            set up [dict get $parent $node]
            if {$up ne ""} {
                set below($up) [expr {$below($up) + $below($node)}]
            }
        }
        foreach node $order {
            set up [dict get $parent $node]
            if {$up eq ""} {
                set current($node) [expr {-$driver_resistance * $below($node)}]
            } else {
                set current($node) [expr {$current($up) - [dict get $resistance $node] * $below($node)}]
            }
        }
        foreach node $order {
            set previous($node) $current($node)
            lappend moments($node) $current($node)
        }
    }

    set result [dict create]
    foreach node $order {
        dict set result $node $moments($node)
    }
    return $result
}

# Successive moment ratios m0/m1, m1/m2, m2/m3 of a node behind resistance
proc vemora::moments::ratios {moments} {
    lassign $moments m0 m1 m2 m3
    foreach value [list $m1 $m2 $m3] {
        if {![string is double -strict $value] || $value == 0 || $value != $value} {
            vemora::error 1402 "moments {$moments} have a zero or missing term, so the node has no resistance to its source and no model."
        }
    }
    list [expr {double($m0) / $m1}] [expr {double($m1) / $m2}] [expr {double($m2) / $m3}]
}

# Steps m1/m2 - m0/m1 and m2/m3 - m1/m2, each with a flag that is 1 where
# the two ratios agree within a relative 1e-9. A single RC gives equal
# ratios, and so does any node whose response is one pole to working
# precision.
proc vemora::moments::ratio_steps {moments} {
    variable ratio_tolerance
    lassign [ratios $moments] r0 r1 r2
    set steps {}
    foreach {a b} [list $r0 $r1 $r1 $r2] {
        lappend steps [expr {$b - $a}] [expr {abs($b - $a) <= $ratio_tolerance * max(abs($a), abs($b))}]
    }
    return $steps
}

namespace eval vemora::moments {
    variable ratio_tolerance 1e-9
}
