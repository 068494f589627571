# Performance: moments and step delays of a 10,000-node tree against one ngspice step run of it
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set count 10000
set seed 20261219
set folder [file join $root build bench]
file mkdir $folder
set base [file join $folder tree10k]

# random tree on met1-like segments
expr {srand($seed)}
set spef [open $base.spef w]
set rc [open $base.rc.sp w]
set load [open $base.load.sp w]
puts $spef "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"tree10k\"\n*DATE \"fixed\"\n*VENDOR \"Vemora\"\n*PROGRAM \"bench.tcl\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"
puts $rc "* tree10k: random $count-node RC tree, written by scripts/bench.tcl\n*|DRIVER [vemora::rcnet::node_name drv:Z]"
puts $load "* tree10k: no receiver loads"
set caps {}
set resistors {}
set total 0.0
for {set i 1} {$i < $count} {incr i} {
    set up [expr {$i == 1 ? "drv:Z" : "t:[expr {$i - 1 - int(rand() * min($i - 1, 40))}]"}]
    set ohms [expr {1.0 + 30.0 * rand()}]
    set femto [expr {0.2 + 3.0 * rand()}]
    set total [expr {$total + $femto}]
    lappend resistors "$i $up t:$i [format %.6f $ohms]"
    lappend caps "$i t:$i [format %.6f $femto]"
    puts $rc "R$i [vemora::rcnet::node_name $up] [vemora::rcnet::node_name t:$i] [format %.6f $ohms]"
    puts $rc "C$i [vemora::rcnet::node_name t:$i] 0 [format %.6ff $femto]"
}
puts $spef "*D_NET t [format %.6f $total]\n*CONN\n*I drv:Z O\n*CAP\n[join $caps \n]\n*RES\n[join $resistors \n]\n*END"
close $spef
close $rc
close $load

set start [clock microseconds]
set tree [vemora::rctree::build [lindex [vemora::spef::read $base.spef] 0]]
set read_us [expr {[clock microseconds] - $start}]

set start [clock microseconds]
set moments [vemora::moments::compute $tree]
set moments_us [expr {[clock microseconds] - $start}]

# every model and every step delay at the three alphas
set start [clock microseconds]
set sources [vemora::rctree::source_nodes $tree]
dict for {node values} $moments {
    if {$node in $sources} {
        continue
    }
    foreach metric {elmore pade twopole} {
        set model [vemora::${metric}::model $values]
        if {[dict get $model status] ne "ok"} {
            continue
        }
        foreach alpha {0.1 0.5 0.9} {
            vemora::response::step_root $model $alpha
            if {$metric eq "twopole"} {
                vemora::response::explicit_step $model $alpha
            }
        }
    }
}
set delays_us [expr {[clock microseconds] - $start}]

# one uncached step run
set ::env(VEMORA_CACHE) [file join $folder cache]
file delete -force $::env(VEMORA_CACHE)
set start [clock microseconds]
vemora::truth::step_truth $base.rc.sp $base.load.sp
set ngspice_us [expr {[clock microseconds] - $start}]

puts [format "nodes                 %d" $count]
puts [format "read and check        %.3f s" [expr {$read_us / 1e6}]]
puts [format "moments, all nodes    %.3f s" [expr {$moments_us / 1e6}]]
puts [format "models and delays     %.3f s" [expr {$delays_us / 1e6}]]
puts [format "ngspice step run      %.3f s" [expr {$ngspice_us / 1e6}]]
puts [format "ratio ngspice/moments %.0f" [expr {double($ngspice_us) / $moments_us}]]
