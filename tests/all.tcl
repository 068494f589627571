# Runs every tests/*.test file in its own tclsh and sums the results
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
foreach path [lsort [glob -directory $here $pattern]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total pass skip fail]} {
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
