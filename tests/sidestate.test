package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::build

namespace eval ::sidestate_test {
    variable corner tt_025C_1v80
    variable cell sky130_fd_sc_hd__a21oi_2
    variable slew_index 9                 ;# a middle grid point where the B1 states differ (sidestate-1.1)
    variable load_index 3
}

# The B1 tables of the written library at one grid point, and three direct
# runs there, each a session holding one side state alone. The deck of each
# point is the one the build renders, with the grid's last load as max_load.
proc ::sidestate_test::measure {} {
    variable corner
    variable cell
    variable slew_index
    variable load_index
    lassign [::wobbit::build::kit $corner] kit facts
    set library [::wobbit::liberty::read [::wobbit::build::library_path $corner]]
    set group [::wobbit::liberty::child $library cell $cell]
    set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner $cell]]
    set slew [lindex [dict get $grid slew] $slew_index]
    set load [lindex [dict get $grid load] $load_index]
    set time [dict get $facts time_unit]

    set table_values [dict create]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        set table [::wobbit::unseen::timing_table $group B1 negative_unate $quantity]
        dict set table_values $quantity [lindex [dict get $table values] $slew_index $load_index]
    }

    set cell_interface [::wobbit::char::interface $kit $cell]
    set requests {}
    set index 0
    foreach state [dict get $cell_interface states] {
        if {[dict get $state pin] eq "B1"} {
            lappend requests [list $cell_interface [list [dict create state $index slew $slew load $load]] \
                [lindex [dict get $grid load] end] b1_alone$index]
        }
        incr index
    }
    set runs {}
    foreach results [::wobbit::char::simulate_many $facts $requests [file join $::wobbit_root build tests sidestate]] {
        set result [lindex $results 0]
        lappend runs [lmap quantity {cell_rise cell_fall rise_transition fall_transition} {
            expr {[dict get $result $quantity] / $time}
        }]
    }
    return [list $table_values $runs]
}

namespace eval ::sidestate_test {

variable measured [measure]

test sidestate-1.1 {the three B1 side states differ by more than 1 % in both delays at this point} -body {
    lassign $measured table_values runs
    set spread {}
    foreach column {0 1} {
        set values [lmap run $runs {lindex $run $column}]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        lappend spread [expr {($high - $low) / abs($high) > 0.01}]
    }
    set spread
} -result {1 1}

test sidestate-1.2 {each B1 delay of the written library is the slowest run, with that run's transition} -body {
    lassign $measured table_values runs
    set result {}
    foreach delay {cell_rise cell_fall} transition {rise_transition fall_transition} column {0 1} {
        set slowest [lindex [lsort -real -decreasing -index $column $runs] 0]
        set table_delay [dict get $table_values $delay]
        set table_transition [dict get $table_values $transition]
        puts [format "sidestate: B1 %s %.7g against the slowest run %.7g, %s %.7g against %.7g" $delay $table_delay \
            [lindex $slowest $column] $transition $table_transition [lindex $slowest $column+2]]
        lappend result [expr {abs($table_delay - [lindex $slowest $column]) <= 1e-4 * abs($table_delay)}] \
            [expr {abs($table_transition - [lindex $slowest $column+2]) <= 1e-4 * abs($table_transition)}]
    }
    set result
} -result {1 1 1 1}

}
