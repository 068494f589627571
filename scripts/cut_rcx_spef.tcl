#!/usr/bin/env tclsh
# Cuts tests/fixtures/gcd_rcx_cut.spef from a full RCX SPEF (tclsh scripts/cut_rcx_spef.tcl SPEF ?OUT?)

set root [file dirname [file dirname [file normalize [info script]]]]
set origin "OpenROAD RCX on ORFS design sky130hd/gcd"

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh scripts/cut_rcx_spef.tcl SPEF ?OUT?"
    exit 2
}
set source_path [lindex $argv 0]
set out_path [file join $root tests fixtures gcd_rcx_cut.spef]
if {[llength $argv] == 2} {
    set out_path [lindex $argv 1]
}

# Names carry backslash escapes, so lines are split by regexp and never
# read as Tcl lists.
proc words {line} {
    regexp -all -inline {\S+} $line
}

proc map_index {name} {
    if {[regexp {^(\*[0-9]+)} $name -> index]} {
        return $index
    }
    return ""
}

# Sections of the full file
set channel [open $source_path r]
set lines [split [read $channel] \n]
close $channel

set header {}
set name_map {}
set ports {}
set nets {}
set part header
foreach line $lines {
    set first [lindex [words $line] 0]
    switch -- $first {
        *NAME_MAP { set part name_map; continue }
        *PORTS { set part ports; continue }
        *D_NET { set part net; set net_lines {} }
    }
    switch -- $part {
        header { lappend header $line }
        name_map { if {$first ne ""} { dict set name_map $first [lindex [words $line] 1] } }
        ports { if {$first ne ""} { dict set ports $first $line } }
        net {
            lappend net_lines $line
            if {$first eq "*END"} {
                lappend nets $net_lines
                set part between
            }
        }
    }
}
while {[string trim [lindex $header end]] eq ""} {
    set header [lrange $header 0 end-1]
}

# Traits of one net, as a dict
proc net_traits {net_lines} {
    global name_map
    set index [lindex [words [lindex $net_lines 0]] 1]
    set own [dict create]
    set pins {}
    set caps {}
    set section ""
    foreach line [lrange $net_lines 1 end] {
        set fields [words $line]
        if {[string match {\*[A-Z]*} [lindex $fields 0]] && [lindex $fields 0] ni {*P *I}} {
            set section [lindex $fields 0]
            continue
        }
        switch -- $section {
            *CONN {
                lappend pins [lrange $fields 0 2]
                dict set own [lindex $fields 1] 1
            }
            *CAP {
                lappend caps $fields
                if {[llength $fields] == 3} {
                    dict set own [lindex $fields 1] 1
                }
            }
            *RES {
                dict set own [lindex $fields 1] 1
                dict set own [lindex $fields 2] 1
            }
        }
    }

    set sinks 0
    set input_port 0
    set escapes {}
    foreach pin $pins {
        lassign $pin kind name direction
        if {($kind eq "*I" && $direction eq "I") || ($kind eq "*P" && $direction eq "O")} {
            incr sinks
        }
        if {$kind eq "*P" && $direction eq "I"} {
            set input_port 1
        }
        set mapped [map_index $name]
        if {[dict exists $name_map $mapped]} {
            lappend escapes {*}[regexp -all -inline {\\.} [dict get $name_map $mapped]]
        }
    }
    set other_first 0
    set zero 0
    foreach cap $caps {
        if {[llength $cap] == 4 && ![dict exists $own [lindex $cap 1]] && ![string match "$index:*" [lindex $cap 1]]} {
            set other_first 1
        }
        if {[lindex $cap end] == 0} {
            set zero 1
        }
    }
    set escaped [expr {{\[} in $escapes && {\$} in $escapes && {\.} in $escapes}]

    dict create index $index size [llength $net_lines] \
        "escaped pin names" $escaped \
        "coupling with the other node first" $other_first \
        "zero capacitor" $zero \
        "driven by an input port" $input_port \
        "three or more sinks" [expr {$sinks >= 3}]
}

# For each trait the shortest net that shows it
set all_traits [lmap net_lines $nets {net_traits $net_lines}]
set trait_names [lrange [dict keys [lindex $all_traits 0]] 2 end]
set picked {}
foreach trait $trait_names {
    set best ""
    foreach traits $all_traits {
        if {[dict get $traits $trait] && ($best eq "" || [dict get $traits size] < [dict get $best size])} {
            set best $traits
        }
    }
    if {$best eq ""} {
        puts stderr "cut_rcx_spef: no net of $source_path shows $trait"
        exit 1
    }
    dict lappend picked [dict get $best index] $trait
}
set chosen {}
foreach net_lines $nets traits $all_traits {
    if {[dict exists $picked [dict get $traits index]]} {
        lappend chosen $net_lines $traits
    }
}

# Name map entries and ports the kept nets use
set used_map {}
set used_ports {}
foreach {net_lines traits} $chosen {
    foreach field [words [join $net_lines]] {
        dict set used_map [map_index $field] 1
        if {[dict exists $ports $field]} {
            dict set used_ports $field 1
        }
    }
}

# Flow version
if {[catch {exec openroad -version} version]} {
    puts stderr "cut_rcx_spef: openroad -version failed: $version"
    exit 1
}
set version [string trim $version]

# Output
file mkdir [file dirname $out_path]
set out [open $out_path w]
puts $out "// Cut from $origin, OpenROAD $version, by scripts/cut_rcx_spef.tcl"
puts $out [join $header \n]
puts $out "\n*NAME_MAP"
dict for {index name} $name_map {
    if {[dict exists $used_map $index]} {
        puts $out "$index $name"
    }
}
puts $out "\n*PORTS"
dict for {port line} $ports {
    if {[dict exists $used_ports $port]} {
        puts $out $line
    }
}
foreach {net_lines traits} $chosen {
    puts $out "\n[join $net_lines \n]"
}
close $out

# What was kept and why
foreach {net_lines traits} $chosen {
    set index [dict get $traits index]
    set shown [lmap trait $trait_names {
        if {![dict get $traits $trait]} continue
        set trait
    }]
    set label $index
    if {[dict exists $name_map $index]} {
        append label " [dict get $name_map $index]"
    }
    puts "$label: picked for [join [dict get $picked $index] {, }]; shows [join $shown {, }]"
}
puts "[file size $out_path] bytes in $out_path"
