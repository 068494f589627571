# The rebuilt root waveform of a driven net and the model responses to it

namespace eval vemora::waveform {
    # root levels in ten-thousandths of the swing: every step up to the last
    variable level_step 25
    variable last_level 9950

    variable bracket_doublings 200
    variable series_below 1e-3
}

# Levels the driven run measures at the root
proc vemora::waveform::levels {} {
    variable level_step
    variable last_level
    set result {}
    for {set level $level_step} {$level <= $last_level} {incr level $level_step} {
        lappend result [expr {$level / 10000.0}]
    }
    return $result
}

proc vemora::waveform::check_time {level time {source {}}} {
    if {![string is double -strict $time] || $time != $time || abs($time) == Inf
            || ($time == 0 && [vemora::units::underflows [string trim $time]])} {
        vemora::error 2402 "[at $source $level]the root crossing at level $level is '$time', not a finite time."
    }
}

# The start of a message about the crossing at LEVEL: "FILE line N: " for
# crossings read from a file, "FILE: " when no line holds LEVEL, and empty
# for crossings built in code. SOURCE holds the file and its lines by level.
proc vemora::waveform::at {source {level ""}} {
    if {![dict exists $source file]} {
        return ""
    }
    if {$level ne ""} {
        set name [format %.5f $level]
        if {[dict exists $source lines $name]} {
            return "[dict get $source file] line [dict get $source lines $name]: "
        }
    }
    return "[dict get $source file]: "
}

# The input rebuilt from the root's crossings, a dict of level -> time (s).
# Below the first level the first segment runs on down to 0, and past the
# last level the input goes on as the exponential through the last two.
# SOURCE, from read_file, names the file and the line of every level.
proc vemora::waveform::rebuild {crossings {source {}}} {
    set levels [levels]
    if {[catch {dict size $crossings}]} {
        vemora::error 2401 "root crossings '$crossings' are not pairs of level and time."
    }
    set given {}
    set shown {}
    dict for {level time} $crossings {
        if {![string is double -strict $level]} {
            vemora::error 2401 "root crossing level '$level' is not a number."
        }
        dict set given [format %.5f $level] $time
        dict set shown [format %.5f $level] $level
    }

    # levels written as percent of the swing
    set highest 0.0
    foreach level [dict values $shown] {
        if {$level > $highest} {
            set highest $level
        }
    }
    if {$highest > 1} {
        vemora::error 2412 "[at $source $highest]levels look like percent of the swing, as level $highest is above 1; give each level as a share of the swing, 0.0025 to 0.995."
    }

    set last [lindex $levels end]
    if {![dict exists $given [format %.5f $last]]} {
        vemora::error 2403 "[at $source]the root never reaches [expr {100 * $last}] % of its swing, so its tail cannot be rebuilt."
    }
    set times {}
    foreach level $levels {
        set name [format %.5f $level]
        if {![dict exists $given $name]} {
            vemora::error 2404 "[at $source]the root has no crossing at level $level."
        }
        set time [dict get $given $name]
        check_time $level $time $source
        if {[llength $times] && !($time > [lindex $times end])} {
            vemora::error 2405 "[at $source $level]the root crosses level $level at $time s, not after level [lindex $levels [llength $times]-1] at [lindex $times end] s."
        }
        lappend times [expr {double($time)}]
        dict unset given $name
    }
    if {[dict size $given]} {
        set extra [lmap name [dict keys $given] {dict get $shown $name}]
        vemora::error 2406 "[at $source [lindex $extra 0]]root crossings at levels {$extra} are not among the measured levels."
    }

    lassign $levels level1 level2
    lassign $times time1 time2
    set start [expr {$time1 - ($time2 - $time1) * $level1 / ($level2 - $level1)}]
    set before [lindex $levels end-1]
    set rate [expr {log((1.0 - $before) / (1.0 - $last)) / ([lindex $times end] - [lindex $times end-1])}]

    # breakpoints counted from the start, so every time is positive
    set points [list [list 0.0 0.0]]
    foreach level $levels time $times {
        lappend points [list [expr {$time - $start}] $level]
    }
    dict create start $start points $points rate $rate levels $levels times $times
}

# Index of the last breakpoint at or before T, by bisection
proc vemora::waveform::point_before {points t} {
    set low 0
    set high [llength $points]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Input value and slope at T, counted from the start
proc vemora::waveform::input_at {input t} {
    set points [dict get $input points]
    if {$t <= 0} {
        return {0.0 0.0}
    }
    lassign [lindex $points end] last_time last_level
    if {$t >= $last_time} {
        set share [expr {(1.0 - $last_level) * exp(-[dict get $input rate] * ($t - $last_time))}]
        return [list [expr {1.0 - $share}] [expr {[dict get $input rate] * $share}]]
    }
    set low [point_before $points $t]
    lassign [lindex $points $low] t0 v0
    lassign [lindex $points $low+1] t1 v1
    set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
    list [expr {$v0 + $slope * ($t - $t0)}] $slope
}

# Input value at an absolute time
proc vemora::waveform::value {input time} {
    lindex [input_at $input [expr {$time - [dict get $input start]}]] 0
}

# Absolute time at which the input reaches alpha
proc vemora::waveform::crossing {input alpha} {
    vemora::response::check_alpha $alpha
    set points [dict get $input points]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index] t1 v1
        if {$v1 >= $alpha} {
            lassign [lindex $points $index-1] t0 v0
            return [expr {[dict get $input start] + $t0 + ($alpha - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    lassign [lindex $points end] last_time last_level
    set t [expr {$last_time + log((1.0 - $last_level) / (1.0 - $alpha)) / [dict get $input rate]}]
    expr {[dict get $input start] + $t}
}

# Model response

# (1 - e^-x) / x and (x - 1 + e^-x) / x^2, by series near 0
proc vemora::waveform::phi {x} {
    variable series_below
    if {abs($x) < $series_below} {
        return [expr {1.0 - $x / 2.0 + $x * $x / 6.0 - $x * $x * $x / 24.0}]
    }
    expr {-[vemora::response::expm1 [expr {-$x}]] / $x}
}

proc vemora::waveform::psi {x} {
    variable series_below
    if {abs($x) < $series_below} {
        return [expr {0.5 - $x / 6.0 + $x * $x / 24.0 - $x * $x * $x / 120.0}]
    }
    expr {($x + [vemora::response::expm1 [expr {-$x}]]) / ($x * $x)}
}

# (e^-qh - e^-ph) / (p - q), the response of k / (s + p) to e^-qt over k
proc vemora::waveform::exponential_share {p q h} {
    variable series_below
    set x [expr {($p - $q) * $h}]
    if {abs($x) < $series_below} {
        return [expr {exp(-$q * $h) * $h * [phi $x]}]
    }
    expr {(exp(-$q * $h) - exp(-$p * $h)) / ($p - $q)}
}

# Direct share D of the step, poles and residues: H(s) = D + sum k / (s + p)
proc vemora::waveform::terms {model} {
    vemora::response::check_model $model
    set direct 1.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set direct [expr {$direct - $residue / $pole}]
    }
    list $direct [dict get $model poles] [dict get $model residues]
}

# States of the pole terms at every breakpoint, one list per pole: each term
# x obeys x' = -p x + k u, so across a straight segment of value u0 and
# slope s it moves exactly to x e^-ph + k (u0 h phi(ph) + s h^2 psi(ph)).
# phi and psi are written out here because this loop carries the bench.
proc vemora::waveform::states {model input} {
    variable series_below
    lassign [terms $model] direct poles residues
    set segments {}
    set points [dict get $input points]
    lassign [lindex $points 0] t0 u0
    foreach point [lrange $points 1 end] {
        lassign $point t1 u1
        set h [expr {$t1 - $t0}]
        lappend segments $h $u0 [expr {($u1 - $u0) / $h}]
        set t0 $t1
        set u0 $u1
    }
    set columns {}
    foreach pole $poles residue $residues {
        set x 0.0
        set column [list $x]
        foreach {h u0 slope} $segments {
            set ph [expr {$pole * $h}]
            set decay [expr {exp(-$ph)}]
            if {$ph < $series_below} {
                set phi [expr {1.0 - $ph / 2.0 + $ph * $ph / 6.0 - $ph * $ph * $ph / 24.0}]
                set psi [expr {0.5 - $ph / 6.0 + $ph * $ph / 24.0 - $ph * $ph * $ph / 120.0}]
            } else {
                set phi [expr {(1.0 - $decay) / $ph}]
                set psi [expr {($ph - 1.0 + $decay) / ($ph * $ph)}]
            }
            set x [expr {$x * $decay + $residue * $h * ($u0 * $phi + $slope * $h * $psi)}]
            lappend column $x
        }
        lappend columns $column
    }
    return $columns
}

# Response and its slope at T (from the start), from the states at the
# breakpoint at or before T
proc vemora::waveform::response_at {terms input states t} {
    lassign $terms direct poles residues
    set points [dict get $input points]
    if {$t <= 0} {
        return {0.0 0.0}
    }
    set index [point_before $points $t]
    lassign [lindex $points $index] t0 u0
    set h [expr {$t - $t0}]
    set xs [lmap column $states {lindex $column $index}]
    lassign [input_at $input $t] u du

    set value [expr {$direct * $u}]
    set slope [expr {$direct * $du}]
    if {$index == [llength $points] - 1} {
        set rate [dict get $input rate]
        set share [expr {1.0 - $u0}]
        foreach x $xs pole $poles residue $residues {
            set ph [expr {$pole * $h}]
            set x [expr {$x * exp(-$ph) + $residue * (($u0 + $share) * $h * [phi $ph]
                - $share * [exponential_share $pole $rate $h])}]
            set value [expr {$value + $x}]
            set slope [expr {$slope - $pole * $x + $residue * $u}]
        }
    } else {
        set segment [expr {([lindex $points $index+1 1] - $u0) / ([lindex $points $index+1 0] - $t0)}]
        foreach x $xs pole $poles residue $residues {
            set ph [expr {$pole * $h}]
            set x [expr {$x * exp(-$ph) + $residue * ($u0 * $h * [phi $ph] + $segment * $h * $h * [psi $ph])}]
            set value [expr {$value + $x}]
            set slope [expr {$slope - $pole * $x + $residue * $u}]
        }
    }
    list $value $slope
}

# Model response at an absolute time
proc vemora::waveform::response {model input time} {
    set t [expr {$time - [dict get $input start]}]
    lindex [response_at [terms $model] $input [states $model $input] $t] 0
}

proc vemora::waveform::excess {terms input states alpha t} {
    lassign [response_at $terms $input $states $t] value slope
    list [expr {$value - $alpha}] $slope
}

# Absolute time at which the model's response first reaches alpha: the
# first breakpoint at or past alpha brackets it, and bracketed Newton
# finds it inside
proc vemora::waveform::root {model input alpha} {
    lindex [roots $model $input [list $alpha]] 0
}

# Roots at several alphas from one pass over the segments
proc vemora::waveform::roots {model input alphas} {
    foreach alpha $alphas {
        vemora::response::check_alpha $alpha
    }
    set terms [terms $model]
    set states [states $model $input]
    lmap alpha $alphas {
        expr {[dict get $input start] + [local_root $model $terms $input $states $alpha]}
    }
}

proc vemora::waveform::local_root {model terms input states alpha} {
    variable bracket_doublings
    set points [dict get $input points]

    set direct [lindex $terms 0]
    set low 0.0
    set high {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index] t u
        set value [expr {$direct * $u}]
        foreach column $states {
            set value [expr {$value + [lindex $column $index]}]
        }
        if {$value >= $alpha} {
            set high $t
            break
        }
        set low $t
    }
    if {$high eq ""} {
        set step [expr {1.0 / min([dict get $input rate], [tcl::mathfunc::min {*}[lindex $terms 1]])}]
        set high [expr {$low + $step}]
        set doublings 0
        while {[lindex [response_at $terms $input $states $high] 0] < $alpha} {
            set low $high
            set step [expr {2.0 * $step}]
            set high [expr {$high + $step}]
            if {[incr doublings] > $bracket_doublings} {
                vemora::error 2407 "the [dict get $model metric] response to the rebuilt input does not reach $alpha."
            }
        }
    }
    vemora::response::bracketed_newton \
        [list [namespace current]::excess $terms $input $states $alpha] \
        $low $high [expr {0.5 * ($low + $high)}] "response to the rebuilt input at alpha $alpha"
}

# Wire delay of a model: its alpha crossing less the input's own
proc vemora::waveform::wire_delay {model input alpha} {
    lindex [wire_delays $model $input [list $alpha]] 0
}

proc vemora::waveform::wire_delays {model input alphas} {
    lmap time [roots $model $input $alphas] alpha $alphas {
        expr {$time - [crossing $input $alpha]}
    }
}

# Crossing files: a line of level and time (s) for each level

proc vemora::waveform::write_file {path crossings title} {
    set channel [open $path w]
    puts $channel "# $title"
    puts $channel "# level (share of the swing) and time (s)"
    dict for {level time} $crossings {
        puts $channel [format "%.5f %.12g" $level $time]
    }
    close $channel
}

proc vemora::waveform::read_file {path} {
    if {[file isdirectory $path]} {
        vemora::error 2408 "root crossing file $path is a folder."
    }
    if {![file isfile $path] || ![file readable $path]} {
        vemora::error 2408 "cannot read root crossing file $path."
    }
    set channel [open $path r]
    set lines_read [split [read $channel] \n]
    close $channel
    set crossings {}
    set lines {}
    set number 0
    foreach line $lines_read {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![vemora::units::is_decimal [lindex $words 0]]
                || ![vemora::units::is_decimal [lindex $words 1]]} {
            vemora::error 2409 "$path line $number is not a level and a time: '$line'."
        }
        foreach word $words {
            if {[vemora::units::underflows $word]} {
                vemora::error 2409 "$path line $number is not a level and a time: '$line' ($word underflows to 0)."
            }
        }
        lassign [lmap word $words {vemora::units::decimal $word}] level time
        set name [format %.5f $level]
        if {[dict exists $lines $name]} {
            vemora::error 2410 "$path line $number gives level [lindex $words 0] a second time, after line [dict get $lines $name]."
        }
        dict set crossings $level $time
        dict set lines $name $number
    }
    if {[dict size $crossings] == 0} {
        vemora::error 2411 "$path holds no root crossings."
    }
    rebuild $crossings [dict create file $path lines $lines]
}
