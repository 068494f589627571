# OpenSTA runs on our nets: wrapper netlists, SPEF per view, one sta process per engine

namespace eval vemora::opensta {
    variable engines {dmp_ceff_elmore dmp_ceff_two_pole arnoldi}
    # the kit's standard-cell Liberty at each corner, for the macro view
    variable kit_libraries {tt sky130_fd_sc_hd__tt_025C_1v80}
    variable macro_cell sky130_sram_1kbyte_1rw1r_32x256_8
    variable macro_driver sram1k_dout_drv
    variable receiver sky130_fd_sc_hd__buf_1
    variable input_port din
}

proc vemora::opensta::executable {} {
    vemora::spice::program VEMORA_STA sta 2801
}

# Sink pins of TREE in the order of the net's *CONN, each {node instance}
proc vemora::opensta::sinks {tree} {
    set delimiter :
    set result {}
    foreach pin [vemora::spef::sink_pins $tree] {
        set node [lindex $pin 0]
        set cut [string last $delimiter $node]
        if {$cut < 1} {
            vemora::error 2802 "net [dict get $tree name]: sink $node is not an instance pin, so it has no instance to name a port after."
        }
        lappend result [list $node [string range $node 0 $cut-1]]
    }
    if {[llength $result] == 0} {
        vemora::error 2802 "net [dict get $tree name] has no sink pin."
    }
    return $result
}

proc vemora::opensta::kit_liberty {corner} {
    variable kit_libraries
    if {![dict exists $kit_libraries $corner]} {
        vemora::error 2803 "the kit has no sky130_fd_sc_hd Liberty named for corner $corner here."
    }
    set path [vemora::kit::kit_path sky130A libs.ref sky130_fd_sc_hd lib [dict get $kit_libraries $corner].lib]
    if {![file isfile $path]} {
        vemora::error 2803 "the kit Liberty $path does not exist."
    }
    return $path
}

# Views

# The driver view of one net: CELL from LIBRARY drives the net from the
# input port, and each sink is an output port loaded with its pin capacitance.
# Returns a dict that view_files turns into the files of a run.
proc vemora::opensta::driver_view {tree cell library transitions} {
    variable input_port
    set logic [vemora::cutter::logic $cell]
    set input [dict get $logic inputs]
    set output [dict get $logic output]
    if {[llength $input] != 1} {
        vemora::error 2804 "$cell has inputs [join $input {, }]; a driver view needs one."
    }
    set net [dict get $tree name]
    set sinks [sinks $tree]
    set ports [lmap sink $sinks {lindex $sink 1}]
    set loads [dict get $tree pin_load]

    set verilog [list "module top ($input_port, [join $ports {, }]);" "input $input_port;"]
    foreach port $ports {
        lappend verilog "output $port;"
    }
    lappend verilog "wire $net;" "$cell drv (.$input\($input_port\), .$output\($net\));"
    foreach port $ports {
        lappend verilog "assign $port = $net;"
    }
    lappend verilog endmodule

    set header [vemora::liberty::read_header $library]
    set scale [vemora::liberty::unit $header capacitive_load_unit]
    set time_scale [vemora::liberty::unit $header time_unit]
    set constraints [list [format "set_input_transition -rise %.9g \[get_ports %s\]" \
        [expr {[dict get $transitions rise] / $time_scale}] $input_port] \
        [format "set_input_transition -fall %.9g \[get_ports %s\]" \
        [expr {[dict get $transitions fall] / $time_scale}] $input_port]]
    foreach sink $sinks {
        lassign $sink node port
        lappend constraints [format "set_load %.9g \[get_ports %s\]" [expr {[dict get $loads $node] / $scale}] $port]
    }

    set paths {}
    foreach port $ports {
        foreach edge {rise fall} {
            lappend paths "puts \"vemora: path $port $edge\"" \
                "report_checks -unconstrained -${edge}_from \[get_ports $input_port\] -to \[get_ports $port\] -fields \"slew input_pin\" -digits 6"
        }
    }
    set arcs [list "puts \"vemora: arcs\"" \
        "report_dcalc -from \[get_pins drv/$input\] -to \[get_pins drv/$output\] -digits 6"]

    dict create view driver cell $cell libraries [list $library] header $header \
        verilog [join $verilog \n] constraints $constraints paths $paths arcs $arcs \
        driver_spef drv:$output driver_pin drv/$output \
        sink_spef $ports sink_pins $ports net $net nodes [lmap sink $sinks {lindex $sink 0}]
}

# The macro view of one net, as the integrator reads it: the macro's dout0[0]
# drives the net and a kit buffer sits at every sink.
proc vemora::opensta::macro_view {tree corner} {
    variable macro_cell
    variable macro_driver
    variable receiver
    set macro_library [vemora::characterize::macro_liberty $macro_driver $corner]
    set net [dict get $tree name]
    set sinks [sinks $tree]
    set instances [lmap sink $sinks {lindex $sink 1}]
    set outputs [lmap instance $instances {string cat y_$instance}]

    # dout0[0] is ours; the other 31 bits go to wires of their own
    set spare {}
    for {set bit 31} {$bit >= 1} {incr bit -1} {
        lappend spare dout_spare$bit
    }
    set verilog [list "module top (clk0, csb0, web0, addr0, din0, [join $outputs {, }]);" \
        "input clk0, csb0, web0;" "input \[7:0\] addr0;" "input \[31:0\] din0;"]
    foreach port $outputs {
        lappend verilog "output $port;"
    }
    lappend verilog "wire $net, [join $spare {, }];" \
        "$macro_cell sram0 (.clk0(clk0), .csb0(csb0), .web0(web0), .wmask0(4'b1111), .addr0(addr0), .din0(din0), .dout0(\{[join $spare {, }], $net\}));"
    foreach instance $instances port $outputs {
        lappend verilog "$receiver $instance (.A($net), .X($port));"
    }
    lappend verilog endmodule

    # The macro's dout tables are the same for every clock slew, so the
    # clock keeps OpenSTA's ideal edge. dout0 is launched on its falling edge.
    set constraints [list "create_clock -name clk0 -period 10 \[get_ports clk0\]"]
    set paths {}
    foreach instance $instances port $outputs {
        foreach edge {rise fall} {
            lappend paths "puts \"vemora: path $instance/A $edge\"" \
                "report_checks -unconstrained -through \[get_pins $instance/A\] -${edge}_to \[get_ports $port\] -fields \"slew input_pin\" -digits 6"
        }
    }
    set arcs [list "puts \"vemora: arcs\"" \
        "report_dcalc -from \[get_pins sram0/clk0\] -to \[get_pins \{sram0/dout0\[0\]\}\] -digits 6"]

    dict create view macro cell $macro_cell libraries [list $macro_library [kit_liberty $corner]] \
        header [vemora::liberty::read_header $macro_library] \
        verilog [join $verilog \n] constraints $constraints paths $paths arcs $arcs \
        driver_spef {sram0:dout0[0]} driver_pin {sram0/dout0[0]} \
        sink_spef [lmap instance $instances {string cat $instance:A}] \
        sink_pins [lmap instance $instances {string cat $instance/A}] \
        net $net nodes [lmap sink $sinks {lindex $sink 0}]
}

# Files of one run: the wrapper, the SPEF in the view's units and the script
proc vemora::opensta::view_files {tree view engine title} {
    variable ::vemora::root
    set spef [vemora::spef::text $tree -header [dict get $view header] \
        -driver_pin [dict get $view driver_spef] -sink_pins [dict get $view sink_spef] \
        -design top -program "Vemora write_spef, [dict get $view view] view"]

    set script [vemora::template::fill [file join $root templates dcalc.tcl] [dict create \
        title $title \
        liberty [join [lmap path [dict get $view libraries] {string cat "read_liberty " $path}] \n] \
        verilog top.v spef net.spef \
        constraints [join [dict get $view constraints] \n] \
        engine $engine \
        paths [join [dict get $view paths] \n] \
        arcs [join [dict get $view arcs] \n]]]
    dict create top.v "[dict get $view verilog]\n" net.spef $spef run.tcl $script
}

# Writes the files of each view of VIEWS (name -> view) for ENGINE into
# FOLDER/NAME, where "sta -no_init -exit run.tcl" runs them
proc vemora::opensta::write_views {tree views engine folder} {
    dict for {name view} $views {
        dict for {file text} [view_files $tree $view $engine "[dict get $tree name] $name $engine"] {
            vemora::write_text [file join $folder $name $file] $text 2811 "OpenSTA file"
        }
    }
}

# Log

# Reads an sta log of VIEW. Any line with Warning or Error fails, as does a
# path or an arrival that is missing or not a number. Returns arrivals and
# slews by output edge, {edge {pin {time slew}}} in seconds (the driver pin
# adds its arc's delay), and the arcs that report_dcalc printed, {edge {near r
# far ceff delay slew waveform_slew}} in SI units.
proc vemora::opensta::parse_log {path view label} {
    if {![file isfile $path]} {
        vemora::error 2805 "run $label left no log $path."
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set number 0
    foreach line $lines {
        incr number
        if {[regexp {Warning|Error} $line]} {
            vemora::error 2806 "run $label: OpenSTA said at line $number of $path: [string trim $line]"
        }
    }

    set units [units $lines $path $label]
    set driver [dict get $view driver_pin]
    set sinks [dict get $view sink_pins]
    set arrivals [dict create]
    set sections [dict create]
    set section ""
    set in_arcs 0
    set arcs [dict create]
    set arc ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^vemora: path (\S+) (rise|fall)$} $line -> pin edge]} {
            set section [list $pin $edge]
            dict set sections $section {}
            set in_arcs 0
            continue
        }
        if {$line eq "vemora: arcs"} {
            set section ""
            set in_arcs 1
            continue
        }
        if {$in_arcs} {
            parse_arc_line $line $number $path $label $units arc arcs
            continue
        }
        if {$section eq "" || [set point [path_point $line]] eq ""} {
            continue
        }
        lassign $point pin edge time slew delay
        if {$pin ne $driver && $pin ne [lindex $section 0]} {
            continue
        }
        foreach {what value} [list arrival $time slew $slew delay $delay] {
            if {![vemora::units::is_decimal $value]} {
                vemora::error 2807 "run $label: the $what at $pin is '$value', not a number (line $number of $path)."
            }
        }
        set scale [dict get $units time]
        dict set sections $section $pin [list $edge [expr {$time * $scale}] [expr {$slew * $scale}] [expr {$delay * $scale}]]
    }

    foreach sink $sinks {
        foreach input {rise fall} {
            set section [list $sink $input]
            if {![dict exists $sections $section]} {
                vemora::error 2808 "run $label: no path report for sink $sink ($input) in $path."
            }
            foreach pin [list $driver $sink] {
                if {![dict exists $sections $section $pin]} {
                    vemora::error 2808 "run $label: no arrival at $pin on the path to $sink ($input) in $path."
                }
            }
            lassign [dict get $sections $section $driver] edge time slew delay
            lassign [dict get $sections $section $sink] sink_edge sink_time sink_slew
            if {$edge ne $sink_edge} {
                vemora::error 2809 "run $label: the path to $sink ($input) arrives $sink_edge at the sink and $edge at $driver."
            }
            if {[dict exists $arrivals $edge $driver]} {
                if {abs([lindex [dict get $arrivals $edge $driver] 0] - $time) > 2e-15} {
                    vemora::error 2809 "run $label: two paths give $driver different $edge arrivals."
                }
            } else {
                dict set arrivals $edge $driver [list $time $slew $delay]
            }
            if {[dict exists $arrivals $edge $sink]} {
                vemora::error 2809 "run $label: two paths of $sink arrive $edge."
            }
            dict set arrivals $edge $sink [list $sink_time $sink_slew]
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $arrivals $edge]} {
            vemora::error 2808 "run $label: no path arrives $edge at $driver in $path."
        }
    }
    dict create arrivals $arrivals arcs $arcs
}

# {pin edge time slew delay} of a path line "slew delay time edge pin
# (cell)", or empty for any other line. A line without a slew gives an empty
# slew.
proc vemora::opensta::path_point {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 5 || ![regexp {^\(.*\)$} [lindex $words end]]} {
        return {}
    }
    set edge [lindex $words end-2]
    if {$edge ni {^ v}} {
        return {}
    }
    set slew ""
    if {[llength $words] >= 6} {
        set slew [lindex $words end-5]
    }
    list [lindex $words end-1] [expr {$edge eq "^" ? "rise" : "fall"}] [lindex $words end-3] $slew [lindex $words end-4]
}

# The units that report_units printed after "vemora: units", as SI scales of
# time, capacitance and resistance. report_dcalc prints in these (the first
# Liberty's) even after set_cmd_units, so the script never sets them.
proc vemora::opensta::units {lines path label} {
    set start [lsearch -exact $lines "vemora: units"]
    if {$start < 0} {
        vemora::error 2810 "run $label: $path holds no unit report."
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3 M 1e6}
    set units [dict create]
    foreach line [lrange $lines $start+1 $start+10] {
        if {[regexp {^\s*(time|capacitance|resistance)\s+(\S+)$} $line -> name text]} {
            if {![regexp {^([0-9.]*)([fpnumkM]?)(s|F|ohm)$} $text -> number prefix unit]
                    || ($number ne "" && ![vemora::units::is_decimal $number])} {
                vemora::error 2810 "run $label: the $name unit '$text' in $path is not understood."
            }
            if {$number eq ""} {
                set number 1
            }
            dict set units $name [expr {[vemora::units::decimal $number] * [dict get $prefixes $prefix]}]
        }
    }
    foreach name {time capacitance resistance} {
        if {![dict exists $units $name]} {
            vemora::error 2810 "run $label: the unit report in $path gives no $name unit."
        }
    }
    return $units
}

proc vemora::opensta::parse_arc_line {line number path label units arc_var arcs_var} {
    upvar 1 $arc_var arc $arcs_var arcs
    if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> edge]} {
        set arc [expr {$edge eq "^" ? "rise" : "fall"}]
        return
    }
    if {$arc eq ""} {
        return
    }
    if {[regexp {^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$} $line -> c2 rpi c1 ceff]} {
        # OpenSTA's C2 is the capacitance at the driver pin and C1 the far
        # one, as SPEF names them, where our pi_model has them the other way
        # round.
        set farads [dict get $units capacitance]
        foreach {name value scale} [list near $c2 $farads r $rpi [dict get $units resistance] far $c1 $farads ceff $ceff $farads] {
            if {![vemora::units::is_decimal $value]} {
                vemora::error 2807 "run $label: report_dcalc printed $name '$value', not a number (line $number of $path)."
            }
            dict set arcs $arc $name [expr {$value * $scale}]
        }
        return
    }
    if {[regexp {^(Delay|Slew|Driver waveform slew) = (\S+)$} $line -> name value]} {
        if {![vemora::units::is_decimal $value]} {
            vemora::error 2807 "run $label: report_dcalc printed $name '$value', not a number (line $number of $path)."
        }
        dict set arcs $arc [dict get {Delay delay Slew slew {Driver waveform slew} waveform_slew} $name] [expr {$value * [dict get $units time]}]
    }
}

# Runs

# One sta process for each job {label tree view engine}, in the runner's
# pool. Returns the parsed logs in order.
proc vemora::opensta::run_all {jobs} {
    set program [executable]
    set pool_jobs {}
    foreach job $jobs {
        lassign $job label tree view engine
        lappend pool_jobs [dict create label $label tool sta \
            files [view_files $tree $view $engine $label] \
            command [list $program -no_init -exit run.tcl] \
            finish [list [namespace current]::finish $view $label]]
    }
    vemora::spice::pool $pool_jobs
}

proc vemora::opensta::finish {view label folder log_path} {
    parse_log $log_path $view $label
}
