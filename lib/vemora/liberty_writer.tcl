# Liberty library writer

namespace eval vemora::liberty {
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}
    variable power_tables {rise_power fall_power}
    variable plain_name_re {^[A-Za-z_][A-Za-z0-9_]*$}
    variable pg_types {primary_power primary_ground nwell pwell}
}

proc vemora::liberty::write_library_file {library path} {
    vemora::write_text $path [write_library $library] 2123 "Liberty file"
}

proc vemora::liberty::write_library {library} {
    variable thresholds
    foreach key {name comment header corner cells} {
        field $library $key library
    }
    set name [plain_name [dict get $library name] "library name"]
    set comment [dict get $library comment]
    if {[string first */ $comment] >= 0} {
        vemora::error 2122 "the library comment must not hold '*/'."
    }

    # units and trip points the file will carry
    set header [dict get $library header]
    set scales [dict create \
        time [header_value $header time_unit] \
        capacitance [header_value $header capacitive_load_unit] \
        voltage [header_value $header voltage_unit]]
    dict set scales energy [expr {[dict get $scales capacitance] * [dict get $scales voltage] ** 2}]
    foreach attribute $thresholds {
        header_value $header $attribute
    }

    # cells first, so the templates they use are known
    set templates [dict create delay {} power {}]
    set body {}
    foreach cell [dict get $library cells] {
        lappend body {*}[cell_lines $cell $header $scales templates]
    }

    set lines [list "/* $comment */" "library ($name) \{"]
    lappend lines "  delay_model : table_lookup ;"
    lappend lines "  time_unit : \"[dict get $header time_unit_text]\" ;"
    lappend lines "  voltage_unit : \"[dict get $header voltage_unit_text]\" ;"
    foreach attribute {current_unit resistance_unit} {
        if {[dict exists $header ${attribute}_text] && [dict get $header ${attribute}_text] ne ""} {
            lappend lines "  $attribute : \"[dict get $header ${attribute}_text]\" ;"
        }
    }
    lappend lines "  capacitive_load_unit ([dict get $header capacitive_load_unit_text]) ;"
    if {[dict exists $header leakage_power_unit_text] && [dict get $header leakage_power_unit_text] ne ""} {
        lappend lines "  leakage_power_unit : \"[dict get $header leakage_power_unit_text]\" ;"
    }
    foreach attribute $thresholds {
        lappend lines "  $attribute : [number [dict get $header $attribute] 1 "header $attribute"] ;"
    }
    if {[dict exists $header slew_derate_source] && [dict get $header slew_derate_source] eq "read"} {
        lappend lines "  slew_derate_from_library : [number [dict get $header slew_derate_from_library] 1 \
            {header slew_derate_from_library}] ;"
    }

    # corner
    set corner [dict get $library corner]
    foreach key {name process voltage temperature} {
        field $corner $key corner
    }
    set corner_name [plain_name [dict get $corner name] "corner name"]
    set process [number [dict get $corner process] 1 "corner process"]
    set voltage [number [dict get $corner voltage] [dict get $scales voltage] "corner voltage"]
    set temperature [number [dict get $corner temperature] 1 "corner temperature"]
    lappend lines "  nom_process : $process ;" "  nom_voltage : $voltage ;" \
        "  nom_temperature : $temperature ;"
    lappend lines "  operating_conditions ($corner_name) \{" "    process : $process ;" \
        "    voltage : $voltage ;" "    temperature : $temperature ;" "  \}"
    lappend lines "  default_operating_conditions : $corner_name ;"
    set mapped {}
    foreach cell [dict get $library cells] {
        foreach pg [pg_pins $cell] {
            lassign $pg pg_name pg_type
            if {![dict exists $mapped $pg_name]} {
                dict set mapped $pg_name [expr {$pg_type in {primary_power nwell} ? $voltage : 0}]
            }
        }
    }
    dict for {pg_name level} $mapped {
        lappend lines "  voltage_map ($pg_name, $level) ;"
    }

    # templates
    dict for {indexes template} [dict get $templates delay] {
        lassign $indexes index_1 index_2
        lappend lines "  lu_table_template ($template) \{" \
            "    variable_1 : input_net_transition ;" \
            "    variable_2 : total_output_net_capacitance ;" \
            "    index_1 (\"$index_1\") ;" "    index_2 (\"$index_2\") ;" "  \}"
    }
    dict for {indexes template} [dict get $templates power] {
        lassign $indexes index_1 index_2
        lappend lines "  power_lut_template ($template) \{" \
            "    variable_1 : input_transition_time ;" \
            "    variable_2 : total_output_net_capacitance ;" \
            "    index_1 (\"$index_1\") ;" "    index_2 (\"$index_2\") ;" "  \}"
    }

    lappend lines {*}$body "\}"
    return "[join $lines \n]\n"
}

proc vemora::liberty::field {dictionary key what} {
    if {[catch {dict exists $dictionary $key} present] || !$present} {
        vemora::error 2122 "$what has no $key."
    }
    dict get $dictionary $key
}

proc vemora::liberty::plain_name {name what} {
    variable plain_name_re
    if {![regexp $plain_name_re $name]} {
        vemora::error 2122 "$what '$name' is not a plain name (letters, digits and _)."
    }
    return $name
}

# A unit or threshold the written file needs. Unit attributes give their
# scale.
proc vemora::liberty::header_value {header attribute} {
    variable unit_names
    set library [expr {[dict exists $header library] ? [dict get $header library] : "?"}]
    if {![dict exists $header $attribute] || [dict get $header $attribute] eq ""
            || ($attribute in $unit_names && (![dict exists $header ${attribute}_text]
                || [dict get $header ${attribute}_text] eq ""))} {
        vemora::error 2118 "the header of library $library has no $attribute, which the Liberty writer needs."
    }
    dict get $header $attribute
}

# VALUE in units of SCALE, with digits enough to read back within 1e-6.
# What formats as inf or nan is refused.
proc vemora::liberty::number {value scale where} {
    variable number_re
    if {[regexp $number_re $value]} {
        set text [format %.9g [expr {double($value) / $scale}]]
        if {[regexp $number_re $text]} {
            return $text
        }
    }
    vemora::error 2119 "$where: '$value' is not a finite number."
}

proc vemora::liberty::cell_lines {cell header scales templates_var} {
    upvar 1 $templates_var templates
    set name [plain_name [field $cell name cell] "cell name"]
    set where "cell $name"
    set lines [list "  cell ($name) \{"]
    if {[dict exists $cell comment] && [dict get $cell comment] ne ""} {
        if {[string first */ [dict get $cell comment]] >= 0} {
            vemora::error 2122 "$where: the comment must not hold '*/'."
        }
        lappend lines "    /* [dict get $cell comment] */"
    }
    lappend lines "    area : [number [field $cell area $where] 1 "$where area"] ;"
    if {[dict exists $cell dont_use]} {
        if {![string is boolean -strict [dict get $cell dont_use]]} {
            vemora::error 2122 "$where: dont_use must be a boolean, not '[dict get $cell dont_use]'."
        }
        if {[dict get $cell dont_use]} {
            lappend lines "    dont_use : true ;"
        }
    }

    # leakage, one group per state and their mean for the cell
    if {[dict exists $cell leakage] && [llength [dict get $cell leakage]]} {
        set scale [header_value $header leakage_power_unit]
        set total 0.0
        set groups {}
        foreach pair [dict get $cell leakage] {
            if {[llength $pair] != 2} {
                vemora::error 2122 "$where: a leakage entry must be {WHEN VALUE}, not '$pair'."
            }
            lassign $pair when value
            set text [number $value $scale "$where leakage"]
            set total [expr {$total + $value}]
            lappend groups "    leakage_power () \{"
            if {$when ne ""} {
                lappend groups "      when : \"$when\" ;"
            }
            lappend groups "      value : $text ;" "    \}"
        }
        set mean [expr {$total / [llength [dict get $cell leakage]]}]
        lappend lines "    cell_leakage_power : [number $mean $scale "$where cell_leakage_power"] ;" {*}$groups
    }

    set rails {}
    foreach pg [pg_pins $cell] {
        lassign $pg pg_name pg_type
        lappend lines "    pg_pin ($pg_name) \{" "      pg_type : $pg_type ;" "      voltage_name : $pg_name ;" "    \}"
        dict set rails $pg_type $pg_name
    }
    foreach pg_type {primary_power primary_ground} {
        if {![dict exists $rails $pg_type]} {
            vemora::error 2122 "$where: no pg_pin is the $pg_type."
        }
    }
    foreach pin [field $cell pins $where] {
        lappend lines {*}[pin_lines $pin $name $scales templates $rails]
    }
    lappend lines "  \}"
    return $lines
}

# {NAME PG_TYPE} of every pg_pin of CELL, VDD and VSS unless it names its own
proc vemora::liberty::pg_pins {cell} {
    variable pg_types
    if {![dict exists $cell pg_pins]} {
        return {{VDD primary_power} {VSS primary_ground}}
    }
    set name [expr {[dict exists $cell name] ? [dict get $cell name] : "?"}]
    foreach pg [dict get $cell pg_pins] {
        if {[llength $pg] != 2 || [lindex $pg 1] ni $pg_types} {
            vemora::error 2122 "cell $name: a pg_pin must be {NAME TYPE} with TYPE one of [join $pg_types {, }], not '$pg'."
        }
        plain_name [lindex $pg 0] "pg_pin name"
    }
    dict get $cell pg_pins
}

proc vemora::liberty::pin_lines {pin cell scales templates_var {rails {primary_power VDD primary_ground VSS}}} {
    upvar 1 $templates_var templates
    variable delay_tables
    variable power_tables
    set name [plain_name [field $pin name "a pin of cell $cell"] "pin name"]
    set where "cell $cell pin $name"
    set direction [field $pin direction $where]
    set lines [list "    pin ($name) \{" "      direction : $direction ;" \
        "      related_power_pin : [dict get $rails primary_power] ;" \
        "      related_ground_pin : [dict get $rails primary_ground] ;"]

    switch -- $direction {
        input {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                lappend lines "      $key : [number [field $pin $key $where] [dict get $scales capacitance] "$where $key"] ;"
            }
            if {[dict exists $pin max_transition]} {
                lappend lines "      max_transition : [number [dict get $pin max_transition] [dict get $scales time] "$where max_transition"] ;"
            }
        }
        output {
            set function [field $pin function $where]
            if {[string first \" $function] >= 0} {
                vemora::error 2122 "$where: the function must not hold a double quote."
            }
            lappend lines "      function : \"$function\" ;"
            if {[dict exists $pin max_capacitance]} {
                lappend lines "      max_capacitance : [number [dict get $pin max_capacitance] [dict get $scales capacitance] "$where max_capacitance"] ;"
            }
            if {[dict exists $pin timing]} {
                foreach arc [dict get $pin timing] {
                    set related [field $arc related_pin "$where timing arc"]
                    set type combinational
                    if {[dict exists $arc timing_type]} {
                        set type [dict get $arc timing_type]
                    }
                    lappend lines "      timing () \{" "        related_pin : \"$related\" ;" \
                        "        timing_sense : [field $arc timing_sense "$where arc from $related"] ;" \
                        "        timing_type : $type ;"
                    lappend lines {*}[when_lines $arc "$where arc from $related"]
                    lappend lines {*}[table_lines $arc $delay_tables delay time "$where arc from $related" $scales templates]
                    lappend lines "      \}"
                }
            }
            if {[dict exists $pin internal_power]} {
                foreach power [dict get $pin internal_power] {
                    set related [field $power related_pin "$where internal_power"]
                    lappend lines "      internal_power () \{" "        related_pin : \"$related\" ;"
                    lappend lines {*}[when_lines $power "$where internal_power from $related"]
                    lappend lines {*}[table_lines $power $power_tables power energy "$where internal_power from $related" $scales templates]
                    lappend lines "      \}"
                }
            }
        }
        default {
            vemora::error 2122 "$where: direction must be input or output, not '$direction'."
        }
    }
    lappend lines "    \}"
    return $lines
}

# The when of a timing or internal_power group that has one
proc vemora::liberty::when_lines {group where} {
    if {![dict exists $group when] || [dict get $group when] eq ""} {
        return {}
    }
    set when [dict get $group when]
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $when]} {
        vemora::error 2122 "$where: when '$when' holds a character other than pin names, ! & | ^ and parentheses."
    }
    list "        when : \"$when\" ;"
}

# The tables of one timing or internal_power group, each on its template
proc vemora::liberty::table_lines {group kinds family quantity where scales templates_var} {
    upvar 1 $templates_var templates
    set index_1 [field $group index_1 $where]
    set index_2 [field $group index_2 $where]
    set tables [field $group tables $where]
    foreach kind [dict keys $tables] {
        if {$kind ni $kinds} {
            vemora::error 2122 "$where: '$kind' is not a table here (one of [join $kinds {, }])."
        }
    }

    set lines {}
    foreach kind $kinds {
        if {![dict exists $tables $kind]} {
            continue
        }
        set table "$where $kind"
        set first [axis_text $index_1 [dict get $scales time] $table index_1]
        set second [axis_text $index_2 [dict get $scales capacitance] $table index_2]
        set rows [dict get $tables $kind]
        if {[llength $rows] != [llength $index_1]} {
            vemora::error 2120 "$table: [llength $rows] rows for [llength $index_1] index_1 values."
        }
        set texts {}
        foreach row $rows {
            if {[llength $row] != [llength $index_2]} {
                vemora::error 2120 "$table: a row of [llength $row] values for [llength $index_2] index_2 values."
            }
            lappend texts [join [lmap value $row {number $value [dict get $scales $quantity] $table}] ", "]
        }

        set key [list $first $second]
        if {![dict exists $templates $family $key]} {
            dict set templates $family $key ${family}_template_[expr {[dict size [dict get $templates $family]] + 1}]
        }
        lappend lines "        $kind ([dict get $templates $family $key]) \{" \
            "          index_1 (\"$first\") ;" "          index_2 (\"$second\") ;" \
            "          values (\"[join $texts "\", \\\n                  \""]\") ;" "        \}"
    }
    return $lines
}

# The written index, which must still increase after rounding
proc vemora::liberty::axis_text {values scale table axis} {
    if {![llength $values]} {
        vemora::error 2120 "$table: $axis is empty."
    }
    set texts [lmap value $values {number $value $scale "$table $axis"}]
    foreach previous [lrange $texts 0 end-1] next [lrange $texts 1 end] {
        if {$next <= $previous} {
            vemora::error 2121 "$table: $axis is not strictly increasing ($next after $previous)."
        }
    }
    join $texts ", "
}
