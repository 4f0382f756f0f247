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
    set stages {{0.03 0.05 0.004} {0.05 0.03 0.004} {0.03 0.03 0.004}}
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
