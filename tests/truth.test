package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

set cases [file join $root tests cases spice]

# scratch folder, cache and worker folders outside the tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_CACHE) [file join $scratch cache]
set env(VEMORA_RUN_DIR) [file join $scratch run]
foreach name {VEMORA_NGSPICE VEMORA_JOBS} {
    unset -nocomplain env($name)
}
set real_ngspice [lindex [auto_execok ngspice] 0]

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A stand-in for ngspice. It answers -v with the given line and runs body
# for everything else.
proc fake_ngspice {name version body} {
    set path [write_file $name "#!/bin/sh\nif \[ \"\$1\" = -v \]; then\n$version\n  exit 0\nfi\n$body\n"]
    file attributes $path -permissions 0755
    return $path
}

proc with_env {name value script} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    set ::env($name) $value
    try {
        uplevel 1 $script
    } finally {
        if {[llength $saved]} {
            set ::env($name) [lindex $saved 0]
        } else {
            unset ::env($name)
        }
    }
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc tran_line {deck} {
    regexp -line {^\.tran .*$} $deck line
    return $line
}

# RC step truth

set single_rc [file join $cases single_rc.rc.sp]
set single_load [file join $cases single_rc.load.sp]

test truth-step-1 {single RC against its closed forms (0.1 %)} -body {
    set node [dict get [vemora::truth::step_truth $single_rc $single_load] nodes out]
    set rc 1e-10
    list [close_to [dict get $node area] $rc 1e-3] [close_to [dict get $node tarea] [expr {$rc * $rc}] 1e-3] \
        [close_to [dict get $node t50] [expr {$rc * log(2)}] 1e-3] \
        [close_to [dict get $node t10] [expr {$rc * log(1 / 0.9)}] 1e-3] \
        [close_to [dict get $node t90] [expr {$rc * log(10)}] 1e-3]
} -result {1 1 1 1 1}

test truth-step-2 {time step and window follow the Elmore delays} -body {
    tran_line [vemora::truth::step_deck $single_rc $single_load]
} -result {.tran 1e-12 3e-09 0 5e-13 uic}

test truth-step-3 {the greatest and least delays are found in either branch order} -body {
    set first [write_file order_a.rc.sp "* order_a\n*|DRIVER d\nR1 d a 1k\nC1 a 0 10f\nR2 d b 10\nC2 b 0 100f\n"]
    set second [write_file order_b.rc.sp "* order_b\n*|DRIVER d\nR2 d b 10\nC2 b 0 100f\nR1 d a 1k\nC1 a 0 10f\n"]
    set empty [write_file order.load.sp "* no loads\n"]
    list [tran_line [vemora::truth::step_deck $first $empty]] [tran_line [vemora::truth::step_deck $second $empty]]
} -result {{.tran 1e-14 3e-10 0 5e-14 uic} {.tran 1e-14 3e-10 0 5e-14 uic}}

test truth-step-4 {a node next to the source with little own capacitance sets the first step} -body {
    set path [write_file stub.rc.sp "* stub\n*|DRIVER d\nR1 d a 10\nC1 a 0 1f\nR2 a b 1k\nC2 b 0 1p\n"]
    set empty [write_file stub.load.sp "* no loads\n"]
    tran_line [vemora::truth::step_deck $path $empty]
} -result {.tran 1e-16 3.03003e-08 0 5.05005e-12 uic}

test truth-step-5 {source-class nodes get no measure and no integrator} -body {
    set deck [vemora::truth::step_deck [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    list [regexp {_pad\M|v\(pad\)|_drv\M} $deck] [llength [vemora::spice::deck_measures $deck]] \
        [regexp {t10_a .*t10_b .*t10_c } $deck]
} -result {0 18 1}

test truth-step-6 {source-class nodes are left out of the truth} -body {
    set truth [vemora::truth::step_truth [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    list [dict get $truth driver] [dict get $truth source_nodes] [dict keys [dict get $truth nodes]] \
        [expr {[dict get $truth nodes a t50] == [dict get $truth nodes b t50]}]
} -result {drv {drv pad} {a b c} 1}

test truth-step-7 {a template field left unfilled fails the deck} -body {
    set channel [open [file join $root templates rc_step.sp]]
    set text [read $channel]
    close $channel
    set copy [write_file rc_step_field.sp [string map {".option reltol=1e-5" ".option reltol=1e-5\n.temp {temperature}"} $text]]
    vemora::truth::step_deck $single_rc $single_load -template $copy
} -returnCodes error -match glob -result {ERROR 1504: template *rc_step_field.sp field {temperature} is left unfilled.}

test truth-step-8 {a net with no resistance behind its driver has nothing to measure} -body {
    set path [write_file shorted.rc.sp "* shorted\n*|DRIVER d\nR1 d a 0\nC1 a 0 1f\n"]
    set empty [write_file shorted.load.sp "* no loads\n"]
    vemora::truth::step_deck $path $empty
} -returnCodes error -match glob -result {ERROR 1630: RC netlist *shorted.rc.sp has no node behind a resistance*}

# Elmore delays against the tree's R C bound. Two nodes: a behind 1 kohm
# with 1 fF, b behind a further 2 kohm with 2 fF; R C = 3 kohm x 3 fF = 9 ps.
set bound_rc [dict create driver d nodes {d a b} source_nodes d \
    resistors {{R1 d a 1000.0} {R2 a b 2000.0}} capacitors {{C1 a 1e-15} {C2 b 2e-15}}]

test truth-elmore-1 {the Elmore delays of a tree lie within its total R times total C} -body {
    set delays [vemora::rcnet::elmore $bound_rc]
    vemora::truth::check_elmore $bound_rc bound $delays
    list [format %.4g [dict get $delays a]] [format %.4g [dict get $delays b]]
} -result {3e-12 7e-12}

test truth-elmore-2 {a delay at the bound is taken, one just past it fails, whichever node holds it} -body {
    set result [list [catch {vemora::truth::check_elmore $bound_rc bound {a 9e-12 b 1e-12}}]]
    foreach delays {{a 9.0001e-12 b 1e-12} {a 1e-12 b 9.0001e-12}} {
        catch {vemora::truth::check_elmore $bound_rc bound $delays} message
        lappend result $message
    }
    return $result
} -match glob -result {0 {ERROR 1640: RC netlist bound: the Elmore delay of node a, 9.0001e-12 s,*9e-12 s.} {ERROR 1640: RC netlist bound: the Elmore delay of node b, 9.0001e-12 s,*}}

test truth-elmore-3 {a negative or garbled delay fails} -body {
    lmap delays {{a -1e-15} {a NaN} {a x}} {
        catch {vemora::truth::check_elmore $bound_rc bound $delays} message
        string range $message 0 9
    }
} -result {{ERROR 1640} {ERROR 1640} {ERROR 1640}}

test truth-elmore-4 {the Elmore delay divided in place of multiplied is refused before any deck runs} -body {
    # tests/faults/elmore_step_divided.patch on a copy of the library
    set copy [file join $scratch patched_elmore]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] $copy
    exec patch -p1 -s -d $copy < [file join $root tests faults elmore_step_divided.patch]
    set script [write_file patched_elmore/run.tcl [join [list \
        [list lappend auto_path [file join $copy lib]] {package require vemora} \
        [list catch [list vemora::truth::step_deck $single_rc $single_load] message] {puts $message}] \n]]
    set output [exec [info nameofexecutable] $script]
    file delete -force $copy
    return $output
} -match glob -result {ERROR 1640: RC netlist *single_rc.rc.sp: the Elmore delay of node *}

# RC ramp truth

set single [file join $root tests cases single.rc.sp]
set single_pin [file join $root tests cases single.load.sp]
set two_node [file join $cases two_node.rc.sp]
set two_node_pin [file join $cases two_node.load.sp]
set near_node [file join $cases near_node.rc.sp]
set near_node_pin [file join $cases near_node.load.sp]

# Ramp of 0 to 1 V in tt through a response whose step is 1 - sum k e^(-t/tau),
# poles given as {k tau}
proc ramp_wave {poles tt t} {
    set wave [expr {min($t, $tt)}]
    foreach pole $poles {
        lassign $pole k tau
        if {$t <= $tt} {
            set wave [expr {$wave - $k * $tau * (1 - exp(-$t / $tau))}]
        } else {
            set wave [expr {$wave - $k * $tau * (exp(($tt - $t) / $tau) - exp(-$t / $tau))}]
        }
    }
    return [expr {$wave / $tt}]
}

proc ramp_crossing {poles tt level} {
    set low 0.0
    set high $tt
    foreach pole $poles {
        set high [expr {$high + 50.0 * [lindex $pole 1]}]
    }
    while 1 {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle <= $low || $middle >= $high} {
            return $middle
        }
        if {[ramp_wave $poles $tt $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
}

# Worst relative error of the crossings and of the delays (crossing - alpha tt)
proc ramp_errors {crossings poles tt} {
    set worst_crossing 0.0
    set worst_delay 0.0
    foreach {name level} {t10 0.1 t50 0.5 t90 0.9} {
        set exact [ramp_crossing $poles $tt $level]
        set measured [dict get $crossings $name]
        set exact_delay [expr {$exact - $level * $tt}]
        set delay [expr {$measured - $level * $tt}]
        set worst_crossing [expr {max($worst_crossing, abs($measured / $exact - 1))}]
        set worst_delay [expr {max($worst_delay, abs($delay / $exact_delay - 1))}]
    }
    return [list $worst_crossing $worst_delay]
}

# which side of tt each crossing falls on
proc ramp_sides {poles tt} {
    lmap level {0.1 0.5 0.9} {
        expr {[ramp_crossing $poles $tt $level] < $tt ? "before" : "after"}
    }
}

# 375 ohm into 35.592 fF of wire and 1.640 fF of pin
set single_tau [expr {375 * (3.55920499e-14 + 1.64042222e-15)}]

# Poles of a chain of R1 to C1 and R2 on to C2, from the 2x2 system
# C1 dv1/dt = (vin - v1)/R1 - (v1 - v2)/R2 and C2 dv2/dt = (v1 - v2)/R2.
# The step response of node i is 1 - k1 e^(l1 t) - k2 e^(l2 t) with
# k1 + k2 = 1 and k1 l1 + k2 l2 = -v_i'(0), which is -1/(R1 C1) at the first
# node and 0 at the second. The slow pole comes from the product of the two,
# because trace + root cancels when the poles lie far apart.
proc chain_poles {first second r1 c1 r2 c2} {
    set a11 [expr {-(1.0 / $r1 + 1.0 / $r2) / $c1}]
    set a12 [expr {1.0 / ($r2 * $c1)}]
    set a21 [expr {1.0 / ($r2 * $c2)}]
    set a22 [expr {-1.0 / ($r2 * $c2)}]
    set trace [expr {$a11 + $a22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set root [expr {sqrt($trace * $trace - 4 * $determinant)}]
    set fast [expr {($trace - $root) / 2}]
    set slow [expr {$determinant / $fast}]
    set poles {}
    foreach {node slope} [list $first [expr {1.0 / ($r1 * $c1)}] $second 0.0] {
        set k_slow [expr {(-$slope - $fast) / ($slow - $fast)}]
        dict set poles $node [list [list $k_slow [expr {-1.0 / $slow}]] [list [expr {1 - $k_slow}] [expr {-1.0 / $fast}]]]
    }
    return $poles
}

# two_node: 1 kohm, 10 fF, 2 kohm, 20 fF of wire and 5 fF of pin
proc two_node_poles {} {
    chain_poles n_1 u1_a 1e3 10e-15 2e3 25e-15
}

# near_node: 10 ohm, 1 fF, 1 kohm, 990 fF of wire and 10 fF of pin
proc near_node_poles {} {
    chain_poles a b 10 1e-15 1e3 1e-12
}

test truth-ramp-1 {hand poles of both chains give their Elmore delays} -body {
    lmap {netlist load poles} [list $two_node $two_node_pin [two_node_poles] $near_node $near_node_pin [near_node_poles]] {
        set elmore [vemora::rcnet::elmore [vemora::rcnet::read_rc $netlist $load]]
        dict map {node terms} $poles {
            set first 0.0
            foreach pole $terms {
                set first [expr {$first + [lindex $pole 0] * [lindex $pole 1]}]
            }
            close_to $first [dict get $elmore $node] 1e-12
        }
    }
} -result {{n_1 1 u1_a 1} {a 1 b 1}}

# ok for an error within its limit, else the error
proc within {errors limits} {
    lmap error $errors limit $limits {
        if {$error <= $limit} {
            string cat ok
        } else {
            format %.3g $error
        }
    }
}

test truth-ramp-2 {the closed form is continuous at tt and crosses on either side of it} -body {
    set poles [list [list 1.0 $single_tau]]
    set tt [expr {20 * $single_tau}]
    list [ramp_sides $poles $tt] [ramp_sides $poles [expr {0.1 * $single_tau}]] \
        [format %.10f [ramp_wave $poles $tt $tt]] [format %.10f [ramp_wave $poles $tt [expr {$tt * (1 + 1e-12)}]]]
} -result {{before before before} {after after after} 0.9500000001 0.9500000001}

test truth-ramp-3 {an error just past its limit is reported, a missing crossing fails} -body {
    set poles [list [list 1.0 $single_tau]]
    set tt [expr {2 * $single_tau}]
    set exact {}
    foreach {name level} {t10 0.1 t50 0.5 t90 0.9} {
        dict set exact $name [ramp_crossing $poles $tt $level]
    }
    set late [dict map {name crossing} $exact {expr {$crossing * (1 + 1.1e-7)}}]
    list [within [ramp_errors $exact $poles $tt] {1e-7 1e-7}] \
        [lindex [within [ramp_errors $late $poles $tt] {1e-7 1e-7}] 0] \
        [catch {ramp_errors [dict remove $exact t90] $poles $tt}]
} -result {{ok ok} 1.1e-07 1}

# limits on crossing and delay error, about twice what ngspice-45 gives
foreach {name factor limits} {
    4 20  {2e-7 5e-7}
    5 0.1 {3e-7 3e-7}
} {
    test truth-ramp-$name "single RC at tt = $factor tau against its closed form" -body {
        set tt [expr {$factor * $single_tau}]
        set truth [vemora::truth::ramp_truth $single $single_pin $tt]
        within [ramp_errors [dict get $truth nodes u1_a] [list [list 1.0 $single_tau]] $tt] $limits
    } -result {ok ok}
}

foreach {name factor limits} {
    6 0.5 {7e-7 1e-6}
    7 2   {2e-7 4e-7}
    8 8   {1.5e-8 1e-7}
} {
    test truth-ramp-$name "two-node tree at tt = $factor largest Elmore delays against its poles" -body {
        set tt [expr {$factor * 8.5e-11}]
        set truth [vemora::truth::ramp_truth $two_node $two_node_pin $tt]
        dict map {node poles} [two_node_poles] {
            within [ramp_errors [dict get $truth nodes $node] $poles $tt] $limits
        }
    } -result {n_1 {ok ok} u1_a {ok ok}}
}

test truth-ramp-9 {a node next to the driver at tt = 8 largest Elmore delays keeps its delay} -body {
    set tt [expr {8 * 1.01001e-9}]
    set truth [vemora::truth::ramp_truth $near_node $near_node_pin $tt]
    set exact [ramp_crossing [dict get [near_node_poles] a] $tt 0.9]
    list [format %.1e [expr {($exact - 0.9 * $tt) / $exact}]] \
        [dict map {node poles} [near_node_poles] {
            within [ramp_errors [dict get $truth nodes $node] $poles $tt] [dict get {a {1e-9 4e-7} b {1.5e-7 8e-7}} $node]
        }]
} -result {1.4e-03 {a {ok ok} b {ok ok}}}

test truth-ramp-10 {deck settings follow the transition and the largest Elmore delay} -body {
    set deck [vemora::truth::ramp_deck $two_node $two_node_pin -transition 1.7e-10]
    regexp -line {^Vramp .*$} $deck source
    list [lindex [split $deck \n] 0] $source [tran_line $deck] [llength [vemora::spice::deck_measures $deck]] \
        [regexp -line {^\.meas tran d50_u1_a trig at=8.5e-11 targ v\(u1_a\) val=0.5 cross=1$} $deck]
} -result {{* rc_ramp: saturated ramp of 0 to 1 V into two_node.rc.sp} {Vramp drv_z 0 pwl(0 0 1.7e-10 1)} {.tran 1e-13 1.02e-09 0 4.25e-14 uic} 6 1}

test truth-ramp-11 {source-class nodes get no measure} -body {
    set deck [vemora::truth::ramp_deck [file join $cases short.rc.sp] [file join $cases short.load.sp] -transition 1e-11]
    set truth [vemora::truth::ramp_truth [file join $cases short.rc.sp] [file join $cases short.load.sp] 1e-11]
    list [regexp {_pad\M|v\(pad\)|_drv\M} $deck] [vemora::spice::deck_measures $deck] \
        [dict get $truth source_nodes] [dict keys [dict get $truth nodes]] [dict get $truth transition]
} -result {0 {d10_a d50_a d90_a d10_b d50_b d90_b d10_c d50_c d90_c} {drv pad} {a b c} 1e-11}

test truth-ramp-12 {title and template can be given} -body {
    set channel [open [file join $root templates rc_ramp.sp]]
    set text [read $channel]
    close $channel
    set copy [write_file rc_ramp_copy.sp [string map {".option reltol=1e-5" ".option reltol=1e-6"} $text]]
    set deck [vemora::truth::ramp_deck $two_node $two_node_pin -transition 1e-10 -title "tree of two" -template $copy]
    list [lindex [split $deck \n] 0] [regexp -line {^\.option reltol=1e-6$} $deck]
} -result {{* rc_ramp: saturated ramp of 0 to 1 V into tree of two} 1}

# Transitions

foreach {name transition code message} {
    13 0         1633 {ramp transition 0 is not positive.}
    14 -1e-12    1633 {ramp transition -1e-12 is not positive.}
    15 -Inf      1633 {ramp transition -Inf is not positive.}
    16 Inf       1634 {ramp transition Inf is not finite.}
    17 NaN       1632 {ramp transition 'NaN' is not a number.}
    18 1ns       1632 {ramp transition '1ns' is not a number.}
    19 1e-10x    1632 {ramp transition '1e-10x' is not a number.}
    20 {}        1632 {ramp transition '' is not a number.}
} {
    test truth-ramp-$name "transition '$transition' is refused by the deck, the batch and the results" -body {
        set rc [vemora::rcnet::read_rc $two_node $two_node_pin]
        set failing [fake_ngspice refused.sh "  exec $real_ngspice -v" "exit 3"]
        with_env VEMORA_NGSPICE $failing {
            lmap script {
                {vemora::truth::ramp_deck $two_node $two_node_pin -transition $transition}
                {vemora::truth::ramp_truth_all [list [list $single $single_pin 1e-10] [list $two_node $two_node_pin $transition]]}
                {vemora::truth::ramp_results $rc {} $transition}
            } {
                list [catch $script message] $::errorCode $message
            }
        }
    } -result [lrepeat 3 [list 1 [list VEMORA $code] "ERROR $code: $message"]]
}

test truth-ramp-21 {the least positive and the greatest finite transition fill a deck} -body {
    lmap transition {4.9406564584124654e-324 1.7976931348623157e308} {
        set deck [vemora::truth::ramp_deck $two_node $two_node_pin -transition $transition]
        regexp -line -inline {pwl\(.*\)} $deck
    }
} -result {{{pwl(0 0 5e-324 1)}} {{pwl(0 0 1.7976931348623157e+308 1)}}}

test truth-ramp-22 {a ramp deck needs -transition and refuses unknown options} -body {
    list [catch {vemora::truth::ramp_deck $two_node $two_node_pin} message] $message \
        [catch {vemora::truth::ramp_deck $two_node $two_node_pin -transition 1e-10 -slew 1e-10} message] $message \
        [catch {vemora::truth::ramp_deck $two_node $two_node_pin -transition} message] $message
} -match glob -result {1 {ERROR 1635: ramp_deck needs -transition.} 1 {ERROR 1002: ramp_deck: unknown option -slew*} 1 {ERROR 1001: ramp_deck -transition is missing a value.}}

test truth-ramp-23 {a batch case needs exactly a netlist, a load file and a transition} -body {
    lmap case [list [list $two_node $two_node_pin] [list $two_node $two_node_pin 1e-10 extra] {}] {
        catch {vemora::truth::ramp_truth_all [list $case]} message
        set message
    }
} -match glob -result {{ERROR 1636: ramp case '*two_node.load.sp' is not {rc_path load_path transition}.} {ERROR 1636: ramp case '* 1e-10 extra' is not {rc_path load_path transition}.} {ERROR 1636: ramp case '' is not {rc_path load_path transition}.}}

test truth-ramp-24 {an empty batch runs nothing} -body {
    vemora::truth::ramp_truth_all {}
} -result {}

# made-up ramp results of the two-node tree, trig times of a 1e-10 s ramp
proc ramp_measures {delays {transition 1e-10}} {
    set results {}
    foreach {name delay} $delays {
        regexp {^d(\d+)_} $name -> percent
        dict set results $name $delay
        dict set results $name.trig [expr {$percent / 100.0 * $transition}]
    }
    return $results
}

test truth-ramp-25 {results without a measure of a node are refused} -body {
    set rc [vemora::rcnet::read_rc $two_node $two_node_pin]
    set results [ramp_measures {d10_n_1 1e-12 d50_n_1 2e-12 d90_n_1 3e-12 d10_u1_a 4e-12 d50_u1_a 5e-12}]
    list [catch {vemora::truth::ramp_results $rc $results 1e-10} message] $message \
        [dict map {node crossings} [dict get [vemora::truth::ramp_results $rc [dict merge $results [ramp_measures {d90_u1_a 6e-12}]] 1e-10] nodes] {
            dict map {name time} $crossings {format %.6g $time}
        }]
} -result {1 {ERROR 1637: ramp results have no measure d90_u1_a for node u1_a.} {n_1 {t10 1.1e-11 t50 5.2e-11 t90 9.3e-11} u1_a {t10 1.4e-11 t50 5.5e-11 t90 9.6e-11}}}

test truth-ramp-25b {results measured from another ramp's crossing, or without a trig time, are refused} -body {
    set rc [vemora::rcnet::read_rc $two_node $two_node_pin]
    set delays {d10_n_1 1e-12 d50_n_1 2e-12 d90_n_1 3e-12 d10_u1_a 4e-12 d50_u1_a 5e-12 d90_u1_a 6e-12}
    set other [ramp_measures $delays 2e-10]
    set inside [ramp_measures $delays [expr {1e-10 * (1 + 0.9e-6)}]]
    set past [ramp_measures $delays [expr {1e-10 * (1 + 1.1e-6)}]]
    set bare [dict remove [ramp_measures $delays] d50_u1_a.trig]
    lmap results [list $other $inside $past $bare] {
        list [catch {vemora::truth::ramp_results $rc $results 1e-10} message] [string range $message 0 9]
    }
} -result {{1 {ERROR 1638}} {0 {driver drv}} {1 {ERROR 1638}} {1 {ERROR 1638}}}

# Largest Elmore delay

test truth-ramp-26 {largest Elmore delay of a netlist} -body {
    set tiny [write_file tiny_res.rc.sp "* tiny_res\n*|DRIVER d\nR1 d a 1e-3\nC1 a 0 1f\n"]
    set empty [write_file tiny_res.load.sp "* no loads\n"]
    list [format %.6g [vemora::truth::largest_elmore [vemora::rcnet::read_rc $two_node $two_node_pin]]] \
        [format %.6g [vemora::truth::largest_elmore [vemora::rcnet::read_rc $tiny $empty]]]
} -result {8.5e-11 1e-18}

test truth-ramp-27 {a net with no resistance behind its driver has no largest Elmore delay} -body {
    set path [write_file shorted.rc.sp "* shorted\n*|DRIVER d\nR1 d a 0\nC1 a 0 1f\n"]
    set empty [write_file shorted.load.sp "* no loads\n"]
    set rc [vemora::rcnet::read_rc $path $empty]
    list [catch {vemora::truth::largest_elmore $rc} message] $message \
        [catch {vemora::truth::ramp_deck $path $empty -transition 1e-10} message] $message \
        [catch {vemora::truth::largest_elmore [dict remove $rc capacitors]}]
} -match glob -result {1 {ERROR 1630: RC netlist driven by d has no node behind a resistance, nothing to measure.} 1 {ERROR 1630: RC netlist *shorted.rc.sp has no node behind a resistance*} 1}

# Deck names

test truth-ramp-28 {a node with a ramp measure name is refused, a step one is not} -body {
    set empty [write_file names.load.sp "* no loads\n"]
    set ramp_clash [write_file ramp_clash.rc.sp "* ramp_clash\n*|DRIVER d\nR1 d a 1k\nC1 a 0 1f\nR2 a D90_A 1k\nC2 D90_A 0 1f\n"]
    set step_clash [write_file step_clash.rc.sp "* step_clash\n*|DRIVER d\nR1 d a 1k\nC1 a 0 1f\nR2 a t90_a 1k\nC2 t90_a 0 1f\n"]
    set near_clash [write_file near_clash.rc.sp "* near_clash\n*|DRIVER d\nR1 d a 1k\nC1 a 0 1f\nR2 a d90_a_ 1k\nC2 d90_a_ 0 1f\n"]
    list [catch {vemora::truth::ramp_deck $ramp_clash $empty -transition 1e-10} message] $message \
        [catch {vemora::truth::step_deck $ramp_clash $empty}] \
        [catch {vemora::truth::ramp_deck $step_clash $empty -transition 1e-10}] \
        [catch {vemora::truth::step_deck $step_clash $empty} message] $message \
        [catch {vemora::truth::ramp_deck $near_clash $empty -transition 1e-10}]
} -match glob -result {1 {ERROR 1631: deck name d90_a for node a of *ramp_clash.rc.sp is already taken by D90_A.} 0 0 1 {ERROR 1631: deck name t90_a for node a of *step_clash.rc.sp is already taken by t90_a.} 0}

# Cache keys and batches

test truth-ramp-29 {ramp and step decks of one netlist have their own cache keys} -body {
    set step [vemora::spice::cache_key [vemora::truth::step_deck $two_node $two_node_pin]]
    set slow [vemora::spice::cache_key [vemora::truth::ramp_deck $two_node $two_node_pin -transition 6.8e-10]]
    set fast [vemora::spice::cache_key [vemora::truth::ramp_deck $two_node $two_node_pin -transition 4.25e-11]]
    set again [vemora::spice::cache_key [vemora::truth::ramp_deck $two_node $two_node_pin -transition 6.8e-10]]
    list [expr {$step ne $slow}] [expr {$slow ne $fast}] [expr {$slow eq $again}]
} -result {1 1 1}

test truth-ramp-30 {a batch mixing transitions returns its results in deck order} -body {
    set batch [list \
        [list $two_node $two_node_pin 6.8e-10] \
        [list $single $single_pin [expr {0.1 * $single_tau}]] \
        [list $two_node $two_node_pin 4.25e-11] \
        [list $single $single_pin [expr {20 * $single_tau}]] \
        [list $two_node $two_node_pin 1.7e-10]]
    with_env VEMORA_CACHE [file join $scratch batch_cache] {
        with_env VEMORA_JOBS 2 {
            set truths [vemora::truth::ramp_truth_all $batch]
        }
    }
    set alone [lmap case $batch {vemora::truth::ramp_truth {*}$case}]
    list [lmap truth $truths {format %.6g [dict get $truth transition]}] \
        [lmap truth $truths {dict get $truth driver}] \
        [expr {$truths eq $alone}] \
        [llength [glob -directory [file join $scratch batch_cache] *]]
} -result {{6.8e-10 1.39622e-12 4.25e-11 2.79244e-10 1.7e-10} {drv_z sram0_dout0_0_ drv_z sram0_dout0_0_ drv_z} 1 5}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
