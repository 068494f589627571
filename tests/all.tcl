# Runs every tests/*.test file in its own tclsh and sums the results
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# Known misses: FILE TEST REASON, one a line. Such a test still runs and its
# failure is printed, but it is counted apart; one that passes must leave the list.
array set listed {}
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(.+)$} $line -> file test reason]} {
        puts "tests/misses: garbled line '$line'"
        exit 1
    }
    set listed($file,$test) $reason
}
close $channel
set misses {}
set mended {}

foreach path [lsort [glob -directory $here $pattern]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total pass skip fail]} {
        set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
        foreach {line test} $failures {
            if {[info exists listed($name,$test)]} {
                lappend misses "$name $test: $listed($name,$test)"
                incr fail -1
            }
        }
        foreach key [array names listed $name,*] {
            set test [lindex [split $key ,] 1]
            if {$test ni $failures} {
                lappend mended "$name $test"
            }
        }
        incr passed $pass
        incr failed $fail
        incr skipped $skip
    } else {
        # a file that dies before its summary counts as one failure
        lappend broken $name
        incr failed
    }
}
if {[llength $broken]} {
    puts "test files that ended without a summary: [join $broken {, }]"
}
if {$skipped} {
    puts "$skipped test(s) skipped, counted as failed"
    incr failed $skipped
}
if {[llength $mended]} {
    puts "listed misses that no longer fail, to be taken off tests/misses (each counted as failed):"
    foreach test $mended {
        puts "  $test"
    }
    incr failed [llength $mended]
}
if {[llength $misses]} {
    puts "[llength $misses] listed miss(es), failing as tests/misses says and not counted:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
