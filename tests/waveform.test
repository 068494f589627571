package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [lindex [dict get $options -errorcode] 1] $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Root crossings of 1 - e^(-t / tau) from OFFSET, at every measured level
proc exponential_root {tau offset} {
    set crossings {}
    foreach level [vemora::waveform::levels] {
        dict set crossings $level [expr {$offset - $tau * log(1.0 - $level)}]
    }
    return $crossings
}

# Two straight segments, 0 to 0.4 over 100 ps and on to 0.995 at 300 ps,
# then the exponential tail at 1 / (40 ps)
set two_segments [dict create start 0.0 rate 2.5e10 \
    points {{0.0 0.0} {1e-10 0.4} {3e-10 0.995}}]
set pole 2e10
set single [dict create metric elmore status ok poles [list $pole] residues [list $pole]]

# Response of p / (s + p) to a unit-slope ramp from 0, and to 1 - e^(-q t)
proc ramp_response {p t} {
    expr {$t <= 0 ? 0.0 : $t - (1.0 - exp(-$p * $t)) / $p}
}
proc tail_response {p q t} {
    expr {$t <= 0 ? 0.0 : (1.0 - exp(-$p * $t)) - $p * (exp(-$q * $t) - exp(-$p * $t)) / ($p - $q)}
}
proc two_segment_response {p t} {
    set s1 [expr {0.4 / 1e-10}]
    set s2 [expr {0.595 / 2e-10}]
    expr {$s1 * [ramp_response $p $t] + ($s2 - $s1) * [ramp_response $p [expr {$t - 1e-10}]]
        - $s2 * [ramp_response $p [expr {$t - 3e-10}]] + 0.005 * [tail_response $p 2.5e10 [expr {$t - 3e-10}]]}
}

test pwl-segment-1 {single pole in the first segment against the ramp response} -body {
    set t 6e-11
    near [vemora::waveform::response $single $two_segments $t] [two_segment_response $pole $t] 1e-12
} -result 1

test pwl-segment-2 {single pole in the second segment against the sum of two ramp responses} -body {
    set t 2.2e-10
    near [vemora::waveform::response $single $two_segments $t] [two_segment_response $pole $t] 1e-12
} -result 1

test pwl-tail {single pole in the exponential tail against its closed form} -body {
    set t 3.7e-10
    near [vemora::waveform::response $single $two_segments $t] [two_segment_response $pole $t] 1e-12
} -result 1

test pwl-tail-equal-rates {a pole at the tail's own rate takes the limit form} -body {
    set same [dict create metric elmore status ok poles {2.5e10} residues {2.5e10}]
    set t 4e-10
    # the closed form with the pole a hair away from the rate
    set nearby [two_segment_response [expr {2.5e10 * (1 + 1e-7)}] $t]
    near [vemora::waveform::response $same $two_segments $t] $nearby 1e-6
} -result 1

test pwl-two-poles {two poles with a negative residue against a numerical convolution} -body {
    set model [dict create metric two_pole status ok poles {1.1e10 6.2e10} residues {-9.8e8 6.73e10}]
    lassign [vemora::waveform::terms $model] direct poles residues
    set t 2.5e-10
    set count 20000
    set h [expr {$t / $count}]
    set states {0.0 0.0}
    for {set i 0} {$i < $count} {incr i} {
        set u [lindex [vemora::waveform::input_at $two_segments [expr {($i + 0.5) * $h}]] 0]
        set states [lmap x $states p $poles k $residues {expr {$x * exp(-$p * $h) + $k * $u * (1 - exp(-$p * $h)) / $p}}]
    }
    set numeric [expr {$direct * [vemora::waveform::value $two_segments $t] + [tcl::mathop::+ {*}$states]}]
    near [vemora::waveform::response $model $two_segments $t] $numeric 1e-6
} -result 1

test rebuild-exponential {an exponential root gives back its start and its tail rate} -body {
    set input [vemora::waveform::rebuild [exponential_root 5e-11 2e-11]]
    list [near [dict get $input rate] 2e10 1e-9] [expr {abs([dict get $input start] - 2e-11) < 1e-14}] \
        [llength [dict get $input points]]
} -result {1 1 399}

test rebuild-order {levels out of order fail naming both} -body {
    set crossings [exponential_root 5e-11 0.0]
    set early [dict get $crossings 0.5]
    dict set crossings 0.5 [dict get $crossings 0.5025]
    dict set crossings 0.5025 $early
    refusal {vemora::waveform::rebuild $crossings}
} -match glob -result {2405 {* level 0.5025 at * not after level 0.5 at *}}

test rebuild-missing {a missing level fails naming it} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict unset crossings 0.25
    refusal {vemora::waveform::rebuild $crossings}
} -result {2404 {ERROR 2404: the root has no crossing at level 0.25.}}

test rebuild-never-reaches {a root that never reaches 99.5 % fails} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict unset crossings 0.995
    refusal {vemora::waveform::rebuild $crossings}
} -match glob -result {2403 {*never reaches 99.5 %*}}

test rebuild-not-a-time {a crossing that is no number fails} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict set crossings 0.1 failed
    refusal {vemora::waveform::rebuild $crossings}
} -match glob -result {2402 *level 0.1*}

test rebuild-extra {a level that was not measured fails} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict set crossings 0.333 1e-10
    refusal {vemora::waveform::rebuild $crossings}
} -match glob -result {2406 *0.333*}

test crossing-off-grid {the input's crossing between levels and in the tail} -body {
    set input [vemora::waveform::rebuild [exponential_root 5e-11 0.0]]
    list [near [vemora::waveform::crossing $input 0.4] [expr {-5e-11 * log(0.6)}] 1e-5] \
        [near [vemora::waveform::crossing $input 0.999] [expr {-5e-11 * log(0.001)}] 1e-9]
} -result {1 1}

test root-reaches-alpha {the root puts the response at alpha} -body {
    set input [vemora::waveform::rebuild [exponential_root 5e-11 1e-11]]
    set model [dict create metric two_pole status ok poles {1e10 5e10} residues {8e9 1e10}]
    lmap alpha {0.1 0.5 0.9} {
        near [vemora::waveform::response $model $input [vemora::waveform::root $model $input $alpha]] $alpha 1e-9
    }
} -result {1 1 1}

test root-single-rc-hand {single pole behind an exponential root: the closed form of its 50 % crossing} -body {
    # p / (s + p) under 1 - e^(-t / tau) gives 1 - (p e^(-t/tau) - e^(-p t) / tau) / (p - 1/tau)
    set tau 5e-11
    set td 1.4e-11
    set input [vemora::waveform::rebuild [exponential_root $tau 0.0]]
    set model [vemora::elmore::model [list 1.0 -$td]]
    set t [vemora::waveform::root $model $input 0.5]
    set p [expr {1.0 / $td}]
    set q [expr {1.0 / $tau}]
    set hand [expr {1.0 - ($p * exp(-$q * $t) - $q * exp(-$p * $t)) / ($p - $q)}]
    # the rebuilt input is a chord of the curve, so the hand value is close, not exact
    list [expr {abs($hand - 0.5) < 2e-5}] [expr {[vemora::waveform::wire_delay $model $input 0.5] > 0.5 * $td}]
} -result {1 1}

test terms-direct {a model with a direct share keeps it} -body {
    set model [dict create metric two_pole status ok poles {1e10} residues {5e9}]
    lindex [vemora::waveform::terms $model] 0
} -result 0.5

test file-round-trip {a written crossing file reads back as the same input} -setup {
    close [file tempfile path]
} -body {
    set crossings [exponential_root 5e-11 3e-12]
    vemora::waveform::write_file $path $crossings "test root"
    set again [vemora::waveform::read_file $path]
    set input [vemora::waveform::rebuild $crossings]
    expr {abs([dict get $again start] - [dict get $input start]) < 1e-20 && [near [dict get $again rate] [dict get $input rate] 1e-9]}
} -cleanup {
    file delete $path
} -result 1

test file-garbled {a garbled line fails naming it} -setup {
    close [file tempfile path]
} -body {
    set channel [open $path w]
    puts $channel "# root\n0.0025 1e-12\n0.005 two"
    close $channel
    lindex [refusal {vemora::waveform::read_file $path}] 0
} -cleanup {
    file delete $path
} -result 2409

test file-missing {a missing crossing file fails} -body {
    lindex [refusal {vemora::waveform::read_file /nonexistent/net.fall.root}] 0
} -result 2408

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
