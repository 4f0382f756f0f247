package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::stages

namespace eval ::stages_test {
    variable cases [file join $::wobbit_root tests cases stages]
    variable chain [file join $::wobbit_root sta chain.v]
    variable build [file join $::wobbit_root build]
    variable kit ""
    variable facts ""
}

proc ::stages_test::kit {} {
    variable kit
    variable facts
    if {$kit eq ""} {
        lassign [::wobbit::build::kit tt_025C_1v80] kit facts
    }
    return [list $kit $facts]
}

proc ::stages_test::plan {path} {
    lassign [kit] kit facts
    return [::wobbit::stages::plan $facts $kit [::wobbit::stages::chain $path] $::wobbit_root]
}

# The chain's pins in pF, each {rise fall}, as CELL -> PIN -> {rise fall}
proc ::stages_test::capacitances {entries} {
    set found [dict create]
    foreach {cell pin rise fall} $entries {
        dict set found sky130_fd_sc_hd__$cell $pin [dict create rise $rise fall $fall]
    }
    return $found
}

proc ::stages_test::receiving {} {
    return [capacitances {
        nand2_2 A 0.0044 0.0046  nor3_1 A 0.0023 0.0024  a21oi_2 A1 0.0044 0.0047
        xnor2_1 A 0.0085 0.009   clkinv_8 A 0.016 0.017
    }]
}

# Instance -> port -> node from the X lines of a deck
proc ::stages_test::wiring {deck} {
    set found [dict create]
    foreach line [split $deck \n] {
        if {[regexp {^(X\S+)\s+(.*)\s+(sky130_fd_sc_hd__\S+)$} $line -> instance nodes cell]} {
            set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] $cell]
            if {[llength $ports] != [llength $nodes]} {
                error "$instance has [llength $nodes] nodes for [llength $ports] ports"
            }
            foreach port $ports node $nodes {
                dict set found $instance $port $node
            }
        }
    }
    return $found
}

# Capacitor values of each transient in fF, as {edge {capacitor fF ...}}
proc ::stages_test::altered {deck} {
    set found [dict create]
    set edge ""
    foreach line [split $deck \n] {
        regexp {^\* (rise|fall): } $line -> edge
        if {[regexp {^alter @(cs\d+)\[capacitance\] = (\S+)$} $line -> capacitor value]} {
            dict lappend found $edge $capacitor [format %.4g [expr {$value / 1e-15}]]
        }
    }
    return $found
}

# Values that a clean run of JOB would print, every delay 50 ps and every
# transition 40 ps
proc ::stages_test::clean_values {job} {
    lassign [kit] kit facts
    set expected [lindex [dict get $job check] end]
    set values [dict create]
    dict for {edge entry} $expected {
        dict for {vector written} [dict merge [dict get $entry waves] [dict get $entry loads]] {
            dict set values ${edge}_$vector $written
        }
        dict for {index receiving} [dict get $entry stages] {
            set high [dict get $facts voltage]
            dict set values ${edge}_s${index}_start [expr {$receiving eq "rise" ? 0.0 : $high}]
            dict set values ${edge}_s${index}_end [expr {$receiving eq "rise" ? $high : 0.0}]
            dict set values ${edge}_s${index}_delay 5e-11
            dict set values ${edge}_s${index}_slew 4e-11
        }
    }
    return $values
}

proc ::stages_test::checked {job values} {
    if {[catch {::wobbit::spice::check_values $job $values} message]} {
        return $message
    }
    return ok
}

# A figure entry at stage INDEX whose capacitor delay is off by ERROR and
# whose transition, of the same size as the delay, is off by SLEW_ERROR
proc ::stages_test::entry {index real error {slew_error 0.0}} {
    set entry [::wobbit::stages::judge $real [expr {$real * (1.0 + $error)}]]
    set transition [::wobbit::stages::judge $real [expr {$real * (1.0 + $slew_error)}] transition]
    dict set entry stage $index
    dict set entry slew_error [dict get $transition error]
    dict set entry slew_ratio [dict get $transition ratio]
    dict set entry stand_in [expr {max([dict get $entry ratio], [dict get $transition ratio])}]
    return $entry
}

# Judgement of a capacitor delay against a real delay, both in ps
proc ::stages_test::judged {real capacitor} {
    set entry [::wobbit::stages::judge [expr {$real * 1e-12}] [expr {$capacitor * 1e-12}]]
    return [format "%+.3f %d" [expr {100.0 * [dict get $entry error]}] [dict get $entry inside]]
}

# A temporary build folder with candidate files of the chain's six cells:
# full_swing near the real pins, half_swing at 0.2 and reference_driver at
# 2.5 times those. Made up for the command's logic only, never a measurement.
proc ::stages_test::made_up_build {} {
    set folder [file join $::wobbit_root build tests stages made_up]
    file delete -force $folder
    set near [dict merge [capacitances {inv_1 A 0.0023 0.0024}] [receiving]]
    dict for {cell pins} $near {
        set lines {}
        dict for {pin entry} $pins {
            lappend lines "$pin full_swing [dict get $entry rise] [dict get $entry fall]"
            foreach definition {half_swing reference_driver} scale {0.2 2.5} {
                lappend lines [format "%s %s %.7g %.7g" $pin $definition \
                    [expr {$scale * [dict get $entry rise]}] [expr {$scale * [dict get $entry fall]}]]
            }
        }
        set path [::wobbit::pincap::candidate_path $folder tt_025C_1v80 $cell]
        file mkdir [file dirname $path]
        ::wobbit::spice::write_text $path [join $lines \n]\n
    }
    return [list $folder $near]
}

proc ::stages_test::library_text {values} {
    set lines [list "library (made_up) \{"]
    dict for {cell pins} $values {
        lappend lines "  cell ($cell) \{"
        dict for {pin entry} $pins {
            lappend lines "    pin ($pin) \{" "      direction : input;" \
                "      rise_capacitance : [dict get $entry rise];" "      fall_capacitance : [dict get $entry fall];" "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The command's run on the made-up build, a library of the full_swing
# values and PENDING as the pending list, with the library's definition
# set to DEFINITION or left unset when it is empty
proc ::stages_test::command {definition pending} {
    variable build
    lassign [kit] kit facts
    lassign [made_up_build] folder near
    set library [file join $folder library.lib]
    ::wobbit::spice::write_text $library [library_text $near]
    set pending_path [file join $folder pending]
    ::wobbit::spice::write_text $pending_path $pending

    set saved [info exists ::wobbit::char::capacitance_definition]
    if {$saved} {
        set kept $::wobbit::char::capacitance_definition
        unset ::wobbit::char::capacitance_definition
    }
    if {$definition ne ""} {
        set ::wobbit::char::capacitance_definition $definition
    }
    set status [catch {::wobbit::stages::run $facts $kit $build $folder $library $pending_path 2} result]
    unset -nocomplain ::wobbit::char::capacitance_definition
    if {$saved} {
        set ::wobbit::char::capacitance_definition $kept
    }
    if {$status} {
        return -code error $result
    }
    return $result
}

# A deck of the chain from u1 to its end with one edge at u1's input, written
# out in this file rather than rendered by the session code
proc ::stages_test::direct_deck {edge step stop} {
    lassign [kit] kit facts
    set ramp [::wobbit::header::full_ramp $facts 0.282311e-9 $edge]
    set wave [expr {$edge eq "rise" ? "0 0 50e-12 0 [expr {50e-12 + $ramp}] 1.8 $stop 1.8"
        : "0 1.8 50e-12 1.8 [expr {50e-12 + $ramp}] 0 $stop 0"}]
    set output [expr {$edge eq "rise" ? "fall" : "rise"}]
    return [join [list "* chain from u1, input $edge" \
        [format {.lib "%s" tt} [::wobbit::char::kit_models]] \
        [format {.include "%s"} [::wobbit::char::kit_netlist]] \
        ".temp 25" ".option method=gear reltol=1e-4" \
        "VPWR vpwr 0 1.8" "vin in 0 pwl($wave)" \
        "Xu1 in 0 0 vpwr vpwr n1 sky130_fd_sc_hd__inv_1" \
        "Xu2 n1 vpwr 0 0 vpwr vpwr n2 sky130_fd_sc_hd__nand2_2" \
        "Xu3 n2 0 0 0 0 vpwr vpwr n3 sky130_fd_sc_hd__nor3_1" \
        "Xu4 n3 vpwr 0 0 0 vpwr vpwr n4 sky130_fd_sc_hd__a21oi_2" \
        "Xu5 n4 0 0 0 vpwr vpwr n5 sky130_fd_sc_hd__xnor2_1" \
        "Xu6 n5 0 0 vpwr vpwr out sky130_fd_sc_hd__clkinv_8" \
        "Cend out 0 10f" \
        .control "set num_threads=1" "tran $step $stop 0 $step" \
        "meas tran direct_delay trig v(in) val=0.9 $edge=1 targ v(n1) val=0.9 $output=1" \
        .endc .end] \n]\n
}

namespace eval ::stages_test {

# CHAIN NETLIST

test stages-1.1 {a chain written out of order is returned from input to output} -body {
    lmap stage [::wobbit::stages::chain [file join $cases good.v]] {
        list [dict get $stage instance] [dict get $stage cell] [dict get $stage pin] [dict get $stage ties] \
            [dict get $stage input] [dict get $stage output]
    }
} -result {{s1 sky130_fd_sc_hd__inv_1 A {} a x} {s2 sky130_fd_sc_hd__nand2_2 A {B 1} x y} {s3 sky130_fd_sc_hd__nor3_1 A {B 0 C 0} y z}}

test stages-1.2 {the six stages of sta/chain.v with their driven pins and ties} -body {
    lmap stage [::wobbit::stages::chain $chain] {
        list [dict get $stage instance] [dict get $stage pin] [dict get $stage ties] [dict get $stage output]
    }
} -result {{u1 A {} n1} {u2 A {B 1} n2} {u3 A {B 0 C 0} n3} {u4 A1 {A2 1 B1 0} n4} {u5 A {B 0} n5} {u6 A {} out}}

test stages-1.3 {a garbled line, a pin connected twice, a stray instance or a forked net fails with its line} -body {
    lmap name {garbled twice astray forked} {
        catch {::wobbit::stages::chain [file join $cases $name.v]} message
        string map [list $cases CASES] $message
    }
} -result {{CASES/garbled.v line 8: '.Y(z' is not a connection .PIN(NET)} {CASES/twice.v line 8: pin A of s2 is connected twice} {CASES/astray.v line 9: s3 does not continue the chain} {CASES/forked.v line 9: s3 takes x, which s2 takes already}}

test stages-1.4 {a missing netlist fails} -body {
    catch {::wobbit::stages::chain [file join $cases missing.v]} message
    string map [list $cases CASES] $message
} -result {chain netlist CASES/missing.v is missing}

# STAGE PLAN

test stages-2.1 {senses come from the functions at the ties, and xnor2_1 with B at 1 follows} -body {
    list [lmap stage [plan $chain] {dict get $stage sense}] \
        [lmap stage [plan [file join $cases following.v]] {dict get $stage sense}]
} -result {{negative_unate negative_unate negative_unate negative_unate negative_unate negative_unate} {negative_unate positive_unate negative_unate}}

test stages-2.2 {ties that hold the output still, or an input left open, fail} -body {
    lassign [kit] kit facts
    set nand [::wobbit::char::interface $kit sky130_fd_sc_hd__nand2_2]
    lmap ties {{B 0} {}} {
        catch {::wobbit::stages::sense $nand [dict create instance u2 pin A ties $ties output_pin Y]} message
        set message
    }
} -result {{u2 holds its output still at its ties, so A has no arc} {u2 leaves input B of sky130_fd_sc_hd__nand2_2 open}}

test stages-2.3 {every driver takes the middle of its slew index, and the last stage drives none} -body {
    lmap stage [plan $chain] {
        expr {[dict exists $stage slew] ? [list [dict get $stage slew] [dict get $stage receiver]] : "none"}
    }
} -result {{0.282311 {sky130_fd_sc_hd__nand2_2 A}} {0.282311 {sky130_fd_sc_hd__nor3_1 A}} {0.282311 {sky130_fd_sc_hd__a21oi_2 A1}} {0.282311 {sky130_fd_sc_hd__xnor2_1 A}} {0.282311 {sky130_fd_sc_hd__clkinv_8 A}} none}

# DECKS

test stages-3.1 {the real session holds every copy with each bulk and supply pin on its rail} -body {
    lassign [kit] kit facts
    set deck [dict get [::wobbit::stages::real_session $facts [plan $chain] stages_deck_test] deck]
    set wiring [wiring $deck]
    set wrong {}
    dict for {instance ports} $wiring {
        foreach {port rail} {VPWR vpwr VPB vpwr VGND 0 VNB 0} {
            if {[dict get $ports $port] ne $rail} {
                lappend wrong $instance/$port
            }
        }
    }
    list [dict size $wiring] $wrong [dict get $wiring Xs3_u4] [dict get $wiring Xs3_u3 A] \
        [regexp -all -line -inline {^Cs\d_end .*$} $deck]
} -result {20 {} {A1 s3_n3 A2 vpwr B1 0 VGND 0 VNB 0 VPB vpwr VPWR vpwr Y s3_n4} s3_in {{Cs1_end s1_out 0 1e-14} {Cs2_end s2_out 0 1e-14} {Cs3_end s3_out 0 1e-14} {Cs4_end s4_out 0 1e-14} {Cs5_end s5_out 0 1e-14}}}

test stages-3.2 {a capacitor session holds the five drivers alone with each bulk and supply pin on its rail} -body {
    lassign [kit] kit facts
    set deck [dict get [::wobbit::stages::capacitor_session $facts [plan $chain] stages_deck_test [receiving]] deck]
    set wiring [wiring $deck]
    set wrong {}
    dict for {instance ports} $wiring {
        foreach {port rail} {VPWR vpwr VPB vpwr VGND 0 VNB 0} {
            if {[dict get $ports $port] ne $rail} {
                lappend wrong $instance/$port
            }
        }
    }
    list [dict keys $wiring] $wrong [dict get $wiring Xs5_u5] [regexp -all -line -inline {^Cs\d .*$} $deck]
} -result {{Xs1_u1 Xs2_u2 Xs3_u3 Xs4_u4 Xs5_u5} {} {A s5_in B 0 VGND 0 VNB 0 VPB vpwr VPWR vpwr Y s5_n5} {{Cs1 s1_n1 0 1f} {Cs2 s2_n2 0 1f} {Cs3 s3_n3 0 1f} {Cs4 s4_n4 0 1f} {Cs5 s5_n5 0 1f}}}

# In following.v s1 inverts into xnor2_1 A and s2 follows into nand2_2 A
test stages-3.3 {each capacitor takes the value of the edge its receiving pin makes, rise and fall given both ways round} -body {
    lassign [kit] kit facts
    set plan [plan [file join $cases following.v]]
    lmap values {{xnor2_1 A 0.001 0.002 nand2_2 A 0.003 0.004} {xnor2_1 A 0.002 0.001 nand2_2 A 0.004 0.003}} {
        altered [dict get [::wobbit::stages::capacitor_session $facts $plan stages_deck_test [capacitances $values]] deck]
    }
} -result {{rise {cs1 2 cs2 3} fall {cs1 1 cs2 4}} {rise {cs1 1 cs2 4} fall {cs1 2 cs2 3}}}

test stages-3.4 {in the inverting chain every capacitor takes the other edge's value} -body {
    lassign [kit] kit facts
    altered [dict get [::wobbit::stages::capacitor_session $facts [plan $chain] stages_deck_test [receiving]] deck]
} -result {rise {cs1 4.6 cs2 2.4 cs3 4.7 cs4 9 cs5 17} fall {cs1 4.4 cs2 2.3 cs3 4.4 cs4 8.5 cs5 16}}

test stages-3.5 {values equal to 7 digits give the same deck whatever the session, others do not} -body {
    lassign [kit] kit facts
    set plan [plan $chain]
    set written [receiving]
    dict set written sky130_fd_sc_hd__nor3_1 A rise 0.002300000049
    set other [receiving]
    dict set other sky130_fd_sc_hd__nor3_1 A rise 0.002300001
    set decks [lmap values [list [receiving] $written $other] name {stages_full_swing_test stages_library_test stages_other_test} {
        dict get [::wobbit::stages::capacitor_session $facts $plan $name $values] deck
    }]
    list [string equal [lindex $decks 0] [lindex $decks 1]] [string equal [lindex $decks 0] [lindex $decks 2]]
} -result {1 0}

test stages-3.6 {real and capacitor sessions share step and window, and no transient skips its operating point} -body {
    lassign [kit] kit facts
    set plan [plan $chain]
    set decks [list [dict get [::wobbit::stages::real_session $facts $plan stages_deck_test] deck] \
        [dict get [::wobbit::stages::capacitor_session $facts $plan stages_deck_test [receiving]] deck]]
    list [string equal [regexp -all -line -inline {^tran .*$} [lindex $decks 0]] [regexp -all -line -inline {^tran .*$} [lindex $decks 1]]] \
        [regexp -all -line -inline {^tran .*$} [lindex $decks 0]] [regexp -nocase {\muic\M} [join $decks]] \
        [regexp -all -line -inline {^alter @vs1\[pwl\].*$} [lindex $decks 0]]
} -result {1 {{tran 9.99e-13 4.52052e-09 0 9.99e-13} {tran 9.99e-13 4.52052e-09 0 9.99e-13}} 0 {{alter @vs1[pwl] = [ 0 0 5e-11 0 5.20518e-10 1.8 4.52052e-09 1.8 ]} {alter @vs1[pwl] = [ 0 1.8 5e-11 1.8 5.20518e-10 0 4.52052e-09 0 ]}}}

test stages-3.7 {a capacitance set without a receiving pin, or with a value that is no positive number, fails} -body {
    lassign [kit] kit facts
    set plan [plan $chain]
    set results {}
    foreach values [list [dict remove [receiving] sky130_fd_sc_hd__xnor2_1] \
            [dict replace [receiving] sky130_fd_sc_hd__xnor2_1 {A {rise 0 fall 0.009}}]] {
        catch {::wobbit::stages::capacitor_session $facts $plan stages_deck_test $values} message
        lappend results $message
    }
    set results
} -result {{no fall capacitance of sky130_fd_sc_hd__xnor2_1 pin A} {capacitance '0' is not a positive number}}

# RUN CHECKS

test stages-4.1 {clean values of a capacitor session pass} -body {
    lassign [kit] kit facts
    set job [::wobbit::stages::capacitor_session $facts [plan $chain] stages_check_test [receiving]]
    checked $job [clean_values $job]
} -result ok

test stages-4.2 {a delay that is missing, garbled, zero or negative fails} -body {
    lassign [kit] kit facts
    set job [::wobbit::stages::capacitor_session $facts [plan $chain] stages_check_test [receiving]]
    set values [clean_values $job]
    list [checked $job [dict remove $values fall_s3_delay]] [checked $job [dict replace $values fall_s3_delay 1.2e-1x]] \
        [checked $job [dict replace $values rise_s2_delay 0]] [checked $job [dict replace $values rise_s2_delay -3e-12]]
} -result {{1 measurement(s) unset, first fall_s3_delay} {fall_s3_delay is '1.2e-1x', not a positive delay} {rise_s2_delay is '0', not a positive delay} {rise_s2_delay is '-3e-12', not a positive delay}}

test stages-4.3 {a capacitor or source that reads back otherwise, or an output that has not settled, fails} -body {
    lassign [kit] kit facts
    set job [::wobbit::stages::capacitor_session $facts [plan $chain] stages_check_test [receiving]]
    set values [clean_values $job]
    list [checked $job [dict replace $values rise_cs4 9e-16]] [checked $job [dict replace $values fall_vs1 {0 1.8 5e-11 1.8}]] \
        [checked $job [dict replace $values rise_s5_end 0.02]]
} -result {{rise_cs4 reads back as '9e-16', not '9e-15'} {fall_vs1 reads back as '0 1.8 5e-11 1.8', not '0 1.8 5e-11 1.8 5.20518e-10 0 4.52052e-09 0'} {rise_s5_end: stage 5 output is at '0.02' V, not within 1 % of 0.0 V}}

test stages-4.4 {a run cut short of its measurements fails} -body {
    lassign [kit] kit facts
    set job [::wobbit::stages::capacitor_session $facts [plan $chain] stages_cut_test [receiving]]
    dict set job deck [regsub -all -line {^tran (\S+) \S+ 0 (\S+)$} [dict get $job deck] {tran \1 1e-10 0 \2}]
    ::wobbit::spice::run_jobs [list $job] $build 1
} -returnCodes error -match glob -result {ngspice failed:*stages_cut_test: Error: measure  rise_s1_delay *}

# THE FIGURE

test stages-5.1 {the 5 % part of the bound, just inside and just past, both signs} -body {
    lmap capacitor {104.99 105.01 95.01 94.99} {judged 100 $capacitor}
} -result {{+4.990 1} {+5.010 0} {-4.990 1} {-5.010 0}}

test stages-5.2 {the 2 ps part of the bound, just inside and just past, both signs} -body {
    lmap capacitor {21.99 22.01 18.01 17.99} {judged 20 $capacitor}
} -result {{+9.950 1} {+10.050 0} {-9.950 1} {-10.050 0}}

test stages-5.3 {the worst stage is the one furthest out against its bound, in either order} -body {
    # Stage 2 is 4 ps off at 20 ps (2.0 of its bound), stage 1 is 8 % off at 100 ps (1.6)
    set entries [list [entry 1 100e-12 0.08] [entry 2 20e-12 0.2] [entry 3 60e-12 -0.04]]
    list [dict get [::wobbit::stages::worst $entries] stage] [dict get [::wobbit::stages::worst [lreverse $entries]] stage]
} -result {2 2}

test stages-5.4 {the winner has the least worst stage, in either order} -body {
    set figures [dict create \
        full_swing [list [entry 1 100e-12 0.03] [entry 2 100e-12 -0.045]] \
        half_swing [list [entry 1 100e-12 0.01] [entry 2 100e-12 -0.12]] \
        reference_driver [list [entry 1 100e-12 -0.04] [entry 2 100e-12 0.02]]]
    set reversed [dict create]
    foreach key [lreverse [dict keys $figures]] {
        dict set reversed $key [dict get $figures $key]
    }
    list [::wobbit::stages::winner $figures] [::wobbit::stages::winner $reversed]
} -result {reference_driver reference_driver}

test stages-5.5 {a missing, non-numeric or non-positive delay fails} -body {
    lmap pair {{"" 1e-10} {1e-10 abc} {0 1e-10} {1e-10 -2e-12} {NaN 1e-10}} {
        catch {::wobbit::stages::judge {*}$pair} message
        set message
    }
} -result {{the delay into the real pin is '', not a positive number} {the delay into the capacitor is 'abc', not a positive number} {the delay into the real pin is '0', not a positive number} {the delay into the capacitor is '-2e-12', not a positive number} {the delay into the real pin is 'NaN', not a positive number}}

test stages-5.6 {a figure from a run without one of its delays fails} -body {
    lassign [kit] kit facts
    set plan [plan $chain]
    set job [::wobbit::stages::capacitor_session $facts $plan stages_check_test [receiving]]
    set values [clean_values $job]
    ::wobbit::stages::figure $plan [receiving] $values [dict remove $values rise_s4_delay]
} -returnCodes error -result {the run has no rise_s4_delay}

test stages-5.8 {a transition further out than every delay decides the winner, in either order} -body {
    # half_swing: delays 1 and 1.5 % off, a transition 12 % off (2.4 of the bound);
    # full_swing: delays 4 % off (0.8), transitions 3 % off (0.6)
    set figures [dict create \
        half_swing [list [entry 1 100e-12 0.01 -0.12] [entry 2 100e-12 -0.015 0.02]] \
        full_swing [list [entry 1 100e-12 0.04 -0.03] [entry 2 100e-12 0.02 0.01]]]
    set reversed [dict create full_swing [dict get $figures full_swing] half_swing [dict get $figures half_swing]]
    list [::wobbit::stages::winner $figures] [::wobbit::stages::winner $reversed] \
        [dict get [::wobbit::stages::worst [dict get $figures half_swing]] stage] \
        [dict get [::wobbit::stages::worst [dict get $figures half_swing] stand_in] stage] \
        [format %.2f [dict get [::wobbit::stages::worst [dict get $figures half_swing] stand_in] stand_in]]
} -result {full_swing full_swing 2 1 2.40}

test stages-5.9 {a figure from a run without a transition, or a garbled one, fails} -body {
    lassign [kit] kit facts
    set plan [plan $chain]
    set job [::wobbit::stages::capacitor_session $facts $plan stages_check_test [receiving]]
    set values [clean_values $job]
    set results {}
    catch {::wobbit::stages::figure $plan [receiving] $values [dict remove $values fall_s2_slew]} message
    lappend results $message
    catch {::wobbit::stages::figure $plan [receiving] [dict replace $values rise_s5_slew x] $values} message
    lappend results $message [checked $job [dict remove $values rise_s3_slew]]
} -result {{the run has no fall_s2_slew} {rise_s5_slew is 'x', not a positive delay} {1 measurement(s) unset, first rise_s3_slew}}

test stages-5.7 {two candidates that tie give no winner} -body {
    ::wobbit::stages::winner [dict create full_swing [list [entry 1 100e-12 0.03]] half_swing [list [entry 1 100e-12 0.03]]]
} -returnCodes error -result {half_swing and full_swing tie at 0.6 of the bound}

# LIBRARY AND PENDING ROWS

test stages-6.1 {library values are read per pin, and a missing pin or attribute fails} -body {
    set library [::wobbit::liberty::parse [library_text [capacitances {nand2_2 A 0.0044 0.0046}]]]
    set results [list [::wobbit::stages::library_values $library {sky130_fd_sc_hd__nand2_2 A}]]
    foreach pins {{sky130_fd_sc_hd__nand2_2 B} {sky130_fd_sc_hd__nor3_1 A}} {
        catch {::wobbit::stages::library_values $library $pins} message
        lappend results $message
    }
    set library [::wobbit::liberty::parse [string map {{rise_capacitance : 0.0044;} {}} [library_text [capacitances {nand2_2 A 0.0044 0.0046}]]]]
    catch {::wobbit::stages::library_values $library {sky130_fd_sc_hd__nand2_2 A}} message
    lappend results $message
} -result {{sky130_fd_sc_hd__nand2_2 {A {rise 0.0044 fall 0.0046}}} {cell "sky130_fd_sc_hd__nand2_2" has no pin "B"} {library "made_up" has no cell "sky130_fd_sc_hd__nor3_1"} {pin "A" has no attribute rise_capacitance}}

test stages-6.2 {library values equal to 7 digits pass and a change in the 7th digit fails} -body {
    set definition [capacitances {nand2_2 A 0.004412345 0.0046}]
    list [::wobbit::stages::differences [capacitances {nand2_2 A 0.0044123450 0.004600000}] $definition] \
        [::wobbit::stages::differences [capacitances {nand2_2 A 0.004412346 0.0046}] $definition]
} -result {{} {{nand2_2 A rise_capacitance 0.004412346, not 0.004412345}}}

test stages-6.3 {a missing stage needs its row, and a row over passing stages must go} -body {
    set entries [list [dict create stage 1 cell sky130_fd_sc_hd__nand2_2 edge fall inside 1] \
        [dict create stage 1 cell sky130_fd_sc_hd__nand2_2 edge rise inside 0] \
        [dict create stage 2 cell sky130_fd_sc_hd__nor3_1 edge rise inside 1] \
        [dict create stage 2 cell sky130_fd_sc_hd__nor3_1 edge fall inside 1]]
    set rows [::wobbit::pending::rows "miss:char:capacitance:nand2_2 stage 1 rise 6 % off\nplan:char:other later\n"]
    set wrong [::wobbit::pending::rows "miss:char:capacitance:nor3_1 stays\n"]
    list [::wobbit::stages::pending_problems $rows $entries] [::wobbit::stages::pending_problems $wrong $entries]
} -result {{} {{stage 1 rise into nand2_2 misses the bound, and signoff/pending has no row miss:char:capacitance:nand2_2} {signoff/pending line 1 holds miss:char:capacitance:nor3_1, but no stage into nor3_1 misses the bound}}}

# THE COMMAND ON MADE-UP CANDIDATES

test stages-7.1 {a missing candidate file or library fails before any run} -body {
    lassign [kit] kit facts
    lassign [made_up_build] folder near
    set results {}
    catch {::wobbit::stages::run $facts $kit $build $folder [file join $folder none.lib] [file join $folder pending] 2} message
    lappend results [string map [list $folder FOLDER] $message]
    file delete [::wobbit::pincap::candidate_path $folder tt_025C_1v80 sky130_fd_sc_hd__nor3_1]
    catch {::wobbit::stages::run $facts $kit $build $folder [file join $folder none.lib] [file join $folder pending] 2} message
    lappend results [string map [list $folder FOLDER] $message]
} -result {{no written library at FOLDER/none.lib} {capacitance candidates FOLDER/char/tt_025C_1v80/sky130_fd_sc_hd__nor3_1.cap are missing}}

test stages-7.2 {made-up candidates far off lose, and a library of another definition fails} -body {
    set pending "plan:char:capacitance_bound later\n"
    lassign [command half_swing $pending] lines problems
    list [lsearch -inline -glob $lines winner:*] \
        [lsearch -inline $problems {the written library uses half_swing, but full_swing wins}] \
        [llength [lsearch -all -glob $problems {the written library differs from half_swing: *}]]
} -result {{winner: full_swing} {the written library uses half_swing, but full_swing wins} 12}

test stages-7.3 {an unset definition, or one that is none of the three, fails} -body {
    lmap definition {"" full} {
        lassign [command $definition "plan:char:capacitance_bound later\n"] lines problems
        lsearch -inline -glob $problems *capacitance_definition*
    }
} -result {{::wobbit::char::capacitance_definition is not set, so the written library's definition is unknown} {::wobbit::char::capacitance_definition is 'full', which is none of full_swing half_swing reference_driver}}

test stages-7.4 {the winner's values pass once every missing receiving cell stands as a row} -body {
    lassign [command full_swing "plan:char:capacitance_bound later\n"] lines problems
    set rows {}
    foreach problem $problems {
        if {[regexp {has no row (miss:char:capacitance:\S+)$} $problem -> key]} {
            lappend rows "$key made-up values"
        }
    }
    lassign [command full_swing [join $rows \n]\n] lines again
    list [expr {[llength $rows] == [llength $problems] && [llength $rows] > 0}] $again [lindex $lines end]
} -result {1 {} {capacitance: passed}}

# AGAINST A DIRECT RUN

test stages-8.1 {stage 1 of the real session equals a direct run of the chain from u1, both edges, within 0.1 ps} -body {
    lassign [kit] kit facts
    set job [::wobbit::stages::real_session $facts [plan $chain] stages_real_test]
    regexp -line {^tran (\S+) (\S+) 0 } [dict get $job deck] -> step stop
    set jobs [lmap edge {rise fall} {
        dict create name stages_direct_$edge deck [direct_deck $edge $step $stop] expect direct_delay
    }]
    set outputs [::wobbit::spice::run_jobs [concat [list $job] $jobs] $build 2]
    set session [dict get $outputs stages_real_test]
    lmap edge {rise fall} {
        set direct [dict get $outputs stages_direct_$edge direct_delay]
        set delay [dict get $session ${edge}_s1_delay]
        puts [format "stages: u1 input %s, %.4f ps in the session, %.4f ps alone" $edge [expr {$delay / 1e-12}] [expr {$direct / 1e-12}]]
        expr {abs($delay - $direct) <= 0.1e-12}
    }
} -result {1 1}

}
