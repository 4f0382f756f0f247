/* Library header for the header tests. The rise and fall slew thresholds
   and the derate differ on purpose, so that a mix-up between them shows. */
library ("wobbit_header_tt") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0000000000, "pf") ;
    default_max_transition : 1.5000000000 ;
    default_fanout_load : 1.0000000000 ;
    input_threshold_pct_rise : 50.000000000 ;
    input_threshold_pct_fall : 45.000000000 ;
    output_threshold_pct_rise : 55.000000000 ;
    output_threshold_pct_fall : 40.000000000 ;
    slew_derate_from_library : 0.5000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_upper_threshold_pct_rise : 80.000000000 ;
    slew_lower_threshold_pct_fall : 10.000000000 ;
    slew_upper_threshold_pct_fall : 90.000000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VGND", 0) ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
    }
    cell ("wobbit_inv") {
        area : 3.75 ;
    }
}
