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
    foreach when {{} !A1&!A2 !A1&A2 A1&!A2} {
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            set table [::wobbit::unseen::timing_table $group B1 negative_unate $quantity $when]
            dict set table_values $when $quantity [lindex [dict get $table values] $slew_index $load_index]
        }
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

proc ::sidestate_test::same {a b} {
    expr {abs($a - $b) <= 1e-4 * abs($a)}
}

# The written library with a21oi_2 B1 timed by the one group whose when is
# WHEN, its when and sdf_cond taken off, in a file of its own
proc ::sidestate_test::only {when} {
    variable corner
    variable cell
    set library [::wobbit::liberty::read [::wobbit::build::library_path $corner]]
    set body {}
    foreach statement [dict get $library body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement type] eq "cell"
                && [::wobbit::liberty::name $statement] eq $cell} {
            set cell_body {}
            foreach pin [dict get $statement body] {
                if {[dict get $pin kind] eq "group" && [dict get $pin type] eq "pin"
                        && [::wobbit::liberty::name $pin] eq "Y"} {
                    set kept {}
                    foreach timing [dict get $pin body] {
                        if {[dict get $timing kind] eq "group" && [dict get $timing type] eq "timing"
                                && [string trim [::wobbit::liberty::attribute $timing related_pin] \"] eq "B1"} {
                            if {[string trim [::wobbit::liberty::attribute $timing when ""] \"] ne $when} {
                                continue
                            }
                            set timing [::wobbit::liberty::remove_attribute \
                                [::wobbit::liberty::remove_attribute $timing when] sdf_cond]
                        }
                        lappend kept $timing
                    }
                    dict set pin body $kept
                }
                lappend cell_body $pin
            }
            dict set statement body $cell_body
        }
        lappend body $statement
    }
    dict set library body $body
    set folder [file join $::wobbit_root build tests sidestate]
    file mkdir $folder
    set path [file join $folder only_[expr {$when eq "" ? "slowest" : [string map {! n & _} $when]}].lib]
    ::wobbit::liberty::write_file $library $path
    return $path
}

# The delay of every a21oi_2 stage of tests/cases/sidestate/states.v in
# OpenSTA on LIBRARY, {instance edge max|min} -> ns, the edge being that of
# the stage's output
proc ::sidestate_test::stage_delays {library} {
    set lines [list [list read_liberty $library] \
        [list read_verilog [file join $::wobbit_root tests cases sidestate states.v]] {link_design states} \
        {create_clock -name virtual -period 100} \
        {set_input_delay 0 -clock virtual [all_inputs]} {set_input_transition 0.2823 [all_inputs]} \
        {set_output_delay 0 -clock virtual [all_outputs]} {set_load 0.001 [all_outputs]}]
    lappend lines {foreach instance {u00 u01 u10 us} {
    foreach edge {rise fall} {
        foreach kind {max min} {
            set ends [find_timing_paths -from [get_ports in] -${edge}_through [get_pins $instance/Y] -path_delay $kind]
            set arrivals {}
            foreach point [get_property [lindex $ends 0] points] {
                if {[get_full_name [get_property $point pin]] in [list $instance/B1 $instance/Y]} {
                    lappend arrivals [get_property $point arrival]
                }
            }
            puts "stage $instance $edge $kind [expr {[lindex $arrivals 1] - [lindex $arrivals 0]}]"
        }
    }
}}
    set output [exec sta -no_init -no_splash << [join $lines \n] 2>@1]
    set delays [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^stage (\S+) (rise|fall) (max|min) (\S+)$} $line -> instance edge kind delay]
                || ![string is double -strict $delay]} {
            error "sta printed '$line'"
        }
        dict set delays [list $instance $edge $kind] $delay
    }
    if {[dict size $delays] != 16} {
        error "sta gave [dict size $delays] stage delays, not 16"
    }
    return $delays
}

namespace eval ::sidestate_test {

variable measured [measure]
variable written [stage_delays [::wobbit::build::library_path $corner]]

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

test sidestate-1.2 {the B1 group without when is the slowest run, with that run's transition} -body {
    lassign $measured table_values runs
    set result {}
    foreach delay {cell_rise cell_fall} transition {rise_transition fall_transition} column {0 1} {
        set slowest [lindex [lsort -real -decreasing -index $column $runs] 0]
        set table_delay [dict get $table_values {} $delay]
        set table_transition [dict get $table_values {} $transition]
        puts [format "sidestate: B1 %s %.7g against the slowest run %.7g, %s %.7g against %.7g" $delay $table_delay \
            [lindex $slowest $column] $transition $table_transition [lindex $slowest $column+2]]
        lappend result [same $table_delay [lindex $slowest $column]] [same $table_transition [lindex $slowest $column+2]]
    }
    set result
} -result {1 1 1 1}

test sidestate-1.3 {each B1 side state's group holds its own run} -body {
    lassign $measured table_values runs
    set result {}
    foreach when {!A1&!A2 !A1&A2 A1&!A2} run $runs {
        lappend result $when [lmap quantity {cell_rise cell_fall rise_transition fall_transition} value $run {
            same [dict get $table_values $when $quantity] $value
        }]
    }
    set result
} -result {!A1&!A2 {1 1 1 1} !A1&A2 {1 1 1 1} A1&!A2 {1 1 1 1}}

# OPENSTA ON THE SIDE STATES

test sidestate-2.1 {OpenSTA times each tied B1 stage by its own state's group, in both edges and both delays} -body {
    set result {}
    foreach instance {u00 u01 u10} when {!A1&!A2 !A1&A2 A1&!A2} {
        set alone [stage_delays [only $when]]
        set count 0
        foreach key [dict keys [dict get $written]] {
            lassign $key stage
            if {$stage eq $instance && [same [dict get $written $key] [dict get $alone $key]]} {
                incr count
            }
        }
        lappend result $instance $count
    }
    set result
} -result {u00 4 u01 4 u10 4}

test sidestate-2.2 {with A1 driven by a port, the stage's max delay is the slowest state's and its min the faster of 00 and 10} -body {
    set slowest [stage_delays [only ""]]
    set states [lmap when {!A1&!A2 A1&!A2} {stage_delays [only $when]}]
    set result {}
    foreach edge {rise fall} {
        lappend result $edge [same [dict get $written [list us $edge max]] [dict get $slowest [list us $edge max]]] \
            [same [dict get $written [list us $edge min]] \
                [tcl::mathfunc::min {*}[lmap alone $states {dict get $alone [list us $edge min]}]]]
    }
    set result
} -result {rise 1 1 fall 1 1}

# With the states timed apart the tied 00 stage rises well below the slowest
# state, as the ngspice runs of sidestate-1.1 say it must
test sidestate-2.3 {the tied 00 stage's rise is faster than the port-driven stage's max by more than 10 %} -body {
    expr {[dict get $written {u00 rise max}] < 0.9 * [dict get $written {us rise max}]}
} -result 1

}
