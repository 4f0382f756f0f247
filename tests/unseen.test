package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::unseen
package require wobbit::grid

namespace eval ::unseen_test {
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable loads {0.0005 0.00128066 0.00328018 0.00840158 0.0215191 0.0551173 0.141173}
}

proc ::unseen_test::relative {expected actual} {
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
::tcltest::customMatch relative ::unseen_test::relative

# Interval of VALUES holding X strictly inside, or -1
proc ::unseen_test::interval {values x} {
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        if {$x > [lindex $values $index] && $x < [lindex $values $index+1]} {
            return $index
        }
    }
    return -1
}

proc ::unseen_test::intervals {values points axis} {
    lsort -integer -unique [lmap point $points {interval $values [lindex $point $axis]}]
}

proc ::unseen_test::counting {count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} {
        lappend numbers $index
    }
    return $numbers
}

# One table value of a comparison, with its ratio to the bound in a
# library whose time unit is 1 ns
proc ::unseen_test::entry {quantity direct error} {
    dict create cell sky130_fd_sc_hd__inv_1 arc "A negative_unate" quantity $quantity \
        slew 0.1 load 0.01 model [expr {$direct + $error}] direct $direct error $error \
        ratio [expr {abs($error) / [::wobbit::unseen::bound $direct 1e-9]}]
}

proc ::unseen_test::capacitance {transition} {
    dict create cell sky130_fd_sc_hd__inv_1 max_capacitance 0.14 transition $transition target 1.5 \
        deviation [expr {($transition - 1.5) / 1.5}]
}

proc ::unseen_test::misses {entries transition} {
    set comparison [dict create entries $entries max_capacitance [capacitance $transition]]
    lindex [::wobbit::unseen::report_lines tt_025C_1v80 [list $comparison] 1e-9] 1
}

namespace eval ::unseen_test {

# DRAWN POINTS

test unseen-1.1 {at least twelve points} -body {
    expr {[llength [::wobbit::unseen::draw $slews $loads 12 1]] >= 12}
} -result 1

test unseen-1.2 {every point strictly inside a grid interval} -body {
    set outside {}
    foreach point [::wobbit::unseen::draw $slews $loads 12 1] {
        lassign $point slew load
        if {[interval $slews $slew] < 0 || [interval $loads $load] < 0} {
            lappend outside $point
        }
    }
    set outside
} -result {}

test unseen-1.3 {every slew and load interval hit, the last included} -body {
    set points [::wobbit::unseen::draw $slews $loads 12 1]
    list [intervals $slews $points 0] [intervals $loads $points 1]
} -result {{0 1 2 3 4 5} {0 1 2 3 4 5}}

test unseen-1.4 {every interval hit for other seeds too} -body {
    set short {}
    foreach seed {2 3 7 1000 123456789} {
        set points [::wobbit::unseen::draw $slews $loads 12 $seed]
        if {[intervals $slews $points 0] ne {0 1 2 3 4 5} || [intervals $loads $points 1] ne {0 1 2 3 4 5}} {
            lappend short $seed
        }
    }
    set short
} -result {}

test unseen-1.5 {same seed gives the same points} -body {
    string equal [::wobbit::unseen::draw $slews $loads 12 5] [::wobbit::unseen::draw $slews $loads 12 5]
} -result 1

test unseen-1.6 {another seed gives other points} -body {
    string equal [::wobbit::unseen::draw $slews $loads 12 5] [::wobbit::unseen::draw $slews $loads 12 6]
} -result 0

test unseen-1.7 {fifteen slews get all fourteen intervals} -body {
    set many [::wobbit::grid::geometric 0.01 1.5 15]
    set points [::wobbit::unseen::draw $many $loads 12 1]
    list [expr {[llength $points] >= 14}] [string equal [intervals $many $points 0] [counting 14]] \
        [intervals $loads $points 1]
} -result {1 1 {0 1 2 3 4 5}}

test unseen-1.8 {fifteen loads get all fourteen intervals} -body {
    set many [::wobbit::grid::geometric 0.0005 0.141173 15]
    set points [::wobbit::unseen::draw {0.01 0.2 1.5} $many 12 3]
    list [string equal [intervals $many $points 1] [counting 14]] [intervals {0.01 0.2 1.5} $points 0]
} -result {1 {0 1}}

test unseen-1.10 {seeds 1 and 2147483647 give other points, and each the same points twice} -body {
    list [string equal [::wobbit::unseen::draw $slews $loads 12 1] [::wobbit::unseen::draw $slews $loads 12 2147483647]] \
        [string equal [::wobbit::unseen::draw $slews $loads 12 1] [::wobbit::unseen::draw $slews $loads 12 1]] \
        [string equal [::wobbit::unseen::draw $slews $loads 12 2147483647] [::wobbit::unseen::draw $slews $loads 12 2147483647]]
} -result {0 1 1}

test unseen-1.11 {the first seeds and the last ones each give their own points} -body {
    set draws {}
    foreach seed {0 1 2 3 4294967293 4294967294 4294967295} {
        lappend draws [::wobbit::unseen::draw $slews $loads 12 $seed]
    }
    llength [lsort -unique $draws]
} -result 7

test unseen-1.12 {a seed outside 0 to 4294967295 or not an integer fails} -body {
    lmap seed {-1 4294967296 1.5 x {}} {
        catch {::wobbit::unseen::draw $slews $loads 12 $seed}
    }
} -result {1 1 1 1 1}

test unseen-1.13 {the generator gives the numbers of drand48 after srand48(0)} -body {
    set state [::wobbit::unseen::first_state 0]
    lmap count {1 2 3} {format %.9f [::wobbit::unseen::random state]}
} -result {0.170828036 0.749901980 0.096371656}

test unseen-1.9 {axis of one point fails} -body {
    ::wobbit::unseen::draw {1.5} $loads 12 1
} -returnCodes error -result {a grid needs two points on each axis}

# BOUND

test unseen-2.1 {bound is 5 % above 40 ps} -body {
    lmap value {0.1 0.041 -0.1 1.5} {::wobbit::unseen::bound $value 1e-9}
} -match relative -result {0.005 0.00205 0.005 0.075}

test unseen-2.2 {bound is 2 ps at and below 40 ps} -body {
    lmap value {0.04 0.039 0.01 0} {::wobbit::unseen::bound $value 1e-9}
} -match relative -result {0.002 0.002 0.002 0.002}

test unseen-2.3 {bound in a picosecond library} -body {
    lmap value {100 10} {::wobbit::unseen::bound $value 1e-12}
} -match relative -result {5.0 2.0}

test unseen-2.4 {value that is not a number fails} -body {
    ::wobbit::unseen::bound 0.1x 1e-9
} -returnCodes error -match glob -result *

# MAX_CAPACITANCE CHECK

test unseen-3.1 {deviation of 1.99 % passes and 2.01 % misses, both signs} -body {
    lmap deviation {0.0199 0.0201 -0.0199 -0.0201} {
        ::wobbit::unseen::capacitance_ok [dict create deviation $deviation]
    }
} -result {1 0 1 0}

test unseen-3.2 {comparison without a deviation fails} -body {
    ::wobbit::unseen::capacitance_ok {transition 1.5}
} -returnCodes error -match glob -result *deviation*

test unseen-3.3 {deviation that is not a number fails} -body {
    ::wobbit::unseen::capacitance_ok {deviation abc}
} -returnCodes error -match glob -result *

# REPORT

test unseen-4.1 {table value just over its bound is a miss} -body {
    misses [list [entry cell_rise 0.1 0.00501] [entry cell_fall 0.02 0.001]] 1.5
} -result 1

test unseen-4.2 {table value just under its bound is not a miss} -body {
    misses [list [entry cell_rise 0.1 -0.00499] [entry cell_fall 0.02 0.00199]] 1.5
} -result 0

test unseen-4.3 {2 ps bound below 40 ps} -body {
    list [misses [list [entry rise_transition 0.03 0.00201]] 1.5] \
        [misses [list [entry rise_transition 0.03 -0.00199]] 1.5]
} -result {1 0}

test unseen-4.4 {max_capacitance at twice its value misses} -body {
    # A load twice too large roughly doubles the transition at it
    set lines [::wobbit::unseen::report_lines tt_025C_1v80 \
        [list [dict create entries [list [entry cell_rise 0.1 0.001]] max_capacitance [capacitance 3.0]]] 1e-9]
    list [lindex $lines 1] [llength [lsearch -all [lindex $lines 0] "*max_capacitance 0.14 gives 3 against 1.5 (+100.00 %) MISS"]]
} -result {1 1}

test unseen-4.5 {max_capacitance at half its value misses} -body {
    misses [list [entry cell_rise 0.1 0.001]] 0.75
} -result 1

test unseen-4.6 {max_capacitance within 2 % passes} -body {
    list [misses [list [entry cell_rise 0.1 0.001]] 1.5299] [misses [list [entry cell_rise 0.1 0.001]] 1.4701]
} -result {0 0}

test unseen-4.7 {worst line names the worst value in both orders} -body {
    set small [entry cell_rise 0.1 0.001]
    set large [entry fall_transition 0.2 0.009]
    lmap entries [list [list $small $large] [list $large $small]] {
        set lines [lindex [::wobbit::unseen::report_lines tt_025C_1v80 \
            [list [dict create entries $entries max_capacitance [capacitance 1.5]]] 1e-9] 0]
        lindex [regexp -inline {(\S+) at slew} [lsearch -inline $lines "worst:*"]] 1
    }
} -result {fall_transition fall_transition}

test unseen-4.8 {misses of every comparison add up} -body {
    set first [dict create entries [list [entry cell_rise 0.1 0.006]] max_capacitance [capacitance 1.5]]
    set second [dict create entries [list [entry cell_fall 0.1 0.006] [entry cell_rise 0.1 0.001]] max_capacitance [capacitance 1.6]]
    lindex [::wobbit::unseen::report_lines tt_025C_1v80 [list $first $second] 1e-9] 1
} -result 3

test unseen-4.10 {two cells get a histogram each beside the one of all values} -body {
    set other [dict replace [entry cell_fall 0.1 0.006] cell sky130_fd_sc_hd__nand2_2]
    set first [dict create entries [list [entry cell_rise 0.1 0.0012] [entry cell_fall 0.1 0.0017]] max_capacitance [capacitance 1.5]]
    set second [dict create entries [list $other] max_capacitance [capacitance 1.5]]
    set lines [lindex [::wobbit::unseen::report_lines tt_025C_1v80 [list $first $second] 1e-9] 0]
    set result {}
    foreach title {{all values} sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_2} {
        set start [lsearch -exact $lines "error / bound, $title"]
        lappend result [lmap line [lrange $lines $start+1 $start+11] {
            lindex [regexp -inline {^  .{9} +(\d+)} $line] 1
        }]
    }
    set result
} -result {{0 0 1 1 0 0 0 0 0 0 1} {0 0 1 1 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0 0 0 1}}

test unseen-4.9 {report of no comparisons fails} -body {
    ::wobbit::unseen::report_lines tt_025C_1v80 {} 1e-9
} -returnCodes error -match glob -result *

# JUDGEMENT

# A cell with one arc whose four tables have corners that all differ
proc ::unseen_test::judged_cell {} {
    set timing [list [::wobbit::liberty::simple related_pin A 1] \
        [::wobbit::liberty::simple timing_sense negative_unate]]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} offset {0.0 0.1 0.2 0.3} {
        set values [list [list [expr {0.02 + $offset}] [expr {0.05 + $offset}]] \
            [list [expr {0.04 + $offset}] [expr {0.09 + $offset}]]]
        lappend timing [::wobbit::liberty::table_group $quantity wobbit_test {0.1 0.3} {0.01 0.03} $values]
    }
    set pin [::wobbit::liberty::group pin Y [list [::wobbit::liberty::group timing {} $timing]]]
    return [::wobbit::liberty::group cell sky130_fd_sc_hd__inv_1 [list $pin]]
}

# Direct results in seconds: the table centre plus ERRORS (ns) per quantity.
# The ratios below are |error| / max(5 % of the direct value, 2 ps), worked out
# for these numbers: 0.001 / 0.00255, 0.02 / 0.0065, 0, 0.003 / 0.01765.
proc ::unseen_test::judged {errors transitions} {
    set facts {time_unit 1e-9 default_max_transition 1.5}
    set cell_interface {name sky130_fd_sc_hd__inv_1 states {{pin A side {} sense negative_unate}}}
    set plan [dict create points {p q r} owners {{{A negative_unate} 0.2 0.02}} limit_first 1 max_capacitance 0.14]
    set result [dict create]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} centre {0.05 0.15 0.25 0.35} error $errors {
        dict set result $quantity [expr {($centre + $error) * 1e-9}]
    }
    set results [list $result]
    foreach transition $transitions {
        lappend results [dict create rise_transition [expr {$transition * 1e-9}] fall_transition 1e-10]
    }
    ::wobbit::unseen::judge $facts $cell_interface [judged_cell] $plan $results
}

test unseen-5.1 {each table is compared with its own quantity at the cell centre} -body {
    lmap entry [dict get [judged {0.001 -0.02 0.0 0.003} {1.5 1.5}] entries] {
        list [dict get $entry quantity] [format %.6f [dict get $entry ratio]]
    }
} -result {{cell_rise 0.392157} {cell_fall 3.076923} {rise_transition 0.000000} {fall_transition 0.169972}}

test unseen-5.2 {max_capacitance takes the slower run, in both orders} -body {
    list [format %.4f [dict get [judged {0 0 0 0} {1.2 1.53}] max_capacitance deviation]] \
        [format %.4f [dict get [judged {0 0 0 0} {1.53 1.2}] max_capacitance deviation]]
} -result {0.0200 0.0200}

test unseen-5.3 {a result missing for a point fails} -body {
    judged {0 0 0 0} {1.5}
} -returnCodes error -match glob -result {2 results for 3 unseen points}

# SIDE STATES

# An a21oi-like cell whose B1 arc has the side states A1A2 = 00, 01 and 10:
# a group without when and one group per state, every group's tables flat
# at its own value (ns), each quantity offset by 0.1 ns from the one before
proc ::unseen_test::states_cell {values {whens {"" !A1&!A2 !A1&A2 A1&!A2}}} {
    set body {}
    foreach when $whens value $values {
        set timing [list [::wobbit::liberty::simple related_pin B1 1] \
            [::wobbit::liberty::simple timing_sense negative_unate]]
        if {$when ne ""} {
            lappend timing [::wobbit::liberty::simple when $when 1]
        }
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} offset {0.0 0.1 0.2 0.3} {
            set flat [expr {$value + $offset}]
            lappend timing [::wobbit::liberty::table_group $quantity wobbit_test {0.1 0.3} {0.01 0.03} \
                [list [list $flat $flat] [list $flat $flat]]]
        }
        lappend body [::wobbit::liberty::group timing {} $timing]
    }
    set pin [::wobbit::liberty::group pin Y $body]
    return [::wobbit::liberty::group cell made_up_a21oi [list $pin]]
}

# Entries of the B1 arc at one point, the runs of the three states giving
# RUNS (ns, each quantity offset as the tables are), as {arc quantity ratio}
proc ::unseen_test::state_entries {cell runs} {
    set cell_interface [dict create name made_up_a21oi states [list \
        {pin A1 side {A2 1 B1 0} sense negative_unate} \
        {pin B1 side {A1 0 A2 0} sense negative_unate} \
        {pin B1 side {A1 0 A2 1} sense negative_unate} \
        {pin B1 side {A1 1 A2 0} sense negative_unate}]]
    set owners {}
    set results {}
    foreach run $runs {
        lappend owners {{B1 negative_unate} 0.2 0.02}
        set result [dict create]
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} offset {0.0 0.1 0.2 0.3} {
            dict set result $quantity [expr {($run + $offset) * 1e-9}]
        }
        lappend results $result
    }
    lmap entry [::wobbit::unseen::judge_entries {time_unit 1e-9} $cell_interface $cell $owners $results] {
        list [dict get $entry arc] [dict get $entry quantity] [format %.3f [dict get $entry ratio]]
    }
}

test unseen-6.1 {the group without when is held to the slowest run and each state's group to its own run} -body {
    set entries [state_entries [states_cell {0.08 0.05 0.06 0.08}] {0.05 0.06 0.08}]
    list [llength $entries] [lsort -unique [lmap entry $entries {lindex $entry 2}]] \
        [lsort -unique [lmap entry $entries {lindex $entry 0}]]
} -result {16 0.000 {{B1 negative_unate} {B1 negative_unate when !A1&!A2} {B1 negative_unate when !A1&A2} {B1 negative_unate when A1&!A2}}}

# Runs of 00 and 10 swapped: the two states' groups miss by 30 ps against
# bounds of 4 ps (5 % of an 80 ps run) and 2.5 ps (a 50 ps run), and the
# slowest is the same
test unseen-6.2 {runs given to the wrong states show as errors of those states' groups} -body {
    set entries [state_entries [states_cell {0.08 0.05 0.06 0.08}] {0.08 0.06 0.05}]
    lmap entry $entries {expr {[lindex $entry 1] eq "cell_rise" ? $entry : [continue]}}
} -result {{{B1 negative_unate} cell_rise 0.000} {{B1 negative_unate when !A1&!A2} cell_rise 7.500} {{B1 negative_unate when !A1&A2} cell_rise 0.000} {{B1 negative_unate when A1&!A2} cell_rise 12.000}}

# 00's group 2.01 ps and 1.99 ps off a run of 30 ps, above and below it
test unseen-6.3 {a state's group just past and just inside its 2 ps bound, on both signs} -body {
    lmap table {0.03201 0.02799 0.03199 0.02801} {
        set entries [state_entries [states_cell [list 0.08 $table 0.06 0.08]] {0.03 0.06 0.08}]
        lindex [lsearch -inline -index 0 $entries {B1 negative_unate when !A1&!A2}] 2
    }
} -result {1.005 1.005 0.995 0.995}

test unseen-6.4 {a state without its own group, or a point short of one state's run, fails} -body {
    set results {}
    lappend results [catch {state_entries [states_cell {0.08 0.05 0.08} {"" !A1&!A2 A1&!A2}] {0.05 0.06 0.08}} message] $message
    lappend results [catch {state_entries [states_cell {0.08 0.05 0.06 0.08}] {0.05 0.06}} message] $message
} -result {1 {no cell_rise table for B1 (negative_unate) when !A1&A2} 1 {2 runs of B1 (negative_unate) at 0.2 and 0.02 for its 3 side states}}

}
