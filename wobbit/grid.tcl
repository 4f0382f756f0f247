package require wobbit::char
package require wobbit::report

namespace eval ::wobbit::grid {
    variable study_pct 2.0        ;# 40 % of the arc bound
    variable study_ps 0.8
    variable most_points 15
    variable base_points 7
    variable smallest_slew 0.01   ;# ns
    variable smallest_load 0.0005 ;# pF
    variable rounds 5
    variable searches 4
    variable chunk 160            ;# points per session, so that a study round spreads over the cores
}

proc ::wobbit::grid::geometric {first last count} {
    if {$count < 2 || $first <= 0 || $last <= $first} {
        error "a geometric index needs two or more points from a positive first value up to a larger last"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {$first * pow($last / $first, double($index) / ($count - 1))}]]
    }
    return $values
}

proc ::wobbit::grid::middle {a b} {
    return [format %.6g [expr {($a + $b) / 2.0}]]
}

# MAX_CAPACITANCE SEARCH

# The load where the slower transition of any arc-state reaches
# default_max_transition at the largest slew. A coarse pass brackets it and
# each later pass runs four loads around the estimate, at most SEARCHES passes.
proc ::wobbit::grid::search_max_load {facts cell_interface build} {
    variable searches
    variable chunk
    set slew [dict get $facts default_max_transition]
    set limit $slew
    set count [llength [dict get $cell_interface states]]
    set loads {0.001 0.003 0.01 0.03}
    set window_load 0.01
    set seen [dict create]
    for {set pass 0} {$pass < $searches} {incr pass} {
        set points {}
        for {set state 0} {$state < $count} {incr state} {
            foreach load $loads {
                lappend points [dict create state $state slew $slew load $load]
            }
        }
        set results [::wobbit::char::simulate $facts $cell_interface $points $window_load search$pass $build $chunk]
        set time [dict get $facts time_unit]
        foreach point $points result $results {
            set slowest [expr {max([dict get $result rise_transition], [dict get $result fall_transition]) / $time}]
            dict set seen [dict get $point state] [dict get $point load] $slowest
        }
        lassign [lowest_crossing $seen $limit] estimate bracketed
        puts "grid: [dict get $cell_interface name] max_capacitance estimate after pass $pass: $estimate pF"
        if {$bracketed && $pass > 0} {
            return [format %.6g $estimate]
        }
        set loads [lmap factor {0.85 0.95 1.05 1.15} {format %.6g [expr {$estimate * $factor}]}]
        set window_load [expr {$estimate * 0.6}]
    }
    error "max_capacitance search of [dict get $cell_interface name] did not converge in $searches passes"
}

# The lowest load at which any state's transition reaches LIMIT, from SEEN
# (state to load to transition), and whether two measured loads of that
# state bracket it. The other states may cross far beyond it, as the B1
# states of a21oi_2 do beyond A1 and A2, and need no bracket.
proc ::wobbit::grid::lowest_crossing {seen limit} {
    if {![dict size $seen]} {
        error "no states to search"
    }
    set lowest ""
    dict for {state curve} $seen {
        set curve [lsort -real -index 0 [lmap {load value} $curve {list $load $value}]]
        lassign [crossing $curve $limit] estimate inside
        if {$lowest eq "" || $estimate < [lindex $lowest 0]} {
            set lowest [list $estimate $inside]
        }
    }
    return $lowest
}

# Where a rising curve of {load value} pairs reaches LIMIT: linear between
# the nearest bracketing pair, else extrapolated from the last two points.
proc ::wobbit::grid::crossing {curve limit} {
    if {[llength $curve] < 2} {
        error "a crossing needs two points"
    }
    set best ""
    for {set index 1} {$index < [llength $curve]} {incr index} {
        lassign [lindex $curve $index-1] c0 t0
        lassign [lindex $curve $index] c1 t1
        if {$t0 < $limit && $t1 >= $limit} {
            set best [list $c0 $t0 $c1 $t1]
        }
    }
    set inside [expr {$best ne ""}]
    if {!$inside} {
        lassign [lindex $curve end-1] c0 t0
        lassign [lindex $curve end] c1 t1
        set best [list $c0 $t0 $c1 $t1]
    }
    lassign $best c0 t0 c1 t1
    if {$t1 <= $t0} {
        error "transition does not grow with load between $c0 and $c1"
    }
    return [list [expr {$c0 + ($limit - $t0) * ($c1 - $c0) / ($t1 - $t0)}] $inside]
}

# REFINEMENT

# Measured values are in seconds
proc ::wobbit::grid::study_bound {value} {
    variable study_pct
    variable study_ps
    return [expr {max($study_pct / 100.0 * abs($value), $study_ps * 1e-12)}]
}

proc ::wobbit::grid::key {state slew load} {
    return [list $state $slew $load]
}

# Every grid point, edge midpoint and cell centre of every arc-state
proc ::wobbit::grid::needed {grid count} {
    set slews [dict get $grid slew]
    set loads [dict get $grid load]
    set dense_slews {}
    foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] {
        lappend dense_slews $a [middle $a $b]
    }
    lappend dense_slews [lindex $slews end]
    set dense_loads {}
    foreach a [lrange $loads 0 end-1] b [lrange $loads 1 end] {
        lappend dense_loads $a [middle $a $b]
    }
    lappend dense_loads [lindex $loads end]
    set points {}
    for {set state 0} {$state < $count} {incr state} {
        foreach slew $dense_slews {
            foreach load $dense_loads {
                lappend points [key $state $slew $load]
            }
        }
    }
    return $points
}

# Value of one quantity of an arc at a point: the slowest member arc-state
proc ::wobbit::grid::arc_value {measured members quantity slew load} {
    set results [lmap member $members {dict get $measured [key $member $slew $load]}]
    return [dict get [::wobbit::char::slowest $results] $quantity]
}

# Tests every cell of the grid and returns the splits it asks for, each
# {axis interval ratio}, and the worst ratios found.
proc ::wobbit::grid::splits {facts cell_interface grid measured} {
    set time [dict get $facts time_unit]
    set slews [dict get $grid slew]
    set loads [dict get $grid load]
    set wanted [dict create]
    set ratios {}
    dict for {arc members} [::wobbit::char::arcs $cell_interface] {
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            for {set i 0} {$i < [llength $slews] - 1} {incr i} {
                set s0 [lindex $slews $i]
                set s1 [lindex $slews $i+1]
                set sm [middle $s0 $s1]
                for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                    set l0 [lindex $loads $j]
                    set l1 [lindex $loads $j+1]
                    set lm [middle $l0 $l1]
                    foreach name {v00 v01 v10 v11} slew [list $s0 $s0 $s1 $s1] load [list $l0 $l1 $l0 $l1] {
                        set $name [arc_value $measured $members $quantity $slew $load]
                    }
                    set tests [list \
                        both  $sm $lm [expr {($v00 + $v01 + $v10 + $v11) / 4.0}] \
                        slew  $sm $l0 [expr {($v00 + $v10) / 2.0}] \
                        slew  $sm $l1 [expr {($v01 + $v11) / 2.0}] \
                        load  $s0 $lm [expr {($v00 + $v01) / 2.0}] \
                        load  $s1 $lm [expr {($v10 + $v11) / 2.0}]]
                    set worst [dict create both 0.0 slew 0.0 load 0.0]
                    foreach {axis slew load interpolated} $tests {
                        set direct [arc_value $measured $members $quantity $slew $load]
                        set ratio [expr {abs($interpolated - $direct) / [study_bound $direct]}]
                        lappend ratios $ratio
                        dict set worst $axis [expr {max([dict get $worst $axis], $ratio)}]
                    }

                    # A centre miss splits the axis whose edges miss more, or
                    # both when neither edge shows it (a cross term)
                    set targets {}
                    if {[dict get $worst slew] > 1.0} {
                        lappend targets slew $i [dict get $worst slew]
                    }
                    if {[dict get $worst load] > 1.0} {
                        lappend targets load $j [dict get $worst load]
                    }
                    set centre [dict get $worst both]
                    if {$centre > 1.0 && ![llength $targets]} {
                        if {[dict get $worst slew] > 2.0 * [dict get $worst load]} {
                            lappend targets slew $i $centre
                        } elseif {[dict get $worst load] > 2.0 * [dict get $worst slew]} {
                            lappend targets load $j $centre
                        } else {
                            lappend targets slew $i $centre load $j $centre
                        }
                    }
                    foreach {which interval ratio} $targets {
                        set split [list $which $interval]
                        if {![dict exists $wanted $split] || [dict get $wanted $split] < $ratio} {
                            dict set wanted $split $ratio
                        }
                    }
                }
            }
        }
    }
    set list {}
    dict for {split ratio} $wanted {
        lappend list [list {*}$split $ratio]
    }
    return [list [lsort -real -decreasing -index 2 $list] $ratios]
}

proc ::wobbit::grid::study {facts cell_interface build} {
    variable chunk
    variable base_points
    variable most_points
    variable smallest_slew
    variable smallest_load
    variable rounds
    set cell [dict get $cell_interface name]
    set count [llength [dict get $cell_interface states]]
    set max_load [search_max_load $facts $cell_interface $build]
    set grid [dict create \
        slew [geometric $smallest_slew [dict get $facts default_max_transition] $base_points] \
        load [geometric $smallest_load $max_load $base_points]]
    set measured [dict create]
    set log [list "max_capacitance search: $max_load pF"]

    for {set round 0} {$round < $rounds} {incr round} {
        set missing {}
        foreach point [needed $grid $count] {
            if {![dict exists $measured $point]} {
                lappend missing $point
            }
        }
        if {[llength $missing]} {
            set points [lmap point $missing {
                dict create state [lindex $point 0] slew [lindex $point 1] load [lindex $point 2]
            }]
            set results [::wobbit::char::simulate $facts $cell_interface $points $max_load study$round $build $chunk]
            foreach point $missing result $results {
                dict set measured $point $result
            }
        }
        lassign [splits $facts $cell_interface $grid $measured] wanted ratios
        set worst [tcl::mathfunc::max {*}$ratios]
        set over [llength [lmap ratio $ratios {expr {$ratio > 1.0 ? 1 : [continue]}}]]
        lappend log [format "round %d: %d x %d grid, %d new points, %d of %d tests over 2 %% or 0.8 ps, worst %.2f of that bound" \
            $round [llength [dict get $grid slew]] [llength [dict get $grid load]] [llength $missing] $over [llength $ratios] $worst]
        if {![llength $wanted]} {
            break
        }
        if {$round == $rounds - 1} {
            lappend log "stopped: $rounds rounds"
            break
        }
        set added 0
        set additions [dict create slew {} load {}]
        foreach split $wanted {
            lassign $split axis interval ratio
            set values [dict get $grid $axis]
            if {[llength $values] + [llength [dict get $additions $axis]] >= $most_points} {
                continue
            }
            dict lappend additions $axis [middle [lindex $values $interval] [lindex $values $interval+1]]
            incr added
        }
        if {!$added} {
            lappend log "stopped: $most_points points on an axis"
            break
        }
        foreach axis {slew load} {
            dict set grid $axis [lsort -real -unique [concat [dict get $grid $axis] [dict get $additions $axis]]]
        }
    }
    foreach line $log {
        puts "grid: $cell $line"
    }
    return [dict create slew [dict get $grid slew] load [dict get $grid load] log $log]
}

# GRID FILES

proc ::wobbit::grid::path {root corner cell} {
    return [file join $root grids $corner $cell.grid]
}

proc ::wobbit::grid::write {path cell grid} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Written by 'bin/wobbit grid $cell', the grid study of the characteriser."
    foreach line [dict get $grid log] {
        puts $channel "# $line"
    }
    puts $channel [list slew [dict get $grid slew]]
    puts $channel [list load [dict get $grid load]]
    close $channel
}

proc ::wobbit::grid::read {path} {
    if {![file readable $path]} {
        error "grid file $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set grid [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} size] || $size != 2 || [lindex $line 0] ni {slew load}} {
            error "$path:$number: expected 'slew {...}' or 'load {...}'"
        }
        if {[dict exists $grid [lindex $line 0]]} {
            error "$path:$number: a second [lindex $line 0] index"
        }
        dict set grid [lindex $line 0] [lindex $line 1]
    }
    foreach axis {slew load} {
        if {![dict exists $grid $axis]} {
            error "$path: no $axis index"
        }
        set values [dict get $grid $axis]
        if {[llength $values] < 2} {
            error "$path: the $axis index needs two points"
        }
        set previous -1
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0 || $value <= $previous} {
                error "$path: the $axis index is not a rising list of positive numbers"
            }
            set previous $value
        }
    }
    return $grid
}

package provide wobbit::grid 0.1
