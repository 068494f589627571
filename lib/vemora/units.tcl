# Unit scales of the file formats Vemora reads

namespace eval vemora::units {
    # IEEE 1481 allows exactly these unit words in a SPEF header
    variable spef_units {
        T_UNIT {NS 1e-9 PS 1e-12}
        C_UNIT {PF 1e-12 FF 1e-15}
        R_UNIT {OHM 1.0 KOHM 1e3}
        L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6}
    }

    # Tcl's own double parser also takes Inf, NaN, 0x64 and 1e400 (as Inf),
    # so numbers from files and the command line must match this first.
    variable decimal_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# 1 where TEXT is a plain decimal number that reads as a finite double
proc vemora::units::is_decimal {text} {
    variable decimal_re
    if {![regexp $decimal_re $text]} {
        return 0
    }
    expr {abs([decimal $text]) < Inf}
}

# TEXT, a plain decimal, as a double. Tcl 8.6 takes a leading zero for an
# octal prefix (010 is 8, 09 an error), so leading zeros are dropped first.
proc vemora::units::decimal {text} {
    expr {double([regsub {^([-+]?)0+(?=[0-9])} $text {\1}])}
}

# 1 where TEXT, a number, has a digit other than 0 before any exponent and
# still reads as 0, as 1e-400 does
proc vemora::units::underflows {text} {
    expr {[regexp {^[^eE]*[1-9]} $text] && [decimal $text] == 0}
}

# SI value of one header unit, for example "T_UNIT 1 PS" -> 1e-12
proc vemora::units::spef_scale {keyword number unit} {
    variable spef_units
    if {![dict exists $spef_units $keyword]} {
        vemora::error 1101 "unknown SPEF unit keyword *$keyword."
    }
    set words [dict get $spef_units $keyword]
    if {![dict exists $words $unit]} {
        vemora::error 1102 "*$keyword unit '$unit' is not one of [join [dict keys $words] {, }]."
    }
    if {![is_decimal $number] || [decimal $number] <= 0} {
        vemora::error 1103 "*$keyword multiplier '$number' is not a positive finite decimal."
    }
    set scale [expr {[decimal $number] * [dict get $words $unit]}]
    if {$scale == Inf} {
        vemora::error 1103 "*$keyword $number $unit is out of range."
    }
    return $scale
}

# Engineering notation for tables, e.g. 1.234e-11 s -> "12.34p"
proc vemora::units::eng {value {digits 4}} {
    if {$value == 0} {
        return "0"
    }
    set prefixes {-18 a -15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G}
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    if {$exponent < -18} {set exponent -18}
    if {$exponent > 9} {set exponent 9}
    set mantissa [expr {$value / pow(10, $exponent)}]
    return "[format %.${digits}g $mantissa][dict get $prefixes $exponent]"
}
