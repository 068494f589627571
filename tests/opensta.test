package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set kit [file join $::env(PDK_ROOT) sky130A libs.ref]
set macro_lib [file join $kit sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]
set cell_lib [file join $kit sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# Wrapper of one case as the integrator has it: the macro's dout0[0] drives
# the net, and a buf_1 sits at every receiver pin of the SPEF.
proc wrapper {net sinks} {
    set lines [list "module top (clk0, csb0, web0, addr0, din0, [join [lmap sink $sinks {string cat y_$sink}] {, }]);"]
    lappend lines "input clk0, csb0, web0;" "input \[7:0\] addr0;" "input \[31:0\] din0;"
    foreach sink $sinks {
        lappend lines "output y_$sink;"
    }
    set spare [lmap bit [lrange {31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1} 0 end] {string cat spare$bit}]
    lappend lines "wire $net, [join $spare {, }];"
    lappend lines "sky130_sram_1kbyte_1rw1r_32x256_8 sram0 (.clk0(clk0), .csb0(csb0), .web0(web0), .wmask0(4'b1111), .addr0(addr0), .din0(din0), .dout0(\{[join $spare {, }], $net\}));"
    foreach sink $sinks {
        lappend lines "sky130_fd_sc_hd__buf_1 $sink (.A($net), .X(y_$sink));"
    }
    lappend lines "endmodule"
    join $lines \n
}

proc opensta_net {case} {
    set spef [file join $::root tests cases $case.spef]
    set net [lindex [vemora::spef::read $spef] 0]
    set sinks [lmap pin [dict get $net pins] {
        expr {[lindex $pin 1] eq "I" ? [lindex [split [lindex $pin 0] :] 0] : [continue]}
    }]
    set folder [file join [temporaryDirectory] opensta_$case]
    file mkdir $folder
    set out [open [file join $folder top.v] w]
    puts $out [wrapper [dict get $net name] $sinks]
    close $out
    set out [open [file join $folder run.tcl] w]
    puts $out "read_liberty $::macro_lib\nread_liberty $::cell_lib\nread_verilog [file join $folder top.v]"
    puts $out "link_design top\nread_spef $spef\nreport_net -digits 6 [dict get $net name]"
    close $out
    set log [exec sta -no_init -exit [file join $folder run.tcl] 2>@1]
    file delete -force $folder
    set wire 0.0
    foreach cap [dict get $net caps] {
        set wire [expr {$wire + [lindex $cap 2]}]
    }
    set loads [lmap pin [dict get $net pins] {lindex $pin 2}]
    list $log $wire [llength $sinks] [tcl::mathop::+ {*}$loads]
}

foreach case {single stiff_2 balanced_2 unbalanced_1} {
    test pin-cap-$case "OpenSTA counts the receiver pins once on $case" -body {
        lassign [opensta_net $case] log wire sinks loads
        set problems {}
        if {[regexp -line {^.*(Warning|Error).*$} $log line]} {
            lappend problems "OpenSTA said: $line"
        }
        if {![regexp {Pin capacitance: ([0-9.]+)-([0-9.]+)} $log -> pin_low pin_high]
            || ![regexp {Wire capacitance: ([0-9.]+)} $log -> sta_wire]
            || ![regexp {Total capacitance: ([0-9.]+)-([0-9.]+)} $log -> total_low total_high]} {
            return "report_net not understood: $log"
        }
        # Liberty units are pF
        if {abs($sta_wire * 1e-12 - $wire) > 1e-6 * $wire + 1e-18} {
            lappend problems "wire capacitance $sta_wire pF, SPEF *CAP sum $wire F"
        }
        if {abs($total_low - $pin_low - $sta_wire) > 2e-6} {
            lappend problems "total $total_low pF is not wire plus pins"
        }
        # the pin capacitance is the Liberty's (2.0 fF to 2.2 fF a buf_1 A pin), not the SPEF *L
        set per_pin [expr {$pin_low * 1e-12 / $sinks}]
        if {$per_pin < 1.9e-15 || $per_pin > 2.3e-15} {
            lappend problems "pin capacitance $per_pin F a sink"
        }
        if {abs($sta_wire * 1e-12 - $wire - $loads) < 1e-18} {
            lappend problems "wire capacitance holds the *L loads"
        }
        join $problems \n
    } -result {}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
