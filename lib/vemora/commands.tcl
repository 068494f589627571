# User commands

namespace eval vemora::commands {
    variable nets
    array set nets {}
    namespace export read_spef report_moments report_delays
}

vemora::define_cmd_args read_spef {[-verbose] FILE}

# Notes go to standard error, so a report that follows stays clean. A read
# prints one summary line; -verbose adds every note of every net.
proc vemora::commands::read_spef {args} {
    variable nets
    vemora::parse_key_args read_spef args keys {} flags {-verbose}
    vemora::check_argc_eq1 read_spef $args
    set path [lindex $args 0]
    set names {}
    set grounded 0
    set grounded_nets 0
    set other_notes 0
    foreach net [vemora::spef::read $path] {
        set tree [vemora::rctree::build $net]
        set name [dict get $tree name]
        if {[info exists nets($name)]} {
            vemora::warn 1010 "net $name read again from $path, replacing the earlier one."
        }
        set nets($name) $tree
        set coupling 0
        foreach note [dict get $tree notes] {
            if {[string match "coupling capacitor *" $note]} {
                incr coupling
            } else {
                incr other_notes
            }
            if {[info exists flags(-verbose)]} {
                puts stderr "vemora: note: net $name: $note"
            }
        }
        incr grounded $coupling
        if {$coupling > 0} {
            incr grounded_nets
        }
        lappend names $name
    }
    set summary "vemora: $path: [count [llength $names] net] read, [count $grounded {coupling capacitor}] grounded on [count $grounded_nets net]"
    if {$other_notes > 0} {
        append summary ", [count $other_notes {other note}]"
    }
    if {($grounded > 0 || $other_notes > 0) && ![info exists flags(-verbose)]} {
        append summary " (read_spef -verbose lists them)"
    }
    puts stderr $summary
    return $names
}

vemora::define_cmd_args report_moments \
    {-net NET [-nodes LIST] [-driver_resistance R] [-format table|csv]}

proc vemora::commands::report_moments {args} {
    vemora::parse_key_args report_moments args keys {-net -nodes -driver_resistance -format}
    vemora::check_argc_eq0 report_moments $args
    set tree [net_tree report_moments keys]
    lassign [report_options report_moments keys] format driver_resistance
    set nodes [node_list report_moments $tree keys]

    set moments [vemora::moments::compute $tree -driver_resistance $driver_resistance]
    set sources [vemora::rctree::source_nodes $tree $driver_resistance]
    set lines {}
    if {$format eq "csv"} {
        lappend lines "node,depth,m0,m1,m2,m3"
        foreach node $nodes {
            lassign [dict get $moments $node] m0 m1 m2 m3
            # the + 0.0 turns the -0 of source nodes into 0
            lappend lines [format "%s,%d,%.12g,%.12g,%.12g,%.12g" \
                [csv_field $node] [dict get $tree depth $node] \
                [expr {$m0 + 0.0}] [expr {$m1 + 0.0}] [expr {$m2 + 0.0}] [expr {$m3 + 0.0}]]
        }
    } else {
        set width [node_width $nodes]
        lappend lines [format "%-${width}s %5s %4s %12s %12s %12s" node depth m0 "m1 (s)" "m2 (s2)" "m3 (s3)"]
        foreach node $nodes {
            lassign [dict get $moments $node] m0 m1 m2 m3
            set line [format "%-${width}s %5d %4.3g %12.5e %12.5e %12.5e" \
                $node [dict get $tree depth $node] \
                [expr {$m0 + 0.0}] [expr {$m1 + 0.0}] [expr {$m2 + 0.0}] [expr {$m3 + 0.0}]]
            if {$node in $sources} {
                append line "  source node, left out"
            }
            lappend lines $line
        }
    }
    set text [join $lines \n]
    puts $text
    return
}

vemora::define_cmd_args report_delays \
    {-net NET -metric elmore|pade|two_pole -input step|ramp [-transition T] -alphas LIST [-nodes LIST] [-driver_resistance R] [-format table|csv]}

# Elmore gives the single-pole root at every alpha and T_D itself at 0.5
# (metric elmore_td). Pade and Elmore give the root only; a flagged Pade
# node and a source node print their class in place of the root.
proc vemora::commands::report_delays {args} {
    vemora::parse_key_args report_delays args keys \
        {-net -metric -input -transition -alphas -nodes -driver_resistance -format}
    vemora::check_argc_eq0 report_delays $args
    set tree [net_tree report_delays keys]
    foreach key {-metric -input -alphas} {
        if {![info exists keys($key)]} {
            vemora::error 1014 "report_delays needs $key (usage: [vemora::cmd_usage report_delays])."
        }
    }
    set metric $keys(-metric)
    vemora::check_one_of report_delays -metric $metric {elmore pade two_pole}
    vemora::check_one_of report_delays -input $keys(-input) {step ramp}
    if {$keys(-input) eq "ramp"} {
        vemora::error 1015 "report_delays -input ramp: saturated-ramp responses are not built yet."
    }
    if {[info exists keys(-transition)]} {
        vemora::error 1016 "report_delays -transition applies to -input ramp only."
    }
    set alphas $keys(-alphas)
    if {[llength $alphas] == 0} {
        vemora::error 1017 "report_delays -alphas is empty."
    }
    foreach alpha $alphas {
        vemora::response::check_alpha $alpha
    }
    lassign [report_options report_delays keys] format driver_resistance
    set nodes [node_list report_delays $tree keys]

    set moments [vemora::moments::compute $tree -driver_resistance $driver_resistance]
    set sources [vemora::rctree::source_nodes $tree $driver_resistance]
    set rows {}
    foreach node $nodes {
        if {$node in $sources} {
            foreach alpha $alphas {
                lappend rows [list $node $alpha $metric {} {} source]
            }
            continue
        }
        set model [vemora::[string map {_ {}} $metric]::model [dict get $moments $node]]
        foreach alpha $alphas {
            if {[dict get $model status] ne "ok"} {
                lappend rows [list $node $alpha $metric {} {} [dict get $model status]]
                continue
            }
            set root [vemora::response::step_root $model $alpha]
            if {$metric eq "two_pole"} {
                set explicit [vemora::response::explicit_step $model $alpha]
                lappend rows [list $node $alpha $metric [dict get $explicit t1] [dict get $explicit tnr] $root]
            } else {
                lappend rows [list $node $alpha $metric {} {} $root]
            }
            if {$metric eq "elmore" && $alpha == 0.5} {
                lappend rows [list $node $alpha elmore_td {} {} [dict get $model td]]
            }
        }
    }

    set lines {}
    if {$format eq "csv"} {
        lappend lines "node,alpha,metric,t1,tnr,root"
        foreach row $rows {
            lassign $row node alpha name t1 tnr root
            lappend lines [join [list [csv_field $node] $alpha $name [number $t1 %.12g] [number $tnr %.12g] [number $root %.12g]] ,]
        }
    } else {
        set width [node_width $nodes]
        lappend lines [format "%-${width}s %5s %-10s %10s %10s %12s" node alpha metric "t1 (s)" "tnr (s)" "root (s)"]
        foreach row $rows {
            lassign $row node alpha name t1 tnr root
            lappend lines [format "%-${width}s %5s %-10s %10s %10s %12s" $node $alpha $name \
                [table_cell $t1] [table_cell $tnr] [table_cell $root]]
        }
    }
    puts [join $lines \n]
    return
}

# -format (table unless given) and -driver_resistance (0 unless given)
proc vemora::commands::report_options {cmd keys_var} {
    upvar 1 $keys_var keys
    set format table
    if {[info exists keys(-format)]} {
        set format $keys(-format)
        vemora::check_one_of $cmd -format $format {table csv}
    }
    set driver_resistance 0.0
    if {[info exists keys(-driver_resistance)]} {
        set driver_resistance $keys(-driver_resistance)
        vemora::check_nonnegative_float $cmd -driver_resistance $driver_resistance
    }
    list $format $driver_resistance
}

# The nodes of -nodes, each checked, or every node of the tree
proc vemora::commands::node_list {cmd tree keys_var} {
    upvar 1 $keys_var keys
    if {![info exists keys(-nodes)]} {
        return [dict get $tree order]
    }
    set nodes {}
    foreach node $keys(-nodes) {
        if {![dict exists $tree parent $node]} {
            vemora::error 1012 "$cmd: net [dict get $tree name] has no node $node."
        }
        lappend nodes $node
    }
    return $nodes
}

# Table column for node names: 24 characters, or the longest name
proc vemora::commands::node_width {nodes} {
    set width 24
    foreach node $nodes {
        set width [expr {max($width, [string length $node])}]
    }
    return $width
}

proc vemora::commands::number {value pattern} {
    if {[string is double -strict $value]} {
        return [format $pattern [expr {$value + 0.0}]]
    }
    return $value
}

# A time in engineering notation; a blank or a flag word as it is
proc vemora::commands::table_cell {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    vemora::units::eng $value
}

proc vemora::commands::net_tree {cmd keys_var} {
    variable nets
    upvar 1 $keys_var keys
    if {![info exists keys(-net)]} {
        vemora::error 1011 "$cmd needs -net NET."
    }
    if {![info exists nets($keys(-net))]} {
        vemora::error 1013 "$cmd: net $keys(-net) has not been read."
    }
    return $nets($keys(-net))
}

proc vemora::commands::count {number noun} {
    expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}
}

proc vemora::commands::csv_field {text} {
    if {[regexp {[,"\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}
