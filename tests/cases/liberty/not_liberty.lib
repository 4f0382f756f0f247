/* A cell group on its own is not a library. */

cell ("wobbit_inv") {
    area : 3.75 ;
}
