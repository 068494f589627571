# Liberty headers, slew conversions, the library writer and a table reader

namespace eval vemora::liberty {
    # the unit texts the Liberty reference allows, with their SI scales
    variable unit_texts {
        time_unit {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9}
        voltage_unit {1mV 1e-3 10mV 1e-2 100mV 1e-1 1V 1.0}
        resistance_unit {1ohm 1.0 10ohm 10.0 100ohm 100.0 1kohm 1e3}
        current_unit {1uA 1e-6 10uA 1e-5 100uA 1e-4 1mA 1e-3 10mA 1e-2 100mA 1e-1 1A 1.0}
        leakage_power_unit {
            1pW 1e-12 10pW 1e-11 100pW 1e-10 1nW 1e-9 10nW 1e-8 100nW 1e-7
            1uW 1e-6 10uW 1e-5 100uW 1e-4 1mW 1e-3 10mW 1e-2 100mW 1e-1 1W 1.0
        }
    }
    variable unit_names {time_unit capacitive_load_unit resistance_unit voltage_unit current_unit leakage_power_unit}
    # We divide by these instead of multiplying, because 10 / 1e15 rounds to
    # the double nearest 1e-14 and 10 * 1e-15 does not.
    variable capacitance_words {ff 1e15 pf 1e12}

    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable required [list time_unit capacitive_load_unit voltage_unit {*}$thresholds]

    # Numbers must be plain decimals, because Tcl's own double parser also
    # takes Inf, NaN and 0x10.
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable name_re {[A-Za-z_][A-Za-z0-9_.]*}
}

# Reads the library-level attributes of PATH up to its first cell group.
proc vemora::liberty::read_header {path} {
    if {![file isfile $path] || ![file readable $path]} {
        vemora::error 2101 "cannot read Liberty file $path."
    }
    set state [dict create path $path handler statement library {} groups {} \
        done 0 first_cell_line {} found {}]
    set channel [open $path r]
    try {
        scan_lines $channel state
    } finally {
        close $channel
    }
    return [assemble $state]
}

# The standard-cell Liberty runs to 12 MB, so we go line by line with gets
# and leave as soon as the first cell group opens.
proc vemora::liberty::scan_lines {channel state_var} {
    upvar 1 $state_var state
    set number 0
    set comment_line 0
    set logical ""
    set start 0
    set continued 0
    while {![dict get $state done] && [gets $channel raw] >= 0} {
        incr number
        if {!$continued} {
            set start $number
        }
        append logical [strip_comments [string trimright $raw \r] comment_line $number]

        # backslash continuation
        if {[regexp {^(.*)\\\s*$} $logical -> head]} {
            set logical "$head "
            set continued 1
            continue
        }
        set logical [split_statements state $logical $start]
        set continued [expr {$logical ne ""}]
        if {$continued} {
            append logical " "
        }
    }
    if {[dict get $state done]} {
        return
    }

    # end of file
    set path [dict get $state path]
    if {$comment_line} {
        vemora::error 2105 "$path:$comment_line: comment is never closed."
    }
    if {[string trim $logical] ne ""} {
        set logical [split_statements state $logical $start]
        if {$logical ne ""} {
            [dict get $state handler] state attribute $logical $start
        }
        if {[dict get $state done]} {
            return
        }
    }
    if {[dict get $state library] eq ""} {
        vemora::error 2102 "$path holds no library (NAME) group."
    }
    if {![llength [dict get $state groups]]} {
        return
    }
    lassign [lindex [dict get $state groups] end] name opened
    vemora::error 2104 "$path: file ends inside the $name group opened at line $opened."
}

# Drops /* */ comments from one line. comment_var holds the line where an
# open comment began, or 0.
proc vemora::liberty::strip_comments {text comment_var number} {
    upvar 1 $comment_var comment_line
    set kept ""
    while {$text ne ""} {
        if {$comment_line} {
            set end [string first */ $text]
            if {$end < 0} {
                return $kept
            }
            set text [string range $text $end+2 end]
            set comment_line 0
            append kept " "
            continue
        }

        # a "/*" inside a quoted string opens no comment
        if {![regexp -indices {"(?:[^"\\]|\\.)*"|/\*} $text match]} {
            return [append kept $text]
        }
        lassign $match first last
        if {[string index $text $first] eq "\""} {
            append kept [string range $text 0 $last]
        } else {
            append kept [string range $text 0 $first-1] " "
            set comment_line $number
        }
        set text [string range $text $last+1 end]
    }
    return $kept
}

# Cuts one logical line at every ; { and } outside quotes. A statement left
# open at the end of the line is an attribute without its semicolon, unless
# a parenthesis is still open: then it is handed back to be continued on the
# next line, as in a values list written without backslashes.
proc vemora::liberty::split_statements {state_var text line} {
    upvar 1 $state_var state
    set handler [dict get $state handler]
    set piece ""
    foreach token [regexp -all -inline {"(?:[^"\\]|\\.)*"|[{};]|[^"{};]+|"} $text] {
        if {$token eq "\""} {
            fail $state $line 2103 "cannot parse '[string trim $text]' (string never closed)"
        } elseif {$token eq ";"} {
            $handler state attribute $piece $line
            set piece ""
        } elseif {$token eq "\{"} {
            $handler state open $piece $line
            set piece ""
        } elseif {$token eq "\}"} {
            $handler state attribute $piece $line
            if {![dict get $state done]} {
                $handler state close "" $line
            }
            set piece ""
        } else {
            append piece $token
        }
        if {[dict get $state done]} {
            return
        }
    }
    regsub -all {"(?:[^"\\]|\\.)*"} $piece "" bare
    if {[regexp -all {\(} $bare] > [regexp -all {\)} $bare]} {
        return $piece
    }
    $handler state attribute $piece $line
    return
}

proc vemora::liberty::statement {state_var kind text line} {
    upvar 1 $state_var state
    variable name_re
    set text [string trim $text]
    set depth [llength [dict get $state groups]]
    set path [dict get $state path]

    if {$depth == 0} {
        open_library state $kind $text $line
        return
    }

    switch -- $kind {
        open {
            if {![regexp "^($name_re)\\s*\\((.*)\\)\$" $text -> name inside]} {
                fail $state $line 2103 "cannot parse '$text \{'"
            }
            arguments $state $line $inside "$text \{"
            if {$depth == 1 && $name eq "cell"} {
                dict set state first_cell_line $line
                dict set state done 1
                return
            }
            dict lappend state groups [list $name $line]
        }
        close {
            dict set state groups [lrange [dict get $state groups] 0 end-1]
            if {$depth == 1} {
                dict set state done 1
            }
        }
        attribute {
            if {$text eq ""} {
                return
            }
            if {[regexp "^($name_re)\\s*:\\s*(.*)\$" $text -> name value]} {
                set form simple
                set value [simple_value $state $line $value $text]
            } elseif {[regexp "^($name_re)\\s*\\((.*)\\)\$" $text -> name inside]} {
                set form complex
                set value [arguments $state $line $inside $text]
            } else {
                fail $state $line 2103 "cannot parse '$text'"
            }

            # only the library group's own attributes count
            if {$depth == 1} {
                record state $name $form $value $line
            }
        }
    }
}

# What may come before the library group: blanks, then library (NAME) {
proc vemora::liberty::open_library {state_var kind text line} {
    upvar 1 $state_var state
    set path [dict get $state path]
    if {$kind eq "attribute" && $text eq ""} {
        return 0
    }
    if {$kind ne "open" || ![regexp "^library\\s*\\((.*)\\)\$" $text -> inside]} {
        set shown [expr {$kind eq "open" ? "$text \{" : $kind eq "close" ? "\}" : $text}]
        vemora::error 2102 "$path:$line: expected library (NAME) \{, found '$shown'."
    }
    set names [arguments $state $line $inside "library ($inside) \{"]
    if {[llength $names] != 1 || [lindex $names 0] eq ""} {
        vemora::error 2102 "$path:$line: the library group needs exactly one name, not ($inside)."
    }
    dict set state library [lindex $names 0]
    dict lappend state groups [list library $line]
    return 1
}

# A quoted string, or unquoted text without quotes or colons
proc vemora::liberty::simple_value {state line value text} {
    set value [string trim $value]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $value -> inside]} {
        return $inside
    }
    if {$value eq "" || [regexp {[":]} $value]} {
        fail $state $line 2103 "cannot parse '$text'"
    }
    return $value
}

# The comma-separated arguments of a group head or complex attribute,
# unquoted
proc vemora::liberty::arguments {state line inside text} {
    if {[string trim $inside] eq ""} {
        return {}
    }
    set values {}
    set current ""
    foreach token [regexp -all -inline {"(?:[^"\\]|\\.)*"|,|[^",]+|"} "$inside"] {
        if {$token eq ","} {
            lappend values $current
            set current ""
        } else {
            append current $token
        }
    }
    lappend values $current
    set result {}
    foreach value $values {
        set value [string trim $value]
        if {[regexp {^"((?:[^"\\]|\\.)*)"$} $value -> unquoted]} {
            lappend result $unquoted
        } elseif {$value eq "" || [regexp {["\s()]} $value]} {
            fail $state $line 2103 "cannot parse '$text'"
        } else {
            lappend result $value
        }
    }
    return $result
}

# Checks and keeps one library-level attribute that the header carries
proc vemora::liberty::record {state_var name form value line} {
    upvar 1 $state_var state
    variable unit_texts
    variable thresholds

    if {$name eq "capacitive_load_unit"} {
        if {$form ne "complex"} {
            fail $state $line 2113 "capacitive_load_unit is written as capacitive_load_unit(VALUE, pf), not with a colon"
        }
        set number [capacitance_scale $state $line $value]
        set text [join $value ", "]
    } elseif {[dict exists $unit_texts $name] || $name in $thresholds
            || $name eq "slew_derate_from_library"} {
        if {$form ne "simple"} {
            fail $state $line 2113 "$name is written as '$name : VALUE;', not in parentheses"
        }
        set text $value
        if {[dict exists $unit_texts $name]} {
            set number [unit_scale $state $line $name $text]
        } elseif {$name in $thresholds} {
            set number [threshold $state $line $name $text]
        } else {
            set number [derate $state $line $text]
        }
    } else {
        return
    }

    # a repeat is harmless only when it says the same
    if {[dict exists $state found $name]} {
        lassign [dict get $state found $name] old_number old_text old_line
        if {$old_number != $number} {
            fail $state $line 2112 "$name is given again with a different value\
                ('$old_text' at line $old_line, '$text' here)"
        }
        return
    }
    dict set state found $name [list $number $text $line]
}

proc vemora::liberty::unit_scale {state line name text} {
    variable unit_texts
    set allowed [dict get $unit_texts $name]
    if {![dict exists $allowed $text]} {
        fail $state $line 2107 "$name '$text' is not a Liberty unit (one of [join [dict keys $allowed] {, }])"
    }
    return [dict get $allowed $text]
}

# The kit writes (1.0000000000, "pf") and the macros (1, pF), so the word
# is taken in either case.
proc vemora::liberty::capacitance_scale {state line value} {
    variable capacitance_words
    variable number_re
    lassign $value number word
    set word [string tolower $word]
    if {[llength $value] != 2 || ![regexp $number_re $number] || $number <= 0
            || ![dict exists $capacitance_words $word]} {
        fail $state $line 2108 "capacitive_load_unit([join $value {, }]) is not a Liberty unit\
            (a positive number, then ff or pf)"
    }
    return [expr {$number / [dict get $capacitance_words $word]}]
}

proc vemora::liberty::threshold {state line name text} {
    variable number_re
    if {![regexp $number_re $text] || $text <= 0 || $text >= 100} {
        fail $state $line 2109 "$name '$text' is not a number between 0 and 100, both excluded"
    }
    return [expr {double($text)}]
}

proc vemora::liberty::derate {state line text} {
    variable number_re
    if {![regexp $number_re $text] || $text <= 0} {
        fail $state $line 2111 "slew_derate_from_library '$text' is not a positive number"
    }
    return [expr {double($text)}]
}

proc vemora::liberty::fail {state line code message} {
    vemora::error $code "[dict get $state path]:$line: $message."
}

# The header dict, once every required attribute is known
proc vemora::liberty::assemble {state} {
    variable required
    variable thresholds
    variable unit_names
    set path [dict get $state path]
    set library [dict get $state library]
    set found [dict get $state found]

    set missing {}
    foreach name $required {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        vemora::error 2106 "$path: library $library has no [join $missing {, }]."
    }

    foreach edge {rise fall} {
        lassign [dict get $found slew_lower_threshold_pct_$edge] lower lower_text
        lassign [dict get $found slew_upper_threshold_pct_$edge] upper upper_text line
        if {$lower >= $upper} {
            vemora::error 2110 "$path:$line: slew_lower_threshold_pct_$edge $lower_text\
                is not below slew_upper_threshold_pct_$edge $upper_text."
        }
    }

    set header [dict create library $library path $path]
    foreach name $unit_names {
        if {[dict exists $found $name]} {
            lassign [dict get $found $name] scale text
        } else {
            lassign {{} {}} scale text
        }
        dict set header $name $scale
        dict set header ${name}_text $text
    }
    foreach name $thresholds {
        dict set header $name [lindex [dict get $found $name] 0]
    }

    # absent means 1.0 by the Liberty reference, and the caller says which
    if {[dict exists $found slew_derate_from_library]} {
        dict set header slew_derate_from_library [lindex [dict get $found slew_derate_from_library] 0]
        dict set header slew_derate_source read
    } else {
        dict set header slew_derate_from_library 1.0
        dict set header slew_derate_source absent
    }
    dict set header first_cell_line [dict get $state first_cell_line]
    return $header
}

# SI scale of one unit of HEADER, for example resistance_unit -> 1e3
proc vemora::liberty::unit {header name} {
    variable unit_names
    if {$name ni $unit_names} {
        vemora::error 2114 "'$name' is not a Liberty unit attribute (one of [join $unit_names {, }])."
    }
    set scale [dict get $header $name]
    if {$scale eq ""} {
        vemora::error 2115 "[dict get $header path]: library [dict get $header library] has no $name."
    }
    return $scale
}

# Conversions
proc vemora::liberty::check_edge {edge} {
    if {$edge ni {rise fall}} {
        vemora::error 2116 "edge must be rise or fall, not '$edge'."
    }
}

proc vemora::liberty::check_time {what value} {
    variable number_re
    if {![regexp $number_re $value] || $value < 0} {
        vemora::error 2117 "$what '$value' is not a non-negative number of seconds."
    }
}

# {input output lower upper} of EDGE as fractions of the supply
proc vemora::liberty::thresholds {header edge} {
    check_edge $edge
    lmap name {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        expr {[dict get $header ${name}_$edge] / 100.0}
    }
}

# The measured slew between the trip points is the library value times
# slew_derate_from_library, and it covers (upper - lower) % of the ramp.
proc vemora::liberty::full_transition {header slew edge} {
    check_edge $edge
    check_time slew $slew
    expr {$slew * [dict get $header slew_derate_from_library] / [slew_span $header $edge]}
}

proc vemora::liberty::slew {header transition edge} {
    check_edge $edge
    check_time transition $transition
    expr {$transition * [slew_span $header $edge] / [dict get $header slew_derate_from_library]}
}

proc vemora::liberty::convert_slew {from to slew edge} {
    slew $to [full_transition $from $slew $edge] $edge
}

# The span is taken in percent first, because (90.0 - 10.0) / 100 gives the
# double nearest 0.8 and 0.9 - 0.1 does not.
proc vemora::liberty::slew_span {header edge} {
    expr {([dict get $header slew_upper_threshold_pct_$edge]
        - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}
}

# Writer
namespace eval vemora::liberty {
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}
    variable power_tables {rise_power fall_power}
    variable plain_name_re {^[A-Za-z_][A-Za-z0-9_]*$}
}

proc vemora::liberty::write_library_file {library path} {
    set text [write_library $library]
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $path w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
    } message]} {
        vemora::error 2123 "cannot write Liberty file $path ($message)."
    }
    return $path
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
    lappend lines "  voltage_map (VDD, $voltage) ;" "  voltage_map (VSS, 0) ;"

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

    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power ;" "      voltage_name : VDD ;" "    \}"
    lappend lines "    pg_pin (VSS) \{" "      pg_type : primary_ground ;" "      voltage_name : VSS ;" "    \}"
    foreach pin [field $cell pins $where] {
        lappend lines {*}[pin_lines $pin $name $scales templates]
    }
    lappend lines "  \}"
    return $lines
}

proc vemora::liberty::pin_lines {pin cell scales templates_var} {
    upvar 1 $templates_var templates
    variable delay_tables
    variable power_tables
    set name [plain_name [field $pin name "a pin of cell $cell"] "pin name"]
    set where "cell $cell pin $name"
    set direction [field $pin direction $where]
    set lines [list "    pin ($name) \{" "      direction : $direction ;" \
        "      related_power_pin : VDD ;" "      related_ground_pin : VSS ;"]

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
                    lappend lines {*}[table_lines $arc $delay_tables delay time "$where arc from $related" $scales templates]
                    lappend lines "      \}"
                }
            }
            if {[dict exists $pin internal_power]} {
                foreach power [dict get $pin internal_power] {
                    set related [field $power related_pin "$where internal_power"]
                    lappend lines "      internal_power () \{" "        related_pin : \"$related\" ;"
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

# Bilinear interpolation in TABLE, as OpenSTA does it
proc vemora::liberty::lookup {table x y} {
    variable number_re
    foreach key {index_1 index_2 values} {
        if {[catch {dict exists $table $key} present] || !$present} {
            vemora::error 2126 "lookup: the table has no $key."
        }
    }
    foreach name {x y} {
        if {![regexp $number_re [set $name]]} {
            vemora::error 2126 "lookup: $name '[set $name]' is not a number."
        }
    }
    set values [dict get $table values]
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set count_1 [expr {max(1, [llength $index_1])}]
    set count_2 [expr {max(1, [llength $index_2])}]
    if {[llength $values] != $count_1} {
        vemora::error 2126 "lookup: [llength $values] rows for $count_1 index_1 values."
    }
    foreach row $values {
        if {[llength $row] != $count_2} {
            vemora::error 2126 "lookup: a row of [llength $row] values for $count_2 index_2 values."
        }
        foreach value $row {
            if {![regexp $number_re $value]} {
                vemora::error 2126 "lookup: table value '$value' is not a number."
            }
        }
    }

    # outside the grid the edge interval is extended linearly
    lassign [axis_position $index_1 $x index_1] row next_row along_1
    lassign [axis_position $index_2 $y index_2] column next_column along_2
    set y00 [lindex $values $row $column]
    set y01 [lindex $values $row $next_column]
    set y10 [lindex $values $next_row $column]
    set y11 [lindex $values $next_row $next_column]
    expr {(1 - $along_1) * (1 - $along_2) * $y00 + $along_1 * (1 - $along_2) * $y10
        + $along_1 * $along_2 * $y11 + (1 - $along_1) * $along_2 * $y01}
}

# {lower upper fraction} of VALUE on one axis. The interval is clamped to
# the first or last one, so the fraction runs below 0 or above 1 outside.
proc vemora::liberty::axis_position {index value axis} {
    variable number_re
    foreach point $index {
        if {![regexp $number_re $point]} {
            vemora::error 2126 "lookup: $axis value '$point' is not a number."
        }
    }
    foreach previous [lrange $index 0 end-1] next [lrange $index 1 end] {
        if {$next <= $previous} {
            vemora::error 2126 "lookup: $axis is not strictly increasing ($next after $previous)."
        }
    }
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        return {0 0 0.0}
    }
    set lower 0
    while {$lower < $last - 1 && $value >= [lindex $index $lower+1]} {
        incr lower
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    list $lower [expr {$lower + 1}] [expr {double($value - $low) / ($high - $low)}]
}
