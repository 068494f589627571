/* Test tables written for Vemora's tests: ps and fF units, a values list
   spread over lines with and without backslashes, and one- and zero-axis tables */
library (tables) {
    delay_model : table_lookup ;
    time_unit : "1ps" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, ff) ;
    leakage_power_unit : "1nW" ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("10, 20") ;
        index_2 ("1, 2") ;
    }
    lu_table_template (by_load) {
        variable_1 : total_output_net_capacitance ;
        index_1 ("1, 2, 4") ;
    }
    cell (other) {
        area : 1 ;
        pin (Z) {
            direction : output ;
            function : "0" ;
        }
    }
    cell (buffer) {
        area : 2.5 ; /* um2 */
        cell_leakage_power : 3 ;
        leakage_power () {
            when : "A" ;
            value : 3 ;
        }
        pin (A) {
            direction : input ;
            capacitance : 1.5 ;
            max_transition : 500 ;
        }
        pin (X) {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                cell_rise (delay_2x2) {
                    values ( "11, 12", /* first row */
                             "21, 22" ) ;
                }
                cell_fall (delay_2x2) {
                    index_2 ("2, 3") ;
                    values ("31, 32", \
                            "41, 42") ;
                }
                rise_transition (by_load) {
                    values ("5, 6, 7") ;
                }
                fall_transition (scalar) {
                    values ("8") ;
                }
            }
        }
    }
}
