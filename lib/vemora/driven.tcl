# Driven nets: the cut driver into each case net, the rebuilt root waveform,
# its control run, and every wire metric against the driven crossings

namespace eval vemora::driven {
    variable cells {sram1k_dout_drv sram32_dout_drv}
    variable edges {fall rise}

    # control run: node crossings within 0.5 % of the wire delay or 0.2 ps
    variable control_fraction 0.005
    variable control_seconds 2e-13

    # bounds: 5 % at a wire delay of 40 ps or more, 2 ps below it
    variable bound_fraction 0.05
    variable bound_seconds 2e-12
    variable split_seconds 4e-11

    # A flagged Pade node has no delay, so the last metric takes the stable
    # two-pole there: Pade's accuracy where it holds, a figure everywhere.
    variable metrics {elmore pade two_pole pade_two_pole}

    # deck timing: the input edge starts at t0; the largest step is the
    # output slew into the net's total capacitance over step_slews, and the
    # window adds tail_elmores of the net's largest Elmore delay to the
    # driver's settling time at that load
    variable t0 1e-10
    variable step_slews 500
    variable tail_elmores 30
    variable control_start 1e-11
}

# Measure names

proc vemora::driven::level_name {level} {
    format root_%04d [expr {round(10000 * $level)}]
}

# Node voltage at LEVEL of the swing on an output EDGE
proc vemora::driven::edge_voltage {edge level vdd} {
    format %.9g [expr {$edge eq "rise" ? $level * $vdd : (1.0 - $level) * $vdd}]
}

proc vemora::driven::input_edge {edge} {
    vemora::liberty::check_edge $edge
    expr {$edge eq "fall" ? "rise" : "fall"}
}

# Total capacitance of a netlist read by read_rc, pin loads included
proc vemora::driven::total_capacitance {rc} {
    set total 0.0
    foreach capacitor [dict get $rc capacitors] {
        set total [expr {$total + [lindex $capacitor 2]}]
    }
    return $total
}

# Driven deck

# The deck of CELL (cut netlist NETLIST) into the case at BASE for one
# output EDGE, with a straight input edge of full TRANSITION. LUMPED holds
# the output slew of this edge into the net's total capacitance and the
# driver's settling time there.
proc vemora::driven::net_deck {cell corner netlist header base edge transition lumped} {
    variable t0
    variable step_slews
    variable tail_elmores
    set spec [vemora::characterize::corner $corner]
    set vdd [dict get $spec voltage]
    set rc_path $base.rc.sp
    set load_path $base.load.sp
    set rc [vemora::rcnet::read_rc $rc_path $load_path]
    set root [dict get $rc driver]
    set title [file tail $base]

    set taken [vemora::truth::netlist_names $rc]
    vemora::truth::claim_names taken "of the deck" $rc_path {a vdd vss xdrv va}

    # input edge and its threshold crossing
    set in_edge [input_edge $edge]
    set in_share [lindex [vemora::liberty::thresholds $header $in_edge] 0]
    if {$in_edge eq "rise"} {
        set points [concat {0 0} [vemora::characterize::ramp_points $t0 $transition 0.0 $vdd]]
        set start [expr {$t0 + $in_share * $transition}]
    } else {
        set points [concat [list 0 $vdd] [vemora::characterize::ramp_points $t0 $transition $vdd 0.0]]
        set start [expr {$t0 + (1.0 - $in_share) * $transition}]
    }
    set trig "trig v(a) val=[vemora::characterize::level $in_share $vdd] $in_edge=1"

    # the root at every level, the other nodes at 10, 50 and 90 %
    set measures {}
    foreach level [vemora::waveform::levels] {
        set name [level_name $level]
        vemora::truth::claim_names taken $root $rc_path [list $name]
        lappend measures ".meas tran $name $trig targ v($root) val=[edge_voltage $edge $level $vdd] $edge=1"
    }
    foreach node [vemora::truth::measured_nodes $rc] {
        set name [vemora::rcnet::node_name $node]
        vemora::truth::claim_names taken $node $rc_path [list d10_$name d50_$name d90_$name]
        foreach percent {10 50 90} {
            set voltage [edge_voltage $edge [expr {$percent / 100.0}] $vdd]
            lappend measures ".meas tran d${percent}_$name $trig targ v($node) val=$voltage $edge=1"
        }
    }

    set largest [vemora::truth::largest_elmore $rc]
    set stop [expr {$t0 + $transition + [dict get $lumped settle] + $tail_elmores * $largest}]
    set max_step [expr {[dict get $lumped slew] / $step_slews}]
    set deck [vemora::template::fill [file join $::vemora::root templates drv_net.sp] [dict create \
        cell $cell corner $corner title $title edge $edge \
        transition [vemora::units::eng $transition]s \
        temperature [dict get $spec temperature] \
        corner_lines [join [vemora::kit::corner_lines [dict get $spec section]] \n] \
        driver [vemora::characterize::netlist_text $netlist] \
        rc_path [file normalize $rc_path] load_path [file normalize $load_path] \
        vdd $vdd root $root input [join $points] \
        step [format %.4g [expr {$transition / 50.0}]] \
        stop [format %.9g $stop] max_step [format %.4g $max_step] \
        measures [join $measures \n]]]
    return [list $deck [dict create rc $rc start $start stop $stop max_step $max_step edge $edge]]
}

# Root crossings (level -> s) and node crossings (node -> t10 t50 t90), all
# from the input's threshold crossing
proc vemora::driven::net_results {results timing label} {
    set start [dict get $timing start]
    set rc [dict get $timing rc]
    set names [list [level_name [lindex [vemora::waveform::levels] 0]]]
    foreach node [vemora::truth::measured_nodes $rc] {
        lappend names d50_[vemora::rcnet::node_name $node]
    }
    foreach name $names {
        if {![dict exists $results $name.trig]} {
            vemora::error 2501 "$label: measure $name has no trig time."
        }
        set trig [dict get $results $name.trig]
        if {![string is double -strict $trig] || abs($trig - $start) > 5e-6 * $start} {
            vemora::error 2502 [format "%s: %s starts at %s s where the input crosses its threshold at %.9g s." \
                $label $name $trig $start]
        }
    }

    set root {}
    foreach level [vemora::waveform::levels] {
        dict set root $level [dict get $results [level_name $level]]
    }
    set nodes {}
    foreach node [vemora::truth::measured_nodes $rc] {
        set name [vemora::rcnet::node_name $node]
        foreach percent {10 50 90} {
            dict set nodes $name t$percent [dict get $results d${percent}_$name]
        }
    }
    dict create driver [dict get $rc driver] source_nodes [dict get $rc source_nodes] \
        root $root nodes $nodes
}

# Control run

# The exact RC netlist under the rebuilt INPUT from an ideal source. Its
# time origin is the driven run's, moved to control_start before the input
# starts.
proc vemora::driven::control_deck {rc rc_path load_path input title window max_step} {
    variable control_start
    set offset [expr {$control_start - [dict get $input start]}]
    set points {0 0}
    foreach point [dict get $input points] {
        lassign $point t level
        lappend points [format %.12g [expr {$control_start + $t}]] [format %.6g $level]
    }
    lassign [lindex [dict get $input points] end] last_time last_level
    set stop [expr {$offset + $window}]

    set taken [vemora::truth::netlist_names $rc]
    vemora::truth::claim_names taken "of the deck" $rc_path {tail vwave vtail}
    set trig "trig at=[format %.12g $offset]"
    set measures {}
    foreach node [vemora::truth::measured_nodes $rc] {
        set name [vemora::rcnet::node_name $node]
        vemora::truth::claim_names taken $node $rc_path [list c10_$name c50_$name c90_$name]
        foreach percent {10 50 90} {
            lappend measures ".meas tran c${percent}_$name $trig targ v($node) val=[expr {$percent / 100.0}] rise=1"
        }
    }
    set step [expr {min($max_step, [lindex [dict get $input points] 1 0] / 10.0)}]
    set deck [vemora::template::fill [file join $::vemora::root templates rc_wave.sp] [dict create \
        title $title rc_path [file normalize $rc_path] load_path [file normalize $load_path] \
        driver [dict get $rc driver] points [join $points] \
        tail_share [format %.6g [expr {1.0 - $last_level}]] \
        tail_start [format %.12g [expr {$control_start + $last_time}]] \
        tail_time [format %.9g [expr {1.0 / [dict get $input rate]}]] \
        tail_end [format %.9g [expr {10.0 * $stop}]] \
        step [format %.4g $step] stop [format %.9g $stop] max_step [format %.4g $max_step] \
        measures [join $measures \n]]]
    return [list $deck $offset]
}

proc vemora::driven::control_results {results rc offset label} {
    set nodes {}
    foreach node [vemora::truth::measured_nodes $rc] {
        set name [vemora::rcnet::node_name $node]
        foreach percent {10 50 90} {
            set measure c${percent}_$name
            if {![dict exists $results $measure.trig]
                    || abs([dict get $results $measure.trig] - $offset) > 1e-6 * abs($offset) + 1e-18} {
                vemora::error 2504 "$label: measure $measure was not taken from the rebuilt input's origin."
            }
            dict set nodes $name t$percent [dict get $results $measure]
        }
    }
    return $nodes
}

# Node crossings of the control run against the driven run, each with its
# limit: control_fraction of its wire delay or control_seconds. Returns
# {node percent driven control limit} for every crossing.
proc vemora::driven::control_points {driven control root} {
    variable control_fraction
    variable control_seconds
    set points {}
    dict for {node crossings} $driven {
        foreach percent {10 50 90} {
            set measured [dict get $crossings t$percent]
            if {![dict exists $control $node t$percent]} {
                vemora::error 2505 "the control run has no $percent % crossing for node $node."
            }
            set level [expr {$percent / 100.0}]
            if {![dict exists $root $level]} {
                vemora::error 2509 "the root has no crossing at level $level."
            }
            set wire [expr {$measured - [dict get $root $level]}]
            set limit [expr {max($control_fraction * abs($wire), $control_seconds)}]
            lappend points [list $node $percent $measured [dict get $control $node t$percent] $limit]
        }
    }
    return $points
}

proc vemora::driven::control_misses {points} {
    lmap point $points {
        lassign $point node percent measured again limit
        expr {abs($again - $measured) <= $limit ? [continue] : $point}
    }
}

# The largest control difference over its limit
proc vemora::driven::control_share {points} {
    set largest 0.0
    foreach point $points {
        lassign $point node percent measured again limit
        set largest [expr {max($largest, abs($again - $measured) / $limit)}]
    }
    return $largest
}

proc vemora::driven::check_control {net edge misses} {
    if {[llength $misses] == 0} {
        return
    }
    set words {}
    foreach miss [lrange $misses 0 2] {
        lassign $miss node percent measured again limit
        lappend words [format "%s at %d %% %.4g ps against %.4g ps driven (limit %.3g ps)" \
            $node $percent [expr {$again * 1e12}] [expr {$measured * 1e12}] [expr {$limit * 1e12}]]
    }
    vemora::error 2503 "net $net, output $edge: the control run misses the driven crossings at [llength $misses] points: [join $words {; }]."
}

# Judging

# A wire-delay error judged against its bound: percent at a measured wire
# delay of 40 ps or more, ps below. Returns {kind value share} with share
# the error over its bound.
proc vemora::driven::judge {measured error} {
    variable bound_fraction
    variable bound_seconds
    variable split_seconds
    if {![string is double -strict $measured] || ![string is double -strict $error]
            || $measured != $measured || $error != $error} {
        vemora::error 2506 "wire delay '$measured' or its error '$error' is not a number."
    }
    if {$measured >= $split_seconds} {
        set pct [expr {100.0 * abs($error) / $measured}]
        return [list pct $pct [expr {$pct / (100.0 * $bound_fraction)}]]
    }
    set ps [expr {1e12 * abs($error)}]
    list ps $ps [expr {abs($error) / $bound_seconds}]
}

# The metric whose worst share of the bound is least, among the metrics with
# a figure on every row. SCORES is metric -> {worst complete}; a tie goes to
# the earlier metric of ORDER.
proc vemora::driven::recommend {scores order} {
    set best {}
    set best_worst {}
    foreach metric $order {
        if {![dict exists $scores $metric]} {
            continue
        }
        lassign [dict get $scores $metric] worst complete
        if {!$complete} {
            continue
        }
        if {![string is double -strict $worst] || $worst != $worst} {
            vemora::error 2507 "metric $metric has the worst share '$worst', not a number."
        }
        if {$best eq "" || $worst < $best_worst} {
            set best $metric
            set best_worst $worst
        }
    }
    if {$best eq ""} {
        vemora::error 2508 "no metric has a figure on every driven node, so none can be recommended."
    }
    list $best $best_worst
}

# Rows of one net and edge: for each measured node and alpha, the driven
# wire delay and each metric's, under the rebuilt input and under a
# saturated ramp of the root's own slew
proc vemora::driven::rows {checked truth input header edge cell} {
    dict with checked {}
    set alphas [vemora::study::alphas]
    set own [lmap alpha $alphas {vemora::waveform::crossing $input $alpha}]

    # the root's slew between the header's slew points of this edge
    lassign [vemora::liberty::thresholds $header $edge] input_share output lower upper
    if {$edge eq "fall"} {
        lassign [list [expr {1.0 - $upper}] [expr {1.0 - $lower}]] lower upper
    }
    set slew [expr {[vemora::waveform::crossing $input $upper] - [vemora::waveform::crossing $input $lower]}]
    set transition [vemora::liberty::full_transition $header $slew $edge]

    set rows {}
    foreach node [vemora::study::measured $tree $sources] {
        set spice [vemora::rcnet::node_name $node]
        set node_moments [dict get $moments $node]
        set models [dict create \
            elmore [vemora::elmore::model $node_moments] \
            pade [vemora::pade::model $node_moments] \
            two_pole [vemora::twopole::model $node_moments]]
        set delays {}
        dict for {metric model} $models {
            if {[dict get $model status] eq "ok"} {
                dict set delays $metric [lmap time [vemora::waveform::roots $model $input $alphas] crossing $own {
                    expr {$time - $crossing}
                }]
            }
        }
        foreach alpha $alphas index [lsearch -all $alphas *] {
            set key [vemora::study::crossing_key $alpha]
            set measured [expr {[dict get $truth nodes $spice $key] - [lindex $own $index]}]
            set row [dict create cell $cell case $case edge $edge node $node spice $spice \
                alpha $alpha measured $measured slew $slew transition $transition]
            foreach metric {elmore pade two_pole} {
                set model [dict get $models $metric]
                if {[dict get $model status] ne "ok"} {
                    dict set row $metric {}
                    dict set row ramp_$metric {}
                    continue
                }
                dict set row $metric [lindex [dict get $delays $metric] $index]
                dict set row ramp_$metric [vemora::study::model_delay $model $alpha $transition]
            }
            set fallback [expr {[dict get $row pade] eq "" ? "two_pole" : "pade"}]
            dict set row pade_two_pole [dict get $row $fallback]
            dict set row ramp_pade_two_pole [dict get $row ramp_$fallback]
            set explicit [vemora::response::explicit_ramp [dict get $models two_pole] $alpha $transition]
            dict set row ramp_t1 [dict get $explicit d1]
            dict set row ramp_tnr [dict get $explicit dnr]
            lappend rows $row
        }
    }
    return $rows
}

# The judged error of FIELD on every row that has it, as {kind value share}
proc vemora::driven::errors {rows field} {
    set result {}
    foreach row $rows {
        set value [dict get $row $field]
        if {$value eq ""} {
            continue
        }
        lappend result [judge [dict get $row measured] [expr {$value - [dict get $row measured]}]]
    }
    return $result
}

# Worst and median of the figures of one kind, or {} where none is of it
proc vemora::driven::summary {errors kind} {
    set values {}
    foreach error $errors {
        if {[lindex $error 0] eq $kind} {
            lappend values [lindex $error 1]
        }
    }
    if {[llength $values] == 0} {
        return {}
    }
    list [tcl::mathfunc::max {*}$values] [vemora::study::median $values] [llength $values]
}

# Worst share and completeness of each metric over ROWS
proc vemora::driven::scores {rows} {
    variable metrics
    set scores {}
    foreach metric $metrics {
        set errors [errors $rows $metric]
        set worst [tcl::mathfunc::max 0.0 {*}[lmap error $errors {lindex $error 2}]]
        dict set scores $metric [list $worst [expr {[llength $errors] == [llength $rows]}]]
    }
    return $scores
}

# Runs

# The input slews of the lumped-load runs that size the driven decks, as
# EDGE,LOAD -> slew for each output edge and load. The load runs take a Liberty
# slew, so the straight edge of full TRANSITION is handed over as the slew
# of the input edge between the HEADER's thresholds.
proc vemora::driven::lumped_slews {header transition loads} {
    variable edges
    set pairs [dict create]
    foreach load $loads {
        foreach edge $edges {
            dict set pairs $edge,$load [vemora::liberty::slew $header $transition [input_edge $edge]]
        }
    }
    return $pairs
}

# The driven and control runs of every case in FOLDER behind each cell, with
# a straight input edge of full TRANSITION. Root crossings are written to
# DIRECTORY/CELL/CASE.EDGE.root. Returns the rows of every cell, case and
# edge under rows, the control runs' worst share of their limit under
# control, as {share label} for each net and edge, and the driven crossings
# under truths, as {cell base edge truth checked input} with the checked
# case tree and the rebuilt root waveform.
proc vemora::driven::run {folder corner transition directory} {
    set driven [simulate $folder $corner $transition $directory]

    # control runs of the rebuilt inputs
    set decks {}
    set control_labels {}
    set offsets {}
    foreach item $driven {
        lassign $item cell base edge truth input timing
        set rc [dict get $timing rc]
        set window [expr {[dict get $timing stop] - [dict get $timing start]}]
        lassign [control_deck $rc $base.rc.sp $base.load.sp $input [file tail $base] \
            $window [dict get $timing max_step]] deck offset
        lappend decks $deck
        lappend control_labels "rc_wave [file tail $base] $cell $edge"
        lappend offsets $offset
    }
    set controls [vemora::spice::run_all $decks -names $control_labels]

    set rows {}
    set shares {}
    set truths {}
    foreach item $driven control $controls label $control_labels offset $offsets {
        lassign $item cell base edge truth input timing header
        set rc [dict get $timing rc]
        set again [control_results $control $rc $offset $label]
        set points [control_points [dict get $truth nodes] $again [dict get $truth root]]
        check_control [file tail $base] $edge [control_misses $points]
        lappend shares [list [control_share $points] $label]
        set checked [vemora::study::case_tree $base $truth]
        lappend rows {*}[rows $checked $truth $input $header $edge $cell]
        lappend truths [list $cell $base $edge $truth $checked $input]
    }
    dict create rows $rows control $shares truths $truths
}

# The driven ngspice runs of every case behind each cut driver, both output
# edges, with each root's rebuilt input, as {cell base edge truth input timing
# header}. The root crossings go to DIRECTORY.
proc vemora::driven::simulate {folder corner transition directory} {
    variable cells
    variable edges
    vemora::study::use_macro
    set cases [vemora::study::cases $folder]

    # the driver into each net's total capacitance sizes the deck's steps
    set jobs {}
    set decks {}
    set labels {}
    foreach cell $cells {
        set state [vemora::characterize::start $cell $corner [file join $directory $cell]]
        set netlist [dict get $state netlist]
        set header($cell) [dict get $state header]
        set loads [lmap base $cases {total_capacitance [vemora::rcnet::read_rc $base.rc.sp $base.load.sp]}]
        set slews [lumped_slews $header($cell) $transition $loads]
        vemora::characterize::run_points state [lmap {key slew} $slews {list $slew [lindex [split $key ,] 1]}]
        foreach base $cases load $loads {
            set settle [vemora::characterize::settle_at [dict get $state settle] $load]
            foreach edge $edges {
                set point [dict get $state points [vemora::characterize::key [dict get $slews $edge,$load] $load]]
                set lumped [dict create slew [dict get $point ${edge}_transition] settle $settle]
                lassign [net_deck $cell $corner $netlist $header($cell) $base $edge $transition $lumped] deck timing
                lappend decks $deck
                lappend labels "drv_net $cell $corner [file tail $base] $edge"
                lappend jobs [list $cell $base $edge $timing]
            }
        }
    }
    set results [vemora::spice::run_all $decks -names $labels]

    # rebuilt inputs
    set driven {}
    foreach job $jobs result $results label $labels {
        lassign $job cell base edge timing
        set truth [net_results $result $timing $label]
        set input [vemora::waveform::rebuild [dict get $truth root]]
        file mkdir [file join $directory $cell]
        vemora::waveform::write_file [file join $directory $cell [file tail $base].$edge.root] \
            [dict get $truth root] "root crossings of [file tail $base] behind $cell at $corner, output $edge, from the input's threshold crossing"
        lappend driven [list $cell $base $edge $truth $input $timing $header($cell)]
    }
    return $driven
}

# The runs of simulate as {cell base edge truth checked input}, the form run
# gives its truths in, without the control runs
proc vemora::driven::unchecked_truths {driven} {
    lmap item $driven {
        lassign $item cell base edge truth input
        list $cell $base $edge $truth [vemora::study::case_tree $base $truth] $input
    }
}
