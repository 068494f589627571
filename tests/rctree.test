package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

# The two-node net of tests/moments.test as a dict, with the given fields replaced
proc net {args} {
    dict merge [dict create name n file nokit/n.spef \
        pins {{drv:Z O 0.0} {u1:A I 5e-15}} \
        caps {{1 n:1 10e-15} {2 u1:A 20e-15}} \
        resistors {{1 drv:Z n:1 1000.0} {2 n:1 u1:A 2000.0}}] $args
}

proc refusal {net} {
    catch {vemora::rctree::build $net} message options
    list [lindex [dict get $options -errorcode] 1] $message
}

test good-1 {the unchanged net builds} -body {
    dict get [vemora::rctree::build [net]] order
} -result {drv:Z n:1 u1:A}

# where: the file, and the *D_NET line when the dict has one
test where-1 {an error names the file after the message} -body {
    refusal [net pins {{u1:A I 5e-15}}]
} -result {1301 {ERROR 1301: net n has no driver pin in *CONN, as none of u1:A (I) has direction O or B (nokit/n.spef).}}

test where-2 {and the line of the *D_NET when there is one} -body {
    refusal [net pins {{u1:A I 5e-15}} line 16]
} -result {1301 {ERROR 1301: net n has no driver pin in *CONN, as none of u1:A (I) has direction O or B (nokit/n.spef:16).}}

test where-3 {a net built in code with no file gets no suffix} -body {
    refusal [dict remove [net pins {{u1:A I 5e-15}}] file]
} -result {1301 {ERROR 1301: net n has no driver pin in *CONN, as none of u1:A (I) has direction O or B.}}

# 1301, 1302
test driver-1 {every pin is named when none drives} -body {
    refusal [net pins {{u1:A I 5e-15} {u2:A I 1e-15}}]
} -result {1301 {ERROR 1301: net n has no driver pin in *CONN, as none of u1:A (I), u2:A (I) has direction O or B (nokit/n.spef).}}

test driver-2 {a net with no pins at all} -body {
    refusal [net pins {}]
} -result {1301 {ERROR 1301: net n has no driver pin in *CONN, as it has no pins at all (nokit/n.spef).}}

test driver-3 {two drivers} -body {
    refusal [net pins {{drv:Z O 0.0} {u1:A B 5e-15}}]
} -result {1302 {ERROR 1302: net n has more than one driver: drv:Z, u1:A (nokit/n.spef).}}

# 1303: resistor values
test resistor-1 {a short of exactly 0 ohm is taken} -body {
    dict get [vemora::rctree::build [net resistors {{1 drv:Z n:1 0.0} {2 n:1 u1:A 2000.0}}]] path u1:A
} -result 2000.0

test resistor-2 {just below 0 ohm fails} -body {
    refusal [net resistors {{1 drv:Z n:1 1000.0} {2 n:1 u1:A -1e-30}}]
} -result {1303 {ERROR 1303: net n: resistor 2 between n:1 and u1:A has value -1e-30 ohm, not a finite non-negative number (nokit/n.spef).}}

test resistor-3 {a garbled value fails} -body {
    refusal [net resistors {{1 drv:Z n:1 1k0} {2 n:1 u1:A 2000.0}}]
} -result {1303 {ERROR 1303: net n: resistor 1 between drv:Z and n:1 has value 1k0 ohm, not a finite non-negative number (nokit/n.spef).}}

test resistor-4 {a missing value fails} -body {
    lindex [refusal [net resistors {{1 drv:Z n:1} {2 n:1 u1:A 2000.0}}]] 0
} -result 1303

test resistor-5 {an infinite value fails} -body {
    lindex [refusal [net resistors {{1 drv:Z n:1 Inf} {2 n:1 u1:A 2000.0}}]] 0
} -result 1303

test resistor-6 {a value with leading zeros reads as a decimal, as in a SPEF file} -body {
    lmap ohms {010 09 -00 0010.5e1} {
        dict get [vemora::rctree::build [net resistors [list {1 drv:Z n:1 1000.0} [list 2 n:1 u1:A $ohms]]]] resistance u1:A
    }
} -result {10.0 9.0 0.0 105.0}

test resistor-7 {a hexadecimal value fails, with or without leading zeros} -body {
    lmap ohms {0x64 00x64 0b1} {
        lindex [refusal [net resistors [list {1 drv:Z n:1 1000.0} [list 2 n:1 u1:A $ohms]]]] 0
    }
} -result {1303 1303 1303}

test resistor-8 {the values are read in ohm, not as octal, all the way to the path} -body {
    set tree [vemora::rctree::build [net resistors {{1 drv:Z n:1 01000} {2 n:1 u1:A 02000}}]]
    list [dict get $tree path n:1] [dict get $tree path u1:A]
} -result {1000.0 3000.0}

# 1304: loops
test loop-1 {a resistor from a node to itself} -body {
    refusal [net resistors {{1 drv:Z n:1 1000.0} {2 n:1 u1:A 2000.0} {3 n:1 n:1 5.0}}]
} -result {1304 {ERROR 1304: net n: resistor 3 joins node n:1 to itself, a loop (nokit/n.spef).}}

test loop-2 {two resistors across one pair of nodes} -body {
    refusal [net resistors {{1 drv:Z n:1 1000.0} {2 n:1 u1:A 2000.0} {3 u1:A n:1 5.0}}]
} -result {1304 {ERROR 1304: net n: resistors 2 and 3 both join u1:A and n:1, a loop (nokit/n.spef).}}

test loop-3 {a longer loop} -body {
    refusal [net resistors {{1 drv:Z n:1 1000.0} {2 n:1 u1:A 2000.0} {3 u1:A drv:Z 5.0}}]
} -result {1304 {ERROR 1304: net n: resistor 2 closes a loop between n:1 and u1:A (nokit/n.spef).}}

# 1305
test floating-1 {a capacitor on a node no resistor reaches} -body {
    refusal [net caps {{1 n:1 10e-15} {2 u1:A 20e-15} {3 n:7 1e-15}}]
} -result {1305 {ERROR 1305: net n: no resistor path from the driver drv:Z reaches n:7 (nokit/n.spef).}}

# 1306: capacitor values and pin loads
test capacitor-1 {a capacitor of exactly 0 F is taken} -body {
    dict get [vemora::rctree::build [net caps {{1 n:1 0.0} {2 u1:A 20e-15}}]] wire_cap n:1
} -result 0.0

test capacitor-2 {just below 0 F fails} -body {
    refusal [net caps {{1 n:1 -1e-30} {2 u1:A 20e-15}}]
} -result {1306 {ERROR 1306: net n: capacitor 1 at n:1 has value -1e-30 F, not a finite non-negative number (nokit/n.spef).}}

test capacitor-3 {a garbled value fails} -body {
    refusal [net caps {{1 n:1 10e-15} {2 u1:A 20fF}}]
} -result {1306 {ERROR 1306: net n: capacitor 2 at u1:A has value 20fF F, not a finite non-negative number (nokit/n.spef).}}

test capacitor-4 {NaN fails} -body {
    lindex [refusal [net caps {{1 n:1 NaN} {2 u1:A 20e-15}}]] 0
} -result 1306

test capacitor-5 {a negative pin load fails} -body {
    refusal [net pins {{drv:Z O 0.0} {u1:A I -1e-30}}]
} -result {1306 {ERROR 1306: net n: pin u1:A has load -1e-30 F, not a finite non-negative number (nokit/n.spef).}}

test capacitor-6 {a missing pin load fails} -body {
    lindex [refusal [net pins {{drv:Z O 0.0} {u1:A I}}]] 0
} -result 1306

test capacitor-7 {a capacitor and a pin load with a leading 0 read as decimals} -body {
    set tree [vemora::rctree::build [net caps {{1 n:1 010} {2 u1:A 20e-15}} pins {{drv:Z O 0} {u1:A I 010}}]]
    list [dict get $tree wire_cap n:1] [dict get $tree pin_load u1:A]
} -result {10.0 10.0}

test capacitor-8 {a leading 0 on a negative value still fails} -body {
    refusal [net caps {{1 n:1 -010} {2 u1:A 20e-15}}]
} -result {1306 {ERROR 1306: net n: capacitor 1 at n:1 has value -010 F, not a finite non-negative number (nokit/n.spef).}}

test moments-zeros {a tree built with 010 has the moments of one built with 10} -body {
    set zeros [net resistors {{1 drv:Z n:1 01000} {2 n:1 u1:A 02000}} caps {{1 n:1 010e-15} {2 u1:A 020e-15}}]
    set plain [net resistors {{1 drv:Z n:1 1000} {2 n:1 u1:A 2000}} caps {{1 n:1 10e-15} {2 u1:A 20e-15}}]
    expr {[vemora::moments::compute [vemora::rctree::build $zeros]] eq [vemora::moments::compute [vemora::rctree::build $plain]]}
} -result 1

# node_caps and source_nodes options
test options-1 {the pin load switch is 0 or 1} -body {
    vemora::rctree::node_caps [vemora::rctree::build [net]] 2
} -returnCodes error -result {ERROR 1307: pin load switch '2' is not 0 or 1.}

test options-2 {a garbled pin load switch fails} -body {
    vemora::rctree::source_nodes [vemora::rctree::build [net]] 0.0 yes
} -returnCodes error -result {ERROR 1307: pin load switch 'yes' is not 0 or 1.}

test options-3 {a negative driver resistance fails} -body {
    vemora::rctree::source_nodes [vemora::rctree::build [net]] -1e-30
} -returnCodes error -result {ERROR 1308: driver resistance '-1e-30' is not a finite non-negative number.}

test options-4 {a garbled driver resistance fails} -body {
    vemora::rctree::source_class [vemora::rctree::build [net]] n:1 1k
} -returnCodes error -result {ERROR 1308: driver resistance '1k' is not a finite non-negative number.}

test options-5 {the smallest driver resistance leaves no source node} -body {
    set tree [vemora::rctree::build [net]]
    list [vemora::rctree::source_nodes $tree 0.0] [vemora::rctree::source_nodes $tree 1e-30]
} -result {drv:Z {}}

test options-6 {a node that is not on the tree fails} -body {
    vemora::rctree::source_class [vemora::rctree::build [net]] n:9
} -returnCodes error -result {ERROR 1309: net n has no node n:9.}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
