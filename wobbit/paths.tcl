package require wobbit::liberty
package require wobbit::header
package require wobbit::char
package require wobbit::spice
package require wobbit::report

namespace eval ::wobbit::paths {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable loads {0.001 0.01 0.05}    ;# pF at the chain's end
    variable bound_pct 10.0             ;# path bound of the specification
    variable net_ohms 1                 ;# see prepare
    variable supply_pins {VGND 0 VNB 0 VPB vdd VPWR vdd}
}

# STUBS AND STA

# Port-only subcircuits of CELLS, which write_path_spice needs for the port
# order. It stops on the kit's own netlist (Error 1605).
proc ::wobbit::paths::stubs {netlist cells} {
    set lines {}
    foreach cell $cells {
        lappend lines ".subckt $cell [join [::wobbit::char::subckt_ports $netlist $cell] { }]" .ends ""
    }
    return [join $lines \n]
}

# The sta script that times the chain on LIBRARY at every slew and load,
# prints each worst arrival at the output and writes its path deck.
proc ::wobbit::paths::sta_script {library folder slews loads} {
    variable root
    set lines [list \
        [list read_liberty $library] \
        [list read_verilog [file join $root sta chain.v]] \
        {link_design chain} \
        {create_clock -name virtual -period 100} \
        {set_input_delay 0 -clock virtual [get_ports in]} \
        {set_output_delay 0 -clock virtual [get_ports out]}]
    set slew_index 0
    foreach slew $slews {
        set load_index 0
        foreach load $loads {
            lappend lines "set_input_transition $slew \[get_ports in\]" "set_load $load \[get_ports out\]"
            foreach edge {rise fall} {
                set name [file join $folder path_${slew_index}_${load_index}_$edge]
                lappend lines \
                    "set ends \[find_timing_paths -${edge}_to \[get_ports out\] -path_delay max\]" \
                    "if {\[llength \$ends\] != 1} { puts \"paths: [llength \$ends] paths\"; exit 1 }" \
                    "set last \[lindex \[get_property \[lindex \$ends 0\] points\] end\]" \
                    "puts \"arrival $edge $slew_index $load_index \[get_property \$last arrival\]\"" \
                    [list write_path_spice -path_args [list -${edge}_to out -path_delay max] \
                        -spice_file $name -lib_subckt_file [file join $folder stubs.sp] \
                        -model_file [file join $folder models.sp] -power VPWR -ground VGND -simulator ngspice]
            }
            incr load_index
        }
        incr slew_index
    }
    return [join $lines \n]
}

# Arrivals in library time units by {edge slew_index load_index}. Any line
# that is neither an arrival nor empty fails the run, warnings included.
proc ::wobbit::paths::arrivals {output count} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^arrival (rise|fall) (\d+) (\d+) (\S+)$} $line -> edge slew load value]
                && [::wobbit::char::is_number $value]} {
            dict set found [list $edge $slew $load] $value
            continue
        }
        error "sta printed '$line'"
    }
    if {[dict size $found] != $count} {
        error "sta gave [dict size $found] arrivals, not $count"
    }
    return $found
}

proc ::wobbit::paths::run_sta {library folder slews loads} {
    file mkdir $folder
    set script [file join $folder sta.tcl]
    ::wobbit::spice::write_text $script [sta_script $library $folder $slews $loads]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta on $library failed: [lindex [split $output \n] end]"
    }
    return [arrivals $output [expr {2 * [llength $slews] * [llength $loads]}]]
}

# PATH DECKS

# write_path_spice's deck made ready for ngspice: the kit's models and cell
# netlist in place of the stubs, the end load as a capacitor, and our own
# transient and measurements. Returns the deck and its edges.
proc ::wobbit::paths::prepare {text facts load} {
    variable net_ohms
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^\* Path from in ([v^]) to out ([v^])$} [lindex $lines 0] -> from to]} {
        error "not a path deck of the chain: '[lindex $lines 0]'"
    }
    set edges [dict create ^ rise v fall]
    set in_edge [dict get $edges $from]
    set out_edge [dict get $edges $to]
    set vdd [dict get $facts voltage]
    set wave {}
    set found [dict create models 0 subckts 0 tran 0 end 0]
    set kept {}
    foreach line $lines {
        switch -regexp -matchvar match -- $line {
            {^\.include ".*models\.sp"$} {
                dict incr found models
                lappend kept [format {.lib "%s" %s} [::wobbit::char::kit_models] [dict get $facts process]] \
                    ".temp [::wobbit::char::number [dict get $facts temperature]]" \
                    ".option method=gear reltol=1e-4"
            }
            {^\.include ".*\.subckt"$} {
                dict incr found subckts
                lappend kept [format {.include "%s"} [::wobbit::char::kit_netlist]]
            }
            {^\.tran } {
                dict incr found tran
            }
            {^\.print } {}
            {^\.end$} {
                dict incr found end
            }
            {^(R\d+ \S+ \S+) 1\.000e-04$} {
                # ngspice 45 stops with "Timestep too small" at the first steps on
                # these 0.1 mOhm links, so they become 1 Ohm: 0.05 ps at 50 fF.
                lappend kept "[lindex $match 1] $net_ohms"
            }
            {^\+([0-9.e+-]+) ([0-9.e+-]+)$} {
                lappend wave [lindex $match 1] [lindex $match 2]
                if {[llength $wave] <= 4} {
                    lappend kept $line
                }
            }
            default {
                lappend kept $line
            }
        }
    }
    dict for {name count} $found {
        if {$count != 1} {
            error "the path deck has $count $name lines, not 1"
        }
    }

    # The input ramp and a last point that only holds its level, which depends
    # on OpenSTA's arrival and is left out so that the kit's decks equal ours
    lassign $wave t0 v0 ramp v1 t2 v2
    set levels [expr {$in_edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}]
    if {[llength $wave] != 6 || $t0 != 0 || $ramp <= 0 || $t2 <= $ramp || $v2 != $v1
            || $v0 != [lindex $levels 0] || $v1 != [lindex $levels 1]} {
        error "the path deck's input source is not a single $in_edge ramp from 0 V or $vdd V: $wave"
    }

    # The window does not rest on OpenSTA's arrival, which is what is judged
    set step [expr {0.999 * min($ramp / 20.0, 1e-12)}]
    set stop [expr {2.0 * $ramp + 4e-9}]
    set in_level [expr {[dict get $facts input_threshold_pct_$in_edge] * $vdd / 100.0}]
    set out_level [expr {[dict get $facts output_threshold_pct_$out_edge] * $vdd / 100.0}]
    set number ::wobbit::char::number
    lappend kept \
        "Cload out 0 [$number [expr {$load * [dict get $facts capacitance_unit]}]]" \
        "" .control "set num_threads=1" \
        "tran [$number $step] [$number $stop] 0 [$number $step]" \
        "meas tran path_delay trig v(in) val=[$number $in_level] $in_edge=1 targ v(out) val=[$number $out_level] $out_edge=1" \
        "meas tran stage1_delay trig v(in) val=[$number $in_level] $in_edge=1 targ v(u1/Y) val=[$number [expr {$vdd / 2.0}]] cross=1" \
        .endc .end
    return [list [join $kept \n]\n $in_edge $out_edge]
}

# Refuses a deck before any simulation: every supply and bulk pin of every
# kit cell must be held by a source at its rail, the end load must be the
# one STA used, and the models and netlist must be the kit's.
proc ::wobbit::paths::check_deck {text facts load} {
    variable supply_pins
    set vdd [dict get $facts voltage]
    set netlist [::wobbit::char::kit_netlist]
    foreach wanted [list [format {.lib "%s" %s} [::wobbit::char::kit_models] [dict get $facts process]] \
            [format {.include "%s"} $netlist]] {
        if {[lsearch -exact [split $text \n] $wanted] < 0} {
            error "the deck lacks '$wanted'"
        }
    }

    set sources [dict create]
    set instances {}
    set scope top
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> scope]} {
            continue
        }
        if {$line eq ".ends"} {
            set scope top
            continue
        }
        if {[regexp -nocase {^v\S* (\S+) 0 ([-+0-9.eE]+)$} $line -> node value]} {
            dict set sources $scope $node $value
        } elseif {[regexp {^x\S+ (.*) (sky130_fd_sc_hd__\S+)$} $line -> nodes cell]} {
            lappend instances [list $scope $cell $nodes]
        }
    }
    if {![llength $instances]} {
        error "the deck holds no cell of the kit"
    }
    foreach instance $instances {
        lassign $instance scope cell nodes
        set ports [::wobbit::char::subckt_ports $netlist $cell]
        if {[llength $ports] != [llength $nodes]} {
            error "$cell in $scope has [llength $nodes] nodes for [llength $ports] ports"
        }
        foreach port $ports node $nodes {
            if {![dict exists $supply_pins $port]} {
                continue
            }
            set level [expr {[dict get $supply_pins $port] eq "vdd" ? $vdd : 0.0}]
            if {![dict exists $sources $scope $node]} {
                error "$cell in $scope has its $port pin on $node, which no source holds"
            }
            if {abs([dict get $sources $scope $node] - $level) > 1e-6} {
                error "$cell in $scope has its $port pin at [dict get $sources $scope $node] V, not $level V"
            }
        }
    }

    set capacitors [regexp -all -inline -line {^C\S* out 0 (\S+)$} $text]
    if {[llength $capacitors] != 2} {
        error "the deck has [expr {[llength $capacitors] / 2}] load capacitors at out, not 1"
    }
    set farads [lindex $capacitors 1]
    set wanted [expr {$load * [dict get $facts capacitance_unit]}]
    if {![::wobbit::char::is_number $farads] || abs($farads - $wanted) > 1e-6 * $wanted} {
        error "the deck's end load is $farads F where STA used $wanted F"
    }
}

# COMPARISON

proc ::wobbit::paths::compare {arrivals delays facts slews loads} {
    variable bound_pct
    set time [dict get $facts time_unit]
    set entries {}
    dict for {key arrival} $arrivals {
        lassign $key edge slew_index load_index
        set direct [expr {[dict get $delays $key] / $time}]
        set error [expr {100.0 * ($arrival - $direct) / $direct}]
        lappend entries [dict create edge $edge slew [lindex $slews $slew_index] load [lindex $loads $load_index] \
            sta $arrival direct $direct error $error ratio [expr {abs($error) / $bound_pct}]]
    }
    return $entries
}

proc ::wobbit::paths::table_lines {title entries} {
    set lines [::wobbit::report::histogram [lmap entry $entries {dict get $entry ratio}] "$title, |error| / 10 %"]
    lappend lines "" [format "  %-5s %8s %8s %12s %12s %9s" edge slew load "STA (ns)" "ngspice (ns)" "error %"]
    foreach entry [lsort -command ::wobbit::paths::order $entries] {
        lappend lines [format "  %-5s %8.4g %8.4g %12.5f %12.5f %+9.2f" [dict get $entry edge] [dict get $entry slew] \
            [dict get $entry load] [dict get $entry sta] [dict get $entry direct] [dict get $entry error]]
    }
    set worst [::wobbit::report::worst $entries ratio]
    lappend lines "" [format "  worst: %s at %.4g ns and %.4g pF, %+.2f %%" [dict get $worst edge] \
        [dict get $worst slew] [dict get $worst load] [dict get $worst error]]
    return $lines
}

proc ::wobbit::paths::order {a b} {
    foreach key {edge slew load} {
        set compared [expr {$key eq "edge" ? [string compare [dict get $b $key] [dict get $a $key]]
            : ([dict get $a $key] < [dict get $b $key] ? -1 : [dict get $a $key] > [dict get $b $key])}]
        if {$compared} {
            return $compared
        }
    }
    return 0
}

# RUN

# The chain's 18 paths on our library and, for reference, on the kit's.
# Returns the report lines and the number of our paths past the bound.
proc ::wobbit::paths::run {library kit_library facts build} {
    variable loads
    set inverter [::wobbit::liberty::child [::wobbit::liberty::read $library] lu_table_template wobbit_inv_1]
    set index [::wobbit::liberty::complex_args $inverter index_1]
    set points [lmap point [split [lindex $index 0] ,] {string trim $point}]
    set slews [list [lindex $points 0] [lindex $points [expr {([llength $points] - 1) / 2}]] [lindex $points end]]

    set folder [file join $build paths]
    set cells [list sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_2 sky130_fd_sc_hd__nor3_1 \
        sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__clkinv_8]
    set results [dict create]
    set jobs {}
    set names [dict create]
    foreach {label path} [list ours $library kit $kit_library] {
        set sta_folder [file join $folder $label]
        file delete -force $sta_folder
        file mkdir $sta_folder
        ::wobbit::spice::write_text [file join $sta_folder stubs.sp] [stubs [::wobbit::char::kit_netlist] $cells]
        ::wobbit::spice::write_text [file join $sta_folder models.sp] "* replaced in every path deck\n"
        set arrivals [run_sta $path $sta_folder $slews $loads]
        dict set results $label arrivals $arrivals
        dict for {key arrival} $arrivals {
            lassign $key edge slew_index load_index
            set file [file join $sta_folder path_${slew_index}_${load_index}_${edge}_1.sp]
            if {![file exists $file]} {
                error "write_path_spice wrote no $file"
            }
            set load [lindex $loads $load_index]
            lassign [prepare [::wobbit::spice::read_text $file] $facts $load] deck
            check_deck $deck $facts $load

            # The kit's decks are the same circuits as ours and run once
            set name [format path_%s_%s_%s_%s $label $slew_index $load_index $edge]
            set key_text [::sha2::sha256 -hex $deck]
            if {![dict exists $names $key_text]} {
                dict set names $key_text $name
                lappend jobs [dict create name $name deck $deck expect {path_delay stage1_delay}]
            }
            dict set results $label decks $key [dict get $names $key_text]
        }
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]

    set lines [list "Six-cell chain at [dict get $facts corner]: OpenSTA arrival at out against ngspice on write_path_spice decks" \
        "paths: worst rise and worst fall at slews $slews ns and loads $loads pF" \
        "bound: 10 % of the ngspice path delay, measured from in to out at the library's thresholds" ""]
    set misses 0
    foreach label {ours kit} title {"our library" "the kit's library, for reference only"} {
        set delays [dict create]
        dict for {key name} [dict get $results $label decks] {
            dict set delays $key [dict get $outputs $name path_delay]
        }
        set entries [compare [dict get $results $label arrivals] $delays $facts $slews $loads]
        lappend lines {*}[table_lines $title $entries] ""
        if {$label eq "ours"} {
            set misses [llength [lmap entry $entries {expr {[dict get $entry ratio] > 1.0 ? 1 : [continue]}}]]
        }
    }
    lappend lines "misses: $misses of our paths past 10 %"
    return [list $lines $misses]
}

proc ::wobbit::paths::main {arguments} {
    variable root
    variable corner
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit paths"
        return 2
    }
    set kit_library [::wobbit::header::kit_library $corner]
    set facts [::wobbit::header::facts [::wobbit::liberty::read $kit_library]]
    set library [file join $root build lib $corner wobbit__$corner.lib]
    if {![file exists $library]} {
        error "no written library at $library; run bin/wobbit build first"
    }
    lassign [run $library $kit_library $facts [file join $root build]] lines misses
    set path [file join $root build reports paths_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "paths: wrote $path"
    return [expr {$misses ? 1 : 0}]
}

package provide wobbit::paths 0.1
