library ("wobbit_garbled") {
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2") ;
    }
    cell ("wobbit_inv") {
        pin ("Y") {
            direction : "output" ;
            timing () {
                related_pin : "A" ;
                cell_rise ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.18") ;
                    values ("0.021, 0.95", \
                        "0.045, 0.99, 1.2", \
                        "0.17, 1.6") ;
                }
            }
        }
    }
}
