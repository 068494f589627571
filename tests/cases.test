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

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of small.lef with edits (a string map), in the scratch folder
proc edited_lef {name mapping} {
    set text [read_text [file join $::lef_dir small.lef]]
    foreach {from to} $mapping {
        if {[string first $from $text] < 0} {
            error "small.lef has no '$from'"
        }
    }
    return [write_text [file join $::scratch $name.lef] [string map $mapping $text]]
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

# Technology LEF reader

test lef-1 {every figure of the made-up LEF is read, the first WIDTH wins} -body {
    vemora::cases::read_lef [file join $lef_dir small.lef]
} -result {met1 {width 0.16 rpersq 0.1 cpersqdist 2.6e-5 edgecap 4.1e-5} mcon {resistance 8.5}\
 met2 {width 0.18 rpersq 0.11 cpersqdist 1.7e-5 edgecap 3.8e-5} via {resistance 4.0}\
 met3 {width 0.32 rpersq 0.05 cpersqdist 1.2e-5 edgecap 4.2e-5} via2 {resistance 3.0}\
 met4 {width 0.34 rpersq 0.045 cpersqdist 8e-6 edgecap 3.6e-5} via3 {resistance 2.5}}

test lef-2 {a layer without RESISTANCE RPERSQ fails naming layer and attribute} -body {
    refusal {vemora::cases::read_lef [file join $lef_dir no_rpersq.lef]}
} -match glob -result {1706 {ERROR 1706: technology LEF */no_rpersq.lef: layer met2 has no RESISTANCE RPERSQ.}}

test lef-3 {a layer without EDGECAPACITANCE fails naming layer and attribute} -body {
    refusal {vemora::cases::read_lef [file join $lef_dir no_edgecap.lef]}
} -match glob -result {1706 {ERROR 1706: technology LEF */no_edgecap.lef: layer met3 has no EDGECAPACITANCE.}}

test lef-4 {a cut layer without RESISTANCE fails} -body {
    refusal {vemora::cases::read_lef [edited_lef no_via_res {"RESISTANCE 3 ;" ""}]}
} -match glob -result {1706 {*layer via2 has no RESISTANCE.}}

test lef-5 {a missing LEF fails} -body {
    refusal {vemora::cases::read_lef [file join $lef_dir absent.lef]}
} -match glob -result {1703 {ERROR 1703: technology LEF */absent.lef does not exist.}}

test lef-6 {a missing layer fails} -body {
    refusal {vemora::cases::read_lef [edited_lef no_via3 {"LAYER via3" "LAYER via9" "END via3" "END via9"}]}
} -match glob -result {1705 {*no_via3.lef has no layer via3.}}

test lef-7 {a garbled figure fails} -body {
    refusal {vemora::cases::read_lef [edited_lef garbled {"RPERSQ 0.1 ;" "RPERSQ 0.1x ;"}]}
} -match glob -result {1707 {*layer met1 RESISTANCE RPERSQ '0.1x' is not a positive number.}}

test lef-8 {a zero figure fails, the smallest positive one is read} -body {
    set zero [refusal {vemora::cases::read_lef [edited_lef zero {"EDGECAPACITANCE 36E-6" "EDGECAPACITANCE 0"}]}]
    set tiny [vemora::cases::read_lef [edited_lef tiny {"EDGECAPACITANCE 36E-6" "EDGECAPACITANCE 1e-300"}]]
    list $zero [dict get $tiny met4 edgecap]
} -match glob -result {{1707 {*layer met4 EDGECAPACITANCE '0' is not a positive number.}} 1e-300}

test lef-9 {a layer cut off by the end of the file, or closed by another name, fails} -body {
    set text [read_text [file join $lef_dir small.lef]]
    set cut [write_text [file join $scratch cut.lef] [string range $text 0 [string first "END met4" $text]-1]]
    list [refusal {vemora::cases::read_lef $cut}] \
        [refusal {vemora::cases::read_lef [edited_lef wrong_end {"END met2" "END met9"}]}]
} -match glob -result {{1704 {*layer met4 has no END met4.}} {1704 {*layer met2 ends with END met9.}}}

test lef-10 {the kit LEF gives the met1 figures it states} -body {
    dict get [vemora::cases::read_lef [vemora::cases::tech_lef]] met1
} -result {width 0.14 rpersq 0.125 cpersqdist 2.57784e-5 edgecap 4.0567e-5}

test kit-1 {a wrong kit fails naming it} -body {
    list [refusal {vemora::cases::tech_lef nokit}] [refusal {vemora::cases::cell_netlist nokit}]
} -match glob -result {{1702 {ERROR 1702: kit nokit is not installed under *.}} {1702 {*kit nokit*}}}

test kit-2 {without PDK_ROOT the kit cannot be found} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    refusal {vemora::cases::tech_lef}
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1701 {ERROR 1701: PDK_ROOT is not set, so the kit cannot be found.}}

# Wire R and C

test wire-1 {100 um of met1 against the hand calculation from the kit LEF} -body {
    # R = 0.125 ohm/sq * 100 um / 0.14 um
    # C = (25.7784e-6 pF/um^2 * 0.14 um * 100 um + 2 * 40.567e-6 pF/um * 100 um) = 8.4742976e-3 pF
    lassign [vemora::cases::wire_rc [vemora::cases::read_lef [vemora::cases::tech_lef]] met1 100] ohms farads
    list [close_to $ohms 89.28571428571429] [close_to $farads 8.4742976e-15] [format %.9g $ohms] [format %.9g $farads]
} -result {1 1 89.2857143 8.4742976e-15}

test wire-2 {via stacks add the cuts between two levels, in either order} -body {
    set tech [vemora::cases::read_lef [vemora::cases::tech_lef]]
    lmap {from to} {met3 li1 li1 met3 met1 met1 met4 met2 met2 met4} {
        format %.6g [vemora::cases::via_ohms $tech $from $to]
    }
} -result {17.21 17.21 0 6.82 6.82}

test wire-3 {a layer without figures fails} -body {
    set tech [vemora::cases::read_lef [vemora::cases::tech_lef]]
    list [refusal {vemora::cases::wire_rc $tech met5 10}] [refusal {vemora::cases::via_ohms $tech met5 met1}]
} -result {{1708 {ERROR 1708: no wire figures for layer met5.}} {1708 {ERROR 1708: no via figures between met5 and met1.}}}

# Receiver input capacitance

test gate-1 {a plain 2 fF capacitor in place of the cell is recovered within 0.5 %} -body {
    set caps [vemora::cases::measure_gate_cap "Cknown a 0 2f" "2 fF capacitor"]
    lmap edge {rise fall mean} {
        expr {abs([dict get $caps $edge] / 2e-15 - 1.0) < 0.005}
    }
} -result {1 1 1}

test gate-2 {a run that ngspice refuses fails naming the run} -body {
    refusal {vemora::cases::measure_gate_cap "Xdut a 0 0 vpwr vpwr x no_such_cell" "unknown cell"}
} -match glob -result {1624 {ERROR 1624: run gate_cap unknown cell: ngspice exited*}}

test gate-3 {a leaking input never settles and fails} -body {
    refusal {vemora::cases::measure_gate_cap "Cknown a 0 2f\nRleak a 0 1meg" "leak"}
} -match glob -result {1712 {ERROR 1712: gate_cap leak: the rise edge has not settled*}}

test gate-4 {charge of the wrong sign or none fails on either edge, a tiny right one passes} -body {
    set good {q_rise -1e-15 q_fall 1e-15 i_rise_end 0 i_fall_end 0}
    set results {}
    foreach {key value} {q_rise 1e-30 q_rise 0 q_fall -1e-30 q_fall 0} {
        lappend results [lindex [refusal {vemora::cases::edge_caps [dict replace $good $key $value] test}] 0]
    }
    set tiny [vemora::cases::edge_caps {q_rise -1e-30 q_fall 1e-30 i_rise_end 0 i_fall_end 0} test]
    lappend results [format %.4g [dict get $tiny mean]]
} -result {1711 1711 1711 1711 5.556e-31}

test gate-5 {the settling limit on either edge and current sign, just past and just inside} -body {
    # 1 fC over a 2 ns window: the limit is 1e-3 * 1e-15 / 2e-9 = 5e-10 A
    set good {q_rise -1e-15 q_fall 1e-15 i_rise_end 0 i_fall_end 0}
    set results {}
    foreach key {i_rise_end i_fall_end} {
        foreach current {5.01e-10 -5.01e-10 4.99e-10 -4.99e-10} {
            if {[catch {vemora::cases::edge_caps [dict replace $good $key $current] test} message options]} {
                lappend results [lindex [dict get $options -errorcode] 1]
            } else {
                lappend results ok
            }
        }
    }
    set results
} -result {1712 1712 ok ok 1712 1712 ok ok}

test gate-6 {rise, fall and mean from the two charges} -body {
    set caps [vemora::cases::edge_caps {q_rise -3.6e-15 q_fall 1.8e-15 i_rise_end 0 i_fall_end 0} test]
    lmap key {rise fall mean} {format %.6g [dict get $caps $key]}
} -result {2e-15 1e-15 1.5e-15}

test gate-7 {the receiver subcircuit is copied from the kit netlist with an instance} -body {
    set lines [split [vemora::cases::receiver_lines] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^X[0-3] }]] [lindex $lines end-1] [lindex $lines end]
} -result {{.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X} 4 .ends {Xdut a 0 0 vpwr vpwr x sky130_fd_sc_hd__buf_1}}

test gate-8 {a kit netlist without the receiver, or without its end, or missing, fails} -setup {
    set saved $env(PDK_ROOT)
    set fake [file join $scratch fake_pdk]
    set spice [file join $fake fakekit libs.ref sky130_fd_sc_hd spice]
    file mkdir $spice
    set env(PDK_ROOT) $fake
} -body {
    set netlist [file join $spice sky130_fd_sc_hd.spice]
    set results [list [refusal {vemora::cases::receiver_lines fakekit}]]
    write_text $netlist "* cells\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    lappend results [refusal {vemora::cases::receiver_lines fakekit}]
    write_text $netlist "* cells\n.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a b c d e\n"
    lappend results [refusal {vemora::cases::receiver_lines fakekit}]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {{1709 {ERROR 1709: cell netlist */fakekit/*/sky130_fd_sc_hd.spice does not exist.}}\
 {1710 {*has no complete subcircuit sky130_fd_sc_hd__buf_1.}} {1710 {*has no complete subcircuit sky130_fd_sc_hd__buf_1.}}}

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
        set rc [vemora::spice::read_rc [file join $case_dir $name.rc.sp]]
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
        set loads [vemora::spice::read_rc [file join $case_dir $name.rc.sp] [file join $case_dir $name.load.sp]]
        set wire [llength [dict get [vemora::spice::read_rc [file join $case_dir $name.rc.sp]] capacitors]]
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
            set node [vemora::spice::node_name $pin_name]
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
    set tech [vemora::cases::read_lef [vemora::cases::tech_lef]]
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
            dict set expected [vemora::spice::node_name $first] 1
            dict set expected [vemora::spice::node_name $second] 1
        }
        set rc [vemora::spice::read_rc [file join $case_dir $name.rc.sp] [file join $case_dir $name.load.sp]]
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
        set rc [vemora::spice::read_rc [file join $case_dir $name.rc.sp]]
        lappend results [llength [dict get $rc resistors]] [llength [dict get $rc capacitors]] [llength [dict get $rc nodes]]
    }
    set single [vemora::spice::read_rc [file join $case_dir single.rc.sp]]
    lappend results [lindex [dict get $single capacitors] 0 1]
} -result {20 21 21 20 21 21 1 1 2 u1_a}

test cases-9 {a seed that is not an integer fails, and so does an unknown option} -body {
    set tech [vemora::cases::read_lef [file join $lef_dir small.lef]]
    list [refusal {vemora::cases::build $tech 1.5}] \
        [catch {exec [info nameofexecutable] [file join $root scripts make_cases.tcl] -outdir x} message] $message
} -result {{1713 {ERROR 1713: seed '1.5' is not an integer.}} 1 {make_cases: ERROR 1002: make_cases: unknown option -outdir (usage: make_cases ?-out DIR? ?-seed N?).}}

test cases-10 {the same seed builds the same nets, another seed others} -body {
    set tech [vemora::cases::read_lef [vemora::cases::tech_lef]]
    set first [vemora::cases::build $tech 1]
    set again [vemora::cases::build $tech 1]
    set other [vemora::cases::build $tech 2]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

file delete -force $scratch
cleanupTests
