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
    vemora::response::ramp_delay $model $alpha $transition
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
    set figures [dict create two_pole [vemora::response::ramp_delay $model $alpha $transition] \
        t1 [dict get $explicit d1] clamped [dict get $explicit clamped] \
        noroot [dict get $explicit noroot] region [dict get $explicit region] \
        tnr [dict get $explicit dnr] stepped [dict get $explicit stepped] \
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

# Report

namespace eval vemora::study {
    # The paper, cited as [1], and its sections by first and last equation
    variable paper_authors {B. Tutuianu, F. Dartu and L. Pileggi}
    variable paper_title {An Explicit RC-Circuit Delay Approximation Based on the First Three Moments of the Impulse Response}
    variable paper_sections {2 1 7 3 8 11 3.1 12 16 3.2 17 22 4 23 28 5.1 29 35 5.2 36 39}

    variable titles {
        elmore_td "T_D itself (alpha 0.5 only)"
        elmore    "single pole with time constant T_D"
        pade      "two-pole Pade root (stable nodes)"
        two_pole  "stable two-pole root"
        tnr       "stable two-pole, explicit tNR"
    }

    # key lines wrap at this width
    variable key_width 100
}

# One or more equations of the paper, with their section, for example
# "equations 34 and 35 ([1] section 5.1)"
proc vemora::study::cite {args} {
    variable paper_sections
    if {[llength $args] == 0} {
        vemora::error 1817 "no equation of \[1\] to cite."
    }
    set sections {}
    foreach number $args {
        set section {}
        if {[regexp {^[1-9][0-9]*$} $number]} {
            foreach {name first last} $paper_sections {
                if {$number >= $first && $number <= $last} {
                    set section $name
                }
            }
        }
        if {$section eq ""} {
            vemora::error 1817 "'$number' is not an equation of \[1\], which numbers them 1 to [lindex $paper_sections end]."
        }
        lappend sections $section
    }
    set sections [lsort -unique $sections]
    if {[llength $sections] > 1} {
        vemora::error 1818 "equations [join $args {, }] lie in sections [join $sections { and }] of \[1\] and are cited one at a time."
    }
    if {[llength $args] == 1} {
        set words "equation $args"
    } else {
        set words "equations [join [lrange $args 0 end-1] {, }] and [lindex $args end]"
    }
    return "$words (\[1\] section $sections)"
}

# A block of the report: title lines, then the table and its key, if any.
# KEY is a list of {terms meaning}.
proc vemora::study::block {title {table {}} {key {}}} {
    dict create title $title table $table key $key
}

proc vemora::study::report_text {blocks} {
    variable key_width
    set parts {}
    foreach block $blocks {
        set lines [dict get $block title]
        if {[llength [dict get $block table]] > 0} {
            lappend lines "" {*}[dict get $block table]
        }
        foreach entry [dict get $block key] {
            lassign $entry terms meaning
            lappend lines {*}[wrap "  [join $terms {, }]: $meaning" $key_width "    "]
        }
        lappend parts [join $lines \n]
    }
    return "[join $parts \n\n]\n"
}

# TEXT in lines of at most WIDTH where the words allow, the later ones
# starting with INDENT. A short group in parentheses, such as a citation,
# stays on one line.
proc vemora::study::wrap {text width indent} {
    regexp {^(\s*)(.*)$} $text -> lead rest
    set words [regexp -all -inline {\S+} $rest]
    set units {}
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[string index $word 0] eq "(" && [string index $word end] ne ")"} {
            set close [lsearch -regexp -start $index $words {\)[^a-z]*$}]
            if {$close > $index} {
                set group [join [lrange $words $index $close]]
                if {[string length $group] <= 24} {
                    set word $group
                    set index $close
                }
            }
        }
        lappend units $word
    }

    set lines {}
    set line $lead
    set fresh 1
    foreach unit $units {
        if {!$fresh && [string length "$line $unit"] > $width} {
            lappend lines $line
            set line $indent$unit
            continue
        }
        set line [expr {$fresh ? "$line$unit" : "$line $unit"}]
        set fresh 0
    }
    lappend lines $line
    return $lines
}

# Rows whose KEY is the string VALUE
proc vemora::study::matching {rows key value} {
    lmap row $rows {expr {[dict get $row $key] eq $value ? $row : [continue]}}
}

# Worst and median of KEY over the rows that have it, or - for none
proc vemora::study::cell {rows key} {
    set measured [having $rows $key]
    if {[llength $measured] == 0} {
        return [format "%19s" -]
    }
    format "%9.3g %9.3g" [dict get [worst $measured $key] $key] \
        [median [lmap row $measured {dict get $row $key}]]
}

# The worst KEY of ROWS to three digits, or - for no rows
proc vemora::study::worst_figure {rows key} {
    if {[llength $rows] == 0} {
        return -
    }
    format %.3g [dict get [worst $rows $key] $key]
}

# Column headings of a metric table: FIRST, nodes, then each alpha over its
# worst and median
proc vemora::study::metric_heading {first} {
    set header [format "%-10s %6s" $first nodes]
    set below [format "%-10s %6s" "" ""]
    foreach alpha [alphas] {
        append header [format " %19s" "alpha $alpha"]
        append below [format " %9s %9s" worst median]
    }
    list $header $below
}

# Worst and median error of every metric at every alpha
proc vemora::study::metric_lines {rows} {
    variable metrics
    set lines [metric_heading metric]
    foreach metric $metrics {
        set line [format "%-10s %6d" $metric [llength [having [where $rows alpha 0.5] ${metric}_pct]]]
        foreach alpha [alphas] {
            append line " " [cell [where $rows alpha $alpha] ${metric}_pct]
        }
        lappend lines $line
    }
    return $lines
}

# Key entries shared by the tables with alpha headings
proc vemora::study::alpha_key {} {
    list \
        {alpha {the crossing as a share of the swing, with the worst and the median error at it beneath}} \
        {{worst median} {the largest and the middle relative error over the nodes, %}} \
        {- {no figure at that alpha}}
}

# The driven bench's recommended metric, from its runs (through the ngspice
# cache) and its rule. Returns metric, share, corner and cells, or an empty
# metric with the reason the runs could not be had. A wrong corner or
# folder is the caller's error and fails.
proc vemora::study::recommendation {folder corner directory} {
    vemora::characterize::corner $corner
    cases $folder
    if {[catch {
        set input [vemora::senseamp::input_slew $corner]
        set driven [vemora::driven::run $folder $corner [dict get $input full_transition] $directory]
        set rows [dict get $driven rows]
        lassign [vemora::driven::recommend [vemora::driven::scores $rows] $vemora::driven::metrics] metric share
    } message]} {
        return [dict create metric {} reason $message corner $corner]
    }
    dict create metric $metric share $share corner $corner \
        cells [lsort -unique [lmap row $rows {dict get $row cell}]]
}

proc vemora::study::recommendation_block {recommendation} {
    variable key_width
    if {![dict exists $recommendation metric]} {
        vemora::error 1819 "the recommendation {$recommendation} has no metric entry."
    }
    set metric [dict get $recommendation metric]
    set bench "tclsh benches/driven.tcl"
    if {$metric eq ""} {
        if {![dict exists $recommendation reason] || [string trim [dict get $recommendation reason]] eq ""} {
            vemora::error 1819 "the recommendation names no metric and gives no reason."
        }
        set text "The metric is chosen on the driven nets behind the macro's dout drivers ($bench),\
            and those runs could not be had here."
        return [block [list "Recommended metric: none named yet" {*}[wrap "  $text" $key_width "  "] \
            "  [dict get $recommendation reason]"]]
    }

    if {$metric ni $vemora::driven::metrics} {
        vemora::error 1819 "the recommended metric '$metric' is not a driven metric ([join $vemora::driven::metrics {, }])."
    }
    foreach field {share corner cells} {
        if {![dict exists $recommendation $field]} {
            vemora::error 1819 "the recommendation of $metric has no $field."
        }
    }
    set share [dict get $recommendation share]
    if {![vemora::units::is_decimal $share] || $share < 0} {
        vemora::error 1819 "the recommendation of $metric has the share '$share', not a finite number of at least 0."
    }
    set bound [format "%g %% at a wire delay of %g ps or more, else %g ps" \
        [expr {100.0 * $vemora::driven::bound_fraction}] [expr {1e12 * $vemora::driven::split_seconds}] \
        [expr {1e12 * $vemora::driven::bound_seconds}]]
    set text [format "Its worst wire-delay error on the driven nets (%s, behind %s) is %.3f of its bound (%s),\
        the least of the metrics with a delay at every node. %s chooses it by the same rule and prints its figures.\
        The tables below take an ideal source and choose nothing." \
        [dict get $recommendation corner] [join [dict get $recommendation cells] " and "] $share $bound $bench]
    block [list "Recommended metric: $metric" {*}[wrap "  $text" $key_width "  "]]
}

# The report of the moment, step delay and ramp studies as blocks, with
# MACRO the Liberty header of the macro in use and RECOMMENDATION as
# returned by recommendation
proc vemora::study::report {macro study delays ramps recommendation} {
    variable paper_authors
    variable paper_title
    set blocks [list [block [list "Alphas [alphas] are the slew and delay points of [dict get $macro library]"]]]
    lappend blocks [block [list References "  \[1\] $paper_authors," "      \"$paper_title\""]]
    lappend blocks [recommendation_block $recommendation]
    lappend blocks {*}[moment_blocks $study]
    lappend blocks {*}[step_blocks [dict get $delays rows]]
    lappend blocks {*}[ramp_blocks [dict get $ramps rows]]
    return $blocks
}

proc vemora::study::moment_blocks {study} {
    set rows [dict get $study rows]
    set blocks {}

    # by case
    set lines [list [format "%-14s %6s %10s %10s %10s %10s" case nodes "m1 worst" "m1 median" "m2 worst" "m2 median"]]
    set names {}
    foreach row $rows {
        if {[dict get $row case] ni $names} {
            lappend names [dict get $row case]
        }
    }
    foreach name [concat $names all] {
        set group [expr {$name eq "all" ? $rows : [matching $rows case $name]}]
        lappend lines [format "%-14s %6d %10.3g %10.3g %10.3g %10.3g" $name [llength $group] \
            [dict get [worst $group m1_pct] m1_pct] \
            [median [lmap row $group {dict get $row m1_pct}]] \
            [dict get [worst $group m2_pct] m2_pct] \
            [median [lmap row $group {dict get $row m2_pct}]]]
    }
    lappend blocks [block {"Moments against the ngspice step integrals (relative error, %)"} $lines {
        {case {the case net}}
        {all {every case together}}
        {nodes {measured nodes, the source nodes left out}}
        {m1 {the first moment, as -m1, against the area above the ngspice step response, the integral of 1 - v}}
        {m2 {the second moment against the integral of t (1 - v)}}
        {{worst median} {the largest and the middle relative error over the nodes, %}}
    }]

    # by depth
    set lines [list [format "%-6s %6s %10s %10s" depth nodes "m1 worst" "m2 worst"]]
    foreach depth [lsort -integer -unique [lmap row $rows {dict get $row depth}]] {
        set group [matching $rows depth $depth]
        lappend lines [format "%-6d %6d %10.3g %10.3g" $depth [llength $group] \
            [dict get [worst $group m1_pct] m1_pct] \
            [dict get [worst $group m2_pct] m2_pct]]
    }
    lappend blocks [block {"By node depth (resistors from the driver)"} $lines {
        {depth {resistors between the node and the driver}}
        {nodes {measured nodes at that depth}}
        {{m1 m2} {the first and second moments against ngspice, as above}}
        {worst {the largest relative error over the nodes, %}}
    }]

    set left_out [dict get $study left_out]
    set lines [list "Left out (source nodes, no resistance to the ideal source): [llength $left_out]"]
    foreach item $left_out {
        lappend lines "  [join $item { }]"
    }
    lappend blocks [block $lines]
    return $blocks
}

proc vemora::study::step_blocks {rows} {
    variable metrics
    variable titles
    set alphas [alphas]
    set blocks {}

    set models [list \
        [list elmore_td "the Elmore delay T_D of [cite 1] as the 50 % delay, so alpha 0.5 only"] \
        {elmore {a single pole with time constant T_D}} \
        {pade {the root of the two-pole Pade ([1] section 3.1), on its stable nodes only}} \
        [list two_pole "the root of the stable two-pole of [cite 26 27 28]"] \
        [list tnr "the stable two-pole's explicit delay, t1 and one Newton step, [cite 34 35]"]]
    set key [concat {{metric {the delay model of the row}}} \
        {{nodes {measured nodes with a figure at alpha 0.5}}} [alpha_key] $models]
    lappend blocks [block {"Step delays against the ngspice crossings (relative error, %, worst and median)"} \
        [metric_lines $rows] $key]

    set key [concat {{depth {resistors between the node and the driver}}} \
        {{nodes {measured nodes at that depth}}} [alpha_key]]
    foreach metric $metrics {
        set lines [metric_heading depth]
        foreach depth [lsort -integer -unique [lmap row $rows {dict get $row depth}]] {
            set group [where $rows depth $depth]
            set line [format "%-10s %6d" "depth $depth" [llength [where $group alpha 0.5]]]
            foreach alpha $alphas {
                append line " " [cell [where $group alpha $alpha] ${metric}_pct]
            }
            lappend lines $line
        }
        lappend blocks [block [list "[dict get $titles $metric], by node depth"] $lines $key]
    }

    # the explicit claim
    set lines [list [format "%-6s %8s %10s %8s %10s %8s %10s" alpha inside worst outside worst clamped "no step"]]
    foreach alpha $alphas {
        set at [where $rows alpha $alpha]
        set inside [where $at in_domain 1]
        set outside [where $at in_domain 0]
        lappend lines [format "%-6s %8d %10s %8d %10s %8d %10d" $alpha \
            [llength $inside] [worst_figure $inside explicit_pct] \
            [llength $outside] [worst_figure $outside explicit_pct] \
            [llength [where $at clamped 1]] [llength [where $at stepped 0]]]
    }
    lappend blocks [block {"The explicit claim: |tNR - root| / root of the stable two-pole (%)"} $lines [list \
        {alpha {the crossing as a share of the swing}} \
        [list {inside outside} [format "nodes inside and outside the claim domain, where |k2/p2| e^(-p2 t) at the model's own root t is at most %g (1 - alpha)" $vemora::response::claim_share]] \
        {worst {the largest |tNR - root| / root of the nodes counted to its left, %}} \
        [list clamped "nodes whose t1 of [cite 34] is clamped to 0, because the logarithm's argument is not positive or t1 comes out negative"] \
        [list {{no step}} "nodes whose slope at t1 is not positive, so tNR stays at t1 without the Newton step of [cite 35]"] \
        {- {no node to take the worst of}}]]

    # model classes
    set nodes [where $rows alpha 0.5]
    set classes [list \
        "Pade unstable" [llength [matching $nodes pade_status unstable]] \
        "Pade oscillatory" [llength [matching $nodes pade_status oscillatory]] \
        "Pade with one pole (equal ratios)" [llength [where $nodes pade_order 1]] \
        "two-pole with one pole" [llength [where $nodes twopole_order 1]] \
        "two-pole with p2 < p1 (not reordered)" [llength [where $nodes p2_below_p1 1]]]
    set lines [lmap {label count} $classes {format "  %-40s %5d" $label $count}]
    lappend blocks [block [list "Model classes over [llength $nodes] measured nodes"] $lines [list \
        [list {{Pade unstable}} "the moment ratios are not monotonic (d2 < 0, [cite 15 16]), so one Pade pole is positive and the Pade gives no delay"] \
        {{{Pade oscillatory}} {the Pade poles are complex (d1^2 < 4 d2), and the Pade gives no delay}} \
        {{{Pade with one pole (equal ratios)}} {m0/m1, m1/m2 and m2/m3 are equal within rounding, as on a single RC, and the Pade keeps the pole -m0/m1}} \
        {{{two-pole with one pole}} {the stable two-pole keeps p1 alone with k2 = 0, on equal ratios or where p2 comes out 0}} \
        [list {{two-pole with p2 < p1 (not reordered)}} "[cite 26] gives a second pole below the first. The poles are kept in that order, because an exchange moves the negative residue onto the pole the explicit formula divides by."]]]
    return $blocks
}

proc vemora::study::ramp_blocks {rows} {
    variable ramp_factors
    variable key_width
    set alphas [alphas]
    set blocks {}

    set models [list {elmore_td elmore pade two_pole tnr} \
        "the models of the step delays under the saturated ramp of [cite 36], each delay taken from the ramp's own alpha crossing. tnr takes t1 and its Newton step from [cite 37 38 39]."]
    set key [concat {{metric {the delay model of the row}}} \
        {{nodes {node ramps with a figure at alpha 0.5, every measured node at each transition}}} \
        [alpha_key] [list $models]]
    lappend blocks [block {"Ramp delays against the ngspice crossings, all transitions (relative error, %, worst and median)"} \
        [metric_lines $rows] $key]
    set key [concat {{metric {the delay model of the row}}} \
        {{nodes {measured nodes with a figure at alpha 0.5}}} [alpha_key] \
        {{{elmore_td elmore pade two_pole tnr} {as in the table of all transitions}}}]
    foreach factor $ramp_factors {
        lappend blocks [block [list "Ramps of $factor times the case's largest Elmore delay"] \
            [metric_lines [where $rows factor $factor]] $key]
    }

    # the explicit claim
    set lines [list [format "%-6s %8s %10s %8s %10s %8s %8s %8s %8s" alpha inside worst outside worst clamped "no root" "no step" "ramp reg"]]
    foreach alpha $alphas {
        set at [where $rows alpha $alpha]
        set inside [having [where $at in_domain 1] explicit_pct]
        set outside [having [where $at in_domain 0] explicit_pct]
        lappend lines [format "%-6s %8d %10s %8d %10s %8d %8d %8d %8d" $alpha \
            [llength $inside] [worst_figure $inside explicit_pct] \
            [llength $outside] [worst_figure $outside explicit_pct] \
            [llength [where $at clamped 1]] [llength [where $at noroot 1]] \
            [llength [where $at stepped 0]] [llength [where $at region ramp]]]
    }
    lappend blocks [block {"The explicit claim under ramps: |tNR - root| / root of the stable two-pole, as delays (%)"} $lines [list \
        {alpha {the crossing as a share of the swing}} \
        [list {inside outside} [format "node ramps inside and outside the claim domain, where the second exponential's term of %s at the model's own root is at most %g (1 - alpha)" [cite 36] $vemora::response::claim_share]] \
        {worst {the largest |tNR - root| / root of the node ramps counted to its left, as delays, %}} \
        {clamped {node ramps whose t1 falls before the ramp's own crossing and is moved to it}} \
        [list {{no root}} "node ramps within the ramp where [cite 37] has no real root (p1 a > 1/e), so t1 is the ramp's own crossing"] \
        {{{no step}} {node ramps whose slope at t1 is not positive, so tNR stays at t1}} \
        [list {{ramp reg}} "node ramps in the ramp region, where the model reaches alpha before the ramp ends and the first line of [cite 36] holds"] \
        {- {no node ramp to take the worst of}}]]

    set ramp_key {
        {factor {the ramp's transition time as a multiple of the case's largest Elmore delay}}
        {alpha {the crossing as a share of the swing}}
    }

    # OpenSTA's form within the ramp
    set lines [list [format "%-8s %-6s %6s %10s %10s" factor alpha nodes worst median]]
    foreach factor $ramp_factors {
        foreach alpha $alphas {
            set group [having [where [where $rows factor $factor] alpha $alpha] p1_form_pct]
            if {[llength $group] == 0} {
                lappend lines [format "%-8s %-6s %6d %10s %10s" $factor $alpha 0 - -]
                continue
            }
            lappend lines [format "%-8s %-6s %6d %10.3g %10.3g" $factor $alpha [llength $group] \
                [dict get [worst $group p1_form_pct] p1_form_pct] \
                [median [lmap row $group {dict get $row p1_form_pct}]]]
        }
    }
    set title "[string toupper [cite 36] 0 0] with p1 in the second exponential (the dmp_ceff_two_pole form),\
        against the model's own ramp root, nodes whose crossing falls within the ramp (relative error of the delay, %)"
    lappend blocks [block [wrap $title $key_width ""] $lines [concat $ramp_key {
        {nodes {nodes whose model crosses alpha within the ramp}}
        {{worst median} {the largest and the middle relative error of the p1 form's delay against the model's own ramp root, %}}
        {- {no node}}
    }]]

    # OpenSTA's form after the ramp
    set lines [list [format "%-8s %-6s %6s %10s %10s %10s %10s" factor alpha nodes "worst" median "tNR worst" "tNR median"]]
    foreach factor $ramp_factors {
        foreach alpha $alphas {
            set group [having [where [where $rows factor $factor] alpha $alpha] flipped_pct]
            if {[llength $group] == 0} {
                lappend lines [format "%-8s %-6s %6d %10s %10s %10s %10s" $factor $alpha 0 - - - -]
                continue
            }
            lappend lines [format "%-8s %-6s %6d %10.3g %10.3g %10.3g %10.3g" $factor $alpha [llength $group] \
                [dict get [worst $group flipped_pct] flipped_pct] \
                [median [lmap row $group {dict get $row flipped_pct}]] \
                [dict get [worst $group explicit_pct] explicit_pct] \
                [median [lmap row $group {dict get $row explicit_pct}]]]
        }
    }
    set title "After the ramp: one Newton step from [cite 38] with the sign of the slope's second term\
        turned over (as in dmp_ceff_two_pole), beside the correct tNR, against the model's own root (%)"
    lappend blocks [block [wrap $title $key_width ""] $lines [concat $ramp_key [list \
        {nodes {nodes crossing after the ramp whose t1 is not clamped and whose turned-over slope at t1 is positive}} \
        {{worst median} {the largest and the middle relative error of the turned-over step against the model's own root, %}} \
        [list {{tNR worst} {tNR median}} "the same for the correct tNR of [cite 39]"] \
        {- {no node}}]]]
    return $blocks
}
