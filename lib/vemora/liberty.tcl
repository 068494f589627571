# Liberty headers and slew conversions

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
