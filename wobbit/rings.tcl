package require wobbit::liberty
package require wobbit::header
package require wobbit::spice
package require wobbit::char
package require wobbit::fit
package require wobbit::report
package require wobbit::unseen
package require wobbit::build

namespace eval ::wobbit::rings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable cells {inv_1 nand2_2 nor3_1 a21oi_2 xnor2_1 clkinv_8}
    variable flavours {NAND nand2_2 NOR nor3_1}
    variable planning {NAND {353.3 0.302 -0.284} NOR {870.8 0.601 -0.923}}   ;# T ps, A and B ps/mV
    variable stages 5
    variable settle 3           ;# periods left out at the start
    variable periods 10         ;# periods averaged
    variable spread 1e-3        ;# (max - min) / T of the averaged periods
    variable tolerance 4e-4     ;# period model against a direct run, share of T
    variable resolution 4e-5    ;# step study, share of T
    variable agreement 0.02     ;# composed slopes against the fitted ones
    variable steps 1500         ;# estimated period over the maximum step
    variable window 16          ;# transient length in estimated periods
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
    set parts {}
    dict for {pin level} [dict get $state side] {
        lappend parts $pin=$level
    }
    return [expr {[llength $parts] ? [join $parts ,] : "-"}]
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

# Every transistor of every stage as {vector instance polarity}
proc ::wobbit::rings::instances {cell count} {
    set found {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        foreach device [::wobbit::char::devices [::wobbit::char::kit_netlist] $cell] {
            lassign $device name model side
            lappend found [list s${stage}_$name "@m.xs$stage.$name.m$model\[delvto\]" $side]
        }
    }
    return $found
}

# DECKS

# One transient. OFFSET {n p} in mV is added to the base delvto of every
# transistor, or nothing is altered when it is empty.
proc ::wobbit::rings::run_text {facts plan tag offset instances count slews} {
    set number ::wobbit::char::number
    set vdd [dict get $facts voltage]
    set half [$number [expr {[dict get $facts output_threshold_pct_rise] * $vdd / 100.0}]]
    set first [expr {[dict get $plan settle] + 1}]
    set last [expr {$first + [dict get $plan periods]}]

    set alters {}
    set intended [dict create]
    if {[llength $offset]} {
        lassign $offset n p
        foreach instance $instances {
            lassign $instance vector path polarity
            set shift [$number [expr {($polarity eq "n" ? $n : $p) / 1000.0}]]
            set sum [expr {$shift < 0 ? "base_$vector - [string range $shift 1 end]" : "base_$vector + $shift"}]
            lappend alters "alter $path = $sum" \
                "let ${tag}_$vector = $path" "echo readback ${tag}_$vector \$&${tag}_$vector"
            dict set intended ${tag}_$vector [list base_$vector $shift]
        }
        set label "dVtn $n mV, dVtp $p mV"
    } else {
        set label "kit thresholds"
    }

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

# A session of one ring: a job for the runner and what its values must show.
# PLAN holds step and stop in seconds and the settle, periods and spread of
# the period measurement. Each offset is one transient; an empty list of
# offsets gives one transient at the kit's thresholds. Stage transitions are
# measured in the first transient when SLEWS is set.
proc ::wobbit::rings::session {facts cell_interface name plan offsets {count 5} {slews 0}} {
    set cell [dict get $cell_interface name]
    set netlist [::wobbit::char::kit_netlist]
    set altered [expr {[llength $offsets] > 0}]
    if {!$altered} {
        set offsets [list {}]
    }
    set instances [expr {$altered ? [instances $cell $count] : {}}]

    set bases {}
    set expect {}
    foreach instance $instances {
        set vector [lindex $instance 0]
        lappend bases "let base_$vector = [lindex $instance 1]" "echo readback base_$vector \$&base_$vector"
        lappend expect base_$vector
    }
    set blocks {}
    set runs {}
    set index 0
    foreach offset $offsets {
        set tag r$index
        lassign [run_text $facts $plan $tag $offset $instances $count [expr {$slews && $index == 0}]] text intended
        lappend blocks $text
        lappend runs [dict create tag $tag offset $offset intended $intended]
        lappend expect ${tag}_rises {*}[dict keys $intended]
        incr index
    }

    set deck [::wobbit::spice::render [::wobbit::spice::template ring.sp] [dict create \
        TITLE "wobbit $name" MODELS [::wobbit::char::kit_models] PROCESS [dict get $facts process] \
        NETLIST $netlist TEMPERATURE [::wobbit::char::number [dict get $facts temperature]] \
        VDD [::wobbit::char::number [dict get $facts voltage]] \
        STAGES [join [stage_lines $cell_interface [::wobbit::char::subckt_ports $netlist $cell] $count] \n] \
        START [start_text $facts $count] BASES [join $bases \n] RUNS [join $blocks \n]]]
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
        set where [expr {[llength [dict get $run offset]] ? "at ([join [dict get $run offset] {, }]) mV" : "at the kit's thresholds"}]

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
    set number 0
    foreach line [split [::wobbit::spice::read_text $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {
            error "$path line $number: [llength $fields] fields, not 12"
        }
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

# Period slopes in ps/mV on dVtn and dVtp from the sensitivities of the
# stage's arc-state. STAGES holds each stage's input transitions and output
# load {rise fall load} in library units, DELAYS the library's cell_rise and
# cell_fall tables of the arc. A stage's transition change moves the next
# stage's delay along the slew axis of its table.
proc ::wobbit::rings::compose {entries cell pin side delays stages} {
    set count [llength $stages]
    set slopes {}
    foreach position {0 1} {
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            set coefficient($quantity) [sens_table $entries $cell $pin $side $quantity $position]
        }
        set total 0.0
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $stages $index] rise fall load
            lassign [lindex $stages [expr {($index + 1) % $count}]] next_rise next_fall next_load

            # Rising input gives the falling output, which the next stage sees falling
            set total [expr {$total
                + [::wobbit::liberty::interpolate $coefficient(cell_fall) $rise $load]
                + [::wobbit::liberty::interpolate $coefficient(cell_rise) $fall $load]
                + [slew_slope [dict get $delays cell_rise] $next_fall $next_load]
                  * [::wobbit::liberty::interpolate $coefficient(fall_transition) $rise $load]
                + [slew_slope [dict get $delays cell_fall] $next_rise $next_load]
                  * [::wobbit::liberty::interpolate $coefficient(rise_transition) $fall $load]}]
        }
        lappend slopes $total
    }
    return $slopes
}

# Stage inputs of a measured ring in library units: stage K is driven by
# node s(K-1) and loaded by the next stage's input pin
proc ::wobbit::rings::stage_points {facts transitions count capacitance} {
    set scale [expr {[dict get $facts time_unit] * [dict get $facts slew_derate_from_library]}]
    set stages {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set node s[expr {$stage == 1 ? $count : $stage - 1}]
        lappend stages [list [expr {[dict get $transitions $node rise] / $scale}] \
            [expr {[dict get $transitions $node fall] / $scale}] $capacitance]
    }
    return $stages
}

# COMMAND

# Step and window from the scout's period, kept to three digits so that a
# change in the scout's last digits leaves the decks and their cache alone
proc ::wobbit::rings::plan_for {estimate {fraction 1.0}} {
    variable steps
    variable window
    variable settle
    variable periods
    variable spread
    set estimate [format %.3g $estimate]
    return [dict create step [expr {$estimate / $steps * $fraction}] stop [expr {$window * $estimate}] \
        settle $settle periods $periods spread $spread]
}

proc ::wobbit::rings::cpu_per_transient {values transients} {
    if {![dict exists $values _cpu_seconds]} {
        return "-"
    }
    return [format %.2f [expr {[dict get $values _cpu_seconds] / $transients}]]
}

# Scout runs, then the flavour sessions, their step study and one nominal
# run of every other ring. Returns the sessions and what each measured.
proc ::wobbit::rings::measure {facts interfaces build} {
    variable corner
    variable cells
    variable flavours
    variable stages
    variable scout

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
            set runs [list offsets [list [plan_for $estimate] $offsets $stages 1] step [list [plan_for $estimate 0.5] {}]]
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

# Period model of one flavour from its session's runs
# JUDGEMENTS

# Change of the period between two maximum steps, as a share of the coarser
# run's period, and whether it lies within RESOLUTION
proc ::wobbit::rings::step_change {coarse fine resolution} {
    foreach value [list $coarse $fine] {
        if {![::wobbit::char::is_number $value] || $value <= 0} {
            error "step study: '$value' is not a period"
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

# Composed slopes of each flavour against its fitted A and B
proc ::wobbit::rings::composed_lines {facts interfaces models measured sens library} {
    variable stages
    variable agreement
    set entries [read_sens $sens]
    set written [::wobbit::liberty::read $library]
    set lines [list [format "%-7s %-6s %12s %12s %12s  %s" flavour slope composed fitted difference result]]
    set notes {}
    dict for {flavour model} $models {
        set cell [dict get $model cell]
        set cell_interface [dict get $interfaces $cell]
        set state [stage_state $cell_interface]
        set pin [dict get $state pin]
        set group [::wobbit::liberty::child $written cell [dict get $cell_interface name]]
        set capacitance [::wobbit::liberty::attribute [::wobbit::liberty::child $group pin $pin] capacitance]
        set delays [dict create]
        foreach quantity {cell_rise cell_fall} {
            dict set delays $quantity [::wobbit::unseen::timing_table $group $pin negative_unate $quantity]
        }
        set points [stage_points $facts [dict get $measured $cell offsets r0 transitions] $stages $capacitance]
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
        lappend notes [format "%s stages: input rise %.2f ps and fall %.2f ps (mean of the stages), load %.3f fF" \
            $flavour [expr {$rise * [dict get $facts time_unit] / 1e-12}] [expr {$fall * [dict get $facts time_unit] / 1e-12}] \
            [expr {$capacitance * [dict get $facts capacitance_unit] / 1e-15}]]
    }
    return [concat $lines $notes [list "a miss is listed in signoff/pending as miss:fit:composed_sensitivity"]]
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
    variable agreement
    variable steps
    variable window
    variable settle
    variable periods

    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit rings"
        return 2
    }
    set began [clock milliseconds]
    set build [file join $root build]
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

    # PERIOD MODELS
    lappend lines "Period models: change of T in ps from the (0, 0) run, quadratic in dVtn and dVtp in mV" \
        [format "%-7s %-8s %11s %9s %9s %10s %10s %10s   %s" flavour ring "T ps" "A ps/mV" "B ps/mV" C D E "planning T, A, B"]
    set models [dict create]
    set ratios {}
    foreach {flavour cell} $flavours {
        set model [model $cell [dict get $measured $cell offsets]]
        dict set models $flavour $model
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

    # COMPOSED SENSITIVITY
    set sens [file join $build sens $corner.sens]
    set library [file join $build lib $corner wobbit__$corner.lib]
    lappend lines "Period slopes composed from the cell sensitivities against the fitted A and B (bound [expr {100 * $agreement}] %)"
    if {![file exists $sens]} {
        lappend lines "not run: $sens does not exist"
    } elseif {![file exists $library]} {
        lappend lines "not run: $library does not exist"
    } else {
        lappend lines {*}[composed_lines $facts $interfaces $models $measured $sens $library]
    }

    set path [file join $build reports rings_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "rings: wrote $path in [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]] s"
    if {$failed} {
        puts "rings: FAILED, a period model or the step study is outside its bound"
        return 1
    }
    return 0
}

package provide wobbit::rings 0.1
