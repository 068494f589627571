# Command argument parsing and numbered errors

namespace eval vemora {
    variable cmd_args
    array set cmd_args {}
}

# Errors carry a four-digit number. The message is what the launcher prints
# after "vemora: ".
proc vemora::error {code message} {
    return -code error -level 2 -errorcode [list VEMORA $code] \
        [format "ERROR %04d: %s" $code $message]
}

# Writes TEXT to PATH, making its folder first. A failure is error CODE,
# naming the file as WHAT.
proc vemora::write_text {path text code what} {
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $path w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
    } message]} {
        vemora::error $code "cannot write $what $path ($message)."
    }
    return $path
}

proc vemora::warn {code message} {
    puts stderr [format "vemora: WARNING %04d: %s" $code $message]
}

proc vemora::define_cmd_args {cmd arglist} {
    variable cmd_args
    set cmd_args($cmd) $arglist
}

proc vemora::cmd_usage {cmd} {
    variable cmd_args
    if {[info exists cmd_args($cmd)]} {
        return "$cmd $cmd_args($cmd)"
    }
    return $cmd
}

# Splits key-value pairs and flags out of the list named by args_var, in the
# manner of OpenSTA's parse_key_args. What is left stays in args_var.
proc vemora::parse_key_args {cmd args_var keys_var keys {flags_var ""} {flags {}}} {
    upvar 1 $args_var cmd_arguments
    upvar 1 $keys_var key_values
    if {$flags_var ne ""} {
        upvar 1 $flags_var flag_values
    }
    array set key_values {}
    array set flag_values {}
    set rest {}
    set count [llength $cmd_arguments]
    for {set i 0} {$i < $count} {incr i} {
        set arg [lindex $cmd_arguments $i]
        if {$arg in $keys} {
            if {$i + 1 >= $count} {
                vemora::error 1001 "$cmd $arg is missing a value."
            }
            incr i
            set key_values($arg) [lindex $cmd_arguments $i]
        } elseif {$arg in $flags} {
            set flag_values($arg) 1
        } elseif {[string match -* $arg] && ![string is double -strict $arg]} {
            vemora::error 1002 "$cmd: unknown option $arg (usage: [vemora::cmd_usage $cmd])."
        } else {
            lappend rest $arg
        }
    }
    set cmd_arguments $rest
}

proc vemora::check_argc_eq0 {cmd arglist} {
    if {[llength $arglist] != 0} {
        vemora::error 1003 "$cmd: unexpected argument [lindex $arglist 0] (usage: [vemora::cmd_usage $cmd])."
    }
}

proc vemora::check_argc_eq1 {cmd arglist} {
    if {[llength $arglist] != 1} {
        vemora::error 1004 "$cmd needs exactly one positional argument (usage: [vemora::cmd_usage $cmd])."
    }
}

proc vemora::check_one_of {cmd key value choices} {
    if {$value ni $choices} {
        vemora::error 1005 "$cmd $key must be one of [join $choices {, }], not '$value'."
    }
}

# VALUE as a double, once it is a non-negative plain decimal
proc vemora::check_nonnegative_float {cmd key value} {
    if {![vemora::units::is_decimal $value] || [vemora::units::decimal $value] < 0} {
        vemora::error 1006 "$cmd $key must be a non-negative decimal number, not '$value'."
    }
    vemora::units::decimal $value
}

# help reads the argument table and the exports when it runs, because
# commands.tcl is sourced after this file.
namespace eval vemora::commands {
    namespace export help
}

vemora::define_cmd_args help {[PATTERN]}

proc vemora::commands::help {args} {
    if {[llength $args] > 1} {
        vemora::error 1003 "help: unexpected argument [lindex $args 1] (usage: [vemora::cmd_usage help])."
    }
    set pattern [expr {[llength $args] ? [lindex $args 0] : "*"}]

    # the exported user commands
    set names {}
    foreach export [namespace eval ::vemora::commands {namespace export}] {
        foreach command [info commands ::vemora::commands::$export] {
            lappend names [namespace tail $command]
        }
    }
    set names [lsort -unique [lsearch -all -inline -glob $names $pattern]]
    if {[llength $names] == 0} {
        vemora::error 1035 "help: no command matches '$pattern'."
    }
    puts [join [lmap name $names {vemora::cmd_usage $name}] \n]
}
