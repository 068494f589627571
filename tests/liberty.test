package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vemora

set cases [file join $root tests cases liberty]

# scratch folder for the one-line variants of base.lib
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# The real headers are read where the PDK keeps them. Without PDK_ROOT the
# tests on them fail.
proc pdk_file {args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.ref {*}$args
}

proc macro_lib {name} {
    pdk_file sky130_sram_macros lib $name.lib
}

proc kit_lib {} {
    pdk_file sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib
}

proc read_case {name} {
    vemora::liberty::read_header [file join $::cases $name.lib]
}

# base.lib with each OLD text replaced by NEW. Every OLD must occur exactly
# once, so a stale edit fails instead of testing base.lib itself.
proc variant {name edits} {
    set channel [open [file join $::cases base.lib]]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text $at+1] >= 0} {
            error "base.lib does not hold '$old' exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $::scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_variant {name edits} {
    vemora::liberty::read_header [variant $name $edits]
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list ok $message]
    }
    list [lindex [dict get $options -errorcode] 1] $message
}

proc close_to {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# real headers
test pdk-root {PDK_ROOT is set} -body {
    info exists env(PDK_ROOT)
} -result 1

test macro-1kbyte {the header of the 1 kbyte macro at tt, 1.8 V, 25 C} -body {
    dict remove [vemora::liberty::read_header \
        [macro_lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C]] path
} -result {library sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib time_unit 1e-9 time_unit_text 1ns capacitive_load_unit 1e-12 capacitive_load_unit_text {1, pF} resistance_unit 1e3 resistance_unit_text 1kohm voltage_unit 1.0 voltage_unit_text 1V current_unit 1e-3 current_unit_text 1mA leakage_power_unit 1e-3 leakage_power_unit_text 1mW input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 90.0 slew_derate_from_library 1.0 slew_derate_source absent first_cell_line 82}

# Every sram_1rw1r_32_256_8 corner writes the same units and thresholds.
# The corner shows only in the library name.
foreach corner {TT_1p8V_0C TT_1p8V_25C TT_1p8V_100C SS_1p8V_25C FF_1p8V_25C TT_1p7V_25C TT_1p9V_25C} {
    test macro-corner-$corner "the header of sram_1rw1r_32_256_8_sky130_$corner" -body {
        dict remove [vemora::liberty::read_header \
            [macro_lib sram_1rw1r_32_256_8_sky130_$corner]] path
    } -result [list library sram_1rw1r_32_256_8_sky130_${corner}_lib time_unit 1e-9 time_unit_text 1ns capacitive_load_unit 1e-12 capacitive_load_unit_text {1, pF} resistance_unit 1e3 resistance_unit_text 1kohm voltage_unit 1.0 voltage_unit_text 1V current_unit 1e-3 current_unit_text 1mA leakage_power_unit 1e-3 leakage_power_unit_text 1mW input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 90.0 slew_derate_from_library 1.0 slew_derate_source absent first_cell_line 82]
}

test macro-corner-count {the macro folder holds exactly the seven sram_1rw1r_32_256_8 corners read above} -body {
    lsort [lmap path [glob -directory [file dirname [macro_lib x]] sram_1rw1r_32_256_8_sky130_*.lib] {
        string range [file rootname [file tail $path]] 27 end
    }]
} -result {FF_1p8V_25C SS_1p8V_25C TT_1p7V_25C TT_1p8V_0C TT_1p8V_100C TT_1p8V_25C TT_1p9V_25C}

test kit-hd-tt {the header of sky130_fd_sc_hd at tt, 25 C, 1.80 V, read up to its first cell at line 163} -body {
    dict remove [vemora::liberty::read_header [kit_lib]] path
} -result {library sky130_fd_sc_hd__tt_025C_1v80 time_unit 1e-9 time_unit_text 1ns capacitive_load_unit 1e-12 capacitive_load_unit_text {1.0000000000, pf} resistance_unit {} resistance_unit_text {} voltage_unit 1.0 voltage_unit_text 1V current_unit 1e-3 current_unit_text 1mA leakage_power_unit 1e-9 leakage_power_unit_text 1nW input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 slew_derate_from_library 1.0 slew_derate_source read first_cell_line 163}

test kit-hd-resistance {the kit header has only pulling_resistance_unit, so its resistance_unit is refused} -body {
    vemora::liberty::unit [vemora::liberty::read_header [kit_lib]] resistance_unit
} -returnCodes error -match glob -result {ERROR 2115: *sky130_fd_sc_hd__tt_025C_1v80.lib: library sky130_fd_sc_hd__tt_025C_1v80 has no resistance_unit.}

test nokit-path {a path under the kit name nokit is a missing file} -body {
    vemora::liberty::read_header [file join $env(PDK_ROOT) nokit libs.ref sky130_sram_macros lib \
        sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib]
} -returnCodes error -match glob -result {ERROR 2101: cannot read Liberty file */nokit/libs.ref/*}

test missing-file {a missing case file fails} -body {
    read_case no_such_header
} -returnCodes error -match glob -result {ERROR 2101: cannot read Liberty file *no_such_header.lib.}

test folder-as-file {a folder is not a Liberty file} -body {
    vemora::liberty::read_header $cases
} -returnCodes error -match glob -result {ERROR 2101: *}

# units
test unit-scales {the unit proc gives each scale of base.lib} -body {
    set header [read_case base]
    lmap name {time_unit capacitive_load_unit resistance_unit voltage_unit} {
        vemora::liberty::unit $header $name
    }
} -result {1e-9 1e-12 1e3 1.0}

test unit-name {a name that is no unit attribute fails} -body {
    vemora::liberty::unit [read_case base] pulling_resistance_unit
} -returnCodes error -match glob -result {ERROR 2114: 'pulling_resistance_unit' is not a Liberty unit attribute*}

test unit-no-resistance {without resistance_unit the header reads, and the unit proc fails naming it} -body {
    set header [read_variant no_resistance {{    resistance_unit : "1kohm" ;} {}}]
    list [dict get $header resistance_unit] [refusal {vemora::liberty::unit $header resistance_unit}]
} -match glob -result {{} {2115 {ERROR 2115: *no_resistance.lib: library base has no resistance_unit.}}}

set legal_units {
    time_unit {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9}
    voltage_unit {1mV 1e-3 10mV 1e-2 100mV 1e-1 1V 1.0}
    resistance_unit {1ohm 1.0 10ohm 10.0 100ohm 100.0 1kohm 1e3}
}
set base_units {time_unit {"1ns"} voltage_unit {"1V"} resistance_unit {"1kohm"}}
dict for {name texts} $legal_units {
    dict for {text scale} $texts {
        test unit-$name-$text "$name $text reads as $scale" -body {
            dict get [read_variant unit [list "    $name : [dict get $base_units $name]" "    $name : $text"]] $name
        } -result $scale
    }
}

set refused_units {
    time_unit {1parsec 1fs 1us 1NS 1.0ns {"10 ps"} 1000ps 1}
    voltage_unit {1kV 1v 1.0V 1}
    resistance_unit {1Mohm 1kOhm 1000ohm 1}
}
dict for {name texts} $refused_units {
    foreach text $texts {
        test unit-$name-refused-[string map {{"} {} { } _} $text] "$name $text is refused" -body {
            read_variant unit [list "    $name : [dict get $base_units $name]" "    $name : $text"]
        } -returnCodes error -match glob -result "ERROR 2107: *unit.lib:*: $name '[string trim $text {"}]' is not a Liberty unit*"
    }
}

set capacitance_units {
    {1, ff} 1e-15
    {1, PF} 1e-12
    {10, ff} 1e-14
    {1.0000000000, "pf"} 1e-12
}
dict for {arguments scale} $capacitance_units {
    test capacitance-[string map {{"} {} { } {}} $arguments] "capacitive_load_unit($arguments) reads as $scale" -body {
        dict get [read_variant capacitance [list {capacitive_load_unit(1, pF)} "capacitive_load_unit($arguments)"]] capacitive_load_unit
    } -result $scale
}

foreach arguments {{1, nf} {0, pf} {-1, pf} {1} {pf, 1} {1, pf, 2} {one, pf}} {
    test capacitance-refused-[string map {{ } {}} $arguments] "capacitive_load_unit($arguments) is refused" -body {
        read_variant capacitance [list {capacitive_load_unit(1, pF)} "capacitive_load_unit($arguments)"]
    } -returnCodes error -match glob -result {ERROR 2108: *capacitance.lib:8: capacitive_load_unit(*) is not a Liberty unit*}
}

test capacitance-simple-form {capacitive_load_unit written with a colon fails} -body {
    read_variant capacitance {{capacitive_load_unit(1, pF)} {capacitive_load_unit : 1pf}}
} -returnCodes error -match glob -result {ERROR 2113: *capacitance.lib:8: capacitive_load_unit is written as capacitive_load_unit(VALUE, pf)*}

test time-unit-complex-form {time_unit written in parentheses fails} -body {
    read_variant time {{time_unit : "1ns"} {time_unit ("1ns")}}
} -returnCodes error -match glob -result {ERROR 2113: *time.lib:4: time_unit is written as 'time_unit : VALUE;'*}

# required attributes, one missing at a time
foreach name {time_unit capacitive_load_unit voltage_unit
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
    test missing-$name "a header without $name fails naming it" -body {
        set channel [open [file join $cases base.lib]]
        regexp -line "^\\s*$name\\s*\[:(\].*\$" [read $channel] line
        close $channel
        read_variant missing [list $line ""]
    } -returnCodes error -match glob -result "ERROR 2106: *missing.lib: library base has no $name."
}

test missing-several {every missing attribute is named} -body {
    read_variant missing {{time_unit : "1ns" ;} {} {voltage_unit : "1V" ;} {}}
} -returnCodes error -match glob -result {ERROR 2106: *library base has no time_unit, voltage_unit.}

# thresholds
test thresholds-macro {the macros' trip points as fractions, rise and fall} -body {
    set header [vemora::liberty::read_header [macro_lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C]]
    list [vemora::liberty::thresholds $header rise] [vemora::liberty::thresholds $header fall]
} -result {{0.5 0.5 0.1 0.9} {0.5 0.5 0.1 0.9}}

test thresholds-kit {the kit's trip points as fractions, rise and fall} -body {
    set header [vemora::liberty::read_header [kit_lib]]
    list [vemora::liberty::thresholds $header rise] [vemora::liberty::thresholds $header fall]
} -result {{0.5 0.5 0.2 0.8} {0.5 0.5 0.2 0.8}}

set threshold_limits {
    slew_lower_threshold_pct_rise {10.0 0 2109}
    slew_lower_threshold_pct_rise {10.0 0.001 ok}
    slew_lower_threshold_pct_rise {10.0 -5 2109}
    slew_upper_threshold_pct_rise {90.0 100 2109}
    slew_upper_threshold_pct_rise {90.0 99.999 ok}
    slew_upper_threshold_pct_fall {90.0 100.0 2109}
    slew_lower_threshold_pct_fall {10.0 0.0 2109}
    input_threshold_pct_rise {50.0 0 2109}
    input_threshold_pct_fall {50.0 100 2109}
    output_threshold_pct_rise {50.0 100 2109}
    output_threshold_pct_fall {50.0 0 2109}
    output_threshold_pct_fall {50.0 fifty 2109}
    output_threshold_pct_fall {50.0 Inf 2109}
    output_threshold_pct_fall {50.0 0x10 2109}
    input_threshold_pct_rise {50.0 {"50.0"} ok}
}
foreach {name limit} $threshold_limits {
    lassign $limit old new expected
    test threshold-$name-[string map {{"} {}} $new] "$name $new gives $expected" -body {
        lindex [refusal {read_variant threshold [list "$name : $old" "$name : $new"]}] 0
    } -result $expected
}

test threshold-message {a refused threshold names the attribute and its line} -body {
    read_variant threshold {{slew_lower_threshold_pct_rise : 10.0} {slew_lower_threshold_pct_rise : 0}}
} -returnCodes error -match glob -result {ERROR 2109: *threshold.lib:19: slew_lower_threshold_pct_rise '0' is not a number between 0 and 100*}

test threshold-equal {lower equal to upper is refused} -body {
    read_variant order {{slew_lower_threshold_pct_rise : 10.0} {slew_lower_threshold_pct_rise : 90.0}}
} -returnCodes error -match glob -result {ERROR 2110: *order.lib:20: slew_lower_threshold_pct_rise 90.0 is not below slew_upper_threshold_pct_rise 90.0.}

test threshold-swapped {lower above upper on the fall edge is refused} -body {
    read_variant order {{slew_lower_threshold_pct_fall : 10.0} {slew_lower_threshold_pct_fall : 90.0}
        {slew_upper_threshold_pct_fall : 90.0} {slew_upper_threshold_pct_fall : 10.0}}
} -returnCodes error -match glob -result {ERROR 2110: *order.lib:22: slew_lower_threshold_pct_fall 90.0 is not below slew_upper_threshold_pct_fall 10.0.}

test threshold-just-below {lower just below upper is read} -body {
    set header [read_variant order {{slew_lower_threshold_pct_rise : 10.0} {slew_lower_threshold_pct_rise : 89.99}}]
    list [dict get $header slew_lower_threshold_pct_rise] [dict get $header slew_upper_threshold_pct_rise]
} -result {89.99 90.0}

test threshold-edge {an edge other than rise or fall fails} -body {
    vemora::liberty::thresholds [read_case base] both
} -returnCodes error -result {ERROR 2116: edge must be rise or fall, not 'both'.}

# rise and fall are read apart
test edges-thresholds {edges.lib gives each edge its own trip points} -body {
    set header [read_case edges]
    list [vemora::liberty::thresholds $header rise] [vemora::liberty::thresholds $header fall]
} -result {{0.5 0.55 0.1 0.9} {0.4 0.45 0.2 0.8}}

test edges-full-transition {an 80 ps slew is a 100 ps ramp on the 10/90 rise and a 133.3 ps ramp on the 20/80 fall} -body {
    set header [read_case edges]
    list [close_to [vemora::liberty::full_transition $header 80e-12 rise] 100e-12] \
        [close_to [vemora::liberty::full_transition $header 80e-12 fall] [expr {80e-12 / 0.6}]]
} -result {1 1}

test edges-slew {a 100 ps ramp is an 80 ps rise slew and a 60 ps fall slew} -body {
    set header [read_case edges]
    list [close_to [vemora::liberty::slew $header 100e-12 rise] 80e-12] \
        [close_to [vemora::liberty::slew $header 100e-12 fall] 60e-12]
} -result {1 1}

# syntax
test edges-syntax {edges.lib: comments, quoted and unquoted values, define, continuations and a missing semicolon} -body {
    set header [read_case edges]
    list [dict get $header library] [dict get $header time_unit] [dict get $header time_unit_text] \
        [dict get $header capacitive_load_unit] [dict get $header capacitive_load_unit_text] \
        [dict get $header resistance_unit] [dict get $header voltage_unit] \
        [dict get $header slew_upper_threshold_pct_rise] [dict get $header output_threshold_pct_fall] \
        [dict get $header first_cell_line]
} -result {edges 1e-12 1ps 1e-14 {10, ff} 100.0 1e-3 90.0 45.0 {}}

test operating-conditions-ignored {edges.lib: slew_upper_threshold_pct_rise 70 inside operating_conditions is not read} -body {
    dict get [read_case edges] slew_upper_threshold_pct_rise
} -result 90.0

test operating-conditions-only {an attribute given only inside operating_conditions is missing} -body {
    read_case operating_conditions
} -returnCodes error -match glob -result {ERROR 2106: *operating_conditions.lib: library nested has no slew_upper_threshold_pct_rise.}

test after-cell {nothing after the first cell group is read} -body {
    set header [read_case after_cell]
    list [dict get $header time_unit] [dict get $header first_cell_line]
} -result {1e-9 14}

test one-line {a whole header on one line} -body {
    set path [file join $scratch one_line.lib]
    set channel [open $path w]
    puts $channel "library (one) { time_unit : 1ns ; voltage_unit : 1V ; capacitive_load_unit (1, pf) ;\
        input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;\
        output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;\
        slew_lower_threshold_pct_rise : 30 ; slew_upper_threshold_pct_rise : 70 ;\
        slew_lower_threshold_pct_fall : 30 ; slew_upper_threshold_pct_fall : 70 ; }"
    close $channel
    vemora::liberty::thresholds [vemora::liberty::read_header $path] fall
} -result {0.5 0.5 0.3 0.7}

test garbled-line {a line the reader cannot parse fails naming its line} -body {
    read_case garbled_line
} -returnCodes error -match glob -result {ERROR 2103: *garbled_line.lib:7: cannot parse 'input_threshold_pct_fall 50.0'.}

test garbled-group {a garbled line inside a header group fails too} -body {
    read_variant garbled_group {{temperature : 25 ;} {temperature 25 ;}}
} -returnCodes error -match glob -result {ERROR 2103: *garbled_group.lib:13: cannot parse 'temperature 25'.}

test garbled-colon {a second colon in a value fails} -body {
    read_variant garbled_colon {{nom_voltage : 1.8 ;} {nom_voltage : : 1.8 ;}}
} -returnCodes error -match glob -result {ERROR 2103: *garbled_colon.lib:23: cannot parse*}

test garbled-string {a string that is never closed fails} -body {
    read_variant garbled_string {{delay_model : "table_lookup" ;} {delay_model : "table_lookup ;}}
} -returnCodes error -match glob -result {ERROR 2103: *garbled_string.lib:3: cannot parse*string never closed*}

test no-library {a file with no library group fails} -body {
    read_case not_liberty
} -returnCodes error -match glob -result {ERROR 2102: *not_liberty.lib:2: expected library (NAME) \{, found '\* SPICE deck, not a Liberty file'.}

test comment-only {a file of comments only fails} -body {
    set path [file join $scratch comment_only.lib]
    set channel [open $path w]
    puts $channel "/* Test header written for Vemora's tests */"
    close $channel
    vemora::liberty::read_header $path
} -returnCodes error -match glob -result {ERROR 2102: *comment_only.lib holds no library (NAME) group.}

test library-unnamed {a library group without a name fails} -body {
    read_variant unnamed [list "library (base) \{" "library () \{"]
} -returnCodes error -match glob -result {ERROR 2102: *unnamed.lib:2: the library group needs exactly one name*}

test truncated {a file that ends inside the library group fails} -body {
    read_variant truncated [list "nom_voltage : 1.8 ;\n\}" "nom_voltage : 1.8 ;"]
} -returnCodes error -match glob -result {ERROR 2104: *truncated.lib: file ends inside the library group opened at line 2.}

test comment-unclosed {a comment that is never closed fails naming where it opened} -body {
    read_variant comment {{nom_voltage : 1.8 ;} {nom_voltage : 1.8 ; /* no end}}
} -returnCodes error -match glob -result {ERROR 2105: *comment.lib:23: comment is never closed.}

test repeat-same {an attribute given twice with the same value is read} -body {
    dict get [read_variant repeat {{nom_voltage : 1.8 ;} {slew_upper_threshold_pct_rise : 90 ;}}] slew_upper_threshold_pct_rise
} -result 90.0

test repeat-different {an attribute given twice with different values fails naming both lines} -body {
    read_variant repeat {{nom_voltage : 1.8 ;} {slew_upper_threshold_pct_rise : 80 ;}}
} -returnCodes error -match glob -result {ERROR 2112: *repeat.lib:23: slew_upper_threshold_pct_rise is given again with a different value ('90.0' at line 20, '80' here).}

test repeat-unit {a unit given twice with different texts fails} -body {
    read_variant repeat {{nom_voltage : 1.8 ;} {time_unit : 1ps ;}}
} -returnCodes error -match glob -result {ERROR 2112: *repeat.lib:23: time_unit is given again*}

# slew_derate_from_library
test derate-absent {without slew_derate_from_library the derate is 1.0 and marked absent} -body {
    set header [read_case base]
    list [dict get $header slew_derate_from_library] [dict get $header slew_derate_source]
} -result {1.0 absent}

test derate-read {slew_derate_from_library 0.5 is read and marked read} -body {
    set header [read_variant derate {{nom_voltage : 1.8 ;} {slew_derate_from_library : 0.5 ;}}]
    list [dict get $header slew_derate_from_library] [dict get $header slew_derate_source]
} -result {0.5 read}

# The measured 10/90 slew is the table value times the derate: a table 80 ps
# at 0.5 is 40 ps between the trip points, so the ramp is 50 ps, not 100 ps.
test derate-full-transition {a derate of 0.5 halves the full ramp of a table slew} -body {
    set absent [read_case base]
    set read [read_variant derate {{nom_voltage : 1.8 ;} {slew_derate_from_library : 0.5 ;}}]
    list [close_to [vemora::liberty::full_transition $absent 80e-12 rise] 100e-12] \
        [close_to [vemora::liberty::full_transition $read 80e-12 rise] 50e-12] \
        [close_to [vemora::liberty::slew $read 50e-12 fall] 80e-12]
} -result {1 1 1}

foreach {value expected} {0 2111 -0.5 2111 half 2111 Inf 2111 0.001 ok} {
    test derate-$value "slew_derate_from_library $value gives $expected" -body {
        lindex [refusal {read_variant derate [list {nom_voltage : 1.8 ;} "slew_derate_from_library : $value ;"]}] 0
    } -result $expected
}

test derate-message {a refused derate names the attribute and its line} -body {
    read_variant derate {{nom_voltage : 1.8 ;} {slew_derate_from_library : 0 ;}}
} -returnCodes error -match glob -result {ERROR 2111: *derate.lib:23: slew_derate_from_library '0' is not a positive number.}

# conversions
test full-transition-1090 {an 80 ps 10/90 slew of the macros is a 100 ps ramp, and back} -body {
    set header [vemora::liberty::read_header [macro_lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C]]
    set ramp [vemora::liberty::full_transition $header 80e-12 rise]
    list [close_to $ramp 100e-12] [close_to [vemora::liberty::slew $header $ramp rise] 80e-12]
} -result {1 1}

test full-transition-2080 {a 60 ps 20/80 slew of the kit is a 100 ps ramp} -body {
    close_to [vemora::liberty::full_transition [vemora::liberty::read_header [kit_lib]] 60e-12 fall] 100e-12
} -result 1

test convert-kit-to-macro {a 60 ps 20/80 slew of the kit is an 80 ps 10/90 slew of the macros} -body {
    set kit [vemora::liberty::read_header [kit_lib]]
    set macro [vemora::liberty::read_header [macro_lib sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C]]
    list [close_to [vemora::liberty::convert_slew $kit $macro 60e-12 rise] 80e-12] \
        [close_to [vemora::liberty::convert_slew $macro $kit 80e-12 fall] 60e-12]
} -result {1 1}

test convert-edges {edges.lib to the macros: each edge through its own trip points} -body {
    set edges [read_case edges]
    set macro [read_case base]
    list [close_to [vemora::liberty::convert_slew $edges $macro 60e-12 rise] 60e-12] \
        [close_to [vemora::liberty::convert_slew $edges $macro 60e-12 fall] 80e-12]
} -result {1 1}

test convert-zero {a zero slew stays zero} -body {
    vemora::liberty::convert_slew [read_case edges] [read_case base] 0 fall
} -result 0.0

test full-transition-negative {a negative slew fails} -body {
    vemora::liberty::full_transition [read_case base] -1e-12 rise
} -returnCodes error -result {ERROR 2117: slew '-1e-12' is not a non-negative number of seconds.}

test slew-garbled {a transition that is no number fails} -body {
    vemora::liberty::slew [read_case base] 100ps rise
} -returnCodes error -result {ERROR 2117: transition '100ps' is not a non-negative number of seconds.}

test full-transition-edge {an edge other than rise or fall fails} -body {
    vemora::liberty::full_transition [read_case base] 80e-12 Rise
} -returnCodes error -result {ERROR 2116: edge must be rise or fall, not 'Rise'.}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
