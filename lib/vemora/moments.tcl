# Moments m0 to m3 of every node by path tracing

namespace eval vemora::moments {}

# Returns dict node -> {m0 m1 m2 m3}. Each order takes one pass up the tree,
# summing C m(k-1) below every node, and one pass down, accumulating
# -R times that sum from the source. A driver resistance sits between the
# ideal source and the root and so enters every path.
proc vemora::moments::compute {tree args} {
    set options [dict merge {-driver_resistance 0.0 -loads 1} $args]
    set driver_resistance [dict get $options -driver_resistance]
    set ohms [vemora::rctree::non_negative $driver_resistance]
    if {$ohms eq ""} {
        vemora::error 1401 "driver resistance '$driver_resistance' is not a finite non-negative number."
    }
    set driver_resistance $ohms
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
        if {$k == 1} {
            check_time_scale $tree $driver_resistance [lmap node $order {expr {-$current($node)}}]
        }
    }

    set result [dict create]
    foreach node $order {
        dict set result $node $moments($node)
    }
    return $result
}

# Where a node's moments come from, for error messages. ORIGIN is empty or
# a list of keys net and node with their values, each at most once; the
# result is the message prefix, such as "net n node n:1: ".
proc vemora::moments::origin {origin} {
    if {[llength $origin] % 2 != 0} {
        vemora::error 1403 "moment origin {$origin} is not a list of net NET node NODE."
    }
    set given [dict create]
    foreach {key value} $origin {
        if {$key ni {net node} || [dict exists $given $key]} {
            vemora::error 1403 "moment origin {$origin} is not a list of net NET node NODE."
        }
        dict set given $key $value
    }
    set words {}
    foreach key {net node} {
        if {[dict exists $given $key]} {
            lappend words $key [dict get $given $key]
        }
    }
    if {[llength $words] == 0} {
        return ""
    }
    return "[join $words { }]: "
}

# The m1 = 0 explanation shared with the Elmore model. The node then has no
# resistance to its source, or none that any capacitance lies behind.
proc vemora::moments::no_charge_text {} {
    return "m1 is 0, so no charge flows through any resistance between the node and its source, and the node follows the source exactly."
}

proc vemora::moments::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Successive moment ratios m0/m1, m1/m2, m2/m3 of a node behind resistance.
# Every model takes an optional origin after the moments (net NET node NODE)
# that its errors then name.
proc vemora::moments::ratios {moments args} {
    set at [origin $args]
    lassign $moments m0 m1 m2 m3
    foreach value [list $m0 $m1 $m2 $m3] k {0 1 2 3} {
        if {![finite $value]} {
            vemora::error 1402 "${at}moments {$moments} have m$k = '$value', not a finite number."
        }
    }
    if {$m1 == 0} {
        vemora::error 1402 "$at[no_charge_text] It has no delay model."
    }
    foreach value [list $m2 $m3] k {2 3} {
        if {$value == 0} {
            vemora::error 1402 "${at}moments {$moments} have m$k = 0, so the ratio m[expr {$k - 1}]/m$k is undefined and the node has no delay model."
        }
    }
    list [expr {double($m0) / $m1}] [expr {double($m1) / $m2}] [expr {double($m2) / $m3}]
}

# Steps m1/m2 - m0/m1 and m2/m3 - m1/m2, each with a flag that is 1 where
# the two ratios agree within a relative 1e-9. A single RC gives equal
# ratios, and so does any node whose response is one pole to working
# precision.
proc vemora::moments::ratio_steps {moments args} {
    variable ratio_tolerance
    lassign [ratios $moments {*}$args] r0 r1 r2
    set steps {}
    foreach {a b} [list $r0 $r1 $r1 $r2] {
        lappend steps [expr {$b - $a}] [expr {abs($b - $a) <= $ratio_tolerance * max(abs($a), abs($b))}]
    }
    return $steps
}

# Moment bound. Let T be the largest -m1 of the net, the driver resistance
# times the total capacitance plus the largest Elmore delay of the net
# itself. Every |mk| is then at most T^k, and Pade multiplies two moments,
# up to T^4. T is held to 1e75 s so that T^4 stays near 1e300, short of the
# largest double near 1.8e308; past it the products overflow to Inf and
# Inf - Inf stops Tcl with a domain error.
namespace eval vemora::moments {
    variable ratio_tolerance 1e-9
    variable time_limit 1e75
}

# The largest driver resistance in ohms that keeps T within time_limit, with
# the net's total capacitance and largest Elmore delay in seconds it rests
# on. A net with no capacitance has no limit (Inf).
proc vemora::moments::driver_resistance_limit {tree {with_loads 1}} {
    variable time_limit
    set order [dict get $tree order]
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]
    array set below [vemora::rctree::caps_below $tree $with_loads]

    # Elmore delays with no driver resistance
    set elmore 0.0
    foreach node $order {
        set up [dict get $parent $node]
        if {$up eq ""} {
            set delay($node) 0.0
        } else {
            set delay($node) [expr {$delay($up) + [dict get $resistance $node] * $below($node)}]
        }
        set elmore [expr {max($elmore, $delay($node))}]
    }
    set total $below([dict get $tree root])
    check_time_scale $tree 0.0 [list $elmore]

    set limit Inf
    if {$total > 0} {
        set limit [expr {($time_limit - $elmore) / $total}]
    }
    dict create limit $limit total $total elmore $elmore
}

# DELAYS are the -m1 of the net's nodes behind DRIVER_RESISTANCE
proc vemora::moments::check_time_scale {tree driver_resistance delays} {
    variable time_limit
    set largest [tcl::mathfunc::max 0.0 {*}$delays]
    if {$largest > $time_limit} {
        vemora::error 1404 [format "net %s behind %g ohm has an Elmore delay of %.9g s, past the %g s within which its moments and their products stay finite." \
            [dict get $tree name] $driver_resistance $largest $time_limit]
    }
}
