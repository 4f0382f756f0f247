package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::paths
package require wobbit::build

namespace eval ::paths_test {
    variable corner tt_025C_1v80
    variable library [::wobbit::build::library_path $corner]
    variable folder [file join $::wobbit_root build tests paths]
    variable slew 0.282311                 ;# inv_1's middle slew index
    variable load 0.01
    variable cases [file join $::wobbit_root tests cases paths]
    variable kit_library [::wobbit::header::kit_library $corner]
}

proc ::paths_test::facts {} {
    variable kit_library
    variable facts
    if {![info exists facts]} {
        set facts [::wobbit::header::facts [::wobbit::paths::kit $kit_library]]
    }
    return $facts
}

# The chain of sta/NAME.v as the reader returns it
proc ::paths_test::chain {name} {
    variable kit_library
    variable chains
    if {![info exists chains] || ![dict exists $chains $name]} {
        dict set chains $name [::wobbit::chain::read_netlist [file join $::wobbit_root sta $name.v] \
            [::wobbit::paths::kit $kit_library]]
    }
    return [dict get $chains $name]
}

# The rise path deck of our library at the middle slew and 10 fF, and its
# arrival, from one sta run
proc ::paths_test::written {} {
    variable library
    variable folder
    variable slew
    variable load
    variable written
    if {![info exists written]} {
        file delete -force $folder
        file mkdir $folder
        ::wobbit::spice::write_text [file join $folder stubs.sp] \
            [::wobbit::paths::stubs [::wobbit::char::kit_netlist] [::wobbit::paths::chain_cells [chain chain]]]
        ::wobbit::spice::write_text [file join $folder models.sp] "* replaced\n"
        set paths [::wobbit::paths::run_sta $library $folder [list $slew] [list $load] \
            [file join $::wobbit_root sta chain.v] [chain chain]]
        set written [list [::wobbit::spice::read_text [file join $folder path_0_0_rise_1.sp]] \
            [dict get $paths {rise 0 0} arrival]]
    }
    return $written
}

proc ::paths_test::prepared {} {
    variable load
    return [lindex [::wobbit::paths::prepare [lindex [written] 0] [facts] $load [chain chain]] 0]
}

# A fixed input without its leading lines of # notes
proc ::paths_test::case {name} {
    variable cases
    set lines [split [::wobbit::spice::read_text [file join $cases $name]] \n]
    while {[string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

# The fixed rise deck of tests/cases/paths prepared with FACTS
proc ::paths_test::fixed {facts} {
    return [::wobbit::paths::prepare [case path_0_0_rise_1.sp] $facts 0.01 [chain chain]]
}

# What prepare says of the fixed rise deck after MAP, "ok" or its error
proc ::paths_test::reshaped {map} {
    if {[catch {::wobbit::paths::prepare [string map $map [case path_0_0_rise_1.sp]] [facts] 0.01 [chain chain]} message]} {
        return $message
    }
    return ok
}

# What prepare says of the fixed chain_b fall deck after MAP, read as a
# deck of CHAIN, "ok" or its error
proc ::paths_test::reshaped_b {map {chain chain_b}} {
    if {[catch {::wobbit::paths::prepare [string map $map [case chain_b_path_0_0_fall_1.sp]] [facts] 0.001 \
            [chain $chain]} message]} {
        return $message
    }
    return ok
}

# The stage errors of the fixed rise path, with the sta output and the
# ngspice values of tests/cases/paths after the maps, or the error
proc ::paths_test::fixed_stages {sta_map values_map} {
    catch {
        set stages [lindex [fixed [facts]] 3]
        set paths [::wobbit::paths::arrivals [string map $sta_map [case sta_0_0.txt]] 2]
        set values [::wobbit::spice::log_values [string map $values_map [case ngspice_0_0_rise.log]]]
        ::wobbit::paths::stage_errors $stages [dict get $paths {rise 0 0} points] $values 1e-9
    } result
    return $result
}

# A stage error as stage_errors gives it, for the report tests
proc ::paths_test::stage {instance cell edge sta direct} {
    return [dict create instance $instance cell sky130_fd_sc_hd__$cell edge $edge sta $sta direct $direct \
        difference [expr {($sta - $direct) * 1000.0}] error [expr {100.0 * ($sta - $direct) / abs($direct)}]]
}

# What check_deck says of DECK, "ok" or its error
proc ::paths_test::checked {deck load} {
    if {[catch {::wobbit::paths::check_deck $deck [facts] $load out} message]} {
        return $message
    }
    return ok
}

# Sum of the delays that report_dcalc gives each stage for the edges of the
# rise path, and each stage's load
proc ::paths_test::dcalc_sum {} {
    variable library
    variable slew
    variable load
    set script [join [list [list read_liberty $library] \
        [list read_verilog [file join $::wobbit_root sta chain.v]] {link_design chain} \
        "set_input_transition $slew \[get_ports in\]" "set_load $load \[get_ports out\]" \
        {foreach stage {u1/A u2/A u3/A u4/A1 u5/A u6/A} {
            puts "== $stage"
            flush stdout
            report_dcalc -from [get_pins $stage] -to [get_pins [lindex [split $stage /] 0]/Y] -digits 7
        }}] \n]
    set output [exec sta -no_init -no_splash << $script 2>@1]
    set sections [lrange [split [string map [list "\n== " \x01] \n$output] \x01] 1 end]
    if {[llength $sections] != 6} {
        error "report_dcalc gave [llength $sections] stages, not 6"
    }
    set total 0.0
    set loads {}
    foreach section $sections header {{A ^ -> Y v} {A v -> Y ^} {A ^ -> Y v} {A1 v -> Y ^} {A ^ -> Y v} {A v -> Y ^}} {
        set start [string first "\n$header\n" $section]
        set end [string first "\n..........." $section $start]
        if {$start < 0 || $end < 0} {
            error "report_dcalc has no block '$header' in '[lindex [split $section \n] 0]'"
        }
        set block [string range $section $start $end]
        if {![regexp {\nDelay = ([-0-9.]+)} $block -> delay]
                || ![regexp {total_output_net_capacitance = ([0-9.]+)} $block -> capacitance]} {
            error "report_dcalc block '$header' has no delay or load"
        }
        set total [expr {$total + $delay}]
        lappend loads $capacitance
    }
    return [list $total $loads]
}

namespace eval ::paths_test {

# STUBS AND STA OUTPUT

test paths-1.1 {stubs carry the kit's port order and nothing else} -body {
    ::wobbit::paths::stubs [::wobbit::char::kit_netlist] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a21oi_2}
} -result ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n\n.subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n"

test paths-1.2 {arrivals and the pins of each path are read by edge, slew and load} -body {
    ::wobbit::paths::arrivals [join {
        "arrival rise 0 1 0.4309" "pin rise 0 1 in ^ 0.000000" "pin rise 0 1 out ^ 0.4309" ""
        "arrival fall 0 1 0.8441" "pin fall 0 1 out v 0.8441"
    } \n]\n 2
} -result {{rise 0 1} {arrival 0.4309 points {{in rise 0.000000} {out rise 0.4309}}} {fall 0 1} {arrival 0.8441 points {{out fall 0.8441}}}}

test paths-1.3 {a warning, a garbled arrival or a missing arrival fails} -body {
    lmap output {
        "arrival rise 0 0 0.43\nWarning 366: port not found"
        "arrival rise 0 0 x\narrival fall 0 0 0.8"
        "arrival rise 0 0 0.43"
    } {
        catch {::wobbit::paths::arrivals $output 2} message
        set message
    }
} -result {{sta printed 'Warning 366: port not found'} {sta printed 'arrival rise 0 0 x'} {sta gave 1 arrivals, not 2}}

test paths-1.4 {a garbled pin, a path without pins or arrival, or a last pin off the arrival fails} -body {
    lmap {output count} {
        "arrival rise 0 0 0.43\npin rise 0 0 in ^ 0.0\npin rise 0 0 out ^ 0.4x" 1
        "arrival rise 0 0 0.43\npin rise 0 0 out * 0.43" 1
        "arrival rise 0 0 0.43\narrival fall 0 0 0.8\npin fall 0 0 out v 0.8" 2
        "arrival rise 0 0 0.43\npin rise 0 0 out ^ 0.43\npin fall 0 0 out v 0.8" 1
        "arrival rise 0 0 0.43\npin rise 0 0 out ^ 0.42" 1
        "arrival rise 0 0 0.43\narrival rise 0 0 0.43\npin rise 0 0 out ^ 0.43" 1
    } {
        catch {::wobbit::paths::arrivals $output $count} message
        set message
    }
} -result {{sta printed 'pin rise 0 0 out ^ 0.4x'} {sta printed 'pin rise 0 0 out * 0.43'} {sta gave no pins of the path rise 0 0} {sta gave pins but no arrival of the path fall 0 0} {the path rise 0 0 reaches its last pin at 0.42, not at its arrival 0.43} {sta printed a second arrival for the path rise 0 0}}

test paths-1.5 {the fixed sta output gives both paths with every pin and its edge} -body {
    set paths [::wobbit::paths::arrivals [::paths_test::case sta_0_0.txt] 2]
    list [dict keys $paths] [dict get $paths {rise 0 0} arrival] \
        [lmap point [dict get $paths {rise 0 0} points] {join [lrange $point 0 1] :}] \
        [lindex [dict get $paths {fall 0 0} points] 2]
} -result {{{rise 0 0} {fall 0 0}} 0.360895 {in:rise u1/A:rise u1/Y:fall u2/A:fall u2/Y:rise u3/A:rise u3/Y:fall u4/A1:fall u4/Y:rise u5/A:rise u5/Y:fall u6/A:fall u6/Y:rise out:rise} {u1/Y rise 0.045930}}

# PATH DECKS

test paths-2.1 {the written deck takes the kit's models, netlist and a load at out} -body {
    set deck [::paths_test::prepared]
    set lines [split $deck \n]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines .lib*]] [lsearch -inline -glob $lines {.include "*/models_fet.spice"}] \
        [lsearch -inline -glob $lines {.include "*/sky130_fd_sc_hd.spice"}] \
        [lsearch -inline -glob $lines Cload*] [lsearch -inline -glob $lines "meas tran path_delay*"] \
        [llength [lsearch -all -glob $lines {R1 * 1.000e-04}]] [::paths_test::checked $deck $::paths_test::load]
} -match glob -result {{* Path from in ^ to out ^} 0 {.include "*/libs.tech/combined/continuous/models_fet.spice"} {.include "*/sky130_fd_sc_hd.spice"} {Cload out 0 1e-14} {meas tran path_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1} 0 ok}

test paths-2.2 {a bulk pin left without its source is refused before any run} -body {
    set deck [::paths_test::prepared]
    set index [lsearch -regexp [split $deck \n] {^v\d+ u3/VNB 0 }]
    ::paths_test::checked [join [lreplace [split $deck \n] $index $index] \n] $::paths_test::load
} -result {sky130_fd_sc_hd__nor3_1 in stage4 has its VNB pin on u3/VNB, which no source holds}

test paths-2.3 {a supply pin at the wrong rail is refused} -body {
    set deck [string map {{v4 u6/VPWR 0 1.800} {v4 u6/VPWR 0 0.000}} [::paths_test::prepared]]
    ::paths_test::checked $deck $::paths_test::load
} -result {sky130_fd_sc_hd__clkinv_8 in stage7 has its VPWR pin at 0.000 V, not 1.8 V}

test paths-2.4 {an end load other than STA's, a second one or none is refused} -body {
    set deck [::paths_test::prepared]
    list [::paths_test::checked $deck 0.05] \
        [::paths_test::checked [string map {{Cload out 0 1e-14} "Cload out 0 1e-14\nCextra out 0 1e-15"} $deck] 0.01] \
        [::paths_test::checked [string map {{Cload out 0 1e-14} {}} $deck] 0.01]
} -result {{the deck's end load is 1e-14 F where STA used 5e-14 F} {the deck has 2 load capacitors at out, not 1} {the deck has 0 load capacitors at out, not 1}}

test paths-2.5 {a deck without the kit's netlist or without a file of its model section is refused} -body {
    set deck [::paths_test::prepared]
    list [::paths_test::checked [regsub -line {^\.include ".*sky130_fd_sc_hd\.spice"$} $deck {.include "stubs.sp"}] $::paths_test::load] \
        [::paths_test::checked [regsub -line {^\.include ".*models_fet\.spice"\n} $deck {}] $::paths_test::load]
} -match glob -result {{the deck lacks '.include "*sky130_fd_sc_hd.spice"'} {the deck lacks '.include "*/continuous/models_fet.spice"'}}

test paths-2.6 {a garbled, cut or missing path deck fails} -body {
    set text [lindex [::paths_test::written] 0]
    set results {}
    foreach garbled [list "* something else\n[join [lrange [split $text \n] 1 end] \n]" \
            [regsub -line {^\.tran .*$} $text {}] [regsub -line {^\+[0-9.]+e-1\d 1\.800e\+00$} $text {}]] {
        catch {::wobbit::paths::prepare $garbled [::paths_test::facts] 0.01 [::paths_test::chain chain]} message
        lappend results $message
    }
    catch {::wobbit::spice::read_text [file join $::paths_test::folder nokit.sp]} message
    lappend results [string match "couldn't open*" $message]
} -match glob -result {{not a path deck of chain: '* something else'} {the path deck has 0 tran lines, not 1} {the path deck's input source is not a single rise ramp from 0 V or 1.8 V: *} 1}

test paths-2.7 {a run that leaves the output measurement unset fails} -body {
    set deck [regsub -line {^tran (\S+) \S+ 0 (\S+)$} [::paths_test::prepared] {tran \1 2e-10 0 \2}]
    catch {::wobbit::spice::run_jobs [list [dict create name path_cut deck $deck expect {path_delay stage1_delay}]] \
        [file join $::paths_test::folder run]} message
    set message
} -match glob -result {ngspice failed:*path_cut:*}

# Output thresholds of 60 % rising and 40 % falling, so that each crossing
# shows its edge: 1.08 V on a rise and 0.72 V on a fall at 1.8 V
test paths-2.8 {every stage input and out is measured at the output threshold of its own edge} -body {
    set facts [dict merge [::paths_test::facts] {output_threshold_pct_rise 60 output_threshold_pct_fall 40}]
    lassign [::paths_test::fixed $facts] deck in_edge out_edge stages measures
    list $in_edge $out_edge \
        [lmap stage $stages {format "%s %s %s>%s %s>%s" [dict get $stage instance] [dict get $stage cell] \
            [dict get $stage pin] [dict get $stage next] [dict get $stage input_edge] [dict get $stage edge]}] \
        [lsearch -all -inline -glob [split $deck \n] "meas tran cross_*"] [lrange $measures 0 2]
} -result {rise rise {{u1 sky130_fd_sc_hd__inv_1 u1/A>u2/A rise>fall} {u2 sky130_fd_sc_hd__nand2_2 u2/A>u3/A fall>rise} {u3 sky130_fd_sc_hd__nor3_1 u3/A>u4/A1 rise>fall} {u4 sky130_fd_sc_hd__a21oi_2 u4/A1>u5/A fall>rise} {u5 sky130_fd_sc_hd__xnor2_1 u5/A>u6/A rise>fall} {u6 sky130_fd_sc_hd__clkinv_8 u6/A>out fall>rise}} {{meas tran cross_in when v(in)=1.08 rise=1} {meas tran cross_u1_a when v(u1/A)=1.08 rise=1} {meas tran cross_u2_a when v(u2/A)=0.72 fall=1} {meas tran cross_u3_a when v(u3/A)=1.08 rise=1} {meas tran cross_u4_a1 when v(u4/A1)=0.72 fall=1} {meas tran cross_u5_a when v(u5/A)=1.08 rise=1} {meas tran cross_u6_a when v(u6/A)=0.72 fall=1} {meas tran cross_out when v(out)=1.08 rise=1}} {path_delay stage1_delay cross_in}}

test paths-2.9 {a deck whose stages are missing, out of order, broken or ending on the wrong edge fails} -body {
    list [::paths_test::reshaped {} ] \
        [::paths_test::reshaped {"xstage4 u3/A u3/Y u4/A1 stage4\n" {}}] \
        [::paths_test::reshaped {"xstage3 u2/A u2/Y u3/A stage3\nxstage4 u3/A u3/Y u4/A1 stage4"
            "xstage4 u3/A u3/Y u4/A1 stage4\nxstage3 u2/A u2/Y u3/A stage3"}] \
        [::paths_test::reshaped {"xstage5 u4/A1 u4/Y" "xstage5 u4/A2 u4/Y"}] \
        [::paths_test::reshaped {"xstage1 in u1/A stage1" "xstage1 in u0/Y u1/A stage1"}] \
        [::paths_test::reshaped {"xstage7 u6/A u6/Y out stage7" "xstage7 u6/A u6/Y u7/A stage7"}] \
        [::paths_test::reshaped {"xu3 u3/A" "xu3b u3/A u3/B u3/C u3/VGND u3/VNB u3/VPB u3/VPWR u3/Y sky130_fd_sc_hd__nor3_1\nxu3 u3/A"}] \
        [::paths_test::reshaped {"xu5 u5/A u5/B" "xu5 u5/B u5/A"}] \
        [::paths_test::reshaped {"* Path from in ^ to out ^" "* Path from in ^ to out v"}]
} -result {ok {the path deck's stage 4 is 'xstage5 u4/A1 u4/Y u5/A stage5'} {the path deck's stage 3 is 'xstage4 u3/A u3/Y u4/A1 stage4'} {the path deck's xstage5 starts at u4/A2, not at u4/A1} {the path deck's xstage1 is not a stub from in: 'xstage1 in u0/Y u1/A stage1'} {the path deck's last stage ends at u7/A, not at out} {the path deck's stage4 holds xu3b (sky130_fd_sc_hd__nor3_1), which is no side load of chain on n3} {sky130_fd_sc_hd__xnor2_1 in the path deck's stage6 does not have u5/A on its port A} {the path deck's 6 stages turn rise at in into rise at out, not fall}}

# The fixed chain_b deck, stage3 of which holds u2 and the side load u7:
#   xu7 u7/A u7/B u7/VGND u7/VNB u7/VPB u7/VPWR u7/Y sky130_fd_sc_hd__nand2_2
#   v6 u7/B 0 1.800
#   R2 u2/Y u7/A 1.000e-04
test paths-2.10 {a chain_b deck follows at the positive unate u2 and keeps the side load u7} -body {
    lassign [::wobbit::paths::prepare [::paths_test::case chain_b_path_0_0_fall_1.sp] [::paths_test::facts] 0.001 \
        [::paths_test::chain chain_b]] deck in_edge out_edge stages measures
    list $in_edge $out_edge \
        [lmap stage $stages {format "%s %s>%s %s>%s" [dict get $stage instance] \
            [dict get $stage pin] [dict get $stage next] [dict get $stage input_edge] [dict get $stage edge]}] \
        [lsearch -all -inline -glob [split $deck \n] "xu7 *"] [lsearch -all -inline -glob [split $deck \n] "R2 *"] \
        [::paths_test::checked $deck 0.001] [lrange $measures 2 end]
} -result {rise fall {{u1 u1/A>u2/A rise>fall} {u2 u2/A>u3/C fall>fall} {u3 u3/C>u4/B fall>rise} {u4 u4/B>u5/A rise>fall} {u5 u5/A>u6/A2 fall>rise} {u6 u6/A2>out rise>fall}} {{xu7 u7/A u7/B u7/VGND u7/VNB u7/VPB u7/VPWR u7/Y sky130_fd_sc_hd__nand2_2}} {{R2 u2/Y u7/A 1}} ok {cross_in cross_u1_a cross_u2_a cross_u3_c cross_u4_b cross_u5_a cross_u6_a2 cross_out}}

test paths-2.11 {a side load other than the netlist's u7 on n2, or one that is missing or drives a node, is refused} -body {
    set u7 "xu7 u7/A u7/B u7/VGND u7/VNB u7/VPB u7/VPWR u7/Y sky130_fd_sc_hd__nand2_2"
    list [::paths_test::reshaped_b {xu7 xu8 u7/ u8/}] \
        [::paths_test::reshaped_b {"u7/Y sky130_fd_sc_hd__nand2_2" "u7/Y sky130_fd_sc_hd__nand2_1"}] \
        [::paths_test::reshaped_b [list "u3/Y sky130_fd_sc_hd__nor3_1" "u3/Y sky130_fd_sc_hd__nor3_1\n$u7"]] \
        [::paths_test::reshaped_b [list "$u7\n" ""]] \
        [::paths_test::reshaped_b {"xu7 u7/A u7/B" "xu7 u7/B u7/A"}] \
        [::paths_test::reshaped_b {"R2 u2/Y u7/A 1.000e-04\n" ""}] \
        [::paths_test::reshaped_b {"R2 u2/Y u7/A 1.000e-04" "R2 u2/Y u7/A 1.000e-04\nR3 u7/Y u3/C 1.000e-04"}]
} -result {{the path deck's stage3 holds xu8 (sky130_fd_sc_hd__nand2_2), which is no side load of chain_b on n2} {the path deck's stage3 holds the side load xu7 as sky130_fd_sc_hd__nand2_1, where chain_b has sky130_fd_sc_hd__nand2_2} {the path deck's stage4 holds xu7 (sky130_fd_sc_hd__nand2_2), which is no side load of chain_b on n3} {the path deck's stage3 lacks the side load u7 of n2} {sky130_fd_sc_hd__nand2_2 in the path deck's stage3 does not have u7/A on its port A} {the path deck's stage3 has no resistor from u2/Y to the side load's u7/A} {the side load's u7/Y is on 1 more lines of the path deck's stage3, where it must drive nothing}}

test paths-2.12 {a tie a millivolt off its rail or without its source, a wrong title edge or the other chain's netlist is refused} -body {
    list [::paths_test::reshaped_b {"v6 u7/B 0 1.800" "v6 u7/B 0 1.799"}] \
        [::paths_test::reshaped_b {"v6 u7/B 0 1.800" "v6 u7/B 0 1.800000"}] \
        [::paths_test::reshaped_b {"v6 u7/B 0 1.800\n" ""}] \
        [::paths_test::reshaped_b {"v1 u2/B 0 1.800" "v1 u2/B 0 0.000"}] \
        [::paths_test::reshaped_b {"v2 u6/B1 0 0.000" "v2 u6/B1 0 0.001"}] \
        [::paths_test::reshaped_b {"* Path from in ^ to out v" "* Path from in ^ to out ^"}] \
        [::paths_test::reshaped_b {} chain] \
        [::paths_test::reshaped {"xstage7 u6/A u6/Y out stage7" "xstage7 u6/A u6/Y u7/A stage7\nxstage8 u7/A u7/Y out stage8"
            "* Stage subckts\n***************\n" "* Stage subckts\n***************\n.subckt stage8 u7/A u7/Y out\n.ends\n"}] \
        [::paths_test::reshaped_b {"xstage7 u6/A2 u6/Y out stage7\n" ""}]
} -result {{the path deck's stage3 holds u7/B at 1.799 V, not at its VPWR of 1.800 V} ok {the path deck's stage3 has no source on u7/B} {the path deck's stage3 holds u2/B at 0.000 V, not at its VPWR of 1.800 V} {the path deck's stage7 holds u6/B1 at 0.001 V, not at its VGND of 0.000 V} {the path deck's 6 stages turn rise at in into fall at out, not rise} {the path deck's stage3 holds u2 as sky130_fd_sc_hd__xnor2_1, where chain has sky130_fd_sc_hd__nand2_2} {the path deck's xstage8 holds u7, but chain has only 6 stages} {the path deck has 5 cells, where chain_b has 6 stages}}

test paths-2.13 {a stage on another pin, a missing subcircuit, a doubled cell or a cell wired off its own nodes fails} -body {
    list [::paths_test::reshaped {"xstage4 u3/A u3/Y u4/A1 stage4" "xstage4 u3/A u3/Y u4/A2 stage4"
            "xstage5 u4/A1 u4/Y" "xstage5 u4/A2 u4/Y"}] \
        [::paths_test::reshaped {".subckt stage3 " ".subckt stage3b "}] \
        [::paths_test::reshaped {"xu3 u3/A" "xu3 u3/A u3/B u3/C u3/VGND u3/VNB u3/VPB u3/VPWR u3/Y sky130_fd_sc_hd__nor3_1\nxu3 u3/A"}] \
        [::paths_test::reshaped {"xu3 u3/A u3/B u3/C" "xu3 u3/A u3/B"}] \
        [::paths_test::reshaped {"xu3 u3/A u3/B u3/C u3/VGND" "xu3 u3/A u3/B u3/C u3/VNB"}]
} -result {{the path deck's xstage5 runs through u4/A2, where stage 4 of chain is u4/A1} {the path deck has no subcircuit stage3} {the path deck's stage4 holds 2 cells xu3, not 1} {sky130_fd_sc_hd__nor3_1 in the path deck's stage4 has 7 nodes for 8 ports} {sky130_fd_sc_hd__nor3_1 in the path deck's stage4 has u3/VNB on its port VGND, not u3/VGND}}

# ONE PATH STAGE BY STAGE

test paths-3.1 {the report_dcalc delays along the rise path add up to OpenSTA's arrival} -body {
    lassign [::paths_test::dcalc_sum] total loads
    set arrival [lindex [::paths_test::written] 1]
    list [expr {abs($total - $arrival) <= 2e-6}] [llength $loads]
} -result {1 6}

# The stage runs alone, driving a capacitor of the load that report_dcalc
# gives u1/Y. Inside the path deck it drives nand2_2's input instead, and its
# delay there is printed for comparison.
test paths-3.2 {the first stage alone in ngspice agrees with inv_1's cell_fall at its slew and load} -body {
    set written_library [::wobbit::liberty::read $::paths_test::library]
    set cell [::wobbit::liberty::child $written_library cell sky130_fd_sc_hd__inv_1]
    set table [::wobbit::unseen::timing_table $cell A negative_unate cell_fall]
    set stage_load [lindex [lindex [::paths_test::dcalc_sum] 1] 0]
    set model [::wobbit::liberty::interpolate $table $::paths_test::slew $stage_load]

    lassign [::wobbit::build::kit $::paths_test::corner] kit facts
    set inverter [::wobbit::char::interface $kit sky130_fd_sc_hd__inv_1]
    set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit_root $::paths_test::corner sky130_fd_sc_hd__inv_1]]
    set result [lindex [::wobbit::char::simulate $facts $inverter \
        [list [dict create state 0 slew $::paths_test::slew load $stage_load]] \
        [lindex [dict get $grid load] end] stage1 [file join $::wobbit_root build]] 0]
    set alone [expr {[dict get $result cell_fall] / 1e-9}]

    set values [dict get [::wobbit::spice::run_jobs [list [dict create name path_stage1 deck [::paths_test::prepared] \
        expect {path_delay stage1_delay}]] [file join $::wobbit_root build]] path_stage1]
    puts [format "paths: inv_1 at %.6g ns and %.6g pF, cell_fall %.5f ns, alone %.5f ns, in the path %.5f ns" \
        $::paths_test::slew $stage_load $model $alone [expr {[dict get $values stage1_delay] / 1e-9}]]
    expr {abs($model - $alone) <= [::wobbit::unseen::bound $alone 1e-9]}
} -result 1

# COMPARISON

test paths-4.1 {errors against ngspice, just inside and just past 10 %, both signs} -body {
    set arrivals [dict create {rise 0 0} 1.0999 {rise 0 1} 1.1001 {fall 0 0} 0.9001 {fall 0 1} 0.8999]
    set delays [dict create {rise 0 0} 1e-9 {rise 0 1} 1e-9 {fall 0 0} 1e-9 {fall 0 1} 1e-9]
    set stages [dict map {key arrival} $arrivals {list [::paths_test::stage u1 inv_1 fall $arrival 1.0]}]
    lmap entry [::wobbit::paths::compare $arrivals $delays $stages {time_unit 1e-9} {0.1} {0.01 0.05}] {
        format "%s %.4g %.2f %d %s" [dict get $entry edge] [dict get $entry load] [dict get $entry error] \
            [expr {[dict get $entry ratio] > 1.0}] [dict get $entry largest]
    }
} -result {{rise 0.01 9.99 0 u1} {rise 0.05 10.01 1 u1} {fall 0.01 -9.99 0 u1} {fall 0.05 -10.01 1 u1}}

test paths-4.2 {a path without its ngspice delay or its stages fails} -body {
    set stages [dict create {rise 0 0} [list [::paths_test::stage u1 inv_1 fall 0.4 0.39]]]
    list [catch {::wobbit::paths::compare [dict create {rise 0 0} 0.4] {} $stages {time_unit 1e-9} {0.1} {0.01}}] \
        [catch {::wobbit::paths::compare [dict create {rise 0 0} 0.4] {{rise 0 0} 4e-10} {} {time_unit 1e-9} {0.1} {0.01}}]
} -result {1 1}

# Each stage from the arrivals of sta_0_0.txt (ns) and the crossings of
# ngspice_0_0_rise.log (ps), for example u1 from u1/A to u2/A:
#   STA      0.022643 - 0.000000 = 22.643 ps
#   ngspice  27.33859 - 8.336876 = 19.002 ps, so +3.641 ps and +19.16 %
# and u5 from u5/A to u6/A:
#   STA      0.300977 - 0.160300 = 140.677 ps
#   ngspice  292.0669 - 171.9081 = 120.159 ps, so +20.518 ps and +17.08 %
test paths-4.3 {stage errors of the fixed rise path agree with a hand calculation} -body {
    lmap stage [::paths_test::fixed_stages {} {}] {
        format "%s %s %.3f %.3f %+.3f %+.2f" [dict get $stage instance] [dict get $stage edge] \
            [expr {[dict get $stage sta] * 1000}] [expr {[dict get $stage direct] * 1000}] \
            [dict get $stage difference] [dict get $stage error]
    }
} -result {{u1 fall 22.643 19.002 +3.641 +19.16} {u2 rise 28.096 29.702 -1.606 -5.41} {u3 fall 32.149 32.662 -0.513 -1.57} {u4 rise 77.412 82.205 -4.793 -5.83} {u5 fall 140.677 120.159 +20.518 +17.08} {u6 rise 59.918 62.012 -2.094 -3.38}}

test paths-4.4 {the largest stage error is picked by its size, whichever comes first} -body {
    set small [dict create instance u1 difference 3.0]
    set large [dict create instance u5 difference -7.5]
    set larger [dict create instance u2 difference 8.25]
    list [::wobbit::paths::largest [list $small $large]] [::wobbit::paths::largest [list $large $small]] \
        [::wobbit::paths::largest [list $larger $large $small]] [::wobbit::paths::largest [list $small $large $larger]]
} -result {u5 u5 u2 u2}

test paths-4.5 {a missing or garbled crossing or arrival, a swapped edge or order fails} -body {
    set paths [::wobbit::paths::arrivals [::paths_test::case sta_0_0.txt] 2]
    set stages [lindex [::paths_test::fixed [::paths_test::facts]] 3]
    set values [::wobbit::spice::log_values [::paths_test::case ngspice_0_0_rise.log]]
    list [::paths_test::fixed_stages {} {"cross_u3_a          =  5.704099e-11" ""}] \
        [::paths_test::fixed_stages {} {"cross_out           =  3.540788e-10" "cross_out           =  x"}] \
        [::paths_test::fixed_stages {"pin rise 0 0 u4/A1 v 0.082888\n" ""} {}] \
        [::paths_test::fixed_stages {"pin rise 0 0 u4/A1 v 0.082888" "pin rise 0 0 u4/A1 v 0.08x"} {}] \
        [catch {::wobbit::paths::stage_errors $stages [dict get $paths {fall 0 0} points] $values 1e-9} message] $message \
        [catch {::wobbit::paths::stage_errors $stages [lreverse [dict get $paths {rise 0 0} points]] $values 1e-9} message] $message
} -result {{ngspice gave no crossing at u3/A (cross_u3_a)} {ngspice gave no crossing at out (cross_out)} {sta gave no arrival at u4/A1} {sta printed 'pin rise 0 0 u4/A1 v 0.08x'} 1 {sta has a fall at u1/A where the deck has a rise} 1 {sta reaches u2/A before u1/A}}


# Rise path: u1 +2 ps (+7.14 %), u2 +3 ps (+4.17 %), so u2 carries it.
# Fall path: u1 +10 ps (+33.33 %), u2 -9 ps (-13.85 %), so u1 carries it.
test paths-4.6 {the report names the largest stage of each path and ranges every stage's error} -body {
    set stages [dict create \
        {rise 0 0} [list [::paths_test::stage u1 inv_1 fall 0.030 0.028] [::paths_test::stage u2 nand2_2 rise 0.075 0.072]] \
        {fall 0 0} [list [::paths_test::stage u1 inv_1 rise 0.040 0.030] [::paths_test::stage u2 nand2_2 fall 0.056 0.065]]]
    set entries [::wobbit::paths::compare {{rise 0 0} 0.105 {fall 0 0} 0.096} {{rise 0 0} 1e-10 {fall 0 0} 1e-10} \
        $stages {time_unit 1e-9} {0.1} {0.01}]
    set lines [::wobbit::paths::table_lines "two paths" $entries]
    lrange $lines [lsearch -glob $lines "  rise *"] end
} -result [list \
    "  rise       0.1     0.01      0.10500      0.10000     +5.00  u2 nand2_2, +3.00 ps" \
    "      u1    inv_1      fall    0.03000      0.02800     +2.00     +7.14" \
    "      u2    nand2_2    rise    0.07500      0.07200     +3.00     +4.17" \
    "  fall       0.1     0.01      0.09600      0.10000     -4.00  u1 inv_1, +10.00 ps" \
    "      u1    inv_1      rise    0.04000      0.03000    +10.00    +33.33" \
    "      u2    nand2_2    fall    0.05600      0.06500     -9.00    -13.85" \
    "" \
    "  worst: rise at 0.1 ns and 0.01 pF, +5.00 %" \
    "" \
    "  stage errors over the 2 paths" \
    "  stage cell                  error ps             error %  largest on" \
    "  u1    inv_1         +2.00 to  +10.00    +7.14 to  +33.33  1 of 2" \
    "  u2    nand2_2       -9.00 to   +3.00   -13.85 to   +4.17  1 of 2"]

test paths-4.7 {a path whose stages differ from the first path's fails the report} -body {
    set stages [dict create \
        {rise 0 0} [list [::paths_test::stage u1 inv_1 fall 0.030 0.028] [::paths_test::stage u2 nand2_2 rise 0.075 0.072]] \
        {fall 0 0} [list [::paths_test::stage u2 nand2_2 fall 0.056 0.065] [::paths_test::stage u1 inv_1 rise 0.040 0.030]]]
    set entries [::wobbit::paths::compare {{rise 0 0} 0.105 {fall 0 0} 0.096} {{rise 0 0} 1e-10 {fall 0 0} 1e-10} \
        $stages {time_unit 1e-9} {0.1} {0.01}]
    ::wobbit::paths::table_lines "two paths" $entries
} -returnCodes error -result {a path has the stages '{u2 sky130_fd_sc_hd__nand2_2} {u1 sky130_fd_sc_hd__inv_1}', not those of the first path '{u1 sky130_fd_sc_hd__inv_1} {u2 sky130_fd_sc_hd__nand2_2}'}


# A path of 1 ns in ngspice at an arrival of 1.0959 ns is +9.59 %, and 4 ps
# later +9.99 %
test paths-4.8 {the margin sets every arrival 4 ps later, just inside and just past 10 % on both signs} -body {
    set results {}
    foreach arrival {1.0959 1.0961 0.8961 0.8959} {
        set key [list [expr {$arrival > 1 ? "rise" : "fall"}] 0 0]
        set entries [::wobbit::paths::compare [dict create $key $arrival] [dict create $key 1e-9] \
            [dict create $key [list [::paths_test::stage u4 a21oi_2 rise 0.1 0.1]]] {time_unit 1e-9} {0.1} {0.01}]
        lappend results [::wobbit::paths::margin_line [::paths_test::chain chain] $entries 1e-9]
    }
    set results
} -result [list \
    "  margin: with u4 (a21oi_2) 4 ps slower on every path, worst rise at 0.1 ns and 0.01 pF, +9.99 %, 0 of 1 paths past 10 %" \
    "  margin: with u4 (a21oi_2) 4 ps slower on every path, worst rise at 0.1 ns and 0.01 pF, +10.01 %, 1 of 1 paths past 10 %" \
    "  margin: with u4 (a21oi_2) 4 ps slower on every path, worst fall at 0.1 ns and 0.01 pF, -9.99 %, 0 of 1 paths past 10 %" \
    "  margin: with u4 (a21oi_2) 4 ps slower on every path, worst fall at 0.1 ns and 0.01 pF, -10.01 %, 1 of 1 paths past 10 %"]

# A path of 1 ns in ngspice at 1.0919 ns is +9.19 %, and with two a21oi_2
# stages each 4 ps slower +9.99 %
test paths-4.9 {a chain without an a21oi_2 stage has no margin, and one with two moves every path by twice the step} -body {
    set chain [::paths_test::chain chain]
    set stages [dict get $chain stages]
    set results {}
    foreach arrival {1.0919 1.0921} {
        set entries [::wobbit::paths::compare [dict create {rise 0 0} $arrival] {{rise 0 0} 1e-9} \
            [dict create {rise 0 0} [list [::paths_test::stage u4 a21oi_2 rise 0.1 0.1]]] {time_unit 1e-9} {0.1} {0.01}]
        foreach changed [list [lreplace $stages 3 3] [linsert $stages 0 [dict replace [lindex $stages 3] instance u7]]] {
            catch {::wobbit::paths::margin_line [dict replace $chain stages $changed] $entries 1e-9} message
            lappend results $message
        }
    }
    set results
} -result [list {chain has no a21oi_2 stage} \
    "  margin: with u7, u4 (a21oi_2) each 4 ps slower on every path, worst rise at 0.1 ns and 0.01 pF, +9.99 %, 0 of 1 paths past 10 %" \
    {chain has no a21oi_2 stage} \
    "  margin: with u7, u4 (a21oi_2) each 4 ps slower on every path, worst rise at 0.1 ns and 0.01 pF, +10.01 %, 1 of 1 paths past 10 %"]

# The fixed rise path of chain, at 0.01 ns and 10 fF, under two chain names.
# ARRIVALS sets another arrival at out by chain name.
proc ::paths_test::judged {arrivals {outputs ""}} {
    set path [dict get [::wobbit::paths::arrivals [case sta_0_0.txt] 2] {rise 0 0}]
    set key {rise 0 1}
    set chains [dict create chain [chain chain] copy [chain chain]]
    set results [dict create]
    foreach name [dict keys $chains] {
        if {[dict exists $arrivals $name]} {
            dict set path arrival [dict get $arrivals $name]
        }
        set entry [dict create paths [dict create $key $path] stages [dict create $key [lindex [fixed [facts]] 3]] \
            decks [dict create $key path_fixed]]
        dict set results $name [dict create ours $entry kit $entry]
    }
    if {$outputs eq ""} {
        set outputs [dict create path_fixed [::wobbit::spice::log_values [case ngspice_0_0_rise.log]]]
    }
    return [::wobbit::paths::judge $chains $results $outputs [facts] {0.01}]
}

# 0.360895 ns against 0.3457438 ns is +4.38 %, and 4 ps later +5.54 %. At
# 0.3804 ns the copy lies +10.02 % out.
test paths-4.10 {the report holds a section and a margin per chain, and a miss in either chain counts} -body {
    set results {}
    foreach arrivals {{} {copy 0.3804}} {
        lassign [::paths_test::judged $arrivals] lines misses entries
        lappend results $misses [dict keys $entries] [lmap {name list} $entries {llength $list}] \
            [lsearch -all -inline -glob $lines "== *"] [lsearch -all -inline -glob $lines "  margin: *"] [lindex $lines end]
    }
    set results
} -result [list \
    0 {chain copy} {1 1} {{== chain (sta/chain.v): u1 inv_1 A, u2 nand2_2 A, u3 nor3_1 A, u4 a21oi_2 A1, u5 xnor2_1 A, u6 clkinv_8 A} {== copy (sta/copy.v): u1 inv_1 A, u2 nand2_2 A, u3 nor3_1 A, u4 a21oi_2 A1, u5 xnor2_1 A, u6 clkinv_8 A}} \
    {{  margin: with u4 (a21oi_2) 4 ps slower on every path, worst rise at 0.01 ns and 0.01 pF, +5.54 %, 0 of 1 paths past 10 %} {  margin: with u4 (a21oi_2) 4 ps slower on every path, worst rise at 0.01 ns and 0.01 pF, +5.54 %, 0 of 1 paths past 10 %}} \
    {misses: chain 0 of 1, copy 0 of 1 of our paths past 10 %} \
    1 {chain copy} {1 1} {{== chain (sta/chain.v): u1 inv_1 A, u2 nand2_2 A, u3 nor3_1 A, u4 a21oi_2 A1, u5 xnor2_1 A, u6 clkinv_8 A} {== copy (sta/copy.v): u1 inv_1 A, u2 nand2_2 A, u3 nor3_1 A, u4 a21oi_2 A1, u5 xnor2_1 A, u6 clkinv_8 A}} \
    {{  margin: with u4 (a21oi_2) 4 ps slower on every path, worst rise at 0.01 ns and 0.01 pF, +5.54 %, 0 of 1 paths past 10 %} {  margin: with u4 (a21oi_2) 4 ps slower on every path, worst rise at 0.01 ns and 0.01 pF, +11.18 %, 1 of 1 paths past 10 %}} \
    {misses: chain 0 of 1, copy 1 of 1 of our paths past 10 %}]

test paths-4.11 {a path whose ngspice run gave nothing, or gave no path delay, fails the report} -body {
    set values [::wobbit::spice::log_values [::paths_test::case ngspice_0_0_rise.log]]
    list [catch {::paths_test::judged {} [dict create path_other $values]}] \
        [catch {::paths_test::judged {} [dict create path_fixed [dict remove $values path_delay]]}]
} -result {1 1}

}
