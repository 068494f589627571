# Comparison of moments and delays with ngspice

namespace eval vemora::study {
    # The slew and delay points of the macro in use, {lower output upper},
    # set from its Liberty header by use_liberty before any delay row
    variable alphas {}
    variable macro_liberty {sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib}
    variable metrics {elmore_td elmore pade two_pole tnr}
    # ramp transitions as multiples of a case's largest Elmore delay
    variable ramp_factors {0.5 2 8}
}

# Alphas from a Liberty header: its lower slew point, delay point and upper
# slew point. Alpha serves both edges, so the two edges must agree.
proc vemora::study::use_liberty {path} {
    variable alphas
    set header [vemora::liberty::read_header $path]
    set rise [lrange [vemora::liberty::thresholds $header rise] 1 end]
    set fall [lrange [vemora::liberty::thresholds $header fall] 1 end]
    if {$rise ne $fall} {
        vemora::error 1815 "$path has output and slew points {$rise} on the rise and {$fall} on the fall; the study takes one set for both edges."
    }
    lassign $rise output lower upper
    set alphas [list $lower $output $upper]
    return $header
}

# The header of the macro whose nets the cases are, under PDK_ROOT
proc vemora::study::use_macro {} {
    variable macro_liberty
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        vemora::error 1816 "PDK_ROOT is not set, so the macro Liberty header cannot be read."
    }
    use_liberty [file join $::env(PDK_ROOT) sky130A libs.ref {*}$macro_liberty]
}

proc vemora::study::alphas {} {
    variable alphas
    if {[llength $alphas] == 0} {
        vemora::error 1814 "no alphas: read the macro's Liberty header first (vemora::study::use_macro)."
    }
    return $alphas
}

# The cases of a folder: every NAME.spef with its NAME.rc.sp and NAME.load.sp
proc vemora::study::cases {folder} {
    set cases {}
    foreach spef [lsort [glob -nocomplain -directory $folder *.spef]] {
        set base [file rootname $spef]
        foreach part {.rc.sp .load.sp} {
            if {![file exists $base$part]} {
                vemora::error 1801 "case [file tail $base] has no [file tail $base$part]."
            }
        }
        lappend cases $base
    }
    if {[llength $cases] == 0} {
        vemora::error 1802 "no cases in $folder."
    }
    return $cases
}

# The tree of a case's one net, its moments and its source nodes
proc vemora::study::case_moments {base driver_resistance} {
    set nets [vemora::spef::read $base.spef]
    if {[llength $nets] != 1} {
        vemora::error 1803 "case [file tail $base] holds [llength $nets] nets, not one."
    }
    set tree [vemora::rctree::build [lindex $nets 0]]
    list $tree [vemora::moments::compute $tree -driver_resistance $driver_resistance] \
        [vemora::rctree::source_nodes $tree $driver_resistance]
}

# The tree of a case's SPEF, its moments and source nodes, checked against
# the nodes of the ngspice results of its RC netlist. Nodes are paired by
# their SPICE names.
proc vemora::study::case_tree {base truth} {
    set case [file tail $base]
    lassign [case_moments $base 0.0] tree moments sources

    set spice_names {}
    foreach node [dict get $tree order] {
        set spice [vemora::rcnet::node_name $node]
        if {[dict exists $spice_names $spice]} {
            vemora::error 1804 "case $case: nodes [dict get $spice_names $spice] and $node have the same SPICE name $spice."
        }
        dict set spice_names $spice $node
    }

    # both sides must agree on which nodes are measured
    set truth_sources [lsort [dict get $truth source_nodes]]
    set own_sources [lsort [lmap node $sources {vemora::rcnet::node_name $node}]]
    if {$truth_sources ne $own_sources} {
        vemora::error 1805 "case $case: the SPEF gives source nodes {$own_sources}, the RC netlist {$truth_sources}."
    }
    foreach spice [dict keys [dict get $truth nodes]] {
        if {![dict exists $spice_names $spice]} {
            vemora::error 1806 "case $case: the RC netlist node $spice is not in the SPEF."
        }
    }
    foreach node [dict get $tree order] {
        if {$node ni $sources && ![dict exists $truth nodes [vemora::rcnet::node_name $node]]} {
            vemora::error 1807 "case $case: no ngspice measure for node $node ([vemora::rcnet::node_name $node])."
        }
    }
    dict create case $case tree $tree moments $moments sources $sources
}

# The nodes of a tree in its order, less the source nodes
proc vemora::study::measured {tree sources} {
    lmap node [dict get $tree order] {expr {$node in $sources ? [continue] : $node}}
}

# Moments of a case next to the ngspice step integrals of its RC netlist.
# Returns a dict with rows (one per measured node) and left_out (the source
# nodes).
proc vemora::study::moment_rows {base truth} {
    set checked [case_tree $base $truth]
    dict with checked {}
    set rows {}
    foreach node [measured $tree $sources] {
        set spice [vemora::rcnet::node_name $node]
        lassign [dict get $moments $node] m0 m1 m2 m3
        set area [dict get $truth nodes $spice area]
        set tarea [dict get $truth nodes $spice tarea]
        lappend rows [dict create case $case node $node depth [dict get $tree depth $node] \
            m1 $m1 area $area m1_pct [relative_pct [expr {-$m1}] $area] \
            m2 $m2 tarea $tarea m2_pct [relative_pct $m2 $tarea]]
    }
    return [dict create rows $rows left_out [lmap node $sources {list $case $node}]]
}

# Step delays of every model next to the ngspice crossings, one row per node
# and alpha. A figure a model does not give (a flagged Pade, T_D away from
# alpha 0.5) is empty, and so is its error.
proc vemora::study::delay_rows {base truth} {
    compared_rows $base $truth {} {}
}

# Rows of delay_rows or ramp_rows. With a TRANSITION every delay is the
# node's alpha crossing less the ramp's own, alpha tt, on both sides.
proc vemora::study::compared_rows {base truth transition factor} {
    variable metrics
    set alphas [alphas]
    set checked [case_tree $base $truth]
    dict with checked {}
    set rows {}
    foreach node [measured $tree $sources] {
        set spice [vemora::rcnet::node_name $node]
        set node_moments [dict get $moments $node]
        set elmore [vemora::elmore::model $node_moments]
        set pade [vemora::pade::model $node_moments]
        set twopole [vemora::twopole::model $node_moments]
        foreach alpha $alphas {
            set key [crossing_key $alpha]
            if {![dict exists $truth nodes $spice $key]} {
                vemora::error 1811 "case $case: no ngspice $key crossing for node $node ($spice)."
            }
            set measured [dict get $truth nodes $spice $key]
            set row [dict create case $case node $node depth [dict get $tree depth $node] alpha $alpha]
            if {$transition ne ""} {
                set measured [ramp_delay $case $node $spice $key $measured $alpha $transition]
                dict set row factor $factor
                dict set row transition $transition
            }
            set row [dict merge $row [dict create spice $measured \
                pade_status [dict get $pade status] pade_order [dict get $pade order] \
                twopole_order [dict get $twopole order] \
                p2_below_p1 [dict get $twopole p2_below_p1]]]

            dict set row elmore_td [expr {$alpha == 0.5 ? [dict get $elmore td] : ""}]
            dict set row elmore [model_delay $elmore $alpha $transition]
            dict set row pade [expr {[dict get $pade status] eq "ok" ? [model_delay $pade $alpha $transition] : ""}]
            if {$transition eq ""} {
                set row [dict merge $row [explicit_figures $twopole $alpha]]
            } else {
                set row [dict merge $row [explicit_ramp_figures $twopole $alpha $transition]]
            }

            foreach metric $metrics {
                set value [dict get $row $metric]
                dict set row ${metric}_pct [expr {$value eq "" ? "" : [relative_pct $value $measured]}]
            }
            lappend rows $row
        }
    }
    return [dict create rows $rows left_out [lmap node $sources {list $case $node}]]
}

# The step root, or the ramp root less alpha tt
proc vemora::study::model_delay {model alpha transition} {
    if {$transition eq ""} {
        return [vemora::response::step_root $model $alpha]
    }
    expr {[vemora::response::ramp_root $model $alpha $transition] - $alpha * $transition}
}

# An ngspice ramp crossing as a delay from the ramp's own crossing
proc vemora::study::ramp_delay {case node spice key crossing alpha transition} {
    if {![string is double -strict $crossing] || $crossing != $crossing} {
        vemora::error 1811 "case $case: the ngspice $key crossing '$crossing' of node $node ($spice) is not a number."
    }
    set delay [expr {$crossing - $alpha * $transition}]
    if {!($delay > 0)} {
        vemora::error 1812 "case $case: ngspice puts node $node ($spice) at alpha $alpha [format %.3g $delay] s from the ramp's own crossing, which no RC node can lead."
    }
    return $delay
}

# The stable two-pole's root at alpha, its explicit delay and the claim
# domain. A node already past alpha at t = 0 (a direct share of the step)
# has a root of 0 and no relative figure.
proc vemora::study::explicit_figures {model alpha} {
    set root [vemora::response::step_root $model $alpha]
    set explicit [vemora::response::explicit_step $model $alpha]
    set figures [dict create two_pole $root \
        t1 [dict get $explicit t1] clamped [dict get $explicit clamped] \
        tnr [dict get $explicit tnr] stepped [dict get $explicit stepped] \
        claim_share [vemora::response::claim_share $model $alpha $root] \
        in_domain [vemora::response::in_claim_domain $model $alpha $root] \
        at_start [expr {$root == 0}] explicit_pct {}]
    if {$root > 0} {
        dict set figures explicit_pct [relative_pct [dict get $explicit tnr] $root]
    }
    return $figures
}

# The explicit claim on every node of the cases in FOLDER behind a driver
# resistance, from the models alone
proc vemora::study::claim_rows {folder driver_resistance} {
    set alphas [alphas]
    set rows {}
    foreach base [cases $folder] {
        lassign [case_moments $base $driver_resistance] tree moments sources
        foreach node [measured $tree $sources] {
            set model [vemora::twopole::model [dict get $moments $node]]
            foreach alpha $alphas {
                lappend rows [dict merge [dict create case [file tail $base] node $node \
                    depth [dict get $tree depth $node] alpha $alpha] [explicit_figures $model $alpha]]
            }
        }
    }
    return $rows
}

proc vemora::study::crossing_key {alpha} {
    format t%02d [expr {round(100 * $alpha)}]
}

proc vemora::study::relative_pct {value reference} {
    if {![string is double -strict $reference] || $reference == 0 || $reference != $reference} {
        vemora::error 1808 "reference value '$reference' gives no relative error."
    }
    expr {100.0 * abs($value - $reference) / abs($reference)}
}

# The row with the greatest KEY; the first of equals
proc vemora::study::worst {rows key} {
    if {[llength $rows] == 0} {
        vemora::error 1809 "no rows to take the worst $key of."
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

proc vemora::study::median {values} {
    if {[llength $values] == 0} {
        vemora::error 1810 "no values to take the median of."
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# A figure for signoff. Enough digits that a value just past a bound never
# prints as the bound itself.
proc vemora::study::figure {name value} {
    format "%s = %.6e" $name $value
}

# Rows whose KEY holds a number
proc vemora::study::having {rows key} {
    lmap row $rows {expr {[string is double -strict [dict get $row $key]] ? $row : [continue]}}
}

# Rows whose KEY equals VALUE
proc vemora::study::where {rows key value} {
    lmap row $rows {expr {[dict get $row $key] == $value ? $row : [continue]}}
}

# Rows of every case in FOLDER by the row maker KIND (moment_rows or
# delay_rows), with the ngspice step runs in one batch. Both kinds use the
# same decks, so the second finds them in the cache.
proc vemora::study::step_study {folder kind} {
    set cases [cases $folder]
    set decks {}
    foreach base $cases {
        lappend decks [list $base.rc.sp $base.load.sp]
    }
    set truths [vemora::truth::step_truth_all $decks]
    set rows {}
    set left_out {}
    foreach base $cases truth $truths {
        set result [$kind $base $truth]
        lappend rows {*}[dict get $result rows]
        lappend left_out {*}[dict get $result left_out]
    }
    return [dict create rows $rows left_out $left_out cases [llength $cases]]
}

proc vemora::study::moment_study {folder} {
    step_study $folder moment_rows
}

proc vemora::study::delay_study {folder} {
    step_study $folder delay_rows
}

# Ramp delays of every model next to the ngspice crossings, one row per
# node and alpha
proc vemora::study::ramp_rows {base truth factor} {
    compared_rows $base $truth [dict get $truth transition] $factor
}

# The stable two-pole under a ramp: root, explicit delay and claim domain,
# all as delays from the ramp's own crossing. In the ramp region the root
# of equation 36 with p1 in place of p2 in its second exponential (the form
# OpenSTA's dmp_ceff_two_pole evaluates) is set beside the true one.
proc vemora::study::explicit_ramp_figures {model alpha transition} {
    set own [expr {$alpha * $transition}]
    set root [vemora::response::ramp_root $model $alpha $transition]
    set explicit [vemora::response::explicit_ramp $model $alpha $transition]
    set figures [dict create two_pole [expr {$root - $own}] \
        t1 [expr {[dict get $explicit t1] - $own}] clamped [dict get $explicit clamped] \
        noroot [dict get $explicit noroot] region [dict get $explicit region] \
        tnr [expr {[dict get $explicit tnr] - $own}] stepped [dict get $explicit stepped] \
        claim_share [vemora::response::ramp_claim_share $model $alpha $transition $root] \
        in_domain [vemora::response::in_ramp_claim_domain $model $alpha $transition $root] \
        at_start [expr {$root <= $own}] explicit_pct {} p1_form {} p1_form_pct {} \
        flipped_tnr {} flipped_pct {}]
    if {$root > $own} {
        dict set figures explicit_pct [relative_pct [dict get $figures tnr] [dict get $figures two_pole]]
    }
    lassign [dict get $model poles] p1 p2
    if {[dict get $explicit region] eq "ramp" && $p2 ne "" && $root > $own} {
        set delay [expr {[early_form_root $model $alpha $transition $p1] - $own}]
        dict set figures p1_form $delay
        dict set figures p1_form_pct [relative_pct $delay [dict get $figures two_pole]]
    }

    # After the ramp the same code steps from equation 38 with the sign of
    # the second term of the slope turned over. Our t1 there is equation 38
    # unless clamped, so the step is taken from it.
    if {[dict get $explicit region] eq "settle" && $p2 ne "" && $root > $own && ![dict get $explicit clamped]} {
        set t1 [dict get $explicit t1]
        lassign [dict get $model residues] k1 k2
        set slope 0.0
        foreach pole [list $p1 $p2] residue [list $k1 [expr {-$k2}]] {
            set slope [expr {$slope - $residue / $pole * exp(-$pole * ($t1 - $transition))
                * [vemora::response::expm1 [expr {-$pole * $transition}]] / $transition}]
        }
        if {$slope > 0} {
            set delay [expr {$t1 - ([vemora::response::ramp_value $model $transition $t1] - $alpha) / $slope - $own}]
            dict set figures flipped_tnr $delay
            dict set figures flipped_pct [relative_pct $delay [dict get $figures two_pole]]
        }
    }
    return $figures
}

# Root of the first line of equation 36, (t - B + sum k/p^2 e^(-q t)) / tt =
# alpha, with the second exponential's rate q given. With q = p2 it is the
# model's own ramp root wherever that lies within the ramp.
proc vemora::study::early_form_root {model alpha transition rate} {
    lassign [dict get $model poles] p1 p2
    lassign [dict get $model residues] k1 k2
    set a1 [expr {$k1 / ($p1 * $p1)}]
    set a2 [expr {$k2 / ($p2 * $p2)}]
    set evaluate [list [namespace current]::early_form $a1 $p1 $a2 $rate $alpha $transition]
    set high [expr {$alpha * $transition + $a1 + $a2}]
    set doublings 0
    while {[lindex [{*}$evaluate $high] 0] < 0} {
        set high [expr {2.0 * $high}]
        if {[incr doublings] > $vemora::response::bracket_doublings} {
            vemora::error 1813 "the first line of equation 36 does not reach $alpha within $high s."
        }
    }
    vemora::response::bracketed_newton $evaluate 0.0 $high [expr {0.5 * $high}] \
        "root of the first line of equation 36 at alpha $alpha"
}

proc vemora::study::early_form {a1 p1 a2 rate alpha transition t} {
    set value [expr {($t + $a1 * [vemora::response::expm1 [expr {-$p1 * $t}]]
        + $a2 * [vemora::response::expm1 [expr {-$rate * $t}]]) / $transition - $alpha}]
    set slope [expr {(1.0 - $a1 * $p1 * exp(-$p1 * $t) - $a2 * $rate * exp(-$rate * $t)) / $transition}]
    list $value $slope
}

# Ramp rows of every case in FOLDER at each of the ramp factors, with the
# ngspice runs in one batch
proc vemora::study::ramp_study {folder} {
    variable ramp_factors
    set cases [cases $folder]
    set jobs {}
    set labels {}
    foreach base $cases {
        set largest [vemora::truth::largest_elmore [vemora::rcnet::read_rc $base.rc.sp $base.load.sp]]
        foreach factor $ramp_factors {
            lappend jobs [list $base.rc.sp $base.load.sp [expr {$factor * $largest}]]
            lappend labels [list $base $factor]
        }
    }
    set truths [vemora::truth::ramp_truth_all $jobs]
    set rows {}
    set left_out {}
    foreach label $labels truth $truths {
        lassign $label base factor
        set result [ramp_rows $base $truth $factor]
        lappend rows {*}[dict get $result rows]
        if {$factor == [lindex $ramp_factors 0]} {
            lappend left_out {*}[dict get $result left_out]
        }
    }
    return [dict create rows $rows left_out $left_out cases [llength $cases]]
}
