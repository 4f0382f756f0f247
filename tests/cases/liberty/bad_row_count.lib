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
                cell_fall ("del_1_3_2") {
                    values ("0.014, 0.58", \
                        "0.031, 0.62") ;
                }
            }
        }
    }
}
