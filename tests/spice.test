package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

set cases [file join $root tests cases spice]

# scratch folder, cache and worker folders outside the tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_CACHE) [file join $scratch cache]
set env(VEMORA_RUN_DIR) [file join $scratch run]
foreach name {VEMORA_NGSPICE VEMORA_JOBS} {
    unset -nocomplain env($name)
}
set real_ngspice [lindex [auto_execok ngspice] 0]

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A stand-in for ngspice. It answers -v with the given line and runs body
# for everything else.
proc fake_ngspice {name version body} {
    set path [write_file $name "#!/bin/sh\nif \[ \"\$1\" = -v \]; then\n$version\n  exit 0\nfi\n$body\n"]
    file attributes $path -permissions 0755
    return $path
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

proc rc_deck {title ohms {extra ""}} {
    return "$title\nR1 in out $ohms\nC1 out 0 100f\nVin in 0 dc 1\n.tran 1p 2n 0 5p uic\n.meas tran t50 when v(out)=0.5 cross=1\n$extra.end\n"
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc tran_line {deck} {
    regexp -line {^\.tran .*$} $deck line
    return $line
}

# Node names

test spice-node-name-1 {SPEF names map to deck node names} -body {
    list [vemora::spice::node_name {sram0:dout0[0]}] [vemora::spice::node_name dout0:12] \
        [vemora::spice::node_name U1:A] [vemora::spice::node_name net_2]
} -result {sram0_dout0_0_ dout0_12 u1_a net_2}

# Values

test spice-value-1 {suffixes, unit letters and exponents} -body {
    lmap text {1k 2.5f 1meg 3e-15 10fF 1MEG 5m 2.2KOhm 1.5P 1e3 -2 .5n 7} {
        format %.6g [vemora::spice::parse_value $text]
    }
} -result {1000 2.5e-15 1e+06 3e-15 1e-14 1e+06 0.005 2200 1.5e-12 1000 -2 5e-10 7}

test spice-value-2 {garbled values are refused} -body {
    lmap text {abc 1k2 {} 1.2.3 k1 1e} {
        catch {vemora::spice::parse_value $text}
    }
} -result {1 1 1 1 1 0}

# RC netlists

test spice-read-1 {values of every notation come out in SI} -body {
    set rc [vemora::spice::read_rc [file join $cases suffix.rc.sp]]
    lmap element [concat [dict get $rc resistors] [dict get $rc capacitors]] {
        format %.6g [lindex $element end]
    }
} -result {1000 1e+06 2200 2.5e-15 3e-15 1e-14 1.5e-12}

test spice-read-2 {loads join the capacitors when a load file is given} -body {
    set rc [vemora::spice::read_rc [file join $cases single_rc.rc.sp] [file join $cases single_rc.load.sp]]
    list [dict get $rc driver] [dict get $rc nodes] [lmap c [dict get $rc capacitors] {lindex $c 0}] \
        [dict get $rc source_nodes]
} -result {drv {drv out} {C1 Cpin_out} drv}

test spice-read-3 {without a load file only the wire capacitors are read} -body {
    set rc [vemora::spice::read_rc [file join $cases single_rc.rc.sp]]
    lmap c [dict get $rc capacitors] {lindex $c 0}
} -result {C1}

test spice-read-4 {continuation lines and inline comments} -body {
    set path [write_file continued.rc.sp "* continued\n*|DRIVER d\nR1 d\n+ a 10 \$ trunk\nC1 a 0 1f ; pin\n"]
    set rc [vemora::spice::read_rc $path]
    list [dict get $rc resistors] [dict get $rc capacitors]
} -result {{{R1 d a 10.0}} {{C1 a 1e-15}}}

test spice-read-5 {a 0 ohm short ties its node to the source, 1 ohm does not} -body {
    set rc [vemora::spice::read_rc [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    list [dict get $rc nodes] [dict get $rc source_nodes]
} -result {{drv pad a b c} {drv pad}}

test spice-read-6 {the smallest positive capacitor is accepted} -body {
    set path [write_file tiny_cap.rc.sp "* tiny_cap\n*|DRIVER drv\nR1 drv a 1k\nC1 a 0 1e-30\n"]
    dict get [vemora::spice::read_rc $path] capacitors
} -result {{C1 a 1e-30}}

foreach {name file code message} {
    1  nothere.rc.sp       1601 {RC netlist *nothere.rc.sp does not exist.}
    2  no_driver.rc.sp     1602 {RC netlist *no_driver.rc.sp has no \*|DRIVER line.}
    3  two_drivers.rc.sp   1603 {*two_drivers.rc.sp:3 names a second driver a (the driver is already drv).}
    4  bad_element.rc.sp   1604 {*bad_element.rc.sp:4: cannot parse element line 'L1 a b 1n'.}
    5  bad_value.rc.sp     1604 {*bad_value.rc.sp:3: cannot parse value '1k2' of R1.}
    6  coupling_cap.rc.sp  1604 {*coupling_cap.rc.sp:5: capacitor C1 between a and b is not grounded.}
    7  zero_cap.rc.sp      1605 {*zero_cap.rc.sp:4: capacitor C1 has non-positive value 0.}
    8  negative_res.rc.sp  1606 {*negative_res.rc.sp:3: resistor R1 has negative value -1.}
    9  ground_res.rc.sp    1607 {*ground_res.rc.sp:4: resistor R2 ties node a to ground.}
    10 lone_driver.rc.sp   1608 {driver pin of *lone_driver.rc.sp is on no element.}
    11 floating.rc.sp      1609 {RC netlist *floating.rc.sp: no resistor path from driver drv to c, d.}
    12 loop.rc.sp          1610 {RC netlist *loop.rc.sp has a loop through resistor R*}
} {
    test spice-refuse-$name "read_rc refuses $file" -body {
        list [catch {vemora::spice::read_rc [file join $cases $file]} message] $::errorCode $message
    } -match glob -result [list 1 [list VEMORA $code] "ERROR $code: $message"]
}

test spice-refuse-13 {a missing load file is refused} -body {
    vemora::spice::read_rc [file join $cases single_rc.rc.sp] [file join $cases nothere.load.sp]
} -returnCodes error -match glob -result {ERROR 1601: RC netlist *nothere.load.sp does not exist.}

# Elmore

test spice-elmore-1 {hand calculation on a two-branch tree} -body {
    set rc {driver d nodes {d a b c}
        resistors {{R1 d a 100} {R2 a b 200} {R3 a c 300}}
        capacitors {{C1 a 1e-15} {C2 b 2e-15} {C3 c 3e-15}} source_nodes d}
    dict map {node delay} [vemora::spice::elmore $rc] {format %.6g $delay}
} -result {d 0 a 6e-13 b 1e-12 c 1.5e-12}

test spice-elmore-2 {element order does not change the result} -body {
    set rc {driver d nodes {d c b a}
        resistors {{R3 c a 300} {R2 b a 200} {R1 a d 100}}
        capacitors {{C3 c 3e-15} {C2 b 2e-15} {C1 a 1e-15}} source_nodes d}
    dict map {node delay} [vemora::spice::elmore $rc] {format %.6g $delay}
} -result {d 0 c 1.5e-12 b 1e-12 a 6e-13}

test spice-elmore-3 {a node behind a short has the delay of its neighbour} -body {
    set rc [vemora::spice::read_rc [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    dict map {node delay} [vemora::spice::elmore $rc] {format %.6g $delay}
} -result {drv 0 pad 0 a 2.1e-12 b 2.1e-12 c 2e-15}

# Kit corners

test spice-corner-1 {tt gives its parameters and absolute includes that exist} -body {
    set lines [vemora::spice::corner_lines tt]
    set params [lsearch -all -inline $lines .param*]
    set includes [lsearch -all -inline $lines .include*]
    list [lindex $params 0] [llength $params] [expr {[llength $includes] > 5}] \
        [llength [lsearch -all -inline -not $lines {.[pi]*}]] \
        [lsort -unique [lmap line $includes {file exists [lindex $line 1]}]] \
        [lsort -unique [lmap line $includes {file pathtype [lindex $line 1]}]] \
        [expr {[lsearch -glob $includes */continuous/models_fet.spice] >= 0}]
} -result {{.param MC_MM_SWITCH=0} 5 1 0 1 absolute 1}

test spice-corner-2 {each corner reads its own section} -body {
    list [expr {[lsearch -glob [vemora::spice::corner_lines ss] */corners/ss.spice] >= 0}] \
        [expr {[lsearch -glob [vemora::spice::corner_lines ss] */corners/tt.spice] >= 0}]
} -result {1 0}

test spice-corner-3 {an unknown corner is refused} -body {
    vemora::spice::corner_lines nokit
} -returnCodes error -match glob -result {ERROR 1612: corner nokit is not a section of */sky130.lib.spice.}

test spice-corner-4 {a kit without the combined library is refused} -body {
    with_env PDK_ROOT [file join $scratch nopdk] {
        vemora::spice::corner_lines tt
    }
} -returnCodes error -match glob -result {ERROR 1611: kit model library */nopdk/sky130A/libs.tech/combined/sky130.lib.spice does not exist.}

# Logs

test spice-log-1 {a committed log with a failed measure fails and names it} -body {
    vemora::spice::parse_log [file join $cases failed_measure.log] {t50_out t50_never} single_rc
} -returnCodes error -match glob -result {ERROR 1625: run single_rc failed at measure t50_never: 'Error: measure  t50_never  when(WHEN) : out of interval' (log */failed_measure.log).}

test spice-log-2 {values, names in lower case and the start of an integral} -body {
    set path [write_file good.log "\nT50_Out             =   6.93147e-11\narea_out            =   9.99898e-11 from=  1.00000e-14 to=  3.00000e-09\n"]
    vemora::spice::parse_log $path {t50_out area_out}
} -result {t50_out 6.93147e-11 area_out 9.99898e-11 area_out.from 1e-14}

test spice-log-7 {a trig time is kept beside the measure, and a garbled one fails} -body {
    set path [write_file trig.log "d10_x               =  1.952270e-12 targ=  2.879970e-12 trig=  9.277004e-13\n"]
    set bad [write_file bad_trig.log "d10_x               =  1.952270e-12 targ=  2.879970e-12 trig=  nan\n"]
    list [vemora::spice::parse_log $path {d10_x}] [catch {vemora::spice::parse_log $bad {d10_x} single_rc} message] $message
} -match glob -result {{d10_x 1.95227e-12 d10_x.trig 9.277004e-13} 1 {ERROR 1627: run single_rc: measure d10_x has non-numeric trig= value 'nan'*}}

test spice-log-3 {a declared measure missing from the log fails} -body {
    set path [write_file short.log "t50_out = 6.9e-11\n"]
    vemora::spice::parse_log $path {t50_out t90_out} single_rc
} -returnCodes error -match glob -result {ERROR 1626: run single_rc: measure t90_out is missing (log */short.log).}

test spice-log-4 {a non-numeric value fails} -body {
    set path [write_file nan.log "t50_out = nan\n"]
    vemora::spice::parse_log $path {t50_out} single_rc
} -returnCodes error -match glob -result {ERROR 1627: run single_rc: measure t50_out has non-numeric value 'nan' (log */nan.log).}

test spice-log-5 {a missing log fails} -body {
    vemora::spice::parse_log [file join $scratch none.log] {t50_out} single_rc
} -returnCodes error -match glob -result {ERROR 1625: run single_rc left no log */none.log.}

test spice-log-6 {a lower-case "error =" of a model dump is not an error line} -body {
    set path [write_file dump.log "    lintnoi <<NAN, error = 7>>\nt50_out = 1e-11\n"]
    vemora::spice::parse_log $path {t50_out}
} -result {t50_out 1e-11}

test spice-measures-1 {every form of measure line is declared, in lower case} -body {
    vemora::spice::deck_measures "t\n.meas tran T10 when v(a)=0.1\n.MEASURE TRAN t20 when v(a)=0.2\n  meas tran t30=x\n* .meas tran no\n"
} -result {t10 t20 t30}

# Runner

test spice-run-1 {a run returns its measures and leaves a whole cache entry} -body {
    set deck [rc_deck "run one" 1k]
    set results [vemora::spice::run $deck]
    set entry [file join $env(VEMORA_CACHE) [vemora::spice::cache_key $deck]]
    list [close_to [dict get $results t50] [expr {1e-10 * log(2)}] 1e-3] \
        [lsort [glob -tails -directory $entry *]] \
        [glob -nocomplain -directory $env(VEMORA_CACHE) tmp-*] \
        [file exists [file join $env(VEMORA_RUN_DIR) p[pid]]]
} -result {1 {deck.sp results run.log} {} 0}

test spice-run-2 {a second run of the same deck does not start ngspice} -body {
    set deck [rc_deck "run two" 2k]
    set first [vemora::spice::run $deck]
    set failing [fake_ngspice failing.sh "  exec $real_ngspice -v" "exit 3"]
    with_env VEMORA_NGSPICE $failing {
        set second [vemora::spice::run $deck]
        set other [catch {vemora::spice::run [rc_deck "run two, not cached" 2k] -name other} message]
    }
    list [expr {$first eq $second}] $other $message
} -match glob -result {1 1 {ERROR 1624: run other: ngspice exited with status 3 (log */run/p*/w1/run.log).}}

test spice-run-3 {a measure that cannot be met fails the run, leaves no entry and keeps the worker folder} -body {
    set deck [rc_deck "run three" 1k ".meas tran never when v(out)=2 cross=1\n"]
    set status [catch {vemora::spice::run $deck -name unmet} message]
    set folder [file join $env(VEMORA_RUN_DIR) p[pid] w1]
    list $status $message [file exists [file join $env(VEMORA_CACHE) [vemora::spice::cache_key $deck]]] \
        [regexp {never} [exec cat [file join $folder run.log]]] \
        [string trim [lindex [split [string trim [exec cat [file join $folder .spiceinit]]] \n] 0]]
} -match glob -result {1 {ERROR 1625: run unmet failed at measure never: * (log */run/p*/w1/run.log).} 0 1 {set num_threads=1}}

test spice-run-4 {an unknown -option is refused} -body {
    vemora::spice::run [rc_deck "run four" 1k] -label x
} -returnCodes error -match glob -result {ERROR 1002: run: unknown option -label*}

test spice-jobs-1 {VEMORA_JOBS must be a positive integer} -body {
    lmap jobs {0 two 1.5} {
        with_env VEMORA_JOBS $jobs {
            catch {vemora::spice::run_all [list [rc_deck "jobs $jobs" 1k]]} message
        }
        set message
    }
} -result {{ERROR 1621: VEMORA_JOBS must be a positive integer, not '0'.} {ERROR 1621: VEMORA_JOBS must be a positive integer, not 'two'.} {ERROR 1621: VEMORA_JOBS must be a positive integer, not '1.5'.}}

test spice-jobs-2 {one job is enough} -body {
    with_env VEMORA_JOBS 1 {
        set results [vemora::spice::run_all [list [rc_deck "one job" 3k]]]
    }
    close_to [dict get [lindex $results 0] t50] [expr {3e-10 * log(2)}] 1e-3
} -result 1

test spice-run-all-1 {two workers return the results in deck order} -body {
    set decks {}
    foreach ohms {4k 1k 3k 2k 5k} {
        lappend decks [rc_deck "order $ohms" $ohms]
    }
    with_env VEMORA_JOBS 2 {
        set results [vemora::spice::run_all $decks]
    }
    lmap result $results {format %.3g [expr {[dict get $result t50] / (1e-13 * log(2))}]}
} -result {4e+03 1e+03 3e+03 2e+03 5e+03}

test spice-run-all-2 {one failing deck fails the batch and names itself} -body {
    set decks [list [rc_deck "batch a" 1.5k] [rc_deck "batch b" 1.5k ".meas tran never when v(out)=2 cross=1\n"] \
        [rc_deck "batch c" 2.5k] [rc_deck "batch d" 3.5k]]
    with_env VEMORA_JOBS 2 {
        list [catch {vemora::spice::run_all $decks -names {a b c d}} message] $message \
            [lsort [glob -tails -directory [file join $env(VEMORA_RUN_DIR) p[pid]] w*]]
    }
} -match glob -result {1 {ERROR 1625: run b failed at measure never: *} {w1 w2}}

# Two benches run side by side under signoff, each with its own pool.
test spice-run-all-4 {two processes with one run folder and cache keep their decks apart} -body {
    set script [write_file side_by_side.tcl [join [list \
        [list lappend auto_path [file join $root lib]] \
        {package require vemora} \
        [list proc rc_deck {title ohms {extra ""}} [info body rc_deck]] \
        {set decks {}} \
        {foreach ohms [lindex $argv 0] {lappend decks [rc_deck "side [lindex $argv 1] $ohms" $ohms]}} \
        {puts [lmap result [vemora::spice::run_all $decks] {format %.3g [expr {[dict get $result t50] / (1e-13 * log(2))}]}]}] \n]]
    with_env VEMORA_JOBS 2 {
        set first [open "|[list [info nameofexecutable] $script {1k 2k 3k 4k} a] 2>@1"]
        set second [open "|[list [info nameofexecutable] $script {5k 6k 7k 8k} b] 2>@1"]
    }
    list [string trim [read $first]] [string trim [read $second]] [catch {close $first}] [catch {close $second}]
} -result {{1e+03 2e+03 3e+03 4e+03} {5e+03 6e+03 7e+03 8e+03} 0 0}

test spice-run-all-3 {names must match the decks one to one} -body {
    vemora::spice::run_all [list [rc_deck "names" 1k]] -names {a b}
} -returnCodes error -result {ERROR 1628: run_all got 1 decks and 2 names.}

# Cache key

test spice-key-1 {a new content and size of an included file changes the key} -body {
    set model [write_file models/load.inc "* load\n.param rload=1k\n.include \"nested.inc\"\n"]
    set nested [write_file models/nested.inc "* nested\n.param cload=100f\n"]
    set deck [rc_deck "key one" {{rload}} ".include \"$model\"\n"]
    set first [vemora::spice::cache_key $deck]
    write_file models/load.inc "* load\n.param rload=10k\n.include \"nested.inc\"\n"
    set second [vemora::spice::cache_key $deck]
    write_file models/nested.inc "* nested\n.param cload=1000f\n"
    set third [vemora::spice::cache_key $deck]
    list [expr {$first ne $second}] [expr {$second ne $third}] [expr {$third eq [vemora::spice::cache_key $deck]}]
} -result {1 1 1}

test spice-key-2 {the ngspice version line enters the key} -body {
    set deck [rc_deck "key two" 1k]
    set first [vemora::spice::cache_key $deck]
    set other [fake_ngspice other_version.sh "  echo '** ngspice-99 : fake'" "exit 3"]
    with_env VEMORA_NGSPICE $other {
        set second [vemora::spice::cache_key $deck]
    }
    expr {$first ne $second}
} -result 1

test spice-key-3 {a relative include is refused} -body {
    vemora::spice::cache_key [rc_deck "key three" 1k ".include models/load.inc\n"]
} -returnCodes error -match glob -result {ERROR 1623: deck 'key three' includes models/load.inc by a relative path*}

test spice-key-4 {a missing include is refused} -body {
    vemora::spice::cache_key [rc_deck "key four" 1k ".lib \"[file join $scratch gone.lib]\" tt\n"]
} -returnCodes error -match glob -result {ERROR 1622: deck includes */gone.lib, which does not exist.}

test spice-key-5 {a changed template changes the key} -body {
    set rc [file join $cases single_rc.rc.sp]
    set load [file join $cases single_rc.load.sp]
    set channel [open [file join $root templates rc_step.sp]]
    set text [read $channel]
    close $channel
    set copy [write_file rc_step_copy.sp [string map {".option reltol=1e-5" ".option reltol=1e-5\n* copy"} $text]]
    expr {[vemora::spice::cache_key [vemora::spice::step_deck $rc $load]]
        ne [vemora::spice::cache_key [vemora::spice::step_deck $rc $load -template $copy]]}
} -result 1

test spice-key-6 {a killed run leaves no entry} -body {
    set pid_file [file join $scratch sleeper.pid]
    set sleeper [fake_ngspice sleeper.sh "  echo '** ngspice-45 : sleeper'" "echo \$\$ > $pid_file\nexec sleep 30"]
    set child [write_file child.tcl "lappend auto_path [list [file join $root lib]]\npackage require vemora\nvemora::spice::run \[lindex \$argv 0\]\n"]
    set deck [rc_deck "killed" 1k]
    with_env VEMORA_NGSPICE $sleeper {
        set key [vemora::spice::cache_key $deck]
        set child_pid [exec [info nameofexecutable] $child $deck &]
        for {set wait 0} {$wait < 200 && ![file exists $pid_file]} {incr wait} {
            after 50
        }
        after 100
        exec kill -KILL $child_pid
        set sleeper_pid [string trim [exec cat $pid_file]]
        exec kill -KILL $sleeper_pid
    }
    list [file exists [file join $env(VEMORA_CACHE) $key]] [glob -nocomplain -directory $env(VEMORA_CACHE) tmp-*]
} -result {0 {}}

# RC step truth

set single_rc [file join $cases single_rc.rc.sp]
set single_load [file join $cases single_rc.load.sp]

test spice-step-1 {single RC against its closed forms (0.1 %)} -body {
    set node [dict get [vemora::spice::step_truth $single_rc $single_load] nodes out]
    set rc 1e-10
    list [close_to [dict get $node area] $rc 1e-3] [close_to [dict get $node tarea] [expr {$rc * $rc}] 1e-3] \
        [close_to [dict get $node t50] [expr {$rc * log(2)}] 1e-3] \
        [close_to [dict get $node t10] [expr {$rc * log(1 / 0.9)}] 1e-3] \
        [close_to [dict get $node t90] [expr {$rc * log(10)}] 1e-3]
} -result {1 1 1 1 1}

test spice-step-2 {time step and window follow the Elmore delays} -body {
    tran_line [vemora::spice::step_deck $single_rc $single_load]
} -result {.tran 1e-12 3e-09 0 5e-13 uic}

test spice-step-3 {the greatest and least delays are found in either branch order} -body {
    set first [write_file order_a.rc.sp "* order_a\n*|DRIVER d\nR1 d a 1k\nC1 a 0 10f\nR2 d b 10\nC2 b 0 100f\n"]
    set second [write_file order_b.rc.sp "* order_b\n*|DRIVER d\nR2 d b 10\nC2 b 0 100f\nR1 d a 1k\nC1 a 0 10f\n"]
    set empty [write_file order.load.sp "* no loads\n"]
    list [tran_line [vemora::spice::step_deck $first $empty]] [tran_line [vemora::spice::step_deck $second $empty]]
} -result {{.tran 1e-14 3e-10 0 5e-14 uic} {.tran 1e-14 3e-10 0 5e-14 uic}}

test spice-step-4 {a node next to the source with little own capacitance sets the first step} -body {
    set path [write_file stub.rc.sp "* stub\n*|DRIVER d\nR1 d a 10\nC1 a 0 1f\nR2 a b 1k\nC2 b 0 1p\n"]
    set empty [write_file stub.load.sp "* no loads\n"]
    tran_line [vemora::spice::step_deck $path $empty]
} -result {.tran 1e-16 3.03003e-08 0 5.05005e-12 uic}

test spice-step-5 {source-class nodes get no measure and no integrator} -body {
    set deck [vemora::spice::step_deck [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    list [regexp {_pad\M|v\(pad\)|_drv\M} $deck] [llength [vemora::spice::deck_measures $deck]] \
        [regexp {t10_a .*t10_b .*t10_c } $deck]
} -result {0 18 1}

test spice-step-6 {source-class nodes are left out of the truth} -body {
    set truth [vemora::spice::step_truth [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    list [dict get $truth driver] [dict get $truth source_nodes] [dict keys [dict get $truth nodes]] \
        [expr {[dict get $truth nodes a t50] == [dict get $truth nodes b t50]}]
} -result {drv {drv pad} {a b c} 1}

test spice-step-7 {a template field left unfilled fails the deck} -body {
    set channel [open [file join $root templates rc_step.sp]]
    set text [read $channel]
    close $channel
    set copy [write_file rc_step_field.sp [string map {".option reltol=1e-5" ".option reltol=1e-5\n.temp {temperature}"} $text]]
    vemora::spice::step_deck $single_rc $single_load -template $copy
} -returnCodes error -match glob -result {ERROR 1504: template *rc_step_field.sp field {temperature} is left unfilled.}

test spice-step-8 {a net with no resistance behind its driver has nothing to measure} -body {
    set path [write_file shorted.rc.sp "* shorted\n*|DRIVER d\nR1 d a 0\nC1 a 0 1f\n"]
    set empty [write_file shorted.load.sp "* no loads\n"]
    vemora::spice::step_deck $path $empty
} -returnCodes error -match glob -result {ERROR 1630: RC netlist *shorted.rc.sp has no node behind a resistance*}

# RC ramp truth

set single [file join $root tests cases single.rc.sp]
set single_pin [file join $root tests cases single.load.sp]
set two_node [file join $cases two_node.rc.sp]
set two_node_pin [file join $cases two_node.load.sp]
set near_node [file join $cases near_node.rc.sp]
set near_node_pin [file join $cases near_node.load.sp]

# Ramp of 0 to 1 V in tt through a response whose step is 1 - sum k e^(-t/tau),
# poles given as {k tau}
proc ramp_wave {poles tt t} {
    set wave [expr {min($t, $tt)}]
    foreach pole $poles {
        lassign $pole k tau
        if {$t <= $tt} {
            set wave [expr {$wave - $k * $tau * (1 - exp(-$t / $tau))}]
        } else {
            set wave [expr {$wave - $k * $tau * (exp(($tt - $t) / $tau) - exp(-$t / $tau))}]
        }
    }
    return [expr {$wave / $tt}]
}

proc ramp_crossing {poles tt level} {
    set low 0.0
    set high $tt
    foreach pole $poles {
        set high [expr {$high + 50.0 * [lindex $pole 1]}]
    }
    while 1 {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle <= $low || $middle >= $high} {
            return $middle
        }
        if {[ramp_wave $poles $tt $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
}

# Worst relative error of the crossings and of the delays (crossing - alpha tt)
proc ramp_errors {crossings poles tt} {
    set worst_crossing 0.0
    set worst_delay 0.0
    foreach {name level} {t10 0.1 t50 0.5 t90 0.9} {
        set exact [ramp_crossing $poles $tt $level]
        set measured [dict get $crossings $name]
        set exact_delay [expr {$exact - $level * $tt}]
        set delay [expr {$measured - $level * $tt}]
        set worst_crossing [expr {max($worst_crossing, abs($measured / $exact - 1))}]
        set worst_delay [expr {max($worst_delay, abs($delay / $exact_delay - 1))}]
    }
    return [list $worst_crossing $worst_delay]
}

# which side of tt each crossing falls on
proc ramp_sides {poles tt} {
    lmap level {0.1 0.5 0.9} {
        expr {[ramp_crossing $poles $tt $level] < $tt ? "before" : "after"}
    }
}

# 375 ohm into 35.592 fF of wire and 1.640 fF of pin
set single_tau [expr {375 * (3.55920499e-14 + 1.64042222e-15)}]

# Poles of a chain of R1 to C1 and R2 on to C2, from the 2x2 system
# C1 dv1/dt = (vin - v1)/R1 - (v1 - v2)/R2 and C2 dv2/dt = (v1 - v2)/R2.
# The step response of node i is 1 - k1 e^(l1 t) - k2 e^(l2 t) with
# k1 + k2 = 1 and k1 l1 + k2 l2 = -v_i'(0), which is -1/(R1 C1) at the first
# node and 0 at the second. The slow pole comes from the product of the two,
# because trace + root cancels when the poles lie far apart.
proc chain_poles {first second r1 c1 r2 c2} {
    set a11 [expr {-(1.0 / $r1 + 1.0 / $r2) / $c1}]
    set a12 [expr {1.0 / ($r2 * $c1)}]
    set a21 [expr {1.0 / ($r2 * $c2)}]
    set a22 [expr {-1.0 / ($r2 * $c2)}]
    set trace [expr {$a11 + $a22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set root [expr {sqrt($trace * $trace - 4 * $determinant)}]
    set fast [expr {($trace - $root) / 2}]
    set slow [expr {$determinant / $fast}]
    set poles {}
    foreach {node slope} [list $first [expr {1.0 / ($r1 * $c1)}] $second 0.0] {
        set k_slow [expr {(-$slope - $fast) / ($slow - $fast)}]
        dict set poles $node [list [list $k_slow [expr {-1.0 / $slow}]] [list [expr {1 - $k_slow}] [expr {-1.0 / $fast}]]]
    }
    return $poles
}

# two_node: 1 kohm, 10 fF, 2 kohm, 20 fF of wire and 5 fF of pin
proc two_node_poles {} {
    chain_poles n_1 u1_a 1e3 10e-15 2e3 25e-15
}

# near_node: 10 ohm, 1 fF, 1 kohm, 990 fF of wire and 10 fF of pin
proc near_node_poles {} {
    chain_poles a b 10 1e-15 1e3 1e-12
}

test spice-ramp-1 {hand poles of both chains give their Elmore delays} -body {
    lmap {netlist load poles} [list $two_node $two_node_pin [two_node_poles] $near_node $near_node_pin [near_node_poles]] {
        set elmore [vemora::spice::elmore [vemora::spice::read_rc $netlist $load]]
        dict map {node terms} $poles {
            set first 0.0
            foreach pole $terms {
                set first [expr {$first + [lindex $pole 0] * [lindex $pole 1]}]
            }
            close_to $first [dict get $elmore $node] 1e-12
        }
    }
} -result {{n_1 1 u1_a 1} {a 1 b 1}}

# ok for an error within its limit, else the error
proc within {errors limits} {
    lmap error $errors limit $limits {
        if {$error <= $limit} {
            string cat ok
        } else {
            format %.3g $error
        }
    }
}

test spice-ramp-2 {the closed form is continuous at tt and crosses on either side of it} -body {
    set poles [list [list 1.0 $single_tau]]
    set tt [expr {20 * $single_tau}]
    list [ramp_sides $poles $tt] [ramp_sides $poles [expr {0.1 * $single_tau}]] \
        [format %.10f [ramp_wave $poles $tt $tt]] [format %.10f [ramp_wave $poles $tt [expr {$tt * (1 + 1e-12)}]]]
} -result {{before before before} {after after after} 0.9500000001 0.9500000001}

test spice-ramp-3 {an error just past its limit is reported, a missing crossing fails} -body {
    set poles [list [list 1.0 $single_tau]]
    set tt [expr {2 * $single_tau}]
    set exact {}
    foreach {name level} {t10 0.1 t50 0.5 t90 0.9} {
        dict set exact $name [ramp_crossing $poles $tt $level]
    }
    set late [dict map {name crossing} $exact {expr {$crossing * (1 + 1.1e-7)}}]
    list [within [ramp_errors $exact $poles $tt] {1e-7 1e-7}] \
        [lindex [within [ramp_errors $late $poles $tt] {1e-7 1e-7}] 0] \
        [catch {ramp_errors [dict remove $exact t90] $poles $tt}]
} -result {{ok ok} 1.1e-07 1}

# limits on crossing and delay error, about twice what ngspice-45 gives
foreach {name factor limits} {
    4 20  {2e-7 5e-7}
    5 0.1 {3e-7 3e-7}
} {
    test spice-ramp-$name "single RC at tt = $factor tau against its closed form" -body {
        set tt [expr {$factor * $single_tau}]
        set truth [vemora::spice::ramp_truth $single $single_pin $tt]
        within [ramp_errors [dict get $truth nodes u1_a] [list [list 1.0 $single_tau]] $tt] $limits
    } -result {ok ok}
}

foreach {name factor limits} {
    6 0.5 {7e-7 1e-6}
    7 2   {2e-7 4e-7}
    8 8   {1.5e-8 1e-7}
} {
    test spice-ramp-$name "two-node tree at tt = $factor largest Elmore delays against its poles" -body {
        set tt [expr {$factor * 8.5e-11}]
        set truth [vemora::spice::ramp_truth $two_node $two_node_pin $tt]
        dict map {node poles} [two_node_poles] {
            within [ramp_errors [dict get $truth nodes $node] $poles $tt] $limits
        }
    } -result {n_1 {ok ok} u1_a {ok ok}}
}

test spice-ramp-9 {a node next to the driver at tt = 8 largest Elmore delays keeps its delay} -body {
    set tt [expr {8 * 1.01001e-9}]
    set truth [vemora::spice::ramp_truth $near_node $near_node_pin $tt]
    set exact [ramp_crossing [dict get [near_node_poles] a] $tt 0.9]
    list [format %.1e [expr {($exact - 0.9 * $tt) / $exact}]] \
        [dict map {node poles} [near_node_poles] {
            within [ramp_errors [dict get $truth nodes $node] $poles $tt] [dict get {a {1e-9 4e-7} b {1.5e-7 8e-7}} $node]
        }]
} -result {1.4e-03 {a {ok ok} b {ok ok}}}

test spice-ramp-10 {deck settings follow the transition and the largest Elmore delay} -body {
    set deck [vemora::spice::ramp_deck $two_node $two_node_pin -transition 1.7e-10]
    regexp -line {^Vramp .*$} $deck source
    list [lindex [split $deck \n] 0] $source [tran_line $deck] [llength [vemora::spice::deck_measures $deck]] \
        [regexp -line {^\.meas tran d50_u1_a trig at=8.5e-11 targ v\(u1_a\) val=0.5 cross=1$} $deck]
} -result {{* rc_ramp: saturated ramp of 0 to 1 V into two_node.rc.sp} {Vramp drv_z 0 pwl(0 0 1.7e-10 1)} {.tran 1e-13 1.02e-09 0 4.25e-14 uic} 6 1}

test spice-ramp-11 {source-class nodes get no measure} -body {
    set deck [vemora::spice::ramp_deck [file join $cases short.rc.sp] [file join $cases short.load.sp] -transition 1e-11]
    set truth [vemora::spice::ramp_truth [file join $cases short.rc.sp] [file join $cases short.load.sp] 1e-11]
    list [regexp {_pad\M|v\(pad\)|_drv\M} $deck] [vemora::spice::deck_measures $deck] \
        [dict get $truth source_nodes] [dict keys [dict get $truth nodes]] [dict get $truth transition]
} -result {0 {d10_a d50_a d90_a d10_b d50_b d90_b d10_c d50_c d90_c} {drv pad} {a b c} 1e-11}

test spice-ramp-12 {title and template can be given} -body {
    set channel [open [file join $root templates rc_ramp.sp]]
    set text [read $channel]
    close $channel
    set copy [write_file rc_ramp_copy.sp [string map {".option reltol=1e-5" ".option reltol=1e-6"} $text]]
    set deck [vemora::spice::ramp_deck $two_node $two_node_pin -transition 1e-10 -title "tree of two" -template $copy]
    list [lindex [split $deck \n] 0] [regexp -line {^\.option reltol=1e-6$} $deck]
} -result {{* rc_ramp: saturated ramp of 0 to 1 V into tree of two} 1}

# Transitions

foreach {name transition code message} {
    13 0         1633 {ramp transition 0 is not positive.}
    14 -1e-12    1633 {ramp transition -1e-12 is not positive.}
    15 -Inf      1633 {ramp transition -Inf is not positive.}
    16 Inf       1634 {ramp transition Inf is not finite.}
    17 NaN       1632 {ramp transition 'NaN' is not a number.}
    18 1ns       1632 {ramp transition '1ns' is not a number.}
    19 1e-10x    1632 {ramp transition '1e-10x' is not a number.}
    20 {}        1632 {ramp transition '' is not a number.}
} {
    test spice-ramp-$name "transition '$transition' is refused by the deck, the batch and the results" -body {
        set rc [vemora::spice::read_rc $two_node $two_node_pin]
        set failing [fake_ngspice refused.sh "  exec $real_ngspice -v" "exit 3"]
        with_env VEMORA_NGSPICE $failing {
            lmap script {
                {vemora::spice::ramp_deck $two_node $two_node_pin -transition $transition}
                {vemora::spice::ramp_truth_all [list [list $single $single_pin 1e-10] [list $two_node $two_node_pin $transition]]}
                {vemora::spice::ramp_results $rc {} $transition}
            } {
                list [catch $script message] $::errorCode $message
            }
        }
    } -result [lrepeat 3 [list 1 [list VEMORA $code] "ERROR $code: $message"]]
}

test spice-ramp-21 {the least positive and the greatest finite transition fill a deck} -body {
    lmap transition {4.9406564584124654e-324 1.7976931348623157e308} {
        set deck [vemora::spice::ramp_deck $two_node $two_node_pin -transition $transition]
        regexp -line -inline {pwl\(.*\)} $deck
    }
} -result {{{pwl(0 0 5e-324 1)}} {{pwl(0 0 1.7976931348623157e+308 1)}}}

test spice-ramp-22 {a ramp deck needs -transition and refuses unknown options} -body {
    list [catch {vemora::spice::ramp_deck $two_node $two_node_pin} message] $message \
        [catch {vemora::spice::ramp_deck $two_node $two_node_pin -transition 1e-10 -slew 1e-10} message] $message \
        [catch {vemora::spice::ramp_deck $two_node $two_node_pin -transition} message] $message
} -match glob -result {1 {ERROR 1635: ramp_deck needs -transition.} 1 {ERROR 1002: ramp_deck: unknown option -slew*} 1 {ERROR 1001: ramp_deck -transition is missing a value.}}

test spice-ramp-23 {a batch case needs exactly a netlist, a load file and a transition} -body {
    lmap case [list [list $two_node $two_node_pin] [list $two_node $two_node_pin 1e-10 extra] {}] {
        catch {vemora::spice::ramp_truth_all [list $case]} message
        set message
    }
} -match glob -result {{ERROR 1636: ramp case '*two_node.load.sp' is not {rc_path load_path transition}.} {ERROR 1636: ramp case '* 1e-10 extra' is not {rc_path load_path transition}.} {ERROR 1636: ramp case '' is not {rc_path load_path transition}.}}

test spice-ramp-24 {an empty batch runs nothing} -body {
    vemora::spice::ramp_truth_all {}
} -result {}

# made-up ramp results of the two-node tree, trig times of a 1e-10 s ramp
proc ramp_measures {delays {transition 1e-10}} {
    set results {}
    foreach {name delay} $delays {
        regexp {^d(\d+)_} $name -> percent
        dict set results $name $delay
        dict set results $name.trig [expr {$percent / 100.0 * $transition}]
    }
    return $results
}

test spice-ramp-25 {results without a measure of a node are refused} -body {
    set rc [vemora::spice::read_rc $two_node $two_node_pin]
    set results [ramp_measures {d10_n_1 1e-12 d50_n_1 2e-12 d90_n_1 3e-12 d10_u1_a 4e-12 d50_u1_a 5e-12}]
    list [catch {vemora::spice::ramp_results $rc $results 1e-10} message] $message \
        [dict map {node crossings} [dict get [vemora::spice::ramp_results $rc [dict merge $results [ramp_measures {d90_u1_a 6e-12}]] 1e-10] nodes] {
            dict map {name time} $crossings {format %.6g $time}
        }]
} -result {1 {ERROR 1637: ramp results have no measure d90_u1_a for node u1_a.} {n_1 {t10 1.1e-11 t50 5.2e-11 t90 9.3e-11} u1_a {t10 1.4e-11 t50 5.5e-11 t90 9.6e-11}}}

test spice-ramp-25b {results measured from another ramp's crossing, or without a trig time, are refused} -body {
    set rc [vemora::spice::read_rc $two_node $two_node_pin]
    set delays {d10_n_1 1e-12 d50_n_1 2e-12 d90_n_1 3e-12 d10_u1_a 4e-12 d50_u1_a 5e-12 d90_u1_a 6e-12}
    set other [ramp_measures $delays 2e-10]
    set inside [ramp_measures $delays [expr {1e-10 * (1 + 0.9e-6)}]]
    set past [ramp_measures $delays [expr {1e-10 * (1 + 1.1e-6)}]]
    set bare [dict remove [ramp_measures $delays] d50_u1_a.trig]
    lmap results [list $other $inside $past $bare] {
        list [catch {vemora::spice::ramp_results $rc $results 1e-10} message] [string range $message 0 9]
    }
} -result {{1 {ERROR 1638}} {0 {driver drv}} {1 {ERROR 1638}} {1 {ERROR 1638}}}

# Largest Elmore delay

test spice-ramp-26 {largest Elmore delay of a netlist} -body {
    set tiny [write_file tiny_res.rc.sp "* tiny_res\n*|DRIVER d\nR1 d a 1e-3\nC1 a 0 1f\n"]
    set empty [write_file tiny_res.load.sp "* no loads\n"]
    list [format %.6g [vemora::spice::largest_elmore [vemora::spice::read_rc $two_node $two_node_pin]]] \
        [format %.6g [vemora::spice::largest_elmore [vemora::spice::read_rc $tiny $empty]]]
} -result {8.5e-11 1e-18}

test spice-ramp-27 {a net with no resistance behind its driver has no largest Elmore delay} -body {
    set path [write_file shorted.rc.sp "* shorted\n*|DRIVER d\nR1 d a 0\nC1 a 0 1f\n"]
    set empty [write_file shorted.load.sp "* no loads\n"]
    set rc [vemora::spice::read_rc $path $empty]
    list [catch {vemora::spice::largest_elmore $rc} message] $message \
        [catch {vemora::spice::ramp_deck $path $empty -transition 1e-10} message] $message \
        [catch {vemora::spice::largest_elmore [dict remove $rc capacitors]}]
} -match glob -result {1 {ERROR 1630: RC netlist driven by d has no node behind a resistance, nothing to measure.} 1 {ERROR 1630: RC netlist *shorted.rc.sp has no node behind a resistance*} 1}

# Deck names

test spice-ramp-28 {a node with a ramp measure name is refused, a step one is not} -body {
    set empty [write_file names.load.sp "* no loads\n"]
    set ramp_clash [write_file ramp_clash.rc.sp "* ramp_clash\n*|DRIVER d\nR1 d a 1k\nC1 a 0 1f\nR2 a D90_A 1k\nC2 D90_A 0 1f\n"]
    set step_clash [write_file step_clash.rc.sp "* step_clash\n*|DRIVER d\nR1 d a 1k\nC1 a 0 1f\nR2 a t90_a 1k\nC2 t90_a 0 1f\n"]
    set near_clash [write_file near_clash.rc.sp "* near_clash\n*|DRIVER d\nR1 d a 1k\nC1 a 0 1f\nR2 a d90_a_ 1k\nC2 d90_a_ 0 1f\n"]
    list [catch {vemora::spice::ramp_deck $ramp_clash $empty -transition 1e-10} message] $message \
        [catch {vemora::spice::step_deck $ramp_clash $empty}] \
        [catch {vemora::spice::ramp_deck $step_clash $empty -transition 1e-10}] \
        [catch {vemora::spice::step_deck $step_clash $empty} message] $message \
        [catch {vemora::spice::ramp_deck $near_clash $empty -transition 1e-10}]
} -match glob -result {1 {ERROR 1631: deck name d90_a for node a of *ramp_clash.rc.sp is already taken by D90_A.} 0 0 1 {ERROR 1631: deck name t90_a for node a of *step_clash.rc.sp is already taken by t90_a.} 0}

# Cache keys and batches

test spice-ramp-29 {ramp and step decks of one netlist have their own cache keys} -body {
    set step [vemora::spice::cache_key [vemora::spice::step_deck $two_node $two_node_pin]]
    set slow [vemora::spice::cache_key [vemora::spice::ramp_deck $two_node $two_node_pin -transition 6.8e-10]]
    set fast [vemora::spice::cache_key [vemora::spice::ramp_deck $two_node $two_node_pin -transition 4.25e-11]]
    set again [vemora::spice::cache_key [vemora::spice::ramp_deck $two_node $two_node_pin -transition 6.8e-10]]
    list [expr {$step ne $slow}] [expr {$slow ne $fast}] [expr {$slow eq $again}]
} -result {1 1 1}

test spice-ramp-30 {a batch mixing transitions returns its results in deck order} -body {
    set batch [list \
        [list $two_node $two_node_pin 6.8e-10] \
        [list $single $single_pin [expr {0.1 * $single_tau}]] \
        [list $two_node $two_node_pin 4.25e-11] \
        [list $single $single_pin [expr {20 * $single_tau}]] \
        [list $two_node $two_node_pin 1.7e-10]]
    with_env VEMORA_CACHE [file join $scratch batch_cache] {
        with_env VEMORA_JOBS 2 {
            set truths [vemora::spice::ramp_truth_all $batch]
        }
    }
    set alone [lmap case $batch {vemora::spice::ramp_truth {*}$case}]
    list [lmap truth $truths {format %.6g [dict get $truth transition]}] \
        [lmap truth $truths {dict get $truth driver}] \
        [expr {$truths eq $alone}] \
        [llength [glob -directory [file join $scratch batch_cache] *]]
} -result {{6.8e-10 1.39622e-12 4.25e-11 2.79244e-10 1.7e-10} {drv_z sram0_dout0_0_ drv_z sram0_dout0_0_ drv_z} 1 5}

file delete -force $scratch
cleanupTests
