package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::scale

namespace eval ::scale_test {
    variable corner tt_025C_1v80
    variable context ""
    variable inv sky130_fd_sc_hd__inv_1
}

proc ::scale_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want) + 1e-12} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::scale_test::near

proc ::scale_test::folder {name} {
    set path [file join $::wobbit_root build tests scale $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc ::scale_test::failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# The written library, its per-state libraries and the sensitivities, read
# once for the tests that need the build
proc ::scale_test::context {} {
    variable context
    if {$context eq ""} {
        set context [::wobbit::scale::context]
    }
    return $context
}

# A 3 x 3 coefficient table whose corners all differ, on axes like a sub-grid's
proc ::scale_test::coefficients {axes} {
    ::wobbit::scale::mapped [dict create index_1 {0.01 0.1 1.5} index_2 {0.0005 0.005 0.14} \
        values {{1.0 2.0 3.0} {4.0 6.0 9.0} {10.0 15.0 30.0}}] $axes
}

# Bilinear value on the four corners of one interval at fractions T and U
proc ::scale_test::bilinear {y00 y01 y10 y11 t u} {
    expr {(1 - $t) * (1 - $u) * $y00 + (1 - $t) * $u * $y01 + $t * (1 - $u) * $y10 + $t * $u * $y11}
}

# A one-cell library group with a single arc whose four tables hold VALUE ns
# at every entry, for the check's judgement
proc ::scale_test::flat_cell {value} {
    set tables {}
    foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
        lappend tables [::wobbit::liberty::table_group $quantity flat {0.01 1.5} {0.001 0.1} \
            [list [list $value $value] [list $value $value]]]
    }
    set timing [::wobbit::liberty::group timing {} [concat [list [::wobbit::liberty::simple related_pin A 1] \
        [::wobbit::liberty::simple timing_sense negative_unate]] $tables]]
    set pin [::wobbit::liberty::group pin Y [list [::wobbit::liberty::simple direction output] $timing]]
    return [::wobbit::liberty::group cell sky130_fd_sc_hd__inv_1 [list $pin]]
}

proc ::scale_test::judged {model direct} {
    set cell_interface [dict create name sky130_fd_sc_hd__inv_1 output Y \
        states [list [dict create pin A side {} sense negative_unate]]]
    set result [dict create cell_rise [expr {$direct * 1e-9}] cell_fall [expr {$direct * 1e-9}] \
        rise_transition [expr {$direct * 1e-9}] fall_transition [expr {$direct * 1e-9}]]
    set entries [::wobbit::unseen::judge_entries {time_unit 1e-9} $cell_interface [flat_cell $model] \
        [list [list {A negative_unate} 0.1 0.01]] [list $result]]
    ::wobbit::scale::misses $entries
}

proc ::scale_test::entry {cell ratio} {
    dict create cell $cell arc "A negative_unate" quantity cell_rise slew 0.1 load 0.01 model 0.01 direct 0.01 \
        error 0.0 ratio $ratio
}

namespace eval ::scale_test {

# OFFSETS AND NAMES

test scale-1.1 {offsets of 60 mV on either side are taken, 60.001 mV is refused} -body {
    list [::wobbit::scale::offset 60 dVtn] [::wobbit::scale::offset -60.000 dVtp] \
        [failure {::wobbit::scale::offset 60.001 dVtn}] [failure {::wobbit::scale::offset -60.001 dVtp}]
} -result {60.0 -60.0 {dVtn 60.001 mV lies beyond 60 mV, the range the sensitivities were fitted over} {dVtp -60.001 mV lies beyond 60 mV, the range the sensitivities were fitted over}}

test scale-1.2 {an offset given as text is refused} -body {
    lmap value {ten 1e "" nan inf 0x10 {1 2}} {failure {::wobbit::scale::offset $value dVtn}}
} -result {{dVtn 'ten' is not an offset in mV} {dVtn '1e' is not an offset in mV} {dVtn '' is not an offset in mV} {dVtn 'nan' is not an offset in mV} {dVtn 'inf' is not an offset in mV} {dVtn '0x10' is not an offset in mV} {dVtn '1 2' is not an offset in mV}}

test scale-1.3 {a die name that is no folder name, starts with a dash or is the corner is refused} -body {
    list [::wobbit::scale::die_name w1-d07] [::wobbit::scale::die_name check_0_p60] \
        {*}[lmap name {{} -x .hidden a/b {a b} tt_025C_1v80} {expr {[catch {::wobbit::scale::die_name $name}] ? "refused" : "taken"}}]
} -result {w1-d07 check_0_p60 refused refused refused refused refused refused}

test scale-1.4 {check dies are named by their offsets} -body {
    lmap offset $::wobbit::scale::checks {::wobbit::scale::check_name {*}$offset}
} -result {check_p17_m11 check_m19_p14 check_p45_m52 check_0_p60 check_p60_p60}

# INTERPOLATION OF THE COEFFICIENTS

test scale-2.1 {linear axes: off the sub-grid in both axes, in the first and in the last interval} -body {
    set table [coefficients {linear linear}]
    list [::wobbit::scale::interpolate $table 0.05 0.002] [::wobbit::scale::interpolate $table 0.8 0.08] \
        [::wobbit::scale::interpolate $table 0.05 0.08] [::wobbit::scale::interpolate $table 0.8 0.002]
} -match near -result [list \
    [::scale_test::bilinear 1.0 2.0 4.0 6.0 [expr {0.04 / 0.09}] [expr {0.0015 / 0.0045}]] \
    [::scale_test::bilinear 6.0 9.0 15.0 30.0 [expr {0.7 / 1.4}] [expr {0.075 / 0.135}]] \
    [::scale_test::bilinear 2.0 3.0 6.0 9.0 [expr {0.04 / 0.09}] [expr {0.075 / 0.135}]] \
    [::scale_test::bilinear 4.0 6.0 10.0 15.0 [expr {0.7 / 1.4}] [expr {0.0015 / 0.0045}]]]

test scale-2.2 {logarithmic axes: the same points at fractions of the logarithms} -body {
    set table [coefficients {logarithmic logarithmic}]
    list [::wobbit::scale::interpolate $table 0.05 0.002] [::wobbit::scale::interpolate $table 0.8 0.08]
} -match near -result [list \
    [::scale_test::bilinear 1.0 2.0 4.0 6.0 [expr {log(5.0) / log(10.0)}] [expr {log(4.0) / log(10.0)}]] \
    [::scale_test::bilinear 6.0 9.0 15.0 30.0 [expr {log(8.0) / log(15.0)}] [expr {log(16.0) / log(28.0)}]]]

test scale-2.3 {one axis linear and one logarithmic} -body {
    list [::wobbit::scale::interpolate [coefficients {linear logarithmic}] 0.8 0.002] \
        [::wobbit::scale::interpolate [coefficients {logarithmic linear}] 0.8 0.002]
} -match near -result [list \
    [::scale_test::bilinear 4.0 6.0 10.0 15.0 [expr {0.7 / 1.4}] [expr {log(4.0) / log(10.0)}]] \
    [::scale_test::bilinear 4.0 6.0 10.0 15.0 [expr {log(8.0) / log(15.0)}] [expr {0.0015 / 0.0045}]]]

test scale-2.4 {the sub-grid's own points and corners give its values} -body {
    set table [coefficients {logarithmic logarithmic}]
    list [::wobbit::scale::interpolate $table 0.01 0.0005] [::wobbit::scale::interpolate $table 1.5 0.14] \
        [::wobbit::scale::interpolate $table 0.1 0.005] [::wobbit::scale::interpolate $table 1.5 0.0005]
} -match near -result {1.0 30.0 6.0 10.0}

test scale-2.5 {a point outside the sub-grid is refused, never extrapolated} -body {
    set table [coefficients {linear linear}]
    list [failure {::wobbit::scale::interpolate $table 1.501 0.01}] \
        [failure {::wobbit::scale::interpolate $table 0.1 0.000499}] \
        [failure {::wobbit::scale::interpolate $table 0.1 abc}]
} -result {{slew '1.501' lies outside the sensitivity grid, 0.01 to 1.5} {load '0.000499' lies outside the sensitivity grid, 0.0005 to 0.14} {load 'abc' lies outside the sensitivity grid, 0.0005 to 0.14}}

test scale-2.6 {an unknown axis and a logarithmic axis at zero are refused} -body {
    list [failure {::wobbit::scale::axis_point 0.1 cubic}] [failure {::wobbit::scale::axis_point 0 logarithmic}]
} -result {{axis 'cubic' is neither linear nor logarithmic} {a logarithmic axis has no point at 0}}

# SENSITIVITY FILES

test scale-3.1 {a missing sensitivity file fails and names the command that writes it} -body {
    set path [file join [folder missing] nothing.sens]
    string map [list $path FILE] [failure {::wobbit::scale::read_sensitivities $path}]
} -result {sensitivity file FILE is missing (bin/wobbit sens writes it)}

test scale-3.2 {a garbled sensitivity file fails with its line} -body {
    set path [file join [folder garbled] garbled.sens]
    set good "sky130_fd_sc_hd__inv_1 A negative_unate - cell_rise 0.01 0.0005 0.1 -0.2 0 0 0"
    set result {}
    foreach text [list "$good\n[string map {-0.2 -O.2} $good]\n" "$good\n[lrange $good 0 end-1]\n" "# nothing\n"] {
        ::wobbit::spice::write_text $path $text
        lappend result [string map [list $path FILE] [failure {::wobbit::scale::read_sensitivities $path}]]
    }
    set result
} -result {{FILE line 2: '-O.2' is not a number} {FILE line 2: 11 fields, not 12} {sensitivity file FILE holds no sensitivity}}

test scale-3.3 {an arc-state missing from the sensitivities fails with its name} -body {
    set entries [list [dict create cell inv_1 pin A sense negative_unate side - quantity cell_rise \
        slew 0.01 load 0.0005 coefficients {0.1 0.2 0 0 0}]]
    set state [dict create pin A side {} sense negative_unate]
    list [failure {::wobbit::scale::coefficient_tables $entries {name sky130_fd_sc_hd__nand2_2} \
        [dict create pin A side {B 1} sense negative_unate] cell_rise {linear linear}}] \
        [failure {::wobbit::scale::coefficient_tables $entries {name sky130_fd_sc_hd__inv_1} $state cell_fall {linear linear}}]
} -result {{no sensitivity of sky130_fd_sc_hd__nand2_2 A with B=1 for cell_rise} {no sensitivity of sky130_fd_sc_hd__inv_1 A with - for cell_fall}}

# DIE TABLES ON THE WRITTEN LIBRARY

test scale-4.1 {hand calculation: one inv_1 cell_fall entry off the sub-grid at (+17, -11) mV} -body {
    set context [context]
    set plan [dict get $context plans $inv]
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set row 5
    set column 7
    set slew [lindex $slews $row]
    set load [lindex $loads $column]

    # Coefficients interpolated here straight from the sensitivity file, on the scaler's axes
    set entries [::wobbit::rings::read_sens [file join $::wobbit_root build sens $corner.sens]]
    lassign $::wobbit::scale::axes slew_axis load_axis
    set coefficients {}
    foreach position {0 1 2 3 4} {
        set table [::wobbit::rings::sens_table $entries $inv A - cell_fall $position]
        set mapped [dict create index_1 [lmap value [dict get $table index_1] {::wobbit::scale::axis_point $value $slew_axis}] \
            index_2 [lmap value [dict get $table index_2] {::wobbit::scale::axis_point $value $load_axis}] \
            values [dict get $table values]]
        lappend coefficients [::wobbit::liberty::interpolate $mapped [::wobbit::scale::axis_point $slew $slew_axis] \
            [::wobbit::scale::axis_point $load $load_axis]]
    }
    lassign $coefficients a b c d e
    set n 17.0
    set p -11.0
    set change [expr {$a * $n + $b * $p + $c * $n * $n + $d * $p * $p + $e * $n * $p}]

    set group [::wobbit::liberty::child [dict get $context library] cell $inv]
    set nominal [::wobbit::liberty::interpolate [::wobbit::unseen::timing_table $group A negative_unate cell_fall] $slew $load]
    set die [::wobbit::scale::die_cell [dict get $context facts] $plan $n $p]
    set value [lindex [dict get $die tables {A negative_unate} cell_fall] $row $column]
    set subgrid [::wobbit::rings::sens_table $entries $inv A - cell_fall 0]
    list [expr {abs(($value - $nominal) * 1e3 - $change) < 1e-6}] [expr {abs($change) > 0.1}] \
        [expr {$slew ni [dict get $subgrid index_1]}] [expr {$load ni [dict get $subgrid index_2]}]
} -result {1 1 1 1}

test scale-4.2 {direction: (0, +60) mV speeds every inv_1 cell_rise entry and (+60, 0) mV slows every cell_fall entry} -body {
    set context [context]
    set plan [dict get $context plans $inv]
    set group [::wobbit::liberty::child [dict get $context library] cell $inv]
    set faster [::wobbit::scale::die_cell [dict get $context facts] $plan 0 60]
    set slower [::wobbit::scale::die_cell [dict get $context facts] $plan 60 0]
    set result {}
    foreach die [list $faster $slower] quantity {cell_rise cell_fall} sign {-1 1} {
        set nominal [dict get [::wobbit::unseen::timing_table $group A negative_unate $quantity] values]
        set wrong 0
        foreach old_row $nominal new_row [dict get $die tables {A negative_unate} $quantity] {
            foreach old $old_row new $new_row {
                if {$sign * ($new - $old) <= 0} {
                    incr wrong
                }
            }
        }
        lappend result $wrong
    }
    set result
} -result {0 0}

test scale-4.3 {the die at (0, 0) mV writes the nominal tables and max_capacitance} -body {
    set context [context]
    set path [file join [folder nominal] wobbit__zero.lib]
    ::wobbit::scale::write_die $context zero 0 0 $path
    set die [::wobbit::liberty::read $path]
    set differences 0
    foreach cell [dict keys [dict get $context plans]] {
        set old [::wobbit::liberty::child [dict get $context library] cell $cell]
        set new [::wobbit::liberty::child $die cell $cell]
        incr differences [expr {![string equal $old $new]}]
    }
    list $differences [::wobbit::liberty::name $die] [::wobbit::liberty::attribute $die comment]
} -result {0 wobbit__tt_025C_1v80__zero {die zero of wobbit__tt_025C_1v80: dVtn +0.000 mV, dVtp +0.000 mV}}

test scale-4.4 {a21oi_2 B1 takes the slowest side state of the die at each entry} -body {
    set context [context]
    set plan [dict get $context plans sky130_fd_sc_hd__a21oi_2]
    set die [::wobbit::scale::die_cell [dict get $context facts] $plan 45 -52]
    set members [dict get $plan arcs {B1 negative_unate}]
    set wrong 0
    foreach quantity {cell_rise cell_fall} transition {rise_transition fall_transition} {
        set table [dict get $die tables {B1 negative_unate} $quantity]
        set slews [dict get $plan slews]
        for {set row 0} {$row < [llength $slews]} {incr row} {
            for {set column 0} {$column < [llength [dict get $plan loads]]} {incr column} {
                set values [lmap member $members {lindex [dict get $die states $member $quantity] $row $column}]
                set largest [tcl::mathfunc::max {*}$values]
                set chosen [lindex $members [lsearch -exact $values $largest]]
                if {[lindex $table $row $column] != $largest
                        || [lindex [dict get $die tables {B1 negative_unate} $transition] $row $column]
                           != [lindex [dict get $die states $chosen $transition] $row $column]} {
                    incr wrong
                }
            }
        }
    }
    list [llength $members] $wrong
} -result {3 0}

test scale-4.11 {each B1 side state's group of a die library holds that state's die tables, and the group without when the slowest} -body {
    set context [context]
    set cell sky130_fd_sc_hd__a21oi_2
    set plan [dict get $context plans $cell]
    set die [::wobbit::scale::die_cell [dict get $context facts] $plan 45 -52]
    set library [::wobbit::scale::context_library $context w2 45 -52]
    set output [::wobbit::liberty::child [::wobbit::liberty::child $library cell $cell] pin Y]
    set found {}
    foreach timing [::wobbit::liberty::children $output timing] {
        if {[string trim [::wobbit::liberty::attribute $timing related_pin] \"] ne "B1"} {
            continue
        }
        set when [string trim [::wobbit::liberty::attribute $timing when ""] \"]
        set wanted [dict get $die tables {B1 negative_unate}]
        foreach member [dict get $plan arcs {B1 negative_unate}] {
            if {[dict get $plan states $member when] eq $when} {
                set wanted [dict get $die states $member]
            }
        }
        set worst 0.0
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            set values [dict get [::wobbit::liberty::table [lindex [::wobbit::liberty::children $timing $quantity] 0]] values]
            foreach row $values wanted_row [dict get $wanted $quantity] {
                foreach value $row other $wanted_row {
                    set worst [expr {max($worst, abs($value - $other) / abs($other))}]
                }
            }
        }
        lappend found [list $when [expr {$worst < 1e-6}]]
    }
    set found
} -result {{{} 1} {!A1&!A2 1} {!A1&A2 1} {A1&!A2 1}}

test scale-4.13 {a library value and a per-state value agree within 1e-6 of the larger and no further, in both orders} -body {
    lmap pair {{1.0 1.0000009} {1.0000009 1.0} {1.0 1.0000011} {1.0000011 1.0}} {::wobbit::scale::same_value {*}$pair}
} -result {1 1 0 0}

# Two side states of one arc, each with tables of its own
test scale-4.14 {a group takes the die tables of the state its when names, the group without when the arc's, and an unknown when fails} -body {
    set plan [dict create cell made_up arcs {{B negative_unate} {1 2}} \
        states {1 {when !A} 2 {when A}}]
    set die [dict create tables {{B negative_unate} slowest} states {1 first 2 second}]
    set found [lmap when {"" A !A} {::wobbit::scale::die_timing_tables $plan $die {B negative_unate} $when}]
    lappend found [failure {::wobbit::scale::die_timing_tables $plan $die {B negative_unate} C}]
} -result {slowest second first {made_up B (negative_unate) has no side state for when C}}

test scale-4.12 {a library whose side-state group disagrees with the per-state library fails} -body {
    set context [context]
    set cell sky130_fd_sc_hd__a21oi_2
    set text [::wobbit::spice::read_text [::wobbit::build::library_path $corner]]
    set start [string first {when : "!A1&A2"} $text]
    regexp -start $start -indices {values \("([0-9.e-]+),} $text -> span
    set first [string range $text {*}$span]
    set changed [string replace $text {*}$span [expr {$first * 1.01}]]
    set group [::wobbit::liberty::child [::wobbit::liberty::parse $changed changed] cell $cell]
    set state_cell [::wobbit::liberty::child [::wobbit::liberty::read [::wobbit::build::state_path $corner $cell]] cell $cell]
    set entries [::wobbit::rings::read_sens [file join $::wobbit_root build sens $corner.sens]]
    failure {::wobbit::scale::cell_plan [dict get $context interfaces $cell] $group $state_cell $entries {linear linear}}
} -match glob -result {sky130_fd_sc_hd__a21oi_2 B1 (negative_unate) when !A1&A2 cell_rise at 0.01 and 0.0005 is * in the library, but its arc-state in the per-state library gives *}

test scale-4.5 {a per-state library that disagrees with the library fails} -body {
    set context [context]
    set cell $inv
    set cell_interface [dict get $context interfaces $cell]
    set group [::wobbit::liberty::child [dict get $context library] cell $cell]
    set text [::wobbit::spice::read_text [::wobbit::build::state_path $corner $cell]]
    regexp {values \("([0-9.e-]+),} $text -> first
    set changed [::wobbit::liberty::child [::wobbit::liberty::parse \
        [string map [list "values (\"$first," "values (\"[expr {$first * 1.01}],"] $text]] cell $cell]
    set entries [::wobbit::rings::read_sens [file join $::wobbit_root build sens $corner.sens]]
    failure {::wobbit::scale::cell_plan $cell_interface $group $changed $entries {linear linear}}
} -match glob -result {sky130_fd_sc_hd__inv_1 A (negative_unate) cell_rise at 0.01 and 0.0005 is * in the library, but the slowest arc-state of the per-state library gives *}

test scale-4.6 {the die at (+60, -60) mV, which slows both edges of inv_1, lowers max_capacitance, and (0, 0) mV keeps it} -body {
    set context [context]
    set plan [dict get $context plans $inv]
    set group [::wobbit::liberty::child [dict get $context library] cell $inv]
    set nominal [::wobbit::liberty::attribute [::wobbit::liberty::child $group pin Y] max_capacitance]
    set zero [::wobbit::scale::die_cell [dict get $context facts] $plan 0 0]
    set moved [::wobbit::scale::die_cell [dict get $context facts] $plan 60 -60]
    list [expr {abs([dict get $zero max_capacitance] - $nominal) < 1e-6 * $nominal}] \
        [expr {[dict get $moved max_capacitance] < $nominal}]
} -result {1 1}

# A plan of one made-up cell of one arc-state on a 2 x 2 grid, every
# nominal value VALUE ns at the smaller load and ten times that at the
# larger, and every change a n + b p ps
proc ::scale_test::made_up_plan {value a b} {
    set nominal [dict create]
    set coefficients [dict create]
    set large [expr {10.0 * $value}]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        dict set nominal $quantity [list [list $value $large] [list $value $large]]
        dict set coefficients $quantity [lrepeat 2 [lrepeat 2 [list $a $b 0.0 0.0 0.0]]]
    }
    dict create cell made_up slews {0.01 1.5} loads {0.001 0.1} arcs {{A negative_unate} 0} \
        states [dict create 0 [dict create nominal $nominal coefficients $coefficients]]
}

test scale-4.7 {hand calculation on a made-up cell: each entry moves by a n + b p ps} -body {
    # 0.2 ns plus 0.5 x 20 - 0.25 x 40 = 0 ps at (20, 40) mV, and plus 10 ps at (20, 0) mV
    set facts {time_unit 1e-9 default_max_transition 1.5}
    lmap offset {{20 40} {20 0}} {
        set die [::wobbit::scale::die_cell $facts [made_up_plan 0.2 0.5 -0.25] {*}$offset]
        lindex [dict get $die tables {A negative_unate} cell_rise] 1 0
    }
} -match near -result {0.2 0.21}

test scale-4.8 {a change that makes a transition of the die zero or negative fails} -body {
    set facts {time_unit 1e-9 default_max_transition 1.5}
    failure {::wobbit::scale::die_cell $facts [made_up_plan 0.005 -0.5 0.0] 20 0}
} -result {made_up state 0: a rise_transition of the die at (20, 0) mV is not positive}

test scale-4.9 {a per-state library without a timing group of an arc-state fails with its name} -body {
    set context [context]
    set cell sky130_fd_sc_hd__a21oi_2
    set text [::wobbit::spice::read_text [::wobbit::build::state_path $corner $cell]]
    set cut [::wobbit::liberty::child [::wobbit::liberty::parse [string map {"!A1&A2" "!A1&!A2"} $text]] cell $cell]
    set entries [::wobbit::rings::read_sens [file join $::wobbit_root build sens $corner.sens]]
    failure {::wobbit::scale::cell_plan [dict get $context interfaces $cell] \
        [::wobbit::liberty::child [dict get $context library] cell $cell] $cut $entries {linear linear}}
} -result {the per-state library of sky130_fd_sc_hd__a21oi_2 has no timing group of B1 (negative_unate) with A1=0 A2=1}

test scale-4.10 {the comment names the die and its offsets, replaces an older one, and stands first without delay_model} -body {
    set context [context]
    set library [dict get $context library]
    set older [::wobbit::liberty::set_attribute $library comment "an older comment" 1]
    set bare [::wobbit::liberty::remove_attribute $older delay_model]
    lmap header [list $older $bare] {
        set die [::wobbit::scale::die_library [dict get $context facts] $header [dict get $context plans] 17 -11 w1]
        set comments [lmap statement [dict get $die body] {
            expr {[dict get $statement kind] eq "simple" && [dict get $statement name] eq "comment" ? [dict get $statement value] : [continue]}
        }]
        list [::wobbit::liberty::name $die] $comments [expr {[lsearch -exact [lmap statement [dict get $die body] {
            expr {[dict get $statement kind] eq "simple" ? [dict get $statement name] : ""}
        }] comment]}]
    }
} -result {{wobbit__tt_025C_1v80__w1 {{die w1 of wobbit__tt_025C_1v80: dVtn +17.000 mV, dVtp -11.000 mV}} 2} {wobbit__tt_025C_1v80__w1 {{die w1 of wobbit__tt_025C_1v80: dVtn +17.000 mV, dVtp -11.000 mV}} 0}}

# OFFSETS FILES

test scale-5.1 {a csv of fitted offsets gives each die with its offsets} -body {
    set path [file join [folder offsets] good.csv]
    ::wobbit::spice::write_text $path "# wafer 1\ndie,dvtn_mv,dvtp_mv,iterations,condition\nw1-d07,12.5000,-3.2500,3,7.9\nw1-d08,-60.0000,60.0000,4,8.1\n"
    ::wobbit::scale::read_offsets $path
} -result {{w1-d07 12.5 -3.25} {w1-d08 -60.0 60.0}}

test scale-5.2 {a garbled csv of offsets fails with its line} -body {
    set path [file join [folder offsets] bad.csv]
    set header "die,dvtn_mv,dvtp_mv,iterations,condition\n"
    set result {}
    foreach text [list "" "die,dvtn,dvtp\nw1,1,2\n" "${header}w1,1,2,3\n" "${header}w1,ten,2,3,8\n" \
            "${header}w1,1,60.001,3,8\n" "${header}w1,1,2,3,8\nw1,3,4,3,8\n" "${header}-w1,1,2,3,8\n" $header] {
        ::wobbit::spice::write_text $path $text
        lappend result [string map [list $path FILE] [failure {::wobbit::scale::read_offsets $path}]]
    }
    file delete $path
    lappend result [string map [list $path FILE] [failure {::wobbit::scale::read_offsets $path}]]
} -result {{FILE line 1: no header die,dvtn_mv,dvtp_mv,iterations,condition, the file is empty} {FILE line 1: the first line is 'die,dvtn,dvtp', not the header die,dvtn_mv,dvtp_mv,iterations,condition} {FILE line 2: 4 fields, not 5 (die,dvtn_mv,dvtp_mv,iterations,condition)} {FILE line 2: dvtn_mv 'ten' is not an offset in mV} {FILE line 2: dvtp_mv 60.001 mV lies beyond 60 mV, the range the sensitivities were fitted over} {FILE line 3: die w1 is given twice, first on line 2} {FILE line 2: '-w1' is not a die name (letters, digits, _ . + and -, not starting with . + or -, and not the corner tt_025C_1v80)} {FILE line 2: no die after the header} {FILE cannot be read}}

# JUDGEMENT OF THE CHECK

test scale-6.1 {just inside and just past the bound of 5 %, in both signs} -body {
    lmap model {104.99 105.01 95.01 94.99} {judged $model 100.0}
} -result {0 4 0 4}

test scale-6.2 {just inside and just past the bound of 2 ps, in both signs} -body {
    lmap model {0.01199 0.01201 0.00801 0.00799} {judged $model 0.01}
} -result {0 4 0 4}

test scale-6.3 {the worst of each cell is found in either order} -body {
    set low [entry sky130_fd_sc_hd__inv_1 0.3]
    set high [entry sky130_fd_sc_hd__inv_1 0.7]
    set other [entry sky130_fd_sc_hd__nor3_1 0.5]
    lmap order [list [list $low $high $other] [list $high $other $low]] {
        dict map {cell worst} [::wobbit::scale::worst_per_cell $order] {dict get $worst ratio}
    }
} -result {{sky130_fd_sc_hd__inv_1 0.7 sky130_fd_sc_hd__nor3_1 0.5} {sky130_fd_sc_hd__inv_1 0.7 sky130_fd_sc_hd__nor3_1 0.5}}

test scale-6.4 {the report names the worst point in either order and counts every miss} -body {
    set facts {time_unit 1e-9 corner tt_025C_1v80}
    set first [list [dict create entries [list [entry sky130_fd_sc_hd__inv_1 0.4] [entry sky130_fd_sc_hd__inv_1 1.2]] capacitance ""]]
    set second [list [dict create entries [list [entry sky130_fd_sc_hd__inv_1 1.2] [entry sky130_fd_sc_hd__inv_1 0.4]] capacitance ""]]
    lmap outcomes [list [dict create {0 60} $first {60 60} $second] [dict create {0 60} $second {60 60} $first]] {
        lassign [::wobbit::scale::check_lines $facts $outcomes {a.lib b.lib}] lines misses
        list $misses [regexp -inline {\(1.200 of the bound\)} [lsearch -inline -glob $lines "worst point:*"]]
    }
} -result {{2 {{(1.200 of the bound)}}} {2 {{(1.200 of the bound)}}}}

test scale-6.5 {a result short of its points or without a quantity fails} -body {
    set cell_interface [dict create name sky130_fd_sc_hd__inv_1 output Y states [list [dict create pin A side {} sense negative_unate]]]
    set owners [list [list {A negative_unate} 0.1 0.01]]
    set short [list {cell_rise 1e-11 cell_fall 1e-11 rise_transition 1e-11}]
    list [failure {::wobbit::unseen::judge_entries {time_unit 1e-9} $cell_interface [flat_cell 0.01] $owners {}}] \
        [failure {::wobbit::unseen::judge_entries {time_unit 1e-9} $cell_interface [flat_cell 0.01] $owners $short}]
} -result {{0 results for 1 drawn points} {key "fall_transition" not known in dictionary}}

# SELECTION SET

test scale-7.1 {the committed selection points are the ones their generator writes} -body {
    set kit [::wobbit::liberty::read [::wobbit::header::kit_library $corner]]
    set interfaces [dict create]
    set grids [dict create]
    foreach cell [::wobbit::build::gridded_cells $corner] {
        dict set interfaces $cell [::wobbit::char::interface $kit $cell]
        dict set grids $cell [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner $cell]]
    }
    string equal [::wobbit::scale::selection_text $interfaces $grids] \
        [::wobbit::spice::read_text [file join $::wobbit_root tests cases die selection_points.txt]]
} -result 1

test scale-7.2 {no selection point is a point of the check, and every arc-state has its own} -body {
    set context [context]
    set selection [::wobbit::scale::read_selection [file join $::wobbit_root tests cases die selection_points.txt] \
        [dict get $context interfaces]]
    set shared 0
    set states 0
    dict for {cell plan} [dict get $context plans] {
        set grid [dict create slew [dict get $plan slews] load [dict get $plan loads]]
        lassign [::wobbit::unseen::arc_points [dict get $context interfaces $cell] $grid \
            $::wobbit::scale::check_seed $::wobbit::scale::per_state] checked
        set taken [lmap point $checked {list [dict get $point slew] [dict get $point load]}]
        foreach point [dict get $selection $cell] {
            if {[list [dict get $point slew] [dict get $point load]] in $taken} {
                incr shared
            }
        }
        incr states [llength [lsort -unique [lmap point [dict get $selection $cell] {dict get $point state}]]]
    }
    list $shared $states
} -result {0 16}

test scale-7.3 {garbled selection points fail with their line} -body {
    set context [context]
    set path [file join [folder selection] points.txt]
    set result {}
    foreach text {
        "sky130_fd_sc_hd__nokit_1 A negative_unate - 0.1 0.01\n"
        "sky130_fd_sc_hd__inv_1 B negative_unate - 0.1 0.01\n"
        "sky130_fd_sc_hd__inv_1 A negative_unate - 0.l 0.01\n"
        "sky130_fd_sc_hd__inv_1 A negative_unate - 0.1\n"
    } {
        ::wobbit::spice::write_text $path $text
        lappend result [string map [list $path FILE] [failure {::wobbit::scale::read_selection $path [dict get $context interfaces]}]]
    }
    file delete $path
    lappend result [string map [list $path FILE] [failure {::wobbit::scale::read_selection $path [dict get $context interfaces]}]]
} -result {{FILE line 1: cell sky130_fd_sc_hd__nokit_1 is not in the library} {FILE line 1: sky130_fd_sc_hd__inv_1 has no arc-state B (negative_unate) with -} {FILE line 1: '0.l' is not a positive number} {FILE line 1: 5 fields, not 6} {selection points FILE are missing}}

# STUDY OF THE SENSITIVITY GRID

test scale-8.1 {a split takes the base point nearest the worst point inside its interval, on a logarithmic scale} -body {
    set base {1.0 2.0 4.0 8.0 16.0 32.0 64.0}
    list [::wobbit::scale::split_index $base {0 2 4 6} 2.5] [::wobbit::scale::split_index $base {0 2 4 6} 1.2] \
        [::wobbit::scale::split_index $base {0 3 6} 5.0] [::wobbit::scale::split_index $base {0 3 6} 2.0] \
        [::wobbit::scale::split_index $base {0 1 2 6} 1.5] [failure {::wobbit::scale::split_index $base {0 2 4 6} 65.0}]
} -result {1 1 2 1 {} {65.0 lies outside the base points 1.0 to 64.0}}

# An estimator of one worst point at slew 5.5 and load 1.5 whose error drops
# by SLEW_GAIN when base slew 6 (index 5) joins and by LOAD_GAIN when base
# load 2 (index 1) joins
proc ::scale_test::estimator {slew_gain load_gain slews loads} {
    set ratio [expr {2.0 - (5 in $slews ? $slew_gain : 0.0) - (1 in $loads ? $load_gain : 0.0)}]
    list [dict create slew 5.5 load 1.5 ratio $ratio] [dict create slew 1.5 load 6.5 ratio 0.1]
}

test scale-8.2 {refinement adds the split that lowers the worst more, in either order, and stops when no base point is left} -body {
    set base {slew {1 2 3 4 5 6 7} load {1 2 3 4 5 6 7}}
    lmap gains {{0.8 0.3} {0.3 0.8}} {
        lmap round [::wobbit::scale::refine $base [list ::scale_test::estimator {*}$gains] 0.5] {
            list [lindex $round 0] [lindex $round 1] [format %.1f [dict get [lindex $round 2] ratio]]
        }
    }
} -result {{{{0 2 4 6} {0 2 4 6} 2.0} {{0 2 4 5 6} {0 2 4 6} 1.2} {{0 2 4 5 6} {0 1 2 4 6} 0.9}} {{{0 2 4 6} {0 2 4 6} 2.0} {{0 2 4 6} {0 1 2 4 6} 1.2} {{0 2 4 5 6} {0 1 2 4 6} 0.9}}}

test scale-8.3 {refinement stops at the margin and goes on just past it} -body {
    set base {slew {1 2 3 4 5 6 7} load {1 2 3 4 5 6 7}}
    list [llength [::wobbit::scale::refine $base [list ::scale_test::estimator 0.8 0.3] 1.2]] \
        [llength [::wobbit::scale::refine $base [list ::scale_test::estimator 0.8 0.3] 1.19]]
} -result {2 3}

test scale-8.4 {the choice takes the fewest points within the bound, the lower worst in a tie, and else the lowest worst} -body {
    set few {total 150 worst 2.4}
    set small {total 160 worst 0.88}
    set large {total 233 worst 0.60}
    set tied {total 160 worst 0.70}
    list [::wobbit::scale::choose [dict create a $few b $small c $large]] [::wobbit::scale::choose [dict create c $large b $small a $few]] \
        [::wobbit::scale::choose [dict create b $small d $tied]] [::wobbit::scale::choose [dict create d $tied b $small]] \
        [::wobbit::scale::choose [dict create a $few e {total 100 worst 3.0}]] [::wobbit::scale::choose [dict create e {total 100 worst 3.0} a $few]]
} -result {b b d d a a}

test scale-8.6 {a worst of exactly the bound qualifies for the choice, and just past it does not} -body {
    set bound {total 100 worst 1.0}
    set past {total 100 worst 1.001}
    set more {total 200 worst 0.5}
    list [::wobbit::scale::choose [dict create a $bound b $more]] [::wobbit::scale::choose [dict create b $more a $bound]] \
        [::wobbit::scale::choose [dict create a $past b $more]] [::wobbit::scale::choose [dict create b $more a $past]]
} -result {a a b b}

test scale-8.5 {hand calculation: the estimate at the centre of a 2 x 2 grid} -body {
    # nominal 0.1 ns everywhere, changes 0.01, 0.02, 0.03 and 0.05 ns at the corners, so 0.0275 ns at the
    # centre; the direct run there gives 0.13 ns, so the error is -0.0025 ns against a bound of 0.0065 ns
    set nominal [dict create cell_rise {{0.1 0.1} {0.1 0.1}} cell_fall {{0.1 0.1} {0.1 0.1}} \
        rise_transition {{0.1 0.1} {0.1 0.1}} fall_transition {{0.1 0.1} {0.1 0.1}}]
    set plan [dict create slews {1.0 2.0} loads {1.0 2.0} states [dict create 0 [dict create nominal $nominal]]]
    set measured [dict create]
    foreach offset [concat {{0 0}} $::wobbit::scale::selection_offsets] {
        foreach {slew load change} {1.0 1.0 0.01 1.0 2.0 0.02 2.0 1.0 0.03 2.0 2.0 0.05 1.5 1.5 0.03} {
            set value [expr {$offset eq "0 0" ? 0.1 : 0.1 + $change}]
            set result [dict create]
            foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
                dict set result $quantity [expr {$value * 1e-9}]
            }
            dict set measured [list 0 $slew $load $offset] $result
        }
    }
    set entries [::wobbit::scale::estimate {time_unit 1e-9} $plan {slew {1.0 2.0} load {1.0 2.0}} $measured \
        [list [dict create state 0 slew 1.5 load 1.5]] {0 1} {0 1} {linear linear}]
    list [llength $entries] [format %.6f [dict get [lindex $entries 0] error]] [format %.6f [dict get [lindex $entries 0] ratio]]
} -result {12 -0.002500 0.384615}

}

namespace delete ::scale_test
