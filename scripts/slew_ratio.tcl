#!/usr/bin/env tclsh
# 10-90 % against 20-80 % slew of one buf_1 output edge pair (tclsh scripts/slew_ratio.tcl)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require vemora

set cell sky130_fd_sc_hd__buf_1
set corner tt
set transition 1.2e-10
set load 1.93e-14
set directory [file join $::vemora::root build slew_ratio]

set state [vemora::characterize::start $cell $corner $directory]
set header [dict get $state header]
set vdd [dict get $state vdd]
set half [expr {max([vemora::liberty::full_transition $header $transition rise],
    [vemora::liberty::full_transition $header $transition fall])
    + [vemora::characterize::settle_at [dict get $state settle] $load]}]
lassign [vemora::characterize::load_deck $cell $corner [dict get $state netlist] $header \
    $transition $load $half] deck times

# the same deck with the 20 to 80 % slew of each output edge measured too
set extra {}
foreach edge {rise fall} {
    set from [vemora::characterize::level [expr {$edge eq "rise" ? 0.2 : 0.8}] $vdd]
    set to [vemora::characterize::level [expr {$edge eq "rise" ? 0.8 : 0.2}] $vdd]
    lappend extra ".meas tran ${edge}_slew_20_80 trig v(z) val=$from $edge=1 targ v(z) val=$to $edge=1"
}
if {[regsub -line {^\.end$} $deck "[join $extra \n]\n.end" deck] != 1} {
    puts stderr "vemora: the load deck has no .end line"
    exit 1
}
set measures [vemora::spice::run $deck -name "slew_ratio $cell"]
set point [vemora::characterize::load_point $measures $times $header $vdd $load \
    [dict get $state leakage] "slew_ratio $cell"]

puts [format "%s at %s, input %.4g ps (10-90 %%), load %.4g fF" $cell $corner \
    [expr {$transition * 1e12}] [expr {$load * 1e15}]]
foreach edge {rise fall} {
    set wide [dict get $point ${edge}_transition]
    set narrow [dict get $measures ${edge}_slew_20_80]
    puts [format "output %s: 10-90 %% %.2f ps, 20-80 %% %.2f ps, ratio %.3f (straight ramp 1.333)" \
        $edge [expr {$wide * 1e12}] [expr {$narrow * 1e12}] [expr {$wide / $narrow}]]
}
