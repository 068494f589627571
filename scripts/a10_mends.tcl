# The gate model's driver-pin 10 % crossing and two cheaper mends of it,
# against the driven ngspice runs
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set corner tt
set cell sram1k_dout_drv
set cases {balanced_3 unbalanced_2 single}
set alpha 0.1

proc ps {seconds} {
    format %.1f [expr {1e12 * $seconds}]
}

proc fF {farads} {
    format %.1f [expr {1e15 * $farads}]
}

proc pct {model measured} {
    format %+.1f [expr {100.0 * ($model - $measured) / $measured}]
}

# Driver-pin crossing at ALPHA behind THEVENIN, the tree behind its Rd
# modelled by METRIC, as net_delays takes it
proc pin_delay {thevenin tree metric alpha} {
    set moments [vemora::moments::compute $tree -driver_resistance [dict get $thevenin rd]]
    set model [vemora::gate::metric_model [dict get $moments [dict get $tree root]] $metric]
    vemora::gate::delay $thevenin $model $alpha
}

# Pin crossing at ALPHA into LOAD less that into the pi, both behind the
# Thevenin looked up at LOAD
proc crossing_excess {table transition pi alpha load} {
    set thevenin [vemora::gate::lookup $table $transition $load]
    set rd [dict get $thevenin rd]
    expr {[vemora::gate::delay $thevenin [vemora::gate::lumped_model $rd $load] $alpha]
        - [vemora::gate::delay $thevenin [vemora::gate::pi_pin_model $rd $pi] $alpha]}
}

# Mend (a): the lumped load whose pin crosses ALPHA with the pi, each behind
# the Thevenin looked up at that load. Bisection between C1, raised to the
# grid's smallest load, and the total, closed as vemora::gate::ceff closes;
# empty when the ends do not bracket it.
proc matched_ceff {table transition pi alpha} {
    set total [dict get $pi total]
    set low [expr {max([dict get $pi c1], [lindex [dict get $table loads] 0])}]
    set high $total
    set f_low [crossing_excess $table $transition $pi $alpha $low]
    set f_high [crossing_excess $table $transition $pi $alpha $high]
    if {($f_low < 0) == ($f_high < 0)} {
        return ""
    }
    for {set step 0} {$step < $vemora::gate::ceff_steps} {incr step} {
        if {$high - $low < $vemora::gate::ceff_fraction * $total} {
            break
        }
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [crossing_excess $table $transition $pi $alpha $middle]
        if {($f_middle < 0) == ($f_low < 0)} {
            lassign [list $middle $f_middle] low f_low
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Mend (b)'s Ceff is the lumped load that has taken the same charge from the
# driver pin as the pi by the time the pin reaches ALPHA, both behind the
# Thevenin at the 50 % Ceff. The pi then holds C1 alpha + C2 v2, with v2 its
# far node at the pin's crossing, and a lumped C at the pin's ALPHA holds
# C alpha, so Ceff is C1 + C2 v2 / alpha.
proc charged_ceff {thevenin pi alpha} {
    dict with pi {}
    if {$r == 0 || $c2 == 0} {
        return $total
    }
    set rd [dict get $thevenin rd]
    set tt [dict get $thevenin tt]
    set pin [vemora::gate::pi_pin_model $rd $pi]
    set crossing [expr {[vemora::gate::delay $thevenin $pin $alpha] - [dict get $thevenin t0]}]

    # far node: 1 / (1 + s d1 + s^2 d2), on the pin's poles
    set d1 [expr {$r * $c2 + $rd * ($c1 + $c2)}]
    set d2 [expr {$rd * $r * $c1 * $c2}]
    set poles [dict get $pin poles]
    set residues [lmap pole $poles {expr {1.0 / ($d1 - 2.0 * $d2 * $pole)}}]
    set far [dict create metric pi_far status ok order [llength $poles] poles $poles residues $residues]
    if {$tt > 0} {
        set v2 [vemora::response::ramp_value $far $tt $crossing]
    } else {
        set v2 [vemora::response::step_value $far $crossing]
    }
    expr {$c1 + $c2 * $v2 / $alpha}
}

# The characterised crossing (INDEX 0, 1, 2 for 10, 50, 90 %) of the output
# EDGE into a lumped LOAD, bilinear over the grid as vemora::gate::lookup
# takes t0, tt and Rd
proc table_crossing {result edge transition load index} {
    set label "[dict get $result cell] [dict get $result corner] output $edge"
    set transitions [dict get $result transitions]
    set loads [dict get $result loads]
    set i [vemora::gate::interval $transitions $transition "input transition" $label]
    set j [vemora::gate::interval $loads $load load $label]
    set u [expr {($transition - [lindex $transitions $i]) / ([lindex $transitions $i+1] - [lindex $transitions $i])}]
    set v [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set value 0.0
    foreach di {0 1} weight_i [list [expr {1 - $u}] $u] {
        foreach dj {0 1} weight_j [list [expr {1 - $v}] $v] {
            set key [vemora::characterize::key [lindex $transitions $i+$di] [lindex $loads $j+$dj]]
            set crossing [lindex [dict get $result points $key ${edge}_crossings] $index]
            set value [expr {$value + $weight_i * $weight_j * $crossing}]
        }
    }
    return $value
}

if {[catch {
    set input [vemora::senseamp::input_slew $corner]
    set transition [dict get $input full_transition]
    set study [vemora::driven::run [file join $root tests cases] $corner $transition \
        [file join $root build driven $corner]]
    lassign [vemora::driven::recommend [vemora::driven::scores [dict get $study rows]] $vemora::driven::metrics] metric
    set result [vemora::characterize::run $cell $corner]
    foreach edge {fall rise} {
        set tables($edge) [vemora::gate::table $result $edge]
    }

    set lines {}
    foreach case $cases {
        foreach edge {fall rise} {
            set found 0
            foreach item [dict get $study truths] {
                lassign $item item_cell base item_edge truth checked root_input
                if {$item_cell eq $cell && [file tail $base] eq $case && $item_edge eq $edge} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "the driven run has no $case behind $cell, output $edge"
            }
            set tree [dict get $checked tree]
            set table $tables($edge)
            set slew [vemora::liberty::slew [dict get $result header] $transition [vemora::driven::input_edge $edge]]
            set measured [vemora::waveform::crossing $root_input $alpha]

            # the gate model as it is
            set net [vemora::gate::net_delays $table $slew $tree $case $metric [list $alpha] [list [dict get $tree root]]]
            set model [lindex [dict get $net rows] 0 2]
            set ceff [dict get $net ceff]
            set pi [dict get $net pi]

            # mend (a)
            set ceff_a [matched_ceff $table $slew $pi $alpha]
            if {$ceff_a eq ""} {
                set mend_a {- - unbracketed}
            } else {
                set delay_a [pin_delay [vemora::gate::lookup $table $slew $ceff_a] $tree $metric $alpha]
                set mend_a [list [ps $delay_a] [pct $delay_a $measured] [fF $ceff_a]]
            }

            # mend (b)
            set ceff_b [charged_ceff [dict get $net thevenin] $pi $alpha]
            set delay_b [table_crossing $result $edge $slew $ceff_b 0]

            lappend lines [format "%-13s %-5s %8s %9s %7s %8s %9s %7s %8s %9s %7s %8s %8s" \
                $case $edge [ps $measured] [ps $model] [pct $model $measured] [fF $ceff] \
                {*}$mend_a [ps $delay_b] [pct $delay_b $measured] [fF $ceff_b] [fF [dict get $pi total]]]
        }
    }
} message]} {
    puts stderr "a10 mends: $message"
    exit 1
}

puts [format "# %s at %s, driver-pin crossing at %g from the input's threshold crossing, a straight input edge of %s ps, the tree behind Rd by %s" \
    $cell $corner $alpha [ps $transition] $metric]
puts "# model: Thevenin at the 50 % Ceff; a: Thevenin at the Ceff matched at 10 %; b: the lumped-load table's 10 % crossing at the charge-matched Ceff"
puts "# times in ps from the input's threshold crossing, errors in % of ngspice, capacitances in fF"
puts [format "%-13s %-5s %8s %9s %7s %8s %9s %7s %8s %9s %7s %8s %8s" \
    case edge ngspice model error ceff mend_a error ceff_a mend_b error ceff_b total]
foreach line $lines {
    puts $line
}
