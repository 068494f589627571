# SPICE deck templates with {name} fields

namespace eval vemora::template {}

# Fills every {name} field of the template at path from the dict values.
# Every field must get a value and every value must have a field.
proc vemora::template::fill {path values} {
    if {![file isfile $path]} {
        vemora::error 1501 "template $path does not exist."
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set title [lindex [split $text \n] 0]
    if {[string trim $title] eq "" || [string match .* [string trimleft $title]]} {
        vemora::error 1502 "template $path has no title line (line 1 is blank or a dot command)."
    }

    set fields {}
    foreach {match name} [regexp -all -inline {\{([a-z_][a-z0-9_]*)\}} $text] {
        if {$name ni $fields} {
            lappend fields $name
        }
    }

    dict for {name value} $values {
        if {$name ni $fields} {
            vemora::error 1503 "template $path has no field {$name} for the value given."
        }
    }
    set mapping {}
    foreach name $fields {
        if {![dict exists $values $name]} {
            vemora::error 1504 "template $path field {$name} is left unfilled."
        }
        lappend mapping "{$name}" [dict get $values $name]
    }

    # string map makes one pass, so a value that itself holds {name} stays as given
    return [string map $mapping $text]
}
