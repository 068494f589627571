package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set spef_cases [file join $root tests cases spef]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list NONE $message]
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc thevenin {t0 tt} {
    dict create t0 $t0 tt $tt
}

# 10, 50 and 90 % crossings of a Thevenin into a lumped load
proc crossings {t0 tt rd load} {
    set model [vemora::gate::lumped_model $rd $load]
    lmap alpha {0.1 0.5 0.9} {vemora::gate::delay [thevenin $t0 $tt] $model $alpha}
}

# Crossings 12 ps, 30 ps and 30 ps + RATIO * 18 ps
proc crossings_at_ratio {ratio} {
    list 12e-12 30e-12 [expr {30e-12 + $ratio * 18e-12}]
}

# Crossings whose ratio is RATIO to the last bit: scaling by a power of two
# and putting t50 at 0 keeps the division exact
proc exact_crossings {ratio} {
    set unit [expr {2.0 ** -36}]
    list [expr {-$unit}] 0.0 [expr {$ratio * $unit}]
}

proc refit {fitted load} {
    crossings [dict get $fitted t0] [dict get $fitted tt] [dict get $fitted rd] $load
}

proc all_near {values expected tolerance} {
    foreach value $values target $expected {
        if {![near $value $target $tolerance]} {
            return "$value against $target"
        }
    }
    return ok
}

# Fit on the falling branch

foreach ratio {0.97 0.99 1.00} {
    test fit-exact-$ratio "a ratio of $ratio is met exactly on the branch" -body {
        set given [crossings_at_ratio $ratio]
        set fitted [vemora::gate::fit $given 1e-14]
        list [dict get $fitted branch] \
            [expr {[dict get $fitted residual] <= 1e-9 * 18e-12}] \
            [expr {[dict get $fitted rd] > 0}] \
            [expr {[dict get $fitted tt] / [dict get $fitted tau] <= 7.2}] \
            [all_near [refit $fitted 1e-14] $given 1e-6]
    } -result {exact 1 1 1 ok}
}

test fit-branch-choice {at 2.68 fF the fit keeps 21.7 ps behind 1.74 kohm, not 24.8 ps behind 0.53 kohm} -body {
    set load 2.68e-15
    set given [crossings 0.0 21.7e-12 1740.0 $load]
    lassign $given t10 t50 t90
    lassign [crossings 0.0 24.8e-12 530.0 $load] u10 u50 u90
    set ratio [expr {($t90 - $t50) / ($t50 - $t10)}]
    set other [expr {($u90 - $u50) / ($u50 - $u10)}]
    set fitted [vemora::gate::fit $given $load]
    list [expr {abs($ratio - 0.99) < 1e-3 && abs($other - $ratio) < 1e-3}] \
        [dict get $fitted branch] \
        [near [dict get $fitted tt] 21.7e-12 0.01] \
        [near [dict get $fitted rd] 1740.0 0.01] \
        [expr {[dict get $fitted tt] / [dict get $fitted tau] <= 7.2}]
} -result {1 exact 1 1 1}

foreach ratio {0.9490 0.90} {
    test fit-closest-low-$ratio "a ratio of $ratio, below the branch, takes its end at 7.2" -body {
        set fitted [vemora::gate::fit [crossings_at_ratio $ratio] 1e-14]
        list [dict get $fitted branch] [expr {[dict get $fitted residual] > 0}] \
            [expr {abs([dict get $fitted x] - 7.2) <= 1e-6}] \
            [near [dict get $fitted tt] [expr {7.2 * [dict get $fitted tau]}] 1e-6]
    } -result {closest 1 1 1}
}

test fit-closest-high {a ratio of 2.75, above the branch, takes the branch's start} -body {
    set fitted [vemora::gate::fit [crossings_at_ratio 2.75] 1e-14]
    list [dict get $fitted branch] [expr {[dict get $fitted residual] > 0}] \
        [near [dict get $fitted x] [vemora::gate::branch_start] 1e-6]
} -result {closest 1 1}

test fit-branch-start {the branch starts where the 10 % crossing meets the ramp's end, at tt/tau 0.2146} -body {
    set start [vemora::gate::branch_start]
    list [format %.4f $start] [near [vemora::gate::shape $start 0.1] $start 1e-9] \
        [expr {[vemora::gate::ratio [expr {$start + 0.01}]] < [vemora::gate::ratio $start] * (1.0 - 1e-6)}]
} -result {0.2146 1 1}

test fit-ends {ratios exactly at either end of the branch are met exactly} -body {
    lmap x [list [vemora::gate::branch_start] 7.2] {
        set fitted [vemora::gate::fit [exact_crossings [vemora::gate::ratio $x]] 1e-14]
        list [dict get $fitted branch] [expr {[dict get $fitted residual] <= 1e-9 * 2.0 ** -36}]
    }
} -result {{exact 1} {exact 1}}

test fit-flat-top {a ratio above the flat top by 1e-10, rounding, is the branch's start; by 1e-8 it is a closest fit} -body {
    set top [vemora::gate::ratio [vemora::gate::branch_start]]
    lmap share {1e-10 1e-8} {
        set fitted [vemora::gate::fit [exact_crossings [expr {$top * (1.0 + $share)}]] 1e-14]
        list [dict get $fitted branch] [near [dict get $fitted x] [vemora::gate::branch_start] 1e-9]
    }
} -result {{exact 1} {closest 1}}

# Round trip

foreach {load rd} {1e-15 2000.0 1e-12 300.0} {
    foreach t0 {-3e-12 4e-12} {
        foreach share {0.5 3 7} {
            test fit-round-trip-$load-$t0-$share "t0 $t0 s, tt $share tau into $load F come back" -body {
                set tt [expr {$share * $rd * $load}]
                set fitted [vemora::gate::fit [crossings $t0 $tt $rd $load] $load]
                all_near [list [dict get $fitted t0] [dict get $fitted tt] [dict get $fitted rd]] \
                    [list $t0 $tt $rd] 1e-6
            } -result ok
        }

        # The crossings of a step are met by any tt up to 0.2146 tau: the
        # 10 % crossing then comes after the ramp ends, so all three move
        # together and the ratio stays at 2.738. The fit takes the branch's
        # start, with t0 earlier by the shift.
        foreach share {0.0 0.1} {
            test fit-round-trip-$load-$t0-flat-$share "a ramp of $share tau at t0 $t0 s into $load F comes back as the branch's start, with the same crossings and Rd" -body {
                set tau [expr {$rd * $load}]
                set given [crossings $t0 [expr {$share * $tau}] $rd $load]
                set fitted [vemora::gate::fit $given $load]
                list [all_near [refit $fitted $load] $given 1e-6] \
                    [near [dict get $fitted tt] [expr {[vemora::gate::branch_start] * $tau}] 1e-6] \
                    [near [dict get $fitted rd] $rd 1e-6] [dict get $fitted branch]
            } -result {ok 1 1 exact}
        }
    }
}

# Refusals

test fit-refusals {crossings out of order or alike, not numbers or not three, and loads not positive} -body {
    lmap {crossings load} {
        {2e-11 1e-11 3e-11} 1e-14
        {1e-11 3e-11 2e-11} 1e-14
        {1e-11 1e-11 2e-11} 1e-14
        {1e-11 2e-11 2e-11} 1e-14
        {1e-11 fast 3e-11} 1e-14
        {1e-11 2e-11} 1e-14
        {1e-11 2e-11 3e-11} 0
        {1e-11 2e-11 3e-11} -1e-14
    } {
        lindex [refusal {vemora::gate::fit $crossings $load}] 0
    }
} -result {2705 2705 2705 2705 2704 2704 2705 2705}

# Tables

set transitions {1e-11 5e-11 2e-10}
set loads {1e-15 1e-14 1e-13}

# Thevenin at grid point (I, J) of EDGE, different at every point; the
# rise is shifted off the fall so a swapped edge shows
proc grid_thevenin {edge i j load} {
    set t0 [expr {1e-12 * (6 + 4 * $i + 9 * $j + 3 * $i * $j * $j)}]
    set rd [expr {700.0 + 250 * $i + 450 * $j + 120 * $i * $i * $j}]
    set x [expr {0.6 + 1.1 * $i + 0.5 * $j + 0.35 * $i * $j}]
    if {$edge eq "rise"} {
        set t0 [expr {$t0 + 2e-12}]
        set rd [expr {1.35 * $rd}]
        set x [expr {$x + 0.3}]
    }
    dict create t0 $t0 tt [expr {$x * $rd * $load}] rd $rd
}

proc grid_result {} {
    set result [dict create cell sram32_dout_drv corner tt transitions $::transitions loads $::loads points {}]
    foreach transition $::transitions i {0 1 2} {
        foreach load $::loads j {0 1 2} {
            set key [vemora::characterize::key $transition $load]
            foreach edge {fall rise} {
                set known [grid_thevenin $edge $i $j $load]
                dict set result points $key ${edge}_crossings \
                    [crossings [dict get $known t0] [dict get $known tt] [dict get $known rd] $load]
            }
        }
    }
    return $result
}

set grid [grid_result]

# Along the load at both transitions, then along the transition
proc by_hand {edge transition load name} {
    foreach axis {transitions loads} value [list $transition $load] index {i j} {
        set points [set ::$axis]
        set $index [expr {$value < [lindex $points 1] ? 0 : 1}]
        set low [lindex $points [set $index]]
        set high [lindex $points [set $index]+1]
        set share($index) [expr {($value - $low) / ($high - $low)}]
    }
    foreach step {0 1} {
        set row [expr {$i + $step}]
        set near_load [dict get [grid_thevenin $edge $row $j [lindex $::loads $j]] $name]
        set far_load [dict get [grid_thevenin $edge $row [expr {$j + 1}] [lindex $::loads $j+1]] $name]
        set along($step) [expr {$near_load + $share(j) * ($far_load - $near_load)}]
    }
    expr {$along(0) + $share(i) * ($along(1) - $along(0))}
}

test table-grid {the table gives back every grid point's Thevenin, on both edges} -body {
    set wrong {}
    foreach edge {fall rise} {
        set table [vemora::gate::table $grid $edge]
        foreach transition $transitions i {0 1 2} {
            foreach load $loads j {0 1 2} {
                set known [grid_thevenin $edge $i $j $load]
                foreach name {t0 tt rd} {
                    set value [lindex [dict get $table $name] $i $j]
                    if {![near $value [dict get $known $name] 1e-6]} {
                        lappend wrong "$edge $name at $i $j: $value against [dict get $known $name]"
                    }
                }
            }
        }
        lappend wrong [dict get $table closest]
    }
    return $wrong
} -result {{} {}}

foreach {where transition load} {
    first-cell 2e-11 4e-15
    last-cell 1.2e-10 6e-14
} {
    test lookup-$where "lookup at $transition s and $load F against a bilinear one by hand" -body {
        set wrong {}
        foreach edge {fall rise} {
            set found [vemora::gate::lookup [vemora::gate::table $grid $edge] $transition $load]
            foreach name {t0 tt rd} {
                set expected [by_hand $edge $transition $load $name]
                if {![near [dict get $found $name] $expected 1e-6]} {
                    lappend wrong "$edge $name: [dict get $found $name] against $expected"
                }
            }
        }
        return $wrong
    } -result {}
}

test lookup-corner {the grid's last corner gives its own point} -body {
    set table [vemora::gate::table $grid fall]
    set found [vemora::gate::lookup $table 2e-10 1e-13]
    set known [grid_thevenin fall 2 2 1e-13]
    lmap name {t0 tt rd} {
        expr {[dict get $found $name] == [lindex [dict get $table $name] 2 2]
            && [near [dict get $found $name] [dict get $known $name] 1e-6]}
    }
} -result {1 1 1}

test lookup-outside {a point just off the grid on any side fails} -body {
    set table [vemora::gate::table $grid fall]
    lmap {transition load} {
        0.999e-11 1e-14
        2.001e-10 1e-14
        5e-11 0.999e-15
        5e-11 1.001e-13
    } {
        lindex [refusal {vemora::gate::lookup $table $transition $load}] 0
    }
} -result {2709 2709 2709 2709}

test lookup-not-number {a transition or load that is not a number fails} -body {
    set table [vemora::gate::table $grid fall]
    list [lindex [refusal {vemora::gate::lookup $table slow 1e-14}] 0] \
        [lindex [refusal {vemora::gate::lookup $table 5e-11 NaN}] 0]
} -result {2708 2708}

test table-missing {a point without the edge's crossings fails naming it} -body {
    set key [vemora::characterize::key 5e-11 1e-14]
    set result $grid
    dict unset result points $key rise_crossings
    list [dict exists [vemora::gate::table $result fall] t0] [refusal {vemora::gate::table $result rise}]
} -match glob -result {1 {2707 {*sram32_dout_drv tt output rise at 5.000000e-11,1.000000e-14*}}}

test table-closest {a point off the branch is listed with its load and residual} -body {
    set key [vemora::characterize::key 2e-10 1e-13]
    set result $grid
    dict set result points $key fall_crossings [crossings_at_ratio 0.93]
    set closest [dict get [vemora::gate::table $result fall] closest]
    lassign [lindex $closest 0] transition load ratio residual
    list [llength $closest] $transition $load [near $ratio 0.93 1e-9] [expr {$residual > 0}]
} -result {1 2e-10 1e-13 1 1}

# pi model

proc line_tree {} {
    vemora::rctree::build [dict create name line pins {{d:Z O 0.0} {u:A I 5e-15}} \
        caps {{1 d:Z 5e-15} {2 n:a 10e-15} {3 u:A 25e-15}} \
        resistors {{1 d:Z n:a 100.0} {2 n:a u:A 300.0}}]
}

test pi-line {the pi of a two-segment line against the admittance moments by hand} -body {
    # 5 fF at the pin, 100 ohm to n:a with 10 fF, 300 ohm on to u:A with
    # 25 fF of wire and a 5 fF pin
    set m1a [expr {-100.0 * 40e-15}]
    set m1b [expr {$m1a - 300.0 * 30e-15}]
    set m2a [expr {-100.0 * (10e-15 * $m1a + 30e-15 * $m1b)}]
    set m2b [expr {$m2a - 300.0 * 30e-15 * $m1b}]
    set y1 45e-15
    set y2 [expr {10e-15 * $m1a + 30e-15 * $m1b}]
    set y3 [expr {10e-15 * $m2a + 30e-15 * $m2b}]
    set c2 [expr {$y2 * $y2 / $y3}]
    set r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    set c1 [expr {$y1 - $c2}]
    set pi [vemora::gate::pi_model [line_tree]]
    list [near $y2 -4.3e-25 1e-12] [near $y3 5.23e-36 1e-12] \
        [all_near [lmap name {c1 r c2 total} {dict get $pi $name}] [list $c1 $r $c2 $y1] 1e-9]
} -result {1 1 ok}

test pi-shorted {a net with no resistance is all near capacitance} -body {
    set shorted [vemora::rctree::build [dict create name s pins {{d:Z O 0.0} {u:A I 4e-15}} \
        caps {{1 d:Z 2e-15} {2 u:A 6e-15}} resistors {{1 d:Z u:A 0.0}}]]
    set single [vemora::rctree::build [dict create name p pins {{d:Z O 3e-15}} \
        caps {{1 d:Z 7e-15}} resistors {}]]
    lmap tree [list $shorted $single] total {12e-15 10e-15} {
        set pi [vemora::gate::pi_model $tree]
        list [near [dict get $pi c1] $total 1e-12] [dict get $pi r] [dict get $pi c2] \
            [near [dict get $pi total] $total 1e-12]
    }
} -result {{1 0.0 0.0 1} {1 0.0 0.0 1}}

test pi-single-rc {one R into a far cap gives no near capacitance and R and C back} -body {
    set tree [vemora::rctree::build [lindex [vemora::spef::read [file join $spef_cases single_ohm.spef]] 0]]
    set pi [vemora::gate::pi_model $tree]
    list [expr {abs([dict get $pi c1]) <= 1e-9 * 100e-15}] [near [dict get $pi r] 1000.0 1e-9] \
        [near [dict get $pi c2] 100e-15 1e-9]
} -result {1 1 1}

# Effective capacitance

proc flat_table {t0 tt rd loads} {
    set table [dict create cell sram32_dout_drv corner tt edge fall transitions {1e-11 1e-10} \
        loads $loads closest {}]
    foreach name {t0 tt rd} {
        dict set table $name [lrepeat 2 [lrepeat [llength $loads] [set $name]]]
    }
    return $table
}

set wide_loads {1e-15 1e-13}
set line_pi [dict create c1 9.646e-15 r 344.0 c2 35.354e-15 total 45e-15]

foreach {rd tt} {1000.0 3e-11 300.0 3e-11 3000.0 3e-10} {
    test ceff-$rd-$tt "Ceff behind $rd ohm and a $tt s ramp meets the pi's 50 % pin crossing" -body {
        set table [flat_table 1e-11 $tt $rd $wide_loads]
        lassign [vemora::gate::ceff $table 5e-11 $line_pi line] ceff steps
        set total [dict get $line_pi total]
        set thevenin [vemora::gate::lookup $table 5e-11 $ceff]
        set lumped [vemora::gate::delay $thevenin [vemora::gate::lumped_model $rd $ceff] 0.5]
        set pin [vemora::gate::delay $thevenin [vemora::gate::pi_pin_model $rd $line_pi] 0.5]
        set nudged [vemora::gate::delay $thevenin [vemora::gate::lumped_model $rd [expr {$ceff + 1e-4 * $total}]] 0.5]
        list [expr {$ceff > max([dict get $line_pi c1], 1e-15) && $ceff < $total}] \
            [expr {abs($lumped - $pin) < 0.5 * ($nudged - $lumped)}]
    } -result {1 1}
}

test ceff-no-shielding {a pi with no resistance gives the total in no steps} -body {
    set table [flat_table 1e-11 3e-11 1000.0 $wide_loads]
    lassign [vemora::gate::ceff $table 5e-11 [dict create c1 45e-15 r 0.0 c2 0.0 total 45e-15] bare] ceff steps
    list [expr {$ceff == 45e-15}] $steps
} -result {1 0}

test ceff-below-grid {a total below the grid's smallest load fails} -body {
    set table [flat_table 1e-11 3e-11 1000.0 {1e-14 1e-13}]
    refusal {vemora::gate::ceff $table 5e-11 [dict create c1 2e-15 r 500.0 c2 6e-15 total 8e-15] tiny}
} -match glob -result {2711 {*net tiny*}}

test ceff-above-grid {a total above the grid's largest load fails} -body {
    set table [flat_table 1e-11 3e-11 1000.0 $wide_loads]
    lindex [refusal {vemora::gate::ceff $table 5e-11 [dict create c1 4e-14 r 344.0 c2 1.6e-13 total 2e-13] heavy}] 0
} -result 2709

# With only the Thevenin of one load in each excess, t0 and alpha tt cancel
# there, so no table steepness flips the sign at C1 or at the total. What
# does leave it unbracketed is a Ceff below the grid: here about 33 fF
# against a smallest load of 40 fF.
test ceff-unbracketed {a Ceff below the grid's smallest load is not bracketed} -body {
    set table [flat_table 1e-11 3e-11 100.0 {4e-14 1e-13}]
    refusal {vemora::gate::ceff $table 5e-11 $line_pi shielded}
} -match glob -result {2712 {*net shielded*}}

test ceff-step-limit {one step short of a search's count fails naming the net; its count passes} -setup {
    set kept $vemora::gate::ceff_steps
} -body {
    set table [flat_table 1e-11 3e-11 300.0 $wide_loads]
    lassign [vemora::gate::ceff $table 5e-11 $line_pi line] ceff steps
    set vemora::gate::ceff_steps [expr {$steps - 1}]
    set short [refusal {vemora::gate::ceff $table 5e-11 $line_pi line}]
    set vemora::gate::ceff_steps $steps
    list [expr {$steps >= 2}] [lindex $short 0] [string match "*net line*" [lindex $short 1]] \
        [expr {[vemora::gate::ceff $table 5e-11 $line_pi line] eq [list $ceff $steps]}]
} -cleanup {
    set vemora::gate::ceff_steps $kept
} -result {1 2713 1 1}

# Verdicts

proc gate_row {cell case alpha measured gate {node u1:A} {edge fall}} {
    dict create cell $cell case $case edge $edge node $node pin 0 alpha $alpha \
        quantity [vemora::gate::quantity $alpha] measured $measured gate $gate
}

test verdicts-worst {the worst share of a cell and quantity wins whichever row comes first} -body {
    set mild [gate_row sram32_dout_drv mild_1 0.5 100e-12 102e-12]
    set harsh [gate_row sram32_dout_drv harsh_2 0.5 100e-12 96e-12]
    set other [gate_row sram32_dout_drv mild_1 0.9 100e-12 101e-12]
    lmap rows [list [list $harsh $mild $other] [list $mild $other $harsh]] {
        set verdicts [vemora::gate::verdicts $rows tt]
        list [dict keys $verdicts] [lindex [dict get $verdicts {sram32_dout_drv tt a50}] 0] \
            [string match "*at harsh_2 u1:A*" [lindex [dict get $verdicts {sram32_dout_drv tt a50}] 1]] \
            [string match "*at mild_1 u1:A*" [lindex [dict get $verdicts {sram32_dout_drv tt a90}] 1]]
    }
} -result {{{{sram32_dout_drv tt a50} {sram32_dout_drv tt a90}} pass 1 1} {{{sram32_dout_drv tt a50} {sram32_dout_drv tt a90}} pass 1 1}}

test verdicts-bounds {5 % above 40 ps and 2 ps below it, each side of the bound} -body {
    set rows {}
    foreach cell {long_miss long_pass long_early short_miss short_pass} measured {100e-12 100e-12 100e-12 30e-12 30e-12} \
            error {5.01e-12 4.99e-12 -5.01e-12 2.01e-12 1.99e-12} {
        lappend rows [gate_row $cell c_1 0.5 $measured [expr {$measured + $error}]]
    }
    dict map {key verdict} [vemora::gate::verdicts $rows ss] {lindex $verdict 0}
} -result {{long_early ss a50} miss {long_miss ss a50} miss {long_pass ss a50} pass {short_miss ss a50} miss {short_pass ss a50} pass}

test verdicts-stale {a word that differs, an unlisted key and a listed key not judged are stale} -setup {
    set kept $vemora::gate::listed
    set vemora::gate::listed {
        {sram32_dout_drv tt a50} {pass {}}
        {sram32_dout_drv tt a90} {miss {}}
        {sram32_dout_drv tt a10} {miss {}}
        {sram32_dout_drv ss a50} {pass {}}
    }
} -body {
    set verdicts [dict create \
        {sram32_dout_drv tt a50} {pass {}} \
        {sram32_dout_drv tt a90} {pass {}} \
        {sram1k_dout_drv tt a50} {pass {}}]
    set stale [vemora::gate::stale_verdicts $verdicts tt]
    list [llength $stale] [lmap line $stale {lrange $line 0 2}] \
        [vemora::gate::verdict sram32_dout_drv tt a50] [vemora::gate::verdict sram32_dout_drv ff a50]
} -cleanup {
    set vemora::gate::listed $kept
} -result {3 {{sram32_dout_drv tt a90} {sram1k_dout_drv tt a50} {sram32_dout_drv tt a10}} {pass {}} {unjudged {}}}

# Transitions

test slew-rows-hand {the transition is the 90 % crossing less the 10 % one, measured and modelled, per node} -body {
    set rows [list [gate_row drv c_1 0.1 20e-12 22e-12] [gate_row drv c_1 0.5 60e-12 61e-12] \
        [gate_row drv c_1 0.9 150e-12 149e-12] \
        [gate_row drv c_1 0.9 300e-12 310e-12 u2:A] [gate_row drv c_1 0.1 100e-12 101e-12 u2:A]]
    lmap row [vemora::gate::slew_rows $rows] {
        list [dict get $row node] [dict get $row quantity] [format %.4g [expr {1e12 * [dict get $row measured]}]] \
            [format %.4g [expr {1e12 * [dict get $row gate]}]]
    }
} -result {{u1:A slew 130 127} {u2:A slew 200 209}}

test slew-rows-edges {the two edges of one node are two transitions} -body {
    set rows [list [gate_row drv c_1 0.1 20e-12 22e-12 u1:A fall] [gate_row drv c_1 0.9 150e-12 149e-12 u1:A fall] \
        [gate_row drv c_1 0.1 30e-12 31e-12 u1:A rise] [gate_row drv c_1 0.9 90e-12 95e-12 u1:A rise]]
    lmap row [vemora::gate::slew_rows $rows] {
        list [dict get $row edge] [format %.4g [expr {1e12 * [dict get $row measured]}]]
    }
} -result {{fall 130} {rise 60}}

test slew-rows-refusals {a node without its 10 % or 90 % row, or with a transition that is not positive, fails} -body {
    set alone [list [gate_row drv c_1 0.9 150e-12 149e-12]]
    set low [list [gate_row drv c_1 0.1 20e-12 22e-12]]
    set backwards [list [gate_row drv c_1 0.1 20e-12 22e-12] [gate_row drv c_1 0.9 15e-12 149e-12]]
    set garbled [list [gate_row drv c_1 0.1 20e-12 22e-12] [gate_row drv c_1 0.9 x 149e-12]]
    lmap rows [list $alone $low $backwards $garbled] {
        lindex [refusal {vemora::gate::slew_rows $rows}] 0
    }
} -result {2715 2715 2715 2715}

test verdicts-slew {the transition is judged as its own quantity at 5 % from 40 ps} -body {
    set rows [vemora::gate::slew_rows [list [gate_row drv c_1 0.1 20e-12 20e-12] [gate_row drv c_1 0.9 120e-12 125.01e-12]]]
    set passing [vemora::gate::slew_rows [list [gate_row drv c_1 0.1 20e-12 20e-12] [gate_row drv c_1 0.9 120e-12 124.99e-12]]]
    list [lindex [dict get [vemora::gate::verdicts $rows tt] {drv tt slew}] 0] \
        [lindex [dict get [vemora::gate::verdicts $passing tt] {drv tt slew}] 0] \
        [string match "*transition ngspice 100.00 ps, model 105.01 ps*" [lindex [dict get [vemora::gate::verdicts $rows tt] {drv tt slew}] 1]]
} -result {miss pass 1}

# The driver and corner as a whole

# Rows of two drivers on one node, every quantity within its bound, with
# the transition of drv_b's driver pin moved by SLEW_ERROR on a 200 ps edge
proc two_drivers {slew_error} {
    set rows {}
    foreach cell {drv_a drv_b} {
        lappend rows [gate_row $cell c_1 0.1 20e-12 20.5e-12] [gate_row $cell c_1 0.5 100e-12 101e-12]
        set late [expr {$cell eq "drv_b" ? $slew_error : 0.0}]
        lappend rows [gate_row $cell c_1 0.9 220e-12 [expr {220.5e-12 + $late}]]
    }
    concat $rows [vemora::gate::slew_rows $rows]
}

test verdicts-driver-tips {a transition that tips past its bound at one point takes the whole driver and corner out, and just inside it stays} -setup {
    set kept $vemora::gate::listed
} -body {
    set result {}
    foreach error {10.05e-12 9.95e-12} {
        set rows [two_drivers $error]
        set vemora::gate::listed [vemora::gate::verdicts $rows tt]
        set held [vemora::gate::held_rows $rows tt]
        lappend result [lindex [vemora::gate::driver_verdict drv_b tt] 0] \
            [lindex [vemora::gate::driver_verdict drv_a tt] 0] \
            [lsort -unique [lmap row $held {dict get $row cell}]] [llength $held] \
            [lindex [refusal {vemora::gate::check_driver drv_b tt}] 0]
    }
    return $result
} -cleanup {
    set vemora::gate::listed $kept
} -result {miss pass drv_a 4 2716 pass pass {drv_a drv_b} 8 NONE}

test driver-verdict-order {any gating quantity that misses takes the driver out, in either order, and names each miss} -setup {
    set kept $vemora::gate::listed
} -body {
    set result {}
    foreach listed [list \
            {{d tt a50} {miss {6 %}} {d tt a90} {pass {}} {d tt slew} {pass {}} {d tt a10} {pass {}}} \
            {{d tt slew} {miss {7 %}} {d tt a90} {pass {}} {d tt a50} {pass {}}} \
            {{d tt a50} {miss {6 %}} {d tt a90} {pass {}} {d tt slew} {miss {7 %}}} \
            {{d tt a50} {pass {}} {d tt a90} {pass {}} {d tt slew} {pass {}} {d tt a10} {miss {31 %}}} \
            {{d tt a50} {pass {}} {d tt a90} {pass {}}}] {
        set vemora::gate::listed $listed
        lappend result [vemora::gate::driver_verdict d tt]
    }
    return $result
} -cleanup {
    set vemora::gate::listed $kept
} -result {{miss {a50 6 %}} {miss {slew 7 %}} {miss {a50 6 %; slew 7 %}} {pass {}} {unjudged {}}}

test check-driver {a driver never judged, or judged at another corner, is refused with its own error} -body {
    list [lindex [refusal {vemora::gate::check_driver sram1k_wl_drv tt}] 0] \
        [lindex [refusal {vemora::gate::check_driver sram1k_dout_drv nokit}] 0] \
        [lindex [refusal {vemora::gate::check_driver sram1k_dout_drv tt}] 0]
} -result {2717 2717 NONE}

# The pending list holds gate-model:CELL:CORNER for every driver and corner
# listed as missing, and gate-model:CELL:CORNER:a10 for every 10 % miss,
# and no gate-model row for anything else
proc pending_keys {path} {
    set channel [open $path]
    set keys {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(gate-model:\S+)\s+(.*)$} $line -> key reason]} {
            lappend keys $key $reason
        }
    }
    close $channel
    return $keys
}

test pending-gate-model {signoff/pending lists exactly the gate-model misses of lib/vemora/gate.tcl, with their errors} -body {
    set expected {}
    set drivers [lsort -unique [lmap key [dict keys $vemora::gate::listed] {lrange $key 0 1}]]
    foreach driver $drivers {
        lassign $driver cell corner
        lassign [vemora::gate::driver_verdict $cell $corner] word text
        if {$word eq "miss"} {
            dict set expected gate-model:$cell:$corner [lindex [split $text " "] 1]
        }
        lassign [vemora::gate::verdict $cell $corner a10] word text
        if {$word eq "miss"} {
            dict set expected gate-model:$cell:$corner:a10 [lindex [split $text " "] 0]
        }
    }
    set pending [pending_keys [file join $root signoff pending]]
    set problems {}
    dict for {key figure} $expected {
        if {![dict exists $pending $key]} {
            lappend problems "$key missing"
        } elseif {[string first "$figure %" [dict get $pending $key]] < 0} {
            lappend problems "$key does not give $figure %"
        }
    }
    foreach key [dict keys $pending] {
        if {![dict exists $expected $key]} {
            lappend problems "$key is not a listed miss"
        }
    }
    list [expr {[dict size $expected] > 0}] $problems
} -result {1 {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
