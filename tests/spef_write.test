package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora
source [file join $root tests launcher.tcl]

set kit [file join $::env(PDK_ROOT) sky130A libs.ref]
set macro_lib [file join $kit sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]
set cell_lib [file join $kit sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set edges_lib [file join $root tests cases liberty edges.lib]
set cases [lsort [glob [file join $root tests cases *.spef]]]

set scratch [file join [temporaryDirectory] spef_write_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_tree {path} {
    vemora::rctree::build [lindex [vemora::spef::read $path] 0]
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return {written without error}
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

proc close_to {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Writes TREE with OPTIONS and reads it back
proc round_trip {tree name args} {
    set path [file join $::scratch $name.spef]
    vemora::spef::write $tree $path {*}$args
    list $path [read_tree $path]
}

# Nodes whose moments differ beyond 1e-12 relative. RENAMED maps a node of
# FIRST to its name in SECOND; LOADS 0 leaves the pin loads of FIRST out.
proc moment_misses {first second {renamed {}} {loads 1}} {
    set before [vemora::moments::compute $first -loads $loads]
    set after [vemora::moments::compute $second]
    set misses {}
    if {[dict size $before] != [dict size $after]} {
        lappend misses "[dict size $before] nodes before, [dict size $after] after"
    }
    dict for {node moments} $before {
        set name [expr {[dict exists $renamed $node] ? [dict get $renamed $node] : $node}]
        if {![dict exists $after $name]} {
            lappend misses "$name missing"
            continue
        }
        foreach a $moments b [dict get $after $name] k {0 1 2 3} {
            if {![close_to $a $b]} {
                lappend misses "$name m$k $a $b"
            }
        }
    }
    return $misses
}

proc wire_total {tree} {
    tcl::mathop::+ 0.0 {*}[dict values [dict get $tree wire_cap]]
}

# The written total as read back, in F
proc read_total {path} {
    dict get [lindex [vemora::spef::read $path] 0] total
}

# units
set unit_headers [list \
    none {} \
    macro [vemora::liberty::read_header $macro_lib] \
    kit [vemora::liberty::read_header $cell_lib] \
    edges [vemora::liberty::read_header $edges_lib] \
    ps_ff_ohm {time_unit 1e-12 capacitive_load_unit 1e-15 resistance_unit 1.0} \
    ten_ps {time_unit 1e-11 capacitive_load_unit 1e-12 resistance_unit 1e3} \
    hundred_ps {time_unit 1e-10 capacitive_load_unit 1e-13 resistance_unit 10.0}]

test units-1 {each header gives its SPEF unit words, and a missing unit Liberty's default} -body {
    lmap {name header} $unit_headers {
        set units [vemora::spef::unit_words $header]
        list $name {*}[lmap keyword {T_UNIT C_UNIT R_UNIT} {lrange [dict get $units $keyword] 0 1}] \
            [lindex [dict get $units R_UNIT] 3]
    }
} -result {{none {1 NS} {1 PF} {1 KOHM} default} {macro {1 NS} {1 PF} {1 KOHM} header} {kit {1 NS} {1 PF} {1 KOHM} default} {edges {1 PS} {10 FF} {100 OHM} header} {ps_ff_ohm {1 PS} {1 FF} {1 OHM} header} {ten_ps {10 PS} {1 PF} {1 KOHM} header} {hundred_ps {100 PS} {100 FF} {10 OHM} header}}

test units-2 {the header lines carry the units} -body {
    set tree [read_tree [lindex $cases 0]]
    lassign [round_trip $tree units_edges -header [dict get $unit_headers edges]] path
    regexp -all -inline -line {^\*[TCRL]_UNIT .*$} [file_text $path]
} -result {{*T_UNIT 1 PS} {*C_UNIT 10 FF} {*R_UNIT 100 OHM} {*L_UNIT 1 HENRY}}

test units-3 {a unit with no SPEF word is refused} -body {
    set tree [read_tree [lindex $cases 0]]
    set said [lmap scale {0 -1e-9 abc Inf 1e300} {
        refusal {vemora::spef::write $tree [file join $scratch refused.spef] \
            -header [list time_unit $scale capacitive_load_unit 1e-12]}
    }]
    list [lsort -unique [lmap refused $said {lindex $refused 0}]] [lindex $said 0 1] [file exists [file join $scratch refused.spef]]
} -result {1224 {ERROR 1224: the Liberty time_unit '0' has no SPEF *T_UNIT word with a positive, finite multiplier.} 0}

# round trip of every case in the macro's units, the kit's, and ps, 10 fF
# and 100 ohm
foreach path $cases {
    set case [file rootname [file tail $path]]
    foreach units {macro kit edges} {
        test round-trip-$units-$case "$case keeps its moments, pin loads and total in the $units units" -body {
            set tree [read_tree $path]
            lassign [round_trip $tree $case.$units -header [dict get $unit_headers $units]] written back
            set problems [moment_misses $tree $back]
            if {[dict get $back pins] ne [dict get $tree pins]} {
                foreach before [dict get $tree pins] after [dict get $back pins] {
                    lassign $before name direction load
                    if {[lrange $after 0 1] ne [list $name $direction] || ![close_to $load [lindex $after 2]]} {
                        lappend problems "pin $before read back as $after"
                    }
                }
            }
            if {![close_to [read_total $written] [wire_total $tree]]} {
                lappend problems "total [read_total $written] F, wire [wire_total $tree] F"
            }
            if {[dict get $back notes] ne ""} {
                lappend problems "notes: [dict get $back notes]"
            }
            join $problems \n
        } -result {}
    }
}

# renaming
proc sink_names {tree pattern} {
    set index 0
    lmap sink [vemora::spef::sink_pins $tree] {
        format $pattern [incr index]
    }
}

proc renames {tree driver sinks} {
    set renamed [dict create [dict get $tree root] $driver]
    foreach sink [vemora::spef::sink_pins $tree] name $sinks {
        dict set renamed [lindex $sink 0] $name
    }
    return $renamed
}

set unbalanced [file join $root tests cases unbalanced_1.spef]

test rename-ports {sinks written as ports carry no *L, sit in *PORTS, and keep the wire moments} -body {
    set tree [read_tree $unbalanced]
    set ports [sink_names $tree y%d]
    lassign [round_trip $tree ports -header [dict get $unit_headers macro] -driver_pin drv:Z -sink_pins $ports] path back
    set text [file_text $path]
    set port_lines [regexp -all -inline -line {^\*P .*$} $text]
    regexp {\*PORTS\n(.*?)\n\n} $text -> section
    list [llength $port_lines] [lsearch -all -inline $port_lines {*\*L*}] \
        [expr {[split $section \n] eq [lmap port $ports {string cat "$port O"}]}] \
        [regexp -line {^\*I drv:Z O$} $text] [dict get $back root] \
        [moment_misses $tree $back [renames $tree drv:Z $ports] 0]
} -result {17 {} 1 1 drv:Z {}}

test rename-input-port {a driver without a delimiter is an input port} -body {
    set tree [read_tree $unbalanced]
    lassign [round_trip $tree input_port -driver_pin a] path back
    list [regexp -all -inline -line {^(?:\*P .*|a I)$} [file_text $path]] [dict get $back root] \
        [moment_misses $tree $back [dict create [dict get $tree root] a]]
} -result {{{a I} {*P a I}} a {}}

test rename-instances {sinks renamed to instance pins keep their *L and every moment} -body {
    set tree [read_tree $unbalanced]
    set pins [sink_names $tree r%d:A]
    lassign [round_trip $tree instances -sink_pins $pins] path back
    set loads [lmap line [regexp -all -inline -line {^\*I r\d+:A I \*L \S+$} [file_text $path]] {lindex $line end}]
    lassign [lindex [dict get $back pins] 1] name direction load
    list [llength $loads] [lsort -unique $loads] $name $direction [close_to $load 1.64042222e-15] \
        [moment_misses $tree $back [renames $tree [dict get $tree root] $pins]]
} -result {17 0.00164042222 r1:A I 1 {}}

test rename-count {a -sink_pins list of the wrong length names both counts} -body {
    set tree [read_tree $unbalanced]
    refusal {vemora::spef::write $tree [file join $scratch count.spef] -sink_pins {y1 y2}}
} -result {1225 {ERROR 1225: net dout0: -sink_pins gives 2 names, but the net has 17 sink pins in its *CONN.}}

test rename-clash {a new name that is already a node of the net is refused} -body {
    set tree [read_tree $unbalanced]
    lindex [refusal {vemora::spef::write $tree [file join $scratch clash.spef] -driver_pin dout0:3}] 0
} -result 1226

# names
proc odd_tree {names} {
    lassign $names driver middle sink
    vemora::rctree::build [dict create name [lindex [split $middle :] 0] \
        pins [list [list $driver O 0.0] [list $sink I 2e-15]] \
        caps [list [list 1 $middle 1e-15] [list 2 $sink 3e-15]] \
        resistors [list [list 1 $driver $middle 100.0] [list 2 $middle $sink 200.0]]]
}

test names-escaped {names with spaces, dots, brackets and slashes read back as they were} -body {
    set names {{drv[0]:Z} {bus[3]:1} {a.b//c d\[2x]/u1:A}}
    set tree [odd_tree $names]
    lassign [round_trip $tree names] path back
    list [expr {[dict get $back order] eq $names}] [moment_misses $tree $back] \
        [regexp -all -line -inline {^2 .*$} [file_text $path]]
} -result {1 {} {{2 a\.b/\/c\ d\\\[2x\]/u1:A 0.003} {2 bus[3]:1 a\.b/\/c\ d\\\[2x\]/u1:A 0.2}}}

test names-map-index {a name read as a *NAME_MAP index is refused} -body {
    refusal {vemora::spef::write [odd_tree {d:Z n:1 *5:A}] [file join $scratch index.spef]}
} -result {1227 {ERROR 1227: net n: the name '*5:A' cannot be written to SPEF, because a reader takes it for a *NAME_MAP index.}}

test short {a resistor of 0 ohm is refused} -body {
    set tree [vemora::rctree::build [dict create name s pins {{d:Z O 0.0} {u:A I 1e-15}} \
        caps {{1 u:A 1e-15}} resistors {{1 d:Z s:1 0.0} {2 s:1 u:A 100.0}}]]
    lindex [refusal {vemora::spef::write $tree [file join $scratch short.spef]}] 0
} -result 1231

# command
test command-1 {write_spef writes in the units of the header read, into a new folder} -body {
    set path [file join $scratch made deeper stiff_1.spef]
    lassign [vemora_split -c "read_liberty_header [list $cell_lib]; read_spef [list [file join $root tests cases stiff_1.spef]]; write_spef -net dout0 [list $path]"] status output said
    list $status [lrange [split $said \n] end-1 end] \
        [moment_misses [read_tree [file join $root tests cases stiff_1.spef]] [read_tree $path]]
} -result [list 0 [list "vemora: note: write_spef: created the folder [file join $scratch made deeper]" \
    "vemora: [file join $scratch made deeper stiff_1.spef]: net dout0 written in 1 NS, 1 PF, 1 KOHM (the units of sky130_fd_sc_hd__tt_025C_1v80, with Liberty's default for its missing resistance_unit)"] {}]

test command-ports {write_spef says which ports leave their pin load out} -body {
    set path [file join $scratch command_ports.spef]
    lassign [vemora_split -c "read_spef [list [file join $root tests cases line_met1.spef]]; write_spef -net dout0 -driver_pin drv:Z -sink_pins y1 [list $path]"] status output said
    list $status [lrange [split $said \n] end-1 end]
} -result [list 0 [list "vemora: note: write_spef: net dout0: a port carries no *L, so the read pin load is left out at y1 (OpenSTA takes it from set_load)" \
    "vemora: [file join $scratch command_ports.spef]: net dout0 written in 1 NS, 1 PF, 1 KOHM (Liberty's default units, as no header has been read)"]]

test command-unknown-net {an unknown net is refused} -body {
    vemora_cli -c "read_spef [list [file join $root tests cases stiff_1.spef]]; write_spef -net nosuch [list [file join $scratch nosuch.spef]]"
} -result {1 {vemora: ERROR 1013: write_spef: net nosuch has not been read.}}

test command-help {help lists write_spef} -body {
    vemora_cli -c "help write_spef"
} -result {0 {write_spef -net NET [-driver_pin INST:PIN] [-sink_pins LIST] FILE}}

# OpenSTA reads what we write
proc opensta_log {name verilog liberties spef net} {
    set folder [file join $::scratch opensta_$name]
    file mkdir $folder
    set channel [open [file join $folder top.v] w]
    puts $channel $verilog
    close $channel
    set channel [open [file join $folder run.tcl] w]
    foreach liberty $liberties {
        puts $channel "read_liberty [list $liberty]"
    }
    puts $channel "read_verilog [list [file join $folder top.v]]\nlink_design top\nread_spef [list $spef]"
    puts $channel "report_net -digits 6 $net\nreport_parasitic_annotation -report_unannotated"
    close $channel
    catch {exec sta -no_init -exit [file join $folder run.tcl] 2>@1} log
    return $log
}

# Warnings, a wire capacitance other than the tree's, or an unannotated driver
proc opensta_problems {log tree driver} {
    set problems [lsearch -all -inline -regexp [split $log \n] {Warning|Error}]
    if {![regexp {Wire capacitance: ([0-9.]+)} $log -> wire]} {
        return [list "report_net not understood: $log"]
    }
    if {abs($wire * 1e-12 - [wire_total $tree]) > 1e-6 * [wire_total $tree]} {
        lappend problems "wire capacitance $wire pF, tree [wire_total $tree] F"
    }
    set unannotated {}
    regexp {Found \d+ unannotated drivers\.\n(.*?)Found} $log -> unannotated
    if {$driver in $unannotated} {
        lappend problems "$driver is not annotated"
    }
    return $problems
}

test opensta-ports {OpenSTA reads a net written with a driver instance and ports} -body {
    set tree [read_tree $unbalanced]
    set ports [sink_names $tree y%d]
    set path [file join $scratch opensta_ports.spef]
    vemora::spef::write $tree $path -header [dict get $unit_headers macro] -driver_pin drv:Z -sink_pins $ports -design top
    set verilog [list "module top (a, [join $ports {, }]);" "input a;" "output [join $ports {, }];" \
        "wire dout0;" "sram1k_dout_drv drv (.A(a), .Z(dout0));"]
    foreach port $ports {
        lappend verilog "assign $port = dout0;"
    }
    lappend verilog endmodule
    set log [opensta_log ports [join $verilog \n] [list [file join $root doc samples vemora_tt.lib]] $path dout0]
    opensta_problems $log $tree drv/Z
} -result {}

test opensta-macro {OpenSTA reads a net written with the macro view's instance pins} -body {
    set tree [read_tree $unbalanced]
    set path [file join $scratch opensta_macro.spef]
    vemora::spef::write $tree $path -header [dict get $unit_headers kit] -design top
    set sinks [lmap sink [vemora::spef::sink_pins $tree] {lindex [split [lindex $sink 0] :] 0}]
    set spare {}
    for {set bit 31} {$bit > 0} {incr bit -1} {
        lappend spare spare$bit
    }
    set verilog [list "module top (clk0, csb0, web0, addr0, din0, [join [lmap sink $sinks {string cat y_$sink}] {, }]);" \
        "input clk0, csb0, web0;" "input \[7:0\] addr0;" "input \[31:0\] din0;"]
    foreach sink $sinks {
        lappend verilog "output y_$sink;"
    }
    lappend verilog "wire dout0, [join $spare {, }];" \
        "sky130_sram_1kbyte_1rw1r_32x256_8 sram0 (.clk0(clk0), .csb0(csb0), .web0(web0), .wmask0(4'b1111), .addr0(addr0), .din0(din0), .dout0(\{[join $spare {, }], dout0\}));"
    foreach sink $sinks {
        lappend verilog "sky130_fd_sc_hd__buf_1 $sink (.A(dout0), .X(y_$sink));"
    }
    lappend verilog endmodule
    set log [opensta_log macro [join $verilog \n] [list $macro_lib $cell_lib] $path dout0]
    opensta_problems $log $tree {sram0/dout0[0]}
} -result {}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
