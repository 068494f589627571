# OpenSTA and Yosys checks of a Liberty file, shared by the test files
package require json

set two_outputs [file join [file dirname [file normalize [info script]]] cases yosys two_outputs.v]

# Problems OpenSTA and Yosys report on reading LIBERTY, one a line
proc reader_problems {liberty} {
    set problems {}
    set folder [file join [temporaryDirectory] liberty_tools_[pid]]
    file mkdir $folder
    set script [file join $folder read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $liberty]"
    close $channel
    catch {exec sta -no_init -no_splash -exit $script 2>@1} log
    foreach line [split $log \n] {
        if {[regexp {Warning|Error} $line]} {
            lappend problems "sta: $line"
        }
    }
    set status [catch {exec yosys -p "read_liberty -lib $liberty" 2>@1} log]
    if {$status || [regexp {ERROR} $log]} {
        lappend problems "yosys read_liberty -lib: [lsearch -all -inline -regexp [split $log \n] ERROR]"
    }
    file delete -force $folder
    return $problems
}

# Maps two_outputs.v onto LIBERTY, flattens it, and checks that every cell
# comes from LIBERTY, that y2 goes through two cells, and that y1 = !a and
# y2 = a hold. MAPPER abc is abc -liberty; MAPPER extract replaces each gate
# of the synthesised netlist by a cell of the same Liberty function.
proc mapping_problems {liberty mapper} {
    set folder [file join [temporaryDirectory] liberty_mapping_[pid]]
    file mkdir $folder
    set json [file join $folder mapped.json]
    switch -- $mapper {
        abc {
            set mapping [list "read_liberty -lib $liberty" "read_verilog $::two_outputs" "synth -top top" \
                "abc -liberty $liberty" "opt_clean" "flatten -noscopeinfo" "opt_clean"]
        }
        extract {
            set mapping [list "read_verilog $::two_outputs" "synth -top top" "flatten -noscopeinfo" \
                "design -stash main" "read_liberty -ignore_miss_func $liberty" "proc" "opt" "techmap" "opt" \
                "design -stash map" "design -load main" "extract -map %map" "opt_clean" \
                "read_liberty -lib $liberty"]
        }
        default {
            error "mapper $mapper is neither abc nor extract"
        }
    }
    set commands [concat $mapping [list "write_json $json" \
        "read_liberty -overwrite -ignore_miss_func $liberty" "flatten -noscopeinfo" \
        "eval -set a 0 -show y1,y2" "eval -set a 1 -show y1,y2"]]
    set status [catch {exec yosys -p [join $commands "; "] 2>@1} log]
    set lines [split $log \n]
    if {$status || ![file exists $json]} {
        file delete -force $folder
        set said [lsearch -all -inline -regexp $lines {ERROR|cannot be used|Error:}]
        return [list "yosys mapping failed: [join $said { / }]"]
    }

    set channel [open $json]
    set design [json::json2dict [read $channel]]
    close $channel
    file delete -force $folder

    set problems {}
    set library [lmap {name module} [dict get $design modules] {
        expr {$name eq "top" ? [continue] : $name}
    }]
    set cells [dict get $design modules top cells]
    foreach {name cell} $cells {
        if {[dict get $cell type] ni $library} {
            lappend problems "cell $name is a [dict get $cell type], not a cell of $liberty"
        }
    }

    # y2 must come from a cell whose input comes from another cell
    set drivers [dict create]
    foreach {name cell} $cells {
        dict for {port direction} [dict get $cell port_directions] {
            if {$direction eq "output"} {
                foreach bit [dict get $cell connections $port] {
                    dict set drivers $bit $name
                }
            }
        }
    }
    set y2 [lindex [dict get $design modules top ports y2 bits] 0]
    set depth 0
    set bit $y2
    while {[dict exists $drivers $bit] && $depth < 3} {
        incr depth
        set cell [dict get $cells [dict get $drivers $bit]]
        set bit {}
        dict for {port direction} [dict get $cell port_directions] {
            if {$direction eq "input"} {
                set bit [lindex [dict get $cell connections $port] 0]
            }
        }
    }
    if {$depth != 2} {
        lappend problems "y2 goes through $depth cells, not 2"
    }

    set results [regexp -all -inline {Eval result: \{ \\y1 \\y2 \} = 2'([01])([01])} $log]
    if {[llength $results] != 6} {
        lappend problems "yosys eval gave no result for y1 and y2"
    } else {
        set got [list [lindex $results 1] [lindex $results 2] [lindex $results 4] [lindex $results 5]]
        if {$got ne {1 0 0 1}} {
            lappend problems "y1 y2 are [lrange $got 0 1] at a = 0 and [lrange $got 2 3] at a = 1, not 1 0 and 0 1"
        }
    }
    return $problems
}

