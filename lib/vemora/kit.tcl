# Files of the sky130 kit under PDK_ROOT: corners, technology LEF and cell netlists

namespace eval vemora::kit {
    variable default_kit sky130A
    variable library sky130_fd_sc_hd
    variable receiver sky130_fd_sc_hd__buf_1

    # Routing levels from the cell pins up. Cut k joins level k-1 to level k.
    variable levels {li1 met1 met2 met3 met4}
    variable cuts {{} mcon via via2 via3}
}

# Kit paths

proc vemora::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        vemora::error 1701 "PDK_ROOT is not set, so the kit cannot be found."
    }
    return $::env(PDK_ROOT)
}

proc vemora::kit::kit_path {kit args} {
    set root [pdk_root]
    if {![file isdirectory [file join $root $kit]]} {
        vemora::error 1702 "kit $kit is not installed under $root."
    }
    return [file join $root $kit {*}$args]
}

# A file of the standard-cell library in KIT (the default kit if empty)
proc vemora::kit::library_path {kit args} {
    variable default_kit
    variable library
    if {$kit eq ""} {
        set kit $default_kit
    }
    kit_path $kit libs.ref $library {*}$args
}

proc vemora::kit::tech_lef {{kit ""}} {
    variable library
    library_path $kit techlef ${library}__nom.tlef
}

proc vemora::kit::cell_netlist {{kit ""}} {
    variable library
    library_path $kit spice $library.spice
}

proc vemora::kit::cell_lef {{kit ""}} {
    variable library
    library_path $kit lef $library.lef
}

# Model corners

# The corner's .param lines and its .include files with absolute paths, so a
# deck can include them directly instead of loading the whole library with .lib
proc vemora::kit::corner_lines {corner} {
    variable default_kit
    set library [file join [pdk_root] $default_kit libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        vemora::error 1611 "kit model library $library does not exist."
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set directory [file dirname $library]
    set inside 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$command eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $corner} {
                set inside 1
            }
            continue
        }
        switch -- $command {
            .endl {
                break
            }
            .param {
                lappend result [string trim $line]
            }
            .include - .inc {
                set file [string trim [lindex $words 1] {"'}]
                lappend result ".include [file normalize [file join $directory $file]]"
            }
        }
    }
    if {!$inside} {
        vemora::error 1612 "corner $corner is not a section of $library."
    }
    return $result
}

# Technology LEF

# LEF tokens in order. Quoted strings stay whole and "#" starts a comment.
proc vemora::kit::lef_tokens {text} {
    set tokens {}
    foreach line [split $text \n] {
        foreach token [regexp -all -inline {"[^"]*"|#.*$|;|[^\s;"#]+} $line] {
            if {[string index $token 0] ne "#"} {
                lappend tokens $token
            }
        }
    }
    return $tokens
}

# Reads the wire and via figures of met1 to met4 from a technology LEF.
# Returns a dict layer -> dict: routing layers get width (um), rpersq
# (ohm/sq), cpersqdist (pF/um^2) and edgecap (pF/um), cut layers resistance
# (ohm per cut). A layer or an attribute that is missing is an error.
proc vemora::kit::read_lef {path} {
    variable levels
    variable cuts
    if {![file isfile $path]} {
        vemora::error 1703 "technology LEF $path does not exist."
    }
    set channel [open $path r]
    set tokens [lef_tokens [read $channel]]
    close $channel

    # statements of every LAYER block, other blocks skipped
    set layers {}
    set count [llength $tokens]
    set position 0
    while {$position < $count} {
        set word [lindex $tokens $position]
        incr position
        switch -- $word {
            LAYER {
                set name [lindex $tokens $position]
                incr position
                set statements {}
                set statement {}
                while 1 {
                    if {$position >= $count} {
                        vemora::error 1704 "technology LEF $path: layer $name has no END $name."
                    }
                    set token [lindex $tokens $position]
                    incr position
                    if {$token eq "END" && [llength $statement] == 0} {
                        set closing [lindex $tokens $position]
                        if {$closing ne $name} {
                            vemora::error 1704 "technology LEF $path: layer $name ends with END $closing."
                        }
                        incr position
                        break
                    }
                    if {$token eq ";"} {
                        lappend statements $statement
                        set statement {}
                    } else {
                        lappend statement $token
                    }
                }
                dict set layers $name $statements
            }
            UNITS - PROPERTYDEFINITIONS - SITE - VIA - VIARULE - MACRO - NONDEFAULTRULE {
                set name [expr {$word in {UNITS PROPERTYDEFINITIONS} ? $word : [lindex $tokens $position]}]
                while {$position < $count && !([lindex $tokens $position] eq "END"
                        && [lindex $tokens $position+1] eq $name)} {
                    incr position
                }
                incr position 2
            }
            default {
                while {$position < $count && [lindex $tokens $position-1] ne ";"} {
                    incr position
                }
            }
        }
    }

    set routing {
        width      {WIDTH}
        rpersq     {RESISTANCE RPERSQ}
        cpersqdist {CAPACITANCE CPERSQDIST}
        edgecap    {EDGECAPACITANCE}
    }
    set result {}
    foreach layer [lrange $levels 1 end] cut [lrange $cuts 1 end] {
        foreach {name attributes} [list $layer $routing $cut {resistance RESISTANCE}] {
            if {![dict exists $layers $name]} {
                vemora::error 1705 "technology LEF $path has no layer $name."
            }
            foreach {key words} $attributes {
                set size [llength $words]
                set found ""
                foreach statement [dict get $layers $name] {
                    if {[llength $statement] == $size + 1 && [lrange $statement 0 end-1] eq $words} {
                        set found [lindex $statement end]
                        break
                    }
                }
                if {$found eq ""} {
                    vemora::error 1706 "technology LEF $path: layer $name has no $words."
                }
                if {![string is double -strict $found] || $found <= 0} {
                    vemora::error 1707 "technology LEF $path: layer $name $words '$found' is not a positive number."
                }
                dict set result $name $key [expr {double($found)}]
            }
        }
    }
    return $result
}

# Wire R (ohm) and C (F) of a straight piece of minimum-width wire
proc vemora::kit::wire_rc {tech layer length} {
    if {![dict exists $tech $layer width]} {
        vemora::error 1708 "no wire figures for layer $layer."
    }
    dict with tech $layer {
        set ohms [expr {$rpersq * $length / $width}]
        set farads [expr {($cpersqdist * $width * $length + 2.0 * $edgecap * $length) * 1e-12}]
    }
    return [list $ohms $farads]
}

# Resistance of the cuts between two routing levels
proc vemora::kit::via_ohms {tech from to} {
    variable levels
    variable cuts
    set low [lsearch -exact $levels $from]
    set high [lsearch -exact $levels $to]
    if {$low < 0 || $high < 0} {
        vemora::error 1708 "no via figures between $from and $to."
    }
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    set ohms 0.0
    for {set level [expr {$low + 1}]} {$level <= $high} {incr level} {
        set ohms [expr {$ohms + [dict get $tech [lindex $cuts $level] resistance]}]
    }
    return $ohms
}

# Cell netlists

# Lines of subcircuit name from .subckt to .ends, as they stand in the file.
# The kit netlist writes sizes such as w=520000u, which is 0.52 under the
# models' scale=1.0u, so nothing is rescaled.
proc vemora::kit::subckt_lines {path name} {
    if {![file isfile $path]} {
        vemora::error 1709 "cell netlist $path does not exist."
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set wanted [string tolower $name]
    set found {}
    set inside 0
    set closed 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $wanted} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {[lindex $words 0] eq ".ends"} {
                set closed 1
                break
            }
        }
    }
    if {!$closed} {
        vemora::error 1710 "cell netlist $path has no complete subcircuit $name."
    }
    return $found
}

# The receiver subcircuit and one instance of it on input a, output left open
proc vemora::kit::receiver_lines {{kit ""}} {
    variable receiver
    set lines [subckt_lines [cell_netlist $kit] $receiver]
    # pin order A VGND VNB VPB VPWR X
    lappend lines "Xdut a 0 0 vpwr vpwr x $receiver"
    return [join $lines \n]
}

# Cell areas

# Area in um^2 of macro NAME from the SIZE of its LEF MACRO block. The cell
# LEF runs to several MB, so lines are scanned only inside that block.
proc vemora::kit::cell_area {name {path ""}} {
    if {$path eq ""} {
        set path [cell_lef]
    }
    if {![file isfile $path]} {
        vemora::error 1715 "cell LEF $path does not exist."
    }
    set channel [open $path r]
    set inside 0
    set size {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $name}]
            continue
        }
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $name} {
            break
        }
        if {[lindex $words 0] eq "SIZE"} {
            set size $words
            break
        }
    }
    close $channel
    if {!$inside} {
        vemora::error 1716 "cell LEF $path has no MACRO $name."
    }
    lassign $size keyword width by height
    if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
        vemora::error 1717 "cell LEF $path: MACRO $name has no SIZE W BY H."
    }
    expr {$width * $height}
}
