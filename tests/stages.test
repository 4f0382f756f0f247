package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::stages

namespace eval ::stages_test {
    variable build [file join $::wobbit_root build]
    variable kit ""
    variable facts ""
    variable measured ""
}

proc ::stages_test::kit {} {
    variable kit
    variable facts
    if {$kit eq ""} {
        lassign [::wobbit::build::kit tt_025C_1v80] kit facts
    }
    return [list $kit $facts]
}

# The build's stage set, from the cache where the build ran it
proc ::stages_test::measured {} {
    variable measured
    variable build
    if {$measured eq ""} {
        lassign [kit] kit facts
        set measured [::wobbit::stages::measure $facts $kit $build]
    }
    return $measured
}

# CELL -> PIN -> {rise fall} in pF from a flat list
proc ::stages_test::capacitances {entries} {
    set found [dict create]
    foreach {cell pin rise fall} $entries {
        dict set found sky130_fd_sc_hd__$cell $pin [dict create rise $rise fall $fall]
    }
    return $found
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

namespace eval ::stages_test {

# LIBRARY AND PENDING ROWS

test stages-1.1 {library values are read per pin, and a missing pin or attribute fails} -body {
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

test stages-1.2 {library values equal to 7 digits pass and a change in the 7th digit fails} -body {
    set fitted [capacitances {nand2_2 A 0.004412345 0.0046}]
    list [::wobbit::stages::differences [capacitances {nand2_2 A 0.0044123450 0.004600000}] $fitted] \
        [::wobbit::stages::differences [capacitances {nand2_2 A 0.004412346 0.0046}] $fitted]
} -result {{} {{nand2_2 A rise_capacitance 0.004412346, not 0.004412345}}}

test stages-1.3 {a pin edge past the bound needs its cell's row, and a row over passing pins must go} -body {
    set entries [list [dict create cell sky130_fd_sc_hd__nand2_2 pin A edge fall inside 1] \
        [dict create cell sky130_fd_sc_hd__nand2_2 pin B edge rise inside 0] \
        [dict create cell sky130_fd_sc_hd__nor3_1 pin A edge rise inside 1] \
        [dict create cell sky130_fd_sc_hd__nor3_1 pin C edge fall inside 1]]
    set rows [::wobbit::pending::rows "miss:char:capacitance:nand2_2 B rise 6 % off\nplan:char:other later\n"]
    set wrong [::wobbit::pending::rows "miss:char:capacitance:nor3_1 stays\n"]
    list [::wobbit::stages::pending_problems $rows $entries] [::wobbit::stages::pending_problems $wrong $entries]
} -result {{} {{nand2_2 B rise misses the bound, and signoff/pending has no row miss:char:capacitance:nand2_2} {signoff/pending line 1 holds miss:char:capacitance:nor3_1, but no pin of nor3_1 misses the bound}}}

test stages-1.4 {a missing library or candidate file fails before any run} -body {
    lassign [kit] kit facts
    set folder [file join $::wobbit_root build tests stages missing]
    file delete -force $folder
    file mkdir $folder
    set results {}
    catch {::wobbit::stages::run $facts $kit $folder [file join $folder none.lib] [file join $folder pending]} message
    lappend results [string map [list $folder FOLDER] $message]
} -result {{capacitance candidates FOLDER/char/tt_025C_1v80/sky130_fd_sc_hd__a21oi_2.cap are missing}}

# THE STAGE SET OF THE BUILD

test stages-2.1 {no pair of the other chains is in the set, and every pair of the first chain and of the rings is} -body {
    set measured [measured]
    set inside {}
    set missing {}
    dict for {key drivers} [dict get $measured set] {
        lassign $key cell pin edge
        foreach driver $drivers {
            if {[list $driver $cell $pin] in [dict get $measured excluded]} {
                lappend inside "$driver $cell $pin"
            }
        }
    }
    foreach pair [dict get $measured chain_pairs] {
        lassign $pair driver cell pin
        foreach edge {rise fall} {
            if {$driver ni [dict get $measured set [list $cell $pin $edge]]} {
                lappend missing "$pair $edge"
            }
        }
    }
    list [llength [dict get $measured excluded]] $inside $missing
} -result {9 {} {}}

test stages-2.2 {the outside point is refused where the set holds its driver} -body {
    lassign [kit] kit facts
    set measured [measured]
    set written [::wobbit::stageset::capacitances $facts $measured]
    set saved $::wobbit::stages::outside
    dict set ::wobbit::stages::outside driver sky130_fd_sc_hd__inv_1
    catch {::wobbit::stages::outside $facts $kit $measured $written $build} message
    set ::wobbit::stages::outside $saved
    set message
} -result {inv_1 drives sky130_fd_sc_hd__nand2_2 A rise in the set, so it is not outside it}

test stages-2.3 {the outside point needs a driver the set leaves out on both edges and a slew it does not hold} -body {
    set made_up [dict create set [dict create {c A rise} {d} {c A fall} {e}]]
    set apart [dict create grid {slew {0.01 0.2 1.5}}]
    set held [dict create grid {slew {0.2 0.2 1.5}}]
    set results {}
    foreach {driver_cell driver} [list f $apart d $apart e $apart f $held] {
        if {[catch {::wobbit::stages::outside_slew $made_up $driver_cell $driver c A} result]} {
            set result $result
        }
        lappend results $result
    }
    set results
} -result {0.01 {d drives c A rise in the set, so it is not outside it} {e drives c A fall in the set, so it is not outside it} {the slew 0.2 ns of f is in the set}}

# SECOND SIMULATION

# inv_1 into nand2_2 A (B=1) at the middle slew with 1 fF behind, run into
# the pin and into a capacitor of the written value without a ladder. The
# errors must equal those that the set reports from its ladder within 0.1
# of the bound, which a value written for the other edge or an error
# reported at twice its size would miss.
test stages-3.1 {a direct run at a point of the set gives the reported errors within 0.1 of the bound} -body {
    lassign [kit] kit facts
    set measured [measured]
    set library [::wobbit::liberty::read [::wobbit::build::library_path tt_025C_1v80]]
    set written [::wobbit::stages::library_values $library {sky130_fd_sc_hd__nand2_2 A}]
    set stage_set [::wobbit::build::stage_set $kit tt_025C_1v80]
    set driver [dict get $stage_set drivers sky130_fd_sc_hd__inv_1]
    set receiver [dict get $stage_set drivers sky130_fd_sc_hd__nand2_2 interface]
    set state [lindex [::wobbit::stageset::pin_states $receiver A] 0]
    set slew [lindex [::wobbit::stageset::slews [dict get $driver grid]] 0]
    set capacitances [dict create]
    foreach edge {rise fall} {
        dict set capacitances $edge [expr {[dict get $written sky130_fd_sc_hd__nand2_2 A $edge] * [dict get $facts capacitance_unit]}]
    }
    set job [::wobbit::stageset::direct_job $facts $driver $receiver $state 1e-15 $capacitances $slew inv_1_nand2_2_tt_025C_1v80_stage_test]
    set direct [::wobbit::stageset::direct_results $job \
        [dict get [::wobbit::spice::run_jobs [list $job] $build 1] [dict get $job name]]]
    set results {}
    foreach edge {rise fall} {
        set key [list sky130_fd_sc_hd__nand2_2 A $edge]
        set entry [lsearch -inline -glob [lmap entry [dict get $measured entries $key] {
            expr {[dict get $entry driver] eq "sky130_fd_sc_hd__inv_1" && [dict get $entry slew] == $slew
                && [dict get $entry end_load] == 1e-15 ? $entry : [continue]}
        }] *]
        lassign [dict get $direct $edge] real capacitor
        foreach quantity {delay transition} {
            set reported [::wobbit::stageset::error_at [dict get $measured rungs] $entry $quantity \
                [dict get $capacitances $edge]]
            set value [dict get $real $quantity]
            set found [expr {([dict get $capacitor $quantity] - $value) / [::wobbit::stageset::bound $value]}]
            puts [format "stages: inv_1 into nand2_2 A %s, %s %.3f ps into the pin and %.3f ps into %.4f fF, %+.3f bounds directly, %+.3f reported" \
                $edge $quantity [expr {1e12 * $value}] [expr {1e12 * [dict get $capacitor $quantity]}] \
                [expr {1e15 * [dict get $capacitances $edge]}] $found $reported]
            lappend results [expr {abs($found - $reported) <= 0.1 ? "$edge $quantity agrees"
                : [format "%s %s: %.3f directly, %.3f reported" $edge $quantity $found $reported]}]
        }
    }
    set results
} -result {{rise delay agrees} {rise transition agrees} {fall delay agrees} {fall transition agrees}}

}

namespace delete ::stages_test
