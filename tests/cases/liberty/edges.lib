/* Test header written for Vemora's tests: rise and fall have their own trip points */
library ("edges") {
    define(vemora_note, library, string);
    /* a comment that runs
       over two lines */
    delay_model : table_lookup
    time_unit : 1ps ;
    voltage_unit : "1mV"
    capacitive_load_unit (10, "ff") ;
    resistance_unit : 100ohm ;
    vemora_note : "braces { and } and /* inside a string */ are text" ;
    operating_conditions (typical) {
        voltage : 1.8 ;
        slew_upper_threshold_pct_rise : 70.0 ;
    }
    lu_table_template (delay) {
        variable_1 : input_net_transition ;
        index_1 ("0.01, 0.02, \
                  0.04") ;
    }
    input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 40 ;
    output_threshold_pct_rise : 55 ; /* trailing comment */
    output_threshold_pct_fall : 45
    slew_lower_threshold_pct_rise : 10 ;
    slew_upper_threshold_pct_rise : \
        90 ;
    slew_lower_threshold_pct_fall : "20" ;
    slew_upper_threshold_pct_fall : 80 ;
}
