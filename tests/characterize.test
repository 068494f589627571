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

# Thresholds that differ by edge and by use, so a swapped edge or sense moves
# every figure
set odd_header [dict create \
    input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0 \
    output_threshold_pct_rise 45.0 output_threshold_pct_fall 55.0 \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_fall 90.0 \
    slew_derate_from_library 1.0]
set times [dict create t0 1e-10 t1 1.01e-8 stop 2.01e-8 rise 2e-10 fall 4e-10 half 1e-8 charge_cap 1e-15]
set leakage [dict create low 1e-9 high 2e-9]
# trig times where the input ramp crosses 40 % rising and 60 % falling; the
# integrator of 1 fF takes -2e-15 C over the fall half and -1.9e-14 C over the rise
set measures [dict create \
    fall_delay 1.7e-10 fall_delay.trig 1.8e-10 fall_slew 3e-10 \
    fall_end_v 5e-4 fall_end_i [expr {-2e-9 / 1.8}] \
    rise_delay 3.4e-10 rise_delay.trig 1.026e-8 rise_slew 6e-10 \
    rise_end_v 1.7995 rise_end_i [expr {-1e-9 / 1.8}] \
    charge_t0 0.01 charge_t1 -1.99 charge_stop -20.99 \
    fall_t10 1.1e-10 fall_t10.trig 1.8e-10 fall_t50 1.6e-10 fall_t50.trig 1.8e-10 \
    fall_t90 2.7e-10 fall_t90.trig 1.8e-10 \
    rise_t10 2.1e-10 rise_t10.trig 1.026e-8 rise_t50 3.5e-10 rise_t50.trig 1.026e-8 \
    rise_t90 6.9e-10 rise_t90.trig 1.026e-8]

proc point {args} {
    set values [dict merge $::measures $args]
    vemora::characterize::load_point $values $::times $::odd_header 1.8 1e-14 $::leakage "hand point"
}

# Refinement rule

test rule-1 {5 % of a large value, just inside and just past, above and below} -body {
    set misses vemora::characterize::misses
    list [$misses 100e-12 104.99e-12] [$misses 100e-12 105.01e-12] \
        [$misses 100e-12 95.01e-12] [$misses 100e-12 94.99e-12]
} -result {0 1 0 1}

test rule-2 {2 ps of a small value, just inside and just past, above and below} -body {
    set misses vemora::characterize::misses
    list [$misses 10e-12 11.99e-12] [$misses 10e-12 12.01e-12] \
        [$misses 10e-12 8.01e-12] [$misses 10e-12 7.99e-12]
} -result {0 1 0 1}

test rule-3 {a negative delay takes 5 % of its size} -body {
    set misses vemora::characterize::misses
    list [$misses -100e-12 -104.99e-12] [$misses -100e-12 -105.01e-12]
} -result {0 1}

test rule-4 {a garbled or missing value fails} -body {
    list [lindex [refusal {vemora::characterize::misses 1e-12 abc}] 0] \
        [lindex [refusal {vemora::characterize::misses NaN 1e-12}] 0] \
        [lindex [refusal {vemora::characterize::misses {} 1e-12}] 0]
} -result {2303 2303 2303}

test rule-5 {rule error in ps and percent, with sign} -body {
    lmap value [vemora::characterize::rule_error 100e-12 106e-12] {format %.6g $value}
} -result {6 6}

# Interpolation inside a grid cell

# corners 10, 20, 40, 70 all differ; rows follow transitions
set grid_points {}
foreach t {1e-10 2e-10 4e-10} row {{10 20 30} {40 70 110} {50 90 170}} {
    foreach c {1e-15 3e-15 9e-15} value $row {
        dict set grid_points [vemora::characterize::key $t $c] cell_rise $value
    }
}
set grid {{1e-10 2e-10 4e-10} {1e-15 3e-15 9e-15}}

test cell-value-1 {off the grid in both axes, first cell} -body {
    # at t = 1.5e-10 (half way) and c = 2e-15 (half way): (10 + 20 + 40 + 70) / 4
    format %.9g [vemora::characterize::cell_value $grid_points cell_rise $grid 0 0 1.5e-10 2e-15]
} -result 35

test cell-value-2 {off the grid in both axes, last cell} -body {
    # t = 3.5e-10 is 3/4 of 2e-10..4e-10; c = 4.5e-15 is 1/4 of 3e-15..9e-15
    # rows: 70 + 0.25 * 40 = 80 and 90 + 0.25 * 80 = 110; 80 + 0.75 * 30 = 102.5
    format %.9g [vemora::characterize::cell_value $grid_points cell_rise $grid 1 1 3.5e-10 4.5e-15]
} -result 102.5

test cell-value-3 {on a corner of the last cell} -body {
    format %.9g [vemora::characterize::cell_value $grid_points cell_rise $grid 1 1 4e-10 9e-15]
} -result 170

# One load run by hand

proc cut_dout {{folder ""}} {
    if {$folder eq ""} {
        set folder $::scratch
    }
    file normalize [vemora::cutter::write sram1k_dout_drv $folder]
}

test point-1 {the deck measures each delay from the other edge's input threshold to the output's own} -body {
    lassign [vemora::characterize::load_deck sram1k_dout_drv tt [cut_dout] $odd_header 1e-10 1e-14 1e-8] deck deck_times
    # rise input 40 % = 0.72 V, fall output 55 % = 0.99 V; fall input 60 % = 1.08 V, rise output 45 % = 0.81 V
    list [regexp -line {^\.meas tran fall_delay trig v\(a\) val=0\.72 rise=1 targ v\(z\) val=0\.99 fall=1$} $deck] \
        [regexp -line {^\.meas tran rise_delay trig v\(a\) val=1\.08 fall=1 targ v\(z\) val=0\.81 rise=1$} $deck]
} -result {1 1}

test point-2 {the deck measures each slew between its own edge's thresholds, upper first on a fall} -body {
    lassign [vemora::characterize::load_deck sram1k_dout_drv tt [cut_dout] $odd_header 1e-10 1e-14 1e-8] deck deck_times
    # fall 90 % = 1.62 V to 10 % = 0.18 V; rise 20 % = 0.36 V to 80 % = 1.44 V
    list [regexp -line {^\.meas tran fall_slew trig v\(z\) val=1\.62 fall=1 targ v\(z\) val=0\.18 fall=1$} $deck] \
        [regexp -line {^\.meas tran rise_slew trig v\(z\) val=0\.36 rise=1 targ v\(z\) val=1\.44 rise=1$} $deck]
} -result {1 1}

test point-ramp {a Liberty slew of 100 ps is a full ramp of 100 / 0.6 ps rising and 100 / 0.8 ps falling} -body {
    lassign [vemora::characterize::load_deck sram1k_dout_drv tt [cut_dout] $odd_header 1e-10 1e-14 1e-8] deck deck_times
    list [format %.6g [dict get $deck_times rise]] [format %.6g [dict get $deck_times fall]] \
        [regexp -line {^Va a 0 pwl\(0 0 1e-10 0 1.03333333e-10 0.036 .* 2.66666667e-10 1.8 1.01e-08 1.8 .* 1.0225e-08 0\)$} $deck]
} -result {1.66667e-10 1.25e-10 1}

test point-deck-folder {the deck holds the cut subcircuit itself, so its text is the same from any folder} -body {
    set first [lindex [vemora::characterize::load_deck sram1k_dout_drv tt [cut_dout [file join $scratch one]] $odd_header 1e-10 1e-14 1e-8] 0]
    set second [lindex [vemora::characterize::load_deck sram1k_dout_drv tt [cut_dout [file join $scratch two]] $odd_header 1e-10 1e-14 1e-8] 0]
    list [expr {$first eq $second}] [regexp -line {^\.subckt sram1k_dout_drv A Z VDD VSS$} $first]
} -result {1 1}

test point-trig {a delay that does not start at the input's own threshold crossing fails, just past and just inside} -body {
    # 5e-6 of the start time is allowed for the six printed digits
    list [catch {point fall_delay.trig [expr {1.8e-10 * (1 + 4.9e-6)}]}] \
        [lindex [refusal {point fall_delay.trig [expr {1.8e-10 * (1 + 5.1e-6)}]}] 0] \
        [lindex [refusal {point rise_delay.trig [expr {1.01e-8 + 0.6 * 4e-10}]}] 0] \
        [lindex [refusal {point fall_delay.trig {}}] 0]
} -result {0 2308 2308 2308}

test point-crossings {the deck measures each edge at 10, 50 and 90 % of the swing from the other edge's input threshold} -body {
    lassign [vemora::characterize::load_deck sram1k_dout_drv tt [cut_dout] $odd_header 1e-10 1e-14 1e-8] deck deck_times
    # the fall passes 1.62, 0.9 and 0.18 V; the rise 0.18, 0.9 and 1.62 V,
    # whatever the header's delay and slew points
    set found {}
    foreach edge {fall rise} trig {{val=0.72 rise=1} {val=1.08 fall=1}} volts {{1.62 0.9 0.18} {0.18 0.9 1.62}} {
        foreach percent {10 50 90} value $volts {
            lappend found [regexp -line "^\\.meas tran ${edge}_t$percent trig v\\(a\\) [string map {. \\.} $trig] targ v\\(z\\) val=[string map {. \\.} $value] $edge=1\$" $deck]
        }
    }
    set found
} -result {1 1 1 1 1 1}

test point-crossings-values {the crossings of one run, in order, each edge its own} -body {
    set values [point]
    list [dict get $values fall_crossings] [dict get $values rise_crossings]
} -result {{1.1e-10 1.6e-10 2.7e-10} {2.1e-10 3.5e-10 6.9e-10}}

test point-crossings-trig {a crossing that does not start at the input's threshold, or is no number, fails} -body {
    list [lindex [refusal {point rise_t90.trig 1.8e-10}] 0] [lindex [refusal {point fall_t10 nan}] 0] \
        [lindex [refusal {point fall_t50 {}}] 0]
} -result {2308 2308 2308}

test point-tables {tables of one run from its measures} -body {
    set values [point]
    lmap name {cell_fall cell_rise fall_transition rise_transition} {format %.6g [dict get $values $name]}
} -result {1.7e-10 3.4e-10 3e-10 6e-10}

test point-3 {energy: supply less leakage of the state reached, less the load's CV2 on the rise} -body {
    set values [point]
    # fall: 1.8 * 2e-15 - 2e-9 * 1e-8; rise: 1.8 * 1.9e-14 - 1e-9 * 1e-8 - 1e-14 * 1.8^2
    list [format %.6g [dict get $values fall_power]] [format %.6g [dict get $values rise_power]]
} -result {3.58e-15 1.79e-15}

test point-4 {the settling limit on voltage, just inside and just past, on both halves} -body {
    list [catch {point fall_end_v 1.79e-3}] [lindex [refusal {point fall_end_v 1.81e-3}] 0] \
        [catch {point rise_end_v [expr {1.8 - 1.79e-3}]}] [lindex [refusal {point rise_end_v [expr {1.8 - 1.81e-3}]}] 0]
} -result {0 2304 0 2304}

test point-5 {the settling limit on current beyond leakage, just inside and just past} -body {
    # The fall half moves 2e-15 C, less than the load's 1e-14 F * 1.8 V, so
    # its limit is 1e-3 of 1.8e-14 C over the 1e-8 s half, 1.8e-9 A. The
    # rise half moves 1.9e-14 C of its own, for a limit of 1.9e-9 A.
    list [catch {point fall_end_i [expr {-2e-9 / 1.8 - 1.79e-9}]}] \
        [lindex [refusal {point fall_end_i [expr {-2e-9 / 1.8 - 1.81e-9}]}] 0] \
        [catch {point rise_end_i [expr {-1e-9 / 1.8 - 1.89e-9}]}] \
        [lindex [refusal {point rise_end_i [expr {-1e-9 / 1.8 - 1.91e-9}]}] 0]
} -result {0 2304 0 2304}

test point-6 {a missing measure fails} -body {
    set values [dict remove $measures rise_delay]
    catch {vemora::characterize::load_point $values $times $odd_header 1.8 1e-14 $leakage "hand point"}
} -result 1

test point-first-rise {with the output rising first, the rise measures start at the input's rise threshold} -body {
    # the hand run with rise and fall swapped, as a buffer would give it
    set swapped {}
    dict for {name value} $measures {
        dict set swapped [string map {fall_ rise_ rise_ fall_} $name] $value
    }
    dict set swapped rise_end_v 1.7995
    dict set swapped fall_end_v 5e-4
    set rising [dict merge $times {first rise}]
    set values [vemora::characterize::load_point $swapped $rising $odd_header 1.8 1e-14 $leakage "rising point"]
    list [lmap name {cell_rise cell_fall rise_transition fall_transition} {format %.6g [dict get $values $name]}] \
        [lindex [refusal {vemora::characterize::load_point $swapped $times $odd_header 1.8 1e-14 $leakage "rising point"}] 0]
} -result {{1.7e-10 3.4e-10 3e-10 6e-10} 2308}

# Refinement on made-up tables

# Refinement with run_points replaced by a formula of (transition, load), the
# same for all four delay tables
proc with_formula {formula script} {
    rename vemora::characterize::run_points ::saved_run_points
    proc vemora::characterize::run_points {state_var pairs} [string map [list FORMULA $formula] {
        upvar 1 $state_var state
        foreach pair $pairs {
            lassign $pair t c
            set value [expr {FORMULA}]
            dict set state points [vemora::characterize::key $t $c] \
                [dict create cell_rise $value cell_fall $value rise_transition $value fall_transition $value]
        }
    }]
    try {
        uplevel 1 $script
    } finally {
        rename vemora::characterize::run_points {}
        rename ::saved_run_points vemora::characterize::run_points
    }
}

proc refined {formula transitions loads} {
    set state [dict create transitions $transitions loads $loads points {}]
    with_formula $formula {
        set pairs {}
        foreach t $transitions {
            foreach c $loads {
                lappend pairs [list $t $c]
            }
        }
        vemora::characterize::run_points state $pairs
        set misses [vemora::characterize::refine state]
    }
    list [lmap t [dict get $state transitions] {format %.4g $t}] \
        [lmap c [dict get $state loads] {format %.4g $c}] [dict get $state rounds] [llength $misses]
}

test refine-1 {a bend above 3e-10 gains transition points there only, until the rule holds} -body {
    # 1e-11 + 4e9 (t - 3e-10)^2: the centre of 3e-10..4e-10 misses by 10 ps,
    # the halves by 2.5 ps (over 5 % too), the quarters by 0.625 ps
    refined {1e-11 + 4e9 * max(0.0, $t - 3e-10) ** 2 + 1e2 * $c} {1e-10 2e-10 3e-10 4e-10} {1e-15 1e-14}
} -result {{1e-10 2e-10 3e-10 3.25e-10 3.5e-10 3.75e-10 4e-10} {1e-15 1e-14} 2 0}

test refine-2 {a bend in load gains load points only} -body {
    # 1e-11 + 1e17 c^2: both centres miss by 2.5 ps, which is 7.7 % of 32.5 ps
    # at 1.5e-14 and 3.4 % of 72.5 ps at 2.5e-14, so only the first interval splits
    refined {1e-11 + 1e17 * $c ** 2} {1e-10 2e-10} {1e-14 2e-14 3e-14}
} -result {{1e-10 2e-10} {1e-14 1.5e-14 2e-14 3e-14} 1 0}

test refine-3 {a bilinear table needs no point} -body {
    refined {1e-11 + 1e13 * $t * $c + 50 * $t + 1e2 * $c} {1e-10 2e-10 4e-10} {1e-15 1e-14 1e-13}
} -result {{1e-10 2e-10 4e-10} {1e-15 1e-14 1e-13} 0 0}

test refine-4 {a step that no grid resolves stops at the point limit and reports the miss} -body {
    set saved $vemora::characterize::max_points
    set vemora::characterize::max_points 6
    try {
        lindex [refined {$t < 3.3e-10 ? 1e-11 : 1e-10} {1e-10 2e-10 4e-10} {1e-15 1e-14}] 3
    } finally {
        set vemora::characterize::max_points $saved
    }
} -result 1

# Cut cells in ngspice

test area-1 {gate area of the cut dout and wordline drivers, by hand} -body {
    set dout [vemora::cutter::write sram1k_dout_drv $scratch]
    set wordline [vemora::cutter::write sram1k_wl_drv $scratch]
    # (1.26 + 0.65) * 0.15 and (7 + 7) * 0.15 um^2
    list [format %.6g [vemora::characterize::gate_area $dout]] [format %.6g [vemora::characterize::gate_area $wordline]]
} -result {0.2865 2.1}

test area-2 {a device line without plain W and L fails} -body {
    set path [file join $scratch odd.sp]
    set channel [open $path w]
    puts $channel ".subckt odd A Z VDD VSS\nX1 Z A VSS VSS sky130_fd_pr__nfet_01v8 W={w} L=0.15\n.ends odd"
    close $channel
    lindex [refusal {vemora::characterize::gate_area $path}] 0
} -result 2307

test capacitance-1 {pin A of both drivers against Cox times gate area, within 25 %} -body {
    # Cox = 3.9 * 8.854e-12 / 4.148e-9 F/m^2 = 8.325 fF/um^2 (toxe of the kit's
    # 1.8 V devices); the hand figures are 2.385 fF and 17.48 fF
    set ratios {}
    foreach cell {sram1k_dout_drv sram1k_wl_drv} area {0.2865 2.1} {
        set netlist [file normalize [vemora::cutter::write $cell $scratch]]
        set hand [expr {3.9 * 8.854e-12 / 4.148e-9 * $area * 1e-12}]
        set measured [vemora::characterize::pin_capacitance $cell tt $netlist]
        foreach edge {rise fall} {
            set ratio [expr {[dict get $measured $edge] / $hand}]
            lappend ratios [expr {$ratio > 0.8 && $ratio < 1.25}]
        }
    }
    set ratios
} -result {1 1 1 1}

test leakage-1 {the cut dout driver leaks more with the input high than low, and inverts} -body {
    set netlist [file normalize [vemora::cutter::write sram1k_dout_drv $scratch]]
    set leak [vemora::characterize::leakage sram1k_dout_drv tt $netlist]
    list [expr {[dict get $leak low] > 0}] [expr {[dict get $leak high] > [dict get $leak low]}] \
        [expr {[dict get $leak high] < 1e-8}]
} -result {1 1 1}

test energy-1 {rise plus fall energy does not move with a half window twice as long and a step ten times finer} -body {
    # a second simulation of the same cycle: 5 ps into 1 fF, where the internal
    # energy is all there is
    set netlist [cut_dout]
    set header [vemora::liberty::read_header [vemora::characterize::macro_liberty sram1k_dout_drv tt]]
    set leak [vemora::characterize::leakage sram1k_dout_drv tt $netlist]
    set sums {}
    foreach half {5e-9 1e-8} finer {0 1} {
        lassign [vemora::characterize::load_deck sram1k_dout_drv tt $netlist $header 5e-12 1e-15 $half] deck times
        if {$finer} {
            regsub -line {^\.tran (\S+) (\S+) 0 (\S+)$} $deck {.tran \1 \2 0 5e-12} deck
        }
        set measures [vemora::spice::run $deck -name "energy $half"]
        set point [vemora::characterize::load_point $measures $times $header 1.8 1e-15 $leak "energy $half"]
        lappend sums [expr {[dict get $point rise_power] + [dict get $point fall_power]}]
    }
    lassign $sums short long
    list [expr {$short > 1e-15 && $short < 1e-14}] [expr {abs($long - $short) < 0.005 * $short}]
} -result {1 1}

test steps-1 {tables of a slow input into 1 fF and a fast one into 1 pF hold against runs with small fixed steps} -body {
    # the state as characterize::run builds it, then each point again with the
    # largest step cut to 2 ps and 20 ps; delays and slews must agree within 1 %
    set state [vemora::characterize::start sram32_dout_drv tt [file join $scratch steps]]
    set problems {}
    foreach pair {{6.735e-10 1e-15} {5e-12 1e-12}} step {2e-12 2e-11} {
        vemora::characterize::run_points state [list $pair]
        set ours [dict get $state points [vemora::characterize::key {*}$pair]]
        lassign $pair transition load
        set slowest [expr {$transition / 0.8}]
        set half [expr {$slowest + [vemora::characterize::settle_at [dict get $state settle] $load]}]
        lassign [vemora::characterize::load_deck sram32_dout_drv tt [dict get $state netlist] \
            [dict get $state header] $transition $load $half] deck times
        regsub -line {^\.tran (\S+) (\S+) 0 (\S+)$} $deck ".tran \\1 \\2 0 $step" deck
        set measures [vemora::spice::run $deck -name "steps $pair"]
        set fine [vemora::characterize::load_point $measures $times [dict get $state header] 1.8 $load \
            [dict get $state leakage] "steps $pair"]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set error [expr {abs([dict get $ours $table] / [dict get $fine $table] - 1.0)}]
            if {$error > 0.01} {
                lappend problems [format "%s %s: %.3g %%" $pair $table [expr {100 * $error}]]
            }
        }
    }
    set problems
} -result {}

# Kit cells in ngspice

test capacitance-kit {pin A of inv_1 against Cox times its gate area, within 25 %} -body {
    # Cox = 8.33 fF/um^2 over 0.65 * 0.15 um of nfet and 1.0 * 0.15 um of
    # pfet, 2.062 fF in all
    set netlist [file normalize [vemora::cutter::write sky130_fd_sc_hd__inv_1 $scratch]]
    set hand [expr {8.33e-15 * (0.65 * 0.15 + 1.0 * 0.15)}]
    set measured [vemora::characterize::pin_capacitance sky130_fd_sc_hd__inv_1 tt $netlist]
    lmap edge {rise fall} {
        set ratio [expr {[dict get $measured $edge] / $hand}]
        expr {$ratio > 0.8 && $ratio < 1.25}
    }
} -result {1 1}

test leakage-states {nand2_1 leaks least with both inputs low and most with both high} -body {
    set netlist [file normalize [vemora::cutter::write sky130_fd_sc_hd__nand2_1 $scratch]]
    set states [vemora::characterize::leakage_states sky130_fd_sc_hd__nand2_1 tt $netlist]
    lassign [vemora::characterize::leakage_range $states] least largest
    list [lmap state $states {lindex $state 0}] \
        [llength [lsearch -all -inline -not [lmap state $states {expr {[lindex $state 1] > 0}}] 1]] \
        [lindex $least 0] [lindex $largest 0]
} -result {{!A&!B A&!B !A&B A&B} 0 !A&!B A&B}

# The arc from B with A high leaves the node between the two NMOS floating
# when B falls, and it charges in subthreshold.
test settle-probe {the probe window of the nand2_1 arc from B doubles past 100 us at 1 fF} -body {
    set arc [lindex [vemora::cutter::arcs sky130_fd_sc_hd__nand2_1] 1]
    set state [vemora::characterize::start sky130_fd_sc_hd__nand2_1 tt [file join $scratch probe] $arc]
    lassign [dict get $state settle] small settle
    list [format %.3g $small] [expr {$settle > 1e-4}] [dict get $state arc pin]
} -result {1e-15 1 B}

test settle-probe-limit {with no doubling allowed the same probe fails} -setup {
    set saved $vemora::characterize::max_doublings
    set vemora::characterize::max_doublings 0
} -body {
    set arc [lindex [vemora::cutter::arcs sky130_fd_sc_hd__nand2_1] 1]
    refusal {vemora::characterize::start sky130_fd_sc_hd__nand2_1 tt [file join $scratch probe] $arc}
} -cleanup {
    set vemora::characterize::max_doublings $saved
} -match glob -result {2304 {ERROR 2304: drv_load sky130_fd_sc_hd__nand2_1 B tt probe 1fF: the output * has not settled*}}

test deck-kit {a kit arc's deck holds the side input on its rail and measures the output edge its sense gives} -body {
    set buffer [file normalize [vemora::cutter::write sky130_fd_sc_hd__buf_1 $scratch]]
    set nand [file normalize [vemora::cutter::write sky130_fd_sc_hd__nand2_1 $scratch]]
    lassign [vemora::characterize::load_deck sky130_fd_sc_hd__buf_1 tt $buffer $odd_header 1e-10 1e-14 1e-8] deck deck_times
    set arc [lindex [vemora::cutter::arcs sky130_fd_sc_hd__nand2_1] 1]
    set other [lindex [vemora::characterize::load_deck sky130_fd_sc_hd__nand2_1 tt $nand $odd_header 1e-10 1e-14 1e-8 $arc] 0]
    # the buffer's output rises after the input rises: 0.72 V in, 45 % = 0.81 V out
    list [dict get $deck_times first] \
        [regexp -line {^\.meas tran rise_delay trig v\(a\) val=0\.72 rise=1 targ v\(z\) val=0\.81 rise=1$} $deck] \
        [regexp -line {^\.meas tran fall_delay trig v\(a\) val=1\.08 fall=1 targ v\(z\) val=0\.99 fall=1$} $deck] \
        [regexp -line -inline {^Xdrv .*$} $deck] [regexp -line -inline {^Xdrv .*$} $other] \
        [string match "*arc from B with A=1,*" [lindex [split $other \n] 0]]
} -result {rise 1 1 {{Xdrv a vss vss vdd vdd z sky130_fd_sc_hd__buf_1}} {{Xdrv vdd a vss vss vdd vdd z sky130_fd_sc_hd__nand2_1}} 1}

test run-kit {a kit cell's result: LEF area, leakage in both states, pin A and its one arc} -body {
    set result [vemora::characterize::run sky130_fd_sc_hd__inv_1 tt -directory [file join $scratch run_kit]]
    set arc [lindex [dict get $result arcs] 0]
    list [dict keys $result] [format %.6g [dict get $result area]] \
        [lmap state [dict get $result leakage_states] {lindex $state 0}] \
        [dict keys [dict get $result capacitance]] [llength [dict get $result arcs]] \
        [dict keys $arc] [dict get $arc sense] [dict get $arc misses]
} -result {{cell corner netlist header leakage_states capacitance area arcs} 3.7536 {!A A} A 1 {pin side when sense transitions loads points rounds settle leakage misses} negative_unate {}}

# Leakage range

test leakage-range {the least and the largest of four unequal states, in either order} -body {
    set states {{!A&!B 3e-12} {A&!B 1e-12} {!A&B 7e-12} {A&B 2e-12}}
    list [vemora::characterize::leakage_range $states] [vemora::characterize::leakage_range [lreverse $states]]
} -result {{{A&!B 1e-12} {!A&B 7e-12}} {{A&!B 1e-12} {!A&B 7e-12}}}

test leakage-range-sorted {states already in rising or falling order} -body {
    set states {{!A&!B 1e-12} {A&!B 2e-12} {!A&B 3e-12} {A&B 4e-12}}
    list [vemora::characterize::leakage_range $states] [vemora::characterize::leakage_range [lreverse $states]]
} -result {{{!A&!B 1e-12} {A&B 4e-12}} {{!A&!B 1e-12} {A&B 4e-12}}}

test leakage-range-tie {equal states give the first for both, and one state is its own range} -body {
    list [vemora::characterize::leakage_range {{!A 5e-12} {A 5e-12}}] \
        [vemora::characterize::leakage_range {{A 5e-12}}]
} -result {{{!A 5e-12} {!A 5e-12}} {{A 5e-12} {A 5e-12}}}

test leakage-range-refused {an empty list and a garbled entry fail} -body {
    list [refusal {vemora::characterize::leakage_range {}}] \
        [lindex [refusal {vemora::characterize::leakage_range {{!A 1e-12} {A}}}] 0] \
        [lindex [refusal {vemora::characterize::leakage_range {{!A 1e-12} {A 2pW}}}] 0] \
        [lindex [refusal {vemora::characterize::leakage_range {{!A 1e-12 3} {A 2e-12}}}] 0]
} -result {{2310 {ERROR 2310: no leakage state to pick from.}} 2310 2310 2310}

test leakage-range-nan {a power of NaN is no power and fails, wherever it stands} -body {
    lmap states {{{!A NaN} {A 1e-12}} {{!A 1e-12} {A NaN}}} {
        if {![catch {vemora::characterize::leakage_range $states} message options]} {
            list ok $message
        } else {
            lindex [dict get $options -errorcode] 1
        }
    }
} -result {2310 2310}

test corner-1 {an unknown corner fails naming the known ones} -body {
    refusal {vemora::characterize::corner nokit}
} -result {2301 {ERROR 2301: corner nokit is not characterised (known: tt).}}

# Commands

# Runs the script and returns what it wrote to stderr
proc capture_stderr {script} {
    rename ::puts ::original_puts
    set ::captured ""
    proc ::puts {args} {
        if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} {
            append ::captured [lindex $args 1] \n
            return
        }
        ::original_puts {*}$args
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::original_puts ::puts
    }
    return $::captured
}

# A made-up characterisation in the shape characterize::run gives, for the
# writer only. MISSES maps an arc's pin to the misses of its refinement.
proc made_up_result {cell {misses {}}} {
    set header [vemora::liberty::read_header [vemora::characterize::macro_liberty $cell tt]]
    set points {}
    # made-up tables whose corners all differ
    foreach t {1e-11 1e-10} row {{1 2} {3 4}} {
        foreach c {1e-15 1e-13} value $row {
            dict set points [vemora::characterize::key $t $c] [dict create \
                cell_rise [expr {$value * 1e-11}] cell_fall [expr {$value * 2e-11}] \
                rise_transition [expr {$value * 3e-11}] fall_transition [expr {$value * 4e-11}] \
                rise_power [expr {$value * 1e-15}] fall_power [expr {$value * 2e-15}]]
        }
    }
    set arcs [lmap arc [vemora::cutter::arcs $cell] {
        set pin [dict get $arc pin]
        dict merge $arc [dict create transitions {1e-11 1e-10} loads {1e-15 1e-13} points $points \
            rounds 0 settle {1e-15 1e-7 1e-12 1e-7} leakage {low 1e-11 high 3e-10} \
            misses [expr {[dict exists $misses $pin] ? [dict get $misses $pin] : {}}]]
    }]
    set inputs [dict get [vemora::cutter::logic $cell] inputs]
    set capacitance {}
    foreach pin $inputs {
        dict set capacitance $pin {rise 2e-15 fall 2.2e-15 mean 2.1e-15}
    }
    if {[llength $inputs] == 1} {
        set states {{!A 1e-11} {A 3e-10}}
    } else {
        set states {{!A&!B 1e-11} {A&!B 2e-11} {!A&B 4e-11} {A&B 3e-10}}
    }
    dict create cell $cell corner tt netlist /dev/null header $header \
        leakage_states $states capacitance $capacitance area 0.2865 arcs $arcs
}

test command-1 {characterize_cell needs -cell and -corner, and a known cell} -body {
    list [lindex [refusal {vemora::commands::characterize_cell -corner tt}] 0] \
        [lindex [refusal {vemora::commands::characterize_cell -cell sram1k_dout_drv}] 0] \
        [lindex [refusal {vemora::commands::characterize_cell -cell nokit_drv -corner tt}] 0]
} -result {1022 1022 1005}

test command-1-messages {the refusals name the missing option and list the seven cells} -body {
    list [refusal {vemora::commands::characterize_cell -corner tt}] \
        [refusal {vemora::commands::characterize_cell -cell sky130_fd_sc_hd__nand2_1}] \
        [refusal {vemora::commands::characterize_cell -cell sky130_fd_sc_hd__nand3_1 -corner tt}]
} -result {{1022 {ERROR 1022: characterize_cell needs -cell (usage: characterize_cell -cell CELL -corner CORNER).}}\
 {1022 {ERROR 1022: characterize_cell needs -corner (usage: characterize_cell -cell CELL -corner CORNER).}}\
 {1005 {ERROR 1005: characterize_cell -cell must be one of sram1k_dout_drv, sram32_dout_drv, sram1k_wl_drv, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, not 'sky130_fd_sc_hd__nand3_1'.}}}

test command-old-name {characterize_driver is gone} -body {
    llength [info commands vemora::commands::characterize_driver]
} -result 0

test command-2 {write_liberty with nothing characterised fails} -setup {
    array unset vemora::characterize::results
} -body {
    lindex [refusal {vemora::commands::write_liberty -corner tt [file join $scratch none.lib]}] 0
} -result 1023

test command-3 {a cell that misses the rule is left out and named; the rest is written in ns and pF} -setup {
    array unset vemora::characterize::results
    set vemora::characterize::results(tt,sram1k_dout_drv) [made_up_result sram1k_dout_drv]
    set vemora::characterize::results(tt,sram1k_wl_drv) \
        [made_up_result sram1k_wl_drv {A {{cell_rise 5e-11 5e-14 3.1 12.5}}}]
} -body {
    set path [file join $scratch two.lib]
    set said [capture_stderr {set written [vemora::commands::write_liberty -corner tt $path]}]
    set tables [vemora::liberty::read_tables $path sram1k_dout_drv]
    set rise [dict get $tables arcs Z A cell_rise]
    list $written [regexp {sram1k_wl_drv is left out: sram1k_wl_drv: cell_rise between grid points at slew 50p?S, load 50f?F misses by 3.1 ps \(12.5 %\)} $said] \
        [catch {vemora::liberty::read_tables $path sram1k_wl_drv}] \
        [lmap value [lindex [dict get $rise values] 1] {format %.6g $value}] \
        [lmap value [dict get $rise index_2] {format %.6g $value}]
} -cleanup {
    array unset vemora::characterize::results
} -result {sram1k_dout_drv 1 1 {3e-11 4e-11} {1e-15 1e-13}}

test command-4 {cells with different thresholds cannot share a library} -setup {
    array unset vemora::characterize::results
    set vemora::characterize::results(tt,sram1k_dout_drv) [made_up_result sram1k_dout_drv]
    set other [made_up_result sram1k_wl_drv]
    dict set other header slew_lower_threshold_pct_rise 20.0
    set vemora::characterize::results(tt,sram1k_wl_drv) $other
} -body {
    lindex [refusal {vemora::commands::write_liberty -corner tt [file join $scratch mixed.lib]}] 0
} -cleanup {
    array unset vemora::characterize::results
} -result 1024

test command-corner {characterize_cell and write_liberty name the known corners for an unknown one} -body {
    list [refusal {vemora::commands::characterize_cell -cell sram1k_dout_drv -corner nokit_corner}] \
        [refusal {vemora::commands::write_liberty -corner nokit_corner [file join $scratch nokit.lib]}]
} -result {{2301 {ERROR 2301: corner nokit_corner is not characterised (known: tt).}} {2301 {ERROR 2301: corner nokit_corner is not characterised (known: tt).}}}

# Results arc by arc

test single-arc {a driver's result with its arc's keys at the top, and a flat one handed back} -body {
    set flat [vemora::characterize::single_arc [made_up_result sram1k_dout_drv]]
    list [dict exists $flat arcs] [dict get $flat cell] [dict get $flat pin] [dict get $flat sense] \
        [dict get $flat transitions] [dict get $flat misses] [dict get $flat leakage] \
        [expr {[vemora::characterize::single_arc $flat] eq $flat}]
} -result {0 sram1k_dout_drv A negative_unate {1e-11 1e-10} {} {low 1e-11 high 3e-10} 1}

test single-arc-refused {a result of two arcs is refused} -body {
    refusal {vemora::characterize::single_arc [made_up_result sky130_fd_sc_hd__nand2_1]}
} -result {2311 {ERROR 2311: sky130_fd_sc_hd__nand2_1 has 2 arcs, where one is needed here.}}

test liberty-cell-kit {a kit cell keeps its own pins and supplies, with the when of each arc} -body {
    set cell [vemora::characterize::liberty_cell [made_up_result sky130_fd_sc_hd__nor2_1]]
    set output [lindex [dict get $cell pins] end]
    list [dict get $cell pg_pins] [lmap pin [dict get $cell pins] {dict get $pin name}] \
        [dict get $output function] \
        [lmap arc [dict get $output timing] {list [dict get $arc related_pin] [dict get $arc when] [dict get $arc timing_sense]}] \
        [lmap power [dict get $output internal_power] {dict get $power when}] \
        [dict get $cell leakage] [dict get $cell comment]
} -result {{{VPWR primary_power} {VPB nwell} {VGND primary_ground} {VNB pwell}} {A B Y} !(A|B) {{A !B negative_unate} {B !A negative_unate}} {!B !A} {{!A&!B 1e-11} {A&!B 2e-11} {!A&B 4e-11} {A&B 3e-10}} {the whole subcircuit in sky130_fd_sc_hd.spice}}

test liberty-cell-driver {a driver keeps pins A and Z on VDD and VSS, with no when} -body {
    set cell [vemora::characterize::liberty_cell [made_up_result sram1k_dout_drv]]
    set output [lindex [dict get $cell pins] end]
    list [dict get $cell pg_pins] [lmap pin [dict get $cell pins] {dict get $pin name}] \
        [lmap arc [dict get $output timing] {dict get $arc when}]
} -result {{{VDD primary_power} {VSS primary_ground}} {A Z} {{}}}

test command-kit {a kit cell with one arc missing the rule is left out, and the library is vemora} -setup {
    array unset vemora::characterize::results
    set vemora::characterize::results(tt,sky130_fd_sc_hd__nand2_1) \
        [made_up_result sky130_fd_sc_hd__nand2_1 {B {{cell_fall 5e-11 5e-14 3.1 12.5}}}]
    set vemora::characterize::results(tt,sky130_fd_sc_hd__nor2_1) [made_up_result sky130_fd_sc_hd__nor2_1]
    set vemora::characterize::results(tt,sram1k_dout_drv) [made_up_result sram1k_dout_drv]
} -body {
    set path [file join $scratch kit.lib]
    set said [capture_stderr {set written [vemora::commands::write_liberty -corner tt $path]}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set tables [vemora::liberty::read_tables $path sky130_fd_sc_hd__nor2_1]
    list $written [regexp {sky130_fd_sc_hd__nand2_1 is left out: sky130_fd_sc_hd__nand2_1 B: cell_fall } $said] \
        [regexp -line {^library \(vemora\) \{$} $text] [lsort [dict keys [dict get $tables arcs Y]]]
} -cleanup {
    array unset vemora::characterize::results
} -result {{sram1k_dout_drv sky130_fd_sc_hd__nor2_1} 1 1 {A B}}

# Progress

proc refine_said {formula transitions loads} {
    set state [dict create cell nokit_drv corner tt transitions $transitions loads $loads points {}]
    with_formula $formula {
        vemora::characterize::run_points state [vemora::characterize::grid_pairs $transitions $loads]
        set said [capture_stderr {vemora::characterize::refine state 1}]
    }
    return $said
}

test refine-progress-1 {with progress each round names what it added and ran, and the last check says the rule holds} -body {
    # the formula of refine-1: round 1 runs 3 centres and 4 edge midpoints and
    # adds 3.5e-10; round 2 runs 2 new centres and 4 edge midpoints and adds
    # 3.25e-10 and 3.75e-10; the check runs the 4 new centres
    refine_said {1e-11 + 4e9 * max(0.0, $t - 3e-10) ** 2 + 1e2 * $c} {1e-10 2e-10 3e-10 4e-10} {1e-15 1e-14}
} -result {vemora: nokit_drv at tt: refinement round 1: 1 slew and 0 loads added, 7 runs
vemora: nokit_drv at tt: refinement round 2: 2 slews and 0 loads added, 6 runs
vemora: nokit_drv at tt: refinement holds the rule after 2 rounds, 4 runs in the last check
}

test refine-progress-2 {with progress a stop at the point limit says so} -body {
    set saved $vemora::characterize::max_points
    set vemora::characterize::max_points 6
    try {
        lindex [split [string trimright [refine_said {$t < 3.3e-10 ? 1e-11 : 1e-10} {1e-10 2e-10 4e-10} {1e-15 1e-14}] \n] \n] end
    } finally {
        set vemora::characterize::max_points $saved
    }
} -match regexp -result {^vemora: nokit_drv at tt: refinement stops at the limit of 6 points an axis with 1 grid cell missing the rule, \d+ runs in this round$}

test progress-1 {-progress 1 prints the grid as the cell starts and a line per refinement round} -body {
    set said [capture_stderr {
        set result [vemora::characterize::run sram1k_dout_drv tt -directory [file join $scratch progress] -progress 1]
    }]
    set arc [vemora::characterize::single_arc $result]
    set lines [split [string trimright $said \n] \n]
    set runs 0
    set rounds {}
    set last {}
    foreach line $lines {
        if {[regexp {^vemora: sram1k_dout_drv at tt: (\d+) slews x (\d+) loads, (\d+) runs before refinement$} $line \
                -> slews loads count]} {
            lappend last start [expr {$slews * $loads == $count}]
        } elseif {[regexp {^vemora: sram1k_dout_drv at tt: refinement round (\d+): \d+ slews? and \d+ loads? added, (\d+) runs?$} $line \
                -> round count]} {
            lappend rounds $round
        } elseif {[regexp {^vemora: sram1k_dout_drv at tt: refinement holds the rule after (\d+) rounds?, (\d+) runs? in the last check$} $line \
                -> round count]} {
            lappend last done [expr {$round == [dict get $arc rounds]}]
        } else {
            lappend last "other: $line"
            continue
        }
        incr runs $count
    }
    set expected_rounds {}
    for {set round 1} {$round <= [dict get $arc rounds]} {incr round} {
        lappend expected_rounds $round
    }
    # every table point is counted once, on the line of the step that ran it
    list $last [expr {$rounds eq $expected_rounds}] [expr {$runs == [dict size [dict get $arc points]]}] \
        [dict get $arc misses]
} -result {{start 1 done 1} 1 1 {}}

test progress-2 {without -progress, or with -progress 0, a run prints nothing} -body {
    list [capture_stderr {vemora::characterize::run sram1k_dout_drv tt -directory [file join $scratch progress]}] \
        [capture_stderr {vemora::characterize::run sram1k_dout_drv tt -directory [file join $scratch progress] -progress 0}]
} -result {{} {}}

test progress-3 {a garbled, empty or missing -progress fails, as does an unknown option} -body {
    list [lindex [refusal {vemora::characterize::run sram1k_dout_drv tt -progress yes}] 0] \
        [lindex [refusal {vemora::characterize::run sram1k_dout_drv tt -progress {}}] 0] \
        [lindex [refusal {vemora::characterize::run sram1k_dout_drv tt -progress}] 0] \
        [lindex [refusal {vemora::characterize::run sram1k_dout_drv tt -progres 1}] 0] \
        [lindex [refusal {vemora::characterize::simulate sram1k_dout_drv tt {} -progress 2}] 0]
} -result {1005 1005 1001 1002 1005}

test progress-corner {an unknown corner fails before any progress line} -body {
    set said [capture_stderr {set refused [refusal {vemora::characterize::run sram1k_dout_drv nokit_corner -progress 1}]}]
    list $refused $said
} -result {{2301 {ERROR 2301: corner nokit_corner is not characterised (known: tt).}} {}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
