# Driver cells cut out of the SRAM macro netlists, and kit cells read whole

namespace eval vemora::cutter {
    variable table {
        sram1k_dout_drv {
            netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice
            subckt sky130_fd_bd_sram__openram_sense_amp
            devices {X1007 X1008}
            ports {A dint_bar Z DOUT VDD VDD VSS GND}
        }
        sram32_dout_drv {
            netlist sram_1rw1r_32_256_8_sky130.spice
            subckt sense_amp
            devices {X1007 X1008}
            ports {A dint_bar Z dout VDD vdd VSS gnd}
        }
        sram1k_wl_drv {
            netlist sky130_sram_1kbyte_1rw1r_32x256_8.spice
            subckt pinv_dec_0
            devices {Xpinv_pmos Xpinv_nmos}
            ports {A A Z Z VDD vdd VSS gnd}
        }
    }

    # Kit cells keep their own ports. Each arc is {PIN SIDE}, with SIDE the
    # other inputs held at their non-controlling values.
    variable kit_table {
        sky130_fd_sc_hd__buf_1 {
            inputs A output X function A
            arcs {{A {}}}
        }
        sky130_fd_sc_hd__inv_1 {
            inputs A output Y function !A
            arcs {{A {}}}
        }
        sky130_fd_sc_hd__nand2_1 {
            inputs {A B} output Y function !(A&B)
            arcs {{A {B 1}} {B {A 1}}}
        }
        sky130_fd_sc_hd__nor2_1 {
            inputs {A B} output Y function !(A|B)
            arcs {{A {B 0}} {B {A 0}}}
        }
    }
    variable kit_supplies {VPWR vdd VPB vdd VGND vss VNB vss}
}

proc vemora::cutter::cells {} {
    variable table
    variable kit_table
    concat [dict keys $table] [dict keys $kit_table]
}

proc vemora::cutter::drivers {} {
    variable table
    return [dict keys $table]
}

proc vemora::cutter::kit_cells {} {
    variable kit_table
    return [dict keys $kit_table]
}

proc vemora::cutter::is_kit_cell {cell} {
    variable kit_table
    dict exists $kit_table $cell
}

proc vemora::cutter::origin {cell} {
    variable table
    variable kit_table
    if {[dict exists $kit_table $cell]} {
        return [dict create netlist [file tail [vemora::kit::cell_netlist]] subckt $cell]
    }
    if {![dict exists $table $cell]} {
        vemora::error 2201 "unknown cell '$cell' (known cells: [join [cells] {, }])."
    }
    return [dict create {*}[dict get $table $cell]]
}

# Logic of a cell: inputs, output, Liberty function and arcs, and the
# supply nodes of its written netlist's ports
proc vemora::cutter::logic {cell} {
    variable kit_table
    variable kit_supplies
    origin $cell
    if {[dict exists $kit_table $cell]} {
        return [dict create {*}[dict get $kit_table $cell] supplies $kit_supplies]
    }
    dict create inputs A output Z function !A arcs {{A {}}} supplies {VDD vdd VSS vss}
}

# The macro whose Liberty header gives the units and thresholds. Kit cells
# share the library of the first driver, so they take its macro.
proc vemora::cutter::header_cell {cell} {
    if {[is_kit_cell $cell]} {
        return [lindex [drivers] 0]
    }
    origin $cell
    return $cell
}

# Logic

# Value 0 or 1 of a Liberty FUNCTION of plain pin names, ! & | ^ and
# parentheses, for the pin values of VALUES
proc vemora::cutter::evaluate {function values} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function] || [regexp {(?:^|[^A-Za-z0-9_])[0-9]} $function]} {
        vemora::error 2214 "function '$function' holds something other than pin names, ! & | ^ and parentheses."
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
    set map {& && | ||}
    foreach name $names {
        if {![dict exists $values $name]} {
            vemora::error 2214 "function '$function' needs a value of $name."
        }
        set value [dict get $values $name]
        if {$value ni {0 1}} {
            vemora::error 2214 "pin $name of '$function' is '$value', not 0 or 1."
        }
    }
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} [string map $map $function] {[dict get $values &]}]
    if {[catch {expr [subst -nobackslashes -novariables $text] ? 1 : 0} value]} {
        vemora::error 2214 "function '$function' is not a Boolean expression ($value)."
    }
    return $value
}

# One arc of CELL from PIN with the other inputs at SIDE: its timing sense,
# its when text and the side values. The side must hold every other input,
# and the output must follow PIN there.
proc vemora::cutter::arc {cell pin side} {
    set logic [logic $cell]
    set inputs [dict get $logic inputs]
    set output [dict get $logic output]
    if {$pin ni $inputs} {
        vemora::error 2215 "$cell has no input $pin (inputs: [join $inputs {, }])."
    }
    set others [lsearch -all -inline -not -exact $inputs $pin]
    if {[lsort [dict keys $side]] ne [lsort $others]} {
        vemora::error 2215 "$cell arc from $pin: the side state must hold [expr {[llength $others] ? [join $others {, }] : "no input"}], not '[dict keys $side]'."
    }
    set low [evaluate [dict get $logic function] [dict merge $side [list $pin 0]]]
    set high [evaluate [dict get $logic function] [dict merge $side [list $pin 1]]]
    set state [join [lmap {name value} $side {format %s=%s $name $value}] ", "]
    if {$low == $high} {
        vemora::error 2216 "$cell arc from $pin to $output with $state: $output stays at $low, so the arc cannot switch."
    }
    set when [when_text $others $side]
    dict create pin $pin side $side when $when \
        sense [expr {$high ? "positive_unate" : "negative_unate"}]
}

# Liberty when text of the pin VALUES of INPUTS, for example !A&B
proc vemora::cutter::when_text {inputs values} {
    join [lmap pin $inputs {expr {[dict get $values $pin] ? $pin : "!$pin"}}] &
}

# Every arc of CELL in the order of the table
proc vemora::cutter::arcs {cell} {
    lmap entry [dict get [logic $cell] arcs] {
        arc $cell {*}$entry
    }
}

# The instance line of CELL in a deck. NODES maps input pins to nodes; the
# output goes to OUTPUT and the supplies to their rails.
proc vemora::cutter::instance {name cell ports nodes output rails} {
    set logic [logic $cell]
    set supplies [dict get $logic supplies]
    set connections {}
    foreach port $ports {
        if {$port eq [dict get $logic output]} {
            lappend connections $output
        } elseif {[dict exists $nodes $port]} {
            lappend connections [dict get $nodes $port]
        } elseif {[dict exists $supplies $port]} {
            lappend connections [dict get $rails [dict get $supplies $port]]
        } else {
            vemora::error 2217 "$cell: port $port is neither an input given, the output nor a supply."
        }
    }
    join [list $name {*}$connections $cell]
}

# Ports of the .subckt line of CELL in written netlist TEXT
proc vemora::cutter::netlist_ports {cell text} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    vemora::error 2218 "the netlist of $cell has no .subckt line for it."
}

proc vemora::cutter::kit_netlist {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        vemora::error 2202 "PDK_ROOT is not set, so the kit netlist $name cannot be found."
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_sram_macros spice $name]
}

# Netlist reading

# Returns the logical lines of a SPICE file, each as {number text}, with
# continuation lines joined and comment and blank lines dropped.
proc vemora::cutter::logical_lines {path} {
    if {![file isfile $path]} {
        vemora::error 2203 "netlist $path does not exist."
    }
    set channel [open $path r]
    set physical [split [read $channel] \n]
    close $channel

    set result {}
    set number 0
    foreach line $physical {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                vemora::error 2204 "netlist $path line $number continues no earlier line."
            }
            set last [lindex $result end]
            lset result end 1 "[lindex $last 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Splits a device line into instance name, nodes, model and parameters.
# Spaces around "=" are closed up first, so "W = 1.26" reads as one field.
proc vemora::cutter::device_fields {path number line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set name [lindex $words 0]
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            vemora::error 2205 "netlist $path line $number: device $name has field '$word' after its parameters."
        } else {
            lappend plain $word
        }
    }
    if {[string toupper [string index $name 0]] ni {X M}} {
        vemora::error 2206 "netlist $path line $number: device $name is neither a subcircuit instance nor a MOSFET."
    }
    if {[llength $plain] < 2} {
        vemora::error 2207 "netlist $path line $number: device $name has no nodes and model."
    }
    return [dict create name $name nodes [lrange $plain 0 end-1] \
        model [lindex $plain end] parameters $parameters]
}

# The .subckt line of SUBCKT in PATH as words, and its body up to .ends as
# {number line} entries
proc vemora::cutter::subckt_body {path subckt} {
    set header {}
    set body {}
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]
        if {![llength $header]} {
            if {$command eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
                set header $words
            }
            continue
        }
        if {$command eq ".ends"} {
            return [list $header $body]
        }
        lappend body $entry
    }
    if {![llength $header]} {
        vemora::error 2208 "netlist $path has no subcircuit $subckt."
    }
    vemora::error 2209 "netlist $path: subcircuit $subckt has no .ends."
}

# Returns the device lines of one subcircuit as a dict from lower-case
# instance name to {number line}.
proc vemora::cutter::subckt_devices {path subckt} {
    set devices {}
    foreach entry [lindex [subckt_body $path $subckt] 1] {
        set first [lindex [regexp -all -inline {\S+} [lindex $entry 1]] 0]
        if {[string index $first 0] eq "."} {
            continue
        }
        set key [string tolower $first]
        if {![dict exists $devices $key]} {
            dict set devices $key $entry
        }
    }
    return $devices
}

# Cutting

proc vemora::cutter::netlist_path {cell command options} {
    vemora::parse_key_args $command options keys {-netlist}
    vemora::check_argc_eq0 $command $options
    if {[info exists keys(-netlist)]} {
        return $keys(-netlist)
    }
    if {[is_kit_cell $cell]} {
        return [vemora::kit::cell_netlist]
    }
    return [kit_netlist [dict get [origin $cell] netlist]]
}

vemora::define_cmd_args vemora::cutter::cut {CELL [-netlist PATH]}
vemora::define_cmd_args vemora::cutter::write {CELL DIRECTORY [-netlist PATH]}

proc vemora::cutter::cut {cell args} {
    origin $cell
    return [cut_netlist $cell [netlist_path $cell vemora::cutter::cut $args]]
}

proc vemora::cutter::cut_netlist {cell path} {
    if {[is_kit_cell $cell]} {
        return [kit_subckt $cell $path]
    }
    set row [origin $cell]
    set subckt [dict get $row subckt]

    set rename {}
    dict for {port node} [dict get $row ports] {
        dict set rename [string tolower $node] $port
    }

    set available [subckt_devices $path $subckt]
    set body {}
    foreach device [dict get $row devices] {
        set key [string tolower $device]
        if {![dict exists $available $key]} {
            vemora::error 2210 "netlist $path: subcircuit $subckt has no device $device."
        }
        lassign [dict get $available $key] number line
        set fields [device_fields $path $number $line]
        set nodes {}
        foreach node [dict get $fields nodes] {
            set lower [string tolower $node]
            if {![dict exists $rename $lower]} {
                vemora::error 2211 "netlist $path: device $device of $subckt connects to internal node $node, which is none of the ports of $cell."
            }
            lappend nodes [dict get $rename $lower]
        }
        lappend body [join [list [dict get $fields name] {*}$nodes \
            [dict get $fields model] {*}[dict get $fields parameters]]]
    }

    set lines [list "* $cell: [join [dict get $row devices]] of $subckt in [file tail $path]"]
    lappend lines ".subckt $cell A Z VDD VSS" {*}$body ".ends $cell"
    return "[join $lines \n]\n"
}

# A kit cell's subcircuit whole, with its internal nodes and its ports as
# the kit names them. Its ports must be exactly the cell's inputs, output
# and the four supplies.
proc vemora::cutter::kit_subckt {cell path} {
    set logic [logic $cell]
    lassign [subckt_body $path $cell] header body
    set ports [lrange $header 2 end]
    set wanted [concat [dict get $logic inputs] [list [dict get $logic output]] [dict keys [dict get $logic supplies]]]
    foreach port $wanted {
        if {$port ni $ports} {
            vemora::error 2219 "netlist $path: subcircuit $cell has no port $port."
        }
    }
    foreach port $ports {
        if {$port ni $wanted} {
            vemora::error 2219 "netlist $path: subcircuit $cell has a port $port that the cell does not know."
        }
    }
    set lines [list "* $cell: the whole subcircuit in [file tail $path]" [join $header]]
    foreach entry $body {
        lappend lines [lindex $entry 1]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc vemora::cutter::write {cell directory args} {
    origin $cell
    set text [cut_netlist $cell [netlist_path $cell vemora::cutter::write $args]]
    set path [file join $directory $cell.sp]
    if {[catch {
        file mkdir $directory
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        vemora::error 2212 "cannot write $path: $message"
    }
    return $path
}

# Device comparison

# Reads the devices back out of cut text as a list of dicts.
proc vemora::cutter::cut_devices {cell text} {
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        lappend devices [device_fields $cell $number $line]
    }
    return $devices
}

# Parameters by lower-case name. mult=1 is left out because it is the
# default, and the 32-word macro writes it on every device while the
# 1-kbyte macro does not.
proc vemora::cutter::parameter_dict {parameters} {
    set result {}
    foreach parameter $parameters {
        set equals [string first = $parameter]
        set name [string tolower [string range $parameter 0 $equals-1]]
        set value [string range $parameter $equals+1 end]
        if {$name eq "mult" && [string is double -strict $value] && $value == 1} {
            continue
        }
        dict set result $name $value
    }
    return $result
}

proc vemora::cutter::same_value {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    return [string equal -nocase $first $second]
}

proc vemora::cutter::same_devices {first_cell second_cell} {
    set first [cut_devices $first_cell [cut $first_cell]]
    set second [cut_devices $second_cell [cut $second_cell]]
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach one $first other $second {
        set type [string toupper [string index [dict get $one name] 0]]
        if {$type ne [string toupper [string index [dict get $other name] 0]]} {
            return 0
        }
        if {![string equal -nocase [dict get $one model] [dict get $other model]]} {
            return 0
        }
        set one_parameters [parameter_dict [dict get $one parameters]]
        set other_parameters [parameter_dict [dict get $other parameters]]
        if {[lsort [dict keys $one_parameters]] ne [lsort [dict keys $other_parameters]]} {
            return 0
        }
        dict for {name value} $one_parameters {
            if {![same_value $value [dict get $other_parameters $name]]} {
                return 0
            }
        }
    }
    return 1
}
