/* A template variable that Liberty does not define. The numbers are invented. */
library ("wobbit_tables") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, "pf") ;
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2") ;
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transitio_time" ;
        index_1 ("1, 2, 3") ;
    }
    cell ("wobbit_inv") {
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0023 ;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    values ("0.0031, 0.0033, 0.0036") ;
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    values ("-0.0012, -0.0011, -0.0009") ;
                }
            }
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                cell_rise ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.021, 0.95", \
                            "0.045, 0.99", \
                            "0.17, 1.6") ;
                }
                cell_fall ("del_1_3_2") {
                    values ("0.014, 0.58", \
                            "0.031, 0.62", \
                            "0.036, 1.15") ;
                }
                rise_transition ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.015, 1.42", \
                            "0.022, 1.43", \
                            "0.15, 1.45") ;
                }
                fall_transition ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.0078, 0.78", \
                            "0.0150, 0.79", \
                            "0.1370, 0.90") ;
                }
            }
        }
    }
}
