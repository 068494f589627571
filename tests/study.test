package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set base [file join $root tests cases spef two_node_ohm]

proc rows_of {pairs} {
    lmap {node value} $pairs {dict create node $node m1_pct $value}
}

# worst pick, unequal values in both orders
test worst-1 {greater value last} -body {
    dict get [vemora::study::worst [rows_of {a 0.1 b 0.3}] m1_pct] node
} -result b

test worst-2 {greater value first} -body {
    dict get [vemora::study::worst [rows_of {a 0.3 b 0.1}] m1_pct] node
} -result a

test worst-3 {greater value in the middle} -body {
    dict get [vemora::study::worst [rows_of {a 0.1 b 0.4 c 0.2}] m1_pct] node
} -result b

test worst-4 {no rows fails} -body {
    vemora::study::worst {} m1_pct
} -returnCodes error -match glob -result {ERROR 1809:*}

test median-1 {odd and even counts, unsorted} -body {
    list [vemora::study::median {3 1 2}] [vemora::study::median {4 1 3 2}]
} -result {2 2.5}

# printed figures: a value just past the 0.5 bound must not print as 0.5
test figure-1 {the bound just met} -body {
    scan [vemora::study::figure moment_m1_pct 0.5] "moment_m1_pct = %g" value
    expr {$value <= 0.5}
} -result 1

test figure-2 {the bound just past} -body {
    scan [vemora::study::figure moment_m1_pct 0.500001] "moment_m1_pct = %g" value
    expr {$value > 0.5}
} -result 1

test relative-1 {relative error in both senses} -body {
    list [vemora::study::relative_pct 101.0 100.0] [vemora::study::relative_pct 99.0 100.0]
} -result {1.0 1.0}

test relative-2 {a zero or garbled reference fails} -body {
    list [catch {vemora::study::relative_pct 1.0 0.0}] [catch {vemora::study::relative_pct 1.0 abc}]
} -result {1 1}

# moment rows against a made-up ngspice result of the two-node tree
proc truth {args} {
    set truth [dict create driver drv_z source_nodes {drv_z} nodes {
        n_1 {area 3.5e-11 tarea 2.475e-21 t10 0 t50 0 t90 0}
        u1_a {area 8.5e-11 tarea 6.725e-21 t10 0 t50 0 t90 0}
    }]
    foreach {key value} $args {
        dict set truth {*}$key $value
    }
    return $truth
}

test rows-1 {the source node is left out and listed, the others measured} -body {
    set result [vemora::study::moment_rows $base [truth]]
    list [lmap row [dict get $result rows] {dict get $row node}] [dict get $result left_out] \
        [lmap row [dict get $result rows] {expr {[dict get $row m1_pct] < 1e-9 && [dict get $row m2_pct] < 1e-9}}]
} -result {{n:1 u1:A} {{two_node_ohm drv:Z}} {1 1}}

test rows-2 {an error is measured against ngspice} -body {
    set result [vemora::study::moment_rows $base [truth {nodes u1_a area} 8.0e-11]]
    format %.4f [dict get [lindex [dict get $result rows] 1] m1_pct]
} -result 6.2500

test rows-3 {source classes that disagree fail} -body {
    vemora::study::moment_rows $base [truth source_nodes {drv_z n_1}]
} -returnCodes error -match glob -result {ERROR 1805:*}

test rows-4 {a missing ngspice measure fails} -body {
    set bad [truth]
    dict unset bad nodes u1_a
    vemora::study::moment_rows $base $bad
} -returnCodes error -match glob -result {ERROR 1807:*u1:A*}

test rows-5 {a netlist node the SPEF lacks fails} -body {
    vemora::study::moment_rows $base [truth {nodes n_9} {area 1e-11 tarea 1e-21}]
} -returnCodes error -match glob -result {ERROR 1806:*n_9*}

test cases-1 {a case without its RC netlist fails} -setup {
    set folder [file join [temporaryDirectory] lonely]
    file mkdir $folder
    close [open [file join $folder net.spef] w]
} -body {
    vemora::study::cases $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ERROR 1801:*net.rc.sp*}

test cases-2 {an empty folder fails} -setup {
    set folder [file join [temporaryDirectory] empty]
    file mkdir $folder
} -body {
    vemora::study::cases $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ERROR 1802:*}

cleanupTests
