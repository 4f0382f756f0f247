/* Two-cell library for the reader and writer tests. The numbers are
   invented and describe no real silicon. */
library ("wobbit_small_tt") {
    define (sim_opt, timing, string) ;
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, "pf") ;
    nom_voltage : 1.8000000000 ;
    default_wire_load_mode : top
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VGND", 0) ;
    input_threshold_pct_rise : 50 ; // thresholds follow the kit
    slew_upper_threshold_pct_rise :  80.00000000;

    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2") ;
    }

    cell ("wobbit_inv") {
        area : 3.75 ;
        leakage_power () {
            value : 0.0105 ;
            when : "A" ;
        }
        leakage_power () {
            value : -0.0002 ;
            when : "!A" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0023 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.021, 0.95", \
                            "0.045, 0.99", \
                            "0.17, 1.6") ;
                }
                cell_fall ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.014, 0.58", "0.031, 0.62", "0.036, 1.15");
                }
                rise_transition ("del_1_3_2") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.18");
                    values("0.015, 1.42", \
                        "0.022, 1.43", \
                        "0.15, 1.45");
                }
                fall_transition ("del_1_3_2") {
                    /* index_1 and index_2 from the template would also do */
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.0078, 0.78", \
                        "0.0150, 0.79", \
                        "0.1370, 0.90") ;
                }
            }
        }
    }

    cell ("wobbit_buf") {
        area : 3.75 ;
        pin ("A") {
            direction : "input" ;
        }
        pin ("X") {
            direction : "output" ;
            function : \
                "A" ;
        }
    }
}
