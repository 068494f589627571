package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora
vemora::study::use_macro

set spef_cases [file join $root tests cases spef]
set base [file join $spef_cases two_node_ohm]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# a made-up ngspice result of the two-node tree, crossings in seconds
proc truth {args} {
    set truth [dict create driver drv_z source_nodes {drv_z} nodes {
        n_1 {area 3.5e-11 tarea 2.475e-21 t10 1e-12 t50 9e-12 t90 1.1e-10}
        u1_a {area 8.5e-11 tarea 6.725e-21 t10 1.4e-11 t50 6.2e-11 t90 1.9e-10}
    }]
    foreach {key value} $args {
        dict set truth {*}$key $value
    }
    return $truth
}

proc row_at {rows node alpha} {
    foreach row $rows {
        if {[dict get $row node] eq $node && [dict get $row alpha] == $alpha} {
            return $row
        }
    }
    error "no row for $node at $alpha"
}

test rows-1 {one row per measured node and alpha, the source left out} -body {
    set result [vemora::study::delay_rows $base [truth]]
    list [lmap row [dict get $result rows] {list [dict get $row node] [dict get $row alpha]}] \
        [dict get $result left_out]
} -result {{{n:1 0.1} {n:1 0.5} {n:1 0.9} {u1:A 0.1} {u1:A 0.5} {u1:A 0.9}} {{two_node_ohm drv:Z}}}

test rows-2 {errors are taken against the ngspice crossing of the same alpha} -body {
    set row [row_at [dict get [vemora::study::delay_rows $base [truth]] rows] u1:A 0.5]
    list [close_to [dict get $row elmore_td_pct] [expr {100.0 * abs(85e-12 - 62e-12) / 62e-12}]] \
        [close_to [dict get $row elmore_pct] [expr {100.0 * abs(85e-12 * log(2.0) - 62e-12) / 62e-12}]] \
        [close_to [dict get $row two_pole_pct] [expr {100.0 * abs(6.1124131710539827e-11 - 62e-12) / 62e-12}]]
} -result {1 1 1}

test rows-3 {T_D is compared at alpha 0.5 only} -body {
    set rows [dict get [vemora::study::delay_rows $base [truth]] rows]
    list [dict get [row_at $rows u1:A 0.1] elmore_td_pct] [dict get [row_at $rows u1:A 0.9] elmore_td] \
        [string is double -strict [dict get [row_at $rows u1:A 0.5] elmore_td_pct]]
} -result {{} {} 1}

test rows-4 {a missing ngspice crossing fails} -body {
    set bad [truth]
    dict unset bad nodes u1_a t90
    vemora::study::delay_rows $base $bad
} -returnCodes error -match glob -result {ERROR 1811:*t90*u1:A*}

test rows-5 {a garbled ngspice crossing fails} -body {
    vemora::study::delay_rows $base [truth {nodes u1_a t50} 0.0]
} -returnCodes error -match glob -result {ERROR 1808:*}

test rows-6 {the explicit error is tnr against the model's own root} -body {
    set row [row_at [dict get [vemora::study::delay_rows $base [truth]] rows] u1:A 0.1]
    close_to [dict get $row explicit_pct] \
        [expr {100.0 * abs(1.4058670543331874e-11 - 1.4056301935869959e-11) / 1.4056301935869959e-11}] 1e-6
} -result 1

# made-up ngspice ramp result of the two-node tree: a 170 ps ramp, crossings
# in seconds from its start
proc ramp_truth {args} {
    set truth [dict create driver drv_z source_nodes {drv_z} transition 170e-12 nodes {
        n_1 {t10 3e-11 t50 1.1e-10 t90 1.9e-10}
        u1_a {t10 6.4e-11 t50 1.6e-10 t90 2.9e-10}
    }]
    foreach {key value} $args {
        dict set truth {*}$key $value
    }
    return $truth
}

test ramp-rows-1 {one row per node and alpha, delays from the ramp's own crossing} -body {
    set result [vemora::study::ramp_rows $base [ramp_truth] 2]
    set row [row_at [dict get $result rows] u1:A 0.1]
    list [llength [dict get $result rows]] [dict get $result left_out] [dict get $row factor] \
        [close_to [dict get $row spice] [expr {6.4e-11 - 17e-12}]] \
        [close_to [dict get $row two_pole] [expr {6.4137794729330124e-11 - 17e-12}]] \
        [close_to [dict get $row two_pole_pct] [expr {100.0 * abs(6.4137794729330124e-11 - 6.4e-11) / (6.4e-11 - 17e-12)}] 1e-6]
} -result {6 {{two_node_ohm drv:Z}} 2 1 1 1}

test ramp-rows-2 {a missing ramp crossing fails} -body {
    set bad [ramp_truth]
    dict unset bad nodes n_1 t50
    vemora::study::ramp_rows $base $bad 2
} -returnCodes error -match glob -result {ERROR 1811:*t50*n:1*}

test ramp-rows-3 {a crossing at the ramp's own fails, one just after it is taken} -body {
    set at [catch {vemora::study::ramp_rows $base [ramp_truth {nodes n_1 t50} 85e-12] 2} message]
    set after [catch {vemora::study::ramp_rows $base [ramp_truth {nodes n_1 t50} [expr {85e-12 * (1 + 1e-12)}]] 2}]
    list $at [string range $message 0 9] $after
} -result {1 {ERROR 1812} 0}

test ramp-rows-4 {a garbled ramp crossing or transition fails} -body {
    list [catch {vemora::study::ramp_rows $base [ramp_truth {nodes u1_a t90} x] 2} first] [string range $first 0 9] \
        [catch {vemora::study::ramp_rows $base [ramp_truth transition 0] 2} second] [string range $second 0 9]
} -result {1 {ERROR 1811} 1 {ERROR 2006}}

# The same exact Pade under ramps of 0.5, 2 and 8 T_D: the ramp rows built
# from ngspice must put the Pade within 1e-3 % of every crossing.
test truth-ramp-1 {ngspice ramp delays of the two-node tree against its exact Pade ramp roots} -body {
    set spice [file join $root tests cases spice]
    set bad {}
    foreach factor {0.5 2 8} {
        set truth [vemora::truth::ramp_truth [file join $spice two_node.rc.sp] [file join $spice two_node.load.sp] [expr {$factor * 85e-12}]]
        foreach row [dict get [vemora::study::ramp_rows $base $truth $factor] rows] {
            if {!([dict get $row pade_pct] < 1e-3)} {
                lappend bad [list $factor [dict get $row node] [dict get $row alpha] [dict get $row pade_pct]]
            }
        }
    }
    return $bad
} -result {}

# The two-node circuit has exactly two poles, so its Pade is exact: the
# ngspice crossings of the same RC, with the rows built from them, must agree
# with the Pade roots closely enough to catch a swapped edge or alpha. The
# near node's 10 % point is the loosest, 0.28 % off, because the deck's
# largest step is a fair share of that crossing time.
test truth-1 {ngspice crossings of the two-node tree against its exact Pade roots} -body {
    set spice [file join $root tests cases spice]
    set truth [vemora::truth::step_truth [file join $spice two_node.rc.sp] [file join $spice two_node.load.sp]]
    set rows [dict get [vemora::study::delay_rows $base $truth] rows]
    lmap row $rows {expr {[dict get $row pade_pct] < 0.5}}
} -result {1 1 1 1 1 1}

# the claim behind a driver resistance, on the single case alone
test claim-1 {behind 1 kohm the driver pin is measured and starts past alpha 0.1} -setup {
    set folder [file join [temporaryDirectory] claim_single]
    file mkdir $folder
    foreach part {.spef .rc.sp .load.sp} {
        file copy -force [file join $root tests cases single$part] $folder
    }
} -body {
    # the pin starts at 375 / (1000 + 375) = 0.27 of the step
    set rows [vemora::study::claim_rows $folder 1000.0]
    set pin [lmap row $rows {expr {[dict get $row node] eq "sram0:dout0\[0\]" ?
        [list [dict get $row alpha] [dict get $row at_start] [string is double -strict [dict get $row explicit_pct]]] : [continue]}}]
    list [llength $rows] $pin
} -cleanup {
    file delete -force $folder
} -result {6 {{0.1 1 0} {0.5 0 1} {0.9 0 1}}}

# picks over rows
proc rows_of {key pairs} {
    lmap {node value} $pairs {dict create node $node $key $value}
}

test having-1 {rows without a figure are left out of the pick, in both orders} -body {
    list [dict get [vemora::study::worst [vemora::study::having [rows_of pade_pct {a {} b 3.0 c 1.0}] pade_pct] pade_pct] node] \
        [dict get [vemora::study::worst [vemora::study::having [rows_of pade_pct {a 1.0 b 3.0 c {}}] pade_pct] pade_pct] node] \
        [dict get [vemora::study::worst [vemora::study::having [rows_of pade_pct {a 3.0 b {} c 1.0}] pade_pct] pade_pct] node]
} -result {b b a}

test having-2 {no row with a figure fails the pick} -body {
    vemora::study::worst [vemora::study::having [rows_of pade_pct {a {} b {}}] pade_pct] pade_pct
} -returnCodes error -match glob -result {ERROR 1809:*}

test where-1 {rows by value} -body {
    lmap row [vemora::study::where [rows_of in_domain {a 1 b 0 c 1}] in_domain 1] {dict get $row node}
} -result {a c}

test median-1 {median of unequal values in both orders} -body {
    list [vemora::study::median {5.0 1.0 3.0 2.0}] [vemora::study::median {2.0 3.0 1.0 5.0}]
} -result {2.5 2.5}

# launcher
source [file join $root tests launcher.tcl]

test cli-1 {csv of the two-pole delays of the hand node} -body {
    lindex [vemora_cli -c "read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric two_pole -input step -alphas {0.5} -nodes {drv:Z u1:A} -format csv"] 1
} -result {node,alpha,metric,t1,tnr,root
drv:Z,0.5,two_pole,,,source
u1:A,0.5,two_pole,6.11249978625e-11,6.11241317058e-11,6.11241317105e-11}

test cli-2 {Elmore gives the single-pole root and T_D at 0.5} -body {
    lindex [vemora_cli -c "read_spef [file join $spef_cases two_node_kohm.spef]; report_delays -net n -metric elmore -input step -alphas {0.5 0.9} -nodes u1:A -format csv"] 1
} -result {node,alpha,metric,t1,tnr,root
u1:A,0.5,elmore,,,5.89175103476e-11
u1:A,0.5,elmore_td,,,8.5e-11
u1:A,0.9,elmore,,,1.95719732904e-10}

test cli-3 {an unstable Pade prints its flag in place of a root} -body {
    set stiff [file join $root tests cases stiff_1.spef]
    lindex [vemora_cli -c "read_spef $stiff; report_delays -net dout0 -metric pade -input step -alphas {0.5} -nodes dout0:4 -format csv"] 1
} -result {node,alpha,metric,t1,tnr,root
dout0:4,0.5,pade,,,unstable}

test cli-4 {a driver resistance makes the root a measured node} -body {
    # the root has no capacitance of its own, so it starts at 2/3 of the
    # step behind 500 ohm and crosses 0.5 within a picosecond or two
    set line [lindex [split [lindex [vemora_cli -c "read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric pade -input step -alphas {0.5} -nodes drv:Z -driver_resistance 500 -format csv"] 1] \n] 1]
    set delay [lindex [split $line ,] end]
    list [string match {drv:Z,0.5,pade,,,*} $line] [expr {$delay > 0 && $delay < 5e-12}]
} -result {1 1}

# Ramps of 2 T_D on the hand node u1:A, delays from the ramp's own crossing.
# The crossings are those of scripts/hand_ramp.py (tests/ramp.test).
set macro_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set hand_ramp {
    0.1 {6.413775310860283e-11 6.4137794729340334e-11 6.4137794729330124e-11}
    0.5 {1.5860322719217554e-10 1.5860322719218368e-10 1.5860322719218368e-10}
}

# 1 for each of t1, tnr, root of the csv that matches the hand delays
proc ramp_matches {output} {
    set result {}
    foreach line [lrange [split $output \n] 1 end] {
        lassign [split $line ,] node alpha metric t1 tnr root
        set own [expr {$alpha * 170e-12}]
        foreach value [list $t1 $tnr $root] expected [dict get $::hand_ramp $alpha] {
            lappend result [close_to $value [expr {$expected - $own}] 1e-9]
        }
    }
    return $result
}

test cli-5 {a ramp with no Liberty header takes the full transition in seconds} -body {
    lassign [vemora_cli -c "read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric two_pole -input ramp -transition 170e-12 -alphas {0.1 0.5} -nodes u1:A -format csv"] status output
    ramp_matches $output
} -result {1 1 1 1 1 1}

test cli-ramp-1 {after the macro header -transition is a 10/90 slew in ns: 0.136 ns is the 170 ps ramp} -body {
    lassign [vemora_cli -c "read_liberty_header $macro_lib; read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric two_pole -input ramp -transition 0.136 -edge rise -alphas {0.1 0.5} -nodes u1:A -format csv"] status output
    ramp_matches $output
} -result {1 1 1 1 1 1}

test cli-ramp-2 {after the kit header a 20/80 slew of 0.102 ns is the same ramp} -body {
    lassign [vemora_cli -c "read_liberty_header $kit_lib; read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric two_pole -input ramp -transition 0.102 -edge fall -alphas {0.1 0.5} -nodes u1:A -format csv"] status output
    ramp_matches $output
} -result {1 1 1 1 1 1}

test cli-ramp-3 {the table is in the header's time_unit and names the ramp it used} -body {
    set lines [split [lindex [vemora_cli -c "read_liberty_header $macro_lib; read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric two_pole -input ramp -transition 0.136 -edge rise -alphas 0.5 -nodes u1:A"] 1] \n]
    list [lindex $lines 0] [regexp -inline -all {\S+} [lindex $lines 1]] [regexp -inline -all {\S+} [lindex $lines 2]]
} -result {{ramp: sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib transition 0.136 ns rise (10 to 90 %, no slew_derate_from_library, so 1.0) is a full ramp of 0.17 ns} {node alpha metric t1 (ns) tnr (ns) root (ns)} {u1:A 0.5 two_pole 0.0736032 0.0736032 0.0736032}}

test cli-ramp-4 {the ramp options are checked} -body {
    set spef [file join $spef_cases two_node_ohm.spef]
    set command "read_spef $spef; report_delays -net n -metric elmore -alphas 0.5"
    lmap extra [list "-input ramp" "-input ramp -transition 0" "-input ramp -transition x" \
            "-input ramp -transition 1e-10 -edge rise" "-input step -edge rise"] {
        lindex [vemora_cli -c "$command $extra"] 1
    }
} -match glob -result {{vemora: ERROR 1018:*} {vemora: ERROR 1019:*} {vemora: ERROR 1019:*} {vemora: ERROR 1020:*} {vemora: ERROR 1016:*}}

test cli-ramp-5 {after a header a ramp needs -edge, and a bad edge fails} -body {
    set spef [file join $spef_cases two_node_ohm.spef]
    list [lindex [vemora_cli -c "read_liberty_header $macro_lib; read_spef $spef; report_delays -net n -metric elmore -alphas 0.5 -input ramp -transition 0.1"] 1] \
        [lindex [vemora_cli -c "read_liberty_header $macro_lib; read_spef $spef; report_delays -net n -metric elmore -alphas 0.5 -input ramp -transition 0.1 -edge up"] 1]
} -match glob -result {{vemora: ERROR 1021:*-edge*} {vemora: ERROR 1005:*}}

test cli-ramp-6 {-driver_resistance is in the header's resistance_unit, and the kit's header has none} -body {
    set spef [file join $spef_cases two_node_ohm.spef]
    set kohm [lindex [vemora_cli -c "read_liberty_header $macro_lib; read_spef $spef; report_delays -net n -metric pade -input step -alphas 0.5 -nodes u1:A -driver_resistance 0.5 -format csv"] 1]
    set ohm [lindex [vemora_cli -c "read_spef $spef; report_delays -net n -metric pade -input step -alphas 0.5 -nodes u1:A -driver_resistance 500 -format csv"] 1]
    list [expr {$kohm eq $ohm}] \
        [lindex [vemora_cli -c "read_liberty_header $kit_lib; read_spef $spef; report_delays -net n -metric pade -input step -alphas 0.5 -driver_resistance 0.5"] 1]
} -match glob -result {1 {vemora: ERROR 2115:*resistance_unit*}}

test cli-liberty-1 {read_liberty_header prints its units and thresholds and where the derate came from} -body {
    list [lindex [vemora_split -c "read_liberty_header $macro_lib"] 2] [lindex [vemora_split -c "read_liberty_header $kit_lib"] 2]
} -match glob -result {{*library sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib, time 1ns, capacitance 1pF, resistance 1kohm, voltage 1V; rise 10/90 slew, 50 delay; fall 10/90 slew, 50 delay; slew_derate_from_library 1.0 (absent, the Liberty default)} {*library sky130_fd_sc_hd__tt_025C_1v80, time 1ns, capacitance 1pF, resistance none (a resistance on the command line is an error), voltage 1V; rise 20/80 slew, 50 delay; fall 20/80 slew, 50 delay; slew_derate_from_library 1.0 (read)}}

test cli-liberty-2 {a missing header file fails and leaves no header behind} -body {
    set missing [file join $env(PDK_ROOT) nokit libs.ref nokit.lib]
    list [lindex [vemora_cli -c "read_liberty_header $missing"] 1] \
        [lindex [vemora_cli -c "catch {read_liberty_header $missing}; read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric elmore -input ramp -transition 1e-10 -alphas 0.5 -nodes u1:A -format csv"] 0]
} -match glob -result {{vemora: ERROR 2101:*nokit*} 0}

test cli-6 {a missing -alphas fails} -body {
    vemora_cli -c "read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric elmore -input step"
} -match glob -result {1 {vemora: ERROR 1014:*-alphas*}}

test cli-7 {an unknown metric, a bad alpha and a transition on a step fail} -body {
    set spef [file join $spef_cases two_node_ohm.spef]
    list [lindex [vemora_cli -c "read_spef $spef; report_delays -net n -metric awe -input step -alphas 0.5"] 1] \
        [lindex [vemora_cli -c "read_spef $spef; report_delays -net n -metric pade -input step -alphas {0.5 1.5}"] 1] \
        [lindex [vemora_cli -c "read_spef $spef; report_delays -net n -metric pade -input step -transition 1e-10 -alphas 0.5"] 1]
} -match glob -result {{vemora: ERROR 1005:*} {vemora: ERROR 2001:*1.5*} {vemora: ERROR 1016:*}}

test cli-8 {the table names the units} -body {
    lindex [split [lindex [vemora_cli -c "read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric two_pole -input step -alphas 0.9 -nodes u1:A"] 1] \n] 1
} -match glob -result {u1:A * 0.9 two_pole * 187.8p * 187.8p * 187.8p}

# A root that rises as 1 - e^(-t / 50 ps), written as the driven bench writes it
close [file tempfile root_file]
set crossings {}
foreach level [vemora::waveform::levels] {
    dict set crossings $level [expr {-5e-11 * log(1.0 - $level)}]
}
vemora::waveform::write_file $root_file $crossings "exponential root of 50 ps"

test cli-wave-1 {-input waveform gives the model's crossing less the waveform's own} -body {
    lassign [vemora_cli -c "read_spef [file join $spef_cases two_node_ohm.spef]; report_delays -net n -metric pade -input waveform -waveform $root_file -alphas {0.1 0.9} -nodes u1:A -format csv"] status output
    set input [vemora::waveform::rebuild $crossings]
    set nets [vemora::spef::read [file join $spef_cases two_node_ohm.spef]]
    set tree [vemora::rctree::build [lindex $nets 0]]
    set model [vemora::pade::model [dict get [vemora::moments::compute $tree] u1:A]]
    lmap line [lrange [split $output \n] 1 end] {
        lassign [split $line ,] node alpha metric t1 tnr delay
        close_to $delay [vemora::waveform::wire_delay $model $input $alpha] 1e-9
    }
} -result {1 1}

test cli-wave-2 {the waveform options are checked} -body {
    set spef [file join $spef_cases two_node_ohm.spef]
    set command "read_spef $spef; report_delays -net n -metric elmore -alphas 0.5"
    lmap extra [list "-input waveform" "-input step -waveform $root_file" \
            "-input waveform -waveform $root_file -transition 1e-10" "-input waveform -waveform /nonexistent.root"] {
        lindex [vemora_cli -c "$command $extra"] 1
    }
} -match glob -result {{vemora: ERROR 1027:*} {vemora: ERROR 1026:*} {vemora: ERROR 1016:*} {vemora: ERROR 2408:*}}

test cli-wave-3 {pade_two_pole takes Pade where it holds} -body {
    set spef [file join $spef_cases two_node_ohm.spef]
    set both [lindex [vemora_cli -c "read_spef $spef; report_delays -net n -metric pade_two_pole -input waveform -waveform $root_file -alphas 0.5 -nodes u1:A -format csv"] 1]
    set pade [lindex [vemora_cli -c "read_spef $spef; report_delays -net n -metric pade -input waveform -waveform $root_file -alphas 0.5 -nodes u1:A -format csv"] 1]
    expr {[lindex [split $both ,] end] eq [lindex [split $pade ,] end]}
} -result 1
test cli-wave-4 {pade_two_pole takes the two-pole root where Pade is flagged} -body {
    set spef [file join $root tests cases line_met1.spef]
    set pade [lindex [vemora_cli -c "read_spef $spef; report_delays -net dout0 -metric pade -input waveform -waveform $root_file -alphas 0.5 -nodes dout0:13 -format csv"] 1]
    set both [lindex [vemora_cli -c "read_spef $spef; report_delays -net dout0 -metric pade_two_pole -input waveform -waveform $root_file -alphas 0.5 -nodes dout0:13 -format csv"] 1]
    set two_pole [lindex [vemora_cli -c "read_spef $spef; report_delays -net dout0 -metric two_pole -input waveform -waveform $root_file -alphas 0.5 -nodes dout0:13 -format csv"] 1]
    list [lindex [split [lindex [split $pade \n] 1] ,] end] [expr {[lindex [split $both ,] end] eq [lindex [split $two_pole ,] end]}]
} -result {unstable 1}
file delete $root_file

# Driver-plus-net delays behind the gate model

set single [file join $root tests cases single.spef]
set driver_command "read_spef $single; report_delays -net dout0 -metric pade_two_pole -driver sram1k_dout_drv -edge fall"

test cli-driver-1 {-driver prints the gate model's driver-plus-net delay at 0.5 and 0.9 and leaves 0.1 out} -body {
    lassign [vemora_cli -c "$driver_command -transition 88.08e-12 -alphas {0.1 0.5 0.9} -nodes u1:A -format csv"] status output
    set result [vemora::characterize::run sram1k_dout_drv tt]
    set table [vemora::gate::table $result fall]
    set tree [vemora::rctree::build [lindex [vemora::spef::read $single] 0]]
    set expected [dict get [vemora::gate::net_delays $table 88.08e-12 $tree dout0 pade_two_pole {0.1 0.5 0.9} u1:A] rows]
    list $status [lmap line [lrange [split $output \n] 1 end] row $expected {
        lassign [split $line ,] node alpha metric t1 tnr delay
        expr {$alpha == 0.1 ? $delay : [close_to $delay [lindex $row 2]]}
    }]
} -result {0 {left_out 1 1}}

test cli-driver-2 {the table names the Thevenin at Ceff and why alpha 0.1 is left out} -body {
    set lines [split [lindex [vemora_cli -c "$driver_command -transition 88.08e-12 -alphas {0.1 0.5} -nodes u1:A"] 1] \n]
    lrange $lines 0 1
} -match glob -result {{driver: sram1k_dout_drv at tt, output fall, input transition 88.08ps: Ceff *F of 37.23fF, t0 *s, tt *s, Rd *ohm; delays from the input's threshold crossing, transitions from 10 % to 90 %} {left out at alpha 0.1: the 10 % crossing is not an output of the gate model, and it misses its bound on the driven nets, 31.0 % *}}

test cli-driver-3 {-transition in the time unit of the Liberty read gives the same delays} -body {
    set seconds [lindex [vemora_cli -c "$driver_command -transition 88.08e-12 -alphas 0.5 -nodes u1:A -format csv"] 1]
    set nanoseconds [lindex [vemora_cli -c "read_liberty_header $macro_lib; $driver_command -transition 0.08808 -alphas 0.5 -nodes u1:A -format csv"] 1]
    set last_seconds [lindex [split $seconds \n] end]
    set last_nanoseconds [lindex [split $nanoseconds \n] end]
    list [expr {$seconds eq ""}] [close_to [lindex [split $last_seconds ,] 5] [lindex [split $last_nanoseconds ,] 5]]
} -result {0 1}

test cli-driver-4 {a driver whose gate model was never judged on driven nets is refused} -body {
    vemora_cli -c "read_spef $single; report_delays -net dout0 -metric pade_two_pole -driver sram1k_wl_drv -edge rise -transition 1.2e-10 -alphas {0.1 0.5 0.9} -nodes u1:A -format csv"
} -match glob -result {1 {vemora: ERROR 2717: the gate model of sram1k_wl_drv at tt is left out: it has not been judged against driven nets.}}

test cli-driver-transition {each row carries its node's 10 % to 90 % transition, the model's 90 % crossing less its 10 %, in the header's time unit} -body {
    set csv [lindex [vemora_cli -c "$driver_command -transition 88.08e-12 -alphas {0.5 0.9} -nodes {sram0:dout0\[0\] u1:A} -format csv"] 1]
    set table [lindex [vemora_cli -c "read_liberty_header $macro_lib; $driver_command -transition 0.08808 -alphas 0.5 -nodes u1:A"] 1]
    set result [vemora::characterize::run sram1k_dout_drv tt]
    set gate_table [vemora::gate::table $result fall]
    set tree [vemora::rctree::build [lindex [vemora::spef::read $single] 0]]
    set expected [dict get [vemora::gate::net_delays $gate_table 88.08e-12 $tree dout0 pade_two_pole {0.1 0.9} {sram0:dout0[0] u1:A}] rows]
    set by_hand {}
    foreach {low high} $expected {
        lappend by_hand [lindex $low 0] [expr {[lindex $high 2] - [lindex $low 2]}]
    }
    set lines [split $csv \n]
    set heading [lindex $lines 0]
    set checks {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] node alpha metric t1 tnr delay transition
        lappend checks [close_to $transition [dict get $by_hand $node] 1e-9]
    }
    set table_lines [split $table \n]
    set last [lindex $table_lines end]
    list $heading $checks [string match "*transition (ns)*" [lindex $table_lines end-1]] \
        [close_to [lindex $last end] [expr {1e9 * [dict get $by_hand u1:A]}] 1e-5] \
        [expr {[dict get $by_hand u1:A] > [dict get $by_hand sram0:dout0\[0\]]}]
} -result {node,alpha,metric,t1,tnr,root,transition {1 1 1 1} 1 1 1}

test cli-driver-other-alpha {an alpha other than 0.1, 0.5 and 0.9 is left out as not held} -body {
    set output [lindex [vemora_cli -c "$driver_command -transition 88.08e-12 -alphas {0.3 0.5} -nodes u1:A"] 1]
    list [string match "*left out at alpha 0.3: the gate model of sram1k_dout_drv at tt is held at alpha 0.5 and 0.9 and on the 10 % to 90 % transition only*" $output] \
        [llength [regexp -all -inline {left_out} $output]]
} -result {1 1}

test cli-driver-left-out {a driver and corner listed as missing at one quantity are refused as a whole, naming the miss} -setup {
    set kept $vemora::gate::listed
    vemora::commands::read_spef $single
} -body {
    set vemora::gate::listed [dict replace $kept {sram1k_dout_drv tt slew} {miss {5.01 % at the driver pin of planted_1, output fall}}]
    catch {vemora::commands::report_delays -net dout0 -metric pade_two_pole -driver sram1k_dout_drv -edge rise \
        -transition 88.08e-12 -alphas 0.5} message options
    set refused [list [dict get $options -errorcode] $message]
    set vemora::gate::listed $kept
    set other [catch {vemora::commands::report_delays -net dout0 -metric pade_two_pole -driver sram32_dout_drv -edge rise \
        -transition 88.08e-12 -alphas 0.5 -nodes u1:A -format csv}]
    list $refused $other
} -cleanup {
    set vemora::gate::listed $kept
} -result {{{VEMORA 2716} {ERROR 2716: the gate model of sram1k_dout_drv at tt is left out: it misses its bound on the driven nets (slew 5.01 % at the driver pin of planted_1, output fall).}} 0}

test cli-driver-5 {the -driver options are checked} -body {
    set base_command "$driver_command -transition 88.08e-12 -alphas 0.5"
    lmap command [list "$base_command -input step" "$base_command -driver_resistance 100" \
            "$base_command -waveform x.root" \
            "read_spef $single; report_delays -net dout0 -metric pade -driver sram1k_dout_drv -transition 1e-10 -alphas 0.5" \
            "read_spef $single; report_delays -net dout0 -metric pade -input step -corner tt -alphas 0.5" \
            "$driver_command -transition 0 -alphas 0.5" "$driver_command -transition 5e-9 -alphas 0.5"] {
        lindex [vemora_cli -c $command] 1
    }
} -match glob -result {{vemora: ERROR 1028:*} {vemora: ERROR 1028:*} {vemora: ERROR 1028:*} {vemora: ERROR 1029:*} {vemora: ERROR 1028:*} {vemora: ERROR 1019:*} {vemora: ERROR 2709:*}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
