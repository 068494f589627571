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
    catch {read_one $name} message options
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

# refusals, one file each
foreach {name code pattern} {
    loop              1304 {*net n: resistor 2 closes a loop between n:1 and u1:A*}
    floating          1305 {*net n: no resistor path from the driver drv:Z reaches n:7*}
    zero_resistor     1213 {*net n: resistor 1 between drv:Z and n:1 has value 0.0 ohm*}
    negative_resistor 1213 {*net n: resistor 2 between n:1 and u1:A has value -2000.0 ohm*}
    second_driver     1302 {*net n has more than one driver: drv:Z, u1:Z*}
    no_driver         1301 {*net n has no driver pin*}
    unknown_unit      1206 {*unknown_unit.spef:14: *R_UNIT unit 'MOHM'*}
    missing_unit      1207 {*missing_unit.spef: header has no *R_UNIT*}
    garbled_res       1215 {*garbled_res.spef:25: net n: unexpected 'n:1'*}
    garbled_value     1210 {*garbled_value.spef:24: net n: resistance 1 '1k0' is not a number*}
    truncated         1211 {*truncated.spef: net n: truncated, no *END*}
    undefined_map     1209 {*undefined_map.spef:22: net n: name map index *4 is not defined*}
} {
    test refuse-$name "refused: $name" -body {
        lassign [refusal $name] got message
        list $got [string match $pattern $message]
    } -result [list $code 1]
}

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

cleanupTests
