package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::rings

namespace eval ::rings_test {
    variable kit ""
    variable facts ""
    variable plan {step 1e-12 stop 5e-9 settle 3 periods 10 spread 1e-3}
}

proc ::rings_test::kit {} {
    variable kit
    variable facts
    if {$kit eq ""} {
        lassign [::wobbit::build::kit tt_025C_1v80] kit facts
    }
    return [list $kit $facts]
}

proc ::rings_test::session {cell offsets {count 5} {plan ""} {name ""}} {
    if {$plan eq ""} {
        set plan $::rings_test::plan
    }
    if {$name eq ""} {
        set name ring_${cell}_test
    }
    lassign [kit] kit facts
    set cell_interface [::wobbit::char::interface $kit sky130_fd_sc_hd__$cell]
    return [::wobbit::rings::session $facts $cell_interface $name $plan $offsets $count]
}

# Rising crossings a period apart, each period stretched by its share
proc ::rings_test::crossings {period shares} {
    set time 1e-9
    set list [list $time]
    foreach share $shares {
        set time [expr {$time + $period * (1.0 + $share)}]
        lappend list $time
    }
    return $list
}

# Stage nodes by subcircuit port, from the Xs lines of a deck
proc ::rings_test::wiring {deck cell} {
    set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] sky130_fd_sc_hd__$cell]
    set stages {}
    foreach line [split $deck \n] {
        if {[regexp {^Xs(\d+)\s+(.*)\s+(\S+)$} $line -> stage nodes subckt]} {
            set entry [dict create cell $subckt]
            foreach port $ports node $nodes {
                dict set entry $port $node
            }
            lappend stages $stage $entry
        }
    }
    return $stages
}

# Values a clean run of DESCRIPTION would print, periods of 353.2 ps
proc ::rings_test::clean_values {description} {
    set values [dict create]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        dict for {vector intended} [dict get $run intended] {
            lassign $intended base shift
            dict set values $base -0.014
            dict set values $vector [expr {-0.014 + $shift}]
        }
        dict set values ${tag}_rises 15
        dict set values ${tag}_cross4 1.0785e-09
        for {set crossing 5} {$crossing <= 14} {incr crossing} {
            dict set values ${tag}_after$crossing [expr {($crossing - 4) * 353.2e-12}]
        }
    }
    return $values
}

proc ::rings_test::near {expected actual} {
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
::tcltest::customMatch near ::rings_test::near

# Slews and periods of the fixed point, which stops once a step moves the
# slews by less than 1e-6 of their value, so its answer is as close as that
proc ::rings_test::settled {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-6 * abs($want)} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch settled ::rings_test::settled

# A made-up sensitivity file of nand2_2 A with B=1 on a 2 x 2 sub-grid.
# cell_fall A = 0.10 + 0.5 (slew - 0.02) + 10 (load - 0.002), cell_rise
# B = -0.20 - (slew - 0.02), every other coefficient constant. The B pin
# lines must be left out.
proc ::rings_test::sens_file {} {
    close [file tempfile path .sens]
    set lines {"# CELL PIN SENSE SIDE QUANTITY SLEW LOAD A B C D E"}
    foreach slew {0.02 0.06} {
        foreach load {0.002 0.006} {
            set fall_a [expr {0.10 + 0.5 * ($slew - 0.02) + 10.0 * ($load - 0.002)}]
            set rise_b [expr {-0.20 - ($slew - 0.02)}]
            foreach {quantity a b} [list cell_rise 0.03 $rise_b cell_fall $fall_a -0.02 \
                    rise_transition 0.05 -0.08 fall_transition 0.09 -0.01] {
                lappend lines "sky130_fd_sc_hd__nand2_2 A negative_unate B=1 $quantity $slew $load $a $b 0.001 0.002 -0.0005"
                lappend lines "sky130_fd_sc_hd__nand2_2 B negative_unate A=1 $quantity $slew $load 9.9 -9.9 0 0 0"
            }
        }
    }
    ::wobbit::spice::write_text $path [join $lines \n]\n
    return $path
}

# Library delay tables: cell_rise rises 0.4 ns/ns of slew everywhere,
# cell_fall 0.25 below a slew of 0.04 ns and 0.35 above
proc ::rings_test::delays {} {
    set slews {0.01 0.04 0.1}
    set loads {0.001 0.011}
    set rise [lmap slew $slews {lmap load $loads {expr {0.01 + 0.4 * $slew + 3.0 * $load}}}]
    set fall {{0.02 0.05} {0.0275 0.0575} {0.0485 0.0785}}
    return [dict create \
        cell_rise [dict create index_1 $slews index_2 $loads values $rise] \
        cell_fall [dict create index_1 $slews index_2 $loads values $fall]]
}

# A made-up sensitivity file of nand2_2 A with B=1 whose dVtn coefficients
# grow with the load, each at its own rate: cell_fall 0.10 + 10 (load -
# 0.002), cell_rise 0.03 + 5 (load - 0.002), fall_transition 0.09 + 20 (load
# - 0.002), rise_transition 0.05 + 40 (load - 0.002). The dVtp coefficients
# are constant.
proc ::rings_test::edge_sens_file {} {
    close [file tempfile path .sens]
    set lines {}
    foreach slew {0.02 0.06} {
        foreach load {0.002 0.006} {
            set above [expr {$load - 0.002}]
            foreach {quantity a b} [list cell_fall [expr {0.10 + 10.0 * $above}] -0.02 \
                    cell_rise [expr {0.03 + 5.0 * $above}] -0.2 \
                    fall_transition [expr {0.09 + 20.0 * $above}] -0.01 \
                    rise_transition [expr {0.05 + 40.0 * $above}] -0.08] {
                lappend lines "sky130_fd_sc_hd__nand2_2 A negative_unate B=1 $quantity $slew $load $a $b 0 0 0"
            }
        }
    }
    ::wobbit::spice::write_text $path [join $lines \n]\n
    return $path
}

# Library delay tables whose slope along the slew grows with the load:
# cell_rise 0.4 + 100 load, cell_fall 0.25 + 50 load
proc ::rings_test::edge_delays {} {
    set slews {0.01 0.04 0.1}
    set loads {0.001 0.011}
    set rise [lmap slew $slews {lmap load $loads {expr {0.01 + 0.4 * $slew + 3.0 * $load + 100.0 * $slew * $load}}}]
    set fall [lmap slew $slews {lmap load $loads {expr {0.02 + 0.25 * $slew + 2.0 * $load + 50.0 * $slew * $load}}}]
    return [dict create \
        cell_rise [dict create index_1 $slews index_2 $loads values $rise] \
        cell_fall [dict create index_1 $slews index_2 $loads values $fall]]
}

# Stage tables on slews 0.02 and 0.22 ns and loads 0.002 and 0.012 pF, four
# different corners each, bilinear between them
proc ::rings_test::hand_tables {} {
    set corners {
        fall_transition {{0.030 0.130} {0.090 0.230}}
        rise_transition {{0.040 0.240} {0.120 0.360}}
        cell_rise       {{0.050 0.150} {0.110 0.250}}
        cell_fall       {{0.020 0.070} {0.060 0.140}}
    }
    set tables [dict create]
    dict for {quantity values} $corners {
        dict set tables $quantity [dict create index_1 {0.02 0.22} index_2 {0.002 0.012} values $values]
    }
    return $tables
}

# Transition tables straight along the slew, for the failing cases. The
# slews 1/32 and 1/4 ns are exact in binary, so a cycle between them stays
# inside the index.
proc ::rings_test::line_tables {fall_offset fall_slope rise_slope} {
    set slews {0.03125 0.25}
    set tables [hand_tables]
    foreach {quantity offset slope} [list fall_transition $fall_offset $fall_slope rise_transition 0.0 $rise_slope] {
        set values [lmap slew $slews {expr {$offset + $slope * $slew}}]
        dict set tables $quantity [dict create index_1 $slews index_2 {0.002 0.012} \
            values [lmap value $values {list $value $value}]]
    }
    return $tables
}

# The written sample library, read once
proc ::rings_test::sample {} {
    variable sample
    if {![info exists sample]} {
        set sample [::wobbit::liberty::read [file join $::wobbit_root samples wobbit__tt_025C_1v80.lib]]
    }
    return $sample
}

namespace eval ::rings_test {

# PERIOD

test rings-1.1 {the period of made-up crossings 353.2 ps apart} -body {
    ::wobbit::rings::period [crossings 353.2e-12 {0 2e-4 -2e-4 0 0 1e-4 -1e-4 0 0 0}]
} -match near -result 353.2e-12

test rings-1.2 {too few crossings mean a ring that does not oscillate} -body {
    ::wobbit::rings::period [crossings 353.2e-12 {0 0 0 0 0 0 0 0 0}]
} -returnCodes error -result {the ring does not oscillate: 10 of the 11 crossings after settling}

test rings-1.3 {periods that spread by just over 0.1 % fail} -body {
    ::wobbit::rings::period [crossings 353.2e-12 {0 5.005e-4 0 0 0 -5.005e-4 0 0 0 0}]
} -returnCodes error -match glob -result {the periods spread by 0.1001 % of their mean, more than 0.1 %}

test rings-1.4 {periods that spread by just under 0.1 % pass} -body {
    ::wobbit::rings::period [crossings 353.2e-12 {0 4.995e-4 0 0 0 -4.995e-4 0 0 0 0}]
} -match near -result 353.2e-12

# RING DECKS

test rings-2.1 {nand2_2 stages tie B to VPWR and every bulk and supply pin to its rail} -body {
    set found {}
    dict for {stage entry} [wiring [dict get [lindex [session nand2_2 {}] 0] deck] nand2_2] {
        lappend found [dict get $entry A] [dict get $entry B] [dict get $entry Y] \
            [dict get $entry VPWR] [dict get $entry VPB] [dict get $entry VGND] [dict get $entry VNB]
    }
    set found
} -result {s5 vpwr s1 vpwr vpwr 0 0 s1 vpwr s2 vpwr vpwr 0 0 s2 vpwr s3 vpwr vpwr 0 0 s3 vpwr s4 vpwr vpwr 0 0 s4 vpwr s5 vpwr vpwr 0 0}

test rings-2.2 {nor3_1 stages tie B and C to VGND} -body {
    set found {}
    dict for {stage entry} [wiring [dict get [lindex [session nor3_1 {}] 0] deck] nor3_1] {
        lappend found [list [dict get $entry A] [dict get $entry B] [dict get $entry C] [dict get $entry Y] \
            [dict get $entry VPWR] [dict get $entry VPB] [dict get $entry VGND] [dict get $entry VNB]]
    }
    set found
} -result {{s5 0 0 s1 vpwr vpwr 0 0} {s1 0 0 s2 vpwr vpwr 0 0} {s2 0 0 s3 vpwr vpwr 0 0} {s3 0 0 s4 vpwr vpwr 0 0} {s4 0 0 s5 vpwr vpwr 0 0}}

test rings-2.3 {the ring starts from alternate levels} -body {
    regexp -line -inline {^\.ic .*$} [dict get [lindex [session inv_1 {}] 0] deck]
} -result {{.ic v(s1)=0 v(s2)=1.8 v(s3)=0 v(s4)=1.8 v(s5)=0}}

test rings-2.4 {a ring of four stages latches and its run fails as not oscillating} -body {
    set short {step 2e-12 stop 2e-9 settle 1 periods 2 spread 0.01}
    lassign [session inv_1 {} 4 $short ring_inv_1_four_stages_test] job
    ::wobbit::spice::run_jobs [list $job] [file join $::wobbit_root build] 1
} -returnCodes error -match glob -result {*ring_inv_1_* the ring does not oscillate: 0 of the 3 crossings after settling (0 rising crossings of s1 at 0.9 V in 2 ns, 4 needed)*}

# DELVTO

test rings-3.1 {an offset adds dVtn to every NMOS and dVtp to every PMOS and reads each back} -body {
    set deck [dict get [lindex [session nand2_2 {{30 -45}}] 0] deck]
    list [llength [regexp -all -inline -line {^alter @m\.xs\d\.x\d\.msky130_fd_pr__nfet_01v8\[delvto\] = base_s\d_x\d \+ 0\.03$} $deck]] \
        [llength [regexp -all -inline -line {^alter @m\.xs\d\.x\d\.msky130_fd_pr__pfet_01v8_hvt\[delvto\] = base_s\d_x\d - 0\.045$} $deck]] \
        [llength [regexp -all -inline -line {^alter } $deck]] \
        [regexp -line -inline {^alter @m\.xs3\.x5\..*$} $deck] \
        [regexp -line -inline {^let base_s3_x5 .*$} $deck] \
        [regexp -line -inline {^echo readback r0_s3_x5 .*$} $deck]
} -result {20 20 40 {{alter @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[delvto] = base_s3_x5 - 0.045}} {{let base_s3_x5 = @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[delvto]}} {{echo readback r0_s3_x5 $&r0_s3_x5}}}

test rings-3.2 {read-backs equal to base plus offset give the period} -body {
    set description [lindex [session nand2_2 {{30 -45}}] 1]
    dict get [::wobbit::rings::results $description [clean_values $description]] r0 period
} -match near -result 353.2e-12

test rings-3.3 {a read-back that differs from the written value fails} -body {
    set description [lindex [session nand2_2 {{30 -45}}] 1]
    set values [clean_values $description]
    dict set values r0_s3_x5 -0.014
    ::wobbit::rings::results $description $values
} -returnCodes error -result {ring_nand2_2_test at (30, -45) mV: delvto r0_s3_x5 reads back as -0.014 V, not -0.059 V}

# COMPOSED SENSITIVITY

test rings-4.1 {slopes composed from a made-up sensitivity file against a hand calculation} -body {
    # dVtn: cell_fall 0.125 + 0.135 + 0.125, cell_rise 3 x 0.03,
    #   fall transition 3 x 0.4 x 0.09, rise transition (0.35 + 0.25 + 0.25) x 0.05
    # dVtp: cell_fall 3 x -0.02, cell_rise -0.23 - 0.21 - 0.21,
    #   fall transition 3 x 0.4 x -0.01, rise transition (0.35 + 0.25 + 0.25) x -0.08
    set path [sens_file]
    set entries [::wobbit::rings::read_sens $path]
    file delete $path
    set stages {{0.03 0.05 0.004 0.004} {0.05 0.03 0.004 0.004} {0.03 0.03 0.004 0.004}}
    ::wobbit::rings::compose $entries sky130_fd_sc_hd__nand2_2 A B=1 [delays] $stages
} -match near -result {0.6255 -0.79}

test rings-4.2 {a sensitivity line with a field missing fails with its line number} -body {
    set path [sens_file]
    set channel [open $path a]
    puts $channel "sky130_fd_sc_hd__nand2_2 A negative_unate B=1 cell_rise 0.02 0.002 0.1 0.2 0 0"
    close $channel
    catch {::wobbit::rings::read_sens $path} message
    file delete $path
    string map [list $path FILE] $message
} -result {FILE line 34: 11 fields, not 12}

test rings-4.3 {each stage term is taken at the load of the edge its output makes} -body {
    # Rising load 0.005, falling load 0.003, every stage input rising 0.03 and falling 0.05.
    # dVtn per stage: cell_fall 0.11 + cell_rise 0.045 + 0.9 x fall transition 0.11
    #   + 0.4 x rise transition 0.17 = 0.322
    # dVtp per stage: -0.02 - 0.2 + 0.9 x -0.01 + 0.4 x -0.08 = -0.261
    set path [edge_sens_file]
    set entries [::wobbit::rings::read_sens $path]
    file delete $path
    set stages [lrepeat 3 {0.03 0.05 0.005 0.003}]
    ::wobbit::rings::compose $entries sky130_fd_sc_hd__nand2_2 A B=1 [edge_delays] $stages
} -match near -result {0.966 -0.783}

test rings-4.4 {the loads of 4.3 swapped give another hand value, so 4.3 catches a swap} -body {
    # dVtn per stage: 0.13 + 0.035 + 0.7 x 0.15 + 0.5 x 0.09 = 0.315
    # dVtp per stage: -0.02 - 0.2 + 0.7 x -0.01 + 0.5 x -0.08 = -0.267
    set path [edge_sens_file]
    set entries [::wobbit::rings::read_sens $path]
    file delete $path
    set stages [lrepeat 3 {0.03 0.05 0.003 0.005}]
    ::wobbit::rings::compose $entries sky130_fd_sc_hd__nand2_2 A B=1 [edge_delays] $stages
} -match near -result {0.945 -0.801}

test rings-4.6 {the stage terms of 4.3 split each axis by the edge the stage's output makes} -body {
    # dVtn rising: cell_rise 0.045 + 0.4 x rise transition 0.17 = 0.113,
    #   falling: cell_fall 0.11 + 0.9 x fall transition 0.11 = 0.209
    # dVtp rising: -0.2 + 0.4 x -0.08 = -0.232, falling: -0.02 + 0.9 x -0.01 = -0.029
    set path [edge_sens_file]
    set entries [::wobbit::rings::read_sens $path]
    file delete $path
    set point {0.03 0.05 0.005 0.003}
    concat {*}[lmap position {0 1} {
        ::wobbit::rings::stage_terms [::wobbit::rings::coefficient_tables $entries sky130_fd_sc_hd__nand2_2 A B=1 $position] \
            [edge_delays] $point $point
    }]
} -match near -result {0.113 0.209 -0.232 -0.029}

test rings-4.5 {stage points carry the rising and the falling load} -body {
    set units [dict create time_unit 1e-9 slew_derate_from_library 0.5]
    set transitions [dict create s1 {rise 20e-12 fall 10e-12} s2 {rise 30e-12 fall 40e-12} s3 {rise 50e-12 fall 60e-12}]
    concat {*}[::wobbit::rings::stage_points $units $transitions 3 0.0041 0.0039]
} -match near -result {0.1 0.12 0.0041 0.0039 0.04 0.02 0.0041 0.0039 0.06 0.08 0.0041 0.0039}

}

namespace eval ::rings_test {

# JUDGEMENTS AT THEIR LIMITS

# A NAND model whose prediction at (-45, 20) mV is 333.7 ps exactly, with
# direct periods that put the model 3.99e-4 and 4.01e-4 of T off, both signs
proc ::rings_test::judged {share} {
    set model [dict create nominal 353.2e-12 coefficients {0.3 -0.3 0 0 0} \
        direct [dict create {-45 20} [expr {333.7e-12 / (1.0 + $share)}]]]
    lassign [::wobbit::rings::model_error $model {-45 20} 4e-4] direct predicted error pass
    return [list [format %.3e $error] $pass]
}

test rings-5.1 {a period model just inside 4e-4 of T passes and just past it fails, both signs} -body {
    lmap share {3.99e-4 4.01e-4 -3.99e-4 -4.01e-4} {::rings_test::judged $share}
} -result {{3.990e-04 1} {4.010e-04 0} {-3.990e-04 1} {-4.010e-04 0}}

test rings-5.2 {a check offset without its direct run, or with a garbled one, fails} -body {
    set model [dict create nominal 353.2e-12 coefficients {0.3 -0.3 0 0 0} direct [dict create {25 -50} x]]
    lmap offset {{-45 20} {25 -50}} {
        catch {::wobbit::rings::model_error $model $offset 4e-4} message
        set message
    }
} -result {{no direct ring run at offset (-45 20) mV} {the direct period at offset (25 -50) mV is 'x'}}

test rings-5.3 {the step study passes just inside 4e-5 of T and fails just past, in both directions} -body {
    lmap fine {353.014e-12 353.0142e-12 352.986e-12 352.9858e-12} {
        lindex [::wobbit::rings::step_change 353.0e-12 $fine 4e-5] 1
    }
} -result {1 0 1 0}

test rings-5.4 {composed slopes agree just inside 2 % and miss just past, both signs and both axes} -body {
    lmap {value fitted} {0.30597 0.3 0.30603 0.3 -0.29403 -0.3 -0.29397 -0.3 -0.9185 -0.9 0.2 0} {
        if {[catch {lindex [::wobbit::rings::slope_difference $value $fitted 0.02] 1} result]} {
            set result error
        }
        set result
    }
} -result {1 0 1 0 0 error}

}

namespace eval ::rings_test {

# PERIOD FROM A LIBRARY

test rings-6.1 {stage slews and period of hand-built tables against a hand calculation} -body {
    # At the rising load 0.007 and the falling load 0.004, with x = rise - 0.02 and y = fall - 0.02:
    #   fall_transition 0.050 + 0.34 x, rise_transition 0.140 + 0.5 y,
    #   cell_rise 0.100 + 0.4 y, cell_fall 0.030 + 0.23 x
    # so y = 0.030 + 0.34 x and x = 0.135 + 0.17 x: rise 379/2075, fall 437/4150, and
    # period 5 (0.130 + 0.4 y + 0.23 x) = 16727/16600
    set prediction [::wobbit::rings::predict [hand_tables] 0.007 0.004 5]
    list [dict get $prediction rise] [dict get $prediction fall] [dict get $prediction period]
} -match settled -result [list [expr {379.0 / 2075}] [expr {437.0 / 4150}] [expr {16727.0 / 16600}]]

test rings-6.2 {swapped loads or swapped rise and fall tables miss the hand value of 6.1} -body {
    set tables [hand_tables]
    set swapped_transitions [dict create rise_transition [dict get $tables fall_transition] \
        fall_transition [dict get $tables rise_transition] \
        cell_rise [dict get $tables cell_rise] cell_fall [dict get $tables cell_fall]]
    set swapped_delays [dict create rise_transition [dict get $tables rise_transition] \
        fall_transition [dict get $tables fall_transition] \
        cell_rise [dict get $tables cell_fall] cell_fall [dict get $tables cell_rise]]
    set hand [expr {16727.0 / 16600}]
    lmap {variant rise_load fall_load} [list $tables 0.004 0.007 $swapped_transitions 0.007 0.004 \
            $swapped_delays 0.007 0.004 $tables 0.007 0.004] {
        settled $hand [dict get [::wobbit::rings::predict $variant $rise_load $fall_load 5] period]
    }
} -result {0 0 0 1}

test rings-6.3 {stage slews that swap back and forth never settle and fail} -body {
    # fall_transition 0.28125 - slew and rise_transition equal to its slew cycle between 1/32 and 1/4
    ::wobbit::rings::stage_slews [line_tables 0.28125 -1.0 1.0] 0.005 0.005
} -returnCodes error -result {stage slews do not settle in 100 iterations (rise 0.03125 and fall 0.03125 at the last)}

test rings-6.4 {stage slews that grow past the table never settle and fail} -body {
    ::wobbit::rings::stage_slews [line_tables 0.0 1.0 2.0] 0.005 0.005
} -returnCodes error -match glob -result {stage slews do not settle in 100 iterations (rise * and fall * at the last)}

test rings-6.10 {a load past the table is extrapolated linearly, against a hand calculation, and reported} -body {
    # At the rising load 0.013 (v = 1.1) and the falling load 0.004, with x = rise - 0.02 and y = fall - 0.02:
    #   fall_transition 0.050 + 0.34 x, rise_transition 0.260 + 0.62 y,
    #   cell_rise 0.160 + 0.52 y, cell_fall 0.030 + 0.23 x
    # so x = 0.2586 / 0.7892, which lies past the slew index too
    set x [expr {0.2586 / 0.7892}]
    set y [expr {0.030 + 0.34 * $x}]
    set prediction [::wobbit::rings::predict [hand_tables] 0.013 0.004 5]
    list [settled [expr {0.02 + $x}] [dict get $prediction rise]] [settled [expr {0.02 + $y}] [dict get $prediction fall]] \
        [settled [expr {5 * (0.19 + 0.52 * $y + 0.23 * $x)}] [dict get $prediction period]] [dict get $prediction outside]
} -result {1 1 1 {{fall_transition slew 0.3477 above 0.22} {rise_transition load 0.013 above 0.012} {cell_rise load 0.013 above 0.012} {cell_fall slew 0.3477 above 0.22}}}

test rings-6.11 {a slew or load just outside the index is reported on either side and one on its edge is not} -body {
    set tables [hand_tables]
    list [::wobbit::rings::outside $tables cell_rise 0.0199 0.002] [::wobbit::rings::outside $tables cell_rise 0.02 0.002] \
        [::wobbit::rings::outside $tables cell_rise 0.22 0.0121] [::wobbit::rings::outside $tables cell_rise 0.2201 0.0019]
} -result {{{cell_rise slew 0.0199 below 0.02}} {} {{cell_rise load 0.0121 above 0.012}} {{cell_rise slew 0.2201 above 0.22} {cell_rise load 0.0019 below 0.002}}}

test rings-6.5 {a garbled table fails the prediction} -body {
    set tables [hand_tables]
    dict set tables rise_transition values {{0.040 0.240} {x 0.360}}
    ::wobbit::rings::predict $tables 0.007 0.004 5
} -returnCodes error -result {table holds 'x', not a number}

test rings-6.6 {a predicted period just inside 10 % of T passes and just past it fails, both signs} -body {
    lmap share {0.0999 0.1001 -0.0999 -0.1001} {
        lassign [::wobbit::rings::period_error [expr {353.2e-12 * (1.0 + $share)}] 353.2e-12 0.10] error pass
        list [format %.4f $error] $pass
    }
} -result {{0.0999 1} {0.1001 0} {-0.0999 1} {-0.1001 0}}

test rings-6.7 {a period that is not a number or not positive cannot be judged} -body {
    lmap {predicted measured} {x 353.2e-12 353.2e-12 0 NaN 353.2e-12} {
        catch {::wobbit::rings::period_error $predicted $measured 0.10} message
        set message
    }
} -result {{periods 'x' and '353.2e-12' cannot be compared} {periods '353.2e-12' and '0' cannot be compared} {periods 'NaN' and '353.2e-12' cannot be compared}}

test rings-6.8 {a stage pin without rise_capacitance fails its ring, with no fallback on capacitance} -body {
    lassign [kit] kit facts
    set written [sample]
    set cell [::wobbit::liberty::child $written cell sky130_fd_sc_hd__inv_1]
    set pin [::wobbit::liberty::remove_attribute [::wobbit::liberty::child $cell pin A] rise_capacitance]
    set cell [::wobbit::liberty::set_child $cell $pin]
    set written [::wobbit::liberty::set_child $written $cell]
    set interfaces [dict create inv_1 [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]]
    set measured [dict create inv_1 {nominal {r0 {period 264.29e-12 offset {}}}}]
    lassign [::wobbit::rings::prediction_lines $facts $interfaces $measured $written] lines failed
    list [lsearch -inline -glob $lines "inv_1 *"] [::wobbit::liberty::attribute [::wobbit::liberty::child $cell pin A] capacitance] $failed
} -result {{inv_1 FAILED: sky130_fd_sc_hd__inv_1: pin "A" has no attribute rise_capacitance} 0.001931863 1}

test rings-6.9 {a timing table whose template puts the load first fails} -body {
    set written [sample]
    set template [::wobbit::liberty::child $written lu_table_template wobbit_inv_1]
    set template [::wobbit::liberty::set_attribute $template variable_1 total_output_net_capacitance]
    set template [::wobbit::liberty::set_attribute $template variable_2 input_net_transition]
    set written [::wobbit::liberty::set_child $written $template]
    catch {::wobbit::rings::stage_tables $written [::wobbit::liberty::child $written cell sky130_fd_sc_hd__inv_1] A} message
    set message
} -result {sky130_fd_sc_hd__inv_1 A cell_rise: template wobbit_inv_1 has variable_1 'total_output_net_capacitance', not input_net_transition}

# LIBRARY PART AND COMMAND

test rings-7.1 {a missing library fails the library part instead of leaving it out} -body {
    lassign [kit] kit facts
    lassign [::wobbit::rings::library_lines $facts {} {} {} /nonexistent/x.sens /nonexistent/x.lib] lines failed
    list [lindex $lines end] $failed
} -result {{FAILED: the library /nonexistent/x.lib does not exist, so no period is predicted and no slope composed} 1}

test rings-7.2 {a missing sensitivity file fails the composed slopes} -body {
    lassign [kit] kit facts
    lassign [::wobbit::rings::library_lines $facts {} {} {} /nonexistent/x.sens \
        [file join $::wobbit_root samples wobbit__tt_025C_1v80.lib]] lines failed
    list [lindex $lines end] $failed
} -result {{FAILED: the sensitivity file /nonexistent/x.sens does not exist (bin/wobbit sens writes it)} 1}

test rings-7.3 {a library in other units than the ring runs' is refused} -body {
    lassign [kit] kit facts
    set text [::wobbit::spice::read_text [file join $::wobbit_root samples wobbit__tt_025C_1v80.lib]]
    close [file tempfile path .lib]
    ::wobbit::spice::write_text $path [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $text]
    lassign [::wobbit::rings::library_lines $facts {} {} {} /nonexistent/x.sens $path] lines failed
    file delete $path
    list [lindex $lines end] $failed
} -result {{FAILED: the library's header differs from the one the rings were run with: time_unit 1e-12, not 1e-9} 1}

test rings-7.4 {a library of another corner is refused} -body {
    lassign [kit] kit facts
    set text [::wobbit::spice::read_text [file join $::wobbit_root samples wobbit__tt_025C_1v80.lib]]
    close [file tempfile path .lib]
    ::wobbit::spice::write_text $path [string map {tt_025C_1v80 ff_n40C_1v80 {temperature : 25.000000000} {temperature : -40.000000000}} $text]
    lassign [::wobbit::rings::library_lines $facts {} {} {} /nonexistent/x.sens $path] lines failed
    file delete $path
    list [lindex $lines end] $failed
} -result {{FAILED: the library's header differs from the one the rings were run with: corner ff_n40C_1v80, not tt_025C_1v80, temperature -40.0, not 25.0} 1}

test rings-7.5 {no ring to predict and no model to compose against fail rather than pass empty} -body {
    lassign [kit] kit facts
    set path [sens_file]
    lassign [::wobbit::rings::library_lines $facts {} {} {} $path \
        [file join $::wobbit_root samples wobbit__tt_025C_1v80.lib]] lines failed
    file delete $path
    list [lsearch -all -inline -glob $lines FAILED*] $failed
} -result {{{FAILED: no ring was predicted} {FAILED: no period model to compose the slopes of}} 1}

test rings-7.6 {the command takes --library FILE and gives its report the file's root name} -body {
    list [::wobbit::rings::options {} /b] [::wobbit::rings::options {--library /c/half_swing.lib} /b]
} -result {{/b/lib/tt_025C_1v80/wobbit__tt_025C_1v80.lib /b/reports/rings_tt_025C_1v80.txt} {/c/half_swing.lib /b/reports/rings_tt_025C_1v80_half_swing.txt}}

test rings-7.7 {any other argument is a usage error before any run} -body {
    lmap arguments {--library {--library a.lib b} {--lib a.lib} extra {--library .lib} "--library \{"} {
        ::wobbit::rings::main $arguments
    }
} -result {2 2 2 2 2 2} -errorOutput [string repeat "usage: bin/wobbit rings ?--library FILE?\n" 6]

# The ring runs come from the cache of the rings step, so this takes seconds
test rings-7.8 {the whole command exits 1 when its library is missing, and says why} -body {
    set missing [file join $::wobbit_root build tests rings no_such_library.lib]
    set code [::wobbit::rings::main [list --library $missing]]
    set report [::wobbit::spice::read_text [file join $::wobbit_root build reports rings_tt_025C_1v80_no_such_library.txt]]
    list $code [regexp {FAILED: the library \S+no_such_library.lib does not exist} $report]
} -result {1 1} -output {*rings: FAILED, a period from the library misses or a library check could not run*} -match glob

}

namespace eval ::rings_test {

test rings-5.5 {the window study passes just inside 1e-5 of T and fails just past, in both directions} -body {
    lmap short {353.00352e-12 353.00354e-12 352.99648e-12 352.99646e-12} {
        lindex [::wobbit::rings::step_change 353.0e-12 $short 1e-5 "window study"] 1
    }
} -result {1 0 1 0}

test rings-5.6 {a window study without a period names itself} -body {
    ::wobbit::rings::step_change 353.0e-12 {} 1e-5 "window study"
} -returnCodes error -result {window study: '' is not a period}

test rings-5.7 {the short plan keeps the step and the long one differs only in its lengths} -body {
    set short [::wobbit::rings::plan_for 353.2e-12]
    set long [::wobbit::rings::plan_for 353.2e-12 1.0 $::wobbit::rings::long]
    list $short $long
} -result {{step 2.3533333333333336e-13 stop 2.824e-9 settle 2 periods 4 spread 1e-3} {step 2.3533333333333336e-13 stop 5.648e-9 settle 3 periods 10 spread 1e-3}}

}
