# dcalc bench: our driver-plus-net delay against OpenSTA dmp_ceff_elmore on
# every case net, and every OpenSTA engine against the driven ngspice runs
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set corner tt
if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
    set corner $::env(SIGNOFF_CORNER)
}

proc ps {seconds} {
    format %.2f [expr {1e12 * $seconds}]
}

proc fF {farads} {
    format %.2f [expr {1e15 * $farads}]
}

proc spread_words {errors} {
    set spread [vemora::dcalc::spread $errors]
    if {$spread eq ""} {
        return "none"
    }
    lassign $spread worst median count
    format "worst %+.2f %%, median %.2f %% over %d" $worst $median $count
}

if {[catch {
    set start [clock milliseconds]
    set engines $vemora::opensta::engines
    set library [file join $root build lib $corner vemora.lib]
    if {![file isfile $library]} {
        error "the library of $corner, $library, is not built (make library)"
    }

    # the driven runs come from the cache the driven bench fills
    set input [vemora::senseamp::input_slew $corner]
    set transition [dict get $input full_transition]
    set study [vemora::driven::run [file join $root tests cases] $corner $transition \
        [file join $root build dcalc $corner driven]]
    lassign [vemora::driven::recommend [vemora::driven::scores [dict get $study rows]] \
        $vemora::driven::metrics] best
    set run [vemora::dcalc::run [dict get $study truths] $best $corner $transition $library]
    dict with run {}

    # a point below 40 ps would have no gating row
    set row [vemora::dcalc::worst $dcalc_rows ps]
    if {$row ne ""} {
        error "OpenSTA's delay at [dict get $row case] [dict get $row node] is [ps [dict get $row sta]] ps, below 40 ps, which no gating row holds"
    }
    set worst_dcalc [vemora::dcalc::worst $dcalc_rows pct]
    if {$worst_dcalc eq ""} {
        error "no dcalc point was judged"
    }
    set figures [list dcalc_pct [dict get $worst_dcalc value]]
    foreach engine $engines {
        set at [vemora::study::where $engine_rows engine $engine]
        set delays [lmap row $at {expr {abs([dict get $row delay_error])}}]
        set slews [lmap row [vemora::study::where $at pin 0] {expr {abs([dict get $row slew_error])}}]
        if {[llength $delays] == 0 || [llength $slews] == 0} {
            error "engine $engine has no point"
        }
        lappend figures sta_engine_${engine}_pct [tcl::mathfunc::max {*}$delays] \
            sta_engine_${engine}_slew_pct [tcl::mathfunc::max {*}$slews]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
} message]} {
    puts stderr "dcalc bench: $message"
    exit 1
}

foreach {name value} $figures {
    puts [vemora::study::figure $name $value]
}

# what the figures rest on
puts "# our driver-plus-net delay: Thevenin at each net's Ceff, the tree behind Rd by $best, at 50 %, from the driver input's threshold crossing"
puts "# input: set_input_transition [ps [dict get $transitions rise]] ps rise and [ps [dict get $transitions fall]] ps fall (the sense amplifier's latch edge in the library's thresholds)"
puts "# sta runs: $jobs ([llength [dict keys $trees]] nets, views macro and [join $cells {, }], engines [join $engines {, }])"
puts "# smallest OpenSTA delay of a dcalc point: [ps [tcl::mathfunc::min {*}[lmap row $dcalc_rows {dict get $row sta}]]] ps"
puts "# dcalc points: [llength $dcalc_rows] over [join $held {, }]; worst [dict get $worst_dcalc cell] [dict get $worst_dcalc case] [dict get $worst_dcalc node] output [dict get $worst_dcalc edge]: ours [ps [dict get $worst_dcalc ours]] ps, OpenSTA [ps [dict get $worst_dcalc sta]] ps"
foreach edge {fall rise} {
    set at [vemora::study::where $dcalc_rows edge $edge]
    set errors [lmap row $at {vemora::dcalc::relative [dict get $row ours] [dict get $row sta] dcalc}]
    puts "# dcalc output $edge, ours against OpenSTA: [spread_words $errors]"
}
foreach engine $engines {
    foreach edge {fall rise} {
        set at [vemora::study::where [vemora::study::where $engine_rows engine $engine] edge $edge]
        set sinks [vemora::study::where $at pin 0]
        puts "# $engine output $edge delay against ngspice, driver pin and sinks: [spread_words [lmap row $at {dict get $row delay_error}]]"
        foreach pin {1 0} place {"driver pin" sinks} {
            set here [vemora::study::where $at pin $pin]
            puts "# $engine output $edge $place delay against ngspice: [spread_words [lmap row $here {dict get $row delay_error}]]"
        }
        puts "# $engine output $edge sink slew against ngspice: [spread_words [lmap row $sinks {dict get $row slew_error}]]"
        foreach {field what} {delay_error delay slew_error "sink slew"} {
            set rows [expr {$field eq "slew_error" ? $sinks : $at}]
            set worst [lindex [lsort -real -decreasing -index 0 [lmap row $rows {
                list [expr {abs([dict get $row $field])}] $row
            }]] 0 1]
            set keys [expr {$field eq "slew_error" ? {sta_slew measured_slew} : {sta measured}}]
            puts [format "# %s output %s worst %s: %s %s %s, OpenSTA %s ps, ngspice %s ps (%+.2f %%)" $engine $edge $what \
                [dict get $worst cell] [dict get $worst case] [dict get $worst node] \
                [ps [dict get $worst [lindex $keys 0]]] [ps [dict get $worst [lindex $keys 1]]] [dict get $worst $field]]
        }
    }
}
# earliest point of each engine, and its wire delay on single
foreach engine $engines {
    foreach edge {fall rise} {
        set at [vemora::study::where [vemora::study::where $engine_rows engine $engine] edge $edge]
        foreach pin {1 0} place {"driver pin" sink} {
            set row [lindex [lsort -real -index 0 [lmap row [vemora::study::where $at pin $pin] {
                list [dict get $row delay_error] $row
            }]] 0 1]
            puts [format "# %s output %s earliest %s: %s %s %s, OpenSTA %s ps, ngspice %s ps (%+.2f %%)" $engine $edge $place \
                [dict get $row cell] [dict get $row case] [dict get $row node] \
                [ps [dict get $row sta]] [ps [dict get $row measured]] [dict get $row delay_error]]
        }
        set single [vemora::study::where [vemora::study::where $at case single] cell $vemora::opensta::macro_driver]
        lassign [list [vemora::study::where $single pin 1] [vemora::study::where $single pin 0]] pin sink
        foreach row [concat $pin $sink] {
            puts [format "# single output %s %s: %s %s ps, ngspice %s ps (%+.2f %%)" $edge [dict get $row node] $engine \
                [ps [dict get $row sta]] [ps [dict get $row measured]] [dict get $row delay_error]]
        }
        set pin [lindex $pin 0]
        foreach row $sink {
            puts [format "# single output %s wire delay to %s: %s %s ps, ngspice %s ps" $edge [dict get $row node] $engine \
                [ps [expr {[dict get $row sta] - [dict get $pin sta]}]] [ps [expr {[dict get $row measured] - [dict get $pin measured]}]]]
        }
    }
}

# the two dmp engines side by side
set largest {0.0 0.0}
foreach elmore [vemora::study::where $engine_rows engine dmp_ceff_elmore] \
        two_pole [vemora::study::where $engine_rows engine dmp_ceff_two_pole] {
    set index [expr {[dict get $elmore pin] ? 0 : 1}]
    lset largest $index [expr {max([lindex $largest $index], abs([dict get $elmore sta] - [dict get $two_pole sta]))}]
}
puts "# dmp_ceff_two_pole against dmp_ceff_elmore: largest difference [ps [lindex $largest 0]] ps at a driver pin, [ps [lindex $largest 1]] ps at a sink"
foreach line $pi_lines {
    lassign $line cell case edge theirs ours
    puts [format "# pi %s %s output %s: OpenSTA near %s fF, R %.1f ohm, far %s fF, Ceff %s fF, report_dcalc Delay %s ps; ours near %s fF, R %.1f ohm, far %s fF, Ceff %s fF" \
        $cell $case $edge [fF [dict get $theirs near]] [dict get $theirs r] [fF [dict get $theirs far]] [fF [dict get $theirs ceff]] \
        [ps [dict get $theirs delay]] [fF [dict get $ours near]] [dict get $ours r] [fF [dict get $ours far]] [fF [dict get $ours ceff]]]
}

# the macro view beside our driver's ngspice edge into the same net
set macro_cell $vemora::opensta::macro_driver
foreach item $truths {
    lassign $item cell base edge truth checked root_input
    if {$cell ne $macro_cell} {
        continue
    }
    set case [file tail $base]
    set arrivals [dict get [dict get $runs $case,macro,dmp_ceff_elmore] arrivals]
    set pin [dict get [dict get $views $case,macro] driver_pin]
    lassign [dict get $arrivals $edge $pin] time slew delay
    set ours [expr {[vemora::waveform::crossing $root_input 0.9] - [vemora::waveform::crossing $root_input 0.1]}]
    puts [format "# macro view %s output %s: clk0 to dout0\[0\] %s ps, dout0\[0\] transition %s ps; %s in ngspice %s ps (%.1f times)" \
        $case $edge [ps $delay] [ps $slew] $cell [ps $ours] [expr {$ours / $slew}]]
}
puts [format "# %.1f s" $seconds]
