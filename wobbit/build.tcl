package require wobbit::liberty
package require wobbit::header
package require wobbit::char
package require wobbit::pincap
package require wobbit::grid
package require wobbit::unseen
package require wobbit::report

namespace eval ::wobbit::build {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
}

proc ::wobbit::build::build_folder {} {
    variable root
    return [file join $root build]
}

proc ::wobbit::build::library_path {corner} {
    return [file join [build_folder] lib $corner wobbit__$corner.lib]
}

proc ::wobbit::build::cell_path {corner cell} {
    return [file join [build_folder] char $corner $cell.lib]
}

proc ::wobbit::build::state_path {corner cell} {
    return [file join [build_folder] char $corner $cell.states.lib]
}

# The cells of a corner are those with a committed grid
proc ::wobbit::build::gridded_cells {corner} {
    variable root
    set cells {}
    foreach path [lsort [glob -nocomplain -directory [file join $root grids $corner] *.grid]] {
        lappend cells [file rootname [file tail $path]]
    }
    if {![llength $cells]} {
        error "no grid files in grids/$corner"
    }
    return $cells
}

proc ::wobbit::build::kit {corner} {
    set path [::wobbit::header::kit_library $corner]
    puts "build: reading $path"
    set library [::wobbit::liberty::read $path]
    return [list $library [::wobbit::header::facts $library]]
}

proc ::wobbit::build::full_name {cell} {
    if {![string match sky130_fd_sc_hd__* $cell]} {
        return sky130_fd_sc_hd__$cell
    }
    return $cell
}

# CHARACTERISATION

# Characterises CELLS, writes each one's library file, and assembles the
# corner library from every gridded cell's file.
proc ::wobbit::build::characterise {corner cells} {
    variable root
    lassign [kit $corner] kit facts
    set name wobbit__$corner
    set requests {}
    foreach cell $cells {
        set cell_interface [::wobbit::char::interface $kit $cell]
        set grid [::wobbit::grid::read [::wobbit::grid::path $root $corner $cell]]
        puts "build: characterising $cell on a [llength [dict get $grid slew]] x [llength [dict get $grid load]] grid"
        lappend requests [list $cell_interface $grid]
    }
    set reference [full_name $::wobbit::pincap::reference]
    set reference [list [::wobbit::char::interface $kit $reference] \
        [::wobbit::grid::read [::wobbit::grid::path $root $corner $reference]]]
    set stage_set [stage_set $kit $corner]
    foreach request $requests measured [::wobbit::char::characterise_many $facts $requests $reference [build_folder] $stage_set] {
        set cell_interface [lindex $request 0]
        set cell [dict get $cell_interface name]
        set library [::wobbit::char::library $facts $name [list $measured] [list $cell_interface]]
        set path [cell_path $corner $cell]
        file mkdir [file dirname $path]
        ::wobbit::liberty::write_file $library $path
        ::wobbit::liberty::write_file [::wobbit::char::state_library $facts ${name}_states $measured $cell_interface] \
            [state_path $corner $cell]
        ::wobbit::spice::write_text [::wobbit::pincap::candidate_path [build_folder] $corner $cell] \
            [::wobbit::pincap::candidate_text $cell $corner [dict get $measured candidates]]
    }
    return [assemble $corner]
}

# Every gridded cell drives in the stage set of the capacitance, whichever
# cells are characterised
proc ::wobbit::build::stage_set {kit corner} {
    variable root
    set drivers [dict create]
    foreach cell [gridded_cells $corner] {
        dict set drivers $cell [dict create interface [::wobbit::char::interface $kit $cell] \
            grid [::wobbit::grid::read [::wobbit::grid::path $root $corner $cell]]]
    }
    return [dict create kit $kit drivers $drivers \
        chains [list [file join $root sta chain.v] [file join $root sta chain_b.v] [file join $root sta chain_c.v]]]
}

# Every gridded cell's file, merged
proc ::wobbit::build::assemble {corner} {
    set paths {}
    foreach cell [gridded_cells $corner] {
        set path [cell_path $corner $cell]
        if {![file exists $path]} {
            error "cell $cell has a grid but no characterisation in $path"
        }
        lappend paths $path
    }
    set library [::wobbit::liberty::merge_files $paths]
    set path [library_path $corner]
    file mkdir [file dirname $path]
    ::wobbit::liberty::write_file $library $path
    puts "build: wrote $path"
    return $path
}

# UNSEEN POINTS

proc ::wobbit::build::unseen {corner} {
    variable root
    lassign [kit $corner] kit facts
    set library [::wobbit::liberty::read [library_path $corner]]
    set cases {}
    set simulations {}
    foreach cell [gridded_cells $corner] {
        set cell_interface [::wobbit::char::interface $kit $cell]
        set grid [::wobbit::grid::read [::wobbit::grid::path $root $corner $cell]]
        set group [::wobbit::liberty::child $library cell $cell]
        set plan [::wobbit::unseen::plan $cell_interface $group $grid]
        lappend cases [list $cell_interface $group $plan]
        lappend simulations [list $cell_interface [dict get $plan points] [lindex [dict get $grid load] end] unseen]
    }
    set comparisons {}
    foreach case $cases results [::wobbit::char::simulate_many $facts $simulations [build_folder]] {
        lassign $case cell_interface group plan
        lappend comparisons [::wobbit::unseen::judge $facts $cell_interface $group $plan $results]
    }
    lassign [::wobbit::unseen::report_lines $corner $comparisons [dict get $facts time_unit]] lines misses
    set path [file join [build_folder] reports unseen_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "build: wrote $path"
    return $misses
}

# CPU

proc ::wobbit::build::cpu_report {corner} {
    set lines [list "ngspice CPU at $corner (user and system time of each session, model loading included)" \
        [format "%-26s %-16s %8s %10s %10s %14s" cell purpose sessions transients "CPU s" "CPU s/transient"]]
    dict for {key entry} $::wobbit::char::cpu {
        lassign $key cell purpose
        dict with entry {
            set per [expr {$transients ? $seconds / $transients : 0.0}]
            set note [expr {$unknown ? " ($unknown sessions from an older cache entry without CPU)" : ""}]
            lappend lines [format "%-26s %-16s %8d %10d %10.1f %14.3f%s" $cell $purpose $sessions $transients $seconds $per $note]
        }
    }
    set path [file join [build_folder] reports cpu_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
}

# GRID STUDY

proc ::wobbit::build::study {corner cells} {
    variable root
    lassign [kit $corner] kit facts
    foreach cell $cells {
        set cell_interface [::wobbit::char::interface $kit $cell]
        set grid [::wobbit::grid::study $facts $cell_interface [build_folder]]
        set path [::wobbit::grid::path $root $corner $cell]
        ::wobbit::grid::write $path $cell $grid
        puts "build: wrote $path"
    }
    return 0
}

# COMMANDS

proc ::wobbit::build::main {command arguments} {
    variable corner
    set cells [lmap cell $arguments {full_name $cell}]
    switch -- $command {
        build {
            characterise $corner [gridded_cells $corner]
            set misses [unseen $corner]
            cpu_report $corner
            if {$misses} {
                puts "build: FAILED, $misses unseen-point misses"
                return 1
            }
            puts "build: done"
            return 0
        }
        char {
            if {![llength $cells]} {
                error "char needs the cells to characterise"
            }
            characterise $corner $cells
            return 0
        }
        unseen {
            return [expr {[unseen $corner] ? 1 : 0}]
        }
        grid {
            if {![llength $cells]} {
                error "grid needs the cells to study"
            }
            return [study $corner $cells]
        }
    }
    error "unknown build command $command"
}

package provide wobbit::build 0.1
