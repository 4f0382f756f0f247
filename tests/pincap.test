package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::build
package require wobbit::pincap

namespace eval ::pincap_test {
    variable corner tt_025C_1v80
    variable cases [file join $::wobbit_root tests cases pincap]
    variable folder [file join $::wobbit_root build tests pincap]
    variable vdd 1.8
}

::tcltest::customMatch relative {::pincap_test::within 1e-6}
::tcltest::customMatch tenth_percent {::pincap_test::within 1e-3}

# Numbers equal to within SHARE of their size, list against list
proc ::pincap_test::within {share expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![string is double -strict $b] || abs($a - $b) > $share * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# One run of a made-up session: a rising or falling edge of pin A with the
# waves and levels that its values must show
proc ::pincap_test::run {edge} {
    variable vdd
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set high [expr {$before ? 0.0 : $vdd}]
    set low [expr {$before ? $vdd : 0.0}]
    return [dict create tag a_$edge pin A edge $edge waves [dict create vs_a {0 0 5e-11 0 1e-10 1.8}] \
        levels [dict create source_start $high source_end $low driven_start $high driven_end $low \
            pin_end [expr {$before ? 0.0 : $vdd}]] swing 0.9]
}

# What ngspice would print for RUN: charges of 3.6 fC (rise) and 5.4 fC
# (fall) over the window, half of each to the threshold
proc ::pincap_test::run_values {run} {
    set tag [dict get $run tag]
    set sign [expr {[dict get $run edge] eq "rise" ? -1.0 : 1.0}]
    set charge [expr {[dict get $run edge] eq "rise" ? 3.6e-15 : 5.4e-15}]
    set values [dict create ${tag}_vs_a {0 0 5e-11 0 1e-10 1.8} \
        ${tag}_full [expr {$sign * $charge}] ${tag}_half [expr {$sign * $charge / 2.0}] \
        ${tag}_delay [expr {[dict get $run edge] eq "rise" ? 4e-11 : 3e-11}]]
    dict for {name level} [dict get $run levels] {
        dict set values ${tag}_$name $level
    }
    return $values
}

proc ::pincap_test::description {edges} {
    variable vdd
    return [dict create name made_up vdd $vdd runs [lmap edge $edges {run $edge}]]
}

proc ::pincap_test::all_values {} {
    return [dict merge [run_values [run rise]] [run_values [run fall]]]
}

# Outcome of cell_results with one value replaced
proc ::pincap_test::outcome {name value} {
    set values [dict replace [all_values] $name $value]
    if {[catch {::wobbit::pincap::cell_results [description {rise fall}] $values}]} {
        return error
    }
    return ok
}

# A ladder whose delay grows by 10 ps per fF from 20 ps at 1 fF, then by
# 5 ps per fF, so that no two intervals share a slope
proc ::pincap_test::ladder {} {
    return {{1e-15 2e-11} {2e-15 3e-11} {4e-15 5e-11} {8e-15 7e-11}}
}

namespace eval ::pincap_test {

# CHARGE

test pincap-1.1 {a rising edge charges the pin through a negative source current} -body {
    ::wobbit::pincap::charge -3.6e-15 rise
} -result 3.6e-15

test pincap-1.2 {a falling edge discharges it through a positive one} -body {
    ::wobbit::pincap::charge 5.4e-15 fall
} -result 5.4e-15

test pincap-1.3 {a charge of the wrong sign for its edge fails, both edges} -body {
    list [catch {::wobbit::pincap::charge 3.6e-15 rise}] [catch {::wobbit::pincap::charge -5.4e-15 fall}] \
        [catch {::wobbit::pincap::charge 0.0 rise}]
} -result {1 1 1}

test pincap-1.4 {an unknown edge fails} -body {
    ::wobbit::pincap::charge 1e-15 up
} -returnCodes error -result {unknown edge up}

# RESULTS OF A CELL SESSION

test pincap-2.1 {full swing over the supply, half swing over the swing to the threshold} -body {
    set found [::wobbit::pincap::cell_results [description {rise fall}] [all_values]]
    list [dict get $found A rise full_swing] [dict get $found A rise half_swing] \
        [dict get $found A fall full_swing] [dict get $found A fall half_swing] \
        [dict get $found A rise delay] [dict get $found A fall delay]
} -match relative -result {2e-15 2e-15 3e-15 3e-15 4e-11 3e-11}

test pincap-2.2 {the edges come out the same whichever runs first} -body {
    set first [::wobbit::pincap::cell_results [description {rise fall}] [all_values]]
    set second [::wobbit::pincap::cell_results [description {fall rise}] [all_values]]
    foreach edge {rise fall} {
        lappend pairs [string equal [dict get $first A $edge] [dict get $second A $edge]]
    }
    set pairs
} -result {1 1}

test pincap-2.3 {every missing value fails} -body {
    set passed {}
    foreach edge {rise fall} {
        foreach name {full half delay source_start source_end driven_start driven_end pin_end vs_a} {
            set values [dict remove [all_values] a_${edge}_$name]
            if {![catch {::wobbit::pincap::cell_results [description {rise fall}] $values}]} {
                lappend passed a_${edge}_$name
            }
        }
    }
    set passed
} -result {}

test pincap-2.4 {a garbled current integral fails} -body {
    list [outcome a_rise_full abc] [outcome a_fall_half {}] [outcome a_rise_half nan] [outcome a_fall_full 1e400]
} -result {error error error error}

test pincap-2.5 {levels within 1 % of their rail pass, 18 mV past fails} -body {
    list [outcome a_rise_source_start 1.7821] [outcome a_rise_source_start 1.7819] \
        [outcome a_fall_pin_end 0.0179] [outcome a_fall_pin_end -0.0181] \
        [outcome a_rise_driven_end 0.0179] [outcome a_rise_driven_end 0.0181]
} -result {ok error ok error ok error}

test pincap-2.6 {a source that reads back another wave fails} -body {
    outcome a_rise_vs_a {0 0 5e-11 0 1e-10 1.7}
} -result error

test pincap-2.7 {a delay that is not positive fails} -body {
    list [outcome a_rise_delay 0] [outcome a_fall_delay -1e-12]
} -result {error error}

# MATCHING LOAD

test pincap-3.1 {between ladder points, off them, in the first and last interval} -body {
    list [::wobbit::pincap::matching_load [ladder] 2.5e-11] [::wobbit::pincap::matching_load [ladder] 6e-11]
} -match relative -result {1.5e-15 6e-15}

test pincap-3.2 {on a ladder point and at both ends} -body {
    lmap delay {2e-11 5e-11 7e-11} {::wobbit::pincap::matching_load [ladder] $delay}
} -match relative -result {1e-15 4e-15 8e-15}

test pincap-3.3 {a delay just outside the ladder fails, below and above} -body {
    list [catch {::wobbit::pincap::matching_load [ladder] 1.99e-11}] \
        [catch {::wobbit::pincap::matching_load [ladder] 7.01e-11}]
} -result {1 1}

test pincap-3.4 {a delay that does not grow with load fails} -body {
    ::wobbit::pincap::matching_load {{1e-15 2e-11} {2e-15 3e-11} {4e-15 3e-11}} 2.5e-11
} -returnCodes error -match glob -result {*does not grow with load*}

test pincap-3.5 {a garbled ladder or delay fails} -body {
    list [catch {::wobbit::pincap::matching_load {{1e-15 2e-11} {2e-15 x}} 2.5e-11}] \
        [catch {::wobbit::pincap::matching_load [ladder] abc}] \
        [catch {::wobbit::pincap::matching_load {{1e-15 2e-11}} 2e-11}]
} -result {1 1 1}

# CANDIDATES

test pincap-4.1 {every definition in pF, the reference driver's from the ladder of its edge} -body {
    set measured [dict create A [dict create \
        rise {full_swing 4e-15 half_swing 3.5e-15 delay 3e-11} \
        fall {full_swing 4.1e-15 half_swing 3e-15 delay 6e-11}]]
    set ladders [dict create rise [ladder] fall {{1e-15 4e-11} {8e-15 8e-11}}]
    set found [::wobbit::pincap::candidates_of {capacitance_unit 1e-12} $measured $ladders]
    concat {*}[lmap definition {full_swing half_swing reference_driver} {
        list [dict get $found A $definition rise] [dict get $found A $definition fall]
    }]
} -match relative -result {0.004 0.0041 0.0035 0.003 0.002 0.0045}

test pincap-4.2 {a pin without one of its edges fails} -body {
    set measured [dict create A [dict create rise {full_swing 4e-15 half_swing 3.5e-15 delay 3e-11}]]
    ::wobbit::pincap::candidates_of {capacitance_unit 1e-12} $measured [dict create rise [ladder] fall [ladder]]
} -returnCodes error -result {pin A has no fall edge}

# CANDIDATE FILES

test pincap-5.1 {a written file reads back as it was written} -body {
    set candidates [::wobbit::pincap::read_candidates [file join $cases good.cap]]
    set path [file join $folder written.cap]
    file mkdir $folder
    ::wobbit::spice::write_text $path [::wobbit::pincap::candidate_text made_up tt $candidates]
    set again [::wobbit::pincap::read_candidates $path]
    set same [string equal [dict keys $again] [dict keys $candidates]]
    dict for {pin entries} $candidates {
        dict for {definition entry} $entries {
            foreach edge {rise fall} {
                if {[dict get $again $pin $definition $edge] != [dict get $entry $edge]} {
                    set same 0
                }
            }
        }
    }
    set same
} -result 1

test pincap-5.2 {values by pin and definition} -body {
    set candidates [::wobbit::pincap::read_candidates [file join $cases good.cap]]
    list [dict get $candidates A reference_driver] [dict get $candidates B half_swing fall]
} -result {{rise 0.0037 fall 0.0031} 0.0033}

test pincap-5.3 {every garbled file fails with its line} -body {
    lmap name {three_fields not_a_number zero twice unknown_definition} {
        catch {::wobbit::pincap::read_candidates [file join $cases $name.cap]} message
        regexp {line 7: } $message
    }
} -result {1 1 1 1 1}

test pincap-5.4 {a pin without a definition fails} -body {
    ::wobbit::pincap::read_candidates [file join $cases no_definition.cap]
} -returnCodes error -match glob -result {*pin B has no reference_driver capacitance}

test pincap-5.5 {a file of comments and a missing file fail} -body {
    list [catch {::wobbit::pincap::read_candidates [file join $cases empty.cap]} message] $message \
        [catch {::wobbit::pincap::read_candidates [file join $cases no_such.cap]}]
} -match glob -result {1 {*holds no capacitance} 1}

# SESSION OF A CELL

test pincap-6.1 {a rising pin has its reference driver's input falling, and the other pins rest} -body {
    lassign [::wobbit::build::kit $corner] kit facts
    set nand2 [::wobbit::char::interface $kit sky130_fd_sc_hd__nand2_2]
    set inverter [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner sky130_fd_sc_hd__nand2_2]]
    set reference_grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner sky130_fd_sc_hd__inv_1]]
    lassign [::wobbit::pincap::cell_job $facts $nand2 $inverter $grid $reference_grid made_up] job description
    set run [lindex [dict get $description runs] 0]
    set waves [dict get $run waves]
    list [dict get $run tag] [lindex [dict get $waves vs_a] 1] [lindex [dict get $waves vs_a] 5] \
        [lindex [dict get $waves vr_a] 1] [lindex [dict get $waves vr_a] 5] \
        [dict get $waves vs_b] [dict get $run levels]
} -match glob -result {a_rise 0 1.8 1.8 0 {0 0 * 0} {source_start 1.8 source_end 0.0 driven_start 1.8 driven_end 0.0 pin_end 1.8}}

test pincap-6.2 {every input has a cell on an ideal source and one on the reference driver} -body {
    set deck [dict get $job deck]
    lmap pattern {{^Xs_a s_a vpwr 0 0 vpwr vpwr s_a_y sky130_fd_sc_hd__nand2_2$} {^Xs_b vpwr s_b 0 0 vpwr vpwr s_b_y }
            {^Xr_a r_a_in 0 0 vpwr vpwr r_a sky130_fd_sc_hd__inv_1$} {^Xd_a r_a vpwr 0 0 vpwr vpwr r_a_y sky130_fd_sc_hd__nand2_2$}
            {^Xd_b vpwr r_b 0 0 vpwr vpwr r_b_y }} {
        regexp -line -- $pattern $deck
    }
} -result {1 1 1 1 1}

# CHARGE ON A PLAIN CAPACITOR

# A 2 fF capacitor on an ideal source takes 2 fF of charge per volt over the
# whole swing and up to its middle, on both edges
test pincap-7.1 {the charge measurements give a plain capacitor its value} -body {
    lassign [::wobbit::build::kit $corner] kit facts
    set runs {}
    set description [dict create name pincap_test_capacitor vdd 1.8 runs {}]
    foreach edge {rise fall} {
        set wave [::wobbit::pincap::wave $edge 1.8 5e-11 2e-10 1e-9]
        set alters [::wobbit::pincap::alter_lines c_$edge vs_a pwl "\[ $wave \]"]
        set times {step 1e-12 stop 1e-9}
        lappend runs [::wobbit::pincap::run_text c_$edge "$edge edge" $alters $times \
            [::wobbit::pincap::charge_measures c_$edge vs_a 5e-11 1.5e-10 9.98e-10]]
    }
    set deck [::wobbit::pincap::session_text $facts pincap_test_capacitor {"vs_a s_a 0 pwl(0 0 1 0)" "Cs s_a 0 2f"} $runs]
    set values [dict get [::wobbit::spice::run_jobs [list [dict create name pincap_test_capacitor deck $deck \
        expect {c_rise_full c_rise_half c_fall_full c_fall_half}]] $folder 1] pincap_test_capacitor]
    concat {*}[lmap edge {rise fall} {
        list [expr {[::wobbit::pincap::charge [dict get $values c_${edge}_full] $edge] / 1.8}] \
            [expr {[::wobbit::pincap::charge [dict get $values c_${edge}_half] $edge] / 0.9}]
    }]
} -match tenth_percent -result {2e-15 2e-15 2e-15 2e-15}

# SECOND SIMULATION

# nand2_2 A: the reference driver into a capacitor of the written
# reference_driver value must give its delay into the pin within 1 %, on each
# edge, and the other edge's value must not.
proc ::pincap_test::second_simulation {} {
    variable corner
    variable folder
    lassign [::wobbit::build::kit $corner] kit facts
    set cell sky130_fd_sc_hd__nand2_2
    set nand2 [::wobbit::char::interface $kit $cell]
    set inverter [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner $cell]]
    set reference_grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $corner sky130_fd_sc_hd__inv_1]]
    set build [file join $::wobbit_root build]
    set written [::wobbit::pincap::read_candidates [::wobbit::pincap::candidate_path $build $corner $cell]]
    set unit [dict get $facts capacitance_unit]
    set loads [list [expr {[dict get $written A reference_driver rise] * $unit}] \
        [expr {[dict get $written A reference_driver fall] * $unit}]]

    lassign [::wobbit::pincap::cell_job $facts $nand2 $inverter $grid $reference_grid nand2_2_${corner}_pincap] job description
    lassign [::wobbit::pincap::reference_job $facts $inverter $reference_grid pincap_test_second $loads] check check_description
    set outputs [::wobbit::spice::run_jobs [list $job $check] $build 2]
    set pin [::wobbit::pincap::cell_results $description [dict get $outputs nand2_2_${corner}_pincap]]
    set capacitor [::wobbit::pincap::reference_results $check_description [dict get $outputs pincap_test_second]]
    set errors {}
    foreach edge {rise fall} {
        set direct [dict get $pin A $edge delay]
        foreach point [dict get $capacitor $edge] {
            lassign $point load delay
            lappend errors [expr {($delay - $direct) / $direct}]
            puts [format "pincap: inv_1 output %s, %.3f ps into nand2_2 A, %.3f ps into %.4f fF (%+.2f %%)" \
                $edge [expr {$direct / 1e-12}] [expr {$delay / 1e-12}] [expr {$load / 1e-15}] [expr {100.0 * [lindex $errors end]}]]
        }
    }
    # rise at the rise value, rise at the fall value, fall at the rise value, fall at the fall value
    return $errors
}

variable failed [catch {second_simulation} errors]

test pincap-8.1 {the reference driver into the written value matches its delay into the pin within 1 %} -body {
    if {$failed} {
        error $errors
    }
    list [expr {abs([lindex $errors 0]) <= 0.01}] [expr {abs([lindex $errors 3]) <= 0.01}]
} -result {1 1}

test pincap-8.2 {the other edge's value misses by more than 1 %} -body {
    if {$failed} {
        error $errors
    }
    list [expr {abs([lindex $errors 1]) > 0.01}] [expr {abs([lindex $errors 2]) > 0.01}]
} -result {1 1}

}
