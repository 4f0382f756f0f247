library ("wobbit_garbled") {
    delay_model : "table_lookup" ;
    cell ("wobbit_inv") {
        area : 3.75 ;
        # pins follow
        pin ("A") {
            direction : "input" ;
        }
    }
}
