package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::liberty

namespace eval ::interpolate_test {
    # Unevenly spaced indexes and four different corner values
    variable grid {
        index_1 {0.1 0.3 1.0}
        index_2 {0.01 0.02 0.1}
        values {{1 2 5} {3 4.5 9} {8 10 20}}
    }
    variable line {index_1 {0.1 0.3 1.0} index_2 {} values {{1 3 8}}}
    variable kit_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable netlist [file join $::wobbit_root tests cases liberty inv_1.v]
}

# Lists of numbers equal to within 1e-9, relative
proc ::interpolate_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::interpolate_test::near

proc ::interpolate_test::at {table points} {
    set results {}
    foreach point $points {
        lappend results [::wobbit::liberty::interpolate $table {*}$point]
    }
    return $results
}

proc ::interpolate_test::failure {table args} {
    if {![catch {::wobbit::liberty::interpolate $table {*}$args} message options]} {
        return "no error"
    }
    return [dict get $options -errorcode]
}

# The inv_1 tables of the kit at the pin slew and load, as OpenSTA's own delay
# calculator looks them up. It runs in a second sta so that this interpreter
# keeps no design.
proc ::interpolate_test::sta_lookup {slew load} {
    variable kit_file
    variable netlist
    set script [join [list \
        [list read_liberty $kit_file] \
        [list read_verilog $netlist] \
        {link_design inv_1_top} \
        "set_input_transition $slew \[get_ports a\]" \
        "set_load $load \[get_ports y\]" \
        {report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 7}] \n]
    set report [exec sta -no_init -no_splash << $script 2>@1]
    set found {}
    foreach {- value} [regexp -all -inline {Table value = (-?[0-9.]+)} $report] {
        lappend found $value
    }
    return $found
}

proc ::interpolate_test::kit_lookup {slew load} {
    variable kit_file
    set channel [open $kit_file]
    set text [::read $channel]
    close $channel
    set header [string first "\n    cell (" $text]
    set start [string first {cell ("sky130_fd_sc_hd__inv_1")} $text]
    set end [string first "\n    cell (" $text $start]
    set library [::wobbit::liberty::parse \
        "[string range $text 0 $header][string range $text $start $end]\}\n"]
    set timing [lindex [::wobbit::liberty::children [::wobbit::liberty::child \
        [::wobbit::liberty::child $library cell sky130_fd_sc_hd__inv_1] pin Y] timing] 0]
    set found {}
    # Report order: the falling output arc, then the rising one
    foreach type {cell_fall fall_transition cell_rise rise_transition} {
        set table [::wobbit::liberty::table [lindex [::wobbit::liberty::children $timing $type] 0]]
        lappend found [::wobbit::liberty::interpolate $table $slew $load]
    }
    return $found
}

# OpenSTA works in single precision and prints seven decimals.
proc ::interpolate_test::agree {ours theirs} {
    if {[llength $ours] != 4 || [llength $theirs] != 4} {
        return "counts [llength $ours] and [llength $theirs]"
    }
    foreach a $ours b $theirs {
        if {abs($a - $b) > 2e-6 + 1e-5 * abs($b)} {
            return "ours $ours, OpenSTA $theirs"
        }
    }
    return agree
}

# BILINEAR INSIDE THE GRID

test interpolate-1.1 {off the grid in the first interval of both axes} -body {
    ::interpolate_test::at $::interpolate_test::grid {{0.15 0.018} {0.2 0.015}}
} -match near -result {2.4 2.625}

test interpolate-1.2 {off the grid in the last interval of both axes} -body {
    ::interpolate_test::at $::interpolate_test::grid {{0.65 0.08}}
} -match near -result 12.6875

test interpolate-1.3 {grid points give the table values} -body {
    ::interpolate_test::at $::interpolate_test::grid {
        {0.1 0.01} {0.1 0.1} {1.0 0.01} {1.0 0.1} {0.3 0.02} {0.3 0.1} {1.0 0.02}
    }
} -match near -result {1 5 8 20 4.5 9 10}

test interpolate-1.4 {on a grid line of one axis only} -body {
    ::interpolate_test::at $::interpolate_test::grid {{0.3 0.06} {0.65 0.02}}
} -match near -result {6.75 7.25}

# EXTRAPOLATION

test interpolate-2.1 {beyond the last point of the first axis} -body {
    ::interpolate_test::at $::interpolate_test::grid {{1.7 0.01}}
} -match near -result 13

test interpolate-2.2 {beyond the last point of the second axis} -body {
    ::interpolate_test::at $::interpolate_test::grid {{0.1 0.14}}
} -match near -result 6.5

test interpolate-2.3 {beyond the last point of both axes} -body {
    ::interpolate_test::at $::interpolate_test::grid {{1.7 0.14}}
} -match near -result 38.75

test interpolate-2.4 {below the first point of each axis and of both} -body {
    ::interpolate_test::at $::interpolate_test::grid {{0.05 0.01} {0.3 0.0} {0.05 0.005}}
} -match near -result {0.5 1.5 0.0625}

# OTHER SHAPES

test interpolate-3.1 {1-D table inside, on and beyond its points} -body {
    ::interpolate_test::at $::interpolate_test::line {0.2 0.65 0.3 1.7 0.05}
} -match near -result {2 5.5 3 13 0.5}

test interpolate-3.2 {1-D table ignores a second value} -body {
    ::wobbit::liberty::interpolate $::interpolate_test::line 0.2 99
} -match near -result 2

test interpolate-3.3 {axis of one point is constant along it} -body {
    list [::wobbit::liberty::interpolate {index_1 {0.5} index_2 {0.01 0.02 0.1} values {{1 2 5}}} 7 0.015] \
        [::wobbit::liberty::interpolate {index_1 {0.1 0.3 1.0} index_2 {0.05} values {{1} {3} {8}}} 0.2 -4] \
        [::wobbit::liberty::interpolate {index_1 {0.5} index_2 {} values {{4}}} 9]
} -match near -result {1.5 2 4}

test interpolate-3.4 {scalar table} -body {
    ::wobbit::liberty::interpolate {index_1 {} index_2 {} values {{7}}} 1 2
} -match near -result 7

test interpolate-3.5 {table read from Liberty} -body {
    set library [::wobbit::liberty::parse {library (x) {
        lu_table_template (s) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; }
        t (s) { index_1 ("0.1, 0.3, 1.0") ; index_2 ("0.01, 0.02, 0.1") ;
            values ("1, 2, 5", "3, 4.5, 9", "8, 10, 20") ; }
    }}]
    ::interpolate_test::at [::wobbit::liberty::table [::wobbit::liberty::child $library t s]] \
        {{0.15 0.018} {1.7 0.14}}
} -match near -result {2.4 38.75}

# BAD TABLES AND INPUTS

test interpolate-4.1 {empty tables fail} -body {
    list [::interpolate_test::failure {index_1 {} index_2 {} values {}} 1] \
        [::interpolate_test::failure {index_1 {} index_2 {} values {{}}} 1] \
        [::interpolate_test::failure {} 1]
} -result [lrepeat 3 {WOBBIT LIBERTY TABLE}]

test interpolate-4.2 {garbled tables fail} -body {
    list [::interpolate_test::failure {index_1 {0.1 0.3 1.0} index_2 {0.01 0.02 0.1} values {{1 2 5} {3 4.5} {8 10 20}}} 0.2 0.02] \
        [::interpolate_test::failure {index_1 {0.1 0.3 1.0} index_2 {0.01 0.02 0.1} values {{1 2 5} {3 4.5 9}}} 0.2 0.02] \
        [::interpolate_test::failure {index_1 {0.1 0.3 1.0} index_2 {} values {{1 x 8}}} 0.2] \
        [::interpolate_test::failure {index_1 {0.1 a 1.0} index_2 {} values {{1 3 8}}} 0.2] \
        [::interpolate_test::failure {index_1 {0.1 0.1 1.0} index_2 {} values {{1 3 8}}} 0.1] \
        [::interpolate_test::failure "index_1 \{0.1" 0.2] \
        [::interpolate_test::failure {index_2 {} values {{1}}} 0.2]
} -result [lrepeat 7 {WOBBIT LIBERTY TABLE}]

test interpolate-4.3 {non-numeric or missing input fails} -body {
    list [::interpolate_test::failure $::interpolate_test::grid abc 0.02] \
        [::interpolate_test::failure $::interpolate_test::grid 0.2 abc] \
        [::interpolate_test::failure $::interpolate_test::grid 0.2] \
        [::interpolate_test::failure $::interpolate_test::line {}]
} -result [lrepeat 4 {WOBBIT LIBERTY TABLE}]

# AGAINST OPENSTA

test interpolate-5.1 {kit inv_1 inside the grid agrees with OpenSTA} -body {
    ::interpolate_test::agree [::interpolate_test::kit_lookup 0.2 0.05] \
        [::interpolate_test::sta_lookup 0.2 0.05]
} -result agree

test interpolate-5.2 {kit inv_1 beyond the grid agrees with OpenSTA} -body {
    list [::interpolate_test::agree [::interpolate_test::kit_lookup 2.0 0.3] \
            [::interpolate_test::sta_lookup 2.0 0.3]] \
        [::interpolate_test::agree [::interpolate_test::kit_lookup 0.005 0.0002] \
            [::interpolate_test::sta_lookup 0.005 0.0002]]
} -result {agree agree}
