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

test bad-driver-resistance-2 {a driver resistance that is not a finite decimal fails} -body {
    lmap rd {NaN Inf 0x64 {} 1k} {
        catch {vemora::moments::compute [two_node two_node_ohm] -driver_resistance $rd} message
        string match "ERROR 1401: driver resistance '$rd' is not a finite non-negative number." $message
    }
} -result {1 1 1 1 1}

test driver-resistance-zeros {a driver resistance of 0100 ohm is a hundred, as in files and on the command line} -body {
    set tree [two_node two_node_ohm]
    expr {[vemora::moments::compute $tree -driver_resistance 0100] eq [vemora::moments::compute $tree -driver_resistance 100.0]
        && [vemora::rctree::source_nodes $tree 0100] eq [vemora::rctree::source_nodes $tree 100.0]}
} -result 1

test bad-loads {a pin load switch other than 0 or 1 fails} -body {
    vemora::moments::compute [two_node two_node_ohm] -loads yes
} -returnCodes error -result {ERROR 1307: pin load switch 'yes' is not 0 or 1.}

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

# Nodes that no charge flows through. The stub net: s:1 and s:3 hang off the
# driver pin on 50 and 30 ohm with no capacitance, s:2 hangs on 70 ohm behind
# the loaded n:1, and u2:A is 40 ohm off the driver with a 3 fF pin load only.
proc stub_tree {} {
    vemora::rctree::build [dict create name stub \
        pins {{drv:Z O 0.0} {u1:A I 5e-15} {u2:A I 3e-15}} \
        caps {{1 n:1 10e-15} {2 u1:A 20e-15}} \
        resistors {{1 drv:Z n:1 1000.0} {2 n:1 u1:A 2000.0} {3 drv:Z s:1 50.0} \
            {4 n:1 s:2 70.0} {5 s:1 s:3 30.0} {6 drv:Z u2:A 40.0}}]
}

# every capacitance 0, with a short to z:0
proc zero_tree {} {
    vemora::rctree::build [dict create name zero pins {{drv:Z O 0.0} {u1:A I 0.0}} \
        caps {{1 z:1 0.0} {2 u1:A 0.0}} \
        resistors {{1 drv:Z z:0 0.0} {2 z:0 z:1 1000.0} {3 z:1 u1:A 2000.0}}]
}

proc classes {tree args} {
    lmap node [dict get $tree order] {
        list $node [vemora::rctree::source_class $tree $node {*}$args]
    }
}

proc all_zero {values} {
    expr {[lindex $values 1] == 0 && [lindex $values 2] == 0 && [lindex $values 3] == 0}
}

test no-charge-1 {a stub off the driver pin with no capacitance follows its source} -body {
    set tree [stub_tree]
    set moments [vemora::moments::compute $tree]
    list [vemora::rctree::source_nodes $tree] [classes $tree] \
        [all_zero [dict get $moments s:1]] [all_zero [dict get $moments s:3]]
} -result {{drv:Z s:1 s:3} {{drv:Z source} {n:1 {}} {s:1 no_charge} {u2:A {}} {u1:A {}} {s:2 {}} {s:3 no_charge}} 1 1}

test no-charge-2 {a stub behind a loaded node has its parent's moments and is measured} -body {
    set tree [stub_tree]
    set moments [vemora::moments::compute $tree]
    list [vemora::rctree::source_class $tree s:2] \
        [expr {[dict get $moments s:2] eq [dict get $moments n:1]}] \
        [expr {[lindex [dict get $moments s:2] 1] < 0}]
} -result {{} 1 1}

test no-charge-3 {behind a driver resistance the stubs off the driver pin carry the root's moments} -body {
    set tree [stub_tree]
    set moments [vemora::moments::compute $tree -driver_resistance 100.0]
    list [vemora::rctree::source_nodes $tree 100.0] [classes $tree 100.0] \
        [expr {[dict get $moments s:1] eq [dict get $moments drv:Z]}] \
        [expr {[lindex [dict get $moments s:3] 1] < 0}]
} -result {{} {{drv:Z {}} {n:1 {}} {s:1 {}} {u2:A {}} {u1:A {}} {s:2 {}} {s:3 {}}} 1 1}

test no-charge-4 {a stub whose only capacitance is a pin load carries no charge without the loads} -body {
    set tree [stub_tree]
    set with [vemora::moments::compute $tree]
    set without [vemora::moments::compute $tree -loads 0]
    list [vemora::rctree::source_nodes $tree 0.0 1] [vemora::rctree::source_nodes $tree 0.0 0] \
        [vemora::rctree::source_class $tree u2:A 0.0 0] \
        [expr {[lindex [dict get $with u2:A] 1] < 0}] [all_zero [dict get $without u2:A]]
} -result {{drv:Z s:1 s:3} {drv:Z s:1 u2:A s:3} no_charge 1 1}

test no-charge-5 {a net with no capacitance: the root and the short are source nodes, the rest carry no charge} -body {
    set tree [zero_tree]
    set moments [vemora::moments::compute $tree]
    list [vemora::rctree::source_nodes $tree] [classes $tree] \
        [lmap node [dict get $tree order] {all_zero [dict get $moments $node]}]
} -result {{drv:Z z:0 z:1 u1:A} {{drv:Z source} {z:0 source} {z:1 no_charge} {u1:A no_charge}} {1 1 1 1}}

test no-charge-6 {the same net behind a driver resistance: every node carries no charge} -body {
    set tree [zero_tree]
    set moments [vemora::moments::compute $tree -driver_resistance 500.0]
    list [vemora::rctree::source_nodes $tree 500.0] [classes $tree 500.0] \
        [lmap node [dict get $tree order] {all_zero [dict get $moments $node]}]
} -result {{drv:Z z:0 z:1 u1:A} {{drv:Z no_charge} {z:0 no_charge} {z:1 no_charge} {u1:A no_charge}} {1 1 1 1}}

# Over the case nets and the stub nets, with and without a driver resistance
# and pin loads: a source node has moments of exactly 0 and every other node
# has m1 < 0. The case nets themselves hold no node that carries no charge,
# as the study pairs its source nodes with the shorts of the RC netlists.
test no-charge-7 {source nodes have zero moments and all others m1 < 0, on every case net} -body {
    set trees [list stub [stub_tree] zero [zero_tree] short [short_tree]]
    foreach path [glob -directory [file join $root tests cases] *.spef] {
        lappend trees [file tail $path] [vemora::rctree::build [lindex [vemora::spef::read $path] 0]]
    }
    set misses {}
    set count 0
    set case_no_charge {}
    foreach {label tree} $trees {
        foreach rd {0.0 500.0} {
            foreach loads {0 1} {
                set moments [vemora::moments::compute $tree -driver_resistance $rd -loads $loads]
                set sources [vemora::rctree::source_nodes $tree $rd $loads]
                dict for {node values} $moments {
                    incr count
                    set class [vemora::rctree::source_class $tree $node $rd $loads]
                    if {($node in $sources) != ($class ne "")} {
                        lappend misses "$label $node rd $rd loads $loads: class '$class'"
                    } elseif {$node in $sources ? ![all_zero $values] : !([lindex $values 1] < 0)} {
                        lappend misses "$label $node rd $rd loads $loads: $values"
                    }
                    if {$class eq "no_charge" && [string match *.spef $label]} {
                        lappend case_no_charge "$label $node rd $rd loads $loads"
                    }
                }
            }
        }
    }
    list [expr {[llength $trees] / 2 > 15 && $count > 1000}] $misses $case_no_charge
} -result {1 {} {}}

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

# driver resistance limit
test limit-1 {on the two-node tree 35 fF in all and an Elmore delay of 85 ps set the limit} -body {
    set bound [vemora::moments::driver_resistance_limit [two_node two_node_ohm]]
    list [close_to [dict get $bound total] 35e-15] [close_to [dict get $bound elmore] 85e-12] \
        [close_to [dict get $bound limit] [expr {(1e75 - 85e-12) / 35e-15}]]
} -result {1 1 1}

test limit-2 {just inside the limit every case net has finite moments within T^k, and just past it fails} -body {
    set misses {}
    foreach path [glob -directory [file join $root tests cases] *.spef] {
        set tree [vemora::rctree::build [lindex [vemora::spef::read $path] 0]]
        set limit [dict get [vemora::moments::driver_resistance_limit $tree] limit]
        set moments [vemora::moments::compute $tree -driver_resistance [expr {$limit * (1 - 1e-9)}]]
        dict for {node values} $moments {
            foreach value $values k {0 1 2 3} {
                if {![vemora::moments::finite $value] || abs($value) > 1e75 ** $k} {
                    lappend misses "[file tail $path] $node m$k $value"
                }
            }
        }
        if {![catch {vemora::moments::compute $tree -driver_resistance [expr {$limit * (1 + 1e-9)}]} message]} {
            lappend misses "[file tail $path] taken past the limit"
        } elseif {![string match {ERROR 1404: net dout0 behind *} $message]} {
            lappend misses "[file tail $path]: $message"
        }
    }
    set misses
} -result {}

test limit-3 {a net with no capacitance has no limit, and any resistance leaves its moments 0} -body {
    set tree [zero_tree]
    set moments [vemora::moments::compute $tree -driver_resistance 1e300]
    list [dict get [vemora::moments::driver_resistance_limit $tree] limit] \
        [lmap node [dict get $tree order] {all_zero [dict get $moments $node]}]
} -result {Inf {1 1 1 1}}

test limit-4 {a net whose own Elmore delay is past 1e75 s fails with no driver resistance} -body {
    set tree [vemora::rctree::build [dict create name huge pins {{d:Z O 0.0} {u:A I 1e-15}} \
        caps {} resistors {{1 d:Z u:A 1e91}}]]
    list [catch {vemora::moments::compute $tree} message] $message \
        [catch {vemora::moments::driver_resistance_limit $tree}]
} -match glob -result {1 {ERROR 1404: net huge behind 0 ohm has an Elmore delay of 1e+76 s, past the 1e+75 s *} 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
