# Gate model: a saturated ramp behind a resistance, fitted at each load of
# the driver's grid and looked up at the net's effective capacitance

namespace eval vemora::gate {
    # The ratio (t90 - t50)/(t50 - t10) of a ramp behind an RC is 2.738
    # up to tt/tau = 0.212, where the 10 % crossing still comes after the
    # ramp's end and all three crossings only shift together. It then falls
    # one-to-one to 0.950 at 7.2 and rises back towards 1. Fits stay on the
    # falling branch, so a step-like edge takes tt/tau = 0.212, not 0.
    variable branch_end 7.2
    variable branch_start {}
    variable branch_ratios {}
    variable flat_ratio 1e-9
    variable fit_steps 200
    variable fit_tolerance 1e-13

    variable ceff_fraction 1e-4
    variable ceff_steps 60

    # Each driver's gate model at each corner against the driven ngspice
    # runs of every case net, both output edges, as the driven bench
    # measures it: the delay at 50 %, the 90 % crossing and the 10 % to 90 %
    # transition at every point gate, and the 10 % crossing alone is a
    # finding. The bench counts the entries its run contradicts, and that
    # count gates. A driver and corner that miss a gating quantity leave as
    # a whole, so report_delays -driver refuses them and the gating rows
    # leave them out.
    variable gating {a50 a90 slew}
    variable listed {
        {sram1k_dout_drv tt a10} {miss {31.0 % at the driver pin of balanced_3, output fall (ngspice 194.3 ps, model 254.5 ps)}}
        {sram1k_dout_drv tt a50} {pass {1.51 % at the driver pin of unbalanced_2, output fall}}
        {sram1k_dout_drv tt a90} {pass {4.86 % at the driver pin of unbalanced_2, output fall}}
        {sram1k_dout_drv tt slew} {pass {3.61 % at the driver pin of unbalanced_2, output fall}}
        {sram32_dout_drv tt a10} {miss {31.0 % at the driver pin of balanced_3, output fall (ngspice 194.3 ps, model 254.5 ps)}}
        {sram32_dout_drv tt a50} {pass {1.51 % at the driver pin of unbalanced_2, output fall}}
        {sram32_dout_drv tt a90} {pass {4.86 % at the driver pin of unbalanced_2, output fall}}
        {sram32_dout_drv tt slew} {pass {3.61 % at the driver pin of unbalanced_2, output fall}}
    }
}

# Models of the driver pin and the nodes

# One pole at 1/(Rd C)
proc vemora::gate::lumped_model {resistance capacitance} {
    foreach value [list $resistance $capacitance] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            vemora::error 2701 "a lumped load needs a positive resistance and capacitance, not '$resistance' and '$capacitance'."
        }
    }
    set pole [expr {1.0 / ($resistance * $capacitance)}]
    dict create metric lumped status ok order 1 poles [list $pole] residues [list $pole]
}

# Driver pin behind Rd into the pi (C1 at the pin, R, C2 beyond):
# (1 + s R C2) / (1 + s (R C2 + Rd C1 + Rd C2) + s^2 Rd R C1 C2)
proc vemora::gate::pi_pin_model {resistance pi} {
    dict with pi {}
    if {$r == 0 || $c2 == 0} {
        return [lumped_model $resistance [expr {$c1 + $c2}]]
    }
    set zero [expr {$r * $c2}]
    set d1 [expr {$r * $c2 + $resistance * ($c1 + $c2)}]
    set d2 [expr {$resistance * $r * $c1 * $c2}]
    if {$d2 == 0} {
        set poles [list [expr {1.0 / $d1}]]
    } else {
        set root [expr {sqrt($d1 * $d1 - 4.0 * $d2)}]
        set poles [list [expr {($d1 - $root) / (2.0 * $d2)}] [expr {($d1 + $root) / (2.0 * $d2)}]]
    }
    set residues [lmap pole $poles {expr {(1.0 - $zero * $pole) / ($d1 - 2.0 * $d2 * $pole)}}]
    dict create metric pi status ok order [llength $poles] poles $poles residues $residues
}

# A node's model from its moments; pade_two_pole takes the stable two-pole
# where Pade is flagged
proc vemora::gate::metric_model {moments metric} {
    switch -- $metric {
        elmore { return [vemora::elmore::model $moments] }
        pade { return [vemora::pade::model $moments] }
        two_pole { return [vemora::twopole::model $moments] }
        pade_two_pole {
            set model [vemora::pade::model $moments]
            if {[dict get $model status] eq "ok"} {
                return $model
            }
            return [vemora::twopole::model $moments]
        }
    }
    vemora::error 2702 "metric '$metric' is not one of elmore, pade, two_pole, pade_two_pole."
}

# The driver-plus-net delay at ALPHA from the driver input's threshold
# crossing: t0 + alpha tt + the ramp delay of MODEL, the node behind Rd.
# The fit, the composition and the checks all come here.
proc vemora::gate::delay {thevenin model alpha} {
    set t0 [dict get $thevenin t0]
    set tt [dict get $thevenin tt]
    if {![string is double -strict $t0] || ![string is double -strict $tt] || !($tt >= 0 && $tt < Inf)
            || $t0 != $t0 || abs($t0) == Inf} {
        vemora::error 2703 "a Thevenin ramp needs a start t0 and a duration tt >= 0, not '$t0' and '$tt'."
    }
    set transition [expr {$tt > 0 ? $tt : ""}]
    expr {$t0 + $alpha * $tt + [vemora::study::model_delay $model $alpha $transition]}
}

# Fit

# Crossing at ALPHA of a unit time constant under a ramp of X time constants
proc vemora::gate::shape {x alpha} {
    delay [dict create t0 0.0 tt $x] [lumped_model 1.0 1.0] $alpha
}

proc vemora::gate::shapes {x} {
    lmap alpha {0.1 0.5 0.9} {shape $x $alpha}
}

# tt/tau at which the 10 % crossing meets the ramp's end: e^-x = 1 - 0.9 x
proc vemora::gate::branch_start {} {
    variable branch_start
    if {$branch_start eq ""} {
        set x 0.3
        for {set step 0} {$step < 50} {incr step} {
            set x [expr {$x - (exp(-$x) - 1.0 + 0.9 * $x) / (0.9 - exp(-$x))}]
        }
        set branch_start $x
    }
    return $branch_start
}

# The ratio at the branch's start and end, {high low}, taken once
proc vemora::gate::branch_ratios {} {
    variable branch_end
    variable branch_ratios
    if {$branch_ratios eq ""} {
        set branch_ratios [list [ratio [branch_start]] [ratio $branch_end]]
    }
    return $branch_ratios
}

proc vemora::gate::ratio {x} {
    lassign [shapes $x] g10 g50 g90
    expr {($g90 - $g50) / ($g50 - $g10)}
}

# Least squares of t0 + tau g over the three crossings at one X. Returns
# {t0 tau sum_of_squares largest_misfit}.
proc vemora::gate::least_squares {x crossings} {
    set g [shapes $x]
    set mean_g [expr {([lindex $g 0] + [lindex $g 1] + [lindex $g 2]) / 3.0}]
    set mean_t [expr {([lindex $crossings 0] + [lindex $crossings 1] + [lindex $crossings 2]) / 3.0}]
    set sxy 0.0
    set sxx 0.0
    foreach gi $g ti $crossings {
        set sxy [expr {$sxy + ($gi - $mean_g) * ($ti - $mean_t)}]
        set sxx [expr {$sxx + ($gi - $mean_g) ** 2}]
    }
    set tau [expr {$sxy / $sxx}]
    set t0 [expr {$mean_t - $tau * $mean_g}]
    set squares 0.0
    set largest 0.0
    foreach gi $g ti $crossings {
        set misfit [expr {$ti - $t0 - $tau * $gi}]
        set squares [expr {$squares + $misfit * $misfit}]
        set largest [expr {max($largest, abs($misfit))}]
    }
    list $t0 $tau $squares $largest
}

# t0, tt and Rd of a ramp behind Rd that crosses 10, 50 and 90 % at the
# CROSSINGS (s from the input threshold) into LOAD. A ratio inside the
# branch is met exactly; outside it the least-squares fit on the branch is
# taken and its largest misfit returned as the residual.
proc vemora::gate::fit {crossings load {label fit}} {
    variable branch_end
    variable fit_steps
    variable fit_tolerance
    variable flat_ratio
    if {[llength $crossings] != 3} {
        vemora::error 2704 "$label: the fit needs the 10, 50 and 90 % crossings, not '$crossings'."
    }
    foreach value [concat $crossings [list $load]] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            vemora::error 2704 "$label: crossing or load '$value' is not a number."
        }
    }
    lassign $crossings t10 t50 t90
    if {!($t10 < $t50 && $t50 < $t90) || !($load > 0)} {
        vemora::error 2705 "$label: crossings {$crossings} into $load F are not in order or the load is not positive."
    }
    set ratio [expr {($t90 - $t50) / ($t50 - $t10)}]
    set start [branch_start]
    lassign [branch_ratios] high_ratio low_ratio

    # a ratio at the flat top to within rounding is the branch's start
    if {$ratio > $high_ratio && $ratio <= $high_ratio * (1.0 + $flat_ratio)} {
        set ratio $high_ratio
    }
    if {$ratio <= $high_ratio && $ratio >= $low_ratio} {
        # bisection: the ratio falls as x grows
        set low $start
        set high $branch_end
        set steps 0
        while {$high - $low > $fit_tolerance * $branch_end} {
            if {[incr steps] > $fit_steps} {
                vemora::error 2706 "$label: the fit did not close in $fit_steps steps."
            }
            set middle [expr {0.5 * ($low + $high)}]
            if {[ratio $middle] > $ratio} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set x [expr {0.5 * ($low + $high)}]
        lassign [shapes $x] g10 g50 g90
        set tau [expr {($t90 - $t10) / ($g90 - $g10)}]
        set t0 [expr {$t50 - $tau * $g50}]
        set residual [tcl::mathfunc::max {*}[lmap t $crossings g [list $g10 $g50 $g90] {
            expr {abs($t - $t0 - $tau * $g)}
        }]]
        set branch exact
    } else {
        # golden section on the sum of squares, ends included
        set ends [list [list $start {*}[least_squares $start $crossings]] \
            [list $branch_end {*}[least_squares $branch_end $crossings]]]
        set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set low $start
        set high $branch_end
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        set fa [lindex [least_squares $a $crossings] 2]
        set fb [lindex [least_squares $b $crossings] 2]
        set steps 0
        while {$high - $low > $fit_tolerance * $branch_end} {
            if {[incr steps] > $fit_steps} {
                vemora::error 2706 "$label: the closest fit did not close in $fit_steps steps."
            }
            if {$fa < $fb} {
                lassign [list $a $b $fa] high b fb
                set a [expr {$high - $golden * ($high - $low)}]
                set fa [lindex [least_squares $a $crossings] 2]
            } else {
                lassign [list $b $a $fb] low a fa
                set b [expr {$low + $golden * ($high - $low)}]
                set fb [lindex [least_squares $b $crossings] 2]
            }
        }
        set middle [expr {0.5 * ($low + $high)}]
        lappend ends [list $middle {*}[least_squares $middle $crossings]]
        lassign [lindex [lsort -real -index 3 $ends] 0] x t0 tau squares residual
        set branch closest
    }
    if {!($tau > 0)} {
        vemora::error 2705 "$label: crossings {$crossings} give the time constant $tau."
    }
    dict create t0 $t0 tt [expr {$x * $tau}] rd [expr {$tau / $load}] tau $tau x $x \
        ratio $ratio branch $branch residual $residual load $load
}

# Tables over the driver's grid

# The fit at every (transition, load) of a characterisation RESULT for the
# output EDGE. Closest fits are listed with their load and residual.
proc vemora::gate::table {result edge} {
    vemora::liberty::check_edge $edge
    set result [vemora::characterize::single_arc $result]
    set transitions [dict get $result transitions]
    set loads [dict get $result loads]
    set table [dict create cell [dict get $result cell] corner [dict get $result corner] edge $edge \
        transitions $transitions loads $loads closest {}]
    foreach name {t0 tt rd} {
        set rows($name) {}
    }
    foreach transition $transitions {
        foreach name {t0 tt rd} {
            set row($name) {}
        }
        foreach load $loads {
            set key [vemora::characterize::key $transition $load]
            set label [format "%s %s output %s at %s" [dict get $result cell] [dict get $result corner] $edge $key]
            if {![dict exists $result points $key ${edge}_crossings]} {
                vemora::error 2707 "$label: the load run has no 10, 50 and 90 % crossings."
            }
            set fitted [fit [dict get $result points $key ${edge}_crossings] $load $label]
            foreach name {t0 tt rd} {
                lappend row($name) [dict get $fitted $name]
            }
            if {[dict get $fitted branch] eq "closest"} {
                dict lappend table closest [list $transition $load [dict get $fitted ratio] [dict get $fitted residual]]
            }
        }
        foreach name {t0 tt rd} {
            lappend rows($name) $row($name)
        }
    }
    foreach name {t0 tt rd} {
        dict set table $name $rows($name)
    }
    return $table
}

# Index below VALUE on AXIS, the last interval for the last point; a value
# off the axis is an error
proc vemora::gate::interval {axis value what label} {
    if {![string is double -strict $value] || $value != $value} {
        vemora::error 2708 "$label: $what '$value' is not a number."
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first || $value > $last} {
        vemora::error 2709 [format "%s: %s %.6g lies outside the fitted grid, %.6g to %.6g." \
            $label $what $value $first $last]
    }
    for {set i 0} {$i < [llength $axis] - 2} {incr i} {
        if {$value < [lindex $axis $i+1]} {
            break
        }
    }
    return $i
}

# t0, tt and Rd at (TRANSITION, LOAD), bilinear in both
proc vemora::gate::lookup {table transition load} {
    set label "[dict get $table cell] [dict get $table corner] output [dict get $table edge]"
    set transitions [dict get $table transitions]
    set loads [dict get $table loads]
    set i [interval $transitions $transition "input transition" $label]
    set j [interval $loads $load load $label]
    set u [expr {($transition - [lindex $transitions $i]) / ([lindex $transitions $i+1] - [lindex $transitions $i])}]
    set v [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set result [dict create]
    foreach name {t0 tt rd} {
        set grid [dict get $table $name]
        set z00 [lindex $grid $i $j]
        set z01 [lindex $grid $i $j+1]
        set z10 [lindex $grid $i+1 $j]
        set z11 [lindex $grid $i+1 $j+1]
        dict set result $name [expr {(1 - $u) * (1 - $v) * $z00 + (1 - $u) * $v * $z01
            + $u * (1 - $v) * $z10 + $u * $v * $z11}]
    }
    return $result
}

# pi model

# O'Brien and Savarino's pi of the driving-point admittance
# Y(s) = y1 s + y2 s^2 + y3 s^3, from the net's moments at zero driver
# resistance. A net whose admittance is a single capacitance gives C1 = total.
proc vemora::gate::pi_model {tree} {
    set caps [vemora::rctree::node_caps $tree 1]
    set moments [vemora::moments::compute $tree]
    set y1 0.0
    set y2 0.0
    set y3 0.0
    dict for {node farads} $caps {
        lassign [dict get $moments $node] m0 m1 m2
        set y1 [expr {$y1 + $farads}]
        set y2 [expr {$y2 + $farads * $m1}]
        set y3 [expr {$y3 + $farads * $m2}]
    }
    if {!($y1 > 0)} {
        vemora::error 2710 "net [dict get $tree name] has a total capacitance of $y1 F, so it has no pi model and no driver delay."
    }
    if {$y2 == 0} {
        return [dict create c1 $y1 r 0.0 c2 0.0 total $y1 y1 $y1 y2 $y2 y3 $y3]
    }
    if {!($y2 < 0 && $y3 > 0)} {
        vemora::error 2710 "net [dict get $tree name]: admittance moments $y1, $y2, $y3 are not those of an RC net."
    }
    set c2 [expr {$y2 * $y2 / $y3}]
    set r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    set c1 [expr {max(0.0, $y1 - $c2)}]
    dict create c1 $c1 r $r c2 $c2 total $y1 y1 $y1 y2 $y2 y3 $y3
}

# Effective capacitance

# Driver-pin 50 % crossing into LOAD less that into the pi, both behind
# the Thevenin looked up at LOAD
proc vemora::gate::ceff_excess {table transition pi load} {
    set thevenin [lookup $table $transition $load]
    set rd [dict get $thevenin rd]
    expr {[delay $thevenin [lumped_model $rd $load] 0.5] - [delay $thevenin [pi_pin_model $rd $pi] 0.5]}
}

# Ceff of the net NAME by a bracketed secant (Illinois) between the pi's near
# capacitance, raised to the grid's smallest load, and the total. Returns
# {ceff steps}.
proc vemora::gate::ceff {table transition pi name} {
    variable ceff_fraction
    variable ceff_steps
    set total [dict get $pi total]
    set smallest [lindex [dict get $table loads] 0]
    # no shielding: Ceff is the total, which must still lie on the grid
    if {[dict get $pi r] == 0 || [dict get $pi c2] == 0} {
        lookup $table $transition $total
        return [list $total 0]
    }
    set low [expr {max([dict get $pi c1], $smallest)}]
    set high $total
    if {$low >= $high} {
        vemora::error 2711 [format "net %s: its total capacitance %.6g F lies below the fitted grid's smallest load %.6g F." \
            $name $total $smallest]
    }
    set f_low [ceff_excess $table $transition $pi $low]
    set f_high [ceff_excess $table $transition $pi $high]
    if {$f_high == 0} {
        return [list $high 0]
    }
    if {$f_low == 0} {
        return [list $low 0]
    }
    if {($f_low < 0) == ($f_high < 0)} {
        vemora::error 2712 [format "net %s: the driver-pin crossings are not bracketed between %.6g F (%.4g s) and %.6g F (%.4g s)." \
            $name $low $f_low $high $f_high]
    }
    set steps 0
    set kept ""
    while {$high - $low >= $ceff_fraction * $total} {
        if {[incr steps] > $ceff_steps} {
            vemora::error 2713 [format "net %s: Ceff did not close to %g of the total in %d steps (%.6g F to %.6g F)." \
                $name $ceff_fraction $ceff_steps $low $high]
        }
        set next [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        if {!($next > $low && $next < $high)} {
            set next [expr {0.5 * ($low + $high)}]
        }
        set f_next [ceff_excess $table $transition $pi $next]
        if {$f_next == 0} {
            return [list $next $steps]
        }

        # Illinois: an end kept twice has its value halved, so both ends move
        if {($f_next < 0) == ($f_low < 0)} {
            lassign [list $next $f_next] low f_low
            if {$kept eq "high"} {
                set f_high [expr {0.5 * $f_high}]
            }
            set kept high
        } else {
            lassign [list $next $f_next] high f_high
            if {$kept eq "low"} {
                set f_low [expr {0.5 * $f_low}]
            }
            set kept low
        }
    }
    list [expr {0.5 * ($low + $high)}] $steps
}

# Driver-plus-net delays

# Delays of NODES at each of ALPHAS behind the driver of TABLE with input
# TRANSITION, the Thevenin taken at the net's Ceff and the tree behind Rd
# modelled by METRIC. Returns a dict with the Thevenin, Ceff, the pi,
# rows {node alpha delay} and each node's 10 % to 90 % transition.
proc vemora::gate::net_delays {table transition tree name metric alphas nodes} {
    set pi [pi_model $tree]
    lassign [ceff $table $transition $pi $name] effective steps
    set thevenin [lookup $table $transition $effective]
    set moments [vemora::moments::compute $tree -driver_resistance [dict get $thevenin rd]]
    set rows {}
    set transitions [dict create]
    foreach node $nodes {
        set model [metric_model [dict get $moments $node] $metric]
        if {[dict get $model status] ne "ok"} {
            dict set transitions $node [dict get $model status]
        } else {
            dict set transitions $node [expr {[delay $thevenin $model 0.9] - [delay $thevenin $model 0.1]}]
        }
        foreach alpha $alphas {
            if {[dict get $model status] ne "ok"} {
                lappend rows [list $node $alpha [dict get $model status]]
                continue
            }
            lappend rows [list $node $alpha [delay $thevenin $model $alpha]]
        }
    }
    dict create thevenin $thevenin ceff $effective steps $steps pi $pi rows $rows transitions $transitions
}

# Bench rows

proc vemora::gate::quantity {alpha} {
    format a%02d [expr {round(100 * $alpha)}]
}

# Rows of one case net for the output edge of TABLE: at the driver pin and
# every measured node, at each alpha, the driven ngspice crossing from the
# input's threshold (TRUTH, as driven::net_results gives it, with INPUT its
# rebuilt root) against the driver-plus-net delay with METRIC. CHECKED is
# the case tree as study::case_tree gives it, and TRANSITION the driver
# input's Liberty transition.
proc vemora::gate::rows {table transition checked truth input metric} {
    set case [dict get $checked case]
    set edge [dict get $table edge]
    set tree [dict get $checked tree]
    set root [dict get $tree root]
    set nodes [concat [list $root] [vemora::study::measured $tree [dict get $checked sources]]]
    set alphas [vemora::study::alphas]
    set result [net_delays $table $transition $tree $case $metric $alphas $nodes]
    set common [dict create cell [dict get $table cell] case $case edge $edge \
        ceff [dict get $result ceff] total [dict get $result pi total] \
        rd [dict get $result thevenin rd] tt [dict get $result thevenin tt] t0 [dict get $result thevenin t0]]
    set rows {}
    foreach entry [dict get $result rows] {
        lassign $entry node alpha delay
        if {![string is double -strict $delay]} {
            vemora::error 2714 "case $case: node $node has no $metric delay ($delay)."
        }
        if {$node eq $root} {
            set measured [vemora::waveform::crossing $input $alpha]
        } else {
            set measured [dict get $truth nodes [vemora::rcnet::node_name $node] [vemora::study::crossing_key $alpha]]
        }
        lappend rows [dict merge $common [dict create node $node pin [expr {$node eq $root}] \
            alpha $alpha quantity [quantity $alpha] measured $measured gate $delay]]
    }
    return $rows
}

# The 10 % to 90 % transition of every node in the alpha ROWS, measured and
# modelled, as rows of quantity slew. A node without both crossings fails.
proc vemora::gate::slew_rows {rows} {
    set crossings [dict create]
    set order {}
    foreach row $rows {
        set alpha [dict get $row alpha]
        if {$alpha != 0.1 && $alpha != 0.9} {
            continue
        }
        set key [list [dict get $row cell] [dict get $row case] [dict get $row edge] [dict get $row node]]
        if {![dict exists $crossings $key]} {
            lappend order $key
        }
        dict set crossings $key [quantity $alpha] $row
    }
    set slews {}
    foreach key $order {
        set ends [dict get $crossings $key]
        foreach end {a10 a90} {
            if {![dict exists $ends $end]} {
                vemora::error 2715 "[join $key { }]: the transition needs the 10 and 90 % crossings, and the $end row is missing."
            }
        }
        set low [dict get $ends a10]
        set high [dict get $ends a90]
        foreach row [list $low $high] {
            foreach field {measured gate} {
                set value [dict get $row $field]
                if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                    vemora::error 2715 "[join $key { }]: the $field crossing '$value' is not a number."
                }
            }
        }
        set measured [expr {[dict get $high measured] - [dict get $low measured]}]
        set gate [expr {[dict get $high gate] - [dict get $low gate]}]
        if {!($measured > 0) || !($gate > 0)} {
            vemora::error 2715 [format "%s: a transition of %.4g s measured and %.4g s modelled is not positive." \
                [join $key { }] $measured $gate]
        }
        lappend slews [dict merge $high [dict create alpha {} quantity slew measured $measured gate $gate]]
    }
    return $slews
}

# Verdicts

# {cell corner quantity} -> {pass|miss worst} over the gate ROWS, each
# quantity judged at 5 % from 40 ps, 2 ps below it
proc vemora::gate::verdicts {rows corner} {
    set worst [dict create]
    foreach row $rows {
        set key [list [dict get $row cell] $corner [dict get $row quantity]]
        lassign [vemora::driven::judge [dict get $row measured] [expr {[dict get $row gate] - [dict get $row measured]}]] \
            kind value share
        if {![dict exists $worst $key] || $share > [lindex [dict get $worst $key] 0]} {
            dict set worst $key [list $share $kind $value $row]
        }
    }
    set verdicts [dict create]
    foreach key [lsort [dict keys $worst]] {
        lassign [dict get $worst $key] share kind value row
        set what [expr {[dict get $row quantity] eq "slew" ? "transition" : "crossing"}]
        set text [format "%.3g %s, %.3f of its bound, at %s %s, output %s (%s ngspice %.2f ps, model %.2f ps)" \
            $value [expr {$kind eq "pct" ? "%" : "ps"}] $share [dict get $row case] [dict get $row node] \
            [dict get $row edge] $what [expr {1e12 * [dict get $row measured]}] [expr {1e12 * [dict get $row gate]}]]
        dict set verdicts $key [list [expr {$share > 1.0 ? "miss" : "pass"}] $text]
    }
    return $verdicts
}

# Keys of the run's VERDICTS at CORNER whose word differs from the listed
# one, and listed keys of that corner the run did not judge
proc vemora::gate::stale_verdicts {verdicts corner} {
    variable listed
    set stale {}
    dict for {key verdict} $verdicts {
        if {![dict exists $listed $key]} {
            lappend stale "$key is not listed (this run: [lindex $verdict 0])"
        } elseif {[lindex [dict get $listed $key] 0] ne [lindex $verdict 0]} {
            lappend stale "$key is listed [lindex [dict get $listed $key] 0] but this run says [lindex $verdict 0]"
        }
    }
    dict for {key verdict} $listed {
        if {[lindex $key 1] eq $corner && ![dict exists $verdicts $key]} {
            lappend stale "$key is listed but this run did not judge it"
        }
    }
    return $stale
}

# The listed verdict of CELL at CORNER for QUANTITY (a10, a50, a90, slew),
# or {unjudged {}}
proc vemora::gate::verdict {cell corner quantity} {
    variable listed
    set key [list $cell $corner $quantity]
    if {[dict exists $listed $key]} {
        return [dict get $listed $key]
    }
    list unjudged {}
}

# The gate model of CELL at CORNER as a whole: pass when every gating
# quantity is listed as passing, miss when any is listed as missing (with
# the errors of those), otherwise unjudged
proc vemora::gate::driver_verdict {cell corner} {
    variable gating
    set missed {}
    set unjudged 0
    foreach quantity $gating {
        lassign [verdict $cell $corner $quantity] word text
        switch -- $word {
            pass {}
            miss { lappend missed "$quantity $text" }
            default { set unjudged 1 }
        }
    }
    if {[llength $missed] > 0} {
        return [list miss [join $missed "; "]]
    }
    if {$unjudged} {
        return [list unjudged {}]
    }
    list pass {}
}

# The gate model of CELL at CORNER for report_delays -driver: a driver and
# corner that miss or were never judged are refused
proc vemora::gate::check_driver {cell corner} {
    lassign [driver_verdict $cell $corner] word text
    switch -- $word {
        pass { return }
        miss {
            vemora::error 2716 "the gate model of $cell at $corner is left out: it misses its bound on the driven nets ($text)."
        }
    }
    vemora::error 2717 "the gate model of $cell at $corner is left out: it has not been judged against driven nets."
}

# ROWS less those of a cell whose gate model is listed as missing at CORNER
proc vemora::gate::held_rows {rows corner} {
    lmap row $rows {
        expr {[lindex [driver_verdict [dict get $row cell] $corner] 0] eq "miss" ? [continue] : $row}
    }
}
