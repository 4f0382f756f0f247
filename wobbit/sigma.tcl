package require wobbit::rings
package require wobbit::pending
package require wobbit::jitter
package require wobbit::dwell
package require wobbit::grid
package require math
package require math::statistics
# tcllib's math loads ln_Gamma, which the chi-square distribution uses, by
# auto-loading, and sta's unknown handler runs the result of an auto-loaded
# call as a command, so the proc is loaded here by name before any call
auto_load ::math::ln_Gamma

namespace eval ::wobbit::sigma {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable spread 20.0        ;# mV on dVtn and on dVtp of every stage, as in the paper's Monte Carlo study
    variable samples 100        ;# Monte Carlo samples of a ring, all in one session
    variable seed 20261221      ;# first state of the generator, 1 to 2^31 - 2
    variable bound 0.15         ;# formula sigma_T against the Monte Carlo's, the specification's
    variable direct 0.30        ;# one-stage runs against the composed slopes, this check's own figure
    variable confidence 0.95    ;# of the chi-square interval of the Monte Carlo sigma_T
    variable monitored {nand2_2 nor3_1}   ;# rings whose Monte Carlo CI runs
    variable checked nand2_2    ;# ring whose one-stage runs are held to the composed slopes
    variable steps 300          ;# estimated period over the maximum step
    variable resolution 1e-4    ;# step study: change of a sample's period from nominal, share of T
    variable window 7.5         ;# transient length in estimated periods
    variable settle 2           ;# periods left out at the start
    variable periods 4          ;# periods averaged
    variable uniform 1e-3       ;# (max - min) / T of the averaged periods
}

# GENERATOR

# The minimal standard generator of Park and Miller: state 16807 times the
# last modulo 2^31 - 1, in integers, so every machine gives the same states
proc ::wobbit::sigma::next_state {state} {
    return [expr {(16807 * $state) % 2147483647}]
}

# COUNT standard normal numbers from SEED by the Box-Muller transform, two
# from each pair of uniforms, and the generator's last state
proc ::wobbit::sigma::normals {seed count} {
    if {![string is wideinteger -strict $seed] || $seed < 1 || $seed > 2147483646} {
        error "seed '$seed' is not between 1 and 2147483646"
    }
    set state $seed
    set values {}
    set pi [expr {acos(-1.0)}]
    while {[llength $values] < $count} {
        set state [next_state $state]
        set first [expr {$state / 2147483647.0}]
        set state [next_state $state]
        set second [expr {$state / 2147483647.0}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(2.0 * $pi * $second)}] [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [list [lrange $values 0 [expr {$count - 1}]] $state]
}

# Threshold shifts of SAMPLES samples of a ring of COUNT stages: each sample
# a list of {dVtn dVtp} in mV for stage 1 to COUNT, SIGMA times a standard
# normal, rounded to 1 uV so that the deck holds them exactly and a last-bit
# difference of log, cos or sin between machines changes a draw only where
# it lies on a rounding tie. The draws run sample by sample, stage by
# stage, N before P.
proc ::wobbit::sigma::draws {seed samples count sigma} {
    lassign [normals $seed [expr {2 * $samples * $count}]] values
    set drawn {}
    set index 0
    for {set sample 0} {$sample < $samples} {incr sample} {
        set stages {}
        for {set stage 0} {$stage < $count} {incr stage} {
            set pair {}
            foreach axis {n p} {
                lappend pair [expr {round([lindex $values $index] * $sigma * 1000.0) / 1000.0}]
                incr index
            }
            lappend stages $pair
        }
        lappend drawn $stages
    }
    return $drawn
}

# FORMULAS

# Equation 2 of the paper: sigma_T from the per-stage period slopes in
# ps/mV and the threshold spreads in mV, over COUNT stages
proc ::wobbit::sigma::equation2 {count slope_n slope_p sigma_n sigma_p} {
    foreach value [list $count $slope_n $slope_p $sigma_n $sigma_p] {
        if {![::wobbit::char::is_number $value]} {
            error "equation 2 takes numbers, not '$value'"
        }
    }
    return [expr {sqrt($count * $slope_n ** 2 * $sigma_n ** 2 + $count * $slope_p ** 2 * $sigma_p ** 2)}]
}

# Equation 1 of the paper: sigma_T from the spreads of a stage's t_LH and
# t_HL in ps, each entering the period once a stage. It takes the two as
# independent.
proc ::wobbit::sigma::equation1 {count sigma_lh sigma_hl} {
    foreach value [list $count $sigma_lh $sigma_hl] {
        if {![::wobbit::char::is_number $value]} {
            error "equation 1 takes numbers, not '$value'"
        }
    }
    return [expr {sqrt($count * $sigma_lh ** 2 + $count * $sigma_hl ** 2)}]
}

# The spreads of a stage's t_LH and t_HL in ps from its edge terms {rising
# falling} on each axis in ps/mV and the threshold spread in mV
proc ::wobbit::sigma::edge_spreads {terms_n terms_p sigma} {
    lassign $terms_n rising_n falling_n
    lassign $terms_p rising_p falling_p
    return [list [expr {$sigma * hypot($rising_n, $rising_p)}] [expr {$sigma * hypot($falling_n, $falling_p)}]]
}

# Lower and upper ratio of the true sigma to a sample sigma of COUNT values
# at CONFIDENCE, from the chi-square distribution with COUNT - 1 degrees
proc ::wobbit::sigma::interval {count confidence} {
    if {![string is integer -strict $count] || $count < 2} {
        error "an interval needs at least two samples, not '$count'"
    }
    if {![::wobbit::char::is_number $confidence] || $confidence <= 0 || $confidence >= 1} {
        error "confidence '$confidence' is not between 0 and 1"
    }
    set degrees [expr {$count - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    set upper [chisquare_quantile $degrees [expr {1.0 - $tail}]]
    set lower [chisquare_quantile $degrees $tail]
    return [list [expr {sqrt($degrees / $upper)}] [expr {sqrt($degrees / $lower)}]]
}

# The chi-square quantile by bisection of tcllib's distribution function
proc ::wobbit::sigma::chisquare_quantile {degrees probability} {
    set low 0.0
    set high [expr {$degrees + 20.0 * sqrt(2.0 * $degrees) + 20.0}]
    for {set count 0} {$count < 200 && $high - $low > 1e-10 * $high} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::math::statistics::cdf-chisquare $degrees $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Mean and sample sigma (n - 1) of a list of numbers
proc ::wobbit::sigma::moments {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values, at least two are needed for a sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# JUDGEMENTS

# A formula sigma_T against the Monte Carlo's, as a share of the Monte
# Carlo's, and whether it lies within BOUND
proc ::wobbit::sigma::judge {formula carlo bound} {
    return [::wobbit::rings::period_error $formula $carlo $bound sigma]
}

# A period change of a one-stage run against the composed per-stage slope
# times the shift, as the composed change over the run's less 1, and whether
# it lies within BOUND
proc ::wobbit::sigma::stage_check {change composed bound} {
    foreach value [list $change $composed] {
        if {![::wobbit::char::is_number $value]} {
            error "period changes '$change' and '$composed' cannot be compared"
        }
    }
    if {$change == 0} {
        error "the one-stage run did not move the period"
    }
    set error [expr {$composed / $change - 1.0}]
    return [list $error [expr {abs($error) <= $bound}]]
}

# The ring with the greatest |error| of a dict of ring -> error
proc ::wobbit::sigma::worst {errors} {
    set entries {}
    dict for {ring error} $errors {
        if {![::wobbit::char::is_number $error]} {
            error "the error of $ring is '$error'"
        }
        lappend entries [dict create ring $ring size [expr {abs($error)}]]
    }
    return [dict get [::wobbit::report::worst $entries size] ring]
}

# The row key of a ring whose formula sigma_T misses
proc ::wobbit::sigma::row_key {cell} {
    return miss:jitter:sigma_t:$cell
}

# Lines that say where ROWS, {key reason line} as pending::rows gives them,
# disagree with the judged rings, cell -> 1 for a pass and 0 for a miss. A
# missed ring needs its row and a ring that passes may not have one.
proc ::wobbit::sigma::pending_problems {rows judged} {
    set keys [lmap row $rows {lindex $row 0}]
    set problems {}
    dict for {cell pass} $judged {
        set key [row_key $cell]
        if {!$pass && $key ni $keys} {
            lappend problems "the $cell ring misses the bound and signoff/pending has no row $key"
        } elseif {$pass && $key in $keys} {
            lappend problems "signoff/pending holds $key, but the $cell ring lies within the bound"
        }
    }
    return $problems
}

# PERIODS FILE

proc ::wobbit::sigma::periods_path {build cell count sigma} {
    return [file join $build sigma [format "%s_%dstages_%gmV.periods" $cell $count $sigma]]
}

# One line a sample: its number, its period in ps and its draws in mV
proc ::wobbit::sigma::write_periods {path cell count sigma seed nominal samples} {
    set lines [list "# Monte Carlo periods of the $cell ring of $count stages, written by bin/wobbit sigma" \
        "# sigma $sigma mV on dVtn and dVtp of every stage, seed $seed, nominal period [format %.6f $nominal] ps" \
        "# sample period_ps then dVtn and dVtp in mV of stage 1 to $count"]
    set number 0
    foreach sample $samples {
        incr number
        lassign $sample period stages
        lappend lines [join [list $number [format %.6f $period] {*}[concat {*}$stages]] { }]
    }
    ::wobbit::report::write $path $lines
}

# The samples of a periods file as {period stages}, refusing a missing,
# repeated or garbled sample and any count but SAMPLES
proc ::wobbit::sigma::read_periods {path samples count} {
    if {![file readable $path]} {
        error "no periods file $path"
    }
    set fields [expr {2 + 2 * $count}]
    set found [dict create]
    foreach row [::wobbit::spice::table_rows $path $fields] {
        lassign $row number values
        set sample [lindex $values 0]
        if {![string is integer -strict $sample] || $sample < 1 || $sample > $samples} {
            error "$path line $number: '$sample' is not a sample from 1 to $samples"
        }
        if {[dict exists $found $sample]} {
            error "$path line $number: sample $sample is given twice"
        }
        foreach value [lrange $values 1 end] {
            if {![::wobbit::spice::is_decimal $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        set period [expr {double([lindex $values 1])}]
        if {$period <= 0} {
            error "$path line $number: period $period ps is not positive"
        }
        set stages {}
        foreach {n p} [lrange $values 2 end] {
            lappend stages [list [expr {double($n)}] [expr {double($p)}]]
        }
        dict set found $sample [list $period $stages]
    }
    if {[dict size $found] != $samples} {
        error "$path holds [dict size $found] samples, not $samples"
    }
    return [lmap sample [lsort -integer [dict keys $found]] {dict get $found $sample}]
}

# ANALYSIS

# The first-order period in ps of a sample: NOMINAL plus the per-stage
# slopes {n p} in ps/mV times the sample's draws
proc ::wobbit::sigma::first_order {nominal slopes stages} {
    lassign $slopes slope_n slope_p
    set period $nominal
    foreach stage $stages {
        lassign $stage n p
        set period [expr {$period + $slope_n * $n + $slope_p * $p}]
    }
    return $period
}

# The Monte Carlo of one ring against the first-order model of each route
# on the same draws. SAMPLES as read_periods gives them, NOMINAL in ps,
# ROUTES a dict of route -> per-stage slopes {n p} in ps/mV.
proc ::wobbit::sigma::paired {nominal samples routes} {
    set periods [lmap sample $samples {lindex $sample 0}]
    lassign [moments $periods] mean sigma
    set result [dict create mean $mean sigma $sigma shift [expr {$mean - $nominal}] periods $periods]
    dict for {route slopes} $routes {
        set model [lmap sample $samples {first_order $nominal $slopes [lindex $sample 1]}]
        set residuals [lmap period $periods value $model {expr {$period - $value}}]
        lassign [moments $model] model_mean model_sigma
        lassign [moments $residuals] residual_mean residual_sigma
        dict set result routes $route [dict create sigma $model_sigma residuals $residuals \
            residual_mean $residual_mean residual_sigma $residual_sigma]
    }
    return $result
}

# PREDICTOR

# What a ring stage of one cell takes from the written library: the driven
# pin and its side state, the pin's load for each edge and the four tables
# of its negative-unate timing group
proc ::wobbit::sigma::stage_library {cell_interface written} {
    set cell [dict get $cell_interface name]
    set state [::wobbit::rings::stage_state $cell_interface]
    set pin [dict get $state pin]
    set group [::wobbit::liberty::child $written cell $cell]
    lassign [::wobbit::rings::edge_loads $group $pin] rise_load fall_load
    set tables [::wobbit::rings::stage_tables $written $group $pin]
    return [dict create cell $cell pin $pin side [::wobbit::rings::side_text $state] \
        rise_load $rise_load fall_load $fall_load tables $tables \
        delays [dict create cell_rise [dict get $tables cell_rise] cell_fall [dict get $tables cell_fall]]]
}

# The prediction of a ring of COUNT stages of one cell from the written
# library and the sensitivity ENTRIES: the period in ps, the stage slews
# that reproduce themselves, and at those slews and the pin's per-edge
# loads each axis's edge terms {rising falling} and per-stage slope, both
# in ps/mV, and the part of the slopes from the stage's own delays (own)
proc ::wobbit::sigma::predictor {facts cell_interface written entries count} {
    set stage [stage_library $cell_interface $written]
    dict with stage {}
    set prediction [::wobbit::rings::predict $tables $rise_load $fall_load $count]
    dict set prediction period [expr {[dict get $prediction period] * [dict get $facts time_unit] / 1e-12}]
    dict set prediction loads [list $rise_load $fall_load]
    set point [list [dict get $prediction rise] [dict get $prediction fall] $rise_load $fall_load]
    set slopes {}
    set own {}
    foreach axis {n p} position {0 1} {
        set coefficients [::wobbit::rings::coefficient_tables $entries $cell $pin $side $position]
        set terms [::wobbit::rings::stage_terms $coefficients $delays $point $point]
        dict set prediction terms $axis $terms
        lappend slopes [expr {[lindex $terms 0] + [lindex $terms 1]}]
        lappend own [expr {[::wobbit::liberty::interpolate [dict get $coefficients cell_rise] [dict get $prediction fall] $rise_load]
            + [::wobbit::liberty::interpolate [dict get $coefficients cell_fall] [dict get $prediction rise] $fall_load]}]
    }
    dict set prediction slopes $slopes
    dict set prediction own $own
    return $prediction
}

# Per-stage slopes {n p} in ps/mV composed at the stage slews measured in a
# ring run, TRANSITIONS node -> {rise fall} in seconds, for the same loads
proc ::wobbit::sigma::measured_slopes {facts cell_interface written entries transitions count} {
    set stage [stage_library $cell_interface $written]
    dict with stage {}
    set points [::wobbit::rings::stage_points $facts $transitions $count $rise_load $fall_load]
    set composed [::wobbit::rings::compose $entries $cell $pin $side $delays $points]
    return [lmap slope $composed {expr {$slope / $count}}]
}

# MONTE CARLO DECK

# Plan of a Monte Carlo session from an estimate of the ring's period in
# seconds, kept to three digits so that the deck and its cache stay put
proc ::wobbit::sigma::plan_for {estimate {fraction 1.0}} {
    variable steps
    variable window
    variable settle
    variable periods
    variable uniform
    set estimate [format %.3g $estimate]
    return [dict create step [expr {$estimate / $steps * $fraction}] stop [expr {$window * $estimate}] \
        settle $settle periods $periods spread $uniform]
}

# One session of a ring of COUNT stages: a run at the kit's thresholds, one
# with stage 1's dVtn and one with its dVtp moved by SPREAD mV, then one run
# a sample of DRAWS. Returns the job and its description for rings::results.
proc ::wobbit::sigma::session {facts cell_interface name plan count spread draws} {
    set cell [dict get $cell_interface name]
    set instances [::wobbit::rings::instances $cell $count]
    lassign [::wobbit::rings::base_lines $instances] bases expect
    set planned [list r0 {} "kit thresholds" \
        n1 [dict create 1 [list $spread 0]] "stage 1 dVtn +$spread mV" \
        p1 [dict create 1 [list 0 $spread]] "stage 1 dVtp +$spread mV"]
    set number 0
    foreach sample $draws {
        incr number
        set shifts [dict create]
        set stage 0
        foreach pair $sample {
            dict set shifts [incr stage] $pair
        }
        if {$stage != $count} {
            error "sample $number draws $stage stages for a ring of $count"
        }
        lappend planned m$number $shifts "sample $number"
    }

    set blocks {}
    set runs {}
    foreach {tag shifts label} $planned {
        lassign [::wobbit::rings::run_text $facts $plan $tag $shifts $label $instances $count 0] text intended
        lappend blocks $text
        lappend runs [dict create tag $tag offset {} intended $intended where $label]
        lappend expect ${tag}_rises {*}[dict keys $intended]
    }
    set deck [::wobbit::rings::deck $facts $cell_interface $name $count $bases $blocks]
    set description [dict create name $name cell $cell count $count plan $plan runs $runs slews 0 \
        half [expr {[dict get $facts output_threshold_pct_rise] * [dict get $facts voltage] / 100.0}]]
    set job [dict create name $name deck $deck expect $expect \
        check [list ::wobbit::rings::results $description]]
    return [list $job $description]
}

# The change of every run's period less the nominal one between two
# sessions of the same runs at two steps, as shares of the nominal period
# of the second: the worst, all of them, the samples' sigma in ps of each,
# and whether the worst lies within RESOLUTION
proc ::wobbit::sigma::step_study {first second samples resolution} {
    foreach runs [list $first $second] {
        if {![dict exists $runs r0]} {
            error "step study: a session has no nominal run"
        }
    }
    set nominal [dict get $first r0 period]
    set reference [dict get $second r0 period]
    set changes {}
    dict for {tag run} $second {
        if {$tag eq "r0"} {
            continue
        }
        if {![dict exists $first $tag]} {
            error "step study: run $tag is missing at the coarser step"
        }
        lappend changes [expr {(([dict get $first $tag period] - $nominal) - ([dict get $run period] - $reference)) / $reference}]
    }
    if {[dict size $first] != [dict size $second]} {
        error "step study: the sessions hold [dict size $first] and [dict size $second] runs"
    }
    set sigmas {}
    foreach runs [list $first $second] {
        set periods {}
        for {set number 1} {$number <= $samples} {incr number} {
            lappend periods [expr {[dict get $runs m$number period] / 1e-12}]
        }
        lappend sigmas [lindex [moments $periods] 1]
    }
    set worst [tcl::mathfunc::max {*}[lmap change $changes {expr {abs($change)}}]]
    return [list $worst $changes $sigmas [expr {$worst <= $resolution}]]
}

# HISTORY

# A ring stage as the dwell runs take it: the ring's period in seconds, the
# mean stage input slews in library units and the pin's load of each edge,
# from the transitions of a ring run, node -> {rise fall} in seconds
proc ::wobbit::sigma::ring_stage {facts transitions count period rise_load fall_load} {
    set points [::wobbit::rings::stage_points $facts $transitions $count $rise_load $fall_load]
    set rise 0.0
    set fall 0.0
    foreach point $points {
        set rise [expr {$rise + [lindex $point 0] / $count}]
        set fall [expr {$fall + [lindex $point 1] / $count}]
    }
    return [dict create period $period rise_slew $rise fall_slew $fall rise_load $rise_load \
        fall_load $fall_load stages $count]
}

# The offsets of the history runs: the kit's thresholds, then each axis
# alone moved by SPREAD mV, as in the one-stage ring runs
proc ::wobbit::sigma::history_offsets {spread} {
    return [list {0 0} [list $spread 0] [list 0 $spread]]
}

# Points of the stage's two arcs at the ring's slews and loads, at every
# history offset: after the ring's own dwell (points of ::wobbit::dwell,
# falling input edge first) and settled (points of ::wobbit::char, the
# first for the rising output, the second for the falling one)
proc ::wobbit::sigma::history_points {facts ring spread} {
    set dwell [::wobbit::dwell::ring_dwell $facts $ring]
    set short {}
    set settled {}
    foreach offset [history_offsets $spread] {
        lappend short \
            [dict create state 0 edge fall slew [dict get $ring fall_slew] first_slew [dict get $ring rise_slew] \
                load [dict get $ring rise_load] dwell $dwell offset $offset] \
            [dict create state 0 edge rise slew [dict get $ring rise_slew] first_slew [dict get $ring fall_slew] \
                load [dict get $ring fall_load] dwell $dwell offset $offset]
        lappend settled \
            [dict create state 0 slew [dict get $ring fall_slew] load [dict get $ring rise_load] offset $offset] \
            [dict create state 0 slew [dict get $ring rise_slew] load [dict get $ring fall_load] offset $offset]
    }
    return [list $short $settled $dwell]
}

# Per-stage slopes {n p} in ps/mV from the delays and transitions of the
# history runs, in seconds: for each offset {cell_rise rise_transition
# cell_fall fall_transition}. A transition change moves the next stage's
# delay along the slew axis of the library's table, as in stage_terms.
proc ::wobbit::sigma::run_slopes {runs delays ring spread} {
    set time 1e-12
    lassign [history_offsets $spread] nominal
    lassign [dict get $runs $nominal] rise_0 rise_transition_0 fall_0 fall_transition_0
    set slope_fall [::wobbit::rings::slew_slope [dict get $delays cell_fall] [dict get $ring rise_slew] [dict get $ring fall_load]]
    set slope_rise [::wobbit::rings::slew_slope [dict get $delays cell_rise] [dict get $ring fall_slew] [dict get $ring rise_load]]
    set slopes {}
    foreach offset [lrange [history_offsets $spread] 1 end] {
        lassign [dict get $runs $offset] rise rise_transition fall fall_transition
        lappend slopes [expr {(($rise - $rise_0) + $slope_fall * ($rise_transition - $rise_transition_0)
            + ($fall - $fall_0) + $slope_rise * ($fall_transition - $fall_transition_0)) / $time / $spread}]
    }
    return $slopes
}

# The history runs' results as run_slopes takes them, from the dwell
# points' and the settled points' results in the order of history_points
proc ::wobbit::sigma::history_runs {spread short_results settled_results} {
    set offsets [history_offsets $spread]
    if {[llength $short_results] != 2 * [llength $offsets] || [llength $settled_results] != 2 * [llength $offsets]} {
        error "history: [llength $short_results] and [llength $settled_results] results for [expr {2 * [llength $offsets]}] points each"
    }
    set short [dict create]
    set settled [dict create]
    set index 0
    foreach offset $offsets {
        lassign [lrange $short_results $index [expr {$index + 1}]] falling_input rising_input
        foreach {result output} [list $falling_input rise $rising_input fall] {
            if {[dict get $result output] ne $output} {
                error "history: the run after the dwell at ($offset) mV gives a [dict get $result output] output, not $output"
            }
        }
        dict set short $offset [list [dict get $falling_input delay] [dict get $falling_input transition] \
            [dict get $rising_input delay] [dict get $rising_input transition]]
        lassign [lrange $settled_results $index [expr {$index + 1}]] for_rise for_fall
        dict set settled $offset [list [dict get $for_rise cell_rise] [dict get $for_rise rise_transition] \
            [dict get $for_fall cell_fall] [dict get $for_fall fall_transition]]
        incr index 2
    }
    return [list $short $settled]
}

# COMMAND

# The command's choices as a dict: the rings whose Monte Carlo runs, the
# stage count, the spread in mV, the library and whether the step study runs
proc ::wobbit::sigma::options {arguments} {
    variable monitored
    variable spread
    set usage "usage: bin/wobbit sigma ?--rings all|none|CELL,...? ?--stages N? ?--sigma MV? ?--library FILE? ?--study?"
    if {[catch {llength $arguments} count]} {
        error $usage
    }
    set chosen [dict create rings $monitored count 5 sigma $spread library "" study 0]
    for {set index 0} {$index < $count} {incr index} {
        set option [lindex $arguments $index]
        if {$option eq "--study"} {
            dict set chosen study 1
            continue
        }
        if {$option ni {--rings --stages --sigma --library} || $index + 1 >= $count} {
            error $usage
        }
        set value [lindex $arguments [incr index]]
        switch -- $option {
            --rings {
                set cells $::wobbit::rings::cells
                set asked [expr {$value eq "all" ? $cells : $value eq "none" ? {} : [split $value ,]}]
                foreach cell $asked {
                    if {$cell ni $cells} {
                        error "'$cell' is not a ring of bin/wobbit rings ([join $cells {, }])"
                    }
                }
                dict set chosen rings [lmap cell $cells {expr {$cell in $asked ? $cell : [continue]}}]
            }
            --stages {
                if {![string is integer -strict $value] || $value < 3 || $value % 2 == 0} {
                    error "--stages takes an odd count of at least 3, as a ring needs, not '$value'"
                }
                dict set chosen count $value
            }
            --sigma {
                if {![::wobbit::char::is_number $value] || $value <= 0} {
                    error "--sigma takes a threshold spread in mV above 0, not '$value'"
                }
                dict set chosen sigma [expr {double($value)}]
            }
            --library {
                if {[file rootname [file tail $value]] eq ""} {
                    error $usage
                }
                dict set chosen library [file normalize $value]
            }
        }
    }
    return $chosen
}

# Whether a run of the command judges the rows of signoff/pending: only at
# the specification's five stages, 20 mV and the written library
proc ::wobbit::sigma::judges_rows {chosen} {
    variable spread
    return [expr {[dict get $chosen count] == $::wobbit::rings::stages && [dict get $chosen sigma] == $spread
        && [dict get $chosen library] eq ""}]
}

proc ::wobbit::sigma::ps {value} {
    return [format %.4f $value]
}

proc ::wobbit::sigma::signed_ps {value} {
    return [format %+.4f $value]
}

proc ::wobbit::sigma::percent {value} {
    return [format %+.1f%% [expr {100.0 * $value}]]
}

# Signed histogram of values in ps, six bins on each side of the middle one
proc ::wobbit::sigma::histogram {values title} {
    set edges [::wobbit::jitter::edges $values 6]
    if {![llength $edges]} {
        return [list $title "  all [llength $values] values are 0"]
    }
    return [::wobbit::report::signed $values $edges $title]
}

proc ::wobbit::sigma::main {arguments} {
    variable root
    variable corner
    variable samples
    variable seed
    variable bound
    variable direct
    variable resolution
    variable checked
    variable confidence

    if {[catch {options $arguments} chosen]} {
        puts stderr $chosen
        return 2
    }
    set count [dict get $chosen count]
    set sigma [dict get $chosen sigma]
    set rings [dict get $chosen rings]
    set began [clock milliseconds]
    set build [file join $root build]
    set library [dict get $chosen library]
    set stem ""
    if {$library eq ""} {
        set library [file join $build lib $corner wobbit__$corner.lib]
    } else {
        set stem _[file rootname [file tail $library]]
    }
    set path [file join $build reports [format "sigma_%s_%dstages_%gmV%s.txt" $corner $count $sigma $stem]]
    set sens [file join $build sens $corner.sens]
    foreach file [list $library $sens] {
        if {![file readable $file]} {
            puts "sigma: FAILED, $file does not exist (bin/wobbit build and bin/wobbit sens write it)"
            return 1
        }
    }

    lassign [::wobbit::build::kit $corner] kit facts
    set interfaces [dict create]
    foreach cell $::wobbit::rings::cells {
        dict set interfaces $cell [::wobbit::char::interface $kit sky130_fd_sc_hd__$cell]
    }
    set written [::wobbit::liberty::read $library]
    set differences [::wobbit::rings::header_difference $facts [::wobbit::header::facts $written]]
    if {[llength $differences]} {
        puts "sigma: FAILED, the library's header differs from the one the rings were run with: [join $differences {, }]"
        return 1
    }
    set entries [::wobbit::rings::read_sens $sens]

    # RING RUNS of bin/wobbit rings, from the cache after that command
    lassign [::wobbit::rings::measure $facts $interfaces $build] sessions measured

    # OFFSET SESSIONS of the rings that are no flavour of the fit, as bin/wobbit rings runs the flavours'
    set jobs {}
    set offset_runs [dict create]
    foreach cell $rings {
        if {![dict exists $measured $cell offsets]} {
            lassign [::wobbit::rings::session $facts [dict get $interfaces $cell] ring_${cell}_${corner}_offsets \
                [dict get $sessions $cell nominal plan] \
                [concat $::wobbit::fit::offsets $::wobbit::fit::checks] $::wobbit::rings::stages 1] job description
            lappend jobs $job
            dict set offset_runs $cell $description
        }
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]

    # PERIOD MODELS: the flavours' from bin/wobbit rings, the others' from their offset sessions
    set models [dict create]
    dict for {flavour model} [::wobbit::rings::fitted_models $measured] {
        dict set models [dict get $model cell] $model
    }
    set transitions [dict create]
    dict for {cell kinds} $measured {
        if {[dict exists $kinds offsets r0 transitions]} {
            dict set transitions $cell [dict get $kinds offsets r0 transitions]
        }
    }
    dict for {cell description} $offset_runs {
        set runs [::wobbit::rings::results $description [dict get $outputs [dict get $description name]]]
        dict set models $cell [::wobbit::rings::model $cell $runs]
        dict set transitions $cell [dict get $runs r0 transitions]
    }

    # SESSIONS: the Monte Carlo, its step study and the history runs
    set drawn [draws $seed $samples $count $sigma]
    set jobs {}
    set carlo [dict create]
    set halves [dict create]
    set histories [dict create]
    foreach cell $rings {
        set cell_interface [dict get $interfaces $cell]
        set prefix ring_${cell}_$corner
        if {$count == $::wobbit::rings::stages} {
            set stage [stage_library $cell_interface $written]
            set ring [ring_stage $facts [dict get $transitions $cell] $count \
                [::wobbit::rings::nominal_period $measured $cell] \
                [dict get $stage rise_load] [dict get $stage fall_load]]
            lassign [history_points $facts $ring $sigma] short settled dwell
            set max_load [lindex [dict get [::wobbit::grid::read \
                [::wobbit::grid::path $root $corner [dict get $stage cell]]] load] end]
            lassign [::wobbit::dwell::prepare $facts $cell_interface $short $max_load sigma_history] more short_reading
            lappend jobs {*}$more
            lassign [::wobbit::char::prepare $facts $cell_interface $settled $max_load sigma_settled] more settled_reading
            lappend jobs {*}$more
            dict set histories $cell [dict create ring $ring dwell $dwell short $short_reading settled $settled_reading]
        }
        set estimate [expr {[::wobbit::rings::nominal_period $measured $cell] * $count / $::wobbit::rings::stages}]
        set name [format "%s_mc_%dstages_%gmV" $prefix $count $sigma]
        lassign [session $facts $cell_interface $name [plan_for $estimate] $count $sigma $drawn] job description
        lappend jobs $job
        dict set carlo $cell $description
        if {[dict get $chosen study]} {
            lassign [session $facts $cell_interface ${name}_half [plan_for $estimate 0.5] $count $sigma $drawn] \
                job description
            lappend jobs $job
            dict set halves $cell $description
        }
    }
    set outputs [::wobbit::spice::run_jobs $jobs $build]

    set failed 0
    set lines [list "sigma_T of the rings of bin/wobbit rings at $corner, $count stages of each cell wired as an inverter" \
        "dVtn and dVtp of every stage drawn independently, normal with sigma $sigma mV, added to the kit's delvto of every NMOS and every PMOS of the stage" \
        "Library $library" "Sensitivities $sens" ""]

    # PREDICTOR
    lappend lines "Predictor: per-stage slopes composed from the cell sensitivities at the stage slews that reproduce themselves in the library (route 1)," \
        "and the rings' fitted period slopes divided by their $::wobbit::rings::stages stages (route 2); sigma_T by equation 2 and equation 1" \
        [format "%-9s %10s %9s %9s %9s %9s %8s %8s %8s %9s %9s %8s" ring "T lib ps" "n ps/mV" "p ps/mV" "LH ps" "HL ps" \
            "eq.2 ps" "eq.1 ps" "1 / 2" "n fit/5" "p fit/5" "eq.2 ps"]
    set predictions [dict create]
    foreach cell $::wobbit::rings::cells {
        if {[catch {predictor $facts [dict get $interfaces $cell] $written $entries $count} prediction]} {
            lappend lines "$cell FAILED: $prediction"
            set failed 1
            continue
        }
        lassign [dict get $prediction slopes] slope_n slope_p
        set formula [equation2 $count $slope_n $slope_p $sigma $sigma]
        lassign [edge_spreads [dict get $prediction terms n] [dict get $prediction terms p] $sigma] sigma_lh sigma_hl
        set independent [equation1 $count $sigma_lh $sigma_hl]
        dict set prediction formula $formula
        dict set prediction independent $independent
        set fitted {- - -}
        if {[dict exists $models $cell]} {
            lassign [dict get $models $cell coefficients] a b
            set route2 [list [expr {$a / $::wobbit::rings::stages}] [expr {$b / $::wobbit::rings::stages}]]
            dict set prediction route2 $route2
            dict set prediction route2_formula [equation2 $count {*}$route2 $sigma $sigma]
            set fitted [list [signed_ps [lindex $route2 0]] [signed_ps [lindex $route2 1]] \
                [ps [dict get $prediction route2_formula]]]
        }
        dict set predictions $cell $prediction
        lappend lines [format "%-9s %10.3f %+9.4f %+9.4f %9.4f %9.4f %8.4f %8.4f %8s %9s %9s %8s" $cell \
            [dict get $prediction period] $slope_n $slope_p $sigma_lh $sigma_hl $formula $independent \
            [percent [expr {$independent / $formula - 1.0}]] {*}$fitted]
        if {[llength [dict get $prediction outside]]} {
            lappend lines "          extrapolated: [join [dict get $prediction outside] {, }]"
        }
    }
    lappend lines "LH and HL are the spreads of a stage's t_LH and t_HL (its rising and its falling output edge, each with" \
        "what its transition does to the next stage), 1 / 2 is equation 1 over equation 2 less 1. Equation 1 adds the" \
        "spreads as if t_LH and t_HL were independent; equation 2 adds each axis's two edge terms first, because one" \
        "offset moves both, so the two differ by the cross term 2 n sigma^2 (LH_n HL_n + LH_p HL_p) under the root." \
        "Where an offset speeds one edge through its transition while it slows the other, the cross term is negative" \
        "and equation 1 lies above equation 2." \
        "A ring whose rows show - has no fitted period model in this run (bin/wobbit sigma --rings all fits them)." ""

    # MONTE CARLO
    set judged [dict create]
    set errors [dict create]
    set summary {}
    foreach cell $rings {
        set description [dict get $carlo $cell]
        set values [dict get $outputs [dict get $description name]]
        set runs [::wobbit::rings::results $description $values]
        set transients [llength [dict get $description runs]]
        set plan [dict get $description plan]
        set nominal [expr {[dict get $runs r0 period] / 1e-12}]
        set kept {}
        for {set number 1} {$number <= $samples} {incr number} {
            lappend kept [list [expr {[dict get $runs m$number period] / 1e-12}] [lindex $drawn $number-1]]
        }
        set periods_path [periods_path $build $cell $count $sigma]
        write_periods $periods_path $cell $count $sigma $seed $nominal $kept
        set read [read_periods $periods_path $samples $count]

        if {![dict exists $predictions $cell]} {
            lappend lines "$cell FAILED: no prediction to compare the Monte Carlo with" ""
            set failed 1
            continue
        }
        set prediction [dict get $predictions $cell]
        set routes [dict create 1 [dict get $prediction slopes]]
        if {[dict exists $prediction route2]} {
            dict set routes 2 [dict get $prediction route2]
        }
        set result [paired $nominal $read $routes]
        lassign [interval $samples $confidence] low high
        set mc [dict get $result sigma]
        lassign [judge [dict get $prediction formula] $mc $bound] error pass
        dict set judged $cell $pass
        dict set errors $cell $error

        set cpu [::wobbit::rings::cpu_per_transient $values $transients]
        set library_error [expr {([dict get $prediction period] - $nominal) / $nominal}]
        lappend lines "Monte Carlo of the $cell ring: $samples samples of $count stages, seed $seed, one session of $transients transients" \
            [format "  maximum step %.4g ps, %.4g ps long; period at Vdd/2 on s1 averaged over %d periods after %d; CPU %s s a transient" \
                [expr {[dict get $plan step] / 1e-12}] [expr {[dict get $plan stop] / 1e-12}] \
                [dict get $plan periods] [dict get $plan settle] $cpu] \
            [format "  nominal T %.4f ps in this session, T from the library %.4f ps (%s)" $nominal \
                [dict get $prediction period] [percent $library_error]] \
            [format "  Monte Carlo mean %.4f ps, shift from nominal %+.4f ps (second order)" [dict get $result mean] \
                [dict get $result shift]] \
            [format "  Monte Carlo sigma_T %.4f ps, %g %% interval %.4f to %.4f ps (chi-square, %d degrees)" $mc \
                [expr {100 * $confidence}] [expr {$low * $mc}] [expr {$high * $mc}] [expr {$samples - 1}]] \
            [format "  %-26s %10s %12s" "formula sigma_T" ps "/ MC - 1"] \
            [format "  %-26s %10.4f %12s  %s" "equation 2, route 1" [dict get $prediction formula] [percent $error] \
                [expr {$pass ? "pass" : "MISS"}]] \
            [format "  %-26s %10.4f %12s" "equation 1, route 1" [dict get $prediction independent] \
                [percent [lindex [judge [dict get $prediction independent] $mc 1] 0]]]
        if {[dict exists $prediction route2]} {
            lappend lines [format "  %-26s %10.4f %12s" "equation 2, route 2" [dict get $prediction route2_formula] \
                [percent [lindex [judge [dict get $prediction route2_formula] $mc 1] 0]]]
        }
        lappend lines [format "  the bound is %g %% on equation 2 of route 1; a miss stands in signoff/pending as %s" \
            [expr {100 * $bound}] [row_key $cell]]

        # PAIRED
        lappend lines "  First-order model on the same draws: nominal T plus the per-stage slopes times each sample's draws" \
            [format "  %-9s %10s %10s %14s %14s" route "sigma ps" "/ MC - 1" "residual mean" "residual sigma"]
        dict for {route slopes} $routes {
            set model [dict get $result routes $route]
            lappend lines [format "  %-9s %10.4f %10s %14.4f %14.4f" "route $route" [dict get $model sigma] \
                [percent [lindex [judge [dict get $model sigma] $mc 1] 0]] [dict get $model residual_mean] \
                [dict get $model residual_sigma]]
        }

        # SECOND SIMULATION
        set slopes [list route1 [dict get $prediction slopes]]
        if {[dict exists $prediction route2]} {
            lappend slopes route2 [dict get $prediction route2]
        }
        if {$count == $::wobbit::rings::stages && [dict exists $transitions $cell]} {
            lappend slopes slews [measured_slopes $facts [dict get $interfaces $cell] $written $entries \
                [dict get $transitions $cell] $count]
        }
        lappend lines "  One-stage runs: stage 1 alone moved by +$sigma mV, period change against per-stage slope times $sigma mV\
 (bound [expr {100 * $direct}] % on route 1)" \
            [format "  %-5s %10s %10s %8s %10s %8s %10s %8s" axis "run ps" "route 1" "/ run-1" "route 2" "/ run-1" \
                "at slews" "/ run-1"]
        foreach axis {n p} tag {n1 p1} position {0 1} {
            set change [expr {[dict get $runs $tag period] / 1e-12 - $nominal}]
            set row [format "  %-5s %+10.4f" dVt$axis $change]
            foreach {route values} $slopes {
                set composed [expr {[lindex $values $position] * $sigma}]
                lassign [stage_check $change $composed $direct] difference agree
                append row [format " %+10.4f %8s" $composed [percent $difference]]
                if {$route eq "route1" && !$agree} {
                    if {$cell eq $checked} {
                        set failed 1
                        append row " MISS"
                    } else {
                        append row " past the bound"
                    }
                }
            }
            lappend lines $row
        }
        lappend lines "  'at slews' composes the same sensitivities at the stage slews measured in the ring's own run;\
 the bound holds the $checked ring, the others are shown"

        # HISTORY
        if {[dict exists $histories $cell]} {
            set history [dict get $histories $cell]
            set ring [dict get $history ring]
            lassign [history_runs $sigma [::wobbit::dwell::collect $facts [dict get $history short] $outputs] \
                [::wobbit::char::collect $facts [dict get $history settled] $outputs]] short settled
            set tables [dict get [stage_library [dict get $interfaces $cell] $written] delays]
            set history_slopes [run_slopes $short $tables $ring $sigma]
            set settled_slopes [run_slopes $settled $tables $ring $sigma]
            set one_stage [lmap tag {n1 p1} {expr {([dict get $runs $tag period] / 1e-12 - $nominal) / $sigma}}]
            lappend lines [format "  History: the stage's two arcs at the ring's mean stage slews (%.2f ps rising, %.2f ps falling) and loads," \
                    [expr {[dict get $ring rise_slew] * [dict get $facts time_unit] / 1e-12}] \
                    [expr {[dict get $ring fall_slew] * [dict get $facts time_unit] / 1e-12}]] \
                [format "  settled and after the ring's dwell of %.1f ps, each axis moved by +%g mV; per-stage slopes in ps/mV and sigma_T by equation 2" \
                    [expr {[dict get $history dwell] / 1e-12}] $sigma] \
                [format "  %-37s %9s %9s %9s %9s" source "n ps/mV" "p ps/mV" "eq.2 ps" "/ MC - 1"]
            set sources [list "route 1, library slews" [dict get $prediction slopes] \
                "route 1, own delays alone" [dict get $prediction own]]
            if {[dict exists $slopes slews]} {
                lappend sources "sensitivity file at the ring's slews" [dict get $slopes slews]
            }
            lappend sources "settled runs at the ring's slews" $settled_slopes \
                "runs after the ring's dwell" $history_slopes "one-stage ring runs" $one_stage
            if {[dict exists $prediction route2]} {
                lappend sources "route 2, fitted slopes / $::wobbit::rings::stages" [dict get $prediction route2]
            }
            foreach {source values} $sources {
                set value [equation2 $count {*}$values $sigma $sigma]
                lappend lines [format "  %-37s %+9.4f %+9.4f %9.4f %9s" $source {*}$values $value \
                    [percent [lindex [judge $value $mc 1] 0]]]
            }
            set moved [expr {[equation2 $count {*}$history_slopes $sigma $sigma] - [equation2 $count {*}$settled_slopes $sigma $sigma]}]
            set text [format "  the dwell moves sigma_T by %+.4f ps; from route 1 to the one-stage ring runs it moves by %+.4f ps" \
                $moved [expr {[equation2 $count {*}$one_stage $sigma $sigma] - [dict get $prediction formula]}]]
            if {[dict exists $prediction route2]} {
                append text [format ", to route 2 by %+.4f ps" \
                    [expr {[dict get $prediction route2_formula] - [dict get $prediction formula]}]]
            }
            lappend lines $text
        }

        # HISTOGRAMS
        lappend lines {*}[histogram [lmap period [dict get $result periods] {expr {$period - $nominal}}] \
            "  Monte Carlo period - nominal T, ps"]
        dict for {route slopes} $routes {
            lappend lines {*}[histogram [dict get $result routes $route residuals] \
                "  Monte Carlo period - first-order model of route $route, ps"]
        }
        lappend lines ""
        set second {- -}
        if {[dict exists $prediction route2]} {
            set second [list [ps [dict get $prediction route2_formula]] \
                [percent [lindex [judge [dict get $prediction route2_formula] $mc 1] 0]]]
        }
        lappend summary [format "%-9s %10.3f %10.3f %10.3f %8.4f %8.4f %8.4f %8.4f %8s %8s %8s %8.4f %8.4f  %s" \
            $cell $nominal [dict get $prediction period] [dict get $result mean] $mc [expr {$low * $mc}] \
            [expr {$high * $mc}] [dict get $prediction formula] [percent $error] {*}$second \
            [dict get $result routes 1 residual_sigma] [dict get $result shift] [expr {$pass ? "pass" : "MISS"}]]
    }

    # SUMMARY
    if {[llength $rings]} {
        lappend lines "Summary, ps: formula sigma_T of equation 2 against the $samples-sample Monte Carlo (bound [expr {100 * $bound}] % on route 1)" \
            [format "%-9s %10s %10s %10s %8s %8s %8s %8s %8s %8s %8s %8s %8s  %s" ring nominal library "MC mean" \
                "MC sig" low high route1 err route2 err resid shift result] {*}$summary
        if {[dict size $errors]} {
            lappend lines "" {*}[::wobbit::report::histogram [lmap {cell error} $errors {expr {abs($error) / $bound}}] \
                "|route 1 / MC - 1| / [format %g [expr {100 * $bound}]] %, every ring of the Monte Carlo"]
            set worst [worst $errors]
            lappend lines [format "worst ring %s at %s" $worst [percent [dict get $errors $worst]]]
        }
        lappend lines ""
    }

    # STEP STUDY
    if {[dict get $chosen study]} {
        lappend lines "Step study: each sample's period less the nominal one, at the Monte Carlo's maximum step and at half of it\
 (bound [::wobbit::char::number $resolution] of T on the change)" \
            [format "%-9s %9s %9s %12s %12s %10s %10s %9s  %s" ring "step ps" "half ps" "nominal ps" "half ps" \
                "worst / T" "sigma ps" "half ps" result]
        foreach cell $rings {
            set coarse [dict get $carlo $cell]
            set fine [dict get $halves $cell]
            set first [::wobbit::rings::results $coarse [dict get $outputs [dict get $coarse name]]]
            set second [::wobbit::rings::results $fine [dict get $outputs [dict get $fine name]]]
            lassign [step_study $first $second $samples $resolution] worst changes sigmas pass
            if {!$pass} {
                set failed 1
            }
            lappend lines [format "%-9s %9.4f %9.4f %12.4f %12.4f %10.2e %9.4f %9.4f  %s" $cell \
                [expr {[dict get $coarse plan step] / 1e-12}] [expr {[dict get $fine plan step] / 1e-12}] \
                [expr {[dict get $first r0 period] / 1e-12}] [expr {[dict get $second r0 period] / 1e-12}] \
                $worst {*}$sigmas [expr {$pass ? "pass" : "MISS"}]]
            lappend lines {*}[::wobbit::report::histogram [lmap change $changes {expr {abs($change) / $resolution}}] \
                "  |change of (period - nominal)| / [::wobbit::char::number $resolution] of T, every sample and the one-stage runs"]
            lappend lines [format "  CPU %s s a transient at the step, %s s at half of it" \
                [::wobbit::rings::cpu_per_transient [dict get $outputs [dict get $coarse name]] [llength [dict get $coarse runs]]] \
                [::wobbit::rings::cpu_per_transient [dict get $outputs [dict get $fine name]] [llength [dict get $fine runs]]]]
        }
        lappend lines ""
    }

    # ROWS
    if {[judges_rows $chosen]} {
        set pending [file join $root signoff pending]
        set problems [pending_problems [::wobbit::pending::rows [::wobbit::spice::read_text $pending] $pending] $judged]
        if {[llength $problems]} {
            set failed 1
            lappend lines {*}[lmap problem $problems {string cat "FAILED: " $problem}]
        } else {
            lappend lines "signoff/pending holds a row for each ring that misses and none for a ring that passes"
        }
    } else {
        lappend lines "signoff/pending is not judged: its rows hold the $::wobbit::rings::stages-stage rings at $::wobbit::sigma::spread mV on the written library"
    }
    lappend lines "" [format "sigma: %.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]

    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    return [expr {$failed ? 1 : 0}]
}

package provide wobbit::sigma 0.1
