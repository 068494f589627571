# User commands

namespace eval vemora::commands {
    variable nets
    array set nets {}
    # the SPEF file each net was read from
    variable net_files
    array set net_files {}
    # header of the Liberty read last; empty until one is read
    variable liberty {}
    namespace export read_spef read_liberty_header report_moments report_delays \
        characterize_cell write_liberty write_spef
}

vemora::define_cmd_args read_spef {[-verbose] FILE}

# Notes go to standard error, so a report that follows stays clean. A read
# prints one summary line; -verbose adds every note of every net. A file's
# nets are taken only once all of them have read and built, so a file that
# fails leaves the session as it was.
proc vemora::commands::read_spef {args} {
    variable nets
    variable net_files
    vemora::parse_key_args read_spef args keys {} flags {-verbose}
    vemora::check_argc_eq1 read_spef $args
    set path [lindex $args 0]
    set trees [lmap net [vemora::spef::read $path] {vemora::rctree::build $net}]

    set names {}
    set grounded 0
    set grounded_nets 0
    set other_notes 0
    foreach tree $trees {
        set name [dict get $tree name]
        if {[info exists nets($name)]} {
            puts stderr "vemora: note: net $name from $path replaces the one read from $net_files($name)"
        }
        set nets($name) $tree
        set net_files($name) $path
        set coupling 0
        foreach note [dict get $tree notes] {
            if {[string match "coupling capacitor *" $note]} {
                incr coupling
            } else {
                incr other_notes
            }
            if {[info exists flags(-verbose)]} {
                puts stderr "vemora: note: net $name: $note"
            }
        }
        incr grounded $coupling
        if {$coupling > 0} {
            incr grounded_nets
        }
        lappend names $name
    }
    set summary "vemora: $path: [count [llength $names] net] read, [count $grounded {coupling capacitor}] grounded on [count $grounded_nets net]"
    if {$other_notes > 0} {
        append summary ", [count $other_notes {other note}]"
    }
    if {($grounded > 0 || $other_notes > 0) && ![info exists flags(-verbose)]} {
        append summary " (read_spef -verbose lists them)"
    }
    puts stderr $summary
    return $names
}

vemora::define_cmd_args write_spef {-net NET [-driver_pin INST:PIN] [-sink_pins LIST] FILE}

# The file is in the units of the Liberty header read last, with Liberty's
# default for any unit the header lacks. A sink renamed to a port loses its
# pin load, and a note on standard error names those ports.
proc vemora::commands::write_spef {args} {
    variable liberty
    vemora::parse_key_args write_spef args keys {-net -driver_pin -sink_pins}
    vemora::check_argc_eq1 write_spef $args
    set path [lindex $args 0]
    set tree [net_tree write_spef keys]
    set name [dict get $tree name]
    set options [list -header $liberty -program "Vemora write_spef"]
    foreach key {-driver_pin -sink_pins} {
        if {[info exists keys($key)]} {
            lappend options $key $keys($key)
        }
    }
    set folder [file dirname $path]
    set made [expr {![file exists $folder]}]
    vemora::spef::write $tree $path {*}$options
    if {$made} {
        puts stderr "vemora: note: write_spef: created the folder $folder"
    }

    set sinks [vemora::spef::sink_pins $tree]
    set names [expr {[info exists keys(-sink_pins)] ? $keys(-sink_pins) : [lmap sink $sinks {lindex $sink 0}]}]
    set dropped {}
    foreach sink $sinks port $names {
        if {[string first : $port] < 0 && [lindex $sink 2] > 0} {
            lappend dropped $port
        }
    }
    if {[llength $dropped]} {
        puts stderr "vemora: note: write_spef: net $name: a port carries no *L, so the read pin load is left out at [join $dropped {, }] (OpenSTA takes it from set_load)"
    }

    set units [vemora::spef::unit_words $liberty]
    set words [lmap keyword {T_UNIT C_UNIT R_UNIT} {lrange [dict get $units $keyword] 0 1}]
    set defaults [lmap keyword {T_UNIT C_UNIT R_UNIT} attribute {time_unit capacitive_load_unit resistance_unit} {
        expr {[lindex [dict get $units $keyword] 3] eq "default" ? $attribute : [continue]}
    }]
    if {$liberty eq ""} {
        set source "Liberty's default units, as no header has been read"
    } elseif {[llength $defaults] == 0} {
        set source "the units of [dict get $liberty library]"
    } else {
        set source "the units of [dict get $liberty library], with Liberty's default for its missing [join $defaults {, }]"
    }
    puts stderr "vemora: $path: net $name written in [join $words {, }] ($source)"
    return $path
}

vemora::define_cmd_args read_liberty_header {FILE}

# Units and thresholds for every command that follows. The summary line says
# where slew_derate_from_library came from, since its absence means 1.0.
proc vemora::commands::read_liberty_header {args} {
    variable liberty
    vemora::parse_key_args read_liberty_header args keys {}
    vemora::check_argc_eq1 read_liberty_header $args
    set path [lindex $args 0]
    set header [vemora::liberty::read_header $path]
    set liberty $header

    set resistance [dict get $header resistance_unit_text]
    if {$resistance eq ""} {
        set resistance "none (a resistance on the command line is an error)"
    }
    set derate [dict get $header slew_derate_from_library]
    set source [expr {[dict get $header slew_derate_source] eq "read" ? "read" : "absent, the Liberty default"}]
    set edges {}
    foreach edge {rise fall} {
        lassign [vemora::liberty::thresholds $header $edge] input output lower upper
        lappend edges "$edge [pct $lower]/[pct $upper] slew, [pct $output] delay"
    }
    puts stderr "vemora: $path: library [dict get $header library], time [dict get $header time_unit_text],\
capacitance [vemora::units::eng [dict get $header capacitive_load_unit]]F, resistance $resistance,\
voltage [dict get $header voltage_unit_text]; [join $edges {; }];\
slew_derate_from_library $derate ($source)"
    return [dict get $header library]
}

proc vemora::commands::pct {fraction} {
    format %g [expr {100.0 * $fraction}]
}

vemora::define_cmd_args report_moments \
    {-net NET [-nodes LIST] [-driver_resistance R] [-format table|csv]}

proc vemora::commands::report_moments {args} {
    vemora::parse_key_args report_moments args keys {-net -nodes -driver_resistance -format}
    vemora::check_argc_eq0 report_moments $args
    set tree [net_tree report_moments keys]
    lassign [report_options report_moments keys $tree] format driver_resistance
    set nodes [node_list report_moments $tree keys]

    set moments [vemora::moments::compute $tree -driver_resistance $driver_resistance]
    set lines {}
    if {$format eq "csv"} {
        lappend lines "node,depth,m0,m1,m2,m3"
        foreach node $nodes {
            lassign [dict get $moments $node] m0 m1 m2 m3
            # the + 0.0 turns the -0 of source nodes into 0
            lappend lines [format "%s,%d,%.12g,%.12g,%.12g,%.12g" \
                [csv_field $node] [dict get $tree depth $node] \
                [expr {$m0 + 0.0}] [expr {$m1 + 0.0}] [expr {$m2 + 0.0}] [expr {$m3 + 0.0}]]
        }
    } else {
        set classes [vemora::rctree::source_classes $tree $driver_resistance]
        # moments of order k in the k-th power of the Liberty time_unit
        lassign [time_unit] scale unit
        if {$scale eq ""} {
            set scale 1.0
        }
        set width [node_width $nodes]
        lappend lines [format "%-${width}s %5s %4s %12s %12s %12s" node depth m0 \
            "m1 ($unit)" "m2 (${unit}2)" "m3 (${unit}3)"]
        foreach node $nodes {
            lassign [dict get $moments $node] m0 m1 m2 m3
            set line [format "%-${width}s %5d %4.3g %12.5e %12.5e %12.5e" \
                $node [dict get $tree depth $node] [expr {$m0 + 0.0}] \
                [expr {$m1 / $scale + 0.0}] [expr {$m2 / $scale ** 2 + 0.0}] [expr {$m3 / $scale ** 3 + 0.0}]]
            switch -- [dict get $classes $node] {
                source { append line "  source node, left out" }
                no_charge { append line "  no charge flows, follows its source, left out" }
            }
            lappend lines $line
        }
    }
    set text [join $lines \n]
    puts $text
    return
}

vemora::define_cmd_args report_delays \
    {-net NET -metric elmore|pade|two_pole|pade_two_pole -input step|ramp|waveform|-driver CELL [-corner CORNER] [-transition T] [-edge rise|fall] [-waveform FILE] -alphas LIST [-nodes LIST] [-driver_resistance R] [-format table|csv]}

# Elmore gives the single-pole root at every alpha and T_D itself at 0.5
# (metric elmore_td). Pade and Elmore give the root only; a flagged Pade
# node and a source node print their class in place of the root.
# pade_two_pole is Pade where its flags allow and the stable two-pole's root
# elsewhere. Under a ramp every figure is a delay from the ramp's own alpha
# crossing, and under a waveform (the root crossings that the driven bench
# writes) from the waveform's own. With -driver the figure is the
# driver-plus-net delay from the driver input's threshold crossing.
proc vemora::commands::report_delays {args} {
    vemora::parse_key_args report_delays args keys \
        {-net -metric -input -transition -edge -waveform -alphas -nodes -driver_resistance -format -driver -corner}
    vemora::check_argc_eq0 report_delays $args
    set tree [net_tree report_delays keys]
    if {[info exists keys(-driver)]} {
        return [report_driver_delays $tree keys]
    }
    if {[info exists keys(-corner)]} {
        vemora::error 1028 "report_delays -corner applies to -driver only."
    }
    foreach key {-metric -input -alphas} {
        if {![info exists keys($key)]} {
            vemora::error 1014 "report_delays needs $key (usage: [vemora::cmd_usage report_delays])."
        }
    }
    set metric $keys(-metric)
    vemora::check_one_of report_delays -metric $metric {elmore pade two_pole pade_two_pole}
    vemora::check_one_of report_delays -input $keys(-input) {step ramp waveform}
    set input $keys(-input)
    set transition ""
    set ramp_note ""
    if {$input ne "waveform" && [info exists keys(-waveform)]} {
        vemora::error 1026 "report_delays -waveform applies to -input waveform only."
    }
    if {$input eq "ramp"} {
        lassign [ramp_transition keys] transition ramp_note
    } elseif {$input eq "waveform"} {
        if {![info exists keys(-waveform)]} {
            vemora::error 1027 "report_delays -input waveform needs -waveform FILE, a file of root crossings."
        }
        foreach key {-transition -edge} {
            if {[info exists keys($key)]} {
                vemora::error 1016 "report_delays $key applies to -input ramp only."
            }
        }
        set waveform [vemora::waveform::read_file $keys(-waveform)]
        lassign [time_unit] scale unit
        set divisor [expr {$scale eq "" ? 1.0 : $scale}]
        set ramp_note [format "waveform: %s, root crossings from %.6g to %.6g %s, tail time constant %.6g %s" \
            $keys(-waveform) [expr {[dict get $waveform start] / $divisor}] \
            [expr {([dict get $waveform start] + [lindex [dict get $waveform points] end 0]) / $divisor}] $unit \
            [expr {1.0 / [dict get $waveform rate] / $divisor}] $unit]
    } else {
        foreach key {-transition -edge} {
            if {[info exists keys($key)]} {
                vemora::error 1016 "report_delays $key applies to -input ramp only."
            }
        }
    }
    set alphas [alpha_list $keys(-alphas)]
    lassign [report_options report_delays keys $tree] format driver_resistance
    set nodes [node_list report_delays $tree keys]

    set moments [vemora::moments::compute $tree -driver_resistance $driver_resistance]
    set sources [vemora::rctree::source_nodes $tree $driver_resistance]
    set rows {}
    foreach node $nodes {
        if {$node in $sources} {
            foreach alpha $alphas {
                lappend rows [list $node $alpha $metric {} {} source]
            }
            continue
        }
        set origin [list net [dict get $tree name] node $node]
        set model_metric $metric
        if {$metric eq "pade_two_pole"} {
            set model_metric pade
            if {[dict get [vemora::pade::model [dict get $moments $node] {*}$origin] status] ne "ok"} {
                set model_metric two_pole
            }
        }
        set model [vemora::[string map {_ {}} $model_metric]::model [dict get $moments $node] {*}$origin]
        if {$input eq "waveform" && [dict get $model status] eq "ok"} {
            set wire_delays [vemora::waveform::wire_delays $model $waveform $alphas]
        }
        foreach alpha $alphas index [lsearch -all $alphas *] {
            if {[dict get $model status] ne "ok"} {
                lappend rows [list $node $alpha $metric {} {} [dict get $model status]]
                continue
            }
            if {$input eq "waveform"} {
                lappend rows [list $node $alpha $metric {} {} [lindex $wire_delays $index]]
                continue
            }
            # a ramp's delays are taken from its own crossing directly, since
            # a difference of two times would lose every digit on a slow ramp
            if {$input eq "step"} {
                set root [vemora::response::step_root $model $alpha]
                if {$model_metric eq "two_pole"} {
                    set explicit [vemora::response::explicit_step $model $alpha]
                    lassign [list [dict get $explicit t1] [dict get $explicit tnr]] first stepped
                }
            } else {
                set root [vemora::response::ramp_delay $model $alpha $transition]
                if {$model_metric eq "two_pole"} {
                    set explicit [vemora::response::explicit_ramp $model $alpha $transition]
                    lassign [list [dict get $explicit d1] [dict get $explicit dnr]] first stepped
                }
            }
            if {$model_metric eq "two_pole"} {
                lappend rows [list $node $alpha $metric $first $stepped $root]
            } else {
                lappend rows [list $node $alpha $metric {} {} $root]
            }
            if {$metric eq "elmore" && $alpha == 0.5} {
                lappend rows [list $node $alpha elmore_td {} {} [dict get $model td]]
            }
        }
    }

    puts [delay_lines $rows $format $nodes [expr {$ramp_note eq "" ? {} : [list $ramp_note]}]]
    return
}

proc vemora::commands::alpha_list {alphas} {
    if {![string is list $alphas]} {
        vemora::error 1030 "report_delays -alphas '$alphas' is not a Tcl list (check its braces and quotes)."
    }
    if {[llength $alphas] == 0} {
        vemora::error 1017 "report_delays -alphas is empty."
    }
    set values {}
    set repeats {}
    foreach alpha $alphas {
        if {![vemora::units::is_decimal $alpha]} {
            vemora::error 1031 "report_delays -alphas: '$alpha' is not a decimal number."
        }
        set value [vemora::units::decimal $alpha]
        vemora::response::check_alpha $value
        if {[lsearch -exact -real $values $value] >= 0} {
            lappend repeats $alpha
        } else {
            lappend values $value
        }
    }
    if {[llength $repeats] > 0} {
        puts stderr "vemora: note: report_delays -alphas: dropped [join $repeats {, }], each a repeat of an earlier alpha"
    }
    return $values
}

# -transition as a positive decimal number
proc vemora::commands::transition_value {value} {
    if {![vemora::units::is_decimal $value] || !([vemora::units::decimal $value] > 0)} {
        vemora::error 1019 "report_delays -transition must be a positive decimal number, not '$value'."
    }
    vemora::units::decimal $value
}

# Rows {node alpha metric t1 tnr root ?transition?} as csv in seconds, or
# as a table in the Liberty time unit under the NOTES. The transition
# column is there when the rows carry one.
proc vemora::commands::delay_lines {rows format nodes notes} {
    set lines {}
    set slew [expr {[llength [lindex $rows 0]] > 6}]
    if {$format eq "csv"} {
        lappend lines [expr {$slew ? "node,alpha,metric,t1,tnr,root,transition" : "node,alpha,metric,t1,tnr,root"}]
        foreach row $rows {
            lassign $row node alpha name t1 tnr root transition
            set fields [list [csv_field $node] $alpha $name [number $t1 %.12g] [number $tnr %.12g] [number $root %.12g]]
            if {$slew} {
                lappend fields [number $transition %.12g]
            }
            lappend lines [join $fields ,]
        }
        return [join $lines \n]
    }
    lappend lines {*}$notes
    lassign [time_unit] scale unit
    set width [node_width $nodes]
    set pattern "%-${width}s %5s %-10s %10s %10s %12s"
    set heading [format $pattern node alpha metric "t1 ($unit)" "tnr ($unit)" "root ($unit)"]
    if {$slew} {
        append heading [format " %16s" "transition ($unit)"]
    }
    lappend lines $heading
    foreach row $rows {
        lassign $row node alpha name t1 tnr root transition
        set line [format $pattern $node $alpha $name \
            [table_cell $t1 $scale] [table_cell $tnr $scale] [table_cell $root $scale]]
        if {$slew} {
            append line [format " %16s" [table_cell $transition $scale]]
        }
        lappend lines $line
    }
    join $lines \n
}

# Driver-plus-net delays behind the gate model of -driver at -corner (tt
# unless given): -edge is the driver's output edge and -transition its
# input's Liberty transition, in the time_unit of the Liberty read last or
# in seconds. A driver and corner whose gate model misses, or was never
# judged against driven runs, are refused. The model is held at 0.5, 0.9
# and on the 10 % to 90 % transition, which each row carries; any other
# alpha prints left_out, with the reason in a note.
proc vemora::commands::report_driver_delays {tree keys_var} {
    variable liberty
    upvar 1 $keys_var keys
    foreach key {-input -waveform -driver_resistance} {
        if {[info exists keys($key)]} {
            vemora::error 1028 "report_delays $key does not apply with -driver, whose gate model drives the net."
        }
    }
    foreach key {-metric -edge -transition -alphas} {
        if {![info exists keys($key)]} {
            vemora::error 1029 "report_delays -driver needs $key (usage: [vemora::cmd_usage report_delays])."
        }
    }
    set metric $keys(-metric)
    vemora::check_one_of report_delays -metric $metric {elmore pade two_pole pade_two_pole}
    set edge $keys(-edge)
    vemora::check_one_of report_delays -edge $edge {rise fall}
    set value [transition_value $keys(-transition)]
    set alphas [alpha_list $keys(-alphas)]
    set format [lindex [report_options report_delays keys] 0]
    set nodes [node_list report_delays $tree keys]
    set cell $keys(-driver)
    set corner [expr {[info exists keys(-corner)] ? $keys(-corner) : "tt"}]
    vemora::check_one_of report_delays -driver $cell [vemora::cutter::drivers]
    vemora::characterize::corner $corner
    vemora::gate::check_driver $cell $corner

    # the input slew as the driver's own tables index it
    set result [vemora::characterize::run $cell $corner -progress 1]
    set header [dict get $result header]
    set in_edge [vemora::driven::input_edge $edge]
    if {$liberty eq ""} {
        set slew [expr {double($value)}]
    } else {
        set slew [vemora::liberty::convert_slew $liberty $header \
            [expr {$value * [vemora::liberty::unit $liberty time_unit]}] $in_edge]
    }
    set table [vemora::gate::table $result $edge]
    set delays [vemora::gate::net_delays $table $slew $tree [dict get $tree name] $metric $alphas $nodes]

    set notes {}
    foreach alpha $alphas {
        set shown($alpha) [expr {$alpha == 0.5 || $alpha == 0.9}]
        if {$shown($alpha)} {
            continue
        }
        lassign [vemora::gate::verdict $cell $corner a10] word reason
        if {$alpha == 0.1 && $word eq "pass"} {
            set shown($alpha) 1
        } elseif {$alpha == 0.1 && $word eq "miss"} {
            lappend notes "left out at alpha 0.1: the 10 % crossing is not an output of the gate model, and it misses its bound on the driven nets, $reason"
        } else {
            lappend notes "left out at alpha $alpha: the gate model of $cell at $corner is held at alpha 0.5 and 0.9 and on the 10 % to 90 % transition only"
        }
    }
    set rows [lmap row [dict get $delays rows] {
        lassign $row node alpha delay
        list $node $alpha $metric {} {} [expr {$shown($alpha) ? $delay : "left_out"}] \
            [dict get $delays transitions $node]
    }]

    set thevenin [dict get $delays thevenin]
    set notes [linsert $notes 0 [format "driver: %s at %s, output %s, input transition %s: Ceff %s of %s, t0 %s, tt %s, Rd %s; delays from the input's threshold crossing, transitions from 10 %% to 90 %%" \
        $cell $corner $edge [vemora::units::eng $slew]s [vemora::units::eng [dict get $delays ceff]]F \
        [vemora::units::eng [dict get $delays pi total]]F [vemora::units::eng [dict get $thevenin t0]]s \
        [vemora::units::eng [dict get $thevenin tt]]s [vemora::units::eng [dict get $thevenin rd]]ohm]]
    puts [delay_lines $rows $format $nodes $notes]
    return
}

# The full ramp time of -transition, in seconds, and a line for the table.
# With a Liberty header read, -transition is a Liberty transition in its
# time_unit, measured between the slew thresholds of -edge and derated by
# slew_derate_from_library, so the full ramp goes through those thresholds.
# With none read it is the full ramp in seconds.
proc vemora::commands::ramp_transition {keys_var} {
    variable liberty
    upvar 1 $keys_var keys
    if {![info exists keys(-transition)]} {
        vemora::error 1018 "report_delays -input ramp needs -transition T."
    }
    set value [transition_value $keys(-transition)]
    if {$liberty eq ""} {
        if {[info exists keys(-edge)]} {
            vemora::error 1020 "report_delays -edge needs the slew thresholds of a Liberty header (read_liberty_header)."
        }
        vemora::response::check_transition $value
        return [list $value "ramp: full transition [vemora::units::eng $value]s, no Liberty header read"]
    }
    if {![info exists keys(-edge)]} {
        vemora::error 1021 "report_delays -input ramp needs -edge rise|fall to take the slew thresholds of [dict get $liberty library]."
    }
    set edge $keys(-edge)
    vemora::check_one_of report_delays -edge $edge {rise fall}
    set slew [expr {$value * [vemora::liberty::unit $liberty time_unit]}]
    set full [vemora::liberty::full_transition $liberty $slew $edge]
    vemora::response::check_transition $full
    lassign [vemora::liberty::thresholds $liberty $edge] input output lower upper
    if {[dict get $liberty slew_derate_source] eq "read"} {
        set derate "slew_derate_from_library [format %g [dict get $liberty slew_derate_from_library]]"
    } else {
        set derate "no slew_derate_from_library, so 1.0"
    }
    lassign [time_unit] scale unit
    set note [format "ramp: %s transition %g %s %s (%s to %s %%, %s) is a full ramp of %.6g %s" \
        [dict get $liberty library] $value $unit $edge [pct $lower] [pct $upper] $derate [expr {$full / $scale}] $unit]
    list $full $note
}

# Scale and name of table times: the time_unit of the Liberty read last, or
# seconds in engineering notation
proc vemora::commands::time_unit {} {
    variable liberty
    if {$liberty eq ""} {
        return {{} s}
    }
    set text [dict get $liberty time_unit_text]
    regsub {^1(?=[a-z])} $text {} text
    list [vemora::liberty::unit $liberty time_unit] $text
}

# -format (table unless given) and -driver_resistance (0 unless given), in
# ohms and held to the limit of TREE when one is given
proc vemora::commands::report_options {cmd keys_var {tree {}}} {
    upvar 1 $keys_var keys
    set format table
    if {[info exists keys(-format)]} {
        set format $keys(-format)
        vemora::check_one_of $cmd -format $format {table csv}
    }
    set driver_resistance 0.0
    if {[info exists keys(-driver_resistance)]} {
        set driver_resistance [vemora::check_nonnegative_float $cmd -driver_resistance $keys(-driver_resistance)]
        variable liberty
        set scale 1.0
        if {$liberty ne ""} {
            set scale [vemora::liberty::unit $liberty resistance_unit]
        }
        if {$tree ne ""} {
            check_driver_resistance $cmd $tree $keys(-driver_resistance) $scale
        }
        set driver_resistance [expr {$driver_resistance * $scale}]
    }
    list $format $driver_resistance
}

# TEXT is -driver_resistance in units of SCALE ohm. The limit is rounded
# down to three digits and compared in the same unit, so the figure the
# message prints is itself taken.
proc vemora::commands::check_driver_resistance {cmd tree text scale} {
    variable liberty
    set bound [vemora::moments::driver_resistance_limit $tree]
    if {[dict get $bound limit] == Inf} {
        return
    }
    set limit [format %.3g [expr {[dict get $bound limit] / $scale * 0.999}]]
    if {[vemora::units::decimal $text] <= $limit} {
        return
    }
    set unit ohm
    if {$liberty ne ""} {
        set unit [dict get $liberty resistance_unit_text]
        if {![regsub {^1(?=[a-z])} $unit {} unit]} {
            set unit "x $unit"
        }
    }
    vemora::error 1032 [format "%s -driver_resistance %s is past %s %s, the largest that net %s takes: its %sF total capacitance times the resistance, plus its largest Elmore delay of %ss, must stay within %g s for the moments to stay finite." \
        $cmd $text $limit $unit [dict get $tree name] \
        [vemora::units::eng [dict get $bound total]] [vemora::units::eng [dict get $bound elmore]] \
        $vemora::moments::time_limit]
}

# The nodes of -nodes, each checked, or every node of the tree
proc vemora::commands::node_list {cmd tree keys_var} {
    upvar 1 $keys_var keys
    if {![info exists keys(-nodes)]} {
        return [dict get $tree order]
    }
    if {![string is list $keys(-nodes)]} {
        vemora::error 1030 "$cmd -nodes '$keys(-nodes)' is not a Tcl list (check its braces and quotes)."
    }
    set nodes {}
    foreach node $keys(-nodes) {
        if {![dict exists $tree parent $node]} {
            vemora::error 1012 "$cmd: net [dict get $tree name] has no node $node."
        }
        lappend nodes $node
    }
    return $nodes
}

# Table column for node names: 24 characters, or the longest name
proc vemora::commands::node_width {nodes} {
    set width 24
    foreach node $nodes {
        set width [expr {max($width, [string length $node])}]
    }
    return $width
}

proc vemora::commands::number {value pattern} {
    if {[string is double -strict $value]} {
        return [format $pattern [expr {$value + 0.0}]]
    }
    return $value
}

# A time in the Liberty time_unit, or in engineering notation where no
# scale is given; a blank or a flag word as it is
proc vemora::commands::table_cell {value {scale {}}} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$scale ne ""} {
        return [format %.6g [expr {$value / $scale}]]
    }
    vemora::units::eng $value
}

proc vemora::commands::net_tree {cmd keys_var} {
    variable nets
    upvar 1 $keys_var keys
    if {![info exists keys(-net)]} {
        vemora::error 1011 "$cmd needs -net NET."
    }
    if {![info exists nets($keys(-net))]} {
        set plain [vemora::spef::unescape $keys(-net)]
        if {$plain ne $keys(-net) && [info exists nets($plain)]} {
            vemora::error 1013 "$cmd: net $keys(-net) has not been read, but $plain has: nets are stored with their SPEF escapes removed (give it in braces, -net {$plain})."
        }
        vemora::error 1013 "$cmd: net $keys(-net) has not been read."
    }
    return $nets($keys(-net))
}

proc vemora::commands::count {number noun} {
    expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}
}

proc vemora::commands::csv_field {text} {
    if {[regexp {[,"\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

vemora::define_cmd_args characterize_cell {-cell CELL -corner CORNER}

# A driver is cut into build/CORNER/CELL.sp, a kit cell copied there whole,
# and every arc characterised with the thresholds of the driver macro's
# Liberty header. One summary line a cell goes to standard error, and a
# table that misses the refinement rule is listed there.
proc vemora::commands::characterize_cell {args} {
    vemora::parse_key_args characterize_cell args keys {-cell -corner}
    vemora::check_argc_eq0 characterize_cell $args
    foreach key {-cell -corner} {
        if {![info exists keys($key)]} {
            vemora::error 1022 "characterize_cell needs $key (usage: [vemora::cmd_usage characterize_cell])."
        }
    }
    set cell $keys(-cell)
    vemora::check_one_of characterize_cell -cell $cell [vemora::cutter::cells]
    set result [vemora::characterize::run $cell $keys(-corner) -progress 1]

    set grids [lmap arc [dict get $result arcs] {
        format "%s %d slews x %d loads after %s" [dict get $arc pin] \
            [llength [dict get $arc transitions]] [llength [dict get $arc loads]] \
            [count [dict get $arc rounds] {refinement round}]
    }]
    set pins [lmap {pin capacitance} [dict get $result capacitance] {
        format "pin %s %sF rise %sF fall" $pin \
            [vemora::units::eng [dict get $capacitance rise]] [vemora::units::eng [dict get $capacitance fall]]
    }]
    lassign [vemora::characterize::leakage_range [dict get $result leakage_states]] least largest
    puts stderr [format "vemora: %s at %s: %s, %s, leakage %sW (%s) to %sW (%s)" \
        $cell $keys(-corner) [join $grids {, }] [join $pins {, }] \
        [vemora::units::eng [lindex $least 1]] [lindex $least 0] \
        [vemora::units::eng [lindex $largest 1]] [lindex $largest 0]]
    foreach line [miss_lines $result] {
        puts stderr "vemora: $line"
    }
    return $cell
}

# A line for every refinement miss of every arc of a characterised RESULT
proc vemora::commands::miss_lines {result} {
    set lines {}
    foreach arc [dict get $result arcs] {
        foreach miss [dict get $arc misses] {
            lappend lines "[vemora::characterize::arc_name [dict get $result cell] $arc]: [miss_text $miss]"
        }
    }
    return $lines
}

proc vemora::commands::miss_text {miss} {
    lassign $miss table transition load ps percent
    format "%s between grid points at slew %sS, load %sF misses by %.3g ps (%.3g %%)" \
        $table [vemora::units::eng $transition] [vemora::units::eng $load] $ps $percent
}

vemora::define_cmd_args write_liberty {-corner CORNER FILE}

# Every cell characterised at the corner goes into FILE, except a cell with
# a table that misses the refinement rule, which is left out and named.
# Returns the cells written.
proc vemora::commands::write_liberty {args} {
    vemora::parse_key_args write_liberty args keys {-corner}
    vemora::check_argc_eq1 write_liberty $args
    set path [lindex $args 0]
    if {![info exists keys(-corner)]} {
        vemora::error 1022 "write_liberty needs -corner (usage: [vemora::cmd_usage write_liberty])."
    }
    set corner $keys(-corner)
    set spec [vemora::characterize::corner $corner]
    set results {}
    foreach cell [vemora::cutter::cells] {
        if {[info exists vemora::characterize::results($corner,$cell)]} {
            lappend results $corner,$cell
        }
    }
    if {[llength $results] == 0} {
        vemora::error 1023 "write_liberty: no cell has been characterised at $corner (characterize_cell)."
    }

    set header {}
    set cells {}
    set written {}
    foreach name $results {
        set result [set vemora::characterize::results($name)]
        set cell [dict get $result cell]
        set missed [miss_lines $result]
        if {[llength $missed]} {
            puts stderr "vemora: write_liberty: $cell is left out: [lindex $missed 0]"
            continue
        }
        set own [dict get $result header]
        if {$header eq ""} {
            set header $own
        } else {
            foreach attribute [header_attributes] {
                if {[dict get $own $attribute] ne [dict get $header $attribute]} {
                    vemora::error 1024 "write_liberty: $cell comes with $attribute [dict get $own $attribute] from [dict get $own path], the library has [dict get $header $attribute] from [dict get $header path]."
                }
            }
        }
        lappend cells [vemora::characterize::liberty_cell $result]
        lappend written $cell
    }
    if {[llength $cells] == 0} {
        vemora::error 1025 "write_liberty: every cell characterised at $corner is left out, so no library is written."
    }
    set folder [file dirname $path]
    set made [expr {![file exists $folder]}]
    vemora::liberty::write_library_file [dict create \
        name vemora \
        comment "Generated by Vemora write_liberty (make library) from its own ngspice runs at $corner, in the units and thresholds of [dict get $header library]." \
        header $header \
        corner [dict create name $corner process [dict get $spec process] \
            voltage [dict get $spec voltage] temperature [dict get $spec temperature]] \
        cells $cells] $path
    if {$made} {
        puts stderr "vemora: note: write_liberty: created the folder $folder"
    }
    puts stderr "vemora: $path: [count [llength $written] cell] written ([join $written {, }])"
    return $written
}

proc vemora::commands::header_attributes {} {
    list time_unit_text capacitive_load_unit_text voltage_unit_text {*}$vemora::liberty::thresholds slew_derate_from_library
}
