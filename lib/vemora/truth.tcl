# RC step and ramp decks for ngspice, and the truth read back from their runs

namespace eval vemora::truth {
    # ramp measure suffix and crossing level
    variable ramp_levels {10 0.1 50 0.5 90 0.9}
}

# Deck steps and names

# Largest and smallest nonzero Elmore delay
proc vemora::truth::elmore_range {rc name} {
    set delays [vemora::rcnet::elmore $rc]
    check_elmore $rc $name $delays
    set largest 0.0
    set smallest Inf
    dict for {node delay} $delays {
        if {$delay > 0} {
            set largest [expr {max($largest, $delay)}]
            set smallest [expr {min($smallest, $delay)}]
        }
    }
    if {$largest == 0} {
        vemora::error 1630 "RC netlist $name has no node behind a resistance, nothing to measure."
    }
    return [list $largest $smallest]
}

# No Elmore delay of a tree exceeds its total resistance times its total
# capacitance. The decks take their window and steps from these delays, so
# one above that bound would size a deck that ngspice never finishes.
proc vemora::truth::check_elmore {rc name delays} {
    set ohms 0.0
    foreach resistor [dict get $rc resistors] {
        set ohms [expr {$ohms + [lindex $resistor 3]}]
    }
    set farads 0.0
    foreach capacitor [dict get $rc capacitors] {
        set farads [expr {$farads + [lindex $capacitor 2]}]
    }
    set bound [expr {$ohms * $farads * (1 + 1e-9)}]
    dict for {node delay} $delays {
        if {!($delay >= 0 && $delay <= $bound)} {
            vemora::error 1640 "RC netlist $name: the Elmore delay of node $node, $delay s, is not between 0 and the total resistance times the total capacitance, [format %.6g $bound] s."
        }
    }
}

proc vemora::truth::largest_elmore {rc} {
    lindex [elmore_range $rc "driven by [dict get $rc driver]"] 0
}

# A node next to the source with little capacitance of its own can cross
# 10 % long before its Elmore delay, and ngspice measures nothing before its
# first time point (tstep / 100). So the first step also stays below R C of
# every such node. It costs a few dozen extra steps at most.
proc vemora::truth::first_step {rc smallest max_step} {
    foreach node [dict get $rc source_nodes] {
        set source($node) 1
    }
    array set own {}
    foreach capacitor [dict get $rc capacitors] {
        lassign $capacitor name node farads
        set own($node) [expr {[info exists own($node)] ? $own($node) + $farads : $farads}]
    }
    foreach resistor [dict get $rc resistors] {
        lassign $resistor name a b ohms
        if {[info exists source($a)] == [info exists source($b)]} {
            continue
        }
        set far [expr {[info exists source($a)] ? $b : $a}]
        if {[info exists own($far)]} {
            set smallest [expr {min($smallest, $ohms * $own($far))}]
        }
    }
    return [expr {max($smallest / 100.0, 1e-8 * $max_step)}]
}

# Element and node names of the netlist, in lower case, with their owner
proc vemora::truth::netlist_names {rc} {
    set taken {}
    foreach element [concat [dict get $rc resistors] [dict get $rc capacitors]] {
        dict set taken [string tolower [lindex $element 0]] netlist
    }
    foreach node [dict get $rc nodes] {
        dict set taken [string tolower $node] $node
    }
    return $taken
}

proc vemora::truth::claim_names {taken_var node rc_path names} {
    upvar 1 $taken_var taken
    foreach name $names {
        if {[dict exists $taken $name]} {
            vemora::error 1631 "deck name $name for node $node of $rc_path is already taken by [dict get $taken $name]."
        }
        dict set taken $name $node
    }
}

# RC step truth

proc vemora::truth::step_deck {rc_path load_path args} {
    vemora::parse_key_args step_deck args keys {-title -template}
    vemora::check_argc_eq0 step_deck $args
    lassign [template_and_title keys rc_step.sp $rc_path] template title
    return [fill_step_deck [vemora::rcnet::read_rc $rc_path $load_path] $rc_path $load_path $template $title]
}

# -template, or the named one in templates/, and -title, or the netlist's name
proc vemora::truth::template_and_title {keys_var default rc_path} {
    upvar 1 $keys_var keys
    set template [file join $::vemora::root templates $default]
    if {[info exists keys(-template)]} {
        set template $keys(-template)
    }
    set title [file tail $rc_path]
    if {[info exists keys(-title)]} {
        set title $keys(-title)
    }
    list $template $title
}

proc vemora::truth::fill_step_deck {rc rc_path load_path template title} {
    set driver [dict get $rc driver]
    foreach node [dict get $rc source_nodes] {
        set source($node) 1
    }

    # time step and window from the Elmore delays
    lassign [elmore_range $rc $rc_path] largest smallest
    set max_step [expr {$largest / 200.0}]
    set tstep [first_step $rc $smallest $max_step]
    set window [format %.9g [expr {30.0 * $largest}]]

    # Each measured node N gets an integrator: Gint_N drives 1 A/V of
    # v(driver) - v(N) into the 1 F Cint_N, so v(int_N) is the running area
    # of 1 - v in seconds. par() would be simpler, but ngspice allows at most
    # 99 of them per deck, and B sources ran ten times slower than G and C.
    set taken [netlist_names $rc]
    set integrators {}
    set measures {}
    foreach node [dict get $rc nodes] {
        if {[info exists source($node)]} {
            continue
        }
        set name [vemora::rcnet::node_name $node]
        claim_names taken $node $rc_path [list int_$name gint_$name cint_$name \
            t10_$name t50_$name t90_$name area_$name running_$name tarea_$name]
        lappend integrators \
            "Gint_$name 0 int_$name $driver $node 1" \
            "Cint_$name int_$name 0 1"
        # The area is the integrator's maximum over the window because the
        # last time point can fall a rounding short of it, where find at= fails.
        lappend measures \
            ".meas tran t10_$name when v($node)=0.1 cross=1" \
            ".meas tran t50_$name when v($node)=0.5 cross=1" \
            ".meas tran t90_$name when v($node)=0.9 cross=1" \
            ".meas tran area_$name max v(int_$name) from=0 to=$window" \
            ".meas tran running_$name integ v(int_$name) from=0 to=$window" \
            ".meas tran tarea_$name param='$window*area_$name-running_$name'"
    }

    return [vemora::template::fill $template [dict create \
        title $title \
        rc_path [file normalize $rc_path] \
        load_path [file normalize $load_path] \
        driver $driver \
        integrators [join $integrators \n] \
        tstep [format %.9g $tstep] \
        window $window \
        max_step [format %.9g $max_step] \
        measures [join $measures \n]]]
}

proc vemora::truth::step_truth {rc_path load_path} {
    lindex [step_truth_all [list [list $rc_path $load_path]]] 0
}

# Step truth of several RC netlists, {{rc load} ...}, in one batch of runs
proc vemora::truth::step_truth_all {pairs} {
    set template [file join $::vemora::root templates rc_step.sp]
    set netlists {}
    set decks {}
    set labels {}
    foreach pair $pairs {
        lassign $pair rc_path load_path
        set rc [vemora::rcnet::read_rc $rc_path $load_path]
        lappend netlists $rc
        lappend decks [fill_step_deck $rc $rc_path $load_path $template [file tail $rc_path]]
        lappend labels "rc_step [file tail $rc_path]"
    }
    set truths {}
    foreach rc $netlists results [vemora::spice::run_all $decks -names $labels] {
        lappend truths [step_results $rc $results]
    }
    return $truths
}

# Nodes of a netlist behind some resistance, in netlist order
proc vemora::truth::measured_nodes {rc} {
    set sources [dict get $rc source_nodes]
    lmap node [dict get $rc nodes] {expr {$node in $sources ? [continue] : $node}}
}

proc vemora::truth::step_results {rc results} {
    set nodes {}
    foreach node [measured_nodes $rc] {
        set name [vemora::rcnet::node_name $node]

        # The integrator runs from t = 0, but ngspice's integ of it starts at
        # the first time point after 0 (its from= value). 1 - v is 1 up to
        # there, so the running area is t and we take t^2 / 2 off tarea.
        set start [dict get $results running_$name.from]
        set tarea [expr {[dict get $results tarea_$name] - $start * $start / 2.0}]

        dict set nodes $node [dict create \
            area [dict get $results area_$name] \
            tarea $tarea \
            t10 [dict get $results t10_$name] \
            t50 [dict get $results t50_$name] \
            t90 [dict get $results t90_$name]]
    }
    return [dict create driver [dict get $rc driver] source_nodes [dict get $rc source_nodes] nodes $nodes]
}

# RC ramp truth

proc vemora::truth::check_transition {transition} {
    if {![string is double -strict $transition] || $transition != $transition} {
        vemora::error 1632 "ramp transition '$transition' is not a number."
    }
    if {$transition <= 0} {
        vemora::error 1633 "ramp transition $transition is not positive."
    }
    if {$transition == Inf} {
        vemora::error 1634 "ramp transition $transition is not finite."
    }
    return [expr {double($transition)}]
}

proc vemora::truth::ramp_deck {rc_path load_path args} {
    vemora::parse_key_args ramp_deck args keys {-transition -title -template}
    vemora::check_argc_eq0 ramp_deck $args
    if {![info exists keys(-transition)]} {
        vemora::error 1635 "ramp_deck needs -transition."
    }
    lassign [template_and_title keys rc_ramp.sp $rc_path] template title
    return [fill_ramp_deck [vemora::rcnet::read_rc $rc_path $load_path] $rc_path $load_path $template $title $keys(-transition)]
}

proc vemora::truth::fill_ramp_deck {rc rc_path load_path template title transition} {
    variable ramp_levels
    set transition [check_transition $transition]
    foreach node [dict get $rc source_nodes] {
        set source($node) 1
    }

    # Every node is past 0.9 by tt + 10 times its Elmore delay, because
    # 1 - v of a ramp response stays below T_D / (t - tt). The crossing error
    # is mostly the measure's linear interpolation just after the corner at
    # tt, so it goes with the square of the max step and not with reltol. At
    # 1/2000 of the largest Elmore delay the delays of tests/cases stay within
    # 1e-5 of a run 30 times finer.
    lassign [elmore_range $rc $rc_path] largest smallest
    set max_step [expr {$largest / 2000.0}]
    set tstep [first_step $rc $smallest $max_step]
    set window [expr {$transition + 10.0 * $largest}]

    # ngspice prints a when= result to 6 digits, far too few for the delay of
    # a near node under a slow ramp. So each crossing is measured from the
    # input's own crossing with trig at=, whose result gets 7 digits of the
    # delay itself, and ramp_results adds the trig time back.
    set taken [netlist_names $rc]
    set measures {}
    foreach node [dict get $rc nodes] {
        if {[info exists source($node)]} {
            continue
        }
        set name [vemora::rcnet::node_name $node]
        set made {}
        foreach {percent level} $ramp_levels {
            lappend made d${percent}_$name
        }
        claim_names taken $node $rc_path $made
        foreach {percent level} $ramp_levels {
            lappend measures ".meas tran d${percent}_$name trig at=[expr {$level * $transition}] targ v($node) val=$level cross=1"
        }
    }

    return [vemora::template::fill $template [dict create \
        title $title \
        rc_path [file normalize $rc_path] \
        load_path [file normalize $load_path] \
        driver [dict get $rc driver] \
        transition $transition \
        tstep [format %.9g $tstep] \
        window [format %.9g $window] \
        max_step [format %.9g $max_step] \
        measures [join $measures \n]]]
}

proc vemora::truth::ramp_truth {rc_path load_path transition} {
    lindex [ramp_truth_all [list [list $rc_path $load_path $transition]]] 0
}

# Ramp truth of several RC netlists, {{rc load transition} ...}, in one batch
# of runs
proc vemora::truth::ramp_truth_all {cases} {
    set template [file join $::vemora::root templates rc_ramp.sp]
    set netlists {}
    set transitions {}
    set decks {}
    set labels {}
    foreach case $cases {
        if {[llength $case] != 3} {
            vemora::error 1636 "ramp case '$case' is not {rc_path load_path transition}."
        }
        lassign $case rc_path load_path transition
        set transition [check_transition $transition]
        set pair [list $rc_path $load_path]
        if {![info exists read($pair)]} {
            set read($pair) [vemora::rcnet::read_rc $rc_path $load_path]
        }
        set rc $read($pair)
        lappend netlists $rc
        lappend transitions $transition
        lappend decks [fill_ramp_deck $rc $rc_path $load_path $template [file tail $rc_path] $transition]
        lappend labels "rc_ramp [file tail $rc_path] tt=[format %.6g $transition]"
    }
    set truths {}
    foreach rc $netlists transition $transitions results [vemora::spice::run_all $decks -names $labels] {
        lappend truths [ramp_results $rc $results $transition]
    }
    return $truths
}

proc vemora::truth::ramp_results {rc results transition} {
    variable ramp_levels
    set transition [check_transition $transition]
    set nodes {}
    foreach node [measured_nodes $rc] {
        set name [vemora::rcnet::node_name $node]
        set crossings {}
        foreach {percent level} $ramp_levels {
            if {![dict exists $results d${percent}_$name]} {
                vemora::error 1637 "ramp results have no measure d${percent}_$name for node $node."
            }
            # ngspice prints the trig time to 7 digits; a deck of another
            # transition is off by far more
            set own [expr {$level * $transition}]
            if {![dict exists $results d${percent}_$name.trig]
                    || abs([dict get $results d${percent}_$name.trig] - $own) > 1e-6 * $own} {
                vemora::error 1638 "ramp results of node $node were not measured from $own s, the alpha $level crossing of a $transition s ramp."
            }
            dict set crossings t$percent [expr {$own + [dict get $results d${percent}_$name]}]
        }
        dict set nodes $node $crossings
    }
    return [dict create driver [dict get $rc driver] source_nodes [dict get $rc source_nodes] \
        transition $transition nodes $nodes]
}
