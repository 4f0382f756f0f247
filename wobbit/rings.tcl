package require wobbit::liberty
package require wobbit::header
package require wobbit::spice
package require wobbit::char
package require wobbit::fit
package require wobbit::report
package require wobbit::build

namespace eval ::wobbit::rings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable cells {inv_1 nand2_2 nor3_1 a21oi_2 xnor2_1 clkinv_8}
    variable flavours {NAND nand2_2 NOR nor3_1}
    variable planning {NAND {353.3 0.302 -0.284} NOR {870.8 0.601 -0.923}}   ;# T ps, A and B ps/mV
    variable stages 5
    variable settle 2           ;# periods left out at the start
    variable periods 4          ;# periods averaged
    variable spread 1e-3        ;# (max - min) / T of the averaged periods
    variable tolerance 4e-4     ;# period model against a direct run, share of T
    variable resolution 4e-5    ;# step study, share of T
    variable long {settle 3 periods 10 window 16}   ;# window study reference
    variable shortening 1e-5    ;# window study, share of T
    variable agreement 0.02     ;# composed slopes against the fitted ones
    variable accuracy 0.10      ;# period from the library against the ring run, share of T
    variable iterations 100     ;# stage slew iterations before giving up
    variable settled 1e-6       ;# stage slew change that ends them, share of the slew
    variable steps 1500         ;# estimated period over the maximum step
    variable window 8           ;# transient length in estimated periods
    variable scout {step 2e-12 stop 6e-9 settle 1 periods 2 spread 0.01}
}

proc ::wobbit::rings::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

# PERIOD

# Mean period of a list of rising crossing times taken after settling. Too
# few crossings mean that the ring stopped, and periods that differ by more
# than LIMIT of their mean mean that it has not settled.
proc ::wobbit::rings::period {crossings {count 10} {limit 1e-3}} {
    set needed [expr {$count + 1}]
    if {[llength $crossings] < $needed} {
        error "the ring does not oscillate: [llength $crossings] of the $needed crossings after settling"
    }
    if {[llength $crossings] > $needed} {
        error "[llength $crossings] crossings given for $count periods"
    }
    set lengths {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        if {![string is double -strict $earlier] || ![string is double -strict $later] || $later <= $earlier} {
            error "crossings are not increasing times: $crossings"
        }
        lappend lengths [expr {$later - $earlier}]
    }
    set mean [expr {([lindex $crossings end] - [lindex $crossings 0]) / double($count)}]
    set width [expr {([tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]) / $mean}]
    if {$width > $limit} {
        error [format "the periods spread by %.4g %% of their mean, more than %.4g %%" \
            [expr {100.0 * $width}] [expr {100.0 * $limit}]]
    }
    return $mean
}

# RING WIRING

# A stage runs in the first arc-state of its cell, which must invert
proc ::wobbit::rings::stage_state {cell_interface} {
    set state [lindex [dict get $cell_interface states] 0]
    if {[dict get $state sense] ne "negative_unate"} {
        error "[dict get $cell_interface name] does not invert from [dict get $state pin] in its first side state"
    }
    return $state
}

# Side state as the sensitivity file writes it (B=0,C=0 or -)
proc ::wobbit::rings::side_text {state} {
    return [::wobbit::char::side_text [dict get $state side]]
}

# Stage K drives node sK from node s(K-1), side inputs tied to the rails
proc ::wobbit::rings::stage_lines {cell_interface ports count} {
    set state [stage_state $cell_interface]
    set cell [dict get $cell_interface name]
    set lines {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set previous [expr {$stage == 1 ? $count : $stage - 1}]
        set nodes [dict create [string tolower [dict get $state pin]] s$previous \
            [string tolower [dict get $cell_interface output]] s$stage]
        dict for {pin level} [dict get $state side] {
            dict set nodes [string tolower $pin] [expr {$level ? "vpwr" : "0"}]
        }
        set wired [lmap node [::wobbit::char::port_nodes $cell_interface $ports] {
            expr {[dict exists $nodes $node] ? [dict get $nodes $node] : $node}
        }]
        lappend lines "Xs$stage [join $wired { }] $cell"
    }
    return $lines
}

# Alternate stage outputs low and high, so that an odd ring starts at once
proc ::wobbit::rings::start_text {facts count} {
    set levels {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        lappend levels "v(s$stage)=[expr {$stage % 2 ? 0 : [::wobbit::char::number [dict get $facts voltage]]}]"
    }
    return [join $levels { }]
}

# Every transistor of every stage as {vector instance polarity stage}
proc ::wobbit::rings::instances {cell count} {
    set found {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        foreach device [::wobbit::char::devices [::wobbit::char::kit_netlist] $cell] {
            lassign $device name model side
            lappend found [list s${stage}_$name "@m.xs$stage.$name.m$model\[delvto\]" $side $stage]
        }
    }
    return $found
}

# Alter lines that add SHIFTS, stage -> {n p} in mV, to the base delvto of
# every transistor of those stages, with the read-back of each and what it
# must read. A stage that SHIFTS leaves out keeps the kit's delvto.
proc ::wobbit::rings::alter_lines {tag instances shifts} {
    set number ::wobbit::char::number
    set alters {}
    set intended [dict create]
    foreach instance $instances {
        lassign $instance vector path polarity stage
        if {![dict exists $shifts $stage]} {
            continue
        }
        lassign [dict get $shifts $stage] n p
        set shift [$number [expr {($polarity eq "n" ? $n : $p) / 1000.0}]]
        set sum [expr {$shift < 0 ? "base_$vector - [string range $shift 1 end]" : "base_$vector + $shift"}]
        lappend alters "alter $path = $sum" \
            "let ${tag}_$vector = $path" "echo readback ${tag}_$vector \$&${tag}_$vector"
        dict set intended ${tag}_$vector [list base_$vector $shift]
    }
    return [list $alters $intended]
}

# DECKS

# Lines that read the kit's delvto of every instance into base_<vector>
# before the first alter, and the read-backs that they give
proc ::wobbit::rings::base_lines {instances} {
    set bases {}
    set expect {}
    foreach instance $instances {
        set vector [lindex $instance 0]
        lappend bases "let base_$vector = [lindex $instance 1]" "echo readback base_$vector \$&base_$vector"
        lappend expect base_$vector
    }
    return [list $bases $expect]
}

# One transient. SHIFTS maps a stage to the {n p} in mV added to the base
# delvto of its transistors; nothing is altered when it is empty.
proc ::wobbit::rings::run_text {facts plan tag shifts label instances count slews} {
    set number ::wobbit::char::number
    set vdd [dict get $facts voltage]
    set half [$number [expr {[dict get $facts output_threshold_pct_rise] * $vdd / 100.0}]]
    set first [expr {[dict get $plan settle] + 1}]
    set last [expr {$first + [dict get $plan periods]}]
    lassign [alter_lines $tag $instances $shifts] alters intended

    # meas keeps seven digits, 10 fs at 10 ns, so the later crossings are
    # timed from the first one and keep their digits for the interval.
    set measures [list "meas tran ${tag}_cross$first when v(s1)=$half rise=$first"]
    for {set crossing [expr {$first + 1}]} {$crossing <= $last} {incr crossing} {
        lappend measures "meas tran ${tag}_after$crossing trig v(s1) val=$half rise=$first targ v(s1) val=$half rise=$crossing"
    }
    if {$slews} {
        foreach edge {rise fall} {
            set lower [$number [expr {[dict get $facts slew_lower_threshold_pct_$edge] * $vdd / 100.0}]]
            set upper [$number [expr {[dict get $facts slew_upper_threshold_pct_$edge] * $vdd / 100.0}]]
            lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] from to
            for {set stage 1} {$stage <= $count} {incr stage} {
                lappend measures "meas tran ${tag}_s${stage}_$edge trig v(s$stage) val=$from $edge=$first targ v(s$stage) val=$to $edge=$first"
            }
        }
    }

    set text [::wobbit::spice::render [::wobbit::spice::template ring_run.sp] [dict create \
        TAG $tag LABEL $label ALTERS [join $alters \n] STEP [$number [dict get $plan step]] \
        STOP [$number [dict get $plan stop]] HALF $half NEEDED $last MEASURES [join $measures \n]]]
    return [list $text $intended]
}

# A ring of COUNT stages of one cell with the control lines BASES and RUNS
proc ::wobbit::rings::deck {facts cell_interface name count bases runs} {
    set netlist [::wobbit::char::kit_netlist]
    set cell [dict get $cell_interface name]
    return [::wobbit::spice::render [::wobbit::spice::template ring.sp] [dict create \
        TITLE "wobbit $name" MODELS [::wobbit::char::models_text [dict get $facts process]] \
        NETLIST $netlist TEMPERATURE [::wobbit::char::number [dict get $facts temperature]] \
        VDD [::wobbit::char::number [dict get $facts voltage]] \
        STAGES [join [stage_lines $cell_interface [::wobbit::char::subckt_ports $netlist $cell] $count] \n] \
        START [start_text $facts $count] BASES [join $bases \n] RUNS [join $runs \n]]]
}

# A session of one ring: a job for the runner and what its values must show.
# PLAN holds step and stop in seconds and the settle, periods and spread of
# the period measurement. Each offset is one transient; an empty list of
# offsets gives one transient at the kit's thresholds. Stage transitions are
# measured in the first transient when SLEWS is set.
proc ::wobbit::rings::session {facts cell_interface name plan offsets {count 5} {slews 0}} {
    set cell [dict get $cell_interface name]
    set altered [expr {[llength $offsets] > 0}]
    if {!$altered} {
        set offsets [list {}]
    }
    set instances [expr {$altered ? [instances $cell $count] : {}}]

    lassign [base_lines $instances] bases expect
    set blocks {}
    set runs {}
    set index 0
    foreach offset $offsets {
        set tag r$index
        set shifts [dict create]
        set label "kit thresholds"
        if {[llength $offset]} {
            for {set stage 1} {$stage <= $count} {incr stage} {
                dict set shifts $stage $offset
            }
            set label "dVtn [lindex $offset 0] mV, dVtp [lindex $offset 1] mV"
        }
        lassign [run_text $facts $plan $tag $shifts $label $instances $count [expr {$slews && $index == 0}]] text intended
        lappend blocks $text
        lappend runs [dict create tag $tag offset $offset intended $intended]
        lappend expect ${tag}_rises {*}[dict keys $intended]
        incr index
    }

    set deck [deck $facts $cell_interface $name $count $bases $blocks]
    set description [dict create name $name cell $cell count $count plan $plan runs $runs slews $slews \
        half [expr {[dict get $facts output_threshold_pct_rise] * [dict get $facts voltage] / 100.0}]]
    set job [dict create name $name deck $deck expect $expect \
        check [list ::wobbit::rings::results $description]]
    return [list $job $description]
}

# RESULTS

# Every transient's period in seconds, and the stage transitions of the
# first one when measured, after the read-back and oscillation checks
proc ::wobbit::rings::results {description values} {
    set name [dict get $description name]
    set plan [dict get $description plan]
    set first [expr {[dict get $plan settle] + 1}]
    set last [expr {$first + [dict get $plan periods]}]
    set found [dict create]
    foreach run [dict get $description runs] {
        set tag [dict get $run tag]
        if {[dict exists $run where]} {
            set where [dict get $run where]
        } else {
            set where [expr {[llength [dict get $run offset]] ? "at ([join [dict get $run offset] {, }]) mV" : "at the kit's thresholds"}]
        }

        dict for {vector intended} [dict get $run intended] {
            lassign $intended base shift
            foreach key [list $base $vector] {
                if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                    error "$name $where: no read-back of $key"
                }
            }
            set wanted [expr {[dict get $values $base] + $shift}]
            set got [dict get $values $vector]
            # echo prints six digits, so a micro-volt is the finest match it can show
            if {abs($got - $wanted) > 1e-6} {
                error "$name $where: delvto $vector reads back as $got V, not $wanted V"
            }
        }

        if {![dict exists $values ${tag}_rises]} {
            error "$name $where: no count of rising crossings"
        }
        set crossings {}
        if {[dict exists $values ${tag}_cross$first]} {
            set start [dict get $values ${tag}_cross$first]
            lappend crossings $start
            for {set crossing [expr {$first + 1}]} {$crossing <= $last} {incr crossing} {
                if {[dict exists $values ${tag}_after$crossing]} {
                    lappend crossings [expr {$start + [dict get $values ${tag}_after$crossing]}]
                }
            }
        }
        if {[catch {period $crossings [dict get $plan periods] [dict get $plan spread]} period]} {
            error [format "%s %s: %s (%d rising crossings of s1 at %.4g V in %.4g ns, %d needed)" \
                $name $where $period [expr {round([dict get $values ${tag}_rises])}] \
                [dict get $description half] [expr {[dict get $plan stop] / 1e-9}] $last]
        }
        set result [dict create period $period offset [dict get $run offset]]

        if {[dict get $description slews] && $tag eq "r0"} {
            for {set stage 1} {$stage <= [dict get $description count]} {incr stage} {
                foreach edge {rise fall} {
                    set key ${tag}_s${stage}_$edge
                    if {![dict exists $values $key] || ![::wobbit::char::is_number [dict get $values $key]]
                            || [dict get $values $key] <= 0} {
                        error "$name $where: no $edge transition of s$stage"
                    }
                    dict set result transitions s$stage $edge [dict get $values $key]
                }
            }
        }
        dict set found $tag $result
    }
    return $found
}

# COMPOSED SENSITIVITY

# Lines of a sensitivity file as dicts. The coefficients are those of
# ::wobbit::fit in ps/mV and ps/mV2.
proc ::wobbit::rings::read_sens {path} {
    set entries {}
    foreach row [::wobbit::spice::table_rows $path 12] {
        lassign $row number fields
        foreach value [lrange $fields 5 end] {
            if {![::wobbit::char::is_number $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lassign $fields cell pin sense side quantity slew load
        lappend entries [dict create cell [short $cell] pin $pin sense $sense side $side \
            quantity $quantity slew $slew load $load coefficients [lrange $fields 7 end]]
    }
    return $entries
}

# One coefficient (0 for A, 1 for B) of one quantity of an arc-state over its
# slew and load sub-grid, as a table for ::wobbit::liberty::interpolate
proc ::wobbit::rings::sens_table {entries cell pin side quantity position} {
    set values [dict create]
    foreach entry $entries {
        if {[dict get $entry cell] eq [short $cell] && [dict get $entry pin] eq $pin
                && [dict get $entry side] eq $side && [dict get $entry quantity] eq $quantity} {
            set key [list [expr {double([dict get $entry slew])}] [expr {double([dict get $entry load])}]]
            if {[dict exists $values $key]} {
                error "sensitivity of $cell $pin $side $quantity given twice at slew [lindex $key 0] and load [lindex $key 1]"
            }
            dict set values $key [lindex [dict get $entry coefficients] $position]
        }
    }
    if {![dict size $values]} {
        error "no sensitivity of $cell $pin with $side for $quantity"
    }
    set slews [lsort -real -unique [lmap key [dict keys $values] {lindex $key 0}]]
    set loads [lsort -real -unique [lmap key [dict keys $values] {lindex $key 1}]]
    if {[dict size $values] != [llength $slews] * [llength $loads]} {
        error "sensitivity of $cell $pin $side $quantity is not a full grid of slews and loads"
    }
    set rows [lmap slew $slews {
        lmap load $loads {dict get $values [list $slew $load]}
    }]
    return [dict create index_1 $slews index_2 $loads values $rows]
}

# Slope along the slew axis of a table's bilinear surface at SLEW and LOAD,
# over the interval that holds the slew, the end ones carried on
proc ::wobbit::rings::slew_slope {table slew load} {
    set points [dict get $table index_1]
    set lower 0
    while {$lower < [llength $points] - 2 && $slew >= [lindex $points $lower+1]} {
        incr lower
    }
    set low [lindex $points $lower]
    set high [lindex $points $lower+1]
    return [expr {([::wobbit::liberty::interpolate $table $high $load]
                   - [::wobbit::liberty::interpolate $table $low $load]) / ($high - $low)}]
}

# The sensitivity tables of one coefficient (POSITION 0 for A on dVtn, 1
# for B on dVtp) of the four quantities of an arc-state
proc ::wobbit::rings::coefficient_tables {entries cell pin side position} {
    set tables [dict create]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $quantity [sens_table $entries $cell $pin $side $quantity $position]
    }
    return $tables
}

# Period change in ps/mV when the thresholds of one stage move on one axis,
# split by the edge that the stage's output makes: {rising falling}. POINT
# holds the stage's input transitions and the loads of its rising and
# falling output {rise fall rise_load fall_load} in library units, NEXT the
# same for the next stage. COEFFICIENTS are the sensitivity tables of that
# axis, DELAYS the library's cell_rise and cell_fall tables of the arc. Each
# edge is the stage's own delay change plus the change that its output
# transition makes to the next stage's delay, along the slew axis of its table.
proc ::wobbit::rings::stage_terms {coefficients delays point next} {
    lassign $point rise fall rise_load fall_load
    lassign $next next_rise next_fall next_rise_load next_fall_load
    set interpolate ::wobbit::liberty::interpolate
    # A falling input gives the rising output, which the next stage sees rising
    set rising [expr {[$interpolate [dict get $coefficients cell_rise] $fall $rise_load]
        + [slew_slope [dict get $delays cell_fall] $next_rise $next_fall_load]
          * [$interpolate [dict get $coefficients rise_transition] $fall $rise_load]}]
    set falling [expr {[$interpolate [dict get $coefficients cell_fall] $rise $fall_load]
        + [slew_slope [dict get $delays cell_rise] $next_fall $next_rise_load]
          * [$interpolate [dict get $coefficients fall_transition] $rise $fall_load]}]
    return [list $rising $falling]
}

# Period slopes in ps/mV on dVtn and dVtp of a ring whose stages all move
# together, from the sensitivities of the stage's arc-state. STAGES holds
# the point of each stage as stage_terms takes it.
proc ::wobbit::rings::compose {entries cell pin side delays stages} {
    set count [llength $stages]
    set slopes {}
    foreach position {0 1} {
        set coefficients [coefficient_tables $entries $cell $pin $side $position]
        set total 0.0
        for {set index 0} {$index < $count} {incr index} {
            lassign [stage_terms $coefficients $delays [lindex $stages $index] \
                [lindex $stages [expr {($index + 1) % $count}]]] rising falling
            set total [expr {$total + $rising + $falling}]
        }
        lappend slopes $total
    }
    return $slopes
}

# Stage inputs of a measured ring in library units: stage K is driven by
# node s(K-1) and loaded by the next stage's input pin, whose capacitance
# differs between the edges
proc ::wobbit::rings::stage_points {facts transitions count rise_load fall_load} {
    set scale [expr {[dict get $facts time_unit] * [dict get $facts slew_derate_from_library]}]
    set stages {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set node s[expr {$stage == 1 ? $count : $stage - 1}]
        lappend stages [list [expr {[dict get $transitions $node rise] / $scale}] \
            [expr {[dict get $transitions $node fall] / $scale}] $rise_load $fall_load]
    }
    return $stages
}

# PERIOD FROM A LIBRARY

# Rise and fall capacitance of the pin that every stage drives. There is no
# fallback on capacitance, because a ring loads each edge with its own value.
proc ::wobbit::rings::edge_loads {cell_group pin} {
    set cell [::wobbit::liberty::name $cell_group]
    if {[catch {::wobbit::liberty::child $cell_group pin $pin} pin_group]} {
        error "$cell: $pin_group"
    }
    set loads {}
    foreach name {rise_capacitance fall_capacitance} {
        if {[catch {::wobbit::liberty::attribute $pin_group $name} value]} {
            error "$cell: $value"
        }
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "$cell pin $pin: $name '$value' is not a positive number"
        }
        lappend loads [expr {double($value)}]
    }
    return $loads
}

# The four tables of the negative-unate timing group of PIN. Their templates
# must put the slew on the first axis and the load on the second, which is
# the order that lookup assumes.
proc ::wobbit::rings::stage_tables {written cell_group pin} {
    set cell [::wobbit::liberty::name $cell_group]
    set found {}
    foreach output [::wobbit::liberty::children $cell_group pin] {
        foreach timing [::wobbit::liberty::children $output timing] {
            if {[string trim [::wobbit::liberty::attribute $timing related_pin ""] \"] eq $pin
                    && [::wobbit::liberty::attribute $timing timing_sense ""] eq "negative_unate"} {
                lappend found $timing
            }
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] negative_unate timing groups from $pin, not one"
    }
    set timing [lindex $found 0]

    set tables [dict create]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        set groups [::wobbit::liberty::children $timing $quantity]
        if {[llength $groups] != 1} {
            error "$cell $pin: [llength $groups] $quantity tables, not one"
        }
        set group [lindex $groups 0]
        set template [::wobbit::liberty::name $group]
        if {[catch {::wobbit::liberty::child $written lu_table_template $template} shape]} {
            error "$cell $pin $quantity: $shape"
        }
        foreach variable {variable_1 variable_2} wanted {input_net_transition total_output_net_capacitance} {
            set given [::wobbit::liberty::attribute $shape $variable ""]
            if {$given ne $wanted} {
                error "$cell $pin $quantity: template $template has $variable '$given', not $wanted"
            }
        }
        dict set tables $quantity [::wobbit::liberty::table $group $written]
    }
    return $tables
}

# One table lookup, extrapolated linearly beyond the index as OpenSTA does
proc ::wobbit::rings::lookup {tables quantity slew load} {
    set table [dict get $tables $quantity]
    foreach axis {index_1 index_2} what {slew load} {
        if {![dict exists $table $axis] || [llength [dict get $table $axis]] < 2} {
            error "$quantity has no $what index"
        }
    }
    set value [::wobbit::liberty::interpolate $table $slew $load]
    if {![::wobbit::char::is_number $value]} {
        error "$quantity at slew $slew and load $load is '$value'"
    }
    return $value
}

# Where SLEW or LOAD lies outside the index of QUANTITY, as text, because
# the grid study and the unseen-point check only vouch for the table inside
# it. Empty when both lie inside.
proc ::wobbit::rings::outside {tables quantity slew load} {
    set found {}
    set table [dict get $tables $quantity]
    foreach axis {index_1 index_2} point [list $slew $load] what {slew load} {
        set points [dict get $table $axis]
        set low [tcl::mathfunc::min {*}$points]
        set high [tcl::mathfunc::max {*}$points]
        if {$point < $low} {
            lappend found [format "%s %s %.4g below %.4g" $quantity $what $point $low]
        } elseif {$point > $high} {
            lappend found [format "%s %s %.4g above %.4g" $quantity $what $point $high]
        }
    }
    return $found
}

# Input slews {rise fall iterations} of a ring of identical inverting stages:
# the fixed point of fall = fall_transition(rise, fall load) and rise =
# rise_transition(fall, rise load), iterated from the smallest slew of the
# fall_transition index until both move by less than SETTLED of their value
proc ::wobbit::rings::stage_slews {tables rise_load fall_load} {
    variable iterations
    variable settled
    set rise [tcl::mathfunc::min {*}[dict get $tables fall_transition index_1]]
    set fall ""
    for {set count 1} {$count <= $iterations} {incr count} {
        set next_fall [lookup $tables fall_transition $rise $fall_load]
        set next_rise [lookup $tables rise_transition $next_fall $rise_load]
        if {$next_fall <= 0 || $next_rise <= 0} {
            error [format "a stage transition is not positive (rise %.6g, fall %.6g)" $next_rise $next_fall]
        }
        if {$fall ne "" && abs($next_rise - $rise) < $settled * $next_rise
                && abs($next_fall - $fall) < $settled * $next_fall} {
            return [list $next_rise $next_fall $count]
        }
        set rise $next_rise
        set fall $next_fall
    }
    error [format "stage slews do not settle in %d iterations (rise %.6g and fall %.6g at the last)" \
        $iterations $rise $fall]
}

# Period of a ring of COUNT identical stages from its tables and loads, in
# library time units, with the stage slews that it settles at
proc ::wobbit::rings::predict {tables rise_load fall_load count} {
    lassign [stage_slews $tables $rise_load $fall_load] rise fall iterations
    set period [expr {$count * ([lookup $tables cell_rise $fall $rise_load]
                                + [lookup $tables cell_fall $rise $fall_load])}]
    set outside {}
    foreach {quantity slew load} [list fall_transition $rise $fall_load rise_transition $fall $rise_load \
            cell_rise $fall $rise_load cell_fall $rise $fall_load] {
        lappend outside {*}[outside $tables $quantity $slew $load]
    }
    return [dict create period $period rise $rise fall $fall iterations $iterations outside $outside]
}

# The period of a ring at the kit's thresholds from what measure returns
proc ::wobbit::rings::nominal_period {measured cell} {
    foreach kind {offsets nominal} {
        if {[dict exists $measured $cell $kind r0]} {
            set run [dict get $measured $cell $kind r0]
            if {[dict get $run offset] ni {{} {0 0}}} {
                error "the first $kind run of the $cell ring is at ([dict get $run offset]) mV, not (0, 0)"
            }
            return [dict get $run period]
        }
    }
    error "no run of the $cell ring at the kit's thresholds"
}

# Ring periods predicted from the library against the ring runs. Returns
# the lines and whether a ring missed or could not be predicted.
proc ::wobbit::rings::prediction_lines {facts interfaces measured written} {
    variable stages
    variable accuracy
    set ps [expr {[dict get $facts time_unit] / 1e-12}]
    set ff [expr {[dict get $facts capacitance_unit] / 1e-15}]
    set lines [list "Ring periods from the library's tables at the stage slews that reproduce themselves (bound [format %g [expr {100 * $accuracy}]] % of T)" \
        [format "%-9s %11s %11s %8s %10s %10s %9s %9s %5s  %s" ring "run ps" "library ps" "error" \
            "rise ps" "fall ps" "rise fF" "fall fF" iter result]]
    set ratios {}
    set failed 0
    dict for {cell cell_interface} $interfaces {
        set state [stage_state $cell_interface]
        set pin [dict get $state pin]
        if {[catch {
            set run [nominal_period $measured $cell]
            set group [::wobbit::liberty::child $written cell [dict get $cell_interface name]]
            lassign [edge_loads $group $pin] rise_load fall_load
            set prediction [predict [stage_tables $written $group $pin] $rise_load $fall_load $stages]
            set predicted [expr {[dict get $prediction period] * [dict get $facts time_unit]}]
            lassign [period_error $predicted $run $accuracy] error pass
        } message]} {
            lappend lines "$cell FAILED: $message"
            set failed 1
            continue
        }
        if {!$pass} {
            set failed 1
        }
        lappend ratios [expr {abs($error) / $accuracy}]
        lappend lines [format "%-9s %11.3f %11.3f %+7.2f%% %10.3f %10.3f %9.4f %9.4f %5d  %s" $cell \
            [expr {$run / 1e-12}] [expr {$predicted / 1e-12}] [expr {100 * $error}] \
            [expr {[dict get $prediction rise] * $ps}] [expr {[dict get $prediction fall] * $ps}] \
            [expr {$rise_load * $ff}] [expr {$fall_load * $ff}] [dict get $prediction iterations] \
            [expr {$pass ? "pass" : "MISS"}]]
        if {[llength [dict get $prediction outside]]} {
            lappend lines "          extrapolated: [join [dict get $prediction outside] {, }]"
        }
    }
    lappend lines "rise and fall are the stage input slews in the library's measure, and each load is the\
 stage pin's capacitance for the edge that the pin makes"
    if {[llength $ratios]} {
        lappend lines "" {*}[::wobbit::report::histogram $ratios "|error| / 10 % of T, every ring predicted"]
    } else {
        lappend lines "FAILED: no ring was predicted"
        set failed 1
    }
    return [list $lines $failed]
}

# RING RUNS

# Step and window from the scout's period, kept to three digits so that a
# change in the scout's last digits leaves the decks and their cache alone.
# LENGTHS may give other settle, periods and window counts.
proc ::wobbit::rings::plan_for {estimate {fraction 1.0} {lengths ""}} {
    variable steps
    variable window
    variable settle
    variable periods
    variable spread
    set lengths [dict merge [dict create settle $settle periods $periods window $window] $lengths]
    set estimate [format %.3g $estimate]
    return [dict create step [expr {$estimate / $steps * $fraction}] \
        stop [expr {[dict get $lengths window] * $estimate}] \
        settle [dict get $lengths settle] periods [dict get $lengths periods] spread $spread]
}

proc ::wobbit::rings::cpu_per_transient {values transients} {
    if {![dict exists $values _cpu_seconds]} {
        return "-"
    }
    return [format %.2f [expr {[dict get $values _cpu_seconds] / $transients}]]
}

# Scout runs, then the flavour sessions, their step and window studies and
# one nominal run of every other ring. Returns the sessions and what each measured.
proc ::wobbit::rings::measure {facts interfaces build} {
    variable corner
    variable cells
    variable flavours
    variable stages
    variable scout
    variable long

    # SCOUT RUNS
    set jobs {}
    set descriptions [dict create]
    foreach cell $cells {
        lassign [session $facts [dict get $interfaces $cell] ring_${cell}_${corner}_scout $scout {}] job description
        lappend jobs $job
        dict set descriptions $cell $description
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]

    # RING RUNS
    set offsets [concat $::wobbit::fit::offsets $::wobbit::fit::checks]
    set jobs {}
    set sessions [dict create]
    foreach cell $cells {
        set description [dict get $descriptions $cell]
        set estimate [dict get [results $description [dict get $outputs [dict get $description name]]] r0 period]
        set cell_interface [dict get $interfaces $cell]
        set prefix ring_${cell}_$corner
        if {$cell in [dict values $flavours]} {
            set runs [list offsets [list [plan_for $estimate] $offsets $stages 1] step [list [plan_for $estimate 0.5] {}] \
                window [list [plan_for $estimate 1.0 $long] {}]]
        } else {
            set runs [list nominal [list [plan_for $estimate] {}]]
        }
        foreach {kind run} $runs {
            lassign [session $facts $cell_interface ${prefix}_$kind {*}$run] job description
            lappend jobs $job
            dict set sessions $cell $kind $description
        }
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]
    set measured [dict create]
    dict for {cell kinds} $sessions {
        dict for {kind description} $kinds {
            set values [dict get $outputs [dict get $description name]]
            dict set measured $cell $kind [results $description $values]
            dict set measured $cell ${kind}_cpu [cpu_per_transient $values [llength [dict get $description runs]]]
        }
    }
    return [list $sessions $measured]
}

# JUDGEMENTS

# Change of the period between two maximum steps, or two windows, as a share
# of the first run's period, and whether it lies within RESOLUTION
proc ::wobbit::rings::step_change {coarse fine resolution {study "step study"}} {
    foreach value [list $coarse $fine] {
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "$study: '$value' is not a period"
        }
    }
    set change [expr {abs($fine - $coarse) / $coarse}]
    return [list $change [expr {$change <= $resolution}]]
}

# The direct period at OFFSET, the model's, their difference as a share of
# the direct period, and whether it lies within TOLERANCE
proc ::wobbit::rings::model_error {model offset tolerance} {
    if {![dict exists $model direct $offset]} {
        error "no direct ring run at offset ($offset) mV"
    }
    set direct [dict get $model direct $offset]
    if {![::wobbit::char::is_number $direct] || $direct <= 0} {
        error "the direct period at offset ($offset) mV is '$direct'"
    }
    set predicted [expr {[dict get $model nominal] + [::wobbit::fit::evaluate [dict get $model coefficients] {*}$offset] * 1e-12}]
    set error [expr {($predicted - $direct) / $direct}]
    return [list $direct $predicted $error [expr {abs($error) <= $tolerance}]]
}

# A composed slope against the fitted one, as a share of the fitted one
proc ::wobbit::rings::slope_difference {value fitted agreement} {
    if {![::wobbit::char::is_number $value] || ![::wobbit::char::is_number $fitted] || $fitted == 0} {
        error "slopes '$value' and '$fitted' cannot be compared"
    }
    set difference [expr {($value - $fitted) / abs($fitted)}]
    return [list $difference [expr {abs($difference) <= $agreement}]]
}

# A period predicted from a library against the ring run, as a share of the
# ring's period, and whether it lies within BOUND. WHAT names the two
# values in the error of a value that is not a positive number.
proc ::wobbit::rings::period_error {predicted measured bound {what periods}} {
    foreach value [list $predicted $measured] {
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "$what '$predicted' and '$measured' cannot be compared"
        }
    }
    set error [expr {($predicted - $measured) / $measured}]
    return [list $error [expr {abs($error) <= $bound}]]
}

# Period model of one flavour from its session's runs
proc ::wobbit::rings::model {cell runs} {
    set nominal [dict get $runs r0 period]
    set changes [dict create]
    set direct [dict create]
    dict for {tag run} $runs {
        dict set direct [dict get $run offset] [dict get $run period]
        if {[dict get $run offset] in $::wobbit::fit::offsets} {
            dict set changes [dict get $run offset] [expr {([dict get $run period] - $nominal) / 1e-12}]
        }
    }
    set coefficients [::wobbit::fit::quadratic $changes]
    return [dict create cell $cell nominal $nominal coefficients $coefficients direct $direct \
        residuals [::wobbit::fit::residuals $coefficients $changes]]
}

# FLAVOUR -> period model of every flavour
proc ::wobbit::rings::fitted_models {measured} {
    variable flavours
    set models [dict create]
    foreach {flavour cell} $flavours {
        dict set models $flavour [model $cell [dict get $measured $cell offsets]]
    }
    return $models
}

# Composed slopes of each flavour against its fitted A and B
proc ::wobbit::rings::composed_lines {facts interfaces models measured entries written} {
    variable stages
    variable agreement
    set lines [list [format "%-7s %-6s %12s %12s %12s  %s" flavour slope composed fitted difference result]]
    set notes {}
    dict for {flavour model} $models {
        set cell [dict get $model cell]
        set cell_interface [dict get $interfaces $cell]
        set state [stage_state $cell_interface]
        set pin [dict get $state pin]
        set group [::wobbit::liberty::child $written cell [dict get $cell_interface name]]
        lassign [edge_loads $group $pin] rise_load fall_load
        set tables [stage_tables $written $group $pin]
        set delays [dict create cell_rise [dict get $tables cell_rise] cell_fall [dict get $tables cell_fall]]
        set points [stage_points $facts [dict get $measured $cell offsets r0 transitions] $stages $rise_load $fall_load]
        set composed [compose $entries [dict get $cell_interface name] $pin [side_text $state] $delays $points]
        foreach label {dVtn dVtp} value $composed fitted [lrange [dict get $model coefficients] 0 1] {
            lassign [slope_difference $value $fitted $agreement] difference agree
            lappend lines [format "%-7s %-6s %+12.4f %+12.4f %+11.2f%%  %s" $flavour $label $value $fitted \
                [expr {100 * $difference}] [expr {$agree ? "agree" : "miss"}]]
        }
        set rise 0.0
        set fall 0.0
        foreach point $points {
            set rise [expr {$rise + [lindex $point 0] / [llength $points]}]
            set fall [expr {$fall + [lindex $point 1] / [llength $points]}]
        }
        set ps [expr {[dict get $facts time_unit] / 1e-12}]
        set ff [expr {[dict get $facts capacitance_unit] / 1e-15}]
        lappend notes [format "%s stages: input rise %.2f ps and fall %.2f ps (mean of the stages), load %.4f fF rising and %.4f fF falling" \
            $flavour [expr {$rise * $ps}] [expr {$fall * $ps}] [expr {$rise_load * $ff}] [expr {$fall_load * $ff}]]
    }
    return [concat $lines $notes [list "a miss is listed in signoff/pending as miss:fit:composed_sensitivity"]]
}

# LIBRARY PART

# The header facts that the ring runs were measured and scaled with, which a
# library must share for its tables to be compared with them
proc ::wobbit::rings::header_difference {facts library_facts} {
    set differences {}
    if {[dict get $library_facts corner] ne [dict get $facts corner]} {
        lappend differences "corner [dict get $library_facts corner], not [dict get $facts corner]"
    }
    foreach name {
        voltage temperature time_unit capacitance_unit slew_derate_from_library
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        set ours [dict get $facts $name]
        set theirs [dict get $library_facts $name]
        if {abs($theirs - $ours) > 1e-9 * abs($ours)} {
            lappend differences "$name $theirs, not $ours"
        }
    }
    return $differences
}

# Everything of the report that reads LIBRARY: the periods predicted from it
# and the composed slopes, which also read SENS. Returns the lines and
# whether any of it failed or could not run.
proc ::wobbit::rings::library_lines {facts interfaces models measured sens library} {
    variable agreement
    set lines [list "Library $library" ""]
    if {![file exists $library]} {
        lappend lines "FAILED: the library $library does not exist, so no period is predicted and no slope composed"
        return [list $lines 1]
    }
    if {[catch {
        set written [::wobbit::liberty::read $library]
        set differences [header_difference $facts [::wobbit::header::facts $written]]
    } message]} {
        lappend lines "FAILED: $library cannot be used: $message"
        return [list $lines 1]
    }
    if {[llength $differences]} {
        lappend lines "FAILED: the library's header differs from the one the rings were run with: [join $differences {, }]"
        return [list $lines 1]
    }

    # PREDICTED PERIODS
    lassign [prediction_lines $facts $interfaces $measured $written] predicted failed
    lappend lines {*}$predicted ""

    # COMPOSED SENSITIVITY
    lappend lines "Period slopes composed from the cell sensitivities against the fitted A and B (bound [expr {100 * $agreement}] %)"
    if {![file exists $sens]} {
        lappend lines "FAILED: the sensitivity file $sens does not exist (bin/wobbit sens writes it)"
        set failed 1
    } elseif {![dict size $models]} {
        lappend lines "FAILED: no period model to compose the slopes of"
        set failed 1
    } elseif {[catch {composed_lines $facts $interfaces $models $measured [read_sens $sens] $written} composed]} {
        lappend lines "FAILED: $composed"
        set failed 1
    } else {
        lappend lines {*}$composed
    }
    return [list $lines $failed]
}

# COMMAND

# The library and the report path from the command's arguments. A library
# named by --library gets a report of its own beside the default one.
proc ::wobbit::rings::options {arguments build} {
    variable corner
    set usage "usage: bin/wobbit rings ?--library FILE?"
    if {[catch {llength $arguments} count]} {
        error $usage
    }
    if {$count == 0} {
        return [list [file join $build lib $corner wobbit__$corner.lib] [file join $build reports rings_$corner.txt]]
    }
    lassign $arguments option path
    set stem [file rootname [file tail $path]]
    if {$count != 2 || $option ne "--library" || $stem eq ""} {
        error $usage
    }
    return [list [file normalize $path] [file join $build reports rings_${corner}_$stem.txt]]
}

proc ::wobbit::rings::main {arguments} {
    variable root
    variable corner
    variable cells
    variable flavours
    variable planning
    variable stages
    variable tolerance
    variable resolution
    variable steps
    variable window
    variable settle
    variable periods
    variable long
    variable shortening

    set build [file join $root build]
    if {[catch {options $arguments $build} chosen]} {
        puts stderr $chosen
        return 2
    }
    lassign $chosen library path
    set began [clock milliseconds]
    lassign [::wobbit::build::kit $corner] kit facts
    set interfaces [dict create]
    foreach cell $cells {
        dict set interfaces $cell [::wobbit::char::interface $kit sky130_fd_sc_hd__$cell]
    }
    lassign [measure $facts $interfaces $build] sessions measured

    set failed 0
    set ps 1e-12
    set lines [list "Ring oscillators at $corner, $stages stages of each cell wired as an inverter" \
        "period at Vdd/2 on s1, mean of $periods periods after $settle periods of settling" \
        "maximum step 1/$steps and window $window of the period of a scout run, gear, reltol 1e-5" ""]

    # NOMINAL PERIODS
    lappend lines [format "%-9s %-7s %-9s %11s %11s %17s" ring stage ties "period ps" "step ps" "CPU s/transient"]
    foreach cell $cells {
        set state [stage_state [dict get $interfaces $cell]]
        set kind [expr {[dict exists $measured $cell offsets] ? "offsets" : "nominal"}]
        lappend lines [format "%-9s %-7s %-9s %11.4f %11.4f %17s" $cell [dict get $state pin] [side_text $state] \
            [expr {[dict get $measured $cell $kind r0 period] / $ps}] \
            [expr {[dict get $sessions $cell $kind plan step] / $ps}] [dict get $measured $cell ${kind}_cpu]]
    }
    lappend lines "CPU of a session divided by its transients, model loading included" ""

    # STEP STUDY
    lappend lines "Step study, nominal period at two maximum steps (bound [::wobbit::char::number $resolution] of T)" \
        [format "%-9s %9s %13s %9s %13s %12s" ring "step ps" "period ps" "step ps" "period ps" "change / T"]
    foreach {flavour cell} $flavours {
        set coarse [dict get $measured $cell offsets r0 period]
        set fine [dict get $measured $cell step r0 period]
        lassign [step_change $coarse $fine $resolution] change pass
        if {!$pass} {
            set failed 1
        }
        lappend lines [format "%-9s %9.4f %13.5f %9.4f %13.5f %12.2e%s" $cell \
            [expr {[dict get $sessions $cell offsets plan step] / $ps}] [expr {$coarse / $ps}] \
            [expr {[dict get $sessions $cell step plan step] / $ps}] [expr {$fine / $ps}] $change \
            [expr {$pass ? "" : "  MISS"}]]
    }
    lappend lines ""

    # WINDOW STUDY
    lappend lines "Window study, nominal period after [dict get $long settle] periods of settling over\
 [dict get $long periods] periods in [dict get $long window] (bound [::wobbit::char::number $shortening] of T)" \
        [format "%-9s %13s %13s %12s" ring "short ps" "long ps" "change / T"]
    foreach {flavour cell} $flavours {
        set short [dict get $measured $cell offsets r0 period]
        set reference [dict get $measured $cell window r0 period]
        lassign [step_change $reference $short $shortening "window study"] change pass
        if {!$pass} {
            set failed 1
        }
        lappend lines [format "%-9s %13.5f %13.5f %12.2e%s" $cell [expr {$short / $ps}] [expr {$reference / $ps}] \
            $change [expr {$pass ? "" : "  MISS"}]]
    }
    lappend lines ""

    # PERIOD MODELS
    lappend lines "Period models: change of T in ps from the (0, 0) run, quadratic in dVtn and dVtp in mV" \
        [format "%-7s %-8s %11s %9s %9s %10s %10s %10s   %s" flavour ring "T ps" "A ps/mV" "B ps/mV" C D E "planning T, A, B"]
    set models [fitted_models $measured]
    set ratios {}
    dict for {flavour model} $models {
        set cell [dict get $model cell]
        set bound [expr {$tolerance * [dict get $model nominal] / $ps}]
        foreach residual [dict get $model residuals] {
            lappend ratios [expr {abs($residual) / $bound}]
        }
        lassign [dict get $model coefficients] a b c d e
        lassign [dict get $planning $flavour] planned_period planned_a planned_b
        lappend lines [format "%-7s %-8s %11.4f %+9.4f %+9.4f %+10.3e %+10.3e %+10.3e   %.1f, %+.3f, %+.3f" \
            $flavour $cell [expr {[dict get $model nominal] / $ps}] $a $b $c $d $e $planned_period $planned_a $planned_b]
    }
    lappend lines "" {*}[::wobbit::report::histogram $ratios "fit residuals at the ten offsets / (4e-4 T), both flavours"] ""

    # CHECKS
    lappend lines "Period models at offsets no fit saw, against direct runs (bound 4e-4 of T)" \
        [format "%-7s %12s %13s %13s %11s  %s" flavour "offset mV" "direct ps" "model ps" "error / T" result]
    dict for {flavour model} $models {
        foreach offset $::wobbit::fit::checks {
            lassign [model_error $model $offset $tolerance] direct predicted error pass
            if {!$pass} {
                set failed 1
            }
            lappend lines [format "%-7s %12s %13.4f %13.4f %+11.2e  %s" $flavour "([join $offset {, }])" \
                [expr {$direct / $ps}] [expr {$predicted / $ps}] $error [expr {$pass ? "pass" : "MISS"}]]
        }
    }
    lappend lines ""

    # MODEL FILE
    set models_path [file join $build rings models_$corner.txt]
    file delete $models_path
    if {$failed} {
        lappend lines "No model file is written, because a period model, the step study or the window study is outside its bound" ""
    } else {
        set written [dict create]
        set plans [dict create]
        dict for {flavour model} $models {
            set cell [dict get $model cell]
            dict set written $flavour [dict create cell $cell period [expr {[dict get $model nominal] / $ps}] \
                coefficients [dict get $model coefficients]]
            dict set plans $flavour [dict get $sessions $cell offsets plan]
        }
        ::wobbit::fit::write_models $models_path $corner $written $plans
        lappend lines "Period models written to $models_path" ""
    }

    # LIBRARY
    set sens [file join $build sens $corner.sens]
    lassign [library_lines $facts $interfaces $models $measured $sens $library] more library_failed
    lappend lines {*}$more

    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "rings: wrote $path in [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]] s"
    set reasons {}
    if {$failed} {
        lappend reasons "a period model, the step study or the window study is outside its bound"
    }
    if {$library_failed} {
        lappend reasons "a period from the library misses or a library check could not run"
    }
    if {[llength $reasons]} {
        puts "rings: FAILED, [join $reasons {, and }]"
        return 1
    }
    return 0
}

package provide wobbit::rings 0.1
