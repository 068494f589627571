package require tcltest; namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]; package require vemora

set cases [file join $root tests cases spice]

# scratch folder outside the tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Node names

test rcnet-node-name-1 {SPEF names map to deck node names} -body {
    list [vemora::rcnet::node_name {sram0:dout0[0]}] [vemora::rcnet::node_name dout0:12] \
        [vemora::rcnet::node_name U1:A] [vemora::rcnet::node_name net_2]
} -result {sram0_dout0_0_ dout0_12 u1_a net_2}

# Values

test rcnet-value-1 {suffixes, unit letters and exponents} -body {
    lmap text {1k 2.5f 1meg 3e-15 10fF 1MEG 5m 2.2KOhm 1.5P 1e3 -2 .5n 7} {
        format %.6g [vemora::rcnet::parse_value $text]
    }
} -result {1000 2.5e-15 1e+06 3e-15 1e-14 1e+06 0.005 2200 1.5e-12 1000 -2 5e-10 7}

test rcnet-value-2 {garbled values are refused} -body {
    lmap text {abc 1k2 {} 1.2.3 k1 1e} {
        catch {vemora::rcnet::parse_value $text}
    }
} -result {1 1 1 1 1 0}

test rcnet-value-3 {a leading zero is no octal prefix, mil is a thousandth of an inch, and overflow is refused} -body {
    list [format %.6g [vemora::rcnet::parse_value 010]] [format %.6g [vemora::rcnet::parse_value 09p]] \
        [format %.6g [vemora::rcnet::parse_value 2mil]] [catch {vemora::rcnet::parse_value 1e400}] \
        [catch {vemora::rcnet::parse_value 1e305meg}] [catch {vemora::rcnet::parse_value 0x64}]
} -result {10 9e-12 5.08e-05 1 1 1}

# RC netlists

test rcnet-read-1 {values of every notation come out in SI} -body {
    set rc [vemora::rcnet::read_rc [file join $cases suffix.rc.sp]]
    lmap element [concat [dict get $rc resistors] [dict get $rc capacitors]] {
        format %.6g [lindex $element end]
    }
} -result {1000 1e+06 2200 2.5e-15 3e-15 1e-14 1.5e-12}

test rcnet-read-2 {loads join the capacitors when a load file is given} -body {
    set rc [vemora::rcnet::read_rc [file join $cases single_rc.rc.sp] [file join $cases single_rc.load.sp]]
    list [dict get $rc driver] [dict get $rc nodes] [lmap c [dict get $rc capacitors] {lindex $c 0}] \
        [dict get $rc source_nodes]
} -result {drv {drv out} {C1 Cpin_out} drv}

test rcnet-read-3 {without a load file only the wire capacitors are read} -body {
    set rc [vemora::rcnet::read_rc [file join $cases single_rc.rc.sp]]
    lmap c [dict get $rc capacitors] {lindex $c 0}
} -result {C1}

test rcnet-read-4 {continuation lines and inline comments} -body {
    set path [write_file continued.rc.sp "* continued\n*|DRIVER d\nR1 d\n+ a 10 \$ trunk\nC1 a 0 1f ; pin\n"]
    set rc [vemora::rcnet::read_rc $path]
    list [dict get $rc resistors] [dict get $rc capacitors]
} -result {{{R1 d a 10.0}} {{C1 a 1e-15}}}

test rcnet-read-5 {a 0 ohm short ties its node to the source, 1 ohm does not} -body {
    set rc [vemora::rcnet::read_rc [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    list [dict get $rc nodes] [dict get $rc source_nodes]
} -result {{drv pad a b c} {drv pad}}

test rcnet-read-6 {the smallest positive capacitor is accepted} -body {
    set path [write_file tiny_cap.rc.sp "* tiny_cap\n*|DRIVER drv\nR1 drv a 1k\nC1 a 0 1e-30\n"]
    dict get [vemora::rcnet::read_rc $path] capacitors
} -result {{C1 a 1e-30}}

foreach {name file code message} {
    1  nothere.rc.sp       1601 {RC netlist *nothere.rc.sp does not exist.}
    2  no_driver.rc.sp     1602 {RC netlist *no_driver.rc.sp has no \*|DRIVER line.}
    3  two_drivers.rc.sp   1603 {*two_drivers.rc.sp:3 names a second driver a (the driver is already drv).}
    4  bad_element.rc.sp   1604 {*bad_element.rc.sp:4: cannot parse element line 'L1 a b 1n'.}
    5  bad_value.rc.sp     1604 {*bad_value.rc.sp:3: cannot parse value '1k2' of R1.}
    6  coupling_cap.rc.sp  1604 {*coupling_cap.rc.sp:5: capacitor C1 between a and b is not grounded.}
    7  zero_cap.rc.sp      1605 {*zero_cap.rc.sp:4: capacitor C1 has non-positive value 0.}
    8  negative_res.rc.sp  1606 {*negative_res.rc.sp:3: resistor R1 has negative value -1.}
    9  ground_res.rc.sp    1607 {*ground_res.rc.sp:4: resistor R2 ties node a to ground.}
    10 lone_driver.rc.sp   1608 {driver pin of *lone_driver.rc.sp is on no element.}
    11 floating.rc.sp      1609 {RC netlist *floating.rc.sp: no resistor path from driver drv to c, d.}
    12 loop.rc.sp          1610 {RC netlist *loop.rc.sp has a loop through resistor R*}
} {
    test rcnet-refuse-$name "read_rc refuses $file" -body {
        list [catch {vemora::rcnet::read_rc [file join $cases $file]} message] $::errorCode $message
    } -match glob -result [list 1 [list VEMORA $code] "ERROR $code: $message"]
}

test rcnet-refuse-13 {a missing load file is refused} -body {
    vemora::rcnet::read_rc [file join $cases single_rc.rc.sp] [file join $cases nothere.load.sp]
} -returnCodes error -match glob -result {ERROR 1601: RC netlist *nothere.load.sp does not exist.}

# Elmore

test rcnet-elmore-1 {hand calculation on a two-branch tree} -body {
    set rc {driver d nodes {d a b c}
        resistors {{R1 d a 100} {R2 a b 200} {R3 a c 300}}
        capacitors {{C1 a 1e-15} {C2 b 2e-15} {C3 c 3e-15}} source_nodes d}
    dict map {node delay} [vemora::rcnet::elmore $rc] {format %.6g $delay}
} -result {d 0 a 6e-13 b 1e-12 c 1.5e-12}

test rcnet-elmore-2 {element order does not change the result} -body {
    set rc {driver d nodes {d c b a}
        resistors {{R3 c a 300} {R2 b a 200} {R1 a d 100}}
        capacitors {{C3 c 3e-15} {C2 b 2e-15} {C1 a 1e-15}} source_nodes d}
    dict map {node delay} [vemora::rcnet::elmore $rc] {format %.6g $delay}
} -result {d 0 c 1.5e-12 b 1e-12 a 6e-13}

test rcnet-elmore-3 {a node behind a short has the delay of its neighbour} -body {
    set rc [vemora::rcnet::read_rc [file join $cases short.rc.sp] [file join $cases short.load.sp]]
    dict map {node delay} [vemora::rcnet::elmore $rc] {format %.6g $delay}
} -result {drv 0 pad 0 a 2.1e-12 b 2.1e-12 c 2e-15}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
