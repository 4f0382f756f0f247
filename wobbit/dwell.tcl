package require wobbit::header
package require wobbit::char
package require wobbit::spice

namespace eval ::wobbit::dwell {
    variable first_edge 50e-12    ;# start of the first input ramp
    variable longest 1e-6         ;# longest dwell a run takes, in seconds
    variable settle_pct 1.0       ;# output levels at the checks, in % of the supply
    variable dwells {0.3e-9 1e-9 4e-9 15e-9 100e-9 300e-9}
    variable near_pct 1.0         ;# a dwell within this of the settled value counts as settled
    variable named 3              ;# arc-states named for the largest change
    variable point_transients 1

    # The nor3_1 ring of the current build (bin/wobbit rings): its period, and
    # the mean stage input slews (library measure) and pin loads of each edge
    variable ring {period 870.82e-12 rise_slew 0.11647 fall_slew 0.03702 rise_load 0.0020226 fall_load 0.0017004 stages 5}
}

# DECK

proc ::wobbit::dwell::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# The output edge that follows an input edge of an arc-state
proc ::wobbit::dwell::output_edge {state edge} {
    if {[dict get $state sense] eq "negative_unate"} {
        return [opposite $edge]
    }
    return $edge
}

# Times printed into a deck keep 12 digits: char's 6 would put the measured
# edge of a 300 ns dwell on a 1 ps raster.
proc ::wobbit::dwell::time_text {value} {
    return [format %.12g $value]
}

proc ::wobbit::dwell::positive {point key} {
    if {![dict exists $point $key]} {
        error "the point has no $key"
    }
    set value [dict get $point $key]
    if {![::wobbit::char::is_number $value] || $value <= 0} {
        error "$key '$value' is not a positive number"
    }
    return $value
}

# One transient for the point: the input starts at the DC level before its
# first edge, holds the other level for dwell seconds and then makes the
# measured edge (edge, rise or fall). The point's slew and load are in
# library units, an optional first_slew sets the first edge's slew, and
# MAX_LOAD is in farads. The maximum step is char's for the measured edge
# and holds over the whole transient, because ngspice takes one maximum step
# per transient. A 300 ns dwell at about 1 ps costs some 16 s of CPU for
# nor3_1 and 36 s for a21oi_2.
proc ::wobbit::dwell::point_text {facts cell_interface point max_load} {
    variable first_edge
    variable longest

    # LIMITS
    set state [dict get $point state]
    set tag [dict get $point tag]
    if {![dict exists $point edge] || [dict get $point edge] ni {rise fall}} {
        error "$tag: the measured input edge must be rise or fall"
    }
    set edge [dict get $point edge]
    set slew [positive $point slew]
    set load [positive $point load]
    set first_slew $slew
    if {[dict exists $point first_slew]} {
        set first_slew [positive $point first_slew]
    }
    if {![dict exists $point dwell]} {
        error "$tag: the point has no dwell"
    }
    set dwell [dict get $point dwell]
    if {![::wobbit::char::is_number $dwell] || $dwell < 0 || $dwell > $longest} {
        error "$tag: dwell '$dwell' s is not between 0 and $longest s"
    }

    # TIMES
    set vdd [dict get $facts voltage]
    set time [dict get $facts time_unit]
    set load [expr {$load * [dict get $facts capacitance_unit]}]
    set first [opposite $edge]
    set output [output_edge $state $edge]
    set first_ramp [::wobbit::header::full_ramp $facts [expr {$first_slew * $time}] $first]
    set ramp [::wobbit::header::full_ramp $facts [expr {$slew * $time}] $edge]
    set plan [::wobbit::char::edge_plan $facts $ramp $load $max_load]
    set step [dict get $plan step]
    set t1 $first_edge
    set t2 [expr {$t1 + $first_ramp}]
    set t3 [expr {$t2 + $dwell}]
    set t4 [expr {$t3 + $ramp}]
    set stop [expr {$t3 + [dict get $plan stop] - $first_edge}]

    # SOURCES
    set input [string tolower [dict get $state pin]]
    set rest [expr {$edge eq "rise" ? $vdd : 0.0}]
    set held [expr {$vdd - $rest}]
    set alters {}
    set gaps {}
    foreach pin [dict get $cell_interface inputs] {
        set source v[string tolower $pin]
        if {$pin eq [dict get $state pin]} {
            set wave [list 0 $rest $t1 $rest $t2 $held $t3 $held $t4 $rest [expr {2.0 * $stop}] $rest]
        } else {
            if {![dict exists $state side $pin]} {
                error "$tag: input $pin has no side level"
            }
            set level [expr {[dict get $state side $pin] ? $vdd : 0}]
            set wave [list 0 $level [expr {2.0 * $stop}] $level]
        }
        set wave [lmap value $wave {time_text $value}]
        lappend alters "alter @$source\[pwl\] = \[ $wave \]" \
            "let ${tag}_$source = @$source\[pwl\]" \
            "echo readback ${tag}_$source \$&${tag}_$source"

        # Read-backs print six digits, so the ramps and the dwell are read back as differences
        if {$pin eq [dict get $state pin]} {
            foreach {name later earlier} {first 4 2 dwell 6 4 ramp 8 6} {
                lappend alters "let ${tag}_$name = ${tag}_$source\[$later\] - ${tag}_$source\[$earlier\]" \
                    "echo readback ${tag}_$name \$&${tag}_$name" \
                    "unlet ${tag}_$name"
            }
            set gaps [dict create first $first_ramp dwell $dwell ramp $ramp]
        }
        lappend alters "unlet ${tag}_$source"
    }
    lassign [::wobbit::char::offset_alters $cell_interface $point $tag] offset_alters shifts

    # THRESHOLDS
    set lower [expr {[dict get $facts slew_lower_threshold_pct_$output] * $vdd / 100.0}]
    set upper [expr {[dict get $facts slew_upper_threshold_pct_$output] * $vdd / 100.0}]
    lassign [expr {$output eq "rise" ? [list $lower $upper] : [list $upper $lower]}] slew_from slew_to
    set number ::wobbit::char::number
    set values [dict create TAG $tag ARC [::wobbit::char::state_text $state] FIRST $first INEDGE $edge \
        DWELL [$number $dwell] SLEW [$number [expr {$slew * $time}]] LOAD [$number $load] \
        OUTEDGE $output ALTERS [join [concat $alters $offset_alters] \n] STEP [$number $step] STOP [time_text $stop] \
        T1 [time_text $t1] T3 [time_text $t3] TEND [time_text [expr {$stop - 2.0 * $step}]] \
        INPUT $input OUTPUT [string tolower [dict get $cell_interface output]] \
        IN [$number [expr {[dict get $facts input_threshold_pct_$edge] * $vdd / 100.0}]] \
        OUT [$number [expr {[dict get $facts output_threshold_pct_$output] * $vdd / 100.0}]] \
        FROM [$number $slew_from] TO [$number $slew_to]]
    set text [::wobbit::spice::render [::wobbit::spice::template dwell_point.sp] $values]
    dict set point expected [dict create edge $edge output $output load [$number $load] \
        waves [::wobbit::char::readbacks $alters] gaps $gaps]
    if {[dict exists $point offset]} {
        dict set point expected delvto $shifts
    }
    return [list $text $point]
}

proc ::wobbit::dwell::point_names {tag} {
    return [lmap name {delay slew start hold end} {string cat $tag _ $name}]
}

# RESULTS

# Delay and 20-80 % transition of the measured edge in seconds, after the
# read-back and settling checks, with the output level when the measured
# edge starts (hold) and whether it had settled there (settled). The output
# must sit within settle_pct of its level when the first edge starts and at
# the end of the run.
proc ::wobbit::dwell::point_result {facts values point} {
    variable settle_pct
    set tag [dict get $point tag]
    set expected [dict get $point expected]
    set vdd [dict get $facts voltage]

    ::wobbit::char::check_delvto $values $tag $expected
    set got [::wobbit::char::readback_values $values ${tag}_cload]
    if {![::wobbit::char::same_numbers $got [dict get $expected load]]} {
        error "$tag: load reads back as '$got', not [dict get $expected load]"
    }
    dict for {source wave} [dict get $expected waves] {
        set got [::wobbit::char::readback_values $values ${tag}_$source]
        if {![::wobbit::char::same_numbers $got $wave]} {
            error "$tag: source $source reads back as '$got', not '$wave'"
        }
    }
    dict for {name gap} [dict get $expected gaps] {
        set got [::wobbit::char::readback_values $values ${tag}_$name]
        if {![::wobbit::char::same_numbers $got [list $gap]]} {
            error "$tag: the $name of the input reads back as '$got' s, not $gap s"
        }
    }

    set output [dict get $expected output]
    set final [expr {$output eq "rise" ? $vdd : 0.0}]
    foreach {name level} [list start $final end $final] {
        set value [::wobbit::char::readback_values $values ${tag}_$name]
        if {![::wobbit::char::is_number $value] || abs($value - $level) > $settle_pct / 100.0 * $vdd} {
            error "$tag: output is at '$value' V at the $name check, not within $settle_pct % of $level V"
        }
    }

    # A short dwell may leave the first output edge unfinished, as in a ring.
    # It must have passed every threshold of the measured edge, so that each
    # crossing after the hold check belongs to the measured edge.
    set hold [::wobbit::char::readback_values $values ${tag}_hold]
    set thresholds [lmap name {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        expr {[dict get $facts ${name}_$output] * $vdd / 100.0}
    }]
    if {$output eq "rise"} {
        set passed [expr {[::wobbit::char::is_number $hold] && $hold < [tcl::mathfunc::min {*}$thresholds]}]
    } else {
        set passed [expr {[::wobbit::char::is_number $hold] && $hold > [tcl::mathfunc::max {*}$thresholds]}]
    }
    if {!$passed} {
        error "$tag: output is at '$hold' V when the measured edge starts, short of a threshold of that edge"
    }
    set settled [expr {abs($hold - ($vdd - $final)) <= $settle_pct / 100.0 * $vdd}]

    set delay [::wobbit::char::readback_values $values ${tag}_delay]
    set slew [::wobbit::char::readback_values $values ${tag}_slew]
    foreach {name value} [list delay $delay transition $slew] {
        if {![::wobbit::char::is_number $value]} {
            error "$tag: $name '$value' is not a number"
        }
    }
    if {$slew <= 0} {
        error "$tag: transition $slew is not positive"
    }
    return [dict create input [dict get $expected edge] output $output delay $delay \
        transition [expr {$slew / [dict get $facts slew_derate_from_library]}] hold $hold settled $settled]
}

proc ::wobbit::dwell::check_points {facts points values} {
    foreach point $points {
        point_result $facts $values $point
    }
}

# POINT SETS

# Points are dicts of state (an index into the cell's arc-states), edge,
# slew and load in library units, dwell in seconds and optionally
# first_slew. Sessions hold at most CHUNK points, or all when CHUNK is 0,
# in char's decks.
proc ::wobbit::dwell::prepare {facts cell_interface points max_load purpose {chunk 0}} {
    if {![llength $points]} {
        error "no dwell points"
    }
    return [::wobbit::char::prepare $facts $cell_interface $points $max_load $purpose $chunk "" ::wobbit::dwell]
}

proc ::wobbit::dwell::collect {facts reading outputs} {
    return [::wobbit::char::collect $facts $reading $outputs]
}

# SELECTIONS

# The shortest dwell whose value lies within PCT % of the settled value, or
# an empty string when none does. RUNS maps each dwell to its value.
proc ::wobbit::dwell::shortest_within {settled runs pct} {
    if {![::wobbit::char::is_number $settled] || $settled == 0} {
        error "settled value '$settled' is not a non-zero number"
    }
    if {![dict size $runs]} {
        error "no dwell runs"
    }
    set found ""
    dict for {dwell value} $runs {
        if {![::wobbit::char::is_number $dwell] || ![::wobbit::char::is_number $value]} {
            error "dwell '$dwell' with value '$value' is not a pair of numbers"
        }
        if {abs($value - $settled) <= $pct / 100.0 * abs($settled) && ($found eq "" || $dwell < $found)} {
            set found $dwell
        }
    }
    return $found
}

# The COUNT entries with the greatest value of KEY, greatest first
proc ::wobbit::dwell::greatest {entries key count} {
    if {![llength $entries]} {
        error "no entries to rank"
    }
    foreach entry $entries {
        if {![dict exists $entry $key] || ![::wobbit::char::is_number [dict get $entry $key]]} {
            error "an entry has no number $key"
        }
    }
    set sorted [lsort -decreasing -command [list ::wobbit::dwell::compare $key] $entries]
    return [lrange $sorted 0 [expr {$count - 1}]]
}

proc ::wobbit::dwell::compare {key a b} {
    set first [dict get $a $key]
    set second [dict get $b $key]
    return [expr {$first < $second ? -1 : ($first > $second ? 1 : 0)}]
}

# Change of a dwell run from the settled value, in % and in ps
proc ::wobbit::dwell::change {settled value} {
    if {![::wobbit::char::is_number $settled] || $settled <= 0 || ![::wobbit::char::is_number $value]} {
        error "cannot compare '$value' with the settled '$settled'"
    }
    return [dict create pct [expr {100.0 * ($value - $settled) / $settled}] ps [expr {($value - $settled) * 1e12}]]
}

# The dwell of a ring stage: half the period less half of each full ramp,
# so that each input level lasts half a period between its 50 % crossings
proc ::wobbit::dwell::ring_dwell {facts ring} {
    set time [dict get $facts time_unit]
    set rise [::wobbit::header::full_ramp $facts [expr {[dict get $ring rise_slew] * $time}] rise]
    set fall [::wobbit::header::full_ramp $facts [expr {[dict get $ring fall_slew] * $time}] fall]
    set dwell [expr {[dict get $ring period] / 2.0 - ($rise + $fall) / 2.0}]
    if {$dwell <= 0} {
        error "the ring's input ramps are longer than its half period"
    }
    return $dwell
}

# STUDY

proc ::wobbit::dwell::middle {values} {
    return [lindex $values [expr {([llength $values] - 1) / 2}]]
}

# The measured value of a result of char for one input edge of an arc-state
proc ::wobbit::dwell::settled_value {state result edge} {
    return [dict get $result cell_[output_edge $state $edge]]
}

proc ::wobbit::dwell::state_label {cell state} {
    return "[string map {sky130_fd_sc_hd__ {}} $cell] [dict get $state pin] [::wobbit::char::side_text [dict get $state side]]"
}

proc ::wobbit::dwell::ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc ::wobbit::dwell::dwell_label {dwell} {
    return [format %gns [expr {$dwell * 1e9}]]
}

# Every job of the study, with how to read each part back
proc ::wobbit::dwell::study_jobs {facts cases} {
    variable dwells
    variable ring
    set jobs {}
    set readings [dict create]
    foreach case $cases {
        lassign $case cell_interface grid
        set cell [dict get $cell_interface name]
        set loads [dict get $grid load]
        set max_load [lindex $loads end]
        set slew [middle [dict get $grid slew]]
        set load [middle $loads]
        set count [llength [dict get $cell_interface states]]

        # Table of dwells at the middle point, one session per arc-state and edge
        set points {}
        for {set state 0} {$state < $count} {incr state} {
            foreach edge {rise fall} {
                foreach dwell $dwells {
                    lappend points [dict create state $state edge $edge slew $slew load $load dwell $dwell]
                }
            }
        }
        lassign [prepare $facts $cell_interface $points $max_load dwell_table [llength $dwells]] more reading
        lappend jobs {*}$more
        dict set readings $cell table [list dwell $reading $points]
        set points {}
        for {set state 0} {$state < $count} {incr state} {
            lappend points [dict create state $state slew $slew load $load]
        }
        lassign [::wobbit::char::prepare $facts $cell_interface $points $max_load dwell_middle] more reading
        lappend jobs {*}$more
        dict set readings $cell middle [list char $reading $points]

        # Falling input edge on the sub-grid after the old window
        set subgrid [::wobbit::sens::subgrid $facts $grid]
        set points {}
        set settled {}
        for {set state 0} {$state < $count} {incr state} {
            foreach slew [dict get $subgrid slew] {
                foreach load [dict get $subgrid load] {
                    lappend points [dict create state $state edge fall slew $slew load $load \
                        dwell [old_window $facts $slew $load $max_load]]
                    lappend settled [dict create state $state slew $slew load $load]
                }
            }
        }
        lassign [prepare $facts $cell_interface $points $max_load dwell_window 16] more reading
        lappend jobs {*}$more
        dict set readings $cell window [list dwell $reading $points]
        lassign [::wobbit::char::prepare $facts $cell_interface $settled $max_load dwell_subgrid 16] more reading
        lappend jobs {*}$more
        dict set readings $cell subgrid [list char $reading $settled]

        # Ring stage of nor3_1
        if {$cell eq "sky130_fd_sc_hd__nor3_1"} {
            set dwell [ring_dwell $facts $ring]
            set points [list \
                [dict create state 0 edge fall slew [dict get $ring fall_slew] first_slew [dict get $ring rise_slew] \
                    load [dict get $ring rise_load] dwell $dwell] \
                [dict create state 0 edge rise slew [dict get $ring rise_slew] first_slew [dict get $ring fall_slew] \
                    load [dict get $ring fall_load] dwell $dwell]]
            lassign [prepare $facts $cell_interface $points $max_load dwell_ring] more reading
            lappend jobs {*}$more
            dict set readings $cell ring [list dwell $reading $points]
            set points [list [dict create state 0 slew [dict get $ring fall_slew] load [dict get $ring rise_load]] \
                [dict create state 0 slew [dict get $ring rise_slew] load [dict get $ring fall_load]]]
            lassign [::wobbit::char::prepare $facts $cell_interface $points $max_load dwell_ring_settled] more reading
            lappend jobs {*}$more
            dict set readings $cell ring_settled [list char $reading $points]
        }
    }
    return [list $jobs $readings]
}

# The old convention's dwell: char's window after the full ramp, in seconds
proc ::wobbit::dwell::old_window {facts slew load max_load} {
    set time [dict get $facts time_unit]
    set capacitance [dict get $facts capacitance_unit]
    set rise [::wobbit::header::full_ramp $facts [expr {$slew * $time}] rise]
    set fall [::wobbit::header::full_ramp $facts [expr {$slew * $time}] fall]
    return [::wobbit::char::window $facts [expr {max($rise, $fall)}] [expr {$load * $capacitance}] [expr {$max_load * $capacitance}]]
}

proc ::wobbit::dwell::read_part {facts readings cell part outputs} {
    lassign [dict get $readings $cell $part] kind reading points
    if {$kind eq "dwell"} {
        set results [collect $facts $reading $outputs]
    } else {
        set results [::wobbit::char::collect $facts $reading $outputs]
    }
    if {[llength $results] != [llength $points]} {
        error "$cell $part: [llength $results] results for [llength $points] points"
    }
    return [list $points $results]
}

# Rows of the dwell table of one cell
proc ::wobbit::dwell::table_entries {facts cell_interface readings outputs} {
    variable dwells
    variable near_pct
    set cell [dict get $cell_interface name]
    set states [dict get $cell_interface states]
    lassign [read_part $facts $readings $cell table $outputs] points results
    lassign [read_part $facts $readings $cell middle $outputs] middle_points settled_results
    set runs [dict create]
    set unsettled [dict create]
    foreach point $points result $results {
        set key [list [dict get $point state] [dict get $point edge]]
        dict set runs $key [dict get $point dwell] [dict get $result delay]
        dict set unsettled $key [dict get $point dwell] [expr {![dict get $result settled]}]
    }
    set entries {}
    dict for {key values} $runs {
        lassign $key index edge
        set state [lindex $states $index]
        set settled [settled_value $state [lindex $settled_results $index] $edge]
        set largest 0.0
        foreach value [dict values $values] {
            set largest [expr {max($largest, abs([dict get [change $settled $value] pct]))}]
        }
        lappend entries [dict create cell $cell state $state index $index edge $edge \
            quantity cell_[output_edge $state $edge] settled $settled runs $values unsettled [dict get $unsettled $key] \
            shortest [shortest_within $settled $values $near_pct] largest $largest \
            slew [dict get [lindex $points 0] slew] load [dict get [lindex $points 0] load]]
    }
    return $entries
}

# Changes of the falling input edge on the sub-grid of one cell
proc ::wobbit::dwell::window_entries {facts cell_interface readings outputs} {
    set cell [dict get $cell_interface name]
    set states [dict get $cell_interface states]
    lassign [read_part $facts $readings $cell window $outputs] points results
    lassign [read_part $facts $readings $cell subgrid $outputs] settled_points settled_results
    set entries {}
    foreach point $points result $results settled_result $settled_results {
        set state [lindex $states [dict get $point state]]
        set settled [settled_value $state $settled_result fall]
        set changed [change $settled [dict get $result delay]]
        lappend entries [dict merge $changed [dict create cell $cell state $state quantity cell_[dict get $result output] \
            slew [dict get $point slew] load [dict get $point load] dwell [dict get $point dwell] \
            settled $settled value [dict get $result delay] size [expr {abs([dict get $changed pct])}] \
            size_ps [expr {abs([dict get $changed ps])}]]]
    }
    return $entries
}

proc ::wobbit::dwell::table_lines {entries} {
    variable dwells
    variable near_pct
    set header [format "%-22s %-5s %-9s %9s" arc-state input quantity settled]
    foreach dwell $dwells {
        append header [format " %9s" [dwell_label $dwell]]
    }
    append header [format " %9s %9s" within max%]
    set lines [list $header]
    foreach entry $entries {
        set line [format "%-22s %-5s %-9s %9s" [state_label [dict get $entry cell] [dict get $entry state]] \
            [dict get $entry edge] [dict get $entry quantity] [ps [dict get $entry settled]]]
        foreach dwell $dwells {
            set mark [expr {[dict get $entry unsettled $dwell] ? "*" : ""}]
            append line [format " %9s" [ps [dict get $entry runs $dwell]]$mark]
        }
        set shortest [dict get $entry shortest]
        append line [format " %9s %9.2f" [expr {$shortest eq "" ? "none" : [dwell_label $shortest]}] [dict get $entry largest]]
        lappend lines $line
    }
    return $lines
}

proc ::wobbit::dwell::report_lines {facts corner table window ring wall} {
    variable dwells
    variable near_pct
    variable named
    set lines [list "Dwell of the input before the measured edge at $corner" \
        "Each run starts from DC, makes a first input edge at 50 ps, holds the other level for the dwell" \
        "(end of the first ramp to start of the second) and then makes the measured edge. Delays in ps," \
        "maximum step of char's rule for the measured edge over the whole transient, reltol $::wobbit::char::reltol." ""]

    lappend lines "Delay against dwell at the middle grid point of each cell (settled = char's run from DC)" \
        "within = shortest listed dwell within $near_pct % of the settled value, max% = largest |change| over the dwells," \
        "* = output not yet within $::wobbit::dwell::settle_pct % of its level when the measured edge started"
    set cell ""
    foreach entry $table {
        if {[dict get $entry cell] ne $cell} {
            set cell [dict get $entry cell]
            lappend lines [format "%s at %s ns and %s pF" $cell [dict get $entry slew] [dict get $entry load]]
        }
    }
    lappend lines {*}[table_lines $table] ""
    lappend lines "Most dependent on the dwell at the middle point (largest |change| from settled):"
    foreach entry [greatest $table largest $named] {
        lappend lines [format "  %s, input %s, %s: %.2f %%" [state_label [dict get $entry cell] [dict get $entry state]] \
            [dict get $entry edge] [dict get $entry quantity] [dict get $entry largest]]
    }
    lappend lines ""

    lappend lines "Falling input edge on the 4 x 4 sub-grid of every arc-state ([llength $window] points):" \
        "change of the delay after the old window (ramp + 4 x load estimate + 0.2 ns) from the settled value"
    lappend lines {*}[::wobbit::report::signed [lmap entry $window {dict get $entry pct}] {-5 -2 -1 -0.5 -0.2 0 0.2 0.5 1 2 5} "change in %"]
    lappend lines {*}[::wobbit::report::signed [lmap entry $window {dict get $entry ps}] {-5 -2 -1 -0.5 -0.2 0 0.2 0.5 1 2 5} "change in ps"]
    set worst [dict create]
    foreach entry $window {
        set key [state_label [dict get $entry cell] [dict get $entry state]]
        if {![dict exists $worst $key] || [dict get $entry size] > [dict get $worst $key size]} {
            dict set worst $key $entry
        }
    }
    lappend lines "Arc-states with the largest |change| in % (each at its worst sub-grid point):"
    foreach entry [greatest [dict values $worst] size $named] {
        lappend lines [format "  %s, %s at %s ns and %s pF: %.2f %% (%.2f ps), old window %.3f ns" \
            [state_label [dict get $entry cell] [dict get $entry state]] [dict get $entry quantity] \
            [dict get $entry slew] [dict get $entry load] [dict get $entry pct] [dict get $entry ps] [expr {[dict get $entry dwell] * 1e9}]]
    }
    set worst_ps [greatest $window size_ps 1]
    foreach entry $worst_ps {
        lappend lines [format "Largest |change| in ps: %s, %s at %s ns and %s pF: %.2f ps (%.2f %%)" \
            [state_label [dict get $entry cell] [dict get $entry state]] [dict get $entry quantity] \
            [dict get $entry slew] [dict get $entry load] [dict get $entry ps] [dict get $entry pct]]
    }
    lappend lines ""

    set history [dict get $ring history]
    lappend lines "Ring stage of nor3_1 (A with B=0, C=0) at the ring's own dwell, against the settled value" \
        [format "period %.2f ps, dwell %.1f ps, input slews %.2f ps rising and %.2f ps falling" \
            [expr {[dict get $ring period] * 1e12}] [expr {[dict get $history dwell] * 1e12}] \
            [expr {[dict get $ring rise_slew] * 1e3}] [expr {[dict get $ring fall_slew] * 1e3}]] \
        [format "%-10s %8s %10s %10s %10s %9s" output "load fF" "dwell ps" "settled ps" "change ps" "change %"]
    set total 0.0
    foreach edge {rise fall} {
        set entry [dict get $history $edge]
        lappend lines [format "%-10s %8.4f %10.2f %10.2f %+10.2f %+9.2f" cell_$edge [expr {[dict get $entry load] * 1e3}] \
            [ps [dict get $entry value]] [ps [dict get $entry settled]] [dict get $entry ps] [dict get $entry pct]] \
            [format "  output at %.4f V when the input edge of cell_%s starts" [dict get $entry hold] $edge]
        set total [expr {$total + [dict get $entry ps]}]
    }
    set stages [dict get $ring stages]
    lappend lines [format "period of a %d-stage ring T = %d x (t_rise + t_fall): %+.2f ps from the settled delays (%+.2f %% of %.2f ps)" \
        $stages $stages [expr {$stages * $total}] [expr {100.0 * $stages * $total * 1e-12 / [dict get $ring period]}] \
        [expr {[dict get $ring period] * 1e12}]] ""

    lappend lines "ngspice CPU (user and system time, model loading included)" \
        [format "%-26s %-20s %8s %10s %10s" cell purpose sessions transients "CPU s"]
    set total 0.0
    dict for {key entry} $::wobbit::char::cpu {
        lassign $key cell purpose
        if {![string match dwell* $purpose]} {
            continue
        }
        dict with entry {
            set note [expr {$unknown ? " ($unknown sessions without CPU)" : ""}]
            lappend lines [format "%-26s %-20s %8d %10d %10.1f%s" $cell $purpose $sessions $transients $seconds $note]
            set total [expr {$total + $seconds}]
        }
    }
    lappend lines [format "total CPU %.1f s, wall time of the command %.1f s" $total $wall]
    return $lines
}

proc ::wobbit::dwell::main {arguments} {
    set ring $::wobbit::dwell::ring
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit dwell"
        return 2
    }
    package require wobbit::build
    package require wobbit::grid
    package require wobbit::sens
    package require wobbit::report
    set started [clock milliseconds]
    set corner $::wobbit::build::corner
    lassign [::wobbit::build::kit $corner] kit facts
    set cases {}
    foreach cell {inv_1 nand2_2 nor3_1 a21oi_2 xnor2_1 clkinv_8} {
        set cell [::wobbit::build::full_name $cell]
        lappend cases [list [::wobbit::char::interface $kit $cell] \
            [::wobbit::grid::read [::wobbit::grid::path $::wobbit::build::root $corner $cell]]]
    }
    lassign [study_jobs $facts $cases] jobs readings
    puts "dwell: [llength $jobs] sessions"
    set outputs [::wobbit::spice::run_jobs $jobs [::wobbit::build::build_folder]]

    set table {}
    set window {}
    foreach case $cases {
        set cell_interface [lindex $case 0]
        lappend table {*}[table_entries $facts $cell_interface $readings $outputs]
        lappend window {*}[window_entries $facts $cell_interface $readings $outputs]
    }

    set cell sky130_fd_sc_hd__nor3_1
    lassign [read_part $facts $readings $cell ring $outputs] points results
    lassign [read_part $facts $readings $cell ring_settled $outputs] settled_points settled_results
    set history [dict create dwell [dict get [lindex $points 0] dwell]]
    foreach point $points result $results settled_result $settled_results {
        set output [dict get $result output]
        set settled [dict get $settled_result cell_$output]
        dict set history $output [dict merge [change $settled [dict get $result delay]] \
            [dict create value [dict get $result delay] settled $settled load [dict get $point load] hold [dict get $result hold]]]
    }
    dict set ring history $history

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set lines [report_lines $facts $corner $table $window $ring $seconds]
    set path [file join [::wobbit::build::build_folder] reports dwell_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "dwell: wrote $path"
    return 0
}

package provide wobbit::dwell 0.1
