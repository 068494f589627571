#!/usr/bin/env tclsh
# The macro Liberty's dout transition against our driver's slew at the same loads
# (tclsh scripts/macro_transition.tcl)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require vemora

# our input slews: the fastest of the driver grid and one near the latch's own
set slews {5e-12 4e-11}
set macros {
    sram1k_dout_drv {sky130_sram_1kbyte_1rw1r_32x256_8 dout0}
    sram32_dout_drv {sram_1rw1r_32_256_8_sky130 dout0}
}

puts [format "%-16s %8s %-16s %-16s %-22s %-22s" cell "load fF" "macro rise ps" "macro fall ps" \
    "ours rise ps (5, 40)" "ours fall ps (5, 40)"]
foreach {cell source} $macros {
    lassign $source macro pin
    set path [vemora::characterize::macro_liberty $cell tt]
    set tables [dict get [vemora::liberty::read_tables $path $macro] arcs $pin]
    set arc [dict get $tables [lindex [dict keys $tables] 0]]
    set rise [dict get $arc rise_transition]
    set fall [dict get $arc fall_transition]
    set loads [dict get $rise index_2]

    set pairs {}
    foreach load $loads {
        foreach slew $slews {
            lappend pairs [list $slew $load]
        }
    }
    set ours [vemora::characterize::simulate $cell tt $pairs]
    for {set column 0} {$column < [llength $loads]} {incr column} {
        set load [lindex $loads $column]
        set macro_rise [lsort -real -unique [lmap row [dict get $rise values] {expr {[lindex $row $column] * 1e12}}]]
        set macro_fall [lsort -real -unique [lmap row [dict get $fall values] {expr {[lindex $row $column] * 1e12}}]]
        set our_rise {}
        set our_fall {}
        foreach slew $slews {
            set point [lindex $ours [lsearch -exact $pairs [list $slew $load]]]
            lappend our_rise [format %.1f [expr {[dict get $point rise_transition] * 1e12}]]
            lappend our_fall [format %.1f [expr {[dict get $point fall_transition] * 1e12}]]
        }
        puts [format "%-16s %8.3f %-16s %-16s %-22s %-22s" $cell [expr {$load * 1e15}] \
            [join [lmap value $macro_rise {format %.3g $value}] ", "] \
            [join [lmap value $macro_fall {format %.3g $value}] ", "] \
            [join $our_rise ", "] [join $our_fall ", "]]
    }
}
