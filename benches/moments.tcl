# Moment bench: -m1 and m2 of every node of every case against ngspice
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

if {[catch {
    set study [vemora::study::moment_study [file join $root tests cases]]
    set rows [dict get $study rows]
    set worst_m1 [vemora::study::worst $rows m1_pct]
    set worst_m2 [vemora::study::worst $rows m2_pct]
} message]} {
    puts stderr "moments bench: $message"
    exit 1
}

puts [vemora::study::figure moment_m1_pct [dict get $worst_m1 m1_pct]]
puts [vemora::study::figure moment_m2_pct [dict get $worst_m2 m2_pct]]
puts "# worst m1 at [dict get $worst_m1 case] [dict get $worst_m1 node], worst m2 at [dict get $worst_m2 case] [dict get $worst_m2 node]"
puts "# [llength $rows] nodes of [dict get $study cases] cases measured, [llength [dict get $study left_out]] source nodes left out"
