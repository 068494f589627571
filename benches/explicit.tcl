# Explicit-claim bench: tNR against the stable two-pole model's own root,
# inside and outside the claim domain, and every model against ngspice
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

if {[catch {
    vemora::study::use_macro
    set study [vemora::study::delay_study [file join $root tests cases]]
    set rows [dict get $study rows]
    set figures {}
    set notes {}
    foreach alpha [vemora::study::alphas] {
        set tag a[format %02d [expr {round(100 * $alpha)}]]
        set at [vemora::study::where $rows alpha $alpha]

        set inside [vemora::study::where $at in_domain 1]
        set outside [vemora::study::where $at in_domain 0]
        foreach {name group} [list explicit_step_${tag}_pct $inside explicit_outside_${tag}_pct $outside] {
            set measured [vemora::study::having $group explicit_pct]
            set worst [vemora::study::worst $measured explicit_pct]
            lappend figures $name [dict get $worst explicit_pct]
            lappend notes "$name: [llength $measured] nodes, worst at [dict get $worst case] [dict get $worst node]"
        }

        # models against ngspice
        foreach {name metric} {elmore elmore pade pade twopole two_pole tnr tnr elmore_td elmore_td} {
            set measured [vemora::study::having $at ${metric}_pct]
            if {[llength $measured] == 0} {
                continue
            }
            set worst [vemora::study::worst $measured ${metric}_pct]
            lappend figures ${name}_step_${tag}_pct [dict get $worst ${metric}_pct]
            lappend notes "${name}_step_${tag}_pct: [llength $measured] nodes, worst at [dict get $worst case] [dict get $worst node]"
        }
        set clamped [llength [vemora::study::where $at clamped 1]]
        set unstepped [llength [vemora::study::where $at stepped 0]]
        lappend notes "alpha $alpha: [llength $inside] nodes inside the claim domain, [llength $outside] outside, t1 clamped on $clamped, no Newton step on $unstepped"
    }

    # saturated ramps at each transition factor, pooled
    set ramp [vemora::study::ramp_study [file join $root tests cases]]
    set ramp_rows [dict get $ramp rows]
    foreach alpha [vemora::study::alphas] {
        set tag a[format %02d [expr {round(100 * $alpha)}]]
        set at [vemora::study::where $ramp_rows alpha $alpha]

        set inside [vemora::study::where $at in_domain 1]
        set outside [vemora::study::where $at in_domain 0]
        foreach {name group} [list explicit_ramp_${tag}_pct $inside explicit_ramp_outside_${tag}_pct $outside] {
            set measured [vemora::study::having $group explicit_pct]
            set worst [vemora::study::worst $measured explicit_pct]
            lappend figures $name [dict get $worst explicit_pct]
            lappend notes "$name: [llength $measured] node ramps, worst at [dict get $worst case] [dict get $worst node] tt [dict get $worst factor] T_D"
        }

        foreach {name metric} {elmore elmore pade pade twopole two_pole tnr tnr elmore_td elmore_td p1_form p1_form flipped flipped} {
            set measured [vemora::study::having $at ${metric}_pct]
            if {[llength $measured] == 0} {
                continue
            }
            set worst [vemora::study::worst $measured ${metric}_pct]
            set figure ${name}_ramp_${tag}_pct
            if {$metric eq "flipped"} {
                set figure flipped_slope_ramp_${tag}_pct
            }
            lappend figures $figure [dict get $worst ${metric}_pct]
            lappend notes "$figure: [llength $measured] node ramps, worst at [dict get $worst case] [dict get $worst node] tt [dict get $worst factor] T_D"
        }
        set counts {}
        foreach {label key value} {"t1 clamped" clamped 1 "no root of eq. 37" noroot 1 "no Newton step" stepped 0 "ramp region" region ramp} {
            lappend counts "$label [llength [vemora::study::where $at $key $value]]"
        }
        lappend notes "ramps at alpha $alpha: [llength $inside] inside the claim domain, [llength $outside] outside; [join $counts {, }]"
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
