# Cells: ngspice tables into lumped loads, pin capacitance, leakage and energy, arc by arc

namespace eval vemora::characterize {
    # Liberty slews of the input (s) and output loads (F) before refinement
    variable transitions {5e-12 1.44e-11 4.16e-11 1.2e-10 3.47e-10 1e-9}
    variable loads {1e-15 2.68e-15 7.2e-15 1.93e-14 5.18e-14 1.39e-13 3.73e-13 1e-12}

    # refinement rule and its count limit
    variable rule_fraction 0.05
    variable rule_seconds 2e-12
    variable max_points 16

    # Each half of a load run settles for this many of the slowest output
    # slew at its load, from probe runs at the largest slew into the smallest
    # and the largest load, taken as linear in the load between them.
    variable settle_slews 12
    variable probe_window 4e-7
    variable max_doublings 12
    variable settle_fraction 1e-3
    variable ramp_points 50

    variable corners {
        tt {section tt process 1.0 voltage 1.8 temperature 25 macro_corner TT_1p8V_25C}
    }
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}

    # characterised cells by corner: corner,cell -> result dict
    variable results
    array set results {}
}

# Corners

proc vemora::characterize::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        vemora::error 2301 "corner $name is not characterised (known: [join [dict keys $corners] {, }])."
    }
    return [dict get $corners $name]
}

proc vemora::characterize::macro_liberty {cell corner} {
    set cell [vemora::cutter::header_cell $cell]
    set macro [file rootname [file tail [dict get [vemora::cutter::origin $cell] netlist]]]
    set path [vemora::kit::kit_path sky130A libs.ref sky130_sram_macros lib \
        ${macro}_[dict get [corner $corner] macro_corner].lib]
    if {![file isfile $path]} {
        vemora::error 2302 "the macro Liberty $path of $cell at $corner does not exist."
    }
    return $path
}

# Grid arithmetic

proc vemora::characterize::key {transition load} {
    format %.6e,%.6e $transition $load
}

# Whether an interpolated value misses the rule: it must lie within 5 % or
# 2 ps of the simulated one.
proc vemora::characterize::misses {simulated interpolated} {
    variable rule_fraction
    variable rule_seconds
    foreach value [list $simulated $interpolated] {
        if {![string is double -strict $value] || $value != $value} {
            vemora::error 2303 "refinement got a value '$value' that is not a number."
        }
    }
    set error [expr {abs($interpolated - $simulated)}]
    expr {$error > $rule_seconds && $error > $rule_fraction * abs($simulated)}
}

# error of the interpolated value in ps and in percent of the simulated one
proc vemora::characterize::rule_error {simulated interpolated} {
    set error [expr {$interpolated - $simulated}]
    set percent [expr {$simulated == 0 ? Inf : 100.0 * $error / abs($simulated)}]
    list [expr {$error * 1e12}] $percent
}

proc vemora::characterize::midpoint {values index} {
    expr {([lindex $values $index] + [lindex $values $index+1]) / 2.0}
}

proc vemora::characterize::linear {x0 y0 x1 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Value of one table at (transition, load) from the four corners of grid cell (i, j)
proc vemora::characterize::cell_value {points table grid i j transition load} {
    lassign $grid transitions loads
    set rows [lrange $transitions $i $i+1]
    set columns [lrange $loads $j $j+1]
    set values [lmap t $rows {lmap c $columns {dict get $points [key $t $c] $table}}]
    vemora::liberty::lookup [dict create index_1 $rows index_2 $columns values $values] $transition $load
}

# Decks

# The cut netlist goes into each deck as text rather than by .include, so
# that the cache key does not hang on the folder it was written to.
proc vemora::characterize::netlist_text {netlist} {
    if {![file isfile $netlist]} {
        vemora::error 2309 "the cut netlist $netlist does not exist."
    }
    set channel [open $netlist r]
    set text [string trimright [read $channel]]
    close $channel
    return $text
}

proc vemora::characterize::level {fraction vdd} {
    format %.9g [expr {$fraction * $vdd}]
}

# PWL points of one straight edge. Every point is a breakpoint, so the
# simulator takes at least ramp_points steps along the edge however long the
# window is, and a slow input into a small load keeps its crossings.
proc vemora::characterize::ramp_points {start duration from to} {
    variable ramp_points
    set points {}
    for {set i 0} {$i <= $ramp_points} {incr i} {
        set share [expr {double($i) / $ramp_points}]
        lappend points [format %.9g [expr {$start + $share * $duration}]] \
            [format %.9g [expr {$from + $share * ($to - $from)}]]
    }
    return $points
}

# The arc of a driver: its only input, nothing at the side
proc vemora::characterize::default_arc {cell} {
    lindex [vemora::cutter::arcs $cell] 0
}

# Output edge after the input rises, and after it falls
proc vemora::characterize::edges {arc} {
    expr {[dict get $arc sense] eq "positive_unate" ? {rise fall} : {fall rise}}
}

# The cell's instance in a deck: the arc's pin on a, the output on z, the
# side inputs on the rails. TEXT is the cell's netlist.
proc vemora::characterize::instance_line {cell text arc {name Xdrv} {rails {vdd vdd vss vss}}} {
    set nodes [dict create [dict get $arc pin] a]
    dict for {pin value} [dict get $arc side] {
        dict set nodes $pin [dict get $rails [expr {$value ? "vdd" : "vss"}]]
    }
    vemora::cutter::instance $name $cell [vemora::cutter::netlist_ports $cell $text] $nodes z $rails
}

proc vemora::characterize::side_text {arc} {
    set side [dict get $arc side]
    if {![dict size $side]} {
        return ""
    }
    return " with [join [lmap {pin value} $side {format %s=%s $pin $value}] {, }]"
}

# Measure levels of the output EDGE, as the template names them for the
# half PLACE (first or second)
proc vemora::characterize::edge_levels {header edge place vdd} {
    lassign [vemora::liberty::thresholds $header $edge] in out lower upper
    if {$edge eq "fall"} {
        set from $upper
        set to $lower
        set shares {0.9 0.5 0.1}
    } else {
        set from $lower
        set to $upper
        set shares {0.1 0.5 0.9}
    }
    set values [dict create ${place}_edge $edge ${place}_delay [level $out $vdd] \
        ${place}_from [level $from $vdd] ${place}_to [level $to $vdd]]
    foreach percent {10 50 90} share $shares {
        dict set values ${place}_$percent [level $share $vdd]
    }
    return $values
}

proc vemora::characterize::load_deck {cell corner netlist header transition load half {arc {}}} {
    if {$arc eq ""} {
        set arc [default_arc $cell]
    }
    set spec [corner $corner]
    set vdd [dict get $spec voltage]
    set rise [vemora::liberty::full_transition $header $transition rise]
    set fall [vemora::liberty::full_transition $header $transition fall]
    lassign [vemora::liberty::thresholds $header fall] fall_in
    lassign [vemora::liberty::thresholds $header rise] rise_in
    lassign [edges $arc] first second
    set text [netlist_text $netlist]

    set t0 1e-10
    set t1 [expr {$t0 + $half}]
    set stop [expr {$t1 + $half}]
    set smallest [expr {min($rise, $fall)}]
    # about a volt on the charge integrator for any load
    set charge_cap [expr {$load + 1e-15}]
    set values [dict create \
        cell $cell corner $corner pin [dict get $arc pin] side [side_text $arc] \
        slew [format %.4g [expr {$transition * 1e12}]]ps \
        load [format %.6g $load] \
        temperature [dict get $spec temperature] \
        corner_lines [join [vemora::kit::corner_lines [dict get $spec section]] \n] \
        driver $text vdd $vdd instance [instance_line $cell $text $arc] \
        t0 [format %.9g $t0] t1 [format %.9g $t1] \
        input [join [concat {0 0} [ramp_points $t0 $rise 0.0 $vdd] [ramp_points $t1 $fall $vdd 0.0]]] \
        charge_cap [format %.6g $charge_cap] \
        step [format %.4g [expr {$smallest / 50.0}]] \
        stop [format %.9g $stop] \
        max_step [format %.4g [expr {$half / 400.0}]] \
        in_rise [level $rise_in $vdd] in_fall [level $fall_in $vdd] \
        t1_check [format %.9g [expr {$t1 - 1e-12}]] \
        stop_check [format %.9g [expr {$stop - 1e-12}]]]
    set values [dict merge $values [edge_levels $header $first first $vdd] [edge_levels $header $second second $vdd]]
    set deck [vemora::template::fill [file join $::vemora::root templates drv_load.sp] $values]
    return [list $deck [dict create t0 $t0 t1 $t1 stop $stop rise $rise fall $fall half $half \
        charge_cap $charge_cap first $first]]
}

# Tables of one run, in s and J, from its measures
proc vemora::characterize::load_point {measures times header vdd load leakage label} {
    variable settle_fraction
    set first fall
    dict with times {}
    set second [expr {$first eq "fall" ? "rise" : "fall"}]
    lassign [vemora::liberty::thresholds $header rise] rise_in
    lassign [vemora::liberty::thresholds $header fall] fall_in

    # The output edge of the first half starts at the input's rise threshold,
    # so an inverter's cell_fall does. Each delay must start where the input
    # ramp crosses it, within the six digits ngspice prints.
    set first_start [expr {$t0 + $rise_in * $rise}]
    set second_start [expr {$t1 + (1.0 - $fall_in) * $fall}]
    set starts {}
    foreach name {delay t10 t50 t90} {
        dict set starts ${first}_$name $first_start
        dict set starts ${second}_$name $second_start
    }
    dict for {name start} $starts {
        if {![dict exists $measures $name.trig]} {
            vemora::error 2308 "$label: measure $name has no trig time."
        }
        set trig [dict get $measures $name.trig]
        if {![string is double -strict $trig]} {
            vemora::error 2308 "$label: measure $name has trig time '$trig', which is no number."
        }
        if {abs($trig - $start) > 5e-6 * abs($start) + 1e-18} {
            vemora::error 2308 [format "%s: %s starts at %.9g s where the input crosses its threshold at %.9g s." \
                $label $name $trig $start]
        }
    }
    set point [dict create \
        cell_fall [dict get $measures fall_delay] \
        cell_rise [dict get $measures rise_delay] \
        fall_transition [dict get $measures fall_slew] \
        rise_transition [dict get $measures rise_slew]]

    # the 10, 50 and 90 % crossings of the swing from the input's threshold
    # crossing, for the gate model's fit
    foreach edge {fall rise} {
        dict set point ${edge}_crossings [lmap percent {10 50 90} {
            set name ${edge}_t$percent
            set value [dict get $measures $name]
            if {![string is double -strict $value] || $value != $value} {
                vemora::error 2308 "$label: measure $name is '$value', which is no number."
            }
            set value
        }]
    }

    # charge into the supply over each half, from the integrator
    set charges [dict create \
        $first [expr {$charge_cap * ([dict get $measures charge_t1] - [dict get $measures charge_t0])}] \
        $second [expr {$charge_cap * ([dict get $measures charge_stop] - [dict get $measures charge_t1])}]]

    # Each half must end at its rail with only leakage left in the supply.
    # The current left is weighed against the half's own charge or the
    # load's, whichever is larger, because on a falling output the supply
    # gives only the short-circuit and internal charge (0.1 fC for nor2_1 at
    # 5 ps into 19.3 fF), and a thousandth of that is below what the run
    # resolves.
    foreach edge [list $first $second] state {high low} {
        set rail [expr {$edge eq "fall" ? 0.0 : $vdd}]
        set voltage [dict get $measures ${edge}_end_v]
        set current [dict get $measures ${edge}_end_i]
        set charge [expr {max(abs([dict get $charges $edge]), $load * $vdd)}]
        set leak [expr {[dict get $leakage $state] / $vdd}]
        if {abs($voltage - $rail) > $settle_fraction * $vdd
                || abs(abs($current) - $leak) * $half > $settle_fraction * $charge} {
            vemora::error 2304 [format "%s: the output %s has not settled by the end of its half (%.4g V, %.4g A)." \
                $label $edge $voltage $current]
        }
    }

    # energy from the supply, less leakage and the load's charge on the rise
    foreach edge [list $first $second] state {high low} {
        set drawn [expr {-$vdd * [dict get $charges $edge]}]
        set energy [expr {$drawn - [dict get $leakage $state] * $half}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set point ${edge}_power $energy
    }
    return $point
}

# Runs every (transition, load) pair not yet in the points dict
proc vemora::characterize::run_points {state_var pairs} {
    upvar 1 $state_var state
    dict with state {}
    set decks {}
    set names {}
    set jobs {}
    foreach pair $pairs {
        lassign $pair transition load
        set name [key $transition $load]
        if {[dict exists $points $name] || $name in $names} {
            continue
        }
        set slowest [expr {max([vemora::liberty::full_transition $header $transition rise],
            [vemora::liberty::full_transition $header $transition fall])}]
        set half [expr {$slowest + [settle_at $settle $load]}]
        lassign [load_deck $cell $corner $netlist $header $transition $load $half $arc] deck times
        lappend decks $deck
        lappend names $name
        lappend jobs [list $name $times $load]
    }
    if {[llength $decks] == 0} {
        return
    }
    set prefix "drv_load [arc_name $cell $arc] $corner"
    set labels [lmap name $names {string cat $prefix " " $name}]
    set measures [vemora::spice::run_all $decks -names $labels]
    foreach job $jobs result $measures label $labels {
        lassign $job name times load
        dict set state points $name \
            [load_point $result $times $header $vdd $load $leakage $label]
    }
}

# Probes at the largest slew into the smallest and the largest load. Returns
# {load settle load settle}.
proc vemora::characterize::settle_time {state_var} {
    upvar 1 $state_var state
    variable settle_slews
    variable probe_window
    variable max_doublings
    dict with state {}
    set transition [lindex $transitions end]
    set result {}
    foreach load [list [lindex $loads 0] [lindex $loads end]] {
        # A stack node left floating by the edge (the node between the two
        # NMOS of nand2_1 once B falls with A high) charges through a device
        # in subthreshold, so the supply current decays as 1/t and takes
        # hundreds of microseconds to reach leakage. The probe window is
        # doubled until the half settles, and the runs take at least that.
        set window $probe_window
        for {set doublings 0} {1} {incr doublings} {
            lassign [load_deck $cell $corner $netlist $header $transition $load $window $arc] deck times
            set label "drv_load [arc_name $cell $arc] $corner probe [vemora::units::eng $load]F"
            if {$doublings} {
                append label " [vemora::units::eng $window]s"
            }
            set measures [vemora::spice::run $deck -name $label]
            if {![catch {load_point $measures $times $header $vdd $load $leakage $label} point options]} {
                break
            }
            if {![string match "ERROR 2304:*" $point] || $doublings == $max_doublings} {
                return -options $options $point
            }
            set window [expr {2.0 * $window}]
        }
        set settle [expr {$settle_slews * max([dict get $point rise_transition], [dict get $point fall_transition])}]
        if {$doublings} {
            set settle [expr {max($settle, $window)}]
        }
        lappend result $load $settle
    }
    return $result
}

proc vemora::characterize::settle_at {settle load} {
    lassign $settle low_load low high_load high
    if {$load <= $low_load} {
        return $low
    }
    linear $low_load $low $high_load $high $load
}

# Supply power of CELL with the arc's pin held low and high and its side
# inputs where the arc holds them. Returns dict low high (W).
proc vemora::characterize::leakage {cell corner netlist {arc {}}} {
    if {$arc eq ""} {
        set arc [default_arc $cell]
    }
    set spec [corner $corner]
    set vdd [dict get $spec voltage]
    set text [netlist_text $netlist]
    set deck [vemora::template::fill [file join $::vemora::root templates drv_leak.sp] [dict create \
        cell $cell corner $corner pin [dict get $arc pin] side [side_text $arc] \
        temperature [dict get $spec temperature] \
        corner_lines [join [vemora::kit::corner_lines [dict get $spec section]] \n] \
        driver $text vdd $vdd instance [instance_line $cell $text $arc]]]
    set label "drv_leak [arc_name $cell $arc] $corner"
    set measures [vemora::spice::run $deck -name $label]

    # the output must sit at the rail the function gives
    set function [dict get [vemora::cutter::logic $cell] function]
    set result {}
    foreach state {low high} value {0 1} {
        set expected [vemora::cutter::evaluate $function [dict merge [dict get $arc side] [list [dict get $arc pin] $value]]]
        set output [dict get $measures out_$state]
        if {abs($output - $expected * $vdd) > 0.1 * $vdd} {
            vemora::error 2305 [format "%s: the output is %.4g V with %s %s, where the function %s gives %d." \
                $label $output [dict get $arc pin] $state $function $expected]
        }
        set power [expr {-$vdd * [dict get $measures leak_$state]}]
        if {$power <= 0} {
            vemora::error 2306 [format "%s: the supply takes %.4g W with %s %s." $label $power [dict get $arc pin] $state]
        }
        dict set result $state $power
    }
    return $result
}

# Leakage in every input state, as {WHEN POWER} pairs in the order of the
# input vectors with the first input changing fastest. Each state of the
# other inputs is one run that holds the first input low and high.
proc vemora::characterize::leakage_states {cell corner netlist} {
    set inputs [dict get [vemora::cutter::logic $cell] inputs]
    set pin [lindex $inputs 0]
    set others [lrange $inputs 1 end]
    set states {}
    for {set vector 0} {$vector < (1 << [llength $others])} {incr vector} {
        set side {}
        foreach other $others {
            dict set side $other [expr {($vector >> [dict size $side]) & 1}]
        }
        set power [leakage $cell $corner $netlist [dict create pin $pin side $side]]
        foreach state {low high} value {0 1} {
            set values [dict merge [list $pin $value] $side]
            lappend states [list [vemora::cutter::when_text $inputs $values] [dict get $power $state]]
        }
    }
    return $states
}

# The least and the largest of leakage STATES, each {WHEN POWER}
proc vemora::characterize::leakage_range {states} {
    if {![llength $states]} {
        vemora::error 2310 "no leakage state to pick from."
    }
    set least [lindex $states 0]
    set largest $least
    foreach state $states {
        lassign $state when power
        if {[llength $state] != 2 || ![string is double -strict $power] || $power != $power} {
            vemora::error 2310 "leakage state '$state' is not {WHEN POWER}."
        }
        if {$power < [lindex $least 1]} {
            set least $state
        }
        if {$power > [lindex $largest 1]} {
            set largest $state
        }
    }
    list $least $largest
}

# Input capacitance of the arc's pin, with the side inputs where the arc
# holds them and the output open
proc vemora::characterize::pin_capacitance {cell corner netlist {arc {}}} {
    if {$arc eq ""} {
        set arc [default_arc $cell]
    }
    set spec [corner $corner]
    set text [netlist_text $netlist]
    set dut "$text\n[instance_line $cell $text $arc Xdut {vdd vpwr vss 0}]"
    vemora::charge::measure_gate_cap $dut "$cell [dict get $arc pin]" -corner [dict get $spec section] \
        -supply [dict get $spec voltage]
}

proc vemora::characterize::arc_name {cell arc} {
    if {[llength [vemora::cutter::arcs $cell]] == 1} {
        return $cell
    }
    return "$cell [dict get $arc pin]"
}

# Refinement

# Whether the midpoint of VALUES i and i+1 misses the rule against the line
# between them, at any of OTHERS on the other axis. SWAPPED says that VALUES
# are loads.
proc vemora::characterize::edge_misses {points table values i middle others swapped} {
    foreach other $others {
        set along {}
        foreach value [list [lindex $values $i] [lindex $values $i+1] $middle] {
            if {$swapped} {
                lappend along [dict get $points [key $other $value] $table]
            } else {
                lappend along [dict get $points [key $value $other] $table]
            }
        }
        lassign $along low high simulated
        if {[misses $simulated [linear [lindex $values $i] $low [lindex $values $i+1] $high $middle]]} {
            return 1
        }
    }
    return 0
}

# Every grid cell's centre is simulated. Where a table misses the rule
# there, the midpoints of the cell's edges tell which axis bends, and that
# axis gains the midpoint. A bend in neither edge splits both. With PROGRESS
# each round prints a line.
proc vemora::characterize::refine {state_var {progress 0}} {
    upvar 1 $state_var state
    variable delay_tables
    variable max_points
    set rounds 0
    while 1 {
        set before [dict size [dict get $state points]]
        set transitions [dict get $state transitions]
        set loads [dict get $state loads]
        set grid [list $transitions $loads]
        set centres {}
        for {set i 0} {$i < [llength $transitions] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                lappend centres [list $i $j [midpoint $transitions $i] [midpoint $loads $j]]
            }
        }
        run_points state [lmap centre $centres {lrange $centre 2 3}]

        set failing {}
        set worst {}
        foreach centre $centres {
            lassign $centre i j transition load
            set point [dict get $state points [key $transition $load]]
            foreach table $delay_tables {
                set simulated [dict get $point $table]
                set interpolated [cell_value [dict get $state points] $table $grid $i $j $transition $load]
                if {[misses $simulated $interpolated]} {
                    lappend failing $centre
                    lappend worst [list $table $transition $load {*}[rule_error $simulated $interpolated]]
                    break
                }
            }
        }
        if {[llength $failing] == 0} {
            dict set state rounds $rounds
            if {$progress} {
                say $state "refinement holds the rule after [count $rounds round],\
                    [count [runs_since $state $before] run] in the last check"
            }
            return {}
        }

        # edge midpoints of the failing cells
        set edges {}
        foreach centre $failing {
            lassign $centre i j transition load
            lappend edges [list $transition [lindex $loads $j]] [list $transition [lindex $loads $j+1]] \
                [list [lindex $transitions $i] $load] [list [lindex $transitions $i+1] $load]
        }
        run_points state $edges

        set new_transitions {}
        set new_loads {}
        foreach centre $failing {
            lassign $centre i j transition load
            set bends_transition 0
            set bends_load 0
            set points [dict get $state points]
            foreach table $delay_tables {
                if {[edge_misses $points $table $transitions $i $transition [lrange $loads $j $j+1] 0]} {
                    set bends_transition 1
                }
                if {[edge_misses $points $table $loads $j $load [lrange $transitions $i $i+1] 1]} {
                    set bends_load 1
                }
            }
            if {!$bends_transition && !$bends_load} {
                lassign {1 1} bends_transition bends_load
            }
            if {$bends_transition && $transition ni $new_transitions} {
                lappend new_transitions $transition
            }
            if {$bends_load && $load ni $new_loads} {
                lappend new_loads $load
            }
        }

        set transitions [lsort -real [concat $transitions $new_transitions]]
        set loads [lsort -real [concat $loads $new_loads]]
        if {[llength $transitions] > $max_points || [llength $loads] > $max_points} {
            dict set state rounds $rounds
            if {$progress} {
                say $state "refinement stops at the limit of $max_points points an axis with\
                    [count [llength $failing] {grid cell}] missing the rule,\
                    [count [runs_since $state $before] run] in this round"
            }
            return $worst
        }
        dict set state transitions $transitions
        dict set state loads $loads
        run_points state [grid_pairs $transitions $loads]
        incr rounds
        if {$progress} {
            say $state "refinement round $rounds: [count [llength $new_transitions] slew] and\
                [count [llength $new_loads] load] added, [count [runs_since $state $before] run]"
        }
    }
}

# Progress lines

proc vemora::characterize::say {state text} {
    set name [dict get $state cell]
    if {[dict exists $state arc]} {
        set name [arc_name $name [dict get $state arc]]
    }
    puts stderr "vemora: $name at [dict get $state corner]: $text"
}

proc vemora::characterize::count {number noun} {
    expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}
}

proc vemora::characterize::runs_since {state before} {
    expr {[dict size [dict get $state points]] - $before}
}

# Characterisation of one cell

proc vemora::characterize::gate_area {netlist} {
    set area 0.0
    foreach device [vemora::cutter::cut_devices $netlist [netlist_text $netlist]] {
        set parameters [vemora::cutter::parameter_dict [dict get $device parameters]]
        set size {}
        foreach name {w l} {
            if {![dict exists $parameters $name] || ![string is double -strict [dict get $parameters $name]]} {
                vemora::error 2307 "$netlist: device [dict get $device name] has no plain W and L."
            }
            lappend size [dict get $parameters $name]
        }
        set count 1
        if {[dict exists $parameters m] && [string is integer -strict [dict get $parameters m]]} {
            set count [dict get $parameters m]
        }
        set area [expr {$area + $count * [lindex $size 0] * [lindex $size 1]}]
    }
    return $area
}

# Cuts the cell into DIRECTORY and returns the state of its load runs for
# ARC (the cell's first arc unless given), with leakage and the settling
# time measured.
proc vemora::characterize::start {cell corner directory {arc {}}} {
    variable transitions
    variable loads
    set spec [corner $corner]
    if {$arc eq ""} {
        set arc [default_arc $cell]
    }
    set netlist [file normalize [vemora::cutter::write $cell $directory]]
    set header [vemora::liberty::read_header [macro_liberty $cell $corner]]
    set state [dict create cell $cell corner $corner netlist $netlist header $header arc $arc \
        vdd [dict get $spec voltage] leakage [leakage $cell $corner $netlist $arc] settle 0.0 \
        transitions $transitions loads $loads points {}]
    dict set state settle [settle_time state]
    return $state
}

vemora::define_cmd_args vemora::characterize::run {CELL CORNER [-directory DIRECTORY] [-progress 0|1]}
vemora::define_cmd_args vemora::characterize::simulate {CELL CORNER PAIRS [-directory DIRECTORY] [-progress 0|1]}

# The folder of -directory (build/CORNER unless given) and -progress (0
# unless given)
proc vemora::characterize::options {cmd corner arguments} {
    vemora::parse_key_args $cmd arguments keys {-directory -progress}
    vemora::check_argc_eq0 $cmd $arguments
    set options [dict create directory [file join $::vemora::root build $corner] progress 0]
    if {[info exists keys(-directory)]} {
        dict set options directory $keys(-directory)
    }
    if {[info exists keys(-progress)]} {
        vemora::check_one_of $cmd -progress $keys(-progress) {0 1}
        dict set options progress $keys(-progress)
    }
    return $options
}

proc vemora::characterize::grid_pairs {transitions loads} {
    set pairs {}
    foreach t $transitions {
        foreach c $loads {
            lappend pairs [list $t $c]
        }
    }
    return $pairs
}

proc vemora::characterize::run {cell corner args} {
    variable results
    variable transitions
    variable loads
    set options [options vemora::characterize::run $corner $args]
    set progress [dict get $options progress]
    corner $corner
    set arcs [vemora::cutter::arcs $cell]
    set directory [dict get $options directory]

    set capacitances {}
    set done {}
    foreach arc $arcs {
        set name [arc_name $cell $arc]
        if {$progress} {
            say [dict create cell $name corner $corner] [format "%d slews x %d loads, %s before refinement" \
                [llength $transitions] [llength $loads] [count [expr {[llength $transitions] * [llength $loads]}] run]]
        }
        set state [start $cell $corner $directory $arc]
        dict set capacitances [dict get $arc pin] [pin_capacitance $cell $corner [dict get $state netlist] $arc]
        run_points state [grid_pairs [dict get $state transitions] [dict get $state loads]]
        set misses [refine state $progress]
        lappend done [dict merge $arc [dict create \
            transitions [dict get $state transitions] loads [dict get $state loads] \
            points [dict get $state points] rounds [dict get $state rounds] \
            settle [dict get $state settle] leakage [dict get $state leakage] misses $misses]]
    }

    set netlist [dict get $state netlist]
    set result [dict create cell $cell corner $corner netlist $netlist header [dict get $state header] \
        leakage_states [leakage_states $cell $corner $netlist] capacitance $capacitances \
        area [cell_area $cell $netlist] arcs $done]
    set results($corner,$cell) $result
    return $result
}

# A driver's result with the keys of its only arc at the top, as the gate
# model reads it. A result that is already one arc is handed back.
proc vemora::characterize::single_arc {result} {
    if {![dict exists $result arcs]} {
        return $result
    }
    set arcs [dict get $result arcs]
    if {[llength $arcs] != 1} {
        vemora::error 2311 "[dict get $result cell] has [llength $arcs] arcs, where one is needed here."
    }
    dict remove [dict merge $result [lindex $arcs 0]] arcs
}

# Layout area of a kit cell from the kit's LEF, and gate area for a driver
# cut from a macro netlist
proc vemora::characterize::cell_area {cell netlist} {
    if {[vemora::cutter::is_kit_cell $cell]} {
        return [vemora::kit::cell_area $cell]
    }
    gate_area $netlist
}

# Tables at the (transition, load) pairs given, each from its own run
proc vemora::characterize::simulate {cell corner pairs args} {
    set options [options vemora::characterize::simulate $corner $args]
    corner $corner
    if {[dict get $options progress]} {
        say [dict create cell $cell corner $corner] "[count [llength $pairs] run] at the pairs given"
    }
    set state [start $cell $corner [dict get $options directory]]
    run_points state $pairs
    lmap pair $pairs {dict get $state points [key {*}$pair]}
}

# Tables of one arc as rows over transitions, columns over loads
proc vemora::characterize::table {arc name} {
    set rows {}
    foreach t [dict get $arc transitions] {
        set row {}
        foreach c [dict get $arc loads] {
            lappend row [dict get $arc points [key $t $c] $name]
        }
        lappend rows $row
    }
    return $rows
}

# The cell dict of the Liberty writer
proc vemora::characterize::liberty_cell {result} {
    variable delay_tables
    variable power_tables
    set cell [dict get $result cell]
    set logic [vemora::cutter::logic $cell]
    set arcs [dict get $result arcs]

    set inputs {}
    foreach pin [dict get $logic inputs] {
        set capacitance [dict get $result capacitance $pin]
        set largest 0.0
        foreach arc $arcs {
            if {[dict get $arc pin] eq $pin} {
                set largest [expr {max($largest, [lindex [dict get $arc transitions] end])}]
            }
        }
        lappend inputs [dict create name $pin direction input \
            capacitance [dict get $capacitance mean] \
            rise_capacitance [dict get $capacitance rise] \
            fall_capacitance [dict get $capacitance fall] \
            max_transition $largest]
    }

    set timing {}
    set power {}
    set largest 0.0
    foreach arc $arcs {
        set group [dict create related_pin [dict get $arc pin] timing_sense [dict get $arc sense] \
            when [dict get $arc when] index_1 [dict get $arc transitions] index_2 [dict get $arc loads] tables {}]
        foreach name $delay_tables {
            dict set group tables $name [table $arc $name]
        }
        lappend timing $group
        set group [dict create related_pin [dict get $arc pin] when [dict get $arc when] \
            index_1 [dict get $arc transitions] index_2 [dict get $arc loads] tables {}]
        foreach name $power_tables {
            dict set group tables $name [table $arc $name]
        }
        lappend power $group
        set largest [expr {max($largest, [lindex [dict get $arc loads] end])}]
    }
    set output [dict create name [dict get $logic output] direction output \
        function [dict get $logic function] max_capacitance $largest \
        timing $timing internal_power $power]

    # A driver models a macro's own output stage, so synthesis must never
    # place one. Its gate area is also far below any layout area, and ABC
    # would otherwise map every inverter onto it.
    set dont_use [expr {![vemora::cutter::is_kit_cell $cell]}]
    if {!$dont_use} {
        set comment "the whole subcircuit in [dict get [vemora::cutter::origin $cell] netlist]"
    } else {
        set source [vemora::cutter::origin $cell]
        set comment "[dict get $source subckt] devices [join [dict get $source devices] {, }] of [file tail [dict get $source netlist]]"
    }
    set supplies [dict get $logic supplies]
    set pg_pins [lmap port [dict keys $supplies] {
        list $port [pg_type $port [dict get $supplies $port]]
    }]
    dict create name $cell area [dict get $result area] dont_use $dont_use comment $comment \
        leakage [dict get $result leakage_states] pg_pins $pg_pins \
        pins [list {*}$inputs $output]
}

# Liberty pg_type of a supply port: the bulk ties of kit cells are wells
proc vemora::characterize::pg_type {port rail} {
    if {$port in {VPB VNB}} {
        return [expr {$rail eq "vdd" ? "nwell" : "pwell"}]
    }
    expr {$rail eq "vdd" ? "primary_power" : "primary_ground"}
}
