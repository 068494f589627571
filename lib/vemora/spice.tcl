# Cached ngspice runs of deck batches over a pool of workers

namespace eval vemora::spice {
    # path -> {size mtime sha256 includes}
    variable file_info
    array set file_info {}
    # executable -> version line
    variable versions
    array set versions {}
    variable batch_count 0
    variable store_count 0
    # about 4.7 times the largest count of our own decks (63667, a thevenin deck of tests/gate_spice.test)
    variable step_limit 300000
}

# Executable, jobs and folders

proc vemora::spice::executable {} {
    program VEMORA_NGSPICE ngspice 1620
}

# The program NAME on PATH, or the one the environment VARIABLE names; a
# missing one is error CODE
proc vemora::spice::program {variable name code} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        set program $::env($variable)
        if {![file executable $program]} {
            vemora::error $code "$variable $program is not an executable file."
        }
        return [file normalize $program]
    }
    set found [auto_execok $name]
    if {$found eq ""} {
        vemora::error $code "$name is not on PATH."
    }
    return [lindex $found 0]
}

proc vemora::spice::version_line {program} {
    variable versions
    if {![info exists versions($program)]} {
        if {[catch {exec $program -v 2>@1} output]} {
            vemora::error 1620 "'$program -v' failed: [string trim $output]"
        }
        if {![regexp -line {(ngspice-[0-9].*)$} $output -> line]} {
            set line [string trim $output]
        }
        set versions($program) [string trim $line]
    }
    return $versions($program)
}

proc vemora::spice::job_count {} {
    if {[info exists ::env(VEMORA_JOBS)] && $::env(VEMORA_JOBS) ne ""} {
        set jobs $::env(VEMORA_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            vemora::error 1621 "VEMORA_JOBS must be a positive integer, not '$jobs'."
        }
        return $jobs
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        return 1
    }
    return $cores
}

proc vemora::spice::cache_dir {} {
    if {[info exists ::env(VEMORA_CACHE)] && $::env(VEMORA_CACHE) ne ""} {
        return [file normalize $::env(VEMORA_CACHE)]
    }
    return [file join $::vemora::root build cache ngspice]
}

# Tests move the worker folders out of the tree with VEMORA_RUN_DIR.
proc vemora::spice::run_dir {} {
    if {[info exists ::env(VEMORA_RUN_DIR)] && $::env(VEMORA_RUN_DIR) ne ""} {
        return [file normalize $::env(VEMORA_RUN_DIR)]
    }
    return [file join $::vemora::root build run]
}

# Cache key

proc vemora::spice::sha256_text {text} {
    set digest [exec sha256sum << $text]
    return [lindex $digest 0]
}

# .include, .inc and .lib FILE SECTION lines of a deck or model file
proc vemora::spice::include_paths {text} {
    set paths {}
    foreach {line command rest} [regexp -all -inline -line -nocase {^[ \t]*\.(include|inc|lib)[ \t]+(.*)$} $text] {
        regsub {\s[$;].*$} $rest {} rest
        set rest [string trim $rest]
        if {![regexp {^"([^"]*)"(.*)$} $rest -> path tail]
                && ![regexp {^'([^']*)'(.*)$} $rest -> path tail]
                && ![regexp {^(\S+)(.*)$} $rest -> path tail]} {
            continue
        }
        # .lib NAME alone opens a section, it includes nothing
        if {[string tolower $command] eq "lib" && [string trim $tail] eq ""} {
            continue
        }
        lappend paths $path
    }
    return $paths
}

# sha256sum of a file and its include paths, remembered by path, size and mtime
proc vemora::spice::file_digest {path} {
    variable file_info
    file stat $path stat
    if {[info exists file_info($path)]} {
        lassign $file_info($path) size mtime digest includes
        if {$size == $stat(size) && $mtime == $stat(mtime)} {
            return [list $digest $includes]
        }
    }
    set digest [lindex [exec sha256sum $path] 0]
    set channel [open $path r]
    set includes [include_paths [read $channel]]
    close $channel
    set file_info($path) [list $stat(size) $stat(mtime) $digest $includes]
    return [list $digest $includes]
}

proc vemora::spice::collect_files {path from visited_var digests_var} {
    upvar 1 $visited_var visited $digests_var digests
    if {[info exists visited($path)]} {
        return
    }
    set visited($path) 1
    if {![file isfile $path]} {
        vemora::error 1622 "$from includes $path, which does not exist."
    }
    lassign [file_digest $path] digest includes
    lappend digests "$digest $path"
    set directory [file dirname $path]
    foreach include $includes {
        collect_files [file normalize [file join $directory $include]] $path visited digests
    }
}

proc vemora::spice::cache_key {deck} {
    set program [executable]
    set digests {}
    array set visited {}
    foreach include [include_paths $deck] {
        if {[file pathtype $include] ne "absolute"} {
            vemora::error 1623 "deck '[lindex [split $deck \n] 0]' includes $include by a relative path (decks run in a worker folder)."
        }
        collect_files [file normalize $include] deck visited digests
    }
    set text "ngspice [version_line $program]\n[join $digests \n]\ndeck\n$deck"
    return [sha256_text $text]
}

# Measures and logs

proc vemora::spice::deck_measures {deck} {
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^[ \t]*\.?meas(?:ure)?[ \t]+[a-z]+[ \t]+([^ \t=]+)} $deck] {
        lappend names [string tolower $name]
    }
    return $names
}

# Returns measure -> value for the measures given. An integral also gets
# NAME.from, the time ngspice started integrating from.
proc vemora::spice::parse_log {path measures {label ""}} {
    if {$label eq ""} {
        set label [file tail $path]
    }
    if {![file isfile $path]} {
        vemora::error 1625 "run $label left no log $path."
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    array set values {}
    array set declared {}
    foreach name $measures {
        set declared($name) 1
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            set name [string tolower $name]
            set values($name) $value
            if {[regexp {from=\s*(\S+)} $rest -> start]} {
                set values($name.from) $start
            }
            if {[regexp {trig=\s*(\S+)} $rest -> start]} {
                set values($name.trig) $start
            }
            continue
        }
        # ngspice writes "Error" or "ERROR"; model dumps carry a lower-case "error = 7"
        if {[regexp {\m(Error|ERROR)\M|\mfailed\M} $line]} {
            set where ""
            foreach word [regexp -all -inline {[A-Za-z0-9_]+} [string tolower $line]] {
                if {[info exists declared($word)]} {
                    set where " at measure $word"
                    break
                }
            }
            vemora::error 1625 "run $label failed$where: '[string trim $line]' (log $path)."
        }
    }

    set result {}
    foreach name $measures {
        if {![info exists values($name)]} {
            vemora::error 1626 "run $label: measure $name is missing (log $path)."
        }
        # string is double takes nan and inf, which are failed measures here
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $values($name)]} {
            vemora::error 1627 "run $label: measure $name has non-numeric value '$values($name)' (log $path)."
        }
        dict set result $name [expr {double($values($name))}]
        foreach part {from trig} {
            if {![info exists values($name.$part)]} {
                continue
            }
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $values($name.$part)]} {
                vemora::error 1627 "run $label: measure $name has non-numeric $part= value '$values($name.$part)' (log $path)."
            }
            dict set result $name.$part [expr {double($values($name.$part))}]
        }
    }
    return $result
}

# Cache entries

proc vemora::spice::cache_lookup {key results_var} {
    upvar 1 $results_var results
    set path [file join [cache_dir] $key results]
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path r]
    set results [read -nonewline $channel]
    close $channel
    return 1
}

# Writes the entry to a temporary folder and renames it to KEY, so a crash
# or a failed run never leaves a half entry.
proc vemora::spice::cache_store {key deck log results} {
    variable store_count
    set directory [cache_dir]
    file mkdir $directory
    set temporary [file join $directory tmp-[pid]-[incr store_count]-[clock microseconds]]
    file mkdir $temporary
    set channel [open [file join $temporary deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    file copy $log [file join $temporary run.log]
    set channel [open [file join $temporary results] w]
    puts $channel $results
    close $channel
    if {[catch {file rename $temporary [file join $directory $key]}]} {
        # the same deck finished elsewhere first
        file delete -force $temporary
    }
}

# Step count

# One SPICE value of an analysis line. A suffix other than a scale, with or
# without a unit s, is refused, because rcnet::parse_value would read any
# other word as 1 or as the scale of its first letter.
proc vemora::spice::analysis_value {text analysis where} {
    if {[regexp {^\{[a-z_][a-z0-9_]*\}$} $text]} {
        vemora::error 1639 "$where: .$analysis field $text is left unfilled."
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> number suffix]
            || ![vemora::units::is_decimal $number]
            || ![regexp -nocase {^(meg|[fpnumkgt])?s?$} $suffix]} {
        vemora::error 1639 "$where: .$analysis value '$text' is not a SPICE number."
    }
    if {[catch {vemora::rcnet::parse_value $text} value]} {
        vemora::error 1639 "$where: .$analysis value '$text' is not a SPICE number."
    }
    return $value
}

# Time steps of the deck's .tran, or points of its .dc sweep. The .tran
# count is TSTOP over the largest step ngspice may take, which is TMAX or
# else the smaller of TSTEP and (TSTOP - TSTART) / 50 (ngspice traninit.c).
# We count from 0 and not from TSTART, because ngspice steps through the
# time before TSTART as well and only keeps no output there.
proc vemora::spice::step_count {deck label} {
    set title [string trim [lindex [split $deck \n] 0]]
    set where "run $label (deck '$title')"

    # continuation lines and inline comments
    set lines {}
    foreach line [lrange [split $deck \n] 1 end] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set analyses {tran {} dc {}}
    foreach line $lines {
        regsub {[ \t][$;].*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]
        if {$command eq ".control"} {
            vemora::error 1639 "$where has a .control block, whose analyses are not counted."
        }
        if {$command in {.tran .dc}} {
            dict lappend analyses [string range $command 1 end] $words
        }
    }
    set trans [llength [dict get $analyses tran]]
    set sweeps [llength [dict get $analyses dc]]
    if {$trans == 0 && $sweeps == 0} {
        vemora::error 1639 "$where has no .tran or .dc line."
    }
    if {$trans > 0 && $sweeps > 0} {
        vemora::error 1639 "$where has both a .tran and a .dc line."
    }
    if {$trans > 1} {
        vemora::error 1639 "$where has $trans .tran lines."
    }
    if {$sweeps > 1} {
        vemora::error 1639 "$where has $sweeps .dc lines."
    }

    if {$trans == 1} {
        set words [lindex [dict get $analyses tran] 0]
        set values [lrange $words 1 end]
        if {[string equal -nocase [lindex $values end] uic]} {
            set values [lrange $values 0 end-1]
        }
        if {[llength $values] < 2 || [llength $values] > 4 || [lsearch -exact -nocase $values uic] >= 0} {
            vemora::error 1639 "$where: '[join $words]' is not .tran TSTEP TSTOP ?TSTART ?TMAX?? ?uic?."
        }
        foreach name {TSTEP TSTOP TSTART TMAX} text $values {
            if {$text ne ""} {
                set value($name) [analysis_value $text tran $where]
                set given($name) $text
            }
        }
        foreach name {TSTEP TSTOP TMAX} {
            if {[info exists value($name)] && $value($name) <= 0} {
                vemora::error 1639 "$where: .tran $name $given($name) is not positive."
            }
        }
        set start 0.0
        if {[info exists value(TSTART)]} {
            set start $value(TSTART)
            if {$start < 0} {
                vemora::error 1639 "$where: .tran TSTART $given(TSTART) is negative."
            }
            if {$start >= $value(TSTOP)} {
                vemora::error 1639 "$where: .tran TSTART $given(TSTART) is not below TSTOP $given(TSTOP)."
            }
        }
        if {[info exists value(TMAX)]} {
            set largest $value(TMAX)
        } else {
            set largest [expr {min($value(TSTEP), ($value(TSTOP) - $start) / 50.0)}]
        }
        set count [expr {$value(TSTOP) / $largest}]
    } else {
        set words [lindex [dict get $analyses dc] 0]
        set sweep [lrange $words 1 end]
        if {[llength $sweep] != 4 && [llength $sweep] != 8} {
            vemora::error 1639 "$where: '[join $words]' is not .dc SOURCE START STOP STEP ?SOURCE2 START2 STOP2 STEP2?."
        }
        set count 1.0
        foreach {source first last step} $sweep {
            set from [analysis_value $first dc $where]
            set to [analysis_value $last dc $where]
            set by [analysis_value $step dc $where]
            if {$by == 0 || ($to - $from) / $by < 0} {
                vemora::error 1639 "$where: .dc sweep of $source from $first to $last by $step never ends."
            }
            # the last point is kept when rounding leaves it a hair short
            set count [expr {$count * (floor(($to - $from) / $by * (1 + 1e-9)) + 1)}]
        }
    }

    # Round off the last bits of the SPICE values, so a deck of exactly the
    # limit is not refused.
    return [expr {double([format %.9g $count])}]
}

proc vemora::spice::check_steps {deck label} {
    variable step_limit
    set count [step_count $deck $label]
    if {$count > $step_limit} {
        set title [string trim [lindex [split $deck \n] 0]]
        set count [format %.9g $count]
        if {[regexp -line -nocase {^[ \t]*\.tran\M} $deck]} {
            set what ".tran spans $count of its largest time steps"
        } else {
            set what ".dc sweeps $count points"
        }
        vemora::error 1629 "run $label (deck '$title'): $what, past the limit of $step_limit."
    }
    return $count
}

# Runner

proc vemora::spice::run {deck args} {
    vemora::parse_key_args run args keys {-name}
    vemora::check_argc_eq0 run $args
    set labels {}
    if {[info exists keys(-name)]} {
        set labels [list $keys(-name)]
    }
    return [lindex [run_all [list $deck] -names $labels] 0]
}

proc vemora::spice::run_all {decks args} {
    variable batch_count
    vemora::parse_key_args run_all args keys {-names}
    vemora::check_argc_eq0 run_all $args
    set labels {}
    if {[info exists keys(-names)]} {
        set labels $keys(-names)
    }
    if {[llength $labels] > 0 && [llength $labels] != [llength $decks]} {
        vemora::error 1628 "run_all got [llength $decks] decks and [llength $labels] names."
    }

    # Every deck is counted before anything runs or is looked up, so a
    # batch with one runaway deck starts no ngspice at all.
    set names {}
    set index 0
    foreach deck $decks {
        set label [lindex $labels $index]
        if {$label eq ""} {
            set label [string trim [lindex [split $deck \n] 0]]
        }
        check_steps $deck $label
        lappend names $label
        incr index
    }

    set program [executable]
    set jobs {}
    set cached {}
    set index 0
    foreach deck $decks label $names {
        set key [cache_key $deck]
        if {[cache_lookup $key results]} {
            dict set cached $index $results
        } else {
            lappend jobs [dict create label $label tool ngspice \
                files [dict create .spiceinit "set num_threads=1\n" deck.sp $deck] \
                command [list $program -b deck.sp] \
                finish [list [namespace current]::finish_deck $key $deck $label]]
        }
        incr index
    }
    set fresh [pool $jobs]

    set results {}
    for {set index 0} {$index < [llength $decks]} {incr index} {
        if {[dict exists $cached $index]} {
            lappend results [dict get $cached $index]
        } else {
            lappend results [lindex $fresh 0]
            set fresh [lrange $fresh 1 end]
        }
    }
    return $results
}

proc vemora::spice::finish_deck {key deck label folder log_path} {
    set results [parse_log $log_path [deck_measures $deck] $label]
    cache_store $key $deck $log_path $results
    return $results
}

# Job pool

# Runs JOBS on at most job_count workers, each in a folder of its own, and
# returns their results in order. A job is a dict of label, tool (the
# program's name in messages), files (name ->
# text, written into the folder first), command (run there, its output the
# log) and finish (called with the folder and the log path; its result is the
# job's). After the first failure no further job starts and the running ones
# finish.
proc vemora::spice::pool {jobs} {
    variable batch_count
    set batch [namespace current]::batch[incr batch_count]
    upvar #0 $batch state
    array set state {queue {} running 0 error {} event 0}
    set index 0
    foreach job $jobs {
        lappend state(queue) [list $index $job]
        incr index
    }

    # Worker folders belong to this process, because benches run side by
    # side and would otherwise write their decks into one folder.
    set process_dir [file join [run_dir] p[pid]]
    set workers [expr {min([job_count], [llength $jobs])}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $process_dir w$worker]
        file mkdir $folder
        launch $batch $folder
    }
    while {$state(running) > 0} {
        vwait ${batch}(event)
    }

    set error $state(error)
    set results {}
    if {[llength $error] == 0} {
        for {set index 0} {$index < [llength $jobs]} {incr index} {
            lappend results $state(result,$index)
        }
    }
    unset state
    if {[llength $error] > 0} {
        lassign $error message code
        return -code error -errorcode $code $message
    }
    if {$workers > 0} {
        file delete -force $process_dir
    }
    return $results
}

proc vemora::spice::launch {batch folder} {
    upvar #0 $batch state
    if {[llength $state(queue)] == 0 || [llength $state(error)] > 0} {
        return
    }
    lassign [lindex $state(queue) 0] index job
    set state(queue) [lrange $state(queue) 1 end]
    set label [dict get $job label]
    set command [dict get $job command]

    set log_path [file join $folder run.log]
    file delete -force $log_path
    if {[catch {
        dict for {name text} [dict get $job files] {
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $text
            close $channel
        }
        set log [open $log_path w]
        set here [pwd]
        cd $folder
        try {
            set pipe [open |[concat $command [list 2>@1]] r]
        } finally {
            cd $here
        }
    } message]} {
        catch {close $log}
        set state(error) [list "ERROR 1624: run $label could not start [dict get $job tool]: $message" {VEMORA 1624}]
        return
    }
    fconfigure $pipe -blocking 0
    incr state(running)
    fileevent $pipe readable [list [namespace current]::collect $batch $folder $pipe $log $index $job]
}

proc vemora::spice::collect {batch folder pipe log index job} {
    upvar #0 $batch state
    set label [dict get $job label]
    set log_path [file join $folder run.log]
    if {[catch {
        puts -nonewline $log [read $pipe]
        set finished [eof $pipe]
    } message options]} {
        catch {close $pipe}
        set ended [list 1 $message $options]
    } elseif {!$finished} {
        return
    } else {
        fileevent $pipe readable {}
        fconfigure $pipe -blocking 1
        set status [catch {close $pipe} message options]
        set ended [list $status $message $options]
    }
    catch {close $log}

    if {[catch {
        lassign $ended status message options
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set how "exited with status [lindex $code 2]"
            } else {
                set how "ended abnormally ([string trim $message])"
            }
            vemora::error 1624 "run $label: [dict get $job tool] $how (log $log_path)."
        }
        set state(result,$index) [{*}[dict get $job finish] $folder $log_path]
    } message options]} {
        if {[llength $state(error)] == 0} {
            set state(error) [list $message [dict get $options -errorcode]]
        }
    }

    incr state(running) -1
    launch $batch $folder
    set state(event) 1
}
