package require wobbit::liberty
package require wobbit::header
package require wobbit::spice
package require wobbit::char

namespace eval ::wobbit::pincap {
    variable definitions {full_swing half_swing reference_driver fitted}
    variable reference sky130_fd_sc_hd__inv_1
    variable ladder_smallest 0.25e-15   ;# F
    variable ladder_octaves 8
    variable ladder_steps 16            ;# capacitors per octave
}

# WIRING

# The first arc-state of PIN, which sets the levels of the other inputs
proc ::wobbit::pincap::pin_state {cell_interface pin} {
    foreach state [dict get $cell_interface states] {
        if {[dict get $state pin] eq $pin} {
            return $state
        }
    }
    error "input $pin of [dict get $cell_interface name] has no arc"
}

# An instance line with the signal pins on NODES (pin -> node) and the
# supplies on the rails
proc ::wobbit::pincap::instance_line {name cell_interface ports nodes} {
    set wired {}
    foreach port $ports node [::wobbit::char::port_nodes $cell_interface $ports] {
        if {[dict exists $nodes $port]} {
            lappend wired [dict get $nodes $port]
        } elseif {$node in {vpwr 0}} {
            lappend wired $node
        } else {
            error "pin $port of [dict get $cell_interface name] is left open in $name"
        }
    }
    return "$name [join $wired { }] [dict get $cell_interface name]"
}

# Signal nodes of the cell for one pin: the pin on NODE, the other inputs
# tied by the pin's first arc-state, the output on OUTPUT
proc ::wobbit::pincap::cell_nodes {cell_interface pin node output} {
    set state [pin_state $cell_interface $pin]
    set nodes [dict create $pin $node [dict get $cell_interface output] $output]
    dict for {side level} [dict get $state side] {
        dict set nodes $side [expr {$level ? "vpwr" : "0"}]
    }
    return $nodes
}

proc ::wobbit::pincap::node {pin} {
    return [string tolower $pin]
}

# For every input: the cell on an ideal source (vs_PIN) and the cell on the
# reference driver (vr_PIN into Xr_PIN), each output on LOAD farads
proc ::wobbit::pincap::cell_circuits {cell_interface reference load} {
    set cell [dict get $cell_interface name]
    set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] $cell]
    set reference_ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] [dict get $reference name]]
    set state [lindex [dict get $reference states] 0]
    set lines {}
    foreach pin [dict get $cell_interface inputs] {
        set name [node $pin]
        lappend lines "* $pin" \
            "vs_$name s_$name 0 pwl(0 0 1 0)" \
            [instance_line Xs_$name $cell_interface $ports [cell_nodes $cell_interface $pin s_$name s_${name}_y]] \
            "Cs_$name s_${name}_y 0 [::wobbit::char::number $load]" \
            "vr_$name r_${name}_in 0 pwl(0 0 1 0)" \
            [instance_line Xr_$name $reference $reference_ports \
                [dict create [dict get $state pin] r_${name}_in [dict get $reference output] r_$name]] \
            [instance_line Xd_$name $cell_interface $ports [cell_nodes $cell_interface $pin r_$name r_${name}_y]] \
            "Cd_$name r_${name}_y 0 [::wobbit::char::number $load]"
    }
    return $lines
}

# WAVES AND MEASUREMENTS

# A single edge from the DC state before it, or a flat level
proc ::wobbit::pincap::wave {edge vdd start ramp stop} {
    switch -- $edge {
        rise { set wave [list 0 0 $start 0 [expr {$start + $ramp}] $vdd $stop $vdd] }
        fall { set wave [list 0 $vdd $start $vdd [expr {$start + $ramp}] 0 $stop 0] }
        low { set wave [list 0 0 $stop 0] }
        default { error "unknown edge $edge" }
    }
    return [lmap value $wave {::wobbit::char::number $value}]
}

proc ::wobbit::pincap::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# Alter a source or capacitor, print it back and drop the vector
proc ::wobbit::pincap::alter_lines {tag device parameter value} {
    set vector ${tag}_$device
    return [list "alter @$device\[$parameter\] = $value" "let $vector = @$device\[$parameter\]" \
        "echo readback $vector \$&$vector" "unlet $vector"]
}

# Driver delay from the input at its input threshold to the output at its
# output threshold, for an output EDGE
proc ::wobbit::pincap::delay_measure {facts name from to edge} {
    set vdd [dict get $facts voltage]
    set input [opposite $edge]
    set in [expr {[dict get $facts input_threshold_pct_$input] * $vdd / 100.0}]
    set out [expr {[dict get $facts output_threshold_pct_$edge] * $vdd / 100.0}]
    return "meas tran $name trig v($from) val=[::wobbit::char::number $in] $input=1 targ v($to) val=[::wobbit::char::number $out] $edge=1"
}

# Charge of SOURCE over the whole window and up to the input threshold
proc ::wobbit::pincap::charge_measures {tag source start crossing end} {
    set number ::wobbit::char::number
    return [list "meas tran ${tag}_full integ i($source) from=[$number $start] to=[$number $end]" \
        "meas tran ${tag}_half integ i($source) from=[$number $start] to=[$number $crossing]"]
}

# Times of one transient: the edge starts at 50 ps and the window after it
# holds the slower of the two circuits with room to spare
proc ::wobbit::pincap::timing {facts ramp load max_load} {
    set start 50e-12
    set stop [expr {$start + 2.0 * [::wobbit::char::window $facts $ramp $load $max_load]}]
    set step [expr {0.999 * min($ramp / 20.0, 1e-12)}]
    return [dict create start $start stop $stop step $step end [expr {$stop - 2.0 * $step}]]
}

proc ::wobbit::pincap::run_text {tag label alters times measures} {
    set number ::wobbit::char::number
    return [::wobbit::spice::render [::wobbit::spice::template pin_cap_run.sp] [dict create \
        TAG $tag LABEL $label ALTERS [join $alters \n] STEP [$number [dict get $times step]] \
        STOP [$number [dict get $times stop]] MEASURES [join $measures \n]]]
}

proc ::wobbit::pincap::session_text {facts name circuits runs} {
    set number ::wobbit::char::number
    return [::wobbit::spice::render [::wobbit::spice::template pin_cap.sp] [dict create \
        TITLE "wobbit $name" MODELS [::wobbit::char::models_text [dict get $facts process]] \
        NETLIST [::wobbit::char::kit_netlist] TEMPERATURE [$number [dict get $facts temperature]] \
        VDD [$number [dict get $facts voltage]] CIRCUITS [join $circuits \n] RUNS [join $runs \n]]]
}

# Level of the output of a pin's first arc-state with the pin at LEVEL
proc ::wobbit::pincap::output_level {cell_interface pin level vdd} {
    set sense [dict get [pin_state $cell_interface $pin] sense]
    set high [expr {$sense eq "positive_unate" ? $level : !$level}]
    return [expr {$high ? $vdd : 0.0}]
}

# SESSIONS

# The session of one cell: both edges of every input, each in a transient of
# its own from its DC state. Returns the job and what its values must show.
proc ::wobbit::pincap::cell_job {facts cell_interface reference grid reference_grid session} {
    set vdd [dict get $facts voltage]
    set time [dict get $facts time_unit]
    set capacitance [dict get $facts capacitance_unit]
    set slew [expr {[::wobbit::char::geometric_middle [dict get $grid slew]] * $time}]
    set reference_slew [expr {[::wobbit::char::geometric_middle [dict get $reference_grid slew]] * $time}]
    set load [expr {[::wobbit::char::geometric_middle [dict get $grid load]] * $capacitance}]
    set max_load [expr {[lindex [dict get $grid load] end] * $capacitance}]
    set inputs [dict get $cell_interface inputs]

    set runs {}
    set checks {}
    set expect {}
    foreach pin $inputs {
        foreach edge {rise fall} {
            set tag [node $pin]_$edge
            set ramp [::wobbit::header::full_ramp $facts $slew $edge]
            set reference_ramp [::wobbit::header::full_ramp $facts $reference_slew [opposite $edge]]
            set times [timing $facts [expr {max($ramp, $reference_ramp)}] $load $max_load]
            set start [dict get $times start]
            set stop [dict get $times stop]

            set alters {}
            set waves [dict create]
            foreach other $inputs {
                set name [node $other]
                if {$other eq $pin} {
                    dict set waves vs_$name [wave $edge $vdd $start $ramp $stop]
                    dict set waves vr_$name [wave [opposite $edge] $vdd $start $reference_ramp $stop]
                } else {
                    dict set waves vs_$name [wave low $vdd $start $ramp $stop]
                    dict set waves vr_$name [wave low $vdd $start $ramp $stop]
                }
            }
            dict for {source points} $waves {
                lappend alters {*}[alter_lines $tag $source pwl "\[ $points \]"]
            }

            # Charge to the input threshold over the swing to it
            set pct [dict get $facts input_threshold_pct_$edge]
            set share [expr {$edge eq "rise" ? $pct / 100.0 : 1.0 - $pct / 100.0}]
            set crossing [expr {$start + $share * $ramp}]
            set name [node $pin]
            set number ::wobbit::char::number
            set end [dict get $times end]
            set measures [list {*}[charge_measures $tag vs_$name $start $crossing $end] \
                [delay_measure $facts ${tag}_delay r_${name}_in r_$name $edge] \
                "meas tran ${tag}_source_start find v(s_${name}_y) at=[$number $start]" \
                "meas tran ${tag}_source_end find v(s_${name}_y) at=[$number $end]" \
                "meas tran ${tag}_driven_start find v(r_${name}_y) at=[$number $start]" \
                "meas tran ${tag}_driven_end find v(r_${name}_y) at=[$number $end]" \
                "meas tran ${tag}_pin_end find v(r_$name) at=[$number $end]"]
            lappend runs [run_text $tag "$pin $edge, $name on an ideal ramp and on the reference driver" $alters $times $measures]

            set before [expr {$edge eq "rise" ? 0 : 1}]
            set levels [dict create \
                source_start [output_level $cell_interface $pin $before $vdd] \
                source_end [output_level $cell_interface $pin [expr {!$before}] $vdd] \
                driven_start [output_level $cell_interface $pin $before $vdd] \
                driven_end [output_level $cell_interface $pin [expr {!$before}] $vdd] \
                pin_end [expr {$before ? 0.0 : $vdd}]]
            lappend checks [dict create tag $tag pin $pin edge $edge waves $waves levels $levels \
                swing [expr {$share * $vdd}]]
            foreach measure {full half delay} {
                lappend expect ${tag}_$measure
            }
            foreach level [dict keys $levels] {
                lappend expect ${tag}_$level
            }
        }
    }
    set circuits [cell_circuits $cell_interface $reference $load]
    set description [dict create name $session cell [dict get $cell_interface name] vdd $vdd runs $checks]
    set job [dict create name $session deck [session_text $facts $session $circuits $runs] expect $expect \
        check [list ::wobbit::pincap::cell_results $description]]
    return [list $job $description]
}

# REFERENCE DRIVER INTO CAPACITORS

# OCTAVES octaves of capacitors from SMALLEST, STEPS to an octave
proc ::wobbit::pincap::geometric {smallest octaves steps} {
    set values {}
    for {set index 0} {$index <= $octaves * $steps} {incr index} {
        lappend values [expr {$smallest * pow(2.0, double($index) / $steps)}]
    }
    return $values
}

# Capacitors of the reference session in farads, 16 to an octave
proc ::wobbit::pincap::ladder {} {
    variable ladder_smallest
    variable ladder_octaves
    variable ladder_steps
    return [geometric $ladder_smallest $ladder_octaves $ladder_steps]
}

# The reference driver into every capacitor of the ladder, or of LOADS in
# farads, both output edges
proc ::wobbit::pincap::reference_job {facts reference reference_grid session {loads ""}} {
    if {$loads eq ""} {
        set loads [ladder]
    }
    set vdd [dict get $facts voltage]
    set time [dict get $facts time_unit]
    set slew [expr {[::wobbit::char::geometric_middle [dict get $reference_grid slew]] * $time}]
    set max_load [expr {[lindex [dict get $reference_grid load] end] * [dict get $facts capacitance_unit]}]
    set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] [dict get $reference name]]
    set state [lindex [dict get $reference states] 0]
    set circuits [list "vref ref_in 0 pwl(0 0 1 0)" \
        [instance_line Xref $reference $ports [dict create [dict get $state pin] ref_in [dict get $reference output] ref_out]] \
        "Cref ref_out 0 1f"]

    set runs {}
    set checks {}
    set expect {}
    foreach edge {rise fall} {
        set ramp [::wobbit::header::full_ramp $facts $slew [opposite $edge]]
        set index 0
        foreach capacitance $loads {
            set tag l${index}_$edge
            set times [timing $facts $ramp $capacitance $max_load]
            set points [wave [opposite $edge] $vdd [dict get $times start] $ramp [dict get $times stop]]
            set load [::wobbit::char::number $capacitance]
            set alters [concat [alter_lines $tag cref capacitance $load] [alter_lines $tag vref pwl "\[ $points \]"]]
            set measures [list [delay_measure $facts ${tag}_delay ref_in ref_out $edge] \
                "meas tran ${tag}_end find v(ref_out) at=[::wobbit::char::number [dict get $times end]]"]
            lappend runs [run_text $tag "reference driver output $edge into $load F" $alters $times $measures]
            lappend checks [dict create tag $tag edge $edge load $load waves [dict create vref $points] \
                level [expr {$edge eq "rise" ? $vdd : 0.0}]]
            lappend expect ${tag}_delay ${tag}_end ${tag}_cref ${tag}_vref
            incr index
        }
    }
    set description [dict create name $session cell [dict get $reference name] vdd $vdd runs $checks]
    set job [dict create name $session deck [session_text $facts $session $circuits $runs] expect $expect \
        check [list ::wobbit::pincap::reference_results $description]]
    return [list $job $description]
}

# RESULTS

proc ::wobbit::pincap::value {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name"
    }
    set value [dict get $values $name]
    if {![::wobbit::char::is_number $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

proc ::wobbit::pincap::check_readbacks {values tag waves} {
    dict for {device wanted} $waves {
        if {![dict exists $values ${tag}_$device]} {
            error "no read-back of $device in $tag"
        }
        set got [dict get $values ${tag}_$device]
        if {![::wobbit::char::same_numbers $got $wanted]} {
            error "$tag: $device reads back as '$got', not '$wanted'"
        }
    }
}

# Charge that the source moved into the pin over an edge. ngspice counts a
# source's current from its positive node through the source, so a rising
# edge that charges the pin integrates to a negative value.
proc ::wobbit::pincap::charge {integral edge} {
    switch -- $edge {
        rise { set moved [expr {-$integral}] }
        fall { set moved $integral }
        default { error "unknown edge $edge" }
    }
    if {$moved <= 0} {
        error "the source moved [format %.4g $moved] C into the pin over a $edge edge, which is not a charge of that edge"
    }
    return $moved
}

# PIN -> EDGE -> {full_swing C half_swing C delay S} of one cell's session
proc ::wobbit::pincap::cell_results {description values} {
    set vdd [dict get $description vdd]
    set found [dict create]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        set edge [dict get $run edge]
        check_readbacks $values $tag [dict get $run waves]
        dict for {name level} [dict get $run levels] {
            set got [value $values ${tag}_$name]
            if {abs($got - $level) > 0.01 * $vdd} {
                error "$tag: $name is at $got V, not within 1 % of $level V"
            }
        }
        set full [expr {[charge [value $values ${tag}_full] $edge] / $vdd}]
        set half [expr {[charge [value $values ${tag}_half] $edge] / [dict get $run swing]}]
        set delay [value $values ${tag}_delay]
        if {$delay <= 0} {
            error "$tag: the reference driver's delay into the pin is $delay s"
        }
        dict set found [dict get $run pin] $edge [dict create full_swing $full half_swing $half delay $delay]
    }
    return $found
}

# EDGE -> list of {capacitance delay} of the reference session, in F and s
proc ::wobbit::pincap::reference_results {description values} {
    set vdd [dict get $description vdd]
    set found [dict create rise {} fall {}]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        check_readbacks $values $tag [dict merge [dict get $run waves] [dict create cref [dict get $run load]]]
        set end [value $values ${tag}_end]
        if {abs($end - [dict get $run level]) > 0.01 * $vdd} {
            error "$tag: the reference driver's output ends at $end V, not within 1 % of [dict get $run level] V"
        }
        set delay [value $values ${tag}_delay]
        dict lappend found [dict get $run edge] [list [dict get $run load] $delay]
    }
    return $found
}

# The capacitance into which the reference driver has DELAY, linear between
# the two capacitors of the ladder that bracket it. The delay must grow with
# the load over the whole ladder, and a delay outside it is refused.
proc ::wobbit::pincap::matching_load {ladder delay} {
    if {[llength $ladder] < 2} {
        error "the reference ladder has [llength $ladder] points"
    }
    if {![::wobbit::char::is_number $delay]} {
        error "delay '$delay' is not a number"
    }
    foreach point $ladder {
        foreach value $point {
            if {![::wobbit::char::is_number $value]} {
                error "reference ladder point '$point' is not a pair of numbers"
            }
        }
    }
    foreach lower [lrange $ladder 0 end-1] upper [lrange $ladder 1 end] {
        lassign $lower c0 d0
        lassign $upper c1 d1
        if {$c1 <= $c0 || $d1 <= $d0} {
            error "the reference driver's delay does not grow with load between [format %.4g $c0] and [format %.4g $c1] F"
        }
    }
    foreach lower [lrange $ladder 0 end-1] upper [lrange $ladder 1 end] {
        lassign $lower c0 d0
        lassign $upper c1 d1
        if {$delay >= $d0 && $delay <= $d1} {
            return [expr {$c0 + ($delay - $d0) * ($c1 - $c0) / ($d1 - $d0)}]
        }
    }
    lassign [lindex $ladder 0] c0 d0
    lassign [lindex $ladder end] c1 d1
    error [format "delay %.4g s lies outside the reference ladder (%.4g s at %.4g F to %.4g s at %.4g F)" $delay $d0 $c0 $d1 $c1]
}

# PIN -> DEFINITION -> {rise R fall F} in library units
proc ::wobbit::pincap::candidates_of {facts measured ladder} {
    set unit [dict get $facts capacitance_unit]
    set found [dict create]
    dict for {pin edges} $measured {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "pin $pin has no $edge edge"
            }
            set entry [dict get $edges $edge]
            dict set found $pin full_swing $edge [expr {[dict get $entry full_swing] / $unit}]
            dict set found $pin half_swing $edge [expr {[dict get $entry half_swing] / $unit}]
            dict set found $pin reference_driver $edge \
                [expr {[matching_load [dict get $ladder $edge] [dict get $entry delay]] / $unit}]
        }
    }
    return $found
}

# JOBS OF A BUILD

# Jobs of the reference session and of one session per cell. REQUESTS are
# {cell_interface grid}, REFERENCE {cell_interface grid} of the driver.
proc ::wobbit::pincap::prepare {facts requests reference} {
    lassign $reference reference_interface reference_grid
    set corner [dict get $facts corner]
    set short [string map {sky130_fd_sc_hd__ ""} [dict get $reference_interface name]]
    lassign [reference_job $facts $reference_interface $reference_grid ${short}_${corner}_pincap_reference] job description
    set jobs [list $job]
    set reading [dict create reference $description cells {}]
    foreach request $requests {
        lassign $request cell_interface grid
        set cell [dict get $cell_interface name]
        set name [string map {sky130_fd_sc_hd__ ""} $cell]_${corner}_pincap
        lassign [cell_job $facts $cell_interface $reference_interface $grid $reference_grid $name] job description
        lappend jobs $job
        dict lappend reading cells [list $cell $description]
    }
    return [list $jobs $reading]
}

# CELL -> PIN -> DEFINITION -> {rise R fall F} from the outputs of the jobs
proc ::wobbit::pincap::collect {facts reading outputs} {
    set description [dict get $reading reference]
    set values [dict get $outputs [dict get $description name]]
    set ladder [reference_results $description $values]
    ::wobbit::char::account [dict get $description cell] pincap_reference [llength [dict get $description runs]] $values
    set found [dict create]
    foreach entry [dict get $reading cells] {
        lassign $entry cell description
        set values [dict get $outputs [dict get $description name]]
        ::wobbit::char::account $cell pincap [llength [dict get $description runs]] $values
        dict set found $cell [candidates_of $facts [cell_results $description $values] $ladder]
    }
    return $found
}

# CANDIDATE FILES

# Lines "PIN DEFINITION RISE FALL" in pF, one per pin and definition
proc ::wobbit::pincap::candidate_text {cell corner candidates} {
    variable definitions
    set lines [list "# Pin capacitance of $cell at $corner by each candidate definition, in pF" \
        "# pin definition rise_capacitance fall_capacitance"]
    dict for {pin entries} $candidates {
        foreach definition $definitions {
            set entry [dict get $entries $definition]
            lappend lines [format "%s %s %s %s" $pin $definition \
                [::wobbit::liberty::number [dict get $entry rise]] [::wobbit::liberty::number [dict get $entry fall]]]
        }
    }
    return [join $lines \n]\n
}

# PIN -> DEFINITION -> {rise R fall F} from a candidate file. Every pin must
# give every definition once, as a positive number.
proc ::wobbit::pincap::read_candidates {path} {
    variable definitions
    if {![file readable $path]} {
        error "capacitance candidates $path are missing"
    }
    set found [dict create]
    foreach row [::wobbit::spice::table_rows $path 4] {
        lassign $row number fields
        lassign $fields pin definition rise fall
        if {$definition ni $definitions} {
            error "$path line $number: '$definition' is not one of $definitions"
        }
        foreach value [list $rise $fall] {
            if {![::wobbit::char::is_number $value] || $value <= 0} {
                error "$path line $number: '$value' is not a positive number"
            }
        }
        if {[dict exists $found $pin $definition]} {
            error "$path line $number: $pin $definition is given twice"
        }
        dict set found $pin $definition [dict create rise $rise fall $fall]
    }
    if {![dict size $found]} {
        error "$path holds no capacitance"
    }
    dict for {pin entries} $found {
        foreach definition $definitions {
            if {![dict exists $entries $definition]} {
                error "$path: pin $pin has no $definition capacitance"
            }
        }
    }
    return $found
}

proc ::wobbit::pincap::candidate_path {build corner cell} {
    return [file join $build char $corner $cell.cap]
}

# DEFINITION -> CELL -> PIN -> {rise R fall F} for CELLS
proc ::wobbit::pincap::candidates {build corner cells} {
    set found [dict create]
    foreach cell $cells {
        dict for {pin entries} [read_candidates [candidate_path $build $corner $cell]] {
            dict for {definition entry} $entries {
                dict set found $definition $cell $pin $entry
            }
        }
    }
    return $found
}

# LIBRARIES BY DEFINITION

# LIBRARY with the capacitance of every input of CANDIDATES (CELL -> PIN ->
# {rise R fall F}) replaced, as the characteriser writes it
proc ::wobbit::pincap::with_capacitance {library candidates} {
    set cells {}
    foreach cell_group [::wobbit::liberty::children $library cell] {
        set cell [::wobbit::liberty::name $cell_group]
        if {![dict exists $candidates $cell]} {
            error "no capacitance of cell $cell"
        }
        dict for {pin edges} [dict get $candidates $cell] {
            set pin_group [::wobbit::liberty::child $cell_group pin $pin]
            dict for {attribute value} [::wobbit::char::capacitance_attributes $edges] {
                set pin_group [::wobbit::liberty::set_attribute $pin_group $attribute $value]
            }
            set cell_group [::wobbit::liberty::set_child $cell_group $pin_group]
        }
        lappend cells $cell_group
    }
    return [::wobbit::liberty::replace_children $library cell $cells]
}

package provide wobbit::pincap 0.1
