# Our driver-plus-net delay and OpenSTA's engines, point by point

namespace eval vemora::dcalc {
    # two models that are each held to ngspice at 5 % or 2 ps: 10 % of
    # OpenSTA's delay at 40 ps or more, 4 ps below
    variable bound_fraction 0.10
    variable bound_seconds 4e-12
    variable split_seconds 4e-11
}

# Our delay OURS judged against OpenSTA's REFERENCE. Returns {kind value
# share}, the value in percent of the reference or in ps, and share the error
# over its bound.
proc vemora::dcalc::judge {reference ours} {
    variable bound_fraction
    variable bound_seconds
    variable split_seconds
    foreach value [list $reference $ours] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            vemora::error 2901 "OpenSTA's delay '$reference' or ours '$ours' is not a number."
        }
    }
    set error [expr {$ours - $reference}]
    if {$reference >= $split_seconds} {
        set pct [expr {100.0 * abs($error) / $reference}]
        return [list pct $pct [expr {$pct / (100.0 * $bound_fraction)}]]
    }
    list ps [expr {1e12 * abs($error)}] [expr {abs($error) / $bound_seconds}]
}

# The row of greatest share among ROWS of kind KIND, or {} when none is of it
proc vemora::dcalc::worst {rows kind} {
    set worst {}
    foreach row $rows {
        if {[dict get $row kind] ne $kind} {
            continue
        }
        if {$worst eq "" || [dict get $row share] > [dict get $worst share]} {
            set worst $row
        }
    }
    return $worst
}

# Arrivals of one sta run at the driver pin and each sink for output EDGE,
# as {node time slew}, with NODES the tree's sink nodes in the view's order
proc vemora::dcalc::points {result view edge root label} {
    set arrivals [dict get $result arrivals]
    if {![dict exists $arrivals $edge]} {
        vemora::error 2902 "$label: OpenSTA gives no $edge arrival."
    }
    set points {}
    foreach node [concat [list $root] [dict get $view nodes]] \
            pin [concat [list [dict get $view driver_pin]] [dict get $view sink_pins]] {
        if {![dict exists $arrivals $edge $pin]} {
            vemora::error 2902 "$label: OpenSTA gives no $edge arrival at $pin."
        }
        lassign [dict get $arrivals $edge $pin] time slew
        lappend points [list $node $time $slew]
    }
    return $points
}

# dcalc rows of one net and edge: our driver-plus-net delays (OURS, the rows
# of gate::net_delays at alpha 0.5) against OpenSTA's POINTS
proc vemora::dcalc::rows {common points ours} {
    set delays [dict create]
    foreach entry $ours {
        lassign $entry node alpha delay
        if {$alpha == 0.5} {
            dict set delays $node $delay
        }
    }
    set rows {}
    set root [lindex $points 0 0]
    foreach point $points {
        lassign $point node time
        if {![dict exists $delays $node]} {
            vemora::error 2903 "[dict get $common case]: we have no delay at $node to set against OpenSTA's."
        }
        set delay [dict get $delays $node]
        lassign [judge $time $delay] kind value share
        lappend rows [dict merge $common [dict create node $node pin [expr {$node eq $root}] \
            sta $time ours $delay kind $kind value $value share $share]]
    }
    return $rows
}

# Relative error in percent of VALUE against the measured REFERENCE
proc vemora::dcalc::relative {value reference label} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number] || $number != $number || abs($number) == Inf} {
            vemora::error 2904 "$label: '$value' against '$reference' is not a pair of numbers."
        }
    }
    if {!($reference > 0)} {
        vemora::error 2904 "$label: the measured value $reference is not positive."
    }
    expr {100.0 * ($value - $reference) / $reference}
}

# Signed worst (greatest magnitude) and median of the magnitudes of ERRORS,
# and their count
proc vemora::dcalc::spread {errors} {
    if {[llength $errors] == 0} {
        return {}
    }
    set worst [lindex $errors 0]
    foreach error $errors {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    list $worst [vemora::study::median [lmap error $errors {expr {abs($error)}}]] [llength $errors]
}

# The drivers of CELLS whose gate model is not left out at CORNER. A corner
# with none fails, because the dcalc rows would have no point.
proc vemora::dcalc::held_drivers {cells corner} {
    set held [lmap cell $cells {
        expr {[lindex [vemora::gate::driver_verdict $cell $corner] 0] eq "miss" ? [continue] : $cell}
    }]
    if {[llength $held] == 0} {
        vemora::error 2905 "no dout driver's gate model is held at $corner, so no dcalc row has a point."
    }
    return $held
}

# Runs

# The driven runs TRUTHS (as driven::run gives them) at CORNER with an input
# edge of full TRANSITION, against one sta process per net, view and engine
# with LIBRARY, and our driver-plus-net delay with the metric BEST. Returns
# the rows of both comparisons and what the bench prints beside them.
proc vemora::dcalc::run {truths best corner transition library} {
    set engines $vemora::opensta::engines
    set library_header [vemora::liberty::read_header $library]
    set transitions [dict create]
    foreach edge {rise fall} {
        dict set transitions $edge [vemora::liberty::slew $library_header $transition $edge]
    }

    # one sta process per net, view and engine
    set cells [lsort -unique [lmap item $truths {lindex $item 0}]]
    set held [held_drivers $cells $corner]
    set jobs {}
    set keys {}
    foreach item $truths {
        lassign $item cell base edge truth checked
        set case [file tail $base]
        if {[info exists trees($case)]} {
            continue
        }
        set trees($case) [dict get $checked tree]
        set views($case,macro) [vemora::opensta::macro_view $trees($case) $corner]
        foreach each $cells {
            set views($case,$each) [vemora::opensta::driver_view $trees($case) $each $library $transitions]
        }
        foreach view [concat macro $cells] {
            foreach engine $engines {
                lappend jobs [list "sta $case $view $engine $corner" $trees($case) $views($case,$view) $engine]
                lappend keys [list $case $view $engine]
            }
        }
    }
    foreach key $keys result [vemora::opensta::run_all $jobs] {
        set runs([join $key ,]) $result
    }

    # gate model at each net's Ceff, for the drivers whose gate model is held
    foreach cell $held {
        set result [vemora::characterize::run $cell $corner]
        foreach edge {fall rise} {
            set tables($cell,$edge) [vemora::gate::table $result $edge]
        }
    }

    set dcalc_rows {}
    set engine_rows {}
    set pi_lines {}
    foreach item $truths {
        lassign $item cell base edge truth checked root_input
        set case [file tail $base]
        set tree $trees($case)
        set view $views($case,$cell)
        set root_node [dict get $tree root]

        # every engine against ngspice
        foreach engine $engines {
            set label "sta $case $cell $engine $corner"
            foreach point [vemora::dcalc::points $runs($case,$cell,$engine) $view $edge $root_node $label] {
                lassign $point node time slew
                if {$node eq $root_node} {
                    set measured [vemora::waveform::crossing $root_input 0.5]
                    set measured_slew [expr {[vemora::waveform::crossing $root_input 0.9] - [vemora::waveform::crossing $root_input 0.1]}]
                } else {
                    set crossings [dict get $truth nodes [vemora::rcnet::node_name $node]]
                    set measured [dict get $crossings [vemora::study::crossing_key 0.5]]
                    set measured_slew [expr {[dict get $crossings [vemora::study::crossing_key 0.9]] - [dict get $crossings [vemora::study::crossing_key 0.1]]}]
                }
                lappend engine_rows [dict create engine $engine cell $cell case $case edge $edge node $node \
                    pin [expr {$node eq $root_node}] sta $time measured $measured \
                    delay_error [vemora::dcalc::relative $time $measured "$label $node delay"] \
                    sta_slew $slew measured_slew $measured_slew \
                    slew_error [vemora::dcalc::relative $slew $measured_slew "$label $node slew"]]
            }
        }

        # ours against dmp_ceff_elmore
        if {$cell ni $held} {
            continue
        }
        set slew [vemora::liberty::slew $library_header $transition [vemora::driven::input_edge $edge]]
        set nodes [concat [list $root_node] [dict get $view nodes]]
        set ours [vemora::gate::net_delays $tables($cell,$edge) $slew $tree $case $best {0.5} $nodes]
        set label "sta $case $cell dmp_ceff_elmore $corner"
        set points [vemora::dcalc::points $runs($case,$cell,dmp_ceff_elmore) $view $edge $root_node $label]
        lappend dcalc_rows {*}[vemora::dcalc::rows [dict create cell $cell case $case edge $edge] $points [dict get $ours rows]]

        set arcs [dict get $runs($case,$cell,dmp_ceff_elmore) arcs]
        if {![dict exists $arcs $edge ceff]} {
            vemora::error 2906 "$label: report_dcalc printed no pi model for the output $edge."
        }
        set pi [dict get $ours pi]
        lappend pi_lines [list $cell $case $edge [dict get $arcs $edge] \
            [dict create near [dict get $pi c1] r [dict get $pi r] far [dict get $pi c2] ceff [dict get $ours ceff]]]
    }
    dict create best $best transitions $transitions cells $cells held $held jobs [llength $jobs] \
        trees [array get trees] views [array get views] runs [array get runs] \
        truths $truths dcalc_rows $dcalc_rows engine_rows $engine_rows pi_lines $pi_lines
}
