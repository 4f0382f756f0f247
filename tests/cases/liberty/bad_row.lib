library ("wobbit_garbled") {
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
