package require wobbit::liberty
package require wobbit::char
package require wobbit::report

namespace eval ::wobbit::unseen {
    variable bound_pct 5.0        ;# arc bound of the specification
    variable bound_ps 2.0
    variable per_state 12
    variable seed 1
}

# The 48-bit generator of drand48, so that the points are the same on every
# machine. Its state holds a 32-bit seed whole, where a 31-bit generator folds
# seeds such as 1 and 2147483647 onto one state.
proc ::wobbit::unseen::random {stateName} {
    upvar 1 $stateName state
    set state [expr {(0x5DEECE66D * $state + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {double($state) / 281474976710656.0}]
}

proc ::wobbit::unseen::first_state {seed} {
    if {![string is entier -strict $seed] || $seed < 0 || $seed > 0xFFFFFFFF} {
        error "seed '$seed' is not an integer from 0 to 4294967295"
    }
    return [expr {($seed << 16) | 0x330E}]
}

proc ::wobbit::unseen::shuffle {count stateName} {
    upvar 1 $stateName state
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order $index
    }
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set other [expr {int([random state] * ($index + 1)) % ($index + 1)}]
        set swap [lindex $order $index]
        lset order $index [lindex $order $other]
        lset order $other $swap
    }
    return $order
}

# Points strictly inside grid intervals, at least COUNT of them, with every
# interval of both axes hit at least once.
proc ::wobbit::unseen::draw {slews loads count seed} {
    set slew_intervals [expr {[llength $slews] - 1}]
    set load_intervals [expr {[llength $loads] - 1}]
    if {$slew_intervals < 1 || $load_intervals < 1} {
        error "a grid needs two points on each axis"
    }
    set total [expr {max($count, $slew_intervals, $load_intervals)}]
    set state [first_state $seed]
    set slew_order {}
    set load_order {}
    while {[llength $slew_order] < $total} {
        lappend slew_order {*}[shuffle $slew_intervals state]
    }
    while {[llength $load_order] < $total} {
        lappend load_order {*}[shuffle $load_intervals state]
    }
    set points {}
    for {set index 0} {$index < $total} {incr index} {
        set i [lindex $slew_order $index]
        set j [lindex $load_order $index]
        set u [expr {0.15 + 0.7 * [random state]}]
        set v [expr {0.15 + 0.7 * [random state]}]
        set slew [expr {[lindex $slews $i] + $u * ([lindex $slews $i+1] - [lindex $slews $i])}]
        set load [expr {[lindex $loads $j] + $v * ([lindex $loads $j+1] - [lindex $loads $j])}]
        lappend points [list [format %.6g $slew] [format %.6g $load]]
    }
    return $points
}

proc ::wobbit::unseen::bound {measured time_unit} {
    variable bound_pct
    variable bound_ps
    return [expr {max($bound_pct / 100.0 * abs($measured), $bound_ps * 1e-12 / $time_unit)}]
}

# The timing group of RELATED and SENSE whose when is WHEN, or the group
# without when if WHEN is empty. Empty if the cell has none.
proc ::wobbit::unseen::timing_group {cell_group related sense {when ""}} {
    foreach pin [::wobbit::liberty::children $cell_group pin] {
        foreach timing [::wobbit::liberty::children $pin timing] {
            if {[string trim [::wobbit::liberty::attribute $timing related_pin] \"] eq $related
                    && [::wobbit::liberty::attribute $timing timing_sense] eq $sense
                    && [string trim [::wobbit::liberty::attribute $timing when ""] \"] eq $when} {
                return $timing
            }
        }
    }
    return {}
}

proc ::wobbit::unseen::timing_table {cell_group related sense quantity {when ""}} {
    set timing [timing_group $cell_group $related $sense $when]
    if {[llength $timing]} {
        foreach table [::wobbit::liberty::children $timing $quantity] {
            return [::wobbit::liberty::table $table]
        }
    }
    if {$when ne ""} {
        error "no $quantity table for $related ($sense) when $when"
    }
    error "no $quantity table for $related ($sense)"
}

# Compares the library's tables of one cell with direct runs off the grid.
# Returns a list of dicts, one per arc, point and quantity, with the error
# as a share of its bound, and the max_capacitance comparison.
proc ::wobbit::unseen::compare {facts cell_interface cell_group grid build} {
    set plan [plan $cell_interface $cell_group $grid]
    set results [::wobbit::char::simulate $facts $cell_interface [dict get $plan points] \
        [lindex [dict get $grid load] end] unseen $build]
    return [judge $facts $cell_interface $cell_group $plan $results]
}

# Drawn points of every arc-state of a cell, PER_STATE or more each with
# the seed SEED plus the state's index, every one run in each member state
# of its arc. Returns {points owners}, the owner of a point being its arc,
# slew and load.
proc ::wobbit::unseen::arc_points {cell_interface grid seed per_state} {
    set slews [dict get $grid slew]
    set loads [dict get $grid load]
    set drawn_points {}
    set state 0
    foreach entry [dict get $cell_interface states] {
        foreach drawn [draw $slews $loads $per_state [expr {$seed + $state}]] {
            lappend drawn_points [dict create state $state slew [lindex $drawn 0] load [lindex $drawn 1]]
        }
        incr state
    }
    set points {}
    set owners {}
    dict for {arc members} [::wobbit::char::arcs $cell_interface] {
        foreach point $drawn_points {
            if {[dict get $point state] ni $members} {
                continue
            }
            foreach member $members {
                lappend points [dict replace $point state $member]
                lappend owners [list $arc [dict get $point slew] [dict get $point load]]
            }
        }
    }
    return [list $points $owners]
}

# The points of one cell: drawn points for every member of each arc, then
# one run per arc-state at max_capacitance and the largest slew.
proc ::wobbit::unseen::plan {cell_interface cell_group grid} {
    variable per_state
    variable seed
    lassign [arc_points $cell_interface $grid $seed $per_state] points owners

    set max_capacitance [::wobbit::liberty::attribute \
        [::wobbit::liberty::child $cell_group pin [dict get $cell_interface output]] max_capacitance]
    set limit_first [llength $points]
    set state 0
    foreach entry [dict get $cell_interface states] {
        lappend points [dict create state $state slew [lindex [dict get $grid slew] end] load $max_capacitance]
        incr state
    }

    return [dict create points $points owners $owners limit_first $limit_first max_capacitance $max_capacitance]
}

proc ::wobbit::unseen::judge {facts cell_interface cell_group plan results} {
    if {[llength $results] != [llength [dict get $plan points]]} {
        error "[llength $results] results for [llength [dict get $plan points]] unseen points"
    }
    set limit_first [dict get $plan limit_first]
    set entries [judge_entries $facts $cell_interface $cell_group [dict get $plan owners] \
        [lrange $results 0 [expr {$limit_first - 1}]]]
    set capacitance [judge_capacitance $facts $cell_interface [dict get $plan max_capacitance] \
        [lrange $results $limit_first end]]
    return [dict create entries $entries max_capacitance $capacitance]
}

# The tables of CELL_GROUP against the direct runs of each owner, one dict
# per arc, point and quantity, with the error as a share of its bound. The
# group without when is held to the slowest member run, and where an arc
# has several side states, each state's group to that state's own run. The
# runs of an owner come in the order of the arc's members.
proc ::wobbit::unseen::judge_entries {facts cell_interface cell_group owners results} {
    if {[llength $results] != [llength $owners]} {
        error "[llength $results] results for [llength $owners] drawn points"
    }
    set time [dict get $facts time_unit]
    set arcs [::wobbit::char::arcs $cell_interface]
    set states [dict get $cell_interface states]
    set grouped [dict create]
    foreach owner $owners result $results {
        dict lappend grouped $owner $result
    }
    set entries {}
    dict for {owner runs} $grouped {
        lassign $owner arc slew load
        lassign $arc related sense
        if {![dict exists $arcs $arc]} {
            error "[dict get $cell_interface name] has no arc $related ($sense)"
        }
        set members [dict get $arcs $arc]
        if {[llength $runs] != [llength $members]} {
            error "[llength $runs] runs of $related ($sense) at $slew and $load for its [llength $members] side states"
        }
        set compared [list "" [::wobbit::char::slowest $runs]]
        if {[llength $members] > 1} {
            foreach member $members run $runs {
                lappend compared [::wobbit::char::when_text [dict get [lindex $states $member] side]] $run
            }
        }
        foreach {when simulated} $compared {
            set label [expr {$when eq "" ? "$related $sense" : "$related $sense when $when"}]
            foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
                set table [timing_table $cell_group $related $sense $quantity $when]
                set model [::wobbit::liberty::interpolate $table $slew $load]
                set direct [expr {[dict get $simulated $quantity] / $time}]
                set error [expr {$model - $direct}]
                lappend entries [dict create cell [dict get $cell_interface name] arc $label \
                    quantity $quantity slew $slew load $load model $model direct $direct \
                    error $error ratio [expr {abs($error) / [bound $direct $time]}]]
            }
        }
    }
    return $entries
}

# The slower transition of the runs of every arc-state at max_capacitance
# and the largest slew, against default_max_transition
proc ::wobbit::unseen::judge_capacitance {facts cell_interface max_capacitance results} {
    if {![llength $results]} {
        error "no run at max_capacitance"
    }
    set time [dict get $facts time_unit]
    set slowest 0.0
    foreach result $results {
        set slowest [expr {max($slowest, [dict get $result rise_transition] / $time, [dict get $result fall_transition] / $time)}]
    }
    set target [dict get $facts default_max_transition]
    return [dict create cell [dict get $cell_interface name] max_capacitance $max_capacitance \
        transition $slowest target $target deviation [expr {($slowest - $target) / $target}]]
}

# A max_capacitance is accepted when the direct run at it gives
# default_max_transition within 2 %.
proc ::wobbit::unseen::capacitance_ok {comparison} {
    return [expr {abs([dict get $comparison deviation]) <= 0.02}]
}

proc ::wobbit::unseen::report_lines {corner comparisons time_unit} {
    set entries {}
    foreach comparison $comparisons {
        lappend entries {*}[dict get $comparison entries]
    }
    set unit_ps [expr {$time_unit / 1e-12}]
    set lines [list "Unseen-point check at $corner: [llength $entries] table values against direct ngspice runs" \
        "bound: 5 % of the direct value or 2 ps, whichever is larger" ""]
    lappend lines {*}[::wobbit::report::histogram [lmap entry $entries {dict get $entry ratio}] "error / bound, all values"] ""
    set cells [dict create]
    foreach entry $entries {
        dict lappend cells [dict get $entry cell] [dict get $entry ratio]
    }
    if {[dict size $cells] > 1} {
        dict for {cell ratios} $cells {
            lappend lines {*}[::wobbit::report::histogram $ratios "error / bound, $cell"] ""
        }
    }
    lappend lines [format "%-26s %-34s %-16s %6s %9s %9s %9s %9s %7s" cell arc quantity count "worst" "slew" "load" "error_ps" "error_%"]
    set groups [dict create]
    foreach entry $entries {
        dict lappend groups [list [dict get $entry cell] [dict get $entry arc] [dict get $entry quantity]] $entry
    }
    set misses 0
    dict for {key members} $groups {
        set worst [::wobbit::report::worst $members ratio]
        lappend lines [format "%-26s %-34s %-16s %6d %9.3f %9.4g %9.4g %9.3f %7.2f" \
            [lindex $key 0] [lindex $key 1] [lindex $key 2] [llength $members] [dict get $worst ratio] \
            [dict get $worst slew] [dict get $worst load] [expr {[dict get $worst error] * $unit_ps}] \
            [expr {100.0 * [dict get $worst error] / max(abs([dict get $worst direct]), 1e-12)}]]
        foreach member $members {
            if {[dict get $member ratio] > 1.0} {
                incr misses
            }
        }
    }
    lappend lines "" "max_capacitance against a direct run at the largest slew (must give default_max_transition within 2 %)"
    set capacitance_misses 0
    foreach comparison $comparisons {
        set capacitance [dict get $comparison max_capacitance]
        set ok [capacitance_ok $capacitance]
        if {!$ok} {
            incr capacitance_misses
        }
        lappend lines [format "  %-26s max_capacitance %.5g gives %.5g against %.5g (%+.2f %%) %s" \
            [dict get $capacitance cell] [dict get $capacitance max_capacitance] [dict get $capacitance transition] \
            [dict get $capacitance target] [expr {100.0 * [dict get $capacitance deviation]}] [expr {$ok ? "pass" : "MISS"}]]
    }
    set worst [::wobbit::report::worst $entries ratio]
    lappend lines "" [format "worst: %s %s %s at slew %.4g load %.4g, table %.5g against direct %.5g (%.3f of the bound)" \
        [dict get $worst cell] [dict get $worst arc] [dict get $worst quantity] [dict get $worst slew] [dict get $worst load] \
        [dict get $worst model] [dict get $worst direct] [dict get $worst ratio]]
    lappend lines "misses: $misses table values, $capacitance_misses max_capacitance"
    return [list $lines [expr {$misses + $capacitance_misses}]]
}

package provide wobbit::unseen 0.1
