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
