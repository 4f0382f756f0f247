package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::build
package require wobbit::dwell

namespace eval ::dwell_test {
    # Rise and fall thresholds differ so that an edge mix-up shows
    variable facts {
        voltage 1.8 time_unit 1e-9 capacitance_unit 1e-12 default_max_transition 1.5
        input_threshold_pct_rise 50 input_threshold_pct_fall 45
        output_threshold_pct_rise 55 output_threshold_pct_fall 40
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 0.5
    }
    variable nand2 {name sky130_fd_sc_hd__nand2_1 inputs {A B} output Y}
    variable state {pin A side {B 1} sense negative_unate}
    variable max_load 5e-14
    variable corner tt_025C_1v80
    variable build [file join $::wobbit_root build tests dwell]
    variable short 0.3e-9
    variable long 300e-9

    # Grid points of the dwell runs: cell, arc-state index, measured input
    # edge, slew index and load index. The three are the arcs that bin/wobbit
    # dwell found most dependent on the dwell, each at a point of its grid where
    # the 0.3 ns run lies more than 5 % from the settled one.
    variable dependent {
        nor3_1  0 fall  9 0
        xnor2_1 2 rise 11 1
        a21oi_2 0 fall  0 0
    }
    variable stack {nand2_2 7 7}   ;# cell, slew index and load index of the stack test
}

# A made-up point of the nand2 at 0.1 ns and 0.01 pF, as point_text builds it
proc ::dwell_test::point {edge {dwell 1e-9} {more {}}} {
    variable facts
    variable nand2
    variable state
    variable max_load
    set point [dict merge [dict create tag d3 state $state slew 0.1 load 0.01 edge $edge dwell $dwell] $more]
    return [::wobbit::dwell::point_text $facts $nand2 $point $max_load]
}

# What ngspice would print for POINT: the read-backs in its own number
# format, the output levels of a settled run and plausible measurements
proc ::dwell_test::values {point} {
    variable facts
    set vdd [dict get $facts voltage]
    set expected [dict get $point expected]
    set values [dict create d3_cload [format %E [dict get $expected load]]]
    dict for {source wave} [dict get $expected waves] {
        dict set values d3_$source [lmap number $wave {format %.6E $number}]
    }
    dict for {name gap} [dict get $expected gaps] {
        dict set values d3_$name [format %.6E $gap]
    }
    set final [expr {[dict get $expected output] eq "rise" ? $vdd : 0.0}]
    return [dict merge $values [dict create d3_start $final d3_hold [expr {$vdd - $final}] d3_end $final \
        d3_delay 3e-11 d3_slew 4e-11]]
}

# Outcome of point_result on the falling-input point with values replaced
proc ::dwell_test::outcome {replacements {edge fall}} {
    variable facts
    lassign [point $edge] text point
    set values [dict merge [values $point] $replacements]
    if {[catch {::wobbit::dwell::point_result $facts $values $point} message]} {
        return error
    }
    return ok
}

proc ::dwell_test::near {expected actual} {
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
::tcltest::customMatch near ::dwell_test::near

# The table of an arc of the committed sample library at a grid point,
# checked against the cell's grid so that no interpolation is involved
proc ::dwell_test::library_value {library cell pin sense quantity slew_index load_index grid} {
    set group [::wobbit::liberty::child $library cell $cell]
    foreach output [::wobbit::liberty::children $group pin] {
        foreach timing [::wobbit::liberty::children $output timing] {
            if {[string trim [::wobbit::liberty::attribute $timing related_pin] \"] ne $pin
                    || [::wobbit::liberty::attribute $timing timing_sense] ne $sense} {
                continue
            }
            foreach child [::wobbit::liberty::children $timing $quantity] {
                set table [::wobbit::liberty::table $child $library]
                foreach axis {index_1 index_2} name {slew load} index [list $slew_index $load_index] {
                    set value [lindex [dict get $table $axis] $index]
                    set wanted [lindex [dict get $grid $name] $index]
                    if {![string is double -strict $value] || abs($value - $wanted) > 1e-6 * $wanted} {
                        error "$cell $pin $quantity: $axis point $index is '$value', not the grid's $wanted"
                    }
                }
                return [lindex [dict get $table values] $slew_index $load_index]
            }
        }
    }
    error "$cell has no $quantity table for $pin ($sense)"
}

# Every run of the simulation tests in one pool: for each dependent arc a
# session of the 0.3 ns and 300 ns dwells and a settled run of char, and
# for the nand2_2 stack the 0.3 ns dwell and char's settled run of A and B.
# Values come back in library units with the sample library's.
proc ::dwell_test::measure {} {
    variable corner
    variable build
    variable short
    variable long
    variable dependent
    variable stack
    lassign [::wobbit::build::kit $corner] kit facts
    set library [::wobbit::liberty::read [file join $::wobbit_root samples wobbit__$corner.lib]]
    set time [dict get $facts time_unit]

    set cases {}
    foreach {cell index edge slew_index load_index} $dependent {
        lappend cases [list $cell [list $index] $edge $slew_index $load_index [list $short $long]]
    }
    lassign $stack cell slew_index load_index
    lappend cases [list $cell {0 1} fall $slew_index $load_index [list $short]]

    set jobs {}
    set readings {}
    foreach case $cases {
        lassign $case cell indexes edge slew_index load_index dwells
        set cell [::wobbit::build::full_name $cell]
        set cell_interface [::wobbit::char::interface $kit $cell]
        set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner $cell]]
        set slew [lindex [dict get $grid slew] $slew_index]
        set load [lindex [dict get $grid load] $load_index]
        set max_load [lindex [dict get $grid load] end]
        set points {}
        set settled {}
        foreach index $indexes {
            foreach dwell $dwells {
                lappend points [dict create state $index edge $edge slew $slew load $load dwell $dwell]
            }
            lappend settled [dict create state $index slew $slew load $load]
        }
        lassign [::wobbit::dwell::prepare $facts $cell_interface $points $max_load dwell_test] more dwell_reading
        lappend jobs {*}$more
        lassign [::wobbit::char::prepare $facts $cell_interface $settled $max_load dwell_test_settled] more char_reading
        lappend jobs {*}$more
        lappend readings [list $cell_interface $grid $indexes $edge $slew_index $load_index $dwells $dwell_reading $char_reading]
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]

    set measured [dict create]
    foreach reading $readings {
        lassign $reading cell_interface grid indexes edge slew_index load_index dwells dwell_reading char_reading
        set cell [dict get $cell_interface name]
        set results [::wobbit::dwell::collect $facts $dwell_reading $outputs]
        set settled_results [::wobbit::char::collect $facts $char_reading $outputs]
        foreach index $indexes settled_result $settled_results {
            set state [lindex [dict get $cell_interface states] $index]
            set quantity cell_[::wobbit::dwell::output_edge $state $edge]
            set entry [dict create quantity $quantity \
                library [library_value $library $cell [dict get $state pin] [dict get $state sense] $quantity $slew_index $load_index $grid] \
                settled [expr {[dict get $settled_result $quantity] / $time}]]
            foreach dwell $dwells {
                set result [lindex $results 0]
                set results [lrange $results 1 end]
                dict set entry $dwell [expr {[dict get $result delay] / $time}]
            }
            dict set measured [list [string map {sky130_fd_sc_hd__ {}} $cell] $index] $entry
            puts [format "dwell: %s %s %s at %s ns and %s pF: library %.5f, settled %.5f, %s" $cell \
                [::wobbit::char::state_text $state] $quantity [lindex [dict get $grid slew] $slew_index] \
                [lindex [dict get $grid load] $load_index] [dict get $entry library] [dict get $entry settled] \
                [join [lmap dwell $dwells {format "%g ns %.5f" [expr {$dwell * 1e9}] [dict get $entry $dwell]}] {, }]]
        }
    }
    return $measured
}

# Whether A and B agree within SHARE of the arc bound of A, in ns
proc ::dwell_test::agree {a b share} {
    return [expr {abs($a - $b) <= $share * [::wobbit::unseen::bound $a 1e-9]}]
}

namespace eval ::dwell_test {

# DECK

# The wave ends at twice the stop time of 3.79583 ns
test dwell-1.1 {the input starts at its resting level, holds the other for the dwell and comes back} -body {
    lassign [point fall 2e-9] text point
    dict get $point expected waves va
} -match near -result {0 0 5e-11 0 1.33333333333e-10 1.8 2.13333333333e-09 1.8 2.19583333333e-09 0 7.59166666667e-09 0}

test dwell-1.2 {the side input holds its level and the output edges follow the sense} -body {
    lassign [point rise] text point
    list [dict get $point expected waves vb] [dict get $point expected output]
} -match glob -result {{0 1.8 * 1.8} fall}

test dwell-1.3 {the measurement starts with the measured edge and uses its thresholds} -body {
    lassign [point fall 2e-9] text point
    regexp -all -inline -line {^meas tran d3_(?:delay|slew) .*$} $text
} -result {{meas tran d3_delay trig v(a) val=0.81 td=2.13333333333e-09 fall=1 targ v(y) val=0.99 td=2.13333333333e-09 rise=1} {meas tran d3_slew trig v(y) val=0.36 td=2.13333333333e-09 rise=1 targ v(y) val=1.44 td=2.13333333333e-09 rise=1}}

test dwell-1.4 {the maximum step and the run after the measured edge are char's for that edge} -body {
    lassign [point fall 2e-9] text point
    set plan [::wobbit::char::edge_plan $facts 6.25e-11 1e-14 $max_load]
    regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text -> step stop again
    list [expr {$step == [::wobbit::char::number [dict get $plan step]]}] [expr {$step == $again}] \
        [expr {abs($stop - 3.79583333333e-9) < 1e-20}]
} -result {1 1 1}

test dwell-1.5 {a 300 ns dwell in the deck is exact to well under a femtosecond} -body {
    lassign [point fall 300.0001234e-9] text point
    set wave [dict get $point expected waves va]
    expr {[lindex $wave 6] - [lindex $wave 4]}
} -match near -result 300.0001234e-9

test dwell-1.6 {a first_slew sets the first ramp alone} -body {
    lassign [point fall 1e-9 {first_slew 0.05}] text point
    set gaps [dict get $point expected gaps]
    list [dict get $gaps first] [dict get $gaps dwell] [dict get $gaps ramp]
} -match near -result {4.16666666667e-11 1e-9 6.25e-11}

# LIMITS

test dwell-2.1 {a dwell just below zero fails and zero passes} -body {
    list [catch {point fall -1e-15}] [catch {point fall 0}]
} -result {1 0}

test dwell-2.2 {a dwell just past the longest fails and the longest passes} -body {
    list [catch {point fall 1.000001e-6} message] $message [catch {point fall 1e-6}]
} -result {1 {d3: dwell '1.000001e-6' s is not between 0 and 1e-6 s} 0}

test dwell-2.3 {a garbled dwell, edge, slew, load or first_slew fails} -body {
    list [catch {point fall nan}] [catch {point fall abc}] [catch {point up}] \
        [catch {point fall 1e-9 {slew 0}}] [catch {point fall 1e-9 {load -1e-3}}] \
        [catch {point fall 1e-9 {first_slew x}}] [catch {point fall {}}]
} -result {1 1 1 1 1 1 1}

test dwell-2.4 {a point without a dwell or an edge fails} -body {
    set point [dict create tag d3 state $state slew 0.1 load 0.01 edge fall]
    set other [dict create tag d3 state $state slew 0.1 load 0.01 dwell 1e-9]
    list [catch {::wobbit::dwell::point_text $facts $nand2 $point $max_load}] \
        [catch {::wobbit::dwell::point_text $facts $nand2 $other $max_load}]
} -result {1 1}

test dwell-2.5 {a side input without a level fails} -body {
    set point [dict create tag d3 state {pin A side {} sense negative_unate} slew 0.1 load 0.01 edge fall dwell 1e-9]
    ::wobbit::dwell::point_text $facts $nand2 $point $max_load
} -returnCodes error -result {d3: input B has no side level}

test dwell-2.6 {an arc-state the cell does not have fails, and so do no points} -body {
    set cell [dict merge $nand2 [dict create states [list $state]]]
    list [catch {::wobbit::dwell::prepare $facts $cell [list {state 1 edge fall slew 0.1 load 0.01 dwell 1e-9}] 0.05 test} message] \
        $message [catch {::wobbit::dwell::prepare $facts $cell {} 0.05 test}]
} -result {1 {sky130_fd_sc_hd__nand2_1 has no arc-state '1'} 1}

test dwell-2.7 {a wrong cell name and the kit nokit fail} -body {
    set kit [lindex [::wobbit::build::kit tt_025C_1v80] 0]
    list [catch {::wobbit::char::interface $kit sky130_fd_sc_hd__nor3_9}] \
        [catch {::wobbit::build::kit nokit}] \
        [catch {::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] sky130_fd_sc_hd__nor3_9}]
} -result {1 1 1}

# READ-BACKS AND SETTLING

test dwell-3.1 {a run that read back what was set gives delay and transition} -body {
    lassign [point fall] text point
    set result [::wobbit::dwell::point_result $facts [values $point] $point]
    lmap name {input output delay transition hold settled} {dict get $result $name}
} -result {fall rise 3e-11 8e-11 0.0 1}

test dwell-3.2 {the load read back 3e-5 off fails and 1e-5 off passes} -body {
    list [outcome {d3_cload 1.00003e-14}] [outcome {d3_cload 1.00001e-14}]
} -result {error ok}

test dwell-3.3 {a source or the dwell read back wrong fails} -body {
    lassign [point fall] text point
    set wave [dict get $point expected waves va]
    list [outcome [list d3_va [lreplace $wave 6 6 [expr {[lindex $wave 6] * 1.0001}]]]] \
        [outcome {d3_dwell 1.00003E-09}] [outcome {d3_dwell 1.00001E-09}] [outcome {d3_vb {0 0 1.94E-09 0}}]
} -result {error error ok error}

test dwell-3.4 {the output 1 % of the supply off at the start or the end fails, just inside passes} -body {
    list [outcome {d3_start 1.7819}] [outcome {d3_start 1.7821}] [outcome {d3_end 1.7819}] [outcome {d3_end 1.7821}]
} -result {error ok error ok}

test dwell-3.5 {a rising output edge must start below every threshold of the rise} -body {
    list [outcome {d3_hold 0.3601}] [outcome {d3_hold 0.3599}] [outcome {d3_hold 0.02}]
} -result {error ok ok}

test dwell-3.6 {a falling output edge must start above every threshold of the fall} -body {
    list [outcome {d3_hold 1.6199} rise] [outcome {d3_hold 1.6201} rise]
} -result {error ok}

test dwell-3.7 {an unfinished first edge is kept and marked as not settled} -body {
    lassign [point fall] text point
    set result [::wobbit::dwell::point_result $facts [dict merge [values $point] {d3_hold 0.019}] $point]
    list [dict get $result hold] [dict get $result settled] \
        [dict get [::wobbit::dwell::point_result $facts [dict merge [values $point] {d3_hold 0.017}] $point] settled]
} -result {0.019 0 1}

test dwell-3.8 {a failed measurement, a missing read-back or a transition that is not positive fails} -body {
    lassign [point fall] text point
    set values [values $point]
    list [catch {::wobbit::dwell::point_result $facts [dict remove $values d3_delay] $point}] \
        [outcome {d3_delay nan}] [outcome {d3_slew 0}] [outcome {d3_hold garbled}] \
        [catch {::wobbit::dwell::point_result $facts [dict remove $values d3_dwell] $point}]
} -result {1 error error error 1}

test dwell-3.9 {a point with threshold offsets alters every transistor's delvto and reads it back} -body {
    lassign [point fall 1e-9 {offset {20 -10}}] text point
    set alters [regexp -all -inline {alter @m\.\S+\[delvto\] = base_\S+ [-+] \S+} $text]
    set values [values $point]
    dict for {instance shift} [dict get $point expected delvto] {
        dict set values base_$instance -0.01
        dict set values d3_$instance [expr {-0.01 + $shift}]
    }
    set good [dict get [::wobbit::dwell::point_result $facts $values $point] delay]
    set instance [lindex [dict keys [dict get $point expected delvto]] 0]
    dict set values d3_$instance [expr {[dict get $values d3_$instance] + 2e-9}]
    list [llength $alters] [lsort -unique [lmap line $alters {lrange $line end-1 end}]] $good \
        [catch {::wobbit::dwell::point_result $facts $values $point}]
} -result {4 {{+ 0.02} {- 0.01}} 3e-11 1}

# SELECTIONS

test dwell-4.1 {the shortest dwell within 1 % is the same in both orders} -body {
    list [::wobbit::dwell::shortest_within 100.0 {1 90.0 2 99.5 3 99.8 4 100.2} 1.0] \
        [::wobbit::dwell::shortest_within 100.0 {4 100.2 3 99.8 2 99.5 1 90.0} 1.0]
} -result {2 2}

test dwell-4.2 {a value just past 1 % is not within and just inside is} -body {
    list [::wobbit::dwell::shortest_within 100.0 {1 98.99 2 101.01} 1.0] \
        [::wobbit::dwell::shortest_within 100.0 {1 98.99 2 100.99} 1.0]
} -result {{} 2}

test dwell-4.3 {a garbled settled value or run fails} -body {
    list [catch {::wobbit::dwell::shortest_within 0 {1 2} 1.0}] \
        [catch {::wobbit::dwell::shortest_within 100.0 {1 x} 1.0}] \
        [catch {::wobbit::dwell::shortest_within 100.0 {} 1.0}]
} -result {1 1 1}

test dwell-4.4 {the greatest entries come out alike in both orders} -body {
    set entries {{name a size 3.0} {name b size 7.5} {name c size 1.0} {name d size 5.0}}
    list [lmap entry [::wobbit::dwell::greatest $entries size 2] {dict get $entry name}] \
        [lmap entry [::wobbit::dwell::greatest [lreverse $entries] size 2] {dict get $entry name}]
} -result {{b d} {b d}}

test dwell-4.5 {ranking no entries or an entry without a number fails} -body {
    list [catch {::wobbit::dwell::greatest {} size 2}] \
        [catch {::wobbit::dwell::greatest {{name a size 1} {name b size x}} size 1}] \
        [catch {::wobbit::dwell::greatest {{name a}} size 1}]
} -result {1 1 1}

test dwell-4.6 {a change needs a positive settled value and a number} -body {
    list [dict get [::wobbit::dwell::change 1e-10 1.1e-10] pct] [catch {::wobbit::dwell::change 0 1e-10}] \
        [catch {::wobbit::dwell::change 1e-10 nan}]
} -match near -result {10.0 1 1}

test dwell-4.7 {the ring dwell is half the period less the half ramps, and fails past zero} -body {
    set ring {period 1e-9 rise_slew 0.12 fall_slew 0.06}
    list [::wobbit::dwell::ring_dwell [dict merge $facts {slew_derate_from_library 1.0}] $ring] \
        [catch {::wobbit::dwell::ring_dwell $facts {period 1e-10 rise_slew 0.12 fall_slew 0.06}}]
} -match near -result {3.625e-10 1}

# RUNS

variable measured [measure]

test dwell-5.1 {nor3_1 A cell_rise: the library agrees with the 300 ns dwell within the arc bound} -body {
    set entry [dict get $measured {nor3_1 0}]
    agree [dict get $entry $long] [dict get $entry library] 1.0
} -result 1

test dwell-5.2 {nor3_1 A cell_rise: the library lies more than 4 % from the 0.3 ns dwell} -body {
    set entry [dict get $measured {nor3_1 0}]
    expr {abs([dict get $entry library] - [dict get $entry $short]) > 0.04 * [dict get $entry $short]}
} -result 1

test dwell-5.3 {xnor2_1 B with A=0 cell_fall: the library agrees with the 300 ns dwell within the arc bound} -body {
    set entry [dict get $measured {xnor2_1 2}]
    agree [dict get $entry $long] [dict get $entry library] 1.0
} -result 1

test dwell-5.4 {xnor2_1 B with A=0 cell_fall: the library lies more than 4 % from the 0.3 ns dwell} -body {
    set entry [dict get $measured {xnor2_1 2}]
    expr {abs([dict get $entry library] - [dict get $entry $short]) > 0.04 * [dict get $entry $short]}
} -result 1

test dwell-5.5 {a21oi_2 A1 cell_rise: the library agrees with the 300 ns dwell within the arc bound} -body {
    set entry [dict get $measured {a21oi_2 0}]
    agree [dict get $entry $long] [dict get $entry library] 1.0
} -result 1

test dwell-5.6 {a21oi_2 A1 cell_rise: the library lies more than 4 % from the 0.3 ns dwell} -body {
    set entry [dict get $measured {a21oi_2 0}]
    expr {abs([dict get $entry library] - [dict get $entry $short]) > 0.04 * [dict get $entry $short]}
} -result 1

test dwell-5.7 {nand2_2 A and B cell_rise: settled, 0.3 ns dwell and library agree within a tenth of the bound} -body {
    set result {}
    foreach index {0 1} {
        set entry [dict get $measured [list nand2_2 $index]]
        set settled [dict get $entry settled]
        lappend result [agree $settled [dict get $entry $short] 0.1] [agree $settled [dict get $entry library] 0.1] \
            [agree [dict get $entry $short] [dict get $entry library] 0.1]
    }
    set result
} -result {1 1 1 1 1 1}

# The point at which a probe with its own off-grid points and a 15 ns dwell
# found the library of the window 1.18 of the arc bound short (86.31 ps in
# the library, 91.72 ps in ngspice)
test dwell-5.8 {nor3_1 A cell_rise at 0.0126 ns and 0.69 fF: the library agrees with a settled run within the arc bound} -body {
    lassign [::wobbit::build::kit $corner] kit facts
    set cell sky130_fd_sc_hd__nor3_1
    set cell_interface [::wobbit::char::interface $kit $cell]
    set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner $cell]]
    set library [::wobbit::liberty::read [file join $::wobbit_root samples wobbit__$corner.lib]]
    set table [::wobbit::unseen::timing_table [::wobbit::liberty::child $library cell $cell] A negative_unate cell_rise]
    set value [::wobbit::liberty::interpolate $table 0.0126 0.00069]
    set result [lindex [::wobbit::char::simulate $facts $cell_interface [list {state 0 slew 0.0126 load 0.00069}] \
        [lindex [dict get $grid load] end] dwell_probe $build] 0]
    set direct [expr {[dict get $result cell_rise] / 1e-9}]
    puts [format "dwell: the probe's point, library %.2f ps against a settled run of %.2f ps" [expr {$value * 1e3}] [expr {$direct * 1e3}]]
    agree $direct $value 1.0
} -result 1
}
