package require wobbit::liberty
package require wobbit::header
package require wobbit::spice
package require wobbit::char
package require wobbit::grid
package require wobbit::report
package require wobbit::pending
package require wobbit::pincap
package require wobbit::stageset
package require wobbit::build

namespace eval ::wobbit::stages {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable row_prefix miss:char:capacitance:
    variable definitions {full_swing half_swing reference_driver}

    # A driver and slew that the set does not hold, run directly
    variable outside {driver sky130_fd_sc_hd__a21oi_2 cell sky130_fd_sc_hd__nand2_2 pin A state 0 end_load 10e-15}
}

proc ::wobbit::stages::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

# STAGE SET

# The stage set of the build, from the cache where the build ran it
proc ::wobbit::stages::measure {facts kit build} {
    variable corner
    set stage_set [::wobbit::build::stage_set $kit $corner]
    set receivers [dict create]
    dict for {cell entry} [dict get $stage_set drivers] {
        dict set receivers $cell [dict get $entry interface]
    }
    return [::wobbit::stageset::measure $facts $kit [dict get $stage_set drivers] $receivers \
        [dict get $stage_set chains] $build]
}

# One pin and edge judged at CAPACITANCE (F): the worst entry with its
# ratio to the bound and signed error, or why it cannot be judged
proc ::wobbit::stages::judged {rungs entries capacitance} {
    if {[catch {::wobbit::stageset::worst_at $rungs $entries $capacitance} worst]} {
        return [dict create ratio "" text $worst]
    }
    lassign $worst ratio index quantity signed
    set entry [lindex $entries $index]
    return [dict create ratio $ratio signed $signed quantity $quantity entry $entry \
        text [case_text $entry $quantity $signed]]
}

proc ::wobbit::stages::case_text {entry quantity signed} {
    return [format "%s at %.4g ns, %g fF behind, %s, %s %+.2f" [short [dict get $entry driver]] \
        [dict get $entry slew] [expr {1e15 * [dict get $entry end_load]}] [dict get $entry state] $quantity $signed]
}

# Signed errors in units of the bound of every entry at its pin's fitted
# value, delay and transition apart
proc ::wobbit::stages::errors {measured} {
    set rungs [dict get $measured rungs]
    set found [dict create delay {} transition {}]
    dict for {key entries} [dict get $measured entries] {
        set capacitance [lindex [dict get $measured fitted $key] 0]
        foreach entry $entries {
            foreach quantity {delay transition} {
                dict lappend found $quantity [::wobbit::stageset::error_at $rungs $entry $quantity $capacitance]
            }
        }
    }
    return $found
}

# OUTSIDE THE SET

# The first slew of DRIVER_CELL's index, refused where the set already
# drives CELL PIN from that cell on either edge or holds that slew
proc ::wobbit::stages::outside_slew {measured driver_cell driver cell pin} {
    set slew [lindex [dict get $driver grid slew] 0]
    foreach edge {rise fall} {
        if {$driver_cell in [dict get $measured set [list $cell $pin $edge]]} {
            error "[short $driver_cell] drives $cell $pin $edge in the set, so it is not outside it"
        }
    }
    if {$slew in [::wobbit::stageset::slews [dict get $driver grid]]} {
        error "the slew $slew ns of [short $driver_cell] is in the set"
    }
    return $slew
}

# The outside point run directly into the pin and into a capacitor of the
# written values (CELL -> PIN -> {rise fall} in library units). Returns
# EDGE -> dict of the real and capacitor values and the errors.
proc ::wobbit::stages::outside {facts kit measured written build} {
    variable outside
    set driver_cell [dict get $outside driver]
    set cell [dict get $outside cell]
    set pin [dict get $outside pin]
    set stage_set [::wobbit::build::stage_set $kit [dict get $facts corner]]
    set driver [dict get $stage_set drivers $driver_cell]
    set receiver [dict get $stage_set drivers $cell interface]
    set state [lindex [::wobbit::stageset::pin_states $receiver $pin] [dict get $outside state]]
    set slew [outside_slew $measured $driver_cell $driver $cell $pin]
    foreach edge {rise fall} {
        dict set capacitances $edge [expr {[dict get $written $cell $pin $edge] * [dict get $facts capacitance_unit]}]
    }
    set job [::wobbit::stageset::direct_job $facts $driver $receiver $state [dict get $outside end_load] \
        $capacitances $slew [short $driver_cell]_[short $cell]_[dict get $facts corner]_stage_outside]
    set values [dict get [::wobbit::spice::run_jobs [list $job] $build] [dict get $job name]]
    set found [dict create]
    dict for {edge pair} [::wobbit::stageset::direct_results $job $values] {
        lassign $pair real capacitor
        set entry [dict create slew $slew real $real capacitor $capacitor]
        foreach quantity {delay transition} {
            set value [dict get $real $quantity]
            dict set entry $quantity [expr {([dict get $capacitor $quantity] - $value) / [::wobbit::stageset::bound $value]}]
        }
        dict set found $edge $entry
    }
    return $found
}

# LIBRARY AND PENDING ROWS

# CELL -> PIN -> {rise fall} in library units from the rise_capacitance and
# fall_capacitance of the pins in PINS (CELL -> list of pins)
proc ::wobbit::stages::library_values {library pins} {
    set found [dict create]
    dict for {cell names} $pins {
        set group [::wobbit::liberty::child $library cell $cell]
        foreach pin $names {
            set pin_group [::wobbit::liberty::child $group pin $pin]
            foreach edge {rise fall} {
                set value [::wobbit::liberty::attribute $pin_group ${edge}_capacitance]
                if {![::wobbit::char::is_number $value] || $value <= 0} {
                    error "$cell pin $pin has ${edge}_capacitance '$value', not a positive number"
                }
                dict set found $cell $pin $edge $value
            }
        }
    }
    return $found
}

# Pins where the library and a definition differ in their first 7 digits
proc ::wobbit::stages::differences {library_values definition_values} {
    set found {}
    dict for {cell pins} $definition_values {
        dict for {pin entry} $pins {
            foreach edge {rise fall} {
                if {![dict exists $library_values $cell $pin $edge]} {
                    error "the library values lack $cell pin $pin ${edge}_capacitance"
                }
                set ours [format %.6e [dict get $library_values $cell $pin $edge]]
                set theirs [format %.6e [dict get $entry $edge]]
                if {$ours ne $theirs} {
                    lappend found "[short $cell] $pin ${edge}_capacitance [dict get $library_values $cell $pin $edge], not [dict get $entry $edge]"
                }
            }
        }
    }
    return $found
}

# Every receiving cell with a stage past its bound must stand as a row
# miss:char:capacitance:CELL, and every such row must name one.
proc ::wobbit::stages::pending_problems {rows entries} {
    variable row_prefix
    set missing [dict create]
    foreach entry $entries {
        set cell [short [dict get $entry cell]]
        if {![dict get $entry inside]} {
            dict lappend missing $cell "[dict get $entry pin] [dict get $entry edge]"
        }
    }
    set standing [dict create]
    foreach row $rows {
        lassign $row key reason line
        if {[string match $row_prefix* $key]} {
            dict set standing [string range $key [string length $row_prefix] end] $line
        }
    }
    set problems {}
    dict for {cell misses} $missing {
        if {![dict exists $standing $cell]} {
            set verb [expr {[llength $misses] > 1 ? "miss" : "misses"}]
            lappend problems "$cell [join $misses {, }] $verb the bound, and signoff/pending has no row $row_prefix$cell"
        }
    }
    dict for {cell line} $standing {
        if {![dict exists $missing $cell]} {
            lappend problems "signoff/pending line $line holds $row_prefix$cell, but no pin of $cell misses the bound"
        }
    }
    return $problems
}

# REPORT

# Lines of every pin and edge: the fitted value and its worst case, and the
# last repair's three definitions judged over the same set
proc ::wobbit::stages::table_lines {facts measured candidates} {
    variable definitions
    set unit [dict get $facts capacitance_unit]
    set rungs [dict get $measured rungs]
    set lines [list [format "  %-14s %-4s %-4s %9s %6s  %-52s | %s" cell pin edge "C (fF)" worst "worst case (error in bounds)" \
        [join [lmap definition $definitions {format "%-22s" "$definition (fF, worst)"}] { }]]]
    dict for {key result} [dict get $measured fitted] {
        lassign $key cell pin edge
        lassign $result capacitance ratio index quantity signed
        set entries [dict get $measured entries $key]
        set others {}
        foreach definition $definitions {
            set value [dict get $candidates $definition $cell $pin $edge]
            set judged [judged $rungs $entries [expr {$value * $unit}]]
            lappend others [format "%-22s" [expr {[dict get $judged ratio] eq "" ? [format "%.4f outside" [expr {1000.0 * $value}]]
                : [format "%.4f %.2f" [expr {1000.0 * $value}] [dict get $judged ratio]]}]]
        }
        lappend lines [format "  %-14s %-4s %-4s %9.4f %6.2f  %-52s | %s" [short $cell] $pin $edge [expr {1e15 * $capacitance}] \
            $ratio [case_text [lindex $entries $index] $quantity $signed] [join $others { }]]
    }
    return $lines
}

proc ::wobbit::stages::set_lines {measured} {
    set lines [list "Drivers from weak to strong by the growth of the delay from 2 to 16 fF at the middle slew (ps/fF):"]
    foreach edge {rise fall} {
        set slopes [dict get $measured strengths slopes $edge]
        lappend lines "  output $edge: [join [lmap driver [dict get $measured strengths $edge] {
            format "%s %.2f" [short $driver] [expr {1e-3 * [lindex [lsearch -inline -index 0 $slopes $driver] 1]}]
        }] {, }]"
    }
    lappend lines "Pairs of the other chains, kept out of the set: [join [lmap pair [dict get $measured excluded] {
        format "%s into %s %s" [short [lindex $pair 0]] [short [lindex $pair 1]] [lindex $pair 2]
    }] {, }]" "Drivers of each pin and edge:"
    dict for {key drivers} [dict get $measured set] {
        lassign $key cell pin edge
        lappend lines [format "  %-10s %-3s %-4s %s (%d stages)" [short $cell] $pin $edge [join [lmap driver $drivers {short $driver}] {, }] \
            [llength [dict get $measured entries $key]]]
    }
    return $lines
}

# RUN

# Judges the written library's capacitances over the stage set. Returns the
# report lines and the problems that fail the command.
proc ::wobbit::stages::run {facts kit build library_path pending_path} {
    variable definitions
    variable outside
    set corner [dict get $facts corner]
    set cells [::wobbit::build::gridded_cells $corner]

    # Inputs, all read before any run
    set candidates [::wobbit::pincap::candidates $build $corner $cells]
    foreach definition [concat $definitions fitted] {
        if {![dict exists $candidates $definition]} {
            error "the candidate files give no $definition values"
        }
    }
    set pins [dict create]
    dict for {cell entries} [dict get $candidates fitted] {
        dict set pins $cell [dict keys $entries]
    }
    if {![file readable $library_path]} {
        error "no written library at $library_path"
    }
    set written [library_values [::wobbit::liberty::read $library_path] $pins]
    if {![file readable $pending_path]} {
        error "$pending_path is missing"
    }
    set rows [::wobbit::pending::rows [::wobbit::spice::read_text $pending_path] $pending_path]

    set measured [measure $facts $kit $build]
    set fitted [::wobbit::stageset::capacitances $facts $measured]
    set cpu [dict get $measured cpu]
    lassign [dict get $measured fineness] share where
    set lines [list "Input capacitance at $corner, fitted over the stage set and judged on it" \
        "stages: every input pin and arc-state of the six cells, each edge, driven by the cells that drive it in sta/chain.v or in a ring and by the weakest and strongest driver, at the middle and last point of each driver's slew index, with [join [lmap load $::wobbit::stageset::end_loads {format %g [expr {1e15 * $load}]}] { and }] fF behind the receiving cell, every run from its DC state" \
        "bound: [format %g $::wobbit::stageset::bound_pct] % of the value into the real pin or [format %g $::wobbit::stageset::bound_ps] ps, whichever is larger, delay and transition both" \
        "ladder: [llength [dict get $measured rungs]] capacitors from [format %g [expr {1e15 * [lindex [dict get $measured rungs] 0]}]] to [format %g [expr {1e15 * [lindex [dict get $measured rungs] end]}]] fF, cubic interpolation, which moves no value by more than [format %.3f [expr {100.0 * $share}]] % ($where; limit [format %g [expr {100.0 * $::wobbit::stageset::interpolation}]] % of the value or of [format %g [expr {1e12 * $::wobbit::stageset::small}]] ps)" \
        [format "ngspice: %d sessions, %d ladder transients in %.1f s CPU, %d real transients in %.1f s CPU" [dict get $cpu sessions] \
            [dict get $cpu ladder_transients] [dict get $cpu ladder] [dict get $cpu real_transients] [dict get $cpu real]] ""]
    lappend lines {*}[set_lines $measured] ""
    lappend lines "Fitted value of every pin and edge with its worst stage, and the three definitions of the last repair judged over the same set:" \
        {*}[table_lines $facts $measured $candidates] ""
    set errors [errors $measured]
    foreach quantity {delay transition} {
        lappend lines {*}[::wobbit::report::signed [dict get $errors $quantity] {-3 -2 -1 -0.5 0 0.5 1 2 3} \
            "$quantity error of every stage at its pin's fitted value, in bounds"] ""
    }

    # Outside the set
    set problems {}
    set found [outside $facts $kit $measured $written $build]
    lappend lines [format "Outside the set: %s into %s %s (%s) at %g ns, %g fF behind, into the pin and into a capacitor of the written value" \
        [short [dict get $outside driver]] [short [dict get $outside cell]] [dict get $outside pin] \
        [::wobbit::stageset::side_text [lindex [::wobbit::stageset::pin_states [dict get [::wobbit::build::stage_set $kit $corner] drivers [dict get $outside cell] interface] [dict get $outside pin]] [dict get $outside state]]] \
        [dict get $found rise slew] [expr {1e15 * [dict get $outside end_load]}]]
    dict for {edge entry} $found {
        lappend lines [format "  %s: delay %.3f ps into the pin, %.3f ps into the capacitor (%+.2f bounds), transition %.3f ps against %.3f ps (%+.2f bounds)" \
            $edge [expr {1e12 * [dict get $entry real delay]}] [expr {1e12 * [dict get $entry capacitor delay]}] [dict get $entry delay] \
            [expr {1e12 * [dict get $entry real transition]}] [expr {1e12 * [dict get $entry capacitor transition]}] [dict get $entry transition]]
    }
    lappend lines ""

    # Written values and rows
    foreach difference [differences $written $fitted] {
        lappend problems "the written library differs from the fitted values: $difference"
    }
    if {$::wobbit::char::capacitance_definition ne "fitted"} {
        lappend problems "::wobbit::char::capacitance_definition is '$::wobbit::char::capacitance_definition', not fitted"
    }
    set judged {}
    dict for {key result} [dict get $measured fitted] {
        lassign $key cell pin edge
        lappend judged [dict create cell $cell pin $pin edge $edge inside [expr {[lindex $result 1] <= 1.0}]]
    }
    set misses [lmap entry $judged {expr {[dict get $entry inside] ? [continue] : $entry}}]
    lappend lines "capacitance: [llength $misses] of [llength $judged] pin edges past the bound"
    lappend problems {*}[pending_problems $rows $judged]
    foreach problem $problems {
        lappend lines "FAILED: $problem"
    }
    lappend lines "capacitance: [expr {[llength $problems] ? "FAILED, [llength $problems] problems" : "passed"}]"
    return [list $lines $problems]
}

# LIBRARIES BY DEFINITION

# A copy of the written library for every candidate definition, each timed
# on the chain's 18 paths and through the ring predictions and composed
# slopes. Returns the report lines.
proc ::wobbit::stages::libraries {facts kit build} {
    package require wobbit::paths
    package require wobbit::rings
    set corner [dict get $facts corner]
    set library_path [::wobbit::build::library_path $corner]
    if {![file readable $library_path]} {
        error "no written library at $library_path"
    }
    set library [::wobbit::liberty::read $library_path]
    set cells [::wobbit::build::gridded_cells $corner]
    set candidates [::wobbit::pincap::candidates $build $corner $cells]

    set interfaces [dict create]
    foreach cell $::wobbit::rings::cells {
        dict set interfaces $cell [::wobbit::char::interface $kit sky130_fd_sc_hd__$cell]
    }
    lassign [::wobbit::rings::measure $facts $interfaces $build] sessions measured
    set models [::wobbit::rings::fitted_models $measured]
    set sens [file join $build sens $corner.sens]

    set summary [list [format "%-17s %-8s %-30s %-16s %-16s" definition chain "worst path" "rise paths %" "fall paths %"]]
    set details {}
    foreach definition $::wobbit::pincap::definitions {
        set path [file join $build capacitance $definition wobbit__$corner.lib]
        file mkdir [file dirname $path]
        ::wobbit::liberty::write_file [::wobbit::pincap::with_capacitance $library [dict get $candidates $definition]] $path
        lassign [::wobbit::paths::run $path [::wobbit::header::kit_library $corner] $facts $build paths_$definition] \
            path_lines misses chains
        lassign [::wobbit::rings::library_lines $facts $interfaces $models $measured $sens $path] ring_lines failed
        dict for {chain entries} $chains {
            set worst [::wobbit::report::worst $entries ratio]
            set ranges {}
            foreach edge {rise fall} {
                set errors [lmap entry $entries {expr {[dict get $entry edge] eq $edge ? [dict get $entry error] : [continue]}}]
                lappend ranges [format "%+.2f to %+.2f" [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]]
            }
            lappend summary [format "%-17s %-8s %-30s %-16s %-16s" $definition $chain \
                [format "%+.2f %% (%s, %.4g ns, %.4g pF)" [dict get $worst error] [dict get $worst edge] \
                    [dict get $worst slew] [dict get $worst load]] {*}$ranges]
        }
        lappend details "== $definition: $path" "" {*}$path_lines "" {*}$ring_lines \
            [expr {$failed ? "rings: a library check of $definition failed" : "rings: every library check of $definition passed"}] ""
    }
    return [concat [list "Libraries at $corner that differ only in the capacitance definition" ""] $summary [list ""] $details]
}

proc ::wobbit::stages::main {arguments} {
    variable root
    variable corner
    if {$arguments eq "--libraries"} {
        lassign [::wobbit::build::kit $corner] kit facts
        set lines [libraries $facts $kit [file join $root build]]
        set path [file join $root build reports capacitance_libraries_$corner.txt]
        ::wobbit::report::write $path $lines
        puts [join $lines \n]
        puts "capacitance: wrote $path"
        return 0
    }
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit capacitance ?--libraries?"
        return 2
    }
    lassign [::wobbit::build::kit $corner] kit facts
    set build [file join $root build]
    lassign [run $facts $kit $build [::wobbit::build::library_path $corner] \
        [file join $root signoff pending]] lines problems
    set path [file join $build reports capacitance_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "capacitance: wrote $path"
    return [expr {[llength $problems] ? 1 : 0}]
}

package provide wobbit::stages 0.1
