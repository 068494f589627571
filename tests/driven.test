package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_RUN_DIR) [file join $scratch run]

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [lindex [dict get $options -errorcode] 1] $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# One node whose wire delay is 100 ps at every level, and the root at 0
set driven_nodes [dict create n1 [dict create t10 1e-10 t50 2e-10 t90 3e-10]]
set root_levels [dict create 0.1 0.0 0.5 1e-10 0.9 2e-10]

proc control_at {t10 t50 t90} {
    dict create n1 [dict create t10 $t10 t50 $t50 t90 $t90]
}

# Control check

test control-inside {0.49 % of a 100 ps wire delay is inside} -body {
    set points [vemora::driven::control_points $driven_nodes [control_at 1.0049e-10 2e-10 3e-10] $root_levels]
    llength [vemora::driven::control_misses $points]
} -result 0

test control-past {0.51 % of a 100 ps wire delay is past} -body {
    set points [vemora::driven::control_points $driven_nodes [control_at 1e-10 2e-10 2.9949e-10] $root_levels]
    lmap miss [vemora::driven::control_misses $points] {lrange $miss 0 1}
} -result {{n1 90}}

test control-seconds {a short wire delay takes 0.2 ps: 0.19 ps inside, 0.21 ps past} -body {
    set nodes [dict create n1 [dict create t10 1e-12 t50 1.01e-10 t90 2.01e-10]]
    set inside [vemora::driven::control_points $nodes [control_at 1.19e-12 1.01e-10 2.01e-10] $root_levels]
    set past [vemora::driven::control_points $nodes [control_at 1e-12 1.0121e-10 2.01e-10] $root_levels]
    list [llength [vemora::driven::control_misses $inside]] [lmap miss [vemora::driven::control_misses $past] {lindex $miss 1}]
} -result {0 50}

test control-share {the worst share is the largest difference over its limit} -body {
    set points [vemora::driven::control_points $driven_nodes [control_at 1.0025e-10 2e-10 3.0001e-10] $root_levels]
    format %.3f [vemora::driven::control_share $points]
} -result 0.500

test control-error-names-net {a net that fails its control is an error naming it} -body {
    set points [vemora::driven::control_points $driven_nodes [control_at 1e-10 2e-10 2.99e-10] $root_levels]
    refusal {vemora::driven::check_control stiff_1 fall [vemora::driven::control_misses $points]}
} -match glob -result {2503 {*net stiff_1, output fall*n1 at 90 %*}}

test control-missing {a control run without a node's crossing fails} -body {
    lindex [refusal {vemora::driven::control_points $driven_nodes [dict create n1 [dict create t10 1e-10]] $root_levels}] 0
} -result 2505

# Judging and the pick

test judge-split {39.9 ps is judged in ps, 40.1 ps in percent} -body {
    list [lrange [vemora::driven::judge 39.9e-12 1e-12] 0 1] [lrange [vemora::driven::judge 40.1e-12 -1e-12] 0 0] \
        [format %.4f [lindex [vemora::driven::judge 40.1e-12 -1e-12] 1]]
} -result {{ps 1.0} pct 2.4938}

test judge-shares {the share is the error over 5 % or 2 ps} -body {
    list [lindex [vemora::driven::judge 39.9e-12 1e-12] 2] [format %.4f [lindex [vemora::driven::judge 40.1e-12 -1e-12] 2]]
} -result {0.5 0.4988}

test judge-garbled {an error that is no number fails} -body {
    lindex [refusal {vemora::driven::judge 4e-11 NaN}] 0
} -result 2506

test recommend-order-1 {the least worst share wins, listed first} -body {
    vemora::driven::recommend {elmore {0.4 1} two_pole {0.9 1}} {elmore two_pole}
} -result {elmore 0.4}

test recommend-order-2 {the least worst share wins, listed second} -body {
    vemora::driven::recommend {elmore {0.9 1} two_pole {0.4 1}} {elmore two_pole}
} -result {two_pole 0.4}

test recommend-tie {a tie goes to the earlier metric} -body {
    vemora::driven::recommend {elmore {0.4 1} two_pole {0.4 1}} {two_pole elmore}
} -result {two_pole 0.4}

test recommend-incomplete {a metric without a figure on every node is passed over} -body {
    vemora::driven::recommend {pade {0.1 0} two_pole {0.4 1}} {pade two_pole}
} -result {two_pole 0.4}

test recommend-none {no complete metric fails} -body {
    lindex [refusal {vemora::driven::recommend {pade {0.1 0}} {pade}}] 0
} -result 2508

test summary-kinds {worst and median are taken per kind} -body {
    set errors {{pct 1.0 0.2} {ps 0.5 0.25} {pct 3.0 0.6} {pct 2.0 0.4}}
    list [vemora::driven::summary $errors pct] [vemora::driven::summary $errors ps] [vemora::driven::summary {} pct]
} -result {{3.0 2.0 3} {0.5 0.5 1} {}}

test fallback-row {the fallback metric takes Pade where it holds and the two-pole where it is flagged} -body {
    set rows [list \
        [dict create measured 5e-11 elmore 6e-11 pade 5.01e-11 two_pole 5.5e-11 pade_two_pole 5.01e-11] \
        [dict create measured 1e-11 elmore 1.1e-11 pade {} two_pole 1.05e-11 pade_two_pole 1.05e-11]]
    dict map {metric score} [vemora::driven::scores $rows] {
        list [format %.3f [lindex $score 0]] [lindex $score 1]
    }
} -result {elmore {4.000 1} pade {0.040 0} two_pole {2.000 1} pade_two_pole {0.250 1}}

# Lumped-load runs that size the driven decks

set macro_header [vemora::liberty::read_header [file join $env(PDK_ROOT) sky130A libs.ref sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]]

test lumped-slews {a straight edge of 110.1 ps is handed to the load runs as its 10 to 90 % slew of 88.08 ps, on both edges and every load} -body {
    set slews [vemora::driven::lumped_slews $macro_header 110.1e-12 {37.2e-15 514.2e-15}]
    list [lsort [dict keys $slews]] [lsort -unique [lmap {key slew} $slews {format %.4g [expr {1e12 * $slew}]}]] \
        [lsort -unique [lmap {key slew} $slews {
            set edge [vemora::driven::input_edge [lindex [split $key ,] 0]]
            format %.4g [expr {1e12 * [vemora::liberty::full_transition $macro_header $slew $edge]}]
        }]]
} -result {{fall,37.2e-15 fall,514.2e-15 rise,37.2e-15 rise,514.2e-15} 88.08 110.1}

test lumped-slews-thresholds {a header with 20 to 80 % slews hands over 60 % of the edge} -body {
    set header [dict merge $macro_header [dict create slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
        slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0]]
    format %.4g [expr {1e12 * [dict get [vemora::driven::lumped_slews $header 110.1e-12 1e-13] rise,1e-13]}]
} -result 66.06

test lumped-slews-garbled {a transition that is not a non-negative number fails} -body {
    lmap transition {-1e-12 x {}} {
        lindex [refusal {vemora::driven::lumped_slews $macro_header $transition 1e-13}] 0
    }
} -result {2117 2117 2117}

# A real net: single behind the 1 kbyte dout driver

set single_folder [file join $scratch cases]
file mkdir $single_folder
foreach part {.spef .rc.sp .load.sp} {
    file copy [file join $root tests cases single$part] $single_folder
}
set single_run {}

proc single_run {} {
    global single_run single_folder scratch
    if {$single_run eq ""} {
        set saved $vemora::driven::cells
        set vemora::driven::cells sram1k_dout_drv
        try {
            set single_run [vemora::driven::run $single_folder tt 1.1e-10 [file join $scratch driven]]
        } finally {
            set vemora::driven::cells $saved
        }
    }
    return $single_run
}

test single-control {the control run of a real net passes, on both edges} -body {
    set run [single_run]
    list [llength [dict get $run control]] [expr {[tcl::mathfunc::max {*}[lmap item [dict get $run control] {lindex $item 0}]] <= 1.0}]
} -result {2 1}

test single-second-simulation {the driven 50 % wire delay against the control run's} -body {
    set run [single_run]
    set input [vemora::waveform::read_file [file join $scratch driven sram1k_dout_drv single.fall.root]]
    set row [lindex [vemora::study::where [vemora::study::where [dict get $run rows] alpha 0.5] edge fall] 0]
    # the control run of the same net, filled and run again here
    set rc [vemora::rcnet::read_rc [file join $single_folder single.rc.sp] [file join $single_folder single.load.sp]]
    lassign [vemora::driven::control_deck $rc [file join $single_folder single.rc.sp] \
        [file join $single_folder single.load.sp] $input single 2e-9 1e-12] deck offset
    set again [vemora::driven::control_results [vemora::spice::run $deck] $rc $offset control]
    set control_wire [expr {[dict get $again u1_a t50] - [vemora::waveform::crossing $input 0.5]}]
    expr {abs($control_wire - [dict get $row measured]) < 2e-13}
} -result 1

test single-hand-elmore {the driven 50 % wire delay of one RC against R C by hand} -body {
    set run [single_run]
    # 375 ohm into 35.592 fF of wire and a 1.640 fF pin; a slow root lags by R C
    set hand [expr {375 * (35.5920499e-15 + 1.64042222e-15)}]
    set rows [vemora::study::where [dict get $run rows] alpha 0.5]
    lmap row $rows {near [dict get $row measured] $hand 0.02}
} -result {1 1}

test single-rows {every metric has a figure on the single RC, edges and alphas} -body {
    set rows [dict get [single_run] rows]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row edge}]] \
        [lsort -unique [lmap row $rows {expr {[dict get $row pade_two_pole] ne ""}}]]
} -result {6 {fall rise} 1}

test deck-thresholds {the driven deck takes its levels from the header} -body {
    set header [dict create \
        input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 10.0 slew_upper_threshold_pct_rise 90.0 \
        slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_fall 90.0 \
        slew_derate_from_library 1.0]
    set netlist [vemora::cutter::write sram1k_dout_drv [file join $scratch cut]]
    set lumped [dict create slew 1e-10 settle 1e-9]
    lassign [vemora::driven::net_deck sram1k_dout_drv tt $netlist $header \
        [file join $single_folder single] fall 1e-10 $lumped] fall_deck
    lassign [vemora::driven::net_deck sram1k_dout_drv tt $netlist $header \
        [file join $single_folder single] rise 1e-10 $lumped] rise_deck
    list [regexp {root_0025 trig v\(a\) val=0.72 rise=1 targ v\(sram0_dout0_0_\) val=1.7955 fall=1} $fall_deck] \
        [regexp {root_9950 trig v\(a\) val=1.08 fall=1 targ v\(sram0_dout0_0_\) val=1.791 rise=1} $rise_deck]
} -result {1 1}

test results-trig {a crossing not taken from the input's threshold crossing fails} -body {
    set rc [vemora::rcnet::read_rc [file join $single_folder single.rc.sp] [file join $single_folder single.load.sp]]
    set timing [dict create rc $rc start 1.5e-10]
    set results [dict create root_0025 1e-11 root_0025.trig 1.6e-10]
    lindex [refusal {vemora::driven::net_results $results $timing probe}] 0
} -result 2502

test results-no-trig {a crossing without its trig time fails} -body {
    set rc [vemora::rcnet::read_rc [file join $single_folder single.rc.sp] [file join $single_folder single.load.sp]]
    set timing [dict create rc $rc start 1.5e-10]
    lindex [refusal {vemora::driven::net_results [dict create root_0025 1e-11] $timing probe}] 0
} -result 2501

test control-results-origin {a control crossing not taken from the rebuilt input's origin fails} -body {
    set rc [vemora::rcnet::read_rc [file join $single_folder single.rc.sp] [file join $single_folder single.load.sp]]
    set results [dict create c10_u1_a 1e-12 c10_u1_a.trig 2e-11 c50_u1_a 2e-12 c50_u1_a.trig 2e-11 \
        c90_u1_a 3e-12 c90_u1_a.trig 2e-11]
    list [dict get [vemora::driven::control_results $results $rc 2e-11 probe] u1_a t50] \
        [lindex [refusal {vemora::driven::control_results $results $rc 3e-11 probe}] 0]
} -result {2e-12 2504}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
