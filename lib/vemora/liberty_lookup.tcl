# Bilinear lookup in a Liberty table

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
