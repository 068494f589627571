package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

proc opensta_net {case} {
    set spef [file join $::root tests cases $case.spef]
    set net [lindex [vemora::spef::read $spef] 0]
    set view [vemora::opensta::macro_view [vemora::rctree::build $net] tt]
    set sinks [dict get $view sink_pins]
    set folder [file join [temporaryDirectory] opensta_$case]
    file mkdir $folder
    set out [open [file join $folder top.v] w]
    puts $out [dict get $view verilog]
    close $out
    set out [open [file join $folder run.tcl] w]
    foreach library [dict get $view libraries] {
        puts $out "read_liberty $library"
    }
    puts $out "read_verilog [file join $folder top.v]"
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
