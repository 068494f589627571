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

# Step count

proc tran_deck {title tran {extra ""}} {
    return "$title\nR1 in out 1k\nC1 out 0 100f\nVin in 0 dc 1\n$tran\n.meas tran t50 when v(out)=0.5 cross=1\n$extra.end\n"
}

# A stand-in that leaves a mark when it is started at all, -v included
proc marking_ngspice {name} {
    set mark [file join $::scratch $name.started]
    file delete $mark
    set path [write_file $name.sh "#!/bin/sh\ntouch $mark\nif \[ \"\$1\" = -v \]; then\n  echo '** ngspice-0 : $name'\n  exit 0\nfi\necho 't50 = 6.9e-11'\n"]
    file attributes $path -permissions 0755
    return [list $path $mark]
}

# Status and message of a batch, whether ngspice started and whether a run folder was made
proc refusal {decks args} {
    lassign [marking_ngspice refused] program mark
    set folder [file join $::env(VEMORA_RUN_DIR) p[pid]]
    file delete -force $folder
    with_env VEMORA_NGSPICE $program {
        set status [catch {vemora::spice::run_all $decks {*}$args} message]
    }
    list $status $message [file exists $mark] [file exists $folder]
}

test spice-steps-1 {the count is the stop time over TMAX, or over the smaller of TSTEP and a fiftieth of the span} -body {
    lmap tran {
        {.tran 1p 2n 0 5p uic}
        {.tran 1p 2n 0 5p}
        {.tran 1p 2n}
        {.tran 1n 2n}
        {.tran 1p 2n 1n}
        {.tran 10p 2n 1.8n}
        {.tran 1p 2n 1n 20p}
    } {
        vemora::spice::step_count [tran_deck "count" $tran] count
    }
} -result {400.0 400.0 2000.0 50.0 2000.0 500.0 100.0}

test spice-steps-2 {SPICE suffixes in either case, a unit s behind them and continuation lines} -body {
    lmap tran {
        {.TRAN 1PS 2NS 0 5ps UIC}
        {.tran 1e-12 2e-9 0 5e-12}
        {.tran 0.001n .002u 0 5000f}
        {.tran 1u 1meg 0 1k}
        {.tran 1u 1MEG 0 1K}
        {.tran 1m 1 0 1ms}
        {.tran 1n 1g 0 1meg}
        {.tran 1n 1t 0 1g}
        "  .tran 1p 2n\n+ 0 5p\n+ uic"
        {.tran 1p 2n 0 5p $ ends at 2 ns}
        {.tran 1p 2n 0 5p ; ends at 2 ns}
    } {
        vemora::spice::step_count [tran_deck "suffix" $tran] suffix
    }
} -result {400.0 400.0 400.0 1000.0 1000.0 1000.0 1000.0 1000.0 400.0 400.0 400.0}

test spice-steps-3 {a deck without .tran or .dc is refused before ngspice starts, naming its title and label} -body {
    refusal [list [rc_deck "first" 1k] "* no analysis\nR1 in out 1k\nC1 out 0 100f\n.end\n"] -names {good bare}
} -result {1 {ERROR 1639: run bare (deck '* no analysis') has no .tran or .dc line.} 0 0}

test spice-steps-4 {a garbled .tran is refused with what is wrong} -body {
    lmap tran {
        {.tran 1p}
        {.tran 1p 2n 0 5p 7p}
        {.tran 1p 2n uic 0}
        {.tran 1p 2n 0 5p uic uic}
        {.tran 1x 2n}
        {.tran 1a 2n}
        {.tran 1mil 2n}
        {.tran 1p two}
        {.tran 1p 0x64}
        {.tran 1p Inf}
        {.tran 1p NaN}
        {.tran 1p 1e400}
        {.tran 1p 1e300t}
        {.tran 0 2n}
        {.tran -1p 2n}
        {.tran 1p 0}
        {.tran 1p 2n 0 0}
        {.tran 1p 2n 0 -5p}
        {.tran 1p 2n -1n}
        {.tran 1p 2n 2n}
        {.tran 1p 2n 3n}
    } {
        catch {vemora::spice::step_count [tran_deck "* garbled" $tran] bad} message
        set message
    }
} -result {{ERROR 1639: run bad (deck '* garbled'): '.tran 1p' is not .tran TSTEP TSTOP ?TSTART ?TMAX?? ?uic?.} {ERROR 1639: run bad (deck '* garbled'): '.tran 1p 2n 0 5p 7p' is not .tran TSTEP TSTOP ?TSTART ?TMAX?? ?uic?.} {ERROR 1639: run bad (deck '* garbled'): '.tran 1p 2n uic 0' is not .tran TSTEP TSTOP ?TSTART ?TMAX?? ?uic?.} {ERROR 1639: run bad (deck '* garbled'): '.tran 1p 2n 0 5p uic uic' is not .tran TSTEP TSTOP ?TSTART ?TMAX?? ?uic?.} {ERROR 1639: run bad (deck '* garbled'): .tran value '1x' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value '1a' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value '1mil' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value 'two' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value '0x64' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value 'Inf' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value 'NaN' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value '1e400' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran value '1e300t' is not a SPICE number.} {ERROR 1639: run bad (deck '* garbled'): .tran TSTEP 0 is not positive.} {ERROR 1639: run bad (deck '* garbled'): .tran TSTEP -1p is not positive.} {ERROR 1639: run bad (deck '* garbled'): .tran TSTOP 0 is not positive.} {ERROR 1639: run bad (deck '* garbled'): .tran TMAX 0 is not positive.} {ERROR 1639: run bad (deck '* garbled'): .tran TMAX -5p is not positive.} {ERROR 1639: run bad (deck '* garbled'): .tran TSTART -1n is negative.} {ERROR 1639: run bad (deck '* garbled'): .tran TSTART 2n is not below TSTOP 2n.} {ERROR 1639: run bad (deck '* garbled'): .tran TSTART 3n is not below TSTOP 2n.}}

test spice-steps-5 {two .tran lines, or a .tran beside a .dc, are refused} -body {
    lmap extra [list ".tran 1p 4n\n" ".dc Vin 0 1 0.5\n"] {
        catch {vemora::spice::step_count [tran_deck "* twice" {.tran 1p 2n} $extra] twice} message
        set message
    }
} -result {{ERROR 1639: run twice (deck '* twice') has 2 .tran lines.} {ERROR 1639: run twice (deck '* twice') has both a .tran and a .dc line.}}

test spice-steps-6 {a .tran field left unfilled in a template is refused} -body {
    refusal [list [tran_deck "* rc_step: {title}" {.tran {tstep} {window} 0 {max_step} uic}]] -names {step}
} -result {1 {ERROR 1639: run step (deck '* rc_step: {title}'): .tran field {tstep} is left unfilled.} 0 0}

test spice-steps-7 {a .dc sweep counts its points, and a garbled one is refused} -body {
    set counts [lmap dc {
        {.dc Va 0 1.8 1.8}
        {.DC Va 1.8 0 -0.2}
        {.dc V1 0 1 0.1 V2 0 2 1}
        {.dc temp -40 125 5}
    } {
        vemora::spice::step_count "* sweep\nVa a 0 0\nV1 b 0 0\nV2 c 0 0\n$dc\n.end\n" sweep
    }]
    set errors [lmap dc {
        {.dc Va 0 1.8}
        {.dc Va 0 1.8 1.8 V2 0}
        {.dc Va 0 {vdd} {vdd}}
        {.dc Va 0 1.8 0}
        {.dc Va 0 1.8 -0.1}
        {.dc Va 0 1.8 x}
    } {
        catch {vemora::spice::step_count "* sweep\nVa a 0 0\n$dc\n.end\n" sweep} message
        set message
    }]
    list $counts $errors
} -result {{2.0 10.0 33.0 34.0} {{ERROR 1639: run sweep (deck '* sweep'): '.dc Va 0 1.8' is not .dc SOURCE START STOP STEP ?SOURCE2 START2 STOP2 STEP2?.} {ERROR 1639: run sweep (deck '* sweep'): '.dc Va 0 1.8 1.8 V2 0' is not .dc SOURCE START STOP STEP ?SOURCE2 START2 STOP2 STEP2?.} {ERROR 1639: run sweep (deck '* sweep'): .dc field {vdd} is left unfilled.} {ERROR 1639: run sweep (deck '* sweep'): .dc sweep of Va from 0 to 1.8 by 0 never ends.} {ERROR 1639: run sweep (deck '* sweep'): .dc sweep of Va from 0 to 1.8 by -0.1 never ends.} {ERROR 1639: run sweep (deck '* sweep'): .dc value 'x' is not a SPICE number.}}}

test spice-steps-8 {a deck with a .control block is refused, because its analyses are not counted} -body {
    refusal [list [tran_deck "* controlled" {.tran 1p 2n} ".control\ntran 1f 1\n.endc\n"]]
} -result {1 {ERROR 1639: run * controlled (deck '* controlled') has a .control block, whose analyses are not counted.} 0 0}

test spice-steps-9 {a count of exactly the limit runs and one step past it is refused before ngspice starts} -body {
    set limit $vemora::spice::step_limit
    set inside [tran_deck "* inside" ".tran 1p ${limit}p 0 1p uic"]
    set past [tran_deck "* past" ".tran 1p [expr {$limit + 1}]p 0 1p uic"]
    lassign [marking_ngspice inside] program mark
    with_env VEMORA_NGSPICE $program {
        set ran [vemora::spice::run_all [list $inside]]
    }
    list [expr {[vemora::spice::step_count $inside inside] == $limit}] $ran [file exists $mark] \
        [string map [list $limit LIMIT [expr {$limit + 1}] LIMIT+1] [refusal [list $inside $past] -names {inside past}]]
} -result {1 {{t50 6.9e-11}} 1 {1 {ERROR 1629: run past (deck '* past'): .tran spans LIMIT+1 of its largest time steps, past the limit of LIMIT.} 0 0}}

test spice-steps-11 {a .dc sweep of exactly the limit in points passes and one point more is refused} -body {
    set limit $vemora::spice::step_limit
    set inside "* sweep inside\nVa a 0 0\n.dc Va 1 $limit 1\n.end\n"
    set past "* sweep past\nVa a 0 0\n.dc Va 0 $limit 1\n.end\n"
    list [expr {[vemora::spice::check_steps $inside inside] == $limit}] \
        [string map [list $limit LIMIT [expr {$limit + 1}] LIMIT+1] [refusal [list $inside $past] -names {inside past}]]
} -result {1 {1 {ERROR 1629: run past (deck '* sweep past'): .dc sweeps LIMIT+1 points, past the limit of LIMIT.} 0 0}}

test spice-steps-10 {a deck past the limit is refused even with a cache entry} -body {
    set deck [tran_deck "* cached" ".tran 1p [expr {10 * $vemora::spice::step_limit}]p 0 1p uic"]
    lassign [marking_ngspice refused] program
    with_env VEMORA_NGSPICE $program {
        set key [vemora::spice::cache_key $deck]
    }
    write_file cache/$key/results "t50 6.9e-11\n"
    lrange [refusal [list $deck] -names {cached}] 0 1
} -match glob -result {1 {ERROR 1629: run cached (deck '* cached'): .tran spans * of its largest time steps, past the limit of *.}}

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
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
