package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_RUN_DIR) [file join $scratch run]
foreach name {VEMORA_STA VEMORA_JOBS} {
    unset -nocomplain env($name)
}
vemora::study::use_macro

set library [file join $root doc samples vemora_tt.lib]
set transitions {rise 88.08e-12 fall 88.08e-12}
set cases [lsort [glob -directory [file join $root tests cases] *.spef]]

proc case_tree {name} {
    vemora::rctree::build [lindex [vemora::spef::read [file join $::root tests cases $name.spef]] 0]
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc with_env {name value script} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    set ::env($name) $value
    try {
        uplevel 1 $script
    } finally {
        if {[llength $saved]} {
            set ::env($name) [lindex $saved 0]
        } else {
            unset ::env($name)
        }
    }
}

# One sta run of a view in a folder of its own; returns the log path
proc run_view {name tree view engine} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    dict for {file text} [vemora::opensta::view_files $tree $view $engine $name] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set here [pwd]
    cd $folder
    try {
        catch {exec [vemora::opensta::executable] -no_init -exit run.tcl > run.log 2>@1}
    } finally {
        cd $here
    }
    file join $folder run.log
}

proc row {kind share {case c}} {
    dict create case $case kind $kind share $share
}

# Judge

test dcalc-judge-1 {OpenSTA's delay of 39.9 ps is judged in ps and 40.1 ps in percent} -body {
    lmap pair {{39.9e-12 41.9e-12} {40.1e-12 42.1e-12}} {
        lassign [vemora::dcalc::judge {*}$pair] kind value share
        format "%s %.6f %.6f" $kind $value $share
    }
} -result {{ps 2.000000 0.500000} {pct 4.987531 0.498753}}

test dcalc-judge-2 {a point just past 10 % is past its bound and one just inside is not} -body {
    lmap ours {110.01e-12 109.99e-12 89.99e-12} {
        expr {[lindex [vemora::dcalc::judge 100e-12 $ours] 2] > 1.0}
    }
} -result {1 0 1}

test dcalc-judge-3 {a point just past 4 ps below 40 ps is past its bound and one just inside is not} -body {
    lmap ours {34.01e-12 33.99e-12 25.99e-12} {
        expr {[lindex [vemora::dcalc::judge 30e-12 $ours] 2] > 1.0}
    }
} -result {1 0 1}

test dcalc-judge-4 {a delay that is not a number fails} -body {
    lmap pair {{nan 1e-10} {1e-10 abc} {{} 1e-10} {1e-10 Inf}} {
        catch {vemora::dcalc::judge {*}$pair} message
        string range $message 0 10
    }
} -result {{ERROR 2901:} {ERROR 2901:} {ERROR 2901:} {ERROR 2901:}}

test dcalc-worst-1 {the worst row is picked by share with unequal values in both orders} -body {
    set rows [list [row pct 0.3 a] [row pct 0.7 b] [row ps 0.9 c]]
    list [dict get [vemora::dcalc::worst $rows pct] case] [dict get [vemora::dcalc::worst [lreverse $rows] pct] case] \
        [dict get [vemora::dcalc::worst $rows ps] case] [vemora::dcalc::worst [list [row pct 0.2]] ps]
} -result {b b c {}}

test dcalc-spread-1 {the signed worst is the greatest magnitude in both orders} -body {
    list [vemora::dcalc::spread {1.0 -3.0 2.0}] [vemora::dcalc::spread {2.0 -3.0 1.0}] [vemora::dcalc::spread {}]
} -result {{-3.0 2.0 3} {-3.0 2.0 3} {}}

test dcalc-relative-1 {a measured value that is zero, negative or text fails} -body {
    lmap pair {{1 0} {1 -2} {x 1} {1 {}}} {
        catch {vemora::dcalc::relative {*}$pair test} message
        string range $message 0 10
    }
} -result {{ERROR 2904:} {ERROR 2904:} {ERROR 2904:} {ERROR 2904:}}

test dcalc-rows-1 {rows pair our 50 % delays with OpenSTA's points node by node} -body {
    set points {{r 100e-12 1e-11} {s 150e-12 1e-11}}
    set ours {{r 0.5 105e-12} {r 0.9 200e-12} {s 0.5 120e-12}}
    lmap row [vemora::dcalc::rows {case c edge fall} $points $ours] {
        list [dict get $row node] [dict get $row pin] [dict get $row kind] [format %.3f [dict get $row value]]
    }
} -result {{r 1 pct 5.000} {s 0 pct 20.000}}

test dcalc-rows-2 {a point of OpenSTA's with no delay of ours fails} -body {
    vemora::dcalc::rows {case c edge fall} {{r 100e-12 1e-11} {t 150e-12 1e-11}} {{r 0.5 105e-12}}
} -returnCodes error -match glob -result {ERROR 2903: c: we have no delay at t *}

test dcalc-held-1 {a driver whose gate model is left out has no dcalc rows, and a corner with none left fails} -setup {
    rename vemora::gate::driver_verdict saved_driver_verdict
    proc vemora::gate::driver_verdict {cell corner} {
        expr {$cell in $::missing ? {miss {listed}} : {pass {}}}
    }
} -body {
    set result {}
    foreach ::missing {{} sram32_dout_drv {sram1k_dout_drv sram32_dout_drv}} {
        catch {vemora::dcalc::held_drivers {sram1k_dout_drv sram32_dout_drv} tt} message
        lappend result $message
    }
    return $result
} -cleanup {
    rename vemora::gate::driver_verdict {}
    rename saved_driver_verdict vemora::gate::driver_verdict
} -result {{sram1k_dout_drv sram32_dout_drv} sram1k_dout_drv {ERROR 2905: no dout driver's gate model is held at tt, so no dcalc row has a point.}}

# Logs

set single [case_tree single]
set single_view [vemora::opensta::driver_view $single sram1k_dout_drv $library $transitions]
set single_log [read_file [run_view single_log $single $single_view dmp_ceff_elmore]]

test opensta-log-1 {a clean driver-view log gives both edges at the driver pin and the sink} -body {
    set path [write_file clean.log $single_log]
    set result [vemora::opensta::parse_log $path $single_view clean]
    list [lsort [dict keys [dict get $result arrivals]]] [lsort [dict keys [dict get $result arrivals fall]]] \
        [lsort [dict keys [dict get $result arcs]]]
} -result {{fall rise} {drv/Z u1} {fall rise}}

foreach {name change pattern} {
    warning {string cat $single_log "Warning: something odd\n"} {ERROR 2806: run bad: OpenSTA said at line * Warning: something odd}
    error {string cat "Error: 1 could not read\n" $single_log} {ERROR 2806: run bad: OpenSTA said at line 1 of *: Error: 1 could not read}
    missing {regsub -line -all {^.* u1 \(out\)$} $single_log {}} {ERROR 2808: run bad: no arrival at u1 on the path to u1 (rise) in *}
    text {regsub -line {^(\s+\S+\s+\S+\s+)\S+( v drv/Z .*)$} $single_log {\1NaN\2}} {ERROR 2807: run bad: the arrival at drv/Z is 'NaN', not a number *}
    no_path {regsub {vemora: path u1 fall\n} $single_log {}} {ERROR 2808: run bad: no path report for sink u1 (fall) in *}
    no_units {regsub {vemora: units\n} $single_log {}} {ERROR 2810: run bad: * holds no unit report.}
} {
    test opensta-log-$name "a log with the change '$name' fails" -body {
        set text [eval $change]
        if {$text eq $single_log} {
            error "the change left the log as it was"
        }
        vemora::opensta::parse_log [write_file $name.log $text] $single_view bad
    } -returnCodes error -match glob -result $pattern
}

test opensta-log-7 {an sta that exits non-zero fails the run and names it} -body {
    set path [write_file fake_sta.sh "#!/bin/sh\necho 'Error: no license'\nexit 1\n"]
    file attributes $path -permissions 0755
    with_env VEMORA_STA $path {
        vemora::opensta::run_all [list [list "sta single driver dmp_ceff_elmore tt" $single $single_view dmp_ceff_elmore]]
    }
} -returnCodes error -match glob -result {ERROR 1624: run sta single driver dmp_ceff_elmore tt: sta exited with status 1 (log *).}

test opensta-log-8 {a log that is missing fails} -body {
    vemora::opensta::parse_log [file join $scratch none.log] $single_view gone
} -returnCodes error -match glob -result {ERROR 2805: run gone left no log *}

test opensta-log-9 {path lines are read from the right, with or without a slew} -body {
    list [vemora::opensta::path_point "   0.27720    0.14747    0.14747 v drv/Z (sram1k_dout_drv)"] \
        [vemora::opensta::path_point "                         0.00000    0.00000 ^ input external delay"] \
        [vemora::opensta::path_point "    0.14747    0.16126 ^ u1 (out)"] \
        [vemora::opensta::path_point "                                    0.16126   data arrival time"]
} -result {{drv/Z fall 0.14747 0.27720 0.14747} {} {u1 rise 0.16126 {} 0.14747} {}}

# Views

test opensta-view-1 {OpenSTA reads every case in the macro view and both driver views with no warning} -body {
    set jobs {}
    foreach path $cases {
        set name [file rootname [file tail $path]]
        set tree [case_tree $name]
        lappend jobs [list "sta $name macro" $tree [vemora::opensta::macro_view $tree tt] dmp_ceff_elmore]
        foreach cell {sram1k_dout_drv sram32_dout_drv} {
            lappend jobs [list "sta $name $cell" $tree [vemora::opensta::driver_view $tree $cell $library $transitions] dmp_ceff_elmore]
        }
    }
    set results [vemora::opensta::run_all $jobs]
    list [llength $results] [llength $cases]
} -result {39 13}

test opensta-view-2 {the driver view counts wire and pins once: report_net gives the case total} -body {
    set tree [case_tree balanced_2]
    set view [vemora::opensta::driver_view $tree sram1k_dout_drv $library $transitions]
    dict lappend view arcs "report_net -digits 6 [dict get $tree name]"
    set log [read_file [run_view report_net $tree $view dmp_ceff_elmore]]
    regexp {Pin capacitance: (\S+)} $log -> pins
    regexp {Wire capacitance: (\S+)} $log -> wire
    regexp {Total capacitance: (\S+)} $log -> total
    set case_total [expr {[tcl::mathop::+ {*}[dict values [dict get $tree wire_cap]]] + [tcl::mathop::+ {*}[dict values [dict get $tree pin_load]]]}]
    set spef [dict get [vemora::opensta::view_files $tree $view dmp_ceff_elmore t] net.spef]
    list [expr {abs($total * 1e-12 - $case_total) < 1e-6 * $case_total}] \
        [expr {abs($pins + $wire - $total) < 2e-6}] [regexp {\*L [0-9]} $spef]
} -result {1 1 0}

test opensta-view-3 {a sink that is not an instance pin has no port name and fails} -body {
    set tree [case_tree single]
    dict set tree pins [list [list drv:Z O 0.0] [list loose I 1e-15]]
    vemora::opensta::driver_view $tree sram1k_dout_drv $library $transitions
} -returnCodes error -match glob -result {ERROR 2802: net dout0: sink loose is not an instance pin*}

test opensta-sample-1 {the committed macro-view SPEF of single is the one written now} -body {
    set tree [case_tree single]
    set written [dict get [vemora::opensta::view_files $tree [vemora::opensta::macro_view $tree tt] dmp_ceff_elmore t] net.spef]
    expr {$written eq [read_file [file join $root doc samples single_macro.spef]]}
} -result 1

# Hand check: with the wire resistance at zero, OpenSTA's driver delay is the
# bilinear lookup of our table at the net's total capacitance.
test opensta-hand-1 {single with no wire resistance: OpenSTA's driver delay is our table at the total, within 0.1 ps} -body {
    set net [lindex [vemora::spef::read [file join $root tests cases single.spef]] 0]
    # the writer refuses a 0 ohm short, so 1 uohm stands in (R C is 4e-20 s)
    dict set net resistors [lmap resistor [dict get $net resistors] {lreplace $resistor 3 3 1e-6}]
    set tree [vemora::rctree::build $net]
    set view [vemora::opensta::driver_view $tree sram1k_dout_drv $library $transitions]
    set result [lindex [vemora::opensta::run_all [list [list "sta single r0" $tree $view dmp_ceff_elmore]]] 0]

    set total [expr {[tcl::mathop::+ {*}[dict values [dict get $tree wire_cap]]] + [tcl::mathop::+ {*}[dict values [dict get $tree pin_load]]]}]
    set arc [dict get [vemora::liberty::read_tables $library sram1k_dout_drv] arcs Z]
    set arc [dict get $arc [lindex [dict keys $arc] 0]]
    set problems {}
    foreach edge {fall rise} {
        set table [dict get $arc cell_$edge]
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set slew 88.08e-12
        set i [expr {[lsearch -bisect -real $slews $slew]}]
        set j [expr {[lsearch -bisect -real $loads $total]}]
        lassign [lrange $slews $i $i+1] x1 x2
        lassign [lrange $loads $j $j+1] y1 y2
        set values [dict get $table values]
        set v11 [lindex $values $i $j]
        set v12 [lindex $values $i $j+1]
        set v21 [lindex $values $i+1 $j]
        set v22 [lindex $values $i+1 $j+1]
        set u [expr {($slew - $x1) / ($x2 - $x1)}]
        set w [expr {($total - $y1) / ($y2 - $y1)}]
        set hand [expr {(1 - $u) * (1 - $w) * $v11 + (1 - $u) * $w * $v12 + $u * (1 - $w) * $v21 + $u * $w * $v22}]
        set sta [lindex [dict get $result arrivals $edge drv/Z] 0]
        if {abs($sta - $hand) > 0.1e-12} {
            lappend problems [format "%s: OpenSTA %.3f ps, by hand %.3f ps" $edge [expr {$sta * 1e12}] [expr {$hand * 1e12}]]
        }
    }
    join $problems \n
} -result {}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
