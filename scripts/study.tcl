# The study: moments of every case against ngspice, as tables
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

if {[catch {vemora::study::moment_study [file join $root tests cases]} study]} {
    puts stderr "study: $study"
    exit 1
}
set rows [dict get $study rows]

proc by {rows key value} {
    lmap row $rows {expr {[dict get $row $key] eq $value ? $row : [continue]}}
}

puts "Moments against the ngspice step integrals (relative error, %)\n"
puts [format "%-14s %6s %10s %10s %10s %10s" case nodes "m1 worst" "m1 median" "m2 worst" "m2 median"]
set names {}
foreach row $rows {
    if {[dict get $row case] ni $names} {
        lappend names [dict get $row case]
    }
}
foreach name [concat $names all] {
    set group [expr {$name eq "all" ? $rows : [by $rows case $name]}]
    puts [format "%-14s %6d %10.3g %10.3g %10.3g %10.3g" $name [llength $group] \
        [dict get [vemora::study::worst $group m1_pct] m1_pct] \
        [vemora::study::median [lmap row $group {dict get $row m1_pct}]] \
        [dict get [vemora::study::worst $group m2_pct] m2_pct] \
        [vemora::study::median [lmap row $group {dict get $row m2_pct}]]]
}

puts "\nBy node depth (resistors from the driver)\n"
puts [format "%-6s %6s %10s %10s" depth nodes "m1 worst" "m2 worst"]
set depths [lsort -integer -unique [lmap row $rows {dict get $row depth}]]
foreach depth $depths {
    set group [by $rows depth $depth]
    puts [format "%-6d %6d %10.3g %10.3g" $depth [llength $group] \
        [dict get [vemora::study::worst $group m1_pct] m1_pct] \
        [dict get [vemora::study::worst $group m2_pct] m2_pct]]
}

puts "\nLeft out (source nodes, no resistance to the ideal source): [llength [dict get $study left_out]]"
foreach item [dict get $study left_out] {
    puts "  [join $item { }]"
}
