/* Liberty constructs that small.lib leaves out: a bus type, bus and bundle
   groups, power templates with internal power, multi-pin arcs and line
   continuations. The numbers are invented and describe no real silicon. */
library ("wobbit_syntax_tt") {
    define (sim_opt, timing, string) ;
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    bus_naming_style : "%s[%d]" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1, \
        "pf") ;
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VGND", 0)
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;

    /* two-bit bus, most significant bit first */
    type ("wobbit_bus2") {
        base_type : array ;
        data_type : bit ;
        bit_width : 2 ;
        bit_from : 1 ;
        bit_to : 0 ;
        downto : true
    }

    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.5") ;
        index_2 ("0.001, \
                  0.1") ;
    }
    power_lut_template ("energy_2x2") {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.5") ;
        index_2 ("0.001, 0.1") ;
    }
    power_lut_template ("energy_3") {
        variable_1 : input_transition_time ;
        index_1 ("0.05, 0.2, 0.5") ;
    }

    cell ("wobbit_aoi21") {
        area : 6.5 ;
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground
            voltage_name : VGND
        }
        leakage_power () {
            value : 0.012 ;
            when : "!A & !B & !C" ;
        }
        pin ("A") {
            direction : "input" ;
            capacitance \
                : 0.0021 ;
            internal_power () {
                when : "!C" ;
                rise_power ("energy_3") {
                    values ("0.0031, 0.0033, 0.0036") ;
                }
                fall_power ("energy_3") {
                    values ("-0.0012, -0.0011, -0.0009") ;
                }
            }
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0022 ;
        }
        pin ("C") {
            direction : "input" ;
            capacitance : 0.0019 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!((A & B) | C)" ; /* AND-OR-invert */
            timing () {
                related_pin : "A B" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_2x2") {
                    values ("0.052, 0.81", "0.094, 0.87") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.031, 0.42", "0.066, 0.48") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.041, 1.21", "0.083, 1.24") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.022, 0.61", "0.057, 0.64") ;
                }
            }
            timing () {
                related_pin : "C" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.5") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.047, 0.78", \
                            "0.089, 0.83") ;
                }
                cell_fall ("delay_2x2") {
                    values ("0.027, 0.39", "0.061, 0.45") ;
                }
                rise_transition ("delay_2x2") {
                    values ("0.038, 1.18", "0.079, 1.22") ;
                }
                fall_transition ("delay_2x2") {
                    values ("0.020, 0.59", "0.054, 0.62") ;
                }
            }
            internal_power () {
                related_pin : "A B" ;
                when : "!C" ;
                rise_power ("energy_2x2") {
                    values ("0.0102, 0.0114", "0.0131, 0.0145") ;
                }
                fall_power ("energy_2x2") {
                    values ("0.0087, 0.0093", "0.0108, 0.0119") ;
                }
            }
        }
    }

    cell ("wobbit_buf2") {
        area : 8.75 ; /* two buffers side by side */
        bus ("D") {
            bus_type : wobbit_bus2 ;
            direction : input ;
            capacitance : 0.0018 ;
            pin (D[0]) {
                capacitance : 0.0017 ;
            }
            pin (D[1]) {
                capacitance : 0.0019 ;
            }
        } ;
        bundle ("Q") {
            members (Q0, \
                     Q1)
            direction : output ;
            pin (Q0) {
                function : "D[0]" ;
                timing () {
                    related_pin : "D[0]" ;
                    timing_sense : positive_unate ;
                    cell_rise ("delay_2x2") {
                        values ("0.071, 0.93", "0.112, 0.98") ;
                    }
                    cell_fall ("delay_2x2") {
                        values ("0.064, 0.55", "0.101, 0.59") ;
                    }
                    rise_transition ("delay_2x2") {
                        values ("0.036, 1.31", "0.051, 1.33") ;
                    }
                    fall_transition ("delay_2x2") {
                        values ("0.025, 0.71", "0.039, 0.72") ;
                    }
                }
            }
            pin (Q1) {
                function : "D[1]" ;
                timing () {
                    related_pin : "D[1]" ;
                    timing_sense : positive_unate ;
                    cell_rise ("delay_2x2") {
                        values ("0.073, 0.94", "0.115, 0.99") ;
                    }
                    cell_fall ("delay_2x2") {
                        values ("0.066, 0.56", "0.103, 0.60") ;
                    }
                    rise_transition ("delay_2x2") {
                        values ("0.037, 1.32", "0.052, 1.34") ;
                    }
                    fall_transition ("delay_2x2") {
                        values ("0.026, 0.72", "0.040, 0.73") ;
                    }
                }
            }
        }
    }
}
