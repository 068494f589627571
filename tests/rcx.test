package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

# Five nets cut from the RCX SPEF of ORFS sky130hd/gcd by scripts/cut_rcx_spef.tcl
set fixture [file join $root tests fixtures gcd_rcx_cut.spef]

proc close_to {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc fixture_trees {} {
    set trees {}
    foreach net [vemora::spef::read $::fixture] {
        dict set trees [dict get $net name] [vemora::rctree::build $net]
    }
    return $trees
}
set trees [fixture_trees]

# The *CAP entries of every net straight from the text, names expanded by
# the file's own *NAME_MAP: dict net -> {{node farads} or {node node farads}...}
proc raw_caps {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set name_map {}
    set caps {}
    set section ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {[regexp {^\*[A-Z_]+$} $first]} {
            set section $first
            if {$first eq "*D_NET"} {
                set net [raw_name $name_map [lindex $fields 1]]
                dict set caps $net {}
            }
            continue
        }
        if {$section eq "*NAME_MAP" && [llength $fields] == 2} {
            dict set name_map $first [lindex $fields 1]
        } elseif {$section eq "*CAP" && [llength $fields] in {3 4}} {
            set entry [lmap field [lrange $fields 1 end-1] {raw_name $name_map $field}]
            lappend entry [expr {[lindex $fields end] * 1e-12}]
            dict lappend caps $net $entry
        }
    }
    return $caps
}

proc raw_name {name_map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> index rest]} {
        set name [dict get $name_map $index]$rest
    }
    regsub -all {\\(.)} $name {\1}
}

# every net
test rcx-read-1 {every net of the fixture reads and builds a tree} -body {
    lmap {name tree} $trees {
        list $name [llength [dict get $tree order]]
    }
} -result {{_026_ 6} {_058_ 2} {_100_ 2} {req_rdy 2} {{req_msg[9]} 2}}

test rcx-read-2 {the whole fixture through read_spef: one summary line on stderr, nothing on stdout} -body {
    set errors [file join [temporaryDirectory] rcx_stderr.txt]
    set output [exec tclsh [file join $root bin vemora] -c "read_spef $fixture" 2>$errors]
    set channel [open $errors]
    set diagnostics [read $channel]
    close $channel
    file delete $errors
    list $output [llength [split [string trim $diagnostics] \n]] [string trim $diagnostics]
} -match glob -result {{} 1 {vemora: *gcd_rcx_cut.spef: 5 nets read, 18 coupling capacitors grounded on 5 nets (read_spef -verbose lists them)}}

# escaped names
test rcx-names-1 {a flop name written with \. \[ \] \$ reads plain} -body {
    list [dict get $trees _026_ root] [dict get $trees _100_ order]
} -result {{dpath.a_reg.out[7]$_DFFE_PP_:Q} {_185_:X {dpath.b_reg.out[13]$_DFFE_PP_:D}}}

test rcx-names-2 {no node of any net keeps a backslash} -body {
    set left {}
    dict for {name tree} $trees {
        foreach node [dict get $tree order] {
            if {[string first \\ $node] >= 0} {
                lappend left $node
            }
        }
    }
    set left
} -result {}

test rcx-names-3 {the nodes of the largest net} -body {
    lsort [dict get $trees _026_ order]
} -result {_026_:10 _026_:23 _119_/_142_:A1 _119_/_262_:B {dpath.a_reg.out[7]$_DFFE_PP_:Q} place210:A}

# coupling capacitors
test rcx-coupling-1 {every coupling capacitor lands on the node of this net, whichever side the file names first} -body {
    set couplings 0
    set wrong {}
    dict for {name entries} [raw_caps $fixture] {
        set tree [dict get $trees $name]
        set expected {}
        foreach node [dict get $tree order] {
            dict set expected $node 0.0
        }
        foreach entry $entries {
            set farads [lindex $entry end]
            set nodes [lrange $entry 0 end-1]
            if {[llength $nodes] == 2} {
                incr couplings
                set nodes [lmap node $nodes {
                    if {![dict exists $tree parent $node]} continue
                    set node
                }]
                if {[llength $nodes] != 1} {
                    lappend wrong "$name: [lindex $entry 0] [lindex $entry 1] has [llength $nodes] nodes on the net"
                    continue
                }
            }
            set node [lindex $nodes 0]
            dict set expected $node [expr {[dict get $expected $node] + $farads}]
        }
        dict for {node farads} $expected {
            if {![close_to [dict get $tree wire_cap $node] $farads]} {
                lappend wrong "$name $node: [dict get $tree wire_cap $node] F, not $farads F"
            }
        }
    }
    list $couplings $wrong
} -result {18 {}}

test rcx-coupling-2 {one note for each coupling capacitor} -body {
    lmap {name tree} $trees {
        llength [dict get $tree notes]
    }
} -result {10 2 2 2 2}

test rcx-coupling-3 {a note names the net of an internal node, and the pin when the partner is an instance pin} -body {
    list [dict get $trees _058_ notes] [dict get $trees req_msg\[9\] notes]
} -result {{{coupling capacitor 3 to pin _144_:A1 grounded} {coupling capacitor 4 to pin _144_:A2 grounded}} {{coupling capacitor 3 to pin _190_:C grounded} {coupling capacitor 4 to net net196 grounded}}}

test rcx-zero-1 {a zero ground capacitor leaves its node at 0 F, a zero coupling capacitor is grounded like any other} -body {
    list [dict get $trees _026_ wire_cap place210:A] [dict get $trees req_rdy notes]
} -result {0.0 {{coupling capacitor 3 to pin place223:A grounded} {coupling capacitor 4 to net net241 grounded}}}

# ports
test rcx-port-1 {an input port drives its net} -body {
    set tree [dict get $trees req_msg\[9\]]
    list [dict get $tree root] [dict get $tree order] [dict get $tree parent input34:A]
} -result {{req_msg[9]} {{req_msg[9]} input34:A} {req_msg[9]}}

test rcx-port-2 {an output port is a sink of its net} -body {
    set tree [dict get $trees req_rdy]
    list [dict get $tree root] [dict get $tree children req_rdy]
} -result {output38:X {}}

# moments of _026_ by hand. R(i,k) is the resistance the root paths of i and
# k share, C(k) the ground plus grounded coupling capacitance at k (no pin
# loads: the file says PIN_CAP NONE). Then
#   m1(i) = -sum_k R(i,k) C(k)
#   m2(i) = -sum_k R(i,k) C(k) m1(k)
proc hand_moments {} {
    set resistors {r1 17.9669 r2 18.1049 r3 4.5 r4 9.24915 r5 16.676}
    set paths {
        root {}
        n10  {r1}
        b    {r1 r2}
        n23  {r1 r3}
        a    {r1 r3 r4}
        a1   {r1 r3 r5}
    }
    set picofarads {
        root {0.000176793}
        n10  {0.000301661 0.000114659 5.30115e-05 0.00012796}
        b    {0.000124869 0.000109421 4.22102e-05 0.000168334}
        n23  {0.000234644}
        a    {0}
        a1   {0.000234644 8.68941e-05 3.23874e-05 0.000194089 6.27782e-05}
    }
    dict for {node values} $picofarads {
        dict set farads $node [expr {[tcl::mathop::+ {*}$values] * 1e-12}]
    }
    dict for {i path_i} $paths {
        dict for {k path_k} $paths {
            set shared 0.0
            foreach r $path_i {
                if {$r in $path_k} {
                    set shared [expr {$shared + [dict get $resistors $r]}]
                }
            }
            dict set shared_r $i $k $shared
        }
    }
    foreach order {1 2} {
        dict for {i path_i} $paths {
            set sum 0.0
            dict for {k path_k} $paths {
                set weight 1.0
                if {$order == 2} {
                    set weight [dict get $m1 $k]
                }
                set sum [expr {$sum + [dict get $shared_r $i $k] * [dict get $farads $k] * $weight}]
            }
            dict set m$order $i [expr {-$sum}]
        }
    }
    set names {
        root {dpath.a_reg.out[7]$_DFFE_PP_:Q} n10 _026_:10 b _119_/_262_:B
        n23 _026_:23 a place210:A a1 _119_/_142_:A1
    }
    set result {}
    dict for {node name} $names {
        dict set result $name [list [dict get $m1 $node] [dict get $m2 $node]]
    }
    return $result
}

test rcx-moments-1 {m1 and m2 of the three-sink net agree with the hand sums} -body {
    set moments [vemora::moments::compute [dict get $trees _026_]]
    set wrong {}
    dict for {node expected} [hand_moments] {
        lassign [dict get $moments $node] m0 m1 m2
        lassign $expected hand_m1 hand_m2
        if {![close_to $m1 $hand_m1 1e-9] || ![close_to $m2 $hand_m2 1e-9]} {
            lappend wrong "$node: $m1 $m2, by hand $hand_m1 $hand_m2"
        }
    }
    list [dict size [hand_moments]] $wrong
} -result {6 {}}

test rcx-moments-2 {the hand sums at the farthest sink match the path form, R times the capacitance below} -body {
    set below_10 [expr {(0.000301661 + 0.000114659 + 5.30115e-05 + 0.00012796
        + 0.000124869 + 0.000109421 + 4.22102e-05 + 0.000168334
        + 0.000234644 + 0.000234644 + 8.68941e-05 + 3.23874e-05 + 0.000194089 + 6.27782e-05) * 1e-12}]
    set below_23 [expr {(0.000234644 + 0.000234644 + 8.68941e-05 + 3.23874e-05 + 0.000194089 + 6.27782e-05) * 1e-12}]
    set at_a1 [expr {(0.000234644 + 8.68941e-05 + 3.23874e-05 + 0.000194089 + 6.27782e-05) * 1e-12}]
    set path_m1 [expr {-(17.9669 * $below_10 + 4.5 * $below_23 + 16.676 * $at_a1)}]
    list [close_to [lindex [dict get [hand_moments] _119_/_142_:A1] 0] $path_m1 1e-12] [format %.6g $path_m1]
} -result {1 -4.79037e-14}

# a damaged copy
test rcx-garbled-1 {a *RES line cut short fails at its own line, naming the missing value} -setup {
    set channel [open $fixture]
    set text [read $channel]
    close $channel
    set garbled [file join [temporaryDirectory] gcd_rcx_garbled.spef]
    set channel [open $garbled w]
    puts -nonewline $channel [string map {"1 *712:Q *27:10 17.9669" "1 *712:Q *27:10"} $text]
    close $channel
} -body {
    vemora::spef::read $garbled
} -cleanup {
    file delete $garbled
} -returnCodes error -match glob -result {ERROR 1216: *gcd_rcx_garbled.spef:76: net _026_: \*RES entry 1 has no value.}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
