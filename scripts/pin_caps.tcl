#!/usr/bin/env tclsh
# Input capacitance of the kit cells, ours against the kit's tt table (tclsh scripts/pin_caps.tcl)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require vemora

set ours [file join $::vemora::root build lib tt vemora.lib]
set kit [vemora::kit::kit_path sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
foreach path [list $ours $kit] {
    if {![file isfile $path]} {
        puts stderr "vemora: $path does not exist"
        exit 1
    }
}

puts [format "%-26s %-3s %9s %9s %9s %9s %7s" cell pin "ours fF" "rise" "fall" "kit fF" "kit/ours"]
foreach cell [vemora::cutter::kit_cells] {
    set own [dict get [vemora::liberty::read_tables $ours $cell] pins]
    set shipped [dict get [vemora::liberty::read_tables $kit $cell] pins]
    foreach pin [dict get [vemora::cutter::logic $cell] inputs] {
        foreach table {own shipped} {
            if {![dict exists [set $table] $pin capacitance]} {
                puts stderr "vemora: $cell pin $pin has no capacitance in the [expr {$table eq "own" ? $ours : $kit}]"
                exit 1
            }
        }
        set mean [dict get $own $pin capacitance]
        set theirs [dict get $shipped $pin capacitance]
        puts [format "%-26s %-3s %9.3f %9.3f %9.3f %9.3f %7.3f" $cell $pin [expr {$mean * 1e15}] \
            [expr {[dict get $own $pin rise_capacitance] * 1e15}] [expr {[dict get $own $pin fall_capacitance] * 1e15}] \
            [expr {$theirs * 1e15}] [expr {$theirs / $mean}]]
    }
}
