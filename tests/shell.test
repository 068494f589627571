package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora
source [file join $root tests launcher.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_RUN_DIR) [file join $scratch run]

set single [file join $root tests cases single.spef]

# Runs bin/vemora on a pseudo-terminal made by script(1), with TEXT typed in;
# returns the exit status and everything the terminal showed
proc on_terminal {text} {
    set command [list [info nameofexecutable] [file join $::root bin vemora]]
    set status [catch {exec script -qec [join $command] /dev/null << $text} output]
    list $status [string map {\r {}} $output]
}

# Status, standard output and standard error of bin/vemora with TEXT piped in
proc piped {text} {
    lassign [vemora_split << $text] status output diagnostics
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output $diagnostics
}

# Standard output of SCRIPT run in this interpreter
proc capture_stdout {script} {
    rename ::puts ::original_puts
    set ::captured ""
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
            return
        }
        ::original_puts {*}$args
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::original_puts ::puts
    }
    return $::captured
}

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [lindex [dict get $options -errorcode] 1] $message
}

# Piped input

test pipe-1 {piped commands stop at the first error, which goes to stderr with exit status 1} -body {
    piped "puts first\nreport_moments -net nokit_net\nputs after\n"
} -result {1 first {vemora: ERROR 1013: report_moments: net nokit_net has not been read.}}

test pipe-2 {a Tcl error without a number stops piped input as ERROR 1000} -body {
    piped "nokit_command\nputs after\n"
} -result {1 {} {vemora: ERROR 1000: invalid command name "nokit_command"}}

test pipe-3 {an unclosed brace at the end of piped input is an error naming its first line} -body {
    piped "puts first\nputs \{unclosed\nputs more\n"
} -result {1 first {vemora: ERROR 1036: standard input ends inside an unfinished command, which starts on line 2.}}

test pipe-4 {a last line without a newline still runs, and a bare open bracket there fails} -body {
    list [piped "puts first\nputs last"] [lindex [piped "puts \[string cat a"] 2]
} -result {{0 {first
last} {}} {vemora: ERROR 1036: standard input ends inside an unfinished command, which starts on line 1.}}

test pipe-5 {piped commands print no prompt, and a command may span lines} -body {
    piped "foreach x {1 2} {\n    puts \$x\n}\nstring cat a b\n"
} -result {0 {1
2
ab} {}}

test pipe-6 {empty piped input exits 0 with nothing printed} -body {
    piped ""
} -result {0 {} {}}

# Terminal

test terminal-1 {a terminal session prompts and goes on after an error} -body {
    lassign [on_terminal "report_moments -net nokit_net\nputs after\n"] status output
    list $status [regexp {vemora> } $output] \
        [regexp {vemora: ERROR 1013: report_moments: net nokit_net has not been read\.} $output] \
        [regexp -line {^(vemora> )?after$} $output]
} -result {0 1 1 1}

test terminal-2 {a terminal session that ends inside a command fails} -body {
    lassign [on_terminal "puts \{unclosed\n"] status output
    list $status [regexp {vemora: ERROR 1036: standard input ends inside an unfinished command, which starts on line 1\.} $output]
} -result {1 1}

# Unclosed braces in -c and scripts

set unfinished "vemora: ERROR 1037: -c ends inside an unfinished command:"
set brace "\{"

test brace-cli-1 {an unclosed brace in -alphas, -nodes or -net names the option, its line and its column} -body {
    lmap command [list \
        "report_delays -net dout0 -metric pade -input step -alphas ${brace}0.5 0.9 -format csv" \
        "report_moments -net dout0 -nodes ${brace}u1:A -format csv" \
        "report_moments -net ${brace}dout0 -format csv"] {
        vemora_cli -c "read_spef $single\n$command"
    }
} -result [list \
    [list 1 "$unfinished the brace that opens the value of report_delays -alphas on line 2, column 59 is never closed."] \
    [list 1 "$unfinished the brace that opens the value of report_moments -nodes on line 2, column 34 is never closed."] \
    [list 1 "$unfinished the brace that opens the value of report_moments -net on line 2, column 21 is never closed."]]

test brace-cli-2 {a quote, a bracket, a brace around closed ones and one after no option are named too} -body {
    lmap command [list \
        "report_moments -net \"dout0 -format csv" \
        "report_moments -net \[lindex dout0 -format csv" \
        "report_moments -net dout0 -nodes ${brace}{u1:A} {dout0:1} -format csv" \
        "report_moments ${brace}-net dout0"] {
        lindex [vemora_cli -c "read_spef $single; $command"] 1
    }
} -match glob -result [list \
    "$unfinished the quote that opens the value of report_moments -net on line 1, column * is never closed." \
    "$unfinished the bracket that opens the value of report_moments -net on line 1, column * is never closed." \
    "$unfinished the brace that opens the value of report_moments -nodes on line 1, column * is never closed." \
    "$unfinished the brace that opens argument 1 of report_moments on line 1, column * is never closed."]

test brace-cli-3 {the commands are refused whole, so none of them runs} -body {
    lassign [vemora_split -c "puts first\nreport_moments -net ${brace}dout0"] status output diagnostics
    list $status [string map {"child process exited abnormally" {}} $output] $diagnostics
} -result [list 1 {} "$unfinished the brace that opens the value of report_moments -net on line 2, column 21 is never closed."]

test brace-cli-4 {a script file with an unclosed brace is named with the line of the brace} -body {
    set script [file join $scratch unclosed.tcl]
    set channel [open $script w]
    puts $channel "read_spef $single\n# the nodes\nreport_moments -net dout0 \\\n    -nodes ${brace}u1:A"
    close $channel
    vemora_cli $script
} -result [list 1 "vemora: ERROR 1037: [file join $scratch unclosed.tcl] ends inside an unfinished command: the brace that opens the value of report_moments -nodes on line 4, column 12 is never closed."]

# Launcher arguments

# exit status and everything bin/vemora printed
proc launcher {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin vemora] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

set usage {usage: vemora ?SCRIPT? | vemora -c "COMMANDS" | vemora -h}

test usage-1 {an unknown option is named, then the usage line, with exit status 2} -body {
    list [launcher -x] [launcher -x $single]
} -result [list [list 2 "vemora: ERROR 1038: unknown option -x.\n$usage"] [list 2 "vemora: ERROR 1038: unknown option -x.\n$usage"]]

test usage-2 {-c without its commands or with more, and a second argument, fail the same way} -body {
    list [launcher -c] [launcher -c help help] [launcher $single help]
} -result [list [list 2 "vemora: ERROR 1038: -c takes one argument, the commands in one string.\n$usage"] \
    [list 2 "vemora: ERROR 1038: -c takes one argument, the commands in one string.\n$usage"] \
    [list 2 "vemora: ERROR 1038: unexpected argument help.\n$usage"]]

# help

test help-1 {help lists every user command with its arguments, sorted, one a line} -body {
    set lines [split [string trimright [capture_stdout {vemora::commands::help}] \n] \n]
    set names [lmap line $lines {lindex $line 0}]
    list [expr {$names eq [lsort $names]}] \
        [expr {[llength $names] == [llength [lsort -unique $names]]}] \
        [lsearch -inline $lines {write_liberty *}] [lsearch -inline $lines {help *}] \
        [lsearch -inline $lines {characterize_cell *}] \
        [expr {"read_spef" in $names && "report_delays" in $names && "report_moments" in $names}]
} -result {1 1 {write_liberty -corner CORNER FILE} {help [PATTERN]} {characterize_cell -cell CELL -corner CORNER} 1}

test help-2 {a glob pattern keeps the matching commands only} -body {
    set lines [split [string trimright [capture_stdout {vemora::commands::help report_*}] \n] \n]
    lmap line $lines {lindex $line 0}
} -result {report_delays report_moments}

test help-3 {internal procedures with argument lists are not listed} -body {
    set text [capture_stdout {vemora::commands::help}]
    list [info exists vemora::cmd_args(vemora::cutter::cut)] [string match *cutter* $text]
} -result {1 0}

test help-4 {an unmatched pattern fails naming it} -body {
    refusal {vemora::commands::help nokit_*}
} -result {1035 {ERROR 1035: help: no command matches 'nokit_*'.}}

test help-5 {more than one pattern fails} -body {
    refusal {vemora::commands::help read_* report_*}
} -result {1003 {ERROR 1003: help: unexpected argument report_* (usage: help [PATTERN]).}}

test help-6 {help reads the table when it runs, so a command defined later is listed} -setup {
    namespace eval vemora::commands {namespace export nokit_probe}
    proc vemora::commands::nokit_probe {args} {}
    vemora::define_cmd_args nokit_probe {-net NET}
} -body {
    capture_stdout {vemora::commands::help nokit_*}
} -cleanup {
    rename vemora::commands::nokit_probe {}
    unset vemora::cmd_args(nokit_probe)
} -result "nokit_probe -net NET\n"

test help-7 {bin/vemora -h, -help and --help print the list and exit 0} -body {
    set listed [lindex [vemora_split -c help] 1]
    lmap option {-h -help --help} {
        lassign [vemora_split $option] status output diagnostics
        list $status [expr {$output eq "usage: vemora ?SCRIPT? | vemora -c \"COMMANDS\" | vemora -h\n$listed"}] $diagnostics
    }
} -result {{0 1 {}} {0 1 {}} {0 1 {}}}

test help-8 {help is there in the shell, and an unmatched pattern exits 1} -body {
    list [lindex [vemora_split -c "help read_spef"] 1] [vemora_cli -c "help nokit_*"]
} -result {{read_spef [-verbose] FILE} {1 {vemora: ERROR 1035: help: no command matches 'nokit_*'.}}}

# Unknown corners from the command line

set nokit_corner {ERROR 2301: corner nokit_corner is not characterised (known: tt).}

test corner-cli-1 {characterize_cell -corner names the known corners} -body {
    vemora_cli -c "characterize_cell -cell sram1k_dout_drv -corner nokit_corner"
} -result [list 1 "vemora: $nokit_corner"]

test corner-cli-2 {write_liberty -corner names the known corners} -body {
    vemora_cli -c "write_liberty -corner nokit_corner [file join $scratch nokit.lib]"
} -result [list 1 "vemora: $nokit_corner"]

test corner-cli-3 {report_delays -driver -corner names the known corners} -body {
    vemora_cli -c "read_spef $single; report_delays -net dout0 -metric pade_two_pole -driver sram1k_dout_drv -edge fall -transition 88.08e-12 -alphas 0.5 -corner nokit_corner"
} -result [list 1 "vemora: $nokit_corner"]

test corner-cli-4 {piped characterize_cell with an unknown corner stops there} -body {
    piped "characterize_cell -cell sram1k_dout_drv -corner nokit_corner\nputs after\n"
} -result [list 1 {} "vemora: $nokit_corner"]

test corner-cli-kit {characterize_cell of a kit cell names the known corners too} -body {
    vemora_cli -c "characterize_cell -cell sky130_fd_sc_hd__nor2_1 -corner nokit_corner"
} -result [list 1 "vemora: $nokit_corner"]

test driver-cli-kit {report_delays -driver refuses a kit cell and lists the drivers} -body {
    vemora_cli -c "read_spef $single; report_delays -net dout0 -metric pade_two_pole -driver sky130_fd_sc_hd__inv_1 -edge fall -transition 88.08e-12 -alphas 0.5"
} -result {1 {vemora: ERROR 1005: report_delays -driver must be one of sram1k_dout_drv, sram32_dout_drv, sram1k_wl_drv, not 'sky130_fd_sc_hd__inv_1'.}}

test corner-library {scripts/library.tcl with an unknown corner fails once, before any cell} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts library.tcl] nokit_corner} output]
    list $status $output
} -result [list 1 "vemora: $nokit_corner"]

test usage-library {scripts/library.tcl takes one corner at most} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts library.tcl] nokit_corner nokit_corner} output]
    list $status $output
} -result {1 {usage: tclsh scripts/library.tcl ?CORNER?}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
