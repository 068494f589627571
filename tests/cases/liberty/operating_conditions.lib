/* Test header written for Vemora's tests: slew_upper_threshold_pct_rise only inside operating_conditions */
library (nested) {
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit(1, pF) ;
    operating_conditions (OC) {
        voltage : 1.8 ;
        slew_upper_threshold_pct_rise : 90.0 ;
    }
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 10.0 ;
    slew_lower_threshold_pct_fall : 10.0 ;
    slew_upper_threshold_pct_fall : 90.0 ;
}
