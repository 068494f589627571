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
} message]} {
    puts stderr "study: $message"
    exit 1
}
puts -nonewline $text
