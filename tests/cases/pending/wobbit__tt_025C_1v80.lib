library ("wobbit__tt_025C_1v80") {
    time_unit : "1ns" ;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75 ;
    }
}
