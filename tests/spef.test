package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set cases [file join $root tests cases spef]

proc read_one {name} {
    set nets [vemora::spef::read [file join $::cases $name.spef]]
    vemora::rctree::build [lindex $nets 0]
}

proc refusal {name} {
    if {![catch {read_one $name} message options]} {
        return {read without error}
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

proc close_to {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# header units
test units-1 {every unit word of the standard} -body {
    lmap scale [list [vemora::units::spef_scale T_UNIT 1 NS] [vemora::units::spef_scale T_UNIT 1 PS] \
        [vemora::units::spef_scale C_UNIT 1 PF] [vemora::units::spef_scale C_UNIT 1 FF] \
        [vemora::units::spef_scale R_UNIT 1 OHM] [vemora::units::spef_scale R_UNIT 1 KOHM] \
        [vemora::units::spef_scale L_UNIT 1 HENRY] [vemora::units::spef_scale L_UNIT 1 MH] \
        [vemora::units::spef_scale L_UNIT 1 UH] [vemora::units::spef_scale C_UNIT 10 FF]] {
        format %.6g $scale
    }
} -result {1e-09 1e-12 1e-12 1e-15 1 1000 1 0.001 1e-06 1e-14}

test units-2 {a unit outside the standard fails} -body {
    vemora::units::spef_scale R_UNIT 1 MOHM
} -returnCodes error -match glob -result {ERROR 1102: *R_UNIT unit 'MOHM'*}

test units-3 {a non-positive multiplier fails} -body {
    vemora::units::spef_scale C_UNIT 0 FF
} -returnCodes error -match glob -result {ERROR 1103:*}

test units-4 {a multiplier that is not a finite decimal fails} -body {
    lmap word {Inf 1e400 0x64 NaN -Inf 1e-400 {} 1,0} {
        catch {vemora::units::spef_scale R_UNIT $word OHM} message
        string match "ERROR 1103: *R_UNIT multiplier '$word' is not a positive finite decimal." $message
    }
} -result {1 1 1 1 1 1 1 1}

test units-6 {a multiplier with leading zeros reads as a decimal} -body {
    list [vemora::units::spef_scale R_UNIT 010 OHM] [vemora::units::spef_scale R_UNIT 09 OHM] \
        [vemora::units::spef_scale R_UNIT 007.5 OHM]
} -result {10.0 9.0 7.5}

test units-5 {the largest double passes, and a scale past it fails} -body {
    list [vemora::units::spef_scale R_UNIT 1.7976931348623157e308 OHM] \
        [catch {vemora::units::spef_scale R_UNIT 1e306 KOHM} message] $message
} -result {1.7976931348623157e+308 1 {ERROR 1103: *R_UNIT 1e306 KOHM is out of range.}}

# the two-node tree, read in ohm and fF and in kOhm and pF
foreach name {two_node_ohm two_node_kohm} {
    test read-$name {resistors and capacitors in SI} -body {
        set tree [read_one $name]
        list [dict get $tree root] [dict get $tree order] \
            [close_to [dict get $tree resistance n:1] 1000.0] \
            [close_to [dict get $tree resistance u1:A] 2000.0] \
            [close_to [dict get $tree wire_cap n:1] 10e-15] \
            [close_to [dict get $tree wire_cap u1:A] 20e-15] \
            [close_to [dict get $tree pin_load u1:A] 5e-15] \
            [dict get $tree depth u1:A] [close_to [dict get $tree path u1:A] 3000.0]
    } -result {drv:Z {drv:Z n:1 u1:A} 1 1 1 1 1 2 1}
}

test read-triplet {the typical member of a triplet, and a coupling capacitor grounded with a note} -body {
    set tree [read_one coupling_triplet]
    list [close_to [dict get $tree resistance n:1] 1000.0] \
        [close_to [dict get $tree wire_cap u1:A] 20e-15] \
        [dict get $tree notes]
} -result {1 1 {{coupling capacitor 3 to net other grounded}}}

# refusals, one file each, at the line of the token at fault
foreach {name code pattern} {
    loop                      1304 {*net n: resistor 2 closes a loop between n:1 and u1:A*}
    floating                  1305 {*net n: no resistor path from the driver drv:Z reaches n:7*}
    zero_resistor             1213 {*zero_resistor.spef:24: net n: resistor 1 between drv:Z and n:1 has value 0.0 ohm*}
    negative_resistor         1213 {*negative_resistor.spef:25: net n: resistor 2 between n:1 and u1:A has value -2000.0 ohm*}
    second_driver             1302 {*net n has more than one driver: drv:Z, u1:Z*}
    no_driver                 1301 {*net n has no driver pin*}
    unknown_unit              1206 {*unknown_unit.spef:13: *R_UNIT unit 'MOHM'*}
    split_multiplier          1206 {*split_multiplier.spef:13: *R_UNIT multiplier '0'*}
    missing_unit              1207 {*missing_unit.spef: header has no *R_UNIT*}
    ends_early                1205 {*ends_early.spef: file ends early (at end of file).}
    r_net                     1202 {*r_net.spef:16: *R_NET is not supported*}
    stray_token               1203 {*stray_token.spef:27: unexpected 'junk' between sections*}
    map_no_name               1208 {*map_no_name.spef:18: *NAME_MAP entry *2 has no name*}
    garbled_res               1216 {*garbled_res.spef:24: net n: *RES entry 1 has no value.}
    extra_field               1215 {*extra_field.spef:24: net n: unexpected 'extra'*}
    garbled_value             1210 {*garbled_value.spef:24: net n: resistance 1 '1k0' is not a finite decimal number*}
    truncated                 1211 {*truncated.spef: net n: truncated, no *END (at end of file).}
    undefined_map             1209 {*undefined_map.spef:22: net n: name map index *4 is not defined*}
    second_cap                1212 {*second_cap.spef:23: net n: second *CAP section*}
    induc                     1214 {*induc.spef:26: net n: *INDUC is not supported*}
    missing_fields            1216 {*missing_fields.spef:25: net n: *RES entry 2 has no value.}
    short_res_last_line       1216 {*short_res_last_line.spef:25: net n: *RES entry 2 has no value.}
    short_res_second_node     1216 {*short_res_second_node.spef:25: net n: *RES entry 2 has no second node.}
    short_res_first_node_only 1216 {*short_res_first_node_only.spef:24: net n: *RES entry 1 has no second node.}
    short_cap_next_entry      1216 {*short_cap_next_entry.spef:21: net n: *CAP entry 1 has no value.}
    short_cap_end             1216 {*short_cap_end.spef:25: net n: *CAP entry 2 has no value.}
    short_cap_last_line       1216 {*short_cap_last_line.spef:25: net n: *CAP entry 2 has no value.}
    bad_direction             1217 {*bad_direction.spef:19: net n: pin u1:A has direction 'X'*}
    coupling_own              1218 {*coupling_own.spef:23: net n: coupling capacitor 3 joins two of its own nodes*}
    coupling_foreign          1219 {*coupling_foreign.spef:23: net n: coupling capacitor 3 joins m:1 and other:4*}
    duplicate_net             1220 {*duplicate_net.spef: net n has two *D_NET sections, on lines 16 and 28.}
} {
    test refuse-$name "refused: $name" -body {
        lassign [refusal $name] got message
        list $got [string match $pattern $message]
    } -result [list $code 1]
}

test d-net-line {each net carries the line of its *D_NET} -body {
    lmap net [vemora::spef::read [file join $cases two_nets.spef]] {
        list [dict get $net name] [dict get $net line]
    }
} -result {{n 16} {m 28}}

test refuse-missing-file {a missing file fails} -body {
    vemora::spef::read [file join $cases no_such_file.spef]
} -returnCodes error -match glob -result {ERROR 1201: cannot read SPEF file*}

test refuse-empty {a file with a header and no net fails} -setup {
    set path [file join [temporaryDirectory] header_only.spef]
    set channel [open [file join $cases two_node_ohm.spef]]
    set text [read $channel]
    close $channel
    set out [open $path w]
    puts $out [string range $text 0 [string first *D_NET $text]-1]
    close $out
} -body {
    vemora::spef::read $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {ERROR 1204:*holds no *D_NET*}

# numbers: every place a number is read takes finite decimals only
set places [file join $cases number_places.spef]

# A copy of number_places.spef in the temporary folder with WORD in place of
# the word at INDEX on LINE, or of one member of the min:typ:max triplet there.
proc planted {edits} {
    set channel [open $::places]
    set lines [split [read $channel] \n]
    close $channel
    foreach {line index member word} $edits {
        set words [regexp -all -inline {\S+} [lindex $lines $line-1]]
        if {$member ne ""} {
            set word [join [lreplace [split [lindex $words $index] :] $member $member $word] :]
        }
        lset lines $line-1 [join [lreplace $words $index $index $word]]
    }
    set path [file join [temporaryDirectory] number_places.spef]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

proc planted_refusal {edits} {
    set path [planted $edits]
    set code [catch {vemora::spef::read $path} message options]
    file delete $path
    if {!$code} {
        return {read without error}
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

test number-places-1 {the template reads, with every number in place} -body {
    set net [lindex [vemora::spef::read $places] 0]
    list [llength [dict get $net caps]] [llength [dict get $net resistors]] \
        [close_to [dict get $net total] 31e-15] [dict get $net notes]
} -result {3 2 1 {{coupling capacitor 3 to net other grounded}}}

foreach {place line index member code} {
    t_unit        11  1 {} 1206
    c_unit        12  1 {} 1206
    r_unit        13  1 {} 1206
    l_unit        14  1 {} 1206
    total         16  2 {} 1210
    coordinate_x  18  4 {} 1210
    coordinate_y  18  5 {} 1210
    pin_load      19  7 {} 1210
    rise_slew     19  9 {} 1210
    fall_slew     19 10 {} 1210
    cap_min       21  2  0 1210
    cap_typ       21  2  1 1210
    cap_max       21  2  2 1210
    cap           22  2 {} 1210
    coupling      23  3 {} 1210
    res_min       25  3  0 1210
    res_typ       25  3  1 1210
    res_max       25  3  2 1210
    res           26  3 {} 1210
} {
    foreach word {Inf 1e400 0x64 NaN} {
        test number-$place-$word "$word as $place is refused at line $line" -body {
            lassign [planted_refusal [list $line $index $member $word]] got message
            list $got [string match "*number_places.spef:$line: *'$word'*not a *finite decimal*" $message]
        } -result [list $code 1]
    }
}

test number-cap-name-1 {a third *CAP word that begins like a number is a value, and is refused} -body {
    lmap word {1k0 +x .5.5 -} {
        lassign [planted_refusal [list 22 2 {} $word]] got message
        list $got [string match "*number_places.spef:22: net n: capacitance 2 '$word' is not a finite decimal number." $message]
    }
} -result {{1210 1} {1210 1} {1210 1} {1210 1}}

test number-cap-name-2 {a third *CAP word that begins with a letter is a node of another net} -body {
    set path [planted {22 2 {} {k10 20}}]
    set net [lindex [vemora::spef::read $path] 0]
    file delete $path
    dict get $net notes
} -result {{coupling capacitor 2 to net k10 grounded} {coupling capacitor 3 to net other grounded}}

test number-limit-1 {the largest double reads as a resistance in ohm} -body {
    set path [planted {26 3 {} 1.7976931348623157e308}]
    set net [lindex [vemora::spef::read $path] 0]
    file delete $path
    lindex [dict get $net resistors] 1 3
} -result 1.7976931348623157e+308

test number-limit-2 {a resistance past the largest double fails} -body {
    planted_refusal {26 3 {} 1.8e308}
} -match glob -result {1210 {*number_places.spef:26: net n: resistance 2 '1.8e308' is not a finite decimal number.}}

test number-limit-3 {a resistance that overflows once scaled to ohm fails} -body {
    planted_refusal {13 2 {} KOHM 26 3 {} 1e306}
} -match glob -result {1210 {*number_places.spef:26: net n: resistance 2 '1e306' is out of range.}}

test number-zeros-1 {integers with leading zeros read as decimals, not octal} -body {
    set path [planted {13 1 {} 010 25 3 {} 09:010:011 26 3 {} 0020}]
    set net [lindex [vemora::spef::read $path] 0]
    file delete $path
    lmap resistor [dict get $net resistors] {lindex $resistor 3}
} -result {100.0 200.0}

test number-zeros-2 {a hexadecimal word with leading zeros is still refused} -body {
    planted_refusal {26 3 {} 00x64}
} -match glob -result {1210 {*number_places.spef:26: net n: resistance 2 '00x64' is not a finite decimal number.}}

test number-zeros-3 {010 reads as ten in a *CAP, a pin load and a *RES} -body {
    set path [planted {19 7 {} 010 22 2 {} 010 26 3 {} 010}]
    set tree [vemora::rctree::build [lindex [vemora::spef::read $path] 0]]
    file delete $path
    # u1:A also holds the 1 fF coupling capacitor
    list [close_to [dict get $tree pin_load u1:A] 10e-15] [close_to [dict get $tree wire_cap u1:A] 11e-15] \
        [dict get $tree resistance u1:A]
} -result {1 1 10.0}

# short entries, named at their own line
test short-entry-1 {a *CAP or *RES entry short of its last field, with an entry on the next line} -body {
    list [planted_refusal {22 2 {} {}}] [planted_refusal {25 3 {} {}}]
} -match glob -result {{1216 {*number_places.spef:22: net n: *CAP entry 2 has no value.}}\
 {1216 {*number_places.spef:25: net n: *RES entry 1 has no value.}}}

test short-entry-2 {a coupling *CAP entry short of its value, or of its second node too, before a keyword} -body {
    list [planted_refusal {23 3 {} {}}] [planted_refusal {23 3 {} {} 23 2 {} {}}]
} -match glob -result {{1216 {*number_places.spef:23: net n: *CAP entry 3 has no value.}}\
 {1216 {*number_places.spef:23: net n: *CAP entry 3 has no value.}}}

test short-entry-3 {an entry with its id alone, and an entry with every field on its line} -body {
    list [planted_refusal {25 3 {} {} 25 2 {} {} 25 1 {} {}}] \
        [llength [dict get [lindex [vemora::spef::read $places] 0] resistors]]
} -match glob -result {{1216 {*number_places.spef:25: net n: *RES entry 1 has no first node.}} 2}

# negative capacitance, as written in the file's *C_UNIT
test negative-cap-1 {a ground capacitor just below 0 fails at its line, in the file's unit} -body {
    list [planted_refusal {22 2 {} -0.5}] [planted_refusal {22 2 {} -1e-300}]
} -match glob -result {{1223 {*number_places.spef:22: net n: capacitor 2 at u1:A has value -0.5 in *C_UNIT 1 FF, which is negative.}}\
 {1223 {*number_places.spef:22: net n: capacitor 2 at u1:A has value -1e-300 in *C_UNIT 1 FF, which is negative.}}}

test negative-cap-2 {a coupling capacitor and a triplet's typical member, in a unit of 10 FF} -body {
    list [planted_refusal {12 1 {} 10 23 3 {} -1}] [planted_refusal {12 1 {} 10 21 2 1 -10}]
} -match glob -result {{1223 {*number_places.spef:23: net n: coupling capacitor 3 between u1:A and other:4 has value -1 in *C_UNIT 10 FF, which is negative.}}\
 {1223 {*number_places.spef:21: net n: capacitor 1 at n:1 has value 9:-10:11 in *C_UNIT 10 FF, which is negative.}}}

test negative-cap-3 {0 and -0 are not negative} -body {
    set path [planted {22 2 {} 0 23 3 {} -0}]
    set net [lindex [vemora::spef::read $path] 0]
    file delete $path
    lassign [lmap cap [dict get $net caps] {lindex $cap 2}] wire zero minus_zero
    list [close_to $wire 10e-15] [expr {$zero == 0}] [expr {$minus_zero == 0}]
} -result {1 1 1}

test negative-cap-4 {a pin load just below 0 fails at its *CONN line, as written; 0 and -0 are taken} -body {
    set refused [planted_refusal {19 7 {} -0.5}]
    set path [planted {19 7 {} -0}]
    set net [lindex [vemora::spef::read $path] 0]
    file delete $path
    list $refused [planted_refusal {19 7 {} -1e-300}]
} -match glob -result {{1223 {*number_places.spef:19: net n: the pin load (\*L) has value -0.5 in \*C_UNIT 1 FF, which is negative.}}\
 {1223 {*number_places.spef:19: net n: the pin load (\*L) has value -1e-300 in \*C_UNIT 1 FF, which is negative.}}}

# files that are not SPEF
test not-spef-1 {empty, comment-only and foreign files are not SPEF} -body {
    lmap name {empty comments_only not_spef no_spef_line} {
        lassign [refusal $name] got message
        list $got [string match "ERROR 1221: *$name.spef is not a SPEF file, because it does not begin with \\*SPEF." $message]
    }
} -result {{1221 1} {1221 1} {1221 1} {1221 1}}

test not-spef-2 {binary files are not SPEF} -setup {
    set nul [file join [temporaryDirectory] nul_bytes.spef]
    set noise [file join [temporaryDirectory] noise.spef]
    set channel [open $nul wb]
    puts -nonewline $channel [string repeat \0 4096]
    close $channel
    expr {srand(1481)}
    set bytes {}
    for {set count 0} {$count < 4096} {incr count} {
        lappend bytes [expr {int(rand() * 256)}]
    }
    set channel [open $noise wb]
    puts -nonewline $channel [binary format c* $bytes]
    close $channel
} -body {
    lmap path [list $nul $noise] {
        catch {vemora::spef::read $path} message
        string match "ERROR 1221: $path is not a SPEF file*" $message
    }
} -cleanup {
    file delete $nul $noise
} -result {1 1}

test not-spef-3 {comments and blank lines may come before *SPEF} -body {
    dict get [lindex [vemora::spef::read [file join $cases comments_first.spef]] 0] line
} -result 20

test not-spef-4 {a folder fails as a folder} -body {
    vemora::spef::read $cases
} -returnCodes error -result "ERROR 1222: $cases is a folder, not a SPEF file."

test not-spef-5 {a dangling link cannot be read} -setup {
    set link [file join [temporaryDirectory] dangling.spef]
    exec ln -s [file join [temporaryDirectory] no_such_target.spef] $link
} -body {
    vemora::spef::read $link
} -cleanup {
    file delete $link
} -returnCodes error -result "ERROR 1201: cannot read SPEF file [file join [temporaryDirectory] dangling.spef]."

test not-spef-6 {a file that opens but fails to read gives the reason} -body {
    # /proc/self/mem opens for anyone, root included, and fails at offset 0
    vemora::spef::read /proc/self/mem
} -returnCodes error -match glob -result {ERROR 1201: cannot read SPEF file /proc/self/mem: *error*}

# launcher
source [file join $root tests launcher.tcl]

test cli-1 {csv of the two-node tree} -body {
    lindex [vemora_cli -c "read_spef [file join $cases two_node_kohm.spef]; report_moments -net n -format csv"] 1
} -result {node,depth,m0,m1,m2,m3
drv:Z,0,1,0,0,0
n:1,1,1,-3.5e-11,2.475e-21,-1.92875e-31
u1:A,2,1,-8.5e-11,6.725e-21,-5.29125e-31}

test cli-2 {an error prints its number and exits non-zero} -body {
    vemora_cli -c "read_spef [file join $cases loop.spef]"
} -match glob -result {1 {vemora: ERROR 1304: net n: *loop*}}

test cli-3 {an unknown option fails} -body {
    vemora_cli -c "read_spef [file join $cases two_node_ohm.spef]; report_moments -net n -fromat csv"
} -match glob -result {1 {vemora: ERROR 1002: report_moments: unknown option -fromat*}}

test cli-4 {a net that was not read fails} -body {
    vemora_cli -c "report_moments -net nothing"
} -match glob -result {1 {vemora: ERROR 1013:*}}

test cli-5 {a command script} -setup {
    set script [file join [temporaryDirectory] script.tcl]
    set out [open $script w]
    puts $out "read_spef [file join $cases two_node_ohm.spef]"
    puts $out "report_moments -net n -nodes u1:A -format csv"
    close $out
} -body {
    vemora_cli $script
} -cleanup {
    file delete $script
} -result {0 {node,depth,m0,m1,m2,m3
u1:A,2,1,-8.5e-11,6.725e-21,-5.29125e-31}}

test cli-6 {an unknown node fails} -body {
    vemora_cli -c "read_spef [file join $cases two_node_ohm.spef]; report_moments -net n -nodes n:9"
} -match glob -result {1 {vemora: ERROR 1012:*no node n:9*}}

test notes-1 {a coupling capacitor gives a summary on stderr and a clean csv} -body {
    vemora_split -c "read_spef [file join $cases coupling_triplet.spef]; report_moments -net n -format csv"
} -match glob -result {0 {node,depth,m0,m1,m2,m3
drv:Z,0,1,0,0,0
n:1,1,*
u1:A,2,*} {vemora: *coupling_triplet.spef: 1 net read, 1 coupling capacitor grounded on 1 net (read_spef -verbose lists them)}}

test notes-2 {-verbose lists each grounded capacitor on stderr} -body {
    lindex [vemora_split -c "read_spef -verbose [file join $cases coupling_triplet.spef]"] 2
} -match glob -result {vemora: note: net n: coupling capacitor 3 to net other grounded
vemora: *: 1 net read, 1 coupling capacitor grounded on 1 net}

test notes-3 {a file with no coupling still gives its summary} -body {
    vemora_split -c "read_spef [file join $cases two_node_ohm.spef]"
} -match glob -result {0 {} {vemora: *two_node_ohm.spef: 1 net read, 0 coupling capacitors grounded on 0 nets}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
