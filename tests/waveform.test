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

# crossing files with a line of comment, so level k * 0.25 % is on line k + 1
proc root_file {crossings {extra {}}} {
    set path [file join [temporaryDirectory] net.fall.root]
    set channel [open $path w]
    puts $channel "# root"
    dict for {level time} $crossings {
        puts $channel "[format %.5f $level] $time"
    }
    foreach line $extra {
        puts $channel $line
    }
    close $channel
    return $path
}

proc file_refusal {crossings {extra {}}} {
    set path [root_file $crossings $extra]
    set result [refusal {vemora::waveform::read_file $path}]
    file delete $path
    return $result
}

test file-never-reaches {a file whose root stops short of 99.5 % is named} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict unset crossings 0.995
    file_refusal $crossings
} -match glob -result {2403 {ERROR 2403: */net.fall.root: the root never reaches 99.5 % of its swing, so its tail cannot be rebuilt.}}

test file-missing-level {a file short of a level is named} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict unset crossings 0.25
    file_refusal $crossings
} -match glob -result {2404 {ERROR 2404: */net.fall.root: the root has no crossing at level 0.25.}}

test file-order {a crossing out of order is named by its file and line} -body {
    set crossings [exponential_root 5e-11 0.0]
    set early [dict get $crossings 0.5]
    dict set crossings 0.5 [dict get $crossings 0.5025]
    dict set crossings 0.5025 $early
    file_refusal $crossings
} -match glob -result {2405 {ERROR 2405: */net.fall.root line 202: the root crosses level 0.5025 at * s, not after level 0.5 at * s.}}

test file-extra {a level that was not measured is named by its file and line} -body {
    file_refusal [exponential_root 5e-11 0.0] {{0.333 1e-10}}
} -match glob -result {2406 {ERROR 2406: */net.fall.root line 400: root crossings at levels {0.333} are not among the measured levels.}}

test file-percent {levels in percent are reported as such} -body {
    set percent {}
    dict for {level time} [exponential_root 5e-11 0.0] {
        dict set percent [expr {100 * $level}] $time
    }
    file_refusal $percent
} -match glob -result {2412 {ERROR 2412: */net.fall.root line 399: levels look like percent of the swing, as level 99.5 is above 1; *}}

test file-percent-limit {a level just above 1 looks like percent, and 1 itself is only unmeasured} -body {
    list [lindex [file_refusal [exponential_root 5e-11 0.0] {{1.0025 2e-9}}] 0] \
        [lindex [file_refusal [exponential_root 5e-11 0.0] {{1 2e-9}}] 0]
} -result {2412 2406}

test file-underflow {a time that underflows to 0 is refused as one that overflows} -body {
    lmap time {1e-400 1e400} {
        set crossings [exponential_root 5e-11 0.0]
        dict set crossings 0.0025 $time
        file_refusal $crossings
    }
} -match glob -result {{2409 {ERROR 2409: */net.fall.root line 2 is not a level and a time: '0.00250 1e-400' (1e-400 underflows to 0).}}\
 {2409 {ERROR 2409: */net.fall.root line 2 is not a level and a time: '0.00250 1e400'.}}}

test file-small-times {0, 0e-400 and the smallest double are times} -body {
    lmap time {0 0e-400 5e-324} {
        set crossings [exponential_root 5e-11 0.0]
        dict set crossings 0.0025 $time
        set path [root_file $crossings]
        set input [vemora::waveform::read_file $path]
        file delete $path
        lindex [dict get $input times] 0
    }
} -result {0.0 0.0 5e-324}

test file-leading-zeros {levels and times with leading zeros read as decimals} -body {
    set crossings [exponential_root 5e-11 0.0]
    set path [root_file $crossings]
    set again [vemora::waveform::read_file $path]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set padded [regsub -all -line {^([0-9.]+) ([0-9]\S*)$} $text {00\1 0\2}]
    set channel [open $path w]
    puts -nonewline $channel $padded
    close $channel
    set zeros [vemora::waveform::read_file $path]
    file delete $path
    list [regexp {\n000\.50000 0[1-9]} $padded] [expr {$zeros eq $again}]
} -result {1 1}

test file-duplicate {a level given twice, in two spellings, names both lines} -body {
    file_refusal [exponential_root 5e-11 0.0] {{0.50 1e-9}}
} -match glob -result {2410 {ERROR 2410: */net.fall.root line 400 gives level 0.50 a second time, after line 201.}}

test rebuild-underflow {a crossing built in code that underflows to 0 fails} -body {
    set crossings [exponential_root 5e-11 0.0]
    dict set crossings 0.0025 1e-400
    refusal {vemora::waveform::rebuild $crossings}
} -result {2402 {ERROR 2402: the root crossing at level 0.0025 is '1e-400', not a finite time.}}

test rebuild-percent {levels built in code in percent are reported as such, with no file} -body {
    set percent {}
    dict for {level time} [exponential_root 5e-11 0.0] {
        dict set percent [expr {100 * $level}] $time
    }
    refusal {vemora::waveform::rebuild $percent}
} -match glob -result {2412 {ERROR 2412: levels look like percent of the swing, as level 99.5 is above 1; *}}

# phi and psi on either side of the switch from the series to the closed
# form, against their Taylor series to the x^11 term, which near 1e-3 is
# exact to double precision
proc phi_series {x} {
    set sum 0.0
    for {set n 11} {$n >= 0} {incr n -1} {
        set sum [expr {1.0 / [factorial [expr {$n + 1}]] - $x * $sum}]
    }
    return $sum
}

proc psi_series {x} {
    set sum 0.0
    for {set n 11} {$n >= 0} {incr n -1} {
        set sum [expr {1.0 / [factorial [expr {$n + 2}]] - $x * $sum}]
    }
    return $sum
}

proc factorial {n} {
    set product 1.0
    for {set k 2} {$k <= $n} {incr k} {
        set product [expr {$product * $k}]
    }
    return $product
}

set switch $vemora::waveform::series_below
set around [list [expr {-1.001 * $switch}] [expr {-0.999 * $switch}] \
    [expr {0.999 * $switch}] [expr {1.001 * $switch}] [expr {0.5 * $switch}] [expr {2.0 * $switch}]]

test phi-switch {phi just below and above the series switch, either sign} -body {
    lmap x $around {
        near [vemora::waveform::phi $x] [phi_series $x] 1e-10
    }
} -result {1 1 1 1 1 1}

test psi-switch {psi just below and above the series switch, either sign} -body {
    lmap x $around {
        near [vemora::waveform::psi $x] [psi_series $x] 1e-10
    }
} -result {1 1 1 1 1 1}

# The pole states carry their own copy of phi and psi
test states-switch {pole states across segments just below, above and below the switch} -body {
    set pole 1e10
    set model [dict create metric elmore status ok poles [list $pole] residues [list $pole]]
    set points {{0.0 0.0}}
    set t 0.0
    foreach ph [list [expr {0.999 * $switch}] [expr {1.001 * $switch}] [expr {0.5 * $switch}]] level {0.4 0.8 0.9} {
        set t [expr {$t + $ph / $pole}]
        lappend points [list $t $level]
    }
    set input [dict create start 0.0 rate 1e10 points $points]
    set column [lindex [vemora::waveform::states $model $input] 0]

    set x 0.0
    set result {}
    lassign [lindex $points 0] t0 u0
    foreach point [lrange $points 1 end] state [lrange $column 1 end] {
        lassign $point t1 u1
        set h [expr {$t1 - $t0}]
        set ph [expr {$pole * $h}]
        set slope [expr {($u1 - $u0) / $h}]
        set x [expr {$x * exp(-$ph) + $pole * $h * ($u0 * [phi_series $ph] + $slope * $h * [psi_series $ph])}]
        lappend result [near $state $x 1e-10]
        set t0 $t1
        set u0 $u1
    }
    return $result
} -result {1 1 1}

test series-check {the hand series agree with the closed forms where those are well conditioned} -body {
    lmap x {0.01 -0.01} {
        list [near [phi_series $x] [expr {(1.0 - exp(-$x)) / $x}] 1e-12] \
            [near [psi_series $x] [expr {($x - 1.0 + exp(-$x)) / ($x * $x)}] 1e-9]
    }
} -result {{1 1} {1 1}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
