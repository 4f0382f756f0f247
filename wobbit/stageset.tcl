package require wobbit::header
package require wobbit::spice
package require wobbit::char
package require wobbit::pincap
package require wobbit::chain

namespace eval ::wobbit::stageset {
    variable end_loads {1e-15 50e-15}  ;# F behind the receiving cell
    variable smallest 1e-15            ;# F, first rung of the ladder
    variable octaves 5
    variable steps 3                   ;# rungs per octave
    variable interpolation 1e-3        ;# largest move of a value by interpolation, share
    variable small 40e-12              ;# s, a value below it is held to its share of this
    variable bound_pct 5.0
    variable bound_ps 2.0
    variable start 50e-12              ;# s, input edge after the operating point
    variable strength_rungs {3 12}     ;# rungs (2 and 16 fF) of the drive slope
    variable largest_pin 24e-15        ;# F, sets the window of the real runs
    variable iterations 60             ;# bisections of the best capacitance
}

proc ::wobbit::stageset::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

# LADDER

# Capacitors of every ladder in farads
proc ::wobbit::stageset::rungs {} {
    variable smallest
    variable octaves
    variable steps
    return [::wobbit::pincap::geometric $smallest $octaves $steps]
}

# The cubic through the four rungs from FIRST at CAPACITANCE
proc ::wobbit::stageset::cubic {rungs values first capacitance} {
    set sum 0.0
    for {set i $first} {$i < $first + 4} {incr i} {
        set term [lindex $values $i]
        for {set j $first} {$j < $first + 4} {incr j} {
            if {$j != $i} {
                set term [expr {$term * ($capacitance - [lindex $rungs $j]) / ([lindex $rungs $i] - [lindex $rungs $j])}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Delay or transition at CAPACITANCE, by the cubic through the two rungs
# that bracket it and one more on each side (two on one side at the ends
# of the ladder). A value outside the ladder is refused.
proc ::wobbit::stageset::interpolate {rungs values capacitance} {
    if {[llength $rungs] < 4 || [llength $values] != [llength $rungs]} {
        error "a ladder of [llength $rungs] rungs and [llength $values] values"
    }
    if {![::wobbit::char::is_number $capacitance]} {
        error "capacitance '$capacitance' is not a number"
    }
    if {$capacitance < [lindex $rungs 0] || $capacitance > [lindex $rungs end]} {
        error [format "%.4g F lies outside the ladder (%.4g to %.4g F)" $capacitance [lindex $rungs 0] [lindex $rungs end]]
    }
    set last [expr {[llength $rungs] - 1}]
    for {set index 1} {$index < $last && $capacitance > [lindex $rungs $index]} {incr index} {}
    set first [expr {min(max($index - 2, 0), $last - 3)}]
    return [cubic $rungs $values $first $capacitance]
}

# Every value must grow with the capacitor, and interpolation must move
# none by more than the share INTERPOLATION of its size, or of SMALL for a
# delay near zero. The error at each inner rung is taken from the cubic
# through its four nearest neighbours, which spans twice the interval and
# so errs some seven times more than the interpolation does in the middle
# of the ladder and four times at its ends. A quarter of it is counted.
# Returns the largest share.
proc ::wobbit::stageset::fineness {rungs values label} {
    variable interpolation
    variable small
    if {[llength $rungs] < 5 || [llength $values] != [llength $rungs]} {
        error "$label: a ladder of [llength $rungs] rungs and [llength $values] values"
    }
    foreach value $values {
        if {![::wobbit::char::is_number $value]} {
            error "$label: '$value' is not a number"
        }
    }
    foreach c0 [lrange $rungs 0 end-1] c1 [lrange $rungs 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v1 <= $v0} {
            error [format "%s: %.4g s at %.4g F does not grow from %.4g s at %.4g F" $label $v1 $c1 $v0 $c0]
        }
    }
    set last [expr {[llength $rungs] - 1}]
    set largest 0.0
    for {set index 1} {$index < $last} {incr index} {
        set neighbours [lmap i [list [expr {$index - 2}] [expr {$index - 1}] [expr {$index + 1}] [expr {$index + 2}]] {
            expr {$i < 0 ? [continue] : $i > $last ? [continue] : $i}
        }]
        if {[llength $neighbours] < 4} {
            set neighbours [expr {$index < 2 ? [list 0 2 3 4] : [list [expr {$last - 4}] [expr {$last - 3}] [expr {$last - 2}] $last]}]
        }
        set estimate [cubic [lmap i $neighbours {lindex $rungs $i}] [lmap i $neighbours {lindex $values $i}] 0 [lindex $rungs $index]]
        set value [lindex $values $index]
        set moved [expr {abs($value - $estimate) / 4.0 / max(abs($value), $small)}]
        if {$moved > $interpolation} {
            error [format "%s: interpolation near %.4g F moves the value by %.3g %%, more than %.3g %%" \
                $label [lindex $rungs $index] [expr {100.0 * $moved}] [expr {100.0 * $interpolation}]]
        }
        set largest [expr {max($largest, $moved)}]
    }
    return $largest
}

# MINIMAX

# Our bound on a stage whose value into the real pin is REAL seconds
proc ::wobbit::stageset::bound {real} {
    variable bound_pct
    variable bound_ps
    return [expr {max($bound_pct / 100.0 * abs($real), $bound_ps * 1e-12)}]
}

# One entry's error at the capacitor CAPACITANCE in units of its bound, of
# QUANTITY delay or transition
proc ::wobbit::stageset::error_at {rungs entry quantity capacitance} {
    set real [dict get $entry real_$quantity]
    set value [interpolate $rungs [dict get $entry ${quantity}s] $capacitance]
    return [expr {($value - $real) / [bound $real]}]
}

# Greatest and least signed error of ENTRIES at CAPACITANCE, each
# {error entry-index quantity}
proc ::wobbit::stageset::extremes {rungs entries capacitance} {
    set greatest ""
    set least ""
    set index 0
    foreach entry $entries {
        foreach quantity {delay transition} {
            set value [error_at $rungs $entry $quantity $capacitance]
            if {$greatest eq "" || $value > [lindex $greatest 0]} {
                set greatest [list $value $index $quantity]
            }
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $index $quantity]
            }
        }
        incr index
    }
    return [list $greatest $least]
}

# The worst error of ENTRIES at CAPACITANCE as {ratio entry-index quantity
# signed-error}
proc ::wobbit::stageset::worst_at {rungs entries capacitance} {
    lassign [extremes $rungs $entries $capacitance] greatest least
    if {[lindex $greatest 0] >= -[lindex $least 0]} {
        return [list [lindex $greatest 0] [lindex $greatest 1] [lindex $greatest 2] [lindex $greatest 0]]
    }
    return [list [expr {-[lindex $least 0]}] [lindex $least 1] [lindex $least 2] [lindex $least 0]]
}

# The capacitance that minimises the worst error of ENTRIES, delay and
# transition both, each entry a dict of real_delay real_transition delays
# transitions (one value a rung). Every error grows with the capacitor, so
# the sum of the greatest and the least error does too, and the best value
# is where that sum crosses zero: found between two rungs, then by
# bisection. Returns {capacitance ratio entry-index quantity signed-error}.
proc ::wobbit::stageset::minimax {rungs entries} {
    variable iterations
    if {![llength $entries]} {
        error "no stage to fit a capacitance to"
    }
    foreach entry $entries {
        foreach key {real_delay real_transition delays transitions} {
            if {![dict exists $entry $key]} {
                error "a stage has no $key"
            }
        }
        if {![::wobbit::char::is_number [dict get $entry real_delay]]} {
            error "real_delay '[dict get $entry real_delay]' is not a number"
        }
        set value [dict get $entry real_transition]
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "real_transition '$value' is not a positive number"
        }
    }
    set previous ""
    set found ""
    foreach capacitance $rungs {
        lassign [extremes $rungs $entries $capacitance] greatest least
        set sum [expr {[lindex $greatest 0] + [lindex $least 0]}]
        if {$sum >= 0} {
            if {$previous eq ""} {
                if {$sum > 0} {
                    error [format "at the first rung (%.4g F) the stages lie further above the pin than below it, so the best capacitance lies below the ladder" $capacitance]
                }
                set found $capacitance
            } else {
                set found [list [lindex $previous 0] $capacitance]
            }
            break
        }
        set previous [list $capacitance $sum]
    }
    if {$found eq ""} {
        error [format "at the last rung (%.4g F) the stages lie further below the pin than above it, so the best capacitance lies above the ladder" [lindex $rungs end]]
    }
    if {[llength $found] == 2} {
        lassign $found low high
        for {set step 0} {$step < $iterations} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            lassign [extremes $rungs $entries $middle] greatest least
            if {[lindex $greatest 0] + [lindex $least 0] >= 0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set found [expr {($low + $high) / 2.0}]
    }
    return [list $found {*}[worst_at $rungs $entries $found]]
}

# WIRING

# A driver runs in its first arc-state, a receiver in STATE, each with its
# side inputs tied to the rails
proc ::wobbit::stageset::line {name cell_interface state input output} {
    set ports [::wobbit::char::subckt_ports [::wobbit::char::kit_netlist] [dict get $cell_interface name]]
    set nodes [dict create [dict get $state pin] $input [dict get $cell_interface output] $output]
    dict for {side level} [dict get $state side] {
        dict set nodes $side [expr {$level ? "vpwr" : "0"}]
    }
    return [::wobbit::pincap::instance_line $name $cell_interface $ports $nodes]
}

proc ::wobbit::stageset::driver_state {cell_interface} {
    return [lindex [dict get $cell_interface states] 0]
}

# The input ramp, step and stop time of a driver at one slew index point
# (library units) for its output EDGE. Ladder and real runs share the ramp
# and the step. The step is 1 ps, or a thousandth of the ramp where that is
# longer, so that a ramp of 2.5 ns does not run at 1 ps throughout.
proc ::wobbit::stageset::timing {facts driver slew edge settle} {
    variable start
    set input [::wobbit::chain::output_edge [dict get [driver_state [dict get $driver interface]] sense] $edge]
    set ramp [::wobbit::header::full_ramp $facts [expr {$slew * [dict get $facts time_unit]}] $input]
    set step [expr {0.999 * max(min($ramp / 20.0, 1e-12), $ramp / 1000.0)}]
    set stop [expr {$start + $ramp + $settle}]
    return [dict create input $input ramp $ramp step $step start $start stop $stop end [expr {$stop - 2.0 * $step}]]
}

# Time after the ramp for the driver into LOAD farads, from the output
# transition that its grid implies there (default_max_transition at its
# last load, in proportion), twice over. The runs do not wait for the
# output to settle: it must pass its far slew threshold in time, or the
# measurement is missing and the session fails.
proc ::wobbit::stageset::settle {facts driver load} {
    set max_load [expr {[lindex [dict get $driver grid load] end] * [dict get $facts capacitance_unit]}]
    set expected [expr {[dict get $facts default_max_transition] * [dict get $facts time_unit] * $load / $max_load}]
    return [expr {2.0 * $expected + 0.2e-9}]
}

# Two points of each driver's slew index, the middle and the last
proc ::wobbit::stageset::slews {grid} {
    set slews [dict get $grid slew]
    return [list [lindex $slews [expr {([llength $slews] - 1) / 2}]] [lindex $slews end]]
}

# SESSIONS

# Lines of one transient: the input source altered to its ramp, the case's
# own values altered, and the delay, transition and end level of each of
# its outputs, and the start and end of each receiver output
proc ::wobbit::stageset::run_lines {facts tag label times edge case} {
    set number ::wobbit::char::number
    set vdd [dict get $facts voltage]
    set input [dict get $times input]
    set points [::wobbit::pincap::wave $input $vdd [dict get $times start] [dict get $times ramp] [dict get $times stop]]
    set alters [::wobbit::pincap::alter_lines $tag vin pwl "\[ $points \]"]
    set readbacks [dict create vin $points]
    foreach {device parameter value} [dict get $case alters] {
        lappend alters {*}[::wobbit::pincap::alter_lines $tag $device $parameter $value]
        dict set readbacks $device $value
    }

    set in [$number [expr {[dict get $facts input_threshold_pct_$input] * $vdd / 100.0}]]
    set out [$number [expr {[dict get $facts output_threshold_pct_$edge] * $vdd / 100.0}]]
    set lower [$number [expr {[dict get $facts slew_lower_threshold_pct_$edge] * $vdd / 100.0}]]
    set upper [$number [expr {[dict get $facts slew_upper_threshold_pct_$edge] * $vdd / 100.0}]]
    lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] from to
    set measures {}
    foreach output [dict get $case outputs] {
        set node [dict get $output node]
        lappend measures \
            "meas tran ${tag}_${node}_delay trig v(in) val=$in $input=1 targ v($node) val=$out $edge=1" \
            "meas tran ${tag}_${node}_transition trig v($node) val=$from $edge=1 targ v($node) val=$to $edge=1" \
            "meas tran ${tag}_${node}_end find v($node) at=[$number [dict get $times end]]"
        if {[dict exists $output receiver]} {
            set receiver [dict get $output receiver]
            lappend measures \
                "meas tran ${tag}_${receiver}_start find v($receiver) at=[$number [dict get $times start]]" \
                "meas tran ${tag}_${receiver}_last find v($receiver) at=[$number [dict get $times end]]"
        }
    }
    return [list [::wobbit::pincap::run_text $tag $label $alters $times $measures] $readbacks]
}

# The driver into every rung of the ladder, both output edges at both
# slews, one transient a rung. The rungs switch at times far apart, so each
# runs alone to keep the fine steps of one from the others.
proc ::wobbit::stageset::ladder_job {facts driver name} {
    set interface [dict get $driver interface]
    set circuits [list "vin in 0 pwl(0 0 1 0)" [line Xl $interface [driver_state $interface] in l] "Cl l 0 1f"]
    set cases {}
    set index 0
    foreach capacitance [rungs] {
        lappend cases [dict create tag l$index load $capacitance outputs [list [dict create node l]] \
            alters [list cl capacitance [::wobbit::char::number $capacitance]]]
        incr index
    }
    return [session $facts $driver $name $circuits $cases "into the ladder"]
}

# A copy of the driver into every receiving pin-state of RECEIVERS (dicts
# of interface and state), all on one source, with each end load in a
# transient of its own
proc ::wobbit::stageset::real_job {facts driver receivers name} {
    variable end_loads
    variable largest_pin
    set interface [dict get $driver interface]
    set circuits [list "vin in 0 pwl(0 0 1 0)"]
    set outputs {}
    set index 0
    foreach receiver $receivers {
        lappend circuits [line Xd$index $interface [driver_state $interface] in d$index] \
            [line Xr$index [dict get $receiver interface] [dict get $receiver state] d$index r$index] \
            "Cr$index r$index 0 1f"
        lappend outputs [dict create node d$index receiver r$index state [dict get $receiver state]]
        incr index
    }
    set cases {}
    set load_index 0
    foreach end_load $end_loads {
        set alters {}
        for {set index 0} {$index < [llength $receivers]} {incr index} {
            lappend alters cr$index capacitance [::wobbit::char::number $end_load]
        }
        lappend cases [dict create tag e$load_index load $largest_pin outputs $outputs alters $alters]
        incr load_index
    }
    return [session $facts $driver $name $circuits $cases "into the real pins"]
}

# The driver at SLEW into the real pin of STATE with END_LOAD behind it and,
# in the same transient, a copy into a capacitor of CAPACITANCES ({rise R
# fall F} in farads) for the edge that the pin makes. No ladder is used.
proc ::wobbit::stageset::direct_job {facts driver receiver state end_load capacitances slew name} {
    set interface [dict get $driver interface]
    set number ::wobbit::char::number
    set circuits [list "vin in 0 pwl(0 0 1 0)" \
        [line Xd0 $interface [driver_state $interface] in d0] \
        [line Xr0 $receiver $state d0 r0] "Cr0 r0 0 [$number $end_load]" \
        [line Xc0 $interface [driver_state $interface] in c0] "Cc0 c0 0 1f"]
    set cases {}
    foreach edge {rise fall} {
        lappend cases [dict create tag direct edge $edge load [dict get $capacitances $edge] \
            alters [list cc0 capacitance [$number [dict get $capacitances $edge]]] \
            outputs [list [dict create node d0 receiver r0 state $state] [dict create node c0]]]
    }
    return [session $facts $driver $name $circuits $cases "into the pin and into a capacitor" [list $slew]]
}

# EDGE -> {real capacitor} each a dict of delay and transition, from a
# direct job's values
proc ::wobbit::stageset::direct_results {job values} {
    set found [dict create]
    dict for {key cases} [results [lindex [dict get $job check] end] $values] {
        lassign $key slew_index edge
        dict set found $edge [list [dict get $cases direct d0] [dict get $cases direct c0]]
    }
    return $found
}

# A session of one transient a case at each output edge and slew (the
# middle and last of the driver's index unless SLEWS gives others). A case
# is a dict of tag, the load that sets its window, alters (device,
# parameter and value, flat), optionally the one edge it runs at, and
# outputs, each a node and, for a real pin, the
# receiver's output node and state. Every run must read back what it
# altered, every output must end past its far slew threshold, and every
# receiver must start at the level its state gives and move towards the
# other rail.
proc ::wobbit::stageset::session {facts driver name circuits cases label {slews ""}} {
    set vdd [dict get $facts voltage]
    if {$slews eq ""} {
        set slews [slews [dict get $driver grid]]
    }
    set runs {}
    set checks {}
    set expect {}
    set slew_index 0
    foreach slew $slews {
        foreach edge {rise fall} {
            foreach case $cases {
                if {[dict exists $case edge] && [dict get $case edge] ne $edge} {
                    continue
                }
                set times [timing $facts $driver $slew $edge [settle $facts $driver [dict get $case load]]]
                set tag s${slew_index}_${edge}_[dict get $case tag]
                lassign [run_lines $facts $tag "[short [dict get $driver interface name]] output $edge at $slew ns $label" \
                    $times $edge $case] text readbacks
                lappend runs $text
                set outputs {}
                foreach output [dict get $case outputs] {
                    set node [dict get $output node]
                    lappend expect ${tag}_${node}_delay ${tag}_${node}_transition ${tag}_${node}_end
                    if {[dict exists $output receiver]} {
                        set before [expr {$edge eq "rise" ? 0 : 1}]
                        set follows [expr {[dict get $output state sense] eq "positive_unate"}]
                        set first [expr {$follows == $before ? $vdd : 0.0}]
                        dict set output levels [list $first [expr {$vdd - $first}]]
                        lappend expect ${tag}_[dict get $output receiver]_start ${tag}_[dict get $output receiver]_last
                    }
                    lappend outputs $output
                }
                lappend expect {*}[lmap device [dict keys $readbacks] {string cat ${tag}_$device}]
                lappend checks [dict create tag $tag case [dict get $case tag] edge $edge slew_index $slew_index \
                    readbacks $readbacks outputs $outputs]
            }
        }
        incr slew_index
    }
    set description [dict create name $name vdd $vdd facts $facts runs $checks]
    return [dict create name $name deck [::wobbit::pincap::session_text $facts $name $circuits $runs] \
        expect $expect check [list ::wobbit::stageset::results $description]]
}

# RESULTS

# {slew_index edge} -> case -> node -> {delay transition} of one session. A
# delay may be negative, where a slow ramp lets the output cross first.
proc ::wobbit::stageset::results {description values} {
    set vdd [dict get $description vdd]
    set facts [dict get $description facts]
    set found [dict create]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        set edge [dict get $run edge]
        ::wobbit::pincap::check_readbacks $values $tag [dict get $run readbacks]
        set far [expr {[dict get $facts slew_[expr {$edge eq "rise" ? "upper" : "lower"}]_threshold_pct_$edge] * $vdd / 100.0}]
        foreach output [dict get $run outputs] {
            set node [dict get $output node]
            set end [::wobbit::pincap::value $values ${tag}_${node}_end]
            if {$edge eq "rise" ? $end < $far : $end > $far} {
                error "$tag: $node ends at $end V, short of its far slew threshold at $far V"
            }
            set transition [::wobbit::pincap::value $values ${tag}_${node}_transition]
            if {$transition <= 0} {
                error "$tag: the transition at $node is $transition s"
            }
            dict set found [list [dict get $run slew_index] $edge] [dict get $run case] $node \
                [dict create delay [::wobbit::pincap::value $values ${tag}_${node}_delay] transition $transition]
            if {[dict exists $output receiver]} {
                set receiver [dict get $output receiver]
                lassign [dict get $output levels] first last
                set begin [::wobbit::pincap::value $values ${tag}_${receiver}_start]
                if {abs($begin - $first) > 0.01 * $vdd} {
                    error "$tag: receiver output $receiver starts at $begin V, not within 1 % of $first V"
                }
                set moved [expr {([::wobbit::pincap::value $values ${tag}_${receiver}_last] - $first) / ($last - $first)}]
                if {$moved < 0.05} {
                    error "$tag: receiver output $receiver has moved [format %.3g [expr {100.0 * $moved}]] % of the way to $last V, not 5 %"
                }
            }
        }
    }
    return $found
}

# THE SET

# {driver cell pin} of every cell that drives a pin in CHAIN (as
# ::wobbit::chain::read_netlist returns it), side loads included
proc ::wobbit::stageset::pairs {chain} {
    set drivers [dict create]
    foreach stage [dict get $chain stages] {
        dict set drivers [dict get $stage output] [dict get $stage cell]
    }
    set found {}
    foreach stage [concat [dict get $chain stages] [dict get $chain sides]] {
        set net [dict get $stage input]
        if {[dict exists $drivers $net]} {
            lappend found [list [dict get $drivers $net] [dict get $stage cell] [dict get $stage pin]]
        }
    }
    return $found
}

# {driver cell pin} of the rings, where every cell drives the pin of its
# own first arc-state
proc ::wobbit::stageset::ring_pairs {drivers} {
    set found {}
    dict for {cell driver} $drivers {
        lappend found [list $cell $cell [dict get [driver_state [dict get $driver interface]] pin]]
    }
    return $found
}

# EDGE -> drivers from weak to strong, by the growth of each one's delay
# between two rungs at its middle slew. LADDERS holds DRIVER -> {slew_index
# edge} -> list of {delay transition} a rung.
proc ::wobbit::stageset::strengths {ladders} {
    variable strength_rungs
    lassign $strength_rungs low high
    set rungs [rungs]
    set found [dict create]
    foreach edge {rise fall} {
        set slopes {}
        dict for {driver entries} $ladders {
            set series [dict get $entries [list 0 $edge]]
            set slope [expr {([lindex $series $high 0] - [lindex $series $low 0]) \
                / ([lindex $rungs $high] - [lindex $rungs $low])}]
            lappend slopes [list $driver $slope]
        }
        dict set found $edge [lmap entry [lsort -real -decreasing -index 1 $slopes] {lindex $entry 0}]
        dict set found slopes $edge $slopes
    }
    return $found
}

# {cell pin edge} -> drivers of every input pin of RECEIVERS (cell ->
# interface) and each edge of that pin: the cells that drive it in the
# first chain or in a ring, and the weakest and the strongest by ORDER
# (EDGE -> drivers from weak to strong). No pair of EXCLUDED enters, and a
# weakest or strongest cell that would form one gives way to the next.
proc ::wobbit::stageset::choose {receivers order chain_pairs ring_pairs excluded} {
    set found [dict create]
    dict for {cell interface} $receivers {
        foreach pin [dict get $interface inputs] {
            foreach edge {rise fall} {
                set drivers {}
                foreach pair [concat $chain_pairs $ring_pairs] {
                    lassign $pair driver receiver receiving
                    if {$receiver eq $cell && $receiving eq $pin && $pair ni $excluded && $driver ni $drivers} {
                        lappend drivers $driver
                    }
                }
                set ranked [dict get $order $edge]
                foreach candidates [list $ranked [lreverse $ranked]] {
                    foreach driver $candidates {
                        if {[list $driver $cell $pin] ni $excluded} {
                            if {$driver ni $drivers} {
                                lappend drivers $driver
                            }
                            break
                        }
                    }
                }
                dict set found [list $cell $pin $edge] $drivers
            }
        }
    }
    return $found
}

# Every arc-state of PIN of a receiving cell
proc ::wobbit::stageset::pin_states {interface pin} {
    set states [lmap state [dict get $interface states] {
        expr {[dict get $state pin] eq $pin ? $state : [continue]}
    }]
    if {![llength $states]} {
        error "input $pin of [dict get $interface name] has no arc"
    }
    return $states
}

# Side levels of a state as the report writes them (B=0,C=0 or -)
proc ::wobbit::stageset::side_text {state} {
    return [::wobbit::char::side_text [dict get $state side]]
}

# DRIVER -> list of receiving {cell pin state} that the set gives it
proc ::wobbit::stageset::receiving {set_of receivers} {
    set found [dict create]
    dict for {key drivers} $set_of {
        lassign $key cell pin edge
        foreach driver $drivers {
            set states [pin_states [dict get $receivers $cell] $pin]
            for {set index 0} {$index < [llength $states]} {incr index} {
                set entry [list $cell $pin $index]
                if {![dict exists $found $driver] || $entry ni [dict get $found $driver]} {
                    dict lappend found $driver $entry
                }
            }
        }
    }
    return $found
}

# LADDER AND REAL RESULTS

# DRIVER -> {slew_index edge} -> list of {delay transition} a rung, from
# the ladder sessions. Each series must grow with the rung and be fine
# enough (see fineness). Returns the ladders and the largest share.
proc ::wobbit::stageset::ladders {reading outputs} {
    set rungs [rungs]
    set found [dict create]
    set largest {0.0 ""}
    dict for {driver job} $reading {
        set values [dict get $outputs [dict get $job name]]
        dict for {key cases} [results [lindex [dict get $job check] end] $values] {
            set series {}
            for {set index 0} {$index < [llength $rungs]} {incr index} {
                set entry [dict get $cases l$index l]
                lappend series [list [dict get $entry delay] [dict get $entry transition]]
            }
            foreach quantity {delay transition} column {0 1} {
                set label "[short $driver] output [lindex $key 1] at slew point [lindex $key 0], $quantity"
                set share [fineness $rungs [lmap entry $series {lindex $entry $column}] $label]
                if {$share > [lindex $largest 0]} {
                    set largest [list $share $label]
                }
            }
            dict set found $driver $key $series
        }
    }
    return [list $found $largest]
}

# JOBS

# Ladder jobs of DRIVERS (short name -> dict of interface and grid) as
# DRIVER -> job
proc ::wobbit::stageset::ladder_jobs {facts drivers} {
    set corner [dict get $facts corner]
    set found [dict create]
    dict for {driver entry} $drivers {
        dict set found $driver [ladder_job $facts $entry ${driver}_${corner}_stage_ladder]
    }
    return $found
}

# Real jobs of every driver that the set gives receivers, as DRIVER ->
# {job receivers}
proc ::wobbit::stageset::real_jobs {facts drivers receivers given} {
    set corner [dict get $facts corner]
    set found [dict create]
    dict for {driver entries} $given {
        set list {}
        foreach entry $entries {
            lassign $entry cell pin index
            set interface [dict get $receivers $cell]
            lappend list [dict create interface $interface state [lindex [pin_states $interface $pin] $index]]
        }
        dict set found $driver [list [real_job $facts [dict get $drivers $driver] $list ${driver}_${corner}_stage_real] $entries]
    }
    return $found
}

# {cell pin edge} -> entries of the set, each with its driver, slew point
# (ns), end load (F), state, the real delay and transition and the ladder's
# delays and transitions at the same driver, slew and edge
proc ::wobbit::stageset::entries {drivers receivers set_of ladders reading outputs} {
    variable end_loads
    set found [dict create]
    dict for {key chosen} $set_of {
        lassign $key cell pin edge
        set entries {}
        foreach driver $chosen {
            lassign [dict get $reading $driver] job given
            set values [results [lindex [dict get $job check] end] [dict get $outputs [dict get $job name]]]
            set slews [slews [dict get $drivers $driver grid]]
            set states [pin_states [dict get $receivers $cell] $pin]
            for {set index 0} {$index < [llength $states]} {incr index} {
                set node d[lsearch -exact $given [list $cell $pin $index]]
                foreach slew $slews slew_index {0 1} {
                    set ladder [dict get $ladders $driver [list $slew_index $edge]]
                    foreach end_load $end_loads load_index {0 1} {
                        set real [dict get $values [list $slew_index $edge] e$load_index $node]
                        lappend entries [dict create driver $driver slew $slew end_load $end_load \
                            state [side_text [lindex $states $index]] \
                            real_delay [dict get $real delay] real_transition [dict get $real transition] \
                            delays [lmap entry $ladder {lindex $entry 0}] transitions [lmap entry $ladder {lindex $entry 1}]]
                    }
                }
            }
        }
        dict set found $key $entries
    }
    return $found
}

# STAGE SET OF A BUILD

# Runs the ladders, chooses the set, runs the real pins and fits every pin
# and edge of RECEIVERS (cell -> interface). DRIVERS maps each cell to its
# interface and grid, CHAINS holds the netlists of the first chain and of
# the chains whose pairs stay out, KIT the kit's library. LADDER_OUTPUTS may
# hold the ladder sessions' values already. Returns a dict of rungs,
# strengths, set, entries, fitted ({cell pin edge} -> minimax result),
# fineness and cpu.
proc ::wobbit::stageset::measure {facts kit drivers receivers chains build {ladder_outputs ""}} {
    if {[llength $chains] < 2} {
        error "the stage set needs the first chain and at least one chain whose pairs stay out, not [llength $chains] chains"
    }
    set chain_pairs [pairs [::wobbit::chain::read_netlist [lindex $chains 0] $kit]]
    set excluded {}
    foreach other [lrange $chains 1 end] {
        foreach pair [pairs [::wobbit::chain::read_netlist $other $kit]] {
            if {$pair ni $excluded} {
                lappend excluded $pair
            }
        }
    }

    set ladder_reading [ladder_jobs $facts $drivers]
    set missing [lmap job [dict values $ladder_reading] {
        expr {$ladder_outputs ne "" && [dict exists $ladder_outputs [dict get $job name]] ? [continue] : $job}
    }]
    set outputs [expr {$ladder_outputs eq "" ? [dict create] : $ladder_outputs}]
    if {[llength $missing]} {
        set outputs [dict merge $outputs [::wobbit::spice::run_jobs $missing $build]]
    }
    lassign [ladders $ladder_reading $outputs] ladder_values fineness
    set strengths [strengths $ladder_values]
    set set_of [choose $receivers $strengths $chain_pairs [ring_pairs $drivers] $excluded]

    set real_reading [real_jobs $facts $drivers $receivers [receiving $set_of $receivers]]
    set real_outputs [::wobbit::spice::run_jobs [lmap entry [dict values $real_reading] {lindex $entry 0}] $build]
    set entries [entries $drivers $receivers $set_of $ladder_values $real_reading $real_outputs]

    set rungs [rungs]
    set fitted [dict create]
    dict for {key list} $entries {
        dict set fitted $key [minimax $rungs $list]
    }
    set cpu [dict create ladder 0.0 real 0.0 ladder_transients 0 real_transients 0 sessions 0]
    foreach {kind reading values} [list ladder $ladder_reading $outputs real $real_reading $real_outputs] {
        dict for {driver entry} $reading {
            set job [expr {$kind eq "ladder" ? $entry : [lindex $entry 0]}]
            set result [dict get $values [dict get $job name]]
            if {[dict exists $result _cpu_seconds]} {
                dict set cpu $kind [expr {[dict get $cpu $kind] + [dict get $result _cpu_seconds]}]
            }
            dict incr cpu ${kind}_transients [llength [dict get [lindex [dict get $job check] end] runs]]
            dict incr cpu sessions
        }
    }
    return [dict create rungs $rungs strengths $strengths set $set_of entries $entries fitted $fitted \
        fineness $fineness cpu $cpu excluded $excluded chain_pairs $chain_pairs]
}

# CELL -> PIN -> {rise R fall F} in library units from the fitted values
proc ::wobbit::stageset::capacitances {facts measured} {
    set unit [dict get $facts capacitance_unit]
    set found [dict create]
    dict for {key result} [dict get $measured fitted] {
        lassign $key cell pin edge
        dict set found $cell $pin $edge [expr {[lindex $result 0] / $unit}]
    }
    return $found
}

package provide wobbit::stageset 0.1
