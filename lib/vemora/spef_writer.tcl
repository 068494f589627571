# SPEF writer: one RC tree as a *D_NET, in the units of a Liberty header

namespace eval vemora::spef {
    # Liberty's own default units, taken for any unit the header leaves out
    variable liberty_units {
        T_UNIT {time_unit 1e-9}
        C_UNIT {capacitive_load_unit 1e-12}
        R_UNIT {resistance_unit 1e3}
    }
}

vemora::define_cmd_args vemora::spef::write \
    {TREE PATH [-header HEADER] [-driver_pin NAME] [-sink_pins LIST] [-design NAME] [-program TEXT]}

# Writes TREE, as rctree::build returns it for a net of spef::read, to PATH
# and returns PATH
proc vemora::spef::write {tree path args} {
    vemora::write_text $path [text $tree {*}$args] 1229 "SPEF file"
}

# The SPEF text of TREE, with the options of write. A pin named without the
# ':' delimiter is written as a port of the design, and a port carries no *L,
# because in the driver view OpenSTA gives every port its load with set_load.
proc vemora::spef::text {tree args} {
    vemora::parse_key_args vemora::spef::write args keys {-header -driver_pin -sink_pins -design -program}
    vemora::check_argc_eq0 vemora::spef::write $args
    set net [dict get $tree name]
    set header [expr {[info exists keys(-header)] ? $keys(-header) : ""}]
    set design [expr {[info exists keys(-design)] ? $keys(-design) : $net}]
    set program [expr {[info exists keys(-program)] ? $keys(-program) : "Vemora"}]
    set units [unit_words $header]
    set c_scale [lindex [dict get $units C_UNIT] 2]
    set r_scale [lindex [dict get $units R_UNIT] 2]

    # names as written, after any renaming
    set names [dict create]
    foreach node [dict get $tree order] {
        dict set names $node $node
    }
    if {[info exists keys(-driver_pin)]} {
        dict set names [dict get $tree root] $keys(-driver_pin)
    }
    if {[info exists keys(-sink_pins)]} {
        set renamed $keys(-sink_pins)
        if {![string is list $renamed]} {
            vemora::error 1232 "net $net: -sink_pins '$renamed' is not a Tcl list (check its braces and quotes)."
        }
        set sinks [sink_pins $tree]
        if {[llength $renamed] != [llength $sinks]} {
            vemora::error 1225 "net $net: -sink_pins gives [llength $renamed] names, but the net has [llength $sinks] sink pins in its *CONN."
        }
        foreach sink $sinks name $renamed {
            dict set names [lindex $sink 0] $name
        }
    }
    set owners [dict create]
    set written [dict create]
    dict for {node name} $names {
        if {[dict exists $owners $name]} {
            vemora::error 1226 "net $net: nodes [dict get $owners $name] and $node would both be written as $name."
        }
        dict set owners $name $node
        dict set written $node [escape $net $name]
    }

    # *CONN, with a *PORTS line for every port
    set ports {}
    set connections {}
    foreach pin [dict get $tree pins] {
        lassign $pin node direction load
        set name [dict get $names $node]
        if {[string first : $name] < 0} {
            # a port that drives the net is an input of the design
            set direction [dict get {I O O I B B} $direction]
            lappend ports "[dict get $written $node] $direction"
            lappend connections "*P [dict get $written $node] $direction"
            continue
        }
        set line "*I [dict get $written $node] $direction"
        if {$direction eq "I" || $load > 0} {
            append line " *L [number $net "the load of pin $name" $load $c_scale C_UNIT]"
        }
        lappend connections $line
    }

    set caps {}
    set total 0.0
    foreach node [dict get $tree order] {
        set farads [dict get $tree wire_cap $node]
        if {$farads > 0} {
            set total [expr {$total + $farads}]
            lappend caps "[expr {[llength $caps] + 1}] [dict get $written $node]\
                [number $net "the capacitance at $node" $farads $c_scale C_UNIT]"
        }
    }

    set resistors {}
    foreach node [lrange [dict get $tree order] 1 end] {
        set up [dict get $tree parent $node]
        set ohms [dict get $tree resistance $node]
        if {$ohms == 0} {
            vemora::error 1231 "net $net: the resistor between $up and $node is a short of 0 ohm, which the SPEF reader refuses; join the two nodes first."
        }
        lappend resistors [format "%d %s %s %s" [expr {[llength $resistors] + 1}] \
            [dict get $written $up] [dict get $written $node] \
            [number $net "the resistance between $up and $node" $ohms $r_scale R_UNIT]]
    }

    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN [quoted -design $design]" \
        {*DATE "not recorded"} {*VENDOR "Vemora"} "*PROGRAM [quoted -program $program]" \
        "*VERSION \"[package provide vemora]\"" {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]}]
    foreach keyword {T_UNIT C_UNIT R_UNIT} {
        lassign [dict get $units $keyword] multiplier word
        lappend lines "*$keyword $multiplier $word"
    }
    lappend lines {*L_UNIT 1 HENRY} ""
    if {[llength $ports]} {
        lappend lines *PORTS {*}$ports ""
    }
    lappend lines "*D_NET [escape $net $net] [number $net "the total capacitance" $total $c_scale C_UNIT]" "" \
        *CONN {*}$connections "" *CAP {*}$caps "" *RES {*}$resistors *END

    return "[join $lines \n]\n"
}

# The sink pins of TREE, {name direction load} each, in the order of *CONN
proc vemora::spef::sink_pins {tree} {
    lmap pin [dict get $tree pins] {
        expr {[lindex $pin 1] eq "I" ? $pin : [continue]}
    }
}

# For each of T_UNIT, C_UNIT and R_UNIT: the multiplier and word written,
# the scale they read back as, and whether the unit came from HEADER or is
# Liberty's default
proc vemora::spef::unit_words {header} {
    variable liberty_units
    set units [dict create]
    dict for {keyword default} $liberty_units {
        lassign $default attribute scale
        set source default
        if {$header ne "" && [dict exists $header $attribute] && [dict get $header $attribute] ne ""} {
            set scale [dict get $header $attribute]
            set source header
        }
        lassign [unit_word $keyword $attribute $scale] multiplier word
        dict set units $keyword [list $multiplier $word \
            [vemora::units::spef_scale $keyword $multiplier $word] $source]
    }
    return $units
}

# SCALE in SI as a SPEF multiplier and word. We take the largest word not
# above the scale, so a 10 ps unit is 10 PS and not 0.01 NS.
proc vemora::spef::unit_word {keyword attribute scale} {
    if {![string is double -strict $scale] || !($scale > 0) || $scale == Inf} {
        vemora::error 1224 "the Liberty $attribute '$scale' has no SPEF *$keyword word with a positive, finite multiplier."
    }
    set words [lsort -stride 2 -index 1 -real -decreasing [dict get $vemora::units::spef_units $keyword]]
    foreach {word size} $words {
        if {$size <= $scale * (1 + 1e-12)} {
            break
        }
    }
    set multiplier [format %.15g [expr {$scale / $size}]]
    if {![vemora::units::is_decimal $multiplier] || !([vemora::units::decimal $multiplier] > 0)} {
        vemora::error 1224 "the Liberty $attribute '$scale' has no SPEF *$keyword word with a positive, finite multiplier."
    }
    list $multiplier $word
}

# VALUE in SI written in units of SCALE, with the fewest digits from 12 up
# that read back within 1e-15 of it. Moments multiply up to six values, so
# they stay well inside 1e-12 after a round trip.
proc vemora::spef::number {net what value scale keyword} {
    set quotient [expr {$value / $scale}]
    if {abs($quotient) == Inf} {
        vemora::error 1230 "net $net: $what is out of range in the *$keyword of the file."
    }
    for {set digits 12} {$digits < 17} {incr digits} {
        set text [format %.${digits}g $quotient]
        if {abs($text * $scale - $value) <= 1e-15 * abs($value)} {
            return $text
        }
    }
    format %.17g $quotient
}

# NAME with SPEF escapes. The divider, the delimiter and a bus subscript
# such as [3] at the end of a name part stay plain, as extractors write
# them; a second '/' in a row is escaped, since '//' starts a comment.
proc vemora::spef::escape {net name} {
    if {$name eq ""} {
        set reason "it is empty"
    } elseif {[string first \n $name] >= 0} {
        set reason "it holds a line break"
    } elseif {[regexp {^\*[0-9]} $name]} {
        set reason "a reader takes it for a *NAME_MAP index"
    }
    if {[info exists reason]} {
        vemora::error 1227 "net $net: the name '$name' cannot be written to SPEF, because $reason."
    }
    set text ""
    set previous ""
    foreach char [split $name ""] {
        if {[string match {[A-Za-z0-9_:]} $char] || ($char eq "/" && $previous ne "/")} {
            append text $char
        } else {
            append text \\$char
        }
        set previous $char
    }
    regsub -all {\\\[([0-9]+)\\\](?=$|[:/]|\\\[)} $text {[\1]} text
    return $text
}

proc vemora::spef::quoted {option text} {
    if {[regexp {["\n]} $text]} {
        vemora::error 1228 "$option '$text' cannot be written as a SPEF string, because it holds a quote or a line break."
    }
    return "\"$text\""
}
