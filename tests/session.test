package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set spef_cases [file join $root tests cases spef]
set two_node [file join $spef_cases two_node_ohm.spef]
set macro_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]
source [file join $root tests launcher.tcl]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# the csv rows of a report as dicts of node -> last field
proc last_fields {output} {
    set result {}
    foreach line [lrange [split $output \n] 1 end] {
        set fields [split $line ,]
        dict lappend result [lindex $fields 0] [lindex $fields end]
    }
    return $result
}

# a failed read loads nothing
test read-1 {a file whose second net has a loop fails and loads neither net} -body {
    set file [file join $spef_cases cmd_good_then_loop.spef]
    vemora_cli -c "catch {read_spef $file} message; puts \$message; report_moments -net a"
} -match glob -result {1 {vemora: ERROR 1013: report_moments: net a has not been read.}}

test read-2 {a failed read leaves every earlier net as it was} -body {
    set file [file join $spef_cases cmd_good_then_loop.spef]
    set before [lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -format csv"] 1]
    set after [vemora_cli -c "read_spef $two_node; catch {read_spef $file}; report_moments -net n -format csv"]
    list [lindex $after 0] [expr {[lindex $after 1] eq $before}]
} -result {0 1}

test read-3 {the failed read names the loop} -body {
    vemora_cli -c "read_spef [file join $spef_cases cmd_good_then_loop.spef]"
} -match glob -result {1 {vemora: ERROR 1304:*}}

test read-4 {a net read again from another file replaces the first with a note naming both files} -body {
    set kohm [file join $spef_cases two_node_kohm.spef]
    lassign [vemora_split -c "read_spef $two_node; read_spef $kohm; report_moments -net n -nodes u1:A -format csv"] status output diagnostics
    set again [lindex [vemora_cli -c "read_spef $kohm; report_moments -net n -nodes u1:A -format csv"] 1]
    list $status [expr {$output eq $again}] \
        [regexp -line "^vemora: note: net n from \\S*two_node_kohm.spef replaces the one read from \\S*two_node_ohm.spef\$" $diagnostics]
} -result {0 1 1}

# numbers on the command line
test numbers-1 {-driver_resistance takes plain finite decimals only} -body {
    lmap value {Inf 1e400 0x64 NaN -1 abc} {
        lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -driver_resistance $value"] 1
    }
} -match glob -result {{vemora: ERROR 1006:*'Inf'*} {vemora: ERROR 1006:*'1e400'*} {vemora: ERROR 1006:*'0x64'*} {vemora: ERROR 1006:*'NaN'*} {vemora: ERROR 1006:*'-1'*} {vemora: ERROR 1006:*'abc'*}}

test numbers-2 {a plain decimal is taken, and a leading zero is no octal prefix} -body {
    set plain [vemora_cli -c "read_spef $two_node; report_moments -net n -nodes drv:Z -driver_resistance 1e1 -format csv"]
    list [lindex $plain 0] [expr {[vemora_cli -c "read_spef $two_node; report_moments -net n -nodes drv:Z -driver_resistance 010 -format csv"] eq $plain}] \
        [lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -nodes drv:Z -driver_resistance 09 -format csv"] 0]
} -result {0 1 0}

test numbers-3 {-transition takes plain finite decimals only, for a ramp and for -driver} -body {
    set ramp "read_spef $two_node; report_delays -net n -metric elmore -input ramp -alphas 0.5 -transition"
    set driver "read_spef $two_node; report_delays -net n -driver sram1k_dout_drv -metric elmore -edge fall -alphas 0.5 -transition"
    concat [lmap value {Inf 1e400 0x10 NaN} {lindex [vemora_cli -c "$ramp $value"] 1}] \
        [lmap value {Inf 1e400 0x10 NaN} {lindex [vemora_cli -c "$driver $value"] 1}]
} -match glob -result [lrepeat 8 {vemora: ERROR 1019:*}]

test numbers-4 {-alphas takes plain decimals only} -body {
    lmap value {Inf 0x0 NaN 1e400} {
        lindex [vemora_cli -c "read_spef $two_node; report_delays -net n -metric elmore -input step -alphas {0.5 $value}"] 1
    }
} -match glob -result [lrepeat 4 {vemora: ERROR 1031:*}]

# The two-node net has 35 fF and an Elmore delay of 85 ps, so its driver
# resistance limit is (1e75 s - 85 ps) / 35 fF, 2.857e88 ohm, printed
# rounded down as 2.85e+88.
set limit_text {-driver_resistance * is past 2.85e+88 ohm, the largest that net n takes: its 35fF total capacitance times the resistance, plus its largest Elmore delay of 85ps, must stay within 1e+75 s for the moments to stay finite.}

# 1 when every figure of CSV from column FIRST on is a plain decimal
proc all_finite {csv first} {
    set finite 1
    foreach line [lrange [split $csv \n] 1 end] {
        foreach field [lrange [split $line ,] $first end] {
            if {$field ne "" && ![vemora::units::is_decimal $field] && $field ne "source"} {
                set finite 0
            }
        }
    }
    return $finite
}

test limit-1 {report_moments takes the printed limit with finite moments and refuses the next value up} -body {
    set inside [vemora_cli -c "read_spef $two_node; report_moments -net n -driver_resistance 2.85e88 -format csv"]
    list [lindex $inside 0] [all_finite [lindex $inside 1] 2] [regexp {u1:A,2,1,-9\.975\d*e\+74,} [lindex $inside 1]] \
        [lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -driver_resistance 2.86e88"] 1] \
        [lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -driver_resistance 1e300"] 1]
} -match glob -result [list 0 1 1 "vemora: ERROR 1032: report_moments $limit_text" "vemora: ERROR 1032: report_moments $limit_text"]

test limit-2 {report_delays takes the printed limit with finite delays for every metric and refuses the next value up} -body {
    set finite {}
    foreach metric {elmore pade two_pole pade_two_pole} {
        foreach input {{step} {ramp -transition 1e-10}} {
            lassign [vemora_cli -c "read_spef $two_node; report_delays -net n -metric $metric -input $input -alphas {0.1 0.5 0.9} -driver_resistance 2.85e88 -format csv"] status output
            lappend finite [expr {$status == 0 && [all_finite $output 3] && [llength [split $output \n]] > 6}]
        }
    }
    list $finite \
        [lindex [vemora_cli -c "read_spef $two_node; report_delays -net n -metric pade -input step -alphas 0.5 -driver_resistance 2.86e88"] 1] \
        [lindex [vemora_cli -c "read_spef $two_node; report_delays -net n -metric two_pole -input step -alphas 0.5 -driver_resistance 1e200"] 1]
} -match glob -result [list {1 1 1 1 1 1 1 1} "vemora: ERROR 1032: report_delays $limit_text" "vemora: ERROR 1032: report_delays $limit_text"]

test limit-3 {after the macro header the limit is in its resistance_unit, kohm} -body {
    set command "read_liberty_header $macro_lib; read_spef $two_node; report_moments -net n -format csv -driver_resistance"
    list [lindex [vemora_cli -c "$command 2.85e85"] 0] [lindex [vemora_cli -c "$command 2.86e85"] 1]
} -match glob -result {0 {vemora: ERROR 1032: report_moments -driver_resistance 2.86e85 is past 2.85e+85 kohm, the largest that net n takes:*}}

test limit-4 {a net with no capacitance takes any finite driver resistance} -body {
    set file [file join $spef_cases cmd_no_cap.spef]
    vemora_cli -c "read_spef $file; report_moments -net n -driver_resistance 1e300 -format csv"
} -result {0 {node,depth,m0,m1,m2,m3
drv:Z,0,1,0,0,0
n:1,1,1,0,0,0
u1:A,2,1,0,0,0}}

# nodes that no charge flows through
test charge-1 {a zero-capacitance stub off the driver is classed as a source node and the rest is reported} -body {
    set file [file join $spef_cases cmd_stub.spef]
    lassign [vemora_cli -c "read_spef $file; report_delays -net n -metric pade_two_pole -input step -alphas 0.5 -format csv"] status output
    set fields [last_fields $output]
    list $status [dict get $fields drv:Z] [dict get $fields n:2] [string is double -strict [dict get $fields n:1]] \
        [string is double -strict [dict get $fields n:3]] [string is double -strict [dict get $fields u1:A]]
} -result {0 source source 1 1 1}

test charge-2 {a stub behind a loaded node has the delay of that node} -body {
    set file [file join $spef_cases cmd_stub.spef]
    set fields [last_fields [lindex [vemora_cli -c "read_spef $file; report_delays -net n -metric elmore -input step -alphas 0.5 -format csv"] 1]]
    expr {[lindex [dict get $fields n:3] 0] == [lindex [dict get $fields n:1] 0]}
} -result 1

test charge-3 {every metric and input goes past the stub} -body {
    set file [file join $spef_cases cmd_stub.spef]
    set result {}
    foreach metric {elmore pade two_pole pade_two_pole} {
        foreach input {step {ramp -transition 1e-10}} {
            lappend result [lindex [vemora_cli -c "read_spef $file; report_delays -net n -metric $metric -input $input -alphas {0.1 0.5 0.9} -format csv"] 0]
        }
    }
    return $result
} -result {0 0 0 0 0 0 0 0}

test charge-4 {report_moments marks the stub} -body {
    set file [file join $spef_cases cmd_stub.spef]
    set lines [split [lindex [vemora_cli -c "read_spef $file; report_moments -net n"] 1] \n]
    list [string match "*no charge flows, follows its source*" [lsearch -inline $lines n:2*]] \
        [string match "*source node*" [lsearch -inline $lines drv:Z*]] \
        [string match "*left out*" [lsearch -inline $lines n:3*]]
} -result {1 1 0}

test charge-5 {a net with no capacitance at all is every node a source, with and without a driver resistance} -body {
    set file [file join $spef_cases cmd_no_cap.spef]
    lmap extra {{} {-driver_resistance 100}} {
        set output [lindex [vemora_cli -c "read_spef $file; report_delays -net n -metric two_pole -input step -alphas 0.5 $extra -format csv"] 1]
        lsort -unique [concat {*}[dict values [last_fields $output]]]
    }
} -result {source source}

test charge-6 {behind a driver a net with no capacitance fails, naming the net} -body {
    set file [file join $spef_cases cmd_no_cap.spef]
    lindex [vemora_cli -c "read_spef $file; report_delays -net n -driver sram1k_dout_drv -metric elmore -edge fall -transition 1e-10 -alphas 0.5"] 1
} -result {vemora: ERROR 2710: net n has a total capacitance of 0.0 F, so it has no pi model and no driver delay.}

test charge-7 {behind a driver the zero-capacitance stub follows the driver pin} -body {
    set file [file join $spef_cases cmd_stub.spef]
    set fields [last_fields [lindex [vemora_cli -c "read_spef $file; report_delays -net n -driver sram1k_dout_drv -metric pade_two_pole -edge fall -transition 1e-10 -alphas {0.5 0.9} -format csv"] 1]]
    expr {[dict get $fields n:2] eq [dict get $fields drv:Z]}
} -result 1

# slow ramps
proc elmore_delays {extra} {
    set output [lindex [vemora_cli -c "read_spef $::two_node; report_moments -net n $extra -format csv"] 1]
    set result {}
    foreach line [lrange [split $output \n] 1 end] {
        lassign [split $line ,] node depth m0 m1
        dict set result $node [expr {-$m1}]
    }
    return $result
}

test slow-1 {at 1e3 and 1e6 times the largest Elmore delay every model's ramp delay is the Elmore delay} -body {
    set elmore [elmore_delays {}]
    set largest [tcl::mathfunc::max {*}[dict values $elmore]]
    set result {}
    foreach factor {1e3 1e6} {
        # a 10/90 slew in ns of the macro's header is 0.8 of the full ramp
        set transition [expr {0.8 * $factor * $largest / 1e-9}]
        foreach metric {elmore pade two_pole pade_two_pole} {
            set output [lindex [vemora_cli -c "read_liberty_header $::macro_lib; read_spef $::two_node; report_delays -net n -metric $metric -input ramp -edge fall -transition $transition -alphas {0.1 0.5 0.9} -nodes {n:1 u1:A} -format csv"] 1]
            foreach line [lrange [split $output \n] 1 end] {
                lassign [split $line ,] node alpha name t1 tnr delay
                if {$name eq "elmore_td"} {
                    continue
                }
                foreach value [concat $delay [expr {$t1 eq "" ? {} : [list $t1 $tnr]}]] {
                    lappend result [close_to $value [dict get $elmore $node] 1e-6]
                }
            }
        }
    }
    lsort -unique $result
} -result 1

test slow-2 {-transition 1e300 ns gives the Elmore delay, not zero} -body {
    set elmore [elmore_delays {}]
    set output [lindex [vemora_cli -c "read_liberty_header $macro_lib; read_spef $two_node; report_delays -net n -metric two_pole -input ramp -edge fall -transition 1e300 -alphas {0.1 0.5 0.9} -nodes u1:A -format csv"] 1]
    set result {}
    foreach line [lrange [split $output \n] 1 end] {
        lassign [split $line ,] node alpha name t1 tnr delay
        foreach value [list $t1 $tnr $delay] {
            lappend result [close_to $value [dict get $elmore u1:A] 1e-6]
        }
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1}

test slow-3 {a full ramp past the longest that the ramp arithmetic takes is refused, naming it} -body {
    vemora_cli -c "read_spef $two_node; report_delays -net n -metric elmore -input ramp -transition 1e308 -alphas 0.5"
} -match glob -result {1 {vemora: ERROR 2008: ramp transition 1e+308 s is longer than*}}

# messages
set open_brace "\{"

test message-1 {a brace error in -alphas or -nodes names the option} -body {
    set commands [list "report_delays -net n -metric elmore -input step -alphas \"${open_brace}0.5\"" \
        "report_moments -net n -nodes \"${open_brace}u1:A\"" \
        "report_delays -net n -metric elmore -input step -alphas 0.5 -nodes \"${open_brace}u1:A\""]
    lmap command $commands pattern {{report_delays -alphas} {report_moments -nodes} {report_delays -nodes}} {
        string match "vemora: ERROR 1030: $pattern '*' is not a Tcl list*" [lindex [vemora_cli -c "read_spef $two_node; $command"] 1]
    }
} -result {1 1 1}

test message-2 {an unknown corner names the corners that exist} -body {
    list [lindex [vemora_cli -c "characterize_cell -cell sram1k_dout_drv -corner nokit_corner"] 1] \
        [lindex [vemora_cli -c "read_spef $two_node; report_delays -net n -driver sram1k_dout_drv -corner nokit_corner -metric elmore -edge fall -transition 1e-10 -alphas 0.5"] 1] \
        [lindex [vemora_cli -c "write_liberty -corner nokit_corner [file join [temporaryDirectory] nokit.lib]"] 1]
} -match glob -result [lrepeat 3 {vemora: ERROR *nokit_corner*known: tt*}]

test message-3 {a folder given as a root crossing file is named as a folder} -body {
    lindex [vemora_cli -c "read_spef $two_node; report_delays -net n -metric elmore -input waveform -waveform [temporaryDirectory] -alphas 0.5"] 1
} -match glob -result {vemora: ERROR 2408:*is a folder.}

test message-4 {a net asked for with its SPEF escapes is pointed to the name it is stored under} -setup {
    set bus [file join [temporaryDirectory] bus_net.spef]
    set channel [open $two_node]
    set text [read $channel]
    close $channel
    set channel [open $bus w]
    puts -nonewline $channel [string map {{*D_NET n } {*D_NET bus\[3\] }} $text]
    close $channel
} -body {
    list [lindex [vemora_cli -c "read_spef $bus; report_moments -net {bus\\\[3\\\]}"] 1] \
        [lindex [vemora_cli -c "read_spef $bus; report_moments -net {bus\[4\]}"] 1] \
        [lindex [vemora_cli -c "read_spef $bus; report_moments -net {bus\[3\]} -nodes u1:A -format csv"] 0]
} -cleanup {
    file delete $bus
} -result {{vemora: ERROR 1013: report_moments: net bus\[3\] has not been read, but bus[3] has: nets are stored with their SPEF escapes removed (give it in braces, -net {bus[3]}).} {vemora: ERROR 1013: report_moments: net bus[4] has not been read.} 0}

test message-5 {repeated alphas are dropped with a note, the first of each kept, compared as numbers} -body {
    lassign [vemora_split -c "read_spef $two_node; report_delays -net n -metric elmore -input step -alphas {0.9 0.5 0.50 0.9 5e-1} -nodes u1:A -format csv"] status output diagnostics
    list $status [lmap line [lrange [split $output \n] 1 end] {join [lrange [split $line ,] 1 2] ,}] \
        [lindex [split $diagnostics \n] end]
} -result {0 {0.9,elmore 0.5,elmore 0.5,elmore_td} {vemora: note: report_delays -alphas: dropped 0.50, 0.9, 5e-1, each a repeat of an earlier alpha}}

test message-6 {a repeated alpha that is no decimal still fails} -body {
    lindex [vemora_cli -c "read_spef $two_node; report_delays -net n -metric elmore -input step -alphas {0.5 0.5 x}"] 1
} -result {vemora: ERROR 1031: report_delays -alphas: 'x' is not a decimal number.}

# units of report_moments
test units-1 {report_moments follows the time_unit of the Liberty header read} -body {
    set csv [lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -nodes u1:A -format csv"] 1]
    lassign [split [lindex [split $csv \n] 1] ,] node depth m0 m1 m2 m3
    set lines [split [lindex [vemora_cli -c "read_liberty_header $macro_lib; read_spef $two_node; report_moments -net n -nodes u1:A"] 1] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    lassign [regexp -all -inline {\S+} [lindex $lines 1]] - - - t1 t2 t3
    list $header [close_to $t1 [expr {$m1 / 1e-9}] 1e-5] [close_to $t2 [expr {$m2 / 1e-18}] 1e-5] [close_to $t3 [expr {$m3 / 1e-27}] 1e-5]
} -result {{node depth m0 m1 (ns) m2 (ns2) m3 (ns3)} 1 1 1}

test units-2 {with no header the table is in seconds} -body {
    lindex [split [lindex [vemora_cli -c "read_spef $two_node; report_moments -net n -nodes u1:A"] 1] \n] 0
} -match regexp -result {^node +depth +m0 +m1 \(s\) +m2 \(s2\) +m3 \(s3\)$}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
