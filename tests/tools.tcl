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

# File, top module, inputs, and each output with its value as a Tcl
# expression of the inputs, of the designs the mapping checks use
proc mapping_design {name} {
    switch -- $name {
        two_outputs {
            dict create file $::two_outputs top top inputs {a} \
                outputs {y1 {!$a} y2 {$a}} depths {y2 2}
        }
        gates {
            dict create file [file join [file dirname $::two_outputs] gates.v] top gates inputs {a b c d} \
                outputs {y_chain {!$a} y_buf {$b} y_nand {!($c && $d)} y_nor {!($c || $d)}} \
                depths {y_chain 3}
        }
        default {
            error "no mapping design $name"
        }
    }
}

# Names of the cell groups of LIBERTY
proc liberty_cells {liberty} {
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    lmap {line name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {set name}
}

# Copy of LIBERTY at PATH with the whole cell (NAME) group deleted
proc liberty_without {liberty name path} {
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    set pattern [string map [list NAME $name] {^[ \t]*cell\s*\(\s*"?NAME"?\s*\)\s*\{}]
    if {![regexp -indices -line $pattern $text group]} {
        error "$liberty has no cell $name"
    }
    lassign $group start index
    incr index

    # Braces inside comments and quoted strings do not count
    set depth 1
    while {$depth > 0} {
        if {![regexp -indices -start $index {[{}"]|/\*} $text token]} {
            error "cell $name of $liberty is not closed"
        }
        set index [lindex $token 0]
        switch -- [string index $text $index] {
            "\{" {
                incr depth
                incr index
            }
            "\}" {
                incr depth -1
                incr index
            }
            "\"" {
                set index [string first "\"" $text $index+1]
                if {$index < 0} {
                    error "a string in cell $name of $liberty is not closed"
                }
                incr index
            }
            default {
                set index [string first "*/" $text $index+2]
                if {$index < 0} {
                    error "a comment in cell $name of $liberty is not closed"
                }
                incr index 2
            }
        }
    }
    if {[string index $text $index] eq "\n"} {
        incr index
    }

    set channel [open $path w]
    puts -nonewline $channel [string replace $text $start $index-1]
    close $channel
    return $path
}

# Maps a design onto LIBERTY, flattens it, and checks that every cell comes
# from LIBERTY and that Yosys eval gives the expected outputs on every input
# vector. MAPPER abc maps gates.v with abc -liberty. MAPPER extract maps
# two_outputs.v by replacing each gate of the synthesised netlist with a cell
# of the same Liberty function.
proc mapping_problems {liberty mapper} {
    set folder [file join [temporaryDirectory] liberty_mapping_[pid]]
    file mkdir $folder
    set json [file join $folder mapped.json]
    switch -- $mapper {
        abc {
            set design [mapping_design gates]
            set mapping [list "read_liberty -lib $liberty" "read_verilog [dict get $design file]" \
                "synth -top [dict get $design top]" "abc -liberty $liberty" "opt_clean" \
                "setattr -mod -unset keep_hierarchy" "flatten -noscopeinfo" "opt_clean"]
        }
        extract {
            set design [mapping_design two_outputs]
            set mapping [list "read_verilog [dict get $design file]" "synth -top [dict get $design top]" \
                "flatten -noscopeinfo" "design -stash main" "read_liberty -ignore_miss_func $liberty" \
                "proc" "opt" "techmap" "opt" "design -stash map" "design -load main" "extract -map %map" \
                "opt_clean" "read_liberty -lib $liberty"]
        }
        default {
            error "mapper $mapper is neither abc nor extract"
        }
    }
    set top [dict get $design top]
    set inputs [dict get $design inputs]
    set outputs [dict get $design outputs]

    # One eval per input vector
    set count [llength $inputs]
    set vectors {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        set vector {}
        for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
            lappend vector [expr {($value >> $index) & 1}]
        }
        lappend vectors $vector
    }
    set show [join [dict keys $outputs] ,]
    set evals [lmap vector $vectors {
        set settings [concat {*}[lmap input $inputs bit $vector {list -set $input $bit}]]
        string cat "eval $settings -show $show"
    }]

    set commands [concat $mapping [list "write_json $json" \
        "read_liberty -overwrite -ignore_miss_func $liberty" "flatten -noscopeinfo"] $evals]
    set status [catch {exec yosys -p [join $commands "; "] 2>@1} log]
    set lines [split $log \n]
    if {$status || ![file exists $json] || [lsearch -regexp $lines {^ERROR}] >= 0} {
        file delete -force $folder
        set said [lsearch -all -inline -regexp $lines {ERROR|cannot be used|Error:}]
        return [list "yosys mapping failed: [join $said { / }]"]
    }

    set channel [open $json]
    set netlist [json::json2dict [read $channel]]
    close $channel
    file delete -force $folder

    # Cells
    if {![dict exists $netlist modules $top]} {
        return [list "the mapped netlist has no module $top"]
    }
    set problems {}
    set library [liberty_cells $liberty]
    set cells [dict get $netlist modules $top cells]
    set used [dict create]
    foreach {name cell} $cells {
        set type [dict get $cell type]
        dict incr used $type
        if {$type ni $library} {
            lappend problems "cell $name is a $type, not a cell of $liberty"
        }
    }

    # Outputs that must go through a set number of cells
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
    dict for {output wanted} [dict get $design depths] {
        set bit [lindex [dict get $netlist modules $top ports $output bits] 0]
        set depth 0
        while {[dict exists $drivers $bit] && $depth <= $wanted} {
            incr depth
            set cell [dict get $cells [dict get $drivers $bit]]
            set bit {}
            dict for {port direction} [dict get $cell port_directions] {
                if {$direction eq "input"} {
                    set bit [lindex [dict get $cell connections $port] 0]
                }
            }
        }
        if {$depth != $wanted} {
            lappend problems "$output goes through $depth cells, not $wanted"
        }
    }

    # Function
    set results [lsearch -all -inline -regexp $lines {^Eval result}]
    if {[llength $results] != [llength $vectors]} {
        lappend problems "yosys eval gave [llength $results] results for [llength $vectors] input vectors"
        return $problems
    }
    set names [lmap output [dict keys $outputs] {string cat \\ $output}]
    foreach vector $vectors line $results {
        set at [join [lmap input $inputs bit $vector {string cat $input = $bit}]]
        if {![regexp {^Eval result: (?:\{ (.+) \}|(\S+)) = (\d+)'([01xz]+)\.$} $line -> group single width bits]} {
            lappend problems "at $at, eval said '$line'"
            continue
        }
        set shown [expr {$group ne "" ? [split $group] : [list $single]}]
        if {$shown ne $names || $width != [llength $names] || [string length $bits] != $width} {
            lappend problems "at $at, eval showed '$line', not the outputs [join $names]"
            continue
        }
        foreach output [dict keys $outputs] bit [split $bits ""] {
            set wanted [apply [list $inputs [list expr [dict get $outputs $output]]] {*}$vector]
            if {$bit ne $wanted} {
                lappend problems "at $at, $output is $bit, not $wanted"
            }
        }
    }
    if {[llength $problems] > 0} {
        lappend problems "cells used: $used"
    }
    return $problems
}
