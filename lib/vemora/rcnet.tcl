# SPICE RC netlists of one net and their Elmore delays

namespace eval vemora::rcnet {}

# Node names

proc vemora::rcnet::node_name {name} {
    return [regsub -all {[^a-z0-9_]} [string tolower $name] _]
}

# SPICE values

proc vemora::rcnet::parse_value {text} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$} $text -> number suffix]} {
        return -code error "'$text' is not a SPICE value"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } else {
        switch -- [string index $suffix 0] {
            f {set scale 1e-15}
            p {set scale 1e-12}
            n {set scale 1e-9}
            u {set scale 1e-6}
            m {set scale 1e-3}
            k {set scale 1e3}
            g {set scale 1e9}
            t {set scale 1e12}
        }
    }
    set value [expr {[vemora::units::decimal $number] * $scale}]
    if {!(abs($value) < Inf)} {
        return -code error "'$text' is not a finite SPICE value"
    }
    return $value
}

# RC netlist reader

proc vemora::rcnet::read_rc {path {load_path ""}} {
    set files [list $path]
    if {$load_path ne ""} {
        lappend files $load_path
    }

    set driver ""
    set nodes {}
    set resistors {}
    set capacitors {}
    array set seen {0 1}

    foreach file $files {
        if {![file isfile $file]} {
            vemora::error 1601 "RC netlist $file does not exist."
        }
        set channel [open $file r]
        set lines [split [read $channel] \n]
        close $channel

        # join continuation lines, keeping the number of the first one
        set statements {}
        set number 0
        foreach line $lines {
            incr number
            if {$number == 1} {
                continue
            }
            if {[string match +* $line] && [llength $statements] > 0} {
                lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            } else {
                lappend statements [list $number $line]
            }
        }

        foreach statement $statements {
            lassign $statement number line
            set line [string trim $line]
            if {[regexp {^\*\|DRIVER\s+(\S+)\s*$} $line -> name]} {
                if {$driver ne ""} {
                    vemora::error 1603 "$file:$number names a second driver $name (the driver is already $driver)."
                }
                set driver $name
                continue
            }
            if {$line eq "" || [string match {\**} $line]} {
                continue
            }
            if {[string equal -nocase $line .end]} {
                break
            }
            regsub {\s[$;].*$} $line {} line
            set fields [regexp -all -inline {\S+} $line]
            set kind [string tolower [string index $line 0]]
            if {[llength $fields] != 4 || $kind ni {r c}} {
                vemora::error 1604 "$file:$number: cannot parse element line '$line'."
            }
            lassign $fields name a b text
            if {[catch {parse_value $text} value]} {
                vemora::error 1604 "$file:$number: cannot parse value '$text' of $name."
            }

            if {$kind eq "r"} {
                if {$value < 0} {
                    vemora::error 1606 "$file:$number: resistor $name has negative value $text."
                }
                if {$a eq "0" || $b eq "0"} {
                    vemora::error 1607 "$file:$number: resistor $name ties node [expr {$a eq "0" ? $b : $a}] to ground."
                }
                lappend resistors [list $name $a $b $value]
                set touched [list $a $b]
            } else {
                if {$a ne "0" && $b ne "0"} {
                    vemora::error 1604 "$file:$number: capacitor $name between $a and $b is not grounded."
                }
                if {$a eq "0" && $b eq "0"} {
                    vemora::error 1604 "$file:$number: capacitor $name has both ends on ground."
                }
                if {$value <= 0} {
                    vemora::error 1605 "$file:$number: capacitor $name has non-positive value $text."
                }
                set node [expr {$a eq "0" ? $b : $a}]
                lappend capacitors [list $name $node $value]
                set touched [list $node]
            }
            foreach node $touched {
                if {![info exists seen($node)]} {
                    set seen($node) 1
                    lappend nodes $node
                }
            }
        }
    }

    if {$driver eq ""} {
        vemora::error 1602 "RC netlist $path has no *|DRIVER line."
    }
    if {![info exists seen($driver)]} {
        vemora::error 1608 "driver $driver of $path is on no element."
    }

    # walk the tree from the driver
    set index 0
    foreach resistor $resistors {
        lassign $resistor name a b
        lappend adjacent($a) $index
        lappend adjacent($b) $index
        incr index
    }
    set order [list $driver]
    set via($driver) -1
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach index $adjacent($node) {
            if {$index == $via($node)} {
                continue
            }
            lassign [lindex $resistors $index] name a b
            set other [expr {$a eq $node ? $b : $a}]
            if {[info exists via($other)]} {
                vemora::error 1610 "RC netlist $path has a loop through resistor $name ($a to $b)."
            }
            set via($other) $index
            lappend order $other
        }
    }
    set floating {}
    foreach node $nodes {
        if {![info exists via($node)]} {
            lappend floating $node
        }
    }
    if {[llength $floating] > 0} {
        vemora::error 1609 "RC netlist $path: no resistor path from driver $driver to [join [lrange $floating 0 4] {, }]."
    }

    # nodes tied to the driver by 0 ohm shorts only
    array set short [list $driver 1]
    foreach node [lrange $order 1 end] {
        lassign [lindex $resistors $via($node)] name a b ohms
        set parent [expr {$a eq $node ? $b : $a}]
        if {$ohms == 0 && [info exists short($parent)]} {
            set short($node) 1
        }
    }
    set source_nodes [list $driver]
    foreach node $nodes {
        if {$node ne $driver && [info exists short($node)]} {
            lappend source_nodes $node
        }
    }

    return [dict create driver $driver nodes $nodes resistors $resistors \
        capacitors $capacitors source_nodes $source_nodes]
}

# Elmore delay of every node, from the read_rc dict alone

proc vemora::rcnet::elmore {rc} {
    set driver [dict get $rc driver]
    foreach node [dict get $rc nodes] {
        set cap($node) 0.0
    }
    foreach capacitor [dict get $rc capacitors] {
        lassign $capacitor name node farads
        set cap($node) [expr {$cap($node) + $farads}]
    }
    foreach resistor [dict get $rc resistors] {
        lassign $resistor name a b ohms
        lappend adjacent($a) $b $ohms
        lappend adjacent($b) $a $ohms
    }

    # breadth-first order with parents
    set order [list $driver]
    set parent($driver) ""
    set ohms_up($driver) 0.0
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach {other ohms} $adjacent($node) {
            if {$other ne $parent($node)} {
                set parent($other) $node
                set ohms_up($other) $ohms
                lappend order $other
            }
        }
    }

    # capacitance below each node
    foreach node $order {
        set below($node) $cap($node)
    }
    for {set position [expr {[llength $order] - 1}]} {$position > 0} {incr position -1} {
        set node [lindex $order $position]
        set up $parent($node)
        set below($up) [expr {$below($up) + $below($node)}]
    }

    set delay($driver) 0.0
    foreach node [lrange $order 1 end] {
        set delay($node) [expr {$delay($parent($node)) + $ohms_up($node) * $below($node)}]
    }
    set result {}
    foreach node [dict get $rc nodes] {
        dict set result $node $delay($node)
    }
    return $result
}
