package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

# scratch folder, cache and worker folders outside the tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_CACHE) [file join $scratch cache]
set env(VEMORA_RUN_DIR) [file join $scratch run]
foreach name {VEMORA_NGSPICE VEMORA_JOBS} {
    unset -nocomplain env($name)
}

set template [file join $root templates thevenin.sp]

proc number {value} {
    format %.12g $value
}

# Deck of the Thevenin behind RESISTANCE into the LOAD lines. The window
# and step come from the poles of the pin's MODEL, so the slow pole gets
# past 90 % and the fast pole and the ramp get about 200 points each.
proc thevenin_deck {title resistance thevenin load model} {
    set tt [dict get $thevenin tt]
    set poles [dict get $model poles]
    set fast [expr {1.0 / [tcl::mathfunc::max {*}$poles]}]
    set slow [expr {1.0 / [tcl::mathfunc::min {*}$poles]}]
    set finest [expr {$tt > 0 ? min($fast, $tt) : $fast}]
    set max_step [expr {$finest / 200.0}]
    set wave [expr {$tt > 0 ? "pwl(0 0 [number $tt] 1)" : "dc 1"}]
    vemora::template::fill $::template [dict create title $title rd [number $resistance] \
        wave $wave load $load step [number $max_step] \
        stop [number [expr {$tt + 5.0 * $slow}]] max_step [number $max_step]]
}

proc lumped_lines {capacitance} {
    return "C1 pin 0 [number $capacitance]"
}

proc pi_lines {pi} {
    dict with pi {}
    return "C1 pin 0 [number $c1]\nR1 pin far [number $r]\nC2 far 0 [number $c2]"
}

# ngspice pin crossings at 0.1, 0.5 and 0.9 from the input threshold
proc spice_crossings {label deck thevenin} {
    set measures [vemora::spice::run $deck -name $label]
    set t0 [dict get $thevenin t0]
    lmap key {t10 t50 t90} {expr {[dict get $measures $key] + $t0}}
}

# Crossings off by more than 0.1 % or 0.05 ps, whichever is larger, as
# {alpha model ngspice}
proc misses {thevenin model crossings} {
    set misses {}
    foreach alpha {0.1 0.5 0.9} measured $crossings {
        set expected [vemora::gate::delay $thevenin $model $alpha]
        if {abs($measured - $expected) > max(1e-3 * abs($expected), 0.05e-12)} {
            lappend misses [list $alpha $expected $measured]
        }
    }
    return $misses
}

proc lumped_misses {label thevenin resistance capacitance} {
    set model [vemora::gate::lumped_model $resistance $capacitance]
    set deck [thevenin_deck "[number $capacitance] F" $resistance $thevenin [lumped_lines $capacitance] $model]
    misses $thevenin $model [spice_crossings $label $deck $thevenin]
}

proc pi_misses {label thevenin resistance pi} {
    set model [vemora::gate::pi_pin_model $resistance $pi]
    set deck [thevenin_deck "pi [number [dict get $pi total]] F" $resistance $thevenin [pi_lines $pi] $model]
    misses $thevenin $model [spice_crossings $label $deck $thevenin]
}

# A fixed Thevenin at every grid point of a 2 x 2 table
proc constant_table {thevenin resistance} {
    set t0 [dict get $thevenin t0]
    set tt [dict get $thevenin tt]
    dict create cell constant corner tt edge rise \
        transitions {1e-11 1e-10} loads {1e-15 1e-12} \
        t0 [list [list $t0 $t0] [list $t0 $t0]] \
        tt [list [list $tt $tt] [list $tt $tt]] \
        rd [list [list $resistance $resistance] [list $resistance $resistance]]
}

# The distributed line's own pi: C/6, 12 R/25 and 5 C/6
proc line_pi {resistance capacitance} {
    dict create c1 [expr {$capacitance / 6.0}] r [expr {12.0 * $resistance / 25.0}] \
        c2 [expr {5.0 * $capacitance / 6.0}] total $capacitance
}

set ramp [dict create t0 -5e-12 tt 22e-12]
set step [dict create t0 -5e-12 tt 0.0]
set line [line_pi 1340.0 127e-15]

# One lumped load

test gate-spice-lumped-1 {a 22 ps ramp behind 470 ohm into 50 fF crosses 10, 50 and 90 % as the model says, to 0.1 % or 0.05 ps} -body {
    lumped_misses lumped-ramp $ramp 470.0 50e-15
} -result {}

test gate-spice-lumped-2 {a step behind 470 ohm into 50 fF crosses 10, 50 and 90 % as the model says, to 0.1 % or 0.05 ps} -body {
    lumped_misses lumped-step $step 470.0 50e-15
} -result {}

test gate-spice-lumped-3 {a 22 ps ramp behind 1.74 kohm into 2.68 fF and 100 fF crosses as the model says, to 0.1 % or 0.05 ps} -body {
    list [lumped_misses lumped-small $ramp 1740.0 2.68e-15] [lumped_misses lumped-large $ramp 1740.0 100e-15]
} -result {{} {}}

# One pi

test gate-spice-pi-1 {a 22 ps ramp behind 470 ohm into the pi of a 1.34 kohm 127 fF line crosses at the pin as the model says, to 0.1 % or 0.05 ps} -body {
    pi_misses pi-ramp $ramp 470.0 $line
} -result {}

test gate-spice-pi-2 {a step behind 470 ohm into the same pi crosses at the pin as the model says, to 0.1 % or 0.05 ps} -body {
    pi_misses pi-step $step 470.0 $line
} -result {}

test gate-spice-pi-3 {the hand pi is the line's own, 21.2 fF, 643 ohm and 105.8 fF} -body {
    dict with line {}
    list [format %.1f [expr {$c1 * 1e15}]] [format %.0f $r] [format %.1f [expr {$c2 * 1e15}]]
} -result {21.2 643 105.8}

# Uniform ladder of SEGMENTS sections, half a section's capacitance at each end
proc ladder {resistance capacitance segments} {
    set pins {{line:0 O 0.0}}
    set resistors {}
    set caps {}
    set section_resistance [expr {$resistance / $segments}]
    set section_capacitance [expr {$capacitance / $segments}]
    for {set i 0} {$i <= $segments} {incr i} {
        set share [expr {$i == 0 || $i == $segments ? 0.5 : 1.0}]
        lappend caps [list $i line:$i [expr {$share * $section_capacitance}]]
        if {$i > 0} {
            lappend resistors [list $i line:[expr {$i - 1}] line:$i $section_resistance]
        }
    }
    vemora::rctree::build [dict create name line pins $pins caps $caps resistors $resistors]
}

test gate-spice-pi-4 {the pi of a 40-section ladder of the line is the hand pi, to 0.5 %} -body {
    set pi [vemora::gate::pi_model [ladder 1340.0 127e-15 40]]
    lmap name {c1 r c2 total} {
        expr {abs([dict get $pi $name] / [dict get $line $name] - 1.0) <= 5e-3}
    }
} -result {1 1 1 1}

# Ceff

# Ceff of the line behind RESISTANCE and the ngspice 50 % crossings of the
# same Thevenin into the pi and into Ceff
proc ceff_check {resistance} {
    set thevenin [dict create t0 0.0 tt 20e-12]
    set table [constant_table $thevenin $resistance]
    lassign [vemora::gate::ceff $table 5e-11 $::line line] ceff steps
    set pi_model [vemora::gate::pi_pin_model $resistance $::line]
    set ceff_model [vemora::gate::lumped_model $resistance $ceff]
    set pi_deck [thevenin_deck "pi of line" $resistance $thevenin [pi_lines $::line] $pi_model]
    set ceff_deck [thevenin_deck "ceff of line" $resistance $thevenin [lumped_lines $ceff] $ceff_model]
    set into_pi [lindex [spice_crossings "ceff-pi $resistance" $pi_deck $thevenin] 1]
    set into_ceff [lindex [spice_crossings "ceff-lumped $resistance" $ceff_deck $thevenin] 1]
    dict create ceff $ceff steps $steps into_pi $into_pi into_ceff $into_ceff
}

proc ceff_agrees {check} {
    dict with check {}
    expr {abs($into_ceff - $into_pi) <= max(1e-3 * $into_pi, 0.1e-12)}
}

proc ceff_inside {check} {
    set ceff [dict get $check ceff]
    expr {$ceff > [dict get $::line c1] && $ceff < [dict get $::line total]}
}

test gate-spice-ceff-1 {behind 1.4 kohm the lumped Ceff lies strictly between C1 and the total and crosses 50 % with the pi, to 0.1 % or 0.1 ps} -body {
    set check [ceff_check 1400.0]
    list [ceff_inside $check] [ceff_agrees $check]
} -result {1 1}

test gate-spice-ceff-2 {behind 4.7 kohm the lumped Ceff lies strictly between C1 and the total and crosses 50 % with the pi, to 0.1 % or 0.1 ps} -body {
    set check [ceff_check 4700.0]
    list [ceff_inside $check] [ceff_agrees $check]
} -result {1 1}

test gate-spice-ceff-3 {behind 4.7 kohm Ceff is the 120.4 fF of the design notes, to 0.5 %} -body {
    set ceff [dict get [ceff_check 4700.0] ceff]
    expr {abs($ceff / 120.4e-15 - 1.0) <= 5e-3}
} -result 1

# The driver's own fit

# A 2 x 2 characterisation of the 1 kbyte dout driver, each point its own
# ngspice run
proc driver_result {} {
    set cell sram1k_dout_drv
    set transitions {1.2e-10 2.335e-10}
    set loads {5.18e-14 1.39e-13}
    set pairs {}
    foreach transition $transitions {
        foreach load $loads {
            lappend pairs [list $transition $load]
        }
    }
    set points [vemora::characterize::simulate $cell tt $pairs -directory [file join $::scratch driver]]
    set result [dict create cell $cell corner tt transitions $transitions loads $loads points {}]
    foreach pair $pairs point $points {
        dict set result points [vemora::characterize::key {*}$pair] $point
    }
    return $result
}

test gate-spice-fitted-1 {the fitted ramp of each edge's table, behind its Rd into the load, crosses where the driver did at that load, to 0.1 % or 0.05 ps} -body {
    set result [driver_result]
    set misses {}
    foreach edge {fall rise} {
        set table [vemora::gate::table $result $edge]
        foreach transition {1.2e-10 2.335e-10} {
            foreach load {5.18e-14 1.39e-13} {
                set thevenin [vemora::gate::lookup $table $transition $load]
                set rd [dict get $thevenin rd]
                set model [vemora::gate::lumped_model $rd $load]
                set deck [thevenin_deck "fitted $edge [number $load] F" $rd $thevenin [lumped_lines $load] $model]
                set crossings [spice_crossings "fitted $edge $transition $load" $deck $thevenin]
                set driver [dict get $result points [vemora::characterize::key $transition $load] ${edge}_crossings]
                foreach alpha {0.1 0.5 0.9} spice $crossings own $driver {
                    if {abs($spice - $own) > max(1e-3 * abs($own), 0.05e-12)} {
                        lappend misses [list $edge $transition $load $alpha $own $spice]
                    }
                }
            }
        }
    }
    set misses
} -result {}

# Failed runs

test gate-spice-failed-1 {a window too short for the 90 % crossing fails the run with a VEMORA error} -body {
    set deck [vemora::template::fill $template [dict create title "a window of one time constant" \
        rd 470 wave "pwl(0 0 22p 1)" load [lumped_lines 50e-15] step 0.1p stop 45p max_step 0.1p]]
    set status [catch {vemora::spice::run $deck -name short} message options]
    list $status [lindex [dict get $options -errorcode] 0] [string match *t90* $message]
} -result {1 VEMORA 1}

test gate-spice-failed-2 {a garbled crossing in the log fails the run with a VEMORA error} -setup {
    set fake [file join $scratch garbled.sh]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\nif \[ \"\$1\" = -v \]; then\n  echo 'ngspice-0 : garbled stand-in'\n  exit 0\nfi\necho 't10 = 1.0e-11'\necho 't50 = two'\necho 't90 = 5.0e-11'"
    close $channel
    file attributes $fake -permissions 0755
    set env(VEMORA_NGSPICE) $fake
} -body {
    set model [vemora::gate::lumped_model 470.0 50e-15]
    set deck [thevenin_deck "garbled" 470.0 $ramp [lumped_lines 50e-15] $model]
    set status [catch {vemora::spice::run $deck -name garbled} message options]
    list $status [lindex [dict get $options -errorcode] 0] [string match *t50* $message]
} -cleanup {
    unset env(VEMORA_NGSPICE)
} -result {1 VEMORA 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
