# Explicit-claim bench: tNR against the stable two-pole model's own root,
# inside and outside the claim domain, and every model against ngspice
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

# The worst KEY over the rows that have one, as the figure NAME, with a note
# naming its node. Returns the rows measured.
proc pick {name rows key what} {
    upvar 1 figures figures notes notes
    set measured [vemora::study::having $rows $key]
    set worst [vemora::study::worst $measured $key]
    lappend figures $name [dict get $worst $key]
    set note "$name: [llength $measured] $what, worst at [dict get $worst case] [dict get $worst node]"
    if {[dict exists $worst factor]} {
        append note " tt [dict get $worst factor] T_D"
    }
    lappend notes $note
    return $measured
}

# figure names by input: the claim inside and outside the domain, then each
# model against ngspice or, for the two OpenSTA forms, against the model
set names {
    step {
        inside explicit_step_%s_pct outside explicit_outside_%s_pct what nodes
        metrics {elmore elmore_step pade pade_step two_pole twopole_step tnr tnr_step elmore_td elmore_td_step}
    }
    ramp {
        inside explicit_ramp_%s_pct outside explicit_ramp_outside_%s_pct what {node ramps}
        metrics {elmore elmore_ramp pade pade_ramp two_pole twopole_ramp tnr tnr_ramp elmore_td elmore_td_ramp
            p1_form p1_form_ramp flipped flipped_slope_ramp}
    }
}

if {[catch {
    vemora::study::use_macro
    set cases [file join $root tests cases]
    set inputs [list step [dict get [vemora::study::delay_study $cases] rows] \
        ramp [dict get [vemora::study::ramp_study $cases] rows]]
    set figures {}
    set notes {}
    foreach {input rows} $inputs {
        set what [dict get $names $input what]
        foreach alpha [vemora::study::alphas] {
            set tag a[format %02d [expr {round(100 * $alpha)}]]
            set at [vemora::study::where $rows alpha $alpha]

            set inside [vemora::study::where $at in_domain 1]
            set outside [vemora::study::where $at in_domain 0]
            pick [format [dict get $names $input inside] $tag] $inside explicit_pct $what
            pick [format [dict get $names $input outside] $tag] $outside explicit_pct $what

            # A metric a model gives at no node of this alpha (T_D away from
            # 0.5, or no node after the ramp at 0.1) has no figure.
            foreach {metric name} [dict get $names $input metrics] {
                if {[llength [vemora::study::having $at ${metric}_pct]]} {
                    pick ${name}_${tag}_pct $at ${metric}_pct $what
                }
            }

            set counts [list "[llength $inside] inside the claim domain" "[llength $outside] outside"]
            foreach {label key value} {"t1 clamped" clamped 1 "no root of eq. 37" noroot 1 "no Newton step" stepped 0 "within the ramp" region ramp} {
                if {[llength $at] && [dict exists [lindex $at 0] $key]} {
                    lappend counts "$label [llength [vemora::study::where $at $key $value]]"
                }
            }
            lappend notes "$input at alpha $alpha: [join $counts {, }]"
        }
    }

    # The claim behind driver resistances across the range of the design review.
    # The driver pin is a measured node here, and one that a direct share of
    # the step puts past alpha at t = 0 has no relative figure.
    foreach resistance {1400 3000 4700} {
        set claim [vemora::study::claim_rows [file join $root tests cases] $resistance]
        foreach alpha [vemora::study::alphas] {
            set tag a[format %02d [expr {round(100 * $alpha)}]]
            set at [vemora::study::where $claim alpha $alpha]
            set inside [vemora::study::having [vemora::study::where $at in_domain 1] explicit_pct]
            set outside [vemora::study::having [vemora::study::where $at in_domain 0] explicit_pct]
            set name explicit_rd${resistance}_${tag}_pct
            set worst [vemora::study::worst $inside explicit_pct]
            lappend figures $name [dict get $worst explicit_pct]
            set note "$name: [llength $inside] nodes, worst at [dict get $worst case] [dict get $worst node]"
            if {[llength $outside]} {
                set far [vemora::study::worst $outside explicit_pct]
                append note "; outside the domain [llength $outside] nodes, worst [format %.3g [dict get $far explicit_pct]] % at [dict get $far case] [dict get $far node]"
            }
            append note "; [llength [vemora::study::where $at at_start 1]] past alpha at t = 0"
            lappend notes $note
        }
    }
} message]} {
    puts stderr "explicit bench: $message"
    exit 1
}

foreach {name value} $figures {
    puts [vemora::study::figure $name $value]
}
foreach note $notes {
    puts "# $note"
}
