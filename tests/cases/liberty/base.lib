/* Test header written for Vemora's tests: the macros' units and 10/90 slew points */
library (base) {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    resistance_unit : "1kohm" ;
    capacitive_load_unit(1, pF) ;
    pulling_resistance_unit : "1kohm" ;
    operating_conditions (OC) {
        process : 1.0 ;
        voltage : 1.8 ;
        temperature : 25 ;
    }
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 10.0 ;
    slew_upper_threshold_pct_rise : 90.0 ;
    slew_lower_threshold_pct_fall : 10.0 ;
    slew_upper_threshold_pct_fall : 90.0 ;
    nom_voltage : 1.8 ;
}
