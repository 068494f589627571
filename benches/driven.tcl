# Driven bench: every wire metric on the root's measured waveform behind
# the cut dout drivers, against the driven ngspice crossings
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set corner tt
if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
    set corner $::env(SIGNOFF_CORNER)
}

# metric -> figure name
set names {elmore elmore pade pade two_pole twopole pade_two_pole pade_twopole}
set ramp_names {elmore elmore pade pade two_pole twopole t1 t1 tnr tnr pade_two_pole pade_twopole}

proc tag {alpha} {
    vemora::gate::quantity $alpha
}

proc ps {seconds} {
    format %.3f [expr {1e12 * $seconds}]
}

# Worst and median of FIELD by kind, as words for a comment line
proc summary_words {rows field} {
    set errors [vemora::driven::errors $rows $field]
    set words {}
    foreach kind {pct ps} unit {% ps} {
        set summary [vemora::driven::summary $errors $kind]
        if {$summary eq ""} {
            lappend words "$kind none"
            continue
        }
        lassign $summary worst median count
        lappend words [format "%s worst %.3f median %.3f over %d" $unit $worst $median $count]
    }
    join $words ", "
}

if {[catch {
    set start [clock milliseconds]
    set input [vemora::senseamp::input_slew $corner]
    set transition [dict get $input full_transition]
    set study [vemora::driven::run [file join $root tests cases] $corner $transition \
        [file join $root build driven $corner]]
    set rows [dict get $study rows]
    set controls [dict get $study control]
    lassign [vemora::driven::recommend [vemora::driven::scores $rows] [dict keys $names]] best best_share

    # gate model: the Thevenin at each net's Ceff, the tree behind Rd by the
    # recommended metric
    set gate_rows {}
    foreach cell [lsort -unique [lmap item [dict get $study truths] {lindex $item 0}]] {
        set result [vemora::characterize::run $cell $corner]
        set header($cell) [dict get $result header]
        foreach edge {fall rise} {
            set tables($cell,$edge) [vemora::gate::table $result $edge]
        }
    }
    foreach item [dict get $study truths] {
        lassign $item cell base edge truth checked root_input
        set slew [vemora::liberty::slew $header($cell) $transition [vemora::driven::input_edge $edge]]
        lappend gate_rows {*}[vemora::gate::rows $tables($cell,$edge) $slew $checked $truth $root_input $best]
    }
    lappend gate_rows {*}[vemora::gate::slew_rows $gate_rows]
    set verdicts [vemora::gate::verdicts $gate_rows $corner]
    set stale [vemora::gate::stale_verdicts $verdicts $corner]

    # a driver listed as missing leaves the gating rows as a whole
    set held_rows [vemora::gate::held_rows $gate_rows $corner]
    set left_out [lmap cell [lsort -unique [lmap row $gate_rows {dict get $row cell}]] {
        expr {[lindex [vemora::gate::driver_verdict $cell $corner] 0] eq "miss" ? $cell : [continue]}
    }]
    if {[llength $held_rows] == 0} {
        error "every driver's gate model is left out at $corner, so no gate_model row has a point"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set figures {}
    foreach alpha [vemora::study::alphas] {
        set at [vemora::study::where $rows alpha $alpha]
        set errors [vemora::driven::errors $at $best]
        set ramp_errors [vemora::driven::errors $at ramp_$best]
        foreach kind {pct ps} {
            foreach {prefix list} [list driven $errors sta_ramp $ramp_errors] {
                set summary [vemora::driven::summary $list $kind]
                if {$summary eq ""} {
                    error "no node of any case has a $kind figure at alpha $alpha"
                }
                lappend figures ${prefix}_[tag $alpha]_$kind [lindex $summary 0]
            }
            foreach {metric name} $names {
                set summary [vemora::driven::summary [vemora::driven::errors $at $metric] $kind]
                if {$summary ne ""} {
                    lappend figures driven_${name}_[tag $alpha]_$kind [lindex $summary 0]
                }
            }
            set summary [vemora::driven::summary \
                [vemora::driven::errors [vemora::study::where $held_rows quantity [tag $alpha]] gate] $kind]
            if {$summary ne ""} {
                lappend figures gate_model_[tag $alpha]_$kind [lindex $summary 0]
            }
        }
    }

    # The delay at 50 %, the 90 % crossing and the transition gate at
    # 5 % alone, so a point below 40 ps would have no row to hold it.
    foreach quantity {a50 a90 slew} {
        set held_errors($quantity) [vemora::driven::errors [vemora::study::where $held_rows quantity $quantity] gate]
        if {[vemora::driven::summary $held_errors($quantity) ps] ne ""} {
            error "gate model $quantity has points below 40 ps, which no gating row holds"
        }
    }
    set summary [vemora::driven::summary $held_errors(slew) pct]
    if {$summary eq ""} {
        error "no gate model transition was judged"
    }
    lappend figures gate_model_slew_pct [lindex $summary 0]

    # report_delays -driver prints what gate.tcl lists as passing, so every
    # listed verdict must be this run's own
    lappend figures gate_model_verdicts_changed [llength $stale]
} message]} {
    puts stderr "driven bench: $message"
    exit 1
}

foreach {name value} $figures {
    puts [vemora::study::figure $name $value]
}

# what the figures rest on
puts "# recommended metric: $best, worst error [format %.3f $best_share] of its bound (5 % at a wire delay of 40 ps or more, else 2 ps)"
puts [format "# input: sense amplifier dint_bar fall slew %s ps, a straight edge of %s ps on the driver input, both edges" \
    [ps [dict get $input slew]] [ps $transition]]
set cells [lsort -unique [lmap row $rows {dict get $row cell}]]
set cases [lsort -unique [lmap row $rows {dict get $row case}]]
puts "# [llength $rows] node and alpha rows, [llength $cases] cases behind [join $cells {, }], both output edges"
lassign [lindex [lsort -real -decreasing -index 0 $controls] 0] share worst_label
puts [format "# control runs: [llength $controls], worst node crossing %.3f of its limit (%s)" $share $worst_label]
set slews [lsort -real -index 0 -unique [lmap row $rows {list [dict get $row slew] [dict get $row case] [dict get $row edge]}]]
lassign [lindex $slews 0] fastest fastest_case fastest_edge
lassign [lindex $slews end] slowest slowest_case slowest_edge
puts "# root slews [ps $fastest] ps ($fastest_case, output $fastest_edge) to [ps $slowest] ps ($slowest_case, output $slowest_edge)"
set longest [lindex [lsort -real -decreasing -index 0 [lmap row $rows {
    list [dict get $row measured] [dict get $row case] [dict get $row node] [dict get $row alpha] [dict get $row edge]
}]] 0]
lassign $longest wire case node alpha edge
puts "# largest driven wire delay [ps $wire] ps ($case $node at [tag $alpha], output $edge)"
foreach alpha [vemora::study::alphas] {
    foreach edge {fall rise} {
        set at [vemora::study::where [vemora::study::where $rows alpha $alpha] edge $edge]
        foreach {metric name} $names {
            puts "# [tag $alpha] output $edge $name: [summary_words $at $metric]"
        }
        foreach {metric name} $ramp_names {
            puts "# [tag $alpha] output $edge sta_ramp $name: [summary_words $at ramp_$metric]"
        }
    }
}

# gate model
puts "# gate model: Thevenin per load at each net's Ceff, the tree behind Rd by $best; delays from the driver input's threshold crossing, [llength $gate_rows] rows (crossings at each alpha and the 10 % to 90 % transition) at the driver pin and every measured node"
set nets [lsort -unique -index 0 [lmap row $gate_rows {
    list "[dict get $row cell] [dict get $row case] [dict get $row edge]" [dict get $row ceff] [dict get $row total]
}]]
set ratios [lmap net $nets {expr {[lindex $net 1] / [lindex $net 2]}}]
set least [lindex [lsort -real -index 0 [lmap net $nets ratio $ratios {list $ratio [lindex $net 0]}]] 0]
puts [format "# Ceff / total over %d nets and edges: least %.3f (%s), median %.3f, greatest %.3f" \
    [llength $nets] {*}$least [vemora::study::median $ratios] [tcl::mathfunc::max {*}$ratios]]
foreach cell $left_out {
    puts "# gate model of $cell at $corner left out of the gate_model rows: [lindex [vemora::gate::driver_verdict $cell $corner] 1]"
}
foreach quantity [concat [lmap alpha [vemora::study::alphas] {tag $alpha}] slew] {
    foreach edge {fall rise} {
        set at [vemora::study::where [vemora::study::where $gate_rows quantity $quantity] edge $edge]
        puts "# $quantity output $edge gate_model every point: [summary_words $at gate]"
        foreach pin {1 0} place {"driver pin" "other nodes"} {
            puts "# $quantity output $edge gate_model $place: [summary_words [vemora::study::where $at pin $pin] gate]"
        }
        set worst [lindex [lsort -real -decreasing -index 0 [lmap row $at {
            list [lindex [vemora::driven::judge [dict get $row measured] [expr {[dict get $row gate] - [dict get $row measured]}]] 2] \
                [dict get $row case] [dict get $row node] [dict get $row measured] [dict get $row gate]
        }]] 0]
        lassign $worst share case node measured gate
        puts [format "# $quantity output $edge gate_model worst: %s %s, ngspice %s ps, model %s ps, %.3f of its bound" \
            $case $node [ps $measured] [ps $gate] $share]
    }
}
foreach {key verdict} $verdicts {
    puts "# gate model verdict $key: $verdict"
}
foreach line $stale {
    puts "# gate model verdict listed in lib/vemora/gate.tcl differs from this run: $line"
}
puts [format "# %.1f s" $seconds]
