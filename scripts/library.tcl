#!/usr/bin/env tclsh
# Liberty of one corner, drivers and kit cells (tclsh scripts/library.tcl ?CORNER?)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require vemora
namespace import vemora::commands::*

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/library.tcl ?CORNER?"
    exit 2
}
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set library [file join $::vemora::root build lib $corner vemora.lib]

# An unknown corner would otherwise fail once for every cell.
if {[catch {vemora::characterize::corner $corner} message]} {
    puts stderr "vemora: $message"
    exit 1
}

# A cell whose run fails is left out and named, so the rest still get a library.
foreach cell [vemora::cutter::cells] {
    if {[catch {characterize_cell -cell $cell -corner $corner} message]} {
        puts stderr "vemora: $cell at $corner is left out: $message"
    }
}
if {[catch {write_liberty -corner $corner $library} message]} {
    puts stderr "vemora: $message"
    exit 1
}
