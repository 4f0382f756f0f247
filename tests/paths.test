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
}

proc ::paths_test::facts {} {
    variable corner
    variable facts
    if {![info exists facts]} {
        set facts [lindex [::wobbit::build::kit $corner] 1]
    }
    return $facts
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
            [::wobbit::paths::stubs [::wobbit::char::kit_netlist] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_2
                sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__clkinv_8}]
        ::wobbit::spice::write_text [file join $folder models.sp] "* replaced\n"
        set arrivals [::wobbit::paths::run_sta $library $folder [list $slew] [list $load]]
        set written [list [::wobbit::spice::read_text [file join $folder path_0_0_rise_1.sp]] \
            [dict get $arrivals {rise 0 0}]]
    }
    return $written
}

proc ::paths_test::prepared {} {
    variable load
    return [lindex [::wobbit::paths::prepare [lindex [written] 0] [facts] $load] 0]
}

# What check_deck says of DECK, "ok" or its error
proc ::paths_test::checked {deck load} {
    if {[catch {::wobbit::paths::check_deck $deck [facts] $load} message]} {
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

test paths-1.2 {arrivals are read by edge, slew and load} -body {
    ::wobbit::paths::arrivals "arrival rise 0 1 0.4309\n\narrival fall 0 1 0.8441\n" 2
} -result {{rise 0 1} 0.4309 {fall 0 1} 0.8441}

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

# PATH DECKS

test paths-2.1 {the written deck takes the kit's models, netlist and a load at out} -body {
    set deck [::paths_test::prepared]
    set lines [split $deck \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines .lib*] [lsearch -inline -glob $lines .include*] \
        [lsearch -inline -glob $lines Cload*] [lsearch -inline -glob $lines "meas tran path_delay*"] \
        [llength [lsearch -all -glob $lines {R1 * 1.000e-04}]] [::paths_test::checked $deck $::paths_test::load]
} -match glob -result {{* Path from in ^ to out ^} {.lib "*/libs.tech/combined/sky130.lib.spice" tt} {.include "*/sky130_fd_sc_hd.spice"} {Cload out 0 1e-14} {meas tran path_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1} 0 ok}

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

test paths-2.5 {a deck without the kit's netlist is refused} -body {
    set deck [::paths_test::prepared]
    ::paths_test::checked [regsub -line {^\.include .*$} $deck {.include "stubs.sp"}] $::paths_test::load
} -match glob -result {the deck lacks '.include "*sky130_fd_sc_hd.spice"'}

test paths-2.6 {a garbled, cut or missing path deck fails} -body {
    set text [lindex [::paths_test::written] 0]
    set results {}
    foreach garbled [list "* something else\n[join [lrange [split $text \n] 1 end] \n]" \
            [regsub -line {^\.tran .*$} $text {}] [regsub -line {^\+[0-9.]+e-1\d 1\.800e\+00$} $text {}]] {
        catch {::wobbit::paths::prepare $garbled [::paths_test::facts] 0.01} message
        lappend results $message
    }
    catch {::wobbit::spice::read_text [file join $::paths_test::folder nokit.sp]} message
    lappend results [string match "couldn't open*" $message]
} -match glob -result {{not a path deck of the chain: '* something else'} {the path deck has 0 tran lines, not 1} {the path deck's input source is not a single rise ramp from 0 V or 1.8 V: *} 1}

test paths-2.7 {a run that leaves the output measurement unset fails} -body {
    set deck [regsub -line {^tran (\S+) \S+ 0 (\S+)$} [::paths_test::prepared] {tran \1 2e-10 0 \2}]
    catch {::wobbit::spice::run_jobs [list [dict create name path_cut deck $deck expect {path_delay stage1_delay}]] \
        [file join $::paths_test::folder run]} message
    set message
} -match glob -result {ngspice failed:*path_cut:*}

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
    lmap entry [::wobbit::paths::compare $arrivals $delays {time_unit 1e-9} {0.1} {0.01 0.05}] {
        format "%s %.4g %.2f %d" [dict get $entry edge] [dict get $entry load] [dict get $entry error] [expr {[dict get $entry ratio] > 1.0}]
    }
} -result {{rise 0.01 9.99 0} {rise 0.05 10.01 1} {fall 0.01 -9.99 0} {fall 0.05 -10.01 1}}

test paths-4.2 {a path without its ngspice delay fails} -body {
    ::wobbit::paths::compare [dict create {rise 0 0} 0.4] {} {time_unit 1e-9} {0.1} {0.01}
} -returnCodes error -match glob -result *

}
