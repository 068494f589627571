# Reader of one cell's pins and tables
namespace eval vemora::liberty {
    variable timing_tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    variable axis_quantities {
        input_net_transition time
        related_pin_transition time
        constrained_pin_transition time
        input_transition_time time
        total_output_net_capacitance capacitance
        related_out_total_output_net_capacitance capacitance
    }
    variable pin_quantities {
        capacitance capacitance rise_capacitance capacitance fall_capacitance capacitance
        max_capacitance capacitance min_capacitance capacitance
        max_transition time min_transition time
        direction text function text three_state text clock text
    }
}

proc vemora::liberty::read_tables {path cell} {
    set header [read_header $path]
    set state [dict create path $path handler tree_statement library {} groups {} \
        done 0 closed 0 target $cell open {} nodes {} attributes {}]
    set channel [open $path r]
    try {
        scan_lines $channel state
    } finally {
        close $channel
    }

    # children and attributes by node
    set nodes [dict get $state nodes]
    set children [dict create]
    set attributes [dict create]
    set id 0
    foreach node $nodes {
        dict lappend children [lindex $node 0] $id
        incr id
    }
    foreach attribute [dict get $state attributes] {
        dict lappend attributes [lindex $attribute 0] [lrange $attribute 1 end]
    }
    set tree [dict create path $path nodes $nodes children $children attributes $attributes]

    set scales [dict create \
        time [unit $header time_unit] \
        capacitance [unit $header capacitive_load_unit] \
        voltage [unit $header voltage_unit]]
    dict set scales energy [expr {[dict get $scales capacitance] * [dict get $scales voltage] ** 2}]

    set templates [dict create]
    set found {}
    foreach child [node_children $tree 0] {
        lassign [lrange [lindex $nodes $child] 1 2] type names
        if {$type in {lu_table_template power_lut_template}} {
            dict set templates [lindex $names 0] [node_attributes $tree $child]
        } elseif {$type eq "cell" && [lindex $names 0] eq $cell} {
            set found $child
        }
    }
    if {$found eq ""} {
        vemora::error 2124 "$path:[lindex $nodes 0 3]: library [dict get $state library] has no cell $cell."
    }
    dict set tree templates $templates
    dict set tree scales $scales
    dict set tree header $header
    cell_tables $tree $found
}

# Group structure for read_tables. Nodes are {parent type names line} and
# attributes {node name value line}. Cells other than the one asked for are
# parsed but not kept.
proc vemora::liberty::tree_statement {state_var kind text line} {
    upvar 1 $state_var state
    variable name_re
    set text [string trim $text]
    if {[dict get $state closed]} {
        if {$kind eq "attribute" && $text eq ""} {
            return
        }
        set shown [expr {$kind eq "close" ? "\}" : $text}]
        fail $state $line 2104 "'$shown' comes after the library group closed at line [dict get $state closed]"
    }
    set depth [llength [dict get $state groups]]
    if {$depth == 0} {
        if {[open_library state $kind $text $line]} {
            dict lappend state nodes [list -1 library [list [dict get $state library]] $line]
            dict lappend state open 0
        }
        return
    }

    switch -- $kind {
        open {
            if {![regexp "^($name_re)\\s*\\((.*)\\)\$" $text -> name inside]} {
                fail $state $line 2103 "cannot parse '$text \{'"
            }
            set names [arguments $state $line $inside "$text \{"]
            set parent [lindex [dict get $state open] end]
            if {$parent < 0 || ($depth == 1 && $name eq "cell" && [lindex $names 0] ne [dict get $state target])} {
                set id -1
            } else {
                set id [llength [dict get $state nodes]]
                dict lappend state nodes [list $parent $name $names $line]
            }
            dict lappend state groups [list $name $line]
            dict lappend state open $id
        }
        close {
            dict set state groups [lrange [dict get $state groups] 0 end-1]
            dict set state open [lrange [dict get $state open] 0 end-1]
            if {$depth == 1} {
                dict set state closed $line
            }
        }
        attribute {
            if {$text eq ""} {
                return
            }
            if {[regexp "^($name_re)\\s*:\\s*(.*)\$" $text -> name value]} {
                set value [simple_value $state $line $value $text]
            } elseif {[regexp "^($name_re)\\s*\\((.*)\\)\$" $text -> name inside]} {
                set value [arguments $state $line $inside $text]
            } else {
                fail $state $line 2103 "cannot parse '$text'"
            }
            set node [lindex [dict get $state open] end]
            if {$node >= 0} {
                dict lappend state attributes [list $node $name $value $line]
            }
        }
    }
}

proc vemora::liberty::node_children {tree node} {
    if {[dict exists $tree children $node]} {
        return [dict get $tree children $node]
    }
    return {}
}

# name -> {value line}, the first of any repeat
proc vemora::liberty::node_attributes {tree node} {
    set result [dict create]
    if {[dict exists $tree attributes $node]} {
        foreach attribute [dict get $tree attributes $node] {
            lassign $attribute name value line
            if {![dict exists $result $name]} {
                dict set result $name [list $value $line]
            }
        }
    }
    return $result
}

proc vemora::liberty::cell_tables {tree cell} {
    set nodes [dict get $tree nodes]
    set scales [dict get $tree scales]
    set names [lindex $nodes $cell 2]
    set result [dict create name [lindex $names 0] pins {} arcs {} power {} leakage {}]
    set own [node_attributes $tree $cell]
    if {[dict exists $own area]} {
        dict set result area [read_number $tree {*}[dict get $own area] 1]
    }
    if {[dict exists $own cell_leakage_power]} {
        dict set result cell_leakage_power [read_number $tree {*}[dict get $own cell_leakage_power] \
            [unit [dict get $tree header] leakage_power_unit]]
    }

    foreach child [node_children $tree $cell] {
        lassign [lrange [lindex $nodes $child] 1 2] type names
        switch -- $type {
            leakage_power {
                set group [node_attributes $tree $child]
                set when [expr {[dict exists $group when] ? [lindex [dict get $group when] 0] : ""}]
                if {[dict exists $group value]} {
                    dict lappend result leakage [list $when [read_number $tree {*}[dict get $group value] \
                        [unit [dict get $tree header] leakage_power_unit]]]
                }
            }
            pin {
                foreach name $names {
                    pin_tables $tree $child $name {} result
                }
            }
            bus {
                set bus [lindex $names 0]
                set inherited [pin_tables $tree $child $bus [dict create bus $bus] result]
                foreach member [node_children $tree $child] {
                    lassign [lrange [lindex $nodes $member] 1 2] member_type member_names
                    if {$member_type ne "pin"} {
                        continue
                    }
                    foreach name $member_names {
                        # dout0[31:0] stands for the whole bus
                        if {[regexp {^(.*)\[\d+:\d+\]$} $name -> stem] && $stem eq $bus} {
                            set key $bus
                        } else {
                            set key $name
                        }
                        pin_tables $tree $member $key [dict merge $inherited [dict create member $name]] result
                    }
                }
            }
        }
    }
    return $result
}

# Adds the attributes and tables of one pin or bus group to the result and
# returns the pin's attributes
proc vemora::liberty::pin_tables {tree node name inherited result_var} {
    upvar 1 $result_var result
    variable pin_quantities
    variable timing_tables
    set scales [dict get $tree scales]
    set nodes [dict get $tree nodes]

    set pin $inherited
    if {[dict exists $result pins $name]} {
        set pin [dict merge [dict get $result pins $name] $pin]
    }
    dict for {attribute entry} [node_attributes $tree $node] {
        if {![dict exists $pin_quantities $attribute]} {
            continue
        }
        set quantity [dict get $pin_quantities $attribute]
        if {$quantity eq "text"} {
            dict set pin $attribute [lindex $entry 0]
        } else {
            dict set pin $attribute [read_number $tree {*}$entry [dict get $scales $quantity]]
        }
    }
    dict set result pins $name $pin

    foreach child [node_children $tree $node] {
        set type [lindex $nodes $child 1]
        set group [node_attributes $tree $child]
        if {$type eq "timing"} {
            set related [expr {[dict exists $group related_pin] ? [lindex [dict get $group related_pin] 0] : $name}]
            set extra [dict create timing_type combinational]
            foreach attribute {timing_type timing_sense} {
                if {[dict exists $group $attribute]} {
                    dict set extra $attribute [lindex [dict get $group $attribute] 0]
                }
            }
            set timing_type [dict get $extra timing_type]
            foreach table [node_children $tree $child] {
                set kind [lindex $nodes $table 1]
                if {$kind ni $timing_tables} {
                    continue
                }
                # constraint tables mean nothing without their timing type
                set key [expr {[string match *_constraint $kind] ? "$timing_type:$kind" : $kind}]
                foreach one $related {
                    if {![dict exists $result arcs $name $one $key]} {
                        dict set result arcs $name $one $key [dict merge [read_table $tree $table] $extra]
                    }
                }
            }
        } elseif {$type eq "internal_power"} {
            set related [expr {[dict exists $group related_pin] ? [lindex [dict get $group related_pin] 0] : $name}]
            foreach table [node_children $tree $child] {
                set kind [lindex $nodes $table 1]
                if {$kind ni {rise_power fall_power power}} {
                    continue
                }
                foreach one $related {
                    if {![dict exists $result power $name $one $kind]} {
                        dict set result power $name $one $kind [read_table $tree $table energy]
                    }
                }
            }
        }
    }
    return $pin
}

# {index_1 index_2 values} in SI units. A table of one axis has one value a
# row, and a scalar one row of one value, with the missing index empty.
proc vemora::liberty::read_table {tree node {quantity time}} {
    variable axis_quantities
    set path [dict get $tree path]
    lassign [lrange [lindex [dict get $tree nodes] $node] 1 3] kind names line
    set template [lindex $names 0]
    set axes [dict create]
    if {$template ne "scalar"} {
        if {![dict exists $tree templates $template]} {
            vemora::error 2125 "$path:$line: $kind uses template '$template', which the library does not define."
        }
        set axes [dict get $tree templates $template]
    }
    set axes [dict merge $axes [node_attributes $tree $node]]
    if {[dict exists $axes variable_3] || [dict exists $axes index_3]} {
        vemora::error 2125 "$path:$line: $kind has a third index, which read_tables does not take."
    }
    if {![dict exists $axes values]} {
        vemora::error 2125 "$path:$line: $kind has no values."
    }

    set table [dict create]
    foreach axis {1 2} {
        set index {}
        if {[dict exists $axes index_$axis]} {
            lassign [dict get $axes index_$axis] texts at
            if {![dict exists $axes variable_$axis]} {
                vemora::error 2125 "$path:$at: $kind has index_$axis but no variable_$axis."
            }
            set variable [lindex [dict get $axes variable_$axis] 0]
            if {![dict exists $axis_quantities $variable]} {
                vemora::error 2125 "$path:$at: $kind: variable_$axis '$variable' is not one read_tables knows."
            }
            set scale [dict get $tree scales [dict get $axis_quantities $variable]]
            set index [lmap text [split_numbers $tree [join $texts ,] $at] {si $text $scale}]
        }
        dict set table index_$axis $index
    }

    lassign [dict get $axes values] texts at
    set scale [dict get $tree scales $quantity]
    set rows [lmap text $texts {
        lmap value [split_numbers $tree $text $at] {si $value $scale}
    }]
    if {![llength [dict get $table index_2]] && [llength $rows] == 1} {
        set rows [lmap value [lindex $rows 0] {list $value}]
    }
    set count_1 [expr {max(1, [llength [dict get $table index_1]])}]
    set count_2 [expr {max(1, [llength [dict get $table index_2]])}]
    if {[llength $rows] != $count_1 || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != $count_2} {
        vemora::error 2125 "$path:$at: $kind values do not fit its $count_1 by $count_2 index."
    }
    dict set table values $rows
    return $table
}

proc vemora::liberty::split_numbers {tree text line} {
    variable number_re
    set values [regexp -all -inline {[^\s,]+} $text]
    foreach value $values {
        if {![regexp $number_re $value]} {
            vemora::error 2125 "[dict get $tree path]:$line: '$value' is not a number."
        }
    }
    return $values
}

proc vemora::liberty::read_number {tree value line scale} {
    lindex [lmap number [split_numbers $tree $value $line] {si $number $scale}] 0
}

# VALUE times SCALE. A power of ten goes into the exponent of the text, so
# 0.368 under 1ns reads as the double nearest 3.68e-10, the same as a file
# in seconds would give.
proc vemora::liberty::si {value scale} {
    set exponent [expr {round(log10($scale))}]
    if {abs($scale / 10.0 ** $exponent - 1.0) < 1e-12
            && [regexp {^([-+]?[0-9]*\.?[0-9]*)(?:[eE]([-+]?[0-9]+))?$} $value -> mantissa power]} {
        set power [expr {$power eq "" ? 0 : [scan $power %d]}]
        return [expr {double("${mantissa}e[expr {$power + $exponent}]")}]
    }
    expr {$value * double($scale)}
}
