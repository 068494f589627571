package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

source [file join $root scripts make_cases.tcl]

set lef_dir [file join $root tests cases lef]
set case_dir [file join $root tests cases]

proc scratch_dir {} {
    close [file tempfile path vemora_cases]
    file delete $path
    file mkdir $path
    return $path
}

# ngspice runs and their cache stay out of the tree
set scratch [scratch_dir]
set env(VEMORA_CACHE) [file join $scratch cache]
set env(VEMORA_RUN_DIR) [file join $scratch run]

proc close_to {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [lindex [dict get $options -errorcode] 1] $message
}

# Reads a case SPEF as written by make_cases.tcl, one entry a line, in SI
proc read_case_spef {path} {
    set map {}
    set section header
    set result [dict create header {} pins {} caps {} resistors {}]
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [lindex $words 0]
        switch -exact -- $first {
            *T_UNIT - *C_UNIT - *R_UNIT {
                set keyword [string range $first 1 end]
                dict set result units $keyword [lindex $words 2]
                set scale($keyword) [vemora::units::spef_scale $keyword {*}[lrange $words 1 2]]
                dict set result header $first $line
            }
            *NAME_MAP { set section map }
            *D_NET {
                dict set result net [expand $map [lindex $words 1]]
                dict set result total [expr {[lindex $words 2] * $scale(C_UNIT)}]
            }
            *CONN { set section conn }
            *CAP { set section cap }
            *RES { set section res }
            *END { set section end }
            *I {
                set load ""
                set index [lsearch -exact $words *L]
                if {$index >= 0} {
                    set load [expr {[lindex $words $index+1] * $scale(C_UNIT)}]
                }
                dict lappend result pins [list [expand $map [lindex $words 1]] [lindex $words 2] $load]
            }
            default {
                switch -- $section {
                    header { dict set result header $first $line }
                    map { dict set map $first [lindex $words 1] }
                    cap {
                        dict lappend result caps [list [expand $map [lindex $words 1]] \
                            [expr {[lindex $words 2] * $scale(C_UNIT)}]]
                    }
                    res {
                        dict lappend result resistors [list [expand $map [lindex $words 1]] \
                            [expand $map [lindex $words 2]] [expr {[lindex $words 3] * $scale(R_UNIT)}]]
                    }
                    default { error "$path: unexpected line '$line'" }
                }
            }
        }
    }
    dict set result name_map $map
    return $result
}

proc expand {map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> index rest]} {
        return "[dict get $map $index]$rest"
    }
    return $name
}

proc case_names {} {
    lmap path [lsort [glob -directory $::case_dir *.spef]] {
        file rootname [file tail $path]
    }
}

# Generated cases

test cases-1 {regenerating gives files byte-identical to the committed cases} -body {
    set out [file join $scratch regenerated]
    exec [info nameofexecutable] [file join $root scripts make_cases.tcl] -out $out
    set committed {}
    foreach pattern {*.spef *.rc.sp *.load.sp} {
        lappend committed {*}[glob -nocomplain -directory $case_dir -tails $pattern]
    }
    set written {}
    foreach pattern {*.spef *.rc.sp *.load.sp} {
        lappend written {*}[glob -nocomplain -directory $out -tails $pattern]
    }
    set differ {}
    foreach name [lsort $committed] {
        if {![file exists [file join $out $name]]
                || [read_text [file join $out $name]] ne [read_text [file join $case_dir $name]]} {
            lappend differ $name
        }
    }
    list [llength $committed] [expr {[lsort $committed] eq [lsort $written]}] $differ
} -result {39 1 {}}

test cases-2 {thirteen cases in the five families} -body {
    case_names
} -result {balanced_1 balanced_2 balanced_3 line_met1 line_met3 single stiff_1 stiff_2 stiff_3 stiff_4\
 unbalanced_1 unbalanced_2 unbalanced_3}

test cases-3 {the wire C of every .rc.sp equals the SPEF *D_NET total and the *CAP sum} -body {
    set wrong {}
    foreach name [case_names] {
        set spef [read_case_spef [file join $case_dir $name.spef]]
        set rc [vemora::rcnet::read_rc [file join $case_dir $name.rc.sp]]
        set rc_sum 0.0
        foreach capacitor [dict get $rc capacitors] {
            set rc_sum [expr {$rc_sum + [lindex $capacitor 2]}]
        }
        set cap_sum 0.0
        foreach cap [dict get $spef caps] {
            set cap_sum [expr {$cap_sum + [lindex $cap 1]}]
        }
        if {![close_to $rc_sum [dict get $spef total] 1e-8] || ![close_to $cap_sum [dict get $spef total] 1e-8]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test cases-4 {pin loads are in *CONN *L and .load.sp, equal, on every input pin} -body {
    set wrong {}
    foreach name [case_names] {
        set spef [read_case_spef [file join $case_dir $name.spef]]
        set loads [vemora::rcnet::read_rc [file join $case_dir $name.rc.sp] [file join $case_dir $name.load.sp]]
        set wire [llength [dict get [vemora::rcnet::read_rc [file join $case_dir $name.rc.sp]] capacitors]]
        set pin_caps {}
        foreach capacitor [lrange [dict get $loads capacitors] $wire end] {
            lassign $capacitor element node farads
            if {![string match Cpin_* $element]} {
                lappend wrong "$name $element"
            }
            dict set pin_caps $node $farads
        }
        set inputs 0
        foreach pin [dict get $spef pins] {
            lassign $pin pin_name direction load
            if {$direction ne "I"} {
                continue
            }
            incr inputs
            set node [vemora::rcnet::node_name $pin_name]
            if {$load eq "" || ![dict exists $pin_caps $node] || ![close_to $load [dict get $pin_caps $node] 1e-8]} {
                lappend wrong "$name $pin_name"
            }
        }
        if {$inputs != [dict size $pin_caps] || $inputs == 0} {
            lappend wrong "$name count"
        }
    }
    set wrong
} -result {}

test cases-5 {pin loads never reach *CAP or .rc.sp: another load changes only *L and .load.sp} -body {
    set tech [vemora::kit::read_lef [vemora::kit::tech_lef]]
    set cases [vemora::cases::build $tech $vemora::cases::default_seed]
    set first [file join $scratch load_1f]
    set second [file join $scratch load_3f]
    vemora::cases::write $first $cases 1e-15 "one"
    vemora::cases::write $second $cases 3e-15 "three"
    set changed {}
    foreach case $cases {
        set name [dict get $case name]
        foreach suffix {.spef .rc.sp .load.sp} {
            set a [read_text [file join $first $name$suffix]]
            set b [read_text [file join $second $name$suffix]]
            if {$suffix eq ".spef"} {
                regsub -all {\*L \S+} $a {*L -} a
                regsub -all {\*L \S+} $b {*L -} b
            }
            if {$a ne $b} {
                lappend changed $suffix
            }
        }
    }
    lsort -unique $changed
} -result {.load.sp}

test cases-6 {headers: every unit combination, KOHM on four or more, the name map on about half} -body {
    set combinations {}
    set kohm 0
    set mapped 0
    set headers {}
    foreach name [case_names] {
        set spef [read_case_spef [file join $case_dir $name.spef]]
        set units [dict get $spef units]
        dict incr combinations "[dict get $units T_UNIT] [dict get $units C_UNIT] [dict get $units R_UNIT]"
        if {[dict get $units R_UNIT] eq "KOHM"} {
            incr kohm
        }
        if {[dict size [dict get $spef name_map]] > 0} {
            incr mapped
        }
        if {[dict get $spef header *DESIGN] ne "*DESIGN \"$name\""} {
            lappend headers "$name *DESIGN"
        }
        dict for {keyword line} [dict get $spef header] {
            if {$keyword ni {*DESIGN *T_UNIT *C_UNIT *R_UNIT}} {
                lappend headers $line
            }
        }
    }
    list [dict size $combinations] [expr {$kohm >= 4}] [expr {$mapped >= 5 && $mapped <= 8}] {*}[lsort -unique $headers]
} -result {8 1 1 {*BUS_DELIMITER [ ]} {*DATE "not recorded"} {*DELIMITER :} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /}\
 {*L_UNIT 1 HENRY} {*PROGRAM "make_cases.tcl"} {*SPEF "IEEE 1481-1998"} {*VENDOR "Vemora"} {*VERSION "0.1"}}

test cases-7 {one driver, sram0:dout0[0], and SPICE node names from the SPEF names} -body {
    set wrong {}
    foreach name [case_names] {
        set spef [read_case_spef [file join $case_dir $name.spef]]
        set drivers [lsearch -all -inline -index 1 [dict get $spef pins] O]
        if {$drivers ne [list [list sram0:dout0\[0\] O {}]]} {
            lappend wrong "$name driver"
        }
        set expected {}
        foreach resistor [dict get $spef resistors] {
            lassign $resistor first second
            dict set expected [vemora::rcnet::node_name $first] 1
            dict set expected [vemora::rcnet::node_name $second] 1
        }
        set rc [vemora::rcnet::read_rc [file join $case_dir $name.rc.sp] [file join $case_dir $name.load.sp]]
        if {[lsort [dict get $rc nodes]] ne [lsort [dict keys $expected]]
                || [dict get $rc driver] ne "sram0_dout0_0_"} {
            lappend wrong "$name nodes"
        }
    }
    set wrong
} -result {}

test cases-8 {family shapes: 20 line segments, the single case is one R and one C} -body {
    set results {}
    foreach name {line_met1 line_met3 single} {
        set rc [vemora::rcnet::read_rc [file join $case_dir $name.rc.sp]]
        lappend results [llength [dict get $rc resistors]] [llength [dict get $rc capacitors]] [llength [dict get $rc nodes]]
    }
    set single [vemora::rcnet::read_rc [file join $case_dir single.rc.sp]]
    lappend results [lindex [dict get $single capacitors] 0 1]
} -result {20 21 21 20 21 21 1 1 2 u1_a}

test cases-9 {a seed that is not an integer fails, and so does an unknown option} -body {
    set tech [vemora::kit::read_lef [file join $lef_dir small.lef]]
    list [refusal {vemora::cases::build $tech 1.5}] \
        [catch {exec [info nameofexecutable] [file join $root scripts make_cases.tcl] -outdir x} message] $message
} -result {{1713 {ERROR 1713: seed '1.5' is not an integer.}} 1 {make_cases: ERROR 1002: make_cases: unknown option -outdir (usage: make_cases ?-out DIR? ?-seed N?).}}

test cases-10 {the same seed builds the same nets, another seed others} -body {
    set tech [vemora::kit::read_lef [vemora::kit::tech_lef]]
    set first [vemora::cases::build $tech 1]
    set again [vemora::cases::build $tech 1]
    set other [vemora::cases::build $tech 2]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
