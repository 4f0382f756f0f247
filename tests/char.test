package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::char

namespace eval ::char_test {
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
    variable falling_state {pin A side {B 1} sense negative_unate}
    variable rising_state {pin A side {B 1} sense positive_unate}
    variable max_load 5e-14
}

# Lists of numbers equal to within 1e-9 of the expected value
proc ::char_test::relative {expected actual} {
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
::tcltest::customMatch relative ::char_test::relative

# A point of the nand2 at 0.1 ns and 0.01 pF, as point_text builds it
proc ::char_test::point {state} {
    variable facts
    variable nand2
    variable max_load
    set point [dict create tag p3 state $state slew 0.1 load 0.01]
    return [::wobbit::char::point_text $facts $nand2 $point $max_load]
}

# What ngspice would print for POINT: the read-backs in its own number
# format and settled levels for the output edge of each transient
proc ::char_test::values {point} {
    variable facts
    set vdd [dict get $facts voltage]
    set expected [dict get $point expected]
    set values [dict create]
    set measured {delay 3e-11 slew 4e-11}
    dict for {input edge} [dict get $expected edges] {
        set tag [dict get $edge tag]
        dict set values ${tag}_cload [format %E [dict get $expected load]]
        dict for {source wave} [dict get $edge waves] {
            dict set values ${tag}_$source [lmap number $wave {format %.6E $number}]
        }
        set end [expr {[dict get $edge output] eq "rise" ? $vdd : 0.0}]
        dict set values ${tag}_start [expr {$vdd - $end}]
        dict set values ${tag}_end $end
        dict for {name value} $measured {
            dict set values ${tag}_$name $value
        }
        set measured {delay 5e-11 slew 6e-11}
    }
    return $values
}

proc ::char_test::result_list {result} {
    lmap name {cell_rise cell_fall rise_transition fall_transition} {
        dict get $result $name
    }
}

# Outcome of point_result on the negative-unate point with one value replaced
proc ::char_test::outcome {name value} {
    variable facts
    variable falling_state
    lassign [point $falling_state] text point
    set values [dict replace [values $point] $name $value]
    if {[catch {::wobbit::char::point_result $facts $values $point}]} {
        return error
    }
    return ok
}

namespace eval ::char_test {

# FUNCTIONS

test char-1.1 {function becomes a Tcl expression} -body {
    ::wobbit::char::function_expr "(!A&B) | C" {A B C}
} -result {(!$A && $B) || $C}

test char-1.2 {function naming a pin that is not an input fails} -body {
    ::wobbit::char::function_expr "(!A&D)" {A B}
} -returnCodes error -match glob -result {*names D, which is not an input}

test char-1.3 {function with an unknown character fails} -body {
    ::wobbit::char::function_expr "A#B" {A B}
} -returnCodes error -match glob -result {*has '#'*}

test char-1.4 {postfix negation is not understood and fails} -body {
    ::wobbit::char::function_expr "A'" {A}
} -returnCodes error -match glob -result {*not understood}

test char-1.5 {empty function fails} -body {
    ::wobbit::char::function_expr "  " {A}
} -returnCodes error -result {empty function}

# ARC-STATES

test char-2.1 {nand2 has one state per input} -body {
    ::wobbit::char::arc_states "(!A) | (!B)" {A B}
} -result {{pin A side {B 1} sense negative_unate} {pin B side {A 1} sense negative_unate}}

test char-2.2 {nor3 holds the other inputs low} -body {
    ::wobbit::char::arc_states "(!A&!B&!C)" {A B C}
} -result {{pin A side {B 0 C 0} sense negative_unate} {pin B side {A 0 C 0} sense negative_unate} {pin C side {A 0 B 0} sense negative_unate}}

test char-2.3 {a21oi gives B1 the side states 00, 01 and 10 of A1 A2} -body {
    ::wobbit::char::arc_states "(!A1&!B1) | (!A2&!B1)" {A1 A2 B1}
} -result {{pin A1 side {A2 1 B1 0} sense negative_unate} {pin A2 side {A1 1 B1 0} sense negative_unate} {pin B1 side {A1 0 A2 0} sense negative_unate} {pin B1 side {A1 0 A2 1} sense negative_unate} {pin B1 side {A1 1 A2 0} sense negative_unate}}

test char-2.4 {xnor2 gives every pin one state of each sense} -body {
    ::wobbit::char::arc_states "(!A&!B) | (A&B)" {A B}
} -result {{pin A side {B 0} sense negative_unate} {pin A side {B 1} sense positive_unate} {pin B side {A 0} sense negative_unate} {pin B side {A 1} sense positive_unate}}

test char-2.5 {constant function has no arc and fails} -body {
    ::wobbit::char::arc_states "A | !A" {A}
} -returnCodes error -match glob -result {*has no arc}

test char-2.6 {unknown pin fails in arc_states too} -body {
    ::wobbit::char::arc_states "(!A) | (!C)" {A B}
} -returnCodes error -match glob -result {*names C*}

test char-2.9 {an input that never affects the output fails} -body {
    ::wobbit::char::arc_states "(!A) | (A & !A & B)" {A B}
} -returnCodes error -result {function '(!A) | (A & !A & B)' never depends on input B, so B has no arc}

test char-2.10 {a cell whose function ignores an input, or is garbled, fails in interface} -body {
    set results {}
    foreach function {(!A) (!A&&B) (!A&B} {
        set pins [list [::wobbit::liberty::group pin A [list [::wobbit::liberty::simple direction input]]] \
            [::wobbit::liberty::group pin B [list [::wobbit::liberty::simple direction input]]] \
            [::wobbit::liberty::group pin Y [list [::wobbit::liberty::simple direction output] \
                [::wobbit::liberty::simple function $function 1]]]]
        set library [::wobbit::liberty::group library x [list [::wobbit::liberty::group cell wobbit_odd $pins]]]
        catch {::wobbit::char::interface $library wobbit_odd} message
        lappend results $message
    }
    join $results \n
} -result {function '(!A)' never depends on input B, so B has no arc
function '(!A&&B)' is not a well-formed expression
function '(!A&B' is not a well-formed expression}

test char-2.7 {a21oi arcs group the three B1 states} -body {
    set states [::wobbit::char::arc_states "(!A1&!B1) | (!A2&!B1)" {A1 A2 B1}]
    ::wobbit::char::arcs [dict create states $states]
} -result {{A1 negative_unate} 0 {A2 negative_unate} 1 {B1 negative_unate} {2 3 4}}

test char-2.8 {xnor2 arcs keep the two senses of a pin apart} -body {
    set states [::wobbit::char::arc_states "(!A&!B) | (A&B)" {A B}]
    dict keys [::wobbit::char::arcs [dict create states $states]]
} -result {{A negative_unate} {A positive_unate} {B negative_unate} {B positive_unate}}

# SLOWEST ARC-STATE

# The slower rise comes from the second result and the slower fall from the
# first, and neither brings the larger transition of its edge.
test char-3.1 {slowest takes each edge from its slower state} -body {
    set first {cell_rise 2e-11 cell_fall 5e-11 rise_transition 4e-11 fall_transition 1e-11}
    set second {cell_rise 3e-11 cell_fall 4e-11 rise_transition 3e-11 fall_transition 6e-11}
    set chosen [::wobbit::char::slowest [list $first $second]]
    lmap name {cell_rise cell_fall rise_transition fall_transition} {dict get $chosen $name}
} -result {3e-11 5e-11 3e-11 1e-11}

test char-3.2 {slowest gives the same in the other order} -body {
    set first {cell_rise 2e-11 cell_fall 5e-11 rise_transition 4e-11 fall_transition 1e-11}
    set second {cell_rise 3e-11 cell_fall 4e-11 rise_transition 3e-11 fall_transition 6e-11}
    set chosen [::wobbit::char::slowest [list $second $first]]
    lmap name {cell_rise cell_fall rise_transition fall_transition} {dict get $chosen $name}
} -result {3e-11 5e-11 3e-11 1e-11}

# The three side states of a21oi_2 B1: the slowest rise is the second's, the
# slowest fall the third's, and the first has the largest transitions.
test char-3.6 {slowest of three side states gives the same in all six orders} -body {
    set states {
        {cell_rise 2.0e-11 cell_fall 3.0e-11 rise_transition 9e-11 fall_transition 9e-11}
        {cell_rise 2.5e-11 cell_fall 2.0e-11 rise_transition 4e-11 fall_transition 5e-11}
        {cell_rise 2.2e-11 cell_fall 3.5e-11 rise_transition 6e-11 fall_transition 7e-11}
    }
    set chosen {}
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set picked [::wobbit::char::slowest [lmap index $order {lindex $states $index}]]
        lappend chosen [lmap name {cell_rise rise_transition cell_fall fall_transition} {dict get $picked $name}]
    }
    lsort -unique $chosen
} -result {{2.5e-11 4e-11 3.5e-11 7e-11}}

test char-3.3 {slowest of no results fails} -body {
    ::wobbit::char::slowest {}
} -returnCodes error -result {no arc-state results}

test char-3.4 {slowest with a result missing a delay fails} -body {
    ::wobbit::char::slowest {
        {cell_rise 2e-11 cell_fall 5e-11 rise_transition 4e-11 fall_transition 1e-11}
        {cell_rise 3e-11 rise_transition 3e-11 fall_transition 6e-11}
    }
} -returnCodes error -match glob -result {*cell_fall*}

test char-3.5 {slowest with a delay that is not a number fails} -body {
    ::wobbit::char::slowest {
        {cell_rise 2e-11 cell_fall 5e-11 rise_transition 4e-11 fall_transition 1e-11}
        {cell_rise nan cell_fall 4e-11 rise_transition 3e-11 fall_transition 6e-11}
    }
} -returnCodes error -match glob -result *

# MAX_CAPACITANCE

test char-4.14 {the limiting row is the one that crosses lowest, in both orders} -body {
    set near {0.3 0.9 2.1}
    set far {0.2 0.4 0.6}
    set past {1.6 1.8 2.0}
    list [::wobbit::char::limiting_row {default_max_transition 1.5} {0.01 0.02 0.04} [list $near $far]] \
        [::wobbit::char::limiting_row {default_max_transition 1.5} {0.01 0.02 0.04} [list $far $near]] \
        [::wobbit::char::limiting_row {default_max_transition 1.5} {0.01 0.02 0.04} [list $near $past]] \
        [::wobbit::char::limiting_row {default_max_transition 1.5} {0.01 0.02 0.04} [list {0.2 0.45 0.6} $far]]
} -result {{0.3 0.9 2.1} {0.3 0.9 2.1} {1.6 1.8 2.0} {0.2 0.4 0.6}}

test char-4.15 {the limiting row still goes through max_capacitance's own checks} -body {
    set rows {{0.2 0.4 0.6} {0.3 0.5 1.0}}
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} \
        [::wobbit::char::limiting_row {default_max_transition 1.5} {0.01 0.02 0.04} $rows]
} -returnCodes error -match glob -result {*past the last grid load*}

test char-4.16 {rows that do not match the loads, no rows, or a garbled transition fail} -body {
    lmap rows {{{0.3 0.9}} {} {{0.3 x 2.1}}} {
        catch {::wobbit::char::limiting_row {default_max_transition 1.5} {0.01 0.02 0.04} $rows} message
        set message
    }
} -result {{a transition row does not match its 3 loads} {no transition rows to compare} {transition 'x' is not a number}}

test char-4.1 {max_capacitance between the bracketing loads} -body {
    # 0.02 + (1.5 - 0.9) * (0.04 - 0.02) / (2.1 - 0.9)
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} {0.3 0.9 2.1}
} -match relative -result 0.03

test char-4.2 {max_capacitance on a grid load} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} {0.3 1.5 2.1}
} -match relative -result 0.02

test char-4.3 {extrapolation to 1.09 times the last load passes} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02} {0.32 1.32}
} -match relative -result 0.0218

test char-4.4 {extrapolation to 1.11 times the last load fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02} {0.28 1.28}
} -returnCodes error -match glob -result {*past the last grid load*}

test char-4.5 {transition just under the limit at the smallest load passes} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02} {1.499 2.499}
} -match relative -result 0.01001

test char-4.6 {transition at the limit already at the smallest load fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02} {1.5 2.5}
} -returnCodes error -match glob -result {*already at the smallest load}

test char-4.7 {transition that stays flat fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02} {0.8 0.8}
} -returnCodes error -match glob -result {*does not grow*}

test char-4.8 {transition that falls at the last load fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} {0.3 0.9 0.8}
} -returnCodes error -match glob -result {*does not grow*}

test char-4.9 {transition that falls before the crossing fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} {1.0 0.9 1.6}
} -returnCodes error -match glob -result {*does not grow*}

test char-4.10 {more loads than transitions fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} {0.3 0.9}
} -returnCodes error -match glob -result {*row of at least two loads}

test char-4.11 {one load fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01} {0.3}
} -returnCodes error -match glob -result {*row of at least two loads}

test char-4.12 {transition that is not a number fails} -body {
    ::wobbit::char::max_capacitance {default_max_transition 1.5} {0.01 0.02 0.04} {0.3 abc 2.1}
} -returnCodes error -match glob -result *

test char-4.13 {facts without default_max_transition fail} -body {
    ::wobbit::char::max_capacitance {} {0.01 0.02} {0.3 0.9}
} -returnCodes error -match glob -result *default_max_transition*

# POINT DECKS

test char-5.1 {negative-unate point falls after the rising input} -body {
    lassign [point $falling_state] text point
    set expected [dict get $point expected]
    set edges {}
    dict for {input edge} [dict get $expected edges] {
        lappend edges $input [dict get $edge tag] [dict get $edge output] [dict keys [dict get $edge waves]]
    }
    list $edges [dict get $expected load]
} -result {{rise p3r fall {va vb} fall p3f rise va} 1e-14}

test char-5.2 {positive-unate point rises after the rising input} -body {
    lassign [point $rising_state] text point
    lmap input {rise fall} {dict get $point expected edges $input output}
} -result {rise fall}

test char-5.3 {side input is held at the rail from the first transient on} -body {
    lassign [point $falling_state] text point
    set wave [dict get $point expected edges rise waves vb]
    list [llength $wave] [lindex $wave 0] [lindex $wave 1] [lindex $wave 3] \
        [dict exists $point expected edges fall waves vb]
} -result {4 0 1.8 1.8 0}

test char-5.4 {each transient starts at the input level before its edge and takes its full ramp} -body {
    lassign [point $falling_state] text point
    set rise [dict get $point expected edges rise waves va]
    set fall [dict get $point expected edges fall waves va]
    # 0.1 ns x 0.5 x 100 / (80 - 20) and 0.1 ns x 0.5 x 100 / (90 - 10)
    list [lindex $rise 1] [lindex $fall 1] [lindex $rise end] [lindex $fall end] \
        [expr {abs(([lindex $rise 4] - [lindex $rise 2]) / 8.333333e-11 - 1) < 1e-5}] \
        [expr {abs(([lindex $fall 4] - [lindex $fall 2]) / 6.25e-11 - 1) < 1e-5}]
} -result {0 1.8 1.8 0 1 1}

test char-5.5 {measurements use the thresholds of their own edge} -body {
    lassign [point $falling_state] text point
    lsearch -all -inline -regexp [split $text \n] {^meas tran p3[rf]_(delay|slew)}
} -result {{meas tran p3r_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.72 fall=1} {meas tran p3r_slew trig v(y) val=1.62 fall=1 targ v(y) val=0.18 fall=1} {meas tran p3f_delay trig v(a) val=0.81 fall=1 targ v(y) val=0.99 rise=1} {meas tran p3f_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1}}

test char-5.5.1 {every transient is a tran of its own, and every read-back is freed after its echo} -body {
    lassign [point $falling_state] text point
    set lines [split $text \n]
    set lets [lmap line [lsearch -all -inline -regexp $lines {^let }] {lindex $line 1}]
    set unlets [lmap line [lsearch -all -inline -regexp $lines {^unlet }] {lindex $line 1}]
    list [llength [lsearch -all -regexp $lines {^tran }]] [llength [lsearch -all -regexp $lines {^destroy all$}]] \
        [expr {$lets eq $unlets}] [llength $lets]
} -result {2 2 1 5}

# Ramp 0.1 ns into half of max_load: the load's estimate is 0.75 ns and a
# fifth of it, over 40 steps, sets the step
test char-5.5.2 {the output edge estimated from the load sets the step} -body {
    set plan [::wobbit::char::edge_plan $facts 1e-10 2.5e-14 $max_load]
    list [expr {[dict get $plan step] / (0.999 * 0.15e-9 / 40)}] [expr {[dict get $plan stop] / 3.55e-9}]
} -match relative -result {1 1}

# Ramp 2.5 ns with no load: a twenty-fifth of the ramp over 40 steps
test char-5.5.3 {a slow ramp sets the step} -body {
    set plan [::wobbit::char::edge_plan $facts 2.5e-9 0 $max_load]
    expr {[dict get $plan step] / (0.999 * 0.1e-9 / 40)}
} -match relative -result 1

# Ramp 10 ps with no load: the edge estimate gives 10 fs, and a twentieth
# of the ramp holds the step at 0.5 ps; a ramp of 40 ps gives 2 ps, and 1.5 ps holds it
test char-5.5.4 {no step is set finer than 1.5 ps or a twentieth of the ramp} -body {
    lmap ramp {1e-11 4e-11} {
        expr {[dict get [::wobbit::char::edge_plan $facts $ramp 0 $max_load] step] / 0.999}
    }
} -match relative -result {5e-13 1.5e-12}

test char-5.6 {window grows with load} -body {
    set windows [lmap load {0 1e-14 2e-14 5e-14} {
        ::wobbit::char::window $facts 1e-10 $load $max_load
    }]
    lmap shorter [lrange $windows 0 end-1] longer [lrange $windows 1 end] {expr {$shorter < $longer}}
} -result {1 1 1}

test char-5.7 {window at half of max_load} -body {
    # 0.1 ns + 4 x 1.5 ns x 0.5 + 0.2 ns
    ::wobbit::char::window $facts 1e-10 2.5e-14 $max_load
} -match relative -result 3.3e-9

# POINT RESULTS

test char-6.1 {negative-unate point result} -body {
    lassign [point $falling_state] text point
    # Transitions are divided by the derate 0.5
    result_list [::wobbit::char::point_result $facts [values $point] $point]
} -match relative -result {5e-11 3e-11 1.2e-10 8e-11}

test char-6.2 {positive-unate point result} -body {
    lassign [point $rising_state] text point
    result_list [::wobbit::char::point_result $facts [values $point] $point]
} -match relative -result {3e-11 5e-11 8e-11 1.2e-10}

test char-6.3 {derate of 1 leaves the transitions as measured} -body {
    lassign [point $falling_state] text point
    set result [::wobbit::char::point_result [dict replace $facts slew_derate_from_library 1.0] [values $point] $point]
    list [dict get $result rise_transition] [dict get $result fall_transition]
} -match relative -result {6e-11 4e-11}

test char-6.4 {load that reads back differently in either transient fails} -body {
    list [outcome p3r_cload 1.001E-14] [outcome p3f_cload 1.001E-14]
} -result {error error}

test char-6.5 {load read back within 1e-5 passes} -body {
    list [outcome p3r_cload 1.00001E-14] [outcome p3f_cload 0.99999E-14]
} -result {ok ok}

test char-6.6 {source wave that reads back differently fails} -body {
    lassign [point $falling_state] text point
    set wave [lreplace [dict get $point expected edges fall waves va] 5 5 1.7]
    set values [dict replace [values $point] p3f_va $wave]
    ::wobbit::char::point_result $facts $values $point
} -returnCodes error -match glob -result {p3f: source va reads back as*}

test char-6.7 {source wave read back short fails} -body {
    lassign [point $falling_state] text point
    set values [dict replace [values $point] p3r_vb [lrange [dict get $point expected edges rise waves vb] 0 end-1]]
    ::wobbit::char::point_result $facts $values $point
} -returnCodes error -match glob -result {p3r: source vb reads back as*}

test char-6.8 {missing read-back fails} -body {
    lassign [point $falling_state] text point
    ::wobbit::char::point_result $facts [dict remove [values $point] p3r_vb] $point
} -returnCodes error -result {no read-back of p3r_vb}

# Rail 1.8 V, so 1 % is 18 mV. The output falls after the rising input.
test char-6.9 {output at the start of the falling output within 1 % of its rail} -body {
    list [outcome p3r_start 1.7822] [outcome p3r_start 1.7818] [outcome p3r_start 1.8182]
} -result {ok error error}

test char-6.10 {output at the start of the rising output within 1 % of its rail} -body {
    list [outcome p3f_start 0.0178] [outcome p3f_start 0.0182] [outcome p3f_start -0.0182]
} -result {ok error error}

test char-6.11 {output at the end of either transient within 1 % of its rail} -body {
    list [outcome p3f_end 1.7822] [outcome p3f_end 1.7818] [outcome p3f_end 1.8182] \
        [outcome p3r_end 0.0178] [outcome p3r_end 0.0182]
} -result {ok error error ok error}

test char-6.12 {every missing measurement fails} -body {
    lassign [point $falling_state] text point
    set passed {}
    foreach name [::wobbit::char::point_names p3] {
        set values [dict remove [values $point] $name]
        if {![catch {::wobbit::char::point_result $facts $values $point}]} {
            lappend passed $name
        }
    }
    list [llength [::wobbit::char::point_names p3]] $passed
} -result {8 {}}

test char-6.13 {every measurement that is not a number fails} -body {
    set passed {}
    foreach name [::wobbit::char::point_names p3] {
        if {[outcome $name abc] eq "ok" || [outcome $name {}] eq "ok"} {
            lappend passed $name
        }
    }
    set passed
} -result {}

test char-6.14 {delay that is NaN fails} -body {
    list [outcome p3r_delay nan] [outcome p3f_delay NaN]
} -result {error error}

test char-6.15 {transition that is zero or negative fails} -body {
    list [outcome p3r_slew 0] [outcome p3f_slew -1e-12] [outcome p3f_slew 1e-15]
} -result {error error ok}

test char-6.16 {check_points fails on the first bad point} -body {
    lassign [point $falling_state] text point
    ::wobbit::char::check_points $facts [list $point] [dict replace [values $point] p3f_end 0.9]
} -returnCodes error -match glob -result {p3f: output is at 0.9 V at the end*}

# SAME NUMBERS

test char-7.1 {same numbers in another format} -body {
    ::wobbit::char::same_numbers {5E-11 1.80000E+00 0} {5e-11 1.8 0}
} -result 1

test char-7.2 {numbers 1.9e-5 apart are the same, 2.1e-5 apart are not} -body {
    list [::wobbit::char::same_numbers {1.0} {1.000019}] [::wobbit::char::same_numbers {1.000021} {1.0}]
} -result {1 0}

test char-7.3 {lists of different length differ} -body {
    list [::wobbit::char::same_numbers {1 2} {1 2 3}] [::wobbit::char::same_numbers {} {1}]
} -result {0 0}

test char-7.4 {a word or NaN is never the same number} -body {
    lmap pair {{{1 x} {1 x}} {nan 1} {nan nan}} {
        expr {[catch {::wobbit::char::same_numbers {*}$pair} same] ? "error" : $same}
    }
} -match regexp -result {^(0|error) (0|error) (0|error)$}

# GRID POINTS

test char-8.1 {grid points of every state, and no more} -body {
    set states [::wobbit::char::arc_states "(!A1&!B1) | (!A2&!B1)" {A1 A2 B1}]
    set cell_interface [dict create inputs {A1 A2 B1} states $states]
    set points [::wobbit::char::grid_points $cell_interface {slew {0.01 1.5} load {0.001 0.01 0.1}}]
    list [llength $points] [lrange $points 0 3] [lindex $points end]
} -result {30 {{state 0 slew 0.01 load 0.001} {state 0 slew 0.01 load 0.01} {state 0 slew 0.01 load 0.1} {state 0 slew 1.5 load 0.001}} {state 4 slew 1.5 load 0.1}}

# The definition is set for each test and put back afterwards
proc ::char_test::chosen {definition candidates} {
    set kept $::wobbit::char::capacitance_definition
    set ::wobbit::char::capacitance_definition $definition
    set failed [catch {::wobbit::char::chosen_capacitance $candidates} result]
    set ::wobbit::char::capacitance_definition $kept
    return [list $failed $result]
}

test char-8.2 {the chosen definition gives both edges of every pin} -body {
    set candidates {A {full_swing {rise 4 fall 4.1} reference_driver {rise 3.7 fall 3.2}}
                    B {full_swing {rise 3 fall 3.1} reference_driver {rise 2.8 fall 2.4}}}
    list [chosen reference_driver $candidates] [chosen full_swing $candidates]
} -result {{0 {A {rise 3.7 fall 3.2} B {rise 2.8 fall 2.4}}} {0 {A {rise 4 fall 4.1} B {rise 3 fall 3.1}}}}

test char-8.3 {a pin without the chosen definition fails} -body {
    chosen reference_driver {A {full_swing {rise 4 fall 4.1}}}
} -result {1 {pin A has no reference_driver capacitance}}

# MODEL SECTION

proc ::char_test::model_library {name text} {
    set folder [file join $::wobbit_root build tests char models]
    file mkdir [file join $folder corners]
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [list $folder $path]
}

test char-9.1 {a model section gives its parameters and its includes made absolute, and no other section} -body {
    lassign [model_library combined.lib "* made up\n.lib ff\n.param corner=2\n.endl ff\n.lib tt\n.param corner=1\n\n* fets\n.include corners/tt.spice\n.include \"fets.spice\"\n.endl tt\n"] folder path
    string map [list $folder FOLDER] [::wobbit::char::models_text tt $path]
} -result ".param corner=1\n.include \"FOLDER/corners/tt.spice\"\n.include \"FOLDER/fets.spice\""

test char-9.2 {a missing section, a section without .endl, another card in it or a missing library fails} -body {
    set results {}
    foreach {name text process} [list none.lib ".lib ff\n.endl ff\n" tt open.lib ".lib tt\n.param corner=1\n" tt \
            card.lib ".lib tt\n.model n nmos\n.endl tt\n" tt] {
        lassign [model_library $name $text] folder path
        catch {::wobbit::char::models_text $process $path} message
        lappend results [string map [list $folder FOLDER] $message]
    }
    catch {::wobbit::char::models_text tt [file join $folder nokit.lib]} message
    lappend results [string map [list $folder FOLDER] $message]
} -result {{FOLDER/none.lib has no section tt ended by .endl} {FOLDER/open.lib has no section tt ended by .endl} {FOLDER/card.lib line 2: '.model n nmos' in section tt is neither .param nor .include} {the kit's model library FOLDER/nokit.lib is missing}}

test char-9.3 {the kit's tt section gives the same operating point as the .lib card} -body {
    set folder [file join $::wobbit_root build tests char models_op]
    file delete -force $folder
    file mkdir $folder
    set results {}
    foreach {name models} [list lib [format {.lib "%s" tt} [::wobbit::char::kit_models]] section [::wobbit::char::models_text tt]] {
        set deck [join [list "* wobbit model section test" $models [format {.include "%s"} [::wobbit::char::kit_netlist]] \
            ".temp 25" "VPWR vpwr 0 1.8" "vin in 0 0.9" "X1 in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1" \
            .control "set num_threads=1" op "print v(out)" .endc .end] \n]
        set job [dict create name char_models_$name deck $deck\n expect {v(out)}]
        lappend results [dict get [::wobbit::spice::run_jobs [list $job] $folder 1] char_models_$name v(out)]
    }
    expr {[lindex $results 0] == [lindex $results 1] ? "same" : $results}
} -result same

}

namespace eval ::char_test {
    variable kit_file [::wobbit::header::kit_library tt_025C_1v80]
}

# Runs the points of CELL_INTERFACE in one ngspice session with no check and
# returns what point_result says of each, "ok" or its error.
proc ::char_test::judged_run {facts cell_interface points name} {
    set build [file join $::wobbit_root build tests char]
    lassign [::wobbit::char::deck $facts $cell_interface $points 0.05e-12 $name] job checked
    set outputs [::wobbit::spice::run_jobs [list $job] $build 1]
    set outcomes {}
    foreach point $checked {
        if {[catch {::wobbit::char::point_result $facts [dict get $outputs $name] $point} message]} {
            lappend outcomes [regsub {^p\d+: } $message ""]
        } else {
            lappend outcomes ok
        }
    }
    return $outcomes
}

namespace eval ::char_test {

# SENSES IN NGSPICE

test char-8.1 {xnor2_1 has four arc-states, and a copy with the senses swapped fails its run} -body {
    set kit [::wobbit::liberty::read $kit_file]
    set facts [::wobbit::header::facts $kit]
    set xnor [::wobbit::char::interface $kit sky130_fd_sc_hd__xnor2_1]
    set states [dict get $xnor states]
    set swapped [lmap state $states {
        dict replace $state sense [expr {[dict get $state sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    }]
    set outcomes {}
    foreach name {xnor2_1_senses xnor2_1_swapped} group [list $states $swapped] {
        set points {}
        foreach state $group {
            lappend points [dict create tag p[llength $points] state $state slew 0.1 load 0.005]
        }
        if {[catch {::char_test::judged_run $facts $xnor $points $name} outcome]} {
            set outcome [lindex [split $outcome \n] end]
        }
        lappend outcomes $outcome
    }
    list [lmap state $states {::wobbit::char::state_text $state}] {*}$outcomes
} -match glob -result {{{A (negative_unate) with B=0} {A (positive_unate) with B=1} {B (negative_unate) with A=0} {B (positive_unate) with A=1}} {ok ok ok ok} {xnor2_1_swapped: Error: measure  p0r_delay  trig(TARG) : out of interval*}}
}

# LIBERTY OF SIDE STATES

# A made-up a21oi cell on a 2 x 2 grid. Every value of the results is
# STATE.POINT as a number: state 2 (B1 at A1A2 = 00) has the slowest
# cell_rise at the first two points and state 4 (10) at the last two, and
# state 3 (01) the slowest cell_fall at every point. Every transition
# differs, so that a transition taken from the wrong state shows.
namespace eval ::char_test {
    variable side_grid {slew {0.01 1.5} load {0.001 0.1}}
}

proc ::char_test::side_interface {} {
    set pins {}
    foreach pin {A1 A2 B1} {
        lappend pins [::wobbit::liberty::group pin $pin [list [::wobbit::liberty::simple direction input]]]
    }
    lappend pins [::wobbit::liberty::group pin Y [list [::wobbit::liberty::simple direction output] \
        [::wobbit::liberty::simple function "!((A1&A2) | B1)" 1]]]
    set library [::wobbit::liberty::group library x [list [::wobbit::liberty::group cell wobbit_a21oi $pins]]]
    return [::wobbit::char::interface $library wobbit_a21oi]
}

proc ::char_test::side_results {} {
    set rises {{0.1 0.1 0.1 0.1} {0.1 0.1 0.1 0.1} {0.50 0.51 0.40 0.41} {0.30 0.31 0.32 0.33} {0.45 0.46 0.52 0.53}}
    set falls {{0.1 0.1 0.1 0.1} {0.1 0.1 0.1 0.1} {0.20 0.21 0.22 0.23} {0.60 0.61 0.62 0.63} {0.25 0.26 0.27 0.28}}
    set results {}
    foreach rise $rises fall $falls state {0 1 2 3 4} {
        foreach rise_delay $rise fall_delay $fall point {0 1 2 3} {
            # The last slew row must cross default_max_transition within the grid
            set edge [expr {$point < 2 ? 0.2 : ($point == 2 ? 0.3 : 1.6)}]
            lappend results [dict create cell_rise [expr {$rise_delay * 1e-9}] cell_fall [expr {$fall_delay * 1e-9}] \
                rise_transition [expr {($edge + 0.01 * $state) * 1e-9}] \
                fall_transition [expr {($edge + 0.001 * $state) * 1e-9}]]
        }
    }
    return $results
}

# The timing groups of B1 in the cell group written from the results, each
# as its when, its sdf_cond and its four tables' values
proc ::char_test::side_groups {} {
    variable facts
    variable side_grid
    set cell_interface [side_interface]
    set candidates [dict create]
    foreach pin {A1 A2 B1} {
        dict set candidates $pin fitted {rise 0.002 fall 0.003}
    }
    set measured [::wobbit::char::tables $facts $cell_interface $side_grid [side_results] $candidates]
    set cell [::wobbit::char::cell_group $cell_interface $measured]
    set library [::wobbit::liberty::group library x [list [::wobbit::char::template_group wobbit_a21oi $side_grid] $cell]]
    set written [::wobbit::liberty::parse [::wobbit::liberty::write $library] side]
    set groups {}
    foreach timing [::wobbit::liberty::children [::wobbit::liberty::child [::wobbit::liberty::child $written cell wobbit_a21oi] pin Y] timing] {
        if {[string trim [::wobbit::liberty::attribute $timing related_pin] \"] ne "B1"} {
            continue
        }
        set tables [lmap quantity {cell_rise cell_fall rise_transition fall_transition} {
            join [dict get [::wobbit::liberty::table [lindex [::wobbit::liberty::children $timing $quantity] 0]] values]
        }]
        lappend groups [list [string trim [::wobbit::liberty::attribute $timing when ""] \"] \
            [string trim [::wobbit::liberty::attribute $timing sdf_cond ""] \"] {*}$tables]
    }
    return $groups
}

namespace eval ::char_test {

test char-10.1 {an arc of three side states is written as the slowest state without when and each state with its when and sdf_cond} -body {
    join [side_groups] \n
} -result {{} {} {0.5 0.51 0.52 0.53} {0.6 0.61 0.62 0.63} {0.22 0.22 0.34 1.64} {0.203 0.203 0.303 1.603}
!A1&!A2 {A1 == 1'b0 && A2 == 1'b0} {0.5 0.51 0.4 0.41} {0.2 0.21 0.22 0.23} {0.22 0.22 0.32 1.62} {0.202 0.202 0.302 1.602}
!A1&A2 {A1 == 1'b0 && A2 == 1'b1} {0.3 0.31 0.32 0.33} {0.6 0.61 0.62 0.63} {0.23 0.23 0.33 1.63} {0.203 0.203 0.303 1.603}
A1&!A2 {A1 == 1'b1 && A2 == 1'b0} {0.45 0.46 0.52 0.53} {0.25 0.26 0.27 0.28} {0.24 0.24 0.34 1.64} {0.204 0.204 0.304 1.604}}

test char-10.2 {an arc of one side state has a single group without when} -body {
    variable facts
    variable side_grid
    set cell_interface [side_interface]
    set candidates [dict create A1 {fitted {rise 0.002 fall 0.003}} A2 {fitted {rise 0.002 fall 0.003}} \
        B1 {fitted {rise 0.002 fall 0.003}}]
    set measured [::wobbit::char::tables $facts $cell_interface $side_grid [side_results] $candidates]
    set output [::wobbit::char::pin_group $cell_interface $measured \
        [::wobbit::liberty::group pin Y {}] {}]
    lmap timing [::wobbit::liberty::children $output timing] {
        list [::wobbit::liberty::attribute $timing related_pin] [::wobbit::liberty::attribute $timing when ""]
    }
} -result {{A1 {}} {A2 {}} {B1 {}} {B1 !A1&!A2} {B1 !A1&A2} {B1 A1&!A2}}

test char-10.3 {side states as when and as sdf_cond} -body {
    list [::wobbit::char::when_text {A1 0 A2 1}] [::wobbit::char::sdf_cond_text {A1 0 A2 1}] \
        [::wobbit::char::when_text {B 1}] [::wobbit::char::sdf_cond_text {B 1}]
} -result {!A1&A2 {A1 == 1'b0 && A2 == 1'b1} B {B == 1'b1}}

}
