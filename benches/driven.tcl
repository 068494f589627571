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
    format a%02d [expr {round(100 * $alpha)}]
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
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    lassign [vemora::driven::recommend [vemora::driven::scores $rows] [dict keys $names]] best best_share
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
        }
    }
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
puts [format "# %.1f s" $seconds]
