package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

# ngspice runs and their cache stay out of the tree
close [file tempfile scratch vemora_charge]
file delete $scratch
file mkdir $scratch
set env(VEMORA_CACHE) [file join $scratch cache]
set env(VEMORA_RUN_DIR) [file join $scratch run]

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [lindex [dict get $options -errorcode] 1] $message
}

# Input capacitance by charge

test gate-1 {a plain 2 fF capacitor in place of the cell is recovered within 0.5 %} -body {
    set caps [vemora::charge::measure_gate_cap "Cknown a 0 2f" "2 fF capacitor"]
    lmap edge {rise fall mean} {
        expr {abs([dict get $caps $edge] / 2e-15 - 1.0) < 0.005}
    }
} -result {1 1 1}

test gate-2 {a run that ngspice refuses fails naming the run} -body {
    refusal {vemora::charge::measure_gate_cap "Xdut a 0 0 vpwr vpwr x no_such_cell" "unknown cell"}
} -match glob -result {1624 {ERROR 1624: run gate_cap unknown cell: ngspice exited*}}

test gate-3 {a leaking input never settles and fails once the window has doubled 17 times} -body {
    refusal {vemora::charge::measure_gate_cap "Cknown a 0 2f\nRleak a 0 1meg" "leak"}
} -match glob -result {1712 {ERROR 1712: gate_cap leak 262.1us: the rise edge has not settled*}}

test gate-4 {charge of the wrong sign or none fails on either edge, a tiny right one passes} -body {
    set good {q_rise -1e-15 q_fall 1e-15 i_rise_end 0 i_fall_end 0}
    set results {}
    foreach {key value} {q_rise 1e-30 q_rise 0 q_fall -1e-30 q_fall 0} {
        lappend results [lindex [refusal {vemora::charge::edge_caps [dict replace $good $key $value] test}] 0]
    }
    set tiny [vemora::charge::edge_caps {q_rise -1e-30 q_fall 1e-30 i_rise_end 0 i_fall_end 0} test]
    lappend results [format %.4g [dict get $tiny mean]]
} -result {1711 1711 1711 1711 5.556e-31}

test gate-5 {the settling limit on either edge and current sign, just past and just inside} -body {
    # 1 fC over a 2 ns window: the limit is 1e-3 * 1e-15 / 2e-9 = 5e-10 A
    set good {q_rise -1e-15 q_fall 1e-15 i_rise_end 0 i_fall_end 0}
    set results {}
    foreach key {i_rise_end i_fall_end} {
        foreach current {5.01e-10 -5.01e-10 4.99e-10 -4.99e-10} {
            if {[catch {vemora::charge::edge_caps [dict replace $good $key $current] test} message options]} {
                lappend results [lindex [dict get $options -errorcode] 1]
            } else {
                lappend results ok
            }
        }
    }
    set results
} -result {1712 1712 ok ok 1712 1712 ok ok}

test gate-6 {rise, fall and mean from the two charges} -body {
    set caps [vemora::charge::edge_caps {q_rise -3.6e-15 q_fall 1.8e-15 i_rise_end 0 i_fall_end 0} test]
    lmap key {rise fall mean} {format %.6g [dict get $caps $key]}
} -result {2e-15 1e-15 1.5e-15}

# Corner and supply

test gate-7 {-corner and -supply reach the deck} -body {
    set deck [vemora::charge::gate_cap_deck "Cknown a 0 2f" "at ss" ss 0.9]
    set default [vemora::charge::gate_cap_deck "Cknown a 0 2f" "at tt" tt 1.8]
    list [regexp -line -inline {^Vpwr .*$} $deck] [regexp -line -inline {^Vin .*$} $deck] \
        [expr {[lsearch -glob [split $deck \n] {.include */corners/ss.spice}] >= 0}] \
        [regexp -line -inline {^Vin .*$} $default]
} -result {{{Vpwr vpwr 0 0.9}} {{Vin a 0 pwl(0 0 1n 0 1.05n 0.9 3n 0.9 3.05n 0)}} 1 {{Vin a 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)}}}

test gate-8 {a 2 fF capacitor at 0.9 V and the ss corner is still 2 fF within 0.5 %} -body {
    set caps [vemora::charge::measure_gate_cap "Cknown a 0 2f" "2 fF at 0.9 V" -corner ss -supply 0.9]
    lmap edge {rise fall mean} {
        expr {abs([dict get $caps $edge] / 2e-15 - 1.0) < 0.005}
    }
} -result {1 1 1}

test gate-9 {an unknown corner, a supply that is not a positive number and an unknown option fail} -body {
    set results [list [refusal {vemora::charge::measure_gate_cap "Cknown a 0 2f" corner -corner nocorner}]]
    foreach supply {0 -1.8 Inf NaN 1.8V {}} {
        lappend results [refusal {vemora::charge::measure_gate_cap "Cknown a 0 2f" supply -supply $supply}]
    }
    lappend results [refusal {vemora::charge::measure_gate_cap "Cknown a 0 2f" option -temp 25}]
} -match glob -result {{1612 {ERROR 1612: corner nocorner is not a section of */sky130.lib.spice.}}\
 {1714 {ERROR 1714: supply '0' is not a positive number of volts.}}\
 {1714 {ERROR 1714: supply '-1.8' is not a positive number of volts.}}\
 {1714 {ERROR 1714: supply 'Inf' is not a positive number of volts.}}\
 {1714 {ERROR 1714: supply 'NaN' is not a positive number of volts.}}\
 {1714 {ERROR 1714: supply '1.8V' is not a positive number of volts.}}\
 {1714 {ERROR 1714: supply '' is not a positive number of volts.}}\
 {1002 {ERROR 1002: measure_gate_cap: unknown option -temp*}}}

test gate-10 {the charges are taken over the supply given} -body {
    set caps [vemora::charge::edge_caps {q_rise -1.8e-15 q_fall 0.9e-15 i_rise_end 0 i_fall_end 0} test 0.9]
    lmap key {rise fall mean} {format %.6g [dict get $caps $key]}
} -result {2e-15 1e-15 1.5e-15}

# Settling window

# Runs SCRIPT with the window variables of SETTINGS, then puts them back
proc with_window {settings script} {
    set saved {}
    foreach name {settle_window max_doublings} {
        dict set saved $name [set vemora::charge::$name]
    }
    dict for {name value} $settings {
        set vemora::charge::$name $value
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $saved {
            set vemora::charge::$name $value
        }
    }
}

# 2 fF behind 100 Mohm has a time constant of 200 ns, a hundred times the
# first window. It settles once the window reaches 2 ns * 2^10.
set slow_dut "Rslow a b 100meg\nCslow b 0 2f"

test window-1 {the first window keeps the deck texts of a fixed 2 ns window} -body {
    with_window {settle_window 2e-9} {
        set deck [vemora::charge::gate_cap_deck "Cknown a 0 2f" "texts" tt 1.8]
        list [list {*}[vemora::charge::window_times 2e-9]] \
            [expr {$deck eq [vemora::charge::gate_cap_deck "Cknown a 0 2f" "texts" tt 1.8 2e-9]}] \
            [lsearch -all -inline -regexp [split $deck \n] {^(Vin|\.tran|\.meas) }]
    }
} -result {{rise_at 1n rise_end 1.05n fall_at 3n fall_end 3.05n stop 5n max_step 1p rise_check 2.95n fall_check 4.95n} 1 {{Vin a 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)} {.tran 1p 5n 0 1p} {.meas tran q_rise integ i(Vin) from=1n to=3n} {.meas tran q_fall integ i(Vin) from=3n to=5n} {.meas tran i_rise_end find i(Vin) at=2.95n} {.meas tran i_fall_end find i(Vin) at=4.95n}}}

test window-2 {a doubled window moves the fall, the stop and the checks, and keeps 2000 steps a window} -body {
    with_window {settle_window 2e-9} {
        set deck [vemora::charge::gate_cap_deck "Cknown a 0 2f" "doubled" tt 1.8 4e-9]
        list [vemora::charge::window_times 4e-9] [lsearch -all -inline -regexp [split $deck \n] {^(Vin|\.tran) }]
    }
} -result {{rise_at 1e-09 rise_end 1.05e-09 fall_at 5e-09 fall_end 5.05e-09 stop 9e-09 max_step 2e-12 rise_check 4.95e-09 fall_check 8.95e-09} {{Vin a 0 pwl(0 0 1e-09 0 1.05e-09 1.8 5e-09 1.8 5.05e-09 0)} {.tran 1p 9e-09 0 2e-12}}}

test window-3 {2 fF behind 100 Mohm is recovered within 0.5 % once the window has grown} -body {
    with_window {settle_window 2e-9} {
        set caps [vemora::charge::measure_gate_cap $slow_dut "slow 2 fF"]
    }
    lmap edge {rise fall mean} {
        expr {abs([dict get $caps $edge] / 2e-15 - 1.0) < 0.005}
    }
} -result {1 1 1}

test window-4 {with two doublings allowed the same input fails at 8 ns} -body {
    with_window {settle_window 2e-9 max_doublings 2} {
        refusal {vemora::charge::measure_gate_cap $slow_dut "slow 2 fF"}
    }
} -match glob -result {1712 {ERROR 1712: gate_cap slow 2 fF 8ns: the rise edge has not settled*}}

test window-5 {a measure that doubled its window leaves the first window at 2 ns} -body {
    with_window {settle_window 2e-9} {
        vemora::charge::measure_gate_cap $slow_dut "slow 2 fF"
        list $vemora::charge::settle_window [dict get [vemora::charge::window_times 2e-9] stop]
    }
} -result {2e-9 5n}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
