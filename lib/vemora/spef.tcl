# SPEF reader (IEEE 1481 subset): one RC tree per *D_NET, in SI units

namespace eval vemora::spef {
    variable keyword_re {^\*[A-Z_]+$}
}

# Reads FILE and returns a list of net dicts ready for vemora::rctree::build.
proc vemora::spef::read {path} {
    if {[file isdirectory $path]} {
        vemora::error 1222 "$path is a folder, not a SPEF file."
    }
    if {![file readable $path]} {
        vemora::error 1201 "cannot read SPEF file $path."
    }
    if {[catch {
        set channel [open $path r]
        try {
            set text [::read $channel]
        } finally {
            close $channel
        }
    } reason]} {
        vemora::error 1201 "cannot read SPEF file $path: $reason."
    }

    set tokens [tokenize $text]
    if {[lindex $tokens 0] ne "*SPEF"} {
        vemora::error 1221 "$path is not a SPEF file, because it does not begin with *SPEF."
    }

    set state [dict create file $path tokens $tokens pos 0 line 0 \
        divider / delimiter : name_map {} units {} d_nets {}]
    set nets {}
    parse_header state
    while {![at_end $state]} {
        set token [peek $state]
        switch -- $token {
            *NAME_MAP { parse_name_map state }
            *POWER_NETS - *GROUND_NETS - *PORTS - *PHYSICAL_PORTS {
                next_token state
                skip_to_keyword state
            }
            *D_NET { lappend nets [parse_d_net state] }
            *R_NET - *D_PNET - *R_PNET - *DEFINE - *PDEFINE {
                next_token state
                fail $state 1202 "$token is not supported by this reader"
            }
            default {
                next_token state
                fail $state 1203 "unexpected '$token' between sections"
            }
        }
    }
    if {[llength $nets] == 0} {
        vemora::error 1204 "$path holds no *D_NET."
    }
    return $nets
}

# Tokens with their line numbers. Quoted strings stay one token, "//" starts
# a comment, and a backslash escapes the next character.
proc vemora::spef::tokenize {text} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set cut [string first // $line]
        if {$cut >= 0} {
            set line [string range $line 0 $cut-1]
        }
        foreach token [regexp -all -inline {"[^"]*"|(?:\\.|[^\s\\"])+} $line] {
            lappend tokens $token $number
        }
    }
    return $tokens
}

proc vemora::spef::at_end {state} {
    expr {[dict get $state pos] >= [llength [dict get $state tokens]]}
}

proc vemora::spef::peek {state} {
    lindex [dict get $state tokens] [dict get $state pos]
}

proc vemora::spef::peek_line {state} {
    lindex [dict get $state tokens] [dict get $state pos]+1
}

# The state keeps the line of the token read last, so an error names the
# line of the token at fault and not of the one after it.
proc vemora::spef::next_token {state_var} {
    upvar 1 $state_var state
    if {[at_end $state]} {
        fail_at_end $state 1205 "file ends early"
    }
    set pos [dict get $state pos]
    set tokens [dict get $state tokens]
    dict set state line [lindex $tokens $pos+1]
    dict set state pos [expr {$pos + 2}]
    return [lindex $tokens $pos]
}

proc vemora::spef::is_keyword {token} {
    variable keyword_re
    regexp $keyword_re $token
}

proc vemora::spef::skip_to_keyword {state_var} {
    upvar 1 $state_var state
    while {![at_end $state] && ![is_keyword [peek $state]]} {
        dict incr state pos 2
    }
}

# Fails at LINE, by default the line of the token read last
proc vemora::spef::fail {state code message {line ""}} {
    if {$line eq ""} {
        set line [dict get $state line]
    }
    vemora::error $code "[dict get $state file]:$line: [in_net $state $message]."
}

proc vemora::spef::fail_at_end {state code message} {
    vemora::error $code "[dict get $state file]: [in_net $state $message] (at end of file)."
}

proc vemora::spef::in_net {state message} {
    if {[dict exists $state net]} {
        return "net [dict get $state net]: $message"
    }
    return $message
}

# Header
proc vemora::spef::parse_header {state_var} {
    upvar 1 $state_var state
    set header_words {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION}
    while {![at_end $state]} {
        set token [peek $state]
        if {$token in $header_words} {
            next_token state
            next_token state
        } elseif {$token eq "*DESIGN_FLOW"} {
            next_token state
            while {![at_end $state] && [string index [peek $state] 0] eq "\""} {
                next_token state
            }
        } elseif {$token in {*DIVIDER *DELIMITER}} {
            next_token state
            dict set state [string tolower [string range $token 1 end]] [next_token state]
        } elseif {$token eq "*BUS_DELIMITER"} {
            next_token state
            next_token state
            if {![at_end $state] && ![is_keyword [peek $state]]} {
                next_token state
            }
        } elseif {$token in {*T_UNIT *C_UNIT *R_UNIT *L_UNIT}} {
            next_token state
            set number [next_token state]
            set number_line [dict get $state line]
            set unit [next_token state]
            set keyword [string range $token 1 end]
            if {[catch {vemora::units::spef_scale $keyword $number $unit} scale options]} {
                set line [dict get $state line]
                if {[lindex [dict get $options -errorcode] 1] == 1103} {
                    set line $number_line
                }
                fail $state 1206 [string trimright [regsub {^ERROR \d+: } $scale {}] .] $line
            }
            dict set state units $keyword $scale
            dict set state unit_words $keyword "$number $unit"
        } else {
            break
        }
    }
    foreach keyword {T_UNIT C_UNIT R_UNIT} {
        if {![dict exists $state units $keyword]} {
            vemora::error 1207 "[dict get $state file]: header has no *$keyword."
        }
    }
}

proc vemora::spef::parse_name_map {state_var} {
    upvar 1 $state_var state
    next_token state
    while {![at_end $state] && [regexp {^\*[0-9]+$} [peek $state]]} {
        set index [next_token state]
        if {[at_end $state] || [is_keyword [peek $state]]} {
            fail $state 1208 "*NAME_MAP entry $index has no name"
        }
        dict set state name_map $index [unescape [next_token state]]
    }
}

proc vemora::spef::unescape {name} {
    regsub -all {\\(.)} $name {\1}
}

# Expands a *NAME_MAP reference: *12 -> name, *12:3 -> name:3
proc vemora::spef::resolve {state_var name} {
    upvar 1 $state_var state
    set name [unescape $name]
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> index rest]} {
        if {![dict exists $state name_map $index]} {
            fail $state 1209 "name map index $index is not defined"
        }
        set name "[dict get $state name_map $index]$rest"
    }
    return $name
}

# A value times SCALE, or the typical member of a min:typ:max triplet.
# Every member of a triplet must be a finite decimal, not the typical alone.
proc vemora::spef::value {state_var token what {scale 1.0}} {
    upvar 1 $state_var state
    set members [split $token :]
    if {[llength $members] != 3} {
        set members [list $token]
    }
    set decimals {}
    foreach member $members {
        if {[vemora::units::is_decimal $member]} {
            lappend decimals [vemora::units::decimal $member]
        } elseif {[llength $members] == 3} {
            fail $state 1210 "$what '$token' holds '$member', which is not a finite decimal number"
        } else {
            fail $state 1210 "$what '$token' is not a finite decimal number"
        }
    }
    if {[llength $decimals] == 3} {
        set typical [lindex $decimals 1]
    } else {
        set typical [lindex $decimals 0]
    }
    set result [expr {$typical * $scale}]
    if {abs($result) == Inf} {
        fail $state 1210 "$what '$token' is out of range"
    }
    return $result
}

# Tells a *CAP value from a node name. A word that begins like a number, or
# that Tcl reads as one (Inf, NaN), is taken as a value, so a garbled value
# such as 0x64 is refused by value and never read as a node of another net.
proc vemora::spef::is_value {token} {
    set members [split $token :]
    if {[llength $members] == 3} {
        set token [lindex $members 1]
    }
    expr {[regexp {^[-+.0-9]} $token] || [string is double -strict $token]}
}

proc vemora::spef::parse_d_net {state_var} {
    upvar 1 $state_var state
    set c_unit [dict get $state units C_UNIT]
    set r_unit [dict get $state units R_UNIT]

    next_token state
    set line [dict get $state line]
    set net [resolve state [next_token state]]
    if {[dict exists $state d_nets $net]} {
        vemora::error 1220 "[dict get $state file]: net $net has two *D_NET sections, on lines [dict get $state d_nets $net] and $line."
    }
    dict set state d_nets $net $line
    dict set state net $net
    set total [value state [next_token state] "total capacitance" $c_unit]
    if {![at_end $state] && [peek $state] eq "*V"} {
        next_token state
        next_token state
    }

    set pins {}
    set caps {}
    set couplings {}
    set resistors {}
    set seen {}
    while 1 {
        if {[at_end $state]} {
            fail_at_end $state 1211 "truncated, no *END"
        }
        set section [next_token state]
        switch -- $section {
            *CONN {
                if {"conn" in $seen} { fail $state 1212 "second *CONN section" }
                lappend seen conn
                while {![at_end $state] && [peek $state] in {*P *I *N}} {
                    lappend pins {*}[parse_conn_entry state $c_unit]
                }
            }
            *CAP {
                if {"cap" in $seen} { fail $state 1212 "second *CAP section" }
                lappend seen cap
                while {![at_end $state] && [string is integer -strict [peek $state]]} {
                    set id [next_token state]
                    set id_line [dict get $state line]
                    set first [resolve state [entry_field state *CAP $id $id_line node]]
                    set token [entry_field state *CAP $id $id_line value]
                    if {[is_value $token]} {
                        set farads [value state $token "capacitance $id" $c_unit]
                        check_capacitance $state $farads $token "capacitor $id at $first" $id_line
                        lappend caps [list $id $first $farads]
                    } else {
                        set second [resolve state $token]
                        set token [entry_field state *CAP $id $id_line value]
                        set farads [value state $token "capacitance $id" $c_unit]
                        check_capacitance $state $farads $token "coupling capacitor $id between $first and $second" $id_line
                        lappend couplings [list $id $first $second $farads $id_line]
                    }
                }
            }
            *RES {
                if {"res" in $seen} { fail $state 1212 "second *RES section" }
                lappend seen res
                while {![at_end $state] && [string is integer -strict [peek $state]]} {
                    set id [next_token state]
                    set id_line [dict get $state line]
                    set first [resolve state [entry_field state *RES $id $id_line "first node"]]
                    set second [resolve state [entry_field state *RES $id $id_line "second node"]]
                    set ohms [value state [entry_field state *RES $id $id_line value] "resistance $id" $r_unit]
                    if {$ohms <= 0} {
                        fail $state 1213 "resistor $id between $first and $second has value $ohms ohm, which is not positive"
                    }
                    lappend resistors [list $id $first $second $ohms]
                }
            }
            *INDUC {
                fail $state 1214 "*INDUC is not supported (an RC tree has no inductance)"
            }
            *END {
                break
            }
            default {
                fail $state 1215 "unexpected '$section' (an entry with missing or extra fields, or a section keyword out of place)"
            }
        }
    }
    dict unset state net

    return [assemble $state $net $line $total $pins $caps $couplings $resistors]
}

proc vemora::spef::entry_token {state_var section id} {
    upvar 1 $state_var state
    if {[at_end $state] || [is_keyword [peek $state]]} {
        fail $state 1216 "$section entry $id has missing fields"
    }
    return [next_token state]
}

# The next field of the *CAP or *RES entry ID that begins on LINE. Extractors
# write an entry to a line, so a field on a later line is taken as the start
# of the next entry and this one as short: reading on would take the next
# entry's id for the missing value and fail a line late.
proc vemora::spef::entry_field {state_var section id line field} {
    upvar 1 $state_var state
    if {[at_end $state] || [is_keyword [peek $state]] || [peek_line $state] != $line} {
        fail $state 1216 "$section entry $id has no $field" $line
    }
    return [next_token state]
}

# A negative capacitance is named as written, in the file's own *C_UNIT
proc vemora::spef::check_capacitance {state farads written what line} {
    if {$farads < 0} {
        set unit [dict get $state unit_words C_UNIT]
        fail $state 1223 "$what has value $written in *C_UNIT $unit, which is negative" $line
    }
}

# One *CONN entry as {name direction load} (load in F), or nothing for *N
proc vemora::spef::parse_conn_entry {state_var c_unit} {
    upvar 1 $state_var state
    set kind [next_token state]
    set name [resolve state [entry_token state *CONN $kind]]
    if {$kind eq "*N"} {
        skip_conn_attributes state $c_unit
        return {}
    }
    set direction [entry_token state *CONN $kind]
    if {$direction ni {I O B}} {
        fail $state 1217 "pin $name has direction '$direction', not I, O or B"
    }
    set load [skip_conn_attributes state $c_unit]
    # A port of the design drives its net when it is an input.
    if {$kind eq "*P"} {
        set direction [dict get {I O O I B B} $direction]
    }
    return [list [list $name $direction $load]]
}

proc vemora::spef::skip_conn_attributes {state_var c_unit} {
    upvar 1 $state_var state
    set load 0.0
    while {![at_end $state]} {
        switch -- [peek $state] {
            *C {
                next_token state
                value state [entry_token state *CONN *C] "coordinate"
                value state [entry_token state *CONN *C] "coordinate"
            }
            *L {
                next_token state
                set line [peek_line $state]
                set written [entry_token state *CONN *L]
                set load [value state $written "pin load" $c_unit]
                check_capacitance $state $load $written "the pin load (*L)" $line
            }
            *S {
                next_token state
                value state [entry_token state *CONN *S] "slew"
                value state [entry_token state *CONN *S] "slew"
            }
            *D {
                next_token state
                entry_token state *CONN *D
            }
            default {
                return $load
            }
        }
    }
    return $load
}

# Grounds coupling capacitors at this net's end and hands the parts to rctree.
proc vemora::spef::assemble {state net line total pins caps couplings resistors} {
    set delimiter [dict get $state delimiter]
    set own {}
    foreach pin $pins {
        dict set own [lindex $pin 0] 1
    }
    foreach resistor $resistors {
        dict set own [lindex $resistor 1] 1
        dict set own [lindex $resistor 2] 1
    }
    foreach cap $caps {
        dict set own [lindex $cap 1] 1
    }

    set notes {}
    foreach coupling $couplings {
        lassign $coupling id first second farads id_line
        set first_own [expr {[dict exists $own $first] || [string first $net$delimiter $first] == 0}]
        set second_own [expr {[dict exists $own $second] || [string first $net$delimiter $second] == 0}]
        if {$first_own && $second_own} {
            vemora::error 1218 "[dict get $state file]:$id_line: net $net: coupling capacitor $id joins two of its own nodes, $first and $second."
        } elseif {$first_own} {
            lappend caps [list $id $first $farads]
            set other $second
        } elseif {$second_own} {
            lappend caps [list $id $second $farads]
            set other $first
        } else {
            vemora::error 1219 "[dict get $state file]:$id_line: net $net: coupling capacitor $id joins $first and $second, neither of which is on the net."
        }
        # NET:INDEX is an internal node of another net; INSTANCE:PIN is a cell
        # pin, and this section does not say which net it is on.
        set cut [string last $delimiter $other]
        if {$cut >= 0 && ![string is digit -strict [string range $other $cut+1 end]]} {
            lappend notes "coupling capacitor $id to pin $other grounded"
        } else {
            set other_net [lindex [split $other $delimiter] 0]
            lappend notes "coupling capacitor $id to net $other_net grounded"
        }
    }

    set wire_total 0.0
    foreach cap $caps {
        set wire_total [expr {$wire_total + [lindex $cap 2]}]
    }
    if {abs($wire_total - $total) > 1e-3 * max(abs($total), 1e-18)} {
        lappend notes [format "*D_NET total %.6g F differs from the sum of *CAP %.6g F" $total $wire_total]
    }

    return [dict create name $net file [dict get $state file] line $line total $total \
        pins $pins caps $caps resistors $resistors notes $notes]
}
