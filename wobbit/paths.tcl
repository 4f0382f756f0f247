package require wobbit::liberty
package require wobbit::header
package require wobbit::char
package require wobbit::spice
package require wobbit::report
package require wobbit::chain

namespace eval ::wobbit::paths {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable loads {0.001 0.01 0.05}    ;# pF at the chain's end
    variable bound_pct 10.0             ;# path bound of the specification
    variable net_ohms 1                 ;# see prepare
    variable supply_pins {VGND 0 VNB 0 VPB vdd VPWR vdd}
    variable chains {chain chain_b chain_c}    ;# netlists sta/NAME.v
    variable margin_cell sky130_fd_sc_hd__a21oi_2
    variable margin_ps 4.0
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

# Every cell of CHAIN, side loads included, in path order
proc ::wobbit::paths::chain_cells {chain} {
    set cells {}
    foreach stage [concat [dict get $chain stages] [dict get $chain sides]] {
        if {[dict get $stage cell] ni $cells} {
            lappend cells [dict get $stage cell]
        }
    }
    return $cells
}

# The sta script that times CHAIN, read from NETLIST, on LIBRARY at every
# slew and load, prints each worst path's arrival at the output and at
# every pin on the way, and writes its path deck.
proc ::wobbit::paths::sta_script {library folder slews loads netlist chain} {
    set input [dict get $chain input]
    set output [dict get $chain output]
    set lines [list \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design [dict get $chain module]] \
        {create_clock -name virtual -period 100} \
        "set_input_delay 0 -clock virtual \[get_ports $input\]" \
        "set_output_delay 0 -clock virtual \[get_ports $output\]"]
    set report {set ends [find_timing_paths -@EDGE@_to [get_ports @OUTPUT@] -path_delay max]
if {[llength $ends] != 1} { puts "paths: [llength $ends] paths"; exit 1 }
set points [get_property [lindex $ends 0] points]
puts "arrival @KEY@ [get_property [lindex $points end] arrival]"
foreach point $points {
    puts "pin @KEY@ [get_property [get_property $point pin] full_name] [$point edge] [get_property $point arrival]"
}}
    set slew_index 0
    foreach slew $slews {
        set load_index 0
        foreach load $loads {
            lappend lines "set_input_transition $slew \[get_ports $input\]" "set_load $load \[get_ports $output\]"
            foreach edge {rise fall} {
                set name [file join $folder path_${slew_index}_${load_index}_$edge]
                lappend lines [string map [list @EDGE@ $edge @KEY@ "$edge $slew_index $load_index" @OUTPUT@ $output] $report] \
                    [list write_path_spice -path_args [list -${edge}_to $output -path_delay max] \
                        -spice_file $name -lib_subckt_file [file join $folder stubs.sp] \
                        -model_file [file join $folder models.sp] -power VPWR -ground VGND -simulator ngspice]
            }
            incr load_index
        }
        incr slew_index
    }
    return [join $lines \n]
}

# The paths that sta printed, by {edge slew_index load_index}, each with its
# arrival at out and its points {pin edge arrival} in path order, in library
# time units. Any other line that is not empty fails the run, warnings
# included.
proc ::wobbit::paths::arrivals {output count} {
    set found [dict create]
    set points [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^arrival (rise|fall) (\d+) (\d+) (\S+)$} $line -> edge slew load value]
                && [::wobbit::char::is_number $value]} {
            set key [list $edge $slew $load]
            if {[dict exists $found $key]} {
                error "sta printed a second arrival for the path $key"
            }
            dict set found $key $value
            continue
        }
        if {[regexp {^pin (rise|fall) (\d+) (\d+) (\S+) ([v^]) (\S+)$} $line -> edge slew load pin transition value]
                && [::wobbit::char::is_number $value]} {
            dict lappend points [list $edge $slew $load] [list $pin [dict get {^ rise v fall} $transition] $value]
            continue
        }
        error "sta printed '$line'"
    }
    if {[dict size $found] != $count} {
        error "sta gave [dict size $found] arrivals, not $count"
    }

    set paths [dict create]
    dict for {key arrival} $found {
        if {![dict exists $points $key]} {
            error "sta gave no pins of the path $key"
        }
        set last [lindex [dict get $points $key] end 2]
        if {$last != $arrival} {
            error "the path $key reaches its last pin at $last, not at its arrival $arrival"
        }
        dict set paths $key [dict create arrival $arrival points [dict get $points $key]]
    }
    foreach key [dict keys $points] {
        if {![dict exists $found $key]} {
            error "sta gave pins but no arrival of the path $key"
        }
    }
    return $paths
}

proc ::wobbit::paths::run_sta {library folder slews loads netlist chain} {
    file mkdir $folder
    set script [file join $folder sta.tcl]
    ::wobbit::spice::write_text $script [sta_script $library $folder $slews $loads $netlist $chain]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta on $library failed: [lindex [split $output \n] end]"
    }
    return [arrivals $output [expr {2 * [llength $slews] * [llength $loads]}]]
}

# PATH DECKS

# write_path_spice's deck of a path through CHAIN made ready for ngspice:
# the kit's models and cell netlist in place of the stubs, the end load as
# a capacitor, and our own transient and measurements. Returns the deck,
# its edges, its stages (see chain_stages) and the names of the values that
# every run must print.
proc ::wobbit::paths::prepare {text facts load chain} {
    variable net_ohms
    set input [dict get $chain input]
    set output [dict get $chain output]
    set lines [split [string trimright $text \n] \n]
    if {![regexp "^\\* Path from [list $input] (\[v^\]) to [list $output] (\[v^\])\$" [lindex $lines 0] -> from to]} {
        error "not a path deck of [dict get $chain module]: '[lindex $lines 0]'"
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
                lappend kept {*}[split [::wobbit::char::models_text [dict get $facts process]] \n] \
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
    set stages [chain_stages $lines $in_edge $out_edge $chain]

    # The window does not rest on OpenSTA's arrival, which is what is judged
    set step [expr {0.999 * min($ramp / 20.0, 1e-12)}]
    set stop [expr {2.0 * $ramp + 4e-9}]
    set in_level [expr {[dict get $facts input_threshold_pct_$in_edge] * $vdd / 100.0}]
    set out_level [expr {[dict get $facts output_threshold_pct_$out_edge] * $vdd / 100.0}]
    set first [lindex [dict get $chain stages] 0]
    set number ::wobbit::char::number
    lappend kept \
        "Cload $output 0 [$number [expr {$load * [dict get $facts capacitance_unit]}]]" \
        "" .control "set num_threads=1" \
        "tran [$number $step] [$number $stop] 0 [$number $step]" \
        "meas tran path_delay trig v($input) val=[$number $in_level] $in_edge=1 targ v($output) val=[$number $out_level] $out_edge=1" \
        "meas tran stage1_delay trig v($input) val=[$number $in_level] $in_edge=1 targ v([dict get $first instance]/[dict get $first output_pin]) val=[$number [expr {$vdd / 2.0}]] cross=1"

    # Crossings at the input, at every stage input and at the output
    set crossings [list $input $in_edge]
    foreach stage $stages {
        lappend crossings [dict get $stage pin] [dict get $stage input_edge]
    }
    lappend crossings [dict get [lindex $stages end] next] $out_edge
    set measures {path_delay stage1_delay}
    foreach {node edge} $crossings {
        set name [crossing $node]
        if {$name in $measures} {
            error "the path deck's nodes give the measurement $name twice"
        }
        lappend measures $name
        set level [expr {[dict get $facts output_threshold_pct_$edge] * $vdd / 100.0}]
        lappend kept "meas tran $name when v($node)=[$number $level] $edge=1"
    }
    lappend kept .endc .end
    return [list [join $kept \n]\n $in_edge $out_edge $stages $measures]
}

# The measurement of the time at which NODE crosses its threshold
proc ::wobbit::paths::crossing {node} {
    return cross_[string tolower [regsub -all {[^A-Za-z0-9]} $node _]]
}

# The cells of a path deck in path order, from its top-level stage
# instances. The first stage is the stub from the input port, and every
# later one holds a kit cell and the stub to the next input pin:
#   xstage1 in u1/A stage1
#   xstage2 u1/A u1/Y u2/A stage2
# Stage K+1 must hold stage K of CHAIN on the same pin. Each stage is a dict
# of instance, cell, pin (its input), next (the next input pin or the
# output), input_edge and edge (its output's), and the edge follows the
# sense of the cell at its ties. OpenSTA's edges are checked against these
# in stage_errors.
#
# write_path_spice places a side load among the load pins of the stage that
# drives its net, so a stage subcircuit may hold more than one kit cell.
# Each extra cell must be a side load of CHAIN on that stage's output, with
# its ties at its own rails and its output on nothing else.
proc ::wobbit::paths::chain_stages {lines in_edge out_edge chain} {
    set scope top
    set instances {}
    set scopes [dict create]
    foreach line $lines {
        if {[regexp {^\.subckt (\S+)} $line -> scope]} {
            dict set scopes $scope [dict create cells {} sources {} links {} text {}]
            continue
        }
        if {$line eq ".ends"} {
            set scope top
            continue
        }
        if {$scope eq "top"} {
            if {[regexp {^xstage} $line]} {
                lappend instances [regexp -all -inline {\S+} $line]
            }
            continue
        }
        set entry [dict get $scopes $scope]
        dict lappend entry text $line
        if {[regexp {^(x\S+) (.*) (sky130_fd_sc_hd__\S+)$} $line -> name nodes cell]} {
            dict lappend entry cells [list $name $cell [regexp -all -inline {\S+} $nodes]]
        } elseif {[regexp -nocase {^v\S* (\S+) 0 ([-+0-9.eE]+)$} $line -> node value]} {
            dict set entry sources $node $value
        } elseif {[regexp {^R\S* (\S+) (\S+) \S+$} $line -> from to]} {
            dict lappend entry links [list $from $to]
        }
        dict set scopes $scope $entry
    }
    if {[llength $instances] < 2} {
        error "the path deck has [llength $instances] stage instances, not a stub and cells"
    }

    set module [dict get $chain module]
    set number 1
    set stages {}
    set edge $in_edge
    set previous [dict get $chain input]
    foreach instance $instances {
        set name [lindex $instance 0]
        set subckt [lindex $instance end]
        set nodes [lrange $instance 1 end-1]
        if {$name ne "xstage$number" || $subckt ne "stage$number"} {
            error "the path deck's stage $number is '[join $instance]'"
        }
        if {[lindex $nodes 0] ne $previous} {
            error "the path deck's $name starts at [lindex $nodes 0], not at $previous"
        }
        if {![dict exists $scopes $subckt]} {
            error "the path deck has no subcircuit $subckt"
        }
        set scope [dict get $scopes $subckt]
        if {$number == 1} {
            if {[llength $nodes] != 2 || [llength [dict get $scope cells]]} {
                error "the path deck's $name is not a stub from $previous: '[join $instance]'"
            }
            set previous [lindex $nodes 1]
            incr number
            continue
        }

        lassign $nodes pin output next
        if {[llength $nodes] != 3 || ![regexp {^([^/]+)/([^/]+)$} $pin -> cell_instance port]
                || ![string match $cell_instance/* $output]} {
            error "the path deck's $name is not a cell and a stub: '[join $instance]'"
        }
        set wanted [lindex [dict get $chain stages] [llength $stages]]
        if {$wanted eq ""} {
            error "the path deck's $name holds $cell_instance, but $module has only [llength $stages] stages"
        }
        if {$cell_instance ne [dict get $wanted instance] || $port ne [dict get $wanted pin]} {
            error "the path deck's $name runs through $pin, where stage [expr {[llength $stages] + 1}] of $module is [dict get $wanted instance]/[dict get $wanted pin]"
        }
        set held [lsearch -all -inline -exact -index 0 [dict get $scope cells] x$cell_instance]
        if {[llength $held] != 1} {
            error "the path deck's $subckt holds [llength $held] cells x$cell_instance, not 1"
        }
        lassign [lindex $held 0] - cell cell_nodes
        if {$cell ne [dict get $wanted cell]} {
            error "the path deck's $subckt holds $cell_instance as $cell, where $module has [dict get $wanted cell]"
        }
        deck_cell $scope $subckt $wanted $cell_nodes [list $pin $output]
        side_loads $scope $subckt $chain $wanted $output

        set input_edge $edge
        set edge [::wobbit::chain::output_edge [dict get $wanted sense] $edge]
        lappend stages [dict create instance $cell_instance cell $cell pin $pin next $next \
            input_edge $input_edge edge $edge]
        set previous $next
        incr number
    }
    if {[llength $stages] != [llength [dict get $chain stages]]} {
        error "the path deck has [llength $stages] cells, where $module has [llength [dict get $chain stages]] stages"
    }
    if {$previous ne [dict get $chain output]} {
        error "the path deck's last stage ends at $previous, not at [dict get $chain output]"
    }
    if {$edge ne $out_edge} {
        error "the path deck's [llength $stages] stages turn $in_edge at [dict get $chain input] into $edge at [dict get $chain output], not $out_edge"
    }
    return $stages
}

# Checks a kit cell of a stage subcircuit against the chain's STAGE or side
# load: the NAMED nodes on their ports, every port on a node of its own
# name, and each tied pin held by a source at the level of the cell's own
# VGND or VPWR source
proc ::wobbit::paths::deck_cell {scope subckt stage cell_nodes named} {
    set instance [dict get $stage instance]
    set cell [dict get $stage cell]
    set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] $cell]
    if {[llength $cell_nodes] != [llength $ports]} {
        error "$cell in the path deck's $subckt has [llength $cell_nodes] nodes for [llength $ports] ports"
    }
    foreach node $named {
        set port [lindex [split $node /] end]
        if {$port ni $ports || [lindex $cell_nodes [lsearch -exact $ports $port]] ne $node} {
            error "$cell in the path deck's $subckt does not have $node on its port $port"
        }
    }
    foreach port $ports node $cell_nodes {
        if {$node ne "$instance/$port"} {
            error "$cell in the path deck's $subckt has $node on its port $port, not $instance/$port"
        }
    }

    set sources [dict get $scope sources]
    dict for {pin level} [dict get $stage ties] {
        set rail [expr {$level ? "VPWR" : "VGND"}]
        foreach node [list $instance/$pin $instance/$rail] {
            if {![dict exists $sources $node]} {
                error "the path deck's $subckt has no source on $node"
            }
        }
        set value [dict get $sources $instance/$pin]
        set wanted [dict get $sources $instance/$rail]
        if {![::wobbit::char::is_number $value] || abs($value - $wanted) > 1e-6} {
            error "the path deck's $subckt holds $instance/$pin at $value V, not at its $rail of $wanted V"
        }
    }
}

# The side loads in a stage subcircuit must be exactly those that CHAIN
# hangs on the output net of STAGE, each linked to the stage's OUTPUT node
# and driving nothing
proc ::wobbit::paths::side_loads {scope subckt chain stage output} {
    set module [dict get $chain module]
    set net [dict get $stage output]
    set wanted {}
    foreach side [dict get $chain sides] {
        if {[dict get $side input] eq $net} {
            dict set wanted x[dict get $side instance] $side
        }
    }
    foreach entry [dict get $scope cells] {
        lassign $entry name cell cell_nodes
        if {$name eq "x[dict get $stage instance]"} {
            continue
        }
        if {![dict exists $wanted $name]} {
            error "the path deck's $subckt holds $name ($cell), which is no side load of $module on $net"
        }
        set side [dict get $wanted $name]
        dict unset wanted $name
        if {$cell ne [dict get $side cell]} {
            error "the path deck's $subckt holds the side load $name as $cell, where $module has [dict get $side cell]"
        }
        set instance [dict get $side instance]
        set taken $instance/[dict get $side pin]
        set driven $instance/[dict get $side output_pin]
        deck_cell $scope $subckt $side $cell_nodes [list $taken $driven]
        if {[list $output $taken] ni [dict get $scope links] && [list $taken $output] ni [dict get $scope links]} {
            error "the path deck's $subckt has no resistor from $output to the side load's $taken"
        }
        set uses 0
        foreach line [dict get $scope text] {
            if {$driven in [regexp -all -inline {\S+} $line]} {
                incr uses
            }
        }
        if {$uses != 1} {
            error "the side load's $driven is on [expr {$uses - 1}] more lines of the path deck's $subckt, where it must drive nothing"
        }
    }
    if {[dict size $wanted]} {
        error "the path deck's $subckt lacks the side load [join [lmap side [dict values $wanted] {dict get $side instance}] {, }] of $net"
    }
}

# Refuses a deck before any simulation: every supply and bulk pin of every
# kit cell must be held by a source at its rail, the end load at OUTPUT must
# be the one STA used, and the models and netlist must be the kit's.
proc ::wobbit::paths::check_deck {text facts load output} {
    variable supply_pins
    set vdd [dict get $facts voltage]
    set netlist [::wobbit::char::kit_netlist]
    foreach wanted [list {*}[split [::wobbit::char::models_text [dict get $facts process]] \n] \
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

    set capacitors [regexp -all -inline -line "^C\\S* [list $output] 0 (\\S+)\$" $text]
    if {[llength $capacitors] != 2} {
        error "the deck has [expr {[llength $capacitors] / 2}] load capacitors at $output, not 1"
    }
    set farads [lindex $capacitors 1]
    set wanted [expr {$load * [dict get $facts capacitance_unit]}]
    if {![::wobbit::char::is_number $farads] || abs($farads - $wanted) > 1e-6 * $wanted} {
        error "the deck's end load is $farads F where STA used $wanted F"
    }
}

# COMPARISON

# Each cell's delay on one path from OpenSTA's POINTS and the ngspice VALUES,
# with its error in ps and in percent. A stage runs from the crossing at its
# input pin to the crossing at the next input pin, so its ngspice delay
# includes the 1 Ohm stub between them (see prepare). The error in percent is
# taken of the delay's size, because a cell driven by a slow ramp can switch
# before its input crosses and have a negative delay.
proc ::wobbit::paths::stage_errors {stages points values time} {
    set arrivals [dict create]
    set index 0
    foreach point $points {
        lassign $point pin edge arrival
        if {[dict exists $arrivals $pin]} {
            error "sta gave the pin $pin twice on one path"
        }
        dict set arrivals $pin [list $index $edge $arrival]
        incr index
    }

    set found {}
    foreach stage $stages {
        set ends {}
        foreach node [list [dict get $stage pin] [dict get $stage next]] \
                edge [list [dict get $stage input_edge] [dict get $stage edge]] {
            if {![dict exists $arrivals $node]} {
                error "sta gave no arrival at $node"
            }
            lassign [dict get $arrivals $node] position sta_edge arrival
            if {$sta_edge ne $edge} {
                error "sta has a $sta_edge at $node where the deck has a $edge"
            }
            set name [crossing $node]
            if {![dict exists $values $name] || ![::wobbit::char::is_number [dict get $values $name]]} {
                error "ngspice gave no crossing at $node ($name)"
            }
            lappend ends $position $arrival [dict get $values $name]
        }
        lassign $ends from_position from_arrival from_time to_position to_arrival to_time
        if {$to_position <= $from_position} {
            error "sta reaches [dict get $stage next] before [dict get $stage pin]"
        }
        set sta [expr {$to_arrival - $from_arrival}]
        set direct [expr {($to_time - $from_time) / $time}]
        if {$direct == 0} {
            error "ngspice has [dict get $stage pin] and [dict get $stage next] cross at the same time"
        }
        lappend found [dict create instance [dict get $stage instance] cell [dict get $stage cell] \
            edge [dict get $stage edge] sta $sta direct $direct \
            difference [expr {($sta - $direct) * $time / 1e-12}] error [expr {100.0 * ($sta - $direct) / abs($direct)}]]
    }
    return $found
}

# The instance of the stage with the largest error in ps, of either sign
proc ::wobbit::paths::largest {stages} {
    set sized [lmap stage $stages {dict set stage size [expr {abs([dict get $stage difference])}]}]
    return [dict get [::wobbit::report::worst $sized size] instance]
}

# Entries of the paths in ARRIVALS against ngspice's DELAYS in seconds, each
# with the stage errors that STAGES holds for it and the stage that carries
# the most
proc ::wobbit::paths::compare {arrivals delays stages facts slews loads} {
    variable bound_pct
    set time [dict get $facts time_unit]
    set entries {}
    dict for {key arrival} $arrivals {
        lassign $key edge slew_index load_index
        set direct [expr {[dict get $delays $key] / $time}]
        set error [expr {100.0 * ($arrival - $direct) / $direct}]
        set path_stages [dict get $stages $key]
        lappend entries [dict create edge $edge slew [lindex $slews $slew_index] load [lindex $loads $load_index] \
            sta $arrival direct $direct error $error ratio [expr {abs($error) / $bound_pct}] \
            stages $path_stages largest [largest $path_stages]]
    }
    return $entries
}

proc ::wobbit::paths::short {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell {}]
}

proc ::wobbit::paths::table_lines {title entries} {
    set lines [::wobbit::report::histogram [lmap entry $entries {dict get $entry ratio}] "$title, |error| / 10 %"]
    lappend lines "" [format "  %-5s %8s %8s %12s %12s %9s  %s" edge slew load "STA (ns)" "ngspice (ns)" "error %" "largest stage error"] \
        [format "      %-5s %-10s %-4s %10s %12s %9s %9s" stage cell edge "STA (ns)" "ngspice (ns)" "error ps" "error %"]
    foreach entry [lsort -command ::wobbit::paths::order $entries] {
        set largest [dict get $entry largest]
        set carrier [lmap stage [dict get $entry stages] {
            expr {[dict get $stage instance] eq $largest ? $stage : [continue]}
        }]
        set carrier [lindex $carrier 0]
        lappend lines [format "  %-5s %8.4g %8.4g %12.5f %12.5f %+9.2f  %s %s, %+.2f ps" [dict get $entry edge] [dict get $entry slew] \
            [dict get $entry load] [dict get $entry sta] [dict get $entry direct] [dict get $entry error] \
            $largest [short [dict get $carrier cell]] [dict get $carrier difference]]
        foreach stage [dict get $entry stages] {
            lappend lines [format "      %-5s %-10s %-4s %10.5f %12.5f %+9.2f %+9.2f" [dict get $stage instance] \
                [short [dict get $stage cell]] [dict get $stage edge] [dict get $stage sta] [dict get $stage direct] \
                [dict get $stage difference] [dict get $stage error]]
        }
    }
    set worst [::wobbit::report::worst $entries ratio]
    lappend lines "" [format "  worst: %s at %.4g ns and %.4g pF, %+.2f %%" [dict get $worst edge] \
        [dict get $worst slew] [dict get $worst load] [dict get $worst error]]
    lappend lines "" {*}[stage_summary $entries]
    return $lines
}

# Range of each stage's error over all paths, and on how many paths it
# carries the largest one
proc ::wobbit::paths::stage_summary {entries} {
    set chain [lmap stage [dict get [lindex $entries 0] stages] {list [dict get $stage instance] [dict get $stage cell]}]
    set differences [dict create]
    set errors [dict create]
    set counts [dict create]
    foreach link $chain {
        dict set counts [lindex $link 0] 0
    }
    foreach entry $entries {
        set found [lmap stage [dict get $entry stages] {list [dict get $stage instance] [dict get $stage cell]}]
        if {$found ne $chain} {
            error "a path has the stages '$found', not those of the first path '$chain'"
        }
        foreach stage [dict get $entry stages] {
            dict lappend differences [dict get $stage instance] [dict get $stage difference]
            dict lappend errors [dict get $stage instance] [dict get $stage error]
        }
        dict incr counts [dict get $entry largest]
    }

    set lines [list "  stage errors over the [llength $entries] paths" \
        [format "  %-5s %-10s %19s %19s  %s" stage cell "error ps" "error %" "largest on"]]
    foreach link $chain {
        lassign $link instance cell
        set values [dict get $differences $instance]
        set shares [dict get $errors $instance]
        lappend lines [format "  %-5s %-10s %+8.2f to %+7.2f %+8.2f to %+7.2f  %d of %d" $instance [short $cell] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
            [tcl::mathfunc::min {*}$shares] [tcl::mathfunc::max {*}$shares] [dict get $counts $instance] [llength $entries]]
    }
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

# MARGIN

# Our paths again with every arrival later by margin_ps for each of the
# chain's margin_cell stages, as if each were that much slower on every
# path. Returns the report line.
proc ::wobbit::paths::margin_line {chain entries time} {
    variable margin_cell
    variable margin_ps
    variable bound_pct
    set found [lmap stage [dict get $chain stages] {
        expr {[dict get $stage cell] eq $margin_cell ? [dict get $stage instance] : [continue]}
    }]
    if {![llength $found]} {
        error "[dict get $chain module] has no [short $margin_cell] stage"
    }
    set shift [expr {[llength $found] * $margin_ps * 1e-12 / $time}]
    set shifted [lmap entry $entries {
        set error [expr {100.0 * ([dict get $entry sta] + $shift - [dict get $entry direct]) / [dict get $entry direct]}]
        dict merge $entry [dict create error $error ratio [expr {abs($error) / $bound_pct}]]
    }]
    set worst [::wobbit::report::worst $shifted ratio]
    set past [llength [lmap entry $shifted {expr {[dict get $entry ratio] > 1.0 ? 1 : [continue]}}]]
    set each [expr {[llength $found] > 1 ? " each" : ""}]
    return [format "  margin: with %s (%s)%s %g ps slower on every path, worst %s at %.4g ns and %.4g pF, %+.2f %%, %d of %d paths past 10 %%" \
        [join $found {, }] [short $margin_cell] $each $margin_ps [dict get $worst edge] [dict get $worst slew] \
        [dict get $worst load] [dict get $worst error] $past [llength $shifted]]
}

# RUN

# The kit's library, read once per path
proc ::wobbit::paths::kit {path} {
    variable kits
    if {![info exists kits] || ![dict exists $kits $path]} {
        dict set kits $path [::wobbit::liberty::read $path]
    }
    return [dict get $kits $path]
}

proc ::wobbit::paths::chain_text {chain} {
    set parts {}
    foreach stage [dict get $chain stages] {
        set part "[dict get $stage instance] [short [dict get $stage cell]] [dict get $stage pin]"
        if {[dict get $stage sense] eq "positive_unate"} {
            append part " (positive unate)"
        }
        lappend parts $part
    }
    foreach side [dict get $chain sides] {
        lappend parts "side load [dict get $side instance] [short [dict get $side cell]] [dict get $side pin] on [dict get $side input]"
    }
    return [join $parts {, }]
}

# Each chain's 18 paths on our library and, for reference, on the kit's,
# with the STA files in build/NAME/CHAIN. Returns the report lines, the
# number of our paths past the bound over all chains, and our entries by
# chain.
proc ::wobbit::paths::run {library kit_library facts build {name paths}} {
    variable root
    variable loads
    variable chains
    set inverter [::wobbit::liberty::child [::wobbit::liberty::read $library] lu_table_template wobbit_inv_1]
    set index [::wobbit::liberty::complex_args $inverter index_1]
    set points [lmap point [split [lindex $index 0] ,] {string trim $point}]
    set slews [list [lindex $points 0] [lindex $points [expr {([llength $points] - 1) / 2}]] [lindex $points end]]
    set kit_dict [kit $kit_library]

    # STA and decks of every chain
    set results [dict create]
    set read [dict create]
    set jobs {}
    set names [dict create]
    foreach chain_name $chains {
        set netlist [file join $root sta $chain_name.v]
        set chain [::wobbit::chain::read_netlist $netlist $kit_dict]
        if {[dict get $chain module] ne $chain_name} {
            error "$netlist holds the module [dict get $chain module], not $chain_name"
        }
        dict set read $chain_name $chain
        foreach label {ours kit} path [list $library $kit_library] {
            set sta_folder [file join $build $name $chain_name $label]
            file delete -force $sta_folder
            file mkdir $sta_folder
            ::wobbit::spice::write_text [file join $sta_folder stubs.sp] \
                [stubs [::wobbit::char::kit_netlist] [chain_cells $chain]]
            ::wobbit::spice::write_text [file join $sta_folder models.sp] "* replaced in every path deck\n"
            set paths [run_sta $path $sta_folder $slews $loads $netlist $chain]
            dict set results $chain_name $label paths $paths
            foreach key [dict keys $paths] {
                lassign $key edge slew_index load_index
                set file [file join $sta_folder path_${slew_index}_${load_index}_${edge}_1.sp]
                if {![file exists $file]} {
                    error "write_path_spice wrote no $file"
                }
                set load [lindex $loads $load_index]
                lassign [prepare [::wobbit::spice::read_text $file] $facts $load $chain] deck - - stages measures
                check_deck $deck $facts $load [dict get $chain output]
                dict set results $chain_name $label stages $key $stages

                # The kit's decks are the same circuits as ours and run once
                set job_name [format path_%s_%s_%s_%s_%s $chain_name $label $slew_index $load_index $edge]
                set key_text [::sha2::sha256 -hex $deck]
                if {![dict exists $names $key_text]} {
                    dict set names $key_text $job_name
                    lappend jobs [dict create name $job_name deck $deck expect $measures]
                }
                dict set results $chain_name $label decks $key [dict get $names $key_text]
            }
        }
    }
    return [judge $read $results [::wobbit::spice::run_jobs $jobs $build] $facts $slews]
}

# The report of every chain of CHAINS (name to chain) from the STA and deck
# RESULTS of run and the ngspice OUTPUTS by job name. Returns the report
# lines, the number of our paths past the bound over all chains, and our
# entries by chain.
proc ::wobbit::paths::judge {chains results outputs facts slews} {
    variable loads
    set lines [list "Chains at [dict get $facts corner]: OpenSTA arrival at out against ngspice on write_path_spice decks" \
        "paths: worst rise and worst fall of each chain at slews $slews ns and loads $loads pF" \
        "bound: 10 % of the ngspice path delay, measured from in to out at the library's thresholds" \
        "stages: each cell from the crossing at its input pin to the crossing at the next input pin, the 1 Ohm stub included," \
        "        at the output threshold of each edge, and the largest stage error is the largest in ps of either sign" \
        "margin: our paths again with every arrival later by the given step, as if that stage were slower" ""]
    set time [dict get $facts time_unit]
    set misses 0
    set ours [dict create]
    set counts {}
    dict for {chain_name chain} $chains {
        lappend lines "== $chain_name (sta/$chain_name.v): [chain_text $chain]" ""
        foreach label {ours kit} title {"our library" "the kit's library, for reference only"} {
            set arrivals [dict create]
            set delays [dict create]
            set stages [dict create]
            dict for {key job_name} [dict get $results $chain_name $label decks] {
                set path [dict get $results $chain_name $label paths $key]
                set values [dict get $outputs $job_name]
                dict set arrivals $key [dict get $path arrival]
                dict set delays $key [dict get $values path_delay]
                dict set stages $key [stage_errors [dict get $results $chain_name $label stages $key] \
                    [dict get $path points] $values $time]
            }
            set entries [compare $arrivals $delays $stages $facts $slews $loads]
            lappend lines {*}[table_lines "$chain_name, $title" $entries] ""
            if {$label eq "ours"} {
                set count [llength [lmap entry $entries {expr {[dict get $entry ratio] > 1.0 ? 1 : [continue]}}]]
                incr misses $count
                lappend counts "$chain_name $count of [llength $entries]"
                dict set ours $chain_name $entries
                lappend lines [margin_line $chain $entries $time] ""
            }
        }
        lappend lines "misses: $count of our $chain_name paths past 10 %" ""
    }
    lappend lines "misses: [join $counts {, }] of our paths past 10 %"
    return [list $lines $misses $ours]
}

proc ::wobbit::paths::main {arguments} {
    variable root
    variable corner
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit paths"
        return 2
    }
    set kit_library [::wobbit::header::kit_library $corner]
    set facts [::wobbit::header::facts [kit $kit_library]]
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
