# The study: moments, step and ramp delays of every case against ngspice, as tables
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

if {[catch {
    set macro [vemora::study::use_macro]
    set study [vemora::study::moment_study [file join $root tests cases]]
    set delays [vemora::study::delay_study [file join $root tests cases]]
    set ramps [vemora::study::ramp_study [file join $root tests cases]]
} message]} {
    puts stderr "study: $message"
    exit 1
}
set rows [dict get $study rows]
puts "Alphas [vemora::study::alphas] are the slew and delay points of [dict get $macro library]\n"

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

# step delays
set delay_rows [dict get $delays rows]
set alphas [vemora::study::alphas]
array set titles {
    elmore_td "T_D itself (alpha 0.5 only)"
    elmore    "single pole with time constant T_D"
    pade      "two-pole Pade root (stable nodes)"
    two_pole  "stable two-pole root"
    tnr       "stable two-pole, explicit tNR"
}

proc cell {rows key} {
    set measured [vemora::study::having $rows $key]
    if {[llength $measured] == 0} {
        return [format "%19s" -]
    }
    format "%9.3g %9.3g" [dict get [vemora::study::worst $measured $key] $key] \
        [vemora::study::median [lmap row $measured {dict get $row $key}]]
}

set header [format "%-10s %6s" metric nodes]
foreach alpha $alphas {
    append header [format " %19s" "alpha $alpha"]
}

# worst and median error of every metric at every alpha
proc metric_table {rows} {
    global header alphas
    puts $header
    foreach metric $vemora::study::metrics {
        set line [format "%-10s %6d" $metric [llength [vemora::study::having [vemora::study::where $rows alpha 0.5] ${metric}_pct]]]
        foreach alpha $alphas {
            append line " " [cell [vemora::study::where $rows alpha $alpha] ${metric}_pct]
        }
        puts $line
    }
}

puts "\nStep delays against the ngspice crossings (relative error, %, worst and median)\n"
metric_table $delay_rows
foreach metric $vemora::study::metrics {
    puts "  $metric: $titles($metric)"
}

foreach metric $vemora::study::metrics {
    puts "\n$titles($metric), by node depth\n"
    puts [string map {"metric    " "depth     "} $header]
    foreach depth [lsort -integer -unique [lmap row $delay_rows {dict get $row depth}]] {
        set group [vemora::study::where $delay_rows depth $depth]
        set line [format "%-10s %6d" "depth $depth" [llength [vemora::study::where $group alpha 0.5]]]
        foreach alpha $alphas {
            append line " " [cell [vemora::study::where $group alpha $alpha] ${metric}_pct]
        }
        puts $line
    }
}

puts "\nThe explicit claim: |tNR - root| / root of the stable two-pole (%)\n"
puts [format "%-6s %8s %10s %8s %10s %8s %10s" alpha inside worst outside worst clamped "no step"]
foreach alpha $alphas {
    set at [vemora::study::where $delay_rows alpha $alpha]
    set inside [vemora::study::where $at in_domain 1]
    set outside [vemora::study::where $at in_domain 0]
    puts [format "%-6s %8d %10.3g %8d %10.3g %8d %10d" $alpha \
        [llength $inside] [dict get [vemora::study::worst $inside explicit_pct] explicit_pct] \
        [llength $outside] [dict get [vemora::study::worst $outside explicit_pct] explicit_pct] \
        [llength [vemora::study::where $at clamped 1]] [llength [vemora::study::where $at stepped 0]]]
}

set nodes [vemora::study::where $delay_rows alpha 0.5]
proc status_count {rows status} {
    llength [lmap row $rows {expr {[dict get $row pade_status] eq $status ? 1 : [continue]}}]
}
puts "\nModel classes over [llength $nodes] measured nodes\n"
puts [format "  %-40s %5d" "Pade unstable" [status_count $nodes unstable]]
puts [format "  %-40s %5d" "Pade oscillatory" [status_count $nodes oscillatory]]
puts [format "  %-40s %5d" "Pade with one pole (equal ratios)" [llength [vemora::study::where $nodes pade_order 1]]]
puts [format "  %-40s %5d" "two-pole with one pole" [llength [vemora::study::where $nodes twopole_order 1]]]
puts [format "  %-40s %5d" "two-pole with p2 < p1 (not reordered)" [llength [vemora::study::where $nodes p2_below_p1 1]]]

# saturated ramps
set ramp_rows [dict get $ramps rows]
puts "\nRamp delays against the ngspice crossings, all transitions (relative error, %, worst and median)\n"
metric_table $ramp_rows
puts "  the nodes column counts node ramps: every node at each transition"

foreach factor $vemora::study::ramp_factors {
    puts "\nRamps of $factor times the case's largest Elmore delay\n"
    metric_table [vemora::study::where $ramp_rows factor $factor]
}

puts "\nThe explicit claim under ramps: |tNR - root| / root of the stable two-pole, as delays (%)\n"
puts [format "%-6s %8s %10s %8s %10s %8s %8s %8s %8s" alpha inside worst outside worst clamped "no root" "no step" "ramp reg"]
foreach alpha $alphas {
    set at [vemora::study::where $ramp_rows alpha $alpha]
    set inside [vemora::study::having [vemora::study::where $at in_domain 1] explicit_pct]
    set outside [vemora::study::having [vemora::study::where $at in_domain 0] explicit_pct]
    puts [format "%-6s %8d %10.3g %8d %10s %8d %8d %8d %8d" $alpha \
        [llength $inside] [dict get [vemora::study::worst $inside explicit_pct] explicit_pct] \
        [llength $outside] [expr {[llength $outside] ? [format %.3g [dict get [vemora::study::worst $outside explicit_pct] explicit_pct]] : "-"}] \
        [llength [vemora::study::where $at clamped 1]] [llength [vemora::study::where $at noroot 1]] \
        [llength [vemora::study::where $at stepped 0]] [llength [vemora::study::where $at region ramp]]]
}

puts "\nEquation 36 with p1 in the second exponential (the dmp_ceff_two_pole form), against the"
puts "model's own ramp root, nodes whose crossing falls within the ramp (relative error of the delay, %)\n"
puts [format "%-8s %-6s %6s %10s %10s" factor alpha nodes worst median]
foreach factor $vemora::study::ramp_factors {
    foreach alpha $alphas {
        set group [vemora::study::having [vemora::study::where [vemora::study::where $ramp_rows factor $factor] alpha $alpha] p1_form_pct]
        if {[llength $group] == 0} {
            puts [format "%-8s %-6s %6d %10s %10s" $factor $alpha 0 - -]
            continue
        }
        puts [format "%-8s %-6s %6d %10.3g %10.3g" $factor $alpha [llength $group] \
            [dict get [vemora::study::worst $group p1_form_pct] p1_form_pct] \
            [vemora::study::median [lmap row $group {dict get $row p1_form_pct}]]]
    }
}

puts "\nAfter the ramp: one Newton step from equation 38 with the sign of the slope's second term"
puts "turned over (as in dmp_ceff_two_pole), beside the correct tNR, against the model's own root (%)\n"
puts [format "%-8s %-6s %6s %10s %10s %10s %10s" factor alpha nodes "worst" median "tNR worst" "tNR median"]
foreach factor $vemora::study::ramp_factors {
    foreach alpha $alphas {
        set group [vemora::study::having [vemora::study::where [vemora::study::where $ramp_rows factor $factor] alpha $alpha] flipped_pct]
        if {[llength $group] == 0} {
            puts [format "%-8s %-6s %6d %10s %10s %10s %10s" $factor $alpha 0 - - - -]
            continue
        }
        puts [format "%-8s %-6s %6d %10.3g %10.3g %10.3g %10.3g" $factor $alpha [llength $group] \
            [dict get [vemora::study::worst $group flipped_pct] flipped_pct] \
            [vemora::study::median [lmap row $group {dict get $row flipped_pct}]] \
            [dict get [vemora::study::worst $group explicit_pct] explicit_pct] \
            [vemora::study::median [lmap row $group {dict get $row explicit_pct}]]]
    }
}
