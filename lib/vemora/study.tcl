# Comparison of moments and delays with ngspice

namespace eval vemora::study {}

# The cases of a folder: every NAME.spef with its NAME.rc.sp and NAME.load.sp
proc vemora::study::cases {folder} {
    set cases {}
    foreach spef [lsort [glob -nocomplain -directory $folder *.spef]] {
        set base [file rootname $spef]
        foreach part {.rc.sp .load.sp} {
            if {![file exists $base$part]} {
                vemora::error 1801 "case [file tail $base] has no [file tail $base$part]."
            }
        }
        lappend cases $base
    }
    if {[llength $cases] == 0} {
        vemora::error 1802 "no cases in $folder."
    }
    return $cases
}

# Moments of a case's SPEF next to the ngspice step integrals of its RC
# netlist. Nodes are paired by their SPICE names. Returns a dict with
# rows (one per measured node) and left_out (the source nodes).
proc vemora::study::moment_rows {base truth} {
    set case [file tail $base]
    set nets [vemora::spef::read $base.spef]
    if {[llength $nets] != 1} {
        vemora::error 1803 "case $case holds [llength $nets] nets, not one."
    }
    set tree [vemora::rctree::build [lindex $nets 0]]
    set moments [vemora::moments::compute $tree]
    set sources [vemora::rctree::source_nodes $tree]

    set spice_names {}
    foreach node [dict get $tree order] {
        set spice [vemora::spice::node_name $node]
        if {[dict exists $spice_names $spice]} {
            vemora::error 1804 "case $case: nodes [dict get $spice_names $spice] and $node have the same SPICE name $spice."
        }
        dict set spice_names $spice $node
    }

    # both sides must agree on which nodes are measured
    set truth_sources [lsort [dict get $truth source_nodes]]
    set own_sources [lsort [lmap node $sources {vemora::spice::node_name $node}]]
    if {$truth_sources ne $own_sources} {
        vemora::error 1805 "case $case: the SPEF gives source nodes {$own_sources}, the RC netlist {$truth_sources}."
    }
    foreach spice [dict keys [dict get $truth nodes]] {
        if {![dict exists $spice_names $spice]} {
            vemora::error 1806 "case $case: the RC netlist node $spice is not in the SPEF."
        }
    }

    set rows {}
    foreach node [dict get $tree order] {
        if {$node in $sources} {
            continue
        }
        set spice [vemora::spice::node_name $node]
        if {![dict exists $truth nodes $spice]} {
            vemora::error 1807 "case $case: no ngspice measure for node $node ($spice)."
        }
        lassign [dict get $moments $node] m0 m1 m2 m3
        set area [dict get $truth nodes $spice area]
        set tarea [dict get $truth nodes $spice tarea]
        lappend rows [dict create case $case node $node depth [dict get $tree depth $node] \
            m1 $m1 area $area m1_pct [relative_pct [expr {-$m1}] $area] \
            m2 $m2 tarea $tarea m2_pct [relative_pct $m2 $tarea]]
    }
    return [dict create rows $rows left_out [lmap node $sources {list $case $node}]]
}

proc vemora::study::relative_pct {value reference} {
    if {![string is double -strict $reference] || $reference == 0 || $reference != $reference} {
        vemora::error 1808 "reference value '$reference' gives no relative error."
    }
    expr {100.0 * abs($value - $reference) / abs($reference)}
}

# The row with the greatest KEY; the first of equals
proc vemora::study::worst {rows key} {
    if {[llength $rows] == 0} {
        vemora::error 1809 "no rows to take the worst $key of."
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

proc vemora::study::median {values} {
    if {[llength $values] == 0} {
        vemora::error 1810 "no values to take the median of."
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# A figure for signoff. Enough digits that a value just past a bound never
# prints as the bound itself.
proc vemora::study::figure {name value} {
    format "%s = %.6e" $name $value
}

# Moment rows of every case in FOLDER, with ngspice runs in one batch
proc vemora::study::moment_study {folder} {
    set cases [cases $folder]
    set decks {}
    foreach base $cases {
        lappend decks [list $base.rc.sp $base.load.sp]
    }
    set truths [vemora::spice::step_truth_all $decks]
    set rows {}
    set left_out {}
    foreach base $cases truth $truths {
        set result [moment_rows $base $truth]
        lappend rows {*}[dict get $result rows]
        lappend left_out {*}[dict get $result left_out]
    }
    return [dict create rows $rows left_out $left_out cases [llength $cases]]
}
