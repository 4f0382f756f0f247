package require wobbit::liberty
package require wobbit::header
package require wobbit::char
package require wobbit::spice
package require wobbit::unseen
package require wobbit::fit
package require wobbit::report
package require wobbit::build
package require wobbit::rings
package require wobbit::sens
package require wobbit::grid

namespace eval ::wobbit::scale {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable range 60.0              ;# mV on either axis, the offsets of the sensitivity runs
    variable axes {linear linear}    ;# slew and load axes of the coefficients, from the selection study
    variable choices {{linear linear} {linear logarithmic} {logarithmic linear} {logarithmic logarithmic}}
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    variable checks {{17 -11} {-19 14} {45 -52} {0 60} {60 60}}   ;# mV
    variable check_seed 2301
    variable per_state 12
    variable selection_seed 4101
    variable selection_per_state 48
    variable selection_offsets {{50 -50} {-50 50} {-50 -50}}   ;# mV
    variable margin 0.5              ;# of the arc bound, for the estimated error of the sensitivity grid study
}

# OFFSETS AND NAMES

# An offset in mV as a double. Beyond the range of the sensitivity runs the
# quadratic would be extrapolated, so such an offset is refused.
proc ::wobbit::scale::offset {value name} {
    variable range
    if {![::wobbit::spice::is_decimal $value]} {
        error "$name '$value' is not an offset in mV"
    }
    if {abs($value) > $range} {
        error "$name $value mV lies beyond [format %g $range] mV, the range the sensitivities were fitted over"
    }
    return [expr {double($value)}]
}

proc ::wobbit::scale::die_name {name} {
    variable corner
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $name] || $name eq $corner} {
        error "'$name' is not a die name (letters, digits, _ . + and -, not starting with . + or -, and not the corner $corner)"
    }
    return $name
}

# An offset as part of a name: +17 as p17, -11 as m11, 0 as 0
proc ::wobbit::scale::tag {value} {
    set text [format %g [expr {abs($value)}]]
    if {$value > 0} {
        return p$text
    } elseif {$value < 0} {
        return m$text
    }
    return 0
}

proc ::wobbit::scale::check_name {n p} {
    return check_[tag $n]_[tag $p]
}

proc ::wobbit::scale::library_path {name} {
    variable root
    return [file join $root build lib $name wobbit__$name.lib]
}

# SUB-GRID INTERPOLATION

proc ::wobbit::scale::axis_point {value axis} {
    switch -- $axis {
        linear {
            return $value
        }
        logarithmic {
            if {$value <= 0} {
                error "a logarithmic axis has no point at $value"
            }
            return [expr {log($value)}]
        }
    }
    error "axis '$axis' is neither linear nor logarithmic"
}

# A coefficient table over the sub-grid with both indexes mapped to AXES
proc ::wobbit::scale::mapped {table axes} {
    lassign $axes slew_axis load_axis
    return [dict create \
        index_1 [lmap point [dict get $table index_1] {axis_point $point $slew_axis}] \
        index_2 [lmap point [dict get $table index_2] {axis_point $point $load_axis}] \
        values [dict get $table values] low [list [lindex [dict get $table index_1] 0] [lindex [dict get $table index_2] 0]] \
        high [list [lindex [dict get $table index_1] end] [lindex [dict get $table index_2] end]] axes $axes]
}

# A mapped coefficient table at SLEW and LOAD, bilinear on its axes. The
# sub-grid holds the corners of the library's tables, so a point outside it
# is an error and is never extrapolated.
proc ::wobbit::scale::interpolate {table slew load} {
    foreach value [list $slew $load] low [dict get $table low] high [dict get $table high] name {slew load} {
        if {![string is double -strict $value] || $value < $low - 1e-9 * abs($low) || $value > $high + 1e-9 * abs($high)} {
            error "$name '$value' lies outside the sensitivity grid, $low to $high"
        }
    }
    lassign [dict get $table axes] slew_axis load_axis
    return [::wobbit::liberty::interpolate $table [axis_point $slew $slew_axis] [axis_point $load $load_axis]]
}

# The five coefficients (ps/mV and ps/mV2) of one quantity of one arc-state,
# each as a table over the sub-grid, from the entries of a sensitivity file
proc ::wobbit::scale::coefficient_tables {entries cell_interface state quantity axes} {
    set tables {}
    foreach position {0 1 2 3 4} {
        lappend tables [mapped [::wobbit::rings::sens_table $entries [dict get $cell_interface name] \
            [dict get $state pin] [::wobbit::char::side_text [dict get $state side]] $quantity $position] $axes]
    }
    return $tables
}

# SENSITIVITIES AND PER-STATE TABLES

proc ::wobbit::scale::read_sensitivities {path} {
    if {![file readable $path]} {
        error "sensitivity file $path is missing (bin/wobbit sens writes it)"
    }
    set entries [::wobbit::rings::read_sens $path]
    if {![llength $entries]} {
        error "sensitivity file $path holds no sensitivity"
    }
    return $entries
}

# The timing group of the per-state library that holds STATE
proc ::wobbit::scale::state_timing {state_cell cell_interface state} {
    set timing [::wobbit::unseen::timing_group $state_cell [dict get $state pin] [dict get $state sense] \
        [::wobbit::char::when_text [dict get $state side]]]
    if {![llength $timing]} {
        error "the per-state library of [dict get $cell_interface name] has no timing group of [::wobbit::char::state_text $state]"
    }
    return $timing
}

# The library's timing group of RELATED and SENSE whose when is WHEN, or the
# one without when if WHEN is empty
proc ::wobbit::scale::library_timing {cell_group cell_interface related sense {when ""}} {
    set timing [::wobbit::unseen::timing_group $cell_group $related $sense $when]
    if {![llength $timing]} {
        set condition [expr {$when eq "" ? "" : " when $when"}]
        error "the library's [dict get $cell_interface name] has no timing group of $related ($sense)$condition"
    }
    return $timing
}

proc ::wobbit::scale::quantity_table {timing quantity label} {
    set groups [::wobbit::liberty::children $timing $quantity]
    if {[llength $groups] != 1} {
        error "$label has [llength $groups] $quantity tables, not one"
    }
    return [::wobbit::liberty::table [lindex $groups 0]]
}

proc ::wobbit::scale::same_axis {got wanted} {
    if {[llength $got] != [llength $wanted]} {
        return 0
    }
    foreach a $got b $wanted {
        if {abs($a - $b) > 1e-6 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# Everything a die of one cell needs that does not depend on the offsets:
# its grid, its arcs with their member states, each arc-state's nominal
# tables, its when and the five coefficients of each quantity at every
# entry. The slowest member at each entry must give the value of the
# library's group without when, and where an arc has several side states,
# each state's own tables must be those of its group, so that the per-state
# library and the library are known to come from one build.
proc ::wobbit::scale::cell_plan {cell_interface cell_group state_cell entries axes} {
    variable quantities
    set cell [dict get $cell_interface name]
    set arcs [::wobbit::char::arcs $cell_interface]
    set slews {}
    set loads {}

    set nominal [dict create]
    dict for {arc members} $arcs {
        lassign $arc related sense
        set timing [library_timing $cell_group $cell_interface $related $sense]
        foreach quantity $quantities {
            set table [quantity_table $timing $quantity "$cell $related ($sense)"]
            if {![llength $slews]} {
                set slews [dict get $table index_1]
                set loads [dict get $table index_2]
            } elseif {![same_axis [dict get $table index_1] $slews] || ![same_axis [dict get $table index_2] $loads]} {
                error "$cell $related ($sense) $quantity has other indexes than the cell's first table"
            }
            dict set nominal $arc $quantity [dict get $table values]
        }
    }

    set states [dict create]
    set index 0
    foreach state [dict get $cell_interface states] {
        set label "$cell [::wobbit::char::state_text $state]"
        set timing [state_timing $state_cell $cell_interface $state]
        foreach quantity $quantities {
            set table [quantity_table $timing $quantity "per-state $label"]
            if {![same_axis [dict get $table index_1] $slews] || ![same_axis [dict get $table index_2] $loads]} {
                error "per-state $label $quantity has other indexes than the library"
            }
            dict set states $index nominal $quantity [dict get $table values]
            dict set states $index when [::wobbit::char::when_text [dict get $state side]]

            set tables [coefficient_tables $entries $cell_interface $state $quantity $axes]
            set first [lindex $tables 0]
            if {![same_axis [list [lindex [dict get $first low] 0] [lindex [dict get $first high] 0]] [list [lindex $slews 0] [lindex $slews end]]]
                    || ![same_axis [list [lindex [dict get $first low] 1] [lindex [dict get $first high] 1]] [list [lindex $loads 0] [lindex $loads end]]]} {
                error "the sensitivity grid of $label $quantity does not hold the corners of its table"
            }
            set rows {}
            foreach slew $slews {
                lappend rows [lmap load $loads {
                    lmap table $tables {interpolate $table $slew $load}
                }]
            }
            dict set states $index coefficients $quantity $rows
        }
        incr index
    }

    dict for {arc members} $arcs {
        for {set row 0} {$row < [llength $slews]} {incr row} {
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set chosen [::wobbit::char::slowest [lmap member $members {
                    entry [dict get $states $member nominal] $row $column
                }]]
                foreach quantity $quantities {
                    set value [lindex [dict get $nominal $arc $quantity] $row $column]
                    set slowest [dict get $chosen $quantity]
                    if {![same_value $value $slowest]} {
                        error "$cell [lindex $arc 0] ([lindex $arc 1]) $quantity at [lindex $slews $row] and\
                            [lindex $loads $column] is $value in the library, but the slowest arc-state of the\
                            per-state library gives $slowest"
                    }
                }
            }
        }
        if {[llength $members] < 2} {
            continue
        }
        lassign $arc related sense
        foreach member $members {
            set when [dict get $states $member when]
            set timing [library_timing $cell_group $cell_interface $related $sense $when]
            foreach quantity $quantities {
                set table [quantity_table $timing $quantity "$cell $related ($sense) when $when"]
                if {![same_axis [dict get $table index_1] $slews] || ![same_axis [dict get $table index_2] $loads]} {
                    error "$cell $related ($sense) when $when $quantity has other indexes than the cell's first table"
                }
                foreach values [dict get $table values] own [dict get $states $member nominal $quantity] slew $slews {
                    foreach value $values wanted $own load $loads {
                        if {![same_value $value $wanted]} {
                            error "$cell $related ($sense) when $when $quantity at $slew and $load is $value in the\
                                library, but its arc-state in the per-state library gives $wanted"
                        }
                    }
                }
            }
        }
    }
    return [dict create cell $cell slews $slews loads $loads arcs $arcs states $states]
}

proc ::wobbit::scale::same_value {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b)) + 1e-12}]
}

# One entry of a set of quantity tables as a result dict
proc ::wobbit::scale::entry {tables row column} {
    set result [dict create]
    dict for {quantity rows} $tables {
        dict set result $quantity [lindex $rows $row $column]
    }
    return $result
}

# DIE TABLES

# The change of one entry in ps, from its five coefficients
proc ::wobbit::scale::change {coefficients n p} {
    return [::wobbit::fit::evaluate $coefficients $n $p]
}

# The die's tables of one cell at offsets N and P (mV): each arc-state's
# nominal entry plus its change, then at each entry of an arc the slowest
# member state, as the library takes it, and max_capacitance by the
# library's own rule on the die's last slew row.
proc ::wobbit::scale::die_cell {facts plan n p} {
    variable quantities
    set shift [expr {1e-12 / [dict get $facts time_unit]}]
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]

    set states [dict create]
    dict for {index state} [dict get $plan states] {
        foreach quantity $quantities {
            set rows {}
            foreach values [dict get $state nominal $quantity] coefficient_row [dict get $state coefficients $quantity] {
                lappend rows [lmap value $values coefficients $coefficient_row {
                    expr {$value + [change $coefficients $n $p] * $shift}
                }]
            }
            dict set states $index $quantity $rows
        }
        foreach quantity {rise_transition fall_transition} {
            foreach row [dict get $states $index $quantity] {
                foreach value $row {
                    if {$value <= 0} {
                        error "[dict get $plan cell] state $index: a $quantity of the die at ($n, $p) mV is not positive"
                    }
                }
            }
        }
    }

    set tables [dict create]
    set limits {}
    dict for {arc members} [dict get $plan arcs] {
        foreach quantity $quantities {
            dict set tables $arc $quantity {}
        }
        for {set row 0} {$row < [llength $slews]} {incr row} {
            set values [dict create]
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set chosen [::wobbit::char::slowest [lmap member $members {
                    entry [dict get $states $member] $row $column
                }]]
                foreach quantity $quantities {
                    dict lappend values $quantity [dict get $chosen $quantity]
                }
            }
            foreach quantity $quantities {
                dict set tables $arc $quantity [concat [dict get $tables $arc $quantity] [list [dict get $values $quantity]]]
            }
        }
        set last [expr {[llength $slews] - 1}]
        foreach member $members {
            lappend limits [lmap rise [lindex [dict get $states $member rise_transition] $last] \
                fall [lindex [dict get $states $member fall_transition] $last] {expr {max($rise, $fall)}}]
        }
    }
    set max_capacitance [::wobbit::char::max_capacitance $facts $loads [::wobbit::char::limiting_row $facts $loads $limits]]
    return [dict create tables $tables states $states max_capacitance $max_capacitance]
}

# DIE LIBRARY

# The nominal library with every delay and transition table of every cell
# moved to the die's and max_capacitance found again. Pin capacitance, the
# header and everything else stay as they are.
proc ::wobbit::scale::die_library {facts library plans n p name} {
    set base [::wobbit::liberty::name $library]
    set comment [::wobbit::liberty::simple comment [format "die %s of %s: dVtn %+.3f mV, dVtp %+.3f mV" \
        $name $base $n $p] 1]
    set body {}
    set placed 0
    foreach statement [dict get [::wobbit::liberty::remove_attribute $library comment] body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement type] eq "cell"} {
            set cell [::wobbit::liberty::name $statement]
            if {![dict exists $plans $cell]} {
                error "no sensitivities prepared for $cell"
            }
            set statement [die_cell_group $statement [dict get $plans $cell] [die_cell $facts [dict get $plans $cell] $n $p]]
        }
        lappend body $statement
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq "delay_model"} {
            lappend body $comment
            set placed 1
        }
    }

    # A header without delay_model gets the comment first
    if {!$placed} {
        set body [linsert $body 0 $comment]
    }
    dict set library body $body
    dict set library args [list [list ${base}__$name 1]]
    return $library
}

proc ::wobbit::scale::die_cell_group {cell_group plan die} {
    variable quantities
    set body {}
    foreach statement [dict get $cell_group body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement type] eq "pin"
                && [::wobbit::liberty::attribute $statement direction ""] eq "output"} {
            set statement [::wobbit::liberty::set_attribute $statement max_capacitance \
                [::wobbit::liberty::number [dict get $die max_capacitance]]]
            set pin_body {}
            foreach timing [dict get $statement body] {
                if {[dict get $timing kind] eq "group" && [dict get $timing type] eq "timing"} {
                    set arc [list [string trim [::wobbit::liberty::attribute $timing related_pin] \"] \
                        [::wobbit::liberty::attribute $timing timing_sense]]
                    if {![dict exists $die tables $arc]} {
                        error "[dict get $plan cell] has no arc [lindex $arc 0] ([lindex $arc 1]) among its sensitivities"
                    }
                    set die_tables [die_timing_tables $plan $die $arc \
                        [string trim [::wobbit::liberty::attribute $timing when ""] \"]]
                    set timing_body {}
                    foreach table [dict get $timing body] {
                        if {[dict get $table kind] eq "group" && [dict get $table type] in $quantities} {
                            set nominal [dict get [::wobbit::liberty::table $table] values]
                            set rows [dict get $die_tables [dict get $table type]]
                            set shifts [lmap old_row $nominal new_row $rows {
                                lmap old $old_row new $new_row {expr {$new - $old}}
                            }]
                            set table [::wobbit::liberty::scale $table plus $shifts]
                        }
                        lappend timing_body $table
                    }
                    dict set timing body $timing_body
                }
                lappend pin_body $timing
            }
            dict set statement body $pin_body
        }
        lappend body $statement
    }
    dict set cell_group body $body
    return $cell_group
}

# The die's tables for a timing group of ARC: the slowest member's without
# when, else those of the member state whose when is WHEN
proc ::wobbit::scale::die_timing_tables {plan die arc when} {
    if {$when eq ""} {
        return [dict get $die tables $arc]
    }
    foreach member [dict get $plan arcs $arc] {
        if {[dict get $plan states $member when] eq $when} {
            return [dict get $die states $member]
        }
    }
    error "[dict get $plan cell] [lindex $arc 0] ([lindex $arc 1]) has no side state for when $when"
}

# CONTEXT

# The written library, its per-state libraries and the sensitivities,
# prepared for dies with the interpolation on AXES
proc ::wobbit::scale::context {{axes ""}} {
    variable corner
    variable root
    if {$axes eq ""} {
        set axes $::wobbit::scale::axes
    }
    set path [::wobbit::build::library_path $corner]
    if {![file readable $path]} {
        error "no library $path (bin/wobbit build writes it)"
    }
    set library [::wobbit::liberty::read $path]
    set facts [::wobbit::header::facts $library]
    set entries [read_sensitivities [file join $root build sens $corner.sens]]
    set interfaces [dict create]
    set plans [dict create]
    foreach cell_group [::wobbit::liberty::children $library cell] {
        set cell [::wobbit::liberty::name $cell_group]
        set cell_interface [::wobbit::char::interface $library $cell]
        set state_path [::wobbit::build::state_path $corner $cell]
        if {![file readable $state_path]} {
            error "no per-state library $state_path (bin/wobbit build writes it)"
        }
        set state_cell [::wobbit::liberty::child [::wobbit::liberty::read $state_path] cell $cell]
        dict set interfaces $cell $cell_interface
        dict set plans $cell [cell_plan $cell_interface $cell_group $state_cell $entries $axes]
    }
    return [dict create facts $facts library $library interfaces $interfaces plans $plans axes $axes]
}

proc ::wobbit::scale::context_library {context name n p} {
    return [die_library [dict get $context facts] [dict get $context library] [dict get $context plans] $n $p [die_name $name]]
}

proc ::wobbit::scale::write_library {library name {path ""}} {
    if {$path eq ""} {
        set path [library_path $name]
    }
    file mkdir [file dirname $path]
    ::wobbit::liberty::write_file $library $path
    return $path
}

# Writes the library of die NAME at N and P (mV), to build/lib/NAME unless
# PATH is given, and returns its path
proc ::wobbit::scale::write_die {context name n p {path ""}} {
    return [write_library [context_library $context $name $n $p] $name $path]
}

# Dies of a csv that bin/wobbit fit writes, as {die n p}. Every offset is
# checked before any library is written.
proc ::wobbit::scale::read_offsets {path} {
    set dies {}
    set seen [dict create]
    foreach row [::wobbit::fit::csv_rows $path die,dvtn_mv,dvtp_mv,iterations,condition] {
        lassign $row number fields
        lassign $fields die n p
        if {[catch {die_name $die} problem]} {
            error "$path line $number: $problem"
        }
        if {[dict exists $seen $die]} {
            error "$path line $number: die $die is given twice, first on line [dict get $seen $die]"
        }
        dict set seen $die $number
        if {[catch {list [offset $n dvtn_mv] [offset $p dvtp_mv]} offsets]} {
            error "$path line $number: $offsets"
        }
        lappend dies [list $die {*}$offsets]
    }
    return $dies
}

# CHECK AGAINST DIRECT RUNS

# The drawn points of one cell for the direct runs at offset N and P: every
# member state of each arc at each point, then every arc-state at the die's
# max_capacitance and the largest slew
proc ::wobbit::scale::check_points {cell_interface plan die_max_capacitance seed per_state n p} {
    set grid [dict create slew [dict get $plan slews] load [dict get $plan loads]]
    lassign [::wobbit::unseen::arc_points $cell_interface $grid $seed $per_state] drawn owners
    set points [lmap point $drawn {dict set point offset [list $n $p]}]
    set limit_first [llength $points]
    set count [llength [dict get $cell_interface states]]
    for {set state 0} {$state < $count} {incr state} {
        lappend points [dict create state $state slew [lindex [dict get $plan slews] end] \
            load $die_max_capacitance offset [list $n $p]]
    }
    return [dict create points $points owners $owners limit_first $limit_first max_capacitance $die_max_capacitance]
}

# Direct runs of every cell at every offset of OFFSETS, and the die library
# of each offset (LIBRARIES) judged against them. POINTS_OF is a command
# given a cell's interface, plan, die max_capacitance and offsets that
# returns its points, PURPOSE_OF one given the offsets that names the
# sessions. Returns a dict from each offset to its cells' table entries and
# max_capacitance comparisons.
proc ::wobbit::scale::direct {context offsets points_of purpose_of libraries build} {
    set facts [dict get $context facts]
    set requests {}
    set cases {}
    foreach offset $offsets library $libraries {
        lassign $offset n p
        set die [::wobbit::liberty::read $library]
        foreach cell [dict keys [dict get $context plans]] {
            set cell_interface [dict get $context interfaces $cell]
            set plan [dict get $context plans $cell]
            set cell_group [::wobbit::liberty::child $die cell $cell]
            set max_capacitance [::wobbit::liberty::attribute \
                [::wobbit::liberty::child $cell_group pin [dict get $cell_interface output]] max_capacitance]
            set points [{*}$points_of $cell_interface $plan $max_capacitance $n $p]
            lappend requests [list $cell_interface [dict get $points points] [lindex [dict get $plan loads] end] \
                [{*}$purpose_of $n $p]]
            lappend cases [list $offset $cell_interface $cell_group $points]
        }
    }
    set outcomes {}
    foreach case $cases results [::wobbit::char::simulate_many $facts $requests $build] {
        lassign $case offset cell_interface cell_group points
        set first [dict get $points limit_first]
        dict lappend outcomes $offset [dict create \
            entries [::wobbit::unseen::judge_entries $facts $cell_interface $cell_group [dict get $points owners] \
                [lrange $results 0 [expr {$first - 1}]]] \
            capacitance [expr {$first < [llength $results] ? [::wobbit::unseen::judge_capacitance $facts \
                $cell_interface [dict get $points max_capacitance] [lrange $results $first end]] : ""}]]
    }
    return $outcomes
}

proc ::wobbit::scale::check_draw {cell_interface plan max_capacitance n p} {
    variable check_seed
    variable per_state
    return [check_points $cell_interface $plan $max_capacitance $check_seed $per_state $n $p]
}

proc ::wobbit::scale::check_purpose {n p} {
    return die_[tag $n]_[tag $p]
}

# Entries of one offset past the bound
proc ::wobbit::scale::misses {entries} {
    set count 0
    foreach entry $entries {
        if {[dict get $entry ratio] > 1.0} {
            incr count
        }
    }
    return $count
}

# The worst entry of each cell, in the order the cells first appear
proc ::wobbit::scale::worst_per_cell {entries} {
    set cells [dict create]
    foreach entry $entries {
        dict lappend cells [dict get $entry cell] $entry
    }
    set worst [dict create]
    dict for {cell members} $cells {
        dict set worst $cell [::wobbit::report::worst $members ratio]
    }
    return $worst
}

proc ::wobbit::scale::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

proc ::wobbit::scale::entry_text {entry unit_ps} {
    return [format "%s %s %s at %.4g ns and %.4g pF: die library %.3f ps, direct %.3f ps, error %+.3f ps (%.3f of the bound)" \
        [short [dict get $entry cell]] [dict get $entry arc] [dict get $entry quantity] [dict get $entry slew] \
        [dict get $entry load] [expr {[dict get $entry model] * $unit_ps}] [expr {[dict get $entry direct] * $unit_ps}] \
        [expr {[dict get $entry error] * $unit_ps}] [dict get $entry ratio]]
}

# Report of the check. OUTCOMES maps each offset to its list of cell
# outcomes. Returns the lines and the number of misses.
proc ::wobbit::scale::check_lines {facts outcomes libraries} {
    set unit_ps [expr {[dict get $facts time_unit] / 1e-12}]
    set lines [list "Die libraries at [dict get $facts corner] against direct delvto runs at drawn slew and load points" \
        "bound: 5 % of the direct value or 2 ps, whichever is larger; max_capacitance: default_max_transition within 2 %" ""]
    set all {}
    set misses 0
    set summary {}
    foreach {offset cell_outcomes} $outcomes library $libraries {
        set entries {}
        set capacitances {}
        foreach outcome $cell_outcomes {
            lappend entries {*}[dict get $outcome entries]
            if {[dict get $outcome capacitance] ne ""} {
                lappend capacitances [dict get $outcome capacitance]
            }
        }
        lassign $offset n p
        set entries [lmap entry $entries {dict set entry offset $offset}]
        lappend all {*}$entries
        set count [misses $entries]
        lappend lines [format "die at (%+g, %+g) mV, %s: %d table values, %d past the bound" $n $p $library \
            [llength $entries] $count]
        lappend lines {*}[::wobbit::report::histogram [lmap entry $entries {dict get $entry ratio}] "  error / bound"]
        lappend lines [format "  %-10s %6s %7s  %s" cell values worst "worst point"]
        set values [dict create]
        foreach entry $entries {
            dict incr values [dict get $entry cell]
        }
        dict for {cell worst} [worst_per_cell $entries] {
            lappend lines [format "  %-10s %6d %7.3f  %s" [short $cell] [dict get $values $cell] [dict get $worst ratio] \
                [join [lrange [split [entry_text $worst $unit_ps] " "] 1 end] " "]]
        }
        foreach capacitance $capacitances {
            set ok [::wobbit::unseen::capacitance_ok $capacitance]
            if {!$ok} {
                incr count
            }
            lappend lines [format "  %-10s max_capacitance %.5g pF gives %.5g ns (%+.2f %%) %s" \
                [short [dict get $capacitance cell]] [dict get $capacitance max_capacitance] \
                [dict get $capacitance transition] [expr {100.0 * [dict get $capacitance deviation]}] \
                [expr {$ok ? "pass" : "MISS"}]]
        }
        set worst [::wobbit::report::worst $entries ratio]
        lappend lines "  worst: [entry_text $worst $unit_ps]" ""
        lappend summary [format "  (%+4g, %+4g) mV %8d %8.3f %8d" $n $p [llength $entries] [dict get $worst ratio] $count]
        incr misses $count
    }

    lappend lines "Worst value of each offset" [format "  %-16s %8s %8s %8s" offset values worst misses] {*}$summary ""
    lappend lines "Worst value of each cell over all offsets"
    dict for {cell worst} [worst_per_cell $all] {
        lappend lines [format "  %-10s %7.3f at (%+g, %+g) mV, %s" [short $cell] [dict get $worst ratio] \
            {*}[dict get $worst offset] [entry_text $worst $unit_ps]]
    }
    set worst [::wobbit::report::worst $all ratio]
    lappend lines "" [format "worst point: (%+g, %+g) mV, %s" {*}[dict get $worst offset] [entry_text $worst $unit_ps]]
    lappend lines "misses: $misses"
    return [list $lines $misses]
}

proc ::wobbit::scale::cpu_lines {prefix} {
    set lines [list "ngspice CPU of the direct runs (user and system time, model loading included)" \
        [format "  %-10s %8s %10s %10s %16s" cell sessions transients "CPU s" "CPU s/transient"]]
    set cells [dict create]
    dict for {key entry} $::wobbit::char::cpu {
        lassign $key cell purpose
        if {![string match ${prefix}_* $purpose]} {
            continue
        }
        if {![dict exists $cells $cell]} {
            dict set cells $cell {sessions 0 transients 0 seconds 0.0 unknown 0}
        }
        dict for {name value} $entry {
            dict set cells $cell $name [expr {[dict get $cells $cell $name] + $value}]
        }
    }
    set total 0.0
    set count 0
    dict for {cell entry} $cells {
        dict with entry {
            set note [expr {$unknown ? " ($unknown sessions from an older cache entry without CPU)" : ""}]
            lappend lines [format "  %-10s %8d %10d %10.1f %16.3f%s" [short $cell] $sessions $transients $seconds \
                [expr {$transients ? $seconds / $transients : 0.0}] $note]
            set total [expr {$total + $seconds}]
            incr count $transients
        }
    }
    lappend lines [format "  %-10s %8s %10d %10.1f %16.3f" all "" $count $total [expr {$count ? $total / $count : 0.0}]]
    return $lines
}

proc ::wobbit::scale::check {offsets} {
    variable corner
    variable root
    set started [clock milliseconds]
    set context [context]
    set libraries {}
    foreach offset $offsets {
        lassign $offset n p
        set path [write_die $context [check_name $n $p] $n $p]
        puts "die: wrote $path"
        lappend libraries $path
    }
    set outcomes [direct $context $offsets ::wobbit::scale::check_draw ::wobbit::scale::check_purpose \
        $libraries [file join $root build]]
    lassign [check_lines [dict get $context facts] $outcomes $libraries] lines misses
    lappend lines "" {*}[cpu_lines die]
    lappend lines [format "wall time of the command %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set path [file join $root build reports die_check_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "die: wrote $path"
    if {$misses} {
        puts "die: FAILED, $misses values past the bound"
        return 1
    }
    return 0
}

# SELECTION OF THE INTERPOLATION

# The selection points: SELECTION_PER_STATE or more points of every
# arc-state, drawn as the check draws its own but with seeds of their own,
# as the lines of the committed file
proc ::wobbit::scale::selection_text {interfaces grids} {
    variable selection_seed
    variable selection_per_state
    set lines [list "# Selection points of the die scaler's interpolation, written by ::wobbit::scale::selection_text" \
        "# (tclsh tests/cases/die/generate.tcl) with seed $selection_seed, never points of the die library check." \
        "# CELL PIN SENSE SIDE SLEW LOAD, with SLEW in ns and LOAD in pF"]
    set offset 0
    dict for {cell cell_interface} $interfaces {
        set grid [dict get $grids $cell]
        set index 0
        foreach state [dict get $cell_interface states] {
            set drawn [::wobbit::unseen::draw [dict get $grid slew] [dict get $grid load] $selection_per_state \
                [expr {$selection_seed + $offset + $index}]]
            foreach point $drawn {
                lappend lines [join [list $cell [dict get $state pin] [dict get $state sense] \
                    [::wobbit::char::side_text [dict get $state side]] {*}$point] " "]
            }
            incr index
        }
        incr offset 100
    }
    return "[join $lines \n]\n"
}

# The selection points of a file as {cell {state slew load ...}}
proc ::wobbit::scale::read_selection {path interfaces} {
    if {![file readable $path]} {
        error "selection points $path are missing"
    }
    set found [dict create]
    foreach row [::wobbit::spice::table_rows $path 6] {
        lassign $row number fields
        lassign $fields cell pin sense side slew load
        if {![dict exists $interfaces $cell]} {
            error "$path line $number: cell $cell is not in the library"
        }
        set index -1
        set position 0
        foreach state [dict get $interfaces $cell states] {
            if {[dict get $state pin] eq $pin && [dict get $state sense] eq $sense
                    && [::wobbit::char::side_text [dict get $state side]] eq $side} {
                set index $position
            }
            incr position
        }
        if {$index < 0} {
            error "$path line $number: $cell has no arc-state $pin ($sense) with $side"
        }
        foreach value [list $slew $load] {
            if {![::wobbit::spice::is_decimal $value] || $value <= 0} {
                error "$path line $number: '$value' is not a positive number"
            }
        }
        dict lappend found $cell [dict create state $index slew $slew load $load]
    }
    return $found
}

proc ::wobbit::scale::selection_purpose {n p} {
    return select_[tag $n]_[tag $p]
}

# Direct runs of the study: every arc-state at every base point and at its
# own selection points, at the nominal offsets and at each selection offset.
# Returns per cell a dict from {state slew load offset} to the result.
proc ::wobbit::scale::study_runs {context bases selection build} {
    variable selection_offsets
    set facts [dict get $context facts]
    set requests {}
    set cases {}
    dict for {cell plan} [dict get $context plans] {
        set cell_interface [dict get $context interfaces $cell]
        set base [dict get $bases $cell]
        set count [llength [dict get $cell_interface states]]
        foreach offset [concat {{0 0}} $selection_offsets] {
            set points {}
            for {set state 0} {$state < $count} {incr state} {
                foreach slew [dict get $base slew] {
                    foreach load [dict get $base load] {
                        lappend points [dict create state $state slew $slew load $load offset $offset]
                    }
                }
            }
            foreach point [dict get $selection $cell] {
                lappend points [dict replace $point offset $offset]
            }
            lappend requests [list $cell_interface $points [lindex [dict get $plan loads] end] [selection_purpose {*}$offset]]
            lappend cases [list $cell $points]
        }
    }
    set measured [dict create]
    foreach case $cases results [::wobbit::char::simulate_many $facts $requests $build] {
        lassign $case cell points
        foreach point $points result $results {
            dict set measured $cell [list [dict get $point state] [dict get $point slew] [dict get $point load] \
                [dict get $point offset]] $result
        }
    }
    return $measured
}

# The die error that a sensitivity grid of base indexes SLEW_INDEXES and
# LOAD_INDEXES with AXES would leave at the selection points of one cell:
# the arc-state's nominal table plus the measured change interpolated from
# that grid, against the direct run at each selection offset, as a share of
# the bound. The quadratic's own fit error is left out.
proc ::wobbit::scale::estimate {facts plan base measured points slew_indexes load_indexes axes} {
    variable quantities
    variable selection_offsets
    set time [dict get $facts time_unit]
    set slews [lmap index $slew_indexes {lindex [dict get $base slew] $index}]
    set loads [lmap index $load_indexes {lindex [dict get $base load] $index}]
    set entries {}
    foreach state [lsort -integer -unique [lmap point $points {dict get $point state}]] {
        set own [lmap point $points {expr {[dict get $point state] == $state ? $point : [continue]}}]
        foreach quantity $quantities {
            set nominal [dict create index_1 [dict get $plan slews] index_2 [dict get $plan loads] \
                values [dict get $plan states $state nominal $quantity]]
            foreach offset $selection_offsets {
                set rows [lmap slew $slews {
                    lmap load $loads {
                        expr {([dict get $measured [list $state $slew $load $offset] $quantity]
                               - [dict get $measured [list $state $slew $load {0 0}] $quantity]) / $time}
                    }
                }]
                set table [mapped [dict create index_1 $slews index_2 $loads values $rows] $axes]
                foreach point $own {
                    set slew [dict get $point slew]
                    set load [dict get $point load]
                    set direct [expr {[dict get $measured [list $state $slew $load $offset] $quantity] / $time}]
                    set model [expr {[::wobbit::liberty::interpolate $nominal $slew $load] + [interpolate $table $slew $load]}]
                    lappend entries [dict create state $state quantity $quantity slew $slew load $load offset $offset \
                        model $model direct $direct error [expr {$model - $direct}] \
                        ratio [expr {abs($model - $direct) / [::wobbit::unseen::bound $direct $time]}]]
                }
            }
        }
    }
    return $entries
}

# The base index inside the interval of CHOSEN (indexes into BASE) that
# holds VALUE, nearest it on a logarithmic scale, or "" when that interval
# holds no further base point
proc ::wobbit::scale::split_index {base chosen value} {
    set found 0
    foreach low [lrange $chosen 0 end-1] high [lrange $chosen 1 end] {
        if {$value >= [lindex $base $low] && $value <= [lindex $base $high]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "$value lies outside the base points [lindex $base [lindex $chosen 0]] to [lindex $base [lindex $chosen end]]"
    }
    set pick ""
    set distance Inf
    for {set index [expr {$low + 1}]} {$index < $high} {incr index} {
        set gap [expr {abs(log([lindex $base $index] / double($value)))}]
        if {$gap < $distance} {
            set distance $gap
            set pick $index
        }
    }
    return $pick
}

# Refines a sensitivity grid from base points 1, 3, 5 and 7 of each axis.
# While the worst estimated error is past MARGIN, the base point nearest
# the worst point inside its interval is added on the axis where it lowers
# the worst more. ESTIMATOR is a command given the slew and load indexes
# that returns the entries. Returns the rounds as {slews loads worst}.
proc ::wobbit::scale::refine {base estimator margin} {
    set slews {0 2 4 6}
    set loads {0 2 4 6}
    set rounds {}
    while 1 {
        set worst [::wobbit::report::worst [{*}$estimator $slews $loads] ratio]
        lappend rounds [list $slews $loads $worst]
        if {[dict get $worst ratio] <= $margin} {
            break
        }
        set best ""
        foreach axis {slew load} {
            set chosen [expr {$axis eq "slew" ? $slews : $loads}]
            set split [split_index [dict get $base $axis] $chosen [dict get $worst $axis]]
            if {$split eq ""} {
                continue
            }
            set trial [lsort -integer [concat $chosen $split]]
            set indexes [expr {$axis eq "slew" ? [list $trial $loads] : [list $slews $trial]}]
            set ratio [dict get [::wobbit::report::worst [{*}$estimator {*}$indexes] ratio] ratio]
            if {$best eq "" || $ratio < [lindex $best 0]} {
                set best [list $ratio $indexes]
            }
        }
        if {$best eq ""} {
            break
        }
        lassign [lindex $best 1] slews loads
    }
    return $rounds
}

# Of the choices of axes, each with the total points and the worst estimated
# error of its refined grids, those whose worst lies within the arc bound
# qualify, and the one of them with the fewest points is taken, the lower
# worst deciding a tie. When none qualifies, the lowest worst is taken.
proc ::wobbit::scale::choose {outcomes} {
    set best ""
    dict for {choice outcome} $outcomes {
        set total [dict get $outcome total]
        set worst [dict get $outcome worst]
        if {$best eq ""} {
            set best $choice
            continue
        }
        set best_total [dict get $outcomes $best total]
        set best_worst [dict get $outcomes $best worst]
        if {$worst <= 1.0 && $best_worst <= 1.0} {
            set better [expr {$total < $best_total || ($total == $best_total && $worst < $best_worst)}]
        } else {
            set better [expr {$worst < $best_worst}]
        }
        if {$better} {
            set best $choice
        }
    }
    return $best
}

# Base points of every cell's committed grid, and the selection points
proc ::wobbit::scale::study_inputs {context} {
    variable root
    variable corner
    set bases [dict create]
    set all {0 1 2 3 4 5 6}
    foreach cell [dict keys [dict get $context plans]] {
        set grid [::wobbit::grid::read [::wobbit::grid::path $root $corner $cell]]
        dict set bases $cell [::wobbit::sens::subgrid [dict get $context facts] $grid [dict create slew $all load $all]]
    }
    set selection [read_selection [file join $root tests cases die selection_points.txt] [dict get $context interfaces]]
    return [list $bases $selection]
}

proc ::wobbit::scale::grid_text {base slews loads} {
    return [list [lmap index $slews {lindex [dict get $base slew] $index}] [lmap index $loads {lindex [dict get $base load] $index}]]
}

# The study of the sensitivity grid and of the interpolation's axes on the
# selection set. Each choice of axes refines every cell's grid towards the
# margin, and choose takes one. Writes the grid of every cell for that
# choice and returns the report lines and the choice.
proc ::wobbit::scale::select {} {
    variable corner
    variable root
    variable choices
    variable axes
    variable margin
    variable selection_offsets
    set started [clock milliseconds]
    set build [file join $root build]
    set context [context]
    set facts [dict get $context facts]
    lassign [study_inputs $context] bases selection
    set measured [study_runs $context $bases $selection $build]

    set lines [list "Study of the sensitivity grid and of the axes of its interpolation, on the selection set" \
        "(tests/cases/die/selection_points.txt) at the offsets [join [lmap offset $selection_offsets {format (%+g,%+g) {*}$offset}] { }] mV," \
        "with the change measured on the base points and the nominal per-state tables; margin [format %g $margin] of the bound" ""]
    set outcomes [dict create]
    foreach choice $choices {
        set total 0
        set worst 0.0
        set finals {}
        lappend lines "slew axis [lindex $choice 0], load axis [lindex $choice 1]"
        dict for {cell plan} [dict get $context plans] {
            set base [dict get $bases $cell]
            set estimator [list ::wobbit::scale::estimate $facts $plan $base [dict get $measured $cell] \
                [dict get $selection $cell]]
            set rounds [refine $base [list apply {{estimator axes slews loads} {
                {*}$estimator $slews $loads $axes
            }} $estimator $choice] $margin]
            lassign [lindex $rounds end] slews loads final
            set texts [lmap round $rounds {
                format "%dx%d %.3f" [llength [lindex $round 0]] [llength [lindex $round 1]] [dict get [lindex $round 2] ratio]
            }]
            lappend lines [format "  %-10s base slew points %-14s load points %-14s worst %.3f (rounds: %s)%s" [short $cell] \
                [join [lmap index $slews {expr {$index + 1}}] ,] [join [lmap index $loads {expr {$index + 1}}] ,] \
                [dict get $final ratio] [join $texts {, }] [expr {[dict get $final ratio] > $margin ? ", no base point left around the worst" : ""}]]
            incr total [expr {[llength $slews] * [llength $loads]}]
            set worst [expr {max($worst, [dict get $final ratio])}]
            dict set finals $cell [list $slews $loads $rounds]
        }
        lappend lines [format "  %d points in all, worst %.3f" $total $worst] ""
        dict set outcomes $choice [dict create total $total worst $worst finals $finals]
    }

    set best [choose $outcomes]
    lappend lines "chosen: slew axis [lindex $best 0], load axis [lindex $best 1], [dict get $outcomes $best total] points,\
        worst [format %.3f [dict get $outcomes $best worst]]"
    set entries {}
    dict for {cell final} [dict get $outcomes $best finals] {
        lassign $final slews loads rounds
        lappend entries {*}[estimate $facts [dict get $context plans $cell] [dict get $bases $cell] \
            [dict get $measured $cell] [dict get $selection $cell] $slews $loads $best]
        set path [::wobbit::sens::sensitivity_grid_path $root $corner $cell]
        set log [list "# Written by 'bin/wobbit die --select', the study of the sensitivity grid on the selection set." \
            "# axes [join $best { and }], margin [format %g $margin] of the bound"]
        foreach round $rounds {
            lassign $round round_slews round_loads round_worst
            set state [lindex [dict get $context interfaces $cell states] [dict get $round_worst state]]
            lappend log [format "# %d x %d: worst %.3f of the bound, %s %s %s at %s ns and %s pF, (%+g, %+g) mV" \
                [llength $round_slews] [llength $round_loads] [dict get $round_worst ratio] [short $cell] \
                [::wobbit::char::state_text $state] [dict get $round_worst quantity] [dict get $round_worst slew] \
                [dict get $round_worst load] {*}[dict get $round_worst offset]]
        }
        if {[dict get [lindex $rounds end 2] ratio] > $margin} {
            lappend log "# stopped above the margin: no base point is left around the worst point"
        }
        lassign [grid_text [dict get $bases $cell] $slews $loads] slew_text load_text
        lappend log [list slew $slew_text] [list load $load_text]
        ::wobbit::spice::write_text $path "[join $log \n]\n"
        lappend lines "wrote $path"
    }
    lappend lines {*}[::wobbit::report::histogram [lmap entry $entries {dict get $entry ratio}] \
        "estimated error / bound on the chosen grids ([llength $entries] values)"]
    lappend lines "" {*}[cpu_lines select] \
        [format "wall time of the command %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set report [file join $build reports die_selection_$corner.txt]
    ::wobbit::report::write $report $lines
    puts [join $lines \n]
    puts "die: wrote $report"
    return [list $lines $best]
}

# COMMAND

proc ::wobbit::scale::usage {} {
    puts stderr "usage: bin/wobbit die NAME DVTN DVTP | die --offsets FILE.csv | die --check ?DVTN DVTP? | die --select"
    return 2
}

proc ::wobbit::scale::main {arguments} {
    variable checks
    variable axes
    if {[catch {llength $arguments} count] || !$count} {
        return [usage]
    }
    set first [lindex $arguments 0]
    switch -- $first {
        --check {
            if {$count == 1} {
                set offsets $checks
            } elseif {$count == 3} {
                set offsets [list [list [offset [lindex $arguments 1] dVtn] [offset [lindex $arguments 2] dVtp]]]
            } else {
                return [usage]
            }
            return [check $offsets]
        }
        --offsets {
            if {$count != 2} {
                return [usage]
            }
            # Every die is made before any is written, so that a refused die leaves none behind
            if {[catch {
                set dies [read_offsets [file normalize [lindex $arguments 1]]]
                set context [context]
                set libraries [lmap die $dies {context_library $context {*}$die}]
            } message]} {
                puts "die: FAILED, nothing written"
                puts $message
                return 1
            }
            foreach die $dies library $libraries {
                puts "die: wrote [write_library $library [lindex $die 0]]"
            }
            return 0
        }
        --select {
            if {$count != 1} {
                return [usage]
            }
            lassign [select] lines best
            if {$best ne $axes} {
                puts "die: the selection set favours [join $best { and }] axes, but the scaler interpolates on [join $axes { and }] axes"
                return 1
            }
            return 0
        }
    }
    if {$count != 3 || [string match -* $first]} {
        return [usage]
    }
    if {[catch {
        set name [die_name $first]
        set library [context_library [context] $name [offset [lindex $arguments 1] dVtn] [offset [lindex $arguments 2] dVtp]]
    } message]} {
        puts "die: FAILED, nothing written"
        puts $message
        return 1
    }
    puts "die: wrote [write_library $library $name]"
    return 0
}

package provide wobbit::scale 0.1
