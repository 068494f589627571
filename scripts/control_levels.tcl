#!/usr/bin/env tclsh
# Control runs of the driven nets with the root recorded every STEP
# ten-thousandths of the swing (tclsh scripts/control_levels.tcl ?STEP?)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require vemora

set step [expr {[llength $argv] ? [lindex $argv 0] : 25}]
set vemora::waveform::level_step $step
set root $::vemora::root

# count the misses of every net instead of stopping at the first
set misses {}
proc vemora::driven::check_control {net edge found} {
    global misses
    foreach miss $found {
        lappend misses [list $net $edge {*}$miss]
    }
}

set input [vemora::senseamp::input_slew tt]
set run [vemora::driven::run [file join $root tests cases] tt [dict get $input full_transition] \
    [file join $root build control_levels $step]]
set failed [lsort -unique [lmap miss $misses {lrange $miss 0 1}]]
puts "levels every [expr {$step / 100.0}] %: [llength $misses] crossings missed, on [llength $failed] net and edge pairs of [llength [lsort -unique [lmap item [dict get $run control] {lindex $item 1 1}]]] nets"
set worst {}
foreach miss $misses {
    lassign $miss net edge node percent measured again limit
    set share [expr {abs($again - $measured) / $limit}]
    if {$worst eq "" || $share > [lindex $worst 0]} {
        set worst [list $share $net $edge $node $percent [expr {($again - $measured) * 1e12}] [expr {$limit * 1e12}]]
    }
}
if {$worst ne ""} {
    lassign $worst share net edge node percent difference limit
    puts [format "worst: %s output %s node %s at %d %%, %.3f ps against a limit of %.3f ps (%.2f of it)" \
        $net $edge $node $percent $difference $limit $share]
}
