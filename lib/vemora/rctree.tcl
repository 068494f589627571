# RC tree checks: root, parents, depth and path resistance of every node

namespace eval vemora::rctree {}

# NET is a dict with name, pins {{name direction load}...}, caps {{id node F}...}
# and resistors {{id a b ohm}...}, and may have file and line. A resistor of
# exactly 0 ohm is a short; the SPEF reader never passes one, but trees built
# in code may. The tree keeps the pins in the order given, each load in F, so
# the SPEF writer can put back the *CONN section as read.
proc vemora::rctree::build {net} {
    set name [dict get $net name]
    set at [where $net]

    # driver
    set drivers {}
    foreach pin [dict get $net pins] {
        if {[lindex $pin 1] in {O B}} {
            lappend drivers [lindex $pin 0]
        }
    }
    if {[llength $drivers] == 0} {
        set pins [lmap pin [dict get $net pins] {format "%s (%s)" [lindex $pin 0] [lindex $pin 1]}]
        if {[llength $pins] == 0} {
            vemora::error 1301 "net $name has no driver pin in *CONN, as it has no pins at all$at."
        }
        vemora::error 1301 "net $name has no driver pin in *CONN, as none of [join $pins {, }] has direction O or B$at."
    }
    if {[llength $drivers] > 1} {
        vemora::error 1302 "net $name has more than one driver: [join $drivers {, }]$at."
    }
    set root [lindex $drivers 0]

    # adjacency
    set adjacent [dict create $root {}]
    set seen_pairs {}
    foreach resistor [dict get $net resistors] {
        lassign $resistor id a b written
        set ohms [non_negative $written]
        if {$ohms eq ""} {
            vemora::error 1303 "net $name: resistor $id between $a and $b has value $written ohm, not a finite non-negative number$at."
        }
        if {$a eq $b} {
            vemora::error 1304 "net $name: resistor $id joins node $a to itself, a loop$at."
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $seen_pairs $pair]} {
            vemora::error 1304 "net $name: resistors [dict get $seen_pairs $pair] and $id both join $a and $b, a loop$at."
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
                vemora::error 1304 "net $name: resistor $id closes a loop between $node and $next$at."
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
        vemora::error 1305 "net $name: no resistor path from the driver $root reaches [join [lsort $floating] {, }]$at."
    }

    # capacitance, wire and pin load apart
    set wire [dict create]
    set load [dict create]
    foreach node $order {
        dict set wire $node 0.0
        dict set load $node 0.0
    }
    foreach cap [dict get $net caps] {
        lassign $cap id node written
        set farads [non_negative $written]
        if {$farads eq ""} {
            vemora::error 1306 "net $name: capacitor $id at $node has value $written F, not a finite non-negative number$at."
        }
        dict set wire $node [expr {[dict get $wire $node] + $farads}]
    }
    set pins {}
    foreach pin [dict get $net pins] {
        lassign $pin node direction written
        set farads [non_negative $written]
        if {$farads eq ""} {
            vemora::error 1306 "net $name: pin $node has load $written F, not a finite non-negative number$at."
        }
        dict set load $node [expr {[dict get $load $node] + $farads}]
        lappend pins [list $node $direction $farads]
    }

    set notes {}
    if {[dict exists $net notes]} {
        set notes [dict get $net notes]
    }
    return [dict create name $name root $root order $order parent $parent \
        resistance $resistance children $children depth $depth path $path \
        wire_cap $wire pin_load $load pins $pins notes $notes]
}

# " (FILE)" or " (FILE:LINE)" to close a message about NET, empty when the
# net was built in code
proc vemora::rctree::where {net} {
    if {![dict exists $net file]} {
        return ""
    }
    if {[dict exists $net line]} {
        return " ([dict get $net file]:[dict get $net line])"
    }
    return " ([dict get $net file])"
}

# A value of the tree as a double, read as the SPEF reader and the command
# line read theirs (010 is ten), or empty where it is not a finite
# non-negative decimal
proc vemora::rctree::non_negative {text} {
    if {[vemora::units::is_decimal $text]} {
        set value [vemora::units::decimal $text]
        if {$value >= 0} {
            return $value
        }
    }
    return ""
}

# Capacitance at and below every node, as node -> F
proc vemora::rctree::caps_below {tree {with_loads 1}} {
    set caps [node_caps $tree $with_loads]
    set order [dict get $tree order]
    set parent [dict get $tree parent]
    foreach node $order {
        set below($node) [dict get $caps $node]
    }
    foreach node [lreverse $order] {
        set up [dict get $parent $node]
        if {$up ne ""} {
            set below($up) [expr {$below($up) + $below($node)}]
        }
    }
    array get below
}

# Node capacitance: wire plus, unless told otherwise, the receiver pin loads
proc vemora::rctree::node_caps {tree {with_loads 1}} {
    if {$with_loads ni {0 1}} {
        vemora::error 1307 "pin load switch '$with_loads' is not 0 or 1."
    }
    set caps [dict create]
    dict for {node farads} [dict get $tree wire_cap] {
        if {$with_loads} {
            set farads [expr {$farads + [dict get $tree pin_load $node]}]
        }
        dict set caps $node $farads
    }
    return $caps
}

# Class of every node, in tree order: source where no resistance lies between
# the node and the ideal source, no_charge where there is resistance but none
# of it has capacitance below it, and empty otherwise. A no_charge node
# follows its source exactly and has moments of exactly 0, so it has no delay
# model.
#
# The test is R times the capacitance below, the very product the moments
# sum for m1, so a node is classed exactly where its m1 is 0.
proc vemora::rctree::source_classes {tree {driver_resistance 0.0} {with_loads 1}} {
    set ohms [non_negative $driver_resistance]
    if {$ohms eq ""} {
        vemora::error 1308 "driver resistance '$driver_resistance' is not a finite non-negative number."
    }
    set driver_resistance $ohms
    set order [dict get $tree order]
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]
    array set below [caps_below $tree $with_loads]

    # resistance and charge on the way from the ideal source
    set classes [dict create]
    foreach node $order {
        set up [dict get $parent $node]
        if {$up eq ""} {
            set resistive($node) [expr {$driver_resistance > 0}]
            set charged($node) [expr {$driver_resistance * $below($node) > 0}]
        } else {
            set ohms [dict get $resistance $node]
            set resistive($node) [expr {$resistive($up) || $ohms > 0}]
            set charged($node) [expr {$charged($up) || $ohms * $below($node) > 0}]
        }
        if {!$resistive($node)} {
            dict set classes $node source
        } elseif {!$charged($node)} {
            dict set classes $node no_charge
        } else {
            dict set classes $node ""
        }
    }
    return $classes
}

# One node's class. Every call walks the whole tree, so a loop over the
# nodes takes source_classes once instead.
proc vemora::rctree::source_class {tree node {driver_resistance 0.0} {with_loads 1}} {
    set classes [source_classes $tree $driver_resistance $with_loads]
    if {![dict exists $classes $node]} {
        vemora::error 1309 "net [dict get $tree name] has no node $node."
    }
    dict get $classes $node
}

# Nodes that follow the ideal source exactly, both classes above, in tree order
proc vemora::rctree::source_nodes {tree {driver_resistance 0.0} {with_loads 1}} {
    set nodes {}
    dict for {node class} [source_classes $tree $driver_resistance $with_loads] {
        if {$class ne ""} {
            lappend nodes $node
        }
    }
    return $nodes
}
