# RC netlists, kit corners and the cached ngspice runner

namespace eval vemora::spice {
    # path -> {size mtime sha256 includes}
    variable file_info
    array set file_info {}
    # executable -> version line
    variable versions
    array set versions {}
    variable batch_count 0
    variable store_count 0
    # ramp measure suffix and crossing level
    variable ramp_levels {10 0.1 50 0.5 90 0.9}
}

# Node names

proc vemora::spice::node_name {name} {
    return [regsub -all {[^a-z0-9_]} [string tolower $name] _]
}

# SPICE values

proc vemora::spice::parse_value {text} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$} $text -> number suffix]} {
        return -code error "'$text' is not a SPICE value"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } else {
        switch -- [string index $suffix 0] {
            f {set scale 1e-15}
            p {set scale 1e-12}
            n {set scale 1e-9}
            u {set scale 1e-6}
            m {set scale 1e-3}
            k {set scale 1e3}
            g {set scale 1e9}
            t {set scale 1e12}
        }
    }
    return [expr {double($number) * $scale}]
}

# RC netlist reader

proc vemora::spice::read_rc {path {load_path ""}} {
    set files [list $path]
    if {$load_path ne ""} {
        lappend files $load_path
    }

    set driver ""
    set nodes {}
    set resistors {}
    set capacitors {}
    array set seen {0 1}

    foreach file $files {
        if {![file isfile $file]} {
            vemora::error 1601 "RC netlist $file does not exist."
        }
        set channel [open $file r]
        set lines [split [read $channel] \n]
        close $channel

        # join continuation lines, keeping the number of the first one
        set statements {}
        set number 0
        foreach line $lines {
            incr number
            if {$number == 1} {
                continue
            }
            if {[string match +* $line] && [llength $statements] > 0} {
                lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            } else {
                lappend statements [list $number $line]
            }
        }

        foreach statement $statements {
            lassign $statement number line
            set line [string trim $line]
            if {[regexp {^\*\|DRIVER\s+(\S+)\s*$} $line -> name]} {
                if {$driver ne ""} {
                    vemora::error 1603 "$file:$number names a second driver $name (the driver is already $driver)."
                }
                set driver $name
                continue
            }
            if {$line eq "" || [string match {\**} $line]} {
                continue
            }
            if {[string equal -nocase $line .end]} {
                break
            }
            regsub {\s[$;].*$} $line {} line
            set fields [regexp -all -inline {\S+} $line]
            set kind [string tolower [string index $line 0]]
            if {[llength $fields] != 4 || $kind ni {r c}} {
                vemora::error 1604 "$file:$number: cannot parse element line '$line'."
            }
            lassign $fields name a b text
            if {[catch {parse_value $text} value]} {
                vemora::error 1604 "$file:$number: cannot parse value '$text' of $name."
            }

            if {$kind eq "r"} {
                if {$value < 0} {
                    vemora::error 1606 "$file:$number: resistor $name has negative value $text."
                }
                if {$a eq "0" || $b eq "0"} {
                    vemora::error 1607 "$file:$number: resistor $name ties node [expr {$a eq "0" ? $b : $a}] to ground."
                }
                lappend resistors [list $name $a $b $value]
                set touched [list $a $b]
            } else {
                if {$a ne "0" && $b ne "0"} {
                    vemora::error 1604 "$file:$number: capacitor $name between $a and $b is not grounded."
                }
                if {$a eq "0" && $b eq "0"} {
                    vemora::error 1604 "$file:$number: capacitor $name has both ends on ground."
                }
                if {$value <= 0} {
                    vemora::error 1605 "$file:$number: capacitor $name has non-positive value $text."
                }
                set node [expr {$a eq "0" ? $b : $a}]
                lappend capacitors [list $name $node $value]
                set touched [list $node]
            }
            foreach node $touched {
                if {![info exists seen($node)]} {
                    set seen($node) 1
                    lappend nodes $node
                }
            }
        }
    }

    if {$driver eq ""} {
        vemora::error 1602 "RC netlist $path has no *|DRIVER line."
    }
    if {![info exists seen($driver)]} {
        vemora::error 1608 "driver $driver of $path is on no element."
    }

    # walk the tree from the driver
    set index 0
    foreach resistor $resistors {
        lassign $resistor name a b
        lappend adjacent($a) $index
        lappend adjacent($b) $index
        incr index
    }
    set order [list $driver]
    set via($driver) -1
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach index $adjacent($node) {
            if {$index == $via($node)} {
                continue
            }
            lassign [lindex $resistors $index] name a b
            set other [expr {$a eq $node ? $b : $a}]
            if {[info exists via($other)]} {
                vemora::error 1610 "RC netlist $path has a loop through resistor $name ($a to $b)."
            }
            set via($other) $index
            lappend order $other
        }
    }
    set floating {}
    foreach node $nodes {
        if {![info exists via($node)]} {
            lappend floating $node
        }
    }
    if {[llength $floating] > 0} {
        vemora::error 1609 "RC netlist $path: no resistor path from driver $driver to [join [lrange $floating 0 4] {, }]."
    }

    # nodes tied to the driver by 0 ohm shorts only
    array set short [list $driver 1]
    foreach node [lrange $order 1 end] {
        lassign [lindex $resistors $via($node)] name a b ohms
        set parent [expr {$a eq $node ? $b : $a}]
        if {$ohms == 0 && [info exists short($parent)]} {
            set short($node) 1
        }
    }
    set source_nodes [list $driver]
    foreach node $nodes {
        if {$node ne $driver && [info exists short($node)]} {
            lappend source_nodes $node
        }
    }

    return [dict create driver $driver nodes $nodes resistors $resistors \
        capacitors $capacitors source_nodes $source_nodes]
}

# Elmore delay of every node, from the read_rc dict alone

proc vemora::spice::elmore {rc} {
    set driver [dict get $rc driver]
    foreach node [dict get $rc nodes] {
        set cap($node) 0.0
    }
    foreach capacitor [dict get $rc capacitors] {
        lassign $capacitor name node farads
        set cap($node) [expr {$cap($node) + $farads}]
    }
    foreach resistor [dict get $rc resistors] {
        lassign $resistor name a b ohms
        lappend adjacent($a) $b $ohms
        lappend adjacent($b) $a $ohms
    }

    # breadth-first order with parents
    set order [list $driver]
    set parent($driver) ""
    set ohms_up($driver) 0.0
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach {other ohms} $adjacent($node) {
            if {$other ne $parent($node)} {
                set parent($other) $node
                set ohms_up($other) $ohms
                lappend order $other
            }
        }
    }

    # capacitance below each node
    foreach node $order {
        set below($node) $cap($node)
    }
    for {set position [expr {[llength $order] - 1}]} {$position > 0} {incr position -1} {
        set node [lindex $order $position]
        set up $parent($node)
        set below($up) [expr {$below($up) + $below($node)}]
    }

    set delay($driver) 0.0
    foreach node [lrange $order 1 end] {
        set delay($node) [expr {$delay($parent($node)) + $ohms_up($node) * $below($node)}]
    }
    set result {}
    foreach node [dict get $rc nodes] {
        dict set result $node $delay($node)
    }
    return $result
}

# Kit corners

proc vemora::spice::corner_lines {corner} {
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk_root $::env(PDK_ROOT)
    }
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        vemora::error 1611 "kit model library $library does not exist."
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set directory [file dirname $library]
    set inside 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$command eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $corner} {
                set inside 1
            }
            continue
        }
        switch -- $command {
            .endl {
                break
            }
            .param {
                lappend result [string trim $line]
            }
            .include - .inc {
                set file [string trim [lindex $words 1] {"'}]
                lappend result ".include [file normalize [file join $directory $file]]"
            }
        }
    }
    if {!$inside} {
        vemora::error 1612 "corner $corner is not a section of $library."
    }
    return $result
}

# Executable, jobs and folders

proc vemora::spice::executable {} {
    if {[info exists ::env(VEMORA_NGSPICE)] && $::env(VEMORA_NGSPICE) ne ""} {
        set program $::env(VEMORA_NGSPICE)
        if {![file executable $program]} {
            vemora::error 1620 "VEMORA_NGSPICE $program is not an executable file."
        }
        return [file normalize $program]
    }
    set found [auto_execok ngspice]
    if {$found eq ""} {
        vemora::error 1620 "ngspice is not on PATH."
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

    set program [executable]
    set batch [namespace current]::batch[incr batch_count]
    upvar #0 $batch state
    array set state {queue {} running 0 error {} event 0}

    set index 0
    foreach deck $decks {
        set label [lindex $labels $index]
        if {$label eq ""} {
            set label [string trim [lindex [split $deck \n] 0]]
        }
        set key [cache_key $deck]
        if {[cache_lookup $key results]} {
            set state(result,$index) $results
        } else {
            lappend state(queue) [list $index $key $deck $label]
        }
        incr index
    }

    # Worker folders belong to this process, because benches run side by
    # side and would otherwise write their decks into one folder.
    set process_dir [file join [run_dir] p[pid]]
    set workers [expr {min([job_count], [llength $state(queue)])}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $process_dir w$worker]
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        launch $batch $program $folder
    }
    while {$state(running) > 0} {
        vwait ${batch}(event)
    }

    set error $state(error)
    set results {}
    if {[llength $error] == 0} {
        for {set index 0} {$index < [llength $decks]} {incr index} {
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

# After the first failure no further deck is started and the running ones finish.
proc vemora::spice::launch {batch program folder} {
    upvar #0 $batch state
    if {[llength $state(queue)] == 0 || [llength $state(error)] > 0} {
        return
    }
    set job [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    lassign $job index key deck label

    set deck_path [file join $folder deck.sp]
    set log_path [file join $folder run.log]
    file delete -force $deck_path $log_path
    if {[catch {
        set channel [open $deck_path w]
        puts -nonewline $channel $deck
        close $channel
        set log [open $log_path w]
        set here [pwd]
        cd $folder
        try {
            set pipe [open |[list $program -b deck.sp 2>@1] r]
        } finally {
            cd $here
        }
    } message]} {
        catch {close $log}
        set state(error) [list "ERROR 1624: run $label could not start ngspice: $message" {VEMORA 1624}]
        return
    }
    fconfigure $pipe -blocking 0
    incr state(running)
    fileevent $pipe readable [list [namespace current]::collect $batch $program $folder $pipe $log $job]
}

proc vemora::spice::collect {batch program folder pipe log job} {
    upvar #0 $batch state
    lassign $job index key deck label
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
            vemora::error 1624 "run $label: ngspice $how (log $log_path)."
        }
        set results [parse_log $log_path [deck_measures $deck] $label]
        cache_store $key $deck $log_path $results
        set state(result,$index) $results
    } message options]} {
        if {[llength $state(error)] == 0} {
            set state(error) [list $message [dict get $options -errorcode]]
        }
    }

    incr state(running) -1
    launch $batch $program $folder
    set state(event) 1
}

# Deck steps and names

# Largest and smallest nonzero Elmore delay
proc vemora::spice::elmore_range {rc name} {
    set largest 0.0
    set smallest Inf
    dict for {node delay} [elmore $rc] {
        if {$delay > 0} {
            set largest [expr {max($largest, $delay)}]
            set smallest [expr {min($smallest, $delay)}]
        }
    }
    if {$largest == 0} {
        vemora::error 1630 "RC netlist $name has no node behind a resistance, nothing to measure."
    }
    return [list $largest $smallest]
}

proc vemora::spice::largest_elmore {rc} {
    lindex [elmore_range $rc "driven by [dict get $rc driver]"] 0
}

# A node next to the source with little capacitance of its own can cross
# 10 % long before its Elmore delay, and ngspice measures nothing before its
# first time point (tstep / 100). So the first step also stays below R C of
# every such node. It costs a few dozen extra steps at most.
proc vemora::spice::first_step {rc smallest max_step} {
    foreach node [dict get $rc source_nodes] {
        set source($node) 1
    }
    array set own {}
    foreach capacitor [dict get $rc capacitors] {
        lassign $capacitor name node farads
        set own($node) [expr {[info exists own($node)] ? $own($node) + $farads : $farads}]
    }
    foreach resistor [dict get $rc resistors] {
        lassign $resistor name a b ohms
        if {[info exists source($a)] == [info exists source($b)]} {
            continue
        }
        set far [expr {[info exists source($a)] ? $b : $a}]
        if {[info exists own($far)]} {
            set smallest [expr {min($smallest, $ohms * $own($far))}]
        }
    }
    return [expr {max($smallest / 100.0, 1e-8 * $max_step)}]
}

# Element and node names of the netlist, in lower case, with their owner
proc vemora::spice::netlist_names {rc} {
    set taken {}
    foreach element [concat [dict get $rc resistors] [dict get $rc capacitors]] {
        dict set taken [string tolower [lindex $element 0]] netlist
    }
    foreach node [dict get $rc nodes] {
        dict set taken [string tolower $node] $node
    }
    return $taken
}

proc vemora::spice::claim_names {taken_var node rc_path names} {
    upvar 1 $taken_var taken
    foreach name $names {
        if {[dict exists $taken $name]} {
            vemora::error 1631 "deck name $name for node $node of $rc_path is already taken by [dict get $taken $name]."
        }
        dict set taken $name $node
    }
}

# RC step truth

proc vemora::spice::step_deck {rc_path load_path args} {
    vemora::parse_key_args step_deck args keys {-title -template}
    vemora::check_argc_eq0 step_deck $args
    lassign [template_and_title keys rc_step.sp $rc_path] template title
    return [fill_step_deck [read_rc $rc_path $load_path] $rc_path $load_path $template $title]
}

# -template, or the named one in templates/, and -title, or the netlist's name
proc vemora::spice::template_and_title {keys_var default rc_path} {
    upvar 1 $keys_var keys
    set template [file join $::vemora::root templates $default]
    if {[info exists keys(-template)]} {
        set template $keys(-template)
    }
    set title [file tail $rc_path]
    if {[info exists keys(-title)]} {
        set title $keys(-title)
    }
    list $template $title
}

proc vemora::spice::fill_step_deck {rc rc_path load_path template title} {
    set driver [dict get $rc driver]
    foreach node [dict get $rc source_nodes] {
        set source($node) 1
    }

    # time step and window from the Elmore delays
    lassign [elmore_range $rc $rc_path] largest smallest
    set max_step [expr {$largest / 200.0}]
    set tstep [first_step $rc $smallest $max_step]
    set window [format %.9g [expr {30.0 * $largest}]]

    # Each measured node N gets an integrator: Gint_N drives 1 A/V of
    # v(driver) - v(N) into the 1 F Cint_N, so v(int_N) is the running area
    # of 1 - v in seconds. par() would be simpler, but ngspice allows at most
    # 99 of them per deck, and B sources ran ten times slower than G and C.
    set taken [netlist_names $rc]
    set integrators {}
    set measures {}
    foreach node [dict get $rc nodes] {
        if {[info exists source($node)]} {
            continue
        }
        set name [node_name $node]
        claim_names taken $node $rc_path [list int_$name gint_$name cint_$name \
            t10_$name t50_$name t90_$name area_$name running_$name tarea_$name]
        lappend integrators \
            "Gint_$name 0 int_$name $driver $node 1" \
            "Cint_$name int_$name 0 1"
        # The area is the integrator's maximum over the window because the
        # last time point can fall a rounding short of it, where find at= fails.
        lappend measures \
            ".meas tran t10_$name when v($node)=0.1 cross=1" \
            ".meas tran t50_$name when v($node)=0.5 cross=1" \
            ".meas tran t90_$name when v($node)=0.9 cross=1" \
            ".meas tran area_$name max v(int_$name) from=0 to=$window" \
            ".meas tran running_$name integ v(int_$name) from=0 to=$window" \
            ".meas tran tarea_$name param='$window*area_$name-running_$name'"
    }

    return [vemora::template::fill $template [dict create \
        title $title \
        rc_path [file normalize $rc_path] \
        load_path [file normalize $load_path] \
        driver $driver \
        integrators [join $integrators \n] \
        tstep [format %.9g $tstep] \
        window $window \
        max_step [format %.9g $max_step] \
        measures [join $measures \n]]]
}

proc vemora::spice::step_truth {rc_path load_path} {
    lindex [step_truth_all [list [list $rc_path $load_path]]] 0
}

# Step truth of several RC netlists, {{rc load} ...}, in one batch of runs
proc vemora::spice::step_truth_all {pairs} {
    set template [file join $::vemora::root templates rc_step.sp]
    set netlists {}
    set decks {}
    set labels {}
    foreach pair $pairs {
        lassign $pair rc_path load_path
        set rc [read_rc $rc_path $load_path]
        lappend netlists $rc
        lappend decks [fill_step_deck $rc $rc_path $load_path $template [file tail $rc_path]]
        lappend labels "rc_step [file tail $rc_path]"
    }
    set truths {}
    foreach rc $netlists results [run_all $decks -names $labels] {
        lappend truths [step_results $rc $results]
    }
    return $truths
}

# Nodes of a netlist behind some resistance, in netlist order
proc vemora::spice::measured_nodes {rc} {
    set sources [dict get $rc source_nodes]
    lmap node [dict get $rc nodes] {expr {$node in $sources ? [continue] : $node}}
}

proc vemora::spice::step_results {rc results} {
    set nodes {}
    foreach node [measured_nodes $rc] {
        set name [node_name $node]

        # The integrator runs from t = 0, but ngspice's integ of it starts at
        # the first time point after 0 (its from= value). 1 - v is 1 up to
        # there, so the running area is t and we take t^2 / 2 off tarea.
        set start [dict get $results running_$name.from]
        set tarea [expr {[dict get $results tarea_$name] - $start * $start / 2.0}]

        dict set nodes $node [dict create \
            area [dict get $results area_$name] \
            tarea $tarea \
            t10 [dict get $results t10_$name] \
            t50 [dict get $results t50_$name] \
            t90 [dict get $results t90_$name]]
    }
    return [dict create driver [dict get $rc driver] source_nodes [dict get $rc source_nodes] nodes $nodes]
}

# RC ramp truth

proc vemora::spice::check_transition {transition} {
    if {![string is double -strict $transition] || $transition != $transition} {
        vemora::error 1632 "ramp transition '$transition' is not a number."
    }
    if {$transition <= 0} {
        vemora::error 1633 "ramp transition $transition is not positive."
    }
    if {$transition == Inf} {
        vemora::error 1634 "ramp transition $transition is not finite."
    }
    return [expr {double($transition)}]
}

proc vemora::spice::ramp_deck {rc_path load_path args} {
    vemora::parse_key_args ramp_deck args keys {-transition -title -template}
    vemora::check_argc_eq0 ramp_deck $args
    if {![info exists keys(-transition)]} {
        vemora::error 1635 "ramp_deck needs -transition."
    }
    lassign [template_and_title keys rc_ramp.sp $rc_path] template title
    return [fill_ramp_deck [read_rc $rc_path $load_path] $rc_path $load_path $template $title $keys(-transition)]
}

proc vemora::spice::fill_ramp_deck {rc rc_path load_path template title transition} {
    variable ramp_levels
    set transition [check_transition $transition]
    foreach node [dict get $rc source_nodes] {
        set source($node) 1
    }

    # Every node is past 0.9 by tt + 10 times its Elmore delay, because
    # 1 - v of a ramp response stays below T_D / (t - tt). The crossing error
    # is mostly the measure's linear interpolation just after the corner at
    # tt, so it goes with the square of the max step and not with reltol. At
    # 1/2000 of the largest Elmore delay the delays of tests/cases stay within
    # 1e-5 of a run 30 times finer.
    lassign [elmore_range $rc $rc_path] largest smallest
    set max_step [expr {$largest / 2000.0}]
    set tstep [first_step $rc $smallest $max_step]
    set window [expr {$transition + 10.0 * $largest}]

    # ngspice prints a when= result to 6 digits, far too few for the delay of
    # a near node under a slow ramp. So each crossing is measured from the
    # input's own crossing with trig at=, whose result gets 7 digits of the
    # delay itself, and ramp_results adds the trig time back.
    set taken [netlist_names $rc]
    set measures {}
    foreach node [dict get $rc nodes] {
        if {[info exists source($node)]} {
            continue
        }
        set name [node_name $node]
        set made {}
        foreach {percent level} $ramp_levels {
            lappend made d${percent}_$name
        }
        claim_names taken $node $rc_path $made
        foreach {percent level} $ramp_levels {
            lappend measures ".meas tran d${percent}_$name trig at=[expr {$level * $transition}] targ v($node) val=$level cross=1"
        }
    }

    return [vemora::template::fill $template [dict create \
        title $title \
        rc_path [file normalize $rc_path] \
        load_path [file normalize $load_path] \
        driver [dict get $rc driver] \
        transition $transition \
        tstep [format %.9g $tstep] \
        window [format %.9g $window] \
        max_step [format %.9g $max_step] \
        measures [join $measures \n]]]
}

proc vemora::spice::ramp_truth {rc_path load_path transition} {
    lindex [ramp_truth_all [list [list $rc_path $load_path $transition]]] 0
}

# Ramp truth of several RC netlists, {{rc load transition} ...}, in one batch
# of runs
proc vemora::spice::ramp_truth_all {cases} {
    set template [file join $::vemora::root templates rc_ramp.sp]
    set netlists {}
    set transitions {}
    set decks {}
    set labels {}
    foreach case $cases {
        if {[llength $case] != 3} {
            vemora::error 1636 "ramp case '$case' is not {rc_path load_path transition}."
        }
        lassign $case rc_path load_path transition
        set transition [check_transition $transition]
        set pair [list $rc_path $load_path]
        if {![info exists read($pair)]} {
            set read($pair) [read_rc $rc_path $load_path]
        }
        set rc $read($pair)
        lappend netlists $rc
        lappend transitions $transition
        lappend decks [fill_ramp_deck $rc $rc_path $load_path $template [file tail $rc_path] $transition]
        lappend labels "rc_ramp [file tail $rc_path] tt=[format %.6g $transition]"
    }
    set truths {}
    foreach rc $netlists transition $transitions results [run_all $decks -names $labels] {
        lappend truths [ramp_results $rc $results $transition]
    }
    return $truths
}

proc vemora::spice::ramp_results {rc results transition} {
    variable ramp_levels
    set transition [check_transition $transition]
    set nodes {}
    foreach node [measured_nodes $rc] {
        set name [node_name $node]
        set crossings {}
        foreach {percent level} $ramp_levels {
            if {![dict exists $results d${percent}_$name]} {
                vemora::error 1637 "ramp results have no measure d${percent}_$name for node $node."
            }
            # ngspice prints the trig time to 7 digits; a deck of another
            # transition is off by far more
            set own [expr {$level * $transition}]
            if {![dict exists $results d${percent}_$name.trig]
                    || abs([dict get $results d${percent}_$name.trig] - $own) > 1e-6 * $own} {
                vemora::error 1638 "ramp results of node $node were not measured from $own s, the alpha $level crossing of a $transition s ramp."
            }
            dict set crossings t$percent [expr {$own + [dict get $results d${percent}_$name]}]
        }
        dict set nodes $node $crossings
    }
    return [dict create driver [dict get $rc driver] source_nodes [dict get $rc source_nodes] \
        transition $transition nodes $nodes]
}
