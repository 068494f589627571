# Sense amplifier run: the dint_bar edge that drives the dout inverter

namespace eval vemora::senseamp {
    # the subcircuit is the one the dout driver is cut from
    variable cell sram1k_dout_drv
    variable instance xsa

    # Keep en fast. The dout inverter loads dint_bar alone, and with a 100 mV
    # split the latch flips the wrong way once en takes more than about 10 ps.
    variable defaults {
        -split 0.1
        -en_transition 5e-12
        -load 5e-15
        -max_step 1e-12
    }
    variable settle 1e-10
    variable hold 1e-9

    # each latch node must end this close to its rail
    variable rail_fraction 0.01
}

proc vemora::senseamp::options {arguments} {
    variable defaults
    set options $defaults
    vemora::parse_key_args sense_amp arguments keys [dict keys $defaults]
    vemora::check_argc_eq0 sense_amp $arguments
    foreach {name value} [array get keys] {
        dict set options $name $value
    }
    dict for {name value} $options {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            vemora::error 2601 "sense_amp $name '$value' is not a number."
        }
        if {$name ne "-split" && $value <= 0} {
            vemora::error 2602 "sense_amp $name must be positive, not $value."
        }
    }
    if {[dict get $options -split] == 0} {
        vemora::error 2603 "sense_amp -split must not be zero, because the latch then has nothing to resolve."
    }
    return $options
}

# Returns {deck times}
proc vemora::senseamp::deck {corner args} {
    variable cell
    variable settle
    variable hold
    set options [options $args]
    set spec [vemora::characterize::corner $corner]
    set vdd [dict get $spec voltage]
    set header [vemora::liberty::read_header [vemora::characterize::macro_liberty $cell $corner]]
    lassign [vemora::liberty::thresholds $header fall] fall_in fall_out fall_lower fall_upper
    lassign [vemora::liberty::thresholds $header rise] rise_in

    set origin [vemora::cutter::origin $cell]
    set netlist [vemora::cutter::kit_netlist [dict get $origin netlist]]
    set subckt [dict get $origin subckt]

    # The higher bitline sits at vdd. A negative split lowers BL instead of
    # BR, so the latch is asked to resolve the other way.
    set split [dict get $options -split]
    set bl [expr {$vdd - max(0.0, -$split)}]
    set br [expr {$vdd - max(0.0, $split)}]
    set upper [expr {$fall_upper * $vdd}]
    if {$br <= $upper} {
        vemora::error 2604 [format "a split of %g V starts dint_bar at %g V, not above the %g V slew threshold, so its fall cannot be timed." \
            $split $br $upper]
    }

    set transition [dict get $options -en_transition]
    set max_step [dict get $options -max_step]
    set stop [expr {$settle + $transition + $hold}]
    set level vemora::characterize::level
    set values [dict create \
        subckt $subckt corner $corner split [format %g $split] \
        transition [vemora::units::eng $transition]s \
        temperature [dict get $spec temperature] \
        corner_lines [join [vemora::kit::corner_lines [dict get $spec section]] \n] \
        sense_amp [join [vemora::kit::subckt_lines $netlist $subckt] \n] \
        vdd $vdd bl [format %.9g $bl] br [format %.9g $br] \
        load [format %.6g [dict get $options -load]] \
        en [join [concat {0 0} [vemora::characterize::ramp_points $settle $transition 0.0 $vdd]]] \
        step [format %.4g $max_step] stop [format %.9g $stop] max_step [format %.4g $max_step] \
        en_level [$level $rise_in $vdd] delay_level [$level $fall_out $vdd] \
        upper [$level $fall_upper $vdd] lower [$level $fall_lower $vdd] \
        end_check [format %.9g [expr {$stop - 1e-12}]]]
    set text [vemora::template::fill [file join $::vemora::root templates sense_amp.sp] $values]
    return [list $text [dict create header $header vdd $vdd bl $bl br $br t0 $settle stop $stop \
        en_transition $transition max_step $max_step \
        thresholds [list $fall_in $fall_out $fall_lower $fall_upper] en_threshold $rise_in]]
}

# Runs the deck and returns the dint_bar fall, in seconds
proc vemora::senseamp::input_slew {corner args} {
    variable rail_fraction
    lassign [deck $corner {*}$args] text times
    set label "sense_amp $corner"
    set measures [vemora::spice::run $text -name $label]
    dict with times {}

    # latch end state
    set dint [dict get $measures dint_end]
    set dint_bar [dict get $measures dint_bar_end]
    if {$dint_bar > $dint} {
        vemora::error 2605 [format "%s: the latch resolved the wrong way, with dint at %.4g V and dint_bar at %.4g V at the end (dint_bar must fall)." \
            $label $dint $dint_bar]
    }
    if {$dint < (1.0 - $rail_fraction) * $vdd || $dint_bar > $rail_fraction * $vdd} {
        vemora::error 2606 [format "%s: the latch has not reached the rails by the end, with dint at %.4g V and dint_bar at %.4g V." \
            $label $dint $dint_bar]
    }
    if {[dict get $measures split_min] <= 0} {
        vemora::error 2607 [format "%s: dint fell to %.4g V below dint_bar on the way, so the timed edge is not the dint_bar fall alone." \
            $label [expr {-[dict get $measures split_min]}]]
    }

    set slew [dict get $measures slew]
    if {$slew <= 0} {
        vemora::error 2608 [format "%s: the dint_bar fall slew came out as %.4g s." $label $slew]
    }
    dict create slew $slew \
        full_transition [vemora::liberty::full_transition $header $slew fall] \
        delay [dict get $measures delay] \
        thresholds $thresholds en_threshold $en_threshold \
        en_transition $en_transition max_step $max_step \
        dint_end $dint dint_bar_end $dint_bar
}
