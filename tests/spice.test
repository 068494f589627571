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
    expr {[vemora::spice::cache_key [vemora::truth::step_deck $rc $load]]
        ne [vemora::spice::cache_key [vemora::truth::step_deck $rc $load -template $copy]]}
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

file delete -force $scratch
cleanupTests
