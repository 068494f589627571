# Runs bin/vemora for the tests that need the command line

# status, standard output and standard error
proc vemora_split {args} {
    # a file of its own, since test files run side by side in one folder
    close [file tempfile errors]
    set status [catch {exec [info nameofexecutable] [file join $::root bin vemora] {*}$args 2>$errors} output]
    set fd [open $errors]
    set diagnostics [string trim [read $fd]]
    close $fd
    file delete $errors
    list $status $output $diagnostics
}

# status and standard output, or on failure the error line
proc vemora_cli {args} {
    lassign [vemora_split {*}$args] status output diagnostics
    if {$status} {
        return [list 1 [lindex [split $diagnostics \n] end]]
    }
    list 0 $output
}
