package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

# scratch folder outside the tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc write_template {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set divider [write_template divider.sp "divider {title}\nR1 {input} mid {ohms}\nR2 mid 0 {ohms}\n.end\n"]

test template-fill-1 {every field is replaced, repeats included} -body {
    vemora::template::fill $divider {title half input in ohms 1k}
} -result "divider half\nR1 in mid 1k\nR2 mid 0 1k\n.end\n"

test template-fill-2 {a value holding a field name is not filled again} -body {
    vemora::template::fill $divider {title {{ohms}} input in ohms 1k}
} -result "divider {ohms}\nR1 in mid 1k\nR2 mid 0 1k\n.end\n"

test template-fill-3 {braces that do not form a field name are left alone} -body {
    set path [write_template braces.sp "braces {x}\nB1 a 0 v={Vdd} \$ {1st} {a-b}\n"]
    vemora::template::fill $path {x y}
} -result "braces y\nB1 a 0 v={Vdd} \$ {1st} {a-b}\n"

test template-unfilled-1 {a field left unfilled fails and names it} -body {
    vemora::template::fill $divider {title half input in}
} -returnCodes error -match glob -result "ERROR 1504: template *divider.sp field {ohms} is left unfilled."

test template-unfilled-2 {the error code is 1504} -body {
    catch {vemora::template::fill $divider {title half ohms 1k}}
    set ::errorCode
} -result {VEMORA 1504}

test template-unused-1 {a value without a field fails and names it} -body {
    vemora::template::fill $divider {title half input in ohms 1k corner tt}
} -returnCodes error -match glob -result "ERROR 1503: template *divider.sp has no field {corner}*"

test template-unused-2 {a value named in capitals does not fill a lower-case field} -body {
    vemora::template::fill $divider {title half input in ohms 1k OHMS 2k}
} -returnCodes error -match glob -result "ERROR 1503: *{OHMS}*"

test template-missing-1 {a missing template fails and names it} -body {
    vemora::template::fill [file join $scratch nothere.sp] {}
} -returnCodes error -match glob -result "ERROR 1501: template *nothere.sp does not exist."

test template-title-1 {a blank first line is not a title} -body {
    set path [write_template blank.sp "\nR1 {a} 0 1k\n.end\n"]
    vemora::template::fill $path {a x}
} -returnCodes error -match glob -result "ERROR 1502: template *blank.sp has no title line*"

test template-title-2 {a dot command on line 1 is not a title} -body {
    set path [write_template dot.sp ".include {model}\nR1 a 0 1k\n.end\n"]
    vemora::template::fill $path {model m.sp}
} -returnCodes error -match glob -result "ERROR 1502: template *dot.sp has no title line*"

test template-title-3 {a title made of a field is accepted} -body {
    set path [write_template field_title.sp "{title}\n.end\n"]
    vemora::template::fill $path {title check}
} -result "check\n.end\n"

test template-rc-step-1 {the step template takes exactly its own fields} -body {
    set path [file join $root templates rc_step.sp]
    set values {}
    foreach name {title rc_path load_path driver integrators tstep window max_step measures} {
        dict set values $name x
    }
    string length [vemora::template::fill $path $values]
} -match regexp -result {^[0-9]+$}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
