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

set header [vemora::liberty::read_header [vemora::characterize::macro_liberty sram1k_dout_drv tt]]

# Deck

test deck-levels {the measures sit at the header's thresholds of 1.8 V} -body {
    lassign [vemora::liberty::thresholds $header fall] fall_in fall_out lower upper
    lassign [vemora::liberty::thresholds $header rise] en_in
    set levels [lmap fraction [list $en_in $fall_out $upper $lower] {format %.9g [expr {$fraction * 1.8}]}]
    lassign $levels en_level delay_level upper_level lower_level
    set text [lindex [vemora::senseamp::deck tt] 0]
    list $levels \
        [regexp -line "^\\.meas tran delay trig v\\(en\\) val=$en_level rise=1 targ v\\(low\\) val=$delay_level fall=1\$" $text] \
        [regexp -line "^\\.meas tran slew trig v\\(low\\) val=$upper_level fall=1 targ v\\(low\\) val=$lower_level fall=1\$" $text]
} -result {{0.9 0.9 1.62 0.18} 1 1}

test deck-bitlines {a positive split lowers BR and a negative one BL} -body {
    lmap split {0.1 -0.1} {
        set text [lindex [vemora::senseamp::deck tt -split $split] 0]
        regexp -all -inline -line {^Vb[lr] .*$} $text
    }
} -result {{{Vbl bl 0 1.8} {Vbr br 0 1.7}} {{Vbl bl 0 1.7} {Vbr br 0 1.8}}}

test deck-options {bad options fail before any run} -body {
    list [lindex [refusal {vemora::senseamp::deck tt -load abc}] 0] \
        [lindex [refusal {vemora::senseamp::deck tt -en_transition 0}] 0] \
        [lindex [refusal {vemora::senseamp::deck tt -split 0}] 0] \
        [refusal {vemora::senseamp::deck tt -split 0.2}]
} -result {2601 2602 2603 {2604 {ERROR 2604: a split of 0.2 V starts dint_bar at 1.6 V, not above the 1.62 V slew threshold, so its fall cannot be timed.}}}

test deck-corner {an unknown corner fails} -body {
    refusal {vemora::senseamp::input_slew ff}
} -result {2301 {ERROR 2301: corner ff is not characterised (known: tt).}}

test deck-no-pdk-root {without PDK_ROOT the kit layer refuses} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    refusal {vemora::senseamp::deck tt}
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1701 {ERROR 1701: PDK_ROOT is not set, so the kit cannot be found.}}

# Runs

test run-slew {the dint_bar fall at tt has a positive, finite slew} -body {
    set result [vemora::senseamp::input_slew tt]
    set slew [dict get $result slew]
    list [expr {$slew > 0 && $slew < 1e-9}] [expr {[dict get $result delay] > 0}] \
        [near [dict get $result full_transition] [expr {$slew / 0.8}] 1e-12] \
        [dict get $result thresholds]
} -result {1 1 1 {0.5 0.5 0.1 0.9}}

test run-step {halving the max step moves the slew by less than 1 %} -body {
    set coarse [vemora::senseamp::input_slew tt]
    set fine [vemora::senseamp::input_slew tt -max_step [expr {[dict get $coarse max_step] / 2.0}]]
    near [dict get $fine slew] [dict get $coarse slew] 0.01
} -result 1

test run-wrong-way {a latch that lets dint fall is refused} -body {
    lindex [refusal {vemora::senseamp::input_slew tt -split -0.1}] 0
} -result 2605

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
