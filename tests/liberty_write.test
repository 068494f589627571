package require tcltest
namespace import ::tcltest::*
package require json
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set cases [file join $root tests cases liberty]
source [file join $root tests tools.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc pdk_file {args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.ref {*}$args
}

proc macro_lib {} {
    pdk_file sky130_sram_macros lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib
}

proc kit_lib {} {
    pdk_file sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib
}

# FILE from tests/cases/liberty with each OLD text replaced by NEW, where
# every OLD must occur exactly once
proc variant {file name edits} {
    set channel [open [file join $::cases $file]]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text $at+1] >= 0} {
            error "$file does not hold '$old' exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $::scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc base_header {} {
    vemora::liberty::read_header [file join $::cases base.lib]
}

# base.lib in ps and fF, with a leakage unit
proc small_header {} {
    vemora::liberty::read_header [variant base.lib small {
        {time_unit : "1ns"} {time_unit : "1ps"}
        {capacitive_load_unit(1, pF)} {capacitive_load_unit(1, ff)}
        {current_unit : "1mA" ;} {current_unit : "1mA" ; leakage_power_unit : "1nW" ;}
    }]
}

proc close_to {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc all_close {a b {tolerance 1e-6}} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x [concat {*}$a] y [concat {*}$b] {
        if {![close_to $x $y $tolerance]} {
            return 0
        }
    }
    return 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Library dicts for the tests
proc library {header cells} {
    dict create name test_cells comment "Written by the vemora Liberty writer tests" \
        header $header cells $cells \
        corner [dict create name tt_025C_1v80 process 1.0 voltage 1.8 temperature 25]
}

proc input_pin {name capacitance} {
    dict create name $name direction input capacitance $capacitance \
        rise_capacitance $capacitance fall_capacitance [expr {0.95 * $capacitance}]
}

proc inverter {name index_1 index_2 tables {extra {}}} {
    set arc [dict create related_pin A timing_sense negative_unate \
        index_1 $index_1 index_2 $index_2 tables $tables]
    set output [dict merge [dict create name Y direction output function "!A" timing [list $arc]] $extra]
    dict create name $name area 3.75 pins [list [input_pin A 2e-15] $output]
}

# Corners all differ, and no row equals another read backwards
set corner_index_1 {20e-12 150e-12}
set corner_index_2 {1e-15 4e-15 16e-15}
set corner_rows {{31.5e-12 44.25e-12 91e-12} {52e-12 67.125e-12 118.5e-12}}

proc corner_library {header} {
    library $header [list [inverter inv_1 $::corner_index_1 $::corner_index_2 \
        [dict create cell_rise $::corner_rows cell_fall [lreverse $::corner_rows]]]]
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list ok $message]
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

# header units
test leakage-current-macro {the macro header gives leakage_power_unit 1mW and current_unit 1mA} -body {
    set header [vemora::liberty::read_header [macro_lib]]
    list [dict get $header leakage_power_unit_text] [vemora::liberty::unit $header leakage_power_unit] \
        [dict get $header current_unit_text] [vemora::liberty::unit $header current_unit]
} -result {1mW 1e-3 1mA 1e-3}

test leakage-current-kit {the kit header gives leakage_power_unit 1nW and current_unit 1mA} -body {
    set header [vemora::liberty::read_header [kit_lib]]
    list [vemora::liberty::unit $header leakage_power_unit] [vemora::liberty::unit $header current_unit]
} -result {1e-9 1e-3}

foreach {text scale} {1pW 1e-12 10pW 1e-11 100pW 1e-10 1nW 1e-9 10nW 1e-8 100nW 1e-7 1uW 1e-6
        10uW 1e-5 100uW 1e-4 1mW 1e-3 10mW 1e-2 100mW 1e-1 1W 1.0} {
    test leakage-unit-$text "leakage_power_unit $text reads as $scale" -body {
        set path [variant base.lib leakage [list {current_unit : "1mA" ;} "leakage_power_unit : \"$text\" ;"]]
        vemora::liberty::unit [vemora::liberty::read_header $path] leakage_power_unit
    } -result $scale
}

foreach {text scale} {1uA 1e-6 10uA 1e-5 100uA 1e-4 1mA 1e-3 10mA 1e-2 100mA 1e-1 1A 1.0} {
    test current-unit-$text "current_unit $text reads as $scale" -body {
        set path [variant base.lib current [list {current_unit : "1mA"} "current_unit : \"$text\""]]
        vemora::liberty::unit [vemora::liberty::read_header $path] current_unit
    } -result $scale
}

foreach {name text} {leakage_power_unit 1fW leakage_power_unit 1mw leakage_power_unit 1000pW
        current_unit 1nA current_unit 1MA current_unit 1.0mA} {
    test $name-refused-$text "$name $text is refused naming its line" -body {
        vemora::liberty::read_header [variant base.lib refused [list {current_unit : "1mA" ;} "$name : $text ;"]]
    } -returnCodes error -match glob -result "ERROR 2107: *refused.lib:6: $name '$text' is not a Liberty unit*"
}

test leakage-unit-absent {without leakage_power_unit the header reads, and the unit proc fails naming it} -body {
    set header [base_header]
    list [dict get $header leakage_power_unit] [refusal {vemora::liberty::unit $header leakage_power_unit}]
} -match glob -result {{} {2115 {ERROR 2115: *base.lib: library base has no leakage_power_unit.}}}

test current-unit-absent {without current_unit the unit proc fails naming it} -body {
    vemora::liberty::unit [vemora::liberty::read_header [variant base.lib no_current {{current_unit : "1mA" ;} {}}]] current_unit
} -returnCodes error -match glob -result {ERROR 2115: *no_current.lib: library base has no current_unit.}

# round trip
test round-trip-2x3 {a 2 by 3 table reads back within 1e-6, one row per index_1 value} -body {
    set path [vemora::liberty::write_library_file [corner_library [base_header]] [file join $scratch round trip corner.lib]]
    set arcs [dict get [vemora::liberty::read_tables $path inv_1] arcs Y A]
    set rise [dict get $arcs cell_rise]
    set fall [dict get $arcs cell_fall]
    list [llength [dict get $rise values]] [lmap row [dict get $rise values] {llength $row}] \
        [all_close [dict get $rise index_1] $corner_index_1] \
        [all_close [dict get $rise index_2] $corner_index_2] \
        [all_close [dict get $rise values] $corner_rows] \
        [all_close [dict get $fall values] [lreverse $corner_rows]] \
        [close_to [lindex [dict get $rise values] 1 0] 52e-12] \
        [dict get $rise timing_sense]
} -result {2 {3 3} 1 1 1 1 1 negative_unate}

test round-trip-small-units {the same table under ps and fF reads back equal} -body {
    set path [vemora::liberty::write_library_file [corner_library [small_header]] [file join $scratch small.lib]]
    set rise [dict get [vemora::liberty::read_tables $path inv_1] arcs Y A cell_rise]
    list [all_close [dict get $rise index_1] $corner_index_1] [all_close [dict get $rise index_2] $corner_index_2] \
        [all_close [dict get $rise values] $corner_rows]
} -result {1 1 1}

test round-trip-pins {pin capacitances and the output function read back in farads} -body {
    set cell [inverter inv_1 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows] \
        [dict create max_capacitance 80e-15]]
    set pins [lreplace [dict get $cell pins] 0 0 [dict merge [input_pin A 2.5e-15] {max_transition 1.5e-9}]]
    dict set cell pins $pins
    set path [vemora::liberty::write_library_file [library [base_header] [list $cell]] [file join $scratch pins.lib]]
    set read [dict get [vemora::liberty::read_tables $path inv_1] pins]
    list [dict get $read A direction] [close_to [dict get $read A capacitance] 2.5e-15] \
        [close_to [dict get $read A fall_capacitance] [expr {0.95 * 2.5e-15}]] \
        [close_to [dict get $read A max_transition] 1.5e-9] \
        [dict get $read Y direction] [dict get $read Y function] [close_to [dict get $read Y max_capacitance] 80e-15]
} -result {input 1 1 1 output !A 1}

test round-trip-power-leakage {internal power in joules and leakage in watts read back} -body {
    set energy {{1e-14 2e-14 4e-14} {1.5e-14 2.5e-14 4.5e-14}}
    set cell [inverter inv_1 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows] \
        [dict create internal_power [list [dict create related_pin A index_1 $corner_index_1 \
            index_2 $corner_index_2 tables [dict create rise_power $energy fall_power $energy]]]]]
    dict set cell leakage {{A 1e-9} {!A 3e-9}}
    set path [vemora::liberty::write_library_file [library [small_header] [list $cell]] [file join $scratch power.lib]]
    set read [vemora::liberty::read_tables $path inv_1]
    list [all_close [dict get $read power Y A rise_power values] $energy] \
        [close_to [dict get $read cell_leakage_power] 2e-9] [dict get $read leakage]
} -result {1 1 {{A 1e-9} {!A 3e-9}}}

test templates-shared {tables on the same indexes share one template, and new indexes get another} -body {
    set first [inverter inv_1 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows cell_fall $corner_rows]]
    set second [inverter inv_2 {10e-12 100e-12} $corner_index_2 [dict create cell_rise $corner_rows]]
    set text [vemora::liberty::write_library [library [base_header] [list $first $second]]]
    list [regexp -all {lu_table_template \(} $text] [regexp -all {cell_rise \(delay_template_1\)} $text] \
        [regexp -all {cell_rise \(delay_template_2\)} $text]
} -result {2 1 1}

test written-header {the header carries the units, trip points, corner and supplies} -body {
    set text [vemora::liberty::write_library [corner_library [base_header]]]
    list [string range $text 0 [string first \n $text]-1] \
        [regexp -line {^  time_unit : "1ns" ;$} $text] [regexp -line {^  capacitive_load_unit \(1, pF\) ;$} $text] \
        [regexp -line {^  slew_upper_threshold_pct_fall : 90 ;$} $text] \
        [regexp -line {^  default_operating_conditions : tt_025C_1v80 ;$} $text] \
        [regexp -line {^  voltage_map \(VDD, 1.8\) ;$} $text] [regexp -all {pg_pin \(V(DD|SS)\)} $text] \
        [regexp -all {related_ground_pin : VSS ;} $text] [regexp {slew_derate_from_library} $text]
} -result {{/* Written by the vemora Liberty writer tests */} 1 1 1 1 1 2 2 0}

test written-derate {a derate read from the header is written} -body {
    set header [vemora::liberty::read_header [variant base.lib derate {{nom_voltage : 1.8 ;} {slew_derate_from_library : 0.5 ;}}]]
    regexp -line {^  slew_derate_from_library : 0.5 ;$} [vemora::liberty::write_library [corner_library $header]]
} -result 1

# units, by hand
proc unit_text {header} {
    set cell [inverter inv_1 {123.4e-12} {5e-15} [dict create cell_rise {{123.4e-12}}] \
        [dict create internal_power [list [dict create related_pin A index_1 {123.4e-12} index_2 {5e-15} \
            tables [dict create rise_power {{1e-14}}]]]]]
    dict set cell pins [lreplace [dict get $cell pins] 0 0 [input_pin A 5e-15]]
    dict set cell leakage {{{} 3e-9}}
    vemora::liberty::write_library [library $header [list $cell]]
}

proc written {text} {
    foreach name {capacitance index_1 index_2 delay energy leakage} {
        set $name {}
    }
    regexp -line {^      capacitance : (\S+) ;$} $text -> capacitance
    regexp {cell_rise \(\w+\) \{\s*index_1 \("([^"]*)"\) ;\s*index_2 \("([^"]*)"\) ;\s*values \("([^"]*)"\)} \
        $text -> index_1 index_2 delay
    regexp {rise_power \(\w+\) \{[^\}]*values \("([^"]*)"\)} $text -> energy
    regexp -line {^      value : (\S+) ;$} $text -> leakage
    list $capacitance $index_1 $index_2 $delay $energy $leakage
}

test units-ns-pf {123.4 ps is 0.1234 under 1ns, 5 fF is 0.005 pF, 1e-14 J is 0.01 pF V^2, 3 nW is 3e-06 mW} -body {
    set header [base_header]
    dict set header leakage_power_unit 1e-3
    dict set header leakage_power_unit_text 1mW
    written [unit_text $header]
} -result {0.005 0.1234 0.005 0.1234 0.01 3e-06}

test units-ps-ff {under 1ps and (1, ff) the same values are 123.4, 5, 10 and 3 nW} -body {
    written [unit_text [small_header]]
} -result {5 123.4 5 123.4 10 3}

# refusals
test header-missing-threshold {a header without slew_lower_threshold_pct_fall fails naming it} -body {
    set header [base_header]
    dict unset header slew_lower_threshold_pct_fall
    vemora::liberty::write_library [corner_library $header]
} -returnCodes error -result {ERROR 2118: the header of library base has no slew_lower_threshold_pct_fall, which the Liberty writer needs.}

test header-missing-unit {a header with an empty time_unit fails naming it} -body {
    set header [base_header]
    dict set header time_unit ""
    vemora::liberty::write_library [corner_library $header]
} -returnCodes error -result {ERROR 2118: the header of library base has no time_unit, which the Liberty writer needs.}

test header-missing-leakage-unit {leakage under a header without leakage_power_unit fails naming it} -body {
    set cell [inverter inv_1 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows]]
    dict set cell leakage {{{} 1e-9}}
    vemora::liberty::write_library [library [base_header] [list $cell]]
} -returnCodes error -result {ERROR 2118: the header of library base has no leakage_power_unit, which the Liberty writer needs.}

test table-rows {three rows for two index_1 values fail naming cell and table} -body {
    vemora::liberty::write_library [library [base_header] [list [inverter inv_3 $corner_index_1 $corner_index_2 \
        [dict create cell_fall [concat $corner_rows [list [lindex $corner_rows 0]]]]]]]
} -returnCodes error -result {ERROR 2120: cell inv_3 pin Y arc from A cell_fall: 3 rows for 2 index_1 values.}

test table-row-length {a short row fails naming cell and table} -body {
    vemora::liberty::write_library [library [base_header] [list [inverter inv_3 $corner_index_1 $corner_index_2 \
        [dict create rise_transition [list {1e-12 2e-12 3e-12} {1e-12 2e-12}]]]]]
} -returnCodes error -result {ERROR 2120: cell inv_3 pin Y arc from A rise_transition: a row of 2 values for 3 index_2 values.}

test table-index-order {an index_2 that does not increase fails naming cell and table} -body {
    vemora::liberty::write_library [library [base_header] [list [inverter inv_3 $corner_index_1 {1e-15 4e-15 4e-15} \
        [dict create cell_rise $corner_rows]]]]
} -returnCodes error -result {ERROR 2121: cell inv_3 pin Y arc from A cell_rise: index_2 is not strictly increasing (0.004 after 0.004).}

test table-index-descending {an index_1 that falls fails too} -body {
    vemora::liberty::write_library [library [base_header] [list [inverter inv_3 [lreverse $corner_index_1] $corner_index_2 \
        [dict create cell_rise $corner_rows]]]]
} -returnCodes error -result {ERROR 2121: cell inv_3 pin Y arc from A cell_rise: index_1 is not strictly increasing (0.02 after 0.15).}

test table-nan {a nan value fails naming cell, pin and table} -body {
    vemora::liberty::write_library [library [base_header] [list [inverter inv_3 $corner_index_1 $corner_index_2 \
        [dict create fall_transition [lreplace $corner_rows 1 1 {1e-12 NaN 3e-12}]]]]]
} -returnCodes error -result {ERROR 2119: cell inv_3 pin Y arc from A fall_transition: 'NaN' is not a finite number.}

test table-overflow {a value that overflows in the file's unit is refused, not written as inf} -body {
    vemora::liberty::write_library [library [small_header] [list [inverter inv_3 $corner_index_1 $corner_index_2 \
        [dict create cell_rise [lreplace $corner_rows 0 0 {1e300 2e-11 3e-11}]]]]]
} -returnCodes error -result {ERROR 2119: cell inv_3 pin Y arc from A cell_rise: '1e300' is not a finite number.}

test pin-capacitance-text {a capacitance that is no number fails naming cell and pin} -body {
    set cell [inverter inv_3 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows]]
    dict set cell pins [lreplace [dict get $cell pins] 0 0 [dict merge [input_pin A 2e-15] {capacitance 2fF}]]
    vemora::liberty::write_library [library [base_header] [list $cell]]
} -returnCodes error -result {ERROR 2119: cell inv_3 pin A capacitance: '2fF' is not a finite number.}

test unknown-table {a table name the writer does not know fails} -body {
    vemora::liberty::write_library [library [base_header] [list [inverter inv_3 $corner_index_1 $corner_index_2 \
        [dict create cell_rise $corner_rows rise_constraint $corner_rows]]]]
} -returnCodes error -match glob -result {ERROR 2122: cell inv_3 pin Y arc from A: 'rise_constraint' is not a table here*}

test write-file-folder {write_library_file creates the folder} -body {
    set path [file join $scratch deep er folder.lib]
    vemora::liberty::write_library_file [corner_library [base_header]] $path
    file isfile $path
} -result 1

# Kit supplies and when

set kit_pg_pins {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}}

# A two-input NAND on the kit's four supplies, each arc with the when of
# its side input
proc kit_nand {name {pg_pins ""}} {
    if {$pg_pins eq ""} {
        set pg_pins $::kit_pg_pins
    }
    set energy {{1e-14 2e-14 4e-14} {1.5e-14 2.5e-14 4.5e-14}}
    set timing {}
    set power {}
    foreach pin {A B} side {B A} {
        lappend timing [dict create related_pin $pin timing_sense negative_unate when $side \
            index_1 $::corner_index_1 index_2 $::corner_index_2 \
            tables [dict create cell_rise $::corner_rows cell_fall $::corner_rows \
                rise_transition $::corner_rows fall_transition $::corner_rows]]
        lappend power [dict create related_pin $pin when $side index_1 $::corner_index_1 \
            index_2 $::corner_index_2 tables [dict create rise_power $energy fall_power $energy]]
    }
    set output [dict create name Y direction output function "!(A&B)" max_capacitance 16e-15 \
        timing $timing internal_power $power]
    set inputs [lmap pin {A B} {dict merge [input_pin $pin 2.3e-15] {max_transition 1.5e-10}}]
    dict create name $name area 3.75 pg_pins $pg_pins \
        leakage {{!A&!B 6e-14} {A&!B 2e-13} {!A&B 2.2e-13} {A&B 5.5e-12}} \
        pins [list {*}$inputs $output]
}

# The text of cell NAME in a written library
proc cell_text {text name} {
    set start [string first "  cell ($name) \{" $text]
    set end [string first "\n  \}\n" $text $start]
    string range $text $start $end
}

test pg-pins-written {a kit cell writes its four pg_pins, and the header maps them next to VDD and VSS} -body {
    set driver [inverter inv_1 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows]]
    set text [vemora::liberty::write_library [library [small_header] [list $driver [kit_nand nand2_1]]]]
    set nand [cell_text $text nand2_1]
    list [regexp -all -inline -line {^  voltage_map \(\w+, \S+\) ;$} $text] \
        [lmap {match pg_name pg_type} [regexp -all -inline {\n    pg_pin \((\w+)\) \{\n      pg_type : (\w+) ;} $nand] {
            list $pg_name $pg_type
        }] \
        [lsort -unique [regexp -all -inline -line {related_(?:power|ground)_pin : \w+} $nand]] \
        [lsort -unique [regexp -all -inline -line {related_(?:power|ground)_pin : \w+} [cell_text $text inv_1]]]
} -result {{{  voltage_map (VDD, 1.8) ;} {  voltage_map (VSS, 0) ;} {  voltage_map (VPWR, 1.8) ;} {  voltage_map (VGND, 0) ;} {  voltage_map (VPB, 1.8) ;} {  voltage_map (VNB, 0) ;}} {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}} {{related_ground_pin : VGND} {related_power_pin : VPWR}} {{related_ground_pin : VSS} {related_power_pin : VDD}}}

test when-written {each arc's when goes into its timing and its internal_power group} -body {
    set text [vemora::liberty::write_library [library [small_header] [list [kit_nand nand2_1]]]]
    set found {}
    foreach pin {A B} side {B A} {
        set names [list PIN $pin SIDE $side]
        lappend found \
            [regexp [string map $names {timing \(\) \{\s*related_pin : "PIN" ;\s*timing_sense : negative_unate ;\s*timing_type : combinational ;\s*when : "SIDE" ;}] $text] \
            [regexp [string map $names {internal_power \(\) \{\s*related_pin : "PIN" ;\s*when : "SIDE" ;}] $text]
    }
    list $found [regexp -all {when : "B" ;} $text] [regexp -all {when : "A" ;} $text]
} -result {{1 1 1 1} 2 2}

test when-absent {an arc without a when, or with an empty one, writes none} -body {
    set plain [inverter inv_1 $corner_index_1 $corner_index_2 [dict create cell_rise $corner_rows]]
    lassign [dict get $plain pins] input output
    dict set output timing [list [dict merge [lindex [dict get $output timing] 0] {when {}}]]
    set empty [dict replace $plain pins [list $input $output]]
    list [regexp {when :} [vemora::liberty::write_library [library [base_header] [list $plain]]]] \
        [regexp {when :} [vemora::liberty::write_library [library [base_header] [list $empty]]]]
} -result {0 0}

test pg-pin-refused {a pg_pin of unknown type, a cell with no primary_ground and a garbled when fail} -body {
    set bad_when [kit_nand nand2_1]
    set pins [dict get $bad_when pins]
    set output [lindex $pins end]
    set timing [dict get $output timing]
    lset timing 0 [dict replace [lindex $timing 0] when {B" ; x : "1}]
    lset pins end [dict replace $output timing $timing]
    dict set bad_when pins $pins
    list [refusal {vemora::liberty::write_library [library [small_header] [list [kit_nand nand2_1 {{VPWR primary_power} {VGND primary_ground} {VPB deep_nwell}}]]]}] \
        [refusal {vemora::liberty::write_library [library [small_header] [list [kit_nand nand2_1 {{VPWR primary_power} {VPB nwell} {VNB pwell}}]]]}] \
        [lindex [refusal {vemora::liberty::write_library [library [small_header] [list [kit_nand nand2_1 {VPWR primary_power}]]]}] 0] \
        [lindex [refusal {vemora::liberty::write_library [library [small_header] [list $bad_when]]}] 0]
} -match glob -result {{2122 {ERROR 2122: cell nand2_1: a pg_pin must be {NAME TYPE} with TYPE one of primary_power, primary_ground, nwell, pwell, not 'VPB deep_nwell'.}} {2122 {ERROR 2122: cell nand2_1: no pg_pin is the primary_ground.}} 2122 2122}

test tools-read-kit {OpenSTA and Yosys read a library of a driver and a kit cell on its own supplies without a warning} -body {
    set driver [dict merge [inverter inv_1 $corner_index_1 $corner_index_2 \
        [dict create cell_rise $corner_rows cell_fall $corner_rows rise_transition $corner_rows fall_transition $corner_rows]] \
        {leakage {{A 1e-9} {!A 2e-9}}}]
    set path [vemora::liberty::write_library_file [library [vemora::liberty::read_header [macro_lib]] \
        [list $driver [kit_nand nand2_1]]] [file join $scratch tools kit.lib]]
    reader_problems $path
} -result {}

# write_liberty on a made-up characterisation, so no ngspice run is needed.
# The result has the shape characterize::run gives, one arc for a driver.
proc made_up_result {cell} {
    set header [vemora::liberty::read_header [vemora::characterize::macro_liberty $cell tt]]
    set points {}
    foreach t {1e-11 1e-10} row {{1 2} {3 4}} {
        foreach c {1e-15 1e-13} value $row {
            dict set points [vemora::characterize::key $t $c] [dict create \
                cell_rise [expr {$value * 1e-11}] cell_fall [expr {$value * 2e-11}] \
                rise_transition [expr {$value * 3e-11}] fall_transition [expr {$value * 4e-11}] \
                rise_power [expr {$value * 1e-15}] fall_power [expr {$value * 2e-15}]]
        }
    }
    set arcs [lmap arc [vemora::cutter::arcs $cell] {
        dict merge $arc [dict create transitions {1e-11 1e-10} loads {1e-15 1e-13} points $points \
            rounds 0 settle {1e-15 1e-7 1e-12 1e-7} leakage {low 1e-11 high 3e-10} misses {}]
    }]
    set capacitance {}
    foreach pin [dict get [vemora::cutter::logic $cell] inputs] {
        dict set capacitance $pin {rise 2e-15 fall 2.2e-15 mean 2.1e-15}
    }
    dict create cell $cell corner tt netlist /dev/null header $header \
        leakage_states {{!A 1e-11} {A 3e-10}} capacitance $capacitance area 0.2865 arcs $arcs
}

# standard error of SCRIPT run here, and its result
proc stderr_of {script} {
    rename ::puts ::original_puts
    set ::said ""
    proc ::puts {args} {
        if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} {
            append ::said [lindex $args 1] \n
            return
        }
        ::original_puts {*}$args
    }
    try {
        set result [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::original_puts ::puts
    }
    list $result [string trimright $::said \n]
}

test write-liberty-folder {write_liberty creates a missing folder and says so, and says nothing once it is there} -setup {
    array unset vemora::characterize::results
    set vemora::characterize::results(tt,sram1k_dout_drv) [made_up_result sram1k_dout_drv]
} -body {
    set folder [file join $scratch made deeper]
    set path [file join $folder drivers.lib]
    list [stderr_of {vemora::commands::write_liberty -corner tt $path}] [file isfile $path] \
        [stderr_of {vemora::commands::write_liberty -corner tt $path}]
} -cleanup {
    array unset vemora::characterize::results
} -result [list [list sram1k_dout_drv "vemora: note: write_liberty: created the folder [file join $scratch made deeper]\nvemora: [file join $scratch made deeper drivers.lib]: 1 cell written (sram1k_dout_drv)"] 1 \
    [list sram1k_dout_drv "vemora: [file join $scratch made deeper drivers.lib]: 1 cell written (sram1k_dout_drv)"]]

test write-liberty-folder-file {a folder that is a file fails naming the path, with no note} -setup {
    array unset vemora::characterize::results
    set vemora::characterize::results(tt,sram1k_dout_drv) [made_up_result sram1k_dout_drv]
    set blocker [file join $scratch blocker]
    close [open $blocker w]
} -body {
    list [refusal {stderr_of {vemora::commands::write_liberty -corner tt [file join $blocker drivers.lib]}}] $::said
} -cleanup {
    array unset vemora::characterize::results
} -match glob -result [list [list 2123 "ERROR 2123: cannot write Liberty file [file join $scratch blocker drivers.lib] (*"] {}]

# lookup
# index_1 {1 3 4} by index_2 {10 20 30}, corners 1 4 6 20
set grid {index_1 {1 3 4} index_2 {10 20 30} values {{1 2 4} {5 9 10} {6 12 20}}}

foreach {name x y expected} {
    grid-point 3 20 9
    grid-corner 4 10 6
    first-interval 2 15 4.25
    last-interval 3.5 25 12.75
    above-both 5 40 45
    below-both 0 0 -0.5
    above-index-1 5 15 11
    below-index-2 2 5 1.75
} {
    test lookup-$name "lookup at ($x, $y) is $expected" -body {
        close_to [vemora::liberty::lookup $grid $x $y] $expected 1e-12
    } -result 1
}

test lookup-one-point {a one-point axis is constant along it} -body {
    set table {index_1 {1 3} index_2 {10} values {{2} {6}}}
    list [vemora::liberty::lookup $table 2 -50] [vemora::liberty::lookup $table 5 999]
} -result {4.0 10.0}

test lookup-scalar {a scalar table is constant} -body {
    vemora::liberty::lookup {index_1 {} index_2 {} values {{7.5}}} 1 2
} -result 7.5

test lookup-read-table {lookup on a table read from a file, in seconds and farads} -body {
    set table [dict get [vemora::liberty::read_tables [file join $cases tables.lib] buffer] arcs X A cell_rise]
    close_to [vemora::liberty::lookup $table 15e-12 1.5e-15] 16.5e-12
} -result 1

test lookup-shape {a table whose rows do not fit its index fails} -body {
    vemora::liberty::lookup {index_1 {1 2} index_2 {1 2} values {{1 2}}} 1 1
} -returnCodes error -result {ERROR 2126: lookup: 1 rows for 2 index_1 values.}

test lookup-order {an index that does not increase fails} -body {
    vemora::liberty::lookup {index_1 {2 1} index_2 {1 2} values {{1 2} {3 4}}} 1 1
} -returnCodes error -result {ERROR 2126: lookup: index_1 is not strictly increasing (1 after 2).}

test lookup-argument {a point that is no number fails} -body {
    vemora::liberty::lookup $grid 1ns 10
} -returnCodes error -result {ERROR 2126: lookup: x '1ns' is not a number.}

# reader
test macro-dout0 {the macro's dout0 bus: cell_rise and both transitions, index_2 in farads} -body {
    set start [clock milliseconds]
    set cell [vemora::liberty::read_tables [macro_lib] sky130_sram_1kbyte_1rw1r_32x256_8]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set arcs [dict get $cell arcs dout0 clk0]
    set rise [dict get $arcs cell_rise]
    list [expr {$seconds < 10}] [lsort [dict keys $arcs]] [dict get $cell pins dout0 direction] \
        [dict get $cell pins dout0 member] [close_to [lindex [dict get $rise index_2] 0] 1.7225e-15 1e-12] \
        [all_close [dict get $rise index_1] {1.25e-12 5e-12 40e-12} 1e-12] \
        [all_close [lindex [dict get $rise values] 0] {339e-12 368e-12 484e-12} 1e-12] \
        [all_close [lindex [dict get $arcs fall_transition values] 2] {2e-12 5e-12 16e-12} 1e-12] \
        [dict get $rise timing_type]
} -result {1 {cell_fall cell_rise fall_transition rise_transition} output {dout0[31:0]} 1 1 1 1 falling_edge}

test macro-pins {the macro's input pins in farads, constraints under their timing type} -body {
    set cell [vemora::liberty::read_tables [macro_lib] sky130_sram_1kbyte_1rw1r_32x256_8]
    list [close_to [dict get $cell pins addr0 capacitance] 6.89e-15 1e-12] \
        [close_to [dict get $cell pins addr0 max_transition] 40e-12 1e-12] \
        [lsort [dict keys [dict get $cell arcs din0 clk0]]] \
        [lindex [dict get $cell arcs csb0 clk0 hold_rising:rise_constraint values] 0] \
        [close_to [dict get $cell power clk0 clk0 rise_power values] 9.589466e-12 1e-12] \
        [close_to [dict get $cell cell_leakage_power] 9.516e-6 1e-12]
} -result {1 1 {hold_rising:fall_constraint hold_rising:rise_constraint setup_rising:fall_constraint setup_rising:rise_constraint} {-5.6e-11 -5.6e-11 -5.6e-11} 1 1}

test macro-missing-cell {a cell the macro file lacks fails naming file and line} -body {
    vemora::liberty::read_tables [macro_lib] sky130_sram_2kbyte
} -returnCodes error -match glob -result {ERROR 2124: *sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib:1: library sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib has no cell sky130_sram_2kbyte.}

test tables-syntax {tables.lib: comments, continued values, own index_2, one-axis and scalar tables} -body {
    set cell [vemora::liberty::read_tables [file join $cases tables.lib] buffer]
    set arcs [dict get $cell arcs X A]
    list [dict get $cell area] [dict get $cell pins A capacitance] [dict get $cell pins A max_transition] \
        [dict get $arcs cell_rise values] [dict get $arcs cell_fall index_2] \
        [dict get $arcs rise_transition index_1] [dict get $arcs rise_transition values] \
        [dict get $arcs fall_transition values] [dict get $cell leakage]
} -result {2.5 1.5e-15 5e-10 {{1.1e-11 1.2e-11} {2.1e-11 2.2e-11}} {2e-15 3e-15} {1e-15 2e-15 4e-15} {5e-12 6e-12 7e-12} 8e-12 {{A 3e-9}}}

test tables-missing-cell {a missing cell in tables.lib fails naming file and library line} -body {
    vemora::liberty::read_tables [file join $cases tables.lib] inverter
} -returnCodes error -match glob -result {ERROR 2124: *tables.lib:3: library tables has no cell inverter.}

test tables-garbled {a garbled line inside the cell fails naming file and line} -body {
    vemora::liberty::read_tables [variant tables.lib garbled {{area : 2.5 ;} {area 2.5 ;}}] buffer
} -returnCodes error -match glob -result {ERROR 2103: *garbled.lib:35: cannot parse 'area 2.5'.}

test tables-garbled-other-cell {a garbled line in another cell fails too} -body {
    vemora::liberty::read_tables [variant tables.lib garbled_other {{area : 1 ;} {area : : 1 ;}}] buffer
} -returnCodes error -match glob -result {ERROR 2103: *garbled_other.lib:28: cannot parse*}

test tables-extra-brace {a brace after the library group fails naming file and line} -body {
    set channel [open [file join $cases tables.lib]]
    set path [write_text [file join $scratch extra_brace.lib] "[read $channel]\}\n"]
    close $channel
    vemora::liberty::read_tables $path buffer
} -returnCodes error -match glob -result {ERROR 2104: *extra_brace.lib:71: '\}' comes after the library group closed at line 70.}

test tables-early-close {a cell closed early leaves its pins at library level and fails where the library has closed} -body {
    vemora::liberty::read_tables [variant tables.lib early_close {{area : 1 ;} "area : 1 ; \}"}] buffer
} -returnCodes error -match glob -result {ERROR 2104: *early_close.lib:34: 'cell (buffer)' comes after the library group closed at line 33.}

test tables-missing-brace {a file that ends inside a group fails} -body {
    vemora::liberty::read_tables [variant tables.lib missing_brace [list "values (\"8\") ;\n                \}" {values ("8") ;}]] buffer
} -returnCodes error -match glob -result {ERROR 2104: *missing_brace.lib: file ends inside the library group opened at line 3.}

test tables-values-open {a values list that is never closed fails naming the line it began on} -body {
    vemora::liberty::read_tables [variant tables.lib values_open {{values ("5, 6, 7") ;} {values ("5, 6, 7" ;}}] buffer
} -returnCodes error -match glob -result {ERROR 2103: *values_open.lib:62: cannot parse*}

test tables-values-text {a value that is no number fails naming file and line} -body {
    vemora::liberty::read_tables [variant tables.lib values_text {{"21, 22"} {"21, 2x"}}] buffer
} -returnCodes error -match glob -result {ERROR 2125: *values_text.lib:53: '2x' is not a number.}

test tables-values-shape {values that do not fit the template fail naming file and line} -body {
    vemora::liberty::read_tables [variant tables.lib values_shape {{"41, 42"} {"41, 42, 43"}}] buffer
} -returnCodes error -match glob -result {ERROR 2125: *values_shape.lib:58: cell_fall values do not fit its 2 by 2 index.}

test tables-template {a table on an undefined template fails} -body {
    vemora::liberty::read_tables [variant tables.lib template {{rise_transition (by_load)} {rise_transition (by_slew)}}] buffer
} -returnCodes error -match glob -result {ERROR 2125: *template.lib:61: rise_transition uses template 'by_slew', which the library does not define.}

# OpenSTA and Yosys
# Three inverters with made-up tables, rising with slew and load. This is a
# test input for the tools, not a characterized library.
proc synthetic_library {path} {
    set index_1 {10e-12 50e-12 200e-12}
    set index_2 {1e-15 5e-15 20e-15}
    set cells {}
    foreach size {1 2 4} {
        set delays [lmap slew $index_1 {lmap load $index_2 {expr {20e-12 / $size + 0.3 * $slew + 4000.0 / $size * $load}}}]
        set slews [lmap slew $index_1 {lmap load $index_2 {expr {10e-12 + 0.1 * $slew + 8000.0 / $size * $load}}}]
        set energy [lmap slew $index_1 {lmap load $index_2 {expr {1e-15 * $size + 1e-3 * $slew * 1e-3 + 1.62 * $load}}}]
        set arc [dict create related_pin A timing_sense negative_unate index_1 $index_1 index_2 $index_2 \
            tables [dict create cell_rise $delays cell_fall $delays rise_transition $slews fall_transition $slews]]
        set power [dict create related_pin A index_1 $index_1 index_2 $index_2 \
            tables [dict create rise_power $energy fall_power $energy]]
        set output [dict create name Y direction output function "!A" max_capacitance 100e-15 \
            timing [list $arc] internal_power [list $power]]
        set input [dict merge [input_pin A [expr {2e-15 * $size}]] {max_transition 1.5e-9}]
        lappend cells [dict create name test_inv_$size area [expr {3.75 * $size}] \
            comment "made-up inverter, size $size" leakage [list [list A [expr {1e-9 * $size}]] \
                [list !A [expr {2e-9 * $size}]]] pins [list $input $output]]
    }
    set header [vemora::liberty::read_header [macro_lib]]
    vemora::liberty::write_library_file [library $header $cells] $path
}

test tools-read {OpenSTA and Yosys read the synthetic library without a warning or error} -body {
    reader_problems [synthetic_library [file join $scratch tools synthetic.lib]]
} -result {}

test tools-mapping-kit {the abc mapping check passes on the kit library} -body {
    mapping_problems [kit_lib] abc
} -result {}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
