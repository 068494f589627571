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

# The report, over a copy of two small cases run in ngspice here

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set env(VEMORA_RUN_DIR) [file join $scratch run]
set env(VEMORA_CACHE) [file join $scratch cache]

set report_folder [file join $scratch cases]
set report_cases {single unbalanced_3}
file mkdir $report_folder
foreach name $report_cases {
    foreach part {.spef .rc.sp .load.sp} {
        file copy [file join $root tests cases $name$part] $report_folder
    }
}

set studies {}
proc studies {} {
    global studies report_folder
    if {$studies eq ""} {
        set studies [list [vemora::study::use_macro] \
            [vemora::study::moment_study $report_folder] \
            [vemora::study::delay_study $report_folder] \
            [vemora::study::ramp_study $report_folder]]
    }
    return $studies
}

set named {metric pade_two_pole share 0.125 corner tt cells {sram1k_dout_drv sram32_dout_drv}}
set unnamed {metric {} reason {ERROR 1620: ngspice is not on PATH.} corner tt}

proc report {{recommendation {}}} {
    if {$recommendation eq ""} {
        set recommendation $::named
    }
    vemora::study::report {*}[studies] $recommendation
}

proc tables {blocks} {
    lmap block $blocks {expr {[llength [dict get $block table]] ? $block : [continue]}}
}

proc key_terms {block} {
    set terms {}
    foreach entry [dict get $block key] {
        lappend terms {*}[lindex $entry 0]
    }
    return $terms
}

# Words a table prints that its key does not name. Numbers and case names
# are data, every other word must be a key term.
proc unexplained {block} {
    set terms [lsort -unique [key_terms $block]]
    set terms [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $terms]
    set left {}
    foreach line [dict get $block table] {
        set words [lmap word [regexp -all -inline {\S+} $line] {
            expr {[string is double -strict $word] || $word in $::report_cases ? [continue] : $word}
        }]
        set text " [join $words] "
        set before {}
        while {$text ne $before} {
            set before $text
            foreach term $terms {
                set text [string map [list " $term " " "] $text]
            }
        }
        lappend left {*}[regexp -all -inline {\S+} $text]
    }
    lsort -unique $left
}

# the paper's sections by equation number
set paper_sections {2 1 7 3 8 11 3.1 12 16 3.2 17 22 4 23 28 5.1 29 35 5.2 36 39}
proc paper_section {number} {
    foreach {section first last} $::paper_sections {
        if {$number >= $first && $number <= $last} {
            return $section
        }
    }
    return none
}

test key-1 {every table has a key} -body {
    lmap block [tables [report]] {expr {[llength [dict get $block key]] ? [continue] : [dict get $block title]}}
} -result {}

test key-2 {the key of every table names each word the table prints} -body {
    lmap block [tables [report]] {
        set words [unexplained $block]
        expr {[llength $words] ? [list [dict get $block title] $words] : [continue]}
    }
} -result {}

test key-3 {the claim tables name their code words} -body {
    set terms {}
    foreach block [tables [report]] {
        lappend terms {*}[key_terms $block]
    }
    lmap word {clamped {no step} {no root} {ramp reg} inside outside -} {expr {$word in $terms ? [continue] : $word}}
} -result {}

test key-4 {the key check sees a word no key names} -body {
    unexplained [vemora::study::block title [list "metric   gremlin 0.5"] {{metric {the delay model}}}]
} -result gremlin

test alpha-1 {every alpha heading names the worst and the median beneath it} -body {
    set headings 0
    set missing {}
    foreach block [tables [report]] {
        set lines [dict get $block table]
        foreach line $lines next [lrange $lines 1 end] {
            set count [regexp -all {alpha [0-9.]+} $line]
            if {$count == 0} {
                continue
            }
            incr headings
            if {[regexp -all {\mworst\M} $next] != $count || [regexp -all {\mmedian\M} $next] != $count} {
                lappend missing [dict get $block title]
            }
        }
    }
    list [expr {$headings == 2 + [llength $vemora::study::metrics] + [llength $vemora::study::ramp_factors]}] $missing
} -result {1 {}}

test cite-1 {every equation the report names gives its section of the paper} -body {
    set text [regsub -all {\s+} [vemora::study::report_text [report]] " "]
    set found 0
    set wrong {}
    foreach {match numbers section} [regexp -all -inline \
            {[Ee]quations? ([0-9]+(?:(?:, | and | to )[0-9]+)*)(?: \(\[1\] section ([0-9.]+)\))?} $text] {
        incr found
        foreach number [regexp -all -inline {[0-9]+} $numbers] {
            if {[paper_section $number] ne $section} {
                lappend wrong $match
            }
        }
    }
    list [expr {$found > 0}] [lsort -unique $wrong]
} -result {1 {}}

test cite-2 {the paper's title is given once, as reference [1]} -body {
    set text [regsub -all {\s+} [vemora::study::report_text [report]] " "]
    set title "An Explicit RC-Circuit Delay Approximation Based on the First Three Moments of the Impulse Response"
    list [regexp -all -- $title $text] [regexp -- " References \\\[1\\\] \[^\\\[\]*$title" $text]
} -result {1 1}

test cite-3 {one equation and a pair in one section} -body {
    list [vemora::study::cite 36] [vemora::study::cite 34 35] [vemora::study::cite 1] [vemora::study::cite 39]
} -result {{equation 36 ([1] section 5.2)} {equations 34 and 35 ([1] section 5.1)} {equation 1 ([1] section 2)} {equation 39 ([1] section 5.2)}}

test cite-4 {equations just past the paper's first and last fail} -body {
    list [catch {vemora::study::cite 0} zero] $zero [catch {vemora::study::cite 40} forty] $forty
} -match glob -result {1 {ERROR 1817:*} 1 {ERROR 1817:*}}

test cite-5 {a garbled or missing equation number fails} -body {
    set codes [lmap number {x 36.0 036 {} -1} {
        catch {vemora::study::cite $number} message
        lindex $message 1
    }]
    catch {vemora::study::cite} message
    lappend codes [lindex $message 1]
} -result {1817: 1817: 1817: 1817: 1817: 1817:}

test cite-6 {equations of two sections are cited one at a time} -body {
    vemora::study::cite 35 36
} -returnCodes error -match glob -result {ERROR 1818:*}

test recommend-1 {the report names the recommended metric and its share of the bound} -body {
    set text [vemora::study::report_text [report]]
    list [regexp -line {^Recommended metric: pade_two_pole\M} $text] [regexp {\m0\.125 of its bound} $text] \
        [regexp {none named yet} $text]
} -result {1 1 0}

test recommend-2 {without the driven runs none is named, and the report says why} -body {
    set text [vemora::study::report_text [report $unnamed]]
    list [regexp -line {^Recommended metric: none named yet} $text] [regexp {ERROR 1620: ngspice is not on PATH} $text] \
        [regexp {pade_two_pole} $text]
} -result {1 1 0}

test recommend-3 {a recommendation without a metric, with a garbled share or an unknown metric fails} -body {
    lmap recommendation [list {corner tt} [dict replace $named share abc] [dict replace $named share Inf] \
            [dict replace $named metric nokit_metric] [dict remove $unnamed reason]] {
        catch {vemora::study::report {*}[studies] $recommendation} message
        lindex $message 1
    }
} -result {1819: 1819: 1819: 1819: 1819:}

test recommend-4 {with no ngspice to run the driven decks, none is named and the reason is kept} -body {
    set fake [file join $scratch no_ngspice]
    set env(VEMORA_NGSPICE) $fake
    try {
        set result [vemora::study::recommendation $report_folder tt [file join $scratch driven]]
    } finally {
        unset env(VEMORA_NGSPICE)
    }
    list [dict get $result metric] [string match "ERROR 1620:*" [dict get $result reason]]
} -result {{} 1}

test recommend-5 {an unknown corner fails and is not taken for missing runs} -body {
    vemora::study::recommendation $report_folder nokit [file join $scratch driven]
} -returnCodes error -match glob -result {ERROR 2301:*}

test recommend-6 {a share of 0 is printed, one just below it fails} -body {
    set text [vemora::study::report_text [report [dict replace $named share 0]]]
    list [regexp {\m0\.000 of its bound} $text] \
        [catch {report [dict replace $named share -0.001]} message] [lindex $message 1]
} -result {1 1 1819:}

test recommend-7 {a folder without cases fails and is not taken for missing runs} -setup {
    set folder [file join $scratch no_cases]
    file mkdir $folder
} -body {
    vemora::study::recommendation $folder tt [file join $scratch driven]
} -returnCodes error -match glob -result {ERROR 1802:*}

test recommend-8 {the driven runs of a real case name one of the driven metrics} -body {
    set result [vemora::study::recommendation $report_folder tt [file join $scratch driven]]
    list [expr {[dict get $result metric] in $vemora::driven::metrics}] \
        [string is double -strict [dict get $result share]] [dict get $result cells]
} -result {1 1 {sram1k_dout_drv sram32_dout_drv}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
