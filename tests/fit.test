package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::fit

namespace eval ::fit_test {
    # N and P terms of unequal size and sign, so that a swap of the axes shows
    variable known {0.302 -0.284 0.0011 0.0025 -0.0007}
}

proc ::fit_test::changes {coefficients {offsets ""}} {
    if {$offsets eq ""} {
        set offsets $::wobbit::fit::offsets
    }
    set changes [dict create]
    foreach offset $offsets {
        dict set changes $offset [::wobbit::fit::evaluate $coefficients {*}$offset]
    }
    return $changes
}

proc ::fit_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(abs($want), 1e-3)} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::fit_test::near

namespace eval ::fit_test {

test fit-1.1 {the fit recovers known coefficients from values made up from them} -body {
    ::wobbit::fit::quadratic [changes $known]
} -match near -result {0.302 -0.284 0.0011 0.0025 -0.0007}

test fit-1.2 {values with the axes swapped give the swapped coefficients, not the known ones} -body {
    set swapped [dict create]
    dict for {offset value} [changes $known] {
        dict set swapped [lreverse $offset] $value
    }
    ::wobbit::fit::quadratic $swapped
} -match near -result {-0.284 0.302 0.0025 0.0011 -0.0007}

test fit-1.3 {the value at an offset the fit never saw, against a hand calculation} -body {
    # -13.59 - 5.68 + 2.2275 + 1.0 + 0.63
    ::wobbit::fit::evaluate $known -45 20
} -match near -result -15.4125

test fit-1.4 {a bump at (60, 0) leaves residuals on the N axis only} -body {
    set changes [changes $known]
    dict set changes {60 0} [expr {[dict get $changes {60 0}] + 0.5}]
    set coefficients [::wobbit::fit::quadratic $changes]
    set sizes [lmap residual [::wobbit::fit::residuals $coefficients $changes] {expr {abs($residual)}}]
    list [expr {[tcl::mathfunc::max {*}[lrange $sizes 5 end]] < 1e-9}] [expr {[tcl::mathfunc::max {*}[lrange $sizes 1 4]] > 0.05}]
} -result {1 1}

test fit-2.1 {an offset whose run is missing fails} -body {
    ::wobbit::fit::quadratic [dict remove [changes $known] {0 -60}]
} -returnCodes error -result {fit: no run at offset (0 -60) mV}

test fit-2.2 {a garbled or infinite change fails} -body {
    lmap value {x nan inf {}} {
        catch {::wobbit::fit::quadratic [dict replace [changes $known] {30 0} $value]} message
        set message
    }
} -result {{fit: the change at (30 0) mV is 'x', not a number} {fit: the change at (30 0) mV is 'nan', not a number} {fit: the change at (30 0) mV is 'inf', not a number} {fit: the change at (30 0) mV is '', not a number}}

test fit-2.3 {an offset beyond the list fails} -body {
    ::wobbit::fit::quadratic [dict replace [changes $known] {10 10} 1.0]
} -returnCodes error -result {fit: 11 offsets where 10 are expected}

test fit-2.4 {offsets that leave a term undetermined fail} -body {
    set offsets {{0 0} {30 0} {-30 0} {0 30} {0 -30}}
    ::wobbit::fit::quadratic [changes $known $offsets] $offsets
} -returnCodes error -match glob -result {fit: the offsets do not determine term *}

test fit-2.5 {changes that are not a dict fail} -body {
    ::wobbit::fit::quadratic {a b c}
} -returnCodes error -result {fit: the changes are not a dict of offsets}

}

# OFFSET FIT

namespace eval ::fit_test {
    # Linear models for hand calculations: T = 400 + 0.4 n - 0.2 p and 800 + 0.5 n - 1.0 p
    variable linear {NAND {cell nand2_2 period 400.0 coefficients {0.4 -0.2 0 0 0}}
                     NOR  {cell nor3_1 period 800.0 coefficients {0.5 -1.0 0 0 0}}}
}

# Period models of tests/cases/fit/models.txt
proc ::fit_test::models {} {
    ::wobbit::fit::read_models [file join $::wobbit_root tests cases fit models.txt] tt_025C_1v80
}

# Periods of MODELS at (N, P) mV
proc ::fit_test::periods_at {models n p} {
    dict map {flavour model} $models {::wobbit::fit::model_period $model $n $p}
}

proc ::fit_test::case {name} {
    file join $::wobbit_root tests cases fit $name
}

proc ::fit_test::failure {script} {
    catch {uplevel 1 $script} message
    return [string map [list [file join $::wobbit_root tests cases fit]/ ""] $message]
}

namespace eval ::fit_test {

test fit-3.1 {the linear start at a planted die equals Cramer's rule on the models' linear slopes} -body {
    set models [models]
    set periods [periods_at $models 21.3 -11.3]
    # dT = T - T0 on each ring; n = (dT1 B2 - dT2 B1) / D and p = (A1 dT2 - A2 dT1) / D,
    # D = A1 B2 - A2 B1 = 0.3032 x -0.9300 - 0.6015 x -0.2852 = -0.1104282
    lassign [dict get $models NAND coefficients] a1 b1
    lassign [dict get $models NOR coefficients] a2 b2
    set t1 [expr {[dict get $periods NAND] - 353.199}]
    set t2 [expr {[dict get $periods NOR] - 870.822}]
    set determinant [expr {$a1 * $b2 - $a2 * $b1}]
    list [format %.7f $determinant] \
        [near [list [expr {($t1 * $b2 - $t2 * $b1) / $determinant}] [expr {($a1 * $t2 - $a2 * $t1) / $determinant}]] \
            [::wobbit::fit::linear_start $models $periods]]
} -result {-0.1104282 1}

test fit-3.2 {Gauss-Newton returns the planted offsets of periods made from the models, corners of the range} -body {
    set models [models]
    lmap offset {{21.3 -21.3} {-21.3 21.3} {-21.3 -21.3} {21.3 21.3} {1.3 -1.3}} {
        set fitted [::wobbit::fit::offsets $models [periods_at $models {*}$offset]]
        list [format %.6f [dict get $fitted dvtn]] [format %.6f [dict get $fitted dvtp]] [expr {[dict get $fitted iterations] <= 4}]
    }
} -result {{21.300000 -21.300000 1} {-21.300000 21.300000 1} {-21.300000 -21.300000 1} {21.300000 21.300000 1} {1.300000 -1.300000 1}}

test fit-3.3 {the linear models' solve against a hand calculation, in one step} -body {
    # 0.4 n - 0.2 p = 10 and 0.5 n - p = -5, so p = 0.5 n + 5, 0.3 n = 11, n = 110/3 and p = 70/3
    set fitted [::wobbit::fit::offsets $linear {NAND 410.0 NOR 795.0}]
    list [near [list [expr {110.0 / 3}] [expr {70.0 / 3}]] [list [dict get $fitted dvtn] [dict get $fitted dvtp]]] \
        [dict get $fitted iterations]
} -result {1 1}

test fit-3.4 {the condition number of the relative Jacobian against a hand calculation} -body {
    # Rows (0.4, -0.2)/400 and (0.5, -1.0)/800: J^T J = 1e-6 {{1.390625 -1.28125} {-1.28125 1.8125}},
    # eigenvalues 1e-6 (1.6015625 +- 1.2984977), 2.9000602 and 0.8789063/2.9000602 = 0.3030648,
    # condition sqrt(2.9000602 / 0.3030648) = 3.0934
    list [format %.4f [dict get [::wobbit::fit::offsets $linear {NAND 400.0 NOR 800.0}] condition]] \
        [format %.4f [::wobbit::fit::condition {{3 0} {0 1}}]] [format %.4f [::wobbit::fit::condition {{0 1} {3 0}}]]
} -result {3.0934 3.0000 3.0000}

test fit-3.5 {a period 0.1 % long moves the offsets by the hand solve of the linear models} -body {
    # NAND 0.4 ps: 0.4 n - 0.2 p = 0.4, 0.5 n - p = 0, so n = 4/3, p = 2/3
    # NOR 0.8 ps: 0.4 n - 0.2 p = 0, 0.5 n - p = 0.8, so n = -0.5333, p = -1.0667
    set moves [::wobbit::fit::period_error_moves $linear 1e-3]
    list [near [list [expr {4.0 / 3}] [expr {2.0 / 3}]] [dict get $moves NAND]] \
        [near [list [expr {-0.8 / 1.5}] [expr {-1.6 / 1.5}]] [dict get $moves NOR]]
} -result {1 1}

test fit-3.6 {offsets just inside 60 mV are returned and just past it refused, both axes and signs} -body {
    set models [models]
    lmap offset {{59.9 0} {60.1 0} {-59.9 0} {-60.1 0} {0 59.9} {0 60.1} {0 -59.9} {0 -60.1}} {
        # a solution on an axis may come out as -0.0000
        expr {[catch {::wobbit::fit::offsets $models [periods_at $models {*}$offset]} message]
              ? [string map {-0.0000 0.0000} $message] : "fitted"}
    }
} -result {fitted {the solution (60.1000, 0.0000) mV lies outside the +-60 mV the period models were fitted over} fitted {the solution (-60.1000, 0.0000) mV lies outside the +-60 mV the period models were fitted over} fitted {the solution (0.0000, 60.1000) mV lies outside the +-60 mV the period models were fitted over} fitted {the solution (0.0000, -60.1000) mV lies outside the +-60 mV the period models were fitted over}}

test fit-3.7 {a period pair that no offset within 60 mV explains is refused} -body {
    # Both rings 10 % slow asks for a far larger dVtn than the models were fitted over
    failure {::wobbit::fit::offsets [models] {NAND 388.5189 NOR 957.9042}}
} -match glob -result {the solution (* mV lies outside the +-60 mV the period models were fitted over}

test fit-3.8 {periods that the quadratics never reach do not converge} -body {
    failure {::wobbit::fit::offsets [models] {NAND 400 NOR 800}}
} -match glob -result {no convergence in 20 iterations *}

test fit-3.9 {an iteration limit that is reached refuses the die} -body {
    set models [models]
    failure {::wobbit::fit::offsets $models [periods_at $models 21.3 -21.3] 1}
} -match glob -result {no convergence in 1 iterations (last step * mV, at *)}

test fit-3.10 {a period that is not a positive finite number is refused} -body {
    set models [models]
    lmap periods {{NAND 0 NOR 870} {NAND 353 NOR -870} {NAND 353 NOR Inf} {NAND 353 NOR NaN} {NAND x NOR 870} {NAND 353}} {
        failure {::wobbit::fit::offsets $models $periods}
    }
} -result {{the NAND period '0' ps is not a positive finite number} {the NOR period '-870' ps is not a positive finite number} {the NOR period 'Inf' ps is not a positive finite number} {the NOR period 'NaN' ps is not a positive finite number} {the NAND period 'x' ps is not a positive finite number} {no NOR period}}

test fit-3.11 {models that do not separate the axes are refused} -body {
    failure {::wobbit::fit::offsets {NAND {period 400.0 coefficients {0.4 -0.2 0 0 0}} NOR {period 800.0 coefficients {0.8 -0.4 0 0 0}}} {NAND 401 NOR 802}}
} -result {the period models do not separate dVtn from dVtp}

test fit-3.12 {a fit that needs exactly its iteration limit converges, and one step fewer refuses it} -body {
    set models [models]
    set periods [periods_at $models 21.3 -21.3]
    set steps [dict get [::wobbit::fit::offsets $models $periods] iterations]
    list $steps [dict get [::wobbit::fit::offsets $models $periods $steps] iterations] \
        [catch {::wobbit::fit::offsets $models $periods [expr {$steps - 1}]}]
} -result {3 3 1}

test fit-3.13 {a step just under the stopping size ends the fit, and one just over it does not} -body {
    set models [models]
    set periods [periods_at $models 21.3 -21.3]
    set second [lindex [dict get [::wobbit::fit::offsets $models $periods] steps] 1]
    list [expr {$second >= 1e-3}] \
        [dict get [::wobbit::fit::offsets $models $periods 20 [expr {$second * 1.001}]] iterations] \
        [dict get [::wobbit::fit::offsets $models $periods 20 [expr {$second * 0.999}]] iterations]
} -result {1 2 3}

# RECOVERY

test fit-4.1 {a die just inside 2 mV passes and just past fails, each axis and sign} -body {
    lmap error {{1.999 0} {2.001 0} {-1.999 0} {-2.001 0} {0 1.999} {0 2.001} {0 -1.999} {0 -2.001}} {
        lassign [::wobbit::fit::recovery {21.3 -11.3} [list [expr {21.3 + [lindex $error 0]}] [expr {-11.3 + [lindex $error 1]}]] 2.0] n p pass
        list [format %+.3f $n] [format %+.3f $p] $pass
    }
} -result {{+1.999 +0.000 1} {+2.001 +0.000 0} {-1.999 +0.000 1} {-2.001 +0.000 0} {+0.000 +1.999 1} {+0.000 +2.001 0} {+0.000 -1.999 1} {+0.000 -2.001 0}}

test fit-4.2 {offsets that are not numbers cannot be judged} -body {
    lmap fitted {{x 1} {1 NaN} {1}} {
        failure {::wobbit::fit::recovery {1 1} $fitted 2.0}
    }
} -result {{offsets '1 1' and 'x 1' cannot be compared} {offsets '1 1' and '1 NaN' cannot be compared} {offsets '1 1' and '1' cannot be compared}}

# MODEL FILE

test fit-5.1 {a model file read back gives the models written} -body {
    file mkdir [file join $::wobbit_root build tests fit]
    set path [file join $::wobbit_root build tests fit models_roundtrip.txt]
    set plan {step 2.3533333333333334e-13 stop 5.648e-09 settle 3 periods 10}
    ::wobbit::fit::write_models $path tt_025C_1v80 \
        [dict create NAND {cell nand2_2 period 353.19912345678 coefficients {0.3032 -0.2852 3.12e-4 4.59e-4 -1.43e-4}} \
             NOR {cell nor3_1 period 870.822 coefficients {0.6015 -0.93 4.15e-4 1.75e-3 -2.91e-4}}] \
        [dict create NAND $plan NOR $plan]
    set models [::wobbit::fit::read_models $path tt_025C_1v80]
    file delete $path
    list [dict get $models NAND period] [dict get $models NOR coefficients] \
        [dict map {name value} [dict get $models NAND plan] {expr {$value == [dict get $plan $name]}}]
} -result {353.19912345678 {0.6015 -0.93 0.000415 0.00175 -0.000291} {step 1 stop 1 settle 1 periods 1}}

test fit-5.2 {a garbled or missing model file fails with the file and line} -body {
    lmap name {models_missing_coefficient.txt models_no_nor.txt models_not_a_number.txt models_other_corner.txt no_such_models.txt} {
        failure {::wobbit::fit::read_models [case $name] tt_025C_1v80}
    }
} -result {{models_missing_coefficient.txt line 4: 12 fields, not 13} {models_no_nor.txt: no NOR period model} {models_not_a_number.txt line 4: A '0.6O15' is not a number} {models_other_corner.txt line 4: corner ff_n40C_1v95, not tt_025C_1v80} {no_such_models.txt is missing (bin/wobbit rings writes it)}}

test fit-5.3 {a flavour given twice or unknown fails with its line} -body {
    set text [::wobbit::spice::read_text [case models.txt]]
    file mkdir [file join $::wobbit_root build tests fit]
    set path [file join $::wobbit_root build tests fit models_twice.txt]
    set messages {}
    foreach extra [list [lindex [split $text \n] 2] "INV [join [lrange [split [lindex [split $text \n] 2]] 1 end]]"] {
        ::wobbit::spice::write_text $path "$text$extra\n"
        catch {::wobbit::fit::read_models $path tt_025C_1v80} message
        lappend messages [file tail $message]
    }
    file delete $path
    set messages
} -match glob -result {{*models_twice.txt line 5: NAND is given twice} {*models_twice.txt line 5: 'INV' is not a flavour of the fit (NAND, NOR)}}

# PERIODS FILE

test fit-6.1 {a periods file with comments, spaces around fields and two dies} -body {
    ::wobbit::fit::read_periods [case periods.csv]
} -result {{w1-d07 {NAND 360.125 NOR 880.5} 3} {w1-d08 {NAND 351.9 NOR 866.25} 4}}

test fit-6.2 {every garbled periods file fails with its file and line} -body {
    lmap name {text_in_number.csv missing_column.csv extra_column.csv duplicate_die.csv no_header.csv empty.csv header_only.csv infinite.csv no_such_file.csv} {
        failure {::wobbit::fit::read_periods [case $name]}
    }
} -result {{text_in_number.csv line 3: nand_ps '351.9x' is not a number} {missing_column.csv line 3: 2 fields, not 3 (die,nand_ps,nor_ps)} {extra_column.csv line 2: 4 fields, not 3 (die,nand_ps,nor_ps)} {duplicate_die.csv line 4: die w1-d07 is given twice, first on line 2} {no_header.csv line 2: the first line is 'w1-d07,360.125,880.5', not the header die,nand_ps,nor_ps} {empty.csv line 1: no header die,nand_ps,nor_ps, the file is empty} {header_only.csv line 2: no die after the header} {infinite.csv line 3: nand_ps 'Inf' is not a number} {no_such_file.csv cannot be read}}

}
