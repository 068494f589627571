# Input capacitance of a cell pin from the charge of an ngspice run

namespace eval vemora::charge {
    variable default_corner tt
    variable default_supply 1.8

    # settling window of each edge in templates/gate_cap.sp
    variable settle_window 2e-9
    variable settle_fraction 1e-3
    variable max_doublings 17
}

proc vemora::charge::check_supply {supply} {
    if {![string is double -strict $supply] || !($supply > 0) || $supply == Inf} {
        vemora::error 1714 "supply '$supply' is not a positive number of volts."
    }
    return [expr {double($supply)}]
}

# Times of the deck for one settling WINDOW (s). The first window keeps
# its short texts, so decks written before windows could grow stay the same.
proc vemora::charge::window_times {window} {
    variable settle_window
    if {$window == $settle_window} {
        return {rise_at 1n rise_end 1.05n fall_at 3n fall_end 3.05n stop 5n max_step 1p
            rise_check 2.95n fall_check 4.95n}
    }
    set times {}
    foreach {name value} [list rise_at 1e-9 rise_end 1.05e-9 fall_at [expr {1e-9 + $window}] \
            fall_end [expr {1.05e-9 + $window}] stop [expr {1e-9 + 2 * $window}] \
            max_step [expr {$window / 2000.0}] rise_check [expr {0.95e-9 + $window}] \
            fall_check [expr {0.95e-9 + 2 * $window}]] {
        dict set times $name [format %.9g $value]
    }
    return $times
}

proc vemora::charge::gate_cap_deck {dut title corner supply {window ""}} {
    variable settle_window
    if {$window eq ""} {
        set window $settle_window
    }
    set template [file join $::vemora::root templates gate_cap.sp]
    return [vemora::template::fill $template [dict merge [dict create \
        title $title \
        corner [join [vemora::kit::corner_lines $corner] \n] \
        supply [format %.9g $supply] \
        dut $dut] [window_times $window]]]
}

# Capacitances (F) from the measures of a gate_cap.sp run. Each edge must
# move charge of its own sign and be settled: the current left at the end of
# its window, over a whole window, stays below settle_fraction of the charge.
proc vemora::charge::edge_caps {measures label {supply ""} {window ""}} {
    variable default_supply
    variable settle_window
    variable settle_fraction
    if {$supply eq ""} {
        set supply $default_supply
    }
    if {$window eq ""} {
        set window $settle_window
    }
    set result {}
    foreach edge {rise fall} sign {-1 1} {
        set charge [expr {$sign * [dict get $measures q_$edge]}]
        set current [dict get $measures i_${edge}_end]
        if {$charge <= 0} {
            vemora::error 1711 "$label: the $edge edge moved charge [format %.4g $charge] C of the wrong sign."
        }
        if {abs($current) * $window > $settle_fraction * $charge} {
            vemora::error 1712 [format "%s: the %s edge has not settled, %.4g A left at the end of its window against %.4g C." \
                $label $edge $current $charge]
        }
        dict set result $edge [expr {$charge / $supply}]
    }
    dict set result mean [expr {([dict get $result rise] + [dict get $result fall]) / 2.0}]
    return $result
}

# Returns dict rise fall mean (F) of the device lines between input a, vpwr and 0
proc vemora::charge::measure_gate_cap {dut label args} {
    variable default_corner
    variable default_supply
    variable settle_window
    variable max_doublings
    vemora::parse_key_args measure_gate_cap args keys {-corner -supply}
    vemora::check_argc_eq0 measure_gate_cap $args
    set corner $default_corner
    if {[info exists keys(-corner)]} {
        set corner $keys(-corner)
    }
    set supply $default_supply
    if {[info exists keys(-supply)]} {
        set supply $keys(-supply)
    }
    set supply [check_supply $supply]

    # A stack node that an edge leaves floating settles in subthreshold
    # over hundreds of microseconds and pulls on the gate through its
    # overlap, so the window is doubled until both edges settle.
    set window $settle_window
    for {set doublings 0} {1} {incr doublings} {
        set deck [gate_cap_deck $dut $label $corner $supply $window]
        set name "gate_cap $label"
        if {$doublings} {
            append name " [vemora::units::eng $window]s"
        }
        set measures [vemora::spice::run $deck -name $name]
        if {![catch {edge_caps $measures $name $supply $window} caps options]} {
            return $caps
        }
        if {![string match "ERROR 1712:*" $caps] || $doublings == $max_doublings} {
            return -options $options $caps
        }
        set window [expr {2.0 * $window}]
    }
}
