#!/usr/bin/env tclsh
# Kit median from signoff's reference rows, as signoff takes it and with the
# kit's 20-80 % output slews put on 10-90 % by a measured ratio
# (tclsh scripts/kit_reference.tcl ?CSV? ?RISE_RATIO FALL_RATIO?)

if {[llength $argv] ni {0 1 3}} {
    puts stderr "usage: tclsh scripts/kit_reference.tcl ?CSV? ?RISE_RATIO FALL_RATIO?"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set csv [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff vemora models reference.tt.csv]}]

# 10-90 over 20-80 % of the buf_1 output edges (tclsh scripts/slew_ratio.tcl)
set ratio(rise) 1.470
set ratio(fall) 1.442
if {[llength $argv] == 3} {
    lassign [lrange $argv 1 2] ratio(rise) ratio(fall)
}

if {[catch {open $csv r} channel]} {
    puts stderr "vemora: $channel"
    exit 1
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
    puts stderr "vemora: $csv does not begin with signoff's reference header"
    exit 1
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}
}

set number {^[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?$}
set cells {}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] cell arc type table index own kit
    if {![regexp $number $own] || ![regexp $number $kit] || $kit == 0} {
        puts stderr "vemora: $csv: unreadable row '$line'"
        exit 1
    }
    set kind [expr {[string match *_transition $table] ? "slew" : "delay"}]
    set converted $kit
    if {$kind eq "slew"} {
        set converted [expr {$kit * $ratio([lindex [split $table _] 0])}]
    }
    if {$cell ni $cells} {
        lappend cells $cell
    }
    foreach key [list $cell all] {
        lappend raw($key,$kind) [expr {100.0 * abs($own - $kit) / $kit}]
        lappend raw($key,both) [expr {100.0 * abs($own - $kit) / $kit}]
        lappend conv($key,$kind) [expr {100.0 * abs($own - $converted) / $converted}]
        lappend conv($key,both) [expr {100.0 * abs($own - $converted) / $converted}]
    }
}
if {![llength $cells]} {
    puts stderr "vemora: $csv holds no row"
    exit 1
}

puts [format "%-26s %6s %16s %16s %16s %16s" cell rows "delay med/worst" "slew as signoff" "slew converted" "all converted"]
foreach cell [concat $cells all] {
    puts [format "%-26s %6d %7.1f %7.1f  %7.1f %7.1f  %7.1f %7.1f  %7.1f %7.1f" $cell [llength $raw($cell,both)] \
        [median $raw($cell,delay)] [tcl::mathfunc::max {*}$raw($cell,delay)] \
        [median $raw($cell,slew)] [tcl::mathfunc::max {*}$raw($cell,slew)] \
        [median $conv($cell,slew)] [tcl::mathfunc::max {*}$conv($cell,slew)] \
        [median $conv($cell,both)] [tcl::mathfunc::max {*}$conv($cell,both)]]
}
puts [format "median of all rows as signoff takes them: %.3f %%" [median $raw(all,both)]]
