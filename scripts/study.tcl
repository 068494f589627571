# The study: moments, step and ramp delays of every case against ngspice, as tables
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set cases [file join $root tests cases]
if {[catch {
    set macro [vemora::study::use_macro]
    set study [vemora::study::moment_study $cases]
    set delays [vemora::study::delay_study $cases]
    set ramps [vemora::study::ramp_study $cases]

    # The driven bench's runs and rule name the metric. Its ngspice runs
    # come from the cache after the first time, but the delays on the
    # rebuilt root waveforms take most of this script's time.
    set recommendation [vemora::study::recommendation $cases tt [file join $root build study driven tt]]
    set text [vemora::study::report_text [vemora::study::report $macro $study $delays $ramps $recommendation]]

    # each case for OpenSTA as the integrator reads it (macro) and behind
    # each dout driver of our library, with dmp_ceff_elmore
    set library [file join $root build lib tt vemora.lib]
    set transition [dict get [vemora::senseamp::input_slew tt] full_transition]
    set header [vemora::liberty::read_header $library]
    set transitions [dict create rise [vemora::liberty::slew $header $transition rise] \
        fall [vemora::liberty::slew $header $transition fall]]
    foreach base [vemora::study::cases $cases] {
        set tree [vemora::rctree::build [lindex [vemora::spef::read $base.spef] 0]]
        set views [dict create macro [vemora::opensta::macro_view $tree tt]]
        foreach cell $vemora::driven::cells {
            dict set views $cell [vemora::opensta::driver_view $tree $cell $library $transitions]
        }
        vemora::opensta::write_views $tree $views dmp_ceff_elmore [file join $root build study opensta [file tail $base]]
    }
} message]} {
    puts stderr "study: $message"
    exit 1
}
puts -nonewline $text
