package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::stageset

namespace eval ::stageset_test {
    variable femto 1e-15
    variable pico 1e-12
}

# Lists equal element by element, numbers to within a part in 1e9 of their
# size and everything else as strings
proc ::stageset_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] == 1 && [lindex $expected 0] eq $expected} {
        if {[string is double -strict $expected] && [string is double -strict $actual]} {
            return [expr {abs($expected - $actual) <= 1e-9 * max(abs($expected), abs($actual)) + 1e-30}]
        }
        return [string equal $expected $actual]
    }
    foreach want $expected got $actual {
        if {![near $want $got]} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::stageset_test::near

# LADDER SERIES

# Values in seconds at every rung of a polynomial in the rung in fF, its
# coefficients in ps from the constant term up
proc ::stageset_test::polynomial {coefficients} {
    variable femto
    variable pico
    return [lmap capacitance [::wobbit::stageset::rungs] {
        set x [expr {$capacitance / $femto}]
        set sum 0.0
        foreach coefficient [lreverse $coefficients] {
            set sum [expr {$sum * $x + $coefficient}]
        }
        expr {$sum * $pico}
    }]
}

# Share of the quartic term K x^4 (ps) that fineness must find at each
# inner rung. The cubic through four rungs misses a quartic by K times the
# product of the distances to them, whatever its other terms.
proc ::stageset_test::quartic_share {coefficient values} {
    variable femto
    variable pico
    set rungs [lmap capacitance [::wobbit::stageset::rungs] {expr {$capacitance / $femto}}]
    set last [expr {[llength $rungs] - 1}]
    set largest 0.0
    for {set index 1} {$index < $last} {incr index} {
        if {$index == 1} {
            set neighbours {0 2 3 4}
        } elseif {$index == $last - 1} {
            set neighbours [list [expr {$last - 4}] [expr {$last - 3}] [expr {$last - 2}] $last]
        } else {
            set neighbours [list [expr {$index - 2}] [expr {$index - 1}] [expr {$index + 1}] [expr {$index + 2}]]
        }
        set product $coefficient
        foreach neighbour $neighbours {
            set product [expr {$product * ([lindex $rungs $index] - [lindex $rungs $neighbour])}]
        }
        set share [expr {abs($product * $pico) / 4.0 / max(abs([lindex $values $index]), $::wobbit::stageset::small)}]
        set largest [expr {max($largest, $share)}]
    }
    return $largest
}

# MINIMAX ENTRIES

# A stage whose delay and transition grow linearly with the rung, each
# given as {real at-zero slope} in ps and ps per fF
proc ::stageset_test::stage {delay transition} {
    variable pico
    lassign $delay real_delay delay_zero delay_slope
    lassign $transition real_transition transition_zero transition_slope
    return [dict create real_delay [expr {$real_delay * $pico}] real_transition [expr {$real_transition * $pico}] \
        delays [polynomial [list $delay_zero $delay_slope]] transitions [polynomial [list $transition_zero $transition_slope]]]
}

# {capacitance ratio index quantity signed} of minimax, followed by the
# greatest and least error at its capacitance and whether the worst it
# names is one of the two with the ratio as its size
proc ::stageset_test::fitted {entries} {
    set rungs [::wobbit::stageset::rungs]
    set result [::wobbit::stageset::minimax $rungs $entries]
    lassign $result capacitance ratio index quantity signed
    lassign [::wobbit::stageset::extremes $rungs $entries $capacitance] greatest least
    set named [expr {[list $signed $index $quantity] in [list $greatest $least] && $ratio == abs($signed)}]
    return [list $capacitance $ratio $index $greatest $least $named]
}

proc ::stageset_test::outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# DRIVERS AND RECEIVERS

proc ::stageset_test::interfaces {} {
    return [dict create \
        inv_1 {name inv_1 inputs A output Y states {{pin A side {} sense negative_unate}}} \
        nand2_1 {name nand2_1 inputs {A B} output Y states {{pin A side {B 1} sense negative_unate} {pin B side {A 1} sense negative_unate}}} \
        xor2_1 {name xor2_1 inputs {A B} output X states {{pin A side {B 0} sense positive_unate} {pin A side {B 1} sense negative_unate}
            {pin B side {A 0} sense positive_unate} {pin B side {A 1} sense negative_unate}}}]
}

# Ladders of drivers whose delay at the middle slew grows by the slope
# (ps per fF) of each edge. The last slew grows the other way round, so an
# order taken from it shows.
proc ::stageset_test::ladders {slopes} {
    set found [dict create]
    foreach {driver rise fall} $slopes {
        foreach slew_index {0 1} {
            foreach edge {rise fall} slope [list $rise $fall] {
                if {$slew_index} {
                    set slope [expr {100.0 - $slope}]
                }
                set delays [polynomial [list 20 $slope]]
                set transitions [polynomial [list 30 [expr {2.0 * $slope}]]]
                dict set found $driver [list $slew_index $edge] [lmap delay $delays transition $transitions {list $delay $transition}]
            }
        }
    }
    return $found
}

# SESSION RESULTS

namespace eval ::stageset_test {
    variable facts [dict create voltage 1.8 time_unit 1e-9 capacitance_unit 1e-12 default_max_transition 1.5 \
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 \
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 \
        input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_derate_from_library 1.0 process tt temperature 25 corner tt_025C_1v80]
    variable driver [dict create interface [dict get [::stageset_test::interfaces] inv_1] \
        grid {slew {0.01 0.1 0.5 1.5} load {0.0005 0.01 0.05}}]
}

# A real session of inv_1 into nand2_1 A (d0, receiver r0) and xor2_1 A
# with B low (d1, receiver r1), 1 fF behind each receiver
proc ::stageset_test::description {} {
    variable facts
    variable driver
    set receivers [interfaces]
    set outputs [list \
        [dict create node d0 receiver r0 state [lindex [dict get $receivers nand2_1 states] 0]] \
        [dict create node d1 receiver r1 state [lindex [dict get $receivers xor2_1 states] 0]]]
    set cases [list [dict create tag e0 load 24e-15 outputs $outputs alters {cr0 capacitance 1e-15 cr1 capacitance 1e-15}]]
    set job [::wobbit::stageset::session $facts $driver made_up {} $cases "into the real pins"]
    return [lindex [dict get $job check] end]
}

# What ngspice would print for a clean DESCRIPTION: every read-back as
# altered, every output on its far rail and every receiver on its own
# levels. Delays are 30 ps, 10 ps more at the last slew, 5 ps more on a
# fall and 1 ps more at d1, and every transition is 10 ps longer.
proc ::stageset_test::clean_values {description} {
    set values [dict create]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        set edge [dict get $run edge]
        dict for {device value} [dict get $run readbacks] {
            dict set values ${tag}_$device $value
        }
        foreach output [dict get $run outputs] {
            set node [dict get $output node]
            set delay [expr {30 + 10 * [dict get $run slew_index] + ($edge eq "fall" ? 5 : 0) + ($node eq "d1" ? 1 : 0)}]
            dict set values ${tag}_${node}_delay ${delay}e-12
            dict set values ${tag}_${node}_transition [expr {$delay + 10}]e-12
            dict set values ${tag}_${node}_end [expr {$edge eq "rise" ? 1.8 : 0.0}]
            set receiver [dict get $output receiver]
            lassign [dict get $output levels] first last
            dict set values ${tag}_${receiver}_start $first
            dict set values ${tag}_${receiver}_last $last
        }
    }
    return $values
}

# Message of results with NAME set to VALUE, or removed when MISSING is
# set, or ok where they pass
proc ::stageset_test::checked {name {value ""} {missing 0}} {
    set description [description]
    set values [clean_values $description]
    if {$missing} {
        set values [dict remove $values $name]
    } else {
        dict set values $name $value
    }
    if {[catch {::wobbit::stageset::results $description $values} message]} {
        return $message
    }
    return ok
}

namespace eval ::stageset_test {

# LADDER

test stageset-1.1 {sixteen rungs from 1 to 32 fF, three to an octave} -body {
    set rungs [::wobbit::stageset::rungs]
    set steps [lmap low [lrange $rungs 0 end-1] high [lrange $rungs 1 end] {
        expr {abs($high / $low - pow(2.0, 1.0 / 3.0)) < 1e-12}
    }]
    list [llength $rungs] [lindex $rungs 0] [lindex $rungs end] [lsort -unique $steps] [lindex $rungs 3]
} -match near -result {16 1e-15 3.2e-14 1 2e-15}

# INTERPOLATION

test stageset-2.1 {every rung gives back its own value} -body {
    set rungs [::wobbit::stageset::rungs]
    set values [lmap capacitance $rungs {expr {20e-12 * sqrt($capacitance / $femto)}}]
    set found [lmap capacitance $rungs {::wobbit::stageset::interpolate $rungs $values $capacitance}]
    expr {[near $values $found] ? "same" : $found}
} -result same

test stageset-2.2 {a cubic in C is met exactly in the middle and in the first and last interval} -body {
    # 10 + 3x - 0.05x^2 + 0.001x^3 ps at x = 5, 1.1 and 30 fF
    set rungs [::wobbit::stageset::rungs]
    set values [polynomial {10 3 -0.05 0.001}]
    lmap x {5 1.1 30} {::wobbit::stageset::interpolate $rungs $values [expr {$x * $femto}]}
} -match near -result {23.875e-12 13.240831e-12 82e-12}

test stageset-2.3 {a quadratic in C is met exactly} -body {
    # 40 + 2x + 0.1x^2 ps at x = 3, 20 and 31
    set rungs [::wobbit::stageset::rungs]
    set values [polynomial {40 2 0.1}]
    lmap x {3 20 31} {::wobbit::stageset::interpolate $rungs $values [expr {$x * $femto}]}
} -match near -result {46.9e-12 120e-12 198.1e-12}

# The cubic through two rungs on each side of 4.49 fF misses the square
# root there by 6.2e-5, and one a rung aside by 8.6e-5 or more
test stageset-2.4 {a square root of C is met closely only by the rungs around the point} -body {
    set rungs [::wobbit::stageset::rungs]
    set values [lmap capacitance $rungs {expr {20e-12 * sqrt($capacitance / $femto)}}]
    lmap x {4.49 1.1 30} limit {7e-5 2e-4 2e-4} {
        set found [::wobbit::stageset::interpolate $rungs $values [expr {$x * $femto}]]
        expr {abs($found / (20e-12 * sqrt($x)) - 1.0) < $limit}
    }
} -result {1 1 1}

test stageset-2.5 {the two ends pass, a value just outside either end fails} -body {
    set rungs [::wobbit::stageset::rungs]
    set values [polynomial {10 3}]
    list [::wobbit::stageset::interpolate $rungs $values 1e-15] [::wobbit::stageset::interpolate $rungs $values 3.2e-14] \
        [outcome {::wobbit::stageset::interpolate $rungs $values 0.999e-15}] \
        [outcome {::wobbit::stageset::interpolate $rungs $values 3.201e-14}]
} -match near -result {13e-12 106e-12 {9.99e-16 F lies outside the ladder (1e-15 to 3.2e-14 F)} {3.201e-14 F lies outside the ladder (1e-15 to 3.2e-14 F)}}

test stageset-2.6 {a garbled capacitance fails} -body {
    set rungs [::wobbit::stageset::rungs]
    set values [polynomial {10 3}]
    lmap capacitance {abc {} nan 1e400} {
        outcome {::wobbit::stageset::interpolate $rungs $values $capacitance}
    }
} -result {{capacitance 'abc' is not a number} {capacitance '' is not a number} {capacitance 'nan' is not a number} {capacitance '1e400' is not a number}}

test stageset-2.7 {a value short and a ladder of three rungs fail} -body {
    set rungs [::wobbit::stageset::rungs]
    list [outcome {::wobbit::stageset::interpolate $rungs [lrange [polynomial {10 3}] 1 end] 2e-15}] \
        [outcome {::wobbit::stageset::interpolate {1e-15 2e-15 4e-15} {1e-11 2e-11 3e-11} 2e-15}]
} -result {{a ladder of 16 rungs and 15 values} {a ladder of 3 rungs and 3 values}}

# FINENESS

test stageset-3.1 {a straight line passes with a share below 1e-12} -body {
    expr {[::wobbit::stageset::fineness [::wobbit::stageset::rungs] [polynomial {10 0.5}] line] < 1e-12}
} -result 1

test stageset-3.2 {a quartic passes with the share of its fourth-order term} -body {
    set values [polynomial {30 2 0 0 4e-5}]
    set share [::wobbit::stageset::fineness [::wobbit::stageset::rungs] $values quartic]
    list $share [expr {$share < $::wobbit::stageset::interpolation}]
} -match near -result [list [::stageset_test::quartic_share 4e-5 [::stageset_test::polynomial {30 2 0 0 4e-5}]] 1]

# A bump of B at rung 8 of a straight line gives that rung a share of B / 4
# over its bumped value, or over 40 ps where the value is below 40 ps. The
# rungs beside it see less of the bump.
test stageset-3.3 {below 40 ps, a bump just inside the limit passes and one just past fails} -body {
    set rungs [::wobbit::stageset::rungs]
    set bump [expr {4.0 * $::wobbit::stageset::small * $::wobbit::stageset::interpolation}]
    lmap factor {0.999 1.001} {
        set values [polynomial {10 0.5}]
        lset values 8 [expr {[lindex $values 8] + $factor * $bump}]
        outcome {::wobbit::stageset::fineness $rungs $values {inv_1 output rise at slew point 0, delay}}
    }
} -match near -result {0.000999 {inv_1 output rise at slew point 0, delay: interpolation near 6.35e-15 F moves the value by 0.1 %, more than 0.1 %}}

test stageset-3.4 {above 40 ps the limit is a share of the bumped value itself} -body {
    set rungs [::wobbit::stageset::rungs]
    set limit $::wobbit::stageset::interpolation
    lmap factor {0.999 1.001} {
        set values [polynomial {50 5}]
        set share [expr {$factor * $limit}]
        lset values 8 [expr {[lindex $values 8] * (1.0 + 4.0 * $share / (1.0 - 4.0 * $share))}]
        outcome {::wobbit::stageset::fineness $rungs $values transition}
    }
} -match near -result {0.000999 {transition: interpolation near 6.35e-15 F moves the value by 0.1 %, more than 0.1 %}}

test stageset-3.5 {a bump at the first inner rung and at the last one is seen} -body {
    set rungs [::wobbit::stageset::rungs]
    set bump [expr {4.0 * $::wobbit::stageset::small * $::wobbit::stageset::interpolation * 1.01}]
    lmap index {1 14} {
        set values [polynomial {10 0.5}]
        lset values $index [expr {[lindex $values $index] + $bump}]
        outcome {::wobbit::stageset::fineness $rungs $values delay}
    }
} -result {{delay: interpolation near 1.26e-15 F moves the value by 0.101 %, more than 0.1 %} {delay: interpolation near 2.54e-14 F moves the value by 0.101 %, more than 0.1 %}}

test stageset-3.6 {a value that stays level or falls fails} -body {
    set rungs [::wobbit::stageset::rungs]
    set level [polynomial {10 0.5}]
    lset level 5 [lindex $level 4]
    set falling [polynomial {10 0.5}]
    lset falling 12 [expr {[lindex $falling 11] - 1e-12}]
    list [outcome {::wobbit::stageset::fineness $rungs $level delay}] \
        [outcome {::wobbit::stageset::fineness $rungs $falling delay}]
} -result {{delay: 1.126e-11 s at 3.175e-15 F does not grow from 1.126e-11 s at 2.52e-15 F} {delay: 1.535e-11 s at 1.6e-14 F does not grow from 1.635e-11 s at 1.27e-14 F}}

test stageset-3.7 {a garbled value fails} -body {
    set rungs [::wobbit::stageset::rungs]
    lmap garbled {abc {} nan} {
        set values [polynomial {10 0.5}]
        lset values 6 $garbled
        outcome {::wobbit::stageset::fineness $rungs $values delay}
    }
} -result {{delay: 'abc' is not a number} {delay: '' is not a number} {delay: 'nan' is not a number}}

test stageset-3.8 {four rungs, or values that do not match the rungs, fail} -body {
    set rungs [::wobbit::stageset::rungs]
    set values [polynomial {10 0.5}]
    list [outcome {::wobbit::stageset::fineness [lrange $rungs 0 3] [lrange $values 0 3] delay}] \
        [outcome {::wobbit::stageset::fineness $rungs [lrange $values 0 end-1] delay}] \
        [expr {[::wobbit::stageset::fineness [lrange $rungs 0 4] [lrange $values 0 4] delay] < 1e-12}]
} -result {{delay: a ladder of 4 rungs and 4 values} {delay: a ladder of 16 rungs and 15 values} 1}

# BOUND

test stageset-4.1 {5 % above 40 ps, 2 ps below it, the size of a negative delay} -body {
    lmap real {40.2e-12 39.8e-12 40e-12 100e-12 10e-12 -60e-12 -20e-12} {::wobbit::stageset::bound $real}
} -match near -result {2.01e-12 2e-12 2e-12 5e-12 2e-12 3e-12 2e-12}

test stageset-4.2 {an error is the interpolated value less the real one, in bounds} -body {
    # 20 + 2x ps at 12 fF against 40 ps real and 30 + x ps against 50 ps
    set rungs [::wobbit::stageset::rungs]
    set entry [stage {40 20 2} {50 30 1}]
    list [::wobbit::stageset::error_at $rungs $entry delay 12e-15] \
        [::wobbit::stageset::error_at $rungs $entry transition 12e-15]
} -match near -result {2.0 -3.2}

# WORST ERROR

# At 10 fF the first stage errs +1.5 (delay) and -0.4 (transition), the
# second +0.5 and -2.5
test stageset-5.1 {the greatest and least error, and the worst, follow the stages in either order} -body {
    set rungs [::wobbit::stageset::rungs]
    set first [stage {40 20 2.3} {50 48 0.1}]
    set second [stage {40 30 1.1} {50 30 1.375}]
    set found {}
    foreach entries [list [list $first $second] [list $second $first]] {
        lappend found [::wobbit::stageset::extremes $rungs $entries 10e-15] \
            [::wobbit::stageset::worst_at $rungs $entries 10e-15]
    }
    set found
} -match near -result {{{1.5 0 delay} {-2.5 1 transition}} {2.5 1 transition -2.5}
    {{1.5 1 delay} {-2.5 0 transition}} {2.5 0 transition -2.5}}

test stageset-5.2 {a positive error wins where it is the larger} -body {
    set rungs [::wobbit::stageset::rungs]
    set first [stage {40 20 2.5} {50 48 0.1}]
    set second [stage {40 30 1.1} {50 30 1.5}]
    list [::wobbit::stageset::worst_at $rungs [list $first $second] 10e-15] \
        [::wobbit::stageset::worst_at $rungs [list $second $first] 10e-15]
} -match near -result {{2.5 0 delay 2.5} {2.5 1 delay 2.5}}

test stageset-5.3 {of two equal errors the first stage's is taken} -body {
    set entry [stage {40 20 2.3} {50 48 0.1}]
    ::wobbit::stageset::extremes [::wobbit::stageset::rungs] [list $entry $entry] 10e-15
} -match near -result {{1.5 0 delay} {-0.4 0 transition}}

# MINIMAX

# The first stage's delay errs by x - 10, the second's transition by
# (x - 20) / 2.5, and all else lies between, so the worst is least at
# x = 90/7 fF with an error of 20/7 either way
test stageset-6.1 {a best capacitance between two rungs, against a hand calculation} -body {
    set entries [list [stage {40 20 2} {50 47.5 0.1}] [stage {60 58 0.1} {50 30 1}]]
    lrange [fitted $entries] 0 1
} -match near -result {12.857142857142857e-15 2.857142857142857}

test stageset-6.2 {the two orders give the same capacitance and ratio, and the worst stage follows the order} -body {
    # the first stage errs by x - 10 (delay) and (x - 20) / 2.5 (transition),
    # the second by x - 13 in both
    set wide [stage {40 20 2} {50 30 1}]
    set narrow [stage {100 35 5} {80 28 4}]
    set one [::wobbit::stageset::minimax [::wobbit::stageset::rungs] [list $wide $narrow]]
    set other [::wobbit::stageset::minimax [::wobbit::stageset::rungs] [list $narrow $wide]]
    list [string equal [lrange $one 0 1] [lrange $other 0 1]] [lindex $one 0] [lindex $one 1] [lindex $one 2] [lindex $other 2]
} -match near -result {1 12.857142857142857e-15 2.857142857142857 0 1}

# A single stage whose delay errs by x - 9.001 and whose transition errs
# by x - 10.999 is best at 10 fF, with 0.999 either way. The other cases
# move each by 0.002 or swap them.
test stageset-6.3 {the worst just inside and just past the bound, delay over and transition under} -body {
    list [fitted [list [stage {40 21.998 2} {60 27.003 3}]]] [fitted [list [stage {40 22.002 2} {60 26.997 3}]]]
} -match near -result {{1e-14 0.999 0 {0.999 0 delay} {-0.999 0 transition} 1}
    {1e-14 1.001 0 {1.001 0 delay} {-1.001 0 transition} 1}}

test stageset-6.4 {the worst just inside and just past the bound, transition over and delay under} -body {
    list [fitted [list [stage {40 18.002 2} {60 32.997 3}]]] [fitted [list [stage {40 17.998 2} {60 33.003 3}]]]
} -match near -result {{1e-14 0.999 0 {0.999 0 transition} {-0.999 0 delay} 1}
    {1e-14 1.001 0 {1.001 0 transition} {-1.001 0 delay} 1}}

test stageset-6.5 {a best capacitance below the first rung or above the last fails} -body {
    set rungs [::wobbit::stageset::rungs]
    list [outcome {::wobbit::stageset::minimax $rungs [list [stage {10 20 1} {30 28 2}] [stage {40 41 1} {50 50 1}]]}] \
        [outcome {::wobbit::stageset::minimax $rungs [list [stage {100 20 1} {50 40 0.2}] [stage {80 30 1} {80 10 1}]]}]
} -result {{at the first rung (1e-15 F) the stages lie further above the pin than below it, so the best capacitance lies below the ladder} {at the last rung (3.2e-14 F) the stages lie further below the pin than above it, so the best capacitance lies above the ladder}}

test stageset-6.6 {a stage without one of its keys fails} -body {
    set rungs [::wobbit::stageset::rungs]
    set entry [stage {40 20 2} {50 30 1}]
    lmap key {real_delay real_transition delays transitions} {
        outcome {::wobbit::stageset::minimax $rungs [list $entry [dict remove $entry $key]]}
    }
} -result {{a stage has no real_delay} {a stage has no real_transition} {a stage has no delays} {a stage has no transitions}}

test stageset-6.7 {a garbled real delay, a real transition that is not positive and no stage at all fail} -body {
    set rungs [::wobbit::stageset::rungs]
    set entry [stage {40 20 2} {50 30 1}]
    list [outcome {::wobbit::stageset::minimax $rungs [list [dict replace $entry real_delay abc]]}] \
        [outcome {::wobbit::stageset::minimax $rungs [list [dict replace $entry real_delay nan]]}] \
        [outcome {::wobbit::stageset::minimax $rungs [list [dict replace $entry real_transition 0]]}] \
        [outcome {::wobbit::stageset::minimax $rungs [list [dict replace $entry real_transition -4e-11]]}] \
        [outcome {::wobbit::stageset::minimax $rungs [list [dict replace $entry real_transition x]]}] \
        [outcome {::wobbit::stageset::minimax $rungs {}}]
} -result {{real_delay 'abc' is not a number} {real_delay 'nan' is not a number} {real_transition '0' is not a positive number} {real_transition '-4e-11' is not a positive number} {real_transition 'x' is not a positive number} {no stage to fit a capacitance to}}

test stageset-6.8 {a ladder short of one rung fails} -body {
    set entry [stage {40 20 2} {50 30 1}]
    dict set entry transitions [lrange [dict get $entry transitions] 0 end-1]
    ::wobbit::stageset::minimax [::wobbit::stageset::rungs] [list $entry]
} -returnCodes error -result {a ladder of 16 rungs and 15 values}

test stageset-6.9 {a negative real delay is taken, its bound from its size} -body {
    # -29 + 2x ps in the ladder against -10 ps real errs by x - 9.5, and
    # the transition by x - 10.5
    fitted [list [stage {-10 -29 2} {30 9 2}]]
} -match near -result {1e-14 0.5 0 {0.5 0 delay} {-0.5 0 transition} 1}

# PAIRS

test stageset-7.1 {the chain gives each stage and side load its driver, the first stage none} -body {
    set chain [dict create \
        stages [list {instance u1 cell inv_1 pin A input in output n1} \
            {instance u2 cell nand2_1 pin B input n1 output n2} \
            {instance u3 cell xor2_1 pin A input n2 output out}] \
        sides [list {instance s1 cell nand2_1 pin A input n2 output s1_y} \
            {instance s2 cell inv_1 pin A input in output s2_y}]]
    ::wobbit::stageset::pairs $chain
} -result {{inv_1 nand2_1 B} {nand2_1 xor2_1 A} {nand2_1 nand2_1 A}}

test stageset-7.2 {every ring cell drives the pin of its first arc-state} -body {
    set drivers [dict create]
    dict for {cell interface} [interfaces] {
        dict set drivers $cell [dict create interface $interface grid {}]
    }
    ::wobbit::stageset::ring_pairs $drivers
} -result {{inv_1 inv_1 A} {nand2_1 nand2_1 A} {xor2_1 xor2_1 A}}

# STRENGTHS

test stageset-8.1 {drivers from weak to strong by their slope at the middle slew, in either order} -body {
    set one [::wobbit::stageset::strengths [ladders {inv_1 10 6 buf_2 4 7 inv_4 2 1.5}]]
    set other [::wobbit::stageset::strengths [ladders {inv_4 2 1.5 buf_2 4 7 inv_1 10 6}]]
    list [dict get $one rise] [dict get $one fall] [dict get $other rise] [dict get $other fall]
} -result {{inv_1 buf_2 inv_4} {buf_2 inv_1 inv_4} {inv_1 buf_2 inv_4} {buf_2 inv_1 inv_4}}

test stageset-8.2 {the slope is taken between 2 and 16 fF in seconds per farad} -body {
    set found [::wobbit::stageset::strengths [ladders {inv_1 10 6 inv_4 2 1.5}]]
    list [dict get $found slopes rise] [dict get $found slopes fall]
} -match near -result {{{inv_1 10000.0} {inv_4 2000.0}} {{inv_1 6000.0} {inv_4 1500.0}}}

# CHOICE OF THE SET

# Weak to strong: inv_1 nand2_1 buf_2 inv_4 on a rise, buf_2 inv_1 nand2_1
# inv_4 on a fall
namespace eval ::stageset_test {
    variable order {rise {inv_1 nand2_1 buf_2 inv_4} fall {buf_2 inv_1 nand2_1 inv_4}}
    variable receivers [dict create nand2_1 [dict get [::stageset_test::interfaces] nand2_1]]
}

test stageset-9.1 {chain and ring drivers first, then the weakest and the strongest, none twice} -body {
    ::wobbit::stageset::choose $receivers $order {{inv_1 nand2_1 B}} {{nand2_1 nand2_1 A}} {}
} -result {{nand2_1 A rise} {nand2_1 inv_1 inv_4} {nand2_1 A fall} {nand2_1 buf_2 inv_4} {nand2_1 B rise} {inv_1 inv_4} {nand2_1 B fall} {inv_1 buf_2 inv_4}}

test stageset-9.2 {an excluded weakest gives way to the next weakest} -body {
    ::wobbit::stageset::choose $receivers $order {{inv_1 nand2_1 B}} {} {{inv_1 nand2_1 A} {buf_2 nand2_1 A}}
} -result {{nand2_1 A rise} {nand2_1 inv_4} {nand2_1 A fall} {nand2_1 inv_4} {nand2_1 B rise} {inv_1 inv_4} {nand2_1 B fall} {inv_1 buf_2 inv_4}}

test stageset-9.3 {an excluded strongest gives way to the next strongest} -body {
    ::wobbit::stageset::choose $receivers $order {} {} {{inv_4 nand2_1 A} {inv_4 nand2_1 B} {nand2_1 nand2_1 B}}
} -result {{nand2_1 A rise} {inv_1 buf_2} {nand2_1 A fall} {buf_2 nand2_1} {nand2_1 B rise} {inv_1 buf_2} {nand2_1 B fall} {buf_2 inv_1}}

test stageset-9.4 {an excluded chain or ring pair does not enter} -body {
    ::wobbit::stageset::choose $receivers $order {{inv_1 nand2_1 B}} {{nand2_1 nand2_1 A}} {{inv_1 nand2_1 B} {nand2_1 nand2_1 A}}
} -result {{nand2_1 A rise} {inv_1 inv_4} {nand2_1 A fall} {buf_2 inv_4} {nand2_1 B rise} {nand2_1 inv_4} {nand2_1 B fall} {buf_2 inv_4}}

test stageset-9.5 {a pair given by both the chain and a ring, and a driver on both ends, appears once} -body {
    set found [::wobbit::stageset::choose $receivers {rise {inv_1 inv_4} fall {inv_4 inv_1}} \
        {{inv_1 nand2_1 A} {inv_4 nand2_1 A}} {{inv_1 nand2_1 A}} {}]
    list [dict get $found {nand2_1 A rise}] [dict get $found {nand2_1 A fall}] [dict get $found {nand2_1 B rise}] \
        [::wobbit::stageset::choose $receivers {rise inv_1 fall inv_1} {} {} {}]
} -result {{inv_1 inv_4} {inv_1 inv_4} {inv_1 inv_4} {{nand2_1 A rise} inv_1 {nand2_1 A fall} inv_1 {nand2_1 B rise} inv_1 {nand2_1 B fall} inv_1}}

test stageset-9.6 {the order that strengths gives feeds the choice} -body {
    set strengths [::wobbit::stageset::strengths [ladders {inv_4 2 1.5 inv_1 10 6 buf_2 4 7}]]
    ::wobbit::stageset::choose $receivers $strengths {} {} {}
} -result {{nand2_1 A rise} {inv_1 inv_4} {nand2_1 A fall} {buf_2 inv_4} {nand2_1 B rise} {inv_1 inv_4} {nand2_1 B fall} {buf_2 inv_4}}

# STATES OF THE RECEIVING PINS

test stageset-10.1 {every arc-state of a pin, and a pin without one fails} -body {
    set xor [dict get [interfaces] xor2_1]
    list [::wobbit::stageset::pin_states $xor B] [outcome {::wobbit::stageset::pin_states $xor C}]
} -result {{{pin B side {A 0} sense positive_unate} {pin B side {A 1} sense negative_unate}} {input C of xor2_1 has no arc}}

test stageset-10.2 {side levels as the report writes them} -body {
    list [::wobbit::stageset::side_text {pin A side {B 0} sense positive_unate}] \
        [::wobbit::stageset::side_text {pin A1 side {A2 1 B1 0} sense negative_unate}] \
        [::wobbit::stageset::side_text {pin A side {} sense negative_unate}]
} -result {B=0 A2=1,B1=0 -}

test stageset-10.3 {each driver gets every state of the pins it drives, once} -body {
    set set_of [dict create {xor2_1 A rise} {inv_1 nand2_1} {xor2_1 A fall} {inv_1} {nand2_1 B rise} {inv_1} {nand2_1 B fall} {}]
    ::wobbit::stageset::receiving $set_of [interfaces]
} -result {inv_1 {{xor2_1 A 0} {xor2_1 A 1} {nand2_1 B 0}} nand2_1 {{xor2_1 A 0} {xor2_1 A 1}}}

# RESULTS OF A SESSION

test stageset-11.1 {the session runs both edges at the middle and last slew, with the receivers' levels} -body {
    set description [description]
    list [lmap run [dict get $description runs] {dict get $run tag}] \
        [lmap run [dict get $description runs] {lmap output [dict get $run outputs] {dict get $output levels}}] \
        [dict keys [dict get [lindex [dict get $description runs] 0] readbacks]]
} -result {{s0_rise_e0 s0_fall_e0 s1_rise_e0 s1_fall_e0} {{{1.8 0.0} {0.0 1.8}} {{0.0 1.8} {1.8 0.0}} {{1.8 0.0} {0.0 1.8}} {{0.0 1.8} {1.8 0.0}}} {vin cr0 cr1}}

test stageset-11.2 {clean values give the delay and transition of every output} -body {
    set found [::wobbit::stageset::results [description] [clean_values [description]]]
    list [dict keys $found] [dict get $found {0 rise}] [dict get $found {1 fall} e0 d1]
} -result {{{0 rise} {0 fall} {1 rise} {1 fall}} {e0 {d0 {delay 30e-12 transition 40e-12} d1 {delay 31e-12 transition 41e-12}}} {delay 46e-12 transition 56e-12}}

test stageset-11.3 {every missing value fails} -body {
    set description [description]
    set values [clean_values $description]
    set passed {}
    foreach name [dict keys $values] {
        if {![catch {::wobbit::stageset::results $description [dict remove $values $name]}]} {
            lappend passed $name
        }
    }
    list [dict size $values] $passed
} -result {52 {}}

test stageset-11.4 {every garbled value fails} -body {
    set description [description]
    set values [clean_values $description]
    set passed {}
    foreach name [dict keys $values] {
        foreach garbled {abc {} nan} {
            if {![catch {::wobbit::stageset::results $description [dict replace $values $name $garbled]}]} {
                lappend passed "$name $garbled"
            }
        }
    }
    set passed
} -result {}

test stageset-11.5 {a missing delay and a garbled or zero transition fail with their names} -body {
    list [checked s0_fall_e0_d0_delay "" 1] [checked s1_rise_e0_d1_transition abc] [checked s0_rise_e0_d0_transition 0] \
        [checked s1_fall_e0_d1_transition -1e-12]
} -result {{no value of s0_fall_e0_d0_delay} {s1_rise_e0_d1_transition is 'abc', not a number} {s0_rise_e0: the transition at d0 is 0 s} {s1_fall_e0: the transition at d1 is -1e-12 s}}

test stageset-11.6 {a negative delay passes} -body {
    list [checked s0_rise_e0_d0_delay -2e-12] [checked s1_fall_e0_d1_delay -1e-11]
} -result {ok ok}

test stageset-11.7 {an output short of its far slew threshold fails, one on it passes} -body {
    list [checked s0_rise_e0_d0_end 1.43] [checked s0_rise_e0_d0_end 1.44] \
        [checked s1_fall_e0_d1_end 0.37] [checked s1_fall_e0_d1_end 0.36]
} -result {{s0_rise_e0: d0 ends at 1.43 V, short of its far slew threshold at 1.44 V} ok {s1_fall_e0: d1 ends at 0.37 V, short of its far slew threshold at 0.36 V} ok}

test stageset-11.8 {a receiver more than 1 % off its starting level fails} -body {
    list [checked s0_rise_e0_r0_start 1.783] [checked s0_rise_e0_r0_start 1.781] \
        [checked s0_rise_e0_r1_start 0.017] [checked s0_rise_e0_r1_start 0.019] [checked s1_fall_e0_r1_start 1.7]
} -result {ok {s0_rise_e0: receiver output r0 starts at 1.781 V, not within 1 % of 1.8 V} ok {s0_rise_e0: receiver output r1 starts at 0.019 V, not within 1 % of 0.0 V} {s1_fall_e0: receiver output r1 starts at 1.7 V, not within 1 % of 1.8 V}}

test stageset-11.9 {a receiver that has not moved 5 % of the way fails, on either rail} -body {
    list [checked s0_rise_e0_r0_last 1.72] [checked s0_rise_e0_r0_last 1.70] \
        [checked s0_fall_e0_r0_last 0.08] [checked s0_fall_e0_r0_last 0.1] [checked s1_rise_e0_r1_last 0.0]
} -result {{s0_rise_e0: receiver output r0 has moved 4.44 % of the way to 0.0 V, not 5 %} ok {s0_fall_e0: receiver output r0 has moved 4.44 % of the way to 1.8 V, not 5 %} ok {s1_rise_e0: receiver output r1 has moved 0 % of the way to 1.8 V, not 5 %}}

test stageset-11.10 {a read-back that differs fails} -body {
    list [checked s0_rise_e0_cr1 2e-15] [checked s1_fall_e0_cr0 1.00001e-15] \
        [checked s0_fall_e0_vin {0 1.8 5e-11 1.8 1e-10 0 1e-9 0}] [checked s0_rise_e0_cr0 "" 1]
} -match glob -result {{s0_rise_e0: cr1 reads back as '2e-15', not '1e-15'} ok {s0_fall_e0: vin reads back as '0 1.8 5e-11 1.8 1e-10 0 1e-9 0', not '*'} {no read-back of cr0 in s0_rise_e0}}


test stageset-9.1 {a stage set without a chain whose pairs stay out fails before any run} -body {
    lmap chains [list {} [list [file join $::wobbit_root sta chain.v]]] {
        catch {::wobbit::stageset::measure {} {} {} {} $chains [file join $::wobbit_root build tests stageset]} message
        set message
    }
} -result {{the stage set needs the first chain and at least one chain whose pairs stay out, not 0 chains} {the stage set needs the first chain and at least one chain whose pairs stay out, not 1 chains}}

}
