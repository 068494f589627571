package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

set lef_dir [file join $root tests cases lef]

# scratch folder outside the tree
close [file tempfile scratch vemora_kit]
file delete $scratch
file mkdir $scratch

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
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc with_env {name value script} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    set ::env($name) $value
    try {
        uplevel 1 $script
    } finally {
        if {[llength $saved]} {
            set ::env($name) [lindex $saved 0]
        } else {
            unset ::env($name)
        }
    }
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

# Kit corners

test corner-1 {tt gives its parameters and absolute includes that exist} -body {
    set lines [vemora::kit::corner_lines tt]
    set params [lsearch -all -inline $lines .param*]
    set includes [lsearch -all -inline $lines .include*]
    list [lindex $params 0] [llength $params] [expr {[llength $includes] > 5}] \
        [llength [lsearch -all -inline -not $lines {.[pi]*}]] \
        [lsort -unique [lmap line $includes {file exists [lindex $line 1]}]] \
        [lsort -unique [lmap line $includes {file pathtype [lindex $line 1]}]] \
        [expr {[lsearch -glob $includes */continuous/models_fet.spice] >= 0}]
} -result {{.param MC_MM_SWITCH=0} 5 1 0 1 absolute 1}

test corner-2 {each corner reads its own section} -body {
    list [expr {[lsearch -glob [vemora::kit::corner_lines ss] */corners/ss.spice] >= 0}] \
        [expr {[lsearch -glob [vemora::kit::corner_lines ss] */corners/tt.spice] >= 0}]
} -result {1 0}

test corner-3 {an unknown corner is refused} -body {
    vemora::kit::corner_lines nokit
} -returnCodes error -match glob -result {ERROR 1612: corner nokit is not a section of */sky130.lib.spice.}

test corner-4 {a kit without the combined library is refused} -body {
    with_env PDK_ROOT [file join $scratch nopdk] {
        vemora::kit::corner_lines tt
    }
} -returnCodes error -match glob -result {ERROR 1611: kit model library */nopdk/sky130A/libs.tech/combined/sky130.lib.spice does not exist.}

test corner-5 {without PDK_ROOT there is no kit to read a corner from} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    list [refusal {vemora::kit::corner_lines tt}] \
        [with_env PDK_ROOT "" {refusal {vemora::kit::corner_lines tt}}]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {{1701 {ERROR 1701: PDK_ROOT is not set, so the kit cannot be found.}} {1701 {ERROR 1701: PDK_ROOT is not set, so the kit cannot be found.}}}

test corner-6 {an empty PDK_ROOT folder has no model library} -body {
    set empty [file join $scratch empty_pdk]
    file mkdir $empty
    with_env PDK_ROOT $empty {
        refusal {vemora::kit::corner_lines tt}
    }
} -match glob -result {1611 {ERROR 1611: kit model library */empty_pdk/sky130A/libs.tech/combined/sky130.lib.spice does not exist.}}

# Technology LEF reader

test lef-1 {every figure of the made-up LEF is read, the first WIDTH wins} -body {
    vemora::kit::read_lef [file join $lef_dir small.lef]
} -result {met1 {width 0.16 rpersq 0.1 cpersqdist 2.6e-5 edgecap 4.1e-5} mcon {resistance 8.5}\
 met2 {width 0.18 rpersq 0.11 cpersqdist 1.7e-5 edgecap 3.8e-5} via {resistance 4.0}\
 met3 {width 0.32 rpersq 0.05 cpersqdist 1.2e-5 edgecap 4.2e-5} via2 {resistance 3.0}\
 met4 {width 0.34 rpersq 0.045 cpersqdist 8e-6 edgecap 3.6e-5} via3 {resistance 2.5}}

test lef-2 {a layer without RESISTANCE RPERSQ fails naming layer and attribute} -body {
    refusal {vemora::kit::read_lef [file join $lef_dir no_rpersq.lef]}
} -match glob -result {1706 {ERROR 1706: technology LEF */no_rpersq.lef: layer met2 has no RESISTANCE RPERSQ.}}

test lef-3 {a layer without EDGECAPACITANCE fails naming layer and attribute} -body {
    refusal {vemora::kit::read_lef [file join $lef_dir no_edgecap.lef]}
} -match glob -result {1706 {ERROR 1706: technology LEF */no_edgecap.lef: layer met3 has no EDGECAPACITANCE.}}

test lef-4 {a cut layer without RESISTANCE fails} -body {
    refusal {vemora::kit::read_lef [edited_lef no_via_res {"RESISTANCE 3 ;" ""}]}
} -match glob -result {1706 {*layer via2 has no RESISTANCE.}}

test lef-5 {a missing LEF fails} -body {
    refusal {vemora::kit::read_lef [file join $lef_dir absent.lef]}
} -match glob -result {1703 {ERROR 1703: technology LEF */absent.lef does not exist.}}

test lef-6 {a missing layer fails} -body {
    refusal {vemora::kit::read_lef [edited_lef no_via3 {"LAYER via3" "LAYER via9" "END via3" "END via9"}]}
} -match glob -result {1705 {*no_via3.lef has no layer via3.}}

test lef-7 {a garbled figure fails} -body {
    refusal {vemora::kit::read_lef [edited_lef garbled {"RPERSQ 0.1 ;" "RPERSQ 0.1x ;"}]}
} -match glob -result {1707 {*layer met1 RESISTANCE RPERSQ '0.1x' is not a positive number.}}

test lef-8 {a zero figure fails, the smallest positive one is read} -body {
    set zero [refusal {vemora::kit::read_lef [edited_lef zero {"EDGECAPACITANCE 36E-6" "EDGECAPACITANCE 0"}]}]
    set tiny [vemora::kit::read_lef [edited_lef tiny {"EDGECAPACITANCE 36E-6" "EDGECAPACITANCE 1e-300"}]]
    list $zero [dict get $tiny met4 edgecap]
} -match glob -result {{1707 {*layer met4 EDGECAPACITANCE '0' is not a positive number.}} 1e-300}

test lef-9 {a layer cut off by the end of the file, or closed by another name, fails} -body {
    set text [read_text [file join $lef_dir small.lef]]
    set cut [write_text [file join $scratch cut.lef] [string range $text 0 [string first "END met4" $text]-1]]
    list [refusal {vemora::kit::read_lef $cut}] \
        [refusal {vemora::kit::read_lef [edited_lef wrong_end {"END met2" "END met9"}]}]
} -match glob -result {{1704 {*layer met4 has no END met4.}} {1704 {*layer met2 ends with END met9.}}}

test lef-10 {the kit LEF gives the met1 figures it states} -body {
    dict get [vemora::kit::read_lef [vemora::kit::tech_lef]] met1
} -result {width 0.14 rpersq 0.125 cpersqdist 2.57784e-5 edgecap 4.0567e-5}

test kit-1 {a wrong kit fails naming it} -body {
    list [refusal {vemora::kit::tech_lef nokit}] [refusal {vemora::kit::cell_netlist nokit}]
} -match glob -result {{1702 {ERROR 1702: kit nokit is not installed under *.}} {1702 {*kit nokit*}}}

test kit-2 {without PDK_ROOT the kit cannot be found} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    refusal {vemora::kit::tech_lef}
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1701 {ERROR 1701: PDK_ROOT is not set, so the kit cannot be found.}}

# Wire R and C

test wire-1 {100 um of met1 against the hand calculation from the kit LEF} -body {
    # R = 0.125 ohm/sq * 100 um / 0.14 um
    # C = (25.7784e-6 pF/um^2 * 0.14 um * 100 um + 2 * 40.567e-6 pF/um * 100 um) = 8.4742976e-3 pF
    lassign [vemora::kit::wire_rc [vemora::kit::read_lef [vemora::kit::tech_lef]] met1 100] ohms farads
    list [close_to $ohms 89.28571428571429] [close_to $farads 8.4742976e-15] [format %.9g $ohms] [format %.9g $farads]
} -result {1 1 89.2857143 8.4742976e-15}

test wire-2 {via stacks add the cuts between two levels, in either order} -body {
    set tech [vemora::kit::read_lef [vemora::kit::tech_lef]]
    lmap {from to} {met3 li1 li1 met3 met1 met1 met4 met2 met2 met4} {
        format %.6g [vemora::kit::via_ohms $tech $from $to]
    }
} -result {17.21 17.21 0 6.82 6.82}

test wire-3 {a layer without figures fails} -body {
    set tech [vemora::kit::read_lef [vemora::kit::tech_lef]]
    list [refusal {vemora::kit::wire_rc $tech met5 10}] [refusal {vemora::kit::via_ohms $tech met5 met1}]
} -result {{1708 {ERROR 1708: no wire figures for layer met5.}} {1708 {ERROR 1708: no via figures between met5 and met1.}}}

# Cell netlists

test subckt-1 {a subcircuit is found by name in any case and copied as written} -body {
    set path [write_text [file join $scratch cells.spice] \
        "* cells\n.SUBCKT Inv_1 A Y\nM0 Y A 0 0 nfet w=1\n.ENDS\n.subckt buf_1 A X\nX0 A n Inv_1\nX1 n X Inv_1\n.ends buf_1\n"]
    list [vemora::kit::subckt_lines $path inv_1] [vemora::kit::subckt_lines $path BUF_1]
} -result {{{.SUBCKT Inv_1 A Y} {M0 Y A 0 0 nfet w=1} .ENDS} {{.subckt buf_1 A X} {X0 A n Inv_1} {X1 n X Inv_1} {.ends buf_1}}}

test subckt-2 {a missing file, a missing subcircuit and one without .ends fail naming both} -body {
    set path [write_text [file join $scratch open.spice] "* cells\n.subckt inv_1 A Y\n.ends\n.subckt buf_1 A X\nX0 A X inv_1\n"]
    list [refusal {vemora::kit::subckt_lines [file join $scratch none.spice] inv_1}] \
        [refusal {vemora::kit::subckt_lines $path nand2_1}] \
        [refusal {vemora::kit::subckt_lines $path buf_1}]
} -match glob -result {{1709 {ERROR 1709: cell netlist */none.spice does not exist.}} {1710 {ERROR 1710: cell netlist */open.spice has no complete subcircuit nand2_1.}} {1710 {ERROR 1710: cell netlist */open.spice has no complete subcircuit buf_1.}}}

test receiver-1 {the receiver subcircuit is copied from the kit netlist with an instance} -body {
    set lines [split [vemora::kit::receiver_lines] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^X[0-3] }]] [lindex $lines end-1] [lindex $lines end]
} -result {{.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X} 4 .ends {Xdut a 0 0 vpwr vpwr x sky130_fd_sc_hd__buf_1}}

test receiver-2 {a kit netlist without the receiver, or without its end, or missing, fails} -setup {
    set saved $env(PDK_ROOT)
    set fake [file join $scratch fake_pdk]
    set spice [file join $fake fakekit libs.ref sky130_fd_sc_hd spice]
    file mkdir $spice
    set env(PDK_ROOT) $fake
} -body {
    set netlist [file join $spice sky130_fd_sc_hd.spice]
    set results [list [refusal {vemora::kit::receiver_lines fakekit}]]
    write_text $netlist "* cells\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    lappend results [refusal {vemora::kit::receiver_lines fakekit}]
    write_text $netlist "* cells\n.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a b c d e\n"
    lappend results [refusal {vemora::kit::receiver_lines fakekit}]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {{1709 {ERROR 1709: cell netlist */fakekit/*/sky130_fd_sc_hd.spice does not exist.}}\
 {1710 {*has no complete subcircuit sky130_fd_sc_hd__buf_1.}} {1710 {*has no complete subcircuit sky130_fd_sc_hd__buf_1.}}}

# Cell areas

test area-kit {buf_1 is 1.38 by 2.72 um in the kit's cell LEF} -body {
    format %.6g [vemora::kit::cell_area sky130_fd_sc_hd__buf_1]
} -result 3.7536

test area-kit-cells {every kit cell has a positive area, and inv_1 is as wide as buf_1} -body {
    set areas [lmap cell [vemora::cutter::kit_cells] {vemora::kit::cell_area $cell}]
    list [llength [lsearch -all -inline -not [lmap area $areas {expr {$area > 0}}] 1]] \
        [expr {[lindex $areas 0] == [lindex $areas 1]}]
} -result {0 1}

test area-small {a macro's own SIZE is read, not the site's or a longer name's} -body {
    set path [file join $lef_dir cells.lef]
    list [format %.6g [vemora::kit::cell_area cell_a $path]] [format %.6g [vemora::kit::cell_area cell_a_wide $path]]
} -result {2.5024 5.0048}

test area-missing {a missing LEF and a missing macro fail naming them} -body {
    list [refusal {vemora::kit::cell_area cell_a [file join $lef_dir absent.lef]}] \
        [refusal {vemora::kit::cell_area cell_b [file join $lef_dir cells.lef]}]
} -match glob -result {{1715 {ERROR 1715: cell LEF */absent.lef does not exist.}} {1716 {ERROR 1716: cell LEF */cells.lef has no MACRO cell_b.}}}

test area-garbled {a macro without SIZE, or with a garbled or zero one, fails naming it} -body {
    lmap cell {cell_nosize cell_no_by cell_text cell_zero} {
        refusal {vemora::kit::cell_area $cell [file join $lef_dir cells.lef]}
    }
} -match glob -result {{1717 {ERROR 1717: cell LEF */cells.lef: MACRO cell_nosize has no SIZE W BY H.}}\
 {1717 {*MACRO cell_no_by has no SIZE W BY H.}} {1717 {*MACRO cell_text has no SIZE W BY H.}}\
 {1717 {*MACRO cell_zero has no SIZE W BY H.}}}

test area-nokit {a wrong kit has no cell LEF} -body {
    refusal {vemora::kit::cell_lef nokit}
} -match glob -result {1702 {ERROR 1702: kit nokit is not installed under *.}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
