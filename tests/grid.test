package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::grid

namespace eval ::grid_test {
    variable cases [file join $::wobbit_root tests cases grid]
    variable cell_interface {name wobbit_inv inputs A output Y states {{pin A side {} sense negative_unate}}}
    variable grid {slew {0.1 0.2 0.3} load {0.01 0.02 0.03}}
    variable facts {time_unit 1e-9}

    # Values in seconds over slew x (ns) and load y (pF)
    variable bilinear {{x y} {expr {1e-11 + 5e-11 * $x + 3e-10 * $y + 4e-9 * $x * $y}}}
    variable slew_curved {{x y} {expr {1e-11 + 1e-9 * $x * $x + 3e-10 * $y}}}
    variable load_curved {{x y} {expr {1e-11 + 5e-11 * $x + 1e-7 * $y * $y}}}
    # Zero on every grid line, so only the cell centres see it
    variable centre_only {{x y} {expr {2e-11 + 0.04 * ($x - 0.1) * ($x - 0.2) * ($x - 0.3)
        * ($y - 0.01) * ($y - 0.02) * ($y - 0.03)}}}
}

proc ::grid_test::relative {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want) + 1e-30} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch relative ::grid_test::relative

# Results at every point the study needs, with cell_rise from FUNCTION and
# the other quantities bilinear
proc ::grid_test::measured {function} {
    variable grid
    set measured [dict create]
    foreach key [::wobbit::grid::needed $grid 1] {
        lassign $key state slew load
        set plain [expr {2e-11 + 1e-10 * $slew + 1e-9 * $load}]
        dict set measured $key [dict create cell_rise [apply $function $slew $load] \
            cell_fall $plain rise_transition $plain fall_transition $plain]
    }
    return $measured
}

# Splits as {axis interval}, sorted
proc ::grid_test::splits {function} {
    variable facts
    variable cell_interface
    variable grid
    lassign [::wobbit::grid::splits $facts $cell_interface $grid [measured $function]] wanted ratios
    lsort [lmap split $wanted {lrange $split 0 1}]
}

# Slew curvature whose edge-midpoint error is SHARE of the 0.8 ps bound.
# Every value stays under 40 ps, so the bound is 0.8 ps everywhere.
proc ::grid_test::curvature {share} {
    set coefficient [expr {$share * 0.8e-12 / (0.1 * 0.1 / 4.0)}]
    return [list {x y} "expr {5e-12 + $coefficient * \$x * \$x}"]
}

proc ::grid_test::grid_error {file} {
    variable cases
    if {![catch {::wobbit::grid::read [file join $cases $file]} message]} {
        return "read succeeded"
    }
    return [string map [list [file join $cases $file] FILE] $message]
}

namespace eval ::grid_test {

# GEOMETRIC AXES

test grid-1.1 {axis ends exactly at its first and last value} -body {
    set values [::wobbit::grid::geometric 0.01 1.5 7]
    list [llength $values] [lindex $values 0] [lindex $values end]
} -result {7 0.01 1.5}

test grid-1.2 {load axis ends exactly at the searched max_capacitance} -body {
    set values [::wobbit::grid::geometric 0.0005 0.141173 7]
    list [lindex $values 0] [lindex $values end]
} -result {0.0005 0.141173}

test grid-1.3 {steps have a constant ratio} -body {
    set values [::wobbit::grid::geometric 0.01 1.5 7]
    set step [expr {pow(150.0, 1.0 / 6.0)}]
    set off {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {abs($b / $a / $step - 1.0) > 1e-5} {
            lappend off $a
        }
    }
    set off
} -result {}

test grid-1.4 {two points are the ends} -body {
    ::wobbit::grid::geometric 0.01 1.5 2
} -result {0.01 1.5}

test grid-1.5 {one point or a zero start fails} -body {
    list [catch {::wobbit::grid::geometric 0.01 1.5 1}] [catch {::wobbit::grid::geometric 0 1.5 7}]
} -result {1 1}

# CROSSING

test grid-2.1 {crossing between bracketing points} -body {
    # 0.02 + (1.5 - 1.0) * 0.02 / (2.0 - 1.0)
    ::wobbit::grid::crossing {{0.01 0.5} {0.02 1.0} {0.04 2.0}} 1.5
} -match relative -result {0.03 1}

test grid-2.2 {crossing on a point} -body {
    ::wobbit::grid::crossing {{0.01 0.5} {0.02 1.0} {0.04 2.0}} 1.0
} -match relative -result {0.02 1}

test grid-2.3 {crossing beyond the last point is extrapolated} -body {
    # 0.02 + (2.5 - 1.0) * 0.02 / (2.0 - 1.0)
    ::wobbit::grid::crossing {{0.01 0.5} {0.02 1.0} {0.04 2.0}} 2.5
} -match relative -result {0.05 0}

test grid-2.4 {curve in falling load order fails} -body {
    ::wobbit::grid::crossing {{0.04 2.0} {0.02 1.0} {0.01 0.5}} 1.5
} -returnCodes error -match glob -result {*does not grow*}

test grid-2.5 {flat curve fails} -body {
    ::wobbit::grid::crossing {{0.01 1.0} {0.02 1.0} {0.04 1.0}} 1.5
} -returnCodes error -match glob -result {*does not grow*}

test grid-2.6 {falling curve fails} -body {
    ::wobbit::grid::crossing {{0.01 1.2} {0.02 1.0} {0.04 0.9}} 1.5
} -returnCodes error -match glob -result {*does not grow*}

test grid-2.7 {one point fails} -body {
    ::wobbit::grid::crossing {{0.01 1.2}} 1.5
} -returnCodes error -result {a crossing needs two points}

test grid-2.9 {lowest crossing is bracketed while another state crosses far beyond, both orders} -body {
    set near {0.10 1.2 0.12 1.45 0.13 1.55 0.14 1.65}
    set far {0.10 0.6 0.12 0.7 0.13 0.75 0.14 0.8}
    concat [::wobbit::grid::lowest_crossing [dict create 0 $near 1 $far] 1.5] \
        [::wobbit::grid::lowest_crossing [dict create 0 $far 1 $near] 1.5]
} -match relative -result {0.125 1 0.125 1}

test grid-2.10 {lowest crossing of a state that is past the limit at every load is not bracketed} -body {
    set past {0.10 1.6 0.12 1.8}
    set far {0.10 0.6 0.12 0.7}
    ::wobbit::grid::lowest_crossing [dict create 0 $far 1 $past] 1.5
} -match relative -result {0.09 0}

test grid-2.11 {lowest crossing with no states fails} -body {
    ::wobbit::grid::lowest_crossing {} 1.5
} -returnCodes error -result {no states to search}

test grid-2.8 {value that is not a number fails} -body {
    ::wobbit::grid::crossing {{0.01 0.5} {0.02 abc}} 1.5
} -returnCodes error -match glob -result *

# GRID FILES

test grid-3.1 {good grid file} -body {
    ::wobbit::grid::read [file join $cases good.grid]
} -result {slew {0.01 0.1 1.5} load {0.0005 0.01 0.05}}

test grid-3.2 {missing axis fails} -body {
    grid_error no_load.grid
} -result {FILE: no load index}

test grid-3.3 {falling values fail} -body {
    grid_error falling.grid
} -result {FILE: the load index is not a rising list of positive numbers}

test grid-3.4 {repeated value fails} -body {
    grid_error repeated.grid
} -result {FILE: the slew index is not a rising list of positive numbers}

test grid-3.5 {one point fails} -body {
    grid_error one_point.grid
} -result {FILE: the slew index needs two points}

test grid-3.6 {values without braces fail with their line} -body {
    grid_error unbraced.grid
} -result {FILE:1: expected 'slew {...}' or 'load {...}'}

test grid-3.7 {open brace fails with its line} -body {
    grid_error open_brace.grid
} -result {FILE:2: expected 'slew {...}' or 'load {...}'}

test grid-3.8 {zero value fails} -body {
    grid_error zero.grid
} -result {FILE: the slew index is not a rising list of positive numbers}

test grid-3.9 {value that is not a number fails} -body {
    grid_error not_number.grid
} -result {FILE: the load index is not a rising list of positive numbers}

test grid-3.10 {unknown axis fails} -body {
    grid_error unknown_axis.grid
} -result {FILE:2: expected 'slew {...}' or 'load {...}'}

test grid-3.11 {missing file fails} -body {
    grid_error no_such.grid
} -result {grid file FILE is missing}

test grid-3.12 {written grid reads back} -setup {
    close [file tempfile folder]
    file delete $folder
} -body {
    set path [::wobbit::grid::path $folder tt_025C_1v80 sky130_fd_sc_hd__inv_1]
    ::wobbit::grid::write $path sky130_fd_sc_hd__inv_1 {slew {0.01 1.5} load {0.0005 0.05} log {{round 0: 2 x 2 grid}}}
    list [file tail [file dirname $path]] [::wobbit::grid::read $path]
} -cleanup {
    file delete -force $folder
} -result {tt_025C_1v80 {slew {0.01 1.5} load {0.0005 0.05}}}

# STUDY BOUND

test grid-4.1 {study bound is 2 % above 40 ps and 0.8 ps below} -body {
    lmap value {100e-12 41e-12 40e-12 39e-12 10e-12 0} {::wobbit::grid::study_bound $value}
} -match relative -result {2e-12 0.82e-12 0.8e-12 0.8e-12 0.8e-12 0.8e-12}

# POINTS OF A STUDY ROUND

test grid-5.1 {grid points, edge midpoints and centres of every state} -body {
    set points [::wobbit::grid::needed $grid 2]
    list [llength $points] [lrange $points 0 4] [lindex $points 25]
} -result {50 {{0 0.1 0.01} {0 0.1 0.015} {0 0.1 0.02} {0 0.1 0.025} {0 0.1 0.03}} {1 0.1 0.01}}

# The slower rise comes from the second state and the slower fall from the first
test grid-5.2 {arc value takes each edge from its slower state, both orders} -body {
    set measured [dict create \
        {0 0.1 0.01} {cell_rise 2e-11 cell_fall 5e-11 rise_transition 4e-11 fall_transition 1e-11} \
        {1 0.1 0.01} {cell_rise 3e-11 cell_fall 4e-11 rise_transition 3e-11 fall_transition 6e-11}]
    lmap members {{0 1} {1 0}} {
        lmap quantity {cell_rise rise_transition cell_fall fall_transition} {
            ::wobbit::grid::arc_value $measured $members $quantity 0.1 0.01
        }
    }
} -result {{3e-11 3e-11 5e-11 1e-11} {3e-11 3e-11 5e-11 1e-11}}

test grid-5.3 {arc value of a point not measured fails} -body {
    ::wobbit::grid::arc_value {} {0} cell_rise 0.1 0.01
} -returnCodes error -match glob -result *

# SPLITS

test grid-6.1 {bilinear values ask for no split} -body {
    lassign [::wobbit::grid::splits $facts $cell_interface $grid [measured $bilinear]] wanted ratios
    list $wanted [llength $ratios] [expr {[tcl::mathfunc::max {*}$ratios] < 1e-3}]
} -result {{} 80 1}

test grid-6.2 {slew curvature asks for both slew splits} -body {
    set found [splits $slew_curved]
    list [expr {{slew 0} in $found}] [expr {{slew 1} in $found}]
} -result {1 1}

test grid-6.3 {slew curvature asks for no load split} -body {
    lsearch -all -inline -index 0 [splits $slew_curved] load
} -result {}

test grid-6.9 {load curvature asks for both load splits and no slew split} -body {
    splits $load_curved
} -result {{load 0} {load 1}}

test grid-6.4 {curvature only at the centres splits both axes} -body {
    splits $centre_only
} -result {{load 0} {load 1} {slew 0} {slew 1}}

test grid-6.5 {error just under the study bound asks for no slew split} -body {
    lsearch -all -inline -index 0 [splits [curvature 0.99]] slew
} -result {}

test grid-6.6 {error just over the study bound asks for slew splits} -body {
    lsearch -all -inline -index 0 [splits [curvature 1.01]] slew
} -result {{slew 0} {slew 1}}

test grid-6.7 {splits come worst first} -body {
    lassign [::wobbit::grid::splits $facts $cell_interface $grid [measured $slew_curved]] wanted ratios
    set values [lmap split $wanted {lindex $split 2}]
    string equal $values [lsort -real -decreasing $values]
} -result 1

test grid-6.8 {missing point fails} -body {
    set measured [dict remove [measured $bilinear] {0 0.15 0.015}]
    ::wobbit::grid::splits $facts $cell_interface $grid $measured
} -returnCodes error -match glob -result *

}
