#!/usr/bin/env tclsh
# Writes the RC test cases of tests/cases (tclsh scripts/make_cases.tcl ?-out DIR? ?-seed N?)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require vemora

namespace eval vemora::cases {
    variable default_seed 1

    variable net_name dout0
    variable driver_pin {sram0:dout0[0]}

    # SPEF unit sets, rotated over the cases
    variable unit_sets {
        {T_UNIT PS C_UNIT FF R_UNIT OHM}
        {T_UNIT NS C_UNIT FF R_UNIT OHM}
        {T_UNIT PS C_UNIT PF R_UNIT OHM}
        {T_UNIT NS C_UNIT PF R_UNIT OHM}
        {T_UNIT PS C_UNIT FF R_UNIT KOHM}
        {T_UNIT NS C_UNIT FF R_UNIT KOHM}
        {T_UNIT PS C_UNIT PF R_UNIT KOHM}
        {T_UNIT NS C_UNIT PF R_UNIT KOHM}
    }
    variable unit_scales {PS 1e-12 NS 1e-9 FF 1e-15 PF 1e-12 OHM 1.0 KOHM 1e3}
}

# Net building

proc vemora::cases::new_net {name} {
    variable driver_pin
    return [dict create name $name driver $driver_pin nodes [list $driver_pin] \
        layer {} caps {} resistors {} sinks {} next_node 1 next_pin 1]
}

proc vemora::cases::add_cap {net_var node farads} {
    upvar 1 $net_var net
    if {![dict exists $net caps $node]} {
        dict set net caps $node 0.0
    }
    dict set net caps $node [expr {[dict get $net caps $node] + $farads}]
}

proc vemora::cases::add_node {net_var name layer} {
    upvar 1 $net_var net
    dict lappend net nodes $name
    dict set net layer $name $layer
    return $name
}

# Lays a wire of equal pi segments from node from and returns its far end.
# A layer change at the start adds the via stack to the first segment. With
# end_on_pin, the last segment ends on a new receiver pin.
proc vemora::cases::add_wire {net_var tech from layer length segments {end_on_pin 0}} {
    variable net_name
    upvar 1 $net_var state
    if {![dict exists $state layer $from]} {
        dict set state layer $from $layer
    }
    set via [vemora::kit::via_ohms $tech [dict get $state layer $from] $layer]
    lassign [vemora::kit::wire_rc $tech $layer [expr {double($length) / $segments}]] ohms farads

    set node $from
    for {set segment 1} {$segment <= $segments} {incr segment} {
        if {$segment == $segments && $end_on_pin} {
            set next [add_pin state]
        } else {
            set next [add_node state $net_name:[dict get $state next_node] $layer]
            dict incr state next_node
        }
        dict lappend state resistors [list $node $next [expr {$ohms + $via}]]
        add_cap state $node [expr {$farads / 2.0}]
        add_cap state $next [expr {$farads / 2.0}]
        set via 0.0
        set node $next
    }
    return $node
}

proc vemora::cases::add_pin {net_var} {
    upvar 1 $net_var net
    set pin u[dict get $net next_pin]:A
    dict incr net next_pin
    add_node net $pin li1
    dict lappend net sinks $pin
    return $pin
}

# A sink of count receiver pins, each on its own via stack down from node
proc vemora::cases::add_sink {net_var tech node count} {
    upvar 1 $net_var net
    set ohms [vemora::kit::via_ohms $tech [dict get $net layer $node] li1]
    for {set index 0} {$index < $count} {incr index} {
        set pin [add_pin net]
        dict lappend net resistors [list $node $pin $ohms]
    }
}

# Random choices, all from rand() after srand(seed)

proc vemora::cases::random_length {low high} {
    return [expr {$low + round(($high - $low) * rand())}]
}

proc vemora::cases::random_choice {choices} {
    return [lindex $choices [expr {int([llength $choices] * rand())}]]
}

# Families

# A long low-resistance met3 trunk with a short high-resistance met1 stub
# off the driver. One end gets a heavy cluster, the other a single pin, and
# a single pin taps the trunk part of the way along.
proc vemora::cases::stiff_net {name tech} {
    set net [new_net $name]
    set root [dict get $net driver]
    set trunk_length [random_length 800 1500]
    set stub_length [random_length 20 60]
    set heavy [random_choice {8 16}]
    set heavy_end [random_choice {trunk stub}]
    set tap [random_choice {2 3 4 5}]

    set trunk_end [add_wire net $tech $root met3 $trunk_length 7]
    set stub_end [add_wire net $tech $root met1 $stub_length 2]
    add_sink net $tech $trunk_end [expr {$heavy_end eq "trunk" ? $heavy : 1}]
    add_sink net $tech $stub_end [expr {$heavy_end eq "stub" ? $heavy : 1}]
    add_sink net $tech $vemora::cases::net_name:$tap 1
    return $net
}

# A met3 trunk that splits into equal met2 branches with equal sinks
proc vemora::cases::balanced_net {name tech fanouts} {
    set net [new_net $name]
    set trunk_length [random_length 100 1000]
    set pins [random_choice {1 4 8}]
    set ends [list [add_wire net $tech [dict get $net driver] met3 $trunk_length 2]]
    set layer met2
    foreach fanout $fanouts {
        set branch_length [random_length 100 1000]
        set next {}
        foreach node $ends {
            for {set branch 0} {$branch < $fanout} {incr branch} {
                lappend next [add_wire net $tech $node $layer $branch_length 3]
            }
        }
        set ends $next
        set layer [expr {$layer eq "met2" ? "met3" : "met2"}]
    }
    foreach node $ends {
        add_sink net $tech $node $pins
    }
    return $net
}

# A trunk that splits into one long and one short branch, each on a layer
# of its own. The heavy cluster sits near (short branch end) or far.
proc vemora::cases::unbalanced_net {name tech heavy_at} {
    set layers {met1 met2 met3 met4}
    set net [new_net $name]
    set trunk_layer [random_choice $layers]
    set trunk_length [random_length 50 500]
    set long_layer [random_choice $layers]
    set long_length [random_length 1000 2000]
    set short_layer [random_choice $layers]
    set short_length [random_length 50 200]
    set heavy [random_choice {8 16}]
    if {$heavy_at eq "random"} {
        set heavy_at [random_choice {near far}]
    }

    set split [add_wire net $tech [dict get $net driver] $trunk_layer $trunk_length 2]
    set far [add_wire net $tech $split $long_layer $long_length 4]
    set near [add_wire net $tech $split $short_layer $short_length 2]
    add_sink net $tech $near [expr {$heavy_at eq "near" ? $heavy : 1}]
    add_sink net $tech $far [expr {$heavy_at eq "far" ? $heavy : 1}]
    return $net
}

proc vemora::cases::line_net {name tech layer length} {
    set net [new_net $name]
    add_wire net $tech [dict get $net driver] $layer $length 20 1
    return $net
}

# The wire lumped into one resistor and one capacitor at the sink pin
proc vemora::cases::single_net {name tech} {
    set net [new_net $name]
    lassign [vemora::kit::wire_rc $tech met1 [random_length 200 1000]] ohms farads
    set pin [add_pin net]
    dict lappend net resistors [list [dict get $net driver] $pin $ohms]
    add_cap net $pin $farads
    return $net
}

# Every case as a dict, in a fixed order: name, units, name_map and the net
proc vemora::cases::build {tech seed} {
    variable unit_sets
    if {![string is integer -strict $seed]} {
        vemora::error 1713 "seed '$seed' is not an integer."
    }
    expr {srand($seed)}

    set nets {}
    for {set index 1} {$index <= 4} {incr index} {
        lappend nets [stiff_net stiff_$index $tech]
    }
    foreach index {1 2 3} fanouts {2 4 {2 2}} {
        lappend nets [balanced_net balanced_$index $tech $fanouts]
    }
    foreach index {1 2 3} heavy_at {near far random} {
        lappend nets [unbalanced_net unbalanced_$index $tech $heavy_at]
    }
    lappend nets [line_net line_met1 $tech met1 200]
    lappend nets [line_net line_met3 $tech met3 2000]
    lappend nets [single_net single $tech]

    # Unit sets rotate so every combination occurs. The name map goes on
    # about half of the cases, out of step with the units.
    set cases {}
    set index 0
    foreach net $nets {
        lappend cases [dict create name [dict get $net name] \
            units [lindex $unit_sets [expr {$index % [llength $unit_sets]}]] \
            name_map [expr {($index + $index / 2) % 2 == 0}] net $net]
        incr index
    }
    return $cases
}

# Writers

proc vemora::cases::number {value} {
    return [format %.9g $value]
}

proc vemora::cases::spef_text {case load} {
    variable unit_scales
    variable net_name
    set receiver $vemora::kit::receiver
    set units [dict get $case units]
    set time_unit [dict get $units T_UNIT]
    set cap_unit [dict get $units C_UNIT]
    set res_unit [dict get $units R_UNIT]
    set cap_scale [dict get $unit_scales $cap_unit]
    set res_scale [dict get $unit_scales $res_unit]
    set data [dict get $case net]
    set name_map [dict get $case name_map]

    set lines [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"[dict get $case name]\"" \
        {*DATE "not recorded"} \
        {*VENDOR "Vemora"} \
        {*PROGRAM "make_cases.tcl"} \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        "*T_UNIT 1 $time_unit" \
        "*C_UNIT 1 $cap_unit" \
        "*R_UNIT 1 $res_unit" \
        {*L_UNIT 1 HENRY} \
        ""]

    # net first, then instances in order of appearance
    set map [dict create $net_name *1]
    foreach node [dict get $data nodes] {
        set prefix [lindex [split $node :] 0]
        if {![dict exists $map $prefix]} {
            dict set map $prefix *[expr {[dict size $map] + 1}]
        }
    }
    set refer [dict create]
    foreach node [dict get $data nodes] {
        set colon [string first : $node]
        set prefix [string range $node 0 $colon-1]
        set rest [string range $node $colon end]
        dict set refer $node [expr {$name_map ? "[dict get $map $prefix]$rest" : $node}]
    }
    if {$name_map} {
        lappend lines *NAME_MAP
        dict for {word index} $map {
            lappend lines "$index $word"
        }
        lappend lines ""
    }

    set total 0.0
    dict for {node farads} [dict get $data caps] {
        set total [expr {$total + $farads}]
    }
    set net_ref [expr {$name_map ? "*1" : $net_name}]
    lappend lines "*D_NET $net_ref [number [expr {$total / $cap_scale}]]" "" *CONN
    lappend lines "*I [dict get $refer [dict get $data driver]] O"
    foreach pin [dict get $data sinks] {
        lappend lines "*I [dict get $refer $pin] I *L [number [expr {$load / $cap_scale}]] *D $receiver"
    }

    lappend lines "" *CAP
    set index 0
    dict for {node farads} [dict get $data caps] {
        lappend lines "[incr index] [dict get $refer $node] [number [expr {$farads / $cap_scale}]]"
    }
    lappend lines "" *RES
    set index 0
    foreach resistor [dict get $data resistors] {
        lassign $resistor first second ohms
        lappend lines "[incr index] [dict get $refer $first] [dict get $refer $second] [number [expr {$ohms / $res_scale}]]"
    }
    lappend lines *END
    return [join $lines \n]\n
}

proc vemora::cases::rc_text {case} {
    variable net_name
    set data [dict get $case net]
    set lines [list "* [dict get $case name]: wire R and C of net $net_name" \
        "*|DRIVER [vemora::rcnet::node_name [dict get $data driver]]"]
    set index 0
    foreach resistor [dict get $data resistors] {
        lassign $resistor first second ohms
        lappend lines "R[incr index] [vemora::rcnet::node_name $first] [vemora::rcnet::node_name $second] [number $ohms]"
    }
    set index 0
    dict for {node farads} [dict get $data caps] {
        lappend lines "C[incr index] [vemora::rcnet::node_name $node] 0 [number $farads]"
    }
    return [join $lines \n]\n
}

proc vemora::cases::load_text {case load title} {
    set lines [list "* [dict get $case name]: receiver pin loads, $title"]
    foreach pin [dict get $case net sinks] {
        set node [vemora::rcnet::node_name $pin]
        lappend lines "Cpin_$node $node 0 [number $load]"
    }
    return [join $lines \n]\n
}

proc vemora::cases::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Writes NAME.spef, NAME.rc.sp and NAME.load.sp of every case into directory
proc vemora::cases::write {directory cases load title} {
    file mkdir $directory
    foreach case $cases {
        set base [file join $directory [dict get $case name]]
        write_file $base.spef [spef_text $case $load]
        write_file $base.rc.sp [rc_text $case]
        write_file $base.load.sp [load_text $case $load $title]
    }
}

# One row per case: name, units, nodes, sinks, total R, wire C, pin C and
# the range of nonzero Elmore delays
proc vemora::cases::summary {directory cases load} {
    set rows {}
    foreach case $cases {
        set base [file join $directory [dict get $case name]]
        set rc [vemora::rcnet::read_rc $base.rc.sp $base.load.sp]
        set delays {}
        dict for {node delay} [vemora::rcnet::elmore $rc] {
            if {$delay > 0} {
                lappend delays $delay
            }
        }
        set delays [lsort -real $delays]
        set ohms 0.0
        foreach resistor [dict get $case net resistors] {
            set ohms [expr {$ohms + [lindex $resistor 2]}]
        }
        set farads 0.0
        dict for {node value} [dict get $case net caps] {
            set farads [expr {$farads + $value}]
        }
        set sinks [llength [dict get $case net sinks]]
        lappend rows [list [dict get $case name] [dict values [dict get $case units]] \
            [llength [dict get $case net nodes]] $sinks $ohms $farads [expr {$sinks * $load}] \
            [lindex $delays 0] [lindex $delays end]]
    }
    return $rows
}

proc vemora::cases::main {arguments} {
    variable default_seed
    set receiver $vemora::kit::receiver
    vemora::define_cmd_args make_cases {?-out DIR? ?-seed N?}
    vemora::parse_key_args make_cases arguments keys {-out -seed}
    vemora::check_argc_eq0 make_cases $arguments
    set directory [file join $::vemora::root tests cases]
    if {[info exists keys(-out)]} {
        set directory $keys(-out)
    }
    set seed $default_seed
    if {[info exists keys(-seed)]} {
        set seed $keys(-seed)
    }

    set tech [vemora::kit::read_lef [vemora::kit::tech_lef]]
    set cases [build $tech $seed]
    set load [vemora::charge::measure_gate_cap [vemora::kit::receiver_lines] "$receiver A"]
    set title [format "%s A %s fF each, mean of rise %s fF and fall %s fF" $receiver \
        [number [expr {[dict get $load mean] * 1e15}]] \
        [number [expr {[dict get $load rise] * 1e15}]] \
        [number [expr {[dict get $load fall] * 1e15}]]]
    write $directory $cases [dict get $load mean] $title

    puts "$receiver A input capacitance ($vemora::charge::default_corner, 25 C, $vemora::charge::default_supply V):\
        rise [vemora::units::eng [dict get $load rise]]F,\
        fall [vemora::units::eng [dict get $load fall]]F,\
        mean [vemora::units::eng [dict get $load mean]]F"
    set format "%-13s %-12s %5s %5s %10s %10s %10s %10s %10s"
    puts [format $format case units nodes sinks "R total" "C wire" "C pins" "T_D min" "T_D max"]
    foreach row [summary $directory $cases [dict get $load mean]] {
        lassign $row name units nodes sinks ohms wire pins smallest largest
        puts [format $format $name [join $units] $nodes $sinks \
            [vemora::units::eng $ohms]ohm [vemora::units::eng $wire]F [vemora::units::eng $pins]F \
            [vemora::units::eng $smallest]s [vemora::units::eng $largest]s]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vemora::cases::main $::argv} message]} {
        puts stderr "make_cases: $message"
        exit 1
    }
}
