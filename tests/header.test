package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::header

namespace eval ::header_test {
    variable path [file join $::wobbit_root tests cases header header_tt.lib]
    set channel [open $path r]
    variable text [read $channel]
    close $channel
}

proc ::header_test::relative {expected actual} {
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
::tcltest::customMatch relative ::header_test::relative

# Facts of the header with some of its text replaced
proc ::header_test::facts {{changes {}}} {
    variable text
    set changed [string map $changes $text]
    if {$changes ne "" && $changed eq $text} {
        error "no change made to the header"
    }
    return [::wobbit::header::facts [::wobbit::liberty::parse $changed header]]
}

# Facts with one attribute line replaced, or removed when LINE is empty
proc ::header_test::facts_with {name line} {
    variable text
    if {![regexp -line "^\\s*$name \\s*:.*$" $text old]} {
        error "no attribute $name in the header"
    }
    return [::wobbit::header::facts [::wobbit::liberty::parse [string map [list $old $line] $text] header]]
}

proc ::header_test::outcome {script} {
    if {[catch {uplevel 1 $script}]} {
        return error
    }
    return ok
}

namespace eval ::header_test {

# UNITS

test header-1.1 {nanosecond} -body {
    ::wobbit::header::unit_scale "1ns" s
} -match relative -result 1e-9

test header-1.2 {picofarad from a complex attribute} -body {
    ::wobbit::header::unit_scale {1 pf} f
} -match relative -result 1e-12

test header-1.3 {picosecond and a larger multiple} -body {
    list [::wobbit::header::unit_scale "1ps" s] [::wobbit::header::unit_scale "10ps" s]
} -match relative -result {1e-12 1e-11}

test header-1.4 {quotes, commas and capitals are accepted} -body {
    list [::wobbit::header::unit_scale {"1NS"} s] [::wobbit::header::unit_scale "1.0000000000,pf" f] \
        [::wobbit::header::unit_scale "1V" v]
} -match relative -result {1e-9 1e-12 1}

test header-1.5 {garbled units fail} -body {
    lmap unit {ns "1 xs" 1..0ns "" abc "1 n s" 1nss} {
        outcome {::wobbit::header::unit_scale $unit s}
    }
} -result {error error error error error error error}

test header-1.6 {unit of another quantity fails} -body {
    ::wobbit::header::unit_scale "1ns" v
} -returnCodes error -result {unit '1ns' is not a multiple of v}

# FACTS

test header-2.1 {units of the header} -body {
    set facts [facts]
    list [dict get $facts time_unit] [dict get $facts voltage_unit] [dict get $facts capacitance_unit]
} -match relative -result {1e-9 1 1e-12}

test header-2.2 {thresholds and derate} -body {
    set facts [facts]
    lmap name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library default_max_transition
    } {dict get $facts $name}
} -match relative -result {50 45 55 40 20 80 10 90 0.5 1.5}

test header-2.3 {corner, process and operating point} -body {
    set facts [facts]
    lmap name {name corner process voltage temperature voltage_map} {dict get $facts $name}
} -result {wobbit_header_tt tt_025C_1v80 tt 1.8 25.0 {VPWR 1.8 VGND 0}}

test header-2.4 {process of another corner name} -body {
    dict get [facts {tt_025C_1v80 ss_025C_1v80}] process
} -result ss

test header-2.5 {operating condition whose name has no process fails} -body {
    facts {tt_025C_1v80 nokit_025C_1v80}
} -returnCodes error -result {operating condition nokit_025C_1v80 names no process corner}

test header-2.6 {default operating condition without its group fails} -body {
    facts {{default_operating_conditions : "tt_025C_1v80"} {default_operating_conditions : "tt_100C_1v80"}}
} -returnCodes error -match glob -result {*no operating_conditions "tt_100C_1v80"}

test header-2.7 {carried statements keep their order and leave the cells out} -body {
    lmap statement [dict get [facts] statements] {
        expr {[dict get $statement kind] eq "group" ? [dict get $statement type] : [dict get $statement name]}
    }
} -result {technology delay_model time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit default_max_transition input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_derate_from_library slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall nom_process nom_temperature nom_voltage voltage_map voltage_map default_operating_conditions operating_conditions}

test header-2.8 {operating voltage off nom_voltage fails} -body {
    list [outcome {facts_with nom_voltage "nom_voltage : 1.8000000005 ;"}] \
        [outcome {facts_with nom_voltage "nom_voltage : 1.800000002 ;"}]
} -result {ok error}

# SLEW THRESHOLDS

test header-3.1 {rise thresholds out of order fail} -body {
    facts {{slew_lower_threshold_pct_rise : 20.000000000} {slew_lower_threshold_pct_rise : 85}}
} -returnCodes error -result {slew thresholds 85.0 and 80.0 of the rise edge are out of order}

test header-3.2 {fall thresholds out of order fail} -body {
    facts {{slew_upper_threshold_pct_fall : 90.000000000} {slew_upper_threshold_pct_fall : 5}}
} -returnCodes error -result {slew thresholds 10.0 and 5.0 of the fall edge are out of order}

test header-3.3 {equal thresholds fail} -body {
    outcome {facts {{slew_upper_threshold_pct_rise : 80.000000000} {slew_upper_threshold_pct_rise : 20}}}
} -result error

test header-3.4 {thresholds at 0 and 100 pass, just outside fail} -body {
    list [outcome {facts_with slew_lower_threshold_pct_fall "slew_lower_threshold_pct_fall : 0 ;"}] \
        [outcome {facts_with slew_lower_threshold_pct_fall "slew_lower_threshold_pct_fall : -0.01 ;"}] \
        [outcome {facts_with slew_upper_threshold_pct_rise "slew_upper_threshold_pct_rise : 100 ;"}] \
        [outcome {facts_with slew_upper_threshold_pct_rise "slew_upper_threshold_pct_rise : 100.01 ;"}]
} -result {ok error ok error}

test header-3.5 {derate must be positive} -body {
    list [outcome {facts_with slew_derate_from_library "slew_derate_from_library : 0.001 ;"}] \
        [outcome {facts_with slew_derate_from_library "slew_derate_from_library : 0 ;"}] \
        [outcome {facts_with slew_derate_from_library "slew_derate_from_library : -0.5 ;"}]
} -result {ok error error}

# MISSING AND GARBLED ATTRIBUTES

test header-4.1 {every missing attribute fails} -body {
    set passed {}
    foreach name {
        time_unit voltage_unit default_max_transition nom_voltage nom_temperature
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library default_operating_conditions
    } {
        if {[outcome {facts_with $name ""}] eq "ok"} {
            lappend passed $name
        }
    }
    set passed
} -result {}

test header-4.2 {missing capacitive_load_unit fails} -body {
    facts {{capacitive_load_unit (1.0000000000, "pf") ;} {}}
} -returnCodes error -match glob -result {*no complex attribute capacitive_load_unit}

test header-4.3 {missing operating voltage fails} -body {
    facts {{        voltage : 1.8000000000 ;} {}}
} -returnCodes error -match glob -result {*no attribute voltage}

test header-4.4 {attribute that is not a number fails} -body {
    facts_with slew_derate_from_library "slew_derate_from_library : 0.5x ;"
} -returnCodes error -result {header attribute slew_derate_from_library is '0.5x', not a number}

test header-4.5 {garbled time unit fails} -body {
    facts_with time_unit {time_unit : "1nsec" ;}
} -returnCodes error -match glob -result {unit '1nsec' is not a multiple of s}

test header-4.6 {a group that is not a library fails} -body {
    ::wobbit::header::facts [::wobbit::liberty::group cell {wobbit_inv} {}]
} -returnCodes error -result {not a library group}

# FULL RAMP

test header-5.1 {rise ramp from the rise thresholds} -body {
    # 0.1 ns x 0.5 x 100 / (80 - 20)
    ::wobbit::header::full_ramp [facts] 1e-10 rise
} -match relative -result 8.333333333333333e-11

test header-5.2 {fall ramp from the fall thresholds} -body {
    # 0.1 ns x 0.5 x 100 / (90 - 10)
    ::wobbit::header::full_ramp [facts] 1e-10 fall
} -match relative -result 6.25e-11

test header-5.3 {ramp with a derate of 1 and 30 to 70 %} -body {
    set facts [dict merge [facts] {slew_derate_from_library 1.0 slew_lower_threshold_pct_rise 30.0 slew_upper_threshold_pct_rise 70.0}]
    # 1.5 ns x 1 x 100 / 40
    ::wobbit::header::full_ramp $facts 1.5e-9 rise
} -match relative -result 3.75e-9

test header-5.4 {ramp of an unknown edge fails} -body {
    ::wobbit::header::full_ramp [facts] 1e-10 up
} -returnCodes error -match glob -result *slew_lower_threshold_pct_up*

}
