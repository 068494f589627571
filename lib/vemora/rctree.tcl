# RC tree checks: root, parents, depth and path resistance of every node

namespace eval vemora::rctree {}

# NET is a dict with name, pins {{name direction load}...}, caps {{id node F}...}
# and resistors {{id a b ohm}...}. A resistor of exactly 0 ohm is a short; the
# SPEF reader never passes one, but trees built in code may.
proc vemora::rctree::build {net} {
    set name [dict get $net name]

    # driver
    set drivers {}
    foreach pin [dict get $net pins] {
        if {[lindex $pin 1] in {O B}} {
            lappend drivers [lindex $pin 0]
        }
    }
    if {[llength $drivers] == 0} {
        vemora::error 1301 "net $name has no driver pin in *CONN."
    }
    if {[llength $drivers] > 1} {
        vemora::error 1302 "net $name has more than one driver: [join $drivers {, }]."
    }
    set root [lindex $drivers 0]

    # adjacency
    set adjacent [dict create $root {}]
    set seen_pairs {}
    foreach resistor [dict get $net resistors] {
        lassign $resistor id a b ohms
        if {$ohms < 0 || $ohms != $ohms} {
            vemora::error 1303 "net $name: resistor $id between $a and $b has negative value $ohms ohm."
        }
        if {$a eq $b} {
            vemora::error 1304 "net $name: resistor $id joins node $a to itself, a loop."
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $seen_pairs $pair]} {
            vemora::error 1304 "net $name: resistors [dict get $seen_pairs $pair] and $id both join $a and $b, a loop."
        }
        dict set seen_pairs $pair $id
        dict lappend adjacent $a [list $b $ohms $id]
        dict lappend adjacent $b [list $a $ohms $id]
    }

    # walk from the root, parents first
    set parent [dict create $root ""]
    set resistance [dict create $root 0.0]
    set depth [dict create $root 0]
    set path [dict create $root 0.0]
    set children [dict create $root {}]
    set order [list $root]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set node [lindex $order $i]
        foreach edge [dict get $adjacent $node] {
            lassign $edge next ohms id
            if {$next eq [dict get $parent $node]} {
                continue
            }
            if {[dict exists $parent $next]} {
                vemora::error 1304 "net $name: resistor $id closes a loop between $node and $next."
            }
            dict set parent $next $node
            dict set resistance $next $ohms
            dict set depth $next [expr {[dict get $depth $node] + 1}]
            dict set path $next [expr {[dict get $path $node] + $ohms}]
            dict set children $next {}
            dict lappend children $node $next
            lappend order $next
        }
    }

    # every named node must hang on the tree
    set floating {}
    foreach node [dict keys $adjacent] {
        if {![dict exists $parent $node]} {
            lappend floating $node
        }
    }
    foreach cap [dict get $net caps] {
        set node [lindex $cap 1]
        if {![dict exists $parent $node] && $node ni $floating} {
            lappend floating $node
        }
    }
    foreach pin [dict get $net pins] {
        set node [lindex $pin 0]
        if {![dict exists $parent $node] && $node ni $floating} {
            lappend floating $node
        }
    }
    if {[llength $floating] > 0} {
        vemora::error 1305 "net $name: no resistor path from the driver $root reaches [join [lsort $floating] {, }]."
    }

    # capacitance, wire and pin load apart
    set wire [dict create]
    set load [dict create]
    foreach node $order {
        dict set wire $node 0.0
        dict set load $node 0.0
    }
    foreach cap [dict get $net caps] {
        lassign $cap id node farads
        if {$farads < 0 || $farads != $farads} {
            vemora::error 1306 "net $name: capacitor $id at $node has negative value $farads F."
        }
        dict set wire $node [expr {[dict get $wire $node] + $farads}]
    }
    foreach pin [dict get $net pins] {
        lassign $pin node direction farads
        dict set load $node [expr {[dict get $load $node] + $farads}]
    }

    set notes {}
    if {[dict exists $net notes]} {
        set notes [dict get $net notes]
    }
    return [dict create name $name root $root order $order parent $parent \
        resistance $resistance children $children depth $depth path $path \
        wire_cap $wire pin_load $load notes $notes]
}

# Node capacitance: wire plus, unless told otherwise, the receiver pin loads
proc vemora::rctree::node_caps {tree {with_loads 1}} {
    set caps [dict create]
    dict for {node farads} [dict get $tree wire_cap] {
        if {$with_loads} {
            set farads [expr {$farads + [dict get $tree pin_load $node]}]
        }
        dict set caps $node $farads
    }
    return $caps
}

# Nodes with no resistance between them and an ideal source
proc vemora::rctree::source_nodes {tree {driver_resistance 0.0}} {
    set nodes {}
    if {$driver_resistance > 0} {
        return $nodes
    }
    foreach node [dict get $tree order] {
        if {[dict get $tree path $node] == 0} {
            lappend nodes $node
        }
    }
    return $nodes
}
